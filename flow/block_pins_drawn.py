# KLayout (klayout -zz -r): copy the top cell's pin shapes (<layer>.pin, datatype 16) onto the
# layer's drawing datatype (20). ORFS's DEF-to-GDS merge writes a block's I/O and supply pins on
# .pin only, so the metal under the pin label is missing from the drawn layer (the KLayout deck
# then sees a stub wire below minimum area). The pin is real metal: draw it.
# -rd in=<merged gds> -rd out=<gds to write> -rd top=<top cell>
import pya

PIN_DT, DRAW_DT = 16, 20
METALS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}

layout = pya.Layout()
layout.read(globals()["in"])
top = layout.cell(globals()["top"])
if top is None:
    raise SystemExit(f"top cell {globals()['top']} not in {globals()['in']}")
copied = 0
for name, num in METALS.items():
    pin = layout.find_layer(num, PIN_DT)
    if pin is None:
        continue
    draw = layout.layer(num, DRAW_DT)
    for shape in top.shapes(pin).each():
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            top.shapes(draw).insert(shape)
            copied += 1
layout.write(globals()["out"])
print(f"BLOCK_PINS_DRAWN {copied}")
