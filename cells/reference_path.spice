.subckt reference_path vdd vss vref1 vref2 samp1 samp1_b samp2 samp2_b pre_b xfer xfer_b steer steer_b to_mirror to_x

* REFERENCE SAMPLING
XMN1 vref1 samp1 gate vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ settles the follower gate well inside the phase
XMP1 vref1 samp1_b gate vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ matches the NMOS injection
XMN2 vref2 samp2 gate vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ same as the vref1 gate
XMP2 vref2 samp2_b gate vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ same as the vref1 gate
Cw_gate gate vss 2f  $ estimate: wire

* PACKET CAPACITOR
XC1 top vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Cw_top top vss 2f  $ estimate: top-plate wire and via

* PRECHARGE
XMP3 top pre_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ as in the input branch

* TRANSFER GATE
XMN4 top xfer source vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ as in the input branch
XMP4 top xfer_b source vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ as in the input branch

* FOLLOWER
XMF follower_drain gate source source sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2  $ same device as the input branch
Cwell source vss 7f  $ estimate: follower n-well to substrate
Cw_source source vss 1f  $ estimate: wire

* STEERING
XMN5 follower_drain steer to_mirror vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ a few kOhm at 0.9 V is ample
XMN6 follower_drain steer_b to_x vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ same as the mirror side
Cw_drain follower_drain vss 2f  $ estimate: wire

.ends
