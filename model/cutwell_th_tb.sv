// Cutwell model testbench
`timescale 1ps / 1fs

module cutwell_th_tb;
  parameter real COMMON = 0.5;
  parameter real AMPLITUDE = 0.225;
  parameter real FREQUENCY = 9.0625e6;
  parameter real STEP_PS = 100.0;
  parameter real SOURCE_OHM = 50.0;
  parameter real BETA = 0.12;
  parameter real VTH0 = 0.45;
  parameter real VTH1 = 0.1;
  parameter real VTH2 = 0.0;
  parameter real A0 = 0.7;
  parameter real AIN = 0.0;
  parameter real C_H = 1.0e-12;
  parameter real GAIN = 0.65;
  parameter real P0 = 0.0;
  parameter real P1 = 0.0;
  parameter real SIGMA_TRACK = 0.0;
  parameter real SIGMA_HOLD = 0.0;
  parameter integer SEED = 1;

  logic step = 1'b0;
  logic track = 1'b0;
  real inp, inn, ripple_p = 0.0, ripple_n = 0.0, held;

  cutwell_th #(
    .SOURCE_OHM(SOURCE_OHM), .BETA(BETA), .VTH0(VTH0), .VTH1(VTH1), .VTH2(VTH2), .A0(A0), .AIN(AIN), .C_H(C_H),
    .GAIN(GAIN), .P0(P0), .P1(P1), .SIGMA_TRACK(SIGMA_TRACK), .SIGMA_HOLD(SIGMA_HOLD), .SEED(SEED)
  ) dut (.step, .track, .inp, .inn, .ripple_p, .ripple_n, .held);

  // Apply the inputs at a later time and let the model take them
  task automatic advance(input real when);
    real phase;
    #(when - $realtime);
    phase = 2.0 * 3.14159265358979323846 * FREQUENCY * $realtime * 1.0e-12;
    inp = COMMON + AMPLITUDE * $sin(phase);
    inn = COMMON - AMPLITUDE * $sin(phase);
    step = ~step;
    #0.001;
  endtask

  initial begin
    string stimulus_name, held_name;
    integer stimulus, output_file, count, index;
    real start, stop, next_ripple_p, next_ripple_n;

    if (!$value$plusargs("stimulus=%s", stimulus_name) || !$value$plusargs("held=%s", held_name))
      $fatal(1, "give +stimulus=FILE and +held=FILE");
    stimulus = $fopen(stimulus_name, "r");
    if (stimulus == 0) $fatal(1, "no stimulus file %s", stimulus_name);
    output_file = $fopen(held_name, "w");
    if (output_file == 0) $fatal(1, "can't write %s", held_name);

    advance(0.0);
    index = 0;
    while (!$feof(stimulus)) begin
      count = $fscanf(stimulus, "%f %f %f %f\n", start, stop, next_ripple_p, next_ripple_n);
      if (count != 4) $fatal(1, "stimulus line %0d holds %0d numbers, not 4", index + 1, count);
      if (start <= $realtime || stop <= start) $fatal(1, "stimulus line %0d is out of order", index + 1);

      // track from start to stop with this track's ripple
      advance(start);
      ripple_p = next_ripple_p;
      ripple_n = next_ripple_n;
      track = 1'b1;
      while ($realtime + STEP_PS < stop) advance($realtime + STEP_PS);

      // sample and write the held value
      track = 1'b0;
      advance(stop);
      $fwrite(output_file, "%0d %.3f %.12e\n", index, stop, held);
      index = index + 1;
    end
    if (index == 0) $fatal(1, "the stimulus holds no track");
    $fclose(output_file);
    $display("model: %0d held samples written to %s", index, held_name);
    $finish;
  end
endmodule
