`timescale 1ns / 1ps

// baregm_ctrl as ngspice's d_cosim runs it in Icarus: one input vector and
// one output vector, so that no tool reorders the pins
module baregm_ctrl_cosim (
    input  wire [3:0] pins_in,   // {clk, rst_n, range_lo, range_vlo}
    output wire [0:0] pins_out   // {ready}
);

    baregm_ctrl ctrl (
        .clk(pins_in[3]),
        .rst_n(pins_in[2]),
        .range_lo(pins_in[1]),
        .range_vlo(pins_in[0]),
        .ready(pins_out[0])
    );

endmodule
