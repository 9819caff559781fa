"""The channel's noise bench: trnoise sources sized from .noise, double-sampled reads and the two self-checks."""
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares
from scipy.stats import chi2

from .benches import BENCHES, channel_clocks, channel_context, locked_limit
from .kits import KITS, load_kit
from .netlist import environment
from .sim import SimulationError, figures, run_deck, with_models

BOLTZMANN = 1.380649e-23
CONFIDENCE = 0.95
LEVELS = (1e-6, 10e-6)
# instance of the channel in the spectra deck: the copy phase and the hold phase
COPY, HOLD = "xc", "xh"
# bench elements of the spectra deck are noiseless; any other noisy element is a channel device
DEVICE = re.compile(r"^onoise[._]([a-z]+)\.(x[ch])\.(.+?)\.[^.]+$")
SUMMARY = {"onoise_spectrum", "inoise_spectrum", "frequency", "onoise_total", "inoise_total"}

# channel device paths (below the channel instance) and their label in the breakdown
LABELS = (
    (r"xpair\.xma\d+", "Mrep"),
    (r"xpair\.xmb\d+", "Mg"),
    (r"xpair\.xmd\d+", "pair dummies"),
    (r"xmgc", "Mgc"),
    (r"xmpb|xmcb|xbias\..+", "cascode bias"),
    (r"xreset\..+", "reset gate"),
    (r"xread\..+", "read gate"),
    (r"xcopier\.xgrgc\.xt1", "T1"),
    (r"xcopier\.xgrgc\.xt2", "T2"),
    (r"xcopier\.xgrgc\.(xvt|xvb|xcm)(\..+)?", "V_M"),
    (r"xcopier\.xgrgc\..+", "gain stage"),
    (r"xcopier\.xswitch\..+", "sample switch"),
    (r"xcopier\.xcs\d+(\..+)?", "Cs"),
)
TRANSCONDUCTOR = ("Mrep", "Mg", "pair dummies", "rail dummies", "Mgc", "cascode bias", "reset gate")
COPIER = ("T1", "T2", "V_M", "gain stage", "sample switch", "Cs", "read gate")


class NoiseError(RuntimeError):
    pass



def read_raw(path):
    """Names and values (points x vectors) of a real ngspice raw file, binary or ascii; anything else fails."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path}: no raw file (the .noise run did not write it)")
    blob = path.read_bytes()
    names, points, count, kind, start = [], None, None, None, None
    lines = blob.split(b"\n")
    offset = 0
    for index, line in enumerate(lines):
        text = line.decode("latin-1").rstrip("\r")
        offset += len(line) + 1
        if text.startswith("Flags:") and "complex" in text:
            raise NoiseError(f"{path}: complex data, a noise run writes real spectra")
        if text.startswith("No. Variables:"):
            count = int(text.split(":")[1])
        elif text.startswith("No. Points:"):
            points = int(text.split(":")[1])
        elif text.startswith("Variables:"):
            if count is None:
                raise NoiseError(f"{path}: variables before their count")
            for entry in lines[index + 1:index + 1 + count]:
                parts = entry.decode("latin-1").split()
                if len(parts) < 3:
                    raise NoiseError(f"{path}: unreadable variable line {entry!r}")
                names.append(parts[1])
        elif text.startswith("Binary:") or text.startswith("Values:"):
            kind, start = text[:-1].lower(), offset
            break
    if kind is None or points is None or len(names) != count or not count:
        raise NoiseError(f"{path}: not an ngspice raw file with a header, variables and values")
    if kind == "binary":
        data = np.frombuffer(blob[start:], dtype="<f8")
        if data.size != points * count:
            raise NoiseError(f"{path}: {data.size} values, the header gives {points} x {count}")
        values = data.reshape(points, count)
    else:
        tokens = blob[start:].decode("latin-1").split()
        if len(tokens) != points * (count + 1):
            raise NoiseError(f"{path}: {len(tokens)} tokens, the header gives {points} x ({count} + 1)")
        try:
            values = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
        except ValueError:
            raise NoiseError(f"{path}: an unreadable value") from None
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{path}: a value is not finite")
    return names, values


def label(path, devices=None):
    for pattern, name in LABELS:
        if re.fullmatch(pattern, path):
            return name
    if devices and path in devices:
        return devices[path]
    raise NoiseError(f"no label for the channel device {path}: a new part needs its line in LABELS")


def role(terminals):
    """Label of a device of the extracted channel by the nets on its terminals (drain, gate, source and body,
    or the two plates of a capacitor), where the flattening keeps the schematic's net names."""
    nets = set(terminals)
    if len(terminals) == 2:
        if "xcopier_g1" in nets:
            return "Cs"
        return "V_M" if "xcopier_xgrgc_vm" in nets else "gain stage"
    drain, gate, source = terminals[:3]
    # dummies with every terminal on a rail carry no current; the pair's, the bias mirror's and the gain
    # stage's cannot be told apart here
    if nets <= {"vdd", "vss"}:
        return "rail dummies"
    for gates, name in ((("cp", "cpb"), "sample switch"), (("rd", "rdb"), "read gate"),
                        (("rst", "rstb"), "reset gate")):
        if gate in gates:
            return name
    if gate == "xcopier_g1":
        return "T1"
    if gate == "xcopier_xgrgc_vr" and "x" in (drain, source):
        return "T2"
    if gate == "xcopier_xgrgc_vmgen":
        return "V_M"
    if gate == "iset":
        return "Mrep"
    if gate == "pd":
        return "Mg"
    if gate == "vcasp" and "mg" in (drain, source):
        return "Mgc"
    if nets & {"nb", "vcasp"}:
        return "cascode bias"
    if gate == "ibias" or any(net.startswith("xcopier_") for net in nets):
        return "gain stage"
    raise NoiseError(f"no label for the extracted device on {' '.join(terminals)}")


