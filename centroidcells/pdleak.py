import argparse
import math
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import devices
from .cells import array, grgc, pair, switch
from .cells.channel import channel, singles
from .compare import describe_run, table
from .copyrange import CURRENTS, corners, readings
from .kits import KITS, KitError, ParameterError, load_kit
from .leakage import spread_table, spreads, worst
from .sim import SimulationError, model_lines, run_deck

HOLD = 100e-6
PHOTODIODE = 5e-12
STEP = 1e-3
TERMS = ("mg_gate", "switch", "junction")
NAMES = ("level", "mg", "replica", "drain", "overdrive", *TERMS, "net", "capacitance", "points", "gm")
# spread of the drift error over the stored currents that the error budget gives pd, by kit
BUDGET = {"sky130": 5e-9, "sg13g2": 70e-9}
AGREEMENT = 0.20
CROSS_CHECK = ("tt", "ff_hot")
# a SKY130 schematic has no diffusion, so its transient would lack the junctions that make up its whole term
CROSS_CHECK_KITS = ("sg13g2",)
REPLICA_TOLERANCE = 1e-3
# a reverse-biased junction may read this far on the wrong side of zero before its sign is doubted
JUNCTION_FLOOR = 1e-20
# operating-point path of a kit device inside its subcircuit, and its drain and source junction currents;
# both models report a pmos in the nmos sense, so its currents are negated
OPERATING = {
    "sg13g2": ("n.{name}.n{model}", ("ijd", "ijs")),
    "sky130": ("m.{name}.m{model}", ("ibd", "ibs")),
}
# the schematic of a SKY130 device has no diffusion; the generator draws a lone finger with 0.29 um
# of diffusion beyond the gate, which Magic extracts, so the junction term is given that area
DIFFUSION = {"sky130": 0.29}
SIGNS = {"nmos": 1, "pmos": -1}

RELEASE = 1e-6
EDGE = 2e-9
SETTLE = 1e-6

# sizing study: Mrep and Mg as four units a side of these W/L (um)
UNITS = 4
CANDIDATES = {
    "sg13g2": ((6.0, 3.0), (4.0, 1.6), (4.0, 1.5), (2.0, 1.6), (3.0, 1.2), (2.5, 1.2), (2.5, 1.0), (2.0, 1.0),
               (3.0, 0.8), (2.0, 0.8), (1.6, 0.8), (2.0, 0.5)),
    "sky130": ((10.0, 5.0), (8.5, 4.25), (8.0, 4.0), (6.0, 5.0), (6.0, 4.5), (6.0, 3.0), (4.0, 2.0), (3.0, 1.0),
               (2.0, 0.5)),
}
SIZING_CURRENT = 10e-6
# the low end of the stored range, at the corners of the own gain_mismatch_low row
LOW_CURRENT = 1e-6
LOW_CORNERS = ("tt", "ff_cold")
SAMPLES = 40
# the model section with mismatch on, by process, and the lines after it
MISMATCH = {
    "sg13g2": ("{process}_mismatch", []),
    "sky130": ("{process}", [".param MC_MM_SWITCH=1"]),
}
NOISE_BAND = (1e3, 1e6)
TOP_WINDOW = 100e-9
TOP_STEP = 1e-3


@dataclass(frozen=True)
class Point:
    """pd in hold at one corner and stored current; currents are positive into pd."""
    corner: str
    current: float
    level: float
    drain: float
    gm: float
    mg_gate: float
    switch: float
    junction: float
    net: float
    capacitance: float = 0.0
    overdrive: float = math.nan
    mg: float = math.nan

    @property
    def error(self):
        return drift_error(self.gm, self.net)

    @property
    def move(self):
        """Move of pd over the read on the photodiode and the devices' own capacitance."""
        return self.net * HOLD / (PHOTODIODE + self.capacitance)


@dataclass(frozen=True)
class Candidate:
    size: tuple
    units: int
    overdrive: float
    gm_low: float
    gm_high: float
    gate: float
    gate_worst: tuple
    spread: float
    spread_worst: tuple
    mismatch: float
    noise: float
    headroom: tuple
    mismatch_low: tuple

    @property
    def area(self):
        return self.units * self.size[0] * self.size[1]


