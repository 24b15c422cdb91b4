"""OPHLO datasheet generator"""

import argparse
import csv
import io
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from coil import tank  # noqa: E402
from ophlo import measure, wave  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
# the configurations whose rows the datasheet reports, the whole circuit's first
CONFIGS = (("ophlo", "signoff/ophlo.toml"), ("ophlo_macro", "signoff/ophlo_macro.toml"),
           ("ophlo_fvf", "signoff/ophlo_fvf.toml"), ("ophlo_core", "signoff/ophlo_core.toml"),
           ("ophlo_bank", "signoff/ophlo_bank.toml"), ("ophlo_fine", "signoff/ophlo_fine.toml"),
           ("ophlo_tail", "signoff/ophlo_tail.toml"), ("ophlo_buf", "signoff/ophlo_buf.toml"))
LAYOUT_CELLS = ("ophlo_macro", "ophlo_fvf", "ophlo_core", "ophlo_bank", "ophlo_fine",
                "ophlo_tail", "ophlo_buf")

# map the locked rows to the specification's items
SPEC_ITEMS = {
    "freq_trim": "R1", "pushing": "R2", "psrr_dc": "R3", "psrr_10mhz": "R3",
    "phase_margin": "R4", "startup_time": "R5", "startup_amplitude": "R5",
    "supply_current": "R6", "spur": "R7", "phase_noise": "S1", "pushing_goal": "S2",
    "clock_typical": "function", "clock_duty": "function", "clock_swing": "function",
    "bank_step": "bank", "model_agreement": "model",
}

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
CROSSINGS_HEADER = ["crossing", "row", "limit", "worst", "unit", "where", "least", "greatest",
                    "status"]

# name the figures
FIGURES = {
    "trim": "datasheet_trim.png",
    "supply": "datasheet_supply.png",
    "startup": "datasheet_startup.png",
    "psrr": "datasheet_psrr.png",
    "temperature": "datasheet_temperature.png",
}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
TARGET_MHZ = 1200.0


class DatasheetError(RuntimeError):
    """An input that is missing, unreadable or garbled, or a figure that cannot be made."""


# ---- reading inputs

def read_text(path, what):
    """The text of an input file, or a DatasheetError that names it."""
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as err:
        raise DatasheetError(f"cannot read {what} ({path}): {err}") from err


def split_cells(line):
    """The cells of one Markdown table line; a backslash-escaped bar stays in its cell."""
    body = line.strip()
    if not (body.startswith("|") and body.endswith("|")):
        raise DatasheetError(f"not a table line: {line!r}")
    cells = re.split(r"(?<!\\)\|", body[1:-1])
    return [cell.strip().replace("\\|", "|") for cell in cells]


def parse_markdown_table(text, header, what):
    """Rows (dicts by header name) of the first Markdown table in `text` whose header is
    `header`."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if line.startswith("|") and split_cells(line) == header:
            break
    else:
        raise DatasheetError(f"{what}: no table with the columns {' | '.join(header)}")
    separator = lines[number + 1].strip() if number + 1 < len(lines) else ""
    if not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", separator):
        raise DatasheetError(f"{what}: the table's header has no separator line")
    rows = []
    for line in lines[number + 2:]:
        if not line.startswith("|"):
            break
        cells = split_cells(line)
        if len(cells) != len(header):
            raise DatasheetError(f"{what}: {len(cells)} cells where the header has "
                                 f"{len(header)}: {line!r}")
        rows.append(dict(zip(header, cells)))
    return rows


def read_table(path):
    """signoff's spec/table.md: each row's limit, unit and status, by its 'about' text."""
    rows = parse_markdown_table(read_text(path, "signoff's table"), TABLE_HEADER, path)
    table = {}
    for row in rows:
        status_of(row["Status"], path)
        table[row["Row"]] = row
    return table


def read_values(path):
    """signoff's spec/values.csv: a list of (where, value) for each row name."""
    text = read_text(path, "signoff's values")
    reader = csv.reader(text.splitlines())
    try:
        header = next(reader)
    except StopIteration as err:
        raise DatasheetError(f"{path}: empty") from err
    if header != VALUES_HEADER:
        raise DatasheetError(f"{path}: columns {header}, not {VALUES_HEADER}")
    values = {}
    for number, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, not 5")
        name, where, value = fields[0], fields[1], fields[2]
        try:
            number_value = float(value)
        except ValueError as err:
            raise DatasheetError(f"{path}:{number}: {value!r} is not a number") from err
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path}:{number}: {value!r} is not finite")
        if not where.split() or not name:
            raise DatasheetError(f"{path}:{number}: no row name or place")
        values.setdefault(name, []).append((where, number_value))
    return values


def read_figures(path, needed=()):
    """The "name = number" lines of a bench's log, as a dict of floats."""
    figures = {}
    for line in read_text(path, "a bench log").splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            figures[match.group(1)] = value
    missing = [name for name in needed if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return figures


def config_rows(config_path):
    """Rows of a configuration, each marked locked when it comes from the locked limits file."""
    text = read_text(config_path, "a signoff configuration")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise DatasheetError(f"{config_path}: {err}") from err
    corners, rows = [], []
    include = data.get("include")
    if include:
        locked = tomllib.loads(read_text(os.path.join(ROOT, include), "the locked limits"))
        corners += locked.get("corner", [])
        rows += [dict(row, locked=True) for row in locked.get("spec", [])]
    corners += data.get("corner", [])
    rows += [dict(row, locked=False) for row in data.get("spec", [])]
    if not rows:
        raise DatasheetError(f"{config_path}: no [[spec]] rows")
    for row in rows:
        if "name" not in row or "about" not in row:
            raise DatasheetError(f"{config_path}: a row without name or about")
    return corners, rows


def read_pending(path):
    """signoff/pending: the reasons of pending rows by (configuration, row), and the parts."""
    rows, parts = {}, []
    for line in read_text(path, "the pending list").splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        reason = reason.strip()
        fields = key.split(":")
        if len(fields) == 3 and fields[1] == "spec":
            rows[(fields[0], fields[2])] = reason
        elif len(fields) == 1:
            parts.append((key, reason))
        else:
            rows[(fields[0], ":".join(fields[1:]))] = reason
    return rows, parts


def read_lef(path):
    """Size (width, height in um) and pins of a macro's LEF abstract: each pin's layer and its
    first rectangle (x1, y1, x2, y2 in um), in the order of the file."""
    lines = read_text(path, "the macro's LEF").splitlines()
    words = " ".join(line.split("#", 1)[0] for line in lines).replace(";", " ; ").split()
    size = None
    pins = []
    k = 0
    try:
        while k < len(words):
            word = words[k]
            if word == "SIZE":
                size = (float(words[k + 1]), float(words[k + 3]))
                if words[k + 2] != "BY":
                    raise DatasheetError(f"{path}: SIZE without BY")
            elif word == "PIN":
                name, layer, rect = words[k + 1], None, None
                k += 2
                while not (words[k] == "END" and words[k + 1] == name):
                    if words[k] == "LAYER" and layer is None:
                        layer = words[k + 1]
                    elif words[k] == "RECT" and rect is None:
                        rect = tuple(float(w) for w in words[k + 1:k + 5])
                    k += 1
                if layer is None or rect is None:
                    raise DatasheetError(f"{path}: pin {name} has no layer or rectangle")
                pins.append({"name": name, "layer": layer, "rect": rect})
            k += 1
    except (IndexError, ValueError) as err:
        raise DatasheetError(f"{path}: unreadable LEF ({err})") from err
    if size is None or not pins:
        raise DatasheetError(f"{path}: no SIZE or no PIN")
    return size, pins


def pin_edge(rect, size):
    """The macro edge that a pin's rectangle touches: left, right, bottom or top."""
    x1, y1, x2, y2 = rect
    width, height = size
    edges = [name for name, touches in (("left", x1 <= 0), ("right", x2 >= width),
                                        ("bottom", y1 <= 0), ("top", y2 >= height)) if touches]
    if not edges:
        raise DatasheetError(f"a pin at {rect} lies inside the macro, on no edge")
    return edges[0]


def pins_markdown(size, pins):
    """The macro's pins as a table: layer, edge and the rectangle on the edge."""
    lines = ["| pin | layer | edge | x1 (um) | y1 (um) | x2 (um) | y2 (um) |",
             "|---|---|---|---|---|---|---|"]
    for pin in pins:
        x1, y1, x2, y2 = pin["rect"]
        lines.append(f"| {pin['name']} | {pin['layer']} | {pin_edge(pin['rect'], size)} "
                     f"| {x1:.2f} | {y1:.2f} | {x2:.2f} | {y2:.2f} |")
    return "\n".join(lines)


def status_of(text, what="a status"):
    """signoff's status text as (word, stretch): met, missed or not measured."""
    body = text.strip()
    stretch = body.endswith("(stretch)")
    if stretch:
        body = body[:-len("(stretch)")].strip()
    for word in ("not measured", "missed", "met"):
        if body == word or body.startswith(word + " "):
            return word, stretch
    raise DatasheetError(f"{what}: unknown status {text!r}")


# ---- the results table

def parse_where(where):
    """A values.csv place as (corner, settings dict, sample number or None)."""
    words = where.split()
    corner, settings, sample = words[0], {}, None
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest:
            sample = int(rest.pop(0))
        elif "=" in word:
            key, _, value = word.partition("=")
            settings[key] = float(value)
        else:
            raise DatasheetError(f"cannot read the place {where!r}")
    return corner, settings, sample


def fmt(value):
    """A figure to four significant digits, never in exponent form."""
    if value == 0:
        return "0"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{digits}f}"


