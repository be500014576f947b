import json
import re

import pytest

from gemsize.netlist import write_unit_netlist
from gemsize.unit import read_sizes

# device: (drain, gate, source, bulk), as in the unit schematic
UNIT_NETS = {
    "MA1": ("OUTN", "INP", "SA", "VSS"),
    "MA2": ("OUTP", "INN", "SA", "VSS"),
    "MB1": ("OUTP", "INP", "SB", "VSS"),
    "MB2": ("OUTN", "INN", "SB", "VSS"),
    "MSA": ("SA", "B", "T", "VSS"),
    "MSB": ("SB", "BN", "T", "VSS"),
    "MT": ("T", "VBN", "VSS", "VSS"),
}

DEVICE_LINE = re.compile(
    r"^X(?P<name>\S+) (?P<d>\S+) (?P<g>\S+) (?P<s>\S+) (?P<b>\S+) (?P<model>\S+) "
    r"w=(?P<w>[0-9.eE+-]+)u l=(?P<l>[0-9.eE+-]+)u ng=(?P<ng>\d+)$")


def netlist_lines(sizes_path, out_path):
    write_unit_netlist(read_sizes(sizes_path), out_path)
    return [line for line in out_path.read_text().splitlines() if not line.startswith("*")]


def device_lines(lines):
    devices = {}
    for line in lines:
        if line.startswith("X"):
            match = DEVICE_LINE.match(line)
            assert match, f"unparsed device line: {line}"
            devices[match["name"]] = match
    return devices


def test_subckt_line(first_cut, tmp_path):
    lines = netlist_lines(first_cut, tmp_path / "vga_unit.spice")
    assert lines[0] == ".subckt vga_unit OUTP OUTN INP INN B BN VBN VSS"
    assert lines[-1] == ".ends vga_unit"


def test_exactly_the_seven_devices(first_cut, tmp_path):
    lines = netlist_lines(first_cut, tmp_path / "vga_unit.spice")
    names = [line.split()[0] for line in lines if line.startswith("X")]
    assert sorted(names) == sorted(f"X{name}" for name in UNIT_NETS)


def test_devices_on_schematic_nets(first_cut, tmp_path):
    devices = device_lines(netlist_lines(first_cut, tmp_path / "vga_unit.spice"))
    for name, nets in UNIT_NETS.items():
        assert (devices[name]["d"], devices[name]["g"], devices[name]["s"], devices[name]["b"]) == nets, name


def test_sizes_match_sizes_file(first_cut, tmp_path):
    devices = device_lines(netlist_lines(first_cut, tmp_path / "vga_unit.spice"))
    entries = json.loads(first_cut.read_text())["devices"]
    for name, entry in entries.items():
        device = devices[name]
        assert device["model"] == entry["model"], name
        assert float(device["w"]) == pytest.approx(entry["w_um"], rel=1e-6), name
        assert float(device["l"]) == pytest.approx(entry["l_um"], rel=1e-6), name
        assert int(device["ng"]) == entry["ng"], name


@pytest.mark.parametrize("name, key, value", [
    ("MSB", "w_um", 9.0),
    ("MT", "l_um", 0.75),
    ("MA2", "ng", 1),
])
def test_one_size_changes_one_line(first_cut, tmp_path, name, key, value):
    data = json.loads(first_cut.read_text())
    data["devices"][name][key] = value
    changed = tmp_path / "changed.json"
    changed.write_text(json.dumps(data))

    before = netlist_lines(first_cut, tmp_path / "before.spice")
    after = netlist_lines(changed, tmp_path / "after.spice")

    assert len(before) == len(after)
    differing = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(differing) == 1
    assert differing[0][1].startswith(f"X{name} ")
    device = device_lines(after)[name]
    parsed = {"w_um": float(device["w"]), "l_um": float(device["l"]), "ng": int(device["ng"])}
    assert parsed[key] == pytest.approx(value, rel=1e-6)
