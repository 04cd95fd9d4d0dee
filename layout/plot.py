import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

LAYERS = [  # (layer, datatype), colour, name
    ((31, 0), "#f2e6b3", "NWell"),
    ((1, 0), "#3c9e3c", "Activ"),
    ((128, 0), "#b07cc6", "rppd body"),
    ((5, 0), "#d62728", "GatPoly"),
    ((8, 0), "#1f77b4", "Metal1"),
    ((10, 0), "#ff7f0e", "Metal2"),
    ((30, 0), "#17becf", "Metal3"),
    ((50, 0), "#8c564b", "Metal4"),
]

source, target = sys.argv[1], sys.argv[2]
cell = gdstk.read_gds(source).top_level()[0]
(x0, y0), (x1, y1) = cell.bounding_box()
figure, axes = plt.subplots(figsize=(11, 4.5) if x1 - x0 > y1 - y0 else (6.5, 8.5), dpi=110)
for (layer, datatype), colour, name in LAYERS:
    shapes = cell.get_polygons(layer=layer, datatype=datatype)
    axes.add_collection(PolyCollection([shape.points for shape in shapes], facecolors=colour,
                                       edgecolors="none", alpha=0.6, label=name))
axes.set_xlim(x0 - 5, x1 + 5)
axes.set_ylim(y0 - 5, y1 + 5)
axes.set_aspect("equal")
axes.set_xlabel("x (um)")
axes.set_ylabel("y (um)")
axes.set_title(f"{cell.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um")
axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
figure.tight_layout()
figure.savefig(target, bbox_inches="tight")
