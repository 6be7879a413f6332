#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# headroom.sh: CML swings, HBT VCE and lv terminal voltages
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
bench=headroom
source "$root/benches/bench_lib.sh"

: "${SIGNOFF_VDD:?}" "${SIGNOFF_VCC:?}"
signoff_inputs
need_files "$root/channel/preset_long.txt" \
           "$root/spice/lane/clocks.sp" "$root/spice/lane/tree_cml.sp" "$root/spice/lane/chain_taps.sp"

cd "$SIGNOFF_DIR"
write_spiceinit

# ----------------------------------------------------------------------------
# Deck and probes
# ----------------------------------------------------------------------------

# The path deck is the lane's clock and data path from the level converters
# to the predrivers. No operating point converges on it (the HBT thermal
# limiter gets a NaN), so it starts from power-up as the lane does. nbias
# approaches its final value with a time constant of several ns once the
# bias start-up lets go, so the clocks start at 16 ns. The level converters'
# inputs change between 1.25 GHz clock edges, and swings are read from
# 17.2 ns, once the chain is filled, to the end. Voltages across devices are
# read from 15.7 ns, so the stopped-clock state counts too. The drive deck
# holds the predrivers in their driver load with the long preset.
python3 - "$header" "$netlist" "$root" "${predriver_sizes[@]}" <<'PY'
import sys

header, netlist, root = sys.argv[1:4]
sizes = sys.argv[4:10]
start = 16e-9
stop = start + 2.8e-9

# long preset, tap order of the driver
taps = {}
for line in open(f'{root}/channel/preset_long.txt'):
    words = line.split()
    if len(words) == 3 and words[0] in ('pre', 'main', 'post1', 'post2', 'post3', 'post4'):
        taps[words[0]] = (int(words[1]), int(words[2]))
if len(taps) != 6:
    sys.exit('headroom: the long preset does not hold six taps')
order = ['pre', 'main', 'post1', 'post2', 'post3', 'post4']
signs = ' '.join('hi' if taps[t][0] else 'lo' for t in order)
mags = [' '.join('hi' if (taps[t][1] >> b) & 1 else 'lo' for b in range(5)) for t in order]
open('preset_codes.txt', 'w').write(' '.join(str(taps[t][1]) for t in order) + '\n')

# Every lane toggles at each bit, with phases that make the serial stream
# change often, so that every stage of the tree, chain and taps toggles.
phases = [0, 1, 1, 0, 1, 0, 0, 1]

deck = [f'* headroom bench circuit',
        f'.include {header}',
        f'.include {netlist}',
        f'.include {root}/spice/lane/clocks.sp',
        f'.include {root}/spice/lane/tree_cml.sp',
        f'.include {root}/spice/lane/chain_taps.sp',
        '',
        '* supplies from power-up, receiver termination on its own source',
        'vvcc vcc 0 pwl(0 0 0.5n {vcc})',
        'vvdd vdd 0 pwl(0 0 0.5n {vdd})',
        'vrx  vrx 0 pwl(0 0 0.5n {vcc})',
        'vreg vreg 0 pwl(0 0 0.5n {vdd})',
        'vhi  hi  0 pwl(0 0 0.5n {vdd})',
        'vlo  lo  0 0',
        'iref vreg iref 100u',
        'xbias iref nbias vdd 0 bias',
        '',
        '* CML clocks through 50 ohm, 0.4 V below vcc and rising with it, 20 ps edges.',
        '* Both sides wait at the mid level, so that no HBT pair of the clock path',
        '* heats one side before the clocks start.']
for name, period in (('k1', 800e-12), ('k2', 400e-12), ('k5', 200e-12)):
    for side, sign in (('p', 1), ('n', -1)):
        edges, level, k = ['0 0.2'], 0.2, 0
        while start + k * period / 2 < stop:
            edge = start + k * period / 2
            edges.append(f'{edge:.6g} {level:.4g}')
            level = 0.2 + sign * (0.2 if k % 2 == 0 else -0.2)
            edges.append(f'{edge + 20e-12:.6g} {level:.4g}')
            k += 1
        wave = ' '.join(edges)
        deck.append(f'v{name}{side} {name}{side}s {name}r pwl({wave})')
    deck.append(f'v{name}r {name}r 0 pwl(0 0 0.5n {{vcc-0.4}})')
