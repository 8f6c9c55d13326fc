"""The settling run's last updates and the open-loop run at bench loop's step limit and at a finer one."""

import argparse
import os
import subprocess
import sys

import numpy as np

from . import measure, spice
from .fits import KIT, code_for, note, say
from .loop import (F_OUT, KMU, LOOP_GAIN, OPEN_UPDATES, PHASE_SEL, ROOT, SINC_FULL, UPDATE,
                   beside, bridge_mean, clock_path, clock_path_params, compile_logic,
                   dco_include, open_density, operating_point, oscillator_fit, read_trace,
                   settle_ic, target_frequency, write_presets)
from .loop_settings import SETTLE_T_MAX

# the decimator fills for three updates before the loop is enabled
FILL_UPDATES = 3
SETTLE_UPDATES = 4
REPEAT_UPDATES = 8
# An open-loop bitstream that repeats with a short period has locked onto a limit cycle,
# whose density holds over a band of frequencies (about 300 ppm wide at 11 ones in 28 at
# fast before the decision dither), so a target taken there leaves the lock anywhere in
# that band. The period is printed, 0 where none up to CYCLE_BITS is found.
CYCLE_BITS = 64
CYCLE_CHECKED = 256


def seconds(text):
    """A time such as 2n, 500p or 2e-9, in seconds."""
    scale = {"n": 1e-9, "p": 1e-12, "u": 1e-6}
    try:
        if text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except (ValueError, IndexError):
        raise argparse.ArgumentTypeError(f"not a time: {text!r}") from None


def label(t_max):
    return f"{t_max * 1e9:g}n"


def run_deck(tag, clock, dco, start, presets, updates, vdd, t_max, fraction=None):
    """The settling deck at the step limit given, with the integrator's fraction preset
    (in 64ths of an LSB) when one is given. Returns the trace, the waveform and the CPU."""
    folder = spice.run_folder(tag)
    compile_logic(folder)
    write_presets(folder, **presets)
    if fraction is not None:
        with open(folder / "preset.txt", "a") as text:
            text.write(f"{fraction}\n")
    codes, freqs = dco
    dco_include(folder, codes, freqs)
    f_start = float(np.interp(presets["code"] + (fraction or 0) / 64, codes, freqs))
    lines = settle_ic(start, f_start) + bridge_mean(vdd, "")
    (folder / "ic.spice").write_text("\n".join(lines) + "\n")
    params = dict(clock, t_stop=f"{updates * UPDATE + 5e-6:.6g}", t_max=label(t_max),
                  t_reset="0.5u", dither_on=1)
    path = spice.assemble(ROOT / "benches" / "settle.sp", folder, kit=KIT, params=params)
    figures, _, cpu = spice.run(path, folder)
    note(f"{tag}: {figures.get('steps', 0):.0f} steps, cpu {cpu:.0f} s")
    return read_trace(folder), measure.read_wrdata(folder / "settle.dat"), cpu


def preset_of(code):
    """Integer code and fraction in 64ths for a fractional code."""
    whole = int(np.floor(code))
    fraction = int(round((code - whole) * 64))
    if fraction == 64:
        whole, fraction = whole + 1, 0
    return whole, fraction


def cycle_length(wave, vdd):
    """Shortest period of the last CYCLE_CHECKED bits, or 0 if none up to CYCLE_BITS."""
    bits = measure.sample_at_edges(wave["time"], wave["v(cmp_ck)"], wave["v(bit_wb)"],
                                   vdd / 2, "fall")[-CYCLE_CHECKED:]
    for period in range(1, CYCLE_BITS + 1):
        if np.array_equal(bits[period:], bits[:-period]):
            return period
    return 0


