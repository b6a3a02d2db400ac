import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

gds, png, run = sys.argv[1], sys.argv[2], sys.argv[3]
cell = next(cell for cell in gdstk.read_gds(gds).top_level() if cell.name == "rail_fcomp")

# (layer, colour, alpha), drawn bottom up
shown = [(1, "tab:green", 0.6), (5, "tab:red", 0.6), (128, "tab:orange", 0.5), (8, "tab:blue", 0.4),
         (10, "tab:cyan", 0.4), (30, "tab:purple", 0.4), (50, "tab:olive", 0.4), (67, "0.75", 0.25),
         (36, "tab:brown", 0.7), (126, "gold", 0.4)]
figure, axes = plt.subplots(figsize=(8, 6), dpi=110)
for layer, colour, alpha in shown:
    polygons = [polygon.points for polygon in cell.get_polygons(layer=layer, datatype=0)]
    axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha))
(x0, y0), (x1, y1) = cell.bounding_box()
axes.set_xlim(x0 - 2, x1 + 2)
axes.set_ylim(y0 - 2, y1 + 2)
axes.set_aspect("equal")
axes.set_xlabel("x (um)")
axes.set_ylabel("y (um)")
axes.set_title(f"rail_fcomp as drawn by layout/rail_fcomp.py at {run}")
figure.tight_layout()
figure.savefig(png)