def corner_cell(entries):
    """The figure of one row at one corner: one value; the values at two settings (low / high);
    or the range over samples."""
    if not entries:
        return None
    parsed = [(parse_where(where), value) for where, value in entries]
    samples = [value for (_, _, sample), value in parsed if sample is not None]
    if samples:
        values = [value for _, value in parsed]
        return f"{fmt(min(values))} to {fmt(max(values))} ({len(values)} runs)"
    if len(parsed) == 1 and not parsed[0][0][1]:
        return fmt(parsed[0][1])
    ordered = sorted(parsed, key=lambda item: sorted(item[0][1].items()))
    return " / ".join(fmt(value) for _, value in ordered)


def limit_text(row, table_row):
    """The limit with its unit, as signoff's table words it or from the configuration."""
    unit = row.get("unit", "")
    if table_row is not None and table_row["Limit"]:
        text = table_row["Limit"]
    else:
        parts = []
        if "min" in row:
            parts.append(f"at least {row['min']:g}")
        if "max" in row:
            parts.append(f"at most {row['max']:g}")
        text = ", ".join(parts) or "none"
    return f"{text} {unit}".strip()


def row_status(config, row, table_row, pending):
    """The status cell: signoff's verdict on the row, or that the run lacks it."""
    reason = pending.get((config, row["name"]))
    if table_row is None:
        text = "not in this run"
    else:
        word, stretch = status_of(table_row["Status"])
        text = {"met": "met", "missed": "**missed**",
                "not measured": "not measured in this run"}[word]
    if row.get("stretch"):
        text += " (stretch)"
    if reason:
        text += f", pending ({reason})"
    return text


def result_rows(config, rows, table, values, pending):
    """One record for each row of a configuration: name, item, about, limit, a cell for each
    corner and the status."""
    records = []
    for row in rows:
        table_row = table.get(row["about"]) if table is not None else None
        entries = values.get(row["name"], []) if values is not None else []
        corners = row.get("corners", list(CORNERS))
        cells = {}
        for corner in CORNERS:
            here = [(where, value) for where, value in entries if where.split()[0] == corner]
            cell = corner_cell(here)
            if cell is None:
                if corner not in corners:
                    cell = f"({', '.join(corners)} only)"
                elif table_row is None:
                    cell = "not in this run"
                else:
                    cell = "not measured"
            cells[corner] = cell
        item = SPEC_ITEMS.get(row["name"], "spec") if row.get("locked") else "own"
        records.append({
            "name": row["name"], "item": item, "about": row["about"],
            "limit": limit_text(row, table_row), "cells": cells,
            "status": row_status(config, row, table_row, pending),
        })
    # rows of the run that the configuration does not list
    if table is not None:
        known = {row["about"] for row in rows}
        for about, table_row in table.items():
            if about in known:
                continue
            word, stretch = status_of(table_row["Status"])
            records.append({
                "name": "(not in the configuration)", "item": "", "about": about,
                "limit": f"{table_row['Limit']} {table_row['Unit']}".strip(),
                "cells": {corner: "see worst" for corner in CORNERS},
                "status": f"{word}, worst {table_row['Worst']} at {table_row['Where']}",
            })
    return records


def results_markdown(records):
    """The results table in Markdown."""
    lines = ["| row | item | what | limit | tt | ss_cold | ff_hot | status |",
             "|---|---|---|---|---|---|---|---|"]
    for record in records:
        cells = [record["name"], record["item"], record["about"], record["limit"],
                 *(record["cells"][corner] for corner in CORNERS), record["status"]]
        lines.append("| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |")
    return "\n".join(lines)


# ---- the run's bench figures

def trim_figures(run_dir, corner):
    """The trim bench's printed figures at a corner: the .ac prediction of every code, the code
    and the frequencies at the supply points."""
    path = os.path.join(run_dir, "spec", "trim", corner, "command.log")
    figures = read_figures(path, ["code", "fine_code", "freq_error_pct", "pushing_ppm"] +
                           [f"f_ac_code{k}_mhz" for k in range(16)])
    supply = {int(m.group(1)) / 100: value for name, value in figures.items()
              if (m := re.fullmatch(r"f_(\d{3})_mhz", name))}
    if len(supply) < 2:
        raise DatasheetError(f"{path}: fewer than two f_<vdd>_mhz figures")
    return {
        "code": int(figures["code"]),
        "fine": int(figures["fine_code"]),
        "predicted": [figures[f"f_ac_code{k}_mhz"] for k in range(16)],
        "supply": dict(sorted(supply.items())),
        "error_pct": figures["freq_error_pct"],
        "pushing_ppm": figures["pushing_ppm"],
    }


ACCURACY_TEMPS = (-40, -10, 27, 55, 85)
ACCURACY_VDDS = (1.14, 1.2, 1.32)


def temp_tag(temp):
    return f"{'m' if temp < 0 else ''}{abs(int(temp))}c"


def accuracy_figures(folder, corner):
    """The accuracy bench's printed figures at a corner: its codes, the frequency at each
    temperature and supply, the drift and the accuracy."""
    path = os.path.join(folder, "spec", "accuracy", corner, "command.log")
    names = {(temp, vdd): f"f_{temp_tag(temp)}_{int(round(vdd * 100))}_mhz"
             for temp in ACCURACY_TEMPS for vdd in ACCURACY_VDDS}
    figures = read_figures(path, ["code", "fine_code", "drift_ppm", "accuracy_pct"]
                           + list(names.values()))
    return {"code": int(figures["code"]), "fine": int(figures["fine_code"]),
            "freqs": {point: figures[name] for point, name in names.items()},
            "drift_ppm": figures["drift_ppm"], "accuracy_pct": figures["accuracy_pct"]}


def corner_settings(corners):
    """Each corner's process, supply, temperature and passives, from the configuration."""
    settings = {}
    for corner in corners:
        settings[corner["name"]] = corner
    missing = [name for name in CORNERS if name not in settings]
    if missing:
        raise DatasheetError(f"the configuration has no corner {', '.join(missing)}")
    return settings


