import json
import re

import pytest

from gemsize.kit import load_kit
from gemsize.netlist import BenchError, bench_mismatch, vga_netlist, write_unit_netlist, write_vga_netlist
from gemsize.sizing_file import UNIT_DEVICES, SizesError, read_sizes, read_sizing
from gemsize.spice import run_deck
from gemsize.table_files import read_traces

UNIT_PORTS = ["OUTP", "OUTN", "INP", "INN", "B", "BN", "VBN", "VSS"]
VGA_PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "IREF", "B0", "B1", "B2", "B3", "B4"]
KIT_DEVICES = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3}
SOURCE = "tests/cases/sizing/first_cut.json"

DEVICE_LINE = re.compile(
    r"^X(?P<name>\S+) (?P<d>\S+) (?P<g>\S+) (?P<s>\S+) (?P<b>\S+) (?P<model>\S+) "
    r"w=(?P<w>[0-9.eE+-]+)u l=(?P<l>[0-9.eE+-]+)u ng=(?P<ng>\d+)$")


@pytest.fixture(scope="module")
def design(first_cut):
    return read_sizing(first_cut)


@pytest.fixture(scope="module")
def vga_text(design):
    return vga_netlist(design, SOURCE)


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


def parse_subckts(text):
    """Return {subckt: (ports, [(instance, nets, reference, parameters)])}, failing on any other line."""
    subckts, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt":
            assert current is None, f"nested subckt: {line}"
            current = words[1]
            subckts[current] = (words[2:], [])
        elif words[0] == ".ends":
            assert current is not None and words[1:] == [current], f"unmatched: {line}"
            current = None
        else:
            assert current is not None and words[0][0] in "xX", f"unparsed line: {line}"
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            positional = [word for word in words[1:] if "=" not in word]
            subckts[current][1].append((words[0], positional[:-1], positional[-1], parameters))
    assert current is None, "unterminated subckt"
    return subckts


def flatten(subckts, cell, nets=None, path=""):
    """Return every kit device under cell as (path, reference, nets, parameters), nets named at the top."""
    ports, instances = subckts[cell]
    nets = nets or {port: port for port in ports}
    devices = []
    for name, pins, reference, parameters in instances:
        mapped = [nets.get(pin, f"{path}{pin}") for pin in pins]
        if reference in subckts:
            assert len(pins) == len(subckts[reference][0]), name
            devices += flatten(subckts, reference, dict(zip(subckts[reference][0], mapped)), f"{path}{name}.")
        else:
            assert reference in KIT_DEVICES, f"{name} is {reference}, which is no kit device"
            assert len(pins) == KIT_DEVICES[reference], name
            devices.append((f"{path}{name}", reference, mapped, parameters))
    return devices


def unit_device(devices, name):
    return [device for device in devices if device[0].lower().endswith(f".x{name.lower()}")]


# UNIT SUBCIRCUIT

def test_subckt_line(first_cut, tmp_path):
    lines = netlist_lines(first_cut, tmp_path / "vga_unit.spice")
    assert lines[0] == ".subckt vga_unit " + " ".join(UNIT_PORTS)
    assert lines[-1] == ".ends vga_unit"


def test_exactly_the_seven_devices(first_cut, tmp_path):
    lines = netlist_lines(first_cut, tmp_path / "vga_unit.spice")
    names = [line.split()[0] for line in lines if line.startswith("X")]
    assert sorted(names) == sorted(f"X{name}" for name in UNIT_DEVICES)


def test_devices_on_schematic_nets(first_cut, tmp_path):
    devices = device_lines(netlist_lines(first_cut, tmp_path / "vga_unit.spice"))
    for name, nets in UNIT_DEVICES.items():
        assert (devices[name]["d"], devices[name]["g"], devices[name]["s"], devices[name]["b"]) == nets, name


def test_sizes_match_sizes_file(first_cut, tmp_path):
    devices = device_lines(netlist_lines(first_cut, tmp_path / "vga_unit.spice"))
    entries = json.loads(first_cut.read_text())["unit"]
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
    data["unit"][name][key] = value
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


