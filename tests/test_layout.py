import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from illorc import frontend_slope, spice

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("layout_frontend", ROOT / "layout" / "frontend.py")
layout = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(layout)

SCHEMATIC = ROOT / "blocks" / "frontend.sp"


@pytest.fixture(scope="module")
def cell():
    library, _ = layout.build()
    return library.top_level()[0]


def boxes(cell, name):
    number, datatype = layout.LAYERS[name]
    out = []
    for polygon in cell.polygons:
        if polygon.layer == number and polygon.datatype == datatype:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            out.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return out


def schematic_size(instance):
    text = SCHEMATIC.read_text()
    line = re.search(rf"^{instance} .*$", text, re.M).group(0)
    return float(re.search(r"\bw=([\d.]+)", line).group(1)), float(re.search(r"\bl=([\d.]+)", line).group(1))


# geometry helpers

def test_cut_positions_centred_and_spaced():
    centres = layout.cut_positions(0.0, 2.0, 0.17, 0.19)
    assert len(centres) == 6
    assert centres[0] - 0.085 == pytest.approx(2.0 - centres[-1] - 0.085)
    assert np.diff(centres) == pytest.approx([0.36] * 5)
    # an exact fit keeps its last cut
    assert len(layout.cut_positions(0.08, 1.33, 0.19, 0.34)) == 3


def test_resistor_segment_body(cell):
    pen = layout.Pen(type(cell)("segment"))
    layout.resistor(pen, 10.0, 0.0, 50.0)
    body = boxes(pen.cell, "polyres")
    assert body == [(10.0, 0.0, 60.0, 1.41)]
    slots = boxes(pen.cell, "licon")
    assert len(slots) == 6
    assert all(round(x1 - x0, 3) == 2.0 and round(y1 - y0, 3) == 0.19 for x0, y0, x1, y1 in slots)


@pytest.mark.parametrize("arm, instance", [("series", "xrs_p"), ("parallel", "xrp_p")])
def test_arm_matches_schematic(cell, arm, instance):
    width, length = schematic_size(instance)
    bodies = boxes(cell, "polyres")
    for side in (-1, 1):
        rows = {round(y0, 3) for x0, y0, x1, y1 in bodies if x0 * side > 0}
        assert len(rows) == 2 * layout.SEGMENTS + len(layout.DUMMIES)
        wanted = {round(layout.row_y(layout.ARRAY_Y, row), 3) for row in layout.ARMS[arm]}
        arm_bodies = [b for b in bodies if b[0] * side > 0 and b[1] in wanted]
        assert len(arm_bodies) == layout.SEGMENTS
        total = sum(x1 - x0 for x0, y0, x1, y1 in arm_bodies)
        assert total == pytest.approx(length, rel=0.01)
        assert all(y1 - y0 == pytest.approx(width, rel=0.01) for x0, y0, x1, y1 in arm_bodies)


@pytest.mark.parametrize("size, instance", [(layout.CAP_BRIDGE, "xcs_p"), (layout.CAP_INTEGRATOR, "xci_p")])
def test_mim_plates_match_schematic(cell, size, instance):
    width, length = schematic_size(instance)
    assert size == pytest.approx(width) and size == pytest.approx(length)
    plates = [b for b in boxes(cell, "capm") if b[2] - b[0] == pytest.approx(size)]
    assert len(plates) == (4 if size == layout.CAP_BRIDGE else 2)


@pytest.mark.parametrize("name", ["polyres", "capm", "diff", "tap", "poly", "licon", "nwell"])
def test_halves_mirror(cell, name):
    shapes = boxes(cell, name)
    left = {(-x1, y0, -x0, y1) for x0, y0, x1, y1 in shapes if x1 <= 0}
    right = {b for b in shapes if b[0] >= 0}
    across = [b for b in shapes if b[0] < 0 < b[2]]
    assert left == right
    assert all(b[0] == pytest.approx(-b[2]) for b in across)


def test_mirror_test_sees_a_moved_device(cell):
    shapes = boxes(cell, "capm")
    x0, y0, x1, y1 = shapes[0]
    moved = [(x0 + 0.5, y0, x1 + 0.5, y1)] + shapes[1:]
    left = {(-b[2], b[1], -b[0], b[3]) for b in moved if b[2] <= 0}
    right = {b for b in moved if b[0] >= 0}
    assert left != right


