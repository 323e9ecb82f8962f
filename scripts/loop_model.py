#!/usr/bin/env python3
import argparse
import dataclasses
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from olesum import estimate as project  # noqa: E402

# COLUMN CONSTANTS
UNIT_F = 50e-15
VDD_V = 3.3
THRESHOLD_V = 0.9
VREF1_V = 1.5
VREF2_V = 0.3
SPAN_V = VREF1_V - VREF2_V
BUCKET_F = 42 * UNIT_F
STANDING_C = 160e-15          # standing charge into mirror_in per cycle
SWITCH_FRACTION = 0.125       # falling clock edge in phi1, as a share of the 400 ns cycle
WINDOW_V = (-0.30, 0.29)      # x about vb at fast, from the drain node budget
START_V = 0.3e-3              # B_0 left by the reset cycle
COMMON_V = 0.8

# MISMATCH
MIRROR_SIGMA = 0.02
STANDING_SIGMA_C = 3.1e-15    # PMOS standing sources, net of the mirror's own error
THRESHOLD_SIGMA_V = 5e-3
CAPACITOR_SIGMA = 1e-3

SMALL_V = (0.001, 0.003, 0.010, 0.030, 0.075)
LINEARITY_IMAGE_V = (1.3, 1.05, 0.8, 0.55, 0.3)
LINEARITY_RESET_V = 1.3


@dataclasses.dataclass
class Columns:
    mirror_error: numpy.ndarray     # k = 1 + o mirror_error
    standing_net: numpy.ndarray     # C per cycle into x from the PMOS sources, out less in
    threshold: dict                 # left, right, m, x followers
    capacitor: dict                 # same branches, in units of C

    @property
    def count(self):
        return len(self.mirror_error)


@dataclasses.dataclass
class Design:
    reference: float = 1.0          # C_REF / C
    scheme: str = "none"
    switch_fraction: float = SWITCH_FRACTION
    memory: float = 0.0             # share of the previous cycle's mirror packet delivered late
    exchange_loss: float = 0.0
    leak: float = 0.0               # G, change of the step per volt of x per cycle
    window: tuple = WINDOW_V
    start: float = START_V
    comparator_offset: float = 0.0
    layout: str = "steered"         # reference: "steered" halves M and X, or "fixed" units X1 X2 Ma Mb
    standing_exchanged: bool = False  # the PMOS standing sources exchanged with the mirror's pair

    @property
    def feedback_range(self):
        return SPAN_V * self.reference


@dataclasses.dataclass
class Conversion:
    bucket: numpy.ndarray           # columns x (N + 1)
    decisions: numpy.ndarray        # columns x N
    orientation: numpy.ndarray      # columns x (N + 1), o_0 of the reset cycle first
    exchanged: numpy.ndarray

    def reads(self, column):
        return project.Reads(self.bucket[column], self.decisions[column], float(self.exchanged[column]), 0.0)


BRANCHES = ("left", "right", "m", "x")
FIXED_UNITS = ("x2", "mb")          # with "x" as X1 and "m" as Ma in the fixed layout


def draw(count, seed=1, mirror_sigma=MIRROR_SIGMA, standing_sigma=STANDING_SIGMA_C,
         threshold_sigma=THRESHOLD_SIGMA_V, capacitor_sigma=CAPACITOR_SIGMA):
    generator = numpy.random.default_rng(seed)
    mirror = generator.normal(0.0, mirror_sigma, count)
    standing = generator.normal(0.0, standing_sigma, count)
    threshold = {name: THRESHOLD_V + generator.normal(0.0, threshold_sigma, count) for name in BRANCHES}
    capacitor = {name: 1.0 + generator.normal(0.0, capacitor_sigma, count) for name in BRANCHES}
    fixed = numpy.random.default_rng(seed + 1000)
    for name in FIXED_UNITS:
        threshold[name] = THRESHOLD_V + fixed.normal(0.0, threshold_sigma, count)
        capacitor[name] = 1.0 + fixed.normal(0.0, capacitor_sigma, count)
    return Columns(mirror, standing, threshold, capacitor)


def single(mirror_error=0.0, standing_net=0.0):
    return Columns(numpy.array([mirror_error], float), numpy.array([standing_net], float),
                   {name: numpy.array([THRESHOLD_V]) for name in BRANCHES + FIXED_UNITS},
                   {name: numpy.array([1.0]) for name in BRANCHES + FIXED_UNITS})


