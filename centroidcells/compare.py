import math
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import devices, headroom, netlist
from .kits import load_kit
from .sim import SimulationError, figures, model_lines, run_deck

CORNERS = (("tt", 27), ("ss", -40), ("ff", 85))
TOLERANCE = 0.10
WITHIN = 0.01
EQUATIONS = {
    "st": ("D.15", "D.16"),
    "obc": ("D.17", "D.18"),
    "fbc": ("D.19", "D.20"),
    "rgc": ("D.22", "D.23"),
    "grgc": ("D.25", "D.26"),
}
PENDING_ROW = re.compile(r"^headroom:(\w+):(\w+)\s")


@dataclass(frozen=True)
class Row:
    configuration: str
    kit: str
    corner: str
    quantity: str
    closed_form: float
    equation: float
    simulation: float

    @property
    def error(self):
        return relative_error(self.equation, self.simulation)

    @property
    def missed(self):
        return not abs(self.error) <= TOLERANCE


def relative_error(equation, simulation):
    if math.isinf(equation) and math.isinf(simulation):
        return 0.0
    if math.isinf(equation) or math.isinf(simulation):
        return math.inf
    if not simulation > 0:
        raise ValueError(f"simulated limit {simulation!r} is not positive")
    return (equation - simulation) / simulation


def worst(rows):
    """The row furthest from simulation; the first of equals."""
    rows = list(rows)
    if not rows:
        raise ValueError("no rows to pick from")
    return max(rows, key=lambda row: abs(row.error))


def voltage_limit(voltage, current, upper=0.5, share=WITHIN):
    """Lowest output voltage above which the current stays within 1 % of a line through the upper part."""
    top = voltage >= voltage.max() * (1 - upper)
    if top.sum() < 5:
        raise ValueError("too few points in the upper part of the voltage sweep")
    slope, intercept = np.polyfit(voltage[top], current[top], 1)
    line = intercept + slope * voltage
    if not line[-1] > 0:
        raise ValueError("no saturated output current at the top of the voltage sweep")
    short = np.flatnonzero(current < (1 - share) * line)
    if len(short) and short.max() == len(voltage) - 1:
        raise ValueError("output current is short of its line at the top of the sweep")
    index = short.max() + 1 if len(short) else 0
    return float(voltage[index]), float(line[index])


def current_limit(current_in, current_out, fitted=4.0, share=WITHIN):
    """Highest input current up to which the output stays within 1 % of a line through the low end.

    The line is fitted from the lowest input current to `fitted` times it; inf when the
    whole sweep stays within.
    """
    low = current_in >= current_in.min()
    bottom = low & (current_in <= current_in.min() * fitted)
    if bottom.sum() < 3:
        raise ValueError("too few points at the low end of the current sweep")
    slope, intercept = np.polyfit(current_in[bottom], current_out[bottom], 1)
    if not slope > 0:
        raise ValueError("output current does not follow the input at the low end")
    short = np.flatnonzero(current_out < (1 - share) * (intercept + slope * current_in))
    if not len(short):
        return math.inf
    if short.min() == 0:
        raise ValueError("output current is short of its line at the start of the sweep")
    return float(current_in[short.min() - 1])


def ascending(x, y):
    order = np.argsort(x)
    return x[order], y[order]


def fresh(*folders):
    """Remove what an earlier run left in each folder, so that no old sweep file can be read."""
    for folder in folders:
        if Path(folder).exists():
            shutil.rmtree(folder)


def settings(kit):
    try:
        return dict(kit.data["headroom"])
    except KeyError:
        raise devices.FitError(f"{kit.name}: no [headroom] settings in the kit data") from None


def circuit_for(name, laws, values):
    t1, t2, t3 = laws["t1"], laws.get(f"t2_{name}"), laws["t3"]
    return headroom.Circuit(name, t1, t2, t3, v_r=values["v_r"], reference=values["reference"],
                            v_m=values["v_m"], ceiling=values["vdd"])


