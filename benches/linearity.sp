olesum linearity: 32-cycle conversions, V_RESET 1.3 V, V_IMAGE 1.3 V to 0.3 V in five steps

.param cycles=32 vreset=1.3 vimage_first=1.3 vimage_step=0.25 vref1=1.5 vref2=0.3
.param t_first=2.03u t_pitch=14u t_stop=71.85u t_grid=2.03u
.include benches/common/column_bench.spice
.include benches/common/strobe_grid.spice

* CONVERSION LENGTH (N = 32)
Vn3 n3 0 0
Vn2 n2 0 {vdd_logic}
Vn1 n1 0 0
Vn0 n0 0 {vdd_logic}

* PIXEL LEVELS
* V_IMAGE steps while the column idles between conversions.
Vpix_reset pix_reset 0 {vreset}
Vpix_image pix_image 0 pwl(0 {vimage_first}
+ {t_first+1*t_pitch-300n} {vimage_first} {t_first+1*t_pitch-290n} {vimage_first-1*vimage_step}
+ {t_first+2*t_pitch-300n} {vimage_first-1*vimage_step} {t_first+2*t_pitch-290n} {vimage_first-2*vimage_step}
+ {t_first+3*t_pitch-300n} {vimage_first-2*vimage_step} {t_first+3*t_pitch-290n} {vimage_first-3*vimage_step}
+ {t_first+4*t_pitch-300n} {vimage_first-3*vimage_step} {t_first+4*t_pitch-290n} {vimage_first-4*vimage_step})

* POWER-DOWN AND STARTS
Vpd pd 0 pwl(0 0 5n 0 6n {vdd_logic} 100n {vdd_logic} 101n 0)
Vsoc soc 0 pulse(0 {vdd_logic} {t_first} 1n 1n 99n {t_pitch})

.tran 1n {t_stop} 0 20n
.control
run
rusage all
set wr_singlescale
wrdata record.dat v(req0) v(xcol.xblocks.steer) v(xcol.x) v(xcol.r) v(xcol.xblocks.orient)
.endc
.end
