olesum mirror block: charge gain, settling within a phase and standing drift

* DRAWN CELLS
* Leaf cells of the drawn core, which the sign-off configuration lists only as the core.
.include cells/mirror.spice

* i(vout) is the difference of two 0.4 uA currents and the figures are tenths of a femtocoulomb, so the
* tolerances are tightened well below the deck defaults.
.option chgtol=1e-18 reltol=1e-5

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
von on_src 0 {vdd}
vonb onb_src 0 0
ron on_src on 2k
ronb onb_src on_b 2k
xbias vdd 0 on on_b vbp vcasc vb bias
cvb vb 0 2.1p $ estimate: both buckets in reset

* ORIENTATION
* Held for the whole run. The pair and the standing sources swap roles between orientation 1 and 0.
.param orientation=1
Vorient orient 0 {orientation * vdd}
Vorient_b orient_b 0 {(1 - orientation) * vdd}

* PACKETS
* A follower discharge has a fast start and a 1/t tail. This one is 1/(t + 2 ns) - 1/(42 ns), which
* ends at 40 ns and has 96 % of its charge in by 30 ns. 120 fC arrives at 2 us and 30 fC at 2.4 us.
ipacket 0 packet pwl(0 0 2000n 0u 2001n 19.74u 2002n 14.43u 2003n 11.24u 2004n 9.112u 2005n 7.593u 2006n 6.454u
+ 2008n 4.86u 2010n 3.797u 2012n 3.037u 2015n 2.233u 2018n 1.67u 2022n 1.139u 2026n 0.7593u
+ 2030n 0.4746u 2035n 0.2052u 2040n 0u)
ismall 0 packet pwl(0 0 2400n 0u 2401n 4.935u 2402n 3.607u 2403n 2.81u 2404n 2.278u 2405n 1.898u 2406n 1.613u
+ 2408n 1.215u 2410n 0.9493u 2412n 0.7592u 2415n 0.5583u 2418n 0.4175u 2422n 0.2848u 2426n 0.1898u
+ 2430n 0.1187u 2435n 0.0513u 2440n 0u)
vpacket packet in 0

* DEVICE UNDER TEST
* The source on out stands for the bucket at mid-range and meters its charge.
xmirror vdd 0 in out vcasc vbp orient orient_b mirror
vout out 0 0.8
cin in 0 15f $ estimate: drains of the left branch and the reference path

* OUTPUT COMPLIANCE
* Two more copies, each on its own bias, see the same packet with out held at the bottom of the window
* (0.45 V slow, 0.35 V fast).
xbias45 vdd 0 on on_b vbp45 vcasc45 vb45 bias
cvb45 vb45 0 2.1p $ estimate: as cvb
xlow45 vdd 0 in45 out45 vcasc45 vbp45 orient orient_b mirror
vout45 out45 0 0.45
cin45 in45 0 15f $ estimate: as cin
vpacket45 packet45 in45 0
ipacket45 0 packet45 pwl(0 0 2000n 0u 2001n 19.74u 2002n 14.43u 2003n 11.24u 2004n 9.112u 2005n 7.593u 2006n 6.454u
+ 2008n 4.86u 2010n 3.797u 2012n 3.037u 2015n 2.233u 2018n 1.67u 2022n 1.139u 2026n 0.7593u
+ 2030n 0.4746u 2035n 0.2052u 2040n 0u)
xbias35 vdd 0 on on_b vbp35 vcasc35 vb35 bias
cvb35 vb35 0 2.1p $ estimate: as cvb
xlow35 vdd 0 in35 out35 vcasc35 vbp35 orient orient_b mirror
vout35 out35 0 0.35
cin35 in35 0 15f $ estimate: as cin
vpacket35 packet35 in35 0
ipacket35 0 packet35 pwl(0 0 2000n 0u 2001n 19.74u 2002n 14.43u 2003n 11.24u 2004n 9.112u 2005n 7.593u 2006n 6.454u
+ 2008n 4.86u 2010n 3.797u 2012n 3.037u 2015n 2.233u 2018n 1.67u 2022n 1.139u 2026n 0.7593u
+ 2030n 0.4746u 2035n 0.2052u 2040n 0u)

.tran 0.2n 2.8u 0 0.5n

.control
save in out vcasc i(vout) i(vpacket) i(vout45) i(vout35) i(vpacket45) i(vpacket35)
run