def drift_error(gm, net, hold=HOLD, capacitance=PHOTODIODE):
    """Change of the output current over the read: current into pd lifts it and turns Mg down."""
    return -gm * net * hold / capacitance


def largest(values):
    """The key of the largest value and that value; the first of equals."""
    if not values:
        raise ValueError("nothing to pick from")
    key = max(values, key=values.get)
    return key, values[key]


def within_budget(kit_name, spread):
    return spread <= BUDGET[kit_name]


def agrees(predicted, simulated):
    return abs(simulated - predicted) <= AGREEMENT * abs(predicted)


def gain_mismatch(values):
    """Sigma over mean of gm over the samples, with the sample standard deviation."""
    values = list(values)
    if len(values) < 2:
        raise ValueError(f"{len(values)} samples, too few for a sigma")
    mean = statistics.fmean(values)
    if not mean > 0:
        raise ValueError(f"mean gm {mean!r} is not positive")
    return statistics.stdev(values) / mean


def top_headroom(voltage, current, vdd, window=TOP_WINDOW):
    """vdd less the highest drain voltage up to which the current stays within window of its first value."""
    if len(voltage) < 2 or len(voltage) != len(current):
        raise ValueError("no sweep of the cascode drain")
    if any(later <= earlier for earlier, later in zip(voltage, voltage[1:])):
        raise ValueError("the cascode drain sweep does not rise")
    reference = current[0]
    if not reference > 0:
        raise ValueError(f"the cascode carries {reference!r} A at the start of the sweep")
    top = voltage[0]
    for value, flowing in zip(voltage, current):
        if abs(flowing - reference) > window:
            break
        top = value
    return vdd - top


def design(kit_name, pair_size=None, units=None):
    kit = load_kit(kit_name)
    if kit.name not in OPERATING:
        raise KitError(f"{kit.name}: no operating-point names for its devices")
    try:
        cell = channel(kit, pair=list(pair_size) if pair_size else None, pair_units=units)
    except ParameterError as error:
        raise KitError(f"{kit.name}: {error}") from None
    return kit, cell


def diffusion(kit, w):
    """Drain and source area and perimeter of a lone finger, for a kit whose schematic gives none."""
    extent = DIFFUSION.get(kit.name)
    if extent is None:
        return ""
    unit = kit.data["length_unit"]
    area = "p" if unit == "u" else unit
    return (f" ad={w * extent:g}{area} as={w * extent:g}{area}"
            f" pd={2 * (w + extent):g}{unit} ps={2 * (w + extent):g}{unit}")


def term_devices(kit, cell):
    """Mrep and Mg of the pair, and the reset gate, with pd-side terminals on probes of their own."""
    pair_cell, _, reset, _, _ = cell.children
    path, junctions = OPERATING[kit.name]
    pair_nets = {"inp": "set", "outp": "set", "inn": "gate", "outn": "drain", "tail": "vdd", "vdd": "vdd"}
    found = []
    model = kit.device(pair_cell.params["polarity"] + "mos").name
    mg = None
    for unit in array.instances(pair.design(pair_cell)):
        name = f"XG{unit.name[1:]}".lower()
        found.append({"name": name, "drain": pair_nets[unit.drain], "gate": pair_nets[unit.gate],
                      "source": pair_nets[unit.source], "body": pair_nets[unit.body], "model": model,
                      "size": kit.size(unit.w, unit.l), "probe": None})
        if unit.gate == "inn" and mg is None:
            mg = {"path": path.format(name=name, model=model)}
    rails = {"on": "vss", "off": "vdd", "vss": "vss", "vdd": "vdd", "b": "set"}
    for unit in switch.devices(reset):
        role = "nmos" if unit.body == "vss" else "pmos"
        model = kit.device(role).name
        name = f"XR{unit.name[1:]}".lower()
        probe = f"pd_{name}" if "a" in (unit.drain, unit.source) else None
        nets = [probe if net == "a" else rails[net] for net in (unit.drain, unit.gate, unit.source, unit.body)]
        found.append({
            "name": name, "drain": nets[0], "gate": nets[1], "source": nets[2], "body": nets[3], "model": model,
            "size": kit.size(unit.w, unit.l) + diffusion(kit, unit.w), "probe": probe, "role": role,
            "sign": SIGNS[role], "path": path.format(name=name, model=model),
            "junctions": [terminal for terminal, net in zip(junctions, (unit.drain, unit.source)) if net == "a"],
        })
    if mg is None:
        raise KitError(f"{cell.name}: the pair has no unit with its gate on pd")
    return found, mg


