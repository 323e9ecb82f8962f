level_down block bench

* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}
Vss vss 0 0

* DRIVE
* The comparator latch output is modelled as a 3.3 V edge behind 5 kOhm.
Vin drive 0 pulse(0 {vdd} 100n 1n 1n 199n 400n)
Rin drive in 5k
Cin in 0 5f  $ estimate: latch output and wire

X1 vdd_logic vss in out level_down

* LOAD
Cload out 0 5f  $ estimate: one sky130_fd_sc_hd input and wire

.control
save v(in) v(out) v(vdd) v(vdd_logic) i(vlogic)
tran 0.02n 800n
let half = v(vdd)[0] / 2
let half_logic = v(vdd_logic)[0] / 2

* DELAYS
meas tran delay_rise trig v(in) val=$&half rise=2 targ v(out) val=$&half_logic rise=2
meas tran delay_fall trig v(in) val=$&half fall=2 targ v(out) val=$&half_logic fall=2

* STATIC CURRENT
meas tran current_high avg i(vlogic) from=650n to=700n
meas tran current_low avg i(vlogic) from=750n to=800n

* FIGURES
let static_high_na = -current_high * 1e9
let static_low_na = -current_low * 1e9
let delay_rise_ns = delay_rise * 1e9
let delay_fall_ns = delay_fall * 1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "static_high_na = $&static_high_na"
echo "static_low_na = $&static_low_na"
.endc
.end
