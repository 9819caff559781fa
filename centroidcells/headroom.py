"""Output-range limits of the cascode copiers of Large-Area Photosensing in CMOS, Appendix D.

Each transistor is a devices.Law (vt, beta, n).  The appendix uses one n for every
device; here each term takes the n of the transistor it belongs to, which reduces to
the printed equations when the n are equal.
"""
import math
from dataclasses import dataclass

from .devices import positive


@dataclass(frozen=True)
class Range:
    """A current range low <= I <= high in A; high may be infinite."""
    low: float
    high: float
    equation: str

    @property
    def empty(self):
        return self.low > self.high

    def __str__(self):
        if self.empty:
            return f"{self.equation}: empty range ({self.low:.3g} A above {self.high:.3g} A)"
        return f"{self.equation}: {self.low:.3g} A to {self.high:.3g} A"


def root_bound(k, v):
    """Currents meeting sqrt(I) k >= v, as (low, high).

    A negative right side gives no lower bound at all, which squaring v / k would hide.
    """
    if k > 0:
        return (0.0, math.inf) if v <= 0 else ((v / k) ** 2, math.inf)
    if k < 0:
        return (math.inf, 0.0) if v > 0 else (0.0, (v / k) ** 2)
    return (0.0, math.inf) if v <= 0 else (math.inf, 0.0)


def within(equation, *bounds):
    low = max(bound[0] for bound in bounds)
    high = min(bound[1] for bound in bounds)
    return Range(low, high, equation)


def at_least(k, v):
    return root_bound(k, v)


def at_most(k, v):
    return root_bound(-k, -v)


def saturation(law, current):
    """sqrt(2 I / (beta n)), the pinch-off voltage V_P of (D.2) with (D.3)."""
    return math.sqrt(2 * positive(current, "current") / (law.beta * law.n))


def overdrive(law, current):
    """sqrt(2 n I / beta), VGS - VT of (D.4)."""
    return math.sqrt(2 * law.n * positive(current, "current") / law.beta)


def k_sat(law):
    return math.sqrt(2 / (law.beta * law.n))


def k_over(law):
    return math.sqrt(2 * law.n / law.beta)


# dynamic output range, Appendix D.3

def st_output_voltage(t1, current):
    """(D.15)"""
    return saturation(t1, current)


def st_current_range():
    """(D.16)"""
    return Range(0.0, math.inf, "D.16")


def obc_output_voltage(t1, t2, current):
    """(D.17)"""
    return saturation(t1, current) + saturation(t2, current)


def obc_current_range():
    """(D.18)"""
    return Range(0.0, math.inf, "D.18")


def fbc_output_voltage(t2, current, v_r):
    """(D.19)"""
    return v_r - t2.vt - overdrive(t2, current) + saturation(t2, current)


def fbc_current_range(t1, t2, v_r):
    """(D.20): T1 saturated, V_P1 <= V_R - V_GS2."""
    return within("D.20", at_most(k_sat(t1) + k_over(t2), v_r - t2.vt))


def fbc_output_voltage_max(t1, t2, current, maximum):
    """(D.21), with V_R set for the largest current."""
    return (saturation(t1, maximum) + overdrive(t2, maximum)
            + saturation(t2, current) - overdrive(t2, current))


def rgc_output_voltage(t2, t3, current, reference):
    """(D.22)"""
    return t3.vt + overdrive(t3, reference) + saturation(t2, current)


def rgc_current_range(t1, t3, reference):
    """(D.23): T1 saturated, V_GS3 >= V_P1."""
    return within("D.23", at_most(k_sat(t1), t3.vt + overdrive(t3, reference)))


def rgc_output_voltage_max(t1, t2, current, maximum):
    """(D.24)"""
    return saturation(t1, maximum) + saturation(t2, current)


def grgc_output_voltage(t2, current, v_m):
    """(D.25)"""
    return v_m + saturation(t2, current)


def grgc_current_range(t1, v_m):
    """(D.26): T1 saturated, V_M >= V_P1."""
    return within("D.26", at_most(k_sat(t1), v_m))


def grgc_output_voltage_max(t1, t2, current, maximum):
    """(D.27)"""
    return saturation(t1, maximum) + saturation(t2, current)


# switched current copiers, Appendix D.5

def copy_voltage(t1, current):
    """(D.42): the output is forced to VGS of T1 in the copy phase."""
    return t1.vt + overdrive(t1, current)


def st_copy_range(t1):
    """(D.43) and (D.44): V_O,copy >= V_O,sat of the single transistor."""
    return within("D.44", at_most(k_sat(t1) - k_over(t1), t1.vt))


