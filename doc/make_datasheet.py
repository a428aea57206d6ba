#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# make_datasheet.py    victrip datasheet from the last sign-off run
# ------------------------------------------------------------------------------------------
"""Writes doc/datasheet.md from doc/datasheet.md.in, and its plots (doc/datasheet_*.png).

    python3 doc/make_datasheet.py [--run build/signoff] [--records doc/records] [--no-model]

--run holds victrip/ and column/, the folders that `signoff run` leaves. The tables, the
conditions of each figure and the pin list come from that run and from the clone that made
it (the git top level of the run folder, or --root); --records holds the model's records.
Any missing file, row or figure, or a line that does not parse, stops the generator with the
file and line it could not read.
"""

import argparse
import csv
import datetime
import hashlib
import json
import math
import re
import shutil
import struct
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
PROJECT = HERE.parent

# ---- benches by what they simulate
# The drawn column's extraction replaces its schematic in these; every other block is schematic.
EXTRACTED = ("trim", "sa_startup", "cal_margin", "mats", "read_access", "read_energy", "standby",
             "drift")
SCHEMATIC = ("bitcell", "decoder", "sa_loop", "replica_phase")
SOURCE = {
    **{b: "extracted column" for b in EXTRACTED},
    **{b: "schematic" for b in SCHEMATIC},
    "cal_cosim": "logic in ngspice",
    "logic": "logic (Icarus)",
    "model": "model",
    "flow": "flow (OpenROAD)",
    "column_read": "extracted column",
}
EXTRACTED_MARK = "* column, extracted by Magic"

COUNT_UNITS = ("bits", "cycles", "checks", "outputs", "violations")

# ---- block shares printed by read_energy and standby
ENERGY_BLOCKS = {
    "e_sa_pj": "sense amplifiers (16 data, 1 replica)",
    "e_ctrl_pj": "ctrl (latches, phases, output latches)",
    "e_decoder_pj": "decoder, wordline and write drivers",
    "e_clk_pj": "CLK driver (a kit buffer)",
    "e_array_pj": "array cells",
}
STANDBY_BLOCKS = {
    "i_array_na": "array cells (272)",
    "i_sa_na": "sense amplifiers (17, gated)",
    "i_decoder_na": "decoder, wordline and write drivers",
    "i_ctrl_na": "ctrl (latches, gates, Q buffers)",
}

# ---- pins of the top subcircuit
PINS = {
    "CLK":      ("in", "Clock, 50 % duty. The low phase precharges, the high phase reads or "
                       "writes"),
    "RST_N":    ("in", "Reset, low active, asynchronous. Calibration restarts at its release, "
                       "synchronised inside"),
    "CE":       ("in", "Access at this CLK rise. It also opens the precharge in the low phase "
                       "before that edge"),
    "WE":       ("in", "1 writes, 0 reads"),
    "A":        ("in", "Word address"),
    "D":        ("in", "Write data"),
    "Q":        ("out", "Read data, valid t_access after CLK rise and held until the next read"),
    "READY":    ("out", "Calibration done. An access while READY is low is dropped"),
    "CAL_FAIL": ("out", "Calibration saturated at code 7"),
    "CODE":     ("out", "Trim code in use"),
    "VDD":      ("supply", "Macro supply: array, sense amplifiers, decoder, drivers, ctrl, "
                           "latches"),
    "VDDD":     ("supply", "Calibration logic only, at the VDD level. Kept apart so that the "
                           "standby current excludes it"),
    "VSS":      ("ground", "Ground of both supplies"),
}

RECORDS = {
    "model": ("model.csv", ("corner", "figure", "value", "unit")),
    "margin": ("model_margin.csv", ("corner", "bin_low_mv", "bin_high_mv", "count")),
    "p_error": ("model_p_error.csv", ("corner", "code", "margin_mv", "p_error")),
    "access": ("model_access.csv", ("corner", "temp", "vdd", "access_model_ns", "access_tran_ns", "status")),
}

CORNER_COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green", "sf": "tab:red",
                  "fs": "tab:purple"}
FIGSIZE = (6.0, 4.0)   # inches at 100 dpi: 600 x 400 px
DPI = 100


class DatasheetError(Exception):
    """An input that is missing or does not parse."""


def fail(where, what):
    raise DatasheetError(f"{where}: {what}")


# ==========================================================================================
# Parsing
# ==========================================================================================
def read_text(path):
    path = Path(path)
    if not path.is_file():
        fail(path, "no such file")
    return path.read_text()


def number(text, where):
    """A finite float, or a DatasheetError naming where it stood."""
    try:
        value = float(text)
    except ValueError:
        fail(where, f"'{text}' is not a number")
    if not math.isfinite(value):
        fail(where, f"'{text}' is not a finite number")
    return value


@dataclass
class Point:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def read_values(path):
    """spec/values.csv of a signoff run: one Point a line, in the file's order."""
    text = read_text(path)
    lines = text.splitlines()
    header = ["row", "where", "value", "unit", "netlist"]
    if not lines or lines[0].strip().split(",") != header:
        fail(path, f"line 1 is not the header {','.join(header)}")
    points = []
    for number_, fields in enumerate(csv.reader(lines[1:]), start=2):
        where = f"{path}, line {number_}"
        if not fields:
            fail(where, "empty line")
        if len(fields) != 5:
            fail(where, f"{len(fields)} fields, expected 5")
        row, place, value, unit, netlist = (f.strip() for f in fields)
        if not row or not place:
            fail(where, "row or where is empty")
        points.append(Point(row, place, number(value, where), unit, netlist))
    if not points:
        fail(path, "no figures")
    return points


FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(.*?)\s*$")


def read_figures(path, strict=True):
    """`name = value` lines of a post.log. Strict: every line holding '=' must be a figure;
    '#' lines and lines without '=' are the script's messages. Not strict (a tool's log):
    only lines that are wholly `name = number` count."""
    figures = {}
    for number_, line in enumerate(read_text(path).splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        match = FIGURE_LINE.match(stripped)
        if not strict:
            if match and re.fullmatch(r"[-+0-9.eE]+|nan|inf", match.group(2)):
                figures[match.group(1)] = number(match.group(2), f"{path}, line {number_}")
            continue
        if "=" not in stripped:
            continue
        where = f"{path}, line {number_}"
        if not match:
            fail(where, f"'{stripped}' is not a figure 'name = value'")
        name, value = match.groups()
        value = number(value, where)
        if name in figures and figures[name] != value:
            fail(where, f"{name} printed twice with different values")
        figures[name] = value
    return figures


def need(figures, name, path):
    if name not in figures:
        fail(path, f"no figure {name}")
    return figures[name]


@dataclass
class Conditions:
    process: str
    vdd: float
    temp: float
    sample: int = 0

    def text(self):
        words = f"{self.process}, {plain(self.vdd)} V, {plain(self.temp)} C"
        return words + (f", sample {self.sample}" if self.sample else "")


def read_conditions(run_sp, sample=0):
    """Process, supply and temperature of one run, from the deck signoff wrote."""
    text = read_text(run_sp)
    process = re.search(r"^\.lib\s+\S*cornerMOSlv\.lib\s+mos_([a-z]+)(?:_mismatch)?\s*$",
                        text, re.M)
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M)
    for name, match in (("the sg13_lv model corner", process), (".temp", temp),
                        (".param vdd", vdd)):
        if not match:
            fail(run_sp, f"no {name} line")
    return Conditions(process.group(1), number(vdd.group(1), run_sp),
                      number(temp.group(1), run_sp), sample)