def packet(units, gate, threshold):
    return units * UNIT_F * numpy.maximum(VDD_V - gate - threshold, 0.0)


# ORIENTATION SCHEMES
# Each gives o = +1 or -1 for every cycle, after that cycle's decision is known.

class Fixed:
    def __init__(self, count, cycles):
        self.count = count

    def start_half(self):
        pass

    def choose(self, cycle, decision):
        return numpy.ones(self.count, int)


class Plain(Fixed):
    def choose(self, cycle, decision):
        return numpy.full(self.count, 1 if cycle % 2 == 0 else -1)


class Pairs(Fixed):
    """Each pair of cycles holds one of each orientation. The first of a pair takes the orientation
    that moves S2 - S1 toward zero, where S_h is the sum of o (2d - 1) over half h, the second the other one."""

    hold_ends = False

    def __init__(self, count, cycles):
        super().__init__(count, cycles)
        self.half = cycles // 2
        self.total = numpy.zeros(self.count, int)
        self.position = 0

    def start_half(self):
        # in the second half S2 is steered to the S1 already reached
        self.total = -self.total
        self.position = 0

    def choose(self, cycle, decision):
        sign = 2 * decision - 1
        if self.position % 2 == 0:
            if self.hold_ends and self.position == self.half - 2:
                orientation = -numpy.ones(self.count, int)
            else:
                orientation = numpy.where(self.total > 0, -sign, numpy.where(self.total < 0, sign, 1))
            self.first = orientation
        else:
            orientation = -self.first
        self.position += 1
        self.total += orientation * sign
        return orientation


class PairsHeld(Pairs):
    """Pairs whose last pair in each half is fixed as (-1, +1), so that o_N/2 = o_N = o_0 and the standing
    charge between the exchange edge and the orientation switch is the same in both halves."""

    hold_ends = True


class Classes(Fixed):
    """One toggle for the d = 1 cycles and one for the d = 0 cycles, set to +1 and -1 at each half."""

    def start_half(self):
        self.toggle = {1: numpy.ones(self.count, int), 0: -numpy.ones(self.count, int)}

    def choose(self, cycle, decision):
        orientation = numpy.where(decision == 1, self.toggle[1], self.toggle[0])
        self.toggle[1] = numpy.where(decision == 1, -self.toggle[1], self.toggle[1])
        self.toggle[0] = numpy.where(decision == 0, -self.toggle[0], self.toggle[0])
        return orientation


