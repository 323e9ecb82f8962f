olesum mismatch: 32-cycle conversions at zero input and at 1.3 V / 0.5 V

.param cycles=32 vzero=0.8 vhigh=1.3 vlow=0.5 vref1=1.5 vref2=0.3
.param t_soc1=2.03u t_levels=15.6u t_soc2=16.03u t_stop=29.5u t_grid=2.03u
.include benches/common/column_bench.spice
.include benches/common/strobe_grid.spice

* CONVERSION LENGTH (N = 32)
Vn3 n3 0 0
Vn2 n2 0 {vdd_logic}
Vn1 n1 0 0
Vn0 n0 0 {vdd_logic}

* PIXEL LEVELS
Vpix_reset pix_reset 0 pwl(0 {vzero} {t_levels} {vzero} {t_levels+10n} {vhigh})
Vpix_image pix_image 0 pwl(0 {vzero} {t_levels} {vzero} {t_levels+10n} {vlow})

* POWER-DOWN AND STARTS
Vpd pd 0 pwl(0 0 5n 0 6n {vdd_logic} 100n {vdd_logic} 101n 0)
Vsoc soc 0 pwl(0 0 {t_soc1} 0 {t_soc1+1n} {vdd_logic} {t_soc1+100n} {vdd_logic} {t_soc1+101n} 0
+ {t_soc2} 0 {t_soc2+1n} {vdd_logic} {t_soc2+100n} {vdd_logic} {t_soc2+101n} 0)

.tran 1n {t_stop} 0 20n
.control
run
rusage all
set wr_singlescale
wrdata record.dat v(req0) v(xcol.xblocks.steer) v(xcol.x) v(xcol.r) v(xcol.xblocks.orient)
.endc
.end
