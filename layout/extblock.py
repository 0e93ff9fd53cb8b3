import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(path):
    # Magic writes rppd without its EXTBlock, so it is drawn here over each
    # resistor's own pSD, as the kit's generator draws it.
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    psd = db.Region(top.begin_shapes_rec(layout.layer(*PSD)))
    polyres = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if polyres.is_empty():
        print(f"extblock: {path} has no rppd", file=sys.stderr)
        return 1
    block = psd.merged().interacting(polyres)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    print(f"extblock: {block.count()} shapes over {polyres.count()} resistors")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
