input_branch block bench

* DRAWN CELLS
* Leaf cells of the drawn core, which the sign-off configuration lists only as the core.
.include cells/input_branch.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* PHASES
Vpre pre_b 0 pulse({vdd} 0 3n 1n 1n 94n 400n)
Vxfer xfer 0 pulse(0 {vdd} 103n 1n 1n 94n 400n)
Vxfer_b xfer_b 0 pulse({vdd} 0 103n 1n 1n 94n 400n)

* PIXEL COLUMN MODEL
Vpix pixel 0 0.8
Rpix pixel gate 10k
Cpix gate 0 1p

* DRAIN LOAD
Vmeter drain drain_load 0
Cload drain_load 0 1p
Rhold drain_load hold 100k
Vhold hold 0 0.8

X1 vdd vss gate drain pre_b xfer xfer_b input_branch

* Tight charge tolerance because the default chgtol of 10 fC is the size of the effect measured.
.option reltol=1e-5 abstol=1e-15 chgtol=1e-18

.control
save i(vmeter) v(x1.source)

* PACKET AGAINST GATE
set index = 0
foreach level 0.3 0.55 0.8 1.05 1.3
  alter vpix dc = $level
  tran 0.1n 1.6u 0 0.5n
  meas tran q_last integ i(vmeter) from=1.2u to=1.6u
  meas tran q_before integ i(vmeter) from=0.8u to=1.2u
  meas tran source_end find v(x1.source) at=1.397u
  set packet$index = $&q_last
  set repeat$index = $&q_before
  set source$index = $&source_end
  let index = $index + 1
  set index = $&index
end

* DRAIN DEPENDENCE
alter vpix dc = 0.8
alter vhold dc = 0.5
tran 0.1n 1.6u 0 0.5n
meas tran q_drain_low integ i(vmeter) from=1.2u to=1.6u
set drain_low = $&q_drain_low
alter vhold dc = 0.9
tran 0.1n 1.6u 0 0.5n
meas tran q_drain_high integ i(vmeter) from=1.2u to=1.6u

* FIGURES
let packets = vector(5)
let packets[0] = $packet0
let packets[1] = $packet1
let packets[2] = $packet2
let packets[3] = $packet3
let packets[4] = $packet4
let gates = vector(5) * 0.25 + 0.3
let slope = (packets[4] - packets[0]) / 1.0
let line = packets[0] + slope * (gates - 0.3)
let packet_slope_ff = slope * 1e15
let packet_inl_pct = vecmax(abs(packets - line)) / 50f * 100
let packet_mid_fc = packets[2] * 1e15
let repeat_fc = ($packet0 - $repeat0) * 1e15
let source_end_v = $source0
let drain_shift_fc = (q_drain_high - $drain_low) * 1e15
let drain_shift_pct = (q_drain_high - $drain_low) / 50f * 100

echo "packet_slope_ff = $&packet_slope_ff"
echo "packet_inl_pct = $&packet_inl_pct"
echo "packet_mid_fc = $&packet_mid_fc"
echo "repeat_fc = $&repeat_fc"
echo "source_end_v = $&source_end_v"
echo "drain_shift_fc = $&drain_shift_fc"
echo "drain_shift_pct = $&drain_shift_pct"
.endc
.end
