"""Reading a written GDS back in tests: merged regions of a layer and the labels of the top cell."""

import klayout.db as db

from sharebal import tech


def read_back(path, label_layers=(tech.MET1,)):
    """(layout, region(spec) -> merged Region over the hierarchy, {label: Point} on label_layers)."""
    ly = db.Layout()
    ly.read(str(path))
    top = ly.top_cell()

    def region(spec):
        return db.Region(top.begin_shapes_rec(ly.layer(*spec))).merged()

    labels = {}
    for spec in label_layers:
        for s in top.shapes(ly.layer(*tech.LABEL[spec])).each():
            if s.is_text():
                labels[s.text.string] = db.Point(s.text.trans.disp.x, s.text.trans.disp.y)
    return ly, region, labels
