// ============================================================================
// dubra_ctrl.sv  DUBRA sequencer, lock detection and calibrator
// ============================================================================
`timescale 1ns / 1ps

module dubra_ctrl (
    input  logic        strobe,
    input  logic        enable,
    input  logic [4:1]  s,
    input  logic [3:0]  c,
    input  logic        win,
    input  logic [3:0]  addr,
    input  logic [23:0] wdata,
    input  logic        we,
    output logic [23:0] rdata,
    output logic [2:0]  band,
    output logic [3:0]  icp,
    output logic [1:0]  n,
    output logic [9:0]  dly,
    output logic [6:0]  dcc,
    output logic [6:0]  ofs,
    output logic        ring_en,
    output logic        pump_en,
    output logic        preset,
    output logic [1:0]  lvl,
    output logic        div_rstb,
    output logic        out_en,
    output logic        lock,
    output logic        flock,
    output logic        lol,
    output logic        cal_fail,
    output logic        search_done
);

    // ------------------------------------------------------------------------
    // Design constants
    // ------------------------------------------------------------------------

    // Band search waits 5 R C1 after every preset level change. Nominal R C1 is
    // 3.8 kOhm x 48 pF = 182 ns, and 56 strobe cycles (1.4 us) cover R C1 up to
    // 280 ns, that is R 25 % and C1 20 % above nominal together.
    localparam int SETTLE_CYCLES   = 56;
    localparam int COUNT_CYCLES    = 64;
    localparam int COUNT_TARGET    = 256;
    localparam int DISCARD_CYCLES  = 2;
    localparam int WAKE_CYCLES     = 16;

    // Pump code from the count difference D = count(vmid + 0.1 V) - count(vmid - 0.1 V)
    // over 64 crystal cycles, which measures dfb/dV = D fxtal / (64 dV). Crossover
    // is 2 pi fc = Ieff R dfb/dV, and Ieff = q' (code + 1) / (charge_code + 1)
    // with q' the pump's charge slope at its charge code, so
    //   code + 1 = 2 pi fc 64 dV (charge_code + 1) / (R fxtal q' D) = PUMP_GAIN / D.
    // With the fitted tt parameters (fc 7 MHz, dV 0.1975 V, R 3.825 kOhm,
    // fxtal 40 MHz, q' 36.1 uA at code 7) PUMP_GAIN is 804; tb/constants.py
    // repeats the derivation from the parameter file.
    localparam int PUMP_GAIN       = 804;

    // A dly carry moves the fine code the other way by the coarse step in fine
    // codes. dbl1's coarse bits steer 150 and 300 fine units, so the step is
    // 150 codes and a carry leaves the ramp current where it was.
    localparam int COARSE_STEP     = 150;

    // The three-to-one pattern balances at a ΔT1 error equal to ε, so every dcc
    // step moves that balance by dcc_step_s. dly takes the same move in fine codes,
    // 16 x dcc_step_s / fine_step_s here, so dcc's own pattern is not left blind
    // while dly catches up one fine step a window.
    localparam int DCC_TO_FINE_Q4  = 35;

    localparam int WINDOW_CYCLES   = 256;
    localparam int BLANK_CYCLES    = 32;
    localparam int THRESHOLD       = 32;
    localparam int FAIL_WINDOWS    = 4;
    localparam int PROBE_WINDOWS   = 4;

    // Code step for a positive pattern, from the signs of dcc_step_s, fine_step_s
    // and ofs_step_s in the parameters (doc/logic.md, table of senses).
    localparam int DCC_SENSE       = 1;
    localparam int DLY_SENSE       = -1;
    localparam int OFS_SENSE       = 1;

    // ------------------------------------------------------------------------
    // Register map and states
    // ------------------------------------------------------------------------

    localparam logic [3:0] ADDR_CTRL   = 4'd0;
    localparam logic [3:0] ADDR_BAND0  = 4'd1;
    localparam logic [3:0] ADDR_ICP0   = 4'd4;
    localparam logic [3:0] ADDR_TRIM   = 4'd7;
    localparam logic [3:0] ADDR_STATUS = 4'd8;

    typedef enum logic [2:0] {
        IDLE    = 3'd0,
        SETTLE  = 3'd1,
        COUNT   = 3'd2,
        DIVIDE  = 3'd3,
        CLOSE   = 3'd4,
        WAKE    = 3'd5,
        RUN     = 3'd6,
        STANDBY = 3'd7
    } state_t;

    typedef enum logic [2:0] {
        CAL_COARSE = 3'd0,
        CAL_FINE   = 3'd1,
        CAL_OFS    = 3'd2,
        CAL_DCC    = 3'd3,
        CAL_FINE2  = 3'd4,
        CAL_DCC2   = 3'd5,
        CAL_TRACK  = 3'd6
    } cal_phase_t;

    // ------------------------------------------------------------------------
    // Reset, released after 16 clean strobe cycles
    // ------------------------------------------------------------------------

    logic [1:0] enable_sync;
    logic [3:0] clean_count;
    logic       rst_n;

    always_ff @(posedge strobe or negedge enable) begin
        if (!enable) begin
            enable_sync <= 2'b00;
            clean_count <= 4'd0;
            rst_n       <= 1'b0;
        end else begin
            enable_sync <= {enable_sync[0], 1'b1};
            if (enable_sync[1] && !rst_n) begin
                clean_count <= clean_count + 4'd1;
                if (clean_count == 4'd15)
                    rst_n <= 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    state_t      state;
    cal_phase_t  cal_phase;

    logic [1:0]  ratio;
    logic        standby;
    logic        cal_en;
    logic        start;
    logic [2:0]  band_code [0:2];
    logic [3:0]  icp_code  [0:2];
    logic [2:0]  band_found;

    logic [3:0]  c_prev;
    logic [6:0]  timer;
    logic [1:0]  search_ratio;
    logic [1:0]  search_stage;
    logic [2:0]  best_band;
    logic [9:0]  best_error;
    logic [9:0]  count_sum;
    logic [9:0]  count_low;
    logic [10:0] difference;
    logic [11:0] divide_acc;
    logic [4:0]  divide_quotient;

    logic [6:0]  good_run;
    logic [7:0]  bad_count_history;
    logic [3:0]  phase_run;
    logic [7:0]  bad_phase_history;
    logic        converged;

    logic [8:0]  window_count;
    logic [8:0]  sign_count [1:4];
    logic [6:0]  search_step;
    logic [2:0]  reversed;
    logic signed [1:0] last_dir [0:2];
    logic [2:0]  end_windows [0:2];
    logic [2:0]  idle_windows [0:2];

    // ------------------------------------------------------------------------
    // Bus writes, seen on the edge that takes them
    // ------------------------------------------------------------------------

    logic        write_ctrl, write_trim;
    logic [2:0]  write_band, write_icp;
    logic [1:0]  ratio_next;
    logic        standby_next, cal_en_next, start_next;
    logic [2:0]  band_next [0:2];
    logic [3:0]  icp_next  [0:2];
    logic [2:0]  found_next;

    always_comb begin
        write_ctrl = we && addr == ADDR_CTRL;
        write_trim = we && addr == ADDR_TRIM;
        for (int r = 0; r < 3; r++) begin
            write_band[r] = we && addr == ADDR_BAND0 + 4'(r);
            write_icp[r]  = we && addr == ADDR_ICP0 + 4'(r);
        end

        ratio_next   = ratio;
        standby_next = standby;
        cal_en_next  = cal_en;
        start_next   = start;
        if (write_ctrl) begin
            if (wdata[1:0] != 2'd3)
                ratio_next = wdata[1:0];
            standby_next = wdata[2];
            cal_en_next  = wdata[3];
            start_next   = wdata[4];
        end

        for (int r = 0; r < 3; r++) begin
            band_next[r]  = write_band[r] ? wdata[2:0] : band_code[r];
            found_next[r] = write_band[r] ? wdata[3]   : band_found[r];
            icp_next[r]   = write_icp[r]  ? wdata[3:0] : icp_code[r];
        end
    end

    // ------------------------------------------------------------------------
    // fb count and per-cycle checks
    // ------------------------------------------------------------------------

    function automatic logic [3:0] gray_to_binary(input logic [3:0] g);
        gray_to_binary = {g[3], ^g[3:2], ^g[3:1], ^g[3:0]};
    endfunction

    logic [3:0] edges;
    logic       count_good, phase_good;

    always_comb begin
        edges      = gray_to_binary(c) - gray_to_binary(c_prev);
        count_good = edges == 4'd4;
        phase_good = count_good && (win || cal_fail);
    end

    // ------------------------------------------------------------------------
    // Sequencer events
    // ------------------------------------------------------------------------

    logic        selected_touched, hop, lock_clear;
    logic [1:0]  first_missing, next_missing;
    logic        any_missing;
    logic [2:0]  found_after;

    always_comb begin
        selected_touched = write_band[ratio_next] || write_icp[ratio_next];
        hop = state == RUN && (ratio_next != ratio || selected_touched);

        any_missing   = !(&found_next);
        first_missing = !found_next[0] ? 2'd0 : !found_next[1] ? 2'd1 : 2'd2;

        // ratios still without a band once the current search stores its own
        found_after  = found_next | (3'b001 << search_ratio);
        next_missing = !found_after[0] ? 2'd0 : !found_after[1] ? 2'd1 : 2'd2;
    end

    // ------------------------------------------------------------------------
    // Band search arithmetic
    // ------------------------------------------------------------------------

    logic [9:0]  sum_now;
    logic [9:0]  error_now;
    logic        better;
    logic [2:0]  chosen_band;
    logic        count_done;

    always_comb begin
        sum_now    = timer < 7'(COUNT_CYCLES) ? count_sum + 10'(edges) : count_sum;
        error_now  = sum_now >= 10'(COUNT_TARGET) ? sum_now - 10'(COUNT_TARGET)
                                                  : 10'(COUNT_TARGET) - sum_now;
        better     = band == 3'd0 || error_now < best_error;
        chosen_band = better ? band : best_band;
        count_done = timer == 7'd0;
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    task automatic begin_search(input logic [1:0] r);
        state         <= SETTLE;
        search_ratio  <= r;
        search_stage  <= 2'd0;
        timer         <= 7'(SETTLE_CYCLES - 1);
        n             <= r;
        band          <= 3'd0;
        icp           <= icp_next[r];
        lvl           <= 2'd0;
        ring_en       <= 1'b1;
        div_rstb      <= 1'b1;
        preset        <= 1'b1;
        pump_en       <= 1'b0;
        out_en        <= 1'b0;
    endtask

    task automatic begin_wake();
        state    <= WAKE;
        timer    <= 7'(WAKE_CYCLES - 1);
        n        <= ratio_next;
        band     <= band_next[ratio_next];
        icp      <= icp_next[ratio_next];
        lvl      <= 2'd0;
        ring_en  <= 1'b1;
        div_rstb <= 1'b1;
        preset   <= 1'b1;
        pump_en  <= 1'b0;
        out_en   <= 1'b0;
    endtask

    task automatic power_down(input state_t next);
        state    <= next;
        n        <= ratio_next;
        band     <= band_next[ratio_next];
        icp      <= icp_next[ratio_next];
        lvl      <= 2'd0;
        ring_en  <= 1'b0;
        div_rstb <= 1'b0;
        preset   <= 1'b1;
        pump_en  <= 1'b0;
        out_en   <= 1'b0;
    endtask

    always_ff @(posedge strobe or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            ratio           <= 2'd2;
            standby         <= 1'b0;
            cal_en          <= 1'b1;
            start           <= 1'b1;
            for (int r = 0; r < 3; r++) begin
                band_code[r] <= 3'd0;
                icp_code[r]  <= 4'd5;
            end
            band_found      <= 3'b000;
            c_prev          <= 4'd0;
            timer           <= 7'd0;
            search_ratio    <= 2'd0;
            search_stage    <= 2'd0;
            best_band       <= 3'd0;
            best_error      <= 10'd0;
            count_sum       <= 10'd0;
            count_low       <= 10'd0;
            difference      <= 11'd0;
            divide_acc      <= 12'd0;
            divide_quotient <= 5'd0;
            n               <= 2'd2;
            band            <= 3'd0;
            icp             <= 4'd5;
            lvl             <= 2'd0;
            ring_en         <= 1'b0;
            div_rstb        <= 1'b0;
            preset          <= 1'b1;
            pump_en         <= 1'b0;
            out_en          <= 1'b0;
        end else begin
            c_prev     <= c;
            ratio      <= ratio_next;
            standby    <= standby_next;
            cal_en     <= cal_en_next;
            start      <= start_next;
            band_found <= found_next;
            for (int r = 0; r < 3; r++) begin
                band_code[r] <= band_next[r];
                icp_code[r]  <= icp_next[r];
            end

            // ---- modes ----
            if (!start_next) begin
                power_down(IDLE);
            end else if (standby_next) begin
                // standby abandons a band search, so its ratio stays without a band
                power_down(STANDBY);
            end else begin
                case (state)

                    // ---- off, then the start sequence ----
                    IDLE, STANDBY: begin
                        if (any_missing)
                            begin_search(first_missing);
                        else
                            begin_wake();
                    end

                    // ---- preset level settling ----
                    SETTLE: begin
                        timer <= timer - 7'd1;
                        if (timer == 7'd0) begin
                            state     <= COUNT;
                            timer     <= 7'(COUNT_CYCLES + DISCARD_CYCLES - 1);
                            count_sum <= 10'd0;
                        end
                    end

                    // ---- fb edges over 64 crystal cycles ----
                    COUNT: begin
                        timer     <= timer - 7'd1;
                        count_sum <= sum_now;
                        if (count_done) begin
                            case (search_stage)
                                2'd0: begin
                                    best_band <= chosen_band;
                                    if (better)
                                        best_error <= error_now;
                                    if (band != 3'd7) begin
                                        band      <= band + 3'd1;
                                        timer     <= 7'(COUNT_CYCLES + DISCARD_CYCLES - 1);
                                        count_sum <= 10'd0;
                                    end else begin
                                        band         <= chosen_band;
                                        search_stage <= 2'd1;
                                        lvl          <= 2'd1;
                                        state        <= SETTLE;
                                        timer        <= 7'(SETTLE_CYCLES - 1);
                                    end
                                end
                                2'd1: begin
                                    count_low    <= sum_now;
                                    search_stage <= 2'd2;
                                    lvl          <= 2'd2;
                                    state        <= SETTLE;
                                    timer        <= 7'(SETTLE_CYCLES - 1);
                                end
                                default: begin
                                    difference      <= 11'(sum_now) - 11'(count_low);
                                    divide_acc      <= 12'((11'(sum_now) - 11'(count_low) + 11'd1) >> 1);
                                    divide_quotient <= 5'd0;
                                    lvl             <= 2'd0;
                                    state           <= DIVIDE;
                                end
                            endcase
                        end
                    end

                    // ---- pump code, round(PUMP_GAIN / D) - 1 by repeated addition ----
                    DIVIDE: begin
                        if (!difference[10] && difference != 11'd0 &&
                            divide_acc <= 12'(PUMP_GAIN) && divide_quotient != 5'd16) begin
                            divide_acc      <= divide_acc + 12'(difference);
                            divide_quotient <= divide_quotient + 5'd1;
                        end else begin
                            band_code[search_ratio]  <= band;
                            band_found[search_ratio] <= 1'b1;
                            if (difference[10] || difference == 11'd0 || divide_quotient == 5'd16)
                                icp_code[search_ratio] <= 4'd15;
                            else if (divide_quotient == 5'd0)
                                icp_code[search_ratio] <= 4'd0;
                            else
                                icp_code[search_ratio] <= 4'(divide_quotient - 5'd1);
                            if (!(&found_after)) begin
                                begin_search(next_missing);
                            end else begin
                                state <= CLOSE;
                                timer <= 7'(SETTLE_CYCLES - 1);
                                n     <= ratio_next;
                                band  <= search_ratio == ratio_next ? band : band_next[ratio_next];
                                icp   <= icp_next[ratio_next];
                            end
                        end
                    end

                    // ---- vmid settling before the loop closes ----
                    CLOSE: begin
                        timer <= timer - 7'd1;
                        n     <= ratio_next;
                        band  <= band_next[ratio_next];
                        icp   <= icp_next[ratio_next];
                        if (!found_next[ratio_next])
                            begin_search(ratio_next);
                        else if (timer == 7'd0)
                            begin_wake();
                    end

                    // ---- ring start, preset held until fb runs ----
                    WAKE: begin
                        timer <= timer - 7'd1;
                        n     <= ratio_next;
                        band  <= band_next[ratio_next];
                        icp   <= icp_next[ratio_next];
                        if (!found_next[ratio_next]) begin
                            begin_search(ratio_next);
                        end else if (edges >= 4'd3) begin
                            state   <= RUN;
                            preset  <= 1'b0;
                            pump_en <= 1'b1;
                            out_en  <= 1'b1;
                        end else if (timer == 7'd0) begin
                            band_found[ratio_next] <= 1'b0;
                            begin_search(ratio_next);
                        end
                    end

                    // ---- loop closed ----
                    RUN: begin
                        n    <= ratio_next;
                        band <= band_next[ratio_next];
                        icp  <= icp_next[ratio_next];
                        if (!found_next[ratio_next])
                            begin_search(ratio_next);
                    end

                    default: power_down(IDLE);
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Frequency and phase lock
    // ------------------------------------------------------------------------

    logic [7:0] bad_count_now, bad_phase_now;
    logic       flock_lost, lock_lost, flock_next;

    always_comb begin
        lock_clear    = state != RUN || hop;
        bad_count_now = {bad_count_history[6:0], !count_good};
        bad_phase_now = {bad_phase_history[6:0], !phase_good};
        flock_lost    = $countones(bad_count_now) >= 2;
        lock_lost     = $countones(bad_phase_now) >= 2;
        if (lock_clear)
            flock_next = 1'b0;
        else if (flock)
            flock_next = !flock_lost;
        else
            flock_next = count_good && good_run == 7'd63;
    end

    always_ff @(posedge strobe or negedge rst_n) begin
        if (!rst_n) begin
            good_run          <= 7'd0;
            bad_count_history <= 8'd0;
            phase_run         <= 4'd0;
            bad_phase_history <= 8'd0;
            flock             <= 1'b0;
            lock              <= 1'b0;
            lol               <= 1'b0;
        end else if (lock_clear) begin
            good_run          <= 7'd0;
            bad_count_history <= 8'd0;
            phase_run         <= 4'd0;
            bad_phase_history <= 8'd0;
            flock             <= 1'b0;
            lock              <= 1'b0;
            lol               <= 1'b0;
        end else begin
            bad_count_history <= bad_count_now;
            bad_phase_history <= bad_phase_now;
            flock             <= flock_next;

            if (!count_good)
                good_run <= 7'd0;
            else if (good_run != 7'd64)
                good_run <= good_run + 7'd1;

            if (!phase_good)
                phase_run <= 4'd0;
            else if (phase_run != 4'd8)
                phase_run <= phase_run + 4'd1;

            if (lock) begin
                if (lock_lost) begin
                    lock <= 1'b0;
                    lol  <= 1'b1;
                end
            end else if (phase_good && phase_run >= 4'd7 && (converged || cal_fail)) begin
                lock <= 1'b1;
                lol  <= 1'b0;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Calibrator
    // ------------------------------------------------------------------------

    logic              cal_run, window_done;
    logic [8:0]        count_next [1:4];
    logic signed [11:0] pattern [0:2];
    logic signed [1:0] push [0:2];
    logic signed [1:0] dir [0:2];
    logic signed [1:0] move [0:2];
    logic [2:0]        probe, turned;
    logic [2:0]        at_end, off_end;

    localparam int DCC = 0;
    localparam int DLY = 1;
    localparam int OFS = 2;

    function automatic logic signed [1:0] sign_of(input logic signed [11:0] p);
        if (p > 12'(THRESHOLD))
            sign_of = 2'sd1;
        else if (p < -12'(THRESHOLD))
            sign_of = -2'sd1;
        else
            sign_of = 2'sd0;
    endfunction

    always_comb begin
        cal_run     = state == RUN && !hop && flock_next && cal_en_next && !write_trim;
        window_done = window_count == 9'(BLANK_CYCLES + WINDOW_CYCLES - 1);
        for (int i = 1; i <= 4; i++)
            count_next[i] = window_count >= 9'(BLANK_CYCLES) ? sign_count[i] + 9'(s[i])
                                                             : sign_count[i];

        pattern[DCC] = 12'(count_next[1]) + 12'(count_next[2]) - 12'(count_next[3]) - 12'(count_next[4]);
        pattern[DLY] = 12'(3 * count_next[2]) - 12'(count_next[1]) - 12'(count_next[3]) - 12'(count_next[4]);
        pattern[OFS] = 12'(count_next[1]) + 12'(count_next[2]) + 12'(count_next[3]) + 12'(count_next[4]) - 12'sd512;

        for (int t = 0; t < 3; t++)
            push[t] = sign_of(pattern[t]);
        dir[DCC] = DCC_SENSE > 0 ? push[DCC] : -push[DCC];
        dir[DLY] = DLY_SENSE > 0 ? push[DLY] : -push[DLY];
        dir[OFS] = OFS_SENSE > 0 ? push[OFS] : -push[OFS];

        // A trim that has not reversed yet and sits inside its threshold for
        // PROBE_WINDOWS windows steps once more the way it last went, so its
        // pattern must push it back. Without this, a trim that walks onto its
        // code while the others dither can stay inside its threshold for good
        // in a quiet loop, and the convergence test never passes.
        for (int t = 0; t < 3; t++) begin
            probe[t]  = !reversed[t] && dir[t] == 2'sd0 && idle_windows[t] == 3'(PROBE_WINDOWS - 1);
            move[t]   = dir[t] != 2'sd0 ? dir[t] : probe[t] ? (last_dir[t] != 2'sd0 ? last_dir[t] : 2'sd1) : 2'sd0;
            turned[t] = move[t] != 2'sd0 && last_dir[t] == -move[t];
        end

        // A window whose pattern sits inside the threshold neither counts
        // towards cal_fail nor clears the count, because dcc's pattern is blind
        // for as long as the dly error exceeds the dcc error.
        at_end[DCC]   = (dir[DCC] > 0 && dcc == 7'd127) || (dir[DCC] < 0 && dcc == 7'd0);
        at_end[DLY]   = (dir[DLY] > 0 && dly == 10'h3ff) || (dir[DLY] < 0 && dly == 10'h000);
        at_end[OFS]   = (dir[OFS] > 0 && ofs == 7'd127) || (dir[OFS] < 0 && ofs == 7'd0);
        off_end[DCC]  = dir[DCC] != 2'sd0 && !at_end[DCC];
        off_end[DLY]  = dir[DLY] != 2'sd0 && !at_end[DLY];
        off_end[OFS]  = dir[OFS] != 2'sd0 && !at_end[OFS];
    end

    function automatic logic signed [10:0] follow_dcc(input logic [6:0] from, input logic [6:0] to);
        logic signed [15:0] scaled;
        scaled = 16'((int'(to) - int'(from)) * DCC_TO_FINE_Q4);
        follow_dcc = scaled >= 0 ? 11'((scaled + 16'sd8) >>> 4) : -11'((-scaled + 16'sd8) >>> 4);
    endfunction

    function automatic logic [7:0] clamp_fine(input logic signed [10:0] code);
        clamp_fine = code < 0 ? 8'd0 : code > 11'sd255 ? 8'd255 : code[7:0];
    endfunction

    function automatic logic [6:0] step_code(input logic [6:0] code, input logic signed [1:0] d,
                                             input logic [6:0] size);
        logic [7:0] moved;
        if (d > 0) begin
            moved = 8'(code) + 8'(size);
            step_code = moved > 8'd127 ? 7'd127 : moved[6:0];
        end else if (d < 0) begin
            step_code = code > size ? code - size : 7'd0;
        end else begin
            step_code = code;
        end
    endfunction

    function automatic logic [7:0] step_fine(input logic [7:0] code, input logic signed [1:0] d,
                                             input logic [6:0] size);
        logic [8:0] moved;
        if (d > 0) begin
            moved = 9'(code) + 9'(size);
            step_fine = moved > 9'd255 ? 8'd255 : moved[7:0];
        end else if (d < 0) begin
            step_fine = code > 8'(size) ? code - 8'(size) : 8'd0;
        end else begin
            step_fine = code;
        end
    endfunction

    logic [6:0]         dcc_search, dcc_track;
    logic signed [10:0] fine_search, fine_track;
    logic [9:0]         dly_track;

    always_comb begin
        dcc_search  = step_code(dcc, dir[DCC], search_step);
        dcc_track   = step_code(dcc, move[DCC], 7'd1);
        fine_search = 11'(int'(dly[7:0]) + int'(follow_dcc(dcc, dcc_search)));
        fine_track  = 11'(int'(dly[7:0]) + int'(move[DLY]) + int'(follow_dcc(dcc, dcc_track)));

        // carry between fine and coarse, by the coarse step in fine codes
        if (fine_track > 11'sd255 && dly[9:8] != 2'd3)
            dly_track = {dly[9:8] + 2'd1, 8'(fine_track - 11'(COARSE_STEP))};
        else if (fine_track < 0 && dly[9:8] != 2'd0)
            dly_track = {dly[9:8] - 2'd1, 8'(fine_track + 11'(COARSE_STEP))};
        else
            dly_track = {dly[9:8], clamp_fine(fine_track)};
    end

    always_ff @(posedge strobe or negedge rst_n) begin
        if (!rst_n) begin
            // Reset to the cold-start code rather than waiting for IDLE to load it.
            // A standby written on the first edge out of reset skips IDLE, and dly 0
            // can put edge 2 ahead of strobe.
            cal_phase    <= CAL_COARSE;
            dly          <= {2'b00, 8'hff};
            dcc          <= 7'd64;
            ofs          <= 7'd64;
            window_count <= 9'd0;
            for (int i = 1; i <= 4; i++)
                sign_count[i] <= 9'd0;
            search_step  <= 7'd0;
            converged    <= 1'b0;
            reversed     <= 3'b000;
            for (int t = 0; t < 3; t++) begin
                last_dir[t]     <= 2'sd0;
                end_windows[t]  <= 3'd0;
                idle_windows[t] <= 3'd0;
            end
            cal_fail     <= 1'b0;
        end else begin

            // ---- trims written over the bus ----
            if (write_trim) begin
                dly <= wdata[9:0];
                dcc <= wdata[16:10];
                ofs <= wdata[23:17];
                if (!cal_en_next) begin
                    converged <= 1'b1;
                    cal_phase <= CAL_TRACK;
                end
            end

            // ---- cold start from the shortest coarse setting ----
            else if (state == IDLE && start_next && !standby_next && cal_phase != CAL_TRACK) begin
                dly       <= {2'b00, 8'hff};
                cal_phase <= CAL_COARSE;
            end

            // ---- sign counts over a window ----
            if (!cal_run) begin
                window_count <= 9'd0;
                for (int i = 1; i <= 4; i++)
                    sign_count[i] <= 9'd0;
            end else if (!window_done) begin
                window_count <= window_count + 9'd1;
                for (int i = 1; i <= 4; i++)
                    sign_count[i] <= count_next[i];
            end else begin
                window_count <= 9'd0;
                for (int i = 1; i <= 4; i++)
                    sign_count[i] <= 9'd0;

                case (cal_phase)

                    // ---- coarse dly, fine held at its long end ----
                    CAL_COARSE: begin
                        if (dir[DLY] > 0 && dly[9:8] != 2'd3) begin
                            dly[9:8] <= dly[9:8] + 2'd1;
                        end else begin
                            dly[7:0]    <= 8'd128;
                            search_step <= 7'd64;
                            cal_phase   <= CAL_FINE;
                        end
                    end

                    // ---- successive approximation ----
                    CAL_FINE: begin
                        dly[7:0]    <= step_fine(dly[7:0], dir[DLY], search_step);
                        search_step <= search_step >> 1;
                        if (search_step == 7'd1) begin
                            search_step <= 7'd32;
                            cal_phase   <= CAL_OFS;
                        end
                    end

                    CAL_OFS: begin
                        ofs         <= step_code(ofs, dir[OFS], search_step);
                        search_step <= search_step >> 1;
                        if (search_step == 7'd1) begin
                            search_step <= 7'd32;
                            cal_phase   <= CAL_DCC;
                        end
                    end

                    CAL_DCC: begin
                        dcc         <= dcc_search;
                        dly[7:0]    <= clamp_fine(fine_search);
                        search_step <= search_step >> 1;
                        if (search_step == 7'd1) begin
                            search_step <= 7'd16;
                            cal_phase   <= CAL_FINE2;
                        end
                    end

                    // ---- second pass, since dcc is blind while |dly error| > |dcc error| ----
                    CAL_FINE2: begin
                        dly[7:0]    <= step_fine(dly[7:0], dir[DLY], search_step);
                        search_step <= search_step >> 1;
                        if (search_step == 7'd1) begin
                            search_step <= 7'd16;
                            cal_phase   <= CAL_DCC2;
                        end
                    end

                    CAL_DCC2: begin
                        dcc         <= dcc_search;
                        dly[7:0]    <= clamp_fine(fine_search);
                        search_step <= search_step >> 1;
                        if (search_step == 7'd1)
                            cal_phase <= CAL_TRACK;
                    end

                    // ---- single steps, dly carries between fine and coarse ----
                    default: begin
                        dcc <= dcc_track;
                        ofs <= step_code(ofs, move[OFS], 7'd1);
                        dly <= dly_track;

                        for (int t = 0; t < 3; t++) begin
                            if (move[t] != 2'sd0)
                                last_dir[t] <= move[t];
                            if (turned[t])
                                reversed[t] <= 1'b1;
                            if (dir[t] != 2'sd0 || probe[t])
                                idle_windows[t] <= 3'd0;
                            else if (!reversed[t])
                                idle_windows[t] <= idle_windows[t] + 3'd1;
                            if (at_end[t]) begin
                                if (end_windows[t] != 3'(FAIL_WINDOWS))
                                    end_windows[t] <= end_windows[t] + 3'd1;
                                if (end_windows[t] == 3'(FAIL_WINDOWS - 1))
                                    cal_fail <= 1'b1;
                            end else if (off_end[t] || probe[t]) begin
                                end_windows[t] <= 3'd0;
                            end
                        end
                        if (&(reversed | turned))
                            converged <= 1'b1;
                    end
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Status and read-back
    // ------------------------------------------------------------------------

    assign search_done = &band_found;

    always_ff @(posedge strobe or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= 24'd0;
        end else begin
            case (addr)
                ADDR_CTRL:   rdata <= {19'd0, start, cal_en, standby, ratio};
                4'd1, 4'd2, 4'd3:
                             rdata <= {20'd0, band_found[addr - 4'd1], band_code[addr - 4'd1]};
                4'd4, 4'd5, 4'd6:
                             rdata <= {20'd0, icp_code[addr - 4'd4]};
                ADDR_TRIM:   rdata <= {ofs, dcc, dly};
                ADDR_STATUS: rdata <= {11'd0, cal_phase, converged, 1'b0, state,
                                       search_done, cal_fail, lol, flock, lock};
                default:     rdata <= 24'd0;
            endcase
        end
    end

endmodule
