`timescale 1ns/1ps

module tb_vref_cal;

    localparam real TCLK = 1000.0;  // 1 MHz

    logic clk = 1'b0, rst_n = 1'b0, ok = 1'b0, good = 1'b0, cmp = 1'b0;
    logic clk_en = 1'b1;
    wire [5:0] os;
    wire cal, strobe, ready, cal_sat;

    int failures = 0;
    int unknown_outputs = 0;
    int strobes = 0;
    real off_lsb = 0.0;

    vref_cal dut (.clk(clk), .rst_n(rst_n), .ok(ok), .good(good), .cmp(cmp),
                  .os(os), .cal(cal), .strobe(strobe), .ready(ready), .cal_sat(cal_sat));

    // clock, stoppable
    always #(TCLK / 2.0) if (clk_en) clk = ~clk; else clk = 1'b0;

    // latch model: decides on the rising edge of strobe, cmp follows 100 ns later
    logic d;
    always @(posedge strobe) begin
        d = (off_lsb + ($itor(os) - 32.0) - 0.5) > 0.0;
        strobes++;
        #100 cmp = d;
    end

    function automatic int expected_code(real off);
        real c;
        c = $floor(32.5 - off);
        if (c < 0.0) return 0;
        if (c > 63.0) return 63;
        return int'(c);
    endfunction

    task automatic check(input bit cond, input string what);
        if (!cond) begin
            failures++;
            $display("FAIL at %0t: %s (os=%0d cal=%b ready=%b cal_sat=%b strobe=%b)",
                     $time, what, os, cal, ready, cal_sat, strobe);
        end
    endtask

    // every output known, and at its reset value. The XOR reduction is X when any bit is X or Z
    // (Icarus 13 returns 1 from $isunknown on any concatenation, so it is not used here).
    task automatic check_idle(input string when);
        if ((^{os, cal, strobe, ready, cal_sat}) === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN at %0t (%s): os=%b cal=%b strobe=%b ready=%b cal_sat=%b",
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
        wait_ready(200, cyc);
        check(cyc > 0, {name, ": ready rose"});
        check(cyc >= 60 && cyc <= 70, $sformatf("%s: ready after %0d cycles (60 to 70)", name, cyc));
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

    initial begin
        int cyc;
        $timeformat(-9, 0, " ns", 0);
        // reset test: rst_n low from time 0, ok and good low
        #(2.5 * TCLK);
        check_idle("power-up reset");

        // ok and good low: no calibration starts
        @(negedge clk) rst_n = 1'b1;
        repeat (150) @(posedge clk);
        #1 check(ready === 1'b0 && cal === 1'b1 && strobes == 0, "waits while ok and good are low");
        // good high, ok low: still waits
        good = 1'b1;
        repeat (100) @(posedge clk);
        #1 check(ready === 1'b0 && strobes == 0, "waits while ok is low");
        ok = 1'b1;

        // codes for offsets of both signs, rounding edges, and both ends
        calibrate(0.0, "offset 0");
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

        // good falls during the search: restart, same code
        off_lsb = 7.7;
        rst_n = 1'b0;
        #(3 * TCLK);
        @(negedge clk) rst_n = 1'b1;
        repeat (40) @(posedge clk);         // inside the search
        #1 check(cal === 1'b1 && ready === 1'b0, "searching at cycle 40");
        good = 1'b0;
        #10 check_idle("good fall during the search");
        repeat (5) @(posedge clk);
        good = 1'b1;
        wait_ready(200, cyc);
        check(cyc >= 60 && cyc <= 72, $sformatf("restart after good returns: ready after %0d cycles", cyc));
        check(os == expected_code(7.7), "restart after good returns: code");

        // good falls after ready, clock running: ready falls at once, calibration again
        off_lsb = -9.1;
        #(TCLK / 3.0);
        good = 1'b0;
        #5 check(ready === 1'b0, "ready falls within 5 ns of good falling (clock running)");
        check_idle("good fall after ready");
        repeat (3) @(posedge clk);
        good = 1'b1;
        wait_ready(200, cyc);
        check(cyc >= 60 && cyc <= 72, $sformatf("recalibration: ready after %0d cycles", cyc));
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
        wait_ready(200, cyc);
        check(cyc >= 60 && cyc <= 72, $sformatf("after the clock returns: ready after %0d cycles", cyc));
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

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // watchdog
    initial begin
        #(20_000 * TCLK);
        $display("FAIL: watchdog");
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
