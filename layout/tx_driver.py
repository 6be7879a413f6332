#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tx_driver.py: drawn six-tap line driver and its current paths
# ----------------------------------------------------------------------------

import json
import math
import os
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, 'build', 'layout')
PDK = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2')

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

POLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN = {2: (10, 2, 10, 25), 3: (30, 2, 30, 25), 4: (50, 2, 50, 25), 5: (67, 2, 67, 25), 6: (126, 2, 126, 25)}

# ----------------------------------------------------------------------------
# Kit current rules and high-corner resistances
# ----------------------------------------------------------------------------

# Current rules from the kit's sg13g2_tech.lef (DCCURRENTDENSITY AVERAGE), in
# mA per cut and mA per um. Resistances from the high-end corner style of
# the kit's Magic extraction rules (ihp-sg13g2-extract.tech): ohm per cut and
# ohm per square.
CUT_MA = {'via': 0.4, 'topvia1': 1.4}
TRACK_MA = {'metal1': 1.0, 'metal2-5': 2.0, 'topmetal1': 15.0}
CUT_OHM = {'via': 20.0, 'topvia1': 4.0}
SHEET_OHM = {'metal1': 0.135, 'metal2-5': 0.103}

# The tails run at most about 5 % above their typical current, at the fast
# corner (driver alone: 971.8 mVppd into 43 ohm against 50 ohm), and every
# path is sized for 10 % above.
HOT = 1.10
PRESET_MA = 24.0               # largest legal preset sum, all of it on one line
TERM_SHARE = 50.0 / (50.0 + 43.0)   # termination's part of the line current, rsil at its lowest
REF_MA = 1.0 * HOT             # each reference's mirror, cascode and PMOS diode
HELPER_MA = 0.1 * HOT          # each reference's base helper
STACK_MA = 0.5 * HOT           # cascode gate stack


def cuts_for(ma, kind='via'):
    return max(1, math.ceil(ma / CUT_MA[kind] - 1e-9))


def width_for(ma, least=0.3):
    return max(least, math.ceil(ma / TRACK_MA['metal2-5'] * 10 - 1e-6) / 10)


def copy_sizes(units):
    """Current, Metal2 to Metal5 width and cuts of a reference's copy path."""
    ma = REF_MA * units / 31
    return ma, width_for(ma), max(2, cuts_for(ma))


# Cuts and widths of the references' own paths and the stack's path
REF_CUTS, REF_WIDTH, STACK_CUTS = cuts_for(REF_MA), width_for(REF_MA), cuts_for(STACK_MA)
REF_PATHS = dict(mirror_riser=(2, 2, 0.6), switch_to_rail=(2, 2, None), switch_to_sr=(3, 1, None),
                 replica_collector=(2, 2, 0.7), replica_emitter=(1, 4, 0.8))

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer[0], datatype=layer[1]))


def array(size, space, count):
    return count * size + (count - 1) * space


def via(cell, x, y, lo, hi, cols=1, rows=1, pad=0.4, enc=(0.05, 0.05)):
    """Stacked cut arrays from metal lo to metal hi centred on (x, y); returns cuts per level."""
    for level in range(lo, hi):
        if level == 5:
            size, space, low, high = 0.42, 0.42, (0.1, 0.1), (0.42, 0.42)
        else:
            size, space = 0.19, (0.29 if cols > 3 and rows > 3 else 0.22)
            low = high = enc
        width, height = array(size, space, cols), array(size, space, rows)
        for i in range(cols):
            for j in range(rows):
                cx, cy = x - width / 2 + i * (size + space), y - height / 2 + j * (size + space)
                box(cell, VIA[level], cx, cy, cx + size, cy + size)
        for metal, grow in ((level, low), (level + 1, high)):
            least = 1.64 if metal == 6 else pad
            half_w, half_h = max(width / 2 + grow[0], least / 2), max(height / 2 + grow[1], least / 2)
            box(cell, METAL[metal], x - half_w, y - half_h, x + half_w, y + half_h)
    return cols * rows


def fit(length, size=0.19, space=0.22, margin=0.1):
    return max(1, int((length - margin + space) // (size + space)))


def fill(width, height):
    """Columns and rows of cuts that fit a width by a height, at the wider space of large arrays."""
    cols, rows = fit(width), fit(height)
    if cols > 3 and rows > 3:
        cols, rows = fit(width, space=0.29), fit(height, space=0.29)
    return cols, rows


def label(cell, metal, net, x0, y0, x1, y1):
    layer, datatype, text_layer, text_type = PIN[metal]
    box(cell, (layer, datatype), x0, y0, x1, y1)
    cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=text_layer, texttype=text_type))


def place(parent, child, x, y, mirror=False):
    parent.add(gdstk.Reference(child, (snap(x), snap(y)), x_reflection=mirror))


def riser(cell, x, y0, y1, metal=2, width=0.3):
    box(cell, METAL[metal], x - width / 2, y0, x + width / 2, y1)


def trunk(cell, y, x0, x1, metal=3, width=0.3):
    box(cell, METAL[metal], x0, y - width / 2, x1, y + width / 2)


ON_TRACK = dict(pad=0, enc=(0.05, 0.055))
GATE, NPN = dict(pad=0.29), dict(pad=0, enc=(0.05, 0.005))


def tie(cell, x, y0, y1, dev=None, net=None, width=0.3, hi=3):
    """Metal2 riser over y0 to y1, with cuts from Metal1 at a terminal (y, cut options) and up onto a trunk."""
    if dev:
        via(cell, x, dev[0], 1, 2, **dev[1])
    riser(cell, x, y0, y1, width=width)
    if net is not None:
        y, options = net if isinstance(net, tuple) else (net, ON_TRACK)
        via(cell, x, y, 2, hi, **options)


def column(cell, x, y0, y1, stacks, width=0.4):
    """Metal4 column over y0 to y1, with a stack of cuts at each (y, lowest metal, options)."""
    box(cell, METAL[4], x - width / 2, y0, x + width / 2, y1)
    for y, lo, options in stacks:
        via(cell, x, y, lo, 4, **options)

# ----------------------------------------------------------------------------
# Current path figures
# ----------------------------------------------------------------------------

paths = []


def path(name, ma, cuts=None, width=None, kind='via', metal='metal2-5', drop=None):
    """Records one drawn path: cuts a level or track width, and its current at the hot corner."""
    if any(entry['name'] == name for entry in paths):
        return
    paths.append(dict(name=name, ma=ma, cuts=cuts, width=width, kind=kind, metal=metal, drop=drop))


def path_figures():
    lines = []
    for entry in paths:
        name = entry['name']
        lines.append(f'{name}_ma = {entry["ma"]:.3f}')
        if entry['cuts']:
            lines += [f'{name}_cuts = {entry["cuts"]}', f'{name}_ma_per_cut = {entry["ma"] / entry["cuts"]:.3f}']
        if entry['width']:
            lines += [f'{name}_width_um = {entry["width"]:.2f}', f'{name}_ma_per_um = {entry["ma"] / entry["width"]:.3f}']
        if entry['drop'] is not None:
            lines.append(f'{name}_drop_mv = {entry["drop"]:.3f}')
    classes = [('ma_per_cut', 'cuts', 'kind', 'via'), ('ma_per_topvia1_cut', 'cuts', 'kind', 'topvia1'),
               ('ma_per_um_metal1', 'width', 'metal', 'metal1'), ('ma_per_um_metal2_5', 'width', 'metal', 'metal2-5'),
               ('ma_per_um_topmetal1', 'width', 'metal', 'topmetal1')]
    for figure, key, field, value in classes:
        worst = max(entry['ma'] / entry[key] for entry in paths if entry[key] and entry[field] == value)
        lines.append(f'largest_{figure} = {worst:.3f}')
    lines += [
        f'largest_drop_mv = {max(e["drop"] for e in paths if e["name"].endswith("unit_to_rail")):.3f}',
        f'switch_width_um = {sum(31 * TAPS[tap]["ws"] * TAPS[tap]["ng"] for index, tap, half in ORDER):.2f}',
    ]
    return lines

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

variants = []


def variant(name, pcell, **params):
    if name not in [entry[0] for entry in variants]:
        variants.append([name, pcell, params])
    return name


def rppd(w, l):
    return variant(f'rppd_{w:g}x{l:g}', 'rppd', w=f'{w:g}u', l=f'{l:g}u', b=0)


def mos(pcell, ws, l, ng):
    return variant(f'{pcell.lower()}_{ws:g}x{l:g}x{ng}', pcell, w=f'{ws * ng:g}u', l=f'{l:g}u', ng=ng)


