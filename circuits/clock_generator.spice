* Clock generator

.subckt clock_generator_inverter in out vddclk vss wn=0.3u wp=0.6u ng=1
XMn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng} ; width from the instance, for its load
XMp out in vddclk vddclk sg13_lv_pmos w={wp} l=0.13u ng={ng} ; twice the NMOS, for equal edges
.ends clock_generator_inverter

.subckt clock_generator_nand2 a b out vddclk vss
* pull down
XMna out a stack vss sg13_lv_nmos w=0.6u l=0.13u ; two in series, so twice the inverter NMOS
XMnb stack b vss vss sg13_lv_nmos w=0.6u l=0.13u ; as XMna
* pull up
XMpa out a vddclk vddclk sg13_lv_pmos w=0.6u l=0.13u ; inverter PMOS
XMpb out b vddclk vddclk sg13_lv_pmos w=0.6u l=0.13u ; as XMpa
.ends clock_generator_nand2

.subckt clock_generator_nand3 a b c out vddclk vss
* pull down
XMna out a upper vss sg13_lv_nmos w=0.9u l=0.13u ; three in series, so three times the inverter NMOS
XMnb upper b lower vss sg13_lv_nmos w=0.9u l=0.13u ; as XMna
XMnc lower c vss vss sg13_lv_nmos w=0.9u l=0.13u ; as XMna
* pull up
XMpa out a vddclk vddclk sg13_lv_pmos w=0.6u l=0.13u ; inverter PMOS
XMpb out b vddclk vddclk sg13_lv_pmos w=0.6u l=0.13u ; as XMpa
XMpc out c vddclk vddclk sg13_lv_pmos w=0.6u l=0.13u ; as XMpa
.ends clock_generator_nand3

.subckt clock_generator_nor2 a b out vddclk vss
* pull down
XMna out a vss vss sg13_lv_nmos w=0.3u l=0.13u ; inverter NMOS
XMnb out b vss vss sg13_lv_nmos w=0.3u l=0.13u ; as XMna
* pull up
XMpa out a stack vddclk sg13_lv_pmos w=1.2u l=0.13u ; two in series, so twice the inverter PMOS
XMpb stack b vddclk vddclk sg13_lv_pmos w=1.2u l=0.13u ; as XMpa
.ends clock_generator_nor2

.subckt clock_generator_pass in out on on_b vddclk vss
XMn in on out vss sg13_lv_nmos w=0.3u l=0.13u ; minimum, drives one gate
XMp in on_b out vddclk sg13_lv_pmos w=0.3u l=0.13u ; as XMn
.ends clock_generator_pass

* Each half of a delay tap is a weak inverter into a capacitor, followed by a normal
* inverter that sharpens the edge again.
.subckt clock_generator_delay in out vddclk vss wc=4.5u
Xslow1 in slow1 vddclk vss clock_generator_inverter wn=0.15u wp=0.3u ; minimum, the delay comes from the load
XC1 slow1 vss cap_cmim w={wc} l={wc} ; sets the delay of the first half
Xsharp1 slow1 sharp1 vddclk vss clock_generator_inverter ; restores the edge
Xslow2 sharp1 slow2 vddclk vss clock_generator_inverter wn=0.15u wp=0.3u ; as Xslow1
XC2 slow2 vss cap_cmim w={wc} l={wc} ; as XC1
Xsharp2 slow2 out vddclk vss clock_generator_inverter wn=0.6u wp=1.2u ; restores the edge and drives the tap's wire along the row
.ends clock_generator_delay

.subckt clock_generator clk run p1 p1e p2 p2b pd use_a use_b gnd_a gnd_b refb_a refb_b vddclk vss

* buffer clk and run
Xclk1 clk clk_b vddclk vss clock_generator_inverter ; small load on the 50 ohm source
Xclk2 clk_b clk_buffered vddclk vss clock_generator_inverter ; drives one gate
Xrun1 run run_b vddclk vss clock_generator_inverter ; small load on the 50 ohm source
Xrun2 run_b run_buffered vddclk vss clock_generator_inverter wn=0.6u wp=1.2u ; drives four gates

