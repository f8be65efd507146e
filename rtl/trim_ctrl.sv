// Supply-trim search for the MAETRIM delay monitor.
// From code 0 (1.32 V) the controller asks the tester for one supply code after another over a
// four-phase vdd_req/vdd_ack handshake, runs the monitor with TRIM and judges the second gauge
// capture, sampled on a falling edge. It steps down until the gauge shows fewer stages than guard,
// then asks for the previous code once more and ends, or ends at the 0.90 V floor with slack in hand.
// A reading below guard at code 0, or an acknowledge that never comes or never goes, ends with fail.

`timescale 1ns/1ps

module trim_ctrl #(
    parameter int ACK_CYCLES = 1048575,  // tester settle limit, about 10 ms at 100 MHz
    parameter int SAMPLE_RISE = 4,       // rising edges from TRIM to the second capture
    parameter logic [3:0] FLOOR_CODE = 4'd9
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [3:0]  guard,
    input  logic [15:0] gauge,
    input  logic        vdd_ack,
    output logic        trim,
    output logic [3:0]  vdd_code,
    output logic        vdd_req,
    output logic        done,
    output logic        fail
);

    typedef enum logic [2:0] {
        IDLE,
        REQUEST,
        RELEASE,
        MEASURE,
        JUDGE,
        STEP
    } state_t;

    state_t state;
    logic final_step;
    logic [$clog2(ACK_CYCLES + 1) - 1:0] wait_count;
    logic [3:0] rise_count;
    logic [15:0] sample;
    logic [4:0] stages;
    logic [1:0] ack_sync;
    logic [1:0] start_sync;
    logic start_last;
    logic ack;
    logic measuring;

    // asynchronous tester inputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ack_sync <= 2'b00;
            start_sync <= 2'b00;
            start_last <= 1'b0;
        end else begin
            ack_sync <= {ack_sync[0], vdd_ack};
            start_sync <= {start_sync[0], start};
            start_last <= start_sync[1];
        end
    end

    assign ack = ack_sync[1];

    // gauge read half a cycle after its capture, with the latches shut
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            sample <= '0;
        else
            sample <= gauge;
    end

    // The monitor gates its clock with TRIM, so TRIM moves only while CLK is low.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            trim <= 1'b0;
        else
            trim <= measuring;
    end

    // stages passed, counted as ones so that a broken thermometer word still reads
    always_comb begin
        stages = '0;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            stages = stages + 5'(sample[bit_index]);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            final_step <= 1'b0;
            wait_count <= '0;
            rise_count <= '0;
            measuring <= 1'b0;
            vdd_code <= 4'd0;
            vdd_req <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_sync[1] && !start_last) begin
                        state <= REQUEST;
                        final_step <= 1'b0;
                        wait_count <= '0;
                        vdd_code <= 4'd0;
                        vdd_req <= 1'b1;
                        done <= 1'b0;
                        fail <= 1'b0;
                    end
                end

                REQUEST: begin
                    if (ack) begin
                        state <= RELEASE;
                        vdd_req <= 1'b0;
                        wait_count <= '0;
                    end else if (wait_count == ACK_CYCLES) begin
                        state <= IDLE;
                        vdd_req <= 1'b0;
                        done <= 1'b1;
                        fail <= 1'b1;
                    end else begin
                        wait_count <= wait_count + 1'b1;
                    end
                end

                RELEASE: begin
                    if (!ack) begin
                        wait_count <= '0;
                        if (final_step) begin
                            state <= IDLE;
                            done <= 1'b1;
                        end else begin
                            state <= MEASURE;
                            measuring <= 1'b1;
                            rise_count <= '0;
                        end
                    end else if (wait_count == ACK_CYCLES) begin
                        state <= IDLE;
                        done <= 1'b1;
                        fail <= 1'b1;
                    end else begin
                        wait_count <= wait_count + 1'b1;
                    end
                end

                // The sample register holds the falling edge after rise SAMPLE_RISE one edge later.
                MEASURE: begin
                    rise_count <= rise_count + 1'b1;
                    if (rise_count == 4'(SAMPLE_RISE - 1))
                        state <= JUDGE;
                end

                // TRIM falls a cycle ahead of the next request, so the supply never moves under it.
                JUDGE: begin
                    measuring <= 1'b0;
                    if (stages < {1'b0, guard}) begin
                        if (vdd_code == 4'd0) begin
                            state <= IDLE;
                            done <= 1'b1;
                            fail <= 1'b1;
                        end else begin
                            state <= STEP;
                            final_step <= 1'b1;
                        end
                    end else if (vdd_code == FLOOR_CODE) begin
                        state <= IDLE;
                        done <= 1'b1;
                    end else begin
                        state <= STEP;
                    end
                end

                STEP: begin
                    state <= REQUEST;
                    vdd_code <= final_step ? vdd_code - 1'b1 : vdd_code + 1'b1;
                    vdd_req <= 1'b1;
                    wait_count <= '0;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
