* Clock generator testbench

.param vin_diff=0.2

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
XCuse_b use_b 0 cap_cmim w=8.94u l=8.94u ; 120 fF, two bootstrap switch halves
XCgnd_a gnd_a 0 cap_cmim w=8.94u l=8.94u ; 120 fF, two bootstrap switch halves
XCgnd_b gnd_b 0 cap_cmim w=8.94u l=8.94u ; 120 fF, two bootstrap switch halves
XCrefb_a refb_a 0 cap_cmim w=8.94u l=8.94u ; 120 fF, two bootstrap switch halves
XCrefb_b refb_b 0 cap_cmim w=8.94u l=8.94u ; 120 fF, two bootstrap switch halves
XCpd pd 0 cap_cmim w=8.94u l=8.94u ; 120 fF, two bootstrap switch halves
XCp1 p1 0 cap_cmim w=3.65u l=3.65u ; 20 fF, comparison switch buffers

* drive the input plates and vcm
* The input plates hang on 50 ohm sources in place of the input switches, so the hold short
* carries a small DC current in hold. The held value is not measured here.
Vinp inp_source 0 {0.5 + vin_diff/2}
Rinp inp_source ap 50
Vinn inn_source 0 {0.5 - vin_diff/2}
Rinn inn_source an 50
Vvcm vcm_source 0 0.3
Rvcm vcm_source vcm 50

* load p1e, p2 and p2b with the sampling network
* Its Mb pair loads p1e and its hold short loads p2 and p2b.
Xnetwork ap an outp outn vcm p1e p2 p2b vddclk 0 sampling_network
XCLp outp 0 cap_cmim w=18.26u l=18.26u ; C_L, 0.5 pF
XCLn outn 0 cap_cmim w=18.26u l=18.26u ; C_L, 0.5 pF

.save v(vddclk) v(p1) v(p1e) v(p2) v(pd) v(use_a) v(use_b) v(gnd_a) v(gnd_b) v(refb_a) v(refb_b)
.save i(Vvddclk)

.control
tran 20p 560n 0 50p
let half = vecmax(v(vddclk))/2

* start the running minima and maxima
let nonoverlap = 1
let p1e_nonoverlap = 1
let lead_min = 1
let lead_max = 0
let gnd_lead = 1
let gnd_setup = 1
let pd_lag = 1
let pd_setup = 1
let p2_after_pd = 1
let p2_before_pd = 1
let ref_margin = 1
let handover = 1

* measure tracks 3 to 10, an A track and a B track each pass
let j = 2
while j <= 5
  foreach side 1 2
    if $side eq 1
      set own_use = use_a
      set own_gnd = gnd_a
      set own_refb = refb_a
      set next_use = use_b
      set next_refb = refb_b
      let k = 2*j - 1
      let jn = j
    else
      set own_use = use_b
      set own_gnd = gnd_b
      set own_refb = refb_b
      set next_use = use_a
      set next_refb = refb_a
      let k = 2*j
      let jn = j + 1
    end

    * find the edges of track k and of the toggle after it
    meas tran p1e_fall when v(p1e)=$&half fall=$&k td=22n > /dev/null
    meas tran p1_fall when v(p1)=$&half fall=$&k td=22n > /dev/null
    meas tran use_fall when v($own_use)=$&half fall=$&j td=22n > /dev/null
    meas tran gnd_rise when v($own_gnd)=$&half rise=$&j td=22n > /dev/null
    meas tran pd_rise when v(pd)=$&half rise=$&k td=22n > /dev/null
    meas tran p2_rise when v(p2)=$&half rise=$&k td=22n > /dev/null
    meas tran p2_fall when v(p2)=$&half fall=$&k td=22n > /dev/null
    meas tran pd_fall when v(pd)=$&half fall=$&k td=22n > /dev/null
    meas tran gnd_fall when v($own_gnd)=$&half fall=$&j td=22n > /dev/null
    meas tran use_rise when v($own_use)=$&half rise=$&j td=22n > /dev/null
    meas tran p1_rise when v(p1)=$&half rise=$&k td=22n > /dev/null
    meas tran p1e_rise when v(p1e)=$&half rise=$&k td=22n > /dev/null
    meas tran refb_fall when v($own_refb)=$&half fall=$&j td=22n > /dev/null
    meas tran refb_rise when v($next_refb)=$&half rise=$&j td=22n > /dev/null
    meas tran next_use_rise when v($next_use)=$&half rise=$&jn td=22n > /dev/null

    * fold the margins into the minima and maxima
    let x = p2_rise - p1_fall
    let nonoverlap = (nonoverlap + x - abs(nonoverlap - x))/2
    let x = p1_rise - p2_fall
    let nonoverlap = (nonoverlap + x - abs(nonoverlap - x))/2
    let x = p1e_rise - p2_fall
    let nonoverlap = (nonoverlap + x - abs(nonoverlap - x))/2
    let x = p1e_rise - p2_fall
    let p1e_nonoverlap = (p1e_nonoverlap + x - abs(p1e_nonoverlap - x))/2
    let x = p1_fall - p1e_fall
    let lead_min = (lead_min + x - abs(lead_min - x))/2
    let lead_max = (lead_max + x + abs(lead_max - x))/2
    let x = use_fall - p1e_fall
    let lead_min = (lead_min + x - abs(lead_min - x))/2
    let lead_max = (lead_max + x + abs(lead_max - x))/2
    let x = gnd_rise - use_fall
    let gnd_lead = (gnd_lead + x - abs(gnd_lead - x))/2
    let x = use_rise - gnd_fall
    let gnd_setup = (gnd_setup + x - abs(gnd_setup - x))/2
    let x = pd_rise - gnd_rise
    let pd_lag = (pd_lag + x - abs(pd_lag - x))/2
    let x = use_rise - pd_fall
    let pd_setup = (pd_setup + x - abs(pd_setup - x))/2
    let x = p2_rise - pd_rise
    let p2_after_pd = (p2_after_pd + x - abs(p2_after_pd - x))/2
    let x = pd_fall - p2_fall
    let p2_before_pd = (p2_before_pd + x - abs(p2_before_pd - x))/2
    let x = refb_fall - use_fall
    let ref_margin = (ref_margin + x - abs(ref_margin - x))/2
    let x = next_use_rise - refb_rise
    let ref_margin = (ref_margin + x - abs(ref_margin - x))/2
    * the other network's refresh ends before this one's starts
    let x = refb_fall - refb_rise
    let handover = (handover + x - abs(handover - x))/2
  end
  let j = j + 1
