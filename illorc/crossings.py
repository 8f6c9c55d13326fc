"""Each leaf block's shortest bench at the crossings of the specification's ranges."""

import argparse
import hashlib
import json
import math
import os
import re
import sys
from contextlib import contextmanager
from pathlib import Path

from . import dco, fits, spice

ROOT = spice.ROOT
RESULTS = ROOT / "build" / "crossings"
BUFFER = "sky130_fd_sc_hd__buf_2"
INVERTER = "sky130_fd_sc_hd__inv_1"

# corner is the locked corner whose process the crossing shares
CROSSINGS = {
    "cold_slow": dict(process="ss", vdd=1.71, temp=-40, res="high", cap="high", corner="slow"),
    "hot_fast_low": dict(process="ff", vdd=1.71, temp=85, res="low", cap="low", corner="fast"),
    "tt_rc_high": dict(process="tt", vdd=1.8, temp=27, res="high", cap="high", corner="tt"),
    "tt_rc_low": dict(process="tt", vdd=1.8, temp=27, res="low", cap="low", corner="tt"),
}

# stated currents of the bias outputs (uA)
BIAS_NOMINAL_UA = {"istarve": 5.1, "idac": 1.14, "ipdsm": 5.0, "itsense": 5.0}
BIAS_TOLERANCE = 0.4

# a bound is (figure, kind, values): kind min, max, between, equal or near (reference, tolerance)
BOUNDS = {
    "bias": [("bias_start_us", "max", 20.0)]
            + [(f"{name}_ua", "near", (value, BIAS_TOLERANCE * value))
               for name, value in BIAS_NOMINAL_UA.items()],
    "ring": [("ring_band0_code1023_mhz", "min", 17.3),
             ("ring_band31_code0_mhz", "max", 14.7)],
    "fine_dac": [("dac_dnl_abs_lsb", "max", 0.5), ("dac_monotonic", "equal", 1.0)],
    "div32": [("div32_ok", "equal", 1.0)],
    "phasegen": [("phasegen_skew_shift_ps", "max", 50.0)],
    "frontend": [("frontend_slope_rad", "min", 0.6)],
    "pdsm": [("pdsm_density", "between", (0.3, 0.7))],
    "tsense": [("tsense_density", "between", (0.1, 0.85)),
               ("tsense_delay_ns", "max", 20.0)],
    "outbuf": [("outbuf_freq_mhz", "near", (16.0, 0.16)), ("outbuf_gated_ok", "equal", 1.0)],
}

BLOCKS = list(BOUNDS)


# verdict

def bound_text(kind, values):
    if kind == "min":
        return f">= {values:g}"
    if kind == "max":
        return f"<= {values:g}"
    if kind == "between":
        return f"{values[0]:g} to {values[1]:g}"
    if kind == "equal":
        return f"= {values:g}"
    if kind == "near":
        return f"{values[0]:g} +- {values[1]:g}"
    raise ValueError(f"unknown bound kind {kind}")


def meets(value, kind, values):
    if kind == "min":
        return value >= values
    if kind == "max":
        return value <= values
    if kind == "between":
        low, high = values
        if low > high:
            raise ValueError(f"bound {low} to {high} is empty")
        return low <= value <= high
    if kind == "equal":
        return value == values
    if kind == "near":
        reference, tolerance = values
        if tolerance < 0:
            raise ValueError(f"negative tolerance {tolerance}")
        return abs(value - reference) <= tolerance
    raise ValueError(f"unknown bound kind {kind}")


def verdict(figures, bounds):
    """Misses of a block's figures against its bounds; empty when every bound is met.

    A figure that is missing or not a finite number raises, so a broken run never passes.
    """
    if not bounds:
        raise ValueError("no bounds to judge")
    misses = []
    for name, kind, values in bounds:
        if name not in figures:
            raise KeyError(f"no figure {name}")
        value = figures[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"figure {name} is not a finite number: {value!r}")
        if not meets(value, kind, values):
            misses.append(f"{name} = {value:.4g}, bound {bound_text(kind, values)}")
    return misses


# deck edits

