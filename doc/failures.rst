Design failures
===============

Each note gives what was seen and in which run, the cause, and the fix with the run that showed it fixed.

VB generator
------------

Load on the compensation node
  With the replica diode tied to node Y through a PMOS resistor, dVB/dvdd read 10.4 % at tt with 40 uA of load and VB fell 43 mV under load (``signoff sim`` of the stability bench at tt). The DC loop gain was only 14 dB to 21 dB, so M2's output conductance at small V_SD was not suppressed. Y now reaches the diode through a capacitor, with no DC path, and the same run read 0.21 %.

Triode lag resistor
  A PMOS in triode as the lag resistor gave 28 degrees of phase margin at ss_cold with 40 uA of load and 56.7 degrees at ff_hot with none (stability bench at ss_cold and ff_hot). Its overdrive collapses at 1.08 V and -40 C, so the mid-band gain swung widely. The capacitor-coupled diode follows M2's current ratio instead, and the same runs read 68 to 79 degrees.

Start-up overshoot
  After a 200 ps supply step at ss_cold, VB peaked at 1.003 V with a 5 pF lag capacitor (a start-up deck of the VB generator alone at each corner). While VB is low the fold pulls Y down, M2 delivers about 450 uA, and Y recovers only at the 5 uA of its PMOS source. A clamp from a tenth-size copy of M1 now pulls VB down once it is about 30 mV high, and with 7 pF the same run peaks at 0.915 V.

Bootstrap switch
----------------

Port named gnd
  The bottom plates never grounded and from the third track on VGS read -0.3 V (switch bench at tt). ngspice joins a node named gnd to ground, so the network's ground-phase port was tied to 0 V. The port is now called ``ground``, and the same run reads 45 ohm with every track working.

Floating bottom plate dips below vss
  At the start of use the bottom plate fell to -0.43 V, putting 1.63 V across a start-up NMOS (switch bench at tt, stress_v 1.63 V). With about 20 fF to ground, the floating plate gives up the charge that the gate first takes. A small NMOS now holds the plate at vss until the local boosted node is up, and the same run reads stress_v of 1.27 V. A first try that lifted the plate from the input latched the use switch off at 0.725 V.

Overstress on the local-node PMOS
  Pulling the local boosted node to 0 V while the top plate was still boosted put 1.43 V across its PMOS (switch bench at tt). A PMOS cascode gated by the bottom plate now sits between them, and their n-wells moved from max(T, G) to T.

Idle use switch leakage
  The idle network's use switch leaked 4.4 nA at ff_hot with 2 um by 0.13 um (switch bench at ff_hot, idle_na). It is now 3 um by 0.5 um and reads 0.77 nA. A 2 um by 0.5 um switch lost the race against the local-node PMOS at the start of use and left the switch off at 0.725 V at tt.

Slow turn-on at ss_cold
  The vgs bench, once it timed the turn-on, read 11.46 ns at ss_cold from use's rise until VGS stays within 5 mV of its end-of-track value (``signoff sim signoff/cutwell.toml vgs --corner ss_cold``). A copy of the switch bench's deck at ss_cold that wrote the network's nodes showed the order. The local node l was up 2 ns after use rose, but its clipped copy ld stops a threshold below vddclk, about 0.55 V at -40 C, where the hold-off NOR's 0.5 um NMOS barely outdrives its PMOS stack. The NOR's output then fell over 7 ns, and XMGH held the bottom plate at vss all that time. The NMOS is now 2 um, and the same bench reads 7.50 ns at ss_cold, 7.54 ns at tt and 8.06 ns at ff_hot into the band. What is left is the use switch XMU charging the gate node, a time constant of about 1 ns, and XMU's width is held by the idle-current row at ff_hot. switch_turn_on stays open with three recorded attempts (doc/attempts).