* hold the track request off while run is low
Xtrack1 clk_buffered run_buffered track_b vddclk vss clock_generator_nand2 ; standard gate, drives one inverter
Xtrack2 track_b tap0 vddclk vss clock_generator_inverter wn=1u wp=2u ; drives the ramp driver and one gate

* ramp tap0 to tap1
Xlate1 tap0 late_drive vddclk vss clock_generator_inverter wn=4u wp=8u ng=2 ; well below the ramp resistor
XRlate1 late_drive late_ramp_1 vss rsil w=0.5u l=40.7u ; three in series, about 1.7 kohm
XRlate2 late_ramp_1 late_ramp_2 vss rsil w=0.5u l=40.7u ; as XRlate1
XRlate3 late_ramp_2 late_ramp vss rsil w=0.5u l=40.7u ; as XRlate1
XClate late_ramp vss cap_cmim w=18.26u l=18.26u ; 500 fF
Xlate2 late_ramp tap1 vddclk vss clock_generator_inverter wn=0.6u wp=1.2u ; drives the next tap

* ramp clk to fall_tap
* p1 and the use phases fall on this ramp. It starts from clk, as p1e does, so the p1e lead is
* the ramp and its two gates, and the RC part holds it at ff_hot, where gates are fastest.
Xfall1 clk fall_drive vddclk vss clock_generator_inverter wn=4u wp=8u ng=2 ; well below the ramp resistor
XRfall fall_drive fall_ramp vss rsil w=0.5u l=40.7u ; about 0.6 kohm, one segment of XRlate
XCfall fall_ramp vss cap_cmim w=18.26u l=18.26u ; 500 fF, as XClate
Xfall2 fall_ramp fall_tap vddclk vss clock_generator_inverter wn=0.9u wp=1.8u ; drives three gates and its wire, wider than usual so that the slow ramp stretches the lead less at ss_cold

* delay tap1 to tap5
Xdelay2 tap1 tap2 vddclk vss clock_generator_delay wc=3.4u ; use_X fall to gnd_X rise
Xdelay3 tap2 tap3 vddclk vss clock_generator_delay wc=3.4u ; gnd_X rise to pd rise
Xdelay4 tap3 tap4 vddclk vss clock_generator_delay wc=4.0u ; pd rise to p2 rise, longer for its 0.5 ns
Xdelay5 tap4 tap5 vddclk vss clock_generator_delay wc=3.4u ; gnd_X fall to use_X rise

* clock the select flip-flop after p2
Xflop_delay1 hold_ready flop_delay vddclk vss clock_generator_delay wc=3.4u ; with Xflop_delay2, toggles about 2 ns after p2
Xflop_delay2 flop_delay flop_clock vddclk vss clock_generator_delay wc=3.4u ; as Xflop_delay1
Xflop_clock flop_clock flop_clock_b vddclk vss clock_generator_inverter ; drives four pass gates

* latch the master
* run low forces master_x and the slave high, so network A serves the first track.
Xmaster_in sel master flop_clock_b flop_clock vddclk vss clock_generator_pass ; minimum, drives one gate
Xmaster_gate master run_buffered master_x vddclk vss clock_generator_nand2 ; standard gate
Xmaster_back master_x master_feedback vddclk vss clock_generator_inverter ; minimum keeper
Xmaster_hold master_feedback master flop_clock flop_clock_b vddclk vss clock_generator_pass ; minimum keeper

* latch the slave
Xslave_in master_x slave flop_clock flop_clock_b vddclk vss clock_generator_pass ; minimum, drives one gate
Xslave_gate slave run_b slave_x vddclk vss clock_generator_nor2 ; standard gate
Xslave_back slave_x slave_feedback vddclk vss clock_generator_inverter ; minimum keeper
Xslave_hold slave_feedback slave flop_clock_b flop_clock vddclk vss clock_generator_pass ; minimum keeper
Xsel slave_x sel vddclk vss clock_generator_inverter ; drives four gates and the master input
Xselb sel selb vddclk vss clock_generator_inverter ; drives three gates

