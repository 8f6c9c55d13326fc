"""Lock transient of the settling run at tt, read from the last 'make loop' run."""

import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from illorc import loop as bench, measure, spice  # noqa: E402

RUN = Path(os.environ.get("ILLORC_RUN_DIR", spice.ROOT / "build" / "run")) / "loop_settle"
OUT = spice.ROOT / "doc" / "img" / "lock_tt.png"


def main():
    trace = bench.read_trace(RUN)
    wave = measure.read_wrdata(RUN / "settle.dat")
    t = wave["time"]
    rises = measure.crossings(t, wave["v(drive_p)"], 0.9, "rise")
    f_ck16 = 32 / np.diff(rises)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5), dpi=110, sharex=True)
    top.plot(rises[1:] * 1e3, f_ck16 / 1e6, lw=0.6)
    top.axhline(16, color="k", lw=0.6, ls="--")
    top.set_ylabel("ck16 (MHz)")
    top.set_title("Settling run at tt: transistor bias, front end and modulator, "
                  "behavioural oscillator", fontsize=9)
    top.grid(alpha=0.3)
    bottom.step(trace[:, 0] * 1e-6, trace[:, 3], where="post")
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("time (ms)")
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    OUT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(OUT)
    print(f"{OUT} from {RUN}")


if __name__ == "__main__":
    main()
