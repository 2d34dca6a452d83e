* VB generator

* The loop is broken at M2's gate: loop_out is the fold's output Y and loop_in is M2's gate.
* The level above joins them, and the stability bench places its probe between them.
.subckt vb_generator vref ibias vb vb_en loop_out loop_in vdd vss

* enable buffer on vdd
XMi1p en_b vb_en vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 ; long so that vb_en below vdd leaks little
XMi1n en_b vb_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; overpowers the weak pull-up
XMi2p en en_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum logic
XMi2n en en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum logic

* bias stack from ibias
* The testbench pushes 5 uA into ibias from vdd. The pin sits at the stacked gate voltage (0.53 V at ff_hot to 0.82 V at ss_cold) and is the cascode gate.
XMbt ibias ibias nb vss sg13_lv_nmos w=4u l=1u ng=1 ; replica of the fold cascode, sets the cascode gate
XMbb nb nb vss vss sg13_lv_nmos w=4u l=2u ng=1 ; long for mirror accuracy
XCnb nb vss cap_cmim w=26u l=26u ; 1 pF, keeps the sink gate quiet
XCcas ibias vss cap_cmim w=26u l=26u ; 1 pF, keeps the cascode gate quiet

* power down
XMd1 ibias en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; takes the bias current when off
XMd2 nb en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; turns every sink off
XMoff loop_out en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; holds M2 off

* vdd-referenced mirror
XMnp pc nb vss vss sg13_lv_nmos w=4u l=2u ng=1 ; 5 uA
XMnpc pb ibias pc vss sg13_lv_nmos w=4u l=1u ng=1 ; cascode against vdd
XMpd pb pb vdd vdd sg13_lv_pmos w=20u l=2u ng=2 ; wide and long so the source works at a small V_SD
XCpb pb vdd cap_cmim w=26u l=26u ; 1 pF, makes the source follow vdd

* compensation diode
XMnw wc nb vss vss sg13_lv_nmos w=2u l=2u ng=1 ; 2.5 uA
XMnwc w ibias wc vss sg13_lv_nmos w=2u l=1u ng=1 ; cascode against vdd
XMw w w vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 ; quarter of M2, so the mid-band gain is the current ratio

* sense device M1 and fold
XM1 x vref vb vb sg13_lv_pmos w=10u l=1u ng=2 ; VB = vref + V_SG1 at 10 uA
XMn x nb vss vss sg13_lv_nmos w=12u l=2u ng=3 ; 15 uA sink, three copies of the bias device
XMc loop_out ibias x vss sg13_lv_nmos w=4u l=1u ng=1 ; fold cascode

* node Y load
XMp loop_out pb vdd vdd sg13_lv_pmos w=20u l=2u ng=2 ; 5 uA source
XCz loop_out w cap_cmim w=68u l=68u ; 7 pF, lag zero well below the crossover

* shunt device M2
XM2 vb loop_in vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8 ; weak inversion at 50 uA for V_SD down to 0.13 V

* overshoot clamp
XM1s trip vref vb vb sg13_lv_pmos w=1u l=1u ng=1 ; tenth of M1, 1 uA at the set point
XMns trip nb vss vss sg13_lv_nmos w=1.6u l=2u ng=1 ; 2 uA, holds trip low until VB is about 30 mV high
XMcl vb trip vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ; sinks M2's start-up current

* VB decoupling
* Each 15 pF is drawn as two plates of 100 um by 50 um, because the kit allows at most 5625 um2 in
* one MIM. The extra edge adds 8 fF to each.
XCb1a vb vss cap_cmim w=100u l=50u ; 7.5 pF
XCb1b vb vss cap_cmim w=100u l=50u ; 7.5 pF
XCb2a vb vss cap_cmim w=100u l=50u ; 7.5 pF
XCb2b vb vss cap_cmim w=100u l=50u ; 7.5 pF

.ends vb_generator
