`timescale 1ns/1ps
// rx_prbs_chk: self-synchronising PRBS7 checker (x^7 + x^6 + 1, s(k) = s(k-6) xor s(k-7)), 16 bits a
// ckw period, earliest bit in din[0].
// SEARCH: every received bit is predicted from the seven received bits before it; after SYNC_WORDS
// (2) consecutive words with no failed prediction and a non-zero last seven bits (an all-zero input
// satisfies the recurrence too and is refused), the checker loads the last seven received bits and
// goes to CHECK.
// CHECK: the expected sequence runs free from that state, so one flipped bit counts exactly once
// (a checker that keeps predicting from received bits would count it three times). Mismatches are
// added to cnt[15:0], which saturates at 65535. A word with LOSS_MISMATCH (6) or more mismatches (random
// data gives 8 on average) sends the checker back to SEARCH; its mismatches are counted.
// clr clears the count (and keeps the state). insync reports CHECK.
module rx_prbs_chk (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,        // a new word is present
    input  logic [15:0] din,
    input  logic        clr,
    output logic [15:0] cnt,
    output logic        insync
);
    localparam int SYNC_WORDS    = 2;
    localparam int LOSS_MISMATCH = 6;

    logic [6:0]  hist;          // last seven received bits, hist[6] newest
    logic [6:0]  st;            // last seven expected bits (CHECK)
    logic [1:0]  good;
    logic [22:0] rx_ext, gen_ext;
    logic [15:0] pred_err, mism;
    logic [4:0]  n_mism;
    logic        pred_ok;

    always_comb begin
        rx_ext  = {din, hist};
        gen_ext = '0;
        gen_ext[6:0] = st;
        for (int j = 0; j < 16; j++) begin
            pred_err[j]   = rx_ext[7+j] ^ rx_ext[j+1] ^ rx_ext[j];
            gen_ext[7+j]  = gen_ext[j+1] ^ gen_ext[j];
        end
        mism   = din ^ gen_ext[22:7];
        n_mism = '0;
        for (int j = 0; j < 16; j++) n_mism = n_mism + {4'd0, mism[j]};
        pred_ok = (pred_err == 16'd0) && (din[15:9] != 7'd0);
    end

    logic [16:0] sum;
    assign sum = {1'b0, cnt} + {12'd0, n_mism};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hist <= '0; st <= '0; good <= '0; cnt <= '0; insync <= 1'b0;
        end else begin
            if (en) begin
                hist <= din[15:9];
                if (!insync) begin
                    if (pred_ok) begin
                        if (good == 2'(SYNC_WORDS - 1)) begin
                            insync <= 1'b1;
                            st     <= din[15:9];
                            good   <= '0;
                        end else begin
                            good <= good + 2'd1;
                        end
                    end else begin
                        good <= '0;
                    end
                end else begin
                    st <= gen_ext[22:16];
                    if (n_mism >= 5'(LOSS_MISMATCH)) insync <= 1'b0;
                end
            end
            if (clr)                    cnt <= '0;
            else if (en && insync)      cnt <= sum[16] ? 16'hffff : sum[15:0];
        end
    end
endmodule
