sampling_shift, attempt 1: the clock generator of 00a2d11
=========================================================

Design
  p1e fell after the clock input buffer, the track gate, a ramp driver, an rsil and MIM ramp, the p1e gate and a three-stage taper, all on vddclk, about 0.9 ns after clk at tt and 1.5 ns at ss_cold. Its last stage, which holds p1e high in track, ran on vddclk as well.

Runs
  The sampling_shift bench of 0a0f7a3 (two copies of the generator, one with 50 mVpp of square ripple on its vddclk on bin 119, each driving a sampling network through 100 ohm from a full-scale sine that crosses zero at every sampling instant) on the clock generator of 00a2d11, ``signoff sim signoff/cutwell.toml sampling_shift --corner tt,ss_cold,ff_hot``:

  .. list-table::
     :header-rows: 1

     * - corner
       - effective shift
       - p1e's fall
       - on-resistance part
       - p1e's level
     * - tt
       - 31.4 ps
       - 35.8 ps
       - 4.5 ps
       - 50.0 mVpp
     * - ss_cold
       - 75.0 ps
       - 97.0 ps
       - 22.0 ps
       - 49.6 mVpp
     * - ff_hot
       - 14.9 ps
       - 16.5 ps
       - 1.6 ps
       - 50.0 mVpp

  The edge moved by 1.4 ps/mV at tt, 3.9 ps/mV at ss_cold and 0.7 ps/mV at ff_hot. The on-resistance part has the opposite sign, because a higher p1e lowers Mb's resistance and the held charge lags the input less, so the effective shift is smaller than the edge's.

Outcome
  Missed at every corner, up to fifteen times the 5 ps row. Replaced by attempt 2.
