#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tx_driver.py: drawn six-tap line driver
# ----------------------------------------------------------------------------
# Writes build/layout/tx_driver.gds. The npn13G2 cells come from the kit's
# sg13g2_pr.gds; resistors, capacitors and MOS devices are the kit's PCells,
# made by layout/devices.py in KLayout. Every wire is drawn by coordinates in
# um on the kit's 5 nm grid.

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

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN = {1: (8, 2, 8, 25), 2: (10, 2, 10, 25), 3: (30, 2, 30, 25),
       4: (50, 2, 50, 25), 5: (67, 2, 67, 25), 6: (126, 2, 126, 25)}

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def via(cell, x, y, lo, hi, cols=1, rows=1, pad=0.4, enc=(0.05, 0.05)):
    """Stacked vias from metal lo to metal hi centred on (x, y).

    Each metal gets the cut array's box grown by enc, at least pad square,
    so that a lone via meets the minimum metal area."""
    for level in range(lo, hi):
        if level == 5:
            size, space, low, high = 0.42, 0.42, (0.1, 0.1), (0.42, 0.42)
        else:
            size = 0.19
            space = 0.29 if cols > 3 and rows > 3 else 0.22
            low = high = enc
        width = cols * size + (cols - 1) * space
        height = rows * size + (rows - 1) * space
        for i in range(cols):
            for j in range(rows):
                cx = x - width / 2 + i * (size + space)
                cy = y - height / 2 + j * (size + space)
                box(cell, VIA[level], cx, cy, cx + size, cy + size)
        for metal, grow in ((level, low), (level + 1, high)):
            least = 1.64 if metal == 6 else pad
            half_w = max(width / 2 + grow[0], least / 2)
            half_h = max(height / 2 + grow[1], least / 2)
            box(cell, METAL[metal], x - half_w, y - half_h, x + half_w, y + half_h)


def wire(cell, metal, x0, y0, x1, y1, width):
    """A straight wire of the given width between two points on one axis."""
    half = width / 2
    if abs(x0 - x1) < 1e-9:
        box(cell, METAL[metal], x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    else:
        box(cell, METAL[metal], min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)


def label(cell, metal, net, x0, y0, x1, y1):
    layer, datatype, text_layer, text_type = PIN[metal]
    box(cell, (layer, datatype), x0, y0, x1, y1)
    cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=text_layer, texttype=text_type))


def place(parent, child, x, y, mirror=False, rotation=0):
    parent.add(gdstk.Reference(child, (snap(x), snap(y)), rotation=rotation, x_reflection=mirror))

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


def nmos(ws, l, ng):
    return variant(f'nmos_{ws:g}x{l:g}x{ng}', 'nmos', w=f'{ws * ng:g}u', l=f'{l:g}u', ng=ng)


def pmos_hv(ws, l, ng):
    return variant(f'pmoshv_{ws:g}x{l:g}x{ng}', 'pmosHV', w=f'{ws * ng:g}u', l=f'{l:g}u', ng=ng)


def make_devices():
    """Runs KLayout on devices.py and returns its cells by name."""
    os.makedirs(BUILD, exist_ok=True)
    spec = os.path.join(BUILD, 'devices.json')
    out = os.path.join(BUILD, 'devices.gds')
    json.dump(variants, open(spec, 'w'), indent=1)
    env = dict(os.environ, KLAYOUT_PATH=os.path.join(PDK, 'libs.tech', 'klayout'))
    run = subprocess.run(['klayout', '-zz', '-r', os.path.join(ROOT, 'layout', 'devices.py'),
                          '-rd', f'spec={spec}', '-rd', f'out={out}'],
                         env=env, capture_output=True, text=True)
    if run.returncode != 0 or not os.path.exists(out):
        sys.exit(f'tx_driver: KLayout failed on devices.py\n{run.stdout}\n{run.stderr}')
    cells = {cell.name: cell for cell in gdstk.read_gds(out).cells}
    missing = [entry[0] for entry in variants if entry[0] not in cells]
    if missing:
        sys.exit(f'tx_driver: devices.gds lacks {missing}')
    return cells


def kit_cells():
    path = os.path.join(PDK, 'libs.ref', 'sg13g2_pr', 'gds', 'sg13g2_pr.gds')
    return {cell.name: cell for cell in gdstk.read_gds(path).cells}


def ptap():
    return variant('ptap_1x1', 'ptap1', w='1u', l='1u')


class Recorder(dict):
    """Stands in for the device cells on a first pass, which only records the variants."""

    def __missing__(self, name):
        return gdstk.Cell(name)


def finger_pitch(l):
    return l + 0.38


# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------

