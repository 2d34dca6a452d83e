# Cutwell

Cutwell is a differential bootstrapped track-and-hold on IHP SG13G2 (sg13_lv devices, rsil, cap_cmim), the 20 MS/s sampling front end of a monitor ADC that sits beside noisy SerDes logic. Its input switches are boosted by switched-capacitor gate biasing. Each switch half has two identical boost networks that take turns: while one holds its 2.1 pF boost capacitor C_X across the switch's gate and source, the other recharges C_X to VB. VB comes from a folded PMOS flipped-voltage follower fed from a reference, not from the 1.2 V supply, so ripple on vdd reaches the gate drive only through the generator's rejection. A conventional bootstrapped switch, recharged from vdd in every hold phase, is built beside it for comparison.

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

The start-up sequencer cutwell_seq (rtl/cutwell_seq.sv, synthesisable SystemVerilog) starts the IP. When en is asserted it raises vb_en and run together and raises ready 48 clk cycles later (2.4 us at 20 MHz). When en falls it drops all three at once. A real-number SystemVerilog model (model/cutwell_th.sv) takes its parameters from short block runs at each corner and is compared with the extracted transistors on the ripple spur. The datasheet for the ADC team is doc/datasheet.md.

## Results

The core th_core (both switch halves and the sampling network) is drawn, and every bench of signoff/cutwell.toml that places it simulates its extraction (Magic, capacitance only). The VB generator is drawn too, is signed off on its own in signoff/vb_generator.toml, and every cutwell bench that places it simulates its extraction. The stability rows stay on its schematic, where the specification sets them, through the listed wrapper vb_generator_schematic. The clock generator is drawn too, is signed off on its own in signoff/clock_generator.toml, and every cutwell bench that places it simulates its extraction. The phase wires between the generator and the core keep their estimated loads in the cutwell schematic until the top cell is drawn. The conventional switch is a schematic with the kit's junction areas and estimated wire loads. The view column says which netlist each figure comes from. The specification sets the VGS spread, the supply current, the ripple margin and the pedestal on schematic transistors. The first three are read from benches that place th_core, so on its extraction, which adds the drawn wiring to the same devices. The pedestal is a mismatch figure, and the extraction averages the kit's per-instance length and width offsets over single fingers and reads several times lower, so that row is judged on the schematic core, and the extracted core has a row of its own.

| row | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| function_tt: error_pct | at most 0.5 % FS, tt | 0.0004 | | | extracted th_core, vb_generator and clock_generator in the whole circuit, sequencer in d_cosim |
| function: error_pct | at most 0.5 % FS | 0.0004 | 0.0009 | 0.0025 | extracted th_core, vb_generator and clock_generator in the whole circuit, sequencer in d_cosim |
| function_gain: gain | at least 0.6 | 0.650 | 0.652 | 0.648 | extracted th_core, vb_generator and clock_generator in the whole circuit, sequencer in d_cosim |
| startup: startup_us | at most 2 us | 1.29 | 1.40 | 1.19 | extracted th_core, vb_generator and clock_generator in the whole circuit, sequencer in d_cosim |
| sfdr: sfdr_dbc | at least 66 dBc, extracted | 93.7 | 89.9 | 86.1 | extracted th_core, vb_generator and clock_generator |
| sfdr_70 (stretch): sfdr_dbc | at least 70 dBc, tt | 93.7 | | | extracted th_core, vb_generator and clock_generator |
| supply_current: supply_ua | at most 250 uA, tt | 111.5 | | | extracted th_core, vb_generator and clock_generator in the whole circuit |
| ripple_spur: spur_dbfs | at most -72 dBFS, extracted | -114.1 | -113.2 | -113.5 | extracted th_core, vb_generator and clock_generator |
| ripple_margin: margin_db | at least 10 dB | 35.2 | 41.4 | 29.0 | extracted th_core, vb_generator and clock_generator against the conventional schematic |
| model_agreement: model_error_db | at most 3 dB | 0.68 | 0.88 | 0.79 | model against the extracted th_core, vb_generator and clock_generator |
| vgs_spread: spread_mv | at most 40 mV | 20.7 | 17.8 | 24.5 | extracted th_core, vb_generator and clock_generator |
| pedestal_sigma: offset_mv, sigma of 30 | at most 1 mV | 0.161 | 0.107 | 0.229 | schematic core, extracted vb_generator |
| vb_phase_margin: phase_margin_deg, worst of 0, 10, 40 uA | at least 55 deg | 70.2 | 71.6 | 68.7 | schematic generator |
| sndr_model (stretch): sndr_db, kT/C noise estimated | at least 64 dB, tt | 67.2 (estimate) | | | model |
| sequencer_bench: failures | 0, once | 0 | | | RTL |
| flow_setup: setup_slack_ns | at least 0, slow corner, 5 % derate | 38.87 | | | routed |
| flow_hold: hold_slack_ns | at least 0, fast corner, 5 % derate | 0.10 | | | routed |
| flow_violations: violations | 0 | 0 | | | routed |

Rows of the project's own:

| row | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| core_gain: gain (signoff/th_core.toml) | at least 0.6 | 0.650 | 0.651 | 0.648 | extracted th_core |
| loop_margin: phase_margin_deg at 40 uA (signoff/vb_generator.toml) | at least 55 deg | 62.9 | 65.5 | 60.2 | extracted vb_generator |
| psr37: psr37_db at 40 uA (signoff/vb_generator.toml) | at most -35.9 dB | -37.0 | -36.1 | -37.2 | extracted vb_generator |
| nonoverlap: nonoverlap_ns (signoff/clock_generator.toml) | at least 0.5 ns | 4.78 | 8.03 | 3.25 | extracted clock_generator |
| vloc_rejection: rejection_db (signoff/clock_generator.toml) | at most -21 dB | -22.9 | -22.8 | -22.2 | extracted clock_generator |
| pedestal_sigma_extracted: offset_mv, sigma of 30 | at most 1 mV, tt | 0.0526 | | | extracted th_core and vb_generator |
| switch_turn_on: turn_on_ns | at most 5 ns | 7.62 (missed) | 7.50 (missed) | 1000 (missed, VGS below 0.6 V) | extracted th_core, vb_generator and clock_generator |
| startup_spread: startup_us, 2 samples | 0.6 us to 1.75 us, ss_cold | | 1.400 to 1.400 | | extracted th_core, vb_generator and clock_generator in the whole circuit |
| startup_vb: vb_v, 2 samples | 0.65 V to 1.03 V, ss_cold | | 0.834 to 0.834 | | extracted th_core, vb_generator and clock_generator in the whole circuit |
| startup_refreshes: refreshes, 2 samples | at least 10, ss_cold | | 20 | | extracted th_core, vb_generator and clock_generator in the whole circuit |
| clock_nonoverlap: nonoverlap_ns, p1 and p1e against p2 | at least 0.5 ns | 4.78 | 8.03 | 3.25 | extracted clock_generator |
| clock_p1e_lead_min, clock_p1e_lead_max | 0.3 ns to 1 ns | 0.49 to 0.57 | 0.71 to 0.89 | 0.37 to 0.41 | extracted clock_generator |
| clock_refresh_margin: ref_margin_ns | at least 1 ns | 8.19 | 14.31 | 5.43 | extracted clock_generator |
| clock_refresh_handover: refresh_handover_ns | at least 0.2 ns | 0.42 | 0.72 | 0.29 | extracted clock_generator |
| sampling_shift: shift_ps | at most 5 ps | 0.83 | 0.99 | 0.60 | extracted clock_generator, schematic sampling network |
| clock_supply_spur: spur_dbfs, 50 mVpp on vddclk | at most -72 dBFS, ss_cold | | -80.8 | | extracted th_core, vb_generator and clock_generator |
| vb_supply_slope: dvb_dvdd_pct, worst of 0, 10, 40 uA | at most 2 % | 0.21 | 0.32 | 0.20 | schematic generator |
| vb_ripple: vb_ripple_mvpp | at most 2 mV | 1.26 | 1.33 | 1.25 | extracted th_core, vb_generator and clock_generator |
| circuit_stress, circuit_stress_ff_hot: stress_v of the P half, whole circuit | at most 1.32 V | 1.289 | 1.282 | 1.384 (missed) | schematic switches, extracted vb_generator and clock_generator |
| circuit_idle_current: idle_na, whole circuit | at most 1 nA | 0.0153 | 0.00007 | 0.899 | schematic switches, extracted vb_generator and clock_generator |
| switch_stress, switch_stress_ff_hot: stress_v | at most 1.32 V | 1.255 | 1.298 | 1.359 (missed) | schematic |
| switch_idle_current: idle_na | at most 1 nA | 0.0106 | 0.00001 | 0.771 | schematic |
| conventional_ron_match: ron_ratio | 0.9 to 1.1, tt | 1.084 | | | schematic |

