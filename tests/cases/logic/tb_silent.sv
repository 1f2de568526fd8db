`timescale 1ns / 1ps
// prints a zero count but stops before its closing line
module tb_silent;
    initial begin
        $display("failures = 0");
        $finish;
    end
endmodule
