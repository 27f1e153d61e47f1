import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import retention  # noqa: E402
import trip  # noqa: E402


def run(*arguments):
    command = [sys.executable, str(ROOT / "scripts" / "retention.py"), *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True)


def retention_us(stdout):
    lines = [line for line in stdout.splitlines() if line.startswith("retention_us = ")]
    assert len(lines) == 1
    return float(lines[0].split(" = ")[1])


def table(name, reverse=False):
    columns = trip.read_table(CASES / name, ["age", "stored", "vref", "q"])
    if reverse:
        columns = {column: values[::-1] for column, values in columns.items()}
    return columns, trip.decide(columns["q"])


# known answers: correct at 100 us and wrong at 121 us give 110 us

def test_geometric_middle_of_the_bracket():
    result = run(CASES / "retention_one_fails.txt")
    assert result.returncode == 0, result.stderr
    assert retention_us(result.stdout) == pytest.approx(110.0, abs=0.01)
    assert "note" not in result.stdout


def test_bracket_of_one_stored_value():
    ages = [40e-6, 160e-6, 100e-6, 121e-6]
    assert retention.crossing(ages, [1, 0, 1, 0], 1, 0.22, 0.22) == (100e-6, 121e-6)
    assert retention.crossing(ages, [1, 1, 1, 1], 1, 0.22, 0.22) is None


@pytest.mark.parametrize("reverse", [False, True])
def test_earlier_failure_wins_in_both_orders(reverse):
    # the 0 fails between 81 and 100 us, the 1 between 100 and 121 us
    columns, bits = table("retention_zero_fails.txt", reverse)
    value, ratio, note = retention.retention(columns, bits, 0.30, 0.080)
    assert value == pytest.approx(90e-6, rel=1e-9)
    assert ratio == pytest.approx(100 / 81, rel=1e-9)
    assert note is None
    columns, bits = table("retention_one_fails.txt", reverse)
    assert retention.retention(columns, bits, 0.30, 0.080)[0] == pytest.approx(110e-6, rel=1e-9)


def test_limit_option_moves_the_expected_levels():
    result = run(CASES / "retention_one_fails.txt", "--limit", 60)
    assert result.returncode != 0
    assert "the limit is at 0.36 V" in result.stderr


def test_failure_at_the_first_read():
    result = run(CASES / "retention_early.txt", "--vdd", 1.2)
    assert result.returncode == 0, result.stderr
    assert retention_us(result.stdout) == 0
    assert "note: stored 1 is below the limit at the first read (40 us)" in result.stdout


# no crossing and bad input

@pytest.mark.parametrize("name, message", [
    ("missing.txt", "cannot read"),
    ("empty.txt", "is empty"),
    ("trip_worst_zero.txt", "no column age"),
    ("retention_garbled.txt", "line 4: age '1e-O4' is not a number"),
    ("retention_holds.txt", "no read failed by 700 us"),
    ("retention_wide.txt", "bracketed by a ratio of 4, wider than 1.25"),
    ("retention_nonmonotone.txt", "stored 1: correct at 200 us after failing at 100 us"),
    ("retention_wrong_level.txt", "stored 1: read at vref 0.3 V, the limit is at 0.22 V"),
    ("retention_short_zero.txt", "stored 0: last read at 50 us, before the retention of 110 us"),
])
def test_bad_input_fails(name, message):
    result = run(CASES / name)
    assert result.returncode != 0
    assert message in result.stderr
    assert "retention_us" not in result.stdout


def test_age_at_the_write_fails():
    with pytest.raises(trip.TableError, match="after the write"):
        retention.crossing([0.0, 1e-4], [1, 0], 1, 0.22, 0.22)
