import numpy as np
import pytest

from illorc import dco, spice

LSB = 1.5e-9


def transfer(extra=None, n=1024):
    """Ideal DAC transfer with extra current (in LSB) added from given codes upward."""
    codes = np.arange(n, dtype=float)
    current = 2e-12 + LSB * codes
    for code, amount in (extra or {}).items():
        current[code:] += amount * LSB
    return codes, current


# static transfer

def test_ideal_transfer_has_no_dnl():
    codes, current = transfer()
    figures = dco.dac_figures(codes, current)
    assert figures["dac_dnl_abs_lsb"] < 1e-9
    assert figures["dac_monotonic"] == 1
    assert figures["dac_lsb_na"] == pytest.approx(1.5, rel=1e-9)


def test_wide_step_at_a_segment_edge():
    # one step of 1.5 lsb at 511 to 512; the end-point lsb grows by 0.5/1023
    codes, current = transfer({512: 0.5})
    figures = dco.dac_figures(codes, current)
    lsb = 1 + 0.5 / 1023
    assert figures["dac_dnl_max_lsb"] == pytest.approx(1.5 / lsb - 1, rel=1e-6)
    assert figures["dac_dnl_min_lsb"] == pytest.approx(1 / lsb - 1, rel=1e-6)
    assert dco.worst_transitions(codes, current, 1)[0][0] == 511


def test_backward_step_is_not_monotonic():
    codes, current = transfer({256: -1.2})
    figures = dco.dac_figures(codes, current)
    assert figures["dac_monotonic"] == 0
    assert figures["dac_dnl_min_lsb"] == pytest.approx(-1.2, abs=0.01)
    assert figures["dac_dnl_abs_lsb"] == pytest.approx(-figures["dac_dnl_min_lsb"])


@pytest.mark.parametrize("first, second", [(0.4, -0.7), (-0.7, 0.4)])
def test_worst_transition_in_either_order(first, second):
    codes, current = transfer({100: first, 700: second})
    worst = dco.worst_transitions(codes, current, 2)
    big = 99 if abs(first) > abs(second) else 699
    assert worst[0][0] == big
    assert np.sign(worst[0][1]) == np.sign(first if big == 99 else second)
    assert dco.dac_figures(codes, current)["dac_dnl_abs_lsb"] == pytest.approx(0.7, rel=0.01)


@pytest.mark.parametrize("codes, current", [
    ([], []),
    ([0, 1, 2], [0.0, 1e-9]),
    ([0, 1, 3], [0.0, 1e-9, 2e-9]),
    ([0, 1, 2], [2e-9, 1e-9, 0.0]),
    ([0, 1, 2], [0.0, float("nan"), 2e-9]),
    ("abc", [0.0, 1.0, 2.0]),
])
def test_bad_transfer_raises(codes, current):
    with pytest.raises(ValueError):
        dco.dac_figures(codes, current)


# dithered mean

def test_window_mean_of_a_step():
    t = np.array([0, 1e-6, 1e-6 + 1e-12, 3e-6])
    i = np.array([0, 0, 1e-6, 1e-6])
    assert dco.window_mean(t, i, 0, 2e-6) == pytest.approx(0.5e-6, rel=1e-5)
    assert dco.window_mean(t, i, 0.5e-6, 3e-6) == pytest.approx(0.8e-6, rel=1e-5)


@pytest.mark.parametrize("start, stop", [(2e-6, 1e-6), (-1e-6, 1e-6), (1e-6, 4e-6)])
def test_window_outside_or_reversed_raises(start, stop):
    t = np.linspace(0, 3e-6, 31)
    with pytest.raises(ValueError):
        dco.window_mean(t, np.ones_like(t), start, stop)


def dithered(offsets=(0, 0, 0), unit=1.0, base=511 * LSB):
    """Current of the dither bench: low, high, then 1 in 4, 2 in 4 and 3 in 4 bits of 2 us."""
    edges = [(0, 0), (4e-6, 1)]
    for start, period, high in ((8e-6, 8e-6, 2e-6), (24e-6, 4e-6, 2e-6), (40e-6, 8e-6, 6e-6)):
        k = start
        while k < start + 16e-6 - 1e-12:
            edges += [(k, 1), (k + high, 0)]
            k += period
    t = [0.0]
    level = [0.0]
    for time, value in edges[1:]:
        t += [time, time + 1e-9]
        level += [level[-1], value]
    t.append(56e-6)
    level.append(level[-1])
    grid = np.union1d(np.linspace(0, 56e-6, 5601), t)
    i = base + unit * LSB * np.interp(grid, t, level)
    for (fraction, start, stop), offset in zip(dco.DITHER_WINDOWS, offsets):
        i[(grid > start) & (grid < stop)] += offset * LSB
    return grid, i


