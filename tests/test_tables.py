import itertools
import json
import math
import re
import shutil

import numpy as np
import pytest

from gemsize.cli import main
from gemsize.kit import KitError
from gemsize.spec import Corner
from gemsize.spice import SpiceError, run_deck
from gemsize.table_files import TableError, read_traces
from gemsize.tables import (AXES, GRIDS, OP_VARIABLES, QUANTITIES, Grid, Table, build_tables, node_quantities,
                            op_vector, sweep_arrays, sweep_deck)

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
SMALL_TABLE_COMMAND = ("gemsize tables specs/vga.toml --grid small --corners tt,ss_hot,ff_cold --out tests/cases/tables "
                       "--runs build/runs/small_tables --devices sg13_lv_nmos,sg13_lv_pmos,rppd")

# Axis sizes differ from each other, so that a swapped axis changes the shape.
TINY = Grid("tiny", l_um=(0.13, 0.5), vsb_v=(0.0, 0.4, 0.8), vds_v=(0.0, 0.4, 0.8, 1.2),
            vgs_v=(0.0, 0.3, 0.6, 0.9, 1.2))

SYNTHETIC_AXES = {
    "l_um": np.array([0.13, 0.5, 2.0]),
    "vsb_v": np.array([0.0, 0.4]),
    "vds_v": np.array([0.0, 0.4, 0.8, 1.2]),
    "vgs_v": np.round(np.linspace(0.0, 1.2, 25), 6),
}
SYNTHETIC_WIDTH_UM = 6.5


def synthetic_table(gm_id_curve):
    """Return a table whose ID rises with VGS and VDS and falls with L and VSB, and whose gm is ID times a curve."""
    l_um, vsb_v, vds_v, vgs_v = np.meshgrid(*SYNTHETIC_AXES.values(), indexing="ij")
    current = 1e-6 * SYNTHETIC_WIDTH_UM * np.exp(3 * vgs_v) * (1 + vds_v) * (0.5 / l_um) * (1 - 0.2 * vsb_v)
    data = {name: (index + 1) * current for index, name in enumerate(QUANTITIES)}
    data["id"] = current
    data["gm"] = current * gm_id_curve(vgs_v)
    data["vth"] = 0.3 + 0.1 * vsb_v + 0.02 * l_um - 0.03 * vds_v
    data["vdsat"] = 0.05 + 0.5 * vgs_v + 0.01 * vds_v + 0.02 * l_um + 0.03 * vsb_v
    meta = {"corner": "tt", "device": "sg13_lv_nmos", "width_um": SYNTHETIC_WIDTH_UM}
    return Table(dict(SYNTHETIC_AXES), data, meta)


def one_peak(vgs_v):
    return 10 + 20 * np.exp(-((vgs_v - 0.3) / 0.4) ** 2)


def two_peaks(first, second):
    def curve(vgs_v):
        return (10 + first * np.exp(-((vgs_v - 0.3) / 0.15) ** 2) + second * np.exp(-((vgs_v - 0.8) / 0.15) ** 2)
                - 2 * vgs_v)
    return curve


@pytest.fixture(scope="module")
def synthetic():
    return synthetic_table(one_peak)


def grid_point(table, index):
    return {name: float(table.axes[name][i]) for name, i in zip(AXES, index)}


# FORWARD LOOKUP

@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("index", [(0, 0, 0, 0), (1, 1, 2, 12), (2, 2, 4, 24), (0, 2, 1, 7), (2, 0, 3, 18)])
def test_lookup_on_grid_point_returns_stored_value(table_cases, device, index):
    table = Table.load(table_cases, "tt", device)
    point = grid_point(table, index)

    for quantity, (_, extensive) in QUANTITIES.items():
        stored = table.data[quantity][index]
        expected = stored / 6.5 if extensive else stored
        assert table.lookup(quantity, **point) == expected, quantity


def test_derived_quantities_on_grid_point(table_cases):
    table = Table.load(table_cases, "tt", "sg13_lv_nmos")
    index = (1, 1, 2, 12)
    point = grid_point(table, index)
    gm, current, gds, cgg = (table.data[name][index] for name in ("gm", "id", "gds", "cgg"))

    assert table.lookup("gm_id", **point) == pytest.approx(gm / current, rel=1e-12)
    assert table.lookup("gm_gds", **point) == pytest.approx(gm / gds, rel=1e-12)
    assert table.lookup("ft", **point) == pytest.approx(gm / (2 * math.pi * cgg), rel=1e-12)


