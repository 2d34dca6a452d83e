Design review
=============

Before design work the plan was checked by reading and hand arithmetic, with no simulation. Each finding below was fixed in the plan before the circuits were written. The last column names the figure or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At tt with 0.725 V input and network B in use, network A's gate-side use PMOS, powered from its own top plate at VB, conducts from the boosted gate into VB. VGS collapses at the top of the input range.
     - critical
     - The gate-side use PMOS has its gate driver and n-well on max(T, G) of its own network. No use switch is driven from the shared gate.
     - vgs bench, VGS for tracks served by A and by B apart (spread_a_mv, spread_b_mv); stress bench, idle_na (row circuit_idle_current); switch bench, idle_na (row switch_idle_current)
   * - R2
     - A plain PMOS flipped-voltage follower drops M1 out of saturation when vdd is high (V_SD1 = VB + V_SG2 - vdd goes negative), so VB follows vdd at ff_hot.
     - critical
     - M1's drain current is folded by an NMOS common-gate stage to a node loaded by a PMOS current source, which drives M2. M1's n-well is on VB.
     - stability bench, dvb_dvdd_pct over 1.0 V to 1.4 V (row vb_supply_slope); ripple bench, vb_ripple_mvpp (row vb_ripple)
   * - R3
     - Level shifters powered from the top plate and returned to vss swing 1.425 V, and a top plate left floating at VB + vin while the gate is pulled down puts 1.425 V across the use PMOS.
     - major
     - Level shifting inside a network runs between the plates of C_X. The bottom plate is grounded before the top plate is released, and NMOS that hold off a boosted node are cascoded.
     - stress bench, stress_v of the P half over start-up and run (row circuit_stress, still open at ff_hot); switch bench, stress_v (row switch_stress, still open at ff_hot)
   * - R4
     - With C_X = 1 pF the input term of the VGS spread is about 31 mV before Ms's overlap and the 0.9 factor of cap_cmim at bcs, which puts the spread near 60 mV.
     - critical at ff_hot
     - C_X of about 2 pF, gate-node capacitance to fixed nodes at most 110 fF, dVB/dvdd at most 2 %.
     - vgs bench, input_term_mv and supply_term_mv at every corner
   * - R5
     - A ripple spur near -90 dBFS sits below the model's seeded noise and below ngspice's error at reltol = 1e-4, so both sides of the model comparison would read a floor.
     - critical
     - The model comparison runs with no noise. Each circuit in the ripple bench has a copy on a quiet vdd that shares every timestep. The spur is read from their difference on the product bins, the floor from the same difference on the other bins, and the bench fails when the floor is not 10 dB below the spur.
     - ripple bench, floor_dbfs beside spur_dbfs; ``make ripple-reltol``, which moved the spur by 0.010 dB at tt
   * - R6
     - At 37 MHz the VB loop gives no rejection, and 10 pF of decoupling leaves about 5.5 mV of ripple on VB, which leaves 8.5 dB to 11 dB of margin against the 10 dB row.
     - major
     - The compensation at M2's gate is returned to vdd, and VB is decoupled with at least 20 pF.
     - stability bench, psr37_db, psr111_db, psr185_db; ripple bench, margin_db at every corner
   * - R7
     - With the input on bin 31 and the ripple on bin 118 of 64, the third ripple harmonic mixed with the input lands on fs/2 - fin, where an A/B mismatch also lands.
     - major
     - Input on bin 29, ripple on bin 119. The spectrum script refuses any plan with a ripple product on DC, fs/2, fs/2 - fin, fin or its neighbours, or an input harmonic up to the 7th.
     - tests/test_spectrum.py, 31/118 refused and 29/119 accepted
   * - R8
     - Every toggle dips VB by about 25 mV, so VB is never within 1 mV of its final value at all times and a start-up figure read that way never settles.
     - major
     - Start-up ends when VB, read at the end of each refresh, stays within 1 mV of its settled value, with run high from the start.
     - function bench, startup_us; tests/test_held.py
   * - R9
     - A fit of gain and offset alone turns 1 ns of clock delay into 0.59 % of full scale at 1.875 MHz, enough to use the whole 0.5 % row at ss_cold.
     - major
     - The function fit has gain, offset and phase free.
     - tests/test_sinefit.py, a sample 1 ns late reads about 0 with phase free and 0.59 % with phase held
   * - R10
     - With C_L = 250 fF the gain is lower than assumed and the hold short adds its own kT/C, which puts the SNR at 63.7 dB, below the 64 dB stretch row.
     - major for the stretch row
     - C_L = 0.5 pF, so g is about 0.65 and the noise about 190 uVrms. The noise is estimated from .noise in both phases and labelled so.
     - model bench, sndr_db at tt (row sndr_model), an estimate from .noise in track and in hold: 67.2 dB in the clean-clone run of 999b522

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A start-up sequencer that raises run 48 cycles after vb_en leaves one network unrefreshed until run rises. The first toggle then joins a discharged 2 pF per half to VB, which dips by about 0.13 V, and ready follows only 200 ns later, so samples marked ready can have low gate drive. The startup row, taken with run high from the start, would not see it.
     - major
     - The sequencer raises run together with vb_en, both from one register, and ready 48 cycles later, so the real sequence matches the start-up measurement with the refresh load present throughout. The clock generator also refreshes both networks while run is low.
     - logic bench (row sequencer_bench): the testbench checks that run never differs from vb_en and that ready rises exactly 48 cycles after both; function bench, which runs cutwell_seq through d_cosim and counts its held samples from ready

