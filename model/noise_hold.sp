* Cutwell core noise in hold, for the model
.include ../circuits/th_core.spice
.param vref_v=0.27

* The hold short joins the input plates and the output plates float. Their DC levels are
* set by leakage, which the integration from 1 MHz leaves out, so only the short's noise and
* that of the switches next to it are counted. KLU gives wrong .noise results, so the
* sparse solver is used.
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

* hold phases, both networks refreshing and the gates pulled down
Vuse_a use_a 0 0
Vuse_b use_b 0 0
Vgnd_a gnd_a 0 {vddclk}
Vgnd_b gnd_b 0 {vddclk}
Vrefb_a refb_a 0 0
Vrefb_b refb_b 0 0
Vpd pd 0 {vddclk}
Vp1e p1e 0 0
Vp2 p2 0 {vddclk}
Vp2b p2b 0 0

* inputs
Vinp inp_source 0 dc 0.5 ac 1
Vinn inn_source 0 0.5
Rinp inp_source inp 50
Rinn inn_source inn 50

* core and next stage
Xcore inp inn outp outn gate_p gate_n vcm vb use_a use_b gnd_a gnd_b refb_a refb_b pd p1e p2 p2b vddclk 0 th_core
XCload_p outp 0 cap_cmim w=18.26u l=18.26u   ; 0.5 pF next-stage input
XCload_n outn 0 cap_cmim w=18.26u l=18.26u

.control
op
noise v(outp,outn) Vinp dec 20 1meg 10g
setplot noise2
let hold_v = onoise_total
print hold_v
.endc
.end
