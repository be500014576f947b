import json
import math
from dataclasses import dataclass
from pathlib import Path

import gdstk

from ..kit import load_kit
from ..netlist import VGA_CELL, VGA_PORTS
from ..sizing_file import CELL_WEIGHTS, UNIT_DEVICES
from .geometry import Box, Drawing, layer_boxes, read_cells, run_pcells
from .unit import (BAR_HEIGHT_UM, DRAIN_BAR_GAP_UM, GATE_CONTACT_CLEARANCE_UM, Router, Vertical, bar_candidates,
                   device_geometry, draw_ring, draw_tie, via_pad)

TRACK_WIDTH_UM = 0.4
TRACK_PITCH_UM = 0.62
LINE_WIDTH_UM = 0.28
LINE_PITCH_UM = 0.5
STACK_PAD_UM = (0.3, 0.5)
DEVICE_GAP_UM = 0.4
BAND_CLEARANCE_UM = 0.6
ROW_GAP_UM = 0.3
RING_WIDTH_UM = 0.36
RING_CLEARANCE_UM = 0.6
BLOCK_MARGIN_UM = 1.0
OUTPUT_SPACE_UM = 1.2
OUTPUTS = ("OUTP", "OUTN")
TAIL_COLUMNS = 16
LOAD_SEGMENTS = 2
LOAD_ORDER = (None, "OUTP", "OUTN", "OUTN", "OUTP", None)  # None is a dummy segment
LOAD_GAP_UM = 0.8
INVERTER_GAP_UM = 1.5
NWELL_MARGIN_UM = 0.4
TAP_UM = 1.0

# core rows, bottom to top: each holds one device of every unit, so every row has a single drain net
CORE_ROWS = ("MA1", "MB1", "MB2", "MA2")
SOURCE_LINE = {"SA": 0, "SB": 1}


class LayoutError(ValueError):
    pass


# PLACED DEVICES

@dataclass
class Module:
    """A MOS PCell placed upright (strap and source bar below) or mirrored (above), with its Metal1 bars."""

    kit: object
    geometry: object
    x: float
    base: float
    mirrored: bool = False

    def __post_init__(self):
        kit = self.kit
        activ = self.geometry.activ
        self.dx = kit.snap(self.x - activ.x0)
        self.pad = via_pad(kit)
        step = 2 * kit.grid_um
        self.gate_pad_height = max(self.pad, step * math.ceil(kit.rule("M1_d") / self.pad / step - 1e-6))
        height = activ.height
        contact = kit.rule("Cnt_a")
        # local y: the active area runs from 0 to its height
        self.gate_local = -GATE_CONTACT_CLEARANCE_UM - contact / 2
        self.bottom_local = self.gate_local - self.gate_pad_height / 2 - kit.rule("M1_b") - BAR_HEIGHT_UM
        self.top_local = height + DRAIN_BAR_GAP_UM + BAR_HEIGHT_UM
        self.height = self.top_local - self.bottom_local
        self.activ_y0 = activ.y0

    def y(self, local):
        if self.mirrored:
            return self.kit.snap(self.base + self.top_local - local)
        return self.kit.snap(self.base - self.bottom_local + local)

    def box(self, x0, y0_local, x1, y1_local):
        ya, yb = sorted((self.y(y0_local), self.y(y1_local)))
        return Box(x0, ya, x1, yb)

    def cell_box(self, box):
        """A box of the PCell in this placement."""
        return self.box(box.x0 + self.dx, box.y0 - self.activ_y0, box.x1 + self.dx, box.y1 - self.activ_y0)

    def place(self, drawing, device_cell):
        if self.mirrored:
            origin = self.base + self.top_local + self.activ_y0
        else:
            origin = self.base - self.bottom_local - self.activ_y0
        drawing.place(device_cell, self.dx, origin, mirrored=self.mirrored)

    def draw(self, drawing, device_cell, full_drain_bar=False, dummy=False):
        kit = self.kit
        geometry = self.geometry
        self.place(drawing, device_cell)
        fingers = [self.cell_box(box) for box in geometry.fingers]
        sources = [self.cell_box(box) for box in geometry.sources]
        drains = [self.cell_box(box) for box in geometry.drains]
        half = self.pad / 2
        contact = kit.rule("Cnt_a")

        # gate strap and contact
        strap_low = self.gate_local - contact / 2 - kit.rule("Cnt_d")
        self.gate_x = drains[0].cx
        # a single finger's strap reaches out under its drain strip, where the contact sits
        reach = contact / 2 + kit.rule("Cnt_d")
        finger_end = geometry.fingers[0].y0 - self.activ_y0
        drawing.box("GatPoly", self.box(min(fingers[0].x0, self.gate_x - reach), strap_low,
                                        max(fingers[-1].x1, self.gate_x + reach), finger_end))
        self.gate_y = self.y(self.gate_local)
        drawing.centred("Cont", self.gate_x, self.gate_y, contact, contact)
        drawing.centred("Metal1", self.gate_x, self.gate_y, self.pad, self.gate_pad_height)

        # source bar beside the strap
        bar_low = self.bottom_local
        self.source_bar = drawing.box("Metal1", self.box(sources[0].cx - half, bar_low, sources[-1].cx + half,
                                                         bar_low + BAR_HEIGHT_UM))
        for strip in sources:
            drawing.box("Metal1", Box(strip.x0, min(strip.y0, self.source_bar.cy), strip.x1,
                                      max(strip.y1, self.source_bar.cy)))
        if dummy:
            drawing.box("Metal1", Box(self.gate_x - half, min(self.gate_y, self.source_bar.cy), self.gate_x + half,
                                      max(self.gate_y, self.source_bar.cy)))
            full_drain_bar = True

        # drain bar beyond the fingers
        low = drains[0].cx - half
        high = drains[-1].cx + half
        if full_drain_bar:
            low, high = sources[0].cx - half, sources[-1].cx + half
        self.drain_bar = drawing.box("Metal1", self.box(low, self.top_local - BAR_HEIGHT_UM, high, self.top_local))
        for strip in drains:
            drawing.box("Metal1", Box(strip.x0, min(strip.y0, self.drain_bar.cy), strip.x1,
                                      max(strip.y1, self.drain_bar.cy)))
        self.source_x = [strip.cx for strip in sources]
        self.drain_x = [strip.cx for strip in drains]


