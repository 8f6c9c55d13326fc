"""Oscillator benches: the fine DAC's transfer and dithered mean, the ring's tuning and drift."""

import argparse
import os
import sys

import numpy as np

from . import measure, spice

ROOT = spice.ROOT
BUFFER = "sky130_fd_sc_hd__buf_2"
INVERTER = "sky130_fd_sc_hd__inv_1"

BENCHES = {
    "dac": ("fine_dac.sp", [BUFFER]),
    "dither": ("fine_dac_dither.sp", [BUFFER]),
    "ring": ("ring.sp", [BUFFER, INVERTER]),
    "drift": ("ring_drift.sp", [INVERTER]),
}

# dither windows of benches/fine_dac_dither.sp (s)
DITHER_LOW = (2e-6, 4e-6)
DITHER_HIGH = (6e-6, 8e-6)
DITHER_WINDOWS = ((0.25, 8e-6, 24e-6), (0.5, 24e-6, 40e-6), (0.75, 40e-6, 56e-6))
DITHER_CODES = (511, 63)
DNL_LIMIT = 0.5


# static transfer

def dac_steps(codes, current):
    """Code steps of a DAC transfer in units of its mean LSB, and that LSB.

    The codes must be consecutive and rising, and the transfer must rise end to end.
    """
    codes = measure._array(codes, "codes")
    current = measure._array(current, "current")
    if codes.size != current.size:
        raise ValueError(f"{codes.size} codes but {current.size} currents")
    if codes.size < 3:
        raise ValueError("a transfer needs at least three codes")
    if np.any(np.abs(np.diff(codes) - 1) > 1e-9):
        raise ValueError("the codes must rise by one at every step")
    lsb = (current[-1] - current[0]) / (codes[-1] - codes[0])
    if lsb <= 0:
        raise ValueError("the transfer does not rise from its first code to its last")
    return np.diff(current) / lsb, lsb


def dac_figures(codes, current):
    """DNL extremes, the largest DNL magnitude and monotonicity of a DAC transfer."""
    steps, lsb = dac_steps(codes, current)
    dnl = steps - 1
    return {"dac_dnl_min_lsb": float(dnl.min()),
            "dac_dnl_max_lsb": float(dnl.max()),
            "dac_dnl_abs_lsb": float(np.abs(dnl).max()),
            "dac_monotonic": float(np.all(steps > 0)),
            "dac_lsb_na": float(lsb * 1e9)}


def worst_transitions(codes, current, count=5):
    """The codes whose step into the next code has the largest DNL magnitude."""
    steps, _ = dac_steps(codes, current)
    order = np.argsort(-np.abs(steps - 1), kind="stable")[:count]
    codes = np.asarray(codes, dtype=float)
    return [(int(codes[k]), float(steps[k] - 1)) for k in order]


# dithered mean

def window_mean(t, i, t_start, t_stop):
    """Time average of a current over a window, trapezoidal between the samples."""
    t, i = measure._waveform(t, i, "current")
    t_start = measure._number(t_start, "t_start")
    t_stop = measure._number(t_stop, "t_stop")
    if t_start >= t_stop:
        raise ValueError(f"t_start ({t_start}) must come before t_stop ({t_stop})")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start} to {t_stop} s lies outside the waveform "
                         f"({t[0]} to {t[-1]} s)")
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(times, t, i)
    return float(np.trapezoid(values, times) / (t_stop - t_start))


def dither_errors(t, i, lsb, low=DITHER_LOW, high=DITHER_HIGH, windows=DITHER_WINDOWS):
    """Dithered mean against the static interpolation, in LSB, for each (fraction, start, stop)."""
    lsb = measure._number(lsb, "lsb")
    if lsb <= 0:
        raise ValueError(f"lsb must be positive, not {lsb}")
    i_low = window_mean(t, i, *low)
    i_high = window_mean(t, i, *high)
    errors = []
    for fraction, t_start, t_stop in windows:
        fraction = measure._number(fraction, "fraction")
        if not 0 < fraction < 1:
            raise ValueError(f"a dither fraction lies between 0 and 1, not {fraction}")
        mean = window_mean(t, i, t_start, t_stop)
        errors.append((mean - i_low - fraction * (i_high - i_low)) / lsb)
    return errors, (i_high - i_low) / lsb