def channel_netlist(path, cell="channel"):
    """The node of g1 and the labels of the channel's devices by name, for a schematic or an extracted netlist.

    The schematic's devices sit in subcircuits and take their labels from their paths; an extracted channel is
    flat, with g1 as xcopier_g1, and each device takes its label from its nets.
    """
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no netlist at {path}")
    lines, inside, found = [], False, False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside, found = True, True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside and words and not line.startswith(("*", "+")):
            lines.append(words)
    if not found:
        raise NoiseError(f"{path}: no subcircuit {cell}")
    instances = [words for words in lines if words[0].lower().startswith("x")]
    if any(words[0].lower() == "xcopier" for words in instances):
        return "xcopier.g1", {}
    devices = {}
    for words in instances:
        terminals = [word for word in words[1:] if "=" not in word][:-1]
        devices[words[0].lower()] = role([net.lower() for net in terminals])
    return "xcopier_g1", devices


def contributions(names, values, instance, devices=None):
    """Power spectra (V^2/Hz) by label of the devices of one channel instance, and the frequency and total.

    A device's total is the vector that no other vector name extends; the totals must add up to the output spectrum,
    which the other instance and the bench elements then cannot reach.
    """
    index = {name: column for column, name in enumerate(names)}
    for needed in ("frequency", "onoise_spectrum"):
        if needed not in index:
            raise NoiseError(f"no {needed} in the noise output")
    present = set(names)
    totals = {}
    for name in present - SUMMARY:
        parts = re.split(r"([._])", name)
        # a component extends a shorter name that is itself a vector (for example ..._flicker, ....id)
        if any("".join(parts[:cut]) in present and "".join(parts[:cut]).count(".") >= 3
               for cut in range(1, len(parts), 2)):
            continue
        totals[name] = values[:, index[name]] ** 2
    frequency = values[:, index["frequency"]]
    output = values[:, index["onoise_spectrum"]] ** 2
    found = {}
    others = np.zeros_like(output)
    for name, power in totals.items():
        match = DEVICE.match(name)
        if match and match.group(2) == instance:
            key = label(match.group(3), devices)
            found[key] = found.get(key, 0) + power
        else:
            others += power
    if not found:
        raise NoiseError(f"no device of instance {instance} in the noise output")
    mine = sum(found.values())
    if np.any(np.abs(mine + others - output) > 1e-3 * output + 1e-40):
        raise NoiseError("the device contributions do not add up to the output spectrum")
    if np.any(others > 1e-3 * output):
        raise NoiseError(f"more than 0.1 % of the output comes from outside instance {instance}")
    return frequency, found, output


def transfer(names, values):
    """|Z|^2 from the run's input source to its output, as onoise over inoise."""
    index = {name: column for column, name in enumerate(names)}
    for needed in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if needed not in index:
            raise NoiseError(f"no {needed} in the noise output")
    inoise = values[:, index["inoise_spectrum"]]
    if np.any(inoise <= 0):
        raise NoiseError("input-referred noise is not positive: the input does not reach the output")
    return values[:, index["frequency"]], (values[:, index["onoise_spectrum"]] / inoise) ** 2



