olesum mirror block: share of a follower packet carried into the next cycle

* DRAWN CELLS
* Leaf cells of the drawn core, which the sign-off configuration lists only as the core.
.include cells/mirror.spice

* The carried share is read as a few attocoulombs out of the difference of two 0.4 uA currents, so the
* tolerances are tightened well below the deck defaults.
.option chgtol=1e-18 reltol=1e-6 abstol=1e-15 vntol=1e-8

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vss vss 0 0
von on_src 0 {vdd}
vonb onb_src 0 0
ron on_src on 2k
ronb onb_src on_b 2k
xbias vdd vss on on_b vbp vcasc vb bias
cvb vb 0 2.1p $ estimate: both buckets in reset

* ONE PACKET
* 120 fC in the shape of a branch's packet at 0.3 V (typical), spread over the whole of phi2, which
* starts at 2 us. The packet's cycle ends with phi4 at 2.3 us. A real branch keeps feeding in after its
* transfer gate closes, as its source node drains, so it is not used here: that tail would hide the
* mirror's own lag.
ipacket 0 packet pwl(0 0 2003n 0u 2004n 15.51u 2005n 24.08u 2006n 16.23u 2007n 11.75u 2008n 8.454u
+ 2010n 4.699u 2012n 2.906u 2015n 1.649u 2018n 1.067u 2022n 0.6827u 2026n 0.4831u 2030n 0.3657u
+ 2035n 0.2757u 2040n 0.2187u 2050n 0.152u 2060n 0.115u 2070n 0.09192u 2080n 0.07623u 2090n 0.06494u
+ 2096n 0.05959u 2097n 0u)
vpacket packet in 0
cin in 0 15f $ estimate: drains of the left branch and the reference path, wire

* DEVICE UNDER TEST
* The source on out stands for the bucket near the middle of its window and meters its charge. orient is
* held high for the whole run (XMI the diode), since one packet sees one orientation.
xmirror vdd vss in out vcasc vbp orient orient_b mirror
vout out 0 0.9
vorient orient 0 {vdd}
vorient_b orient_b 0 0

.tran 0.2n 4.3u 0 0.5n

.control
save in vcasc i(vout) i(vpacket)
run

* REST
meas tran i_rest avg i(vout) from=1.6u to=1.9u
meas tran i_rest_after avg i(vout) from=4.0u to=4.3u
meas tran v_in_rest avg v(in) from=1.6u to=1.9u
meas tran v_in_phi4 find v(in) at=2.3u
meas tran v_casc_rest avg v(vcasc) from=1.6u to=1.9u
meas tran v_casc_phi4 find v(vcasc) at=2.3u
meas tran i_phi4 find i(vout) at=2.3u

* MIRRORED CHARGE
* i(vout) is the net standing current into out, so a mirrored packet drives it negative. The rest level
* before the packet is removed from every integral. The tail after phi4 is read over 1.2 us, long
* enough for a 200 ns time constant, and short enough that a picoampere of error in the rest level
* stays near 0.001 % of the packet.
meas tran q_in integ i(vpacket) from=1.9u to=4.3u
meas tran q_phi2 integ i(vout) from=1.9u to=2.1u
meas tran q_phi3 integ i(vout) from=2.1u to=2.2u
meas tran q_phi4 integ i(vout) from=2.2u to=2.3u
meas tran q_after integ i(vout) from=2.3u to=3.5u
meas tran q_total integ i(vout) from=1.9u to=4.3u
let mirrored_phi2 = i_rest * 200n - q_phi2
let mirrored_phi3 = i_rest * 100n - q_phi3
let mirrored_phi4 = i_rest * 100n - q_phi4
let mirrored_after = i_rest * 1.2u - q_after
let mirrored_total = i_rest * 2.4u - q_total

* FIGURES
* The in node settles within a few tens of nanoseconds. vcasc, kicked by the packet through the
* cascode gates, returns over about 60 ns more and pulls a small charge of the other sign after phi4.
let packet_fc = q_in * 1e15
let k_total = mirrored_total / q_in
let late_pct = 100 * (mirrored_phi3 + mirrored_phi4 + mirrored_after) / q_in
let phi4_pct = 100 * mirrored_phi4 / q_in
let carried_pct = 100 * mirrored_after / q_in
let carried_fc = mirrored_after * 1e15
let excess_phi4_end_pa = (i_rest - i_phi4) * 1e12
let standing_na = i_rest * 1e9
let rest_shift_na = (i_rest_after - i_rest) * 1e9
let in_rest_v = v_in_rest
let in_phi4_uv = (v_in_phi4 - v_in_rest) * 1e6
let vcasc_phi4_uv = (v_casc_phi4 - v_casc_rest) * 1e6

echo "packet_fc = $&packet_fc"
echo "k_total = $&k_total"
echo "late_pct = $&late_pct"
echo "phi4_pct = $&phi4_pct"
echo "carried_pct = $&carried_pct"
echo "carried_fc = $&carried_fc"
echo "excess_phi4_end_pa = $&excess_phi4_end_pa"
echo "standing_na = $&standing_na"
echo "rest_shift_na = $&rest_shift_na"
echo "in_rest_v = $&in_rest_v"
echo "in_phi4_uv = $&in_phi4_uv"
echo "vcasc_phi4_uv = $&vcasc_phi4_uv"
.endc

.end
