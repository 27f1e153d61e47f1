import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import gaincell  # noqa: E402
import report  # noqa: E402
import spice  # noqa: E402


def flat_path(current, levels=(0.0, 1.5), temps=(27.0,)):
    return gaincell.LeakagePath("channel", levels, temps, [[current] * len(levels)] * len(temps))


def flat_cell(current=2e-15, capacitance=13e-15, written=1.1, trip=0.3, **extra):
    return gaincell.Cell(capacitance=lambda level: capacitance + 0 * np.asarray(level, float),
                         paths=[flat_path(current)], written=written,
                         trip={0.080: trip, 0.0: trip - 0.1}, **extra)


# known answers of the decay

def test_constant_leakage_droops_linearly():
    cell = flat_cell(current=2e-15, capacitance=13e-15)
    slope = 2e-15 / 13e-15
    for time in (0.5, 1.0, 2.0, 4.0):
        assert cell.level_after(time) == pytest.approx(1.1 - slope * time, abs=1e-5)
    assert cell.retention() == pytest.approx(0.8 / slope, rel=1e-9)


def test_doubled_capacitance_doubles_retention():
    single = flat_cell(capacitance=13e-15).retention()
    double = flat_cell(capacitance=26e-15).retention()
    assert double == pytest.approx(2 * single, rel=1e-9)


def test_doubled_leakage_halves_retention():
    assert flat_cell(current=4e-15).retention() == pytest.approx(flat_cell().retention() / 2, rel=1e-9)


def test_level_dependent_leakage_integrates_exactly():
    # I = g V gives an exponential decay, V1 exp(-t g / C)
    levels = np.linspace(0, 1.5, 1501)
    path = gaincell.LeakagePath("channel", levels, [27.0], [levels * 1e-15])
    cell = gaincell.Cell(capacitance=lambda level: 13e-15 + 0 * np.asarray(level, float),
                         paths=[path], written=1.1, trip={0.080: 0.3, 0.0: 0.2})
    assert cell.retention() == pytest.approx(13 * math.log(1.1 / 0.3), rel=1e-3)


def test_margin_kept_to_vss_gives_no_retention_limit():
    cell = flat_cell()
    cell.trip[0.080] = -math.inf
    assert cell.retention() == math.inf


def test_trip_above_written_level_is_refused():
    with pytest.raises(gaincell.ModelError, match="not below the written level"):
        flat_cell(written=0.3, trip=0.5)


# temperature

def test_arrhenius_between_simulated_temperatures():
    energy = 0.70
    high = gaincell.arrhenius(1e-15, 27.0, 85.0, energy)
    path = gaincell.LeakagePath("channel", [0.0, 1.5], [27.0, 85.0], [[1e-15, 1e-15], [high, high]])
    assert path.energy(1.0, 50.0) == pytest.approx(energy, rel=1e-9)
    assert path(1.0, 55.0) == pytest.approx(gaincell.arrhenius(1e-15, 27.0, 55.0, energy), rel=1e-9)
    # beyond the simulated range the nearest pair's energy carries on
    assert path(1.0, 0.0) == pytest.approx(gaincell.arrhenius(1e-15, 27.0, 0.0, energy), rel=1e-9)
    # 0.7 eV from 300.15 to 358.15 K is a factor of 80.06
    assert high / 1e-15 == pytest.approx(80.06, rel=1e-3)


def test_path_at_the_resolution_is_absent():
    path = gaincell.LeakagePath("read_gate", [0.0, 1.5], [27.0], [[1e-19, -2e-19]], floor=1e-17)
    assert path.absent
    assert np.all(path(np.array([0.5, 1.0]), 27.0) == 0)


# spread and read errors

def test_error_probability_of_a_lognormal_leakage():
    sigma = 0.3
    cell = flat_cell(leakage_sigma=lambda level: sigma + 0 * np.asarray(level, float))
    nominal = cell.retention(0.0)
    for interval in (nominal / 3, nominal, nominal * 2):
        expected = stats.norm.sf(math.log(nominal / interval) / sigma)
        assert cell.error_probability(interval) == pytest.approx(expected, rel=1e-4)


