# GDS writer

import klayout.db as kdb

from unison import layers


def write_gds(drawing, path, generator="unison.layout.dualrow"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(drawing.name)
    indexes = {}
    for s in drawing.shapes:
        if s.layer not in indexes:
            indexes[s.layer] = layout.layer(*s.layer)
        b = s.box
        top.shapes(indexes[s.layer]).insert(kdb.Box(b.left, b.bottom, b.right, b.top))
    label_layer = layout.layer(*layers.METAL1_LABEL)
    for text, x, y in drawing.labels:
        top.shapes(label_layer).insert(kdb.Text(text, kdb.Trans(x, y)))

    # merge each layer so the GDS holds plain polygons
    for index in list(indexes.values()):
        region = kdb.Region(top.shapes(index))
        if index not in (indexes.get(layers.METAL1_PIN),):
            region.merge()
        top.shapes(index).clear()
        top.shapes(index).insert(region)
    options = kdb.SaveLayoutOptions()
    options.gds2_libname = generator
    layout.write(str(path), options)
