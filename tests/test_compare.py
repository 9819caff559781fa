import math

import numpy as np
import pytest

from centroidcells import compare
from centroidcells.cli import main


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
