import numpy as np
import pytest
from scipy.optimize import brentq

from phase_shifter import rf
from phase_shifter.wrdata import MeasurementError


def lagging(degrees, gain_db=0.0):
    return 10 ** (np.asarray(gain_db) / 20) * np.exp(-1j * np.radians(degrees))


def test_wrap():
    assert rf.wrap(190) == pytest.approx(-170)
    assert rf.wrap(-180) == pytest.approx(180)
    assert rf.wrap(45) == pytest.approx(45)


def test_lag_steps_sign_and_size():
    assert rf.lag_steps(lagging([0, 10, 25])) == pytest.approx([10, 15])
    assert rf.lag_steps(lagging([0, -10])) == pytest.approx([-10])


def test_lag_steps_across_the_wrap():
    assert rf.lag_steps(lagging([170, 190, 355, 365])) == pytest.approx([20, 165, 10])


def chain_states(step=6.5, coarse=(0, 90, 180, 270), bent=None):
    lags = np.array([[offset + step * fine for fine in range(16)] for offset in coarse], float)
    if bent is not None:
        lags[bent] -= 2 * step
    return lagging(lags.reshape(64))


def test_fine_range_and_steps():
    s21 = chain_states()
    assert rf.fine_ranges(s21) == pytest.approx([97.5] * 4)
    assert rf.fine_steps(s21).max() == pytest.approx(6.5)
    assert rf.fine_steps(s21).min() == pytest.approx(6.5)


def test_fine_step_turning_back_is_negative():
    s21 = chain_states(bent=(2, 7))
    assert rf.fine_steps(s21).min() == pytest.approx(-6.5)
    assert rf.fine_steps(s21).max() == pytest.approx(19.5)


def test_fine_needs_64_states():
    with pytest.raises(MeasurementError):
        rf.fine_steps(chain_states()[:63])


def test_turn_gap_both_orders():
    s21 = lagging([0, 100, 200, 300])
    assert rf.turn_gap(s21) == pytest.approx(100)
    assert rf.turn_gap(s21[::-1]) == pytest.approx(100)
    assert rf.turn_gap(lagging([10, 40, 350])) == pytest.approx(310)


def test_turn_gap_of_a_working_chain():
    assert rf.turn_gap(chain_states()) == pytest.approx(6.5)
    assert rf.turn_gap(chain_states(step=5.0)) == pytest.approx(15.0)


def two_port(s11, s21, s12, s22, hz=(139e9, 140e9, 141e9)):
    count = len(hz)
    block = {"frequency": np.array(hz)}
    for name, value in (("s_1_1", s11), ("s_2_1", s21), ("s_1_2", s12), ("s_2_2", s22)):
        block[name] = np.full(count, value, complex)
    return rf.network(block)


def test_mu_of_an_attenuator_and_an_unstable_amplifier():
    assert rf.mu(two_port(0, 0.5, 0.5, 0)) == pytest.approx([4.0] * 3)
    assert rf.mu(two_port(0, 10, 0.2, 0)) == pytest.approx([0.5] * 3)


def test_rollett_of_an_attenuator_and_an_unstable_amplifier():
    assert rf.rollett(two_port(0, 0.5, 0.5, 0)) == pytest.approx([2.125] * 3)
    # k above 1 with |delta| = 2: unstable all the same, which is why mu is the figure
    assert rf.rollett(two_port(0, 10, 0.2, 0)) == pytest.approx([1.25] * 3)
    assert rf.rollett(two_port(0.5, 0.5, 0.5, 0)) == pytest.approx([(1 - 0.25 + 0.0625) / 0.5] * 3)


def test_network_refuses_missing_vectors():
    with pytest.raises(MeasurementError):
        rf.network({"frequency": np.array([1.0, 2.0]), "s_1_1": np.zeros(2)})


def test_at_needs_the_frequency():
    net = two_port(0, 0.5, 0.5, 0)
    assert rf.at(net) == 1
    with pytest.raises(MeasurementError):
        rf.at(net, 150e9)


def two_pole_loop(gain, first, second, hz):
    s = 2j * np.pi * hz
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_of_a_two_pole_loop():
    hz = np.logspace(2, 10, 4001)
    margin, crossing = rf.phase_margin(hz, two_pole_loop(1000, 1e3, 1e6, hz))
    exact = brentq(lambda f: abs(two_pole_loop(1000, 1e3, 1e6, f)) - 1, 1e4, 1e8)
    assert exact == pytest.approx(786e3, rel=0.001)
    assert crossing == pytest.approx(exact, rel=0.01)
    want = 180 - np.degrees(np.arctan(exact / 1e3) + np.arctan(exact / 1e6))
    assert margin == pytest.approx(want, abs=0.3)


def test_phase_margin_refuses_broken_loops():
    hz = np.logspace(2, 10, 201)
    with pytest.raises(MeasurementError):
        rf.phase_margin(hz, two_pole_loop(0.5, 1e3, 1e6, hz))
    with pytest.raises(MeasurementError):
        rf.phase_margin(hz, -two_pole_loop(1000, 1e3, 1e6, hz))
    with pytest.raises(MeasurementError):
        rf.phase_margin(hz, np.full(len(hz), 100.0, complex))


def test_slope_min_rising_falling_and_order():
    power = np.arange(-20, -4)
    assert rf.slope_min(power, 3e-3 * power) == pytest.approx(3.0)
    assert rf.slope_min(power[::-1], 3e-3 * power[::-1]) == pytest.approx(3.0)
    assert rf.slope_min(power, -4e-3 * power) == pytest.approx(4.0)
    volts = 3e-3 * power + 2e-3 * (power >= -10)
    assert rf.slope_min(power, volts) == pytest.approx(3.0)
    assert rf.slope_min(power, 3e-3 * power - 8e-3 * (power >= -10)) == pytest.approx(-5.0)


def test_slope_min_refuses_bad_input():
    with pytest.raises(MeasurementError):
        rf.slope_min([-20], [0.1])
    with pytest.raises(MeasurementError):
        rf.slope_min([-20, -20], [0.1, 0.2])


def test_supply_shifts_pick_the_worst_state_in_either_order():
    nominal = lagging([0, 50, 100], [-3, -5, -7])
    stepped = lagging([1.0, 50.2, 97.5], [-3.2, -5.05, -7.1])
    phase, gain = rf.supply_shifts(nominal, stepped)
    assert phase == pytest.approx(2.5)
    assert gain == pytest.approx(0.2)
    assert rf.supply_shifts(nominal[::-1], stepped[::-1]) == pytest.approx((phase, gain))
    assert rf.supply_shifts(stepped, nominal) == pytest.approx((phase, gain))


def test_supply_shifts_refuse_unequal_runs():
    with pytest.raises(MeasurementError):
        rf.supply_shifts(lagging([0, 1]), lagging([0]))
