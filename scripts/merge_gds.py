# Block GDS merge
#
# klayout -b -r scripts/merge_gds.py -rd top=TOP.gds -rd cells=DIR -rd flat=FLAT.gds -rd out=OUT.gds

import os
import sys

import pya


def fail(message):
    print(f"merge_gds: {message}")
    sys.exit(1)


for name in ["top", "cells", "flat", "out"]:
    if name not in globals():
        fail(f"no -rd {name}=... given")

# Read the top cell, then each placed cell's own file
layout = pya.Layout()
layout.read(top)
if len(layout.top_cells()) != 1:
    fail(f"{top} holds {len(layout.top_cells())} top cells, not one")
block = layout.top_cell()
placed = sorted({layout.cell(instance.cell_index).name for instance in block.each_inst()})
print(f"merge_gds: {block.name} places {len(placed)} cells")

# A cell that two files define is drawn once; the flat comparison below shows that both agreed
options = pya.LoadLayoutOptions()
options.cell_conflict_resolution = pya.LoadLayoutOptions.SkipNewCell
for name in placed:
    path = os.path.join(cells, f"{name}.gds")
    if not os.path.isfile(path):
        fail(f"no file {path} for the placed cell {name}")
    layout.read(path, options)
ghosts = [cell.name for cell in layout.each_cell() if cell.is_ghost_cell()]
if ghosts:
    fail(f"cells left undefined: {', '.join(ghosts)}")

# Drop the pins and labels that each cell's file carries as its own top, so that only the
# block's ports are labelled, as in every library that the generator writes
for index in layout.layer_indexes():
    if layout.get_info(index).datatype in (2, 25):
        for cell in layout.each_cell():
            if cell.cell_index() != block.cell_index():
                cell.clear(index)

# Compare every layer with the generator's flat view
reference = pya.Layout()
reference.read(flat)
if reference.top_cell() is None or reference.top_cell().name != block.name:
    fail(f"{flat} is not the flat view of {block.name}")
keys = set()
for source in [layout, reference]:
    for index in source.layer_indexes():
        info = source.get_info(index)
        keys.add((info.layer, info.datatype))
for layer, datatype in sorted(keys):
    merged = pya.Region(block.begin_shapes_rec(layout.layer(layer, datatype)))
    drawn = pya.Region(reference.top_cell().begin_shapes_rec(reference.layer(layer, datatype)))
    difference = merged ^ drawn
    if not difference.is_empty():
        fail(f"layer {layer}/{datatype} differs from the flat view at {difference.bbox()}")
print(f"merge_gds: {len(keys)} layers match the flat view")

layout.write(out)
print(f"merge_gds: wrote {out}")