Review of the first circuit
---------------------------

The first circuit as built was read against the specification after its clean-clone CI run (commit 0a7e62d). Each finding below was fixed at its cause.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The vgs row holds across the input and supply ranges, but the bench stepped vdd alone. The boost-network logic, the pull-down's cascode gate and every phase edge run on vddclk, which stayed at the corner's value.
     - major
     - The vgs bench steps vddclk over 1.08 V, 1.20 V and 1.32 V as well as vdd and prints each supply's term apart.
     - vgs bench, supply_term_mv and vddclk_term_mv at every corner (row vgs_spread)
   * - V2
     - The 5 uA bias was an ideal source that flowed from t = 0, so ibias sat at 0.67 V while vdd was still 0 V and startup_us left out the bias's own rise.
     - moderate
     - The bias rises with vdd, with a real edge, in every bench that ramps the supplies.
     - function bench, startup_us (row startup)
   * - V3
     - The conventional switch's phase drivers, hold-off NOR and pull-down cascode ran on vdd, while Cutwell's run on vddclk, so the ripple margin mixed driver-edge modulation with the recharge path.
     - major
     - The conventional switch's logic runs on vddclk. Only its boost capacitor recharges from vdd.
     - ripple bench, margin_db at every corner (row ripple_margin); switch bench, ron_ratio (rows conventional_ron_match_low and _high)
   * - V4
     - Thirty samples of the 800 ns whole-circuit pedestal bench at each of three corners would cost about 156 core-minutes.
     - major
     - The pedestal bench runs th_core alone from bench phases and a bench VB with no start-up. The whole-circuit deck stays a make target, and both sigmas at tt are recorded side by side and judged by the 95 % band for two 30-sample sigmas (a ratio from 0.69 to 1.45).
     - pedestal bench at every corner (row pedestal_sigma); ``make pedestal-whole``
   * - V5
     - CI's limit is 120 minutes and a later machine may have only 2 cores. The first circuit's run took 174 core-minutes before the layout, the 90 pedestal samples and the extracted benches were added.
     - major
     - ``.ci/run`` prints its wall and CPU time, the README tables each bench's CPU time from the clean-clone run, the vgs and pedestal benches were shortened without changing what their rows measure, and the ripple deck takes steps of up to 0.5 ns, which moved no figure at tt against 0.2 ns. The budget is 200 core-minutes.
     - the time that the clean-clone ``.ci/run`` prints: 124.7 core-minutes (21 min 23 s on 8 cores) in the run of 999b522, with the layout, the model, the logic and its flow
   * - V6
     - At ss_cold the largest non-harmonic bin of the sfdr record was -97.2 dBc against -89.7 dBc for HD3, so the SFDR figure stood only 7.5 dB above the simulator's floor, which was not printed.
     - moderate
     - The sfdr bench prints floor_dbc, the largest bin that is no harmonic up to the 9th, beside sfdr_dbc.
     - sfdr bench, floor_dbc at every corner; tests/test_spectrum.py
   * - V7
     - The kit's deck flags N+ active that does not touch the tie region grown by 20 um (LU.b), so an NMOS active with one end 18 um and the other 25 um from the only tie passes, while every part must lie within 20 um.
     - major
     - scripts/lub_check.py measures LU.b as stated: N+ active outside an n-well, less the ties grown by 20 um, must be empty.
     - tests/test_lub.py on planted shapes; the script's run on the drawn core in CI