def corner_words(corner):
    """A corner in words: process, passives, supply, temperature."""
    passives = f", passives {corner['cap']}" if "cap" in corner else ""
    return (f"{corner['name']} ({corner.get('process', '?')} transistors{passives}, "
            f"{corner['vdd']:g} V, {corner['temp']:g} C)")


def psrr_inputs(run_dir, corner):
    """The psrr run's deck, cells, .spiceinit and printed figures at a corner."""
    folder = os.path.join(run_dir, "spec", "psrr", corner)
    files = {name: os.path.join(folder, name) for name in ("run.sp", "cells.spice", "run.log")}
    files[".spiceinit"] = os.path.join(run_dir, "spice", ".spiceinit")
    for name, path in files.items():
        if not os.path.isfile(path):
            raise DatasheetError(f"the psrr run at {corner} has no {name} ({path})")
    printed = read_figures(files["run.log"], ["dc_db", "at_10mhz_db"])
    deck = read_text(files["run.sp"], "the psrr deck")
    anchor = re.search(r"^let rej = .*$", deck, re.MULTILINE)
    if anchor is None:
        raise DatasheetError(f"{files['run.sp']}: no 'let rej' line to write the curve from")
    return files, printed, deck, anchor


def run_psrr_curve(run_dir, corner, work):
    """Rerun a copy of the psrr run's deck with a wrdata of its rejection; check that it prints
    the run's own figures, and return frequency (Hz) and rejection (dB)."""
    files, printed, deck, anchor = psrr_inputs(run_dir, corner)
    folder = os.path.join(work, f"psrr_{corner}")
    os.makedirs(folder, exist_ok=True)
    shutil.copy(files["cells.spice"], folder)
    shutil.copy(files[".spiceinit"], folder)
    copy = (deck[:anchor.end()] + "\nset wr_singlescale\nset wr_vecnames\n"
            "wrdata psrr_curve.txt rej" + deck[anchor.end():])
    with open(os.path.join(folder, "run.sp"), "w", encoding="utf-8") as handle:
        handle.write(copy)
    print(f"datasheet: psrr curve at {corner}", flush=True)
    with open(os.path.join(folder, "run.log"), "w", encoding="utf-8") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, timeout=600, check=False)
    if done.returncode != 0:
        raise DatasheetError(f"ngspice failed on the psrr copy at {corner} "
                             f"(see {folder}/run.log)")
    again = read_figures(os.path.join(folder, "run.log"), ["dc_db", "at_10mhz_db"])
    for name in ("dc_db", "at_10mhz_db"):
        if abs(again[name] - printed[name]) > 0.01:
            raise DatasheetError(f"the psrr copy at {corner} prints {name} = {again[name]}, "
                                 f"the run printed {printed[name]}")
    data = wave.read_wrdata(os.path.join(folder, "psrr_curve.txt"), ["rej"])
    return data["scale"], data["rej"], printed


def read_crossings(path):
    """doc/crossings.md: its commit, the crossings' words and their rows."""
    text = read_text(path, "the crossings record")
    commit = re.search(r"on commit (\w+)", text)
    what = parse_markdown_table(text, ["crossing", "what"], path)
    rows = parse_markdown_table(text, CROSSINGS_HEADER, path)
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    for row in rows:
        status_of(row["status"], path)
    return {"commit": commit.group(1) if commit else None,
            "what": {row["crossing"]: row["what"] for row in what}, "rows": rows}


def blocks_extracted(run_dir):
    """The blocks that the run simulated from their extracted layouts."""
    path = os.path.join(run_dir, "spec", "osc", "tt", "cells.spice")
    text = read_text(path, "the osc run's cells")
    return sorted(set(re.findall(r"^\*\s*(\w+), extracted by the project", text, re.MULTILINE)))


def source_state():
    """The worktree's commit, and the tracked files changed since, doc/ left out."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                cwd=ROOT, check=True, capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError) as err:
        raise DatasheetError(f"cannot read the worktree's commit: {err}") from err
    changed = [line[3:] for line in status.splitlines() if not line[3:].startswith("doc/")]
    text = f"commit {commit}"
    if changed:
        text += " with uncommitted changes to " + ", ".join(changed)
    return text


def clock_start(t, clk, vdd, t_enable, tolerance=0.1):
    """CLK from enable: whether it is high for most of the time from EN to its first falling
    edge, the delay from EN to that edge, and the delay from EN to the first rising edge from
    which every period lies within `tolerance` of the median period."""
    t = np.asarray(t, dtype=float)
    clk = np.asarray(clk, dtype=float)
    rises = measure.crossings(t, clk, vdd / 2, "rise")
    falls = measure.crossings(t, clk, vdd / 2, "fall")
    rises, falls = rises[rises > t_enable], falls[falls > t_enable]
    if rises.size < 10 or falls.size < 1:
        raise DatasheetError("CLK has fewer than ten edges after EN")
    periods = np.diff(rises)
    median = float(np.median(periods))
    off = np.nonzero(np.abs(periods - median) > tolerance * median)[0]
    regular = rises[off[-1] + 1] if off.size else rises[0]
    if regular >= rises[-5]:
        raise DatasheetError("CLK's periods do not settle before the end of the run")
    # weigh CLK's high samples by their time step, from EN to the first fall
    inside = (t[:-1] >= t_enable) & (t[:-1] < falls[0])
    steps = np.diff(t)[inside]
    high = np.sum(steps[clk[:-1][inside] > vdd / 2]) / np.sum(steps)
    return {"first_fall_ns": (falls[0] - t_enable) * 1e9,
            "regular_ns": (regular - t_enable) * 1e9,
            "high_at_enable": bool(high > 0.5)}


def osc_clock_start(path, vdd):
    """clock_start() from an osc bench waveform."""
    data = wave.read_wrdata(path, ["v(en)", "v(clk)"])
    enable = measure.crossings(data["scale"], data["v(en)"], vdd / 2, "rise")
    if enable.size != 1:
        raise DatasheetError(f"{path}: EN rises {enable.size} times, not once")
    return clock_start(data["scale"], data["v(clk)"], vdd, enable[0])


def runs_source(path):
    """The source state that the make target's own runs were made from: recorded in `path`
    before they ran, or the worktree's now."""
    if not path:
        return source_state()
    text = read_text(path, "the recorded source state").strip()
    if not text.startswith("commit "):
        raise DatasheetError(f"{path}: no recorded commit")
    return text


# ---- figures

def new_figure(plt, height=3.2):
    figure = plt.figure(figsize=(6.4, height), dpi=100)
    return figure


def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6.5, color="0.35", ha="left", va="bottom", wrap=True)


def save(figure, path, plt):
    """Write a figure as a small PNG: rendered, then reduced to a palette of 64 colours."""
    from PIL import Image
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=100, format="png")
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True)


def finish(plt, figure, axes, path, xlabel, ylabel, title, note, legend=None, grid="major"):
    """Label, grid, legend, title and footnote of a one-axes figure, then save it."""
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(alpha=0.3, which=grid)
    axes.legend(fontsize=6.5, **(legend or {"loc": "best"}))
    axes.set_title(title, fontsize=9)
    footnote(figure, note)
    save(figure, path, plt)


def plot_ppm(plt, series, xlabel, ylabel, title, note, path):
    """Each corner's frequencies against a swept quantity, in ppm of its own reference
    frequency: series holds (corner, xs, frequencies, reference, label[, line style])."""
    figure = new_figure(plt)
    axes = figure.add_axes([0.12, 0.24, 0.84, 0.66])
    for corner, xs, freqs, reference, label, *style in series:
        ppm = [1e6 * (f - reference) / reference for f in freqs]
        axes.plot(xs, ppm, (style[0] if style else "-") + "o", ms=3, color=COLOURS[corner],
                  label=label)
    finish(plt, figure, axes, path, xlabel, ylabel, title, note)