@pytest.mark.parametrize("axis", AXES)
@pytest.mark.parametrize("quantity", ["id", "cdd", "vdsat"])
def test_lookup_between_grid_points_lies_between_them(table_cases, synthetic, axis, quantity):
    for table in (synthetic, Table.load(table_cases, "tt", "sg13_lv_nmos")):
        index = [1, 0, 2, 12]
        position = AXES.index(axis)
        low_point = grid_point(table, index)
        index[position] += 1
        high_point = grid_point(table, index)
        middle = dict(low_point, **{axis: 0.6 * low_point[axis] + 0.4 * high_point[axis]})

        low, high = sorted((table.lookup(quantity, **low_point), table.lookup(quantity, **high_point)))
        assert low < high
        assert low < table.lookup(quantity, **middle) < high


def test_lookup_takes_arrays(synthetic):
    vgs_v = np.array([0.2, 0.425, 0.8])

    values = synthetic.lookup("id", l_um=0.5, vgs_v=vgs_v, vds_v=0.4, vsb_v=0.0)

    assert values.shape == (3,)
    assert np.all(np.diff(values) > 0)
    assert values[2] == pytest.approx(1e-6 * math.exp(2.4) * 1.4, rel=1e-12)


@pytest.mark.parametrize("axis", AXES)
@pytest.mark.parametrize("end", ["low", "high"])
def test_lookup_just_past_an_end_fails_naming_the_axis(synthetic, axis, end):
    values = synthetic.axes[axis]
    point = grid_point(synthetic, (1, 1, 1, 12))
    edge = dict(point, **{axis: float(values[0] if end == "low" else values[-1])})
    past = dict(point, **{axis: edge[axis] - 1e-9 if end == "low" else edge[axis] + 1e-9})

    assert math.isfinite(synthetic.lookup("gm", **edge))
    with pytest.raises(TableError, match=rf"^{axis} \[?[-0-9.e]+\]? is outside the table's"):
        synthetic.lookup("gm", **past)


@pytest.mark.parametrize("axis", AXES)
def test_lookup_at_nan_fails(synthetic, axis):
    point = dict(grid_point(synthetic, (1, 1, 1, 12)), **{axis: math.nan})

    with pytest.raises(TableError, match=rf"^{axis} nan is outside"):
        synthetic.lookup("id", **point)


def test_gm_id_without_current_fails(table_cases):
    table = Table.load(table_cases, "tt", "sg13_lv_nmos")

    assert math.isfinite(table.lookup("gm_id", l_um=0.5, vgs_v=0.0, vds_v=0.3))
    with pytest.raises(TableError, match=r"^gm_id is undefined where id is zero \(l_um 0.5, vgs_v 0.6, vds_v 0.0"):
        table.lookup("gm_id", l_um=0.5, vgs_v=0.6, vds_v=0.0)


def test_unknown_quantity_fails(synthetic):
    with pytest.raises(TableError, match=r"no quantity 'cbb'"):
        synthetic.lookup("cbb", l_um=0.5, vgs_v=0.6, vds_v=0.6)


# INVERSE LOOKUP

def test_gm_id_below_the_peak_value_returns_the_upper_vgs(synthetic):
    # 25 /V is reached near 0.09 V and near 0.51 V, either side of the peak at 0.3 V.
    vgs_v = synthetic.vgs_for(l_um=0.5, vds_v=0.8, vsb_v=0.4, gm_id=25.0)

    assert 0.5 < vgs_v < 0.55
    assert synthetic.lookup("gm_id", l_um=0.5, vgs_v=vgs_v, vds_v=0.8, vsb_v=0.4) == pytest.approx(25.0, rel=1e-6)


@pytest.mark.parametrize("l_um, vds_v, vsb_v", [(0.13, 0.4, 0.0), (0.3, 1.0, 0.2), (2.0, 1.2, 0.4)])
def test_gm_id_round_trips_off_grid(synthetic, l_um, vds_v, vsb_v):
    for target in (11.0, 18.5, 29.0):
        vgs_v = synthetic.vgs_for(l_um=l_um, vds_v=vds_v, vsb_v=vsb_v, gm_id=target)

        assert vgs_v > 0.3
        assert synthetic.lookup("gm_id", l_um=l_um, vgs_v=vgs_v, vds_v=vds_v, vsb_v=vsb_v) == pytest.approx(
            target, rel=1e-6)


def test_id_w_round_trips(synthetic):
    target = 1e-6 * math.exp(3 * 0.72) * 1.8 * (0.5 / 2.0) * 0.92

    vgs_v = synthetic.vgs_for(l_um=2.0, vds_v=0.8, vsb_v=0.4, id_w=target)

    assert vgs_v == pytest.approx(0.72, abs=0.01)
    assert synthetic.lookup("id", l_um=2.0, vgs_v=vgs_v, vds_v=0.8, vsb_v=0.4) == pytest.approx(target, rel=1e-6)


