from pathlib import Path

import pytest

from gemsize.cli import main
from gemsize.merged import MergeError, merge_fingers, merge_text
from gemsize.spec import spice_number

CASES = Path(__file__).parent / "cases" / "merged"


def devices(text):
    """Return {name: (nodes, model, {parameter: value})} of the X lines of a netlist."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words if "=" not in word]
        values = dict(word.split("=") for word in words if "=" in word)
        found[positional[0]] = (tuple(positional[1:-1]), positional[-1], values)
    return found


def sides(device):
    """Return {net: (area, perimeter)} of the drain and source of a device line."""
    (drain, _, source, _), _, values = device
    return {drain: (spice_number(values["ad"], "ad"), spice_number(values["pd"], "pd")),
            source: (spice_number(values["as"], "as"), spice_number(values["ps"], "ps"))}


def merged(kit, case):
    return merge_text(CASES / case, kit)


# MERGING

@pytest.mark.parametrize("case, name", [("two_fingers.spice", "X0"), ("two_fingers_swapped.spice", "X1")])
def test_two_fingers_listed_each_way_round_merge_into_one_line(kit, case, name):
    text, summary = merged(kit, case)
    mos = {key: device for key, device in devices(text).items() if device[1] == "sg13_lv_nmos"}

    assert list(mos) == [name]
    nodes, _, values = mos[name]
    assert (nodes[1], nodes[3]) == ("INP", "VSS")
    assert (values["w"], values["l"], values["ng"], values["pre_layout"]) == ("6.5u", "0.13u", "2", "0")
    # X0 puts 0.6p and 3.6u on OUTP and X1 0.5p and 3.5u
    found = sides(mos[name])
    assert found["OUTP"] == (pytest.approx(1.1e-12), pytest.approx(7.1e-6))
    assert found["sa"] == (pytest.approx(2.1e-12), pytest.approx(14.2e-6))
    assert (summary.fingers, summary.instances) == (2, 1)


def test_fingers_listed_the_same_way_round_add_up_and_keep_pre_layout(kit):
    text, _ = merged(kit, "parallel.spice")
    ((nodes, _, values),) = devices(text).values()

    assert nodes == ("OUTP", "INP", "sa", "VSS")
    assert (values["ad"], values["pd"], values["as"], values["ps"]) == ("1.3p", "7.3u", "2.3p", "14.5u")
    assert (values["ng"], values["pre_layout"]) == ("2", "1")


def test_fingers_that_differ_in_one_thing_stay_apart(kit):
    text, summary = merged(kit, "apart.spice")
    found = devices(text)

    assert list(found) == ["X0", "X1", "X2", "X3", "X4", "X5", "X6"]
    assert {name: values["ng"] for name, (_, _, values) in found.items()} == {
        "X0": "2", "X1": "1", "X2": "1", "X3": "1", "X4": "1", "X5": "1", "X6": "1"}
    assert (found["X0"][2]["ad"], found["X0"][2]["as"]) == ("1.2p", "2.2p")
    assert (found["X1"][2]["l"], found["X2"][2]["w"], found["X6"][1]) == ("0.15u", "6.5u", "sg13_lv_pmos")
    assert (summary.fingers, summary.instances) == (8, 7)


def test_shorted_dummies_merge_into_one_line_as_listed(kit):
    text, summary = merged(kit, "dummies.spice")
    found = devices(text)

    assert list(found) == ["X0", "X1"]
    nodes, _, values = found["X0"]
    assert nodes == ("VSS",) * 4
    assert (values["w"], values["ng"]) == ("9.75u", "3")
    assert spice_number(values["ad"], "ad") == pytest.approx(2.34e-12)
    assert spice_number(values["pd"], "pd") == pytest.approx(14.44e-6)
    assert spice_number(values["as"], "as") == pytest.approx(1.79066e-9)
    assert spice_number(values["ps"], "ps") == pytest.approx(0.01493)
    assert (summary.fingers, summary.instances, summary.capacitors) == (4, 2, 0)


def test_continued_lines_are_read_and_copied(kit):
    text, _ = merged(kit, "continued.spice")
    lines = text.splitlines()

    assert lines[2:4] == [".subckt vga VDD VSS INP INN OUTP OUTN IREF", "+ B0 B1 B2 B3 B4"]
    ((_, _, values),) = devices(text).values()
    assert (values["w"], values["ng"], values["ad"], values["as"]) == ("6.5u", "2", "1.1p", "2.1p")


# COPIED LINES

def test_other_lines_are_copied_byte_for_byte(kit, tmp_path):
    out = tmp_path / "vga_merged.spice"
    summary = merge_fingers(CASES / "two_fingers.spice", out, kit)
    source = (CASES / "two_fingers.spice").read_bytes().split(b"\n")
    written = out.read_bytes().split(b"\n")

    kept = [line for line in source if line[:1] in (b"C", b"R", b".") or line.startswith(b"X2 ")]
    assert kept == [line for line in written if line in kept]
    assert [line for line in written if line.startswith(b"C")] == [
        b"Cw0 INP OUTP 3e-16", b"Cw1  OUTN   OUTP 5e-16", b"Cw2 OUTP floating 2e-15"]
    assert written[0].startswith(b"* vga: written by gemsize merge-fingers from ")
    assert written[1:3] == source[0:2]
    assert summary.capacitors == 3
    assert summary.capacitance_f == pytest.approx(2.8e-15)


# FAILURES

@pytest.mark.parametrize("case, message", [
    ("no_w.spice", "has no w"),
    ("no_l.spice", "has no l"),
    ("no_pre_layout.spice", "has no pre_layout"),
    ("no_area.spice", "has no as"),
    ("zero_width.spice", "w 0, which is not positive"),
    ("negative_area.spice", "as -1e-18, which is negative"),
    ("extra_parameter.spice", "carries m"),
    ("three_nodes.spice", "has 3 nodes"),
    ("unknown_model.spice", "names model sg13_hv_nmos, which is no device of kit ihp-sg13g2"),
    ("pre_layout_differs.spice", "differ in pre_layout"),
    ("garbled_parameter.spice", "'w=' is no key=value parameter"),
    ("garbled_number.spice", "is not a SPICE number"),
    ("garbled_device.spice", "unreadable device line"),
    ("garbled_capacitor.spice", "unreadable C element"),
    ("garbled_value.spice", "is not a SPICE number"),
    ("zero_capacitor.spice", "which is not positive"),
    ("unknown_element.spice", "unreadable line in .subckt vga"),
    ("unknown_card.spice", "unreadable line in .subckt vga"),
    ("no_ends.spice", "has no .ends"),
    ("wrong_ends.spice", "does not close .subckt vga"),
    ("no_subckt.spice", "unreadable before the .subckt"),
    ("comment_only.spice", "has no .subckt"),
    ("second_subckt.spice", "unreadable after .ends"),
    ("stray_continuation.spice", "continuation with no element"),
    ("not_text.spice", "is not text"),
    ("missing.spice", "not found"),
])
def test_unreadable_netlist_fails_and_writes_nothing(kit, tmp_path, case, message):
    out = tmp_path / "vga_merged.spice"
    with pytest.raises(MergeError, match=message):
        merge_fingers(CASES / case, out, kit)
    assert not out.exists()


# COMMAND

def test_command_prints_one_summary_line(tmp_path, capsys):
    out = tmp_path / "vga_merged.spice"

    assert main(["merge-fingers", str(CASES / "apart.spice"), "--out", str(out)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == [f"gemsize merge-fingers: 8 MOS fingers in, 7 instances out, 0 capacitors kept (0.0 fF in all), "
                       f"wrote {out}"]
    assert out.is_file()


@pytest.mark.parametrize("arguments, message", [
    (["--kit", "nokit"], "unknown kit 'nokit'"),
    ([], "has no w"),
])
def test_command_fails_with_one_error_line(tmp_path, capsys, arguments, message):
    out = tmp_path / "vga_merged.spice"

    assert main(["merge-fingers", str(CASES / "no_w.spice"), "--out", str(out), *arguments]) == 1
    error = capsys.readouterr().err
    assert error.startswith("gemsize merge-fingers: error: ") and message in error
    assert not out.exists()


def test_command_refuses_to_write_over_its_input(tmp_path):
    netlist = tmp_path / "vga.spice"
    netlist.write_text((CASES / "two_fingers.spice").read_text())

    assert main(["merge-fingers", str(netlist), "--out", str(netlist)]) == 1
    assert netlist.read_text() == (CASES / "two_fingers.spice").read_text()
