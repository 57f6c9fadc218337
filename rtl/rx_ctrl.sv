`timescale 1ns/1ps
// rx_ctrl: training and data logic of the island-latch receiver lane (top of the logic).
// Clocks: ckd (187.5 MHz, the lane's 8-bit word clock) runs only the input stage of rx_deser; all
// else runs on ckw (93.75 MHz, ckd divided by two in the lane), one 16-bit word a cycle. rst_n is
// asynchronous, active low; each domain has its own reset synchroniser (asynchronous assertion,
// release on the domain's clock).
// Blocks: rx_deser (final 2:1 and the ckd -> ckw crossing), rx_prbs_gen / rx_prbs_chk (PRBS7),
// rx_offset_search (foreground offset trim), rx_lms (sign-sign LMS of t1 t2 t3 th and the settle
// rule), rx_cdr + rx_lockdet (bang-bang CDR and lock detector), rx_seq (training sequencer with
// time-outs), rx_regs (registers and code registers; map in docs/registers.md).
// Ports as in the lane's block list: codes sign-magnitude (top bit sign, 1 = negative, bit 0 = LSB of
// the magnitude), ctle codes unsigned; register port reg_addr[5:0], reg_wdata[15:0], reg_rdata[15:0]
// (16-bit registers, 64 addresses), written on the rising edge of ckw when reg_we is high, read
// combinationally.
// word[15:0] is a new 16-bit word every ckw cycle (earliest bit in word[0]); word_valid is high from the
// first complete word after reset on. locked is low outside CDR, ADAPT and DATA (so never in FAIL).
// The CTLE code's reset value is the localparam pair CTLE_C_RESET / CTLE_R_RESET below (the one place
// where it is set).
module rx_ctrl (
    input  logic        ckd,
    input  logic        ckw,
    input  logic        rst_n,
    input  logic [7:0]  d,
    input  logic [7:0]  e,
    input  logic [3:0]  err,
    output logic [2:0]  ctle_c,
    output logic [1:0]  ctle_r,
    output logic [6:0]  t1,
    output logic [5:0]  t2,
    output logic [5:0]  t3,
    output logic [6:0]  offe,
    output logic [6:0]  offo,
    output logic [6:0]  th,
    output logic [6:0]  phase,
    output logic        quiet,
    output logic [15:0] word,
    output logic        word_valid,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic        locked,
    output logic        cal_done,
    output logic        cal_fail,
    output logic [15:0] prbs_err
);
    // CTLE code after reset (capacitor code, degeneration code): r = 2, c = 5 equalises the 15 dB trace
    // and leaves 2.0 to 2.5 dB of boost below the largest code (r = 3, c = 7) for a lossier one
    // (benches/ctle.sp at both codes, tt / slow / fast).
    localparam logic [2:0] CTLE_C_RESET = 3'd5;
    localparam logic [1:0] CTLE_R_RESET = 2'd2;

    logic rstd_n, rstw_n;
    rx_rstsync u_rsd (.clk(ckd), .rst_n(rst_n), .rst_sync_n(rstd_n));
    rx_rstsync u_rsw (.clk(ckw), .rst_n(rst_n), .rst_sync_n(rstw_n));

    logic [15:0] wd, wx;
    logic [7:0]  wr;
    logic        wvalid;
    rx_deser u_deser (.ckd(ckd), .ckw(ckw), .rstd_n(rstd_n), .rstw_n(rstw_n), .d(d), .e(e), .err(err),
                      .wd(wd), .wx(wx), .wr(wr), .wvalid(wvalid));
    assign word       = wd;
    assign word_valid = wvalid;

    // register fields
    logic        restart, prbs_clr, auto_start, prbs_src, prbs_gen_en;
    logic [3:0]  lms_u, lms_rate, lms_dz, settle_tol, cdr_ks, lock_nin, lock_nout, lock_nr, lock_br;
    logic [7:0]  settle_win, cdr_kp, cdr_ki, lock_win, ofs_settle;
    logic [11:0] cdr_c;
    logic [15:0] lock_tmin, ofs_n, to_offset, to_cdr, to_adapt, to_data;

    logic        data_start;

    // PRBS7
    logic [15:0] gen_q, chk_in;
    logic        prbs_sync;
    rx_prbs_gen u_gen (.clk(ckw), .rst_n(rstw_n), .en(prbs_gen_en), .q(gen_q));
    assign chk_in = prbs_src ? gen_q : wd;
    rx_prbs_chk u_chk (.clk(ckw), .rst_n(rstw_n), .en(prbs_src ? prbs_gen_en : wvalid), .din(chk_in),
                       .clr(prbs_clr || data_start), .cnt(prbs_err), .insync(prbs_sync));

    // sequencer
    logic [2:0]  state;
    logic        off_start, cdr_en, cdr_clr, lms_en, lms_clr, zero_taps;
    logic        off_done, off_fail, locked_raw, settled;
    logic [4:0]  cause;
    logic [7:0]  relocks;
    rx_seq u_seq (.clk(ckw), .rst_n(rstw_n), .wvalid(wvalid), .restart(restart), .auto_start(auto_start),
                  .to_offset(to_offset), .to_cdr(to_cdr), .to_adapt(to_adapt), .to_data(to_data),
                  .off_done(off_done), .off_fail(off_fail), .locked_raw(locked_raw), .settled(settled),
                  .state(state), .off_start(off_start), .cdr_en(cdr_en), .cdr_clr(cdr_clr),
                  .lms_en(lms_en), .lms_clr(lms_clr), .data_start(data_start), .quiet(quiet), .zero_taps(zero_taps),
                  .cal_done(cal_done), .cal_fail(cal_fail), .cause(cause), .relocks(relocks));

    // offset search
    logic signed [7:0] off_ce, off_co;
    logic              off_load, off_busy, fail_e, fail_o;
    rx_offset_search u_ofs (.clk(ckw), .rst_n(rstw_n), .start(off_start), .en(quiet), .wvalid(wvalid), .wd(wd),
                            .n_dec(ofs_n), .settle(ofs_settle), .ce(off_ce), .co(off_co),
                            .load(off_load), .busy(off_busy), .done(off_done), .fail_e(fail_e),
                            .fail_o(fail_o));
    assign off_fail = fail_e | fail_o;

    // LMS
    logic signed [7:0] t1_q, t2_q, t3_q, th_q, d_t1, d_t2, d_t3, d_th;
    logic              lms_upd;
    rx_lms u_lms (.clk(ckw), .rst_n(rstw_n), .en(lms_en), .clr(lms_clr), .wvalid(wvalid), .wd(wd), .wr(wr),
                  .u(lms_u), .rate(lms_rate), .dz(lms_dz), .sw(settle_win[3:0]), .tol(settle_tol),
                  .t1(t1_q), .t2(t2_q), .t3(t3_q), .th(th_q), .upd(lms_upd),
                  .d_t1(d_t1), .d_t2(d_t2), .d_t3(d_t3), .d_th(d_th), .settled(settled));

    // CDR
    logic              ph_up, ph_dn, pd_valid;
    logic [4:0]        nt, nbad;
    logic signed [5:0] net;
    logic signed [19:0] iacc;
    rx_cdr u_cdr (.clk(ckw), .rst_n(rstw_n), .en(cdr_en), .clr(cdr_clr), .wvalid(wvalid), .wd(wd), .wx(wx),
                  .kp(cdr_kp), .ki(cdr_ki), .ks(cdr_ks), .cyc(cdr_c), .step_up(ph_up), .step_dn(ph_dn),
                  .pd_valid(pd_valid), .nt(nt), .net(net), .nbad(nbad), .iacc(iacc));
    rx_lockdet u_lock (.clk(ckw), .rst_n(rstw_n), .en(cdr_en && !cdr_clr), .pd_valid(pd_valid), .nt(nt),
                       .net(net), .nbad(nbad), .win(lock_win), .tmin(lock_tmin), .nr(lock_nr),
                       .br(lock_br), .n_in(lock_nin), .n_out(lock_nout), .locked(locked_raw));
    assign locked = locked_raw && cdr_en;

    // registers and codes
    rx_regs #(.CTLE_C_RST(CTLE_C_RESET), .CTLE_R_RST(CTLE_R_RESET)) u_regs (
        .clk(ckw), .rst_n(rstw_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
        .reg_rdata(reg_rdata),
        .clr_codes(off_start), .zero_taps(zero_taps), .off_load(off_load), .off_ce(off_ce), .off_co(off_co),
        .lms_upd(lms_upd), .d_t1(d_t1), .d_t2(d_t2), .d_t3(d_t3), .d_th(d_th), .ph_up(ph_up), .ph_dn(ph_dn),
        .state(state), .cal_done(cal_done), .cal_fail(cal_fail), .locked(locked), .settled(settled),
        .prbs_sync(prbs_sync), .quiet(quiet), .cause(cause), .relocks(relocks), .prbs_cnt(prbs_err),
        .prbs_gen(gen_q), .cdr_iacc(iacc), .word(wd),
        .ctle_c(ctle_c), .ctle_r(ctle_r), .t1_sm(t1), .t2_sm(t2), .t3_sm(t3), .offe_sm(offe), .offo_sm(offo),
        .th_sm(th), .phase(phase), .t1_q(t1_q), .t2_q(t2_q), .t3_q(t3_q), .th_q(th_q),
        .restart(restart), .prbs_clr(prbs_clr), .auto_start(auto_start), .prbs_src(prbs_src),
        .prbs_gen_en(prbs_gen_en), .lms_u(lms_u), .lms_rate(lms_rate), .lms_dz(lms_dz), .settle_win(settle_win),
        .settle_tol(settle_tol), .cdr_kp(cdr_kp), .cdr_ki(cdr_ki), .cdr_ks(cdr_ks), .cdr_c(cdr_c),
        .lock_win(lock_win), .lock_nin(lock_nin), .lock_nout(lock_nout), .lock_tmin(lock_tmin),
        .lock_nr(lock_nr), .lock_br(lock_br), .ofs_n(ofs_n), .ofs_settle(ofs_settle),
        .to_offset(to_offset), .to_cdr(to_cdr), .to_adapt(to_adapt), .to_data(to_data));
endmodule
