# ============================================================================
# finish_gds.py    Adds the layers Magic leaves out of its GDS
# ============================================================================
#
# python3 src/finish_gds.py IN.gds OUT.gds

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
EXTBLOCK_ENCLOSURE_UM = 0.18


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: finish_gds.py IN.gds OUT.gds\n")
        return 2
    layout = db.Layout()
    try:
        layout.read(argv[1])
    except RuntimeError as error:
        sys.stderr.write("finish_gds: cannot read %s: %s\n" % (argv[1], error))
        return 2

    gatpoly = layout.find_layer(*GATPOLY)
    polyres = layout.find_layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(EXTBLOCK_ENCLOSURE_UM / layout.dbu))

    # Magic writes rppd without EXTBlock (Rppd.d): cover each resistor's
    # poly, heads included, in the resistor's own cell
    added = 0
    if gatpoly is not None and polyres is not None:
        for cell in layout.each_cell():
            marker = db.Region(cell.shapes(polyres))
            if marker.is_empty():
                continue
            poly = db.Region(cell.shapes(gatpoly)).interacting(marker)
            block = (poly + marker).merged().sized(grow)
            block.merge()
            cell.shapes(extblock).insert(block)
            added += block.count()

    layout.write(argv[2])
    print("finish_gds: %s, %d EXTBlock shapes added" % (argv[2], added))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
