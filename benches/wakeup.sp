olesum wakeup: 128-cycle conversions 2 us and 1 us after power-down release, against a settled one

.param cycles=128 vreset=1.3 vimage=0.8 vref1=1.5 vref2=0.3
.param t_wake1=0.5u t_soc1=2.47u t_soc2=54.83u t_sleep=106.9u t_wake2=109.9u t_soc3=110.87u t_stop=162.7u t_grid=2.47u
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

* POWER-DOWN AND STARTS
* The column starts asleep with both buckets discharged, as after a long standby.
Vpd pd 0 pwl(0 0 5n 0 6n {vdd_logic} {t_wake1} {vdd_logic} {t_wake1+1n} 0
+ {t_sleep} 0 {t_sleep+1n} {vdd_logic} {t_wake2} {vdd_logic} {t_wake2+1n} 0)
Vsoc soc 0 pwl(0 0 {t_soc1} 0 {t_soc1+1n} {vdd_logic} {t_soc1+100n} {vdd_logic} {t_soc1+101n} 0
+ {t_soc2} 0 {t_soc2+1n} {vdd_logic} {t_soc2+100n} {vdd_logic} {t_soc2+101n} 0
+ {t_soc3} 0 {t_soc3+1n} {vdd_logic} {t_soc3+100n} {vdd_logic} {t_soc3+101n} 0)
.ic v(xcol.x)=0 v(xcol.r)=0

* The row is the difference of two single conversions, and under the column's charge tolerance each
* carries about 0.5 mV of step-control error, so this deck runs at chgtol 1e-15. Its runs are then the longest of CI.
.option chgtol=1e-15

.tran 1n {t_stop} 0 20n
.control
run
rusage all
set wr_singlescale
wrdata record.dat v(req0) v(xcol.xblocks.steer) v(xcol.x) v(xcol.r) v(xcol.xblocks.orient)
.endc
.end
