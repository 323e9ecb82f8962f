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
Three quarters of the time was device evaluation at edges, where the step was held to a few picoseconds by a relative tolerance of 1e-4.
The decks now run with ``reltol=1e-3``, KLU, device bypass and a 20 ns step limit, about 8 s per microsecond.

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

**vbp as a PMOS diode settled in 1.26 us.**
A strong-inversion diode with a 2 V swing and 0.3 pF of source gates, fed by under 1 uA, is slow.
vbp is now a rail (vss when on) and the standing sources are long gate-at-zero stacks, which settle in 170 ns.

**vb took 1.04 us at slow.**
The vb follower's final settling was set by its single sink unit.
Three follower and three sink units bring it to 725 ns at slow.

**Source degeneration of the mirror pair failed.**
Triode NMOS resistors raised ``in`` by 60 to 100 mV and left 100 to 300 mV unsettled after 100 ns.
They were dropped. The pair is W=4, L=8, which trades the spread of k (about 1 %) against settling.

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

**Non-overlap gap only 2.2 ns at typical.**
Symmetric feedback inverters gave too short a gap.
Only the timed edge of each delay inverter is lengthened (L=8), which gives 4.85 ns at fast and phases of at least 88.8 ns at slow.
