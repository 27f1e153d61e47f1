import json
import math
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
NM = 1000


class RuleError(Exception):
    pass


def nm(value):
    return int(round(value * NM))


# netlist

def read_subckts(*paths):
    subckts = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            raw = raw.split('$')[0].rstrip()
            if raw.startswith('+') and lines:
                lines[-1] += ' ' + raw[1:]
            elif raw and not raw.startswith('*'):
                lines.append(raw)
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == '.subckt':
                current = {'ports': words[2:], 'instances': []}
                subckts[words[1]] = current
            elif words[0].lower() == '.ends':
                current = None
            elif current is not None and words[0][0] in 'xX':
                params = dict(w.split('=') for w in words if '=' in w)
                nodes = [w for w in words[1:] if '=' not in w]
                current['instances'].append({'name': words[0], 'nodes': nodes[:-1], 'model': nodes[-1],
                                             'params': params})
    return subckts


def size(text):
    match = re.fullmatch(r'([0-9.]+)(u|n)?', text)
    if not match:
        raise RuleError(f'cannot read size {text!r}')
    return float(match.group(1)) * (0.001 if match.group(2) == 'n' else 1.0)


# rule-checked canvas

class Canvas:
    def __init__(self, rules, name):
        self.rules = rules
        self.layout = db.Layout()
        self.layout.dbu = 1.0 / NM
        self.top = self.layout.create_cell(name)
        self.index = {}
        for layer, (number, datatype) in rules['layers'].items():
            self.index[layer] = self.layout.layer(number, datatype)
        self.placed = {}
        self.bins = {}
        self.grid = nm(rules['grid'])

    def rule(self, table, key):
        return nm(self.rules[table][key]['value'])

    def box(self, layer, x0, y0, x1, y1, net=None):
        coords = [nm(v) for v in (x0, y0, x1, y1)]
        if any(c % self.grid for c in coords):
            raise RuleError(f'{layer} box {x0, y0, x1, y1} is off the {self.rules["grid"]} um grid')
        box = db.Box(*coords)
        self.check_width(layer, box)
        if net is not None:
            self.check_space(layer, box, net)
        self.top.shapes(self.index[layer]).insert(box)
        if net is not None:
            self.placed.setdefault(layer, []).append((box, net))
            for key in self.keys(box):
                self.bins.setdefault((layer, key), []).append((box, net))
        return box

    def keys(self, box, margin=0):
        step = 4000
        for i in range((box.left - margin) // step, (box.right + margin) // step + 1):
            for j in range((box.bottom - margin) // step, (box.top + margin) // step + 1):
                yield (i, j)

    def check_width(self, layer, box):
        entry = self.rules['width'].get(layer)
        if entry is None:
            return
        smaller = min(box.width(), box.height())
        if entry.get('exact') and (box.width() != nm(entry['value']) or box.height() != nm(entry['value'])):
            raise RuleError(f'{layer} at {box} must be {entry["value"]} um square ({entry["rule"]})')
        if smaller < nm(entry['value']):
            raise RuleError(f'{layer} at {box} is {smaller / NM} um wide, {entry["rule"]} needs {entry["value"]}')

    def check_space(self, layer, box, net):
        entry = self.rules['space'].get(layer)
        if entry is None:
            return
        base = nm(entry['value'])
        wide = self.rules.get('wide_space', {}).get(layer, [])
        seen = set()
        for key in self.keys(box, margin=nm(1.0)):
            for other, other_net in self.bins.get((layer, key), []):
                if id(other) in seen or other_net == net:
                    continue
                seen.add(id(other))
                dx = max(0, other.left - box.right, box.left - other.right)
                dy = max(0, other.bottom - box.top, box.bottom - other.top)
                if dx == 0 and dy == 0:
                    raise RuleError(f'{layer}: {net} at {box} touches {other_net} at {other}')
                if dx and dy:
                    run = 0
                elif dx:
                    run = min(box.top, other.top) - max(box.bottom, other.bottom)
                else:
                    run = min(box.right, other.right) - max(box.left, other.left)
                need, name = base, entry['rule']
                width = max(min(box.width(), box.height()), min(other.width(), other.height()))
                for step in wide:
                    if width > nm(step['width']) and run > nm(step['run']) and nm(step['value']) > need:
                        need, name = nm(step['value']), step['rule']
                if math.hypot(dx, dy) < need:
                    raise RuleError(f'{layer}: {net} at {box} is {math.hypot(dx, dy) / NM:.3f} um from '
                                    f'{other_net} at {other}, {name} needs {need / NM}')

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.index[layer])).merged()

    def label(self, layer, x, y, text, half=0.1):
        pin = self.layout.layer(*self.rules['pins'][layer])
        self.top.shapes(pin).insert(db.Box(nm(x - half), nm(y - half), nm(x + half), nm(y + half)))
        self.top.shapes(pin).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    # cuts and pads

    def cut(self, layer, x, y, net):
        half = self.rules['width'][layer]['value'] / 2
        self.box(layer, x - half, y - half, x + half, y + half, net)

    def via(self, x, y, low, high, net):
        for level in range(low, high):
            self.cut(f'Via{level}', x, y, net)
        for level in range(low + 1, high):
            self.pad(f'Metal{level}', x, y, net)

    def pad(self, layer, x, y, net, shape='square'):
        if shape == 'square':
            self.box(layer, x - 0.19, y - 0.19, x + 0.19, y + 0.19, net)
        elif shape == 'down':
            self.box(layer, x - 0.1, y - 0.6, x + 0.1, y + 0.145, net)
        else:
            raise RuleError(f'unknown pad shape {shape}')

    # final checks on merged layers

    def finish(self):
        for layer, entry in self.rules['area'].items():
            small = [p for p in self.region(layer).each() if p.area() < entry['value'] * NM * NM]
            if small:
                raise RuleError(f'{layer} shape at {small[0].bbox()} is under {entry["value"]} um2 '
                                f'({entry["rule"]})')
        separation = self.rules['separation']
        nwell = self.region('NWell')
        activ = self.region('Activ')
        psd = self.region('pSD')
        tgo = self.region('ThickGateOx')
        n_activ = activ - psd
        n_outside = n_activ - nwell
        for name, region in (('NWell_nActiv', n_outside - tgo), ('NWell_nActiv_thick', n_outside & tgo)):
            hits = nwell.separation_check(region, nm(separation[name]['value']))
            if not hits.is_empty():
                raise RuleError(f'N+ Activ near NWell at {next(hits.each()).first.bbox()}, '
                                f'{separation[name]["rule"]} needs {separation[name]["value"]}')
        gates = activ & self.region('GatPoly')
        n_gates = (gates - psd) - nwell
        for name, region in (('pSD_nGate', n_gates - tgo), ('pSD_nGate_thick', n_gates & tgo)):
            hits = psd.separation_check(region, nm(separation[name]['value']))
            if not hits.is_empty():
                raise RuleError(f'pSD near an NMOS gate at {next(hits.each()).first.bbox()}, '
                                f'{separation[name]["rule"]} needs {separation[name]["value"]}')
        hits = self.region('TopMetal1').separation_check(self.region('MIM'),
                                                         nm(separation['TopMetal1_MIM']['value']))
        if not hits.is_empty():
            raise RuleError(f'TopMetal1 near a MIM at {next(hits.each()).first.bbox()}, '
                            f'{separation["TopMetal1_MIM"]["rule"]}')