deck += ['rk1p k1ps ck1g25p 50', 'rk1n k1ns ck1g25n 50', 'rk2p k2ps ck2g5p 50', 'rk2n k2ns ck2g5n 50',
         'rk5p k5ps ck5gp 50', 'rk5n k5ns ck5gn 50', '',
         '* CMOS lanes at 1.25 Gb/s through 50 ohm, 40 ps edges, changing between ck1g25 rising edges']
for lane in range(8):
    level = phases[lane]
    points = ['0 0', f'0.5n {{{level}*vdd}}']
    for k in range(4):
        edge = start + 450e-12 + k * 800e-12
        points.append(f'{edge:.4g} {{{level}*vdd}}')
        level = 1 - level
        points.append(f'{edge + 40e-12:.4g} {{{level}*vdd}}')
    deck.append(f'vl{lane} ls{lane} 0 pwl(' + ' '.join(points) + ')')
    deck.append(f'rl{lane} ls{lane} l{lane} 50')
deck += ['',
         '* clocks with the duty code at mid-scale, tree, chain, taps and predrivers',
         'xclk ck1g25p ck1g25n ck2g5p ck2g5n ck5gp ck5gn c1p c1n c2p c2n selp seln chp chn',
         '+    hi lo lo lo lo lo lo vcc vdd 0 nbias clocks',
         'xtree l0 l1 l2 l3 l4 l5 l6 l7 c1p c1n c2n c2p ep en op on vcc vdd 0 nbias tree_cml',
         f'xtaps ep en op on chp chn selp seln {signs}',
         '+    y0p y0n y1p y1n y2p y2n y3p y3n y4p y4n y5p y5n vcc vdd 0 nbias chain_taps',
         '',
         '* predriver outputs with the wire estimates of tx_lane']
for net in ('y0p', 'y0n', 'y1p', 'y1n', 'y2p', 'y2n', 'y3p', 'y3n', 'y4p', 'y4n', 'y5p', 'y5n'):
    deck.append(f'cw_{net} {net} 0 15f')
open('path_circuit.sp', 'w').write('\n'.join(deck) + '\n')
open('path_window.txt', 'w').write(f'{start + 1.2e-9:.6g} {start - 0.3e-9:.6g} {stop:.6g}\n')

# Predrivers in their driver load. The taps' inputs come from the tap mux
# levels through 50 ohm, each tap with its own 10 Gb/s pattern, and the run
# starts from the operating point, which converges on this part.
drive = [f'* drive bench circuit',
         f'.include {header}',
         f'.include {netlist}',
         '',
         'vvcc vcc 0 {vcc}',
         'vvdd vdd 0 {vdd}',
         'vrx  vrx 0 {vcc}',
         'vhi  hi  0 {vdd}',
         'vlo  lo  0 0',
         'iref 0 iref 100u',
         'xbias iref nbias vdd 0 bias',
         '',
         '* tap mux levels through 50 ohm, 20 ps edges']