def test_gm_id_at_the_peak_returns_the_peak_vgs(synthetic):
    peak = synthetic.lookup("gm_id", l_um=0.5, vgs_v=0.3, vds_v=0.4)

    assert synthetic.vgs_for(l_um=0.5, vds_v=0.4, gm_id=peak) == pytest.approx(0.3, abs=1e-9)


def test_greater_later_peak_is_the_one_taken():
    table = synthetic_table(two_peaks(first=8, second=16))

    vgs_v = table.vgs_for(l_um=0.5, vds_v=0.8, gm_id=15.0)

    assert vgs_v > 0.8
    assert table.lookup("gm_id", l_um=0.5, vgs_v=vgs_v, vds_v=0.8) == pytest.approx(15.0, rel=1e-6)


def test_greater_earlier_peak_with_a_second_rise_fails():
    table = synthetic_table(two_peaks(first=16, second=8))

    with pytest.raises(TableError, match=r"gm_id is not monotonic above the gm/ID peak at l_um 0.5"):
        table.vgs_for(l_um=0.5, vds_v=0.8, gm_id=15.0)


@pytest.mark.parametrize("target, message", [
    (dict(gm_id=30.5), r"^gm_id 30.5 is outside the .* reachable above the gm/ID peak"),
    (dict(gm_id=9.0), r"^gm_id 9 is outside"),
    (dict(id_w=1e-7), r"^id 1e-07 is outside"),
    (dict(id_w=1e-3), r"^id 0.001 is outside"),
    (dict(gm_id=0.0), r"^gm_id target 0.0 is not a positive number"),
    (dict(gm_id=-10.0), r"^gm_id target -10.0 is not a positive number"),
    (dict(gm_id=math.nan), r"^gm_id target nan is not a positive number"),
    (dict(id_w=True), r"^id target True is not a positive number"),
    (dict(gm_id=10.0, id_w=1e-5), r"^vgs_for takes exactly one of gm_id and id_w"),
    (dict(), r"^vgs_for takes exactly one of gm_id and id_w"),
])
def test_unreachable_or_malformed_target_fails(synthetic, target, message):
    with pytest.raises(TableError, match=message):
        synthetic.vgs_for(l_um=0.5, vds_v=0.4, **target)


def test_inverse_lookup_off_the_table_fails(synthetic):
    with pytest.raises(TableError, match=r"^vds_v \[?1.3\]? is outside"):
        synthetic.vgs_for(l_um=0.5, vds_v=1.3, gm_id=20.0)


@pytest.mark.parametrize("device", DEVICES)
def test_committed_table_inverts_above_its_peak(table_cases, device):
    table = Table.load(table_cases, "tt", device)
    bias = dict(l_um=0.13, vds_v=0.6, vsb_v=0.0)
    samples = table.lookup("gm_id", vgs_v=table.axes["vgs_v"], **bias)
    peak = int(np.argmax(samples))
    below = float(samples[peak - 2])
    assert 0 < peak - 2 and below < samples[peak]

    vgs_v = table.vgs_for(gm_id=below, **bias)
    assert vgs_v > table.axes["vgs_v"][peak]
    assert table.lookup("gm_id", vgs_v=vgs_v, **bias) == pytest.approx(below, rel=1e-6)

    target = 10e-6
    vgs_v = table.vgs_for(id_w=target, **bias)
    assert table.lookup("id", vgs_v=vgs_v, **bias) == pytest.approx(target, rel=1e-6)


def test_inverse_lookup_without_current_fails(table_cases):
    table = Table.load(table_cases, "tt", "sg13_lv_nmos")

    with pytest.raises(TableError, match=r"no conducting point at l_um 0.5, vds_v 0.0"):
        table.vgs_for(l_um=0.5, vds_v=0.0, gm_id=10.0)


# TABLE FILES

def copy_table(source, folder, corner="tt", device="sg13_lv_nmos"):
    """Copy the committed tt NMOS table into folder under another corner or device."""
    (folder / corner).mkdir(parents=True, exist_ok=True)
    for suffix in (".npz", ".json"):
        shutil.copyfile(source / "tt" / f"sg13_lv_nmos{suffix}", folder / corner / f"{device}{suffix}")
    return folder / corner / f"{device}.npz", folder / corner / f"{device}.json"


def rewrite_npz(path, change):
    with np.load(path) as archive:
        arrays = {name: np.array(archive[name]) for name in archive.files}
    change(arrays)
    with open(path, "wb") as handle:
        np.savez(handle, **arrays)


def rewrite_json(path, change):
    meta = json.loads(path.read_text())
    change(meta)
    path.write_text(json.dumps(meta))


def swap_vgs_steps(arrays):
    arrays["vgs_v"][[3, 4]] = arrays["vgs_v"][[4, 3]]


