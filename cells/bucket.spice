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
XCA22 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA23 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA24 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA25 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA26 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA27 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA28 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA29 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA30 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA31 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA32 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA33 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA34 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA35 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA36 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA37 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA38 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA39 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA40 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA41 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA42 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA43 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA44 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA45 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA46 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA47 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA48 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA49 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA50 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA51 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA52 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA53 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA54 top_a vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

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
XCB22 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB23 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB24 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB25 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB26 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB27 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB28 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB29 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB30 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB31 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB32 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB33 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB34 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB35 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB36 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB37 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB38 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB39 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB40 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB41 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB42 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB43 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB44 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB45 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB46 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB47 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB48 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB49 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB50 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB51 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB52 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB53 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB54 top_b vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* EXCHANGE SWITCHES
* Each set is gated by the signal that falls first out of level_up, so it opens before the other set closes.
XSAX x exchange_b top_a vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ Ron about 2 kOhm at slow, 2.7 pF settles in 45 ns, inside phi1
XSBR r exchange_b top_b vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XSBX x exchange top_b vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XSAR r exchange top_a vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* RESET SWITCHES
* reset_b is left unconnected. NMOS switches pass vb at every corner, and a PMOS would need an n-well tie that the cell does not have.
XRA top_a reset vb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ vb drive sets the reset time, not this switch
XRB top_b reset vb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

.ends bucket
