import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import benches
from .cells import mirror
from .cells.base import kit_of
from .cli import build_cells
from .devices import FitError
from .kits import KITS, KitError, ParameterError, load_kit
from .layout.magic import MagicError
from .library import read_toml

ROOT = Path(__file__).resolve().parent.parent
CANDIDATES = ROOT / "attempts" / "mirror.toml"
SIGNOFF = ROOT / "signoff"
BENCH = "mirror"
COMMAND = "python -m centroidcells.attempts"
DEFAULT = ("family", "style", "polarity")
SIZES = ("w", "l", "units")
CASCODE = ("cascode_w", "cascode_l")
# the mirror bench's figure of each row, by the cell's key in the deck
ROWS = {"ratio_error": "err_{key}_pct", "mismatch": "ratio_{key}"}
RUN = re.compile(r"a([1-9][0-9]*)")


class AttemptError(ValueError):
    pass


@dataclass(frozen=True)
class Candidate:
    default: str
    cell: object
    run: str
    rows: tuple

    @property
    def key(self):
        params = self.cell.params
        return f"{params['family']}_{params['style']}_{params['polarity']}_{self.run}"


def entries(path=CANDIDATES):
    """The [[candidate]] tables of the list, each checked for its keys but not yet built."""
    try:
        data = read_toml(path, "candidate list")
    except ParameterError as error:
        raise AttemptError(str(error)) from None
    extra = sorted(set(data) - {"candidate"})
    if extra:
        raise AttemptError(f"{path}: unknown key {', '.join(extra)}; the file holds [[candidate]] tables")
    found = data.get("candidate")
    if not isinstance(found, list) or not found:
        raise AttemptError(f"{path}: no [[candidate]] table")
    for index, entry in enumerate(found):
        where = f"{path} candidate {index + 1}"
        if not isinstance(entry, dict):
            raise AttemptError(f"{where}: not a table")
        family = entry.get("family")
        needed = DEFAULT + SIZES + (CASCODE if family == "cascode" else ()) + ("runs", "rows")
        missing = [key for key in needed if key not in entry]
        if missing:
            raise AttemptError(f"{where}: no {', '.join(missing)}")
        unknown = sorted(set(entry) - set(DEFAULT + SIZES + CASCODE + ("runs", "rows")))
        if unknown:
            raise AttemptError(f"{where}: unknown key {', '.join(unknown)}")
        runs = entry["runs"]
        if not isinstance(runs, dict) or not runs:
            raise AttemptError(f"{where}: runs must name a run key for at least one kit, such as {{sky130 = \"a9\"}}")
        for kit, run in runs.items():
            if kit not in KITS:
                raise AttemptError(f"{where}: unknown kit '{kit}' in runs; the kits are {', '.join(KITS)}")
            if not isinstance(run, str) or not RUN.fullmatch(run):
                raise AttemptError(f"{where}: run key {run!r} of {kit} is not a1, a2, ...")
        rows = entry["rows"]
        if not isinstance(rows, list) or not rows or len(set(rows)) != len(rows) or not set(rows) <= set(ROWS):
            raise AttemptError(f"{where}: rows {rows!r} must be a list of {', '.join(ROWS)}, each once")
    return found


def load(kit, path=CANDIDATES):
    """The candidates run on one kit, built as cells, in the order of their run keys."""
    kit = kit_of(kit)
    defaults = {cell.name for cell in benches.mirror_defaults(kit)}
    found, runs, names = [], {}, {}
    for index, entry in enumerate(entries(path)):
        where = f"{path} candidate {index + 1}"
        run = entry["runs"].get(kit.name)
        if run is None:
            continue
        if run in runs:
            raise AttemptError(f"{where}: run key {run} of {kit.name} is taken by candidate {runs[run]} as well")
        runs[run] = index + 1
        params = {key: entry[key] for key in DEFAULT + SIZES + CASCODE if key in entry}
        for key in SIZES + CASCODE:
            if key in params and (isinstance(params[key], bool) or not isinstance(params[key], (int, float))):
                raise AttemptError(f"{where}: {key} = {params[key]!r} is not a number")
        default = f"mirror_{params['family']}_{params['style']}_{params['polarity']}"
        if default not in defaults:
            raise AttemptError(f"{where}: {default} is not a default mirror of {kit.name}; they are "
                               f"{', '.join(sorted(defaults))}")
        try:
            cell = mirror.mirror(kit, **params)
        except ParameterError as error:
            raise AttemptError(f"{where} on {kit.name}: {error}") from None
        if cell.name in defaults:
            raise AttemptError(f"{where}: the sizes are those of the default {cell.name}")
        if cell.name in names:
            raise AttemptError(f"{where}: {cell.name} is candidate {names[cell.name]} on {kit.name} as well")
        names[cell.name] = index + 1
        found.append(Candidate(default, cell, run, tuple(entry["rows"])))
    if not found:
        raise AttemptError(f"{path}: no candidate is run on {kit.name}")
    return sorted(found, key=lambda candidate: int(RUN.fullmatch(candidate.run)[1]))


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def render(kit, candidates, source=CANDIDATES):
    """The mirror bench with the candidates after the defaults; the template's title follows as a comment."""
    values = benches.mirror_context(kit, [(candidate.cell, f"_{candidate.run}") for candidate in candidates])
    heading = f"* generated by {COMMAND} --kit {kit.name} (make attempts) from benches/{BENCH}.sp.j2 and " \
              f"{shown(source)}\n"
    return heading + benches.render(kit, BENCH, values)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float, str)):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise AttemptError(f"cannot write {value!r} to the configuration")


