#!/usr/bin/env python3
# ------------------------------------------------------------------
# datasheet.py
# Datasheet from the sign-off runs and the committed plots
# ------------------------------------------------------------------
import argparse
import os
import re
import string
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from runs import ROOT, RunError, Runs, git  # noqa: E402

TEMPLATE  = os.path.join(os.path.dirname(os.path.abspath(__file__)), "datasheet.md.in")
CORNERS   = ["typical", "slow", "fast", "cold"]
GENERATED = {"doc/datasheet.md", "doc/far_end_eyes.png", "doc/bathtub.png", "doc/trim_trace.png"}

# Rows whose source is not the one of their bench
SOURCE = {
    "dcc_range":       "schematic block run",
    "model_agreement": "link model against the extracted driver",
}

# Figures printed beside the rows, by bench
FURTHER = [
    ("model",  "eye_height_mv",      "eye height of the link model, long channel (mV)", "link model"),
    ("model",  "eye_width_ui",       "eye width of the link model, long channel (UI)", "link model"),
    ("model",  "bits",               "PRBS7 bits of the model's eye run", "link model"),
    ("model",  "ber_estimate_log10", "log10 of the error-rate estimate at the eye centre", "link model, estimate"),
    ("model",  "bathtub_width_ui",   "bathtub width at an error-rate estimate of 1e-12 (UI)", "link model, estimate"),
    ("lane",   "power_mw",           "lane power, both supplies and the far-end return (mW)", "extracted driver"),
    ("driver", "bits_checked",       "short-channel bits checked", "extracted driver"),
    ("driver", "bit_errors",         "short-channel bit errors", "extracted driver"),
]

BRINGUP = [
    ("bringup_us",              "reset to ready (µs)"),
    ("error_code",              "error code"),
    ("dcc_code",                "duty code"),
    ("ofs_code",                "offset code"),
    ("even_minus_odd_ps",       "even minus odd UI at the duty code (ps)"),
    ("pad_offset_untrimmed_mv", "pad offset before trim (mV)"),
    ("pad_offset_mv",           "pad offset at the offset code (mV)"),
]

# Benches of the mismatch samples and of the duty point trimmed cold
TRIM_BENCHES = ("tapdac", "duty", "offset", "dutydrift")

GROUPS = [
    ("glowtap", "Whole lane, driver and launch",
     "The rows below come from the whole transistor lane with the long channel and preset, the driver bench with "
     "the short channel and preset, and the launch bench with the FFE off.", ("lane", "driver", "launch")),
    ("glowtap", "Internal swings and device voltages",
     "The rows below come from the headroom bench, which runs the CML stages of the lane in their own loads.",
     ("headroom",)),
    ("glowtap", "Link model and logic",
     "The rows below come from the model bench, the logic bench and the logic's flow.", ("model", "logic", "flow")),
    ("glowtap", "Supply droop", "The row below is a stretch row of the droop bench.", ("droop",)),
    ("tx_driver", "Drawn driver alone",
     "The row below comes from the extracted line driver alone into the far-end load (`signoff/tx_driver.toml`).",
     ("txdrv",)),
]


# ------------------------------------------------------------------
# Configurations and pending list
# ------------------------------------------------------------------

class Row:
    def __init__(self, config, entry, locked):
        self.config  = config
        self.name    = entry["name"]
        self.bench   = entry["figure"].split(".", 1)[0]
        self.min     = entry.get("min")
        self.max     = entry.get("max")
        self.unit    = entry.get("unit", "")
        self.about   = entry.get("about", self.name)
        self.corners = entry.get("corners")
        self.samples = entry.get("samples", 0)
        self.stretch = entry.get("stretch", False)
        self.locked  = locked

    def limit(self):
        words = []
        if self.min is not None:
            words.append(f"at least {self.min:g}")
        if self.max is not None:
            words.append(f"at most {self.max:g}")
        text = " and ".join(words) or "printed"
        return text if self.locked or not words else text + " (project row)"

    def within(self, value):
        return (self.min is None or value >= self.min) and (self.max is None or value <= self.max)

    def worst(self, values):
        if self.min is not None:
            return min(values)
        return max(values) if self.max is not None else values[0]


