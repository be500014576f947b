import math
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from ..kit import load_kit
from ..sizing_file import UNIT_CELL, UNIT_DEVICES
from .geometry import Box, Drawing, layer_boxes, read_cells, run_pcells

# Poly contact clearance to Activ that the kit's DRC deck accepts for a strap below the fingers
GATE_CONTACT_CLEARANCE_UM = 0.34

TRACK_WIDTH_UM = 0.4
TRACK_PITCH_UM = 0.8
VERTICAL_WIDTH_UM = 0.28
BAR_HEIGHT_UM = 0.3
DRAIN_BAR_GAP_UM = 0.25
ROW_MARGIN_UM = 0.4
RING_WIDTH_UM = 0.36
RING_CLEARANCE_UM = 0.4
CELL_MARGIN_UM = 1.0
DEVICE_GAP_UM = 0.9
CONTACT_PITCH_UM = 0.5

# ROWS AND BANDS, bottom to top
ROWS = (("MT",), ("MSA", "MSB"), ("MA1", "MB1", "MB2", "MA2"))
BANDS = (
    ("VSS", "VBN"),
    ("T", "BN", "B"),
    ("SB", "SA", "INN", "INP"),
    ("OUTN", "VSS", "OUTP"),
)
EDGE_NETS = ("OUTP", "OUTN", "INP", "INN", "B", "BN", "VBN", "VSS")


@dataclass
class DeviceGeometry:
    activ: Box
    fingers: list
    sources: list
    drains: list
    width_um: float


def unique_boxes(cell, kit, layer):
    """A PCell's boxes on one layer, each once and left to right: the PMOS cell repeats its gate and strips."""
    return sorted(set(layer_boxes(cell, kit, layer)), key=lambda box: (box.x0, box.y0))


def device_geometry(cell, kit):
    activ_boxes = unique_boxes(cell, kit, "Activ")
    if not activ_boxes:
        raise RuntimeError(f"device cell {cell.name} has no Activ")
    activ = max(activ_boxes, key=lambda box: box.width * box.height)
    fingers = unique_boxes(cell, kit, "GatPoly")
    strips = unique_boxes(cell, kit, "Metal1")
    if len(strips) != len(fingers) + 1:
        raise RuntimeError(f"device cell {cell.name}: {len(strips)} contact strips for {len(fingers)} fingers")
    return DeviceGeometry(
        activ=activ,
        fingers=fingers,
        sources=strips[0::2],
        drains=strips[1::2],
        width_um=activ.width,
    )


@dataclass
class Vertical:
    net: str
    x: float
    y0: float
    y1: float


@dataclass
class Router:
    """Metal2 verticals between device pins and Metal3 tracks, kept apart by net."""

    drawing: Drawing
    verticals: list = field(default_factory=list)

    def free(self, net, x, y0, y1):
        pitch = VERTICAL_WIDTH_UM + self.drawing.kit.rule("Mn_b") + 0.01
        for other in self.verticals:
            if y0 > other.y1 + pitch or y1 < other.y0 - pitch:
                continue
            # same-net lines may coincide, but two vias a fraction of a pitch apart merge into an illegal cut
            if other.net == net and abs(other.x - x) < 1e-6:
                continue
            if abs(other.x - x) < pitch:
                return False
        return True

    def choose(self, net, candidates, y_from, y_to):
        y0, y1 = sorted((y_from, y_to))
        for x in candidates:
            if self.free(net, x, y0, y1):
                return x
        raise RuntimeError(f"no free Metal2 column for net {net} between y {y0:.2f} and {y1:.2f} um")

    def vertical(self, net, x, y_from, y_to):
        """Draw a Metal2 line from a Via1 landing at y_from to a Via2 landing at y_to."""
        drawing = self.drawing
        kit = drawing.kit
        end = kit.rule("Vn_c1") + kit.rule("V1_a") / 2
        y0, y1 = sorted((y_from, y_to))
        drawing.rect("Metal2", x - VERTICAL_WIDTH_UM / 2, y0 - end, x + VERTICAL_WIDTH_UM / 2, y1 + end)
        drawing.cut("Via1", x, y_from)
        drawing.cut("Via2", x, y_to)
        self.verticals.append(Vertical(net, x, y0 - end, y1 + end))


def via_pad(kit):
    """Metal1 landing for a Via1, with the end-of-line enclosure on every side."""
    return kit.snap(kit.rule("V1_a") + 2 * kit.rule("V1_c1"))