# WIRING

class Wiring:
    """Metal2 stubs through the router, Metal3 tracks, Metal4 lines and via stacks."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.kit = drawing.kit
        self.router = Router(drawing)

    def stub(self, net, candidates, y_from, y_to):
        """A Metal2 stub from a Via1 at y_from to a Via2 at y_to, at the first free x."""
        if abs(y_to - y_from) < 0.3:
            low, high = sorted((y_from, y_to))
            middle = (low + high) / 2
            low, high = min(low - 0.15, middle - 0.25), max(high + 0.15, middle + 0.25)
            x = self.router.choose(net, candidates, low, high)
            self.drawing.rect("Metal2", x - STACK_PAD_UM[0] / 2, low, x + STACK_PAD_UM[0] / 2, high)
            self.drawing.cut("Via1", x, y_from)
            self.drawing.cut("Via2", x, y_to)
            self.router.verticals.append(Vertical(net, x, low, high))
            return x
        x = self.router.choose(net, candidates, y_from, y_to)
        self.router.vertical(net, x, y_from, y_to)
        return x

    def stack(self, x, y, low, high):
        """Vias from metal level low up to level high at (x, y), with pads on the levels between."""
        drawing = self.drawing
        for level in range(low, high):
            drawing.cut(f"Via{level}", x, y)
        for level in range(low + 1, high):
            drawing.centred(f"Metal{level}", x, y, *STACK_PAD_UM)

    def track(self, net, x0, x1, y):
        """A Metal3 track of net from x0 to x1; the net names it at the call."""
        return self.drawing.rect("Metal3", x0, y - TRACK_WIDTH_UM / 2, x1, y + TRACK_WIDTH_UM / 2)

    def line(self, net, x, ys):
        """A Metal4 line of net at x through Via3 landings at every y of ys; the net names it at the call."""
        ys = sorted(ys)
        end = self.kit.rule("Vn_c1") + self.kit.rule("Vn_a") / 2
        self.drawing.rect("Metal4", x - LINE_WIDTH_UM / 2, ys[0] - end, x + LINE_WIDTH_UM / 2, ys[-1] + end)
        for y in ys:
            self.drawing.cut("Via3", x, y)


def band_positions(base, nets):
    """Track centres of a band whose lowest track edge sits BAND_CLEARANCE_UM above base.

    An output track keeps OUTPUT_SPACE_UM to its neighbours, because what it couples to adds to the output pole."""
    positions = {}
    y = base + BAND_CLEARANCE_UM + TRACK_WIDTH_UM / 2
    for index, net in enumerate(nets):
        if index > 0:
            wide = net in OUTPUTS or nets[index - 1] in OUTPUTS
            y += TRACK_WIDTH_UM + (OUTPUT_SPACE_UM if wide else TRACK_PITCH_UM - TRACK_WIDTH_UM)
        positions[net] = y
    top = y + TRACK_WIDTH_UM / 2 + BAND_CLEARANCE_UM
    return positions, top


# PLAN

def slot_plan(bits):
    """The core's slots, in common centroid: the LSB in the middle, each other bit in mirrored pairs, dummies at the ends."""
    count = 2 ** bits + 1
    middle = count // 2
    plan = []
    for slot in range(count):
        distance = abs(slot - middle)
        if distance == 0:
            plan.append(0)
        elif distance == middle:
            plan.append(None)
        else:
            trailing = (distance & -distance).bit_length() - 1
            plan.append(bits - 1 - trailing)
    return plan


