import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from .netlist import environment
from .sim import SimulationError, figures, model_lines, run_deck

CHARACTERISATION = Path(__file__).resolve().parent.parent / "characterisation"
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
SIGNS = {"nmos": 1, "pmos": -1}
# upper end of the subthreshold stretch, per square of W/L
WEAK_INVERSION = 50e-9


class FitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Law:
    """Square-law device of Appendix D: I = beta / (2 n) (VGS - VT)^2 in saturation."""
    vt: float
    beta: float
    n: float
    va: float = math.inf

    def __post_init__(self):
        if not self.beta > 0:
            raise ValueError(f"beta must be positive, got {self.beta!r}")
        if not self.n > 0:
            raise ValueError(f"n must be positive, got {self.n!r}")

    def vgs(self, current):
        return self.vt + math.sqrt(2 * self.n * positive(current, "current") / self.beta)

    def pinch(self, current):
        """V_P of (D.2) at the given saturated current."""
        return math.sqrt(2 * positive(current, "current") / (self.beta * self.n))

    def current(self, vgs, vds):
        """Drain current of (D.1) and (D.3), zero below threshold."""
        overdrive = vgs - self.vt
        if overdrive <= 0 or vds <= 0:
            return 0.0
        if vds >= overdrive / self.n:
            return self.beta / (2 * self.n) * overdrive ** 2
        return self.beta * (overdrive * vds - self.n * vds ** 2 / 2)


@dataclass(frozen=True)
class Fit:
    law: Law
    kit: str
    role: str
    w: float
    l: float
    corner: str
    temp: float
    vsb: float
    residual: float
    slope_residual: float
    window: tuple


def positive(value, what):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ValueError(f"{what} must be positive, got {value!r}")
    return value


def read_sweep(path):
    """Two columns of a wrdata file with its header line; anything else fails."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"sweep file {path} not found")
    rows = []
    lines = path.read_text().splitlines()
    if not lines or len(lines[0].split()) != 2:
        raise FitError(f"{path}: no two-column header line")
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}:{number}: unreadable line {line!r}") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise FitError(f"{path}:{number}: unreadable line {line!r}")
        rows.append(values)
    if len(rows) < 10:
        raise FitError(f"{path}: {len(rows)} rows, too few for a fit")
    table = np.array(rows)
    return table[:, 0], table[:, 1]


def slope_factor(vgs, current, temp, ceiling, span=0.06):
    """n from the steepest subthreshold decade slope, with the rms residual of its line in ln(I)."""
    thermal = BOLTZMANN_OVER_CHARGE * (temp + 273.15)
    usable = current > 1e-13
    best = None
    for start in np.flatnonzero(usable):
        inside = usable & (vgs >= vgs[start]) & (vgs <= vgs[start] + span)
        if inside.sum() < 5 or current[inside].max() > ceiling:
            continue
        slope, offset = np.polyfit(vgs[inside], np.log(current[inside]), 1)
        if slope > 0 and (best is None or slope > best[0]):
            residual = float(np.sqrt(np.mean((np.log(current[inside]) - slope * vgs[inside] - offset) ** 2)))
            best = (slope, residual)
    if best is None:
        raise FitError(f"no subthreshold stretch between 0.1 pA and {ceiling:g} A in the transfer sweep")
    return 1 / (best[0] * thermal), best[1]


def strong_inversion(vgs, current, n, window):
    """VT and beta of I = beta / (2 n) (VGS - VT)^2 over a current window, by relative least squares."""
    low, high = window
    inside = (current >= low) & (current <= high)
    if inside.sum() < 5:
        raise FitError(f"only {int(inside.sum())} sweep points between {low:g} and {high:g} A")
    x, y = vgs[inside], current[inside]
    slope, offset = np.polyfit(x, np.sqrt(y), 1)
    if slope <= 0:
        raise FitError("sqrt(I) does not rise with VGS in the fit window")
    start = [-offset / slope, 2 * n * slope ** 2]

    def error(params):
        vt, beta = params
        return beta / (2 * n) * np.clip(x - vt, 0, None) ** 2 / y - 1

    found = optimize.least_squares(error, start, x_scale=[0.1, start[1]], max_nfev=200)
    if not found.success or found.x[1] <= 0:
        raise FitError(f"square-law fit did not converge: {found.message}")
    residual = float(np.sqrt(np.mean(found.fun ** 2)))
    return float(found.x[0]), float(found.x[1]), residual


def early_voltage(vds, current, upper=0.5):
    """V_A of a line I_sat (1 + V/V_A) through the upper part of an output sweep."""
    inside = vds >= vds.max() * (1 - upper)
    slope, intercept = np.polyfit(vds[inside], current[inside], 1)
    if slope <= 0 or intercept <= 0:
        raise FitError("output sweep does not rise in its upper part, so V_A is undefined")
    return float(intercept / slope)


def render(kit, template, **values):
    return environment(CHARACTERISATION).get_template(template).render(kit=kit, **values)


def sweep(kit, role, w, l, corner, temp, folder, vds, current, vsb=0.0, step=0.005):
    """Transfer and output sweeps of one kit device; returns the two (x, I) pairs."""
    device = kit.device(role)
    device.check(w, l, f"{role} {w:g}/{l:g}")
    deck = render(kit, "device.sp.j2", device=device, w=w, l=l, corner=corner, temp=temp, vsb=vsb,
                  vds=vds, vgs=0, step=step, current=current, sign=SIGNS[role],
                  models=model_lines(kit, corner))
    folder = Path(folder)
    try:
        output = run_deck(kit, deck, folder, "device")
        figures(output, ["vop"])
    except SimulationError as error:
        raise FitError(f"{kit.name} {role} {w:g}/{l:g} {corner} {temp} C: sweep failed: {error}") from None
    transfer = read_sweep(folder / "transfer.txt")
    output_sweep = read_sweep(folder / "output.txt")
    sign = SIGNS[role]
    return (sign * transfer[0], transfer[1]), (sign * output_sweep[0], output_sweep[1])


def fit(kit, role, w, l, corner, temp, folder, vds, window, vsb=0.0):
    """Square-law parameters of one device size at one corner, from its own sweeps."""
    low, high = window
    (vgs, current), (vds_sweep, output) = sweep(kit, role, w, l, corner, temp, folder, vds,
                                                math.sqrt(low * high), vsb)
    n, slope_residual = slope_factor(vgs, current, temp, WEAK_INVERSION * w / l)
    vt, beta, residual = strong_inversion(vgs, current, n, window)
    va = early_voltage(vds_sweep, output)
    return Fit(Law(vt, beta, n, va), kit.name, role, w, l, corner, temp, vsb, residual, slope_residual,
               tuple(window))