Every figure in these tables comes from one run of `.ci/run` on a clean clone of commit 23ee815, which ran `signoff run` on signoff/clock_generator.toml, signoff/cutwell.toml (tt: 1.2 V, 27 C; ss_cold: ss, 1.08 V, -40 C, wcs passives; ff_hot: ff, 1.32 V, 85 C, bcs passives), signoff/th_core.toml and signoff/vb_generator.toml. cutwell.toml ended SIGNOFF OPEN with every failed item on the pending list, and the other three SIGNOFF PASS. signoff's values.csv labels the cutwell rows "schematic" whenever any cell of a bench is a schematic, so the view column above names the extracted cells. The pedestal rows are the sigma of 30 fixed-seed mismatch samples. The stress rows at tt and ss_cold gate CI. The three rows that are missed (switch_turn_on and the two stress rows at ff_hot) stand as out of reach, each with three recorded attempts (doc/attempts/). The sequencer's rows run once, on the RTL and on the routed block. Against the run of 5c96b39, before the clock generator was drawn, the generator is drawn and its sampling edge runs from vloc: the supply current rose from 101.6 uA to 111.5 uA, most of it the generator's (iddclk_ua 74.9 uA at tt in the clocks bench), SFDR at tt fell from 96.1 dBc to 93.7 dBc and rose at ss_cold and ff_hot, and circuit_stress at ff_hot fell from 1.403 V to 1.384 V, which is still missed. Against the clean-clone runs of aa17abb and fabfc6f, whose layout had vloc's two capacitors on separate bottom plates, SFDR rose by 0.2 dB at tt and 1.2 dB at ss_cold, inside the simulator's error there (SFDR against the simulator's floor), and every other figure in these tables moved by at most two in its last printed digit.

The drawn core measures 198.0 um by 104.4 um (20671 um2, th_core.area_um2), and the extraction adds 928.9 fF of wiring capacitance (th_core.wiring_fF), both from the run above. The drawn VB generator measures 205.4 um by 174.4 um (35822 um2), most of it the 30 pF of VB decoupling and the 7 pF lag capacitor, and its extraction adds 652.8 fF (vb_generator.wiring_fF), 234.7 fF of it between the lag capacitor's bottom plate and the vdd shield under it. Its mirrors (the nb and pb mirrors, and M2 against the compensation diode Mw) are interdigitated with dummies at their ends, and M1 sits in an n-well of its own on VB. The lag capacitor's bottom plate (w) must follow vdd, so it lies over a vdd shield, Metal4 under its lower 40 um and Metal2 under the rest, with a vdd strip on Metal5 between it and the decoupling plates, and M2's gate (loop_in) runs on the top track beside loop_out, away from vref. The shield's share on Metal4 sets w's capacitance to vdd, which rejects ripple and costs phase margin, and doc/failures.rst gives the three layouts that were tried.

The drawn clock generator (layout/clock_generator.py) measures 139.7 um by 102.8 um (14365 um2, clock_generator.area_um2), and its extraction adds 568.1 fF of wiring capacitance (clock_generator.wiring_fF) on 232 transistors, the schematic's 208 with their fingers apart. Its gates stand in two rows between vddclk and vss rails, the timing row (clock and run buffers, the ramp drivers, the toggle flip-flop and the delay taps over their capacitors) and the driver row, with p1e's four stages at the driver row's left end in an n-well of their own on vloc. The fourteen rsil segments of vloc's filter and the four segments of the two ramps lie side by side in one bank of equal 40.7 um segments, the two ramp capacitors are equal squares side by side, each delay tap's two capacitors sit in the slot under it, and vloc's two 3.75 pF MIMs fill the left edge on one Metal5 bottom plate. Every port leaves on Metal4 at the top edge, which faces the core.

The generators' own rows read as follows in the run above, where signoff/vb_generator.toml and signoff/clock_generator.toml ended SIGNOFF PASS. The schematic column is the stability bench of signoff/cutwell.toml at tt and 40 uA in the same run, which makes the same measurement on the VB generator's schematic.

| row (signoff/vb_generator.toml) | limit | tt | ss_cold | ff_hot | schematic, tt |
|---|---|---|---|---|---|
| loop_margin: phase_margin_deg at 40 uA | at least 55 deg | 62.9 | 65.5 | 60.2 | 70.2 |
| psr37: psr37_db at 40 uA | at most -35.9 dB | -37.0 | -36.1 | -37.2 | -37.4 |

![Layout of th_core](doc/plots/th_core_layout.png)

![Layout of vb_generator](doc/plots/vb_generator_layout.png)

![Layout of clock_generator](doc/plots/clock_generator_layout.png)

### Comparison with the conventional switch

