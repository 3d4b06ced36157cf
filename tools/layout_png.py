# layout_png.py -- the README's picture of the drawn core, docs/ring_layout.png (make png).
#   klayout -zz -r tools/layout_png.py -rd gds=build/layout/ring.gds -rd png=docs/ring_layout.png
# All layers as the kit's layer properties draw them, but for a few marker and fill layers that only
# clutter the picture; 1000 x 840 pixels on white.
import os
import pya

v = pya.LayoutView()
v.load_layout(gds, 'sg13g2')
v.load_layer_props(os.path.expandvars('$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp'))
v.max_hier()
v.set_config('background-color', '#ffffff')
v.set_config('grid-visible', 'false')
v.set_config('text-visible', 'true')
it = v.begin_layers()
while not it.at_end():
    lp = it.current()
    if lp.source_layer in (40, 51, 63, 99, 189, 128, 111, 28, 14, 32):
        lp.visible = False
        v.set_layer_properties(it, lp)
    it.next()
v.zoom_fit()
v.save_image(png, 1000, 840)
