import dataclasses

import numpy
import pytest

from olesum import estimate as est
from olesum import post

import synthetic

CASES = __import__("pathlib").Path(__file__).parent / "cases"
SPAN = 1.2


def convert(cycles, volts, **options):
    record, bucket, decisions, exchanged = synthetic.record(cycles, volts, **options)
    (edges,) = est.conversions(record, cycles)
    return est.reads(record, edges), bucket, decisions, exchanged


# KNOWN ANSWERS

@pytest.mark.parametrize("volts", [0.5, 0.137, -0.42])
def test_estimate_recovers_the_input(volts):
    reads, *_ = convert(32, volts)
    result = est.estimate(reads)
    assert est.input_referred(result.value, 32, SPAN) == pytest.approx(volts, abs=1e-6)


def test_reads_land_on_the_loop_states():
    reads, bucket, decisions, exchanged = convert(32, 0.3)
    assert numpy.allclose(reads.bucket, bucket, atol=1e-12)
    assert list(reads.decisions) == list(decisions)
    assert reads.exchanged == pytest.approx(exchanged, abs=1e-12)


def test_count_is_up_then_down():
    reads, _, decisions, _ = convert(32, 0.6)
    result = est.estimate(reads)
    assert result.count == decisions[:16].sum() - decisions[16:].sum()
    assert result.code == 2 * result.count
    assert result.count > 0


def test_fitted_step_is_the_reference_step():
    reads, *_ = convert(32, 0.25, step=0.061)
    result = est.estimate(reads)
    assert result.step_first == pytest.approx(0.061, rel=1e-9)
    assert result.step_second == pytest.approx(0.061, rel=1e-9)


def test_a_factor_of_two_in_the_step_is_seen():
    reads, *_ = convert(32, 0.5)
    right = est.estimate(reads).value
    halved = 2 * reads.decisions[:16].sum() - 2 * reads.decisions[16:].sum() + 2 * (reads.bucket[-1] + reads.bucket[0]) / 0.057
    assert abs(halved - right) > 0.3


def test_sign_follows_the_input():
    positive = est.estimate(convert(32, 0.4)[0]).value
    negative = est.estimate(convert(32, -0.4)[0]).value
    assert positive > 5 and negative < -5
    assert positive == pytest.approx(-negative, abs=1e-6)


def test_reads_on_the_falling_edge_are_wrong():
    record, *_ = synthetic.record(32, 0.5)
    inverted = dataclasses.replace(record, phase1=synthetic.LOGIC_V - record.phase1)
    (edges,) = est.conversions(record, 32)
    (falling,) = est.conversions(inverted, 32)
    assert numpy.allclose(falling - edges, synthetic.PHASE_S, atol=2e-9)
    assert est.input_referred(est.estimate(est.reads(record, edges)).value, 32, SPAN) == pytest.approx(0.5, abs=1e-6)
    with pytest.raises(est.RecordError, match="not positive"):
        est.estimate(est.reads(record, falling))


# THE REVIEW'S POOLED-STEP CASE

def pooled_step(reads):
    steps = numpy.diff(reads.bucket)
    keep = numpy.ones(len(steps), bool)
    keep[[15, 16]] = False
    return est.fit_step(steps[keep], reads.decisions[keep])[1]


@pytest.mark.parametrize("volts", [1.0, 0.0])
def test_per_half_fit_holds_where_a_pooled_fit_fails(volts):
    reads, *_ = convert(32, volts, drift=0.0)
    result = est.estimate(reads, fallback=(0.057, 0.057))
    assert est.input_referred(result.value, 32, SPAN) == pytest.approx(volts, abs=1e-6)
    if volts:
        assert pooled_step(reads) < 0.8 * 0.057


def test_full_scale_half_without_minority_needs_the_zero_input_step():
    reads, *_ = convert(32, 1.15, drift=0.0, start=-0.045)
    assert est.fit_step(*est.half_steps(reads)[0]) is None
    with pytest.raises(est.RecordError):
        est.estimate(reads)
    zero, *_ = convert(32, 0.0)
    step = est.estimate(zero)
    result = est.estimate(reads, fallback=(step.step_first, step.step_second))
    assert est.input_referred(result.value, 32, SPAN) == pytest.approx(1.15, abs=1e-6)


# EXCHANGE

