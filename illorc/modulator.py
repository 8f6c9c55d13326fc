"""Front-end and modulator runs at one corner."""

import argparse
import contextlib
import os
import sys
from pathlib import Path

import numpy as np

from illorc import measure, spice

KIT = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1")
POINT_DECK = spice.ROOT / "benches" / "pdsm.sp"
RECOVERY_DECK = spice.ROOT / "benches" / "pdsm_recovery.sp"
LEAK_DECK = spice.ROOT / "benches" / "pdsm_leak.sp"
WAVE = "pdsm_tran.dat"
LEAK_WAVE = "pdsm_leak.dat"

# window pair (k, k + 2) that puts the density near 0.5 at 16 MHz, from the bridge phase of
# benches/frontend.sp (-0.8, -11.1 and +10.8 degrees at tt, slow and fast)
PHASE_SEL = {"tt": 7, "slow": 8, "fast": 6}
F_CK = 16e6
KMU_STEP = 0.02
OFFSET_MV = 2.0
SUPPLY = (1.71, 1.89)
VG_EXTRA_PF = 0.2
LEAK_START_MV = (100.0, -100.0)
LEAK_FRAMES = 24
LEAK_SKIP = 3
WINDOW = 32
TOLERANCE = 2

# the decision is read half a ck16 cycle after cmp_ck rises, and int1 is read 2 ns before the
# earliest window edge, which lies four cycles after cmp_ck
BIT_DELAY_CYCLES = 0.5
STATE_LEAD = 2e-9
LEAD_CYCLES = 4


# waveform to frames

def frames(t, cmp_ck, bit, int1, vdd):
    """Decision and int1 state of every frame, from the cmp_ck rises.

    The int1 state is taken just before the earliest window edge of the frame, so the change
    from one frame to the next depends on that frame's decision alone.
    """
    t, cmp_ck = measure._waveform(t, cmp_ck, "cmp_ck")
    _, bit = measure._waveform(t, bit, "bit_wb")
    _, int1 = measure._waveform(t, int1, "int1")
    vdd = measure._number(vdd, "vdd")
    rises = measure.crossings(t, cmp_ck, 0.5 * vdd, "rise")
    if rises.size < 3:
        raise ValueError(f"{rises.size} cmp_ck rises, at least 3 are needed")
    tck = float(np.median(np.diff(rises))) / 32
    sample_bit = rises + BIT_DELAY_CYCLES * tck
    sample_state = rises + LEAD_CYCLES * tck - STATE_LEAD
    keep = sample_state <= t[-1]
    bits = (np.interp(sample_bit[keep], t, bit) >= 0.5 * vdd).astype(int)
    state = np.interp(sample_state[keep], t, int1)
    return rises[keep], bits, state


