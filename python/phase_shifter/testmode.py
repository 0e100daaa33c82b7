"""Test-mode bench: the eight-code quick test judged against the chain's AC gain.

Runs as a signoff command bench from the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_VDD set. Prints codes_ok and the figures behind it.
"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from . import rf
from .post import command_bench, states
from .wrdata import MeasurementError, need, read_blocks

QUICK_CODES = [0, 15, 16, 31, 32, 47, 48, 63]
TOLERANCE_DB = 1.0
SETTLED_DB = 0.25
SIDE_DECKS = ("transfer", "pin", "onehot", "compression")
DECKS = ("gain",) + SIDE_DECKS

# tone setting: code 0 has about the most gain of the quick codes, so the tone that puts it at the foot
# of the detector's range keeps every code well below the gain stage's compression
REFERENCE_CODE = 0
TONE_START_DBM = -54.0
TONE_STEP_DB = 3.0
TONE_STEPS = 18
DETECTOR_RANGE_DBM = (-20.0, -5.0)

# the sequence in two parts side by side, each from reset: (codes that the sequencer steps past on fast tck edges as the
# tone comes on, codes read); a part that skips codes applies the next one on the tester clock and reads the codes after
# it, so that each code read follows a whole tester cycle of the one before, as in one whole run
SEQUENCE_PARTS = ((0, 4), (3, 4))
PART_LINKS = ("header.spice", "cells.spice", "phase_shifter.spice", "tone_level.spice", "sequencer.vvp")

TONE_HZ = 140e9
TONE_FREQUENCY_FILE = "benches/testmode/tone_frequency.spice"
COMPRESSION_DB = 1.0


def start_deck(root, folder, name, source="benches/testmode"):
    """Start ngspice on NAME.sp in folder, copied there from source under root unless source is None."""
    if source is not None:
        shutil.copy(root / source / f"{name}.sp", folder / f"{name}.sp")
    with open(folder / f"{name}.log", "w") as output:
        return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)


def finish_deck(folder, name, process):
    code = process.wait()
    log = folder / f"{name}.log"
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]
    if code or errors:
        raise MeasurementError(f"{name}.sp failed: {(errors or [f'exit code {code}'])[0]}; see {log}")


def run_deck(root, folder, name):
    finish_deck(folder, name, start_deck(root, folder, name))


def set_tone(folder, level):
    (folder / "tone_level.spice").write_text(f".param tone_dbm={level:.6g}\n")


def linked_folder(folder, name, links):
    """A fresh folder inside the run folder for one deck of several that run side by side, linking the run's inputs."""
    part = folder / name
    shutil.rmtree(part, ignore_errors=True)
    part.mkdir()
    for link in links:
        (part / link).symlink_to(Path("..") / link)
    return part


def run_tones(root, folder, levels):
    """Run the tone deck at each level side by side, each in a folder of its own."""
    started = []
    try:
        for level in levels:
            part = linked_folder(folder, f"tone_{level:+.0f}dBm", ("header.spice", "cells.spice"))
            set_tone(part, level)
            started.append((part, start_deck(root, part, "tone")))
        for part, process in started:
            finish_deck(part, "tone", process)
    except BaseException:
        for _, process in started:
            process.kill()
        raise


def run_decks(root, folder):
    """Run each deck in the run folder, then set the tone and run the two parts of the sequence at it side by side.

    Only the tone's first levels need the gain deck, so the other decks run beside the tone steps and the sequence, and
    the first two tone levels, one below the first that the chain's gain puts in the detector's range and that one, run
    side by side.
    """
    # ngspice lowers the case of a sim_args path, so the logic is linked in under a plain name
    (folder / "sequencer.vvp").unlink(missing_ok=True)
    (folder / "sequencer.vvp").symlink_to(root / "build/rtl/sequencer.vvp")
    top = (root / "spice/phase_shifter.spice").read_text()
    (folder / "phase_shifter.spice").write_text(top.replace("$ROOT/build/rtl/sequencer.vvp", "./sequencer.vvp"))
    for name in DECKS:
        (folder / f"{name}.dat").unlink(missing_ok=True)
    for old in folder.glob("tone_*dBm"):
        shutil.rmtree(old)
    run_deck(root, folder, "gain")
    # each deck running beside the others, under its (folder, name)
    beside = {(folder, name): start_deck(root, folder, name) for name in SIDE_DECKS}
    try:
        first = first_step(folder)
        run_tones(root, folder, tone_levels()[first:first + 2])
        finish_deck(folder, "transfer", beside.pop((folder, "transfer")))
        power, transfer_rise, _ = transfer(folder)
        chosen, level = choose_tone(*tone_readings(folder), power, transfer_rise)
        while chosen is None:
            run_tones(root, folder, [level])
            chosen, level = choose_tone(*tone_readings(folder), power, transfer_rise)
        set_tone(folder, chosen)
        beside |= {(part, "sequence"): start_deck(root, part, "sequence") for part in sequence_folders(folder)}
        for (where, name), process in beside.items():
            finish_deck(where, name, process)
    except BaseException:
        for process in beside.values():
            process.kill()
        raise


