"""Figures of the conversion benches, printed as 'name = number' from a run folder.

Usage: python3 -m olesum.post BENCH [RUN_FOLDER]   (the folder defaults to $SIGNOFF_DIR)
"""

import os
import re
import sys
from pathlib import Path

from . import estimate as est

DECK = "run.sp"
RECORD = "record.dat"
INPUT_RANGE_V = 1.0   # V_RESET - V_IMAGE from 0.3 to 1.3 V levels
TRACKING_MARGIN_V = 10e-3  # above D_v + |m_h| + 2 |e_h|


def deck_parameters(path):
    """The deck's own .param values that are plain numbers, by lower-case name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise est.RecordError(str(error)) from None
    found = {}
    for line in re.findall(r"(?im)^\.param\s+(.*)$", text):
        for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", line):
            try:
                found[name.lower()] = float(value)
            except ValueError:
                pass
    return found


def need(parameters, *names):
    missing = [name for name in names if name not in parameters]
    if missing:
        raise est.RecordError(f"the deck sets no {', '.join(missing)}")
    return [parameters[name] for name in names]


def recorded(folder, expected):
    """(parameters, record, [edges]) of a run whose record must hold the expected number of conversions."""
    parameters = deck_parameters(folder / DECK)
    cycles = int(need(parameters, "cycles")[0])
    record = est.read_record(folder / RECORD)
    groups = est.conversions(record, cycles)
    if len(groups) != expected:
        raise est.RecordError(f"expected {expected} conversions, the record holds {len(groups)}")
    return parameters, record, groups


def show(name, value):
    print(f"{name} = {value:.6g}")


def describe(prefix, result, volts):
    show(f"{prefix}count", result.count)
    show(f"{prefix}estimate", result.value)
    show(f"{prefix}estimate_v", volts)
    show(f"{prefix}step_first_mv", 1e3 * result.step_first)
    show(f"{prefix}step_second_mv", 1e3 * result.step_second)
    show(f"{prefix}bucket_end_mv", 1e3 * result.bucket_end)
    show(f"{prefix}exchange_ratio", result.exchange_ratio)
    show(f"{prefix}estimate_mid", result.value_mid)


def one_conversion(folder, expected):
    parameters, record, groups = recorded(folder, expected)
    return parameters, [est.reads(record, edges) for edges in groups], feedback_range(parameters)


def feedback_range(parameters):
    """VREF1 - VREF2 times C_REF / C, the input difference that the feedback balances at full scale."""
    vref1, vref2, ratio = need(parameters, "vref1", "vref2", "reference_ratio")
    return (vref1 - vref2) * ratio


def convert(folder):
    parameters, runs, full_scale = one_conversion(folder, 1)
    vreset, vimage = need(parameters, "vreset", "vimage")
    result = est.estimate(runs[0])
    volts = est.input_referred(result.value, runs[0].cycles, full_scale)
    describe("", result, volts)
    show("error_mv", abs(volts - (vreset - vimage)) * 1e3)


def mismatch(folder):
    parameters, runs, full_scale = one_conversion(folder, 2)
    vzero, vhigh, vlow = need(parameters, "vzero", "vhigh", "vlow")
    zero = est.estimate(runs[0])
    full = est.estimate(runs[1], fallback=(zero.step_first, zero.step_second))
    zero_v = est.input_referred(zero.value, runs[0].cycles, full_scale)
    full_v = est.input_referred(full.value, runs[1].cycles, full_scale)
    gain = (full_v - zero_v) / (vhigh - vlow)
    describe("zero_", zero, zero_v)
    describe("full_", full, full_v)
    show("offset_mv", 1e3 * zero_v)
    show("gain", gain)
    headroom(runs[0], full_scale / gain)


def headroom(zero_run, feedback_range):
    """Drift of the zero-input conversion against the room that the feedback range leaves above the input range."""
    room = feedback_range - INPUT_RANGE_V
    if not room > 0:
        raise est.RecordError(f"a feedback range of {feedback_range:.4g} V leaves no room above the input range")
    first, second = est.drift(zero_run, feedback_range)
    worst = est.largest((first, second))
    show("drift_first_v", first)
    show("drift_second_v", second)
    show("drift_v", worst)
    show("range_v", feedback_range)
    show("headroom_v", room)
    show("drift_h", worst / room)


def linearity(folder):
    parameters, runs, full_scale = one_conversion(folder, 5)
    vreset, first, step = need(parameters, "vreset", "vimage_first", "vimage_step")
    levels = [vreset - (first - index * step) for index in range(5)]
    zero = est.estimate(runs[0])
    fallback = (zero.step_first, zero.step_second)
    values = [est.input_referred(est.estimate(run, fallback).value, run.cycles, full_scale) for run in runs]
    for index, (level, value) in enumerate(zip(levels, values)):
        show(f"level{index}_v", level)
        show(f"estimate{index}_v", value)
    show("inl_mv", 1e3 * est.end_point_inl(levels, values))


def wakeup(folder):
    parameters, runs, full_scale = one_conversion(folder, 3)
    after_2us, settled, after_1us = (est.input_referred(est.estimate(run).value, run.cycles, full_scale) for run in runs)
    show("settled_v", settled)
    show("error_2us_mv", abs(after_2us - settled) * 1e3)
    show("error_1us_mv", abs(after_1us - settled) * 1e3)


def product(folder):
    parameters, record, (edges,) = recorded(folder, 1)
    cycles = int(parameters["cycles"])
    vreset, vimage = need(parameters, "vreset", "vimage")
    full_scale = feedback_range(parameters)
    run = est.reads(record, edges)
    during = (record.time >= edges[0]) & (record.time <= edges[-1])

    # TRACKING
    show("cycles", cycles)
    halves = est.halves(run, TRACKING_MARGIN_V)
    for index, (name, half) in enumerate(zip(("first", "second"), halves), 1):
        show(f"ones_{name}", half.ones)
        show(f"zeros_{name}", half.zeros)
        show(f"bucket_max_{name}_mv", 1e3 * half.largest)
        if half.fitted is None:
            print(f"note: half {index} takes one decision on every fitted cycle ({half.ones} ones, {half.zeros} zeros "
                  "over the half), so it has no step to fit and does not track")
        else:
            show(f"mean_{name}_mv", 1e3 * half.fitted[0])
            show(f"orientation_{name}_mv", 1e3 * half.fitted[2])
            show(f"bar_{name}_mv", 1e3 * half.bar)
        show(f"tracks_{name}", int(half.tracks))
    show("bucket_max_mv", 1e3 * max(half.largest for half in halves))
    show("x_min_v", record.x[during].min())
    show("x_max_v", record.x[during].max())
    show("tracks", int(all(half.tracks for half in halves)))

    # ESTIMATE
    # A half without a fit takes the other half's D_v. Both come from the same reference path, and the
    # estimate of an overloaded half is wrong in any case.
    fitted = [half.fitted[1] for half in halves if half.fitted is not None]
    if not fitted:
        raise est.RecordError("neither half has a minority decision, so no D_v can be fitted and there is no estimate")
    fallback = (fitted[0], fitted[0]) if len(fitted) == 1 else None
    result = est.estimate(run, fallback)
    volts = est.input_referred(result.value, cycles, full_scale)
    describe("", result, volts)
    show("error_mv", abs(volts - (vreset - vimage)) * 1e3)


BENCHES = {"convert": convert, "mismatch": mismatch, "linearity": linearity, "wakeup": wakeup, "product": product}


def main(argv):
    if not argv or argv[0] not in BENCHES or len(argv) > 2:
        raise SystemExit(__doc__ + "BENCH is one of " + ", ".join(BENCHES))
    folder = Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        raise SystemExit("no run folder: give one or set SIGNOFF_DIR")
    try:
        BENCHES[argv[0]](folder)
    except est.RecordError as error:
        raise SystemExit(f"error: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
