`timescale 1ns/1ps
// rx_deser: the final 2:1 of the lane, from 8-bit lane words on ckd (187.5 MHz) to 16-bit words on
// ckw (93.75 MHz, ckd divided by two in the lane's clock block).
//
// ckd domain: every rising edge of ckd captures the lane word d[7:0] e[7:0] err[3:0] of the period
// that has just ended (the lane changes its outputs after ckd rises, so the word is stable for a whole
// ckd period before the edge). ckw is sampled on the FALLING edge of ckd (ckw_hi). At each rising
// edge of ckd with ckw_hi = 1 the two newest words (the earlier one in the low byte) are written into
// the pair register, so it is written once every ckw period.
//
// Crossing to ckw: ckw is ckd divided by two (one flip-flop on ckd and a buffer in the lane's clock
// block), so it toggles a fixed delay D after each rising edge of ckd (T = 5.33 ns, one ckd period).
//   D < T/2: the falling-edge sample sees the level that ckw has after its latest toggle; the pair
//            register is written at the ckd edge where ckw then falls; ckw's rising edge that reads
//            it comes T + D after the write and T - D (> T/2) before the next write.
//   D > T/2: the sample sees ckw's level before the toggle; the write falls on the ckd edge where ckw
//            then rises, D (> T/2) before the rising edge that reads it and 2T - D after.
// Either way the ckw flip-flops read a register that is stable at least half a ckd period (2.67 ns)
// on both sides of their edge, whatever ckw's phase after reset, so no synchroniser is needed and no
// alignment of the clocks' resets is assumed. Only D within a flip-flop's setup/hold of T/2 makes the
// falling-edge sample ambiguous; both outcomes are then safe, and the sample has half a ckd period to
// settle before it is used. (The tests of the block run D from 0.1 to 4.5 ns.)
//
// Outputs on ckw: wd[15:0] data (wd[0] earliest bit), wx[15:0] edges (wx[k] between wd[k] and wd[k+1],
// wx[15] between wd[15] and the next word's wd[0]), wr[7:0] error samples (wr[j] of wd[2j]),
// wvalid: a pair has been written since reset.
module rx_deser (
    input  logic        ckd,
    input  logic        ckw,
    input  logic        rstd_n,   // reset of the ckd domain (synchronised to ckd)
    input  logic        rstw_n,   // reset of the ckw domain (synchronised to ckw)
    input  logic [7:0]  d,
    input  logic [7:0]  e,
    input  logic [3:0]  err,
    output logic [15:0] wd,
    output logic [15:0] wx,
    output logic [7:0]  wr,
    output logic        wvalid
);
    logic        ckw_hi;
    logic [7:0]  d0, e0;
    logic [3:0]  r0;
    logic [15:0] pd, pe;
    logic [7:0]  pr;
    logic        pv;

    always_ff @(negedge ckd or negedge rstd_n) begin
        if (!rstd_n) ckw_hi <= 1'b0;
        else         ckw_hi <= ckw;
    end

    always_ff @(posedge ckd or negedge rstd_n) begin
        if (!rstd_n) begin
            d0 <= '0; e0 <= '0; r0 <= '0;
            pd <= '0; pe <= '0; pr <= '0; pv <= 1'b0;
        end else begin
            d0 <= d; e0 <= e; r0 <= err;
            if (ckw_hi) begin
                pd <= {d, d0};
                pe <= {e, e0};
                pr <= {err, r0};
                pv <= 1'b1;
            end
        end
    end

    always_ff @(posedge ckw or negedge rstw_n) begin
        if (!rstw_n) begin
            wd <= '0; wx <= '0; wr <= '0; wvalid <= 1'b0;
        end else begin
            wd <= pd; wx <= pe; wr <= pr; wvalid <= pv;
        end
    end
endmodule
