// vref_cal: power-up offset calibration of the GIRDER-VREF CTAT amplifier.
//
// A 6-bit successive-approximation search, MSB first, on the amplifier's offset-trim code os.
// While cal = 1 the amplifier runs open loop and the StrongARM latch compares its output with
// VGR (the follower's closed-loop gate voltage). cmp = 1 means the amplifier output is above
// VGR, so the correction must go down: the trial bit is CLEARED (design review F6).
// The half-LSB shift that makes the search round instead of truncate is analog (inside the
// amplifier while cal = 1); the logic only keeps or clears bits.
//
// Sequence at CLK = 1 MHz (default parameters), from the release of rst_n:
//   2 cycles  reset synchroniser release
//   2 cycles  ok / good synchronisers
//  20 cycles  SETTLE_START: ok and good must stay high while the core settles (os = 32 already)
//  30 cycles  6 bits x 5 cycles: trial bit set, AMP_SETTLE cycles, one-cycle strobe, two
//             cycles through the cmp synchroniser, keep or clear
//  10 cycles  SETTLE_CLOSE after cal falls (loop closed), then ready rises; the code is held
//  = about 64 cycles to ready.
//
// Resets. rst_n (the chip's power-on reset) and good (VDD above its threshold, through ls_down)
// are combined into one asynchronous clear, arst_n = rst_n & good. Its ASSERTION is
// asynchronous, so a VDD power cycle clears ready and restarts the calibration even with the
// clock stopped. Its RELEASE passes a two-flop reset synchroniser (both flops cleared
// asynchronously by arst_n, the first one's D tied high), so every state flop leaves reset on
// a clock edge and no recovery/removal race exists. A glitch of arst_n can only assert the
// reset (a conservative restart), never release it early: the release is always synchronous.
// When good rises again the search restarts from the beginning once ok and good (through their
// synchronisers) have been high for SETTLE_START cycles.
//
// ok is a start condition only: after ready, a fall of ok (core current lost) is not acted on,
// since good (VDD) is the supply watch and a glitch of ok must not throw away a valid code.

`timescale 1ns/1ps

module vref_cal #(
    parameter int SETTLE_START = 20,  // cycles with ok & good before the search (core settling)
    parameter int AMP_SETTLE   = 2,   // cycles between a new trial code and the strobe
    parameter int SETTLE_CLOSE = 10   // cycles after cal falls before ready rises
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

    localparam int SYNC_STAGES = 2;  // flops in the cmp synchroniser (decision latency)
    localparam int CW = 5;           // counter width: holds every count above
    localparam logic [5:0] MID = 6'd32;

    // State encoding (plain localparams: synthesises and simulates the same everywhere).
    localparam logic [1:0] S_WAIT  = 2'd0,  // waiting for ok & good, then SETTLE_START cycles
                           S_BIT   = 2'd1,  // one SAR bit: settle, strobe, synchronise, decide
                           S_CLOSE = 2'd2,  // loop closed, waiting SETTLE_CLOSE cycles
                           S_READY = 2'd3;  // code held, ready high

    // ---- Reset: asynchronous assertion, synchronous release ------------------------------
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

    // ---- Two-flop synchronisers on the asynchronous inputs -------------------------------
    logic [2:0] sync1, sync2;  // {cmp, good, ok}
    logic ok_s, good_s, cmp_s;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            sync1 <= 3'b000;
            sync2 <= 3'b000;
        end else begin
            sync1 <= {cmp, good, ok};
            sync2 <= sync1;
        end
    end
    assign {cmp_s, good_s, ok_s} = sync2;

    // ---- Sequencer and SAR ---------------------------------------------------------------
    logic [1:0]    state;
    logic [CW-1:0] cnt;
    logic [5:0]    mask;   // one-hot: the bit under trial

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
                        if (cnt == CW'(SETTLE_START - 1)) begin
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
                    // cnt = 0 .. AMP_SETTLE-1: amplifier settling on the trial code;
                    // the strobe rises on the edge that ends the settling, the latch
                    // decides at once and holds Q; the next SYNC_STAGES edges carry Q
                    // through the synchroniser; the edge after reads cmp_s.
                    if (cnt == CW'(AMP_SETTLE - 1)) begin
                        strobe <= 1'b1;
                    end
                    if (cnt == CW'(AMP_SETTLE + SYNC_STAGES)) begin
                        cnt <= '0;
                        if (mask[0]) begin
                            // last bit: close the loop
                            os    <= cmp_s ? (os & ~mask) : os;
                            cal   <= 1'b0;
                            state <= S_CLOSE;
                        end else begin
                            // keep or clear this bit, set the next trial bit
                            os   <= (cmp_s ? (os & ~mask) : os) | (mask >> 1);
                            mask <= mask >> 1;
                        end
                    end else begin
                        cnt <= cnt + 1'b1;
                    end
                end

                S_CLOSE: begin
                    if (cnt == CW'(SETTLE_CLOSE - 1)) begin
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
