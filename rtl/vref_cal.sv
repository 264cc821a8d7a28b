`timescale 1ns/1ps

module vref_cal #(
    parameter int SETTLE_START = 6,  // cycles with ok & good before the search (core settling)
    parameter int AMP_SETTLE   = 2,  // cycles between a new trial code and the strobe
    parameter int SETTLE_CLOSE = 3   // cycles after cal falls before ready rises
) (
    input  logic       clk,
    input  logic       rst_n,    // asynchronous, active low (chip power-on reset)
    input  logic       ok,       // PTAT core running (startup cell, via ls_down), asynchronous
    input  logic       good,     // VDD above threshold (supply_ok, via ls_down), asynchronous
    input  logic       cmp,      // latch decision (via ls_down): 1 = amplifier output above VGR
    output logic [5:0] os,       // offset-trim code to the amplifier (via ls_up)
    output logic       cal,      // 1 = calibration: amplifier open loop, follower gate at VGR
    output logic       strobe,   // latch clock: one-cycle pulse, the latch decides on its rise
    output logic       ready,    // code held and loop settled
    output logic       cal_sat   // final code at 0 or 63: offset out of range
);

    // counter: its last value in each state, and a width that holds the largest
    localparam int LAST_WAIT  = SETTLE_START - 1;
    localparam int LAST_BIT   = AMP_SETTLE;
    localparam int LAST_CLOSE = SETTLE_CLOSE - 1;
    localparam int LONGEST_WAIT_BIT = (LAST_WAIT > LAST_BIT) ? LAST_WAIT : LAST_BIT;
    localparam int LONGEST_COUNT = (LONGEST_WAIT_BIT > LAST_CLOSE) ? LONGEST_WAIT_BIT : LAST_CLOSE;
    localparam int COUNT_WIDTH = $clog2(LONGEST_COUNT + 1);
    localparam logic [5:0] MID = 6'd32;

    // parameter range
    // Icarus takes only a plain string in an elaboration task, so each check has its own.
    if (SETTLE_START < 1) begin : g_settle_start_range
        $fatal(1, "vref_cal: SETTLE_START must be at least 1");
    end
    if (AMP_SETTLE < 1) begin : g_amp_settle_range
        $fatal(1, "vref_cal: AMP_SETTLE must be at least 1");
    end
    if (SETTLE_CLOSE < 1) begin : g_settle_close_range
        $fatal(1, "vref_cal: SETTLE_CLOSE must be at least 1");
    end

    // states
    localparam logic [1:0] S_WAIT  = 2'd0,  // waiting for ok & good, then SETTLE_START cycles
                           S_BIT   = 2'd1,  // one SAR bit: settle, strobe, decide
                           S_CLOSE = 2'd2,  // loop closed, waiting SETTLE_CLOSE cycles
                           S_READY = 2'd3;  // code held, ready high

    // reset: asynchronous assertion, synchronous release
    // good is in the clear, so a VDD loss drops ready even with the clock stopped
    logic arst_n;
    logic rst_meta_n, rst_sync_n;
    assign arst_n = rst_n & good;

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            rst_meta_n <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta_n <= 1'b1;
            rst_sync_n <= rst_meta_n;
        end
    end

    // ok and good synchronisers
    // They are cleared by arst_n, not by rst_sync_n, so they fill while the reset synchroniser
    // releases and ok_s and good_s are valid on the first edge the sequencer runs.
    logic [1:0] sync1, sync2;  // {good, ok}
    logic ok_s, good_s;

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            sync1 <= 2'b00;
            sync2 <= 2'b00;
        end else begin
            sync1 <= {good, ok};
            sync2 <= sync1;
        end
    end
    assign {good_s, ok_s} = sync2;

    // sequencer and sar
    logic [1:0]             state;
    logic [COUNT_WIDTH-1:0] cnt;
    logic [5:0]             mask;  // one-hot: the bit under trial

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state   <= S_WAIT;
            cnt     <= '0;
            mask    <= 6'b100000;
            os      <= MID;          // MSB trial value, so the amplifier settles on it early
            cal     <= 1'b1;
            strobe  <= 1'b0;
            ready   <= 1'b0;
            cal_sat <= 1'b0;
        end else begin
            strobe <= 1'b0;          // a pulse of one cycle at most
            case (state)
                S_WAIT: begin
                    if (ok_s && good_s) begin
                        if (cnt == COUNT_WIDTH'(LAST_WAIT)) begin
                            state <= S_BIT;
                            cnt   <= '0;
                        end else begin
                            cnt <= cnt + 1'b1;
                        end
                    end else begin
                        cnt <= '0;   // ok and good must be high together for the whole count
                    end
                end

                S_BIT: begin
                    // The strobe rises on the edge that ends the settling. The latch decides
                    // within nanoseconds and holds the decision in its SR stage until the next
                    // strobe, so cmp is read without synchroniser flops on the following edge.
                    if (cnt == COUNT_WIDTH'(AMP_SETTLE - 1)) begin
                        strobe <= 1'b1;
                    end
                    if (cnt == COUNT_WIDTH'(LAST_BIT)) begin
                        cnt <= '0;
                        if (mask[0]) begin
                            // last bit: close the loop
                            os    <= cmp ? (os & ~mask) : os;
                            cal   <= 1'b0;
                            state <= S_CLOSE;
                        end else begin
                            // keep or clear this bit, set the next trial bit
                            os   <= (cmp ? (os & ~mask) : os) | (mask >> 1);
                            mask <= mask >> 1;
                        end
                    end else begin
                        cnt <= cnt + 1'b1;
                    end
                end

                S_CLOSE: begin
                    if (cnt == COUNT_WIDTH'(LAST_CLOSE)) begin
                        ready   <= 1'b1;
                        cal_sat <= (os == 6'd0) || (os == 6'd63);
                        state   <= S_READY;
                    end else begin
                        cnt <= cnt + 1'b1;
                    end
                end

                default: begin  // S_READY: hold the code until rst_n or good falls
                end
            endcase
        end
    end

endmodule
