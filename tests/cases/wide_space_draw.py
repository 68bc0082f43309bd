# Draw the wide-space test cells

import os
import sys

import klayout.db as db

layout = None
cell = None
written = []


def save():
    if layout is not None:
        path = os.path.join(out, cell.name + ".gds")
        layout.write(path)
        written.append(path)


with open(cases) as handle:
    for number, line in enumerate(handle, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] in ("cell", "bare") and len(words) == 3:
            save()
            layout = db.Layout()
            layout.dbu = 0.001
            cell = layout.create_cell(words[1])

            # Leave the prBoundary out of a bare cell
            if words[0] == "cell":
                cell.shapes(layout.layer(189, 4)).insert(db.DBox(0, 0, float(words[2]), 3.36))
        elif words[0] == "box" and len(words) == 6 and cell is not None:
            layer, datatype = (int(part) for part in words[1].split("/"))
            x0, y0, x1, y1 = (float(word) for word in words[2:])
            cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x0, y0, x1, y1))
        else:
            sys.stderr.write("%s:%d: cannot read '%s'\n" % (cases, number, line.strip()))
            sys.exit(2)
save()
print("\n".join(written))
