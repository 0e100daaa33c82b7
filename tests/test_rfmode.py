from pathlib import Path

import pytest

from phase_shifter import rfmode

CASES = Path(__file__).parent / "cases"
EXTRACTED = CASES / "extracted_core.spice"
SCHEMATIC = CASES / "schematic_core.spice"


def devices(text):
    """{name: parameter line} of the X lines, continuation lines joined."""
    return {line.split()[0]: line for line, _ in rfmode.statements(text) if line.startswith("X")}


def test_switches_get_rfmode_and_nothing_else_does():
    text, switches = rfmode.set_rfmode(EXTRACTED.read_text())
    found = devices(text)
    assert switches == 3
    for name in ("X1", "X2", "X5"):
        assert found[name].split().count("rfmode=1") == 1
    for name in ("X0", "X7", "X8"):
        assert "rfmode" not in found[name]


def test_rfmode_on_a_continuation_line_is_set():
    text, _ = rfmode.set_rfmode(EXTRACTED.read_text())
    assert "+ l=0.13u pre_layout=0 rfmode=1" in text.splitlines()
    assert "rfmode=0" not in text


def test_other_lines_are_kept():
    before = EXTRACTED.read_text().splitlines()
    after, _ = rfmode.set_rfmode(EXTRACTED.read_text())
    changed = [old for old, new in zip(before, after.splitlines()) if old != new]
    assert len(after.splitlines()) == len(before)
    assert [line.split()[0] for line in changed] == ["X1", "+"]


def test_width_with_rfmode_from_the_schematic():
    assert rfmode.rf_width(SCHEMATIC.read_text()) == pytest.approx(28e-6)


@pytest.mark.parametrize("text, number", [("7u", 7e-6), ("2.35e-6", 2.35e-6), ("1meg", 1e6), ("0.13U", 0.13e-6), ("3", 3.0)])
def test_values(text, number):
    assert rfmode.value(text) == pytest.approx(number)


def test_main_writes_the_netlist(tmp_path, capsys):
    output = tmp_path / "core.spice"
    assert rfmode.main([str(EXTRACTED), str(SCHEMATIC), str(output)]) == 0
    assert rfmode.rf_width(output.read_text()) == pytest.approx(28e-6)
    assert "rfmode=1 on 3 switches" in capsys.readouterr().out


def test_a_switch_left_without_rfmode_fails(tmp_path, capsys):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC.read_text().replace(".ends", "XM3 d3 g3 vss vss sg13_lv_nmos w=28u l=0.13u rfmode=1\n.ends"))
    output = tmp_path / "core.spice"
    assert rfmode.main([str(EXTRACTED), str(schematic), str(output)]) == 1
    assert "28 um wide where the schematic's are 56 um" in capsys.readouterr().err
    assert not output.exists()


def test_no_switch_fails(tmp_path, capsys):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("".join(line + "\n" for line in EXTRACTED.read_text().splitlines() if "cap_cmim" not in line))
    assert rfmode.main([str(extracted), str(SCHEMATIC), str(tmp_path / "core.spice")]) == 1
    assert "no sg13_lv_nmos meets a cap_cmim plate" in capsys.readouterr().err


def test_unreadable_width_fails(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(EXTRACTED.read_text().replace("w=14u", "w=wide"))
    assert rfmode.main([str(extracted), str(SCHEMATIC), str(tmp_path / "core.spice")]) == 1