def integrate(frequency, power):
    """Integral over frequency of a spectrum on a log grid, trapezoidal in log f."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("a spectrum needs rising frequencies")
    return float(np.trapezoid(np.asarray(power) * frequency, np.log(frequency)))


def above(frequency, power, low):
    """Integral of a spectrum from low up."""
    inside = np.asarray(frequency) >= low
    return integrate(np.asarray(frequency)[inside], np.asarray(power)[inside])


ALPHA = (0.2, 1.8)


def fit(frequency, power, band):
    """W, K and alpha of W + K / f^alpha fitted in log over the band, with W and K at least zero and alpha
    within the range trnoise draws (0 to 2, here 0.2 to 1.8); and the largest relative error inside the band."""
    frequency, power = np.asarray(frequency, dtype=float), np.asarray(power, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 4:
        raise NoiseError(f"fewer than four spectrum points from {band[0]:g} to {band[1]:g} Hz")
    f, p = frequency[inside], power[inside]
    if np.any(p <= 0) or not np.all(np.isfinite(p)):
        raise NoiseError("a source spectrum is not positive inside its fit band")

    def model(x):
        return np.exp(x[0]) + np.exp(x[1]) * f ** -x[2]

    def residual(x):
        return np.log(model(x)) - np.log(p)

    start = [math.log(p[-1]), math.log(max(p[0] * f[0] - p[-1] * f[0], p[-1] * f[0] * 1e-3)), 1.0]
    found = least_squares(residual, start, bounds=([-np.inf, -np.inf, ALPHA[0]], [np.inf, np.inf, ALPHA[1]]))
    white, flicker, alpha = math.exp(found.x[0]), math.exp(found.x[1]), float(found.x[2])
    worst = float(np.max(np.abs(model(found.x) / p - 1)))
    return white, flicker, alpha, worst


def flicker_amplitude(flicker, alpha, nt):
    """namp of trnoise for a one-sided K / f^alpha: Kasdin's sequence is 2 namp^2 nt^(1 - alpha) (2 pi f)^-alpha."""
    return math.sqrt(flicker * (2 * math.pi) ** alpha / (2 * nt ** (1 - alpha)))


def drawn_spectrum(na, namp, alpha, nt, frequency):
    """One-sided spectrum of trnoise(na nt alpha namp): white samples every nt and Kasdin's 1/f^alpha sequence,
    joined linearly, which shapes both by sinc^4(f nt)."""
    frequency = np.asarray(frequency, dtype=float)
    pink = 2 * namp ** 2 * nt ** (1 - alpha) * (2 * math.pi * frequency) ** -alpha
    return (2 * na ** 2 * nt + pink) * np.sinc(frequency * nt) ** 4



def spread(values):
    """Standard deviation with the mean removed (n - 1), and the mean; fewer than two values fail."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise NoiseError(f"a spread needs two finite reads, got {values.size}")
    return float(values.std(ddof=1)), float(values.mean())


def bound_factors(count, confidence=CONFIDENCE):
    """Factors from the standard deviation of count normal samples to its upper and lower one-sided bounds."""
    if count < 2:
        raise NoiseError("a bound needs two reads")
    freedom = count - 1
    return (math.sqrt(freedom / chi2.ppf(1 - confidence, freedom)),
            math.sqrt(freedom / chi2.ppf(confidence, freedom)))


def decides(deviation, count, limit):
    upper, lower = bound_factors(count)
    return deviation * upper <= limit or deviation * lower > limit


def stopping_count(reads, looks, limit):
    """Reads the rule uses: the first look whose bound decides against the limit among the reads given, else the
    last look's count, which a transient must then have reached."""
    for count in looks:
        if count > len(reads):
            break
        if decides(spread(reads[:count])[0], count, limit):
            return count
    return looks[-1]


def detrended_variance(values):
    """Variance about a least-squares line through equally spaced values (n - 2)."""
    values = np.asarray(values, dtype=float)
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise NoiseError(f"a detrended variance needs three finite values, got {values.size}")
    index = np.arange(values.size)
    slope, offset = np.polyfit(index, values, 1)
    residual = values - (slope * index + offset)
    return float(residual @ residual / (values.size - 2))


def detrend_weight(frequency, count, spacing):
    """Expected share of a spectrum's power at each frequency that stays after a line is fitted to count samples.

    For a complex exponential sampled every spacing s, the residual about the least-squares line through the
    samples, averaged over the samples and scaled by n / (n - 2) as the variance estimate is.
    """
    index = np.arange(count)
    centred = index - index.mean()
    phase = np.exp(2j * np.pi * np.outer(np.asarray(frequency, dtype=float), index) * spacing)
    mean = phase.mean(axis=1)
    slope = (phase @ centred) / (centred @ centred)
    fitted = mean[:, None] + slope[:, None] * centred[None, :]
    residual = np.abs(phase - fitted) ** 2
    return residual.sum(axis=1) / (count - 2)


