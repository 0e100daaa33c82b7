from pathlib import Path

import numpy as np
import pytest

from phase_shifter import post
from phase_shifter.wrdata import MeasurementError, read_blocks

CASES = Path(__file__).parent / "cases"
NAMES = ["frequency", "state", "s_1_1", "s_1_1", "s_2_1", "s_2_1", "s_1_2", "s_1_2", "s_2_2", "s_2_2"]


def write_states(path, s21_of, hz=(130e9, 140e9, 150e9), s11=0.1, key="state", count=64, extra=None):
    """One block per state, as ngspice's wrdata writes them with appendwrite."""
    lines = []
    for state in range(count):
        names = [*NAMES[:1], key, *NAMES[2:]] + ([extra[0]] if extra else [])
        lines.append(" ".join(f"{name:<15}" for name in names))
        for f in hz:
            s21 = s21_of(state, f)
            row = [f, state, s11, 0.0, s21.real, s21.imag, s21.real, s21.imag, s11, 0.0] + ([extra[1]] if extra else [])
            lines.append(" ".join(f"{value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def linear_chain(state, f, step=6.5, loss_db=-3.0):
    coarse, fine = divmod(state, 16)
    lag = (90 * coarse + step * fine) * f / 140e9
    return 10 ** ((loss_db - 0.2 * fine) / 20) * np.exp(-1j * np.radians(lag))


def test_chain_figures(tmp_path):
    write_states(tmp_path / "chain.dat", linear_chain)
    figures = post.chain(tmp_path)
    assert figures["fine_range_deg"] == pytest.approx(97.5)
    assert figures["fine_step_max_deg"] == pytest.approx(6.5)
    assert figures["fine_step_min_deg"] == pytest.approx(6.5)
    assert figures["turn_gap_deg"] == pytest.approx(6.5)
    assert figures["s21_min_db"] == pytest.approx(-6.0)
    assert figures["gain_spread_db"] == pytest.approx(3.0)
    assert figures["s11_max_db"] == pytest.approx(-20.0)
    assert figures["fine_range_band_deg"] == pytest.approx(97.5 * 130 / 140)


def test_chain_refuses_states_out_of_order(tmp_path):
    write_states(tmp_path / "chain.dat", linear_chain, count=63)
    with pytest.raises(MeasurementError):
        post.chain(tmp_path)


def test_chain_without_140_ghz(tmp_path):
    write_states(tmp_path / "chain.dat", linear_chain, hz=(130e9, 135e9, 150e9))
    with pytest.raises(MeasurementError):
        post.chain(tmp_path)


def test_missing_file_fails(tmp_path, capsys):
    assert post.main(["fine", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_unknown_bench_fails():
    assert post.main(["nokit"]) == 2


def test_garbled_number_fails():
    with pytest.raises(MeasurementError, match="unreadable"):
        read_blocks(CASES / "garbled.dat")


def test_short_row_fails():
    with pytest.raises(MeasurementError, match="columns"):
        read_blocks(CASES / "short_row.dat")


def test_complex_columns_and_blocks(tmp_path):
    write_states(tmp_path / "two.dat", lambda state, f: complex(state, -1), count=2)
    blocks = read_blocks(tmp_path / "two.dat")
    assert len(blocks) == 2
    assert blocks[1]["s_2_1"] == pytest.approx([1 - 1j] * 3)
    assert blocks[0]["state"] == pytest.approx([0, 0, 0])


def test_supply_figures(tmp_path):
    lines = []
    for setting, (phase, gain) in enumerate([(0, 0), (1.2, 0.1), (-0.4, -0.25)]):
        for state in range(64):
            lines.append(" ".join(f"{name:<15}" for name in ["frequency", "setting", "state", *NAMES[2:]]))
            for f in (139e9, 140e9, 141e9):
                s21 = linear_chain(state, f) * 10 ** (gain / 20 * (state == 5)) * np.exp(-1j * np.radians(phase * (state == 9)))
                row = [f, setting, state, 0.1, 0, s21.real, s21.imag, s21.real, s21.imag, 0.1, 0]
                lines.append(" ".join(f"{value: .8e}" for value in row))
    (tmp_path / "supply.dat").write_text("\n".join(lines) + "\n")
    figures = post.supply(tmp_path)
    assert figures["phase_shift_deg"] == pytest.approx(1.2)
    assert figures["gain_shift_db"] == pytest.approx(0.25)
    assert figures["phase_shift_vcc_deg"] == pytest.approx(0.4)


def test_detector_needs_every_step(tmp_path):
    power = np.arange(-20, -4)
    (tmp_path / "detector.dat").write_text("power_dbm vout\n" + "\n".join(f"{p} {2.5e-3 * p + 0.4}" for p in power) + "\n")
    assert post.detector(tmp_path)["slope_min_mv_db"] == pytest.approx(2.5)
    (tmp_path / "detector.dat").write_text("power_dbm vout\n" + "\n".join(f"{p} {2.5e-3 * p}" for p in power[::2]) + "\n")
    with pytest.raises(MeasurementError):
        post.detector(tmp_path)


def write_gain_stage(path, parts, hz=(139e9, 140e9, 141e9)):
    """parts: one (s11, s21, s12, s22) tuple for each cell, then the stage and the loaded stage, ports (1, 2) onward,
    one ac run a driving port as the deck writes them."""
    lines = []
    for pair, (s11, s21, s12, s22) in enumerate(parts):
        first, second = 2 * pair + 1, 2 * pair + 2
        for driven, (own, other) in ((first, (s11, s21)), (second, (s22, s12))):
            far = second if driven == first else first
            names = ["frequency", f"s_{driven}_{driven}", f"s_{driven}_{driven}", f"s_{far}_{driven}", f"s_{far}_{driven}"]
            lines.append(" ".join(names))
            for f in hz:
                lines.append(" ".join(f"{value: .8e}" for value in (f, complex(own).real, complex(own).imag, complex(other).real, complex(other).imag)))
    path.write_text("\n".join(lines) + "\n")
    ports = 2 * post.GAIN_CELLS + 1, 2 * post.GAIN_CELLS + 2
    lossless = 2 * complex(parts[post.GAIN_CELLS][1])
    (path.parent / "gain_stage_lossless.dat").write_text(
        f"frequency s_{ports[1]}_{ports[0]} s_{ports[1]}_{ports[0]}\n{140e9: .8e} {lossless.real: .8e} {lossless.imag: .8e}\n")


STABLE, UNSTABLE = (0.001, 0.5, 0.5, 0.001), (0.001, 10, 0.2, 0.001)


def test_gain_stage_picks_the_least_stable_part_in_any_place(tmp_path):
    for place in range(post.GAIN_CELLS + 2):
        parts = [STABLE] * (post.GAIN_CELLS + 2)
        parts[place] = UNSTABLE
        write_gain_stage(tmp_path / "gain_stage.dat", parts)
        figures = post.gain_stage(tmp_path)
        assert figures["mu_min"] == pytest.approx(0.5, rel=0.01)
        if place < post.GAIN_CELLS:
            assert figures[f"cell{place + 1}_mu_min"] == pytest.approx(0.5, rel=0.01)
            assert figures[f"cell{place + 1}_k_min"] == pytest.approx(1.25, rel=0.01)


def test_gain_stage_figures_come_from_the_loaded_stage(tmp_path):
    write_gain_stage(tmp_path / "gain_stage.dat", [STABLE] * post.GAIN_CELLS + [(0.1, 5, 0.01, 0.1), (0.1, 10, 0.01, 0.2)])
    figures = post.gain_stage(tmp_path)
    assert figures["s21_db"] == pytest.approx(20.0)
    assert figures["s21_stage_db"] == pytest.approx(13.979, abs=1e-3)
    assert figures["s22_max_db"] == pytest.approx(-13.979, abs=1e-3)
    assert figures["s11_max_db"] == pytest.approx(-20.0, abs=1e-3)
    assert figures["cell1_k_min"] == pytest.approx(2.125, rel=1e-3)
    assert figures["coil_loss_db"] == pytest.approx(6.021, abs=1e-3)


def write_core(path, farads, hz=140e9):
    """One block per code state and bank node, as the line_core deck writes them."""
    lines = []
    for (state, node), value in farads.items():
        lines.append("frequency state node current current")
        current = -1j * 2 * np.pi * hz * value
        lines.append(f"{hz:.8e} {state} {node} {current.real:.8e} {current.imag:.8e}")
    path.write_text("\n".join(lines) + "\n")


def test_line_core_ratios(tmp_path):
    farads = {(state, node): (30e-15 if state else 20e-15) + node * 1e-15 for state in (0, 15) for node in (1, 2, 3, 4)}
    write_core(tmp_path / "core.dat", farads)
    figures = post.line_core(tmp_path)
    assert figures["c_off_n1_ff"] == pytest.approx(21.0)
    assert figures["ratio_n1"] == pytest.approx(31 / 21)
    assert figures["ratio_min"] == pytest.approx(34 / 24)


def test_line_core_needs_every_node(tmp_path):
    farads = {(state, node): 20e-15 for state in (0, 15) for node in (1, 2, 3)}
    write_core(tmp_path / "core.dat", farads)
    with pytest.raises(MeasurementError):
        post.line_core(tmp_path)


def test_line_core_refuses_an_inductive_node(tmp_path):
    farads = {(state, node): 20e-15 for state in (0, 15) for node in (1, 2, 3, 4)}
    farads[15, 2] = -5e-15
    write_core(tmp_path / "core.dat", farads)
    with pytest.raises(MeasurementError):
        post.line_core(tmp_path)


def test_gain_stage_refuses_a_missing_run(tmp_path):
    write_gain_stage(tmp_path / "gain_stage.dat", [STABLE] * (post.GAIN_CELLS + 2))
    text = (tmp_path / "gain_stage.dat").read_text().split("frequency")
    (tmp_path / "gain_stage.dat").write_text("frequency".join(text[:-1]))
    with pytest.raises(MeasurementError):
        post.gain_stage(tmp_path)


def test_gain_stage_refuses_runs_on_other_frequencies(tmp_path):
    write_gain_stage(tmp_path / "gain_stage.dat", [STABLE] * (post.GAIN_CELLS + 2))
    text = (tmp_path / "gain_stage.dat").read_text()
    (tmp_path / "gain_stage.dat").write_text(text + "frequency s_99_99 s_99_99\n 1.4e11 0 0\n")
    with pytest.raises(MeasurementError):
        post.gain_stage(tmp_path)


def loop_block(hz, **loops):
    lines = [" ".join(["frequency"] + [name for name in loops for _ in range(2)])]
    for index, f in enumerate(hz):
        values = [f] + [part for gain in loops.values() for part in (gain[index].real, gain[index].imag)]
        lines.append(" ".join(f"{value: .8e}" for value in values))
    return "\n".join(lines) + "\n"


def two_pole(gain, first, second, hz):
    s = 2j * np.pi * hz
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_regulator_takes_the_least_margin_of_its_loops(tmp_path):
    hz = np.logspace(2, 10, 2001)
    wide, narrow = two_pole(1000, 1e3, 1e8, hz), two_pole(1000, 1e3, 1e6, hz)
    for first, second in ((wide, narrow), (narrow, wide)):
        (tmp_path / "regulator.dat").write_text(loop_block(hz, loop_rail=first, loop_base=second))
        figures = post.regulator(tmp_path)
        assert figures["phase_margin_deg"] == pytest.approx(min(figures["rail_phase_margin_deg"], figures["base_phase_margin_deg"]))
        assert figures["phase_margin_deg"] == pytest.approx(180 - 90 - np.degrees(np.arctan(786e3 / 1e6)), abs=0.5)


def test_regulator_refuses_a_file_without_loops(tmp_path):
    hz = np.logspace(2, 10, 11)
    (tmp_path / "regulator.dat").write_text(loop_block(hz, gain=two_pole(1000, 1e3, 1e6, hz)))
    with pytest.raises(MeasurementError):
        post.regulator(tmp_path)
    assert post.main(["regulator", str(tmp_path / "absent")]) == 1