# gain cell

def draw_cell(canvas, x, y, cell, k='', bitlines=('RBL', 'WBL'), node=None):
    # one bit with its lower left corner at (x, y); returns the cell's pitch and track positions
    mw, mr, cs = cell['XMW'], cell['XMR'], cell['XCS']
    ww, lw = size(mw['params']['w']), size(mw['params']['l'])
    wr, lr = size(mr['params']['w']), size(mr['params']['l'])
    cap_w, cap_l = size(cs['params']['w']), size(cs['params']['l'])
    box = lambda layer, x0, y0, x1, y1, net=None: canvas.box(layer, x + x0, y + y0, x + x1, y + y1, net)
    wwl, rwl, sn = f'WWL{k}', f'RWL{k}', node or f'SN{k}'
    rbl, wbl = bitlines

    # read device, channel along y in the column's nwell
    xr0, yr0 = 0.62, 0.40
    xr1, yr1 = xr0 + wr, yr0 + 0.68 + lr
    box('Activ', xr0, yr0, xr1, yr1, f'MR{k}')
    box('GatPoly', xr0 - 0.18, yr0 + 0.34, xr1 + 0.46, yr0 + 0.34 + lr, sn)
    box('pSD', xr0 - 0.4, yr0 - 0.18, xr1 + 0.4, yr1 + 0.18)
    contacts = int((wr + 0.04) / 0.34 + 1e-9)
    first = xr0 + (wr - (contacts * 0.34 - 0.18)) / 2
    first = round(first * 200) / 200
    for i in range(contacts):
        cx = first + i * 0.34
        box('Cont', cx, yr0 + 0.07, cx + 0.16, yr0 + 0.23, rwl)
        box('Cont', cx, yr1 - 0.23, cx + 0.16, yr1 - 0.07, rbl)
    box('Metal1', xr0 + 0.01, yr0 + 0.02, xr1 - 0.03, yr0 + 0.28, rwl)
    box('Metal1', xr0 + 0.01, yr1 - 0.28, xr1 - 0.03, yr1 - 0.02, rbl)
    gate_mid = yr0 + 0.34 + lr / 2
    box('Cont', xr1 + 0.23, gate_mid - 0.08, xr1 + 0.39, gate_mid + 0.08, sn)

    # write device, channel along y in the substrate
    xw0, yw0 = xr1 + 0.62 + 0.62, 0.50
    xw1, yw1 = xw0 + ww, yw0 + 0.68 + lw
    box('Activ', xw0, yw0, xw1, yw1, f'MW{k}')
    box('GatPoly', xw0 - 0.18, yw0 + 0.34, xw1 + 0.52, yw0 + 0.34 + lw, wwl)
    box('Cont', xw0 + 0.07, yw0 + 0.07, xw0 + 0.23, yw0 + 0.23, sn)
    box('Cont', xw0 + 0.07, yw1 - 0.23, xw0 + 0.23, yw1 - 0.07, wbl)
    write_mid = yw0 + 0.34 + lw / 2
    poly_x = xw1 + 0.37
    box('Cont', poly_x - 0.08, write_mid - 0.08, poly_x + 0.08, write_mid + 0.08, wwl)

    # storage node on metal1
    sn_y = yw0 + 0.15
    box('Metal1', xr1 + 0.2, sn_y - 0.13, xw1 + 1.34, sn_y + 0.13, sn)
    box('Metal1', xr1 + 0.2, sn_y - 0.13, xr1 + 0.46, gate_mid + 0.13, sn)

    # well and substrate ties
    tie_y = yr1 + 0.18 + 0.03 + 0.41
    box('Activ', xr0, tie_y, xr1, tie_y + 0.3, f'NT{k}')
    box('Cont', xr0 + 0.14, tie_y + 0.07, xr0 + 0.30, tie_y + 0.23, 'VDD')
    box('Cont', xr1 - 0.30, tie_y + 0.07, xr1 - 0.14, tie_y + 0.23, 'VDD')
    box('Metal1', xr0 + 0.04, tie_y + 0.02, xr1 - 0.04, tie_y + 0.28, 'VDD')
    ptap_y = yw1 + 0.32
    ptap_x1 = xw0 + 1.04
    box('Activ', xw0, ptap_y, ptap_x1, ptap_y + 0.3, f'PT{k}')
    box('pSD', xw0 - 0.03, ptap_y - 0.03, ptap_x1 + 0.03, ptap_y + 0.33)
    box('Cont', xw0 + 0.07, ptap_y + 0.07, xw0 + 0.23, ptap_y + 0.23, 'VSS')
    box('Cont', ptap_x1 - 0.23, ptap_y + 0.07, ptap_x1 - 0.07, ptap_y + 0.23, 'VSS')
    box('Metal1', xw0 + 0.02, ptap_y + 0.02, ptap_x1 - 0.02, ptap_y + 0.28, 'VSS')

    # bitline, word-line and supply taps
    canvas.box('Metal1', x + xw0 - 0.005, y + yw1 - 0.305, x + xw1 + 0.005, y + yw1, wbl)
    canvas.cut('Via1', x + xw0 + 0.15, y + yw1 - 0.15, wbl)
    canvas.box('Metal1', x + poly_x - 0.155, y + write_mid - 0.155, x + poly_x + 0.155, y + write_mid + 0.155, wwl)
    canvas.via(x + poly_x, y + write_mid, 1, 3, wwl)
    canvas.cut('Via1', x + xr0 + 0.18, y + yr1 - 0.15, rbl)
    rwl_x = xr1 - 0.22
    canvas.cut('Via1', x + rwl_x, y + yr0 + 0.15, rwl)
    canvas.box('Metal2', x + rwl_x - 0.13, y, x + rwl_x + 0.13, y + yr0 + 0.295, rwl)
    canvas.cut('Via2', x + rwl_x, y + 0.15, rwl)
    canvas.via(x + rwl_x, y + tie_y + 0.15, 1, 4, 'VDD')
    canvas.via(x + ptap_x1 - 0.30, y + ptap_y + 0.15, 1, 5, 'VSS')
    sn_x = xw1 + 1.19
    canvas.cut('Via1', x + sn_x, y + sn_y, sn)
    canvas.pad('Metal2', x + sn_x, y + sn_y, sn)
    canvas.cut('Via2', x + sn_x, y + sn_y, sn)
    canvas.box('Metal3', x + sn_x - 0.19, y + sn_y - 0.145, x + sn_x + 0.19, y + sn_y + 0.235, sn)
    canvas.cut('Via3', x + sn_x, y + sn_y, sn)
    canvas.pad('Metal4', x + sn_x, y + sn_y, sn)
    canvas.cut('Via4', x + sn_x, y + sn_y, sn)

    # storage capacitor above the devices
    rules = canvas.rules['enclosure']
    plate = rules['Metal5_MIM']['value']
    pitch_y = max(cap_l + canvas.rules['space']['MIM']['value'],
                  2 * canvas.rules['width']['TopMetal1']['value'],
                  ptap_y + 0.33 + 0.18 - yw0)
    pitch_y = math.ceil(pitch_y * 100 - 1e-6) / 100
    cap_y0 = round((pitch_y - cap_l) / 2 * 200) / 200
    box('MIM', plate, cap_y0, plate + cap_w, cap_y0 + cap_l, sn)
    mid = pitch_y / 2
    vmim_x = plate + cap_w - rules['MIM_Vmim']['value'] - 0.42
    box('Vmim', vmim_x, mid - 0.21, vmim_x + 0.42, mid + 0.21, sn)
    island_x = cap_w + 2 * plate + 0.26
    box('Metal5', island_x, sn_y - 0.145, island_x + 0.62, mid + 0.31, sn)
    box('TopVia1', island_x + 0.1, mid - 0.21, island_x + 0.52, mid + 0.21, sn)
    width = island_x + 0.52 + rules['TopMetal1_TopVia1']['value']
    tm1 = canvas.rules['width']['TopMetal1']['value']
    box('TopMetal1', vmim_x - 0.42, mid - tm1 / 2, width, mid + tm1 / 2, sn)

    # word lines across the cell
    canvas.box('Metal3', x, y + 0.05, x + width, y + 0.25, rwl)
    canvas.box('Metal3', x, y + write_mid - 0.1, x + width, y + write_mid + 0.1, wwl)
    canvas.label('Metal3', x + 0.1, y + 0.15, rwl)
    canvas.label('Metal3', x + 0.1, y + write_mid, wwl)

    # bitlines, supply spine, plate and wells over the whole pitch, so that cells stack by abutment
    canvas.box('Metal2', x + xr0 + 0.08, y, x + xr0 + 0.28, y + pitch_y, rbl)
    canvas.box('Metal2', x + xw0 + 0.05, y, x + xw0 + 0.25, y + pitch_y, wbl)
    canvas.box('Metal4', x + rwl_x - 0.1, y, x + rwl_x + 0.1, y + pitch_y, 'VDD')
    box('Metal5', 0, cap_y0 - plate, cap_w + 2 * plate, cap_y0 + cap_l + plate, 'VSS')
    box('NWell', 0, -0.3, xr1 + 0.62, pitch_y)
    box('ThickGateOx', 0, -0.3, width, pitch_y)

    if ptap_x1 + canvas.rules['separation']['NWell_pTie_thick']['value'] > width:
        raise RuleError('substrate tie too close to the next column\'s nwell')
    geometry = {'width': width, 'pitch': pitch_y, 'rbl_x': xr0 + 0.18, 'wbl_x': xw0 + 0.15,
                'vdd_x': rwl_x, 'vss_x': ptap_x1 - 0.30, 'plate': cap_w + 2 * plate,
                'nwell': (0, xr1 + 0.62), 'cap_y0': cap_y0, 'cap_l': cap_l, 'yr0': yr0}
    return geometry


