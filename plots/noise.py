"""Impulse sensitivity and phase noise by source at tt, from a fresh noise estimate.

With a path, the plot is drawn from the noise_results_tt.json of an earlier estimate.
"""

import json
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from illorc import noise, spice  # noqa: E402

OUT = spice.ROOT / "doc" / "img" / "phase_noise_tt.png"


def main():
    if len(sys.argv) > 1:
        results = json.loads(Path(sys.argv[1]).read_text())
        if results.get("corner") != "tt":
            raise SystemExit(f"{sys.argv[1]} holds an estimate at {results.get('corner')}, not tt")
    else:
        os.environ["ILLORC_CORNER"] = "tt"
        results = noise.report()
    fig, (left, right) = plt.subplots(1, 2, figsize=(8.4, 3.6), dpi=80)

    phases = np.array(results["gamma_phases"])
    gammas = np.array(results["gammas_s_per_c"]) * 1e-3
    left.plot(phases, gammas, "o-", ms=3, lw=1)
    left.axhline(0, color="k", lw=0.5)
    left.set_xlabel("phase from the node's rising edge (cycles)")
    left.set_ylabel("edge shift per charge (ps/fC)")
    left.set_title("ISF from 35 charge kicks", fontsize=9)
    left.grid(alpha=0.3)

    offsets = np.array(results["offsets_hz"])
    groups = results["groups"]
    total = np.zeros_like(offsets)
    for name in noise.rank({g: groups[g]["jitter_ps"] for g in groups}):
        curve = np.array(groups[name]["phase_noise"])
        total += curve
        if np.all(curve > 0):
            label = f"{noise.GROUPS.get(name, name)} ({groups[name]['jitter_ps']:.0f} ps)"
            right.semilogx(offsets, 10 * np.log10(curve), lw=1, label=label)
    right.semilogx(offsets, 10 * np.log10(total), "k", lw=1.6,
                   label=f"total ({results['jitter_ps']:.0f} ps)")
    right.set_ylim(10 * np.log10(total).min() - 40, 10 * np.log10(total).max() + 5)
    right.set_xlabel("offset from 16 MHz (Hz)")
    right.set_ylabel("L (dBc/Hz)")
    right.set_title("Phase noise by source, estimate (schematic)", fontsize=9)
    right.grid(alpha=0.3, which="both")
    right.legend(fontsize=6.5, loc="lower left")

    fig.suptitle(f"Ring at tt, band {results['band']:.0f}, code {results['code']:.0f}, "
                 f"loop high-pass at {noise.LOOP_BANDWIDTH_HZ:g} Hz", fontsize=9)
    fig.tight_layout()
    OUT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(OUT)
    print(f"{OUT} from benches/noise_isf.sp and benches/noise_frozen.sp at tt")


if __name__ == "__main__":
    main()
