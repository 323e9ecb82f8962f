olesum sleep: power-down current of one column, both supplies, clock running

.param vref1=1.5 vref2=0.3 t_from=1u t_to=2u t_stop=2u
.include benches/common/column_analog.spice
.include build/olesum_control.spice

* CLOCK BUFFER
Xclk_buf clk_source 0 0 vdd_logic vdd_logic clk sky130_fd_sc_hd__buf_2

* PIXEL LEVELS
Vpix_reset pix_reset 0 1.3
Vpix_image pix_image 0 0.8

* CONTROL AT TRANSISTOR LEVEL, ASLEEP
Vn3 n3 0 0
Vn2 n2 0 {vdd_logic}
Vn1 n1 0 {vdd_logic}
Vn0 n0 0 {vdd_logic}
Vpd pd 0 {vdd_logic}
Vsoc soc 0 0
Xcontrol vdd_logic 0 clk pd soc n3 n2 n1 n0 decision
+ req4_l req3_l req2_l req1_l swap_l exchange_l steer_l orient_l select_m_l reset_l on_l
+ count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 done olesum_control
Cdone done 0 2f

* The comparator's NOR latch has no reset and is never strobed here. From a symmetric operating point it
* would sit metastable with both outputs at mid-rail and draw crowbar current, where silicon settles to a rail.
.ic v(xcol.xblocks.decision_h)=0 v(xcol.xblocks.decision_h_b)={vdd}

.tran 1n {t_stop} 0 20n
.option acct
.meas tran analog_ua avg par('-i(vdd)*1e6') from={t_from} to={t_to}
.meas tran logic_ua avg par('-i(vdd_logic)*1e6') from={t_from} to={t_to}
.meas tran current_ua avg par('-(i(vdd)+i(vdd_logic))*1e6') from={t_from} to={t_to}
.end
