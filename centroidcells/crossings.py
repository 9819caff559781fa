import argparse
import csv
import dataclasses
import hashlib
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .benches import BENCHES, CHANNEL, LIMITS, channel_clocks, channel_context, locked_limit
from .cells.channel import channel
from .cells.copier import copier
from .cells.grgc import grgc
from .kits import KITS, KitError, ParameterError, load_kit
from .netlist import environment
from .sim import SimulationError, figures, model_lines, run_deck, with_models

BUILD = LIMITS.parent / "build"
PENDING = LIMITS / "pending"
NGSPICE = "ngspice-45"
SCALES = (0.65, 1.35)
# the search for a moved V_M takes at most this many operating points and ends within this share of its target
SEARCH_RUNS = 8
SEARCH_WITHIN = 0.01
# the device of each V_M generator whose length sets V_M
VM_DEVICE = {"triode": "vm_device", "self_cascode": "vm_bottom"}
# that device in the flat extracted channel: its gate, and the two ends of its channel
VM_NETS = {"triode": ("vdd", {"xcopier_xgrgc_vm", "vss"}),
           "self_cascode": ("xcopier_xgrgc_vmgen", {"xcopier_xgrgc_vm", "vss"})}
# passives of the other process extreme
OPPOSITE = {"high": "low", "low": "high", "wcs": "bcs", "bcs": "wcs", "typ": "typ"}
# the lengths and widths that lvs lets the layout differ by
SIZE_WITHIN = 0.01
# signoff/pending names a miss of the extracted run as crossings:extracted_CASE:KIT
EXTRACTED_ROWS = "extracted_"
PROBE = re.compile(r"\b(x\w+)\.([a-z_]\w*(?:\.\w+)*)", re.I)


class CrossingError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "typ"
    cap: str = "typ"


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bound: str
    limit: float
    unit: str

    @property
    def sign(self):
        return {"max": "<=", "min": ">=", "above": ">"}[self.bound]


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    bench: str
    corner: Corner
    vdd: float
    figure: str
    row: Row
    scale: float = 1.0


@dataclasses.dataclass(frozen=True)
class Result:
    case: Case
    value: float
    printed: dict

    @property
    def met(self):
        return met(self.case.row, self.value)

    @property
    def margin(self):
        return margin(self.case.row, self.value)


# judging

def met(row, value):
    if not math.isfinite(value):
        return False
    if row.bound == "max":
        return value <= row.limit
    if row.bound == "above":
        return value > row.limit
    return value >= row.limit


def margin(row, value):
    """How far a figure lies inside its limit, in units of the limit, and negative past it."""
    if not math.isfinite(value):
        return -math.inf
    scale = abs(row.limit) or 1.0
    return (row.limit - value) / scale if row.bound == "max" else (value - row.limit) / scale


def worst(results):
    """The result with the least margin, the first of equals."""
    if not results:
        raise ValueError("no results to pick the worst of")
    chosen = results[0]
    for result in results[1:]:
        if result.margin < chosen.margin:
            chosen = result
    return chosen


# corners, supplies and rows of the locked limits file

def limits(kit):
    with open(LIMITS / f"{kit.name}.limits.toml", "rb") as handle:
        return tomllib.load(handle)


def corners(kit):
    entries = limits(kit).get("corner", [])
    if not entries:
        raise KitError(f"{kit.name}: signoff/{kit.name}.limits.toml lists no corners")
    return [Corner(entry["name"], entry["process"], entry["temp"], entry["vdd"], entry.get("res", "typ"),
                   entry.get("cap", "typ")) for entry in entries]


def extremes(kit):
    """Slow and cold, fast and hot: the ss corner at its lowest temperature and the ff corner at its highest."""
    found = corners(kit)
    slow = [corner for corner in found if corner.process == "ss"]
    fast = [corner for corner in found if corner.process == "ff"]
    if not slow or not fast:
        raise KitError(f"{kit.name}: signoff/{kit.name}.limits.toml needs an ss and an ff corner")
    return min(slow, key=lambda corner: corner.temp), max(fast, key=lambda corner: corner.temp)


def named_corner(kit, name):
    for corner in corners(kit):
        if corner.name == name:
            return corner
    raise KitError(f"{kit.name}: no corner {name} in signoff/{kit.name}.limits.toml")


