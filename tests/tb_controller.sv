// Controller bench: the trim controller around the real-number model and a tester stub

`timescale 1ns/1ps

module tb_controller;
    import tb_controller_supply::*;

    parameter int ACK_CYCLES = 64;
    localparam int CODES = 10;
    localparam int LATE_CYCLES = ACK_CYCLES - 4;
    // a request takes at most two handshake phases at the limit and one measurement
    localparam int SEARCH_CYCLES = (CODES + 2) * (2 * ACK_CYCLES + 40);
    localparam int HOLD_CYCLES = 200;
    localparam int REFERENCE_CYCLES = 12;

    typedef enum {PLAIN, REVERSED, BUBBLE, SCATTERED, STUCK} garble_t;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic sleep = 1'b1;
    logic [3:0] guard;
    logic [3:0] pad;
    logic [15:0] model_gauge;
    logic [15:0] controller_gauge;
    logic vdd_ack;
    logic trim;
    logic [3:0] vdd_code;
    logic vdd_req;
    logic done;
    logic fail;
    real supply;

    garble_t garble_mode = PLAIN;

    always #5 clk = ~clk;

    // words that are not a thermometer code, put between the model and the controller
    function automatic logic [15:0] garble(input logic [15:0] word);
        logic [15:0] result;
        int ones;
        result = word;
        ones = $countones(word);
        case (garble_mode)
            PLAIN: ;
            REVERSED: begin
                for (int bit_index = 0; bit_index < 16; bit_index++)
                    result[15 - bit_index] = word[bit_index];
            end
            BUBBLE: begin
                // the top passed stage and the first one not passed trade places
                if (ones > 0 && ones < 16) begin
                    result[ones - 1] = word[ones];
                    result[ones] = word[ones - 1];
                end
            end
            SCATTERED: begin
                for (int bit_index = 0; bit_index < 16; bit_index++)
                    result[(5 * bit_index) % 16] = word[bit_index];
            end
            STUCK: result[15] = 1'b1;
        endcase
        return result;
    endfunction

    // die under search
    maetrim_model die (
        .vdd(supply), .clk(clk), .ce(1'b0), .we(1'b0), .a(4'd0), .d(16'h0000), .q(), .sleep(sleep), .trim(trim),
        .pad(pad), .gauge(model_gauge)
    );

    assign controller_gauge = garble(model_gauge);

    trim_ctrl #(.ACK_CYCLES(ACK_CYCLES)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .guard(guard), .gauge(controller_gauge), .vdd_ack(vdd_ack),
        .trim(trim), .vdd_code(vdd_code), .vdd_req(vdd_req), .done(done), .fail(fail)
    );

    tb_controller_tester #(.LATE_CYCLES(LATE_CYCLES)) tester (
        .clk(clk), .vdd_req(vdd_req), .vdd_code(vdd_code), .vdd_ack(vdd_ack), .supply(supply)
    );

    // Reference dies, one held at each code's supply with TRIM at 1, give the expected readings
    // without the controller.
    logic reference_trim = 1'b0;
    logic reference_on = 1'b1;
    logic [15:0] reference_words [CODES];

    // stopped once read, which saves most of the time of a run at the shipped acknowledge limit
    wire reference_clk = clk && reference_on;

    for (genvar code = 0; code < CODES; code++) begin : reference
        real volts = code_volts(code);
        logic [15:0] gauge;

        maetrim_model die (
            .vdd(volts), .clk(reference_clk), .ce(1'b0), .we(1'b0), .a(4'd0), .d(16'h0000), .q(), .sleep(sleep),
            .trim(reference_trim), .pad(pad), .gauge(gauge)
        );

        assign reference_words[code] = gauge;
    end

    // handshake rules
    int violations = 0;
    logic [3:0] requested_code;
    int requests[$];

    task automatic violation(input string what);
        violations++;
        $display("violation %s at %0t", what, $time);
    endtask

    always @(posedge vdd_req) begin
        #0 requested_code = vdd_code;
        requests.push_back(vdd_code);
        if (vdd_ack)
            violation("vdd_req raised with vdd_ack still high");
    end

    always @(trim) begin
        if (clk !== 1'b0)
            violation("TRIM moved with CLK high");
    end

    always @(posedge clk) begin
        if (trim && (vdd_req || vdd_ack))
            violation("TRIM high during a handshake");
        if (vdd_req && vdd_code != requested_code)
            violation("vdd_code moved under vdd_req");
    end

    function automatic garble_t parse_garble(input string name);
        if (name == "plain")
            return PLAIN;
        if (name == "reversed")
            return REVERSED;
        if (name == "bubble")
            return BUBBLE;
        if (name == "scattered")
            return SCATTERED;
        if (name == "stuck")
            return STUCK;
        $fatal(1, "unknown gauge garble %s", name);
    endfunction

    task automatic print_references();
        string counts;
        string words;
        counts = "";
        words = "";
        for (int code = 0; code < CODES; code++) begin
            if ($isunknown(reference_words[code]))
                $fatal(1, "reference die at code %0d reads %b", code, reference_words[code]);
            counts = {counts, $sformatf(" %0d", $countones(garble(reference_words[code])))};
            words = {words, $sformatf(" %04h", garble(reference_words[code]))};
        end
        $display("references%s", counts);
        $display("words%s", words);
    endtask

    task automatic print_requests();
        string codes;
        codes = "";
        foreach (requests[index])
            codes = {codes, $sformatf(" %0d", requests[index])};
        $display("requests%s", codes);
    endtask

    initial begin
        int guard_value;
        int pad_value;
        string name;
        if (!$value$plusargs("guard=%d", guard_value) || !$value$plusargs("pad=%d", pad_value))
            $fatal(1, "give +guard and +pad");
        guard = 4'(guard_value);
        pad = 4'(pad_value);
        if ($value$plusargs("gauge=%s", name))
            garble_mode = parse_garble(name);

        // power-up in sleep and reset, then the wake synchronizer's edges
        #1 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        @(negedge clk) sleep = 1'b0;
        rst_n = 1'b1;
        repeat (3) @(posedge clk);

        // References are read at the falling edge after their sixth capture, as the controller reads.
        // TRIM moves with CLK low, as the controller moves it.
        @(negedge clk) reference_trim = 1'b1;
        repeat (REFERENCE_CYCLES) @(posedge clk);
        @(negedge clk) #1 print_references();
        reference_on = 1'b0;

        // search
        start = 1'b1;
        fork
            @(posedge done);
            repeat (SEARCH_CYCLES) @(posedge clk);
        join_any
        disable fork;
        if (done !== 1'b1) begin
            print_requests();
            $display("outcome done 0 fail %0d code %0d dropped 0 violations %0d", fail, vdd_code, violations);
            $finish(0);
        end

        // done must hold, with the code, the flag and a quiet handshake
        begin
            logic [3:0] final_code;
            logic final_fail;
            int dropped;
            final_code = vdd_code;
            final_fail = fail;
            dropped = 0;
            repeat (HOLD_CYCLES) begin
                @(posedge clk) #1;
                if (done !== 1'b1 || fail !== final_fail || vdd_code !== final_code || vdd_req || trim)
                    dropped = 1;
            end
            print_requests();
            $display("outcome done 1 fail %0d code %0d dropped %0d violations %0d", final_fail, final_code, dropped,
                     violations);
        end
        $finish(0);
    end

endmodule
