# Render a GDS cell to PNG for the docs: klayout -zz -r scripts/layout_png.py -rd gds=IN -rd png=OUT
import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
