// Cutwell track-and-hold model
`timescale 1ps / 1fs

module cutwell_th #(
  parameter real SOURCE_OHM = 50.0,
  parameter real BETA = 0.12,
  parameter real VTH0 = 0.45,
  parameter real VTH1 = 0.1,
  parameter real VTH2 = 0.0,
  parameter real A0 = 0.7,
  parameter real AIN = 0.0,
  parameter real C_H = 1.0e-12,
  parameter real GAIN = 0.65,
  parameter real P0 = 0.0,
  parameter real P1 = 0.0,
  parameter real SIGMA_TRACK = 0.0,
  parameter real SIGMA_HOLD = 0.0,
  parameter integer SEED = 1
) (
  input  logic step,            // toggles when new input values are present
  input  logic track,           // Ms conducts; the sample is taken as it falls
  input  real  inp,             // source voltages, before R_s
  input  real  inn,
  input  real  ripple_p,        // v_r held by the serving network of each half
  input  real  ripple_n,
  output real  held             // outp - outn in hold
);

  real ap = 0.0, an = 0.0;
  real inp_last = 0.0, inn_last = 0.0;
  real sample;
  realtime last = 0;
  logic tracking = 1'b0;
  integer seed = SEED;

  function automatic real on_resistance(input real vgs, input real vin);
    return 1.0 / (BETA * (vgs - (VTH0 + VTH1 * vin + VTH2 * vin * vin)));
  endfunction

  function automatic real gate_drive(input real vin, input real ripple);
    return A0 + AIN * vin + ripple;
  endfunction

  // Move a plate along an RC from an input that ramps from 'from' to 'to' over dt. The
  // update is exact for a straight input, so the step only has to resolve the sine.
  function automatic real follow(input real plate, input real from, input real to, input real tau, input real dt);
    real slope;
    slope = (to - from) / dt;
    return to - slope * tau + (plate - from + slope * tau) * $exp(-dt / tau);
  endfunction

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  always @(step) begin
    real dt, tau_p, tau_n;
    dt = ($realtime - last) * 1.0e-12;

    // track the input through (R_s + Ron) C_H
    if (tracking && dt > 0) begin
      tau_p = (SOURCE_OHM + on_resistance(gate_drive(inp, ripple_p), inp)) * C_H;
      tau_n = (SOURCE_OHM + on_resistance(gate_drive(inn, ripple_n), inn)) * C_H;
      ap = follow(ap, inp_last, inp, tau_p, dt);
      an = follow(an, inn_last, inn, tau_n, dt);
    end

    // sample as track falls, then short the plates
    if (tracking && !track) begin
      sample = ap - an;
      if (SIGMA_TRACK > 0) sample = sample + SIGMA_TRACK * gaussian();
      held = -GAIN * sample + P0 + P1 * sample;
      if (SIGMA_HOLD > 0) held = held + SIGMA_HOLD * gaussian();
      ap = (ap + an) / 2.0;
      an = ap;
    end

    tracking = track;
    inp_last = inp;
    inn_last = inn;
    last = $realtime;
  end

endmodule
