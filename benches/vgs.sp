* Cutwell switch VGS over input and supplies
.include ../circuits/cutwell.spice
.include ../circuits/th_core.spice
.param vref_v=0.27 tstop=2230n

* Track k starts when clk rises at 50 ns + k * 50 ns, and every supply or input change falls
* 10 ns before a track starts, in the hold after the select toggle. VB starts over tracks 0 to 11,
* at the corner's supplies up to track 4.
* Five supply pairs (vdd, vddclk) of four tracks each follow: (1.20, 1.20) from track 12,
* (1.08, 1.08) from 20, (1.08, 1.32) from 26, (1.32, 1.32) from 34 and (1.32, 1.08) from 40.
* A vdd step is followed by four tracks in which VB settles, a vddclk step by two in which
* both boost networks refresh at the new level. valid marks the measured tracks.

* supplies
* The clock supply ramps from zero, since the operating point fails with it up. It ramps over
* 30 ns, so that no timestep carries the logic far through its threshold. Over 2 ns, one step of
* 0.2 V at ss_cold stopped a mismatch sample on 'timestep too small'.
Vdd vdd_source 0 pwl(0 {vdd} 240n {vdd} 241n 1.2 840n 1.2 841n 1.08 1540n 1.08 1541n 1.32)
Rdd vdd_source vdd 1
Vddclk vddclk_source 0 pwl(0 0 30n {vddclk} 240n {vddclk} 241n 1.2 840n 1.2 841n 1.08 1240n 1.08 1241n 1.32 1940n 1.32 1941n 1.08)
Rddclk vddclk_source vddclk 1

* references and bias
Vref vref_source 0 {vref_v}
Rref vref_source vref 1k
Ibias vdd ibias 5u
Vcm vcm_source 0 0.3
Rcm vcm_source vcm 50

* clock and control
Vclk clk_source 0 pulse(0 {vddclk} 50n 200p 200p {0.5/20e6-200p} {1/20e6})
Rclk clk_source clk 50
Vrun run_source 0 pwl(0 0 40n 0 40.2n {vddclk})
Rrun run_source run 50
Ven en_source 0 {vddclk}
Ren en_source vb_en 50

* input at 0.275 V, 0.725 V, 0.5 V and 0.5 V on the four tracks of each supply pair, inn mirrored
* The first track of every pair is served by network A, so each network meets each input level on one
* of the two halves.
Vinp inp_source 0 pwl(0 0.5 640n 0.5 641n 0.275 690n 0.275 691n 0.725 740n 0.725 741n 0.5
+ 1040n 0.5 1041n 0.275 1090n 0.275 1091n 0.725 1140n 0.725 1141n 0.5
+ 1340n 0.5 1341n 0.275 1390n 0.275 1391n 0.725 1440n 0.725 1441n 0.5
+ 1740n 0.5 1741n 0.275 1790n 0.275 1791n 0.725 1840n 0.725 1841n 0.5
+ 2040n 0.5 2041n 0.275 2090n 0.275 2091n 0.725 2140n 0.725 2141n 0.5)
Vinn inn_source 0 pwl(0 0.5 640n 0.5 641n 0.725 690n 0.725 691n 0.275 740n 0.275 741n 0.5
+ 1040n 0.5 1041n 0.725 1090n 0.725 1091n 0.275 1140n 0.275 1141n 0.5
+ 1340n 0.5 1341n 0.725 1390n 0.725 1391n 0.275 1440n 0.275 1441n 0.5
+ 1740n 0.5 1741n 0.725 1790n 0.725 1791n 0.275 1840n 0.275 1841n 0.5
+ 2040n 0.5 2041n 0.725 2090n 0.725 2091n 0.275 2140n 0.275 2141n 0.5)
Rinp inp_source inp 50
Rinn inn_source inn 50

* measured tracks, for the figure script only
Vvalid valid 0 pwl(0 0 640n 0 641n 1 840n 1 841n 0 1040n 0 1041n 1 1240n 1 1241n 0 1340n 0 1341n 1
+ 1540n 1 1541n 0 1740n 0 1741n 1 1940n 1 1941n 0 2040n 0 2041n 1 2240n 1)

* device under test and next stage
Xdut inp inn outp outn vcm vref ibias clk run vb_en vdd vddclk 0 cutwell
XCload_p outp 0 cap_cmim w=18.26u l=18.26u   ; 0.5 pF next-stage input
XCload_n outn 0 cap_cmim w=18.26u l=18.26u

.tran 1n {tstop}
.save v(inp) v(inn) v(vdd) v(vddclk) v(valid) v(xdut.gate_p) v(xdut.gate_n) v(xdut.use_a) v(xdut.use_b) v(xdut.vb)

.control
run
set wr_singlescale
set wr_vecnames
let vgs_p = v(xdut.gate_p) - v(inp)
let vgs_n = v(xdut.gate_n) - v(inn)
let use_a = v(xdut.use_a)
let use_b = v(xdut.use_b)
let vb = v(xdut.vb)
wrdata vgs.txt vgs_p vgs_n use_a use_b vb v(vdd) v(vddclk) v(inp) v(inn) v(valid)
.endc
.end
