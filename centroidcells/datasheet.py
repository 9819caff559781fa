"""Datasheets of the channel and the primitives, generated from a signoff run."""
import csv
import json
import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

from . import pdleak, sim
from .kits import load_kit
from .leakage import spreads, worst
from .noise import NoiseError, channel_netlist, detrend_weight, integrate
from .tools import run_tool

COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"^(met|missed)( \(stretch\))?$")
LIMIT = re.compile(r"^at (most|least) (\S+)$")
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
MC_COLUMNS = ["row", "figure", "value", "unit", "samples", "command", "commit"]
MC_ROWS = ("memory_yield", "compliance_yield", "gain_mismatch")
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
NETLISTS = {"layout": "extracted", "schematic": "schematic"}
# table.md prints five significant digits
PRINTED = 5e-5

# pages of the primitives: the page, its title and the name prefixes of its cells
FAMILIES = (
    ("switch", "Switches", ("sample_switch", "switch_n_", "switch_p_")),
    ("transmission_gate", "Transmission gates", ("transmission_gate", "switch_t_")),
    ("mirror", "Current mirrors", ("mirror_",)),
    ("matched_pair", "Matched pairs", ("matched_pair",)),
    ("grgc", "Generalized regulated cascode", ("grgc",)),
    ("copier", "Switched-current copier", ("copier",)),
)
CHANNEL = "channel"
KIT_NAMES = ("sky130", "sg13g2")

DESCRIPTIONS = {
    "switch": (
        "An NMOS or PMOS switch with a half-size dummy on each side of each device, driven by ``on`` and its "
        "complement ``off``. The copier's sample switch is ``sample_switch`` (doc/sample_switch.rst), and the other "
        "cells of this page are the size grid of ``grid/{kit}.toml``."),
    "transmission_gate": (
        "An NMOS and a PMOS switch in parallel, each with its half-size dummies. ``transmission_gate`` is the "
        "channel's reset switch, and the low-threshold cell of the grid is the channel's read gate on SKY130."),
    "mirror": (
        "Simple and cascode current mirrors in NMOS and PMOS, interdigitated (``ic``) or common-centroid (``cc``), "
        "with ratios of 1:8 to 8:1 (doc/mirrors.rst). The default cells carry 10 uA at 1:1, and the others are the "
        "size grid."),
    "matched_pair": (
        "A common-centroid pair of MOS devices with dummies and a guard ring (doc/matched_pair.rst). The default "
        "cell is the input pair of the grgc's gain stage, and the pmos pair with its well on the rail is the "
        "channel's Mrep and Mg."),
    "grgc": (
        "The generalized regulated cascode that holds the copier's output: T1 on ``g1``, the cascode T2, the "
        "two-stage gain stage and the V_M generator (doc/grgc.rst)."),
    "copier": (
        "The switched-current copier: the grgc, the sample switch and the 2 pF storage capacitor on ``g1`` "
        "(doc/copier.rst). It stores the current into ``x`` while ``cp`` is high and sinks it in hold."),
}

CHANNEL_TEXT = (
    "The channel is the photodiode readout of the library, a current-mode transintegrator with current-mode "
    "double sampling. The photodiode integrates onto ``pd``, the PMOS transconductor Mg turns ``pd`` into a current, "
    "and the copier stores that current right after the reset, so in hold the current leaving ``out`` is the "
    "present current of Mg less the stored one. The reset level, the offset of Mg and the copier's own mismatch "
    "cancel. Discard the first frame after power-up, because the gain stage may not have settled by the end of its "
    "copy. The design, the phases and the benches are described in doc/channel.rst.")

SUPPLY_NOTE = ("The supply current is given with the output at full scale. Beyond full scale it grows with the output "
               "current, which the channel does not limit.")

PORTS = {
    "vdd": ("supply", "positive supply"),
    "vss": ("supply", "ground"),
    "pd": ("inout", "integration node, where the photodiode connects"),
    "out": ("output", "difference current, positive out of the cell"),
    "iset": ("input", "programming current sunk by the testbench, 1 to 10 uA, which sets the stored current and "
                      "the reset level"),
    "ibias": ("input", "bias current sunk by the testbench, 1 uA"),
    "rst": ("input", "reset gate, closed when high"),
    "rstb": ("input", "complement of rst"),
    "cp": ("input", "copy phase, high while the copier stores"),
    "cpb": ("input", "complement of cp, for the dummies"),
    "rd": ("input", "read gate, closed when high"),
    "rdb": ("input", "complement of rd"),
}
SUPPLY = {"sky130": "1.62 to 1.98 V", "sg13g2": "1.08 to 1.32 V"}

# agreement of the plotted figures with their second simulation or hand calculation
STATIC_AGREEMENT = 0.20
# trnoise does not repeat, and the held g1 of one run came 3 to 26 % off its spectrum (signoff/pending)
G1_AGREEMENT = 0.30
DROP_AGREEMENT = 0.10
# the gain bench reads a secant over 50 mV, gm is the tangent at the reset level
GAIN_AGREEMENT = 0.20
PLOT_POINTS = 400


