"""Bench loop at the corner, and the command line of the loop runs kept out of CI."""

import os
import subprocess

import numpy as np

from . import measure, spice
from .spice import beside
from .fits import note, say
# runs and their settings, importable from illorc.loop
from .loop_band import (AFTER_WINDOWS, SATURATE_UPDATES, SEARCH_COUNT_BITS, SEARCH_SETTLE_BITS,
                        band_change, plain_counts)
from .loop_decks import (BRIDGE_INNER, CONTROL, SETTLE_BLOCKS, SETTLE_NETS, bridge_mean,
                         compile_logic, dco_include, figures_of, first_after, operating_point,
                         read_decisions, read_events, read_trace, settle_deck, settle_ic,
                         simulate, write_presets)
from .loop_fit import (COARSE_BANDS, DIV_FIGURES, END_BAND_REACH, FINE_GRID, NEAR_LOCK,
                       PATH_STRIDE, PHASE_FIGURES, PRESET_STEP, clock_path, clock_path_params,
                       lock_band, oscillator_fit, path_codes, smooth_curve)
from .loop_open import OPEN_AVERAGED, OPEN_UPDATES, open_density, open_loop, target_frequency
from .loop_planted import planted
from .loop_reference import (CHARGE_TOLERANCE_PPM, LOCK_CYCLES, PLATE_MARGIN, POWER_CORNERS,
                             REFERENCE_CYCLES, RING_STAGES, STEP_CODES, STEP_CYCLES,
                             TRANSISTOR_T_MAX, TWIN_T_MAX, cycles, logged_windows,
                             period_counts, reference_cycles, report_check, ring_running,
                             step_shift, transistor_deck)
from .loop_settings import DRIVE, F_OUT, KMU, LOOP_GAIN, PHASE_SEL, ROOT, SINC_FULL, UPDATE
from .loop_settle import (LOCK_UPDATES, SETTLE_UPDATES, model_agreement, model_params,
                          settle_run, settled, step_mismatch)
from .loop_spread import (SPREAD_EN, SPREAD_MEASURED, SPREAD_OFFSET, SPREAD_PERIOD,
                          SPREAD_UPDATES, spread_run, spread_top)
from .loop_sweep import MODULATOR_MHZ, decision_timing, modulator

# The settling run starts beside the open-loop run from the density that the open-loop run
# gave at 2.5 ns (bench loop at tt, and the 16 MHz points of make deadband at slow and fast,
# extracted front end), and is run again from the new density if the two differ by more
# than DENSITY_SLACK (about 170 ppm, where a 10% error in KMU costs 17 ppm).
EXPECTED_DENSITY = {"tt": 0.4685, "slow": 0.4847, "fast": 0.3871}
DENSITY_SLACK = 0.0003


# bench loop

