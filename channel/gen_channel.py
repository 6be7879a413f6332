#!/usr/bin/env python3
# ------------------------------------------------------------------
# gen_channel.py
# Fitted RLGC ladder netlists of the long and short channels
# ------------------------------------------------------------------
import os
import sys

import numpy as np

# ------------------------------------------------------------------
# Channel definitions
# ------------------------------------------------------------------
Z0            = 50.0      # ohm, odd mode of a 100 ohm pair
F_SPEC        = 5e9       # Hz, loss figure frequency
SKIN_SHARE    = 0.5       # skin part of the loss at F_SPEC, rest dielectric

CHANNELS = {
    "long":  dict(loss_db=15.0, delay=1.2e-9, ladder_delay=1.0e-9, section_delay=8e-12,
                  r_dc=4.0, about="line-card trace and connector, 15 dB at 5 GHz"),
    "short": dict(loss_db=4.0,  delay=0.3e-9, ladder_delay=0.25e-9, section_delay=5e-12,
                  r_dc=1.0, about="package and board path, 4 dB at 5 GHz"),
}

SKIN_CORNERS       = np.logspace(6.5, 11, 7)      # Hz, R-L branch corners
DIELECTRIC_CORNERS = np.logspace(8, 11, 5)        # Hz, R-C branch corners
FIT_FREQUENCIES    = np.logspace(7, 10.5, 200)    # Hz

NEPER_DB = 20.0 / np.log(10.0)


def target_loss_db(frequency, loss_db):
    """a*sqrt(f) + b*f, split SKIN_SHARE : 1-SKIN_SHARE at F_SPEC."""
    a = SKIN_SHARE * loss_db / np.sqrt(F_SPEC)
    b = (1.0 - SKIN_SHARE) * loss_db / F_SPEC
    return a * np.sqrt(frequency) + b * frequency


def nnls(matrix, target, iterations=4000):
    """Projected-gradient non-negative least squares on column-scaled data."""
    scale = np.linalg.norm(matrix, axis=0)
    scaled = matrix / scale
    x = np.maximum(np.linalg.lstsq(scaled, target, rcond=None)[0], 0.0)
    step = 1.0 / np.linalg.norm(scaled, 2) ** 2
    for _ in range(iterations):
        x = np.maximum(x - step * scaled.T @ (scaled @ x - target), 0.0)
    return x / scale


# ------------------------------------------------------------------
# Branch fits (whole line, per unit of skin and dielectric loss)
# ------------------------------------------------------------------
def fit_skin(r_at_spec):
    """R-L branches whose summed resistance rises as sqrt(f)."""
    ratio = (FIT_FREQUENCIES[:, None] / SKIN_CORNERS[None, :]) ** 2
    basis = ratio / (1.0 + ratio)
    target = r_at_spec * np.sqrt(FIT_FREQUENCIES / F_SPEC)
    resistance = nnls(basis, target)
    inductance = resistance / (2 * np.pi * SKIN_CORNERS)
    return resistance, inductance


def fit_dielectric(g_at_spec):
    """Series R-C branches whose summed conductance rises as f."""
    ratio = (FIT_FREQUENCIES[:, None] / DIELECTRIC_CORNERS[None, :]) ** 2
    basis = ratio / (1.0 + ratio)
    target = g_at_spec * FIT_FREQUENCIES / F_SPEC
    conductance = nnls(basis, target)
    capacitance = conductance / (2 * np.pi * DIELECTRIC_CORNERS)
    return conductance, capacitance


