"""Layout of the leaf block frontend (blocks/frontend.sp), written as build/gds/frontend.gds."""

import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "frontend.gds"
GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20), "rpm": (86, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
LABEL_TYPE = 5

# via above each metal: cut layer, cut size, pad size
CUTS = {
    "met1": ("via1", 0.15, 0.5), "met2": ("via2", 0.2, 0.5), "met3": ("via3", 0.2, 0.5),
}
METALS = ["met1", "met2", "met3", "met4"]

# bridge resistor
ARM_LENGTH = 276.7
ARM_WIDTH = 1.41
SEGMENTS = 4
SEGMENT_LENGTH = ARM_LENGTH / SEGMENTS
HEAD = 2.08
ROW_PITCH = 2.0
ARMS = {"series": (0, 3, 4, 7), "parallel": (1, 2, 5, 6)}
DUMMIES = (-1, 2 * SEGMENTS)

# mim plates
CAP_BRIDGE = 49.85
CAP_INTEGRATOR = 99.85

# chopper devices
FINGER_PITCH = 0.63
CONTACT_REGION = 0.48
GATE_LENGTH = 0.15
COLUMN_GAP = 1.5


def snap(value):
    return round(value / GRID) * GRID


class Pen:
    """Draws into a cell on one side of the centre line: x = side * u."""

    def __init__(self, cell, side=1):
        self.cell = cell
        self.side = side

    def box(self, layer, u0, y0, u1, y1):
        x0, x1 = sorted((snap(self.side * u0), snap(self.side * u1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def square(self, layer, u, y, size):
        self.box(layer, u - size / 2, y - size / 2, u + size / 2, y + size / 2)

    def label(self, layer, text, u, y):
        number, _ = LAYERS[layer]
        self.cell.add(gdstk.Label(text, (snap(self.side * u), snap(y)), layer=number,
                                  texttype=LABEL_TYPE))


def cut_positions(start, stop, size, space):
    """Centres of as many cuts as fit between start and stop, centred."""
    count = max(int((stop - start - size) / (size + space) + 1e-6) + 1, 1)
    span = count * size + (count - 1) * space
    first = start + (stop - start - span) / 2 + size / 2
    return [first + k * (size + space) for k in range(count)]


def stack(pen, u, y, lower, upper):
    """Via stack from one metal up to another, with its pads."""
    levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for below, above in zip(levels, levels[1:]):
        cut, size, pad = CUTS[below]
        pen.square(below, u, y, pad)
        pen.square(cut, u, y, size)
        pen.square(above, u, y, pad)


def wire(pen, layer, u0, y0, u1, y1, width=0.5):
    """Straight horizontal or vertical wire between two centres."""
    h = width / 2
    pen.box(layer, min(u0, u1) - h, min(y0, y1) - h, max(u0, u1) + h, max(y0, y1) + h)


# p+ poly resistor segment

def resistor(pen, u0, y0, length, width=ARM_WIDTH):
    """Horizontal res_high_po body from u0 with a contacted head at each end.

    The body marker covers the drawn length exactly and the head contacts start at its ends,
    so the extracted l is the marker length. Returns the head centres (start end, far end).
    """
    u1 = u0 + length
    pen.box("poly", u0 - HEAD, y0, u1 + HEAD, y0 + width)
    pen.box("polyres", u0, y0, u1, y0 + width)
    heads = []
    for inner, outer in ((u0, u0 - HEAD), (u1, u1 + HEAD)):
        step = 1 if outer > inner else -1
        slot_near, slot_far = inner, inner + step * 2.0
        for yc in cut_positions(y0 + 0.08, y0 + width - 0.08, 0.19, 0.34):
            pen.box("licon", slot_near, yc - 0.095, slot_far, yc + 0.095)
        pen.box("li", inner, y0, outer, y0 + width)
        lo, hi = sorted((inner, outer))
        for uc in cut_positions(lo + 0.1, hi - 0.1, 0.17, 0.19):
            for yc in cut_positions(y0 + 0.1, y0 + width - 0.1, 0.17, 0.19):
                pen.square("mcon", uc, yc, 0.17)
        pen.box("met1", inner, y0, outer, y0 + width)
        heads.append(((inner + outer) / 2, y0 + width / 2))
    return heads


def row_y(y_base, row):
    return y_base + (row + 1) * ROW_PITCH


def resistor_array(pen, u_inner, y_base, nets):
    """One side's two arms, interleaved ABBAABBA, with a dummy row above and below.

    Arm A joins its rows at alternate ends and ends on the outer side, arm B ends on the inner
    side. Returns the terminal head centres and the dummy rows' heads.
    """
    body_start = u_inner + HEAD
    rows = {}
    for row in range(DUMMIES[0], DUMMIES[1] + 1):
        y = row_y(y_base, row)
        rows[row] = resistor(pen, body_start, y, SEGMENT_LENGTH)
    top = row_y(y_base, DUMMIES[1]) + ARM_WIDTH
    for layer, margin in (("rpm", 0.2), ("psdm", 0.2), ("npc", 0.1)):
        pen.box(layer, u_inner - margin, y_base - margin,
                body_start + SEGMENT_LENGTH + HEAD + margin, top + margin)

    inner = {row: heads[0] for row, heads in rows.items()}
    outer = {row: heads[1] for row, heads in rows.items()}
    near_strap, far_strap = u_inner - 0.6, u_inner - 1.6

    # adjacent rows joined on the outer side
    for a, b in ((3, 4), (1, 2), (5, 6)):
        wire(pen, "met1", outer[a][0], outer[a][1], outer[b][0], outer[b][1], width=ARM_WIDTH)

    # inner joins over other rows, on met2 straps
    for (a, b), strap in (((0, 3), near_strap), ((4, 7), near_strap), ((2, 5), far_strap)):
        for row in (a, b):
            u, y = inner[row]
            wire(pen, "met1", u, y, strap, y)
            stack(pen, strap, y, "met1", "met2")
        wire(pen, "met2", strap, inner[a][1], strap, inner[b][1])

    # shorted dummies
    for row in DUMMIES:
        wire(pen, "met1", inner[row][0], inner[row][1], outer[row][0], outer[row][1])

    series, parallel = ARMS["series"], ARMS["parallel"]
    return {
        nets["series_a"]: outer[series[-1]], nets["series_b"]: outer[series[0]],
        nets["parallel_a"]: inner[parallel[0]], nets["parallel_b"]: inner[parallel[-1]],
        "dummy_low": inner[DUMMIES[0]],
        "dummy_high": (outer[DUMMIES[1]][0] - 30.0, outer[DUMMIES[1]][1]),
    }


# mim capacitor

def mim(pen, u0, y0, size, bar_at_top):
    """cap_mim_m3_1 plate of size x size with its met3 bottom plate and one met4 bar.

    The top plate is contacted by one row of via3 under a met4 bar along an edge. Magic counts
    met4 over the plate as met4-to-met3 wiring although the plate shields it, so a full met4
    sheet added about 4% of the capacitor again and straps over every via column about 2%.
    """
    pen.box("capm", u0, y0, u0 + size, y0 + size)
    pen.box("met3", u0 - 0.14, y0 - 0.14, u0 + size + 0.14, y0 + size + 0.14)
    bar = y0 + size - 0.6 if bar_at_top else y0 + 0.6
    columns = cut_positions(u0 + 0.5, u0 + size - 0.5, 0.2, 1.0)
    for uc in columns:
        pen.square("via3", uc, bar, 0.2)
    wire(pen, "met4", columns[0], bar, columns[-1], bar, width=0.8)
    return bar


# finger transistor

def fet_length(fingers):
    return fingers * GATE_LENGTH + (fingers + 1) * CONTACT_REGION


def fet(pen, u0, y0, width, fingers, kind, bar_side, contact_end):
    """Multi-finger MOSFET with its gates joined by a poly bar above or below the channel.

    Returns the source/drain stripe centres and the gate contact centre. contact_end picks
    the end of the bar (0 low u, 1 high u) that carries the gate contact.
    """
    length = fet_length(fingers)
    pen.box("diff", u0, y0, u0 + length, y0 + width)
    pen.box("nsdm" if kind == "n" else "psdm", u0 - 0.125, y0 - 0.125,
            u0 + length + 0.125, y0 + width + 0.125)

    if bar_side < 0:
        bar = (y0 - 0.65, y0 - 0.3)
        gate_span = (y0 - 0.65, y0 + width + 0.13)
    else:
        bar = (y0 + width + 0.3, y0 + width + 0.65)
        gate_span = (y0 - 0.13, y0 + width + 0.65)
    gates = [u0 + CONTACT_REGION + k * FINGER_PITCH for k in range(fingers)]
    for g in gates:
        pen.box("poly", g, gate_span[0], g + GATE_LENGTH, gate_span[1])
    pen.box("poly", u0, bar[0], u0 + length, bar[1])

    # gate contact
    gate_u = u0 + CONTACT_REGION / 2 if contact_end == 0 else u0 + length - CONTACT_REGION / 2
    gate_y = (bar[0] + bar[1]) / 2
    pen.square("licon", gate_u, gate_y, 0.17)
    pen.square("npc", gate_u, gate_y, 0.37)
    pen.square("li", gate_u, gate_y, 0.33)
    pen.square("mcon", gate_u, gate_y, 0.17)
    pen.square("met1", gate_u, gate_y, 0.29)

    # source and drain contacts
    stripes = [u0 + CONTACT_REGION / 2 + k * FINGER_PITCH for k in range(fingers + 1)]
    licons = cut_positions(y0 + 0.12, y0 + width - 0.12, 0.17, 0.17)
    mcons = cut_positions(y0 + 0.15, y0 + width - 0.15, 0.17, 0.19)
    for s in stripes:
        for yc in licons:
            pen.square("licon", s, yc, 0.17)
        pen.box("li", s - 0.125, licons[0] - 0.165, s + 0.125, licons[-1] + 0.165)
        for yc in mcons:
            pen.square("mcon", s, yc, 0.17)
        pen.box("met1", s - 0.145, mcons[0] - 0.145, s + 0.145, mcons[-1] + 0.145)
    return stripes, (gate_u, gate_y)


def tap_row(pen, u0, u1, y0, kind):
    """Contacted substrate or well tap strip 0.6 um high with its met1 rail."""
    pen.box("tap", u0, y0, u1, y0 + 0.6)
    pen.box("psdm" if kind == "p" else "nsdm", u0 - 0.125, y0 - 0.125, u1 + 0.125, y0 + 0.725)
    for uc in cut_positions(u0 + 0.1, u1 - 0.1, 0.17, 0.34):
        pen.square("licon", uc, y0 + 0.3, 0.17)
        pen.square("mcon", uc, y0 + 0.3, 0.17)
    pen.box("li", u0, y0 + 0.05, u1, y0 + 0.55)
    pen.box("met1", u0, y0 - 0.1, u1, y0 + 0.7)


# chopper strip

# (name, nmos width, fingers, nets of the even and odd stripes, nmos gate, pmos gate)
COLUMNS = [
    ("xsb_pp", 12, 4, ("int1p", "ota_p"), "demod", "demod_n"),
    ("xsb_pn", 12, 4, ("int1p", "ota_n"), "demod_n", "demod"),
    ("xsa_pp", 24, 8, ("vg_p", "top_p"), "demod", "demod_n"),
    ("xsa_pn", 24, 8, ("vg_p", "top_n"), "demod_n", "demod"),
    ("xsa_np", 24, 8, ("vg_n", "top_p"), "demod_n", "demod"),
    ("xsa_nn", 24, 8, ("vg_n", "top_n"), "demod", "demod_n"),
    ("xsb_np", 12, 4, ("int1n", "ota_p"), "demod_n", "demod"),
    ("xsb_nn", 12, 4, ("int1n", "ota_n"), "demod", "demod_n"),
]
NMOS_FINGER = 3.0
PMOS_FINGER = 6.0

# met2 rail level of each source/drain net
RAILS = {"vg_p": 0, "vg_n": 0, "top_p": 1, "top_n": 2, "int1p": 3, "int1n": 3,
         "ota_p": 4, "ota_n": 5}


def column_places():
    """Left edge of each column, placed symmetrically about the centre line."""
    widths = [fet_length(fingers) for _, _, fingers, *_ in COLUMNS]
    total = sum(widths) + COLUMN_GAP * (len(widths) - 1)
    places, u = [], -total / 2
    for w in widths:
        places.append(u)
        u += w + COLUMN_GAP
    return places, widths


def chopper_strip(pen, y0):
    """Both choppers as transmission-gate columns between a substrate tap and a well tap.

    Returns the rail height and span of every source/drain net, the gate bus heights, the tap
    rails and the column places.
    """
    places, widths = column_places()
    left, right = places[0] - 0.7, places[-1] + widths[-1] + 0.7
    tap_row(pen, left, right, y0, "p")

    bus_low = {"demod": y0 + 1.45, "demod_n": y0 + 2.45}
    n_y = y0 + 3.6
    p_y = n_y + NMOS_FINGER + 1.0
    p_top = p_y + PMOS_FINGER
    bus_high = {"demod_n": p_top + 1.45, "demod": p_top + 2.45}
    well_tap = p_top + 3.3
    tap_row(pen, left, right, well_tap, "n")
    pen.box("nwell", left - 0.5, n_y + NMOS_FINGER + 0.4, right + 0.5, well_tap + 0.8)
    rail_y = {net: n_y + 0.5 + level * 1.3 for net, level in RAILS.items()}

    spans = {}
    for (_, width, fingers, nets, n_gate, p_gate), u0, length in zip(COLUMNS, places, widths):
        end = 0 if u0 + length / 2 < 0 else 1
        stripes, n_contact = fet(pen, u0, n_y, width / fingers, fingers, "n", -1, end)
        _, p_contact = fet(pen, u0, p_y, 2 * width / fingers, fingers, "p", 1, end)
        for k, s in enumerate(stripes):
            net = nets[k % 2]
            pen.box("met1", s - 0.145, n_y + 0.15, s + 0.145, p_top - 0.15)
            pen.square("via1", s, rail_y[net], 0.15)
            lo, hi = spans.get(net, (s, s))
            spans[net] = (min(lo, s), max(hi, s))
        gu, gy = n_contact
        wire(pen, "met1", gu, gy, gu, bus_low[n_gate] - 0.1, width=0.29)
        pen.square("via1", gu, bus_low[n_gate], 0.15)
        gu, gy = p_contact
        wire(pen, "met1", gu, gy, gu, bus_high[p_gate] + 0.1, width=0.29)
        pen.square("via1", gu, bus_high[p_gate], 0.15)

    for net, (lo, hi) in spans.items():
        wire(pen, "met2", lo, rail_y[net], hi, rail_y[net])
    for bus in (bus_low, bus_high):
        for y in bus.values():
            wire(pen, "met2", left, y, right, y)

    # demod joins on the left end, demod_n on the right
    for net, u in (("demod", left - 0.2), ("demod_n", right + 0.2)):
        stack(pen, u, bus_low[net], "met2", "met3")
        stack(pen, u, bus_high[net], "met2", "met3")
        wire(pen, "met3", u, bus_low[net], u, bus_high[net])
        for y in (bus_low[net], bus_high[net]):
            wire(pen, "met2", min(u, left), y, max(u, right), y)

    return {"rails": rail_y, "spans": spans, "bus_low": bus_low, "bus_high": bus_high,
            "vss": y0 + 0.3, "vdd": well_tap + 0.3, "places": places, "widths": widths}


# block

CAP_GAP = 2.0
BRIDGE_CAP_Y = 0.0
ARRAY_Y = BRIDGE_CAP_Y + CAP_BRIDGE + 3.14
ARRAY_INNER = 28.0
STRIP_Y = ARRAY_Y + (2 * SEGMENTS + 1) * ROW_PITCH + ARM_WIDTH + 1.6
INTEGRATOR_CAP_Y = STRIP_Y + 20.0


def half(pen, strip, suffix):
    """One side of the block: bridge resistors and capacitors, integrating capacitor, routes."""
    nets = {"series_a": f"drive_{suffix}", "series_b": f"ns_{suffix}",
            "parallel_a": f"mid_{suffix}", "parallel_b": f"vg_{suffix}"}

    # bridge capacitors: parallel arm inner, series arm outer, one top plate
    parallel_u = CAP_GAP
    series_u = CAP_GAP + CAP_BRIDGE + 4.0
    mim(pen, parallel_u, BRIDGE_CAP_Y, CAP_BRIDGE, True)
    bridge_bar = mim(pen, series_u, BRIDGE_CAP_Y, CAP_BRIDGE, True)
    wire(pen, "met4", parallel_u + 0.5, bridge_bar, series_u + 0.5, bridge_bar, width=1.0)
    cap_top = BRIDGE_CAP_Y + CAP_BRIDGE + 0.14

    # integrating capacitor
    integrator_bar = mim(pen, CAP_GAP, INTEGRATOR_CAP_Y, CAP_INTEGRATOR, False)

    ends = resistor_array(pen, ARRAY_INNER, ARRAY_Y, nets)

    # series arm to its capacitor's bottom plate
    u, y = ends[f"ns_{suffix}"]
    stack(pen, u, y, "met1", "met3")
    wire(pen, "met3", u, y, u, cap_top - 0.5)

    # parallel arm's far end to the shared top plate
    u, y = ends[f"mid_{suffix}"]
    stack(pen, u, y, "met1", "met4")
    wire(pen, "met4", u, y, u, bridge_bar)

    # dummies to vss
    u, y = ends["dummy_low"]
    stack(pen, u, y, "met1", "met3")
    wire(pen, "met3", u, y, u, cap_top - 0.5)
    u, y = ends["dummy_high"]
    wire(pen, "met1", u, y, u, strip["vss"])
    spine = 10.0
    wire(pen, "met3", spine, cap_top - 0.5, spine, strip["vss"], width=1.0)
    stack(pen, spine, strip["vss"], "met1", "met3")

    # virtual ground from the parallel arm to its chopper rail
    u, y = ends[f"vg_{suffix}"]
    rail = strip["rails"][f"vg_{suffix}"]
    stack(pen, u, y, "met1", "met3")
    stack(pen, u, rail, "met2", "met3")
    wire(pen, "met3", u, y, u, rail)
    lo, hi = sorted(pen.side * v for v in strip["spans"][f"vg_{suffix}"])
    wire(pen, "met2", u, rail, lo, rail)

    return ends, integrator_bar


def risers(pen, strip, suffix, bottom_column, top_column, bar):
    """Chopper rails up to the integrating capacitor's plates."""
    places, widths = strip["places"], strip["widths"]
    u = places[bottom_column] + widths[bottom_column] / 2
    a = places[top_column] + widths[top_column] / 2
    # bottom plate from the int1 rail on met3
    y = strip["rails"][f"int1{suffix}"]
    stack(pen, u, y, "met2", "met3")
    wire(pen, "met3", u, y, u, INTEGRATOR_CAP_Y, width=1.0)
    # top plate from the top rail on met4
    y = strip["rails"][f"top_{suffix}"]
    stack(pen, a, y, "met2", "met4")
    wire(pen, "met4", a, y, a, bar, width=1.0)


def build():
    library = gdstk.Library("illorc", unit=1e-6, precision=1e-9)
    cell = library.new_cell("frontend")
    centre = Pen(cell, 1)
    strip = chopper_strip(centre, STRIP_Y)

    # vss rail across the block for the dummies and the bridge capacitors
    wire(centre, "met1", -ARRAY_INNER - SEGMENT_LENGTH, strip["vss"],
         ARRAY_INNER + SEGMENT_LENGTH, strip["vss"], width=0.8)

    sides = {}
    for suffix, side, columns in (("p", -1, (0, 2)), ("n", 1, (7, 5))):
        sides[suffix] = half(Pen(cell, side), strip, suffix)
        risers(centre, strip, suffix, *columns, sides[suffix][1])

    # port labels
    for suffix, side in (("p", -1), ("n", 1)):
        pen = Pen(cell, side)
        ends, _ = sides[suffix]
        pen.label("met1", f"drive_{suffix}", *ends[f"drive_{suffix}"])
    rails = strip["rails"]
    spans = strip["spans"]
    for net in ("vg_p", "vg_n", "ota_p", "ota_n", "int1p", "int1n"):
        lo, hi = spans[net]
        centre.label("met2", net, (lo + hi) / 2, rails[net])
    centre.label("met2", "demod", 0.0, strip["bus_low"]["demod"])
    centre.label("met2", "demod_n", 0.0, strip["bus_low"]["demod_n"])
    centre.label("met1", "vss", 0.0, strip["vss"])
    centre.label("met1", "vdd", 0.0, strip["vdd"])
    return library, strip


def write(path=OUTPUT):
    library, _ = build()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path


if __name__ == "__main__":
    out = write(sys.argv[1] if len(sys.argv) > 1 else OUTPUT)
    print(f"wrote {out}")
