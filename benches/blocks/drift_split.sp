olesum drift split: charge per cycle into x from each source of the drift, one mismatch sample a run

* DRAWN CELLS
* Leaf cells of the drawn core, which the sign-off configuration lists only as the core.
.include cells/input_branch.spice
.include cells/reference_path.spice
.include cells/mirror.spice

* The sources differ by tenths of a femtocoulomb per cycle, and reltol sets the error of the k term. At
* typical without mismatch the total moves by 0.5 fC from reltol 1e-4 to 1e-5, and 1e-6 is within 0.04 fC
* of 1e-7. chgtol stays at 1e-16, because 1e-17 made the run seven times as long for under 0.01 fC.
.option chgtol=1e-16 reltol=1e-6 abstol=1e-15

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
* Nothing moves until 1.6 us, so the mirror's standing current is read at rest in both orientations first.
* Cycles start at 1.6 us + n x 400 ns.
Vphi1 phi1 0 pulse(0 {vdd} 1603n 1n 1n 94n 400n)
Vphi1_b phi1_b 0 pulse({vdd} 0 1603n 1n 1n 94n 400n)
Vphi2 phi2 0 pulse(0 {vdd} 1703n 1n 1n 94n 400n)
Vphi2_b phi2_b 0 pulse({vdd} 0 1703n 1n 1n 94n 400n)
Vphi3 phi3 0 pulse(0 {vdd} 1803n 1n 1n 94n 400n)
Vphi4 phi4 0 pulse(0 {vdd} 1903n 1n 1n 94n 400n)

* DECISIONS
* d runs 1 1 0 0, so every pair of successive decisions occurs once a period. steer is high from 50 ns
* into phi1 to 50 ns into phi3 of each d = 1 cycle, made of two pulses in series, and steer_b likewise.
Vsteer_first steer steer_mid pulse(0 {vdd} 1650n 1n 1n 199n 1600n)
Vsteer_second steer_mid 0 pulse(0 {vdd} 2050n 1n 1n 199n 1600n)
Vsteer_b_first steer_b steer_b_mid pulse({vdd} 0 1650n 1n 1n 199n 1600n)
Vsteer_b_second steer_b_mid 0 pulse(0 {-vdd} 2050n 1n 1n 199n 1600n)

* MB SELECT
Vselect_m select_m 0 pulse(0 {vdd} 1850n 1n 1n 199n 400n)
Vselect_m_b select_m_b 0 pulse({vdd} 0 1850n 1n 1n 199n 400n)

* ORIENTATION
* Low at rest to 0.8 us and high from there to the first cycle. From cycle 4 to 11, the cycles that are
* averaged, it runs + - - + - + + - against d = 1 1 0 0 1 1 0 0, with no correlation to the decision of
* the same cycle or of any of the three before it. Repeating + - - + would leave none with the same
* cycle but a full one with the cycle before. Cycles 0 to 3 repeat the last four, so the averaged cycles
* hold three rises and three falls. orient changes at the cycle boundary, 3 ns before phi1, so a rise's
* switch charge falls in a high cycle and a fall's in a low one, and the orientation term holds the
* difference.
Vorient orient 0 pwl(0 0 800n 0 801n {vdd}
+ 1600n {vdd} 1601n 0 2000n 0 2001n {vdd} 2800n {vdd} 2801n 0 3200n 0 3201n {vdd}
+ 3600n {vdd} 3601n 0 4400n 0 4401n {vdd} 4800n {vdd} 4801n 0 5200n 0 5201n {vdd}
+ 6000n {vdd} 6001n 0 6400n 0 6401n {vdd})
Vorient_b orient_b 0 pwl(0 {vdd} 800n {vdd} 801n 0
+ 1600n 0 1601n {vdd} 2000n {vdd} 2001n 0 2800n 0 2801n {vdd} 3200n {vdd} 3201n 0
+ 3600n 0 3601n {vdd} 4400n {vdd} 4401n 0 4800n 0 4801n {vdd} 5200n {vdd} 5201n 0
+ 6000n 0 6001n {vdd} 6400n {vdd} 6401n 0)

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
XREF vdd vss vref1 vref2 phi1 phi2 phi3 phi4 steer steer_b select_m select_m_b units_m units_x reference_path
XMIR vdd vss mirror_in mirror_out vcasc vbp orient orient_b mirror
Cw_mirror_in mirror_in 0 5f $ estimate: left branch and reference drain to the mirror

* METERS
* x is held at vb, where the loop keeps it at zero input.
Vleft left_drain mirror_in 0
Vunits_m units_m mirror_in 0
Vright right_drain x 0
Vunits_x units_x x 0
Vmirror mirror_out x 0
Ex x 0 vb 0 1

.tran 0.1n 6.4u 0 0.5n

.control
save mirror_in i(vleft) i(vunits_m) i(vright) i(vunits_x) i(vmirror)
run

* REST
meas tran i_rest_low avg i(vmirror) from=0.4u to=0.8u
meas tran i_rest_high avg i(vmirror) from=1.2u to=1.6u
meas tran mirror_in_low avg v(mirror_in) from=0.4u to=0.8u
meas tran mirror_in_high avg v(mirror_in) from=1.2u to=1.6u
meas tran mirror_in_cycles avg v(mirror_in) from=3.2u to=6.4u