def stretch_supply(kit):
    """The lowest supply named by a stretch row of the channel (at = {vdd = ...})."""
    found = [entry["at"]["vdd"] for entry in limits(kit).get("spec", [])
             if entry.get("stretch") and entry.get("cell") == "channel"
             and isinstance(entry.get("at", {}).get("vdd"), (int, float))]
    if not found:
        raise KitError(f"{kit.name}: no stretch row of the channel names a supply")
    return min(found)


def row(kit, name):
    for entry in limits(kit).get("spec", []):
        if entry.get("name") == name:
            bound = "max" if "max" in entry else "min"
            return Row(name, bound, float(locked_limit(kit, name, bound)), entry.get("unit", ""))
    raise KitError(f"{kit.name}: no row {name} in signoff/{kit.name}.limits.toml")


# the judged figure of each deck and its row. The gain row is sigma over mean of 40 samples, which one sample
# cannot show, so a lone gain is only held to a positive value.
FIGURES = {
    "memory": ("error_na", "memory_error"),
    "compliance": ("headroom_v", "compliance"),
    "supply": ("idd_ua", "supply_current"),
    "gain": ("gain_us", None),
    "settle": ("settle_ns", "settling"),
    "step": ("error_step_na", "memory_error"),
    "repeat": ("repeat_na", "memory_error"),
}
POSITIVE_GAIN = Row("gain_positive", "above", 0.0, "uS")
PRINTED = {
    "memory": ["error_{level}_na", "injection_{level}_na", "drift_{level}_na"],
    "compliance": ["headroom_v", "held_error_na", "signal_error_na", "recovery_na", "rout_mohm"],
    "supply": ["idd_ua", "out_ua"],
    "gain": ["gain_us", "drop_mv"],
    "settle": ["settle_ns", "band_uv"],
    "step": ["error_step_na", "error_fresh_na", "error_na"],
    "repeat": ["read_1_na", "read_2_na", "residue_1_mv", "residue_2_mv", "shift_mv", "repeat_na"],
}


def judged_row(kit, bench):
    name = FIGURES[bench][1]
    return POSITIVE_GAIN if name is None else row(kit, name)


def tag(value):
    return f"{value:g}".replace(".", "p")


def cases(kit):
    """Every crossing case of the kit, in the order of the report."""
    kit = load_kit(kit) if isinstance(kit, str) else kit
    slow, fast = extremes(kit)
    low = stretch_supply(kit)
    found = []

    def add(bench, corner, vdd, label, scale=1.0):
        found.append(Case(f"{bench}_{corner.name}_{label}", bench, corner, vdd, FIGURES[bench][0],
                          judged_row(kit, bench), scale))

    # the shortest case of every bench at the stretch supply
    for corner in (slow, fast):
        for bench in CHANNEL:
            add(bench, corner, low, f"{tag(low)}v")

    # V_M moved either way at the minimum supply, beside the unmoved channel there
    for corner in (slow, fast):
        for scale in (SCALES[0], 1.0, SCALES[1]):
            for bench in CHANNEL:
                label = f"{tag(corner.vdd)}v" if scale == 1.0 else f"vm{tag(scale)}"
                add(bench, corner, corner.vdd, label, scale)

    # the passives of the other extreme, at the minimum supply
    for corner in (slow, fast):
        crossed = dataclasses.replace(corner, res=OPPOSITE[corner.res], cap=OPPOSITE[corner.cap])
        for bench in CHANNEL:
            add(bench, crossed, corner.vdd, f"cap{crossed.cap}")

    # two reads in a row
    if kit.name == "sg13g2":
        corner = named_corner(kit, "sf_hot")
        add("repeat", corner, corner.vdd, f"{tag(corner.vdd)}v")
    for corner in (slow, fast):
        add("step", corner, low, f"{tag(low)}v")
    return found


# models and netlists

