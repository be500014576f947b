from .unit import UNIT_CELL, UNIT_DEVICES, UNIT_PORTS


def format_um(value_um):
    return f"{value_um:.6g}u"


def unit_subckt(sizes, source=""):
    """Return the vga_unit subcircuit as SPICE text."""
    lines = [f".subckt {UNIT_CELL} {' '.join(UNIT_PORTS)}"]
    for name, (drain, gate, source_net, bulk) in UNIT_DEVICES.items():
        size = sizes[name]
        lines.append(
            f"X{name} {drain} {gate} {source_net} {bulk} {size.model} "
            f"w={format_um(size.w_um)} l={format_um(size.l_um)} ng={size.ng}")
    lines.append(f".ends {UNIT_CELL}")
    return "\n".join(lines) + "\n"


def write_unit_netlist(sizes, path, source=""):
    header = f"* {UNIT_CELL}: written by gemsize from {source}\n" if source else f"* {UNIT_CELL}: written by gemsize\n"
    text = header + unit_subckt(sizes)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return text
