Numerical check
===============

Every bench of the column runs under reltol 1e-3 and chgtol 1e-13, which keeps a conversion at about 10 s of CPU per simulated microsecond.
A single conversion's offset is not reproducible across tolerances, because the decision pattern is chaotic, so we compare statistics.
``make tight`` runs the typical mismatch run (16 samples) and the linearity bench at typical under the column's tolerances and again under reltol 1e-4 and chgtol 1e-16 (0.1 fC), and prints the row figures side by side.
Offset sigma and INL must agree within 0.2 mV, and gain sigma over mean within 0.001.

Run
---

We ran it once, on 2026-12-21, in a separate clone, on the cells and decks of the clean-clone CI run at commit 2f66bb6 (no cell or deck changed in between).
The two column-tolerance runs come from the first invocation.
Its tight runs stopped at the benches' own time-outs of 30 and 40 minutes, so ``benches/tight.toml`` now raises every time-out fifteenfold, and the two tight runs were started again, the mismatch run with 8 jobs where the recipe has 6.

.. list-table::
   :header-rows: 1

   * - Figure
     - Column tolerances
     - Tight tolerances
     - Difference
     - Allowed
     - Result
   * - Offset sigma (mV)
     - 0.591
     - 0.289
     - -0.302
     - 0.2
     - differs
   * - Gain sigma over mean
     - 0.0036
     - 0.0028
     - -0.0008
     - 0.001
     - agrees
   * - INL (mV)
     - 1.228
     - 1.054
     - -0.174
     - 0.2
     - agrees
   * - Offset mean (mV), not judged
     - -0.52
     - -1.04
     - -0.52
     -
     -
   * - Gain mean, not judged
     - 1.0018
     - 1.0027
     - +0.0009
     -
     -

The tight mismatch samples took 2,710 to 2,850 s each (44,339 s in all, nine runs on eight cores), against about 320 s for a sample in the CI run.
The tight linearity run took 6,830 s.

What it shows
-------------

- The gain of every sample moved by less than 0.002, so the gain rows do not depend on the tolerances.
- The offset of each sample moved by -0.52 mV on average with a spread of 0.55 mV. Under the column's tolerances this spread adds to the mismatch, so the offset sigma of the sign-off run (0.59 mV) is pessimistic, and under tight tolerances the column reads 0.29 mV, inside even the 0.5 mV stretch row.
- The INL agrees, by 0.17 mV, close to the bar. Single levels of the linearity bench moved by up to 1.7 mV, about the same scatter as the offsets.
- Offset sigma fails the check.

Where the error comes from
--------------------------

We reran mismatch samples at typical under other option sets, each with ``signoff sim benches/tight.toml mismatch --corner typical`` and the set's ``-D`` values or, where a set needs a key that the configuration does not expose, from a throwaway copy of the project whose ``[spice]`` options held it.
Each sample's offset is compared with the same sample of the tight run above.
Cost is the Newton iterations of samples 1 to 4 against those of the CI run, since the wall times of these runs depended on what else ran beside them.

