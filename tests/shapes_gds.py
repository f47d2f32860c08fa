"""Write a rule case, boxes listed as 'layer datatype x1 y1 x2 y2' in um, as a GDS file."""

import sys

import pya


def main(source, target):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for number, line in enumerate(open(source), start=1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 6:
            sys.exit(f"{source}:{number}: expected layer datatype x1 y1 x2 y2")
        layer, datatype = int(fields[0]), int(fields[1])
        x1, y1, x2, y2 = (float(field) for field in fields[2:])
        top.shapes(layout.layer(layer, datatype)).insert(pya.DBox(x1, y1, x2, y2))
    layout.write(target)


if __name__ == "__main__":
    main(*sys.argv[1:])
