Design failures
===============

Each entry is a failure met while building the column, with its cause and the fix that went in.

Control and benches
-------------------

**Control counted two clock edges for one.**
The first cosimulation ran swap and exchange hundreds of nanoseconds early.
The input bridges had a band between ``in_low`` and ``in_high``, so every slow clock edge reached Icarus as 0 to x and then x to 1, and each counts as a rising edge.
The bridges now switch at one threshold, ``vdd_logic/2``.

**Control never left reset in the first logic bench.**
``pd`` was 1 from time zero, which gives no rising edge, so the asynchronous reset never fired and every register stayed unknown.
Every deck now starts with ``pd`` low and raises it a few nanoseconds later.

**First column runs took 48 s of CPU per simulated microsecond.**
At that rate the benches would have needed several hours of CPU.
Most time points sat in the first 10 ns after each clock edge, where the kit buffers and level shifters switch, and the step there was held to 15 to 20 ps by ngspice's charge tolerance (``chgtol`` 1e-14) rather than by the voltages.
The decks now run with ``reltol=1e-3 chgtol=1e-13``, KLU, device bypass and a 20 ns step limit, about 9 s per microsecond.
The looser charge tolerance was checked against ``chgtol`` 1e-15 on the same zero-input and 0.8 V conversions at typical: the gain agreed to 0.01 %.
Offsets of single runs moved by up to 3 mV between tolerance settings, because a different decision pattern leaves a different bucket state at the exchange, and the exchange loss turns that state into an error.

**CI took over an hour, and no simulator option cut it safely.**
With the decision input forced to one recorded pattern, every option was judged by the bucket reads of each cycle against a run under reltol 1e-4 and chgtol 1e-16.
ngspice lowers trtol to 1 in a deck with XSPICE devices, and restoring 2, 3 or 7 cut 15 to 40 % of the CPU, but at fast the offset of the recorded pattern moved by -3.6 to -5.6 mV, where repeats of the unchanged setup moved it by -0.1 to +1.4 mV.
The trapezoidal method cut 24 % and moved the gain by 0.9 %. A digital clock, slower bridge edges, a longer step limit and other Newton limits gave under 5 % or nothing.
Half of the accepted time points follow the nonoverlap block's long-L delay inverters and its strobe timers, and a sixth the level shifters. The next note shows that it is the phase gap, not the slow edges, that costs them.

**The phase gap costs a quarter of the column's time points.**
In the mismatch deck at typical, cut at 8 us, a clock period of 100 ns takes about 100 accepted time points: 35 in the first 5 ns after the rising clock edge, 24 in the next 5 ns, 13 from 10 to 25 ns (the strobe timers, in phi1 only), 19 in the 5 ns after the falling edge and 10 in the rest.
Every group of edges costs 20 to 35 points, because the step falls to picoseconds on an edge and may grow by at most a factor of two per point afterwards.
The 5 to 10 ns group is the next phase rising after the non-overlap gap.
With the delay inverters of the phase stages at L = 0.5 instead of 8, the whole mismatch deck took 118,318 transient iterations instead of 156,687 (24 % fewer) and 22,233 accepted points instead of 28,021, because the next phase then rose inside the group of the falling one. That gap is about 1 ns, against 3 ns at fast, so it cannot be used.
Two minimum inverters after ready, which make its edge sharp at the same delay, cost 5 % more iterations, and a short-channel sense PMOS in the strobe timer changed nothing.
The cost is the gap itself, which the transmission gates need, so the phase stages were left as they were and the CI time stays over its aim.

