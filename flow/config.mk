# ============================================================================
# config.mk  ORFS settings of dubra_ctrl on sky130hd
# ============================================================================
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- design -----------------------------------------------------------------
export DESIGN_NAME        = dubra_ctrl
export DESIGN_NICKNAME    = dubra_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ROOT_DIR)/rtl/dubra_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The stock flow reads the period for ABC from the SDC without its unit.
export ABC_CLOCK_PERIOD_IN_PS = 25000

# Leave adders to ABC. The kit's full-adder cells, chained by the platform's
# adder map, put the calibrator's window-end path 8 ns over the period at slow.
export ADDER_MAP_FILE :=

# ---- corners ----------------------------------------------------------------
# The kit's views bound the IP's 1.71 to 1.89 V from outside. At 1.60 V the cold
# view is the slower one: the routed block kept 3.7 ns more setup slack on
# ss_100C_1v60 than on ss_n40C_1v60.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- cell set ---------------------------------------------------------------
# Pin access runs twice and its time grows with the number of masters, so
# synthesis and repair draw on this short list alone (105 s of pin access
# against 204 s with the whole library, before padding).
CELLS_USED = inv_1 inv_2 inv_4 inv_8 buf_1 buf_2 buf_4 buf_8 buf_16 \
             clkbuf_1 clkbuf_2 clkbuf_4 clkbuf_8 clkbuf_16 dlygate4sd3_1 \
             nand2_1 nand2_2 nand3_1 nand4_1 nor2_1 nor2_2 nor3_1 nor4_1 \
             and2_1 and3_1 or2_1 or3_1 a21oi_1 a21oi_2 o21ai_1 o21ai_2 \
             a21o_1 o21a_1 a22oi_1 o22ai_1 a211oi_1 o211ai_1 a31oi_1 o31ai_1 \
             xor2_1 xnor2_1 mux2_1 mux2i_1 maj3_1 \
             dfrtp_1 dfrtp_2 dfrtp_4 dfstp_1 dfstp_2 dfstp_4 dfxtp_1 \
             conb_1 diode_2 tapvpwrvgnd_1 fill_1 fill_2 fill_4 fill_8
LIB_CELLS := $(shell sed -n 's/^ *cell *( *"\(sky130_fd_sc_hd__[a-z0-9_]*\)" *).*/\1/p' \
                 $(LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib)
export DONT_USE_CELLS = $(filter-out $(addprefix sky130_fd_sc_hd__,$(CELLS_USED)),$(LIB_CELLS))

# ---- floorplan and placement ------------------------------------------------
# A free site on each side of every cell cuts pin access to a third and the
# detailed router's first-pass shorts on met1 by a quarter.
export CORE_UTILIZATION                   = 30
export CORE_ASPECT_RATIO                  = 1
export CORE_MARGIN                        = 2
export PLACE_DENSITY                      = 0.45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ---- routing ------------------------------------------------------------------
# The global router keeps most of met1 free for pin access (fastroute.tcl).
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# ---- timing repair ----------------------------------------------------------
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10
export TNS_END_PERCENT    = 100

# ---- run --------------------------------------------------------------------
# The IR-drop analysis of the final step is left out.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
export NUM_CORES         = 1
