import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parent.parent

# drawn bottom up: (layer, datatype), colour, opacity
LAYERS = [
    ((31, 0), "#d8d8a0", 0.5),
    ((1, 0), "#2e9d3c", 0.7),
    ((5, 0), "#d03030", 0.8),
    ((128, 0), "#d03030", 0.8),
    ((8, 0), "#3060d0", 0.45),
    ((10, 0), "#a040c0", 0.35),
    ((30, 0), "#e08020", 0.5),
    ((50, 0), "#20a0a0", 0.5),
    ((67, 0), "#808080", 0.35),
    ((36, 0), "#c0a000", 0.3),
    ((126, 0), "#604020", 0.3),
]
NAMES = ["NWell", "Activ", "GatPoly", "PolyRes", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "MIM", "TopMetal1"]


def main(gds, png):
    top = gdstk.read_gds(gds).top_level()[0]
    figure, axes = plt.subplots(figsize=(10, 5))
    for ((layer, datatype), colour, alpha), name in zip(LAYERS, NAMES):
        shapes = top.get_polygons(layer=layer, datatype=datatype)
        merged = gdstk.boolean(shapes, [], "or") if shapes else []
        axes.add_collection(PolyCollection([shape.points for shape in merged], facecolors=colour,
                                           edgecolors="none", alpha=alpha, label=name))
    for text in top.labels:
        axes.annotate(text.text, text.origin, fontsize=7, ha="center", va="center",
                      bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "none", "alpha": 0.8})
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{top.name}, {x1 - x0:.1f} um x {y1 - y0:.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=110)


if __name__ == "__main__":
    main(*(sys.argv[1:] or [ROOT / "build/gds/runab_opamp.gds", ROOT / "doc/figures/runab_opamp_layout.png"]))