def test_error_probability_grows_with_the_interval():
    cell = flat_cell(leakage_sigma=lambda level: 0.3 + 0 * np.asarray(level, float), trip_sigma=0.02)
    nominal = cell.retention(0.0)
    values = [cell.error_probability(nominal * factor) for factor in (0.1, 0.5, 1, 2)]
    assert values == sorted(values)
    assert values[2] == pytest.approx(0.5, abs=0.05)


def test_array_probability():
    assert gaincell.array_probability(1e-6) == pytest.approx(256e-6, rel=1e-3)
    assert gaincell.array_probability(1.0) == 1.0
    assert gaincell.array_probability(0.0) == 0.0


def test_bits_are_lognormal_with_the_leakage_spread():
    cell = flat_cell(leakage_sigma=lambda level: 0.3 + 0 * np.asarray(level, float))
    median, sigma, p_value = gaincell.lognormal_check(cell.bits(400, seed=3))
    assert median == pytest.approx(cell.retention(), rel=0.06)
    assert sigma == pytest.approx(0.3, rel=0.12)
    assert p_value > 0.01


@pytest.mark.parametrize("values, index", [([3e-3, 1e-3, 2e-3], 1), ([1e-3, 2e-3, 3e-3], 0),
                                           ([2e-3, 3e-3, 1e-3], 2)])
def test_worst_bit_in_every_order(values, index):
    assert gaincell.worst(values) == (index, 1e-3)


def test_worst_of_nothing_or_nonsense_fails():
    with pytest.raises(gaincell.ModelError):
        gaincell.worst([])
    with pytest.raises(gaincell.ModelError):
        gaincell.worst([1e-3, float("nan")])
    with pytest.raises(gaincell.ModelError):
        gaincell.worst([1e-3, -1e-3])


# parameters from the decks' tables

@pytest.mark.parametrize("name", ["model_trip.txt", "model_trip_reversed.txt"])
def test_trip_levels_of_a_straight_bitline(name, tmp_path):
    (tmp_path / "trip.txt").write_text((CASES / name).read_text())
    trip, slope, zero = fit.trip_levels(tmp_path, 1.32, 0.0)
    # the bitline stands 0.16 - 0.6 SN above vref
    assert trip[0.080] == pytest.approx(0.16 / 0.6, abs=1e-6)
    assert trip[0.0] == pytest.approx(0.08 / 0.6, abs=1e-6)
    assert slope == pytest.approx(-0.6, rel=1e-6)
    assert zero == pytest.approx(0.16, abs=1e-9)


def test_flat_bitline_of_an_off_read_device_is_accepted(tmp_path):
    (tmp_path / "trip.txt").write_text((CASES / "model_trip_flat.txt").read_text())
    trip, _, _ = fit.trip_levels(tmp_path, 1.32, 0.0)
    assert 0.2 < trip[0.080] < 0.4


def test_rising_bitline_fails(tmp_path):
    text = (CASES / "model_trip_flat.txt").read_text().replace("-0.0100", "-0.0050")
    (tmp_path / "trip.txt").write_text(text)
    with pytest.raises(gaincell.ModelError, match="does not fall"):
        fit.trip_levels(tmp_path, 1.32, 0.0)


def test_offset_moves_the_trip_level(tmp_path):
    (tmp_path / "trip.txt").write_text((CASES / "model_trip.txt").read_text())
    trip, _, _ = fit.trip_levels(tmp_path, 1.32, 0.03)
    assert trip[0.080] == pytest.approx(0.13 / 0.6, abs=1e-6)


