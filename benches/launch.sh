#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# launch.sh: launch swing, and HBT VCE in three driver states
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
bench=launch
source "$root/benches/bench_lib.sh"

: "${SIGNOFF_CORNER:?}" "${SIGNOFF_VCC:?}"
signoff_inputs
need_files "$root/channel/taps.txt" "$root/channel/preset_long.txt"

cd "$SIGNOFF_DIR"
write_spiceinit

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# The main tap carries runs of 8 ones and 8 zeros at 10 Gb/s from t = 0.2 ns,
# so txp is high over [0.2 + 1.6k, 1.0 + 1.6k] ns. The first run is left to
# settle, and the swing is the mean of the last bit of the five runs after it.
# Every junction carries a gmin of 100 pS. With the default 1 pS the main
# deck found no operating point at ff MOS, wcs, 2.625 V and 110 C, after the
# HBT thermal limiter took a NaN, and 0.1 nA a volt moves no printed figure.
cat > launch_circuit.sp <<DECK
* launch bench circuit
.include $header
.option klu gmin=1e-10
.include $netlist

* supplies and bias
vvcc  vcc 0 {vcc}
vvdd  vdd 0 {vdd}
iiref 0 iref 100u
xbias iref nbias vdd 0  bias

* main tap data through 50 ohm
vs1p  s1p 0 pulse({vcc-0.3} {vcc} 0.2n 20p 20p 0.78n 1.6n)
vs1n  s1n 0 pulse({vcc} {vcc-0.3} 0.2n 20p 20p 0.78n 1.6n)
rs1p  s1p i1p 50
rs1n  s1n i1n 50

* other taps, static through 50 ohm
vsh   sh 0 {vcc}
vsl   sl 0 {vcc-0.3}
rs0p  sh i0p 50
rs0n  sl i0n 50
rs2p  sh i2p 50
rs2n  sl i2n 50
rs3p  sh i3p 50
rs3n  sl i3n 50
rs4p  sh i4p 50
rs4n  sl i4n 50
rs5p  sh i5p 50
rs5n  sl i5n 50

* signs and codes: main tap 31, sign 0, every other tap 0, offset 32
vzero lo 0 0
vm1_0 m1_0 0 {vdd}
vm1_1 m1_1 0 {vdd}
vm1_2 m1_2 0 {vdd}
vm1_3 m1_3 0 {vdd}
vm1_4 m1_4 0 {vdd}
vc5   c5 0 {vdd}

* predrivers
xpd0 i0p i0n lo d0p d0n vcc vdd 0 nbias  predriver ${predriver_sizes[0]}
xpd1 i1p i1n lo d1p d1n vcc vdd 0 nbias  predriver ${predriver_sizes[1]}
xpd2 i2p i2n lo d2p d2n vcc vdd 0 nbias  predriver ${predriver_sizes[2]}
xpd3 i3p i3n lo d3p d3n vcc vdd 0 nbias  predriver ${predriver_sizes[3]}
xpd4 i4p i4n lo d4p d4n vcc vdd 0 nbias  predriver ${predriver_sizes[4]}
xpd5 i5p i5n lo d5p d5n vcc vdd 0 nbias  predriver ${predriver_sizes[5]}

* driver, offset trim and pads
xdrv d0p d0n d1p d1n d2p d2n d3p d3n d4p d4n d5p d5n
+    lo lo lo lo lo  m1_0 m1_1 m1_2 m1_3 m1_4  lo lo lo lo lo
+    lo lo lo lo lo  lo lo lo lo lo  lo lo lo lo lo
+    txp txn vcc vdd 0 nbias  tx_driver
xdac txp txn c5 lo lo lo lo lo vcc vdd 0 nbias  offset_dac
xpadp txp vcc 0  tx_pad
xpadn txn vcc 0  tx_pad

* far-end load
rfp   txp vcc 50
rfn   txn vcc 50
cfp   txp 0 200f
cfn   txn 0 200f
DECK