def repeat_vds_value(arrays):
    arrays["vds_v"][2] = arrays["vds_v"][1]


def nan_in_cdd(arrays):
    arrays["cdd"][1, 2, 3, 4] = np.nan


def inf_in_id(arrays):
    arrays["id"][0, 0, 4, 24] = np.inf


def nan_in_vsb_axis(arrays):
    arrays["vsb_v"][1] = np.nan


def zero_length(arrays):
    arrays["l_um"][0] = 0.0


def drop_gmb(arrays):
    del arrays["gmb"]


def short_vgs_axis(arrays):
    arrays["vgs_v"] = arrays["vgs_v"][:-1]


def test_committed_table_loads(table_cases):
    for device in DEVICES:
        table = Table.load(table_cases, "tt", device)

        assert table.meta["command"] == SMALL_TABLE_COMMAND
        assert table.meta["width_um"] == 6.5
        assert table.meta["grid"] == "small"
        assert table.meta["library"] == ["cornerMOSlv.lib mos_tt"]
        assert [list(table.axes[name]) for name in AXES] == [
            list(getattr(GRIDS["small"], name)) for name in AXES]
        assert table.data["id"].shape == GRIDS["small"].shape


def test_wrong_corner_fails(table_cases, tmp_path):
    copy_table(table_cases, tmp_path, corner="ss_hot")

    with pytest.raises(TableError, match=r"is for corner tt, not ss_hot$"):
        Table.load(tmp_path, "ss_hot", "sg13_lv_nmos")
    with pytest.raises(TableError, match=r"^table ff_cold/sg13_lv_nmos not found at .* \(run gemsize tables\)$"):
        Table.load(tmp_path, "ff_cold", "sg13_lv_nmos")


def test_wrong_device_fails(table_cases, tmp_path):
    copy_table(table_cases, tmp_path, device="sg13_lv_pmos")

    with pytest.raises(TableError, match=r"is for device sg13_lv_nmos, not sg13_lv_pmos$"):
        Table.load(tmp_path, "tt", "sg13_lv_pmos")


def test_missing_npz_fails(table_cases, tmp_path):
    npz_path, _ = copy_table(table_cases, tmp_path)
    npz_path.unlink()

    with pytest.raises(TableError, match=r"^table tt/sg13_lv_nmos not found at"):
        Table.load(tmp_path, "tt", "sg13_lv_nmos")


def test_missing_json_fails(table_cases, tmp_path):
    _, json_path = copy_table(table_cases, tmp_path)
    json_path.unlink()

    with pytest.raises(TableError, match=r"has no metadata file .*sg13_lv_nmos\.json$"):
        Table.load(tmp_path, "tt", "sg13_lv_nmos")


@pytest.mark.parametrize("text, message", [
    ('{"format": "gemsize-table-1", "corner": ', r"is garbled: "),
    ("\xff\xfe", r"is garbled: "),
    ('{"format": "gemsize-table-0", "corner": "tt", "device": "sg13_lv_nmos"}', r"is not a gemsize-table-1 file$"),
    ("[1, 2]", r"is not a gemsize-table-1 file$"),
])
def test_garbled_json_fails(table_cases, tmp_path, text, message):
    _, json_path = copy_table(table_cases, tmp_path)
    json_path.write_bytes(text.encode("latin-1"))

    with pytest.raises(TableError, match=message):
        Table.load(tmp_path, "tt", "sg13_lv_nmos")


@pytest.mark.parametrize("change, message", [
    (lambda meta: meta.pop("width_um"), r"width_um None is not a positive width$"),
    (lambda meta: meta.update(width_um=0), r"width_um 0 is not a positive width$"),
    (lambda meta: meta.update(width_um="6.5"), r"width_um '6.5' is not a positive width$"),
    (lambda meta: meta.update(shape=[3, 3, 5, 24]), r"axes of shape \(3, 3, 5, 25\) against \[3, 3, 5, 24\]"),
])
def test_metadata_that_disagrees_fails(table_cases, tmp_path, change, message):
    _, json_path = copy_table(table_cases, tmp_path)
    rewrite_json(json_path, change)

    with pytest.raises(TableError, match=message):
        Table.load(tmp_path, "tt", "sg13_lv_nmos")


def test_garbled_npz_fails(table_cases, tmp_path):
    npz_path, _ = copy_table(table_cases, tmp_path)
    npz_path.write_bytes(b"PK\x03\x04 this is no table")

    with pytest.raises(TableError, match=r"is garbled or truncated: "):
        Table.load(tmp_path, "tt", "sg13_lv_nmos")


