`timescale 1ns / 1ps

// ready timer of the filter: low from reset and from any edge of range_lo
// or range_vlo until the tuning loop has had 1024 clk cycles (62.6 us at
// 16.368 MHz) to settle. the banks follow both pins through rangedrv, never
// through here.
module baregm_ctrl (
    input  logic clk,
    input  logic rst_n,     // asynchronous, active low
    input  logic range_lo,  // static pin, asynchronous to clk
    input  logic range_vlo, // static pin, asynchronous to clk and to range_lo
    output logic ready
);

    localparam int unsigned SETTLE = 1024;
    localparam int unsigned WIDTH = $clog2(SETTLE);

    // reset: asserted at once, released on clk through two stages
    logic rst_meta, rst_sync_n;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta <= 1'b1;
            rst_sync_n <= rst_meta;
        end
    end

    // range pin edges, each caught on its own pin so that a pulse shorter
    // than a clock is not lost between two samples; each catcher holds until
    // the clk side has seen it and cleared it (clear, the third stage below).
    // one pair of catchers a pin: rangedrv retunes the banks on each pin on
    // its own, and a gate that merged the pins first (an xor) would glitch
    // and would miss both pins moving together (4 MHz to 1 MHz).
    // not caught: an edge while clear is high (the count then starts after
    // it), and a pulse narrower than the flops' minimum clock pulse width
    logic clear;
    logic rose_lo, fell_lo, rose_vlo, fell_vlo;
    always_ff @(posedge range_lo or posedge clear) begin
        if (clear) rose_lo <= 1'b0;
        else rose_lo <= 1'b1;
    end
    always_ff @(negedge range_lo or posedge clear) begin
        if (clear) fell_lo <= 1'b0;
        else fell_lo <= 1'b1;
    end
    always_ff @(posedge range_vlo or posedge clear) begin
        if (clear) rose_vlo <= 1'b0;
        else rose_vlo <= 1'b1;
    end
    always_ff @(negedge range_vlo or posedge clear) begin
        if (clear) fell_vlo <= 1'b0;
        else fell_vlo <= 1'b1;
    end
    logic caught;
    assign caught = rose_lo | fell_lo | rose_vlo | fell_vlo;

    // caught into clk: two stages, then clear one cycle after ready_q has
    // dropped; clear is held high through reset so the catchers start empty
    logic seen_meta, seen;
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            seen_meta <= 1'b0;
            seen <= 1'b0;
            clear <= 1'b1;
        end else begin
            seen_meta <= caught;
            seen <= seen_meta;
            clear <= seen;
        end
    end

    // the count starts once the catchers are released, so an edge that
    // arrives while clear is high is still more than SETTLE cycles ahead of ready
    logic hold;
    assign hold = seen | clear;

    logic [WIDTH-1:0] count;
    logic ready_q;
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            count <= '0;
            ready_q <= 1'b0;
        end else if (hold) begin
            count <= '0;
            ready_q <= 1'b0;
        end else if (!ready_q) begin
            count <= count + 1'b1;
            if (count == WIDTH'(SETTLE - 1)) ready_q <= 1'b1;
        end
    end

    // an edge of either pin drops ready within a gate, before the clk side
    // sees it; ready_q is already low when clear empties the catchers
    assign ready = ready_q & ~caught;

endmodule
