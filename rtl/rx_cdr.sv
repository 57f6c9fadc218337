`timescale 1ns/1ps
// rx_cdr: bang-bang CDR with an Alexander phase detector and a proportional-integral loop in the manner
// of "A Multi-Standard 1.5 to 10 Gb/s Latch-Based 3-Tap DFE Receiver With a SSC Tolerant CDR for Serial
// Backplane Communication", IEEE JSSC 2009, sections IV.A-B.
// Phase detector, per word, on the 16 bit pairs (d(k), d(k+1)) with the edge e(k) between them (the
// first pair is the previous word's last bit and edge with this word's first bit):
//     d(k) != d(k+1) and e(k) == d(k)   -> clock early -> vote +1 (increase phase: sample later)
//     d(k) != d(k+1) and e(k) == d(k+1) -> clock late  -> vote -1
// net = early - late (-16..16), registered with the word's other counts (pd_valid marks a new one).
// Loop, once per word while en, on the registered vote (one ckw cycle after the word: the vote count
// and the loop update do not fit one ckw cycle at the slow corner in the logic's flow, flow/):
// iacc += ki * net (integral accumulator, 20-bit signed, saturating);
// sum = pacc + kp * net + (iacc >>> ks) into the cyclic accumulator pacc, whose cycle is cyc (C): at
// sum >= C the phase steps +1 and pacc = sum - C, at sum <= -C it steps -1 and pacc = sum + C; pacc is
// then clamped into -(C-1)..C-1, so the phase steps at most once a word (1/64 UI a word, 977 ppm of
// slew at most). Proportional tracking: kp * Td / C phase steps a word for a transition density Td
// (transitions a word); integral tracking: (iacc >>> ks) / C steps a word, up to (2^19 >>> ks) / C.
// Defaults (registers): kp 8, ki 1, ks 4, C 64. Proportional: PRBS7 gives about 8 transitions a word,
// so a one-sided vote steps the phase once a word (the slew limit); 200 ppm needs 0.2 steps a word,
// i.e. (iacc >>> 4) = 12.8 from the integral path, iacc = 205 of its 2^19 range.
// Outputs per word: step_up / step_dn (one-cycle pulses), and to the lock detector: nt (transitions),
// net, nbad (pairs without a transition whose edge differs from both bits).
// clr clears both accumulators. Widths: kp ki 8 bits, ks 4 bits, C 12 bits (1..4095).
module rx_cdr (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              en,
    input  logic              clr,
    input  logic              wvalid,
    input  logic [15:0]       wd,
    input  logic [15:0]       wx,
    input  logic [7:0]        kp,
    input  logic [7:0]        ki,
    input  logic [3:0]        ks,
    input  logic [11:0]       cyc,
    output logic              step_up,
    output logic              step_dn,
    output logic              pd_valid,   // nt/net/nbad below are of a new word
    output logic [4:0]        nt,
    output logic signed [5:0] net,
    output logic [4:0]        nbad,
    output logic signed [19:0] iacc
);
    logic        pd15, px15;               // previous word's last bit and last edge
    logic [16:0] ext;                      // ext[0] previous last bit, ext[1+k] = wd[k]
    logic [15:0] edg;
    logic [4:0]  ne, nl, ntr, nbd;

    always_comb begin
        ext = {wd, pd15};
        edg = {wx[14:0], px15};
        ne = '0; nl = '0; ntr = '0; nbd = '0;
        for (int m = 0; m < 16; m++) begin
            if (ext[m] != ext[m+1]) begin
                ntr = ntr + 5'd1;
                if (edg[m] == ext[m]) ne = ne + 5'd1;
                else                  nl = nl + 5'd1;
            end else if (edg[m] != ext[m]) begin
                nbd = nbd + 5'd1;
            end
        end
    end

    logic signed [5:0]  netc;
    assign netc = $signed({1'b0, ne}) - $signed({1'b0, nl});

    logic signed [19:0] pacc;
    logic signed [20:0] inext;
    logic signed [13:0] pterm;
    logic signed [13:0] iterm_k;
    logic signed [21:0] sum;
    logic signed [12:0] c_s;
    logic signed [19:0] ishift;

    assign pterm   = $signed({1'b0, kp}) * net;
    assign iterm_k = $signed({1'b0, ki}) * net;
    assign inext   = iacc + iterm_k;
    assign ishift  = iacc >>> ks;
    assign c_s     = $signed({1'b0, (cyc == 12'd0) ? 12'd1 : cyc});
    assign sum     = pacc + pterm + ishift;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd15 <= 1'b0; px15 <= 1'b0; pacc <= '0; iacc <= '0;
            step_up <= 1'b0; step_dn <= 1'b0; pd_valid <= 1'b0; nt <= '0; net <= '0; nbad <= '0;
        end else begin
            step_up <= 1'b0;
            step_dn <= 1'b0;
            pd_valid <= 1'b0;
            if (wvalid) begin
                pd15 <= wd[15];
                px15 <= wx[15];
                pd_valid <= 1'b1;
                nt <= ntr; net <= netc; nbad <= nbd;
            end
            if (clr || !en) begin
                pacc <= '0;
                if (clr) iacc <= '0;
            end else if (pd_valid) begin
                // integral path, saturating (on the vote registered a cycle ago)
                if (inext > 21'sd524287)       iacc <= 20'sd524287;
                else if (inext < -21'sd524288) iacc <= -20'sd524288;
                else                           iacc <= inext[19:0];
                // cyclic accumulator
                if (sum >= c_s) begin
                    step_up <= 1'b1;
                    pacc <= (sum - c_s >= c_s) ? 20'(c_s - 13'sd1) : 20'(sum - c_s);
                end else if (sum <= -c_s) begin
                    step_dn <= 1'b1;
                    pacc <= (sum + c_s <= -c_s) ? 20'(13'sd1 - c_s) : 20'(sum + c_s);
                end else begin
                    pacc <= sum[19:0];
                end
            end
        end
    end
endmodule
