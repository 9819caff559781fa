import math
from pathlib import Path

import pytest

from centroidcells import benches, netlist
from centroidcells.sim import SimulationError, figures, model_lines, run_deck

VDD = {"sky130": 1.62, "sg13g2": 1.08}
HOLD_CAP = 2e-12


def schematic_deck(kit, body, tmp_path):
    cell = netlist.write(kit, "sample_switch", tmp_path / "sample_switch.spice")
    head = [f"* {kit.name} sample_switch bench on the schematic", f".param vdd={VDD[kit.name]}"]
    head += model_lines(kit) + [f".include {cell}"]
    return "\n".join(head) + "\n" + body.split("\n", 1)[1]


def pole_deck(kit, tmp_path, x):
    body = f"""* pole of the closed switch with the hold capacitor
Xpole g1 x cpon cpboff vss sample_switch
vss vss 0 0
vx x 0 dc {x} ac 1
vcpon cpon 0 {{vdd}}
vcpboff cpboff 0 0
cs g1 0 {HOLD_CAP}
.control
set noaskquit
ac dec 200 1 10g
meas ac pole when vdb(g1)=-3.0103 fall=1
echo "pole_hz = $&pole"
quit
.endc
.end
"""
    return schematic_deck(kit, body, tmp_path)


def test_on_resistance_matches_the_time_constant(kit, tmp_path):
    high = kit.cell("sample_switch")["copy_range"][1]
    bench = schematic_deck(kit, benches.render(kit, "switch"), tmp_path / "bench")
    ron_kohm = figures(run_deck(kit, bench, tmp_path / "bench", "switch"), ["ron_kohm"])["ron_kohm"]
    pole = figures(run_deck(kit, pole_deck(kit, tmp_path / "pole", high), tmp_path / "pole", "pole"),
                   ["pole_hz"])["pole_hz"]
    assert ron_kohm * 1e3 == pytest.approx(1 / (2 * math.pi * pole * HOLD_CAP), rel=0.1)


def test_figures_parse_and_fail():
    assert figures("x\nron_kohm = 7.5\nron_kohm = 8\n", ["ron_kohm"]) == {"ron_kohm": 8.0}
    with pytest.raises(SimulationError, match="not printed"):
        figures("ron = 1\n", ["ron_kohm"])
    with pytest.raises(SimulationError, match="unreadable"):
        figures("ron_kohm = nan-ish\n", ["ron_kohm"])


def test_broken_deck_fails(kit, tmp_path):
    with pytest.raises(SimulationError):
        run_deck(kit, "* broken\nXbad a b nosuchmodel\n.control\nop\nquit\n.endc\n.end\n", tmp_path)


# stand-ins for the cell with a known dependence on x, to test how the bench picks its worst value
CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("stand_in, rising", [("switch_rising.spice", True), ("switch_falling.spice", False)])
def test_bench_reports_the_worst_end_in_both_orders(kit, tmp_path, stand_in, rising):
    low, high = kit.cell("sample_switch")["copy_range"]
    body = benches.render(kit, "switch")
    deck = f"* stand-in\n.param vdd={VDD[kit.name]}\n" + (CASES / stand_in).read_text() + body.split("\n", 1)[1]
    found = figures(run_deck(kit, deck, tmp_path), ["ron_kohm", "pedestal_uv"])
    worst = high if rising else low
    ron = 1 + 10 * worst if rising else 11 - 10 * worst
    kick = (worst if rising else 1 - worst) * 1e-15 * VDD[kit.name] / HOLD_CAP * 1e6
    assert found["ron_kohm"] == pytest.approx(ron, rel=1e-3)
    assert found["pedestal_uv"] == pytest.approx(kick, rel=0.05)
