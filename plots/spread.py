"""The 7th harmonic of clk_out in a 100 kHz RBW with the spread on and off (model at tt).

python3 plots/spread.py [RUN | PLANT.json] [OUT.png]

RUN is the CI run's build/signoff folder or its illorc folder (default build/signoff/illorc).
The model runs again from bench model's parameters at tt in that run.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import ci_run
from illorc import model, spectrum

OUT = ci_run.ROOT / "doc" / "img" / "spread_tt.png"


def main(argv):
    if len(argv) > 2:
        raise SystemExit(__doc__.strip().splitlines()[2])
    fitted, printed = ci_run.model_plant(argv[0] if argv else None)
    out = Path(argv[1]) if len(argv) > 1 else OUT
    trimmed = model.trim(fitted)
    traces = {"spread off": model.cold_start(fitted, trimmed),
              "spread on": model.cold_start(fitted, trimmed, spread=True)}
    tails = {label: model.spread_tail(trace)[:, 1] for label, trace in traces.items()}
    drop = spectrum.h7_drop_db(tails["spread on"], tails["spread off"], model.DIVIDE)
    ci_run.agrees("h7_drop_db", drop, printed, 1e-3)

    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    top = spectrum.HARMONIC * float(np.mean(tails["spread off"])) / 1e6
    for label, freqs in tails.items():
        offsets, powers = spectrum.harmonic_spectrum(freqs, model.DIVIDE)
        reading = spectrum.rbw_sweep(offsets, powers)
        centre = spectrum.HARMONIC * float(np.mean(freqs)) / 1e6
        ax.plot(centre + offsets / 1e6, 10 * np.log10(np.maximum(reading, 1e-12)), label=label)
    ax.set_xlim(top - 1.8, top + 0.6)
    ax.set_ylim(-40, 2)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("power in 100 kHz RBW (dB)")
    ax.set_title(f"7th harmonic at tt, loop model, Gaussian RBW: peak {drop:.2f} dB lower",
                 fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"{out}: 7th-harmonic drop {drop:.3f} dB")


if __name__ == "__main__":
    main(sys.argv[1:])
