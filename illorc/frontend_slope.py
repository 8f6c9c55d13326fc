"""Phase slope of the drawn front end into the modulator's first integrator."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from illorc import spice

DECK = spice.ROOT / "benches" / "frontend_slope.sp"
UPPER = [spice.ROOT / "blocks" / "pdsm.sp", spice.ROOT / "blocks" / "bias.sp"]
KIT = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1")
CENTRE = 500e3
MIN_BIAS_V = 0.3


def read_ac(path):
    """Frequency and complex value from a wrdata file with columns frequency, re, im."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"missing ac data {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header[:1] != ["frequency"] or len(header) != 3:
        raise ValueError(f"unexpected columns in {path}: {header}")
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3:
            raise ValueError(f"unparsed line in {path}: {line!r}")
        rows.append([float(v) for v in fields])
    if len(rows) < 3:
        raise ValueError(f"{path} holds {len(rows)} points, at least 3 needed")
    data = np.array(rows)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def phase_slope(freq, charge, at=CENTRE):
    """Fall of the current's phase per unit of ln f at the frequency at.

    charge is proportional to the integrated current, so the current is j*w times it. A
    quadratic in ln f through the unwrapped phase gives the derivative at the centre.
    """
    freq = np.asarray(freq, float)
    charge = np.asarray(charge, complex)
    if freq.shape != charge.shape or freq.size < 3:
        raise ValueError("need at least three frequencies with one value each")
    if not np.all(np.isfinite(charge)) or np.any(charge == 0) or np.any(freq <= 0):
        raise ValueError("charge must be finite and non-zero at positive frequencies")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must rise")
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at} Hz lies outside the sweep")
    current = 1j * 2 * np.pi * freq * charge
    phase = np.unwrap(np.angle(current))
    x = np.log(freq / at)
    coeff = np.polyfit(x, phase, 2)
    return -coeff[1]


def current_phase(freq, charge, at=CENTRE):
    """Phase of the current against the drive at the frequency at, in degrees."""
    freq = np.asarray(freq, float)
    charge = np.asarray(charge, complex)
    phase_slope(freq, charge, at)
    current = 1j * 2 * np.pi * freq * charge
    phase = np.unwrap(np.angle(current))
    value = np.polyfit(np.log(freq / at), phase, 2)[2]
    return float(np.degrees(np.angle(np.exp(1j * value))))


def run(name="frontend_slope"):
    folder = spice.run_folder(name)
    includes = UPPER if os.environ.get("SIGNOFF_NETLIST") else ()
    deck = spice.assemble(DECK, folder, includes=includes, kit=KIT)
    figures, log, cpu = spice.run(deck, folder, timeout=600)
    if figures.get("op_ipdsm", 0.0) < MIN_BIAS_V:
        raise spice.SimulationError(f"bias did not start (v(ipdsm) = {figures.get('op_ipdsm')})")
    freq, charge = read_ac(folder / "frontend_slope.dat")
    return {"slope_rad": phase_slope(freq, charge), "phase_deg": current_phase(freq, charge),
            "op_vg_v": figures["op_vg"],
            "op_ota_v": figures["op_ota"], "cpu_s": cpu}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="tt, slow or fast outside signoff")
    parser.add_argument("--netlist", help="extracted front end, for example "
                        "build/extracted/frontend.spice; the schematic otherwise")
    args = parser.parse_args(argv)
    if args.corner:
        os.environ["ILLORC_CORNER"] = args.corner
    if args.netlist:
        os.environ["SIGNOFF_NETLIST"] = str(Path(args.netlist).resolve())
    try:
        result = run()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"frontend_slope: {error}", file=sys.stderr)
        return 1
    if not math.isfinite(result["slope_rad"]):
        print("frontend_slope: slope is not finite", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
