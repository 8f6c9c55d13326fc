"""The open-loop run: the density at exactly 16 MHz with the loop held."""

from . import spice
from .fits import note
from .loop_decks import read_trace, settle_deck, simulate
from .loop_settings import F_OUT, KMU, PHASE_SEL, SETTLE_T_MAX, SINC_FULL, UPDATE

OPEN_UPDATES = 12
OPEN_AVERAGED = 9


def open_loop(name, clock, band, code_lock, start, vdd):
    """Density at exactly 16 MHz with the loop held, and the phase_sel that puts it
    inside 0.3 to 0.7. Returns the density, its drift, phase_sel and the CPU seconds."""
    phase_sel = PHASE_SEL[name]
    t_open = OPEN_UPDATES * UPDATE + 5e-6
    cpu = 0.0
    for _ in range(4):
        presets = dict(band=band, code=round(code_lock), phase_sel=phase_sel,
                       target=SINC_FULL // 2, k_i=0)
        folder, path = settle_deck("loop_open", clock, ([0, 1023], [F_OUT, F_OUT]), start,
                                   presets, t_open, vdd, t_max=SETTLE_T_MAX)
        _, _, seconds = simulate(path, folder)
        cpu += seconds
        dens, drift = open_density(read_trace(folder))
        note(f"open loop at 16 MHz, phase_sel {phase_sel}: density {dens:.4f}, "
             f"drift over the last {OPEN_AVERAGED} counts {drift:+.5f}, cpu {seconds:.0f} s")
        if 0.3 <= dens <= 0.7:
            return dens, drift, phase_sel, cpu
        # a later window pair lowers the density
        phase_sel += 1 if dens > 0.7 else -1
    raise spice.SimulationError("no phase_sel puts the 16 MHz density inside 0.3 to 0.7")


def open_density(trace):
    """Mean density of the last counts of an open-loop run, and the drift between their halves."""
    if trace.shape[0] < OPEN_UPDATES - 1:
        raise spice.SimulationError(f"the open-loop run gave {trace.shape[0]} counts")
    counts = trace[-OPEN_AVERAGED:, 1] / SINC_FULL
    half = OPEN_AVERAGED // 2
    return float(counts.mean()), float(counts[-half:].mean() - counts[:half].mean())


def target_frequency(target, dens):
    """Frequency at which the loop's target count is met, from the open-loop density at 16 MHz."""
    return F_OUT * (1 + (target / SINC_FULL - dens) / KMU)