* filter the p1e supply
* p1e's fall is the sampling instant and its high level sets Mb's on-resistance, so the stages
* from clk to p1e run on vloc, which the RC below keeps about 23 dB under vddclk's ripple at
* 37 MHz. Their PMOS sit in an n-well of their own on vloc.
XRloc1 vddclk vloc_1 vss rsil w=0.5u l=40.7u ; fourteen in series, about 8 kohm
XRloc2 vloc_1 vloc_2 vss rsil w=0.5u l=40.7u ; as XRloc1
XRloc3 vloc_2 vloc_3 vss rsil w=0.5u l=40.7u ; as XRloc1
XRloc4 vloc_3 vloc_4 vss rsil w=0.5u l=40.7u ; as XRloc1
XRloc5 vloc_4 vloc_5 vss rsil w=0.5u l=40.7u ; as XRloc1
XRloc6 vloc_5 vloc_6 vss rsil w=0.5u l=40.7u ; as XRloc1
XRloc7 vloc_6 vloc_7 vss rsil w=0.5u l=40.7u ; as XRloc1
XRloc8 vloc_7 vloc_8 vss rsil w=0.5u l=40.7u ; as XRloc1
XRloc9 vloc_8 vloc_9 vss rsil w=0.5u l=40.7u ; as XRloc1
XRloc10 vloc_9 vloc_10 vss rsil w=0.5u l=40.7u ; as XRloc1
XRloc11 vloc_10 vloc_11 vss rsil w=0.5u l=40.7u ; as XRloc1
XRloc12 vloc_11 vloc_12 vss rsil w=0.5u l=40.7u ; as XRloc1
XRloc13 vloc_12 vloc_13 vss rsil w=0.5u l=40.7u ; as XRloc1
XRloc14 vloc_13 vloc vss rsil w=0.5u l=40.7u ; as XRloc1
XCloc1 vloc vss cap_cmim w=50u l=50u ; two of 3.75 pF, 60 ns with the resistor
XCloc2 vloc vss cap_cmim w=50u l=50u ; as XCloc1

* drive p1e
* clk ends the track by the shortest path, through the NMOS next to the output. tap5 only
* releases p1e for the next track, after p2 has fallen.
Xp1e_gate clk tap5 p1e_b vloc vss clock_generator_nand2 ; clk on the upper NMOS
Xp1e1 p1e_b p1e_1 vloc vss clock_generator_inverter wn=0.6u wp=1.2u ; taper of about four
Xp1e2 p1e_1 p1e_2 vloc vss clock_generator_inverter wn=2u wp=4u ; taper of about four
Xp1e3 p1e_2 p1e vloc vss clock_generator_inverter wn=6u wp=12u ng=4 ; both Mb gates, 36 um each

* drive use_a, use_b and p1
* p1 copies the use gates, with its driver scaled to its smaller load.
Xuse_a_gate fall_tap tap5 sel use_a_b vddclk vss clock_generator_nand3 ; standard gate
Xuse_a1 use_a_b use_a_1 vddclk vss clock_generator_inverter wn=0.5u wp=1u ; taper of about four
Xuse_a2 use_a_1 use_a_2 vddclk vss clock_generator_inverter wn=1.5u wp=3u ; taper of about four
Xuse_a3 use_a_2 use_a vddclk vss clock_generator_inverter wn=5u wp=10u ng=4 ; two switch halves, about 120 fF
Xuse_b_gate fall_tap tap5 selb use_b_b vddclk vss clock_generator_nand3 ; standard gate
Xuse_b1 use_b_b use_b_1 vddclk vss clock_generator_inverter wn=0.5u wp=1u ; as Xuse_a1
Xuse_b2 use_b_1 use_b_2 vddclk vss clock_generator_inverter wn=1.5u wp=3u ; as Xuse_a2
Xuse_b3 use_b_2 use_b vddclk vss clock_generator_inverter wn=5u wp=10u ng=4 ; as Xuse_a3
Xp1_gate fall_tap tap5 vddclk p1_b vddclk vss clock_generator_nand3 ; standard gate
Xp1_1 p1_b p1_1 vddclk vss clock_generator_inverter wn=0.3u wp=0.6u ; taper of about two
Xp1_2 p1_1 p1_2 vddclk vss clock_generator_inverter wn=0.5u wp=1u ; taper of about two
Xp1_3 p1_2 p1 vddclk vss clock_generator_inverter wn=1u wp=2u ; comparison switch buffers, about 20 fF

