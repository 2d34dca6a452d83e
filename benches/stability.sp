* VB generator loop stability and supply rejection

.param iload=0
.param vref_v=0.27
.param tv=0 ti=0 vdd_ac=0

* supplies and references
Vsup vsup 0 dc {vdd} ac {vdd_ac}
Rsup vsup vdd 1
Ven ven 0 dc {vddclk}
Ren ven vb_en 1k
Vref vref_src 0 dc {vref_v}
Rref vref_src vref 1k
Ibias vdd ibias dc 5u

Xgen vref ibias vb vb_en y y2 vdd 0 vb_generator_schematic

* loop probe at M2's gate
Vtian y y2 dc 0 ac {tv}
Itian 0 y2 dc 0 ac {ti}

* load
Iload vb 0 dc {iload}
* The two 2.1 pF boost capacitors, each behind its refresh switch, are lumped as 4.2 pF through 2 kohm.
Rrefresh vb vbr 2k
XCrefresh vbr 0 cap_cmim w=52.75u l=52.75u

.control
save v(vb) v(vdd) i(vsup) v(y) v(y2) i(vtian)

* Find the operating point
op
let vb_v = v(vb)
let idd_ua = -i(vsup)*1e6
print vb_v idd_ua

* Sweep vdd for the DC slope
dc vsup 1.0 1.4 0.005
let slope = abs(deriv(v(vb)))*100
let dvb_dvdd_pct = vecmax(slope)
print dvb_dvdd_pct

* Inject a voltage at M2's gate
alterparam tv=1
reset
ac dec 40 1k 1g
let vy1 = v(y)
let vx1 = v(y2)

* Inject a current at M2's gate
alterparam tv=0
alterparam ti=1
reset
ac dec 40 1k 1g
let i2 = i(vtian)

* Combine the two runs into the loop gain
let tvr = -ac1.vy1/ac1.vx1
let tir = -i2/(1+i2)
let tloop = (tvr*tir - 1)/(tvr + tir + 2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac unity_hz when tdb=0 fall=1
meas ac tph_u find tph at=unity_hz
let phase_margin_deg = 180 + tph_u
let unity_mhz = unity_hz/1e6
print phase_margin_deg unity_mhz

* Drive vdd for the supply rejection
alterparam ti=0
alterparam vdd_ac=1
reset
ac lin 3 37e6 185e6
let psr = db(v(vb)/v(vdd))
let psr37_db = psr[0]
let psr111_db = psr[1]
let psr185_db = psr[2]
let vb_ripple_mvpp37 = 100*mag(v(vb)[0]/v(vdd)[0])
print psr37_db psr111_db psr185_db vb_ripple_mvpp37
.endc

.end
