// Real-number model of the MAETRIM macro: the array as storage, read access and gauge code against supply.
// maetrim_model has the macro's pins (clk, ce, we, a[3:0], d[15:0], q[15:0], sleep, trim, pad[3:0],
// gauge[15:0]) and a real input vdd in volts. Every delay follows t = K * v / (v - VT) ** ALPHA in ns, with
// K_NS, VT and ALPHA for each of the pieces WORDLINE, SENSE, OUTPUT, SYNTH, PAD_UNIT, STAGE, CAPTURE and LATCH, plus
// the string CORNER, all read as localparams from model_params.svh (give its folder to iverilog with -I).
// benches/model.py fits and writes that file at each corner, and tests/cases/model_example has one for tests.

`timescale 1ns/1ps

package maetrim_model_law;

    // A piece whose supply is at or below its threshold never finishes, and reports this time.
    localparam real NEVER_NS = 1.0e9;

    function automatic real delay_ns(input real k_ns, input real vt, input real alpha, input real vdd);
        if (vdd <= vt)
            return NEVER_NS;
        return k_ns * vdd / (vdd - vt) ** alpha;
    endfunction

    // bits on which the two outcomes of an uncertain access agree keep their value, the others are unknown
    function automatic logic [15:0] either(input logic [15:0] first, input logic [15:0] second);
        for (int bit_index = 0; bit_index < 16; bit_index++)
            either[bit_index] = (first[bit_index] === second[bit_index]) ? first[bit_index] : 1'bx;
    endfunction

endpackage


// Delay monitor: the synthesized edge and its padding run into a 16-stage gauge. While trim is 1 the gated
// clock launches on one rising edge and captures on the next, and the latches are transparent from the
// falling edge of a launch cycle to the capture. GAUGE bit k is 1 when stage k had passed a latch input delay
// (LATCH) before the latches closed, a capture delay (CAPTURE) after the edge.
module maetrim_monitor_model (
    input  real         vdd,
    input  logic        clk,
    input  logic        trim,
    input  logic        reset,
    input  logic        sleep,
    input  logic [3:0]  pad,
    output logic [15:0] gauge
);
    import maetrim_model_law::*;
    `include "model_params.svh"

    typedef struct packed {
        logic [31:0] window;
        logic [4:0] count;
    } pass_t;

    logic phase = 1'b0;
    logic open = 1'b0;
    logic [31:0] window = '0;
    logic [4:0] open_count = '0;
    logic [15:0] held = 'x;
    pass_t pass;
    real launch_ns;
    real arrival_ns;
    real stage_ns;
    real latch_ns;

    wire clear = !trim || reset;
    wire clock = clk && trim;

    function automatic logic [15:0] thermometer(input logic [4:0] count);
        for (int stage = 0; stage < 16; stage++)
            thermometer[stage] = stage < count;
    endfunction

    // stages passed by the synthesized edge at a time
    function automatic logic [4:0] passed(input real when_ns);
        real stages;
        if (arrival_ns >= NEVER_NS || stage_ns >= NEVER_NS)
            return 5'd0;
        stages = (when_ns - launch_ns - arrival_ns) / stage_ns;
        if (stages < 1.0)
            return 5'd0;
        if (stages >= 16.0)
            return 5'd16;
        return 5'(int'($floor(stages)));
    endfunction

    // launch and capture
    always @(posedge clock or posedge clear) begin
        if (clear) begin
            phase <= 1'b0;
            open <= 1'b0;
        end else if (!phase) begin
            phase <= 1'b1;
            launch_ns = $realtime;
            arrival_ns = delay_ns(SYNTH_K_NS, SYNTH_VT, SYNTH_ALPHA, vdd)
                         + pad * delay_ns(PAD_UNIT_K_NS, PAD_UNIT_VT, PAD_UNIT_ALPHA, vdd);
            stage_ns = delay_ns(STAGE_K_NS, STAGE_VT, STAGE_ALPHA, vdd);
            latch_ns = delay_ns(LATCH_K_NS, LATCH_VT, LATCH_ALPHA, vdd);
        end else begin
            phase <= 1'b0;
            open <= 1'b0;
            held <= thermometer(passed($realtime + delay_ns(CAPTURE_K_NS, CAPTURE_VT, CAPTURE_ALPHA, vdd) - latch_ns));
        end
    end

    // transparent window, one event per stage still to pass
    always @(negedge clk) begin
        if (phase && !clear) begin
            window = window + 1;
            open_count = passed($realtime - latch_ns);
            open <= 1'b1;
            for (int count = open_count + 1; count <= 16; count++)
                if (arrival_ns < NEVER_NS && latch_ns < NEVER_NS)
                    pass <= #(launch_ns + arrival_ns + count * stage_ns + latch_ns - $realtime) '{window, 5'(count)};
        end
    end

    always @(pass)
        if (open && pass.window == window && pass.count > open_count)
            open_count = pass.count;

    // VDDP collapses in sleep, so the latches wake with unknown contents
    always @(posedge sleep)
        held <= 'x;

    assign gauge = open ? thermometer(open_count) : held;