The conventional switch's own ripple spur is -79.0 dBFS at tt, -71.8 dBFS at ss_cold and -84.5 dBFS at ff_hot, and its VGS in track is 1.15 V at tt against Cutwell's 0.72 V (switch bench of the run above). Its phase drivers, hold-off NOR and pull-down cascode run on vddclk, as Cutwell's do, so the two circuits differ only in where the boost capacitor recharges from. Before that change the conventional switch's logic ran on vdd, and the margin read 35.5 dB, 41.9 dB and 29.8 dB at tt, ss_cold and ff_hot (clean-clone run of 0a7e62d, schematic core). With the logic on vddclk it read 37.1 dB, 43.3 dB and 31.3 dB on the schematic core, and 35.1 dB, 41.5 dB and 29.0 dB on the extracted core in the clean-clone run of 999b522 (35.2 dB, 41.4 dB and 29.0 dB in the run above, with the VB and clock generators' extractions).

### SFDR against the simulator's floor

The sfdr bench prints floor_dbc, the largest bin of the record that is no harmonic of the input up to the 9th. At ss_cold the worst spur is HD3 on bin 23, and the simulator's error at reltol = 1e-4 lies only about 10 dB below it, so the CI figure there is known to about ±2 dB. `make sfdr-reltol CORNER=ss_cold` reruns the bench with reltol cut tenfold and fails when sfdr_dbc moves by 0.5 dB or more. At commit b32cc35 it read 86.64 dBc at 1e-4 and 88.35 dBc at 1e-5, with the floor down from -95.7 dBc to -108.2 dBc, and a further run at 1e-6 read 88.03 dBc. It therefore fails there, as a record of that error rather than of the circuit. The fall from 89.0 dBc in the clean-clone run of 999b522 to 86.6 dBc in later runs is this error. The circuit of f8eb79e reads 86.97 dBc at 1e-5 and 87.27 dBc at 1e-6, so the real HD3 at ss_cold improved by about 1 dB since, through the wider hold-off NOR NMOS (+0.7 dB at 1e-5) and C_X (+0.55 dB), while the VB generator's extraction cost 0.13 dB. The clearance to the 66 dBc row is over 20 dB either way.

### Sampling edge and the clock supply

The sampling instant is where Mb turns off, and vddclk moved it in two ways: through the timing of p1e's fall, which came after about 0.9 ns (tt) to 1.5 ns (ss_cold) of gates and an RC ramp on vddclk, and through p1e's high level, which sets Mb's on-resistance in track, since the held charge lags the input by (C_H + C_L) R_Mb. With 50 mVpp of square ripple on vddclk at 37.19 MHz that moved the instant by 31.4 ps, 75.0 ps and 14.9 ps at tt, ss_cold and ff_hot, and put a spur of -59.2 dBFS, -51.5 dBFS and -65.6 dBFS at the hold node (doc/attempts/sampling_shift_1.rst and clock_supply_spur_1.rst).

clk now ends the track by the shortest path. p1e is a NAND of clk and tap5 followed by a three-stage taper, with clk on the NMOS next to the NAND's output, and tap5 only releases p1e for the next track after p2 has fallen. These four stages, including the PMOS that holds p1e high in track, run on vloc, a local supply filtered from vddclk by fourteen rsil segments in series (about 8 kohm) and two 3.75 pF MIMs, and their PMOS sit in an n-well of their own on vloc. The row vloc_rejection of signoff/clock_generator.toml holds vloc at least 21 dB under vddclk at 37.19 MHz on the extracted generator. p1 and the use phases fall on an rsil and MIM ramp that starts from clk as p1e does, so the p1e lead is that ramp and its two gates. The non-overlap and the refresh timing come from the delay line as before, and the clocks bench now also measures p1e's rise against p2's fall in clock_nonoverlap.

The 6.9 ps that -72 dBFS allows at bin 29 (a shift of ±Δ on a full-scale sine at f_in gives sidebands of at most 2 (2π f_in) Δ/π of full scale) was split three ways:

| part | share | how it is held |
|---|---|---|
| clk's switching point | about 0.2 ps | the NAND that reads clk runs on vloc, whose ripple of about ±2.5 mV moves its threshold by about half that, against clk's 200 ps edge of 1.08 V at ss_cold |
| p1e's edge | the rest | the path from clk to p1e is four stages, all on vloc |
| Mb's on-resistance | at most 1.5 ps | p1e's level ripple of about 4.4 mVpp at ss_cold, from vloc |

The last two have opposite signs: a higher vloc makes the edge earlier and lowers Mb's resistance, so that the held charge lags the input less. The sampling_shift bench places two copies of the clock generator, one with 50 mVpp of square ripple (1 ns edges) on its vddclk on bin 119 and one on a quiet vddclk, with clk and run from shared sources through separate 50 ohm resistors. Each copy drives a sampling network whose input plates follow the same full-scale sine through 100 ohm, about the 50 ohm source and Ms. The sine runs at fs/2 with a zero crossing at every sampling instant, where it slews 28 mV/ns. The bench reads, at 16 instants from 250 ns on, the difference of the two copies' outputs over the quiet output's slope in the nanosecond after the instant, which counts the edge and Mb's on-resistance together, and prints the largest (shift_ps), the shift of p1e's fall (edge_shift_ps), what the edge does not explain (resistance_shift_ps) and p1e's level ripple a nanosecond before its fall (p1e_ripple_mvpp). On the drawn generator it read, in the run above:

| corner | shift_ps | edge_shift_ps | resistance_shift_ps | p1e_ripple_mvpp |
|---|---|---|---|---|
| tt | 0.83 | 1.37 | 0.63 | 4.9 |
| ss_cold | 0.99 | 3.50 | 2.79 | 4.8 |
| ff_hot | 0.60 | 0.76 | 0.33 | 5.5 |

At ss_cold the on-resistance part is above its share, because p1e's level carries 4.8 mVpp, and it cancels most of the edge's part. The row sampling_shift holds the effective shift to 5 ps at every corner.

The clock_supply bench is the supply ripple testbench (benches/supply_ripple.sp) with 50 mVpp on vddclk and a quiet vdd, so that a Cutwell copy on the rippled vddclk sits beside one on a quiet vddclk, with the ripple bench's spur code and floor check. A run costs 30 to 55 core-minutes (42.4 in the run above), so CI runs it at ss_cold alone, where `make clock-supply`, which runs it at the three corners, finds the spur highest: -93.1 dBFS, -80.8 dBFS and -95.2 dBFS at tt, ss_cold and ff_hot at commit 273e717 (doc/attempts/clock_supply_spur_2.rst). CI read -80.8 dBFS at ss_cold in the run above, with the floor at -99.7 dBFS.
### Pedestal on the schematic and on the drawn core

The specification sets the pedestal row on schematic transistors, and it is judged there. The pedestal bench places both bootstrap_switch halves and the sampling network from their schematics, joined as th_core joins them, with its phases from bench sources through real impedances and edges and no start-up. VB comes from the VB generator's extraction, settled in the operating point, and is common to both halves, so a mismatch inside the generator moves both halves' gate drive alike and, to first order, adds no differential offset of its own. The pedestal_core bench runs the same stimulus on the extracted th_core, for the row pedestal_sigma_extracted at tt.

The two views differ because of how the kit's MOS model draws mismatch. It scales its threshold and mobility draws with the device's area, but draws the length and width offsets (2 nm and 4 nm, one sigma) once per instance whatever its width, so a multi-finger schematic device takes one offset on all its fingers, while the extraction splits it into single fingers that average theirs. `make pedestal-offsets` runs both benches at tt with 30 samples, with the kit's mismatch and with those two offsets set to zero by a later .param (config/pedestal_offsets.toml), which ngspice takes in place of the kit's. Its run at commit 3eaf435 read:

| core | kit's mismatch, sigma in mV | without the length and width offsets, sigma in mV |
|---|---|---|
| schematic (pedestal bench) | 0.161 | 0.0173 |
| extracted (pedestal_core bench) | 0.0513 | 0.0280 |

The offsets therefore set nearly all of the schematic's sigma. The whole-circuit deck is kept as `make pedestal-whole` (config/pedestal_whole.toml, outside CI). The runs recorded in this README at commit 9e731f5 read a sigma of 30 samples at tt of 0.1723 mV from it against 0.1602 mV from the core-level bench on the schematic core, a ratio of 0.93, inside the 95 % band for two 30-sample sigmas (0.69 to 1.45).

### Turn-on of the switch

The vgs bench also times the switch's turn-on in every measured track: from use's rise until VGS comes within 5 mV of its value 0.5 ns before use falls and stays there (turn_on_ns). A track whose VGS never gets there, or ends below 0.6 V, reads 1000 ns, so that a switch that never turns on fails. turn_on_band_ns is the same time without the 0.6 V floor.

At ss_cold the switch used to take 11.46 ns, because the hold-off NOR read the local boosted node through a clip that stops a threshold below vddclk and released the bottom plate late. Its NMOS on that input is now 2 um, which also took the VGS spread at ss_cold from 38.8 mV to 18.4 mV. The row (switch_turn_on, at most 5 ns) is still missed at every corner: 7.62 ns at tt, 7.50 ns at ss_cold, and 1000 ns at ff_hot, where VGS ends near 0.6 V, on some tracks below the 0.6 V floor, and reaches its band after 8.06 ns (run above). What is left is the use switch XMU charging the gate node with a time constant near 1 ns, and XMU's width at its 0.5 um length is held by the 1 nA idle-current row at ff_hot. doc/attempts/ holds the three attempts, and the row stands as out of reach.

The VGS spread at ff_hot read 25.3 mV against the design's 25 mV aim, 23.0 mV of it from the input level. The boosted node shares charge with about 90 fF of capacitance that does not follow the input, against C_X, which the MIM's bcs corner makes 0.9 times its typical value at ff_hot. Each C_X is now 38.1 um by 36.5 um (2.09 pF) in place of 36.5 um square, and the spread read 20.5 mV, 17.7 mV and 24.4 mV at tt, ss_cold and ff_hot in the clean-clone run of 5c96b39 (doc/attempts/vgs_spread_1.rst), and 20.7 mV, 17.8 mV and 24.5 mV in the run above, with the drawn clock generator. `make vgs-nodes CORNER=ff_hot` prints what C_X gives up in each track.

### Start-up under mismatch

A mismatch sample of the sfdr deck at ss_cold stopped with 'timestep too small' at 0.84 ns of its supply ramp. The cause was the deck: vddclk rose from 0 V to its full value in 2 ns, and one solver step carried it 0.2 V through the logic's threshold. Every deck that holds vdd at its DC value now ramps vddclk over 30 ns. `make start-mismatch` reruns that case (the sfdr deck at ss_cold with its first two fixed-seed samples and the nominal): before the change sample 2 stopped at 0.839 ns, and after it all three runs passed (86.25 dBc nominal, 89.34 dBc and 89.58 dBc for the samples, 33.3 core-minutes, at commit ad94ac2). Its run at commit 4d20717, the first with the VB generator's extraction, passed again (86.78 dBc nominal, 86.50 dBc and 87.15 dBc for the two samples, 37.0 core-minutes).

The startup bench starts the whole circuit from zero supplies, with the bias ramped with vdd, vb_en and run raised together at 250 ns from sources, and a zero differential input, over 2.2 us. It prints startup_us as the function bench defines it, VB at the last refresh end (vb_v) and the refresh count of the less active network (refreshes), so that a sample that never starts fails plainly. CI runs two fixed-seed samples at ss_cold, the corner that starts slowest, because the bench's budget of CI time holds no more, and the function bench holds the nominal start-up at every corner. The band of startup_spread runs from half the fastest nominal start-up (a VB that never moved reads too fast) to the nominal at ss_cold plus five refreshes (1.75 us).

### Model

The real-number model (model/cutwell_th.sv, described in doc/model.rst) runs in Icarus. Its input-side plates follow the input through (R_s + Ron) C_H with Ron = 1/(beta (VGS - V_th(vin))), its gate drive is VGS = a_0 + a_in vin + v_r(k), and its held sample takes a pedestal p_0 + p_1 vin and, when noise is on, seeded Gaussian kT/C terms. v_r(k) is the ripple that the serving network's boost capacitor holds, read from a block run's gate drive, rippled copy less quiet copy. Every parameter is measured by short block runs (model/*.sp) at the corner in hand on the netlists that the transistor benches simulate, with the core extracted, and nothing is typed in or shared between benches.

The ripple bench is a command bench (scripts/ripple_bench.py). It runs the transistor deck benches/ripple.sp with the same figures as before, then the model's block runs and the model with noise off on the same stimulus and bin plan, and prints model_spur_dbfs and model_error_db, the magnitude of the difference between the model's spur and the transistors'. The model read -114.8 dBFS, -114.1 dBFS and -114.3 dBFS at tt, ss_cold and ff_hot in the run above.

The model bench prints sndr_db over 2048 samples at tt with kT/C noise on. The noise is estimated from .noise across the hold capacitors in track and of the held output in hold, because ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is an estimate and is labelled so wherever it appears. It read 67.2 dB (estimate) in the run above.

`make model-speed` times the model against the sfdr deck on the same 64-sample record at tt, as a benchmark and not a timed test. Its one run, at commit 516c4f3, read 435 s of CPU for the sfdr bench (signoff and the figure script included) against 0.22 s for the model, 1968 times faster.

### Start-up sequencer

cutwell_seq is described in doc/sequencer.rst. The logic bench (scripts/logic_bench.py) runs its self-checking testbench, around a reference model in the bench, and its reset test in Icarus, which fails on any unknown output after reset, and prints the sum of their failures. The flow bench (flow/run_flow.py) takes it through the kit's stock OpenROAD-flow-scripts at the slow and fast corners with a 5 % derate, then the kit's KLayout DRC deck, and prints the worst setup and hold slack and the count of violations from the flow's own reports. The global density and coverage rules flagged on the 95 um block are listed and not counted, because they apply to a filled chip. The flow's own LVS is not run, because `make lvs` fails as installed.

The function bench runs cutwell_seq through ngspice's d_cosim (Icarus), with one input vector and one output vector, and bridges with 200 ps edges into cutwell's vb_en and run through 50 ohm. Both supplies ramp from zero, reset is released at 100 ns and en rises at 110 ns, so the whole circuit and its logic start up together at every corner. The 32 held samples that the bench fits are the first 32 after ready rises. ngspice lowers trtol to 1 in any deck that holds an XSPICE device, which doubled that bench's timepoints, so the deck sets xtrtol = 7, the default of every other bench.

### Probes and the drawn core

signoff renames a probe only on an instance of the drawn cell placed in the deck itself, and device probes do not survive extraction. th_core therefore brings out both switch gates (gate_p and gate_n), which the vgs bench and the model's block runs read. The stress and idle-current figures of the whole circuit moved from the function bench to the stress bench, which places the blocks of cutwell one by one from their schematics, so that every device of the P half stays reachable. Its rows are circuit_stress and circuit_idle_current, which replace function_stress and function_idle_current.

### Rule checks of the project's own

The specification asks for a script of the project's own for LU.b and for the space beside wide lines. The kit's deck implements LU.b as N+ active that does not touch the tie region grown by 20 um, so an N+ bar with one end 18 um and the other 25 um from the only tie passes there. scripts/lub_check.py measures the rule as stated: N+ active outside an n-well, less the substrate ties grown by 20 um, must be empty. It is tested on planted shapes (tests/test_lub.py) and `make lub` runs it on the three drawn blocks in CI, where it found 53 N+ areas and 13 ties on th_core, 10 N+ areas and 6 ties on vb_generator and 84 N+ areas and 14 ties on clock_generator, and passed.

The kit's deck runs the wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f and TM2.bR) in signoff's DRC, with width taken by opening and run by projection as the specification states them. These lines of the DRC log of th_core (build/signoff/th_core/drc/back.log, from the run above) show that they ran:

```
2026-12-26 13:01:32 +0000: Memory Usage (405924K) : Executing rule M1.e
2026-12-26 13:01:32 +0000: Memory Usage (406052K) : Executing rule M1.f
2026-12-26 13:01:32 +0000: Memory Usage (406180K) : Executing rule M2.e
2026-12-26 13:01:32 +0000: Memory Usage (406180K) : Executing rule M2.f
2026-12-26 13:01:32 +0000: Memory Usage (406180K) : Executing rule M3.e
2026-12-26 13:01:32 +0000: Memory Usage (406180K) : Executing rule M3.f
2026-12-26 13:01:32 +0000: Memory Usage (406180K) : Executing rule M4.e
2026-12-26 13:01:32 +0000: Memory Usage (406180K) : Executing rule M4.f
2026-12-26 13:01:32 +0000: Memory Usage (406180K) : Executing rule M5.e
2026-12-26 13:01:32 +0000: Memory Usage (406180K) : Executing rule M5.f
2026-12-26 13:01:32 +0000: Memory Usage (406180K) : Executing rule TM2.bR
```

The deck's separation check keeps KLayout's default shielding, which can let two wide lines that face each other pass. It passed the clock generator of commit 5d53be8, whose vloc capacitors had Metal5 bottom plates 0.4 um apart over 51.2 um against the 0.6 um of M5.f (doc/failures.rst), while the same check with shielding off (KLayout's transparent option) reports that pair. Run with shielding off for every wide-line rule, once and outside CI, it found nothing on the three drawn blocks of commit 42533f2. No script of the project's own measures these rules, so CI does not catch such a gap.

The kit's antenna rules are not part of signoff's DRC, so `make antenna` (scripts/antenna_check.py) runs the kit's antenna deck (rule_decks/antenna.drc, on one thread) on th_core, vb_generator and clock_generator in CI and fails on any violation or on a report that is missing, garbled or unfinished (tests/test_antenna.py). Its first run on th_core found 72 Ant.b errors on 18 small gates of use_a, use_b, refb_a, refb_b and pd, with ratios from 223 to 294 against 200, because the long Metal4 phase straps met those gates at Metal4. Each strap now reaches its gates through a Metal5 jumper, and the run in CI found 0 violations on all three blocks.

The deck's density rules apply to a filled chip and were not judged. One run of them on th_core found Activ at 1.4 %, Metal1 at 1.7 % and TopMetal2 at 0 %, far below their minimum densities, as expected of a block without fill.

## CPU time

The specification aims CI at 30 minutes on its 8 cores, and its hard limit is 120 minutes. `.ci/run` prints its wall and CPU time at the end, and `python3 scripts/bench_times.py build/signoff/*/spec` tables each bench's run time, summed over its runs (each run is one ngspice thread, or one OpenROAD thread, so its time is its CPU time), with the transient's accepted and rejected timepoints, Newton iterations and CPU seconds for the decks that print them through ngspice's rusage (function, sfdr, ripple and vgs). The run times are read from each run folder's first and last files, so they include any wait for a free core.

The budget for this state of the design was the CPU time of the clean-clone run of 00a2d11, 260.5 core-minutes (40 min 38 s of wall time), with the clock generator drawn and the rows sampling_shift and clock_supply_spur added, so that what they cost would be paid for by cost that buys no accuracy. It is missed. Two clean-clone runs of the same benches, aa17abb and fabfc6f, gave the same figures (their values.csv are equal), and a third, of 23ee815, whose clock generator has vloc's two capacitors on one bottom plate, gave the figures of the Results. `.ci/run` printed these times:

| run | wall time | CPU, core-minutes | bound from CPU over 8 cores | what else ran |
|---|---|---|---|---|
| aa17abb | 75 min 28 s | 344.2 | 43.0 min | two runs of the sfdr deck beside its last bench |
| fabfc6f | 68 min 35 s | 292.2 | 36.5 min | one run of the sfdr deck over its first 17 minutes |
| 23ee815, the run that the Results give | 64 min 44 s | 279.2 | 34.9 min | nothing but short commands |

The wall time is over the aim of 30 minutes every way. In the first two runs the clock_supply run started 24 to 28 minutes into CI, after the benches of the rows listed before its own, and ended CI alone.

| configuration | bench | runs | minutes, run of aa17abb | run of fabfc6f | run of 23ee815 | accepted timepoints | rejected | iterations | transient CPU s, aa17abb | fabfc6f | 23ee815 | minutes, run of e653c10 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| clock_generator | generator | 3 | 2.1 | 2.2 | 2.0 |  |  |  |  |  |  |  |
| clock_generator | vloc | 3 | 1.2 | 1.4 | 1.2 |  |  |  |  |  |  |  |
| cutwell | function | 3 | 46.2 | 40.4 | 36.2 | 157707 | 69605 | 845221 | 2750 | 2409 | 2162 | 32.8 |
| cutwell | sfdr | 3 | 44.1 | 38.1 | 34.0 | 144932 | 64314 | 777434 | 2605 | 2263 | 2019 | 31.1 |
| cutwell | ripple (transistor deck, block runs and model) | 3 | 92.3 | 79.3 | 71.9 | 159801 | 64784 | 827046 | 4968 | 4310 | 3870 | 71.6 |
| cutwell | model | 1 | 1.3 | 1.2 | 1.1 |  |  |  |  |  |  | 1.1 |
| cutwell | vgs | 3 | 30.1 | 25.4 | 23.5 | 99942 | 44079 | 535173 | 1778 | 1499 | 1386 | 21.4 |
| cutwell | pedestal (schematic core) | 90 | 12.3 | 10.7 | 10.4 |  |  |  |  |  |  | 11.6 |
| cutwell | pedestal_core (extracted core, tt) | 30 | 5.8 | 5.1 | 5.0 |  |  |  |  |  |  | 5.1 |
| cutwell | stress | 3 | 20.2 | 16.6 | 16.1 |  |  |  |  |  |  | 15.2 |
| cutwell | startup (two samples at ss_cold) | 2 | 16.1 | 13.6 | 13.4 |  |  |  |  |  |  | 12.1 |
| cutwell | clocks | 3 | 3.6 | 3.3 | 3.1 |  |  |  |  |  |  | 2.4 |
| cutwell | sampling_shift | 3 | 16.2 | 14.8 | 13.8 |  |  |  |  |  |  | new |
| cutwell | clock_supply (ss_cold) | 1 | 47.6 | 43.9 | 42.4 |  |  |  |  |  |  | new |
| cutwell | stability | 9 | 0.1 | 0.1 | 0.1 |  |  |  |  |  |  | 0.1 |
| cutwell | switch | 3 | 0.4 | 0.4 | 0.4 |  |  |  |  |  |  | 0.4 |
| cutwell | logic | 1 | 0.0 | 0.0 | 0.0 |  |  |  |  |  |  | 0.0 |
| cutwell | flow | 1 | 1.4 | 1.3 | 1.3 |  |  |  |  |  |  | 1.3 |
| th_core | core | 3 | 1.0 | 1.1 | 1.1 |  |  |  |  |  |  | 1.1 |
| vb_generator | loop | 3 | 0.1 | 0.1 | 0.1 |  |  |  |  |  |  | 0.1 |
|  | all benches |  | 342.2 | 298.8 | 277.1 |  |  |  |  |  |  | 207.3 |

The counts are summed over the three corners and are the same in the runs of aa17abb and fabfc6f. The run of 23ee815 differed from them by less than 0.5 % in each count. The run of e653c10 is the last one that the README tabled before, with the VB generator drawn and the clock generator a schematic; the run of 00a2d11 that set the budget gave no table here.

Where the time went, against the run of 00a2d11:
- The new rows: clock_supply (one run at ss_cold) took 47.6, 43.9 and 42.4 core-minutes in the three runs, sampling_shift (two generators, three corners) 16.2, 14.8 and 13.8, and the clock generator's own configuration 3.3, 3.6 and 3.2, about 59 to 67 core-minutes in all.
- Every whole-circuit bench simulates the clock generator's extraction, 232 transistors (its schematic's 208, with their fingers apart) and 1068 wiring capacitors. A run of the sfdr deck at tt with the generator's schematic in its place, beside the run of fabfc6f, took 663.6 s of transient CPU for 250929 Newton iterations, against 722.3 s and 258200 for the deck with the extraction in that run, so the extraction costs about 9 % of each whole-circuit deck, about 20 core-minutes over function, sfdr, ripple, vgs, stress and startup.
- The machine: the same deck and work took 836.1 s in the run of aa17abb and 722.3 s in the run of fabfc6f, and the whole of CI 344.2 and 292.2 core-minutes. The run of 23ee815 took 653.8 s on that deck, with 48369 accepted timepoints against 48381, and 279.2 core-minutes in all. The counts of the function, sfdr, ripple and vgs decks at tt against the design of 00a2d11, measured at feaade6 with at most three runs at a time, show that the work per deck did not grow:

| deck at tt | design of 00a2d11: accepted, rejected, iterations | transient CPU s | run of aa17abb: accepted, rejected, iterations | transient CPU s, aa17abb | fabfc6f |
|---|---|---|---|---|---|
| function | 53016, 24002, 292222 | 568 | 52640, 23196, 281000 | 876 | 774 |
| sfdr | 48877, 22150, 268932 | 527 | 48381, 21316, 258200 | 836 | 722 |
| ripple (transistor deck) | 54190, 21767, 284033 | 1063 | 53508, 21526, 275973 | 1678 | 1449 |
| vgs | 33605, 15111, 185266 | 404 | 33301, 14566, 177468 | 587 | 482 |

What was measured for a cut, each change alone, on the design of 00a2d11 at tt (commit feaade6) unless named:
- The timepoints come from the clock edges: 95 % of the accepted points lie within 12 ns after an edge of clk, and the largest step sets about 4 % of the steps, so a longer largest step saves little. A largest step of 1 ns in the ripple deck and a looser truncation tolerance (trtol of 10 and 14) saved time but moved figures by more than a cut may (0.5 dB for a spur or SFDR, the last printed digit elsewhere), and were not taken.
- The bench's edges are not sharper than the figures need: 1 ns edges on clk in place of 200 ps took 1.7 % more iterations.
- itl4, maxord, chgtol, abstol and vntol changed the time by nothing measurable.
- The clock_supply deck with a largest step of 0.5 ns in place of 0.2 ns moved its spur by under 0.05 dB and saved no time (commit 25d3d6b), so it keeps 0.2 ns.
- The matrix solver: ngspice here uses Sparse 1.3 unless told otherwise. With `.options klu`, the sfdr deck of aa17abb at tt took 696 s of transient CPU against 757 s, 8 % less, and read sfdr_dbc 93.40 dBc against 93.52 dBc (two runs at once, on an otherwise idle machine). It was not taken: the model bench's .noise fails under KLU, and the comparison of every figure that a solver change feeds at the three corners was not run. Even taken on every transistor deck it would save about 20 core-minutes.
- Trapezoidal integration took 29 % fewer timepoints on the sfdr deck of 1dad03b at tt, but raised the largest bin that is no harmonic from -103.7 dBc to -99.3 dBc and the A/B image bin from -121.1 dBc to -104.3 dBc, so it would buy time with the accuracy that the spectral rows rely on.

No cost that buys no accuracy was found that would pay for the drawn generator and the two rows. What would close the budget is coverage: the clock_supply run, the sampling_shift runs, the corners or samples of other benches, or the generator's extraction in the whole-circuit benches, and this state keeps all of them. What gave way in earlier runs stands: the start-up samples run at ss_cold alone and two of them, the extracted core's pedestal row runs at tt alone, and the long records stay make targets.

## Set-up

Two commands do all the set-up and checking on a machine with the tools below:

```
make sim     # the function bench at tt, printing its figures
make test    # the script tests, the lock, the layout, LU.b, the antenna rules, then signoff run on every configuration in signoff/
```

`make BENCH CORNER=ss_cold` runs one bench at one corner (BENCH is one of function, sfdr, ripple, vgs, pedestal, pedestal_core, stability, clocks, sampling_shift, switch, stress, model and startup), and `make logic` and `make flow` run the sequencer's benches. `make layout` draws the core, the VB generator and the clock generator into build/gds/th_core.gds, build/gds/vb_generator.gds and build/gds/clock_generator.gds, `make lub` measures LU.b on all three, and `make antenna` runs the kit's antenna rules on all three. `.ci/run` installs what the tests use, runs `make test`, tables the bench times and prints signoff/pending.

These targets run longer records outside CI, and their results are recorded:
- `make ripple-reltol` reruns the ripple deck with reltol cut tenfold and fails when the spur moves by 0.5 dB or more. Its run at tt on commit 42874ad, with the schematic core and steps of at most 0.2 ns, read -114.51 dBFS at reltol = 1e-4 and -114.50 dBFS at 1e-5, a move of 0.010 dB. Its run at tt on commit d633c91, with the extracted core, steps of at most 0.5 ns and the ripple command bench, read -114.09 dBFS and -114.10 dBFS, a move of 0.010 dB, in 49 CPU minutes. model_error_db read 0.55 dB and 0.19 dB in the same two runs, since the model's block runs take the tighter reltol too.
- `make sfdr-reltol CORNER=ss_cold` reruns the sfdr bench with reltol cut tenfold (results above).
- `make clock-supply` runs the clock_supply bench at the three corners (results above).
- `make pedestal-whole` runs the whole-circuit pedestal bench at tt (results above).
- `make pedestal-offsets` runs the pedestal benches on the schematic and on the extracted core at tt, with and without the kit's MOS length and width offsets (results above).
- `make start-mismatch` reruns the sfdr deck at ss_cold with the fixed-seed mismatch sample whose start once failed (results above).
- `make crossings` runs the shortest benches of every block at four crossing corners (doc/crossings.rst, with its results).
- `make model-speed` times the model against the transistors (results above).
- `make vgs-nodes CORNER=ff_hot` reruns the vgs deck with the P half's plates saved and prints the charge that C_X gives up in each track (results above).
- `make supply-ripple` measures the ripple that vdd and vddclk may carry at the three corners, in eighteen runs, with every drawn block extracted (results in doc/datasheet.md).
- `make plots` redraws doc/plots from the tt runs of `signoff sim`, or from RUN, the spec folder of a whole run, and `make datasheet` writes the datasheet's tables from doc/datasheet_figures.csv, which `python3 scripts/datasheet_tables.py collect` fills from a run's folders.

The project needs ngspice 45 with the kit's OSDI models and XSPICE's d_cosim, the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog (iverilog, vvp and the ivlng library that d_cosim loads), OpenROAD-flow-scripts in $FLOW_HOME with the ihp-sg13g2 platform, Yosys, KLayout with its Python module (klayout.db, in $PYTHON_EXE or installed by `.ci/run`), Python 3 with NumPy, pytest and matplotlib, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

The plots in doc/plots/ are drawn by `python3 scripts/plots.py --run SPEC --model SPEC/ripple/tt/model.txt`, where SPEC is build/signoff/cutwell/spec of the run above and model.txt is the model's record that its ripple run wrote, and by `python3 scripts/layout_plot.py --cell th_core`, `--cell vb_generator` and `--cell clock_generator` from the GDS that `make layout` writes. The supply ripple plot comes from `make supply-ripple` (doc/datasheet.md). `make plots RUN=SPEC` draws all of them.

![Ripple products](doc/plots/ripple_tt.png)

![Model against transistors](doc/plots/model_ripple_tt.png)

## Layout of the repository

| folder | content |
|---|---|
| circuits/ | one block a file: bootstrap_switch, vb_generator, clock_generator, sampling_network, conventional_switch, and the levels th_core and cutwell |
| layout/ | th_core.py, which places the kit's PCells one at a time and draws every wire, bootstrap_switch.py, the switch half that it places twice, vb_generator.py, the VB generator, and clock_generator.py, the clock generator |
| rtl/, tb/, flow/ | the sequencer cutwell_seq, its testbenches and d_cosim wrapper, and its OpenROAD flow script with its configuration and constraints |
| model/ | the real-number model, its testbench and the decks of its block runs |
| benches/ | ngspice decks, one a bench; switch.sp and stress.sp are generated by scripts/switch_bench.py (`make generated`) |
| scripts/ | the measurement code (package cutwell: spectra, spurs, sine fit, held samples, settling, turn-on, the model's runner), the figure and command scripts that the benches call, the LU.b and antenna scripts, the datasheet's table generator and the plot scripts |
| tests/ | script tests (pytest), their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | cutwell.toml, th_core.toml, vb_generator.toml, clock_generator.toml, the locked limits cutwell.limits.toml, and the open items in pending |
| config/ | configurations that CI does not run: the crossing corners, the whole-circuit pedestal, the pedestal without the kit's length and width offsets, and the supply ripple |
| doc/ | datasheet.md and its figures, model.rst, sequencer.rst, design_review.rst, failures.rst, crossings.rst, the records of the attempts at rows out of reach (attempts/) and the plots |

## Benches

| bench | what it does | figures |
|---|---|---|
| function | supplies and bias ramp from zero, cutwell_seq in d_cosim raises vb_en and run, a full-scale 1.875 MHz sine, the 32 held samples after ready fitted with gain, offset and phase free | error_pct, gain, startup_us |
| sfdr | a full-scale sine on bin 29 of 64 (9.06 MHz), 64 held samples | sfdr_dbc, floor_dbc, worst_bin, image_dbc (the bin of fs/2 - fin), supply_ua |
| ripple (command) | Cutwell and the conventional switch from one clock generator, each with a copy on a quiet vdd, 100 mVpp square ripple with 1 ns edges on bin 119 (37.19 MHz); then the model's block runs and the model on the same stimulus | spur_dbfs, floor_dbfs, quiet_dbfs, conv_spur_dbfs, margin_db, vb_ripple_mvpp, model_spur_dbfs, model_error_db |
| model (command) | the model's block runs and .noise runs at tt, then the model with noise over 2048 samples | sndr_db (estimate) |
| vgs | input stepped over its range at five pairs of vdd and vddclk (both at 1.20 V, both at 1.08 V, both at 1.32 V, and each at 1.08 V with the other at 1.32 V), VGS of both Ms in mid-track from the gate_p and gate_n ports, and the turn-on of every measured track | spread_mv, input_term_mv, supply_term_mv (vdd), vddclk_term_mv, spread_a_mv, spread_b_mv, turn_on_ns, turn_on_band_ns |
| pedestal | both bootstrap_switch halves and the sampling network from their schematics, joined as th_core joins them, from bench phases, VB from its generator settled in the operating point, zero differential input, then a 20 mV step for the gain | offset_mv (input-referred), gain |
| pedestal_core | the same stimulus on the extracted th_core | offset_mv, gain |
| stability | the VB generator's schematic (through the listed wrapper vb_generator_schematic) with the refresh load, Tian's probe between its ports loop_out and loop_in | phase_margin_deg, vb_v, dvb_dvdd_pct, psr37_db, psr111_db, psr185_db, idd_ua |
| loop (signoff/vb_generator.toml) | the extracted VB generator alone, the stability bench's loop measurement and its vdd drive at 40 uA | phase_margin_deg, psr37_db, psr111_db, psr185_db |
| clocks | the clock generator with its loads | nonoverlap_ns (p1 and p1e against p2), p1e_nonoverlap_ns, p1e_lead_min_ns, p1e_lead_max_ns, ref_margin_ns, refresh_handover_ns (one network's refresh end to the other's start), iddclk_ua and the other margins |
| sampling_shift | two clock generators, one with 50 mVpp of square ripple on its vddclk on bin 119, each driving a sampling network through 100 ohm from a full-scale sine at fs/2 that crosses zero at every sampling instant, 16 instants | shift_ps, edge_shift_ps, resistance_shift_ps, p1e_ripple_mvpp |
| clock_supply | benches/supply_ripple.sp with 50 mVpp of square ripple on vddclk on bin 119 and a quiet vdd: Cutwell on the rippled vddclk beside a copy on a quiet one, 64 held samples | spur_dbfs, floor_dbfs, quiet_dbfs, vb_ripple_mvpp |
| switch | one bootstrap_switch and one conventional_switch from bench phases and a 0.78 V VB | ron_ohm, ron_conv_ohm, ron_ratio, stress_v, stress_bulk_v, idle_na |
| stress | the blocks of cutwell placed one by one, the switches from their schematics and the drawn VB generator and clock generator from their extractions, supplies ramped from zero, run high, a full-scale 3.75 MHz sine over 2.07 us, the idle current averaged over its last two periods | stress_v and stress_bulk_v of the P half over start-up and run, idle_na, idle_peak_na |
| startup | the whole circuit from zero supplies, the bias ramped with vdd, vb_en and run raised together at 250 ns from sources, a zero differential input, 2.2 us | startup_us, vb_v, refreshes |
| logic (command, once) | the sequencer's self-checking testbench and reset test in Icarus | failures |
| flow (command, once) | cutwell_seq through the stock OpenROAD flow and the kit's DRC deck | setup_slack_ns, hold_slack_ns, violations |
| core (signoff/th_core.toml) | the extracted th_core alone from bench phases and a 0.78 V VB, a 20 mV step held by each network | gain, gain_a, gain_b, offset_mv |
| generator (signoff/clock_generator.toml) | the extracted clock generator alone, p1e, p2 and p2b loaded by the sampling network's switch transistors and the switch phases by capacitors | nonoverlap_ns |
| vloc (signoff/clock_generator.toml) | the extracted clock generator alone, vddclk ramped from zero with clk and run, then a 10 mVpp sine on vddclk at 37.19 MHz, vloc's peak-to-peak over vddclk's from 700 ns to 900 ns | rejection_db |

The ripple spur is read from the difference of each circuit and its quiet copy, which share every timestep. The difference holds what the ripple added and cancels what both copies share, which is mostly the sampling-instant error of the shared clock edges (quiet_dbfs, near -98 dBFS on every bin). floor_dbfs is the largest bin of the same difference where no ripple product lands, and the bench fails when it is not 10 dB below spur_dbfs. The spectrum script refuses a bin plan in which a ripple product lands on DC, fs/2, fs/2 - fin, fin or its neighbours, or a harmonic of the input up to the 7th. The ripple deck takes steps of up to 0.5 ns, which moved no figure at tt against 0.2 ns (doc/failures.rst).

stress_v counts every pair of terminals of the switch half's devices, drain, gate, source and n-well. Pairs with the substrate of an NMOS (junctions and inverted channels, like Ms's gate to bulk) are printed apart as stress_bulk_v, about 1.43 V. In the stress bench, idle_na is the largest mean current of either idle network's gate-side use switch over the other network's track phases after start-up, and idle_peak_na is its largest value, which includes the switching edges.

The planted faults are applied by signoff to a copy, and each is caught by a row that passes without it:

| fault | slip | caught by |
|---|---|---|
| vb_lag_capacitor | a slip in the VB generator's compensation | vb_phase_margin |
| vb_well_on_vdd | the VB generator's sense device M1 with its n-well on vdd instead of VB, which also moves the model's spur from -114.6 dBFS to -100.8 dBFS at tt (doc/failures.rst) | vb_supply_slope |
| ready_one_cycle_early | ready raised 47 cycles after vb_en instead of 48 | sequencer_bench |
| open_drain_riser (signoff/th_core.toml) | a riser missing from the N half's drain wire of the drawn core | LVS of th_core |
| nb_mirror_order (signoff/vb_generator.toml) | one finger of the VB generator's nb mirror drawn as the wrong device (Mnp in place of Mn) | LVS of vb_generator |
| master_pass_phases (signoff/clock_generator.toml) | the flip-flop's master input pass gate drawn with its two clock phases swapped | LVS of clock_generator |

## Unmet and skipped

signoff/pending lists every unmet row with its best figure and every part not built yet. In short:
- switch_turn_on misses at every corner (7.62 ns at tt, 7.50 ns at ss_cold, and 1000 ns at ff_hot, where VGS ends below the row's 0.6 V floor on some tracks and reaches its band after 8.06 ns). Three attempts are recorded in doc/attempts/, and the row stands as out of reach, because the use switch's width is held by the idle-current row at ff_hot.
- switch_stress_ff_hot misses at ff_hot (1.359 V against 1.32 V), and also missed at the crossing corners ss_cold_high (1.380 V) and ff_wcs (1.360 V) in doc/crossings.rst. switch_stress holds tt and ss_cold.
- circuit_stress_ff_hot misses at ff_hot (1.384 V, and 1.403 V before the clock generator was drawn). circuit_stress holds tt and ss_cold. What is left at ff_hot comes from dips below vss of nodes inside the drawn core, against a vddclk that is itself 1.32 V there. Both ff_hot rows stand as out of reach with their three attempts in doc/attempts/.
- vddclk holds the ripple spur limit with 200 mVpp of square ripple near 37 MHz at tt and ff_hot but only 100 mVpp at ss_cold, against at least 400 mVpp on vdd at every corner (`make supply-ripple` at commit 25d3d6b, doc/datasheet.md). At ss_cold the spur grows faster than the ripple, through a path other than the sampling instant that the runs did not isolate.
- CI took 279.2 to 344.2 core-minutes and 64 min 44 s to 75 min 28 s of wall time in three clean-clone runs, against a budget of 260 core-minutes and the specification's aim of 30 minutes; no cost that buys no accuracy was found to pay for the drawn clock generator and its two rows (CPU time, above).
- The deck's density rules were not judged on the drawn blocks, because they apply to a filled chip, and the flow's own LVS was not run on cutwell_seq.
- No script of the project's own measures the wide-line spacing rules, which the specification asks for, and the kit's deck in signoff's DRC can pass two wide lines that face each other (Rule checks of the project's own).
