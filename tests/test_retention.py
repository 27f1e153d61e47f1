import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import retention  # noqa: E402
import trip  # noqa: E402

# margins 90, 90, 90, 70, 30 mV at 1, 3.16, 10, 31.6 and 100 us cross 80 mV halfway in log time
HALFWAY_US = 10 * 10 ** 0.25
QUARTER_US = 10 ** 1.5 * 10 ** 0.125


def run(*arguments):
    command = [sys.executable, str(ROOT / "scripts" / "retention.py"), *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True)


def retention_us(stdout):
    lines = [line for line in stdout.splitlines() if line.startswith("retention_us = ")]
    assert len(lines) == 1
    return float(lines[0].split(" = ")[1])


# interpolation

def test_crossing_is_linear_in_log_time():
    probes = [(1e-6, 0.150, None), (1e-5, 0.100, None), (1e-4, 0.060, None)]
    time, note = retention.crossing(probes, 0.080)
    assert time == pytest.approx(10 ** -4.5, rel=1e-9)
    assert note is None


def test_crossing_on_a_probe():
    probes = [(1e-6, 0.150, None), (1e-5, 0.080, None), (1e-4, 0.060, None)]
    assert retention.crossing(probes, 0.080) == (1e-5, None)


@pytest.mark.parametrize("name", ["retention_one_decays.txt", "retention_zero_decays.txt"])
def test_worst_stored_value_sets_retention(name):
    result = run(CASES / name)
    assert result.returncode == 0, result.stderr
    assert retention_us(result.stdout) == pytest.approx(HALFWAY_US, abs=0.01)
    assert "note" not in result.stdout


@pytest.mark.parametrize("name", ["retention_one_decays.txt", "retention_zero_decays.txt"])
def test_row_order_does_not_matter(name):
    columns = trip.read_table(CASES / name, ["time", "stored", "vref", "q"])
    columns = {column: values[::-1] for column, values in columns.items()}
    probes = retention.probe_margins(columns, trip.decide(columns["q"]), 0.30)
    assert [round(margin * 1e3, 3) for _, margin, _ in probes] == [90, 90, 90, 70, 30]
    assert retention.crossing(probes, 0.080)[0] * 1e6 == pytest.approx(HALFWAY_US, abs=1e-6)


def test_limit_option():
    result = run(CASES / "retention_one_decays.txt", "--limit", 60)
    assert retention_us(result.stdout) == pytest.approx(QUARTER_US, abs=0.01)


# bounds

def test_below_limit_at_first_probe():
    result = run(CASES / "retention_early.txt")
    assert result.returncode == 0, result.stderr
    assert retention_us(result.stdout) == 0
    assert "below the limit at the first probe" in result.stdout


def test_never_reaches_limit_is_lower_bound():
    result = run(CASES / "retention_holds.txt")
    assert result.returncode == 0, result.stderr
    assert retention_us(result.stdout) == pytest.approx(100.0, abs=0.01)
    assert "retention_us is a lower bound" in result.stdout


def test_unresolved_margin_below_limit_fails():
    probes = [(1e-6, 0.150, None), (1e-5, 0.060, "lower")]
    with pytest.raises(trip.TableError, match="widen"):
        retention.crossing(probes, 0.080)


# bad input

@pytest.mark.parametrize("name, message", [
    ("missing.txt", "cannot read"),
    ("empty.txt", "is empty"),
    ("trip_worst_zero.txt", "no column time"),
    ("retention_garbled.txt", "line 5: time '1e-O5' is not a number"),
    ("retention_gap.txt", "probe at 10 us reads stored [1]"),
])
def test_bad_input_fails(name, message):
    result = run(CASES / name)
    assert result.returncode != 0
    assert message in result.stderr
    assert "retention_us" not in result.stdout


def test_probe_at_write_time_fails():
    columns = {"time": [0.0, 0.0, 1e-6, 1e-6], "stored": [1, 1, 1, 1],
               "vref": [0.30, 0.20, 0.30, 0.20], "q": [1, 0, 1, 0]}
    with pytest.raises(trip.TableError, match="after the write"):
        retention.probe_margins(columns, trip.decide(columns["q"]), 0.30)

