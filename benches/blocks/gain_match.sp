gain_match block bench

* DRAWN CELLS
* Leaf cells of the drawn core, which the sign-off configuration lists only as the core.
.include cells/input_branch.spice
.include cells/reference_path.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_logic vdd_logic 0 {vdd_logic}
Vss vss 0 0

* PHASE REQUESTS
Vreq1 req1_l 0 pulse(0 {vdd_logic} 0.5n 1n 1n 99n 400n)
Vreq2 req2_l 0 pulse(0 {vdd_logic} 100.5n 1n 1n 99n 400n)
Vreq3 req3_l 0 pulse(0 {vdd_logic} 200.5n 1n 1n 99n 400n)
Vreq4 req4_l 0 pulse(0 {vdd_logic} 300.5n 1n 1n 99n 400n)

* STEER
* Three lead-in cycles of d = 1, then one period of the de Bruijn sequence 0000100110101111, in which
* every pair of successive decisions occurs four times. steer is d from 50 ns into phi1 to 50 ns into
* phi3 and low otherwise.
Vsteer steer_l 0 pwl(
+ 0 0 50n 0 51n {vdd_logic} 250n {vdd_logic} 251n 0 450n 0 451n {vdd_logic} 650n {vdd_logic} 651n 0
+ 850n 0 851n {vdd_logic} 1050n {vdd_logic} 1051n 0
+ 2850n 0 2851n {vdd_logic} 3050n {vdd_logic} 3051n 0
+ 4050n 0 4051n {vdd_logic} 4250n {vdd_logic} 4251n 0
+ 4450n 0 4451n {vdd_logic} 4650n {vdd_logic} 4651n 0
+ 5250n 0 5251n {vdd_logic} 5450n {vdd_logic} 5451n 0
+ 6050n 0 6051n {vdd_logic} 6250n {vdd_logic} 6251n 0
+ 6450n 0 6451n {vdd_logic} 6650n {vdd_logic} 6651n 0
+ 6850n 0 6851n {vdd_logic} 7050n {vdd_logic} 7051n 0
+ 7250n 0 7251n {vdd_logic} 7450n {vdd_logic} 7451n 0)

* MB SELECT
* From 50 ns into phi3 to 50 ns into the next phi1, in every cycle
Vselect_m select_m_l 0 pulse(0 {vdd_logic} 250n 1n 1n 199n 400n)

* CLOCK PATH
XUR1 vdd vdd_logic vss req1_l req1 req1_b level_up
XUR2 vdd vdd_logic vss req2_l req2 req2_b level_up
XUR3 vdd vdd_logic vss req3_l req3 req3_b level_up
XUR4 vdd vdd_logic vss req4_l req4 req4_b level_up
XUST vdd vdd_logic vss steer_l steer steer_b level_up
XUSM vdd vdd_logic vss select_m_l select_m select_m_b level_up
XPH vdd vss req1 req2 req3 req4 phi1 phi2 phi3 phi4 phi1_b phi2_b phi3_b phi4_b strobe nonoverlap
Cw_steer steer 0 5f  $ estimate: wire
Cw_steer_b steer_b 0 5f  $ estimate: wire
Cstrobe strobe 0 20f  $ estimate: comparator clock devices and wire

* REFERENCES
Vref1 ref1_source 0 1.5
Vref2 ref2_source 0 0.3
Rref1 ref1_source vref1 2k
Rref2 ref2_source vref2 2k

* PIXEL COLUMN MODELS
Vpixel_low pixel_low 0 0.3
Vpixel_mid pixel_mid 0 0.8
Vpixel_high pixel_high 0 1.3
Rpixel_low pixel_low gate_low 10k
Rpixel_mid pixel_mid gate_mid 10k
Rpixel_high pixel_high gate_high 10k
Cpixel_low gate_low 0 1p
Cpixel_mid gate_mid 0 1p
Cpixel_high gate_high 0 1p

* BLOCKS
XREF vdd vss vref1 vref2 phi1 phi2 phi3 phi4 steer steer_b select_m select_m_b to_mirror to_x reference_path
XLOW vdd vss gate_low drain_low phi1_b phi2 phi2_b input_branch
XMID vdd vss gate_mid drain_mid phi1_b phi2 phi2_b input_branch
XHIGH vdd vss gate_high drain_high phi1_b phi2 phi2_b input_branch

* MIRROR INPUT
Vmeter_mirror to_mirror mirror_in 0
Imirror vdd mirror_in 0.5u
XMdiode mirror_in mirror_in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=2.4 as=2.4 pd=9.2 ps=9.2
XMcopy copy_drain mirror_in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=2.4 as=2.4 pd=9.2 ps=9.2
Vcopy copy_drain 0 0.8
Cw_mirror_in mirror_in 0 5f  $ estimate: wire

