olesum x charge block: charge per cycle into x from each block, with x held at six levels

.param vreset=0.8 vimage=0.8 vref1=1.5 vref2=0.3
.param t_soc=2.03u t_cycle1=2.5u t_stop=21.7u
.include benches/common/sources.spice
.include benches/common/control.spice

* CONVERSION LENGTH (N = 1024, so no swap or exchange inside the run)
Vn3 n3 0 {vdd_logic}
Vn2 n2 0 0
Vn1 n1 0 {vdd_logic}
Vn0 n0 0 0

* PIXEL LEVELS
Vpix_reset pix_reset 0 {vreset}
Vpix_image pix_image 0 {vimage}

* POWER-DOWN AND START
Vpd pd 0 pwl(0 0 5n 0 6n {vdd_logic} 100n {vdd_logic} 101n 0)
Vsoc soc 0 pwl(0 0 {t_soc} 0 {t_soc+1n} {vdd_logic} {t_soc+100n} {vdd_logic} {t_soc+101n} 0)

* HELD BUCKET NODES
* x steps through 0.4 to 0.9 V, eight cycles a level, in phi3 of each level's first cycle. r sits 30 mV
* above or below x in turn, so the decisions alternate and both steering patterns are averaged.
Vx x_hold 0 pwl(0 0.4
+ {t_cycle1+1*3.2u+250n} 0.4 {t_cycle1+1*3.2u+260n} 0.5
+ {t_cycle1+2*3.2u+250n} 0.5 {t_cycle1+2*3.2u+260n} 0.6
+ {t_cycle1+3*3.2u+250n} 0.6 {t_cycle1+3*3.2u+260n} 0.7
+ {t_cycle1+4*3.2u+250n} 0.7 {t_cycle1+4*3.2u+260n} 0.8
+ {t_cycle1+5*3.2u+250n} 0.8 {t_cycle1+5*3.2u+260n} 0.9)
Vr_offset r_hold x_hold pulse(-30m 30m {t_cycle1-150n} 1n 1n 399n 800n)

* METERS
Vm_core x_hold x_core 0
Vm_comparator x_hold x_comparator 0
Vm_r r_hold r 0

* COLUMN
Xblocks vdd vdd_logic 0 v_reset v_image vref1 vref2
+ req1_l req2_l req3_l req4_l swap_l exchange_l steer_l orient_l select_m_l reset_l on_l decision
+ x_core x_comparator r column_blocks

* The figures are tenths of a femtocoulomb per cycle. Under the column decks' charge tolerance of 100 fC
* single levels scatter by several femtocoulombs, so it is tightened here.
.option chgtol=1e-15

.tran 1n {t_stop} 0 20n
.save i(vm_core) i(vm_comparator) i(vm_r) v(xblocks.steer)

.control
run
rusage all

* CHARGE PER CYCLE
* Each level is read over its last four cycles, two of each decision, as charge delivered into x.
let levels = vector(6) * 0.1 + 0.4
let q_core = vector(6)
let q_comparator = vector(6)
let q_r = vector(6)
let ones = vector(6)
let index = 0
while index < 6
  let from = 2.5u + (index * 8 + 4) * 400n
  let to = from + 1.6u
  meas tran qa integ i(vm_core) from=$&from to=$&to
  meas tran qd integ i(vm_comparator) from=$&from to=$&to
  meas tran qf integ i(vm_r) from=$&from to=$&to
  let q_core[index] = -qa / 4 * 1e15
  let q_comparator[index] = -qd / 4 * 1e15
  let q_r[index] = -qf / 4 * 1e15
  let ones[index] = 0
  let cycle = 0
  while cycle < 4
    let at = from + cycle * 400n + 150n
    meas tran steer_now find v(xblocks.steer) at=$&at
    let ones[index] = ones[index] + (steer_now gt 1.5)
    let cycle = cycle + 1
  end
  let index = index + 1
end
let q_total = q_core + q_comparator

* SLOPES
* Least-squares slope over 0.4 to 0.9 V, and the local slope between each pair of levels, in fC per volt
* per cycle. g_total is the total slope over the 2.7 pF bucket. x rests near vb, so the local slopes
* next to vb are the ones that matter.
let dx = levels - mean(levels)
let sxx = mean(dx * dx)
let s_core = mean(dx * q_core) / sxx
let s_comparator = mean(dx * q_comparator) / sxx
let s_r = mean(dx * q_r) / sxx
let s_total = mean(dx * q_total) / sxx
let g_total = s_total / 2700

echo "slope_core_fc_per_v = $&s_core"
echo "slope_comparator_fc_per_v = $&s_comparator"
echo "slope_r_fc_per_v = $&s_r"
echo "slope_total_fc_per_v = $&s_total"
echo "g_total = $&g_total"
let index = 0
while index < 6
  let level_mv = levels[index] * 1000
  let qa = q_core[index]
  let qd = q_comparator[index]
  let qf = q_r[index]
  let qt = q_total[index]
  let d = ones[index]
  echo "x_$&level_mv ones $&d core $&qa comparator $&qd total $&qt r $&qf"
  let index = index + 1
end
let index = 0
while index < 5
  let level_mv = levels[index] * 1000 + 50
  let local = (q_total[index + 1] - q_total[index]) / 0.1
  echo "local_slope_$&level_mv = $&local"
  let index = index + 1
end
.endc
.end
