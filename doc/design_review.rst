Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases by hand and in small charge-level models of the loop. A second reading of the plan and the specification, with no simulation, added three cases. The tables keep each failing case, how it was fixed, and the test or run that covers it now. Rows whose bench is not built yet stand in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - D_v pooled over both halves is 0.3 to 0.45 of the true step near full scale, so E is off by up to 210 mV at N = 32.
     - fatal
     - Each half's steps are fitted to m_h + D_v (2d - 1). A half with no minority decision takes D_v from the zero-input conversion of the same run.
     - ``tests/test_estimate.py`` (full-scale and zero-input cases), the linearity and mismatch benches.
   * - The reference follower's source node charge C_w (VREF1 - VREF2) lands in the phi4 packet, so the count reads 19 to 32 % low.
     - fatal
     - Steer for phi4 changes on the falling clock edge inside phi3, after the dump. The tail that remains is systematic and goes into the model.
     - convert at every corner. The model's gain row is pending.
   * - The reference gate floats while its source moves, coupling up to 35 mV onto VREF1.
     - serious
     - Each sampling gate is on through its own transfer (samp1 in phi2, samp2 from phi3 through phi4). samp1 starts only with phi2, after steer has chosen the phi2 destination, and a hold switch keeps the gate at VREF2 while samp1 is off, so the gate never floats.
     - convert at every corner, gain sigma in mismatch, and ``benches/blocks/gain_match.sp``.
   * - Without an exchange the second half mirrors the first, so M moves in steps of 4 and half the codes are missing.
     - fatal
     - The bucket block exchanges its two capacitors at the swap, which negates x - r.
     - The exchange ratio printed by every conversion bench. DNL, missing codes, the logic bench and a dead-exchange circuit fault are pending.
   * - The swap's source-node charge splits around the mid read, about 1.7 mV of INL at N = 32.
     - serious
     - Swap in phi3 of cycle N/2, exchange at the start of phi1 of cycle N/2 + 1, so give-up and take-back cancel to (1 - k) C_w (V_RESET - V_IMAGE).
     - INL in the linearity bench.
   * - The excursion of x leaves the drain window at fast, and the drift budget left out the mirror error.
     - serious
     - Buckets of 21 C, and the drift budget holds 4.6 (1 - k) V x C.
     - The 0.3 V point of linearity, convert at every corner. The fast, hot, low-supply crossing run is pending.
   * - CI time is over twice the plan.
     - serious
     - Power over 8 settled cycles, 3 us sleeps in wakeup, faults on short benches, a minutes setting on long benches, and each bench's CPU reported.
     - The per-bench CPU table of each CI run.
   * - The lock gives the drawn core no configuration, so a layout fault can only be caught through a simulated row.
     - serious
     - A configuration of kind analog for the core, with its own locked limits, once the core's ports are fixed.
     - ``signoff/core.toml``: DRC, LVS and extraction of the drawn core, its gain row, and the planted layout fault, in CI.

Minor findings taken into the plan: the NOR latch after the PMOS-input StrongARM, the extra phi1 before done, bucket_reset low in sleep, the clock input buffer in the sleep budget, magnitudes for rows with a lone max, and count = n1 - n2 = M/2 as the code for DNL.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - E built from B_mid and B'_mid cancels any fault of the bucket exchange, so a dead or overlapping exchange passes every accuracy row.
     - serious
     - E is M plus the end residue, M + B_N / D_v2 + B_0 / D_v1, as the specification defines it. B_mid and B'_mid are kept as diagnostics and every conversion bench prints the exchange ratio -B'_mid / B_mid.
     - ``tests/test_estimate.py`` (lossy and dead exchange), offset sigma in mismatch.
   * - Wake-up was only tested with buckets still charged, while a long standby leaves them at ground and the vb branch needs 1.8 us to charge them.
     - serious
     - bucket_reset is held high whenever the column is awake and idle. The vb follower has three units so that it charges both buckets well inside 1 us.
     - The wakeup bench starts asleep with x and r at ground and measures that first conversion.
   * - The input swap reached path_swap before the phi2 transfer gate had closed, so C_R discharged with C_w for a few ns.
     - serious
     - The swap changes on the falling clock edge inside phi3, as steer does.
     - INL in linearity and convert.

