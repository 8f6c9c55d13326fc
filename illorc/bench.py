"""Benches model and loop, and the modulator sweep: python3 -m illorc.bench model|loop|modulator.

Every figure printed here comes from a simulation of this run at the corner
that signoff (or ILLORC_CORNER) names.  A failed simulation, an unparsed log
or a missing trace raises, so the command exits non-zero.
"""

import argparse
import subprocess
import sys

import numpy as np

from . import fits, loop, model as loop_model, noise, spice


def model():
    """Block analyses, then the model's rows; the jitter estimate at the corners only."""
    params = fits.model()
    loop_model.report(params)
    if params.seed is None:
        code = int(round(np.interp(fits.F_OUT, params.fine_freq_hz, params.fine_codes)))
        noise.report(params.lock_band, code)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("bench", choices=["model", "loop", "modulator"])
    ap.add_argument("--settle-only", action="store_true",
                    help="loop: stop after the settling run (closing the loop block by block)")
    args = ap.parse_args(argv)
    try:
        if args.bench == "model":
            model()
        elif args.bench == "modulator":
            loop.modulator()
        else:
            loop.loop(args.settle_only)
    except (spice.SimulationError, ValueError, subprocess.CalledProcessError) as exc:
        print(f"bench {args.bench} failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