def loop(settle_only=False, dither=True, mid_step=False, check_only=False, spread=False,
         open_only=False):
    """Bench loop at the corner; the options serve runs kept out of CI.

    dither=False runs the settling run with the oscillator deaf to the dither cell,
    mid_step=True scales the oscillator fit so that 16 MHz falls in the middle of a
    code step, check_only=True runs the transistor check without the settling run,
    spread=True runs the loop in lock with the spread on instead of the settling run, and
    open_only=True stops after the open-loop run, whose density EXPECTED_DENSITY records.
    """
    name, vdd, temp = spice.corner_settings()
    cpu = {}

    # the transistor deck needs no clock path fit, so it starts while the fit runs
    clock_job = beside(clock_path)
    osc, tuning_cpu = oscillator_fit()
    for part, seconds in tuning_cpu.items():
        cpu[f"tuning_{part}"] = seconds
    if mid_step:
        middle = np.floor(osc["code_lock"]) + 0.5
        osc["freqs"] = osc["freqs"] * F_OUT / np.interp(middle, osc["codes"], osc["freqs"])
        osc["code_lock"] = middle
        note(f"oscillator fit scaled so that 16 MHz falls at code {middle}")
    band, code_lock, kdco = osc["band"], osc["code_lock"], osc["kdco"]
    dco = (osc["codes"], osc["freqs"])
    k_i = int(round(64 * LOOP_GAIN / (kdco * 32 * KMU)))
    note(f"{name}: band {band}, code {code_lock:.1f} gives 16 MHz, preset {osc['code_preset']}, "
         f"K_DCO {kdco * 1e6:.1f} ppm/LSB, K_I {k_i / 64:.2f}, {osc['codes'].size} fitted codes")
    say("loop_band", band)
    say("loop_kdco_ppm", kdco * 1e6)

    start, cpu["operating_point"] = operating_point(band, code_lock, "loop_op")

    # Ten cycles never reach an update, so the reference cycles take the recorded target
    # and run beside the settling and open-loop runs.
    phase_sel = PHASE_SEL[name]
    recorded = int(round(EXPECTED_DENSITY[name] * SINC_FULL))
    check_job = None
    if not (settle_only or spread or open_only):
        check_job = beside(reference_cycles, osc, clock_job, start, phase_sel, recorded, k_i,
                           vdd)

    div, phase, cpu["clock_path"] = clock_job.result()
    clock = clock_path_params(div, phase)
    note(f"{name}: d32 {div['fit_d32_rise_ps']:.0f}/{div['fit_d32_fall_ps']:.0f} ps, drive_p "
         f"{phase['fit_drive_p_rise_ps']:.0f}/{phase['fit_drive_p_fall_ps']:.0f} ps, demod "
         f"{phase['fit_demod_rise_ps']:.0f}/{phase['fit_demod_fall_ps']:.0f} ps after ck16, "
         f"drive {phase['fit_rout_high_ohm']:.0f}/{phase['fit_rout_low_ohm']:.0f} ohm")
    say("loop_skew_ps", phase["fit_drive_p_rise_ps"] - phase["fit_demod_rise_ps"])
    preset_step = dict(band=band, code=osc["code_preset"], k_i=k_i)
    settle_job = None
    if not (check_only or spread or open_only):
        settle_job = beside(settle_run, clock, dco, start, vdd, dither,
                            dict(preset_step, phase_sel=phase_sel, target=recorded))

    # target density at exactly 16 MHz, loop held
    dens, drift, phase_sel, cpu["open_loop"] = open_loop(name, clock, band, code_lock, start, vdd)
    target = int(round(dens * SINC_FULL))
    f_target = target_frequency(target, dens)
    say("loop_phase_sel", phase_sel)
    say("loop_open_density", dens)
    say("loop_open_drift_ppm", 1e6 * drift / KMU)

    if open_only:
        report_cpu(cpu)
        return
    if spread:
        spread_run(osc, clock, start, phase_sel, target, k_i, vdd, f_target, cpu)
        report_cpu(cpu)
        return

    check = None
    if check_job is not None:
        check = check_job.result()
        if check["phase_sel"] != phase_sel:
            note(f"the reference cycles ran at phase_sel {check['phase_sel']}, the open loop "
                 f"chose {phase_sel}, so they run again")
            cpu["check_first"] = sum(check["cpu"].values())
            check = reference_cycles(osc, clock_job, start, phase_sel, target, k_i, vdd)
        cpu.update(check["cpu"])
        report_check(check, name)
    if check_only:
        report_cpu(cpu)
        return

    # settling run from the preset, PRESET_STEP codes slow
    settle = settle_job.result()
    ran = settle["presets"]
    if ran["phase_sel"] != phase_sel or abs(ran["target"] / SINC_FULL - dens) > DENSITY_SLACK:
        note(f"the settling run's target density {ran['target'] / SINC_FULL:.4f} at phase_sel "
             f"{ran['phase_sel']} is off the open loop's, so it runs again")
        cpu["settle_first"] = settle["cpu"]
        settle = settle_run(clock, dco, start, vdd, dither,
                            dict(preset_step, phase_sel=phase_sel, target=target))
    target = settle["presets"]["target"]
    f_target = target_frequency(target, dens)
    say("loop_target_density", target / SINC_FULL)
    figures, trace, wave, cpu["settle"] = (settle[k] for k in ("figures", "trace", "wave", "cpu"))
    f_settled = settled(wave, trace, vdd)
    lock_ppm = measure.lock_error_ppm(f_settled, f_target)
    codes_seen = trace[:, 3].astype(int)
    note(f"settling run: {len(trace)} updates, code {codes_seen[0]} to {codes_seen[-1]}, "
         f"{f_settled / 1e6:.6f} MHz against {f_target / 1e6:.6f} MHz ({lock_ppm:+.0f} ppm), "
         f"{figures.get('steps', 0):.0f} steps")
    say("loop_settle_ppm", lock_ppm)
    note("settling codes " + " ".join(str(c) for c in codes_seen))
    settle_state = dict(name=name, vdd=vdd, temp=temp, osc=osc, dens=dens, phase_sel=phase_sel,
                        k_i=k_i, target=target, codes=codes_seen,
                        r_drive=(phase["fit_rout_high_ohm"] + phase["fit_rout_low_ohm"]) / 2)
    model_agreement(settle_state, cpu)
    report_cpu(cpu)
    if settle_only:
        return
    if check["agree"]:
        say("lock_ppm", abs(lock_ppm))
    else:
        note("the transistor cycles disagree with the settling twin, so lock_ppm is withheld")


def report_cpu(cpu):
    for part, seconds in cpu.items():
        say(f"loop_cpu_{part}_s", seconds)
    say("loop_cpu_total_s", sum(cpu.values()))


if __name__ == "__main__":
    import argparse
    import sys
    parser = argparse.ArgumentParser(description="loop runs kept out of CI")
    parser.add_argument("action", choices=["planted", "band-change", "no-dither", "mid-step", "check",
                                           "spread", "open"])
    parser.add_argument("patch", nargs="?")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    try:
        if args.action != "planted":
            os.environ["ILLORC_CORNER"] = args.corner
        if args.action == "band-change":
            sys.exit(band_change())
        if args.action == "no-dither":
            loop(settle_only=True, dither=False)
            sys.exit(0)
        if args.action == "mid-step":
            loop(settle_only=True, mid_step=True)
            sys.exit(0)
        if args.action == "check":
            loop(check_only=True)
            sys.exit(0)
        if args.action == "spread":
            loop(spread=True)
            sys.exit(0)
        if args.action == "open":
            loop(open_only=True)
            sys.exit(0)
        if not args.patch:
            parser.error("planted needs a patch")
        sys.exit(planted(args.patch, args.corner))
    except (spice.SimulationError, ValueError, subprocess.CalledProcessError) as error:
        print(f"{args.action} failed: {error}", file=sys.stderr)
        sys.exit(2)
