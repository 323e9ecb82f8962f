.subckt comparator vdd vss inp inn strobe out out_b

* CLOCK INVERTER
XMN0 clock_b strobe vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ minimum, drives five small gates
XMP0 clock_b strobe vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88  $ twice the NMOS

* TAIL AND INPUT PAIR
XMT tail clock_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ long and narrow, a small tail current integrates longer for more gain
XM1 p1 inp tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2  $ small gate keeps the kickback low
XM2 p2 inn tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2   $ matched to XM1, its mismatch is the comparator offset

* REGENERATION
XM3 a b p1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ half the input width, fast regeneration
XM4 b a p2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM5 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2  $ near minimum, NMOS gain is high
XM6 b a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2

* RESET
XR1 p1 clock_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ minimum, the reset lasts 370 ns
XR2 p2 clock_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
XR3 a clock_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ minimum
XR4 b clock_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04

* NOR LATCH
* Node b rises when inp is above inn, and sets out.
XMN7 out a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ minimum, light load
XMN8 out out_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04  $ minimum
XMP7 out_stack a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88  $ series pair, twice the NMOS
XMP8 out out_b out_stack vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88
XMN9 out_b b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMN10 out_b out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMP9 out_b_stack b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88
XMP10 out_b out out_b_stack vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88

* WIRING
Cw_p1 p1 vss 0.5f  $ estimate: wire
Cw_p2 p2 vss 0.5f  $ estimate: wire
Cw_a a vss 1f  $ estimate: wire
Cw_b b vss 1f  $ estimate: wire
Cw_clock clock_b vss 2f  $ estimate: wire
.ends comparator