* CHARGE PER CYCLE
* Cycles 4 to 11, and the low ones among them (5, 6, 8 and 11). The high ones are the rest.
meas tran q_left integ i(vleft) from=3.2u to=6.4u
meas tran q_left_a integ i(vleft) from=3.6u to=4.4u
meas tran q_left_b integ i(vleft) from=4.8u to=5.2u
meas tran q_left_c integ i(vleft) from=6.0u to=6.4u
meas tran q_units_m integ i(vunits_m) from=3.2u to=6.4u
meas tran q_units_m_a integ i(vunits_m) from=3.6u to=4.4u
meas tran q_units_m_b integ i(vunits_m) from=4.8u to=5.2u
meas tran q_units_m_c integ i(vunits_m) from=6.0u to=6.4u
meas tran q_mirror integ i(vmirror) from=3.2u to=6.4u
meas tran q_mirror_a integ i(vmirror) from=3.6u to=4.4u
meas tran q_mirror_b integ i(vmirror) from=4.8u to=5.2u
meas tran q_mirror_c integ i(vmirror) from=6.0u to=6.4u
meas tran q_right integ i(vright) from=3.2u to=6.4u
meas tran q_units_x integ i(vunits_x) from=3.2u to=6.4u

let left_low = (q_left_a + q_left_b + q_left_c) / 4
let left_high = (q_left - 4 * left_low) / 4
let units_m_low = (q_units_m_a + q_units_m_b + q_units_m_c) / 4
let units_m_high = (q_units_m - 4 * units_m_low) / 4
let mirror_low = (q_mirror_a + q_mirror_b + q_mirror_c) / 4
let mirror_high = (q_mirror - 4 * mirror_low) / 4
let carried_low = left_low + units_m_low
let carried_high = left_high + units_m_high
let standing_low = i_rest_low * 400n
let standing_high = i_rest_high * 400n
let right = q_right / 8
let units_x = q_units_x / 8
let left = q_left / 8
let units_m = q_units_m / 8

* SPLIT
* In each orientation the mirror puts standing - k carried into x. Averaged over both, the charge into x
* per cycle is the sum of the first four terms below. The orientation term cancels over a half with as
* many cycles of each orientation, so it is not in the total. standing includes the pair's k on the
* standing current.
let gain_high = (standing_high - mirror_high) / carried_high
let gain_low = (standing_low - mirror_low) / carried_low
let gain = (gain_high + gain_low) / 2
let mirror_k = ((1 - gain_high) * carried_high + (1 - gain_low) * carried_low) / 2
let standing = (standing_high + standing_low) / 2
let branches = right - left
let units = units_x - units_m
let total = right + units_x + (mirror_high + mirror_low) / 2
let orientation = (mirror_high - mirror_low) / 2
let orientation_standing = (standing_high - standing_low) / 2

* FIGURES
* One volt of input is 50 fC a cycle, the input branch's packet slope (one unit capacitor).
let per_volt = 50f
let carried_fc = (carried_high + carried_low) / 2 * 1e15
let mirror_k_fc = mirror_k * 1e15
let standing_fc = standing * 1e15
let orientation_fc = orientation * 1e15
let orientation_standing_fc = orientation_standing * 1e15
let branches_fc = branches * 1e15
let units_fc = units * 1e15
let total_fc = total * 1e15
let mirror_k_v = mirror_k / per_volt
let standing_v = standing / per_volt
let mirror_v = mirror_k_v + standing_v
let orientation_v = orientation / per_volt
let branches_v = branches / per_volt
let units_v = units / per_volt
let total_v = total / per_volt
let mirror_in_rest = (mirror_in_high + mirror_in_low) / 2
let mirror_in_shift_mv = (mirror_in_cycles - mirror_in_rest) * 1000
let mirror_in_orientation_mv = (mirror_in_high - mirror_in_low) * 1000

echo "carried_fc = $&carried_fc"
echo "mirror_gain = $&gain"
echo "mirror_gain_high = $&gain_high"
echo "mirror_gain_low = $&gain_low"
echo "mirror_k_fc = $&mirror_k_fc"
echo "standing_fc = $&standing_fc"
echo "orientation_fc = $&orientation_fc"
echo "orientation_standing_fc = $&orientation_standing_fc"
echo "branches_fc = $&branches_fc"
echo "units_fc = $&units_fc"
echo "total_fc = $&total_fc"
echo "mirror_k_v = $&mirror_k_v"
echo "standing_v = $&standing_v"
echo "mirror_v = $&mirror_v"
echo "orientation_v = $&orientation_v"
echo "branches_v = $&branches_v"
echo "units_v = $&units_v"
echo "total_v = $&total_v"
echo "mirror_in_rest_v = $&mirror_in_rest"
echo "mirror_in_shift_mv = $&mirror_in_shift_mv"
echo "mirror_in_orientation_mv = $&mirror_in_orientation_mv"
.endc

.end
