// ============================================================================
// reset_tb.sv  Unknown outputs of dubra_ctrl through reset
// ============================================================================
`timescale 1ns / 1ps

module reset_tb;

    localparam int CYCLES = 400;

    logic        strobe = 1'b0;
    logic        enable;
    logic [4:1]  s      = 4'b0000;
    logic [3:0]  c      = 4'b0000;
    logic        win    = 1'b0;
    logic [3:0]  addr   = 4'd8;
    logic [23:0] wdata  = 24'd0;
    logic        we     = 1'b0;

    logic [23:0] rdata;
    logic [2:0]  band;
    logic [3:0]  icp;
    logic [1:0]  n, lvl;
    logic [9:0]  dly;
    logic [6:0]  dcc, ofs;
    logic        ring_en, pump_en, preset, div_rstb, out_en;
    logic        lock, flock, lol, cal_fail, search_done;

    dubra_ctrl dut (.*);

    // ---- output names and checks ----
    localparam int OUTPUTS = 18;

    function automatic string name_of(input int index);
        case (index)
            0:  name_of = "rdata";
            1:  name_of = "band";
            2:  name_of = "icp";
            3:  name_of = "n";
            4:  name_of = "dly";
            5:  name_of = "dcc";
            6:  name_of = "ofs";
            7:  name_of = "ring_en";
            8:  name_of = "pump_en";
            9:  name_of = "preset";
            10: name_of = "lvl";
            11: name_of = "div_rstb";
            12: name_of = "out_en";
            13: name_of = "lock";
            14: name_of = "flock";
            15: name_of = "lol";
            16: name_of = "cal_fail";
            default: name_of = "search_done";
        endcase
    endfunction

    bit      unknown [OUTPUTS];
    int      checks = 0;

    function automatic bit [OUTPUTS-1:0] unknown_now();
        unknown_now = '0;
        unknown_now[0]  = $isunknown(rdata);
        unknown_now[1]  = $isunknown(band);
        unknown_now[2]  = $isunknown(icp);
        unknown_now[3]  = $isunknown(n);
        unknown_now[4]  = $isunknown(dly);
        unknown_now[5]  = $isunknown(dcc);
        unknown_now[6]  = $isunknown(ofs);
        unknown_now[7]  = $isunknown(ring_en);
        unknown_now[8]  = $isunknown(pump_en);
        unknown_now[9]  = $isunknown(preset);
        unknown_now[10] = $isunknown(lvl);
        unknown_now[11] = $isunknown(div_rstb);
        unknown_now[12] = $isunknown(out_en);
        unknown_now[13] = $isunknown(lock);
        unknown_now[14] = $isunknown(flock);
        unknown_now[15] = $isunknown(lol);
        unknown_now[16] = $isunknown(cal_fail);
        unknown_now[17] = $isunknown(search_done);
    endfunction

    task automatic check(input string when);
        bit [OUTPUTS-1:0] now = unknown_now();
        checks++;
        for (int i = 0; i < OUTPUTS; i++)
            if (now[i] && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("unknown output %s %s at %0t", name_of(i), when, $time);
            end
    endtask

    // ---- fb edges of a locked loop ----
    logic [3:0] count_binary = 4'd0;

    always @(posedge strobe) begin
        #2;
        count_binary <= count_binary + 4'd4;
        c            <= (count_binary + 4'd4) ^ ((count_binary + 4'd4) >> 1);
        s            <= 4'b0101;
        win          <= 1'b1;
        check("after a strobe edge");
    end

    initial begin
        int total;

        // ---- enable low, strobe stopped ----
        enable = 1'b0;
        #100;
        check("with enable low and no strobe");

        // ---- enable, then strobe ----
        enable = 1'b1;
        #40;
        check("after enable rose, before the first strobe");
        repeat (CYCLES) begin
            #12.5 strobe = 1'b1;
            #12.5 strobe = 1'b0;
        end

        // ---- enable dropped mid-run ----
        #3 enable = 1'b0;
        #5 check("with enable dropped");

        total = 0;
        for (int i = 0; i < OUTPUTS; i++)
            total += unknown[i];
        $display("reset_checks = %0d", checks);
        $display("reset_unknown_outputs = %0d", total);
        $finish;
    end

endmodule