# ------------------------------------------------------------------
# Exact response of the ladder and line
# ------------------------------------------------------------------
def ladder(spec, scale):
    section_delay = spec["section_delay"]
    sections = int(round(spec["ladder_delay"] / section_delay))
    alpha_skin = SKIN_SHARE * spec["loss_db"] / NEPER_DB * scale
    alpha_dielectric = (1.0 - SKIN_SHARE) * spec["loss_db"] / NEPER_DB * scale
    skin_r, skin_l = fit_skin(2 * Z0 * alpha_skin)
    die_g, die_c = fit_dielectric(2 * alpha_dielectric / Z0)

    # branch inductance and capacitance count towards 50 ohm at F_SPEC
    skin_l_spec = (skin_l / (1 + (F_SPEC / SKIN_CORNERS) ** 2)).sum()
    die_c_spec = (die_c / (1 + (F_SPEC / DIELECTRIC_CORNERS) ** 2)).sum()
    return dict(
        sections=sections,
        section_delay=section_delay,
        l_section=(Z0 * spec["ladder_delay"] - skin_l_spec) / sections,
        c_section=(spec["ladder_delay"] / Z0 - die_c_spec) / sections,
        r_dc=spec["r_dc"] / sections,
        skin_r=skin_r / sections,
        skin_l=skin_l / sections,
        die_r=np.divide(1.0, die_g, out=np.zeros_like(die_g), where=die_g > 0) * sections,
        die_c=die_c / sections,
        line_delay=spec["delay"] - spec["ladder_delay"],
    )


def s21(model, frequency):
    """Single-ended S21 in 50 ohm, equal to the odd-mode differential S21."""
    w = 2j * np.pi * frequency
    series = model["r_dc"] + w * model["l_section"]
    for r, l in zip(model["skin_r"], model["skin_l"]):
        if r > 0:
            series = series + r * w * l / (r + w * l)
    shunt = w * model["c_section"]
    for r, c in zip(model["die_r"], model["die_c"]):
        if r > 0:
            shunt = shunt + w * c / (1.0 + w * r * c)

    # T section: half series, shunt, half series
    a = 1 + series * shunt / 2
    b = series * (1 + series * shunt / 4)
    c = shunt
    m = np.array([[a, b], [c, a]])
    total = np.array([[np.ones_like(w), 0 * w], [0 * w, np.ones_like(w)]])
    power = m
    n = model["sections"]
    while n:
        if n & 1:
            total = np.einsum("ijf,jkf->ikf", total, power)
        power = np.einsum("ijf,jkf->ikf", power, power)
        n >>= 1
    (A, B), (C, D) = total
    return 2.0 / (A + B / Z0 + C * Z0 + D) * np.exp(-w * model["line_delay"])


def loss_db(model, frequency):
    return -20 * np.log10(np.abs(s21(model, frequency)))


def fit(spec):
    scale = 1.0
    for _ in range(20):
        model = ladder(spec, scale)
        error = loss_db(model, np.array([F_SPEC]))[0] - spec["loss_db"]
        if abs(error) < 1e-3:
            return model
        scale *= spec["loss_db"] / (spec["loss_db"] + error)
    sys.exit("gen_channel.py: loss fit did not converge")


# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------
def value(x):
    return f"{x:.6e}"


def frequency_text(hertz):
    for unit, size in (("GHz", 1e9), ("MHz", 1e6)):
        if float(f"{hertz:.3g}") >= size:
            return f"{hertz / size:.3g} {unit}"
    return f"{hertz:.3g} Hz"


def skin_lines(resistance, inductance, node_from, node_to):
    """Parallel R-L stages in series, one corner each."""
    used = [(r, l) for r, l in zip(resistance, inductance) if r > 0]
    lines = []
    for index, (r, l) in enumerate(used, start=1):
        first = node_from if index == 1 else f"s{index - 1}"
        last = node_to if index == len(used) else f"s{index}"
        corner = frequency_text(r / (2 * np.pi * l))
        lines.append(f"rs{index:<3} {first:<4} {last:<4} {value(r)}  $ skin, corner {corner}")
        lines.append(f"ls{index:<3} {first:<4} {last:<4} {value(l)}  $ skin, corner {corner}")
    return lines