@pytest.mark.parametrize("fraction", [0.5, 0.99])
def test_truncated_npz_fails(table_cases, tmp_path, fraction):
    npz_path, _ = copy_table(table_cases, tmp_path)
    content = npz_path.read_bytes()
    npz_path.write_bytes(content[:int(len(content) * fraction)])

    with pytest.raises(TableError, match=r"is garbled or truncated: "):
        Table.load(tmp_path, "tt", "sg13_lv_nmos")


@pytest.mark.parametrize("change, message", [
    (swap_vgs_steps, r"axis vgs_v does not strictly increase$"),
    (repeat_vds_value, r"axis vds_v does not strictly increase$"),
    (nan_in_vsb_axis, r"axis vsb_v does not strictly increase$"),
    (zero_length, r"axis l_um starts at 0, and lengths must be positive$"),
    (nan_in_cdd, r": cdd holds non-finite values$"),
    (inf_in_id, r": id holds non-finite values$"),
    (drop_gmb, r"is garbled or truncated: .*gmb"),
    (short_vgs_axis, r"axes of shape \(3, 3, 5, 24\) against \[3, 3, 5, 25\]"),
])
def test_damaged_arrays_fail_with_their_own_message(table_cases, tmp_path, change, message):
    npz_path, _ = copy_table(table_cases, tmp_path)
    rewrite_npz(npz_path, change)

    with pytest.raises(TableError, match=message):
        Table.load(tmp_path, "tt", "sg13_lv_nmos")


def test_array_of_another_shape_fails(table_cases, tmp_path):
    npz_path, _ = copy_table(table_cases, tmp_path)
    rewrite_npz(npz_path, lambda arrays: arrays.update(gds=arrays["gds"][:, :, :, :-1]))

    with pytest.raises(TableError, match=r": gds has shape \(3, 3, 5, 24\), the axes \(3, 3, 5, 25\)$"):
        Table.load(tmp_path, "tt", "sg13_lv_nmos")


# SWEEP DECK

INSTANCE_LINE = re.compile(r"^(x\d+_\d+) d g 0 (b\d+_\d+) (\S+) w=(\S+)u l=(\S+)u ng=(\d+)$")
BULK_LINE = re.compile(r"^vb\d+_\d+ (b\d+_\d+) 0 dc (\S+)$")
DC_LINE = re.compile(r"^\.dc vgs (\S+) (\S+) (\S+) vds (\S+) (\S+) (\S+)$")


def deck_lines(kit, spec, device, corner, grid=GRIDS["small"]):
    return sweep_deck(kit, device, spec.corner(corner), grid, spec.finger_um, spec.table_fingers).splitlines()


def swept_values(start, stop, step):
    start, stop, step = float(start), float(stop), float(step)
    return np.round(start + step * np.arange(int(round((stop - start) / step)) + 1), 6)


@pytest.mark.parametrize("device, sign", [("sg13_lv_nmos", 1), ("sg13_lv_pmos", -1)])
def test_deck_has_one_instance_and_bulk_source_per_length_and_vsb(kit, vga_spec, device, sign):
    lines = deck_lines(kit, vga_spec, device, "tt")
    instances = [INSTANCE_LINE.match(line) for line in lines if line.startswith("x")]
    bulks = [BULK_LINE.match(line) for line in lines if line.startswith("vb")]
    assert all(instances) and all(bulks)

    bulk_volts = {match[1]: float(match[2]) for match in bulks}
    assert len(bulk_volts) == len(bulks) == 9
    assert len({match[1] for match in instances}) == len(instances) == 9
    assert sorted(match[2] for match in instances) == sorted(bulk_volts)
    assert {match[3] for match in instances} == {device}
    assert {(match[4], match[6]) for match in instances} == {("6.5", "2")}

    # Bulk sits below the source for NMOS and above it for PMOS.
    pairs = {(float(match[5]), -sign * bulk_volts[match[2]]) for match in instances}
    assert pairs == set(itertools.product(GRIDS["small"].l_um, GRIDS["small"].vsb_v))


def test_pmos_sources_are_turned_round(kit, vga_spec):
    nmos = deck_lines(kit, vga_spec, "sg13_lv_nmos", "tt")
    pmos = deck_lines(kit, vga_spec, "sg13_lv_pmos", "tt")

    assert "vgs g 0 dc 0" in nmos and "vds d 0 dc 0" in nmos
    assert "vgs 0 g dc 0" in pmos and "vds 0 d dc 0" in pmos
    assert not {"vgs g 0 dc 0", "vds d 0 dc 0"} & set(pmos)


@pytest.mark.parametrize("grid", ["small", "full"])
def test_dc_line_follows_the_grid(kit, vga_spec, grid):
    lines = deck_lines(kit, vga_spec, "sg13_lv_nmos", "tt", GRIDS[grid])
    dc = [DC_LINE.match(line) for line in lines if line.startswith(".dc")]

    assert len(dc) == 1 and dc[0]
    assert list(swept_values(*dc[0].groups()[:3])) == list(GRIDS[grid].vgs_v)
    assert list(swept_values(*dc[0].groups()[3:])) == list(GRIDS[grid].vds_v)


