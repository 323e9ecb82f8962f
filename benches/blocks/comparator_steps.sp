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
Vset_p set_p 0 pwl(
+ 0n 0.815 399n 0.815 400n 0.785 799n 0.785 800n 0.801 1199n 0.801 1200n 0.799 1599n 0.799
+ 1600n 0.815 1999n 0.815 2000n 0.785 2399n 0.785 2400n 0.801 2799n 0.801 2800n 0.799 3199n 0.799
+ 3200n 0.815 3599n 0.815 3600n 0.785 3999n 0.785 4000n 0.801 4399n 0.801 4400n 0.799 4799n 0.799
+ 4800n 0.815 5199n 0.815 5200n 0.785 5599n 0.785 5600n 0.801 5999n 0.801 6000n 0.799 6399n 0.799
+ 6400n 0.815 6799n 0.815 6800n 0.785 7199n 0.785 7200n 0.801 7599n 0.801 7600n 0.799 7999n 0.799
+ 8000n 0.815 8399n 0.815 8400n 0.785 8799n 0.785 8800n 0.801 9199n 0.801 9200n 0.799 9599n 0.799
+ 9600n 0.815 9999n 0.815 10000n 0.785 10399n 0.785 10400n 0.801 10799n 0.801 10800n 0.799 11199n 0.799
+ 11200n 0.815 11599n 0.815 11600n 0.785 11999n 0.785 12000n 0.801 12399n 0.801 12400n 0.799 12799n 0.799
+ 12800n 0.815 13199n 0.815 13200n 0.785 13599n 0.785 13600n 0.801 13999n 0.801 14000n 0.799 14399n 0.799
+ 14400n 0.815 14799n 0.815 14800n 0.785 15199n 0.785 15200n 0.801 15599n 0.801 15600n 0.799 15999n 0.799
+ 16000n 0.815 16399n 0.815 16400n 0.785 16799n 0.785 16800n 0.801 17199n 0.801 17200n 0.799 17599n 0.799
+ 17600n 0.815 17999n 0.815 18000n 0.785 18399n 0.785 18400n 0.801 18799n 0.801 18800n 0.799 19199n 0.799
+ 19200n 0.815 19599n 0.815 19600n 0.785 19999n 0.785 20000n 0.801 20399n 0.801 20400n 0.799 20799n 0.799
+ 20800n 0.815 21199n 0.815 21200n 0.785 21599n 0.785 21600n 0.801 21999n 0.801 22000n 0.799 22399n 0.799
+ 22400n 0.815 22799n 0.815 22800n 0.785 23199n 0.785 23200n 0.801 23599n 0.801 23600n 0.799 23999n 0.799)
Vset_n set_n 0 pwl(
+ 0n 0.785 399n 0.785 400n 0.815 799n 0.815 800n 0.799 1199n 0.799 1200n 0.801 1599n 0.801
+ 1600n 0.785 1999n 0.785 2000n 0.815 2399n 0.815 2400n 0.799 2799n 0.799 2800n 0.801 3199n 0.801
+ 3200n 0.785 3599n 0.785 3600n 0.815 3999n 0.815 4000n 0.799 4399n 0.799 4400n 0.801 4799n 0.801
+ 4800n 0.785 5199n 0.785 5200n 0.815 5599n 0.815 5600n 0.799 5999n 0.799 6000n 0.801 6399n 0.801
+ 6400n 0.785 6799n 0.785 6800n 0.815 7199n 0.815 7200n 0.799 7599n 0.799 7600n 0.801 7999n 0.801
+ 8000n 0.785 8399n 0.785 8400n 0.815 8799n 0.815 8800n 0.799 9199n 0.799 9200n 0.801 9599n 0.801
+ 9600n 0.785 9999n 0.785 10000n 0.815 10399n 0.815 10400n 0.799 10799n 0.799 10800n 0.801 11199n 0.801
+ 11200n 0.785 11599n 0.785 11600n 0.815 11999n 0.815 12000n 0.799 12399n 0.799 12400n 0.801 12799n 0.801
+ 12800n 0.785 13199n 0.785 13200n 0.815 13599n 0.815 13600n 0.799 13999n 0.799 14000n 0.801 14399n 0.801
+ 14400n 0.785 14799n 0.785 14800n 0.815 15199n 0.815 15200n 0.799 15599n 0.799 15600n 0.801 15999n 0.801
+ 16000n 0.785 16399n 0.785 16400n 0.815 16799n 0.815 16800n 0.799 17199n 0.799 17200n 0.801 17599n 0.801
+ 17600n 0.785 17999n 0.785 18000n 0.815 18399n 0.815 18400n 0.799 18799n 0.799 18800n 0.801 19199n 0.801
+ 19200n 0.785 19599n 0.785 19600n 0.815 19999n 0.815 20000n 0.799 20399n 0.799 20400n 0.801 20799n 0.801
+ 20800n 0.785 21199n 0.785 21200n 0.815 21599n 0.815 21600n 0.799 21999n 0.799 22000n 0.801 22399n 0.801
+ 22400n 0.785 22799n 0.785 22800n 0.815 23199n 0.815 23200n 0.799 23599n 0.799 23600n 0.801 23999n 0.801)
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
