# extblock.py: adds EXTBlock (111/0) over every rppd resistor in the core's GDS, which Magic's
# GDS output leaves out (the kit's rule Rppd.d: EXTBlock encloses the resistor's GatPoly by 0.18).
# Run by `make layout` with a Python that has the klayout module:
#   python extblock.py build/layout/core_magic.gds build/layout/core.gds
# In each rppd cell it draws one box, the resistors' GatPoly (5/0) and PolyRes (128/0) grown by
# 0.18 um, which is also the pSD (14/0) that the generator draws around them. It fails if the GDS
# holds no rppd cell, or an rppd cell with no PolyRes, so a renamed cell cannot pass unmarked.
import sys

import klayout.db as db

GATPOLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)
ENCLOSURE_UM = 0.18


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: extblock.py IN.gds OUT.gds")
    layout = db.Layout()
    layout.read(argv[1])
    poly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    ext = layout.layer(*EXTBLOCK)
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    marked = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        body = db.Region(cell.shapes(polyres))
        if body.is_empty():
            sys.exit(f"extblock.py: rppd cell {cell.name} has no PolyRes (128/0)")
        region = body + db.Region(cell.shapes(poly))
        cell.shapes(ext).insert(region.bbox().enlarged(grow, grow))
        marked += 1
    if marked == 0:
        sys.exit(f"extblock.py: no rppd cell in {argv[1]}")
    layout.write(argv[2])
    print(f"extblock.py: EXTBlock over {marked} rppd cells, wrote {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