def netlist(cells):
    return "\n".join(part.netlist() for part in cells)


def reading(output, corner, current, roles):
    """One hold point from the deck's printed figures; anything missing or inconsistent fails."""
    names = list(NAMES) + [f"junction_{name}" for name in roles]
    found = readings(output, names)
    where = f"{corner} at {current:g} A"
    if found["points"] != 3:
        raise SimulationError(f"{where}: {found['points']:g} points around the reset level, not 3")
    if abs(found["replica"] - found["level"]) > REPLICA_TOLERANCE:
        raise SimulationError(f"{where}: Mrep of the term circuit sits at {found['replica']} V, "
                              f"the channel's reset level is {found['level']} V")
    if not found["gm"] > 0:
        raise SimulationError(f"{where}: gm of Mg {found['gm']:.6g} S is not positive")
    if not found["drain"] > 0:
        raise SimulationError(f"{where}: Mg carries {found['drain']:.6g} A at the reset level")
    if not found["capacitance"] > 0:
        raise SimulationError(f"{where}: device capacitance on pd {found['capacitance']:.6g} F is not positive")
    for name, role in roles.items():
        value = found[f"junction_{name}"]
        if SIGNS[role] * value > JUNCTION_FLOOR:
            raise SimulationError(f"{where}: the {role} junction of {name} passes {value:.4g} A, "
                                  f"which is the forward direction")
    terms = sum(found[name] for name in TERMS)
    if abs(terms - found["net"]) > 0.01 * max(abs(found[name]) for name in TERMS) + 1e-18:
        raise SimulationError(f"{where}: the terms add up to {terms:.4g} A, the net into pd is {found['net']:.4g} A")
    return Point(corner, current, found["level"], found["drain"], found["gm"],
                 *(found[name] for name in TERMS), found["net"], found["capacitance"], found["overdrive"],
                 found["mg"])


def common(kit, corner):
    return {"corner": corner, "ibias": kit.data["benches"]["copier"]["ibias"],
            "models": model_lines(kit, corner.process) + kit.data.get("capacitor_lines", [])}


def hold_point(kit_name, corner, current, folder, pair_size=None, units=None):
    kit, cell = design(kit_name, pair_size, units)
    found, mg = term_devices(kit, cell)
    roles = {device["name"]: device["role"] for device in found if device["probe"]}
    deck = devices.render(kit, "pdleak.sp.j2", current=current, step=STEP, photodiode=PHOTODIODE,
                          cells=netlist(cell.tree()), channel=cell.name, devices=found, mg=mg,
                          **common(kit, corner))
    try:
        output = run_deck(kit, deck, folder, "pdleak")
    except SimulationError as error:
        raise SimulationError(f"{kit.name} pd leakage at {corner.name}, {current:g} A: {error}") from None
    return reading(output, corner.name, current, roles)


def held_move(kit_name, corner, current, folder, pair_size=None, units=None):
    """Move of pd over a transient hold of the whole channel, read from SETTLE after the release of reset."""
    kit, cell = design(kit_name, pair_size, units)
    start = RELEASE + EDGE + SETTLE
    deck = devices.render(kit, "pdhold.sp.j2", current=current, photodiode=PHOTODIODE,
                          cells=netlist(cell.tree()), channel=cell.name, release=f"{RELEASE:g}",
                          released=f"{RELEASE + EDGE:g}", start=f"{start:g}", stop=f"{start + HOLD:g}",
                          hold=f"{HOLD:g}", step="10n", max_step="0.2u", **common(kit, corner))
    try:
        found = readings(run_deck(kit, deck, folder, "pdhold"), ["reset", "injection", "move"])
    except SimulationError as error:
        raise SimulationError(f"{kit.name} pd hold at {corner.name}, {current:g} A: {error}") from None
    return found["move"]


