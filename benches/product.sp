olesum product: one conversion of a 1.0 V pixel difference, 1024 cycles or the 128-cycle twin

.param cycles=1024 vreset=1.3 vimage=0.3 vref1=1.5 vref2=0.3
.param t_soc=3.03u t_stop={t_soc + (cycles + 3) * 400n} t_grid=3.03u
.include benches/common/column_bench.spice
.include benches/common/strobe_grid.spice

* CONVERSION LENGTH
* signoff sim ... --at cycles=128 sets the length. The pins follow it as n_log2 = log2(cycles).
.param n_log2={floor(ln(cycles) / ln(2) + 0.5)}
Vn3 n3 0 {vdd_logic * (floor(n_log2 / 8) - 2 * floor(n_log2 / 16))}
Vn2 n2 0 {vdd_logic * (floor(n_log2 / 4) - 2 * floor(n_log2 / 8))}
Vn1 n1 0 {vdd_logic * (floor(n_log2 / 2) - 2 * floor(n_log2 / 4))}
Vn0 n0 0 {vdd_logic * (n_log2 - 2 * floor(n_log2 / 2))}

* PIXEL LEVELS
Vpix_reset pix_reset 0 {vreset}
Vpix_image pix_image 0 {vimage}

* POWER-DOWN AND START
Vpd pd 0 pwl(0 0 5n 0 6n {vdd_logic} 100n {vdd_logic} 101n 0)
Vsoc soc 0 pwl(0 0 {t_soc} 0 {t_soc+1n} {vdd_logic} {t_soc+100n} {vdd_logic} {t_soc+101n} 0)

.tran 1n {t_stop} 0 20n
.control
run
rusage all
set wr_singlescale
wrdata record.dat v(req0) v(xcol.xblocks.steer) v(xcol.x) v(xcol.r) v(xcol.xblocks.orient)
.endc
.end