# BLOCK NETLIST

def test_first_line_names_the_source(vga_text):
    assert vga_text.splitlines()[0] == f"* vga: written by gemsize from {SOURCE}"


def test_rebuild_is_byte_identical(first_cut, tmp_path):
    write_vga_netlist(read_sizing(first_cut), tmp_path / "one" / "vga.spice", SOURCE)
    write_vga_netlist(read_sizing(first_cut), tmp_path / "two" / "vga.spice", SOURCE)
    assert (tmp_path / "one" / "vga.spice").read_bytes() == (tmp_path / "two" / "vga.spice").read_bytes()


def test_port_order_of_both_subckts(vga_text):
    subckts = parse_subckts(vga_text)
    assert list(subckts) == ["vga_slice", "vga"]
    assert subckts["vga_slice"][0] == UNIT_PORTS + ["T"]
    assert subckts["vga"][0] == VGA_PORTS


def test_slice_is_the_unit_with_its_tail_as_a_port(vga_text, design, tmp_path):
    unit_text = write_unit_netlist(design.unit, tmp_path / "vga_unit.spice")
    unit_lines = [line for line in unit_text.splitlines() if not line.startswith("*")]
    lines = vga_text.splitlines()
    start = lines.index(".subckt vga_slice " + " ".join(UNIT_PORTS) + " T")
    assert lines[start + 1:start + len(unit_lines) - 1] == unit_lines[1:-1]
    assert lines[start + len(unit_lines) - 1] == ".ends vga_slice"
    assert "vga_unit" not in vga_text


def test_device_count_by_lines_and_by_flattening(vga_text):
    subckts = parse_subckts(vga_text)
    slice_devices = len(subckts["vga_slice"][1])
    top = subckts["vga"][1]
    slices = sum(reference == "vga_slice" for _, _, reference, _ in top)
    others = sum(reference != "vga_slice" for _, _, reference, _ in top)
    expected = 31 * 7 + 1 + 5 * 2 + 2
    assert (slice_devices, slices, others) == (7, 31, 13)
    assert slices * slice_devices + others == expected
    assert len(flatten(subckts, "vga")) == expected


def test_block_joins_the_tails_of_each_bit(vga_text):
    top = parse_subckts(vga_text)["vga"][1]
    tails = {}
    for _, pins, reference, _ in top:
        if reference == "vga_slice":
            tails.setdefault(pins[4], []).append(pins[-1])
    assert tails == {f"B{bit}": [f"T{bit}"] * 2 ** bit for bit in range(5)}

    drains = [device[2][0] for device in unit_device(flatten(parse_subckts(vga_text), "vga"), "MT")]
    assert {net: drains.count(net) for net in set(drains)} == {f"T{bit}": 2 ** bit for bit in range(5)}


def test_switch_sources_stay_inside_each_slice(vga_text):
    devices = flatten(parse_subckts(vga_text), "vga")
    for name in ("MSA", "MSB"):
        nodes = [device[2][0] for device in unit_device(devices, name)]
        assert len(set(nodes)) == 31, name
        assert all(re.fullmatch(r"xc\d_u\d+\.S[AB]", net) for net in nodes), name


def test_every_device_is_a_kit_subckt_instance(vga_text):
    for line in vga_text.splitlines():
        if line and not line.startswith(("*", ".subckt", ".ends")):
            assert line[0] in "xX", f"not a subckt instance: {line}"
    models = {reference for _, reference, _, _ in flatten(parse_subckts(vga_text), "vga")}
    assert models == set(KIT_DEVICES)


@pytest.mark.parametrize("bit", range(5))
def test_every_bit_drives_its_weight_of_units(vga_text, bit):
    top = parse_subckts(vga_text)["vga"][1]
    units = [pins for _, pins, reference, _ in top if reference == "vga_slice"]
    assert sum(pins[4] == f"B{bit}" for pins in units) == 2 ** bit
    assert sum(pins[5] == f"BN{bit}" for pins in units) == 2 ** bit
    assert all((pins[4] == f"B{bit}") == (pins[5] == f"BN{bit}") for pins in units)