def agreement(measured, expected):
    """Deviation of a measured variance from the expected one, in percent of the expected."""
    if not expected > 0 or not np.isfinite(measured):
        raise NoiseError(f"cannot compare a variance of {measured} with {expected}")
    return abs(measured / expected - 1) * 100



@dataclass
class Source:
    white: float
    flicker: float
    alpha: float
    fit_error: float
    na: float
    namp: float
    boost: float

    def levels(self):
        return {"na": f"{self.na:.6g}", "namp": f"{self.namp:.6g}", "alpha": f"{self.alpha:.4g}"}

    def corner(self):
        """Frequency where the 1/f part equals the white level."""
        return (self.flicker / self.white) ** (1 / self.alpha) if self.white > 0 else math.inf


@dataclass
class Spectra:
    current: float
    frequency: np.ndarray
    hold: dict
    hold_total: np.ndarray
    copy: dict
    copy_total: np.ndarray
    mg_path: np.ndarray
    x_path: np.ndarray
    g1_path: np.ndarray
    mg_g1_path: np.ndarray
    gm1: float
    level: float

    def sources(self, values):
        """The three trnoise sources, each with the 1/f coefficient of its fit and a white level that gives,
        through its path, the variance that .noise gives its devices there.

        The copy loop passes noise to some 20 MHz, far above what a trnoise step of about 100 ns carries, so the
        transconductor's source, sized for the read filter, brings only part of Mg's sampled noise onto g1; the
        g1 source takes the rest, so that the held g1 has the variance of the copy-phase .noise of every device,
        at least kT/Cs.
        """
        nt = values["nt"]
        bands = values["bands"]
        frequency = self.frequency
        picked = {}
        for key, group, spectrum, path, band in (
                ("tc", TRANSCONDUCTOR, self.hold, self.mg_path, bands["hold"]),
                ("x", COPIER, self.hold, self.x_path, bands["hold"])):
            power = sum(spectrum.get(name, 0) for name in group)
            picked[key] = sized(frequency, power, path, band, above(frequency, power, band[0]), nt, band[0])
        floor = BOLTZMANN * values["kelvin"] / values["storage"]
        # the held g1 of one read is matched over the whole band of the run, since each copy samples it anew
        low = values["band"][0]
        total = max(above(frequency, self.copy_total, low), floor)
        tc = picked["tc"]
        carried = above(frequency, drawn_spectrum(tc.na, tc.namp, tc.alpha, nt, frequency) * self.mg_g1_path, low)
        power = sum(self.copy.get(name, 0) for name in COPIER)
        picked["g1"] = sized(frequency, power, self.g1_path, bands["copy"], total - carried, nt, low)
        return picked


def sized(frequency, power, path, band, target, nt, low):
    """A source whose spectrum at its node is power / path, fitted as W + K / f^alpha over the band, drawn with K
    and alpha and a white level that gives the target variance through the path from low up."""
    white, flicker, alpha, worst = fit(frequency, power / path, band)
    namp = flicker_amplitude(flicker, alpha, nt)
    above = frequency >= low
    frequency, path = frequency[above], path[above]
    pink = integrate(frequency, drawn_spectrum(0.0, namp, alpha, nt, frequency) * path)
    flat = integrate(frequency, drawn_spectrum(1.0, 0.0, alpha, nt, frequency) * path)
    if not target > pink:
        raise NoiseError(f"the 1/f part alone gives {pink:.4g} through the path, more than the {target:.4g} "
                         f"that .noise gives")
    na = math.sqrt((target - pink) / flat)
    return Source(white, flicker, alpha, worst, na, namp, 2 * na ** 2 * nt / white if white > 0 else math.inf)


def noise_values(kit):
    values = dict(kit.data["benches"]["channel"]["noise"])
    values["nt"] = 2.0 ** values["nt_power"]
    return values


def render(kit, template, **context):
    if "netlist" in context and "g1" not in context:
        context["g1"] = channel_netlist(context["netlist"])[0]
    return environment(BENCHES).get_template(template).render(kit=kit, **context)