def test_decision_against_the_bitline_fails(tmp_path):
    (tmp_path / "trip.txt").write_text((CASES / "model_trip_wrong_decision.txt").read_text())
    with pytest.raises(gaincell.ModelError, match="SN 0.400 V decided 0"):
        fit.trip_levels(tmp_path, 1.32, 0.0)


def test_margin_lost_above_the_reads_fails(tmp_path):
    (tmp_path / "trip.txt").write_text((CASES / "model_trip_high.txt").read_text())
    with pytest.raises(gaincell.ModelError, match="below 80 mV already at the highest level read"):
        fit.trip_levels(tmp_path, 1.32, 0.0)


@pytest.mark.parametrize("name, message", [
    ("model_trip_garbled.txt", "could not convert"),
    ("model_trip_short.txt", "line 3: 3 fields"),
    ("empty.txt", "has no rows"),
    ("missing.txt", "cannot read"),
])
def test_bad_trip_table_fails(name, message, tmp_path):
    source = CASES / name
    if source.exists():
        (tmp_path / "trip.txt").write_text(source.read_text())
    with pytest.raises(spice.SimulationError, match=message):
        fit.trip_levels(tmp_path, 1.32, 0.0)


def test_leakage_spread_of_doubling_cells(tmp_path):
    (tmp_path / "hold_spread.txt").write_text((CASES / "model_spread.txt").read_text())
    levels, sigma, cells = fit.leakage_spread(tmp_path)
    assert list(levels) == [0.2, 0.6, 1.0]
    assert cells == 3
    assert sigma == pytest.approx([math.log(2)] * 3, rel=1e-9)


@pytest.mark.parametrize("name, message", [("model_spread_negative.txt", "not positive"),
                                           ("model_spread_short.txt", "line 3: 3 fields"),
                                           ("missing.txt", "cannot read")])
def test_bad_spread_table_fails(name, message, tmp_path):
    source = CASES / name
    if source.exists():
        (tmp_path / "hold_spread.txt").write_text(source.read_text())
    with pytest.raises(spice.SimulationError, match=message):
        fit.leakage_spread(tmp_path)


def test_leakage_paths_from_the_cell_deck():
    paths = {path.name: path for path in fit.leakage_paths(CASES / "model_cell", temps=(27, 55))}
    assert paths["channel"](1.0, 27.0) == pytest.approx(2e-15, rel=1e-9)
    assert paths["junction"](1.0, 55.0) == pytest.approx(4e-16, rel=1e-9)
    assert paths["channel"].energy(1.0, 40.0) == pytest.approx(
        gaincell.activation_energy(27.0, 55.0, 2e-15, 8e-15), rel=1e-9)
    assert paths["write_gate"].absent and paths["read_gate"].absent


def test_leakage_temperature_missing_fails():
    with pytest.raises(spice.SimulationError, match="cannot read .*leakage_85.txt"):
        fit.leakage_paths(CASES / "model_cell", temps=(27, 85))


def test_capacitance_table():
    levels, values = fit.capacitance(CASES / "model_cell")
    assert values == pytest.approx([13e-15] * 3)


# the bench's surroundings

def test_bench_outside_signoff_fails():
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "SIGNOFF_CORNER is not set" in result.stderr


