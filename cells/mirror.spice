.subckt mirror vdd vss in out vcasc vbp orient orient_b

* STANDING SOURCES
XPI1 in_1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ four segments, L = 80 with the gate on vss gives about 0.4 uA at typical
XPI2 in_2 vbp in_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XPI3 in_3 vbp in_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XPI4 source_a vbp in_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XPO1 out_1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ matched to the XPI stack
XPO2 out_2 vbp out_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XPO3 out_3 vbp out_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XPO4 source_b vbp out_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04

* STANDING SOURCE EXCHANGE
* orient high: source a feeds in and source b feeds out, orient low the reverse. The cascodes keep the
* switches off in and out, and their gates on vss leave the sources over 1 V of drain swing at slow.
* Their wells are on vdd, which holds their sources above 1.3 V, so their drains on x add almost nothing to G.
XSA1 cascode_in orient_b source_a vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ carries 0.4 uA only
XSA2 cascode_out orient_b source_b vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
XSB1 cascode_in orient source_b vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
XSB2 cascode_out orient source_a vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
XQI in vss cascode_in vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
XQO out vss cascode_out vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ matched to XQI

* INPUT SIDE
* The 36 um2 pair settles with a time constant of 15 to 25 ns and leaves under 0.01 % of a 120 fC
* packet for the next cycle. 72 um2 leaves up to 0.09 % and 144 um2 about 1 % at 0.4 uA (settling bench).
* Its mismatch is left to the exchange, so its area is not chosen for matching.
XMI drain_a in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=18 l=2 ad=5.4 as=8.1 pd=1.8 ps=10.8 $ W/L 9 in two fingers stays saturated on the packet peak of three packets in one phase
XCI in vcasc tail_in vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=3 as=4.5 pd=1.2 ps=7.2 $ two fingers, sized with the vcasc diode so the pair keeps its saturation voltage on the packet peak

* OUTPUT SIDE
XMO drain_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=18 l=2 ad=5.4 as=8.1 pd=1.8 ps=10.8 $ matched to XMI
XCO out vcasc tail_out vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=3 as=4.5 pd=1.2 ps=7.2 $ matched to XCI, two fingers keep its drain junction on x small

* PAIR EXCHANGE
* orient high: XMI is the diode and XMO the output, orient low the reverse. Both switch sets move on the
* clock edge that starts phi1, when only the standing current flows.
XNA1 drain_a orient tail_in vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ about 35 mV at a 20 uA packet peak, so the pair stays saturated
XNA2 drain_b orient tail_out vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XNB1 drain_a orient_b tail_out vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XNB2 drain_b orient_b tail_in vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

.ends mirror
