* Cutwell under ripple on either supply
.include ../circuits/cutwell.spice
.include ../circuits/th_core.spice
.param fin={29/64*20e6} fripple={119/64*20e6} vref_v=0.27 tstop=3.8u
.param vdd_ripple=0 vddclk_ripple=0

* rippled supplies, square with 1 ns edges, peak-to-peak amplitudes vdd_ripple and vddclk_ripple
* The clock supply ramps from zero, since the operating point fails with it up. It ramps over
* 30 ns, so that no timestep carries the logic far through its threshold. Over 2 ns, one step of
* 0.2 V at ss_cold stopped a mismatch sample on 'timestep too small'.
* The ripple source sits in series with the ramp, so vddclk starts at minus half the ripple.
Vdd vdd_source 0 pulse({vdd-vdd_ripple/2} {vdd+vdd_ripple/2} 3n 1n 1n {0.5/fripple-1n} {1/fripple})
Rdd vdd_source vdd 1
Vddclk vddclk_ramp 0 pwl(0 0 30n {vddclk})
Vddclk_ripple vddclk_source vddclk_ramp pulse({-vddclk_ripple/2} {vddclk_ripple/2} 3n 1n 1n {0.5/fripple-1n} {1/fripple})
Rddclk vddclk_source vddclk 1

* quiet supplies of the second copy
Vdd_quiet vdd_quiet_source 0 {vdd}
Rdd_quiet vdd_quiet_source vdd_quiet 1
Vddclk_quiet vddclk_quiet_source 0 pwl(0 0 30n {vddclk})
Rddclk_quiet vddclk_quiet_source vddclk_quiet 1

* references and bias, one set for each copy
Vref vref_source 0 {vref_v}
Rref vref_source vref 1k
Rref_quiet vref_source vref_quiet 1k
Ibias vdd ibias 5u
Ibias_quiet vdd_quiet ibias_quiet 5u
Vcm vcm_source 0 0.3
Rcm vcm_source vcm 50
Rcm_quiet vcm_source vcm_quiet 50

* clock and control from shared sources, each copy through its own source resistance
Vclk clk_source 0 pulse(0 {vddclk} 50n 200p 200p {0.5/20e6-200p} {1/20e6})
Rclk clk_source clk 50
Rclk_quiet clk_source clk_quiet 50
Vrun run_source 0 pwl(0 0 100n 0 100.2n {vddclk})
Rrun run_source run 50
Rrun_quiet run_source run_quiet 50
Ven en_source 0 {vddclk}
Ren en_source vb_en 50
Ren_quiet en_source vb_en_quiet 50

* identical inputs on bin 29, one pair for each copy
Vinp inp_source 0 sin(0.5 0.225 {fin})
Vinn inn_source 0 sin(0.5 -0.225 {fin})
Rinp inp_source inp 50
Rinn inn_source inn 50
Rinp_quiet inp_source inp_quiet 50
Rinn_quiet inn_source inn_quiet 50

* Cutwell, rippled and quiet
Xdut inp inn outp outn vcm vref ibias clk run vb_en vdd vddclk 0 cutwell
Xdut_quiet inp_quiet inn_quiet outp_quiet outn_quiet vcm_quiet vref_quiet ibias_quiet clk_quiet run_quiet vb_en_quiet vdd_quiet vddclk_quiet 0 cutwell

* next stages
XCload_p outp 0 cap_cmim w=18.26u l=18.26u   ; 0.5 pF next-stage input on every output
XCload_n outn 0 cap_cmim w=18.26u l=18.26u
XCload_quiet_p outp_quiet 0 cap_cmim w=18.26u l=18.26u
XCload_quiet_n outn_quiet 0 cap_cmim w=18.26u l=18.26u

.tran 0.2n {tstop}
.save v(outp) v(outn) v(outp_quiet) v(outn_quiet) v(xdut.vb) v(xdut_quiet.vb) v(xdut.p1e) v(xdut.p2)

.control
run
set wr_singlescale
set wr_vecnames
let held = v(outp) - v(outn)
let held_quiet = v(outp_quiet) - v(outn_quiet)
let vb = v(xdut.vb)
let vb_quiet = v(xdut_quiet.vb)
let p1e = v(xdut.p1e)
let p2 = v(xdut.p2)
wrdata supply_ripple.txt held held_quiet vb vb_quiet p1e p2
.endc
.end
