from pathlib import Path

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
    found = testmode.to_dbm([square_law(-20.0) - 1.1, square_law(-10.5) - 1.1], power, rise)
    assert found == pytest.approx([-20.0, -10.5], abs=0.01)
    outside = testmode.to_dbm([square_law(5.0) - 1.1, square_law(-40.0) - 1.1, -1e-3, 0.0], power, rise)
    assert np.all(np.isnan(outside))


def test_rise_at_reads_the_transfer_between_its_points():
    power = np.arange(-36.0, 1.0, 3.0)
    rise = square_law(power) - 1.1
    assert testmode.rise_at([-20.0, -5.0], power, rise) == pytest.approx(square_law([-20.0, -5.0]) - 1.1, rel=1e-6)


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


def transfer_curve():
    power = np.arange(-36.0, 1.0, 3.0)
    return power, square_law(power) - 1.1


def host_choice(levels, readings, power, rise):
    """The level that the host picks, stepping up from the first planned level."""
    low = np.exp(np.interp(testmode.DETECTOR_RANGE_DBM[0], power, np.log(rise)))
    return levels[np.nonzero(readings >= low)[0][0]]


def test_tone_runs_find_the_hosts_level_from_any_start():
    power, rise = transfer_curve()
    levels = testmode.tone_levels()
    assert levels[0] == testmode.TONE_START_DBM and np.all(np.diff(levels) == testmode.TONE_STEP_DB)
    # a chain of -7.2 dB: -22.2 dBm at the -15 dBm step is still below the range, -19.2 dBm at -12 dBm is in it
    readings = square_law(levels - 7.2) - 1.1
    assert host_choice(levels, readings, power, rise) == -12.0
    chosen = int(np.nonzero(levels == -12.0)[0][0])
    for start in range(len(levels)):
        run = [start]
        while True:
            done = sorted(run)
            tone, following = testmode.choose_tone(levels[done], readings[done], power, rise)
            if tone is not None:
                break
            assert following not in levels[done]
            run.append(int(np.nonzero(levels == following)[0][0]))
        assert tone == pytest.approx(-12.0)
        assert min(run) == min(start, chosen - 1) and len(run) == (chosen - start + 1 if start < chosen else start - chosen + 2)
    # the first planned level in range needs no run below it
    assert testmode.choose_tone(levels[:2], square_law(levels[:2] + 40) - 1.1, power, rise) == (levels[0], None)


def test_tone_runs_in_any_order():
    power, rise = transfer_curve()
    levels = testmode.tone_levels()
    readings = square_law(levels - 7.2) - 1.1
    picked = [15, 13, 14, 12]
    assert testmode.choose_tone(levels[picked], readings[picked], power, rise) == (-12.0, None)


def test_tone_steps_fail_outside_their_plan():
    power, rise = transfer_curve()
    levels = testmode.tone_levels()
    with pytest.raises(MeasurementError, match="above"):
        testmode.choose_tone(levels[:1], square_law([levels[0] + 50]) - 1.1, power, rise)
    with pytest.raises(MeasurementError, match="below the detector's range up to"):
        testmode.choose_tone(levels[-2:], square_law(levels[-2:] - 60) - 1.1, power, rise)
    with pytest.raises(MeasurementError, match="higher level"):
        testmode.choose_tone(levels[3:5], square_law(levels[3:5] + [40, 0]) - 1.1, power, rise)
    with pytest.raises(MeasurementError, match="neighbouring"):
        testmode.choose_tone(levels[[1, 3]], square_law(levels[[1, 3]]) - 1.1, power, rise)
    with pytest.raises(MeasurementError, match="neighbouring"):
        testmode.choose_tone(levels[:2] + 1.0, square_law(levels[:2]) - 1.1, power, rise)
    with pytest.raises(MeasurementError, match="neighbouring"):
        testmode.choose_tone(np.array([]), np.array([]), power, rise)


