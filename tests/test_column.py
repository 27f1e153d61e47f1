import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / 'layout'))
import column  # noqa: E402

RULES = json.loads((ROOT / 'layout/rules.json').read_text())


def canvas():
    return column.Canvas(RULES, 'probe')


def test_space_to_another_net_is_enforced():
    c = canvas()
    c.box('Metal2', 0, 0, 0.2, 2, 'a')
    c.box('Metal2', 0.41, 0, 0.61, 2, 'b')
    with pytest.raises(column.RuleError, match='M2.b'):
        c.box('Metal2', -0.4, 0, -0.2, 2, 'c')


def test_same_net_may_touch():
    c = canvas()
    c.box('Metal1', 0, 0, 0.2, 2, 'a')
    c.box('Metal1', 0.1, 0, 0.5, 2, 'a')


def test_short_between_nets_is_refused():
    c = canvas()
    c.box('Metal3', 0, 0, 0.2, 2, 'a')
    with pytest.raises(column.RuleError, match='touches'):
        c.box('Metal3', 0.2, 0, 0.4, 2, 'b')


def test_wide_line_needs_the_wider_space():
    c = canvas()
    c.box('Metal1', 0, 0, 0.5, 2, 'wide')
    c.box('Metal1', 0.5, 2.19, 1.0, 2.5, 'corner')
    with pytest.raises(column.RuleError, match='M1.e'):
        c.box('Metal1', 0.7, 0, 0.9, 2, 'beside')


def test_narrow_width_off_grid_and_cut_size_are_refused():
    c = canvas()
    with pytest.raises(column.RuleError, match='M2.a'):
        c.box('Metal2', 0, 0, 0.15, 1, 'a')
    with pytest.raises(column.RuleError, match='grid'):
        c.box('Metal2', 0, 0, 0.2012, 1, 'a')
    with pytest.raises(column.RuleError, match='V1.a'):
        c.box('Via1', 0, 0, 0.2, 0.2, 'a')


def test_small_metal_area_is_refused_at_the_end():
    c = canvas()
    c.box('Metal2', 0, 0, 0.2, 0.5, 'a')
    with pytest.raises(column.RuleError, match='M2.d'):
        c.finish()


def gain_cell():
    subckts = column.read_subckts(ROOT / 'spice/gc_cell.spice')
    return {i['name']: i for i in subckts['gc_cell']['instances']}


def test_cells_abut_side_by_side_and_stacked():
    cell = gain_cell()
    c = canvas()
    geometry = column.draw_cell(c, 0, 0, cell, 0, ('RBL0', 'WBL0'), 'SN0_0')
    assert geometry['width'] == pytest.approx(5.0)
    assert geometry['pitch'] == pytest.approx(3.28)
    for col, row in ((1, 0), (0, 1), (1, 1)):
        column.draw_cell(c, col * geometry['width'], row * geometry['pitch'], cell, row,
                         (f'RBL{col}', f'WBL{col}'), f'SN{row}_{col}')
    c.finish()


def test_cells_closer_than_the_pitch_are_refused():
    cell = gain_cell()
    c = canvas()
    geometry = column.draw_cell(c, 0, 0, cell, 0, ('RBL0', 'WBL0'), 'SN0_0')
    with pytest.raises(column.RuleError):
        column.draw_cell(c, geometry['width'] - 0.2, 0, cell, 0, ('RBL1', 'WBL1'), 'SN0_1')


def test_gain_cell_is_written_with_its_ports(tmp_path):
    assert column.main(['column.py', str(tmp_path / 'gc_column.gds')]) == 0
    layout = column.db.Layout()
    layout.read(str(tmp_path / 'gc_cell.gds'))
    top = layout.top_cell()
    labels = {shape.text.string for index in layout.layer_indexes()
              for shape in top.shapes(index).each() if shape.is_text()}
    assert top.name == 'gc_cell'
    assert labels == {'WWL', 'WBL', 'RWL', 'RBL', 'VDD', 'VSS'}