* drive gnd_a and gnd_b
Xgnd_a_gate tap2 tap4 sel gnd_a_b vddclk vss clock_generator_nand3 ; standard gate
Xgnd_a1 gnd_a_b gnd_a_1 vddclk vss clock_generator_inverter wn=1u wp=2u ; taper of about four
Xgnd_a2 gnd_a_1 gnd_a vddclk vss clock_generator_inverter wn=4u wp=8u ng=2 ; two switch halves, about 120 fF
Xgnd_b_gate tap2 tap4 selb gnd_b_b vddclk vss clock_generator_nand3 ; standard gate
Xgnd_b1 gnd_b_b gnd_b_1 vddclk vss clock_generator_inverter wn=1u wp=2u ; as Xgnd_a1
Xgnd_b2 gnd_b_1 gnd_b vddclk vss clock_generator_inverter wn=4u wp=8u ng=2 ; as Xgnd_a2

* drive pd
Xpd_gate tap2 tap3 pd_b vddclk vss clock_generator_nor2 ; standard gate
Xpd1 pd_b pd_1 vddclk vss clock_generator_inverter wn=1u wp=2u ; taper of about four
Xpd2 pd_1 pd vddclk vss clock_generator_inverter wn=4u wp=8u ng=2 ; two switch halves, about 120 fF

* drive p2 and p2b
Xp2_gate tap0 tap4 hold_ready vddclk vss clock_generator_nor2 ; standard gate
Xp2_1 hold_ready p2_1 vddclk vss clock_generator_inverter wn=0.5u wp=1u ; taper of about three
Xp2_2 p2_1 p2 vddclk vss clock_generator_inverter wn=1.5u wp=3u ; hold short NMOS, about 30 fF
Xp2b_1 hold_ready p2b vddclk vss clock_generator_inverter wn=1.5u wp=3u ; hold short PMOS, about 30 fF

* drive refb_a and refb_b
* A network's refresh starts only once the other's has ended, so that the two boost capacitors
* never meet on VB at a toggle. sel and selb alone let refb_a fall one inverter before refb_b
* rose, 0.40 ns of overlap at ss_cold on the drawn generator. Each hold gate keeps its network's
* refresh off while the other network's refresh phase is still low; with run low both refresh.
Xrefb_a_hold refb_b selb refb_a_hold vddclk vss clock_generator_nand2 ; standard gate, refb_b on the upper NMOS
Xrefb_a_gate refb_a_hold run_buffered refb_a_b vddclk vss clock_generator_nand2 ; standard gate
Xrefb_a1 refb_a_b refb_a_1 vddclk vss clock_generator_inverter wn=0.5u wp=1u ; taper of about four
Xrefb_a2 refb_a_1 refb_a_2 vddclk vss clock_generator_inverter wn=1.5u wp=3u ; taper of about four
Xrefb_a3 refb_a_2 refb_a vddclk vss clock_generator_inverter wn=4u wp=8u ng=2 ; two switch halves, about 120 fF
Xrefb_b_hold refb_a sel refb_b_hold vddclk vss clock_generator_nand2 ; as Xrefb_a_hold
Xrefb_b_gate refb_b_hold run_buffered refb_b_b vddclk vss clock_generator_nand2 ; standard gate
Xrefb_b1 refb_b_b refb_b_1 vddclk vss clock_generator_inverter wn=0.5u wp=1u ; as Xrefb_a1
Xrefb_b2 refb_b_1 refb_b_2 vddclk vss clock_generator_inverter wn=1.5u wp=3u ; as Xrefb_a2
Xrefb_b3 refb_b_2 refb_b vddclk vss clock_generator_inverter wn=4u wp=8u ng=2 ; as Xrefb_a3

.ends clock_generator