# The long preset with every tap's inputs toggling, off taps among them: an
# off tail's pair emitter then follows the higher of its two bases, which is
# the driver's worst stress. Bits 24 to 47 of PRBS7 (runs of one to four)
# from 0.2 ns, each tap delayed by its own UI, from the operating point.
read_preset "$root/channel/taps.txt" "$root/channel/preset_long.txt"
taps=${#tap_names[@]}
ui=100e-12
edge=20e-12
t0=0.2e-9
python3 - > sent_bits.txt <<'PY'
state, bits = 0x7f, ''
for _ in range(48):
    bit = ((state >> 6) ^ (state >> 5)) & 1
    state = ((state << 1) | bit) & 0x7f
    bits += str(bit)
print(bits[24:], end='')
PY
{
    echo "* launch bench, long preset with toggling taps"
    echo ".include $header"
    echo ".option klu gmin=1e-10"
    echo ".include $netlist"
    cat <<DECK

* supplies and bias
vvcc  vcc 0 {vcc}
vvdd  vdd 0 {vdd}
vhi   hi 0 {vdd}
vzero lo 0 0
iiref 0 iref 100u
xbias iref nbias vdd 0  bias

DECK
    tap_deck
    cat <<DECK

* far-end load
rfp   txp vcc 50
rfn   txn vcc 50
cfp   txp 0 200f
cfn   txn 0 200f
DECK
} > launch_long_circuit.sp

# ----------------------------------------------------------------------------
# HBT probes
# ----------------------------------------------------------------------------

# Every npn13G2 of the predrivers and the driver is probed at its collector
# and emitter, with nets mapped down through each level of subcircuits.
python3 - "$netlist" launch_circuit.sp > launch_probes.txt <<'PY'
import sys

def lines(path):
    joined = []
    for raw in open(path):
        text = raw.split('$')[0].rstrip()
        if text.startswith('+') and joined:
            joined[-1] += ' ' + text[1:]
        elif text and not text.startswith('*'):
            joined.append(text)
    return joined

def instance(words):
    nets = [w for w in words[1:] if '=' not in w]
    return words[0], nets[:-1], nets[-1].lower()

subckts = {}
current = None
for text in lines(sys.argv[1]):
    words = text.split()
    head = words[0].lower()
    if head == '.subckt':
        current = words[1].lower()
        subckts[current] = {'ports': [w.lower() for w in words[2:] if '=' not in w], 'children': []}
    elif head == '.ends':
        current = None
    elif current and head.startswith('x'):
        subckts[current]['children'].append(instance(words))

def walk(cell, path, ports, found):
    for name, nets, child in subckts[cell]['children']:
        def node(net):
            top = ports.get(net.lower(), f"{path}.{net}")
            return '0' if top in ('0', 'gnd') else top
        if child == 'npn13g2':
            collector, emitter = node(nets[0]), node(nets[2])
            found.append((f"{path}.{name}",
                          '0' if collector == '0' else f"v({collector})",
                          '0' if emitter == '0' else f"v({emitter})"))
        elif child in subckts:
            inner = dict(zip(subckts[child]['ports'], [node(n) for n in nets]))
            walk(child, f"{path}.{name}", inner, found)

count = 0
for text in lines(sys.argv[2]):
    words = text.split()
    if not words[0].lower().startswith('x'):
        continue
    name, nets, cell = instance(words)
    if cell not in ('predriver', 'tx_driver'):
        continue
    if cell not in subckts:
        sys.exit(f"launch: subcircuit {cell} not found")
    found = []
    walk(cell, name, dict(zip(subckts[cell]['ports'], nets)), found)
    if not found:
        sys.exit(f"launch: no HBT found in subcircuit {cell}")
    for probe in found:
        print(*probe)
    count += len(found)
if count == 0:
    sys.exit("launch: no HBT probes")
PY

# ----------------------------------------------------------------------------
# Control
# ----------------------------------------------------------------------------

{
    echo "* launch bench"
    echo ".include launch_circuit.sp"
    echo ".control"
    echo "tran 10p 5n"
    echo "let vdiff = v(txp) - v(txn)"
    echo "meas tran hi1 avg vdiff from=2.5n to=2.6n"
    echo "meas tran hi2 avg vdiff from=4.1n to=4.2n"
    echo "meas tran lo1 avg vdiff from=1.7n to=1.8n"
    echo "meas tran lo2 avg vdiff from=3.3n to=3.4n"
    echo "meas tran lo3 avg vdiff from=4.9n to=5.0n"
    echo "meas tran icc avg i(vvcc) from=1.0n to=5.0n"
    echo "meas tran idd avg i(vvdd) from=1.0n to=5.0n"
    echo "let swing = (hi1 + hi2)/2 - (lo1 + lo2 + lo3)/3"
    echo "let level20 = (lo1 + lo2 + lo3)/3 + 0.2 * swing"
    echo "let level80 = (lo1 + lo2 + lo3)/3 + 0.8 * swing"
    echo "set level20 = \$&level20"
    echo "set level80 = \$&level80"
    echo "meas tran rise trig vdiff val=\$level20 rise=2 targ vdiff val=\$level80 rise=2"
    echo "meas tran fall trig vdiff val=\$level80 fall=2 targ vdiff val=\$level20 fall=2"
    echo "echo LAUNCH rise \$&rise"
    echo "echo LAUNCH fall \$&fall"
    echo "echo LAUNCH swing \$&swing"
    echo "echo LAUNCH icc \$&icc"
    echo "echo LAUNCH idd \$&idd"
    index=0
    while read -r name collector emitter; do
        echo "let vce$index = $collector - $emitter"
        echo "let top$index = vecmax(vce$index)"
        echo "let bot$index = vecmin(vce$index)"
        echo "echo TRAN $name \$&top$index \$&bot$index"
        index=$((index + 1))
    done < launch_probes.txt
    echo "alter vm1_0 dc=0"
    echo "alter vm1_1 dc=0"
    echo "alter vm1_2 dc=0"
    echo "alter vm1_3 dc=0"
    echo "alter vm1_4 dc=0"
    # The all-off point needs 1 Tohm on every node, or the HBT thermal limiter
    # takes a NaN (slow). The transient keeps without it, since with it its
    # start fails at ff MOS, wcs, 2.625 V and 110 C.
    echo "option rshunt=1e12"
    echo "op"
    echo "let iccoff = vvcc#branch"
    echo "echo LAUNCH icc_off \$&iccoff"
    index=0
    while read -r name collector emitter; do
        echo "let vce$index = $collector - $emitter"
        echo "echo OFF $name \$&vce$index"
        index=$((index + 1))
    done < launch_probes.txt
    echo ".endc"
    echo ".end"
} > launch.sp

{
    echo "* launch bench, long preset"
    echo ".include launch_long_circuit.sp"
    echo ".control"
    echo "tran 10p 2.8n"
    index=0
    while read -r name collector emitter; do
        echo "let vce$index = $collector - $emitter"
        echo "let top$index = vecmax(vce$index)"
        echo "echo LONG $name \$&top$index"
        index=$((index + 1))
    done < launch_probes.txt
    echo ".endc"
    echo ".end"
} > launch_long.sp

# ----------------------------------------------------------------------------
# Run and figures
# ----------------------------------------------------------------------------

# The figures are echoed to stdout alone, because ngspice's notes on
# stderr would otherwise break the echoed lines.
for deck in launch launch_long; do
    if ! /usr/bin/time -f "%U %S" -o $deck.time ngspice -b $deck.sp > $deck.log 2> $deck.err; then
        echo "launch: ngspice failed, see $SIGNOFF_DIR/$deck.err" >&2
        exit 1
    fi
done

python3 - launch.log launch_long.log launch_probes.txt <<'PY'
import math, sys

probes = [line.split()[0] for line in open(sys.argv[3]) if line.strip()]
figures, tran, off, long = {}, {}, {}, {}
for path in sys.argv[1:3]:
    for line in open(path):
        words = line.split()
        try:
            if len(words) == 3 and words[0] == 'LAUNCH':
                figures[words[1]] = float(words[2])
            elif len(words) == 4 and words[0] == 'TRAN':
                tran[words[1]] = (float(words[2]), float(words[3]))
            elif len(words) == 3 and words[0] == 'OFF':
                off[words[1]] = float(words[2])
            elif len(words) == 3 and words[0] == 'LONG':
                long[words[1]] = float(words[2])
        except ValueError:
            sys.exit(f"launch: unparsed figure line: {line.strip()}")

missing = [n for n in ('swing', 'rise', 'fall', 'icc', 'idd', 'icc_off') if n not in figures]
missing += [p for p in probes if p not in tran or p not in off or p not in long]
if missing:
    sys.exit(f"launch: missing figures: {' '.join(missing[:8])}")
values = (list(figures.values()) + [v for pair in tran.values() for v in pair] + list(off.values())
          + list(long.values()))
if not all(math.isfinite(v) for v in values):
    sys.exit("launch: a figure is not a number")

worst_tran = max(tran, key=lambda n: tran[n][0])
worst_off = max(off, key=lambda n: off[n])
worst_long = max(long, key=lambda n: long[n])
with open('launch_vce.txt', 'w') as report:
    for name in probes:
        report.write(f"{name} {tran[name][0]:.4f} {tran[name][1]:.4f} {off[name]:.4f} {long[name]:.4f}\n")
    report.write(f"worst transient {worst_tran}, worst all-off {worst_off}, worst long preset {worst_long}\n")

print(f"swing_mvppd = {figures['swing'] * 1e3:.1f}")
print(f"hbt_vce_max_v = {max(tran[worst_tran][0], off[worst_off], long[worst_long]):.4f}")
print(f"hbt_vce_max_ffe_off_v = {tran[worst_tran][0]:.4f}")
print(f"hbt_vce_max_all_off_v = {off[worst_off]:.4f}")
print(f"hbt_vce_max_long_preset_v = {long[worst_long]:.4f}")
print(f"hbt_count = {len(probes)}")
print(f"rise_20_80_ps = {figures['rise'] * 1e12:.1f}")
print(f"fall_80_20_ps = {figures['fall'] * 1e12:.1f}")
print(f"icc_ma = {-figures['icc'] * 1e3:.2f}")
print(f"idd_ma = {-figures['idd'] * 1e3:.3f}")
print(f"icc_all_off_ma = {-figures['icc_off'] * 1e3:.2f}")
PY

cpu=$(cat launch.time launch_long.time | awk '{ total += $1 + $2 } END { printf "%.1f", total }')
cpu_long=$(awk '{ printf "%.1f", $1 + $2 }' launch_long.time)
echo "cpu_s = $cpu"
echo "cpu_long_preset_s = $cpu_long"