@pytest.mark.parametrize("bit", range(5))
def test_switch_gates_the_right_way_round(vga_text, bit):
    devices = flatten(parse_subckts(vga_text), "vga")
    msa_gates = [device[2][1] for device in unit_device(devices, "MSA")]
    msb_gates = [device[2][1] for device in unit_device(devices, "MSB")]
    assert msa_gates.count(f"B{bit}") == 2 ** bit
    assert msb_gates.count(f"BN{bit}") == 2 ** bit
    assert f"BN{bit}" not in msa_gates and f"B{bit}" not in msb_gates


@pytest.mark.parametrize("bit", range(5))
def test_one_inverter_per_bit(vga_text, bit):
    devices = flatten(parse_subckts(vga_text), "vga")
    drivers = [device for device in devices if device[2][0] == f"BN{bit}"]
    assert sorted((reference, tuple(nets)) for _, reference, nets, _ in drivers) == [
        ("sg13_lv_nmos", (f"BN{bit}", f"B{bit}", "VSS", "VSS")),
        ("sg13_lv_pmos", (f"BN{bit}", f"B{bit}", "VDD", "VDD")),
    ]


def test_loads_from_vdd_to_the_outputs(vga_text, design):
    devices = flatten(parse_subckts(vga_text), "vga")
    loads = [(nets, parameters) for _, reference, nets, parameters in devices if reference == "rppd"]
    assert sorted(tuple(nets) for nets, _ in loads) == [("VDD", "OUTN", "VSS"), ("VDD", "OUTP", "VSS")]
    for _, parameters in loads:
        assert parameters == {"w": "2u", "l": "2.3u", "b": "0"}


def test_reference_mirror_on_the_iref_port(vga_text):
    devices = flatten(parse_subckts(vga_text), "vga")
    mref = [device for device in devices if device[0] == "xmref"]
    assert [(reference, nets, parameters) for _, reference, nets, parameters in mref] == [
        ("sg13_lv_nmos", ["IREF", "IREF", "VSS", "VSS"], {"w": "8u", "l": "0.5u", "ng": "4"})]
    tail_gates = {device[2][1] for device in unit_device(devices, "MT")}
    assert tail_gates == {"IREF"}
    assert len(unit_device(devices, "MT")) == 31


def test_multiplier_written_when_not_one(first_cut, tmp_path):
    data = json.loads(first_cut.read_text())
    data["bias"]["MREF"]["m"] = 2
    changed = tmp_path / "m2.json"
    changed.write_text(json.dumps(data))
    lines = vga_netlist(read_sizing(changed), SOURCE).splitlines()
    assert "xmref IREF IREF VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4 m=2" in lines


def test_missing_sizing_refused(tmp_path):
    with pytest.raises(SizesError, match=r"sizing file .*absent\.json not found"):
        read_sizing(tmp_path / "absent.json")


