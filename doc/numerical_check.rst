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
- Offset sigma fails the check, so the numerical check stands in signoff/pending.

To find the carrier we ran the first four mismatch samples at typical with chgtol 1e-15 and the column's reltol 1e-3 (``signoff sim benches/tight.toml mismatch --corner typical --samples 4 -D chgtol=1e-15``).

.. list-table::
   :header-rows: 1

   * - Sample
     - Column tolerances (mV)
     - chgtol 1e-15 (mV)
     - Tight tolerances (mV)
   * - 1
     - -0.96
     - -0.87
     - -1.35
   * - 2
     - -1.07
     - -0.75
     - -0.91
   * - 3
     - 0.25
     - -0.79
     - -0.44
   * - 4
     - 0.02
     - -1.29
     - -1.12

Against the tight offsets, the column's tolerances are off by 0.70 mV rms and chgtol 1e-15 by 0.32 mV rms, and the mean of the four moves to within 0.04 mV of the tight one. Gains agree with the tight ones within 0.0006.
So the charge tolerance carries most of the error, which fits the bucket units: each 50 fF unit holds about 45 fC, under the 100 fC of chgtol, and ngspice sets a capacitor's charge tolerance to reltol times the larger of the two.
Each of these runs took about 870 s, 3.3 times the same sample in the CI run (263 s), and the CI run cannot carry that.
