reference_path block bench

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* REFERENCES
Vref1 ref1_source 0 1.5
Vref2 ref2_source 0 0.3
Rref1_d1 ref1_source vref1_d1 2k
Rref2_d1 ref2_source vref2_d1 2k
Rref1_d0 ref1_source vref1_d0 2k
Rref2_d0 ref2_source vref2_d0 2k

* PHASES
* The select of the half that takes VREF1 rises 50 ns into phi1 and falls 50 ns into phi3.
Vphi1 phi1 0 pulse(0 {vdd} 3n 1n 1n 94n 400n)
Vphi2 phi2 0 pulse(0 {vdd} 103n 1n 1n 94n 400n)
Vphi3 phi3 0 pulse(0 {vdd} 203n 1n 1n 94n 400n)
Vphi4 phi4 0 pulse(0 {vdd} 303n 1n 1n 94n 400n)
Vselect select 0 pulse(0 {vdd} 50n 1n 1n 199n 400n)
Vselect_b select_b 0 pulse({vdd} 0 50n 1n 1n 199n 400n)
Vidle idle 0 0
Vidle_b idle_b 0 {vdd}

* LOADS
Vmeter_m1 mirror_d1 mirror_load_d1 0
Cmirror_d1 mirror_load_d1 0 1p
Rmirror_d1 mirror_load_d1 hold 100k
Vmeter_x1 x_d1 x_load_d1 0
Cx_d1 x_load_d1 0 1p
Rx_d1 x_load_d1 hold 100k
Vmeter_m0 mirror_d0 mirror_load_d0 0
Cmirror_d0 mirror_load_d0 0 1p
Rmirror_d0 mirror_load_d0 hold 100k
Vmeter_x0 x_d0 x_load_d0 0
Cx_d0 x_load_d0 0 1p
Rx_d0 x_load_d0 hold 100k
Vhold hold 0 0.8

* d = 1 in every cycle of X1 (VREF1 into the mirror, VREF2 into x), d = 0 in every cycle of X0
X1 vdd vss vref1_d1 vref2_d1 phi1 phi2 phi3 phi4 select select_b idle idle_b mirror_d1 x_d1 reference_path
X0 vdd vss vref1_d0 vref2_d0 phi1 phi2 phi3 phi4 idle idle_b select select_b mirror_d0 x_d0 reference_path

* Tight charge tolerance because the default chgtol of 10 fC is the size of the effect measured.
.option reltol=1e-5 abstol=1e-15 chgtol=1e-18

.control
save i(vmeter_m1) i(vmeter_x1) i(vmeter_m0) i(vmeter_x0) v(x1.xhm.source) v(x1.xhx.source)
tran 0.1n 2.0u 0 0.5n

* CHARGE PER CYCLE
meas tran q_mirror_d1 integ i(vmeter_m1) from=1.6u to=2.0u
meas tran q_x_d1 integ i(vmeter_x1) from=1.6u to=2.0u
meas tran q_mirror_d0 integ i(vmeter_m0) from=1.6u to=2.0u
meas tran q_x_d0 integ i(vmeter_x0) from=1.6u to=2.0u
meas tran q_x_d1_before integ i(vmeter_x1) from=1.2u to=1.6u

* PHI4 PACKETS
* The half that took VREF1 in phi2 against the one that took VREF2, both at VREF2 in phi4
meas tran phi4_mirror_d1 integ i(vmeter_m1) from=1.9u to=2.0u
meas tran phi4_x_d1 integ i(vmeter_x1) from=1.9u to=2.0u
meas tran source_ref1 find v(x1.xhm.source) at=1.797u
meas tran source_ref2 find v(x1.xhx.source) at=1.797u

* FIGURES
let unit = 50f * 1.2
let ref_difference_d1 = (q_x_d1 - q_mirror_d1) / unit
let ref_difference_d0 = (q_mirror_d0 - q_x_d0) / unit
let half_match = (q_mirror_d1 - q_x_d0) / q_x_d0
let phi4_difference_pct = (phi4_mirror_d1 - phi4_x_d1) / unit * 100
let repeat_fc = (q_x_d1 - q_x_d1_before) * 1e15
let mirror_d1_fc = q_mirror_d1 * 1e15
let x_d1_fc = q_x_d1 * 1e15
let mirror_d0_fc = q_mirror_d0 * 1e15
let x_d0_fc = q_x_d0 * 1e15

echo "mirror_d1_fc = $&mirror_d1_fc"
echo "x_d1_fc = $&x_d1_fc"
echo "mirror_d0_fc = $&mirror_d0_fc"
echo "x_d0_fc = $&x_d0_fc"
echo "ref_difference_d1 = $&ref_difference_d1"
echo "ref_difference_d0 = $&ref_difference_d0"
echo "half_match = $&half_match"
echo "phi4_difference_pct = $&phi4_difference_pct"
echo "repeat_fc = $&repeat_fc"
echo "source_ref1_v = $&source_ref1"
echo "source_ref2_v = $&source_ref2"
.endc

.end
