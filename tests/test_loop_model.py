import importlib.util
from pathlib import Path

import numpy
import pytest

SCRIPT = Path(__file__).parent.parent / "scripts" / "loop_model.py"
SPEC = importlib.util.spec_from_file_location("loop_model", SCRIPT)
model = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model)


def offset_mv(mirror_error, scheme, cycles=32, kind="project"):
    column = model.single(mirror_error)
    design = model.Design(scheme=scheme)
    base, fallback = model.zero_input(column, design, cycles)
    return model.volts(model.estimates(column, design, base, kind, fallback), cycles, design)[0] * 1e3


# KNOWN ANSWERS

@pytest.mark.parametrize("scheme", ["none", "plain", "pairs", "classes"])
@pytest.mark.parametrize("cycles", [32, 1024])
@pytest.mark.parametrize("image", [1.3, 1.05, 0.55, 0.3])
def test_ideal_column_gives_the_count(scheme, cycles, image):
    column = model.single()
    design = model.Design(scheme=scheme)
    _, fallback = model.zero_input(column, design, cycles)
    conversion = model.convert(column, design, cycles, 1.3, image)
    value = model.estimates(column, design, conversion, "project", fallback)[0]
    assert value == pytest.approx(cycles * (1.3 - image) / (model.VREF1_V - model.VREF2_V), abs=0.01)


def test_plain_exchange_locks_to_the_decisions():
    assert offset_mv(0.02, "none") == pytest.approx(0.0, abs=0.01)
    assert offset_mv(0.02, "plain", kind="true") == pytest.approx(-12.0, abs=0.5)
    assert -12.5 < offset_mv(0.02, "plain") < -9.5


def test_lock_scales_with_k_and_forms_for_one_sign():
    assert offset_mv(0.01, "plain", kind="true") == pytest.approx(-6.0, abs=0.3)
    assert offset_mv(0.04, "plain", kind="true") == pytest.approx(-24.0, abs=1.0)
    # with k below 1 in the reset cycle's orientation the loop settles on 0110, which is balanced
    assert offset_mv(-0.02, "plain", kind="true") == pytest.approx(0.0, abs=0.05)


def test_pairs_balance_each_half():
    columns = model.draw(20, seed=3)
    conversion = model.convert(columns, model.Design(scheme="pairs"), 64, 1.0, 0.7)
    orientation = conversion.orientation[:, 1:]
    assert numpy.all(orientation[:, :32].sum(axis=1) == 0)
    assert numpy.all(orientation[:, 32:].sum(axis=1) == 0)


def test_extended_estimate_removes_the_imbalance():
    column = model.single(0.03)
    design = model.Design(scheme="classes", switch_fraction=0.0)
    _, fallback = model.zero_input(column, design, 32)
    conversion = model.convert(column, design, 32, 0.8 + 0.0015, 0.8 - 0.0015)
    value = model.estimates(column, design, conversion, "extended", fallback)[0]
    assert model.volts(value, 32, design) == pytest.approx(0.003, abs=1e-6)


def test_unknown_scheme_fails():
    with pytest.raises(KeyError):
        model.convert(model.single(), model.Design(scheme="chopped"), 32, 0.8, 0.8)