def test_lost_exchange_moves_the_estimate_and_shows_in_the_ratio():
    exact, *_ = convert(32, 0.3)
    lossy, *_ = convert(32, 0.3, exchange_ratio=0.95)
    exact_result, lossy_result = est.estimate(exact), est.estimate(lossy)
    assert exact_result.exchange_ratio == pytest.approx(1.0, abs=1e-9)
    assert lossy_result.exchange_ratio == pytest.approx(0.95, abs=1e-9)
    error = est.input_referred(lossy_result.value - exact_result.value, 32, SPAN)
    expected = 0.05 * exact_result.bucket_mid / 0.057 * SPAN / 32
    assert error == pytest.approx(expected, abs=1e-6)


def test_dead_exchange_is_seen():
    reads, *_ = convert(32, 0.3, exchange_ratio=-1.0)
    result = est.estimate(reads)
    assert result.exchange_ratio == pytest.approx(-1.0, abs=1e-9)


# A WORST PICKED

@pytest.mark.parametrize("deviations, worst", [
    ([0.0, 0.4e-3, -1.1e-3, 0.2e-3, 0.0], 1.1e-3),
    ([0.0, 1.1e-3, -0.4e-3, 0.2e-3, 0.0], 1.1e-3),
    ([0.0, -0.2e-3, 0.4e-3, -1.3e-3, 0.0], 1.3e-3),
    ([0.0, 1.3e-3, 0.4e-3, -0.2e-3, 0.0], 1.3e-3),
])
def test_inl_picks_the_largest_deviation_in_either_order(deviations, worst):
    levels = numpy.linspace(0.0, 1.0, 5)
    estimates = 0.002 + 0.98 * levels + numpy.array(deviations)
    assert est.end_point_inl(levels, estimates) == pytest.approx(worst, abs=1e-12)


def test_inl_of_a_straight_line_is_zero():
    levels = numpy.linspace(0.0, 1.0, 5)
    assert est.end_point_inl(levels, 0.01 + 1.02 * levels) == pytest.approx(0.0, abs=1e-15)


# MISSING OR GARBLED INPUT

def test_missing_record_fails(tmp_path):
    with pytest.raises(est.RecordError):
        est.read_record(tmp_path / "absent.dat")


@pytest.mark.parametrize("name", ["three_columns.dat", "text_in_record.dat", "time_backwards.dat"])
def test_garbled_record_fails(name):
    with pytest.raises(est.RecordError):
        est.read_record(CASES / name)


def test_short_conversion_fails(tmp_path):
    record, *_ = synthetic.record(32, 0.5)
    keep = record.time < record.time[0] + 20 * est.CYCLE_S
    cut = est.Record(*(getattr(record, name)[keep] for name in ("time", "phase1", "steer", "x", "r")))
    with pytest.raises(est.RecordError):
        est.conversions(cut, 32)


def test_conversions_one_phase_apart_are_split():
    first, *_ = synthetic.record(32, 0.2, start_s=1e-6)
    # the next reset cycle starts about one phase after the last phi1 ends, as between the wakeup conversions
    second, *_ = synthetic.record(32, -0.3, start_s=1e-6 + 34 * est.CYCLE_S + synthetic.PHASE_S - 1e-9)
    keep = first.time < second.time[0]
    joined = est.Record(*(numpy.concatenate([getattr(first, name)[keep], getattr(second, name)])
                          for name in ("time", "phase1", "steer", "x", "r")))
    runs = est.conversions(joined, 32)
    assert len(runs) == 2
    assert runs[1][0] - runs[0][-1] == pytest.approx(est.CYCLE_S + synthetic.PHASE_S - 1e-9, abs=2e-9)
    values = [est.input_referred(est.estimate(est.reads(joined, edges)).value, 32, SPAN) for edges in runs]
    assert values == pytest.approx([0.2, -0.3], abs=1e-6)


def test_record_round_trip(tmp_path):
    record, *_ = synthetic.record(32, 0.2)
    synthetic.write(tmp_path / "record.dat", record)
    again = est.read_record(tmp_path / "record.dat")
    assert numpy.allclose(again.x, record.x) and numpy.allclose(again.time, record.time)


def convert_folder(folder, parameters, volts=0.5):
    record, *_ = synthetic.record(32, volts)
    synthetic.write(folder / "record.dat", record)
    (folder / "run.sp").write_text(f"title\n.param cycles=32 {parameters}\n")


def printed_convert(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))


# the same record read with C_REF = 1.15 C stands for 1.15 times the input
@pytest.mark.parametrize("ratio, vimage, volts", [(1, 0.8, 0.5), (1.15, 0.725, 0.575)])
def test_post_prints_the_convert_error(tmp_path, capsys, ratio, vimage, volts):
    convert_folder(tmp_path, f"vreset=1.3 vimage={vimage} vref1=1.5 vref2=0.3 reference_ratio={ratio}")
    post.main(["convert", str(tmp_path)])
    printed = printed_convert(capsys)
    assert float(printed["error_mv"]) == pytest.approx(0.0, abs=1e-3)
    assert float(printed["estimate_v"]) == pytest.approx(volts, abs=1e-6)