class DatasheetError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    about: str
    cell: str
    maximum: float | None
    minimum: float | None
    stretch: bool
    samples: int | None
    statistic: str | None

    @property
    def text(self):
        return self.about or self.name

    def limit_text(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        return ", ".join(parts)

    def margin(self, value):
        """Signed distance from the nearer limit, positive on the met side."""
        sides = []
        if self.maximum is not None:
            sides.append((self.maximum - value, self.maximum))
        if self.minimum is not None:
            sides.append((value - self.minimum, self.minimum))
        return min(sides)


@dataclass(frozen=True)
class Line:
    row: str
    limits: tuple
    worst: float
    unit: str
    where: str
    least: float
    greatest: float
    status: str


@dataclass(frozen=True)
class Value:
    where: str
    value: float
    unit: str
    netlist: str


@dataclass(frozen=True)
class Figure:
    row: Row
    worst: float
    where: str
    margin: float
    percent: float
    met: bool
    count: int
    netlist: str

    @property
    def status(self):
        return ("met" if self.met else "missed") + (" (stretch)" if self.row.stretch else "")


@dataclass
class Configuration:
    name: str
    rows: list
    cells: dict
    faults: dict
    label: str


@dataclass
class Run:
    folder: Path
    verdict: str
    date: str | None
    figures: dict


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def load_toml(path, root=".", revision=None):
    """A TOML file from the tree, or as a commit holds it when a revision is given."""
    if revision is None:
        path = Path(path)
        if not path.is_file():
            raise DatasheetError(f"no configuration at {path}")
        text = path.read_text()
    else:
        done = subprocess.run(["git", "show", f"{revision}:{path}"], cwd=root, capture_output=True, text=True)
        if done.returncode != 0:
            raise DatasheetError(f"no configuration {path} at {revision}: {done.stderr.strip()}")
        text = done.stdout
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_configuration(path, root="."):
    """Rows, cells and faults of a signoff configuration and the files it includes (paths from the root).

    REVISION:PATH reads the configuration and its includes as that commit holds them.
    """
    revision, label = None, str(path)
    if not Path(path).is_file() and re.match(r"^[\w.~^/-]+:[^:]+$", str(path)):
        revision, path = str(path).split(":", 1)
        revision = git_revision(root, revision)
        label = f"{path} at commit {revision}"
    data = load_toml(path, root, revision)
    includes = data.get("include", [])
    parts = [load_toml(name if revision else Path(root) / name, root, revision)
             for name in ([includes] if isinstance(includes, str) else includes)]
    specs, cells, faults = [], {}, {}
    for part in parts + [data]:
        specs += part.get("spec", [])
        for cell in part.get("cell", []):
            cells[cell["name"]] = cell.get("ports", "").split()
        for fault in part.get("fault", []):
            fails = fault.get("fails", "")
            if fails.startswith("spec:"):
                faults[fault["name"]] = fails[len("spec:"):]
    for name in data.get("library", {}).get("cells", []):
        cells.setdefault(name, [])
    rows = []
    for spec in specs:
        name = spec.get("name")
        if not name or "figure" not in spec or not ("max" in spec or "min" in spec):
            raise DatasheetError(f"{path}: a [[spec]] without its name, figure or limit: {spec}")
        cell = spec.get("cell") or spec["figure"].split(".")[0]
        if cell not in cells:
            raise DatasheetError(f"{path}: row {name} belongs to no cell of the configuration ({cell})")
        rows.append(Row(name, spec["figure"], spec.get("unit", ""), spec.get("about", ""), cell,
                        spec.get("max"), spec.get("min"), bool(spec.get("stretch", False)), spec.get("samples"),
                        spec.get("statistic")))
    if len({row.name for row in rows}) != len(rows):
        raise DatasheetError(f"{path}: a row name appears twice")
    return Configuration(data.get("name", Path(path).stem), rows, cells, faults, label)


def table_cells(line, where):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        raise DatasheetError(f"{where}: not a table line: {line!r}")
    return [part.strip() for part in line[1:-1].split("|")]


def read_table(path):
    """The lines of spec/table.md by row text; a line that does not parse fails."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no table at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or table_cells(lines[0], f"{path}:1") != COLUMNS \
            or set(table_cells(lines[1], f"{path}:2")) != {"---"}:
        raise DatasheetError(f"{path}: the header is not {' | '.join(COLUMNS)}")
    found = {}
    for index, text in enumerate(lines[2:], 3):
        where = f"{path}:{index}"
        parts = table_cells(text, where)
        if len(parts) != len(COLUMNS):
            raise DatasheetError(f"{where}: {len(parts)} columns, the table has {len(COLUMNS)}")
        row, limit, worst, unit, place, least, greatest, status = parts
        limits = []
        for side in limit.split(", "):
            match = LIMIT.match(side)
            if not match:
                raise DatasheetError(f"{where}: unreadable limit {limit!r}")
            limits.append((match.group(1), number(match.group(2), where)))
        if not STATUS.match(status):
            raise DatasheetError(f"{where}: unreadable status {status!r}")
        if row in found:
            raise DatasheetError(f"{where}: row {row!r} appears twice")
        found[row] = Line(row, tuple(limits), number(worst, where), unit, place, number(least, where),
                          number(greatest, where), status)
    return found


def read_values(path):
    """Every printed value of spec/values.csv by row name."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values at {path}")
    with path.open(newline="") as handle:
        records = list(csv.reader(handle))
    if not records or records[0] != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUE_COLUMNS)}")
    found = {}
    for index, record in enumerate(records[1:], 2):
        if len(record) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path}:{index}: {len(record)} fields, the file has {len(VALUE_COLUMNS)}")
        row, where, value, unit, netlist = record
        found.setdefault(row, []).append(Value(where, number(value, f"{path}:{index}"), unit, netlist))
    return found


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no report at {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    verdict = data.get("verdict") if isinstance(data, dict) else None
    if verdict not in VERDICTS:
        raise DatasheetError(f"{path}: unreadable verdict {verdict!r}")
    figures = data.get("figures")
    if not isinstance(figures, dict):
        raise DatasheetError(f"{path}: no figures")
    date = next((str(data[key]) for key in ("date", "started", "finished") if data.get(key)), None)
    return Run(path.parent, verdict, date, figures)


def judge(row, values, line):
    """The worst of a row's values against its limit, checked against the table's line for the row."""
    if not values:
        raise DatasheetError(f"the run printed no value of row {row.name}")
    if line is None:
        raise DatasheetError(f"table.md has no line for row {row.name} ({row.text})")
    for value in values:
        if row.unit and value.unit != row.unit:
            raise DatasheetError(f"row {row.name}: a value in {value.unit!r}, the row is in {row.unit!r}")
    margins = [row.margin(value.value) for value in values]
    least = min(margin for margin, _ in margins)
    picked = next(index for index, (margin, _) in enumerate(margins) if margin == least)
    worst = values[picked].value
    tied = [value.where for value, (margin, _) in zip(values, margins) if margin == least]
    if abs(worst - line.worst) > PRINTED * abs(line.worst) + 1e-30:
        raise DatasheetError(f"row {row.name}: the values give {worst:.6g} at {values[picked].where}, "
                             f"table.md gives {line.worst:g}")
    if line.where not in tied:
        raise DatasheetError(f"row {row.name}: table.md puts the worst at {line.where}, the values at "
                             f"{', '.join(tied)}")
    margin, limit = margins[picked]
    figure = Figure(row, worst, line.where, margin, margin / abs(limit) * 100 if limit else math.nan,
                    margin >= 0, len(values), values[picked].netlist)
    if figure.status != line.status:
        raise DatasheetError(f"row {row.name}: the values give {figure.status}, table.md says {line.status}")
    return figure


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no pending list at {path}")
    found = []
    for index, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{index}: a pending row needs a key and a reason")
        found.append((parts[0], parts[1].strip()))
    return found


def concerns(key, kit, cells, rows, faults, channel=False):
    """Whether a pending row names one of the cells or rows of a page, on this kit or on every kit.

    A signoff key is NAME:CHECK:ITEM, whose item is a row under spec, a fault under faults and a cell otherwise; a
    project key names its cell or row in its second field.
    """
    fields = key.split(":")
    if any(field in KIT_NAMES and field != kit for field in fields):
        return False
    if fields[0] in KIT_NAMES or fields[0] == "*":
        check = fields[1] if len(fields) > 1 else ""
        item = fields[2] if len(fields) > 2 else ""
        if check == "spec":
            return item.split("/")[0] in rows
        if check == "faults":
            return faults.get(item) in rows
        return item in cells
    if fields[0] == "crossings":
        return channel
    subject = fields[1] if len(fields) > 1 else ""
    return subject in cells or subject.removesuffix("_cell") in cells or subject in rows


def read_mc(path, rows):
    """Rows of the 500-sample Monte Carlo file, or None when the file is missing."""
    path = Path(path)
    if not path.is_file():
        return None
    # the file opens with a comment line that names its generator
    records = list(csv.reader(line for line in path.read_text().splitlines() if not line.startswith("#")))
    if not records or records[0] != MC_COLUMNS:
        raise DatasheetError(f"{path}: the header is not {','.join(MC_COLUMNS)}")
    found = {}
    for index, record in enumerate(records[1:], 2):
        where = f"{path}:{index}"
        if len(record) != len(MC_COLUMNS):
            raise DatasheetError(f"{where}: {len(record)} fields, the file has {len(MC_COLUMNS)}")
        entry = dict(zip(MC_COLUMNS, record))
        if entry["row"] not in rows or entry["row"] not in MC_ROWS:
            raise DatasheetError(f"{where}: {entry['row']} is not one of {', '.join(MC_ROWS)} in the configuration")
        if entry["row"] in found:
            raise DatasheetError(f"{where}: {entry['row']} appears twice")
        entry["value"] = number(entry["value"], where)
        if not entry["samples"].isdigit():
            raise DatasheetError(f"{where}: unreadable sample count {entry['samples']!r}")
        found[entry["row"]] = entry
    return found


def git_revision(root, revision):
    done = subprocess.run(["git", "rev-parse", "--short", revision], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise DatasheetError(f"no commit {revision}: {done.stderr.strip()}")
    return done.stdout.strip()


def git_state(root, out=None):
    """The commit, and whether the tracked files differ from it outside the pages' own folder."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True)
        if done.returncode != 0:
            raise DatasheetError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
        return done.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    paths = ["--", "."]
    if out is not None and Path(out).resolve().is_relative_to(Path(root).resolve()):
        paths.append(f":!{Path(out).resolve().relative_to(Path(root).resolve())}")
    changed = bool(git("status", "--porcelain", "--untracked-files=no", *paths))
    return commit, changed


def agreement(what, value, reference, tolerance):
    """Relative difference of a figure from its reference, which must lie within the tolerance."""
    if not (math.isfinite(value) and math.isfinite(reference)) or reference == 0:
        raise DatasheetError(f"{what}: cannot compare {value!r} with {reference!r}")
    difference = value / reference - 1
    if abs(difference) > tolerance:
        raise DatasheetError(f"{what}: {value:.4g} against {reference:.4g} ({difference * 100:+.1f} %), "
                             f"outside {tolerance * 100:g} %")
    return difference


# plain SVG plots

def nice_ticks(low, high, count=5):
    span = high - low
    if span <= 0:
        return [low]
    raw = span / count
    magnitude = 10 ** math.floor(math.log10(raw))
    step = next(factor * magnitude for factor in (1, 2, 2.5, 5, 10) if factor * magnitude >= raw)
    first = math.ceil(low / step - 1e-9) * step
    return [first + index * step for index in range(int((high - first) / step + 1e-9) + 1)]


def tick_label(value):
    return f"{value:.4g}" if value != 0 else "0"


def thin(xs, ys, points=PLOT_POINTS):
    xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
    if xs.size != ys.size or xs.size < 2 or not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys))):
        raise DatasheetError("a plotted curve needs two or more finite points")
    if xs.size <= points:
        return xs, ys
    keep = np.unique(np.linspace(0, xs.size - 1, points).round().astype(int))
    return xs[keep], ys[keep]


COLOURS = ("#1f5fa8", "#c0392b", "#2e8b57", "#8e44ad")


def svg_plot(title, panels, width=680, panel_height=200):
    """One SVG of stacked panels; each panel is a dict of xlabel, ylabel, series [(label, x, y)], optional
    log (x, y) and marks [(x, label)]."""
    left, right, top, gap = 78, 20, 34, 58
    height = top + len(panels) * (panel_height + gap)
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
           f'viewBox="0 0 {width} {height}" font-family="sans-serif" font-size="11">',
           f'<rect width="{width}" height="{height}" fill="white"/>',
           f'<text x="{width / 2}" y="18" text-anchor="middle" font-size="13">{title}</text>']
    for place, panel in enumerate(panels):
        y0 = top + place * (panel_height + gap)
        inner = width - left - right
        logx, logy = panel.get("log", (False, False))
        series = [(label, *thin(x, y)) for label, x, y in panel["series"]]
        xs = np.concatenate([x for _, x, _ in series])
        ys = np.concatenate([y for _, _, y in series])
        if (logx and np.any(xs <= 0)) or (logy and np.any(ys <= 0)):
            raise DatasheetError(f"{title}: a logarithmic axis with a value at or below zero")
        fx = np.log10 if logx else (lambda v: np.asarray(v, dtype=float))
        fy = np.log10 if logy else (lambda v: np.asarray(v, dtype=float))
        xlow, xhigh = float(fx(xs).min()), float(fx(xs).max())
        ylow, yhigh = float(fy(ys).min()), float(fy(ys).max())
        if logy:
            ylow, yhigh = math.floor(ylow), math.ceil(yhigh)
        else:
            pad = (yhigh - ylow) * 0.08 or abs(yhigh) * 0.1 or 1.0
            ylow, yhigh = ylow - pad, yhigh + pad

        def px(v):
            return left + (fx(v) - xlow) / (xhigh - xlow) * inner

        def py(v):
            return y0 + panel_height - (fy(v) - ylow) / (yhigh - ylow) * panel_height

        out.append(f'<rect x="{left}" y="{y0}" width="{inner}" height="{panel_height}" fill="none" stroke="black"/>')
        xticks = [10.0 ** k for k in range(math.ceil(xlow), math.floor(xhigh) + 1)] if logx \
            else nice_ticks(xlow, xhigh)
        yticks = [10.0 ** k for k in range(int(ylow), int(yhigh) + 1)] if logy else nice_ticks(ylow, yhigh)
        for tick in xticks:
            x = float(px(tick))
            out.append(f'<line x1="{x:.1f}" y1="{y0}" x2="{x:.1f}" y2="{y0 + panel_height}" stroke="#dddddd"/>')
            out.append(f'<text x="{x:.1f}" y="{y0 + panel_height + 14}" text-anchor="middle">'
                       f'{f"1e{round(math.log10(tick))}" if logx else tick_label(tick)}</text>')
        for tick in yticks:
            y = float(py(tick))
            out.append(f'<line x1="{left}" y1="{y:.1f}" x2="{left + inner}" y2="{y:.1f}" stroke="#dddddd"/>')
            out.append(f'<text x="{left - 5}" y="{y + 4:.1f}" text-anchor="end">'
                       f'{f"1e{round(math.log10(tick))}" if logy else tick_label(tick)}</text>')
        # labels of neighbouring marks alternate between two lines so that they do not overlap
        for index, (x, label) in enumerate(panel.get("marks", [])):
            xm = float(px(x))
            out.append(f'<line x1="{xm:.1f}" y1="{y0}" x2="{xm:.1f}" y2="{y0 + panel_height}" stroke="#888888" '
                       f'stroke-dasharray="4 3"/>')
            anchor, shift = ("end", -3) if xm > left + inner - 40 else ("start", 3)
            out.append(f'<text x="{xm + shift:.1f}" y="{y0 + 12 + 12 * (index % 2)}" text-anchor="{anchor}" '
                       f'fill="#555555">{label}</text>')
        for index, (label, x, y) in enumerate(series):
            colour = COLOURS[index % len(COLOURS)]
            points = " ".join(f"{a:.1f},{b:.1f}" for a, b in zip(px(x), py(y)))
            out.append(f'<polyline points="{points}" fill="none" stroke="{colour}" stroke-width="1.4"/>')
            if len(series) > 1:
                out.append(f'<text x="{left + inner - 6}" y="{y0 + 16 + 14 * index}" text-anchor="end" '
                           f'fill="{colour}">{label}</text>')
        out.append(f'<text x="{left + inner / 2}" y="{y0 + panel_height + 30}" text-anchor="middle">'
                   f'{panel["xlabel"]}</text>')
        out.append(f'<text x="16" y="{y0 + panel_height / 2}" text-anchor="middle" '
                   f'transform="rotate(-90 16 {y0 + panel_height / 2})">{panel["ylabel"]}</text>')
    out.append("</svg>")
    return "\n".join(out) + "\n"


# figures simulated for the channel page

def raw_traces(path, names):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no raw file at {path}")
    try:
        raw = RawRead(str(path), traces_to_read=list(names), verbose=False)
        axis = np.real(np.asarray(raw.get_axis(), dtype=complex))
        traces = {name: np.real(np.asarray(raw.get_trace(name).get_wave(), dtype=complex)) for name in names}
    except Exception as error:
        raise DatasheetError(f"{path}: {error}") from None
    for name, values in traces.items():
        if values.size != axis.size or not np.all(np.isfinite(values)):
            raise DatasheetError(f"{path}: trace {name} is not {axis.size} finite values")
    return axis, traces


def printed(path, names):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no output at {path}")
    try:
        return sim.figures(path.read_text(), names)
    except sim.SimulationError as error:
        raise DatasheetError(f"{path}: {error}") from None


def noise_spectra(kit, run):
    """The tt spectra of the noise bench at 10 uA stored, referred to pd, and their two comparisons."""
    values = kit.data["benches"]["channel"]
    check = values["noise"]["check"]
    folder = run / "spec" / "noise" / "tt"
    # the output spectrum does not depend on the run's input source; the runs of the second input write it alone,
    # while the files with every device repeat a vector name on SG13G2, which spicelib refuses
    frequency, hold = raw_traces(folder / "spectra_10u" / "hold_x.raw", ["onoise_spectrum"])
    copy_frequency, copy = raw_traces(folder / "spectra_10u" / "copy_mg.raw", ["onoise_spectrum"])
    if not np.array_equal(frequency, copy_frequency):
        raise DatasheetError("the hold and copy spectra are on different frequencies")
    gm1 = abs(printed(folder / "spectra_10u" / "spectra.out", ["gm1_s"])["gm1_s"])
    gain = printed(folder / "gain_10u" / "gain.out", ["gain_us"])["gain_us"] * 1e-6
    if not gain > 0:
        raise DatasheetError(f"the noise bench's gain at 10 uA is {gain:g} S")
    # the hold run is a voltage at out across the read filter's resistor
    hold_current = hold["onoise_spectrum"] / values["filter"]["r"]
    g1 = copy["onoise_spectrum"]
    recorded = printed(run / "spec" / "noise_check" / "tt" / "command.log", ["static_rms_na", "g1_rms_uv", "g1_reads"])

    count = round(check["static_record"] / check["static_step"]) + 1
    static = math.sqrt(integrate(frequency, hold_current ** 2 * detrend_weight(frequency, count, check["static_step"])))
    spacing = values["phases"]["hold_start"] + check["hold"]
    reads = int(recorded["g1_reads"])
    held = math.sqrt(integrate(frequency, g1 ** 2 * detrend_weight(frequency, reads, spacing)))
    comparisons = {
        "static": (static * 1e9, recorded["static_rms_na"],
                   agreement("hold spectrum against the static record", static * 1e9, recorded["static_rms_na"],
                             STATIC_AGREEMENT)),
        "g1": (held * 1e6, recorded["g1_rms_uv"],
               agreement("copy spectrum against the held g1", held * 1e6, recorded["g1_rms_uv"], G1_AGREEMENT)),
    }
    return {"frequency": frequency, "hold": hold_current / gain, "copy": g1 * gm1 / gain, "gain_us": gain * 1e6,
            "gm1_us": gm1 * 1e6, "count": count, "reads": reads, "comparisons": comparisons,
            "kt_cs_uv": math.sqrt(1.380649e-23 * 300.15 / values["noise"]["storage"]) * 1e6}


DECK_LINES = {
    "instance": re.compile(r"^X(\w+) vdd 0 (\S+) (\S+) (\S+) ", re.MULTILINE),
    "photocurrent": re.compile(r"^iph\w+ (\S+) 0 pwl\(([^)]*)\)", re.MULTILINE),
    "photodiode": re.compile(r"^cpd\w+ (\S+) 0 (\S+)$", re.MULTILINE),
    "stored": re.compile(r"^iset\w+ \S+ 0 dc (\S+)$", re.MULTILINE),
    "middle": re.compile(r"^meas tran before find i\((\w+)\) at=(\S+)$", re.MULTILINE),
    "read": re.compile(r"^meas tran after find i\(\w+\) at=(\S+)$", re.MULTILINE),
    "tran": re.compile(r"^tran .*$", re.MULTILINE),
}


def parse_gain_deck(text):
    """Nets, times and sources of one gain bench deck; a deck without one of them fails."""
    found = {}
    for key, pattern in DECK_LINES.items():
        matches = pattern.findall(text)
        if len(matches) != 1:
            raise DatasheetError(f"the gain deck holds {len(matches)} {key} lines, one expected")
        found[key] = matches[0]
    points = [number(word, "the photocurrent") for word in found["photocurrent"][1].split()]
    if len(points) < 4 or len(points) % 2:
        raise DatasheetError("the photocurrent's pwl is not pairs of time and current")
    times, currents = np.array(points[0::2]), np.array(points[1::2])
    return {"dut": found["instance"][0], "pd": found["instance"][1], "source": found["middle"][0],
            "before": number(found["middle"][1], "before"), "read": number(found["read"], "read"),
            "charge": float(np.trapezoid(currents, times)), "light": (times[1], times[-2]),
            "photodiode": number(found["photodiode"][1], "the photodiode"),
            "stored": number(found["stored"], "the stored current"), "tran": found["tran"]}


def read_transient(kit, run, folder, leakage_points):
    """One read of the gain bench at tt (its first sample) with pd, g1 and the output current written out."""
    source = run / "spec" / "gain" / "tt_sample_1"
    for name in ("run.sp", "cells.spice"):
        if not (source / name).is_file():
            raise DatasheetError(f"no {name} in {source}")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    text = (source / "run.sp").read_text()
    deck = parse_gain_deck(text)
    try:
        g1_node = channel_netlist(folder / "cells.spice")[0]
    except NoiseError as error:
        raise DatasheetError(str(error)) from None
    nets = [f"v({deck['pd']})", f"v(x{deck['dut']}.{g1_node})", f"i({deck['source']})"]
    text = text.replace(deck["tran"], f"{deck['tran']}\nwrite read.raw {' '.join(nets)}", 1)
    (folder / "run.sp").write_text(text)
    init = run / "spice" / ".spiceinit"
    lines = init.read_text().splitlines() if init.is_file() else []
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1"] + lines) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK_ROOT=str(kit.pdk_root))
    environment.update(kit.data.get("spice_environment", {}))
    run_tool(["ngspice", "-b", "run.sp"], folder, "run.log", DatasheetError, sim.NGSPICE_ERRORS,
             sim.NGSPICE_TIMEOUT, environment)
    bench = printed(folder / "run.log", ["gain_us"])["gain_us"]
    signed_off = printed(source / "run.log", ["gain_us"])["gain_us"]
    time, traces = raw_traces(folder / "read.raw", nets)
    pd, g1, current = (traces[name] for name in nets)
    drop = float(np.interp(deck["before"], time, pd) - np.interp(deck["read"], time, pd))
    rise = float(np.interp(deck["read"], time, current) - np.interp(deck["before"], time, current))
    point = next((item for item in leakage_points if item.corner == "tt"
                  and math.isclose(item.current, deck["stored"], rel_tol=1e-6)), None)
    if point is None:
        raise DatasheetError(f"no pd leakage point at tt and {deck['stored']:g} A for the hand figures")
    expected_drop = deck["charge"] / (deck["photodiode"] + point.capacitance)
    gain = rise / drop
    comparisons = {
        "raw": (gain, signed_off * 1e-6,
                agreement("gain from the raw file against the deck's own", gain * 1e6, bench, 1e-3),
                agreement("gain of the rerun against the signoff run's", bench, signed_off, 1e-3)),
        "drop": (drop, expected_drop, agreement("drop of pd against Q / C", drop, expected_drop, DROP_AGREEMENT)),
        "gain": (gain, point.gm, agreement("gain against gm of Mg", gain, point.gm, GAIN_AGREEMENT)),
    }
    return {"time": time, "pd": pd, "g1": g1, "current": current, "deck": deck, "comparisons": comparisons,
            "capacitance": point.capacitance, "nets": nets}


def leakage(kit, folder):
    try:
        points = pdleak.characterise(Path(folder), jobs=1, kit_name=kit.name)
        checks = pdleak.cross_check(points, Path(folder), jobs=1, kit_name=kit.name) \
            if kit.name in pdleak.CROSS_CHECK_KITS else None
    except (sim.SimulationError, ValueError) as error:
        raise DatasheetError(f"pd leakage: {error}") from None
    if checks is not None:
        for point, move in checks:
            agreement(f"pd leakage cross-check at {point.corner}, {point.current * 1e6:g} uA", move, point.move,
                      pdleak.AGREEMENT)
    return points, checks


# pages

def rst_table(header, lines, title=None):
    out = [f".. list-table::{' ' + title if title else ''}", "   :header-rows: 1", ""]
    for row in [header] + lines:
        out.append(f"   * - {row[0]}")
        out += [f"     - {cell}" for cell in row[1:]]
    return out + [""]


def figure_lines(figures):
    header = ["row", "figure", "limit", "worst", "margin", "margin (%)", "set at", "netlist", "status"]
    lines = []
    for item in figures:
        unit = f" {item.row.unit}" if item.row.unit else ""
        lines.append([f"``{item.row.name}``", item.row.text, f"{item.row.limit_text()}{unit}",
                      f"{item.worst:.5g}{unit}", f"{item.margin:+.4g}{unit}", f"{item.percent:+.1f}",
                      item.where, NETLISTS.get(item.netlist, item.netlist), item.status])
    return rst_table(header, lines)


def pending_lines(rows, kit):
    if not rows:
        return ["No row of signoff/pending names these cells on this kit.", ""]
    out = [f"These rows of signoff/pending name the cells or their rows on {kit} or on every kit.", ""]
    return out + rst_table(["key", "reason"], [[f"``{key}``", reason] for key, reason in rows])


def heading(text, mark):
    return [text, mark * len(text), ""]


def provenance(run, commit, changed, tables_only):
    date = f"dated {run.date}" if run.date else "report.json records no date"
    state = " with uncommitted changes in the tree" if changed else ""
    lines = [f"This page is generated by ``centroidcells datasheet`` (centroidcells/datasheet.py) from the signoff run "
             f"in {run.folder} (``SIGNOFF {run.verdict}``, {date}) at commit {commit}{state}.",
             "Do not edit it: rerun ``make datasheet``."]
    if tables_only:
        lines.append("It was written with ``--tables-only``, so no simulation of the generator was run for it.")
    return lines + [""]


def picture(pictures, cell, page_folder, kit):
    path = Path(pictures) / kit / f"{cell}.svg"
    if not path.is_file():
        return None
    return os.path.relpath(path, page_folder)


def family_of(cell):
    if cell == CHANNEL:
        return CHANNEL
    for page, _, prefixes in FAMILIES:
        if cell.startswith(prefixes):
            return page
    raise DatasheetError(f"cell {cell} belongs to no datasheet page")


def channel_page(kit, config, run, figures, pending, mc, measured, commit, changed, out, pictures):
    page_folder = Path(out)
    rows = [item for item in figures if item.row.cell == CHANNEL]
    lines = heading(f"Channel datasheet ({kit})", "=") + provenance(run, commit, changed, measured is None)
    lines += [CHANNEL_TEXT, ""]

    lines += heading("Ports", "-")
    ports = config.cells.get(CHANNEL, [])
    unknown = [port for port in ports if port not in PORTS]
    if not ports or unknown:
        raise DatasheetError(f"the channel's ports {' '.join(ports) or '(none)'} need their descriptions "
                             f"({' '.join(unknown)})")
    body = []
    for port in ports:
        direction, text = PORTS[port]
        if port == "vdd":
            text = f"positive supply, {SUPPLY[kit]}"
        body.append([f"``{port}``", direction, text])
    lines += rst_table(["port", "direction", "function"], body)

    lines += heading("Specification", "-")
    lines += [f"The rows of {config.label} and of its locked limits that belong to the channel, each with the "
              "worst value of the run over its corners and samples. The margin is the distance from the limit, "
              "positive where the row is met, and the percentage is taken of the limit. Stretch rows are printed "
              "and gate nothing.", ""]
    lines += figure_lines(rows)
    lines += [SUPPLY_NOTE, ""]

    lines += heading("Pending rows", "-")
    lines += pending_lines(pending, kit)

    lines += heading("Monte Carlo over 500 samples", "-")
    limits = {row.name: row for row in config.rows}
    if mc is None:
        lines += [f"The 500-sample run (``make mc-full``) is not recorded for {kit}: "
                  f"doc/datasheet/mc_full_{kit}.csv is missing, so only the 40 samples of the rows above stand.", ""]
    else:
        body = []
        for name in MC_ROWS:
            if name not in mc:
                body.append([f"``{name}``", "not recorded", "", "", "", "", ""])
                continue
            entry, row = mc[name], limits[name]
            margin, limit = row.margin(entry["value"])
            unit = f" {entry['unit']}" if entry["unit"] else ""
            body.append([f"``{name}``", f"{entry['value']:.5g}{unit}", f"{row.limit_text()}{unit}",
                         f"{margin:+.4g}{unit}", "met" if margin >= 0 else "missed", entry["samples"],
                         f"``{entry['command']}`` at {entry['commit']}"])
        lines += [f"Read from doc/datasheet/mc_full_{kit}.csv, which ``make mc-full`` writes.", ""]
        lines += rst_table(["row", "value", "limit", "margin", "status", "samples", "command"], body)

    if measured is None:
        lines += heading("Simulated figures", "-")
        lines += ["The pd leakage, the noise spectrum and the transient of one read were not simulated for this "
                  "page (``--tables-only``).", ""]
    else:
        lines += leakage_section(kit, *measured["leakage"])
        lines += noise_section(kit, measured["noise"])
        lines += read_section(kit, measured["read"])

    lines += heading("Layout", "-")
    image = picture(pictures, CHANNEL, page_folder, kit)
    if image is None:
        lines += [f"No layout picture of the channel is committed under {pictures}/{kit}.", ""]
    else:
        area = run.figures.get(f"{CHANNEL}.area_um2")
        lines += [f".. image:: {image}", f"   :alt: layout of the channel on {kit}", "",
                  f"The drawn area is {area:.6g} um2 by the run's lvs figure." if area is not None else "", ""]

    lines += heading("Primitives", "-")
    lines += ["The primitives of the channel and the size grid have their own pages:", ""]
    for page, title, _ in FAMILIES:
        if any(family_of(cell) == page for cell in config.cells):
            lines.append(f"- `{title} <{kit}/{page}.rst>`_")
    lines.append("")
    return "\n".join(lines).rstrip() + "\n"


def leakage_section(kit, points, checks):
    lines = heading("Leakage into pd", "-")
    lines += [f"Characterised by the generator with ``centroidcells.pdleak`` (as ``python -m centroidcells.pdleak "
              f"--kit {kit}``) on the schematic at the eleven corners of the locked limits, with ``pd`` held at the "
              "reset level. The error is the change of the output current over a read of 100 us on the "
              "photodiode's 5 pF, gm of Mg times the net current into ``pd`` times 100 us over 5 pF.", ""]
    body = []
    for current in sorted({point.current for point in points}):
        point = worst(item for item in points if item.current == current)
        body.append([f"{current * 1e6:g}", f"{point.error * 1e9:+.2f}", point.corner, f"{point.net * 1e12:+.3f}",
                     f"{point.gm * 1e6:.1f}"])
    lines += rst_table(["stored (uA)", "largest error (nA)", "corner", "net into pd (pA)", "gm of Mg (uS)"], body)
    corner, spread = pdleak.largest(spreads(points))
    budget = pdleak.BUDGET[kit]
    lines += [f"The largest spread of the error over the stored currents is {spread * 1e9:.2f} nA at {corner}, "
              f"{'within' if spread <= budget else 'over'} the {budget * 1e9:g} nA line that the memory row's "
              "budget gives the leakage into ``pd``.", ""]
    if checks is None:
        lines += [f"The transient cross-check of pdleak is not run on {kit}, because its schematic devices carry no "
                  "diffusion (doc/channel.rst).", ""]
    else:
        lines += ["The terms were compared with a second simulation, a transient of the whole channel in hold "
                  f"with ``pd`` floating, which must agree within {pdleak.AGREEMENT * 100:g} %.", ""]
        lines += rst_table(["corner", "stored (uA)", "I_pd t / C_pd (uV)", "transient (uV)", "difference"],
                           [[point.corner, f"{point.current * 1e6:g}", f"{point.move * 1e6:+.2f}",
                             f"{move * 1e6:+.2f}", f"{(move - point.move) / abs(point.move) * 100 + 0.0:+.1f} %"]
                            for point, move in checks])
    return lines


def noise_section(kit, noise):
    static, g1 = noise["comparisons"]["static"], noise["comparisons"]["g1"]
    return heading("Noise spectrum", "-") + [
        f".. image:: {kit}/channel_noise.svg",
        f"   :alt: noise spectra of the channel on {kit}, referred to pd", "",
        "The spectra are those of the noise bench's ``.noise`` runs at tt with 10 uA stored, read from the run's "
        "spec/noise/tt/spectra_10u. The hold curve is the output current's noise in hold through the 1 MHz read "
        f"filter, and the copy curve is the noise on ``g1`` in copy taken to the output by gm1 ({noise['gm1_us']:.1f} "
        f"uS). Both are referred to ``pd`` by the gain of the bench's own deck at 10 uA ({noise['gain_us']:.1f} uS), "
        "as the bench's breakdown does. The row's figure is a bound on the spread of double-sampled reads and is not "
        "the integral of either curve.", "",
        "Each curve was compared with the transient records of the run's noise_check bench at tt. The hold spectrum "
        f"over a line fitted to {noise['count']} points of the 800 us static record gives {static[0]:.3g} nA rms of "
        f"output current against {static[1]:.3g} nA in the record ({static[2] * 100:+.1f} %, within "
        f"{STATIC_AGREEMENT * 100:g} %). The copy spectrum on ``g1`` over a line fitted to {noise['reads']} held "
        f"values gives {g1[0]:.3g} uV rms against {g1[1]:.3g} uV held ({g1[2] * 100:+.1f} %, within "
        f"{G1_AGREEMENT * 100:g} %, since the trnoise draws do not repeat). kT/Cs on the 2 pF of the copier is "
        f"{noise['kt_cs_uv']:.1f} uV at 27 C.", ""]


def read_section(kit, read):
    deck = read["deck"]
    raw, drop, gain = (read["comparisons"][key] for key in ("raw", "drop", "gain"))
    return heading("One read", "-") + [
        f".. image:: {kit}/channel_read.svg",
        f"   :alt: transient of one read of the channel on {kit}", "",
        "The transient is the gain bench's deck of the run at tt, sample 1 (seed 1, with mismatch), copied with a "
        f"``write`` of {', '.join(f'``{net}``' for net in read['nets'])} and run again by the generator in ngspice. "
        f"The channel is reset to 1 us and copies {deck['stored'] * 1e6:g} uA to 2 us, then holds, and a "
        f"photocurrent of {deck['charge'] / (deck['light'][1] - deck['light'][0]) * 1e9:.3g} nA discharges "
        f"``pd`` from {deck['light'][0] * 1e6:g} to {deck['light'][1] * 1e6:g} us. The read is at "
        f"{deck['read'] * 1e6:g} us.", "",
        f"The drop of ``pd`` from {deck['before'] * 1e6:g} us to the read is {drop[0] * 1e3:.2f} mV, against "
        f"{drop[1] * 1e3:.2f} mV by hand, the charge of the photocurrent over the 5 pF of the photodiode and the "
        f"{read['capacitance'] * 1e12:.3f} pF of the devices on ``pd`` ({drop[2] * 100:+.1f} %). The output "
        f"current rises by {gain[0] * drop[0] * 1e6:.3f} uA, a gain of {gain[0] * 1e6:.1f} uS, against gm of Mg "
        f"at the reset level, {gain[1] * 1e6:.1f} uS, from the pd leakage run at tt ({gain[2] * 100:+.1f} %, within "
        f"{GAIN_AGREEMENT * 100:g} % because the bench reads a secant over the drop). The gain read from the raw "
        f"file, the figure that the rerun printed and the {raw[1] * 1e6:.6g} uS of the signoff run's own log of "
        "the deck agree within 0.1 %.", ""]


def family_page(kit, page, title, config, run, figures, pending, commit, changed, out, pictures, tables_only):
    page_folder = Path(out) / kit
    cells = [cell for cell in config.cells if cell != CHANNEL and family_of(cell) == page]
    lines = heading(f"{title} ({kit})", "=") + provenance(run, commit, changed, tables_only)
    lines += [DESCRIPTIONS[page].format(kit=kit), ""]

    lines += heading("Cells", "-")
    body, missing = [], []
    for cell in cells:
        area, wiring = run.figures.get(f"{cell}.area_um2"), run.figures.get(f"{cell}.wiring_fF")
        if area is None or wiring is None:
            raise DatasheetError(f"report.json has no area or wiring figure of {cell}")
        body.append([f"``{cell}``", " ".join(config.cells[cell]) or "(not listed)", f"{area:.5g}", f"{wiring:.4g}"])
    lines += ["The area is the run's lvs figure of the drawn cell, and the wiring is the capacitance of its wires "
              "that pex extracted.", ""]
    lines += rst_table(["cell", "ports", "area (um2)", "wiring (fF)"], body)

    lines += heading("Specification", "-")
    rows = [item for item in figures if item.row.cell in cells]
    if rows:
        lines += ["The worst value of the run over its corners and samples, against the limit of the row. The margin "
                  "is positive where the row is met, and the percentage is taken of the limit.", ""]
        lines += figure_lines(rows)
    else:
        lines += ["No row of the configuration judges these cells. They are held by drc, lvs and pex of the run.", ""]

    lines += heading("Pending rows", "-")
    lines += pending_lines(pending, kit)

    lines += heading("Layout", "-")
    for cell in cells:
        image = picture(pictures, cell, page_folder, kit)
        if image is None:
            missing.append(cell)
        else:
            lines += [f".. figure:: {image}", f"   :alt: layout of {cell} on {kit}", "", f"   ``{cell}``", ""]
    if missing:
        lines += [f"No layout picture is committed for {', '.join(f'``{cell}``' for cell in missing)} "
                  f"(``python -m centroidcells.pictures --kit {kit} --root build --out doc/pictures --cell CELL`` "
                  "draws one).", ""]
    return "\n".join(lines).rstrip() + "\n"


def transient_svg(kit, read):
    deck = read["deck"]
    phases = load_kit(kit).data["benches"]["channel"]["phases"]
    time = read["time"] * 1e6
    marks = [(phases["reset_end"] * 1e6, "copy"), (phases["hold_start"] * 1e6, "hold"),
             (deck["light"][0] * 1e6, "light"), (deck["light"][1] * 1e6, "dark"), (deck["read"] * 1e6, "read")]
    panels = [
        {"xlabel": "time (us)", "ylabel": "pd (V)", "series": [("pd", time, read["pd"])], "marks": marks},
        {"xlabel": "time (us)", "ylabel": "g1 (V)", "series": [("g1", time, read["g1"])], "marks": marks},
        {"xlabel": "time (us)", "ylabel": "output current (uA)",
         "series": [("out", time, read["current"] * 1e6)], "marks": marks},
    ]
    return svg_plot(f"One read of the channel, {kit}, tt (generated by centroidcells datasheet)", panels)


def noise_svg(kit, noise):
    panel = {"xlabel": "frequency (Hz)", "ylabel": "noise referred to pd (V/rtHz)", "log": (True, True),
             "series": [("hold, out", noise["frequency"], noise["hold"]),
                        ("copy, g1", noise["frequency"], noise["copy"])]}
    return svg_plot(f"Noise of the channel, {kit}, tt, 10 uA stored (generated by centroidcells datasheet)",
                    [panel], panel_height=260)


def generate(kit_name, run, out="doc/datasheet", config=None, pending="signoff/pending", root=".",
             pictures="doc/pictures", work="build/datasheet", tables_only=False):
    """Write the channel's page and one page a family of primitives; return the paths written."""
    kit = load_kit(kit_name)
    root = Path(root)
    run = Path(run)
    if not run.is_dir():
        raise DatasheetError(f"no signoff run at {run}")
    config = read_configuration(config or root / "signoff" / f"{kit.name}.toml", root)
    report = read_report(run / "report.json")
    table = read_table(run / "spec" / "table.md")
    values = read_values(run / "spec" / "values.csv")
    figures = [judge(row, values.get(row.name, []), table.get(row.text)) for row in config.rows]
    listed = read_pending(pending)
    out = Path(out)
    commit, changed = git_state(root, out if out.is_absolute() else root / out)
    mc = read_mc(out / f"mc_full_{kit.name}.csv", {row.name for row in config.rows})
    for cell in config.cells:
        family_of(cell)

    measured = None
    if not tables_only:
        work = Path(work) / kit.name
        points, checks = leakage(kit, work / "pdleak")
        measured = {"leakage": (points, checks), "noise": noise_spectra(kit, run),
                    "read": read_transient(kit, run, work / "read", points)}

    written = []
    (out / kit.name).mkdir(parents=True, exist_ok=True)
    if measured is not None:
        for name, text in (("channel_noise.svg", noise_svg(kit.name, measured["noise"])),
                           ("channel_read.svg", transient_svg(kit.name, measured["read"]))):
            path = out / kit.name / name
            path.write_text(text)
            written.append(path)
    rows_of = {}
    for row in config.rows:
        rows_of.setdefault(family_of(row.cell), []).append(row.name)
    channel_rows = rows_of.get(CHANNEL, [])
    mine = [(key, reason) for key, reason in listed
            if concerns(key, kit.name, [CHANNEL], channel_rows, config.faults, channel=True)]
    path = out / f"channel_{kit.name}.rst"
    path.write_text(channel_page(kit.name, config, report, figures, mine, mc, measured, commit, changed, out,
                                 pictures))
    written.append(path)
    for page, title, _ in FAMILIES:
        cells = [cell for cell in config.cells if cell != CHANNEL and family_of(cell) == page]
        if not cells:
            continue
        mine = [(key, reason) for key, reason in listed
                if concerns(key, kit.name, cells, rows_of.get(page, []), config.faults)]
        path = out / kit.name / f"{page}.rst"
        path.write_text(family_page(kit.name, page, title, config, report, figures, mine, commit, changed, out,
                                    pictures, tables_only))
        written.append(path)
    return written
