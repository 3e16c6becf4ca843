# ---------------------------------------------------------------------------
# gds.py  GDS writer
# ---------------------------------------------------------------------------

import klayout.db as kdb

from oriel.tech import sky130


def write(shapes, cell_name, path):
    layout = kdb.Layout()
    layout.dbu = sky130.DBU_UM
    top = layout.create_cell(cell_name)
    for name, boxes in sorted(shapes.boxes.items()):
        number, datatype = sky130.layer(name)
        index = layout.layer(number, datatype)
        region = kdb.Region()
        for b in boxes:
            region.insert(kdb.Box(b.x0, b.y0, b.x1, b.y1))
        if name != "boundary":
            region.merge()
        top.shapes(index).insert(region)
    for item in shapes.labels:
        number, datatype = sky130.layer(item.layer)
        top.shapes(layout.layer(number, datatype)).insert(kdb.Text(item.text, kdb.Trans(item.x, item.y)))
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path
