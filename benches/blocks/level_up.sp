level_up block bench

* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}
Vss vss 0 0
Vdriver driver_supply 0 {vdd_logic}

* DRIVE
* A thin-oxide inverter of the size of sky130_fd_sc_hd__inv_1 gives the input its real 1.8 V edges. It has its own
* supply so that its leakage stays out of the static current.
Vpulse pulse 0 pulse({vdd_logic} 0 100n 1n 1n 199n 400n)
XMNdrv in pulse 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.39 as=0.39 pd=2.5 ps=2.5
XMPdrv in pulse driver_supply driver_supply sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.6 as=0.6 pd=3.2 ps=3.2
Cw_in in 0 3f  $ estimate: wire

X1 vdd vdd_logic vss in out out_b level_up

* LOAD
Cload out 0 50f  $ estimate: switch gates or a nonoverlap input, and wire
Cload_b out_b 0 50f  $ estimate: as out

.control
save v(in) v(out) v(out_b) v(vdd) v(vdd_logic) i(vdd) i(vlogic)
tran 0.02n 800n
let half = v(vdd)[0] / 2
let half_logic = v(vdd_logic)[0] / 2

* DELAYS
meas tran delay_rise trig v(in) val=$&half_logic rise=2 targ v(out) val=$&half rise=2
meas tran delay_fall trig v(in) val=$&half_logic fall=2 targ v(out) val=$&half fall=2
meas tran delay_b_fall trig v(in) val=$&half_logic rise=2 targ v(out_b) val=$&half fall=2
meas tran delay_b_rise trig v(in) val=$&half_logic fall=2 targ v(out_b) val=$&half rise=2

* OVERLAP
let both_high = (v(out) gt half) and (v(out_b) gt half)
meas tran overlap_time integ both_high from=0 to=800n

* STATIC CURRENT
meas tran current_high avg i(vdd) from=650n to=700n
meas tran current_low avg i(vdd) from=750n to=800n
meas tran current_logic_high avg i(vlogic) from=650n to=700n
meas tran current_logic_low avg i(vlogic) from=750n to=800n

* SWITCHING POWER AT 2.5 MHz
meas tran cycle_current avg i(vdd) from=400n to=800n
meas tran cycle_current_logic avg i(vlogic) from=400n to=800n
let power_uw = -(cycle_current * v(vdd)[0] + cycle_current_logic * v(vdd_logic)[0]) * 1e6

* FIGURES
let static_high_na = abs(current_high + current_logic_high) * 1e9
let static_low_na = abs(current_low + current_logic_low) * 1e9
let delay_rise_ns = delay_rise * 1e9
let delay_fall_ns = delay_fall * 1e9
let gap_rise_ns = (delay_rise - delay_b_fall) * 1e9
let gap_fall_ns = (delay_b_rise - delay_fall) * 1e9
let overlap_ns = overlap_time * 1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "gap_rise_ns = $&gap_rise_ns"
echo "gap_fall_ns = $&gap_fall_ns"
echo "overlap_ns = $&overlap_ns"
echo "static_high_na = $&static_high_na"
echo "static_low_na = $&static_low_na"
echo "power_uw = $&power_uw"
.endc
.end