def test_deck_saves_every_operating_point_variable(kit, vga_spec):
    lines = deck_lines(kit, vga_spec, "sg13_lv_pmos", "tt")
    saves = set()
    for line in lines:
        if line.startswith((".save ", "+ ")):
            saves.update(line.split()[1:])

    expected = {"v(g)", "v(d)"} | {f"@n.x{l_index}_{vsb_index}.nsg13_lv_pmos[{variable}]"
                                   for l_index in range(3) for vsb_index in range(3) for variable in OP_VARIABLES}
    assert saves == expected


@pytest.mark.parametrize("corner, sections, temperature", [
    ("tt", ("mos_tt", "res_typ"), ".temp 27"),
    ("ss_hot", ("mos_ss", "res_wcs"), ".temp 125"),
    ("ff_cold_rhigh", ("mos_ff", "res_wcs"), ".temp -40"),
])
def test_deck_takes_library_and_temperature_from_the_corner(kit, vga_spec, corner, sections, temperature):
    lines = deck_lines(kit, vga_spec, "sg13_lv_nmos", corner)

    assert not lines[0].startswith((".", "*"))
    assert [line for line in lines if line.startswith(".lib")] == [
        f".lib {kit.model_folder / 'cornerMOSlv.lib'} {sections[0]}",
        f".lib {kit.model_folder / 'cornerRES.lib'} {sections[1]}"]
    assert [line for line in lines if line.startswith(".temp")] == [temperature]
    assert lines[-1] == ".end"


def test_unknown_process_fails(kit):
    corner = Corner("odd", "xx", 1.2, 27.0, "typ", "typ")

    with pytest.raises(KitError, match=r"has no MOS corner 'xx'"):
        sweep_deck(kit, "sg13_lv_nmos", corner, GRIDS["small"], 3.25, 2)


@pytest.mark.parametrize("device, message", [("rppd", r"no table is built for device 'rppd'"),
                                             ("sg13_hv_nmos", r"has no device 'sg13_hv_nmos'")])
def test_device_without_table_fails(kit, vga_spec, device, message):
    with pytest.raises(KitError, match=message):
        sweep_deck(kit, device, vga_spec.corner("tt"), GRIDS["small"], 3.25, 2)


# SWEEP ARRAYS

def fake_value(variable_index, l_index, vsb_index, vds_index, vgs_index):
    return 10000 * (variable_index + 1) + 1000 * l_index + 100 * vsb_index + 10 * vds_index + vgs_index


def fake_traces(kit, device, grid, sign):
    """Return raw-file vectors of a sweep over grid in which every value names its own place."""
    n_l, n_vsb, n_vds, n_vgs = grid.shape
    vds_index, vgs_index = (index.ravel() for index in np.meshgrid(range(n_vds), range(n_vgs), indexing="ij"))
    traces = {"v(g)": sign * np.tile(grid.vgs_v, n_vds), "v(d)": sign * np.repeat(grid.vds_v, n_vgs)}
    for l_index, vsb_index in itertools.product(range(n_l), range(n_vsb)):
        for variable_index, variable in enumerate(OP_VARIABLES):
            name = op_vector(kit, device, f"x{l_index}_{vsb_index}", variable).lower()
            traces[name] = fake_value(variable_index, l_index, vsb_index, vds_index, vgs_index).astype(float)
    return traces


def variable_value(variable, *index):
    return fake_value(OP_VARIABLES.index(variable), *index)


@pytest.mark.parametrize("device, sign", [("sg13_lv_nmos", 1), ("sg13_lv_pmos", -1)])
def test_sweep_arrays_put_every_value_in_its_place(kit, device, sign):
    stored = sweep_arrays(kit, device, TINY, fake_traces(kit, device, TINY, sign), sign)

    assert set(stored) == set(QUANTITIES)
    for index in itertools.product(*(range(n) for n in TINY.shape)):
        assert stored["id"][index] == variable_value("ids", *index)
        assert stored["vdsat"][index] == variable_value("vdss", *index)
        assert stored["cdd"][index] == sum(variable_value(name, *index) for name in ("cdd", "cgdol", "cjd"))
    assert stored["gm"].shape == (2, 3, 4, 5)
    assert stored["gm"][1, 2, 3, 4] == 21234


def cut_every_vector(traces):
    for name in traces:
        traces[name] = traces[name][:15]


def cut_one_op_vector(traces):
    name = "@n.x1_0.nsg13_lv_nmos[gds]"
    traces[name] = traces[name][:-1]


def drop_cdd(traces):
    del traces["@n.x1_2.nsg13_lv_nmos[cdd]"]


