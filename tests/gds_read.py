"""Reading a written GDS back in tests, through the checks' own reader (sharebal.checks):
merged regions of a layer and the labels of the top cell."""

import klayout.db as db

from sharebal import tech
from sharebal.checks import read_top, region as layer_region


def labels(ly, top, specs):
    """(text, spec, Point) of every label on the label layers of specs in the top cell."""
    found = []
    for spec in specs:
        index = ly.find_layer(*tech.LABEL[spec])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append((shape.text.string, spec, db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)))
    return found


def read_back(path, label_layers=(tech.MET1,)):
    """(layout, region(spec) -> merged Region over the hierarchy, {label: Point} on label_layers)."""
    ly, top = read_top(path)

    def region(spec):
        return layer_region(ly, top, spec).merged()

    return ly, region, {text: at for text, _, at in labels(ly, top, label_layers)}


def spot(x_um, y_um):
    """A 20 nm square region at (x, y) um, to probe which merged shape lies there."""
    return db.Region(db.Box(tech.dbu(x_um - 0.01), tech.dbu(y_um - 0.01), tech.dbu(x_um + 0.01), tech.dbu(y_um + 0.01)))
