* Cutwell SFDR near Nyquist
.include ../circuits/cutwell.spice
.include ../circuits/th_core.spice
.param fin={29/64*20e6} vref_v=0.27 tstop=3.8u

* supplies
* The clock supply ramps from zero, since the operating point fails with it up. It ramps over
* 30 ns, so that no timestep carries the logic far through its threshold. Over 2 ns, one step of
* 0.2 V at ss_cold stopped a mismatch sample on 'timestep too small'.
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Vddclk vddclk_source 0 pwl(0 0 30n {vddclk})
Rddclk vddclk_source vddclk 1

* references and bias
Vref vref_source 0 {vref_v}
Rref vref_source vref 1k
Ibias vdd ibias 5u
Vcm vcm_source 0 0.3
Rcm vcm_source vcm 50

* clock and control; run rises after the flip-flop has been reset
Vclk clk_source 0 pulse(0 {vddclk} 50n 200p 200p {0.5/20e6-200p} {1/20e6})
Rclk clk_source clk 50
Vrun run_source 0 pwl(0 0 100n 0 100.2n {vddclk})
Rrun run_source run 50
Ven en_source 0 {vddclk}
Ren en_source vb_en 50

* differential input, 0.9 Vppd on bin 29 of 64
Vinp inp_source 0 sin(0.5 0.225 {fin})
Vinn inn_source 0 sin(0.5 -0.225 {fin})
Rinp inp_source inp 50
Rinn inn_source inn 50

* device under test and next stage
Xdut inp inn outp outn vcm vref ibias clk run vb_en vdd vddclk 0 cutwell
XCload_p outp 0 cap_cmim w=18.26u l=18.26u   ; 0.5 pF next-stage input
XCload_n outn 0 cap_cmim w=18.26u l=18.26u

.tran 1n {tstop}
.save v(outp) v(outn) v(xdut.p1e) v(xdut.p2) i(Vdd) i(Vddclk)

.control
run
* print the transient's counts and CPU time for the bench time table
rusage traniter tranpoints accept rejected trantime tranloadtime
set wr_singlescale
set wr_vecnames
let held = v(outp) - v(outn)
let p1e = v(xdut.p1e)
let p2 = v(xdut.p2)
wrdata sfdr.txt held p1e p2

* supply current over the 64 recorded cycles
meas tran idd avg i(Vdd) from=0.55u to=3.75u
meas tran iddclk avg i(Vddclk) from=0.55u to=3.75u
let supply_ua = -(idd + iddclk)*1e6
echo "supply_ua = $&supply_ua"
.endc
.end
