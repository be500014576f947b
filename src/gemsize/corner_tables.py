from dataclasses import dataclass

from .resistors import ResistorTable
from .table_files import TableError
from .tables import Table


@dataclass
class CornerTables:
    corner: object
    nmos: Table
    rppd: ResistorTable

    @classmethod
    def load(cls, folder, corner):
        return cls(corner, Table.load(folder, corner.name, "sg13_lv_nmos"), ResistorTable.load(folder, corner.name))


def load_corner_tables(spec, folder, corners=None):
    """Return the tables of the binding corners, or of the named corners of the limits file."""
    tables = []
    for corner in spec.binding_corners if corners is None else [spec.corner(name) for name in corners]:
        tables.append(CornerTables.load(folder, corner))
        meta = tables[-1].nmos.meta
        if meta.get("finger_um") != spec.finger_um or meta.get("fingers") != spec.table_fingers:
            raise TableError(f"table {tables[-1].nmos.path} holds {meta.get('fingers')} fingers of "
                             f"{meta.get('finger_um')} um, and the spec draws {spec.table_fingers} of {spec.finger_um} um")
    return tables
