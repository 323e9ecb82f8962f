# olesum

olesum is a column-parallel incremental delta-sigma converter for a CMOS image sensor in SKY130. One column turns a pixel's reset and signal levels into a signed count whose offset and gain hold no transistor threshold. Each input branch precharges a MIM capacitor of about 53 fF with its wiring to VDD and lets it discharge through a PMOS source follower until the follower cuts off, so each packet is C (VDD - V - Vth). The two input paths swap halfway through the conversion, which cancels both follower thresholds. The reference path has four such units of C_REF = 1.15 C. Two drain into x and carry the decision: they sample VREF2 when d = 1 and VREF1 otherwise, so the feedback step is C_REF (VREF1 - VREF2) for either sign and holds no reference threshold. The other two drain into the mirror input with the same charge in every cycle, which balances the first two at zero input. The mirror's pair and its standing sources swap roles from cycle to cycle in a fixed sequence, which cancels their mismatch over each half. The count is M = N (V_RESET - V_IMAGE) / ((VREF1 - VREF2) C_REF / C), so the range follows the reference span and no PGA is needed. The control's count output holds M/2 (n1 - n2, the d = 1 decisions of the first half less those of the second). The product mode is N = 1024 cycles at 10 MHz, about 10 bits.

```
 v_reset ──┐            gate_l ── input_branch L* ─ mirror_in ──► mirror* (NMOS cascode,─┐ sinks k x in
 v_image ──┴ path_swap ─┤                                 ▲        pair exchanged by orient) ▼
                        gate_r ── input_branch R* ────────┼──────────────────────────► x ─┐ bucket*:
 vref1, vref2 ── reference_path* ─ Ma, Mb (fixed) ────────┘                            ▲   │ Ca, Cb exchanged
                                └─ X1, X2 (VREF2 if d, else VREF1) ────────────────────┘   │ at the swap
                                                                                   r ◄─────┘
 clk, pd, soc ──► olesum_control ◄── level_down ◄── comparator (x against r)
                      │ phase_req[4], swap, exchange, steer, orient, select_m, bucket_reset, analog_on
                      └──► level_up ──► nonoverlap ──► phi1..phi4, complements, strobe (3.3 V)

 * drawn as one cell, core (layout/core.tcl), and simulated from its extracted netlist
```

## Results

