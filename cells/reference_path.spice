.subckt reference_path vdd vss vref1 vref2 samp1 samp1_b samp2 samp2_b pre_b xfer xfer_b steer steer_b to_mirror to_x

* REFERENCE SAMPLING
XMN1 vref1 samp1 gate vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ settles the follower gate well inside the phase
XMP1 vref1 samp1_b gate vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ matches the NMOS injection
XMN2 vref2 samp2 gate vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ same as the vref1 gate
XMP2 vref2 samp2_b gate vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ same as the vref1 gate
Cw_gate gate vss 2f  $ estimate: wire

* GATE HOLD IN PHI1
* Left floating in phi1, the gate is pulled about 0.25 V below VREF2 by the samp2 turn-off charge, and the
* follower then drains its source into the phi2 destination. XMN7 ties the gate to vref2 whenever samp1 is low.
XMN7 vref2 samp1_b gate vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ minimum, only holds against switch charge

* PACKET CAPACITOR
XC1 top vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Cw_top top vss 2f  $ estimate: top-plate wire and via

* PRECHARGE
XMP3 top pre_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ as in the input branch

* TRANSFER GATE
* The NMOS channel charge released at the end of phi4 stays on the follower source and is paid out of the next
* REF1 packet, which widens QREF2 - QREF1. The source-node tail after the phi3 steer edge acts the other way.
* The NMOS width is set so that the two cancel in the gain_match bench at all three corners.
XMN4 top xfer source vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.45 as=0.45 pd=2.7 ps=2.7  $ narrower than the input branch, see above
XMP4 top xfer_b source vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ as in the input branch

* FOLLOWER
XMF follower_drain gate source source sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2  $ W/L of the input follower, with a quarter of its gate charge
Cwell source vss 4f  $ estimate: follower n-well to substrate
Cw_source source vss 1f  $ estimate: wire

* STEERING
XMN5 follower_drain steer to_mirror vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ a few kOhm at 0.9 V is ample
XMN6 follower_drain steer_b to_x vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ same as the mirror side
Cw_drain follower_drain vss 2f  $ estimate: wire

.ends
