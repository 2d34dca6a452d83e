* Sampling network

.subckt sampling_network ap an outp outn vcm p1e p2 p2b vddclk vss

* place the hold capacitors
* The bottom plate (MINUS) faces the substrate and is placed on the input side. Its parasitic
* then sits on ap and an, which the hold short joins, and does not lower the held gain.
XChp outp ap cap_cmim w=25.8u l=25.8u ; 1 pF, sets kT/C and the gain with C_L
XChn outn an cap_cmim w=25.8u l=25.8u ; matches XChp

* switch the output plates to vcm
XMbp outp p1e vcm vss sg13_lv_nmos w=36u l=0.13u ng=12 ; about 75 ohm at ss_cold with VGS = vddclk - 0.30 V
XMbn outn p1e vcm vss sg13_lv_nmos w=36u l=0.13u ng=12 ; same orientation as XMbp

* short the input plates
XMsn ap p2 an vss sg13_lv_nmos w=8u l=0.13u ng=4 ; a few kilohm at ss_cold with a 0.5 V common mode
XMsp ap p2b an vddclk sg13_lv_pmos w=16u l=0.13u ng=8 ; carries the upper half of the input range

* decouple vcm
XCvcm vcm vss cap_cmim w=52u l=52u ; 4 pF, absorbs the reset charge of both outputs

.ends sampling_network
