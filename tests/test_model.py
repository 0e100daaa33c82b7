import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

from phase_shifter import model
from phase_shifter.wrdata import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
OMEGA = 2 * np.pi * model.CENTRE_HZ


def s_from_y(y, z0=model.Z0):
    y = np.atleast_2d(y)
    unit = np.eye(len(y))
    return (unit - z0 * y) @ np.linalg.inv(unit + z0 * y)


def line(degrees, z0=model.Z0):
    """Y of a lossless line of z0 and the given electrical length."""
    theta = np.radians(degrees)
    return np.array([[-1j / np.tan(theta), 1j / np.sin(theta)], [1j / np.sin(theta), -1j / np.tan(theta)]]) / z0


def amplifier(gain, reverse=0.02):
    """Y of a one-way block: matched, with forward gain and a small reverse leak, so that its ports can't be swapped."""
    return model.y_from_s(np.array([[0.1, reverse], [gain, -0.2]]))


def known_blocks(code_shift=0.0):
    """{block: [Y of each state]} with a known answer for every code."""
    return {
        "bit180": [line(30), line(210)],
        "fine_line": [line(40 + 6 * state + code_shift) for state in range(16)],
        "bit90": [line(20), line(110)],
        "gain_stage": [amplifier(3.0 * np.exp(-0.5j))],
        "detector": [np.array([[1e-4 + 1j * OMEGA * 2e-15]])],
    }


def ports_of(found):
    """The nine-port S of every state of blocks.sp, built from block tables: each block alone on its own ports."""
    s = np.zeros((model.STATES, model.PORTS, model.PORTS), complex)
    for state in range(model.STATES):
        for name, (first, second, count) in model.BLOCKS.items():
            ports = [first - 1, second - 1]
            s[state][np.ix_(ports, ports)] = s_from_y(found[name][state % count])
        for name, (port, count) in model.SHUNTS.items():
            s[state, port - 1, port - 1] = s_from_y(found[name][state % count])[0, 0]
    return s


def write_ports(s, path, skip=None, garble=None):
    """blocks.dat as the deck writes it: one wrdata block for each state and driven port."""
    names = ["frequency", "state_run", "drive_run"] + [f"v(p{port})" for port in range(1, model.PORTS + 1) for _ in "ri"]
    lines = []
    for state in range(model.STATES):
        for drive in range(1, model.PORTS + 1):
            if (state, drive) == skip:
                continue
            volts = (s[state, :, drive - 1] + (np.arange(model.PORTS) == drive - 1)) / 2
            values = [model.CENTRE_HZ, state, drive] + [part for v in volts for part in (v.real, v.imag)]
            row = " ".join(f"{value:.12e}" for value in values)
            if (state, drive) == garble:
                row = row.replace("e", "x", 1)
            lines += [" ".join(names), row]
    Path(path).write_text("\n".join(lines) + "\n")


def test_tables_give_back_each_block(tmp_path):
    known = known_blocks()
    write_ports(ports_of(known), tmp_path / "blocks.dat")
    found = model.tables(model.read_ports(tmp_path / "blocks.dat"))
    for name, ys in known.items():
        assert len(found[name]) == len(ys)
        for y, expected in zip(found[name], ys):
            assert np.allclose(y, expected, rtol=1e-9, atol=1e-12)


def test_tables_catch_swapped_ports(tmp_path):
    known = known_blocks()
    s = ports_of(known)
    s[:, [6, 7], :] = s[:, [7, 6], :]
    s[:, :, [6, 7]] = s[:, :, [7, 6]]
    write_ports(s, tmp_path / "blocks.dat")
    found = model.tables(model.read_ports(tmp_path / "blocks.dat"))
    assert not np.allclose(found["gain_stage"][0], known["gain_stage"][0], rtol=1e-3)


def shunt_s(y, z0=model.Z0):
    """S of an admittance across the line between two ports."""
    y = y * z0
    return np.array([[-y, 2], [2, -y]]) / (2 + y)


def test_cascade_of_lines_and_amplifier():
    known = known_blocks()
    amplifier_s = np.array([[0.1, 0.02], [3.0 * np.exp(-0.5j), -0.2]])
    reflection = shunt_s(known["detector"][0][0, 0])[0, 0]
    stage = amplifier_s[1, 0] * (1 + reflection) / (1 - amplifier_s[1, 1] * reflection)
    stage_reflection = amplifier_s[0, 0] + amplifier_s[0, 1] * amplifier_s[1, 0] * reflection / (1 - amplifier_s[1, 1] * reflection)
    for code in (0, 5, 17, 42, 63):
        lag = 30 + 180 * (code >> 5) + 40 + 6 * (code & 15) + 20 + 90 * ((code >> 4) & 1)
        s11, s21 = model.cascade(known, code)
        assert s21 == pytest.approx(stage * np.exp(-1j * np.radians(lag)), rel=1e-9)
        assert s11 == pytest.approx(stage_reflection * np.exp(-2j * np.radians(lag)), rel=1e-9)