def plot_trim(plt, trims, run, path):
    figure = new_figure(plt)
    axes = figure.add_axes([0.1, 0.24, 0.86, 0.68])
    codes = list(range(16))
    for corner in CORNERS:
        trim = trims[corner]
        axes.plot(codes, trim["predicted"], "-o", ms=3, lw=1, color=COLOURS[corner],
                  label=f"{corner}: .ac prediction")
        f_chosen = trim["supply"][trim["vdd"]]
        axes.plot([trim["code"]], [f_chosen], "*", ms=11, color=COLOURS[corner],
                  markeredgecolor="black", markeredgewidth=0.5,
                  label=f"{corner}: code {trim['code']} transient, {f_chosen:.1f} MHz")
    axes.axhspan(TARGET_MHZ * 0.99, TARGET_MHZ * 1.01, color="0.9", zorder=0)
    axes.axhline(TARGET_MHZ, color="0.5", lw=0.8, zorder=0)
    axes.set_xticks(codes)
    finish(plt, figure, axes, path, "trim code (TRIM3..TRIM0)", "frequency (MHz)",
           "Frequency against trim code (band: 1.2 GHz within 1 %)",
           f"{run}: trim bench at each corner (spec/trim/CORNER/command.log), "
           "f_ac_code<k>_mhz and the chosen code's transient at the corner's VDD",
           legend={"ncol": 2, "loc": "upper left"})


def plot_supply(plt, trims, run, path):
    series = []
    for corner in CORNERS:
        trim = trims[corner]
        reference = trim["supply"][trim["vdd"]]
        series.append((corner, list(trim["supply"]), list(trim["supply"].values()), reference,
                       f"{corner}: code {trim['code']}, {reference:.2f} MHz at "
                       f"{trim['vdd']:g} V, {trim['pushing_ppm']:.1f} ppm"))
    plot_ppm(plt, series, "VDD (V)", "frequency change (ppm)",
             "Frequency against VDD at the trimmed code (limit 600 ppm over the range)",
             f"{run}: trim bench at each corner (spec/trim/CORNER/command.log, "
             "f_114_mhz to f_132_mhz), relative to the corner's own VDD", path)


def envelope(t, v, width):
    """The least and greatest value of v in each time bin of `width`: bin centres, minima and
    maxima."""
    t = np.asarray(t)
    v = np.asarray(v)
    bins = np.floor(t / width).astype(int)
    starts = np.concatenate(([0], np.nonzero(np.diff(bins))[0] + 1))
    centres = (bins[starts] + 0.5) * width
    return centres, np.minimum.reduceat(v, starts), np.maximum.reduceat(v, starts)


def plot_startup(plt, wave_data, osc, run, path):
    figure = plt.figure(figsize=(6.4, 4.8), dpi=100)
    t = [x * 1e9 for x in wave_data["scale"]]
    vdiff = [p - n for p, n in zip(wave_data["v(x1.tp)"], wave_data["v(x1.tn)"])]
    clk = wave_data["v(clk)"]
    rows = [("EN (V)", wave_data["v(en)"]), ("TP - TN (V)", vdiff), ("CLK (V)", clk)]
    height = 0.15
    axes_list = []

    # draw each signal's envelope over the whole run
    for index, (label, values) in enumerate(rows):
        bottom = 0.45 + (2 - index) * (height + 0.02)
        axes = figure.add_axes([0.1, bottom, 0.86, height],
                               sharex=axes_list[0] if axes_list else None)
        if index == 0:
            axes.plot(t, values, color="tab:blue", lw=1)
        else:
            centres, low, high = envelope(t, values, 2.0)
            axes.fill_between(centres, low, high, color="tab:blue", lw=0.5)
        axes.set_ylabel(label, fontsize=7)
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3)
        axes_list.append(axes)
    for level in (0.9, -0.9):
        axes_list[1].axhline(level * osc["amp_mv"] * 1e-3, color="tab:red", lw=0.6, ls="--")
    for axes in axes_list[:2]:
        axes.tick_params(labelbottom=False)
    axes_list[2].set_xlabel("time (ns)", fontsize=7)
    axes_list[0].set_title(f"Start-up at tt: 90 % of {osc['amp_mv']:.0f} mV in "
                           f"{osc['t90_ns']:.1f} ns from EN", fontsize=9)

    # show the last 2.5 ns at full resolution
    zoom = figure.add_axes([0.1, 0.14, 0.86, 0.2])
    start = t[-1] - 2.5
    keep = [k for k, x in enumerate(t) if x >= start]
    zoom.plot([t[k] for k in keep], [clk[k] for k in keep], color="tab:green", lw=1,
              label="CLK")
    zoom.plot([t[k] for k in keep], [vdiff[k] for k in keep], color="tab:blue", lw=1,
              label="TP - TN")
    zoom.set_xlabel("time (ns), the last 2.5 ns", fontsize=7)
    zoom.set_ylabel("V", fontsize=7)
    zoom.tick_params(labelsize=7)
    zoom.grid(alpha=0.3)
    zoom.legend(fontsize=6.5, loc="upper right", ncol=2)
    footnote(figure, f"{run}: osc bench at tt (spec/osc/tt/osc_wave.txt). TP - TN and CLK "
             "above are envelopes, dashed at 90 % of the final amplitude.")
    save(figure, path, plt)


def plot_psrr(plt, curves, run, path):
    figure = new_figure(plt)
    axes = figure.add_axes([0.1, 0.24, 0.86, 0.66])
    for corner in CORNERS:
        freqs, rejection, printed = curves[corner]
        axes.semilogx(freqs, rejection, lw=1.2, color=COLOURS[corner],
                      label=f"{corner}: {printed['dc_db']:.1f} dB at 1 kHz, "
                            f"{printed['at_10mhz_db']:.1f} dB at 10 MHz")
    axes.plot([1e3], [30], "kx", ms=7, label="limits: 30 dB at DC, 20 dB at 10 MHz")
    axes.plot([1e7], [20], "kx", ms=7)
    finish(plt, figure, axes, path, "frequency (Hz)", "rejection VDD to VCT (dB)",
           "Supply rejection at the centre tap (whole circuit, code 8)",
           f"{run}: psrr bench's deck of each corner (spec/psrr/CORNER/run.sp), rerun "
           "with a wrdata of its .ac rejection by tools/datasheet.py in make datasheet",
           legend={"loc": "lower left"}, grid="both")


def plot_temperature(plt, accuracies, before, run_text, path):
    """The frequency at 1.2 V against temperature from its 27 C value, with compensation (the
    run) and, where given, without it (dashed)."""
    series = []
    for label, figures, style in [("", accuracies, "-"), (" without compensation", before, "--")]:
        if not figures:
            continue
        for corner in CORNERS:
            acc = figures[corner]
            freqs = {temp: acc["freqs"][(temp, 1.2)] for temp in ACCURACY_TEMPS}
            series.append((corner, list(ACCURACY_TEMPS), [freqs[t] for t in ACCURACY_TEMPS],
                           freqs[27], f"{corner}{label}: codes {acc['code']}/{acc['fine']}, "
                           f"{acc['drift_ppm']:.0f} ppm", style))
    plot_ppm(plt, series, "temperature (C)", "frequency change from 27 C (ppm)",
             "Frequency at 1.2 V against temperature, trimmed once at 27 C", run_text, path)


# ---- the document

def pending_text(parts):
    return "\n".join(f"| {name} | {reason} |" for name, reason in parts)


def crossings_summary(crossings):
    """A line for each crossing: counts of met, missed and unmeasured rows."""
    lines = ["| crossing | conditions | met | missed | not measured |", "|---|---|---|---|---|"]
    misses = []
    for name, what in crossings["what"].items():
        counts = {"met": 0, "missed": 0, "not measured": 0}
        for row in crossings["rows"]:
            if row["crossing"] != name:
                continue
            word, _ = status_of(row["status"])
            counts[word] += 1
            if word != "met":
                misses.append((name, row, word))
        lines.append(f"| {name} | {what} | {counts['met']} | {counts['missed']} | "
                     f"{counts['not measured']} |")
    return "\n".join(lines), misses


