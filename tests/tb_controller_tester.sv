// Tester stub of the controller bench: supply codes to volts over vdd_req and vdd_ack

`timescale 1ns/1ps

package tb_controller_supply;

    function automatic real code_volts(input int code);
        real volts;
        volts = 1.32 - 0.05 * code;
        return volts < 0.90 ? 0.90 : volts;
    endfunction

endpackage


module tb_controller_tester #(
    parameter int SETTLE_CYCLES = 3,
    parameter int LATE_CYCLES = 60,
    // The early tester's supply arrives after the first capture and before the second launch, so that
    // only the second capture sees it.
    parameter real EARLY_LAG_NS = 82.0
) (
    input  logic       clk,
    input  logic       vdd_req,
    input  logic [3:0] vdd_code,
    output logic       vdd_ack,
    output real        supply
);
    import tb_controller_supply::*;

    typedef enum {NORMAL, EARLY, LATE, HELD, SILENT} behaviour_t;

    behaviour_t behaviour = NORMAL;
    int misbehave_from = 1;
    int requests = 0;

    // Icarus compares a string case item by its bit width, so the names are tested with ==.
    function automatic behaviour_t parse_behaviour(input string name);
        if (name == "normal")
            return NORMAL;
        if (name == "early")
            return EARLY;
        if (name == "late")
            return LATE;
        if (name == "held")
            return HELD;
        if (name == "silent")
            return SILENT;
        $fatal(1, "unknown tester behaviour %s", name);
    endfunction

    // mode of the request in hand; requests before misbehave_from get a normal tester
    function automatic behaviour_t mode_now();
        return requests >= misbehave_from ? behaviour : NORMAL;
    endfunction

    initial begin
        string name;
        if ($value$plusargs("tester=%s", name))
            behaviour = parse_behaviour(name);
        if ($value$plusargs("misbehave_from=%d", misbehave_from) && misbehave_from < 1)
            $fatal(1, "misbehave_from counts requests from 1");
        vdd_ack = 1'b0;
        supply = code_volts(0);
    end

    // supply ramp in five steps a cycle, ending on the code's own value
    task automatic ramp_to(input int code, input int cycles);
        real start_volts;
        int points;
        start_volts = supply;
        points = 5 * cycles;
        for (int point = 1; point < points; point++)
            #2.0 supply = start_volts + (code_volts(code) - start_volts) * point / points;
        #2.0 supply = code_volts(code);
    endtask

    always @(posedge vdd_req) begin
        requests++;
        case (mode_now())
            NORMAL, HELD: begin
                ramp_to(vdd_code, SETTLE_CYCLES);
                @(posedge clk) #2 vdd_ack = 1'b1;
            end
            EARLY: begin
                int code;
                code = vdd_code;
                #1 vdd_ack = 1'b1;
                #(EARLY_LAG_NS - 1.0) supply = code_volts(code);
            end
            LATE: begin
                ramp_to(vdd_code, SETTLE_CYCLES);
                repeat (LATE_CYCLES - SETTLE_CYCLES) @(posedge clk);
                #2 vdd_ack = 1'b1;
            end
            SILENT: ;
        endcase
    end

    always @(negedge vdd_req) begin
        case (mode_now())
            NORMAL: @(posedge clk) #3 vdd_ack = 1'b0;
            EARLY: #1 vdd_ack = 1'b0;
            LATE: begin
                repeat (LATE_CYCLES) @(posedge clk);
                #3 vdd_ack = 1'b0;
            end
            HELD, SILENT: ;
        endcase
    end

endmodule