def test_garbled_sizing_refused(first_cut, tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(first_cut.read_text()[:400])
    with pytest.raises(SizesError, match=r"is not valid JSON"):
        read_sizing(garbled)


# OPERATING POINT IN NGSPICE

def test_operating_point_of_the_block(design, tmp_path):
    """One .op at tt with ideal sources around the block, code 21 so both inverter states are seen."""
    kit = load_kit()
    netlist = tmp_path / "vga.spice"
    write_vga_netlist(design, netlist, SOURCE)
    code = 0b10101
    bits = [(code >> bit) & 1 for bit in range(5)]
    lines = [
        "vga operating point at tt",
        ".lib cornerMOSlv.lib mos_tt",
        ".lib cornerRES.lib res_typ",
        ".temp 27",
        f".include {netlist.resolve()}",
        "Vdd vdd 0 1.2",
        f"Iref 0 iref {design.iref_a:g}",
        f"Vinp inp 0 {design.vincm_v:g}",
        f"Vinn inn 0 {design.vincm_v:g}",
    ]
    lines += [f"Vb{bit} b{bit} 0 {1.2 * value:g}" for bit, value in enumerate(bits)]
    lines += [
        "xdut vdd 0 inp inn outp outn iref b0 b1 b2 b3 b4 vga",
        ".save i(vdd) v(outp) v(outn) " + " ".join(f"v(xdut.bn{bit}) v(xdut.t{bit})" for bit in range(5)),
        ".op",
        ".end",
    ]
    traces = read_traces(run_deck(kit, "\n".join(lines) + "\n", tmp_path / "run", "op"))

    for bit, value in enumerate(bits):
        assert traces[f"v(xdut.bn{bit})"][0] == pytest.approx(1.2 * (1 - value), abs=0.01), f"BN{bit}"
    assert traces["v(outp)"][0] == pytest.approx(traces["v(outn)"][0], abs=1e-3)
    tails = [traces[f"v(xdut.t{bit})"][0] for bit in range(5)]
    assert max(tails) - min(tails) < 1e-3, tails

    # Each tail sits at about 0.3 V of VDS against the 0.44 V of the diode-connected MREF, so
    # at L 0.5 um it carries less than the width ratio gives. ngspice puts the first sizing at
    # 0.93 of 31 x IREF x W(MT)/W(MREF) (3.75 mA of 4.03 mA), so the band is 0.90 to 0.97.
    ideal_a = 31 * design.iref_a * design.unit["MT"].w_um / design.mref.w_um
    supply_a = -traces["i(vdd)"][0]
    assert 0.90 * ideal_a < supply_a < 0.97 * ideal_a, f"{supply_a * 1e3:.3f} mA against {ideal_a * 1e3:.3f} mA"


# UNIT BENCH AGAINST THE SIZING

FIRST_CUT_BENCH = {"mt_w": "16u", "mt_l": "0.5u", "mt_ng": "8", "iunit": "122u", "vincm": "0.9"}


@pytest.fixture(scope="module")
def unit_bench(repo, tmp_path_factory):
    """Return a copy of the unit bench with its parameters set to the first cut's MT, current and VINCM."""
    lines = []
    for line in (repo / "benches" / "unit.sp").read_text().splitlines():
        name = line[len(".param "):].split("=")[0].strip() if line.startswith(".param ") else None
        lines.append(f".param {name}={FIRST_CUT_BENCH[name]}" if name in FIRST_CUT_BENCH else line)
    path = tmp_path_factory.mktemp("bench") / "unit.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_committed_unit_bench_follows_the_sizing(repo):
    sizing = repo / "build" / "vga" / "sizing.json"
    assert sizing.is_file(), f"{sizing} is missing: run make vga first"
    assert bench_mismatch(repo / "benches" / "unit.sp", sizing) == []


def changed_sizing(first_cut, tmp_path, change):
    data = json.loads(first_cut.read_text())
    change(data)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return path


def changed_bench(unit_bench, tmp_path, old, new):
    text = unit_bench.read_text()
    assert old in text
    path = tmp_path / "unit.sp"
    path.write_text(text.replace(old, new))
    return path


def test_unit_bench_copies_mt_of_the_first_cut(unit_bench, first_cut):
    assert bench_mismatch(unit_bench, first_cut) == []


@pytest.mark.parametrize("parameter, change", [
    ("mt_w", lambda data: data["unit"]["MT"].update(w_um=19.5)),
    ("mt_l", lambda data: data["unit"]["MT"].update(l_um=2.5)),
    ("mt_ng", lambda data: data["unit"]["MT"].update(ng=16)),
    ("iunit", lambda data: data["corners"]["tt"].update(unit_current_a=1.22e-4 * 1.0002)),
])
def test_unit_bench_mismatch_named(unit_bench, first_cut, tmp_path, parameter, change):
    misses = bench_mismatch(unit_bench, changed_sizing(first_cut, tmp_path, change))
    assert len(misses) == 1
    assert f".param {parameter} is" in misses[0]


def test_unit_bench_current_within_tolerance(unit_bench, first_cut, tmp_path):
    sizing = changed_sizing(first_cut, tmp_path, lambda data: data["corners"]["tt"].update(unit_current_a=1.22e-4 * 1.00005))
    assert bench_mismatch(unit_bench, sizing) == []


def test_unit_bench_with_fixed_mref_caught(unit_bench, first_cut, tmp_path):
    bench = changed_bench(unit_bench, tmp_path, "w={mt_w} l={mt_l} ng={mt_ng}", "w=16u l=0.5u ng=8")
    misses = bench_mismatch(bench, first_cut)
    assert len(misses) == 1 and "XMREF" in misses[0]


def test_unit_bench_without_unit_current_source_caught(unit_bench, first_cut, tmp_path):
    bench = changed_bench(unit_bench, tmp_path, "Iref vdd vbn {iunit}", "Iref vdd vbn 122u")
    misses = bench_mismatch(bench, first_cut)
    assert len(misses) == 1 and "{iunit}" in misses[0]


@pytest.mark.parametrize("old, new, message", [
    (".param iunit=122u\n", "", r"has no \.param iunit$"),
    (".param mt_l=0.5u", ".param mt_l={2*0.25u}", r"\.param mt_l = \{2\*0\.25u\} is no plain number"),
    (".param mt_ng=8", ".param mt_ng=8\n.param mt_ng=8", r"sets \.param mt_ng twice"),
])
def test_unit_bench_unreadable(unit_bench, first_cut, tmp_path, old, new, message):
    with pytest.raises(BenchError, match=message):
        bench_mismatch(changed_bench(unit_bench, tmp_path, old, new), first_cut)


def test_unit_bench_missing(first_cut, tmp_path):
    with pytest.raises(BenchError, match=r"bench .*absent\.sp not found"):
        bench_mismatch(tmp_path / "absent.sp", first_cut)


def test_unit_bench_against_missing_or_garbled_sizing(unit_bench, first_cut, tmp_path):
    with pytest.raises(SizesError, match=r"not found"):
        bench_mismatch(unit_bench, tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{")
    with pytest.raises(SizesError, match=r"is not valid JSON"):
        bench_mismatch(unit_bench, garbled)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("corners"), r"gives no corners\.tt\.unit_current_a"),
    (lambda data: data["corners"]["tt"].pop("unit_current_a"), r"gives no corners\.tt\.unit_current_a"),
    (lambda data: data["corners"]["tt"].update(unit_current_a="122u"), r"unit_current_a '122u' must be a positive number"),
    (lambda data: data["corners"]["tt"].update(unit_current_a=0), r"unit_current_a 0 must be a positive number"),
])
def test_unit_bench_sizing_without_unit_current(unit_bench, first_cut, tmp_path, change, message):
    with pytest.raises(SizesError, match=message):
        bench_mismatch(unit_bench, changed_sizing(first_cut, tmp_path, change))


@pytest.mark.parametrize("bench", ["op", "rails", "ac", "codes", "noise"])
def test_block_bench_follows_the_sizing(repo, bench):
    sizing = repo / "build" / "vga" / "sizing.json"
    assert sizing.is_file(), f"{sizing} is missing: run make vga first"
    data = json.loads(sizing.read_text())
    values = {}
    for line in (repo / "benches" / f"{bench}.sp").read_text().splitlines():
        if line.startswith(".param "):
            name, _, text = line[len(".param "):].partition("=")
            values[name.strip()] = text.strip()
    assert float(values["vincm"]) == pytest.approx(data["vincm_v"], rel=1e-6)
    assert float(values["iref"].removesuffix("u")) * 1e-6 == pytest.approx(data["iref_a"], rel=1e-6)