def sequence_folders(folder):
    """A folder for each part of the sequence, holding its sequence_part.spice and links to the run's inputs."""
    parts = []
    for index, (skipped, reads) in enumerate(SEQUENCE_PARTS, 1):
        part = linked_folder(folder, f"sequence_{index}", PART_LINKS)
        (part / "sequence_part.spice").write_text(f".param skipped={skipped} reads={reads}\n")
        parts.append(part)
    return parts


def sequence_readings(folder):
    """(reading, early half, tone-off level, tone level) of the eight codes in sequence order, and whether test_done
    was low before the last code's edge and high after it, from the parts of the sequence."""
    rows = []
    for index in range(1, len(SEQUENCE_PARTS) + 1):
        where = f"sequence_{index}/sequence.dat"
        table = one_table(folder / where)
        columns = need(table, "step", "reading", "early", "tone_off", "done_before", "done_after", "tone_dbm", where=where)
        rows += [tuple(np.real(column)[row] for column in columns) for row in range(len(columns[0]))]
    rows.sort()
    steps = [int(round(row[0])) for row in rows]
    if steps != list(range(len(QUICK_CODES))):
        raise MeasurementError(f"the sequence's parts read steps {steps} where 0 to {len(QUICK_CODES) - 1} once each are needed")
    step, late, early, off, before, after, tone = (np.array(column) for column in zip(*rows))
    return late, early, off, tone, before[-1], after[-1]


def one_table(path):
    blocks = read_blocks(path)
    if len(blocks) != 1:
        raise MeasurementError(f"{path}: {len(blocks)} tables where one is needed")
    return blocks[0]


def predicted_dbm(folder, tone_dbm):
    """Power at rfout for each quick code, from the chain's S21 at 140 GHz."""
    nets = states(folder / "gain.dat", count=len(QUICK_CODES))
    return np.array([tone_dbm + rf.db(net.s[rf.at(net), 1, 0]) for net in nets])


def transfer(folder):
    """(powers in dBm, detector rise over its tone-off level in volts rising with power, tone-off level)."""
    table = one_table(folder / "transfer.dat")
    power, volts, off = need(table, "power_dbm", "vout", "tone_off", where="transfer.dat")
    rise = np.real(volts) - np.real(off)[0]
    if rise[0] <= 0 or np.any(np.diff(rise) <= 0):
        raise MeasurementError("the detector's transfer does not rise with power from above its tone-off level")
    return np.real(power), rise, float(np.real(off)[0])


def to_dbm(rise, power, transfer_rise):
    """Powers whose detector rise is the one read; nan outside the transfer's range.

    The rise is interpolated on a log scale, where a square-law detector is a straight line in dBm.
    """
    rise = np.atleast_1d(np.asarray(rise, float))
    found = np.full(rise.shape, np.nan)
    inside = (rise >= transfer_rise[0]) & (rise <= transfer_rise[-1])
    found[inside] = np.interp(np.log(rise[inside]), np.log(transfer_rise), power)
    return found


def rise_at(dbm, power, transfer_rise):
    return np.exp(np.interp(dbm, power, np.log(transfer_rise)))


def tone_levels():
    return TONE_START_DBM + TONE_STEP_DB * np.arange(TONE_STEPS)


def tone_readings(folder):
    """(tone levels in dBm, detector rise over the tone-off level) of each tone step run so far, each in its folder."""
    levels, rises = [], []
    runs = sorted(folder.glob("tone_*dBm/tone.dat"))
    if not runs:
        raise MeasurementError(f"{folder}: no tone run wrote its tone.dat")
    for block in (block for run in runs for block in read_blocks(run)):
        level, reading, off = need(block, "tone_dbm", "reading", "tone_off", where="tone.dat")
        levels.append(float(np.real(level)[0]))
        rises.append(float(np.real(reading)[0] - np.real(off)[0]))
    return np.array(levels), np.array(rises)