def test_cascade_agrees_with_scikit_rf():
    rng = np.random.default_rng(7)
    frequency = skrf.Frequency.from_f([model.CENTRE_HZ], unit="hz")
    found = {name: [(rng.normal(size=(2, 2)) + 1j * rng.normal(size=(2, 2))) / 100 for _ in range(count)]
             for name, (_, _, count) in model.BLOCKS.items()}
    found["detector"] = [np.array([[0.003 + 0.004j]])]
    code = 0b101101
    chosen = model.block_states(code)
    total = None
    for name in ("bit180", "fine_line", "bit90", "gain_stage"):
        net = skrf.Network(frequency=frequency, s=s_from_y(found[name][chosen[name]])[None], z0=model.Z0)
        total = net if total is None else total ** net
    total = total ** skrf.Network(frequency=frequency, s=shunt_s(found["detector"][0][0, 0])[None], z0=model.Z0)
    s11, s21 = model.cascade(found, code)
    assert s21 == pytest.approx(total.s[0, 1, 0], rel=1e-9)
    assert s11 == pytest.approx(total.s[0, 0, 0], rel=1e-9)


def test_missing_run_fails(tmp_path):
    write_ports(ports_of(known_blocks()), tmp_path / "blocks.dat", skip=(9, 4))
    with pytest.raises(MeasurementError, match="no run"):
        model.read_ports(tmp_path / "blocks.dat")


def test_garbled_run_fails(tmp_path):
    write_ports(ports_of(known_blocks()), tmp_path / "blocks.dat", garble=(3, 2))
    with pytest.raises(MeasurementError):
        model.read_ports(tmp_path / "blocks.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model.read_ports(tmp_path / "blocks.dat")


def test_verilog_a_model_runs_as_the_cascade(tmp_path):
    """The tables through OpenVAF and ngspice give the cascade's S11 and S21 in every code."""
    known = known_blocks()
    subprocess.run(["openvaf", str(ROOT / "model/blocks.va"), "-o", str(tmp_path / "blocks.osdi")], check=True,
                   capture_output=True)
    model.write_tables(known, tmp_path / "tables.spice", "test")
    model.write_model_deck(tmp_path, tmp_path / "blocks.osdi")
    subprocess.run(["ngspice", "-b", "states.sp"], cwd=tmp_path, check=True, capture_output=True)
    s11, s21 = model.model_states(tmp_path / "states.dat")
    for code in range(64):
        expected11, expected21 = model.cascade(known, code)
        assert s21[code] == pytest.approx(expected21, rel=1e-6)
        assert s11[code] == pytest.approx(expected11, rel=1e-6, abs=1e-9)


def square_law(power_dbm=np.arange(-36.0, 1.0, 3.0), volts_per_mw=0.5):
    return power_dbm, volts_per_mw * 10 ** (power_dbm / 10)


def test_sweep_reads_every_code_in_range():
    power, rise = square_law()
    gains = -np.linspace(0, 10, 64)
    codes, done = np.arange(64), np.arange(64) == 63
    figures, rows = model.sweep(gains, gains + 0.3, codes, done, power, rise)
    assert figures["sweep_codes_ok"] == 64
    assert figures["sweep_error_max_db"] == pytest.approx(0.3)
    assert figures["sweep_tone_dbm"] == pytest.approx(-18.0)
    assert [row["code"] for row in rows] == list(range(64))


def test_sweep_misses_a_code_below_the_transfer_and_a_model_off_by_more_than_1_db():
    power, rise = square_law()
    gains = -np.linspace(0, 10, 64)
    gains[40] = -30
    chain = gains.copy()
    chain[20] += 1.5
    figures, rows = model.sweep(gains, chain, np.arange(64), np.arange(64) == 63, power, rise)
    assert figures["sweep_codes_ok"] == 62
    assert not rows[40]["ok"] and not rows[20]["ok"]


def test_sweep_counts_nothing_when_the_sequence_is_wrong():
    power, rise = square_law()
    gains = np.zeros(64)
    codes = np.arange(64)
    codes[5] = 6
    figures, _ = model.sweep(gains, gains, codes, np.arange(64) == 63, power, rise)
    assert figures["sweep_codes_ok"] == 0
    figures, _ = model.sweep(gains, gains, np.arange(64), np.arange(64) >= 62, power, rise)
    assert figures["sweep_codes_ok"] == 0


def test_sweep_record_lists_failures_and_needs_every_corner(tmp_path):
    power, rise = square_law()
    gains = -np.linspace(0, 10, 64)
    chain = gains.copy()
    chain[20] += 1.5
    for corner in model.CORNERS:
        (tmp_path / corner).mkdir()
        _, rows = model.sweep(gains, chain, np.arange(64), np.arange(64) == 63, power, rise)
        model.write_rows(rows, tmp_path / corner / "sweep.csv")
    figures = model.record(tmp_path, tmp_path / "record.rst", "test run")
    assert figures == {f"{corner}_codes_ok": 63 for corner in model.CORNERS}
    assert "-21.2 *" in (tmp_path / "record.rst").read_text()
    (tmp_path / "ss_cold" / "sweep.csv").unlink()
    with pytest.raises(MeasurementError):
        model.record(tmp_path, tmp_path / "record.rst", "test run")