Review of the first cut
-----------------------

The first cut was read block by block and its runs were repeated from a fresh clone. Each finding below has a run in the project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The charge that reaches x depends on V(x), G = -0.0075 per cycle at typical and -0.011 at fast, and the exchange leaves x B_mid higher in the second half, so E is wrong by (N/2) G B_mid / D_v. The exchange also loses part of B_mid.
     - serious
     - The x charge bench meters every block's charge into x with x held at six levels. It showed two causes: the reference follower's steered drain node carrying C_d (V(x) - V(mirror_in)) into the mirror input (about -5 fC/V), and the mirror output cascode near its edge at the old x level. The reference path now has two halves on fixed drains, the mirror tail and vcasc were reset and vb lifted so that x sits where the mirror has margin, and the buckets are 42 C, which halves G and the exchange loss for a given charge.
     - ``benches/blocks/x_charge.sp`` at three corners, ``benches/blocks/bucket.sp`` (exchange gain), offset sigma in mismatch at every corner.
   * - The gain of the 0.8 V mismatch conversion is 0.980 at typical and 0.954 at fast, and convert reads 1.3 % low at typical.
     - serious
     - The steered reference drain and the reference source-node tail across the phi3 steer edge both moved charge between destinations as a function of the decision pattern. With fixed drains both are gone. What remains is measured by the gain-match bench and carried in the model.
     - convert at every corner, ``benches/blocks/gain_match.sp``, the model's gain row (pending).
   * - A single sample's offset is not reproducible across simulator tolerances, because the decision pattern is chaotic and G turns a different pattern into a different offset.
     - serious
     - Statistics are compared, not samples. ``make tight`` reruns the typical mismatch run and the linearity bench under reltol 1e-4 and chgtol 1e-16 and prints both sets of figures.
     - ``make tight``, run once on the column of this review's fixes. Offset sigma reads 0.59 mV under the column's tolerances and 0.29 mV under tight ones, more than the 0.2 mV allowed apart, so the numerical check stands in signoff/pending (see the numerical check note).
   * - CI takes 63 minutes.
     - serious
     - Where the time points go was measured on the mismatch deck. No simulator option or deck change that was tried kept the figures of a recorded decision pattern within the scatter of the unchanged setup, so none was taken. A clock period takes about 100 points, almost all in groups of edges of 20 to 35 points each, and the group of the next phase rising after the non-overlap gap is about a quarter of them. Merging it with the falling phase's group (delay inverters at L = 0.5) cut 24 % of the iterations but left a 1 ns gap against the 3 ns budget, so the phase stages stay as they are.
     - The per-bench CPU table printed at the end of every CI run. The 45 minute aim is not met and stands in signoff/pending with its three attempts in the design failure notes.

Review of the two-follower reference path
-----------------------------------------

