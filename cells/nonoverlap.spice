.subckt nonoverlap vdd vss req1 req2 req3 req4 phi1 phi2 phi3 phi4 phi1_b phi2_b phi3_b phi4_b strobe samp1 samp1_b samp2 samp2_b rpre_b rxfer rxfer_b

* PHASE 1
* A phase may start only when ready of the phase before is high. ready follows that phase's own phi_b
* through two slow inverters, so a transmission gate on phi_k and phi_k_b is fully off before the next one opens.
XMN1a enable_b1 req1 stack1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88  $ series pair, twice the single width
XMN1b stack1 ready4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88  $ as XMN1a
XMP1a enable_b1 req1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ minimum, the driver input is light
XMP1b enable_b1 ready4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ as XMP1a
XMN1c phi1 enable_b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5 ad=0.42 as=0.42 pd=2.6 ps=2.6  $ 45 fF in about 2 ns
XMP1c phi1 enable_b1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5 ad=0.84 as=0.84 pd=4 ps=4  $ twice the NMOS
XMN1d phi1_b phi1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5 ad=0.42 as=0.42 pd=2.6 ps=2.6  $ as XMN1c
XMP1d phi1_b phi1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5 ad=0.84 as=0.84 pd=4 ps=4  $ as XMP1c
XMN1e late_b1 phi1_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ long L delays the rise of ready, which sets the gap
XMP1e late_b1 phi1_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ minimum, the fall of ready is not timed
XMN1f ready1 late_b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ minimum
XMP1f ready1 late_b1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ long L as XMN1e

* PHASE 2
XMN2a enable_b2 req2 stack2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88  $ as XMN1a
XMN2b stack2 ready1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88  $ as XMN1b
XMP2a enable_b2 req2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ as XMP1a
XMP2b enable_b2 ready1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ as XMP1b
XMN2c phi2 enable_b2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5 ad=0.42 as=0.42 pd=2.6 ps=2.6  $ as XMN1c
XMP2c phi2 enable_b2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5 ad=0.84 as=0.84 pd=4 ps=4  $ as XMP1c
XMN2d phi2_b phi2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5 ad=0.42 as=0.42 pd=2.6 ps=2.6  $ as XMN1d
XMP2d phi2_b phi2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5 ad=0.84 as=0.84 pd=4 ps=4  $ as XMP1d
XMN2e late_b2 phi2_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ as XMN1e
XMP2e late_b2 phi2_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ as XMP1e
XMN2f ready2 late_b2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ as XMN1f
XMP2f ready2 late_b2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ as XMP1f

* PHASE 3
XMN3a enable_b3 req3 stack3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88  $ as XMN1a
XMN3b stack3 ready2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88  $ as XMN1b
XMP3a enable_b3 req3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ as XMP1a
XMP3b enable_b3 ready2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ as XMP1b
XMN3c phi3 enable_b3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5 ad=0.42 as=0.42 pd=2.6 ps=2.6  $ as XMN1c
XMP3c phi3 enable_b3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5 ad=0.84 as=0.84 pd=4 ps=4  $ as XMP1c
XMN3d phi3_b phi3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5 ad=0.42 as=0.42 pd=2.6 ps=2.6  $ as XMN1d
XMP3d phi3_b phi3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5 ad=0.84 as=0.84 pd=4 ps=4  $ as XMP1d
XMN3e late_b3 phi3_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ as XMN1e
XMP3e late_b3 phi3_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ as XMP1e
XMN3f ready3 late_b3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ as XMN1f
XMP3f ready3 late_b3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ as XMP1f