class DeviceModule:
    """A placed device with its gate strap, source bar below and drain bar above."""

    def __init__(self, kit, name, geometry, x, y):
        self.kit = kit
        self.name = name
        self.geometry = geometry
        self.dx = kit.snap(x - geometry.activ.x0)
        self.dy = kit.snap(y - geometry.activ.y0)
        self.activ = geometry.activ.moved(self.dx, self.dy)
        self.pad = via_pad(kit)
        # rounded up to twice the grid: the lone pad keeps the Metal1 minimum area and its half-height stays on grid
        step = 2 * kit.grid_um
        self.gate_pad_height = max(self.pad, step * math.ceil(kit.rule("M1_d") / self.pad / step - 1e-6))
        contact = kit.rule("Cnt_a")
        self.gate_y = self.activ.y0 - GATE_CONTACT_CLEARANCE_UM - contact / 2
        self.bottom = self.gate_y - self.gate_pad_height / 2 - kit.rule("M1_b") - BAR_HEIGHT_UM
        self.top = self.activ.y1 + DRAIN_BAR_GAP_UM + BAR_HEIGHT_UM

    @classmethod
    def at_bottom(cls, kit, name, geometry, x, bottom):
        probe = cls(kit, name, geometry, x, 0)
        return cls(kit, name, geometry, x, bottom - probe.bottom)

    def shifted(self, box):
        return box.moved(self.dx, self.dy)

    def draw(self, drawing, device_cell):
        kit = self.kit
        geometry = self.geometry
        drawing.place(device_cell, self.dx, self.dy)
        fingers = [self.shifted(box) for box in geometry.fingers]
        sources = [self.shifted(box) for box in geometry.sources]
        drains = [self.shifted(box) for box in geometry.drains]
        half = self.pad / 2

        # gate strap and contact
        contact = kit.rule("Cnt_a")
        drawing.rect("GatPoly", fingers[0].x0, self.gate_y - contact / 2 - kit.rule("Cnt_d"), fingers[-1].x1, fingers[0].y0)
        self.gate_x = drains[0].cx
        drawing.centred("Cont", self.gate_x, self.gate_y, contact, contact)
        drawing.centred("Metal1", self.gate_x, self.gate_y, self.pad, self.gate_pad_height)

        # source bar below the gate strap
        self.source_bar = drawing.rect("Metal1", sources[0].cx - half, self.bottom, sources[-1].cx + half, self.bottom + BAR_HEIGHT_UM)
        for strip in sources:
            drawing.rect("Metal1", strip.x0, self.source_bar.cy, strip.x1, strip.y1)

        # drain bar above the fingers
        self.drain_bar = drawing.rect("Metal1", drains[0].cx - half, self.top - BAR_HEIGHT_UM, drains[-1].cx + half, self.top)
        for strip in drains:
            drawing.rect("Metal1", strip.x0, strip.y0, strip.x1, self.drain_bar.cy)

        self.source_candidates = bar_candidates(self.source_bar, [strip.cx for strip in sources], self.pad)
        self.drain_candidates = bar_candidates(self.drain_bar, [strip.cx for strip in drains], self.pad)


def bar_candidates(bar, preferred, pad):
    """Via positions along a bar: the preferred ones first, then every 50 nm by distance from them."""
    step = 0.05
    low, high = bar.x0 + pad / 2, bar.x1 - pad / 2
    others = [low + index * step for index in range(int((high - low) / step) + 1)]
    return list(preferred) + sorted(others, key=lambda x: min(abs(x - p) for p in preferred))


def track_box(x0, x1, y):
    return Box(x0, y - TRACK_WIDTH_UM / 2, x1, y + TRACK_WIDTH_UM / 2)