def drop_drain(traces):
    del traces["v(d)"]


def gate_swept_outside(traces):
    traces["v(g)"] = np.repeat(TINY.vgs_v, 4)


def drain_one_step_off(traces):
    traces["v(d)"] = traces["v(d)"].copy()
    traces["v(d)"][7] += 0.01


def nan_in_ids(traces):
    traces["@n.x0_1.nsg13_lv_nmos[ids]"][6] = np.nan


def inf_in_cjd(traces):
    traces["@n.x1_1.nsg13_lv_nmos[cjd]"][19] = np.inf


@pytest.mark.parametrize("change, message", [
    (cut_every_vector, r"^the sweep has 15 points where 20 were asked \(an aborted sweep\?\)$"),
    (cut_one_op_vector, r"^@n.x1_0.nsg13_lv_nmos\[gds\] has 19 points where 20 were asked$"),
    (drop_cdd, r"^the sweep saved no @n.x1_2.nsg13_lv_nmos\[cdd\]$"),
    (drop_drain, r"^the sweep saved no v\(d\)$"),
    (gate_swept_outside, r"^v\(g\) of the sweep does not follow the table's axis$"),
    (drain_one_step_off, r"^v\(d\) of the sweep does not follow the table's axis$"),
    (nan_in_ids, r"^x0_1 has non-finite id in the sweep$"),
    (inf_in_cjd, r"^x1_1 has non-finite cdd in the sweep$"),
])
def test_broken_sweep_fails(kit, change, message):
    traces = fake_traces(kit, "sg13_lv_nmos", TINY, 1)
    change(traces)

    with pytest.raises(SpiceError, match=message):
        sweep_arrays(kit, "sg13_lv_nmos", TINY, traces, 1)


def test_pmos_sweep_read_with_nmos_sign_fails(kit):
    traces = fake_traces(kit, "sg13_lv_pmos", TINY, -1)

    with pytest.raises(SpiceError, match=r"^v\(g\) of the sweep does not follow"):
        sweep_arrays(kit, "sg13_lv_pmos", TINY, traces, 1)


# NODE CAPACITANCES

def test_node_quantities_are_hand_sums():
    op = {"ids": 61e-6, "gm": 1.1e-3, "gds": 2.5e-5, "gmb": 2.2e-4,
          "cgg": 10.0e-15, "cgs": 6.0e-15, "cgd": 0.024e-15, "cdd": 0.021e-15, "css": 7.0e-15,
          "cgsol": 1.1e-15, "cgdol": 3.23e-15, "cjs": 1.5e-15, "cjd": 1.31e-15,
          "vth": 0.35, "vdss": 0.12, "sid": 4e-24, "sfl": 9e-21}

    quantities = node_quantities(op)

    assert set(quantities) == set(QUANTITIES)
    assert quantities["cgg"] == pytest.approx(14.33e-15, rel=1e-12)
    assert quantities["cgs"] == pytest.approx(7.1e-15, rel=1e-12)
    assert quantities["cgd"] == pytest.approx(3.254e-15, rel=1e-12)
    assert quantities["cdd"] == pytest.approx(4.561e-15, rel=1e-12)
    assert quantities["css"] == pytest.approx(9.6e-15, rel=1e-12)
    assert (quantities["id"], quantities["gm"], quantities["gds"], quantities["gmb"]) == (61e-6, 1.1e-3, 2.5e-5, 2.2e-4)
    assert (quantities["vth"], quantities["vdsat"], quantities["sid"], quantities["sfl"]) == (0.35, 0.12, 4e-24, 9e-21)


# NGSPICE

@pytest.fixture(scope="module")
def rebuilt(tmp_path_factory, repo, kit, vga_spec):
    """Build the small table twice, once through build_tables and once through the command line."""
    folder = tmp_path_factory.mktemp("small_tables")
    build_tables(kit, vga_spec, folder / "first", corners=["tt"], grid=GRIDS["small"], runs=folder / "first_runs",
                 command=SMALL_TABLE_COMMAND, report=lambda line: None)
    status = main(["tables", str(repo / "specs" / "vga.toml"), "--grid", "small", "--corners", "tt",
                   "--out", str(folder / "second"), "--runs", str(folder / "second_runs")])
    assert status == 0
    return folder / "first", folder / "second"


def table_files(folder, device):
    with np.load(folder / "tt" / f"{device}.npz") as archive:
        arrays = {name: np.array(archive[name]) for name in archive.files}
    meta = json.loads((folder / "tt" / f"{device}.json").read_text())
    return arrays, meta


