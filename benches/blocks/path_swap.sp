path_swap block bench

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* SWAP
* Rises at 100 ns and falls at 600 ns, each followed by 250 ns of settling.
Vswap swap 0 pulse(0 {vdd} 100n 1n 1n 499n 1u)
Vswap_b swap_b 0 pulse({vdd} 0 100n 1n 1n 499n 1u)

* SETTLING, PIXEL COLUMN MODEL
Vreset reset_source 0 1.3
Rreset reset_source reset 10k
Creset reset 0 1p
Vimage image_source 0 0.3
Rimage image_source image 10k
Cimage image 0 1p
X1 vdd vss reset image left right swap swap_b path_swap

* FOLLOWER GATE LOADS
* Each load is a follower biased in its transfer state, so its gate sees the on-state capacitance.
Vsource_load follower_source 0 2.0
Vdrain_load follower_drain 0 0.8
XML follower_drain left follower_source follower_source sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
XMR follower_drain right follower_source follower_source sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2

* INJECTION, EQUAL INPUTS
Vequal equal_source 0 0.8
Requal_reset equal_source equal_reset 10k
Cequal_reset equal_reset 0 1p
Requal_image equal_source equal_image 10k
Cequal_image equal_image 0 1p
X2 vdd vss equal_reset equal_image equal_left equal_right swap swap_b path_swap
XMLE follower_drain equal_left follower_source follower_source sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
XMRE follower_drain equal_right follower_source follower_source sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2

* ON-RESISTANCE, 1 UA THROUGH EACH GATE
Vlow low 0 0.3
Vhigh high 0 1.3
X3 vdd vss high low ron_straight_left ron_straight_right vss vdd path_swap
X4 vdd vss low high ron_crossed_left ron_crossed_right vdd vss path_swap
Iron1 ron_straight_left 0 1u
Iron2 ron_straight_right 0 1u
Iron3 ron_crossed_left 0 1u
Iron4 ron_crossed_right 0 1u

.option reltol=1e-5 abstol=1e-15 chgtol=1e-18

.control
save v(left) v(right) v(equal_left) v(equal_right) v(ron_straight_left) v(ron_straight_right) v(ron_crossed_left) v(ron_crossed_right)
tran 0.1n 1.1u 0 0.5n

* SETTLING 250 NS AFTER EACH SWAP EDGE
meas tran left_rise find v(left) at=351n
meas tran right_fall find v(right) at=351n
meas tran left_fall find v(left) at=851n
meas tran right_rise find v(right) at=851n
let settle_left_rise_uv = (left_rise - 1.3) * 1e6
let settle_right_fall_uv = (right_fall - 0.3) * 1e6
let settle_left_fall_uv = (left_fall - 0.3) * 1e6
let settle_right_rise_uv = (right_rise - 1.3) * 1e6

* INJECTION GLITCH ON THE FOLLOWER GATES
meas tran left_max_rise max v(equal_left) from=99n to=130n
meas tran left_min_rise min v(equal_left) from=99n to=130n
meas tran right_max_rise max v(equal_right) from=99n to=130n
meas tran right_min_rise min v(equal_right) from=99n to=130n
meas tran left_max_fall max v(equal_left) from=599n to=630n
meas tran left_min_fall min v(equal_left) from=599n to=630n
meas tran right_max_fall max v(equal_right) from=599n to=630n
meas tran right_min_fall min v(equal_right) from=599n to=630n
let glitch_left_rise_mv = (left_max_rise - left_min_rise) * 1e3
let glitch_right_rise_mv = (right_max_rise - right_min_rise) * 1e3
let glitch_left_fall_mv = (left_max_fall - left_min_fall) * 1e3
let glitch_right_fall_mv = (right_max_fall - right_min_fall) * 1e3
meas tran equal_left_end find v(equal_left) at=851n
meas tran equal_right_end find v(equal_right) at=851n
let equal_difference_uv = (equal_left_end - equal_right_end) * 1e6

* ON-RESISTANCE
meas tran v_straight_left find v(ron_straight_left) at=1u
meas tran v_straight_right find v(ron_straight_right) at=1u
meas tran v_crossed_left find v(ron_crossed_left) at=1u
meas tran v_crossed_right find v(ron_crossed_right) at=1u
let ron_image_left_low_ohm = (0.3 - v_straight_left) / 1u
let ron_reset_right_high_ohm = (1.3 - v_straight_right) / 1u
let ron_reset_left_low_ohm = (0.3 - v_crossed_left) / 1u
let ron_image_right_high_ohm = (1.3 - v_crossed_right) / 1u

echo "settle_left_rise_uv = $&settle_left_rise_uv"
echo "settle_right_fall_uv = $&settle_right_fall_uv"
echo "settle_left_fall_uv = $&settle_left_fall_uv"
echo "settle_right_rise_uv = $&settle_right_rise_uv"
echo "glitch_left_rise_mv = $&glitch_left_rise_mv"
echo "glitch_right_rise_mv = $&glitch_right_rise_mv"
echo "glitch_left_fall_mv = $&glitch_left_fall_mv"
echo "glitch_right_fall_mv = $&glitch_right_fall_mv"
echo "equal_difference_uv = $&equal_difference_uv"
echo "ron_image_left_low_ohm = $&ron_image_left_low_ohm"
echo "ron_reset_right_high_ohm = $&ron_reset_right_high_ohm"
echo "ron_reset_left_low_ohm = $&ron_reset_left_low_ohm"
echo "ron_image_right_high_ohm = $&ron_image_right_high_ohm"
.endc
.end
