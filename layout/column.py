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


def draw_array(canvas, y0, cell, rows):
    geometry = draw_cell(canvas, 0, y0, cell, 0)
    pitch = geometry['pitch']
    for k in range(1, rows):
        draw_cell(canvas, 0, y0 + k * pitch, cell, k)

    # bitlines and supply spine down into the periphery
    canvas.box('Metal2', geometry['rbl_x'] - 0.1, y0 - 1.0, geometry['rbl_x'] + 0.1, y0, 'RBL')
    canvas.box('Metal2', geometry['wbl_x'] - 0.1, y0 - 1.0, geometry['wbl_x'] + 0.1, y0, 'WBL')
    canvas.box('Metal4', geometry['vdd_x'] - 0.1, y0 - 1.0, geometry['vdd_x'] + 0.1, y0, 'VDD')
    return geometry


# periphery: one row of nmos and one of pmos, facing a channel of metal3 tracks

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


def fingers(devices, rules):
    match = rules['matching']
    by_name = {d['name']: d for d in devices}
    rows = {'n': [], 'p': []}
    paired = set()

    def split(dev, count):
        w, l = size(dev['params']['w']), size(dev['params']['l'])
        d, g, s, b = dev['nodes']
        return [{'name': dev['name'], 'w': round(w / count, 3), 'l': l, 'd': d, 'g': g, 's': s, 'b': b}
                for _ in range(count)]

    for first, second in match['pairs']:
        a, b = by_name[first], by_name[second]
        if a['params'] != b['params'] or a['model'] != b['model']:
            raise RuleError(f'matched pair {first} {second} differ in size or model')
        kind = 'p' if 'pmos' in a['model'] else 'n'
        rail = 'VDD' if kind == 'p' else 'VSS'
        fa, fb = split(a, 2), split(b, 2)
        dummy = dict(fa[0], name='dummy', d=rail, g=rail, s=rail, b=rail)
        order = {'A': iter(fa), 'B': iter(fb)}
        rows[kind].append(dict(dummy))
        rows[kind].extend(next(order[c]) for c in match['pattern'])
        rows[kind].append(dict(dummy))
        paired.update((first, second))
    for dev in devices:
        if dev['name'] in paired:
            continue
        kind = 'p' if 'pmos' in dev['model'] else 'n'
        rows[kind].extend(split(dev, math.ceil(size(dev['params']['w']) / 2.0 - 1e-9)))
    return rows


def check_matching(placed, rules):
    for first, second in rules['matching']['pairs']:
        a = [f for f in placed if f['name'] == first]
        b = [f for f in placed if f['name'] == second]
        if [(f['w'], f['l']) for f in a] != [(f['w'], f['l']) for f in b]:
            raise RuleError(f'{first} and {second} fingers differ')
        centre_a = sum(f['x'] for f in a) / len(a)
        centre_b = sum(f['x'] for f in b) / len(b)
        if abs(centre_a - centre_b) > 1e-6:
            raise RuleError(f'{first} and {second} do not share a centroid ({centre_a:.3f}, {centre_b:.3f})')
        xs = sorted(f['x'] for f in a + b)
        for end in (xs[0], xs[-1]):
            neighbours = [f for f in placed if f['name'] == 'dummy' and abs(abs(f['x'] - end) - f['pitch']) < 0.5]
            if not neighbours:
                raise RuleError(f'{first} and {second} lack a dummy beside the finger at {end:.3f}')