def load_config(path):
    """Rows, corners, benches and cells of a configuration and its included limits."""
    with open(os.path.join(ROOT, path), "rb") as stream:
        data = tomllib.load(stream)
    parts = [(data, False)]
    if "include" in data:
        with open(os.path.join(ROOT, data["include"]), "rb") as stream:
            parts.append((tomllib.load(stream), data["include"].endswith(".limits.toml")))
    config = os.path.splitext(os.path.basename(path))[0]
    merged = {"rows": [], "corner": [], "bench": [], "cell": []}
    for part, locked in parts:
        merged["rows"] += [Row(config, entry, locked) for entry in part.get("spec", [])]
        for key in ("corner", "bench", "cell"):
            merged[key] += part.get(key, [])
    return merged


def read_pending():
    reasons = {}
    with open(os.path.join(ROOT, "signoff", "pending")) as stream:
        for line in stream:
            if line.strip():
                key, _, reason = line.strip().partition(" ")
                reasons[key] = reason.strip()
    return reasons


def pending_reason(row, pending):
    if f"{row.config}:spec:{row.name}" in pending:
        return pending[f"{row.config}:spec:{row.name}"]
    for key, reason in pending.items():
        if ":" not in key and re.search(rf"\b{re.escape(row.name)}\b", reason):
            return reason
    return ""


def source_of(row, config):
    if row.name in SOURCE:
        return SOURCE[row.name]
    if row.bench == "model":
        return "link model"
    if row.bench in ("logic", "flow"):
        return "logic"
    drawn = {cell["name"] for cell in config["cell"] if cell.get("layout")}
    cells = next((bench.get("cell", []) for bench in config["bench"] if bench["name"] == row.bench), [])
    cells = [cells] if isinstance(cells, str) else cells
    if drawn & set(cells):
        return "extracted layout" if set(cells) <= drawn else "extracted driver"
    return "schematic"


# ------------------------------------------------------------------
# Figures of a row
# ------------------------------------------------------------------

def corner_of(where):
    return where.split()[0]


def expected_corners(row, config):
    return row.corners or [corner["name"] for corner in config["corner"]]


def lacking(row, config, runs):
    """What a whole run would hold of this row and this one does not."""
    values = runs.values.get(row.name, [])
    if row.samples:
        found = {re.search(r"sample (\d+)", where).group(1) for where, _ in values if "sample" in where}
        return "" if len(found) >= row.samples else f"{row.samples - len(found)} of its {row.samples} samples"
    seen = {corner_of(where) for where, _ in values}
    return ", ".join(corner for corner in expected_corners(row, config) if corner not in seen)


def show(value):
    return f"{value:.6g}"


def status_of(row, values, pending):
    if not values:
        return ("not measured (stretch)" if row.stretch else "not met, not measured", pending_reason(row, pending))
    numbers = [value for _, value in values]
    if row.min is None and row.max is None:
        return ("printed", "")
    worst = row.worst(numbers)
    if row.within(worst):
        return ("met" + " (stretch)" * row.stretch, "")
    return ("not met" + " (stretch)" * row.stretch, pending_reason(row, pending))


# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------

def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(out)


def corner_table(rows, runs, config, pending, notes):
    lines = []
    for row in rows:
        values = runs.values.get(row.name, [])
        cells = []
        for corner in CORNERS:
            at = [value for where, value in values if corner_of(where) == corner]
            if corner not in expected_corners(row, config):
                cells.append("")
            elif at:
                cells.append(show(row.worst(at)))
            else:
                cells.append("not run" if not values and pending_reason(row, pending) else "missing")
        status, reason = status_of(row, values, pending)
        if values and "missing" in cells:
            status += " where measured"
        if reason:
            notes.append(f"- {row.about} ({row.name}, {status}): {reason}")
        lines.append([row.about, row.limit(), *cells, row.unit, source_of(row, config), status])
    return table(["parameter", "limit", *CORNERS, "unit", "source", "status"], lines)


