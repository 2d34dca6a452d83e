// cutwell_seq reset test

`timescale 1ns / 1ps

module cutwell_seq_reset_tb;

    localparam realtime PERIOD = 50.0;

    logic clk = 1'bx;
    logic reset_n = 1'bx;
    logic en = 1'bx;
    logic vb_en;
    logic run;
    logic ready;

    int failures = 0;
    int checks = 0;

    cutwell_seq dut (
        .clk(clk),
        .reset_n(reset_n),
        .en(en),
        .vb_en(vb_en),
        .run(run),
        .ready(ready)
    );

    task automatic check_known(string label);
        checks++;
        if ((^{vb_en, run, ready}) === 1'bx) begin
            failures++;
            if (failures <= 20)
                $display("UNKNOWN %s at %t: vb_en %b run %b ready %b", label, $time, vb_en, run, ready);
        end
    endtask

    task automatic check_low(string label);
        checks++;
        if ({vb_en, run, ready} !== 3'b000) begin
            failures++;
            if (failures <= 20)
                $display("NOT RESET %s at %t: vb_en %b run %b ready %b", label, $time, vb_en, run, ready);
        end
    endtask

    // Check the outputs half a period after every edge once reset has been asserted
    logic checking = 1'b0;

    always @(clk) begin
        if (checking) begin
            #(PERIOD / 4);
            check_known("after a clock edge");
        end
    end

    initial begin
        static integer seed = 7;
        $timeformat(-9, 1, " ns", 0);

        // Assert reset with the clock stopped and en unknown
        $display("reset: asserted with no clock and en unknown");
        #10 reset_n = 1'b0;
        #1 check_low("with no clock edge yet");
        checking = 1'b1;

        // Start the clock with en still unknown
        $display("reset: clock starts, en unknown");
        clk = 1'b0;
        fork
            forever #(PERIOD / 2) clk = ~clk;
        join_none
        repeat (3) @(negedge clk);
        check_low("with the clock running");

        // Release reset and drive en from a fixed seed
        $display("reset: released, en random for 200 cycles");
        en = 1'b0;
        @(negedge clk) reset_n = 1'b1;
        repeat (200) begin
            @(negedge clk);
            en = $random(seed);
        end

        // Reset again while the sequencer is active
        $display("reset: asserted again with en high");
        en = 1'b1;
        repeat (60) @(negedge clk);
        #(PERIOD / 5) reset_n = 1'b0;
        #1 check_low("while active");
        @(negedge clk) reset_n = 1'b1;
        repeat (10) @(negedge clk);

        $display("cutwell_seq_reset_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
