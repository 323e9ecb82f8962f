.subckt core vdd vss gate_l gate_r vref1 vref2 phi1 phi1_b phi2 phi2_b phi3 phi4 steer steer_b
+ select_m select_m_b orient orient_b vcasc vbp vb reset exchange exchange_b x r

* INPUT BRANCHES
XBL vdd vss gate_l mirror_in phi1_b phi2 phi2_b input_branch
XBR vdd vss gate_r x phi1_b phi2 phi2_b input_branch

* REFERENCE PATH
XREF vdd vss vref1 vref2 phi1 phi2 phi3 phi4 steer steer_b select_m select_m_b mirror_in x reference_path

* MIRROR AND BUCKETS
XMIR vdd vss mirror_in x vcasc vbp orient orient_b mirror
XBKT vss x r vb reset reset_b exchange exchange_b bucket

.ends core