def sample_table(rows, runs, config, pending, notes):
    lines = []
    for row in rows:
        values = runs.values.get(row.name, [])
        numbers = [value for _, value in values]
        where = sorted({re.sub(r" sample \d+", "", where) for where, _ in values})
        status, reason = status_of(row, values, pending)
        if values and lacking(row, config, runs):
            status += " where measured"
        if reason:
            notes.append(f"- {row.about} ({row.name}, {status}): {reason}")
        count = len({where for where, _ in values})
        lines.append([row.about, row.limit(),
                      show(row.worst(numbers)) if numbers else "missing",
                      f"{show(min(numbers))} to {show(max(numbers))}" if numbers else "",
                      f"{count} runs at " + ", ".join(where) if numbers
                      else f"{row.samples} samples" if row.samples else ", ".join(expected_corners(row, config)),
                      row.unit, source_of(row, config), status])
    return table(["parameter", "limit", "worst", "range", "runs", "unit", "source", "status"], lines)


def crossed_table(rows, runs, config, pending, notes):
    lines = []
    for row in rows:
        values = runs.values.get(row.name, [])
        status, reason = status_of(row, values, pending)
        if values and lacking(row, config, runs):
            status += " where measured"
        if reason:
            notes.append(f"- {row.about} ({row.name}, {status}): {reason}")
        if values:
            worst = row.worst([value for _, value in values])
            where = next(where for where, value in values if value == worst)
            lines.append([row.about, row.limit(), show(worst), where, f"{len(values)} crossings", row.unit,
                          source_of(row, config), status])
        else:
            lines.append([row.about, row.limit(), "missing", "", "", row.unit, source_of(row, config), status])
    return table(["parameter", "limit", "worst", "at", "runs", "unit", "source", "status"], lines)


def printed_table(runs, entries, header):
    """Figures from the benches' logs at each corner, with a line naming the run where any is missing."""
    lines = []
    for bench, name, label, *source in entries:
        cells = [runs.printed(bench, corner).get(name) for corner in CORNERS]
        lines.append([label, *[show(cell) if cell is not None else "missing" for cell in cells], *source])
    text = table(header, lines)
    if any("missing" in line for line in lines):
        text += f"\n\nA figure marked missing was not printed by its bench in {runs.describe()}."
    return text


def with_notes(text, notes):
    if not notes:
        return text
    return text + "\n\nThe rows above that are not met or not measured are listed below with their reasons.\n\n" + "\n".join(notes)


# ------------------------------------------------------------------
# Sections taken from other documents and files
# ------------------------------------------------------------------

def markdown_section(path, number):
    """Body of section NUMBER of a markdown document, without its heading."""
    with open(os.path.join(ROOT, path)) as stream:
        text = stream.read()
    found = re.search(rf"^## {number} .*?\n(.*?)(?=^## |\Z)", text, re.S | re.M)
    if not found:
        raise RunError(f"{path} has no section {number}")
    return found.group(1).strip()


def first_table(text):
    found = re.search(r"((?:^\|.*\|\n?)+)", text, re.M)
    if not found:
        raise RunError("no table found")
    return found.group(1).strip()


def tap_table():
    names, scales, delays = [], [], []
    with open(os.path.join(ROOT, "channel", "taps.txt")) as stream:
        for line in stream:
            words = line.split("#")[0].split()
            if words:
                names.append(words[0])
                scales.append(words[1])
                delays.append(words[2])
    return table(["tap", *names], [["full scale (mA)", *scales], ["delay (UI)", *delays]])


def preset_table():
    lines = []
    for channel, preset in (("long", 1), ("short", 0)):
        taps, eye = {}, ""
        with open(os.path.join(ROOT, "channel", f"preset_{channel}.txt")) as stream:
            for line in stream:
                words = line.split("#")[0].split()
                if len(words) == 3:
                    taps[words[0]] = f"{words[1]}, {words[2]}"
                elif len(words) == 2 and words[0] == "eye_height_mv":
                    eye = words[1]
        lines.append([f"{preset}, {channel} channel", *taps.values(), eye])
    return table(["preset", "pre", "main", "post1", "post2", "post3", "post4", "predicted eye (mV)"], lines)


def corner_list(corners):
    lines = [[corner["name"], corner["process"], corner.get("res", "typical"), corner.get("cap", "typical"),
              corner.get("hbt", "typical"), corner["vdd"], corner["params"]["vcc"], corner["temp"]]
             for corner in corners]
    return table(["corner", "MOS process", "resistors", "capacitors", "HBT", "vdd (V)", "vcc (V)", "temperature (°C)"],
                 lines)


