"""Closing the loop block by block: python3 -m illorc.closing.

Each step runs the loop bench's settling run with the named blocks taken from
the bench-only behavioural library, in its own run folder, side by side.  The
last step, every block on transistors with the transistor reference cycles, is
the loop bench itself ('make loop').
"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from . import spice

STEPS = [
    ("behavioural", "all"),
    ("bias", "ring,fine_dac,div32,phasegen,frontend,pdsm,tsense,outbuf"),
    ("bias, frontend", "ring,fine_dac,div32,phasegen,pdsm,tsense,outbuf"),
    ("bias, frontend, pdsm", "ring,fine_dac,div32,phasegen,tsense,outbuf"),
    ("bias, frontend, pdsm, ring, fine_dac", "div32,phasegen,tsense,outbuf"),
]


def run(step, behav):
    folder = spice.ROOT / "build" / "closing" / behav.replace(",", "_")
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, ILLORC_BEHAV=behav, ILLORC_RUN_DIR=str(folder))
    with open(folder / "bench.log", "w") as log:
        proc = subprocess.run([sys.executable, "-m", "illorc.bench", "loop", "--settle-only"],
                              cwd=spice.ROOT, env=env, stdout=log, stderr=subprocess.STDOUT)
    figures = spice.parse_figures((folder / "bench.log").read_text())
    return step, proc.returncode, figures


def main():
    with ThreadPoolExecutor(max_workers=len(STEPS)) as pool:
        results = list(pool.map(lambda s: run(*s), STEPS))
    print("| transistor blocks | band | K_DCO (ppm) | target density | lock (ppm) |")
    print("|---|---|---|---|---|")
    failed = 0
    for step, code, figures in results:
        if code or "loop_settle_ppm" not in figures:
            failed += 1
            print(f"| {step} | failed (exit {code}) | | | |")
            continue
        print(f"| {step} | {figures['loop_band']:.0f} | {figures['loop_kdco_ppm']:.0f} | "
              f"{figures['loop_target_density']:.4f} | {figures['loop_settle_ppm']:+.0f} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
