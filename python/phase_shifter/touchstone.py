"""Touchstone files of the 64 states from one run of the chain bench.

Run as `python3 -m phase_shifter.touchstone CHAIN_FOLDER OUT_FOLDER`.
"""

import sys
from pathlib import Path

from .post import states
from .wrdata import MeasurementError


def write(chain_folder, out_folder):
    chain_folder, out_folder = Path(chain_folder), Path(out_folder)
    nets = states(chain_folder / "chain.dat")
    out_folder.mkdir(parents=True, exist_ok=True)
    for code, net in enumerate(nets):
        net.comments = (f"phase shifter, code {code} (code[5:4] = {code >> 4}, code[3:0] = {code & 15}), 50 ohm ports\n"
                        f"chain bench run in {chain_folder}, schematic leaves with the extracted line core")
        net.write_touchstone(filename=f"phase_shifter_code{code:02d}", dir=str(out_folder), skrf_comment=False)
    return len(nets)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m phase_shifter.touchstone CHAIN_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    try:
        count = write(*arguments)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{count} Touchstone files in {arguments[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
