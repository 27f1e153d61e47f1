import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "stress_netlist.spice"
sys.path.insert(0, str(ROOT / "scripts"))

import stress  # noqa: E402
from printed import figures  # noqa: E402

NETS = ["in", "wl", "vdd", "vww", "bl", "out", "xcell.sn", "a", "b"]


def write_raw(path, time, traces, binary=False):
    names = ["time"] + [f"v({name})" for name in traces]
    header = ["Title: case", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
               for index, name in enumerate(names)]
    table = np.column_stack([time] + [traces[name] for name in traces])
    if binary:
        path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    else:
        lines = ["\n".join(header), "Values:"]
        for index, row in enumerate(table):
            lines.append(f" {index}\t{row[0]:.12e}")
            lines += [f"\t{value:.12e}" for value in row[1:]]
        path.write_text("\n".join(lines) + "\n")


def case_traces(peak=3.6, gate_low=0.6):
    # idle until 2 ns, a write pulse from 2 to 4 ns, idle again until 6 ns
    time = np.arange(0, 6.01e-9, 0.5e-9)
    pulse = (time >= 2e-9) & (time <= 4e-9)
    traces = {
        "in": np.where(pulse, gate_low, 3.6),
        "wl": np.where(pulse, peak, 0.0),
        "vdd": np.full_like(time, 1.2),
        "vww": np.full_like(time, 3.6),
        "bl": np.full_like(time, 0.1),
        "out": np.full_like(time, 1.1),
        "xcell.sn": np.where(pulse, 0.1, 0.0),
        "a": np.zeros_like(time),
        "b": np.full_like(time, 1.2),
    }
    return time, traces


def run(tmp_path, *extra, traces=None, binary=False):
    time, default = case_traces()
    raw = tmp_path / "case.raw"
    write_raw(raw, time, traces or default, binary)
    command = [sys.executable, str(ROOT / "scripts" / "stress.py"), "--netlist", str(CASE),
               "--raw", str(raw), "--static", "1e-9,5e-9", "--start", "0",
               "--wordlines", "wl", *extra]
    return subprocess.run(command, capture_output=True, text=True)


def test_known_levels(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # idle: the leg's pmos is off and its nmos holds wl low with the gate at vww
    assert values["thick_vgs_static_v"] == pytest.approx(3.6)
    assert values["thick_vds_static_v"] == pytest.approx(3.6)
    # in the pulse the pmos sees vww less its gate's 0.6 V, the write device excluded
    assert values["thick_vgs_transient_v"] == pytest.approx(3.6)
    assert values["write_device_gate_v"] == pytest.approx(3.5)
    assert values["thin_max_v"] == pytest.approx(1.1)
    assert values["thick_devices"] == 3
    assert values["thin_devices"] == 2
    assert values["wwl_overshoot_mv"] == pytest.approx(0.0, abs=1e-6)


def test_static_instants_miss_the_pulse(tmp_path):
    time, traces = case_traces()
    traces["in"] = np.where((time >= 2e-9) & (time <= 4e-9), 0.6, 2.0)
    values = figures(run(tmp_path, traces=traces).stdout)
    # pmos vgs is 1.6 V at the idle instants and 3.0 V in the pulse
    assert values["thick_vgs_static_v"] == pytest.approx(2.0)
    assert values["thick_vgs_transient_v"] == pytest.approx(3.0)


def test_overshoot_sign(tmp_path):
    time, traces = case_traces(peak=3.63)
    assert figures(run(tmp_path, traces=traces).stdout)["wwl_overshoot_mv"] == pytest.approx(30.0)
    time, traces = case_traces(peak=3.5)
    assert figures(run(tmp_path, traces=traces).stdout)["wwl_overshoot_mv"] == pytest.approx(0.0)


def test_binary_matches_ascii(tmp_path):
    assert figures(run(tmp_path, binary=True).stdout) == figures(run(tmp_path).stdout)


def test_selection_of_thin_devices():
    devices = stress.flatten(*stress.read_netlists([CASE]))
    names = [device[0] for device in stress.checked(devices)]
    assert "xsense.xbn" in names and "xsense.xbp" in names
    assert not any(name.startswith("xlogic") for name in names)
    assert ("xcell.xmw", "sg13_hv_nmos", "bl", "wl", "xcell.sn") in devices


@pytest.mark.parametrize("order", [(3.0, 2.0), (2.0, 3.0)])
def test_worst_in_both_orders(order):
    rows = [{"name": "first", "model": "sg13_hv_nmos", "vgs_static": order[0]},
            {"name": "second", "model": "sg13_hv_pmos", "vgs_static": order[1]}]
    value, name, _ = stress.worst(rows, stress.THICK_MODELS, ["vgs_static"])
    assert value == 3.0
    assert name == ("first" if order[0] > order[1] else "second")


def test_missing_net_fails(tmp_path):
    time, traces = case_traces()
    del traces["xcell.sn"]
    result = run(tmp_path, traces=traces)
    assert result.returncode == 1
    assert "xcell.sn" in result.stderr


def test_garbled_raw_fails(tmp_path):
    raw = tmp_path / "case.raw"
    raw.write_text("Title: case\nNo. Variables: three\n")
    command = [sys.executable, str(ROOT / "scripts" / "stress.py"), "--netlist", str(CASE),
               "--raw", str(raw), "--static", "1e-9", "--wordlines", "wl"]
    assert subprocess.run(command, capture_output=True, text=True).returncode == 1


def test_cut_binary_fails(tmp_path):
    time, traces = case_traces()
    raw = tmp_path / "case.raw"
    write_raw(raw, time, traces, binary=True)
    raw.write_bytes(raw.read_bytes()[:-40])
    with pytest.raises(stress.StressError):
        stress.read_raw(raw)


def test_missing_raw_and_static_outside_fail(tmp_path):
    command = [sys.executable, str(ROOT / "scripts" / "stress.py"), "--netlist", str(CASE),
               "--raw", str(tmp_path / "none.raw"), "--static", "1e-9", "--wordlines", "wl"]
    assert subprocess.run(command, capture_output=True, text=True).returncode == 1
    result = run(tmp_path, "--static", "9e-9")
    assert result.returncode == 1


def test_netlist_without_thick_device_fails(tmp_path):
    netlist = tmp_path / "thin.spice"
    netlist.write_text("case\nxa a b vdd 0 inv\n.subckt inv A Y VDD VSS\n"
                       "XN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends inv\n")
    with pytest.raises(stress.StressError):
        stress.flatten(*stress.read_netlists([netlist]))
