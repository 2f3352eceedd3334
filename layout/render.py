# ---------------------------------------------------------------------------
# render.py  picture of a drawn layout for the documents
# ---------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

GDS, PNG = sys.argv[1], sys.argv[2]
WIDTH = int(sys.argv[3]) if len(sys.argv) > 3 else 700

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
box = view.active_cellview().cell.dbbox()
view.save_image_with_options(PNG, WIDTH, int(WIDTH * box.height() / box.width()), 0, 0, 0, box.enlarged(2, 2), False)
