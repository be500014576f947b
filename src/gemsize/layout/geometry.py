import json
import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy

PCELL_SCRIPT = Path(__file__).with_name("pcells.py")
CUT_RULES = {"Via1": "V1_a", "Via2": "Vn_a", "Via3": "Vn_a"}


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, margin):
        return Box(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)


class Drawing:
    """A gdstk cell drawn by kit layer name, with every coordinate snapped to the kit's grid."""

    def __init__(self, kit, name):
        self.kit = kit
        self.cell = gdstk.Cell(name)

    def snap(self, value):
        return self.kit.snap(value)

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = self.kit.layer(layer)
        x0, x1 = sorted((self.snap(x0), self.snap(x1)))
        y0, y1 = sorted((self.snap(y0), self.snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty {layer} rectangle ({x0}, {y0}) to ({x1}, {y1})")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return Box(x0, y0, x1, y1)

    def box(self, layer, box):
        return self.rect(layer, box.x0, box.y0, box.x1, box.y1)

    def centred(self, layer, x, y, width, height):
        """A rectangle about (x, y); the centre is snapped first, so an odd-grid size such as a via keeps its size."""
        x, y = self.snap(x), self.snap(y)
        return self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def cut(self, layer, x, y):
        """A square via of the kit's size (Via1 or Via2) centred at (x, y)."""
        size = self.kit.rule(CUT_RULES[layer])
        return self.centred(layer, x, y, size, size)

    def label(self, layer, text, x, y):
        number, datatype = self.kit.layer(layer)
        self.cell.add(gdstk.Label(text, (self.snap(x), self.snap(y)), layer=number, texttype=datatype))

    def place(self, device_cell, x, y, mirrored=False):
        """Place a cell at (x, y), mirrored about its own x axis when asked."""
        self.cell.add(gdstk.Reference(device_cell, (self.snap(x), self.snap(y)), x_reflection=mirrored))


def run_pcells(kit, variants, out_dir):
    """Draw the kit's PCells for the given variants into out_dir/devices.gds through KLayout."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    request = out_dir / "devices.json"
    target = out_dir / "devices.gds"
    request.write_text(json.dumps({"library": kit.pcell_library, "variants": variants}, indent=1))
    if target.exists():
        target.unlink()

    environment = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path))
    command = ["klayout", "-zz", "-r", str(PCELL_SCRIPT), "-rd", f"variants={request}", "-rd", f"out={target}"]
    try:
        result = subprocess.run(command, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise RuntimeError("klayout not found on PATH") from None
    if result.returncode != 0 or not target.is_file():
        tail = (result.stderr or result.stdout).strip().splitlines()[-5:]
        raise RuntimeError(f"klayout PCell run failed (exit {result.returncode}): {' | '.join(tail)}")
    return target


def read_cells(path):
    library = gdstk.read_gds(str(path))
    return {cell.name: cell for cell in library.cells}


def layer_boxes(cell, kit, layer):
    number, datatype = kit.layer(layer)
    boxes = []
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.append(Box(x0, y0, x1, y1))
    return boxes


def check_grid(path, grid_um):
    """Raise ValueError unless every vertex, label and placement of a GDS file lies on the grid."""
    try:
        library = gdstk.read_gds(str(path))
    except OSError as error:
        raise ValueError(f"cannot read GDS file {path}: {error}") from None

    points, misses = [], []
    for cell in library.cells:
        for polygon in cell.polygons:
            points.append((f"{cell.name} {polygon.layer}/{polygon.datatype}", polygon.points))
        for track in cell.paths:
            for polygon in track.to_polygons():
                points.append((f"{cell.name} path {polygon.layer}/{polygon.datatype}", polygon.points))
        for label in cell.labels:
            points.append((f"{cell.name} label {label.text}", [label.origin]))
        for reference in cell.references:
            where = f"{cell.name} reference {getattr(reference.cell, 'name', reference.cell)}"
            quarters = reference.rotation / (numpy.pi / 2)
            if reference.magnification != 1 or abs(quarters - round(quarters)) > 1e-9:
                misses.append(f"{where} turned {numpy.degrees(reference.rotation):g} deg, "
                              f"magnified {reference.magnification:g}")
            origins = numpy.array([reference.origin])
            if reference.repetition.size:
                origins = origins + reference.repetition.get_offsets()
            points.append((where, origins))
    if not points:
        raise ValueError(f"GDS file {path} holds no shapes")

    for where, vertices in points:
        vertices = numpy.asarray(vertices, dtype=float)
        steps = vertices / grid_um
        off = numpy.abs(steps - numpy.round(steps)).max(axis=1) > 1e-6
        misses += [f"{where} at ({x:.6g}, {y:.6g})" for x, y in vertices[off]]
    if misses:
        raise ValueError(f"GDS file {path} leaves the {grid_um * 1000:g} nm grid ({len(misses)} found): "
                         f"{'; '.join(misses[:5])}")
