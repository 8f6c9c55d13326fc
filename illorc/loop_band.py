"""A band change in the settling arrangement, against the band search's plain count."""

import numpy as np

from . import measure, spice
from .fits import note, say, tuning
from .loop_decks import first_after, operating_point, read_events, settle_deck, simulate
from .loop_fit import COARSE_BANDS, clock_path, clock_path_params, lock_band
from .loop_settings import DRIVE, F_OUT, PHASE_SEL, SINC_FULL

SATURATE_UPDATES = 5
SEARCH_SETTLE_BITS = 32
SEARCH_COUNT_BITS = 32
AFTER_WINDOWS = 6


def plain_counts(bits, start, settle=SEARCH_SETTLE_BITS, length=SEARCH_COUNT_BITS):
    """Ones in successive windows of length bits, the first after settle bits from start."""
    bits = np.asarray(bits)
    first = start + settle
    windows = (bits.size - first) // length
    if windows < 2:
        raise spice.SimulationError(f"{bits.size - first} bits after the settling, "
                                    f"two windows of {length} are needed")
    return bits[first:first + windows * length].reshape(windows, length).sum(axis=1)


def band_change():
    """A band change in the settling arrangement, with the logic pulsing int_rst.

    The modulator is first saturated in the fastest band, then the band steps to
    the lock band. The band search's plain count, taken after its settling, must
    lie within 2 of the count that the modulator settles to.
    """
    name, vdd, temp = spice.corner_settings()
    div, phase, _ = clock_path()
    clock = clock_path_params(div, phase)
    coarse_table, _ = tuning(COARSE_BANDS, [512], "band_coarse")
    coarse = {b: coarse_table[(b, 512)] for b in COARSE_BANDS}
    band = lock_band(coarse, F_OUT)
    lock_table, _ = tuning([band], [512], "band_lock")
    start, _ = operating_point(0, 512, "band_op")
    phase_sel = PHASE_SEL[name]
    f_fast, f_lock = coarse[0], lock_table[(band, 512)]
    presets = dict(band=0, code=512, phase_sel=phase_sel, target=SINC_FULL // 2, k_i=0,
                   step_after=SATURATE_UPDATES * 32, step_band=band)
    t_stop = (SATURATE_UPDATES * 32 + SEARCH_SETTLE_BITS
              + (AFTER_WINDOWS + 1) * SEARCH_COUNT_BITS) * DRIVE * F_OUT / f_lock + 5e-6
    folder, path = settle_deck("band_change", clock, ([0, 1023], [f_fast, f_fast]), start,
                               presets, t_stop, vdd)
    (folder / "dco.spice").write_text(
        f"bctl ctl 0 v=pwl(v(band), 0, {f_fast / 1e6:.7f}, {band}, {f_lock / 1e6:.7f})\n")
    _, _, cpu = simulate(path, folder)
    wave = measure.read_wrdata(folder / "settle.dat")
    t = wave["time"]
    reset_end = first_after(t, wave["v(int_rst)"], vdd / 2, read_events(folder)["step"])
    falls = measure.crossings(t, wave["v(cmp_ck)"], vdd / 2, "fall")
    bits = measure.sample_at_edges(t, wave["v(cmp_ck)"], wave["v(bit_wb)"], vdd / 2, "fall")
    before = bits[falls < reset_end]
    counts = plain_counts(bits, int(np.searchsorted(falls, reset_end)))
    settled_count = counts[1:].mean()
    note(f"{name}: band 0 at {f_fast / 1e6:.3f} MHz, then band {band} at {f_lock / 1e6:.3f} MHz; "
         f"{before[-32:].sum()} ones in the last 32 bits before the change, counts after it "
         f"{' '.join(str(int(c)) for c in counts)}, cpu {cpu:.0f} s")
    say("band_change_count_error", counts[0] - settled_count)
    say("band_change_cpu_s", cpu)
    return 0 if abs(counts[0] - settled_count) <= 2 else 1
