* Cutwell track-and-hold
.subckt cutwell inp inn outp outn vcm vref ibias clk run vb_en vdd vddclk vss

* boost voltage
Xvb vref ibias vb vb_en vb_loop vb_loop vdd vss vb_generator

* phases
Xclock clk run p1 p1e p2 p2b pd use_a use_b gnd_a gnd_b refb_a refb_b vddclk vss clock_generator

* core
Xcore inp inn outp outn gate_p gate_n vcm vb use_a use_b gnd_a gnd_b refb_a refb_b pd p1e p2 p2b vddclk vss th_core

* estimated wire loads
XCw_vb vb vss cparasitic c=20f          ; VB from the generator to the core, about 200 um
XCw_use_a use_a vss cparasitic c=15f    ; phase routes across the core, about 150 um each
XCw_use_b use_b vss cparasitic c=15f
XCw_gnd_a gnd_a vss cparasitic c=15f
XCw_gnd_b gnd_b vss cparasitic c=15f
XCw_refb_a refb_a vss cparasitic c=15f
XCw_refb_b refb_b vss cparasitic c=15f
XCw_pd pd vss cparasitic c=15f
XCw_p1e p1e vss cparasitic c=15f
XCw_p2 p2 vss cparasitic c=15f
XCw_p2b p2b vss cparasitic c=15f
.ends cutwell
