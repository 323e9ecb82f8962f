.subckt mirror vdd vss in out vcasc vbp

* STANDING SOURCES
XPI1 in_1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ four segments, L = 80 with the gate on vss gives about 0.39 uA at typical and 2.3 V of overdrive for matching
XPI2 in_2 vbp in_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XPI3 in_3 vbp in_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XPI4 in vbp in_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XPO1 out_1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ matched to the XPI stack
XPO2 out_2 vbp out_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XPO3 out_3 vbp out_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XPO4 out vbp out_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04

* INPUT SIDE
XMI tail_in in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ W/L 0.5 keeps in below 0.94 V at fast, area limited by the settling of in
XCI in vcasc tail_in vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ cascode in weak inversion, small Vgs for swing

* OUTPUT SIDE
XMO tail_out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ matched to XMI
XCO out vcasc tail_out vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ matched to XCI

* WIRING
Cw_in in vss 5f $ estimate: wire
Cw_out out vss 3f $ estimate: wire inside the cell
.ends mirror
