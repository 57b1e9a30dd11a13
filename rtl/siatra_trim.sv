// Four-bit MSB-first binary search of the replica trim code on the comparator output.

`timescale 1ns / 1ps

module siatra_trim #(
    parameter int SETTLE = 4  // clock cycles a compare waits, synchroniser included
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_start,
    input  logic       comp,
    input  logic       code_load,
    input  logic [3:0] code_in,
    output logic [3:0] code_out,
    output logic       trim_en,
    output logic       trim_done,
    output logic       trim_fail
);

    localparam logic [3:0] CODE_RESET = 4'd8;
    localparam int COUNT_BITS = $clog2(SETTLE + 1);

    typedef enum logic [1:0] {IDLE, SEARCH, CHECK} state_t;

    // RESET SYNCHRONISER
    // Assert at once, release on the clock, so no flop leaves reset on a
    // partial edge.
    logic [1:0] reset_sync;
    logic       rst_sync_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign rst_sync_n = reset_sync[1];

    // COMPARATOR SYNCHRONISER
    // COMP is asynchronous and can sit near the threshold: two flops.
    logic [1:0] comp_sync;

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) comp_sync <= 2'b00;
        else             comp_sync <= {comp_sync[0], comp};

    wire comp_now = comp_sync[1];

    // SEARCH
    state_t                state;
    logic [1:0]            bit_index;
    logic [COUNT_BITS-1:0] settle_count;

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            state        <= IDLE;
            code_out     <= CODE_RESET;
            bit_index    <= 2'd3;
            settle_count <= '0;
            trim_done    <= 1'b0;
            trim_fail    <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (trim_start) begin
                        state        <= SEARCH;
                        code_out     <= 4'b1000;
                        bit_index    <= 2'd3;
                        settle_count <= COUNT_BITS'(SETTLE);
                        trim_done    <= 1'b0;
                        trim_fail    <= 1'b0;
                    end else if (code_load) begin
                        code_out  <= code_in;
                        trim_done <= 1'b0;
                        trim_fail <= 1'b0;
                    end

                SEARCH:
                    if (settle_count != 0) begin
                        settle_count <= settle_count - 1'b1;
                    end else begin
                        // Keep the trial bit while the replica still reads high
                        code_out[bit_index] <= comp_now;
                        settle_count        <= COUNT_BITS'(SETTLE);
                        if (bit_index == 2'd0) begin
                            state <= CHECK;
                        end else begin
                            bit_index               <= bit_index - 1'b1;
                            code_out[bit_index - 1] <= 1'b1;
                        end
                    end

                CHECK:
                    if (settle_count != 0) begin
                        settle_count <= settle_count - 1'b1;
                    end else begin
                        // An end stop means the target lies outside the code range
                        state     <= IDLE;
                        trim_done <= 1'b1;
                        trim_fail <= (code_out == 4'd15 && comp_now)
                                  || (code_out == 4'd0 && !comp_now);
                    end

                default:
                    state <= IDLE;
            endcase
        end

    assign trim_en = (state != IDLE);

endmodule
