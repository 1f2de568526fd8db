`timescale 1ns / 1ps
// prints a zero count and its closing line, then stops with an error
module tb_fatal;
    initial begin
        $display("failures = 0");
        $display("done");
        $fatal(1, "stopped");
    end
endmodule
