// Cutwell start-up sequencer

`timescale 1ns / 1ps

module cutwell_seq #(
    parameter int READY_CYCLES = 48
) (
    input  logic clk,
    input  logic reset_n,
    input  logic en,
    output logic vb_en,
    output logic run,
    output logic ready
);

    localparam int COUNT_WIDTH = $clog2(READY_CYCLES);

    logic en_meta;
    logic en_sync;
    logic active;
    logic [COUNT_WIDTH-1:0] count;

    // synchronise en, which comes from another clock domain
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end
    end

    // raise the VB generator and the clock generator together, then count to ready
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            active <= 1'b0;
            count  <= '0;
            ready  <= 1'b0;
        end else if (!en_sync) begin
            active <= 1'b0;
            count  <= '0;
            ready  <= 1'b0;
        end else begin
            active <= 1'b1;
            if (active && !ready) count <= count + 1'b1;
            if (active && count == COUNT_WIDTH'(READY_CYCLES - 1)) ready <= 1'b1;
        end
    end

    // Drive vb_en and run from one register, so that neither can move without the other.
    assign vb_en = active;
    assign run   = active;

endmodule
