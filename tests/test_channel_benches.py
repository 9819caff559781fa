import math
from pathlib import Path

import pytest

from centroidcells import benches
from centroidcells.sim import SimulationError, figures, run_deck

CASES = Path(__file__).parent / "cases"
VDD = {"sky130": 1.62, "sg13g2": 1.08}
STANDIN = {"gm": 100e-6, "top": 0.02, "bottom": 0.03, "slope": 0.0, "offset": 0.0, "rout": 1e12,
           "rcopy": 1e3, "quiescent": 0.0, "sag": 0.0, "couple": 1e-21}


def run(kit, bench, tmp_path, names, **params):
    values = dict(STANDIN, **params)
    head = "".join(f".param {key}={value:g}\n" for key, value in values.items())
    body = benches.render(kit, bench).split("\n", 1)[1]
    deck = f"* stand-in channel\n.param vdd={VDD[kit.name]}\n{head}" + (CASES / "channel_standin.spice").read_text() + body
    return figures(run_deck(kit, deck, tmp_path), names)


# memory

@pytest.mark.parametrize("slope, offset", [(0.01, 0.0), (-0.01, 200e-9)])
def test_memory_spread_in_both_orders(kit, tmp_path, slope, offset):
    found = run(kit, "memory", tmp_path, ["error_na", "error_i1u_na", "error_i10u_na", "pass"], slope=slope,
                offset=offset)
    # errors of slope times 1 and 10 uA plus the offset: 10 and 100 nA, or 190 and 100 nA
    assert found["error_i1u_na"] == pytest.approx(slope * 1e3 + offset * 1e9, abs=0.5)
    assert found["error_i10u_na"] == pytest.approx(slope * 1e4 + offset * 1e9, abs=0.5)
    assert found["error_na"] == pytest.approx(90, abs=0.5)
    assert found["pass"] == 1


@pytest.mark.parametrize("spread, passed", [(99.0, 1), (101.0, 0)])
def test_memory_pass_just_inside_and_past_the_limit(kit, tmp_path, spread, passed):
    # the spread over 1 to 10 uA of slope times iset is 9 uA times the slope
    found = run(kit, "memory", tmp_path, ["error_na", "pass"], slope=spread * 1e-9 / 9e-6)
    assert found["error_na"] == pytest.approx(spread, abs=0.3)
    assert found["pass"] == passed


def test_memory_limit_comes_from_the_locked_file(kit):
    assert f"if spread <= {benches.locked_limit(kit, 'memory_error'):g}" in benches.render(kit, "memory")


# compliance

@pytest.mark.parametrize("top, bottom", [(0.02, 0.03), (0.03, 0.02)])
def test_compliance_takes_the_larger_side_in_both_orders(kit, tmp_path, top, bottom):
    found = run(kit, "compliance", tmp_path, ["headroom_v", "low_out_v", "high_side_v", "low_signal_v",
                                              "high_signal_v", "held_error_na", "signal_error_na"],
                top=top, bottom=bottom)
    # 100 nA of 10 uA below the bottom knee, of 10 uA and of 20 uA beyond the top one
    low = bottom * math.log(100)
    high = top * math.log(99)
    high_signal = top * math.log(199)
    assert found["low_out_v"] == pytest.approx(low, abs=0.006)
    assert found["low_signal_v"] == pytest.approx(low, abs=0.006)
    assert found["high_side_v"] == pytest.approx(high, abs=0.006)
    assert found["high_signal_v"] == pytest.approx(high_signal, abs=0.006)
    assert found["headroom_v"] == pytest.approx(max(low, high_signal), abs=0.006)
    assert abs(found["held_error_na"]) < 1
    assert abs(found["signal_error_na"]) < 20


def test_each_side_in_its_own_hold(kit, tmp_path):
    # the copier loses charge from g1 while out is near vss; the down channel shows it as the loss after
    # its return, and the up channel, which never went down, keeps its own knee
    names = ["high_side_v", "low_out_v", "recovery_na", "headroom_v"]
    clean = run(kit, "compliance", tmp_path / "clean", names)
    found = run(kit, "compliance", tmp_path / "sag", names, sag=4e-9)
    assert abs(clean["recovery_na"]) < 1
    assert found["recovery_na"] > 10
    assert found["high_side_v"] == pytest.approx(clean["high_side_v"], abs=1e-3)
    assert found["low_out_v"] == pytest.approx(clean["low_out_v"], abs=0.01)


def test_compliance_of_a_channel_that_holds_a_large_error_is_vdd(kit, tmp_path):
    found = run(kit, "compliance", tmp_path, ["headroom_v", "held_error_na", "pass"], offset=150e-9)
    assert found["held_error_na"] == pytest.approx(150, abs=1)
    assert found["headroom_v"] == pytest.approx(VDD[kit.name], abs=1e-6)
    assert found["pass"] == 0


