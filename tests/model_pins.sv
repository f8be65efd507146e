// Pin behaviour of the real-number model with the example parameters, one line per check

`timescale 1ns/1ps

module model_pins;

    localparam real PERIOD_NS = 10.0;
    // example parameters at 1.08 V: 2.800 ns access; at 0.9 V the gauge entry is 9.979 ns after the launch
    localparam real ACCESS_NS = 2.8;

    real vdd = 1.08;
    logic clk = 1'b0;
    logic ce = 1'b0;
    logic we = 1'b0;
    logic sleep = 1'b1;
    logic trim = 1'b0;
    logic [3:0] a = '0;
    logic [3:0] pad = 4'd7;
    logic [15:0] d = '0;
    wire [15:0] q;
    wire [15:0] gauge;
    int failures = 0;

    maetrim_model dut (
        .vdd(vdd), .clk(clk), .ce(ce), .we(we), .a(a), .d(d), .q(q), .sleep(sleep), .trim(trim), .pad(pad),
        .gauge(gauge)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    task automatic check(input string name, input logic good);
        $display("check %s %s", name, good ? "ok" : "FAIL");
        if (!good)
            failures++;
    endtask

    // inputs move on the falling edge before the rising edge that samples them
    task automatic drive(input logic enable, input logic write, input logic [3:0] address, input logic [15:0] data);
        @(negedge clk);
        ce = enable;
        we = write;
        a = address;
        d = data;
        @(posedge clk);
    endtask

    task automatic wake;
        @(posedge clk);
        #(0.3 * PERIOD_NS);
        sleep = 1'b0;
    endtask

    initial begin
        real launch;

        // sleep: Q and GAUGE held at 0
        repeat (2) @(posedge clk);
        #1;
        check("q_zero_in_sleep", q === 16'h0000);
        check("gauge_zero_in_sleep", gauge === 16'h0000);

        // first wake: the write at edge 4 is taken
        wake();
        repeat (3) drive(1'b0, 1'b0, '0, '0);
        drive(1'b1, 1'b1, 4'd1, 16'h5555);
        #0.01;
        check("edge_4_writes", dut.memory[1] === 16'h5555);
        check("gauge_unknown_after_wake", gauge === 16'hxxxx);

        // second wake: edges 1 and 2 ignore a write, edge 3 may take it
        drive(1'b0, 1'b0, '0, '0);
        sleep = 1'b1;
        repeat (2) @(posedge clk);
        wake();
        drive(1'b1, 1'b1, 4'd1, 16'h1234);
        drive(1'b1, 1'b1, 4'd1, 16'h1234);
        #0.01;
        check("edges_1_2_ignored", dut.memory[1] === 16'h5555);
        drive(1'b1, 1'b1, 4'd1, 16'h5566);
        #0.01;
        check("edge_3_uncertain", dut.memory[1] === 16'b0101_0101_01xx_01xx);
        drive(1'b1, 1'b1, 4'd2, 16'h00ff);
        #0.01;
        check("edge_4_writes_again", dut.memory[2] === 16'h00ff);

        // read: unknown from the edge until the access time has passed
        drive(1'b1, 1'b0, 4'd2, '0);
        #(ACCESS_NS - 0.01);
        check("q_unknown_before_access", q === 16'hxxxx);
        #0.02;
        check("q_word_after_access", q === 16'h00ff);

        // a write leaves Q alone
        drive(1'b1, 1'b1, 4'd3, 16'hffff);
        #(ACCESS_NS + 0.1);
        check("q_held_over_write", q === 16'h00ff);

        // Gauge at 0.9 V. With PAD 6 the edge enters at 9.017 ns and passes a stage every 58.5 ps inside the
        // transparent window; with PAD 7 it enters at 9.982 ns and 2 stages have passed at the capture.
        drive(1'b0, 1'b0, '0, '0);
        vdd = 0.9;
        pad = 4'd6;
        @(negedge clk);
        #(0.25 * PERIOD_NS);
        trim = 1'b1;
        @(posedge clk);
        launch = $realtime;
        @(negedge clk);
        #0.01;
        check("window_opens_empty", gauge === 16'h0000);
        #(launch + 9.0753 - 0.01 - $realtime);
        check("window_before_first_stage", gauge === 16'h0000);
        #0.02;
        check("window_shows_first_stage", gauge === 16'h0001);
        @(posedge clk);
        #0.01;
        check("capture_full", gauge === 16'hffff);
        pad = 4'd7;
        @(negedge clk);
        check("capture_held", gauge === 16'hffff);
        repeat (2) @(posedge clk);
        #0.01;
        check("capture_two_stages", gauge === 16'h0003);
        @(negedge clk);
        trim = 1'b0;
        #(2.0 * PERIOD_NS);
        check("gauge_held_after_trim", gauge === 16'h0003);

        // sleep during a read drops it and holds Q at 0
        vdd = 1.08;
        drive(1'b1, 1'b0, 4'd3, '0);
        #1.0;
        sleep = 1'b1;
        #(ACCESS_NS);
        check("read_dropped_in_sleep", q === 16'h0000);

        $display("pins failures=%0d", failures);
        $finish;
    end

endmodule
