* Cutwell function and start-up
.include ../circuits/cutwell.spice
.include ../circuits/th_core.spice
.param fin=1.875e6 vref_v=0.27 tstop=4.3u

* supplies, ramped from zero
Vdd vdd_source 0 pwl(0 0 100n {vdd})
Rdd vdd_source vdd 1
Vddclk vddclk_source 0 pwl(0 0 100n {vddclk})
Rddclk vddclk_source vddclk 1

* references and bias
Vref vref_source 0 pwl(0 0 100n {vref_v})
Rref vref_source vref 1k
* The bias current ramps with vdd, as a bias from the supply would, so that ibias does not sit at
* its working point while vdd is still at zero.
Ibias vdd ibias pwl(0 0 100n 5u)
Vcm vcm_source 0 pwl(0 0 100n 0.3)
Rcm vcm_source vcm 50

* clock
Vclk clk_source 0 pulse(0 {vddclk} 150n 200p 200p {0.5/20e6-200p} {1/20e6})
Rclk clk_source clk 50

* sequencer reset and enable, both rising once the supplies are up
Vreset reset 0 pwl(0 0 100n 0 100.2n {vddclk})
Ven en 0 pwl(0 0 110n 0 110.2n {vddclk})

* start-up sequencer cutwell_seq in Icarus, clocked from cutwell's own clk
* Each bridge input has one threshold. With two, an edge passes through x, which Verilog counts as
* a second rising edge.
.model logic_in adc_bridge(in_low={vddclk/2} in_high={vddclk/2})
.model logic_out dac_bridge(out_low=0 out_high={vddclk} t_rise=200p t_fall=200p)
.model sequencer d_cosim simulation="ivlng" sim_args=["cutwell_seq.vvp"]
Acontrols [clk reset en] [clk_logic reset_logic en_logic] logic_in
Asequencer [clk_logic reset_logic en_logic] [vb_en_logic run_logic ready_logic] sequencer
Astatus [vb_en_logic run_logic ready_logic] [vb_en_out run_out ready] logic_out
Rvb_en vb_en_out vb_en 50
Rrun run_out run 50

* differential input, 0.9 Vppd from 100 ohm
Vinp inp_source 0 sin(0.5 0.225 {fin})
Vinn inn_source 0 sin(0.5 -0.225 {fin})
Rinp inp_source inp 50
Rinn inn_source inn 50

* device under test and next stage
Xdut inp inn outp outn vcm vref ibias clk run vb_en vdd vddclk 0 cutwell
XCload_p outp 0 cap_cmim w=18.26u l=18.26u   ; 0.5 pF next-stage input
XCload_n outn 0 cap_cmim w=18.26u l=18.26u

.tran 1n {tstop}
.save v(outp) v(outn) v(xdut.p1e) v(xdut.p2) v(xdut.vb) v(xdut.refb_a) v(xdut.refb_b) v(vdd) v(vddclk) v(ready)

.control
* ngspice lowers trtol from 7 to 1 in any deck with an XSPICE device, which doubles this bench's
* timepoints. Keep the default of the other benches.
set xtrtol=7

* build the sequencer from its source in the run folder before the first call of d_cosim
shell iverilog -g2012 -o cutwell_seq.vvp $ROOT/rtl/cutwell_seq.sv $ROOT/tb/cutwell_seq_cosim.sv
run
* print the transient's counts and CPU time for the bench time table
rusage traniter tranpoints accept rejected trantime tranloadtime
set wr_singlescale
set wr_vecnames
let held = v(outp) - v(outn)
let p1e = v(xdut.p1e)
let p2 = v(xdut.p2)
let vb = v(xdut.vb)
let refb_a = v(xdut.refb_a)
let refb_b = v(xdut.refb_b)
wrdata function.txt held p1e p2 vb refb_a refb_b v(vdd) v(vddclk) v(ready)
.endc
.end
