clock_supply_spur, attempt 1: the clock generator of 00a2d11
============================================================

Design
  The clock generator of 00a2d11, whose sampling edge and p1e level followed vddclk (sampling_shift, attempt 1).

Runs
  The clock_supply bench of 0a0f7a3 (benches/supply_ripple.sp with 50 mVpp of square ripple on vddclk on bin 119 and a quiet vdd, Cutwell's copy on the rippled vddclk beside one on a quiet vddclk, the core and the VB generator extracted, the clock generator a schematic) on the clock generator of 00a2d11, ``signoff sim signoff/cutwell.toml clock_supply --corner tt,ss_cold,ff_hot -j 3``, read spur_dbfs -59.2 dBFS at tt, -51.5 dBFS at ss_cold and -65.6 dBFS at ff_hot, with floor_dbfs 16 dB to 18 dB below. A sampling instant that moves by ±Δ puts sidebands of 2 (2π f_in) Δ/π of full scale beside the input, which for the effective shifts of sampling_shift attempt 1 (31.4 ps, 75.0 ps and 14.9 ps) gives -58.9 dBFS, -51.3 dBFS and -65.3 dBFS, so the sampling instant accounts for the whole spur to within 0.3 dB.

Outcome
  Missed at every corner, by up to 20.5 dB at ss_cold. Replaced by attempt 2.
