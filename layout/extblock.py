# ============================================================================
# extblock.py                adds EXTBlock to Magic's poly resistors
# ============================================================================
# python3 layout/extblock.py CELL.gds   (rewrites the file in place)
#
# Magic writes rppd and rhigh without EXTBlock (111/0). It is drawn here in
# every cell that holds PolyRes (128/0): the resistor's whole poly (body and
# heads) grown by 0.18 um, as the kit's own PCell draws it (Rppd.d, Rhi.e).

import sys

import klayout.db as db

GAT_POLY = (5, 0)
POLY_RES = (128, 0)
EXT_BLOCK = (111, 0)
ENCLOSURE_UM = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    if layout.top_cells() == []:
        raise SystemExit(f"error: {path} holds no cell")
    poly = layout.find_layer(*GAT_POLY)
    resistor = layout.find_layer(*POLY_RES)
    block = layout.layer(*EXT_BLOCK)
    count = 0
    if resistor is not None:
        for cell in layout.each_cell():
            body = db.Region(cell.shapes(resistor))
            if body.is_empty():
                continue
            if poly is not None:
                body = (body + db.Region(cell.shapes(poly))).merged().interacting(body)
            cell.shapes(block).clear()
            cell.shapes(block).insert(body.sized(round(ENCLOSURE_UM / layout.dbu)).merged())
            count += 1
    layout.write(path)
    print(f"extblock: {count} resistor cells in {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: extblock.py CELL.gds")
    add_extblock(sys.argv[1])
