* Clock generator's local supply against vddclk

* drive vddclk with a small signal and hold clk and run high
Vvddclk vddclk 0 dc {vddclk} ac 1
Vclk clk_source 0 {vddclk}
Rclk clk_source clk 50
Vrun run_source 0 {vddclk}
Rrun run_source run 50

* place the clock generator
Xgenerator clk run p1 p1e p2 p2b pd use_a use_b gnd_a gnd_b refb_a refb_b vddclk 0 clock_generator

.control
ac lin 1 37.1875e6 37.1875e6
let rejection_db = db(v(xgenerator.vloc))
echo "rejection_db = $&rejection_db"
.endc
.end