* BUCKET NODES
Vhold hold 0 0.8
Vmeter_x to_x x 0
Cx x 0 1.05p
Rx x hold 100k
Vmeter_low drain_low x_low 0
Cx_low x_low 0 1.05p
Rx_low x_low hold 100k
Vmeter_mid drain_mid x_mid 0
Cx_mid x_mid 0 1.05p
Rx_mid x_mid hold 100k
Vmeter_high drain_high x_high 0
Cx_high x_high 0 1.05p
Rx_high x_high hold 100k

* The column's charge tolerance (chgtol 1e-13, that is 100 fC) moves the ratio by almost 1 %, so it is tightened here.
.option chgtol=1e-18

.control
save i(vmeter_mirror) i(vmeter_x) i(vmeter_low) i(vmeter_mid) i(vmeter_high) v(mirror_in) v(x) v(vdd) v(xref.pre_b) v(xref.xfer)
tran 0.1n 7.6u 0 0.5n

* CHARGE PER CYCLE
compose decision values 0 0 0 0 1 0 0 1 1 0 1 0 1 1 1 1
compose previous values 1 0 0 0 0 1 0 0 1 1 0 1 0 1 1 1
let charge_x = vector(16)
let charge_mirror = vector(16)
let index = 0
while index < 16
  let start = 1.2u + index * 400n
  let finish = start + 400n
  meas tran q_x integ i(vmeter_x) from=$&start to=$&finish
  meas tran q_mirror integ i(vmeter_mirror) from=$&start to=$&finish
  let charge_x[index] = q_x
  let charge_mirror[index] = q_mirror
  let index = index + 1
end
meas tran q_low integ i(vmeter_low) from=1.2u to=7.6u
meas tran q_mid integ i(vmeter_mid) from=1.2u to=7.6u
meas tran q_high integ i(vmeter_high) from=1.2u to=7.6u

* REFERENCE PHASE GAPS
* pre_b minus xfer is above VDD/2 only while both the precharge switch and the transfer gate are off.
* Gaps 13 to 16 are the four of one cycle.
let half_vdd = mean(v(vdd)) / 2
let phase_gap = v(xref.pre_b) - v(xref.xfer)
meas tran gap_13 trig phase_gap val=$&half_vdd rise=13 targ phase_gap val=$&half_vdd fall=14
meas tran gap_14 trig phase_gap val=$&half_vdd rise=14 targ phase_gap val=$&half_vdd fall=15
meas tran gap_15 trig phase_gap val=$&half_vdd rise=15 targ phase_gap val=$&half_vdd fall=16
meas tran gap_16 trig phase_gap val=$&half_vdd rise=16 targ phase_gap val=$&half_vdd fall=17
compose gaps values $&gap_13 $&gap_14 $&gap_15 $&gap_16
let reference_gap_ns = vecmin(gaps) * 1e9

* Every pair of previous and present decision occurs four times, so the least-squares fit of
* q = a + b d + c p + e d p reduces to the four cell means. The reference difference is b + c + e,
* the slope of the mean charge against the density of ones at one half.
let charge = (charge_x - charge_mirror) / 2
let mean_00 = mean(charge * (1 - decision) * (1 - previous)) * 4
let mean_10 = mean(charge * decision * (1 - previous)) * 4
let mean_01 = mean(charge * (1 - decision) * previous) * 4
let mean_11 = mean(charge * decision * previous) * 4
let fit_b = mean_10 - mean_00
let fit_c = mean_01 - mean_00
let fit_e = mean_11 - mean_10 - mean_01 + mean_00
let ref_difference = fit_b + fit_c + fit_e
let slope = (q_high - q_low) / 16
let unit = 50f * 1.2

* FIGURES
let gain_ratio = -slope * 1.2 / ref_difference
let ref_difference_unit = ref_difference / unit
let packet_slope_ff = slope * 1e15
let packet_bow_pct = (q_mid - (q_low + q_high) / 2) / 16 / unit * 100
let lag_pct = fit_c / ref_difference * 100
let pattern_pct = fit_e / ref_difference * 100
let mirror_in_v = mean(v(mirror_in))
let x_v = mean(v(x))
echo "gain_ratio = $&gain_ratio"
echo "ref_difference_unit = $&ref_difference_unit"
echo "packet_slope_ff = $&packet_slope_ff"
echo "packet_bow_pct = $&packet_bow_pct"
echo "lag_pct = $&lag_pct"
echo "pattern_pct = $&pattern_pct"
echo "mirror_in_v = $&mirror_in_v"
echo "x_v = $&x_v"
echo "reference_gap_ns = $&reference_gap_ns"
.endc
.end
