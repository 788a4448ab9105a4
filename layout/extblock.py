import sys

import klayout.db as db

PSD = (14, 0)
RESISTOR_MARK = (128, 0)
EXTBLOCK = (111, 0)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: extblock.py IN.gds OUT.gds")
    source, target = argv[1], argv[2]
    layout = db.Layout()
    try:
        layout.read(source)
    except Exception as error:
        sys.exit(f"extblock: cannot read {source}: {error}")
    psd = layout.layer(*PSD)
    mark = layout.layer(*RESISTOR_MARK)
    block = layout.layer(*EXTBLOCK)
    for cell in layout.each_cell():
        region = db.Region(cell.shapes(psd)) & db.Region(cell.shapes(mark))
        if not region.is_empty():
            cell.shapes(block).insert(region.merged())
    try:
        layout.write(target)
    except Exception as error:
        sys.exit(f"extblock: cannot write {target}: {error}")


if __name__ == "__main__":
    main(sys.argv)
