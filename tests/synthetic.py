"""An ideal charge-level loop that writes records in the benches' form, for tests with a known answer."""

import numpy

from olesum.estimate import CYCLE_S, Record

PHASE_S = CYCLE_S / 4
LOGIC_V = 1.8
ANALOG_V = 3.3
LEVEL_V = 0.8
EXCHANGE_S = 4e-9


def thue_morse(cycles):
    """o_1..o_N of the mirror's exchange: +1 where the bits of cycle - 1 have even parity, else -1."""
    return numpy.array([-1 if bin(cycle - 1).count("1") % 2 else 1 for cycle in range(1, cycles + 1)])


def loop(cycles, volts, span=1.2, step=0.057, drift=0.004, offset=0.0, start=0.0003, exchange_ratio=1.0,
         orientation_step=0.0):
    """Bucket reads B_0..B_N, decisions d_1..d_N and the state right after the exchange.

    The half difference of the signal per cycle is 2 step volts / span, so E is exactly N volts / span.
    drift is the bucket step that every cycle adds whatever d: one value, or one for each half.
    orientation_step is the step that the mirror's orientation o adds as o times itself.
    """
    half = cycles // 2
    first_drift, second_drift = drift if isinstance(drift, tuple) else (drift, drift)
    signal = (-step * volts / span + first_drift, step * volts / span + second_drift)
    orientation = thue_morse(cycles)
    bucket, decisions, exchanged = [start], [], None
    for cycle in range(1, cycles + 1):
        state = bucket[-1]
        if cycle == half + 1:
            state = -exchange_ratio * state
            exchanged = state
        decision = int(state < offset)
        decisions.append(decision)
        bucket.append(state + signal[cycle > half] + step * (2 * decision - 1) +
                      orientation_step * orientation[cycle - 1])
    return numpy.array(bucket), numpy.array(decisions), exchanged


def record(cycles, volts, start_s=1e-6, points_per_phase=100, oriented=False, **options):
    """A record of one conversion: phase1 request, steer, x and r, with the steps spread over phi2 and phi4,
    and orient from each phi1 edge where oriented."""
    bucket, decisions, exchanged = loop(cycles, volts, **options)
    half = cycles // 2
    total = cycles + 2
    time = start_s - PHASE_S + numpy.arange((total * 4 + 3) * points_per_phase) * PHASE_S / points_per_phase
    local = time - start_s
    cycle = numpy.floor(local / CYCLE_S).astype(int)
    phase_time = local - cycle * CYCLE_S
    phase = numpy.floor(phase_time / PHASE_S).astype(int)

    phase1 = numpy.where((cycle >= 0) & (cycle < total) & (phase == 0), LOGIC_V, 0.0)

    # steer: d from the middle of phi1 to the middle of phi3, then not d
    steer = numpy.zeros_like(time)
    for index in range(1, cycles + 1):
        d = decisions[index - 1]
        begin = start_s + index * CYCLE_S + 0.5 * PHASE_S
        steer[(time >= begin) & (time < begin + 2 * PHASE_S)] = d * ANALOG_V
        steer[(time >= begin + 2 * PHASE_S) & (time < begin + 4 * PHASE_S)] = (1 - d) * ANALOG_V

    # bucket: half of each step during phi2, half during phi4; the reset cycle ends at B_0
    state = numpy.zeros_like(time)
    for position, moment in enumerate(local):
        index = cycle[position]
        if index < 0:
            continue
        if index == 0:
            state[position] = bucket[0] if phase[position] == 3 else 0.0
            continue
        if index > cycles:
            state[position] = bucket[cycles]
            continue
        before = bucket[index - 1]
        if index == half + 1 and phase_time[position] > EXCHANGE_S:
            before = exchanged
        change = bucket[index] - before
        inside = phase_time[position] / PHASE_S
        if inside < 1:
            progress = 0.0
        elif inside < 2:
            progress = 0.5 * min(1.0, (inside - 1) / 0.5)
        elif inside < 3:
            progress = 0.5
        else:
            progress = 0.5 + 0.5 * min(1.0, (inside - 3) / 0.5)
        state[position] = before + progress * change
    x = LEVEL_V + state / 2
    r = LEVEL_V - state / 2
    orient = None
    if oriented:
        sequence = numpy.concatenate([[1], thue_morse(cycles), [1]])
        orient = numpy.where((cycle >= 0) & (cycle <= cycles + 1),
                             sequence[numpy.clip(cycle, 0, cycles + 1)], 1) * 0.5 * ANALOG_V + 0.5 * ANALOG_V
    return Record(time, phase1, steer, x, r, orient), bucket, decisions, exchanged


def write(path, *records):
    """Write records one after another in wrdata's single-scale form."""
    table = numpy.vstack([numpy.column_stack([one.time, one.phase1, one.steer, one.x, one.r] +
                                             ([] if one.orient is None else [one.orient])) for one in records])
    numpy.savetxt(path, table)
