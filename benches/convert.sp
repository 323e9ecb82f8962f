olesum convert: one 128-cycle conversion of a 0.5 V pixel difference

.param cycles=128 vreset=1.3 vimage=0.8 vref1=1.5 vref2=0.3
.param t_soc=3.03u t_stop=55u t_grid=3.03u
.include benches/common/column_bench.spice
.include benches/common/strobe_grid.spice

* CONVERSION LENGTH (N = 128)
Vn3 n3 0 0
Vn2 n2 0 {vdd_logic}
Vn1 n1 0 {vdd_logic}
Vn0 n0 0 {vdd_logic}

* PIXEL LEVELS
Vpix_reset pix_reset 0 {vreset}
Vpix_image pix_image 0 {vimage}

* POWER-DOWN AND START
Vpd pd 0 pwl(0 0 5n 0 6n {vdd_logic} 100n {vdd_logic} 101n 0)
Vsoc soc 0 pwl(0 0 {t_soc} 0 {t_soc+1n} {vdd_logic} {t_soc+100n} {vdd_logic} {t_soc+101n} 0)

.tran 1n {t_stop} 0 20n
.save v(xcol.xblocks.xcore.mirror_in)
.control
run
rusage all
meas tran x_min_v min v(xcol.x) from=3.63u to=55u
meas tran x_max_v max v(xcol.x) from=3.63u to=55u
meas tran mirror_in_min_v min v(xcol.xblocks.xcore.mirror_in) from=3.63u to=55u
meas tran mirror_in_max_v max v(xcol.xblocks.xcore.mirror_in) from=3.63u to=55u
set wr_singlescale
wrdata record.dat v(req0) v(xcol.xblocks.steer) v(xcol.x) v(xcol.r) v(xcol.xblocks.orient)
.endc
.end
