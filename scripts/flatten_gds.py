"""Flatten a GDS cell for extraction"""

import sys

import klayout.db as db


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: flatten_gds.py IN.gds CELL OUT.gds")
    source, name, target = sys.argv[1:]
    layout = db.Layout()
    layout.read(source)
    top = layout.cell(name)
    if top is None:
        sys.exit(f"flatten_gds: {source} has no cell {name}")

    # Flatten the top cell and drop the subcells it no longer uses
    top.flatten(-1, True)
    layout.write(target)
    print(f"flatten_gds: wrote {target}")


if __name__ == "__main__":
    main()
