import numpy as np
import pytest

from phase_shifter import testmode
from phase_shifter.wrdata import MeasurementError


def write_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def square_law(power_dbm, volts_per_mw=0.05):
    return 1.1 + volts_per_mw * 10 ** (np.asarray(power_dbm) / 10)


def test_to_dbm_inverts_the_transfer():
    power = np.arange(-36.0, 1.0, 3.0)
    rise = square_law(power) - 1.1
    assert testmode.to_dbm([square_law(-20.0) - 1.1], power, rise) == pytest.approx([-20.0], abs=0.3)
    outside = testmode.to_dbm([square_law(5.0) - 1.1, -1e-3], power, rise)
    assert np.all(np.isnan(outside))


def test_transfer_must_rise(tmp_path):
    power = np.arange(-36.0, 1.0, 3.0)
    volts = square_law(power)
    write_table(tmp_path / "transfer.dat", ["power_dbm", "vout", "tone_off"], [(p, v, 1.1) for p, v in zip(power, volts)])
    found_power, rise, off = testmode.transfer(tmp_path)
    assert rise[-1] == pytest.approx(0.05)
    assert off == pytest.approx(1.1)
    volts[5] = volts[4]
    write_table(tmp_path / "transfer.dat", ["power_dbm", "vout", "tone_off"], [(p, v, 1.1) for p, v in zip(power, volts)])
    with pytest.raises(MeasurementError):
        testmode.transfer(tmp_path)


def onehot_rows(vdd, swap=None):
    rows = []
    for time in np.arange(0, 40e-9, 0.5e-9):
        step = int((time - 5e-9) // 5e-9) if time >= 10e-9 else 0
        bits = [vdd * (step == bit + 1) for bit in range(6)]
        if swap:
            first, second = swap
            bits[first], bits[second] = bits[second], bits[first]
        rows.append((time, *bits))
    return rows


def test_onehot_counts_each_crossed_bit(tmp_path):
    names = ["time"] + [f"v(xdut.ctl{bit})" for bit in range(6)]
    write_table(tmp_path / "onehot.dat", names, onehot_rows(1.2))
    assert testmode.onehot_errors(tmp_path, 1.2) == 0
    write_table(tmp_path / "onehot.dat", names, onehot_rows(1.2, swap=(1, 2)))
    assert testmode.onehot_errors(tmp_path, 1.2) == 4
    write_table(tmp_path / "onehot.dat", names, onehot_rows(1.2, swap=(4, 5)))
    assert testmode.onehot_errors(tmp_path, 1.2) == 4


def test_onehot_needs_every_control(tmp_path):
    write_table(tmp_path / "onehot.dat", ["time", "v(xdut.ctl0)"], [(0, 0), (1e-9, 0)])
    with pytest.raises(MeasurementError):
        testmode.onehot_errors(tmp_path, 1.2)


def test_pin_gain_is_the_least_slope(tmp_path):
    volts_in = np.arange(0.6, 1.61, 0.01)
    volts_out = np.where(volts_in < 1.2, 0.98 * (volts_in - 0.8), 0.98 * 0.4 + 0.6 * (volts_in - 1.2))
    write_table(tmp_path / "pin.dat", ["v-sweep", "v(atest)"], zip(volts_in, volts_out))
    assert testmode.pin_gain(tmp_path, 1.0, 1.1) == pytest.approx(0.98, abs=1e-6)
    assert testmode.pin_gain(tmp_path, 1.1, 1.4) == pytest.approx(0.6, abs=1e-6)
    with pytest.raises(MeasurementError):
        testmode.pin_gain(tmp_path, 2.0, 2.5)
