"""Cold start and trimmed frequency error of the loop model at one corner.

python3 plots/model_cold_start.py PLANT.json|RUN [OUT.png]

RUN is a CI run's build/signoff folder or its illorc folder, whose bench model at tt gives
the parameters.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import ci_run
from illorc import model


def main(argv):
    if len(argv) not in (1, 2):
        raise SystemExit(__doc__.strip().splitlines()[2])
    plant, printed = ci_run.model_plant(argv[0])
    corner = plant.params.corner
    out = Path(argv[1]) if len(argv) == 2 else Path(f"doc/img/model_{corner}.png")

    trimmed = model.trim(plant)
    trace = model.cold_start(plant, trimmed)
    ends, means = model.update_means(trace)
    ci_run.agrees("lock_ms", model.lock_time(ends, means) * 1e3, printed, 1e-4)
    sweep = model.temperature_sweep(plant, trimmed)
    batch = model.load_batch()
    batch_sweep = model.temperature_sweep(plant, model.trim(plant, batch=batch))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6.5))
    top.plot(trace[:, 0] * 1e3, trace[:, 1] / 1e6, lw=0.6, color="0.6", label="each drive period")
    top.plot(ends * 1e3, means / 1e6, lw=1.2, label="mean over each update")
    top.axvline(model.lock_time(ends, means) * 1e3, ls="--", color="k", lw=0.8,
                label="within 200 ppm")
    top.set_xlabel("time from reset (ms)")
    top.set_ylabel("ck16 (MHz)")
    top.set_ylim(0.9 * means[-1] / 1e6, 1.15 * max(means) / 1e6)
    top.legend(fontsize=8)
    top.set_title(f"loop model at {corner}: cold start at {plant.temp_c:g} C")

    bottom.plot(sweep[:, 0], (sweep[:, 3] / model.F_OUT - 1) * 1e6, "o-", ms=3,
                label=f"two-point trim at {model.TRIM_TEMPS[0]:g} and {model.TRIM_TEMPS[1]:g} C")
    bottom.plot(batch_sweep[:, 0], (batch_sweep[:, 3] / model.F_OUT - 1) * 1e6, "s-", ms=3,
                label="with the batch polynomial")
    for limit in (-2000, 2000):
        bottom.axhline(limit, color="r", lw=0.8)
    bottom.set_xlabel("temperature (C)")
    bottom.set_ylabel("frequency error (ppm)")
    bottom.legend(fontsize=8)
    bottom.grid(alpha=0.3)

    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=110)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
