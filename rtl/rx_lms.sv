`timescale 1ns/1ps
// rx_lms: sign-sign LMS engine for the taps t1 t2 t3 and the threshold th, shared by both phases
// (only the even bits have an error sample), after "A Multi-Standard 1.5 to 10 Gb/s Latch-Based 3-Tap
// DFE Receiver With a SSC Tolerant CDR for Serial Backplane Communication", IEEE JSSC 2009, section
// III.C: c_n(i) = c_n(i-1) + u sign(e(i)) a(i-n), with th adapted as c_0.
// For each even bit i of a word (wd[2j]) decided 1 (a(i) = +1), with s = +1 if its error sample wr[j]
// is 1 (above the threshold) else -1:
//     vote_th += s;   vote_tn += s * a(i-n), n = 1, 2, 3   (a = +1 for a 1, -1 for a 0; the bits before
//                                                          i in time, from the previous word at i < n)
// Votes are summed over 2^rate words (rate: register, 0..10); then each code steps by u (register,
// LSB) in the direction of its vote sum's sign, provided the sum is outside a dead zone:
// 8 |sum| > dz x n, n the eligible votes of the block (even bits decided 1), dz a register in eighths
// (0: plain sign-sign, a step for any non-zero sum). upd pulses for one cycle with d_t1 .. d_th in
// {-u, 0, +u}; the code registers saturate and apply overrides. The dead zone keeps a code still when
// its votes carry no information (a tap whose cursor is small, or every error sample on one side
// because the threshold cannot reach the data level): plain sign-sign would let it random-walk.
// Settle rule: the codes t1 t2 t3 th (as read back after each update) are summed over windows of
// 2^sw updates (sw: register, 0..7); settled rises when, for every code, the mean over a window differs
// from the mean over the window before it by at most tol LSB (register), i.e. |S(k) - S(k-1)| <=
// tol * 2^sw. Sign-sign LMS dithers each code around its optimum, so a rule on single values would
// rarely hold; the window means settle once the codes have stopped moving. Overridden codes are
// constant and always pass. clr (ADAPT entry) clears votes, sums and settled.
// Reset values (registers): u 1, rate 4 (16 words), dz 2 (eighths), sw 4 (16 updates), tol 1.
// Widths: vote sums 16-bit signed (at most 8 a word times 2^10 words = 8192); code sums 16-bit signed
// (63 times 2^7 updates = 8064).
module rx_lms (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              en,
    input  logic              clr,
    input  logic              wvalid,
    input  logic [15:0]       wd,
    input  logic [7:0]        wr,
    input  logic [3:0]        u,
    input  logic [3:0]        rate,
    input  logic [3:0]        dz,       // dead zone, eighths of the eligible votes (0: plain sign-sign)
    input  logic [3:0]        sw,       // settle window: 2^sw updates (0..7)
    input  logic [3:0]        tol,
    input  logic signed [7:0] t1, t2, t3, th,     // present codes (read back)
    output logic              upd,
    output logic signed [7:0] d_t1, d_t2, d_t3, d_th,
    output logic              settled
);
    logic [2:0]  prev;                      // wd[15:13] of the previous word
    logic [18:0] ext;                       // ext[3+i] = bit i, ext[2:0] = previous word's last three
    logic signed [4:0] v1, v2, v3, vth;     // this word's votes, -8..8
    logic signed [15:0] a1, a2, a3, ath;
    logic [10:0] wcnt;
    logic [3:0]  rate_c;
    logic        chk;                       // an update was issued (settle check follows)

    assign rate_c = (rate > 4'd10) ? 4'd10 : rate;

    always_comb begin
        ext = {wd, prev};
        v1 = '0; v2 = '0; v3 = '0; vth = '0;
        for (int j = 0; j < 8; j++) begin
            if (ext[3+2*j]) begin
                if (wr[j]) begin
                    vth = vth + 5'sd1;
                    v1 = ext[2+2*j] ? v1 + 5'sd1 : v1 - 5'sd1;
                    v2 = ext[1+2*j] ? v2 + 5'sd1 : v2 - 5'sd1;
                    v3 = ext[0+2*j] ? v3 + 5'sd1 : v3 - 5'sd1;
                end else begin
                    vth = vth - 5'sd1;
                    v1 = ext[2+2*j] ? v1 - 5'sd1 : v1 + 5'sd1;
                    v2 = ext[1+2*j] ? v2 - 5'sd1 : v2 + 5'sd1;
                    v3 = ext[0+2*j] ? v3 - 5'sd1 : v3 + 5'sd1;
                end
            end
        end
    end

    // eligible votes of the block (even bits decided 1), for the dead zone
    logic [3:0]  nw;                        // this word's eligible bits, 0..8
    logic [15:0] nel;
    always_comb begin
        nw = '0;
        for (int j = 0; j < 8; j++) nw = nw + {3'd0, wd[2*j]};
    end
    logic [15:0] nel_n;
    logic [19:0] dzn;                       // dz x eligible votes (eighths)
    assign nel_n = nel + {12'd0, nw};
    assign dzn   = 20'(dz) * {4'd0, nel_n};

    // step of u in the direction of the vote sum a, when 8 |a| > dz x (eligible votes)
    function automatic logic signed [7:0] stepof(input logic signed [15:0] a, input logic [3:0] uu,
                                                 input logic [19:0] lim8);
        logic [15:0] mag;
        mag = (a < 0) ? 16'(-a) : 16'(a);
        if ({1'b0, mag, 3'd0} <= lim8 || a == 16'sd0) stepof = 8'sd0;
        else if (a > 16'sd0)                        stepof = $signed({4'd0, uu});
        else                                        stepof = -$signed({4'd0, uu});
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            prev <= '0; a1 <= '0; a2 <= '0; a3 <= '0; ath <= '0; wcnt <= '0; nel <= '0;
            upd <= 1'b0; d_t1 <= '0; d_t2 <= '0; d_t3 <= '0; d_th <= '0; chk <= 1'b0;
        end else begin
            upd <= 1'b0;
            chk <= 1'b0;
            if (wvalid) prev <= wd[15:13];
            if (clr || !en) begin
                a1 <= '0; a2 <= '0; a3 <= '0; ath <= '0; wcnt <= '0; nel <= '0;
            end else if (wvalid) begin
                if (wcnt == (11'd1 << rate_c) - 11'd1) begin
                    d_t1 <= stepof(a1 + 16'(v1), u, dzn);
                    d_t2 <= stepof(a2 + 16'(v2), u, dzn);
                    d_t3 <= stepof(a3 + 16'(v3), u, dzn);
                    d_th <= stepof(ath + 16'(vth), u, dzn);
                    nel <= '0;
                    upd  <= 1'b1;
                    chk  <= 1'b1;
                    a1 <= '0; a2 <= '0; a3 <= '0; ath <= '0; wcnt <= '0;
                end else begin
                    a1 <= a1 + 16'(v1); a2 <= a2 + 16'(v2); a3 <= a3 + 16'(v3); ath <= ath + 16'(vth);
                    nel <= nel_n;
                    wcnt <= wcnt + 11'd1;
                end
            end
        end
    end

    // Settle rule. upd set at edge n is applied by the code registers at edge n+1; chk2 (set at n+1)
    // samples the updated codes at edge n+2.
    logic              chk2;
    logic [7:0]        ucnt;
    logic              have_prev;
    logic signed [15:0] c1, c2, c3, cth, p1, p2, p3, pth;
    logic [2:0]        sw_c;
    logic signed [15:0] lim;
    assign sw_c = (sw > 4'd7) ? 3'd7 : sw[2:0];
    assign lim  = $signed({12'd0, tol}) <<< sw_c;
    function automatic logic close(input logic signed [15:0] a, input logic signed [15:0] b,
                                   input logic signed [15:0] l);
        logic signed [16:0] x, ll;
        x  = 17'(a) - 17'(b);
        ll = 17'(l);
        close = (x <= ll) && (x >= -ll);
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            chk2 <= 1'b0; ucnt <= '0; have_prev <= 1'b0; settled <= 1'b0;
            c1 <= '0; c2 <= '0; c3 <= '0; cth <= '0; p1 <= '0; p2 <= '0; p3 <= '0; pth <= '0;
        end else begin
            chk2 <= chk && en && !clr;
            if (clr || !en) begin
                ucnt <= '0; have_prev <= 1'b0;
                c1 <= '0; c2 <= '0; c3 <= '0; cth <= '0;
                if (clr) settled <= 1'b0;
            end else if (chk2) begin
                if (ucnt == (8'd1 << sw_c) - 8'd1) begin
                    // window complete: compare its code sums with the previous window's
                    if (have_prev && close(c1 + 16'(t1), p1, lim) && close(c2 + 16'(t2), p2, lim) &&
                        close(c3 + 16'(t3), p3, lim) && close(cth + 16'(th), pth, lim))
                        settled <= 1'b1;
                    p1 <= c1 + 16'(t1); p2 <= c2 + 16'(t2); p3 <= c3 + 16'(t3); pth <= cth + 16'(th);
                    have_prev <= 1'b1;
                    c1 <= '0; c2 <= '0; c3 <= '0; cth <= '0; ucnt <= '0;
                end else begin
                    c1 <= c1 + 16'(t1); c2 <= c2 + 16'(t2); c3 <= c3 + 16'(t3); cth <= cth + 16'(th);
                    ucnt <= ucnt + 8'd1;
                end
            end
        end
    end
endmodule
