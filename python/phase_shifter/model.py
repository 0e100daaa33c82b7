"""Model bench: the Verilog-A model of the chain, built from each block's own runs and judged against the transistor chain.

Runs as a signoff command bench from the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set.
Prints phase_error_deg, gain_error_db and the 64-code test sweep on the model.
"""

import csv
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import rf
from .post import CORNERS, centre_s21, command_bench, run, states
from .testmode import (DETECTOR_RANGE_DBM, REFERENCE_CODE, TOLERANCE_DB, choose_tone, finish_deck, rise_at, start_deck,
                       to_dbm, tone_levels, transfer)
from .wrdata import MeasurementError, need, read_blocks

CENTRE_HZ = rf.CENTRE_HZ
Z0 = 50.0
PORTS = 9
STATES = 16
OSDI = "build/model/blocks.osdi"

# block: (its two ports in blocks.sp, its number of states); the detector sits across port 9 and ground
BLOCKS = {"bit180": (1, 2, 2), "fine_line": (3, 4, STATES), "bit90": (5, 6, 2), "gain_stage": (7, 8, 1)}
SHUNTS = {"detector": (9, 1)}
CHAIN = ("bit180", "fine_line", "bit90", "gain_stage", "detector")


def block_states(code):
    """Each block's state in a chain code: bit 5 sets bit180, bit 4 bit90, bits 3 to 0 the fine line."""
    return {"bit180": (code >> 5) & 1, "fine_line": code & 15, "bit90": (code >> 4) & 1, "gain_stage": 0, "detector": 0}


def read_ports(path):
    """The nine-port S-matrix at 140 GHz of each state run of blocks.sp, as an array of states by 9 x 9.

    Each run drives one port through 50 ohm with a 1 V source, so column j of S is 2 v(p_i) - (i = j).
    """
    s = np.full((STATES, PORTS, PORTS), np.nan, complex)
    for block in read_blocks(path):
        frequency, state, drive, *volts = need(block, "frequency", "state_run", "drive_run",
                                               *(f"v(p{port})" for port in range(1, PORTS + 1)), where=str(path))
        if len(frequency) != 1 or not np.isclose(np.real(frequency[0]), CENTRE_HZ):
            raise MeasurementError(f"{path}: a run at {np.real(frequency)} Hz where one point at 140 GHz is needed")
        state, drive = int(round(np.real(state[0]))), int(round(np.real(drive[0])))
        if not (0 <= state < STATES and 1 <= drive <= PORTS) or not np.isnan(s[state, 0, drive - 1]):
            raise MeasurementError(f"{path}: state {state}, port {drive} is out of range or appears twice")
        s[state, :, drive - 1] = 2.0 * np.array([volts[port][0] for port in range(PORTS)])
        s[state, drive - 1, drive - 1] -= 1.0
    if np.isnan(s).any():
        missing = sorted({(state, drive + 1) for state, _, drive in zip(*np.nonzero(np.isnan(s)))})
        raise MeasurementError(f"{path}: no run for (state, port) {missing[:4]}")
    return s


def y_from_s(s, z0=Z0):
    """Admittance matrix of an n-port from its S-matrix referred to z0 on every port."""
    s = np.atleast_2d(np.asarray(s, complex))
    unit = np.eye(len(s))
    return (unit - s) @ np.linalg.inv(unit + s) / z0


def tables(s):
    """{block: [Y of each of its states]}, 2 x 2 for the blocks in BLOCKS and 1 x 1 for the shunts."""
    found = {}
    for name, (first, second, count) in BLOCKS.items():
        ports = [first - 1, second - 1]
        found[name] = [y_from_s(s[state][np.ix_(ports, ports)]) for state in range(count)]
    for name, (port, count) in SHUNTS.items():
        found[name] = [y_from_s(s[state][port - 1, port - 1]) for state in range(count)]
    return found


def coupling_db(s):
    """Largest |S| between ports of different blocks, over the states: the cut chain is only as good as this is small."""
    owner = np.zeros(PORTS, int)
    for number, (first, second, _) in enumerate(BLOCKS.values()):
        owner[[first - 1, second - 1]] = number
    for number, (port, _) in enumerate(SHUNTS.values(), len(BLOCKS)):
        owner[port - 1] = number
    apart = owner[:, None] != owner[None, :]
    return float(rf.db(np.abs(s[:, apart]).max()))


