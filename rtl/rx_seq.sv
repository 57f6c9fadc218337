`timescale 1ns/1ps
// rx_seq: training sequencer of rx_ctrl. States (state[2:0]) and their exits, counted in ckw cycles
// (words) by one timer that restarts at each state entry:
//   0 IDLE    waits for the first word (wvalid) after reset or a restart; time-out TO_IDLE (255 words,
//             fixed) -> FAIL (cause no_words)
//   1 OFFSET  quiet = 1, taps and threshold held at zero; runs the offset search of both data paths.
//             Search done and both paths in range -> CDR; a path beyond the trim range -> FAIL (cause
//             off_range); time-out to_offset -> FAIL (cause off_timeout)
//   2 CDR     CDR on (accumulators cleared at entry), LMS off; locked -> ADAPT; time-out to_cdr -> FAIL
//             (cause cdr_timeout)
//   3 ADAPT   CDR and LMS on; codes settled (settle rule in rx_lms) -> DATA; time-out to_adapt -> FAIL
//             (cause adapt_timeout)
//   4 DATA    cal_done = 1 (the PRBS count is cleared at entry), CDR on, LMS off (codes held); the timer counts words out of lock and restarts
//             while locked: lock lost for to_data words -> CDR (re-acquisition; relock counter + 1)
//   5 FAIL    cal_fail = 1; CDR and LMS off (so never locked); left only by a restart
// restart (register pulse) goes to IDLE from any state (clearing cause and the relock count); auto (register, default 1) starts training
// from IDLE when words arrive after reset; with auto = 0 training waits for a restart.
// Time-out reset values (registers): to_offset 1024, to_cdr 2048, to_adapt 6144, to_data 256 words;
// the specification's training budget is 150,000 UI = 9,375 words.
// Widths: time-outs 16 bits (words), timer 16 bits, saturating.
module rx_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        wvalid,
    input  logic        restart,
    input  logic        auto_start,
    input  logic [15:0] to_offset,
    input  logic [15:0] to_cdr,
    input  logic [15:0] to_adapt,
    input  logic [15:0] to_data,
    input  logic        off_done,
    input  logic        off_fail,
    input  logic        locked_raw,
    input  logic        settled,
    output logic [2:0]  state,
    output logic        off_start,   // pulse at OFFSET entry
    output logic        cdr_en,
    output logic        cdr_clr,     // pulse at CDR entry
    output logic        lms_en,
    output logic        lms_clr,     // pulse at ADAPT entry
    output logic        data_start,  // pulse at DATA entry (clears the PRBS count)
    output logic        quiet,
    output logic        zero_taps,   // taps and threshold outputs held at zero
    output logic        cal_done,
    output logic        cal_fail,
    output logic [4:0]  cause,       // {no_words, adapt_timeout, cdr_timeout, off_timeout, off_range}
    output logic [7:0]  relocks
);
    localparam logic [2:0] S_IDLE = 3'd0, S_OFFSET = 3'd1, S_CDR = 3'd2, S_ADAPT = 3'd3,
                           S_DATA = 3'd4, S_FAIL = 3'd5;
    localparam logic [15:0] TO_IDLE = 16'd255;

    logic [15:0] timer;
    logic        pend_rst;   // reset start pending (taken when auto_start is set)
    logic        pend_go;    // restart pending

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= S_IDLE; timer <= '0; pend_rst <= 1'b1; pend_go <= 1'b0;
            off_start <= 1'b0; cdr_clr <= 1'b0; lms_clr <= 1'b0; data_start <= 1'b0;
            cause <= '0; relocks <= '0;
        end else begin
            off_start <= 1'b0;
            cdr_clr   <= 1'b0;
            lms_clr   <= 1'b0;
            data_start <= 1'b0;
            if (timer != 16'hffff) timer <= timer + 16'd1;
            if (restart) begin
                state <= S_IDLE; timer <= '0; pend_go <= 1'b1; cause <= '0; relocks <= '0;
            end else begin
                case (state)
                    S_IDLE: begin
                        if (wvalid && (pend_go || (pend_rst && auto_start))) begin
                            state <= S_OFFSET; timer <= '0; off_start <= 1'b1;
                            pend_go <= 1'b0; pend_rst <= 1'b0;
                        end else if (!wvalid && timer >= TO_IDLE) begin
                            state <= S_FAIL; timer <= '0; cause[4] <= 1'b1;
                        end
                    end
                    S_OFFSET: begin
                        if (off_done && off_fail) begin
                            state <= S_FAIL; timer <= '0; cause[0] <= 1'b1;
                        end else if (off_done) begin
                            state <= S_CDR; timer <= '0; cdr_clr <= 1'b1;
                        end else if (timer >= to_offset) begin
                            state <= S_FAIL; timer <= '0; cause[1] <= 1'b1;
                        end
                    end
                    S_CDR: begin
                        if (locked_raw && !cdr_clr) begin
                            state <= S_ADAPT; timer <= '0; lms_clr <= 1'b1;
                        end else if (timer >= to_cdr) begin
                            state <= S_FAIL; timer <= '0; cause[2] <= 1'b1;
                        end
                    end
                    S_ADAPT: begin
                        if (settled && !lms_clr) begin
                            state <= S_DATA; timer <= '0; data_start <= 1'b1;
                        end else if (timer >= to_adapt) begin
                            state <= S_FAIL; timer <= '0; cause[3] <= 1'b1;
                        end
                    end
                    S_DATA: begin
                        if (locked_raw) begin
                            timer <= '0;
                        end else if (timer >= to_data) begin
                            state <= S_CDR; timer <= '0; cdr_clr <= 1'b1;
                            if (relocks != 8'hff) relocks <= relocks + 8'd1;
                        end
                    end
                    S_FAIL: ;
                    default: begin
                        state <= S_FAIL; timer <= '0;
                    end
                endcase
            end
        end
    end

    assign quiet     = (state == S_OFFSET);
    assign zero_taps = (state == S_OFFSET);
    assign cdr_en    = (state == S_CDR) || (state == S_ADAPT) || (state == S_DATA);
    assign lms_en    = (state == S_ADAPT);
    assign cal_done  = (state == S_DATA);
    assign cal_fail  = (state == S_FAIL);
endmodule