# ------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------

def plots(glowtap, draft):
    entries = [
        ("Channel loss", "channel_loss.png",
         "Differential insertion loss of both channels from an ngspice AC run of their netlists, with their "
         "targets, made by `channel/plot_loss.py` (`make channel`)."),
        ("Far-end eyes", "far_end_eyes.png",
         "Far-end differential eyes of the long channel from the lane bench and of the short channel from the "
         "driver bench, each at the typical and slow corners, folded at the UI about the centre that the bench "
         f"found, made by `doc/gen/plot_eyes.py` from {glowtap.describe()}."),
        ("Bathtub", "bathtub.png",
         "Base-10 logarithm of the link model's error-rate estimate against sampling phase at each corner, with "
         "the model's stated Gaussian noise and jitter, made by `doc/gen/plot_bathtub.py` from "
         f"{glowtap.describe()}. The rate is an estimate for that noise and jitter alone."),
        ("Trim loop decisions", "trim_trace.png",
         "Every decision of the duty and offset loops during the link model's bring-up at the typical corner, "
         f"made by `doc/gen/plot_trace.py` from {glowtap.describe()}."),
        ("Driver layout", "tx_driver_layout.png",
         "The drawn line driver, 509.1 µm by 161.9 µm, made by `make layout` from `layout/tx_driver.py`."),
    ]
    out = []
    for number, (title, image, caption) in enumerate(entries, 1):
        if not os.path.isfile(os.path.join(ROOT, "doc", image)):
            if not draft:
                raise RunError(f"doc/{image} is missing")
            out.append(f"### 9.{number} {title}\n\nMissing: doc/{image} was not made.")
            continue
        out.append(f"### 9.{number} {title}\n\n{caption}\n\n![{title}]({image})")
    return "\n\n".join(out)