The change of the reference path to two halves on fixed drains was reviewed from the specification and the changed plan alone, with hand calculations and no circuit simulation.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Gated from phi2 through a NAND, the VREF1 switch would close after the transfer gate opened. The source node starts only a little above its VREF1 end point (2.74 V against 2.5 V at slow), so the follower would drain past it with its gate still at VREF2, 2 to 13 % of C (VREF1 - VREF2) at slow. The falling edge has the same hazard.
     - serious
     - Each half's select comes from the control as a register output. It rises on the falling clock edge in phi1 and falls on the falling clock edge in phi3, so the gate settles 50 ns before the transfer gate opens and returns 50 ns after it closes.
     - ``benches/blocks/reference_path.sp``, ``benches/blocks/gain_match.sp``, convert at every corner.
   * - A NAND and an inverter give overlapping drives, so the VREF1 and VREF2 switches conduct together for a fraction of a nanosecond and move 8 to 23 fC between the references every cycle.
     - minor
     - The selects come from level shifters whose falling output moves first, the VREF2 switch is a lone NMOS on select_b, and both edges fall 50 ns away from any transfer. Exactly one half switches in each cycle, so what remains does not depend on the decision.
     - ``benches/blocks/gain_match.sp`` (pattern term).
   * - G is not shown to be within its budget after the change. With vb at 0.83 V at fast, x reaches 0.90 V, where a follower with its gate at 0.3 V keeps only 0.14 V across it.
     - serious
     - G is held to 1e-3 of C_B (2.1 fC/V with 42 C buckets). The x charge bench runs at all three corners, and its reference and branch slopes at the top of the window are read against the follower headroom.
     - ``benches/blocks/x_charge.sp`` at three corners, the crossings run.
   * - The excursion line of the budget table assumed 21 C.
     - minor
     - Recomputed for the change: x - vb stays within about 2.9 V x C, 69 mV on 42 C.
     - convert at every corner (x window printed).
   * - The bookkeeping of a VREF1 packet needs C (VDD - VREF1 - Vth) above C_w (VREF1 - VREF2), so the source node must stay under about 0.25 C, and a 25 fF unit would clip.
     - minor
     - The source node of each half is the input branch's (7 fF well, 1 fF wire and the transfer gate junctions, under 0.25 C). The 25 fF fallback unit is dropped.
     - ``benches/blocks/reference_path.sp`` (source levels at the end of transfer).
   * - The area statement left out the doubled buckets: the array grows from 46 to 89 units, and longer x and r wiring adds to the exchange loss.
     - minor
     - Area restated. The unexchanged parasitics of x and r are held against the exchange loss in the bucket bench, where they stand at about 2 %.
     - ``benches/blocks/bucket.sp``, the drawn core.

