// Trim controller against a scripted monitor and tester

`timescale 1ns/1ps

module tb_trim_ctrl;

    parameter int SAMPLE_RISE = 4;
    localparam int ACK_CYCLES = 40;
    localparam int SETTLE_CYCLES = 3;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic [3:0] guard;
    logic [15:0] gauge;
    logic vdd_ack = 1'b0;
    logic trim;
    logic [3:0] vdd_code;
    logic vdd_req;
    logic done;
    logic fail;

    // gauge reading per supply code, and tester behaviour
    logic [15:0] words [0:9];
    string words_file;
    string ack_mode;
    int guard_value;
    logic start_state;

    int supply_code = 0;
    bit supply_moving = 1'b0;
    int violations = 0;
    int steps = 0;

    trim_ctrl #(.ACK_CYCLES(ACK_CYCLES), .SAMPLE_RISE(SAMPLE_RISE)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .guard(guard), .gauge(gauge), .vdd_ack(vdd_ack),
        .trim(trim), .vdd_code(vdd_code), .vdd_req(vdd_req), .done(done), .fail(fail)
    );

    always #5 clk = ~clk;

    initial begin
        if (!$value$plusargs("words=%s", words_file)) begin
            $fatal(1, "no +words file");
        end
        $readmemh(words_file, words);
        if (!$value$plusargs("guard=%d", guard_value))
            guard_value = 4;
        if (!$value$plusargs("ack=%s", ack_mode))
            ack_mode = "normal";
        if (!$value$plusargs("start_state=%d", start_state))
            start_state = 1'b0;
        guard = 4'(guard_value);
        gauge = {16{start_state}};
    end

    // Tester: settle, acknowledge, release. Modes none and held model a broken tester.
    always @(posedge vdd_req) begin
        if (ack_mode != "none") begin
            supply_moving = 1'b1;
            repeat (SETTLE_CYCLES) @(posedge clk);
            supply_code = vdd_code;
            supply_moving = 1'b0;
            #2 vdd_ack = 1'b1;
        end
    end

    always @(negedge vdd_req) begin
        if (ack_mode == "normal") begin
            @(posedge clk);
            #3 vdd_ack = 1'b0;
        end
    end

    // Monitor: launch at one rising edge seen with TRIM, capture at the next. Only the second
    // capture after TRIM rises, until the falling edge after it, shows the true reading; every
    // other time shows its inverse, so that a reading taken anywhere else steers the search wrong.
    int captures = 0;
    bit launched = 1'b0;

    always @(posedge clk) begin
        if (!trim) begin
            captures = 0;
            launched = 1'b0;
        end else if (!launched) begin
            launched = 1'b1;
        end else begin
            launched = 1'b0;
            captures = captures + 1;
            if (captures == 2)
                gauge <= #1 words[supply_code];
            else
                gauge <= #1 ~words[supply_code];
        end
    end

    always @(negedge clk)
        gauge <= #1 ~words[supply_code];

    // handshake rules
    always @(posedge clk) begin
        if (trim && (vdd_req || vdd_ack || supply_moving || supply_code != vdd_code)) begin
            violations++;
            $display("violation: TRIM high at %0t with req %b ack %b supply %0d code %0d",
                     $time, vdd_req, vdd_ack, supply_code, vdd_code);
        end
    end

    always @(posedge clk)
        if (dut.state == dut.JUDGE) begin
            steps++;
            $display("step code=%0d stages=%0d", vdd_code, dut.stages);
        end

    initial begin
        #23 rst_n = 1'b1;
        #20 start = 1'b1;
        fork
            begin
                @(posedge done);
                repeat (3) @(posedge clk);
                $display("result done=%0d fail=%0d code=%0d steps=%0d violations=%0d",
                         done, fail, vdd_code, steps, violations);
            end
            begin
                repeat (2000) @(posedge clk);
                $fatal(1, "no done within 2000 cycles");
            end
        join_any
        $finish;
    end

endmodule