Every figure of the extracted column comes from `signoff run` in the clean-clone run of `.ci/run` on 2026-12-22 at commit ce7af04, in which the core (both input branches, the reference path, the mirror and the buckets) was simulated from its extracted netlist and every other block from its schematic. Signoff labels these figures "schematic" in its table, because the column is not drawn whole. The schematic column is the clean-clone run of commit defeaad, before the core was drawn. The run of ce7af04 took 50 minutes 46 seconds on 8 cores and 13,207 s of ngspice time, the longest run a 2,028 s wake-up run, and both planted faults were caught (the sleep current row and the core's gain row). Corners are typical (tt, 3.3 V, 25 C), slow (ss, 2.97 V, -20 C, high R and C) and fast (ff, 3.63 V, 85 C, low R and C). Mismatch rows take 16 fixed-seed samples at each corner.

| Row | Limit | Schematic (defeaad), typical / slow / fast | Extracted core (ce7af04), typical / slow / fast | Status |
|---|---|---|---|---|
| Convert error, 128 cycles, 0.5 V (mV) | 10 at typical, 15 at every corner | 1.19 / 2.54 / 1.28 | 4.52 / 5.87 / 6.74 | met |
| Offset sigma, 32 cycles (mV) | 1.0 | 0.47 / 0.53 / 0.61 | 0.46 / 0.45 / 0.66 | met |
| Offset sigma, stretch (mV) | 0.5 | 0.47 / 0.53 / 0.61 | 0.46 / 0.45 / 0.66 | stretch, met at typical and slow |
| Gain sigma over mean, same run | 0.015 | 0.0021 / 0.0010 / 0.0020 | 0.0016 / 0.0010 / 0.0021 | met |
| Input range: drift over headroom, 3-sigma | within +-0.48 | -0.30 / -0.26 / -0.39 | -0.16 / -0.15 / -0.20 | met |
| INL, five levels over 1.0 V, 32 cycles (mV) | 2.0 at typical | 0.37 | 1.01 | met |
| Wake-up, 2 us after release (mV) | 1.0 | 0.30 / 0.21 / 0.007 | 0.35 / 0.19 / 0.16 | met |
| Wake-up, 1 us after release, stretch (mV) | 1.0 | 0.29 / 0.13 / 0.17 | 0.10 / 0.36 / 0.39 | stretch, met |
| Active power, both supplies (uW) | 100 at typical | 57.6 | 64.5 | met |
| Power-down current, both supplies (uA) | 2 at fast and 85 C | 0.44 | 0.44 | met |
| Core gain error, reference difference against input slope (%) | 2.0 | 0.63 / 0.15 / 0.22 | 0.001 / 0.28 / 0.03 | met |
| DNL and missing codes at N = 1024, model gain | | | | model not built, pending |
| Control bench, reset test, flow | | | | not built, pending |

The core is 24.9 um wide and 395.12 um tall, and its extracted wiring adds up to 1,128 fF, of which 22.7 fF stays on x and 1.9 fF on r (drawn core note). The drawn core made the capacitors change: the packet capacitors are sized with their 12 fF of top-plate wiring, and each bucket grew from 42 to 54 units, because the larger packets first made the offset at fast depend on the bucket state at the exchange (design failure notes). The convert error grew from 1 to 3 mV to 4.5 to 6.7 mV, since the mean gain of the extracted column is about 1 % low while the core's own gain is within 0.3 %, and the mean offset is -1.5 to -2.6 mV. The schematic figures of the core's gain row come from the core bench run with `--schematic` on the cells of 0c262d5, with their estimated wire loads, before the core was drawn.

The input range row is the project's own: the drift that every cycle adds whatever the input, in volts of input, over the headroom of the feedback range (about 1.40 V on the extracted core) above the 1.0 V input range. On the extracted core its mean, RMS and largest magnitude at each corner are -0.014 / 0.021 / -0.034 V at typical, -0.011 / 0.019 / -0.030 V at slow and -0.038 / 0.040 / -0.058 V at fast, so the headroom is 18.8, 20.5 and 9.9 times the RMS (input range note). `make drift` prints them after each CI run.

The product mode was run on transistors by `make product` (product-mode note) on the schematic cells of 51def89, and has not been rerun on the drawn core: 1024-cycle conversions of 1.0 V at the three corners and on the fast mismatch sample with the largest drift all track, lie within 3 mV of their 128-cycle twins and read 1.98 / 0.77 / 3.69 mV and 1.63 mV off.

The wake-up conversions start from buckets discharged to ground, as after a long standby, and the wake-up deck runs at chgtol 1e-15, because under the column's chgtol of 1e-13 the difference of two single conversions moved by up to 1.2 mV with the step control alone (design failure notes). The power deck limits its step to 0.5 ns, because the synthesised control at transistor level lost its phase sequence under longer steps. At 0.25 ns the same run reads 54.9 uW.

The blocks outside the core are hand-written SPICE with estimated junction and wire loads. What is not met yet stands in `signoff/pending` with its value and reason. Among them are the exchange loss, the numerical check (not yet rerun on this column), the CI time (50 min 46 s against 45), the settling of vcasc at the fast, hot, low-supply crossing, the charge into x against V(x) (not rerun on the drawn core), and the comparison of one conversion's decisions under the column's and under tight tolerances.

The conversion decks force simulator time points every 0.5 ns across the comparator's strobe and every 1 ns from there to the clock edge where the control registers the decision. Without them, under the column's tolerances, the comparator decided a 2 mV input by chance, and at fast the latch lost its state in one long step before the register sampled it (design failure notes, and the comparator bench under the column's time steps in `benches/blocks/comparator_steps.sp`).

## Use

On a machine of the project's kind (the chip image, with ngspice, Icarus, Yosys, signoff and the sky130A kit under `PDK_ROOT`):

```
make layout       # draws the core in Magic: build/gds/core.gds
make convert      # one 128-cycle conversion at the typical corner: prints count, estimate and error
make -j3 tight    # typical mismatch and linearity under the column's and under tight tolerances, outside CI (about 2.5 h)
make crossings    # the block benches at the standard corners and at the crossings of the ranges, outside CI
make drift        # mean, RMS and largest drift of each corner from the last signoff run
make product MISMATCH_RUN=...   # 1024-cycle conversions at the corners and on the largest-drift fast sample, outside CI
bash .ci/run      # installs what is missing, builds the logic, runs the tests and signoff
```

`make test` is the test command that CI calls: the estimate's pytest cases, then `signoff run signoff/olesum.toml`.

`signoff` is the project's sign-off tool, and the project needs it: it runs every bench at the corners and mismatch samples of the locked limits and judges each row. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each block, `core.spice`, the drawn core that holds four of them, and `column.spice`, which connects them |
| `layout/` | the Magic Tcl script of the core (`core.tcl`) and the procs of its cells: capacitor array, input branch and reference units, mirror |
| `rtl/olesum_control.sv` | conversion control (phases, cycle count, swap, exchange, up/down count) |
| `benches/` | ngspice decks for the locked benches; `benches/blocks/` holds one bench for each block, and `benches/common/` the column, control, sources and strobe time points that the decks share |
| `olesum/` | the estimate: reads the bucket nodes and decisions of a run and prints the input-referred figures |
| `scripts/` | synthesis of the control to sky130_fd_sc_hd and its transistor-level netlist, the charge-level loop model (`loop_model.py`) and the layout picture (`layout_png.py`) |
| `signoff/` | the sign-off configurations of the column (`olesum.toml`) and of the drawn core (`core.toml`), the copies of the locked limits and the pending list |
| `benches/crossings.toml` | the sign-off configuration with the crossing corners added, run by `make crossings` and never by CI |
| `tests/` | pytest cases of the estimate, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review table, the design failure notes, the block runs at the crossings of the specification's ranges, the numerical check, the loop model's note on the mirror exchange, the input range note, the product-mode runs and the drawn core |

## Blocks

| Block | Content |
|---|---|
| input_branch | MIM of 4.29 um (about 53 fF with its extracted wiring), precharge PMOS, transfer gate, PMOS follower 4/2 with its body on its source |
| reference_path | four units like the input branch with 1.15 C capacitors (4.68 um MIM, sized with the extracted top-plate wiring) and VREF1 and VREF2 sampling switches on the follower gate: X1 and X2 on x, Ma and Mb on mirror_in, and two NOR gates that make the precharge (phi1 or phi3) and transfer (phi2 or phi4) drives of all four |
| path_swap | four transmission gates that exchange V_RESET and V_IMAGE between the follower gates |
| mirror | wide-swing cascoded NMOS mirror (18/2 pair in eight common-centroid fingers, 10/1 cascodes in two) with long PMOS standing sources into both sides through PMOS cascodes; four NMOS switches on the tail nodes and four PMOS switches on the sources exchange the pair and the sources by orient |
| bucket | two buckets of 54 separate 50 fF units (2.7 pF), NMOS exchange and reset switches |
| bias | long PMOS stacks with their gates on a rail, NMOS diodes for vcasc (about 1.45 V) and vb, a six-unit follower for vb |
| comparator | PMOS-input StrongARM with a NOR latch |
| nonoverlap | four-phase NOR ring at 3.3 V fed back from its final drivers, strobe timer |
| level_up | cross-coupled PMOS with thick NMOS pull-downs and a thin input inverter |
| level_down | thick inverter on vdd_logic followed by a thin inverter |

The input branches, the reference path, the mirror and the buckets are drawn together as one cell, `core`, by `layout/core.tcl` from the kit's device generators: a band of transistor cells between two blocks of the common-centroid capacitor array (drawn core note). The core, and so the column, is 24.9 um wide and 395.12 um tall. Every row of the column runs on its extracted netlist, and `signoff/core.toml` holds the core's own gain row with its DRC and LVS.

The input branches precharge in phi1 and transfer in phi2. The reference units precharge in phi1 and phi3 and transfer in phi2 and phi4, each into its own drain. X1 and X2 take VREF2 in phi2 when d = 1 and VREF1 otherwise, and VREF1 in phi4, so their source nodes start the next phi2 from the same state whatever the decisions before it. Ma takes VREF1 in both transfers, and Mb VREF1 in phi2 and VREF2 in phi4, so the mirror carries the same reference charge in every cycle. steer (for X1 and X2) rises on the falling clock edge in phi1 and falls on the falling clock edge in phi3, and select_m (for Mb) does the reverse in every cycle, so every gate that moves does so with its transfer gate closed, 50 ns away from any phase edge. orient changes on the clock edge that starts phi1, with the exchange, and runs the same sequence in both halves, the Thue-Morse sequence of N/4 cycles and its mirror image, so each half holds as many cycles of each orientation. The mirror and the buckets settle in phi3 and phi4 before the strobe.

The column has no feedback amplifier and no self-biased block, so no stability or start-up row applies to it. Every bias comes from long PMOS stacks with their gates on a rail, driven into diode-connected NMOS devices (bias) or into the mirror, and the only feedback loop is the modulator itself, closed through the clocked comparator and the control. The comparator is a latch that is reset every cycle, and the vb follower is an open-loop source follower.

The control runs in ngspice's d_cosim with Icarus in the conversion benches, and as its synthesised sky130_fd_sc_hd netlist at transistor level in the power and sleep benches. The netlist is built from source by `make logic` (Yosys, then `scripts/netlist_spice.py`) and is not committed.

## Estimate

The estimate is E = 2 count + B_N / D_v2 + B_0 / D_v1, since M is twice the control's count output. B = V(x) - V(r) is read at the end of phi4, B_0 after the reset cycle and B_N after the last cycle. D_v of each half is a least-squares fit of that half's bucket steps to m_h + D_v (2d - 1) + e_h o, where o is the mirror's orientation read from the record, leaving out the swap and exchange cycles. The orientation term sums to zero over each half, but left out of the fit it would bias D_v. A half with no minority decision takes D_v from the zero-input conversion of the same run. The input-referred value is E (VREF1 - VREF2) (C_REF / C) / N, with the ratio given by the benches (``reference_ratio``). A record whose half holds an orientation sum other than zero fails. B_mid and B'_mid are read as well, and every conversion bench prints the exchange ratio -B'_mid / B_mid as a check of the bucket exchange.
