"""Input-referred estimate of one olesum conversion from its saved bucket nodes and decisions."""

import dataclasses
import math

import numpy

CYCLE_S = 400e-9
READ_BEFORE_EDGE_S = 2e-9     # end of phi4, before the next strobe
DECISION_AFTER_EDGE_S = 150e-9  # middle of phi2, where steer equals d
EXCHANGED_AFTER_EDGE_S = 90e-9  # end of phi1 after the exchange


class RecordError(ValueError):
    """The record can't give an estimate: a column, an edge or a decision is missing or garbled."""


@dataclasses.dataclass
class Record:
    time: numpy.ndarray
    phase1: numpy.ndarray   # phase_req[0] as logic level, rises at the clock edge that starts phi1
    steer: numpy.ndarray
    x: numpy.ndarray
    r: numpy.ndarray
    orient: numpy.ndarray = None  # the mirror's orientation, where the bench saves it


@dataclasses.dataclass
class Reads:
    """Bucket state B = V(x) - V(r) at the end of each cycle and the decision of each cycle."""

    bucket: numpy.ndarray   # B_0 .. B_N
    decisions: numpy.ndarray  # d_1 .. d_N
    exchanged: float        # B'_mid, just after the exchange
    start_s: float
    orientation: numpy.ndarray = None  # o_1 .. o_N, +1 or -1

    @property
    def cycles(self):
        return len(self.decisions)


@dataclasses.dataclass
class Estimate:
    count: int          # n1 - n2
    code: int           # M = 2 count
    value: float        # E in counts of M
    step_first: float   # D_v of the first half (V)
    step_second: float  # D_v of the second half (V)
    bucket_start: float
    bucket_mid: float
    bucket_exchanged: float
    bucket_end: float
    value_mid: float    # E with the mid reads, a diagnostic of the exchange

    @property
    def exchange_ratio(self):
        return -self.bucket_exchanged / self.bucket_mid if self.bucket_mid else math.nan


