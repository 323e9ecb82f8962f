* CONTROL
* The clock enters the bridge straight from its 1 ns source. Behind a kit buffer its sharp edge at the
* bridge cost 40 % of the run time and gave the logic model nothing that it reads.
* The bridges switch at one threshold, because a band between in_low and in_high gives the logic an x on
* every slow edge, and Icarus takes 0 to x and x to 1 as two clock edges.
Xdecision_buf decision 0 0 vdd_logic vdd_logic decision_buffered sky130_fd_sc_hd__buf_1
Ain_bridge [clk_source pd soc n3 n2 n1 n0 decision_buffered] [d_clk d_pd d_soc d_n3 d_n2 d_n1 d_n0 d_decision] to_logic
.model to_logic adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=10p fall_delay=10p
Acontrol [d_clk d_pd d_soc d_n3 d_n2 d_n1 d_n0 d_decision]
+ [d_req3 d_req2 d_req1 d_req0 d_swap d_exchange d_steer d_orient d_select_m d_reset d_on
+ d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_done] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/olesum_control.vvp"]
Aout_bridge [d_req3 d_req2 d_req1 d_req0 d_swap d_exchange d_steer d_orient d_select_m d_reset d_on d_done]
+ [req3 req2 req1 req0 swap exchange steer orient select_m reset on done] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd_logic} t_rise=0.5n t_fall=0.5n

* LOGIC OUTPUT BUFFERS
Xbuf_req1 req0 0 0 vdd_logic vdd_logic req1_l sky130_fd_sc_hd__buf_1
Xbuf_req2 req1 0 0 vdd_logic vdd_logic req2_l sky130_fd_sc_hd__buf_1
Xbuf_req3 req2 0 0 vdd_logic vdd_logic req3_l sky130_fd_sc_hd__buf_1
Xbuf_req4 req3 0 0 vdd_logic vdd_logic req4_l sky130_fd_sc_hd__buf_1
Xbuf_swap swap 0 0 vdd_logic vdd_logic swap_l sky130_fd_sc_hd__buf_1
Xbuf_exchange exchange 0 0 vdd_logic vdd_logic exchange_l sky130_fd_sc_hd__buf_1
Xbuf_steer steer 0 0 vdd_logic vdd_logic steer_l sky130_fd_sc_hd__buf_1
Xbuf_orient orient 0 0 vdd_logic vdd_logic orient_l sky130_fd_sc_hd__buf_1
Xbuf_select_m select_m 0 0 vdd_logic vdd_logic select_m_l sky130_fd_sc_hd__buf_1
Xbuf_reset reset 0 0 vdd_logic vdd_logic reset_l sky130_fd_sc_hd__buf_1
Xbuf_on on 0 0 vdd_logic vdd_logic on_l sky130_fd_sc_hd__buf_1
Cdone done 0 2f