def ones_density(bits):
    bits = measure._array(bits, "bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    return float(bits.mean())


def checked_frames(bits, state):
    """Bits and int1 states frame by frame, checked."""
    bits = measure._array(bits, "bits")
    state = measure._array(state, "int1 state")
    if bits.size != state.size:
        raise ValueError(f"{bits.size} bits against {state.size} int1 states")
    if bits.size < 4:
        raise ValueError(f"{bits.size} frames, at least 4 are needed")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    return bits, state


def balance_density(bits, state):
    """Density at which the first integrator's net charge a frame is zero.

    The change of int1 over frame n is fitted as c + a*b[n], and the balance is -c/a. It
    resolves far finer than the ones count of a short run.
    """
    bits, state = checked_frames(bits, state)
    step = np.diff(state)
    used = bits[:-1]
    if used.min() == used.max():
        raise ValueError("the bits never toggle, so the modulator is saturated")
    design = np.column_stack([np.ones(used.size), used])
    (c, a), *_ = np.linalg.lstsq(design, step, rcond=None)
    density = -c / a
    if not 0 <= density <= 1:
        raise ValueError(f"balance density {density:.4f} lies outside 0 to 1 "
                         f"(step {c:.4g} V for bit 0, {c + a:.4g} V for bit 1)")
    return float(density), float(c), float(c + a)


def charge_fit(runs):
    """Open-loop density at zero integrator state, from runs with a forced pick.

    Each run is (bits, state) frame by frame. The change of int1 over frame n is fitted as
    c + a*b[n] + g*x[n], where x[n] is the state at its start, and -c/a is the density that
    leaves no charge at zero state. An alternating pick ties x to b within one run, so two
    runs of opposite phase are fitted together.
    """
    rows, steps = [], []
    for bits, state in runs:
        bits, state = checked_frames(bits, state)
        steps.append(np.diff(state))
        rows.append(np.column_stack([np.ones(bits.size - 1), bits[:-1], state[:-1]]))
    if not rows:
        raise ValueError("no runs to fit")
    design = np.vstack(rows)
    step = np.concatenate(steps)
    if np.linalg.matrix_rank(design) < 3:
        raise ValueError("the bits and the int1 state do not vary apart, so the fit is not defined")
    (c, a, g), *_ = np.linalg.lstsq(design, step, rcond=None)
    density = -c / a
    if not 0 <= density <= 1:
        raise ValueError(f"open-loop density {density:.4f} lies outside 0 to 1 "
                         f"(step {c:.4g} V for bit 0, {c + a:.4g} V for bit 1)")
    return float(density), float(c), float(a), float(g)


def flip_values(t, demod, int1, vdd, edge):
    """int1 just before each demod edge of the given direction."""
    t, demod = measure._waveform(t, demod, "demod")
    _, int1 = measure._waveform(t, int1, "int1")
    times = measure.crossings(t, demod, 0.5 * measure._number(vdd, "vdd"), edge) - STATE_LEAD
    times = times[times >= t[0]]
    if times.size == 0:
        raise ValueError(f"demod has no {edge} edge")
    return times, np.interp(times, t, int1)


def recovery_bits(bits, settled, window=WINDOW, tolerance=TOLERANCE):
    """Bits from the start until every later window count stays within tolerance of settled.

    settled is the density the modulator settles to, so the settled count is window*settled.
    """
    bits = measure._array(bits, "bits")
    settled = measure._number(settled, "settled density")
    if not 0 <= settled <= 1:
        raise ValueError(f"settled density {settled} lies outside 0 to 1")
    if bits.size < 2 * window:
        raise ValueError(f"{bits.size} bits, at least {2 * window} are needed")
    counts = np.convolve(bits, np.ones(window), "valid")
    good = np.abs(counts - window * settled) <= tolerance
    if not good[-window:].all():
        raise ValueError("the count has not settled by the end of the run")
    bad = np.flatnonzero(~good)
    return int(bad[-1] + 1) if bad.size else 0


def leak_fit(runs):
    """Leak of int1 a frame, 1 - r, from v[k+1] = r*v[k] + c fitted over runs of frame states.

    Every run has its own c, which takes up the amplifier's offset, and all share r.
    """
    rows, steps = [], []
    for number, states in enumerate(runs):
        states = measure._array(states, "int1 states")
        if states.size < 3:
            raise ValueError(f"{states.size} frame states, at least 3 are needed")
        offsets = np.zeros((states.size - 1, len(runs)))
        offsets[:, number] = 1
        rows.append(np.column_stack([states[:-1], offsets]))
        steps.append(states[1:])
    if not rows:
        raise ValueError("no runs to fit")
    design = np.vstack(rows)
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise ValueError("the states do not move apart from their offsets, so the fit is not defined")
    solution, *_ = np.linalg.lstsq(design, np.concatenate(steps), rcond=None)
    return float(1 - solution[0]), [float(c) for c in solution[1:]]


def ring_ratio(t, vg, edge, first=30e-9, span=150e-9):
    """Largest swing of vg against its first peak after the chopper flip at edge.

    The first peak is the largest excursion within first of the edge, and the swing the
    largest excursion of the other sign after it and within span. For a second-order loop
    kicked at the flip the ratio is exp(-pi zeta / sqrt(1 - zeta^2)).
    """
    t, vg = measure._waveform(t, vg, "vg")
    if not (t[0] <= edge and edge + span <= t[-1]):
        raise ValueError(f"the flip at {edge:.4g} s does not lie inside the waveform")
    grid = edge + np.linspace(0, span, 1201)
    trace = np.interp(grid, t, vg)
    early = grid <= edge + first
    peak = int(np.argmax(np.abs(np.where(early, trace, 0))))
    if trace[peak] == 0:
        raise ValueError("vg does not move at the flip")
    sign = np.sign(trace[peak])
    swing = max(float(-sign * trace[peak:].min() if sign > 0 else trace[peak:].max()), 0.0)
    return swing / abs(float(trace[peak]))


def shift_ppm(density, reference, kmu):
    """Density shift as relative frequency, in ppm, through the modulator gain."""
    kmu = measure._number(kmu, "kmu")
    if kmu <= 0:
        raise ValueError(f"the modulator gain must be positive, not {kmu}")
    return 1e6 * (measure._number(density, "density") - measure._number(reference, "reference")) / kmu


def offset_netlist(text, device="xm1a", node="vg_p"):
    """Netlist copy with vos_test in series with one gate of the first pair."""
    lines = text.splitlines()
    inside = False
    for number, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", "pdsm"]:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            break
        elif inside and words and words[0] == device:
            if len(words) < 5 or words[2] != node:
                raise ValueError(f"{device} does not have its gate on {node}: {line}")
            words[2] = "vos_gate"
            lines[number] = " ".join(words)
            lines.insert(number + 1, f"vos_test vos_gate {node} dc {{vos}}")
            return "\n".join(lines) + "\n"
    raise ValueError(f"no {device} inside .subckt pdsm")


# runs

@contextlib.contextmanager
def netlist_override(path):
    old = os.environ.get("SIGNOFF_NETLIST")
    os.environ["SIGNOFF_NETLIST"] = str(path)
    try:
        yield
    finally:
        if old is None:
            del os.environ["SIGNOFF_NETLIST"]
        else:
            os.environ["SIGNOFF_NETLIST"] = old


def run(deck, name, params, patch=None):
    folder = spice.run_folder(name)
    if patch is None:
        path = spice.assemble(deck, folder, params=params, kit=KIT)
    else:
        _, netlist = spice.setup_folder(folder)
        patched = folder / "cells_patched.spice"
        patched.write_text(patch(Path(netlist).read_text()))
        with netlist_override(patched):
            path = spice.assemble(deck, folder, params=params, kit=KIT)
    figures, _, cpu = spice.run(path, folder)
    wave = measure.read_wrdata(folder / WAVE)
    return figures, wave, cpu, folder


def int1_diff(wave):
    return wave["v(int1p)"] - wave["v(int1n)"]


def point(name, vdd, params, patch=None, skip=7):
    """One fixed-drive run: densities, int1 at the flips and the run's own figures."""
    figures, wave, cpu, folder = run(POINT_DECK, name, params, patch)
    t = wave["time"]
    rises, bits, state = frames(t, wave["v(cmp_ck)"], wave["v(sel)"], int1_diff(wave), vdd)
    if rises.size <= skip + 4:
        raise ValueError(f"{rises.size} frames in {folder}, {skip} of them to skip")
    first = rises[skip]
    bits, state = bits[skip:], state[skip:]
    out = dict(figures)
    out["ones"] = ones_density(bits)
    out["balance"], out["step_0"], out["step_1"] = balance_density(bits, state)
    out["cpu"] = cpu
    out["bits"] = bits.size
    for edge in ("rise", "fall"):
        times, values = flip_values(t, wave["v(demod)"], int1_diff(wave), vdd, edge)
        values = values[times >= first]
        out[f"flip_{edge}_mean_mv"] = 1e3 * float(values.mean())
        out[f"flip_{edge}_rms_mv"] = 1e3 * float(np.sqrt(np.mean(values ** 2)))
        out[f"flip_{edge}_max_mv"] = 1e3 * float(np.abs(values).max())
    note(f"{name}: {bits.size} bits, ones {out['ones']:.4f}, balance {out['balance']:.5f}, "
         f"pdsm {figures.get('pdsm_power_uw', float('nan')):.1f} uW, "
         f"drive {figures.get('frontend_drive_power_uw', float('nan')):.1f} uW, "
         f"vg common mode {figures.get('pdsm_vg_cm_v', float('nan')):.3f} V, cpu {cpu:.0f} s, folder {folder}")
    return out


def open_point(name, vdd, params, patch=None, bits=24, skip=1):
    """Open-loop density from two runs with the window pick alternating in opposite phase."""
    runs, cpu = [], 0.0
    for phase in (0, 1):
        setting = dict(params, force=1, pattern_phase=phase, nskip=2, nbits=bits)
        _, wave, run_cpu, folder = run(POINT_DECK, f"{name}_{phase}", setting, patch)
        _, picks, state = frames(wave["time"], wave["v(cmp_ck)"], wave["v(sel)"],
                                 int1_diff(wave), vdd)
        runs.append((picks[skip:], state[skip:]))
        cpu += run_cpu
    density, c, a, g = charge_fit(runs)
    note(f"{name}: open loop, density {density:.6f}, bit 0 {1e3 * c:.2f} mV, "
         f"bit 1 {1e3 * (c + a):.2f} mV, state term {g:.4f} a frame, cpu {cpu:.0f} s")
    return density, cpu


def corner_name():
    name, vdd, _ = spice.corner_settings()
    return name, vdd


def say(name, value):
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def note(text):
    print(f"# {text}")
    sys.stdout.flush()


def base_params(corner, f_ck=F_CK, bits=48):
    return {"psel": PHASE_SEL[corner], "f_ck": f"{f_ck:.8g}", "nbits": bits}


def kmu(corner, vdd, bits=48):
    """Modulator gain from two runs 2% either side of 16 MHz."""
    up, cpu_up = open_point(f"kmu_{corner}_up", vdd, base_params(corner, F_CK * (1 + KMU_STEP)))
    down, cpu_down = open_point(f"kmu_{corner}_down", vdd,
                                base_params(corner, F_CK * (1 - KMU_STEP)))
    gain = (up - down) / np.log((1 + KMU_STEP) / (1 - KMU_STEP))
    say("pdsm_kmu", gain)
    say("pdsm_kmu_cpu_s", cpu_up + cpu_down)
    return gain


def report_point(prefix, result):
    for key in ("pdsm_power_uw", "frontend_drive_power_uw"):
        if key in result:
            say(key, result[key])
    say(f"{prefix}_density", result["ones"])
    say(f"{prefix}_balance_density", result["balance"])
    for edge in ("rise", "fall"):
        say(f"{prefix}_int1_{edge}_mean_mv", result[f"flip_{edge}_mean_mv"])
        say(f"{prefix}_int1_{edge}_rms_mv", result[f"flip_{edge}_rms_mv"])
        say(f"{prefix}_int1_{edge}_max_mv", result[f"flip_{edge}_max_mv"])
    say(f"{prefix}_cpu_s", result["cpu"])


def offset(corner, vdd, gain=None, bits=48):
    """Density shift for OFFSET_MV forced in series with one input of the first amplifier."""
    params = base_params(corner, bits=bits)
    base, cpu_base = open_point(f"offset_{corner}_0", vdd, dict(params, vos=0), offset_netlist)
    moved, cpu_moved = open_point(f"offset_{corner}_{OFFSET_MV:g}mv", vdd,
                                  dict(params, vos=f"{OFFSET_MV}m"), offset_netlist)
    if gain is None:
        gain = kmu(corner, vdd, bits)
    per_mv = shift_ppm(moved, base, gain) / OFFSET_MV
    say("pdsm_open_density", base)
    say("pdsm_offset_ppm_per_mv", per_mv)
    say("pdsm_offset_cpu_s", cpu_base + cpu_moved)
    return per_mv


def supply(corner, vdd, gain, bits=48):
    """Density shift at 1.71 and 1.89 V, and with extra capacitance on each virtual ground."""
    params = base_params(corner, bits=bits)
    results = {}
    for extra in (0, VG_EXTRA_PF):
        for level in (vdd,) + SUPPLY:
            tag = f"supply_{corner}_{level:g}v_{extra:g}pf"
            setting = dict(params, vdd=level, cvg=f"{extra}p")
            result = point(tag, level, setting)
            result["balance"], cpu = open_point(tag + "_open", level, setting)
            result["cpu"] += cpu
            results[(level, extra)] = result
    reference = results[(vdd, 0)]["balance"]
    worst = 0.0
    for (level, extra), result in results.items():
        name = f"pdsm_{level:g}v_{extra:g}pf".replace(".", "p")
        say(f"{name}_shift_ppm", shift_ppm(result["balance"], reference, gain))
        say(f"{name}_int1_rise_rms_mv", result["flip_rise_rms_mv"])
        say(f"{name}_int1_fall_rms_mv", result["flip_fall_rms_mv"])
        say(f"{name}_int1_flip_max_mv", max(result["flip_rise_max_mv"], result["flip_fall_max_mv"]))
        if extra == 0:
            worst = max(worst, abs(shift_ppm(result["balance"], reference, gain)))
    base_extra = results[(vdd, VG_EXTRA_PF)]["balance"]
    worst_extra = max(abs(shift_ppm(results[(level, VG_EXTRA_PF)]["balance"], base_extra, gain))
                      for level in SUPPLY)
    say("pdsm_supply_shift_ppm", worst)
    say("pdsm_supply_shift_vg_extra_ppm", worst_extra)
    say("pdsm_vg_extra_shift_ppm", shift_ppm(base_extra, reference, gain))
    say("pdsm_supply_cpu_s", sum(r["cpu"] for r in results.values()))
    return worst


def supply_core(corner, vdd, gain, bits=48):
    """Supply step on the analog blocks alone, with the drive and logic buffers held at vdd."""
    params = base_params(corner, bits=bits)
    reference, cpu = open_point(f"core_{corner}_{vdd:g}v", vdd, dict(params, vlogic=vdd))
    worst = 0.0
    for level in SUPPLY:
        density, run_cpu = open_point(f"core_{corner}_{level:g}v", vdd,
                                      dict(params, vdd=level, vlogic=vdd))
        cpu += run_cpu
        shift = shift_ppm(density, reference, gain)
        say(f"pdsm_core_{level:g}v_shift_ppm".replace(".", "p"), shift)
        worst = max(worst, abs(shift))
    say("pdsm_core_supply_shift_ppm", worst)
    say("pdsm_core_supply_cpu_s", cpu)
    return worst


def recovery(corner, vdd, settled, shift, reset, n_sat=320, n_after=192):
    """Bits after n_sat saturated frames until the 32-bit count stays within 2 of settled."""
    params = {"psel": PHASE_SEL[corner], "n_sat": n_sat, "n_after": n_after,
              "sat_shift": shift, "reset_step": int(reset)}
    tag = f"recovery_{corner}_{'reset' if reset else 'free'}_{shift:+d}"
    _, wave, cpu, folder = run(RECOVERY_DECK, tag, params)
    t = wave["time"]
    rises, bits, state = frames(t, wave["v(cmp_ck)"], wave["v(sel)"], int1_diff(wave), vdd)
    t_step = (n_sat * 32 + 8) / F_CK
    after = bits[rises > t_step]
    before = bits[(rises < t_step) & (rises > t_step - 64 * 32 / F_CK)]
    note(f"{tag}: last saturated bits {''.join(map(str, before[-16:]))}, "
         f"first bits after the step {''.join(map(str, after[:48]))}, cpu {cpu:.0f} s, folder {folder}")
    count = recovery_bits(after, settled)
    name = "pdsm_reset_recovery_bits" if reset else "pdsm_recovery_bits"
    say(name, count)
    say(f"{name}_cpu_s", cpu)
    return count


def leak(corner, vdd, t_step=5e-9, frames=LEAK_FRAMES, tag=None):
    """First-integrator leak a frame, from int1 started either side of zero with the bridge idle."""
    runs, cpu = [], 0.0
    tag = tag or f"leak_{corner}"
    for start in LEAK_START_MV:
        params = {"psel": PHASE_SEL[corner], "v0": f"{start}m", "nframes": frames,
                  "t_step": f"{t_step:.4g}"}
        name = f"{tag}_{start:+g}mv"
        folder = spice.run_folder(name)
        path = spice.assemble(LEAK_DECK, folder, params=params, kit=KIT)
        figures, _, run_cpu = spice.run(path, folder)
        wave = measure.read_wrdata(folder / LEAK_WAVE)
        times, states = flip_values(wave["time"], wave["v(demod)"], int1_diff(wave), vdd, "rise")
        states = states[LEAK_SKIP:]
        runs.append(states)
        cpu += run_cpu

        # closed integrator's ring at the flips, where the output reverses the state
        vg = wave["v(vg_p)"] - wave["v(vg_n)"]
        ring = max(ring_ratio(wave["time"], vg, edge)
                   for edge in times[LEAK_SKIP:LEAK_SKIP + 4] + STATE_LEAD)
        peak = np.abs(vg[wave["time"] > times[LEAK_SKIP]]).max()
        note(f"{name}: int1 {1e3 * states[0]:+.2f} mV to {1e3 * states[-1]:+.2f} mV over "
             f"{states.size - 1} frames, vg peak {1e3 * peak:.1f} mV and ring ratio {ring:.3f} "
             f"at the flips, pdsm {figures.get('pdsm_leak_power_uw', float('nan')):.1f} uW, "
             f"cpu {run_cpu:.0f} s, folder {folder}")
        say(f"pdsm_leak_{'up' if start > 0 else 'down'}_ring_ratio", ring)
    loss, offsets = leak_fit(runs)
    say("pdsm_leak_pct", 100 * loss)
    for start, runs_states in zip(LEAK_START_MV, runs):
        alone, _ = leak_fit([runs_states])
        say(f"pdsm_leak_{'up' if start > 0 else 'down'}_pct", 100 * alone)
    say("pdsm_leak_offset_mv", 1e3 * float(np.mean(offsets)))
    say("pdsm_leak_cpu_s", cpu)
    return loss


def main(argv=None):
    ap = argparse.ArgumentParser(description="front-end and modulator runs at one corner")
    ap.add_argument("run", choices=["point", "kmu", "offset", "supply", "supply-core", "recovery",
                                       "leak"])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--bits", type=int, default=48)
    ap.add_argument("--kmu", type=float, default=None,
                    help="modulator gain to use instead of measuring it")
    ap.add_argument("--settled", type=float, default=None,
                    help="settled density for the recovery instead of measuring it")
    ap.add_argument("--shift", type=int, default=4, help="drive shift in ck16 cycles while saturated")
    ap.add_argument("--n-sat", type=int, default=320)
    ap.add_argument("--n-sat-reset", type=int, default=64,
                    help="saturated frames before the reset case, which the reset clears anyway")
    ap.add_argument("--n-after", type=int, default=192)
    ap.add_argument("--step", type=float, default=5e-9, help="step limit of the leak run (s)")
    a = ap.parse_args(argv)
    if a.corner:
        os.environ["ILLORC_CORNER"] = a.corner
    corner, vdd = corner_name()
    if corner not in PHASE_SEL:
        raise spice.SimulationError(f"no phase_sel for corner {corner}")

    if a.run == "point":
        report_point("pdsm", point(f"point_{corner}", vdd, base_params(corner, bits=a.bits)))
    elif a.run == "kmu":
        kmu(corner, vdd, a.bits)
    elif a.run == "leak":
        leak(corner, vdd, a.step, tag=f"leak_{corner}_{1e9 * a.step:g}ns".replace(".", "p"))
    elif a.run == "offset":
        offset(corner, vdd, a.kmu, a.bits)
    elif a.run == "supply":
        gain = a.kmu if a.kmu is not None else kmu(corner, vdd, a.bits)
        supply(corner, vdd, gain, a.bits)
    elif a.run == "supply-core":
        gain = a.kmu if a.kmu is not None else kmu(corner, vdd, a.bits)
        supply_core(corner, vdd, gain, a.bits)
    elif a.run == "recovery":
        settled = a.settled
        if settled is None:
            settled = point(f"settled_{corner}", vdd, base_params(corner, bits=a.bits))["balance"]
            say("pdsm_settled_density", settled)
        # run the reset case even when the free one has not settled, then fail
        failed = []
        for reset, n_sat in ((False, a.n_sat), (True, a.n_sat_reset)):
            try:
                recovery(corner, vdd, settled, a.shift, reset, n_sat, a.n_after)
            except ValueError as error:
                note(f"recovery {'with' if reset else 'without'} reset: {error}")
                failed.append(error)
        if failed:
            raise failed[0]


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"modulator: {error}", file=sys.stderr)
        sys.exit(1)
