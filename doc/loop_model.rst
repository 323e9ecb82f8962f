Charge-level loop model
=======================

``scripts/loop_model.py`` follows one column's conversion charge by charge, for many columns at once, and hands its bucket reads and decisions to the project's own estimate (``olesum.estimate``).
Every cycle adds to x:

- the right branch's packet C_R (VDD - V - Vth_R) and half X's reference packet,
- the standing charge from the PMOS source on x (160 fC a cycle plus its own mismatch),
- less k times what the mirror carries, which is the left branch's packet, half M's packet and the 160 fC of standing charge into mirror_in.

The decision d is 1 when B = V(x) - V(r) is below zero before the cycle.
With d = 1 half M samples VREF1 and half X samples VREF2, and with d = 0 the other way round.
The input paths swap after cycle N/2 and the buckets exchange at the start of cycle N/2 + 1, which negates B.
A packet is C (VDD - V - Vth) with C = 50 fF, VDD = 3.3 V, Vth about 0.9 V, VREF1 = 1.5 V and VREF2 = 0.3 V, and each bucket is 42 C.
The count is n1 - n2, and E = M + B_N/D_v2 + B_0/D_v1 as the estimate computes it, with D_v of a half without a minority decision taken from the same column's zero-input conversion.
Every figure in this note comes from the model.

Mirror exchange
---------------

The exchange swaps the mirror's two bottom devices with switches on its tail nodes, below the cascodes.
With a relative mismatch epsilon between the two devices the mirror gain is k = 1 + o epsilon, where the orientation o is +1 or -1 in each cycle, and the reset cycle runs at o = +1.
The standing charge flows all through the cycle, so when the orientation changes on the falling clock edge in phi1 (50 ns into the 400 ns cycle) one eighth of each cycle's standing charge passes in the previous cycle's orientation.
A fixed sequence can change at the cycle boundary instead, and the model gives it no such share.

Mismatch and options
--------------------

Each column draws its mismatch from a numpy generator with seed 1.

.. list-table::
   :header-rows: 1

   * - Term
     - Sigma
   * - Mirror error epsilon, k = 1 + o epsilon
     - 2 %
   * - Net standing current of the PMOS sources, apart from k
     - 3.1 fC a cycle
   * - Threshold of each follower (left, right, half M, half X)
     - 5 mV
   * - Each capacitor
     - 0.1 %