def test_post_without_deck_parameters_fails(tmp_path):
    convert_folder(tmp_path, "vref1=1.5 vref2=0.3 reference_ratio=1")
    with pytest.raises(SystemExit, match="vreset"):
        post.main(["convert", str(tmp_path)])


def test_post_without_the_reference_ratio_fails(tmp_path):
    convert_folder(tmp_path, "vreset=1.3 vimage=0.8 vref1=1.5 vref2=0.3")
    with pytest.raises(SystemExit, match="reference_ratio"):
        post.main(["convert", str(tmp_path)])



def test_post_mismatch_gives_offset_and_gain(tmp_path, capsys):
    zero, *_ = synthetic.record(32, 0.0, start_s=1e-6)
    full, *_ = synthetic.record(32, 0.8, start_s=20e-6)
    synthetic.write(tmp_path / "record.dat", zero, full)
    (tmp_path / "run.sp").write_text("title\n.param cycles=32 vzero=0.8 vhigh=1.3 vlow=0.5 vref1=1.5 vref2=0.3 reference_ratio=1\n")
    post.main(["mismatch", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["offset_mv"]) == pytest.approx(0.0, abs=1e-3)
    assert float(printed["gain"]) == pytest.approx(1.0, abs=1e-6)


# DRIFT AND HEADROOM

def mismatch_folder(folder, zero_options=None, full_volts=0.8):
    zero, *_ = synthetic.record(32, 0.0, start_s=1e-6, **(zero_options or {}))
    full, *_ = synthetic.record(32, full_volts, start_s=20e-6)
    synthetic.write(folder / "record.dat", zero, full)
    (folder / "run.sp").write_text("title\n.param cycles=32 vzero=0.8 vhigh=1.3 vlow=0.5 vref1=1.5 vref2=0.3 reference_ratio=1\n")


def printed_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))}


@pytest.mark.parametrize("drift", [0.004, -0.0063])
def test_drift_is_the_mean_step_in_volts_of_input(drift):
    reads, *_ = convert(32, 0.0, drift=drift)
    expected = drift / 0.057 * SPAN
    assert est.drift(reads, SPAN) == pytest.approx((expected, expected), rel=1e-9)
    assert est.drift(reads, 2 * SPAN)[0] == pytest.approx(2 * expected, rel=1e-9)


@pytest.mark.parametrize("values, worst", [((0.1, -0.3), -0.3), ((-0.3, 0.1), -0.3),
                                           ((0.25, -0.05), 0.25), ((-0.05, 0.25), 0.25)])
def test_largest_keeps_the_sign_in_either_order(values, worst):
    assert est.largest(values) == worst


def test_largest_of_nothing_or_nan_fails():
    with pytest.raises(est.RecordError):
        est.largest([])
    with pytest.raises(est.RecordError):
        est.largest([0.1, float("nan")])


@pytest.mark.parametrize("drifts", [(0.002, -0.005), (-0.005, 0.002)])
def test_post_prints_the_larger_half_drift_against_the_headroom(tmp_path, capsys, drifts):
    mismatch_folder(tmp_path, {"drift": drifts})
    post.main(["mismatch", str(tmp_path)])
    printed = printed_figures(capsys)
    # unequal halves leave an offset in the zero-input conversion, which moves the measured gain and range
    feedback_range = printed["range_v"]
    assert printed["drift_first_v"] == pytest.approx(drifts[0] / 0.057 * feedback_range, rel=1e-4)
    assert printed["drift_second_v"] == pytest.approx(drifts[1] / 0.057 * feedback_range, rel=1e-4)
    assert printed["drift_v"] == pytest.approx(-0.005 / 0.057 * feedback_range, rel=1e-4)
    assert printed["headroom_v"] == pytest.approx(feedback_range - 1.0, abs=1e-5)
    assert printed["drift_h"] == pytest.approx(printed["drift_v"] / printed["headroom_v"], rel=1e-4)


def test_equal_half_drifts_leave_the_range_at_the_span(tmp_path, capsys):
    mismatch_folder(tmp_path, {"drift": -0.005})
    post.main(["mismatch", str(tmp_path)])
    printed = printed_figures(capsys)
    assert printed["range_v"] == pytest.approx(SPAN, rel=1e-5)
    assert printed["headroom_v"] == pytest.approx(SPAN - 1.0, rel=1e-4)
    assert printed["drift_h"] == pytest.approx(-0.005 / 0.057 * SPAN / (SPAN - 1.0), rel=1e-3)


