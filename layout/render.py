# Run by KLayout in batch: klayout -b -r layout/render.py -rd source=GDS -rd target=PNG -rd layers=LYP
import os

import pya

WIDTH, HEIGHT = 800, 600

for path in (source, layers):  # noqa: F821 (given by -rd)
    if not os.path.isfile(path):
        raise RuntimeError(f"render: no file {path}")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(source, True)  # noqa: F821
if view.cellview(0).layout().top_cells() == []:
    raise RuntimeError(f"render: {source} holds no cell")  # noqa: F821
view.load_layer_props(layers)  # noqa: F821
view.max_hier()
view.zoom_fit()
view.save_image(target, WIDTH, HEIGHT)  # noqa: F821
