olesum core gain: reference packet difference against the input packet slope, through the mirror into x

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* PHASES
* Edges of 1 ns through 200 Ohm, about what the phase drivers give.
Vphi1 phi1_source 0 pulse(0 {vdd} 3n 1n 1n 94n 400n)
Vphi1_b phi1_b_source 0 pulse({vdd} 0 3n 1n 1n 94n 400n)
Vphi2 phi2_source 0 pulse(0 {vdd} 103n 1n 1n 94n 400n)
Vphi2_b phi2_b_source 0 pulse({vdd} 0 103n 1n 1n 94n 400n)
Vphi3 phi3_source 0 pulse(0 {vdd} 203n 1n 1n 94n 400n)
Vphi4 phi4_source 0 pulse(0 {vdd} 303n 1n 1n 94n 400n)
Rphi1 phi1_source phi1 200
Rphi1_b phi1_b_source phi1_b 200
Rphi2 phi2_source phi2 200
Rphi2_b phi2_b_source phi2_b 200
Rphi3 phi3_source phi3 200
Rphi4 phi4_source phi4 200

* DECISIONS
* The 16-cycle pattern 0000010110101111 repeats. Every pair of previous and present decision occurs
* four times in it, twice in each orientation of the mirror, since orient toggles every cycle. steer is d
* from 50 ns into phi1 to 50 ns into phi3, and select_m is high from 50 ns into phi3 to 50 ns into phi1.
Vsteer steer_source 0 pwl(0 0
+ 2050n 0 2051n {vdd} 2250n {vdd} 2251n 0 2850n 0 2851n {vdd} 3050n {vdd} 3051n 0
+ 3250n 0 3251n {vdd} 3450n {vdd} 3451n 0 4050n 0 4051n {vdd} 4250n {vdd} 4251n 0
+ 4850n 0 4851n {vdd} 5050n {vdd} 5051n 0 5250n 0 5251n {vdd} 5450n {vdd} 5451n 0
+ 5650n 0 5651n {vdd} 5850n {vdd} 5851n 0 6050n 0 6051n {vdd} 6250n {vdd} 6251n 0 6400n 0) r=0
Vsteer_b steer_b_source 0 pwl(0 {vdd}
+ 2050n {vdd} 2051n 0 2250n 0 2251n {vdd} 2850n {vdd} 2851n 0 3050n 0 3051n {vdd}
+ 3250n {vdd} 3251n 0 3450n 0 3451n {vdd} 4050n {vdd} 4051n 0 4250n 0 4251n {vdd}
+ 4850n {vdd} 4851n 0 5050n 0 5051n {vdd} 5250n {vdd} 5251n 0 5450n 0 5451n {vdd}
+ 5650n {vdd} 5651n 0 5850n 0 5851n {vdd} 6050n {vdd} 6051n 0 6250n 0 6251n {vdd} 6400n {vdd}) r=0
Vorient orient_source 0 pulse(0 {vdd} 400.5n 1n 1n 399n 800n)
Vorient_b orient_b_source 0 pulse({vdd} 0 400.5n 1n 1n 399n 800n)
Vselect_m select_m_source 0 pulse(0 {vdd} 250n 1n 1n 199n 400n)
Vselect_m_b select_m_b_source 0 pulse({vdd} 0 250n 1n 1n 199n 400n)
Rsteer steer_source steer 1k
Rsteer_b steer_b_source steer_b 1k
Rorient orient_source orient 1k
Rorient_b orient_b_source orient_b 1k
Rselect_m select_m_source select_m 1k
Rselect_m_b select_m_b_source select_m_b 1k

* BUCKETS HELD
* Bucket A stays on x and bucket B on r, with no reset, while sources hold both nodes.
Vexchange exchange 0 0
Vexchange_b exchange_b 0 {vdd}
Vreset reset 0 0
Vhold_x hold_x 0 0.75
Vhold_r hold_r 0 0.75
Vmeter_x x hold_x 0
Vmeter_r r hold_r 0

* REFERENCES
Vref1 ref1_source 0 1.5
Vref2 ref2_source 0 0.3
Rref1 ref1_source vref1 2k
Rref2 ref2_source vref2 2k

* PIXEL COLUMN MODELS
* u = V(gate_l) - V(gate_r) is +0.5 V for the first 34 cycles and -0.5 V after.
Vpixel_l pixel_l 0 pwl(0 1.05 13.6u 1.05 13.601u 0.55)
Vpixel_r pixel_r 0 pwl(0 0.55 13.6u 0.55 13.601u 1.05)
Rpixel_l pixel_l gate_l 10k
Rpixel_r pixel_r gate_r 10k
Cpixel_l gate_l 0 1p
Cpixel_r gate_r 0 1p

* BIAS
.include cells/bias.spice
XBIAS vdd vss vdd 0 vbp vcasc vb bias

* CORE
XCORE vdd vss gate_l gate_r vref1 vref2 phi1 phi1_b phi2 phi2_b phi3 phi4 steer steer_b
+ select_m select_m_b orient orient_b vcasc vbp vb reset exchange exchange_b x r core

* The charge per cycle must be good to a few hundredths of a femtocoulomb, so the charge tolerance is tightened here.
.option reltol=1e-4 chgtol=1e-16

.control
save i(vmeter_x)
tran 0.1n 27.2u 0 1n
rusage all

* CHARGE PER CYCLE
* Cycles 2 to 33 hold u = +0.5 V and 36 to 67 u = -0.5 V, each two whole periods of the pattern.
compose pattern values 0 0 0 0 0 1 0 1 1 0 1 0 1 1 1 1
let charge = vector(64)
let decision = vector(64)
let previous = vector(64)
let index = 0
while index < 64
  let cycle = index + 2
  if index >= 32
    let cycle = index + 4
  end
  let start = cycle * 400n
  let finish = start + 400n
  meas tran q integ i(vmeter_x) from=$&start to=$&finish
  let charge[index] = q
  let position = cycle - floor(cycle / 16) * 16
  let decision[index] = pattern[position]
  let position = cycle - 1 - floor((cycle - 1) / 16) * 16
  let previous[index] = pattern[position]
  let index = index + 1
end

* FITS
* With every pair of decisions equally often in each half, the fit of q = a + b d + c p + e d p reduces
* to the four cell means. The reference difference b + c + e = mean_11 - mean_00 is the slope of the mean
* charge against the density of ones.
let first = vector(64) lt 32
let second = 1 - first
let mean_00 = mean(charge * (1 - decision) * (1 - previous)) * 4
let mean_10 = mean(charge * decision * (1 - previous)) * 4
let mean_01 = mean(charge * (1 - decision) * previous) * 4
let mean_11 = mean(charge * decision * previous) * 4
let ref_difference = mean_11 - mean_00
let input_slope = (mean(charge * first) - mean(charge * second)) * 2 / 1.0

* FIGURES
* A cycle's count moves by (C_R + k C_L) u against 2 C_REF (VREF1 - VREF2), which the estimate takes
* as u / reference_ratio in units of the span, so the core's gain against that is 2 slope ratio / reference.
let reference_ratio = 1.15
let gain = 2 * abs(input_slope) * reference_ratio / (abs(ref_difference) / 1.2)
let gain_error_pct = abs(gain - 1) * 100
let input_slope_ff = abs(input_slope) * 1e15
let reference_ff = abs(ref_difference) / 1.2 * 1e15
echo "gain = $&gain"
echo "input_slope_ff = $&input_slope_ff"
echo "reference_ff = $&reference_ff"
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