def find_value(values, name, where):
    for place, value in values.get(name, []):
        if place == where:
            return value
    return None


def document(context):
    """The datasheet's Markdown text."""
    c = context
    run = c["run"]
    values = c["values"]["ophlo"]
    trims, acc, osc = c["trims"], c["accuracy"], c["osc"]
    settings = c["corners"]
    rref = sorted({parse_where(where)[1]["rref"] for where, _ in
                   values.get("phase_margin_vref_range", []) if "rref" in parse_where(where)[1]})
    if rref:
        rref_text = (f"of {rref[0]:g} ohm to {rref[-1] / 1000:g} kohm (the rows "
                     "phase_margin_vref_range and psrr_10mhz_vref_range are judged at both ends)")
    else:
        rref_text = "that this run does not bound (its rows over VREF's source range are not in it)"
    idd = find_value(values, "supply_current", "tt")
    idd_text = f"{fmt(idd)} mA at tt" if idd is not None else "not in this run"
    extracted = ", ".join(c["extracted"]) or "none"
    pushing = [value for _, value in values.get("pushing", [])]
    if pushing:
        c["pushing_text"] = (f"at most {fmt(max(pushing))} ppm over the three corners (limit "
                             "600 ppm)")
    else:
        c["pushing_text"] = "an amount that this run does not hold (no pushing row in it)"

    lines = [
        f"<!-- Generated by tools/datasheet.py (`{c['command']}`) from the {run}; "
        "do not edit. -->",
        "# OPHLO datasheet",
        "",
        "OPHLO is a 1.2 GHz LC clock oscillator IP for a crystal-less microcontroller on IHP "
        "SG13G2. A tail-biased cross-coupled NMOS pair drives a 5.76 nH coil (Q = 10), a "
        "4-bit coarse and a 5-bit fine MIM trim bank. The coil's centre tap is fed by a local flipped-voltage-follower "
        "regulator instead of the digital rail, so that the rail's 1.14 to 1.32 V swing moves "
        f"the frequency by {c['pushing_text']}. A differential-to-CMOS buffer on the rail gives "
        "you the clock on CLK.",
        "",
        f"Every figure in this datasheet comes from the {run} (signoff's verdict on it: "
        f"SIGNOFF {c['verdict']}) or from the runs that `{c['command']}` makes, named beside "
        "each one. In that run the blocks " + extracted + " were simulated from their "
        "extracted layouts, the macro's straps between them from its schematic and the coil "
        "from its netlist. The sign-off table marks such a netlist as \"on the schematic\". "
        "The macro's own extraction is signed off in its own configuration (below, and in "
        "Layout).",
        "",
        "## Pins",
        "",
        "| pin | direction | level | use |",
        "|---|---|---|---|",
        "| VDD | supply | 1.14 to 1.32 V | the digital rail, from which OPHLO draws " + idd_text +
        " while running |",
        "| VSS | supply | 0 V | ground |",
        "| EN | input | CMOS at VDD | high runs the oscillator, low parks it with CLK low |",
        "| VREF | input | 0.45 V +-5 % | the regulator's reference (a gate, no DC current) |",
        "| IBIAS | input | 50 uA +-20 % into the pin | bias current, taken by a diode that stays "
        "on while disabled |",
        "| TRIM0..TRIM3 | input | CMOS at VDD | coarse trim code with TRIM3 as the MSB (a "
        "higher code gives a higher frequency) |",
        "| FTRIM0..FTRIM4 | input | CMOS at VDD | fine trim code with FTRIM4 as the MSB, in "
        "steps of at most 0.1 % (a higher code gives a higher frequency) |",
        "| CLK | output | CMOS at VDD | the clock, specified into a sg13g2_buf_4 and 20 fF of "
        "wire |",
        "| TP, TN, CT | coil | TopMetal2 | the coil's two ends and its centre tap (CT is the "
        "regulated centre tap VCT); the coil itself is outside the macro |",
        "",
        "## Operating conditions",
        "",
        "| quantity | condition |",
        "|---|---|",
        "| VDD | 1.14 to 1.32 V (1.2 V typical) |",
        "| temperature | -40 to 85 C |",
        f"| VREF | 0.45 V +-5 % (0.4275 to 0.4725 V), from a source impedance {rref_text} |",
        "| IBIAS | 50 uA +-20 % (40 to 60 uA) from a current source on VDD (the benches put "
        "10 Mohm across it) |",
        "| EN, TRIM0..TRIM3, FTRIM0..FTRIM4 | driven to VDD or VSS (the benches drive them "
        "through 1 kohm with real edges) |",
        "",
        "VREF and IBIAS must be valid before EN rises. EN and TRIM have no keepers, so they must "
        "always be driven. Without VREF the centre tap sits at one PMOS Vsg, the core is starved "
        "and CLK stays low.",
        "",
        "Start-up time, amplitude and the tail's saturation margin are held at both ends of each "
        "input tolerance, at every corner, by the rows startup_time_vref_tolerance, "
        "startup_amplitude_vref_tolerance and tail_headroom_vref_tolerance, and by the three "
        "rows that end in _ibias_tolerance (in Results). IBIAS sets the tail current, so the "
        "amplitude and the supply current follow it (about 20 % each way).",
        "",
        "The corners of every result are these:",
        "",
        *[f"- {corner_words(settings[name])}" for name in CORNERS],
        "",
        "## Trim",
        "",
        "You choose the coarse and the fine code once for each part with a frequency "
        "measurement: the coarse code with the fine code at its middle (16), then the fine "
        "code. The coarse codes reach 1.2 GHz with a coil from 3 % under to 6 % over its "
        "5.76 nH (row freq_trim_coil_range), and the fine range spans the widest coarse step "
        "with room to spare (row fine_overlap), so every frequency between the codes can be "
        "reached. The figure shows the .ac prediction of every coarse code at each corner and "
        "the transient frequency of the codes that the trim bench chose there.",
        "",
        f"![Frequency against trim code]({FIGURES['trim']})",
        "",
        "| corner | coarse code | fine code | frequency at the corner's VDD | error |",
        "|---|---|---|---|---|",
        *[f"| {name} | {trims[name]['code']} | {trims[name]['fine']} | "
          f"{trims[name]['supply'][trims[name]['vdd']]:.2f} MHz | "
          f"{trims[name]['error_pct']:.3f} % |" for name in CORNERS],
        "",
        "You may step the codes while the clock runs. A step of the coarse code from 7 to 8 "
        "and back, and of the fine code from 15 to 16 and back, with 100 ps edges, keeps the "
        "tank's amplitude and CLK's phases within the rows trimstep_amplitude and "
        "trimstep_phase (in Results) at every corner.",
        "",
        "## Results",
        "",
        f"The table holds every row of the specification and the project's own rows, from the "
        f"{run}. The item column names the specification's binding rows (R1 to R7), its "
        "stretch rows (S1, S2) and its rows on the main function, the bank and the model, or "
        "says own for the project's rows. Where a row is judged at two supply ends (1.14 and "
        "1.32 V) or at two VREF source impedances (1 ohm and 1 kohm), the two figures are "
        "given low / high. Mismatch rows give the range over their runs at that corner. The "
        "status is signoff's own verdict on the row, and a row that the run has no figure for "
        "says so.",
        "",
        results_markdown(c["records"]),
        "",
        "The drawn blocks' own configurations (DRC, LVS and extraction of each block, and one "
        "row on it) are run beside the whole circuit:",
        "",
        c["block_text"],
        "",
        "## Frequency against supply",
        "",
        "At the trimmed code the frequency moves by the figures of the pushing row across the "
        "whole supply range, with EN, TRIM and IBIAS's source on the swept rail.",
        "",
        f"![Frequency against VDD]({FIGURES['supply']})",
        "",
        "## Start-up",
        "",
        "From EN the tank grows from its thermal noise to its final amplitude, and CLK follows "
        "once the buffer's self-biased inverters have settled. The figure is the osc bench at "
        f"tt. At every corner the tank reached 90 % of its amplitude within "
        f"{max(osc_all['t90_ns'] for osc_all in c['osc_all'].values()):.1f} ns.",
        "",
        f"![Start-up from EN]({FIGURES['startup']})",
        "",
        c["clock_start_text"],
        "",
        "| corner | EN to 90 % amplitude | EN to CLK's first falling edge | EN to regular CLK "
        "periods |",
        "|---|---|---|---|",
        *[f"| {name} | {c['osc_all'][name]['t90_ns']:.1f} ns | "
          f"{c['clock_start'][name]['first_fall_ns']:.1f} ns | "
          f"{c['clock_start'][name]['regular_ns']:.1f} ns |" for name in CORNERS],
        "",
        "## Supply rejection",
        "",
        "The regulator holds the centre tap against the rail. The figure is the small-signal "
        "rejection from VDD to VCT of the whole circuit at its operating point, code 8, at each "
        "corner's own supply.",
        "",
        f"![Rejection against frequency]({FIGURES['psrr']})",
        "",
        "## Frequency against temperature",
        "",
        c["temperature_text"],
        "",
        f"![Frequency against temperature]({FIGURES['temperature']})",
        "",
        "| corner's process | codes at 27 C, 1.2 V | -40 C | 27 C | 85 C | largest distance "
        "from 27 C (1.2 V) | largest error from 1.2 GHz (all supplies) |",
        "|---|---|---|---|---|---|---|",
        *[f"| {name} ({settings[name].get('process')}) | {acc[name]['code']} / "
          f"{acc[name]['fine']} | {acc[name]['freqs'][(-40, 1.2)]:.2f} MHz | "
          f"{acc[name]['freqs'][(27, 1.2)]:.2f} MHz | {acc[name]['freqs'][(85, 1.2)]:.2f} MHz | "
          f"{acc[name]['drift_ppm']:.0f} ppm | {acc[name]['accuracy_pct']:.3f} % |"
          for name in CORNERS],
        *(["", "Without the temperature compensation (" + c["before_text"] + "):", "",
           "| corner | codes | largest distance from 27 C | largest error from 1.2 GHz |",
           "|---|---|---|---|",
           *[f"| {name} | {c['before'][name]['code']} / {c['before'][name]['fine']} | "
             f"{c['before'][name]['drift_ppm']:.0f} ppm | "
             f"{c['before'][name]['accuracy_pct']:.3f} % |" for name in CORNERS]]
          if c["before"] else []),
        "",
        "## Time step of the frequency figures",
        "",
        c["step_text"],
        "",
        "## Disabled current",
        "",
        c["off_text"],
        "",
        "## Phase noise",
        "",
        c["noise_text"],
        "",
        "## Beyond the corners",
        "",
        c["crossings_text"],
        "",
        "## Layout",
        "",
        f"OPHLO is one drawn macro, ophlo_macro, {c['lef'][0][0]:g} um by {c['lef'][0][1]:g} um "
        f"({c['lef'][0][0] * c['lef'][0][1] * 1e-6:.3f} mm2). Its blocks ("
        + ", ".join(LAYOUT_CELLS[1:]) + ") are drawn with "
        "the kit's generators and placed and strapped by one script: VDD and VSS as rings on "
        "Metal5, VCT as a star from the regulator's pass to CT and to the banks' drivers, TP "
        "and TN as mirrored TopMetal1 and TopMetal2 straps from the core past the banks. The "
        "coil is not part of the macro: you place it beside the right edge and land its ends "
        "on TP and TN and its centre tap on CT, all on TopMetal2. `make layout` writes the "
        "macro's GDS and its LEF abstract (build/layout/ophlo_macro.gds and .lef). Pins, from "
        "the LEF (the origin is the macro's lower left corner):",
        "",
        pins_markdown(*c["lef"]),
        "",
        *[f"![{cell} layout](layout_{cell}.png)" for cell in LAYOUT_CELLS],
        "",
        "## Open items",
        "",
        "The project's pending list (signoff/pending) holds these parts when this datasheet "
        "was made:",
        "",
        "| part | state |",
        "|---|---|",
        pending_text(c["pending_parts"]),
        "",
        "## How this datasheet is made",
        "",
        f"`{c['command']}` runs the trim bench with its step halved (`make halfstep "
        "CORNER=tt`), then tools/datasheet.py, which reads the "
        "sign-off run's spec/table.md, spec/values.csv and report.json, its bench logs and "
        "waveforms, doc/crossings.md and signoff/pending, and reruns copies of the run's psrr "
        "decks for the rejection curves. You give the run's folder as SIGNOFF_RUN (by default "
        "build/signoff/ophlo). The drawn blocks' runs are read from the folders beside it "
        "(ophlo_macro, ophlo_fvf, ophlo_core, ophlo_bank, ophlo_fine, ophlo_tail, ophlo_buf), "
        "and the macro's pins from build/layout/ophlo_macro.lef. The curves without the "
        "temperature compensation come from `make uncompensated`, the accuracy bench on a "
        "commit before the compensation joined the macro. The figures come from these runs:",
        "",
        "| figure | from |",
        "|---|---|",
        f"| {FIGURES['trim']} | {run}, trim bench (spec/trim/CORNER/command.log) |",
        f"| {FIGURES['supply']} | {run}, trim bench (spec/trim/CORNER/command.log) |",
        f"| {FIGURES['startup']} | {run}, osc bench at tt (spec/osc/tt/osc_wave.txt) |",
        f"| {FIGURES['psrr']} | {run}, psrr decks (spec/psrr/CORNER/run.sp) rerun with a wrdata "
        "by tools/datasheet.py |",
        f"| {FIGURES['temperature']} | {run}, accuracy bench (spec/accuracy/CORNER/command.log)"
        + (f"; dashed, {c['before_text']}" if c["before"] else "") + " |",
        *([f"| time step (text) | `make halfstep CORNER=tt` at {c['source']}, against the "
           f"{run} |"] if c["halfstep_made"] else []),
        "| layout_*.png | `make pictures` |",
        "",
    ]
    return "\n".join(lines)


