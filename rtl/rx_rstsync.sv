`timescale 1ns/1ps
// rx_rstsync: reset synchroniser of one clock domain of rx_ctrl.
// Asserts rst_sync_n asynchronously when rst_n falls and releases it on the second rising edge of clk
// after rst_n rises, so that no flip-flop of the domain leaves reset on an edge that races the release.
// Widths: single bits.
module rx_rstsync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);
    logic s1;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s1         <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            s1         <= 1'b1;
            rst_sync_n <= s1;
        end
    end
endmodule
