.subckt reference_path vdd vss vref1 vref2 phi1 phi2 phi3 phi4 steer steer_b select_m select_m_b to_mirror to_x

* The decision is carried by the two x units alone, so the mirror sees the same charge in every cycle and
* its exchanged pair can cancel its own error. Ma and Mb take what X1 and X2 deliver on average, with the
* same thresholds, VDD and n-well charge, so zero input stays in the middle of the range at every corner.
* The x units transfer again in phi4 with their gates at VREF1, which brings their source nodes to the
* same state before the next phi2, whatever the decisions before it. select_m puts Mb's gate at VREF2
* from the middle of phi3 to the middle of phi1, for its phi4 transfer. Its gate then moves only with its
* transfer gate closed and its follower near cut-off, as the x units' gates do. A gate that falls as the
* transfer opens couples through the follower's full channel capacitance and lost 6 fC a cycle.
XX1 vdd vss vref1 vref2 steer_b steer pre_b xfer xfer_b to_x reference_half
XX2 vdd vss vref1 vref2 steer_b steer pre_b xfer xfer_b to_x reference_half
XMA vdd vss vref1 vref2 vdd vss pre_b xfer xfer_b to_mirror reference_half
XMB vdd vss vref1 vref2 select_m_b select_m pre_b xfer xfer_b to_mirror reference_half

* PRECHARGE AND TRANSFER PHASES
XPRE vdd vss phi1 phi3 pre_b reference_nor
XXFR vdd vss phi2 phi4 xfer_b reference_nor
XMNi xfer xfer_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.4 l=0.5 ad=0.84 as=0.84 pd=4 ps=4  $ drives four transfer NMOS gates, keeps the phase gap over 4 ns at fast
XMPi xfer xfer_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.8 l=0.5 ad=1.68 as=1.68 pd=6.8 ps=6.8  $ twice the NMOS
.ends reference_path

* PHASE GATE
.subckt reference_nor vdd vss a b out
XMNa out a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2  $ 15 fF in about 2 ns
XMNb out b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
XMPa stack a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.72 as=0.72 pd=3.6 ps=3.6  $ series pair, 2.4 times the NMOS
XMPb out b stack vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.72 as=0.72 pd=3.6 ps=3.6
.ends reference_nor

* ONE UNIT
* select high puts the follower gate on vref1 through a transmission gate, select_b high on vref2 through
* an NMOS.
.subckt reference_half vdd vss vref1 vref2 select select_b pre_b xfer xfer_b drain

* GATE SAMPLING
XMN1 vref1 select gate vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ with XMP1 settles the follower gate in a few ns
XMP1 vref1 select_b gate vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ the NMOS alone is weak at 1.5 V
XMN2 vref2 select_b gate vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ passes 0.3 V alone

* PACKET CAPACITOR
XC1 top vss sky130_fd_pr__cap_mim_m3_1 w=4.68 l=4.68 $ C_REF = 1.15 C with the extracted top-plate wiring of about 12 fF, so the feedback range is 1.38 V

* PRECHARGE
XMP3 top pre_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ as the input branch, settles the top plate in a few ns

* TRANSFER GATE
XMN4 top xfer source vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ the input branch's gate, so the packets match
XMP4 top xfer_b source vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* FOLLOWER
XMF drain gate source source sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2  $ the input follower, so the packet slopes match and DIBL on x stays small

.ends reference_half
