# generates doc/ota_core_layout.png from the drawn core
# klayout -b -r scripts/layout_png.py -rd gds=build/gds/ulura_ota_core.gds -rd lyp=LYP -rd png=doc/ota_core_layout.png
import klayout.lay as lay

width = 1400
view = lay.LayoutView()
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.load_layer_props(lyp)
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox().enlarged(4, 4)
view.zoom_box(box)
view.save_image(png, width, round(width * box.height() / box.width()))
