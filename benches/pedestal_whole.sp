* Cutwell pedestal offset, whole circuit
.include ../circuits/cutwell.spice
.include ../circuits/th_core.spice
.param vref_v=0.27 step=20m tstep=500n tstop=800n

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

* clock and control
Vclk clk_source 0 pulse(0 {vddclk} 50n 200p 200p {0.5/20e6-200p} {1/20e6})
Rclk clk_source clk 50
Vrun run_source 0 pwl(0 0 100n 0 100.2n {vddclk})
Rrun run_source run 50
Ven en_source 0 {vddclk}
Ren en_source vb_en 50

* zero differential input, then a small step that gives the gain
Vinp inp_source 0 pwl(0 0.5 {tstep} 0.5 {tstep+1n} {0.5+step/2})
Vinn inn_source 0 pwl(0 0.5 {tstep} 0.5 {tstep+1n} {0.5-step/2})
Rinp inp_source inp 50
Rinn inn_source inn 50

* device under test and next stage
Xdut inp inn outp outn vcm vref ibias clk run vb_en vdd vddclk 0 cutwell
XCload_p outp 0 cap_cmim w=18.26u l=18.26u   ; 0.5 pF next-stage input
XCload_n outn 0 cap_cmim w=18.26u l=18.26u

.tran 1n {tstop}
.save v(outp) v(outn) v(xdut.p1e) v(xdut.p2) v(xdut.use_a) v(xdut.use_b)

.control
run
set wr_singlescale
set wr_vecnames
let held = v(outp) - v(outn)
let p1e = v(xdut.p1e)
let p2 = v(xdut.p2)
let use_a = v(xdut.use_a)
let use_b = v(xdut.use_b)
wrdata pedestal.txt held p1e p2 use_a use_b
.endc
.end
