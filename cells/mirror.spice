.subckt mirror vdd vss in out vcasc vbp

* STANDING SOURCES
XPI1 in_1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ four segments, L = 80 with the gate on vss gives about 0.4 uA at typical
XPI2 in_2 vbp in_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XPI3 in_3 vbp in_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XPI4 in vbp in_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XPO1 out_1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ matched to the XPI stack
XPO2 out_2 vbp out_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XPO3 out_3 vbp out_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XPO4 out vbp out_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04

* INPUT SIDE
* Keep the bottom pair near 24 um2. Settling within the phase falls off steeply with area (a 40 um2 pair
* leaves 0.6 % of a 120 fC packet for the next cycle), while the standing drift only grows as 1/sqrt(area).
XMI tail_in in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=18 l=2 ad=5.4 as=8.1 pd=1.8 ps=10.8 $ W/L 9 in two fingers stays saturated on the packet peak of two packets in one phase
XCI in vcasc tail_in vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=3 as=4.5 pd=1.2 ps=7.2 $ two fingers, sized with the vcasc diode so the pair keeps its saturation voltage on the packet peak

* OUTPUT SIDE
XMO tail_out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=18 l=2 ad=5.4 as=8.1 pd=1.8 ps=10.8 $ matched to XMI
XCO out vcasc tail_out vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=3 as=4.5 pd=1.2 ps=7.2 $ matched to XCI, two fingers keep its drain junction on x small

* WIRING
Cw_in in vss 5f $ estimate: wire
Cw_out out vss 3f $ estimate: wire inside the cell
.ends mirror