# Unit resistor, switch finger width and pair cells per bit of each tap
TAPS = {
    '6ma':  dict(rw=1.0, rl=3.73, sw=3.0, pairs=[1, 1, 1, 1, 2]),
    '12ma': dict(rw=1.0, rl=1.73, sw=6.0, pairs=[1, 1, 1, 2, 3]),
    '20ma': dict(rw=2.0, rl=2.12, sw=10.0, pairs=[1, 1, 2, 3, 5]),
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

ROW_PITCH = 7.11          # the cells' implant edges abut
PAIR_PITCH = 6.3          # neighbouring pairs share one side of the substrate ring
X_FIRST = 3.6             # first device centre from the tap's left edge
ARRAY_TOP = -12.2         # top row of units, below the pair row at y = 0
NEAR, FAR = 5.8, 12.3     # collector lines above the pairs, 3 um wide and 3.5 um apart
SLOT_NB, SLOT_S, SLOT_E = 0, 1, 7
TRACK_START = 1.3         # right of the gnd column at x = 0.6
ON_TRACK = dict(pad=0, enc=(0.05, 0.055))


def slot_y(slot):
    return -2.92 + 0.58 * slot


def pair_track(name):
    """Channel tracks between the pair row and the tail array."""
    if name == 'dp':
        return -4.3
    if name == 'dn':
        return -7.9
    return -4.9 - 0.6 * int(name[1])


def ring_ties(cell, x, y, bottom, top):
    """Contacts on the left side of an npn13G2's substrate ring, and its gnd strip."""
    for i in range(13):
        cy = y - 2.9 + 0.5 * i
        box(cell, CONT, x - 2.98, cy, x - 2.82, cy + 0.16)
    box(cell, METAL[1], x - 3.03, bottom, x - 2.77, top)


made = {}


def tail_unit(name, kit, devices, rw, rl, dummy=False):
    """npn13G2 with its emitter resistor; a dummy ties every terminal to gnd."""
    if name in made:
        return made[name]
    cell = made[name] = gdstk.Cell(name)
    place(cell, kit['npn13G2'], 0, 0)
    place(cell, devices[rppd(rw, rl)], 4.1, -0.6)
    box(cell, METAL[1], 0, -0.8, 4.1 + rw - 0.02, -0.45)
    ring_ties(cell, 0, 0, -3.42, 3.78)
    if dummy:
        box(cell, METAL[1], -3.03, 1.01, -0.9, 1.25)
        box(cell, METAL[1], -3.03, -1.26, -0.95, -1.02)
        box(cell, METAL[1], -3.03, -0.3, -0.35, 0.3)
        box(cell, METAL[1], 4.12, -1.03, 4.1 + rw - 0.02, rl - 0.17)
    return cell


def pair_order(pairs):
    """Pair cells left to right as (bit, side), each bit in p n n p order."""
    order = []
    for bit in range(4, -1, -1):
        for i in range(pairs[bit]):
            order += [(bit, 'p'), (bit, 'n')] if i % 2 == 0 else [(bit, 'n'), (bit, 'p')]
    return order


def gate_bar(cell, x, y, l, ng):
    """Poly bar joining a MOS device's fingers below its active area, with contacts and Metal1.

    Returns the x of the finger centres."""
    pitch = finger_pitch(l)
    fingers = [x + 0.34 + i * pitch + l / 2 for i in range(ng)]
    left, right = x + 0.34, x + 0.34 + (ng - 1) * pitch + l
    box(cell, POLY, min(left, fingers[0] - 0.15), y - 0.48, max(right, fingers[-1] + 0.15), y - 0.18)
    for cx in fingers:
        box(cell, CONT, cx - 0.08, y - 0.41, cx + 0.08, y - 0.25)
    box(cell, METAL[1], min(fingers) - 0.2, y - 0.48, max(fingers) + 0.6, y - 0.18)
    return fingers


def strip_via(cell, x, y):
    """Via1 on a 0.16 um source or drain strip, with the Metal1 it needs."""
    box(cell, METAL[1], x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    via(cell, x, y, 1, 2, pad=0.29)


def mos_bars(cell, x, y, ws, l, ng):
    """Source bar (even strips) near the bottom, drain bar (odd strips) near the top, on Metal2.

    Returns the x of the strips."""
    pitch = finger_pitch(l)
    strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
    for i, sx in enumerate(strips):
        strip_via(cell, sx, y + ws - 0.25 if i % 2 else y + 0.25)
    sources = strips[0::2]
    drains = strips[1::2]
    box(cell, METAL[2], min(sources) - 0.15, y + 0.05, max(sources) + 0.15, y + 0.45)
    box(cell, METAL[2], min(drains) - 0.15, y + ws - 0.45, max(drains) + 0.15, y + ws - 0.05)
    return strips


def tap_cell(tap, near, kit, devices):
    """One tap: pair row, tail array, switches; near is the net of the near collector line."""
    spec = TAPS[tap]
    rw, rl, sw, pairs = spec['rw'], spec['rl'], spec['sw'], spec['pairs']
    cell = gdstk.Cell(f'tap_{tap}_{near}')
    far = 'txp' if near == 'txn' else 'txn'
    unit_pitch = 9.0 if rw <= 1 else 10.0
    unit = tail_unit(f'unit_{tap}', kit, devices, rw, rl)
    dummy = tail_unit(f'dummy_{tap}', kit, devices, rw, rl, dummy=True)

    # pair row
    order = pair_order(pairs)
    pair_x = [X_FIRST + i * PAIR_PITCH for i in range(len(order))]
    for x, (bit, side) in zip(pair_x, order):
        place(cell, kit['npn13G2'], x, 0)
        ring_ties(cell, x, 0, -3.9, 3.3)
        collector = 'txn' if side == 'p' else 'txp'
        line, stub = NEAR, x
        if collector != near:
            line, stub = FAR, x + (-0.5 if near == 'txn' else 0.5)
        via(cell, x, 1.135, 1, 2, cols=3, pad=0, enc=(0.05, 0.005))
        box(cell, METAL[2], x - 0.6, 1.035, x + 0.6, 1.75)
        via(cell, x, 1.45, 2, 4, cols=2)
        box(cell, METAL[4], stub - 0.35, 1.25, stub + 0.35, line)
        via(cell, stub, line, 4, 5, cols=1, rows=3)
        base = pair_track('dp' if side == 'p' else 'dn')
        via(cell, x - 0.6, -1.145, 1, 2, pad=0, enc=(0.05, 0.005))
        box(cell, METAL[2], x - 0.75, base - 0.15, x - 0.45, -1.045)
        via(cell, x - 0.6, base, 2, 3, **ON_TRACK)
        emitter = pair_track(f'e{bit}')
        box(cell, METAL[2], x + 0.4, emitter - 0.15, x + 0.7, -0.5)
        via(cell, x + 0.55, emitter, 2, 3, **ON_TRACK)
    box(cell, METAL[1], pair_x[0] - 3.03, -3.9, pair_x[-1] + 3.15, -3.5)

    # tail array
    columns = [X_FIRST + c * unit_pitch for c in range(8)]
    rows = [ARRAY_TOP - r * ROW_PITCH for r in range(4)]
    bus_first = columns[-1] + 4.1 + rw + 1.2
    bus_x = {slot: bus_first + 1.2 * slot for slot in range(12) if slot != 6}
    track_end = bus_x[11] + 0.5
    for r, y in enumerate(rows):
        for c, x in enumerate(columns):
            bit = ARRAY[r][c]
            if bit == 'd':
                place(cell, dummy, x, y)
                continue
            place(cell, unit, x, y)
            top = y + slot_y(SLOT_E + bit)
            via(cell, x - 0.6, y + 1.135, 1, 2, pad=0, enc=(0.05, 0.005))
            box(cell, METAL[2], x - 0.75, y + 1.035, x - 0.45, max(top + 0.15, y + 1.535))
            via(cell, x - 0.6, top, 2, 3, **ON_TRACK)
            nb = y + slot_y(SLOT_NB)
            via(cell, x - 0.6, y - 1.145, 1, 2, pad=0, enc=(0.05, 0.005))
            box(cell, METAL[2], x - 0.75, nb - 0.15, x - 0.45, y - 1.045)
            via(cell, x - 0.6, nb, 2, 3, **ON_TRACK)
            sx = x + 4.1 + rw / 2
            s = y + slot_y(SLOT_S + bit)
            via(cell, sx, y + rl - 0.32, 1, 2, pad=0, enc=(0.05, 0.055))
            box(cell, METAL[2], sx - 0.15, s - 0.15, sx + 0.15, y + rl - 0.22)
            via(cell, sx, s, 2, 3, **ON_TRACK)
        for slot in bus_x:
            box(cell, METAL[3], TRACK_START, y + slot_y(slot) - 0.15, track_end, y + slot_y(slot) + 0.15)
            via(cell, bus_x[slot], y + slot_y(slot), 3, 4, **ON_TRACK)
    array_bottom = rows[-1] - 3.42
    for x in columns:
        box(cell, METAL[1], x - 3.03, array_bottom, x - 2.77, rows[0] + 3.78)
    box(cell, METAL[1], columns[0] - 3.03, rows[0] + 3.78, columns[-1] + 3.15, rows[0] + 4.18)
    box(cell, METAL[1], columns[0] - 3.03, array_bottom - 0.4, columns[-1] + 3.15, array_bottom)

    # pair channel, and the emitter buses up to it
    channel_end = max(pair_x[-1] + 3.0, track_end)
    for name in ['dp', 'dn'] + [f'e{bit}' for bit in range(5)]:
        y = pair_track(name)
        box(cell, METAL[3], TRACK_START, y - 0.15, channel_end, y + 0.15)
    for bit in range(5):
        x = bus_x[SLOT_E + bit]
        y = pair_track(f'e{bit}')
        box(cell, METAL[4], x - 0.4, rows[-1] + slot_y(SLOT_E + bit) - 0.4, x + 0.4, y + 0.4)
        via(cell, x, y, 3, 4, **ON_TRACK)

    # switch channel and switches
    s_track = [array_bottom - 1.1 - 0.6 * bit for bit in range(5)]
    for bit in range(5):
        box(cell, METAL[3], TRACK_START, s_track[bit] - 0.15, track_end, s_track[bit] + 0.15)
        x = bus_x[SLOT_S + bit]
        box(cell, METAL[4], x - 0.4, s_track[bit] - 0.4, x + 0.4, rows[0] + slot_y(SLOT_S + bit) + 0.4)
        via(cell, x, s_track[bit], 3, 4, **ON_TRACK)
    base = s_track[-1] - 0.9 - sw
    rail = base - 1.4
    nbias_y = base - 2.2
    nb_y = base - 2.8
    edge = base - 3.4
    box(cell, METAL[1], columns[0] - 3.03, rail - 0.2, columns[-1] + 3.15, rail + 0.2)
    gates = {}
    cursor = columns[0] - 3.0
    for bit in range(5):
        place(cell, devices[ptap()], cursor, rail - 0.5)
        cursor += 1.6
        ng = 2 ** bit
        place(cell, devices[nmos(sw, 0.13, ng)], cursor, base)
        fingers = gate_bar(cell, cursor, base, 0.13, ng)
        strips = mos_bars(cell, cursor, base, sw, 0.13, ng)
        box(cell, METAL[2], strips[0] - 0.15, rail, strips[0] + 0.15, base + 0.45)
        via(cell, strips[0], rail, 1, 2, pad=0.29)
        box(cell, METAL[2], strips[1] - 0.15, base + sw - 0.45, strips[1] + 0.15, s_track[bit] + 0.15)
        via(cell, strips[1], s_track[bit], 2, 3, **ON_TRACK)
        gate_x = fingers[-1] + 0.45
        via(cell, gate_x, base - 0.33, 1, 2, pad=0.29)
        box(cell, METAL[2], gate_x - 0.15, edge, gate_x + 0.15, base - 0.33)
        gates[f'm{bit}'] = gate_x
        cursor += ng * finger_pitch(0.13) + 0.3 + 1.0

        # keep-alive sink, 0.3 um by 2 um
        place(cell, devices[nmos(0.3, 2.0, 1)], cursor, base)
        box(cell, METAL[1], cursor + 0.07, rail, cursor + 0.23, base + 0.3)
        box(cell, METAL[1], cursor + 2.45, base, cursor + 2.61, base + 1.0)
        strip_via(cell, cursor + 2.53, base + 0.85)
        box(cell, METAL[2], cursor + 2.38, base + 0.7, cursor + 2.68, s_track[bit] + 0.15)
        via(cell, cursor + 2.53, s_track[bit], 2, 3, **ON_TRACK)
        box(cell, POLY, cursor + 0.8, base - 0.48, cursor + 1.9, base - 0.18)
        box(cell, CONT, cursor + 1.27, base - 0.41, cursor + 1.43, base - 0.25)
        box(cell, METAL[1], cursor + 1.1, base - 0.48, cursor + 1.6, base - 0.18)
        via(cell, cursor + 1.35, base - 0.33, 1, 2, pad=0.29)
        box(cell, METAL[2], cursor + 1.2, nbias_y - 0.15, cursor + 1.5, base - 0.33)
        via(cell, cursor + 1.35, nbias_y, 2, 3, **ON_TRACK)
        cursor += 2.68 + 1.0

    # bottom tracks: nbias to every keep-alive gate, nb from the tail bases
    width = math.ceil((max(channel_end, track_end) + 0.5) / PAIR_PITCH) * PAIR_PITCH
    box(cell, METAL[3], TRACK_START, nbias_y - 0.15, width - 0.5, nbias_y + 0.15)
    box(cell, METAL[3], TRACK_START, nb_y - 0.15, width - 0.5, nb_y + 0.15)
    x = bus_x[SLOT_NB]
    box(cell, METAL[4], x - 0.4, nb_y - 0.4, x + 0.4, rows[0] + slot_y(SLOT_NB) + 0.4)
    via(cell, x, nb_y, 3, 4, **ON_TRACK)

    # gnd: the pair row's, the array's and the switches' rails joined on Metal4
    gx = 0.6
    box(cell, METAL[4], gx - 0.4, rail - 0.2, gx + 0.4, -3.5)
    for y in (-3.7, rows[0] + 3.98, array_bottom - 0.2, rail):
        via(cell, gx, y, 1, 4, pad=0.8)

    ports = dict(width=width, edge=edge, rail=rail, gates=gates, nbias=nbias_y, nb=nb_y,
                 dp=pair_track('dp'), dn=pair_track('dn'), near=near, far=far)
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


def trunk(cell, y, x0, x1):
    box(cell, METAL[3], x0, y - 0.15, x1, y + 0.15)


def riser(cell, x, y0, y1, metal=2, width=0.3):
    box(cell, METAL[metal], x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def ref_cell(name, kit, devices):
    """Tail reference: 1 mA NMOS mirror, PMOS copy, replica tail unit and base helper."""
    spec = REFS[name]
    tap = TAPS[spec['tap']]
    rw, rl, units, sww = tap['rw'], tap['rl'], spec['units'], spec['sww']
    cell = gdstk.Cell(f'ref_{name}')
    width = 53.0

    # bottom trunks and gnd rail
    vdd_y, ncg_y, nbias_y, rail = 0.6, 1.2, 1.8, 2.8
    for y in (vdd_y, ncg_y, nbias_y):
        trunk(cell, y, TRACK_START, width)
    box(cell, METAL[1], 0.2, rail - 0.2, 31.4, rail + 0.2)
    for x in (1.3, 29.2):
        place(cell, devices[ptap()], x, rail - 0.5)

    # NMOS row: mirror, cascode, helper load, switch replica
    base = 4.0
    mirror, cascode, helper, switch = 3.0, 13.8, 24.6, 27.3
    for x, ws, l, ng in ((mirror, 10, 0.5, 10), (cascode, 10, 0.5, 10), (helper, 10, 0.5, 1), (switch, sww, 0.13, 1)):
        place(cell, devices[nmos(ws, l, ng)], x, base)
    f_mirror = gate_bar(cell, mirror, base, 0.5, 10)
    s_mirror = mos_bars(cell, mirror, base, 10, 0.5, 10)
    f_cascode = gate_bar(cell, cascode, base, 0.5, 10)
    s_cascode = mos_bars(cell, cascode, base, 10, 0.5, 10)
    f_helper = gate_bar(cell, helper, base, 0.5, 1)
    s_helper = mos_bars(cell, helper, base, 10, 0.5, 1)
    f_switch = gate_bar(cell, switch, base, 0.13, 1)
    s_switch = mos_bars(cell, switch, base, sww, 0.13, 1)
    for strips in (s_mirror, s_helper, s_switch):
        riser(cell, strips[0], rail, base + 0.45)
        via(cell, strips[0], rail, 1, 2, pad=0.29)
    for fingers, y in ((f_mirror, nbias_y), (f_cascode, ncg_y), (f_helper, nbias_y), (f_switch, vdd_y)):
        x = fingers[-1] + 0.45
        via(cell, x, base - 0.33, 1, 2, pad=0.29)
        riser(cell, x, y - 0.15, base - 0.33)
        via(cell, x, y, 2, 3, **ON_TRACK)

    # nr: mirror drain bar to cascode source bar through the gap
    jog = (s_mirror[-1] + s_cascode[0]) / 2 + 0.1
    box(cell, METAL[2], s_mirror[-2], base + 9.55, jog + 0.15, base + 9.95)
    riser(cell, jog, base + 0.05, base + 9.95)
    box(cell, METAL[2], jog - 0.15, base + 0.05, s_cascode[0], base + 0.45)

    # low trunks
    sr_y, nb_y, ch_y, nc_low = 14.4, 15.0, 15.6, 16.2
    for y in (sr_y, nb_y, ch_y, nc_low):
        trunk(cell, y, 3.0, 30.2)
    trunk(cell, nb_y, 30.2, width)
    riser(cell, s_helper[1], base + 9.95, nb_y + 0.15)
    via(cell, s_helper[1], nb_y, 2, 3, **ON_TRACK)
    riser(cell, s_switch[1], base + sww - 0.05, sr_y + 0.15)
    via(cell, s_switch[1], sr_y, 2, 3, **ON_TRACK)

    # middle row: replica unit, base helper (turned over) and resistors
    mid = 20.0
    unit_x, helper_x = 5.0, 15.5
    place(cell, tail_unit(f'unit_{spec["tap"]}', kit, devices, rw, rl), unit_x, mid)
    place(cell, kit['npn13G2'], helper_x, mid, mirror=True)
    for i in range(13):
        cy = mid - 3.3 + 0.5 * i
        box(cell, CONT, helper_x - 2.98, cy, helper_x - 2.82, cy + 0.16)
    box(cell, METAL[1], helper_x - 3.03, mid - 3.42, helper_x - 2.77, mid + 3.2)
    box(cell, METAL[1], 0.2, mid - 3.3, helper_x - 2.77, mid - 2.9)
    rn_x, rc_x, rh_x, r_y = 19.6, 22.0, 24.0, 16.0
    place(cell, devices[rppd(1.0, 1.9)], rn_x, r_y)
    place(cell, devices[rppd(spec['rcw'], spec['rcl'])], rc_x, r_y)
    place(cell, devices[rppd(0.5, 7.5)], rh_x, r_y)

    # high trunks
    cr_y, nc_high, dr_y, vcc_y = 24.6, 25.2, 25.8, 26.4
    for y in (cr_y, nc_high):
        trunk(cell, y, 3.0, 30.2)
    trunk(cell, dr_y, 3.0, 46.2)
    trunk(cell, vcc_y, TRACK_START, width)

    # replica unit: collector to cr, base to nb, resistor end to sr
    via(cell, unit_x - 0.6, mid + 1.135, 1, 2, pad=0, enc=(0.05, 0.005))
    riser(cell, unit_x - 0.6, mid + 1.035, cr_y + 0.15)
    via(cell, unit_x - 0.6, cr_y, 2, 3, **ON_TRACK)
    via(cell, unit_x - 0.6, mid - 1.145, 1, 2, pad=0, enc=(0.05, 0.005))
    riser(cell, unit_x - 0.6, nb_y - 0.15, mid - 1.045)
    via(cell, unit_x - 0.6, nb_y, 2, 3, **ON_TRACK)
    sx = unit_x + 4.1 + rw / 2
    via(cell, sx, mid + rl - 0.32, 1, 2, pad=0, enc=(0.05, 0.055))
    riser(cell, sx, sr_y - 0.15, mid + rl - 0.22)
    via(cell, sx, sr_y, 2, 3, **ON_TRACK)

    # base helper, turned over: collector below to ch, base above to nc, emitter to nb
    via(cell, helper_x - 0.6, mid - 1.135, 1, 2, pad=0, enc=(0.05, 0.005))
    riser(cell, helper_x - 0.6, ch_y - 0.15, mid - 1.035)
    via(cell, helper_x - 0.6, ch_y, 2, 3, **ON_TRACK)
    via(cell, helper_x - 0.6, mid + 1.145, 1, 2, pad=0, enc=(0.05, 0.005))
    riser(cell, helper_x - 0.6, mid + 1.045, nc_high + 0.15)
    via(cell, helper_x - 0.6, nc_high, 2, 3, **ON_TRACK)
    box(cell, METAL[2], helper_x + 0.4, nb_y - 0.15, helper_x + 0.7, mid + 0.5)
    via(cell, helper_x + 0.55, nb_y, 2, 3, **ON_TRACK)

    # resistors: kr to the cascode drain, dr; nc, cr; ch, vcc
    def term(x, w, l, top):
        return x + w / 2, r_y + (l + 0.28 if top else -0.28)
    x, y = term(rn_x, 1.0, 1.9, False)
    via(cell, x, y, 1, 2, pad=0, enc=(0.05, 0.055))
    riser(cell, x, base + 9.6, y + 0.1)
    x, y = term(rn_x, 1.0, 1.9, True)
    via(cell, x, y, 1, 2, pad=0, enc=(0.05, 0.055))
    riser(cell, x, y - 0.1, dr_y + 0.15)
    via(cell, x, dr_y, 2, 3, **ON_TRACK)
    x, y = term(rc_x, spec['rcw'], spec['rcl'], False)
    via(cell, x, y, 1, 2, pad=0, enc=(0.05, 0.055))
    riser(cell, x, y - 0.1, nc_low + 0.15)
    via(cell, x, nc_low, 2, 3, **ON_TRACK)
    x, y = term(rc_x, spec['rcw'], spec['rcl'], True)
    via(cell, x, y, 1, 2, pad=0, enc=(0.05, 0.055))
    riser(cell, x, y - 0.1, cr_y + 0.15)
    via(cell, x, cr_y, 2, 3, **ON_TRACK)
    x, y = term(rh_x, 0.5, 7.5, False)
    via(cell, x, y, 1, 2, pad=0, enc=(0.05, 0.055))
    riser(cell, x, ch_y - 0.3, y + 0.145)
    via(cell, x, ch_y, 2, 3, **ON_TRACK)
    x, y = term(rh_x, 0.5, 7.5, True)
    via(cell, x, y, 1, 2, pad=0, enc=(0.05, 0.055))
    riser(cell, x, y - 0.1, vcc_y + 0.15)
    via(cell, x, vcc_y, 2, 3, **ON_TRACK)

    # nc from the low trunk to the high one
    box(cell, METAL[4], 28.8, nc_low - 0.4, 29.2, nc_high + 0.4)
    via(cell, 29.0, nc_low, 3, 4, **ON_TRACK)
    via(cell, 29.0, nc_high, 3, 4, **ON_TRACK)

    # nb capacitor: top plate to the nb trunk, bottom plate to the gnd rail
    place(cell, devices[variant('cmim_20x20', 'cmim', w='20u', l='20u')], 31.0, 4.0)
    box(cell, METAL[6], 29.0, nb_y - 0.82, 32.0, nb_y + 0.82)
    via(cell, 29.8, nb_y, 3, 6)
    box(cell, METAL[5], 30.4, 1.5, 31.4, 3.4)
    via(cell, 30.9, rail, 1, 5)

    # PMOS copy: 31-unit diode and the units/31 output, in one NWell
    diode_y, copy_y, px = 29.0, 39.5, 3.0
    place(cell, devices[pmos_hv(8, 1.0, 31)], px, diode_y)
    place(cell, devices[pmos_hv(8, 1.0, units)], px, copy_y)
    right = px + 0.3 + 31 * finger_pitch(1.0) + 1.0
    box(cell, NWELL, 0.4, diode_y - 1.0, right + 1.6, copy_y + 8.62)
    f_diode = gate_bar(cell, px, diode_y, 1.0, 31)
    s_diode = mos_bars(cell, px, diode_y, 8, 1.0, 31)
    f_copy = gate_bar(cell, px, copy_y, 1.0, units)
    s_copy = mos_bars(cell, px, copy_y, 8, 1.0, units)
    for x in (1.0, right):
        for y in (diode_y, copy_y):
            place(cell, devices[variant('ntap_1x1', 'ntap1', w='1u', l='1u')], x, y + 1.0)
            via(cell, x + 0.5, y + 1.5, 1, 4)
        box(cell, METAL[4], x + 0.3, vcc_y - 0.4, x + 0.7, copy_y + 1.7)
        via(cell, x + 0.5, vcc_y, 3, 4, **ON_TRACK)

    # a third tie between the rows, so that no P+ lies 20 um from one
    place(cell, devices[variant('ntap_1x1', 'ntap1', w='1u', l='1u')], 24.0, diode_y + 8.5)
    via(cell, 24.5, diode_y + 9.0, 1, 4)
    box(cell, METAL[4], 24.3, vcc_y - 0.4, 24.7, diode_y + 9.2)
    via(cell, 24.5, vcc_y, 3, 4, **ON_TRACK)
    via(cell, s_diode[0], diode_y + 0.25, 2, 4)
    via(cell, s_copy[0], copy_y + 0.25, 2, 4)
    box(cell, METAL[4], s_diode[0] - 0.2, vcc_y - 0.4, s_diode[0] + 0.2, copy_y + 0.45)
    via(cell, s_diode[0], vcc_y, 3, 4, **ON_TRACK)
    via(cell, s_diode[1], diode_y + 7.75, 2, 4)
    box(cell, METAL[4], s_diode[1] - 0.2, dr_y - 0.4, s_diode[1] + 0.2, diode_y + 7.95)
    via(cell, s_diode[1], dr_y, 3, 4, **ON_TRACK)
    x = f_diode[-1] + 0.45
    via(cell, x, diode_y - 0.33, 1, 2, pad=0.29)
    riser(cell, x, dr_y - 0.15, diode_y - 0.33)
    via(cell, x, dr_y, 2, 3, **ON_TRACK)
    x = f_copy[-1] + 0.45
    via(cell, x, copy_y - 0.33, 1, 2, pad=0.29)
    riser(cell, x, diode_y + 7.6, copy_y - 0.33)
    via(cell, s_copy[3], copy_y + 7.75, 2, 4)
    box(cell, METAL[4], s_copy[3] - 0.2, nc_high - 0.4, s_copy[3] + 0.2, copy_y + 7.95)
    via(cell, s_copy[3], nc_high, 3, 4, **ON_TRACK)

    # gnd: rail, unit rings and the capacitor joined on Metal4 at the left edge
    box(cell, METAL[4], 0.2, rail - 0.4, 1.0, mid - 2.7)
    via(cell, 0.6, rail, 1, 4, pad=0.8)
    via(cell, 0.6, mid - 3.1, 1, 4, pad=0.8)

    ports = dict(width=width, height=copy_y + 8.62, vdd=vdd_y, ncg=ncg_y, nbias=nbias_y,
                 nb=nb_y, vcc=vcc_y, gnd=rail)
    return cell, ports


def stack_cell(kit, devices):
    """Cascode gate stack: 3.2 kohm from vcc into two diode-connected NMOS."""
    cell = gdstk.Cell('cascode_stack')
    width = 19.5
    ncg_y, rail, base = 1.2, 2.8, 4.0
    trunk(cell, ncg_y, TRACK_START, width)
    box(cell, METAL[1], 0.2, rail - 0.2, 18.0, rail + 0.2)
    place(cell, devices[ptap()], 1.3, rail - 0.5)
    lower, upper = 3.0, 9.5
    for x in (lower, upper):
        place(cell, devices[nmos(10, 0.5, 5)], x, base)
    f_lower = gate_bar(cell, lower, base, 0.5, 5)
    s_lower = mos_bars(cell, lower, base, 10, 0.5, 5)
    f_upper = gate_bar(cell, upper, base, 0.5, 5)
    s_upper = mos_bars(cell, upper, base, 10, 0.5, 5)
    riser(cell, s_lower[0], rail, base + 0.45)
    via(cell, s_lower[0], rail, 1, 2, pad=0.29)

    # ncm: lower drain and gate to the upper source through the gap
    jog = 8.55
    box(cell, METAL[1], f_lower[-1] + 0.6, base - 0.48, jog + 0.2, base - 0.18)
    via(cell, jog, base - 0.33, 1, 2, pad=0.29)
    box(cell, METAL[2], s_lower[-2], base + 9.55, jog + 0.15, base + 9.95)
    riser(cell, jog, base - 0.48, base + 9.95)
    box(cell, METAL[2], jog - 0.15, base + 0.05, s_upper[0], base + 0.45)

    # ncg: upper gate and drain, and the resistor's lower end
    x = f_upper[-1] + 0.45
    via(cell, x, base - 0.33, 1, 2, pad=0.29)
    riser(cell, x, ncg_y - 0.15, base - 0.33)
    via(cell, x, ncg_y, 2, 3, **ON_TRACK)
    via(cell, s_upper[-1], base + 9.75, 2, 4)
    box(cell, METAL[4], s_upper[-1] - 0.2, ncg_y - 0.4, s_upper[-1] + 0.2, base + 9.95)
    via(cell, s_upper[-1], ncg_y, 3, 4, **ON_TRACK)
    place(cell, devices[rppd(0.5, 6.1)], 16.0, base)
    via(cell, 16.25, base - 0.28, 1, 2, pad=0, enc=(0.05, 0.055))
    riser(cell, 16.25, ncg_y - 0.15, base - 0.18)
    via(cell, 16.25, ncg_y, 2, 3, **ON_TRACK)

    # vcc at the resistor's upper end
    vcc_y = base + 6.1 + 0.28
    via(cell, 16.25, vcc_y, 1, 3, pad=0.4)
    trunk(cell, vcc_y, -2.0, 16.25)

    ports = dict(width=width, height=base + 10.2, ncg=ncg_y, vcc=vcc_y, gnd=rail)
    return cell, ports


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


def build(kit, devices):
    made.clear()
    top = gdstk.Cell('tx_driver')
    taps = {}
    for tap in TAPS:
        for near in ('txn', 'txp'):
            taps[tap, near] = tap_cell(tap, near, kit, devices)

    def ay(half, y):
        return y - CENTRE if half == 'bottom' else CENTRE - y

    def rect(half, metal, x0, y0, x1, y1):
        box(top, METAL[metal], x0, ay(half, y0), x1, ay(half, y1))

    # taps and the ends of each half
    ends = {'top': 0.0, 'bottom': 0.0}
    edges = {'top': 0.0, 'bottom': 0.0}
    placed = []
    for index, tap, half in ORDER:
        near = 'txn' if half == 'top' else 'txp'
        cell, ports = taps[tap, near]
        x = ends[half]
        place(top, cell, x, ay(half, 0), mirror=(half == 'top'))
        placed.append((index, tap, half, x, ports))
        ends[half] += ports['width']
        edges[half] = min(edges[half], ports['edge'])

    # reference a sits right of the bottom taps, on the bottom lines
    ax = ends['bottom'] + 8.7
    ay_a = ay('bottom', edges['bottom']) + 0.5
    reach = {'top': ends['top'], 'bottom': ax + 53.0 + 6.0}

    # outer channel of each half: bias lines, gnd on Metal5, vcc on TopMetal1
    outer = {}
    for half in ('top', 'bottom'):
        lines = {}
        for j, net in enumerate(OUTER[half]):
            lines[net] = edges[half] - 0.7 - 0.6 * j
            rect(half, 3, LINES['vdd'] - 0.5, lines[net] - 0.15, reach[half], lines[net] + 0.15)
            via(top, LINES[net], ay(half, lines[net]), 3, 4, **ON_TRACK)
        lines['gnd'] = edges[half] - 0.7 - 0.6 * len(OUTER[half]) - 1.5
        box(top, METAL[5], -61.4, ay(half, lines['gnd'] - 1.0), reach[half], ay(half, lines['gnd'] + 1.0))
        outer[half] = lines
    vcc_top = TERM_Y + TERM_L + 0.2 + 0.9
    vcc_bottom = -vcc_top
    right_end = max(ends.values()) + 4.0
    box(top, METAL[6], -64.5, vcc_top - 5.0, right_end + 10.0, vcc_top)
    box(top, METAL[6], -64.5, vcc_bottom, right_end + 10.0, vcc_bottom + 5.0)

    # each tap: gnd column down to the gnd line, nb and nbias stubs to their lines
    for index, tap, half, x, ports in placed:
        lines = outer[half]
        rail = ports['rail']
        rect(half, 4, x + 0.2, lines['gnd'], x + 1.0, rail)
        via(top, x + 0.6, ay(half, lines['gnd']), 4, 5, cols=2, rows=2)
        for stub, net, y in ((1.8, REF_NET[tap], ports['nb']), (2.5, 'nbias', ports['nbias'])):
            rect(half, 4, x + stub - 0.2, lines[net] - 0.2, x + stub + 0.2, y + 0.2)
            via(top, x + stub, ay(half, y), 3, 4, **ON_TRACK)
            via(top, x + stub, ay(half, lines[net]), 3, 4, **ON_TRACK)

    # vertical lines between the references and the taps
    low = ay('bottom', outer['bottom'][OUTER['bottom'][-1]]) - 0.4
    high = ay('top', outer['top'][OUTER['top'][-1]]) + 0.4
    for net, x in LINES.items():
        box(top, METAL[4], x - 0.4, low, x + 0.4, high)

    # collector lines and termination
    for y in (TXN_Y, TXP_Y):
        box(top, METAL[5], 0.0, y - 1.5, right_end + 10.0, y + 1.5)
    term = devices[variant('rsil_term', 'rsil', w='10u', l=f'{TERM_L:g}u')]
    place(top, term, right_end, TERM_Y)
    place(top, term, right_end, -TERM_Y, mirror=True)
    for sign in (1, -1):
        via(top, right_end + 5.0, sign * (TERM_Y - 0.2), 1, 5, cols=20)
        via(top, right_end + 5.0, sign * (TERM_Y + TERM_L + 0.2), 1, 5, cols=20)
        via(top, right_end + 5.0, sign * (TERM_Y + TERM_L + 0.2), 5, 6, cols=8)

    # references b and c and the stack on the left, reference a in the bottom half
    strap_gnd, strap_vcc = (-61.4, -60.4), (-64.5, -62.0)
    box(top, METAL[5], strap_gnd[0], vcc_bottom + 5.0, strap_gnd[1], vcc_top - 5.0)
    box(top, METAL[6], strap_vcc[0], vcc_bottom, strap_vcc[1], vcc_top)
    left = -61.5
    blocks = []
    for name, y in (('c', 31.4), ('b', -18.0)):
        cell, ports = ref_cell(name, kit, devices)
        place(top, cell, left, y)
        blocks.append((cell, ports, left, y, name))
    stack, stack_ports = stack_cell(kit, devices)
    place(top, stack, left, -34.0)
    ref_a, ports_a = ref_cell('a', kit, devices)
    place(top, ref_a, ax, ay_a)

    for cell, ports, x0, y0, name in blocks:
        right = x0 + ports['width']
        for net, target in (('vdd', 'vdd'), ('ncg', 'ncg'), ('nbias', 'nbias'), ('nb', 'nb' + name)):
            y = y0 + ports[net]
            box(top, METAL[3], right, y - 0.15, LINES[target] + 0.4, y + 0.15)
            via(top, LINES[target], y, 3, 4, **ON_TRACK)
        y = y0 + ports['vcc']
        box(top, METAL[3], x0 - 2.5, y - 0.15, x0 + 1.3, y + 0.15)
        via(top, x0 - 1.8, y, 3, 6)
        via(top, x0 + 0.6, y0 + ports['gnd'], 4, 5, cols=2, rows=2)
    y = -34.0 + stack_ports['ncg']
    box(top, METAL[3], left + stack_ports['width'], y - 0.15, LINES['ncg'] + 0.4, y + 0.15)
    via(top, LINES['ncg'], y, 3, 4, **ON_TRACK)
    via(top, left - 1.8, -34.0 + stack_ports['vcc'], 3, 6)
    via(top, left + 0.6, -34.0 + stack_ports['gnd'], 1, 5, pad=0.8)

    # reference a: bottom trunks and nb down to the bottom lines, vcc up a strap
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
    box(top, METAL[3], right, y - 0.15, right + 6.2, y + 0.15)
    via(top, right + 5.8, y, 3, 6)
    box(top, METAL[6], right + 5.0, vcc_bottom + 5.0, right + 6.64, y + 0.82)
    box(top, METAL[4], ax + 0.2, ay('bottom', lines['gnd']), ax + 1.0, ay_a + ports_a['gnd'])
    via(top, ax + 0.6, ay('bottom', lines['gnd']), 4, 5, cols=2, rows=2)

    # decoupling, two 75 um cells beside the straps
    decap = devices[variant('cmim_75x75', 'cmim', w='75u', l='75u')]
    for y in (1.0, -76.0):
        place(top, decap, -141.5, y)
        box(top, METAL[5], -66.6, y + 10.0, strap_gnd[1], y + 14.0)
        box(top, METAL[6], -67.0, y + 30.0, strap_vcc[1], y + 34.0)

    # ports
    names = {}
    for index, tap, half, x, ports in placed:
        for net, y in (('dp', ports['dp']), ('dn', ports['dn'])):
            label(top, 3, f'd{index}{net[1]}', x + 1.35, ay(half, y) - 0.15, x + 1.55, ay(half, y) + 0.15)
        for bit, gx in ports['gates'].items():
            y0, y1 = ay(half, ports['edge']), ay(half, ports['edge'] + 0.3)
            label(top, 2, f'm{index}_{bit[1]}', x + gx - 0.15, min(y0, y1), x + gx + 0.15, max(y0, y1))
    label(top, 5, 'txp', right_end + 8.0, TXP_Y - 1.0, right_end + 9.5, TXP_Y + 1.0)
    label(top, 5, 'txn', right_end + 8.0, TXN_Y - 1.0, right_end + 9.5, TXN_Y + 1.0)
    label(top, 6, 'vcc', 0.0, vcc_top - 4.0, 3.0, vcc_top - 1.0)
    label(top, 5, 'gnd', 0.0, ay('bottom', outer['bottom']['gnd']) - 0.8, 3.0, ay('bottom', outer['bottom']['gnd']) + 0.8)
    label(top, 4, 'vdd', LINES['vdd'] - 0.3, low + 0.5, LINES['vdd'] + 0.3, low + 1.5)
    label(top, 4, 'nbias', LINES['nbias'] - 0.3, low + 0.5, LINES['nbias'] + 0.3, low + 1.5)
    return top


def main():
    kit = kit_cells()
    build(kit, Recorder())
    devices = make_devices()
    top = build(kit, devices)
    library = gdstk.Library('tx_driver')
    library.add(top, *top.dependencies(True))
    out = os.path.join(BUILD, 'tx_driver.gds')
    library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f'tx_driver: wrote {out}, {x1 - x0:.1f} um by {y1 - y0:.1f} um')


if __name__ == '__main__':
    main()