def abcd(y):
    """Chain matrix of a two-port from its Y-matrix, or of a shunt admittance (1 x 1)."""
    y = np.atleast_2d(y)
    if y.shape == (1, 1):
        return np.array([[1.0, 0.0], [y[0, 0], 1.0]], complex)
    determinant = y[0, 0] * y[1, 1] - y[0, 1] * y[1, 0]
    return np.array([[-y[1, 1], -1.0], [-determinant, -y[0, 0]]], complex) / y[1, 0]


def cascade(found, code, z0=Z0):
    """(S11, S21) of one code of the chain, cascading the blocks' tables in the chain's order."""
    chosen = block_states(code)
    total = np.eye(2, dtype=complex)
    for name in CHAIN:
        total = total @ abcd(found[name][chosen[name]])
    (a, b), (c, d) = total
    denominator = a + b / z0 + c * z0 + d
    return (a + b / z0 - c * z0 - d) / denominator, 2.0 / denominator


def model_card(name, y, hz=CENTRE_HZ):
    """A .model line of the Verilog-A block: each Y entry as a conductance and a capacitance at hz."""
    omega = 2 * np.pi * hz
    y = np.atleast_2d(y)
    if y.shape == (1, 1):
        return f".model {name} shunt g={y[0, 0].real:.12g} c={y[0, 0].imag / omega:.12g}"
    terms = " ".join(f"g{i + 1}{j + 1}={y[i, j].real:.12g} c{i + 1}{j + 1}={y[i, j].imag / omega:.12g}"
                     for i in range(2) for j in range(2))
    return f".model {name} two_port {terms}"


def state_subcircuit(code):
    """The model of one code between rfin and rfout, ground on vss."""
    chosen = block_states(code)
    return "\n".join([
        f".subckt state_{code} rfin rfout vss",
        f"n180 rfin n180 bit180_{chosen['bit180']}",
        f"nfine n180 nfine fine_line_{chosen['fine_line']}",
        f"n90 nfine n90 bit90_{chosen['bit90']}",
        "ngain n90 rfout gain_stage_0",
        "ndet rfout vss detector_0",
        f".ends state_{code}",
    ])


