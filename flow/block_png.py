# KLayout (klayout -zz -r): picture of a routed block.
# -rd gds=<merged gds> -rd top=<cell> -rd lyp=<layer properties> -rd out=<png> [-rd size=1600]
import pya

size = int(globals().get("size", "1600"))
view = pya.LayoutView()
view.load_layout(globals()["gds"], True)
if globals().get("lyp"):
    view.load_layer_props(globals()["lyp"])
# Show the routing: li1 .. met5 drawing, vias and the die outline; hide wells and implants.
SHOWN = {(67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (67, 44), (68, 44), (69, 44),
         (70, 44), (71, 44), (235, 4)}
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(globals()["out"], size, size)
print("BS_PNG_DONE")
