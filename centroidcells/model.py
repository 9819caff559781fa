"""Cards of the channel's Verilog-A model fitted from a signoff run, and the model's comparison with the extracted channel."""
import argparse
import csv
import json
import math
import os
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from .benches import BENCHES, channel_clocks
from .kits import KITS, load_kit
from .netlist import environment
from .sim import FIGURE, NGSPICE_ERRORS, NGSPICE_TIMEOUT, SimulationError, figures, run_deck, with_models
from .tools import run_tool

ROOT = Path(__file__).resolve().parent.parent
VERILOGA = ROOT / "veriloga"
CHARACTERISATION = ROOT / "characterisation"
OSDI = ROOT / "build" / "veriloga" / "channel.osdi"
MODULE = "channel_va"

# comparison reads under photocurrent
SIGNAL_LEVELS = (1e-6, 10e-6)
SIGNAL_DROPS = (0.03, 0.06)
SIGNAL_START = 2.1e-6

# transfer runs of the fit, at other drops than the comparison's
TRANSFER = {"drops": (0.025, 0.075), "start": 4e-6, "length": 10e-6, "before": 3.9e-6, "read": 16e-6, "max_step": 0.1e-6}


class ModelError(RuntimeError):
    pass


def params_path(kit_name):
    return VERILOGA / f"channel_{kit_name}.params.spice"


def tag(current):
    return f"{current * 1e6:g}u"


# reading a signoff run

def read_values(path):
    """Rows of a signoff values.csv as (row, where) -> (value, netlist); a row that does not parse fails."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: not found")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise ModelError(f"{path}: not a signoff values.csv (header {rows[0] if rows else 'missing'})")
    values = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != 5:
            raise ModelError(f"{path}:{number}: unparsed line {','.join(row)!r}")
        try:
            value = float(row[2])
        except ValueError:
            raise ModelError(f"{path}:{number}: unparsed value {row[2]!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: value {row[2]!r} is not finite")
        values[(row[0], row[1])] = (value, row[4])
    return values


def value_of(values, row, where, path="values.csv"):
    if (row, where) not in values:
        raise ModelError(f"{path}: no row {row} at {where}")
    value, netlist = values[(row, where)]
    if netlist != "layout":
        raise ModelError(f"{path}: row {row} at {where} is from the {netlist}, not the extracted channel")
    return value


def log_figures(path, names):
    """The last value printed under each name in a run's log; a missing log or figure, or an unparsed one, fails."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: not found")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ModelError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {match.group(1)} is not finite")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return found