def test_mismatch_header_names_every_section(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    folder = "/pdk/models"
    header.write_text("\n".join([
        f".lib {folder}/cornerMOSlv.lib mos_ff", f".lib {folder}/cornerMOShv.lib mos_ff",
        f".lib {folder}/cornerRES.lib res_bcs", f".lib {folder}/cornerCAP.lib cap_bcs",
        f".lib {folder}/cornerHBT.lib hbt_bcs", f".lib {folder}/cornerDIO.lib dio_ff",
        ".option seed=1 method=gear klu", ".temp 85", ".param vdd=1.32"]) + "\n")
    netlist.write_text(".subckt gc_cell WWL WBL RWL RBL VDD VSS\n.ends\n")
    corner = spice.Corner({"SIGNOFF_CORNER": "fast", "SIGNOFF_HEADER": str(header),
                           "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
                           "SIGNOFF_VDD": "1.32", "SIGNOFF_TEMP": "85"})
    text = corner.mismatch_header(7)
    assert text.count("_mismatch") == 5
    assert "dio_ff_mismatch" not in text
    assert ".option seed=7 method=gear klu" in text
    assert corner.cells == ["gc_cell"]
    header.write_text(".lib x/cornerMOSlv.lib mos_ff\n")
    with pytest.raises(spice.SimulationError, match="1 of the 5"):
        spice.Corner({**{key: value for key, value in corner.__dict__.items() if False},
                      "SIGNOFF_CORNER": "fast", "SIGNOFF_HEADER": str(header),
                      "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
                      "SIGNOFF_VDD": "1.32", "SIGNOFF_TEMP": "85"}).mismatch_header(1)


def test_deck_body_drops_cells_and_writes_in_files(tmp_path):
    deck = tmp_path / "deck.sp"
    (tmp_path / "rig.spice").write_text(".subckt rig a\n.ends rig\n.end\n")
    deck.write_text(f"title\n.include rig.spice\n.include {ROOT}/spice/gc_cell.spice\n"
                    ".include generated.spice\nv1 a 0 1\n.end\nafter\n")
    lines = spice.body(deck, ["gc_cell"], {"generated.spice": "r1 a 0 1k"})
    assert lines == [".subckt rig a", ".ends rig", "r1 a 0 1k", "v1 a 0 1"]
    deck.write_text("title\n.include nowhere.spice\n")
    with pytest.raises(spice.SimulationError, match="cannot read nowhere.spice"):
        spice.body(deck, [])


def test_deck_body_writes_in_nested_includes(tmp_path):
    deck = tmp_path / "deck.sp"
    (tmp_path / "outer.ctl").write_text("let a = 1\n.include inner.ctl\nlet c = 3\n")
    (tmp_path / "inner.ctl").write_text("let b = 2\n")
    deck.write_text("title\n.control\n.include outer.ctl\n.endc\n.end\n")
    assert spice.body(deck, []) == [".control", "let a = 1", "let b = 2", "let c = 3", ".endc"]
    (tmp_path / "inner.ctl").unlink()
    with pytest.raises(spice.SimulationError, match="cannot read inner.ctl"):
        spice.body(deck, [])


# tables for the datasheet

def test_transistor_samples_leave_the_nominal_run_out():
    values = report.transistor_samples(CASES / "model_values.csv")
    assert list(values) == pytest.approx([30e-3, 20e-3, 25e-3])


@pytest.mark.parametrize("name, error, message", [
    ("model_values_unit.csv", spice.SimulationError, "in ms, not us"),
    ("model_values_garbled.csv", spice.SimulationError, "'3O000' is not a number"),
    ("empty.txt", spice.SimulationError, "holds 0 sample retentions"),
])
def test_bad_transistor_samples_fail(name, error, message):
    with pytest.raises(error, match=message):
        report.transistor_samples(CASES / name)


def test_corner_temperatures_of_the_project():
    temps = report.corner_temperatures(ROOT / "signoff" / "hilgem.toml")
    assert temps == {"tt": 27.0, "slow": 0.0, "fast": 85.0, "sf": 0.0, "fs": 85.0}


def test_no_runs_fail(tmp_path):
    with pytest.raises(spice.SimulationError, match="no model-bench runs"):
        report.runs(tmp_path)


def test_longest_refresh_interval_of_a_lognormal_array():
    sigma = 0.3
    cell = flat_cell(leakage_sigma=lambda level: sigma + 0 * np.asarray(level, float))
    nominal = cell.retention(0.0)
    bit = -math.expm1(math.log1p(-1e-9) / 256)
    expected = nominal * math.exp(-sigma * stats.norm.isf(bit))
    assert report.longest_interval(cell, 1e-9) == pytest.approx(expected, rel=1e-3)
