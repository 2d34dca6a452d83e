Real-number model
=================

model/cutwell_th.sv is a real-number SystemVerilog model of Cutwell's differential track-and-hold, and model/cutwell_th_tb.sv is the testbench that drives it in Icarus. During track, each input-side plate follows its source voltage through (R_s + Ron) C_H, where

* Ron = 1/(beta (VGS - V_th(vin))), with V_th(vin) = v_0 + v_1 vin + v_2 vin^2,
* VGS = a_0 + a_in vin + v_r(k), and v_r(k) is the ripple that the serving network's boost capacitor holds for track k.

The plates are sampled as track falls, and the held value is -g (ap - an) + p_0 + p_1 (ap - an). With noise on, a Gaussian sample of sigma_track is added to ap - an at the sampling instant and one of sigma_hold to the held value. Both come from one seeded generator, so a run repeats exactly. After each sample the plates are shorted, as the hold short does. R_s is the benches' 50 ohm source.

Every parameter is measured at the corner in hand by short block runs on the netlists that the transistor benches simulate, with the drawn core extracted. The runner (scripts/cutwell/runner.py) probes only the ports of th_core and the plates ap and an, which the layout labels. Nothing is typed in, and no bench reuses another bench's runs.

Parameters
----------

The values are those of the ripple bench at tt. The noise figures come from the model bench at tt.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
     - How it is read
     - tt
   * - beta, V_th(vin)
     - switch: one bootstrap_switch (schematic), gate driven from the bench, DC sweep of the input and VGS
     - 1/Ron fitted over the points within 25 mV of the working VGS line
     - 0.1227 S/V, 0.4698 + 0.1540 vin - 0.0465 vin^2 V
   * - a_0, a_in
     - core: th_core with the VB generator, bench phases, a level for each track
     - gate_p - inp and gate_n - inn 18 ns into each of the last eight tracks, once VB has settled
     - 0.7000 V, -0.0240
   * - C_H
     - core
     - the area between inp and ap over the plate's move, for a small step in mid-track, divided by Ron
     - 0.999 pF
   * - g, p_0, p_1
     - core
     - g from the levels 0 and +-20 mV, p_0 and p_1 from every level up to +-440 mV
     - 0.6501, -5.8 uV, -1.8e-6
   * - v_r(k)
     - refresh: rippled and quiet copies of th_core and the VB generator on one set of phases
     - the rippled gate drive less the quiet one in mid-track, fitted with the ripple's harmonics 1, 3 and 5 from 400 ns on
     - 183.0 uV, 11.7 uV and 4.4 uV
   * - sigma_track
     - noise_track: th_core in track, gate held at a_0 + a_in 0.5 V above its input
     - .noise across each hold capacitor, 1 MHz to 10 GHz, both halves together
     - 85.2 uV
   * - sigma_hold
     - noise_hold: th_core in hold
     - .noise of outp - outn, 1 MHz to 10 GHz
     - 74.8 uV

The block decks are in model/. The bench phases (model/phases.spice) put every edge where the clock generator puts it at tt, as the pedestal bench does. The core run holds nine tracks at zero input first, because VB settles under the refresh load for about 500 ns.

The quiet copy in the refresh run cancels everything but the ripple's own effect. The ripple source starts at its low level, so the quiet copy's supply steps from there to the mean with the ripple's first edge, and both VB generators share the slow settling of that step. The ripple on VB still builds up for about 300 ns. The runner therefore fits only the tracks from 400 ns on, and it fails when the fit leaves more than 5 % of the fundamental.

Noise
-----

ngspice has no periodic noise analysis, and its devices make no noise in a transient run. sigma_track and sigma_hold are therefore estimates from .noise at a fixed operating point, and every figure that uses them says so. In the track run the boosted gate has no DC level of its own, so each gate is driven from the bench through a noiseless 1 kohm. The run fails when the gate does not sit at the VGS that the core run measured. In the hold run the output plates float, and the integration from 1 MHz leaves out the noise of the leakage paths that set their DC level.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Figures
   * - ripple
     - the transistor deck benches/ripple.sp, then the core, switch and refresh runs, then the model with and without v_r on the same 64-sample record
     - the transistor figures, model_spur_dbfs, model_floor_dbfs, model_error_db, model_cpu_s
   * - model (tt)
     - the core, switch and noise runs, then the model with noise over 2048 samples, input on bin 929
     - sndr_db, noise_uv (input-referred), snr_estimate_db

The model's tracks follow the benches' clock, high from the middle of its rising edge to the middle of its falling edge, and the sample is taken as the clock falls. The clock generator's delay is the same for every sample, so it moves neither the spur nor the SNDR. In the ripple bench the model's 64 samples are the clock periods of the transistor record's 64 samples, and the bench fails when a transistor sample does not follow a falling clock edge within 5 ns. Network A serves the first track after run rises, as in the clock generator.

Results
-------

Each ripple figure below comes from one run of the ripple bench at its corner (``signoff sim signoff/cutwell.toml ripple --corner tt``, then ``--corner ss_cold,ff_hot``), with the core extracted. The SNDR comes from ``signoff sim signoff/cutwell.toml model --corner tt``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - transistor spur (spur_dbfs)
     - -114.09 dBFS
     - -113.22 dBFS
     - -113.50 dBFS
   * - model spur (model_spur_dbfs)
     - -114.64 dBFS
     - -112.57 dBFS
     - -114.34 dBFS
   * - model_error_db (at most 3 dB)
     - 0.55 dB
     - 0.65 dB
     - 0.84 dB
   * - v_r fundamental
     - 183.0 uV
     - 196.2 uV
     - 207.6 uV
   * - CPU of the block runs and the model
     - 80 s
     - 81 s
     - 84 s
   * - CPU of the transistor deck
     - 996 s
     - 1148 s
     - 950 s
   * - sndr_db, an estimate (at least 64 dB, stretch)
     - 67.2 dB
     -
     -

The worst product sits on bin 20 or 26 (the ripple's fundamental mixed with the input) in both views. At tt the model reads -138.5 dBFS on bins 2 and 8, where the transistors read -139.5 dBFS and -139.9 dBFS.

The fitted line VGS = a_0 + a_in vin leaves up to 4.8 mV of residual. The gate drive of a track depends on the input of the tracks before it by a few millivolts. A core run with its levels moved by one track gave the same VGS for the same sequence of inputs, whichever network served, so the residual is this memory and not a difference between networks A and B. The model leaves it out. Moving a_0 by 4.8 mV either way moves the modelled spur at tt by 0.55 dB, in a rerun of the model alone with the tt parameters.

Speed
-----

``make model-speed`` runs the model bench and the sfdr bench at tt, then the model on the sfdr bench's 64-sample record, and prints the CPU time of each and their ratio. It is a benchmark and gates nothing. Its one run at tt read 435 s of CPU for the sfdr bench (the sign-off command, ngspice and the figure script together) and 0.22 s for the model run in vvp, a ratio of 1968. On that record the model reads an SFDR of 95.6 dBc and the transistors 94.3 dBc, both on bin 23.