def spectra(kit, current, folder, header, netlist):
    values = kit.data["benches"]["channel"]
    noise = noise_values(kit)
    deck = render(kit, "noise_spectra.sp.j2", current=f"{current:g}", ibias=f"{values['ibias']:g}",
                  photodiode=f"{values['photodiode']:g}", filter_r=f"{values['filter']['r']:g}",
                  filter_c=f"{values['filter']['c']:g}", header=header, netlist=netlist,
                  points=noise["points"], low=f"{noise['band'][0]:g}", high=f"{noise['band'][1]:g}")
    folder = Path(folder)
    try:
        output = run_deck(kit, deck, folder, "spectra")
    except SimulationError as error:
        raise NoiseError(f"noise spectra at {current:g} A: {error}") from None
    found = figures(output, ["level_v", "gm1_s"])
    _, devices = channel_netlist(netlist)
    frequency, hold, hold_total = contributions(*read_raw(folder / "hold_mg.raw"), HOLD, devices)
    _, copy, copy_total = contributions(*read_raw(folder / "copy_g1.raw"), COPY, devices)
    _, mg_path = transfer(*read_raw(folder / "hold_mg.raw"))
    _, x_path = transfer(*read_raw(folder / "hold_x.raw"))
    _, g1_path = transfer(*read_raw(folder / "copy_g1.raw"))
    _, mg_g1_path = transfer(*read_raw(folder / "copy_mg.raw"))
    r = values["filter"]["r"]
    # the hold runs are voltages at out; the filter resistor turns them into the output current's spectrum
    hold = {name: power / r ** 2 for name, power in hold.items()}
    return Spectra(current, frequency, hold, hold_total / r ** 2, copy, copy_total, mg_path / r ** 2,
                   x_path / r ** 2, g1_path, mg_g1_path, found["gm1_s"], found["level_v"])


def gain(kit, current, folder, header, netlist):
    """Gain of the channel in uS at a stored current, by the gain bench's own deck (its definition, R3)."""
    context = channel_context(kit, "gain")
    context["stored"] = f"{current:g}"
    text = environment(BENCHES).get_template("gain.sp.j2").render(**context)
    try:
        output = run_deck(kit, with_models(text, header, netlist), folder, "gain")
    except SimulationError as error:
        raise NoiseError(f"gain at {current:g} A: {error}") from None
    value = figures(output, ["gain_us"])["gain_us"]
    if not value > 0:
        raise NoiseError(f"gain at {current:g} A is {value:g} uS, not positive")
    return value


def read_plan(kit):
    """Start times of the reads, their read instants and the clocks of a transient of the last look's reads."""
    values = kit.data["benches"]["channel"]
    noise = noise_values(kit)
    phases = values["phases"]
    period = noise["read"] + noise["gap"]
    count = noise["looks"][-1]
    starts = [index * period for index in range(count)]
    reads = []
    for index, start in enumerate(starts, 1):
        upper, lower = bound_factors(index) if index >= 2 else (0.0, 0.0)
        reads.append({"index": index, "at": f"{start + noise['read']:.9g}",
                      "stop": f"{start + noise['read'] + noise['gap'] / 2:.9g}",
                      "look": index in noise["looks"], "upper": f"{upper:.9g}", "lower": f"{lower:.9g}"})
    return starts, reads, channel_clocks(phases, starts), starts[-1] + noise["read"]


def read_deck(kit, current, sources, limit_a, header, netlist, vdd):
    values = kit.data["benches"]["channel"]
    noise = noise_values(kit)
    _, reads, clocks, stop = read_plan(kit)
    return render(kit, "noise_read.sp.j2", current=f"{current:g}", ibias=f"{values['ibias']:g}",
                  photodiode=f"{values['photodiode']:g}", filter_r=f"{values['filter']['r']:g}",
                  filter_c=f"{values['filter']['c']:g}", header=header, netlist=netlist, clocks=clocks,
                  sources={key: source.levels() for key, source in sources.items()}, nt=f"{noise['nt']:.17g}",
                  vdd=f"{vdd:g}", reads=reads, looks=noise["looks"], limit_a=f"{limit_a:.6g}",
                  read_time=f"{noise['read']:g}", step=f"{noise['step']:g}", max_step=f"{noise['max_step']:g}",
                  stop=f"{stop:.9g}")