Stress over start-up and run
  The stress bench, which places the blocks of cutwell in the deck as schematics, read stress_v of 1.404 V at ff_hot (``signoff sim signoff/cutwell.toml stress --corner ff_hot``). A run that wrote every node of the P half showed the pair and the instant. The largest is vddclk against the local boosted node l (XMLD1's gate to drain), 1.404 V at 1.727 us, in steady state at the end of a use phase near the top of the input range. When gnd_X rises, XMG pulls the bottom plate down by about 0.7 V in 0.1 ns, and the fall couples through XMI and XMLC onto l, which dips to -85 mV, and through XMGH onto the hold-off NOR's output, which dips to -70 mV. The next pairs are vddclk against the gate and against dn (XMD1), 1.381 V, because the turn-off charge of XMD2 kicks the gate to -35 mV to -60 mV while it floats between the fall of pd and the rise of use. Summed over the run, the pairs stay above 1.32 V for 0.2 us to 0.5 us, in short dips at every edge. The supply ramp sets none of them. circuit_stress stays open.

First attempt at the stress over the run
  A half-width NMOS dummy on dn, gated by the inverse of pd, took up XMD2's turn-off charge, and XMLD1 and XMLD2 were doubled to 4 um to hold l down. In the switch bench at ff_hot the gate's dip fell from -40 mV to -6 mV and l's from -34 mV to -24 mV. The stress bench at ff_hot, run on a copy of its deck with the changed schematic, read 1.387 V, now set by the hold-off NOR's output against vddclk. The change was not taken, because it missed the row and would have had to be drawn again.

Second attempt at the stress over the run
  The first attempt's changes were kept, the NOR's NMOS were widened from 0.5 um to 2 um, and XMG was cut from 10 um to 4 um to slow the bottom plate's fall. The switch bench at ff_hot read 1.341 V and the stress bench at ff_hot 1.360 V, now set by the NOR's output overshooting vddclk during start-up and by l against vddclk, still 40 mV below vss at each ground edge. The change was not taken, for the same reasons, and circuit_stress stays open at 1.404 V (ff_hot) with these two attempts recorded.

Third attempt at the stress over the run
  The third attempt left the drawn core alone and slowed two phase edges in the clock generator. The last stage of the gnd_a and gnd_b drivers got a 0.5 um PMOS in place of 8 um with two fingers, so XMG turns on gradually and the bottom plate falls more slowly. pd's stage before last got a 0.3 um PMOS in place of 2 um, and its last stage a 0.5 um NMOS in place of 4 um, so XMD2 turns off more slowly. Two first tries, with the gnd PMOS at 0.5 um and at 0.15 um, weakened only pd's last NMOS, to the same widths, and read 1.372 V and 1.368 V in copies of the stress deck at ff_hot. They kicked pd up to 1.361 V and 1.368 V as its input rose (1.346 V before), through the overlap of the 8 um PMOS, and the slower stage before it brought that peak down to 1.331 V.
  ``signoff sim signoff/cutwell.toml stress --corner ff_hot`` read stress_v of 1.371 V, against 1.404 V from the same command before the change. Copies of both decks that wrote every pair's voltage showed where the dips went:

  .. list-table::
     :header-rows: 1

     * - node of network A
       - lowest before
       - lowest with the change
     * - local boosted node l
       - -85 mV
       - -28 mV
     * - hold-off NOR's output
       - -70 mV
       - -35 mV
     * - switch gate
       - -61 mV
       - -51 mV

  The row is now set by the switch gate against vddclk (XMD1) at the start of a track. While the gate floats between the fall of pd and the rise of use, XMD2's turn-off still pulls it down by about 21 mV, the turn-off of the next network's XMG by 5 mV, and the fall of p at the rise of use by another 24 mV. The likely path for the last is the capacitance of XMU and XMPA between p and the gate. Next come the NOR's inner PMOS node, which the fast rise of useb at the end of use kicks to 1.387 V (1.368 V against the NOR's output), and useb itself, which the rise of use kicks to 1.366 V. Neither moved with the change. Weakening the use drivers' last stage to 1.5 um and 3 um as well, in another copy, brought those two pairs to 1.358 V, but left the gate at 1.371 V and kicked use itself to 1.355 V.
  At tt and ss_cold the stress bench read 1.280 V and 1.287 V, against 1.274 V and 1.287 V in the clean-clone run of 9eba285. The clocks bench met every row at tt, ss_cold and ff_hot with the figures of that run (refresh margin 5.13 ns, 9.70 ns and 3.22 ns), but at ff_hot the time from gnd's rise to pd's rise fell from 0.58 ns to 0.10 ns. The switch bench drives the phases from its own sources and read 1.360 V at ff_hot, as before.
  The change was not taken, because it misses the row at ff_hot. There vddclk is itself 1.32 V, so any node that rings below vss against a device gated from vddclk, or above vddclk against one held at vss, exceeds the bound, and the dips that remain come from XMD2 and XMU in the drawn core and from the NOR's stack. circuit_stress stays open at 1.404 V (ff_hot) with three attempts recorded, whose best reached 1.360 V.

Input term of the VGS spread at ff_hot
  The vgs bench read a spread of 25.32 mV at ff_hot against the 25 mV aim, 23.03 mV of it from the input level (``signoff sim signoff/cutwell.toml vgs --corner ff_hot``). A copy of its deck that writes the P half's plates and local nodes (``make vgs-nodes CORNER=ff_hot``) showed that C_X held the same voltage before every use and that the bottom plate followed the input to within 0.12 mV, while C_X gave up 77 mV at 0.275 V input and 100 mV at 0.725 V. The cause is charge drawn by about 90 fF from the boosted node to nets that do not follow the input: 24 fF of overlap and fringe from Ms's gate to its input side, 37 fF of extracted wiring, and the devices' junctions and overlaps. C_X is now 38.1 um by 36.5 um (2.09 pF), as wide as the network allows, and the same bench reads 24.38 mV at ff_hot, 20.54 mV at tt and 17.65 mV at ss_cold (doc/attempts/vgs_spread_1.rst).

Layout
------