def first_step(folder):
    """Index of the planned level just below the first at which the chain's AC gain puts code 0 inside the detector's range.

    The tone runs start there rather than at the first planned level: every lower level reads lower still, so the runs
    below it would show only that code 0 is below the range, which choose_tone asks of the lowest run instead.
    """
    planned = tone_levels()
    expected = planned + predicted_dbm(folder, 0.0)[QUICK_CODES.index(REFERENCE_CODE)]
    inside = np.nonzero(expected >= DETECTOR_RANGE_DBM[0])[0]
    return max(0, (int(inside[0]) if inside.size else len(planned) - 1) - 1)


def choose_tone(levels, rises, power, transfer_rise):
    """(level, None) once the runs show the first planned level at which code 0 reads inside the detector's range,
    else (None, the planned level to run next).

    The runs cover neighbouring planned levels in any order. The host steps up from the first planned level; a lower level
    than those run reads lower still, since the chain is linear there and the detector's transfer rises with power (transfer
    checks it), so the runs show the host's choice once their lowest level reads below the range or is the first planned.
    """
    planned = tone_levels()
    order = np.argsort(levels)
    levels, rises = np.asarray(levels, float)[order], np.asarray(rises, float)[order]
    index = np.rint((levels - planned[0]) / TONE_STEP_DB).astype(int)
    if (not len(levels) or not np.allclose(levels, planned[0] + TONE_STEP_DB * index) or index[0] < 0
            or index[-1] >= len(planned) or np.any(np.diff(index) != 1)):
        raise MeasurementError(f"tone steps at {list(levels)} dBm, which are not neighbouring levels of the plan, "
                               f"{planned[0]:g} dBm up in {TONE_STEP_DB:g} dB steps")
    low, high = rise_at(DETECTOR_RANGE_DBM, power, transfer_rise)
    inside = rises >= low
    if not inside.any():
        if index[-1] == len(planned) - 1:
            raise MeasurementError(f"code {REFERENCE_CODE} reads below the detector's range up to {levels[-1]:g} dBm")
        return None, float(planned[index[-1] + 1])
    first = int(np.argmax(inside))
    if not inside[first:].all():
        raise MeasurementError(f"code {REFERENCE_CODE} reads in the detector's range at {levels[first]:g} dBm but below it at a higher level")
    if first == 0 and index[0] > 0:
        return None, float(planned[index[0] - 1])
    if rises[first] > high:
        raise MeasurementError(f"code {REFERENCE_CODE} reads above the detector's range at {levels[first]:g} dBm, the first step in range")
    return float(levels[first]), None


def simulated_tone_hz(root):
    """The prewarped frequency at which the tone decks run their tone, from the step they hold."""
    text = (root / TONE_FREQUENCY_FILE).read_text()
    found = re.search(r"^\.param tone_step=([0-9.]+)p\s*$", text, re.M)
    if not found:
        raise MeasurementError(f"{TONE_FREQUENCY_FILE} gives no tone_step in ps")
    step = float(found.group(1)) * 1e-12
    return np.arctan(np.pi * TONE_HZ * step) / (np.pi * step)