def block_text(blocks):
    """The drawn blocks' configurations: verdict and row, or that the run lacks them."""
    lines = ["| configuration | verdict | row | limit | tt | ss_cold | ff_hot | status |",
             "|---|---|---|---|---|---|---|---|"]
    for name, block in blocks.items():
        for record in block["records"]:
            lines.append(f"| {name} | {block['verdict']} | {record['name']} | {record['limit']} "
                         f"| {record['cells']['tt']} | {record['cells']['ss_cold']} | "
                         f"{record['cells']['ff_hot']} | {record['status']} |")
    return "\n".join(lines)


def step_text(run, trims, halfstep, osc_all):
    """The time step's effect on frequency, from the trim bench and its halved-step run."""
    trim = trims["tt"]
    f_trim = trim["supply"][trim["vdd"]]
    f_osc = osc_all["tt"]["fout_mhz"]
    side = "lower" if f_osc < f_trim else "higher"
    if trim["code"] != 8:
        text = ("The trim, supply and temperature figures come from transients with a largest "
                "time step of 4 ps. The osc bench uses 10 ps at code 8, which the trim bench did "
                f"not choose at tt in the {run}, so the two are not compared here.")
    else:
        text = ("The trim, supply and temperature figures come from transients with a largest "
                "time step of 4 ps. The osc bench uses 10 ps to stay short, and reads "
                f"{side}: at tt and code 8 it gives {f_osc:.2f} MHz against the trim bench's "
                f"{f_trim:.2f} MHz ({1e6 * (f_osc - f_trim) / f_trim:+.0f} ppm, both in the "
                f"{run}). Compare frequencies only at the same step.")
    if halfstep is None:
        return text + " The run with the step halved (`make halfstep CORNER=tt`) was not made."
    if halfstep["code"] != trim["code"]:
        return text + (f" With the step halved (`make halfstep CORNER=tt`, {halfstep['source']}) "
                       f"the trim bench chose code {halfstep['code']} instead of "
                       f"{trim['code']}, so its frequencies are not compared here.")
    f_half = halfstep["supply"][halfstep["vdd"]]
    return text + (
        f" With the step halved to 2 ps (`make halfstep CORNER=tt`, {halfstep['source']}) the "
        f"same code gives {f_half:.2f} MHz ({1e6 * (f_half - f_trim) / f_trim:+.0f} ppm) and "
        f"a pushing of {halfstep['pushing_ppm']:.1f} ppm against {trim['pushing_ppm']:.1f} ppm. "
        "The pushing is a difference at identical numerics, so it moves far less than the "
        "frequency itself.")


