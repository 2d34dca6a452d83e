* Cutwell switch VGS over input and supplies
.include ../circuits/cutwell.spice
.include ../circuits/th_core.spice
.param vref_v=0.27 tstop=2630n

* Track k starts when clk rises at 50 ns + k * 50 ns, and every supply or input change falls
* 10 ns before a track starts, in the hold after the select toggle. VB starts over tracks 0 to 19,
* at the corner's supplies up to track 12, since at ss_cold it is still settling by 0.7 mV over
* tracks 12 to 15 when they follow its start more closely.
* Five supply pairs (vdd, vddclk) of four tracks each follow: (1.20, 1.20) from track 20,
* (1.08, 1.08) from 28, (1.08, 1.32) from 34, (1.32, 1.32) from 42 and (1.32, 1.08) from 48.
* A vdd step is followed by four tracks in which VB settles, a vddclk step by two in which
* both boost networks refresh at the new level. valid marks the measured tracks.

* supplies
* The clock supply ramps from zero, since the operating point fails with it up. It ramps over
* 30 ns, so that no timestep carries the logic far through its threshold. Over 2 ns, one step of
* 0.2 V at ss_cold stopped a mismatch sample on 'timestep too small'.
Vdd vdd_source 0 pwl(0 {vdd} 640n {vdd} 641n 1.2 1240n 1.2 1241n 1.08 1940n 1.08 1941n 1.32)
Rdd vdd_source vdd 1
Vddclk vddclk_source 0 pwl(0 0 30n {vddclk} 640n {vddclk} 641n 1.2 1240n 1.2 1241n 1.08 1640n 1.08 1641n 1.32 2340n 1.32 2341n 1.08)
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
Vinp inp_source 0 pwl(0 0.5 1040n 0.5 1041n 0.275 1090n 0.275 1091n 0.725 1140n 0.725 1141n 0.5
+ 1440n 0.5 1441n 0.275 1490n 0.275 1491n 0.725 1540n 0.725 1541n 0.5
+ 1740n 0.5 1741n 0.275 1790n 0.275 1791n 0.725 1840n 0.725 1841n 0.5
+ 2140n 0.5 2141n 0.275 2190n 0.275 2191n 0.725 2240n 0.725 2241n 0.5
+ 2440n 0.5 2441n 0.275 2490n 0.275 2491n 0.725 2540n 0.725 2541n 0.5)
Vinn inn_source 0 pwl(0 0.5 1040n 0.5 1041n 0.725 1090n 0.725 1091n 0.275 1140n 0.275 1141n 0.5
+ 1440n 0.5 1441n 0.725 1490n 0.725 1491n 0.275 1540n 0.275 1541n 0.5
+ 1740n 0.5 1741n 0.725 1790n 0.725 1791n 0.275 1840n 0.275 1841n 0.5
+ 2140n 0.5 2141n 0.725 2190n 0.725 2191n 0.275 2240n 0.275 2241n 0.5
+ 2440n 0.5 2441n 0.725 2490n 0.725 2491n 0.275 2540n 0.275 2541n 0.5)
Rinp inp_source inp 50
Rinn inn_source inn 50

* measured tracks, for the figure script only
Vvalid valid 0 pwl(0 0 1040n 0 1041n 1 1240n 1 1241n 0 1440n 0 1441n 1 1640n 1 1641n 0 1740n 0 1741n 1
+ 1940n 1 1941n 0 2140n 0 2141n 1 2340n 1 2341n 0 2440n 0 2441n 1 2640n 1)

* device under test and next stage
Xdut inp inn outp outn vcm vref ibias clk run vb_en vdd vddclk 0 cutwell
XCload_p outp 0 cap_cmim w=18.26u l=18.26u   ; 0.5 pF next-stage input
XCload_n outn 0 cap_cmim w=18.26u l=18.26u

.tran 1n {tstop}
.save v(inp) v(inn) v(vdd) v(vddclk) v(valid) v(xdut.gate_p) v(xdut.gate_n) v(xdut.use_a) v(xdut.use_b) v(xdut.vb)

.control
run
* print the transient's counts and CPU time for the bench time table
rusage traniter tranpoints accept rejected trantime tranloadtime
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
