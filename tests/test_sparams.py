import numpy as np
import pytest

from ducvga_meas import MeasError, sparams

Z0 = 50.0


def port_voltage(zload, vsrc=1.0):
    return vsrc * zload / (zload + Z0)


def test_s11_of_known_loads():
    zin = sparams.zin_from_port(1.0, port_voltage(100.0))
    assert zin == pytest.approx(100.0)
    assert sparams.db20(sparams.s11_from_zin(zin)) == pytest.approx(20 * np.log10(1 / 3))
    assert sparams.s11_from_zin(sparams.zin_from_port(1.0, port_voltage(25.0))) == pytest.approx(-1 / 3)
    zload = 30 + 40j
    assert sparams.zin_from_port(2.0 + 1j, port_voltage(zload, 2.0 + 1j)) == pytest.approx(zload)
    assert abs(sparams.s11_from_zin(Z0)) == 0


def test_db20_of_zero_fails():
    assert sparams.db20(10.0) == pytest.approx(20.0)
    with pytest.raises(MeasError):
        sparams.db20(np.array([1.0, 0.0]))


def excite(z):
    """Port voltages and currents of z under two independent current drives."""
    first = np.array([1.0, -0.4 + 0.1j])
    second = np.array([0.3j, 1.0])
    v_first, v_second = z @ first, z @ second
    return ((v_first[..., 0], first[0], v_first[..., 1], first[1]),
            (v_second[..., 0], second[0], v_second[..., 1], second[1]))


def attenuator_z(db):
    ratio = 10 ** (db / 20)
    series = Z0 * (ratio - 1) / (ratio + 1)
    shunt = 2 * Z0 * ratio / (ratio ** 2 - 1)
    return np.array([[series + shunt, shunt], [shunt, series + shunt]])


def test_z_from_two_excitations():
    for z in (np.full((2, 2), 100.0), np.array([[60.0, 5.0], [300.0, 80.0 - 20j]]), attenuator_z(6.0)):
        assert sparams.z_from_excitations(*excite(z)) == pytest.approx(z)


def test_excitations_alike_fail():
    volts = np.array([1.0, 2.0])
    first = (volts, np.array([1.0, 1.0]), volts, np.array([0.5, 0.5]))
    second = (volts, np.array([2.0, 2.0]), volts, np.array([1.0, 1.0]))
    with pytest.raises(MeasError, match="not independent"):
        sparams.z_from_excitations(first, second)


def test_s_of_shunt_resistor():
    r = 100.0
    s = sparams.s_from_z(sparams.z_from_excitations(*excite(np.full((2, 2), r))))
    assert s[0, 0] == pytest.approx(-Z0 / (2 * r + Z0))
    assert s[1, 1] == pytest.approx(-Z0 / (2 * r + Z0))
    assert s[1, 0] == pytest.approx(2 * r / (2 * r + Z0))
    assert s[0, 1] == pytest.approx(2 * r / (2 * r + Z0))


def test_s_of_matched_attenuator():
    z = sparams.z_from_excitations(*excite(attenuator_z(6.0)))
    s = sparams.s_from_z(z)
    assert abs(s[0, 0]) < 1e-12 and abs(s[1, 1]) < 1e-12
    assert s[1, 0] == pytest.approx(10 ** (-6 / 20))
    assert s[0, 1] == pytest.approx(10 ** (-6 / 20))


def test_s_of_nonreciprocal_network_keeps_direction():
    # Z21 = 300 ohm forward, Z12 = 0: only S21 may be non-zero off the diagonal.
    z = np.array([[50.0, 0.0], [300.0, 50.0]])
    s = sparams.s_from_z(z)
    assert s[0, 1] == pytest.approx(0.0, abs=1e-15)
    assert s[1, 0] == pytest.approx(300.0 / 100.0)
    assert s[0, 0] == pytest.approx(0.0, abs=1e-15)


def test_rollett_of_matched_attenuator():
    ratio = 10 ** (6 / 20)
    k, delta = sparams.rollett(sparams.s_from_z(attenuator_z(6.0)))
    assert k == pytest.approx((ratio ** 2 + ratio ** -2) / 2)
    assert delta == pytest.approx(ratio ** -2)
    k, delta = sparams.rollett(sparams.s_from_z(attenuator_z(40.0)))
    assert k > 1000


@pytest.mark.parametrize("s11, s12, s21, s22, k, delta", [
    # D = 0.25 - 0.2 = 0.05, K = (1 - 0.25 - 0.25 + 0.0025) / 0.4
    (0.5, 0.1, 2.0, 0.5, 1.25625, 0.05),
    # D = 0.25 - 0.8 = -0.55, K = (0.5 + 0.3025) / 1.6
    (0.5, 0.2, 4.0, 0.5, 0.5015625, 0.55),
    # D = 0.18 - 0.15j, K = (1 - 0.09 - 0.36 + 0.0549) / 0.3
    (0.3, 0.05j, 3.0, 0.6, 2.0163333333, np.sqrt(0.0549)),
    # S21 with phase: D = 0.25 - 0.2j, K = (1 - 0.25 - 0.25 + 0.1025) / 0.4; a dropped phase gives 0.05 and 1.25625
    (0.5, 0.1, 2.0j, 0.5, 1.50625, np.sqrt(0.1025)),
    # D = 0.25j * 0.4 - 0.1 * (-1.5 + 1.5j) = 0.15 - 0.05j
    (0.5j, 0.1, -1.5 + 1.5j, 0.4, (1 - 0.25 - 0.16 + 0.025) / (2 * 0.1 * np.sqrt(4.5)), np.sqrt(0.025)),
])
def test_rollett_of_amplifiers(s11, s12, s21, s22, k, delta):
    s = np.array([[s11, s12], [s21, s22]], dtype=complex)
    found_k, found_delta = sparams.rollett(s)
    assert found_k == pytest.approx(k)
    assert found_delta == pytest.approx(delta)


def test_rollett_of_unilateral_network_is_infinite():
    s = np.array([[[0.5, 0.0], [2.0, 0.5]], [[0.5, 0.1], [2.0, 0.5]]], dtype=complex)
    k, delta = sparams.rollett(s)
    assert np.isposinf(k[0])
    assert k[1] == pytest.approx(1.25625)
    assert delta[0] == pytest.approx(0.25)
