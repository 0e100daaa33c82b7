"""Test-mode bench: the eight-code quick test judged against the chain's AC gain.

Runs as a signoff command bench from the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_VDD set. Prints codes_ok and the figures behind it.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import rf
from .post import run, states
from .wrdata import MeasurementError, need, read_blocks

QUICK_CODES = [0, 15, 16, 31, 32, 47, 48, 63]
TONE_DBM = -15.0
TOLERANCE_DB = 1.0
SETTLED_DB = 0.25
DECKS = ("gain", "transfer", "pin", "onehot", "sequence")


def run_decks(root, folder):
    """Copy each deck into the run folder and run it there, one ngspice at a time."""
    for given, name in ((os.environ["SIGNOFF_HEADER"], "header.spice"), (os.environ["SIGNOFF_NETLIST"], "cells.spice")):
        if Path(given).resolve() != (folder / name).resolve():
            shutil.copy(given, folder / name)
    # ngspice lowers the case of a sim_args path, so the logic is linked in under a plain name
    (folder / "sequencer.vvp").unlink(missing_ok=True)
    (folder / "sequencer.vvp").symlink_to(root / "build/rtl/sequencer.vvp")
    top = (root / "spice/phase_shifter.spice").read_text()
    (folder / "phase_shifter.spice").write_text(top.replace("$ROOT/build/rtl/sequencer.vvp", "./sequencer.vvp"))
    for name in DECKS:
        shutil.copy(root / f"benches/testmode/{name}.sp", folder / f"{name}.sp")
        log = folder / f"{name}.log"
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        errors = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]
        if done.returncode or errors:
            raise MeasurementError(f"{name}.sp failed: {(errors or [f'exit code {done.returncode}'])[0]}; see {log}")


def one_table(path):
    blocks = read_blocks(path)
    if len(blocks) != 1:
        raise MeasurementError(f"{path}: {len(blocks)} tables where one is needed")
    return blocks[0]


def predicted_dbm(folder):
    """Power at rfout for each quick code, from the chain's S21 at 140 GHz."""
    nets = states(folder / "gain.dat", count=len(QUICK_CODES))
    return np.array([TONE_DBM + rf.db(net.s[rf.at(net), 1, 0]) for net in nets])


def transfer(folder):
    """(powers in dBm, detector rise over its tone-off level in volts rising with power, tone-off level)."""
    table = one_table(folder / "transfer.dat")
    power, volts, off = need(table, "power_dbm", "vout", "tone_off", where="transfer.dat")
    rise = np.real(volts) - np.real(off)[0]
    if np.any(np.diff(rise) <= 0):
        raise MeasurementError("the detector's transfer does not rise with power")
    return np.real(power), rise, float(np.real(off)[0])


def to_dbm(rise, power, transfer_rise):
    """Powers whose detector rise is the one read; nan outside the transfer's range."""
    rise = np.asarray(rise, float)
    found = np.interp(rise, transfer_rise, power)
    found[(rise < transfer_rise[0]) | (rise > transfer_rise[-1])] = np.nan
    return found


def onehot_errors(folder, vdd):
    """Switch controls that differ from the code bit applied, over codes 0, 1, 2, 4, 8, 16 and 32."""
    table = one_table(folder / "onehot.dat")
    time, *controls = need(table, "time", *(f"v(xdut.ctl{bit})" for bit in range(6)), where="onehot.dat")
    time = np.real(time)
    errors = 0
    for step in range(7):
        index = int(np.argmin(np.abs(time - (9.5e-9 + 5e-9 * step))))
        for bit, control in enumerate(controls):
            level = np.real(control)[index]
            wanted = step == bit + 1
            errors += not (level > 0.8 * vdd if wanted else level < 0.2 * vdd)
    return errors


def pin_gain(folder, low, high):
    """Least small-signal gain of the pin path between two detector levels."""
    table = one_table(folder / "pin.dat")
    volts_in, volts_out = (np.real(vector) for vector in need(table, "v-sweep", "v(atest)", where="pin.dat"))
    inside = (volts_in >= low - 0.02) & (volts_in <= high + 0.02)
    if inside.sum() < 3:
        raise MeasurementError("the pin sweep does not cover the detector's readings")
    return float(np.min(np.diff(volts_out[inside]) / np.diff(volts_in[inside])))


def judge(folder, vdd):
    power, transfer_rise, transfer_off = transfer(folder)
    wanted = predicted_dbm(folder)
    table = one_table(folder / "sequence.dat")
    late, early, off, before, after = (np.real(vector) for vector in need(
        table, "reading", "early", "tone_off", "done_before", "done_after", where="sequence.dat"))
    read = to_dbm(late - off[0], power, transfer_rise)
    settled = np.abs(to_dbm(early - off[0], power, transfer_rise) - read) <= SETTLED_DB
    error = np.abs(read - wanted)
    ok = (error <= TOLERANCE_DB) & settled
    wiring = onehot_errors(folder, vdd)
    gain = pin_gain(folder, off[0], late.max())
    done = before[0] < 0.2 * vdd and after[0] > 0.8 * vdd
    counted = int(ok.sum()) if wiring == 0 and gain > 0.5 and done else 0
    return {
        "codes_ok": counted,
        "reading_error_max_db": np.nanmax(error) if np.any(np.isfinite(error)) else np.inf,
        "onehot_errors": wiring,
        "pin_gain_min": gain,
        "tone_off_v": off[0],
        "transfer_tone_off_v": transfer_off,
        "test_done_ok": int(done),
        **{f"code{code}_read_dbm": value for code, value in zip(QUICK_CODES, read)},
        **{f"code{code}_expected_dbm": value for code, value in zip(QUICK_CODES, wanted)},
    }


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD") if name not in os.environ]
    if missing:
        print(f"error: {', '.join(missing)} not set; the bench runs under signoff", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])

    def measure():
        if len(sys.argv) < 2 or sys.argv[1] != "--judge-only":
            run_decks(Path.cwd(), folder)
        return judge(folder, float(os.environ["SIGNOFF_VDD"]))

    return run(measure)


if __name__ == "__main__":
    sys.exit(main())
