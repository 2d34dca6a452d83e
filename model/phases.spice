* Bench phases of the model's block runs
* Track k starts at r0 + k * 50 ns, served by network A for even k and B for odd k. Every edge
* sits where the clock generator puts it at tt, relative to the start of a track, as in the
* pedestal bench. Both networks refresh from the start.
Vuse_a use_a_source 0 pulse(0 {vddclk} {r0-0.1n} 0.2n 0.2n {21.785n-0.2n} 100n)
Vuse_b use_b_source 0 pulse(0 {vddclk} {r0+50n-0.1n} 0.2n 0.2n {21.785n-0.2n} 100n)
Vgnd_a gnd_a_source 0 pulse({vddclk} 0 {r0-0.837n-0.1n} 0.2n 0.2n {23.665n-0.2n} 100n)
Vgnd_b gnd_b_source 0 pulse({vddclk} 0 {r0+49.163n-0.1n} 0.2n 0.2n {23.665n-0.2n} 100n)
Vrefb_a refb_a_source 0 pulse(0 {vddclk} {r0-23.046n-0.1n} 0.2n 0.2n {49.957n-0.2n} 100n)
Vrefb_b refb_b_source 0 pulse(0 {vddclk} {r0+26.981n-0.1n} 0.2n 0.2n {50.072n-0.2n} 100n)
Vpd pd_source 0 pulse({vddclk} 0 {r0-2.584n-0.1n} 0.2n 0.2n {26.378n-0.2n} 50n)
Vp1e p1e_source 0 pulse(0 {vddclk} {r0-0.023n-0.1n} 0.2n 0.2n {21.238n-0.2n} 50n)
Vp2 p2_source 0 pulse({vddclk} 0 {r0-4.255n-0.1n} 0.2n 0.2n {29.398n-0.2n} 50n)
Vp2b p2b_source 0 pulse(0 {vddclk} {r0-4.317n-0.1n} 0.2n 0.2n {29.395n-0.2n} 50n)
Ruse_a use_a_source use_a 50
Ruse_b use_b_source use_b 50
Rgnd_a gnd_a_source gnd_a 50
Rgnd_b gnd_b_source gnd_b 50
Rrefb_a refb_a_source refb_a 50
Rrefb_b refb_b_source refb_b 50
Rpd pd_source pd 50
Rp1e p1e_source p1e 50
Rp2 p2_source p2 50
Rp2b p2b_source p2b 50
