#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# driver_rc.py: driver alone with resistance extracted, against capacitance only
# ----------------------------------------------------------------------------

import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# another drawing and run folder may be named, for a run on an earlier GDS
OUT = os.path.abspath(os.environ.get('DRIVER_RC_OUT', os.path.join(ROOT, 'build', 'driver_rc')))
GDS = os.environ.get('DRIVER_GDS', 'build/layout/tx_driver.gds')
MAIN = 1                 # the main tap's index in channel/taps.txt
CODES = 32

# ----------------------------------------------------------------------------
# Scratch configurations
# ----------------------------------------------------------------------------

# The tap DAC bench also holds the predrivers, the offset DAC, the pads and
# the bias block, as in glowtap.toml, all as schematics.
EXTRA = '''
[[cell]]
name      = "{name}"
schematic = "spice/{name}.sp"
'''
TAPDAC = '''
[[bench]]
name    = "tapdac"
command = "bash benches/tapdac.sh"
cell    = ["predriver", "tx_driver", "offset_dac", "tx_pad", "bias"]
minutes = 60
'''


def config(parasitics):
    text = open(os.path.join(ROOT, 'signoff', 'tx_driver.toml')).read()
    text = text.split('[[fault]]')[0]
    cell = 'layout    = "build/layout/tx_driver.gds"\n'
    if cell not in text:
        sys.exit('driver_rc: signoff/tx_driver.toml has no layout line for tx_driver')
    text = text.replace(cell, f'layout    = "{GDS}"\nparasitics = "{parasitics}"\n')
    text = re.sub(r'(name    = "txdrv"(?:.|\n)*?minutes = )\d+', r'\g<1>60', text)
    text += ''.join(EXTRA.format(name=name) for name in ('predriver', 'offset_dac', 'tx_pad', 'bias'))
    text += TAPDAC
    path = os.path.join(OUT, f'tx_driver_{parasitics}.toml')
    open(path, 'w').write(text)
    return path


def sim(path, bench, corners, cores, out):
    command = ['signoff', 'sim', path, bench, '--corner', corners, '-j', str(cores), '--out', out]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    open(out + '.log', 'w').write(run.stdout + run.stderr)
    return run.stdout


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def swing(stdout, corner):
    found = re.search(rf'^txdrv {corner}: .*?swing_mvppd=([-0-9.e+]+)', stdout, re.M)
    if not found:
        sys.exit(f'driver_rc: no txdrv swing at {corner}, see the log beside {OUT}')
    return float(found.group(1))


def main_steps(out):
    """Steps of the main tap in LSB of its own end points, from the drop at txn."""
    files = glob.glob(os.path.join(out, 'spec', 'tapdac', '*', 'tapdac_neg.txt'))
    if len(files) != 1:
        sys.exit(f'driver_rc: {len(files)} tapdac_neg.txt files under {out}')
    drops = {}
    for line in open(files[0]):
        state, value = line.split()
        drops[int(state)] = float(value)
    pair = MAIN // 2
    levels = [drops[pair * CODES + code] for code in range(CODES)]
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    return [(levels[code + 1] - levels[code]) / lsb for code in range(CODES - 1)]


def main():
    os.makedirs(OUT, exist_ok=True)
    lines = []
    for parasitics in ('c', 'rc'):
        path = config(parasitics)
        out = os.path.join(OUT, parasitics)
        stdout = sim(path, 'txdrv', 'typical,slow', 1, out + '_txdrv')
        for corner in ('typical', 'slow'):
            lines.append(f'{parasitics}_swing_{corner}_mvppd = {swing(stdout, corner):.1f}')
        sim(path, 'tapdac', 'typical', 1, out + '_tapdac')
        steps = main_steps(out + '_tapdac')
        worst = max(range(len(steps)), key=lambda code: abs(steps[code] - 1))
        lines.append(f'{parasitics}_main_dnl_lsb = {steps[worst] - 1:.3f}')
        lines.append(f'{parasitics}_main_dnl_code = {worst + 1}')
        lines.append(f'{parasitics}_main_monotonic = {int(min(steps) > 0)}')
        lines.append(f'{parasitics}_main_steps_lsb = ' + ' '.join(f'{step:.3f}' for step in steps))
    for corner in ('typical', 'slow'):
        c, rc = (float(line.split('=')[1]) for line in lines if f'swing_{corner}' in line)
        lines.append(f'rc_against_c_{corner}_pct = {100 * (rc - c) / c:.2f}')
    text = '\n'.join(lines) + '\n'
    open(os.path.join(OUT, 'summary.txt'), 'w').write(text)
    print(text, end='')


if __name__ == '__main__':
    main()
