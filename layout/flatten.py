"""Write the top cell of a GDS flattened, with only its own labels, for the project's RC extraction.

Run with a Python that has the klayout module ($PYTHON_EXE): python layout/flatten.py IN.gds OUT.gds.
The labels of the child cells are dropped before flattening, so that a port label of a gain cell
(its OUTP, say) cannot name a net of the top cell."""

import sys

import klayout.db as db


def flatten(source, target):
    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"flatten: {source} has {len(tops)} top cells, not one")
    top = tops[0]
    labels = 0
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            labels = sum(1 for layer in layout.layer_indexes()
                         for shape in cell.shapes(layer).each(db.Shapes.STexts))
            continue
        for layer in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(layer).each(db.Shapes.STexts)]
            for shape in texts:
                cell.shapes(layer).erase(shape)
    if labels == 0:
        raise SystemExit(f"flatten: the top cell {top.name} of {source} has no labels")
    top.flatten(-1, True)
    layout.write(target)
    print(f"flatten: {top.name} of {source} written flat to {target} with its {labels} labels")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: flatten.py IN.gds OUT.gds")
    flatten(sys.argv[1], sys.argv[2])