def test_compliance_of_a_channel_without_gain_is_vdd(kit, tmp_path):
    # no transconductance: the photocurrent never brings the output to full scale
    found = run(kit, "compliance", tmp_path, ["headroom_v", "signal_error_na"], gm=0.0)
    assert found["signal_error_na"] == pytest.approx(-10000, rel=0.01)
    assert found["headroom_v"] == pytest.approx(VDD[kit.name], abs=1e-6)


@pytest.mark.parametrize("rout", [80e6, -80e6])
def test_held_output_resistance_keeps_its_sense(kit, tmp_path, rout):
    names = ["rout_mohm", "rout_up_mohm", "rout_down_mohm"]
    found = run(kit, "compliance", tmp_path, names + ["rout_forced_mohm"], rout=rout)
    for name in names:
        assert found[name] == pytest.approx(rout / 1e6, rel=0.01), name
    # the forced figure is the magnitude of the AC conductance
    assert found["rout_forced_mohm"] == pytest.approx(abs(rout) / 1e6, rel=0.01)


def test_held_output_resistance_counts_the_coupling_into_g1(kit, tmp_path):
    # 40 fF from out onto the 2 pF of g1 moves the held current by 10 uA/V times 40/2040 of the step, a conductance
    # of 196 nS beside the 12.5 nS of 80 Mohm; holding g1 leaves it out
    found = run(kit, "compliance", tmp_path, ["rout_mohm", "rout_forced_mohm"], rout=80e6, couple=40e-15)
    coupled = 1e-5 * 40e-15 / (40e-15 + 2e-12)
    assert found["rout_mohm"] == pytest.approx(1e-6 / (1 / 80e6 + coupled), rel=0.02)
    assert found["rout_forced_mohm"] == pytest.approx(80, rel=0.01)


# supply, gain and settling

def test_supply_is_the_sum_of_the_branches(kit, tmp_path):
    found = run(kit, "supply", tmp_path, ["idd_ua", "out_ua"], quiescent=5e-6)
    # iset 10 uA, ibias 1 uA, the full-scale output of 10 uA and 5 uA quiescent
    assert found["out_ua"] == pytest.approx(10, abs=0.02)
    assert found["idd_ua"] == pytest.approx(26, abs=0.05)


@pytest.mark.parametrize("bench", ["gain", "gain_low"])
@pytest.mark.parametrize("gm", [80e-6, -80e-6])
def test_gain_keeps_its_sense(kit, tmp_path, bench, gm):
    found = run(kit, bench, tmp_path, ["gain_us", "drop_mv"], gm=gm)
    assert found["drop_mv"] == pytest.approx(50, rel=0.01)
    assert found["gain_us"] == pytest.approx(gm * 1e6, rel=0.01)


def test_low_gain_stores_1_ua_and_reads_once_the_filter_has_settled(kit):
    deck = benches.render(kit, "gain_low")
    assert "isetdut isetdut 0 dc 1e-06" in deck
    values = kit.data["benches"]["channel"]
    timing, hold_start = values["gain_low"], values["phases"]["hold_start"]
    # a read at least 1 us after the read gate closes is settled to the filter's 159 ns time constant
    assert timing["before"] - hold_start >= 1e-6 - 1e-12
    assert timing["before"] < timing["start"] < timing["stop"] < timing["read"] < timing["end"]
    # the 10 uA bench keeps its own level and its read 45 ns after the gate
    assert "isetdut isetdut 0 dc 1e-05" in benches.render(kit, "gain")


def test_settling_of_a_first_order_copy(kit, tmp_path):
    # tau = 100 kohm x 2 pF = 0.2 us; g1 moves 0.9 V and the band of 10 nA is 1 mV
    found = run(kit, "settle", tmp_path, ["settle_ns", "band_uv"], rcopy=100e3)
    assert found["band_uv"] == pytest.approx(1000, rel=0.01)
    assert found["settle_ns"] == pytest.approx(200 * math.log(0.9 / 0.001), rel=0.02)


@pytest.mark.parametrize("bench", ["memory", "compliance", "supply", "gain", "gain_low", "settle"])
def test_bench_without_its_cell_fails(kit, tmp_path, bench):
    body = benches.render(kit, bench).split("\n", 1)[1]
    with pytest.raises(SimulationError):
        run_deck(kit, f"* no channel\n.param vdd={VDD[kit.name]}\n" + body, tmp_path)


def test_held_output_resistance_without_output_conductance_stays_finite(kit, tmp_path):
    found = run(kit, "compliance", tmp_path, ["rout_mohm", "rout_up_mohm", "rout_down_mohm"], rout=1e30)
    # 10 Gohm, where the shifts reach the simulator's current tolerance
    assert all(value == pytest.approx(1e4) for value in found.values())


def test_held_output_resistance_just_inside_its_floor(kit, tmp_path):
    # 8 Gohm is 0.125 nS, just above the 0.1 nS where the figure stops
    found = run(kit, "compliance", tmp_path, ["rout_mohm"], rout=8e9)
    assert found["rout_mohm"] == pytest.approx(8e3, rel=0.1)
