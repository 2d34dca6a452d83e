* Cutwell switch VGS over input and supply
.include ../circuits/cutwell.spice
.include ../circuits/th_core.spice
.param vref_v=0.27 segment=1.2u settle=0.2u tstop=3.8u

* supplies
* The switch supply starts at the corner's value while VB settles, then steps through its range,
* 1.2 us a step. The clock supply ramps from zero so that the operating point finds no undecided latch.
Vdd vdd_source 0 pwl(0 {vdd} 0.1u {vdd} 0.2u 1.08 {0.2u+segment} 1.08 {0.2u+segment+1n} 1.20 {0.2u+2*segment} 1.20 {0.2u+2*segment+1n} 1.32)
Rdd vdd_source vdd 1
Vddclk vddclk_source 0 pwl(0 0 2n {vddclk})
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

* input ramped over its range once in every supply step
Vinp inp_source 0 pwl(0 0.275 {0.2u+settle} 0.275 {0.2u+segment} 0.725 {0.2u+segment+1n} 0.275
+ {0.2u+segment+settle} 0.275 {0.2u+2*segment} 0.725 {0.2u+2*segment+1n} 0.275 {0.2u+2*segment+settle} 0.275 {0.2u+3*segment} 0.725)
Vinn inn_source 0 pwl(0 0.725 {0.2u+settle} 0.725 {0.2u+segment} 0.275 {0.2u+segment+1n} 0.725
+ {0.2u+segment+settle} 0.725 {0.2u+2*segment} 0.275 {0.2u+2*segment+1n} 0.725 {0.2u+2*segment+settle} 0.725 {0.2u+3*segment} 0.275)
Rinp inp_source inp 50
Rinn inn_source inn 50

* device under test and next stage
Xdut inp inn outp outn vcm vref ibias clk run vb_en vdd vddclk 0 cutwell
XCload_p outp 0 cap_cmim w=18.26u l=18.26u   ; 0.5 pF next-stage input
XCload_n outn 0 cap_cmim w=18.26u l=18.26u

.tran 1n {tstop}
.save v(inp) v(inn) v(vdd) v(xdut.gate_p) v(xdut.gate_n) v(xdut.use_a) v(xdut.use_b)

.control
run
set wr_singlescale
set wr_vecnames
let vgs_p = v(xdut.gate_p) - v(inp)
let vgs_n = v(xdut.gate_n) - v(inn)
let use_a = v(xdut.use_a)
let use_b = v(xdut.use_b)
wrdata vgs.txt vgs_p vgs_n use_a use_b v(vdd) v(inp)
.endc
.end