**The column's tolerances scatter each sample's offset by about 0.55 mV.**
The numerical check reran the typical mismatch run under reltol 1e-4 and chgtol 1e-16.
Offset sigma fell from 0.59 to 0.29 mV and the mean offset moved from -0.52 to -1.04 mV, while the gain of each sample moved by less than 0.002 and gain sigma over mean went from 0.0036 to 0.0028.
The difference of each sample's offset between the two runs has a mean of -0.52 mV and a spread of 0.55 mV, so the column's tolerances add about as much scatter as the mismatch itself.
Runs under other option sets showed that the local truncation error of the time steps carries it, in the transistor charges under 100 fC, and not the Newton tolerance or the bucket units.
The zero-input offset is the half-to-half difference of a mean step of up to 10 mV a cycle, and 1 mV of offset is 0.1 fC a cycle, so it needs the steps' charge error far below the 0.1 fC that chgtol 1e-13 allows an element.
Three attempts to meet the check within the CI time: chgtol 1e-14 and 1e-15 (0.52 and 0.32 mV rms from the tight offsets, at 2.0 and 3.25 times the iterations); trtol 0.3 (offset sigma 0.53 mV, 0.24 mV from the tight run, at 1.5 times); trtol 0.1 (offset sigma 0.33 mV and gain sigma agree, at 2.07 times, but the INL then reads 1.68 mV against 1.05 mV, because each of its five levels is a single conversion that moves by up to 0.7 mV between accurate option sets).
The column keeps its tolerances, whose offset sigma is pessimistic at typical but not at fast (next note), and the numerical check stands in signoff/pending.

**The simulated comparator decided small inputs by chance.**
Under the column's charge tolerance and its 20 ns step limit, the comparator alone decided a 2 mV input wrongly in 14 or 15 of 30 strobes and a 30 mV input wrongly in 1 to 3 of 30, at typical, slow and fast.
Every charge inside the latch is far under chgtol, so the step control does not see the regeneration, and the step that it takes across the strobe picks the side.
Each wrong decision was counted as it was applied, so the estimate stayed consistent, but the conversion benches ran decision patterns that the circuit would not make.
Forced time points every 1 ns across the strobe fixed it at typical and slow, but still decided every 2 mV strobe wrongly at fast, and 2 ns points decided all 60 wrongly at typical.
Every conversion deck now includes ``benches/common/strobe_grid.spice``, which forces a time point every 0.5 ns from 15 to 30 ns after each phi1 clock edge. The strobe crosses mid-supply 18 to 23 ns after the edge at the corners and the fast-hot-low crossing, and the latch resolves within about 3 ns.
The comparator bench under the column's step limit and tolerances (``benches/blocks/comparator_steps.sp``) then decides all 60 strobes correctly at the three corners and the four crossings, and with the strobe moved to 17 or 24 ns after the edge.
Every conversion of a deck must start a whole number of cycles after the first for one grid to serve them all, so the second mismatch conversion, the linearity pitch and the wake-up conversions after the first moved by 100 to 400 ns.

