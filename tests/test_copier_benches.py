import math
from pathlib import Path

import pytest

from centroidcells import benches
from centroidcells.sim import SimulationError, figures, run_deck

CASES = Path(__file__).parent / "cases"
VDD = {"sky130": 1.62, "sg13g2": 1.08}
# the stand-ins pass no current at x = 0, so Newton is started near their copy voltage, for every copier of the bench
START = ".nodeset v(x)=0.5 v(xdut.g1)=0.5 v(xrstep)=0.5 v(xrstep.g1)=0.5 v(xrtwin)=0.5 v(xrtwin.g1)=0.5\n"


def run(kit, bench, stand_in, tmp_path, names, start=""):
    body = benches.render(kit, bench).split("\n", 1)[1]
    text = (CASES / stand_in).read_text() if stand_in else ""
    deck = f"* stand-in copier\n.param vdd={VDD[kit.name]}\n{start}" + text + body
    return figures(run_deck(kit, deck, tmp_path), names)


def leak_errors(growing):
    # g1 = I / 10 uA per volt; a leak of 20 pS on 2 pF moves it at 10 per second for about 99 us
    errors = []
    for current in (1e-6, 2e-6, 5e-6, 10e-6):
        gate = current / 1e-5
        moved = gate * (math.exp(10 * 99e-6) - 1) if growing else -(1.5 - gate) * (math.exp(10 * 99e-6) - 1)
        errors.append(moved * 1e-5 * 1e9)
    return errors


@pytest.mark.parametrize("stand_in, growing", [("copier_rising_leak.spice", True), ("copier_falling_leak.spice", False)])
def test_memory_spread_in_both_orders(kit, tmp_path, stand_in, growing):
    found = run(kit, "copier_memory", stand_in, tmp_path, ["error_na", "error_i1u_na", "error_i10u_na", "pass"])
    errors = leak_errors(growing)
    # rising: 0.99 nA at 1 uA to 9.90 nA at 10 uA; falling: -13.86 nA at 1 uA to -4.95 nA at 10 uA
    assert found["error_i1u_na"] == pytest.approx(errors[0], rel=0.02)
    assert found["error_i10u_na"] == pytest.approx(errors[-1], rel=0.02)
    assert found["error_na"] == pytest.approx(max(errors) - min(errors), rel=0.02)
    assert found["pass"] == 1


def test_memory_limit_comes_from_the_locked_file(kit):
    text = benches.render(kit, "copier_memory")
    limit = benches.locked_limit(kit, "memory_error")
    assert limit == 100
    assert f"if spread <= {limit:g}" in text


def test_unknown_locked_row_fails(kit):
    with pytest.raises(KeyError, match="no max for row norow"):
        benches.locked_limit(kit, "norow")


@pytest.mark.parametrize("stand_in, low, high", [
    # 1 % at x = 0.03 ln 100 = 0.138 V and vdd - x = 0.02 ln 99 = 0.092 V, and the other way round
    ("copier_knee.spice", 0.138, 0.092),
    ("copier_knee_top.spice", 0.092, 0.138),
])
def test_compliance_takes_the_larger_side(kit, tmp_path, stand_in, low, high):
    found = run(kit, "copier_compliance", stand_in, tmp_path, ["headroom_v", "low_x_v", "high_side_v", "held_error_na"],
                START)
    assert found["low_x_v"] == pytest.approx(low, abs=0.006)
    assert found["high_side_v"] == pytest.approx(high, abs=0.006)
    assert found["headroom_v"] == pytest.approx(max(low, high), abs=0.006)
    assert abs(found["held_error_na"]) < 1


def test_compliance_of_a_copier_that_holds_nothing_is_vdd(kit, tmp_path):
    found = run(kit, "copier_compliance", "copier_empty.spice", tmp_path, ["headroom_v", "held_error_na"], START)
    assert found["held_error_na"] == pytest.approx(-10000, rel=0.01)
    assert found["headroom_v"] == pytest.approx(VDD[kit.name], abs=1e-6)


@pytest.mark.parametrize("rout", [100e6, -100e6])
def test_held_output_resistance_keeps_its_sense(kit, tmp_path, rout):
    names = ["rout_mohm", "rout_up_mohm", "rout_down_mohm"]
    found = run(kit, "copier_compliance", "copier_rout.spice", tmp_path, names + ["rout_forced_mohm"],
                f".param rout={rout:g} couple=1e-21\n")
    for name in names:
        assert found[name] == pytest.approx(rout / 1e6, rel=0.01), name
    assert found["rout_forced_mohm"] == pytest.approx(abs(rout) / 1e6, rel=0.01)


def test_held_output_resistance_counts_the_coupling_into_g1(kit, tmp_path):
    # 20 fF from x onto the 2 pF of g1 moves the held current by 10 uA/V times 20/2020 of the step, 99 nS beside
    # the 10 nS of 100 Mohm; holding g1 leaves it out
    found = run(kit, "copier_compliance", "copier_rout.spice", tmp_path, ["rout_mohm", "rout_forced_mohm"],
                ".param rout=100e6 couple=20e-15\n")
    coupled = 1e-5 * 20e-15 / (20e-15 + 2e-12)
    assert found["rout_mohm"] == pytest.approx(1e-6 / (1 / 100e6 + coupled), rel=0.02)
    assert found["rout_forced_mohm"] == pytest.approx(100, rel=0.01)



def test_held_output_resistance_without_output_conductance_stays_finite(kit, tmp_path):
    found = run(kit, "copier_compliance", "copier_rout.spice", tmp_path, ["rout_mohm", "rout_up_mohm", "rout_down_mohm"],
                ".param rout=1e30 couple=1e-21\n")
    # 10 Gohm, where the shifts reach the simulator's current tolerance
    assert all(value == pytest.approx(1e4) for value in found.values())


def test_held_output_resistance_just_inside_its_floor(kit, tmp_path):
    # 8 Gohm is 0.125 nS, just above the 0.1 nS where the figure stops
    found = run(kit, "copier_compliance", "copier_rout.spice", tmp_path, ["rout_mohm"], ".param rout=8e9 couple=1e-21\n")
    assert found["rout_mohm"] == pytest.approx(8e3, rel=0.1)

def test_settling_of_a_first_order_copy(kit, tmp_path):
    # tau = 2 pF / 10 uS = 0.2 us; g1 moves 0.9 V and the band is 10 nA / 10 uS = 1 mV
    found = run(kit, "copier_settle", "copier_rc.spice", tmp_path, ["settle_ns", "band_uv"])
    assert found["band_uv"] == pytest.approx(1000, rel=0.01)
    assert found["settle_ns"] == pytest.approx(200 * math.log(0.9 / 0.001), rel=0.02)


@pytest.mark.parametrize("bench", ["copier_memory", "copier_compliance", "copier_settle"])
def test_bench_without_its_cell_fails(kit, tmp_path, bench):
    with pytest.raises(SimulationError):
        run(kit, bench, None, tmp_path, ["pass"])


@pytest.mark.parametrize("bench", ["copier_memory", "copier_compliance", "copier_settle"])
def test_every_copier_has_a_bias_source_of_its_own(kit, bench):
    lines = [line.split() for line in benches.render(kit, bench).splitlines()]
    copiers = [words for words in lines if words and words[0].lower().startswith("x") and words[-1] == "copier"]
    biases = [words[4] for words in copiers]
    assert len(biases) == len(set(biases)), biases
    sources = {words[1] for words in lines if words and words[0].lower().startswith("i") and words[2] == "0"}
    assert set(biases) <= sources
