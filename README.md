# Cutwell

Cutwell is a differential bootstrapped track-and-hold on IHP SG13G2 (sg13_lv devices, rsil, cap_cmim), the 20 MS/s sampling front end of a monitor ADC that sits beside noisy SerDes logic. Its input switches are boosted by switched-capacitor gate biasing. Each switch half has two identical boost networks that take turns: while one holds its 2 pF boost capacitor C_X across the switch's gate and source, the other recharges C_X to VB. VB comes from a folded PMOS flipped-voltage follower fed from a reference, not from the 1.2 V supply, so ripple on vdd reaches the gate drive only through the generator's rejection. A conventional bootstrapped switch, recharged from vdd in every hold phase, is built beside it for comparison.

The technique is the switched-capacitor gate biasing of *Energy Saving Techniques for Energy Constrained CMOS Circuits and Systems* (Chapter 2, Sections 2.3.1, 2.3.2 and 2.4.1), applied to a sampling switch.

```
          vdd (ripple)        vddclk (quiet)           clk  run
              |                    |                     |   |
   vref --[ vb_generator ]--VB--+  +--[ clock_generator: non-overlap, toggle flip-flop ]
   ibias -/ (folded PMOS FVF)   |        | p1e pd p2 use_a/b gnd_a/b refb_a/b
                                v        v
 inp -50R-+--[ bootstrap_switch P: Ms + boost networks A, B ]--ap--||C_H--+-- outp --||C_L
          |                                                     |       [Mb to vcm]
          |                                          [hold short ap-an]
 inn -50R-+--[ bootstrap_switch N: Ms + boost networks A, B ]--an--||C_H--+-- outn --||C_L
                                                                        [Mb to vcm]
```

In track, Ms joins the input to the input-side plate of C_H (1 pF) while Mb holds the output plate at vcm. The falling edge of p1e opens Mb and is the sampling instant. In hold, the two input-side plates are shorted, so outp - outn = -g (vinp - vinn) with g of about 0.65 for the next stage's C_L of 0.5 pF. Full scale is 0.9 Vppd, so dBc and dBFS are the same number for a full-scale input.

## Results

The core th_core (both switch halves and the sampling network) is drawn, and every bench that places it simulates its extraction (Magic, capacitance only). The VB generator, the clock generator and the conventional switch are schematics with the kit's junction areas and estimated wire loads. The view column says which netlist each figure comes from. A row that the specification sets on schematic transistors and that is now judged on the extracted core is at least as strict, because the extraction adds the drawn wiring to the same devices.

| row | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| function_tt: error_pct | at most 0.5 % FS, tt | 0.0003 | | | extracted core in the whole circuit |
| function: error_pct | at most 0.5 % FS | 0.0003 | 0.0010 | 0.0028 | extracted core in the whole circuit |
| function_gain: gain | at least 0.6 | 0.650 | 0.652 | 0.648 | extracted core in the whole circuit |
| startup: startup_us | at most 2 us | 1.14 | 1.30 | 1.04 | extracted core in the whole circuit |
| sfdr: sfdr_dbc | at least 66 dBc, extracted | 94.3 | 89.0 | 85.4 | extracted core |
| sfdr_70 (stretch): sfdr_dbc | at least 70 dBc, tt | 94.3 | | | extracted core |
| supply_current: supply_ua | at most 250 uA, tt | 101.0 | | | extracted core in the whole circuit |
| ripple_spur: spur_dbfs | at most -72 dBFS, extracted | -114.1 | -113.2 | -113.5 | extracted core |
| ripple_margin: margin_db | at least 10 dB | 35.1 | 41.5 | 29.0 | extracted core against the conventional schematic |
| model_agreement: model_error_db | at most 3 dB | no model yet | | | |
| vgs_spread: spread_mv | at most 40 mV | 20.6 | 38.7 | 23.4 | extracted core |
| pedestal_sigma: offset_mv, sigma of 30 | at most 1 mV | 0.0356 | 0.0333 | 0.0455 | extracted core, core-level bench |
| vb_phase_margin: phase_margin_deg, worst of 0, 10, 40 uA | at least 55 deg | 70.0 | 71.6 | 68.5 | schematic |
| sndr_model (stretch): sndr_db | at least 64 dB, tt | no model yet | | | |
| sequencer_bench, flow_setup, flow_hold, flow_violations | | no logic yet | | | |

