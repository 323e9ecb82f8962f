olesum bucket block: reset from 0 V, exchange of a 40 mV loop state

* DRAWN CELLS
* Leaf cells of the drawn core, which the sign-off configuration lists only as the core.
.include cells/bucket.spice

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
von on_src 0 {vdd}
vonb onb_src 0 0
ron on_src on 2k
ronb onb_src on_b 2k
xbias vdd 0 on on_b vbp vcasc vb bias

* CONTROLS FROM LEVEL_UP
* reset is asserted from 100 ns to 1.1 us. exchange rises at 1.5 us and falls at 1.8 us, and in both cases the falling output leads the rising one by 0.5 ns.
vreset reset_src 0 pwl(0 0 100n 0 101n {vdd} 1.1u {vdd} 1.101u 0)
vreset_b reset_b_src 0 pwl(0 {vdd} 100n {vdd} 101n 0 1.1u 0 1.101u {vdd})
vexch exch_src 0 pwl(0 0 1.5005u 0 1.5015u {vdd} 1.8u {vdd} 1.801u 0)
vexch_b exch_b_src 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0 1.8005u 0 1.8015u {vdd})
rreset reset_src reset 2k
rreset_b reset_b_src reset_b 2k
rexch exch_src exchange 2k
rexch_b exch_b_src exchange_b 2k

* DEVICE UNDER TEST
xbucket 0 x r vb reset reset_b exchange exchange_b bucket
cx x 0 20f $ estimate: mirror output, branch drains, comparator input and wire on x
cr r 0 10f $ estimate: comparator input and wire on r

* LOOP STATE
* 42 fC into x sets x - r near +20 mV before the exchange.
iload 0 x pwl(0 0 1.2u 0 1.201u 2.1u 1.221u 2.1u 1.222u 0)

"* The state is tens of millivolts on 0.9 V and the loss a fraction of it, so the tolerances are tightened
* well below the column decks' own.
.option reltol=1e-5 chgtol=1e-18

.ic v(xbucket.top_a)=0 v(xbucket.top_b)=0 v(x)=0 v(r)=0
.tran 0.1n 2.1u

.control
save x r vb xbucket.top_a xbucket.top_b
run

* RESET FROM 0 V
meas tran vb_end find v(vb) at=1.09u
let err = abs(v(xbucket.top_a) - vb_end) + abs(v(xbucket.top_b) - vb_end)
let window = (time gt 100n) * (time lt 1.09u)
let late = time * (err gt 1m) * window
let reset_ns = (vecmax(late) - 100n) * 1e9

* EXCHANGE
meas tran x_before find v(x) at=1.49u
meas tran r_before find v(r) at=1.49u
meas tran x_10ns find v(x) at=1.51u
meas tran r_10ns find v(r) at=1.51u
meas tran x_after find v(x) at=1.79u
meas tran r_after find v(r) at=1.79u
meas tran x_back find v(x) at=2.09u
meas tran r_back find v(r) at=2.09u
let b_before = x_before - r_before
let b_10ns = x_10ns - r_10ns
let b_after = x_after - r_after
let b_back = x_back - r_back
let state_mv = b_before * 1000
let exchange_ratio = -b_after / b_before
let return_ratio = -b_back / b_after

* Unequal loads on x and r add the same offset to B' at every exchange, so two exchanges separate it from the ratio.
let exchange_gain = (b_back - b_after) / (b_before - b_after)
let offset_mv = (b_after + exchange_gain * b_before) * 1000
let settle_10ns_uv = abs(b_10ns - b_after) * 1e6
let lost_fc = (b_before + b_after) * 2.1p * 1e15

echo "reset_settle_ns = $&reset_ns"
echo "vb_v = $&vb_end"
echo "state_before_mv = $&state_mv"
echo "exchange_ratio = $&exchange_ratio"
echo "return_ratio = $&return_ratio"
echo "exchange_gain = $&exchange_gain"
echo "exchange_offset_mv = $&offset_mv"
echo "exchange_settle_10ns_uv = $&settle_10ns_uv"
echo "exchange_lost_fc = $&lost_fc"
.endc

.end
