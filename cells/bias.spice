.subckt bias vdd vss on on_b vbp vcasc vb

* REFERENCE BRANCH
XPR1 ref_p1 on_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ four segments, L = 80 with the gate on vss sets about 0.38 uA at typical
XPR2 ref_p2 on_b ref_p1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XPR3 ref_p3 on_b ref_p2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XPR4 ref_g on_b ref_p3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMT ref_g ref_g ref_s vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ unit of the vb follower
XMB ref_s ref_s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ W/L 0.5 lifts vb to 0.83 to 0.97 V, where the mirror output cascode has margin

* VBP DRIVER
* vbp is driven to vss, not to a diode level. The mirror standing sources are the same long stacks as XPR1 to XPR4 and stay saturated with their drains up to 1.2 V.
XNP vbp on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ only gate load, minimum size
XPP vbp on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ only gate load, minimum size

* CASCODE BIAS
XPC1 cas_p1 on_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ same stack as the reference branch
XPC2 cas_p2 on_b cas_p1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XPC3 cas_p3 on_b cas_p2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XPC4 vcasc on_b cas_p3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMC vcasc vcasc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ W/L 0.021 puts vcasc near 1.45 V, so the mirror pair keeps its drain voltage on the peak of two packets and the charge into x stays flat near vb

* VB FOLLOWER
XMF1 vdd ref_g vb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ six units of XMT at its current density, so vb sits near ref_s
XMF2 vdd ref_g vb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMF3 vdd ref_g vb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMF4 vdd ref_g vb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMF5 vdd ref_g vb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMF6 vdd ref_g vb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMS1 vb ref_s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ six times the reference current settles both 2.1 pF buckets within 1 us at 2.97 V and 85 C
XMS2 vb ref_s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.3 as=0.3 pd=2.2 ps=2.2
XMS3 vb ref_s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.3 as=0.3 pd=2.2 ps=2.2
XMS4 vb ref_s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.3 as=0.3 pd=2.2 ps=2.2
XMS5 vb ref_s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.3 as=0.3 pd=2.2 ps=2.2
XMS6 vb ref_s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.3 as=0.3 pd=2.2 ps=2.2

* SLEEP CLAMPS
XSG ref_g on_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ clamp only, minimum size
XSS ref_s on_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ clamp only, minimum size
XSC vcasc on_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ clamp only, minimum size
XSB vb on_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ clamp only, minimum size

* WIRING
Cw_vbp vbp vss 10f $ estimate: wire to the mirror
Cw_vcasc vcasc vss 10f $ estimate: wire to the mirror
Cw_vb vb vss 20f $ estimate: wire to the bucket
.ends bias