Buried layer beside a well tap
  The first DRC run of the switch half (``signoff run`` of a scratch configuration with ``--only drc,lvs``) found four NBL.a errors. The kit's deck derives its own buried layer from NWell, shrunk by 1.5 um and grown by 0.5 um, and in the 3.6 um tall well of the row with XMU it left a sliver beside the ntap1's own buried layer. The taps now sit at mid-height in tall rows, and the next run found none.

Contacts past the ends of gate bars
  The same run found Cnt.g errors on Ms's gate bars, and the first run of the sampling network found eight more, because a 0.16 um contact is wider than a 0.13 um finger and the poly bar stopped at the outer gates. The bars and their Metal1 now run 0.1 um to 0.15 um past the outer fingers, and the next runs were clean.

Small pads and wide via arrays
  The same run found a Metal2 pad under the gate via below the 0.144 um2 minimum area (M2.d) and via arrays larger than 3 by 3 at the switch's in and a connections with too little space (V2.b1, V3.b1). The pad is now 0.4 um and the column pitch 0.48 um, and the next run was clean.

Overlapping via stacks
  The first DRC run of the sampling network found about 30 errors each of V2, V3 and V4 spacing and size, where two differently aligned via stacks on net an overlapped and merged into odd cut shapes. One stack now carries the net, with a plain Metal2 extension drawn on both sides to keep the mirror symmetry, and the next run was clean.

Antenna ratio on the gate-only phase straps
  ``make antenna`` on the core found 72 Ant.b errors on 18 gates of use_a, use_b, refb_a, refb_b and pd, with ratios from 223 to 294 against 200, because every long Metal4 strap met its small gates at Metal4. Each column now reaches its strap through a Metal4 pad of its own and a Metal5 jumper, so the strap joins the gate only at Metal5, and the next run found none.

MIM plate over the area limit
  The first DRC run of the VB generator (``signoff run signoff/vb_generator.toml --only drc,lvs``) flagged the two 100 um square decoupling plates against the kit's 5625 um2 limit of one MIM (MIM.g). Each is now two plates of 100 um by 50 um, in the schematic too, and the next run was clean of it. The stability rows at tt did not move (70.05 degrees and 0.214 %).

Buried layer at the VB generator's well ties
  The same run found NBL.a and NBL.b slivers at n-well ties placed at the edge of a well, where the tie's own buried layer stuck out of the one the deck derives from the well. Each well now extends 1.3 um past its ties, and the next run found none.

Dummies kept by LVS
  LVS of the VB generator counted one NMOS and three PMOS more than the schematic, because the dummies' gates sat on signal nets and so were not dropped as shorted devices. Each dummy's gate is now tied to its own rail, and LVS matches 31 devices and 8 ports.

Small spacings in the VB generator
  The first clean LVS run still found V1.c1 at vias on the ends of gate bars, Gat.b where M1's vref bar ran close to a dummy's gate, M2.b between two drain wires of net x, and M1.d on the gate bars of single-finger devices. The bars now run 0.16 um past their vias, M1's gate via sits mid-gate, the script's spacing check covers wires of the same net, and the single-finger bars are 0.36 um wide, and DRC was clean.

VB ripple of the drawn generator
  The clean-clone run of 3eaf435, the first whose benches simulated the VB generator's extraction, read VB's ripple at 2.43 mVpp, 2.46 mVpp and 2.57 mVpp at ss_cold, tt and ff_hot against the 2 mV vb_ripple row and about 1.1 mVpp on the schematic, and the model's ripple fit at ss_cold failed its 5 % residual. A copy of the stability deck that placed the drawn generator read psr37 at 40 uA of -30.0 dB against -37.4 dB on the schematic, and -38.3 dB with every extracted capacitance removed from its netlist. Moving the 46 fF between the lag capacitor's bottom plate (net w) and the substrate to vdd in that netlist gave -33.9 dB, and moving also loop_out's capacitance to vss and loop_in's to vref gave -36.3 dB, because w and M2's gate must follow vdd at 37 MHz. The layout now has a vdd shield under the lag capacitor and keeps loop_in away from vref (next note). With the generator's extraction back in every cutwell bench, ``signoff sim signoff/cutwell.toml ripple --corner tt,ss_cold,ff_hot`` at commit 8cc57b3 read VB's ripple at 1.22 mVpp, 1.29 mVpp and 1.21 mVpp, and the model's ripple fit held at every corner (model_error_db 0.60 dB, 0.52 dB and 0.78 dB).

