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