def test_every_port_labelled_on_metal(cell):
    ports = re.search(r"^\.subckt frontend (.*)$", SCHEMATIC.read_text(), re.M).group(1).split()
    labels = {label.text: label for label in cell.labels}
    assert sorted(labels) == sorted(ports)
    metal_numbers = {layout.LAYERS[m][0]: m for m in layout.METALS}
    for text, label in labels.items():
        assert label.layer in metal_numbers, text
        assert label.texttype == layout.LABEL_TYPE
        x, y = label.origin
        hits = [b for b in boxes(cell, metal_numbers[label.layer])
                if b[0] <= x <= b[2] and b[1] <= y <= b[3]]
        assert hits, f"label {text} is not on {metal_numbers[label.layer]}"


def test_write_makes_folder(tmp_path):
    out = layout.write(tmp_path / "gds" / "frontend.gds")
    assert out.exists() and out.stat().st_size > 0


# phase slope

def wien_charge(freq, f0=500e3, sign=1):
    """Charge of an ideal Wien bridge output current, 1/(3 + j(x - 1/x)) per j*w."""
    x = freq / f0
    current = 1 / (3 + sign * 1j * (x - 1 / x))
    return current / (1j * 2 * np.pi * freq)


def test_slope_of_ideal_bridge():
    freq = np.linspace(490e3, 510e3, 5)
    assert frontend_slope.phase_slope(freq, wien_charge(freq)) == pytest.approx(2 / 3, rel=1e-3)


def test_slope_sign_and_scale():
    freq = np.linspace(490e3, 510e3, 5)
    assert frontend_slope.phase_slope(freq, wien_charge(freq, sign=-1)) == pytest.approx(-2 / 3, rel=1e-3)
    # a constant factor and a fixed phase do not move the slope
    scaled = 7.5 * np.exp(1j * 2.5) * wien_charge(freq)
    assert frontend_slope.phase_slope(freq, scaled) == pytest.approx(2 / 3, rel=1e-3)


def test_slope_off_centre():
    # phase -atan(u) with u = (x - 1/x)/3 falls by (x + 1/x)/3/(1 + u^2) per unit of ln x
    freq = np.linspace(590e3, 610e3, 5)
    x = 600e3 / 500e3
    expected = (x + 1 / x) / 3 / (1 + ((x - 1 / x) / 3) ** 2)
    assert frontend_slope.phase_slope(freq, wien_charge(freq), at=600e3) == pytest.approx(expected, rel=1e-3)


def test_phase_of_ideal_bridge():
    freq = np.linspace(590e3, 610e3, 5)
    x = 600e3 / 500e3
    expected = -np.degrees(np.arctan((x - 1 / x) / 3))
    assert frontend_slope.current_phase(freq, wien_charge(freq), at=600e3) == pytest.approx(expected, abs=1e-3)
    assert frontend_slope.current_phase(freq, wien_charge(freq, sign=-1), at=600e3) == pytest.approx(-expected, abs=1e-3)
    assert frontend_slope.current_phase(freq, -wien_charge(freq), at=600e3) == pytest.approx(180 + expected, abs=1e-3)


@pytest.mark.parametrize("freq, charge, at", [
    ([490e3, 500e3], [1 + 1j, 1 + 2j], 500e3),
    ([510e3, 500e3, 490e3], [1, 1j, -1], 500e3),
    ([490e3, 500e3, 510e3], [1, np.nan, 1j], 500e3),
    ([490e3, 500e3, 510e3], [1, 0, 1j], 500e3),
    ([490e3, 500e3, 510e3], [1, 1j, -1], 600e3),
])
def test_slope_refuses_bad_input(freq, charge, at):
    with pytest.raises(ValueError):
        frontend_slope.phase_slope(freq, charge, at=at)


def test_read_ac(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency cap_re cap_im\n 4.9e5 1.0 -2.0\n 5.0e5 0.5 -2.5\n 5.1e5 0.0 -3.0\n")
    freq, value = frontend_slope.read_ac(path)
    assert freq == pytest.approx([4.9e5, 5e5, 5.1e5])
    assert value[1] == pytest.approx(0.5 - 2.5j)


@pytest.mark.parametrize("text", [
    " frequency cap_re cap_im\n 4.9e5 1.0\n 5.0e5 0.5 -2.5\n 5.1e5 0.0 -3.0\n",
    " time cap_re cap_im\n 4.9e5 1.0 -2.0\n 5.0e5 0.5 -2.5\n 5.1e5 0.0 -3.0\n",
    " frequency cap_re cap_im\n 4.9e5 1.0 -2.0\n",
    " frequency cap_re cap_im\n 4.9e5 1.0 -2.0\n 5.0e5 x -2.5\n 5.1e5 0.0 -3.0\n",
])
def test_read_ac_refuses_garbled(tmp_path, text):
    path = tmp_path / "ac.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        frontend_slope.read_ac(path)


def test_read_ac_missing(tmp_path):
    with pytest.raises(spice.SimulationError):
        frontend_slope.read_ac(tmp_path / "none.dat")
