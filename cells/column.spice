.subckt column vdd vdd_logic vss v_reset v_image vref1 vref2
+ req1_l req2_l req3_l req4_l swap_l exchange_l steer_l orient_l select_m_l reset_l on_l decision
Xblocks vdd vdd_logic vss v_reset v_image vref1 vref2
+ req1_l req2_l req3_l req4_l swap_l exchange_l steer_l orient_l select_m_l reset_l on_l decision
+ x x r column_blocks

* ROUTING OF THE BUCKET NODES
Cw_x x vss 3f  $ estimate: x from the core's edge to the comparator
Cw_r r vss 3f  $ estimate: r from the core's edge to the comparator
.ends column

* The core and the comparator reach x through their own ports, so that a bench can meter them.
.subckt column_blocks vdd vdd_logic vss v_reset v_image vref1 vref2
+ req1_l req2_l req3_l req4_l swap_l exchange_l steer_l orient_l select_m_l reset_l on_l decision
+ x_core x_comparator r

* LEVEL SHIFTERS UP
XUR1 vdd vdd_logic vss req1_l req1 req1_b level_up
XUR2 vdd vdd_logic vss req2_l req2 req2_b level_up
XUR3 vdd vdd_logic vss req3_l req3 req3_b level_up
XUR4 vdd vdd_logic vss req4_l req4 req4_b level_up
XUSW vdd vdd_logic vss swap_l swap swap_b level_up
XUEX vdd vdd_logic vss exchange_l exchange exchange_b level_up
XUST vdd vdd_logic vss steer_l steer steer_b level_up
XUOR vdd vdd_logic vss orient_l orient orient_b level_up
XUSM vdd vdd_logic vss select_m_l select_m select_m_b level_up
XURS vdd vdd_logic vss reset_l reset reset_b level_up
XUON vdd vdd_logic vss on_l on on_b level_up

* CLOCK PHASES
XPH vdd vss req1 req2 req3 req4 phi1 phi2 phi3 phi4 phi1_b phi2_b phi3_b phi4_b strobe nonoverlap

* INPUT PATHS
XSW vdd vss v_reset v_image gate_l gate_r swap swap_b path_swap

* CORE
* Both input branches, the reference path, the mirror and the buckets, drawn as one cell.
XCORE vdd vss gate_l gate_r vref1 vref2 phi1 phi1_b phi2 phi2_b phi3 phi4 steer steer_b
+ select_m select_m_b orient orient_b vcasc vbp vb reset exchange exchange_b x_core r core

* BIAS
XBIAS vdd vss on on_b vbp vcasc vb bias

* DECISION
XCMP vdd vss r x_comparator strobe decision_h decision_h_b comparator
XDN vdd_logic vss decision_h decision level_down

.ends column_blocks
