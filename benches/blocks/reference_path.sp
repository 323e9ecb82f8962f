reference_path block bench

* DRAWN CELLS
* Leaf cells of the drawn core, which the sign-off configuration lists only as the core.
.include cells/reference_path.spice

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
* steer rises 50 ns into phi1 and falls 50 ns into phi3, and select_m the other way round, as the control
* drives them.
Vphi1 phi1 0 pulse(0 {vdd} 3n 1n 1n 94n 400n)
Vphi2 phi2 0 pulse(0 {vdd} 103n 1n 1n 94n 400n)
Vphi3 phi3 0 pulse(0 {vdd} 203n 1n 1n 94n 400n)
Vphi4 phi4 0 pulse(0 {vdd} 303n 1n 1n 94n 400n)
Vsteer steer 0 pulse(0 {vdd} 50n 1n 1n 199n 400n)
Vsteer_b steer_b 0 pulse({vdd} 0 50n 1n 1n 199n 400n)
Vselect_m select_m 0 pulse(0 {vdd} 250n 1n 1n 199n 400n)
Vselect_m_b select_m_b 0 pulse({vdd} 0 250n 1n 1n 199n 400n)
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

* d = 1 in every cycle of X1 (the x units at VREF2 in phi2), d = 0 in every cycle of X0
X1 vdd vss vref1_d1 vref2_d1 phi1 phi2 phi3 phi4 steer steer_b select_m select_m_b mirror_d1 x_d1 reference_path
X0 vdd vss vref1_d0 vref2_d0 phi1 phi2 phi3 phi4 idle idle_b select_m select_m_b mirror_d0 x_d0 reference_path

* Tight charge tolerance because the default chgtol of 10 fC is the size of the effect measured.
.option reltol=1e-5 abstol=1e-15 chgtol=1e-18

.control
save i(vmeter_m1) i(vmeter_x1) i(vmeter_m0) i(vmeter_x0) v(x1.xx1.source) v(x1.xma.source) v(x1.xmb.source)
tran 0.1n 2.0u 0 0.5n

* CHARGE PER CYCLE
meas tran q_mirror_d1 integ i(vmeter_m1) from=1.6u to=2.0u
meas tran q_x_d1 integ i(vmeter_x1) from=1.6u to=2.0u
meas tran q_mirror_d0 integ i(vmeter_m0) from=1.6u to=2.0u
meas tran q_x_d0 integ i(vmeter_x0) from=1.6u to=2.0u
meas tran q_x_d1_before integ i(vmeter_x1) from=1.2u to=1.6u
meas tran source_x find v(x1.xx1.source) at=1.797u
meas tran source_ma find v(x1.xma.source) at=1.797u
meas tran source_mb find v(x1.xmb.source) at=1.797u

* FIGURES
* step is the charge into x less the charge into the mirror in units of C (VREF1 - VREF2): +1 for d = 1
* and -1 for d = 0. The mirror's share must not depend on d, and the mean of the two x shares must equal it.
let unit = 50f * 1.2
let step_d1 = (q_x_d1 - q_mirror_d1) / unit
let step_d0 = (q_x_d0 - q_mirror_d0) / unit
let mirror_decision_fc = (q_mirror_d1 - q_mirror_d0) * 1e15
let balance_fc = (0.5 * (q_x_d1 + q_x_d0) - 0.5 * (q_mirror_d1 + q_mirror_d0)) * 1e15
let repeat_fc = (q_x_d1 - q_x_d1_before) * 1e15
let mirror_d1_fc = q_mirror_d1 * 1e15
let x_d1_fc = q_x_d1 * 1e15
let mirror_d0_fc = q_mirror_d0 * 1e15
let x_d0_fc = q_x_d0 * 1e15

echo "mirror_d1_fc = $&mirror_d1_fc"
echo "x_d1_fc = $&x_d1_fc"
echo "mirror_d0_fc = $&mirror_d0_fc"
echo "x_d0_fc = $&x_d0_fc"
echo "step_d1 = $&step_d1"
echo "step_d0 = $&step_d0"
echo "mirror_decision_fc = $&mirror_decision_fc"
echo "balance_fc = $&balance_fc"
echo "repeat_fc = $&repeat_fc"
echo "source_x_v = $&source_x"
echo "source_ma_v = $&source_ma"
echo "source_mb_v = $&source_mb"
.endc

.end
