import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import trip  # noqa: E402
from printed import figures  # noqa: E402


def run(*arguments):
    command = [sys.executable, str(ROOT / "scripts" / "trip.py"), *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True)


def sweep(stored, flip, levels):
    bits = [stored if (level > flip if stored == 1 else level < flip) else 1 - stored
            for level in levels]
    return levels, bits


# known flips

def test_stored_one_flip_below_nominal():
    vref, bits = sweep(1, 0.21, [0.24, 0.30, 0.20, 0.26, 0.16, 0.22, 0.28, 0.18, 0.32])
    value, width = trip.margin(vref, bits, 1, 0.30)
    assert value == pytest.approx(0.090, abs=1e-6)
    assert width == pytest.approx(0.020, abs=1e-6)


def test_stored_zero_flip_above_nominal():
    vref, bits = sweep(0, 0.39, [0.40, 0.30, 0.36, 0.42, 0.28, 0.32, 0.38, 0.34])
    value, width = trip.margin(vref, bits, 0, 0.30)
    assert value == pytest.approx(0.090, abs=1e-6)
    assert width == pytest.approx(0.020, abs=1e-6)


def test_nearest_failure_wins():
    levels = [0.30, 0.28, 0.26, 0.24, 0.22, 0.20]
    bits = [1, 1, 0, 1, 1, 0]
    value, _ = trip.margin(levels, bits, 1, 0.30)
    assert value == pytest.approx(0.030, abs=1e-6)


def test_wrong_nominal_read_is_negative():
    vref, bits = sweep(1, 0.33, [0.30, 0.32, 0.34, 0.36, 0.28])
    assert trip.margin(vref, bits, 1, 0.30)[0] == pytest.approx(-0.030, abs=1e-6)
    vref, bits = sweep(0, 0.25, [0.30, 0.28, 0.26, 0.24, 0.32])
    assert trip.margin(vref, bits, 0, 0.30)[0] == pytest.approx(-0.050, abs=1e-6)


def test_never_correct_fails():
    with pytest.raises(trip.TableError, match="no read was correct"):
        trip.margin([0.30, 0.34, 0.38], [0, 0, 0], 1, 0.30)


def test_search_order_and_uneven_steps():
    # reads as the bench makes them: nominal first, then a hunt and a halving
    result = run(CASES / "trip_search.txt")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"margin0_mv": pytest.approx(269.7, abs=0.05),
                                      "margin1_mv": pytest.approx(330.8, abs=0.05),
                                      "margin_mv": pytest.approx(269.7, abs=0.05)}


def test_wide_bracket_fails():
    result = run(CASES / "trip_search.txt", "--widest", 10)
    assert result.returncode != 0
    assert "bracketed by 16.0 mV, wider than 10 mV" in result.stderr
    assert result.stdout == ""


# worst of both stored values

@pytest.mark.parametrize("name, margin0, margin1", [
    ("trip_worst_zero.txt", 70.0, 90.0),
    ("trip_worst_one.txt", 110.0, 50.0),
])
def test_worst_from_command_line(name, margin0, margin1):
    result = run(CASES / name)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["margin0_mv"] == pytest.approx(margin0, abs=0.05)
    assert values["margin1_mv"] == pytest.approx(margin1, abs=0.05)
    assert values["margin_mv"] == pytest.approx(min(margin0, margin1), abs=0.05)
    assert "note" not in result.stdout


@pytest.mark.parametrize("name, margin0, margin1", [
    ("trip_worst_zero.txt", 0.070, 0.090),
    ("trip_worst_one.txt", 0.110, 0.050),
])
def test_worst_with_rows_reversed(name, margin0, margin1):
    columns = trip.read_table(CASES / name, ["stored", "vref", "q"])
    columns = {column: values[::-1] for column, values in columns.items()}
    assert columns["stored"][0] != trip.read_table(CASES / name, ["stored"])["stored"][0]
    found = trip.margins(columns, trip.decide(columns["q"]), 0.30)
    assert found[0][0] == pytest.approx(margin0, abs=1e-6)
    assert found[1][0] == pytest.approx(margin1, abs=1e-6)
    assert trip.worst(found)[0] == pytest.approx(min(margin0, margin1), abs=1e-6)


def test_worst_in_both_orders():
    assert trip.worst({0: (0.07, 0.01), 1: (0.05, 0.02)})[0] == 0.05
    assert trip.worst({1: (0.05, 0.02), 0: (0.07, 0.01)})[0] == 0.05
    assert trip.worst({0: (0.05, 0.01), 1: (0.07, 0.02)})[0] == 0.05


def test_negative_margins_and_vdd():
    for extra in ([], ["--vdd", 1.08]):
        values = figures(run(CASES / "trip_negative.txt", *extra).stdout)
        assert values == {"margin0_mv": pytest.approx(-50.0, abs=0.05),
                          "margin1_mv": pytest.approx(-30.0, abs=0.05),
                          "margin_mv": pytest.approx(-50.0, abs=0.05)}


def test_nominal_option_moves_both_sides():
    values = figures(run(CASES / "trip_worst_zero.txt", "--nominal", 0.28).stdout)
    assert values["margin0_mv"] == pytest.approx(90.0, abs=0.05)
    assert values["margin1_mv"] == pytest.approx(70.0, abs=0.05)


def test_single_stored_value():
    result = run(CASES / "trip_ones.txt")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"margin1_mv": pytest.approx(50.0, abs=0.05),
                                      "margin_mv": pytest.approx(50.0, abs=0.05)}


# no crossing and bad input

def test_no_failing_step_fails():
    result = run(CASES / "trip_no_fail.txt")
    assert result.returncode != 0
    assert "stored 1: no read failed, the trip point is past vref 0.14 V" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "cannot read"),
    ("empty.txt", "is empty"),
    ("trip_no_vref.txt", "no column vref"),
    ("trip_garbled.txt", "line 7: vref '0.2b' is not a number"),
])
def test_bad_input_fails(name, message):
    result = run(CASES / name)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_all_low_reads_need_vdd():
    with pytest.raises(trip.TableError, match="--vdd"):
        trip.decide([0.001, 0.002, 0.0])
    assert trip.decide([0.001, 0.002, 0.0], vdd=1.2) == [0, 0, 0]


def test_missing_nominal_step_fails():
    with pytest.raises(trip.TableError, match="nominal"):
        trip.margin([0.28, 0.26, 0.24], [1, 1, 0], 1, 0.30)


def test_conflicting_repeats_fail():
    with pytest.raises(trip.TableError, match="disagree"):
        trip.margin([0.30, 0.28, 0.28], [1, 1, 0], 1, 0.30)
