"""Reading a written GDS back in tests, through the checks' own reader (sharebal.checks):
merged regions of a layer and the labels of the top cell."""

import klayout.db as db

from sharebal import tech
from sharebal.checks import read_top, region as layer_region


def read_back(path, label_layers=(tech.MET1,)):
    """(layout, region(spec) -> merged Region over the hierarchy, {label: Point} on label_layers)."""
    ly, top = read_top(path)

    def region(spec):
        return layer_region(ly, top, spec).merged()

    labels = {}
    for spec in label_layers:
        index = ly.find_layer(*tech.LABEL[spec])
        if index is None:
            continue
        for s in top.shapes(index).each():
            if s.is_text():
                labels[s.text.string] = db.Point(s.text.trans.disp.x, s.text.trans.disp.y)
    return ly, region, labels