**The reference follower's source node remembers the last decision.**
Each bucket step of the mismatch runs carries about 1 % of the previous cycle's reference step. A fit of each half's steps to m + D_v (2 d_k - 1) + L (2 d_(k-1) - 1) gives L = -0.21 mV at typical and -0.32 to -0.36 mV at fast, and the gain-match block bench reads the same in the reference path alone (lag -0.79 % at typical, -1.19 % at fast).
The lag follows the capacitance on the follower's source node. With the n-well estimate at 0.1, 7 and 14 fF the bench reads -0.79, -1.19 and -1.66 % at fast, and moving the select fall from 50 ns to 10 ns into phi3 leaves -0.75 %.
After a VREF1 packet the gate returns to VREF2 in phi3 and the source node (about 19 fF) falls 1.2 V in subthreshold, while after a VREF2 packet it has been decaying since its transfer gate closed. The two tails leave the node some tens of mV apart at the next transfer.
The plan books this residue as a systematic part of the gain, but a memory makes the offset depend on the decision pattern, which at zero input is chaotic. At fast the mismatch run read an offset sigma of 0.77 mV under the column's tolerances and 1.05 mV under trtol 0.1, with single samples 3.3 mV apart.
Attempt 1, reviewed first (design review notes): both halves precharged again in phi3 and transferred again in phi4 with the gate at VREF2, every cycle, so that each source node started the next phi2 from the same state.
The gain-match bench read a lag of -0.03, -0.015 and -0.001 % at typical, fast and slow and a gain ratio of 1.002, 0.999 and 1.004, and the fast mismatch run a fitted lag of -0.011 mV, a step residual without it of 0.06 mV, and an offset sigma of 0.42 mV (0.33 mV for the first 8 samples under trtol 0.1).
The clean-clone CI run of that change (commit 36f3c91) read offset sigma 0.51, 0.24 and 0.42 mV at typical, slow and fast, and gain sigma over mean under 0.0021, but the wake-up row missed at slow (1.11 mV against 1.0 mV, while the 1 us stretch row read 0.17 mV there), and the convert error at fast rose from 0.46 to 1.79 mV.
The x charge bench also read a steeper charge into x at fast (-2.3 to -3.1 fC/V near the x level against 2.1 fC/V allowed), because the x half's phi4 packet ends with about 0.15 V across its follower.
The change was taken out again, and the memory stood in signoff/pending.
Attempt 2 built the same transfer again once the conversion decks resolved the comparator faithfully (the strobe grid above), with vcasc raised for the charge into x (below).
With faithful decisions the fast mismatch run read an offset sigma of 0.91 mV without the phi4 transfer and 0.69 mV with it (both with a 1 ns grid and the old vcasc), so the transfer is kept.
The clean-clone CI run of commit fe4ec6d (0.5 ns grid, vcasc raised) read offset sigma 0.47, 0.37 and 0.81 mV (repeated exactly by the run of commit f77837b) at typical, slow and fast, gain sigma over mean 0.0018 to 0.0024, INL 1.06 mV and convert errors of 0.83, 0.02 and 2.04 mV. The memory is gone (the gain-match bench's lag is -0.03, -0.015 and -0.001 % at typical, fast and slow), but the fast offset sigma stays over the 0.7 mV that the Budgets table allows in CI, so that budget stands in signoff/pending.
The same run missed the wake-up row at typical (1.16 mV), next note.

**The wake-up row was decided by the step control.**
The wake-up figure is the difference of two 128-cycle conversions of the same input. Each conversion's estimate moves by a few tenths of a millivolt with the decision pattern, through the charge into x against V(x) and the exchange loss, and under chgtol 1e-13 the step control alone changes the pattern.
With the phi4 transfer and the strobe grid the clean-clone CI run of commit fe4ec6d read 1.16, 0.03 and 0.06 mV at typical, slow and fast (1 us stretch row 0.46, 0.03 and 0.38 mV), while the same deck under chgtol 1e-15 read 0.27, 0.47 and 0.28 mV (1 us: 0.27, 0.25 and 0.22 mV). Earlier runs of other cells had missed at slow by the same mechanism (1.11 mV under chgtol 1e-13 and 0.21 mV under 1e-15, design review notes).
The wake-up deck now sets chgtol 1e-15 for itself. In the clean-clone CI run of commit f77837b it read 0.27, 0.47 and 0.28 mV (1 us: 0.27, 0.25 and 0.22 mV), the same as the run above under that tolerance, and each wake-up run took 1,605 to 1,666 s, the longest runs of CI, which finished in 39 min 43 s.

**The clock buffer in front of the logic model cost 40 % of the run time.**
Its sharp edge at the bridge forced picosecond steps on every clock edge, and the logic model reads only a digital clock.
The conversion benches feed the bridge from the 1 ns clock source, and the kit buffer stays in the power and sleep benches, where the control is transistors.

**The power deck simulated twice.**
In batch mode, ``.meas`` lines together with a ``.control`` block that calls ``run`` make ngspice run the transient once more, and the parameter measure failed in the second run.
The power and sleep decks have no control block and print their run statistics with ``.option acct``. The conversion decks measure inside their control block.

**Column gain 11 % low in the first conversion.**
The 128-cycle conversion of 0.5 V read 0.445 V.
The reference follower's gate rose to VREF1 at the start of phi1, while steer still pointed at the previous phi4 destination, and fell at the start of phi3 into the phi2 destination. Its gate-drain charge thus added to the reference difference on every cycle.
samp1 now follows phi2 alone, so both gate edges land in the same destination. The gain rose to 0.93.

**Reference gate floating in phi1.**
With samp1 on in phi2 only, the gate floated in phi1, and the samp2 turn-off charge pulled it from 0.30 to 0.04 V. The follower then drained its source across the phi1 steer edge, about 2.5 % of gain.
A minimum NMOS now holds the gate at VREF2 whenever samp1 is low.

**Reference difference 6 % wider than the input slope.**
With the gate fixed, a combined bench of one reference path and three input branches (``benches/blocks/gain_match.sp``) still read a ratio of 0.939.
The 4/2 follower's gate and well charge left a 1.2 % source tail after the phi3 steer edge, and the transfer NMOS released its channel charge onto the follower source at the end of phi4, which the next REF1 packet refilled.
The reference follower is now 2/1 (the input follower's W/L with a quarter of its gate charge) and its transfer NMOS 0.75 um, which sets the two remaining effects against each other. The ratio is 0.998, 0.999 and 0.994 at typical, slow and fast. The width is a tuned value: the ratio moves by about 1 % for every 0.15 um.

**Two wake-up conversions read as one.**
The estimate split the record into conversions wherever two phi1 edges were not one cycle apart, with a tolerance of a quarter cycle. The settled conversion starts about one phase after the last phi1 of the one before it, so the edges were 499.99 ns apart and the two runs merged at the slow corner.
The tolerance is now a tenth of a cycle, and a test case joins two conversions at that spacing.

Input branch and reference path
-------------------------------

**Packet charges read as noise in the block bench.**
ngspice's default ``chgtol`` of 1e-14 is 10 fC, comparable with a packet.
The block benches set ``chgtol=1e-18`` and a 0.5 ns step limit, after which the supply charge balances to 0.05 fC.

**Packet bent at low gate voltage at slow.**
With a minimum-width transfer gate and a 2/4 follower the packet INL was 0.44 % at slow, because both halves of the gate are weak near a 1.5 V source at 2.97 V and -20 C.
The transfer gate was widened to 1 um and the follower made 4/2. A 2 um gate was worse, since it injects more at turn-off.

**Reference residue window caught the steering switch.**
The first residue reading was 5.7 % of C x 1.2 V, because the window started on the steer edge and took in the switch's channel charge, which returns at the next edge.
The window now starts 2 ns after the edge.

**Wider PMOS left the path-swap resistance unchanged.**
Body effect keeps the PMOS nearly off up to 1.3 V, so the NMOS sets the resistance over the whole range.
The PMOS stays at 2 um, where its turn-off charge balances the NMOS.

Mirror, bucket and bias
-----------------------

**Charge into x fell with V(x) at 7.9 fC/V.**
The first cut's offset spread followed the level of x in each half.
The x charge bench showed two causes.
The reference follower's drain node was steered between mirror_in and x every cycle and carried C_d (V(x) - V(mirror_in)) into the mirror input, which removed it from x a second time (about -5 fC/V with C_d near 5 fF).
The mirror output cascode sat near its edge, because x rested at about 0.7 V above a tail of 0.35 V, and the pair went into triode on the packet peak.
The reference path now has two halves on fixed drains, vb is lifted to 0.83 to 0.97 V, and the buckets are 42 C.
With a W/L 6 mirror pair and vcasc at 1.3 V the slope at the x level was still -3.3 to -3.6 fC/V at fast, where both phi2 packets drive the mirror pair into triode on their common peak, and the fast mismatch run read an offset sigma of 1.42 mV.
The pair is now W/L 9 and vcasc is near 1.4 V. The slope at the x level is -0.8 to -2.2 fC/V at typical, -1.2 to -1.4 fC/V at fast and -0.3 to -1.2 fC/V at slow, at most 1.0e-3 of C_B.

**x charge readings scattered under the column's tolerances.**
With chgtol 1e-13 the reference charge at single x levels jumped by -7 and +9 fC, which looked like a strong dependence on V(x).
A rerun with chgtol 1e-15 gave smooth readings within 0.1 fC of a straight line.
The x charge bench sets chgtol 1e-15 for itself.

**The phi4 reference transfer steepened the charge into x at fast.**
The x half's phi4 packet ends with its gate at VREF2 and only about 0.15 V across its follower at fast, so its end level follows V(x), and the x charge bench read local slopes of -2.34 and -3.06 fC/V (0.7 to 0.8 V and 0.8 to 0.9 V) at fast against the 2.1 fC/V budget.
A lower vb does not help, because at fast the mirror's slope grows below 0.7 V faster than the reference's falls (the least slope over the window is -2.34 fC/V, at 0.7 to 0.8 V).
The metered split at fast put -1.3 to -1.45 fC/V on the mirror, where both phi2 packets meet on one peak.
vcasc was moved both ways with the vcasc diode's length (L = 16 before). At L = 12 and 10 (lower vcasc) the fast slopes were -3.95 and -3.72, and -3.17 and -3.23 fC/V, worse. At L = 20 (vcasc 1.44 to 1.48 V against 1.38 to 1.39 V) they are -1.72 and -0.76 fC/V at fast, -1.93 and -1.41 fC/V at typical and -1.36 and -1.70 fC/V at slow, within the budget near vb at every corner. L = 24 lies outside the kit model's length bins.
The higher vcasc gives the mirror pair more drain voltage on the packet peak at the cost of the cascode's own: the mirror bench reads k at an output of 0.45 V of 0.9954 against 0.9967 at fast, 0.57 % of a 120 fC packet unmirrored after 100 ns at fast against 0.34 % (the column reads 300 ns later), and vcasc settling in 794 to 879 ns after power-up against 733 to 760 ns at the corners, inside the 1 us wake-up budget (but 1036 ns at the fast-hot-low crossing, crossings note).
Each local slope is one 0.1 V step between two levels, whose readings scatter by about 0.1 fC, so a single slope is good to about 1 fC/V. The order of the four diode lengths holds beyond that at fast, but a diode at L = 16 fed 1.25 times the current, with vcasc within 30 mV of L = 20, read -2.18 and -2.53 fC/V at fast, so small moves of vcasc cannot be ranked by this bench.
The vcasc diode is now L = 20.

**vcasc settled in 1036 ns at the fast-hot-low crossing.**
The longer vcasc diode (L = 20) has less transconductance on the same current, and at ff, 2.97 V and 85 C vcasc took 1036 ns to come within 1 mV after power-up, against 901 ns with L = 16 and the 1 us wake-up budget.
The last 50 mV close with a time constant of about 145 ns, while the standing stack's internal nodes are still moving.
Three attempts failed: L = 16 with 1.25 times the current (956 ns, but the charge into x at fast over its budget again), L = 20 with 1.25 times the current (1058 ns, vcasc 1.50 to 1.55 V), and a 20 or 35 fF kick capacitor from on to vcasc (1107 and 1147 ns).
It stands in signoff/pending. The wake-up rows, which start 2 us and 1 us after release at the three corners, are met.

**Exchange lost 2.4 % of the loop state with 2.1 pF buckets.**
Doubling the buckets was expected to halve the first cut's loss, but the bucket bench still read an exchange gain of 0.977.
Two exchanges in a row separate the loss from the offset of the switch charge, and the loss matches the parasitics that stay behind on x and r, about 48 fF against 2.1 pF.
The exchange switches are now W = 2 and the mirror cascodes have two fingers, which brought the loss to 2.0 %.
It is still twice the 1 % budget, and the charge sharing itself sets it.

**Buckets of 4.2 pF still lost 1.2 % at the exchange at fast.**
A plain exchange loses (C_x + C_r) / C_B of the loop state, where C_x and C_r are the capacitances that stay on x and r.
The 0.1 V steps of x in the x charge bench at typical put about 11 fF on the mirror output, 4.2 fF on the right branch, 3.6 fF on the reference path and 1.3 fF on the comparator, With the column's 6 fF of wire on x and 4 fF on r that is about 26 fF on x and 5 fF on r, so the bucket bench's 20 fF and 10 fF hold about the same total.
Buckets of 84 units (4.2 pF) with the top-plate wire doubled to 50 fF read an exchange gain of 0.990, 0.988 and 0.991 at typical, fast and slow (loss 1.0, 1.2 and 0.9 %), reset to vb in 926 ns at slow against the 1 us budget, and would double the bucket area and halve D_v.
They were not taken.
By charge conservation the loss falls well below 1 % only if the plan changes, for example with a floating capacitor between x and r that is exchanged with the buckets (each unit of it counts twice against the loads), or with x and r shorted between the break and the make of the exchange (which halves the loss).
Neither was simulated.

**Bigger mirror pair settled too slowly.**
A W = 24, L = 4 pair with L = 2 cascodes cut the mirror's own slope by only 0.05 to 0.2 fC/V and left 4 to 5 % of a packet unmirrored after 100 ns.
It was dropped.

**vbp as a PMOS diode settled in 1.26 us.**
A strong-inversion diode with a 2 V swing and 0.3 pF of source gates, fed by under 1 uA, is slow.
vbp is now a rail (vss when on) and the standing sources are long gate-at-zero stacks, which settle in 170 ns.

**vb took 1.04 us at slow.**
The vb follower's final settling was set by its single sink unit.
Three follower and three sink units bring it to 725 ns at slow.

**Source degeneration of the mirror pair failed.**
Triode NMOS resistors raised ``in`` by 60 to 100 mV and left 100 to 300 mV unsettled after 100 ns.
They were dropped.

**Mirror left 5 % of a reference packet for the next cycle.**
The W=4, L=8 pair settled with a time constant of about 30 ns, so a 120 fC packet arriving in phi4 was partly mirrored after the bucket read, and the bucket steps scattered by 2.5 mV rms.
More standing current with a small pair raised the drift spread to 10 to 15 fC, because settling time and drift spread trade through the gate area.
The pair is now W=6, L=4 with 10/1 cascodes at the same 0.4 uA, and vcasc was raised by 70 mV to keep the pair saturated on the packet peak. The charge left after 100 ns is 0.05 % at every corner, and the drift sigma is 5.9 fC per cycle against 3.9 fC before.

**Mirror bench charge readings wandered by 3 %.**
The output current is the difference of two 0.4 uA currents, and ``reltol=1e-3`` allows that much noise in it.
The mirror and gain-match benches set ``reltol=1e-5 chgtol=1e-18`` for themselves.

Comparator, clocks and level shifters
-------------------------------------

**Comparator missed 1 mV decisions.**
A wide tail pulled the input drains to vdd in under 1 ns, so the pair never integrated and the latch loading decided.
A long, narrow tail (W=0.42, L=2) gives correct decisions at every corner.

**Level shifter leakage of 37 to 53 nA per cell at fast and 85 C.**
Minimum-length thin devices leak that much, and eleven shifters would use the whole analog sleep budget.
The thin devices are now L=0.5, under 1 nA each.

**An RC strobe timer could not hold the 10 to 15 ns window.**
Resistor and MIM corners together spread the delay by a factor of 1.67.
The timer node is discharged and sensed by an inverter that trips near the NMOS threshold, whose corner shift cancels most of the RC spread (11.2, 12.5 and 14.2 ns).

**Nonoverlap bench measured edges that no longer existed.**
After samp1 was made to follow phi2 alone, the block bench still measured a fourth falling edge of samp1 and printed a zero gap at every corner.
The reference phases have since left the block, and the bench measures the four phases and the strobe only.

**Non-overlap gap only 2.2 ns at typical.**
Symmetric feedback inverters gave too short a gap.
Only the timed edge of each delay inverter is lengthened (L=8), which gives 4.85 ns at fast and phases of at least 88.8 ns at slow.

**Sleep current read 67 uA.**
The comparator's NOR latch has no reset and is never strobed in sleep. The operating point was symmetric, so the latch sat with both outputs at mid-rail for the whole transient and drew crowbar current, which a real latch does only for nanoseconds at power-up.
The sleep deck now starts the latch at a rail with an initial condition.


Input range over mismatch
-------------------------

**The drift used up the headroom.**
Every cycle added the same charge to x in both halves, whatever the input and the decision. It cancels in E but adds to the signal in one half, and its spread over mismatch (0.173 / 0.150 / 0.197 V RMS at typical / slow / fast, 16 samples at commit 2e8783c) was as large as the 0.2 V between the input range and the feedback range.
The fast sample with the largest drift (-0.35 V) decided 1 in 511 of the 512 first-half cycles of a 1024-cycle conversion of 1.0 V and did not track (product-mode note).
The drift split bench put nearly all of it in the mirror's pair: its k error on the packets and on the standing current, about 0.25 V together, against 0.015 V from the reference halves and 0.005 V from the input branches.
No static sizing of the pair came near: the largest pair and current swept (144 um2, 0.4 uA) still gave 0.12 V, and it already carried 1 % of each packet into the next cycle.
The pair and the standing sources are now exchanged every cycle by orient, and the reference path was rebuilt so that nothing decision-dependent passes through the mirror (input range note). A 16-sample mismatch block run of the mirror at typical reads k sigma 2.0 % in either orientation and 0.03 % averaged over both, and a net standing charge sigma of 4 fC a cycle in either orientation and 0.24 fC averaged.

**Product mode at fast lost decisions in long time steps.**
The 1024-cycle conversion at fast without mismatch did not track: 64 decisions went against the sign of a bucket read over 2 mV.
The latch resolved correctly 20 ns after the phi1 edge, but lost its state in a single 3 ns step near 40 ns, after the strobe time points ended at 30 ns and before the control registered it at 50 ns.
The strobe time points now run every 1 ns from 31 to 50 ns. With points to 49 ns added by hand the same run tracked and read 5.3 mV.

**Mb's gate edge on its transfer lost 6 fC a cycle.**
The first exchanged column switched Mb's gate to VREF2 on the phase that opened its transfer (phi2, then phi4). The zero-input drift without mismatch came out at +0.07 / +0.02 / +0.08 V (typical / slow / fast), and the reference path bench read the mirror units 6 fC a cycle short of the x units at typical.
A gate that falls while the follower is turned fully on couples through its whole channel capacitance, and the rise at the end of the phase finds it near cut-off, so the two edges do not cancel.
Mb now takes VREF2 from the middle of phi3 to the middle of phi1 (select_m from the control), so its gate moves at the same points as the x units' gates. The reference path bench then reads the two sides 0.13 fC apart at typical.

**The drift's mean still missed the range row.**
With Mb mended and C_REF = C, a 16-sample mismatch run read the drift's mean and RMS as -0.029 / 0.038 V at typical, -0.023 / 0.032 V at slow and -0.060 / 0.065 V at fast, so the random part had fallen about sevenfold but the range row's 3-sigma figure read -0.51 at typical and -0.68 at fast against +-0.48.
The x charge bench without mismatch puts about -1 fC a cycle at fast near vb on the mirror, which sinks about 0.25 % more than it receives there.
C_REF is now 1.15 C (the reference units' capacitors 5.24 um square), which widens the feedback range to 1.38 V and the headroom to 0.38 V for a fifth of a bit of codes per volt.

**The control at transistor level lost its phase sequence in the power bench.**
With the orientation and select_m registers added, the power bench read 31.6 uW at typical where the column had read 46.3 uW. The phase requests came out irregular: a posedge flip-flop of the phase counter changed on a falling clock edge.
The synthesised clock gate was the smallest AND (and2_0) driving all 36 flip-flops, and its slow edges let the transmission-gate flip-flops race through. The same netlist is correct in Icarus, where cells have no delay, and the result at transistor level also changed with the step limit (125 uW at 1 ns, 57.6 uW and a regular sequence at 0.5 ns with a stronger gate).
Synthesis now gives the clock gate the largest AND (and2_4), and the power deck limits its step to 0.5 ns so that every flip-flop is resolved.

**One zero-input conversion still swaps its first two decisions.**
Under the column's tolerances and under reltol 1e-4 and chgtol 1e-16 the 32-cycle zero-input conversion at typical took the same decisions from cycle 3 on, with the strobe time points to 30 ns and again with them to 50 ns. The first strobe sees the reset residue (-0.22 mV under the column's tolerances, -0.27 mV under tight ones), a tenth of the comparator's 2 mV budget, and the column's chgtol decides it the other way.
The same deck at chgtol 1e-15 takes all 32 decisions of the tight run, at 2.1 times the CPU, which the 48 mismatch runs of CI can't afford within its time. The comparison stays listed.

Drawn core
----------

**The top-plate wiring pulled the core's gain 3 to 4 % high.**
The first drawn core carried about 13 fF of extracted wiring on every packet capacitor's top plate (the transfer gates' and precharge switch's diffusion, the pad and the wire from the array), where the schematic had 2 fF.
It adds almost the same to C and C_REF, which lowers their ratio, and the core bench read a gain of 1.0341 / 1.0272 / 1.0395 (typical / slow / fast) against the ratio of 1.15 that the estimate takes.
Moving the clock tracks away from the top-plate wires cut their coupling to clocks but not the total.
The reference capacitors were first resized by interpolation between extracted runs: 5.35 um read 0.980 / 0.977 / 0.980, 5.30 um 0.995 / 0.992 / 0.995 and 5.28 um 1.0007 / 0.9976 / 1.0011. The next note shrank all six packet capacitors, and 4.29 um (input) with 4.68 um (reference) reads 0.99990 / 0.99559 / 1.00003 with the final buckets.

**The offset sigma at fast missed its limit on the extracted core.**
With the reference capacitors at 5.28 um every row held on the extracted core except the offset sigma at fast, 1.056 mV against 1.0 (0.67 mV at typical, 0.54 mV at slow; the first full sign-off run on the drawn core).
A fit of each sample's offset against its bucket state at the exchange, B_mid, gave -0.027 mV per mV at fast and under 0.005 at typical and slow, where the schematic had +0.005 at fast.
Diagnostic runs on the schematic at fast (same draw, 16 samples) located it: 10 fF more on x moved the mean offset by -0.8 mV and left the slope at -0.002, while 11 fF more on every packet capacitor's top plate moved the slope from -0.010 to -0.021.
Larger packets move x further inside each phase, into the region where the charge that reaches x depends on V(x), and that dependence turns B_mid into an offset.
Attempt 1, all six packet capacitors shrunk so that the packets return to their schematic size (4.29 um and 4.68 um): slope -0.022, offset sigma 1.110 mV at fast (another mismatch draw, since the extraction numbers the devices anew).
Attempt 2, both buckets from 42 to 54 units (2.1 to 2.7 pF), which scales the charge error of x and the exchange loss by 0.78: slope 0.000, offset sigma 0.850 mV at fast. It was taken, at the cost of 56 um of column height. The mean offset of -2.6 mV at fast is shared by every column, so it is no part of the sigma.
Attempt 3, 66 units (3.3 pF): slope -0.007, offset sigma 0.961 mV, not taken. Each extraction numbers the devices anew and so draws another mismatch sample, and the draw-to-draw scatter of a 16-sample sigma (about 18 %) is as large as the difference between attempts 2 and 3.
With the follower wells of the next note added to attempt 2, the mismatch runs read an offset sigma of 0.457 / 0.453 / 0.663 mV (typical / slow / fast), inside the 0.7 mV that the plan keeps for CI, and a mean offset of -2.3 / -1.5 / -2.6 mV.

**The follower source nodes were over their budget.**
The first drawn core extracted 8.6 to 9.2 fF on each follower's source node against the 8 fF of the plan, most of it the n-well of the generator's full guard ring (32 um2), which is tied to the source.
Attempt 1, a more compact branch cell drawn as a variant: 8.4 to 8.7 fF. Attempt 2, the ring's contacts on one side only: no change, since the ring sets the well. Attempt 3, the follower drawn without a ring and its well tied by one tap strip on the source side, in a well of 19 um2: 5.4 to 5.7 fF, taken.

**A cell's outline came out twice its size.**
The first units cells set Magic's FIXED_BBOX property from ``box values``, which Magic reads in other units, and the GDS carried a boundary of twice the outline, so the core read 46.2 um wide.
The property is gone, and every cell is placed by its origin (``getcell CELL child 0 0 parent X Y``).

**The mirror's lower stack reached vdd only through its n-well.**
The tap strip under the PMOS stacks, which is the source of XPO1, was joined to the vdd pad through the well alone, so the sign-off LVS refused it although Netgen matched the cell.
An m2 strap now joins the two tap strips. The same cell also broke the KLayout deck's hvi spacing at the ends of the stack rows, where the generated thick-oxide areas of neighbouring rows stood 0.22 um apart, and its n-well now covers the whole row length.

**Stubs narrower than their via pads made m3 notches.**
The first band wiring ran 0.4 um m3 stubs between 0.5 um via pads, which left 0.25 um notches that both DRC decks read as m3 spacing errors. The stubs are now as wide as the pads.
