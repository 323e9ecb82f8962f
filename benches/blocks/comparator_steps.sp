comparator decisions under the column's time steps

.param t_grid=280n
.include benches/common/strobe_grid.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* BUCKETS
* Set through an ideal bench switch, then floating through the strobe. The slots alternate in sign and
* hold 30 mV twice, then 2 mV twice (inp - inn, around 0.8 V).
Cr inp 0 1.05p
Cx inn 0 1.05p
Vset_p set_p 0 pwl(0 0.815 399n 0.815 400n 0.785 799n 0.785 800n 0.801 1199n 0.801 1200n 0.799 1599n 0.799 1600n 0.815) r=0
Vset_n set_n 0 pwl(0 0.785 399n 0.785 400n 0.815 799n 0.815 800n 0.799 1199n 0.799 1200n 0.801 1599n 0.801 1600n 0.785) r=0
Vhold hold 0 pulse(1 0 250n 1n 1n 149n 400n)
Sset_p set_p inp hold 0 bench_switch
Sset_n set_n inn hold 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

* STROBE
* 20 ns after the grid's clock edge, as in the column
Vstrobe strobe_source 0 pulse(0 {vdd} 320n 1n 1n 30n 400n)
Rstrobe strobe_source strobe 1k
Cw_strobe strobe 0 5f  $ estimate: wire

X1 vdd vss inp inn strobe out out_b comparator

* LOAD
Cload out 0 5f  $ estimate: level_down input and wire
Cload_b out_b 0 3f  $ estimate: wire

* The column decks' step limit and charge tolerance, with no option of this deck's own
.control
save v(out) v(vdd)
tran 1n 24000n 0 20n
let half = v(vdd)[0] / 2
let slot = 0
let wrong_30mv = 0
let wrong_2mv = 0
while slot < 60
  let at = slot * 400n + 390n
  meas tran out_now find v(out) at=$&at
  let expected = (slot - 2 * floor(slot / 2)) eq 0
  let large = (floor(slot / 2) - 2 * floor(slot / 4)) eq 0
  if (out_now gt half) ne expected
    if large
      let wrong_30mv = wrong_30mv + 1
    else
      let wrong_2mv = wrong_2mv + 1
    end
  end
  let slot = slot + 1
end
let correct_decisions = 60 - wrong_30mv - wrong_2mv
echo "correct_decisions = $&correct_decisions"
echo "wrong_30mv = $&wrong_30mv"
echo "wrong_2mv = $&wrong_2mv"
.endc
.end
