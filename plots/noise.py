"""Impulse sensitivity and phase noise by source at tt, from bench model's jitter estimate.

python3 plots/noise.py [RUN | noise_results_tt.json] [OUT.png]

RUN is the CI run's build/signoff folder or its illorc folder (default build/signoff/illorc).
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import ci_run
from illorc import noise

OUT = ci_run.ROOT / "doc" / "img" / "phase_noise_tt.png"


def main(argv):
    if len(argv) > 2:
        raise SystemExit(__doc__.strip().splitlines()[2])
    if argv and argv[0].endswith(".json"):
        source = Path(argv[0])
    else:
        source = ci_run.bench(ci_run.folder(argv[0] if argv else None), "model") \
            / "noise_isf" / "noise_results_tt.json"
    out = Path(argv[1]) if len(argv) > 1 else OUT
    if not source.is_file():
        raise SystemExit(f"{source} does not exist")
    results = json.loads(source.read_text())
    if results.get("corner") != "tt":
        raise SystemExit(f"{source} holds an estimate at {results.get('corner')}, not tt")

    fig, (left, right) = plt.subplots(1, 2, figsize=(8.4, 3.6), dpi=80)

    phases = np.array(results["gamma_phases"])
    gammas = np.array(results["gammas_s_per_c"]) * 1e-3
    left.plot(phases, gammas, "o-", ms=3, lw=1)
    left.axhline(0, color="k", lw=0.5)
    left.set_xlabel("phase from the node's rising edge (cycles)")
    left.set_ylabel("edge shift per charge (ps/fC)")
    left.set_title(f"ISF from {phases.size} charge kicks", fontsize=9)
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
                   label=f"total ({results['jitter_ps']:.1f} ps)")
    right.set_ylim(10 * np.log10(total).min() - 40, 10 * np.log10(total).max() + 5)
    right.set_xlabel("offset from 16 MHz (Hz)")
    right.set_ylabel("L (dBc/Hz)")
    right.set_title("Phase noise by source, estimate (schematic)", fontsize=9)
    right.grid(alpha=0.3, which="both")
    right.legend(fontsize=6.5, loc="lower left")

    fig.suptitle(f"Ring at tt, band {results['band']:.0f}, code {results['code']:.0f}, "
                 f"loop high-pass at {noise.LOOP_BANDWIDTH_HZ:g} Hz (bench model)", fontsize=9)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"{out} from {source}")


if __name__ == "__main__":
    main(sys.argv[1:])
