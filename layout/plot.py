"""Plot of the drawn front end, from its GDS."""

import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CHOPPER_X = (-31.0, 31.0)
CHOPPER_Y = (71.0, 94.0)

# drawing order, bottom first: (layer, datatype, name, colour, alpha)
STYLE = [
    (64, 20, "nwell", "#c8c8a0", 0.5),
    (65, 20, "diff", "#2ca02c", 0.8),
    (65, 44, "tap", "#98df8a", 0.8),
    (66, 20, "poly", "#d62728", 0.7),
    (86, 20, "rpm", "#ff9896", 0.15),
    (68, 20, "met1", "#1f77b4", 0.45),
    (69, 20, "met2", "#9467bd", 0.45),
    (70, 20, "met3", "#17becf", 0.25),
    (89, 44, "capm", "#8c564b", 0.35),
    (71, 20, "met4", "#e377c2", 0.6),
]


def plot(gds, out):
    library = gdstk.read_gds(str(gds))
    tops = library.top_level()
    if len(tops) != 1:
        raise ValueError(f"{gds} holds {len(tops)} top cells, one expected")
    cell = tops[0]
    shapes = {}
    for polygon in cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    if not shapes:
        raise ValueError(f"{gds} holds no polygons")

    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, (whole, strip) = plt.subplots(1, 2, figsize=(9.0, 4.8), dpi=110,
                                          gridspec_kw={"width_ratios": [1.0, 1.1]})
    for axes in (whole, strip):
        handles = []
        for number, datatype, name, colour, alpha in STYLE:
            polygons = shapes.get((number, datatype))
            if not polygons:
                continue
            axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none",
                                               alpha=alpha))
            handles.append(Patch(color=colour, alpha=max(alpha, 0.4), label=name))
        axes.set_aspect("equal")
        axes.set_xlabel("x (um)")
    whole.set_xlim(x0 - 2, x1 + 2)
    whole.set_ylim(y0 - 2, y1 + 2)
    whole.set_ylabel("y (um)")
    whole.set_title(f"{cell.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
    strip.set_xlim(*CHOPPER_X)
    strip.set_ylim(*CHOPPER_Y)
    strip.set_title("choppers", fontsize=9)
    for label in cell.labels:
        x, y = label.origin
        if CHOPPER_X[0] < x < CHOPPER_X[1] and CHOPPER_Y[0] < y < CHOPPER_Y[1]:
            strip.annotate(label.text, label.origin, fontsize=7, ha="center", va="bottom")
        else:
            whole.annotate(label.text, label.origin, fontsize=6, ha="center", va="bottom")
    strip.legend(handles=handles, fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    figure.tight_layout()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    plt.close(figure)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default=ROOT / "build" / "gds" / "frontend.gds")
    parser.add_argument("out", nargs="?", default=ROOT / "doc" / "img" / "layout_frontend.png")
    args = parser.parse_args(argv)
    if not Path(args.gds).exists():
        print(f"plot: {args.gds} is missing, run layout/frontend.py first", file=sys.stderr)
        return 1
    print(f"wrote {plot(args.gds, args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