Review of the plan for the drawn core, the model and the logic
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The sign-off command renames a probe only on an instance of the drawn cell placed in the deck itself, and device probes do not survive extraction, so probes into the core through cutwell would find no vector once th_core is extracted.
     - critical
     - th_core brings out both switch gates as ports (gate_p, gate_n). bootstrap_switch and sampling_network stay listed beside th_core. Stress and idle current are judged in decks that hold the switch's schematic devices (the switch and stress benches).
     - every row that had a figure keeps one with the core extracted, at every corner
   * - P2
     - A model fed VB at the end of refresh reads about 7 dB above the transistors, and one fed VB's DC slope far below, because the refresh path passes about half of VB's 37 MHz ripple.
     - major
     - The model's ripple term is taken from a block run's capacitor voltage at the end of each refresh, rippled less quiet.
     - ripple bench, model_error_db at every corner (row model_agreement), with v_r taken from the serving boost capacitor's voltage (gate less input in track) in a rippled and a quiet block run: 0.55 dB at tt, 0.65 dB at ss_cold and 0.85 dB at ff_hot in the clean-clone run of 999b522
   * - P3
     - The extracted core, 90 pedestal samples, the model, the logic, its flow and three more faults would reach 220 to 280 core-minutes.
     - major
     - A core-level pedestal bench, short vgs segments, faults aimed at short benches or at LVS, long records as make targets, and a printed CI time. Budget: 200 core-minutes.
     - the time that the clean-clone ``.ci/run`` prints: 124.7 core-minutes in the run of 999b522
   * - P4
     - The own LU.b script was skipped on the grounds that the kit's deck measures the rule as the specification states it, which it does not.
     - major
     - scripts/lub_check.py, tested on planted shapes and run on the drawn core. The wide-line spacing rules are run by the kit's deck, and the README quotes the DRC log lines that show they ran. That deck's check keeps KLayout's shielding and can pass two wide lines that face each other, and no script of the project's own measures these rules.
     - tests/test_lub.py; the script's run on th_core in CI
   * - P5
     - The core-level and whole-circuit pedestal benches draw different mismatch for the same seeds, so two 30-sample sigmas compared within 20 % would miss a correct bench about 28 % of the time.
     - moderate
     - Their agreement is judged by the 95 % band for two 30-sample sigmas, a ratio from 0.69 to 1.45.
     - ``make pedestal-whole`` and the pedestal bench at tt, recorded side by side in the README

Review of the built design
--------------------------

The built design was read against its own runs after the clean-clone CI run of commit f8eb79e. Each finding was fixed at its cause, or is open with its attempts recorded.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - At ss_cold on the extracted core the switch's VGS came within 5 mV of its end-of-track value 11.5 ns after use rose, and at mid-track it had not finished, which set the vddclk term of the VGS spread (21.8 mV of 38.8 mV). The hold-off NOR read a clipped local node that stops a threshold below vddclk, so it held the bottom plate grounded for about 7 ns.
     - major
     - The NOR's NMOS on the clipped node is 2 um in place of 0.5 um. What is left is the use switch charging the gate node, whose width the idle-current row holds at ff_hot, so the 5 ns row is open with three recorded attempts.
     - vgs bench, turn_on_ns at every corner (row switch_turn_on, open) and turn_on_band_ns; vgs_spread_mv and vddclk_term_mv (row vgs_spread); switch bench, idle_na (row switch_idle_current)
   * - W2
     - The sfdr deck at ss_cold with fixed-seed mismatch stopped on its second sample with 'timestep too small' at 0.84 ns on vdd, during the supply ramp.
     - critical
     - The deck was at fault: vddclk rose from 0 V to its full value in 2 ns, and one solver step carried it 0.2 V through the logic's threshold, while no latch had yet decided. Every deck that holds vdd at its DC value now ramps vddclk over 30 ns. A start-up bench of the whole circuit from zero supplies runs fixed-seed samples at ss_cold.
     - ``make start-mismatch``, which passed on the nominal and both samples at commit ad94ac2; startup bench with two fixed-seed samples at ss_cold (rows startup_spread, startup_vb, startup_refreshes)
   * - W3
     - pedestal_sigma was judged on the extracted core, which reads about a third of the schematic's sigma because the kit draws a MOS's length and width offsets once per instance and the extraction splits every multi-finger device.
     - major
     - The pedestal deck places both switch halves and the sampling network from their schematics. The extracted core keeps a row of the project's own with the same limit at tt.
     - pedestal bench at every corner (row pedestal_sigma); pedestal_core bench at tt (row pedestal_sigma_extracted); ``make pedestal-offsets``, which sets the offsets to zero in both views
   * - W4
     - Both stress rows were pending whole, so a rise at tt or ss_cold would have passed CI unseen, with 23 mV to spare at ss_cold.
     - major
     - Each stress row is split into a row at tt and ss_cold, which gates CI, and a row at ff_hot, which stays pending with its three attempts recorded as out of reach.
     - switch bench, stress_v (rows switch_stress and switch_stress_ff_hot); stress bench, stress_v (rows circuit_stress and circuit_stress_ff_hot)
   * - W5
     - The long Metal4 phase straps end on small gates, and the kit's antenna rules had never been run on the drawn core.
     - moderate
     - ``make antenna`` runs the kit's antenna deck on th_core and vb_generator in CI. Each gate-only strap now meets its gates through a Metal5 jumper.
     - ``make antenna`` (0 violations), tests/test_antenna.py
   * - W6
     - The table above named clock_supply_term_mv for V1, while the vgs bench prints vddclk_term_mv.
     - minor
     - The name is corrected. Every other figure name in these tables was checked against the benches and scripts.
     - this table