def section(path, name):
    """The cards of a section of a model library, with the sections it calls written out."""
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if match is None:
        raise KitError(f"{path}: no section {name}")
    for line in match.group(1).split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(kit, corner, vdd):
    """Models of the corner with its passives as signoff loads them, one seed, the temperature and the supply."""
    if kit.name == "sky130" and (corner.res, corner.cap) != ("typ", "typ"):
        # the kit pairs its passive corners with typical devices only, so they are swapped into the section
        text = "\n".join(section(kit.models, corner.process))
        text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        text = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
        lines = text.split("\n")
    else:
        lines = model_lines(kit, corner.process)
        lines += [line.replace("cap_typ", f"cap_{corner.cap}") for line in kit.data.get("capacitor_lines", [])]
    lines += [".option seed=1", f".temp {corner.temp:g}", f".param vdd={vdd:g}"]
    return f"* {corner.name} at {vdd:g} V\n" + "\n".join(lines) + "\n"


_NOMINAL = {}


def nominal(kit):
    return _NOMINAL.setdefault(kit.name, channel(kit))


def netlist(kit, cell, folder, build, moved=False):
    """A file of includes: the built netlists of the channel, and the cells a moved V_M renders anew."""
    folder = Path(folder)
    kept = {part.name for part in nominal(kit).tree()} - ({"channel"} if moved else set())
    lines = []
    for part in cell.tree():
        if part.name in kept:
            path = Path(build) / kit.name / "netlist" / f"{part.name}.spice"
            if not path.is_file():
                raise CrossingError(f"{path} not found; run make build-defaults-{kit.name}")
            if path.read_text() != part.netlist():
                raise CrossingError(f"{path} is older than its source; run make build-defaults-{kit.name}")
        else:
            path = folder / f"{part.name}.spice"
            path.write_text(part.netlist())
        lines.append(f".include {path}")
    target = folder / "cells.spice"
    target.write_text("\n".join(lines) + "\n")
    return target


def vm_device(kit):
    defaults = kit.cell("grgc")
    key = VM_DEVICE[defaults["vm_generator"]]
    return key, defaults[key]


def moved(kit, length):
    """The channel with the V_M generator's device at another length, through the grgc's own size keyword."""
    key, (width, _) = vm_device(kit)
    core = grgc(kit, **{key: [width, length]})
    cell = nominal(kit)
    if cell.children[-1].family != "copier":
        raise CrossingError(f"{kit.name}: the channel's last part is {cell.children[-1].name}, not its copier")
    return dataclasses.replace(cell, children=cell.children[:-1] + (copier(kit, core=core),))


# the extracted channel

@dataclasses.dataclass(frozen=True)
class Extracted:
    path: Path
    digest: str
    lines: tuple
    nets: frozenset
    vm_lines: tuple
    length: float
    unit: str

    def write(self, folder, length=None):
        """The channel at the V_M device's own length, or at another one, in a file of the run folder."""
        lines = list(self.lines)
        if length is not None and length != self.length:
            for index in self.vm_lines:
                lines[index], count = re.subn(r"(?<=\sl=)\S+", f"{length:g}{self.unit}", lines[index], flags=re.I)
                if count != 1:
                    raise CrossingError(f"{self.path}: {count} lengths on {self.lines[index]!r}")
        target = Path(folder) / "channel.spice"
        target.write_text("\n".join(lines) + "\n")
        return target

    def probed(self, text):
        """A deck whose probes of inner nets (xdut.xcopier.g1) take the flat names (xdut.xcopier_g1)."""
        instances = set()
        for line in text.splitlines():
            words = line.lower().split()
            if len(words) > 2 and words[0].startswith("x") and words[-1] == "channel":
                instances.add(words[0])

        def flat(match):
            instance, path = match.group(1).lower(), match.group(2).lower()
            if instance not in instances:
                return match.group(0)
            net = path.replace(".", "_")
            if net not in self.nets:
                raise CrossingError(f"the deck probes {match.group(0)}, and {self.path} has no net {net}")
            return f"{instance}.{net}"

        return "\n".join(line if line.startswith("*") else PROBE.sub(flat, line) for line in text.split("\n"))


def size(kit, path, word, key):
    """A width or length in um from a device's key=value, in the unit the kit writes its sizes in."""
    unit = kit.data["length_unit"]
    value = word.split("=", 1)[1]
    try:
        if not value.endswith(unit):
            raise ValueError
        return float(value[:len(value) - len(unit)])
    except ValueError:
        raise CrossingError(f"{path}: {key}={value} is not a size as the kit writes it ({kit.size(1, 1)})") from None


