import shutil

import pytest

from harness import CASES, ROOT
from ocobleed import faults, netlist, symbol

CELL = ROOT / "cells" / "lna.spice"
SCHEMATIC = CASES / "lna_symbol.sch"


@pytest.fixture(scope="module")
def ports():
    """The ports in the order of the .subckt line of cells/lna.spice, which are the design file's."""
    found = symbol.subckt_ports(CELL, "lna")
    assert found == netlist.load_design()["ports"]
    return found


def symbol_copy(tmp_path, patch=None):
    """A copy of the project's xschem folder under tmp_path, with a patch of tests/cases applied to it."""
    project = tmp_path / "project"
    shutil.copytree(ROOT / "xschem", project / "xschem")
    if patch:
        faults.apply_patch(CASES / patch, project)
    return project / "xschem"


def netlisted(folder, run):
    """The nodes and the subcircuit of the symbol's instance in xschem's netlist of the test schematic, with the
    symbol and the xschemrc of folder, and the whole netlist."""
    text = symbol.netlist(SCHEMATIC, run, rcfile=folder / "xschemrc")
    return symbol.instance(text, "x1"), text


# the project's symbol

def test_the_symbol_pins_are_the_ports_with_their_directions_and_sides(ports):
    drawn = symbol.pins()
    assert [(pin.name, pin.direction) for pin in drawn] == [(name, symbol.PORTS[name][0]) for name in ports]
    assert symbol.problems(drawn, ports) == []


def test_xschem_netlists_the_symbol_as_a_call_of_lna_in_port_order(ports, tmp_path):
    (nodes, cell), text = netlisted(symbol.FOLDER, tmp_path / "run")
    assert (nodes, cell) == (ports, "lna")
    # The cell is defined by cells/lna.spice. An empty .subckt lna in xschem's netlist would hide it.
    assert not symbol.SUBCKT.search(text)


@pytest.mark.parametrize("home", [None, "", "/nonexistent"], ids=["unset", "empty", "missing"])
def test_xschem_runs_whatever_home_is(ports, tmp_path, monkeypatch, home):
    if home is None:
        monkeypatch.delenv("HOME", raising=False)
    else:
        monkeypatch.setenv("HOME", home)
    (nodes, cell), _ = netlisted(symbol.FOLDER, tmp_path / "run")
    assert (nodes, cell) == (ports, "lna")
    assert {path.name for path in tmp_path.iterdir()} == {"run"}


def test_a_copy_of_the_symbol_netlists_alike(ports, tmp_path):
    (nodes, cell), _ = netlisted(symbol_copy(tmp_path), tmp_path / "run")
    assert (nodes, cell) == (ports, "lna")


# deliberate test bugs

def test_swapped_output_pins_fail(ports, tmp_path):
    folder = symbol_copy(tmp_path, "symbol_swapped_outputs.patch")
    (nodes, cell), _ = netlisted(folder, tmp_path / "run")
    assert nodes == ["VDD", "VSS", "RFIN", "OUTN", "OUTP", "IBIAS", "IBLEED"] != ports


def test_pins_swapped_in_the_file_fail(ports, tmp_path):
    folder = symbol_copy(tmp_path, "symbol_swapped_order.patch")
    assert symbol.problems(symbol.pins(folder / "lna.sym"), ports) == [
        "the symbol's pins are in the order VDD VSS RFIN OUTP OUTN IBLEED IBIAS, where the ports are "
        "VDD VSS RFIN OUTP OUTN IBIAS IBLEED"]
    (nodes, cell), _ = netlisted(folder, tmp_path / "run")
    assert nodes == ["VDD", "VSS", "RFIN", "OUTP", "OUTN", "IBLEED", "IBIAS"] != ports


def test_a_missing_pin_fails(ports, tmp_path):
    folder = symbol_copy(tmp_path, "symbol_missing_pin.patch")
    assert symbol.problems(symbol.pins(folder / "lna.sym"), ports) == ["the symbol has no pin IBLEED"]
    (nodes, cell), _ = netlisted(folder, tmp_path / "run")
    assert nodes == ["VDD", "VSS", "RFIN", "OUTP", "OUTN", "IBIAS"] != ports


def test_a_missing_symbol_fails(tmp_path):
    folder = symbol_copy(tmp_path)
    (folder / "lna.sym").unlink()
    with pytest.raises(symbol.SymbolError, match="lna.sym does not exist"):
        symbol.pins(folder / "lna.sym")
    with pytest.raises(symbol.SymbolError, match="Symbol not found: lna.sym"):
        netlisted(folder, tmp_path / "run")


