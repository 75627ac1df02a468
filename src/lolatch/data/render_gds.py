"""KLayout script (run as `klayout -zz -r render_gds.py -rd gds=F -rd cell=C -rd out=P -rd lyp=L -rd width=W
-rd height=H -rd report=J`, not imported): a PNG picture of cell C of the GDS F, with the layer properties
L (the kit's sg13g2.lyp; empty: KLayout's default colours). Writes J (JSON): the picture's size in
pixels, the cell's bounding box (µm) and whether the layer properties were used, or {"error": ...}.
"""
import json
import os

import pya

gds = globals().get("gds", "")
cell = globals().get("cell", "")
out = globals().get("out", "")
lyp = globals().get("lyp", "")
jout = globals().get("report", "")
width_px = int(globals().get("width", "1200"))
height_px = int(globals().get("height", "300"))


def _write(d):
    with open(jout, "w") as fh:
        json.dump(d, fh)


try:
    view = pya.LayoutView()
    view.load_layout(gds, True)
    ly = view.cellview(0).layout()
    top = ly.cell(cell)
    if top is None:
        _write({"error": f"no cell {cell} in {gds}"})
    else:
        view.select_cell(top.cell_index(), 0)
        used_lyp = bool(lyp) and os.path.isfile(lyp)
        if used_lyp:
            view.load_layer_props(lyp)
        else:
            view.add_missing_layers()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "true")
        view.max_hier()
        bb = top.dbbox()
        margin = 0.03 * max(bb.width(), bb.height())
        # a scale bar below the cell: a ruler of a round length (1, 2 or 5 x 10^k um, about a fifth of
        # the width), labelled with its length
        import math
        target = bb.width() / 5
        k = 10 ** math.floor(math.log10(target))
        bar_um = max(m * k for m in (1, 2, 5) if m * k <= target)
        y = bb.bottom - 2.5 * margin
        ruler = pya.Annotation()
        ruler.p1 = pya.DPoint(bb.left, y)
        ruler.p2 = pya.DPoint(bb.left + bar_um, y)
        ruler.fmt = f"{bar_um:g} um"
        ruler.style = pya.Annotation.StyleRuler
        ruler.outline = pya.Annotation.OutlineDiag
        view.insert_annotation(ruler)
        view.zoom_box(pya.DBox(bb.left - margin, y - 2 * margin, bb.right + margin, bb.top + margin))
        view.save_image(out, width_px, height_px)
        _write({"width_px": width_px, "height_px": height_px, "lyp": used_lyp, "scale_bar_um": bar_um,
                "bbox_um": [bb.left, bb.bottom, bb.right, bb.top]})
except Exception as e:  # noqa: BLE001  (KLayout script: report, never hang)
    _write({"error": f"{type(e).__name__}: {e}"})
