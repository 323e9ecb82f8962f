olesum drift split: charge per cycle into x from each source of the drift, one mismatch sample a run

* The sources differ by tenths of a femtocoulomb per cycle, so the tolerances are those of the other
* packet benches.
.option chgtol=1e-18 reltol=1e-5 abstol=1e-15

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Von on_src 0 {vdd}
Vonb onb_src 0 0
Ron on_src on 2k
Ronb onb_src on_b 2k
Xbias vdd vss on on_b vbp vcasc vb bias
Cvb vb 0 2.1p $ estimate: both buckets

* PHASES
* Nothing moves until 1.6 us, so the mirror's standing current is read at rest first. Cycles start at
* 1.6 us + n x 400 ns.
Vphi1 phi1 0 pulse(0 {vdd} 1603n 1n 1n 94n 400n)
Vphi1_b phi1_b 0 pulse({vdd} 0 1603n 1n 1n 94n 400n)
Vphi2 phi2 0 pulse(0 {vdd} 1703n 1n 1n 94n 400n)
Vphi2_b phi2_b 0 pulse({vdd} 0 1703n 1n 1n 94n 400n)
Vphi3 phi3 0 pulse(0 {vdd} 1803n 1n 1n 94n 400n)
Vphi4 phi4 0 pulse(0 {vdd} 1903n 1n 1n 94n 400n)

* DECISIONS
* d runs 1 1 0 0, so every pair of successive decisions occurs once a period. Each select is high from
* 50 ns into phi1 to 50 ns into phi3 of its cycles, made of two pulses in series.
Vsteer_a steer steer_mid pulse(0 {vdd} 1650n 1n 1n 199n 1600n)
Vsteer_b steer_mid 0 pulse(0 {vdd} 2050n 1n 1n 199n 1600n)
Vsteer_x_a steer_x steer_x_mid pulse(0 {vdd} 2450n 1n 1n 199n 1600n)
Vsteer_x_b steer_x_mid 0 pulse(0 {vdd} 2850n 1n 1n 199n 1600n)
Esteer_b steer_b 0 vdd steer 1
Esteer_x_b steer_x_b 0 vdd steer_x 1

* REFERENCES
Vref1 ref1_source 0 1.5
Vref2 ref2_source 0 0.3
Rref1 ref1_source vref1 2k
Rref2 ref2_source vref2 2k

* PIXEL COLUMN MODELS
* Zero input: both branches at 0.8 V.
Vpixel pixel 0 0.8
Rpixel_l pixel gate_l 10k
Cpixel_l gate_l 0 1p
Rpixel_r pixel gate_r 10k
Cpixel_r gate_r 0 1p

* BLOCKS
XBL vdd vss gate_l left_drain phi1_b phi2 phi2_b input_branch
XBR vdd vss gate_r right_drain phi1_b phi2 phi2_b input_branch
XREF vdd vss vref1 vref2 phi1 phi2 phi3 phi4 steer steer_b steer_x steer_x_b reference_m reference_x reference_path
XMIR vdd vss mirror_in mirror_out vcasc vbp mirror
Cw_mirror_in mirror_in 0 5f $ estimate: left branch and reference drain to the mirror

* METERS
* x is held at vb, where the loop keeps it at zero input.
Vleft left_drain mirror_in 0
Vhalf_m reference_m mirror_in 0
Vright right_drain x 0
Vhalf_x reference_x x 0
Vmirror mirror_out x 0
Ex x 0 vb 0 1

.tran 0.1n 6.4u 0 0.5n

.control
save mirror_in i(vleft) i(vhalf_m) i(vright) i(vhalf_x) i(vmirror)
run

* REST
meas tran i_rest avg i(vmirror) from=1.2u to=1.6u
meas tran mirror_in_rest avg v(mirror_in) from=1.2u to=1.6u
meas tran mirror_in_cycles avg v(mirror_in) from=3.2u to=6.4u

* CHARGE PER CYCLE
* Four lead-in cycles, then two periods of the decision pattern.
meas tran q_left integ i(vleft) from=3.2u to=6.4u
meas tran q_half_m integ i(vhalf_m) from=3.2u to=6.4u
meas tran q_right integ i(vright) from=3.2u to=6.4u
meas tran q_half_x integ i(vhalf_x) from=3.2u to=6.4u
meas tran q_mirror integ i(vmirror) from=3.2u to=6.4u
let left = q_left / 8
let half_m = q_half_m / 8
let right = q_right / 8
let half_x = q_half_x / 8
let mirror = q_mirror / 8
let standing = i_rest * 400n
let carried = left + half_m

* SPLIT
* Charge into x per cycle is right + half_x + mirror, and mirror = standing - k carried, so the four terms
* below add up to it exactly. standing includes the pair's k on the standing current.
let gain = (standing - mirror) / carried
let mirror_k = (1 - gain) * carried
let branches = right - left
let halves = half_x - half_m
let total = right + half_x + mirror

* FIGURES
* One volt of input is 50 fC a cycle (the unit capacitor).
let carried_fc = carried * 1e15
let mirror_k_fc = mirror_k * 1e15
let standing_fc = standing * 1e15
let branches_fc = branches * 1e15
let halves_fc = halves * 1e15
let total_fc = total * 1e15
let mirror_k_v = mirror_k / 50f
let standing_v = standing / 50f
let branches_v = branches / 50f
let halves_v = halves / 50f
let total_v = total / 50f
let mirror_v = mirror_k_v + standing_v
let mirror_in_shift_mv = (mirror_in_cycles - mirror_in_rest) * 1000

echo "carried_fc = $&carried_fc"
echo "mirror_gain = $&gain"
echo "mirror_k_fc = $&mirror_k_fc"
echo "standing_fc = $&standing_fc"
echo "branches_fc = $&branches_fc"
echo "halves_fc = $&halves_fc"
echo "total_fc = $&total_fc"
echo "mirror_k_v = $&mirror_k_v"
echo "standing_v = $&standing_v"
echo "mirror_v = $&mirror_v"
echo "branches_v = $&branches_v"
echo "halves_v = $&halves_v"
echo "total_v = $&total_v"
echo "mirror_in_rest_v = $&mirror_in_rest"
echo "mirror_in_shift_mv = $&mirror_in_shift_mv"
.endc

.end
