# OTA layout picture

# Run with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/picture.py
# from the project's root, after layout/ota.py. It writes doc/ota_layout.png.

import os

import pya

GDS = os.path.join('build', 'layout', 'ota.gds')
PNG = os.path.join('doc', 'ota_layout.png')
PROPERTIES = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech', 'sg13g2.lyp')

# show every layer but the kit's markers and texts
view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(PROPERTIES)
view.max_hier()
hidden = {(63, 0), (51, 0), (52, 0), (40, 0), (128, 0), (24, 0)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in hidden or node.source_datatype not in (0,):
        node.visible = False
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.zoom_fit()

print(f'ota picture: writing {PNG}')
view.save_image(PNG, 1400, 480)
