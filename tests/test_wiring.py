from pathlib import Path

import pytest

from ocobleed import wiring

CASES = Path(__file__).parent / "cases"
SCHEMATIC = CASES / "wiring_schematic.spice"
EXTRACTED = CASES / "wiring_extracted.spice"


def resistance(path, extracted=EXTRACTED):
    rows = wiring.report(extracted, SCHEMATIC, [path])
    return rows[0][3]


def garbled(tmp_path, old, new):
    text = EXTRACTED.read_text()
    assert old in text
    path = tmp_path / "extracted.spice"
    path.write_text(text.replace(old, new))
    return path


def test_series_wires_add():
    assert resistance(("IN", "IN", "XM1.g")) == pytest.approx(5.0, rel=1e-9)


def test_parallel_wires_halve():
    assert resistance(("VSS", "VSS", "XM1.s")) == pytest.approx(2.0, rel=1e-9)


def test_both_fingers_count_with_drain_and_source_swapped():
    assert resistance(("X", "XM1.d", "XR1.2")) == pytest.approx(6.0, rel=1e-9)
    assert resistance(("X", "XR1.2", "XM1.d")) == pytest.approx(6.0, rel=1e-9)


def test_capacitor_plate():
    assert resistance(("IN", "IN", "XC1.plus")) == pytest.approx(1.5, rel=1e-9)


def test_table_names_each_end():
    rows = wiring.report(EXTRACTED, SCHEMATIC, [("IN", "IN", "XM1.g"), ("X", "XM1.d", "XR1.2")])
    text = wiring.table(rows)
    assert "pin IN" in text and "M1 gates" in text and "R1 end 2" in text and "5.00" in text


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="no netlist"):
        resistance(("IN", "IN", "XM1.g"), tmp_path / "absent.spice")


@pytest.mark.parametrize("old, new, message", [
    ("Rw1 IN__n1 IN__t2 3.0", "Rw1 IN__n1 IN__t2 three", "unreadable resistor"),
    ("Rw1 IN__n1 IN__t2 3.0", "Rw1 IN__n1 IN__t2", "unreadable resistor"),
    ("Rw1 IN__n1 IN__t2 3.0", "Rw1 IN__n1 IN__t2 0", "resistor of 0"),
    ("Cw0 IN VSS 1e-15", "Lw0 IN VSS 1e-9", "unread line"),
    (".ends cell", "", "no complete subcircuit"),
    ("X2 VDD__t1 x__a_3 VSS rppd", "X2 VDD__t1 x__a_3 rppd", "unreadable device"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        resistance(("IN", "IN", "XM1.g"), garbled(tmp_path, old, new))


def test_open_wire_fails(tmp_path):
    path = garbled(tmp_path, "Rw1 IN__n1 IN__t2 3.0\n", "")
    with pytest.raises(ValueError, match="not joined"):
        resistance(("IN", "IN", "XM1.g"), path)


def test_device_without_counterpart_fails(tmp_path):
    path = garbled(tmp_path, "w=5u l=0.18u\nX1", "w=5u l=0.5u\nX1")
    with pytest.raises(ValueError, match="has no schematic device"):
        resistance(("IN", "IN", "XM1.g"), path)


def test_shorted_dummy_is_dropped(tmp_path):
    path = garbled(tmp_path, "X2 VDD__t1", "X9 VSS__t1 VSS VSS__t1 VSS sg13_lv_nmos w=5u l=0.13u\nX2 VDD__t1")
    assert resistance(("IN", "IN", "XM1.g"), path) == pytest.approx(5.0, rel=1e-9)


def test_dummy_with_one_terminal_elsewhere_fails(tmp_path):
    path = garbled(tmp_path, "X2 VDD__t1", "X9 VSS__t1 VSS IN__t2 VSS sg13_lv_nmos w=5u l=0.13u\nX2 VDD__t1")
    with pytest.raises(ValueError, match="has no schematic device"):
        resistance(("IN", "IN", "XM1.g"), path)


def test_unknown_pin_fails():
    with pytest.raises(ValueError, match="no pin"):
        resistance(("IN", "IN", "XM1.q"))


def test_twin_schematic_devices_fail(tmp_path):
    text = SCHEMATIC.read_text()
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(text.replace(".ends", "XR2 X VDD VSS rppd w=1u l=2u\n.ends"))
    with pytest.raises(ValueError, match="cannot be told apart"):
        wiring.report(EXTRACTED, schematic, [("IN", "IN", "XM1.g")])


# reduction to terminals

STAR = [("hub", "a", 2.0), ("hub", "b", 2.0), ("hub", "c", 2.0), ("hub", "d", 5.0)]


def test_star_reduces_to_a_triangle():
    matrix, rows = wiring.reduced(STAR[:3], [{"a"}, {"b"}, {"c"}])
    assert rows == [0, 1, 2]
    assert -matrix[0, 1] == pytest.approx(1 / 6) and -matrix[1, 2] == pytest.approx(1 / 6)
    assert matrix.sum(axis=1) == pytest.approx([0.0, 0.0, 0.0], abs=1e-12)


def test_a_dead_end_is_left_out():
    matrix, _ = wiring.reduced(STAR, [{"a"}, {"b"}])
    assert -matrix[0, 1] == pytest.approx(1 / 4)


def test_groups_that_share_a_node_share_a_row():
    matrix, rows = wiring.reduced(STAR[:3] + [("c", "e", 1.0)], [{"a"}, {"c", "x"}, {"x", "e"}])
    assert rows == [0, 1, 1]
    assert -matrix[0, 1] == pytest.approx(1 / 4)


def test_terminals_not_joined_by_wire_fail():
    with pytest.raises(wiring.WiringError, match="not all joined"):
        wiring.reduced(STAR[:2] + [("p", "q", 1.0)], [{"a"}, {"b"}, {"q"}])


def test_a_terminal_without_nodes_fails():
    with pytest.raises(wiring.WiringError, match="no node"):
        wiring.reduced(STAR, [{"a"}, set()])