Lag capacitor's bottom plate on the substrate
  With a vdd drive added to the loop bench, psr37 of the extracted generator at 40 uA read -30.0 dB, -29.9 dB and -29.8 dB at tt, ss_cold and ff_hot (the loop bench of 2f115ce on the layout of 0d2b713). The lag capacitor's bottom plate (w) had 45.7 fF to the substrate and its edge faced the decoupling plates (vss) across 1 um of Metal5, and loop_in ran beside vref for 52 um (7.7 fF), while w and loop_in must both follow vdd at 37 MHz. A vdd plate on Metal4 now lies under the bottom plate and 5 um past it on three sides, drawn as strips 0.6 um apart because the kit wants a slit in Metal4 wider than 30 um (Slt.c). The lag capacitor moved up 1.2 um to make room for a vdd strip on Metal5 toward the decoupling plates, and loop_in and loop_out took the top two tracks, with vref below pb and w. The signoff run of 2f115ce read psr37 at -38.0 dB, -36.9 dB and -38.3 dB, slightly better than the schematic, because the plate ties w to vdd with 337 fF. That capacitance also lowered loop_margin from 68.2, 69.8 and 66.2 degrees to 60.0, 63.0 and 56.9 degrees. A trial with the plate alone, 2 um past the bottom plate and with the old track order, read -35.4 dB at ss_cold, short of the row. The whole shield on Metal2 instead, about 85 fF from w, gave the margin back (67.2, 69.1 and 65.2 degrees) but read psr37 at -35.2 dB, -34.7 dB and -35.2 dB, short of the row again (a signoff run of signoff/vb_generator.toml on that layout). The shield is now Metal4 under the lower 40 um of the bottom plate and Metal2 under the rest, 234.7 fF from w to vdd, and the signoff run of e3663ab read loop_margin at 62.7, 65.4 and 60.0 degrees and psr37 at -37.0 dB, -36.1 dB and -37.2 dB.

Core bench without vdd
  ``signoff sim signoff/th_core.toml core --corner tt,ff_hot`` stopped with a sign-off error, because the core bench drives no vdd (th_core has no vdd pin) while the corners set it. The row core_gain now gives that reason, and the same command runs at both corners.

Clock generator
---------------

p1e lead spread by gate delays
  With one rsil and MIM ramp in series in the delay line, p1e led p1 by 0.56 ns at ff_hot and 1.12 ns at ss_cold, above the 1 ns bound (clocks bench at ss_cold and ff_hot). The gates around the ramp spread threefold over the corners. Two matched ramps now start from the same tap and differ only in their resistor, so their gate delays cancel, and the same runs read 0.44 ns to 0.72 ns.

Sampling edge on the clock supply
  The datasheet allowed vddclk 10 mVpp of square ripple near 37 MHz from one run at tt. With 50 mVpp on vddclk, the sampling_shift bench on the generator of 00a2d11 moved p1e's fall by 35.8 ps, 97.0 ps and 16.5 ps at tt, ss_cold and ff_hot (1.4, 3.9 and 0.7 ps per mV of ripple amplitude) and read effective shifts of 31.4 ps, 75.0 ps and 14.9 ps, and the clock_supply bench read -59.2 dBFS, -51.5 dBFS and -65.6 dBFS (doc/attempts, attempt 1 of each row). p1e fell after the clock input buffer, the track gate, a ramp driver, an rsil and MIM ramp and four more gates, all on vddclk, and p1e's high level, which sets Mb's on-resistance, was vddclk too. clk now ends the track through p1e's own NAND and taper, which run on vloc, a local supply filtered from vddclk by 8 kohm of rsil and 7.5 pF of MIM, and p1 and the use phases fall on a ramp from clk that sets the p1e lead. The schematic then read 0.52 ps, 0.38 ps and 0.46 ps in the sampling_shift bench (commit 0a0f7a3).

p1e lead on the drawn generator
  With p1e on its own path from clk, the early ramp of the note above is gone, and the lead is the fall ramp from clk and its two gates. The first drawing of the generator read p1e_lead_max at 1.21 ns at ss_cold against the 1 ns row (clocks bench on the extraction). The fall ramp's sharpening inverter Xfall2 (0.6 um) is driven by a slow edge, so each femtofarad on fall_tap moved p1 and the use phases about 25 ps later at ss_cold, and the same extraction without fall_tap's wiring read 0.86 ns. Xfall2 now sits beside its three gates with fall_tap alone on the top track (0.989 ns), and is 0.9 um wide, and the clocks bench read the lead at 0.37 ns to 0.90 ns over the three corners (``signoff sim signoff/cutwell.toml clocks --corner ss_cold,ff_hot,tt`` at commit 273e717).

Track shortened by the delay taps' wiring
  On the same extraction the clocks bench read the track (p1) at 13.9 ns and the hold at 13.3 ns at ss_cold, against 18.5 ns and 17.4 ns on the schematic, so the vgs bench's mid-track sample would have fallen inside the switch's 7.5 ns turn-on. A copy of that run with the extracted wiring removed from the tap nets and the taps' inner nodes read 18.0 ns, and with it removed from the capacitor nodes alone 16.4 ns, so the minimum inverters that drive each tap along the row set most of it. Each tap's output inverter is now 0.6 um wide and its capacitors 3.4 um square (4.0 um for Xdelay4) in place of 4.4 um (5.2 um), and the same command at commit 273e717 read the track at 16.9 ns, 20.2 ns and 21.7 ns at ss_cold, tt and ff_hot, with the non-overlap at 8.0 ns, 4.8 ns and 3.2 ns.

