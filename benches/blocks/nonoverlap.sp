nonoverlap block bench

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* PHASE REQUESTS
* Three cycles of one-hot requests with 2 ns edges behind 2 kOhm (a level_up output), then idle. Some edges
* are skewed by 2 to 3 ns, so that req2 and req1 overlap and req3 starts late.
Vreq1 req1_source 0 pwl(0n 0 50n 0 52n {vdd} 150n {vdd} 152n 0 450n 0 452n {vdd} 550n {vdd} 552n 0 850n 0 852n {vdd} 950n {vdd} 952n 0)
Vreq2 req2_source 0 pwl(0n 0 147n 0 149n {vdd} 252n {vdd} 254n 0 547n 0 549n {vdd} 652n {vdd} 654n 0 947n 0 949n {vdd} 1052n {vdd} 1054n 0)
Vreq3 req3_source 0 pwl(0n 0 253n 0 255n {vdd} 348n {vdd} 350n 0 653n 0 655n {vdd} 748n {vdd} 750n 0 1053n 0 1055n {vdd} 1148n {vdd} 1150n 0)
Vreq4 req4_source 0 pwl(0n 0 350n 0 352n {vdd} 453n {vdd} 455n 0 750n 0 752n {vdd} 853n {vdd} 855n 0 1150n 0 1152n {vdd} 1253n {vdd} 1255n 0)
Rreq1 req1_source req1 2k
Rreq2 req2_source req2 2k
Rreq3 req3_source req3 2k
Rreq4 req4_source req4 2k
Cw_req1 req1 0 5f  $ estimate: wire
Cw_req2 req2 0 5f  $ estimate: wire
Cw_req3 req3 0 5f  $ estimate: wire
Cw_req4 req4 0 5f  $ estimate: wire

X1 vdd vss req1 req2 req3 req4 phi1 phi2 phi3 phi4 phi1_b phi2_b phi3_b phi4_b strobe nonoverlap

* LOADS
* Switch gates of both input branches and both reference halves hang on phi1_b, phi2 and phi2_b.
Cphi1 phi1 0 10f  $ estimate: wire
Cphi2 phi2 0 85f  $ estimate: four transfer gates and wire
Cphi3 phi3 0 10f  $ estimate: wire
Cphi4 phi4 0 10f  $ estimate: wire
Cphi1_b phi1_b 0 85f  $ estimate: four precharge gates and wire
Cphi2_b phi2_b 0 85f  $ estimate: four transfer gates and wire
Cphi3_b phi3_b 0 10f  $ estimate: wire
Cphi4_b phi4_b 0 10f  $ estimate: wire
Cstrobe strobe 0 20f  $ estimate: comparator clock devices and wire

.control
save v(phi1) v(phi2) v(phi3) v(phi4) v(phi1_b) v(phi2_b) v(phi3_b) v(phi4_b) v(strobe)
+ v(vdd) i(vdd)
tran 0.05n 1500n
let half = v(vdd)[0] / 2

* PHASE EDGES OF THE SECOND CYCLE
meas tran phi4_fall1 when v(phi4)=$&half fall=1
meas tran phi1_rise2 when v(phi1)=$&half rise=2
meas tran phi1_fall2 when v(phi1)=$&half fall=2
meas tran phi2_rise2 when v(phi2)=$&half rise=2
meas tran phi2_fall2 when v(phi2)=$&half fall=2
meas tran phi3_rise2 when v(phi3)=$&half rise=2
meas tran phi3_fall2 when v(phi3)=$&half fall=2
meas tran phi4_rise2 when v(phi4)=$&half rise=2
meas tran phi4_fall2 when v(phi4)=$&half fall=2
meas tran phi1_rise3 when v(phi1)=$&half rise=3
meas tran phi4_b_rise1 when v(phi4_b)=$&half rise=1
meas tran phi1_b_rise2 when v(phi1_b)=$&half rise=2
meas tran phi2_b_rise2 when v(phi2_b)=$&half rise=2
meas tran phi3_b_rise2 when v(phi3_b)=$&half rise=2
meas tran phi4_b_rise2 when v(phi4_b)=$&half rise=2

* GAPS AND WIDTHS
let gaps = vector(5)
let gaps[0] = phi1_rise2 - phi4_fall1
let gaps[1] = phi2_rise2 - phi1_fall2
let gaps[2] = phi3_rise2 - phi2_fall2
let gaps[3] = phi4_rise2 - phi3_fall2
let gaps[4] = phi1_rise3 - phi4_fall2
let gaps_b = vector(5)
let gaps_b[0] = phi1_rise2 - phi4_b_rise1
let gaps_b[1] = phi2_rise2 - phi1_b_rise2
let gaps_b[2] = phi3_rise2 - phi2_b_rise2
let gaps_b[3] = phi4_rise2 - phi3_b_rise2
let gaps_b[4] = phi1_rise3 - phi4_b_rise2
let widths = vector(4)
let widths[0] = phi1_fall2 - phi1_rise2
let widths[1] = phi2_fall2 - phi2_rise2
let widths[2] = phi3_fall2 - phi3_rise2
let widths[3] = phi4_fall2 - phi4_rise2
let gap_min_ns = vecmin(gaps) * 1e9
let gap_b_min_ns = vecmin(gaps_b) * 1e9
let gap_max_ns = vecmax(gaps) * 1e9
let phase_min_ns = vecmin(widths) * 1e9

* STROBE
meas tran strobe_rise2 when v(strobe)=$&half rise=2
meas tran strobe_fall2 when v(strobe)=$&half fall=2
let strobe_delay_ns = (strobe_rise2 - phi1_rise2) * 1e9
let strobe_width_ns = (strobe_fall2 - strobe_rise2) * 1e9
let strobe_margin_ns = (phi1_fall2 - strobe_fall2) * 1e9
* strobe_high_ns equals strobe_width_ns only when the strobe fires once a cycle.
meas tran strobe_area integ v(strobe) from=450n to=850n
let strobe_high_ns = strobe_area / v(vdd)[0] * 1e9

* SUPPLY
meas tran cycle_current avg i(vdd) from=450n to=850n
meas tran idle_current avg i(vdd) from=1400n to=1500n
let power_uw = -cycle_current * v(vdd)[0] * 1e6
let idle_na = abs(idle_current) * 1e9

* FIGURES
echo "gap_min_ns = $&gap_min_ns"
echo "gap_b_min_ns = $&gap_b_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "phase_min_ns = $&phase_min_ns"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "strobe_width_ns = $&strobe_width_ns"
echo "strobe_margin_ns = $&strobe_margin_ns"
echo "strobe_high_ns = $&strobe_high_ns"
echo "power_uw = $&power_uw"
echo "idle_na = $&idle_na"
.endc
.end