def write_tables(found, path, corner):
    """The model's tables as a SPICE library: a .model card for each block's state and a subcircuit for each code."""
    lines = [f"* phase shifter model at {corner}, 140 GHz: written by the model bench from each block's own runs",
             "* every card holds at 140 GHz alone; load the Verilog-A blocks (model/blocks.va) first"]
    for name, ys in found.items():
        lines += [model_card(f"{name}_{state}", y) for state, y in enumerate(ys)]
    lines += [state_subcircuit(code) for code in range(64)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_model_deck(folder, osdi):
    """A deck that runs the 64 codes of the model side by side, each between a 50 ohm source and load."""
    lines = ["model states: the model's 64 codes at 140 GHz", ".include tables.spice"]
    for code in range(64):
        lines += [f"vsource{code} drive{code} 0 dc 0 ac 1", f"rsource{code} drive{code} in{code} 50",
                  f"xstate{code} in{code} out{code} 0 state_{code}", f"rload{code} out{code} 0 50"]
    probes = " ".join(f"v(in{code}) v(out{code})" for code in range(64))
    lines += [".control", f"pre_osdi {osdi}", "set wr_singlescale", "set wr_vecnames",
              "ac lin 1 140e9 140e9", f"wrdata states.dat {probes}", ".endc", ".end"]
    (folder / "states.sp").write_text("\n".join(lines) + "\n")


def model_states(path):
    """(S11, S21) of the 64 codes of the model from states.dat."""
    block, = read_blocks(path)
    s11, s21 = np.empty(64, complex), np.empty(64, complex)
    for code in range(64):
        volts_in, volts_out = need(block, f"v(in{code})", f"v(out{code})", where=str(path))
        s11[code], s21[code] = 2.0 * volts_in[0] - 1.0, 2.0 * volts_out[0]
    return s11, s21


def agreement(model_s21, chain_s21):
    """(largest phase difference in degrees, largest gain difference in dB) over the states."""
    phase = np.abs(rf.wrap(np.degrees(np.angle(np.asarray(model_s21) / np.asarray(chain_s21)))))
    gain = np.abs(rf.db(model_s21) - rf.db(chain_s21))
    return float(phase.max()), float(gain.max())


def full_test(root):
    """(code on the switches, test_done) after each tester clock of the sequencer's full test, from its Icarus run."""
    image = root / "build/rtl/full_test.vvp"
    if not image.is_file():
        raise MeasurementError(f"{image} is not built (make rtl)")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    found = re.findall(r"^ctl = (\d+) det_en = ([01]) test_done = ([01])$", result.stdout, re.M)
    if result.returncode or len(found) != 64 or any(enable != "1" for _, enable, _ in found):
        raise MeasurementError(f"the full test's Icarus run gave {len(found)} clocks with the detector on where 64 are needed")
    return np.array([int(code) for code, _, _ in found]), np.array([done == "1" for _, _, done in found])


def sweep(model_db, chain_db, codes, done, power, transfer_rise):
    """The full test on the model: the tone set as the test procedure sets it, then each code's reading in sequence.

    Each code's level at rfout is the tone plus the model's gain, read back through the detector's transfer at the
    corner, and judged against the tone plus the transistor chain's gain. A level outside the transfer's range reads nan.
    """
    planned = tone_levels()
    tone, _ = choose_tone(planned, rise_at(planned + model_db[REFERENCE_CODE], power, transfer_rise), power, transfer_rise)
    if tone is None:
        raise MeasurementError(f"no planned tone puts code {REFERENCE_CODE} of the model inside the detector's range")
    level = tone + model_db[codes]
    inside = (level >= power[0]) & (level <= power[-1])
    read = np.full(level.shape, np.nan)
    read[inside] = to_dbm(rise_at(level[inside], power, transfer_rise), power, transfer_rise)
    expected = tone + chain_db[codes]
    error = np.abs(read - expected)
    ok = error <= TOLERANCE_DB
    rows = [{"clock": clock + 1, "code": int(code), "level_dbm": level[clock], "read_dbm": read[clock],
             "expected_dbm": expected[clock], "error_db": error[clock],
             "in_detector_range": int(DETECTOR_RANGE_DBM[0] <= level[clock] <= DETECTOR_RANGE_DBM[1]),
             "ok": int(ok[clock])} for clock, code in enumerate(codes)]
    sequence_ok = np.array_equal(np.sort(codes), np.arange(64)) and not done[:-1].any() and done[-1]
    figures = {
        "sweep_codes_ok": int(ok.sum()) if sequence_ok else 0,
        "sweep_error_max_db": np.nanmax(error) if np.isfinite(error).any() else np.inf,
        "sweep_tone_dbm": tone,
        "sweep_level_min_dbm": level.min(),
        "sweep_below_detector_range": int((level < DETECTOR_RANGE_DBM[0]).sum()),
        "sweep_sequence_ok": int(sequence_ok),
    }
    return figures, rows


def write_rows(rows, path):
    with open(path, "w", newline="") as table:
        writer = csv.DictWriter(table, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows({name: f"{value:.4f}" if isinstance(value, float) else value for name, value in row.items()}
                         for row in rows)


def run_decks(root, folder):
    for name in ("blocks.dat", "chain.dat", "states.dat", "transfer.dat"):
        (folder / name).unlink(missing_ok=True)
    started = {}
    try:
        for name in ("blocks", "chain"):
            started[name] = start_deck(root, folder, name, "benches/model")
        started["transfer"] = start_deck(root, folder, "transfer")
        for name in list(started):
            finish_deck(folder, name, started.pop(name))
    except BaseException:
        for process in started.values():
            process.kill()
        raise


def build(root, folder, corner):
    """Tables from the block runs, then the model's 64 codes in ngspice; returns the tables and the model's (S11, S21)."""
    s = read_ports(folder / "blocks.dat")
    found = tables(s)
    write_tables(found, folder / "tables.spice", corner)
    write_model_deck(folder, root / OSDI)
    finish_deck(folder, "states", start_deck(root, folder, "states", None))
    return s, found, model_states(folder / "states.dat")


def judge(root, folder, corner):
    s, found, (model_s11, model_s21) = build(root, folder, corner)
    chain_s21 = centre_s21(states(folder / "chain.dat"))
    phase_error, gain_error = agreement(model_s21, chain_s21)
    cascaded = np.array([cascade(found, code)[1] for code in range(64)])
    power, transfer_rise, _ = transfer(folder)
    codes, done = full_test(root)
    swept, rows = sweep(rf.db(model_s21), rf.db(chain_s21), codes, done, power, transfer_rise)
    write_rows(rows, folder / "sweep.csv")
    return {
        "phase_error_deg": phase_error,
        "gain_error_db": gain_error,
        "cascade_error_deg": agreement(cascaded, model_s21)[0],
        "block_coupling_db": coupling_db(s),
        "turn_gap_deg": rf.turn_gap(model_s21),
        "fine_range_deg": rf.fine_ranges(model_s21).min(),
        "s21_min_db": rf.db(model_s21).min(),
        "s11_max_db": rf.db(model_s11).max(),
        **swept,
    }


def read_rows(path):
    if not Path(path).is_file():
        raise MeasurementError(f"{path}: no such file; the model bench did not run there")
    with open(path, newline="") as table:
        rows = list(csv.DictReader(table))
    if len(rows) != 64:
        raise MeasurementError(f"{path}: {len(rows)} codes where 64 are needed")
    return rows


def record(model_folder, out, run_name):
    """The 64-code sweep's results at the four corners as a page of the documents, failures listed."""
    found = {corner: read_rows(Path(model_folder) / corner / "sweep.csv") for corner in CORNERS}
    figures = {}
    lines = [".. generated by python/phase_shifter/model.py (make model-sweep) from the model bench's sweep.csv; do not edit",
             "", "64-code test sweep on the model", "===============================", "",
             f"The sequencer's full test was run on the model at each corner, in the {run_name}. Icarus runs the "
             "sequencer with test_full high and gives the code applied at each tester clock. The tone is set as the test "
             "procedure sets it, from the model's gain at code 0. Each code's level at rfout is the tone plus the model's "
             "gain at 140 GHz, read back through the detector's transfer at that corner, and judged against the tone plus "
             f"the transistor chain's gain: a code passes within {TOLERANCE_DB:g} dB. The reading goes through the same "
             "transfer that judges it and has no tester offset, so the sweep checks the code order, the tone setting, the "
             "model's gain and whether each level lies inside the transfer, not the detector's accuracy. The specification "
             f"gives the detector's range as {DETECTOR_RANGE_DBM[0]:g} to {DETECTOR_RANGE_DBM[1]:g} dBm at rfout, and a "
             "level below it is read where the transfer is flattest.", "",
             ".. list-table:: Summary", "   :header-rows: 1", "", "   * - Corner", "     - Codes read within 1 dB",
             "     - Largest error (dB)", "     - Lowest level (dBm)", "     - Codes below the detector's range",
             "     - Failed codes"]
    for corner, rows in found.items():
        failed = [row["code"] for row in rows if row["ok"] != "1"]
        figures[f"{corner}_codes_ok"] = 64 - len(failed)
        errors = [float(row["error_db"]) for row in rows if row["error_db"] != "nan"]
        lines += [f"   * - {corner}", f"     - {64 - len(failed)}",
                  f"     - {max(errors):.3f}" if errors else "     - none read",
                  f"     - {min(float(row['level_dbm']) for row in rows):.1f}",
                  f"     - {sum(float(row['level_dbm']) < DETECTOR_RANGE_DBM[0] for row in rows)}",
                  f"     - {', '.join(failed) or 'none'}"]
    lines += ["", ".. list-table:: Level at rfout of each code in the order applied (dBm), failures marked *",
              "   :header-rows: 1", "", "   * - Clock", "     - Code"] + [f"     - {corner}" for corner in CORNERS]
    for index in range(64):
        lines += [f"   * - {found['tt'][index]['clock']}", f"     - {found['tt'][index]['code']}"]
        lines += [f"     - {float(rows[index]['level_dbm']):.1f}{'' if rows[index]['ok'] == '1' else ' *'}"
                  for rows in found.values()]
    Path(out).write_text("\n".join(lines) + "\n")
    return figures


def main():
    if len(sys.argv) == 5 and sys.argv[1] == "record":
        return run(lambda: record(*sys.argv[2:]))
    return command_bench(run_decks, judge, "SIGNOFF_CORNER")


if __name__ == "__main__":
    sys.exit(main())