Antenna ratio on the ramp gates
  The antenna deck found the ramps' sharpening inverters over the ratio on the first drawing, because their inputs reach only the ramp capacitor's top plate and a resistor, which the deck does not count as a path to diffusion. The ramp capacitors' top plates now reach their nodes through a TopMetal2 jumper, and ``make antenna`` found no violation on the generator.

Gap between vloc's capacitor plates
  A rule check run on a clean checkout of commit 5d53be8 found one M5.f fault in the generator at (-25.7, 27.2). XCloc1 and XCloc2 are 50 um square MIMs placed 1.6 um apart, so their Metal5 bottom plates stood 0.4 um apart along 51.2 um, against 0.6 um beside a line wider than 10 um over a run of more than 10 um. signoff's drc and the kit's run_drc.py (maximal rules, density off) both passed that layout. Both plates are on vss, so one Metal5 box now joins them into a single polygon, and at commit 42533f2 the kit's run_drc.py and signoff's drc, lvs and pex of the generator passed. vloc's capacitance to vss in the extraction rose by 0.24 fF.

Refresh phases overlapping at a toggle
  The clean-clone run of 40e4d1b stopped the function bench at ss_cold with 'the waveform is still moving at its end', and one of the two startup samples at ss_cold the same way. VB, read 0.2 ns before each refresh ends, alternated between about 0.8350 V at network A's ends and 0.8339 V at B's, 1.3 mV apart over the last eight reads against the 1 mV settling band, so startup_us could not be read. refb_a and refb_b came from sel and selb through matched gates and tapers, so at every second toggle refb_a fell one inverter before refb_b rose: on the drawn generator B's refresh ended 0.40 ns after A's began at ss_cold (0.25 ns at tt, 0.17 ns at ff_hot, read from the function bench's phases), both boost capacitors met on VB, and B's read fell in the dip of A's start. Each network's refresh gate now waits for the other network's refresh phase to be high (Xrefb_a_hold and Xrefb_b_hold), and the clocks bench prints the least time from one refresh's end to the other's start, refresh_handover_ns, which the row clock_refresh_handover holds to at least 0.2 ns. ``signoff sim signoff/cutwell.toml clocks --corner ss_cold`` read -0.40 ns on the generator of 40e4d1b and 0.72 ns after the change (the design of 8855d50), with 0.42 ns at tt and 0.29 ns at ff_hot, and the function bench at ss_cold on the same design read startup_us of 1.40 us with the last eight reads within 0.55 mV.

Operating point of the vloc bench
  With the refresh handover of the note above, the vloc bench (signoff/clock_generator.toml) stopped at ss_cold in the clean-clone run of c82ef10 with 'Transient op failed, timestep too small': its AC analysis needs an operating point, and with clk and run held high the toggle flip-flop's slave latch and, once sel is undecided, the refresh handover may settle either way. It had converged only by ngspice's transient fallback before. Nodesets on the flip-flop and both refresh phases did not help. The bench now ramps vddclk from zero, as the other benches do, rides a 10 mVpp sine at 37.19 MHz on it from 100 ns, and reads the rejection from the peak-to-peak of vloc and vddclk from 700 ns to 900 ns. ``signoff sim signoff/clock_generator.toml vloc`` on the deck of aa17abb read -22.80 dB, -22.87 dB and -22.22 dB at ss_cold, tt and ff_hot, against -22.9 dB, -23.0 dB and -22.3 dB from the AC analysis on the generator of 273e717.

Operating point at ss_cold
  The clocks bench at ss_cold stopped with 'timestep too small' in the operating point, and a short sfdr deck at ss_cold failed the same way with DC supplies. The latches of the flip-flop have no decided state when the clock supply starts at its full value. Every bench now ramps vddclk from 0 V in 2 ns, and the short sfdr deck at ss_cold runs (VB 0.839 V).

Benches and scripts
-------------------

Clock supply ramp of 2 ns
  ``signoff sim signoff/cutwell.toml sfdr --corner ss_cold --samples 4`` stopped on its second mismatch sample with 'timestep too small' at 0.84 ns on node vdd. A direct rerun of that sample's deck stopped at 0.839 ns after nine accepted timepoints, the last of which carried vddclk from 0.24 V to 0.45 V while every node of the clock generator still sat at 50 % to 65 % of vddclk, and the same deck with only a stop at 1.2 ns ran past it, so the deck's 2 ns ramp of vddclk and not a latch of the circuit was at fault. Every deck that holds vdd at its DC value now ramps vddclk over 30 ns, and ``make start-mismatch`` passed on the nominal and both samples at commit ad94ac2.

Ripple floor equal to the spur
  The first ripple run at tt read Cutwell's worst product bin at -97.8 dBFS and the quiet copy's at exactly the same level, so the bench failed its floor test. Both copies, and the conventional switch's quiet copy too, showed the same -98 dBFS on every bin, which is the sampling-instant error of the shared clock edges at reltol = 1e-4 and not a ripple product. The spur is now read from the difference of each circuit and its quiet copy, and the floor from the same difference on the bins where no ripple product lands. The same run then reads -114.5 dBFS for Cutwell with a floor of -149.9 dBFS, and -79.0 dBFS for the conventional switch.

Supply current measure
  The first sfdr run at tt printed no supply_ua, because a .meas of kind param in a deck whose .control block runs the analysis was evaluated before the averages it uses. Moving the sum into the .control block failed too (sfdr at ff_hot, 'RHS invalid'), because the .meas averages of such a deck are not vectors there. The averages are now meas commands in the .control block after the run, with the sum beside them, and a short sfdr deck at tt reads 92.9 uA.

Local node returned to the bottom plate
  To keep the local boosted node from falling more than VB below the top plate at the end of track, its pull-down was returned to the bottom plate instead of vss. The switch bench then read stress_v of 1.436 V at tt and 1.498 V at ff_hot, worse than before, because the hold-off NOR that reads the clipped local node saw a level halfway between its rails and its output swung below vss. The change was taken back, and switch_stress stays open at 1.358 V (ff_hot).

Two-step pull-down of the local node
  A second attempt at switch_stress took the local boosted node down in two steps: through a PMOS gated by the bottom plate, which stops a threshold above the plate, and to vss only once gnd rises. The switch bench read stress_v of 1.267 V at tt and 1.285 V at ss_cold, but 1.382 V at ff_hot, where the new cascode node and the local node now undershoot vss by about 60 mV as gnd falls, against the 1.32 V clock supply. The later release of the bottom plate also cost 30 mV to 50 mV of VGS at 0.725 V input at ss_cold (switch bench vgs_spread_mv 65 mV). The change was taken back, and switch_stress stays open at 1.358 V (ff_hot).

Weaker local-node pull-down and a smaller ground switch
  A third attempt at switch_stress weakened the local node's pull-down (0.8 um in place of 2 um), so that the top plate's own PMOS holds the node higher while the bottom plate still carries the input, and shrank the bottom-plate ground switch (4 um in place of 10 um) to slow the plate's fall. The switch bench read stress_v of 1.259 V at tt, 1.275 V at ss_cold and 1.355 V at ff_hot. At ff_hot the largest pairs are now the switch gate, the local node and the hold-off NOR's output against the 1.32 V clock supply, each undershooting vss by 30 mV to 50 mV as the phases switch, so no ordering of the end of track meets a 1.32 V bound there while any node rings below vss. The change was not taken, because it moved ff_hot by only 3 mV and was not run on the whole circuit. switch_stress stays open at 1.358 V (ff_hot).

Stress over the whole run
  The function bench, once it printed the stress of the P half over its whole run, read 1.273 V at tt, 1.312 V at ss_cold and 1.398 V at ff_hot (``signoff sim signoff/cutwell.toml function --corner tt,ss_cold,ff_hot``), higher at ff_hot than the switch bench's 1.358 V. The same run read 28 nA as the largest current of an idle use switch while the other network serves, where the switch bench reads 0.77 nA at one mid-track instant. The stress pair at ff_hot is not identified yet, and function_stress stays open. The idle current figure is now the mean over the other network's track phases, with the peak printed beside it as idle_peak_na, because the peak is set by the switching edges and not by the leakage that would drain the gate.

Idle use switch leakage on the whole circuit
  The first whole run of the function bench with its idle-current row read a mean of 1.025 nA at ff_hot against the 1 nA row (0.040 nA at tt; the clean-clone run of ``.ci/run`` at commit 554b7fd). The idle network's gate-side use switch (3 um by 0.5 um) leaks at 85 C while the other network holds the gate boosted over a full-scale sine. A longer switch lost the start-up race in the switch bench, so the size was kept.
  The mean depends on the window that it covers, because the idle switch's drain-to-source voltage is the input and the window of 2.5 us to 4.3 us spans 3.4 periods of the sine. The stress bench, which now holds this row as circuit_idle_current, averages over the last two whole periods of the input and reads 0.84 nA at ff_hot (``signoff sim signoff/cutwell.toml stress --corner ff_hot``), so the row is met with the same 3 um by 0.5 um switch.

Supply steps of the vgs bench
  The vgs bench stepped vdd alone, although the boost-network logic, the pull-down's cascode gate and every phase edge run on vddclk, and its first segment read VGS while VB was still starting. The bench now steps both supplies over five pairs that reach every end combination, waits 600 ns for VB first, and fails when VB drifts by more than 0.5 mV across one network's tracks in a pair. ``signoff sim signoff/cutwell.toml vgs --corner tt`` then read a vddclk term of 2.28 mV beside a vdd term of 0.35 mV.

Bias at start-up
  In the function bench at tt, ibias sat at 0.675 V in the initial solution while vdd was 0 V, because the ideal 5 uA source flowed from t = 0, so startup_us left out the bias's own rise. The bias now ramps with vdd, and the function bench at tt reads startup_us of 1.14 us where the old bias gave 0.89 us.

Conventional switch's logic on the rippled supply
  The conventional switch's drivers, hold-off NOR and pull-down cascode ran on vdd, whose 1 ohm feed the VB generator shares, so the ripple margin mixed driver-edge modulation with the recharge path. That logic now runs on vddclk and only XMT recharges from vdd. The ripple bench on the schematic core then read margins of 37.1 dB, 43.3 dB and 31.3 dB at tt, ss_cold and ff_hot, against 35.5 dB, 41.9 dB and 29.8 dB before, with the conventional spur unchanged.

Pedestal sigma, extracted against schematic
  With 30 fixed-seed samples at tt, the core-level pedestal bench read a sigma of 0.0374 mV on the extracted core and 0.160 mV on the schematic core (``signoff sim signoff/cutwell.toml pedestal --corner tt``, with and without ``--schematic``). Threshold draws that scale with area cannot explain this, because a device split into fingers draws the same total. The kit's MOS model draws its length and width offsets (2 nm and 4 nm, one sigma) once per instance whatever the width, so a multi-finger schematic device takes one offset on all its fingers, while the extraction splits it into single-finger instances that average them. ``make pedestal-offsets`` runs both views at tt with the kit's mismatch and with those two offsets set to zero by a later .param, which ngspice takes in place of the kit's: the schematic core read 0.161 mV and 0.0173 mV, and the extracted core 0.0513 mV and 0.0280 mV. The offsets therefore set nearly all of the schematic's sigma, and the row that the specification sets on schematic transistors is now judged on the schematic core, with the extracted core as a row of the project's own (pedestal_sigma_extracted).

Benches that never used the corner's supply
  The first clean-clone run of ``.ci/run`` with the repaired benches stopped vgs_spread and pedestal_sigma with a sign-off error, because neither deck used {vdd}. The vgs deck stepped both supplies through fixed values only, and the core-level pedestal deck took VB from a fixed source. VB now starts at the corner's supplies in the vgs deck before the steps, and the pedestal deck takes VB from the VB generator on {vdd}, which settles in the operating point because that deck holds no latch. A first try that held the corner's supplies until 200 ns before the first measured track failed the vgs bench's own drift guard at ss_cold (VB moved by 0.61 mV over network A's tracks), so the corner's supplies now end 400 ns before it.

