"""The loop bench's transistor check on a copy of the tree with a planted bug."""

import os
import subprocess

from . import spice
from .fits import note, say
from .loop_reference import CHARGE_TOLERANCE_PPM
from .loop_settings import ROOT


def planted(patch, corner="tt"):
    """The loop bench's transistor check on a copy of the tree with a deliberate test bug.

    The check runs without the settling run, which the bug does not reach. Returns 0
    when the check catches the bug: the charge figure lies outside its tolerance and
    the transistor cycles disagree with their twin.
    """
    patch = (ROOT / patch).resolve()
    if not patch.is_file():
        raise spice.SimulationError(f"no patch {patch}")
    copy = ROOT / "build" / "planted" / patch.stem
    if copy.exists():
        subprocess.run(["rm", "-rf", str(copy)], check=True)
    (copy / "build").mkdir(parents=True)
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=ROOT,
                           check=True, capture_output=True).stdout.split(b"\0")
    for name in filter(None, (f.decode() for f in files)):
        source = ROOT / name
        if source.is_file() and not name.startswith("build/"):
            target = copy / name
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_bytes(source.read_bytes())
    extracted = ROOT / "build" / "extracted"
    if extracted.is_dir():
        subprocess.run(["cp", "-r", str(extracted), str(copy / "build")], check=True)
    with open(patch) as text:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=copy, stdin=text, check=True)

    env = dict(os.environ, ILLORC_CORNER=corner, ILLORC_RUN_DIR=str(copy / "build" / "run"))
    env.pop("SIGNOFF_DIR", None)
    with open(copy / "bench.log", "w") as log:
        proc = subprocess.run(["python3", "-m", "illorc.loop", "check", "--corner", corner],
                              cwd=copy, env=env, stdout=log, stderr=subprocess.STDOUT)
    figures = spice.parse_figures((copy / "bench.log").read_text())
    if proc.returncode or "loop_check_agrees" not in figures:
        raise spice.SimulationError(f"the check on the planted copy did not finish (exit "
                                    f"{proc.returncode}), see {copy / 'bench.log'}")
    charge = figures["loop_charge_ppm"]
    caught = figures["loop_check_agrees"] == 0 and abs(charge) > CHARGE_TOLERANCE_PPM
    note(f"{patch.name} at {corner}: charge {charge:+.0f} ppm against {CHARGE_TOLERANCE_PPM} ppm, "
         f"the check {'fails' if not figures['loop_check_agrees'] else 'passes'}")
    say("planted_caught", int(caught))
    return 0 if caught else 1