def extracted_channel(kit, path):
    """The flat channel of an extracted netlist, checked against the schematic's ports, with the V_M device found
    by its nets, like noise.role labels the devices of the extracted channel."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} not found; a whole signoff run (signoff run signoff/{kit.name}.toml) writes it")
    raw = path.read_bytes()
    try:
        lines = raw.decode().splitlines()
    except UnicodeDecodeError:
        raise CrossingError(f"{path}: not a text netlist") from None
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "channel"]]
    if len(starts) != 1:
        raise CrossingError(f"{path}: {len(starts)} subcircuits channel, where one is expected")
    start = starts[0]
    ends = [index for index in range(start, len(lines)) if lines[index].lower().split()[:1] == [".ends"]]
    if not ends:
        raise CrossingError(f"{path}: the subcircuit channel has no .ends")
    ports = lines[start].lower().split()[2:]
    schematic = next(line for line in nominal(kit).netlist().splitlines() if line.startswith(".subckt channel"))
    if ports != schematic.split()[2:]:
        raise CrossingError(f"{path}: ports {' '.join(ports)}, where the schematic has {' '.join(schematic.split()[2:])}")

    nets, devices = set(ports), []
    for index in range(start + 1, ends[0]):
        words = lines[index].lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise CrossingError(f"{path}: unreadable line {lines[index]!r}")
            nets.update(positional[:-1])
            devices.append((index, positional[:-1], positional[-1], [word for word in words if "=" in word]))
        elif words[0][0] in "cr" and len(words) >= 4:
            nets.update(words[1:3])
        else:
            raise CrossingError(f"{path}: unreadable line {lines[index]!r}")

    # the V_M device, as one device or as parallel fingers of the schematic's width
    generator = kit.cell("grgc")["vm_generator"]
    gate, ends_of_channel = VM_NETS[generator]
    _, (width, length) = vm_device(kit)
    model = kit.device("nmos").name.lower()
    found = [(index, params) for index, terminals, name, params in devices
             if name == model and len(terminals) == 4 and terminals[1] == gate
             and {terminals[0], terminals[2]} == ends_of_channel]
    where = f"{path}: the V_M device ({generator}, gate on {gate}, between {' and '.join(sorted(ends_of_channel))})"
    if not found:
        raise CrossingError(f"{where} is not found")
    widths, lengths = [], []
    for index, params in found:
        sized = {word.split("=", 1)[0]: word for word in params}
        if "w" not in sized or "l" not in sized:
            raise CrossingError(f"{path}: no w or l on {lines[index]!r}")
        widths.append(size(kit, path, sized["w"], "w"))
        lengths.append(size(kit, path, sized["l"], "l"))
    if abs(sum(widths) / width - 1) > SIZE_WITHIN or any(abs(value / length - 1) > SIZE_WITHIN for value in lengths):
        drawn = ", ".join(f"{w:g}/{l:g}" for w, l in zip(widths, lengths))
        raise CrossingError(f"{where} is found {len(found)} times ({drawn} um), where the kit gives one of "
                            f"{width:g}/{length:g} um")
    return Extracted(path, hashlib.sha256(raw).hexdigest(), tuple(lines), frozenset(nets),
                     tuple(index for index, _ in found), length, kit.data["length_unit"])


def on_grid(kit, value):
    device = kit.device("nmos")
    return max(device.lmin, round(round(value / device.grid) * device.grid, 6))


def values_of(kit):
    return kit.data["benches"]["channel"]


def read_period(kit):
    """Reads follow one another as in the noise bench, each 102 us long and 100 ns apart."""
    noise = values_of(kit)["noise"]
    return noise["read"] + noise["gap"]


def level(current, name=None):
    return {"name": name or f"i{current * 1e6:g}u", "current": f"{current:g}"}


def memory_deck(kit, levels, starts=(0.0,)):
    """The memory bench at the given levels, judged at the last of the reads that start at the given times."""
    values = values_of(kit)
    memory = values["memory"]
    shift = starts[-1]
    context = channel_context(kit, "memory")
    context.update(levels=levels, clocks=channel_clocks(values["phases"], list(starts)),
                   read=f"{memory['read'] + shift:.9g}", early_from=f"{memory['early_from'] + shift:.9g}",
                   early_to=f"{memory['early_to'] + shift:.9g}")
    return environment(BENCHES).get_template("memory.sp.j2").render(**context)


def step_deck(kit):
    """One channel copies 10 uA and then 1 uA, another 1 uA both times, and both are read at the second read."""
    values = values_of(kit)
    high, low = values["currents"][-1], values["currents"][0]
    second = read_period(kit)
    edge = values["phases"]["edge"]
    # the bench writes dc and the current, so a pwl after the dc value steps iset as the second reset begins
    stepped = f"{high:g} pwl(0 {high:g} {second:.9g} {high:g} {second + edge:.9g} {low:g})"
    return memory_deck(kit, [{"name": "step", "current": stepped}, level(low, "fresh")], (0.0, second))


def repeat_deck(kit):
    values = values_of(kit)
    phases, memory, gain = values["phases"], values["memory"], values["gain"]
    starts = [0.0, read_period(kit)]
    # the charge of the gain bench's 50 mV integration (250 fC on 5 pF), spread over a read from its release
    photocurrent = values["photodiode"] * gain["drop"] / (memory["read"] - phases["reset_end"])
    on = phases["reset_end"] / 2
    reads = [{"at": f"{start + memory['read']:.9g}", "released": f"{start + phases['reset_end']:.9g}"}
             for start in starts]
    return environment(BENCHES).get_template("crossing_repeat.sp.j2").render(
        kit=kit, clocks=channel_clocks(phases, starts), current=f"{values['currents'][0]:g}",
        ibias=f"{values['ibias']:g}", photodiode=f"{values['photodiode']:g}",
        filter_r=f"{values['filter']['r']:g}", filter_c=f"{values['filter']['c']:g}",
        photocurrent=f"{photocurrent:.6g}", on=f"{on:g}", on_edge=f"{on + phases['edge']:g}",
        read_time=f"{memory['read']:g}", reads=reads, step=f"{memory['step']:g}",
        max_step=f"{memory['max_step']:g}", stop=f"{starts[-1] + memory['read']:.9g}")


def bench_deck(kit, bench):
    if bench == "memory":
        return memory_deck(kit, [level(values_of(kit)["full_scale"])])
    if bench == "step":
        return step_deck(kit)
    if bench == "repeat":
        return repeat_deck(kit)
    return environment(BENCHES).get_template(f"{bench}.sp.j2").render(**channel_context(kit, bench))


def reading(kit, bench, output):
    """The judged figure of a deck's output and every figure it printed, failing on a missing or broken one."""
    stored = level(values_of(kit)["full_scale"])["name"]
    names = [name.format(level=stored) for name in PRINTED[bench]]
    found = figures(output, names)
    broken = [name for name, value in found.items() if not math.isfinite(value)]
    if broken:
        raise SimulationError(f"figures not finite: {', '.join(broken)}")
    # a lone memory level has no spread, so the size of its error is judged against the spread's limit
    if bench == "memory":
        return abs(found[names[0]]), found
    if bench == "step":
        return abs(found["error_step_na"]), found
    return found[FIGURES[bench][0]], found