The 3.1 fC is the mirror block's measured net standing current (11.7 nA sigma, 4.7 fC a cycle) less what 2.2 % of k gives on 160 fC.
The options are a one-cycle memory (a share of the previous cycle's mirror packet delivered late), an exchange loss, G (dm/dV(x) per cycle) and a window on x.
The window clips x at -0.30 V and +0.29 V about vb, the drain-node budget at fast, and is used only for the tracking table.

We compare three estimates:

- ``project``: ``olesum.estimate`` as it stands.
- ``extended``: each half's steps are fitted to m_h + D_v (2d - 1) + e_h o + f_h o (2d - 1) + g_h o', where o' is the previous cycle's orientation, and the orientation terms summed over every cycle of a half are removed from E (divided by that half's D_v). It lives in the script.
- ``true``: the count and the residues with the model's own step, without any fit. This is what the count carries, so the difference between ``project`` and ``true`` is the fit's own error.

Note that the extended estimate removes charge that really reached the count.
It corrects the bench's figure, not the code that the column delivers, so we judge the schemes on ``project`` and ``true``.

Headroom
--------

The worst sample of the fast mismatch run drifts by -0.52 V (Design review, Review of the corners-and-mismatch work).
We build that column at C_REF = C twice, once with a 2 % k error and the rest in the standing sources, and once with all of it from k (8.6 %), and keep its charges as C_REF grows.
It converts 1.0 V (V_RESET 1.3 V, V_IMAGE 0.3 V) over 1024 cycles with the window on x.
The loop tracks when every bucket read stays within D_v + \|m_h\| + 10 mV.
With the exchange the bound also allows \|e_h\| + \|f_h\|, because the step itself moves with the orientation.
Where the loop does not track, the error column is far larger than the circuit's, because the hard clip loses all the charge beyond the window while the circuit compresses.
Drift is m_h / D_v times the feedback range C_REF/C (VREF1 - VREF2), in volts of input.

Made by ``python3 scripts/loop_model.py headroom``:

.. list-table::
   :header-rows: 1

   * - C_REF / C
     - Scheme
     - Drift source
     - H (V)
     - Drift h1 / h2 (V)
     - D_v (mV)
     - Peak B, magnitude (mV)
     - Bound (mV)
     - Tracks
     - Error (mV)
   * - 1.00
     - none
     - standing, k +2.0 %
     - 0.20
     - -0.520 / -0.520
     - 28.9
     - 300
     - 75
     - no
     - +197.67
   * - 1.00
     - none
     - mirror, k +8.6 %
     - 0.20
     - -0.520 / -0.520
     - 29.8
     - 300
     - 78
     - no
     - +197.67
   * - 1.00
     - pairs
     - standing, k +2.0 %
     - 0.20
     - -0.399 / -0.399
     - 28.6
     - 300
     - 76
     - no
     - +197.67
   * - 1.00
     - pairs
     - mirror, k +8.6 %
     - 0.20
     - -0.001 / +0.001
     - 28.6
     - 67
     - 76
     - yes
     - +0.09
   * - 1.25
     - none
     - standing, k +2.0 %
     - 0.50
     - -0.527 / -0.527
     - 36.1
     - 300
     - 83
     - no
     - +497.08
   * - 1.25
     - none
     - mirror, k +8.6 %
     - 0.50
     - -0.551 / -0.551
     - 37.3
     - 300
     - 86
     - no
     - +497.08
   * - 1.25
     - pairs
     - standing, k +2.0 %
     - 0.50
     - -0.399 / -0.399
     - 35.7
     - 73
     - 82
     - yes
     - +0.05
   * - 1.25
     - pairs
     - mirror, k +8.6 %
     - 0.50
     - -0.001 / +0.001
     - 35.7
     - 75
     - 84
     - yes
     - +0.02
   * - 1.50
     - none
     - standing, k +2.0 %
     - 0.80
     - -0.535 / -0.535
     - 43.3
     - 80
     - 90
     - yes
     - -0.00
   * - 1.50
     - none
     - mirror, k +8.6 %
     - 0.80
     - -0.582 / -0.582
     - 44.7
     - 84
     - 94
     - yes
     - -0.00
   * - 1.50
     - pairs
     - standing, k +2.0 %
     - 0.80
     - -0.399 / -0.399
     - 42.8
     - 80
     - 90
     - yes
     - +0.02
   * - 1.50
     - pairs
     - mirror, k +8.6 %
     - 0.80
     - -0.001 / +0.001
     - 42.8
     - 84
     - 93
     - yes
     - +0.09

The same command gives the drift at zero input over 200 columns, without the window:

.. list-table::
   :header-rows: 1

   * - C_REF / C
     - Scheme
     - H (V)
     - Drift RMS (V)
     - Peak drift, magnitude (V)
     - H / RMS
     - Columns beyond H
   * - 1.00
     - none
     - 0.20
     - 0.126
     - 0.365
     - 1.6
     - 21
   * - 1.00
     - pairs
     - 0.20
     - 0.055
     - 0.193
     - 3.6
     - 0
   * - 1.25
     - none
     - 0.50
     - 0.132
     - 0.378
     - 3.8
     - 0
   * - 1.25
     - pairs
     - 0.50
     - 0.055
     - 0.193
     - 9.1
     - 0
   * - 1.50
     - none
     - 0.80
     - 0.138
     - 0.392
     - 5.8
     - 0
   * - 1.50
     - pairs
     - 0.80
     - 0.055
     - 0.193
     - 14.5
     - 0

- Today's column does not track this sample at C_REF = C or 1.25 C, because 1.0 V plus 0.53 V is beyond a 1.5 V range. C_REF = 1.5 C tracks it.
- The exchange removes only the part that comes from k. With 2 % from k the drift falls from -0.52 V to -0.40 V, and the column still needs C_REF = 1.25 C. With all of it from k the drift falls to 1 mV.
- The design review asks for H of at least 5.2 times the drift's RMS, and about 6.1 times for a figure from 16 samples. In the model's draw, today's column at C_REF = 1.5 C reaches 5.8, and the exchange at C_REF = 1.25 C reaches 9.1.
- Measured on transistors the drift RMS is 0.21 V, which is 1.7 times the model's 0.126 V. Without the exchange that needs C_REF of about 1.75 C (H of 1.09 V, about 0.8 bit of codes per volt). With the exchange the answer depends on where the excess sits, in k (removed) or in the standing sources (kept).

Plain exchange
--------------

Made by ``python3 scripts/loop_model.py plain``:

.. list-table::
   :header-rows: 1

   * - Scheme
     - epsilon
     - N
     - d, first 8
     - d, from N/2 + 1
     - D_v1 / D_v2 (mV)
     - Offset, project (mV)
     - Offset, true step (mV)
   * - none
     - +0.02
     - 32
     - 01101010
     - 10101011
     - 28.86 / 28.86
     - +0.00
     - +0.00
   * - none
     - +0.02
     - 1024
     - 01101010
     - 10110101
     - 28.86 / 28.86
     - +0.00
     - +0.00
   * - plain
     - +0.02
     - 32
     - 01010101
     - 10101010
     - 25.95 / 31.19
     - -10.92
     - -12.00
   * - plain
     - +0.02
     - 1024
     - 01010101
     - 00101010
     - 28.10 / 28.67
     - -1.26
     - -1.27
   * - plain
     - -0.02
     - 32
     - 01100110
     - 10011001
     - 28.78 / 28.74
     - -0.00
     - -0.00
   * - plain
     - -0.02
     - 1024
     - 01100110
     - 10011001
     - 28.58 / 28.58
     - -0.00
     - -0.00

- The model gives the design review's -12 mV at N = 32 for epsilon = +2 % (true step), and -10.9 mV through the project estimate. The decisions lock to 0101 in the first half and 1010 after the exchange, so each half sees one orientation on each decision value and the halves add. The fit takes the alternation into D_v (25.95 and 31.19 mV against 28.86 mV).
- The lock forms for one sign only. With k below 1 in the reset cycle's orientation the loop settles on 0110, in which each orientation meets each decision equally, and the offset is zero. Over 200 columns the offset is -0.65 mV mean and 6.6 mV sigma (1.0 mV per percent of k), where the hand estimate of 13 mV took every column as locked.
- At N = 1024 the small drift of the locked orientation term breaks the lock after a while, and the offset is -1.3 mV.

Exchange schemes
----------------

We tried these orientation rules:

- ``plain``: o alternates every cycle, +1 on even cycles.
- ``pairs``: each pair of cycles in a half holds one cycle of each orientation. After the decision of the first cycle of a pair, the control picks the orientation that moves T = S2 - S1 toward zero, where S_h is the sum of o (2d - 1) over half h. The second cycle takes the other orientation. T is negated at the half, so in the second half it steers S2 to the S1 already reached. The sum of o over each half is zero whatever the decisions.
- ``held``: ``pairs`` with the last pair of each half fixed as (-1, +1), so that o at cycles 0, N/2 and N is +1 and both halves take the same standing charge across the exchange edge.
- ``classes``: one toggle for the d = 1 cycles and one for the d = 0 cycles, set to +1 and -1 at the start of each half. N/2 is even, so both classes have counts of the same parity and the sum of o over each half is zero as well.
- ``sequence``: a fixed balanced pseudo-random sequence (seed 7), the same in both halves and in every column, changed at the cycle boundary.

The offset is taken at zero input with both levels at 0.8 V.
The small-input error is E less the column's offset and its gain times the input, with the gain taken from the end-point line of the five linearity levels.
INL is the end-point INL over V_RESET 1.3 V and V_IMAGE 1.3 to 0.3 V in five steps.
The worst figures are the largest magnitudes over the 200 columns, and for the small inputs also over the ten levels.
``none`` is the column without exchange, whose E is exact in this model, because the drift cancels in E and nothing else is nonlinear with G, memory and loss at zero.

Made by ``python3 scripts/loop_model.py schemes --levels`` (about 30 s on one core):

.. list-table::
   :header-rows: 1

   * - Scheme
     - Estimate
     - N
     - Offset mean (mV)
     - Offset sigma (mV)
     - Worst offset (mV)
     - Worst small-input error (mV)
     - Largest mean small-input error (mV)
     - INL worst (mV)
     - INL RMS (mV)
     - Drift RMS (V)
   * - none
     - project
     - 32
     - -0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.126
   * - none
     - project
     - 1024
     - -0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.126
   * - none
     - true
     - 32
     - -0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.126
   * - none
     - true
     - 1024
     - -0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.126
   * - plain
     - project
     - 32
     - -0.647
     - 6.624
     - 24.603
     - 46.344
     - 1.737
     - 19.959
     - 5.572
     - 0.055
   * - plain
     - project
     - 1024
     - -0.071
     - 0.421
     - 1.383
     - 27.772
     - 1.505
     - 5.475
     - 1.198
     - 0.053
   * - plain
     - true
     - 32
     - -0.980
     - 7.078
     - 30.573
     - 42.276
     - 1.974
     - 25.318
     - 5.894
     - 0.055
   * - plain
     - true
     - 1024
     - -0.071
     - 0.427
     - 1.433
     - 27.626
     - 1.506
     - 5.618
     - 1.201
     - 0.053
   * - pairs
     - project
     - 32
     - -0.020
     - 0.278
     - 2.018
     - 5.030
     - 0.192
     - 5.533
     - 1.450
     - 0.056
   * - pairs
     - project
     - 1024
     - -0.002
     - 0.021
     - 0.090
     - 0.200
     - 0.006
     - 0.117
     - 0.035
     - 0.055
   * - pairs
     - extended
     - 32
     - -0.015
     - 0.119
     - 1.436
     - 1.437
     - 0.038
     - 2.887
     - 0.633
     - 0.056
   * - pairs
     - extended
     - 1024
     - -0.000
     - 0.000
     - 0.000
     - 0.025
     - 0.000
     - 0.000
     - 0.000
     - 0.055
   * - pairs
     - true
     - 32
     - -0.020
     - 0.279
     - 2.043
     - 4.712
     - 0.136
     - 3.900
     - 1.007
     - 0.056
   * - pairs
     - true
     - 1024
     - -0.002
     - 0.021
     - 0.090
     - 0.202
     - 0.006
     - 0.127
     - 0.036
     - 0.055
   * - held
     - project
     - 32
     - +0.008
     - 0.455
     - 3.876
     - 7.635
     - 0.226
     - 5.440
     - 1.884
     - 0.056
   * - held
     - project
     - 1024
     - +0.000
     - 0.014
     - 0.120
     - 0.243
     - 0.011
     - 0.159
     - 0.029
     - 0.055
   * - held
     - extended
     - 32
     - -0.011
     - 0.105
     - 1.436
     - 1.440
     - 0.032
     - 3.142
     - 0.713
     - 0.056
   * - held
     - extended
     - 1024
     - -0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.055
   * - held
     - true
     - 32
     - +0.006
     - 0.450
     - 3.822
     - 7.626
     - 0.169
     - 3.133
     - 1.121
     - 0.056
   * - held
     - true
     - 1024
     - +0.000
     - 0.014
     - 0.119
     - 0.239
     - 0.011
     - 0.149
     - 0.029
     - 0.055
   * - classes
     - project
     - 32
     - -0.071
     - 0.649
     - 2.844
     - 5.411
     - 0.154
     - 6.689
     - 2.038
     - 0.056
   * - classes
     - project
     - 1024
     - -0.002
     - 0.017
     - 0.085
     - 0.194
     - 0.007
     - 0.171
     - 0.043
     - 0.055
   * - classes
     - extended
     - 32
     - -0.049
     - 0.344
     - 1.233
     - 2.287
     - 0.065
     - 2.165
     - 0.660
     - 0.056
   * - classes
     - extended
     - 1024
     - -0.000
     - 0.000
     - 0.000
     - 0.025
     - 0.000
     - 0.007
     - 0.000
     - 0.055
   * - classes
     - true
     - 32
     - -0.069
     - 0.647
     - 2.871
     - 5.502
     - 0.138
     - 5.702
     - 1.645
     - 0.056
   * - classes
     - true
     - 1024
     - -0.002
     - 0.017
     - 0.085
     - 0.191
     - 0.006
     - 0.173
     - 0.043
     - 0.055
   * - sequence
     - project
     - 32
     - -0.539
     - 2.808
     - 13.689
     - 18.594
     - 0.372
     - 13.775
     - 3.434
     - 0.056
   * - sequence
     - project
     - 1024
     - +0.014
     - 0.375
     - 1.776
     - 2.874
     - 0.050
     - 2.187
     - 0.556
     - 0.055
   * - sequence
     - extended
     - 32
     - -0.000
     - 0.000
     - 0.000
     - 0.328
     - 0.006
     - 5.175
     - 1.591
     - 0.056
   * - sequence
     - extended
     - 1024
     - +0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.055
   * - sequence
     - true
     - 32
     - -0.621
     - 2.880
     - 12.939
     - 18.600
     - 0.529
     - 13.072
     - 3.179
     - 0.056
   * - sequence
     - true
     - 1024
     - +0.013
     - 0.375
     - 1.791
     - 2.874
     - 0.049
     - 2.194
     - 0.554
     - 0.055

The same command gives the error at each small input in millivolts, with columns headed by the input in millivolts:

.. list-table::
   :header-rows: 1

   * - Scheme
     - Estimate
     - N
     - +1
     - -1
     - +3
     - -3
     - +10
     - -10
     - +30
     - -30
     - +75
     - -75
   * - none
     - project
     - 32
     - -0.000 / 0.000
     - +0.000 / 0.000
     - -0.000 / 0.000
     - +0.000 / 0.000
     - +0.000 / 0.000
     - -0.000 / 0.000
     - -0.000 / 0.000
     - +0.000 / 0.000
     - -0.000 / 0.000
     - +0.000 / 0.000
   * - none
     - project
     - 1024
     - -0.000 / 0.000
     - +0.000 / 0.000
     - -0.000 / 0.000
     - +0.000 / 0.000
     - +0.000 / 0.000
     - -0.000 / 0.000
     - -0.000 / 0.000
     - +0.000 / 0.000
     - -0.000 / 0.000
     - +0.000 / 0.000
   * - none
     - true
     - 32
     - -0.000 / 0.000
     - +0.000 / 0.000
     - -0.000 / 0.000
     - +0.000 / 0.000
     - +0.000 / 0.000
     - -0.000 / 0.000
     - -0.000 / 0.000
     - +0.000 / 0.000
     - -0.000 / 0.000
     - +0.000 / 0.000
   * - none
     - true
     - 1024
     - -0.000 / 0.000
     - +0.000 / 0.000
     - -0.000 / 0.000
     - +0.000 / 0.000
     - +0.000 / 0.000
     - -0.000 / 0.000
     - -0.000 / 0.000
     - +0.000 / 0.000
     - -0.000 / 0.000
     - +0.000 / 0.000
   * - plain
     - project
     - 32
     - -0.179 / 0.530
     - +0.151 / 0.949
     - -0.380 / 1.632
     - +0.374 / 1.505
     - -1.048 / 3.952
     - +0.892 / 4.266
     - -1.637 / 8.473
     - +0.737 / 6.984
     - -0.545 / 8.047
     - +1.737 / 10.426
   * - plain
     - project
     - 1024
     - -0.014 / 0.543
     - +0.010 / 0.570
     - -0.157 / 1.040
     - +0.140 / 1.117
     - -0.428 / 2.861
     - +0.500 / 3.037
     - -0.839 / 3.849
     - +0.834 / 3.936
     - -1.380 / 3.085
     - +1.505 / 3.205
   * - plain
     - true
     - 32
     - -0.164 / 0.496
     - +0.143 / 0.959
     - -0.354 / 1.625
     - +0.369 / 1.513
     - -0.928 / 3.824
     - +0.879 / 4.377
     - -0.932 / 8.039
     - +1.321 / 7.470
     - -0.395 / 8.473
     - +1.974 / 10.489
   * - plain
     - true
     - 1024
     - -0.014 / 0.542
     - +0.012 / 0.563
     - -0.159 / 1.037
     - +0.138 / 1.114
     - -0.427 / 2.856
     - +0.500 / 3.032
     - -0.839 / 3.850
     - +0.836 / 3.932
     - -1.379 / 3.084
     - +1.506 / 3.203
   * - pairs
     - project
     - 32
     - +0.004 / 0.123
     - +0.008 / 0.122
     - +0.035 / 0.267
     - +0.017 / 0.271
     - +0.015 / 0.270
     - +0.041 / 0.310
     - +0.080 / 0.353
     - -0.192 / 0.897
     - +0.044 / 0.674
     - -0.055 / 0.993
   * - pairs
     - project
     - 1024
     - -0.001 / 0.018
     - -0.006 / 0.023
     - +0.004 / 0.044
     - -0.001 / 0.024
     - +0.001 / 0.011
     - +0.001 / 0.012
     - +0.002 / 0.017
     - +0.005 / 0.040
     - +0.001 / 0.012
     - +0.000 / 0.014
   * - pairs
     - extended
     - 32
     - -0.001 / 0.037
     - +0.005 / 0.059
     - +0.008 / 0.063
     - +0.008 / 0.070
     - +0.016 / 0.116
     - +0.009 / 0.085
     - +0.028 / 0.147
     - -0.019 / 0.174
     - +0.037 / 0.124
     - -0.038 / 0.180
   * - pairs
     - extended
     - 1024
     - +0.000 / 0.002
     - +0.000 / 0.000
     - -0.000 / 0.000
     - +0.000 / 0.000
     - +0.000 / 0.000
     - -0.000 / 0.000
     - -0.000 / 0.000
     - +0.000 / 0.000
     - -0.000 / 0.000
     - +0.000 / 0.000
   * - pairs
     - true
     - 32
     - +0.004 / 0.121
     - +0.008 / 0.122
     - +0.033 / 0.256
     - +0.017 / 0.271
     - +0.012 / 0.262
     - +0.039 / 0.297
     - +0.037 / 0.309
     - -0.136 / 0.618
     - +0.015 / 0.678
     - -0.045 / 0.987
   * - pairs
     - true
     - 1024
     - -0.001 / 0.017
     - -0.006 / 0.024
     - +0.003 / 0.044
     - -0.000 / 0.024
     - +0.001 / 0.011
     - +0.002 / 0.012
     - +0.002 / 0.017
     - +0.005 / 0.040
     - +0.002 / 0.012
     - +0.000 / 0.014
   * - held
     - project
     - 32
     - -0.003 / 0.613
     - -0.067 / 0.442
     - +0.009 / 0.871
     - -0.073 / 0.551
     - +0.008 / 0.651
     - +0.017 / 0.580
     - -0.226 / 1.027
     - -0.155 / 0.743
     - +0.043 / 0.877
     - -0.118 / 0.803
   * - held
     - project
     - 1024
     - -0.008 / 0.028
     - -0.011 / 0.029
     - -0.002 / 0.024
     - +0.001 / 0.027
     - -0.001 / 0.016
     - -0.001 / 0.018
     - +0.001 / 0.027
     - -0.002 / 0.025
     - -0.001 / 0.016
     - -0.002 / 0.023
   * - held
     - extended
     - 32
     - +0.001 / 0.012
     - +0.001 / 0.012
     - +0.002 / 0.013
     - +0.001 / 0.013
     - +0.010 / 0.102
     - +0.000 / 0.015
     - +0.025 / 0.138
     - -0.019 / 0.173
     - +0.023 / 0.109
     - -0.032 / 0.186
   * - held
     - extended
     - 1024
     - -0.000 / 0.000
     - +0.000 / 0.000
     - -0.000 / 0.000
     - +0.000 / 0.000
     - +0.000 / 0.000
     - -0.000 / 0.000
     - -0.000 / 0.000
     - +0.000 / 0.000
     - -0.000 / 0.000
     - +0.000 / 0.000
   * - held
     - true
     - 32
     - -0.002 / 0.608
     - -0.067 / 0.438
     - +0.005 / 0.853
     - -0.075 / 0.556
     - +0.006 / 0.606
     - +0.022 / 0.621
     - -0.165 / 0.764
     - -0.169 / 0.750
     - +0.022 / 0.862
     - -0.103 / 0.804
   * - held
     - true
     - 1024
     - -0.008 / 0.028
     - -0.011 / 0.029
     - -0.002 / 0.024
     - +0.002 / 0.027
     - -0.001 / 0.016
     - -0.001 / 0.018
     - +0.002 / 0.027
     - -0.002 / 0.025
     - -0.001 / 0.016
     - -0.002 / 0.023
   * - classes
     - project
     - 32
     - -0.002 / 0.196
     - +0.022 / 0.170
     - +0.001 / 0.302
     - +0.023 / 0.364
     - +0.052 / 0.555
     - +0.078 / 0.509
     - +0.033 / 0.865
     - +0.062 / 0.768
     - +0.129 / 0.653
     - +0.154 / 1.394
   * - classes
     - project
     - 1024
     - +0.000 / 0.019
     - -0.003 / 0.026
     - +0.007 / 0.032
     - +0.005 / 0.030
     - +0.002 / 0.016
     - +0.001 / 0.015
     - +0.002 / 0.016
     - +0.005 / 0.045
     - +0.000 / 0.014
     - +0.001 / 0.013
   * - classes
     - extended
     - 32
     - -0.013 / 0.209
     - +0.011 / 0.141
     - -0.002 / 0.274
     - +0.006 / 0.252
     - +0.052 / 0.402
     - +0.047 / 0.309
     - +0.056 / 0.475
     - +0.065 / 0.403
     - +0.053 / 0.364
     - +0.055 / 0.341
   * - classes
     - extended
     - 1024
     - +0.000 / 0.002
     - +0.000 / 0.001
     - -0.000 / 0.000
     - +0.000 / 0.000
     - -0.000 / 0.001
     - -0.000 / 0.000
     - -0.000 / 0.000
     - +0.000 / 0.000
     - -0.000 / 0.000
     - -0.000 / 0.001
   * - classes
     - true
     - 32
     - -0.003 / 0.191
     - +0.022 / 0.168
     - +0.000 / 0.289
     - +0.024 / 0.353
     - +0.051 / 0.496
     - +0.079 / 0.462
     - +0.042 / 0.700
     - +0.064 / 0.630
     - +0.138 / 0.616
     - +0.135 / 1.415
   * - classes
     - true
     - 1024
     - -0.000 / 0.019
     - -0.003 / 0.026
     - +0.006 / 0.032
     - +0.005 / 0.030
     - +0.002 / 0.016
     - +0.001 / 0.015
     - +0.003 / 0.016
     - +0.005 / 0.045
     - +0.001 / 0.014
     - +0.001 / 0.013
   * - sequence
     - project
     - 32
     - -0.107 / 0.497
     - -0.006 / 0.598
     - -0.151 / 0.955
     - +0.132 / 0.817
     - -0.063 / 2.093
     - +0.320 / 2.017
     - +0.179 / 3.789
     - +0.372 / 3.237
     - +0.207 / 4.155
     - -0.137 / 4.390
   * - sequence
     - project
     - 1024
     - -0.050 / 0.419
     - -0.007 / 0.425
     - -0.015 / 0.526
     - -0.041 / 0.492
     - -0.016 / 0.506
     - +0.033 / 0.554
     - -0.042 / 0.572
     - +0.015 / 0.474
     - -0.049 / 0.486
     - -0.021 / 0.457
   * - sequence
     - extended
     - 32
     - -0.000 / 0.001
     - +0.000 / 0.001
     - -0.000 / 0.003
     - +0.000 / 0.003
     - -0.001 / 0.011
     - +0.001 / 0.011
     - -0.003 / 0.032
     - +0.003 / 0.032
     - -0.006 / 0.079
     - +0.006 / 0.079
   * - sequence
     - extended
     - 1024
     - -0.000 / 0.000
     - +0.000 / 0.000
     - -0.000 / 0.000
     - +0.000 / 0.000
     - +0.000 / 0.000
     - -0.000 / 0.000
     - -0.000 / 0.000
     - +0.000 / 0.000
     - -0.000 / 0.000
     - +0.000 / 0.000
   * - sequence
     - true
     - 32
     - -0.103 / 0.523
     - -0.022 / 0.672
     - -0.123 / 0.979
     - +0.117 / 0.867
     - +0.018 / 1.992
     - +0.301 / 2.105
     - +0.344 / 3.287
     - +0.529 / 3.328
     - +0.207 / 4.287
     - -0.147 / 4.586
   * - sequence
     - true
     - 1024
     - -0.049 / 0.418
     - -0.007 / 0.424
     - -0.014 / 0.526
     - -0.041 / 0.491
     - -0.015 / 0.506
     - +0.033 / 0.553
     - -0.042 / 0.571
     - +0.015 / 0.473
     - -0.049 / 0.486
     - -0.022 / 0.458

The bar set by the design review is an offset under 0.1 mV and an INL under 0.5 mV, with no lock at a small input.

- At N = 1024 ``pairs`` and ``classes`` meet it on the project estimate and on the true step. ``pairs`` reads 0.021 mV offset sigma (worst 0.090 mV), 0.127 mV worst INL, and at most 0.006 mV of mean error at any small input, so there is no lock. ``classes`` reads 0.017, 0.085, 0.173 and 0.006 mV.
- At N = 32 no scheme meets it in what the count carries. ``pairs`` reads 0.28 mV offset sigma and 3.9 mV worst INL (1.0 mV RMS), and ``classes`` 0.65 mV and 5.7 mV.
- ``held`` cures the standing-charge share at the exchange edge but gives up the steering of its last pair, and is worse than ``pairs`` at N = 32.
- ``sequence`` lets S_h walk freely, 0.38 mV offset sigma at N = 1024. Only the extended estimate hides it.
- The extended estimate brings ``pairs`` at N = 32 to 0.12 mV offset sigma but not its INL (2.9 mV worst), because the fit degenerates in halves with few minority decisions. It would in any case hide what the count carries.

Two residues set the floor, and both fall as 1/N:

- Parity. With one orientation per cycle and the sum of o zero in each half, S_h is 2 n1_h modulo 4, so \|S2 - S1\| is at least 2 whenever the count is odd. Half M's packet differs by C (VREF1 - VREF2) between the decisions, so the count carries epsilon (VREF1 - VREF2)/N, which is 0.75 mV at N = 32 and 0.023 mV at N = 1024 for epsilon = 2 %. Only a half M packet that does not depend on d removes it, which is a change of the reference path.
- The switch share. The standing charge from the exchange edge to the orientation change leaves epsilon x 160 fC / 8 x (2 o_N/2 - o_0 - o_N) in the count, up to 1 mV at N = 32 for 2 %.

Other terms
-----------

``pairs`` and ``classes`` at N = 1024 with one term at a time, project estimate:

.. list-table::
   :header-rows: 1

   * - Term
     - Command
     - Scheme
     - Offset sigma (mV)
     - Worst offset (mV)
     - INL worst (mV)
   * - Memory 1 %
     - ``python3 scripts/loop_model.py schemes --schemes pairs classes --estimates project --lengths 1024 --memory 0.01``
     - pairs / classes
     - 0.026 / 0.021
     - 0.100 / 0.100
     - 0.160 / 0.162
   * - Exchange loss 1 %
     - same with ``--exchange-loss 0.01``
     - pairs / classes
     - 0.023 / 0.019
     - 0.094 / 0.094
     - 0.129 / 0.164
   * - G = -1e-3
     - same with ``--leak -0.001``
     - pairs / classes
     - 0.357 / 0.357
     - 0.697 / 0.669
     - 0.990 / 1.139

G at the budget's limit costs the same 0.36 mV offset sigma without the exchange (0.354 mV from ``python3 scripts/loop_model.py schemes --schemes none pairs classes --estimates project true --leak -0.001``), so the bar at N = 1024 also needs \|G\| under about 3e-4, whatever the scheme.

Recommendation
--------------

We recommend ``pairs`` together with C_REF = 1.25 C, judged on the project estimate as it stands.

- It meets the bar at N = 1024, the product mode, with no lock at any small input, and holds it with 1 % memory or 1 % exchange loss.
- The sum of o is zero in every half by construction, so the large term (epsilon times everything the mirror carries, 5 epsilon counts a cycle) never reaches the count whatever the decisions.
- It is better than ``classes`` at N = 32 (0.28 against 0.65 mV offset sigma), because it steers S2 - S1 and the toggles cannot.
- The exchange takes the k part out of the drift (0.126 V to 0.055 V RMS in the model). What is left is mostly the standing sources, which the exchange does not touch. H = 0.2 V is 3.6 times that, short of 5.2, so C_REF = 1.25 C is still needed (9.1 times, a third of a bit).
- The estimate needs no orientation term, and the project estimate and the true step agree within 0.01 mV at N = 1024.

At N = 32 the exchange adds about 0.3 mV of offset sigma and 1 mV RMS of INL to the column, inside the specification's 1.0 mV offset row but not inside the review's bar.
If that matters more than the 32-cycle benches exercising the product's loop, the control can leave the mirror unexchanged below N = 128 (n_log2 < 7).

Control of the pairs exchange
-----------------------------

.. list-table::
   :header-rows: 1

   * - Signal or register
     - Meaning
   * - orient (output, through level_up as orient and its complement at 3.3 V)
     - 1 for o = +1. Drives the four tail switches of the mirror.
   * - pair bit
     - 0 in the first cycle of a pair, the cycle counter's bit 0 within the half
   * - first orientation
     - o of the first cycle of the pair, so the second cycle takes its inverse
   * - T (4-bit signed)
     - S2 - S1 so far, from -4 to +4

- In the first cycle of a pair, orient is 1 when T is zero, d when T is negative, and not d when T is positive. In the second cycle it is the inverse of the first.
- orient is registered on the same falling clock edge in phi1 as d, from the comparator's output through level_down, so the tail switches change 50 ns before the phi2 transfer. The mirror has to settle from the exchange within those 50 ns while its standing current flows. This has not been measured, and the mirror's block bench needs that case before the scheme is built.
- T adds o (2d - 1) once d and orient are registered, for example on the rising clock edge that starts phi2. It is negated at the swap, on the falling clock edge in phi3 of cycle N/2, and cleared at start of conversion.
- orient is held at 1 through the reset cycle and in sleep.
- The benches should record orient beside steer, so that a zero sum of o in each half is checked on transistors.

What was not run
----------------

- The model holds no noise, no comparator offset or metastability, no charge of the followers' source nodes at the swap, and no reference memory.
- The tail switches' charge injection is not modelled. The number of orientation changes in a half depends on the decisions, so any charge per change that reaches x is decision-dependent, and it must be measured on the mirror with its switches.
- The window on x is a hard clip and is applied only in the tracking table.
- The k error is exactly 1 +/- epsilon by orientation. The second-order term (epsilon squared) is common to both orientations and left out.
- No scheme was run on transistors, and no RTL was written for it.
