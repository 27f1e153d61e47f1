#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent


def load(path, cell_name=None):
    if not Path(path).is_file():
        raise ValueError(f'no layout at {path}')
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f'cannot read {path}: {error}') from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise ValueError(f'{path} has no cell {cell_name}')
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise ValueError(f'{path} has {len(tops)} top cells, name one')
        cell = tops[0]
    return layout, cell


def shapes(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def tie_reach(layout, cell, rules):
    """every part of N+ Activ in the substrate lies within reach of a P+ substrate tie"""
    layers = rules['layers']
    entry = rules['latchup']['p_tie_reach']
    activ = shapes(layout, cell, layers['Activ'])
    psd = shapes(layout, cell, layers['pSD'])
    nwell = shapes(layout, cell, layers['NWell'])
    n_plus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    reach = round(entry['value'] / layout.dbu)
    covered = ties.sized(reach, reach, 2) if not ties.is_empty() else db.Region()
    far = n_plus - covered
    return [f'{entry["rule"]}: N+ Activ at {box_um(p.bbox(), layout.dbu)} is more than {entry["value"]} um '
            f'from a substrate tie' for p in far.each()]


def wide_spacing(layout, cell, rules):
    problems = []
    for layer, steps in rules['wide_space'].items():
        metal = shapes(layout, cell, rules['layers'][layer])
        if metal.is_empty():
            continue
        for step in steps:
            half = round(step['width'] / layout.dbu) // 2 + 1
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                continue
            space = round(step['value'] / layout.dbu)
            run = round(step['run'] / layout.dbu)
            pairs = metal.space_check(space, False, db.Metrics.Projection, None, run + 1, None)
            for pair in pairs.each():
                beside = db.Edges([pair.first, pair.second]).interacting(wide)
                if beside.is_empty():
                    continue
                problems.append(f'{step["rule"]}: {layer} lines {pair.distance() * layout.dbu:.3f} um apart '
                                f'at {box_um(pair.bbox(), layout.dbu)}, beside a line wider than '
                                f'{step["width"]} um over more than {step["run"]} um, need {step["value"]} um')
    return problems


def box_um(box, dbu):
    return f'({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f})'


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument('gds')
    parser.add_argument('--cell')
    parser.add_argument('--rules', default=str(ROOT / 'layout/rules.json'))
    args = parser.parse_args(argv)
    try:
        rules = json.loads(Path(args.rules).read_text())
        layout, cell = load(args.gds, args.cell)
    except (OSError, ValueError) as error:
        print(f'rulecheck: {error}', file=sys.stderr)
        return 2
    problems = tie_reach(layout, cell, rules) + wide_spacing(layout, cell, rules)
    for problem in problems:
        print(f'rulecheck: {problem}')
    if problems:
        print(f'rulecheck: {cell.name} FAILS with {len(problems)} violations')
        return 1
    print(f'rulecheck: {cell.name} passes LU.b and the wide-line spacing rules')
    return 0


if __name__ == '__main__':
    sys.exit(main())
