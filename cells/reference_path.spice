.subckt reference_path vdd vss vref1 vref2 phi1 phi2 phi3 phi4 steer steer_b steer_x steer_x_b to_mirror to_x

* Each half drains into one node only, so no drain node ever carries charge between x and mirror_in.
* The decision picks which half samples VREF1 in its phi2 transfer. The other samples VREF2.
* Both halves precharge again in phi3 and transfer again in phi4 with the gate at VREF2. That packet
* brings every follower source node to the same state before the next phi2, whatever the decisions
* before it. With one transfer a cycle, each step carried about 1 % of the previous decision's step.
XHM vdd vss vref1 vref2 steer steer_b pre_b xfer xfer_b to_mirror reference_half
XHX vdd vss vref1 vref2 steer_x steer_x_b pre_b xfer xfer_b to_x reference_half

* PRECHARGE AND TRANSFER PHASES
XPRE vdd vss phi1 phi3 pre_b reference_nor
XXFR vdd vss phi2 phi4 xfer_b reference_nor
XMNi xfer xfer_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5 ad=0.42 as=0.42 pd=2.6 ps=2.6  $ drives both transfer NMOS gates, keeps the phase gap over 4 ns at fast
XMPi xfer xfer_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5 ad=0.84 as=0.84 pd=4 ps=4  $ twice the NMOS
Cw_pre pre_b vss 3f  $ estimate: wire to both halves
Cw_xfer xfer vss 3f  $ estimate: wire to both halves
Cw_xfer_b xfer_b vss 3f  $ estimate: wire to both halves
.ends reference_path

* PHASE GATE
.subckt reference_nor vdd vss a b out
XMNa out a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2  $ 15 fF in about 2 ns
XMNb out b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
XMPa stack a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.72 as=0.72 pd=3.6 ps=3.6  $ series pair, 2.4 times the NMOS
XMPb out b stack vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.72 as=0.72 pd=3.6 ps=3.6
.ends reference_nor

* ONE HALF
* select rises in phi1 and falls in phi3, so the follower gate has settled 50 ns before the transfer gate
* opens and stays put until 50 ns after it closes. The gate rests at VREF2, and the n-well charge of a
* VREF1 packet leaves into the same drain when the gate returns, before the phi4 transfer.
.subckt reference_half vdd vss vref1 vref2 select select_b pre_b xfer xfer_b drain

* GATE SAMPLING
XMN1 vref1 select gate vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ with XMP1 settles the follower gate in a few ns
XMP1 vref1 select_b gate vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ the NMOS alone is weak at 1.5 V
XMN2 vref2 select_b gate vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ passes 0.3 V alone
Cw_gate gate vss 2f  $ estimate: wire

* PACKET CAPACITOR
XC1 top vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Cw_top top vss 2f  $ estimate: top-plate wire and via

* PRECHARGE
XMP3 top pre_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ as the input branch, settles the top plate in a few ns

* TRANSFER GATE
XMN4 top xfer source vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ the input branch's gate, so the packets match
XMP4 top xfer_b source vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* FOLLOWER
XMF drain gate source source sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2  $ the input follower, so the packet slopes match and DIBL on x stays small
Cwell source vss 7f  $ estimate: follower n-well to substrate
Cw_source source vss 1f  $ estimate: wire

.ends reference_half