def dielectric_lines(resistance, capacitance, node, ground):
    """Series R-C branches in parallel, one corner each."""
    used = [(r, c) for r, c in zip(resistance, capacitance) if r > 0]
    lines = []
    for index, (r, c) in enumerate(used, start=1):
        corner = frequency_text(1.0 / (2 * np.pi * r * c))
        lines.append(f"rd{index:<3} {node:<4} d{index:<3} {value(r)}  $ dielectric, corner {corner}")
        lines.append(f"cd{index:<3} d{index:<3} {ground:<4} {value(c)}  $ dielectric, corner {corner}")
    return lines


def series_cell(name, model, fraction):
    lines = [f".subckt {name} a b"]
    lines.append(f"l0   a    m    {value(model['l_section'] * fraction)}  "
                 f"$ 50 ohm at 5 GHz, {model['section_delay'] * 1e12:.0f} ps a section")
    lines.append(f"r0   m    n    {value(model['r_dc'] * fraction)}  $ copper dc resistance")
    lines += skin_lines(model["skin_r"] * fraction, model["skin_l"] * fraction, "n", "b")
    lines.append(".ends")
    return lines


def shunt_cell(name, model):
    lines = [f".subckt {name} a gnd"]
    lines.append(f"c0   a    gnd  {value(model['c_section'])}  "
                 f"$ 50 ohm at 5 GHz, {model['section_delay'] * 1e12:.0f} ps a section")
    lines += dielectric_lines(model["die_r"], model["die_c"], "a", "gnd")
    lines.append(".ends")
    return lines


def netlist(channel, spec, model):
    name = f"channel_{channel}"
    n = model["sections"]
    rule = "* " + "-" * 66
    lines = [
        f"* generated by channel/gen_channel.py, do not edit; target {spec['loss_db']:.1f} dB "
        f"differential insertion loss at 5 GHz",
        f"* {name}.sp",
        rule,
        f"* {spec['about']}",
        rule,
        f"* target loss a*sqrt(f) + b*f, {SKIN_SHARE:.0%} skin at 5 GHz; "
        f"{spec['delay'] * 1e9:.2f} ns in all, {n} ladder sections and a lossless line",
        "",
        "* " + "-" * 20 + " ladder cells",
    ]
    lines += series_cell(f"{name}_series", model, 1.0)
    lines.append("")
    lines += series_cell(f"{name}_half", model, 0.5)
    lines.append("")
    lines += shunt_cell(f"{name}_shunt", model)
    lines.append("")

    lines.append("* " + "-" * 20 + " one side, odd mode")
    lines.append(f".subckt {name}_side in out gnd")
    lines.append(f"xh0  in  k0  {name}_half")
    for k in range(n):
        lines.append(f"xp{k + 1:<3} k{k}  gnd  {name}_shunt")
        last = f"k{k + 1}" if k + 1 < n else "t"
        cell = f"{name}_series" if k + 1 < n else f"{name}_half"
        lines.append(f"xs{k + 1:<3} k{k}  {last}  {cell}")
    lines.append(f"tline t gnd out gnd Z0={Z0:g} TD={value(model['line_delay'])} rel=10  "
                 f"$ bulk delay behind the fitted ladder")
    lines.append(".ends")
    lines.append("")

    lines.append("* " + "-" * 20 + " differential channel, uncoupled sides")
    lines.append(f".subckt {name} inp inn outp outn gnd")
    lines.append(f"xp  inp  outp  gnd  {name}_side")
    lines.append(f"xn  inn  outn  gnd  {name}_side")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main():
    here = os.path.dirname(os.path.abspath(__file__))
    for channel, spec in CHANNELS.items():
        model = fit(spec)
        path = os.path.join(here, f"channel_{channel}.sp")
        with open(path, "w") as handle:
            handle.write(netlist(channel, spec, model))
        loss = loss_db(model, np.array([F_SPEC]))[0]
        print(f"channel_{channel}.sp: {model['sections']} sections, {loss:.2f} dB at 5 GHz")


if __name__ == "__main__":
    main()