Rows of the project's own:

| row | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| core_gain: gain (signoff/th_core.toml) | at least 0.6 | 0.650 | 0.651 | 0.648 | extracted core |
| clock_nonoverlap: nonoverlap_ns | at least 0.5 ns | 3.41 | 6.55 | 2.07 | schematic |
| clock_p1e_lead_min, clock_p1e_lead_max | 0.3 ns to 1 ns | 0.51 to 0.57 | 0.64 to 0.72 | 0.44 to 0.48 | schematic |
| clock_refresh_margin: ref_margin_ns | at least 1 ns | 5.13 | 9.70 | 3.22 | schematic |
| vb_supply_slope: dvb_dvdd_pct, worst of 0, 10, 40 uA | at most 2 % | 0.21 | 0.32 | 0.20 | schematic |
| vb_ripple: vb_ripple_mvpp | at most 2 mV | 1.07 | 1.14 | 1.05 | schematic generator, extracted core as its load |
| circuit_stress: stress_v of the P half, whole circuit | at most 1.32 V | 1.274 | 1.287 | 1.404 (missed) | schematic |
| circuit_idle_current: idle_na, whole circuit | at most 1 nA | 0.0137 | 0.00005 | 0.842 | schematic |
| switch_stress: stress_v | at most 1.32 V | 1.249 | 1.297 | 1.360 (missed) | schematic |
| switch_idle_current: idle_na | at most 1 nA | 0.0106 | 0.00001 | 0.771 | schematic |
| conventional_ron_match: ron_ratio | 0.9 to 1.1, tt | 1.078 | | | schematic |

Every figure in these tables comes from one run of `.ci/run` on a clean clone of commit 9eba285, which ran `signoff run` on signoff/cutwell.toml (tt: 1.2 V, 27 C; ss_cold: ss, 1.08 V, -40 C, wcs passives; ff_hot: ff, 1.32 V, 85 C, bcs passives) and on signoff/th_core.toml. The first ended SIGNOFF OPEN with every failed item on the pending list, and the second SIGNOFF PASS. signoff's values.csv labels the cutwell rows "schematic" whenever any cell of a bench is a schematic, so the view column above names the extracted core where the bench places it. The pedestal row is the sigma of 30 fixed-seed mismatch samples at each corner.

The drawn core measures 198.0 um by 104.4 um (20671 um2, th_core.area_um2), and the extraction adds 925.3 fF of wiring capacitance (th_core.wiring_fF), both from the same run. th_core passed DRC, LVS and extraction there.

![Layout of th_core](doc/plots/th_core_layout.png)

### Comparison with the conventional switch

The conventional switch's own ripple spur is -79.0 dBFS at tt, -71.8 dBFS at ss_cold and -84.5 dBFS at ff_hot, and its VGS in track is 1.15 V at tt against Cutwell's 0.70 V. Its phase drivers, hold-off NOR and pull-down cascode run on vddclk, as Cutwell's do, so the two circuits differ only in where the boost capacitor recharges from. Before that change the conventional switch's logic ran on vdd, and the margin read 35.5 dB, 41.9 dB and 29.8 dB at tt, ss_cold and ff_hot (clean-clone run of 0a7e62d, schematic core). With the logic on vddclk it read 37.1 dB, 43.3 dB and 31.3 dB on the schematic core, and 35.1 dB, 41.5 dB and 29.0 dB on the extracted core in the run above.

### SFDR against the simulator's floor