# runs

def ngspice_version():
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
    except (FileNotFoundError, subprocess.TimeoutExpired) as error:
        raise CrossingError(f"ngspice does not run: {error}") from None
    found = re.search(r"ngspice-\d+", done.stdout + done.stderr)
    if found is None or found.group(0) != NGSPICE:
        raise CrossingError(f"the crossings need {NGSPICE}, found {found.group(0) if found else 'no version'}")
    return found.group(0)


def vm_deck(kit):
    values = values_of(kit)
    return environment(BENCHES).get_template("crossing_vm.sp.j2").render(kit=kit, current=f"{values['full_scale']:g}",
                                                                        ibias=f"{values['ibias']:g}")


def vm_point(kit, deck, cells, folder, header_path):
    found = figures(run_deck(kit, with_models(deck, header_path, cells), folder, "vm"), ["vm_v", "x_v"])
    if not all(math.isfinite(value) and value > 0 for value in found.values()):
        raise SimulationError(f"V_M is {found['vm_v']:g} V and x {found['x_v']:g} V")
    return found["vm_v"], found["x_v"]


def operating_vm(kit, cell, folder, header_path, build, moved_cell=True):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return vm_point(kit, vm_deck(kit), netlist(kit, cell, folder, build, moved_cell), folder, header_path)


def extracted_vm(kit, extracted, length, folder, header_path):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return vm_point(kit, extracted.probed(vm_deck(kit)), extracted.write(folder, length), folder, header_path)