def closed_forms(name, circuit, values):
    current = values["current"]
    t1, t2, t3 = circuit.t1, circuit.t2, circuit.t3
    voltage = {
        "st": lambda: headroom.st_output_voltage(t1, current),
        "obc": lambda: headroom.obc_output_voltage(t1, t2, current),
        "fbc": lambda: headroom.fbc_output_voltage(t2, current, values["v_r"]),
        "rgc": lambda: headroom.rgc_output_voltage(t2, t3, current, values["reference"]),
        "grgc": lambda: headroom.grgc_output_voltage(t2, current, values["v_m"]),
    }[name]()
    span = {
        "st": headroom.st_current_range,
        "obc": headroom.obc_current_range,
        "fbc": lambda: headroom.fbc_current_range(t1, t2, values["v_r"]),
        "rgc": lambda: headroom.rgc_current_range(t1, t3, values["reference"]),
        "grgc": lambda: headroom.grgc_current_range(t1, values["v_m"]),
    }[name]()
    return voltage, span.high


def fit_sources(kit, size, corner, temp, folder, vds, window, sources):
    """Fits of one device size at each source voltage of sources (name to VSB), from one ngspice run.

    Each further VSB is swept in the same deck after an alter of vs, so the model library is
    loaded once. The sweep files are the same as from a deck of their own.
    """
    w, l = size
    device = kit.device("nmos")
    device.check(w, l, f"nmos {w:g}/{l:g}")
    low, high = window

    def deck(name, vsb):
        text = devices.render(kit, "device.sp.j2", device=device, w=w, l=l, corner=corner, temp=temp, vsb=vsb,
                              vds=vds, vgs=0, step=0.005, current=math.sqrt(low * high), sign=1,
                              models=model_lines(kit, corner))
        text = text.replace("transfer.txt", f"{name}_transfer.txt").replace("output.txt", f"{name}_output.txt")
        return text.replace('echo "vop = ', f'echo "vop_{name} = ')

    names = list(sources)
    lines = deck(names[0], sources[names[0]]).splitlines()
    end = lines.index("quit")
    for name in names[1:]:
        more = deck(name, sources[name]).splitlines()
        lines[end:end] = [f"alter vs dc = {sources[name]}"] + more[more.index("set wr_vecnames") + 1:more.index("quit")]
        end = lines.index("quit")
    folder = Path(folder)
    label = f"{kit.name} nmos {w:g}/{l:g} {corner} {temp} C"
    try:
        output = run_deck(kit, "\n".join(lines) + "\n", folder, "device")
        figures(output, [f"vop_{name}" for name in names])
    except SimulationError as error:
        raise devices.FitError(f"{label}: sweep failed: {error}") from None
    fits = {}
    for name in names:
        vgs, current = devices.read_sweep(folder / f"{name}_transfer.txt")
        drain, output_current = devices.read_sweep(folder / f"{name}_output.txt")
        n, slope_residual = devices.slope_factor(vgs, current, temp, devices.WEAK_INVERSION * w / l)
        vt, beta, residual = devices.strong_inversion(vgs, current, n, window)
        va = devices.early_voltage(drain, output_current)
        fits[name] = devices.Fit(devices.Law(vt, beta, n, va), kit.name, "nmos", w, l, corner, temp,
                                 sources[name], residual, slope_residual, tuple(window))
    return fits


def fit_laws(kit, corner, temp, folder, values):
    """Fits of T1, T3 and T2 at the source voltage it sits on in each cascode, in two ngspice runs."""
    window = tuple(values["fit_window"])
    vds = values["vdd"]

    def runs(wanted, round_name):
        # one run per device size; the same size and VSB is fitted once
        fits, groups = {}, {}
        for name, (size, vsb) in wanted.items():
            groups.setdefault(tuple(size), {}).setdefault(vsb, []).append(name)
        for number, (size, by_vsb) in enumerate(groups.items()):
            found = fit_sources(kit, size, corner, temp, folder / f"{round_name}_{number}", vds, window,
                                {names[0]: vsb for vsb, names in by_vsb.items()})
            for vsb, names in by_vsb.items():
                fits.update((name, found[names[0]]) for name in names)
        return fits

    first = {"t1": (values["t1"], 0.0), "t2_grgc": (values["t2"], round(values["v_m"], 3))}
    if values["t3"] != values["t1"]:
        first["t3"] = (values["t3"], 0.0)
    fits = runs(first, "first")
    fits.setdefault("t3", fits["t1"])
    t1, t3 = fits["t1"].law, fits["t3"].law
    sources = {
        "obc": headroom.saturation(t1, values["current"]),
        "fbc": headroom.saturation(t1, values["current"]),
        "rgc": t3.vgs(values["reference"]),
    }
    fits.update(runs({f"t2_{name}": (values["t2"], round(vsb, 3)) for name, vsb in sources.items()}, "second"))
    order = ("t1", "t3", "t2_obc", "t2_fbc", "t2_rgc", "t2_grgc")
    return {key: fits[key] for key in order}


