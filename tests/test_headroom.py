import math

import pytest

from centroidcells import headroom
from centroidcells.devices import Law

# T1, T2, T3 of the hand calculations
T1 = Law(vt=0.5, beta=200e-6, n=1.25)
T2 = Law(vt=0.55, beta=800e-6, n=1.25)
T3 = Law(vt=0.45, beta=100e-6, n=1.25)
CURRENT = 10e-6


def test_single_transistor_d15():
    # sqrt(2 * 10u / (200u * 1.25)) = sqrt(0.08) = 0.282843
    assert headroom.st_output_voltage(T1, CURRENT) == pytest.approx(0.282843, abs=1e-6)
    assert headroom.st_current_range() == headroom.Range(0.0, math.inf, "D.16")


def test_optimally_biased_cascode_d17():
    # 0.282843 + sqrt(2 * 10u / (800u * 1.25)) = 0.282843 + 0.141421 = 0.424264
    assert headroom.obc_output_voltage(T1, T2, CURRENT) == pytest.approx(0.424264, abs=1e-6)


def test_fixed_biased_cascode_d19_d20():
    # 1.2 - 0.55 - sqrt(2 * 1.25 * 10u / 800u) + 0.141421 = 0.65 - 0.176777 + 0.141421 = 0.614645
    assert headroom.fbc_output_voltage(T2, CURRENT, 1.2) == pytest.approx(0.614645, abs=1e-6)
    # (0.65 / (sqrt(2 / (200u * 1.25)) + sqrt(2 * 1.25 / 800u)))^2 = (0.65 / (89.4427 + 55.9017))^2 = 20.0 uA
    span = headroom.fbc_current_range(T1, T2, 1.2)
    assert span.low == 0 and span.high == pytest.approx(20.0e-6, rel=1e-5)
    # with V_R optimal for the largest current, (D.21) equals (D.19)
    assert headroom.fbc_output_voltage_max(T1, T2, CURRENT, span.high) == pytest.approx(0.614645, abs=1e-5)


def test_regulated_cascode_d22_d23():
    # 0.45 + sqrt(2 * 1.25 * 2u / 100u) + 0.141421 = 0.45 + 0.223607 + 0.141421 = 0.815028
    assert headroom.rgc_output_voltage(T2, T3, CURRENT, 2e-6) == pytest.approx(0.815028, abs=1e-6)
    # printed form: (sqrt(200u * 1.25^2 * 2u / 100u) + 0.45 * sqrt(200u * 1.25 / 2))^2
    #             = (0.0025 + 0.45 * 0.0111803)^2 = 0.00753115^2 = 56.718 uA
    span = headroom.rgc_current_range(T1, T3, 2e-6)
    assert span.high == pytest.approx(56.718e-6, rel=1e-4)


def test_generalized_regulated_cascode_d25_d26():
    # 0.3 + 0.141421 = 0.441421, and 200u * 1.25 * 0.3^2 / 2 = 11.25 uA
    assert headroom.grgc_output_voltage(T2, CURRENT, 0.3) == pytest.approx(0.441421, abs=1e-6)
    assert headroom.grgc_current_range(T1, 0.3).high == pytest.approx(11.25e-6, rel=1e-9)
    # (D.27) at I_Max of (D.26) is V_M + V_P2 again
    assert headroom.grgc_output_voltage_max(T1, T2, CURRENT, 11.25e-6) == pytest.approx(0.441421, abs=1e-6)


def test_d48_below_threshold_has_no_lower_bound():
    # V_M = 0.3 V under VT1 = 0.5 V: the squared ratio (-0.2 / k)^2 would be a false bound
    span = headroom.grgc_copy_range(T1, Law(0.5, 800e-6, 1.25), 0.3)
    assert span.low == 0.0
    assert span.high == pytest.approx(11.25e-6, rel=1e-9)
    assert not span.empty


def test_d48_above_threshold():
    # k = sqrt(2 * 1.25 / 200u) - sqrt(2 / (800u * 1.25)) = 111.803 - 44.7214 = 67.082
    # low = (0.1 / 67.082)^2 = 2.2222 uA, high = 11.25 uA
    span = headroom.grgc_copy_range(Law(0.2, 200e-6, 1.25), Law(0.2, 800e-6, 1.25), 0.3)
    assert span.low == pytest.approx(2.2222e-6, rel=1e-4)
    assert span.high == pytest.approx(11.25e-6, rel=1e-9)


def test_empty_range_says_so():
    # k = 111.803 - sqrt(2 / (160u * 1.25)) = 11.803, low = (0.4 / 11.803)^2 = 1148 uA > 31.25 uA
    span = headroom.grgc_copy_range(Law(0.1, 200e-6, 1.25), Law(0.1, 160e-6, 1.25), 0.5)
    assert span.empty
    assert "empty range" in str(span)


def test_single_transistor_copier_is_unlimited_for_n_above_one():
    assert headroom.st_copy_range(T1) == headroom.Range(0.0, math.inf, "D.44")


def test_obc_copy_upper_bound_d45():
    # VT1 / (sqrt(2/(beta1 n)) - sqrt(2 n/beta1) + sqrt(2/(beta2 n)))
    # = 0.5 / (89.4427 - 111.803 + 44.7214) = 0.5 / 22.3607 = 0.0223607, squared 500 uA
    span = headroom.obc_copy_range(T1, Law(0.5, 800e-6, 1.25))
    assert span.low == 0 and span.high == pytest.approx(500e-6, rel=1e-4)


@pytest.mark.parametrize("k, v, expected", [
    (2.0, 1.0, (0.25, math.inf)),
    (2.0, -1.0, (0.0, math.inf)),
    (-2.0, -1.0, (0.0, 0.25)),
    (-2.0, 1.0, (math.inf, 0.0)),
    (0.0, 1.0, (math.inf, 0.0)),
    (0.0, -1.0, (0.0, math.inf)),
])
def test_root_bound_every_sign(k, v, expected):
    assert headroom.root_bound(k, v) == expected


@pytest.mark.parametrize("current", [0.0, -1e-6, float("nan")])
def test_bad_current_raises(current):
    with pytest.raises(ValueError, match="current must be positive"):
        headroom.st_output_voltage(T1, current)


@pytest.mark.parametrize("beta, n", [(0.0, 1.2), (-1e-4, 1.2), (1e-4, 0.0)])
def test_bad_law_raises(beta, n):
    with pytest.raises(ValueError, match="must be positive"):
        Law(0.4, beta, n)


def test_square_law_one_percent_point_is_nine_tenths_of_pinch_off():
    circuit = headroom.Circuit("st", T1)
    # 0.9 * 0.282843 = 0.254558
    assert headroom.model_voltage_limit(circuit, CURRENT) == pytest.approx(0.254558, abs=1e-5)


def test_square_law_grgc_current_limit():
    # T1 keeps 99 % of its current down to 0.9 V_P, so the limit is (D.26) / 0.81 = 13.889 uA
    circuit = headroom.Circuit("grgc", T1, T2, v_m=0.3, ceiling=1.8)
    assert headroom.model_current_limit(circuit, 1.8, 1e-6, 100e-6) == pytest.approx(13.889e-6, rel=1e-3)
    assert headroom.model_current_limit(headroom.Circuit("st", T1), 1.8, 1e-6, 100e-6) == math.inf


def test_unknown_configuration_raises():
    with pytest.raises(ValueError, match="unknown configuration"):
        headroom.output_current(headroom.Circuit("nocascode", T1), CURRENT, 1.0)