* PHASE 4
XMN4a enable_b4 req4 stack4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88  $ as XMN1a
XMN4b stack4 ready3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88  $ as XMN1b
XMP4a enable_b4 req4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ as XMP1a
XMP4b enable_b4 ready3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ as XMP1b
XMN4c phi4 enable_b4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5 ad=0.42 as=0.42 pd=2.6 ps=2.6  $ as XMN1c
XMP4c phi4 enable_b4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5 ad=0.84 as=0.84 pd=4 ps=4  $ as XMP1c
XMN4d phi4_b phi4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5 ad=0.42 as=0.42 pd=2.6 ps=2.6  $ as XMN1d
XMP4d phi4_b phi4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5 ad=0.84 as=0.84 pd=4 ps=4  $ as XMP1d
XMN4e late_b4 phi4_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ as XMN1e
XMP4e late_b4 phi4_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ as XMP1e
XMN4f ready4 late_b4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ as XMN1f
XMP4f ready4 late_b4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ as XMP1f

* REFERENCE PATH PHASES
* samp1 follows phi2 alone, so the reference gate rises after steer has picked the phi2 destination and
* its gate-drain charge returns to that destination when the gate falls in phi3. samp2 is the OR of phi3
* and phi4 and dips low in the gap between them.
XMNsamp1b samp1_b phi2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2  $ 20 fF in about 2 ns
XMPsamp1b samp1_b phi2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ twice the NMOS
XMNsamp1 samp1 samp1_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2  $ as XMNsamp1b
XMPsamp1 samp1 samp1_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ twice the NMOS
XMNsamp2a samp2_b phi3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2  $ 20 fF in about 2 ns
XMNsamp2b samp2_b phi4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2  $ as XMNsamp2a
XMPsamp2a samp2_b_stack phi3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.72 as=0.72 pd=3.6 ps=3.6  $ series pair, 2.4 times the NMOS
XMPsamp2b samp2_b phi4 samp2_b_stack vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.72 as=0.72 pd=3.6 ps=3.6  $ as XMPsamp2a
XMNsamp2 samp2 samp2_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2  $ as XMNsamp1
XMPsamp2 samp2 samp2_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ as XMPsamp1
XMNrprea rpre_b phi1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2  $ as XMNsamp2a
XMNrpreb rpre_b phi3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2  $ as XMNsamp2a
XMPrprea rpre_b_stack phi1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.72 as=0.72 pd=3.6 ps=3.6  $ as XMPsamp2a
XMPrpreb rpre_b phi3 rpre_b_stack vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.72 as=0.72 pd=3.6 ps=3.6  $ as XMPsamp2a
XMNrxfera rxfer_b phi2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2  $ as XMNsamp2a
XMNrxferb rxfer_b phi4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2  $ as XMNsamp2a
XMPrxfera rxfer_b_stack phi2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.72 as=0.72 pd=3.6 ps=3.6  $ as XMPsamp2a
XMPrxferb rxfer_b phi4 rxfer_b_stack vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.72 as=0.72 pd=3.6 ps=3.6  $ as XMPsamp2a
XMNrxfer rxfer rxfer_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2  $ as XMNsamp1
XMPrxfer rxfer rxfer_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ as XMPsamp1

* STROBE DELAY
* Node t1 rests at vdd and is discharged through R1 during phi1. The sense inverter is skewed to trip near
* the NMOS threshold. At slow that threshold is higher and vdd lower, which shortens the discharge to the
* trip point and offsets most of the higher R and C there.
XMNdischarge1 r1_end phi1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ minimum, R1 sets the current
XR1 t1 r1_end vss sky130_fd_pr__res_high_po_0p35 l=275  $ 250 kOhm, a small C1 saves power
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
XMNsense2 d2 t2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ as XMNsense1
XMPsense2 d2 t2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ as XMPsense1

* STROBE DRIVER
XMNstrobe1 strobe d1_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2  $ 20 fF in about 2 ns
XMNstrobe2 strobe d2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2  $ as XMNstrobe1
XMPstrobe1 strobe_stack d1_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.72 as=0.72 pd=3.6 ps=3.6  $ series pair, 2.4 times the NMOS
XMPstrobe2 strobe d2 strobe_stack vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.72 as=0.72 pd=3.6 ps=3.6  $ as XMPstrobe1

* WIRING
Cw_t1 t1 vss 2f  $ estimate: wire
Cw_t2 t2 vss 2f  $ estimate: wire
.ends nonoverlap
