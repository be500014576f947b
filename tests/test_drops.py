import re
from pathlib import Path

import numpy as np
import pytest

from gemsize.cli import main
from gemsize.drops import (DropsError, effective_resistance, measure, net_of, read_network, read_operating_point,
                           source_leads)
from gemsize.table_files import read_traces

CASES = Path(__file__).parent / "cases" / "drops"
BLOCK = CASES / "block.spice"
# the budget the cases are written against, apart from the block's own in specs/vga.toml
SPEC = CASES / "spec.toml"
IREF_A = 65e-6  # run_standin's IREF

# The stand-in's ladders, ohm
VDD_OHM = 10     # VDD to both loads
VSS_OHM = 20     # VSS to the bulks' node xt0
BRANCH_OHM = 15  # xt0 to the t0 tail (xt1), MREF (xt2) and the other tails (xt3)

# Node voltages of a written operating point, every pass figure well inside its budget
NET_V = {"vdd": 1.2, "vss": 0.001, "inp": 0.85, "inn": 0.85, "iref": 0.45, "outp": 0.6, "outn": 0.6,
         "xc0_u0_sa": 0.3, "xc0_u0_sb": 0.3, "t0": 0.25, "t1": 0.25, "t2": 0.25, "t3": 0.25, "t4": 0.25,
         "b0": 1.2, "b1": 1.2, "b2": 1.2, "b3": 1.2, "b4": 1.2}
NODE_V = {
    "vdd__label0xn1": 1.198,                                                     # vdd 2 mV
    "vss__label1xt1": 0.002, "vss__label1xt2": 0.0025, "vss__label1xt3": 0.002,  # vss 2.5 mV, mirror +0.5 mV
    "outp__label4xt1": 0.597, "outp__label4xt2": 0.598,                          # outp 3 mV
    "outn__label5xt1": 0.598, "outn__label5xt2": 0.596,                          # outn 4 mV
    "t0__a_5_5t1": 0.251, "t0__a_5_5t2": 0.249,                                  # t0 spread 2 mV
}


# HELPERS

@pytest.fixture(scope="module")
def network(kit):
    return read_network(BLOCK, kit)


