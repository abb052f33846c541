# Render cells to PNG with the kit's layer properties (KLayout in batch, one launch for many cells).
#   klayout -zz -rd jobs=pictures.txt -rd lyp=$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp
#           -r klayout_picture.py
# pictures.txt: one picture per line, tab-separated: GDS path, cell name, PNG path, pixels per um.
# Each picture frames the cell's bounding box with a 0.3 um margin; it prints `PICTURE <png> <w> <h>`.
import pya

margin_um = 0.3

for line in open(jobs).read().splitlines():
    if not line.strip():
        continue
    gds, cell, out, px_per_um = line.split("\t")
    px_per_um = float(px_per_um)
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.3")
    view.set_config("apply-text-trans", "false")
    index = view.load_layout(gds, True)
    cv = view.cellview(index)
    target = cv.layout().cell(cell)
    if target is None:
        raise RuntimeError("cell %s not in %s" % (cell, gds))
    cv.cell = target
    view.load_layer_props(lyp)
    view.max_hier()
    box = target.dbbox().enlarged(margin_um, margin_um)
    width = int(round(box.width() * px_per_um))
    height = int(round(box.height() * px_per_um))
    view.zoom_box(box)
    view.save_image_with_options(out, width, height, 0, 1, 0, box, False)
    print("PICTURE %s %d %d" % (out, width, height))
