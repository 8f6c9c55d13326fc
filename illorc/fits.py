"""Block analyses at one corner: the parameters of the loop model."""

import re

import numpy as np

from . import measure, spice

ROOT = spice.ROOT
KIT = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1"]
ALL_BANDS = list(range(32))
EDGE_CODES = [0, 512, 1023]
MID_CODE = 512


def say(name, value, fmt="{:.6g}"):
    print(f"{name} = {fmt.format(value)}", flush=True)


def note(text):
    print(f"# {text}", flush=True)


# tuning sweep

def set_list(text, marker, values):
    """Replace the list on the line below a '* band list' or '* code list' marker."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if line.strip().lower() == f"* {marker} list":
            target = lines[i + 1]
            m = re.match(r"^(.*?\(\s*)[-0-9\s]+(\s*\).*)$", target)
            if not m:
                raise spice.SimulationError(f"unexpected {marker} list line: {target}")
            lines[i + 1] = m.group(1) + " ".join(str(v) for v in values) + " " + m.group(2).lstrip()
            return "\n".join(lines) + "\n"
    raise spice.SimulationError(f"benches/ring.sp has no '* {marker} list' marker")


def tuning(bands, codes, tag):
    text = (ROOT / "benches" / "ring.sp").read_text()
    text = set_list(set_list(text, "band", bands), "code", codes)
    folder = spice.run_folder(tag)
    deck = folder / "ring.sp"
    deck.write_text(text)
    path = spice.assemble(deck, folder, kit=KIT)
    _, log, cpu = spice.run(path, folder)
    table = measure.parse_tune_lines(log)
    missing = [(b, c) for b in bands for c in codes if (b, c) not in table]
    if missing:
        raise spice.SimulationError(f"tuning sweep gave no frequency for {missing[:4]}")
    return table, cpu


def band_for(table, f_target):
    """Band whose mid-code frequency lies nearest f_target."""
    bands = sorted(b for b, c in table if c == MID_CODE)
    if not bands:
        raise spice.SimulationError("the tuning sweep has no mid-code points")
    return min(bands, key=lambda b: abs(np.log(table[(b, MID_CODE)] / f_target)))


def code_for(codes, freqs, f_target):
    if not (freqs[0] < f_target < freqs[-1]) or np.any(np.diff(freqs) <= 0):
        raise spice.SimulationError("fine sweep is not monotonic around the target")
    return float(np.interp(f_target, freqs, codes))


# model bench

def model():
    name, vdd, temp = spice.corner_settings()
    table, cpu = tuning(ALL_BANDS, EDGE_CODES, "model_tuning")
    figures = measure.dco_table_figures(table)
    note(f"tuning sweep at {name}, {vdd} V, {temp} C: {len(table)} points, cpu {cpu:.0f} s")
    for key in ["dco_fmin_mhz", "dco_fmax_mhz", "dco_overlap_pct"]:
        say(key, figures[key])
    say("dco_step_max_pct", figures["dco_step_max_pct"])