def periphery_subckts():
    spice = ROOT / 'spice'
    return column.read_subckts(spice / 'gc_column.spice', spice / 'sense_amp.spice', spice / 'write_driver.spice')


def test_pairs_are_placed_around_one_centroid_with_dummies():
    bands = column.fingers(column.flatten(periphery_subckts()), RULES)
    kinds = [kind for kind, _ in bands]
    assert kinds == ['n', 'p', 'n']
    names = [f['name'] for f in bands[1][1]]
    first = names.index('XIP') - 1
    assert names[first:first + 6] == ['dummy', 'XIP', 'XIN', 'XIN', 'XIP', 'dummy']
    placed = [dict(f, y=-i * 1.39, pitch=1.39) for _, rows in bands for i, f in enumerate(rows)]
    column.check_matching(placed, RULES)


def stack(names, pitch=1.39):
    return [{'name': n, 'w': 1.0, 'l': 0.5, 'x': 1.02, 'y': i * pitch, 'pitch': pitch} for i, n in enumerate(names)]


def pair_rules():
    return dict(RULES, matching=dict(RULES['matching'], pairs=[['XIP', 'XIN']]))


def test_offset_centroid_is_refused():
    fingers = stack(['dummy', 'XIP', 'XIP', 'XIN', 'XIN', 'dummy'])
    with pytest.raises(column.RuleError, match='centroid'):
        column.check_matching(fingers, pair_rules())
    with pytest.raises(column.RuleError, match='centroid'):
        column.check_matching(stack(['dummy', 'XIN', 'XIN', 'XIP', 'XIP', 'dummy']), pair_rules())


def test_missing_dummy_is_refused():
    with pytest.raises(column.RuleError, match='dummy'):
        column.check_matching(stack(['XIP', 'XIN', 'XIN', 'XIP', 'dummy']), pair_rules())
    with pytest.raises(column.RuleError, match='dummy'):
        column.check_matching(stack(['dummy', 'XIP', 'XIN', 'XIN', 'XIP']), pair_rules())


def test_fingers_moved_across_the_column_are_refused():
    fingers = stack(['dummy', 'XIP', 'XIN', 'XIN', 'XIP', 'dummy'])
    fingers[2]['x'] = 1.43
    with pytest.raises(column.RuleError, match='differ'):
        column.check_matching(fingers, pair_rules())


def test_gate_contact_on_its_own_activ_is_refused():
    finger = {'name': 'XIP', 'w': 1.0, 'l': 0.5, 'x': 0.61, 'd': 'XSA.source_p', 'g': 'RBL', 's': 'VDD'}
    with pytest.raises(column.RuleError, match='falls on its activ'):
        column.draw_finger(canvas(), finger, 0, 0, lambda net: net)


def test_two_columns_abut_at_the_pitch(tmp_path):
    assert column.main(['column.py', str(tmp_path / 'gc_column.gds')]) == 0
    layout = column.db.Layout()
    layout.read(str(tmp_path / 'gc_column.gds'))
    top = layout.top_cell()
    metal3 = layout.find_layer(30, 0)
    box = top.dbbox_per_layer(metal3)
    assert box.left == pytest.approx(0) and box.right == pytest.approx(column.PITCH)
    pair = column.db.Layout()
    pair.read(str(tmp_path / 'gc_column_pair.gds'))
    assert pair.top_cell().dbbox().width() == pytest.approx(top.dbbox().width() + column.PITCH)


def test_abutment_with_a_column_moved_in_is_refused():
    subckts = column.read_subckts(ROOT / 'spice/gc_column.spice', ROOT / 'spice/gc_cell.spice',
                                  ROOT / 'spice/sense_amp.spice', ROOT / 'spice/write_driver.spice')
    cell = {i['name']: i for i in subckts['gc_cell']['instances']}
    c = canvas()
    column.draw_column(c, subckts, RULES, cell, 16, 0.0, '_0')
    with pytest.raises(column.RuleError):
        column.draw_column(c, subckts, RULES, cell, 16, column.PITCH - 0.2, '_1')
