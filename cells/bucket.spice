.subckt bucket vss x r vb reset reset_b exchange exchange_b

* BUCKET A
XCA1 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA2 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA3 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA4 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA5 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA6 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA7 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA8 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA9 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA10 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA11 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA12 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA13 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA14 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA15 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA16 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA17 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA18 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA19 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA20 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA21 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* BUCKET B
XCB1 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB2 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB3 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB4 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB5 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB6 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB7 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB8 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB9 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB10 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB11 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB12 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB13 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB14 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB15 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB16 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB17 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB18 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB19 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB20 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB21 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* EXCHANGE SWITCHES
* Each set is gated by the signal that falls first out of level_up, so it opens before the other set closes.
XSAX x exchange_b top_a vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ Ron about 1 kOhm at slow, 1.05 pF settles in 8 ns
XSBR r exchange_b top_b vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ same as XSAX
XSBX x exchange top_b vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ same as XSAX
XSAR r exchange top_a vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ same as XSAX

* RESET SWITCHES
* reset_b is left unconnected. NMOS switches pass vb at every corner, and a PMOS would need an n-well tie that the cell does not have.
XRA top_a reset vb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ vb drive sets the reset time, not this switch
XRB top_b reset vb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ same as XRA

* WIRING
* The MIM bottom plates sit on vss, so no bottom-plate parasitic is added.
Cw_a top_a vss 15f $ estimate: top-plate wire of bucket A
Cw_b top_b vss 15f $ estimate: top-plate wire of bucket B
Cw_x x vss 4f $ estimate: wire
Cw_r r vss 4f $ estimate: wire
.ends bucket
