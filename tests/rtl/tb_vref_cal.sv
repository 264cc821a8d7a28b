`timescale 1ns/1ps

module vref_cal_bench;

    localparam real TCLK = 1000.0;  // 1 MHz
    localparam int RESET_SYNC_EDGES = 2;
    localparam real DECIDE_NS = 30.0;       // latch and ls_down, strobe rise to cmp
    localparam real LEVEL_SHIFT_NS = 20.0;  // ls_up skew allowed between os and strobe

    logic clk = 1'b0, rst_n = 1'b0, ok = 1'b0, good = 1'b0, cmp = 1'b0;
    logic clk_en = 1'b1;
    wire [5:0] os;
    wire cal, strobe, ready, cal_sat;

    int failures = 0;
    int unknown_outputs = 0;
    bit done = 1'b0;
    int strobes = 0;
    real off_lsb = 0.0;

    vref_cal dut (.clk(clk), .rst_n(rst_n), .ok(ok), .good(good), .cmp(cmp),
                  .os(os), .cal(cal), .strobe(strobe), .ready(ready), .cal_sat(cal_sat));

    // sequence from the parameters, in clock edges from the release
    int settle_start, amp_settle, settle_close;
    int bit_edges, first_strobe_edge, cal_fall_edge, ready_edge;

    initial begin
        settle_start = dut.SETTLE_START;
        amp_settle = dut.AMP_SETTLE;
        settle_close = dut.SETTLE_CLOSE;
        bit_edges = amp_settle + 1;
        first_strobe_edge = RESET_SYNC_EDGES + settle_start + amp_settle;
        cal_fall_edge = RESET_SYNC_EDGES + settle_start + 6 * bit_edges;
        ready_edge = cal_fall_edge + settle_close;
    end

    // clock, stoppable
    always #(TCLK / 2.0) if (clk_en) clk = ~clk; else clk = 1'b0;

    task automatic check(input bit cond, input string what);
        if (!cond) begin
            failures++;
            $display("FAIL at %0t in %m: %s (os=%0d cal=%b ready=%b cal_sat=%b strobe=%b)",
                     $time, what, os, cal, ready, cal_sat, strobe);
        end
    endtask

    // latch model
    // cmp = 1 when the amplifier output is above VGR: the residual (offset plus the code's
    // correction, less the half-step shift during cal) is positive, and the trial bit is cleared.
    // The decision reaches cmp DECIDE_NS after the strobe's rise and is held until the next.
    logic decision;
    logic [5:0] decisions;
    real strobe_time = 0.0;
    real os_time = 0.0;
    int pending = 0;
    int decided = 0;

    always @(os) os_time = $realtime;

    always @(posedge strobe) begin
        check($realtime - os_time >= amp_settle * TCLK - LEVEL_SHIFT_NS,
              $sformatf("strobe %0.0f ns after os changed, %0d cycles promised",
                        $realtime - os_time, amp_settle));
        decision = (off_lsb + ($itor(os) - 32.0) - 0.5) > 0.0;
        if (pending == 0 && decided < 6) decisions[5 - decided] = decision;
        strobe_time = $realtime;
        strobes++;
        pending++;
        #(DECIDE_NS) cmp = decision;
    end

    // each decision is used once, on an edge after it reached cmp: the bit under trial is
    // cleared on cmp = 1 and kept on cmp = 0, and the next trial bit is set
    logic [5:0] os_before = 6'd32;
    logic cal_before = 1'b1, strobe_before = 1'b0;
    bit reset_seen = 1'b0;
    int edge_count = 0;
    int strobe_edges[$];
    int cal_fall_seen = -1, ready_seen = -1;

    always @(negedge (rst_n & good)) begin
        pending = 0;
        decided = 0;
        reset_seen = 1'b1;
    end

    always @(posedge clk) begin
        int b;
        edge_count++;
        #1;
        if (strobe === 1'b1 && strobe_before !== 1'b1) strobe_edges.push_back(edge_count);
        if (cal_before === 1'b1 && cal === 1'b0) cal_fall_seen = edge_count;
        if (ready === 1'b1 && ready_seen < 0) ready_seen = edge_count;
        if (!reset_seen && cal_before === 1'b1 && (os !== os_before || cal === 1'b0)) begin
            b = 5 - decided;
            check(pending == 1, $sformatf("os or cal changed with %0d decisions pending", pending));
            check($realtime - strobe_time >= DECIDE_NS,
                  $sformatf("decision read %0.0f ns after the strobe rose", $realtime - strobe_time));
            if (b >= 0) begin
                check(os[b] === ~decisions[b], $sformatf("bit %0d does not follow cmp", b));
                if (b > 0) check(cal === 1'b1 && os[b - 1] === 1'b1,
                                 $sformatf("trial bit %0d not set", b - 1));
                else check(cal === 1'b0, "cal still high after bit 0");
            end
            pending = 0;
            decided++;
        end
        os_before = os;
        cal_before = cal;
        strobe_before = strobe;
        reset_seen = !(rst_n && good);
    end

    task automatic start_count();
        edge_count = 0;
        strobe_edges.delete();
        cal_fall_seen = -1;
        ready_seen = -1;
    endtask

    // strobe, cal and ready on the edges the parameters give
    task automatic check_sequence(input string name);
        #1;  // after the edge monitor
        check(strobe_edges.size() == 6,
              $sformatf("%s: %0d strobes, expected 6", name, strobe_edges.size()));
        foreach (strobe_edges[k])
            check(strobe_edges[k] == first_strobe_edge + k * bit_edges,
                  $sformatf("%s: strobe %0d on edge %0d, expected %0d", name, k, strobe_edges[k],
                            first_strobe_edge + k * bit_edges));
        check(cal_fall_seen == cal_fall_edge,
              $sformatf("%s: cal fell on edge %0d, expected %0d", name, cal_fall_seen, cal_fall_edge));
        check(ready_seen == ready_edge,
              $sformatf("%s: ready rose on edge %0d, expected %0d", name, ready_seen, ready_edge));
        check(decided == 6 && pending == 0,
              $sformatf("%s: %0d decisions used, %0d pending", name, decided, pending));
    endtask

    function automatic int expected_code(real off);
        real c;
        c = $floor(32.5 - off);
        if (c < 0.0) return 0;
        if (c > 63.0) return 63;
        return int'(c);
    endfunction

    // every output known, and at its reset value. The XOR reduction is X when any bit is X or Z
    // (Icarus 13 returns 1 from $isunknown on any concatenation, so it is not used here).
    task automatic check_idle(input string when);
        if ((^{os, cal, strobe, ready, cal_sat}) === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN at %0t in %m (%s): os=%b cal=%b strobe=%b ready=%b cal_sat=%b",
                     $time, when, os, cal, strobe, ready, cal_sat);
        end
        check(os === 6'd32 && cal === 1'b1 && ready === 1'b0 && cal_sat === 1'b0
              && strobe === 1'b0, {"idle outputs after ", when});
    endtask

    // wait for ready, up to max_cycles clock cycles; returns cycles waited (-1: timeout)
    task automatic wait_ready(input int max_cycles, output int cycles);
        cycles = -1;
        for (int i = 0; i < max_cycles; i++) begin
            @(posedge clk);
            #1;
            if (ready === 1'b1) begin
                cycles = i + 1;
                return;
            end
        end
    endtask

    // one calibration from a reset pulse, with ok and good already high
    task automatic calibrate(input real off, input string name);
        int cyc, exp_code, s0;
        off_lsb = off;
        exp_code = expected_code(off);
        rst_n = 1'b0;
        #(3 * TCLK);
        check_idle({"reset (", name, ")"});
        s0 = strobes;
        @(negedge clk) rst_n = 1'b1;
        start_count();
        wait_ready(2 * ready_edge, cyc);
        check(cyc == ready_edge, $sformatf("%s: ready after %0d cycles, expected %0d",
                                           name, cyc, ready_edge));
        check_sequence(name);
        check(os == exp_code[5:0], $sformatf("%s: code %0d, expected %0d", name, os, exp_code));
        check(cal === 1'b0, {name, ": cal low after ready"});
        check(cal_sat === (exp_code == 0 || exp_code == 63), {name, ": cal_sat"});
        check(strobes - s0 == 6, $sformatf("%s: %0d strobes, expected 6", name, strobes - s0));
        // the code is held
        repeat (20) @(posedge clk);
        #1 check(ready === 1'b1 && os == exp_code[5:0], {name, ": code and ready held"});
    endtask

    // strobe is never longer than one clock cycle
    int strobe_high = 0;
    always @(posedge clk) begin
        #1;
        if (strobe === 1'b1) begin
            strobe_high++;
            if (strobe_high > 1) check(1'b0, "strobe high for more than one cycle");
        end else begin
            strobe_high = 0;
        end
    end

    initial begin : stimulus
        int cyc, s0;
        string edges;
        // reset test: rst_n low from time 0, ok and good low
        #(2.5 * TCLK);
        check_idle("power-up reset");

        // ok and good low: no calibration starts
        @(negedge clk) rst_n = 1'b1;
        repeat (2 * ready_edge) @(posedge clk);
        #1 check(ready === 1'b0 && cal === 1'b1 && strobes == 0, "waits while ok and good are low");
        // good high, ok low: still waits
        @(negedge clk) good = 1'b1;
        repeat (2 * ready_edge) @(posedge clk);
        #1 check(ready === 1'b0 && strobes == 0, "waits while ok is low");
        // ok rises: the count starts after its synchroniser, as after a release of rst_n
        off_lsb = 3.3;
        @(negedge clk) ok = 1'b1;
        start_count();
        wait_ready(2 * ready_edge, cyc);
        check(cyc == ready_edge, $sformatf("ok rises last: ready after %0d cycles, expected %0d",
                                           cyc, ready_edge));
        check_sequence("ok rises last");
        check(os == expected_code(3.3), "ok rises last: code");

        // codes for offsets of both signs, rounding edges, and both ends
        calibrate(0.0, "offset 0");
        foreach (strobe_edges[k]) edges = {edges, $sformatf(" %0d", strobe_edges[k])};
        $display("%m SETTLE_START %0d, AMP_SETTLE %0d, SETTLE_CLOSE %0d: strobe rises on edges%s, cal falls on edge %0d, ready rises on edge %0d",
                 settle_start, amp_settle, settle_close, edges, cal_fall_seen, ready_seen);
        calibrate(5.3, "offset +5.3");
        calibrate(-5.3, "offset -5.3");
        calibrate(0.6, "offset +0.6");
        calibrate(-0.4, "offset -0.4");
        calibrate(13.9, "offset +13.9");
        calibrate(-17.2, "offset -17.2");
        calibrate(31.6, "offset +31.6");    // code 0 is reached: cal_sat
        calibrate(40.0, "offset +40");      // beyond the range: code 0, cal_sat
        calibrate(-40.0, "offset -40");     // beyond the range: code 63, cal_sat
        calibrate(-30.2, "offset -30.2");   // code 62: no cal_sat

        // the sign bench's case: +5 mV (+10 steps) put in must end at code 22, -5 mV at 42
        calibrate(10.0, "offset +10");
        check(os == 6'd22, $sformatf("offset +10: code %0d, the sign bench expects 22", os));
        calibrate(-10.0, "offset -10");
        check(os == 6'd42, $sformatf("offset -10: code %0d, the sign bench expects 42", os));

        // good falls during the search: restart, same code
        off_lsb = 7.7;
        rst_n = 1'b0;
        #(3 * TCLK);
        s0 = strobes;
        @(negedge clk) rst_n = 1'b1;
        repeat (first_strobe_edge + 2 * bit_edges) @(posedge clk);
        #1 check(cal === 1'b1 && ready === 1'b0 && strobes - s0 == 3,
                 $sformatf("searching, %0d strobes of 3", strobes - s0));
        good = 1'b0;
        #10 check_idle("good fall during the search");
        repeat (5) @(posedge clk);
        @(negedge clk) good = 1'b1;
        start_count();
        wait_ready(2 * ready_edge, cyc);
        check(cyc == ready_edge, $sformatf("restart after good returns: ready after %0d cycles", cyc));
        check_sequence("restart after good returns");
        check(os == expected_code(7.7), "restart after good returns: code");

        // good falls after ready, clock running: ready falls at once, calibration again
        off_lsb = -9.1;
        #(TCLK / 3.0);
        good = 1'b0;
        #5 check(ready === 1'b0, "ready falls within 5 ns of good falling (clock running)");
        check_idle("good fall after ready");
        repeat (3) @(posedge clk);
        @(negedge clk) good = 1'b1;
        start_count();
        wait_ready(2 * ready_edge, cyc);
        check(cyc == ready_edge, $sformatf("recalibration: ready after %0d cycles", cyc));
        check_sequence("recalibration");
        check(os == expected_code(-9.1), "recalibration: code follows the new offset");

        // good falls with the clock stopped (VDD power cycle): ready clears
        repeat (5) @(posedge clk);
        clk_en = 1'b0;
        #(5 * TCLK);
        good = 1'b0;
        #5 check(ready === 1'b0, "ready falls with the clock stopped");
        check_idle("good fall with the clock stopped");
        #(5 * TCLK);
        good = 1'b1;
        #(5 * TCLK);
        check(ready === 1'b0 && cal === 1'b1, "stays in reset until the clock returns");
        off_lsb = 2.2;
        clk_en = 1'b1;
        start_count();
        wait_ready(2 * ready_edge, cyc);
        check(cyc == ready_edge, $sformatf("after the clock returns: ready after %0d cycles", cyc));
        check_sequence("after the clock returns");
        check(os == expected_code(2.2), "after the clock returns: code");

        // ok falling after ready is not acted on (only good and rst_n restart)
        ok = 1'b0;
        repeat (10) @(posedge clk);
        #1 check(ready === 1'b1, "ready held while ok falls after ready");
        ok = 1'b1;

        // rst_n asynchronous: outputs idle with the clock stopped
        clk_en = 1'b0;
        #(2 * TCLK);
        rst_n = 1'b0;
        #5 check_idle("rst_n low with the clock stopped");

        done = 1'b1;
    end

endmodule

module tb_vref_cal;

    localparam real TCLK = 1000.0;

    // the RTL's defaults, a long start with a 6-bit count, and every count at its least
    vref_cal_bench defaults ();
    vref_cal_bench long_start ();
    vref_cal_bench shortest ();
    defparam long_start.dut.SETTLE_START = 40;
    defparam long_start.dut.AMP_SETTLE = 3;
    defparam long_start.dut.SETTLE_CLOSE = 20;
    defparam shortest.dut.SETTLE_START = 1;
    defparam shortest.dut.AMP_SETTLE = 1;
    defparam shortest.dut.SETTLE_CLOSE = 1;

    initial begin
        wait (defaults.done && long_start.done && shortest.done);
        $display("failures = %0d", defaults.failures + long_start.failures + shortest.failures);
        $display("unknown_outputs = %0d",
                 defaults.unknown_outputs + long_start.unknown_outputs + shortest.unknown_outputs);
        $finish;
    end

    // watchdog
    initial begin
        #(20_000 * TCLK);
        $display("FAIL: watchdog");
        $display("failures = %0d", defaults.failures + long_start.failures + shortest.failures + 1);
        $display("unknown_outputs = %0d",
                 defaults.unknown_outputs + long_start.unknown_outputs + shortest.unknown_outputs);
        $finish;
    end

endmodule
