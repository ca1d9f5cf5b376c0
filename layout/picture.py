#!/usr/bin/env python3
# ==============================================================================
# picture.py
# PNG of a GDS layout in the kit's colours
# ==============================================================================
import os
import sys

try:
    import klayout.lay as lay
except ImportError:
    sys.exit('picture.py: the klayout Python module is missing')

if len(sys.argv) != 3:
    sys.exit('usage: picture.py LAYOUT.gds PICTURE.png')
source, target = sys.argv[1:]
if not os.path.isfile(source):
    sys.exit(f'picture.py: {source} not found')
colours = os.path.join(os.environ.get('PDK_ROOT', ''), 'ihp-sg13g2', 'libs.tech', 'klayout',
                       'tech', 'sg13g2.lyp')
if not os.path.isfile(colours):
    sys.exit(f'picture.py: layer colours {colours} not found (is PDK_ROOT set?)')

view = lay.LayoutView()
view.load_layout(source)
view.load_layer_props(colours)
view.max_hier()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'true')
view.zoom_fit()
os.makedirs(os.path.dirname(target) or '.', exist_ok=True)
view.save_image(target, 900, 860)
print(f'{target}: {os.path.getsize(target) // 1024} kB')
