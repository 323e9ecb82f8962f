import pytest

from olesum import estimate as est
from olesum import post
from scripts import product

import synthetic

CASES = __import__("pathlib").Path(__file__).parent / "cases"
DECK = ".param cycles={cycles} vreset=1.3 vimage=0.3 vref1=1.5 vref2=0.3 reference_ratio=1\n"


def run_folder(folder, cycles=32, deck_cycles=None, **options):
    (folder / "run.sp").write_text("olesum product\n" + DECK.format(cycles=deck_cycles or cycles))
    record, *_ = synthetic.record(cycles, 1.0, **options)
    synthetic.write(folder / "record.dat", record)
    return folder


def printed(capsys, folder):
    post.product(folder)
    text = capsys.readouterr().out
    figures = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures, text


# KNOWN ANSWERS

def test_tracking_conversion(tmp_path, capsys):
    figures, _ = printed(capsys, run_folder(tmp_path))
    assert figures["error_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["tracks"] == 1
    # signal -57 mV / 1.2 x 1.0 plus 4 mV of drift in the first half, so the bar is 57 + 43.5 + 10 mV
    assert figures["mean_first_mv"] == pytest.approx(-43.5)
    assert figures["bar_first_mv"] == pytest.approx(110.5)
    assert figures["bar_second_mv"] == pytest.approx(118.5)
    assert figures["bucket_max_mv"] <= figures["bar_first_mv"]
    assert figures["ones_first"] + figures["zeros_first"] == 16
    assert figures["ones_second"] + figures["zeros_second"] == 16


def test_the_bar_takes_each_half_own_fit(tmp_path, capsys):
    figures, _ = printed(capsys, run_folder(tmp_path, drift=(0.004, -0.012)))
    assert figures["bar_first_mv"] == pytest.approx(110.5)
    assert figures["bar_second_mv"] == pytest.approx(57 + 35.5 + 10)
    assert figures["tracks"] == 1


# OVERLOAD

def test_overloaded_half_with_a_minority_decision_is_caught_by_its_bar(tmp_path, capsys):
    figures, _ = printed(capsys, run_folder(tmp_path, drift=(-0.03, 0.004), start=0.05))
    assert figures["zeros_first"] == 1
    assert figures["bucket_max_first_mv"] > figures["bar_first_mv"]
    assert figures["tracks_first"] == 0
    assert figures["tracks"] == 0


def test_half_without_a_minority_decision_does_not_track(tmp_path, capsys):
    figures, text = printed(capsys, run_folder(tmp_path, drift=(-0.03, -0.04), start=-0.01))
    assert figures["ones_first"] == 16 and figures["zeros_first"] == 0
    assert "bar_first_mv" not in figures
    assert "half 1 takes one decision on every fitted cycle" in text
    assert "bar_second_mv" in figures and figures["tracks"] == 0
    assert figures["step_first_mv"] == pytest.approx(57)
    assert "error_mv" in figures


def test_both_halves_without_a_minority_decision_fail_after_the_tracking_figures(tmp_path, capsys):
    folder = run_folder(tmp_path, drift=(-0.03, 0.004), start=-0.01)
    with pytest.raises(SystemExit, match="neither half"):
        post.main(["product", str(folder)])
    assert "tracks = 0" in capsys.readouterr().out


# MISSING OR GARBLED RUNS

def test_missing_record_fails(tmp_path):
    (tmp_path / "run.sp").write_text("olesum product\n" + DECK.format(cycles=32))
    with pytest.raises(SystemExit, match="error:"):
        post.main(["product", str(tmp_path)])


def test_garbled_record_fails(tmp_path):
    (tmp_path / "run.sp").write_text("olesum product\n" + DECK.format(cycles=32))
    (tmp_path / "record.dat").write_text((CASES / "text_in_record.dat").read_text())
    with pytest.raises(SystemExit, match="error:"):
        post.main(["product", str(tmp_path)])


def test_record_of_another_length_fails(tmp_path):
    run_folder(tmp_path, cycles=32, deck_cycles=1024)
    with pytest.raises(SystemExit, match="expected conversions of 1024 cycles"):
        post.main(["product", str(tmp_path)])


# SAMPLE DECK AND VERDICT

MISMATCH_DECK = """* run at ff
.option seed=7 method=gear
.param cycles=32 vzero=0.8 vhigh=1.3 vlow=0.5 vref1=1.5 vref2=0.3 reference_ratio=1
.param t_soc1=2.03u t_levels=15.6u t_soc2=16.03u t_stop=29.5u t_grid=2.03u
Vn3 n3 0 0
Vn2 n2 0 {vdd_logic}
Vn1 n1 0 0
Vn0 n0 0 {vdd_logic}
Vpix_reset pix_reset 0 pwl(0 {vzero} {t_levels} {vzero} {t_levels+10n} {vhigh})
Vpix_image pix_image 0 pwl(0 {vzero} {t_levels} {vzero} {t_levels+10n} {vlow})
Vpd pd 0 pwl(0 0 5n 0 6n {vdd_logic} 100n {vdd_logic} 101n 0)
Vsoc soc 0 pwl(0 0 {t_soc1} 0 {t_soc1+1n} {vdd_logic} {t_soc1+100n} {vdd_logic} {t_soc1+101n} 0
+ {t_soc2} 0 {t_soc2+1n} {vdd_logic} {t_soc2+100n} {vdd_logic} {t_soc2+101n} 0)
.tran 1n {t_stop} 0 20n
.param vdd=3.63
"""


def test_sample_deck_changes_only_the_conversion():
    text = product.sample_deck(MISMATCH_DECK, 1024)
    assert ".param cycles=1024 vreset=1.3 vimage=0.3" in text
    assert "vzero" not in text and "t_soc2" not in text
    for kept in (".option seed=7 method=gear", "Vpd pd 0 pwl(0 0 5n", ".tran 1n {t_stop} 0 20n", ".param vdd=3.63"):
        assert kept in text
    assert text.count("\nVsoc ") == 1 and "n_log2" in text


def test_sample_deck_without_its_sources_fails():
    with pytest.raises(product.ProductError, match="vpix_image"):
        product.sample_deck(MISMATCH_DECK.replace("Vpix_image", "Vother"), 1024)


def test_largest_drift_needs_every_sample(tmp_path):
    for sample, drift in ((1, 0.12), (2, -0.31), (3, 0.2)):
        (tmp_path / f"fast_sample_{sample}").mkdir()
        (tmp_path / f"fast_sample_{sample}" / "post.log").write_text(f"offset_mv = 0.1\ndrift_v = {drift}\nheadroom_v = 0.38\n")
    folder, drift = product.largest_drift(tmp_path)
    assert folder.name == "fast_sample_2" and drift == -0.31
    (tmp_path / "fast_sample_4").mkdir()
    with pytest.raises(product.ProductError, match="fast_sample_4"):
        product.largest_drift(tmp_path)


def test_verdict():
    good = {"tracks": 1, "error_mv": 4.0, "estimate_v": 1.004}
    assert product.judge(good, {"estimate_v": 1.002}, 10) == []
    assert product.judge(good, {"estimate_v": 0.999}, 10) == ["over 3 mV from its twin"]
    assert product.judge(dict(good, tracks=0), {"estimate_v": 1.004}, 15) == ["does not track"]
    assert product.judge(good, {"estimate_v": 1.004}, 3) == ["error over 3 mV"]
    assert product.judge(good, {}, 10) == ["128-cycle twin unreadable"]
    assert product.judge({}, {"estimate_v": 1.0}, 10)[0].startswith("1024-cycle run unreadable")


def test_convert_limits_follow_the_rows():
    assert product.convert_limit("typical") == 10.0
    assert product.convert_limit("fast") == 15.0


def test_the_bar_allows_the_orientation_term():
    record, *_ = synthetic.record(32, 0.5, oriented=True, orientation_step=0.009)
    (edges,) = est.conversions(record, 32)
    first, second = est.halves(est.reads(record, edges), 0.010)
    for half in (first, second):
        mean, size, term = half.fitted
        assert size == pytest.approx(0.057, rel=1e-9) and abs(term) == pytest.approx(0.009, rel=1e-9)
        assert half.bar == pytest.approx(size + abs(mean) + 2 * 0.009 + 0.010, rel=1e-9)