def repeat(t_max, clock, osc, start, vdd, phase_sel, k_i, code):
    """Open-loop run at 16 MHz, then the settling run from a preset near lock, at one limit.

    The settling run targets this limit's own open-loop density. Without a code given it
    starts where the fitted oscillator gives the target frequency.
    """
    tag = label(t_max)
    presets = dict(band=osc["band"], code=round(osc["code_lock"]), phase_sel=phase_sel,
                   target=SINC_FULL // 2, k_i=0)
    flat = ([0, 1023], [F_OUT, F_OUT])
    trace, wave, cpu_open = run_deck(f"repeat_open_{tag}", clock, flat, start, presets,
                                     OPEN_UPDATES, vdd, t_max)
    dens, drift = open_density(trace)
    cycle = cycle_length(wave, vdd)
    if not 0.3 <= dens <= 0.7:
        raise spice.SimulationError(f"the open-loop density {dens:.4f} at {tag} lies outside "
                                    f"0.3 to 0.7 at phase_sel {phase_sel}")
    target = int(round(dens * SINC_FULL))
    f_target = target_frequency(target, dens)

    dco = (osc["codes"], osc["freqs"])
    if code is None:
        code = code_for(osc["codes"], osc["freqs"], f_target)
    whole, fraction = preset_of(code)
    presets = dict(band=osc["band"], code=whole, phase_sel=phase_sel, target=target, k_i=k_i)
    updates = FILL_UPDATES + SETTLE_UPDATES + REPEAT_UPDATES
    trace, wave, cpu_settle = run_deck(f"repeat_settle_{tag}", clock, dco, start, presets,
                                       updates, vdd, t_max, fraction)
    if trace.shape[0] < updates:
        raise spice.SimulationError(f"the settling run at {tag} gave {trace.shape[0]} updates")

    # the last REPEAT_UPDATES updates, from the strobe before them to the last
    t_last = trace[-1, 0] * 1e-9
    t_first = trace[-1 - REPEAT_UPDATES, 0] * 1e-9
    f_drive = 32 * measure.frequency(wave["time"], wave["v(drive_p)"], vdd / 2, t_first, t_last)
    counts = trace[-REPEAT_UPDATES:, 1]
    return dict(dens=dens, drift=drift, cycle=cycle, target=target, f_target=f_target,
                preset=whole + fraction / 64, codes=trace[:, 3].astype(int),
                counts=counts.astype(int),
                lock_ppm=measure.lock_error_ppm(f_drive, f_target),
                count_error=float(counts.mean() - target), cpu_open=cpu_open,
                cpu_settle=cpu_settle)


def report(tag, result, suffix):
    note(f"{tag}: open-loop density {result['dens']:.6f} (drift {result['drift']:+.6f}), target "
         f"{result['target']}, preset code {result['preset']:.3f}")
    note(f"{tag}: codes {' '.join(str(c) for c in result['codes'])}")
    note(f"{tag}: last counts {' '.join(str(c) for c in result['counts'])}")
    say(f"repeat_open_density{suffix}", result["dens"])
    say(f"repeat_open_cycle_bits{suffix}", result["cycle"])
    say(f"repeat_lock_ppm{suffix}", result["lock_ppm"])
    say(f"repeat_count_error{suffix}", result["count_error"])
    say(f"repeat_cpu_open{suffix}_s", result["cpu_open"])
    say(f"repeat_cpu_settle{suffix}_s", result["cpu_settle"])


def corner_plant(op_tag):
    """The corner's clock path, fitted oscillator and operating point at the lock code."""
    name, vdd, _ = spice.corner_settings()
    cpu = {}
    div, phase, cpu["clock_path"] = clock_path()
    clock = clock_path_params(div, phase)
    osc, tuning_cpu = oscillator_fit()
    cpu.update({f"tuning_{part}": value for part, value in tuning_cpu.items()})
    start, cpu["operating_point"] = operating_point(osc["band"], osc["code_lock"], op_tag)
    return name, vdd, clock, osc, start, cpu


def main(t_max, code=None):
    ci_t_max = seconds(SETTLE_T_MAX)
    name, vdd, clock, osc, start, cpu = corner_plant("repeat_op")
    k_i = int(round(64 * LOOP_GAIN / (osc["kdco"] * 32 * KMU)))
    phase_sel = PHASE_SEL[name]
    note(f"{name}: band {osc['band']}, 16 MHz at code {osc['code_lock']:.2f}, K_I {k_i / 64:.2f}, "
         f"limits {label(ci_t_max)} and {label(t_max)}")

    # one ngspice process a limit
    ci_job = beside(repeat, ci_t_max, clock, osc, start, vdd, phase_sel, k_i, code)
    converged = repeat(t_max, clock, osc, start, vdd, phase_sel, k_i, code)
    ci = ci_job.result()

    report(label(ci_t_max), ci, "_ci")
    report(label(t_max), converged, "")
    say("repeat_t_max_ns", t_max * 1e9)
    say("repeat_lock_difference_ppm", converged["lock_ppm"] - ci["lock_ppm"])
    say("repeat_open_difference_ppm", 1e6 * (converged["dens"] - ci["dens"]) / KMU)
    for part, value in cpu.items():
        say(f"repeat_cpu_{part}_s", value)
    total = sum(cpu.values()) + sum(r[k] for r in (ci, converged)
                                    for k in ("cpu_open", "cpu_settle"))
    say("repeat_cpu_total_s", total)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="settling and open-loop runs at a finer step "
                                                 "limit, beside runs at bench loop's own")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--t-max", type=seconds, default=seconds(SETTLE_T_MAX) / 2)
    parser.add_argument("--code", type=float, default=None,
                        help="preset code with its fraction, the fitted lock code if not given")
    args = parser.parse_args()
    os.environ["ILLORC_CORNER"] = args.corner
    try:
        main(args.t_max, args.code)
    except (spice.SimulationError, ValueError, subprocess.CalledProcessError) as error:
        print(f"loop_repeat failed: {error}", file=sys.stderr)
        sys.exit(2)
