.subckt level_down vdd_logic vss in out

* THICK INPUT STAGE
XMN1 mid in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ minimum, 3.3 V gate drive is ample
XMP1 mid in vdd_logic vdd_logic sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2  $ wide, only 1.62 V of gate drive at slow

* THIN OUTPUT STAGE
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ long L, short-channel leakage is 40 nA hot
XMP2 out mid vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88  $ long L against leakage, twice the NMOS

* WIRING
Cw_mid mid vss 1f  $ estimate: wire
.ends level_down
