"""Deck assembly and ngspice runs for the block and loop benches.

A bench deck in benches/ is a plain ngspice deck without models or cells.
assemble() copies it into a run folder and puts the corner's model header,
the block netlist, the kit cells it names and any upper levels right after
its title line.  The netlist is included with the drawn blocks' extracted
fingers joined (merge_fingers).  Under signoff the header and netlist are signoff's own
($SIGNOFF_HEADER, $SIGNOFF_NETLIST); outside it they are made here from the
locked corner table so that a designer gets the same models.
"""

import os
import re
import subprocess
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
COMBINED = PDK / "libs.tech" / "combined"
KIT_CELLS = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
LIMITS = ROOT / "signoff" / "illorc.limits.toml"

LEAF_BLOCKS = ["bias", "ring", "fine_dac", "div32", "phasegen", "frontend", "pdsm",
               "tsense", "outbuf"]

# simulated from their extraction, as signoff does once the layout key is set
DRAWN_BLOCKS = ["frontend"]

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SimulationError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as f:
        table = tomllib.load(f)
    return {c["name"]: c for c in table["corner"]}


def corner_settings():
    """Corner name, vdd and temperature of this run."""
    name = os.environ.get("SIGNOFF_CORNER") or os.environ.get("ILLORC_CORNER", "tt")
    c = corners()[name]
    vdd = float(os.environ.get("SIGNOFF_VDD", c["vdd"]))
    temp = float(os.environ.get("SIGNOFF_TEMP", c["temp"]))
    return name, vdd, temp


def dev_header(name, path, seed=None):
    """Model header equal in content to signoff's for the locked corner."""
    return corner_header(corners()[name], name, path, seed)