def draw_ring(drawing, inner):
    """p+ guard ring of Activ, pSD, contacts and Metal1 around the box inner."""
    kit = drawing.kit
    outer = inner.grown(RING_WIDTH_UM)
    sides = (
        Box(outer.x0, outer.y0, outer.x1, inner.y0),
        Box(outer.x0, inner.y1, outer.x1, outer.y1),
        Box(outer.x0, inner.y0, inner.x0, inner.y1),
        Box(inner.x1, inner.y0, outer.x1, inner.y1),
    )
    for side in sides:
        drawing.box("Activ", side)
        drawing.box("Metal1", side)
    implant = kit.rule("pSD_c1")
    for side in sides:
        drawing.box("pSD", side.grown(implant))

    contact = kit.rule("Cnt_a")
    middle = Box(inner.x0 - RING_WIDTH_UM / 2, inner.y0 - RING_WIDTH_UM / 2, inner.x1 + RING_WIDTH_UM / 2, inner.y1 + RING_WIDTH_UM / 2)
    count_x = int((middle.width - contact) // CONTACT_PITCH_UM) + 1
    start_x = middle.cx - (count_x - 1) * CONTACT_PITCH_UM / 2
    for index in range(count_x):
        for y in (middle.y0, middle.y1):
            drawing.centred("Cont", start_x + index * CONTACT_PITCH_UM, y, contact, contact)
    count_y = int((middle.height - contact) // CONTACT_PITCH_UM) - 1
    start_y = middle.cy - (count_y - 1) * CONTACT_PITCH_UM / 2
    for index in range(count_y):
        for x in (middle.x0, middle.x1):
            drawing.centred("Cont", x, start_y + index * CONTACT_PITCH_UM, contact, contact)
    return outer, middle


def draw_tie(drawing, x0, x1, y):
    """p+ substrate tie strip centred at y."""
    kit = drawing.kit
    activ = drawing.rect("Activ", x0, y - RING_WIDTH_UM / 2, x1, y + RING_WIDTH_UM / 2)
    drawing.box("Metal1", activ)
    drawing.box("pSD", activ.grown(kit.rule("pSD_c1")))
    contact = kit.rule("Cnt_a")
    count = int((activ.width - contact - 0.2) // CONTACT_PITCH_UM) + 1
    start = activ.cx - (count - 1) * CONTACT_PITCH_UM / 2
    for index in range(count):
        drawing.centred("Cont", start + index * CONTACT_PITCH_UM, y, contact, contact)
    return activ


def device_variants(sizes):
    variants = {}
    for name, size in sizes.items():
        if size.m != 1:
            raise ValueError(f"device {name} has m = {size.m}: the unit layout draws one instance per device, so m must be 1")
        key = f"nmos_w{size.w_um:g}_l{size.l_um:g}_ng{size.ng}".replace(".", "p")
        variants.setdefault(key, {
            "name": key,
            "pcell": "nmos",
            "params": {"w": f"{size.w_um:g}u", "l": f"{size.l_um:g}u", "ng": str(size.ng)},
            "devices": [],
        })["devices"].append(name)
    return variants


def draw_unit(sizes, out_dir, kit=None):
    """Draw vga_unit from the sizes into out_dir/vga_unit.gds and return its path."""
    kit = kit or load_kit()
    out_dir = Path(out_dir)
    target = out_dir / f"{UNIT_CELL}.gds"
    if target.exists():
        target.unlink()

    variants = device_variants(sizes)
    devices_gds = run_pcells(kit, [{key: v[key] for key in ("name", "pcell", "params")} for v in variants.values()], out_dir)
    cells = read_cells(devices_gds)
    cell_of = {}
    for key, variant in variants.items():
        if key not in cells:
            raise RuntimeError(f"{devices_gds} lacks device cell {key}")
        for name in variant["devices"]:
            cell_of[name] = cells[key]
    geometry = {name: device_geometry(cell, kit) for name, cell in cell_of.items()}

    drawing = Drawing(kit, UNIT_CELL)
    router = Router(drawing)

    # ROW WIDTHS
    row_widths = [sum(geometry[name].width_um for name in row) + DEVICE_GAP_UM * (len(row) - 1) for row in ROWS]
    ring_span = row_widths[-1] + 2 * (RING_CLEARANCE_UM + RING_WIDTH_UM + 0.2)
    cell_width = kit.snap(max(max(row_widths[:-1]), ring_span) + 2 * CELL_MARGIN_UM)

    # FLOORPLAN, bottom to top
    track_y = {}
    y = CELL_MARGIN_UM / 2 + TRACK_WIDTH_UM / 2
    modules = {}
    ring_inner = None
    for band_index, band in enumerate(BANDS):
        if band_index > 0:
            y += TRACK_WIDTH_UM / 2 + ROW_MARGIN_UM
        for net_index, net in enumerate(band):
            if net_index > 0:
                y += TRACK_PITCH_UM
            track_y.setdefault(net, []).append(kit.snap(y))
        if band_index == len(ROWS):
            break
        row = ROWS[band_index]
        y += TRACK_WIDTH_UM / 2 + ROW_MARGIN_UM
        is_pairs = band_index == len(ROWS) - 1
        if is_pairs:
            y += RING_WIDTH_UM + RING_CLEARANCE_UM
        x = (cell_width - row_widths[band_index]) / 2
        row_modules = []
        for name in row:
            module = DeviceModule.at_bottom(kit, name, geometry[name], x, y)
            row_modules.append(module)
            modules[name] = module
            x += geometry[name].width_um + DEVICE_GAP_UM
        top = max(module.top for module in row_modules)
        if is_pairs:
            ring_inner = Box(row_modules[0].activ.x0 - RING_CLEARANCE_UM - 0.2, y - RING_CLEARANCE_UM,
                             row_modules[-1].activ.x1 + RING_CLEARANCE_UM + 0.2, top + RING_CLEARANCE_UM)
            y = top + RING_CLEARANCE_UM + RING_WIDTH_UM
        else:
            y = top
        y += ROW_MARGIN_UM + TRACK_WIDTH_UM / 2
    cell_height = kit.snap(y + TRACK_WIDTH_UM / 2 + CELL_MARGIN_UM / 2)

    for name, module in modules.items():
        module.draw(drawing, cell_of[name])

    # VSS EDGE STRAPS joining the bottom and top VSS tracks
    vss_low, vss_high = min(track_y["VSS"]), max(track_y["VSS"])
    for x in (VERTICAL_WIDTH_UM / 2, cell_width - VERTICAL_WIDTH_UM / 2):
        drawing.rect("Metal2", x - VERTICAL_WIDTH_UM / 2, vss_low - 0.15, x + VERTICAL_WIDTH_UM / 2, vss_high + 0.15)
        for y_via in (vss_low, vss_high):
            drawing.cut("Via2", x, y_via)
        router.verticals.append(Vertical("VSS", x, vss_low - 0.15, vss_high + 0.15))

    # DEVICE CONNECTIONS
    def nearest_track(net, y_from):
        return min(track_y[net], key=lambda y_track: abs(y_track - y_from))

    internal_span = {}
    for name, (drain, gate, source, _) in UNIT_DEVICES.items():
        module = modules[name]
        gate_track = nearest_track(gate, module.gate_y)
        router.vertical(gate, router.choose(gate, [module.gate_x], module.gate_y, gate_track), module.gate_y, gate_track)

        source_y = module.source_bar.cy
        source_track = nearest_track(source, source_y)
        x_source = router.choose(source, module.source_candidates, source_y, source_track)
        router.vertical(source, x_source, source_y, source_track)

        drain_y = module.drain_bar.cy
        drain_track = nearest_track(drain, drain_y)
        x_drain = router.choose(drain, module.drain_candidates, drain_y, drain_track)
        router.vertical(drain, x_drain, drain_y, drain_track)

        for net, x_used in ((gate, module.gate_x), (source, x_source), (drain, x_drain)):
            low, high = internal_span.get(net, (x_used, x_used))
            internal_span[net] = (min(low, x_used), max(high, x_used))

    # GUARD RING around the pairs, tied to the upper VSS track
    _, ring_middle = draw_ring(drawing, ring_inner)
    ring_candidates = [ring_middle.x0 + 0.3 + index * 0.05 for index in range(int((ring_middle.width - 0.6) / 0.05))]
    for side in (ring_middle.x0 + 0.3, ring_middle.x1 - 0.3):
        x_ring = router.choose("VSS", sorted(ring_candidates, key=lambda x: abs(x - side)), ring_middle.y1, vss_high)
        router.vertical("VSS", x_ring, ring_middle.y1, vss_high)

    # SUBSTRATE TIE under the lower VSS track
    tie = draw_tie(drawing, CELL_MARGIN_UM / 2, cell_width - CELL_MARGIN_UM / 2, vss_low)
    for x_tie in (tie.x0 + 0.3, tie.cx, tie.x1 - 0.3):
        x_tie = router.choose("VSS", [x_tie + step * 0.05 for step in range(0, 40)], vss_low, vss_low)
        drawing.cut("Via1", x_tie, vss_low)
        drawing.centred("Metal1", x_tie, vss_low, via_pad(kit), via_pad(kit))
        drawing.centred("Metal2", x_tie, vss_low, VERTICAL_WIDTH_UM + 0.02, 0.5)
        drawing.cut("Via2", x_tie, vss_low)
        router.verticals.append(Vertical("VSS", x_tie, vss_low - 0.25, vss_low + 0.25))

    # TRACKS AND PINS
    for net, ys in track_y.items():
        for y_track in ys:
            if net in EDGE_NETS:
                x0, x1 = 0.0, cell_width
            else:
                low, high = internal_span[net]
                x0, x1 = low - 0.3, high + 0.3
            drawing.box("Metal3", track_box(x0, x1, y_track))
    for net in EDGE_NETS:
        y_pin = min(track_y[net])
        drawing.box("Metal3.pin", track_box(0.0, 1.0, y_pin))
        drawing.label("Metal3.text", net, 0.5, y_pin)

    drawing.rect("prBoundary", 0, 0, cell_width, cell_height)

    library = gdstk.Library(UNIT_CELL, unit=1e-6, precision=1e-9)
    library.add(drawing.cell, *sorted(set(cell_of.values()), key=lambda cell: cell.name))
    library.write_gds(str(target))
    return target