VGS spread at ss_cold with the clock supply low
  With vddclk stepped as well, the vgs bench read a spread of 38.7 mV at ss_cold against the 40 mV row, with a vddclk term of 21.5 mV and an input term of 28.8 mV (``signoff sim signoff/cutwell.toml vgs --corner ss_cold,ff_hot``), where tt read 12.9 mV and ff_hot 23.4 mV. The NMOS that pull the use switch's gate towards the bottom plate (XMPS, XMPH) were suspected. The cause was the slow turn-on of the next note: at vddclk = 1.08 V the switch had not finished turning on at mid-track, where the bench samples VGS. With the hold-off NOR repaired, the same bench read 18.4 mV at ss_cold with a vddclk term of 3.0 mV.

VB settling guard read the refresh load
  After the hold-off NOR was widened and the VB generator drawn, the vgs bench stopped at tt and ff_hot with 'VB moves by 0.55 mV over the tracks of network a' (``signoff sim signoff/cutwell.toml vgs --corner tt,ff_hot``). VB in the middle of a track depends on the input that the refreshing network served before, by 0.3 mV to 0.55 mV, and the guard took the spread over one network's tracks, which serve two inputs. The guard now compares the lead-in B track of each supply pair with the pair's last track, both served at mid-scale after an A track at mid-scale, with the same 0.5 mV bound. The same runs then read at most 0.37 mV, 0.25 mV and 0.40 mV at tt, ss_cold and ff_hot. The next clean-clone run (commit 92a3119), whose deck ramped vddclk over 30 ns, stopped at ss_cold with VB moving by 0.68 mV over the first supply pair, because VB was still settling from its start-up there (1.5 us at ss_cold). The deck now holds the corner's supplies 400 ns longer before the first pair, and ``signoff sim signoff/cutwell.toml vgs --corner ss_cold,tt`` read at most 0.35 mV and 0.34 mV.

