olesum power: active power of one column at 10 MHz, both supplies, over 8 settled cycles

.param cycles=32 vref1=1.5 vref2=0.3
.param t_soc=1.03u t_from=2.3u t_to=5.5u t_stop=5.5u
.include benches/common/column_analog.spice
.include build/olesum_control.spice

* CLOCK BUFFER
Xclk_buf clk_source 0 0 vdd_logic vdd_logic clk sky130_fd_sc_hd__buf_2

* LARGEST PACKETS
Vpix_reset pix_reset 0 0.3
Vpix_image pix_image 0 0.3

* CONTROL AT TRANSISTOR LEVEL
Vn3 n3 0 0
Vn2 n2 0 {vdd_logic}
Vn1 n1 0 0
Vn0 n0 0 {vdd_logic}
Vpd pd 0 pwl(0 {vdd_logic} 100n {vdd_logic} 101n 0)
Vsoc soc 0 pwl(0 0 {t_soc} 0 {t_soc+1n} {vdd_logic} {t_soc+100n} {vdd_logic} {t_soc+101n} 0)
Xcontrol vdd_logic 0 clk pd soc n3 n2 n1 n0 decision
+ req4_l req3_l req2_l req1_l swap_l exchange_l steer_l orient_l select_m_l reset_l on_l
+ count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 done olesum_control
Cdone done 0 2f

.tran 1n {t_stop} 0 0.5n
.option acct
.meas tran analog_uw avg par('-i(vdd)*vdd*1e6') from={t_from} to={t_to}
.meas tran logic_uw avg par('-i(vdd_logic)*vdd_logic*1e6') from={t_from} to={t_to}
.meas tran active_uw avg par('-(i(vdd)*vdd+i(vdd_logic)*vdd_logic)*1e6') from={t_from} to={t_to}
.end