def corner_header(c, name, path, seed=None):
    """Model header for a corner given as process, vdd, temp and optional res and cap."""
    process = c["process"]
    res = {"high": "high", "low": "low"}.get(c.get("res"), "typical")
    cap = {"high": "high", "low": "low"}.get(c.get("cap"), "typical")
    res_param = {"typical": "nom"}.get(res, res)
    cap_param = {"typical": "nom"}.get(cap, cap)
    mm = 1 if seed else 0
    cont = COMBINED / "continuous"
    lines = [f"* {name} (development header)",
             f".param MC_MM_SWITCH={mm}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1",
             ".param mismatch_factor=1",
             f".include {cont}/parameters_fet_{process}.spice",
             f".include {cont}/parameters_res_{res_param}.spice",
             f".include {cont}/parameters_cap_{cap_param}.spice"]
    for part in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]:
        lines.append(f".include {cont}/models_{part}.spice")
    lines += [f".include {COMBINED}/corners/{process}.spice",
              f".include {COMBINED}/corners/{process}/specialized_cells.spice",
              f".include {COMBINED}/rescap/res_{res}__cap_{cap}.spice",
              f".include {COMBINED}/rescap/res_{res}__cap_{cap}__lin.spice",
              f".option seed={seed or 1}",
              f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def behavioural_blocks():
    """Blocks taken from the bench-only behavioural library while closing the loop."""
    names = os.environ.get("ILLORC_BEHAV", "")
    if names.strip() == "all":
        return set(LEAF_BLOCKS)
    return {n.strip() for n in names.split(",") if n.strip()}


def dev_netlist(path, blocks=LEAF_BLOCKS):
    parts = []
    behav = behavioural_blocks()
    for b in blocks:
        folder = ROOT / "benches" / "behav" if b in behav else ROOT / "blocks"
        f = folder / f"{b}.sp"
        if b in DRAWN_BLOCKS and b not in behav:
            f = ROOT / "build" / "extracted" / f"{b}.spice"
            if not f.exists():
                raise SimulationError(f"{b} is drawn and has no extraction: run make extract")
        if f.exists():
            parts.append(f.read_text())
    Path(path).write_text("* leaf blocks (development netlist)\n" + "\n".join(parts))
    return Path(path)


MOSFET = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
JUNCTION = ("ad", "as", "pd", "ps")


def merge_fingers(text, cells=DRAWN_BLOCKS):
    """Join the parallel fingers of the MOSFETs that an extraction gives one instance each.

    Fingers with the same gate, body, model, W and L and the same two channel nets become
    one instance with m set to their count. The junction areas and perimeters go to the
    net they sit on, so each terminal keeps its total, and the device equations, linear in
    m and in those four values, give the same currents and charges at a fraction of the
    evaluations. Only the subcircuits named are touched.
    """
    out, groups, order, inside = [], {}, [], False
    for line in text.splitlines():
        head = line.split()
        if head[:1] == [".subckt"] and len(head) > 1:
            inside = head[1].lower() in cells
            groups, order = {}, []
        m = MOSFET.match(line) if inside else None
        if not m:
            if inside and head[:1] == [".ends"]:
                out += [merged(groups[key]) for key in order]
                inside = False
            out.append(line)
            continue
        name, drain, gate, source, body, model, rest = m.groups()
        params = dict(p.split("=", 1) for p in rest.split())
        junction = {k: float(params.pop(k, 0)) for k in JUNCTION}
        count = float(params.pop("m", 1))
        key = (model, gate, body, frozenset((drain, source)), tuple(sorted(params.items())))
        if key not in groups:
            groups[key] = dict(name=name, drain=drain, gate=gate, source=source, body=body,
                               model=model, params=params, count=0.0,
                               area={drain: 0.0, source: 0.0}, perimeter={drain: 0.0, source: 0.0})
            order.append(key)
        group = groups[key]
        group["count"] += count
        group["area"][drain] += count * junction["ad"]
        group["area"][source] += count * junction["as"]
        group["perimeter"][drain] += count * junction["pd"]
        group["perimeter"][source] += count * junction["ps"]
    return "\n".join(out) + "\n"


def merged(group):
    n = group["count"]
    drain, source = group["drain"], group["source"]
    if drain == source:
        ad = as_ = group["area"][drain] / (2 * n)
        pd = ps = group["perimeter"][drain] / (2 * n)
    else:
        ad, as_ = group["area"][drain] / n, group["area"][source] / n
        pd, ps = group["perimeter"][drain] / n, group["perimeter"][source] / n
    params = " ".join(f"{k}={v}" for k, v in group["params"].items())
    return (f"{group['name']} {drain} {group['gate']} {source} {group['body']} {group['model']} "
            f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g} {params} m={n:g}")


def kit_cells(names, path):
    """Copy the named sky130_fd_sc_hd subcircuits out of the kit's netlist."""
    text = KIT_CELLS.read_text()
    out = []
    for n in names:
        m = re.search(rf"^\.subckt {re.escape(n)} .*?^\.ends", text, re.S | re.M | re.I)
        if not m:
            raise SimulationError(f"kit cell {n} not found in {KIT_CELLS}")
        out.append(m.group(0))
    Path(path).write_text("\n".join(out) + "\n")
    return Path(path)


def run_folder(name):
    base = os.environ.get("SIGNOFF_DIR") or os.environ.get("ILLORC_RUN_DIR")
    folder = (Path(base) / name if base else ROOT / "build" / "run" / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def setup_folder(folder):
    """Header and netlist for a run folder, signoff's where it gave them."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header:
        name, _, _ = corner_settings()
        header = dev_header(name, folder / "header.spice",
                            os.environ.get("ILLORC_SEED"))
    if not netlist or behavioural_blocks():
        netlist = dev_netlist(folder / "cells.spice")
    merged_netlist = folder / "cells_merged.spice"
    merged_netlist.write_text(merge_fingers(Path(netlist).read_text()))
    return Path(header), merged_netlist


def assemble(deck, folder, includes=(), params=None, kit=()):
    """Write the bench deck into the run folder with its includes after the title."""
    folder = Path(folder)
    header, netlist = setup_folder(folder)
    lines = Path(deck).read_text().splitlines()
    inc = [f".include {header}", f".include {netlist}"]
    if kit:
        inc.append(f".include {kit_cells(kit, folder / 'kitcells.spice')}")
    inc += [f".include {Path(i).resolve()}" for i in includes]
    body = lines[1:]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    # a later .param wins, so the run's values go after the deck's own defaults
    tail = [f".param {k}={v}" for k, v in (params or {}).items()] + [".end"]
    text = "\n".join([lines[0]] + inc + body + tail) + "\n"
    out = folder / Path(deck).name
    out.write_text(text)
    return out


def run(deck_path, folder, timeout=None):
    """Run ngspice in batch mode; return printed figures, the log and CPU seconds.

    The CPU time is the child's own rusage, so runs side by side each report their own
    and a deck that loops with reset counts every analysis, not only its last.
    """
    folder = Path(folder)
    log = folder / (Path(deck_path).stem + ".log")
    with open(log, "w") as f:
        proc = subprocess.Popen(["ngspice", "-b", str(Path(deck_path).name)],
                                cwd=folder, stdout=f, stderr=subprocess.STDOUT)
        expired = threading.Event()

        def stop():
            expired.set()
            proc.kill()

        timer = threading.Timer(timeout, stop) if timeout else None
        if timer:
            timer.start()
        try:
            _, status, usage = os.wait4(proc.pid, 0)
        finally:
            if timer:
                timer.cancel()
        proc.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise SimulationError(f"ngspice passed its {timeout} s limit in {folder}")
    text = log.read_text(errors="replace")
    check_log(text, log, proc.returncode)
    return parse_figures(text), text, usage.ru_utime + usage.ru_stime


# The Icarus shim of d_cosim prints these when ngspice rejects an analog step
# after the logic has advanced; the logic then waits for the analog time to
# catch up, so its events lag by less than one step (t_max of the deck).
COSIM_LAG = re.compile(r"time reversal .* in Icarus Shim VPI|XSPICE time is behind vtime")


def check_log(text, log, returncode):
    bad = [l for l in text.splitlines()
           if re.search(r"(?i)\berror\b|could not find|unknown subckt|"
                        r"simulation interrupted|timestep too small|"
                        r"no such vector|measure .* failed", l)
           and "error(s) in" not in l.lower() and not COSIM_LAG.search(l)]
    if returncode != 0 or bad:
        head = "\n".join(bad[:10])
        raise SimulationError(f"ngspice failed (exit {returncode}) in {log}:\n{head}")


def parse_figures(text):
    """Lines 'name = number' as printed by print, echo or meas."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


def beside(function, *args):
    """function(*args) in a thread of its own, for a run in its own ngspice process."""
    pool = ThreadPoolExecutor(max_workers=1)
    job = pool.submit(function, *args)
    pool.shutdown(wait=False)
    return job


def bench(deck, name=None, includes=(), params=None, kit=(), timeout=None):
    """Assemble and run one bench deck in its own run folder."""
    deck = Path(deck)
    folder = run_folder(name or deck.stem)
    path = assemble(deck, folder, includes, params, kit)
    figures, log, cpu = run(path, folder, timeout)
    return figures, folder, cpu


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser(description="run one bench deck at one corner")
    ap.add_argument("deck")
    ap.add_argument("--corner", default=None)
    ap.add_argument("--name", default=None, help="run folder under build/run")
    ap.add_argument("--include", action="append", default=[])
    ap.add_argument("--kit", action="append", default=[],
                    help="sky130_fd_sc_hd cell to include")
    ap.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    a = ap.parse_args()
    if a.corner:
        os.environ["ILLORC_CORNER"] = a.corner
    params = dict(p.split("=", 1) for p in a.param)
    figs, folder, cpu = bench(a.deck, a.name, a.include, params, a.kit)
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    print(f"# run folder {folder}, cpu {cpu:.1f} s")
