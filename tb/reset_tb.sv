`timescale 1ns/1ps
// reset_tb: reset test of rx_ctrl in Icarus (bench `reset`, run by tb/run_reset.py).
// Every input is driven from time 0 (clocks, data words, register port); rst_n falls at 0.1 ns.
// Every output bit of rx_ctrl is checked for x or z at three instants: 1 ns after rst_n falls (the
// asynchronous reset alone, before any clock edge), after 4 ckw periods in reset, and 16 ckw periods
// after rst_n rises. The count of unknown output bits, summed over the three checks, is printed as
// "unknown_outputs = N", followed by "reset_tb_done".
module reset_tb;
    logic        ckd = 1'b0, ckw = 1'b0, rst_n;
    logic [7:0]  d = 8'h5a, e = 8'h3c;
    logic [3:0]  err = 4'h9;
    logic [5:0]  reg_addr = 6'h02;
    logic [15:0] reg_wdata = 16'h0000;
    logic        reg_we = 1'b0;

    wire [2:0]  ctle_c;
    wire [1:0]  ctle_r;
    wire [6:0]  t1, offe, offo, th, phase;
    wire [5:0]  t2, t3;
    wire        quiet, word_valid, locked, cal_done, cal_fail;
    wire [15:0] word, reg_rdata, prbs_err;

    rx_ctrl dut (.ckd(ckd), .ckw(ckw), .rst_n(rst_n), .d(d), .e(e), .err(err), .ctle_c(ctle_c),
                 .ctle_r(ctle_r), .t1(t1), .t2(t2), .t3(t3), .offe(offe), .offo(offo), .th(th),
                 .phase(phase), .quiet(quiet), .word(word), .word_valid(word_valid),
                 .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
                 .locked(locked), .cal_done(cal_done), .cal_fail(cal_fail), .prbs_err(prbs_err));

    // ckd 187.5 MHz; ckw = ckd / 2, 0.3 ns after each rising edge of ckd; data 0.5 ns after it
    localparam real TD = 5.334;
    logic run_clk = 1'b0;
    always begin
        #(TD / 2);
        if (run_clk) begin
            ckd = 1'b1;
            #0.3 ckw = ~ckw;
            #0.2 begin d = {d[6:0], d[7] ^ d[5]}; e = ~e; err = {err[2:0], err[3]}; end
            #(TD / 2 - 0.5) ckd = 1'b0;
        end
    end

    wire [150:0] outs = {ctle_c, ctle_r, t1, t2, t3, offe, offo, th, phase, quiet, word, word_valid,
                         reg_rdata, locked, cal_done, cal_fail, prbs_err};

    function automatic int count_unknown(input logic [150:0] v);
        int n = 0;
        for (int i = 0; i < 151; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
        return n;
    endfunction

    int total = 0, n1, n2, n3;
    initial begin
        #0.1 rst_n = 1'b0;
        #1;
        n1 = count_unknown(outs);
        run_clk = 1'b1;
        repeat (8) @(posedge ckd);
        #1;
        n2 = count_unknown(outs);
        rst_n = 1'b1;
        repeat (32) @(posedge ckd);
        #1;
        n3 = count_unknown(outs);
        total = n1 + n2 + n3;
        $display("unknown_after_reset_edge = %0d", n1);
        $display("unknown_in_reset = %0d", n2);
        $display("unknown_after_release = %0d", n3);
        $display("unknown_outputs = %0d", total);
        $display("reset_tb_done");
        $finish;
    end
endmodule