def table(name, entry):
    return [f"[[{name}]]"] + [f"{key} = {toml_value(value)}" for key, value in entry.items()] + [""]


def signoff_config(kit):
    try:
        return read_toml(SIGNOFF / f"{kit.name}.toml", "signoff configuration")
    except ParameterError as error:
        raise AttemptError(str(error)) from None


def configuration(kit, candidates, root, source=CANDIDATES):
    """The signoff configuration of the attempt deck: the kit's limits, the mirror cells and their rows."""
    config = signoff_config(kit)
    where = SIGNOFF / f"{kit.name}.toml"
    folder = Path(root) / kit.name
    cells = {entry["name"]: entry for entry in config.get("cell", [])}
    rows = config.get("spec", [])
    if not any(entry.get("name") == BENCH for entry in config.get("bench", [])):
        raise AttemptError(f"{where}: no [[bench]] {BENCH}")

    def own_rows(default, key):
        found = {}
        for row, figure in ROWS.items():
            figure = f"{BENCH}.{figure.format(key=key)}"
            match = [entry for entry in rows if entry.get("cell") == default and entry.get("figure") == figure]
            if len(match) != 1:
                raise AttemptError(f"{where}: {len(match)} [[spec]] rows of {default} on {figure}, where one is "
                                   f"expected")
            found[row] = match[0]
        return found

    defaults = benches.mirror_defaults(kit)
    for cell in defaults:
        if cell.name not in cells:
            raise AttemptError(f"{where}: no [[cell]] {cell.name}")
    names = [cell.name for cell in defaults] + [candidate.cell.name for candidate in candidates]
    lines = [f"# generated by {COMMAND} --kit {kit.name} (make attempts) from {shown(source)} and "
             f"signoff/{kit.name}.toml",
             f"include = {toml_value(config['include'])}", "",
             "[library]",
             f"cells = {toml_value(names)}",
             f"layout = {toml_value(str(folder / 'gds' / '{cell}.gds'))}",
             f"schematic = {toml_value(str(folder / 'netlist' / '{cell}.spice'))}", ""]
    for cell in defaults:
        lines += table("cell", {"name": cell.name, "ports": cells[cell.name]["ports"]})
    for candidate in candidates:
        ports = cells[candidate.default]["ports"]
        if ports.split() != list(candidate.cell.ports):
            raise AttemptError(f"{candidate.cell.name}: ports {' '.join(candidate.cell.ports)} differ from the "
                               f"{ports} of {candidate.default}")
        lines += table("cell", {"name": candidate.cell.name, "ports": ports})
    lines += table("bench", {"name": BENCH, "deck": str(folder / "benches" / f"{BENCH}.sp")})
    for cell in defaults:
        key = cell.name.removeprefix("mirror_")
        for entry in own_rows(cell.name, key).values():
            lines += table("spec", entry)
    for candidate in candidates:
        default_key = candidate.default.removeprefix("mirror_")
        for row, entry in own_rows(candidate.default, default_key).items():
            if row not in candidate.rows:
                continue
            entry = dict(entry, name=f"{entry['name']}_{candidate.run}",
                         figure=f"{BENCH}.{ROWS[row].format(key=candidate.key)}", cell=candidate.cell.name)
            if "about" in entry:
                entry["about"] = entry["about"].replace(candidate.default, candidate.cell.name)
            lines += table("spec", entry)
    return "\n".join(lines)


def build(kit, candidates, root):
    build_cells(benches.mirror_defaults(kit) + [candidate.cell for candidate in candidates], root)


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--kit", required=True, help=f"one of {', '.join(KITS)}")
    parser.add_argument("--list", default=str(CANDIDATES), help="the candidate list")
    parser.add_argument("--root", default="build/attempts")
    arguments = parser.parse_args(argv)
    try:
        kit = load_kit(arguments.kit)
        candidates = load(kit, arguments.list)
        build(kit, candidates, arguments.root)
        deck = write(Path(arguments.root) / kit.name / "benches" / f"{BENCH}.sp",
                     render(kit, candidates, arguments.list))
        config = write(Path(arguments.root) / f"{BENCH}_{kit.name}.toml",
                       configuration(kit, candidates, arguments.root, arguments.list))
    except (KitError, ValueError, MagicError, FitError) as error:
        print(f"attempts: {error}", file=sys.stderr)
        return 1
    for candidate in candidates:
        print(f"{kit.name} {candidate.run}: {candidate.cell.name} on {candidate.default} ({', '.join(candidate.rows)})")
    print(f"wrote {deck} and {config}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