def test_ideal_dither_has_no_error():
    errors, unit = dco.dither_errors(*dithered(), LSB)
    assert unit == pytest.approx(1.0, abs=1e-3)
    assert max(abs(e) for e in errors) < 2e-3


def test_dither_offset_sign_and_size():
    errors, _ = dco.dither_errors(*dithered(offsets=(0, 0.3, 0)), LSB)
    assert errors[1] == pytest.approx(0.3, abs=5e-3)
    assert abs(errors[0]) < 5e-3 and abs(errors[2]) < 5e-3

    errors, _ = dco.dither_errors(*dithered(offsets=(-0.2, 0, 0)), LSB)
    assert errors[0] == pytest.approx(-0.2, abs=5e-3)


def test_small_dither_unit_reads_below_one():
    errors, unit = dco.dither_errors(*dithered(unit=0.5), LSB)
    assert unit == pytest.approx(0.5, abs=1e-3)
    assert max(abs(e) for e in errors) < 2e-3


@pytest.mark.parametrize("lsb, windows", [
    (0.0, dco.DITHER_WINDOWS),
    (-LSB, dco.DITHER_WINDOWS),
    (LSB, ((1.5, 8e-6, 24e-6),)),
    (LSB, ((0.5, 8e-6, 80e-6),)),
])
def test_bad_dither_input_raises(lsb, windows):
    with pytest.raises(ValueError):
        dco.dither_errors(*dithered(), lsb, windows=windows)


@pytest.mark.parametrize("values", [[-0.3, 0.2], [0.2, -0.3]])
def test_worst_magnitude_in_either_order(values):
    assert dco.worst_magnitude(values) == pytest.approx(0.3)


def test_worst_magnitude_of_nothing_raises():
    with pytest.raises(ValueError):
        dco.worst_magnitude([])


# reports

def write_transfer(path, codes, current):
    lines = ["v-sweep iout"] + [f"{c:.6e} {i:.8e}" for c, i in zip(codes, current)]
    path.write_text("\n".join(lines) + "\n")


def test_dac_report_reads_the_transfer(tmp_path):
    codes, current = transfer({64: 0.25})
    write_transfer(tmp_path / "fine_dac_transfer.txt", codes, current)
    figures = dco.dac_report(tmp_path, {"dac_ifine_fs_ua": 1.5, "dac_span_pct": 30.0})
    assert figures["dac_dnl_max_lsb"] == pytest.approx(0.25, abs=1e-3)
    assert figures["dac_monotonic"] == 1


def test_dac_report_with_a_garbled_file_raises(tmp_path):
    (tmp_path / "fine_dac_transfer.txt").write_text("v-sweep iout\n0 1e-9\n1 abc\n")
    with pytest.raises(ValueError):
        dco.dac_report(tmp_path, {"dac_ifine_fs_ua": 1.5, "dac_span_pct": 30.0})


def test_dac_report_without_a_file_raises(tmp_path):
    with pytest.raises(ValueError):
        dco.dac_report(tmp_path, {"dac_ifine_fs_ua": 1.5, "dac_span_pct": 30.0})


def test_missing_figure_raises(tmp_path):
    codes, current = transfer()
    write_transfer(tmp_path / "fine_dac_transfer.txt", codes, current)
    with pytest.raises(spice.SimulationError):
        dco.dac_report(tmp_path, {"dac_span_pct": 30.0})


def test_unknown_corner_is_refused():
    with pytest.raises(SystemExit):
        dco.main(["dac", "--corner", "nokit"])


def test_dac_verdict_passes_a_clean_transfer():
    codes = np.arange(64.0)
    assert dco.dac_verdict(dco.dac_figures(codes, 2.0 * codes)) == []


def test_dac_verdict_names_a_wide_step_and_a_reversal():
    codes = np.arange(64.0)
    wide = 2.0 * codes
    wide[32:] += 1.2
    assert "dnl" in dco.dac_verdict(dco.dac_figures(codes, wide))[0]
    reversed_step = 2.0 * codes
    reversed_step[32:] -= 5.0
    misses = dco.dac_verdict(dco.dac_figures(codes, reversed_step))
    assert any("monotonic" in m for m in misses)


def test_dac_verdict_refuses_a_missing_figure():
    with pytest.raises(ValueError):
        dco.dac_verdict({"dac_dnl_abs_lsb": 0.1})
