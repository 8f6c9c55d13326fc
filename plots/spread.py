"""The 7th harmonic of the output in a 100 kHz RBW with the spread on and off (model, tt plant)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from illorc import model, plant, spectrum  # noqa: E402


def main():
    case = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("tests/cases/plant_tt.json")
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else Path("doc/img/spread_tt.png")
    fitted = plant.Plant.from_json(case)
    trimmed = model.trim(fitted)
    traces = {"spread off": model.cold_start(fitted, trimmed),
              "spread on": model.cold_start(fitted, trimmed, spread=True)}

    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    top = spectrum.HARMONIC * float(np.mean(model.spread_tail(traces["spread off"])[:, 1])) / 1e6
    for label, trace in traces.items():
        freqs = model.spread_tail(trace)[:, 1]
        offsets, powers = spectrum.harmonic_spectrum(freqs, model.DIVIDE)
        reading = spectrum.rbw_sweep(offsets, powers)
        centre = spectrum.HARMONIC * float(np.mean(freqs)) / 1e6
        ax.plot(centre + offsets / 1e6, 10 * np.log10(np.maximum(reading, 1e-12)), label=label)
    ax.set_xlim(top - 1.8, top + 0.6)
    ax.set_ylim(-40, 2)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("power in 100 kHz RBW (dB)")
    ax.set_title("7th harmonic at tt, model, Gaussian RBW")
    ax.grid(alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main()