The sfdr bench prints floor_dbc, the largest bin of the record that is no harmonic of the input up to the 9th. It read -110.1 dBc, -95.6 dBc and -115.8 dBc at tt, ss_cold and ff_hot, so the SFDR figure stands 15.8 dB, 6.6 dB and 30.4 dB above it. At ss_cold the worst spur is only 6.6 dB above the floor, so that figure is known to a few dB, and it clears the 66 dBc row by 23 dB.

### Pedestal on the core and on the whole circuit

The pedestal bench runs th_core alone, with its phases and VB from bench sources through real impedances and edges and no start-up. The whole-circuit deck is kept as `make pedestal-whole` (config/pedestal_whole.toml, outside CI). At tt the two gave these sigmas of 30 fixed-seed samples:

| bench | core view | sigma, mV |
|---|---|---|
| whole circuit (`make pedestal-whole`) | schematic | 0.1723 |
| core-level | schematic | 0.1602 |
| core-level (CI) | extracted | 0.0374 at the run that recorded both, 0.0356 in the run above |

The two benches draw different mismatch for the same seeds, so their agreement is judged by the 95 % band for two 30-sample sigmas, a ratio from 0.69 to 1.45. On the schematic core the ratio is 0.93, inside the band. The extracted core reads about four times lower. The extraction splits each multi-finger device into separate devices, each with its own mismatch draw, which averages part of the mismatch out, but this cause has not been confirmed by a run, and the difference stays open in doc/failures.rst.

### Probes and the drawn core

signoff renames a probe only on an instance of the drawn cell placed in the deck itself, and device probes do not survive extraction. th_core therefore brings out both switch gates (gate_p and gate_n), which the vgs bench reads. The stress and idle-current figures of the whole circuit moved from the function bench to the stress bench, which places the blocks of cutwell one by one from their schematics, so that every device of the P half stays reachable. Its rows are circuit_stress and circuit_idle_current, which replace function_stress and function_idle_current.

### Rule checks of the project's own

The specification asks for a script of the project's own for LU.b and for the space beside wide lines. The kit's deck implements LU.b as N+ active that does not touch the tie region grown by 20 um, so an N+ bar with one end 18 um and the other 25 um from the only tie passes there. scripts/lub_check.py measures the rule as stated: N+ active outside an n-well, less the substrate ties grown by 20 um, must be empty. It is tested on planted shapes (tests/test_lub.py) and `make lub` runs it on the drawn core in CI, where it found 53 N+ areas and 13 ties and passed.

The wide-line spacing rules are implemented in the kit's deck as the specification states them (width by opening, run by projection), so no script of the project's own repeats them. These lines of the DRC log of th_core (build/signoff/th_core/drc/back.log, from `signoff run signoff/th_core.toml --only drc` on commit 46d9588, whose layout script is that of 9eba285) show that they ran:

```
2026-12-24 05:58:13 +0000: Memory Usage (405176K) : Executing rule M1.e
2026-12-24 05:58:13 +0000: Memory Usage (405304K) : Executing rule M1.f
2026-12-24 05:58:13 +0000: Memory Usage (405432K) : Executing rule M2.e
2026-12-24 05:58:13 +0000: Memory Usage (405432K) : Executing rule M2.f
2026-12-24 05:58:13 +0000: Memory Usage (405432K) : Executing rule M3.e
2026-12-24 05:58:13 +0000: Memory Usage (405432K) : Executing rule M3.f
2026-12-24 05:58:13 +0000: Memory Usage (405432K) : Executing rule M4.e
2026-12-24 05:58:13 +0000: Memory Usage (405432K) : Executing rule M4.f
2026-12-24 05:58:13 +0000: Memory Usage (405432K) : Executing rule M5.e
2026-12-24 05:58:14 +0000: Memory Usage (405432K) : Executing rule M5.f
2026-12-24 05:58:14 +0000: Memory Usage (405432K) : Executing rule TM2.bR
```

The deck's density and antenna rules were not run.