def parse_reads(output, looks, limit_a):
    """Read currents of a read deck; their count must be the one its stopping rule gives."""
    reads = {}
    for line in output.splitlines():
        match = re.match(r"^\s*read_(\d+)_a\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                reads[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise NoiseError(f"unreadable read line {line!r}") from None
    if "noise_done = 1" not in output:
        raise NoiseError("the read deck did not finish")
    count = len(reads)
    if sorted(reads) != list(range(1, count + 1)):
        raise NoiseError(f"reads {sorted(reads)} are not numbered from 1 without a gap")
    values = [reads[index] for index in range(1, count + 1)]
    if count < looks[0]:
        raise NoiseError(f"{count} reads, fewer than the first look's {looks[0]}")
    expected = stopping_count(values, looks, limit_a)
    if expected != count:
        raise NoiseError(f"the deck stopped after {count} reads, its rule stops after {expected}")
    return values


def level_figures(reads, gain_us):
    deviation, mean = spread(reads)
    upper, _ = bound_factors(len(reads))
    return {"input_uv": deviation * upper / (gain_us * 1e-6) * 1e6, "estimate_uv": deviation / (gain_us * 1e-6) * 1e6,
            "mean_na": mean * 1e9, "reads": len(reads)}


def read_record(path, column=1):
    """Time and one column of a wrdata file; a missing, short or unreadable record fails."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path}: no record (the transient did not write it)")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NoiseError(f"{path}: unreadable record: {error}") from None
    if data.shape[0] < 3 or data.shape[1] <= column or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: a record needs three finite rows of time and value")
    return data[:, 0], data[:, column]


def check_clocks(phases, cycles, hold):
    """Clocks and read instants of the g1 record: reads as the bench's (reset, then copy), with holds of hold s.

    g1 is read 10 ns before rd falls for the next read, at the end of each hold.
    """
    period = phases["hold_start"] + hold
    starts = [index * period for index in range(cycles)]
    reads = [start + period - 10e-9 - phases["edge"] - (phases["hold_start"] - phases["copy_end"]) for start in starts]
    return channel_clocks(phases, starts), reads


def check_deck(kit, what, current, sources, header, netlist, vdd):
    values = kit.data["benches"]["channel"]
    noise = noise_values(kit)
    check = noise["check"]
    common = dict(current=f"{current:g}", ibias=f"{values['ibias']:g}", photodiode=f"{values['photodiode']:g}",
                  filter_r=f"{values['filter']['r']:g}", filter_c=f"{values['filter']['c']:g}", header=header,
                  netlist=netlist, sources={key: source.levels() for key, source in sources.items()},
                  nt=f"{noise['nt']:.17g}", vdd=f"{vdd:g}", what=what, max_step=f"{noise['max_step']:g}")
    if what == "static":
        start, stop = check["static_start"], check["static_start"] + check["static_record"]
        clocks = channel_clocks(values["phases"], [0.0])
        deck = render(kit, "noise_check.sp.j2", clocks=clocks, start=f"{start:g}", stop=f"{stop:.9g}",
                      step=f"{check['static_step']:g}", probe="i(vmiddut)", record="static.txt", **common)
        return deck, (start, stop)
    clocks, reads = check_clocks(values["phases"], check["cycles"], check["hold"])
    deck = render(kit, "noise_check.sp.j2", clocks=clocks, cycles=check["cycles"],
                  hold=f"{check['hold']:g}", stop=f"{reads[-1] + check['g1_step']:.9g}", step=f"{check['g1_step']:g}",
                  probe=f"v(xdut.{channel_netlist(netlist)[0]})", record="g1.txt", **common)
    return deck, reads


def static_check(time, current, start, stop, frequency, spectrum):
    """(measured, expected) variance of the output current about its line over the record from start to stop.

    The record is on a uniform grid; the expected value integrates the hold-phase .noise spectrum of the output
    current, weighted by the share of each frequency that stays after a line is fitted to the record.
    """
    inside = (time >= start - 1e-15) & (time <= stop + 1e-15)
    values = current[inside]
    if values.size < 100:
        raise NoiseError(f"the static record holds {values.size} points from {start:g} to {stop:g} s")
    spacing = float(np.median(np.diff(time[inside])))
    measured = detrended_variance(values)
    expected = integrate(frequency, spectrum * detrend_weight(frequency, values.size, spacing))
    return measured, expected


def g1_check(time, g1, reads, spacing, frequency, spectrum, floor):
    """(measured, expected) variance of the held g1 about its line over the reads, and the held values.

    The expected value is the copy-phase .noise spectrum on g1, weighted by the share that stays after the line
    is fitted to samples one cycle apart, and at least kT/Cs.
    """
    if time[0] > reads[0] or time[-1] < reads[-1]:
        raise NoiseError("the g1 record does not cover every read")
    held = np.interp(reads, time, g1)
    measured = detrended_variance(held)
    expected = max(integrate(frequency, spectrum * detrend_weight(frequency, len(reads), spacing)), floor)
    return measured, expected, held


def corner_check(kit_name, folder, header, netlist, vdd, temp):
    """The two self-checks at 10 uA stored: the static record against .noise, and the held g1 against .noise."""
    kit = load_kit(kit_name)
    noise = noise_values(kit)
    noise["kelvin"] = temp + 273.15
    check = noise["check"]
    current = check["current"]
    folder = Path(folder)
    found = spectra(kit, current, folder / "spectra", header, netlist)
    sources = found.sources(noise)
    printed = {}
    deck, (start, stop) = check_deck(kit, "static", current, sources, header, netlist, vdd)
    try:
        run_deck(kit, deck, folder / "static", "static")
    except SimulationError as error:
        raise NoiseError(f"static record: {error}") from None
    time, output = read_record(folder / "static" / "static.txt")
    measured, expected = static_check(time, output, start, stop, found.frequency, found.hold_total)
    printed["static_rms_na"] = math.sqrt(measured) * 1e9
    printed["static_expected_na"] = math.sqrt(expected) * 1e9
    printed["static_error_pct"] = abs(math.sqrt(measured / expected) - 1) * 100
    deck, reads = check_deck(kit, "g1", current, sources, header, netlist, vdd)
    try:
        run_deck(kit, deck, folder / "g1", "g1")
    except SimulationError as error:
        raise NoiseError(f"g1 record: {error}") from None
    time, g1 = read_record(folder / "g1" / "g1.txt")
    floor = BOLTZMANN * noise["kelvin"] / noise["storage"]
    spacing = reads[1] - reads[0]
    measured, expected, _ = g1_check(time, g1, reads, spacing, found.frequency, found.copy_total, floor)
    printed["g1_rms_uv"] = math.sqrt(measured) * 1e6
    printed["g1_expected_uv"] = math.sqrt(expected) * 1e6
    printed["g1_floor_uv"] = math.sqrt(floor) * 1e6
    printed["g1_error_pct"] = agreement(measured, expected)
    printed["g1_reads"] = len(reads)
    for key, source in sources.items():
        printed[f"{key}_boost"] = source.boost
        printed[f"{key}_fit_error_pct"] = source.fit_error * 100
        printed[f"{key}_alpha"] = source.alpha
    return printed


def larger(levels):
    """The level whose bound is the larger, which the row judges; the first on a tie."""
    if not levels:
        raise NoiseError("no stored level was read")
    judged = levels[0]
    for level in levels[1:]:
        if level["input_uv"] > judged["input_uv"]:
            judged = level
    return judged


def environment_of_signoff():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise NoiseError(f"not run by signoff: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def corner_noise(kit_name, folder, header, netlist, vdd, temp):
    """The noise figures of one corner, as name -> value."""
    kit = load_kit(kit_name)
    noise = noise_values(kit)
    noise["kelvin"] = temp + 273.15
    limit = locked_limit(kit, "noise")
    folder = Path(folder)
    printed = {}
    levels = []
    for current in LEVELS:
        tag = f"{current * 1e6:g}u"
        found = spectra(kit, current, folder / f"spectra_{tag}", header, netlist)
        sources = found.sources(noise)
        gain_us = gain(kit, current, folder / f"gain_{tag}", header, netlist)
        limit_a = limit * 1e-6 * gain_us * 1e-6
        deck = read_deck(kit, current, sources, limit_a, header, netlist, vdd)
        try:
            output = run_deck(kit, deck, folder / f"reads_{tag}", "reads")
        except SimulationError as error:
            raise NoiseError(f"reads at {current:g} A: {error}") from None
        reads = parse_reads(output, noise["looks"], limit_a)
        level = level_figures(reads, gain_us)
        printed[f"input_{tag}_uv"] = level["input_uv"]
        printed[f"estimate_{tag}_uv"] = level["estimate_uv"]
        printed[f"mean_{tag}_na"] = level["mean_na"]
        printed[f"reads_{tag}"] = level["reads"]
        printed[f"gain_{tag}_us"] = gain_us
        for key, source in sources.items():
            printed[f"{key}_white_{tag}_pa"] = math.sqrt(source.white) * 1e12
            printed[f"{key}_corner_{tag}_khz"] = source.corner() / 1e3
            printed[f"{key}_alpha_{tag}"] = source.alpha
        levels.append(level)
    judged = larger(levels)
    printed["input_uv"] = judged["input_uv"]
    printed["mean_na"] = judged["mean_na"]
    printed["reads"] = judged["reads"]
    return printed


def standalone(kit, folder, vdd, temp=27.0):
    """Header and netlist files of a run at tt outside signoff, as signoff writes them for a command."""
    from .library import blocks
    from .sim import model_lines
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    lines = model_lines(kit, "tt") + kit.data.get("capacitor_lines", []) + [f".temp {temp:g}", f".param vdd={vdd:g}"]
    header.write_text("* tt, outside signoff\n" + "\n".join(lines) + "\n")
    cell = next(block for block in blocks(kit) if block.name == "channel")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(part.netlist() for part in cell.tree()))
    return str(header), str(netlist)


def breakdown(kit_name, folder, vdd):
    """RST rows of the noise by device at tt, each referred to pd by the gain at its stored current."""
    kit = load_kit(kit_name)
    header, netlist = standalone(kit, folder, vdd)
    rows = []
    totals = []
    for current in LEVELS:
        tag = f"{current * 1e6:g}u"
        found = spectra(kit, current, Path(folder) / f"spectra_{tag}", header, netlist)
        gain_us = gain(kit, current, Path(folder) / f"gain_{tag}", header, netlist)
        gm = gain_us * 1e-6
        names = [name for _, name in LABELS]
        for name in names:
            hold = math.sqrt(integrate(found.frequency, found.hold.get(name, 0 * found.frequency))) / gm * 1e6
            copy = math.sqrt(integrate(found.frequency, found.copy.get(name, 0 * found.frequency))) * abs(found.gm1) / gm * 1e6
            rows.append((tag, name, hold, copy))
        hold = math.sqrt(integrate(found.frequency, found.hold_total)) / gm * 1e6
        copy = math.sqrt(integrate(found.frequency, found.copy_total)) * abs(found.gm1) / gm * 1e6
        totals.append((tag, gain_us, found.gm1 * 1e6, hold, copy))
    return rows, totals


def growth(kit_name, folder, vdd, holds=(100e-6, 1e-3, 10e-3)):
    """Hold-phase output noise after double sampling holds apart, referred to pd, at tt and each stored current:
    the .noise spectrum through the read filter weighted by 2 (1 - cos 2 pi f T), from 100 Hz up."""
    kit = load_kit(kit_name)
    header, netlist = standalone(kit, folder, vdd)
    found = []
    for current in LEVELS:
        tag = f"{current * 1e6:g}u"
        spectrum = spectra(kit, current, Path(folder) / f"spectra_{tag}", header, netlist)
        gm = gain(kit, current, Path(folder) / f"gain_{tag}", header, netlist) * 1e-6
        f = spectrum.frequency
        for hold in holds:
            weight = 2 * (1 - np.cos(2 * np.pi * f * hold))
            found.append((tag, hold, math.sqrt(integrate(f, spectrum.hold_total * weight)) / gm * 1e6))
    return found


def show(printed):
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m centroidcells.noise", description=__doc__.split("\n\n")[0])
    parser.add_argument("--kit", required=True, choices=KITS)
    parser.add_argument("--check", action="store_true", help="the two self-checks at tt")
    parser.add_argument("--breakdown", metavar="FOLDER", help="the noise by device at tt, outside signoff")
    parser.add_argument("--growth", metavar="FOLDER", help="the double-sampled hold noise for holds to 10 ms")
    arguments = parser.parse_args(argv)
    vdd = {"sky130": 1.62, "sg13g2": 1.08}.get(arguments.kit)
    try:
        if arguments.breakdown:
            rows, totals = breakdown(arguments.kit, arguments.breakdown, vdd)
            for row in rows:
                print(f"{row[0]} {row[1]:14s} hold {row[2]:8.2f} uV  copy {row[3]:8.2f} uV")
            for row in totals:
                print(f"{row[0]} total gain {row[1]:.2f} uS gm1 {row[2]:.2f} uS hold {row[3]:.2f} uV copy {row[4]:.2f} uV")
            return 0
        if arguments.growth:
            for tag, hold, value in growth(arguments.kit, arguments.growth, vdd):
                print(f"{tag} hold {hold * 1e6:g} us: {value:.2f} uV")
            return 0
        where = environment_of_signoff()
        run = corner_check if arguments.check else corner_noise
        printed = run(arguments.kit, where["SIGNOFF_DIR"], where["SIGNOFF_HEADER"], where["SIGNOFF_NETLIST"],
                      float(where["SIGNOFF_VDD"]), float(where["SIGNOFF_TEMP"]))
    except (NoiseError, SimulationError, KeyError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    show(printed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
