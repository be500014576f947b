import argparse
import io
import json
import math
import sys
from pathlib import Path

import gdstk

from ..kit import SG13G2_LAYERS

FIGURE_INCHES = 6.0
FIGURE_DPI = 100
PALETTE_COLOURS = 64
MAXIMUM_BYTES = 150_000
EDGE_TOLERANCE_UM = 1e-6

# drawn bottom to top; a layer absent from the layout is left out of the legend
PICTURE_LAYERS = (
    ("NWell", "#f3e3a0"),
    ("Activ", "#8fd18f"),
    ("PolyRes", "#e0a070"),
    ("GatPoly", "#f08080"),
    ("Metal1", "#7fa7e6"),
    ("Metal2", "#b08fe0"),
    ("Metal3", "#6fcfc8"),
    ("Metal4", "#c0c0c0"),
    ("Metal5", "#a0a0a0"),
    ("TopMetal1", "#909070"),
    ("TopMetal2", "#707090"),
)
FILL_ALPHA = 0.45
REGION_COLOURS = ("#d62728", "#1f3fbf", "#2c8c2c", "#b05a00", "#8c1fa0", "#007070", "#505050")


class PictureError(ValueError):
    pass


# INPUTS

def read_layout(gds_path):
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise PictureError(f"layout {gds_path} not found")
    try:
        return gdstk.read_gds(str(gds_path), unit=1e-6)
    except OSError as error:
        raise PictureError(f"layout {gds_path} is no readable GDS file ({error})") from None


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PictureError(f"{where}: {value!r} is no finite number")
    return float(value)


def read_regions(regions_path):
    """Return the cell, GDS file name and (name, box) list of a regions file, boxes in um."""
    regions_path = Path(regions_path)
    if not regions_path.is_file():
        raise PictureError(f"regions file {regions_path} not found")
    try:
        content = json.loads(regions_path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise PictureError(f"regions file {regions_path} is no JSON: {error}") from None
    if not isinstance(content, dict):
        raise PictureError(f"regions file {regions_path} holds no JSON object")
    for key in ("cell", "gds"):
        if not isinstance(content.get(key), str) or not content[key].strip():
            raise PictureError(f"regions file {regions_path} gives no '{key}' name")
    entries = content.get("regions")
    if not isinstance(entries, list):
        raise PictureError(f"regions file {regions_path} has no 'regions' list")

    regions = []
    for index, entry in enumerate(entries):
        where = f"regions file {regions_path}, region {index + 1}"
        if not isinstance(entry, dict):
            raise PictureError(f"{where} is no JSON object")
        name = entry.get("name")
        if not isinstance(name, str) or not name.strip():
            raise PictureError(f"{where} has no name")
        where += f" ({name})"
        box = entry.get("box")
        if not isinstance(box, list) or len(box) != 4:
            raise PictureError(f"{where}: box must be a list [x0, y0, x1, y1]")
        x0, y0, x1, y1 = (number(value, where) for value in box)
        if x1 <= x0 or y1 <= y0:
            raise PictureError(f"{where}: box {box} is empty or reversed (x0 < x1 and y0 < y1 are needed)")
        regions.append((name.strip(), (x0, y0, x1, y1)))
    return content["cell"], content["gds"], regions


def top_cell(library, name, gds_path):
    top_names = [cell.name for cell in library.top_level()]
    if name not in top_names:
        raise PictureError(f"the regions file names cell {name}, but the top cells of {gds_path} are "
                           f"{', '.join(top_names) or 'none'}")
    return next(cell for cell in library.top_level() if cell.name == name)


def layout_box(cell, gds_path):
    """Extent of the cell's shapes on every layer, labels left out."""
    polygons = cell.get_polygons()
    if not polygons:
        raise PictureError(f"cell {cell.name} of {gds_path} holds no shapes")
    corners = [polygon.bounding_box() for polygon in polygons]
    return (min(corner[0][0] for corner in corners), min(corner[0][1] for corner in corners),
            max(corner[1][0] for corner in corners), max(corner[1][1] for corner in corners))


def check_regions(regions, bounds, cell_name):
    x0, y0, x1, y1 = bounds
    for name, box in regions:
        if (box[0] < x0 - EDGE_TOLERANCE_UM or box[1] < y0 - EDGE_TOLERANCE_UM
                or box[2] > x1 + EDGE_TOLERANCE_UM or box[3] > y1 + EDGE_TOLERANCE_UM):
            raise PictureError(f"region {name} box {list(box)} reaches outside the layout of {cell_name}, "
                               f"which spans [{x0:g}, {y0:g}, {x1:g}, {y1:g}]")


def layer_shapes(cell):
    """Merged polygons of each picture layer that the cell draws, bottom layer first."""
    shapes = []
    for name, colour in PICTURE_LAYERS:
        layer, datatype = SG13G2_LAYERS[name]
        polygons = cell.get_polygons(layer=layer, datatype=datatype)
        if polygons:
            shapes.append((name, colour, gdstk.boolean(polygons, [], "or")))
    if not shapes:
        names = ", ".join(name for name, _ in PICTURE_LAYERS)
        raise PictureError(f"cell {cell.name} draws none of the picture layers ({names})")
    return shapes


# LABELS

def label_places(box, pad):
    """Anchor points and alignments to try for a region's name: inside its corners, then outside."""
    x0, y0, x1, y1 = box
    return (
        (x0 + pad, y1 - pad, "left", "top"),
        (x0 + pad, y1 + pad, "left", "bottom"),
        (x0 + pad, y0 + pad, "left", "bottom"),
        (x0 + pad, y0 - pad, "left", "top"),
        (x1 - pad, y1 - pad, "right", "top"),
        (x1 - pad, y0 + pad, "right", "bottom"),
    )


def overlaps(extent, others):
    return any(extent.overlaps(other) for other in others)


def place_label(axes, renderer, name, box, colour, pad, taken):
    """Put the name at the first place whose text clears the names placed before, else at the first place."""
    text = None
    for x, y, horizontal, vertical in label_places(box, pad):
        if text is None:
            text = axes.text(x, y, name, color=colour, fontsize=8, ha=horizontal, va=vertical, zorder=5,
                             bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8, "pad": 1.0})
        else:
            text.set_position((x, y))
            text.set_horizontalalignment(horizontal)
            text.set_verticalalignment(vertical)
        extent = text.get_window_extent(renderer)
        if not overlaps(extent, taken):
            break
    else:
        x, y, horizontal, vertical = label_places(box, pad)[0]
        text.set_position((x, y))
        text.set_horizontalalignment(horizontal)
        text.set_verticalalignment(vertical)
    taken.append(text.get_window_extent(renderer))


