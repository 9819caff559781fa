from pathlib import Path

import pytest

from centroidcells import benches
from centroidcells.cells import mirror
from centroidcells.sim import SimulationError, figures, run_deck

CASES = Path(__file__).parent / "cases"
VDD = {"sky130": 1.62, "sg13g2": 1.08}
KEYS = [cell.removeprefix("mirror_") for cell in mirror.CELLS]


def run(kit, stand_in, tmp_path):
    body = benches.render(kit, "mirror").split("\n", 1)[1]
    deck = f"* stand-in mirrors\n.param vdd={VDD[kit.name]}\n" + (CASES / stand_in).read_text() + body
    names = [f"ratio_{key}" for key in KEYS] + [f"err_{key}_pct" for key in KEYS]
    return figures(run_deck(kit, deck, tmp_path), names)


@pytest.mark.parametrize("stand_in, ratio, error", [
    # 50 nA of offset: 1.005 at 10 uA, 1.05 at 1 uA, so the low current is the worst
    ("mirror_offset.spice", 1.005, 5.0),
    # ratio 1 + I / 1 mA: 1.01 at 10 uA, 1.001 at 1 uA, so the high current is the worst
    ("mirror_square.spice", 1.01, 1.0),
])
def test_bench_reports_the_worse_current_in_both_orders(kit, tmp_path, stand_in, ratio, error):
    found = run(kit, stand_in, tmp_path)
    for key in KEYS:
        assert found[f"ratio_{key}"] == pytest.approx(ratio, rel=1e-6)
        assert found[f"err_{key}_pct"] == pytest.approx(error, rel=1e-4)


def test_bench_without_its_cells_fails(kit, tmp_path):
    body = benches.render(kit, "mirror").split("\n", 1)[1]
    with pytest.raises(SimulationError):
        run_deck(kit, f"* no cells\n.param vdd={VDD[kit.name]}\n" + body, tmp_path)


def test_cascode_gate_follows_the_input(kit):
    text = benches.render(kit, "mirror")
    offsets = kit.data["benches"]["mirror"]["vcas"]
    assert f"vcas_cascode_cc_n vcas_cascode_cc_n shift_cascode_cc_n dc {offsets['n'][0]:g}" in text
    assert f"vcas_cascode_cc_p vcas_cascode_cc_p shift_cascode_cc_p dc {-offsets['p'][0]:g}" in text
    assert "ecas_cascode_cc_p shift_cascode_cc_p 0 in_cascode_cc_p 0 1" in text
