.subckt nonoverlap vdd vss req1 req2 req3 req4 phi1 phi2 phi3 phi4 phi1_b phi2_b phi3_b phi4_b strobe

* PHASES
Xphase1 vdd vss req1 ready4 phi1 phi1_b ready1 nonoverlap_stage
Xphase2 vdd vss req2 ready1 phi2 phi2_b ready2 nonoverlap_stage
Xphase3 vdd vss req3 ready2 phi3 phi3_b ready3 nonoverlap_stage
Xphase4 vdd vss req4 ready3 phi4 phi4_b ready4 nonoverlap_stage

* STROBE DELAY
* Node t1 rests at vdd and is discharged through R1 during phi1. The sense inverter is skewed to trip near
* the NMOS threshold. At slow that threshold is higher and vdd lower, which shortens the discharge to the
* trip point and offsets most of the higher R and C there.
XMNdischarge1 r1_end phi1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ minimum, R1 sets the current
XR1 t1 r1_end vss sky130_fd_pr__res_high_po_0p35 l=300  $ 270 kOhm, keeps the strobe 10 ns after phi1 with low R and C at slow
XMPrestore1 t1 phi1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ minimum, t1 has 300 ns to recover
XC1 t1 vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6  $ 15 fF
XMNsense1 d1 t1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ strong NMOS puts the trip point near its threshold
XMPsense1 d1 t1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ weak, also limits the crowbar current on the slow edge
XMNbuffer1 d1_b d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ minimum
XMPbuffer1 d1_b d1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88  $ twice the NMOS
XMNbuffer2 d1_late d1_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ minimum
XMPbuffer2 d1_late d1_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88  $ twice the NMOS

* STROBE WIDTH
* The second timer runs from d1_late, two stages behind d1_b, so that t2 is restored only after d1_b has
* already forced the strobe low at the end of phi1.
XMNdischarge2 r2_end d1_late vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ minimum, R2 sets the current
XR2 t2 r2_end vss sky130_fd_pr__res_high_po_0p35 l=600  $ 560 kOhm
XMPrestore2 t2 d1_late vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ minimum
XC2 t2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ 20 fF
XMNsense2 d2 t2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMPsense2 d2 t2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.252 as=0.252 pd=2.04 ps=2.04

* STROBE DRIVER
Xstrobe vdd vss d1_b d2 strobe nonoverlap_nor

* WIRING
Cw_t1 t1 vss 2f  $ estimate: wire
Cw_t2 t2 vss 2f  $ estimate: wire
.ends nonoverlap

* ONE PHASE
* A phase may start only when ready of the phase before is high. ready follows this phase's own phi_b
* through two slow inverters, so a transmission gate on phi and phi_b is fully off before the next one opens.
.subckt nonoverlap_stage vdd vss request ready_before phi phi_b ready
XMNa enable_b request stack vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88  $ series pair, twice the single width
XMNb stack ready_before vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88
XMPa enable_b request vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ minimum, the driver input is light
XMPb enable_b ready_before vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMNc phi enable_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5 ad=0.42 as=0.42 pd=2.6 ps=2.6  $ 45 fF in about 2 ns, on phi and phi_b alike
XMPc phi enable_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5 ad=0.84 as=0.84 pd=4 ps=4  $ twice the NMOS
XMNd phi_b phi vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5 ad=0.42 as=0.42 pd=2.6 ps=2.6
XMPd phi_b phi vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5 ad=0.84 as=0.84 pd=4 ps=4
XMNe late_b phi_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ long L delays the rise of ready, which sets the gap
XMPe late_b phi_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ minimum, the fall of ready is not timed
XMNf ready late_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ minimum
XMPf ready late_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ long L, the second half of the delay
.ends nonoverlap_stage

* STROBE GATE
.subckt nonoverlap_nor vdd vss a b out
XMNa out a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2  $ 20 fF in about 2 ns
XMNb out b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
XMPa stack a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.72 as=0.72 pd=3.6 ps=3.6  $ series pair, 2.4 times the NMOS
XMPb out b stack vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.72 as=0.72 pd=3.6 ps=3.6
.ends nonoverlap_nor