def fundamental(time, volts, start, stop, frequency, harmonics=5):
    """Peak amplitude at frequency from start to stop, fitted by least squares with the offset and harmonics."""
    inside = (time >= start) & (time <= stop)
    if (stop - start) * frequency < 1 or time[0] > start or time[-1] < stop or inside.sum() < 8 * harmonics:
        raise MeasurementError(f"no whole period of the tone inside {start:g} to {stop:g} s in the data")
    phase = 2 * np.pi * frequency * (time[inside] - start)
    columns = [np.ones_like(phase)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    fit = np.linalg.lstsq(np.array(columns).T, volts[inside], rcond=None)[0]
    return float(np.hypot(fit[1], fit[2]))


def sweep(folder, frequency):
    """(available power in dBm, power delivered to the 50 ohm load at rfout in dBm) of each step of the compression deck.

    Each level is read over the second half of the time that the staircase holds it.
    """
    time, power, volts = (np.real(vector) for vector in need(
        one_table(folder / "compression.dat"), "time", "v(power)", "v(rfout)", where="compression.dat"))
    starts = np.concatenate(([0], np.nonzero(np.abs(np.diff(power)) > 1e-6)[0] + 1))
    levels, outputs = [], []
    for first, last in zip(starts, np.append(starts[1:], len(time))):
        held = slice(first, last)
        if np.ptp(power[held]) > 1e-6 or last - first < 2:
            continue
        start, stop = time[first], time[last - 1]
        amplitude = fundamental(time, volts, (start + stop) / 2, stop, frequency)
        levels.append(power[first])
        outputs.append(10 * np.log10(amplitude ** 2 / 2 / 50 / 1e-3))
    if len(levels) < 3 or np.any(np.diff(levels) <= 0):
        raise MeasurementError("compression.dat needs at least three rising tone levels")
    return np.array(levels), np.array(outputs)


def compression_point(levels, outputs):
    """(output power, available input power) in dBm where the gain has fallen 1 dB below that of the lowest level.

    The gain is interpolated by monotone cubic pieces, because between 3 dB steps its bend is far from straight.
    """
    gain = outputs - levels
    target = gain[0] - COMPRESSION_DB
    below = np.nonzero(gain < target)[0]
    if not below.size:
        raise MeasurementError(f"the gain stage does not compress by {COMPRESSION_DB:g} dB up to {levels[-1]:g} dBm")
    curve = PchipInterpolator(levels, gain)
    level = brentq(lambda power: curve(power) - target, levels[below[0] - 1], levels[below[0]])
    return float(level + curve(level)), float(level)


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


def judge(root, folder, vdd):
    power, transfer_rise, transfer_off = transfer(folder)
    levels, rises = tone_readings(folder)
    tone, following = choose_tone(levels, rises, power, transfer_rise)
    if tone is None:
        raise MeasurementError(f"the tone steps stop before {following:g} dBm, short of the first level at which code {REFERENCE_CODE} reads in range")
    wanted = predicted_dbm(folder, tone)
    late, early, off, sequence_tone, before, after = sequence_readings(folder)
    if np.any(np.abs(sequence_tone - tone) > 1e-6):
        raise MeasurementError(f"the sequence ran at {sorted(set(sequence_tone))} dBm where the tone steps chose {tone:g} dBm")
    read = to_dbm(late - off, power, transfer_rise)
    settled = np.abs(to_dbm(early - off, power, transfer_rise) - read) <= SETTLED_DB
    error = np.abs(read - wanted)
    ok = (error <= TOLERANCE_DB) & settled
    wiring = onehot_errors(folder, vdd)
    gain = pin_gain(folder, off.min(), late.max())
    done = before < 0.2 * vdd and after > 0.8 * vdd
    counted = int(ok.sum()) if wiring == 0 and gain > 0.5 and done else 0
    top = int(np.argmax(wanted))
    swept, delivered = sweep(folder, simulated_tone_hz(root))
    compressed_out, compressed_in = compression_point(swept, delivered)
    return {
        "codes_ok": counted,
        "reading_error_max_db": np.nanmax(error) if np.any(np.isfinite(error)) else np.inf,
        "tone_dbm": tone,
        "tone_steps": len(levels),
        "tone_first_step_dbm": min(levels),
        "reference_read_dbm": to_dbm(rises[np.argmin(np.abs(levels - tone))], power, transfer_rise)[0],
        "top_code": QUICK_CODES[top],
        "top_code_read_dbm": read[top],
        "compression_out_dbm": compressed_out,
        "compression_in_dbm": compressed_in,
        "compression_margin_db": compressed_out - read[top],
        "stage_gain_db": delivered[0] - swept[0],
        "onehot_errors": wiring,
        "pin_gain_min": gain,
        "tone_off_v": off[0],
        "tone_off_spread_v": np.ptp(off),
        "transfer_tone_off_v": transfer_off,
        "test_done_ok": int(done),
        **{f"code{code}_read_dbm": value for code, value in zip(QUICK_CODES, read)},
        **{f"code{code}_expected_dbm": value for code, value in zip(QUICK_CODES, wanted)},
    }


def main():
    return command_bench(run_decks, lambda root, folder, vdd: judge(root, folder, float(vdd)), "SIGNOFF_VDD")


if __name__ == "__main__":
    sys.exit(main())