def replace_once(text, old, new):
    """Replace a line pattern that must occur exactly once in a deck."""
    found = len(re.findall(old, text, re.M))
    if found != 1:
        raise spice.SimulationError(f"deck pattern {old!r} found {found} times, not once")
    return re.sub(old, new, text, flags=re.M)


def temperature_tag(temp):
    return "m40" if temp < 0 else f"{temp:g}"


# Bias and tsense loop over temperature inside the deck, so the loop is cut to the
# crossing's own temperature. The ring list is cut to the two range ends.
def edit_bias(text, crossing):
    return replace_once(text, r"^set temps = \( -40 27 85 \)$",
                        f"set temps = ( {crossing['temp']:g} )")


def edit_ring(text, crossing):
    text = replace_once(text, r"^set bands = \(.*\)$", "set bands = ( 0 31 )")
    return replace_once(text, r"^set codes = \(.*\)$", "set codes = ( 0 1023 )")


def edit_tsense(text, crossing):
    text = replace_once(text, r"^foreach celsius -40 27 85$",
                        f"foreach celsius {crossing['temp']:g}")
    text = replace_once(text, r"^let gain_per_k = .*$", "")
    return replace_once(text, r"^echo tsense_gain_per_k = .*$", "")


def check_settings(text, crossing):
    """Raise where a deck still sets its own temperature or supply to a fixed value."""
    for m in re.finditer(r"(?im)^\s*(?:\.?option|\.options)\s+temp\s*=\s*([-+0-9.]+)\s*$", text):
        if float(m.group(1)) != crossing["temp"]:
            raise spice.SimulationError(f"deck sets temp {m.group(1)}, not {crossing['temp']}")
    for m in re.finditer(r"(?im)^\s*alterparam\s+vdd\s*=\s*([-+0-9.]+)\s*$", text):
        if float(m.group(1)) != crossing["vdd"]:
            raise spice.SimulationError(f"deck sets vdd {m.group(1)}, not {crossing['vdd']}")


# benches

def run_deck(deck, folder, crossing, kit, params=None, edit=None, check=True):
    path = spice.assemble(ROOT / "benches" / deck, folder, params=params, kit=kit)
    text = path.read_text()
    if edit:
        text = edit(text, crossing)
        path.write_text(text)
    if check:
        check_settings(text, crossing)
    figures, _, cpu = spice.run(path, folder)
    return figures, cpu


