// cutwell_seq self-checking testbench

`timescale 1ns / 1ps

module cutwell_seq_tb;

    localparam int READY_CYCLES = 48;
    localparam int LATENCY = 2;
    localparam realtime PERIOD = 50.0;

    logic clk = 1'b0;
    logic reset_n = 1'b0;
    logic en = 1'b0;
    logic vb_en;
    logic run;
    logic ready;

    int failures = 0;
    int checks = 0;
    int cycle = 0;

    cutwell_seq dut (
        .clk(clk),
        .reset_n(reset_n),
        .en(en),
        .vb_en(vb_en),
        .run(run),
        .ready(ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Reference model. The outputs are active after every clock edge at which en has been sampled high
    // LATENCY edges earlier, and ready once en has stayed high for READY_CYCLES edges more.
    int streak = 0;
    int streak_history[LATENCY];
    logic expect_active;
    logic expect_ready;

    always @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            streak = 0;
            foreach (streak_history[i]) streak_history[i] = 0;
        end else begin
            for (int i = LATENCY - 1; i > 0; i--) streak_history[i] = streak_history[i - 1];
            streak_history[0] = streak;
            streak = en ? streak + 1 : 0;
        end
    end

    always_comb begin
        expect_active = streak_history[LATENCY - 1] >= 1;
        expect_ready = streak_history[LATENCY - 1] >= READY_CYCLES + 1;
    end

    // Compare after each edge settles, and at every reset change
    task automatic compare(string where);
        checks++;
        if (vb_en !== expect_active || run !== expect_active || ready !== expect_ready) begin
            failures++;
            if (failures <= 20)
                $display("MISMATCH %s at %t (cycle %0d): vb_en %b run %b ready %b, expected %b %b %b",
                         where, $time, cycle, vb_en, run, ready, expect_active, expect_active, expect_ready);
        end
    endtask

    always @(negedge clk) begin
        cycle++;
        compare("after clock edge");
    end

    always @(reset_n) begin
        #1;
        compare("after reset change");
    end

    // Check run against vb_en at every change of either
    always @(vb_en or run) begin
        #0;
        if (vb_en !== run) begin
            failures++;
            if (failures <= 20) $display("MISMATCH at %t: run %b and vb_en %b differ", $time, run, vb_en);
        end
    end

    // Measure the delay from vb_en to ready directly
    realtime vb_en_rise;
    int ready_delays = 0;

    always @(posedge vb_en) vb_en_rise = $realtime;

    always @(posedge ready) begin
        ready_delays++;
        if ($realtime - vb_en_rise != READY_CYCLES * PERIOD) begin
            failures++;
            if (failures <= 20)
                $display("MISMATCH at %t: ready rose %0.1f ns after vb_en, not %0.1f ns",
                         $time, $realtime - vb_en_rise, READY_CYCLES * PERIOD);
        end
    end

    // Drive inputs on the falling edge, away from the sampling edge
    task automatic hold_en(logic level, int cycles);
        @(negedge clk);
        en = level;
        repeat (cycles - 1) @(negedge clk);
    endtask

    task automatic expect_ready_high(string label);
        if (ready !== 1'b1) begin
            failures++;
            $display("MISMATCH: ready is not high at the end of %s", label);
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Hold reset over the first edges
        en = 1'b0;
        repeat (3) @(negedge clk);
        reset_n = 1'b1;
        hold_en(1'b0, 5);

        // Rise and stay high past ready
        $display("sequence: en rises and stays high past ready");
        hold_en(1'b1, READY_CYCLES + 10);
        expect_ready_high("the first rise");

        // Fall after ready
        $display("sequence: en falls after ready");
        hold_en(1'b0, 6);

        // Fall early, before ready
        $display("sequence: en falls 20 cycles after rising");
        hold_en(1'b1, 20);
        hold_en(1'b0, 4);

        // Fall just before ready would rise, and just after
        $display("sequence: en falls one cycle before ready");
        hold_en(1'b1, READY_CYCLES);
        hold_en(1'b0, 4);
        $display("sequence: en falls as ready rises");
        hold_en(1'b1, READY_CYCLES + 1);
        hold_en(1'b0, 4);

        // Re-rise after a one-cycle low
        $display("sequence: en re-rises after one low cycle");
        hold_en(1'b1, 30);
        hold_en(1'b0, 1);
        hold_en(1'b1, READY_CYCLES + 8);
        expect_ready_high("the re-rise");

        // One-cycle pulse
        $display("sequence: en high for one cycle");
        hold_en(1'b0, 4);
        hold_en(1'b1, 1);
        hold_en(1'b0, 6);

        // Reset in the middle of the count, with en held high through it
        $display("sequence: reset 30 cycles after en rises");
        hold_en(1'b1, 30);
        #(PERIOD / 5) reset_n = 1'b0;
        #(PERIOD) reset_n = 1'b1;
        hold_en(1'b1, READY_CYCLES + 8);
        expect_ready_high("the reset during the count");

        // Reset after ready
        $display("sequence: reset after ready");
        #(PERIOD / 3) reset_n = 1'b0;
        hold_en(1'b1, 3);
        reset_n = 1'b1;
        hold_en(1'b1, READY_CYCLES + 6);
        hold_en(1'b0, 4);

        // Random lengths from a fixed seed
        $display("sequence: 200 random high and low spells");
        begin
            static integer seed = 20;
            repeat (200) begin
                hold_en(1'b1, 1 + $unsigned($random(seed)) % 70);
                hold_en(1'b0, 1 + $unsigned($random(seed)) % 6);
            end
        end

        repeat (4) @(negedge clk);
        if (ready_delays < 5) begin
            failures++;
            $display("MISMATCH: ready rose %0d times, fewer than the sequences give", ready_delays);
        end
        $display("cutwell_seq_tb: %0d checks, %0d ready rises, %0d failures", checks, ready_delays, failures);
        $finish;
    end

endmodule