def write_raw(path, values, plot="Operating Point"):
    """Write an ngspice binary raw file of one real point, {vector name: value}."""
    names = list(values)
    header = ["Title: drops test", "Date: Thu Jan  1 00:00:00  1970", "Command: ngspice-45", f"Plotname: {plot}",
              "Flags: real", f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.array([values[name] for name in names], dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\n").encode() + data)
    return path


def node_voltages(network, changes=None):
    voltages = {node: NET_V[net_of(node)] for node in network.nodes if node not in ("vss", "0")}
    return voltages | NODE_V | (changes or {})


def raw_vectors(voltages):
    """Return the vectors that rails.sp writes for these node voltages, the ports at the top, the rest in xdut."""
    ports = {"vdd", "inp", "inn", "outp", "outn", "iref", "b0", "b1", "b2", "b3", "b4"}
    return {f"v({node})" if node in ports else f"v(xdut.{node})": value for node, value in voltages.items()}


def operating_point(tmp_path, network, changes=None, name="rails.raw"):
    return write_raw(tmp_path / name, raw_vectors(node_voltages(network, changes)))


def figures_of(tmp_path, network, changes=None):
    return measure(network, read_operating_point(operating_point(tmp_path, network, changes), network))


def changed_netlist(tmp_path, *edits):
    """Return a copy of the stand-in with each (old, new) text replaced once."""
    text = BLOCK.read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "vga_rc.spice"
    path.write_text(text)
    return path


def without_lines(tmp_path, pattern):
    text = "\n".join(line for line in BLOCK.read_text().splitlines() if not re.match(pattern, line))
    path = tmp_path / "vga_rc.spice"
    path.write_text(text + "\n")
    return path


def run(capsys, repo, netlist, raw, corner="tt", pending=None, spec=None):
    arguments = ["drops", str(spec or SPEC), "--netlist", str(netlist), "--op", str(raw),
                 "--corner", corner]
    if pending is not None:
        arguments += ["--pending", str(pending)]
    status = main(arguments)
    output = capsys.readouterr()
    return status, output.out, output.err


def row_of(out, item):
    return next(line.split() for line in out.splitlines() if line.split()[:1] == [item])


# NETLIST

@pytest.mark.parametrize("node, net", [
    ("VSS", "vss"), ("VSS__label1xt255", "vss"), ("t3__a_1416_2748t45", "t3"), ("bn2__a_2682_53128t2", "bn2"),
    ("net_59_6_205_66__a_11920_41132t1", "net_59_6_205_66"), ("net_59_6_205_66", "net_59_6_205_66"),
])
def test_net_of_a_node_is_its_name_before_the_first_double_underscore(node, net):
    assert net_of(node) == net


def test_parts_of_the_stand_in_are_found(network):
    # X4, X7, X11 and X16 are written source first, and the 1e15 tie and the dummies are left out.
    assert {side: [finger.name for finger in fingers] for side, fingers in network.pairs.items()} == {
        "inp": ["X3", "X4", "X6"], "inn": ["X5", "X7"]}
    assert (network.pairs["inp"][1].drain, network.pairs["inp"][1].source) == ("outn__label5xt1",
                                                                               "xc0_u0_sa__a_10_20t2")
    assert [(finger.name, finger.source) for finger in network.mirror] == [("X15", "vss__label1xt2"),
                                                                           ("X16", "vss__label1xt2")]
    assert [finger.drain for finger in network.tails] == ["t0__a_5_5t2", "t1__a_5_6t0", "t2__a_5_7t0",
                                                          "t3__a_5_8t0", "t4__a_5_9t0"]
    assert network.loads == {"outp": ("outp__label4xt0",), "outn": ("outn__label5xt0",)}
    assert len(network.resistors) == 22


# SOURCE LEADS

def test_source_lead_of_the_hand_network(network):
    # On xc0_u0_sa the two INP sources join through 4 ohm each at n1, and 1 ohm leads on to the INN
    # source, so 4 || 4 + 1 = 3 ohm lies between the sides. One INP source alone would give 5 ohm. On
    # xc0_u0_sb one 2 ohm resistor joins them.
    assert source_leads(network) == {"xc0_u0_sa": pytest.approx(1.5, rel=1e-9),
                                     "xc0_u0_sb": pytest.approx(1.0, rel=1e-9)}


def test_effective_resistance_of_an_unbalanced_bridge():
    # P-A 10, P-B 20 and the bridge A-B 4 form a delta, whose star is 200/34 at P, 40/34 at A and 80/34 at
    # B. Then R = 200/34 + (40/34 + 20) || (80/34 + 10) = 13.6842 ohm.
    resistors = [("p", "a", 10), ("p", "b", 20), ("a", "b", 4), ("a", "n", 20), ("b", "n", 10)]
    star_a, star_b = 40 / 34 + 20, 80 / 34 + 10
    hand = 200 / 34 + star_a * star_b / (star_a + star_b)

    assert hand == pytest.approx(13.6842, abs=1e-4)
    assert effective_resistance(resistors, {"p"}, {"n"}, "bridge") == pytest.approx(hand, rel=1e-9)
    assert effective_resistance(resistors, {"n"}, {"p"}, "bridge") == pytest.approx(hand, rel=1e-9)


def test_sets_that_share_a_node_have_no_resistance_and_unjoined_sets_fail():
    resistors = [("p", "a", 10), ("n", "b", 10)]

    assert effective_resistance(resistors, {"p", "a"}, {"a", "n"}, "shared") == 0.0
    with pytest.raises(DropsError, match=r"^split: the INP and INN sources are not joined through resistors$"):
        effective_resistance(resistors, {"p"}, {"n"}, "split")


@pytest.mark.parametrize("sb_ohm, net, half_ohm", [("3.2", "xc0_u0_sb", 1.6), ("2.8", "xc0_u0_sa", 1.5)])
def test_largest_source_lead_is_reported(kit, tmp_path, sb_ohm, net, half_ohm):
    netlist = changed_netlist(tmp_path, ("xc0_u0_sb__a_10_30t1 2\n", f"xc0_u0_sb__a_10_30t1 {sb_ohm}\n"))
    network = read_network(netlist, kit)

    figure = figures_of(tmp_path, network)["source_lead"]

    assert (figure.where, figure.value) == (net, pytest.approx(half_ohm, rel=1e-9))


# LADDER IN NGSPICE

def test_ladder_drops_of_an_ngspice_run_follow_the_supply_current(run_standin, network, tmp_path, capsys, repo):
    folder = run_standin("rails", BLOCK, tmp_path / "rails", ["rails.raw"])
    raw = folder / "rails.raw"
    supply_a = -read_traces(raw)["i(vdd)"][0]

    # Every current returns through VSS to xt0. MREF's sources on xt2 carry IREF, the t0 tail's on xt1 the
    # rest, and the other tails none, so xt3 stays at xt0. The loads carry all but IREF from VDD.
    xt0 = VSS_OHM * supply_a
    xt1 = xt0 + BRANCH_OHM * (supply_a - IREF_A)
    xt2 = xt0 + BRANCH_OHM * IREF_A
    mirror = xt2 - (xt1 + 4 * xt0) / 5
    figures = measure(network, read_operating_point(raw, network))

    # The t0 tail, one finger against MREF's two, carries about half of IREF. Gate and junction leakage
    # stay under 1e-5 of the supply current, which 1e-4 holds.
    assert supply_a - IREF_A > 10e-6
    assert figures["vss"].value == pytest.approx(max(xt1, xt2), rel=1e-4)
    assert figures["vdd"].value == pytest.approx(VDD_OHM * (supply_a - IREF_A), rel=1e-4)
    assert figures["mirror"].value == pytest.approx(mirror, rel=1e-4)
    assert figures["mirror"].value > 0
    assert "idd_ma = " in (folder / "run.log").read_text()

    status, out, err = run(capsys, repo, BLOCK, raw)
    assert (status, err) == (0, "")
    assert float(row_of(out, "vss")[1]) == pytest.approx(1e3 * max(xt1, xt2), abs=1e-3)
    assert out.splitlines()[-1] == "drops: pass"


# WORST OF EACH ITEM

@pytest.mark.parametrize("item, changes, where, value", [
    ("vss", {"vss__label1xt1": 0.004, "vss__label1xt3": 0.0035}, "vss__label1xt1", 0.004),
    ("vss", {"vss__label1xt1": 0.0035, "vss__label1xt3": 0.004}, "vss__label1xt3", 0.004),
    ("vdd", {"vdd__label0xn1": 1.197}, "vdd__label0xn1", 0.003),
    ("outp", {"outp__label4xt1": 0.594, "outp__label4xt2": 0.595}, "outp__label4xt0 to outp__label4xt1", 0.006),
    ("outp", {"outp__label4xt1": 0.595, "outp__label4xt2": 0.594}, "outp__label4xt0 to outp__label4xt2", 0.006),
    ("tail", {"t3__a_5_8n1": 0.253, "t4__a_5_9n1": 0.254}, "t4", 0.004),
    ("tail", {"t3__a_5_8n1": 0.254, "t4__a_5_9n1": 0.253}, "t3", 0.004),
])
def test_worst_node_or_net_is_reported_in_either_order(tmp_path, network, item, changes, where, value):
    figure = figures_of(tmp_path, network, changes)[item]

    assert (figure.where, figure.value) == (where, pytest.approx(value, rel=1e-9))


@pytest.mark.parametrize("outp_v, outn_v", [(0.595, 0.596), (0.596, 0.595)])
def test_each_output_takes_its_own_drains(tmp_path, network, outp_v, outn_v):
    figures = figures_of(tmp_path, network, {"outp__label4xt1": outp_v, "outn__label5xt2": outn_v})

    assert figures["outp"].value == pytest.approx(0.6 - outp_v, rel=1e-9)
    assert figures["outn"].value == pytest.approx(0.6 - outn_v, rel=1e-9)


@pytest.mark.parametrize("mref_v, sign", [(0.0029, +1), (0.0011, -1)])
def test_mirror_is_signed_mref_minus_tails(tmp_path, network, mref_v, sign, capsys, repo):
    # Each finger counts once: the t0 tail's source on xt1 and the four others on xt3.
    changes = {"vss__label1xt1": 0.0025, "vss__label1xt2": mref_v, "vss__label1xt3": 0.0019}
    hand = mref_v - (0.0025 + 4 * 0.0019) / 5

    figure = figures_of(tmp_path, network, changes)["mirror"]
    status, out, _ = run(capsys, repo, BLOCK, tmp_path / "rails.raw")

    assert figure.value == pytest.approx(hand, rel=1e-9)
    assert np.sign(figure.value) == sign
    assert row_of(out, "mirror")[1] == f"{1e3 * hand:+.3f}"
    assert status == 0


# BUDGETS

@pytest.mark.parametrize("item, changes, missed", [
    ("vss", {"vss__label1xt0": 0.00499}, False),
    ("vss", {"vss__label1xt0": 0.00501}, True),
    ("vdd", {"vdd__label0xn1": 1.19501}, False),
    ("vdd", {"vdd__label0xn1": 1.19499}, True),
    ("outn", {"outn__label5xt1": 0.59001}, False),
    ("outn", {"outn__label5xt1": 0.58999}, True),
    ("tail", {"t2__a_5_7n1": 0.25499}, False),
    ("tail", {"t2__a_5_7n1": 0.25501}, True),
    ("mirror", {"vss__label1xt2": 0.00299}, False),
    ("mirror", {"vss__label1xt2": 0.00301}, True),
    ("mirror", {"vss__label1xt2": 0.00101}, False),
    ("mirror", {"vss__label1xt2": 0.00099}, True),
])
def test_budget_just_met_passes_and_just_exceeded_misses(tmp_path, network, capsys, repo, item, changes, missed):
    operating_point(tmp_path, network, changes)

    status, out, err = run(capsys, repo, BLOCK, tmp_path / "rails.raw", corner="ss_hot")

    assert row_of(out, item)[4] == ("miss" if missed else "ok")
    assert err == ""
    if missed:
        assert (status, out.splitlines()[-1]) == (1, f"drops: miss {item} ss_hot")
    else:
        assert (status, out.splitlines()[-1]) == (0, "drops: pass")


@pytest.mark.parametrize("sb_ohm, missed", [("4.98", False), ("5.02", True)])
def test_source_lead_just_met_and_just_exceeded(tmp_path, network, capsys, repo, sb_ohm, missed):
    netlist = changed_netlist(tmp_path, ("xc0_u0_sb__a_10_30t1 2\n", f"xc0_u0_sb__a_10_30t1 {sb_ohm}\n"))
    operating_point(tmp_path, network)

    status, out, _ = run(capsys, repo, netlist, tmp_path / "rails.raw")

    assert row_of(out, "source_lead")[1:5] == [f"{float(sb_ohm) / 2:.3f}", "2.500", "ohm", "miss" if missed else "ok"]
    assert status == (1 if missed else 0)


def test_table_holds_every_item_with_its_budget(tmp_path, network, capsys, repo):
    operating_point(tmp_path, network)

    status, out, _ = run(capsys, repo, BLOCK, tmp_path / "rails.raw")

    rows = [line.split()[:5] for line in out.splitlines()[2:9]]
    assert rows == [["vss", "2.500", "5.000", "mV", "ok"], ["vdd", "2.000", "5.000", "mV", "ok"],
                    ["outp", "3.000", "10.000", "mV", "ok"], ["outn", "4.000", "10.000", "mV", "ok"],
                    ["tail", "2.000", "5.000", "mV", "ok"], ["mirror", "+0.500", "1.000", "mV", "ok"],
                    ["source_lead", "1.500", "2.500", "ohm", "ok"]]
    assert status == 0


# PENDING ROWS

def write_pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# RAIL DROPS\n" + "".join(f"{row}   reason\n" for row in rows))
    return path


def test_listed_miss_leaves_the_run_open(tmp_path, network, capsys, repo):
    operating_point(tmp_path, network, {"vss__label1xt0": 0.006})
    pending = write_pending(tmp_path, "gemsize:drops:vss:ss_hot", "gemsize:drops:tail:tt")

    status, out, _ = run(capsys, repo, BLOCK, tmp_path / "rails.raw", corner="ss_hot", pending=pending)

    assert status == 0
    assert out.splitlines()[-2:] == [f"drops: listed vss ss_hot, open in {pending}", "drops: open"]
    assert "drops: miss" not in out


def test_unlisted_miss_fails(tmp_path, network, capsys, repo):
    operating_point(tmp_path, network, {"vss__label1xt0": 0.006})
    pending = write_pending(tmp_path, "gemsize:drops:vss:tt")

    status, out, _ = run(capsys, repo, BLOCK, tmp_path / "rails.raw", corner="ss_hot", pending=pending)

    assert (status, out.splitlines()[-1]) == (1, "drops: miss vss ss_hot")


def test_stale_pending_row_fails(tmp_path, network, capsys, repo):
    operating_point(tmp_path, network)
    pending = write_pending(tmp_path, "gemsize:drops:mirror:ss_hot")

    status, out, _ = run(capsys, repo, BLOCK, tmp_path / "rails.raw", corner="ss_hot", pending=pending)

    assert status == 1
    assert out.splitlines()[-1] == ("drops: stale pending row gemsize:drops:mirror:ss_hot: nothing misses there, "
                                    "remove it")


@pytest.mark.parametrize("row", ["gemsize:drops:vss", "gemsize:drops:gnd:tt", "gemsize:drops:vss:sf_hot"])
def test_pending_row_naming_no_item_and_corner_fails(tmp_path, network, capsys, repo, row):
    operating_point(tmp_path, network)
    pending = write_pending(tmp_path, row)

    status, out, err = run(capsys, repo, BLOCK, tmp_path / "rails.raw", pending=pending)

    assert (status, out) == (2, "")
    assert re.match(rf"drops: error: .*pending line 2: row {row} names no ITEM:CORNER", err)


def test_missing_pending_file_fails(tmp_path, network, capsys, repo):
    operating_point(tmp_path, network)

    status, _, err = run(capsys, repo, BLOCK, tmp_path / "rails.raw", pending=tmp_path / "absent")

    assert status == 2
    assert re.match(r"drops: error: pending file .*absent not found", err)


# NETLISTS THAT CANNOT BE MEASURED

@pytest.mark.parametrize("pattern, nets", [
    (r"Rw(18|19|20|21) ", "vss"),
    (r"R", "vss, vdd, outp, outn, t0, t1, t2, t3, t4, xc0_u0_sa, xc0_u0_sb"),
    (r"Rw0 ", "vdd"),
    (r"Rw(4|5|6) ", "outn"),
    (r"Rw15 ", "t3"),
    (r"Rw10 ", "xc0_u0_sb"),
])
def test_netlist_without_resistors_on_a_read_net_fails(tmp_path, network, capsys, repo, pattern, nets):
    # A capacitance-only netlist reads no drop, and must never pass.
    netlist = without_lines(tmp_path, pattern)
    operating_point(tmp_path, network)

    status, out, err = run(capsys, repo, netlist, tmp_path / "rails.raw")

    assert (status, out) == (2, "")
    assert err == (f"drops: error: extracted netlist {netlist} has no resistor under 1e12 ohm on net(s) {nets}, "
                   "so it is no resistive extraction of them\n")


def test_resistors_from_the_tie_value_up_are_left_out(tmp_path, kit):
    netlist = changed_netlist(tmp_path, ("Rw0 VDD VDD__label0xn1 10", "Rw0 VDD VDD__label0xn1 1e12"))

    with pytest.raises(DropsError, match=r"on net\(s\) vdd,"):
        read_network(netlist, kit)
    assert len(read_network(changed_netlist(tmp_path, ("Rfloat0 t4__a_5_9n1 0 1e15",
                                                       "Rfloat0 t4__a_5_9n1 t4 0.99e12")), kit).resistors) == 23


@pytest.mark.parametrize("edits, message", [
    ((("X15 IREF IREF VSS__label1xt2", "X15 t1__a_5_6n1 IREF VSS__label1xt2"),
      ("X16 VSS__label1xt2 IREF IREF__label6xt0", "X16 VSS__label1xt2 IREF t1__a_5_6n1")),
     r"has no MREF finger \(gate and drain on IREF\)$"),
    ((("X12 t2__a_5_7t0 IREF", "X12 t1__a_5_6t0 IREF"),), r"has no tail finger on t2$"),
    ((("X3 OUTN__label5xt1 INP", "X3 xc0_u0_sa__a_10_20n1 INP"),),
     r"line 16: X3, gated by INP, has 0 terminals on OUTP or OUTN, where it must have one$"),
    ((("X7 xc0_u0_sb__a_10_30t1 INN", "X7 xc0_u0_sa__a_10_20t1 INN"),),
     r"pair source net xc0_u0_sb holds only devices gated by INP \(X6\), and a common source joins both$"),
    ((("X11 VSS__label1xt3 IREF", "X11 xc0_u0_sb__a_10_30t0 IREF"),),
     r"line 32: X11, gated by IREF, has its source on net xc0_u0_sb, where MREF and the tails have theirs on VSS$"),
    ((("X15 IREF IREF VSS__label1xt2", "X15 IREF IREF IREF__label6xt0"),),
     r"line 41: X15, gated by IREF, has 2 terminals on IREF, where it must have one$"),
    ((("Rw9 xc0_u0_sa__a_10_20n1", "Rw9 xc0_u0_sa__a_10_20n2"),),
     r"common source xc0_u0_sa: the INP and INN sources are not joined through resistors$"),
    ((("Rw17 IREF IREF__label6xt0 3", "Rw17 IREF VSS__label1xt0 3"),),
     r"line 43: resistor Rw17 of 3 ohm joins nets iref and vss$"),
    ((("X0 OUTP__label4xt0 VDD__label0xn1", "X0 OUTP__label4xt0 OUTN__label5xt0"),),
     r"line 5: X0 has both ends on the outputs$"),
    ((("VDD VSS INP INN OUTP OUTN", "VSS VDD INP INN OUTP OUTN"),),
     r"has ports VSS VDD INP INN OUTP OUTN IREF B0 B1 B2 B3 B4, and benches/rails\.sp connects VDD VSS INP"),
    ((("Cw0 OUTP__label4xt0 VSS 1.5e-15", "M0 OUTP__label4xt0 VSS 1.5e-15"),),
     r"line 52: unreadable line in \.subckt vga: M0 "),
    ((("Rw1 OUTP OUTP__label4xt0 1", "Rw1 OUTP OUTP__label4xt0 one"),), r"line 9: value 'one' is not a SPICE"),
    ((("X17 VSS__label1xt0", "X17 VSS__label1xt0 VSS__label1xt0"),), r"line 50: X17 has 5 nodes"),
])
def test_garbled_netlist_fails(tmp_path, kit, edits, message):
    with pytest.raises(DropsError, match=message):
        source_leads(read_network(changed_netlist(tmp_path, *edits), kit))


@pytest.mark.parametrize("write, message", [
    (None, r"extracted netlist .*absent\.spice not found"),
    (lambda path: path.write_bytes(b"\xff\xfe\x00garbage"), r"is not text"),
    (lambda path: path.write_text(BLOCK.read_text().replace(".ends vga\n", "")), r"\.subckt vga has no \.ends"),
])
def test_missing_or_garbled_netlist_file_fails(tmp_path, network, capsys, repo, write, message):
    netlist = tmp_path / "absent.spice"
    if write is not None:
        write(netlist)
    operating_point(tmp_path, network)

    status, out, err = run(capsys, repo, netlist, tmp_path / "rails.raw")

    assert (status, out) == (2, "")
    assert re.match(rf"drops: error: .*{message}", err)


# OPERATING POINTS THAT CANNOT BE READ

def test_missing_raw_file_fails(tmp_path, capsys, repo):
    status, out, err = run(capsys, repo, BLOCK, tmp_path / "rails.raw")

    assert (status, out) == (2, "")
    assert re.match(r"drops: error: operating point .*rails\.raw not found \(benches/rails\.sp writes rails\.raw\)",
                    err)


@pytest.mark.parametrize("damage, message", [
    (lambda data: b"garbage\x00" + data[200:], r"cannot read raw file"),
    (lambda data: data[:-40], r"cannot read raw file"),
    (lambda data: b"", r"raw file .*rails\.raw holds no vectors$"),
])
def test_garbled_raw_file_fails(tmp_path, network, capsys, repo, damage, message):
    raw = operating_point(tmp_path, network)
    raw.write_bytes(damage(raw.read_bytes()))

    status, out, err = run(capsys, repo, BLOCK, raw)

    assert (status, out) == (2, "")
    assert re.match(rf"drops: error: {message}", err)


@pytest.mark.parametrize("change, message", [
    (lambda vectors: vectors.pop("v(xdut.t3__a_5_8n1)"), r"holds no voltage of 1 node\(s\) of .*, t3__a_5_8n1 first$"),
    (lambda vectors: vectors.update({"v(xdut.t5__a_1_1t0)": 0.2}),
     r"holds v\(xdut\.t5__a_1_1t0\), which is no inner node of"),
    (lambda vectors: vectors.update({"v(xdut.vdd)": 1.2}), r"holds v\(xdut\.vdd\), which is no inner node of"),
    (lambda vectors: vectors.update({"v(vss)": 0.0}), r"holds v\(vss\), and benches/rails\.sp puts VSS on ground 0$"),
    (lambda vectors: vectors.pop("v(outn)"), r"holds no v\(outn\), the block's port OUTN$"),
    (lambda vectors: vectors.update({"v(xdut.x10.dt)": 300.0, "v(n.xdut.x10.nsg13_lv_nmos#gp)": 0.4}), None),
])
def test_raw_file_whose_nodes_do_not_match_the_netlist_fails(tmp_path, network, change, message):
    vectors = raw_vectors(node_voltages(network))
    change(vectors)
    raw = write_raw(tmp_path / "rails.raw", vectors)

    if message is None:
        assert read_operating_point(raw, network)["vdd__label0xn1"] == 1.198
    else:
        with pytest.raises(DropsError, match=message):
            read_operating_point(raw, network)


def test_raw_file_of_another_analysis_fails(tmp_path, network):
    raw = write_raw(tmp_path / "rails.raw", raw_vectors(node_voltages(network)), plot="DC transfer characteristic")

    with pytest.raises(DropsError, match=r"holds a plot 'DC transfer characteristic', and the drops are read from "
                                         r"an operating point$"):
        read_operating_point(raw, network)


# SPEC

def test_spec_without_a_drops_table_fails(tmp_path, network, capsys, repo, spec_cases):
    operating_point(tmp_path, network)

    status, out, err = run(capsys, repo, BLOCK, tmp_path / "rails.raw", corner="nominal",
                           spec=spec_cases / "basic.toml")

    assert (status, out) == (2, "")
    assert re.match(r"drops: error: spec file .*basic\.toml has no \[drops\], so the rail drops have no budget$", err)


def test_corner_the_limits_file_lacks_fails(tmp_path, network, capsys, repo):
    operating_point(tmp_path, network)

    status, _, err = run(capsys, repo, BLOCK, tmp_path / "rails.raw", corner="nokit_hot")

    assert status == 2
    assert "has no corner 'nokit_hot'" in err
