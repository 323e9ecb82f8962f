.subckt level_up vdd vdd_logic vss in out out_b

* INPUT INVERTER
XMN0 in_b in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ long L, short-channel leakage is 40 nA hot
XMP0 in_b in vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88  $ long L against leakage, twice the NMOS

* CROSS-COUPLED STAGE
XMN1 set_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2  $ must beat the PMOS on 1.62 V of gate drive at cold
XMN2 set in_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMP1 set_b set vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ weak and long so the pull-down wins
XMP2 set set_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04

* OUTPUT BUFFERS
* Two inverters on each side keep the latch order, in which the falling side always moves first.
XMN3 set_d set vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ minimum, light load on the latch
XMP3 set_d set vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88  $ twice the NMOS
XMN4 out set_d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ 50 fF in about 1 ns
XMP4 out set_d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2  $ twice the NMOS
XMN5 set_b_d set_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMP5 set_b_d set_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88
XMN6 out_b set_b_d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMP6 out_b set_b_d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* WIRING
Cw_set set vss 1f  $ estimate: wire
Cw_set_b set_b vss 1f  $ estimate: wire
.ends level_up
