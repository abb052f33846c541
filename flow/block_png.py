# KLayout (klayout -zz -r): picture of a routed block.
# -rd gds=<merged gds> -rd top=<cell> -rd lyp=<layer properties> -rd out=<png> [-rd size=1600]
import pya

size = int(globals().get("size", "1600"))
view = pya.LayoutView()
view.load_layout(globals()["gds"], True)
if globals().get("lyp"):
    view.load_layer_props(globals()["lyp"])
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(globals()["out"], size, size)
print("BS_PNG_DONE")
