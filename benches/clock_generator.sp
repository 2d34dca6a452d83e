* Clock generator alone, phases loaded by their gates

* ramp the clock supply
* The supply starts from zero to avoid a failed operating point with the latches undecided.
Vvddclk vddclk 0 PWL(0 0 2n {vddclk})

* drive clk and run
Vclk clk_source 0 PULSE(0 {vddclk} 25n 200p 200p 24.8n 50n)
Rclk clk_source clk 50
Vrun run_source 0 PWL(0 0 20n 0 20.2n {vddclk})
Rrun run_source run 50

* place the clock generator
Xgenerator clk run p1 p1e p2 p2b pd use_a use_b gnd_a gnd_b refb_a refb_b vddclk 0 clock_generator

* load the switch phases
XCuse_a use_a 0 cap_cmim w=8.94u l=8.94u ; 120 fF, two bootstrap switch halves
XCuse_b use_b 0 cap_cmim w=8.94u l=8.94u
XCgnd_a gnd_a 0 cap_cmim w=8.94u l=8.94u
XCgnd_b gnd_b 0 cap_cmim w=8.94u l=8.94u
XCrefb_a refb_a 0 cap_cmim w=8.94u l=8.94u
XCrefb_b refb_b 0 cap_cmim w=8.94u l=8.94u
XCpd pd 0 cap_cmim w=8.94u l=8.94u
XCp1 p1 0 cap_cmim w=3.65u l=3.65u ; 20 fF, comparison switch buffers

* load p1e, p2 and p2b with the sampling network's gates
* The devices are the network's Mb pair and hold short, with their channels held at the
* track's vcm and mid-scale input, so that the phases see the same gate capacitance.
Vvcm vcm 0 0.3
Vmid mid 0 0.5
XMbp vcm p1e vcm 0 sg13_lv_nmos w=36u l=0.13u ng=12
XMbn vcm p1e vcm 0 sg13_lv_nmos w=36u l=0.13u ng=12
XMsn mid p2 mid 0 sg13_lv_nmos w=8u l=0.13u ng=4
XMsp mid p2b mid vddclk sg13_lv_pmos w=16u l=0.13u ng=8

.save v(vddclk) v(p1) v(p1e) v(p2)

.control
tran 20p 360n 0 50p
let half = vecmax(v(vddclk))/2

* measure tracks 3 to 6 and the holds between them
let nonoverlap = 1
let k = 3
while k <= 6
  meas tran p1_fall when v(p1)=$&half fall=$&k td=22n > /dev/null
  meas tran p1_rise when v(p1)=$&half rise=$&k td=22n > /dev/null
  meas tran p1e_rise when v(p1e)=$&half rise=$&k td=22n > /dev/null
  meas tran p2_rise when v(p2)=$&half rise=$&k td=22n > /dev/null
  meas tran p2_fall when v(p2)=$&half fall=$&k td=22n > /dev/null
  let x = p2_rise - p1_fall
  let nonoverlap = (nonoverlap + x - abs(nonoverlap - x))/2
  let x = p1_rise - p2_fall
  let nonoverlap = (nonoverlap + x - abs(nonoverlap - x))/2
  let x = p1e_rise - p2_fall
  let nonoverlap = (nonoverlap + x - abs(nonoverlap - x))/2
  let k = k + 1
end

* print the figure
let nonoverlap_ns = nonoverlap*1e9
print nonoverlap_ns
.endc

.end
