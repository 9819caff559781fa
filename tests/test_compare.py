import math

import numpy as np
import pytest

from centroidcells import compare, devices
from centroidcells.cli import main
from centroidcells.kits import load_kit


def row(equation, simulation, configuration="st", kit="sky130"):
    return compare.Row(configuration, kit, "tt 27 C", "V_O limit (V)", 0.3, equation, simulation)


def test_synthetic_pinch_off_and_early_voltage():
    """I_sat (1 + V/V_A) (2x - x^2) below V_P: the 1 % point is 0.9 V_P, whatever V_A."""
    pinch, early = 0.3, 20.0
    voltage = np.arange(0, 1.8001, 0.001)
    x = np.minimum(voltage / pinch, 1)
    current = 10e-6 * (1 + voltage / early) * (2 * x - x ** 2)
    limit, saturated = compare.voltage_limit(voltage, current)
    assert limit == pytest.approx(0.27, abs=0.0015)
    assert saturated == pytest.approx(10e-6 * (1 + limit / early), rel=1e-6)


def test_current_limit_of_a_synthetic_sweep():
    current_in = np.arange(1e-6, 60e-6, 0.25e-6)
    current_out = np.where(current_in < 20e-6, current_in, 20e-6 + 0.5 * (current_in - 20e-6))
    assert compare.current_limit(current_in, current_out) == pytest.approx(20.1e-6, abs=0.3e-6)
    assert compare.current_limit(current_in, 1.02 * current_in) == math.inf


def test_current_sweep_short_at_its_start_fails():
    current_in = np.arange(1e-6, 60e-6, 0.25e-6)
    current_out = current_in.copy()
    current_out[0] *= 0.5
    with pytest.raises(ValueError, match="start of the sweep"):
        compare.current_limit(current_in, current_out)


def test_voltage_sweep_without_saturation_fails():
    voltage = np.arange(0, 1.8, 0.005)
    with pytest.raises(ValueError):
        compare.voltage_limit(voltage, -1e-6 * np.ones_like(voltage))


@pytest.mark.parametrize("equation, missed", [(1.0999, False), (1.1001, True), (0.9001, False), (0.8999, True)])
def test_tolerance_edges(equation, missed):
    assert row(equation, 1.0).missed is missed


def test_one_side_unlimited_is_a_miss():
    assert row(math.inf, 20.0).missed
    assert not row(math.inf, math.inf).missed


def test_worst_in_both_orders():
    small, large = row(1.05, 1.0), row(0.8, 1.0)
    assert compare.worst([small, large]) is large
    assert compare.worst([large, small]) is large
    with pytest.raises(ValueError):
        compare.worst([])


def test_misses_against_the_pending_list(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("headroom:st:sky130  misses\nheadroom:fbc:sg13g2  stale\nother:row  x\n")
    rows = [row(0.5, 1.0, "st"), row(0.5, 1.0, "obc"), row(1.0, 1.0, "fbc", "sg13g2")]
    unlisted, stale = compare.against_pending(rows, compare.pending_rows(pending))
    assert unlisted == [("obc", "sky130")]
    assert stale == [("fbc", "sg13g2")]


def test_headroom_command_refuses_an_unknown_kit(capsys):
    assert main(["headroom", "--kit", "nokit"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_report_names_its_run():
    text = compare.report([row(0.3, 0.33)], [], [], "the run on commit abc1234")
    assert "the run on commit abc1234" in text
    assert "make headroom" in text


def test_grgc_cell_at_tt_is_finite(tmp_path):
    # the only run that needs the kit's capacitor_lines, since the cell holds MIM plates
    [row] = compare.grgc_cell("sg13g2", "tt", 27, tmp_path)
    assert all(math.isfinite(value) for value in (row.closed_form, row.equation, row.simulation))


@pytest.mark.parametrize("listed, code", [("", 1), ("headroom:st:sky130  misses\n", 0),
                                          ("headroom:st:sky130  misses\nheadroom:obc:sky130  stale\n", 1)])
def test_stage_fails_on_a_miss_without_a_row_and_on_a_row_without_a_miss(tmp_path, monkeypatch, listed, code):
    rows = [row(0.5, 1.0, "st"), row(1.0, 1.0, "obc")]
    monkeypatch.setattr(compare, "run_all", lambda kits, root, jobs: (rows, [], [], []))
    monkeypatch.setattr(compare, "describe_run", lambda: "the run on commit abc1234")
    pending = tmp_path / "pending"
    pending.write_text(listed)
    assert compare.main(["sky130"], tmp_path, tmp_path / "headroom.rst", pending, 1) == code


def test_merged_cascode_deck_names_each_circuit_and_its_files():
    kit = load_kit("sky130")
    values = compare.settings(kit)
    decks = [(name, compare.cascode_deck(kit, name, "tt", 27, values, {"t1": None})) for name in ("st", "fbc")]
    text = compare.merged(kit, decks)
    assert text.count(".lib ") == 1
    assert ".subckt st_block" in text and "xfbc fbc_block" in text
    assert "dc v.xfbc.vout 1.8 0 -0.005" in text
    assert "wrdata st_current.txt -i(v.xst.vout)" in text


def test_merged_decks_of_two_corners_fail():
    kit = load_kit("sky130")
    values = compare.settings(kit)
    decks = [("st", compare.cascode_deck(kit, "st", "tt", 27, values, {"t1": None})),
             ("fbc", compare.cascode_deck(kit, "fbc", "ss", -40, values, {"t1": None}))]
    with pytest.raises(compare.SimulationError):
        compare.merged(kit, decks)


def test_fits_of_one_run_match_a_run_each(tmp_path):
    kit = load_kit("sg13g2")
    window = (2e-6, 40e-6)
    found = compare.fit_sources(kit, (2.0, 2.0), "tt", 27, tmp_path / "one", 1.2, window,
                                {"t1": 0.0, "t2": 0.34})
    for name, vsb in (("t1", 0.0), ("t2", 0.34)):
        alone = devices.fit(kit, "nmos", 2.0, 2.0, "tt", 27, tmp_path / name, 1.2, window, vsb)
        assert found[name] == alone


def test_fits_of_a_broken_run_fail(tmp_path):
    kit = load_kit("sg13g2")
    with pytest.raises(devices.FitError):
        compare.fit_sources(kit, (2.0, 2.0), "tt", 27, tmp_path, 1.2, (2e-6, 40e-6), {"t1": 0.0, "t2": "none"})


def test_no_sweep_file_of_an_earlier_run_is_kept(tmp_path):
    old = tmp_path / "sky130" / "tt_27" / "grgc" / "sweep" / "voltage.txt"
    old.parent.mkdir(parents=True)
    old.write_text("v-sweep -i(vx)\n")
    compare.fresh(tmp_path / "sky130" / "tt_27" / "grgc", tmp_path / "missing")
    assert not old.exists()


def test_unknown_configuration_in_shared_run_fails(tmp_path, monkeypatch):
    original = compare.settings
    monkeypatch.setattr(compare, "settings", lambda kit: dict(original(kit), shared_run=["st", "cascode"]))
    with pytest.raises(devices.FitError, match="cascode"):
        compare.characterise("sg13g2", "tt", 27, tmp_path)
