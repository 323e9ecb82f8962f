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

Column-level benches at the crossings
-------------------------------------

The x charge and gain-match benches were run at the crossings as well, in a run of ``make crossings`` with all twelve block benches (``BLOCK_BENCHES`` set to the whole list) on the cells of commit 487d427, before the bias and strobe changes above.
All 84 runs finished without a simulator error, in 50 min and 5,684 s of CPU, 4,640 s of it in the seven x charge runs.
The bias and strobe changes were not rerun on these two benches.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
     - slow_cold
     - fast_hot_low
     - slow_low_rc
     - fast_high_rc
   * - vb (V)
     - 0.911
     - 0.972
     - 0.835
     - 0.972
     - 0.782
     - 0.972
     - 0.835
   * - Charge into x against V(x), 0.7 to 0.8 V (fC/V)
     - -2.15
     - -0.31
     - -1.37
     - -0.66
     - -0.33
     - -0.56
     - -3.31
   * - The same, 0.8 to 0.9 V (fC/V)
     - -0.80
     - -1.15
     - -1.17
     - -1.38
     - -2.72
     - -1.86
     - -1.36
   * - The same, 0.4 to 0.5 V (fC/V)
     - -14.6
     - -5.8
     - -26.3
     - -4.7
     - -10.4
     - -4.2
     - -37.1
   * - Reference difference against the input packet slope
     - 1.005
     - 1.010
     - 1.005
     - 1.013
     - 1.007
     - 1.017
     - 1.004

The budget of 1e-3 of C_B is 2.1 fC/V with buckets of 42 C.
At fast_high_rc the step below vb reads -3.3 fC/V, and at fast_hot_low the step above vb reads -2.7 fC/V, against at most -1.4 fC/V at fast.
The mirror carries most of it (-10.3 of -11.0 fC/V in the fit over 0.4 to 0.9 V at fast_high_rc), and the slope steepens towards the bottom of the window.
A reading scatter of 0.1 fC at each level is up to 2 fC/V on a single 0.1 V step, so these two readings flag the fast crossings for a conversion rather than prove a miss.
The bench's own ``g_total`` still divides the fitted slope by 1.05 pF, the bucket of 21 C, and fits 0.4 to 0.9 V, where x never sits, so it overstates G. At fast_high_rc it prints -0.0105, where the steps around vb give 0.6e-3 to 1.6e-3.

The gain match moves to 1.013 at slow_cold and 1.017 at slow_low_rc, against 1.005 to 1.010 at the corners.
The reference packets hold device charge that does not scale with the MIM capacitor, so the ratio moves when the MIM corner is taken apart from the transistors.
That is up to 1.7 % of gain that the model must carry.

Other observations
------------------

- Under the column's charge tolerance (chgtol 1e-13) and a 20 ns step limit, a run of the comparator alone at slow_cold resolved a 30 mV input wrongly in 10 of 60 strobes, and made no error with a 1 ns step limit or chgtol 1e-14. The conversion decks now force time points across the strobe (next section).
- The supplies were split by hand on the two level shifters (``--at vdd=3.63`` at slow_cold and fast_hot_low, ``--at vdd=2.97`` at fast_high_rc). Both switch without overlap, with delays of at most 1.13 ns (level_up) and 0.93 ns (level_down).
- vb lies at 0.78 to 0.97 V, above the 0.65 V and 0.87 V of the Budgets table, which predates the lift.

Reference phi4 transfer, raised vcasc and the strobe grid
---------------------------------------------------------