Ripple bench's largest step
  The ripple bench cost about 22 core-minutes a corner in the clean-clone run of 9eba285, a third of CI's CPU time, with its largest timestep held at 0.2 ns. With the largest step at 0.5 ns, ``signoff sim signoff/cutwell.toml ripple --corner tt`` read spur_dbfs -114.09 dBFS, margin_db 35.13 dB, vb_ripple_mvpp 1.066 mV and floor_dbfs -140.4 dBFS, against -114.1 dBFS, 35.1 dB and 1.07 mV at 0.2 ns, in 15.1 CPU minutes. The bench now runs with the 0.5 ns step. The ripple edges (1 ns) and clock edges still set the step where they fall, because ngspice's truncation-error control shortens it there.

Model
-----

Ripple run read its own start
  The first refresh run of the model fitted v_r over every track from 90 ns to 640 ns and left 80 uV rms of residual against a fundamental of 161 uV (a 700 ns refresh deck at tt). The rippled supply's operating point sits at the square's low level, 50 mV below its mean, so the rippled VB generator settled from a 50 mV step that the quiet one never saw, and the ripple on VB builds up over about 300 ns. A 2 us run settled at a fundamental of 182.2 uV with 1 uV of residual after 700 ns. The quiet supply now steps to the mean with the ripple's first edge, the fit starts at 400 ns, and the runner fails when the residual exceeds 5 % of the fundamental. The ripple bench at tt then read 183.0 uV with 2.8 uV of residual.