def draw_array(canvas, x0, y0, cell, rows, rename):
    bitlines = (rename('RBL'), rename('WBL'))
    node = (lambda k: rename(f'SN{k}')) if rename('RBL') != 'RBL' else (lambda k: None)
    geometry = draw_cell(canvas, x0, y0, cell, 0, bitlines, node(0))
    pitch = geometry['pitch']
    for k in range(1, rows):
        draw_cell(canvas, x0, y0 + k * pitch, cell, k, bitlines, node(k))
    return geometry


# periphery, pitch-matched: one finger a row, gates across the column, one metal2 slot a net

PITCH = 5.0
SHARED = ('PRE', 'SAE', 'WEN', 'WB', 'VREF', 'VDD', 'VSS')

# metal2 slot of every periphery net, and x of the metal4 risers; nets that share a slot never overlap
# in y. Each latch node has its own leg's drain line on one side and the other latch node on the other,
# so that the coupling between neighbouring lines is the same for both halves, and sae_b is kept away
# from both drain lines.
SLOT = {
    'PRE': 0.39, 'VREF': 0.39, 'SAE': 0.39, 'XWD.back': 0.39, 'WB:riser': 0.39,
    'RBL': 0.80, 'Q': 0.80,
    'XWD.stack': 1.21, 'XSA.drain_p': 1.21,
    'WEN': 1.62, 'XSA.source_p': 1.62, 'XSA.out_p': 1.62,
    'XSA.source_n': 2.03, 'XSA.out_n': 2.03, 'WB': 2.03, 'WB:gate_p': 2.03,
    'XSA.drain_n': 2.44, 'Q:gate_p': 2.44, 'Q:gate_n': 2.44,
    'ZERO': 2.85, 'XWD.pull_up': 2.85, 'Q:riser': 2.85,
    'WBL': 3.01,
    'XSA.sae_b': 3.26,
    'XWD.data_n': 3.67, 'XSA.q_stack': 3.67, 'XSA.qb_stack': 3.67,
    'VDD': 4.08, 'VSS': 4.08,
    'D': 4.49,
}