endmodule


// Macro: one access per rising edge of clk with ce at 1. A read drives Q unknown at the edge and the word at
// the edge plus the access time at the supply of that edge; Q holds until the next read and is 0 in sleep.
// After sleep falls, edges 1 and 2 are ignored, an access at edge 3 may or may not happen, and edge 4 is the
// first one accepted, as the two-flop wake synchronizer allows.
module maetrim_model (
    input  real         vdd,
    input  logic        clk,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    output logic [15:0] q,
    input  logic        sleep,
    input  logic        trim,
    input  logic [3:0]  pad,
    output logic [15:0] gauge
);
    import maetrim_model_law::*;
    `include "model_params.svh"

    typedef struct packed {
        logic [31:0] tag;
        logic [15:0] word;
    } read_t;

    logic [15:0] memory [0:15];
    logic [15:0] word_out = '0;
    logic [31:0] tag = '0;
    logic [2:0] wake_edges = '0;
    read_t landed;
    logic [15:0] monitor_gauge;

    // read path pieces: clock to word line, word line to sense enable, sense enable to Q
    function automatic real access_ns(input real supply);
        return delay_ns(WORDLINE_K_NS, WORDLINE_VT, WORDLINE_ALPHA, supply)
               + delay_ns(SENSE_K_NS, SENSE_VT, SENSE_ALPHA, supply)
               + delay_ns(OUTPUT_K_NS, OUTPUT_VT, OUTPUT_ALPHA, supply);
    endfunction

    task automatic start_read(input logic [15:0] word);
        real delay;
        tag = tag + 1;
        word_out = 'x;
        delay = access_ns(vdd);
        if (delay < NEVER_NS)
            landed <= #(delay) '{tag, word};
    endtask

    // wake synchronizer, counting edges since sleep fell
    always @(posedge clk or posedge sleep) begin
        if (sleep)
            wake_edges <= '0;
        else if (wake_edges != 3'd4)
            wake_edges <= wake_edges + 3'd1;
    end

    always @(posedge sleep) begin
        tag = tag + 1;
        word_out = '0;
    end

    // accesses
    always @(posedge clk) begin
        if (!sleep && wake_edges >= 3'd2) begin
            if (wake_edges == 3'd2) begin
                // edge 3: the reset may still hold the control
                if (ce === 1'b1 && we === 1'b1)
                    memory[a] = $isunknown(a) ? 'x : either(memory[a], d);
                else if (ce === 1'b1 && we === 1'b0)
                    start_read(either(16'h0000, $isunknown(a) ? 16'hxxxx : memory[a]));
                else if (ce !== 1'b0)
                    start_read('x);
            end else if (ce === 1'b1 && we === 1'b1) begin
                if ($isunknown(a))
                    for (int word = 0; word < 16; word++)
                        memory[word] = 'x;
                else
                    memory[a] = d;
            end else if (ce === 1'b1 && we === 1'b0) begin
                start_read($isunknown(a) ? 16'hxxxx : memory[a]);
            end else if (ce !== 1'b0) begin
                if (!$isunknown(a))
                    memory[a] = 'x;
                start_read('x);
            end
        end
    end

    always @(landed)
        if (landed.tag == tag)
            word_out = landed.word;

    // Q and GAUGE are isolated to 0 in sleep and while the wake reset holds
    assign q = sleep ? 16'h0000 : word_out;

    maetrim_monitor_model monitor (
        .vdd(vdd), .clk(clk), .trim(trim), .reset(sleep || wake_edges < 3'd2), .sleep(sleep), .pad(pad),
        .gauge(monitor_gauge)
    );

    assign gauge = (sleep || wake_edges < 3'd2) ? 16'h0000 : monitor_gauge;

endmodule
