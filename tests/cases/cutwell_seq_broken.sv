// cutwell_seq with a syntax error, for the logic bench script's test

module cutwell_seq (
    input  logic clk,
    input  logic reset_n,
    input  logic en,
    output logic vb_en,
    output logic run,
    output logic ready
);
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) vb_en <= 1'b0
        else vb_en <= en;
endmodule
