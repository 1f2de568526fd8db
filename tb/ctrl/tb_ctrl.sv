`timescale 1ns / 1ps

// self-checking bench of baregm_ctrl against a reference model of its
// datasheet behaviour; prints "failures = N" and "checks = N"
module tb_ctrl;

    localparam real PERIOD = 1000.0 / 16.368;   // ns
    localparam int SETTLE = 1024;               // least cycles from an event to ready
    localparam int LAT_RESET = 1027;            // ready's clk edge after rst_n rises
    localparam int LAT_RANGE = 1030;            // ready's clk edge after a range_lo edge
    localparam int MERGE_RESET = 3;             // range_lo edges merged into a reset release
    localparam int MERGE_RANGE = 6;             // range_lo edges merged into the last counted one
    localparam real DROP = 1.0;                 // ns from an event to ready low

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic range_lo = 1'b0;
    logic ready;
    bit clk_on = 1'b1;

    baregm_ctrl dut (.clk(clk), .rst_n(rst_n), .range_lo(range_lo), .ready(ready));

    always begin
        #(PERIOD / 2.0);
        if (clk_on) clk = ~clk;
    end

    int failures = 0;
    int checks = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %0.1f ns: %s", $realtime, what);
    endtask

    // reference model: the clk edge that ready must rise on
    int edge_count = 0;     // rising clk edges since time zero
    bit in_reset = 1'b1;
    int anchor = 0;         // edge count at the last counted event
    int deadline = 0;       // edge count on which ready rises
    int merge_until = 0;    // edges up to this count are merged into the last event
    realtime last_event = 0.0;

    always @(negedge rst_n) begin
        in_reset = 1'b1;
        last_event = $realtime;
    end

    always @(posedge rst_n) begin
        in_reset = 1'b0;
        anchor = edge_count;
        deadline = edge_count + LAT_RESET;
        merge_until = edge_count + MERGE_RESET;
    end

    always @(range_lo) begin
        last_event = $realtime;
        if (!in_reset && edge_count >= merge_until) begin
            anchor = edge_count;
            deadline = edge_count + LAT_RANGE;
            merge_until = edge_count + MERGE_RANGE;
        end
    end

    always @(posedge clk) edge_count++;

    // after each clk edge: ready as the model says, and never within SETTLE
    // edges of any event, merged or not
    int since_any = 0;
    always @(posedge clk or negedge rst_n or range_lo) begin
        if (!rst_n || $realtime == last_event) since_any = 0;
        else if (clk && $realtime != last_event) since_any++;
    end

    always @(posedge clk) begin
        #1;
        checks++;
        if (in_reset) begin
            if (ready !== 1'b0) fail($sformatf("ready %b in reset", ready));
        end else begin
            if (ready !== (edge_count >= deadline))
                fail($sformatf("ready %b at edge %0d after the event, model rises at %0d",
                               ready, edge_count - anchor, deadline - anchor));
            if (ready === 1'b1 && since_any < SETTLE)
                fail($sformatf("ready high %0d edges after an event", since_any));
        end
    end

    // ready falls within DROP of an event, and rises only on a clk edge
    realtime last_clk = 0.0;
    always @(posedge clk) last_clk = $realtime;
    always @(ready) begin
        checks++;
        if (ready === 1'b0 && $realtime - last_event > DROP && !in_reset)
            fail("ready fell with no event");
        if (ready === 1'b1 && $realtime - last_clk > DROP)
            fail("ready rose away from a clk edge");
    end

    task automatic after_event_low();
        #(DROP);
        checks++;
        if (ready !== 1'b0) fail($sformatf("ready %b %0.1f ns after an event", ready, DROP));
    endtask

    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
    endtask

    // waits to a point off the clk edges, a fraction of a period after one
    task automatic phase(input real fraction);
        @(posedge clk);
        #(PERIOD * fraction);
    endtask

    task automatic wait_ready(input string label);
        int n = 0;
        #(DROP);
        while (ready !== 1'b1 && n < LAT_RANGE + 10) begin
            @(posedge clk);
            #(DROP);
            n++;
        end
        checks++;
        if (ready !== 1'b1) fail({label, ": ready never rose"});
        else $display("%s: ready at edge %0d after the event", label, edge_count - anchor);
    endtask

    task automatic pulse(input real width);
        range_lo = ~range_lo;
        after_event_low();
        #(width - DROP);
        range_lo = ~range_lo;
        after_event_low();
    endtask

    initial begin
        // power-up: reset low with the clock running
        #1 rst_n = 1'b0;
        cycles(5);
        phase(0.3);
        rst_n = 1'b1;
        wait_ready("reset release");
        cycles(20);

        // range changes, long
        phase(0.5);
        range_lo = 1'b1;
        after_event_low();
        wait_ready("range_lo rise");
        cycles(10);
        phase(0.2);
        range_lo = 1'b0;
        after_event_low();
        wait_ready("range_lo fall");
        cycles(10);

        // pulses shorter than a clock: high 5 ns between edges, 0.5 ns,
        // 20 ns across an edge, two in one period
        phase(0.2);
        pulse(5.0);
        wait_ready("5 ns pulse");
        cycles(10);
        phase(0.4);
        pulse(1.2);
        wait_ready("1.2 ns pulse");
        cycles(10);
        phase(0.9);
        pulse(20.0);
        wait_ready("20 ns pulse across a clk edge");
        cycles(10);
        phase(0.1);
        pulse(4.0);
        #10;
        pulse(4.0);
        wait_ready("two pulses in one period");
        cycles(10);

        // a low pulse from the high range
        phase(0.3);
        range_lo = 1'b1;
        wait_ready("range_lo rise");
        cycles(10);
        phase(0.6);
        pulse(7.0);
        wait_ready("7 ns low pulse");
        cycles(10);

        // a second change in the middle of a count restarts it
        phase(0.5);
        range_lo = 1'b0;
        cycles(500);
        phase(0.5);
        range_lo = 1'b1;
        after_event_low();
        wait_ready("second change 500 cycles in");

        // a change while the first is being cleared is merged into it
        cycles(10);
        phase(0.5);
        range_lo = 1'b0;
        cycles(4);
        phase(0.5);
        range_lo = 1'b1;
        wait_ready("change 4 cycles after another");

        // reset in the middle of a count
        cycles(10);
        phase(0.5);
        range_lo = 1'b0;
        cycles(600);
        phase(0.7);
        rst_n = 1'b0;
        after_event_low();
        cycles(5);
        phase(0.4);
        rst_n = 1'b1;
        wait_ready("reset 600 cycles into a count");

        // reset with the clock stopped, and a range change under reset
        cycles(10);
        phase(0.2);
        clk_on = 1'b0;
        #(PERIOD * 3);
        rst_n = 1'b0;
        after_event_low();
        range_lo = 1'b1;
        #(PERIOD * 3);
        clk_on = 1'b1;
        cycles(4);
        phase(0.8);
        rst_n = 1'b1;
        wait_ready("reset with the clock stopped");

        // a short pulse right after the reset release is merged into it
        cycles(10);
        phase(0.5);
        rst_n = 1'b0;
        cycles(3);
        phase(0.5);
        rst_n = 1'b1;
        cycles(1);
        phase(0.5);
        pulse(3.0);
        wait_ready("pulse 2 cycles after reset release");

        cycles(20);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("done");
        $finish;
    end

    // a hung bench fails
    initial begin
        #(PERIOD * 30000);
        $display("FAIL time-out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