Review of the plan for the margin at ss_cold and the drawn VB generator
-----------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - Tian's probe sat inside the VB generator's schematic. Once the block is drawn, LVS refuses the ideal elements, the stability bench's probes find nothing in the extraction, and the two circuit faults patch a schematic that no bench simulates.
     - critical
     - The loop is broken at M2's gate into the ports loop_out and loop_in, which cutwell joins. The stability bench places the probe between them and places the listed wrapper vb_generator_schematic, so its rows stay on the schematic.
     - stability bench (rows vb_phase_margin, vb_supply_slope) with faults vb_lag_capacitor and vb_well_on_vdd; loop bench on the extracted generator (signoff/vb_generator.toml, row loop_margin)
   * - Q2
     - A turn-on repair that kicks the gate further below vss could raise the stress at ss_cold, with 23 mV to spare, while both stress rows were pending whole.
     - major
     - The stress rows were split by corner before the network was changed.
     - rows switch_stress and circuit_stress at tt and ss_cold
   * - Q3
     - A turn-on row timed against the switch's own mid-track value passes a switch that never turns on, and a schematic bench with bench edges does not see the extracted core's slower turn-on.
     - major
     - The row is read in the vgs bench on the extracted core against the end-of-track VGS, and prints 1000 ns where VGS never settles or ends below 0.6 V.
     - vgs bench, turn_on_ns; tests/test_figures.py and tests/test_waveform.py, with a known exponential and a switch that stays low
   * - Q4
     - A start-up bench of a few hundred nanoseconds ends before VB settles at ss_cold, and does not rerun the failing draw.
     - major
     - The start-up bench runs long enough for VB to settle at ss_cold, within a stated CPU budget, and the failing draw is kept as a make target.
     - startup bench, 2.2 us at ss_cold (rows startup_spread, startup_vb, startup_refreshes); ``make start-mismatch``
   * - Q5
     - CI has read 124.7 to 181 core-minutes for the same work, and the plan adds start-up samples, a second pedestal bench, the antenna rules, the generator's checks and its extraction in four benches.
     - moderate
     - Each item is costed against the README's table of bench times, and the total is judged on a clean-clone run with nothing else running.
     - the time that the clean-clone ``.ci/run`` prints

Review of the built design after the drawn VB generator
-------------------------------------------------------