def test_first_step_is_one_below_the_predicted_level(monkeypatch, tmp_path):
    levels = testmode.tone_levels()
    for gain, first in ((-7.2, int(np.nonzero(levels == -15.0)[0][0])), (40.0, 0), (-80.0, len(levels) - 2)):
        monkeypatch.setattr(testmode, "predicted_dbm", lambda folder, tone, gain=gain: tone + np.full(8, gain))
        assert testmode.first_step(tmp_path) == first


def test_tone_readings_take_each_run_folder(tmp_path):
    with pytest.raises(MeasurementError, match="no tone run"):
        testmode.tone_readings(tmp_path)
    for level, reading in ((-42.0, 1.1002), (-39.0, 1.1004)):
        run = tmp_path / f"tone_{level:+.0f}dBm"
        run.mkdir()
        (run / "tone.dat").write_text("tone_dbm reading early tone_off\n" + f"{level:.6e} {reading:.6e} {reading:.6e} 1.1\n")
    levels, rises = testmode.tone_readings(tmp_path)
    assert sorted(zip(levels, rises)) == [(-42.0, pytest.approx(2e-4)), (-39.0, pytest.approx(4e-4))]
    (tmp_path / "tone_-39dBm" / "tone.dat").write_text("tone_dbm reading early\n-39 1.1 1.1\n")
    with pytest.raises(MeasurementError):
        testmode.tone_readings(tmp_path)


def test_fundamental_ignores_offset_and_harmonics():
    time = np.sort(np.random.default_rng(1).uniform(0, 200e-12, 4000))
    tone = 2 * np.pi * testmode.TONE_HZ * time
    volts = 0.7 + 0.05 * np.sin(tone + 0.3) + 0.02 * np.cos(2 * tone) + 0.01 * np.sin(3 * tone)
    assert testmode.fundamental(time, volts, 10e-12, 190e-12, testmode.TONE_HZ) == pytest.approx(0.05, rel=2e-3)
    assert testmode.fundamental(time, -volts, 10e-12, 190e-12, testmode.TONE_HZ) == pytest.approx(0.05, rel=2e-3)
    with pytest.raises(MeasurementError):
        testmode.fundamental(time, volts, 150e-12, 300e-12, testmode.TONE_HZ)
    with pytest.raises(MeasurementError):
        testmode.fundamental(time, volts, 10e-12, 12e-12, testmode.TONE_HZ)


def soft_limiter(levels, gain_db=12.0, saturation_dbm=0.0):
    """Output in dBm of an amplifier whose output power saturates as P / (1 + P / Psat)."""
    linear = 10 ** ((levels + gain_db) / 10)
    return 10 * np.log10(linear / (1 + linear / 10 ** (saturation_dbm / 10)))


def test_compression_point_of_a_soft_limiter():
    # the gain of P / (1 + P / Psat) is 1 dB down where P = 0.259 Psat, at an output of Psat - 6.87 dB
    levels = np.arange(-45.0, 1.0, 3.0)
    out, given = testmode.compression_point(levels, soft_limiter(levels))
    assert out == pytest.approx(-6.87, abs=0.05)
    assert given == pytest.approx(-6.87 + 1 - 12, abs=0.05)
    for gain, saturation in ((20, 3), (20, -3.5), (5, 1)):
        out, _ = testmode.compression_point(levels, soft_limiter(levels, gain, saturation))
        assert out == pytest.approx(saturation - 6.87, abs=0.15)
    with pytest.raises(MeasurementError):
        testmode.compression_point(levels, levels + 12.0)


def write_sweep(path, levels, outputs, dwell=200e-12, names=("time", "v(power)", "v(rfout)")):
    rows = []
    for index, (level, output) in enumerate(zip(levels, outputs)):
        amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (output / 10))
        for time in np.linspace(index * dwell + 1e-12, (index + 1) * dwell, 400):
            rows.append((time, level, amplitude * np.sin(2 * np.pi * testmode.TONE_HZ * time)))
    write_table(path, names, rows)


