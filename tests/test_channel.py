#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_channel.py
# Channel loss and pulse response checks in ngspice
# ------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRATCH = os.path.join(ROOT, "build", "channel_test")

# ------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------
LOSS_TOLERANCE_DB = 0.5     # dB at 5 GHz
PEAK_TOLERANCE    = 0.03    # relative, IFFT of S21 against transient
CURSOR_TOLERANCE  = 0.01    # of the peak, main cursor and two post-cursors

UI          = 100e-12
EDGE        = 20e-12
PULSE_START = 100e-12
STEP_HZ     = 50e6
POINTS      = 2000          # 50 MHz to 100 GHz
FFT_POINTS  = 8000          # 2.5 ps time grid

CHANNELS = {
    "long":  dict(loss_db=15.0, tran_stop=6e-9, tran_step=5e-12),
    "short": dict(loss_db=4.0,  tran_stop=4e-9, tran_step=2e-12),
}

DECK = """channel_{name} loss and pulse bench
.include {netlist}
vp    sp    0  dc 0 ac  0.5 pulse(0  0.5 {start} {edge} {edge} {flat} 1)
vn    sn    0  dc 0 ac -0.5 pulse(0 -0.5 {start} {edge} {edge} {flat} 1)
rsp   sp    inp   50
rsn   sn    inn   50
xch   inp   inn   outp outn 0 channel_{name}
rlp   outp  0     50
rln   outn  0     50
.control
set num_threads=1
set wr_singlescale
option numdgt=10
ac lin 1 1k 1k
let s21 = 2*(v(outp)-v(outn))
wrdata {name}_dc.txt s21
destroy all
ac lin {points} {fstart} {fstop}
let s21 = 2*(v(outp)-v(outn))
wrdata {name}_ac.txt s21
destroy all
tran {tran_step} {tran_stop}
let vdiff = v(outp)-v(outn)
wrdata {name}_tran.txt vdiff
quit
.endc
.end
"""


class Checks:
    def __init__(self):
        self.passed = 0
        self.failed = 0

    def report(self, ok, text):
        print(("PASS " if ok else "FAIL ") + text)
        if ok:
            self.passed += 1
        else:
            self.failed += 1


def run_bench(name, spec):
    netlist = os.path.join(ROOT, "channel", f"channel_{name}.sp")
    if not os.path.isfile(netlist):
        return None, f"missing netlist {os.path.relpath(netlist, ROOT)}"
    deck = DECK.format(name=name, netlist=netlist, start=PULSE_START, edge=EDGE,
                       flat=UI - EDGE, points=POINTS, fstart=STEP_HZ,
                       fstop=STEP_HZ * POINTS, **spec)
    deck_path = os.path.join(SCRATCH, f"{name}.sp")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    outputs = [os.path.join(SCRATCH, f"{name}_{kind}.txt") for kind in ("dc", "ac", "tran")]
    for path in outputs:
        if os.path.exists(path):
            os.remove(path)

    with open(os.path.join(SCRATCH, f"{name}.log"), "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", deck_path], cwd=SCRATCH,
                                    stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            return None, f"ngspice did not start ({error})"
    with open(os.path.join(SCRATCH, f"{name}.log")) as log:
        text = log.read().lower()
    if result.returncode != 0:
        return None, f"ngspice exited with {result.returncode}"
    if "aborted" in text or "error" in text:
        return None, f"ngspice reported a failure, see build/channel_test/{name}.log"
    try:
        dc, ac, tran = (np.loadtxt(path, ndmin=2) for path in outputs)
    except (OSError, ValueError) as error:
        return None, f"unreadable ngspice output ({error})"
    if ac.shape != (POINTS, 3) or dc.shape[1] != 3 or tran.shape[1] != 2:
        return None, "ngspice output has the wrong shape"
    if tran[-1, 0] < spec["tran_stop"] * (1 - 1e-9):
        return None, f"transient stopped at {tran[-1, 0]:.3e} s"
    return (dc, ac, tran), None


def pulse_from_s21(dc, ac):
    """Far-end differential pulse response from S21 by inverse FFT."""
    frequency = np.concatenate(([0.0], ac[:, 0]))
    s21 = np.concatenate(([dc[0, 1]], ac[:, 1] + 1j * ac[:, 2]))

    # trapezoid of 1 V differential, 100 ps at half height, centred at start + UI/2 + EDGE/2
    centre = PULSE_START + EDGE / 2 + UI / 2
    source = UI * np.sinc(frequency * UI) * np.sinc(frequency * EDGE) \
        * np.exp(-2j * np.pi * frequency * centre)
    spectrum = source * s21 / 2
    spectrum[-1] = spectrum[-1].real
    waveform = np.fft.irfft(spectrum, FFT_POINTS) * FFT_POINTS * STEP_HZ
    time = np.arange(FFT_POINTS) / (FFT_POINTS * STEP_HZ)
    return time, waveform


def check_channel(checks, name, spec):
    data, problem = run_bench(name, spec)
    if problem:
        checks.report(False, f"{name}: simulation ({problem})")
        return
    dc, ac, tran = data

    # loss at 5 GHz
    index = int(round(5e9 / STEP_HZ)) - 1
    loss = -20 * np.log10(abs(ac[index, 1] + 1j * ac[index, 2]))
    checks.report(abs(loss - spec["loss_db"]) <= LOSS_TOLERANCE_DB,
                  f"{name}: differential loss at 5 GHz {loss:.2f} dB "
                  f"(target {spec['loss_db']:.1f} +- {LOSS_TOLERANCE_DB} dB)")

    # pulse response, FFT of S21 against transient
    time, fft_pulse = pulse_from_s21(dc, ac)
    keep = time <= spec["tran_stop"]
    time = time[keep]
    fft_pulse = fft_pulse[keep]
    tran_pulse = np.interp(time, tran[:, 0], tran[:, 1])

    peak_tran = tran_pulse.max()
    peak_fft = fft_pulse.max()
    error = abs(peak_fft - peak_tran) / peak_tran
    checks.report(error <= PEAK_TOLERANCE,
                  f"{name}: pulse peak {peak_tran * 1e3:.2f} mV transient, "
                  f"{peak_fft * 1e3:.2f} mV from S21 ({error * 100:.2f} % <= "
                  f"{PEAK_TOLERANCE * 100:.0f} %)")

    cursor = time[tran_pulse.argmax()]
    for offset, label in ((0, "main cursor"), (1, "post-cursor 1"), (2, "post-cursor 2")):
        at = cursor + offset * UI
        value_tran = np.interp(at, time, tran_pulse)
        value_fft = np.interp(at, time, fft_pulse)
        error = abs(value_fft - value_tran) / peak_tran
        checks.report(error <= CURSOR_TOLERANCE,
                      f"{name}: {label} at {at * 1e12:.0f} ps {value_tran * 1e3:.2f} mV "
                      f"transient, {value_fft * 1e3:.2f} mV from S21 "
                      f"({error * 100:.2f} % of peak <= {CURSOR_TOLERANCE * 100:.0f} %)")


def main():
    os.makedirs(SCRATCH, exist_ok=True)
    with open(os.path.join(SCRATCH, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")

    checks = Checks()
    for name, spec in CHANNELS.items():
        check_channel(checks, name, spec)
    print(f"{checks.passed} passed, {checks.failed} failed")
    return 1 if checks.failed else 0


if __name__ == "__main__":
    sys.exit(main())