def characterise(root, jobs=3, names=None, kit_name="sg13g2", currents=CURRENTS, pair_size=None, units=None):
    design(kit_name, pair_size, units)
    chosen = corners(kit_name, names)
    root = Path(root)

    def one(task):
        corner, current = task
        return hold_point(kit_name, corner, current, root / corner.name / f"{current * 1e6:g}ua", pair_size, units)

    tasks = [(corner, current) for corner in chosen for current in currents]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, tasks))


def cross_check(points, root, jobs=3, names=CROSS_CHECK, kit_name="sg13g2"):
    """(point, transient move of pd) for every point at the named corners."""
    chosen = {corner.name: corner for corner in corners(kit_name, names)}
    picked = [point for point in points if point.corner in chosen]
    if not picked:
        raise ValueError(f"no hold points at {', '.join(names)}")
    root = Path(root)

    def one(point):
        folder = root / point.corner / f"{point.current * 1e6:g}ua_hold"
        return point, held_move(kit_name, chosen[point.corner], point.current, folder)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, picked))


def sampled_gm(kit_name, pair_size, units, drain, seed, folder, current=SIZING_CURRENT, corner_name="tt"):
    """gm of Mg with the kit's mismatch on, at one corner, with the current set through Mrep."""
    kit, cell = design(kit_name, pair_size, units)
    pair_cell = cell.children[0]
    corner = corners(kit.name, [corner_name])[0]
    section, extra = MISMATCH[kit.name]
    deck = devices.render(kit, "pairmc.sp.j2", corner=corner, current=current, seed=seed, step=STEP, drain=drain,
                          models=model_lines(kit, section.format(process=corner.process)) + extra,
                          cells=pair_cell.netlist(), pair=pair_cell.name)
    try:
        found = readings(run_deck(kit, deck, folder, "pairmc"), ["points", "drain", "gm"])
    except SimulationError as error:
        raise SimulationError(f"{kit.name} mismatch sample {seed}: {error}") from None
    if found["points"] != 3 or not found["gm"] > 0 or not found["drain"] > 0:
        raise SimulationError(f"{kit.name} mismatch sample {seed}: gm {found['gm']:.6g} S, "
                              f"drain {found['drain']:.6g} A over {found['points']:g} points")
    return found["gm"]


def input_noise(kit_name, pair_size, units, point, folder):
    """rms noise of Mg referred to its gate over NOISE_BAND, with the gate held at the reset level."""
    kit, cell = design(kit_name, pair_size, units)
    pair_cell = cell.children[0]
    corner = corners(kit.name, [point.corner])[0]
    low, high = NOISE_BAND
    deck = devices.render(kit, "pairnoise.sp.j2", corner=corner, current=point.current, level=point.level,
                          drain=point.mg, points=20, low=f"{low:g}", high=f"{high:g}",
                          models=model_lines(kit, corner.process), cells=pair_cell.netlist(), pair=pair_cell.name)
    try:
        found = readings(run_deck(kit, deck, folder, "pairnoise"), ["drain", "noise"])
    except SimulationError as error:
        raise SimulationError(f"{kit.name} noise of Mg: {error}") from None
    if abs(found["drain"] - point.drain) > 0.01 * point.drain:
        raise SimulationError(f"{kit.name} noise of Mg: {found['drain']:.6g} A at the reset level, "
                              f"the hold point has {point.drain:.6g} A")
    if not found["noise"] > 0:
        raise SimulationError(f"{kit.name} noise of Mg: {found['noise']!r} V rms")
    return found["noise"]


def ibias_diode(cell):
    """The copier's diode on ibias, which the bias source of Mgc mirrors."""
    core = cell.children[4].children[0]
    bias = grgc.design(core)[0]
    found = [unit for unit in array.instances(bias) if unit.drain == unit.gate == "ibias"]
    if not found:
        raise KitError(f"{core.name}: no diode on ibias")
    return found


