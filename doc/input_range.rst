Input range over mismatch
=========================

The drift
---------

Every cycle adds some charge to x whatever the input and the decision: the mirror's k error on all that it
carries, the net standing current, and the mismatch of the two input branches and of the two reference
halves. We call it the drift. It cancels in E, because it is the same in both halves, but it adds to the
signal in one of them. A half tracks only while ``|V_RESET - V_IMAGE| + |drift|`` stays inside the feedback
range, so the drift must fit in the headroom H between the 1.0 V input range and the feedback range (0.2 V
with the 1.2 V reference span).

The mismatch bench prints the drift of each sample's zero-input conversion as ``drift_v``, the mean step of
each half in volts of input (m_h / D_v times the feedback range, where the feedback range is the reference
span over the measured gain). It also prints the headroom ``headroom_v`` and their ratio ``drift_h``. The
range row holds ``drift_h`` with the 3-sigma statistic inside +-0.48 at every corner. That keeps H above
5.2 times the drift's RMS about zero with room for the scatter of a 16-sample sigma, so that a sensor of
4,000 columns has about a 0.1 % chance of one column that can't track full scale. ``make drift`` prints the
mean, RMS and largest magnitude of each corner from the last run.

The column of commit 2e8783c, 16 samples a corner (``signoff sim signoff/olesum.toml mismatch --corner
typical,slow,fast --samples 16``, then ``python3 -m olesum.drift``):

========  ========  =======  ==========  ==============
Corner    Mean (V)  RMS (V)  Largest (V) Headroom / RMS
========  ========  =======  ==========  ==============
typical   -0.076    0.173    -0.304      1.13
slow      -0.066    0.150    -0.261      1.27
fast      -0.095    0.197    -0.350      1.00
========  ========  =======  ==========  ==============

The same sample (seed 1) has the largest drift at every corner.

The plan change
---------------

Static sizing of the mirror can't bring the drift near 0.03 V. Its pair works in weak inversion, where a
millivolt of threshold mismatch is about 2.5 % of current, and a larger pair settles too slowly within a
phase. Widening H instead (C_REF larger than C_L and C_R) costs codes per volt: the drift of today's column
would need C_REF near 2 C, a loss of a whole bit. We therefore take the mirror's error out of the drift at
its cause.

**Mirror.** Four NMOS switches on the tail nodes (below the cascodes) exchange the drains of the two bottom
devices. In one orientation the left device is the diode and the right one the output, in the other the
reverse, so k is 1 + e in one and about 1 - e in the other. The two PMOS standing sources are exchanged the
same way: each source feeds a switch node, four PMOS switches route the two switch nodes to two PMOS cascodes
(gates on vss, wells on VDD), and the cascodes drain into mirror_in and x. With their wells on VDD the
cascodes' sources sit well above 1 V, so their drains on x add almost nothing to G. Over a half with as many cycles in each
orientation, the mismatch of both pairs leaves only a second-order error. No switch sits on x or mirror_in.

**Orientation sequence.** The control sets ``orient`` on the clock edge that starts phi1, with the exchange,
so each cycle's charge from read to read passes in one orientation. Both halves run the same sequence: the
Thue-Morse sequence of N/4 cycles followed by its mirror image. Each half of every N from 32 to 1024 then
holds equal counts of both orientations whatever the decisions, as many rises as falls, and starts and ends
low, so orient never toggles on cycle 1, on the exchange or after cycle N. The sequence has no short period,
so it never matches a decision pattern of the loop for long, and the step fit can tell its term from the
decision's.

**Reference path.** An exchanged mirror only cancels its error when the charge that it carries is the same
in every cycle. Today half M carries the decision: a VREF1 packet when d = 1 and a VREF2 packet when d = 0.
With the orientation and the decision correlated (as at zero input, where d alternates), the half-M step
difference picks up +-e, and the two halves add instead of cancelling. The reference path therefore becomes
four units, each an input branch with its own follower and capacitor C:

========  ===========  ===================  ======================  ====================
Unit      Drain        Gate in phi2         Gate in phi4            Select
========  ===========  ===================  ======================  ====================
X1, X2    x            VREF2 if d, else     VREF1                   steer
                       VREF1
Ma        mirror_in    VREF1                VREF1                   none
Mb        mirror_in    VREF1                VREF2                   select_m
========  ===========  ===================  ======================  ====================

