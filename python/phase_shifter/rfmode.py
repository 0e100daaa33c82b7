"""Sets rfmode=1 on the switches of the extracted line core.

rfmode is a model parameter that no drawn shape carries, so an extraction may lose it.
A switch is an sg13_lv_nmos with a channel terminal on a cap_cmim plate that is not its
own bulk. Dummies, whose every terminal is on vss, and the drivers are left as they are.

Run as `python3 -m phase_shifter.rfmode EXTRACTED SCHEMATIC OUTPUT`. It fails where no
switch is found, or where the switches' total width differs from that of the schematic's
rfmode=1 devices, so no switch of the schematic goes without it.
"""

import re
import sys
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


class NetlistError(RuntimeError):
    """The netlist cannot be read, or its switches do not agree with the schematic."""


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"unreadable number {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def statements(text):
    """Logical lines, continuation lines joined, each with the indexes of its physical lines."""
    joined = []
    for index, line in enumerate(text.splitlines()):
        if line.startswith("+") and joined:
            joined[-1][0] += " " + line[1:].strip()
            joined[-1][1].append(index)
        else:
            joined.append([line, [index]])
    return joined


def instance(line):
    """(nodes, model, parameters) of an X line, or None."""
    words = line.split()
    if not words or words[0][0].lower() != "x":
        return None
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise NetlistError(f"no model in {line!r}")
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            parameters[key.lower()] = text
    return plain[:-1], plain[-1].lower(), parameters


def rf_width(text):
    """Total width in metres of the sg13_lv_nmos devices with rfmode=1."""
    total = 0.0
    for line, _ in statements(text):
        found = instance(line)
        if found and found[1] == "sg13_lv_nmos" and value(found[2].get("rfmode", "0")) == 1:
            total += value(found[2]["w"]) * value(found[2].get("m", "1"))
    return total


def set_rfmode(text):
    """The netlist with rfmode=1 on every switch, and the number of switches."""
    lines = text.splitlines()
    parsed = [(found, indexes) for line, indexes in statements(text) if (found := instance(line))]
    plates = {node for (nodes, model, _), _ in parsed if model == "cap_cmim" for node in nodes}
    switches = 0
    for (nodes, model, parameters), indexes in parsed:
        if model != "sg13_lv_nmos":
            continue
        drain, _, source, bulk = nodes
        if not any(node in plates and node != bulk for node in (drain, source)):
            continue
        switches += 1
        if "rfmode" in parameters:
            for index in indexes:
                lines[index] = re.sub(r"(?i)\brfmode=\S+", "rfmode=1", lines[index])
        else:
            lines[indexes[-1]] += " rfmode=1"
    return "\n".join(lines) + "\n", switches


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m phase_shifter.rfmode EXTRACTED SCHEMATIC OUTPUT", file=sys.stderr)
        return 2
    extracted, schematic, output = map(Path, arguments)
    try:
        text, switches = set_rfmode(extracted.read_text())
        if not switches:
            raise NetlistError(f"{extracted}: no sg13_lv_nmos meets a cap_cmim plate")
        drawn, wanted = rf_width(text), rf_width(schematic.read_text())
        if abs(drawn - wanted) > 1e-3 * wanted:
            raise NetlistError(f"{extracted}: the switches with rfmode=1 are {drawn * 1e6:.4g} um wide "
                               f"where the schematic's are {wanted * 1e6:.4g} um")
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    print(f"{output}: rfmode=1 on {switches} switches, {drawn * 1e6:.4g} um in all")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