@pytest.mark.parametrize("device", DEVICES)
def test_two_builds_agree_with_each_other_and_the_committed_table(rebuilt, table_cases, device):
    first, second = rebuilt
    committed_arrays, committed_meta = table_files(table_cases, device)

    for folder in (first, second):
        arrays, meta = table_files(folder, device)
        assert sorted(arrays) == sorted(committed_arrays) == sorted(AXES + tuple(QUANTITIES))
        for name in arrays:
            assert np.array_equal(arrays[name], committed_arrays[name]), name
        assert {key: value for key, value in meta.items() if key != "command"} == {
            key: value for key, value in committed_meta.items() if key != "command"}

    assert table_files(first, device)[1]["command"] == SMALL_TABLE_COMMAND
    assert table_files(second, device)[1]["command"].startswith("gemsize tables ")


@pytest.mark.parametrize("device, sign", [("sg13_lv_nmos", 1), ("sg13_lv_pmos", -1)])
def test_table_value_holds_against_a_direct_operating_point(kit, table_cases, tmp_path, device, sign):
    # The source sits off ground and the terminals are written out here, so the deck shares
    # no source orientation or bulk sign with the sweep deck.
    table = Table.load(table_cases, "tt", device)
    l_um, vsb_v, vds_v, vgs_v = 0.5, 0.4, 0.6, 0.65
    index = tuple(int(np.flatnonzero(np.isclose(table.axes[name], value))[0])
                  for name, value in zip(AXES, (l_um, vsb_v, vds_v, vgs_v)))
    source_v = 0.2 if sign > 0 else 1.0
    deck = "\n".join([
        f"operating point of {device}",
        ".lib cornerMOSlv.lib mos_tt",
        ".temp 27",
        f"vs s 0 dc {source_v:g}",
        f"vg g 0 dc {source_v + sign * vgs_v:g}",
        f"vd d 0 dc {source_v + sign * vds_v:g}",
        f"vb b 0 dc {source_v - sign * vsb_v:g}",
        f"xdut d g s b {device} w=6.5u l={l_um:g}u ng=2",
        ".save " + " ".join(op_vector(kit, device, "xdut", variable) for variable in OP_VARIABLES),
        ".op",
        ".end",
    ]) + "\n"

    traces = read_traces(run_deck(kit, deck, tmp_path / "op", "op"))
    direct = node_quantities({variable: traces[op_vector(kit, device, "xdut", variable).lower()][0]
                              for variable in OP_VARIABLES})

    assert direct["id"] > 1e-6
    for quantity in ("id", "cdd"):
        assert table.data[quantity][index] == pytest.approx(direct[quantity], rel=1e-6), quantity
        assert table.lookup(quantity, l_um=l_um, vgs_v=vgs_v, vds_v=vds_v, vsb_v=vsb_v) == pytest.approx(
            direct[quantity] / 6.5, rel=1e-6), quantity


@pytest.mark.parametrize("corners, devices", [([], ("sg13_lv_nmos",)), (["tt"], ())])
def test_nothing_to_build_fails(kit, vga_spec, tmp_path, corners, devices):
    with pytest.raises(KitError, match=r"no corner or no device was asked for"):
        build_tables(kit, vga_spec, tmp_path / "tables", corners=corners, devices=devices, grid=GRIDS["small"],
                     runs=tmp_path / "runs", report=lambda line: None)


# LENGTH JOIN

@pytest.mark.parametrize("l_um", [0.2, 0.36, 1.0, 1.9])
def test_current_that_goes_as_one_over_length_is_exact_between_lengths(synthetic, l_um):
    vgs_v, vds_v, vsb_v = 0.55, 0.4, 0.4
    expected = 1e-6 * math.exp(3 * vgs_v) * (1 + vds_v) * (0.5 / l_um) * (1 - 0.2 * vsb_v)

    assert synthetic.lookup("id", l_um=l_um, vgs_v=vgs_v, vds_v=vds_v, vsb_v=vsb_v) == pytest.approx(expected, rel=1e-12)


def test_length_join_is_geometric_for_positive_values_and_linear_for_mixed_signs():
    table = synthetic_table(one_peak)
    per_length = np.array([-1.0, 3.0, 12.0])[:, None, None, None]
    table.data["gmb"] = per_length * np.ones(table.data["gmb"].shape)

    # Each probe sits half way between two grid lengths in log L.
    mixed = table.lookup("gmb", l_um=math.sqrt(0.13 * 0.5), vgs_v=0.6, vds_v=0.4) * SYNTHETIC_WIDTH_UM
    positive = table.lookup("gmb", l_um=1.0, vgs_v=0.6, vds_v=0.4) * SYNTHETIC_WIDTH_UM

    assert mixed == pytest.approx((-1.0 + 3.0) / 2, rel=1e-12)
    assert positive == pytest.approx(math.sqrt(3.0 * 12.0), rel=1e-12)