# FIGURE

def draw_picture(gds_path, regions_path, out, source=None):
    """Draw the regions file's cell of the GDS, flattened, with each region outlined and named, into the PNG out."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        from matplotlib.collections import PolyCollection
        from matplotlib.patches import Patch, Rectangle
        from PIL import Image
    except ImportError as error:
        raise PictureError(f"the layout picture needs matplotlib and pillow ({error}); "
                           "pip install -e .[test] installs them") from None

    gds_path, out = Path(gds_path), Path(out)
    cell_name, gds_name, regions = read_regions(regions_path)
    if gds_name != gds_path.name:
        raise PictureError(f"regions file {regions_path} describes {gds_name}, not {gds_path.name}")
    cell = top_cell(read_layout(gds_path), cell_name, gds_path)
    bounds = layout_box(cell, gds_path)
    check_regions(regions, bounds, cell_name)
    shapes = layer_shapes(cell)
    source = source or str(gds_path)

    figure, axes = plt.subplots(figsize=(FIGURE_INCHES, FIGURE_INCHES), dpi=FIGURE_DPI, layout="constrained")
    for name, colour, polygons in shapes:
        collection = PolyCollection([polygon.points for polygon in polygons], facecolors=colour,
                                    edgecolors="none", alpha=FILL_ALPHA, label=name)
        axes.add_collection(collection)

    # AXES
    width, height = bounds[2] - bounds[0], bounds[3] - bounds[1]
    margin = 0.03 * max(width, height)
    axes.set_xlim(bounds[0] - margin, bounds[2] + margin)
    axes.set_ylim(bounds[1] - margin, bounds[3] + margin)
    axes.set_aspect("equal")
    axes.set_xlabel("x (µm)")
    axes.set_ylabel("y (µm)")
    axes.tick_params(labelsize=8)
    axes.set_title(f"{cell_name}, {width:.2f} × {height:.2f} µm, drawn from {source}", fontsize=9)
    figure.legend(handles=[Patch(facecolor=colour, alpha=FILL_ALPHA, label=name) for name, colour, _ in shapes],
                  loc="outside lower center", ncol=min(len(shapes), 6), fontsize=7, frameon=False)

    # REGIONS
    # Outlines are drawn first and names after the layout engine has settled, so that the names
    # can be kept clear of each other in display space.
    for index, (name, box) in enumerate(regions):
        colour = REGION_COLOURS[index % len(REGION_COLOURS)]
        axes.add_patch(Rectangle((box[0], box[1]), box[2] - box[0], box[3] - box[1], fill=False,
                                 edgecolor=colour, linewidth=1.4, zorder=4))
    figure.canvas.draw()
    renderer = figure.canvas.get_renderer()
    figure.set_layout_engine("none")
    taken = []
    for index, (name, box) in enumerate(regions):
        colour = REGION_COLOURS[index % len(REGION_COLOURS)]
        place_label(axes, renderer, name, box, colour, 0.01 * max(width, height), taken)

    # A 64-colour palette keeps the light fills and outlines intact and the file well under the size limit.
    rendered = io.BytesIO()
    figure.savefig(rendered, format="png", dpi=FIGURE_DPI)
    plt.close(figure)
    rendered.seek(0)
    with Image.open(rendered) as image:
        palette = image.convert("RGB").quantize(colors=PALETTE_COLOURS, method=Image.Quantize.MEDIANCUT)
    encoded = io.BytesIO()
    palette.save(encoded, format="PNG", optimize=True)
    if encoded.tell() > MAXIMUM_BYTES:
        raise PictureError(f"the picture of {gds_path} takes {encoded.tell()} bytes, over the {MAXIMUM_BYTES} allowed")

    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.stem + ".partial.png")
    partial.write_bytes(encoded.getvalue())
    partial.replace(out)
    return out


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gemsize.layout.picture",
                                     description="PNG picture of a layout with its regions outlined and named")
    parser.add_argument("gds", help="layout GDS file")
    parser.add_argument("regions", help="regions JSON file written beside the GDS")
    parser.add_argument("out", help="PNG file to write")
    args = parser.parse_args(sys.argv[1:] if argv is None else list(argv))

    try:
        path = draw_picture(args.gds, args.regions, args.out)
    except (PictureError, OSError) as error:
        print(f"gemsize picture: error: {error}", file=sys.stderr)
        return 1
    print(f"gemsize picture: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
