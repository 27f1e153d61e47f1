import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import bench_times  # noqa: E402


def run_folder(root, bench, point, start, end, command=False):
    folder = root / bench / point
    folder.mkdir(parents=True)
    deck = folder / ("header.spice" if command else "run.sp")
    log = folder / ("command.log" if command else "run.log")
    deck.write_text("*")
    log.write_text("done")
    os.utime(deck, (start, start))
    os.utime(log, (end, end))


def test_known_durations(tmp_path):
    run_folder(tmp_path, "margin", "tt_1", 100, 160)
    run_folder(tmp_path, "margin", "tt_2", 100, 130)
    run_folder(tmp_path, "logic", "tt", 50, 52, command=True)
    found = bench_times.times(tmp_path)
    assert sorted(end - start for start, end in found["margin"]) == [30, 60]
    assert found["logic"] == [(50, 52)]


def test_longest_cpu_and_wall_printed(tmp_path):
    run_folder(tmp_path, "margin", "tt_1", 100, 130)
    run_folder(tmp_path, "margin", "tt_2", 110, 200)
    run_folder(tmp_path, "access", "slow", 0, 5)
    done = subprocess.run([sys.executable, bench_times.__file__, str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0
    lines = done.stdout.split("\n")
    assert lines[1].split() == ["access", "1", "5", "5", "5"]
    assert lines[2].split() == ["margin", "2", "90", "120", "100"]
    assert lines[3].split() == ["all", "125"]


def test_missing_log_fails(tmp_path):
    folder = tmp_path / "margin" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("*")
    with pytest.raises(SystemExit):
        bench_times.times(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench_times.times(tmp_path)
