* VB generator loop gain, drawn block
.param iload=40u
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

Xgen vref ibias vb vb_en y y2 vdd 0 vb_generator

* loop probe at M2's gate
Vtian y y2 dc 0 ac {tv}
Itian 0 y2 dc 0 ac {ti}

* load and the lumped refresh capacitors
Iload vb 0 dc {iload}
Rrefresh vb vbr 2k
XCrefresh vbr 0 cap_cmim w=52.75u l=52.75u

.control
save v(vb) v(vdd) v(y) v(y2) i(vtian)

* find the operating point
op
let vb_v = v(vb)
print vb_v

* inject a voltage at M2's gate
alterparam tv=1
reset
ac dec 40 1k 1g
let vy1 = v(y)
let vx1 = v(y2)

* inject a current at M2's gate
alterparam tv=0
alterparam ti=1
reset
ac dec 40 1k 1g
let i2 = i(vtian)

* combine the two runs into the loop gain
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

* drive vdd for the supply rejection
alterparam ti=0
alterparam vdd_ac=1
reset
ac lin 3 37e6 185e6
let psr = db(v(vb)/v(vdd))
let psr37_db = psr[0]
let psr111_db = psr[1]
let psr185_db = psr[2]
print psr37_db psr111_db psr185_db
.endc

.end
