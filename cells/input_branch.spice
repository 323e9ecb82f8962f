.subckt input_branch vdd vss gate drain pre_b xfer xfer_b

* PACKET CAPACITOR
XC1 top vss sky130_fd_pr__cap_mim_m3_1 w=4.29 l=4.29 $ 40 fF, so C is about 53 fF with the extracted top-plate wiring

* PRECHARGE
XMP1 top pre_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ settles the top plate to vdd in a few ns

* TRANSFER GATE
* Both halves are 1 um wide. A narrower gate is weak near 1.6 V at slow and a wider one injects more at turn-off, and either bends the packet against the gate voltage.
XMN2 top xfer source vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ passes the low end of the source range
XMP2 top xfer_b source vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  $ passes the high end, NMOS is off above 2.1 V

* FOLLOWER
XMF drain gate source source sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2  $ W/L=2 reaches weak inversion within the phase, L=2 for DIBL and matching

.ends
