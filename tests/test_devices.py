import math

import numpy as np
import pytest

from centroidcells import devices
from centroidcells.kits import KitError, load_kit
from centroidcells.sim import figures, model_lines, run_deck

THERMAL_27 = devices.BOLTZMANN_OVER_CHARGE * 300.15


def write(path, header, rows):
    path.write_text(header + "\n" + "\n".join(f" {x:.8e}  {y:.8e}" for x, y in rows) + "\n")
    return path


def test_sweep_file_is_read(tmp_path):
    path = write(tmp_path / "sweep.txt", " v-sweep  i", [(0.01 * k, 1e-6 * k) for k in range(20)])
    x, y = devices.read_sweep(path)
    assert len(x) == 20 and y[-1] == pytest.approx(19e-6)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(devices.FitError, match="not found"):
        devices.read_sweep(tmp_path / "none.txt")


@pytest.mark.parametrize("text", [
    " v-sweep  i\n 0.1 2e-6\n 0.2 **garbled**\n",
    " v-sweep  i\n" + " 0.1 1e-6 3\n" * 12,
    " v-sweep  i\n" + " 0.1 nan\n" * 12,
    "no header\n",
    "",
])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(devices.FitError):
        devices.read_sweep(path)


def test_slope_factor_of_a_synthetic_exponential():
    vgs = np.arange(-0.2, 0.6, 0.005)
    current = 1e-12 * np.exp(vgs / (1.3 * THERMAL_27))
    n, residual = devices.slope_factor(vgs, current, 27, ceiling=1e-7)
    assert n == pytest.approx(1.3, rel=1e-3)
    assert residual < 1e-6


def test_strong_inversion_fit_returns_the_law():
    vgs = np.arange(0, 1.8, 0.005)
    current = 300e-6 / (2 * 1.4) * np.clip(vgs - 0.55, 0, None) ** 2
    vt, beta, residual = devices.strong_inversion(vgs, current, 1.4, (2e-6, 40e-6))
    assert vt == pytest.approx(0.55, abs=1e-4)
    assert beta == pytest.approx(300e-6, rel=1e-3)
    assert residual < 1e-4


def test_fit_window_without_points_fails():
    vgs = np.arange(0, 1.8, 0.005)
    with pytest.raises(devices.FitError, match="only 0 sweep points"):
        devices.strong_inversion(vgs, np.full_like(vgs, 1e-9), 1.3, (2e-6, 40e-6))


def test_falling_curve_fails():
    vgs = np.arange(0, 1.8, 0.005)
    with pytest.raises(devices.FitError, match="does not rise"):
        devices.strong_inversion(vgs, 50e-6 - 20e-6 * vgs, 1.3, (2e-6, 40e-6))


def test_no_subthreshold_stretch_fails():
    vgs = np.arange(0, 1.0, 0.005)
    with pytest.raises(devices.FitError, match="no subthreshold stretch"):
        devices.slope_factor(vgs, np.full_like(vgs, 1e-5), 27, ceiling=1e-7)


def test_early_voltage_of_a_line():
    vds = np.arange(0, 1.8, 0.005)
    assert devices.early_voltage(vds, 10e-6 * (1 + vds / 20)) == pytest.approx(20, rel=1e-6)
    with pytest.raises(devices.FitError, match="V_A is undefined"):
        devices.early_voltage(vds, 10e-6 * (1 - vds / 20))


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        load_kit("nokit")


def test_size_under_the_minimum_fails(kit, tmp_path):
    nmos = kit.device("nmos")
    with pytest.raises(ValueError, match="under the minimum"):
        devices.fit(kit, "nmos", nmos.wmin - kit.grid, 1.0, "tt", 27, tmp_path, 1.2, (2e-6, 40e-6))


def test_broken_model_corner_fails(tmp_path):
    kit = load_kit("sg13g2")
    with pytest.raises(devices.FitError, match="sweep failed"):
        devices.fit(kit, "nmos", 2.0, 2.0, "nocorner", 27, tmp_path, 1.2, (2e-6, 40e-6))


def test_fit_predicts_an_operating_point(tmp_path):
    """The fitted law at 10 uA against a separate .op of the same device."""
    kit = load_kit("sg13g2")
    fit = devices.fit(kit, "nmos", 2.0, 2.0, "tt", 27, tmp_path / "fit", 1.2, (2e-6, 40e-6))
    gate = fit.law.vgs(10e-6)
    deck = "\n".join([
        "* operating point against the fitted law",
        *model_lines(kit, "tt"),
        "vd d 0 dc 1.2",
        f"vg g 0 dc {gate:.6f}",
        f"XM d g 0 0 {kit.device('nmos').name} {kit.size(2.0, 2.0)}",
        ".control",
        "op",
        'echo "drain = $&i(vd)"',
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    drain = -figures(run_deck(kit, deck, tmp_path / "op", "op"), ["drain"])["drain"]
    assert drain == pytest.approx(10e-6, rel=0.05)
    assert fit.law.n > 1 and fit.law.va > 0 and math.isfinite(fit.law.va)