def read_record(path):
    """A wrdata file of time, phase1, steer, x, r and optionally orient (one scale column, or a time column
    before each signal)."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from None
    if table.shape[1] in (8, 10):
        times = range(2, table.shape[1], 2)
        if not all(numpy.array_equal(table[:, 0], table[:, column]) for column in times):
            raise RecordError(f"{path}: the time columns differ")
        table = table[:, [0] + list(range(1, table.shape[1], 2))]
    elif table.shape[1] not in (5, 6):
        raise RecordError(f"{path}: {table.shape[1]} columns, expected time, phase1, steer, x, r and maybe orient")
    if len(table) < 10 or not numpy.all(numpy.isfinite(table)) or numpy.any(numpy.diff(table[:, 0]) < 0):
        raise RecordError(f"{path}: too short, not finite or not in time order")
    return Record(*(table[:, column] for column in range(table.shape[1])))


def rising_edges(time, signal):
    """Times where the signal rises through half its swing, linearly interpolated."""
    middle = 0.5 * (numpy.min(signal) + numpy.max(signal))
    if numpy.max(signal) - numpy.min(signal) < 0.1:
        return numpy.array([])
    above = signal > middle
    found = numpy.nonzero(~above[:-1] & above[1:])[0]
    share = (middle - signal[found]) / (signal[found + 1] - signal[found])
    return time[found] + share * (time[found + 1] - time[found])


def conversions(record, cycles):
    """Group the phi1 edges into conversions of N + 2 cycles: the reset cycle, N cycles and the last phi1."""
    edges = rising_edges(record.time, record.phase1)
    groups, current = [], []
    for edge in edges:
        if current and abs(edge - current[-1] - CYCLE_S) > 0.1 * CYCLE_S:
            groups.append(current)
            current = []
        current.append(edge)
    if current:
        groups.append(current)
    whole = [group for group in groups if len(group) == cycles + 2]
    if len(whole) != len(groups):
        lengths = ", ".join(str(len(group) - 2) for group in groups)
        raise RecordError(f"expected conversions of {cycles} cycles, found {lengths or 'none'}")
    return [numpy.array(group) for group in whole]


def reads(record, edges):
    """B_i at the end of phi4 of cycle i, d_i in phi2 of cycle i, and B'_mid after the exchange."""
    cycles = len(edges) - 2
    bucket_node = record.x - record.r
    middle = 0.5 * (numpy.min(record.steer) + numpy.max(record.steer))

    def at(times, signal):
        if numpy.min(times) < record.time[0] or numpy.max(times) > record.time[-1]:
            raise RecordError("a read instant lies outside the record")
        return numpy.interp(times, record.time, signal)

    bucket = at(edges[1:] - READ_BEFORE_EDGE_S, bucket_node)
    if numpy.max(record.steer) - numpy.min(record.steer) < 0.1:
        raise RecordError("steer never moves, so the decisions can't be read")
    decisions = (at(edges[1:-1] + DECISION_AFTER_EDGE_S, record.steer) > middle).astype(int)
    exchanged = float(at(numpy.array([edges[cycles // 2 + 1] + EXCHANGED_AFTER_EDGE_S]), bucket_node)[0])
    orientation = None
    if record.orient is not None:
        if numpy.max(record.orient) - numpy.min(record.orient) < 0.1:
            raise RecordError("orient never moves, so the mirror was not exchanged")
        level = 0.5 * (numpy.min(record.orient) + numpy.max(record.orient))
        orientation = numpy.where(at(edges[1:-1] + DECISION_AFTER_EDGE_S, record.orient) > level, 1, -1)
    return Reads(bucket, decisions, exchanged, float(edges[0]), orientation)


def fit_terms(steps, decisions, orientation=None):
    """Least-squares fit of steps to m + D_v (2d - 1), plus e o where the mirror's orientation o is known;
    (m, D_v, e) with e = 0 where it isn't, or None where one decision value is absent."""
    steps, decisions = numpy.asarray(steps, float), numpy.asarray(decisions, int)
    if len(steps) != len(decisions) or len(steps) < 2:
        raise RecordError("fit needs one decision per step and at least two steps")
    if decisions.min() == decisions.max():
        return None
    if orientation is None:
        mean_one, mean_zero = steps[decisions == 1].mean(), steps[decisions == 0].mean()
        return 0.5 * (mean_one + mean_zero), 0.5 * (mean_one - mean_zero), 0.0
    orientation = numpy.asarray(orientation, float)
    if len(orientation) != len(steps):
        raise RecordError("fit needs one orientation per step")
    basis = numpy.column_stack([numpy.ones(len(steps)), 2 * decisions - 1, orientation])
    if numpy.linalg.matrix_rank(basis) < 3:
        raise RecordError("the orientation follows the decisions or stands still, so its term can't be fitted")
    mean, size, term = numpy.linalg.lstsq(basis, steps, rcond=None)[0]
    return float(mean), float(size), float(term)


def fit_step(steps, decisions, orientation=None):
    """(m, D_v) of fit_terms, or None where one decision value is absent."""
    fitted = fit_terms(steps, decisions, orientation)
    return None if fitted is None else fitted[:2]


def half_steps(cycle_reads):
    """Steps, decisions and orientations of each half, leaving out the swap cycle N/2 and the exchange cycle
    N/2 + 1. The orientation is None where the record has none."""
    half = cycle_reads.cycles // 2
    steps = numpy.diff(cycle_reads.bucket)
    orientation = cycle_reads.orientation
    parts = []
    for kept in (slice(0, half - 1), slice(half + 1, None)):
        parts.append((steps[kept], cycle_reads.decisions[kept], None if orientation is None else orientation[kept]))
    return tuple(parts)


def check_orientation(cycle_reads):
    """Each half must hold as many cycles of one orientation as of the other, or the mirror's error stays in E."""
    if cycle_reads.orientation is None:
        return
    half = cycle_reads.cycles // 2
    for index, part in enumerate((cycle_reads.orientation[:half], cycle_reads.orientation[half:])):
        if int(part.sum()) != 0:
            raise RecordError(f"half {index + 1} has an orientation sum of {int(part.sum())}, not 0")


@dataclasses.dataclass
class Half:
    """Decisions and bucket reads of one half against the bar D_v + |m_h| + 2 |e_h| + margin that a tracking loop keeps."""

    ones: int
    zeros: int
    largest: float          # largest |B| read in the half (V)
    fitted: tuple           # (m_h, D_v, e_h) from fit_terms, or None
    margin: float

    @property
    def bar(self):
        # The orientation adds e_h o to every step. Its running sum over the sequence stays within +-e_h,
        # so the loop tracks a threshold moved by up to e_h and its reads carry up to e_h more: 2 |e_h|.
        if self.fitted is None:
            return None
        mean, size, term = self.fitted
        return size + abs(mean) + 2 * abs(term) + self.margin

    @property
    def tracks(self):
        return self.bar is not None and self.largest <= self.bar


def halves(cycle_reads, margin):
    """(first, second) Half. The first half holds B_0 .. B_mid, the second the reads after the exchange."""
    half = cycle_reads.cycles // 2
    reads = (cycle_reads.bucket[:half + 1], cycle_reads.bucket[half + 1:])
    decisions = (cycle_reads.decisions[:half], cycle_reads.decisions[half:])
    found = []
    for part, bucket, chosen in zip(half_steps(cycle_reads), reads, decisions):
        ones = int(chosen.sum())
        found.append(Half(ones, len(chosen) - ones, float(numpy.max(numpy.abs(bucket))), fit_terms(*part), margin))
    return tuple(found)


def step_sizes(cycle_reads, fallback=None):
    """(D_v1, D_v2). A half with no minority decision takes the fallback's value for that half."""
    found = []
    for index, part in enumerate(half_steps(cycle_reads)):
        fitted = fit_step(*part)
        if fitted is None:
            if fallback is None:
                raise RecordError(f"half {index + 1} has no minority decision and no zero-input step was given")
            found.append(fallback[index])
        else:
            found.append(fitted[1])
    if not all(value > 0 for value in found):
        raise RecordError(f"a fitted step is not positive: {found}")
    return tuple(found)


def drift(cycle_reads, feedback_range):
    """Mean step of each half in volts of input, m_h / D_v x the feedback range, signed as the bucket moves."""
    found = []
    for index, part in enumerate(half_steps(cycle_reads)):
        fitted = fit_step(*part)
        if fitted is None:
            raise RecordError(f"half {index + 1} has no minority decision, so its drift can't be told from its signal")
        mean_step, size = fitted
        if size <= 0:
            raise RecordError(f"half {index + 1} has a step of {size} V")
        found.append(mean_step / size * feedback_range)
    return tuple(found)


def largest(values):
    """The value of largest magnitude, with its sign; the first of equal magnitudes."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise RecordError(f"no finite values to choose from: {values}")
    return max(values, key=abs)


def estimate(cycle_reads, fallback=None):
    """E = M + B_N / D_v2 + B_0 / D_v1: the count plus the bucket residue at the end of the conversion."""
    cycles = cycle_reads.cycles
    if cycles < 4 or cycles % 2:
        raise RecordError(f"{cycles} cycles can't be split into halves")
    half = cycles // 2
    check_orientation(cycle_reads)
    count = int(cycle_reads.decisions[:half].sum() - cycle_reads.decisions[half:].sum())
    first, second = step_sizes(cycle_reads, fallback)
    bucket = cycle_reads.bucket
    value = 2 * count + bucket[-1] / second + bucket[0] / first
    value_mid = 2 * count + (bucket[-1] - cycle_reads.exchanged) / second - (bucket[half] - bucket[0]) / first
    return Estimate(count, 2 * count, float(value), float(first), float(second), float(bucket[0]),
                    float(bucket[half]), cycle_reads.exchanged, float(bucket[-1]), float(value_mid))


def input_referred(value, cycles, feedback_range):
    """Volts of V_RESET - V_IMAGE for an estimate E in counts of M: E times the feedback range
    ((VREF1 - VREF2) C_REF / C) over N."""
    return value * feedback_range / cycles


def end_point_inl(levels, estimates):
    """Largest distance of the estimates from the line through the first and last level, in their unit."""
    levels, estimates = numpy.asarray(levels, float), numpy.asarray(estimates, float)
    if len(levels) < 3 or len(levels) != len(estimates) or levels[0] == levels[-1]:
        raise ValueError("INL needs three or more levels with distinct ends")
    slope = (estimates[-1] - estimates[0]) / (levels[-1] - levels[0])
    line = estimates[0] + slope * (levels - levels[0])
    return float(numpy.max(numpy.abs(estimates - line)))
