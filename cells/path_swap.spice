.subckt path_swap vdd vss v_reset v_image gate_l gate_r swap swap_b

* STRAIGHT (SWAP LOW)
XMN1 v_image swap_b gate_l vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ carries the low end, a few kOhm
XMP1 v_image swap gate_l vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2  $ body effect leaves it weak up to 1.3 V, kept for the opposite turn-off charge
XMN2 v_reset swap_b gate_r vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMP2 v_reset swap gate_r vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* CROSSED (SWAP HIGH)
XMN3 v_reset swap gate_l vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMP3 v_reset swap_b gate_l vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMN4 v_image swap gate_r vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMP4 v_image swap_b gate_r vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* WIRING
Cw_reset v_reset vss 3f  $ estimate: wire
Cw_image v_image vss 3f  $ estimate: wire
Cw_left gate_l vss 3f  $ estimate: wire to the left follower
Cw_right gate_r vss 3f  $ estimate: wire to the right follower

.ends
