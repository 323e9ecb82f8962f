Crossings of the specification's ranges
=======================================

The three corners of the locked limits pair slow transistors with a low supply, cold and high R and C, and fast transistors with a high supply, heat and low R and C. We ran each block's own bench once more where the ranges cross, outside CI, with ``make crossings``. It uses ``benches/crossings.toml``, which adds four corners to the column's configuration:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd (V)
     - vdd_logic (V)
     - Temperature (C)
     - R and C
   * - slow_cold
     - ss
     - 2.97
     - 1.62
     - -20
     - typical
   * - fast_hot_low
     - ff
     - 2.97
     - 1.62
     - 85
     - typical
   * - slow_low_rc
     - ss
     - 2.97
     - 1.62
     - -20
     - low
   * - fast_high_rc
     - ff
     - 3.63
     - 1.98
     - 85
     - high

The run covered the ten block benches (input_branch, reference_path, path_swap, mirror, bucket, bias, comparator, nonoverlap, level_up, level_down) at these four crossings and at the three corners, on 2026-12-21, with the cells of commit 4e1d825. The x charge and gain-match benches are column-level benches and were run at the three corners only. Every run finished without a simulator error.

What it showed
--------------

- Input branch and reference path: every packet keeps its shape. The follower source at the end of transfer with a 0.3 V gate stays at 1.10 V or more (1.107 V at fast_hot_low, 1.114 V at fast_high_rc), inside the 1.04 V budget. The packet INL is at most 0.30 %, and the reference difference is 0.95 to 1.26 units, following the MIM corner.
- Path swap: settles to 0.1 uV. The swap glitch is 14 to 26 mV, the same as at the corners.
- Mirror: k holds within 0.03 % of unity at every crossing. At fast_hot_low the lower supply lowers vcasc to 1.23 V and the standing current, and 1.2 % of a packet is still unmirrored after 100 ns, against 0.34 % at fast. The column leaves the mirror 300 ns after the phi2 packets, so this is within the phase budget.
- Bucket: the exchange gain is 0.976 to 0.983 at every crossing, the same 1.7 to 2.4 % loss as at the corners (listed in signoff/pending).
- Comparator: four correct decisions in four at every crossing, within 5.1 ns.
- Level shifters: delays at most 1.7 ns, no overlap, leakage under 1 nA.

Misses and what was done
------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Miss
     - Cause
     - Fix
   * - fast_hot_low
     - Buckets settled to vb 1011 ns after power-up, against the 1 us budget.
     - The standing current of the bias stacks, whose gates sit on a rail, falls with the 2.97 V supply, and with it the vb follower's sink current.
     - A sixth follower and sink unit. The buckets settle in 905 ns at fast_hot_low and 571 to 863 ns elsewhere.
   * - slow_low_rc
     - Strobe 9.4 ns after phi1, against 10 ns.
     - The strobe timer is an RC, and low R and C shorten it while slow transistors do not lengthen the sense inverter's trip enough.
     - R1 is 300 um instead of 275 um. The strobe comes 10.1 ns after phi1 at slow_low_rc and 19.8 ns at fast_high_rc, where 22.5 ns of strobe margin remains before phi1 ends.

Both fixes were rerun at all seven corners with ``make crossings BLOCK_BENCHES="bias nonoverlap"`` on the cells of commit a8b51b4. No other block missed a budget at a crossing, so no crossing is kept as a row.
