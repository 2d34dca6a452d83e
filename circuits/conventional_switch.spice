* Conventional bootstrapped switch

* inverter on vddclk
.subckt conventional_inverter in out vddclk vss
XMP out in vddclk vddclk sg13_lv_pmos w=2u l=0.13u ng=1
XMN out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends conventional_inverter

* two-input NOR on vddclk
.subckt conventional_nor a b out vddclk vss
XMPA mid a vddclk vddclk sg13_lv_pmos w=1u l=0.13u ng=1
XMPB out b mid vddclk sg13_lv_pmos w=1u l=0.13u ng=1
XMNA out a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNB out b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends conventional_nor

.subckt conventional_switch in a p1 pd vdd vddclk vss
* main switch
XMS in gate a vss sg13_lv_nmos w=16u l=0.13u ng=4 ; Ron matched to the bootstrap switch at 0.5 V input

* phase drivers on vddclk, as in the bootstrap switch
Xp1n p1 p1n vddclk vss conventional_inverter
Xp1v p1n p1v vddclk vss conventional_inverter
Xpdn pd pdn vddclk vss conventional_inverter
Xpdv pdn pdv vddclk vss conventional_inverter

* boost capacitor
XC t b cap_cmim w=36.5u l=36.5u ; 2 pF, within 5 % of each Cutwell network

* recharge from vdd
* Only the recharge path sits on vdd, so the comparison with Cutwell differs in where the boost
* capacitor recharges from and nowhere else.
XMT vdd gate t t sg13_lv_pmos w=2u l=0.13u ng=1 ; on while the gate is low, recharges in a few ns

* bottom plate to ground
XMG b pdv vss vss sg13_lv_nmos w=10u l=0.13u ng=2

* bottom plate held at start of track
* The plate stays grounded after p1 rises until the gate is up, so that it does not dip below vss.
XMGH b hold vss vss sg13_lv_nmos w=4u l=0.13u ng=1
Xnor p1n dn hold vddclk vss conventional_nor ; dn is the gate clipped by XMD1 to below vddclk

* bottom plate to input
XMI in gate b vss sg13_lv_nmos w=4u l=0.13u ng=1

* use switch to the gate
XMU t p gate t sg13_lv_pmos w=4u l=0.13u ng=1

* use switch gate drive
XMPU t gate p t sg13_lv_pmos w=0.3u l=0.5u ng=1 ; weak, so the pull-down wins at the start of track
XMPC p t q vss sg13_lv_nmos w=1u l=0.13u ng=1 ; cascode, holds off p while it sits at the top plate
XMPS q p1v b vss sg13_lv_nmos w=1u l=0.13u ng=1 ; starts the boost
XMPH q gate b vss sg13_lv_nmos w=1u l=0.13u ng=1 ; holds p at the bottom plate during track

* gate pull-down
XMD1 gate vddclk dn vss sg13_lv_nmos w=4u l=0.13u ng=1 ; cascode for a gate boosted to nearly 2 V
XMD2 dn pdv vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* wiring estimates
XCW gate vss cparasitic c=20f ; estimate: same gate route as the bootstrap switch
XCWB b vss cparasitic c=15f ; estimate: Metal5 bottom plate over substrate
.ends conventional_switch