Every unit precharges in phi1 and phi3 and transfers in phi2 and phi4. select_m holds Mb's gate at VREF2
from the middle of phi3 to the middle of phi1, so it moves at the same points of the cycle as the x units'
gates (steer), with its transfer gate closed and its follower near cut-off, and away from the bucket reads
and the exchange. Its VREF2 packet falls in phi4, which keeps the phi2 peak into the mirror at the left
packet and two VREF1 packets.

Per cycle, x gets 2 C (2 VDD - V_d - VREF1 - 2 Vth) from X1 and X2 and loses k C (4 VDD - 3 VREF1 - VREF2 -
4 Vth) through the mirror from Ma and Mb. With k = 1 and matched devices this is +C (VREF1 - VREF2) for
d = 1 and -C (VREF1 - VREF2) for d = 0, which is the feedback step of today's column. Thresholds and VDD
cancel between X and M at every corner, so zero input still sits in the middle of the range. The phi4
transfer at VREF1 brings every source node to the same state before each phi2, as the phi4 transfer at VREF2
does today. The mirror now carries the left packet, about 240 fC of fixed reference packets (VREF1 and
VREF2 packets in phi2, two VREF1 packets in phi4) and the standing current (about 160 fC at 0.4 uA), none
of it decision-dependent. That is about 170 fC a cycle more reference charge than the built column's mirror
carries.

**Headroom.** The reference units' capacitors are 1.15 C (C_REF = 1.15 C with their parasitics), so the
feedback range is 1.15 (VREF1 - VREF2) = 1.38 V and the headroom 0.38 V, for about a fifth of a bit of
codes per volt. With the exchange the random part of the drift is a few hundredths of a volt, but its
mean (a few fC a cycle near vb at fast, mostly in the mirror) needs this room at fast (design failure
notes).

**Count.** The signal step per cycle is (C_R + k C_L)(V_RESET - V_IMAGE) and the feedback 2 C_REF (VREF1 -
VREF2), so M = N (1 + k) / 2 (V_RESET - V_IMAGE) / ((VREF1 - VREF2) C_REF / C). k is the mirror's mean over
the two orientations, whose mismatch is second order, so the gain sigma drops. Its systematic error (the
same in both orientations) now shows as (k - 1) / 2 of gain, where the earlier column cancelled it.

**Estimate.** The step of each cycle gains a term e o (o = +-1 by orientation), about k's mismatch times the
roughly 475 fC that the mirror carries, so up to a sixth of D_v. It sums to zero over each half and leaves E alone,
but a step fit without it is biased by the orientation's chance correlation with the decisions. The
conversion benches record ``orient`` beside steer, and the fit of each half becomes m_h + D_v (2d - 1) +
e_h o.

**Control.** steer_x goes, ``orient`` comes. steer keeps its timing and now drives X1 and X2 (VREF2 when
d = 1, VREF1 at rest). A level shifter takes orient to 3.3 V for the mirror's switches. orient is low while
the column is idle or asleep.

What stays: the count's formula, the feedback step, the 0.2 V of headroom, the swap and the exchange, and
every other block.

Costs: two more reference units (two followers and 100 fF of MIM), about 170 fC more per cycle through the
mirror, eight switches, two PMOS cascodes and a level shifter, and one more record column. The change was
reviewed before it was built (Design review, Review of the input-range change).

The change in the loop model
----------------------------

``scripts/loop_model.py`` (its note is the loop model note) runs 200 columns with a 2 % orientation-dependent
k, 3.1 fC a cycle of standing-source mismatch, 5 mV of follower threshold sigma and 0.1 % of capacitor
sigma, and judges each conversion by the estimate. ``fixed`` is the reference path above, ``thue_morse`` the
sequence above, ``--standing-exchanged`` exchanges the PMOS sources too, and ``oriented`` is the step fit
with the orientation term. Offsets and INL are in mV, drift in volts of input.

=====================================  ======  ===  ============  ==========  ===========
Case                                   Fit     N    Offset sigma  INL worst   Drift RMS
=====================================  ======  ===  ============  ==========  ===========
today's path, no exchange              plain   32   0             0           0.181
fixed path, exchange                   plain   32   0.010         12.6        0.025
fixed path, exchange                   orient  32   0             0           0.025
fixed path, exchange                   orient  1024 0             0           0.022
fixed path, NMOS pair exchanged only   orient  32   0             1.58        0.057
today's path, exchange                 orient  32   1.41          12.2        0.014
=====================================  ======  ===  ============  ==========  ===========

