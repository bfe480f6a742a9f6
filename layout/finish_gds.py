import argparse
import sys

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

IMPLANT_OVERLAP_NM = 180    # nSD and EXTBlock past the poly, as the kit's rhigh PCell draws them
HEAD_NM = 600               # reach of a resistor's heads past its body; poly wired on beyond stays uncovered


def region(layout, cell, layer):
    return db.Region(cell.shapes(layout.layer(*layer)))


def finish_cell(layout, cell):
    """Add nSD and EXTBlock over every poly resistor that Magic drew in this cell."""
    body = region(layout, cell, POLYRES) & region(layout, cell, PSD) & region(layout, cell, SALBLOCK)
    if body.is_empty():
        return 0
    nm = 1 / (layout.dbu * 1000)
    poly = (region(layout, cell, GATPOLY) + region(layout, cell, POLYRES)).merged()
    devices = (poly & body.sized(round(HEAD_NM * nm))).merged().interacting(body)
    cover = devices.sized(round(IMPLANT_OVERLAP_NM * nm))
    cell.shapes(layout.layer(*NSD)).insert(cover)
    cell.shapes(layout.layer(*EXTBLOCK)).insert(cover)
    return devices.count()


def main():
    parser = argparse.ArgumentParser(description="Add the layers that Magic leaves out of IHP poly resistors.")
    parser.add_argument("magic_gds", help="GDS as Magic wrote it")
    parser.add_argument("gds", help="finished GDS")
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.read(arguments.magic_gds)
    if len(layout.top_cells()) != 1:
        sys.exit(f"{arguments.magic_gds}: expected one top cell, found {len(layout.top_cells())}")

    # Magic writes rppd and rhigh alike, so every poly resistor it drew is
    # taken as rhigh. The project draws no rppd.
    resistors = sum(finish_cell(layout, cell) for cell in layout.each_cell())
    layout.write(arguments.gds)
    print(f"{arguments.gds}: nSD and EXTBlock added over {resistors} rhigh drawings")


if __name__ == "__main__":
    main()
