sampling_shift, attempt 2: p1e on a filtered local supply
=========================================================

Change
  clk ends the track through p1e's own NAND gate (clk on the NMOS next to the output) and its three-stage taper, and these four stages run on vloc, a local supply that fourteen rsil segments (about 8 kohm) and two 3.75 pF MIMs filter from vddclk, about 23 dB down at 37 MHz at typical. Their PMOS, the last of which holds p1e high in track, sit in an n-well of their own on vloc. tap5 only releases p1e for the next track, after p2 has fallen. p1 and the use phases fall on an rsil and MIM ramp from clk, which sets the p1e lead.

Budget
  A shift of ±Δ on a full-scale sine at f_in gives sidebands of at most 2 (2π f_in) Δ/π of full scale, so -72 dBFS at bin 29 allows 6.9 ps. It was split three ways. The clk input's switching point now sits on vloc, so it moves with vloc's ripple of about ±2.5 mV, half of which over clk's 200 ps edge of 1.08 V is about 0.2 ps. The edge path (vloc's ripple times the path's delay sensitivity) was given the bulk, and Mb's on-resistance at most 1.5 ps. The last two have opposite signs: a higher vloc makes the edge earlier and lowers Mb's resistance, so that the held charge lags the input less.

Runs
  ``signoff sim signoff/cutwell.toml sampling_shift --corner tt,ss_cold,ff_hot``, on the schematic at commit 0a0f7a3 and on the drawn generator's extraction at commit 273e717:

  .. list-table::
     :header-rows: 1

     * - view
       - corner
       - effective shift
       - p1e's fall
       - on-resistance part
       - p1e's level
     * - schematic
       - tt
       - 0.52 ps
       - 0.99 ps
       -
       - 4.9 mVpp
     * - schematic
       - ss_cold
       - 0.38 ps
       - 2.34 ps
       -
       - 4.8 mVpp
     * - schematic
       - ff_hot
       - 0.46 ps
       - 0.62 ps
       -
       - 5.4 mVpp
     * - extracted
       - tt
       - 0.79 ps
       - 1.32 ps
       - 0.63 ps
       - 4.9 mVpp
     * - extracted
       - ss_cold
       - 0.79 ps
       - 3.47 ps
       - 2.68 ps
       - 4.8 mVpp
     * - extracted
       - ff_hot
       - 0.58 ps
       - 0.75 ps
       - 0.31 ps
       - 5.5 mVpp

  The on-resistance part at ss_cold (2.68 ps) is above its 1.5 ps share, because p1e's level carries 4.8 mVpp against the 4.4 mVpp that the share allows. It cancels most of the edge's 3.47 ps, so the effective shift stays at 0.79 ps. The same bench with steps of at most 0.5 ns in place of 0.1 ns read 0.91 ps, 0.78 ps and 0.57 ps at ss_cold, tt and ff_hot and saved a tenth of its time, so the steps stay at 0.1 ns.

Outcome
  Met at every corner, with the worst effective shift a sixth of the 5 ps row. Taken.
