from pathlib import Path

import pytest

from gemsize.extracted import ExtractedError, number, read_subcircuit

CASES = Path(__file__).parent / "cases" / "extracted"


# NUMBERS

@pytest.mark.parametrize("text, value", [
    ("1.5t", 1.5e12), ("1.5g", 1.5e9), ("1.5meg", 1.5e6), ("1.5MEG", 1.5e6), ("1.5k", 1.5e3), ("1.5m", 1.5e-3),
    ("1.5u", 1.5e-6), ("1.5n", 1.5e-9), ("1.5p", 1.5e-12), ("1.5f", 1.5e-15), ("1e15", 1e15),
])
def test_number_takes_every_suffix(text, value):
    assert number(text, "w", "here") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["3.2.5u", "meg", "1x", ""])
def test_garbled_number_fails_with_its_place(text):
    with pytest.raises(ExtractedError, match=r"^vga\.spice line 4: w .* is not a SPICE number"):
        number(text, "w", "vga.spice line 4")


# READING

def test_continued_lines_are_joined_and_kept_as_written(kit):
    subcircuit = read_subcircuit(CASES / "continued.spice", kit, "vga")
    finger, rppd, capacitor, resistor = subcircuit.elements

    assert subcircuit.ports == ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "IREF", "B0", "B1", "B2", "B3", "B4")
    assert (finger.name, finger.nodes, finger.model, finger.is_mos) == (
        "X0", ("OUTP", "INP", "sa", "VSS"), "sg13_lv_nmos", True)
    assert (finger.parameters["w"], finger.parameters["pre_layout"]) == ("3.25u", "0")
    line = subcircuit.lines[finger.line]
    assert (line.number, finger.where) == (4, f"{CASES / 'continued.spice'} line 4")
    assert line.raw == ("X0 OUTP INP sa VSS sg13_lv_nmos ad=0.6p pd=3.6u as=1.1p ps=7.2u",
                        "+ w=3.25u l=0.13u pre_layout = 0")
    assert line.text.endswith("ps=7.2u w=3.25u l=0.13u pre_layout=0")
    assert (rppd.kind, rppd.is_mos, len(rppd.nodes)) == ("device", False, 3)
    assert (capacitor.kind, capacitor.nodes, capacitor.value) == ("capacitor", ("INP", "OUTP"), 3e-16)
    assert (resistor.kind, resistor.value) == ("resistor", 1e15)
    written = (CASES / "continued.spice").read_text().splitlines()
    assert [raw for line in subcircuit.lines for raw in line.raw] == written


def test_cell_is_taken_from_the_netlist_when_not_named(kit):
    assert read_subcircuit(CASES / "other_cell.spice", kit).cell == "vga_unit"


def test_least_positive_value_is_read_before_the_zero_one_fails(kit):
    with pytest.raises(ExtractedError, match=r"line 4: Cw1 has value 0, which is not positive"):
        read_subcircuit(CASES / "zero_capacitor.spice", kit)


@pytest.mark.parametrize("case, message", [
    ("absent.spice", r"extracted netlist .*absent\.spice not found \(signoff extract writes it\)"),
    ("before_subckt.spice", r"line 2: unreadable before the \.subckt: Cw0 INP OUTP 3e-16"),
    ("after_ends.spice", r"line 5: unreadable after \.ends, where the netlist must hold one flat \.subckt: Cw0 "),
    ("wrong_ends.spice", r"line 4: \.ends vga_unit does not close \.subckt vga"),
    ("other_cell.spice", r"line 2: \.subckt vga_unit, where the netlist must hold the one flat \.subckt vga"),
    ("no_ends.spice", r"\.subckt vga has no \.ends"),
    ("stray_continuation.spice", r"line 4: continuation with no element or card before it"),
    ("empty_value.spice", r"line 3: 'w=' is no key=value parameter"),
    ("three_nodes.spice", r"line 3: X0 has 3 nodes, and sg13_lv_nmos has 4 \(d g s b\)"),
    ("unknown_model.spice", r"line 3: X0 names model sg13_hv_nmos, which is no device of kit ihp-sg13g2"),
])
def test_unreadable_netlist_fails(kit, case, message):
    with pytest.raises(ExtractedError, match=message):
        read_subcircuit(CASES / case, kit, "vga")


def test_netlist_that_is_not_text_fails(kit, tmp_path):
    netlist = tmp_path / "vga.spice"
    netlist.write_bytes(b"\xff\xfe\x00garbage")

    with pytest.raises(ExtractedError, match="is not text"):
        read_subcircuit(netlist, kit, "vga")