# Matched nets: drain_p and drain_n, out_p and out_n, and Q's run beside drain_p against ZERO's beside
# drain_n (balance_outputs). Matched devices: the pairs in rules.json, and XRDP with XRDN and XRP with
# XRN in neighbouring rows at the same x.
# Q and WB reach the write driver's gates on metal4 (NET:riser), jogging on metal3 to the gate slots
# named here. Q switches in every refresh that changes the bit, so its riser runs above the part of
# ZERO's slot that ZERO leaves free, beside no line.
RISER = {'Q': {'XGPB': 'Q:gate_p', 'XGNB': 'Q:gate_n'}, 'WB': {'XGPW': 'WB:gate_p'}}

# bands from the array down; each entry is a device or a matched pair, with the left edge of its activ.
# The enable buffer's halves sit in the rows on either side of the lower band's top edge, with the reset
# devices below, so that SAE, sae_b and the drain lines, which switch on every read, stay short.
FLOORPLAN = [
    ('n', [('XMPRE', 0.61), ('XGN2', 1.84), ('XGNW', 2.25), ('XGNB', 2.66), ('XGN1', 3.77), ('XON', 2.45)]),
    ('p', [('XOP', 1.45), ('XGP2', 1.84), ('XGPW', 2.25), ('XGPB', 2.66), ('XGP1', 3.77), (('XIP', 'XIN'), 1.02),
           (('XSP', 'XSN'), 0.61),
           (('XLPP', 'XLPN'), 2.25), ('XQP1', 1.84), ('XQP2', 1.02), ('XQBP1', 2.25), ('XQBP2', 1.63),
           ('XBP', 0.61)]),
    ('n', [('XBN', 0.61), ('XRDN', 2.74), ('XRDP', 2.74), ('XRN', 2.74), ('XRP', 2.74), (('XLNP', 'XLNN'), 2.25),
           ('XQBN1', 2.25), ('XQN1', 1.84), ('XQBN2', 1.93), ('XQN2', 1.02)]),
]

