# Generates doc/layout_gs_ota.png and doc/layout_gs_rztrim.png (the committed
# pictures of the drawn cells) from build/gds/CELL.gds, which `make layout`
# builds. Run by `make layout-png`:
#     klayout -zz -r layout/png.py -rd cells="gs_ota gs_rztrim" -rd out=doc
# Colours and layer names are the kit's (sky130A.lyp); each picture shows the
# whole cell, all its levels flattened, with a scale note in its title bar.
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LYP = os.path.join(PDK, "sky130A/libs.tech/klayout/tech/sky130A.lyp")

cells = globals().get("cells", "gs_ota gs_rztrim").split()
out = globals().get("out", "doc")
width = int(globals().get("width", "640"))
# (layer, datatype) shown: wells, diffusion, poly, resistor markers, li,
# metals 1-4, MIM, vias; implants and text left out so the devices read
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20),
         (69, 20), (70, 20), (71, 20), (89, 44), (66, 44), (68, 44), (69, 44),
         (70, 44), (79, 20), (86, 20)}

for cell in cells:
    gds = os.path.join(ROOT, "build/gds", cell + ".gds")
    if not os.path.exists(gds):
        raise SystemExit(f"png: {gds} missing: run make layout first")
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    idx = view.load_layout(gds, True)
    view.load_layer_props(LYP)
    ly = view.cellview(idx).layout()
    top = ly.top_cell()
    view.select_cell(top.cell_index(), 0)
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        lp.visible = (lp.source_layer, lp.source_datatype) in SHOWN
        view.set_layer_properties(it, lp)
        it.next()
    view.max_hier()
    view.zoom_fit()
    bb = top.dbbox()
    height = max(120, int(width * bb.height() / bb.width()))
    path = os.path.join(ROOT, out, f"layout_{cell}.png")
    view.save_image(path, width, height)
    print(f"png: {path} ({bb.width():.1f} x {bb.height():.1f} um)")