def well_tie(kind):
    return variant(f'{kind}_1x1', f'{kind}1', w='1u', l='1u')


def make_devices():
    os.makedirs(BUILD, exist_ok=True)
    spec, out = os.path.join(BUILD, 'devices.json'), os.path.join(BUILD, 'devices.gds')
    json.dump(variants, open(spec, 'w'), indent=1)
    env = dict(os.environ, KLAYOUT_PATH=os.path.join(PDK, 'libs.tech', 'klayout'))
    run = subprocess.run(['klayout', '-zz', '-r', os.path.join(ROOT, 'layout', 'devices.py'),
                          '-rd', f'spec={spec}', '-rd', f'out={out}'], env=env, capture_output=True, text=True)
    if run.returncode != 0 or not os.path.exists(out):
        sys.exit(f'tx_driver: KLayout failed on devices.py\n{run.stdout}\n{run.stderr}')
    cells = {cell.name: cell for cell in gdstk.read_gds(out).cells}
    missing = [entry[0] for entry in variants if entry[0] not in cells]
    if missing:
        sys.exit(f'tx_driver: devices.gds lacks {missing}')
    return cells


class Recorder(dict):
    """Stands in for the device cells on a first pass, which only records the variants."""

    def __missing__(self, name):
        return gdstk.Cell(name)


def finger_pitch(l):
    return l + 0.38


def gate_bar(cell, x, y, l, ng):
    """Poly bar joining a MOS device's fingers below its active area; returns the finger centres."""
    pitch = finger_pitch(l)
    fingers = [x + 0.34 + i * pitch + l / 2 for i in range(ng)]
    left, right = x + 0.34, x + 0.34 + (ng - 1) * pitch + l
    box(cell, POLY, min(left, fingers[0] - 0.15), y - 0.48, max(right, fingers[-1] + 0.15), y - 0.18)
    for cx in fingers:
        box(cell, CONT, cx - 0.08, y - 0.41, cx + 0.08, y - 0.25)
    box(cell, METAL[1], min(fingers) - 0.2, y - 0.48, max(fingers) + 0.6, y - 0.18)
    return fingers


