"""Figures of each bench from what its deck wrote, printed as 'name = value' lines.

Run as `python3 -m phase_shifter.post BENCH [FOLDER]`; FOLDER defaults to $SIGNOFF_DIR.
"""

import os
import shutil
import sys
from pathlib import Path

import numpy as np

from . import rf
from .wrdata import MeasurementError, need, read_blocks

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def states(path, count=64, key="state"):
    """The blocks of a file, one per state, checked to run 0, 1, ... count - 1 in order."""
    blocks = read_blocks(path)
    found = [int(round(float(np.real(need(block, key, where=str(path))[0][0])))) for block in blocks]
    if found != list(range(count)):
        raise MeasurementError(f"{path}: states {found[:8]}... where 0 to {count - 1} in order are needed")
    return [rf.network(block) for block in blocks]


def centre_s21(nets):
    """S21 at 140 GHz of each state."""
    return np.array([net.s[rf.at(net), 1, 0] for net in nets])


def chain(folder):
    nets = states(folder / "chain.dat")
    s21 = centre_s21(nets)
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
    steps = rf.fine_steps(centre_s21(states(folder / "fine.dat")))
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


GAIN_CELLS = 5


def merged(path):
    """The blocks of one file, each ac run adding its own vectors, joined on their common frequency points."""
    blocks = read_blocks(path)
    joined = {}
    for block in blocks:
        frequency, = need(block, "frequency", where=str(path))
        if "frequency" in joined and (len(frequency) != len(joined["frequency"]) or np.any(frequency != joined["frequency"])):
            raise MeasurementError(f"{path}: the runs hold different frequencies")
        for name, values in block.items():
            if name != "frequency" and name in joined:
                raise MeasurementError(f"{path}: the vector {name} appears in two runs")
            joined[name] = values
    return joined


def two_port(block, first, second, where):
    """The two-port between ports first and second of a multiport sp run."""
    frequency, = need(block, "frequency", where=where)
    names = {f"s_{a}_{b}": f"s_{x}_{y}" for a, x in ((1, first), (2, second)) for b, y in ((1, first), (2, second))}
    return rf.network({"frequency": frequency, **dict(zip(names, need(block, *names.values(), where=where)))})


def gain_stage(folder):
    """Each cell alone (ports 1 to 8, two a cell), the stage (9, 10) and the stage loaded as in the chain (11, 12)."""
    block = merged(folder / "gain_stage.dat")
    cells = [two_port(block, 2 * k + 1, 2 * k + 2, "gain_stage.dat") for k in range(GAIN_CELLS)]
    stage = two_port(block, 2 * GAIN_CELLS + 1, 2 * GAIN_CELLS + 2, "gain_stage.dat")
    loaded = two_port(block, 2 * GAIN_CELLS + 3, 2 * GAIN_CELLS + 4, "gain_stage.dat")
    centre = rf.at(loaded)
    band = (loaded.f >= 130e9 - 1) & (loaded.f <= 150e9 + 1)
    figures = {"mu_min": min(rf.mu(net).min() for net in [*cells, stage, loaded])}
    for k, cell in enumerate(cells, 1):
        figures[f"cell{k}_mu_min"] = rf.mu(cell).min()
        figures[f"cell{k}_k_min"] = rf.rollett(cell).min()
    figures.update({"mu_stage_min": rf.mu(stage).min(), "mu_loaded_min": rf.mu(loaded).min(),
                    "s21_db": rf.db(loaded.s[centre, 1, 0]), "s21_stage_db": rf.db(stage.s[centre, 1, 0]),
                    "s11_max_db": rf.db(loaded.s[band, 0, 0]).max(), "s22_max_db": rf.db(loaded.s[band, 1, 1]).max()})
    lossless = read_blocks(folder / "gain_stage_lossless.dat")[0]
    frequency, s21 = need(lossless, "frequency", f"s_{2 * GAIN_CELLS + 2}_{2 * GAIN_CELLS + 1}", where="gain_stage_lossless.dat")
    if not np.isclose(np.real(frequency[0]), rf.CENTRE_HZ):
        raise MeasurementError("gain_stage_lossless.dat holds no run at 140 GHz")
    figures["coil_loss_db"] = rf.db(s21[0]) - figures["s21_stage_db"]
    return figures


def regulator(folder):
    """Phase margin of every loop that regulator.dat holds, one vector a loop named loop_NAME; the least is the figure."""
    block = read_blocks(folder / "regulator.dat")[0]
    frequency, = need(block, "frequency", where="regulator.dat")
    loops = sorted(name for name in block if name.startswith("loop_"))
    if not loops:
        raise MeasurementError("regulator.dat holds no loop_ vector")
    figures = {}
    for name in loops:
        margin, crossing = rf.phase_margin(np.real(frequency), block[name])
        figures[f"{name[5:]}_phase_margin_deg"] = margin
        figures[f"{name[5:]}_crossover_mhz"] = crossing / 1e6
        figures[f"{name[5:]}_loop_gain_db"] = rf.db(block[name][0])
    return {"phase_margin_deg": min(figures[f"{name[5:]}_phase_margin_deg"] for name in loops), **figures}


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


BENCHES = {name: globals()[name] for name in ("chain", "fine", "supply", "gain_stage", "gate_rail", "detector", "line_core", "regulator")}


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


def command_bench(run_decks, judge, setting):
    """A command bench under signoff: copy its header and netlist into $SIGNOFF_DIR, run its decks there (not with
    --judge-only) and print the figures of judge(root, folder, value of the variable named setting)."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", setting) if name not in os.environ]
    if missing:
        print(f"error: {', '.join(missing)} not set; the bench runs under signoff", file=sys.stderr)
        return 1
    root, folder = Path.cwd(), Path(os.environ["SIGNOFF_DIR"])

    def measure():
        if "--judge-only" not in sys.argv[1:]:
            for given, name in ((os.environ["SIGNOFF_HEADER"], "header.spice"), (os.environ["SIGNOFF_NETLIST"], "cells.spice")):
                if Path(given).resolve() != (folder / name).resolve():
                    shutil.copy(given, folder / name)
            run_decks(root, folder)
        return judge(root, folder, os.environ[setting])

    return run(measure)


def main(arguments):
    if not arguments or arguments[0] not in BENCHES:
        print(f"usage: python3 -m phase_shifter.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    return run(lambda: BENCHES[arguments[0]](folder))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