The built design was read against its own runs after the clean-clone CI run of commit 00a2d11. Each finding was fixed at its cause or shown to be no fault.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The datasheet allowed vddclk 10 mVpp of square ripple near 37 MHz from one run at tt. p1e fell after about 0.9 ns (tt) to 1.5 ns (ss_cold) of gates and an RC ramp on vddclk, and its high level, which sets Mb's on-resistance, was vddclk. With 50 mVpp on vddclk the sampling instant moved by 31.4 ps, 75.0 ps and 14.9 ps at tt, ss_cold and ff_hot, and the spur read -59.2 dBFS, -51.5 dBFS and -65.6 dBFS.
     - major
     - clk ends the track through p1e's own NAND and taper, which run on vloc, a local supply filtered from vddclk by rsil and MIM (about 23 dB at 37 MHz at typical). p1 and the use phases fall on a ramp from clk that sets the p1e lead.
     - sampling_shift bench (row sampling_shift, at most 5 ps at every corner); clock_supply bench (row clock_supply_spur, at ss_cold in CI, three corners in ``make clock-supply``); first attempts in doc/attempts
   * - X2
     - CI took 34 to 41 minutes and up to 260.5 core-minutes against the specification's aim of 30 minutes, and the next work adds a drawn block and two rows.
     - major
     - The ripple, sfdr, function and vgs decks print their timepoints, rejected points, Newton iterations and CPU time, and scripts/bench_times.py tables them. The timepoints come from the clock edges, and every change that saved work (a longer maximum step, a looser truncation tolerance) moved figures, so nothing was cut. KLU saved 8 % of the sfdr deck's transient CPU at tt but was not taken, since .noise fails under it and its three-corner comparison was not run. With the clock generator drawn and both new rows in, the clean-clone runs of aa17abb and fabfc6f took 344.2 and 292.2 core-minutes (75 min 28 s and 68 min 35 s) with the same figures, so the budget of 260 core-minutes is missed; the README's section on CPU time gives where the time went.
     - the time that the clean-clone ``.ci/run`` prints and the README's table of bench times
   * - X3
     - SFDR at ss_cold read 86.6 dBc against 89.0 dBc in an earlier clean-clone run, with no change that explained it.
     - minor
     - None in the design. At reltol = 1e-4 the simulator's error lies about 10 dB under HD3 at ss_cold and moved the figure by about 2 dB either way. At 1e-5 the circuit of f8eb79e reads 86.97 dBc and that of 00a2d11 88.35 dBc, so the real HD3 improved, through the wider hold-off NOR NMOS and C_X.
     - ``make sfdr-reltol CORNER=ss_cold``, sfdr_dbc at reltol 1e-4 and 1e-5
   * - X4
     - The datasheet's supply-tolerance table was measured at tt alone, while a user needs the ripple that a supply may carry at every corner.
     - moderate
     - ``make supply-ripple`` measures both supplies at the three corners on every drawn block, and the datasheet tables each corner.
     - ``make supply-ripple``, recorded in the datasheet

Review of the plan for the sampling edge and the drawn clock generator
----------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - A shift row that reads only p1e's edge misses p1e's high level, which sets Mb's on-resistance. The held charge lags the input by (C_H + C_L) R_Mb, and on the generator of 00a2d11 the sampling_shift bench read that part at 22.0 ps at ss_cold for 50 mVpp on p1e's level, so a generator with a perfect edge and its last stage on vddclk would pass such a row and miss the spur.
     - major
     - p1e's stages, and the PMOS that holds it high, run on the filtered vloc. The shift is read from the held charge of a sampling network driven through 100 ohm, so edge and level count together, and the bench prints the edge's part, the on-resistance part and p1e's level ripple beside it. The datasheet gives clk's edge time as a condition.
     - sampling_shift bench (shift_ps, edge_shift_ps, resistance_shift_ps, p1e_ripple_mvpp); ``make clock-supply`` at three corners
   * - Y2
     - Splitting the ripple deck would not shorten CI, since the Cutwell pair holds about 690 of its 738 devices, and a second thread in one bench oversubscribes the cores.
     - major
     - No split. Where the CPU goes was measured, and the new items were costed against the table of bench times.
     - the time that the clean-clone ``.ci/run`` prints
   * - Y3
     - Once p1e has its own path from clk, nothing checks p1e's rise against p2's fall. A p1e that rises before p2 falls empties the held charge through Mb while every bench reads the hold node before p2 falls.
     - moderate
     - clock_nonoverlap also covers p1e's rise against p2's fall, and the clocks bench prints p1e_nonoverlap_ns.
     - clocks bench at three corners (row clock_nonoverlap)
   * - Y4
     - Filtered stages in a row whose n-well sits on vddclk have their PMOS bulks on the rippled supply.
     - moderate
     - p1e's four stages sit in an n-well of their own tied to vloc, outside the vddclk rows, and their PMOS bulks are on vloc in the schematic.
     - LVS of clock_generator (signoff/clock_generator.toml); sampling_shift on the extracted generator
