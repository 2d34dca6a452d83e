* Cutwell boost capacitors under supply ripple, for the model
.include ../circuits/th_core.spice
.include phases.spice
.param fripple={119/64*20e6} vref_v=0.27 r0=80n tstop=1010n

* rippled and quiet copies on one set of phases, sharing every timestep
* The input is a steady 0.5 V on both sides. The gate drive of the rippled copy less that of
* the quiet copy, read in mid-track, is the ripple that the serving boost capacitor holds.

* rippled and quiet switch supplies, 100 mVpp square with 1 ns edges
* The square starts from its low level, so the quiet supply steps from there to the square's
* mean with its first edge. Both VB generators then share the slow settling of that step.
Vdd vdd_source 0 pulse({vdd-0.05} {vdd+0.05} 3n 1n 1n {0.5/fripple-1n} {1/fripple})
Rdd vdd_source vdd 1
Vdd_quiet vdd_quiet_source 0 pwl(0 {vdd-0.05} 3n {vdd-0.05} 4n {vdd})
Rdd_quiet vdd_quiet_source vdd_quiet 1
Vddclk vddclk_source 0 {vddclk}
Rddclk vddclk_source vddclk 1

* references and bias, one set for each copy
Vref vref_source 0 {vref_v}
Rref vref_source vref 1k
Rref_quiet vref_source vref_quiet 1k
Ibias vdd ibias 5u
Ibias_quiet vdd_quiet ibias_quiet 5u
Ven en_source 0 {vddclk}
Ren en_source vb_en 50
Vcm vcm_source 0 0.3
Rcm vcm_source vcm 50

* steady input
Vinp inp_source 0 0.5
Vinn inn_source 0 0.5
Rinp inp_source inp 50
Rinn inn_source inn 50
Rinp_quiet inp_source inp_quiet 50
Rinn_quiet inn_source inn_quiet 50

* rippled copy
Xvb vref ibias vb vb_en vb_loop vb_loop vdd 0 vb_generator
Xcore inp inn outp outn gate_p gate_n vcm vb use_a use_b gnd_a gnd_b refb_a refb_b pd p1e p2 p2b vddclk 0 th_core
XCload_p outp 0 cap_cmim w=18.26u l=18.26u   ; 0.5 pF next-stage input
XCload_n outn 0 cap_cmim w=18.26u l=18.26u
XCw_vb vb 0 cparasitic c=20f

* quiet copy
Xvb_quiet vref_quiet ibias_quiet vb_quiet vb_en vb_loop_quiet vb_loop_quiet vdd_quiet 0 vb_generator
Xcore_quiet inp_quiet inn_quiet outp_quiet outn_quiet gate_p_quiet gate_n_quiet vcm vb_quiet use_a use_b gnd_a gnd_b refb_a refb_b pd p1e p2 p2b vddclk 0 th_core
XCload_quiet_p outp_quiet 0 cap_cmim w=18.26u l=18.26u
XCload_quiet_n outn_quiet 0 cap_cmim w=18.26u l=18.26u
XCw_vb_quiet vb_quiet 0 cparasitic c=20f

.tran 0.2n {tstop}
.save v(gate_p) v(gate_n) v(inp) v(inn) v(gate_p_quiet) v(gate_n_quiet) v(inp_quiet) v(inn_quiet) v(use_a) v(use_b) v(vb) v(vb_quiet)

.control
run
set wr_singlescale
set wr_vecnames
let ripple_p = (v(gate_p) - v(inp)) - (v(gate_p_quiet) - v(inp_quiet))
let ripple_n = (v(gate_n) - v(inn)) - (v(gate_n_quiet) - v(inn_quiet))
let vb_ripple = v(vb) - v(vb_quiet)
wrdata refresh.txt ripple_p ripple_n vb_ripple v(use_a) v(use_b)
.endc
.end
