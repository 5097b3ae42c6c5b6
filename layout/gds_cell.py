"""Read one cell of a GDS file, for the scripts that measure a drawn layout
(layout/rules.py and layout/write_lef.py)."""

import klayout.db as db


def read_cell(path, cell_name, error, hint="name one"):
    """Return (layout, cell): the cell named, or the only top cell when no name
    is given. Raise error(message) when the file cannot be read, the named
    cell is missing, or the top cell is not unique."""
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as failure:
        raise error(f"cannot read {path}: {failure}")
    if cell_name:
        if not layout.has_cell(cell_name):
            raise error(f"no cell {cell_name} in {path}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = " ".join(top.name for top in tops) or "none"
        raise error(f"{path} has top cells {names}; {hint}")
    return layout, tops[0]