def run_folder(where):
    """values.csv's where ('tt', 'ss temp=70', 'fs sample 12') -> (folder name, sample)."""
    words = where.split()
    if not words or not re.fullmatch(r"[a-z]+", words[0]):
        fail("values.csv", f"where '{where}' names no corner")
    name, sample, rest = words[0], 0, words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit():
            sample = int(rest.pop(0))
            name += f"_sample_{sample}"
        elif re.fullmatch(r"\w+=[-\w.]+", word):
            key, value = word.split("=")
            name += f"_{key}_{value}"
        else:
            fail("values.csv", f"where '{where}' does not parse at '{word}'")
    return name, sample


def read_record(path, columns, optional=()):
    """A model record: '#' lines naming the run, the header, then rows. Returns (run, rows)
    with rows as dicts; numbers except in 'corner', and an empty optional column as None."""
    lines = read_text(path).splitlines()
    comments = []
    while lines and lines[0].startswith("#"):
        comments.append(lines.pop(0).lstrip("#").strip())
    if not any(comments):
        fail(path, "no '#' line naming the run that made it")
    if not lines or [c.strip() for c in lines[0].split(",")] != list(columns):
        fail(path, f"the header is not {','.join(columns)}")
    first = len(comments) + 2
    rows = []
    for offset, fields in enumerate(csv.reader(lines[1:])):
        where = f"{path}, line {first + offset}"
        if len(fields) != len(columns):
            fail(where, f"{len(fields)} fields, expected {len(columns)}")
        row = {}
        for name, value in zip(columns, (f.strip() for f in fields)):
            if name in ("corner", "figure", "unit", "status"):
                if not value and name != "unit":
                    fail(where, f"{name} is empty")
                row[name] = value
            elif value == "" and name in optional:
                row[name] = None
            else:
                row[name] = number(value, where)
        rows.append(row)
    if not rows:
        fail(path, "no rows")
    return " ".join(c for c in comments if c), rows


def read_records(folder):
    """Every model record, checked: {key: (run, rows)}."""
    folder = Path(folder)
    records = {}
    for key, (name, columns) in RECORDS.items():
        path = folder / name
        if not path.is_file():
            fail(path, "no such file (the model's record; make datasheet NO_MODEL=1 leaves "
                       "the model's parts out)")
        records[key] = read_record(path, columns, optional=("access_tran_ns", "access_model_ns"))
    for row in records["margin"][1]:
        if row["bin_high_mv"] <= row["bin_low_mv"] or row["count"] < 0 \
                or row["count"] != int(row["count"]):
            fail(folder / RECORDS["margin"][0], f"bad bin {row}")
    for row in records["p_error"][1]:
        if not 0 <= row["p_error"] <= 1 or row["code"] != int(row["code"]):
            fail(folder / RECORDS["p_error"][0], f"bad row {row}")
    for row in records["access"][1]:
        if row["status"] != "ok" or row["access_model_ns"] is None:
            fail(folder / RECORDS["access"][0], f"the run at {row['corner']} {row['temp']:g} C "
                                                f"{row['vdd']:g} V failed: {row['status']}")
    return records


def gds_box(path):
    """Bounding box (um) of a flat GDS: boundaries and boxes, no cell references."""
    if not Path(path).is_file():
        fail(path, "no such file")
    data = Path(path).read_bytes()
    xs, ys, element, unit, at = [], [], None, None, 0
    while at + 4 <= len(data):
        size, kind = int.from_bytes(data[at:at + 2], "big"), data[at + 2]
        if size < 4:
            break
        body = data[at + 4:at + size]
        if kind == 0x03:     # UNITS: metres per database unit is the second real
            b = body[8:16]
            unit = (-1 if b[0] & 0x80 else 1) * int.from_bytes(b[1:], "big") / 2 ** 56 \
                * 16.0 ** ((b[0] & 0x7F) - 64) * 1e6
        elif kind in (0x08, 0x09, 0x0C, 0x2D):
            element = kind
        elif kind in (0x0A, 0x0B):
            fail(path, "holds cell references, expected a flat GDS")
        elif kind == 0x10 and element in (0x08, 0x2D):
            values = struct.unpack(f">{len(body) // 4}i", body)
            xs += values[0::2]
            ys += values[1::2]
        at += size
    if unit is None or not xs:
        fail(path, "no units or no shapes")
    return min(xs) * unit, min(ys) * unit, max(xs) * unit, max(ys) * unit


# ==========================================================================================
# Formatting
# ==========================================================================================
def fmt(value):
    """A measured figure as the project prints it: 8, 4.59, 338.6, 0.699, 1e-06."""
    size = abs(value)
    if value == int(value) and size < 1e6:
        return str(int(value))
    if size >= 10:
        return f"{value:.1f}"
    if size >= 1:
        return f"{value:.2f}"
    return f"{value:.3g}"


def plain(value):
    """A condition or a limit, as written: 1.2, 1.08, 70, 1e-06."""
    return f"{value:g}"


def with_unit(text, unit):
    return f"{text} {unit}" if unit and unit != "%" else f"{text}{unit}"


def limit_text(spec):
    unit = spec.get("unit", "")
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return with_unit(f"{plain(low)} to {plain(high)}", unit)
    if high is not None:
        return "at most " + with_unit(plain(high), unit)
    return "at least " + with_unit(plain(low), unit)


def table(header, rows):
    """A markdown table; every cell must be a non-empty string."""
    for row in rows:
        if len(row) != len(header) or any(not isinstance(c, str) or not c for c in row):
            raise DatasheetError(f"table {header[0]}: blank or short row {row}")
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(c.replace("|", "/") for c in row) + " |" for row in rows]
    return "\n".join(lines)