# metal3 rails of the control nets, each at the gate row named
RAILS = {'PRE': 'XMPRE', 'WEN': 'XGN2', 'WB': 'XGNW', 'SAE': 'XBP'}

ROW_PITCH = 1.39
TAP = 0.30


def flatten(subckts):
    column = subckts['gc_column']
    devices = []
    for inst in column['instances']:
        if inst['model'] in ('sense_amp', 'write_driver'):
            sub = subckts[inst['model']]
            ports = dict(zip(sub['ports'], inst['nodes']))
            for dev in sub['instances']:
                nets = [ports.get(n, f'{inst["name"]}.{n}') for n in dev['nodes']]
                devices.append(dict(dev, nodes=nets))
        elif inst['model'].startswith('sg13_'):
            devices.append(inst)
    return devices


def finger_of(dev, count=1, name=None):
    w, l = size(dev['params']['w']), size(dev['params']['l'])
    d, g, s, b = dev['nodes']
    return [{'name': name or dev['name'], 'w': round(w / count, 3), 'l': l, 'd': d, 'g': g, 's': s, 'b': b,
             'kind': 'p' if 'pmos' in dev['model'] else 'n'} for _ in range(count)]


def fingers(devices, rules):
    # rows of every band from the array down, the matched pairs expanded A B B A between dummies
    match = rules['matching']
    by_name = {d['name']: d for d in devices}
    bands = []
    for kind, entries in FLOORPLAN:
        rows = []
        for entry, x in entries:
            if isinstance(entry, tuple):
                if list(entry) not in match['pairs']:
                    raise RuleError(f'{entry} is not a matched pair in the rules')
                a, b = (by_name[n] for n in entry)
                if a['params'] != b['params'] or a['model'] != b['model']:
                    raise RuleError(f'matched pair {entry[0]} {entry[1]} differ in size or model')
                rail = 'VDD' if kind == 'p' else 'VSS'
                order = {'A': iter(finger_of(a, 2)), 'B': iter(finger_of(b, 2))}
                dummy = dict(finger_of(a)[0], w=round(size(a['params']['w']) / 2, 3), name='dummy',
                             d=rail, g=rail, s=rail, b=rail)
                group = [dict(dummy)] + [next(order[c]) for c in match['pattern']] + [dict(dummy)]
            else:
                group = finger_of(by_name[entry])
            for finger in group:
                if finger['kind'] != kind:
                    raise RuleError(f'{finger["name"]} is not a {kind}mos device')
                rows.append(dict(finger, x=x))
        bands.append((kind, rows))
    placed = {f['name'] for _, rows in bands for f in rows}
    missing = [d['name'] for d in devices if d['name'] not in placed]
    if missing:
        raise RuleError(f'devices without a place: {" ".join(missing)}')
    return bands


def check_matching(placed, rules):
    for first, second in rules['matching']['pairs']:
        a = [f for f in placed if f['name'] == first]
        b = [f for f in placed if f['name'] == second]
        if not a or [(f['w'], f['l'], f['x']) for f in a] != [(f['w'], f['l'], f['x']) for f in b]:
            raise RuleError(f'{first} and {second} fingers differ')
        centre_a = sum(f['y'] for f in a) / len(a)
        centre_b = sum(f['y'] for f in b) / len(b)
        if abs(centre_a - centre_b) > 1e-6:
            raise RuleError(f'{first} and {second} do not share a centroid ({centre_a:.3f}, {centre_b:.3f})')
        ys = sorted(f['y'] for f in a + b)
        for end, step in ((ys[0], -1), (ys[-1], 1)):
            beside = [f for f in placed if f['name'] == 'dummy' and abs(f['y'] - end - step * f['pitch']) < 1e-6
                      and (f['w'], f['l'], f['x']) == (a[0]['w'], a[0]['l'], a[0]['x'])]
            if not beside:
                raise RuleError(f'{first} and {second} lack a dummy beside the finger at {end:.3f}')