for tap in range(6):
    points, level = ['0 0'], 0
    for k in range(16):
        bit = (phases[(k + tap) % 8] + k // 8) % 2
        if bit != level:
            edge = 0.2e-9 + k * 100e-12
            points += [f'{edge:.4g} {level}', f'{edge + 20e-12:.4g} {bit}']
            level = bit
    wave = ' '.join(points)
    drive.append(f'vt{tap} t{tap} 0 pwl({wave})')
    drive.append(f'et{tap}p s{tap}p 0 vol = {{vcc - 0.25 + 0.25*v(t{tap})}}')
    drive.append(f'et{tap}n s{tap}n 0 vol = {{vcc - 0.25*v(t{tap})}}')
    drive.append(f'rt{tap}p s{tap}p i{tap}p 50')
    drive.append(f'rt{tap}n s{tap}n i{tap}n 50')
sign_list = signs.split()
for tap in range(6):
    drive.append(f'xpd{tap} i{tap}p i{tap}n {sign_list[tap]} y{tap}p y{tap}n vcc vdd 0 nbias predriver {sizes[tap]}')
drive += ['',
          '* driver with the long preset, offset trim at zero, pads and far-end load',
          'xdrv y0p y0n y1p y1n y2p y2n y3p y3n y4p y4n y5p y5n']
drive += [f'+    {m}' for m in mags]
drive += ['+    txp txn vcc vdd 0 nbias tx_driver',
          'xofs txp txn hi lo lo lo lo lo vcc vdd 0 nbias offset_dac',
          'xpadp txp vcc 0 tx_pad',
          'xpadn txn vcc 0 tx_pad',
          'rrxp txp vrx 50',
          'rrxn txn vrx 50',
          'crxp txp 0 200f',
          'crxn txn 0 200f']
for net in ('y0p', 'y0n', 'y1p', 'y1n', 'y2p', 'y2n', 'y3p', 'y3n', 'y4p', 'y4n', 'y5p', 'y5n'):
    drive.append(f'cw_{net} {net} 0 15f')
drive += ['cw_txp txp 0 20f', 'cw_txn txn 0 20f']
open('drive_circuit.sp', 'w').write('\n'.join(drive) + '\n')
open('drive_window.txt', 'w').write('0.6e-9 0 2e-9\n')
PY

# Every npn13G2 and sg13_lv device is found through the subcircuit levels,
# and each stage instance of the types below is listed with its outputs.
for part in path drive; do
python3 - "$netlist" "$root" "$part" <<'PY'
import sys

netlist, root, part = sys.argv[1:4]
circuit = f'{part}_circuit.sp'
stages = {'cml_latch': ('qp', 'qn'), 'cml_mux2': ('yp', 'yn'), 'cml_clkbuf': ('outp', 'outn'),
          'cml_clkrx': ('outp', 'outn'),
          'cml_clkdrv': ('outp', 'outn'), 'cml_clkdrv_clamp': ('outp', 'outn'),
          'lvl_cmos2cml': ('yp', 'yn'), 'dcc': ('outp', 'outn'),
          'predriver': ('outp', 'outn')}
lv = ('sg13_lv_nmos', 'sg13_lv_pmos')

def lines(path):
    joined = []
    for raw in open(path):
        text = raw.split('$')[0].rstrip()
        if text.startswith('+') and joined:
            joined[-1] += ' ' + text[1:]
        elif text.strip() and not text.startswith('*'):
            joined.append(text.strip())
    return joined

subckts, top, current = {}, [], None
for path in (netlist, f'{root}/spice/lane/clocks.sp', f'{root}/spice/lane/tree_cml.sp',
             f'{root}/spice/lane/chain_taps.sp', circuit):
    for text in lines(path):
        words = text.lower().split()
        if words[0] == '.subckt':
            current = words[1]
            subckts[current] = {'ports': [w for w in words[2:] if '=' not in w], 'body': []}
        elif words[0] == '.ends':
            current = None
        elif words[0].startswith('x'):
            (subckts[current]['body'] if current else top).append(words)

hbts, mos, outputs = [], [], []

def expand(body, prefix, ports, depth=0):
    if depth > 8:
        sys.exit('headroom: subcircuit levels nest too deep')
    for words in body:
        nets = [w for w in words[1:] if '=' not in w]
        model, nodes = nets[-1], nets[:-1]
        def node(net):
            if net in ports:
                return ports[net]
            return '0' if net in ('0', 'gnd') and not prefix else prefix + net
        mapped = [node(n) for n in nodes]
        path = prefix + words[0]
        if model == 'npn13g2':
            hbts.append((path, mapped[0], mapped[2], mapped[1]))
        elif model in lv:
            mos.append((path, mapped[0], mapped[1], mapped[2], mapped[3]))
        elif model in subckts:
            inner = dict(zip(subckts[model]['ports'], mapped))
            if model in stages:
                outputs.append((model, path, inner[stages[model][0]], inner[stages[model][1]]))
            expand(subckts[model]['body'], path + '.', inner, depth + 1)

expand(top, '', {})
if not hbts or not mos or not outputs:
    sys.exit('headroom: no HBT, lv device or stage found in the deck')

nodes = sorted({n for h in hbts for n in h[1:]} | {n for m in mos for n in m[1:]}
               | {n for o in outputs for n in o[2:]} - {'0'})
nodes = [n for n in nodes if n != '0']
stop = float(open(f'{part}_window.txt').read().split()[2])
with open(f'{part}_probes.txt', 'w') as probes:
    for path, c, e, b in hbts:
        probes.write(f'hbt {path} {c} {e} {b}\n')
    for path, d, g, s, b in mos:
        probes.write(f'lv {path} {d} {g} {s} {b}\n')
    for model, path, p, n in outputs:
        probes.write(f'out {model} {path} {p} {n}\n')
start = 'tran 2p {:.6g} 0 5p uic'.format(stop) if part == 'path' else 'tran 2p {:.6g} 0 10p'.format(stop)
with open(f'{part}.sp', 'w') as deck:
    deck.write(f'* headroom bench, {part}\n.include {part}_circuit.sp\n')
    for n in nodes:
        deck.write(f'.save v({n})\n')
    deck.write('.save v(nbias)\n')
    # 1 Tohm on every node lets the drive deck's operating point converge at
    # ff MOS, wcs, 2.625 V and 0 C, and moves no figure at the other corners.
    deck.write('.option klu rshunt=1e12\n' if part == 'drive' else '.option klu\n')
    deck.write(f'.control\nset filetype=binary\n{start}\nwrite {part}.raw\nquit\n.endc\n.end\n')
PY
done

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

for part in path drive; do
    ngspice -b $part.sp > $part.log 2>&1 || { tail -20 $part.log >&2; echo "headroom: ngspice failed on $part" >&2; exit 1; }
    [ -s $part.raw ] || { echo "headroom: no waveforms written by $part" >&2; exit 1; }
done
times > times.txt

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Each output's swing is the difference of its settled high and low levels:
# on a 1 ps grid, the 80th percentile of the samples where the differential
# output is beyond 70 % of its own peak, and the 20th below, so that edge
# overshoot does not count. Every stage type must toggle in the window.
# The predrivers of the path deck drive no driver, so their stages are
# judged on the drive deck alone.
python3 - <<'PY'
import re
import sys
import numpy as np

design = {'cml_latch': 0.25, 'cml_mux2': 0.25, 'cml_clkbuf': 0.25, 'cml_clkdrv': 0.30,
          'lvl_cmos2cml': 0.25, 'dcc': 0.25, 'predriver': 0.30}
names = {'cml_latch': 'latch', 'cml_mux2': 'mux', 'cml_clkbuf': 'clkbuf', 'cml_clkdrv': 'clkdrv',
         'lvl_cmos2cml': 'lvl', 'dcc': 'dcc', 'predriver': 'predriver'}
cml = ('cml_latch', 'cml_mux2', 'cml_clkbuf', 'cml_clkrx', 'cml_clkdrv', 'cml_clkdrv_clamp', 'lvl_cmos2cml', 'dcc')
variants = {'cml_clkrx': 'cml_clkbuf', 'cml_clkdrv_clamp': 'cml_clkdrv'}

def load(raw):
    with open(raw, 'rb') as f:
        data = f.read()
    mark = data.find(b'Binary:\n')
    if mark < 0:
        sys.exit(f'headroom: {raw} has no binary section')
    count = points = None
    variables, reading = [], False
    for line in data[:mark].decode(errors='replace').splitlines():
        if line.startswith('No. Variables:'):
            count = int(line.split(':')[1])
        elif line.startswith('No. Points:'):
            points = int(line.split(':')[1])
        elif line.startswith('Variables:'):
            reading = True
        elif reading and line.strip():
            variables.append(line.split()[1].lower())
    if count is None or points is None or len(variables) != count:
        sys.exit(f'headroom: {raw} header unreadable')
    values = np.frombuffer(data[mark + 8:mark + 8 + 8 * count * points], dtype='<f8')
    if values.size != count * points:
        sys.exit(f'headroom: {raw} is short')
    values = values.reshape(points, count)
    if not np.all(np.isfinite(values)):
        sys.exit(f'headroom: a waveform of {raw} is not a number')
    return values, {name: k for k, name in enumerate(variables)}

swings, statics, report = {}, [], []
hbt_min, hbt_max, lv_max, drift = {}, (-1.0, ''), (-1.0, ''), 0.0
pins = ('drain', 'gate', 'source', 'bulk')

# Driver segments of the drive deck: collector on a pad, base on a predriver
# output, emitter on the segment's own node (tap and bit in its name, in the
# schematic and in the extraction). A segment is on when its bit of the long
# preset's code is set.
codes = [int(w) for w in open('preset_codes.txt').read().split()]
if len(codes) != 6:
    sys.exit('headroom: preset_codes.txt does not hold six codes')
tap_index = {'pre': 0, 'main': 1, 'post1': 2, 'post2': 3, 'post3': 4, 'post4': 5}
segment_name = re.compile(r'x(pre|main|post[1-4])[._]e([0-4])$')
vce_on, vbc_off = (9.0, ''), (-9.0, '')
segment_count = [0, 0]
for part in ('path', 'drive'):
    values, index = load(f'{part}.raw')
    time = values[:, 0]
    swing_from, stress_from, stop = map(float, open(f'{part}_window.txt').read().split())
    if time[-1] < stop * 0.999:
        sys.exit(f'headroom: the {part} run stopped at {time[-1]:.4g} s')
    swing_part = time >= swing_from
    stress_part = time >= stress_from
    grid = np.arange(swing_from, stop, 1e-12)

    def wave(node, part_mask):
        if node == '0':
            return np.zeros(int(part_mask.sum()))
        key = f'v({node})'
        if key not in index:
            sys.exit(f'headroom: {key} was not saved')
        return values[part_mask, index[key]]

    probes = [line.split() for line in open(f'{part}_probes.txt')]
    skipped = tuple(w[2] + '.' for w in probes if w[0] == 'out' and w[1] == 'predriver') if part == 'path' else ()
    cml_paths = tuple(w[2] + '.' for w in probes if w[0] == 'out' and w[1] in cml)
    for words in probes:
        kind, path = words[0], words[2] if words[0] == 'out' else words[1]
        if path.startswith(skipped) or (kind == 'out' and part == 'path' and words[1] == 'predriver'):
            continue
        if kind == 'out':
            # the receiver is a clock buffer without its delay capacitors, and
            # the clamped net driver a net driver
            model = variants.get(words[1], words[1])
            p, n = words[3], words[4]
            vp = np.interp(grid, time[swing_part], wave(p, swing_part))
            vn = np.interp(grid, time[swing_part], wave(n, swing_part))
            diff = vp - vn
            peak = np.max(np.abs(diff))
            high, low = diff > 0.7 * peak, diff < -0.7 * peak
            if peak < 0.5 * design[model] or high.sum() < 20 or low.sum() < 20:
                statics.append(path)
                continue
            for side, v, up, down in (('p', vp, high, low), ('n', vn, low, high)):
                value = float(np.percentile(v[up], 80) - np.percentile(v[down], 20))
                swings.setdefault(model, []).append((value, f'{path} {side}'))
        elif kind == 'hbt':
            c, e, b = words[2:5]
            stress = wave(c, stress_part) - wave(e, stress_part)
            top, bottom = float(np.max(stress)), float(np.min(stress))
            report.append(f'hbt {path} {bottom:.4f} {top:.4f}')
            if part == 'drive' and c in ('txp', 'txn') and re.fullmatch(r'y[0-5][pn]', b):
                found = segment_name.search(e)
                if not found:
                    sys.exit(f'headroom: driver pair {path} has no segment name on its emitter {e}')
                tap, bit = tap_index[found.group(1)], int(found.group(2))
                if int(b[1]) != tap:
                    sys.exit(f'headroom: driver pair {path} takes its base from tap {b[1]}, its emitter is {e}')
                if (codes[tap] >> bit) & 1:
                    segment_count[0] += 1
                    if bottom < vce_on[0]:
                        vce_on = (bottom, f'{path} {e}')
                else:
                    segment_count[1] += 1
                    forward = float(np.max(wave(b, stress_part) - wave(c, stress_part)))
                    report.append(f'vbc_off {path} {forward:.4f}')
                    if forward > vbc_off[0]:
                        vbc_off = (forward, f'{path} {e}')
            if top > hbt_max[0]:
                hbt_max = (top, path)
            if path.startswith(cml_paths):
                hbt_min[path] = bottom
        elif kind == 'lv':
            # terminal pair and time of each device's largest voltage
            terminals = [wave(t, stress_part) for t in words[2:6]]
            top, where = -1.0, ''
            for i in range(4):
                for j in range(i + 1, 4):
                    across = np.abs(terminals[i] - terminals[j])
                    k = int(np.argmax(across))
                    if across[k] > top:
                        top = float(across[k])
                        where = (f'{pins[i]}-{pins[j]} {words[2 + i]} {words[2 + j]} '
                                 f'{part} {time[stress_part][k] * 1e9:.4f} ns')
            report.append(f'lv {path} {top:.4f} {where}')
            if top > lv_max[0]:
                lv_max = (top, f'{path} {where}')
    if part == 'path':
        bias = wave('nbias', swing_part)
        drift = abs(bias[-1] - bias[0])

missing = [m for m in design if m not in swings]
if missing:
    sys.exit(f"headroom: no toggling output of {' '.join(missing)}")
if not hbt_min:
    sys.exit('headroom: no CML HBT found')
if not segment_count[0] or not segment_count[1]:
    sys.exit(f'headroom: {segment_count[0]} on and {segment_count[1]} off driver pair HBTs found, both are needed')
worst_cml = min((v, p) for p, v in hbt_min.items())
with open('headroom_report.txt', 'w') as out:
    out.write('\n'.join(report) + '\n')
    for model in design:
        for value, where in sorted(swings[model]):
            out.write(f'swing {model} {where} {value:.4f}\n')
    for path in statics:
        out.write(f'static {path}\n')
    out.write(f'worst CML VCE {worst_cml[1]}, worst HBT VCE {hbt_max[1]}, worst lv {lv_max[1]}\n')
    out.write(f'worst on segment VCE {vce_on[1]}, worst off segment VBC {vbc_off[1]}\n')

for model in design:
    low, high = min(swings[model]), max(swings[model])
    print(f'{names[model]}_swing_design_v = {design[model]:.3f}')
    print(f'{names[model]}_swing_min_v = {low[0]:.4f}')
    print(f'{names[model]}_swing_max_v = {high[0]:.4f}')
print(f'cml_vce_min_v = {worst_cml[0]:.4f}')
print(f'hbt_vce_max_v = {hbt_max[0]:.4f}')
print(f'lv_v_max_v = {lv_max[0]:.4f}')
print(f'driver_vce_on_min_v = {vce_on[0]:.4f}')
print(f'driver_vbc_off_max_v = {vbc_off[0]:.4f}')
print(f'driver_on_hbt_count = {segment_count[0]}')
print(f'driver_off_hbt_count = {segment_count[1]}')
print(f'headroom: driver_vce_on_min_v at {vce_on[1]}, driver_vbc_off_max_v at {vbc_off[1]}', file=sys.stderr)
print(f'headroom: lv_v_max_v is set by {lv_max[1]}', file=sys.stderr)
print(f'nbias_drift_mv = {drift * 1e3:.2f}')
print(f'static_stage_count = {len(statics)}')
print(f'cml_hbt_count = {len(hbt_min)}')
PY

cpu=$(awk 'NR == 2 { split($1, usr, /[ms]/); split($2, sys, /[ms]/); printf "%.1f", usr[1] * 60 + usr[2] + sys[1] * 60 + sys[2] }' times.txt)
echo "cpu_s = $cpu"
