`timescale 1ns/1ps
// rx_offset_search: foreground offset search of both data paths at once (even path: offe and the even
// bits wd[0,2,..,14]; odd path: offo and the odd bits wd[1,3,..,15]), run with the input quiet and
// the taps and threshold at zero (the sequencer sees to both). Per path:
//     c = 0
//     for step in 32, 16, 8, 4, 2, 1:
//         apply c; wait settle words; count ones among n decisions of the path
//         c = c + step if ones > n/2 else c - step   (output biased high: a larger positive code lowers it)
//     apply c; count once more: fail if (c == 63 and ones > n/2) or (c == -63 and ones < n/2)
// so c ends odd in -63..63 and the path's decision point lies within c-1..c+1 LSB.
// n: decisions counted per step (register; eight decisions a word per path, so n is used rounded up to
// a multiple of 8, at least 8; the comparison uses the count actually made). settle: words waited after
// each code change (register), covering the latency from the code outputs to the words seen here.
// Codes: signed 8-bit two's complement (-63..63) on ce/co, loaded into the code registers on load.
// Widths: decision and ones counters 17 bits (n up to 65535 plus one word).
module rx_offset_search (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,     // one-cycle pulse: begin a search
    input  logic              en,        // low: abandon a search (the sequencer left OFFSET)
    input  logic              wvalid,
    input  logic [15:0]       wd,
    input  logic [15:0]       n_dec,
    input  logic [7:0]        settle,
    output logic signed [7:0] ce,
    output logic signed [7:0] co,
    output logic              load,      // ce/co changed this cycle
    output logic              busy,
    output logic              done,      // one-cycle pulse at the end of a search
    output logic              fail_e,    // even path offset beyond the trim range (held until next start)
    output logic              fail_o
);
    typedef enum logic [1:0] {S_IDLE, S_WAIT, S_COUNT, S_DECIDE} st_t;
    st_t         st;
    logic [5:0]  step;          // 32 .. 1, then 0 for the final count
    logic [7:0]  wcnt;
    logic [16:0] dec, ones_e, ones_o;
    logic [3:0]  pe, po;

    always_comb begin
        pe = '0; po = '0;
        for (int j = 0; j < 8; j++) begin
            pe = pe + {3'd0, wd[2*j]};
            po = po + {3'd0, wd[2*j+1]};
        end
    end

    logic hi_e, hi_o, lo_e, lo_o;
    assign hi_e = {ones_e, 1'b0} > {1'b0, dec};
    assign hi_o = {ones_o, 1'b0} > {1'b0, dec};
    assign lo_e = {ones_e, 1'b0} < {1'b0, dec};
    assign lo_o = {ones_o, 1'b0} < {1'b0, dec};

    logic [16:0] n_eff;
    assign n_eff = (n_dec < 16'd8) ? 17'd8 : {1'b0, n_dec};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= S_IDLE; step <= '0; wcnt <= '0; dec <= '0; ones_e <= '0; ones_o <= '0;
            ce <= '0; co <= '0; load <= 1'b0; busy <= 1'b0; done <= 1'b0;
            fail_e <= 1'b0; fail_o <= 1'b0;
        end else begin
            load <= 1'b0;
            done <= 1'b0;
            if (start) begin
                st <= S_WAIT; step <= 6'd32; wcnt <= '0;
                ce <= '0; co <= '0; load <= 1'b1; busy <= 1'b1;
                fail_e <= 1'b0; fail_o <= 1'b0;
            end else if (!en) begin
                st <= S_IDLE; busy <= 1'b0;
            end else begin
                case (st)
                    S_IDLE: ;
                    S_WAIT: if (wvalid) begin
                        if (wcnt >= settle) begin
                            st <= S_COUNT; dec <= '0; ones_e <= '0; ones_o <= '0;
                        end else begin
                            wcnt <= wcnt + 8'd1;
                        end
                    end
                    S_COUNT: if (wvalid) begin
                        dec    <= dec + 17'd8;
                        ones_e <= ones_e + {13'd0, pe};
                        ones_o <= ones_o + {13'd0, po};
                        if (dec + 17'd8 >= n_eff) st <= S_DECIDE;
                    end
                    S_DECIDE: begin
                        if (step != 6'd0) begin
                            ce <= hi_e ? ce + $signed({2'b00, step}) : ce - $signed({2'b00, step});
                            co <= hi_o ? co + $signed({2'b00, step}) : co - $signed({2'b00, step});
                            load <= 1'b1;
                            step <= step >> 1;
                            st <= S_WAIT; wcnt <= '0;
                        end else begin
                            fail_e <= (ce == 8'sd63 && hi_e) || (ce == -8'sd63 && lo_e);
                            fail_o <= (co == 8'sd63 && hi_o) || (co == -8'sd63 && lo_o);
                            st <= S_IDLE; busy <= 1'b0; done <= 1'b1;
                        end
                    end
                    default: st <= S_IDLE;
                endcase
            end
        end
    end
endmodule