def off_text(run, values, crossings, about):
    """The disabled current: the run's row, and the crossings' figures of the row whose words
    are `about`."""
    value = find_value(values, "idd_disabled", "tt")
    off = f"{fmt(value)} uA" if value is not None else "not in this run"
    text = ("With EN low OPHLO parks: CLK is low, the regulator's pass device is off, the bias "
            "mirrors are grounded, and only IBIAS's reference diode keeps its 50 uA. The "
            f"current into VDD besides that 50 uA is {off} at tt in the {run} (idd_disabled, "
            "from a transient after settling). The row is judged at tt only.")
    rows = [row for row in crossings["rows"] if row["row"] == about]
    measured = [row for row in rows if row["worst"]]
    if measured:
        high = max(measured, key=lambda row: float(row["worst"]))
        text += (f" At the crossings the highest figure is {high['worst']} {high['unit']}, at "
                 f"{high['crossing']} ({crossing_words(crossings, high['crossing'])}).")
        over = [row for row in measured if status_of(row["status"])[0] == "missed"]
        if over:
            text += (" The current exceeds the typical row's limit at " + " and ".join(
                f"{row['crossing']} ({row['worst']} {row['unit']})" for row in over) +
                ". It is leakage of the regulator's pass device, with no DC path left, so "
                "allow for it if your part may be fast and hot.")
    unmeasured = [row["crossing"] for row in rows if not row["worst"]]
    if unmeasured:
        text += (" At " + " and ".join(unmeasured) + " the crossings record has no figure "
                 "for it.")
    return text


def crossing_words(crossings, name):
    """A crossing's conditions without signoff's corner name."""
    return re.sub(r"\s*\(signoff corner[^)]*\)", "", crossings["what"].get(name, name))


def noise_text(run, values, table_has_row):
    """The phase-noise estimate, or that the run has none."""
    entries = values.get("phase_noise", [])
    if entries:
        cells = ", ".join(f"{fmt(value)} dBc/Hz at {where}" for where, value in entries)
        return (f"The phase noise at 1 MHz offset is a Leeson estimate from .noise results of "
                f"the biased tank and its Q, not a periodic noise analysis: {cells} in the {run}, "
                "against the stretch goal of -95 dBc/Hz.")
    reason = ("the noise bench did not run in it" if table_has_row
              else "the run has no phase-noise row")
    return ("The phase noise is not in this datasheet's run: " + reason + ". When it runs, it "
            "is stated as a Leeson estimate at 1 MHz offset from .noise results of the biased "
            "tank and the tank's Q, since ngspice has no periodic noise analysis.")


def temperature_text(coil_text, run, before_text):
    text = ("A part is trimmed once, at 27 C and 1.2 V, and keeps its coarse and fine codes over "
            "temperature and supply. The accuracy bench of the " + run + " chooses both codes "
            "there, then runs the trim bench's transient at those codes at -40, -10, 27, 55 "
            "and 85 C and at 1.14, 1.2 and 1.32 V, with each corner's process. The rows "
            "drift_one_trim (the largest distance from the 27 C frequency at 1.2 V) and "
            "accuracy_one_trim (the largest distance from 1.2 GHz over every temperature and "
            "supply) read it. " + coil_text)
    if before_text:
        text += " The dashed curves are " + before_text + "."
    return text


def coil_text(path=os.path.join(ROOT, "cells", "ophlo_coil.spice")):
    """The datasheet's sentence on the coil's temperature coefficient, read by the coil
    package's reader of the tank subcircuit."""
    try:
        tc1 = tank.read_values(path)[2]
    except (tank.TankError, OSError, UnicodeDecodeError) as err:
        raise DatasheetError(f"cannot read the coil ({path}): {err}") from err
    if tc1 != 0.0:
        return "The coil's series resistance carries the top metal's temperature coefficient."
    return ("Note that the coil's series resistance has no temperature coefficient, so the loss "
            "of a real coil at 85 C is not in these figures.")


def crossings_text(crossings):
    table, misses = crossings_summary(crossings)
    commit = crossings["commit"]
    source = f"`make crossings` on commit {commit}" if commit else "`make crossings`"
    lines = [
        "Each block's shortest bench was also run at the crossings that the specification's "
        f"ranges allow, outside CI ({source}, doc/crossings.md):",
        "",
        table,
        "",
    ]
    if misses:
        lines += ["The rows not met there:", "", "| crossing | row | limit | figure | status |",
                  "|---|---|---|---|---|"]
        for name, row, word in misses:
            figure = f"{row['worst']} {row['unit']}" if row["worst"] else "none"
            lines.append(f"| {name} | {row['row']} | {row['limit']} {row['unit']} | {figure} | "
                         f"{word} |")
    else:
        lines.append("Every row was met at every crossing.")
    return "\n".join(lines)


# ---- the whole run

def check_paths(text, what):
    """Refuse a committed text that names a path of this machine."""
    match = re.search(r"(?<![\w.])/(?:tmp|work|home|opt|root|usr|var|mnt)/\S*", text)
    if match:
        raise DatasheetError(f"{what} would name a path of this machine: {match.group(0)}")


