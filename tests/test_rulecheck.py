import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / 'scripts'))
import rulecheck  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write(tmp_path, boxes, name='probe.gds'):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell('probe')
    for layer, (x0, y0, x1, y1) in boxes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def transistor_and_tie(distance):
    """an N+ area and a substrate tie whose near edges are distance um apart"""
    return [(ACTIV, (0, 0, 1, 0.5)),
            (ACTIV, (1 + distance, 0, 1.5 + distance, 0.5)),
            (PSD, (0.97 + distance, -0.03, 1.53 + distance, 0.53))]


def run(path, capsys):
    code = rulecheck.main([path])
    return code, capsys.readouterr().out


def test_clean_layout_passes(tmp_path, capsys):
    boxes = transistor_and_tie(5) + [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.73, 0, 0.93, 5)),
                                     (METAL2, (0, 0, 0.5, 5)), (METAL2, (0.75, 0, 0.95, 5))]
    code, out = run(write(tmp_path, boxes), capsys)
    assert code == 0, out
    assert 'passes' in out


def test_tie_just_within_reach_passes(tmp_path, capsys):
    code, out = run(write(tmp_path, transistor_and_tie(18.5)), capsys)
    assert code == 0, out


def test_far_end_of_the_area_out_of_reach_fails(tmp_path, capsys):
    code, out = run(write(tmp_path, transistor_and_tie(19.5)), capsys)
    assert code == 1
    assert 'LU.b' in out


def test_tie_out_of_reach_fails(tmp_path, capsys):
    code, out = run(write(tmp_path, transistor_and_tie(20.5)), capsys)
    assert code == 1
    assert 'LU.b' in out


def test_no_tie_fails(tmp_path, capsys):
    code, out = run(write(tmp_path, [(ACTIV, (0, 0, 1, 0.5))]), capsys)
    assert code == 1
    assert 'LU.b' in out


def test_n_plus_in_nwell_needs_no_substrate_tie(tmp_path, capsys):
    boxes = [(ACTIV, (0, 0, 1, 0.5)), (NWELL, (-1, -1, 2, 1.5))]
    code, out = run(write(tmp_path, boxes), capsys)
    assert code == 0, out


@pytest.mark.parametrize('layer, wide, gap, run_length, rule, fails', [
    (METAL1, 0.5, 0.20, 2.0, 'M1.e', True),
    (METAL1, 0.5, 0.23, 2.0, 'M1.e', False),
    (METAL1, 0.28, 0.20, 2.0, 'M1.e', False),
    (METAL1, 0.5, 0.20, 0.9, 'M1.e', False),
    (METAL2, 0.5, 0.22, 2.0, 'M2.e', True),
    (METAL2, 0.35, 0.22, 2.0, 'M2.e', False),
    (METAL3, 12.0, 0.5, 12.0, 'M3.f', True),
    (METAL3, 12.0, 0.62, 12.0, 'M3.f', False),
    (METAL3, 12.0, 0.5, 9.0, 'M3.f', False),
    (TOPMETAL2, 6.0, 4.0, 60.0, 'TM2.bR', True),
    (TOPMETAL2, 6.0, 5.2, 60.0, 'TM2.bR', False),
    (TOPMETAL2, 6.0, 4.0, 40.0, 'TM2.bR', False),
])
def test_wide_line_spacing(tmp_path, capsys, layer, wide, gap, run_length, rule, fails):
    narrow = 2.0 if layer == TOPMETAL2 else 0.2
    boxes = transistor_and_tie(1) + [(layer, (0, 0, wide, run_length)),
                                     (layer, (wide + gap, 0, wide + gap + narrow, run_length))]
    code, out = run(write(tmp_path, boxes), capsys)
    assert (code == 1) == fails, out
    assert (rule in out) == fails, out


def test_wide_line_on_the_right_is_found_too(tmp_path, capsys):
    boxes = transistor_and_tie(1) + [(METAL1, (0, 0, 0.2, 2)), (METAL1, (0.4, 0, 0.9, 2))]
    code, out = run(write(tmp_path, boxes), capsys)
    assert code == 1
    assert 'M1.e' in out


def test_missing_layout_fails(tmp_path, capsys):
    code = rulecheck.main([str(tmp_path / 'absent.gds')])
    assert code == 2
    assert 'no layout' in capsys.readouterr().err


def test_garbled_layout_fails(tmp_path, capsys):
    path = tmp_path / 'garbled.gds'
    path.write_bytes(b'\x00\x06\x00\x02not a stream file at all')
    code = rulecheck.main([str(path)])
    assert code == 2
    assert 'cannot read' in capsys.readouterr().err


def test_empty_layout_fails(tmp_path, capsys):
    layout = db.Layout()
    path = tmp_path / 'empty.gds'
    layout.write(str(path))
    code = rulecheck.main([str(path)])
    assert code == 2