def headroom_at(kit_name, pair_size, units, corner, folder, current=SIZING_CURRENT):
    kit, cell = design(kit_name, pair_size, units)
    pair_cell, bias_mirror = cell.children[:2]
    deck = devices.render(kit, "pdtop.sp.j2", current=current, step=TOP_STEP, cells=netlist([pair_cell, bias_mirror]),
                          pair=pair_cell.name, bias_mirror=bias_mirror.name, singles=singles(cell) + ibias_diode(cell),
                          pmos=kit.device("pmos"), **common(kit, corner))
    folder = Path(folder)
    try:
        found = readings(run_deck(kit, deck, folder, "pdtop"), ["points"])
        voltage, flowing = devices.read_sweep(folder / "top.txt")
        return top_headroom(list(voltage), list(flowing), corner.vdd)
    except (SimulationError, devices.FitError, ValueError) as error:
        raise SimulationError(f"{kit.name} top headroom at {corner.name}: {error}") from None


def candidate(kit_name, pair_size, root, jobs=3, units=UNITS, samples=SAMPLES):
    root = Path(root) / f"w{pair_size[0]:g}_l{pair_size[1]:g}_u{units}"
    points = characterise(root / "terms", jobs, kit_name=kit_name, pair_size=pair_size, units=units)
    typical = {point.current: point for point in points if point.corner == "tt"}
    high = typical[SIZING_CURRENT]
    chosen = corners(kit_name)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        gms = list(pool.map(lambda seed: sampled_gm(kit_name, pair_size, units, high.mg, seed,
                                                    root / "mismatch" / f"seed{seed}"), range(1, samples + 1)))
        tops = dict(zip((corner.name for corner in chosen),
                        pool.map(lambda corner: headroom_at(kit_name, pair_size, units, corner,
                                                            root / "top" / corner.name), chosen)))
    noise = input_noise(kit_name, pair_size, units, high, root / "noise")
    low = {}
    for name in LOW_CORNERS:
        drain = next(point.mg for point in points if point.corner == name and point.current == LOW_CURRENT)
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            low[name] = gain_mismatch(pool.map(
                lambda seed: sampled_gm(kit_name, pair_size, units, drain, seed,
                                        root / "mismatch_low" / name / f"seed{seed}", LOW_CURRENT, name),
                range(1, samples + 1)))
    gates = {point.corner: abs(point.mg_gate) for point in points if point.current == SIZING_CURRENT}
    spread = spreads(points)
    return Candidate(tuple(pair_size), units, high.overdrive, typical[min(typical)].gm, high.gm,
                     abs(high.mg_gate), largest(gates), spread["tt"], largest(spread), gain_mismatch(gms), noise,
                     largest(tops), tuple(low.items()))


def terms_table(points, current):
    header = ["corner", "pd (V)", "Mg gate (pA)", "reset switch (pA)", "junctions (pA)", "net (pA)",
              "gm (uS)", "error (nA)"]
    body = [[point.corner, f"{point.level:.4f}", *(f"{value * 1e12 + 0.0:+.3f}" for value in
             (point.mg_gate, point.switch, point.junction, point.net)), f"{point.gm * 1e6:.1f}",
             f"{point.error * 1e9:+.2f}"] for point in points if point.current == current]
    return "\n".join(table(header, body)) + "\n"


def check_table(checks):
    header = ["corner", "stored (uA)", "I_pd t / C_pd (uV)", "transient (uV)", "difference"]
    body = [[point.corner, f"{point.current * 1e6:g}", f"{point.move * 1e6:+.2f}", f"{move * 1e6:+.2f}",
             f"{round((move - point.move) / abs(point.move) * 100, 1) + 0.0:+.1f} %"] for point, move in checks]
    return "\n".join(table(header, body)) + "\n"


