"""Add EXTBlock over each rppd and rhigh body of a GDS written by Magic, in place.

Magic writes these resistors without EXTBlock (111/0), which the kit's DRC and LVS
need. The block spans the body's SalBlock across and its pSD along the body, as the
kit's PCell draws it.

usage: extblock.py FILE.gds
"""

import sys

import pya

POLYRES = (128, 0)
SALBLOCK = (28, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)


def region(layout, top, spec):
    return pya.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()


def main(path):
    layout = pya.Layout()
    layout.read(path)
    top = layout.top_cells()
    if len(top) != 1:
        sys.exit(f"extblock.py: {path} has {len(top)} top cells")
    top = top[0]
    bodies = region(layout, top, SALBLOCK).interacting(region(layout, top, POLYRES))
    psd = region(layout, top, PSD)
    blocks = pya.Region()
    for body in bodies.each():
        box = body.bbox()
        along = box.enlarged(0, 1000) if box.height() >= box.width() else box.enlarged(1000, 0)
        ends = (psd & pya.Region(along)).bbox()
        blocks.insert(box + ends)
    top.shapes(layout.layer(*EXTBLOCK)).insert(blocks)
    layout.write(path)
    print(f"extblock.py: {blocks.count()} blocks in {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip())
    main(sys.argv[1])