def draw_finger(canvas, finger, x0, ya, rename):
    # source contacts below the gate, drain above; the gate's contact sits on its net's slot
    w, l = finger['w'], finger['l']
    gap = max(0.11, round((0.36 - l / 2) * 200) / 200)
    height = 0.46 + 2 * gap + l
    xa = x0 + finger['x']
    tag = f'{finger["name"]}@{xa:.3f},{ya:.3f}'
    canvas.box('Activ', xa, ya, xa + w, ya + height, tag)
    def track(net):
        return RISER.get(net, {}).get(finger['name'], net)

    gate = rename(finger['g'])
    xg = x0 + SLOT[track(finger['g'])]
    gate0 = ya + 0.23 + gap
    mid = gate0 + l / 2
    if xa - 0.22 + 1e-9 >= xg:
        canvas.box('GatPoly', xg - 0.15, gate0, xa + w + 0.18, gate0 + l, gate)
    elif xa + w + 0.22 - 1e-9 <= xg:
        canvas.box('GatPoly', xa - 0.18, gate0, xg + 0.15, gate0 + l, gate)
    else:
        raise RuleError(f'{finger["name"]} gate contact on slot {xg:.2f} falls on its activ')
    canvas.box('GatPoly', xg - 0.15, mid - 0.15, xg + 0.15, mid + 0.15, gate)
    canvas.cut('Cont', xg, mid, gate)
    canvas.box('Metal1', xg - 0.155, mid - 0.155, xg + 0.155, mid + 0.155, gate)
    canvas.cut('Via1', xg, mid, gate)
    points = [(track(finger['g']), mid)]
    count = int((w - 0.14 + 0.18) / 0.34 + 1e-9)
    span = count * 0.34 - 0.18
    start = round((xa + (w - span) / 2) * 200) / 200
    for terminal, yc in (('s', ya + 0.15), ('d', ya + height - 0.15)):
        net = rename(finger[terminal])
        xt = x0 + SLOT[track(finger[terminal])]
        for i in range(count):
            canvas.cut('Cont', start + i * 0.34 + 0.08, yc, net)
        left, right = min(start - 0.05, xt - 0.15), max(start + span + 0.05, xt + 0.15)
        if right - left < 0.45:
            right = left + 0.45
        canvas.box('Metal1', left, yc - 0.105, right, yc + 0.105, net)
        canvas.cut('Via1', xt, yc, net)
        points.append((track(finger[terminal]), yc))
    return height, points


def draw_tap(canvas, x0, y, kind):
    # substrate ties run the full pitch and merge with the next column's, their implant overhanging the
    # edge by its enclosure; well ties stay inside the well
    net = 'VSS' if kind == 'p' else 'VDD'
    if kind == 'p':
        canvas.box('Activ', x0, y, x0 + PITCH, y + TAP, 'ptap')
        canvas.box('pSD', x0 - 0.03, y - 0.03, x0 + PITCH + 0.03, y + TAP + 0.03)
        contacts = [0.25 + 0.5 * i for i in range(10)]
    else:
        canvas.box('Activ', x0 + 0.3, y, x0 + PITCH - 0.3, y + TAP, 'ntap')
        contacts = [0.45 + 0.5 * i for i in range(9)]
    for cx in contacts:
        canvas.cut('Cont', x0 + cx, y + 0.15, net)
    canvas.box('Metal1', x0, y + 0.02, x0 + PITCH, y + 0.28, net)
    canvas.cut('Via1', x0 + SLOT[net], y + 0.15, net)
    canvas.box('Metal3', x0, y, x0 + PITCH, y + 0.3, net)
    canvas.cut('Via2', x0 + SLOT[net], y + 0.15, net)
    return y + 0.15


def draw_periphery(canvas, subckts, rules, x0, rename):
    # placed from the bottom edge (y = 0) up; returns the height at which the array starts
    bands = fingers(flatten(subckts), rules)
    points = []
    placed = []
    rails = {'VDD': [], 'VSS': []}
    gate_y = {}
    y = 0.3
    rails['VSS'].append(draw_tap(canvas, x0, y, 'p'))
    top = y + TAP
    for index, (kind, rows) in enumerate(reversed(bands)):
        if kind == 'p':
            well = top + 0.3
            rails['VDD'].append(draw_tap(canvas, x0, well + 0.3, 'n'))
            top = well + 0.6
            ya = top + 0.36
        else:
            ya = top + 0.21
        first = ya
        for finger in reversed(rows):
            height, terminals = draw_finger(canvas, finger, x0, ya, rename)
            placed.append(dict(finger, y=ya, pitch=ROW_PITCH))
            points.extend(terminals)
            gate_y.setdefault(finger['name'], terminals[0][1])
            ya += ROW_PITCH
        top = ya - ROW_PITCH + height
        if kind == 'p':
            canvas.box('pSD', x0, first - 0.18, x0 + PITCH, top + 0.18)
            rails['VDD'].append(draw_tap(canvas, x0, top + 0.36, 'n'))
            top += 0.36 + TAP + 0.3
            canvas.box('NWell', x0, well, x0 + PITCH, top)
            top += 0.3
            rails['VSS'].append(draw_tap(canvas, x0, top, 'p'))
        else:
            rails['VSS'].append(draw_tap(canvas, x0, top + 0.21, 'p'))
            top += 0.21
        top += TAP
    check_matching(placed, rules)

    for net, device in RAILS.items():
        canvas.box('Metal3', x0, gate_y[device] - 0.1, x0 + PITCH, gate_y[device] + 0.1, rename(net))
        canvas.cut('Via2', x0 + SLOT[net], gate_y[device], rename(net))
        points.append((net, gate_y[device]))

    for net in ('VDD', 'VSS'):
        points.extend((net, y) for y in rails[net])
    return {'top': top, 'points': points, 'rails': rails, 'gate_y': gate_y}


