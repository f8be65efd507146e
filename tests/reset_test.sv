// Trim controller reset test: X on every input under reset, then a search and a second reset

`timescale 1ns/1ps

module reset_test;

    localparam int OUTPUT_BITS = 8;
    localparam int SEARCH_CYCLES = 400;

    logic clk;
    logic rst_n;
    logic start;
    logic [3:0] guard;
    logic [15:0] gauge;
    logic vdd_ack;
    logic trim;
    logic [3:0] vdd_code;
    logic vdd_req;
    logic done;
    logic fail;

    trim_ctrl dut (
        .clk(clk), .rst_n(rst_n), .start(start), .guard(guard), .gauge(gauge), .vdd_ack(vdd_ack),
        .trim(trim), .vdd_code(vdd_code), .vdd_req(vdd_req), .done(done), .fail(fail)
    );

    logic [OUTPUT_BITS - 1:0] outputs;
    logic [OUTPUT_BITS - 1:0] seen_unknown = '0;
    int checks = 0;
    bit clock_running = 1'b0;
    bit tester_on = 1'b0;

    assign outputs = {trim, vdd_code, vdd_req, done, fail};

    // Each bit is tested alone, so that one unknown bit is not hidden by a reduction.
    task automatic check_outputs(input string where);
        checks++;
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++) begin
            if ($isunknown(outputs[bit_index]) && !seen_unknown[bit_index]) begin
                seen_unknown[bit_index] = 1'b1;
                $display("unknown output bit %0d of trim, vdd_code, vdd_req, done, fail (%b) %s at %0t",
                         bit_index, outputs, where, $time);
            end
        end
    endtask

    task automatic drive_unknown_inputs();
        start = 1'bx;
        guard = 4'bxxxx;
        gauge = 16'hxxxx;
        vdd_ack = 1'bx;
    endtask

    always #5 if (clock_running) clk = ~clk;

    // every clock edge from the first reset on
    always @(clk) begin
        if (checks > 0) begin
            #1 check_outputs("after a clock edge");
        end
    end

    // tester that settles at once, and a gauge that is full down to code 5
    always @(posedge clk) begin
        if (tester_on) begin
            if (vdd_req)
                vdd_ack <= 1'b1;
            else
                vdd_ack <= 1'b0;
            gauge <= (vdd_code < 4'd6) ? 16'hffff : 16'h0003;
        end
    end

    initial begin
        // power-up: reset and every input unknown, clock unknown
        clk = 1'bx;
        rst_n = 1'bx;
        drive_unknown_inputs();
        #2 rst_n = 1'b0;
        #1 check_outputs("with reset asserted and the clock unknown");

        // clock running under reset, every other input still unknown
        #7 clk = 1'b0;
        clock_running = 1'b1;
        repeat (10) @(posedge clk);
        check_outputs("after ten clock cycles under reset");

        // inputs known, reset released, one search
        @(negedge clk);
        start = 1'b0;
        guard = 4'd4;
        gauge = 16'h0000;
        vdd_ack = 1'b0;
        tester_on = 1'b1;
        #2 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #2 start = 1'b1;
        fork
            @(posedge done);
            repeat (SEARCH_CYCLES) @(posedge clk);
        join_any
        disable fork;
        if (done !== 1'b1 || fail !== 1'b0 || vdd_code !== 4'd5)
            $fatal(1, "search after reset ended with done %b fail %b code %0d, not 1 0 5", done, fail, vdd_code);
        check_outputs("at the end of the search");

        // second search, cut by a reset between clock edges with every input unknown again
        start = 1'b0;
        repeat (4) @(posedge clk);
        start = 1'b1;
        repeat (20) @(posedge clk);
        if (vdd_code == 4'd0)
            $fatal(1, "second search had not moved the supply when reset was asserted");
        #3 tester_on = 1'b0;
        drive_unknown_inputs();
        rst_n = 1'b0;
        #1 check_outputs("right after reset asserted in a search");
        repeat (10) @(posedge clk);
        check_outputs("after ten clock cycles of the second reset");

        $display("reset test checks %0d unknown output bits %0d", checks, $countones(seen_unknown));
        $finish;
    end

endmodule