The reference path gained its phi4 transfer and vcasc was raised to about 1.45 V afterwards, so the blocks that changed were run again at the four crossings with ``signoff sim benches/crossings.toml`` on the cells of commit fe4ec6d. The comparator's new bench under the column's step limit and tolerances ran at the three corners and the four crossings.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_low_rc
     - fast_high_rc
   * - Reference difference, d = 1 (units of C x 1.2 V)
     - 1.090
     - 1.100
     - 0.947
     - 1.262
   * - Follower source at the end of a VREF2 transfer (V)
     - 1.382
     - 1.107
     - 1.376
     - 1.115
   * - Change of the x half's charge from one d = 1 cycle to the next (fC)
     - -0.024
     - 0.004
     - 0.017
     - 0.0004
   * - vcasc (V)
     - 1.440
     - 1.298
     - 1.440
     - 1.476
   * - Mirror k on a 120 fC packet
     - 0.9996
     - 1.0000
     - 0.9996
     - 1.0000
   * - Packet unmirrored after 100 ns (%)
     - 0.22
     - 1.39
     - 0.22
     - 0.57
   * - vcasc settled to 1 mV after power-up (ns)
     - 886
     - **1036**
     - 887
     - 834
   * - Buckets settled to vb after power-up (ns)
     - 799
     - 910
     - 746
     - 673
   * - Comparator decisions correct of 60 (30 mV and 2 mV)
     - 60
     - 60
     - 60
     - 60

The comparator bench also decides all 60 at typical, slow and fast.
The x half delivers the same charge from one cycle to the next within 0.03 fC at every crossing.
vcasc at fast_hot_low settles in 1036 ns, against 901 ns with the vcasc diode at L = 16 and the 1 us budget, because the longer diode has less transconductance on the same current.
A diode at L = 16 fed with 1.25 times the current (the four stack devices at W = 0.525) gives 1.43 to 1.45 V at the corners and settles in 706 to 784 ns there and in 956 ns at fast_hot_low, but the x charge bench then reads -2.18 and -2.53 fC/V at fast and -2.03 and -2.20 fC/V at typical near vb, over the 2.1 fC/V budget, so it was not taken. The diode at L = 20 fed 1.25 times the current sits at 1.50 to 1.55 V and settles more slowly (1058 ns at fast_hot_low). A MIM capacitor of 20 or 35 fF from on to vcasc, which kicks vcasc up at wake-up, made it slower still (1107 and 1147 ns at fast_hot_low, and slower at the corners), because the tail, with a time constant of about 145 ns after vcasc is within 50 mV, sets the time and the capacitor lengthens it. The miss is listed in signoff/pending with these three attempts.

Exchanged mirror, fixed reference units and the longer strobe points
--------------------------------------------------------------------

The mirror (its pair and standing sources exchanged by orient) and the strobe time points (now running to
the register's clock edge) changed again, so their block benches were run at the crossings on the cells of
commit 51def89 with ``signoff sim benches/crossings.toml``. The mirror bench holds orient high for the whole
run, as its deck says. The comparator bench under the column's step limit ran at all seven corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_low_rc
     - fast_high_rc
   * - Mirror k on 120 fC, out at 0.8 V
     - 0.9996
     - 1.0000
     - 0.9996
     - 0.9998
   * - Mirror k, out at 0.35 V
     - 0.995
     - 0.992
     - 0.995
     - 0.987
   * - Mirror input peak (V)
     - 1.008
     - 0.839
     - 1.008
     - 0.839
   * - Net standing charge a cycle (fC)
     - 0.001
     - -0.06
     - 0.001
     - -0.22
   * - Comparator decisions correct of 60 (30 mV and 2 mV)
     - 60
     - 60
     - 60
     - 60

The comparator bench also decides all 60 at typical, slow and fast.
The reference path bench (0.1 ns steps at reltol 1e-5, about 15 min a run) ran at typical and at the four
crossings, the crossings beside the last 20 minutes of the CI run, when that run had only its three wake-up
runs left. It was not run at slow or fast.

.. list-table::
   :header-rows: 1

   * - Reference path figure
     - typical
     - slow_cold
     - fast_hot_low
     - slow_low_rc
     - fast_high_rc
   * - Mirror units' charge, d = 1 less d = 0 (fC)
     - -0.02
     - 0.00
     - -0.04
     - -0.02
     - -0.02
   * - x units' mean less mirror units (fC)
     - -0.13
     - -0.18
     - -0.23
     - -0.18
     - -0.05
   * - Feedback step, d = 1 (C (VREF1 - VREF2) of 50 fF)
     - 1.10
     - 1.26
     - 1.26
     - 1.10
     - 1.44

The mirror never sees the decision, and the two sides stay within a quarter of a femtocoulomb of each
other, which is 5 mV of input.
