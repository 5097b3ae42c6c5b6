# Latch-up test cell from the kit's PCells

import klayout.db as db

# Read the inner opening of the tie ring and the output path
width = float(opening_width)
height = 50.0
layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("lu_ring")


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"PCell {name} did not load from SG13_dev")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


# Draw a 1 um ptap1 ring around the opening
place("ptap1", {"w": "1u", "l": f"{height + 2}u"}, -1, -1)
place("ptap1", {"w": "1u", "l": f"{height + 2}u"}, width, -1)
place("ptap1", {"w": f"{width}u", "l": "1u"}, 0, -1)
place("ptap1", {"w": f"{width}u", "l": "1u"}, 0, height)

# Place a long device across the middle and a short one near the ring
place("nmosHV", {"w": "30u", "l": "0.5u", "ng": "1"}, width / 2 - 0.59, 10)
place("nmosHV", {"w": "2u", "l": "0.5u", "ng": "1"}, 3, 5)

layout.write(out)