On-resistance fit near threshold
  Fitting 1/Ron = beta (VGS - V_th(vin)) over the switch run's points within 50 mV of the working VGS left 7.3 % of residual at the lowest VGS and the highest input, where Ms nears threshold (switch block run at tt). The window is now 25 mV. The residual is then 1.6 %, and beta (0.1227 S/V) lies within 1 % of the local slope of 1/Ron at mid-scale (0.1216 S/V).

Gate of the track noise run
  With each gate driven through 1 Mohm, the operating point of the track noise run left the gate 0.21 V above its input instead of 0.69 V, because the boost network's devices on the floating gate outweighed the drive. Through 10 kohm the operating point failed with 'timestep too small'. Through a noiseless 1 kohm the gate sits 0.688 V above its input and the noise across each hold capacitor reads 60.2 uV, about kT/C of 1.14 pF. The runner now fails when a gate sits more than 20 mV from the VGS that the core run measured.

Planted fault vb_well_on_vdd
  The fault ties the n-well of the VB generator's sense device M1 to vdd instead of VB. On a patched copy the stability bench read dVB/dvdd of 14.2 % to 14.8 % at tt, ss_cold and ff_hot against the 2 % row, VB rose from 0.767 V to 0.829 V at tt, and the ripple on VB at 37 MHz grew from 0.51 mVpp to 5.6 mVpp. The model's block runs and the model, run alone on the patched copy at tt with the ripple bench's record, read a fundamental of v_r of 1588 uV and a model spur of -100.8 dBFS, against 183.0 uV and -114.6 dBFS without the fault. The ripple bench on the patched copy read a transistor spur of -99.7 dBFS but stopped there, because its floor (-107.9 dBFS) was not 10 dB below the spur.

Start-up sequencer
------------------

Double clock edges through the bridge
  In a first d_cosim deck of cutwell_seq alone, ready rose 42 clock cycles after vb_en, not 48, and vb_en rose one cycle early. A copy of the wrapper that printed every clock edge showed two rising edges 0.1 ns apart on some cycles. The adc_bridge had in_low = 0.4 V and in_high = 0.8 V, so each edge passed through x, and Verilog takes both 0 to x and x to 1 as rising edges. The bridge now has one threshold at half of vddclk, and the same deck read exactly 2400 ns from vb_en to ready.

Floorplan too narrow for the power grid
  The first run of the stock flow's make on flow/config.mk stopped in the power grid with PDN-0185, because a 45 um core has no room for the kit's TopMetal1 straps (40 um of strap at a 13.6 um offset). The core is now 60 um square, and the flow routes it with no violation.

Function bench slowed by the bridges
  With the sequencer in d_cosim, the function bench took 770 s of CPU at tt against 448 s for the deck of the previous commit (``signoff sim signoff/cutwell.toml function --corner tt``), and wrote 95,000 to 105,000 timepoints at ss_cold and ff_hot against 54,000. A deck that held nothing of the sequencer but one d_pulldown, tied to no analog node, took as many timepoints as the whole co-simulation, so the cost came from the mere presence of an XSPICE device. ngspice then lowers trtol from 7 to 1 and says so in the log ("Reducing trtol to 1 for xspice 'A' devices"). The deck now sets ``xtrtol=7``, which keeps the truncation-error control of every other bench, and a 0.6 us run of the co-simulation took 35.9 s of CPU against 36.6 s for the same deck with the sequencer's outputs from sources.

Supply ripple
-------------

Ripple on the clock supply
  ``make supply-ripple`` at commit b436c8a put square ripple at 37.19 MHz on vddclk alone and read spurs of -73.3 dBFS at 10 mVpp, -63.7 dBFS at 30 mVpp and -53.1 dBFS at 100 mVpp at tt, against -114.0 dBFS for 100 mVpp on vdd. The clock generator, the boost-network logic and the pull-down's cascode gate all run on vddclk, so its ripple reaches both the sampling instant and the gate drive, and the run does not separate the two. Nothing was changed. The datasheet limits vddclk to 10 mVpp of ripple near 37 MHz, the largest amplitude measured that holds -72 dBFS.
