`timescale 1ns/1ps
// rx_lockdet: lock detector of the bang-bang CDR. Over a window of win words (register) it sums the
// transitions T, the net early-minus-late vote N and the "bad" edges B (pairs of equal bits whose edge
// sample differs from them: an open eye with the clock centred gives almost none; input noise with no
// data, or a clock on the data edges, gives many). A window passes when
//     T >= tmin  and  8 |N| <= nr T  and  8 B <= br T          (nr, br in eighths; registers)
// locked rises after n_in passing windows in a row and falls after n_out failing windows in a row.
// No transitions (T = 0 < tmin) never passes. Defaults (registers): win 64 words, tmin 128 (2 a word,
// where PRBS7 gives 8), nr 4 (|N| <= T/2), br 2 (B <= T/4), n_in 2, n_out 4.
// Widths: window sums 16 bits (16 a word times 255 words at most).
module rx_lockdet (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              en,
    input  logic              pd_valid,
    input  logic [4:0]        nt,
    input  logic signed [5:0] net,
    input  logic [4:0]        nbad,
    input  logic [7:0]        win,
    input  logic [15:0]       tmin,
    input  logic [3:0]        nr,
    input  logic [3:0]        br,
    input  logic [3:0]        n_in,
    input  logic [3:0]        n_out,
    output logic              locked
);
    logic [7:0]         wcnt;
    logic [15:0]        st, sb;
    logic signed [16:0] sn;
    logic [3:0]         cin, cout;
    logic [15:0]        st_n, sb_n;
    logic signed [16:0] sn_n;
    logic [16:0]        asn;
    logic               pass;

    assign st_n = st + {11'd0, nt};
    assign sb_n = sb + {11'd0, nbad};
    assign sn_n = sn + 17'(net);
    assign asn  = (sn_n < 0) ? 17'(-sn_n) : 17'(sn_n);
    assign pass = (st_n >= tmin) && (st_n != 16'd0) &&
                  ({asn, 3'd0} <= 20'(nr) * {4'd0, st_n}) &&
                  ({1'b0, sb_n, 3'd0} <= 20'(br) * {4'd0, st_n});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wcnt <= '0; st <= '0; sb <= '0; sn <= '0; cin <= '0; cout <= '0; locked <= 1'b0;
        end else if (!en) begin
            wcnt <= '0; st <= '0; sb <= '0; sn <= '0; cin <= '0; cout <= '0; locked <= 1'b0;
        end else if (pd_valid) begin
            if (wcnt + 8'd1 >= win) begin
                wcnt <= '0; st <= '0; sb <= '0; sn <= '0;
                if (pass) begin
                    cout <= '0;
                    if (cin + 4'd1 >= n_in) locked <= 1'b1;
                    if (cin != 4'hf) cin <= cin + 4'd1;
                end else begin
                    cin <= '0;
                    if (cout + 4'd1 >= n_out) locked <= 1'b0;
                    if (cout != 4'hf) cout <= cout + 4'd1;
                end
            end else begin
                wcnt <= wcnt + 8'd1;
                st <= st_n; sb <= sb_n; sn <= sn_n;
            end
        end
    end
endmodule
