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

# An ordinary track stays under Mn_e_w (0.39 um), because a wider one needs 0.24 um of space (Mn.e) beside any
# parallel run of more than 1 um.
TRACK_WIDTH_UM = 0.38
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

# Clearances of the floorplan, each above the kit's spacing rule for the layers it separates
CHANNEL_CLEARANCE_UM = 1.0     # from a channel's outer line to the region beside it
EDGE_CLEARANCE_UM = 0.4        # from the block ring's clearance to the first region
REGION_GAP_UM = 0.6            # between the tail array, the tie strip, the switches and the core ring
TRACK_INSET_UM = 0.2           # from a row's ends to its tracks' ends
SLOT_MARGIN_UM = 0.2           # from the core ring's clearance to the first and last slot
TRACK_OVERHANG_UM = 0.3        # a track's end beyond the line it lands on
WIDE_GAP_UM = 0.3              # between lines or tracks when either is wide (Mn_e is 0.24 um)
LOAD_ROW_GAP_UM = 1.0          # from the core ring to the loads
INVERTER_ROW_GAP_UM = 0.2      # from the loads to the inverters
PIN_LENGTH_UM = 1.0

# CURRENT-CARRYING WIRES
# Magic's extraction gives 9 ohm for every Via1 to Via4 cut and 0.088 ohm/sq for Metal2 to Metal5 (the kit's
# extraction rules), so every wire in the bias current's path is widened and lands through arrays of cuts.
SOURCE_CUTS = 4                               # cuts a level in each pair device's source stack
SOURCE_LINE_WIDTH_UM = 0.44                   # SA and SB on Metal4, doubled on Metal5 over the core
LOAD_PAD_REACH_UM = 0.82                      # Metal1 beyond each load contact pad, for two more rows of Via1
PLATE_NECK_UM = 0.6                           # Metal2 from a load pad to its track, for 1 mA
TAIL_LINE_WIDTH_UM = (0.8, 1.0, 1.4, 2.4, 4.0)   # T0 to T4 in the left channel, doubled on Metal5
TAIL_BAND_WIDTH_UM = (0.6, 0.6, 0.8, 1.2, 2.4)   # T0 to T4 across the switch rows
OUTPUT_LINE_WIDTH_UM = 2.0                    # OUTP and OUTN in the right channel, doubled on Metal5
OUTPUT_TRACK_WIDTH_UM = 1.2                   # OUTP and OUTN over the core's drain rows
SUPPLY_TRACK_WIDTH_UM = 4.0                   # VDD under the loads, out to the VDD pin
VSS_STRAP_WIDTH_UM = 2.0                      # Metal4 straps over the tail array
VSS_STRAP_PITCH_UM = 8.0
VSS_BUS_WIDTH_UM = 3.0                        # Metal3 and Metal4 under the tail array, pinned at both edges

# core rows, bottom to top: each holds one device of every unit, so every row has a single drain net
CORE_ROWS = ("MA1", "MB1", "MB2", "MA2")
SOURCE_LINE = {"SA": 0, "SB": 1}


class LayoutError(ValueError):
    pass


def via(drawing, layer, x, y):
    size = drawing.kit.rule("V1_a" if layer == "Via1" else "Vn_a")
    return drawing.centred(layer, x, y, size, size)


def cut_pitch(kit, layer, count_x, count_y):
    """Centre distance of cuts in an array: the wider spacing holds once it has more than three in both directions."""
    prefix = "V1" if layer == "Via1" else "Vn"
    spacing = kit.rule(f"{prefix}_b1") if count_x > 3 and count_y > 3 else kit.rule(f"{prefix}_b")
    return kit.rule(f"{prefix}_a") + spacing


def cuts_across(length, size, pitch):
    return int((length - size) / pitch + 1e-6) + 1 if length >= size - 1e-9 else 0


def cut_array(drawing, layer, box):
    """Fill box with cuts of the layer, centred, and return their count; every cut lies inside box."""
    kit = drawing.kit
    size = kit.rule("V1_a" if layer == "Via1" else "Vn_a")
    pitch = cut_pitch(kit, layer, 1, 1)
    count_x, count_y = cuts_across(box.width, size, pitch), cuts_across(box.height, size, pitch)
    wide = cut_pitch(kit, layer, count_x, count_y)
    if wide != pitch:
        count_x, count_y = cuts_across(box.width, size, wide), cuts_across(box.height, size, wide)
        if count_x > 3 and count_y > 3:
            pitch = wide
        else:
            count_x, count_y = min(count_x, 3), min(count_y, 3)
    if count_x < 1 or count_y < 1:
        raise LayoutError(f"no {layer} cut fits in {box.width:.3f} x {box.height:.3f} um at ({box.cx:.3f}, {box.cy:.3f})")
    x0 = box.cx - (count_x - 1) * pitch / 2
    y0 = box.cy - (count_y - 1) * pitch / 2
    for column in range(count_x):
        for row in range(count_y):
            via(drawing, layer, x0 + column * pitch, y0 + row * pitch)
    return count_x * count_y


def landing(x, width, y, height, kit):
    """The box of cuts where a line of width crosses a track of height: the endcap of 0.05 um across the track,
    and across the line what is left of it, down to the side enclosure."""
    side = max(kit.rule("Vn_c"), min(kit.rule("Vn_c1"), (width - kit.rule("Vn_a")) / 2))
    return Box(x - width / 2 + side, y - height / 2 + kit.rule("Vn_c1"), x + width / 2 - side,
               y + height / 2 - kit.rule("Vn_c1"))


# PLACED DEVICES

@dataclass
class Module:
    """A MOS PCell placed upright (strap and source bar below) or mirrored (above), with its Metal1 bars."""

    kit: object
    geometry: object
    x: float
    base: float
    mirrored: bool = False
    source_bar_um: float = BAR_HEIGHT_UM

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
        self.bottom_local = self.gate_local - self.gate_pad_height / 2 - kit.rule("M1_b") - self.source_bar_um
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
                                                         bar_low + self.source_bar_um))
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


