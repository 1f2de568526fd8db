`timescale 1ns / 1ps
// a module with a syntax error: the compile must fail
module baregm_ctrl (input logic clk, input logic rst_n, input logic range_lo, output logic ready)
    assign ready = 1'b0;
endmodule
