import numpy
import pytest

from olesum import decisions
from olesum.estimate import RecordError

import synthetic


def write(path, *volts):
    records = [synthetic.record(32, value, start_s=1e-6 + index * 20e-6)[0] for index, value in enumerate(volts)]
    synthetic.write(path, *records)


def test_same_record_has_no_difference(tmp_path):
    write(tmp_path / "a.dat", 0.0, 0.8)
    found = decisions.decisions(tmp_path / "a.dat", 32)
    assert len(found) == 2 and decisions.differences(found, found) == []


@pytest.mark.parametrize("cycle", [1, 17, 32])
def test_one_flipped_decision_is_found_where_it_is(cycle):
    record, _, made, _ = synthetic.record(32, 0.3)
    first = [numpy.array(made)]
    flipped = numpy.array(made)
    flipped[cycle - 1] = 1 - flipped[cycle - 1]
    assert decisions.differences(first, [flipped]) == [(1, cycle)]
    assert decisions.differences([flipped], first) == [(1, cycle)]


def test_other_inputs_differ(tmp_path):
    write(tmp_path / "a.dat", 0.0)
    write(tmp_path / "b.dat", 0.2)
    assert decisions.differences(decisions.decisions(tmp_path / "a.dat", 32),
                                 decisions.decisions(tmp_path / "b.dat", 32))


def test_unequal_records_fail(tmp_path):
    write(tmp_path / "a.dat", 0.0, 0.8)
    write(tmp_path / "b.dat", 0.0)
    with pytest.raises(RecordError, match="conversions"):
        decisions.differences(decisions.decisions(tmp_path / "a.dat", 32), decisions.decisions(tmp_path / "b.dat", 32))
    with pytest.raises(SystemExit):
        decisions.main([str(tmp_path / "a.dat"), str(tmp_path / "absent.dat"), "32"])