class Sequence(Fixed):
    """A fixed balanced pseudo-random sequence, the same in both halves and in every column."""

    def __init__(self, count, cycles):
        super().__init__(count, cycles)
        half = cycles // 2
        pattern = numpy.array([1] * (half // 2) + [-1] * (half - half // 2))
        self.pattern = numpy.random.default_rng(7).permutation(pattern)

    def start_half(self):
        self.position = 0

    def choose(self, cycle, decision):
        orientation = numpy.full(self.count, self.pattern[self.position])
        self.position += 1
        return orientation


class ThueMorse(Fixed):
    """o from the parity of the bits of cycle - 1, set on the clock edge that starts phi1. Every aligned
    block of two cycles holds one of each orientation, so each half of any N = 2^n does too."""

    def __init__(self, count, cycles):
        super().__init__(count, cycles)
        self.modulus = 2 * cycles

    def choose(self, cycle, decision):
        return numpy.full(self.count, -1 if bin((cycle - 1) % self.modulus).count("1") % 2 else 1)


class ThueMorseHalves(ThueMorse):
    """The same sequence started again in each half, so the bucket ripple that it leaves is the same in both."""

    def __init__(self, count, cycles):
        super().__init__(count, cycles)
        self.modulus = cycles // 2


SCHEMES = {"thue_morse": ThueMorse, "thue_morse_halves": ThueMorseHalves, "none": Fixed, "plain": Plain, "pairs": Pairs, "held": PairsHeld, "classes": Classes, "sequence": Sequence}


# CONVERSION

def convert(columns, design, cycles, v_reset, v_image):
    count, half = columns.count, cycles // 2
    v_reset = numpy.broadcast_to(numpy.asarray(v_reset, float), (count,))
    v_image = numpy.broadcast_to(numpy.asarray(v_image, float), (count,))
    threshold, units = columns.threshold, columns.capacitor
    chooser = SCHEMES[design.scheme](count, cycles)
    # fixed sequences switch at the cycle boundary, the others once d is registered
    split = 0.0 if design.scheme in ("none", "sequence", "thue_morse", "thue_morse_halves") else design.switch_fraction

    x = numpy.full(count, design.start)
    r = numpy.zeros(count)
    bucket = numpy.empty((count, cycles + 1))
    decisions = numpy.empty((count, cycles), int)
    orientation = numpy.empty((count, cycles + 1), int)
    bucket[:, 0], orientation[:, 0] = x - r, 1
    exchanged = numpy.zeros(count)
    carried_before = None

    for cycle in range(1, cycles + 1):
        if cycle in (1, half + 1):
            chooser.start_half()

        # bucket exchange at the rising edge of phi1, before the strobe
        if cycle == half + 1:
            x, r = r + design.exchange_loss * (x - r), x
            exchanged = x - r

        # decision and orientation
        decision = ((x - r) < design.comparator_offset).astype(int)
        o = chooser.choose(cycle, decision)
        decisions[:, cycle - 1], orientation[:, cycle] = decision, o
        gain = 1.0 + o * columns.mirror_error
        gain_before = 1.0 + orientation[:, cycle - 1] * columns.mirror_error

        # packets, the path swap after phi2 of cycle N/2
        first = cycle <= half
        left = packet(units["left"], v_image if first else v_reset, threshold["left"])
        right = packet(units["right"], v_reset if first else v_image, threshold["right"])
        if design.layout == "fixed":
            # X1 and X2 into x, VREF2 if d else VREF1 in phi2, VREF1 in phi4; Ma at VREF1 twice and Mb at
            # VREF2 then VREF1 into mirror_in, whatever d
            gate = numpy.where(decision == 1, VREF2_V, VREF1_V)
            reference_x = sum(packet(design.reference * units[name], gate, threshold[name]) +
                              packet(design.reference * units[name], VREF1_V, threshold[name]) for name in ("x", "x2"))
            reference_m = (2 * packet(design.reference * units["m"], VREF1_V, threshold["m"]) +
                           packet(design.reference * units["mb"], VREF2_V, threshold["mb"]) +
                           packet(design.reference * units["mb"], VREF1_V, threshold["mb"]))
        else:
            reference_m = packet(design.reference * units["m"], numpy.where(decision == 1, VREF1_V, VREF2_V), threshold["m"])
            reference_x = packet(design.reference * units["x"], numpy.where(decision == 1, VREF2_V, VREF1_V), threshold["x"])

        # mirror
        carried = left + reference_m
        if carried_before is None:
            carried_before = carried
        delivered = (1.0 - design.memory) * carried + design.memory * carried_before
        carried_before = carried
        standing = STANDING_C * ((1.0 - split) * gain + split * gain_before)
        standing_net = columns.standing_net * (o if design.standing_exchanged else 1)
        charge = right + reference_x + STANDING_C + standing_net - gain * delivered - standing

        x = x + charge / BUCKET_F + design.leak * x
        if design.window is not None:
            x = numpy.clip(x, *design.window)
        bucket[:, cycle] = x - r

    return Conversion(bucket, decisions, orientation, exchanged)


# ESTIMATES

def step_true(columns, design, conversion):
    """Step of the decision in volts, from the model's own packets, k averaged over the conversion."""
    swing_x = packet(design.reference * columns.capacitor["x"], VREF2_V, columns.threshold["x"]) - \
        packet(design.reference * columns.capacitor["x"], VREF1_V, columns.threshold["x"])
    swing_m = packet(design.reference * columns.capacitor["m"], VREF2_V, columns.threshold["m"]) - \
        packet(design.reference * columns.capacitor["m"], VREF1_V, columns.threshold["m"])
    gain = 1.0 + columns.mirror_error * conversion.orientation[:, 1:].mean(axis=1)
    if design.layout == "fixed":
        swing_x2 = packet(design.reference * columns.capacitor["x2"], VREF2_V, columns.threshold["x2"]) - \
            packet(design.reference * columns.capacitor["x2"], VREF1_V, columns.threshold["x2"])
        return 0.5 * (swing_x + swing_x2) / BUCKET_F
    return 0.5 * (swing_x + gain * swing_m) / BUCKET_F


def regress(steps, decisions, orientation, before):
    """Least squares on 1, 2d - 1, o, o (2d - 1), o of the cycle before. Columns that add no rank are left out."""
    sign = 2 * decisions - 1
    candidates = [numpy.ones(len(steps)), sign, orientation, orientation * sign, before]
    kept, chosen = [], []
    for index, column in enumerate(candidates):
        trial = numpy.column_stack(kept + [column])
        if numpy.linalg.matrix_rank(trial, tol=1e-9) == len(kept) + 1:
            kept.append(column)
            chosen.append(index)
    coefficients = numpy.linalg.lstsq(numpy.column_stack(kept), steps, rcond=None)[0]
    full = numpy.zeros(len(candidates))
    full[chosen] = coefficients
    return full, 1 in chosen


def extended(reads, orientation, fallback):
    """E with each half fitted to m_h + D_v (2d - 1) + e_h o + f_h o (2d - 1) + g_h o_before,
    less the orientation terms summed over every cycle of each half."""
    cycles, half = reads.cycles, reads.cycles // 2
    steps, decisions = numpy.diff(reads.bucket), reads.decisions
    sign = 2 * decisions - 1
    current, before = orientation[1:], orientation[:-1]
    spans = ((slice(0, half - 1), slice(0, half)), (slice(half + 1, cycles), slice(half, cycles)))
    step, residue = [], []
    for index, (fitted, whole) in enumerate(spans):
        # with one decision value in a half, e_h takes in f_h and D_v comes from the zero-input conversion
        coefficients, stepped = regress(steps[fitted], decisions[fitted], current[fitted], before[fitted])
        _, size, e, f, g = coefficients
        step.append(size if stepped else fallback[index])
        residue.append(float(numpy.sum(e * current[whole] + f * current[whole] * sign[whole] + g * before[whole])))
    plain = project.estimate(reads, fallback)
    count = plain.count
    value = 2 * count + reads.bucket[-1] / step[1] + reads.bucket[0] / step[0]
    return value - (residue[1] / step[1] - residue[0] / step[0])


def oriented(reads, orientation, fallback):
    """E with each half's step fitted to m_h + D_v (2d - 1) + e_h o, nothing removed from E."""
    cycles, half = reads.cycles, reads.cycles // 2
    steps, decisions, current = numpy.diff(reads.bucket), reads.decisions, orientation[1:]
    step = []
    for index, fitted in enumerate((slice(0, half - 1), slice(half + 1, cycles))):
        sign = 2 * decisions[fitted] - 1
        basis = numpy.column_stack([numpy.ones(len(sign)), sign, current[fitted]])
        if numpy.linalg.matrix_rank(basis, tol=1e-9) < 3:
            step.append(fallback[index])
            continue
        step.append(numpy.linalg.lstsq(basis, steps[fitted], rcond=None)[0][1])
    count = reads.decisions[:half].sum() - reads.decisions[half:].sum()
    return 2 * count + reads.bucket[-1] / step[1] + reads.bucket[0] / step[0]


def estimates(columns, design, conversion, kind, fallback):
    """E of every column in counts of M, by the project's estimate, the extended one or the true step."""
    values = numpy.empty(columns.count)
    true = step_true(columns, design, conversion)
    for column in range(columns.count):
        reads = conversion.reads(column)
        if kind == "project":
            values[column] = project.estimate(reads, fallback[column]).value
        elif kind == "extended":
            values[column] = extended(reads, conversion.orientation[column], fallback[column])
        elif kind == "oriented":
            values[column] = oriented(reads, conversion.orientation[column], fallback[column])
        else:
            half = reads.cycles // 2
            count = reads.decisions[:half].sum() - reads.decisions[half:].sum()
            values[column] = 2 * count + (reads.bucket[-1] + reads.bucket[0]) / true[column]
    return values


def half_fit(conversion, column, fallback=None):
    """(m_h, D_v) of each half by the project's fit; m_h from the mean step where a half has one decision."""
    reads = conversion.reads(column)
    found = []
    for index, (steps, decisions, _) in enumerate(project.half_steps(reads)):
        fitted = project.fit_step(steps, decisions)
        if fitted is None:
            size = fallback[index]
            fitted = (float(numpy.mean(steps) - size * numpy.mean(2 * decisions - 1)), size)
        found.append(fitted)
    return found


# EVALUATION

def volts(values, cycles, design):
    return project.input_referred(values, cycles, design.feedback_range)


def zero_input(columns, design, cycles):
    conversion = convert(columns, design, cycles, COMMON_V, COMMON_V)
    fallback = [project.step_sizes(conversion.reads(column)) for column in range(columns.count)]
    return conversion, fallback


def drift_volts(conversion, fallback, design):
    """Mean step of each half at zero input in volts of input, columns x 2."""
    rows = []
    for column in range(len(fallback)):
        rows.append([m / size * design.feedback_range for m, size in half_fit(conversion, column, fallback[column])])
    return numpy.array(rows)


def evaluate(columns, design, cycles, kind):
    """Offset, deviation at small inputs from offset + gain x input, INL over the linearity levels and drift."""
    base, fallback = zero_input(columns, design, cycles)
    offset = volts(estimates(columns, design, base, kind, fallback), cycles, design)
    readings = []
    for image in LINEARITY_IMAGE_V:
        conversion = convert(columns, design, cycles, LINEARITY_RESET_V, image)
        readings.append(volts(estimates(columns, design, conversion, kind, fallback), cycles, design))
    readings = numpy.array(readings)
    levels = LINEARITY_RESET_V - numpy.array(LINEARITY_IMAGE_V)
    inl = numpy.array([project.end_point_inl(levels, readings[:, column]) for column in range(columns.count)])
    gain = (readings[-1] - readings[0]) / (levels[-1] - levels[0])
    small = {}
    for level in SMALL_V:
        for polarity in (1, -1):
            signal = polarity * level
            conversion = convert(columns, design, cycles, COMMON_V + signal / 2, COMMON_V - signal / 2)
            value = volts(estimates(columns, design, conversion, kind, fallback), cycles, design)
            small[signal] = value - offset - gain * signal
    drift = drift_volts(base, fallback, design)
    return {"offset": offset, "small": small, "inl": inl, "gain": gain, "drift": drift}


def tracking(columns, design, cycles, signal=1.0):
    """Largest |B| against D_v + |m_h| + 10 mV for a conversion of V_RESET 1.3 V and V_IMAGE 1.3 V - signal."""
    base, fallback = zero_input(columns, design, cycles)
    conversion = convert(columns, design, cycles, LINEARITY_RESET_V, LINEARITY_RESET_V - signal)
    value = volts(estimates(columns, design, conversion, "project", fallback), cycles, design)
    rows = []
    for column in range(columns.count):
        fits = half_fit(conversion, column, fallback[column])
        bound = max(size + abs(m) for m, size in fits) + 0.010
        if design.scheme != "none":
            # the orientation moves every step by e_h o + f_h o (2d - 1), which the bound must allow
            bound += ripple(conversion, column)
        largest = float(numpy.max(numpy.abs(conversion.bucket[column])))
        drift = [m / size * design.feedback_range for m, size in half_fit(base, column, fallback[column])]
        rows.append({"drift": drift, "step": fallback[column], "largest": largest, "bound": bound,
                     "error": float(value[column] - signal)})
    return rows


def ripple(conversion, column):
    """Largest |e_h| + |f_h| of the two halves, from the extended fit."""
    reads = conversion.reads(column)
    half = reads.cycles // 2
    steps, orientation = numpy.diff(reads.bucket), conversion.orientation[column]
    found = 0.0
    for fitted in (slice(0, half - 1), slice(half + 1, reads.cycles)):
        coefficients, _ = regress(steps[fitted], reads.decisions[fitted], orientation[1:][fitted], orientation[:-1][fitted])
        found = max(found, abs(coefficients[2]) + abs(coefficients[3]))
    return found


def carried_nominal():
    """Charge that a nominal mirror carries per cycle at zero input, and the nominal step, both in C."""
    reference = (packet(1.0, VREF1_V, THRESHOLD_V), packet(1.0, VREF2_V, THRESHOLD_V))
    carried = packet(1.0, COMMON_V, THRESHOLD_V) + 0.5 * sum(reference) + STANDING_C
    return carried, 0.5 * (reference[1] - reference[0])


def worst_column(mirror_error, drift_v):
    """A column with the given k error whose zero-input drift at C_REF = C is drift_v, the rest from the standing sources."""
    carried, step = carried_nominal()
    wanted = drift_v / SPAN_V * step * (2.0 + mirror_error)
    return single(mirror_error, wanted + mirror_error * carried)


# TABLES

def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines.extend("     - " + str(cell) for cell in row[1:])
    return "\n".join(lines) + "\n"


def table_headroom(args):
    header = ["C_REF / C", "Scheme", "Drift source", "H (V)", "Drift h1 / h2 (V)", "D_v (mV)",
              "Peak B, magnitude (mV)", "Bound (mV)", "Tracks", "Error (mV)"]
    rows = []
    carried, step = carried_nominal()
    # the review's worst sample, once with a 2 % k and the rest in the standing sources, once all from k
    cases = [("standing", 0.02), ("mirror", 0.52 / SPAN_V * 2 * step / (carried - 0.52 / SPAN_V * step))]
    for reference in (1.0, 1.25, 1.5):
        for scheme in ("none", "pairs"):
            for source, mirror_error in cases:
                column = worst_column(mirror_error, -0.52)
                design = Design(reference=reference, scheme=scheme)
                row = tracking(column, design, args.cycles)[0]
                headroom = design.feedback_range - 1.0
                rows.append([f"{reference:.2f}", scheme, f"{source}, k {mirror_error * 100:+.1f} %", f"{headroom:.2f}",
                             f"{row['drift'][0]:+.3f} / {row['drift'][1]:+.3f}",
                             f"{row['step'][0] * 1e3:.1f}", f"{row['largest'] * 1e3:.0f}", f"{row['bound'] * 1e3:.0f}",
                             "yes" if row["largest"] <= row["bound"] else "no", f"{row['error'] * 1e3:+.2f}"])
    print(f"Worst-sample column, {args.cycles} cycles, 1.0 V input, x window {WINDOW_V} V about vb\n")
    print(rst_table(header, rows))

    header = ["C_REF / C", "Scheme", "H (V)", "Drift RMS (V)", "Peak drift, magnitude (V)", "H / RMS", "Columns beyond H"]
    rows = []
    columns = draw(args.columns, args.seed)
    for reference in (1.0, 1.25, 1.5):
        for scheme in ("none", "pairs"):
            design = Design(reference=reference, scheme=scheme, window=None)
            base, fallback = zero_input(columns, design, args.cycles)
            drift = drift_volts(base, fallback, design)
            rms = float(numpy.sqrt(numpy.mean(drift ** 2)))
            headroom = design.feedback_range - 1.0
            rows.append([f"{reference:.2f}", scheme, f"{headroom:.2f}", f"{rms:.3f}", f"{numpy.max(numpy.abs(drift)):.3f}",
                         f"{headroom / rms:.1f}", int(numpy.sum(numpy.max(numpy.abs(drift), axis=1) > headroom))])
    print(f"Drift over {args.columns} columns (seed {args.seed}), {args.cycles} cycles, zero input\n")
    print(rst_table(header, rows))


def table_plain(args):
    rows = []
    for scheme, mirror_error in (("none", 0.02), ("plain", 0.02), ("plain", -0.02)):
        column = single(mirror_error)
        design = Design(scheme=scheme)
        for cycles in (32, 1024):
            base, fallback = zero_input(column, design, cycles)
            project_mv = volts(estimates(column, design, base, "project", fallback), cycles, design)[0] * 1e3
            true_mv = volts(estimates(column, design, base, "true", fallback), cycles, design)[0] * 1e3
            first, second = fallback[0]
            pattern = "".join(str(value) for value in base.decisions[0][:8])
            late = "".join(str(value) for value in base.decisions[0][cycles // 2:cycles // 2 + 8])
            rows.append([scheme, f"{mirror_error:+.2f}", cycles, pattern, late, f"{first * 1e3:.2f} / {second * 1e3:.2f}",
                         f"{project_mv:+.2f}", f"{true_mv:+.2f}"])
    print("One column, k = 1 + epsilon o and no other mismatch, zero input, B_0 = +0.3 mV, o_0 = +1\n")
    print(rst_table(["Scheme", "epsilon", "N", "d, first 8", "d, from N/2 + 1", "D_v1 / D_v2 (mV)",
                     "Offset, project (mV)", "Offset, true step (mV)"], rows))

    columns = draw(args.columns, args.seed)
    design = Design(scheme="plain")
    base, fallback = zero_input(columns, design, 32)
    offset = volts(estimates(columns, design, base, "project", fallback), 32, design) * 1e3
    slope = numpy.polyfit(columns.mirror_error * 100, offset, 1)[0]
    print(f"Plain exchange over {args.columns} columns, N = 32, project estimate: offset mean {offset.mean():+.2f} mV, "
          f"sigma {offset.std():.2f} mV, {slope:+.2f} mV per % of k\n")


def table_schemes(args):
    columns = draw(args.columns, args.seed)
    header = ["Scheme", "Estimate", "N", "Offset mean (mV)", "Offset sigma (mV)", "Worst offset (mV)",
              "Worst small-input error (mV)", "Largest mean small-input error (mV)", "INL worst (mV)", "INL RMS (mV)",
              "Drift RMS (V)"]
    rows, detail = [], {}
    for scheme in args.schemes:
        for kind in args.estimates:
            if scheme in ("none", "plain") and kind in ("extended", "oriented"):
                continue
            for cycles in args.lengths:
                design = Design(scheme=scheme, window=None, memory=args.memory, exchange_loss=args.exchange_loss,
                                leak=args.leak, switch_fraction=args.switch_fraction, layout=args.layout,
                                standing_exchanged=args.standing_exchanged, reference=args.reference)
                found = evaluate(columns, design, cycles, kind)
                offset = found["offset"] * 1e3
                small = numpy.array([found["small"][level] for level in found["small"]]) * 1e3
                detail[(scheme, kind, cycles)] = found
                rows.append([scheme, kind, cycles, f"{offset.mean():+.3f}", f"{offset.std():.3f}",
                             f"{numpy.max(numpy.abs(offset)):.3f}", f"{numpy.max(numpy.abs(small)):.3f}",
                             f"{numpy.max(numpy.abs(small.mean(axis=1))):.3f}",
                             f"{found['inl'].max() * 1e3:.3f}", f"{numpy.sqrt(numpy.mean(found['inl'] ** 2)) * 1e3:.3f}",
                             f"{numpy.sqrt(numpy.mean(found['drift'] ** 2)):.3f}"])
    terms = (f"memory {args.memory}, exchange loss {args.exchange_loss}, G {args.leak}, switch at {args.switch_fraction} "
             f"of the cycle, {args.layout} reference at C_REF = {args.reference} C, standing sources "
             f"{'exchanged' if args.standing_exchanged else 'fixed'}")
    print(f"{args.columns} columns (seed {args.seed}), k sigma {MIRROR_SIGMA * 100:.0f} % by orientation, {terms}\n")
    print(rst_table(header, rows))

    if args.levels:
        header = ["Scheme", "Estimate", "N"] + [f"{level * 1e3:+.0f}" for level in found["small"]]
        rows = []
        for (scheme, kind, cycles), found in detail.items():
            rows.append([scheme, kind, cycles] + [f"{found['small'][level].mean() * 1e3:+.3f} / "
                                                  f"{found['small'][level].std() * 1e3:.3f}" for level in found["small"]])
        print("Error at small inputs, mean / sigma over columns (mV)\n")
        print(rst_table(header, rows))


def main():
    parser = argparse.ArgumentParser(description="Charge-level model of one column's conversion.")
    parser.add_argument("table", choices=("headroom", "plain", "schemes"))
    parser.add_argument("--columns", type=int, default=200)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--cycles", type=int, default=1024)
    parser.add_argument("--lengths", type=int, nargs="+", default=[32, 1024])
    parser.add_argument("--schemes", nargs="+", default=["none", "plain", "pairs", "held", "classes", "sequence"],
                        choices=sorted(SCHEMES))
    parser.add_argument("--estimates", nargs="+", default=["project", "extended", "true"],
                        choices=("project", "extended", "oriented", "true"))
    parser.add_argument("--memory", type=float, default=0.0)
    parser.add_argument("--exchange-loss", type=float, default=0.0)
    parser.add_argument("--leak", type=float, default=0.0)
    parser.add_argument("--switch-fraction", type=float, default=SWITCH_FRACTION)
    parser.add_argument("--levels", action="store_true", help="also print the error at each small input")
    parser.add_argument("--layout", choices=("steered", "fixed"), default="steered")
    parser.add_argument("--standing-exchanged", action="store_true")
    parser.add_argument("--reference", type=float, default=1.0, help="C_REF / C")
    args = parser.parse_args()
    {"headroom": table_headroom, "plain": table_plain, "schemes": table_schemes}[args.table](args)


if __name__ == "__main__":
    main()
