* ============================================================================
* lpf.sp  Second-order loop filter, series R-C1 and shunt C2
* ============================================================================
.subckt lpf vctrl vss

XR        vctrl     plate     vss   sky130_fd_pr__res_high_po   w=1.41   l=15.31   $ 3.8 kOhm, wide for the 0.5 mA preset current
XC1a      plate     vss       sky130_fd_pr__cap_mim_m3_1        w=77.31  l=77.31   $ C1 is four 12 pF units
XC1b      plate     vss       sky130_fd_pr__cap_mim_m3_1        w=77.31  l=77.31   $ as XC1a
XC1c      plate     vss       sky130_fd_pr__cap_mim_m3_1        w=77.31  l=77.31   $ as XC1a
XC1d      plate     vss       sky130_fd_pr__cap_mim_m3_1        w=77.31  l=77.31   $ as XC1a
XC2       vctrl     vss       sky130_fd_pr__cap_mim_m3_1        w=19.2   l=19.2    $ 0.75 pF

Cw_plate  plate     vss       10f

.ends lpf
