# Layout picture for the docs
#
# Run with the kit's KLayout: klayout -zz -r layout/picture.py -rd gds=... -rd lyp=... -rd png=...
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 800)
print(f"picture.py: wrote {png}")
