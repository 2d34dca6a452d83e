* Sampling instant under clock supply ripple
.param fripple={119/64*20e6} vddclk_ripple=0.05 tstop=1.1u

* rippled and quiet clock supplies
* Both ramp from zero over 30 ns, as in the other benches. The ripple source sits in series with the
* first ramp, square with 1 ns edges on bin 119 of 64.
Vddclk vddclk_ramp 0 pwl(0 0 30n {vddclk})
Vddclk_ripple vddclk_source vddclk_ramp pulse({-vddclk_ripple/2} {vddclk_ripple/2} 3n 1n 1n {0.5/fripple-1n} {1/fripple})
Rddclk vddclk_source vddclk 1
Vddclk_quiet vddclk_quiet_source 0 pwl(0 0 30n {vddclk})
Rddclk_quiet vddclk_quiet_source vddclk_quiet 1

* clock and run from shared sources, each copy through its own 50 ohm
Vclk clk_source 0 pulse(0 {vddclk} 50n 200p 200p {0.5/20e6-200p} {1/20e6})
Rclk clk_source clk 50
Rclk_quiet clk_source clk_quiet 50
Vrun run_source 0 pwl(0 0 100n 0 100.2n {vddclk})
Rrun run_source run 50
Rrun_quiet run_source run_quiet 50

* input through the source and switch resistance
* A full-scale sine at fs/2 crosses zero at every sampling instant, about 0.6 ns after clk's
* fall, where it slews 28 mV/ns differentially. The same sources drive both copies.
Vinp inp_source 0 sin(0.5 0.225 10e6 75.7n)
Vinn inn_source 0 sin(0.5 -0.225 10e6 75.7n)
Rinp inp_source ap 100
Rinn inn_source an 100
Rinp_quiet inp_source ap_quiet 100
Rinn_quiet inn_source an_quiet 100
Vcm vcm_source 0 0.3
Rcm vcm_source vcm 50
Rcm_quiet vcm_source vcm_quiet 50

* clock generators, rippled and quiet
Xclock clk run p1 p1e p2 p2b pd use_a use_b gnd_a gnd_b refb_a refb_b vddclk 0 clock_generator
Xclock_quiet clk_quiet run_quiet p1_quiet p1e_quiet p2_quiet p2b_quiet pd_quiet use_a_quiet use_b_quiet gnd_a_quiet gnd_b_quiet refb_a_quiet refb_b_quiet vddclk_quiet 0 clock_generator

* sampling networks with their next stages
Xnetwork ap an outp outn vcm p1e p2 p2b vddclk 0 sampling_network
Xnetwork_quiet ap_quiet an_quiet outp_quiet outn_quiet vcm_quiet p1e_quiet p2_quiet p2b_quiet vddclk_quiet 0 sampling_network
XCLp outp 0 cap_cmim w=18.26u l=18.26u ; C_L, 0.5 pF
XCLn outn 0 cap_cmim w=18.26u l=18.26u
XCLp_quiet outp_quiet 0 cap_cmim w=18.26u l=18.26u
XCLn_quiet outn_quiet 0 cap_cmim w=18.26u l=18.26u

* load the switch phases as th_core and the conventional switch do
XCuse_a use_a 0 cap_cmim w=8.94u l=8.94u ; 120 fF, two bootstrap switch halves
XCuse_b use_b 0 cap_cmim w=8.94u l=8.94u
XCgnd_a gnd_a 0 cap_cmim w=8.94u l=8.94u
XCgnd_b gnd_b 0 cap_cmim w=8.94u l=8.94u
XCrefb_a refb_a 0 cap_cmim w=8.94u l=8.94u
XCrefb_b refb_b 0 cap_cmim w=8.94u l=8.94u
XCpd pd 0 cap_cmim w=8.94u l=8.94u
XCp1 p1 0 cap_cmim w=3.65u l=3.65u ; 20 fF, comparison switch buffers
XCuse_a_quiet use_a_quiet 0 cap_cmim w=8.94u l=8.94u
XCuse_b_quiet use_b_quiet 0 cap_cmim w=8.94u l=8.94u
XCgnd_a_quiet gnd_a_quiet 0 cap_cmim w=8.94u l=8.94u
XCgnd_b_quiet gnd_b_quiet 0 cap_cmim w=8.94u l=8.94u
XCrefb_a_quiet refb_a_quiet 0 cap_cmim w=8.94u l=8.94u
XCrefb_b_quiet refb_b_quiet 0 cap_cmim w=8.94u l=8.94u
XCpd_quiet pd_quiet 0 cap_cmim w=8.94u l=8.94u
XCp1_quiet p1_quiet 0 cap_cmim w=3.65u l=3.65u

* estimated wire loads of the phases to the core
XCw_p1e p1e 0 cparasitic c=15f
XCw_p2 p2 0 cparasitic c=15f
XCw_p2b p2b 0 cparasitic c=15f
XCw_p1e_quiet p1e_quiet 0 cparasitic c=15f
XCw_p2_quiet p2_quiet 0 cparasitic c=15f
XCw_p2b_quiet p2b_quiet 0 cparasitic c=15f

.tran 0.1n {tstop}
.save v(outp) v(outn) v(outp_quiet) v(outn_quiet) v(p1e) v(p1e_quiet) v(p2) v(p2_quiet)

.control
run
set wr_singlescale
set wr_vecnames
let held = v(outp) - v(outn)
let held_quiet = v(outp_quiet) - v(outn_quiet)
let p1e = v(p1e)
let p1e_quiet = v(p1e_quiet)
let p2 = v(p2)
let p2_quiet = v(p2_quiet)
wrdata sampling_shift.txt held held_quiet p1e p1e_quiet p2 p2_quiet
.endc
.end
