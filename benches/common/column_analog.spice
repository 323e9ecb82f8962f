.include cells/column.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_logic vdd_logic 0 {vdd_logic}

* PIXEL-COLUMN MODEL
Rpix_reset pix_reset v_reset 10k
Cpix_reset v_reset 0 1p
Rpix_image pix_image v_image 10k
Cpix_image v_image 0 1p

* REFERENCES
Vref1 ref1_source 0 {vref1}
Vref2 ref2_source 0 {vref2}
Rref1 ref1_source vref1 2k
Rref2 ref2_source vref2 2k

* CLOCK
Vclk clk_source 0 pulse(0 {vdd_logic} 0 1n 1n 49n 100n)

* COLUMN
Xcol vdd vdd_logic 0 v_reset v_image vref1 vref2
+ req1_l req2_l req3_l req4_l swap_l exchange_l steer_l reset_l on_l decision column