def corners(kit_name):
    with open(ROOT / "signoff" / f"{kit_name}.limits.toml", "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def characterisation(kit, run, corner, vdd):
    """The figures of one corner that the fit needs, from the logs and values.csv of a signoff run."""
    run = Path(run)
    spec = run / "spec"
    channel = kit.data["benches"]["channel"]
    currents = channel["currents"]
    memory_names = [f"{kind}_i{tag(current)}_{unit}" for current in currents
                    for kind, unit in (("error", "na"), ("injection", "na"), ("drift", "na"), ("pd_move", "uv"))]
    memory_names += [f"pd_starti{tag(current)}" for current in currents] + ["error_na"]
    memory = log_figures(spec / "memory" / corner / "run.log", memory_names)
    values = read_values(spec / "values.csv")
    listed = value_of(values, "memory_error", corner, spec / "values.csv")
    if abs(listed - memory["error_na"]) > 1e-3 * max(abs(listed), 1e-3):
        raise ModelError(f"{spec / 'memory' / corner / 'run.log'}: error_na {memory['error_na']:g} is not the "
                         f"{listed:g} of values.csv, so the logs are not from that run")
    supply_where = [where for row, where in values if row == "supply_current" and where.split(" ")[0] == corner]
    if len(supply_where) != 1:
        raise ModelError(f"{spec / 'values.csv'}: no single row supply_current at {corner}")
    compliance = log_figures(spec / "compliance" / corner / "run.log",
                             ["low_out_v", "high_signal_v", "rout_mohm"])
    if not compliance["rout_mohm"] > 0:
        raise ModelError(f"{spec / 'compliance' / corner / 'run.log'}: rout_mohm {compliance['rout_mohm']:g} is not "
                         f"a positive resistance, which the card's rout needs")
    settle = log_figures(spec / "copier_settle" / corner / "run.log", ["settle_ns"])
    tgate = log_figures(spec / "tgate" / corner / "run.log", ["ron_kohm"])
    return {
        "vdd": vdd,
        "levels": [{
            "current": current,
            "pd": memory[f"pd_starti{tag(current)}"],
            "error": memory[f"error_i{tag(current)}_na"] * 1e-9,
            "injection": memory[f"injection_i{tag(current)}_na"] * 1e-9,
            "drift": memory[f"drift_i{tag(current)}_na"] * 1e-9,
            "pd_move": memory[f"pd_move_i{tag(current)}_uv"] * 1e-6,
        } for current in currents],
        "supply": value_of(values, "supply_current", supply_where[0], spec / "values.csv") * 1e-6,
        "low_out": compliance["low_out_v"],
        "high_signal": compliance["high_signal_v"],
        "rout": compliance["rout_mohm"] * 1e6,
        "settle": settle["settle_ns"] * 1e-9,
        "ron": tgate["ron_kohm"] * 1e3,
    }


def transfer_deck(kit):
    channel = kit.data["benches"]["channel"]
    memory = channel["memory"]
    edge = channel["phases"]["edge"]
    start, length = TRANSFER["start"], TRANSFER["length"]
    levels = [{"name": f"i{tag(current)}d{drop * 1e3:g}", "current": f"{current:g}",
               "photocurrent": f"{channel['photodiode'] * drop / length:.6g}"}
              for current in channel["currents"] for drop in TRANSFER["drops"]]
    context = {
        "kit": kit, "levels": levels, "clocks": channel_clocks(channel["phases"], [0.0]),
        "ibias": f"{channel['ibias']:g}", "photodiode": f"{channel['photodiode']:g}",
        "filter_r": f"{channel['filter']['r']:g}", "filter_c": f"{channel['filter']['c']:g}",
        "step": f"{memory['step']:g}", "max_step": f"{TRANSFER['max_step']:g}",
        "start": f"{start:g}", "start_edge": f"{start + edge:g}", "stop": f"{start + length:g}",
        "stop_edge": f"{start + length + edge:g}", "before": f"{TRANSFER['before']:g}", "read": f"{TRANSFER['read']:g}",
        "end": f"{TRANSFER['read'] + TRANSFER['max_step']:g}",
    }
    return environment([CHARACTERISATION, BENCHES]).get_template("transfer.sp.j2").render(**context)


def transfer(kit, run, corner, folder):
    """Output current against the drop of pd on the extracted channel, with the header and netlist signoff ran."""
    source = Path(run) / "spec" / "noise" / corner
    header, netlist = source / "header.spice", source / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise ModelError(f"{path}: not found")
    deck = with_models(transfer_deck(kit), header, netlist)
    channel = kit.data["benches"]["channel"]
    names = [f"{kind}_i{tag(current)}d{drop * 1e3:g}_{unit}" for current in channel["currents"]
             for drop in TRANSFER["drops"] for kind, unit in (("current", "na"), ("drop", "mv"))]
    try:
        printed = figures(run_deck(kit, deck, folder, "transfer"), names)
    except SimulationError as error:
        raise ModelError(f"transfer at {corner}: {error}") from None
    return [{"current": current, "nominal": drop,
             "read": printed[f"current_i{tag(current)}d{drop * 1e3:g}_na"] * 1e-9,
             "drop": printed[f"drop_i{tag(current)}d{drop * 1e3:g}_mv"] * 1e-3}
            for current in channel["currents"] for drop in TRANSFER["drops"]]


# the model's laws, as channel.va has them

def softplus(vsg, vth, slope):
    return np.logaddexp(0, (np.asarray(vsg, dtype=float) - vth) / (2 * slope))


def ekv(vsg, ispec, vth, slope, theta):
    soft = softplus(vsg, vth, slope)
    return ispec * soft * soft / (1 + theta * soft)


def ekv_gm(vsg, ispec, vth, slope, theta):
    argument = (np.asarray(vsg, dtype=float) - vth) / (2 * slope)
    soft = softplus(vsg, vth, slope)
    return ispec * soft * (2 + theta * soft) / (1 + theta * soft) ** 2 / (2 * slope) / (1 + np.exp(-argument))


def ekv_vsg(current, ispec, vth, slope, theta):
    current = np.asarray(current, dtype=float)
    soft = (current * theta + np.sqrt((current * theta) ** 2 + 4 * ispec * current)) / (2 * ispec)
    return vth + 2 * slope * (soft + np.log1p(-np.exp(-soft)))


def law_of(parameters):
    return tuple(parameters[name] for name in ("ispec", "vth", "slope", "theta"))


def read_current(law, current, drop):
    """Output current of the model for a pd drop from the reset level of a stored current, without its memory error."""
    vsg = ekv_vsg(current, *law_of(law))
    return law["ratio"] * (ekv(vsg + drop, *law_of(law)) - current)


def fit_law(data):
    """Mrep's law from the reset levels, and Mg's ratio to it, from the transfer of the extracted channel."""
    vdd = data["vdd"]
    currents = np.array([level["current"] for level in data["levels"]])
    vsg = vdd - np.array([level["pd"] for level in data["levels"]])
    points = data["transfer"]

    def unpack(x):
        return {"ispec": math.exp(x[0]), "vth": x[1], "slope": math.exp(x[2]), "theta": math.exp(x[3]), "ratio": x[4]}

    def residuals(x):
        law = unpack(x)
        levels = (ekv_vsg(currents, *law_of(law)) - vsg) / 1e-3
        reads = [(read_current(law, point["current"], point["drop"]) / point["read"] - 1) / 0.002 for point in points]
        return np.concatenate([levels, reads])

    start = [math.log(2e-6), float(vsg.min()) - 0.1, math.log(0.04), math.log(0.1), 1.0]
    found = least_squares(residuals, start, method="lm", max_nfev=4000)
    if not found.success:
        raise ModelError(f"the fit of Mg's law did not converge: {found.message}")
    law = unpack(found.x)
    spread = np.abs(residuals(found.x))
    law["level_error_mv"] = float(np.max(spread[:len(currents)]))
    law["read_error_pct"] = float(np.max(spread[len(currents):]) * 0.2)
    return law


def knee(voltage, middle, share):
    """The scale of tanh(v / k) / tanh(middle / k) that falls by share at the voltage."""
    if not 0 < voltage < middle:
        raise ModelError(f"a knee at {voltage:g} V lies outside 0 to {middle:g} V")
    return brentq(lambda scale: 1 - math.tanh(voltage / scale) / math.tanh(middle / scale) - share, voltage / 50, voltage * 5)


def fit(kit, data):
    """The model's parameters at one corner."""
    channel = kit.data["benches"]["channel"]
    copier = kit.data["benches"]["copier"]
    memory = channel["memory"]
    photodiode, full_scale, window = channel["photodiode"], channel["full_scale"], channel["window"]
    law = fit_law(data)

    # pd's own capacitance from the charge of each transfer point over its drop, a line in pd
    pd_of = {level["current"]: level["pd"] for level in data["levels"]}
    voltages = [pd_of[point["current"]] - point["drop"] / 2 for point in data["transfer"]]
    caps = [photodiode * point["nominal"] / point["drop"] - photodiode for point in data["transfer"]]
    cpd_slope, _ = np.polyfit(voltages, caps, 1)
    cpd_v = float(np.mean(voltages))
    cpd = float(np.mean(caps))

    def device_cap(voltage):
        return cpd + cpd_slope * (voltage - cpd_v)

    # leakage into pd and the copier's own drift, split by gm from the memory bench's move of pd
    hold = memory["read"] - memory["early_from"]
    early = (memory["early_from"] + memory["early_to"]) / 2
    copy_end = channel["phases"]["copy_end"]
    levels = []
    for level in data["levels"]:
        gm = float(law["ratio"] * ekv_gm(ekv_vsg(level["current"], *law_of(law)), *law_of(law)))
        slew = level["pd_move"] / hold
        leak = (photodiode + device_cap(level["pd"])) * slew
        droop = level["drift"] / (memory["read"] - early) + gm * slew
        offset = level["injection"] - (droop - gm * slew) * (early - copy_end)
        levels.append({**level, "gm": gm, "leak": leak, "droop": droop, "offset": offset})

    middle = data["vdd"] / 2
    mg_full = law["ratio"] * full_scale + full_scale
    step = copier["currents"][-1] - copier["currents"][0]
    by_pd = sorted(levels, key=lambda level: level["pd"])
    parameters = {
        "ispec": law["ispec"], "vth": law["vth"], "slope": law["slope"], "theta": law["theta"], "ratio": law["ratio"],
        "cpd": cpd, "cpd_slope": float(cpd_slope), "cpd_v": cpd_v,
        "rreset": data["ron"],
        "tau": data["settle"] / math.log(step / copier["nudge"]),
        "rout": data["rout"],
        "knee_low": knee(data["low_out"], middle, window / full_scale),
        "knee_high": knee(data["high_signal"], middle, window / mg_full),
        "idd": data["supply"] - (full_scale + mg_full + channel["ibias"]),
    }
    for index, level in enumerate(by_pd, 1):
        parameters[f"leak_v{index}"] = level["pd"]
        parameters[f"leak_i{index}"] = level["leak"]
    for index, level in enumerate(levels, 1):
        parameters[f"level{index}"] = level["current"]
        parameters[f"offset{index}"] = level["offset"]
        parameters[f"droop{index}"] = level["droop"]
    if parameters["idd"] < 0:
        raise ModelError(f"the supply current {data['supply'] * 1e6:g} uA is less than the branches the model carries")
    return parameters, law, levels


def run_label(run):
    """Where a run's figures came from: its folder, verdict and the hash of the channel's GDS that it judged."""
    report = Path(run) / "report.json"
    if not report.is_file():
        raise ModelError(f"{report}: not found")
    data = json.loads(report.read_text())
    hashes = {path: value for path, value in data.get("inputs", {}).items() if path.endswith("/gds/channel.gds")}
    if len(hashes) != 1:
        raise ModelError(f"{report}: no single channel.gds among its inputs")
    shown = Path(run).resolve()
    shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown
    return f"{shown.as_posix()} (verdict {data.get('verdict')}, channel.gds sha256 {next(iter(hashes.values()))[:12]})"


def generate(kit_name, run, out=None, folder=None):
    kit = load_kit(kit_name)
    run = Path(run)
    label = run_label(run)
    folder = folder or ROOT / "build" / "model" / kit_name
    lines = [
        f"* generated by python -m centroidcells.model --kit {kit_name} from the signoff run in {label}; do not edit",
        f"* behavioural model cards of the channel, one a corner, for the module {MODULE} of veriloga/channel.va",
    ]
    # every log is read before the first transfer run, so that a bad input fails at once
    found = {corner: characterisation(kit, run, corner, entry["vdd"]) for corner, entry in corners(kit_name).items()}
    fits = {}
    for corner, data in found.items():
        data["transfer"] = transfer(kit, run, corner, Path(folder) / corner)
        parameters, law, levels = fit(kit, data)
        fits[corner] = (parameters, law, levels)
        lines.append(f"* {corner}: reset levels within {law['level_error_mv']:.2f} mV, transfer within {law['read_error_pct']:.2f} %")
        lines.append(f".model {MODULE}_{corner} {MODULE}")
        lines += [f"+ {name}={value:.6e}" for name, value in parameters.items()]
    path = Path(out) if out else params_path(kit_name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path, fits


def model_cards(path):
    """The corners for which a parameter file holds a card."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: not found; python -m centroidcells.model --kit KIT writes it")
    return [line.split()[1].removeprefix(f"{MODULE}_") for line in path.read_text().splitlines()
            if line.startswith(".model ")]


# the comparison bench

def cases(kit):
    channel = kit.data["benches"]["channel"]
    read = channel["memory"]["read"]
    found = [{"name": f"dark{tag(current)}", "current": current, "photocurrent": 0.0, "signal": False}
             for current in channel["currents"]]
    for current in SIGNAL_LEVELS:
        for drop in SIGNAL_DROPS:
            found.append({"name": f"s{tag(current)}{drop * 1e3:g}m", "current": current, "signal": True,
                          "photocurrent": channel["photodiode"] * drop / (read - SIGNAL_START)})
    return found


def render(kit, corner, params):
    channel = kit.data["benches"]["channel"]
    memory = channel["memory"]
    edge = channel["phases"]["edge"]
    context = {
        "kit": kit, "corner": corner, "module": MODULE, "params": Path(params).resolve(),
        "clocks": channel_clocks(channel["phases"], [0.0]),
        "ibias": f"{channel['ibias']:g}", "photodiode": f"{channel['photodiode']:g}",
        "filter_r": f"{channel['filter']['r']:g}", "filter_c": f"{channel['filter']['c']:g}",
        "step": f"{memory['step']:g}", "max_step": f"{memory['max_step']:g}", "read": f"{memory['read']:g}",
        "start": f"{SIGNAL_START:g}", "start_edge": f"{SIGNAL_START + edge:g}",
        "cases": [{**case, "current": f"{case['current']:g}", "photocurrent": f"{case['photocurrent']:.6g}"}
                  for case in cases(kit)],
    }
    return environment(BENCHES).get_template("model.sp.j2").render(**context)


def row_limit(kit_name, row):
    """The max of one of the configuration's own rows."""
    path = ROOT / "signoff" / f"{kit_name}.toml"
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    for entry in rows:
        if entry.get("name") == row and "max" in entry:
            return float(entry["max"])
    raise ModelError(f"{path}: no max for row {row}")


def within(figure, limit):
    return 1 if figure <= limit else 0


def largest(differences):
    """The name and value of the largest difference; the first on a tie."""
    if not differences:
        raise ModelError("no case to compare")
    worst = differences[0]
    for entry in differences[1:]:
        if entry[1] > worst[1]:
            worst = entry
    return worst


def differences(kit, printed):
    """Read-current differences in % of the extracted read, and memory-error differences in nA."""
    reads, memories = [], []
    for case in cases(kit):
        extracted, model = printed[f"ext_{case['name']}_na"], printed[f"model_{case['name']}_na"]
        if case["signal"]:
            if extracted <= 0:
                raise ModelError(f"the extracted channel read {extracted:g} nA under signal in {case['name']}")
            reads.append((case["name"], abs(model - extracted) / extracted * 100))
        else:
            memories.append((case["name"], abs(model - extracted)))
    return reads, memories


def compare(kit_name, folder, header, netlist, corner, params=None, osdi=None):
    """Figures of the comparison at one corner. Without osdi the run takes signoff's start-up file, which
    loads the compiled model through [spice] osdi; with it, the deck loads that file itself."""
    kit = load_kit(kit_name)
    params = Path(params) if params else params_path(kit_name)
    if corner not in model_cards(params):
        raise ModelError(f"{params} holds no card for the corner {corner}")
    deck = with_models(render(kit, corner, params), header, netlist)
    folder = Path(folder)
    names = [f"{side}_{case['name']}_{unit}" for case in cases(kit) for side in ("ext", "model")
             for unit in ("na", "drop_mv")]
    try:
        if osdi is None:
            output = run_signoff_deck(deck, folder)
        else:
            output = run_own_deck(kit, deck, folder, osdi)
        printed = figures(output, names)
    except SimulationError as error:
        raise ModelError(str(error)) from None
    reads, memories = differences(kit, printed)
    result = dict(printed)
    for name, value in reads:
        result[f"read_{name}_pct"] = value
    for name, value in memories:
        result[f"memory_{name}_na"] = value
    result["read_pct"] = largest(reads)[1]
    result["memory_na"] = largest(memories)[1]
    result["read_pass"] = within(result["read_pct"], row_limit(kit_name, "model_read"))
    result["memory_pass"] = within(result["memory_na"], row_limit(kit_name, "model_memory"))
    return result


def run_signoff_deck(deck, folder):
    init = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    if not init.is_file() or OSDI.name not in init.read_text():
        raise ModelError(f"signoff's start-up file {init} does not load {OSDI.name}: the configuration needs it in [spice] osdi")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.sp").write_text(deck)
    # a start-up file of the run's own would hide signoff's, and with it the compiled model
    if (folder / ".spiceinit").exists():
        (folder / ".spiceinit").unlink()
    variables = dict(os.environ, OMP_NUM_THREADS="1")
    return run_tool(["ngspice", "-b", "model.sp"], folder, "model.out", SimulationError, NGSPICE_ERRORS,
                    NGSPICE_TIMEOUT, variables)


def run_own_deck(kit, deck, folder, osdi):
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(osdi).is_file():
        raise ModelError(f"{osdi}: not found; make {osdi} compiles it")
    title, rest = deck.split("\n", 1)
    # the osdi command goes in the deck, since run_deck writes the start-up file
    control = f".control\npre_osdi {Path(osdi).resolve()}\n.endc\n"
    return run_deck(kit, f"{title}\n{control}{rest}", folder, "model")


def environment_of_signoff():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not run by signoff: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m centroidcells.model", description=__doc__.split("\n\n")[0])
    parser.add_argument("--kit", required=True, choices=KITS)
    parser.add_argument("--run", help="the signoff run to fit from (default build/signoff/KIT)")
    parser.add_argument("--out", help="the parameter file (default veriloga/channel_KIT.params.spice)")
    parser.add_argument("--compare", action="store_true", help="the comparison bench, as signoff runs it")
    arguments = parser.parse_args(argv)
    try:
        if arguments.compare:
            where = environment_of_signoff()
            printed = compare(arguments.kit, where["SIGNOFF_DIR"], where["SIGNOFF_HEADER"], where["SIGNOFF_NETLIST"],
                              where["SIGNOFF_CORNER"], arguments.out)
            for name, value in printed.items():
                print(f"{name} = {value:.6g}")
            return 0
        run = Path(arguments.run) if arguments.run else ROOT / "build" / "signoff" / arguments.kit
        path, fits = generate(arguments.kit, run, arguments.out)
    except (ModelError, SimulationError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for corner, (parameters, law, levels) in fits.items():
        print(f"{corner}: reset levels within {law['level_error_mv']:.2f} mV, transfer within {law['read_error_pct']:.2f} %, "
              f"cpd {parameters['cpd'] * 1e15:.0f} fF, tau {parameters['tau'] * 1e9:.1f} ns")
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