## CPU time

CI's limit is 120 minutes, and a later machine may have only 2 cores, so the whole of `.ci/run` must stay under 200 core-minutes. `.ci/run` prints its wall and CPU time at the end, and `python3 scripts/bench_times.py build/signoff/*/spec` tables each bench's CPU time, summed over its runs. The clean-clone run of 9eba285 took 31 min 34 s of wall time and 180.8 core-minutes on 8 cores.

| bench | runs | CPU, core-minutes |
|---|---|---|
| function | 3 | 32.0 |
| sfdr | 3 | 29.7 |
| ripple | 3 | 66.1 |
| vgs | 3 | 17.8 |
| pedestal | 90 | 13.5 |
| stress | 3 | 15.7 |
| clocks | 3 | 2.9 |
| stability | 9 | 0.1 |
| switch | 3 | 0.4 |
| core (th_core) | 3 | 1.8 |
| total of the benches | | 179.9 |

## Set-up

Two commands do all the set-up and checking on a machine with the tools below:

```
make sim     # the function bench at tt, printing its figures
make test    # the script tests, the lock, the layout, LU.b, then signoff run on every configuration in signoff/
```

`make BENCH CORNER=ss_cold` runs one bench at one corner (BENCH is one of function, sfdr, ripple, vgs, pedestal, stability, clocks, switch and stress). `make layout` draws the core into build/gds/th_core.gds, and `make lub` measures LU.b on it. `.ci/run` installs what the tests use, runs `make test`, tables the bench times and prints signoff/pending.

These targets run longer records outside CI, and their results are recorded:
- `make ripple-reltol` reruns the ripple bench with reltol cut tenfold and fails when the spur moves by 0.5 dB or more. Its one run, at tt on commit 42874ad with the schematic core, read -114.51 dBFS at reltol = 1e-4 and -114.50 dBFS at 1e-5, a move of 0.010 dB. It has not been rerun on the extracted core.
- `make pedestal-whole` runs the whole-circuit pedestal bench at tt (results above).
- `make crossings` runs the shortest benches of every block at four crossing corners (doc/crossings.rst, with its results).

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under $PDK_ROOT, KLayout with its Python module (klayout.db, in $PYTHON_EXE or installed by `.ci/run`), Python 3 with NumPy and pytest (matplotlib for the plots only), and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

The plots in doc/plots/ are drawn by `python3 scripts/plots.py` from the tt bench folders of the run above (build/signoff/cutwell/spec/BENCH/tt, given with --sfdr, --ripple and --function) and by `python3 scripts/layout_plot.py` from build/gds/th_core.gds.

![Ripple products](doc/plots/ripple_tt.png)

## Layout of the repository

| folder | content |
|---|---|
| circuits/ | one block a file: bootstrap_switch, vb_generator, clock_generator, sampling_network, conventional_switch, and the levels th_core and cutwell |
| layout/ | th_core.py, which places the kit's PCells one at a time and draws every wire, and bootstrap_switch.py, the switch half that it places twice |
| benches/ | ngspice decks, one a bench; switch.sp and stress.sp are generated by scripts/switch_bench.py (`make generated`) |
| scripts/ | the measurement code (package cutwell: spectra, spurs, sine fit, held samples, settling), the figure scripts that the benches call, the LU.b script and the plot scripts |
| tests/ | script tests (pytest), their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | cutwell.toml, th_core.toml, the locked limits cutwell.limits.toml, and the open items in pending |
| config/ | configurations that CI does not run: the crossing corners and the whole-circuit pedestal |
| doc/ | design_review.rst, failures.rst, crossings.rst and the plots |

## Benches