def secant(kit, case, length, measure):
    """The channel whose V_M is the case's share of the unmoved one at the case's corner and supply: a secant of
    log V_M on log length of the generator's device, over a fixed count of operating points. measure(index, length)
    gives V_M, x and the channel at that length, or unmoved for None."""
    try:
        unmoved, unmoved_x, _ = measure(0, None)
        target = case.scale * unmoved
        points = [(math.log(length), math.log(unmoved))]
        trial = on_grid(kit, length * case.scale)
        for index in range(1, SEARCH_RUNS + 1):
            value, copy, made = measure(index, trial)
            if abs(value / target - 1) <= SEARCH_WITHIN:
                return made, {"vm_unmoved_v": unmoved, "vm_v": value, "vm_length_um": trial, "vm_points": index + 1,
                              "x_unmoved_v": unmoved_x, "x_v": copy}
            points.append((math.log(trial), math.log(value)))
            (x0, y0), (x1, y1) = points[-2:]
            slope = (y1 - y0) / (x1 - x0) if x1 != x0 and y1 != y0 else 1.0
            following = on_grid(kit, math.exp(x1 + (math.log(target) - y1) / slope))
            if following == trial:
                break
            trial = following
    except (SimulationError, ParameterError) as error:
        raise CrossingError(f"{kit.name} {case.name}: V_M search: {error}") from None
    raise CrossingError(f"{kit.name} {case.name}: no length of the V_M device gives {target:.4g} V within "
                        f"{SEARCH_WITHIN:.0%} in {SEARCH_RUNS} operating points")


def search(kit, case, folder, header_path, build):
    """The schematic channel with a copier on a grgc of another V_M device length."""
    folder = Path(folder)

    def measure(index, length):
        cell = nominal(kit) if length is None else moved(kit, length)
        value, copy = operating_vm(kit, cell, folder / f"vm_{index}", header_path, build, length is not None)
        return value, copy, cell

    return secant(kit, case, vm_device(kit)[1][1], measure)


def search_extracted(kit, case, folder, header_path, extracted):
    """The length of the extracted channel's V_M device."""
    folder = Path(folder)

    def measure(index, length):
        value, copy = extracted_vm(kit, extracted, length, folder / f"vm_{index}", header_path)
        return value, copy, length

    return secant(kit, case, extracted.length, measure)


def run(kit, case, folder, build=BUILD, extracted=None):
    # ngspice reads the includes from inside the run folder, so every path is made whole
    folder, build = Path(folder).resolve(), Path(build).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.spice"
    header_path.write_text(header(kit, case.corner, case.vdd))
    deck = bench_deck(kit, case.bench)
    printed = {}
    if extracted is None:
        cell = nominal(kit)
        if case.scale != 1.0:
            cell, printed = search(kit, case, folder, header_path, build)
        cells = netlist(kit, cell, folder, build, moved=case.scale != 1.0)
    else:
        length = None
        if case.scale != 1.0:
            length, printed = search_extracted(kit, case, folder, header_path, extracted)
        cells = extracted.write(folder, length)
        deck = extracted.probed(deck)
    try:
        output = run_deck(kit, with_models(deck, header_path, cells), folder, case.bench)
        value, found = reading(kit, case.bench, output)
    except SimulationError as error:
        raise CrossingError(f"{kit.name} {case.name}: {error}") from None
    return Result(case, value, {**printed, **found})


# the pending list and the report

def listed(kit_name, path=PENDING, prefix=""):
    """The cases of the kit that have a crossings row in the pending list, of those whose name starts with prefix."""
    found = set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        parts = words[0].split(":") if words else []
        if len(parts) == 3 and parts[0] == "crossings" and parts[2] == kit_name and parts[1].startswith(prefix):
            found.add(parts[1][len(prefix):])
    return found


def line_of(result):
    case, row = result.case, result.case.row
    if case.scale != 1.0:
        condition = f"V_M {result.printed['vm_v']:.4g} V (x{case.scale:g})"
    else:
        condition = f"res {case.corner.res}, cap {case.corner.cap}"
    verdict = "met" if result.met else "MISSED"
    return (f"{case.name:28s} {case.corner.name:8s} {case.vdd:5.3g} V  {condition:20s} {case.figure} = "
            f"{result.value:.4g} {row.unit}, {row.name} {row.sign} {row.limit:g} {row.unit}: {verdict}")