def worst_magnitude(values):
    values = measure._array(values, "values")
    return float(np.abs(values).max())


# runner

def run_bench(kind, tag):
    deck, kit = BENCHES[kind]
    folder = spice.run_folder(tag)
    path = spice.assemble(ROOT / "benches" / deck, folder, kit=kit)
    figures, log, cpu = spice.run(path, folder)
    return folder, figures, log, cpu


def required(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise spice.SimulationError(f"{deck} printed no {', '.join(missing)}")


def dac_verdict(figures):
    """Where a DAC transfer misses its DNL bound or monotonicity; empty when it meets both."""
    misses = []
    for name in ("dac_dnl_abs_lsb", "dac_monotonic"):
        if name not in figures or not np.isfinite(figures[name]):
            raise ValueError(f"the transfer has no figure {name}")
    if figures["dac_dnl_abs_lsb"] >= DNL_LIMIT:
        misses.append(f"dnl {figures['dac_dnl_abs_lsb']:.3f} lsb, at least {DNL_LIMIT}")
    if figures["dac_monotonic"] != 1:
        misses.append("not monotonic")
    return misses


def dac_report(folder, figures):
    data = measure.read_wrdata(folder / "fine_dac_transfer.txt")
    codes = data[next(iter(data))]
    current = data["iout"]
    result = dac_figures(codes, current)
    for code, dnl in worst_transitions(codes, current, 3):
        print(f"# code {code} to {code + 1}: dnl {dnl:+.3f} lsb")
    required(figures, ["dac_ifine_fs_ua", "dac_span_pct"], "benches/fine_dac.sp")
    result["dac_ifine_fs_ua"] = figures["dac_ifine_fs_ua"]
    result["dac_span_pct"] = figures["dac_span_pct"]
    return result


def dither_report(folder, figures):
    required(figures, ["dac_lsb_na"], "benches/fine_dac_dither.sp")
    lsb = figures["dac_lsb_na"] * 1e-9
    result = {}
    worst = []
    for code in DITHER_CODES:
        data = measure.read_wrdata(folder / f"fine_dac_dither_{code}.txt")
        errors, unit = dither_errors(data["time"], data["iout"], lsb)
        print(f"# code {code}: dither unit {unit:.3f} lsb, errors "
              + ", ".join(f"{e:+.4f}" for e in errors) + " lsb at 1/4, 1/2, 3/4")
        result[f"dac_dither_error_{code}_lsb"] = worst_magnitude(errors)
        worst += errors
    result["dac_dither_error_lsb"] = worst_magnitude(worst)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=None)
    parser.add_argument("--name", default=None)
    parser.add_argument("--check", action="store_true",
                        help="exit 1 when the static transfer misses its dnl bound or monotonicity")
    args = parser.parse_args(argv)
    if args.check and args.bench != "dac":
        parser.error("--check applies to the dac bench")

    if args.corner not in spice.corners():
        parser.error(f"unknown corner {args.corner}")
    os.environ["ILLORC_CORNER"] = args.corner
    if args.seed:
        os.environ["ILLORC_SEED"] = str(args.seed)
    tag = args.name or f"{args.bench}_{args.corner}" + (f"_seed{args.seed}" if args.seed else "")

    folder, figures, _, cpu = run_bench(args.bench, tag)
    if args.bench == "dac":
        figures = dac_report(folder, figures)
    elif args.bench == "dither":
        figures = dither_report(folder, figures)
    else:
        figures = {name: value for name, value in figures.items()
                   if name.startswith(("dco_", "ring_"))}
    if not figures:
        raise spice.SimulationError(f"the {args.bench} bench printed no figures")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"# {args.bench} at {args.corner}" + (f", seed {args.seed}" if args.seed else "")
          + f": run folder {folder}, cpu {cpu:.1f} s")
    if args.check:
        misses = dac_verdict(figures)
        if misses:
            print("dac check failed: " + ", ".join(misses))
            return 1
        print("dac check passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
