"""The kit's PCells, made one at a time through the klayout module and handed to gdstk."""

import os
import sys
import tempfile
from pathlib import Path

import gdstk

# IHP SG13G2 layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

# label (text) datatype for each routing layer
TEXT = 25

_library = None


def _kit_library():
    global _library
    if _library is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise RuntimeError("PDK_ROOT is not set")
        python = Path(root) / "ihp-sg13g2/libs.tech/klayout/python"
        if not python.is_dir():
            raise RuntimeError(f"{python}: the kit's KLayout PCells are missing")
        sys.path[:0] = [str(python), str(python / "pycell4klayout-api/source/python")]
        import klayout.db as db

        # The kit writes and deletes preprocessed modules under fixed names in the temporary
        # folder, so two builds at once remove each other's files. Each import gets its own.
        shared = tempfile.tempdir
        with tempfile.TemporaryDirectory(prefix="sg13g2_pycells_") as private:
            tempfile.tempdir = private
            try:
                import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
            finally:
                tempfile.tempdir = shared
        _library = db.Library.library_by_name("SG13_dev")
        if _library is None:
            raise RuntimeError("the kit's SG13_dev PCell library did not register")
    return _library


def device(kind, name, **params):
    """One kit PCell (kind 'nmos', 'cmim', 'rppd', 'ptap1', ...) as a flat gdstk cell called name.

    params override the declaration's defaults and are given as the kit writes them
    (strings such as "3.333u" for sizes, numbers for counts).
    """
    import klayout.db as db

    library = _kit_library()
    declaration = library.layout().pcell_declaration(kind)
    if declaration is None:
        raise ValueError(f"the kit has no PCell {kind}")
    values = {p.name: p.default for p in declaration.get_parameters()}
    unknown = set(params) - set(values)
    if unknown:
        raise ValueError(f"{kind} has no parameter {', '.join(sorted(unknown))}")
    values.update(params)

    layout = db.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(kind, "SG13_dev", values)
    if variant is None:
        raise RuntimeError(f"the kit's {kind} PCell refused {params}")
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{name}.gds"
        top.write(str(path))
        cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    if name not in cells or not cells[name].polygons:
        raise RuntimeError(f"the kit's {kind} PCell drew nothing for {params}")
    return cells[name]


def label(cell, text, layer, x, y):
    """A port label on a metal layer's text datatype."""
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=TEXT))
