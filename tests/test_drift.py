import math

import pytest

from olesum import drift
from olesum.estimate import RecordError


def write_samples(folder, corner, drifts, headroom=0.2):
    for sample, value in enumerate(drifts, start=1):
        run = folder / f"{corner}_sample_{sample}"
        run.mkdir()
        (run / "post.log").write_text(f"offset_mv = 0.1\ndrift_v = {value}\nheadroom_v = {headroom}\n")


def test_summary_of_known_drifts(tmp_path):
    write_samples(tmp_path, "fast", [0.03, -0.04, 0.01])
    ((corner, rows),) = drift.samples(tmp_path).items()
    mean, rms, worst, sample, room = drift.summary(rows)
    assert corner == "fast"
    assert mean == pytest.approx(0.0, abs=1e-12)
    assert rms == pytest.approx(math.sqrt((0.03 ** 2 + 0.04 ** 2 + 0.01 ** 2) / 3), rel=1e-12)
    assert (worst, sample, room) == (-0.04, 2, 0.2)


@pytest.mark.parametrize("drifts, worst, sample", [([0.05, -0.02, 0.01], 0.05, 1), ([0.01, -0.02, 0.05], 0.05, 3),
                                                    ([-0.07, 0.06], -0.07, 1), ([0.06, -0.07], -0.07, 2)])
def test_largest_magnitude_in_either_order(tmp_path, drifts, worst, sample):
    write_samples(tmp_path, "typical", drifts)
    _, _, found, found_sample, _ = drift.summary(drift.samples(tmp_path)["typical"])
    assert (found, found_sample) == (worst, sample)


def test_mean_counts_in_the_rms(tmp_path):
    write_samples(tmp_path, "slow", [0.1, 0.1, 0.1, 0.1])
    mean, rms, *_ = drift.summary(drift.samples(tmp_path)["slow"])
    assert mean == pytest.approx(0.1) and rms == pytest.approx(0.1)


def test_corners_are_kept_apart(tmp_path):
    write_samples(tmp_path, "typical", [0.01, 0.02])
    write_samples(tmp_path, "fast", [0.3])
    grouped = drift.samples(tmp_path)
    assert sorted(grouped) == ["fast", "typical"] and len(grouped["typical"]) == 2


def write_log(folder, text):
    run = folder / "fast_sample_1"
    run.mkdir()
    (run / "post.log").write_text(text)


def test_missing_figure_fails(tmp_path):
    write_log(tmp_path, "drift_v = 0.01\n")
    with pytest.raises(RecordError, match="headroom_v"):
        drift.samples(tmp_path)


def test_garbled_figure_fails(tmp_path):
    write_log(tmp_path, "drift_v = 0.0x1\nheadroom_v = 0.2\n")
    with pytest.raises(RecordError, match="unreadable"):
        drift.samples(tmp_path)


def test_missing_log_or_folder_fails(tmp_path):
    (tmp_path / "fast_sample_1").mkdir()
    with pytest.raises(RecordError):
        drift.samples(tmp_path)
    with pytest.raises(RecordError):
        drift.samples(tmp_path / "absent")
    with pytest.raises(SystemExit):
        drift.main([str(tmp_path / "absent")])
