from illorc import spice

EXTRACTED = """.subckt frontend a g b vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.72 pd=3.48 as=1.44 ps=6.96 w=3 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.72 pd=3.48 as=0.72 ps=3.48 w=3 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.72 pd=3.48 as=0.72 ps=3.48 w=3 l=0.15
X3 a g b vdd sky130_fd_pr__pfet_01v8 ad=1.44 pd=6.48 as=1.44 ps=6.48 w=6 l=0.15
X4 a vss sky130_fd_pr__cap_mim_m3_1 l=49.85 w=49.85
.ends frontend
.subckt pdsm a g b vdd vss
xm1 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=1
xm2 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=1
.ends pdsm
"""


def devices(text, cell):
    body = text.split(f".subckt {cell}")[1].split(".ends")[0]
    return [line.split() for line in body.splitlines()[1:] if line.strip()]


def test_fingers_join_with_their_junction_totals():
    out = spice.merge_fingers(EXTRACTED)
    front = devices(out, "frontend")
    nfet = [d for d in front if "sky130_fd_pr__nfet_01v8" in d]
    assert len(nfet) == 1
    params = dict(p.split("=") for p in nfet[0][6:])
    assert nfet[0][1:5] == ["a", "g", "b", "vss"]
    assert float(params["m"]) == 3
    # net a carries 0.72 + 0.72 + 0.72 of area, net b 1.44 + 0.72 + 0.72
    assert 3 * float(params["ad"]) == 2.16
    assert abs(3 * float(params["as"]) - 2.88) < 1e-12
    assert abs(3 * float(params["ps"]) - 13.92) < 1e-12
    assert params["w"] == "3" and params["l"] == "0.15"


def test_other_devices_and_cells_are_left_alone():
    out = spice.merge_fingers(EXTRACTED)
    front = devices(out, "frontend")
    assert sum("sky130_fd_pr__pfet_01v8" in d for d in front) == 1
    assert sum("sky130_fd_pr__cap_mim_m3_1" in d for d in front) == 1
    assert len(devices(out, "pdsm")) == 2
