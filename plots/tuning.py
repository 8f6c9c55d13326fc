"""Ring tuning curves over the bands at tt, from a fresh ring bench sweep."""

import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from illorc import fits as bench, spice  # noqa: E402

CODES = [0, 256, 512, 768, 1023]
OUT = spice.ROOT / "doc" / "img" / "tuning_tt.png"


def main():
    os.environ["ILLORC_CORNER"] = "tt"
    table, cpu = bench.tuning(bench.ALL_BANDS, CODES, "plot_tuning")
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=110)
    for band in bench.ALL_BANDS:
        ax.plot(CODES, [table[(band, c)] / 1e6 for c in CODES], color=plt.cm.viridis(band / 31),
                lw=1)
    ax.axhspan(14.7, 17.3, color="0.9", zorder=0)
    ax.axhline(16, color="k", lw=0.6, ls="--")
    ax.set_xlabel("fine code")
    ax.set_ylabel("ck16 (MHz)")
    ax.set_title("Ring and fine DAC at tt, 27 °C, 1.8 V, bands 0 (top) to 31 (schematic)",
                 fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    OUT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(OUT)
    print(f"{OUT} from benches/fit_tuning.sp at tt, cpu {cpu:.0f} s")


if __name__ == "__main__":
    main()