def test_feedback_range_follows_the_measured_gain(tmp_path, capsys):
    # a column that reads 0.8 of every input has a feedback range of 1.5 V for the 1.2 V span
    mismatch_folder(tmp_path, {"drift": 0.004}, full_volts=0.8 * 0.8)
    post.main(["mismatch", str(tmp_path)])
    printed = printed_figures(capsys)
    assert printed["gain"] == pytest.approx(0.8, rel=1e-5)
    assert printed["range_v"] == pytest.approx(1.5, rel=1e-5)
    assert printed["drift_v"] == pytest.approx(0.004 / 0.057 * 1.5, rel=1e-4)
    assert printed["drift_h"] == pytest.approx(0.004 / 0.057 * 1.5 / 0.5, rel=1e-3)


def test_no_room_above_the_input_range_fails(tmp_path):
    mismatch_folder(tmp_path, full_volts=0.8 * 1.25)
    with pytest.raises(SystemExit, match="no room"):
        post.main(["mismatch", str(tmp_path)])


def test_zero_input_half_without_minority_has_no_drift():
    reads, *_ = convert(32, 0.0, drift=0.09, start=0.2)
    with pytest.raises(est.RecordError, match="no minority"):
        est.drift(reads, SPAN)


# MIRROR ORIENTATION

def oriented_reads(cycles, volts, **options):
    record, bucket, decisions, exchanged = synthetic.record(cycles, volts, oriented=True, **options)
    (edges,) = est.conversions(record, cycles)
    return record, est.reads(record, edges)


@pytest.mark.parametrize("volts", [0.5, 0.137, -0.42, 0.0])
def test_orientation_term_is_fitted_out(volts):
    _, reads = oriented_reads(32, volts, orientation_step=0.009)
    assert list(reads.orientation) == list(synthetic.thue_morse(32))
    result = est.estimate(reads)
    assert result.step_first == pytest.approx(0.057, rel=1e-9)
    assert est.input_referred(result.value, 32, SPAN) == pytest.approx(volts, abs=1e-6)


def test_orientation_term_biases_a_fit_without_it():
    _, reads = oriented_reads(32, 0.137, orientation_step=0.009)
    blind = dataclasses.replace(reads, orientation=None)
    errors = [abs(step - 0.057) for step in est.step_sizes(blind)]
    assert max(errors) > 0.002


def test_drift_with_the_orientation_term():
    _, reads = oriented_reads(32, 0.0, orientation_step=0.009, drift=-0.003)
    assert est.drift(reads, SPAN) == pytest.approx((-0.003 / 0.057 * SPAN,) * 2, rel=1e-9)


def test_unbalanced_orientation_fails():
    _, reads = oriented_reads(32, 0.3, orientation_step=0.009)
    flipped = reads.orientation.copy()
    flipped[3] = -flipped[3]
    with pytest.raises(est.RecordError, match="orientation sum"):
        est.estimate(dataclasses.replace(reads, orientation=flipped))


def test_orientation_that_follows_the_decisions_fails():
    _, reads = oriented_reads(32, 0.0, orientation_step=0.009)
    steps, decisions, _ = est.half_steps(reads)[0]
    with pytest.raises(est.RecordError, match="can't be fitted"):
        est.fit_step(steps, decisions, 2 * decisions - 1)


def test_orient_that_never_moves_fails():
    record, _ = oriented_reads(32, 0.3)
    stuck = dataclasses.replace(record, orient=numpy.full_like(record.orient, 3.3))
    (edges,) = est.conversions(stuck, 32)
    with pytest.raises(est.RecordError, match="never moves"):
        est.reads(stuck, edges)


def test_oriented_record_round_trip_in_both_forms(tmp_path):
    record, reads = oriented_reads(32, 0.2, orientation_step=0.009)
    synthetic.write(tmp_path / "single.dat", record)
    again = est.read_record(tmp_path / "single.dat")
    assert numpy.allclose(again.orient, record.orient)
    signals = [record.phase1, record.steer, record.x, record.r, record.orient]
    numpy.savetxt(tmp_path / "pairs.dat", numpy.column_stack([column for signal in signals for column in (record.time, signal)]))
    paired = est.read_record(tmp_path / "pairs.dat")
    assert numpy.allclose(paired.orient, record.orient) and numpy.allclose(paired.x, record.x)
    numpy.savetxt(tmp_path / "seven.dat", numpy.column_stack([record.time] + signals + [record.x]))
    with pytest.raises(est.RecordError, match="7 columns"):
        est.read_record(tmp_path / "seven.dat")
