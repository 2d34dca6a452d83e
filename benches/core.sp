* Cutwell core held gain
.param step=20m

* supplies and VB
Vddclk vddclk 0 {vddclk}
Vvb vb_source 0 0.78
Rvb vb_source vb 100
XCvb vb 0 cap_cmim w=115.5u l=115.5u ; 20 pF decoupling

* bottom-plate reference
Vcm vcm_source 0 0.3
Rcm vcm_source vcm 50

* phases, 200 ps edges through 50 ohm
* Network A serves the tracks of cycles 0 and 2, network B those of cycles 1 and 3.
Vuse_a use_a_source 0 PWL(0n 0 21n 0 21.2n {vddclk} 43.5n {vddclk} 43.7n 0 121n 0 121.2n {vddclk} 143.5n {vddclk} 143.7n 0)
Ruse_a use_a_source use_a 50
Vuse_b use_b_source 0 PWL(0n 0 71n 0 71.2n {vddclk} 93.5n {vddclk} 93.7n 0 171n 0 171.2n {vddclk} 193.5n {vddclk} 193.7n 0)
Ruse_b use_b_source use_b 50
Vgnd_a gnd_a_source 0 PWL(0n {vddclk} 20.5n {vddclk} 20.7n 0 44n 0 44.2n {vddclk} 120.5n {vddclk} 120.7n 0 144n 0 144.2n {vddclk})
Rgnd_a gnd_a_source gnd_a 50
Vgnd_b gnd_b_source 0 PWL(0n {vddclk} 70.5n {vddclk} 70.7n 0 94n 0 94.2n {vddclk} 170.5n {vddclk} 170.7n 0 194n 0 194.2n {vddclk})
Rgnd_b gnd_b_source gnd_b 50
Vrefb_a refb_a_source 0 PWL(0n 0 5n 0 5.2n {vddclk} 48n {vddclk} 48.2n 0 98n 0 98.2n {vddclk} 148n {vddclk} 148.2n 0 198n 0 198.2n {vddclk})
Rrefb_a refb_a_source refb_a 50
Vrefb_b refb_b_source 0 PWL(0n 0 48n 0 48.2n {vddclk} 98n {vddclk} 98.2n 0 148n 0 148.2n {vddclk} 198n {vddclk} 198.2n 0)
Rrefb_b refb_b_source refb_b 50
Vpd pd_source 0 PWL(0n {vddclk} 20.5n {vddclk} 20.7n 0 44.5n 0 44.7n {vddclk} 70.5n {vddclk} 70.7n 0 94.5n 0 94.7n {vddclk} 120.5n {vddclk} 120.7n 0 144.5n 0 144.7n {vddclk} 170.5n {vddclk} 170.7n 0 194.5n 0 194.7n {vddclk})
Rpd pd_source pd 50
Vp1e p1e_source 0 PWL(0n 0 21n 0 21.2n {vddclk} 43n {vddclk} 43.2n 0 71n 0 71.2n {vddclk} 93n {vddclk} 93.2n 0 121n 0 121.2n {vddclk} 143n {vddclk} 143.2n 0 171n 0 171.2n {vddclk} 193n {vddclk} 193.2n 0)
Rp1e p1e_source p1e 50
Vp2 p2_source 0 PWL(0n {vddclk} 19.5n {vddclk} 19.7n 0 47n 0 47.2n {vddclk} 69.5n {vddclk} 69.7n 0 97n 0 97.2n {vddclk} 119.5n {vddclk} 119.7n 0 147n 0 147.2n {vddclk} 169.5n {vddclk} 169.7n 0 197n 0 197.2n {vddclk})
Rp2 p2_source p2 50
Vp2b p2b_source 0 PWL(0n 0 19.5n 0 19.7n {vddclk} 47n {vddclk} 47.2n 0 69.5n 0 69.7n {vddclk} 97n {vddclk} 97.2n 0 119.5n 0 119.7n {vddclk} 147n {vddclk} 147.2n 0 169.5n 0 169.7n {vddclk} 197n {vddclk} 197.2n 0)
Rp2b p2b_source p2b 50

* zero differential input, then a small step in the hold after cycle 1
Vinp inp_source 0 PWL(0 0.5 100n 0.5 101n {0.5 + step/2})
Vinn inn_source 0 PWL(0 0.5 100n 0.5 101n {0.5 - step/2})
Rinp inp_source inp 50
Rinn inn_source inn 50

* device under test and next stage
Xcore inp inn outp outn gate_p gate_n vcm vb use_a use_b gnd_a gnd_b refb_a refb_b pd p1e p2 p2b vddclk 0 th_core
XCload_p outp 0 cap_cmim w=18.26u l=18.26u ; 0.5 pF next-stage input
XCload_n outn 0 cap_cmim w=18.26u l=18.26u

.save v(outp) v(outn) v(inp) v(inn)

.control
tran 20p 220n

* read the held output near the end of each hold
let held = v(outp) - v(outn)
meas tran zero_a find held at=69n
meas tran zero_b find held at=119n
meas tran step_a find held at=169n
meas tran step_b find held at=219n

* take the gain from the step, once for each network, and the input-referred offset
let input = v(inp) - v(inn)
meas tran input_zero find input at=69n
meas tran input_step find input at=219n
let step = input_step - input_zero
let gain_a = (zero_a - step_a)/step
let gain_b = (zero_b - step_b)/step
let gain = (gain_a + gain_b)/2
let offset_mv = -1000*(zero_a + zero_b)/2/gain
echo "gain_a = $&gain_a"
echo "gain_b = $&gain_b"
echo "gain = $&gain"
echo "offset_mv = $&offset_mv"
.endc
.end