def gather(args):
    """Read and check every input; nothing is written."""
    if not args.run or not args.run.strip():
        raise DatasheetError("name the sign-off run (--run, e.g. \"signoff run of commit "
                             "abc1234\")")
    check_paths(args.run, "the run's name")
    run_dir = args.signoff
    if not os.path.isdir(run_dir):
        raise DatasheetError(f"no sign-off run folder {run_dir}")
    context = {"run": args.run.strip(), "command": f'make datasheet RUN="{args.run.strip()}"'}
    report_path = os.path.join(run_dir, "report.json")
    try:
        report = json.loads(read_text(report_path, "signoff's report"))
        context["verdict"] = report["verdict"]
    except (ValueError, KeyError, TypeError) as err:
        raise DatasheetError(f"{report_path}: no verdict ({err})") from err

    # rows of each configuration, with the run's table and values
    pending_rows, pending_parts = read_pending(os.path.join(ROOT, "signoff", "pending"))
    context["pending_parts"] = pending_parts
    context["values"] = {}
    blocks = {}
    for name, config in CONFIGS:
        corners, rows = config_rows(os.path.join(ROOT, config))
        folder = run_dir if name == "ophlo" else os.path.join(os.path.dirname(
            os.path.normpath(run_dir)), name)
        if name == "ophlo":
            context["corners"] = corner_settings(corners)
        table = values = None
        verdict = "not in this run"
        if name == "ophlo" or os.path.isdir(folder):
            table = read_table(os.path.join(folder, "spec", "table.md"))
            values = read_values(os.path.join(folder, "spec", "values.csv"))
            if name != "ophlo":
                try:
                    verdict = "SIGNOFF " + json.loads(read_text(
                        os.path.join(folder, "report.json"), "signoff's report"))["verdict"]
                except (ValueError, KeyError, TypeError) as err:
                    raise DatasheetError(f"{folder}/report.json: no verdict ({err})") from err
        context["values"][name] = values or {}
        records = result_rows(name, rows, table, values, pending_rows)
        if name == "ophlo":
            context["records"] = records
            context["table_has_noise"] = any(row["name"] == "phase_noise" and
                                             row["about"] in table for row in rows)
        else:
            blocks[name] = {"verdict": verdict, "records": records}
    context["block_text"] = block_text(blocks)

    # bench figures of the run
    trims = {}
    for corner in CORNERS:
        trims[corner] = trim_figures(run_dir, corner)
        trims[corner]["vdd"] = float(context["corners"][corner]["vdd"])
        if trims[corner]["vdd"] not in trims[corner]["supply"]:
            raise DatasheetError(f"the trim run at {corner} has no frequency at its own VDD")
    context["trims"] = trims
    context["osc_all"] = {corner: read_figures(
        os.path.join(run_dir, "spec", "osc", corner, "post.log"),
        ["t90_ns", "amp_mv", "fout_mhz"]) for corner in CORNERS}
    context["osc"] = context["osc_all"]["tt"]
    context["wave_path"] = os.path.join(run_dir, "spec", "osc", "tt", "osc_wave.txt")
    context["clock_start"] = {}
    for corner in CORNERS:
        path = os.path.join(run_dir, "spec", "osc", corner, "osc_wave.txt")
        print(f"datasheet: CLK from EN at {corner}", flush=True)
        context["clock_start"][corner] = osc_clock_start(
            path, float(context["corners"][corner]["vdd"]))
    for corner in CORNERS:
        psrr_inputs(run_dir, corner)
    context["extracted"] = blocks_extracted(run_dir)
    context["lef"] = read_lef(args.lef)

    # runs of the make target
    context["source"] = runs_source(args.runs_source)
    context["accuracy"] = {corner: accuracy_figures(run_dir, corner) for corner in CORNERS}
    context["before"] = None
    context["before_text"] = ""
    if args.uncompensated:
        context["before"] = {corner: accuracy_figures(args.uncompensated, corner)
                             for corner in CORNERS}
        context["before_text"] = (f"the accuracy bench without the temperature compensation "
                                  f"(`make uncompensated` at {runs_source(args.uncompensated_source)})")
    halfstep = None
    if args.halfstep:
        halfstep = trim_figures(args.halfstep, "tt")
        halfstep["vdd"] = trims["tt"]["vdd"]
        halfstep["source"] = context["source"]
    high = [name for name in CORNERS if context["clock_start"][name]["high_at_enable"]]
    if high:
        context["clock_start_text"] = (
            "Note that CLK rises with EN " + ("at every corner" if len(high) == len(CORNERS)
                                              else "at " + " and ".join(high)) +
            " and stays high until the "
            "tank is large enough to drive the buffer, so its first high phase lasts tens of "
            "nanoseconds and the first few periods are irregular. If your logic needs whole "
            "periods from the start, wait for the regular periods given below (every period "
            "within 10 % of the settled one) before you use CLK.")
    else:
        context["clock_start_text"] = (
            "CLK stays low after EN until the tank is large enough to drive the buffer. If your "
            "logic needs whole periods from the start, wait for the regular periods given below "
            "(every period within 10 % of the settled one) before you use CLK.")
    context["halfstep_made"] = halfstep is not None
    context["step_text"] = step_text(context["run"], trims, halfstep, context["osc_all"])
    context["temperature_text"] = temperature_text(coil_text(), context["run"],
                                                   context["before_text"])
    crossings = read_crossings(args.crossings)
    context["crossings_text"] = crossings_text(crossings)
    off_about = next((record["about"] for record in context["records"]
                      if record["name"] == "idd_disabled"), None)
    context["off_text"] = off_text(context["run"], context["values"]["ophlo"], crossings,
                                   off_about)
    context["noise_text"] = noise_text(context["run"], context["values"]["ophlo"],
                                       context["table_has_noise"])
    for cell in LAYOUT_CELLS:
        path = os.path.join(args.figures, f"layout_{cell}.png")
        if not os.path.isfile(path):
            raise DatasheetError(f"no layout picture {path} (make pictures)")
    return context


def make_figures(context, run_dir, work, stage):
    """Every curve into `stage`, under its final name."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as err:
        raise DatasheetError(f"matplotlib is needed for the curves ({err}); "
                             "pip install -r requirements.txt") from err
    run = context["run"]
    print("datasheet: frequency against trim code", flush=True)
    plot_trim(plt, context["trims"], run, os.path.join(stage, FIGURES["trim"]))
    print("datasheet: frequency against VDD", flush=True)
    plot_supply(plt, context["trims"], run, os.path.join(stage, FIGURES["supply"]))
    print("datasheet: start-up", flush=True)
    names = ["v(en)", "v(x1.tp)", "v(x1.tn)", "v(clk)"]
    plot_startup(plt, wave.read_wrdata(context["wave_path"], names), context["osc"], run,
                 os.path.join(stage, FIGURES["startup"]))
    curves = {corner: run_psrr_curve(run_dir, corner, work) for corner in CORNERS}
    plot_psrr(plt, curves, run, os.path.join(stage, FIGURES["psrr"]))
    print("datasheet: frequency against temperature", flush=True)
    note = f"{run}: accuracy bench (spec/accuracy/CORNER/command.log)"
    if context["before"]:
        note += f"; dashed: {context['before_text']}"
    plot_temperature(plt, context["accuracy"], context["before"], note,
                     os.path.join(stage, FIGURES["temperature"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="OPHLO datasheet generator")
    parser.add_argument("--run", help="the sign-off run's name")
    parser.add_argument("--signoff", default=os.path.join(ROOT, "build", "signoff", "ophlo"),
                        help="the run's folder (signoff run signoff/ophlo.toml)")
    parser.add_argument("--uncompensated", default=None,
                        help="the folder of `make uncompensated`, the accuracy bench without "
                             "the temperature compensation")
    parser.add_argument("--uncompensated-source", default=None,
                        help="the file that holds that run's source state, from "
                             "--record-source")
    parser.add_argument("--halfstep", default=None,
                        help="the folder of `make halfstep CORNER=tt`")
    parser.add_argument("--crossings", default=os.path.join(ROOT, "doc", "crossings.md"))
    parser.add_argument("--lef", default=os.path.join(ROOT, "build", "layout", "ophlo_macro.lef"),
                        help="the macro's LEF abstract (make layout)")
    parser.add_argument("--figures", default=os.path.join(ROOT, "doc"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet.md"))
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "datasheet"))
    parser.add_argument("--runs-source", default=None,
                        help="a file that holds the source state of the halfstep "
                             "runs, from --record-source")
    parser.add_argument("--record-source", metavar="FILE",
                        help="write the worktree's source state into FILE and stop")
    args = parser.parse_args(argv)
    if args.record_source:
        try:
            os.makedirs(os.path.dirname(os.path.abspath(args.record_source)), exist_ok=True)
            with open(args.record_source, "w", encoding="utf-8") as handle:
                handle.write(source_state() + "\n")
        except (DatasheetError, OSError) as err:
            print(f"datasheet: {err}", file=sys.stderr)
            return 1
        print(f"datasheet: recorded the source state in {args.record_source}", flush=True)
        return 0
    try:
        print("datasheet: reading the run", flush=True)
        context = gather(args)
        text = document(context)
        check_paths(text, "the datasheet")
        os.makedirs(args.work, exist_ok=True)
        with tempfile.TemporaryDirectory(dir=args.work) as stage:
            make_figures(context, args.signoff, args.work, stage)
            for name in FIGURES.values():
                shutil.copy(os.path.join(stage, name), os.path.join(args.figures, name))
                print(f"datasheet: wrote {os.path.join(args.figures, name)}", flush=True)
        with open(args.out, "w", encoding="utf-8") as handle:
            handle.write(text)
        print(f"datasheet: wrote {args.out}", flush=True)
    except (DatasheetError, wave.WaveError, OSError, subprocess.SubprocessError) as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