def draw_tracks(canvas, x0, points, rename):
    # one metal2 line a net, over the y range of its connections; vdd and vss split by band
    spans = {}
    for net, y in points:
        spans.setdefault(net, []).append(y)
    for net, ys in spans.items():
        ys = sorted(ys)
        groups = [[ys[0]]]
        for y in ys[1:]:
            if net in ('VDD', 'VSS') and y - groups[-1][-1] > 10 * ROW_PITCH:
                groups.append([y])
            else:
                groups[-1].append(y)
        for group in groups:
            low, high = group[0] - 0.145, group[-1] + 0.145
            if high - low < 0.72:
                low, high = (low + high) / 2 - 0.36, (low + high) / 2 + 0.36
            low, high = math.floor(low * 200 + 1e-6) / 200, math.ceil(high * 200 - 1e-6) / 200
            x = x0 + SLOT[net]
            canvas.box('Metal2', x - 0.1, low, x + 0.1, high, rename(net))


def draw_decap(canvas, cap, x0, y_array):
    # mim on the full pitch under the array; the plate overhangs both column edges, where it merges
    # with the next column's plate, because 4.4 um of mim and 0.6 um of enclosure a side exceed the pitch
    w, l = size(cap['params']['w']), size(cap['params']['l'])
    top_net, bottom_net = cap['nodes']
    enclosure = canvas.rules['enclosure']['Metal5_MIM']['value']
    mim_x = x0 + (PITCH - w) / 2
    mim_top = y_array - enclosure
    mim_bottom = mim_top - l
    canvas.box('MIM', mim_x, mim_bottom, mim_x + w, mim_top, top_net)
    plate_bottom = mim_bottom - enclosure
    canvas.box('Metal5', mim_x - enclosure, plate_bottom, mim_x + w + enclosure, y_array, bottom_net)

    # top plate to a metal5 strip below the plate, through topmetal1
    centre = plate_bottom - 0.25 - 0.31
    canvas.box('Metal5', x0, centre - 0.31, x0 + PITCH, centre + 0.31, top_net)
    via_x = x0 + PITCH / 2
    canvas.box('TopVia1', via_x - 0.21, centre - 0.21, via_x + 0.21, centre + 0.21, top_net)
    y = mim_bottom + 0.36
    for _ in range(8):
        canvas.box('Vmim', via_x - 0.21, y, via_x + 0.21, y + 0.42, top_net)
        y += 0.84
    tm1 = canvas.rules['width']['TopMetal1']['value']
    canvas.box('TopMetal1', via_x - tm1 / 2, centre - 0.63, via_x + tm1 / 2, y - 0.42 + 0.36, top_net)

    # strip down to the metal3 rail and the input pair's slot
    canvas.cut('Via4', x0 + SLOT[top_net], centre, top_net)
    canvas.pad('Metal4', x0 + SLOT[top_net], centre, top_net)
    canvas.cut('Via3', x0 + SLOT[top_net], centre, top_net)
    canvas.box('Metal3', x0, centre - 0.1, x0 + PITCH, centre + 0.1, top_net)
    canvas.cut('Via2', x0 + SLOT[top_net], centre, top_net)
    return centre


def balance_outputs(points):
    # ZERO's line is drawn on past its last contact until it runs beside drain_n as far as Q runs
    # beside drain_p. Each fF by which Q's coupling into drain_p exceeds ZERO's into drain_n costs a
    # stored 1 about 50 mV of margin at tt, because the latch that held a 0 loads only drain_p.
    spans = {}
    for net, y in points:
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))

    def beside(keys, neighbour):
        low, high = spans[neighbour]
        return sum(max(0.0, min(high, spans[key][1]) - max(low, spans[key][0])) for key in keys)

    shortfall = beside(('Q',), 'XSA.drain_p') - beside(('ZERO',), 'XSA.drain_n')
    top = spans['ZERO'][1] + max(0.0, shortfall)
    if top > spans['XSA.drain_n'][1]:
        raise RuleError('ZERO cannot run as far beside drain_n as Q runs beside drain_p')
    return top


