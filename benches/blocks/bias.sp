olesum bias block: wake-up from sleep into the mirror and both buckets

* DRAWN CELLS
* Leaf cells of the drawn core, which the sign-off configuration lists only as the core.
.include cells/mirror.spice
.include cells/bucket.spice

* SUPPLIES
vsup vdd 0 {vdd}
vsup_mirror vdd_mirror 0 {vdd}

* ON EDGE FROM LEVEL_UP
von on_src 0 pwl(0 0 1u 0 1.001u {vdd})
vonb onb_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
ron on_src on 2k
ronb onb_src on_b 2k

* DEVICE UNDER TEST
xbias vdd 0 on on_b vbp vcasc vb bias

* LOADS
* The mirror output is held at 0.8 V and both buckets stay in reset, so vb charges 4.2 pF from 0 V.
xmirror vdd_mirror 0 mirror_in mirror_out vcasc vbp mirror
vout mirror_out 0 0.8
vreset reset 0 {vdd}
vreset_b reset_b 0 0
vexch exchange 0 0
vexch_b exchange_b 0 {vdd}
xbucket 0 x r vb reset reset_b exchange exchange_b bucket
cx x 0 20f $ estimate: mirror, branches and comparator on x
cr r 0 10f $ estimate: comparator on r

.tran 1n 4u

.control
save vdd vbp vcasc vb v(xbucket.top_a) i(vsup) i(vsup_mirror)
run
let ton = 1u
let n = length(time) - 1

* SETTLING TIMES
let err = abs(v(vbp) - v(vbp)[n])
let late = time * (err gt 1m)
let t_vbp = (vecmax(late) - ton) * 1e9
let err = abs(v(vcasc) - v(vcasc)[n])
let late = time * (err gt 1m)
let t_vcasc = (vecmax(late) - ton) * 1e9
let err = abs(v(vb) - v(vb)[n])
let late = time * (err gt 1m)
let t_vb = (vecmax(late) - ton) * 1e9
let err = abs(v(xbucket.top_a) - v(vb)[n])
let late = time * (err gt 1m)
let t_bucket = (vecmax(late) - ton) * 1e9

* FINAL LEVELS
let vbp_end = v(vbp)[n]
let vcasc_end = v(vcasc)[n]
let vb_end = v(vb)[n]

* SUPPLY CURRENTS
meas tran i_off avg i(vsup) from=0.5u to=1u
meas tran i_on avg i(vsup) from=3.5u to=4u
meas tran i_mirror avg i(vsup_mirror) from=3.5u to=4u
meas tran i_mirror_off avg i(vsup_mirror) from=0.5u to=1u
let ua_off = -i_off * 1e6
let ua_on = -i_on * 1e6
let ua_mirror = -i_mirror * 1e6
let ua_mirror_off = -i_mirror_off * 1e6
let uw_total = (ua_on + ua_mirror) * v(vdd)[n]

echo "vbp_settle_ns = $&t_vbp"
echo "vcasc_settle_ns = $&t_vcasc"
echo "vb_settle_ns = $&t_vb"
echo "bucket_settle_ns = $&t_bucket"
echo "vbp_v = $&vbp_end"
echo "vcasc_v = $&vcasc_end"
echo "vb_v = $&vb_end"
echo "bias_on_ua = $&ua_on"
echo "bias_off_ua = $&ua_off"
echo "mirror_on_ua = $&ua_mirror"
echo "mirror_off_ua = $&ua_mirror_off"
echo "standing_uw = $&uw_total"
.endc

.end