def cascode_deck(kit, name, corner, temp, values, laws):
    t1, t2 = laws["t1"], laws.get(f"t2_{name}")
    obc = None
    if name == "obc":
        obc = {"vt": f"{t2.vt:.5g}", "n1": f"{t1.n:.5g}", "n2": f"{t2.n:.5g}",
               "beta1": f"{t1.beta:.5g}", "beta2": f"{t2.beta:.5g}"}
    low, high = values["sweep"]
    return devices.render(
        kit, "cascode.sp.j2", config=name, nmos=kit.device("nmos"), corner=corner, temp=temp,
        models=model_lines(kit, corner), vdd=values["vdd"], current=values["current"],
        t1=values["t1"], t2=values["t2"], t3=values["t3"], obc=obc, v_r=values["v_r"],
        reference=values["reference"], v_m=values["v_m"], gain=values["gain"], step=0.005,
        v_fixed=values["vdd"], sweep_low=low, sweep_high=high, sweep_step=low / 4)


def merged(kit, decks):
    """Several cascode decks as one, each circuit in a subcircuit of its own and its sweeps run in turn.

    The model library is then loaded once, which is most of the run time on SKY130.
    """
    head, bodies, commands = [], [], []
    for name, text in decks:
        lines = text.splitlines()
        control = lines.index(".control")
        netlist_start = next(index for index, line in enumerate(lines) if line.startswith("vdd "))
        if not head:
            head = [f"* {' '.join(name for name, _ in decks)} output sweeps in one run ({kit.name})",
                    *lines[1:netlist_start]]
        elif lines[1:netlist_start] != head[1:]:
            raise SimulationError(f"{name}: its deck header differs from the first deck's")
        block = f"x{name}"
        bodies += [f".subckt {name}_block", *lines[netlist_start:control], ".ends", f"{block} {name}_block"]
        for line in lines[lines.index("set wr_vecnames", control) + 1:lines.index("quit", control)]:
            line = re.sub(r"\bvout\b", f"v.{block}.vout", line)
            line = re.sub(r"\biin\b", f"i.{block}.iin", line)
            line = re.sub(r"\b(voltage|current)\.txt\b", rf"{name}_\1.txt", line)
            commands.append(line)
    return "\n".join([*head, *bodies, ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
                      *commands, "quit", ".endc", ".end"]) + "\n"


def simulate(kit, names, corner, temp, folder, values, laws):
    """Output-voltage and current limits of each configuration in names, from one ngspice run."""
    decks = [(name, cascode_deck(kit, name, corner, temp, values, laws)) for name in names]
    if len(decks) == 1:
        name, text = decks[0]
        files = {name: ("voltage.txt", "current.txt")}
    else:
        name, text = "cascodes", merged(kit, decks)
        files = {name: (f"{name}_voltage.txt", f"{name}_current.txt") for name in names}
    try:
        run_deck(kit, text, folder, name)
    except SimulationError as error:
        raise devices.FitError(f"{kit.name} {'+'.join(names)} {corner}: {error}") from None
    limits = {}
    for name, (voltage, current) in files.items():
        voltage = ascending(*devices.read_sweep(Path(folder) / voltage))
        current = ascending(*devices.read_sweep(Path(folder) / current))
        limits[name] = voltage_limit(*voltage), current_limit(*current)
    return limits


