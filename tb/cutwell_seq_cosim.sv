// cutwell_seq in the function bench

`timescale 1ns / 1ps

// d_cosim packs its ports into one input and one output vector, first port at the most significant
// bit, so the bench lists [clk reset_n en] and [vb_en run ready] in this order.
module cutwell_seq_cosim (
    input  logic [2:0] controls,
    output logic [2:0] status
);

    cutwell_seq sequencer (
        .clk(controls[2]),
        .reset_n(controls[1]),
        .en(controls[0]),
        .vb_en(status[2]),
        .run(status[1]),
        .ready(status[0])
    );

endmodule
