.include benches/common/sources.spice

* COLUMN
Xcol vdd vdd_logic 0 v_reset v_image vref1 vref2
+ req1_l req2_l req3_l req4_l swap_l exchange_l steer_l orient_l select_m_l reset_l on_l decision column
