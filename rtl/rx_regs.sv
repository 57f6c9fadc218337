`timescale 1ns/1ps
// rx_regs: register file and code registers of rx_ctrl (map: docs/registers.md).
// Port: reg_addr[5:0] (64 word addresses), reg_wdata[15:0], reg_we (write on the rising edge of ckw),
// reg_rdata[15:0] (combinational read of reg_addr). 16-bit words hold every field (the widest are the
// time-outs and counts).
// Code registers: t1 t2 t3 offe offo th are kept as signed two's complement (t1 offe offo th in
// -63..63, t2 t3 in -31..31) and leave as sign-magnitude (top bit sign, 1 = negative); the phase is a
// 7-bit unsigned count that wraps mod 128. A write to a code address loads the code (sign-magnitude, as
// read back) and its override bit (bit 15); with the override set, no engine changes the code. Engine
// updates saturate at the code's range. A register write wins over an engine in the same cycle.
// zero_taps holds the t1 t2 t3 th outputs at zero (offset search) whatever the registers hold.
// CTLE code: a plain register whose reset value is the CTLE_C_RESET / CTLE_R_RESET pair of rx_ctrl.
module rx_regs #(
    // always given by rx_ctrl from its CTLE_C_RESET / CTLE_R_RESET (the defaults here are not used)
    parameter logic [2:0] CTLE_C_RST = 3'd0,
    parameter logic [1:0] CTLE_R_RST = 2'd0
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [5:0]        reg_addr,
    input  logic [15:0]       reg_wdata,
    input  logic              reg_we,
    output logic [15:0]       reg_rdata,
    // engines
    input  logic              clr_codes,       // taps and threshold to zero (training start)
    input  logic              zero_taps,
    input  logic              off_load,
    input  logic signed [7:0] off_ce, off_co,
    input  logic              lms_upd,
    input  logic signed [7:0] d_t1, d_t2, d_t3, d_th,
    input  logic              ph_up, ph_dn,
    // status in
    input  logic [2:0]        state,
    input  logic              cal_done, cal_fail, locked, settled, prbs_sync, quiet,
    input  logic [4:0]        cause,
    input  logic [7:0]        relocks,
    input  logic [15:0]       prbs_cnt,
    input  logic [15:0]       prbs_gen,
    input  logic signed [19:0] cdr_iacc,
    input  logic [15:0]       word,
    // codes out (sign-magnitude) and signed copies for the engines
    output logic [2:0]        ctle_c,
    output logic [1:0]        ctle_r,
    output logic [6:0]        t1_sm,
    output logic [5:0]        t2_sm, t3_sm,
    output logic [6:0]        offe_sm, offo_sm, th_sm,
    output logic [6:0]        phase,
    output logic signed [7:0] t1_q, t2_q, t3_q, th_q,
    // control fields
    output logic              restart, prbs_clr, auto_start, prbs_src, prbs_gen_en,
    output logic [3:0]        lms_u, lms_rate, lms_dz,
    output logic [7:0]        settle_win,
    output logic [3:0]        settle_tol,
    output logic [7:0]        cdr_kp, cdr_ki,
    output logic [3:0]        cdr_ks,
    output logic [11:0]       cdr_c,
    output logic [7:0]        lock_win,
    output logic [3:0]        lock_nin, lock_nout,
    output logic [15:0]       lock_tmin,
    output logic [3:0]        lock_nr, lock_br,
    output logic [15:0]       ofs_n,
    output logic [7:0]        ofs_settle,
    output logic [15:0]       to_offset, to_cdr, to_adapt, to_data
);
    localparam logic [15:0] ID = 16'h1a01;

    // addresses
    localparam logic [5:0] A_ID = 6'h00, A_CTRL = 6'h01, A_STATUS = 6'h02, A_PRBS = 6'h03,
        A_CTLE = 6'h04, A_T1 = 6'h05, A_T2 = 6'h06, A_T3 = 6'h07, A_OFFE = 6'h08, A_OFFO = 6'h09,
        A_TH = 6'h0a, A_PHASE = 6'h0b, A_LMS = 6'h0c, A_SETTLE = 6'h0d, A_KP = 6'h0e, A_KI = 6'h0f,
        A_KS = 6'h10, A_C = 6'h11, A_LOCK = 6'h12, A_TMIN = 6'h13, A_RATIO = 6'h14, A_OFSN = 6'h15,
        A_OFSSET = 6'h16, A_TOOFF = 6'h17, A_TOCDR = 6'h18, A_TOADP = 6'h19, A_TODATA = 6'h1a,
        A_GEN = 6'h1b, A_INT = 6'h1c, A_RELOCK = 6'h1d, A_WORD = 6'h1e;

    function automatic logic signed [7:0] sm7(input logic [6:0] sm);   // sign sm[6], magnitude sm[5:0]
        sm7 = sm[6] ? -$signed({2'b00, sm[5:0]}) : $signed({2'b00, sm[5:0]});
    endfunction
    function automatic logic signed [7:0] sm6(input logic [5:0] sm);   // sign sm[5], magnitude sm[4:0]
        sm6 = sm[5] ? -$signed({3'b000, sm[4:0]}) : $signed({3'b000, sm[4:0]});
    endfunction
    function automatic logic [6:0] s2sm(input logic signed [7:0] v);
        logic [7:0] a;
        a = (v < 0) ? 8'(-v) : 8'(v);
        s2sm = {(v < 0), a[5:0]};
    endfunction
    function automatic logic signed [7:0] sat(input logic signed [8:0] v, input int lim);
        if (v > lim)       sat = 8'(lim);
        else if (v < -lim) sat = 8'(-lim);
        else               sat = v[7:0];
    endfunction

    logic signed [7:0] t1r, t2r, t3r, offer, offor, thr;
    logic [6:0]        phr;
    logic              ov_t1, ov_t2, ov_t3, ov_offe, ov_offo, ov_th, ov_ph;
    logic [2:0]        ctle_cr;
    logic [1:0]        ctle_rr;
    logic [15:0]       ctrl_r;

    logic wr_t1, wr_t2, wr_t3, wr_offe, wr_offo, wr_th, wr_ph;
    assign wr_t1   = reg_we && reg_addr == A_T1;
    assign wr_t2   = reg_we && reg_addr == A_T2;
    assign wr_t3   = reg_we && reg_addr == A_T3;
    assign wr_offe = reg_we && reg_addr == A_OFFE;
    assign wr_offo = reg_we && reg_addr == A_OFFO;
    assign wr_th   = reg_we && reg_addr == A_TH;
    assign wr_ph   = reg_we && reg_addr == A_PHASE;

    // code registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            t1r <= '0; t2r <= '0; t3r <= '0; offer <= '0; offor <= '0; thr <= '0; phr <= '0;
            ov_t1 <= 1'b0; ov_t2 <= 1'b0; ov_t3 <= 1'b0; ov_offe <= 1'b0; ov_offo <= 1'b0;
            ov_th <= 1'b0; ov_ph <= 1'b0;
        end else begin
            // t1
            if (wr_t1)                      begin t1r <= sm7(reg_wdata[6:0]); ov_t1 <= reg_wdata[15]; end
            else if (!ov_t1 && clr_codes)   t1r <= '0;
            else if (!ov_t1 && lms_upd)     t1r <= sat(9'(t1r) + 9'(d_t1), 63);
            // t2
            if (wr_t2)                      begin t2r <= sm6(reg_wdata[5:0]); ov_t2 <= reg_wdata[15]; end
            else if (!ov_t2 && clr_codes)   t2r <= '0;
            else if (!ov_t2 && lms_upd)     t2r <= sat(9'(t2r) + 9'(d_t2), 31);
            // t3
            if (wr_t3)                      begin t3r <= sm6(reg_wdata[5:0]); ov_t3 <= reg_wdata[15]; end
            else if (!ov_t3 && clr_codes)   t3r <= '0;
            else if (!ov_t3 && lms_upd)     t3r <= sat(9'(t3r) + 9'(d_t3), 31);
            // th
            if (wr_th)                      begin thr <= sm7(reg_wdata[6:0]); ov_th <= reg_wdata[15]; end
            else if (!ov_th && clr_codes)   thr <= '0;
            else if (!ov_th && lms_upd)     thr <= sat(9'(thr) + 9'(d_th), 63);
            // offsets
            if (wr_offe)                    begin offer <= sm7(reg_wdata[6:0]); ov_offe <= reg_wdata[15]; end
            else if (!ov_offe && off_load)  offer <= sat(9'(off_ce), 63);
            if (wr_offo)                    begin offor <= sm7(reg_wdata[6:0]); ov_offo <= reg_wdata[15]; end
            else if (!ov_offo && off_load)  offor <= sat(9'(off_co), 63);
            // phase (wraps mod 128)
            if (wr_ph)                      begin phr <= reg_wdata[6:0]; ov_ph <= reg_wdata[15]; end
            else if (!ov_ph && ph_up)       phr <= phr + 7'd1;
            else if (!ov_ph && ph_dn)       phr <= phr - 7'd1;
        end
    end

    // control and configuration registers
    logic [15:0] lms_r, settle_r, kp_r, ki_r, ks_r, c_r, lock_r, tmin_r, ratio_r, ofsn_r, ofsset_r;
    logic [15:0] tooff_r, tocdr_r, toadp_r, todata_r;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ctle_cr <= CTLE_C_RST; ctle_rr <= CTLE_R_RST;
            ctrl_r   <= 16'h0014;          // auto_start, prbs_gen_en
            lms_r    <= 16'h0241;          // dead zone 2/8, rate 4 (16 words), u 1
            settle_r <= 16'h0104;          // tol 1, window 2^4 = 16 updates
            kp_r     <= 16'd8;
            ki_r     <= 16'd1;
            ks_r     <= 16'd4;
            c_r      <= 16'd64;
            lock_r   <= 16'h4240;          // n_out 4, n_in 2, win 64 words
            tmin_r   <= 16'd128;
            ratio_r  <= 16'h0024;          // br 2/8, nr 4/8
            ofsn_r   <= 16'd64;
            ofsset_r <= 16'd4;
            tooff_r  <= 16'd1024;
            tocdr_r  <= 16'd2048;
            toadp_r  <= 16'd6144;
            todata_r <= 16'd256;
            restart  <= 1'b0;
            prbs_clr <= 1'b0;
        end else begin
            restart  <= reg_we && reg_addr == A_CTRL && reg_wdata[0];
            prbs_clr <= reg_we && reg_addr == A_CTRL && reg_wdata[1];
            if (reg_we) begin
                case (reg_addr)
                    A_CTRL:    ctrl_r   <= {11'd0, reg_wdata[4:2], 2'b00};
                    A_CTLE:    begin ctle_cr <= reg_wdata[2:0]; ctle_rr <= reg_wdata[5:4]; end
                    A_LMS:     lms_r    <= {4'd0, reg_wdata[11:0]};
                    A_SETTLE:  settle_r <= {4'd0, reg_wdata[11:0]};
                    A_KP:      kp_r     <= {8'd0, reg_wdata[7:0]};
                    A_KI:      ki_r     <= {8'd0, reg_wdata[7:0]};
                    A_KS:      ks_r     <= {12'd0, reg_wdata[3:0]};
                    A_C:       c_r      <= {4'd0, reg_wdata[11:0]};
                    A_LOCK:    lock_r   <= reg_wdata;
                    A_TMIN:    tmin_r   <= reg_wdata;
                    A_RATIO:   ratio_r  <= {8'd0, reg_wdata[7:0]};
                    A_OFSN:    ofsn_r   <= reg_wdata;
                    A_OFSSET:  ofsset_r <= {8'd0, reg_wdata[7:0]};
                    A_TOOFF:   tooff_r  <= reg_wdata;
                    A_TOCDR:   tocdr_r  <= reg_wdata;
                    A_TOADP:   toadp_r  <= reg_wdata;
                    A_TODATA:  todata_r <= reg_wdata;
                    default: ;
                endcase
            end
        end
    end

    assign auto_start  = ctrl_r[2];
    assign prbs_src    = ctrl_r[3];
    assign prbs_gen_en = ctrl_r[4];
    assign lms_u       = lms_r[3:0];
    assign lms_rate    = lms_r[7:4];
    assign lms_dz      = lms_r[11:8];
    assign settle_win  = settle_r[7:0];
    assign settle_tol  = settle_r[11:8];
    assign cdr_kp      = kp_r[7:0];
    assign cdr_ki      = ki_r[7:0];
    assign cdr_ks      = ks_r[3:0];
    assign cdr_c       = c_r[11:0];
    assign lock_win    = lock_r[7:0];
    assign lock_nin    = lock_r[11:8];
    assign lock_nout   = lock_r[15:12];
    assign lock_tmin   = tmin_r;
    assign lock_nr     = ratio_r[3:0];
    assign lock_br     = ratio_r[7:4];
    assign ofs_n       = ofsn_r;
    assign ofs_settle  = ofsset_r[7:0];
    assign to_offset   = tooff_r;
    assign to_cdr      = tocdr_r;
    assign to_adapt    = toadp_r;
    assign to_data     = todata_r;

    // outputs
    logic [6:0] t1s, t2s, t3s, ths;
    assign t1s = s2sm(t1r);
    assign t2s = s2sm(t2r);
    assign t3s = s2sm(t3r);
    assign ths = s2sm(thr);
    assign ctle_c  = ctle_cr;
    assign ctle_r  = ctle_rr;
    assign t1_sm   = zero_taps ? 7'd0 : t1s;
    assign t2_sm   = zero_taps ? 6'd0 : {t2s[6], t2s[4:0]};
    assign t3_sm   = zero_taps ? 6'd0 : {t3s[6], t3s[4:0]};
    assign th_sm   = zero_taps ? 7'd0 : ths;
    assign offe_sm = s2sm(offer);
    assign offo_sm = s2sm(offor);
    assign phase   = phr;
    assign t1_q = t1r; assign t2_q = t2r; assign t3_q = t3r; assign th_q = thr;

    // read mux
    always_comb begin
        case (reg_addr)
            A_ID:      reg_rdata = ID;
            A_CTRL:    reg_rdata = ctrl_r;
            A_STATUS:  reg_rdata = {1'b0, (thr == 8'sd63) || (thr == -8'sd63), quiet, cause, prbs_sync, settled, locked, cal_fail, cal_done, state};
            A_PRBS:    reg_rdata = prbs_cnt;
            A_CTLE:    reg_rdata = {10'd0, ctle_rr, 1'b0, ctle_cr};
            A_T1:      reg_rdata = {ov_t1, 8'd0, t1s};
            A_T2:      reg_rdata = {ov_t2, 9'd0, t2s[6], t2s[4:0]};
            A_T3:      reg_rdata = {ov_t3, 9'd0, t3s[6], t3s[4:0]};
            A_OFFE:    reg_rdata = {ov_offe, 8'd0, offe_sm};
            A_OFFO:    reg_rdata = {ov_offo, 8'd0, offo_sm};
            A_TH:      reg_rdata = {ov_th, 8'd0, ths};
            A_PHASE:   reg_rdata = {ov_ph, 8'd0, phr};
            A_LMS:     reg_rdata = lms_r;
            A_SETTLE:  reg_rdata = settle_r;
            A_KP:      reg_rdata = kp_r;
            A_KI:      reg_rdata = ki_r;
            A_KS:      reg_rdata = ks_r;
            A_C:       reg_rdata = c_r;
            A_LOCK:    reg_rdata = lock_r;
            A_TMIN:    reg_rdata = tmin_r;
            A_RATIO:   reg_rdata = ratio_r;
            A_OFSN:    reg_rdata = ofsn_r;
            A_OFSSET:  reg_rdata = ofsset_r;
            A_TOOFF:   reg_rdata = tooff_r;
            A_TOCDR:   reg_rdata = tocdr_r;
            A_TOADP:   reg_rdata = toadp_r;
            A_TODATA:  reg_rdata = todata_r;
            A_GEN:     reg_rdata = prbs_gen;
            A_INT:     reg_rdata = cdr_iacc[19:4];
            A_RELOCK:  reg_rdata = {8'd0, relocks};
            A_WORD:    reg_rdata = word;
            default:   reg_rdata = 16'd0;
        endcase
    end
endmodule