def candidate_table(found):
    header = ["W/L (um)", "gate area (um2)", "overdrive (V)", "gm at 1 uA (uS)", "gm at 10 uA (uS)",
              "Mg gate at tt (pA)", "Mg gate, worst (pA)", "spread at tt (nA)", "spread, worst (nA)",
              "gain mismatch (%)", *(f"at 1 uA, {name} (%)" for name in LOW_CORNERS), "noise (uV rms)",
              "top headroom (V)"]
    body = [[f"{item.units} x {item.size[0]:g}/{item.size[1]:g}", f"{item.area:g}", f"{item.overdrive:.3f}",
             f"{item.gm_low * 1e6:.1f}", f"{item.gm_high * 1e6:.1f}", f"{item.gate * 1e12:.2f}",
             f"{item.gate_worst[1] * 1e12:.2f} ({item.gate_worst[0]})", f"{item.spread * 1e9:.2f}",
             f"{item.spread_worst[1] * 1e9:.2f} ({item.spread_worst[0]})", f"{item.mismatch * 100:.2f}",
             *(f"{dict(item.mismatch_low)[name] * 100:.2f}" for name in LOW_CORNERS), f"{item.noise * 1e6:.1f}",
             f"{item.headroom[1]:.3f} ({item.headroom[0]})"] for item in found]
    return "\n".join(table(header, body)) + "\n"


def report_terms(kit_name, points, checks):
    currents = sorted({point.current for point in points})
    for current in currents:
        print(f"terms at {current * 1e6:g} uA stored\n\n{terms_table(points, current)}")
    print(f"error spread\n\n{spread_table(points)}")
    if checks is not None:
        print(f"transient cross-check\n\n{check_table(checks)}")
    for current in currents:
        point = worst(point for point in points if point.current == current)
        print(f"pdleak {current * 1e6:g} uA: largest error {point.error * 1e9:+.2f} nA at {point.corner}, "
              f"net {point.net * 1e12:+.3f} pA into pd")
    corner, spread = largest(spreads(points))
    budget = BUDGET[kit_name]
    if checks is None:
        moved = max(abs(point.move) for point in points)
        checked = f"no transient cross-check on {kit_name} (largest move of pd {moved * 1e6:.2f} uV)"
        missed = []
    else:
        missed = [f"{point.corner} {point.current * 1e6:g} uA" for point, move in checks
                  if not agrees(point.move, move)]
        checked = (f"transient within {AGREEMENT * 100:g} % at {len(checks) - len(missed)} of {len(checks)} points"
                   f"{' (misses ' + ', '.join(missed) + ')' if missed else ''}")
    verdict = "PASS" if within_budget(kit_name, spread) and not missed else "FAIL"
    print(f"pdleak {kit_name}: largest spread {spread * 1e9:.2f} nA at {corner} against {budget * 1e9:g} nA; "
          f"{checked}; {verdict}; {describe_run()}")
    return verdict == "PASS"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m centroidcells.pdleak",
                                     description="leakage into the channel's integration node pd in hold, by term, "
                                                 "and the sizing of Mrep and Mg")
    parser.add_argument("--kit", required=True, help=f"one of {', '.join(KITS)}")
    parser.add_argument("--root", default="build/pdleak")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--sizing", action="store_true", help="the candidate sizes of Mrep and Mg instead")
    args = parser.parse_args(argv)
    root = Path(args.root) / args.kit
    try:
        if args.sizing:
            found = [candidate(args.kit, size, root / "sizing", args.jobs) for size in CANDIDATES[load_kit(args.kit).name]]
            print(f"candidates for Mrep and Mg\n\n{candidate_table(found)}")
            print(f"pdleak sizing {args.kit}: {len(found)} candidates; {describe_run()}")
            return 0
        points = characterise(root / "terms", args.jobs, kit_name=args.kit)
        checks = cross_check(points, root / "terms", args.jobs, kit_name=args.kit) \
            if args.kit in CROSS_CHECK_KITS else None
    except (KitError, SimulationError, ValueError) as error:
        print(f"pdleak: {error}", file=sys.stderr)
        return 1
    return 0 if report_terms(args.kit, points, checks) else 1


if __name__ == "__main__":
    sys.exit(main())