def draw_risers(canvas, x0, points, gate_y, rename):
    # a riser starts at its net's rail, or else at the net's highest contact on its slot
    for net, gates in RISER.items():
        x = x0 + SLOT[f'{net}:riser']
        ends = [(key, gate_y[device]) for device, key in gates.items()]
        if net in RAILS:
            ys = [gate_y[RAILS[net]]]
            canvas.cut('Via3', x, ys[0], rename(net))
        else:
            ys = []
            ends.append((net, max(y for key, y in points if key == net)))
        for key, y in ends:
            low, high = sorted((SLOT[key], SLOT[f'{net}:riser']))
            end = max(0.145, (0.72 - high + low) / 2)
            canvas.box('Metal3', x0 + low - end, y - 0.1, x0 + high + end, y + 0.1, rename(net))
            canvas.cut('Via2', x0 + SLOT[key], y, rename(net))
            canvas.cut('Via3', x, y, rename(net))
            points.append((key, y))
            ys.append(y)
        canvas.box('Metal4', x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145, rename(net))


def draw_column(canvas, subckts, rules, cell, rows, x0=0.0, suffix=''):
    def rename(net):
        net = net.split(':')[0]
        return net if not suffix or net in SHARED else f'{net}{suffix}'

    periphery = draw_periphery(canvas, subckts, rules, x0, rename)
    y_array = math.ceil((periphery['top'] + 1.0) * 100 - 1e-6) / 100
    draw_array(canvas, x0, y_array, cell, rows, rename)
    points = periphery['points'] + [('RBL', y_array - 0.1), ('WBL', y_array - 0.1), ('D', 0.145), ('Q', 0.145)]
    decap = next(i for i in subckts['gc_column']['instances'] if i['model'] == 'cap_cmim')
    vref_strip = draw_decap(canvas, decap, x0, y_array)
    points.append(('VREF', vref_strip))
    gate_y = periphery['gate_y']
    draw_risers(canvas, x0, points, gate_y, rename)
    points.append(('ZERO', balance_outputs(points)))
    draw_tracks(canvas, x0, points, rename)

    # vdd spine of the array onto the upper well tie's rail, vss spine from the lowest tie up to the plate
    vdd_x = x0 + 1.40
    vdd_y = max(periphery['rails']['VDD'])
    canvas.box('Metal4', vdd_x - 0.1, vdd_y - 0.145, vdd_x + 0.1, y_array, 'VDD')
    canvas.cut('Via3', vdd_x, vdd_y, 'VDD')
    vss_x = x0 + SLOT['VSS']
    vss = periphery['rails']['VSS']
    canvas.box('Metal4', vss_x - 0.1, min(vss) - 0.145, vss_x + 0.1, max(vss) + 0.145, 'VSS')
    for y in vss:
        canvas.cut('Via3', vss_x, y, 'VSS')
    canvas.cut('Via4', vss_x, max(vss), 'VSS')

    if not suffix:
        for net in ('PRE', 'WEN', 'WB', 'SAE'):
            canvas.label('Metal3', x0 + 0.15, periphery['gate_y'][RAILS[net]], net)
        canvas.label('Metal3', x0 + 0.15, vref_strip, 'VREF')
        canvas.label('Metal3', x0 + 0.15, max(periphery['rails']['VDD']), 'VDD')
        canvas.label('Metal3', x0 + 0.15, max(vss), 'VSS')
        canvas.label('Metal2', x0 + SLOT['D'], 0.145, 'D')
        canvas.label('Metal2', x0 + SLOT['Q'], 0.145, 'Q')
    return {'y_array': y_array, 'height': y_array + rows * 3.28}


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / 'build/gds/gc_column.gds'
    rules = json.loads((ROOT / 'layout/rules.json').read_text())
    spice = ROOT / 'spice'
    subckts = read_subckts(spice / 'gc_column.spice', spice / 'gc_cell.spice',
                           spice / 'sense_amp.spice', spice / 'write_driver.spice')
    column = subckts['gc_column']
    cell = {i['name']: i for i in subckts['gc_cell']['instances']}
    rows = sum(1 for i in column['instances'] if i['model'] == 'gc_cell')
    try:
        single = Canvas(rules, 'gc_cell')
        geometry = draw_cell(single, 0, 0, cell)
        middle = geometry['pitch'] / 2
        single.label('Metal2', geometry['rbl_x'], middle, 'RBL')
        single.label('Metal2', geometry['wbl_x'], middle, 'WBL')
        single.label('Metal4', geometry['vdd_x'], middle, 'VDD')
        single.label('Metal5', geometry['plate'] / 2, middle, 'VSS')
        single.finish()
    except RuleError as error:
        print(f'layout: rule violation in gc_cell: {error}', file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    single.layout.write(str(out.parent / 'gc_cell.gds'))
    print(f'layout: wrote {out.parent / "gc_cell.gds"}')

    # the column, then two columns abutted, which must pass the same checks with their own nets apart
    for name, columns in (('gc_column', 1), ('gc_column_pair', 2)):
        canvas = Canvas(rules, name)
        try:
            for index in range(columns):
                draw_column(canvas, subckts, rules, cell, rows, index * PITCH, f'_{index}' if columns > 1 else '')
            canvas.finish()
        except RuleError as error:
            print(f'layout: rule violation in {name}: {error}', file=sys.stderr)
            return 1
        path = out if columns == 1 else out.parent / f'{name}.gds'
        canvas.layout.write(str(path))
        print(f'layout: wrote {path}')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
