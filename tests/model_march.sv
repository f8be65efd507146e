// March C- on the real-number model, then its access time and gauge count at each supply asked for

`timescale 1ns/1ps

module model_march;

    localparam int WORDS = 16;
    // Q is sampled at this share of the period after the edge, as the transistor benches do
    localparam real SAMPLE_PHASE = 0.9;

    real vdd;
    real period_ns = 10.0;
    int pad_code = 0;

    logic clk = 1'b0;
    logic ce = 1'b0;
    logic we = 1'b0;
    logic sleep = 1'b1;
    logic trim = 1'b0;
    logic [3:0] a = '0;
    logic [3:0] pad;
    logic [15:0] d = '0;
    wire [15:0] q;
    wire [15:0] gauge;

    int errors = 0;
    int reads = 0;
    logic check_pending = 1'b0;
    logic [15:0] check_word;

    maetrim_model dut (
        .vdd(vdd), .clk(clk), .ce(ce), .we(we), .a(a), .d(d), .q(q), .sleep(sleep), .trim(trim), .pad(pad),
        .gauge(gauge)
    );

    initial begin
        if (!$value$plusargs("vdd=%f", vdd))
            $fatal(1, "model_march: no +vdd");
        void'($value$plusargs("period_ns=%f", period_ns));
        void'($value$plusargs("pad=%d", pad_code));
        if (period_ns <= 0.0 || pad_code < 0 || pad_code > 15)
            $fatal(1, "model_march: period %f ns or pad %0d out of range", period_ns, pad_code);
        pad = 4'(pad_code);
        forever #(period_ns / 2.0) clk = ~clk;
    end

    function automatic int bit_errors(input logic [15:0] got, input logic [15:0] expected);
        bit_errors = 0;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if (got[bit_index] !== expected[bit_index])
                bit_errors++;
    endfunction

    // One cycle, entered at its rising edge: inputs for the next edge move half a period after this one, and
    // the read of this edge is sampled before the next.
    task automatic cycle(input logic enable, input logic write, input logic [3:0] address,
                         input logic [15:0] data, input logic [15:0] expected);
        #(0.5 * period_ns);
        ce = enable;
        we = write;
        a = address;
        d = data;
        #((SAMPLE_PHASE - 0.5) * period_ns);
        if (check_pending) begin
            errors += bit_errors(q, check_word);
            reads++;
        end
        @(posedge clk);
        check_pending = enable && !write;
        check_word = expected;
    endtask

    task automatic idle(input int count);
        repeat (count)
            cycle(1'b0, 1'b0, '0, '0, '0);
    endtask

    task automatic write_word(input int address, input logic [15:0] data);
        cycle(1'b1, 1'b1, 4'(address), data, '0);
    endtask

    task automatic read_word(input int address, input logic [15:0] expected);
        cycle(1'b1, 1'b0, 4'(address), '0, expected);
    endtask

    // clock edge to the last bit of Q leaving the unknown state, on a read that flips every bit
    task automatic measure_access(input real supply, output real access);
        real start;
        vdd = supply;
        write_word(3, 16'hffff);
        write_word(12, 16'h0000);
        read_word(3, 16'hffff);
        read_word(12, 16'h0000);
        start = $realtime;
        fork : wait_known
            begin
                wait (q === 16'h0000);
                access = $realtime - start;
            end
            begin
                #(0.5 * period_ns);
                ce = 1'b0;
                #(100.0 * period_ns);
                access = -1.0;
            end
        join_any
        disable wait_known;
        @(posedge clk);
        check_pending = 1'b0;
    endtask

    // stages read at the falling edge after the second capture that follows TRIM rising
    task automatic measure_gauge(input real supply, output int count);
        vdd = supply;
        idle(1);
        #(0.75 * period_ns);
        trim = 1'b1;
        repeat (4) @(posedge clk);
        @(negedge clk);
        count = $countones(gauge);
        if ($isunknown(gauge) || gauge !== 16'(2 ** count - 1))
            count = -1;
        #(0.25 * period_ns);
        trim = 1'b0;
        @(posedge clk);
    endtask

    initial begin : run
        real supply;
        real access;
        int count;

        // power-up in sleep, wake, and the first accepted edge
        @(posedge clk);
        idle(1);
        #(0.3 * period_ns);
        sleep = 1'b0;
        @(posedge clk);
        idle(3);

        // march C-
        for (int word = 0; word < WORDS; word++)
            write_word(word, 16'h0000);
        for (int word = 0; word < WORDS; word++) begin
            read_word(word, 16'h0000);
            write_word(word, 16'hffff);
        end
        for (int word = 0; word < WORDS; word++) begin
            read_word(word, 16'hffff);
            write_word(word, 16'h0000);
        end
        for (int word = WORDS - 1; word >= 0; word--) begin
            read_word(word, 16'h0000);
            write_word(word, 16'hffff);
        end
        for (int word = WORDS - 1; word >= 0; word--) begin
            read_word(word, 16'hffff);
            write_word(word, 16'h0000);
        end
        for (int word = 0; word < WORDS; word++)
            read_word(word, 16'h0000);
        idle(1);
        $display("march vdd=%.4f period_ns=%.4f reads=%0d errors=%0d", vdd, period_ns, reads, errors);

        // access time and gauge count at each supply asked for, +access0=0.9 +access1=1.08 ...
        for (int index = 0; index < 16; index++) begin
            if (!$value$plusargs($sformatf("access%0d=%%f", index), supply))
                break;
            measure_access(supply, access);
            measure_gauge(supply, count);
            $display("supply vdd=%.4f access_ns=%.6f gauge=%0d", supply, access, count);
        end
        $finish;
    end

endmodule