def obc_copy_range(t1, t2):
    """(D.45)"""
    return within("D.45", at_most(k_sat(t1) - k_over(t1) + k_sat(t2), t1.vt))


def fbc_copy_range(t1, t2, v_r):
    """(D.46): the copy condition with (D.19), and (D.20)."""
    copy = at_least(k_over(t1) + k_over(t2) - k_sat(t2), v_r - t1.vt - t2.vt)
    return within("D.46", copy, at_most(k_sat(t1) + k_over(t2), v_r - t2.vt))


def rgc_copy_range(t1, t2, t3, reference):
    """(D.47)"""
    copy = at_least(k_over(t1) - k_sat(t2), t3.vt + overdrive(t3, reference) - t1.vt)
    return within("D.47", copy, at_most(k_sat(t1), t3.vt + overdrive(t3, reference)))


def grgc_copy_range(t1, t2, v_m):
    """(D.48): with V_M at or below VT1 the copy phase sets no lower bound."""
    copy = at_least(k_over(t1) - k_sat(t2), v_m - t1.vt)
    return within("D.48", copy, at_most(k_sat(t1), v_m))


# the same circuits solved with the square law, for the 1 % definition of the comparison

@dataclass(frozen=True)
class Circuit:
    """One of the five configurations, T1's gate set by a diode-connected replica of T1.

    ceiling is the highest gate voltage of T2 that the regulating amplifier reaches.
    """
    name: str
    t1: object
    t2: object = None
    t3: object = None
    v_r: float = None
    reference: float = None
    v_m: float = None
    ceiling: float = math.inf


CONFIGURATIONS = ("st", "obc", "fbc", "rgc", "grgc")


def bisect(function, low, high, steps=100):
    """Root of a function that is not positive at low and not negative at high."""
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def cascode_current(circuit, gate, bias, v_out):
    def excess(v_n):
        return circuit.t1.current(gate, v_n) - circuit.t2.current(bias - v_n, v_out - v_n)

    v_n = bisect(excess, 0.0, v_out)
    return circuit.t1.current(gate, v_n)


def regulated_current(circuit, gate, target, v_out):
    """The amplifier holds n at target while T2's gate stays under the ceiling."""
    held = circuit.t1.current(gate, target)
    if v_out <= target:
        return cascode_current(circuit, gate, circuit.ceiling, v_out)
    top = circuit.t2.current(circuit.ceiling - target, v_out - target)
    if top >= held:
        return held
    return cascode_current(circuit, gate, circuit.ceiling, v_out)


def output_current(circuit, current_in, v_out):
    if circuit.name not in CONFIGURATIONS:
        raise ValueError(f"unknown configuration '{circuit.name}'")
    gate = circuit.t1.vgs(current_in)
    if v_out <= 0:
        return 0.0
    if circuit.name == "st":
        return circuit.t1.current(gate, v_out)
    if circuit.name == "obc":
        bias = circuit.t2.vt + overdrive(circuit.t2, current_in) + saturation(circuit.t1, current_in)
        return cascode_current(circuit, gate, bias, v_out)
    if circuit.name == "fbc":
        return cascode_current(circuit, gate, circuit.v_r, v_out)
    if circuit.name == "rgc":
        target = circuit.t3.vgs(circuit.reference)
    else:
        target = circuit.v_m
    return regulated_current(circuit, gate, target, v_out)


def model_voltage_limit(circuit, current_in, top=10.0, within_share=0.01):
    """Lowest output voltage at which the square-law output current is within 1 % of its saturated value."""
    saturated = output_current(circuit, current_in, top)
    if saturated <= 0:
        raise ValueError(f"{circuit.name}: no output current at {top} V")
    return bisect(lambda v: output_current(circuit, current_in, v) - (1 - within_share) * saturated, 0.0, top)


def model_current_limit(circuit, v_out, low, high, within_share=0.01, points=400):
    """Highest input current up to which the square-law output stays within 1 % of it; inf past high."""
    positive(low, "current")
    ratio = output_current(circuit, low, v_out) / low
    if ratio <= 0:
        raise ValueError(f"{circuit.name}: no output current at {low:g} A and {v_out} V")

    def shortfall(current):
        return (1 - within_share) * ratio * current - output_current(circuit, current, v_out)

    previous = low
    for step in range(1, points + 1):
        current = low * (high / low) ** (step / points)
        if shortfall(current) > 0:
            return bisect(shortfall, previous, current)
        previous = current
    return math.inf