def write_table(results, path):
    columns = ["case", "bench", "corner", "res", "cap", "vdd", "vm_scale", "figure", "value", "row", "bound", "limit",
               "unit", "met", "printed"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for result in results:
            case, row = result.case, result.case.row
            printed = " ".join(f"{key}={value:.6g}" for key, value in result.printed.items())
            writer.writerow([case.name, case.bench, case.corner.name, case.corner.res, case.corner.cap, f"{case.vdd:g}",
                             f"{case.scale:g}", case.figure, f"{result.value:.6g}", row.name, row.bound,
                             f"{row.limit:g}", row.unit, int(result.met), printed])


def verdict(chosen, results, failed, pending, prefix=""):
    """The last line and the exit status: a case that did not run, an unlisted miss or a stale row fails."""
    misses = {result.case.name for result in results if not result.met}
    unlisted = sorted(misses - pending)
    stale = sorted(name for name in pending & {case.name for case in chosen} if name not in misses and name not in failed)
    lines = []
    if unlisted:
        lines.append(f"missed and not in signoff/pending: {', '.join(prefix + name for name in unlisted)}")
    if stale:
        lines.append(f"in signoff/pending but met: {', '.join(prefix + name for name in stale)}")
    word = "ERROR" if failed else "FAIL" if unlisted or stale else "OPEN" if misses else "PASS"
    lines.append(f"CROSSINGS {word}: {len(results)} of {len(chosen)} cases ran, {len(misses)} missed")
    return lines, 1 if failed or unlisted or stale else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m centroidcells.crossings")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--root", help="the folder of the runs (build/crossings, or build/crossings-extracted)")
    parser.add_argument("--build", default=str(BUILD), help="the build holding KIT/netlist")
    parser.add_argument("--extracted", metavar="PATH", help="run on this extracted channel instead of the schematic")
    parser.add_argument("--case", action="append", help="only this case, again for more")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--list", action="store_true", help="print the cases and run nothing")
    arguments = parser.parse_args(argv)
    try:
        kit = load_kit(arguments.kit)
        chosen = cases(kit)
    except KitError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    if arguments.case:
        unknown = sorted(set(arguments.case) - {case.name for case in chosen})
        if unknown:
            print(f"crossings: {kit.name} has no case {', '.join(unknown)}", file=sys.stderr)
            return 2
        chosen = [case for case in chosen if case.name in arguments.case]
    extracted = None
    if arguments.extracted:
        try:
            extracted = extracted_channel(kit, arguments.extracted)
        except (CrossingError, KitError, OSError) as error:
            print(f"crossings: {error}", file=sys.stderr)
            return 2
    if arguments.list:
        print("\n".join(case.name for case in chosen))
        return 0
    try:
        count = f"{len(chosen)} case" + ("s" if len(chosen) != 1 else "")
        if extracted is None:
            where = "the schematic"
        else:
            where = f"the extracted channel {extracted.path} (sha256 {extracted.digest[:12]})"
        print(f"crossings of {kit.name} on {where}, {ngspice_version()}, {count}")
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    root = Path(arguments.root or ("build/crossings" if extracted is None else "build/crossings-extracted")) / kit.name

    def one(case):
        try:
            return run(kit, case, root / case.name, arguments.build, extracted)
        except (CrossingError, KitError, OSError) as error:
            return CrossingError(str(error))

    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        outcomes = list(pool.map(one, chosen))
    results, failed = [], set()
    for case, outcome in zip(chosen, outcomes):
        if isinstance(outcome, Exception):
            print(f"{case.name:28s} did not run: {outcome}")
            failed.add(case.name)
            continue
        results.append(outcome)
        print(line_of(outcome))
    for bench in dict.fromkeys(result.case.bench for result in results):
        picked = worst([result for result in results if result.case.bench == bench])
        print(f"worst {bench}: {picked.case.name}, {picked.value:.4g} {picked.case.row.unit}")
    root.mkdir(parents=True, exist_ok=True)
    write_table(results, root / "results.csv")
    prefix = "" if extracted is None else EXTRACTED_ROWS
    lines, status = verdict(chosen, results, failed, listed(kit.name, prefix=prefix), prefix)
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