def revision():
    """HEAD, and the files that differ from it other than this datasheet and its plots."""
    head = git("rev-parse", "--short", "HEAD") or "unknown"
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True).stdout
    changed = sorted({line[3:] for line in status.splitlines()} - GENERATED)
    if not changed:
        return f"revision {head}"
    files = "file" if len(changed) == 1 else "files"
    return f"revision {head} with {len(changed)} changed {files} ({', '.join(changed[:4])})"


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="datasheet from the sign-off runs")
    parser.add_argument("--glowtap", nargs="+", required=True, help="run folders of signoff/glowtap.toml")
    parser.add_argument("--crossed", nargs="+", required=True, help="run folders of signoff/crossed.toml")
    parser.add_argument("--tx-driver", nargs="+", required=True, help="run folders of signoff/tx_driver.toml")
    parser.add_argument("--draft", action="store_true", help="write the datasheet from runs that may lack figures")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet.md"))
    args = parser.parse_args()

    configs = {name: load_config(f"signoff/{name}.toml") for name in ("glowtap", "crossed", "tx_driver")}
    runs = {"glowtap":   Runs("signoff/glowtap.toml", args.glowtap),
            "crossed":   Runs("signoff/crossed.toml", args.crossed),
            "tx_driver": Runs("signoff/tx_driver.toml", args.tx_driver)}
    pending = read_pending()

    # every locked row that the pending list does not excuse must have all its figures
    missing = []
    for name, config in configs.items():
        for path in runs[name].missing:
            missing.append(f"{path} is missing")
        for row in config["rows"]:
            excused = not runs[name].values.get(row.name) and f"{name}:spec:{row.name}" in pending
            if row.locked and not row.stretch and not excused and lacking(row, config, runs[name]):
                missing.append(f"{name} row {row.name}: no figure for {lacking(row, config, runs[name])} "
                               f"in {runs[name].describe()}")
    for line in missing:
        print("missing: " + line, file=sys.stderr)
    if missing and not args.draft:
        sys.exit(f"datasheet.py: {len(missing)} locked figures are missing, so no datasheet was written")

    # electrical characteristics
    parts = []
    number = 0
    glowtap = configs["glowtap"]
    grouped = {bench for _, _, _, benches in GROUPS for bench in benches} | set(TRIM_BENCHES)
    others = ("glowtap", "Other rows", "The rows below come from benches that the sections above do not name.",
              tuple({row.bench for row in glowtap["rows"]} - grouped))
    for config_name, title, intro, benches in GROUPS + [others]:
        config = configs[config_name]
        rows = [row for row in config["rows"] if row.bench in benches]
        rows.sort(key=lambda row: not row.locked)
        if not rows:
            continue
        number += 1
        notes = []
        body = corner_table(rows, runs[config_name], config, pending, notes)
        parts.append(f"### 6.{number} {title}\n\n{intro}\n\n" + with_notes(body, notes))
    number += 1
    notes = []
    rows = sorted((row for row in glowtap["rows"] if row.bench in TRIM_BENCHES), key=lambda row: not row.locked)
    parts.append(f"### 6.{number} Trims and tap weights under mismatch\n\nThe rows below draw the kit's mismatch "
                 "per sample by fixed seeds at the typical corner, apart from the duty point trimmed at 0 °C, which "
                 "runs at the cold corner without mismatch. The worst figure and the range are taken over every run "
                 "of the row.\n\n" + with_notes(sample_table(rows, runs["glowtap"], glowtap, pending, notes), notes))
    number += 1
    notes = []
    parts.append(f"### 6.{number} Crossed corners\n\nThe rows below hold the launch, headroom and duty corrector "
                 "figures at the crossed corners that `signoff/crossed.toml` names, each with its worst crossing. "
                 "These are rows of the project's own.\n\n"
                 + with_notes(crossed_table(configs["crossed"]["rows"], runs["crossed"], configs["crossed"],
                                            pending, notes), notes))
    number += 1
    parts.append(f"### 6.{number} Further figures\n\nThe figures below are printed by the benches beside their "
                 "rows and judged by no row.\n\n"
                 + printed_table(runs["glowtap"], FURTHER, ["figure", *CORNERS, "source"]))

    # header
    draft = ""
    if args.draft:
        draft = (" It is a draft, written with DATASHEET_DRAFT set from runs that may lack figures, and " +
                 (f"{len(missing)} locked figures are missing from it." if missing else "no locked figure is missing."))
    run_list = "\n".join(f"- `signoff/{name}.toml`: {runs[name].describe()}" for name in runs)
    values = {
        "generated": ("This file is generated by `doc/gen/datasheet.py` from its template `doc/gen/datasheet.md.in` "
                      f"(`make datasheet`) on {revision()}. Edit the generator or its template, not this "
                      f"file.{draft} Its figures come from the runs below.\n\n{run_list}"),
        "taps": tap_table(),
        "logic_ports": first_table(markdown_section("doc/logic.md", 2)),
        "registers": markdown_section("doc/logic.md", 3).replace(
            "sequencer state of Section 5", "sequencer state, control logic datasheet, Section 5"),
        "corners": corner_list(glowtap["corner"]),
        "crossed_corners": corner_list(configs["crossed"]["corner"]),
        "characteristics": "\n\n".join(parts),
        "error_codes": first_table(markdown_section("doc/logic.md", 7)).replace(
            "(Section 6)", "(control logic datasheet, Section 6)"),
        "bringup": printed_table(runs["glowtap"], [("model", name, label) for name, label in BRINGUP],
                                 ["figure", *CORNERS]),
        "presets": preset_table(),
        "plots": plots(runs["glowtap"], args.draft),
    }
    for supply, key in (("vcc", "params"), ("vdd", None), ("temp", None)):
        numbers = [corner[key][supply] if key else corner[supply] for corner in glowtap["corner"]]
        typical = next(corner for corner in glowtap["corner"] if corner["name"] == "typical")
        values[f"{supply}_min"] = show(min(numbers))
        values[f"{supply}_max"] = show(max(numbers))
        values[f"{supply}_typ"] = show(typical[key][supply] if key else typical[supply])

    with open(TEMPLATE) as stream:
        text = string.Template(stream.read()).substitute(values)
    with open(args.out, "w") as stream:
        stream.write(text)
    print(f"wrote {os.path.relpath(args.out, ROOT)}" + f", a draft with {len(missing)} locked figures missing" * bool(missing))


if __name__ == "__main__":
    try:
        main()
    except (RunError, OSError, ValueError, KeyError) as error:
        sys.exit(f"datasheet.py: {error}")