def required(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise spice.SimulationError(f"{deck} printed no {', '.join(missing)}")


def bench_bias(folder, crossing, state):
    figures, cpu = run_deck("bias.sp", folder, crossing, [BUFFER], edit=edit_bias)
    tag = temperature_tag(crossing["temp"])
    names = [f"{name}_ua_{tag}" for name in BIAS_NOMINAL_UA] + ["bias_start_us",
                                                                 f"bias_supply_ua_{tag}"]
    required(figures, names, "bias.sp")
    result = {"bias_start_us": figures["bias_start_us"],
              "bias_supply_ua": figures[f"bias_supply_ua_{tag}"]}
    for name in BIAS_NOMINAL_UA:
        result[f"{name}_ua"] = figures[f"{name}_ua_{tag}"]
    return result, cpu


def bench_ring(folder, crossing, state):
    figures, cpu = run_deck("ring.sp", folder, crossing, [INVERTER], edit=edit_ring)
    points = ring_points((folder / "ring.log").read_text())
    for point in [(0, 1023), (31, 0)]:
        if point not in points:
            raise spice.SimulationError(f"ring.sp gave no point at band {point[0]} code {point[1]}")
    return {"ring_band0_code1023_mhz": points[(0, 1023)] / 1e6,
            "ring_band0_code0_mhz": points[(0, 0)] / 1e6,
            "ring_band31_code1023_mhz": points[(31, 1023)] / 1e6,
            "ring_band31_code0_mhz": points[(31, 0)] / 1e6}, cpu


def ring_points(log):
    """Frequencies of the 'tune band code freq' lines of the ring bench, by (band, code)."""
    points = {}
    for line in log.splitlines():
        if line.startswith("tune "):
            fields = line.split()
            if len(fields) != 4:
                raise spice.SimulationError(f"garbled tuning line: {line!r}")
            points[(int(fields[1]), int(fields[2]))] = float(fields[3])
    return points


def bench_fine_dac(folder, crossing, state):
    figures, cpu = run_deck("fine_dac.sp", folder, crossing, [BUFFER])
    result = dco.dac_report(folder, figures)
    return result, cpu


def bench_div32(folder, crossing, state):
    figures, cpu = run_deck("div32.sp", folder, crossing, [BUFFER, INVERTER])
    names = ["div32_ok", "div32_ok_12mhz", "div32_ok_32mhz", "div32_delay_ps", "div32_power_uw"]
    required(figures, names, "div32.sp")
    return {name: figures[name] for name in names}, cpu


# With fit=1 the deck runs one transient at the header's temperature and supply. Its other
# branch, which sweeps both and is not run, is why the settings check is left out.
def phasegen_skews(folder, crossing):
    figures, cpu = run_deck("phasegen.sp", folder, crossing, [BUFFER], params={"fit": 1},
                            check=False)
    names = ["fit_drive_p_rise_ps", "fit_demod_rise_ps", "fit_drive_p_fall_ps",
             "fit_demod_fall_ps", "fit_rout_high_ohm", "fit_rout_low_ohm"]
    required(figures, names, "phasegen.sp")
    return {"phasegen_skew_ps": figures["fit_drive_p_rise_ps"] - figures["fit_demod_rise_ps"],
            "phasegen_skew_fall_ps": figures["fit_drive_p_fall_ps"] - figures["fit_demod_fall_ps"],
            "phasegen_delay_ps": figures["fit_drive_p_rise_ps"],
            "phasegen_rout_high_ohm": figures["fit_rout_high_ohm"],
            "phasegen_rout_low_ohm": figures["fit_rout_low_ohm"]}, cpu


# The skew's budget is its drift, so each crossing is held against the same deck at tt.
def bench_phasegen(folder, crossing, state):
    if "skew_tt_ps" not in state:
        raise spice.SimulationError("phasegen needs its reference run at tt, which did not run")
    result, cpu = phasegen_skews(folder, crossing)
    result["phasegen_skew_shift_ps"] = skew_shift(
        (result["phasegen_skew_ps"], result["phasegen_skew_fall_ps"]),
        (state["skew_tt_ps"], state["skew_fall_tt_ps"]))
    return result, cpu


def skew_shift(skews, references):
    """Larger move of the rising and falling skews from their references."""
    if len(skews) != 2 or len(references) != 2:
        raise ValueError("a rising and a falling skew and their references are needed")
    values = [float(x) for x in list(skews) + list(references)]
    if not all(math.isfinite(x) for x in values):
        raise ValueError(f"skews are not finite: {values}")
    return max(abs(values[0] - values[2]), abs(values[1] - values[3]))


def bench_frontend(folder, crossing, state):
    figures, cpu = run_deck("frontend.sp", folder, crossing, [BUFFER])
    names = ["frontend_f0_khz", "frontend_slope_rad", "frontend_phase_deg", "frontend_iout_ua"]
    required(figures, names, "frontend.sp")
    state["bridge_phase_rad"] = math.radians(figures["frontend_phase_deg"])
    return {name: figures[name] for name in names}, cpu


# The trim picks the window pair nearest the bridge's balance, so the modulator runs at the
# phase_sel that the front end's phase at this crossing gives, with the drive undelayed.
def bench_pdsm(folder, crossing, state):
    if "bridge_phase_rad" not in state:
        raise spice.SimulationError("pdsm needs the front end's phase, which did not run")
    psel = fits.phase_sel_for(state["bridge_phase_rad"])
    figures, cpu = run_deck("pdsm.sp", folder, crossing, [BUFFER, INVERTER],
                            params={"psel": psel})
    names = ["pdsm_density", "pdsm_bits", "pdsm_power_uw"]
    required(figures, names, "pdsm.sp")
    result = {name: figures[name] for name in names}
    result["pdsm_phase_sel"] = float(psel)
    return result, cpu


def bench_tsense(folder, crossing, state):
    figures, cpu = run_deck("tsense.sp", folder, crossing, [BUFFER, INVERTER], edit=edit_tsense)
    tag = temperature_tag(crossing["temp"])
    names = [f"tsense_{name}_{tag}" for name in ("density", "ideal", "delay_ns", "power_uw")]
    required(figures, names, "tsense.sp")
    return {"tsense_density": figures[f"tsense_density_{tag}"],
            "tsense_ideal": figures[f"tsense_ideal_{tag}"],
            "tsense_delay_ns": figures[f"tsense_delay_ns_{tag}"],
            "tsense_power_uw": figures[f"tsense_power_uw_{tag}"]}, cpu


def bench_outbuf(folder, crossing, state):
    figures, cpu = run_deck("outbuf.sp", folder, crossing, [BUFFER])
    names = ["outbuf_freq_mhz", "outbuf_gated_ok", "outbuf_power_uw", "outbuf_rise_ps",
             "outbuf_fall_ps", "outbuf_duty_pct", "outbuf_delay_ps"]
    required(figures, names, "outbuf.sp")
    return {name: figures[name] for name in names}, cpu


BENCHES = {
    "bias": ("benches/bias.sp", bench_bias),
    "ring": ("benches/ring.sp, bands 0 and 31 at codes 0 and 1023", bench_ring),
    "fine_dac": ("benches/fine_dac.sp through illorc.dco", bench_fine_dac),
    "div32": ("benches/div32.sp", bench_div32),
    "phasegen": ("benches/phasegen.sp, fit=1", bench_phasegen),
    "frontend": ("benches/frontend.sp, extracted front end", bench_frontend),
    "pdsm": ("benches/pdsm.sp, phase_sel from the front end", bench_pdsm),
    "tsense": ("benches/tsense.sp", bench_tsense),
    "outbuf": ("benches/outbuf.sp", bench_outbuf),
}


# runner

@contextmanager
def crossing_environment(name, crossing, folder):
    header = spice.corner_header(crossing, name, folder / "header.spice")
    settings = {"SIGNOFF_HEADER": str(header), "SIGNOFF_CORNER": crossing["corner"],
                "SIGNOFF_VDD": f"{crossing['vdd']:g}", "SIGNOFF_TEMP": f"{crossing['temp']:g}"}
    saved = {key: os.environ.get(key) for key in list(settings) + ["SIGNOFF_NETLIST"]}
    os.environ.update(settings)
    os.environ.pop("SIGNOFF_NETLIST", None)
    try:
        _, vdd, temp = spice.corner_settings()
        if vdd != crossing["vdd"] or temp != crossing["temp"]:
            raise spice.SimulationError(f"corner settings {vdd} V, {temp} C at {name}")
        yield
    finally:
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value


def run_block(block, name, crossing, state):
    folder = spice.run_folder(f"{name}/{block}")
    try:
        figures, cpu = BENCHES[block][1](folder, crossing, state)
        misses = verdict(figures, BOUNDS[block])
        status = "miss" if misses else "pass"
        error = None
    except (spice.SimulationError, KeyError, ValueError, OSError) as exc:
        figures, cpu, misses, status, error = {}, None, [], "failed", str(exc)
    return {"block": block, "crossing": name, "status": status, "figures": figures,
            "misses": misses, "error": error, "cpu_s": cpu, "folder": str(folder)}


def phasegen_reference():
    """The phasegen skews at the locked tt corner, the reference of every crossing."""
    tt = dict(spice.corners()["tt"], corner="tt")
    folder = spice.run_folder("reference_tt")
    result = {"block": "phasegen", "crossing": "reference_tt", "status": "pass",
              "figures": {}, "misses": [], "error": None, "cpu_s": None,
              "folder": str(folder / "phasegen")}
    with crossing_environment("reference_tt", tt, folder):
        try:
            result["figures"], result["cpu_s"] = phasegen_skews(
                spice.run_folder("reference_tt/phasegen"), tt)
        except (spice.SimulationError, OSError) as exc:
            result["status"], result["error"] = "failed", str(exc)
    return result, result["cpu_s"] or 0.0


def extraction_digest():
    path = ROOT / "build" / "extracted" / "frontend.spice"
    return hashlib.md5(path.read_bytes()).hexdigest() if path.exists() else None


def format_value(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def results_table(results, crossings):
    lines = ["| Block | Figure | Bound | " + " | ".join(crossings) + " |",
             "|---|---|---|" + "---|" * len(crossings)]
    for block in BLOCKS:
        rows = {r["crossing"]: r for r in results if r["block"] == block}
        if not rows:
            continue
        bounds = {fig: bound_text(kind, values) for fig, kind, values in BOUNDS[block]}
        names = []
        for r in rows.values():
            names += [n for n in r["figures"] if n not in names]
        for figure in names:
            cells = [format_value(rows[c]["figures"][figure])
                     if c in rows and figure in rows[c]["figures"] else "" for c in crossings]
            lines.append(f"| {block} | {figure} | {bounds.get(figure, '')} | "
                         + " | ".join(cells) + " |")
        cells = [rows[c]["status"] if c in rows else "" for c in crossings]
        lines.append(f"| {block} | verdict | | " + " | ".join(cells) + " |")
        cells = [f"{rows[c]['cpu_s']:.1f}" if c in rows and rows[c]["cpu_s"] is not None else ""
                 for c in crossings]
        lines.append(f"| {block} | CPU (s) | | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", choices=BLOCKS, action="append",
                        help="run this block alone (repeatable)")
    parser.add_argument("--crossing", choices=list(CROSSINGS), action="append",
                        help="run this crossing alone (repeatable)")
    parser.add_argument("--plain", action="store_true",
                        help="print figure names without the crossing and block, for one of each")
    args = parser.parse_args(argv)
    if args.plain and (len(args.only or []) != 1 or len(args.crossing or []) != 1):
        parser.error("--plain needs exactly one --only and one --crossing")
    blocks = args.only or BLOCKS
    if "pdsm" in blocks and "frontend" not in blocks:
        blocks = blocks + ["frontend"]
    blocks = [b for b in BLOCKS if b in blocks]
    names = args.crossing or list(CROSSINGS)

    results = []
    digest = extraction_digest()
    reference = {}
    if "phasegen" in blocks:
        reference, cpu = phasegen_reference()
        results.append(reference)
        print(f"# tt reference phasegen: skew {reference['figures'].get('phasegen_skew_ps')} ps"
              f", cpu {cpu:.1f} s" + (f", {reference['error']}" if reference["error"] else ""),
              flush=True)
    for name in names:
        crossing = CROSSINGS[name]
        folder = spice.run_folder(name)
        state = {}
        if not reference.get("error") and reference.get("figures"):
            state["skew_tt_ps"] = reference["figures"]["phasegen_skew_ps"]
            state["skew_fall_tt_ps"] = reference["figures"]["phasegen_skew_fall_ps"]
        with crossing_environment(name, crossing, folder):
            for block in blocks:
                result = run_block(block, name, crossing, state)
                results.append(result)
                for figure, value in result["figures"].items():
                    label = figure if args.plain else f"{name}.{block}.{figure}"
                    print(f"{label} = {value:.6g}")
                cpu = f"{result['cpu_s']:.1f} s" if result["cpu_s"] is not None else "none"
                detail = result["error"] or "; ".join(result["misses"])
                print(f"# {name} {block}: {result['status'].upper()}, cpu {cpu}"
                      + (f", {detail}" if detail else ""), flush=True)

    total = sum(r["cpu_s"] or 0.0 for r in results)
    columns = (["reference_tt"] if reference else []) + names
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / "results.md").write_text(
        f"# Crossing runs\n\nFront end from its extraction (md5 {digest}). "
        f"CPU in all {total:.1f} s.\n\n" + results_table(results, columns))
    (RESULTS / "results.json").write_text(json.dumps(
        {"extraction_md5": digest, "cpu_s": total, "results": results}, indent=1))
    failed = [r for r in results if r["status"] != "pass"]
    print(f"# {len(results)} runs, {len(failed)} not passed, cpu in all {total:.1f} s, "
          f"table in {RESULTS / 'results.md'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
