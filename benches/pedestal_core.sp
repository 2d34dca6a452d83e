* Cutwell pedestal offset, drawn core alone
.include ../circuits/th_core.spice
.param step=20m r0=80n tstep=176n tstop=280n

* Track k starts at r0 + k * 50 ns, served by network A for even k and B for odd k. Every phase
* edge sits where the clock generator puts it at tt, taken from the clocks bench relative to the
* start of a track. Tracks 0 and 1 hold a zero differential input, and tracks 2 and 3 a 20 mV
* step that gives the gain.

* supplies
Vddclk vddclk_source 0 {vddclk}
Rddclk vddclk_source vddclk 1

* VB from its generator, settled in the operating point
* The deck holds no latch, so the operating point converges and VB needs no start-up time.
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Vref vref_source 0 0.27
Rref vref_source vref 1k
Ibias vdd ibias 5u
Ven en_source 0 {vddclk}
Ren en_source vb_en 50
Xvb vref ibias vb vb_en vb_loop vb_loop vdd 0 vb_generator

* vcm
Vcm vcm_source 0 0.3
Rcm vcm_source vcm 50

* phases, 200 ps edges through 50 ohm
* Both networks refresh from the start, so each has refreshed for more than a whole period
* before its first use.
Vuse_a use_a_source 0 pulse(0 {vddclk} {r0-0.1n} 0.2n 0.2n {21.785n-0.2n} 100n)
Vuse_b use_b_source 0 pulse(0 {vddclk} {r0+50n-0.1n} 0.2n 0.2n {21.785n-0.2n} 100n)
Vgnd_a gnd_a_source 0 pulse({vddclk} 0 {r0-0.837n-0.1n} 0.2n 0.2n {23.665n-0.2n} 100n)
Vgnd_b gnd_b_source 0 pulse({vddclk} 0 {r0+49.163n-0.1n} 0.2n 0.2n {23.665n-0.2n} 100n)
Vrefb_a refb_a_source 0 pulse(0 {vddclk} {r0-23.046n-0.1n} 0.2n 0.2n {49.957n-0.2n} 100n)
Vrefb_b refb_b_source 0 pulse(0 {vddclk} {r0+26.981n-0.1n} 0.2n 0.2n {50.072n-0.2n} 100n)
Vpd pd_source 0 pulse({vddclk} 0 {r0-2.584n-0.1n} 0.2n 0.2n {26.378n-0.2n} 50n)
Vp1e p1e_source 0 pulse(0 {vddclk} {r0-0.023n-0.1n} 0.2n 0.2n {21.238n-0.2n} 50n)
Vp2 p2_source 0 pulse({vddclk} 0 {r0-4.255n-0.1n} 0.2n 0.2n {29.398n-0.2n} 50n)
Vp2b p2b_source 0 pulse(0 {vddclk} {r0-4.317n-0.1n} 0.2n 0.2n {29.395n-0.2n} 50n)
Ruse_a use_a_source use_a 50
Ruse_b use_b_source use_b 50
Rgnd_a gnd_a_source gnd_a 50
Rgnd_b gnd_b_source gnd_b 50
Rrefb_a refb_a_source refb_a 50
Rrefb_b refb_b_source refb_b 50
Rpd pd_source pd 50
Rp1e p1e_source p1e 50
Rp2 p2_source p2 50
Rp2b p2b_source p2b 50

* zero differential input, then the step after the hold of track 1 has been read
Vinp inp_source 0 pwl(0 0.5 {tstep} 0.5 {tstep+1n} {0.5+step/2})
Vinn inn_source 0 pwl(0 0.5 {tstep} 0.5 {tstep+1n} {0.5-step/2})
Rinp inp_source inp 50
Rinn inn_source inn 50

* core and next stage
Xcore inp inn outp outn gate_p gate_n vcm vb use_a use_b gnd_a gnd_b refb_a refb_b pd p1e p2 p2b vddclk 0 th_core
XCload_p outp 0 cap_cmim w=18.26u l=18.26u   ; 0.5 pF next-stage input
XCload_n outn 0 cap_cmim w=18.26u l=18.26u

.tran 1n {tstop}
.save v(outp) v(outn) v(p1e) v(p2) v(use_a) v(use_b)

.control
run
set wr_singlescale
set wr_vecnames
let held = v(outp) - v(outn)
wrdata pedestal.txt held p1e p2 use_a use_b
.endc
.end