Checked and found sound: the charge bookkeeping over one cycle and a whole conversion (both thresholds and the common terms cancel, and M = N (V_RESET - V_IMAGE)/(VREF1 - VREF2) with equal units), the gain spread per unit of capacitor mismatch (down from 1.22 to 1.0 of a unit's), the n-well charge landing in each half's own drain inside the cycle, the decision and select timing, the mirror with two packets in one phase, the reference load, power, sleep and wake-up.


Review of the phi4 reference transfer
-------------------------------------

Each step of the column carried about 1 % of the previous cycle's reference step, left on the reference followers' source nodes (design failure notes). The change gave both reference halves a second precharge in phi3 and a transfer with the gate at VREF2 in phi4, every cycle, into their own drains, so that every source node starts the next phi2 from the same state. It was reviewed from the specification and the changed plan alone, with hand calculations and no circuit simulation. While the review was open, one block-level feasibility run was made in a throwaway copy (the gain-match bench with ideal gates for the new phases), and no cell was changed before the review was in.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The X half's phi4 packet ends with its gate at VREF2 and x on its drain, with only about 0.15 V across the follower at fast and 85 C. Its end level then follows V(x) by about 1 %, and the packets into x with low headroom rise from 0.5 to 1.5 a cycle at zero input, which could use most of the G budget (2.1 fC/V on the 2.1 pF bucket).
     - serious
     - The x charge bench reads local slopes of -2.43 and -1.78 fC/V at typical, -2.34 and -3.06 fC/V at fast and -0.96 and -1.71 fC/V at slow (0.7 to 0.8 V and 0.8 to 0.9 V), against -1.73 and -1.20, -1.64 and -1.53, and -1.09 and -1.61 fC/V before. Near the x level this is over the budget at fast. vb was not lowered, because the mirror's own slope grows below 0.7 V. When the transfer was built again, vcasc was raised to about 1.45 V, which gives the mirror pair room on the packet peak, and the slopes read -1.93 and -1.41 fC/V at typical, -1.72 and -0.76 fC/V at fast and -1.36 and -1.70 fC/V at slow, within the budget near vb.
     - ``benches/blocks/x_charge.sp`` at three corners, the mismatch run at fast.
   * - The feedback step loses the old source-node term and some d-dependent charge now flows in phi4, so a gain figure or a model parameter taken from phi2 and phi3 alone, or carrying the old residue, would be off by 1 to 3 %.
     - minor
     - The gain-match bench integrates each cycle from the start of phi1 to the next, phi4 included. It reads a gain ratio of 1.002, 0.999 and 1.004 at typical, fast and slow. The model, when built, carries no source-node residue.
     - ``benches/blocks/gain_match.sp``, core_gain and the model bench later.
   * - The constant drift now holds both halves' phi4 packets, so the k error weighs 7.2 V x C instead of 4.6 V x C, and the mirror error must stay under about 1.1 %.
     - minor
     - The mirror bench reads k within 0.05 % of unity at the three corners and the crossings.
     - ``benches/blocks/mirror.sp``.
   * - Twice the charge passes the mirror each cycle, so wake-up is more sensitive to k settling.
     - minor
     - Judged by the wake-up rows.
     - ``benches/wakeup.sp`` at every corner.
   * - If the phi4 packets ran in conversion cycles only, the first cycle would start from the idle state, 2 to 3 fC away.
     - minor
     - The reference path made its precharge and transfer from the four phases, so they ran in every cycle that the phases ran, the reset cycle included.
     - convert and wake-up benches.
   * - Gates after the non-overlap block can eat into the 3 ns gap, and an overlap of precharge and transfer drives VDD straight into the drain.
     - minor
     - The two NOR gates left 4.4 ns between the reference precharge and transfer at fast and 5.6 ns at slow, the least of the four gaps of a cycle.
     - ``benches/blocks/gain_match.sp`` at 36f3c91 (reference_gap_ns, taken out with the change).
   * - Two more packets and the new gates add about 4 to 5 uW.
     - minor
     - Within the margin. Judged by the power row.
     - ``benches/power.sp``.

Checked and found sound: the charge of one cycle and of a conversion (the phi4 packets are the same in both halves and cancel in n1 - n2, and the step is (1 + k) C_REF (VREF1 - VREF2)), the memory left after the phi4 transfer (about 1e-5 to 3e-5 of the reference step, because that transfer starts in strong inversion), gate VREF2 rather than VREF1 in phi4, the other paths from one decision to the next step (mirror carry-over, kickback, select edges, reference draws), the x excursion in phi4 (at most QREF2, about 62 mV), the mirror input window, mirror settling before the read, the strobe after a phi4 packet, the exchange loss, the select timing and sleep. Not checked in the review: CPU time, device parameters beyond textbook values, level-shifter delays, layout and logic.

The change was built and run through CI at commit 36f3c91. The lag, the gaps and the offsets behaved as the review expected, and G at fast came out over its budget as its first row warned. The wake-up row then missed at slow (1.11 mV), which the review had ranked minor, so the change was taken out again (design failure notes). It was built again later with the comparator resolved faithfully in the conversion decks and vcasc raised (next review and design failure notes).


Review of the corners-and-mismatch work
---------------------------------------

The column that met the offset at every corner was rerun from its own configuration: the mismatch runs at the three corners, a second fixed-seed draw of 16 at fast, single conversions at half the reference span, at full scale and reversed, and the fast sample with the largest drift as 256- and 1024-cycle conversions. A fresh reviewer then checked the findings by hand from the specification, the plan and the cells. Findings 13 and 17 belong to the input range over mismatch and the product mode, which come next, and stand in signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Every cycle adds the same charge whatever the input and the decision (the drift). It cancels in E but adds to the signal in one half, and the drift sigma over mismatch is 0.21 / 0.18 / 0.21 V at typical / slow / fast against 0.2 V of headroom. The fast sample with the largest drift (-0.52 V) overloads at 1.0 V and reads 19.6 mV off over 256 cycles.
     - fatal
     - A range row at every corner (headroom at least 5.2 times the drift's RMS about zero). The mirror's pair and standing sources are exchanged every cycle in a fixed balanced sequence, and the reference path became four units so that nothing decision-dependent passes through the mirror, both proved in the charge-level loop model and reviewed before they were built (Review of the input-range change). C_REF = 1.15 C widens the headroom to 0.38 V for the drift's remaining mean. The drift RMS fell from 0.17 / 0.15 / 0.20 V to 0.041 / 0.035 / 0.066 V (typical / slow / fast).
     - The range row (``mismatch.drift_h``, 3-sigma within +-0.48) at every corner: -0.30 / -0.26 / -0.39 in the 16-sample runs of commit 51def89. ``make drift`` prints the mean, RMS and largest magnitude in CI.
   * - The fast offset sigma has no margin: 0.769 mV in CI's draw, 1.110 mV in a second draw of 16, 0.941 mV over both.
     - serious
     - The phi4 reference transfer removes the decision memory of the reference source nodes. With the comparator resolved as the circuit resolves it (next rows), the fast mismatch run reads an offset sigma of 0.91 mV without the phi4 transfer and 0.69 mV with it (1 ns strobe grid), and 0.81 mV in the clean-clone CI run of commit fe4ec6d (0.5 ns grid, vcasc raised). That was over the 0.7 mV of the Budgets table. With the exchanged mirror and the fixed reference units the three corners read 0.47 / 0.53 / 0.61 mV in the 16-sample runs of commit 51def89, within it.
     - offset_sigma at fast in CI, held to 0.7 mV by the Budgets table.
   * - The wake-up row is the difference of two single conversions, each with about 0.55 mV rms of pattern-dependent and numerical error, so a change can pass or miss it by chance. The phi4 transfer that missed it at slow (1.11 mV) reads 0.21 mV there under chgtol 1e-15.
     - serious
     - The phi4 transfer is kept. With faithful decisions the clean-clone CI run of commit fe4ec6d still missed at typical (1.16 mV) where chgtol 1e-15 reads 0.27 mV. The wake-up deck now runs at chgtol 1e-15 itself and the row is judged on that figure: 0.27, 0.47 and 0.28 mV in the clean-clone CI run of commit f77837b, at 1,605 to 1,666 s a run.
     - The wake-up rows, run at chgtol 1e-15.
   * - Under the column's tolerances and a 20 ns step limit the comparator bench resolved a 30 mV input wrongly in 10 of 60 strobes at slow and cold, while about 10 % of the loop's strobes see under 3 mV.
     - serious
     - Every conversion deck forces time points every 0.5 ns from 15 to 30 ns after each phi1 clock edge (``benches/common/strobe_grid.spice``), across the strobe and the regeneration at every corner. Without it the comparator alone decides 2 mV wrongly in 14 or 15 of 30 strobes at the three corners, and a 1 ns grid still decides every 2 mV strobe wrongly at fast. With a 1 ns grid a 32-cycle mismatch deck took 6 to 8 % more CPU than without it (typical, slow and fast, run side by side). The 0.5 ns grid was not timed against a run without it on the same machine.
     - ``benches/blocks/comparator_steps.sp`` (60 strobes at 30 mV and 2 mV under the column's step limit and tolerances) at the three corners and the four crossings, and ``make crossings``. One zero-input conversion at typical (``python3 -m olesum.decisions``) takes the tight run's decisions from cycle 3 under the column's tolerances, where the first strobe sees -0.22 mV, and all 32 under chgtol 1e-15 at 2.1 times the CPU (pending as decision_check).
   * - The product mode has never run on transistors. A 1024-cycle conversion that overloads in its first half still lands within the 15 mV of the convert row.
     - serious
     - 1024-cycle conversions of 1.0 V on transistors at each corner and on the sample with the largest drift, each tracking, within 3 mV of its 128-cycle twin and within the convert row's limit.
     - ``make product`` (product-mode note). On the first column it was met at typical and slow, the fast corner lost decisions in long time steps before the register's edge, and the largest-drift sample overloaded. With the strobe time points to the register's edge and the exchanged mirror, every case tracks and meets the budget, the sample with the largest drift (-0.118 V) included.


Review of the input-range change
--------------------------------

The change in the input range note (the mirror's pair and standing sources exchanged, four reference units with no decision-dependent charge through the mirror, the orientation sequence and the step fit with an orientation term) was reviewed before it was built by a fresh reviewer who read only the specification, the plan and that note. The reviewer worked the cases with small scripts and single-device runs on the kit's models, and ran none of the project's benches.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The drift's mean (-0.076 / -0.066 / -0.095 V over the same 16 seeds at the three corners, about two standard errors from zero) is not in the loop model, and the exchange can't lower a drift common to both orientations. The change raises the reference charge through the mirror about threefold, and with it any common k error.
     - serious
     - The zero-input conversion without mismatch is run at the three corners before the change is taken. Its drift is the floor that the exchange leaves and must stay under about 0.03 V.
     - The mismatch deck without samples at the three corners, in the input range note.
   * - Five follower packets a cycle reach x instead of two, and each shrinks as V(x) rises (DIBL): at fast and 85 C a 2/1 follower gives -0.56 fC/V at a 0.3 V gate, so the followers alone could take 8e-4 of the 1e-3 budget of G.
     - serious
     - The followers stay 4/2 (L = 2 um). G is measured on the whole column by the x charge bench at the three corners before the change is taken.
     - ``benches/blocks/x_charge.sp`` at the three corners.
   * - PMOS cascodes with gates on vss and wells on their sources sit near 0.95 V at fast and give 2.3 to 2.9 fC/V into x at 0.94 V.
     - serious
     - The cascodes' and switches' wells go on VDD, which keeps their sources at 1.33 to 1.61 V and their share of G under 0.12 fC/V.
     - The mirror's netlist, ``benches/blocks/mirror.sp`` and the x charge bench.
   * - The plain Thue-Morse sequence over N toggles orient on the exchange edge at N = 32, 128 and 512, because the second half is the complement of the first. Any net charge of a toggle then counts on the wrong side of the exchange.
     - serious
     - Both halves run the same sequence, the Thue-Morse sequence of N/4 cycles followed by its mirror image. Each half is balanced, has as many rises as falls, and starts and ends low, so orient never toggles on cycle 1, the exchange or after cycle N. The control's own sequence was checked in Icarus at every N from 32 to 1024 (sums 0 and 0, toggles 10/10 up to 340/340).
     - ``olesum.estimate`` fails a record whose half has a nonzero orientation sum.
   * - Mb's gate changes on the edge that starts phi1, which is also the read point and, in cycle N/2 + 1, the exchange. Its n-well charge (about 9.6 fC) then lands in mirror_in while the exchange is under way.
     - serious
     - Mb's gate is at VREF2 during phi2 only (driven by phi2 and phi2_b), so both of its edges fall mid-cycle. A gate that moves with the transfer gate open leaves the packet where the follower cuts off.
     - ``benches/blocks/reference_path.sp`` (the mirror's share the same for both decisions).
   * - The product-mode bound D_v + \|m_h\| + 10 mV leaves no room for the orientation term, which can reach 11 to 13 mV on the sample with the largest drift.
     - minor
     - The bound adds \|e_h\|.
     - The product-mode check.
   * - Some figures of the note are wrong: the mirror carries about 168 fC more reference charge than the built column, not 60 fC, and 475 fC a cycle implies 0.38 uA of standing current.
     - minor
     - The note was corrected.
     - The input range note.
   * - The follower threshold part of the drift rises from 2 to 4.24 sigma of one follower, and a 1/0.5 follower (12.2 mV sigma) would take 52 mV of it.
     - minor
     - Every follower stays 4/2 (about 3.2 mV sigma).
     - The range row.
   * - CI time was not recomputed, and the first cut already used more CPU than 45 minutes on 8 cores.
     - minor
     - The per-bench CPU of the CI run is reported.
     - The CPU table of each CI run.

Checked and found sound in the review: the count and the feedback step, the cancellation of thresholds and VDD between the x and mirror units, the n-well charge of each unit within one read window, the balance of both halves at every N, mirror_in with three packets in phi2 (+4 mV), the excursion of x (0.82 V at fast and 1.04 V at slow), the switches' headroom with the wells on VDD, the step fit's conditioning wherever a minority decision exists (condition number at most 4 at N = 32), the exchange loss (+2 fF on x), and the packet power (3.0 to 5.8 uW). Not checked: the mirror's transient and settling, the charge per toggle, the systematic k and its effect on the gain, kickback on VREF1, the comparator, wake-up, the layout and the CPU.