def characterise(kit_name, corner, temp, root):
    kit = load_kit(kit_name)
    values = settings(kit)
    unknown = set(values.get("shared_run", ())) - set(headroom.CONFIGURATIONS)
    if unknown:
        raise devices.FitError(f"{kit.name}: unknown configurations in shared_run: {', '.join(sorted(unknown))}")
    folder = Path(root) / kit.name / f"{corner}_{temp}"
    fresh(folder / "fits", folder / "cascodes", *(folder / name for name in headroom.CONFIGURATIONS))
    fits = fit_laws(kit, corner, temp, folder / "fits", values)
    laws = {key: fit.law for key, fit in fits.items()}
    rows = []
    label = f"{corner} {temp} C"
    low, high = values["sweep"]
    # the configurations a kit lists under shared_run share one ngspice run, the others run alone
    shared = list(values.get("shared_run", ()))
    limits = simulate(kit, shared, corner, temp, folder / "cascodes", values, laws) if shared else {}
    for name in headroom.CONFIGURATIONS:
        if name not in limits:
            limits.update(simulate(kit, [name], corner, temp, folder / name, values, laws))
    for name in headroom.CONFIGURATIONS:
        circuit = circuit_for(name, laws, values)
        (v_sim, i_sat), i_sim = limits[name]
        v_closed, i_closed = closed_forms(name, circuit, values)
        v_model = headroom.model_voltage_limit(circuit, i_sat)
        i_model = headroom.model_current_limit(circuit, values["vdd"], low, high)
        rows.append(Row(name, kit.name, label, "V_O limit (V)", v_closed, v_model, v_sim))
        rows.append(Row(name, kit.name, label, "I_O limit (uA)", i_closed * 1e6, i_model * 1e6,
                        i_sim * 1e6))
    return rows, fits


def design_point(kit_name, corner, temp, root):
    """SG13G2 copier point: T1 in triode at V_M, copy voltage against the triode law of (D.1)."""
    kit = load_kit(kit_name)
    values = settings(kit)
    point = values.get("design")
    if point is None:
        return []
    folder = Path(root) / kit.name / f"{corner}_{temp}" / "design"
    fresh(folder)
    rows = []
    law = devices.fit(kit, "nmos", *point["t1"], corner, temp, folder / "t1", values["vdd"],
                      tuple(values["fit_window"])).law
    for current in point["currents"]:
        triode = law.vt + current / (law.beta * point["v_m"]) + law.n * point["v_m"] / 2
        simulated = copy_voltage(kit, point, corner, temp, folder / f"copy_{current:g}", current)
        rows.append((kit.name, f"{corner} {temp} C", current, point["v_m"], law.vt, triode, simulated))
    return rows