def words_list(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


# ==========================================================================================
# The run
# ==========================================================================================
@dataclass
class Run:
    """One signoff run folder (build/signoff/NAME) and the clone that made it."""
    folder: Path
    tag: str
    root: Path = None
    report: dict = None
    commit: str = ""
    origin: str = ""
    written: str = ""
    _figures: dict = field(default_factory=dict)

    def load(self, root=None):
        self.folder = Path(self.folder).resolve()
        if not self.folder.is_dir():
            fail(self.folder, "no such run folder")
        path = self.folder / "report.json"
        try:
            self.report = json.loads(read_text(path))
        except json.JSONDecodeError as error:
            fail(path, f"not JSON ({error})")
        for key in ("verdict", "figures", "checks", "inputs"):
            if key not in self.report:
                fail(path, f"no '{key}'")
        self.written = datetime.datetime.fromtimestamp(
            path.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        self.root = Path(root).resolve() if root else self.git_root()
        self.commit, self.origin = self.find_commit()
        return self

    def git(self, *args, cwd=None):
        done = subprocess.run(["git", "-C", str(cwd or self.folder), *args],
                              capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else None

    def git_root(self):
        top = self.git("rev-parse", "--show-toplevel")
        if not top:
            fail(self.folder, "not inside a git clone: give the project root with --root")
        return Path(top).resolve()

    def find_commit(self):
        """HEAD of the run's clone, if every tracked input the report hashes matches it."""
        head = self.git("rev-parse", "HEAD", cwd=self.root)
        if not head:
            return "", "the commit it was made at is not readable (no git HEAD)"
        differ, tracked = [], 0
        for name, digest in self.report["inputs"].items():
            blob = subprocess.run(["git", "-C", str(self.root), "show", f"HEAD:{name}"],
                                  capture_output=True)
            if blob.returncode != 0:
                continue     # built, not tracked
            tracked += 1
            if hashlib.sha256(blob.stdout).hexdigest() != digest:
                differ.append(name)
        if differ:
            return "", (f"the commit it was made at is not known: {len(differ)} of its inputs "
                        f"differ from HEAD {head[:7]} ({', '.join(differ[:3])})")
        return head, f"its {tracked} tracked input files match that commit"

    def source_file(self, name):
        """A file of the run's clone that the run read, checked against the report's hash."""
        path = self.root / name
        text = read_text(path)
        digest = self.report["inputs"].get(name)
        if digest and hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            fail(path, f"differs from the file that run {self.folder} used")
        return text

    def relative(self):
        try:
            return str(self.folder.relative_to(self.root))
        except ValueError:
            return str(self.folder)

    def figures(self, bench, folder, strict=True):
        """The figures one run of a bench printed (post.log)."""
        key = (bench, folder)
        if key not in self._figures:
            self._figures[key] = read_figures(self.folder / "spec" / bench / folder / "post.log",
                                              strict)
        return self._figures[key]

    def conditions(self, bench, where):
        """A deck's run.sp, or the header.spice that signoff gives a command bench."""
        folder, sample = run_folder(where)
        base = self.folder / "spec" / bench / folder
        deck = base / "run.sp"
        return read_conditions(deck if deck.exists() or not (base / "header.spice").exists()
                               else base / "header.spice", sample)

    def items(self, check="spec"):
        return {i["name"]: i for i in self.report["checks"].get(check, {}).get("items", [])}

    def notes(self, check="spec"):
        return self.report["checks"].get(check, {}).get("notes", [])


# ==========================================================================================
# Rows
# ==========================================================================================
def read_config(run):
    """The sign-off configuration of the run's clone: corners, benches, rows (spec first)."""
    config = tomllib.loads(run.source_file("signoff/victrip.toml"))
    limits = tomllib.loads(run.source_file(config.get("include", "signoff/victrip.limits.toml")))
    corners = {c["name"]: c for c in limits.get("corner", [])}
    if not corners:
        fail("signoff/victrip.limits.toml", "no corners")
    rows = [dict(r, origin="specification") for r in limits.get("spec", [])]
    rows += [dict(r, origin="project") for r in config.get("spec", [])]
    benches = {b["name"]: b for b in config.get("bench", [])}
    return corners, benches, rows


@dataclass
class Row:
    spec: dict
    points: list
    status: str = ""
    worst: Point = None
    best: Point = None
    reason: str = ""
    pending: str = ""

    @property
    def name(self):
        return self.spec["name"]

    @property
    def bench(self):
        return self.spec["figure"].split(".")[0]


def slack(spec, value):
    """Distance to the nearer limit, negative outside."""
    gaps = []
    if spec.get("max") is not None:
        gaps.append(spec["max"] - value)
    if spec.get("min") is not None:
        gaps.append(value - spec["min"])
    return min(gaps)


def judge(rows_spec, points, run):
    """Rows with their points, worst and best figure and status, checked against the report."""
    by_row = {}
    for p in points:
        by_row.setdefault(p.row, []).append(p)
    names = {r["name"] for r in rows_spec}
    for name in by_row:
        if name not in names:
            fail("values.csv", f"row {name} is in no configuration of the run's clone")
    items, notes = run.items(), run.notes()
    rows = []
    for spec in rows_spec:
        row = Row(spec, by_row.get(spec["name"], []))
        item = items.get(row.name, {})
        row.pending = item.get("pending", "")
        if not row.points:
            note = next((n for n in notes if n.startswith(f"stretch row {row.name}, not measured")),
                        None)
            if item.get("status") == "fail" and item.get("text"):
                row.reason = item["text"]
            elif note:
                row.reason = note.split(": ", 1)[1]
            else:
                fail("values.csv", f"no figure for row {row.name}, and the report gives no reason")
            row.status = "not measured"
            rows.append(row)
            continue
        row.worst = min(row.points, key=lambda p: slack(spec, p.value))
        row.best = max(row.points, key=lambda p: slack(spec, p.value))
        met = slack(spec, row.worst.value) >= 0
        row.status = "met" if met else "missed"
        recorded = run.report["figures"].get(f"spec.{row.name}")
        if recorded is None or not math.isclose(recorded, row.worst.value, rel_tol=1e-4,
                                                abs_tol=1e-9):
            fail(run.folder / "report.json",
                 f"row {row.name}: worst {row.worst.value} from values.csv, {recorded} in the "
                 "report")
        if item and (item["status"] == "pass") != met:
            fail(run.folder / "report.json", f"row {row.name}: status {item['status']} in the "
                                             f"report, {row.status} from values.csv")
        rows.append(row)
    return rows


def over_text(points):
    """Where a row was measured: '5 corners', 'ss at 0 and 70 C', '100 samples, 20 a corner'."""
    parsed = [run_folder(p.where) for p in points]
    corners = list(dict.fromkeys(p.where.split()[0] for p in points))
    samples = [s for _, s in parsed if s]
    if samples and len(samples) == len(points):
        return f"{len(points)} mismatch samples, {len(points) // len(corners)} at each of " \
               f"{words_list(corners)}"
    temps = [re.search(r"temp=(\S+)", p.where) for p in points]
    if all(temps) and len(corners) == 1:
        return f"{corners[0]} at {words_list([t.group(1) for t in temps])} C"
    if len(points) == 1:
        return f"{corners[0]} only"
    return words_list([p.where for p in points])


def row_cells(row, run, benches):
    """One row of the electrical characteristics table."""
    spec = row.spec
    unit = spec.get("unit", "")
    source = SOURCE.get(row.bench)
    if source is None:
        fail("make_datasheet.py", f"no source known for bench {row.bench} (row {row.name})")
    parameter = spec.get("about", row.name)
    if spec.get("stretch") and "stretch" not in parameter:
        parameter += " (stretch)"
    if row.status == "not measured":
        return [row.name, parameter, limit_text(spec), "not measured", "-", "-",
                "not measured", source, run.tag]
    worst = with_unit(fmt(row.worst.value), unit)
    where = conditions_text(run, benches, row.bench, row.worst.where)
    values = sorted(p.value for p in row.points)
    if "no_corners" in benches.get(row.bench, {}):
        span = "one run"
    elif len(values) == 1:
        span = over_text(row.points)
    elif values[0] == values[-1]:
        span = f"{fmt(values[0])} at each of {over_text(row.points)}"
        where = "equal in every run"
    else:
        span = f"{fmt(values[0])} to {fmt(values[-1])}, {over_text(row.points)}"
    status = row.status
    if row.status == "missed" and len(row.points) > 1:
        status += f", best {with_unit(fmt(row.best.value), unit)} at {row.best.where}"
    if spec.get("stretch"):
        status = f"stretch, {status}"
    return [row.name, parameter, limit_text(spec), worst, where, span, status, source, run.tag]


def conditions_text(run, benches, bench, where):
    bench_spec = benches.get(bench, {})
    if "no_corners" in bench_spec:
        return "no analog corner"
    return run.conditions(bench, where).text()


def check_extracted(run, rows):
    """Every bench said to hold the drawn column's extraction must have it in its runs."""
    for row in rows:
        if row.bench not in EXTRACTED:
            continue
        for p in row.points:
            folder, _ = run_folder(p.where)
            cells = run.folder / "spec" / row.bench / folder / "cells.spice"
            if EXTRACTED_MARK not in read_text(cells):
                fail(cells, f"bench {row.bench} should hold the drawn column's extraction, "
                            "and this run's cells have none")


# ==========================================================================================
# Plots
# ==========================================================================================
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    return plt


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    fig.clf()
    return path


def colour(corner):
    if corner not in CORNER_COLOURS:
        fail("make_datasheet.py", f"no colour for corner {corner}")
    return CORNER_COLOURS[corner]


def plot_trim(levels, vtrips, injections, labels, path):
    """Level after PRE falls against the code, each corner, with its trip point dashed; beside
    it the injection at PRE's fall against the code."""
    plt = pyplot()
    fig, (ax, axi) = plt.subplots(1, 2, figsize=(FIGSIZE[0] * 1.6, FIGSIZE[1]),
                                  gridspec_kw={"width_ratios": [3, 2]})
    for corner, values in levels.items():
        ax.plot(range(len(values)), values, marker="o", ms=3, color=colour(corner),
                label=labels[corner])
        ax.hlines(vtrips[corner], -0.2, len(values) - 0.8, colors=colour(corner),
                  linestyles="--", lw=0.8)
        axi.plot(range(len(values)), injections[corner], marker="o", ms=3, color=colour(corner))
    ax.set_xlabel("trim code")
    ax.set_ylabel("RBL level after PRE falls (mV)")
    ax.set_title("Level by code, each corner's V_trip dashed (trim)")
    ax.grid(alpha=0.3)
    ax.legend(loc="lower right", fontsize=7)
    axi.set_xlabel("trim code")
    axi.set_ylabel("injection at PRE's fall (mV)")
    axi.set_title("Injection by code (trim)")
    axi.grid(alpha=0.3)
    return save(fig, path)


def plot_margin(samples, window, path, model=None):
    """Mismatch samples of the margin by corner; the model's histograms beside them."""
    plt = pyplot()
    import numpy as np
    from matplotlib.ticker import MaxNLocator
    fig, axes = plt.subplots(1, 2 if model else 1, figsize=FIGSIZE, sharex=True, squeeze=False)
    values = [v for vs in samples.values() for v in vs] + list(window)
    edges = np.arange(5 * math.floor(min(values) / 5) - 10, 5 * math.ceil(max(values) / 5) + 15, 5)
    ax = axes[0][0]
    ax.hist(list(samples.values()), bins=edges, stacked=True, label=list(samples),
            color=[colour(c) for c in samples])
    ax.set_title(f"Transistors: {sum(len(v) for v in samples.values())} samples (cal_margin)")
    ax.set_ylabel("samples in a 5 mV bin")
    ax.yaxis.set_major_locator(MaxNLocator(integer=True))
    if model:
        ax = axes[0][1]
        for corner, bins in model.items():
            total = sum(b[2] for b in bins)
            ax.stairs([b[2] / total for b in bins], [b[0] for b in bins] + [bins[-1][1]],
                      color=CORNER_COLOURS.get(corner, "k"), label=corner)
        ax.set_title("Model: its draws at each corner")
        ax.set_ylabel("fraction of the draws in a bin")
    for ax in axes[0]:
        ax.set_ylim(0, ax.get_ylim()[1] * 1.3)
        for bound in window:
            ax.axvline(bound, color="k", lw=0.8, ls="--")
        ax.set_xlabel("calibrated margin (mV)")
        ax.grid(alpha=0.3)
        ax.legend(loc="upper center", ncol=5 if not model else 2)
    return save(fig, path)


def plot_shares(shares, total, unit, title, path):
    """Horizontal bars, one a block, with the figure beside each."""
    plt = pyplot()
    fig, ax = plt.subplots(figsize=FIGSIZE)
    names = list(shares)[::-1]
    values = [shares[n] for n in names]
    bars = ax.barh(names, values, color="tab:blue")
    for bar, value in zip(bars, values):
        ax.text(max(bar.get_width(), 0) + total * 0.01, bar.get_y() + bar.get_height() / 2,
                fmt(value), va="center")
    ax.set_xlim(0, max(values) * 1.2)
    ax.set_xlabel(unit)
    ax.set_title(title.format(total=f"{fmt(total)} {unit}"))
    ax.grid(axis="x", alpha=0.3)
    return save(fig, path)


def plot_access(points, limit, path, model=None):
    """Access against temperature and against supply: transistor points, model curves."""
    plt = pyplot()
    fig, (by_temp, by_vdd) = plt.subplots(1, 2, figsize=FIGSIZE, sharey=True)
    if model:
        groups = {}
        for r in model:
            groups.setdefault(r["corner"], []).append(r)
        for corner, rows in groups.items():
            tone = CORNER_COLOURS.get(corner, "k")
            for vdd in sorted({r["vdd"] for r in rows}):
                line = sorted((r["temp"], r["access_model_ns"]) for r in rows if r["vdd"] == vdd)
                by_temp.plot(*zip(*line), color=tone, lw=1, alpha=0.7)
            for temp in sorted({r["temp"] for r in rows}):
                line = sorted((r["vdd"], r["access_model_ns"]) for r in rows if r["temp"] == temp)
                by_vdd.plot(*zip(*line), color=tone, lw=1, alpha=0.7)
            by_temp.plot([], [], color=tone, lw=1, label=f"model, {corner}")
            tran = [r for r in rows if r["access_tran_ns"] is not None]
            for ax, key in ((by_temp, "temp"), (by_vdd, "vdd")):
                ax.scatter([r[key] for r in tran], [r["access_tran_ns"] for r in tran],
                           facecolors="none", edgecolors=tone, s=30)
    for (corner, label), (temp, vdd, value, marker) in points.items():
        for ax, x in ((by_temp, temp), (by_vdd, vdd)):
            ax.scatter([x], [value], marker=marker, color=colour(corner), s=30, zorder=3,
                       label=label if ax is by_temp else None)
            ax.annotate(fmt(value), (x, value), textcoords="offset points", xytext=(6, -3),
                        fontsize=7)
    for ax in (by_temp, by_vdd):
        ax.axhline(limit, color="k", lw=0.8, ls="--")
        ax.set_ylim(0, limit * 1.15)
        ax.grid(alpha=0.3)
    by_temp.set_xlim(-10, 85)
    by_vdd.set_xlim(1.0, 1.4)
    by_temp.set_xlabel("temperature (C)")
    by_vdd.set_xlabel("VDD (V)")
    by_temp.set_ylabel("CLK rise to Q (ns)")
    by_temp.set_title("against temperature")
    by_vdd.set_title("against supply")
    by_temp.legend(loc="lower left")
    return save(fig, path)


# ==========================================================================================
# Front matter
# ==========================================================================================
def shown(path):
    """A path as the datasheet names it: relative to the project where it lies inside."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(PROJECT))
    except ValueError:
        return str(path)


def runs_table(runs, records):
    rows = []
    for run in runs:
        rows.append([run.tag, f"{run.report.get('name', run.folder.name)} sign-off",
                     run.relative(), run.commit[:7] if run.commit else "not known",
                     "SIGNOFF " + run.report["verdict"], run.written])
    for tag, (path, text) in records.items():
        rows.append([tag, f"model record {path.name}", shown(path.parent), text, "-", "-"])
    return table(["Run", "What", "Folder", "Commit", "Verdict", "Written"], rows)


def header(runs, template, model_note):
    victrip, column = runs
    where = "this project's tree" if victrip.root == PROJECT else "a clone of the project"
    commit = f"at commit {victrip.commit[:7]}" if victrip.commit else "at an unknown commit"
    try:
        template = template.relative_to(PROJECT)
    except ValueError:
        pass
    return "\n".join([
        f"This datasheet is generated by doc/make_datasheet.py from the template {template} "
        f"on {datetime.date.today().isoformat()}. Edit the template and run `make datasheet`, "
        "not this file.",
        f"Its figures come from the sign-off run {victrip.relative()} of {where} {commit} "
        f"({victrip.origin}), report written {victrip.written}, and from the column sign-off "
        f"run {column.relative()} of the same clone"
        + ("" if column.commit == victrip.commit else f" ({column.origin})")
        + f", report written {column.written}.",
        model_note])


def log_of(run, bench, place):
    return run.folder / "spec" / bench / place / "post.log"


def figure(run, bench, where, name):
    """One figure that one run of a bench printed; where as values.csv writes it."""
    place, _ = run_folder(where)
    return need(run.figures(bench, place), name, log_of(run, bench, place))


# ==========================================================================================
# Sections
# ==========================================================================================
def pins_table(victrip_sp):
    """Ports of .subckt victrip, buses folded (A0..A3 -> A[3:0])."""
    text = re.sub(r"\n\+", " ", victrip_sp)
    match = re.search(r"^\.subckt\s+victrip\s+(.*)$", text, re.M | re.I)
    if not match:
        fail("spice/victrip.sp", "no .subckt victrip line")
    groups = []
    for port in match.group(1).split():
        parts = re.fullmatch(r"([A-Z_]*[A-Z_])(\d*)", port)
        if not parts:
            fail("spice/victrip.sp", f"port {port} is not a pin name")
        name, index = parts.groups()
        if index and groups and groups[-1][0] == name:
            groups[-1][1].append(int(index))
        else:
            groups.append((name, [int(index)] if index else []))
    rows = []
    for name, indices in groups:
        if name not in PINS:
            fail("spice/victrip.sp", f"port {name} has no description in make_datasheet.py")
        if indices and indices != list(range(len(indices))):
            fail("spice/victrip.sp", f"bus {name} is not numbered 0..{len(indices) - 1}")
        direction, meaning = PINS[name]
        pin = f"{name}[{len(indices) - 1}:0]" if indices else name
        rows.append([pin, direction, str(max(len(indices), 1)), meaning])
    missing = set(PINS) - {g[0] for g in groups}
    if missing:
        fail("spice/victrip.sp", f"no port {', '.join(sorted(missing))}")
    return table(["Pin", "Direction", "Width", "Description"], rows), len(match.group(1).split())


def operating(run, corners):
    """Corners and the benches' clock, from the configuration and meas/patterns.py."""
    rows = []
    for name, c in corners.items():
        passives = ", ".join(f"{k} {c[k]}" for k in ("res", "cap", "hbt") if k in c) or "typical"
        rows.append([name, c["process"], f"{plain(c['vdd'])} V", f"{plain(c['temp'])} C", passives])
    text = run.source_file("meas/patterns.py")
    timing = {}
    for name in ("PERIOD", "HOLD", "RAMP"):
        match = re.search(rf"^{name}\s*=\s*([-0-9.e]+)", text, re.M)
        if not match:
            fail(run.root / "meas/patterns.py", f"no {name}")
        timing[name] = float(match.group(1))
    period = timing["PERIOD"] * 1e9
    return {
        "corners": table(["Corner", "Process", "VDD", "Temperature", "Passives and HBT"], rows),
        "period_ns": plain(period),
        "frequency_mhz": plain(round(1e3 / period, 6)),
        "half_period_ns": plain(period / 2),
        "setup_ns": plain(round(period - timing["HOLD"] * 1e9, 6)),
        "hold_ns": plain(round(timing["HOLD"] * 1e9, 6)),
        "edge_ps": plain(round(timing["RAMP"] * 1e12, 6)),
    }


def characteristics(run, rows, benches):
    def rows_of(origin):
        return table(["Row", "Parameter", "Limit", "Worst", "Conditions of the worst", "Range",
                      "Status", "Source", "Run"],
                     [row_cells(r, run, benches) for r in rows if r.spec["origin"] == origin])
    missed = [r for r in rows if r.status == "missed" and not r.spec.get("stretch")]
    unmeasured = [r for r in rows if r.status == "not measured" and not r.spec.get("stretch")]
    return {
        "spec_rows": rows_of("specification"),
        "project_rows": rows_of("project"),
        "extracted_benches": words_list(EXTRACTED),
        "schematic_benches": words_list(SCHEMATIC),
        "verdict": (f"Run S1 ends SIGNOFF {run.report['verdict']}, with {len(missed)} rows "
                    f"missed and {len(unmeasured)} not measured yet (section 9)"),
    }


def shares(run, row, blocks, total_name, unit, title, png):
    """One bench's block shares at the row's corner: table, plot, total, and the figures."""
    if not row.points:
        fail("values.csv", f"row {row.name} has no figure, and its shares are plotted")
    place, _ = run_folder(row.worst.where)
    figures = run.figures(row.bench, place)
    log = log_of(run, row.bench, place)
    total = need(figures, total_name, log)
    pattern = re.compile(rf"^{total_name[0]}_\w+_{unit.lower()}$")
    unknown = [n for n in figures if pattern.match(n) and n != total_name and n not in blocks]
    if unknown:
        fail(log, f"share {', '.join(unknown)} has no label in make_datasheet.py")
    values = {blocks[n]: need(figures, n, log) for n in blocks}
    if not math.isclose(sum(values.values()), total, rel_tol=5e-3):
        fail(log, f"the shares add up to {sum(values.values()):.4g}, not {total_name} {total}")
    rows = [[b, fmt(v), f"{abs(100 * v / total):.1f} %" if abs(v / total) < 5e-4 else
             f"{100 * v / total:.1f} %"] for b, v in values.items()]
    return {
        "table": table(["Block", f"Share ({unit})", "Of the total"],
                       rows + [["total", fmt(total), "100 %"]]),
        "conditions": run.conditions(row.bench, row.worst.where).text(),
        "png": plot_shares(values, total, unit, title, png).name,
        "total": with_unit(fmt(total), unit),
    }, figures, log


def power(run, by_name, folder):
    fill = {}
    energy, figures, log = shares(run, by_name["read_energy"], ENERGY_BLOCKS, "e_read_pj", "pJ",
                                  "Read energy per word by block, {total} in all",
                                  folder / "datasheet_energy.png")
    fill.update({f"energy_{k}": v for k, v in energy.items()})
    fill["i_pre_ua"] = fmt(need(figures, "i_pre_ua", log))
    fill["energy_code"] = fmt(need(figures, "code", log))
    fill["e_array"] = fmt(need(figures, "e_array_pj", log))
    standby, _, _ = shares(run, by_name["standby"], STANDBY_BLOCKS, "i_standby_na", "nA",
                           "Standby current by block, {total} in all",
                           folder / "datasheet_standby.png")
    fill.update({f"standby_{k}": v for k, v in standby.items()})
    other = [p for p in by_name["wake"].points if p.where != by_name["standby"].worst.where]
    if not other:
        fail("values.csv", "no standby run at a second corner (row wake)")
    fill["standby_low"] = with_unit(fmt(figure(run, "standby", other[0].where, "i_standby_na")),
                                    "nA")
    fill["standby_low_conditions"] = run.conditions("standby", other[0].where).text()
    return fill


def access_section(run, by_name, folder, model):
    """read_access at each of its runs; the access plot with the model's curves."""
    access = by_name["access"]
    if not access.points:
        fail("values.csv", "row access has no figure")
    bench = run.folder / "spec" / "read_access"
    if not bench.is_dir():
        fail(bench, "no such folder")
    points, rows = {}, []
    for place in sorted(p.name for p in bench.iterdir() if p.is_dir()):
        figures, log = run.figures("read_access", place), log_of(run, "read_access", place)
        cond = read_conditions(bench / place / "run.sp")
        value = need(figures, "t_access_ns", log)
        in_row = [p for p in access.points if run_folder(p.where)[0] == place]
        if in_row and not math.isclose(in_row[0].value, value, rel_tol=1e-5):
            fail(log, f"t_access_ns {value} differs from values.csv's {in_row[0].value}")
        label = cond.text() + ("" if in_row else ", no limit")
        points[(place.split("_")[0], label)] = (cond.temp, cond.vdd, value, "o" if in_row else "s")
        rows.append([cond.text(), fmt(need(figures, "t_rise_ns", log)),
                     fmt(need(figures, "t_fall_ns", log)), fmt(value),
                     fmt(need(figures, "pre_to_rwl_ps", log)),
                     fmt(need(figures, "latch_to_pre_ps", log))])
    png = plot_access(points, access.spec["max"], folder / "datasheet_access.png", model)
    return {
        "access_table": table(["Conditions", "Q rise (ns)", "Q fall (ns)", "t_access (ns)",
                               "PRE to RWL (ps)", "LE to PRE (ps)"], rows),
        "access_png": png.name,
        "access_model": ("The model's curves (run M4) are drawn as lines, one for each supply or "
                         "temperature of its record, and the record's transistor points as open "
                         "circles." if model else
                         "The model's curves are left out of this edition."),
        "pre_width_table": table(
            ["Conditions", "PRE width (ns)", "Start-up residual (mV)"],
            [[run.conditions("sa_startup", p.where).text(),
              fmt(figure(run, "sa_startup", p.where, "pre_width_ns")), fmt(p.value)]
             for p in by_name["precharge_startup"].points]),
    }


def calibration(run, by_name, corners, folder, model_margin):
    fill = {}

    # codes, flags and cycles of every run that calibrates on transistors
    codes, flags, cycles = {}, {}, {}
    for bench in ("cal_margin", "mats", "read_access", "read_energy", "standby", "drift"):
        places = sorted(p.name for p in (run.folder / "spec" / bench).glob("*") if p.is_dir())
        if not places:
            fail(run.folder / "spec" / bench, "no runs")
        for place in places:
            figures, log = run.figures(bench, place), log_of(run, bench, place)
            codes[(bench, place)] = need(figures, "code", log)
            if "cal_fail" in figures:
                flags[(bench, place)] = figures["cal_fail"]
            if "cal_cycles" in figures:
                cycles[(bench, place)] = figures["cal_cycles"]
    seen = sorted(set(codes.values()))
    margin_runs = sum(1 for bench, _ in codes if bench == "cal_margin")
    if len(seen) == 1:
        fill["codes_seen"] = (f"code {fmt(seen[0])} in all {len(codes)} runs that calibrate: the "
                              f"{margin_runs} runs of cal_margin (every corner and mismatch "
                              f"sample) and the {len(codes) - margin_runs} runs of mats, "
                              "read_access, read_energy, standby and drift")
    else:
        counts = [f"code {fmt(c)} in {sum(1 for v in codes.values() if v == c)} runs"
                  for c in seen]
        fill["codes_seen"] = words_list(counts) + f" of the {len(codes)} runs that calibrate"
    fill["cal_cycles_seen"] = words_list([fmt(c) for c in sorted(set(cycles.values()))])
    fill["cal_flag_runs"] = str(len(flags))
    raised = sum(1 for v in flags.values() if v)
    fill["cal_fail_seen"] = "stayed low in every one" if not raised else f"rose in {raised}"

    saturate = by_name["cal_saturate"]
    if not saturate.points:
        fail("values.csv", "row cal_saturate has no figure")
    fill["cal_saturate"] = words_list(sorted({fmt(p.value) for p in saturate.points}))
    fill["cal_saturate_code"] = words_list(sorted(
        {fmt(figure(run, "cal_cosim", p.where, "recal_code")) for p in saturate.points}))
    high = {figure(run, "cal_cosim", p.where, "recal_fail") for p in saturate.points}
    fill["cal_saturate_fail"] = "high" if high == {1.0} else "not high in every run"
    fill["cal_saturate_corners"] = words_list([p.where for p in saturate.points])
    logic_log = run.folder / "spec" / "logic" / "tt" / "command.log"
    logic = read_figures(logic_log, strict=False)
    fill["logic_checks"] = fmt(need(logic, "checks", logic_log))
    fill["logic_failures"] = fmt(need(logic, "failures", logic_log))

    # trim levels at every corner
    trim = run.folder / "spec" / "trim"
    levels, vtrips, injections, labels = {}, {}, {}, {}
    trim_corners = [c for c in corners if (trim / c).is_dir()]
    if not trim_corners:
        fail(trim, "no trim runs")
    for corner in trim_corners:
        vtrips[corner] = figure(run, "trim", corner, "vtrip_mv")
        levels[corner] = [figure(run, "trim", corner, f"level{k}_mv") for k in range(8)]
        injections[corner] = [figure(run, "trim", corner, f"inject{k}_mv") for k in range(8)]
        labels[corner] = read_conditions(trim / corner / "run.sp").text()
    rows = [[f"code {k}"] + [fmt(levels[c][k] - vtrips[c]) for c in trim_corners]
            for k in range(8)]
    rows.append(["V_trip"] + [fmt(vtrips[c]) for c in trim_corners])
    rows.append(["span, code 0 to 7"] + [fmt(levels[c][7] - levels[c][0]) for c in trim_corners])
    rows.append(["largest injection at PRE's fall"]
                + [fmt(figure(run, "trim", c, "inject_max_mv")) for c in trim_corners])
    rows += [[f"step, code {k} to {k + 1}"] + [fmt(levels[c][k + 1] - levels[c][k]) for c in trim_corners]
             for k in range(7)]
    fill["trim_table"] = table(["Level above V_trip (mV)"] + [labels[c] for c in trim_corners],
                               rows)
    fill["trim_png"] = plot_trim(levels, vtrips, injections, labels,
                                 folder / "datasheet_trim.png").name

    # margin over corners and samples, and after the supply step
    margin, mismatch, drift = by_name["margin"], by_name["margin_mismatch"], by_name["drift"]
    samples = {}
    for p in mismatch.points:
        samples.setdefault(p.where.split()[0], []).append(p.value)
    rows = []
    for p in margin.points:
        values = samples.get(p.where)
        if not values or len(values) < 2:
            fail("values.csv", f"fewer than two mismatch samples of the margin at {p.where}")
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
        step = [d for d in drift.points if d.where == p.where]
        if not step:
            fail("values.csv", f"no drift run at {p.where}")
        landed = [v for (bench, place), v in codes.items()
                  if bench == "cal_margin" and place.split("_")[0] == p.where]
        if not landed:
            fail(run.folder / "spec" / "cal_margin", f"no calibrated code at {p.where}")
        per_code = [f"{landed.count(c)} x {fmt(c)}" for c in sorted(set(landed))]
        rows.append([run.conditions("cal_margin", p.where).text(), fmt(p.value),
                     fmt(codes[("cal_margin", p.where)]), ", ".join(per_code), str(len(values)),
                     fmt(min(values)), fmt(max(values)), fmt(mean), fmt(sigma),
                     fmt(figure(run, "drift", p.where, "margin_after_mv")), fmt(step[0].value)])
    fill["margin_table"] = table(
        ["Conditions", "Nominal (mV)", "Code, nominal", "Codes, all runs", "Samples",
         "Lowest (mV)", "Highest (mV)", "Mean (mV)",
         "Sigma (mV)", "After the supply step (mV)", "Bits wrong after the step"], rows)
    fill["margin_png"] = plot_margin(samples, (mismatch.spec["min"], mismatch.spec["max"]),
                                     folder / "datasheet_margin.png", model_margin).name
    fill["margin_model"] = ("The right panel gives the model's histogram of its draws at each "
                            "corner (run M2), as fractions of the draws."
                            if model_margin else
                            "The model's histogram is left out of this edition.")

    # the supply step between calibrations
    steps = []
    for p in drift.points:
        deck = run.folder / "spec" / "drift" / run_folder(p.where)[0] / "run.sp"
        match = re.search(r"^\.param\s+vcal=\{([0-9.]+)\*vdd\}\s+vrun=\{([0-9.]+)\*vdd\}",
                          read_text(deck), re.M)
        if not match:
            fail(deck, "no '.param vcal={K*vdd} vrun={K*vdd}' line")
        steps.append((p.where, run.conditions("drift", p.where), float(match.group(1)),
                      float(match.group(2))))
    factors = {(a, b) for _, _, a, b in steps}
    if len(factors) != 1:
        fail(run.folder / "spec" / "drift", f"the supply step differs between corners: {factors}")
    high_factor, low_factor = factors.pop()
    fill["drift_cal"] = plain(high_factor)
    fill["drift_run"] = plain(low_factor)
    fill["drift_step_pct"] = plain(round(100 * (high_factor - low_factor), 6))
    supplies = {}
    for where, cond, _, _ in steps:
        step = (f"{plain(round(cond.vdd * high_factor, 4))} to "
                f"{plain(round(cond.vdd * low_factor, 4))} V")
        supplies.setdefault(step, []).append(where)
    steps_text = [f"{step} at {words_list(where)}" for step, where in supplies.items()]
    fill["drift_supplies"] = (", ".join(steps_text[:-1]) + ", and " + steps_text[-1]
                              if len(steps_text) > 1 else steps_text[0])
    fill["drift_bits"] = fmt(drift.worst.value)
    after = [figure(run, "drift", where, "margin_after_mv") for where, *_ in steps]
    fill["drift_after"] = f"{fmt(min(after))} to {fmt(max(after))}"
    return fill


def amplifier_table(draw_py):
    """The amplifier's devices with their sizes and reasons, from the table that types out
    its schematic, in the clone that made the run."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("draw_sense_amp", draw_py)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
        devices = module.DEVICES
    except (OSError, SyntaxError, AttributeError) as error:
        fail(draw_py, f"no device table: {error}")
    rows = []
    for name, kind, w, l, d, g, s_, _, why in devices:
        rows.append([name, "PMOS" if kind == "p" else "NMOS", w.rstrip("u"), l.rstrip("u"),
                     f"{d}, {g}, {s_}", why])
    return table(["Device", "Type", "W (um)", "L (um)", "Drain, gate, source", "Reason"], rows)


def layout(column):
    items = {n: column.items(n) for n in ("drc", "lvs", "pex")}
    for check in items:
        if "column" not in items[check]:
            fail(column.folder / "report.json", f"no {check} item for the column")
    box = gds_box(column.folder / "cells" / "column" / "flat.gds")
    width, height = box[2] - box[0], box[3] - box[1]
    area = column.report["checks"]["lvs"].get("figures", {}).get("column.area_um2", {}).get("value")
    if area is None or not math.isclose(area, width * height, rel_tol=5e-3):
        fail(column.folder / "report.json",
             f"column area {area} against the GDS box {width:.2f} x {height:.2f} um")
    points = read_values(column.folder / "spec" / "values.csv")
    bits = [p for p in points if p.row == "column_bits"]
    resolve = [p for p in points if p.row == "column_resolve"]
    if not bits or not resolve:
        fail(column.folder / "spec" / "values.csv", "no column_bits or column_resolve row")
    if not (HERE / "column.png").is_file():
        fail(HERE / "column.png", "no such file (doc/plot_column.py draws it)")
    script = "layout/column.tcl"
    drawn = column.source_file(script) == read_text(PROJECT / script)
    last = {}
    for name in (script, "doc/column.png"):
        last[name] = column.git("log", "-1", "--format=%H", "--", name, cwd=PROJECT)
    clean = column.git("status", "--porcelain", "--", script, "doc/column.png", cwd=PROJECT) == ""
    after = bool(last[script] and last["doc/column.png"]) and subprocess.run(
        ["git", "-C", str(PROJECT), "merge-base", "--is-ancestor", last[script],
         last["doc/column.png"]], capture_output=True).returncode == 0
    if drawn and clean and after:
        picture = (f"The picture was committed with or after the last change of {script} "
                   f"(commit {last[script][:7]}), from which the column of run S2 was drawn, so "
                   "it shows the layout of run S2.")
    else:
        picture = ("Note that the picture may not show the layout of run S2, because "
                   f"{script} has changed since the picture was drawn, or differs from the "
                   "run's copy.")
    return {
        "column_width": f"{width:.2f}",
        "column_height": f"{height:.2f}",
        "column_area": fmt(area),
        "column_verdict": "SIGNOFF " + column.report["verdict"],
        "column_drc": items["drc"]["column"]["text"],
        "column_drc_status": items["drc"]["column"]["status"],
        "column_drc_notes": words_list([n[0].lower() + n[1:] for n in column.notes("drc")])
        if column.notes("drc") else "none",
        "column_lvs": items["lvs"]["column"]["text"],
        "column_lvs_status": items["lvs"]["column"]["status"],
        "column_pex": items["pex"]["column"]["text"].split(" in ")[0],
        "column_bits": f"{fmt(max(p.value for p in bits))} bits wrong at "
                       f"{words_list([p.where for p in bits])}",
        "column_resolve": f"{fmt(resolve[0].value)} ns at "
                          f"{column.conditions('column_read', resolve[0].where).text()}",
        "column_png": "column.png",
        "column_picture": picture,
    }


def p_error_table(rows):
    """P(error) and margin by code (rows) and corner (columns)."""
    corners = list(dict.fromkeys(r["corner"] for r in rows))
    codes = sorted({int(r["code"]) for r in rows})
    cells = {}
    for r in rows:
        key = (int(r["code"]), r["corner"])
        if key in cells:
            fail("model_p_error.csv", f"code {key[0]} at {key[1]} given twice")
        cells[key] = f"{r['p_error']:.2g} ({fmt(r['margin_mv'])} mV)"
    return table(["Code"] + corners,
                 [[str(k)] + [cells.get((k, c), "not in the record") for c in corners]
                  for k in codes])


def model_section(records, model_note):
    if not records:
        return {"model": model_note + " Its figures, its histogram of the margin and its access "
                                      "curves are added when the records exist and `make "
                                      "datasheet` runs without NO_MODEL."}
    parts = ["The model's figures at each corner are given below, as its record (run M1) holds "
             "them.", "",
             table(["Corner", "Figure", "Value", "Unit"],
                   [[r["corner"], r["figure"], fmt(r["value"]), r["unit"] or "-"]
                    for r in records["model"][1]]), "",
             "The per-bit read-error probability at each code and corner follows, with the "
             "margin that the model gives the code in brackets (run M3).", "",
             p_error_table(records["p_error"][1]), ""]
    tran = [r for r in records["access"][1] if r["access_tran_ns"] is not None]
    if tran:
        parts += ["The model's access time is compared below with the transistor runs that its "
                  "record names (run M4).", "",
                  table(["Corner", "Temperature (C)", "VDD (V)", "Model (ns)", "Transistors (ns)",
                         "Model error"],
                        [[r["corner"], plain(r["temp"]), plain(r["vdd"]), fmt(r["access_model_ns"]),
                          fmt(r["access_tran_ns"]),
                          f"{100 * (r['access_model_ns'] / r['access_tran_ns'] - 1):+.1f} %"]
                         for r in tran])]
    else:
        parts += ["The model's access record (run M4) holds no transistor point."]
    return {"model": "\n".join(parts)}


def misses(run, rows, benches):
    def cite(text):
        """A document's file name in the pending text becomes its title."""
        def title(match):
            heading = re.search(r"^# (.+)$", read_text(run.root / match.group(0)), re.M)
            if not heading:
                fail(run.root / match.group(0), "no '# ' title")
            return heading.group(1)
        return re.sub(r"doc/[\w.]+\.md", title, text)

    def pending(row):
        if row.pending:
            return cite(row.pending)
        return "stretch row, gates nothing" if row.spec.get("stretch") else \
            "not on the pending list"

    missed = []
    for r in rows:
        if r.status == "missed":
            unit = r.spec.get("unit", "")
            best = (f"{with_unit(fmt(r.best.value), unit)} at "
                    f"{conditions_text(run, benches, r.bench, r.best.where)}")
            missed.append([r.name, limit_text(r.spec), with_unit(fmt(r.worst.value), unit), best,
                           pending(r)])
    return {
        "misses": table(["Row", "Limit", "Worst", "Best figure", "Cause, from the pending list"],
                        missed),
        "unmeasured": table(["Row", "Limit", "Why", "Pending"],
                            [[r.name, limit_text(r.spec), r.reason, pending(r)]
                             for r in rows if r.status == "not measured"]),
    }


def build(args):
    """Every input read and checked, every plot drawn, then the datasheet written."""
    try:
        import matplotlib  # noqa: F401
        import numpy  # noqa: F401
    except ImportError as error:
        fail(sys.executable, f"cannot import {error.name}: the plots need numpy and matplotlib")
    victrip = Run(Path(args.run) / "victrip", "S1").load(args.root)
    column = Run(Path(args.run) / "column", "S2").load(args.root)
    if column.root != victrip.root:
        fail(column.folder, "is not from the same clone as the victrip run")
    out = Path(args.out).resolve()
    if not out.parent.is_dir():
        fail(out.parent, "no such folder for the datasheet and its plots")
    # plots go to a scratch folder first, so that a failure leaves the old edition whole
    scratch = tempfile.TemporaryDirectory(prefix="datasheet_")
    folder = Path(scratch.name)
    template_path = Path(args.template).resolve()
    template = read_text(template_path)

    corners, benches, specs = read_config(victrip)
    rows = judge(specs, read_values(victrip.folder / "spec" / "values.csv"), victrip)
    check_extracted(victrip, rows)
    by_name = {r.name: r for r in rows}

    if args.no_model:
        records, record_runs = None, {}
        reason = (f"the model's records in {shown(args.records)} do not exist yet"
                  if not (Path(args.records) / RECORDS["model"][0]).is_file()
                  else "make_datasheet.py was called with --no-model")
        model_note = (f"The model's parts are left out of this edition because {reason} "
                      "(make datasheet NO_MODEL=1).")
        model_margin = None
    else:
        records = read_records(args.records)
        record_runs = {f"M{i + 1}": (Path(args.records) / RECORDS[k][0], records[k][0])
                       for i, k in enumerate(RECORDS)}
        model_note = (f"The model's figures come from its records in {shown(args.records)} "
                      "(runs M1 to M4).")
        model_margin = {}
        for r in records["margin"][1]:
            model_margin.setdefault(r["corner"], []).append(
                (r["bin_low_mv"], r["bin_high_mv"], r["count"]))
        for corner, bins in model_margin.items():
            bins.sort()
            if any(a[1] != b[0] for a, b in zip(bins, bins[1:])):
                fail(Path(args.records) / RECORDS["margin"][0], f"bins of {corner} not contiguous")

    fill = {"header": header((victrip, column), template_path, model_note),
            "runs": runs_table((victrip, column), record_runs)}
    fill["pins"], count = pins_table(victrip.source_file("spice/victrip.sp"))
    fill["pin_count"] = str(count)
    fill.update(operating(victrip, corners))
    fill.update(characteristics(victrip, rows, benches))
    fill.update(power(victrip, by_name, folder))
    fill.update(access_section(victrip, by_name, folder, records["access"][1] if records else None))
    fill.update(calibration(victrip, by_name, corners, folder, model_margin))
    fill.update(layout(column))
    victrip.source_file("xschem/sense_amp.sch")
    fill["amp_table"] = amplifier_table(victrip.root / "xschem" / "draw_sense_amp.py")
    fill.update(model_section(records, model_note))
    fill.update(misses(victrip, rows, benches))

    used = set(re.findall(r"\{\{(\w+)\}\}", template))
    if used - set(fill):
        fail(template_path, f"placeholders with no content: {', '.join(sorted(used - set(fill)))}")
    if set(fill) - used:
        fail(template_path, f"content with no placeholder: {', '.join(sorted(set(fill) - used))}")
    text = re.sub(r"\{\{(\w+)\}\}", lambda m: fill[m.group(1)], template)
    for png in sorted(folder.glob("*.png")):
        shutil.move(str(png), out.parent / png.name)
    out.write_text(text)
    scratch.cleanup()
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="victrip datasheet from the last sign-off run")
    parser.add_argument("--run", default=str(PROJECT / "build" / "signoff"),
                        help="folder holding the victrip/ and column/ sign-off runs")
    parser.add_argument("--root", help="the clone that made the run (default: its git top level)")
    parser.add_argument("--records", default=str(HERE / "records"), help="model records folder")
    parser.add_argument("--no-model", action="store_true",
                        help="leave the model's parts out, and say so in the datasheet")
    parser.add_argument("--template", default=str(HERE / "datasheet.md.in"))
    parser.add_argument("--out", default=str(HERE / "datasheet.md"))
    args = parser.parse_args(argv)
    try:
        out = build(args)
    except DatasheetError as error:
        print(f"make_datasheet: {error}", file=sys.stderr)
        return 1
    print(f"make_datasheet: wrote {out} and its plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
