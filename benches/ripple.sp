* Cutwell and conventional switch under supply ripple
.include ../circuits/th_core.spice
.param fin={29/64*20e6} fripple={119/64*20e6} vref_v=0.27 tstop=3.8u

* rippled and quiet switch supplies, 100 mVpp square with 1 ns edges
* The clock supply ramps from zero, since the operating point fails with it up. It ramps over
* 30 ns, so that no timestep carries the logic far through its threshold. Over 2 ns, one step of
* 0.2 V at ss_cold stopped a mismatch sample of the sfdr bench on 'timestep too small'.
Vdd vdd_source 0 pulse({vdd-0.05} {vdd+0.05} 3n 1n 1n {0.5/fripple-1n} {1/fripple})
Rdd vdd_source vdd 1
Vdd_quiet vdd_quiet_source 0 {vdd}
Rdd_quiet vdd_quiet_source vdd_quiet 1
Vddclk vddclk_source 0 pwl(0 0 30n {vddclk})
Rddclk vddclk_source vddclk 1

* references and bias, one set for each copy
Vref vref_source 0 {vref_v}
Rref vref_source vref 1k
Rref_quiet vref_source vref_quiet 1k
Ibias vdd ibias 5u
Ibias_quiet vdd_quiet ibias_quiet 5u
Vcm vcm_source 0 0.3
Rcm vcm_source vcm 50

* clock and control
Vclk clk_source 0 pulse(0 {vddclk} 50n 200p 200p {0.5/20e6-200p} {1/20e6})
Rclk clk_source clk 50
Vrun run_source 0 pwl(0 0 100n 0 100.2n {vddclk})
Rrun run_source run 50
Ven en_source 0 {vddclk}
Ren en_source vb_en 50

* identical inputs on bin 29, one pair for each circuit
Vinp inp_source 0 sin(0.5 0.225 {fin})
Vinn inn_source 0 sin(0.5 -0.225 {fin})
Rinp inp_source inp 50
Rinn inn_source inn 50
Rinp_quiet inp_source inp_quiet 50
Rinn_quiet inn_source inn_quiet 50
Rinp_conv inp_source inp_conv 50
Rinn_conv inn_source inn_conv 50
Rinp_conv_quiet inp_source inp_conv_quiet 50
Rinn_conv_quiet inn_source inn_conv_quiet 50

* shared clock generator
Xclock clk run p1 p1e p2 p2b pd use_a use_b gnd_a gnd_b refb_a refb_b vddclk 0 clock_generator

* Cutwell, rippled and quiet
Xvb vref ibias vb vb_en vb_loop vb_loop vdd 0 vb_generator
Xcore inp inn outp outn gate_p gate_n vcm vb use_a use_b gnd_a gnd_b refb_a refb_b pd p1e p2 p2b vddclk 0 th_core
Xvb_quiet vref_quiet ibias_quiet vb_quiet vb_en vb_loop_quiet vb_loop_quiet vdd_quiet 0 vb_generator
Xcore_quiet inp_quiet inn_quiet outp_quiet outn_quiet gate_p_quiet gate_n_quiet vcm vb_quiet use_a use_b gnd_a gnd_b refb_a refb_b pd p1e p2 p2b vddclk 0 th_core

* conventional switch, rippled and quiet
* The logic of both copies runs on vddclk, as Cutwell's does, and only the recharge comes from vdd.
Xconv_p inp_conv ap_conv p1 pd vdd vddclk 0 conventional_switch
Xconv_n inn_conv an_conv p1 pd vdd vddclk 0 conventional_switch
Xsampling_conv ap_conv an_conv outp_conv outn_conv vcm p1e p2 p2b vddclk 0 sampling_network
Xconv_quiet_p inp_conv_quiet ap_conv_quiet p1 pd vdd_quiet vddclk 0 conventional_switch
Xconv_quiet_n inn_conv_quiet an_conv_quiet p1 pd vdd_quiet vddclk 0 conventional_switch
Xsampling_conv_quiet ap_conv_quiet an_conv_quiet outp_conv_quiet outn_conv_quiet vcm p1e p2 p2b vddclk 0 sampling_network

* estimated plate wiring of the conventional sampling networks, which no extraction covers
XCw_ap_conv ap_conv 0 cparasitic c=8f          ; Metal5 plate 25.8 um square over field oxide
XCw_an_conv an_conv 0 cparasitic c=8f
XCw_ap_conv_quiet ap_conv_quiet 0 cparasitic c=8f
XCw_an_conv_quiet an_conv_quiet 0 cparasitic c=8f
XCw_outp_conv outp_conv 0 cparasitic c=3f      ; top plate route to Mb and the output
XCw_outn_conv outn_conv 0 cparasitic c=3f
XCw_outp_conv_quiet outp_conv_quiet 0 cparasitic c=3f
XCw_outn_conv_quiet outn_conv_quiet 0 cparasitic c=3f

* next stages
XCload_p outp 0 cap_cmim w=18.26u l=18.26u   ; 0.5 pF next-stage input on every output
XCload_n outn 0 cap_cmim w=18.26u l=18.26u
XCload_quiet_p outp_quiet 0 cap_cmim w=18.26u l=18.26u
XCload_quiet_n outn_quiet 0 cap_cmim w=18.26u l=18.26u
XCload_conv_p outp_conv 0 cap_cmim w=18.26u l=18.26u
XCload_conv_n outn_conv 0 cap_cmim w=18.26u l=18.26u
XCload_conv_quiet_p outp_conv_quiet 0 cap_cmim w=18.26u l=18.26u
XCload_conv_quiet_n outn_conv_quiet 0 cap_cmim w=18.26u l=18.26u

* estimated wire loads of the shared phases, as in the top level
XCw_use_a use_a 0 cparasitic c=15f
XCw_use_b use_b 0 cparasitic c=15f
XCw_gnd_a gnd_a 0 cparasitic c=15f
XCw_gnd_b gnd_b 0 cparasitic c=15f
XCw_refb_a refb_a 0 cparasitic c=15f
XCw_refb_b refb_b 0 cparasitic c=15f
XCw_pd pd 0 cparasitic c=15f
XCw_p1e p1e 0 cparasitic c=15f
XCw_p2 p2 0 cparasitic c=15f
XCw_p2b p2b 0 cparasitic c=15f
XCw_vb vb 0 cparasitic c=20f
XCw_vb_quiet vb_quiet 0 cparasitic c=20f

.tran 0.5n {tstop}
.save v(outp) v(outn) v(outp_quiet) v(outn_quiet) v(outp_conv) v(outn_conv) v(outp_conv_quiet) v(outn_conv_quiet) v(vb) v(vb_quiet) v(p1e) v(p2)

.control
run
* print the transient's counts and CPU time for the bench time table
rusage traniter tranpoints accept rejected trantime tranloadtime
set wr_singlescale
set wr_vecnames
let held = v(outp) - v(outn)
let held_quiet = v(outp_quiet) - v(outn_quiet)
let held_conv = v(outp_conv) - v(outn_conv)
let held_conv_quiet = v(outp_conv_quiet) - v(outn_conv_quiet)
let vb_q = v(vb_quiet)
wrdata ripple.txt held held_quiet held_conv held_conv_quiet v(vb) vb_q v(p1e) v(p2)
.endc
.end