Made by ``python3 scripts/loop_model.py schemes --schemes none thue_morse --estimates project oriented
--layout fixed --standing-exchanged`` (rows 1 to 4), the same without ``--standing-exchanged`` (row 5), and
with ``--layout steered`` (row 6). The 1.58 mV of row 5 comes from a full-scale half with no minority
decision, whose step falls back to the zero-input fit without the orientation term. In the model, today's
path with no exchange converts exactly, because its drift cancels in E and nothing else is wrong. Its drift
is the problem, at 0.18 V RMS.

With the other terms of the model switched on, at N = 32:

=======================================  =================  ====================
Term                                     No exchange (mV)   Fixed path, exchange
=======================================  =================  ====================
exchange loss 1 %                        0.230              0.111
G = -1e-3 of C_B per volt                0.413              0.544
memory 1 %, exchange loss 1 %, G -1e-3   0.232              0.459
=======================================  =================  ====================

(offset sigma, ``--memory``, ``--exchange-loss`` and ``--leak``). With G the offsets of the exchanged column
fall on two values, about +-0.59 mV, which is (N/2) G B_mid with B_mid near +-D_v/2. The column without the
exchange reaches the same 0.50 mV sigma when its k error is cut to 0.5 %, so this is G's own floor once the
drift is small, not a cost of the exchange. The budget on G (1e-3 of C_B) stays as it is, and the offset
figure in CI is watched for it.

Results on the schematic
------------------------

The column as built (four reference units at C_REF = 1.15 C, Mb on select_m, the mirror's pair and
standing sources exchanged), 16 fixed-seed samples a corner, ``signoff sim signoff/olesum.toml mismatch
--corner typical,slow,fast --samples 16`` at commit 51def89, then ``python3 -m olesum.drift``:

========  ========  =======  ===========  ==========  ==============  ===============  ============
Corner    Mean (V)  RMS (V)  Largest (V)  H (V)       Headroom / RMS  Range row 3sigma  Offset sigma
========  ========  =======  ===========  ==========  ==============  ===============  ============
typical   -0.032    0.041    -0.085       0.370       9.1             -0.30 / +0.13     0.47 mV
slow      -0.025    0.035    -0.075       0.380       10.9            -0.26 / +0.13     0.53 mV
fast      -0.060    0.066    -0.118       0.376       5.7             -0.39 / +0.07     0.61 mV
========  ========  =======  ===========  ==========  ==============  ===============  ============

The range row holds its 3-sigma figure within +-0.48 at every corner, and the offset sigma is within the
0.7 mV that the Budgets table allows in CI. Sample 15 has the largest drift at every corner.

The drift split bench (``benches/blocks/drift_split.sp``, 16 samples, same cells) gives, per cycle at
typical and fast, in fC (mean / sigma):

==========================================  ===============  ===============
Source                                      Typical          Fast
==========================================  ===============  ===============
mirror k error, both orientations            -0.28 / 0.40     -0.84 / 0.42
net standing current, both orientations      -0.17 / 0.15     -0.36 / 0.14
orientation term (cancels over a half)       +3.2 / 11.5      +3.1 / 11.2
input branches against each other            0.00 / 0.26      -0.02 / 0.23
x units against mirror units                 -0.44 / 1.33     -0.44 / 1.16
total (without the orientation term)         -0.90 / 1.42     -1.66 / 1.27
==========================================  ===============  ===============

The exchange leaves the x units against the mirror units as the largest random source (their follower
thresholds and capacitors). The orientation term reaches 20 fC on one sample, about 0.29 of the feedback
step, which the step fit's orientation term absorbs. The split's mean is about half of the column's, because
the bench holds x at vb and leaves out the bucket, the comparator and the conversion's excursion of x.

Note that the charge into x against V(x) grew with the mirror's charge: the x charge bench reads local
slopes of -1.4 / -2.3 fC/V at typical, -3.5 / -4.1 at slow and -5.6 / -4.1 at fast (0.7 to 0.8 V and
0.8 to 0.9 V) against the 2.1 fC/V of the Budgets table. The offset rows hold, but the budget is listed
in signoff/pending with its attempts.
