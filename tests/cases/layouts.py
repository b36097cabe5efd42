# ------------------------------------------------------------------------
# layouts.py  small layouts written for the abstract and track tests
# ------------------------------------------------------------------------
import klayout.db as db

from sg13dp import tech

WIDTH = 1.92


def _box(x0, y0, x1, y1):
    return db.Box(*(tech.to_dbu(v) for v in (x0, y0, x1, y1)))


def row_cell(path, name="case_buf", pins=None, metal=None, texts=None):
    """A frame with rails and signal bars; each argument replaces a part.

    pins:  {net: (layer spec, box)} of pin shapes, drawn on Metal1 too
           when the spec is Metal1's pin layer
    metal: extra drawn Metal1 boxes
    texts: {net: (layer spec, (x, y))}
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    layer = lambda spec: layout.layer(*spec)

    cell.shapes(layer(tech.PR_BOUNDARY)).insert(_box(0, 0, WIDTH, tech.ROW_H))
    rails = {"VSS": (0, -0.22, WIDTH, 0.22), "VDD": (0, 3.56, WIDTH, 4.0)}
    default_pins = {"A": (tech.METAL1_PIN, (0.335, 1.345, 1.105, 1.555)),
                    "Y": (tech.METAL1_PIN, (0.335, 2.155, 1.585, 2.365))}
    for net, box in rails.items():
        default_pins[net] = (tech.METAL1_PIN, box)
    pins = default_pins if pins is None else pins
    default_texts = {net: (tech.METAL1_TEXT, ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2))
                     for net, (spec, b) in pins.items()}
    texts = default_texts if texts is None else texts

    for net, (spec, box) in pins.items():
        cell.shapes(layer(spec)).insert(_box(*box))
        drawn = (spec[0], 0)
        cell.shapes(layer(drawn)).insert(_box(*box))
    for box in metal or []:
        cell.shapes(layer(tech.METAL1)).insert(_box(*box))
    for net, (spec, (x, y)) in texts.items():
        cell.shapes(layer(spec)).insert(
            db.Text(net, db.Trans(db.Vector(tech.to_dbu(x), tech.to_dbu(y)))))
    layout.write(str(path))
    return str(path)