end

* time track 9 and the hold after it
meas tran p1e_fall when v(p1e)=$&half fall=9 td=22n > /dev/null
meas tran p1_fall when v(p1)=$&half fall=9 td=22n > /dev/null
meas tran p1_rise when v(p1)=$&half rise=9 td=22n > /dev/null
meas tran p2_rise when v(p2)=$&half rise=9 td=22n > /dev/null
meas tran p2_fall when v(p2)=$&half fall=10 td=22n > /dev/null

* count the use pulses of tracks 3 to 10
let points = length(time)
let window = (time gt 110e-9) and (time lt 510e-9)
let high_a = (v(use_a) gt half) and window
let high_b = (v(use_b) gt half) and window
let rise_a = (high_a[1,points-1] - high_a[0,points-2]) gt 0
let rise_b = (high_b[1,points-1] - high_b[0,points-2]) gt 0
let use_a_pulses = mean(rise_a)*length(rise_a)
let use_b_pulses = mean(rise_b)*length(rise_b)

* average the supply current over eight cycles
meas tran iddclk avg i(Vvddclk) from=100n to=500n > /dev/null


* print the figures
let nonoverlap_ns = nonoverlap*1e9
let p1e_nonoverlap_ns = p1e_nonoverlap*1e9
let p1e_lead_ns = (p1_fall - p1e_fall)*1e9
let p1_high_ns = (p1_fall - p1_rise)*1e9
let p2_high_ns = (p2_fall - p2_rise)*1e9
let p1e_lead_min_ns = lead_min*1e9
let p1e_lead_max_ns = lead_max*1e9
let gnd_lead_ns = gnd_lead*1e9
let gnd_setup_ns = gnd_setup*1e9
let pd_lag_ns = pd_lag*1e9
let pd_setup_ns = pd_setup*1e9
let p2_after_pd_ns = p2_after_pd*1e9
let p2_before_pd_ns = p2_before_pd*1e9
let ref_margin_ns = ref_margin*1e9
let refresh_handover_ns = handover*1e9
let iddclk_ua = -iddclk*1e6
print nonoverlap_ns p1e_nonoverlap_ns p1e_lead_ns p1e_lead_min_ns p1e_lead_max_ns
print gnd_lead_ns gnd_setup_ns pd_lag_ns pd_setup_ns p2_after_pd_ns p2_before_pd_ns ref_margin_ns
print refresh_handover_ns
print p1_high_ns p2_high_ns use_a_pulses use_b_pulses iddclk_ua
.endc

.end
