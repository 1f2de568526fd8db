`timescale 1ns / 1ps

// reset test: every flop starts unknown; ready must be 0 or 1, never x or z,
// from 1 ns after rst_n falls until the end, with the clock running or
// stopped and range_lo and range_vlo at either level; prints
// "unknown_outputs = N"
module tb_ctrl_reset;

    localparam real PERIOD = 1000.0 / 16.368;
    localparam int CASES = 8;

    logic clk = 1'b0;
    logic clk_stopped = 1'b0;
    logic rst_n = 1'bx;
    logic [CASES-1:0] range_lo = 'x;
    logic [CASES-1:0] range_vlo = 'x;
    wire [CASES-1:0] ready;
    logic [CASES-1:0] watch = '0;

    always #(PERIOD / 2.0) clk = ~clk;

    // case bit 0: range_lo high; bit 1: range_vlo high; bit 2: no clock
    // until after the release
    genvar i;
    for (i = 0; i < CASES; i++) begin : g
        baregm_ctrl dut (
            .clk(i >= 4 ? clk_stopped : clk),
            .rst_n(rst_n),
            .range_lo(range_lo[i]),
            .range_vlo(range_vlo[i]),
            .ready(ready[i])
        );
    end

    int unknown = 0;
    int samples = 0;

    task automatic sample();
        for (int i = 0; i < CASES; i++) begin
            if (watch[i]) begin
                samples++;
                if ($isunknown(ready[i])) begin
                    unknown++;
                    $display("UNKNOWN %0.1f ns: case %0d ready %b", $realtime, i, ready[i]);
                end
            end
        end
    endtask

    always @(clk) begin
        #1 sample();
    end
    always @(ready) begin
        #0 sample();
    end

    initial begin
        #(PERIOD * 3.3);
        range_lo = 8'b1010_1010;
        range_vlo = 8'b1100_1100;
        #(PERIOD * 2.1);
        rst_n = 1'b0;
        #1;
        watch = '1;
        sample();
        #(PERIOD * 4);
        rst_n = 1'b1;
        #(PERIOD * 2.2);
        clk_stopped = 1'b1;
        #(PERIOD * 0.5);
        clk_stopped = 1'b0;
        #(PERIOD * 20);
        // the stopped cases run from here
        fork
            forever #(PERIOD / 2.0) clk_stopped = ~clk_stopped;
        join_none
        #(PERIOD * 1100);
        sample();
        if (ready !== '1) begin
            unknown++;
            $display("UNKNOWN: ready %b after 1100 cycles", ready);
        end
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $display("done");
        $finish;
    end

endmodule
