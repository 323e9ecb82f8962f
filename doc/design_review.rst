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
     - Pending with the layout.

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
