"""S-parameter figures: phase, fine steps, the turn, match, stability and loop margins."""

import numpy as np
import skrf

from .wrdata import MeasurementError

CENTRE_HZ = 140e9
FINE_CODES = 16
COARSE_STATES = 4


def network(block, z0=50.0):
    """A two-port from the vectors frequency, s_1_1, s_2_1, s_1_2 and s_2_2 of one sp run."""
    names = ("frequency", "s_1_1", "s_2_1", "s_1_2", "s_2_2")
    missing = [name for name in names if name not in block]
    if missing:
        raise MeasurementError(f"an sp run lacks {', '.join(missing)}")
    frequency = np.real(block["frequency"])
    if len(frequency) == 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the frequencies of an sp run are empty or not rising")
    s = np.empty((len(frequency), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = (block[name] for name in names[1:])
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0)


def at(net, hz=CENTRE_HZ, tolerance=1e6):
    """The index of one frequency, which the run must hold."""
    index = int(np.argmin(np.abs(net.f - hz)))
    if abs(net.f[index] - hz) > tolerance:
        raise MeasurementError(f"the run has no point at {hz / 1e9:g} GHz")
    return index


def wrap(degrees):
    """Into (-180, 180]."""
    return 180.0 - np.mod(180.0 - np.asarray(degrees, float), 360.0)


def lag_steps(s21):
    """Phase lag added by each state over the one before it, in degrees, each taken as the shorter way round."""
    s21 = np.asarray(s21, complex)
    return wrap(-np.degrees(np.angle(s21[1:] / s21[:-1])))


def fine_table(s21_by_code):
    """The 64 states' S21 as a 4 x 16 array: coarse state (code >> 4) by fine code (code & 15)."""
    s21 = np.asarray(s21_by_code, complex)
    if s21.shape[0] != FINE_CODES * COARSE_STATES:
        raise MeasurementError(f"{s21.shape[0]} states where 64 are needed")
    return s21.reshape(COARSE_STATES, FINE_CODES, *s21.shape[1:])


def fine_steps(s21_by_code):
    """Every fine step (4 x 15) in degrees of added lag."""
    table = fine_table(s21_by_code)
    return np.array([lag_steps(row) for row in table])


def fine_ranges(s21_by_code):
    """Lag from fine code 0 to 15 under each coarse state, summed step by step."""
    return fine_steps(s21_by_code).sum(axis=1)


def turn_gap(s21):
    """Largest gap between neighbouring state phases around the full turn, in degrees."""
    phases = np.sort(np.mod(np.degrees(np.angle(np.asarray(s21, complex))), 360.0))
    if len(phases) < 2:
        raise MeasurementError("a turn needs at least two states")
    gaps = np.diff(np.append(phases, phases[0] + 360.0))
    return float(gaps.max())


def db(values):
    return 20.0 * np.log10(np.abs(values))


def mu(net):
    """Edwards-Sinsky stability factor of the source side at every frequency."""
    s11, s12, s21, s22 = net.s[:, 0, 0], net.s[:, 0, 1], net.s[:, 1, 0], net.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def rollett(net):
    """Rollett stability factor k at every frequency."""
    s11, s12, s21, s22 = net.s[:, 0, 0], net.s[:, 0, 1], net.s[:, 1, 0], net.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1.0 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2.0 * np.abs(s12 * s21))


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees at the first fall of |T| through 1, T being the loop gain (positive at DC).

    Raises where |T| starts below 1 or never falls through it, so a broken loop never reads as stable.
    """
    frequency = np.asarray(frequency, float)
    loop_gain = np.asarray(loop_gain, complex)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1.0:
        raise MeasurementError(f"the loop gain is {db(loop_gain[0]):.1f} dB at the lowest frequency")
    if abs(wrap(np.degrees(np.angle(loop_gain[0])))) > 90.0:
        raise MeasurementError("the loop gain is not positive at the lowest frequency: the feedback is not negative")
    below = np.nonzero(magnitude < 1.0)[0]
    if len(below) == 0:
        raise MeasurementError("the loop gain never falls below 1")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop_gain[: k + 1])))
    share = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    crossing = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return float(180.0 + crossing), float(np.exp(np.log(frequency[k - 1]) + share * np.log(frequency[k] / frequency[k - 1])))


def slope_min(power_dbm, volts):
    """Least slope in mV/dB between neighbouring input powers, signed so that the overall direction is positive.

    A reading that turns back anywhere gives a negative least slope.
    """
    power_dbm = np.asarray(power_dbm, float)
    volts = np.asarray(volts, float)
    if len(power_dbm) < 2 or len(power_dbm) != len(volts):
        raise MeasurementError("a slope needs two or more powers, each with a reading")
    order = np.argsort(power_dbm)
    power_dbm, volts = power_dbm[order], volts[order]
    if np.any(np.diff(power_dbm) <= 0):
        raise MeasurementError("two readings at the same power")
    direction = np.sign(volts[-1] - volts[0]) or 1.0
    return float((direction * np.diff(volts) / np.diff(power_dbm)).min() * 1e3)


def supply_shifts(s21_nominal, s21_stepped):
    """Largest phase change (degrees) and gain change (dB) of any state between two supply settings."""
    s21_nominal = np.asarray(s21_nominal, complex)
    s21_stepped = np.asarray(s21_stepped, complex)
    if s21_nominal.shape != s21_stepped.shape or s21_nominal.size == 0:
        raise MeasurementError("the supply runs hold different states")
    phase = np.abs(wrap(np.degrees(np.angle(s21_stepped / s21_nominal))))
    gain = np.abs(db(s21_stepped) - db(s21_nominal))
    return float(phase.max()), float(gain.max())
