import pytest

from olesum import compare

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def lines_of(column, tight):
    return {line[0]: line for line in compare.compare(compare.read_values(CASES / column), compare.read_values(CASES / tight))}


# KNOWN ANSWERS

def test_differences_and_verdicts():
    lines = lines_of("values_column.csv", "values_tight.csv")
    assert lines["offset_sigma"][4] == pytest.approx(0.25)
    assert lines["offset_sigma"][6] is False
    assert lines["gain_sigma"][4] == pytest.approx(0.0003)
    assert lines["gain_sigma"][6] is True


def test_either_order_gives_the_same_verdict():
    forward = lines_of("values_column.csv", "values_tight.csv")
    backward = lines_of("values_tight.csv", "values_column.csv")
    for row in forward:
        assert backward[row][4] == pytest.approx(-forward[row][4])
        assert backward[row][6] == forward[row][6]


def test_main_fails_when_a_row_differs(capsys):
    assert compare.main([str(CASES / "values_column.csv"), str(CASES / "values_tight.csv")]) == 1
    assert "DIFFERS" in capsys.readouterr().out
    assert compare.main([str(CASES / "values_column.csv"), str(CASES / "values_column.csv")]) == 0


# MISSING OR GARBLED INPUT

def test_missing_file_fails():
    with pytest.raises(compare.ValuesError):
        compare.read_values(CASES / "no_such_values.csv")


def test_garbled_value_fails():
    with pytest.raises(compare.ValuesError):
        compare.read_values(CASES / "values_garbled.csv")


def test_row_in_one_run_only_fails():
    with pytest.raises(compare.ValuesError):
        lines_of("values_column.csv", "values_no_gain.csv")
