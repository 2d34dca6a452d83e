* Cutwell track-and-hold core
.subckt th_core inp inn outp outn gate_p gate_n vcm vb use_a use_b gnd_a gnd_b refb_a refb_b pd p1e p2 p2b vddclk vss

* input switches
Xswitch_p inp ap gate_p vb use_a use_b gnd_a gnd_b refb_a refb_b pd vddclk vss bootstrap_switch
Xswitch_n inn an gate_n vb use_a use_b gnd_a gnd_b refb_a refb_b pd vddclk vss bootstrap_switch

* hold capacitors and bottom-plate switches
Xsampling ap an outp outn vcm p1e p2 p2b vddclk vss sampling_network
.ends th_core
