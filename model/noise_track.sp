* Cutwell core noise in track, for the model
.include ../circuits/th_core.spice
.param vref_v=0.27 vgs_track=0.7

* Network A serves and the output plates are held at vcm. The boosted gate has no DC level
* of its own, so each gate is driven vgs_track above its input source through a noiseless
* 1 kohm. The noise across each hold capacitor is integrated from 1 MHz to 10 GHz. KLU
* gives wrong .noise results, so the sparse solver is used.
.options sparse

* supplies
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Vddclk vddclk 0 {vddclk}

* VB from its generator
Vref vref_source 0 {vref_v}
Rref vref_source vref 1k
Ibias vdd ibias 5u
Ven en_source 0 {vddclk}
Ren en_source vb_en 50
Xvb vref ibias vb vb_en vb_loop vb_loop vdd 0 vb_generator

* vcm
Vcm vcm_source 0 0.3
Rcm vcm_source vcm 50

* track phases, network A in use
Vuse_a use_a 0 {vddclk}
Vuse_b use_b 0 0
Vgnd_a gnd_a 0 0
Vgnd_b gnd_b 0 {vddclk}
Vrefb_a refb_a 0 {vddclk}
Vrefb_b refb_b 0 0
Vpd pd 0 0
Vp1e p1e 0 {vddclk}
Vp2 p2 0 0
Vp2b p2b 0 {vddclk}

* inputs and gate drive
Vinp inp_source 0 dc 0.5 ac 1
Vinn inn_source 0 0.5
Rinp inp_source inp 50
Rinn inn_source inn 50
Vgate_p gate_p_source inp_source {vgs_track}
Rgate_p gate_p_source gate_p 1k noisy=0
Vgate_n gate_n_source inn_source {vgs_track}
Rgate_n gate_n_source gate_n 1k noisy=0

* core and next stage
Xcore inp inn outp outn gate_p gate_n vcm vb use_a use_b gnd_a gnd_b refb_a refb_b pd p1e p2 p2b vddclk 0 th_core
XCload_p outp 0 cap_cmim w=18.26u l=18.26u   ; 0.5 pF next-stage input
XCload_n outn 0 cap_cmim w=18.26u l=18.26u

.control
op
let gate_drive_p = v(gate_p) - v(inp)
let gate_drive_n = v(gate_n) - v(inn)
print gate_drive_p gate_drive_n
noise v(xcore.ap,outp) Vinp dec 20 1meg 10g
setplot noise2
let track_p_v = onoise_total
print track_p_v
noise v(xcore.an,outn) Vinp dec 20 1meg 10g
setplot noise4
let track_n_v = onoise_total
print track_n_v
.endc
.end
