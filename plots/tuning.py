"""Ring tuning at tt from the tuning points that benches model and loop kept in a CI run.

python3 plots/tuning.py [RUN] [OUT.png]

RUN is the CI run's build/signoff folder or its illorc folder (default build/signoff/illorc).
Bench model keeps every band at its lowest and highest code and the lock band's fine curve,
bench loop the coarse bands at mid-code and the codes around lock.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import ci_run
from illorc import fits, spice

OUT = ci_run.ROOT / "doc" / "img" / "tuning_tt.png"


def points(bench_folder, analysis, vdd, temp):
    """(band, code, ck16 in Hz) rows of one tuning deck's log, at the corner's vdd and temp."""
    log = bench_folder / analysis / "fit_tuning.log"
    if not log.is_file():
        raise SystemExit(f"the CI run kept no {log}")
    rows = fits.lines_of(log.read_text(errors="replace"), "point", 6)
    here = (np.abs(rows[:, 0] - temp) < 1e-3) & (np.abs(rows[:, 1] - vdd) < 1e-4)
    return rows[here][:, 2:5]


def main(argv):
    if len(argv) > 2:
        raise SystemExit(__doc__.strip().splitlines()[2])
    run = ci_run.folder(argv[0] if argv else None)
    out = Path(argv[1]) if len(argv) > 1 else OUT
    corner = spice.corners()["tt"]
    vdd, temp = corner["vdd"], corner["temp"]
    model = ci_run.bench(run, "model")
    loop = ci_run.bench(run, "loop")

    ends = points(model, "tt_range", vdd, temp)
    fine = points(model, "tt_fine", vdd, temp)
    coarse = points(loop, "loop_coarse", vdd, temp)
    grid = np.vstack([points(loop, "loop_grid_13", vdd, temp),
                      points(loop, "loop_path", vdd, temp)])
    band = int(ci_run.figures(loop)["loop_band"])
    if set(fine[:, 0]) != {band} or set(grid[:, 0]) != {band}:
        raise SystemExit(f"the fine points are not all in the lock band {band}")

    fig, (left, right) = plt.subplots(1, 2, figsize=(8.4, 3.8), dpi=80)

    low = {int(b): f for b, c, f in ends if c == 0}
    high = {int(b): f for b, c, f in ends if c == 1023}
    bands = sorted(low)
    left.axhspan(14.7, 17.3, color="0.9", zorder=0)
    left.vlines(bands, [low[b] / 1e6 for b in bands], [high[b] / 1e6 for b in bands],
                lw=3, color="C0", label="code 0 to 1023 (bench model)")
    left.plot(coarse[:, 0], coarse[:, 2] / 1e6, "o", ms=4, color="C1",
              label="code 512 (bench loop)")
    left.axhline(16, color="k", lw=0.6, ls="--")
    left.set_xlabel("band")
    left.set_ylabel("ck16 (MHz)")
    left.set_title("Range of each band", fontsize=9)
    left.legend(fontsize=7)
    left.grid(alpha=0.3)

    order = np.argsort(fine[:, 1])
    right.plot(fine[order, 1], fine[order, 2] / 1e6, "o-", ms=3, lw=1, label="bench model")
    right.plot(grid[:, 1], grid[:, 2] / 1e6, "x", ms=5, color="C1", label="bench loop")
    right.axhline(16, color="k", lw=0.6, ls="--")
    right.set_xlabel("fine code")
    right.set_ylabel("ck16 (MHz)")
    right.set_title(f"Lock band {band}", fontsize=9)
    right.legend(fontsize=7)
    right.grid(alpha=0.3)

    fig.suptitle(f"Ring and fine DAC at tt, {temp:g} °C, {vdd:g} V (schematic)", fontsize=9)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"{out} from {len(ends) + len(fine)} points of bench model and "
          f"{len(coarse) + len(grid)} of bench loop")


if __name__ == "__main__":
    main(sys.argv[1:])
