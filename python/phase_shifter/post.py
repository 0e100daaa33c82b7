"""Figures of each bench from what its deck wrote, printed as 'name = value' lines.

Run as `python3 -m phase_shifter.post BENCH [FOLDER]`; FOLDER defaults to $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import rf
from .wrdata import MeasurementError, need, read_blocks


def states(path, count=64, key="state"):
    """The blocks of a file, one per state, checked to run 0, 1, ... count - 1 in order."""
    blocks = read_blocks(path)
    found = [int(round(float(np.real(need(block, key, where=str(path))[0][0])))) for block in blocks]
    if found != list(range(count)):
        raise MeasurementError(f"{path}: states {found[:8]}... where 0 to {count - 1} in order are needed")
    return [rf.network(block) for block in blocks]


def chain(folder):
    nets = states(folder / "chain.dat")
    centre = rf.at(nets[0])
    s21 = np.array([net.s[centre, 1, 0] for net in nets])
    steps = rf.fine_steps(s21)
    band = [(net.f >= 130e9 - 1) & (net.f <= 150e9 + 1) for net in nets]
    every = np.array([net.s[:, 1, 0] for net in nets])
    return {
        "fine_range_deg": rf.fine_ranges(s21).min(),
        "fine_step_max_deg": steps.max(),
        "fine_step_min_deg": steps.min(),
        "s21_min_db": rf.db(s21).min(),
        "s21_max_db": rf.db(s21).max(),
        "gain_spread_db": np.ptp(rf.db(s21)),
        "s11_max_db": max(rf.db(net.s[mask, 0, 0]).max() for net, mask in zip(nets, band)),
        "s22_max_db": max(rf.db(net.s[mask, 1, 1]).max() for net, mask in zip(nets, band)),
        "turn_gap_deg": rf.turn_gap(s21),
        "fine_range_band_deg": min(rf.fine_ranges(every[:, point]).min() for point in range(every.shape[1])),
    }


def fine(folder):
    nets = states(folder / "fine.dat")
    centre = rf.at(nets[0])
    steps = rf.fine_steps(np.array([net.s[centre, 1, 0] for net in nets]))
    return {"step_max_deg": steps.max(), "step_min_deg": steps.min(), "range_min_deg": steps.sum(axis=1).min()}


def supply(folder):
    blocks = read_blocks(folder / "supply.dat")
    runs = {}
    for block in blocks:
        setting, state = (int(round(float(np.real(need(block, name)[0][0])))) for name in ("setting", "state"))
        net = rf.network(block)
        runs.setdefault(setting, {})[state] = net.s[rf.at(net), 1, 0]
    if sorted(runs) != [0, 1, 2] or any(sorted(run) != list(range(64)) for run in runs.values()):
        raise MeasurementError("supply.dat needs 64 states at the nominal setting (0) and at each step (1: vdd, 2: vcc)")
    nominal = np.array([runs[0][n] for n in range(64)])
    shifts = [rf.supply_shifts(nominal, np.array([runs[step][n] for n in range(64)])) for step in (1, 2)]
    return {"phase_shift_deg": max(phase for phase, _ in shifts), "gain_shift_db": max(gain for _, gain in shifts),
            "phase_shift_vdd_deg": shifts[0][0], "phase_shift_vcc_deg": shifts[1][0]}


def gain_stage(folder):
    """One cell (ports 1, 2), the stage (3, 4) and the stage with the detector on its output (5, 6)."""
    block = read_blocks(folder / "gain_stage.dat")[0]
    frequency, = need(block, "frequency", where="gain_stage.dat")
    nets = []
    for first, second in ((1, 2), (3, 4), (5, 6)):
        names = {f"s_{a}_{b}": f"s_{x}_{y}" for a, x in ((1, first), (2, second)) for b, y in ((1, first), (2, second))}
        nets.append(rf.network({"frequency": frequency, **dict(zip(names, need(block, *names.values(), where="gain_stage.dat")))}))
    cell, stage, loaded = nets
    centre = rf.at(loaded)
    band = (loaded.f >= 130e9 - 1) & (loaded.f <= 150e9 + 1)
    return {"mu_min": min(rf.mu(net).min() for net in nets),
            "mu_cell_min": rf.mu(cell).min(), "mu_stage_min": rf.mu(stage).min(), "mu_loaded_min": rf.mu(loaded).min(),
            "cell_s21_db": rf.db(cell.s[centre, 1, 0]), "s21_db": rf.db(loaded.s[centre, 1, 0]),
            "s11_max_db": rf.db(loaded.s[band, 0, 0]).max(), "s22_max_db": rf.db(loaded.s[band, 1, 1]).max()}


def gate_rail(folder):
    block = read_blocks(folder / "gate_rail.dat")[0]
    frequency, loop = need(block, "frequency", "loop", where="gate_rail.dat")
    margin, crossing = rf.phase_margin(np.real(frequency), loop)
    return {"phase_margin_deg": margin, "crossover_mhz": crossing / 1e6, "loop_gain_db": rf.db(loop[0])}


def detector(folder):
    block = read_blocks(folder / "detector.dat")[0]
    power, volts = need(block, "power_dbm", "vout", where="detector.dat")
    inside = (np.real(power) >= -20 - 1e-6) & (np.real(power) <= -5 + 1e-6)
    if inside.sum() < 16:
        raise MeasurementError("detector.dat needs every 1 dB step from -20 to -5 dBm")
    return {"slope_min_mv_db": rf.slope_min(np.real(power)[inside], np.real(volts)[inside])}


def line_core(folder, hz=140e9):
    """Capacitance of each bank node, Im(Y) / omega, with every code off (state 0) and on (state 15)."""
    capacitance = {}
    for block in read_blocks(folder / "core.dat"):
        frequency, state, node, current = need(block, "frequency", "state", "node", "current", where="core.dat")
        if not np.isclose(np.real(frequency[0]), hz):
            raise MeasurementError(f"core.dat holds {np.real(frequency[0]):.4g} Hz where {hz:.4g} Hz is needed")
        # ngspice counts a source's current from its plus node through it, so the node takes -i
        farads = -np.imag(current[0]) / (2 * np.pi * hz)
        if not farads > 0:
            raise MeasurementError(f"core.dat: bank node {np.real(node[0]):.0f} is not capacitive ({farads:.3g} F)")
        capacitance[int(round(np.real(state[0]))), int(round(np.real(node[0])))] = farads
    if sorted(capacitance) != [(state, node) for state in (0, 15) for node in (1, 2, 3, 4)]:
        raise MeasurementError("core.dat needs each of the four bank nodes with the codes off (0) and on (15)")
    figures = {}
    for node in (1, 2, 3, 4):
        figures[f"c_off_n{node}_ff"] = capacitance[0, node] * 1e15
        figures[f"c_on_n{node}_ff"] = capacitance[15, node] * 1e15
        figures[f"ratio_n{node}"] = capacitance[15, node] / capacitance[0, node]
    return {"ratio_min": min(figures[f"ratio_n{node}"] for node in (1, 2, 3, 4)), **figures}


BENCHES = {name: globals()[name] for name in ("chain", "fine", "supply", "gain_stage", "gate_rail", "detector", "line_core")}


def run(measure):
    """Print the figures that measure() returns, one 'name = value' a line; 1 where its input fails."""
    try:
        figures = measure()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    return 0


def main(arguments):
    if not arguments or arguments[0] not in BENCHES:
        print(f"usage: python3 -m phase_shifter.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    return run(lambda: BENCHES[arguments[0]](folder))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