def strip_via(cell, x, y):
    box(cell, METAL[1], x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    via(cell, x, y, 1, 2, pad=0.29)


def mos_bars(cell, x, y, ws, l, ng, bar=0.4):
    """Source bar (even strips) near the bottom and drain bar (odd strips) near the top, on Metal2."""
    strips = [x + 0.15 + i * finger_pitch(l) for i in range(ng + 1)]
    for i, sx in enumerate(strips):
        strip_via(cell, sx, y + ws - 0.25 if i % 2 else y + 0.25)
    box(cell, METAL[2], min(strips[0::2]) - 0.15, y + 0.05, max(strips[0::2]) + 0.15, y + 0.05 + bar)
    box(cell, METAL[2], min(strips[1::2]) - 0.15, y + ws - 0.05 - bar, max(strips[1::2]) + 0.15, y + ws - 0.05)
    return strips


def cut_strip(cell, x, y0, y1, first, count):
    """Metal1 over a source or drain strip with a column of Via1 cuts from first upwards."""
    box(cell, METAL[1], x - 0.105, y0, x + 0.105, y1)
    for k in range(count):
        box(cell, VIA[1], x - 0.095, first + k * 0.41, x + 0.095, first + k * 0.41 + 0.19)

# ----------------------------------------------------------------------------
# Tail units
# ----------------------------------------------------------------------------

# Unit current, resistor, switch fingers and pair cells per bit of each tap.
# Every unit has its own share of its bit's switch beside its resistor, so a
# unit's current reaches the ground plane without leaving the unit.
TAPS = {
    '6ma':  dict(full=6.0, rw=1.0, rl=3.73, ws=3.0, ng=1, pairs=[1, 1, 1, 1, 2]),
    '12ma': dict(full=12.0, rw=1.0, rl=1.73, ws=6.0, ng=1, pairs=[1, 1, 1, 2, 3]),
    '20ma': dict(full=20.0, rw=2.0, rl=2.12, ws=5.0, ng=2, pairs=[1, 1, 2, 3, 5]),
}

# Tail units, 4 rows of 8, row 0 on top. Bit 4 takes the even squares; the
# lower bits and the dummy take the odd ones in pairs turned about the centre,
# so bit 4 and bits 0 to 3 share a centroid (the dummy sits next to bit 0).
ARRAY = [
    [4, 3, 4, 2, 4, 3, 4, 3],
    [3, 4, 1, 4, 0, 4, 2, 4],
    [4, 2, 4, 'd', 4, 1, 4, 3],
    [3, 4, 3, 4, 2, 4, 3, 4],
]

PAIR_PITCH = 6.3          # neighbouring pairs share one side of the substrate ring
X_FIRST = 3.6             # first device centre from the tap's left edge
NEAR, FAR = 5.8, 12.3     # collector lines above the pairs, 3 um wide and 3.5 um apart
TRACK_START = 1.3         # right of the gnd column at x = 0.6
SPACE = 0.24              # Metal2 to Metal5 space beside a line wider than 0.39 um
SLIT = 0.6                # plane slits: Metal2 space beside a line wider than 10 um over a run of more than 10 um
THIN = 0.51               # pitch of the 0.3 um switch and gate tracks


def up(value):
    return math.ceil(value * 100 - 1e-6) / 100


def unit_ma(tap):
    return TAPS[tap]['full'] / 31 * HOT


def switch_geometry(tap):
    """Switch origin, finger strips and the drain bar of a unit, in the unit's frame."""
    spec = TAPS[tap]
    xn = 4.1 + spec['rw'] + 0.8
    bar = spec['rl'] - 0.47
    y0 = bar - 0.2 - spec['ws']
    strips = [xn + 0.15 + i * finger_pitch(0.13) for i in range(spec['ng'] + 1)]
    gate = xn + 0.34 + (spec['ng'] - 1) * finger_pitch(0.13) + 0.065 + 0.45
    return dict(xn=xn, y0=y0, bar=bar, strips=strips, gate=gate, drain=gate + 0.6, right=gate + 0.9)


def ring_ties(cell, x, y, bottom, top):
    """Contacts on the left side of an npn13G2's substrate ring, and its gnd strip."""
    for i in range(13):
        cy = y - 2.9 + 0.5 * i
        box(cell, CONT, x - 2.98, cy, x - 2.82, cy + 0.16)
    box(cell, METAL[1], x - 3.03, bottom, x - 2.77, top)


def strap(cell, x, y):
    """Emitter to resistor on Metal1, clear of the base and collector bars."""
    box(cell, METAL[1], x, y - 0.84, x + 4.12, y + 0.77)
    box(cell, METAL[1], x + 3.9, y - 1.03, x + 4.3, y - 0.73)


made = {}


def unit_cell(name, tap, kit, devices, kind):
    """npn13G2 with its emitter resistor; kind 'switched' adds its switch, 'dummy' ties it to gnd."""
    if name in made:
        return made[name]
    spec = TAPS[tap]
    rw, rl = spec['rw'], spec['rl']
    cell = made[name] = gdstk.Cell(name)
    place(cell, kit['npn13G2'], 0, 0)
    place(cell, devices[rppd(rw, rl)], 4.1, -0.6)
    ring_ties(cell, 0, 0, -3.42, 3.78)
    if kind != 'switched':
        strap(cell, 0, 0)
    if kind == 'dummy':
        box(cell, METAL[1], -3.03, 1.01, -0.9, 1.25)
        box(cell, METAL[1], -3.03, -1.26, -0.95, -1.02)
        box(cell, METAL[1], -3.03, -0.3, -0.35, 0.3)
        box(cell, METAL[1], 4.12, -1.03, 4.1 + rw - 0.02, rl - 0.17)
    if kind != 'switched':
        return cell

    # switch share: drains to the resistor's far end, sources down into the plane
    geo = switch_geometry(tap)
    xn, y0, ws, ng = geo['xn'], geo['y0'], spec['ws'], spec['ng']
    place(cell, devices[mos('nmos', ws, 0.13, ng)], xn, y0)
    box(cell, METAL[1], 4.12, geo['bar'], geo['drain'] + 0.2, geo['bar'] + 0.8)
    for i, sx in enumerate(geo['strips']):
        if i % 2:
            box(cell, METAL[1], sx - 0.08, y0 + ws - 0.1, sx + 0.08, geo['bar'] + 0.1)
            continue
        cut_strip(cell, sx, y0, y0 + ws, y0 + 0.35, fit(ws - 0.35, margin=0.05))
    gate_bar(cell, xn, y0, 0.13, ng)
    via(cell, geo['gate'], y0 - 0.33, 1, 2, pad=0.29)
    via(cell, geo['drain'], geo['bar'] + 0.4, 1, 2, pad=0.29)
    return cell



# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------


def tap_cell(tap, near, kit, devices, floor=None):
    """One tap: pair row, pair channel, tail array with switch shares, buses and keep-alives."""
    spec = TAPS[tap]
    pairs, unit = spec['pairs'], unit_ma(tap)
    cell = gdstk.Cell(f'tap_{tap}_{near}')
    geo = switch_geometry(tap)
    unit_pitch = math.ceil((geo['right'] + 3.35 + 0.3) * 2) / 2
    switched = unit_cell(f'unit_{tap}', tap, kit, devices, 'switched')
    dummy = unit_cell(f'dummy_{tap}', tap, kit, devices, 'dummy')
    bit_ma = [unit * 2 ** bit for bit in range(5)]
    row_units = [max(row.count(bit) for row in ARRAY) for bit in range(5)]
    row_ma = [unit * row_units[bit] for bit in range(5)]

    # pair channel: base lines, then each bit's emitter line sized for its current
    pair_ma = [bit_ma[bit] / pairs[bit] for bit in range(5)]
    pair_rows = [math.ceil(cuts_for(pair_ma[bit]) / 3) for bit in range(5)]
    widths = [0.3, 0.3] + [up(max(bit_ma[b] / TRACK_MA['metal2-5'], array(0.19, 0.22, pair_rows[b]) + 0.11, 0.7))
                           for b in range(4, -1, -1)]
    centres, channel_low = [], -1.75
    for width in widths:
        centres.append(channel_low - width / 2)
        channel_low -= width + SPACE
    channel_low += SPACE
    channel = dict(dp=centres[0], dn=centres[1], **{f'e{b}': centres[6 - b] for b in range(5)})
    channel_width = dict(dp=0.3, dn=0.3, **{f'e{b}': widths[6 - b] for b in range(5)})

    # pair row, each bit's cells in p n n p order
    order = []
    for bit in range(4, -1, -1):
        for i in range(pairs[bit]):
            order += [(bit, 'p'), (bit, 'n')] if i % 2 == 0 else [(bit, 'n'), (bit, 'p')]
    pair_x = [X_FIRST + i * PAIR_PITCH for i in range(len(order))]
    for x, (bit, side) in zip(pair_x, order):
        place(cell, kit['npn13G2'], x, 0)
        ring_ties(cell, x, 0, -3.9, 3.3)
        net = 'txn' if side == 'p' else 'txp'
        line, stub = (NEAR if net == near else FAR), x + (0.75 if net == 'txn' else -0.75)
        box(cell, METAL[1], x - 0.925, 1.01, x + 0.925, 2.05)
        collector = via(cell, x, 1.53, 1, 4, cols=4, rows=2, pad=0)
        box(cell, METAL[4], stub - 0.6, 1.2, stub + 0.6, line)
        via(cell, stub, line, 4, 5, cols=2, rows=4, pad=0)
        via(cell, stub, line, 5, 6, cols=2)
        base = channel['dp' if side == 'p' else 'dn']
        tie(cell, x - 0.8, base - 0.15, -1.045, dev=(-1.145, NPN), net=base)
        emitter = channel[f'e{bit}']
        box(cell, METAL[2], x - 0.38, emitter - channel_width[f'e{bit}'] / 2, x + 0.925, -0.5)
        via(cell, x + 0.27, emitter, 2, 3, cols=3, rows=pair_rows[bit], pad=0)
    box(cell, METAL[1], pair_x[0] - 3.03, -3.9, pair_x[-1] + 3.15, -3.5)
    top_ma = max(pair_ma)
    path(f'{tap}_pair_collector', top_ma, cuts=collector)
    path(f'{tap}_pair_collector_stub', top_ma, width=1.2)
    path(f'{tap}_pair_collector_via4', top_ma, cuts=8)
    path(f'{tap}_pair_collector_topvia1', top_ma, cuts=2, kind='topvia1')
    path(f'{tap}_pair_emitter_riser', top_ma, width=1.305)
    path(f'{tap}_pair_emitter_via2', top_ma, cuts=min(3 * pair_rows[b] for b in range(5) if pair_ma[b] == top_ma))
    for b in range(5):
        path(f'{tap}_emitter_line_bit{b}', bit_ma[b], width=channel_width[f'e{b}'])

    # rows of units: emitter lines above each row, base line and switch and gate lines below
    e_widths = [up(max(row_ma[b] / TRACK_MA['metal2-5'], 0.4)) for b in range(4, -1, -1)]
    e_span = sum(e_widths) + 4 * SPACE
    row_pitch = math.ceil((1.6 + e_span + 7.54) * 10) / 10
    array_top = channel_low - 0.6 - 1.6 - e_span
    columns = [X_FIRST + c * unit_pitch for c in range(8)]
    rows = [array_top - r * row_pitch for r in range(4)]
    bus_first = columns[-1] + geo['right'] + 1.2
    thin_bus = {name: bus_first + 0.8 * k for k, name in enumerate([f's{b}' for b in range(5)] + [f'm{b}' for b in range(5)])}
    x = thin_bus['m4'] + 0.8
    wide_bus = {}
    for name, width in [('nb', 0.4)] + [(f'e{b}', up(max(bit_ma[b] / TRACK_MA['metal2-5'], 1.2))) for b in range(5)]:
        wide_bus[name] = (x, x + width)
        x += width + SPACE
    width = math.ceil((max(x, pair_x[-1] + 3.35) + 0.6) / PAIR_PITCH) * PAIR_PITCH

    def local(b):
        return {'e': 1.6 + sum(e_widths[:4 - b]) + (4 - b) * SPACE + e_widths[4 - b] / 2,
                's': -2.5 - THIN * b, 'm': -2.5 - THIN * (5 + b)}

    for r, y in enumerate(rows):
        for c, x in enumerate(columns):
            bit = ARRAY[r][c]
            box(cell, VIA[1], x - 2.995, y - 3.095, x - 2.805, y - 2.905)
            if bit == 'd':
                place(cell, dummy, x, y)
                continue
            place(cell, switched, x, y)
            strap(cell, x, y)
            offsets = local(bit)
            tie(cell, x, y + 1.03, y + offsets['e'] + 0.2, (y + 1.13, dict(cols=4, **NPN)),
                (y + offsets['e'], dict(cols=2, **ON_TRACK)), width=0.7)
            tie(cell, x - 0.8, y - 2.05, y - 1.045, dev=(y - 1.145, NPN), net=y - 1.9)
            drain, gate = x + geo['drain'], x + geo['gate']
            for at, y0, y1, line in ((drain, offsets['s'] - 0.15, geo['bar'] + 0.4, offsets['s']),
                                     (gate, offsets['m'], geo['y0'] - 0.33, offsets['m'])):
                tie(cell, at, y + y0, y + y1, net=y + line, width=0.29, hi=4)
                trunk(cell, y + line, at - 0.25, at + 0.25)
        trunk(cell, y - 1.9, TRACK_START, wide_bus['nb'][1])
        via(cell, sum(wide_bus['nb']) / 2, y - 1.9, 3, 4, **ON_TRACK)
        for b in range(5):
            offsets = local(b)
            x0, x1 = wide_bus[f'e{b}']
            trunk(cell, y + offsets['e'], TRACK_START, x1, width=e_widths[4 - b])
            via(cell, (x0 + x1) / 2, y + offsets['e'], 3, 4, *fill(x1 - x0, e_widths[4 - b]), pad=0)
            for kind in 'sm':
                trunk(cell, y + offsets[kind], TRACK_START, thin_bus[f'{kind}{b}'] + 0.3, metal=4)
                via(cell, thin_bus[f'{kind}{b}'], y + offsets[kind], 4, 5, **ON_TRACK)
    path(f'{tap}_unit_collector', unit, cuts=2)
    path(f'{tap}_unit_collector_riser', unit, width=0.7)
    for b in range(5):
        path(f'{tap}_row_emitter_line_bit{b}', row_ma[b], width=e_widths[4 - b])
        x0, x1 = wide_bus[f'e{b}']
        path(f'{tap}_emitter_bus_bit{b}', bit_ma[b], width=x1 - x0)
        path(f'{tap}_row_to_bus_bit{b}', row_ma[b], cuts=math.prod(fill(x1 - x0, e_widths[4 - b])))
        path(f'{tap}_bus_to_channel_bit{b}', bit_ma[b], cuts=math.prod(fill(x1 - x0, channel_width[f'e{b}'])))

    # emitter buses from the rows up to the pair channel
    for b in range(5):
        x0, x1 = wide_bus[f'e{b}']
        box(cell, METAL[4], x0, rows[-1] + local(b)['e'] - e_widths[4 - b] / 2, x1,
            channel[f'e{b}'] + channel_width[f'e{b}'] / 2)
        via(cell, (x0 + x1) / 2, channel[f'e{b}'], 3, 4, *fill(x1 - x0, channel_width[f'e{b}']), pad=0)
        trunk(cell, channel[f'e{b}'], TRACK_START, max(x1, pair_x[-1] + 1.0), width=channel_width[f'e{b}'])
    for name in ('dp', 'dn'):
        trunk(cell, channel[name], TRACK_START, pair_x[-1] + 3.0)

    # keep-alive sinks under the array, switch lines, bias and base lines
    low = rows[-1] - 2.5 - THIN * 9 - 1.0
    s_lines = [low - 0.6 * b for b in range(5)]
    base = s_lines[-1] - 1.6
    nbias_y, nb_y, edge = base - 1.2, base - 1.8, snap(base - 2.4)
    if floor is None:
        return cell, dict(edge=edge)
    edge = floor
    for b in range(5):
        trunk(cell, s_lines[b], TRACK_START, thin_bus[f's{b}'] + 0.3)
        via(cell, thin_bus[f's{b}'], s_lines[b], 3, 5, **ON_TRACK)
        trunk(cell, s_lines[b], thin_bus[f's{b}'] - 0.25, thin_bus[f's{b}'] + 0.25, metal=4)
        x = TRACK_START + 1.0 + 4.2 * b
        place(cell, devices[mos('nmos', 0.3, 2.0, 1)], x, base)
        box(cell, METAL[1], x + 0.07, base - 0.5, x + 0.23, base + 0.3)
        box(cell, METAL[1], x + 0.045, base - 0.8, x + 0.255, base - 0.5)
        box(cell, VIA[1], x + 0.055, base - 0.75, x + 0.245, base - 0.56)
        box(cell, METAL[1], x + 2.45, base, x + 2.61, base + 1.0)
        strip_via(cell, x + 2.53, base + 0.85)
        tie(cell, x + 2.53, base + 0.7, s_lines[b] + 0.15, net=s_lines[b])
        box(cell, POLY, x + 0.8, base - 0.48, x + 1.9, base - 0.18)
        box(cell, CONT, x + 1.27, base - 0.41, x + 1.43, base - 0.25)
        box(cell, METAL[1], x + 1.1, base - 0.48, x + 1.6, base - 0.18)
        tie(cell, x + 1.35, nbias_y - 0.15, base - 0.33, dev=(base - 0.33, GATE), net=nbias_y)
        riser(cell, thin_bus[f'm{b}'], edge, rows[0] - 2.5 - THIN * (5 + b) + 0.2, metal=5, width=0.4)
        riser(cell, thin_bus[f's{b}'], s_lines[b] - 0.2, rows[0] - 2.5 - THIN * b + 0.2, metal=5, width=0.4)
    trunk(cell, nbias_y, TRACK_START, width - 0.5)
    trunk(cell, nb_y, TRACK_START, width - 0.5)
    x = sum(wide_bus['nb']) / 2
    riser(cell, x, nb_y - 0.2, rows[0] - 1.7, metal=4, width=0.4)
    via(cell, x, nb_y, 3, 4, **ON_TRACK)

    # ground plane on Metal2 over the array down to the tap's edge, around every other net
    plane_top = snap(channel_low - 0.3)
    gnd_column = gdstk.rectangle((0, plane_top), (1.0, -3.5))
    box(cell, VIA[1], 0.505, -3.795, 0.695, -3.605)
    box(cell, METAL[1], 0.2, -3.9, 1.0, -3.5)
    region = [gdstk.rectangle((0, edge), (width, plane_top)), gnd_column]
    others = cell.get_polygons(layer=METAL[2][0], datatype=METAL[2][1])
    keep_out = gdstk.offset(gdstk.offset(others, 0.41, join='miter'), -0.11, join='miter')
    slits = [snap(columns[c] - 2.2) for c in range(1, 8, 2)]
    slits += [snap(bus_first - 0.6 + 20 * k) for k in range(int((width - bus_first) // 20) + 1)]
    keep_out += [gdstk.rectangle((x - SLIT / 2, edge - 1), (x + SLIT / 2, plane_top + 1)) for x in slits]
    plane = gdstk.boolean(region, keep_out, 'not')
    plane = gdstk.offset(gdstk.offset(plane, -0.11, join='miter'), 0.11, join='miter')
    plane = [gdstk.Polygon([(snap(px), snap(py)) for px, py in polygon.points], *METAL[2]) for polygon in plane]
    cell.add(*plane)

    # drop from the top row's units to the edge through the plane, as a ladder of slices
    drop, step = 0.0, 0.25
    entry = [y + geo['y0'] + spec['ws'] / 2 for y in rows]
    y = edge
    while y < entry[0]:
        strip = gdstk.rectangle((-1, y), (width + 1, y + 0.01))
        across = sum(p.area() for p in gdstk.boolean(plane, strip, 'and')) / 0.01
        above = sum(unit * sum(1 for bit in ARRAY[r] if bit != 'd') for r in range(4) if entry[r] > y)
        drop += above * SHEET_OHM['metal2-5'] * step / across
        y += step
    cuts = (spec['ng'] // 2 + 1) * fit(spec['ws'] - 0.35, margin=0.05)
    strap_drop = unit * SHEET_OHM['metal1'] * 3.8 / 1.61
    drain_drop = unit * SHEET_OHM['metal1'] * (geo['strips'][1] - 4.1 - spec['rw'] / 2) / 0.8
    cut_drop = unit * CUT_OHM['via'] / cuts
    path(f'{tap}_unit_strap', unit, width=1.61, metal='metal1', drop=strap_drop)
    path(f'{tap}_unit_drain', unit, width=0.8, metal='metal1', drop=drain_drop)
    path(f'{tap}_unit_source', unit, cuts=cuts, drop=cut_drop)
    path(f'{tap}_plane', unit * 31, drop=drop)
    path(f'{tap}_unit_to_rail', unit, drop=strap_drop + drain_drop + cut_drop + drop)

    ports = dict(width=width, edge=edge, gates={f'm{b}': thin_bus[f'm{b}'] for b in range(5)},
                 nbias=nbias_y, nb=nb_y, dp=channel['dp'], dn=channel['dn'])
    return cell, ports

# ----------------------------------------------------------------------------
# Tail references and the cascode gate stack
# ----------------------------------------------------------------------------

# PMOS copy units, reference drop resistor, unit resistor and switch replica
REFS = {
    'a': dict(tap='6ma', units=6, rcw=0.5, rcl=7.17, sww=3.0),
    'b': dict(tap='12ma', units=12, rcw=1.0, rcl=7.13, sww=6.0),
    'c': dict(tap='20ma', units=20, rcw=1.0, rcl=4.17, sww=10.0),
}


def head_via(cell, x, y, ma, w, outward, hi=2):
    """Cuts on a resistor head for its current, rows stepping away from the body; returns cuts and the array's centre."""
    cols = 1 if w < 1.0 else 2
    rows = math.ceil(cuts_for(ma) / cols)
    y += outward * (array(0.19, 0.22, rows) - 0.19) / 2
    via(cell, x, y, 1, hi, cols, rows, pad=0, enc=(0.05, 0.055))
    return cols * rows, y


# Trunks of a reference on Metal3, as (centre, width, left end, right end); sr,
# nc and cr are wide for the copy current and vcc is the plate under the diode's
# sources. The ports are the trunks that reach the cell's right edge.
EDGE = 53.0
TRUNKS = dict(vdd=(0.6, 0.3, TRACK_START, EDGE), ncg=(1.2, 0.3, TRACK_START, EDGE), nbias=(1.8, 0.3, TRACK_START, EDGE),
              sr=(13.9, 1.3, 3.0, 30.2), nb=(15.0, 0.3, 3.0, EDGE), ch=(15.6, 0.3, 3.0, 30.2),
              nc_low=(16.5, 0.9, 3.0, 30.2), cr=(24.2, 1.1, 3.0, 30.2), nc_high=(25.2, 0.3, 3.0, 30.2),
              dr=(25.8, 0.3, 3.0, 46.2), vcc=(27.85, 3.2, TRACK_START, EDGE))

# Rows of a reference: NMOS row at 4 um, replica unit, base helper and
# resistors at 20 um, PMOS diode and copy at 29 and 39.5 um
BASE, MID, DIODE_Y, COPY_Y, R_Y = 4.0, 20.0, 29.0, 39.5, 16.0
NMOS_ROW = [('mirror', 3.0, 10, 0.5, 10, 'nbias'), ('cascode', 13.8, 10, 0.5, 10, 'ncg'),
            ('helper', 24.6, 10, 0.5, 1, 'nbias'), ('switch', 27.3, None, 0.13, 1, 'vdd')]
UNIT_X, HELPER_X, RN_X, RC_X, RH_X = 5.0, 15.5, 19.6, 22.0, 24.0
VCC_CUTS = 26.4          # row of the cuts that reach the vcc plate from below


def ref_cell(name, kit, devices):
    """Tail reference: 1 mA NMOS mirror, PMOS copy, replica tail unit and base helper."""
    spec = REFS[name]
    tap = TAPS[spec['tap']]
    rw, rl, units, sww = tap['rw'], tap['rl'], spec['units'], spec['sww']
    copy_ma, copy_width, copy_cuts = copy_sizes(units)
    cell, rail = gdstk.Cell(f'ref_{name}'), 2.8
    y = {net: centre for net, (centre, *_) in TRUNKS.items()}
    for centre, thick, left, right in TRUNKS.values():
        trunk(cell, centre, left, right, width=thick)
    path(f'ref_{name}_vcc_plate', REF_MA + copy_ma + HELPER_MA, width=TRUNKS['vcc'][1])
    path(f'ref_{name}_copy_trunks', copy_ma, width=min(TRUNKS[net][1] for net in ('sr', 'nc_low', 'cr')))

    # gnd rail, ties and the Metal4 bar to the strap
    box(cell, METAL[1], 0.2, rail - 0.5, 31.4, rail + 0.5)
    box(cell, METAL[4], 0.2, rail - 0.4, 31.4, rail + 0.4)
    for x in (1.3, 29.2):
        place(cell, devices[well_tie('ptap')], x, rail - 0.5)

    # NMOS row, gates down to their trunks; the 1 mA bars are 0.7 um
    strips = {}
    for key, x, ws, l, ng, net in NMOS_ROW:
        ws = ws or sww
        place(cell, devices[mos('nmos', ws, l, ng)], x, BASE)
        gate = gate_bar(cell, x, BASE, l, ng)[-1] + 0.45
        strips[key] = mos_bars(cell, x, BASE, ws, l, ng, bar=0.7 if ng == 10 else 0.4)
        tie(cell, gate, y[net] - 0.15, BASE - 0.33, dev=(BASE - 0.33, GATE), net=y[net])
    mirror, cascode, helper = strips['mirror'], strips['cascode'], strips['helper']

    # mirror sources cut along each strip, then down wide risers into the rail
    count = fit(10 - 1.9, margin=0.05)
    for sx in mirror[0::2]:
        cut_strip(cell, sx, BASE + 0.6, BASE + 9.0, BASE + 0.85, count)
        box(cell, METAL[2], sx - 0.145, BASE + 0.05, sx + 0.145, BASE + 8.95)
    rows, cols, thick = REF_PATHS['mirror_riser']
    for sx, size in [(sx, cols) for sx in mirror[0:-1:2]] + [(helper[0], 1)]:
        riser(cell, sx, rail, BASE + 0.45, width=thick / cols * size)
        via(cell, sx, rail, 1, 4, cols=size, rows=rows, pad=0.29)
    path(f'ref_{name}_mirror_strip', REF_MA / 5, cuts=count + 1)
    path(f'ref_{name}_mirror_riser', REF_MA / 5, cuts=rows * cols, width=thick)

    # switch replica: cuts along both strips, source down to the rail and drain up to sr
    source, drain = strips['switch']
    steps = int((sww - 1.39) // 0.41) + 1
    for sx in (source, drain):
        cut_strip(cell, sx, BASE, BASE + sww, BASE + 0.6, steps)
    box(cell, METAL[2], source - 0.45, rail, source + 0.12, BASE + sww - 0.05)
    box(cell, METAL[2], drain - 0.15, BASE + 0.05, drain + 0.45, y['sr'] + 0.55)
    (rail_rows, rail_cols, _), (sr_rows, sr_cols, _) = REF_PATHS['switch_to_rail'], REF_PATHS['switch_to_sr']
    via(cell, source - 0.15, rail, 1, 4, cols=rail_cols, rows=rail_rows, pad=0.29)
    via(cell, drain + 0.15, y['sr'], 2, 3, cols=sr_cols, rows=sr_rows, pad=0, enc=(0.05, 0.055))
    path(f'ref_{name}_switch_strip', copy_ma, cuts=steps + 1, width=0.57)
    path(f'ref_{name}_switch_to_rail', copy_ma, cuts=rail_rows * rail_cols)
    path(f'ref_{name}_switch_to_sr', copy_ma, cuts=sr_rows * sr_cols)

    # nr: mirror drain bar to cascode source bar through the gap
    jog = (mirror[-1] + cascode[0]) / 2 + 0.1
    box(cell, METAL[2], mirror[-2], BASE + 9.25, jog + REF_WIDTH / 2, BASE + 9.95)
    riser(cell, jog, BASE + 0.05, BASE + 9.95, width=REF_WIDTH)
    box(cell, METAL[2], jog - REF_WIDTH / 2, BASE + 0.05, cascode[0], BASE + 0.75)
    path(f'ref_{name}_mirror_drain', REF_MA, width=REF_WIDTH)

    # replica unit, base helper (turned over, its ring tied on the left) and resistors
    place(cell, unit_cell(f'replica_{spec["tap"]}', spec['tap'], kit, devices, 'replica'), UNIT_X, MID)
    place(cell, kit['npn13G2'], HELPER_X, MID, mirror=True)
    ring_ties(cell, HELPER_X, MID - 0.4, MID - 3.42, MID + 3.2)
    box(cell, METAL[1], 0.2, MID - 3.3, HELPER_X - 2.77, MID - 2.9)
    for x, w, l in ((RN_X, 1.0, 1.9), (RC_X, spec['rcw'], spec['rcl']), (RH_X, 0.5, 7.5)):
        place(cell, devices[rppd(w, l)], x, R_Y)

    # replica collector to cr, base to nb, resistor end to sr; helper collector to ch, base to nc, emitter to nb;
    # 4 kohm from ch to vcc; the helper load's drain to nb
    sx = UNIT_X + 4.1 + rw / 2
    cuts, head = head_via(cell, sx, MID + rl - 0.32, 3 * copy_ma, rw, 1)
    collector_rows, collector_cols, collector_width = REF_PATHS['replica_collector']
    emitter_rows, emitter_cols, emitter_width = REF_PATHS['replica_emitter']
    to_cr = dict(cols=collector_cols, rows=collector_rows, pad=0)
    to_sr = dict(cols=emitter_cols, rows=emitter_rows, **ON_TRACK)
    ties = [(UNIT_X, MID + 1.03, y['cr'], (MID + 1.13, dict(cols=4, **NPN)), (y['cr'], to_cr), collector_width),
            (UNIT_X - 0.6, y['nb'] - 0.15, MID - 1.045, (MID - 1.145, NPN), y['nb'], 0.3),
            (sx, y['sr'] + 0.35, head + 0.1, None, (y['sr'] + 0.5, to_sr), emitter_width),
            (HELPER_X - 0.6, y['ch'] - 0.15, MID - 1.035, (MID - 1.135, NPN), y['ch'], 0.3),
            (HELPER_X - 0.6, MID + 1.045, y['nc_high'] + 0.15, (MID + 1.145, NPN), y['nc_high'], 0.3),
            (HELPER_X + 0.55, y['nb'] - 0.15, MID + 0.5, None, y['nb'], 0.3),
            (RH_X + 0.25, y['ch'] - 0.3, R_Y - 0.135, (R_Y - 0.28, ON_TRACK), y['ch'], 0.3),
            (RH_X + 0.25, R_Y + 7.68, VCC_CUTS + 0.15, (R_Y + 7.78, ON_TRACK), VCC_CUTS, 0.3),
            (helper[1], BASE + 9.95, y['nb'] + 0.15, None, y['nb'], 0.3)]
    for x, y0, y1, dev, net, thick in ties:
        tie(cell, x, y0, y1, dev, net, thick)
    path(f'ref_{name}_replica_collector', copy_ma, cuts=collector_rows * collector_cols, width=collector_width)
    path(f'ref_{name}_replica_emitter', copy_ma, cuts=min(cuts, emitter_rows * emitter_cols), width=emitter_width)

    # kr: cascode drain bar up a Metal2 riser to rn; dr: rn up a Metal4 column to the diode's drain bar
    x = RN_X + 0.5
    cuts, head = head_via(cell, x, R_Y - 0.28, REF_MA, 1.0, -1)
    riser(cell, x, BASE + 9.6, head + 0.3, width=REF_WIDTH)
    path(f'ref_{name}_cascode_to_rn', REF_MA, cuts=cuts, width=REF_WIDTH)
    cuts, head = head_via(cell, x, R_Y + 1.9 + 0.28, REF_MA, 1.0, 1, hi=4)
    column(cell, x, head, DIODE_Y + 7.95, [(DIODE_Y + 7.6, 2, dict(cols=REF_CUTS, pad=0))], width=REF_WIDTH)
    path(f'ref_{name}_rn_to_diode', REF_MA, cuts=min(cuts, REF_CUTS), width=REF_WIDTH)

    # rc from nc_low up to cr
    x = RC_X + spec['rcw'] / 2
    low_cuts, low = head_via(cell, x, R_Y - 0.28, copy_ma, spec['rcw'], -1)
    high_cuts, high = head_via(cell, x, R_Y + spec['rcl'] + 0.28, copy_ma, spec['rcw'], 1)
    for net, head in (('nc_low', low), ('cr', high)):
        tie(cell, x, head - 0.1, y[net] + 0.35, net=(y[net], dict(cols=2, rows=2, pad=0)), width=copy_width)
    path(f'ref_{name}_rc', copy_ma, cuts=min(low_cuts, high_cuts), width=copy_width)

    # nb capacitor: top plate to the nb trunk, bottom plate to the gnd rail
    place(cell, devices[variant('cmim_20x20', 'cmim', w='20u', l='20u')], 31.0, 4.0)
    box(cell, METAL[6], 29.0, y['nb'] - 0.82, 32.0, y['nb'] + 0.82)
    via(cell, 29.8, y['nb'], 3, 6)
    box(cell, METAL[5], 30.4, 1.5, 31.4, 3.4)
    via(cell, 30.9, rail, 1, 5)

    # PMOS diode and copy in one NWell, with ties at both ends and a third between the rows
    right = 3.0 + 0.3 + 31 * finger_pitch(1.0) + 1.0
    box(cell, NWELL, 0.4, DIODE_Y - 1.0, right + 1.6, COPY_Y + 8.62)
    gates = {}
    for key, row_y, count, bar in (('diode', DIODE_Y, 31, 0.7), ('copy', COPY_Y, units, 0.4)):
        place(cell, devices[mos('pmosHV', 8, 1.0, count)], 3.0, row_y)
        gates[key] = gate_bar(cell, 3.0, row_y, 1.0, count)[-1] + 0.45
        strips[key] = mos_bars(cell, 3.0, row_y, 8, 1.0, count, bar=bar)
    diode, copy = strips['diode'], strips['copy']
    ntap = devices[well_tie('ntap')]
    for x, rows, top in ((1.0, (DIODE_Y, COPY_Y), COPY_Y + 1.7), (right, (DIODE_Y, COPY_Y), COPY_Y + 1.7),
                         (24.0, (DIODE_Y + 7.5,), DIODE_Y + 9.2)):
        for row_y in rows:
            place(cell, ntap, x, row_y + 1.0)
            via(cell, x + 0.5, row_y + 1.5, 1, 4)
        column(cell, x + 0.5, VCC_CUTS - 0.4, top, [(VCC_CUTS, 3, ON_TRACK)])

    # diode and copy sources into the vcc plate and a copy plate of its own, one cut a strip,
    # the copy plate joined to the vcc plate by Metal3 columns across the diode row
    for sx, row_y in [(sx, DIODE_Y) for sx in diode[0::2]] + [(sx, COPY_Y) for sx in copy[2::2]]:
        via(cell, sx, row_y + 0.25, 2, 3, pad=0, enc=(0.05, 0.05))
    box(cell, METAL[3], copy[0] - 0.3, COPY_Y - 1.2, copy[-1] + 0.3, COPY_Y + 0.45)
    columns = [x for x in (7.0, 11.0, 15.0, 24.5, 28.5) if x + 0.8 < copy[-1] + 0.3]
    for x in columns:
        box(cell, METAL[3], x - 0.8, y['vcc'] + 1.5, x + 0.8, COPY_Y - 1.1)
    column(cell, diode[0], y['vcc'] - 1.5, COPY_Y + 0.45, [(DIODE_Y + 0.25, 3, dict(rows=1, pad=0)),
           (COPY_Y + 0.25, 2, dict(cols=copy_cuts, pad=0)), (y['vcc'] - 1.1, 3, dict(rows=copy_cuts, pad=0))])
    path(f'ref_{name}_diode_source', REF_MA, cuts=len(diode[0::2]))
    path(f'ref_{name}_copy_source', copy_ma, cuts=len(copy[0::2]), width=1.6 * len(columns))

    # dr to the diode's gate and the copy's gate, copy drain down to nc_low, nc_low up to nc_high
    column(cell, diode[1], y['dr'] - 0.4, DIODE_Y + 7.95, [(DIODE_Y + 7.6, 2, {}), (y['dr'], 3, ON_TRACK)])
    tie(cell, gates['diode'], y['dr'] - 0.15, DIODE_Y - 0.33, dev=(DIODE_Y - 0.33, GATE), net=y['dr'])
    tie(cell, gates['copy'], DIODE_Y + 7.6, COPY_Y - 0.33, dev=(COPY_Y - 0.33, GATE))
    column(cell, copy[3], y['nc_low'] - 0.4, COPY_Y + 7.95, [(COPY_Y + 7.75, 2, dict(cols=copy_cuts, pad=0)),
           (y['nc_low'], 3, dict(cols=2, rows=2, pad=0))])
    column(cell, 29.0, y['nc_low'] - 0.4, y['nc_high'] + 0.4, [(y['nc_low'], 3, ON_TRACK), (y['nc_high'], 3, ON_TRACK)])
    path(f'ref_{name}_copy_drain', copy_ma, cuts=copy_cuts, width=0.4)

    # gnd: rail, unit rings and the capacitor joined on Metal4 at the left edge
    column(cell, 0.6, rail - 0.4, MID - 2.7, [(rail, 1, dict(pad=0.8)), (MID - 3.1, 1, dict(pad=0.8))], width=0.8)
    ports = dict(width=EDGE, height=COPY_Y + 8.62, gnd=rail, **{net: y[net] for net, row in TRUNKS.items() if row[3] == EDGE})
    return cell, ports


def stack_cell(kit, devices):
    """Cascode gate stack: 3.2 kohm from vcc into two diode-connected NMOS."""
    cell, width, ncg_y, rail = gdstk.Cell('cascode_stack'), 19.5, 1.2, 2.8
    trunk(cell, ncg_y, TRACK_START, width)
    box(cell, METAL[1], 0.2, rail - 0.2, 9.0, rail + 0.2)
    place(cell, devices[well_tie('ptap')], 1.3, rail - 0.5)
    (lower_gate, lower), (upper_gate, upper) = [(gate_bar(cell, x, BASE, 0.5, 5), mos_bars(cell, x, BASE, 10, 0.5, 5))
                                                for x in (3.0, 9.5)]
    for x in (3.0, 9.5):
        place(cell, devices[mos('nmos', 10, 0.5, 5)], x, BASE)
    riser(cell, lower[0], rail - 0.4, BASE + 0.45)
    via(cell, lower[0], rail, 1, 2, pad=0.29)
    via(cell, lower[0], rail, 2, 5, rows=STACK_CUTS, pad=0)
    path('stack_strip', STACK_MA * 2 / 5, cuts=1)
    path('stack_source', STACK_MA, cuts=STACK_CUTS, width=0.3)

    # ncm: lower drain and gate to the upper source through the gap
    jog = 8.55
    box(cell, METAL[1], lower_gate[-1] + 0.6, BASE - 0.48, jog + 0.2, BASE - 0.18)
    via(cell, jog, BASE - 0.33, 1, 2, pad=0.29)
    box(cell, METAL[2], lower[-2], BASE + 9.55, jog + 0.15, BASE + 9.95)
    riser(cell, jog, BASE - 0.48, BASE + 9.95)
    box(cell, METAL[2], jog - 0.15, BASE + 0.05, upper[0], BASE + 0.45)

    # ncg: upper gate and drain, and the resistor's lower end; vcc at its upper end
    x = upper_gate[-1] + 0.45
    tie(cell, x, ncg_y - 0.15, BASE - 0.33, dev=(BASE - 0.33, GATE), net=ncg_y)
    via(cell, upper[-1] - 0.2, BASE + 9.75, 2, 4, cols=STACK_CUTS, pad=0)
    column(cell, upper[-1], ncg_y - 0.4, BASE + 9.95, [(ncg_y, 3, dict(cols=STACK_CUTS, **ON_TRACK))])
    place(cell, devices[rppd(0.5, 6.1)], 16.0, BASE)
    low_cuts, y = head_via(cell, 16.25, BASE - 0.28, STACK_MA, 0.5, -1)
    tie(cell, 16.25, ncg_y - 0.15, y, net=(ncg_y, dict(cols=STACK_CUTS, **ON_TRACK)))
    high_cuts, vcc_y = head_via(cell, 16.25, BASE + 6.1 + 0.28, STACK_MA, 0.5, 1, hi=3)
    trunk(cell, vcc_y, -2.0, 16.25)
    path('stack_drain', STACK_MA, cuts=STACK_CUTS, width=0.3)
    path('stack_resistor', STACK_MA, cuts=min(low_cuts, high_cuts), width=0.3)
    return cell, dict(width=width, height=BASE + 10.2, ncg=ncg_y, vcc=vcc_y, gnd=rail)


# ----------------------------------------------------------------------------
# Driver
# ----------------------------------------------------------------------------


# Taps left to right: (index in the netlist, tap, half). The top half is drawn
# turned over, so that both rows of pairs face the collector lines between them.
ORDER = [(0, '6ma', 'top'), (1, '20ma', 'top'), (2, '12ma', 'top'),
         (3, '6ma', 'bottom'), (4, '6ma', 'bottom'), (5, '6ma', 'bottom')]
CENTRE = (NEAR + FAR) / 2       # collector lines at y = +-3.25 in the driver
TXN_Y, TXP_Y = (FAR - NEAR) / 2, -(FAR - NEAR) / 2
TERM_Y = TXN_Y - 0.75            # termination resistors start inside the lines
TERM_L = 77.36
LINES = {'nbias': -1.5, 'nba': -2.7, 'nbb': -3.9, 'nbc': -5.1, 'ncg': -6.3, 'vdd': -7.5}
OUTER = {'top': ['nbias', 'nba', 'nbb', 'nbc'], 'bottom': ['nbias', 'nba', 'ncg', 'vdd']}
REF_NET = {'6ma': 'nba', '12ma': 'nbb', '20ma': 'nbc'}
RAIL = 14.0                      # gnd rail on Metal2 under each row of taps
STRAP_GND, STRAP_VCC = (-61.4, -33.4), (-64.5, -62.0)
TOP_RAIL = 52.0                  # TopMetal1 rail beyond each Metal2 rail, slit along its middle


def build(kit, devices):
    made.clear()
    paths.clear()
    top = gdstk.Cell('tx_driver')
    floors = {}
    for index, tap, half in ORDER:
        edge = tap_cell(tap, 'txn' if half == 'top' else 'txp', kit, devices)[1]['edge']
        floors[half] = min(floors.get(half, 0.0), edge)
    made.clear()
    taps = {(tap, near): tap_cell(tap, near, kit, devices, floors[half])
            for index, tap, half in ORDER for near in ['txn' if half == 'top' else 'txp']}

    def ay(half, y):
        return y - CENTRE if half == 'bottom' else CENTRE - y

    def rect(half, metal, x0, y0, x1, y1):
        box(top, METAL[metal], x0, ay(half, y0), x1, ay(half, y1))

    # taps and the ends of each half
    ends, edges, placed = {'top': 0.0, 'bottom': 0.0}, {'top': 0.0, 'bottom': 0.0}, []
    for index, tap, half in ORDER:
        cell, ports = taps[tap, 'txn' if half == 'top' else 'txp']
        place(top, cell, ends[half], ay(half, 0), mirror=(half == 'top'))
        placed.append((index, tap, half, ends[half], ports))
        ends[half] += ports['width']
        edges[half] = min(edges[half], ports['edge'])

    # reference a sits right of the bottom taps, on the bottom lines
    ax = ends['bottom'] + 8.7
    vcc_top = TERM_Y + TERM_L + 0.2 + 0.9
    ay_a = max(ay('bottom', edges['bottom']) + 0.5, -vcc_top - 7.54)
    reach = {'top': ends['top'], 'bottom': ax + 53.0 + 6.0}

    # outer channel of each half: bias lines over the gnd rail, vcc on TopMetal1
    outer, depth = {}, {}
    for half in ('top', 'bottom'):
        lines = {}
        for j, net in enumerate(OUTER[half]):
            lines[net] = edges[half] - 0.7 - 0.6 * j
            rect(half, 3, LINES['vdd'] - 0.5, lines[net] - 0.15, reach[half], lines[net] + 0.15)
            via(top, LINES[net], ay(half, lines[net]), 3, 4, **ON_TRACK)
        outer[half] = lines

        # Metal2 rail deep enough to meet the TopMetal1 rail, which starts clear of the vcc plate
        near, band, x0 = CENTRE - vcc_top - 1.7, (TOP_RAIL - 2.0) / 2, STRAP_VCC[1] + 2.0
        stack = min(edges[half] - 9.0, near - 5.5)
        depth[half] = max(RAIL, edges[half] - stack + 5.0)
        rail_end = ends[half] if half == 'top' else ax + 1.0
        rect(half, 2, STRAP_GND[0], edges[half], rail_end, edges[half] - depth[half])
        cuts = via(top, sum(STRAP_GND) / 2, ay(half, edges[half] - RAIL / 2), 2, 5, cols=28, rows=28, pad=0)

        # TopMetal1 over the rail in two bands bridged every 25 um, so that no part is 30 um wide
        rect(half, 6, x0, near, rail_end, near - band)
        rect(half, 6, x0, near - band - 2.0, rail_end, near - TOP_RAIL)
        for k in range(int((rail_end - x0) // 25)):
            rect(half, 6, x0 + 25 * k, near - band, x0 + 25 * k + 5, near - band - 2.0)
        stack_y = ay(half, stack)
        top_cuts = via(top, sum(STRAP_GND) / 2, stack_y, 5, 6, cols=30, rows=10, pad=0)
        chunks = [7.0 + 14 * k for k in range(int((rail_end - 12.0) // 14) + 1)]
        for x in chunks:
            stack_cuts = via(top, x, stack_y, 2, 5, cols=20, rows=19, pad=0)
            chunk_top = via(top, x, stack_y, 5, 6, cols=11, rows=10, pad=0)
        if half == 'top':
            main = [(x, x + ports['width']) for index, tap, _, x, ports in placed if tap == '20ma'][0]
            under_main = sum(1 for x in chunks if main[0] <= x <= main[1])
    rail_ma = PRESET_MA * HOT
    path('gnd_rail', rail_ma, width=RAIL)
    path('gnd_rail_to_strap', rail_ma, cuts=cuts)
    path('gnd_rail_topmetal1', rail_ma, width=TOP_RAIL - 2.0, metal='topmetal1')
    path('gnd_rail_stacks_main', unit_ma('20ma') * 31, cuts=stack_cuts * under_main)
    path('gnd_rail_topvia1_main', unit_ma('20ma') * 31, cuts=chunk_top * under_main, kind='topvia1')
    path('gnd_rail_topvia1_strap', rail_ma, cuts=top_cuts, kind='topvia1')
    path('gnd_strap', rail_ma, width=STRAP_GND[1] - STRAP_GND[0])
    vcc_bottom = -vcc_top
    right_end = max(max(ends.values()), ax + 53.0 + 8.0) + 4.0
    # vcc enters at the right end, where the termination draws most of the block's vcc
    # current, and a strap there joins the two bands
    box(top, METAL[6], -64.5, vcc_top - 5.0, right_end + 17.0, vcc_top)
    box(top, METAL[6], -64.5, vcc_bottom, right_end + 17.0, vcc_bottom + 5.0)
    box(top, METAL[6], right_end + 12.0, vcc_bottom, right_end + 17.0, vcc_top)
    vcc_ma = REF_MA * (1 + REFS['c']['units'] / 31) + HELPER_MA
    supply_ma = PRESET_MA * HOT * TERM_SHARE + 3 * vcc_ma + STACK_MA
    path('vcc_band_and_strap', supply_ma, width=5.0, metal='topmetal1')

    # each tap: nb and nbias stubs to their lines
    for index, tap, half, x, ports in placed:
        lines = outer[half]
        for stub, net, y in ((1.8, REF_NET[tap], ports['nb']), (2.5, 'nbias', ports['nbias'])):
            rect(half, 4, x + stub - 0.2, lines[net] - 0.2, x + stub + 0.2, y + 0.2)
            via(top, x + stub, ay(half, y), 3, 4, **ON_TRACK)
            via(top, x + stub, ay(half, lines[net]), 3, 4, **ON_TRACK)

    # vertical lines between the references and the taps
    low = ay('bottom', outer['bottom'][OUTER['bottom'][-1]]) - 0.4
    high = ay('top', outer['top'][OUTER['top'][-1]]) + 0.4
    for net, x in LINES.items():
        box(top, METAL[4], x - 0.4, low, x + 0.4, high)

    # collector lines on TopMetal1, and the termination with two rows of cuts at each end
    line_ma, term_ma = PRESET_MA * HOT, PRESET_MA * HOT * TERM_SHARE
    for y in (TXN_Y, TXP_Y):
        box(top, METAL[6], 0.0, y - 1.5, right_end + 10.0, y + 1.5)
    path('collector_line', line_ma, width=3.0, metal='topmetal1')
    term = devices[variant('rsil_term', 'rsil', w='10u', l=f'{TERM_L:g}u')]
    place(top, term, right_end, TERM_Y)
    place(top, term, right_end, -TERM_Y, mirror=True)
    for sign in (1, -1):
        for head, outward in ((TERM_Y - 0.2, -0.205), (TERM_Y + TERM_L + 0.2, 0.205)):
            y = sign * (head + outward)
            cuts = via(top, right_end + 5.0, y, 1, 5, cols=23, rows=2)
            top_cuts = via(top, right_end + 5.0, y, 5, 6, cols=10, rows=2)
    path('termination', term_ma, cuts=cuts)
    path('termination_head', term_ma / 2, width=array(0.19, 0.22, 23) + 0.1, metal='metal1')
    path('termination_topvia1', term_ma, cuts=top_cuts, kind='topvia1')

    # references b and c and the stack on the left, reference a in the bottom half
    low_rail = ay('bottom', edges['bottom'] - depth['bottom'])
    high_rail = ay('top', edges['top'] - depth['top'])
    box(top, METAL[5], STRAP_GND[0], low_rail, STRAP_GND[1], high_rail)
    box(top, METAL[6], STRAP_VCC[0], vcc_bottom, STRAP_VCC[1], vcc_top)
    left = -61.5
    blocks = []
    # reference c is turned over, so that its gnd rail faces the top rail, where the gnd port
    # is, and its capacitor stays clear of the vcc plate
    for name, y, sign in (('c', 70.0, -1), ('b', -28.0, 1)):
        cell, ports = ref_cell(name, kit, devices)
        place(top, cell, left, y, mirror=(sign < 0))
        blocks.append((cell, {key: sign * value if key not in ('width', 'height') else value
                              for key, value in ports.items()}, left, y, name))
    stack, stack_ports = stack_cell(kit, devices)
    place(top, stack, left, -44.0)
    ref_a, ports_a = ref_cell('a', kit, devices)
    place(top, ref_a, ax, ay_a)

    for cell, ports, x0, y0, name in blocks:
        right = x0 + ports['width']
        for net, target in (('vdd', 'vdd'), ('ncg', 'ncg'), ('nbias', 'nbias'), ('nb', 'nb' + name)):
            y = y0 + ports[net]
            box(top, METAL[3], right, y - 0.15, LINES[target] + 0.4, y + 0.15)
            via(top, LINES[target], y, 3, 4, **ON_TRACK)
        y = y0 + ports['vcc']
        box(top, METAL[3], x0 - 2.5, y - 1.0, x0 + 1.6, y + 1.0)
        feed = via(top, x0 - 1.8, y, 3, 6, cols=2, rows=3)
        via(top, x0 + 14.1, y0 + ports['gnd'], 4, 5, cols=fit(27.6), rows=2, pad=0)
    y = -44.0 + stack_ports['ncg']
    box(top, METAL[3], left + stack_ports['width'], y - 0.15, LINES['ncg'] + 0.4, y + 0.15)
    via(top, LINES['ncg'], y, 3, 4, **ON_TRACK)
    via(top, left - 1.8, -44.0 + stack_ports['vcc'], 3, 6, rows=STACK_CUTS)
    via(top, left + 0.6, -44.0 + stack_ports['gnd'], 1, 5, pad=0.8)

    # reference a: bottom trunks and nb down to the bottom lines, vcc up a strap, gnd down to the rail
    lines = outer['bottom']
    right = ax + ports_a['width']
    for j, (net, target) in enumerate((('vdd', 'vdd'), ('ncg', 'ncg'), ('nbias', 'nbias'), ('nb', 'nba'))):
        x = right + 0.6 + 1.2 * j
        y = ay_a + ports_a[net]
        box(top, METAL[3], right, y - 0.15, x + 0.2, y + 0.15)
        via(top, x, y, 3, 4, **ON_TRACK)
        box(top, METAL[4], x - 0.2, ay('bottom', lines[target]) - 0.2, x + 0.2, y + 0.2)
        via(top, x, ay('bottom', lines[target]), 3, 4, **ON_TRACK)
    y = ay_a + ports_a['vcc']
    box(top, METAL[3], right - 0.3, y - 1.0, right + 6.2, y + 1.0)
    via(top, right + 5.8, y, 3, 6, cols=2, rows=3)
    box(top, METAL[6], right + 5.0, vcc_bottom + 5.0, right + 6.64, y + 1.5)
    path('ref_vcc_feed', vcc_ma, cuts=feed, width=2.0)
    path('ref_vcc_feed_topvia1', vcc_ma, cuts=feed, kind='topvia1')
    path('stack_vcc_feed', STACK_MA, cuts=STACK_CUTS)
    rail_y = ay('bottom', edges['bottom'] - RAIL / 2)
    box(top, METAL[4], ax + 0.2, rail_y, ax + 3.0, ay_a + ports_a['gnd'] + 0.4)
    via(top, ax + 1.6, rail_y, 2, 4, cols=5, rows=8, pad=0)

    # decoupling, two 75 um cells beside the straps
    decap = devices[variant('cmim_75x75', 'cmim', w='75u', l='75u')]
    for y in (1.0, -76.0):
        place(top, decap, -141.5, y)
        box(top, METAL[5], -66.6, y + 10.0, STRAP_GND[1], y + 14.0)
        box(top, METAL[6], -67.0, y + 30.0, STRAP_VCC[1], y + 34.0)

    # ports
    for index, tap, half, x, ports in placed:
        for net in ('dp', 'dn'):
            y = ay(half, ports[net])
            label(top, 3, f'd{index}{net[1]}', x + 1.35, y - 0.15, x + 1.55, y + 0.15)
        for bit, gx in ports['gates'].items():
            y0, y1 = ay(half, ports['edge']), ay(half, ports['edge'] + 0.3)
            label(top, 5, f'm{index}_{bit[1]}', x + gx - 0.2, min(y0, y1), x + gx + 0.2, max(y0, y1))
    label(top, 6, 'txp', right_end + 8.0, TXP_Y - 1.0, right_end + 9.5, TXP_Y + 1.0)
    label(top, 6, 'txn', right_end + 8.0, TXN_Y - 1.0, right_end + 9.5, TXN_Y + 1.0)
    label(top, 6, 'vcc', right_end + 13.0, -1.5, right_end + 16.0, 1.5)
    y = ay('top', edges['top'] - RAIL / 2)
    label(top, 5, 'gnd', sum(STRAP_GND) / 2 - 1.0, y - 1.0, sum(STRAP_GND) / 2 + 1.0, y + 1.0)
    label(top, 4, 'vdd', LINES['vdd'] - 0.3, low + 0.5, LINES['vdd'] + 0.3, low + 1.5)
    label(top, 4, 'nbias', LINES['nbias'] - 0.3, low + 0.5, LINES['nbias'] + 0.3, low + 1.5)
    return top


def main():
    kit_gds = os.path.join(PDK, 'libs.ref', 'sg13g2_pr', 'gds', 'sg13g2_pr.gds')
    kit = {cell.name: cell for cell in gdstk.read_gds(kit_gds).cells}
    build(kit, Recorder())
    devices = make_devices()
    top = build(kit, devices)
    library = gdstk.Library('tx_driver')
    library.add(top, *top.dependencies(True))
    out = os.path.join(BUILD, 'tx_driver.gds')
    library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    figures = path_figures()
    open(os.path.join(BUILD, 'tx_driver_paths.txt'), 'w').write('\n'.join(figures) + '\n')
    print('\n'.join(figures))
    print(f'tx_driver: wrote {out}, {x1 - x0:.1f} um by {y1 - y0:.1f} um')


if __name__ == '__main__':
    main()
