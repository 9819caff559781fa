import cmath
import math
from pathlib import Path

import pytest

from centroidcells import benches
from centroidcells.sim import SimulationError, figures, run_deck

CASES = Path(__file__).parent / "cases"
VDD = {"sky130": 1.62, "sg13g2": 1.08}
# the stand-in's g1 for 10 uA sits inside the bench's search range of each kit
G10 = {"sky130": 0.7, "sg13g2": 0.5}
NAMES = ["gate_i10u", "gate_i1u", "vn_change_i10u_mv", "vn_change_i1u_mv", "vn_change_mv", "low_x_v",
         "stage_gain", "pm_gain_deg", "rout_mohm", "noise_n_nv", "noise_n_10k_nv", "noise_t2_gate_nv",
         "pm_copy_deg", "vm_v"]
TERMS = {"rising": lambda x, g1: 1e-5 * x * math.exp(20 * g1), "falling": lambda x, g1: 1e3 * x * math.exp(-20 * g1)}
BOLTZMANN = 1.380649e-23


def run(kit, stand_in, tmp_path):
    body = benches.render(kit, "grgc").split("\n", 1)[1]
    text = (CASES / stand_in).read_text() if stand_in else ""
    deck = f"* stand-in grgc\n.param vdd={VDD[kit.name]} g10={G10[kit.name]}\n" + text + body
    return figures(run_deck(kit, deck, tmp_path), NAMES)


def gain(frequency):
    return 1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e6))


@pytest.fixture(scope="module", params=["rising", "falling"])
def case(request, tmp_path_factory):
    from centroidcells.kits import load_kit

    found = {}
    for name in ("sky130", "sg13g2"):
        kit = load_kit(name)
        found[name] = run(kit, f"grgc_{request.param}.spice", tmp_path_factory.mktemp(f"{name}_{request.param}"))
    return request.param, found


def test_gate_and_change_of_n_in_both_orders(case):
    variant, found = case
    worst_levels = set()
    for name, values in found.items():
        half = VDD[name] / 2
        changes = {}
        for level, current in (("i10u", 10e-6), ("i1u", 1e-6)):
            # x at vdd/2 carries current - 1 nS * vdd/2 through the exponential law
            gate = G10[name] + 0.1 * math.log((current - 1e-9 * half) / 1e-5)
            assert values[f"gate_{level}"] == pytest.approx(gate, abs=1e-4)
            # n = (1000 vm - term) / 1001, and the term moves as x goes from vdd/2 to g1
            term = TERMS[variant]
            changes[level] = abs(term(gate, gate) - term(half, gate)) / 1001 * 1e3
            assert values[f"vn_change_{level}_mv"] == pytest.approx(changes[level], rel=0.02)
        assert values["vn_change_mv"] == pytest.approx(max(changes.values()), rel=0.02)
        worst_levels.add(max(changes, key=changes.get))
    # the rising stand-in is worst at 10 uA and the falling one at 1 uA on both kits
    assert worst_levels == ({"i10u"} if variant == "rising" else {"i1u"})


def test_lowest_x_and_output_resistance(case):
    _, found = case
    for name, values in found.items():
        half = VDD[name] / 2
        middle = 1e-5 + 1e-9 * half - 1e-9 * half

        def short(x):
            return 1e-5 * (1 - math.exp(-x / 0.03)) + 1e-9 * x - 0.99 * (middle + 1e-9 * half)

        low, high = 0.0, half
        for _ in range(60):
            low, high = (low, (low + high) / 2) if short((low + high) / 2) > 0 else ((low + high) / 2, high)
        assert values["low_x_v"] == pytest.approx(high, abs=1e-4)
        assert values["rout_mohm"] == pytest.approx(1000, rel=0.01)


def test_gain_loop_margin_against_its_two_poles(case):
    _, found = case
    low, high = 1e3, 1e7
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    margin = 180 + math.degrees(cmath.phase(gain(low)))
    for values in found.values():
        assert values["stage_gain"] == pytest.approx(1000, rel=0.001)
        assert values["pm_gain_deg"] == pytest.approx(margin, abs=0.5)


def test_copy_loop_margin_of_an_integrator(case):
    _, found = case
    # T = gm / (s Cs + Gx (1 + s R Cs)) with gm = 100 uS, Cs = 2 pF, R = 10 kohm and Gx = 1 nS
    def loop(frequency):
        s = 2j * math.pi * frequency
        return 1e-4 / (s * 2e-12 + 1e-9 * (1 + s * 1e4 * 2e-12))

    low, high = 1e5, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    margin = 180 + math.degrees(cmath.phase(loop(low)))
    for values in found.values():
        assert values["pm_copy_deg"] == pytest.approx(margin, abs=0.5)


def test_spot_noise_at_both_frequencies(case):
    _, found = case
    thermal = math.sqrt(4 * BOLTZMANN * 300.15)

    def density(frequency):
        # 100 kohm on V_M behind its 100 kHz pole, 1 Mohm and 1 kohm in the two stages, all seen at n
        stage = 1000 / (1 + 1j * frequency / 1e3)
        denominator = 1 + 1j * frequency / 1e6 + stage
        reference = thermal * math.sqrt(1e5) / (1 + 1j * frequency / 1e5) * stage / denominator
        first = thermal * math.sqrt(1e6) / (1 + 1j * frequency / 1e3) / denominator
        second = thermal * math.sqrt(1e3) / denominator
        return math.sqrt(abs(reference) ** 2 + abs(first) ** 2 + abs(second) ** 2) * 1e9

    for values in found.values():
        assert values["noise_n_10k_nv"] == pytest.approx(density(1e4), rel=0.03)
        assert values["noise_n_nv"] == pytest.approx(density(1e6), rel=0.03)
        assert values["noise_t2_gate_nv"] == pytest.approx(values["noise_n_nv"], rel=0.01)
        assert values["vm_v"] == pytest.approx(0.1, abs=1e-6)


def test_bench_without_its_cell_fails(kit, tmp_path):
    with pytest.raises(SimulationError):
        run(kit, None, tmp_path)
