* Clock generator's local supply against vddclk

* Ramp vddclk from zero, as the other benches do, and hold clk and run high with it. From 100 ns a
* sine of 10 mVpp at 37.19 MHz rides on it, and the rejection is read from 700 ns on, ten time
* constants of vloc's filter (about 60 ns) after the sine's onset. It is read from the transient,
* since the operating point that an AC analysis needs has no decided state here: with clk held,
* the toggle flip-flop's slave latch and the refresh handover may settle either way, and the
* search found no solution at ss_cold.
Vvddclk vddclk_ramp 0 pwl(0 0 30n {vddclk})
Vripple vddclk vddclk_ramp sin(0 5m 37.1875e6 100n)
Vclk clk_source 0 pwl(0 0 30n {vddclk})
Rclk clk_source clk 50
Vrun run_source 0 pwl(0 0 30n {vddclk})
Rrun run_source run 50

* place the clock generator
Xgenerator clk run p1 p1e p2 p2b pd use_a use_b gnd_a gnd_b refb_a refb_b vddclk 0 clock_generator

.control
tran 0.1n 900n
* peak to peak over the last seven and a half periods
meas tran vddclk_pp pp v(vddclk) from=700n to=900n
meas tran vloc_pp pp v(xgenerator.vloc) from=700n to=900n
let rejection_db = 20*log10(vloc_pp/vddclk_pp)
echo "rejection_db = $&rejection_db"
.endc
.end