def stack_bar_um(kit, cuts):
    """Height of a Metal1 bar that holds a column of Via1 cuts with their endcaps."""
    return kit.snap(cuts * kit.rule("V1_a") + (cuts - 1) * kit.rule("V1_b") + 2 * kit.rule("V1_c1"))


# WIRING

class Wiring:
    """Metal2 stubs through the router, Metal3 tracks, Metal4 lines with Metal5 beside them, and via stacks."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.kit = drawing.kit
        self.router = Router(drawing)

    def stub(self, net, candidates, y_from, y_to):
        """A Metal2 stub from a Via1 at y_from to a Via2 at y_to, at the first free x."""
        pad_width, pad_height = STACK_PAD_UM
        if abs(y_to - y_from) < pad_width:
            # too short for a line between two cuts, so one pad holds both
            low, high = sorted((y_from, y_to))
            middle = (low + high) / 2
            low, high = min(low - pad_width / 2, middle - pad_height / 2), max(high + pad_width / 2, middle + pad_height / 2)
            x = self.router.choose(net, candidates, low, high)
            self.drawing.rect("Metal2", x - pad_width / 2, low, x + pad_width / 2, high)
            self.drawing.cut("Via1", x, y_from)
            self.drawing.cut("Via2", x, y_to)
            self.router.verticals.append(Vertical(net, x, low, high))
            return x
        x = self.router.choose(net, candidates, y_from, y_to)
        self.router.vertical(net, x, y_from, y_to)
        return x

    def stack(self, x, y, low, high, cuts=1):
        """Vias from metal level low up to level high at (x, y), a column of cuts a level, with pads between."""
        drawing = self.drawing
        kit = self.kit
        pitch = kit.rule("Vn_a") + kit.rule("Vn_b")
        offsets = [(index - (cuts - 1) / 2) * pitch for index in range(cuts)]
        for level in range(low, high):
            for offset in offsets:
                via(drawing, f"Via{level}", x, y + offset)
        pad_width, pad_height = STACK_PAD_UM
        for level in range(low + 1, high):
            drawing.centred(f"Metal{level}", x, y, pad_width, pad_height + (cuts - 1) * pitch)

    def track(self, net, x0, x1, y, width=TRACK_WIDTH_UM):
        """A Metal3 track of net from x0 to x1; the net names it at the call."""
        return self.drawing.rect("Metal3", x0, y - width / 2, x1, y + width / 2)

    def line(self, net, x, landings, width=LINE_WIDTH_UM, upper=False):
        """A Metal4 line of net at x through Via3 arrays on the tracks of landings, a list of (y, track width).

        With upper, a Metal5 line doubles it, joined by Via4 arrays at the same landings."""
        landings = sorted(landings)
        low = landings[0][0] - landings[0][1] / 2
        high = landings[-1][0] + landings[-1][1] / 2
        self.drawing.rect("Metal4", x - width / 2, low, x + width / 2, high)
        if upper:
            self.drawing.rect("Metal5", x - width / 2, low, x + width / 2, high)
        for y, height in landings:
            box = landing(x, width, y, height, self.kit)
            cut_array(self.drawing, "Via3", box)
            if upper:
                cut_array(self.drawing, "Via4", box)

    def doubled(self, x, width, spans):
        """A Metal5 line over a Metal4 line at x, joined by Via4 arrays at spans, a list of (y, height)."""
        spans = sorted(spans)
        self.drawing.rect("Metal5", x - width / 2, spans[0][0] - spans[0][1] / 2, x + width / 2,
                          spans[-1][0] + spans[-1][1] / 2)
        for y, height in spans:
            cut_array(self.drawing, "Via4", landing(x, width, y, height, self.kit))

    def plate(self, pad, y_track, track_width):
        """Metal2 from a Metal1 pad to a Metal3 track through Via1 and Via2 arrays, full width over the pad and the
        track and a neck between, so that it crosses the tracks in its way on little area."""
        kit = self.kit
        enclosure = kit.rule("V1_c1")
        x0, x1 = pad.x0 + enclosure, pad.x1 - enclosure
        track = Box(x0, y_track - track_width / 2, x1, y_track + track_width / 2)
        over = Box(x0, pad.y0, x1, pad.y1)
        self.drawing.box("Metal2", over)
        self.drawing.box("Metal2", track)
        low, high = sorted((pad.cy, y_track))
        self.drawing.rect("Metal2", pad.cx - PLATE_NECK_UM / 2, low, pad.cx + PLATE_NECK_UM / 2, high)
        cut_array(self.drawing, "Via1", over.grown(-enclosure))
        cut_array(self.drawing, "Via2", track.grown(-enclosure))


def spaced(start, nets, widths, width, pitch):
    """Centres of lines or tracks laid from start, each of its own width: an output keeps OUTPUT_SPACE_UM to its
    neighbours, a wide one WIDE_GAP_UM, and the rest the ordinary pitch. Returns them with the far edge."""
    positions = {}
    edge = start
    previous = None
    for net in nets:
        own = widths.get(net, width)
        if previous is not None:
            if net in OUTPUTS or previous in OUTPUTS:
                edge += OUTPUT_SPACE_UM
            elif max(own, widths.get(previous, width)) > width:
                edge += WIDE_GAP_UM
            else:
                edge += pitch - width
        positions[net] = edge + own / 2
        edge += own
        previous = net
    return positions, edge


def band_positions(base, nets, widths=None):
    """Track centres of a band whose lowest track edge sits BAND_CLEARANCE_UM above base, and the band's top.

    widths gives a track's width where it is not TRACK_WIDTH_UM. An output track keeps OUTPUT_SPACE_UM to its
    neighbours, because what it couples to adds to the output pole."""
    positions, edge = spaced(base + BAND_CLEARANCE_UM, nets, widths or {}, TRACK_WIDTH_UM, TRACK_PITCH_UM)
    return positions, edge + BAND_CLEARANCE_UM


def channel_positions(start, nets, widths):
    """Line centres of a channel from start, left to right, and its right edge."""
    return spaced(start, nets, widths, LINE_WIDTH_UM, LINE_PITCH_UM)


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
        floorplan = Floorplan(design, kit, out_dir)
        floorplan.draw()
        floorplan.write(target, regions_path)
    except RuntimeError as error:
        raise LayoutError(f"the block cannot be drawn: {error}") from None
    return target


class Floorplan:
    """Cell vga, bottom to top: VSS bus, tail array, tie, switches, pair core, loads and inverters, in a p+ ring.

    The left channel carries VSS, IREF, the inputs and the tail nets on Metal4; the right channel the outputs,
    VDD and the bits."""

    def __init__(self, design, kit, out_dir):
        self.design = design
        self.kit = kit
        self.out_dir = Path(out_dir)
        self.bits = len(CELL_WEIGHTS)
        self.drawing = Drawing(kit, VGA_CELL)
        self.wiring = Wiring(self.drawing)
        self.regions = {}
        self.pad = via_pad(kit)

    def draw(self):
        self.load_cells()
        self.plan_x()
        self.plan_y()
        self.draw_core()
        self.draw_switches()
        self.draw_source_lines()
        self.draw_tail_array()
        self.draw_core_tracks()
        self.draw_band_tracks()
        self.draw_loads_and_inverters()
        self.draw_left_lines()
        self.draw_right_lines()
        self.draw_ring_and_bus()
        self.draw_pins()

    # PCELLS

    def load_cells(self):
        design = self.design
        unit = design.unit
        pair, switch, tail = unit["MA1"], unit["MSA"], unit["MT"]
        self.tail_fingers = 2 * TAIL_COLUMNS + 2
        self.groups = {f"T{bit}": tail.ng // 2 * weight for bit, weight in enumerate(CELL_WEIGHTS)}
        self.groups["MREF"] = design.mref.ng // 2
        load = design.load
        inverter_n, inverter_p = design.inverter["MN"], design.inverter["MP"]
        variants = [
            mos_variant("pair", pair.model, pair.w_um, pair.l_um, pair.ng),
            mos_variant("switch", switch.model, 2 * switch.finger_um, switch.l_um, 2),
            mos_variant("tail_row", tail.model, tail.finger_um * self.tail_fingers, tail.l_um, self.tail_fingers),
            mos_variant("inv_n", inverter_n.model, inverter_n.w_um, inverter_n.l_um, inverter_n.ng),
            mos_variant("inv_p", inverter_p.model, inverter_p.w_um, inverter_p.l_um, inverter_p.ng),
            {"name": "load_segment", "pcell": "rppd",
             "params": {"w": f"{load.w_um / LOAD_SEGMENTS:g}u", "l": f"{load.l_um:g}u", "b": str(load.b)}},
            {"name": "well_tap", "pcell": "ntap1", "params": {"w": f"{TAP_UM:g}u", "l": f"{TAP_UM:g}u"}},
        ]
        devices_gds = run_pcells(self.kit, variants, self.out_dir / "block_devices")
        cells = read_cells(devices_gds)
        for variant in variants:
            if variant["name"] not in cells:
                raise LayoutError(f"{devices_gds} lacks device cell {variant['name']}")
        self.cells = cells
        self.geometry = {name: device_geometry(cells[name], self.kit) for name in ("pair", "switch", "inv_n", "inv_p")}
        self.tail_geometry = tail_row_geometry(cells["tail_row"], self.kit, self.tail_fingers)
        self.source_bar = stack_bar_um(self.kit, SOURCE_CUTS)

    # X PLAN

    def plan_x(self):
        kit = self.kit
        bits = self.bits
        self.slots = slot_plan(bits)
        self.pitch = kit.snap(self.geometry["pair"].width_um + DEVICE_GAP_UM)
        self.tail_x0 = BLOCK_MARGIN_UM + RING_WIDTH_UM + RING_CLEARANCE_UM + EDGE_CLEARANCE_UM
        self.tail_x1 = self.tail_x0 + self.tail_geometry.width

        self.left_nets = ["VSS", "IREF", "INP", "INN"] + [f"T{bit}" for bit in range(bits)]
        self.left_widths = {f"T{bit}": TAIL_LINE_WIDTH_UM[bit] for bit in range(bits)}
        positions, left_edge = channel_positions(self.tail_x0 + CHANNEL_CLEARANCE_UM - LINE_WIDTH_UM / 2,
                                                 self.left_nets, self.left_widths)
        self.channel_left = {net: kit.snap(x) for net, x in positions.items()}
        self.left_channel_x1 = left_edge

        self.core_ring_x0 = kit.snap(left_edge + CHANNEL_CLEARANCE_UM)
        slots_x0 = kit.snap(self.core_ring_x0 + RING_WIDTH_UM + RING_CLEARANCE_UM + SLOT_MARGIN_UM)
        self.slot_x = [slots_x0 + index * self.pitch for index in range(len(self.slots))]
        self.slots_x1 = self.slot_x[-1] + self.geometry["pair"].width_um
        self.core_ring_x1 = self.slots_x1 + SLOT_MARGIN_UM + RING_CLEARANCE_UM + RING_WIDTH_UM

        # the VSS line runs between the two output lines
        self.right_nets = (["OUTP", "VSS", "OUTN", "VDD"] + [f"B{bit}" for bit in range(bits)]
                           + [f"BN{bit}" for bit in range(bits)])
        self.right_widths = {net: OUTPUT_LINE_WIDTH_UM for net in OUTPUTS}
        positions, right_edge = channel_positions(self.core_ring_x1 + CHANNEL_CLEARANCE_UM, self.right_nets,
                                                  self.right_widths)
        self.channel_right = {net: kit.snap(x) for net, x in positions.items()}
        self.right_channel_x1 = right_edge

    def left_end(self, net):
        """The left end of a track that lands on the left channel's line of net."""
        return self.channel_left[net] - self.left_widths.get(net, LINE_WIDTH_UM) / 2 - TRACK_OVERHANG_UM

    def right_end(self, net):
        return self.channel_right[net] + self.right_widths.get(net, LINE_WIDTH_UM) / 2 + TRACK_OVERHANG_UM

    # Y PLAN, bottom to top

    def plan_y(self):
        kit = self.kit
        y = BLOCK_MARGIN_UM + RING_WIDTH_UM + RING_CLEARANCE_UM + EDGE_CLEARANCE_UM
        self.bus_y = kit.snap(y + VSS_BUS_WIDTH_UM / 2)
        y += VSS_BUS_WIDTH_UM + BAND_CLEARANCE_UM
        self.tail_base = kit.snap(y)
        self.tail_pitch = kit.snap(self.tail_geometry.height + ROW_GAP_UM)
        strips = self.tail_geometry.strips
        duo_pitch = strips[3].cx - strips[1].cx
        self.tail_rows, self.tail_assignment = tail_plan(self.groups, TAIL_COLUMNS,
                                                         row_weight=self.tail_pitch / duo_pitch)
        floor_tie = BLOCK_MARGIN_UM + RING_WIDTH_UM
        self.row_bases, self.tail_ties = tail_row_bases(kit, self.tail_geometry, self.tail_base, self.tail_rows + 2,
                                                        self.tail_pitch, floor_tie)
        y = self.row_bases[-1] + self.tail_pitch
        self.tail_top = y - ROW_GAP_UM
        self.tie_y = kit.snap(y + REGION_GAP_UM + RING_WIDTH_UM / 2)
        self.switch_bottom = self.tie_y + RING_WIDTH_UM / 2 + REGION_GAP_UM

    # CORE

    def draw_core(self):
        """Six rows of pair devices, the four of CORE_ROWS between two dummy lines, each below its band of tracks."""
        kit = self.kit
        self.switch_plan()
        self.core_ring_y0 = kit.snap(self.switch_top + REGION_GAP_UM)
        y = self.core_ring_y0 + RING_WIDTH_UM + RING_CLEARANCE_UM
        self.core_bands = []
        self.core_modules = []  # (row name or None for a dummy line, module, slot)
        probe = Module(kit, self.geometry["pair"], 0, 0, source_bar_um=self.source_bar)
        row_names = [None] + list(CORE_ROWS) + [None]
        widths = {net: OUTPUT_TRACK_WIDTH_UM for net in OUTPUTS}
        for index, name in enumerate(row_names):
            below = ["VSS"]
            if index > 0:
                previous = row_names[index - 1]
                below = ([UNIT_DEVICES[previous][0]] if previous is not None else []) + ["VSS"]
            if name is not None:
                below.append(UNIT_DEVICES[name][1])
            positions, y = band_positions(y, below, widths)
            self.core_bands.append(positions)
            for slot in range(len(self.slots)):
                device = name if self.slots[slot] is not None else None
                module = Module(kit, self.geometry["pair"], self.slot_x[slot], y, source_bar_um=self.source_bar)
                self.core_modules.append((device, module, slot))
            y += probe.height
        positions, y = band_positions(y, ["VSS"])
        self.core_bands.append(positions)
        self.core_ring_y1 = kit.snap(y + RING_CLEARANCE_UM)
        self.core_inner = Box(self.core_ring_x0 + RING_WIDTH_UM, self.core_ring_y0 + RING_WIDTH_UM,
                              self.core_ring_x1 - RING_WIDTH_UM, self.core_ring_y1)

        for name, module, slot in self.core_modules:
            module.draw(self.drawing, self.cells["pair"], dummy=name is None)
        for name, module, slot in self.switch_modules:
            module.draw(self.drawing, self.cells["switch"], full_drain_bar=True, dummy=self.slots[slot] is None)

        # CORE WIRING
        wiring = self.wiring
        self.unit_of_slot = {}
        counters = {}
        for slot, bit in enumerate(self.slots):
            if bit is not None:
                self.unit_of_slot[slot] = (bit, counters.get(bit, 0))
                counters[bit] = counters.get(bit, 0) + 1
        self.source_points = {}  # (slot, SA or SB) -> (x, [(y, height) of the core's stacks], [y of the switches'])
        stack_height = STACK_PAD_UM[1] + (SOURCE_CUTS - 1) * (kit.rule("Vn_a") + kit.rule("Vn_b"))
        columns = len(self.slots)
        for index, (name, module, slot) in enumerate(self.core_modules):
            row = index // columns
            below, above = self.core_bands[row], self.core_bands[row + 1]
            if name is None:
                dummy_stubs(wiring, module, below["VSS"], above["VSS"], self.pad)
                continue
            drain, gate, source, _ = UNIT_DEVICES[name]
            wiring.stub(gate, [module.gate_x], module.gate_y, below[gate])
            wiring.stub(drain, bar_candidates(module.drain_bar, module.drain_x, self.pad), module.drain_bar.cy,
                        above[drain])
            x_source = module.source_x[0] if SOURCE_LINE[source] == 0 else module.source_x[-1]
            wiring.stack(x_source, module.source_bar.cy, 1, 4, cuts=SOURCE_CUTS)
            point = self.source_points.setdefault((slot, source), (x_source, [], []))
            point[1].append((module.source_bar.cy, stack_height))

    # SWITCHES

    def switch_plan(self):
        """Rows of switch halves under the core, each role with its bands of tail, VSS and gate tracks."""
        kit = self.kit
        bits = self.bits
        switch = self.design.unit["MSA"]
        switch_rows = switch.ng // 2
        probe = Module(kit, self.geometry["switch"], 0, 0)
        self.switch_modules = []  # (role, module, slot)
        self.band_tracks = {}
        self.band_widths = {f"T{bit}": TAIL_BAND_WIDTH_UM[bit] for bit in range(bits)}
        y = self.switch_bottom
        for role, gate in (("MSB", "BN"), ("MSA", "B")):
            if role == "MSA":
                # a tie strip between the roles keeps the middle rows within LU_b of a tie
                clearance = kit.rule("M1_e")
                self.switch_tie_y = kit.snap(y - ROW_GAP_UM + clearance + RING_WIDTH_UM / 2)
                y = self.switch_tie_y + RING_WIDTH_UM / 2 + clearance
            band_nets = [f"T{bit}" for bit in range(bits)] + ["VSS"] + [f"{gate}{bit}" for bit in range(bits)]
            placed = 0
            while placed < switch_rows:
                if switch_rows - placed >= 2:
                    row = [Module(kit, self.geometry["switch"], self.slot_x[slot], y, mirrored=True)
                           for slot in range(len(self.slots))]
                    self.switch_modules += [(role, module, slot) for slot, module in enumerate(row)]
                    y += probe.height
                    placed += 1
                positions, y = band_positions(y, band_nets, self.band_widths)
                self.band_tracks.setdefault(role, []).append(positions)
                row = [Module(kit, self.geometry["switch"], self.slot_x[slot], y) for slot in range(len(self.slots))]
                self.switch_modules += [(role, module, slot) for slot, module in enumerate(row)]
                y += probe.height + ROW_GAP_UM
                placed += 1
        self.switch_top = y

    def draw_switches(self):
        wiring = self.wiring

        # the tie strip reaches VSS through a stack under the left channel's VSS line
        x_line = self.channel_left["VSS"]
        draw_tie(self.drawing, x_line - self.pad / 2, self.slots_x1, self.switch_tie_y)
        wiring.stack(x_line, self.switch_tie_y, 1, 4)

        for role, module, slot in self.switch_modules:
            positions = nearest_band(self.band_tracks[role], module)
            if self.slots[slot] is None:
                dummy_stubs(wiring, module, positions["VSS"], positions["VSS"], self.pad)
                continue
            bit = self.slots[slot]
            drain, gate, source, _ = UNIT_DEVICES[role]
            gate_net = f"{gate}{bit}"
            wiring.stub(gate_net, [module.gate_x], module.gate_y, positions[gate_net])
            for x_source in module.source_x:
                wiring.stub(f"T{bit}", bar_candidates(module.source_bar, [x_source], self.pad), module.source_bar.cy,
                            positions[f"T{bit}"])
            x_drain = module.source_x[0] if SOURCE_LINE[drain] == 0 else module.source_x[-1]
            wiring.stack(x_drain, module.drain_bar.cy, 1, 4)
            self.source_points[(slot, drain)][2].append(module.drain_bar.cy)
        self.regions["switches"] = Box(self.slot_x[0], self.switch_bottom, self.slots_x1, self.switch_top)

    def draw_source_lines(self):
        """Each unit's SA and SB on Metal4 from its switches through the core, doubled on Metal5 across the core.

        The stacks carry the Via3 cuts, so the lines draw none of their own."""
        width = SOURCE_LINE_WIDTH_UM
        for (slot, net), (x, core, switches) in self.source_points.items():
            ends = [y - height / 2 for y, height in core] + [y + height / 2 for y, height in core]
            ends += [y - STACK_PAD_UM[1] / 2 for y in switches] + [y + STACK_PAD_UM[1] / 2 for y in switches]
            self.drawing.rect("Metal4", x - width / 2, min(ends), x + width / 2, max(ends))
            self.wiring.doubled(x, width, core)

    # TAIL ARRAY

    def draw_tail_array(self):
        kit = self.kit
        wiring = self.wiring
        self.tail_modules = []
        for row, base in enumerate(self.row_bases):
            names = None
            if 0 < row <= self.tail_rows:
                names = [self.tail_assignment.get((row - 1, column)) for column in range(TAIL_COLUMNS)]
            self.tail_modules.append(draw_tail_row(self.drawing, wiring, kit, self.cells["tail_row"],
                                                   self.tail_geometry, self.tail_x0, base, names))
        self.regions["tail array"] = Box(self.tail_x0, self.tail_base, self.tail_x1, self.tail_top)
        for module in self.tail_modules:
            for net, y_track in module.items():
                wiring.track(net, self.tail_x0 + TRACK_INSET_UM, self.tail_x1 - TRACK_INSET_UM, y_track)

        # VSS STRAPS from every row's VSS track down to the bus
        vss_tracks = [module["VSS"] for module in self.tail_modules]
        top = max(vss_tracks) + TRACK_WIDTH_UM / 2
        first = self.left_channel_x1 + CHANNEL_CLEARANCE_UM + VSS_STRAP_WIDTH_UM / 2
        last = self.tail_x1 - SLOT_MARGIN_UM - VSS_STRAP_WIDTH_UM / 2
        count = max(1, int((last - first) / VSS_STRAP_PITCH_UM + 1e-6) + 1)
        step = (last - first) / (count - 1) if count > 1 else 0.0
        self.strap_x = [kit.snap(first + index * step) for index in range(count)]
        for x in self.strap_x:
            self.drawing.rect("Metal4", x - VSS_STRAP_WIDTH_UM / 2, self.bus_y - VSS_BUS_WIDTH_UM / 2,
                              x + VSS_STRAP_WIDTH_UM / 2, top)
            for y_track in vss_tracks:
                cut_array(self.drawing, "Via3", landing(x, VSS_STRAP_WIDTH_UM, y_track, TRACK_WIDTH_UM, kit))

        # TIES inside the array, each under a row's VSS bar, and between the array and the switches
        for y_tie in self.tail_ties:
            draw_tie(self.drawing, self.tail_x0, self.tail_x1, y_tie)
        draw_tie(self.drawing, self.tail_x0, self.tail_x1, self.tie_y)
        for x_tie in (self.tail_x0 + TAP_UM / 2, (self.tail_x0 + self.tail_x1) / 2, self.tail_x1 - TAP_UM / 2):
            wiring.stack(x_tie, self.tie_y, 1, 3)
        wiring.track("VSS", self.tail_x0, self.tail_x1, self.tie_y)

    # CORE TRACKS AND RING

    def draw_core_tracks(self):
        wiring = self.wiring
        _, self.core_ring_middle = draw_ring(self.drawing, self.core_inner)
        self.regions["pair core"] = self.core_inner
        self.core_tracks = {}
        for positions in self.core_bands:
            for net, y_track in positions.items():
                self.core_tracks.setdefault(net, []).append(y_track)
        ring = self.core_ring_middle

        # a tie strip under the middle band's VSS track, joined to the ring at both ends, keeps every pair
        # device within the kit's 20 um of a substrate tie (LU.b)
        middle_band = self.core_bands[len(self.core_bands) // 2]
        draw_tie(self.drawing, self.core_inner.x0, self.core_inner.x1, middle_band["VSS"])

        for y_track in self.core_tracks["VSS"]:
            wiring.track("VSS", self.left_end("VSS"), self.right_end("VSS"), y_track)
            for x_ring in (ring.x0, ring.x1):
                wiring.stack(x_ring, y_track, 1, 3)
        for net in ("INP", "INN"):
            for y_track in self.core_tracks[net]:
                wiring.track(net, self.left_end(net), self.slots_x1, y_track)
        for net in OUTPUTS:
            for y_track in self.core_tracks[net]:
                wiring.track(net, self.slot_x[1], self.right_end(net), y_track, OUTPUT_TRACK_WIDTH_UM)

    def draw_band_tracks(self):
        for bands in self.band_tracks.values():
            for positions in bands:
                for net, y_track in positions.items():
                    width = self.band_widths.get(net, TRACK_WIDTH_UM)
                    if net.startswith("T"):
                        self.wiring.track(net, self.left_end(net), self.slots_x1, y_track, width)
                    elif net == "VSS":
                        self.wiring.track(net, self.left_end(net), self.right_end(net), y_track)
                    else:
                        self.wiring.track(net, self.slot_x[0], self.right_end(net), y_track)

    # LOADS AND INVERTERS

    def draw_loads_and_inverters(self):
        """The loads above the core's right end, next to the output lines, and the inverters above them."""
        kit = self.kit
        side_y = kit.snap(self.core_ring_y1 + RING_WIDTH_UM + LOAD_ROW_GAP_UM)
        segment = cell_bounds(self.cells["load_segment"])
        loads_width = len(LOAD_ORDER) * (segment.width + LOAD_GAP_UM) - LOAD_GAP_UM
        self.load_box, self.load_tracks = draw_loads(self.drawing, self.wiring, kit, self.cells["load_segment"],
                                                     self.core_ring_x1 - loads_width, side_y)
        self.regions["loads"] = self.load_box
        self.inverter_box, self.inverter_tracks = draw_inverters(self.drawing, self.wiring, kit, self.cells,
                                                                 self.geometry, self.slot_x[0],
                                                                 self.load_box.y1 + INVERTER_ROW_GAP_UM, self.bits)
        self.regions["inverters"] = self.inverter_box
        for net, y_track in self.load_tracks.items():
            name = "VSS" if net == "VSS_low" else net
            if name == "VDD":
                continue
            self.wiring.track(name, self.load_box.x0 - TRACK_OVERHANG_UM, self.right_end(name), y_track,
                              LOAD_TRACK_WIDTHS.get(net, TRACK_WIDTH_UM))
        for net, y_track in self.inverter_tracks.items():
            self.wiring.track(net, self.inverter_box.x0 - TRACK_OVERHANG_UM, self.right_end(net), y_track)

    # LINES

    def draw_left_lines(self):
        left = {net: [] for net in self.left_nets}
        for module in self.tail_modules:
            for net, y_track in module.items():
                if net in left:
                    left[net].append((y_track, TRACK_WIDTH_UM))
        for bands in self.band_tracks.values():
            for positions in bands:
                for net, y_track in positions.items():
                    if net in left:
                        left[net].append((y_track, self.band_widths.get(net, TRACK_WIDTH_UM)))
        left["VSS"] += [(y, TRACK_WIDTH_UM) for y in self.core_tracks["VSS"] + [self.tie_y]]
        for net in ("INP", "INN"):
            left[net] += [(y, TRACK_WIDTH_UM) for y in self.core_tracks[net]]
        for net, landings in left.items():
            self.wiring.line(net, self.channel_left[net], landings, self.left_widths.get(net, LINE_WIDTH_UM),
                             upper=net.startswith("T"))

    def draw_right_lines(self):
        bits = self.bits
        load, inverter = self.load_tracks, self.inverter_tracks
        right = {net: [] for net in self.right_nets}
        for net in OUTPUTS:
            right[net] = [(y, OUTPUT_TRACK_WIDTH_UM) for y in self.core_tracks[net]]
            right[net].append((load[net], LOAD_TRACK_WIDTHS[net]))
        band_vss = [positions["VSS"] for bands in self.band_tracks.values() for positions in bands]
        right["VSS"] = [(y, TRACK_WIDTH_UM) for y in self.core_tracks["VSS"] + band_vss
                        + [load["VSS"], load["VSS_low"], inverter["VSS"]]]
        right["VDD"] = [(load["VDD"], SUPPLY_TRACK_WIDTH_UM), (inverter["VDD"], TRACK_WIDTH_UM)]
        for bit in range(bits):
            for gate, role in (("B", "MSA"), ("BN", "MSB")):
                net = f"{gate}{bit}"
                right[net] = [(positions[net], TRACK_WIDTH_UM) for positions in self.band_tracks[role]]
                right[net].append((inverter[net], TRACK_WIDTH_UM))
        for net, landings in right.items():
            self.wiring.line(net, self.channel_right[net], landings, self.right_widths.get(net, LINE_WIDTH_UM),
                             upper=net in OUTPUTS)

    # BLOCK RING AND VSS BUS

    def draw_ring_and_bus(self):
        kit = self.kit
        block_x1 = (max(self.tail_x1, self.right_channel_x1 + REGION_GAP_UM, self.inverter_box.x1)
                    + RING_CLEARANCE_UM + EDGE_CLEARANCE_UM)
        block_top = self.inverter_box.y1 + RING_CLEARANCE_UM
        block_inner = Box(BLOCK_MARGIN_UM + RING_WIDTH_UM, BLOCK_MARGIN_UM + RING_WIDTH_UM, block_x1, block_top)
        _, middle = draw_ring(self.drawing, block_inner)
        self.regions["block ring"] = block_inner.grown(RING_WIDTH_UM)
        self.width = kit.snap(block_inner.x1 + RING_WIDTH_UM + BLOCK_MARGIN_UM)
        self.height = kit.snap(block_inner.y1 + RING_WIDTH_UM + BLOCK_MARGIN_UM)

        # the bus on Metal3 and Metal4 from edge to edge, joined where the straps and the pins meet it
        y0, y1 = self.bus_y - VSS_BUS_WIDTH_UM / 2, self.bus_y + VSS_BUS_WIDTH_UM / 2
        for layer in ("Metal3", "Metal4"):
            self.drawing.rect(layer, 0.0, y0, self.width, y1)
        joints = self.strap_x + [PIN_LENGTH_UM, self.width - PIN_LENGTH_UM]
        for x in joints:
            cut_array(self.drawing, "Via3", landing(x, VSS_STRAP_WIDTH_UM, self.bus_y, VSS_BUS_WIDTH_UM, kit))
        for x_ring in (middle.x0, middle.x1):
            self.wiring.stack(x_ring, self.bus_y, 1, 3, cuts=3)

    # PINS, in the netlist's port order

    def draw_pins(self):
        wiring = self.wiring
        middle_row = self.tail_modules[len(self.tail_modules) // 2]
        left_pins = {"IREF": middle_row["IREF"], "INP": self.core_tracks["INP"][0],
                     "INN": self.core_tracks["INN"][-1]}
        for net, y_pin in left_pins.items():
            wiring.track(net, 0.0, self.channel_left[net] + LINE_WIDTH_UM / 2 + TRACK_OVERHANG_UM, y_pin)
        right_pins = {"VDD": self.load_tracks["VDD"]}
        for bit in range(self.bits):
            right_pins[f"B{bit}"] = self.inverter_tracks[f"B{bit}"]
        wiring.track("VDD", self.load_box.x0 - TRACK_OVERHANG_UM, self.width, self.load_tracks["VDD"],
                     SUPPLY_TRACK_WIDTH_UM)
        for net, y_pin in right_pins.items():
            if net != "VDD":
                wiring.track(net, self.channel_right[net], self.width, y_pin)
        # the outputs are pinned on their load tracks, since a track to the edge would only load them
        output_pins = {net: (self.load_box.x1 - PIN_LENGTH_UM + TRACK_OVERHANG_UM, self.load_tracks[net])
                       for net in OUTPUTS}
        pins = []
        for net in VGA_PORTS:
            if net == "VSS":
                pins.append((net, 0.0, self.bus_y))
            elif net in left_pins:
                pins.append((net, 0.0, left_pins[net]))
            elif net in output_pins:
                pins.append((net, *output_pins[net]))
            else:
                pins.append((net, self.width - PIN_LENGTH_UM, right_pins[net]))
        # VSS is pinned at both ends of its bus, so the level above can feed it from either side
        pins.append(("VSS", self.width - PIN_LENGTH_UM, self.bus_y))
        for net, x_pin, y_pin in pins:
            self.drawing.rect("Metal3.pin", x_pin, y_pin - TRACK_WIDTH_UM / 2, x_pin + PIN_LENGTH_UM,
                              y_pin + TRACK_WIDTH_UM / 2)
            self.drawing.label("Metal3.text", net, x_pin + PIN_LENGTH_UM / 2, y_pin)
        self.drawing.rect("prBoundary", 0, 0, self.width, self.height)

    def write(self, target, regions_path):
        library = gdstk.Library(VGA_CELL, unit=1e-6, precision=1e-9)
        used = {self.cells[name] for name in ("pair", "switch", "tail_row", "inv_n", "inv_p", "load_segment",
                                              "well_tap")}
        library.add(self.drawing.cell, *sorted(used, key=lambda cell: cell.name))
        library.write_gds(str(target))
        regions_path.write_text(json.dumps({
            "cell": VGA_CELL, "gds": target.name,
            "regions": [{"name": name, "box": [round(v, 3) for v in (box.x0, box.y0, box.x1, box.y1)]}
                        for name, box in self.regions.items()],
        }, indent=1) + "\n")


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


def tail_row_bases(kit, geometry, base, rows, pitch, floor_tie):
    """Bases of the tail array's rows from base up, and the centres of the tie strips between them.

    A row whose Activ lies farther than LU_b from the ties below it (the block ring's top edge at floor_tie and
    the strips so far) gets a strip above it, as many rows up as the reach allows, unless the strip over the
    array reaches it. A strip's Metal1 abuts the VSS bar of the row above it."""
    reach = kit.rule("LU_b")
    clearance = kit.rule("M1_e")
    activ_low = -geometry.bottom_local
    activ_high = activ_low + geometry.activ.height
    rows_under_strip = math.floor((reach - geometry.height - clearance + activ_low) / pitch + 1e-9)
    if rows_under_strip < 0:
        raise LayoutError(f"a tail row of {geometry.height:.2f} um keeps its Activ within {reach:g} um (LU_b) "
                          "of no tie strip above it")
    bases, ties = [], []
    tie_top = floor_tie
    y = base
    row = 0
    while row < rows:
        if y + activ_high - tie_top <= reach + 1e-9:
            bases.append(kit.snap(y))
            y += pitch
            row += 1
            continue
        over_array = y + (rows - row) * pitch + REGION_GAP_UM
        if over_array - (y + activ_low) <= reach + 1e-9:
            bases += [kit.snap(y + index * pitch) for index in range(rows - row)]
            break
        count = min(rows_under_strip, rows - row - 2) + 1
        if count < 1:
            raise LayoutError(f"tail row {row} lies farther than {reach:g} um (LU_b) from every tie")
        bases += [kit.snap(y + index * pitch) for index in range(count)]
        strip_low = y + (count - 1) * pitch + geometry.height + clearance
        ties.append(kit.snap(strip_low + RING_WIDTH_UM / 2))
        y = kit.snap(strip_low + RING_WIDTH_UM)
        tie_top = y
        row += count
    return bases, ties


TAIL_TRACKS = ("VSS", "IREF", "T0", "T1", "T2", "T3", "T4")
STRIP_OVERLAP_UM = 0.1   # a drain strip's extension reaches this far back into the PCell's own strip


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
        drawing.rect("Metal1", strip.x0, strip.y1 - STRIP_OVERLAP_UM, strip.x1, drain_y)
        drawing.centred("Metal1", strip.cx, drain_y, geometry.pad, BAR_HEIGHT_UM)
        net = "VSS" if name is None else ("IREF" if name == "MREF" else name)
        wiring.stub(net, [strip.cx], drain_y, tracks[net])
    return tracks


# LOADS

LOAD_TRACK_WIDTHS = {"VDD": SUPPLY_TRACK_WIDTH_UM, "OUTP": 1.2, "OUTN": 1.2}


def draw_loads(drawing, wiring, kit, cell, x0, y0):
    """The two loads as interleaved segments, a dummy at each side; supply below, outputs above.

    Each segment end reaches its track through a Metal2 plate with arrays of cuts, because a segment carries
    half an output's current."""
    bounds = cell_bounds(cell)
    pads = contact_pads(cell, kit)
    if len(pads) != 2:
        raise LayoutError(f"load segment cell {cell.name} has {len(pads)} Metal1 terminals, not 2")
    low_tracks, segment_y = band_positions(y0, ["VSS_low", "VDD"], LOAD_TRACK_WIDTHS)
    dy = kit.snap(segment_y - bounds.y0)
    top_tracks, top = band_positions(bounds.y1 + dy, ["OUTN", "VSS", "OUTP"], LOAD_TRACK_WIDTHS)
    segment_pitch = bounds.width + LOAD_GAP_UM
    x1 = x0
    for index, net in enumerate(LOAD_ORDER):
        dx = kit.snap(x0 - bounds.x0 + index * segment_pitch)
        drawing.place(cell, dx, dy)
        low_pad, high_pad = (pad.moved(dx, dy) for pad in pads)
        top_net = "VSS" if net is None else net
        low_net = "VSS_low" if net is None else "VDD"
        high_pad = drawing.rect("Metal1", high_pad.x0, high_pad.y0, high_pad.x1, high_pad.y1 + LOAD_PAD_REACH_UM)
        low_pad = drawing.rect("Metal1", low_pad.x0, low_pad.y0 - LOAD_PAD_REACH_UM, low_pad.x1, low_pad.y1)
        wiring.plate(high_pad, top_tracks[top_net], LOAD_TRACK_WIDTHS.get(top_net, TRACK_WIDTH_UM))
        wiring.plate(low_pad, low_tracks[low_net], LOAD_TRACK_WIDTHS.get(low_net, TRACK_WIDTH_UM))
        x1 = dx + bounds.x1
    return Box(x0, y0, x1, top), dict(low_tracks, **top_tracks)


# INVERTERS

INVERTER_GAP_X_UM = 0.8    # between inverter devices of one kind
TAP_GAP_UM = 0.6           # from the last PMOS to the well tap
WELL_SPAN_UM = 0.4         # NWell beyond the PMOS row, above and below
INVERTER_MARGIN_UM = 0.5   # from the well to the inverters' region edge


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
        x += geometry["inv_n"].width_um + INVERTER_GAP_X_UM
    x += INVERTER_GAP_UM
    well_x0 = x - NWELL_MARGIN_UM - kit.rule("NW_c")
    for bit in range(bits):
        module = Module(kit, geometry["inv_p"], x, row_y)
        modules.append(("p", bit, module))
        x += geometry["inv_p"].width_um + INVERTER_GAP_X_UM
    tap_cell = cells["well_tap"]
    tap_bounds = cell_bounds(tap_cell)
    tap_x = kit.snap(x + TAP_GAP_UM - tap_bounds.x0)
    tap_y = kit.snap(row_y + probe_p.height / 2 - tap_bounds.cy)
    drawing.place(tap_cell, tap_x, tap_y)
    tap = tap_bounds.moved(tap_x, tap_y)
    well_x1 = tap.x1 + NWELL_MARGIN_UM
    row_top = row_y + max(probe_n.height, probe_p.height)
    drawing.rect("NWell", well_x0, row_y - WELL_SPAN_UM, well_x1, row_top + WELL_SPAN_UM)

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

    return Box(x0, y0, well_x1 + INVERTER_MARGIN_UM, top), dict(below, **above)