def test_sweep_reads_each_level(tmp_path):
    levels = np.arange(-45.0, 1.0, 3.0)
    write_sweep(tmp_path / "compression.dat", levels, soft_limiter(levels))
    found, outputs = testmode.sweep(tmp_path, testmode.TONE_HZ)
    assert found == pytest.approx(levels)
    assert outputs == pytest.approx(soft_limiter(levels), abs=0.02)
    write_sweep(tmp_path / "compression.dat", levels, soft_limiter(levels), names=("time", "v(power)", "v(out)"))
    with pytest.raises(MeasurementError):
        testmode.sweep(tmp_path, testmode.TONE_HZ)
    write_sweep(tmp_path / "compression.dat", levels[:2], soft_limiter(levels[:2]))
    with pytest.raises(MeasurementError):
        testmode.sweep(tmp_path, testmode.TONE_HZ)


def test_prewarped_tone_maps_onto_140_ghz(tmp_path):
    root = Path(__file__).resolve().parents[1]
    frequency = testmode.simulated_tone_hz(root)
    assert 135e9 < frequency < testmode.TONE_HZ
    (tmp_path / "benches/testmode").mkdir(parents=True)
    (tmp_path / testmode.TONE_FREQUENCY_FILE).write_text(".param tone_step=0.25p\n")
    step = 0.25e-12
    frequency = testmode.simulated_tone_hz(tmp_path)
    assert frequency == pytest.approx(139.44e9, rel=1e-4)
    assert np.tan(np.pi * frequency * step) / (np.pi * step) == pytest.approx(testmode.TONE_HZ, rel=1e-9)
    (tmp_path / testmode.TONE_FREQUENCY_FILE).write_text(".param tone_step=0.25n\n")
    with pytest.raises(MeasurementError):
        testmode.simulated_tone_hz(tmp_path)


def write_part(folder, index, steps, done_before=0.0, done_after=0.0, tone=-30.0, off=1.1):
    part = folder / f"sequence_{index}"
    part.mkdir(exist_ok=True)
    names = ["step", "reading", "early", "tone_off", "done_before", "done_after", "tone_dbm"]
    write_table(part / "sequence.dat", names,
                [(step, 1.2 + 0.01 * step, 1.2 + 0.01 * step, off, done_before, done_after, tone) for step in steps])


def test_sequence_parts_join_in_step_order(tmp_path):
    write_part(tmp_path, 2, [4, 5, 6, 7], done_before=0.01, done_after=1.2, off=1.101)
    write_part(tmp_path, 1, [0, 1, 2, 3], done_before=0.02, done_after=0.03)
    late, early, off, tone, before, after = testmode.sequence_readings(tmp_path)
    assert late == pytest.approx(1.2 + 0.01 * np.arange(8))
    assert off == pytest.approx([1.1] * 4 + [1.101] * 4)
    assert list(tone) == [-30.0] * 8
    # test_done is judged in the part that holds the last code
    assert (before, after) == (pytest.approx(0.01), pytest.approx(1.2))


def test_sequence_parts_must_cover_each_step_once(tmp_path):
    write_part(tmp_path, 1, [0, 1, 2, 3])
    write_part(tmp_path, 2, [3, 4, 5, 6])
    with pytest.raises(MeasurementError, match="once each"):
        testmode.sequence_readings(tmp_path)
    (tmp_path / "sequence_2" / "sequence.dat").unlink()
    with pytest.raises(MeasurementError):
        testmode.sequence_readings(tmp_path)


def test_sequence_folders_link_the_runs_inputs(tmp_path):
    parts = testmode.sequence_folders(tmp_path)
    assert [part.name for part in parts] == ["sequence_1", "sequence_2"]
    for part, (skipped, reads) in zip(parts, testmode.SEQUENCE_PARTS):
        assert (part / "sequence_part.spice").read_text() == f".param skipped={skipped} reads={reads}\n"
        for name in testmode.PART_LINKS:
            assert (part / name).is_symlink() and (part / name).resolve() == (tmp_path / name).resolve()
    assert sum(reads for _, reads in testmode.SEQUENCE_PARTS) == len(testmode.QUICK_CODES)
