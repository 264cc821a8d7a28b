`timescale 1ns/1ps

// each top sets one count to 0, which must stop elaboration

module settle_start_zero;
    logic clk, rst_n, ok, good, cmp, cal, strobe, ready, cal_sat;
    logic [5:0] os;
    vref_cal #(.SETTLE_START(0)) dut (.*);
endmodule

module amp_settle_zero;
    logic clk, rst_n, ok, good, cmp, cal, strobe, ready, cal_sat;
    logic [5:0] os;
    vref_cal #(.AMP_SETTLE(0)) dut (.*);
endmodule

module settle_close_zero;
    logic clk, rst_n, ok, good, cmp, cal, strobe, ready, cal_sat;
    logic [5:0] os;
    vref_cal #(.SETTLE_CLOSE(0)) dut (.*);
endmodule