def tail_plan(groups, columns, row_weight=1.0):
    """Assign duos of the tail array to groups, point-symmetric about its centre, dummies at the corners.

    groups maps a name to its count of duos, each even, and row_weight is the row pitch over the duo pitch.
    Returns (rows, {(row, column): name or None})."""
    for name, count in groups.items():
        if count % 2:
            raise LayoutError(f"tail array: group {name} has {count} duos, and point symmetry needs an even count")
    total = sum(groups.values())
    rows = math.ceil(total / columns)
    if (rows * columns - total) % 2:
        rows += 1
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    cells = [(row, column) for row in range(rows) for column in range(columns)]
    pairs = []
    seen = set()
    for cell in cells:
        mate = (rows - 1 - cell[0], columns - 1 - cell[1])
        if cell in seen:
            continue
        seen.update((cell, mate))
        distance = math.hypot((cell[0] - centre[0]) * row_weight, cell[1] - centre[1])
        angle = math.atan2(cell[0] - centre[0], cell[1] - centre[1]) % math.pi
        pairs.append((round(distance, 6), round(angle, 6), cell, mate))
    pairs.sort()

    dummies = (rows * columns - total) // 2
    inner = [name for name in groups if name == "MREF"]
    order = {}
    used = 0
    for name in inner:
        for _ in range(groups[name] // 2):
            order[used] = name
            used += 1
    spread = {name: groups[name] // 2 for name in groups if name not in inner}
    remaining = len(pairs) - dummies - used
    given = {name: 0 for name in spread}
    for index in range(remaining):
        name = max(spread, key=lambda key: (spread[key] * (index + 1) / remaining - given[key], -list(spread).index(key)))
        given[name] += 1
        order[used + index] = name
    assignment = {}
    for index, (_, _, cell, mate) in enumerate(pairs):
        name = order.get(index)
        assignment[cell] = name
        assignment[mate] = name
    return rows, assignment


# RESISTOR AND TAP GEOMETRY

def contact_pads(cell, kit):
    """The Metal1 terminal pads of a PCell, lowest first."""
    return sorted(layer_boxes(cell, kit, "Metal1"), key=lambda box: box.cy)


def cell_bounds(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return Box(x0, y0, x1, y1)


# BLOCK

def mos_variant(name, model, w_um, l_um, ng):
    return {"name": name, "pcell": "nmos" if model.endswith("nmos") else "pmos",
            "params": {"w": f"{w_um:g}u", "l": f"{l_um:g}u", "ng": str(ng)}}


def check_design(design):
    unit = design.unit
    for name in CORE_ROWS:
        if unit[name].ng % 2:
            raise LayoutError(f"device {name} has ng = {unit[name].ng}: the core reaches both of its sources, "
                              "so ng must be even")
    for name in ("MSA", "MSB"):
        if unit[name].ng % 2:
            raise LayoutError(f"device {name} has ng = {unit[name].ng}: the switches are drawn as pairs of fingers, "
                              "so ng must be even")
    tail, mref = unit["MT"], design.mref
    if tail.ng % 2 or mref.ng % 2:
        raise LayoutError(f"MT ng = {tail.ng} and MREF ng = {mref.ng}: the tail array is drawn in pairs of fingers, "
                          "so both must be even")
    if not math.isclose(tail.finger_um, mref.finger_um) or not math.isclose(tail.l_um, mref.l_um):
        raise LayoutError(f"MT ({tail.finger_um:g}/{tail.l_um:g} um a finger) and MREF ({mref.finger_um:g}/"
                          f"{mref.l_um:g} um) must share finger width and length in one tail array")
    for size in list(unit.values()) + [mref, design.load] + list(design.inverter.values()):
        if size.m != 1:
            raise LayoutError(f"a device has m = {size.m}: the block layout draws fingers, so m must be 1")


def draw_block(design, out_dir, kit=None):
    """Draw cell vga from the design into out_dir/vga.gds, with vga_regions.json beside it."""
    kit = kit or load_kit()
    out_dir = Path(out_dir)
    target = out_dir / f"{VGA_CELL}.gds"
    regions_path = out_dir / f"{VGA_CELL}_regions.json"
    for path in (target, regions_path):
        if path.exists():
            path.unlink()
    check_design(design)
    try:
        return draw_checked(design, out_dir, kit, target, regions_path)
    except RuntimeError as error:
        raise LayoutError(f"the block cannot be drawn: {error}") from None


def draw_checked(design, out_dir, kit, target, regions_path):
    unit = design.unit
    bits = len(CELL_WEIGHTS)
    pair = unit["MA1"]
    switch = unit["MSA"]
    tail = unit["MT"]
    tail_duos = tail.ng // 2
    groups = {f"T{bit}": tail_duos * weight for bit, weight in enumerate(CELL_WEIGHTS)}
    groups["MREF"] = design.mref.ng // 2
    tail_fingers = 2 * TAIL_COLUMNS + 2

    # PCELLS
    load = design.load
    segment_w = load.w_um / LOAD_SEGMENTS
    variants = [
        mos_variant("pair", pair.model, pair.w_um, pair.l_um, pair.ng),
        mos_variant("switch", switch.model, 2 * switch.finger_um, switch.l_um, 2),
        mos_variant("tail_row", tail.model, tail.finger_um * tail_fingers, tail.l_um, tail_fingers),
        mos_variant("inv_n", design.inverter["MN"].model, design.inverter["MN"].w_um, design.inverter["MN"].l_um,
                    design.inverter["MN"].ng),
        mos_variant("inv_p", design.inverter["MP"].model, design.inverter["MP"].w_um, design.inverter["MP"].l_um,
                    design.inverter["MP"].ng),
        {"name": "load_segment", "pcell": "rppd",
         "params": {"w": f"{segment_w:g}u", "l": f"{load.l_um:g}u", "b": str(load.b)}},
        {"name": "well_tap", "pcell": "ntap1", "params": {"w": f"{TAP_UM:g}u", "l": f"{TAP_UM:g}u"}},
    ]
    devices_gds = run_pcells(kit, variants, out_dir / "block_devices")
    cells = read_cells(devices_gds)
    for variant in variants:
        if variant["name"] not in cells:
            raise LayoutError(f"{devices_gds} lacks device cell {variant['name']}")
    geometry = {name: device_geometry(cells[name], kit) for name in ("pair", "switch", "inv_n", "inv_p")}
    tail_geometry = tail_row_geometry(cells["tail_row"], kit, tail_fingers)

    drawing = Drawing(kit, VGA_CELL)
    wiring = Wiring(drawing)
    regions = {}

    # X PLAN
    pitch = kit.snap(geometry["pair"].width_um + DEVICE_GAP_UM)
    slots = slot_plan(bits)
    left_nets = ["VSS", "IREF", "INP", "INN"] + [f"T{bit}" for bit in range(bits)]
    tail_x0 = BLOCK_MARGIN_UM + RING_WIDTH_UM + RING_CLEARANCE_UM + 0.4
    channel_left = {net: kit.snap(tail_x0 + 1.0 + index * LINE_PITCH_UM) for index, net in enumerate(left_nets)}
    core_ring_x0 = max(channel_left.values()) + 1.2
    slots_x0 = kit.snap(core_ring_x0 + RING_WIDTH_UM + RING_CLEARANCE_UM + 0.2)
    slot_x = [slots_x0 + index * pitch for index in range(len(slots))]
    slots_x1 = slot_x[-1] + geometry["pair"].width_um
    core_ring_x1 = slots_x1 + 0.2 + RING_CLEARANCE_UM + RING_WIDTH_UM
    # the VSS line runs between the two output lines
    right_nets = ["OUTP", "VSS", "OUTN", "VDD"] + [f"B{bit}" for bit in range(bits)] + [f"BN{bit}" for bit in range(bits)]
    channel_right = {}
    x = core_ring_x1 + 1.2
    for index, net in enumerate(right_nets):
        if index > 0:
            wide = net in OUTPUTS or right_nets[index - 1] in OUTPUTS
            x += OUTPUT_SPACE_UM + LINE_WIDTH_UM if wide else LINE_PITCH_UM
        channel_right[net] = kit.snap(x)

    # Y PLAN, bottom to top: tail array, tie, switches, core
    y = BLOCK_MARGIN_UM + RING_WIDTH_UM + RING_CLEARANCE_UM + 0.4
    tail_base = y
    tail_pitch = kit.snap(tail_geometry.height + ROW_GAP_UM)
    duo_pitch = tail_geometry.strips[3].cx - tail_geometry.strips[1].cx
    tail_rows, tail_assignment = tail_plan(groups, TAIL_COLUMNS, row_weight=tail_pitch / duo_pitch)
    y = tail_base + (tail_rows + 2) * tail_pitch
    tail_top = y - ROW_GAP_UM
    tie_y = kit.snap(y + 0.6 + RING_WIDTH_UM / 2)
    y = tie_y + RING_WIDTH_UM / 2 + 0.6

    # SWITCHES
    switch_rows = switch.ng // 2
    switch_probe = Module(kit, geometry["switch"], 0, 0)
    switch_modules = []  # (role, module, slot)
    band_tracks = {}
    switch_bottom = y
    for role, gate in (("MSB", "BN"), ("MSA", "B")):
        band_nets = [f"T{bit}" for bit in range(bits)] + ["VSS"] + [f"{gate}{bit}" for bit in range(bits)]
        placed = 0
        while placed < switch_rows:
            stacked = switch_rows - placed >= 2
            if stacked:
                row = [Module(kit, geometry["switch"], slot_x[slot], y, mirrored=True) for slot in range(len(slots))]
                switch_modules += [(role, module, slot) for slot, module in enumerate(row)]
                y += switch_probe.height
                placed += 1
            positions, top = band_positions(y, band_nets)
            band_tracks.setdefault(role, []).append(positions)
            y = top
            row = [Module(kit, geometry["switch"], slot_x[slot], y) for slot in range(len(slots))]
            switch_modules += [(role, module, slot) for slot, module in enumerate(row)]
            y += switch_probe.height + ROW_GAP_UM
            placed += 1
    switch_top = y

    # CORE
    core_ring_y0 = kit.snap(y + 0.6)
    y = core_ring_y0 + RING_WIDTH_UM + RING_CLEARANCE_UM
    core_bands = []
    core_modules = []  # (row name or None for a dummy line, module, slot)
    pair_probe = Module(kit, geometry["pair"], 0, 0)
    row_names = [None] + list(CORE_ROWS) + [None]
    for index, name in enumerate(row_names):
        below = []
        if index == 0:
            below = ["VSS"]
        else:
            previous = row_names[index - 1]
            if previous is not None:
                below.append(UNIT_DEVICES[previous][0])
            below.append("VSS")
        if name is not None:
            below.append(UNIT_DEVICES[name][1])
        positions, top = band_positions(y, below)
        core_bands.append(positions)
        y = top
        for slot in range(len(slots)):
            device = name if slots[slot] is not None else None
            core_modules.append((device, Module(kit, geometry["pair"], slot_x[slot], y), slot))
        y += pair_probe.height
    positions, top = band_positions(y, ["VSS"])
    core_bands.append(positions)
    y = top
    core_ring_y1 = kit.snap(y + RING_CLEARANCE_UM)
    core_inner = Box(core_ring_x0 + RING_WIDTH_UM, core_ring_y0 + RING_WIDTH_UM, core_ring_x1 - RING_WIDTH_UM, core_ring_y1)

    # DEVICES
    for name, module, slot in core_modules:
        module.draw(drawing, cells["pair"], dummy=name is None)
    for role, module, slot in switch_modules:
        module.draw(drawing, cells["switch"], full_drain_bar=True, dummy=slots[slot] is None)

    # CORE WIRING
    pad = via_pad(kit)
    unit_of_slot = {}
    counters = {}
    for slot, bit in enumerate(slots):
        if bit is not None:
            unit_of_slot[slot] = (bit, counters.get(bit, 0))
            counters[bit] = counters.get(bit, 0) + 1
    source_points = {}  # (slot, SA or SB) -> list of y
    band_of_row = {row_index: (core_bands[row_index], core_bands[row_index + 1]) for row_index in range(len(row_names))}
    modules_by_row = {}
    for index, (name, module, slot) in enumerate(core_modules):
        modules_by_row.setdefault(index // len(slots), []).append((name, module, slot))
    for row_index, row in modules_by_row.items():
        below, above = band_of_row[row_index]
        for name, module, slot in row:
            if name is None:
                dummy_stubs(wiring, module, below["VSS"], above["VSS"], pad)
                continue
            drain, gate, source, _ = UNIT_DEVICES[name]
            wiring.stub(gate, [module.gate_x], module.gate_y, below[gate])
            wiring.stub(drain, bar_candidates(module.drain_bar, module.drain_x, pad), module.drain_bar.cy, above[drain])
            x_source = module.source_x[0] if SOURCE_LINE[source] == 0 else module.source_x[-1]
            wiring.stack(x_source, module.source_bar.cy, 1, 4)
            source_points.setdefault((slot, source), (x_source, []))[1].append(module.source_bar.cy)

    # SWITCH WIRING
    for role, module, slot in switch_modules:
        positions = nearest_band(band_tracks[role], module)
        if slots[slot] is None:
            dummy_stubs(wiring, module, positions["VSS"], positions["VSS"], pad)
            continue
        bit = slots[slot]
        drain, gate, source, _ = UNIT_DEVICES[role]
        gate_net = f"{gate}{bit}"
        wiring.stub(gate_net, [module.gate_x], module.gate_y, positions[gate_net])
        for x_source in module.source_x:
            wiring.stub(f"T{bit}", bar_candidates(module.source_bar, [x_source], pad), module.source_bar.cy,
                        positions[f"T{bit}"])
        x_drain = module.source_x[0] if SOURCE_LINE[drain] == 0 else module.source_x[-1]
        wiring.stack(x_drain, module.drain_bar.cy, 1, 4)
        source_points[(slot, drain)][1].append(module.drain_bar.cy)
    for (slot, net), (x, ys) in source_points.items():
        bit, index = unit_of_slot[slot]
        wiring.line(f"xc{bit}_u{index}/{net}", x, ys)

    # TAIL ARRAY
    tail_x = tail_x0
    tail_modules = []
    for row in range(tail_rows + 2):
        base = tail_base + row * tail_pitch
        names = None
        if 0 < row <= tail_rows:
            names = [tail_assignment.get((row - 1, column)) for column in range(TAIL_COLUMNS)]
        tail_modules.append(draw_tail_row(drawing, wiring, kit, cells["tail_row"], tail_geometry, tail_x, base, names))
    tail_x1 = tail_x + tail_geometry.width
    regions["tail array"] = Box(tail_x, tail_base, tail_x1, tail_top)

    # TIE between the tail array and the switches
    draw_tie(drawing, tail_x, tail_x1, tie_y)
    tie_points = [tail_x + 0.5, (tail_x + tail_x1) / 2, tail_x1 - 0.5]
    for x_tie in tie_points:
        wiring.stack(x_tie, tie_y, 1, 3)
    wiring.track("VSS", tail_x, tail_x1, tie_y)

    # CORE RING, tied through every band's VSS track
    _, ring_middle = draw_ring(drawing, core_inner)
    regions["pair core"] = core_inner
    core_tracks = {}
    for positions in core_bands:
        for net, y_track in positions.items():
            core_tracks.setdefault(net, []).append(y_track)
    for y_track in core_tracks["VSS"]:
        wiring.track("VSS", channel_left["VSS"] - 0.3, ring_middle.x1 + 0.2, y_track)
        for x_ring in (ring_middle.x0, ring_middle.x1):
            wiring.stack(x_ring, y_track, 1, 3)
    for net in ("INP", "INN"):
        for y_track in core_tracks[net]:
            wiring.track(net, channel_left[net] - 0.3, slots_x1, y_track)
    for net in ("OUTP", "OUTN"):
        for y_track in core_tracks[net]:
            wiring.track(net, slot_x[1], channel_right[net] + 0.3, y_track)

    # SWITCH BANDS
    for role, bands in band_tracks.items():
        for positions in bands:
            for net, y_track in positions.items():
                if net.startswith("T") or net == "VSS":
                    wiring.track(net, channel_left[net] - 0.3, slots_x1, y_track)
                else:
                    wiring.track(net, slot_x[0], channel_right[net] + 0.3, y_track)
    regions["switches"] = Box(slot_x[0], switch_bottom, slots_x1, switch_top)

    # LOADS above the core's right end, next to the output lines, and the INVERTERS above them
    side_y = kit.snap(core_ring_y1 + RING_WIDTH_UM + 1.0)
    segment = cell_bounds(cells["load_segment"])
    loads_width = len(LOAD_ORDER) * (segment.width + LOAD_GAP_UM) - LOAD_GAP_UM
    load_box, load_tracks = draw_loads(drawing, wiring, kit, cells["load_segment"], core_ring_x1 - loads_width, side_y)
    regions["loads"] = load_box
    inverter_box, inverter_tracks = draw_inverters(drawing, wiring, kit, cells, geometry, slots_x0,
                                                   load_box.y1 + 0.2, bits)
    regions["inverters"] = inverter_box
    block_top = inverter_box.y1 + RING_CLEARANCE_UM
    for net, y_track in load_tracks.items():
        name = "VSS" if net == "VSS_low" else net
        wiring.track(name, load_box.x0 - 0.3, channel_right[name] + 0.3, y_track)
    for net, y_track in inverter_tracks.items():
        wiring.track(net, inverter_box.x0 - 0.3, channel_right[net] + 0.3, y_track)

    # LINES
    left_points = {net: [] for net in left_nets}
    for module in tail_modules:
        for net, y_track in module.items():
            if net in left_points:
                left_points[net].append(y_track)
    for positions in [p for bands in band_tracks.values() for p in bands]:
        for net, y_track in positions.items():
            if net in left_points:
                left_points[net].append(y_track)
    left_points["VSS"] += core_tracks["VSS"] + [tie_y]
    left_points["INP"] += core_tracks["INP"]
    left_points["INN"] += core_tracks["INN"]
    for module in tail_modules:
        for net, y_track in module.items():
            wiring.track(net, tail_x + 0.2, tail_x1 - 0.2, y_track)
    middle_row = tail_modules[len(tail_modules) // 2]
    pin_y = {"IREF": middle_row["IREF"], "INP": core_tracks["INP"][0], "INN": core_tracks["INN"][-1],
             "VSS": core_tracks["VSS"][0]}
    for net, points in left_points.items():
        wiring.line(net, channel_left[net], points)

    right_points = {net: [] for net in right_nets}
    right_points["OUTP"] = core_tracks["OUTP"] + [load_tracks["OUTP"]]
    right_points["OUTN"] = core_tracks["OUTN"] + [load_tracks["OUTN"]]
    right_points["VSS"] = core_tracks["VSS"] + [load_tracks["VSS"], load_tracks["VSS_low"], inverter_tracks["VSS"]] + [
        positions["VSS"] for bands in band_tracks.values() for positions in bands]
    right_points["VDD"] = [load_tracks["VDD"], inverter_tracks["VDD"]]
    for bit in range(bits):
        right_points[f"B{bit}"] = [band_tracks["MSA"][0][f"B{bit}"], inverter_tracks[f"B{bit}"]]
        right_points[f"BN{bit}"] = [band_tracks["MSB"][0][f"BN{bit}"], inverter_tracks[f"BN{bit}"]]
        for positions in band_tracks["MSA"][1:]:
            right_points[f"B{bit}"].append(positions[f"B{bit}"])
        for positions in band_tracks["MSB"][1:]:
            right_points[f"BN{bit}"].append(positions[f"BN{bit}"])
    for y_track in core_tracks["VSS"]:
        wiring.track("VSS", ring_middle.x1, channel_right["VSS"] + 0.3, y_track)
    for positions in [p for bands in band_tracks.values() for p in bands]:
        wiring.track("VSS", slots_x1, channel_right["VSS"] + 0.3, positions["VSS"])
    for net, points in right_points.items():
        wiring.line(net, channel_right[net], points)

    # BLOCK RING
    block_x1 = max(tail_x1, max(channel_right.values()) + 0.6, inverter_box.x1) + RING_CLEARANCE_UM + 0.4
    block_inner = Box(BLOCK_MARGIN_UM + RING_WIDTH_UM, BLOCK_MARGIN_UM + RING_WIDTH_UM, block_x1, block_top)
    _, block_middle = draw_ring(drawing, block_inner)
    regions["block ring"] = block_inner.grown(RING_WIDTH_UM)
    width = kit.snap(block_inner.x1 + RING_WIDTH_UM + BLOCK_MARGIN_UM)
    height = kit.snap(block_inner.y1 + RING_WIDTH_UM + BLOCK_MARGIN_UM)

    # PINS, in the netlist's port order
    left_pins = {"VSS": pin_y["VSS"], "IREF": pin_y["IREF"], "INP": pin_y["INP"], "INN": pin_y["INN"]}
    right_pins = {"VDD": inverter_tracks["VDD"]}
    for bit in range(bits):
        right_pins[f"B{bit}"] = inverter_tracks[f"B{bit}"]
    for net, y_pin in left_pins.items():
        wiring.track(net, 0.0, channel_left[net] + 0.3, y_pin)
    wiring.stack(block_middle.x0, pin_y["VSS"], 1, 3)
    for net, y_pin in right_pins.items():
        wiring.track(net, channel_right[net], width, y_pin)
    # the outputs are pinned on their load tracks, since a track to the edge would only load them
    output_pins = {net: (load_box.x1 - 0.7, load_tracks[net]) for net in OUTPUTS}
    for net in VGA_PORTS:
        if net in left_pins:
            x_pin, y_pin = 0.0, left_pins[net]
        elif net in output_pins:
            x_pin, y_pin = output_pins[net]
        else:
            x_pin, y_pin = width - 1.0, right_pins[net]
        drawing.rect("Metal3.pin", x_pin, y_pin - TRACK_WIDTH_UM / 2, x_pin + 1.0, y_pin + TRACK_WIDTH_UM / 2)
        drawing.label("Metal3.text", net, x_pin + 0.5, y_pin)

    drawing.rect("prBoundary", 0, 0, width, height)

    library = gdstk.Library(VGA_CELL, unit=1e-6, precision=1e-9)
    used = {cells[name] for name in ("pair", "switch", "tail_row", "inv_n", "inv_p", "load_segment", "well_tap")}
    library.add(drawing.cell, *sorted(used, key=lambda cell: cell.name))
    library.write_gds(str(target))
    regions_path.write_text(json.dumps({
        "cell": VGA_CELL, "gds": target.name,
        "regions": [{"name": name, "box": [round(v, 3) for v in (box.x0, box.y0, box.x1, box.y1)]}
                    for name, box in regions.items()],
    }, indent=1) + "\n")
    return target


def dummy_stubs(wiring, module, source_track, drain_track, pad):
    """A dummy's gate is tied to its source bar in Metal1; its bars reach VSS at the source strips, off the gate's column."""
    wiring.stub("VSS", bar_candidates(module.source_bar, module.source_x, pad), module.source_bar.cy, source_track)
    wiring.stub("VSS", bar_candidates(module.drain_bar, module.source_x, pad), module.drain_bar.cy, drain_track)


def nearest_band(bands, module):
    return min(bands, key=lambda positions: min(abs(y - module.gate_y) for y in positions.values()))


# TAIL ROWS

@dataclass
class TailRowGeometry:
    activ: Box
    fingers: list
    strips: list
    width: float
    height: float
    gate_local: float
    bottom_local: float
    top_local: float
    pad: float
    gate_pad_height: float


def tail_row_geometry(cell, kit, fingers):
    geometry = device_geometry(cell, kit)
    if len(geometry.fingers) != fingers:
        raise LayoutError(f"tail row cell {cell.name} has {len(geometry.fingers)} fingers, not {fingers}")
    strips = sorted(geometry.sources + geometry.drains, key=lambda box: box.x0)
    probe = Module(kit, geometry, 0, 0)
    return TailRowGeometry(activ=geometry.activ, fingers=geometry.fingers, strips=strips,
                           width=geometry.activ.width, height=probe.height, gate_local=probe.gate_local,
                           bottom_local=probe.bottom_local, top_local=probe.top_local, pad=probe.pad,
                           gate_pad_height=probe.gate_pad_height)


TAIL_TRACKS = ("VSS", "IREF", "T0", "T1", "T2", "T3", "T4")


def draw_tail_row(drawing, wiring, kit, cell, geometry, x, base, names):
    """One row of the tail array: a dummy finger at each end and duos between, on one Activ.

    names gives each duo's group (T0 to T4, MREF, or None for a dummy duo); names None draws a dummy line.
    Returns the centres of the row's tracks."""
    dx = kit.snap(x - geometry.activ.x0)
    dy = kit.snap(base - geometry.bottom_local - geometry.activ.y0)
    drawing.place(cell, dx, dy)
    y0 = base - geometry.bottom_local
    fingers = [box.moved(dx, dy) for box in geometry.fingers]
    strips = [box.moved(dx, dy) for box in geometry.strips]
    half = geometry.pad / 2
    contact = kit.rule("Cnt_a")
    gate_y = y0 + geometry.gate_local
    bar = drawing.rect("Metal1", strips[0].cx - half, y0 + geometry.bottom_local, strips[-1].cx + half,
                       y0 + geometry.bottom_local + BAR_HEIGHT_UM)
    strap_low = gate_y - contact / 2 - kit.rule("Cnt_d")
    tracks = {net: kit.snap(y0 - TRACK_PITCH_UM / 2 + index * TRACK_PITCH_UM) for index, net in enumerate(TAIL_TRACKS)}
    duo_count = (len(fingers) - 2) // 2
    if names is None:
        names = [None] * duo_count
        dummy_line = True
    else:
        dummy_line = False
        if len(names) != duo_count:
            raise LayoutError(f"tail row has {duo_count} duos, and {len(names)} groups were given")

    # GATE NET OF EVERY FINGER
    finger_net = ["VSS"] + [("VSS" if names[index // 2] is None else "IREF") for index in range(2 * duo_count)] + ["VSS"]

    # VSS strips to the bar; drains are every second strip inside the end fingers
    drain_strips = list(range(2, len(strips) - 1, 2))
    vss_strips = [index for index in range(len(strips)) if index not in drain_strips]
    if dummy_line:
        vss_strips, drain_strips = list(range(len(strips))), []
    for index in vss_strips:
        strip = strips[index]
        drawing.rect("Metal1", strip.x0, bar.cy, strip.x1, strip.y1)

    # STRAPS over runs of fingers with one gate net, tied to VSS through the bar or to the IREF track
    run_start = 0
    for index in range(1, len(fingers) + 1):
        if index < len(fingers) and finger_net[index] == finger_net[run_start]:
            continue
        first, last = fingers[run_start], fingers[index - 1]
        drawing.rect("GatPoly", first.x0, strap_low, last.x1, first.y0)
        if finger_net[run_start] == "VSS":
            for finger in fingers[run_start:index]:
                drawing.centred("Cont", finger.cx, gate_y, contact, contact)
                drawing.rect("Metal1", finger.cx - half, bar.y0, finger.cx + half, gate_y + geometry.gate_pad_height / 2)
        run_start = index
    for duo in range(duo_count):
        if dummy_line or names[duo] is None:
            continue
        x_gate = fingers[2 * duo + 2].cx
        drawing.centred("Cont", x_gate, gate_y, contact, contact)
        drawing.centred("Metal1", x_gate, gate_y, geometry.pad, geometry.gate_pad_height)
        wiring.stub("IREF", [x_gate], gate_y, tracks["IREF"])

    # VSS from the bar to the row's track
    for index in vss_strips[1:-1] if not dummy_line else vss_strips[1:-1:4]:
        wiring.stub("VSS", [strips[index].cx], bar.cy, tracks["VSS"])
    if dummy_line:
        return {"VSS": tracks["VSS"]}

    # DRAINS: a pad above each drain strip and a stub down to its group's track
    drain_y = y0 + geometry.top_local - BAR_HEIGHT_UM / 2
    for duo, index in enumerate(drain_strips):
        strip = strips[index]
        name = names[duo]
        drawing.rect("Metal1", strip.x0, strip.y1 - 0.1, strip.x1, drain_y)
        drawing.centred("Metal1", strip.cx, drain_y, geometry.pad, BAR_HEIGHT_UM)
        net = "VSS" if name is None else ("IREF" if name == "MREF" else name)
        wiring.stub(net, [strip.cx], drain_y, tracks[net])
    return tracks


# LOADS

def draw_loads(drawing, wiring, kit, cell, x0, y0):
    """The two loads as interleaved segments, a dummy at each side; supply below, outputs above."""
    order = LOAD_ORDER
    bounds = cell_bounds(cell)
    pads = contact_pads(cell, kit)
    if len(pads) != 2:
        raise LayoutError(f"load segment cell {cell.name} has {len(pads)} Metal1 terminals, not 2")
    low_tracks, segment_y = band_positions(y0, ["VSS_low", "VDD"])
    dy = kit.snap(segment_y - bounds.y0)
    top_tracks, top = band_positions(bounds.y1 + dy, ["OUTN", "VSS", "OUTP"])
    segment_pitch = bounds.width + LOAD_GAP_UM
    x1 = x0
    for index, net in enumerate(order):
        dx = kit.snap(x0 - bounds.x0 + index * segment_pitch)
        drawing.place(cell, dx, dy)
        low_pad, high_pad = (pad.moved(dx, dy) for pad in pads)
        top_net = "VSS" if net is None else net
        low_net, low_track = ("VSS", low_tracks["VSS_low"]) if net is None else ("VDD", low_tracks["VDD"])
        wiring.stub(top_net, [high_pad.cx, high_pad.cx - 0.5, high_pad.cx + 0.5], high_pad.cy, top_tracks[top_net])
        wiring.stub(low_net, [low_pad.cx, low_pad.cx - 0.5, low_pad.cx + 0.5], low_pad.cy, low_track)
        x1 = dx + bounds.x1
    return Box(x0, y0, x1, top), dict(low_tracks, **top_tracks)


# INVERTERS

def draw_inverters(drawing, wiring, kit, cells, geometry, x0, y0, bits):
    """Five inverters in one row, NMOS then PMOS in an n-well with its own tap; inputs and supplies below, outputs above."""
    below_nets = ["VSS", "VDD"] + [f"B{bit}" for bit in range(bits)]
    below, top = band_positions(y0, below_nets)
    probe_n = Module(kit, geometry["inv_n"], 0, 0)
    probe_p = Module(kit, geometry["inv_p"], 0, 0)
    row_y = top
    x = x0
    modules = []
    for bit in range(bits):
        module = Module(kit, geometry["inv_n"], x, row_y)
        modules.append(("n", bit, module))
        x += geometry["inv_n"].width_um + DEVICE_GAP_UM + 0.4
    x += INVERTER_GAP_UM
    well_x0 = x - NWELL_MARGIN_UM - 0.31
    for bit in range(bits):
        module = Module(kit, geometry["inv_p"], x, row_y)
        modules.append(("p", bit, module))
        x += geometry["inv_p"].width_um + DEVICE_GAP_UM + 0.4
    tap_cell = cells["well_tap"]
    tap_bounds = cell_bounds(tap_cell)
    tap_x = kit.snap(x + 0.6 - tap_bounds.x0)
    tap_y = kit.snap(row_y + probe_p.height / 2 - tap_bounds.cy)
    drawing.place(tap_cell, tap_x, tap_y)
    tap = tap_bounds.moved(tap_x, tap_y)
    well_x1 = tap.x1 + NWELL_MARGIN_UM
    row_top = row_y + max(probe_n.height, probe_p.height)
    drawing.rect("NWell", well_x0, row_y - 0.4, well_x1, row_top + 0.4)

    above, top = band_positions(row_top, [f"BN{bit}" for bit in range(bits)])
    pad = via_pad(kit)
    for kind, bit, module in modules:
        module.draw(drawing, cells[f"inv_{kind}"])
        wiring.stub(f"B{bit}", [module.gate_x], module.gate_y, below[f"B{bit}"])
        supply = "VSS" if kind == "n" else "VDD"
        wiring.stub(supply, bar_candidates(module.source_bar, module.source_x, pad), module.source_bar.cy, below[supply])
        wiring.stub(f"BN{bit}", bar_candidates(module.drain_bar, module.drain_x, pad), module.drain_bar.cy,
                    above[f"BN{bit}"])
    wiring.stub("VDD", [tap.cx], tap.cy, below["VDD"])

    return Box(x0, y0, well_x1 + 0.5, top), dict(below, **above)
