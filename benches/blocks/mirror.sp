olesum mirror block: charge gain, settling and standing drift

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
von on_src 0 {vdd}
vonb onb_src 0 0
ron on_src on 2k
ronb onb_src on_b 2k
xbias vdd 0 on on_b vbp vcasc vb bias
cvb vb 0 2.1p $ estimate: both buckets in reset

* DEVICE UNDER TEST
* The output is held at 0.8 V by a source that serves as the charge meter. in gets 25 fC at 2 us and 75 fC at 2.4 us.
xmirror vdd 0 in out vcasc vbp mirror
vout out 0 0.8
cin in 0 15f $ estimate: drains of the left branch and the reference path
ipacket 0 in pwl(0 0 2u 0 2.002u 1.5625u 2.032u 0 2.4u 0 2.402u 4.6875u 2.432u 0)

.tran 0.5n 2.8u

.control
save in out i(vout)
run

* REST LEVELS
meas tran i_rest avg i(vout) from=1.9u to=2u
meas tran v_in_rest avg v(in) from=1.9u to=2u
meas tran v_in_peak max v(in) from=2.4u to=2.8u

* CHARGE GAIN
meas tran q_small integ i(vout) from=2u to=2.4u
meas tran q_large integ i(vout) from=2.4u to=2.8u
let k_25fc = (i_rest * 400n - q_small) / 25f
let k_75fc = (i_rest * 400n - q_large) / 75f

* SETTLING OF IN
meas tran v_in_100ns find v(in) at=2.5u
meas tran v_in_200ns find v(in) at=2.6u
let settle_mv = (v_in_100ns - v_in_rest) * 1000
let settle_200_mv = (v_in_200ns - v_in_rest) * 1000
let drift_fc = i_rest * 400n * 1e15

echo "k_25fc = $&k_25fc"
echo "k_75fc = $&k_75fc"
echo "in_settle_100ns_mv = $&settle_mv"
echo "in_settle_200ns_mv = $&settle_200_mv"
echo "standing_drift_fc = $&drift_fc"
echo "in_rest_v = $&v_in_rest"
echo "in_peak_v = $&v_in_peak"
.endc

.end