def copy_voltage(kit, point, corner, temp, folder, current):
    deck = "\n".join([
        f"* T1 copy voltage with its drain held at V_M ({kit.name})",
        *model_lines(kit, corner),
        f".temp {temp}",
        f"vn n 0 dc {point['v_m']}",
        "vg g 0 dc 0.3",
        f"XT1 n g 0 0 {kit.device('nmos').name} {kit.size(*point['t1'])}",
        ".control",
        "set noaskquit",
        "dc vg 0 1 0.001",
        f"meas dc copy when i(vn)={-current}",
        'echo "copy = $&copy"',
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    output = run_deck(kit, deck, folder, "copy")
    return figures(output, ["copy"])["copy"]


MIRROR = "mirror_cascode_cc_n"


def swept(kit, deck, folder, cell, corner, name):
    """Run a cell's output sweep in folder/sweep and return the one figure it prints."""
    try:
        output = run_deck(kit, deck, folder / "sweep", cell)
        return figures(output, [name])[name]
    except SimulationError as error:
        raise devices.FitError(f"{kit.name} {cell} {corner}: {error}") from None


def cascode_mirror(kit_name, corner, temp, root):
    """The wide-swing NMOS cascode mirror at 10 uA with its bench's fixed cascode bias, against (D.19)."""
    kit = load_kit(kit_name)
    values = settings(kit)
    bench = kit.data["benches"]["mirror"]
    current, offset = bench["currents"][0], bench["vcas"]["n"][0]
    sizes = kit.cell("mirror_n")
    folder = Path(root) / kit.name / f"{corner}_{temp}" / "mirror"
    fresh(folder)
    window = tuple(values["fit_window"])
    lower = devices.fit(kit, "nmos", sizes["w"], sizes["l"], corner, temp, folder / "mirror_fit",
                        values["vdd"], window)
    source = headroom.saturation(lower.law, current)
    upper = devices.fit(kit, "nmos", sizes["cascode_w"], sizes["cascode_l"], corner, temp,
                        folder / "cascode_fit", values["vdd"], window, round(source, 3))
    deck = "\n".join([
        f"* {MIRROR}: output sweep at {current:g} A, cascode gates {offset} V above the input ({kit.name})",
        *model_lines(kit, corner),
        f".temp {temp}",
        netlist.render(kit, MIRROR),
        f"vdd vdd 0 dc {values['vdd']}",
        f"iin vdd in dc {current}",
        f"vcas vcas shift dc {offset}",
        "ecas shift 0 in 0 1",
        f"vout out 0 dc {values['vdd']}",
        f"X1 in out vcas 0 {MIRROR}",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        'echo "input = $&v(in)"',
        f"dc vout 0 {values['vdd']} 0.005",
        "wrdata voltage.txt -i(vout)",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    v_r = swept(kit, deck, folder, MIRROR, corner, "input") + offset
    circuit = headroom.Circuit("fbc", lower.law, upper.law, v_r=v_r, ceiling=values["vdd"])
    simulated, saturated = voltage_limit(*ascending(*devices.read_sweep(folder / "sweep" / "voltage.txt")))
    closed = headroom.fbc_output_voltage(upper.law, current, v_r)
    model = headroom.model_voltage_limit(circuit, saturated)
    return [Row(MIRROR, kit.name, f"{corner} {temp} C", "V_O limit (V)", closed, model, simulated)]


def grgc_cell(kit_name, corner, temp, root):
    """The grgc cell at 10 uA: its lowest x within 1 % against the square-law GRGC at its own V_M."""
    kit = load_kit(kit_name)
    values = settings(kit)
    sizes = kit.cell("grgc")
    bench = kit.data["benches"]["grgc"]
    current = bench["currents"][0]
    vdd = {"sky130": 1.62, "sg13g2": 1.08}[kit.name]
    folder = Path(root) / kit.name / f"{corner}_{temp}" / "grgc"
    fresh(folder)
    low, high = bench["g1_sweep"]
    deck = "\n".join([
        f"* grgc: lowest x at {current:g} A ({kit.name})",
        *model_lines(kit, corner),
        *kit.data.get("capacitor_lines", []),
        f".temp {temp}",
        netlist.render(kit, "matched_pair"),
        netlist.render(kit, "grgc"),
        f"vdd vdd 0 dc {vdd}",
        f"ibias ibias 0 dc {bench['ibias']}",
        f"vg1 g1 0 dc {low}",
        f"vx x 0 dc {vdd / 2}",
        "X1 g1 x ibias vdd 0 grgc",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vg1 {low} {high} 0.004",
        f"meas dc gate when i(vx)={-current}",
        "set stored = $&gate",
        "alter vg1 dc = $stored",
        "op",
        'echo "reference = $&v(x1.vm)"',
        f"dc vx {vdd / 2} 0 -0.002",
        "wrdata voltage.txt -i(vx)",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    v_m = swept(kit, deck, folder, "grgc", corner, "reference")
    window = tuple(values["fit_window"])
    t1 = devices.fit(kit, "nmos", *sizes["t1"], corner, temp, folder / "t1_fit", values["vdd"], window).law
    t2 = devices.fit(kit, "nmos", *sizes["t2"], corner, temp, folder / "t2_fit", values["vdd"], window,
                     round(v_m, 3)).law
    simulated, saturated = voltage_limit(*ascending(*devices.read_sweep(folder / "sweep" / "voltage.txt")))
    circuit = headroom.Circuit("grgc", t1, t2, v_m=v_m, ceiling=vdd)
    model = headroom.model_voltage_limit(circuit, saturated)
    closed = headroom.grgc_output_voltage(t2, current, v_m)
    return [Row("grgc_cell", kit.name, f"{corner} {temp} C", "V_O limit (V)", closed, model, simulated)]


def run_task(task):
    kind, kit_name, corner, temp, root = task
    if kind == "compare":
        rows, fits = characterise(kit_name, corner, temp, root)
        # t3 is t1 when both have one size; t2_obc and t2_fbc share one fit but keep a row each
        listed = [fit for key, fit in fits.items() if not (key == "t3" and fit is fits["t1"])]
        return kind, rows, listed
    if kind == "mirror":
        return kind, cascode_mirror(kit_name, corner, temp, root), []
    if kind == "grgc":
        return "mirror", grgc_cell(kit_name, corner, temp, root), []
    return kind, design_point(kit_name, corner, temp, root), []


def run_all(kits, root, jobs):
    tasks = [(kind, kit, corner, temp, str(root)) for kit in kits for corner, temp in CORNERS
             for kind in ("compare", "design")]
    tasks += [(kind, kit, *CORNERS[0], str(root)) for kit in kits for kind in ("mirror", "grgc")]
    # the long runs go first, so that the short ones fill in at the end; results keep the order of tasks
    rank = {"compare": 0, "mirror": 1, "grgc": 1, "design": 2}
    started = sorted(tasks, key=lambda task: (kits.index(task[1]), rank[task[0]]))
    rows, fits, design, mirrors = [], [], [], []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {task: pool.submit(run_task, task) for task in started}
        for kind, found, fitted in (futures[task].result() for task in tasks):
            if kind == "compare":
                rows += found
                fits += fitted
            elif kind == "mirror":
                mirrors += found
            else:
                design += found
    return rows, fits, design, mirrors


def pending_rows(path):
    listed = set()
    for line in Path(path).read_text().splitlines():
        match = PENDING_ROW.match(line)
        if match:
            listed.add((match.group(1), match.group(2)))
    return listed


def against_pending(rows, listed):
    """Misses not in the pending list, and pending rows with no miss behind them."""
    missed = {(row.configuration, row.kit) for row in rows if row.missed}
    compared = {(row.configuration, row.kit) for row in rows}
    return sorted(missed - listed), sorted((listed & compared) - missed)


def figure(value, digits=3):
    return "none" if math.isinf(value) else f"{value:.{digits}g}"


def percent(value):
    return "n/a" if math.isinf(value) else f"{value * 100:+.1f} %"


def table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + lines:
        out.append(f"   * - {row[0]}")
        out += [f"     - {cell}" for cell in row[1:]]
    return out


def report(rows, fits, design, run, mirrors=()):
    lines = [
        "Headroom equations against simulation",
        "=====================================",
        "",
        f"This page is generated by ``make headroom`` (``centroidcells headroom``, centroidcells/compare.py) and was written by {run}.",
        "Do not edit it: rerun the command.",
        "",
        "Each configuration of Large-Area Photosensing in CMOS (Appendix D.3) is built from the kit's NMOS with ideal bias and amplifier sources and swept in ngspice.",
        "The simulated output-voltage limit is the lowest output voltage above which the output current stays within 1 % of a line fitted to the upper half of the voltage sweep.",
        "The simulated current limit is the highest input current up to which the output current stays within 1 % of a line fitted to the low end of the current sweep, with the output at the supply.",
        "The equation column applies the same 1 % definition to the same circuit solved with the square law of (D.1) and (D.3), using the fitted parameters below.",
        "For a single transistor that is 0.9 V_P.",
        "The closed-form column is the appendix's own limit, which marks saturation of T2 rather than a 1 % loss of current.",
        f"A row misses when the equation is more than {TOLERANCE * 100:.0f} % from simulation.",
        "",
        "Comparison",
        "----------",
        "",
    ]
    body = []
    for row in rows:
        body.append([row.configuration, row.kit, row.corner, row.quantity, EQUATIONS[row.configuration][
            0 if row.quantity.startswith("V") else 1] + " " + figure(row.closed_form),
            figure(row.equation), figure(row.simulation), percent(row.error),
            "miss" if row.missed else "within"])
    lines += table(["configuration", "kit", "corner", "quantity", "closed form", "equation (1 %)",
                    "simulation", "error", "result"], body)
    lines += ["", "Fitted parameters", "-----------------", "",
              "VT and beta come from a relative least-squares fit of (D.3) over the current window, n from the steepest subthreshold slope and V_A from the upper half of the output sweep.",
              "The residual is the rms relative current error of the (D.3) fit.", ""]
    body = []
    for fit in fits:
        law = fit.law
        body.append([fit.kit, f"{fit.corner} {fit.temp} C", f"{fit.w:g}/{fit.l:g}", f"{fit.vsb:g}",
                     f"{law.vt:.3f}", f"{law.beta * 1e6:.1f}", f"{law.n:.3f}", f"{law.va:.1f}",
                     f"{fit.residual * 100:.1f} %"])
    lines += table(["kit", "corner", "W/L (um)", "VSB (V)", "VT (V)", "beta (uA/V2)", "n", "V_A (V)",
                    "residual"], body)
    if design:
        lines += ["", "SG13G2 design point", "-------------------", "",
                  "T1 of the SG13G2 copier works in triode with its drain at V_M.",
                  "Its copy voltage is compared with the triode law of (D.1), VGS = VT + I / (beta V_M) + n V_M / 2, with the fit of the same device.",
                  "V_M is below VT1 at every corner, so (D.48) sets no lower current bound here.", ""]
        body = [[kit, corner, f"{current * 1e6:g}", f"{v_m:g}", f"{vt:.3f}", f"{triode:.3f}",
                 f"{simulated:.3f}", percent(relative_error(triode, simulated))]
                for kit, corner, current, v_m, vt, triode, simulated in design]
        lines += table(["kit", "corner", "current (uA)", "V_M (V)", "VT1 (V)", "triode law (V)",
                        "simulation (V)", "error"], body)
    if mirrors:
        lines += ["", "Cells", "-----", "",
                  f"The wide-swing NMOS cascode mirror ({MIRROR}) holds its cascode gates at a fixed offset above its input, so during the output sweep it is the fixed biased cascode of (D.19), compared at 10 uA.",
                  "The grgc cell is compared with the GRGC at its own V_M, read from the same run, with the amplifier's ceiling at the supply.",
                  "Every device is fitted at its own size, a cascode at the source voltage it sits on.", ""]
        body = [[row.configuration, row.kit, row.corner, f"{'D.19' if row.configuration == MIRROR else 'D.25'} {figure(row.closed_form)}",
                 figure(row.equation), figure(row.simulation), percent(row.error),
                 "miss" if row.missed else "within"] for row in mirrors]
        lines += table(["cell", "kit", "corner", "closed form", "equation (1 %)", "simulation", "error", "result"], body)
    return "\n".join(lines) + "\n"


def describe_run():
    def git(*words):
        done = subprocess.run(["git", *words], capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else ""

    commit = git("rev-parse", "--short", "HEAD") or "an unknown commit"
    dirty = " with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no") else ""
    return f"the run on commit {commit}{dirty}"


def main(kits, root, out, pending, jobs):
    rows, fits, design, mirrors = run_all(kits, root, jobs)
    text = report(rows, fits, design, describe_run(), mirrors)
    rows = rows + mirrors
    Path(out).write_text(text)
    for row in rows:
        print(f"headroom {row.kit} {row.configuration} {row.corner} {row.quantity}: equation "
              f"{figure(row.equation)}, simulation {figure(row.simulation)}, {percent(row.error)}"
              f"{' miss' if row.missed else ''}")
    for pair in sorted({(row.configuration, row.kit) for row in rows if row.missed}):
        bad = worst(row for row in rows if (row.configuration, row.kit) == pair)
        print(f"headroom worst {pair[0]} {pair[1]}: {bad.quantity} at {bad.corner}, equation "
              f"{figure(bad.equation)} against {figure(bad.simulation)} simulated, {percent(bad.error)}")
    unlisted, stale = against_pending(rows, pending_rows(pending))
    for configuration, kit in unlisted:
        print(f"headroom: {configuration} on {kit} misses and has no headroom:{configuration}:{kit} row in {pending}")
    for configuration, kit in stale:
        print(f"headroom: {configuration} on {kit} is within {TOLERANCE * 100:.0f} % everywhere, but {pending} still lists it")
    missed = len({(row.configuration, row.kit) for row in rows if row.missed})
    verdict = "FAIL" if unlisted or stale else ("OPEN" if missed else "PASS")
    print(f"headroom: {verdict}, {len(rows)} comparisons, {missed} configuration and kit pairs miss, report {out}")
    return 1 if verdict == "FAIL" else 0
