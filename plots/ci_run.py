"""Outputs of a CI run of `signoff run signoff/illorc.toml`, as the plot scripts read them."""

import contextlib
import io
import os
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from illorc import fits, spice  # noqa: E402
from illorc.plant import Plant  # noqa: E402

DEFAULT = ROOT / "build" / "signoff" / "illorc"
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


def folder(argument=None):
    """The run's illorc folder, given it or the build/signoff folder that holds it."""
    path = Path(argument) if argument else DEFAULT
    for candidate in (path, path / "illorc"):
        if (candidate / "spec").is_dir():
            return candidate.resolve()
    raise SystemExit(f"{path} holds no CI run of signoff/illorc.toml (no spec folder)")


def bench(run, name, corner="tt"):
    path = run / "spec" / name / corner
    if not (path / "command.log").is_file():
        raise SystemExit(f"{path} holds no command.log of bench {name} at {corner}")
    return path


def figures(bench_folder):
    """Figures that the bench printed, by name."""
    out = {}
    for line in (bench_folder / "command.log").read_text().splitlines():
        m = FIGURE.match(line.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def notes(bench_folder, start):
    """The bench's comment lines that begin with start, without the '# '."""
    lines = (bench_folder / "command.log").read_text().splitlines()
    return [line[2:] for line in lines if line.startswith("# " + start)]


def model_params(model_folder, corner="tt"):
    """CornerParams of bench model at a corner, read back from the logs and traces it kept.

    fits.measure() runs again with each ngspice call replaced by the log that the CI run
    left in the same folder, so every parse and fit is the bench's own code. Nothing is
    simulated here, and a log that is missing or garbled fails as it would in the bench.
    """
    scratch = tempfile.TemporaryDirectory(prefix="illorc_plot_")
    saved = fits.run_deck, spice.run_folder, spice.setup_folder
    environment = {key: os.environ.pop(key) for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD",
                                                        "SIGNOFF_TEMP") if key in os.environ}
    os.environ["ILLORC_CORNER"] = corner

    def replay(deck, tag, text=None, includes=(), params=None, kit=None):
        kept = model_folder / tag
        log = kept / (Path(deck).stem + ".log")
        if not log.is_file():
            raise spice.SimulationError(f"the CI run kept no {log}")
        return log.read_text(errors="replace"), 0.0, kept

    def own_folder(tag):
        path = Path(scratch.name) / tag
        path.mkdir(parents=True, exist_ok=True)
        return path

    def kept_netlist(path):
        return None, model_folder / Path(path).name / "cells_merged.spice"

    fits.run_deck, spice.run_folder, spice.setup_folder = replay, own_folder, kept_netlist
    try:
        with contextlib.redirect_stdout(io.StringIO()):
            return fits.measure(spice.corner_settings())
    finally:
        fits.run_deck, spice.run_folder, spice.setup_folder = saved
        os.environ.update(environment)
        scratch.cleanup()


def model_plant(argument=None):
    """Plant of bench model at tt in a CI run, with the figures it printed.

    A plant file (tests/cases/plant_*.json) may be given instead, and then no figures
    come back.
    """
    if argument and str(argument).endswith(".json"):
        return Plant.from_json(argument), None
    model = bench(folder(argument), "model")
    return Plant(model_params(model)), figures(model)


def agrees(name, value, printed, tolerance):
    """Fail unless a figure recomputed here is the one that the CI run printed."""
    if printed is None:
        return
    if name not in printed:
        raise SystemExit(f"the CI run printed no {name}")
    if abs(value - printed[name]) > tolerance:
        raise SystemExit(f"{name} is {value:.6g} here against {printed[name]:.6g} in the CI run")
