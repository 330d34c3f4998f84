"""Diffusion and tap outside both source-drain implants, in each GDS given.

SKY130 dopes every diffusion and tap through nsdm or psdm; a piece under neither
is left undoped. The kit's KLayout and Magic decks, as signoff runs them, do not
report it, so the drawn core is checked here:

    python layout/implants.py build/gds/preamp.gds build/gds/fshaper.gds ...

prints each piece found and exits 1 if there is one, 2 if a file can't be read.
"""

import sys

import klayout.db as db

from core import LAYERS


def uncovered(path):
    """The merged pieces of diffusion and tap under neither implant, as DBoxes in um, from the top cell down."""
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    active = region(LAYERS["diff"]) + region(LAYERS["tap"])
    if active.is_empty():
        raise ValueError(f"{path}: no diffusion or tap in {top.name}")
    bare = (active - (region(LAYERS["nsdm"]) + region(LAYERS["psdm"]))).merged()
    return sorted((piece.bbox().to_dtype(layout.dbu) for piece in bare.each()),
                  key=lambda box: (box.bottom, box.left))


def main(paths):
    if not paths:
        print("usage: implants.py GDS...", file=sys.stderr)
        return 2
    found = 0
    for path in paths:
        try:
            pieces = uncovered(path)
        except (RuntimeError, ValueError, OSError) as error:
            print(f"{path}: can't be read: {error}", file=sys.stderr)
            return 2
        print(f"{path}: {len(pieces)} pieces of diffusion or tap under neither nsdm nor psdm")
        for box in pieces:
            print(f"  ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})")
        found += len(pieces)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