* REST
meas tran i_rest avg i(vout) from=1.8u to=2u
meas tran i_rest45 avg i(vout45) from=1.8u to=2u
meas tran i_rest35 avg i(vout35) from=1.8u to=2u
meas tran v_in_rest avg v(in) from=1.8u to=2u
meas tran v_in_peak max v(in) from=2u to=2.8u
meas tran v_in_40ns find v(in) at=2.04u
meas tran v_in_100ns find v(in) at=2.1u
meas tran v_casc_rest avg v(vcasc) from=1.8u to=2u
meas tran v_casc_100ns find v(vcasc) at=2.1u

* PACKET CHARGES
meas tran q_in integ i(vpacket) from=2u to=2.4u
meas tran q_out integ i(vout) from=2u to=2.4u
meas tran q_late integ i(vout) from=2.1u to=2.4u
meas tran q_in_small integ i(vpacket) from=2.4u to=2.8u
meas tran q_out_small integ i(vout) from=2.4u to=2.8u
meas tran q_in45 integ i(vpacket45) from=2u to=2.4u
meas tran q_out45 integ i(vout45) from=2u to=2.4u
meas tran q_in35 integ i(vpacket35) from=2u to=2.4u
meas tran q_out35 integ i(vout35) from=2u to=2.4u

* FIGURES
* i(vout) is the net standing current into out, so a mirrored packet drives it negative. The rest level is
* removed from every integral.
let packet_fc = q_in * 1e15
let k_120fc = (i_rest * 400n - q_out) / q_in
let k_30fc = (i_rest * 400n - q_out_small) / q_in_small
let k_out_0v45 = (i_rest45 * 400n - q_out45) / q_in45
let k_out_0v35 = (i_rest35 * 400n - q_out35) / q_in35
let unmirrored_fc = (i_rest * 300n - q_late) * 1e15
let unmirrored_pct = 100 * (i_rest * 300n - q_late) / q_in
let in_settle_40ns_mv = (v_in_40ns - v_in_rest) * 1000
let in_settle_100ns_mv = (v_in_100ns - v_in_rest) * 1000
let vcasc_100ns_mv = (v_casc_100ns - v_casc_rest) * 1000
let drift_fc = i_rest * 400n * 1e15
let drift_0v45_fc = i_rest45 * 400n * 1e15
let drift_0v35_fc = i_rest35 * 400n * 1e15

echo "packet_fc = $&packet_fc"
echo "unmirrored_fc = $&unmirrored_fc"
echo "unmirrored_pct = $&unmirrored_pct"
echo "k_120fc = $&k_120fc"
echo "k_30fc = $&k_30fc"
echo "k_out_0v45 = $&k_out_0v45"
echo "k_out_0v35 = $&k_out_0v35"
echo "in_rest_v = $&v_in_rest"
echo "in_peak_v = $&v_in_peak"
echo "in_settle_40ns_mv = $&in_settle_40ns_mv"
echo "in_settle_100ns_mv = $&in_settle_100ns_mv"
echo "vcasc_100ns_mv = $&vcasc_100ns_mv"
echo "drift_fc = $&drift_fc"
echo "drift_0v45_fc = $&drift_0v45_fc"
echo "drift_0v35_fc = $&drift_0v35_fc"

* CHARGE INTO OUT ACROSS THE X WINDOW
* Net charge into out over one 400 ns cycle with the 120 fC packet, standing current included, with out
* held from 0.45 to 1.05 V. Its slope is the mirror's share of the dependence of a cycle's charge on V(x).
set index = 0
foreach level 0.45 0.55 0.65 0.75 0.85 0.95 1.05
  alter vout dc = $level
  tran 0.2n 2.8u 0 0.5n
  meas tran q_cycle integ i(vout) from=2u to=2.4u
  set charge$index = $&q_cycle
  let index = $index + 1
  set index = $&index
end
let out_charge = vector(7)
let out_charge[0] = -$charge0 * 1e15
let out_charge[1] = -$charge1 * 1e15
let out_charge[2] = -$charge2 * 1e15
let out_charge[3] = -$charge3 * 1e15
let out_charge[4] = -$charge4 * 1e15
let out_charge[5] = -$charge5 * 1e15
let out_charge[6] = -$charge6 * 1e15
let centred = vector(7) * 0.1 - 0.3
let out_slope = mean(centred * out_charge) / mean(centred * centred)
let upper_slope = (out_charge[6] - out_charge[3]) / 0.3
let lower_slope = (out_charge[3] - out_charge[0]) / 0.3
print out_charge
echo "out_slope_fc_per_v = $&out_slope"
echo "out_slope_lower_fc_per_v = $&lower_slope"
echo "out_slope_upper_fc_per_v = $&upper_slope"
.endc

.end
