`timescale 1ns / 1ps

// self-checking bench of baregm_ctrl against a reference model of its
// datasheet behaviour; prints "failures = N" and "checks = N"
module tb_ctrl;

    localparam real PERIOD = 1000.0 / 16.368;   // ns
    localparam int SETTLE = 1024;               // least cycles from an event to ready
    localparam int LAT_RESET = 1027;            // ready's clk edge after rst_n rises
    localparam int LAT_RANGE = 1030;            // ready's clk edge after a range pin's edge
    localparam int MERGE_RESET = 3;             // range edges merged into a reset release
    localparam int MERGE_RANGE = 6;             // range edges merged into the last counted one
    localparam real DROP = 1.0;                 // ns from an event to ready low

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic range_lo = 1'b0;
    logic range_vlo = 1'b0;
    logic ready;
    bit clk_on = 1'b1;

    baregm_ctrl dut (.clk(clk), .rst_n(rst_n), .range_lo(range_lo), .range_vlo(range_vlo),
                     .ready(ready));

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

    // either pin is an event; both in one step are one event
    always @(range_lo or range_vlo) begin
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
    always @(posedge clk or negedge rst_n or range_lo or range_vlo) begin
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

    // the pins an event moves: range_lo, range_vlo or both in one step
    localparam bit [1:0] LO = 2'b01, VLO = 2'b10, BOTH = 2'b11;

    function automatic string name(input bit [1:0] pins);
        return pins == LO ? "range_lo" : pins == VLO ? "range_vlo" : "both pins";
    endfunction

    task automatic flip(input bit [1:0] pins);
        {range_vlo, range_lo} = {range_vlo, range_lo} ^ pins;
    endtask

    task automatic pulse(input bit [1:0] pins, input real width);
        flip(pins);
        after_event_low();
        #(width - DROP);
        flip(pins);
        after_event_low();
    endtask

    // range changes and pulses on one pin, or on both at once; the other pin
    // stays where it is
    task automatic range_cases(input bit [1:0] pins);
        string pin = name(pins);

        // range changes, long
        phase(0.5);
        flip(pins);
        after_event_low();
        wait_ready({pin, " rise"});
        cycles(10);
        phase(0.2);
        flip(pins);
        after_event_low();
        wait_ready({pin, " fall"});
        cycles(10);

        // pulses shorter than a clock: high 5 ns between edges, 1.2 ns,
        // 20 ns across an edge, two in one period
        phase(0.2);
        pulse(pins, 5.0);
        wait_ready({pin, " 5 ns pulse"});
        cycles(10);
        phase(0.4);
        pulse(pins, 1.2);
        wait_ready({pin, " 1.2 ns pulse"});
        cycles(10);
        phase(0.9);
        pulse(pins, 20.0);
        wait_ready({pin, " 20 ns pulse across a clk edge"});
        cycles(10);
        phase(0.1);
        pulse(pins, 4.0);
        #10;
        pulse(pins, 4.0);
        wait_ready({pin, " two pulses in one period"});
        cycles(10);

        // a low pulse from the high level
        phase(0.3);
        flip(pins);
        wait_ready({pin, " rise"});
        cycles(10);
        phase(0.6);
        pulse(pins, 7.0);
        wait_ready({pin, " 7 ns low pulse"});
        cycles(10);

        // a second change in the middle of a count restarts it
        phase(0.5);
        flip(pins);
        cycles(500);
        phase(0.5);
        flip(pins);
        after_event_low();
        wait_ready({pin, " second change 500 cycles in"});

        // a change while the first is being cleared is merged into it
        cycles(10);
        phase(0.5);
        flip(pins);
        cycles(4);
        phase(0.5);
        flip(pins);
        wait_ready({pin, " change 4 cycles after another"});
        cycles(10);

        // back to the level it started from
        phase(0.5);
        flip(pins);
        wait_ready({pin, " back"});
        cycles(10);
    endtask

    initial begin
        // power-up: reset low with the clock running
        #1 rst_n = 1'b0;
        cycles(5);
        phase(0.3);
        rst_n = 1'b1;
        wait_ready("reset release");
        cycles(20);

        // each pin with the other low, range_lo with range_vlo high (the
        // banks do not move, ready restarts all the same), range_vlo with
        // range_lo high, and both at once (4 MHz to 1 MHz and back)
        range_cases(LO);
        range_cases(VLO);
        phase(0.5);
        flip(VLO);
        wait_ready("range_vlo rise");
        cycles(10);
        range_cases(LO);
        flip(VLO);
        wait_ready("range_vlo fall");
        cycles(10);
        phase(0.5);
        flip(LO);
        wait_ready("range_lo rise");
        cycles(10);
        range_cases(VLO);
        flip(LO);
        wait_ready("range_lo fall");
        cycles(10);
        range_cases(BOTH);

        // one pin's edge soon after the other's: 3 ns apart, in one period,
        // a pulse of each in one period, and 4 and 500 cycles apart
        phase(0.3);
        flip(LO);
        #3;
        flip(VLO);
        after_event_low();
        wait_ready("range_vlo 3 ns after range_lo");
        cycles(10);
        phase(0.2);
        pulse(VLO, 5.0);
        #10;
        pulse(LO, 5.0);
        wait_ready("range_vlo and range_lo pulses in one period");
        cycles(10);
        phase(0.5);
        flip(VLO);
        cycles(4);
        phase(0.5);
        flip(LO);
        wait_ready("range_lo 4 cycles after range_vlo");
        cycles(10);
        phase(0.5);
        flip(LO);
        cycles(500);
        phase(0.5);
        flip(VLO);
        after_event_low();
        wait_ready("range_vlo 500 cycles after range_lo");
        cycles(10);

        // reset in the middle of a count, from each pin
        phase(0.5);
        flip(LO);
        cycles(600);
        phase(0.7);
        rst_n = 1'b0;
        after_event_low();
        cycles(5);
        phase(0.4);
        rst_n = 1'b1;
        wait_ready("reset 600 cycles into a range_lo count");
        cycles(10);
        phase(0.5);
        flip(VLO);
        cycles(300);
        phase(0.7);
        rst_n = 1'b0;
        after_event_low();
        cycles(5);
        phase(0.4);
        rst_n = 1'b1;
        wait_ready("reset 300 cycles into a range_vlo count");

        // reset with the clock stopped, and range changes under reset
        cycles(10);
        phase(0.2);
        clk_on = 1'b0;
        #(PERIOD * 3);
        rst_n = 1'b0;
        after_event_low();
        flip(LO);
        #(PERIOD * 1.5);
        flip(VLO);
        #(PERIOD * 1.5);
        clk_on = 1'b1;
        cycles(4);
        phase(0.8);
        rst_n = 1'b1;
        wait_ready("reset with the clock stopped");

        // short pulses right after the reset release are merged into it
        cycles(10);
        phase(0.5);
        rst_n = 1'b0;
        cycles(3);
        phase(0.5);
        rst_n = 1'b1;
        cycles(1);
        phase(0.5);
        pulse(LO, 3.0);
        wait_ready("range_lo pulse 2 cycles after reset release");
        cycles(10);
        phase(0.5);
        rst_n = 1'b0;
        cycles(3);
        phase(0.5);
        rst_n = 1'b1;
        cycles(1);
        phase(0.5);
        pulse(VLO, 3.0);
        wait_ready("range_vlo pulse 2 cycles after reset release");
        cycles(10);
        phase(0.5);
        rst_n = 1'b0;
        cycles(3);
        phase(0.5);
        rst_n = 1'b1;
        phase(0.3);
        pulse(LO, 3.0);
        #5;
        pulse(VLO, 3.0);
        wait_ready("both pins' pulses 1 cycle after reset release");

        cycles(20);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("done");
        $finish;
    end

    // a hung bench fails
    initial begin
        #(PERIOD * 120000);
        $display("FAIL time-out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
