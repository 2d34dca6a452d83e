* Cutwell start-up from zero
.include ../circuits/cutwell.spice
.include ../circuits/th_core.spice
* VB settles about 1.6 us in at ss_cold, and its settling test needs eight refreshes after that.
.param vref_v=0.27 tstop=2.2u

* supplies, ramped from zero
Vdd vdd_source 0 pwl(0 0 100n {vdd})
Rdd vdd_source vdd 1
Vddclk vddclk_source 0 pwl(0 0 100n {vddclk})
Rddclk vddclk_source vddclk 1

* references and bias, ramped with vdd
Vref vref_source 0 pwl(0 0 100n {vref_v})
Rref vref_source vref 1k
Ibias vdd ibias pwl(0 0 100n 5u)
Vcm vcm_source 0 pwl(0 0 100n 0.3)
Rcm vcm_source vcm 50

* clock
Vclk clk_source 0 pulse(0 {vddclk} 150n 200p 200p {0.5/20e6-200p} {1/20e6})
Rclk clk_source clk 50

* raise vb_en and run together
* They rise at the third clk edge, where the sequencer of the function bench raises them after
* synchronising en, so that startup_us here and there count the same wait.
Ven en_source 0 pwl(0 0 250n 0 250.2n {vddclk})
Ren en_source vb_en 50
Vrun run_source 0 pwl(0 0 250n 0 250.2n {vddclk})
Rrun run_source run 50

* zero differential input at mid-scale, from 100 ohm
Vinp inp_source 0 0.5
Vinn inn_source 0 0.5
Rinp inp_source inp 50
Rinn inn_source inn 50

* device under test and next stage
Xdut inp inn outp outn vcm vref ibias clk run vb_en vdd vddclk 0 cutwell
XCload_p outp 0 cap_cmim w=18.26u l=18.26u   ; 0.5 pF next-stage input
XCload_n outn 0 cap_cmim w=18.26u l=18.26u

.tran 1n {tstop}
.save v(xdut.vb) v(xdut.refb_a) v(xdut.refb_b) v(vdd) v(vddclk) v(run)

.control
run
set wr_singlescale
set wr_vecnames
let vb = v(xdut.vb)
let refb_a = v(xdut.refb_a)
let refb_b = v(xdut.refb_b)
wrdata startup.txt vb refb_a refb_b v(vdd) v(vddclk) v(run)
.endc
.end
