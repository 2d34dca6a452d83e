* Cutwell bootstrapped switch

* inverter on vddclk
.subckt boost_inverter in out vddclk vss
XMP out in vddclk vddclk sg13_lv_pmos w=1u l=0.13u ng=1 ; drives two small gates only
XMN out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends boost_inverter

* two-input NOR on vddclk
.subckt boost_nor a b out vddclk vss
XMPA mid a vddclk vddclk sg13_lv_pmos w=1u l=0.13u ng=1
XMPB out b mid vddclk sg13_lv_pmos w=1u l=0.13u ng=1
XMNA out a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNB out b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; its input ld stops a threshold below vddclk, so it must outdrive the PMOS stack there to release the plate early
.ends boost_nor

* boost network
.subckt boost_network in gate t b vb use ground refb vddclk vss
* boost capacitor
XCX t b cap_cmim w=38.1u l=36.5u ; 2.09 pF against about 90 fF from the boosted node to nets that stay put sets the input term of the VGS spread; as wide as the network allows

* refresh from VB
XMR1 r refb vb r sg13_lv_pmos w=2u l=0.13u ng=1 ; about 2 kohm in series with XMR2, tau 8 ns against a 50 ns refresh
XMR2 t l r t sg13_lv_pmos w=2u l=0.13u ng=1 ; turns off by itself once the network is boosted

* bottom plate to ground
XMG b ground vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ; must pull the plate to ground within the 0.3 ns before pd rises

* bottom plate held at start of use
* The plate stays grounded after use rises until l is up, so the first charge taken by the
* gate comes from ground and the floating plate does not dip below vss.
XMGH b hold vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; carries the gate's first charge, about 0.4 mA
Xnor useb ld hold vddclk vss boost_nor ; ld is l clipped by XMLD1 to below vddclk

* bottom plate to input
XMI in l b vss sg13_lv_nmos w=6u l=0.13u ng=2 ; lifts the bottom plate to the input in well under 1 ns

* use switch to the gate
XMU t p gate m sg13_lv_pmos w=3u l=0.5u ng=1 ; long, for under 1 nA of leakage while idle at ff_hot; must still outrun XML at the start of use

* local boosted node
XML t p lm t sg13_lv_pmos w=1.5u l=0.13u ng=1 ; lifts l ahead of the gate, so the floating bottom plate reaches the input early
XMLC lm b l t sg13_lv_pmos w=1.5u l=0.13u ng=1 ; holds XML below 1.32 V while the pull-down below grounds l
XMLD1 l vddclk ld vss sg13_lv_nmos w=2u l=0.13u ng=1 ; outdrives XML and XMLC in series
XMLD2 ld useb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xinv use useb vddclk vss boost_inverter

* use switch gate drive
XMPA t gate p m sg13_lv_pmos w=0.3u l=0.5u ng=1 ; weak, so the pull-down wins at the start of use
XMPB gate t p m sg13_lv_pmos w=0.3u l=0.5u ng=1 ; lifts p to the gate while the other network drives it
XMPC p t q vss sg13_lv_nmos w=1u l=0.13u ng=1 ; cascode, holds off p at up to 1.6 V
XMPS q use b vss sg13_lv_nmos w=1u l=0.13u ng=1 ; starts the boost
XMPH q l b vss sg13_lv_nmos w=1u l=0.13u ng=1 ; holds p at the bottom plate during use

* n-well selector
XMMA t gate m m sg13_lv_pmos w=0.3u l=0.13u ng=1
XMMB gate t m m sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends boost_network

.subckt bootstrap_switch in a gate vb use_a use_b gnd_a gnd_b refb_a refb_b pd vddclk vss
* main switch
XMS in gate a vss sg13_lv_nmos w=60u l=0.13u ng=12 ; Ron near 50 ohm at 0.5 V input with VGS of 0.70 V

* gate pull-down
XMD1 gate vddclk dn vss sg13_lv_nmos w=4u l=0.13u ng=1 ; cascode, neither device sees more than about 1.05 V
XMD2 dn pd vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; pulls the gate below threshold in about 0.3 ns

* boost networks
XA in gate ta ba vb use_a gnd_a refb_a vddclk vss boost_network
XB in gate tb bb vb use_b gnd_b refb_b vddclk vss boost_network
.ends bootstrap_switch
