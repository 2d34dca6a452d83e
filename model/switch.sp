* Cutwell switch on-resistance for the model
.include ../circuits/bootstrap_switch.spice

* The gate is driven from the bench through 1 kohm, a set VGS above the input source, while
* both boost networks refresh and the pull-down is off. A source 50 mV below the input
* draws about 0.2 mA through Ms and 200 ohm.

* supplies and VB
Vddclk vddclk 0 {vddclk}
Vvb vb_source 0 0.78
Rvb vb_source vb 100

* idle phases: both networks refresh, no use, pull-down off
Vuse use 0 0
Vground ground 0 {vddclk}
Vrefb refb 0 0
Vpd pd 0 0

* input, load and gate
Vin in_source 0 0.5
Rin in_source in 50
Vload load_source in_source -0.05
Rload load_source a 200
Vgate gate_source in_source 0.7
Rgate gate_source gate 1k

Xswitch in a gate vb use use ground ground refb refb pd vddclk 0 bootstrap_switch

.control
dc Vin 0.25 0.75 0.025 Vgate 0.45 1.0 0.01
set wr_singlescale
set wr_vecnames
let current = i(Vload)
let vds = v(in) - v(a)
let vgs = v(gate) - (v(in) + v(a))/2
let vin = (v(in) + v(a))/2
wrdata switch.txt current vds vgs vin
.endc
.end