def test_a_missing_xschem_fails(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(symbol.SymbolError, match="xschem is not on PATH"):
        netlisted(symbol.FOLDER, tmp_path / "run")


def test_a_subcircuit_symbol_without_a_schematic_fails(tmp_path):
    # A symbol of type subcircuit makes xschem look for lna.sch and write an empty .subckt lna in its stead.
    folder = symbol_copy(tmp_path)
    path = folder / "lna.sym"
    path.write_text(path.read_text().replace("K {type=primitive\n", "K {type=subcircuit\n", 1))
    with pytest.raises(symbol.SymbolError, match="unable to open file: .*lna.sch"):
        netlisted(folder, tmp_path / "run")


def test_a_pin_of_the_wrong_direction_fails_in_xschem(tmp_path):
    # The test schematic's output pin labels take their nets from the symbol's outputs, so xschem's own check
    # finds OUTP undriven where the symbol draws it as an input.
    folder = symbol_copy(tmp_path)
    path = folder / "lna.sym"
    path.write_text(path.read_text().replace("{name=OUTP dir=out}", "{name=OUTP dir=in}", 1))
    with pytest.raises(symbol.SymbolError, match="undriven node: OUTP"):
        netlisted(folder, tmp_path / "run")


# written cases of the pin check

PINS = [symbol.Pin("VDD", "inout", 0, -100), symbol.Pin("VSS", "inout", 0, 100), symbol.Pin("RFIN", "in", -140, -40),
        symbol.Pin("OUTP", "out", 140, -20), symbol.Pin("OUTN", "out", 140, 20), symbol.Pin("IBIAS", "in", -140, 20),
        symbol.Pin("IBLEED", "in", -140, 40)]
PORTS = ["VDD", "VSS", "RFIN", "OUTP", "OUTN", "IBIAS", "IBLEED"]


def test_written_pins_pass():
    assert symbol.problems(PINS, PORTS) == []


@pytest.mark.parametrize("index, pin, said", [
    (0, symbol.Pin("VDD", "in", 0, -100), "the pin VDD is in, where the port is inout"),
    (3, symbol.Pin("OUTP", "inout", 140, -20), "the pin OUTP is inout, where the port is out"),
    (2, symbol.Pin("RFIN", "in", 140, 0), "the pin RFIN stands on the right, where a pin of its kind stands on the left"),
    (1, symbol.Pin("VSS", "inout", 0, 0), "the pin VSS stands inside, where a pin of its kind stands on the bottom"),
    (6, symbol.Pin("IBLEED", "in", -140, 100), "the pin IBLEED stands inside, where a pin of its kind stands on the left"),
    (4, symbol.Pin("VOUT", "out", 140, 20), "the symbol has no pin OUTN"),
])
def test_a_written_wrong_pin_fails(index, pin, said):
    drawn = PINS[:index] + [pin] + PINS[index + 1:]
    assert said in symbol.problems(drawn, PORTS)


def test_ports_that_the_check_does_not_know_are_refused():
    with pytest.raises(symbol.SymbolError, match="are not the ports"):
        symbol.problems(PINS, PORTS + ["VREF"])


@pytest.mark.parametrize("line, said", [
    ("B 5 -2.5 -102.5 2.5 -97.5 {name=VDD}", "a pin needs a name and a direction"),
    ("B 5 -2.5 -102.5 2.5 -97.5 {dir=in}", "a pin needs a name and a direction"),
    ("B 5 -2.5 -102.5 2.5 x {name=VDD dir=inout}", "a pin box needs four numbers"),
])
def test_a_garbled_pin_is_refused(tmp_path, line, said):
    path = tmp_path / "lna.sym"
    path.write_text("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {type=primitive}\n" + line + "\n")
    with pytest.raises(symbol.SymbolError, match=f"lna.sym:4: {said}"):
        symbol.pins(path)


def test_two_pins_of_one_name_are_refused(tmp_path):
    path = tmp_path / "lna.sym"
    path.write_text("B 5 0 0 1 1 {name=VDD dir=inout}\nB 5 0 9 1 10 {name=VDD\ndir=inout}\n")
    with pytest.raises(symbol.SymbolError, match="more than one pin named VDD"):
        symbol.pins(path)


def test_a_symbol_without_pins_is_refused(tmp_path):
    path = tmp_path / "lna.sym"
    path.write_text("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {type=primitive}\n")
    with pytest.raises(symbol.SymbolError, match="has no pins"):
        symbol.pins(path)
