# Cutwell datasheet

Cutwell is a differential bootstrapped track-and-hold on IHP SG13G2 for a 20 MS/s monitor ADC. It samples a 0.9 Vppd input near Nyquist with at least 66 dBc SFDR while its 1.2 V supply carries digital ripple. Each input switch is boosted by one of two 2.1 pF boost capacitors that take turns. While one sits across the switch's gate and source, the other is recharged to VB, which a flipped-voltage-follower generator makes from a reference and not from the supply. Ripple on vdd therefore reaches the gate drive only through the generator's rejection.

The sampling is bottom-plate. The falling edge of p1e opens the output-side switches and is the sampling instant. In hold the two input-side plates are shorted, so the next stage sees outp - outn = -g (inp - inn) with g of about 0.65 for a load of 0.5 pF on each output. Full scale is 0.9 Vppd at the input, so dBc and dBFS are the same number for a full-scale input. You read the outputs at the end of the hold phase.

## Block diagram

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

   en, reset_n, clk --[ cutwell_seq ]-- vb_en, run (to cutwell), ready (to the ADC)
```

th_core holds both switch halves and the sampling network and is drawn. The VB generator is drawn as well, and the figures below simulate its extraction wherever it is placed, except the VB generator's phase margin and DC slope, which are set on its schematic. The clock generator is drawn too, and every figure that places it simulates its extraction. Its sampling edge, p1e's fall, follows clk through four gates that run on vloc, a local supply filtered from vddclk inside the generator, so that ripple on vddclk barely moves the sampling instant. cutwell_seq is a small synthesised block that starts the IP.

## Pins

The ports of cutwell:

| pin | direction | range | description |
|---|---|---|---|
| inp, inn | input | common mode 0.50 V, 0.9 Vppd full scale (0.275 V to 0.725 V each) | differential input, from a 100 ohm differential source |
| outp, outn | output | vcm +/- 0.15 V in hold | held output, each loaded by the next stage's 0.5 pF |
| vcm | input | 0.30 V | bottom-plate reference, from a source of about 50 ohm |
| vref | input | 0.27 V | reference of the VB generator, through 1 kohm, draws no DC current |
| ibias | input | 5 uA | bias current sunk into the IP |
| clk | input | 20 MHz, 50 % duty, vddclk levels, edges of 200 ps | sample clock, high is track; its falling edge ends the track |
| run | input | vddclk levels | low resets the toggle flip-flop and holds the switches in hold |
| vb_en | input | vddclk levels | high turns the VB generator on |
| vdd | supply | 1.08 V to 1.32 V | switch supply, feeds only the VB generator |
| vddclk | supply | 1.08 V to 1.32 V | quiet clock supply of the clock generator and the boost-network logic |
| vss | ground | | |

The ports of the start-up sequencer cutwell_seq:

| pin | direction | description |
|---|---|---|
| clk | input | the same 20 MHz clock as cutwell's clk |
| reset_n | input | reset, active low |
| en | input | high starts the IP, low stops it |
| vb_en | output | to cutwell's vb_en |
| run | output | to cutwell's run |
| ready | output | high once the held samples are valid |

## Starting and stopping

You start the IP by raising en. cutwell_seq then raises vb_en and run together, so that both boost networks load VB from the moment it starts to rise, and raises ready 48 clk cycles later (2.4 us at 20 MHz). That delay is longer than the start-up time at every corner (see the tables below), so every sample that follows ready is valid. When en falls, cutwell_seq drops vb_en, run and ready at once. If you drive vb_en and run without the sequencer, raise them together. A late run joins an unrefreshed 2.1 pF boost capacitor in each half to VB at the first toggle, VB dips by about 0.13 V, and the start-up time in the tables no longer applies, because it is measured with run high from the start.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| vdd | 1.08 | 1.20 | 1.32 | V |
| vddclk | 1.08 | 1.20 | 1.32 | V |
| clk rise and fall time, 0 % to 100 % | | 0.2 | | ns |
| junction temperature | -40 | 27 | 85 | C |
| sample rate (clk) | | 20 | | MHz |
| input common mode | | 0.50 | | V |
| input swing | | | 0.9 | Vppd |
| source impedance, differential | | 100 | | ohm |
| vcm | | 0.30 | | V |
| vref, through 1 kohm | | 0.27 | | V |
| ibias | | 5 | | uA |
| load on each output | | 0.5 | | pF |

The ripple that each supply may carry is measured with square ripple at 37.19 MHz (bin 119 of a 64-point record at 20 MS/s) and a full-scale input on bin 29 at each corner, with clk's edges of 200 ps. The table gives the largest measured amplitude at which the largest ripple product at the hold node stays within the specification's ripple spur limit. Amplitudes between the measured points are not covered. clk's switching point sits on the filtered supply, so with slower clk edges vddclk's ripple moves the sampling instant more, in proportion to the edge time, by an estimated 0.2 ps for each 200 ps of edge at 50 mVpp (half of vloc's ripple of about ±2.5 mV over clk's slope).

<!-- table ripple_tolerance: generated by scripts/datasheet_tables.py from doc/datasheet_figures.csv -->
| supply | corner | largest ripple measured that holds the limit | limit | view | run |
|---|---|---|---|---|---|
| vdd | tt | 400 mVpp | <= -72 dBFS | extracted clock_generator, th_core and vb_generator | supply ripple 25d3d6b |
| vdd | ss_cold | 400 mVpp | <= -72 dBFS | extracted clock_generator, th_core and vb_generator | supply ripple 25d3d6b |
| vdd | ff_hot | 400 mVpp | <= -72 dBFS | extracted clock_generator, th_core and vb_generator | supply ripple 25d3d6b |
| vddclk | tt | 200 mVpp | <= -72 dBFS | extracted clock_generator, th_core and vb_generator | supply ripple 25d3d6b |
| vddclk | ss_cold | 100 mVpp | <= -72 dBFS | extracted clock_generator, th_core and vb_generator | supply ripple 25d3d6b |
| vddclk | ff_hot | 200 mVpp | <= -72 dBFS | extracted clock_generator, th_core and vb_generator | supply ripple 25d3d6b |
<!-- end of table ripple_tolerance -->

## Electrical characteristics

The figures come from the three corners of the specification:

| corner | MOS | vdd and vddclk | temperature | passives |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| ss_cold | ss | 1.08 V | -40 C | wcs |
| ff_hot | ff | 1.32 V | 85 C | bcs |

Min and max are taken over the three corners, and typ is the tt figure. A row judged over several loads or samples gives its worst value at each corner. A row set at tt alone shows only typ, and a row set at one other corner shows its figure as both min and max. The view "extracted clock_generator, th_core and vb_generator" means the three drawn blocks as extracted from their layouts (capacitance only), with the phase wires between them as estimated loads, "extracted vb_generator" on a pedestal row means the core's blocks as schematics with the extracted VB generator, and "extracted" on a row of one drawn block means that block alone as extracted. "schematic" means schematics with the kit's junction areas and estimated wire loads. The view "model" means the real-number model with its parameters from block runs at the same corner, and "RTL" and "routed" mean the sequencer's source and its routed block. The run "CI 23ee815" is the clean-clone run of the project's CI at commit 23ee815, which ran every bench at every corner through `signoff run`. Rows that the run did not produce keep the figure of the run that they name.

Signal path:

<!-- table signal: generated by scripts/datasheet_tables.py from doc/datasheet_figures.csv -->
| parameter | condition | limit | min | typ (tt) | max | unit | status | view | run |
|---|---|---|---|---|---|---|---|---|---|
| Gain, (outp - outn) / (inp - inn) | full-scale 1.875 MHz sine | >= 0.6 | 0.648 | 0.650 | 0.652 |  | met | extracted clock_generator, th_core and vb_generator | CI 23ee815 |
| Largest held-sample error, input-referred | 32 samples, gain, offset and phase fitted | <= 0.5 | 0.00042 | 0.00042 | 0.0025 | % FS | met | extracted clock_generator, th_core and vb_generator | CI 23ee815 |
| SFDR | 0.9 Vppd at 9.06 MHz (bin 29 of 64) | >= 66 | 86.1 | 93.7 | 93.7 | dBc | met | extracted clock_generator, th_core and vb_generator | CI 23ee815 |
| SFDR, stretch | as above | >= 70, tt |  | 93.7 |  | dBc | stretch, met | extracted clock_generator, th_core and vb_generator | CI 23ee815 |
| Largest bin that is no harmonic | as above, harmonics up to the 9th |  | -109.1 | -107.8 | -99.9 | dBc | for comparison | extracted clock_generator, th_core and vb_generator | CI 23ee815 |
| Supply current, vdd and vddclk | 20 MS/s, full-scale input | <= 250, tt |  | 111.5 |  | uA | met | extracted clock_generator, th_core and vb_generator | CI 23ee815 |
| Pedestal offset, sigma, input-referred | 30 fixed-seed mismatch samples, before trim | <= 1 | 0.1067 | 0.1607 | 0.2295 | mV | met | extracted vb_generator | CI 23ee815 |
| Pedestal offset, sigma, drawn core | as above | <= 1, tt |  | 0.0526 |  | mV | met | extracted th_core and vb_generator | CI 23ee815 |
| Gain of th_core alone | 20 mV step, bench phases, VB at 0.78 V | >= 0.6 | 0.648 | 0.650 | 0.651 |  | met | extracted | CI 23ee815 |
| Start-up time | supplies at 90 % to VB settled within 1 mV | <= 2 | 1.19 | 1.29 | 1.40 | us | met | extracted clock_generator, th_core and vb_generator | CI 23ee815 |
| Start-up time under mismatch | 2 fixed-seed samples, run with vb_en | 0.6 to 1.75, ss_cold | 1.40 |  | 1.40 | us | met | extracted clock_generator, th_core and vb_generator | CI 23ee815 |
| VB after start-up under mismatch | as above | 0.65 to 1.03, ss_cold | 0.834 |  | 0.834 | V | met | extracted clock_generator, th_core and vb_generator | CI 23ee815 |
<!-- end of table signal -->

Supply ripple, 100 mVpp square ripple on vdd with 1 ns edges, beside a conventional bootstrapped switch of the same on-resistance and hold capacitance whose boost capacitor is recharged from vdd:

<!-- table ripple: generated by scripts/datasheet_tables.py from doc/datasheet_figures.csv -->
| parameter | condition | limit | min | typ (tt) | max | unit | status | view | run |
|---|---|---|---|---|---|---|---|---|---|
| Ripple spur at the hold node | 100 mVpp square ripple on vdd at 37.19 MHz | <= -72 | -114.1 | -114.1 | -113.2 | dBFS | met | extracted clock_generator, th_core and vb_generator | CI 23ee815 |
| Ripple spur of the conventional switch | as above |  | -84.5 | -79.0 | -71.8 | dBFS | for comparison | extracted clock_generator, th_core and vb_generator | CI 23ee815 |
| Ripple margin over the conventional switch | as above | >= 10 | 29.0 | 35.2 | 41.4 | dB | met | extracted clock_generator, th_core and vb_generator | CI 23ee815 |
| VB ripple | as above | <= 2 | 1.25 | 1.26 | 1.33 | mV | met | extracted clock_generator, th_core and vb_generator | CI 23ee815 |
| Ripple spur from the model | as above, noise off |  | -114.8 | -114.8 | -114.1 | dBFS | for comparison | model against extracted clock_generator, th_core and vb_generator | CI 23ee815 |
| Model's ripple spur against the transistors' | as above | <= 3 | 0.68 | 0.68 | 0.88 | dB | met | model against extracted clock_generator, th_core and vb_generator | CI 23ee815 |
<!-- end of table ripple -->

Gate drive and VB:

<!-- table gate: generated by scripts/datasheet_tables.py from doc/datasheet_figures.csv -->
| parameter | condition | limit | min | typ (tt) | max | unit | status | view | run |
|---|---|---|---|---|---|---|---|---|---|
| Switch VGS spread in track | input and both supplies over their ranges | <= 40 | 17.8 | 20.7 | 24.5 | mV | met | extracted clock_generator, th_core and vb_generator | CI 23ee815 |
| VGS spread, input term | 0.275 V to 0.725 V at fixed supplies |  | 16.9 | 17.8 | 22.0 | mV | for comparison | extracted clock_generator, th_core and vb_generator | CI 23ee815 |
| VGS spread, vdd term | 1.08 V to 1.32 V |  | 0.8 | 0.8 | 0.83 | mV | for comparison | extracted clock_generator, th_core and vb_generator | CI 23ee815 |
| VGS spread, vddclk term | 1.08 V to 1.32 V |  | 2.5 | 2.6 | 3.0 | mV | for comparison | extracted clock_generator, th_core and vb_generator | CI 23ee815 |
| Switch turn-on | use's rise to VGS within 5 mV of its end-of-track value, at least 0.6 V | <= 5 | 7.50 | 7.62 | 1000.00 | ns | missed at tt, ss_cold, ff_hot | extracted clock_generator, th_core and vb_generator | CI 23ee815 |
| Switch turn-on into its band | as above, whatever VGS ends at |  | 7.50 | 7.62 | 8.06 | ns | for comparison | extracted clock_generator, th_core and vb_generator | CI 23ee815 |
| VB generator phase margin | worst of 0, 10 and 40 uA load | >= 55 | 68.7 | 70.2 | 71.6 | deg | met | schematic | CI 23ee815 |
| dVB/dvdd at DC | vdd 1.0 V to 1.4 V, worst load | <= 2 | 0.20 | 0.21 | 0.32 | % | met | schematic | CI 23ee815 |
| Phase margin of the drawn VB generator | 40 uA load | >= 55 | 60.2 | 62.9 | 65.5 | deg | met | extracted | CI 23ee815 |
| VB over vdd at 37 MHz, drawn VB generator | 40 uA load, lumped refresh load | <= -35.9 | -37.2 | -37.0 | -36.1 | dB | met | extracted | CI 23ee815 |
<!-- end of table gate -->

Clock phases:

<!-- table clock: generated by scripts/datasheet_tables.py from doc/datasheet_figures.csv -->
| parameter | condition | limit | min | typ (tt) | max | unit | status | view | run |
|---|---|---|---|---|---|---|---|---|---|
| Non-overlap of p1 and p1e against p2 | smallest of the three gaps | >= 0.5 | 3.25 | 4.78 | 8.03 | ns | met | extracted clock_generator | CI 23ee815 |
| Non-overlap of p1e's rise against p2's fall |  |  | 3.35 | 4.81 | 8.07 | ns | for comparison | extracted clock_generator | CI 23ee815 |
| Non-overlap, drawn generator alone | phases loaded by their gates | >= 0.5 | 3.25 | 4.78 | 8.03 | ns | met | extracted | CI 23ee815 |
| p1e lead over p1, shortest |  | >= 0.3 | 0.37 | 0.49 | 0.71 | ns | met | extracted clock_generator | CI 23ee815 |
| p1e lead over p1, longest |  | <= 1 | 0.41 | 0.57 | 0.89 | ns | met | extracted clock_generator | CI 23ee815 |
| Refresh to use margin | least gap between a network's refresh and use edges | >= 1 | 5.43 | 8.19 | 14.31 | ns | met | extracted clock_generator | CI 23ee815 |
| Refresh handover | least gap from one network's refresh end to the other's start | >= 0.2 | 0.29 | 0.42 | 0.72 | ns | met | extracted clock_generator | CI 23ee815 |
| Sampling instant shift | 50 mVpp square ripple on vddclk at 37.19 MHz, 16 samples | <= 5 | 0.60 | 0.83 | 0.99 | ps | met | extracted clock_generator | CI 23ee815 |
| Shift of p1e's fall | as above |  | 0.76 | 1.37 | 3.50 | ps | for comparison | extracted clock_generator | CI 23ee815 |
| Shift from Mb's on-resistance | as above |  | 0.33 | 0.63 | 2.79 | ps | for comparison | extracted clock_generator | CI 23ee815 |
| p1e's level ripple | as above |  | 4.81 | 4.90 | 5.48 | mV | for comparison | extracted clock_generator | CI 23ee815 |
| Ripple spur from vddclk at the hold node | as above, whole circuit, 64 samples | <= -72, ss_cold | -80.8 |  | -80.8 | dBFS | met | extracted clock_generator, th_core and vb_generator | CI 23ee815 |
| vloc over vddclk | 37.19 MHz, drawn generator alone | <= -21 | -22.9 | -22.9 | -22.2 | dB | met | extracted | CI 23ee815 |
<!-- end of table clock -->

Device stress and leakage in the boost networks (Ms's gate to bulk and NMOS junctions to the substrate aside):

<!-- table stress: generated by scripts/datasheet_tables.py from doc/datasheet_figures.csv -->
| parameter | condition | limit | min | typ (tt) | max | unit | status | view | run |
|---|---|---|---|---|---|---|---|---|---|
| Largest voltage across a boost-network device | whole circuit, start-up and run | <= 1.32 | 1.282 | 1.289 | 1.384 | V | missed at ff_hot | extracted clock_generator and vb_generator | CI 23ee815 |
| Largest voltage across a boost-network device | switch bench | <= 1.32 | 1.255 | 1.255 | 1.359 | V | missed at ff_hot | schematic | CI 23ee815 |
| Idle use switch current | whole circuit, mean over two input periods | <= 1 | 7.4e-05 | 0.0153 | 0.8985 | nA | met | extracted clock_generator and vb_generator | CI 23ee815 |
| Idle use switch current | switch bench, 0.725 V input | <= 1 | 1.1e-05 | 0.0106 | 0.7710 | nA | met | schematic | CI 23ee815 |
| On-resistance, conventional over Cutwell | 0.5 V input | 0.9 to 1.1, tt |  | 1.084 |  |  | met | schematic | CI 23ee815 |
<!-- end of table stress -->

Model:

<!-- table model: generated by scripts/datasheet_tables.py from doc/datasheet_figures.csv -->
| parameter | condition | limit | min | typ (tt) | max | unit | status | view | run |
|---|---|---|---|---|---|---|---|---|---|
| SNDR from the model, stretch | kT/C noise estimated from .noise | >= 64, tt |  | 67.2 |  | dB | stretch, met | model | CI 23ee815 |
<!-- end of table model -->

Start-up sequencer:

<!-- table logic: generated by scripts/datasheet_tables.py from doc/datasheet_figures.csv -->
| parameter | condition | limit | min | typ (tt) | max | unit | status | view | run |
|---|---|---|---|---|---|---|---|---|---|
| Sequencer testbench failures | self-checking testbench and Icarus reset test | <= 0, tt |  | 0 |  |  | met | RTL | CI 23ee815 |
| Setup slack of cutwell_seq | routed, slow corner, 5 % derate | >= 0, tt |  | 38.87 |  | ns | met | routed | CI 23ee815 |
| Hold slack of cutwell_seq | routed, fast corner, 5 % derate | >= 0, tt |  | 0.10 |  | ns | met | routed | CI 23ee815 |
| Routing and rule violations of cutwell_seq | routed | <= 0, tt |  | 0 |  |  | met | routed | CI 23ee815 |
<!-- end of table logic -->

### Noise

The noise figures are estimates, because ngspice has no periodic noise analysis and its devices are silent in transient. The model bench takes the kT/C noise from .noise of the extracted core held in track and in hold, integrated from 1 MHz to 10 GHz. In the run CI 999b522 at tt this read 60.2 uVrms across each hold capacitor in track and 74.8 uVrms at the output in hold, an input-referred estimate of 143.2 uVrms. The model adds it as seeded Gaussian samples and reads the SNDR in the table above over 2048 samples. The design's noise budget, by hand arithmetic, put the total at about 190 uVrms (sqrt(2kT/(g C_H)) of 113 uVrms for the sampling and about 155 uVrms for the hold short's kT/C), which would give an SNR of about 64.4 dB. The .noise estimate is lower than that budget, and neither figure is a measurement of a clocked circuit's noise.

## Supply ripple tolerance

The tolerance above comes from a testbench of Cutwell alone (benches/supply_ripple.sp). It places two copies of the whole circuit in one deck, one on rippled supplies and one on quiet supplies, with identical inputs and a clock from one source through separate 50 ohm resistors. The ripple is a square wave with 1 ns edges on bin 119, on either vdd or vddclk, with its peak-to-peak amplitude as a parameter. The spur is read by the ripple bench's own figure code from the difference of the two copies' held samples, and the run fails when the numerical floor of that difference is not 10 dB below the spur. CI does not run it. You run it with:

```
make supply-ripple
```

which draws the blocks and runs `signoff sim config/supply_ripple.toml supply_ripple --corner tt,ss_cold,ff_hot -j 6 --out build/supply_ripple`, six simulations at a time, with every drawn block extracted, and then `python3 scripts/supply_ripple.py`, which prints the largest amplitude on each supply that holds the limit at each corner and fails when any planned amplitude gave no figure.

<!-- table ripple_detail: generated by scripts/datasheet_tables.py from doc/datasheet_figures.csv -->
| supply | corner | ripple, mVpp | spur, dBFS | status | view | run |
|---|---|---|---|---|---|---|
| vdd | tt | 100 | -114.1 | met | extracted clock_generator, th_core and vb_generator | supply ripple 25d3d6b |
| vdd | tt | 200 | -108.1 | met | extracted clock_generator, th_core and vb_generator | supply ripple 25d3d6b |
| vdd | tt | 400 | -102.4 | met | extracted clock_generator, th_core and vb_generator | supply ripple 25d3d6b |
| vdd | ss_cold | 100 | -113.2 | met | extracted clock_generator, th_core and vb_generator | supply ripple 25d3d6b |
| vdd | ss_cold | 200 | -107.2 | met | extracted clock_generator, th_core and vb_generator | supply ripple 25d3d6b |
| vdd | ss_cold | 400 | -100.9 | met | extracted clock_generator, th_core and vb_generator | supply ripple 25d3d6b |
| vdd | ff_hot | 100 | -113.5 | met | extracted clock_generator, th_core and vb_generator | supply ripple 25d3d6b |
| vdd | ff_hot | 200 | -107.6 | met | extracted clock_generator, th_core and vb_generator | supply ripple 25d3d6b |
| vdd | ff_hot | 400 | -101.8 | met | extracted clock_generator, th_core and vb_generator | supply ripple 25d3d6b |
| vddclk | tt | 50 | -93.1 | met | extracted clock_generator, th_core and vb_generator | supply ripple 25d3d6b |
| vddclk | tt | 100 | -87.1 | met | extracted clock_generator, th_core and vb_generator | supply ripple 25d3d6b |
| vddclk | tt | 200 | -81.2 | met | extracted clock_generator, th_core and vb_generator | supply ripple 25d3d6b |
| vddclk | ss_cold | 50 | -80.8 | met | extracted clock_generator, th_core and vb_generator | supply ripple 25d3d6b |
| vddclk | ss_cold | 100 | -73.7 | met | extracted clock_generator, th_core and vb_generator | supply ripple 25d3d6b |
| vddclk | ss_cold | 200 | -63.5 | missed | extracted clock_generator, th_core and vb_generator | supply ripple 25d3d6b |
| vddclk | ff_hot | 50 | -95.2 | met | extracted clock_generator, th_core and vb_generator | supply ripple 25d3d6b |
| vddclk | ff_hot | 100 | -89.3 | met | extracted clock_generator, th_core and vb_generator | supply ripple 25d3d6b |
| vddclk | ff_hot | 200 | -83.8 | met | extracted clock_generator, th_core and vb_generator | supply ripple 25d3d6b |
<!-- end of table ripple_detail -->

The figures come from one run of that `signoff sim` command at commit 25d3d6b with four simulations at a time, whose eighteen simulations took 565 minutes of run time on a machine that ran other jobs beside them. Ripple on vdd is well tolerated at every corner. Its spur grows by 6 dB for each doubling of the amplitude and stays 29 dB inside the limit at 400 mVpp. vddclk holds the limit up to 200 mVpp at tt and ff_hot, and up to 100 mVpp at ss_cold, with 1.7 dB to spare there. The clock generator's sampling edge runs from a supply filtered inside the block, so at tt and ff_hot the vddclk spur grows by 6 dB for each doubling, and at ss_cold faster, by 7 dB and then 10 dB, from a path other than the sampling instant that the runs did not isolate. An earlier clock generator, whose sampling edge ran on vddclk, held the limit only up to 10 mVpp at tt (run of b436c8a). The refresh handover of the clock generator (commit 8855d50) and the joined bottom plate of vloc's capacitors (commit 42533f2) came after this run, and `make supply-ripple` was not rerun on them; CI's clock_supply bench, the 50 mVpp case on vddclk at ss_cold, read -80.8 dBFS in the run CI 23ee815, as here. Keep the ripple on vddclk under 100 mVpp near 37 MHz, or measure your own ripple with this testbench.

## Plots

The plots are drawn by `python3 scripts/plots.py --run SPEC --model SPEC/ripple/tt/model.txt` from the tt runs of the sfdr, ripple, vgs and function benches of the run CI 23ee815, where SPEC is that run's build/signoff/cutwell/spec. The model's record is the one that the same ripple run wrote. The supply ripple plot comes from the supply ripple run above, and the layout plots are drawn by scripts/layout_plot.py from the blocks that `make layout` draws.

![Held spectrum near Nyquist](plots/sfdr_tt.png)

![Ripple products of Cutwell and the conventional switch](plots/ripple_tt.png)

![Ripple products, model against transistors](plots/model_ripple_tt.png)

![Switch VGS over the input](plots/vgs_tt.png)

![VB at start-up](plots/startup_tt.png)

![Ripple spur against the ripple on each supply](plots/supply_ripple.png)

![Drawn core](plots/th_core_layout.png)

## Layout

th_core is drawn from the kit's device cells and is symmetric about the differential axis. It measures 198.0 um by 104.4 um (20 671 um2), and its extraction in the run CI 23ee815 held 928.9 fF of wiring capacitance. The VB generator measures 205.4 um by 174.4 um (35 822 um2), most of it VB's 30 pF of decoupling, and its extraction held 652.8 fF, 234.7 fF of it between the lag capacitor's bottom plate and the vdd shield under it, which keeps that plate following vdd. The clock generator measures 139.7 um by 102.8 um (14 365 um2), with vloc's 7.5 pF of MIM along its left edge and its ports at the edge that faces the core, and its extraction held 568.1 fF. The three blocks together take 70 858 um2; the top cell that joins them is not drawn yet, so the area of the whole IP is not known.

## Unmet, skipped and out of reach

These items were open at the run CI 23ee815. The project's pending list keeps each with its best figure.

- The switch's turn-on, from use's rise until VGS stays within 5 mV of its end-of-track value, takes 7.62 ns at tt and 7.50 ns at ss_cold against the project's 5 ns, and at ff_hot VGS ends near 0.6 V, on some tracks below the row's 0.6 V floor, and reaches its band after 8.06 ns. The use switch's width, which sets it, is held by its 1 nA idle leakage at ff_hot. Three recorded attempts did not meet it, and the row stands as out of reach.
- circuit_stress_ff_hot misses at ff_hot, where a boost-network device of the whole circuit sees 1.384 V against 1.32 V. switch_stress_ff_hot, the same figure in the switch's own testbench, misses there too (1.359 V), and so it did at two crossing corners, slow transistors at 1.32 V and -40 C (1.380 V) and fast transistors with wcs passives (1.360 V). Both hold at tt and ss_cold. Three recorded attempts on the switch and three on the whole circuit did not meet them at ff_hot, and both stand as out of reach. What is left comes from nodes inside the drawn core that dip below vss while the 1.32 V clock supply stands on the other terminal.
- The pedestal figure is judged on the schematic core, as the specification asks. The extracted core reads about a third of it, because the extraction averages the MOS model's per-instance length and width offsets over single fingers.
- The crossing corners (slow and cold at high supply, fast and hot at low supply, and the passives against the transistors) were run once outside CI and are not rows.
- The plots are drawn from tt runs.
- vddclk holds the ripple spur limit up to 200 mVpp of square ripple near 37 MHz at tt and ff_hot but only up to 100 mVpp at ss_cold, where the spur grows faster than the ripple through a path that the runs did not isolate (Supply ripple tolerance).
- The flow's own LVS of cutwell_seq is not run, because the flow's `make lvs` fails as installed, and the global density and coverage rules of the kit's DRC deck are listed but not counted on the small routed block. The DRC deck's antenna rules pass on the three drawn blocks, and its density rules, which apply to a filled chip, were not judged. The deck's wide-line spacing checks can pass two wide lines that face each other, and no check of the project's own measures those rules.
- The model leaves out the gate drive's memory of earlier tracks (a residual of up to 4.8 mV at tt). Moving a_0 by that much moves the modelled spur by 0.55 dB (doc/model.rst).
