`timescale 1ns/1ps
// rx_prbs_gen: PRBS7 generator, polynomial x^7 + x^6 + 1, 16 bits a ckw period.
// The sequence obeys s(k) = s(k-6) xor s(k-7) (s(k) the bit k in time); q[0] is the earliest bit of
// the word, as in the recovered word. State: the last seven bits sent (never all zero; reset value
// seven ones). Runs whenever en is high. Widths: q[15:0] one word, state 7 bits.
module rx_prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    output logic [15:0] q
);
    logic [6:0]  st;           // st[m] = s(k-7+m), the last seven bits, st[6] newest
    logic [22:0] ext;
    always_comb begin
        ext = '0;
        ext[6:0] = st;
        for (int j = 0; j < 16; j++) ext[7+j] = ext[j+1] ^ ext[j];
    end
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= 7'h7f;
            q  <= '0;
        end else if (en) begin
            st <= ext[22:16];
            q  <= ext[22:7];
        end
    end
endmodule