def draw_finger(canvas, finger, x0, edge, side):
    # side is +1 when the track channel lies above the finger, -1 below
    w, l = finger['w'], finger['l']
    gap = max(0.11, math.ceil((0.34 - l / 2) * 200 - 1e-6) / 200)
    xs = x0 + 0.15
    gate0 = x0 + 0.23 + gap
    xg = gate0 + l / 2
    xd = gate0 + l + gap + 0.08
    x1 = xd + 0.15
    far = edge - side * w
    low, high = min(far, edge), max(far, edge)
    tag = f'{finger["name"]}@{x0:.3f}'
    canvas.box('Activ', x0, low, x1, high, tag)
    poly_far = far - side * 0.18
    poly_near = edge + side * 0.18
    canvas.box('GatPoly', gate0, min(poly_far, poly_near), gate0 + l, max(poly_far, poly_near), finger['g'])
    pad0, pad1 = sorted((edge + side * 0.18, edge + side * 0.48))
    canvas.box('GatPoly', xg - 0.15, pad0, xg + 0.15, pad1, finger['g'])
    gate_y = edge + side * 0.33
    canvas.box('Cont', xg - 0.08, gate_y - 0.08, xg + 0.08, gate_y + 0.08, finger['g'])
    canvas.box('Metal1', xg - 0.155, gate_y - 0.155, xg + 0.155, gate_y + 0.155, finger['g'])
    count = int((w + 0.04) / 0.34 + 1e-9)
    start = low + (w - (count * 0.34 - 0.18)) / 2
    start = math.floor(start * 200 + 1e-6) / 200
    ends = {}
    for terminal, xc in (('s', xs), ('d', xd)):
        net = finger[terminal]
        for i in range(count):
            cy = start + i * 0.34
            canvas.box('Cont', xc - 0.08, cy, xc + 0.08, cy + 0.16, net)
        strip = max(w - 0.02, 0.45)
        a, b = sorted((edge - side * 0.02, edge - side * strip))
        canvas.box('Metal1', xc - 0.105, a, xc + 0.105, b, net)
        ends[terminal] = (xc, edge - side * 0.165)
    ends['g'] = (xg, gate_y)
    for terminal, (x, y) in ends.items():
        canvas.cut('Via1', x, y, finger[terminal])
    return x1, ends


