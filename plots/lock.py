"""Lock transient of bench loop's settling run at tt, from a CI run's own waveforms.

python3 plots/lock.py [RUN] [OUT.png]

RUN is the CI run's build/signoff folder or its illorc folder (default build/signoff/illorc).
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import ci_run
from illorc import loop_decks, measure, spice

OUT = ci_run.ROOT / "doc" / "img" / "lock_tt.png"
SETTLED = re.compile(r"settling run: (\d+) updates, .*?([0-9.]+) MHz against ([0-9.]+) MHz "
                     r"\(([-+0-9]+) ppm\)")


def main(argv):
    if len(argv) > 2:
        raise SystemExit(__doc__.strip().splitlines()[2])
    run = ci_run.folder(argv[0] if argv else None)
    out = Path(argv[1]) if len(argv) > 1 else OUT
    loop = ci_run.bench(run, "loop")
    settle = loop / "loop_settle"
    vdd = spice.corners()["tt"]["vdd"]

    trace = loop_decks.read_trace(settle)
    wave = measure.read_wrdata(settle / "settle.dat")
    line = ci_run.notes(loop, "settling run:")
    model_line = ci_run.notes(loop, "model codes ")
    if not line or not model_line:
        raise SystemExit(f"{loop}/command.log holds no settling run or model codes")
    updates, _, target_mhz, error_ppm = SETTLED.search(line[-1]).groups()
    model_codes = np.array(model_line[-1].split()[2:], dtype=float)
    if model_codes.size != trace.shape[0]:
        raise SystemExit(f"{model_codes.size} model codes against {trace.shape[0]} updates")

    # ck16 from the drive's period, and its mean over each update
    t = wave["time"]
    rises = measure.crossings(t, wave["v(drive_p)"], vdd / 2, "rise")
    each = 32 / np.diff(rises)
    ends = trace[:, 0] * 1e-9
    means = [32 * measure.frequency(t, wave["v(drive_p)"], vdd / 2, start, stop)
             for start, stop in zip(ends[:-1], ends[1:])]

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=90, sharex=True)
    top.plot(rises[1:] * 1e3, each / 1e6, lw=0.5, color="0.6", label="each drive period")
    top.step(ends * 1e3, np.array([means[0]] + means) / 1e6, where="pre", color="C0", lw=1.2,
             label="mean over each update")
    top.axhline(float(target_mhz), color="k", lw=0.7, ls="--",
                label=f"target {float(target_mhz):.6f} MHz")
    top.set_ylabel("ck16 (MHz)")
    error = f"{int(error_ppm):+d}".replace("-", "\u2212")
    top.set_title(f"Bench loop's settling run at tt (extracted front end): "
                  f"{error} ppm over the last four updates", fontsize=9)
    top.legend(fontsize=7, loc="lower right")
    top.grid(alpha=0.3)

    bottom.step(ends * 1e3, trace[:, 3], where="post", lw=1.2, label="settling run")
    bottom.step(ends * 1e3, model_codes, where="post", lw=1, ls="--",
                label="loop model from the same preset")
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("time (ms)")
    bottom.legend(fontsize=7, loc="lower right")
    bottom.grid(alpha=0.3)

    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"{out} from {settle} ({updates} updates)")


if __name__ == "__main__":
    main(sys.argv[1:])
