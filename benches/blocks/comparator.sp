comparator block bench

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* BUCKETS
* Each 400 ns slot first sets the buckets through an ideal bench switch, then opens it and leaves them
* floating through the strobe, so that what the strobe leaves behind is the kickback. The slots hold
* -10, +1, -1 and +10 mV (inp - inn) around 0.8 V.
Cr inp 0 1.05p
Cx inn 0 1.05p
Vset_p set_p 0 pwl(0 0.795 399n 0.795 400n 0.8005 799n 0.8005 800n 0.7995 1199n 0.7995 1200n 0.805)
Vset_n set_n 0 pwl(0 0.805 399n 0.805 400n 0.7995 799n 0.7995 800n 0.8005 1199n 0.8005 1200n 0.795)
Vhold hold 0 pulse(1 0 250n 1n 1n 149n 400n)
Sset_p set_p inp hold 0 bench_switch
Sset_n set_n inn hold 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

* STROBE
Vstrobe strobe_source 0 pulse(0 {vdd} 300n 1n 1n 30n 400n)
Rstrobe strobe_source strobe 1k
Cw_strobe strobe 0 5f  $ estimate: wire

X1 vdd vss inp inn strobe out out_b comparator

* LOAD
Cload out 0 5f  $ estimate: level_down input and wire
Cload_b out_b 0 3f  $ estimate: wire

.control
save v(inp) v(inn) v(strobe) v(out) v(out_b) v(vdd) i(vdd)
tran 0.05n 1600n
let half = v(vdd)[0] / 2

* DECISION DELAY AT +1 mV
meas tran decision_delay trig v(strobe) val=$&half td=650n rise=1 targ v(out) val=$&half td=650n rise=1

* DECISIONS
meas tran out_m10mv find v(out) at=390n
meas tran out_p1mv find v(out) at=790n
meas tran out_m1mv find v(out) at=1190n
meas tran out_p10mv find v(out) at=1590n
let correct = (out_m10mv lt half) + (out_p1mv gt half) + (out_m1mv lt half) + (out_p10mv gt half)

* KICKBACK OF THE +1 mV STROBE
let difference = v(inp) - v(inn)
let common = (v(inp) + v(inn)) / 2
meas tran difference_before find difference at=695n
meas tran difference_after find difference at=795n
meas tran common_before find common at=695n
meas tran common_after find common at=795n
meas tran difference_high max difference from=700n to=760n
meas tran difference_low min difference from=700n to=760n
let kick_diff_fc = 1.05e-12 * (difference_after - difference_before) * 1e15
let kick_common_fc = 1.05e-12 * (common_after - common_before) * 1e15
let kick_peak_fc = 1.05e-12 * max(abs(difference_high - difference_before), abs(difference_low - difference_before)) * 1e15

* SUPPLY
meas tran supply_current avg i(vdd) from=0 to=1600n
let power_uw = -supply_current * v(vdd)[0] * 1e6

* FIGURES
let decision_delay_ns = decision_delay * 1e9
echo "decision_delay_ns = $&decision_delay_ns"
echo "correct_decisions = $&correct"
echo "kickback_diff_fc = $&kick_diff_fc"
echo "kickback_diff_peak_fc = $&kick_peak_fc"
echo "kickback_common_fc = $&kick_common_fc"
echo "power_uw = $&power_uw"
.endc
.end
