* Cutwell core, gate drive, tracking and held transfer for the model
.include ../circuits/th_core.spice
.include phases.spice
.param vref_v=0.27 r0=80n tstop=930n

* The runner adds the input sources: a level for each track, applied 10 ns into the track so
* that each step shows the plate's time constant at the final gate drive.

* supplies
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Vddclk vddclk_source 0 {vddclk}
Rddclk vddclk_source vddclk 1

* VB from its generator, settled in the operating point
Vref vref_source 0 {vref_v}
Rref vref_source vref 1k
Ibias vdd ibias 5u
Ven en_source 0 {vddclk}
Ren en_source vb_en 50
Xvb vref ibias vb vb_en vb_loop vb_loop vdd 0 vb_generator
XCw_vb vb 0 cparasitic c=20f

* vcm
Vcm vcm_source 0 0.3
Rcm vcm_source vcm 50

* source impedance
Rinp inp_source inp 50
Rinn inn_source inn 50

* core and next stage
Xcore inp inn outp outn gate_p gate_n vcm vb use_a use_b gnd_a gnd_b refb_a refb_b pd p1e p2 p2b vddclk 0 th_core
XCload_p outp 0 cap_cmim w=18.26u l=18.26u   ; 0.5 pF next-stage input
XCload_n outn 0 cap_cmim w=18.26u l=18.26u

.tran 0.2n {tstop}
.save v(inp_source) v(inn_source) v(inp) v(inn) v(xcore.ap) v(xcore.an) v(gate_p) v(gate_n) v(outp) v(outn) v(p1e) v(p2) v(use_a) v(use_b)

.control
run
set wr_singlescale
set wr_vecnames
let held = v(outp) - v(outn)
let ap = v(xcore.ap)
let an = v(xcore.an)
wrdata core.txt v(inp_source) v(inn_source) v(inp) v(inn) ap an v(gate_p) v(gate_n) held v(p1e) v(p2) v(use_a) v(use_b)
.endc
.end