| bench | what it does | figures |
|---|---|---|
| function | supplies and bias ramp from zero with run high, a full-scale 1.875 MHz sine, 32 held samples after start-up fitted with gain, offset and phase free | error_pct, gain, startup_us |
| sfdr | a full-scale sine on bin 29 of 64 (9.06 MHz), 64 held samples | sfdr_dbc, floor_dbc, worst_bin, image_dbc (the bin of fs/2 - fin), supply_ua |
| ripple | Cutwell and the conventional switch from one clock generator, each with a copy on a quiet vdd, 100 mVpp square ripple with 1 ns edges on bin 119 (37.19 MHz) | spur_dbfs, floor_dbfs, quiet_dbfs, conv_spur_dbfs, margin_db, vb_ripple_mvpp |
| vgs | input ramped over its range at five pairs of vdd and vddclk (both at 1.20 V, both at 1.08 V, both at 1.32 V, and each at 1.08 V with the other at 1.32 V), VGS of both Ms in mid-track from the gate_p and gate_n ports | spread_mv, input_term_mv, supply_term_mv (vdd), vddclk_term_mv, spread_a_mv, spread_b_mv |
| pedestal | th_core alone from bench phases, VB from its generator settled in the operating point, zero differential input, then a 20 mV step for the gain | offset_mv (input-referred), gain |
| stability | the VB generator alone with the refresh load, Tian's method at M2's gate | phase_margin_deg, vb_v, dvb_dvdd_pct, psr37_db, psr111_db, psr185_db, idd_ua |
| clocks | the clock generator with its loads | nonoverlap_ns, p1e_lead_min_ns, p1e_lead_max_ns, ref_margin_ns, iddclk_ua and the other margins |
| switch | one bootstrap_switch and one conventional_switch from bench phases and a 0.78 V VB | ron_ohm, ron_conv_ohm, ron_ratio, stress_v, stress_bulk_v, idle_na |
| stress | the blocks of cutwell placed one by one from their schematics, supplies ramped from zero, run high | stress_v and stress_bulk_v of the P half over start-up and run, idle_na, idle_peak_na |
| core (signoff/th_core.toml) | the extracted th_core alone from bench phases and a 0.78 V VB, a 20 mV step held by each network | gain, gain_a, gain_b, offset_mv |

The ripple spur is read from the difference of each circuit and its quiet copy, which share every timestep. The difference holds what the ripple added and cancels what both copies share, which is mostly the sampling-instant error of the shared clock edges (quiet_dbfs, near -98 dBFS on every bin). floor_dbfs is the largest bin of the same difference where no ripple product lands, and the bench fails when it is not 10 dB below spur_dbfs. The spectrum script refuses a bin plan in which a ripple product lands on DC, fs/2, fs/2 - fin, fin or its neighbours, or a harmonic of the input up to the 7th.

stress_v counts every pair of terminals of the switch half's devices, drain, gate, source and n-well. Pairs with the substrate of an NMOS (junctions and inverted channels, like Ms's gate to bulk) are printed apart as stress_bulk_v, about 1.43 V. In the stress bench, idle_na is the largest mean current of either idle network's gate-side use switch over the other network's track phases after start-up, and idle_peak_na is its largest value, which includes the switching edges.

The planted faults are vb_lag_capacitor (a slip in the VB generator's compensation, caught by vb_phase_margin) and, in signoff/th_core.toml, open_drain_riser (a via missing from a drawn wire of the core, caught by LVS).

## Unmet and skipped

signoff/pending lists every unmet row with its best figure and every part not built yet. In short:
- The real-number model, the start-up sequencer cutwell_seq, its flow and the datasheet are not built, so model_agreement, sndr_model, sequencer_bench, flow_setup, flow_hold and flow_violations have no figure, and the faults of the model and of the logic are missing.
- switch_stress misses at ff_hot (1.360 V against 1.32 V) after three recorded attempts, and at the crossing corners ss_cold_high (1.380 V) and ff_wcs (1.360 V).
- circuit_stress misses at ff_hot (1.404 V) after two recorded attempts.
- The difference between the pedestal sigma of the extracted core and that of the schematic core has no confirmed cause.
- The DRC deck's density and antenna rules were not run on th_core.