def draw_periphery(canvas, subckts, rules, left, base):
    rows = fingers(flatten(subckts), rules)
    zone = {'RBL': ('Metal2', 0.80), 'VDD': ('Metal4', 1.40), 'VSS': ('Metal4', 2.20), 'WBL': ('Metal2', 3.01),
            'VREF': ('Metal4', 5.45)}
    order = []
    for net in ['VSS', 'VDD', 'RBL', 'WBL', 'VREF'] + [f[t] for k in 'np' for f in rows[k] for t in 'sgd']:
        if net not in order:
            order.append(net)
    track = {net: base + 1.0 + i * 0.5 for i, net in enumerate(order)}
    p_edge = base + 1.0 + (len(order) - 1) * 0.5 + 1.0
    stubs = []
    placed = []
    extent = {}
    for kind, edge, side in (('n', base, 1), ('p', p_edge, -1)):
        x = left
        for finger in rows[kind]:
            x1, ends = draw_finger(canvas, finger, x, edge, side)
            finger.update(kind=kind, x=x, pitch=x1 + 0.36 - x)
            placed.append(finger)
            for terminal, (tx, ty) in ends.items():
                stubs.append((finger[terminal], tx, ty, kind))
            x = x1 + 0.36
        extent[kind] = x - 0.36
    check_matching(placed, rules)

    # taps
    n_far = base - max(f['w'] for f in rows['n'])
    p_far = p_edge + max(f['w'] for f in rows['p'])
    p_rail = p_far + 0.3 + 0.13
    n_rail = n_far - 0.35 - 0.03 - 0.36
    for y0, net, kind, x0, x1 in ((p_rail, 'VDD', 'p', 1.0, extent['p']),
                                  (n_rail, 'VSS', 'n', 1.8, extent['n'])):
        canvas.box('Activ', x0, y0, x1, y0 + 0.36, f'tap_{kind}')
        for i in range(int((x1 - x0 - 0.14) // 0.5) + 1):
            cx = x0 + 0.15 + i * 0.5
            if cx + 0.15 <= x1:
                canvas.box('Cont', cx - 0.08, y0 + 0.10, cx + 0.08, y0 + 0.26, net)
        canvas.box('Metal1', x0 + 0.02, y0 + 0.05, x1 - 0.02, y0 + 0.31, net)
    canvas.box('pSD', left - 0.3, p_edge - 0.3, extent['p'] + 0.3, p_far + 0.3)
    canvas.box('NWell', 0.76, p_edge - 0.31, extent['p'] + 0.31, p_rail + 0.36 + 0.24)
    canvas.box('pSD', 1.77, n_rail - 0.03, extent['n'] + 0.03, n_rail + 0.39)

    # channel
    for net, x, y, kind in stubs:
        if kind == 'p':
            canvas.box('Metal2', x - 0.1, track[net] - 0.145, x + 0.1, y + 0.145, net)
            canvas.cut('Via2', x, track[net], net)
        else:
            canvas.pad('Metal2', x, y, net, 'down')
            canvas.cut('Via2', x, y, net)
            canvas.pad('Metal3', x, y, net, 'down')
            canvas.cut('Via3', x, y, net)
            canvas.box('Metal4', x - 0.1, y - 0.145, x + 0.1, track[net] + 0.145, net)
            canvas.cut('Via3', x, track[net], net)
    for net, y in track.items():
        xs = [x for n, x, _, _ in stubs if n == net]
        if net in zone:
            xs.append(zone[net][1])
        canvas.box('Metal3', min(xs) - 0.145, y - 0.1, max(max(xs) + 0.145, min(xs) + 0.6), y + 0.1, net)
        if '.' not in net and net != 'ZERO':
            canvas.label('Metal3', min(xs), y, net)
    return {'track': track, 'zone': zone, 'p_top': p_rail + 0.6, 'n_rail': n_rail, 'extent': extent,
            'placed': placed}


def connect(canvas, periphery, y_array):
    track, zone = periphery['track'], periphery['zone']
    p_mid = periphery['p_top'] - 0.6 + 0.18
    n_mid = periphery['n_rail'] + 0.18
    for net in ('RBL', 'WBL'):
        x = zone[net][1]
        canvas.box('Metal2', x - 0.1, track[net] - 0.145, x + 0.1, y_array, net)
        canvas.cut('Via2', x, track[net], net)
    x = zone['VDD'][1]
    canvas.box('Metal4', x - 0.1, track['VDD'] - 0.145, x + 0.1, y_array, 'VDD')
    canvas.cut('Via3', x, track['VDD'], 'VDD')
    canvas.via(x, p_mid, 1, 4, 'VDD')
    x = zone['VSS'][1]
    canvas.cut('Via4', x, y_array - 0.1, 'VSS')
    canvas.box('Metal4', x - 0.1, track['VSS'] - 0.145, x + 0.1, y_array - 0.005 + 0.05, 'VSS')
    canvas.cut('Via3', x, track['VSS'], 'VSS')
    canvas.cut('Via1', x, n_mid, 'VSS')
    canvas.box('Metal2', x - 0.1, n_mid - 0.145, x + 0.1, track['VSS'] + 0.145, 'VSS')
    canvas.cut('Via2', x, track['VSS'], 'VSS')


def draw_decap(canvas, cap, periphery):
    # plate tied to the nmos row's substrate tap
    w, l = size(cap['params']['w']), size(cap['params']['l'])
    enclosure = canvas.rules['enclosure']['Metal5_MIM']['value']
    x0 = 6.0
    n_mid = periphery['n_rail'] + 0.18
    top = n_mid + 1.0
    bottom = top - l - 2 * enclosure
    top_net, bottom_net = cap['nodes']
    canvas.box('Metal5', x0, bottom, x0 + l + 2 * enclosure, top, bottom_net)
    canvas.box('MIM', x0 + enclosure, bottom + enclosure, x0 + enclosure + w, top - enclosure, top_net)
    via_x = x0 + enclosure + 0.36
    y = bottom + enclosure + 0.36
    while y + 0.42 <= top - enclosure - 0.36 + 1e-9:
        canvas.box('Vmim', via_x, y, via_x + 0.42, y + 0.42, top_net)
        y += 0.84
    island = x0 - 0.24 - 0.62
    canvas.box('TopMetal1', island - 0.32, bottom + enclosure + 0.0, via_x + 0.84, top - enclosure, top_net)
    canvas.box('Metal5', island, top - 3.0, island + 0.62, top + 0.3, top_net)
    canvas.box('TopVia1', island + 0.1, top - 2.5, island + 0.52, top - 2.08, top_net)
    x = periphery['zone'][top_net][1]
    canvas.cut('Via4', x, top, top_net)
    canvas.box('Metal4', x - 0.1, top - 0.145, x + 0.1, periphery['track'][top_net] + 0.145, top_net)
    canvas.cut('Via3', x, periphery['track'][top_net], top_net)
    canvas.via(10.0, n_mid, 1, 5, bottom_net)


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

    canvas = Canvas(rules, 'gc_column')
    try:
        periphery = draw_periphery(canvas, subckts, rules, 7.0, 20.0)
        y_array = periphery['p_top'] + 2.0
        y_array = math.ceil(y_array * 100) / 100
        draw_array(canvas, y_array, cell, rows)
        connect(canvas, periphery, y_array)
        decap = next(i for i in column['instances'] if i['model'] == 'cap_cmim')
        draw_decap(canvas, decap, periphery)
        canvas.finish()
    except RuleError as error:
        print(f'layout: rule violation: {error}', file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(out))
    print(f'layout: wrote {out}')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