.. list-table::
   :header-rows: 1

   * - Options on top of the column's (reltol 1e-3, chgtol 1e-13, gear, trtol 1)
     - Samples
     - Offset difference to tight, rms (mV)
     - Offset sigma (mV), tight 0.289
     - Iterations against the column
   * - none (the column's run)
     - 16
     - 0.78
     - 0.591
     - 1
   * - chgtol 1e-15
     - 4
     - 0.32
     -
     - 3.25
   * - chgtol 1e-14
     - 4
     - 0.52
     -
     - 2.01
   * - method=trap, chgtol 1e-14
     - 4
     - 0.85
     -
     - 1.59
   * - bypass=0
     - 4
     - 0.62
     -
     - 1.00
   * - reltol 1e-4, with ``set xtrtol=10`` so that the truncation error test keeps its old size
     - 4
     - 0.66
     -
     - 1.05
   * - reltol 1e-4
     - 8
     - 0.22
     -
     - 2.18
   * - trtol 0.3
     - 16
     - 0.56
     - 0.527
     - 1.51
   * - trtol 0.1
     - 16
     - 0.30
     - 0.332
     - 2.07
   * - trtol 0.1, chgtol 1e-12
     - 16
     - 0.48
     - 0.535
     - 1.00

What these runs show:

- The numerical error comes from the local truncation error of the time steps, not from the Newton tolerance. What turns it into offset is the decision memory described under the fast corner below. A tighter Newton tolerance alone (reltol 1e-4 under ``xtrtol=10``) leaves the scatter, and a tenth of the allowed truncation error alone (trtol 0.1) removes most of it.
- It sits in the transistor charges under 100 fC. trtol 0.1 with chgtol 1e-12 tightens only the elements that hold more than 100 fC and keeps every smaller charge at the column's floor of 1e-16 C a step; it changes neither the cost nor the scatter. trtol 0.1 raises the accepted time points from 98 to 232 a clock period (sample 1) in every part of the period, not only where packets flow. The earlier reading, that the 50 fF bucket units carry it, does not hold: chgtol 1e-15 tightens them only from 0.1 to 0.045 fC a step.
- Why the offset is so sensitive: with zero input the bucket moves by a mean step m of up to 10 mV a cycle (the constant drift, which differs from sample to sample), which the path swap cancels between the halves, and the offset is (N/2)(m2 - m1) / D_v in counts. One mV of offset is 0.05 mV a cycle of m2 - m1, or 0.1 fC a cycle on the 2.1 pF bucket. The per-cycle bucket reads of the column's and the tight run agree within 0.01 to 0.1 mV until the first decision that differs (cycle 2 to 9 in samples 1, 7 and 16), and after it the two runs follow different decision patterns.
- Even with the same decision pattern, accurate option sets do not agree to better than about 0.3 mV: sample 1 follows the same pattern under trtol 0.1 and under reltol 1e-4 and reads -1.66 and -1.30 mV; sample 8 follows the tight run's pattern under trtol 0.1 and reads -0.83 against -1.01 mV.

Three attempts to meet it within the CI time
--------------------------------------------

1. **A lower charge floor** (chgtol 1e-14 and 1e-15, first four samples): 0.52 and 0.32 mV rms from the tight offsets, at 2.0 and 3.25 times the iterations.
2. **A tighter truncation error test at a third** (trtol 0.3, 16 samples): offset sigma 0.527 mV against 0.289 mV, 0.24 mV apart, at 1.5 times the iterations. INL at typical under the same set: 1.236 mV against 1.054 mV, 0.18 mV apart.
3. **A tighter truncation error test at a tenth** (trtol 0.1, 16 samples): offset sigma 0.332 mV against 0.289 mV and gain sigma over mean 0.00282 against 0.00280, both agree, at 2.07 times the iterations. The linearity bench under the same set reads an INL of 1.675 mV against 1.054 mV, 0.62 mV apart. Its five levels moved from the tight run's by -0.08, -0.51, -0.04, +0.03 and +0.68 mV, the same size as the offsets move from sample to sample, and the end-point line of the INL takes the last of them in full.

So no option set that we tried meets all three bars. trtol 0.1 meets the two statistical ones, but the 48 mismatch runs are about two thirds of the CI run's ngspice time, and at twice their time points the clean-clone CI run would grow by roughly half an hour (an estimate from its schedule, not a run), against a 45 minute aim that it already misses. The INL of five single conversions moves by more than 0.2 mV between accurate option sets, so that bar would not be met by the tolerances alone.
The column's benches keep their tolerances, and the numerical check stands in signoff/pending.
At typical their offset sigma is pessimistic (0.59 mV against 0.29 mV under tight tolerances and 0.33 mV under trtol 0.1), but the fast corner below shows that this does not hold everywhere.

The fast corner and the decision pattern
----------------------------------------

We ran the fast mismatch run (16 samples) under trtol 0.1 as well.
Its offset sigma is 1.049 mV, against 0.769 mV in the CI run under the column's tolerances, and over the 1.0 mV limit.
Single samples moved by up to 3.3 mV between the two runs, far more than at typical, while gain sigma over mean stayed at 0.0029.

That is the decision pattern. Fitting each half's steps to m + D_v (2 d_k - 1) + L (2 d_(k-1) - 1) gives a lag term L of -0.21 mV at typical and -0.32 to -0.36 mV at fast (0.7 % and 1.0 to 1.1 % of D_v), and with it the fit residual falls from 0.14 to 0.27 mV to 0.01 to 0.05 mV.
So each step carries about 1 % of the previous decision's reference step, and the estimate, whose halves cancel only terms that are the same in both, takes it in differently for each decision pattern.
At zero input the pattern is chaotic, and the column's and the tight run part after a few cycles, so at fast much of the per-sample scatter between tolerance settings is this memory turning small numerical differences into different patterns.
Removing the fitted lag from every estimate brings the two fast runs from 1.45 to 0.80 mV rms apart, and their offset sigmas to 0.62 and 0.55 mV (typical, column against tight: 0.78 to 0.64 mV rms apart).
The design failure notes trace the memory to the reference follower's source node. It is a fault of the column, not of the simulator.

With a second reference transfer
--------------------------------

A second transfer of both reference halves in phi4, with their gates at VREF2, removed the memory (design failure notes). It was taken out again because the wake-up row then missed at slow, but its fast mismatch runs show what the memory did to the offset.
We ran the fast mismatch run on those cells, 16 samples under the column's tolerances and the first 8 under trtol 0.1.

.. list-table::
   :header-rows: 1

   * - Fast mismatch run
     - Before the change
     - After the change
   * - Offset sigma under the column's tolerances (mV), 16 samples
     - 0.769
     - 0.424
   * - Offset sigma under trtol 0.1 (mV)
     - 1.049 (16 samples)
     - 0.326 (first 8)
   * - Per-sample offset difference between the two, rms (mV)
     - 1.45 (16)
     - 0.58 (8)
   * - Fitted lag L, second conversion (mV)
     - -0.32
     - -0.011
   * - Step residual of the fit without L (mV)
     - 0.23 to 0.27
     - 0.06

Without the memory the offset no longer hangs on the tolerances by more than its own margin, but single samples still moved by up to 0.8 mV, so some pattern dependence was left (the charge into x against V(x), which that change made steeper at fast, and the exchange loss).
The numerical check stays open in signoff/pending until the memory is removed for good and ``make tight`` is run again.

What was not run: the tight runs at slow and fast, a second tight linearity run, and the tight runs with the trtol sets.

The phi4 transfer again, with the comparator resolved
-----------------------------------------------------

The conversion decks now force time points across the strobe (design failure notes), so the comparator decides as the circuit does rather than as the step control happens to integrate it.
We compared one 32-cycle zero-input conversion at typical (the mismatch deck without mismatch, on the cells of commit fe4ec6d) under the column's tolerances and under reltol 1e-4 and chgtol 1e-16.
The two runs take the same 30 decisions from cycle 3 on, in both of the deck's conversions. The first strobe sees only the residue of the bucket reset (-0.12 mV under the column's tolerances, -0.17 mV under tight ones), and the two runs take the first two decisions in the other order, after which their bucket reads agree again.
The zero-input offset reads -0.06 mV and -0.28 mV, and the gain 1.0001 and 1.0007. The tight run took 1,114 s against 182 s.

``make tight`` was not run again on these cells, so the numerical check stays open.
