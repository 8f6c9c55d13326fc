import json
import math
import os
import shutil
import sys
import tempfile
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent


def main():
    rtl = Path(os.environ.get("RTL_DIR", ROOT / "rtl"))
    plants = Path(os.environ.get("LOGIC_PLANT_DIR", ROOT / "tests" / "cases"))
    for corner in ("tt", "slow", "fast"):
        if not (plants / f"plant_{corner}.json").exists():
            sys.exit(f"logic bench: no plant file {plants / f'plant_{corner}.json'}")

    with tempfile.TemporaryDirectory() as work:
        work = Path(work)
        result = work / "result.json"
        environment = {
            "LOGIC_PLANT_DIR": str(plants),
            "LOGIC_BENCH_RESULT": str(result),
        }
        # verilator needs about 40% of the cpu time of icarus here, and icarus serves where it is missing
        simulator = os.environ.get("LOGIC_SIM") or ("verilator" if shutil.which("verilator") else "icarus")
        arguments = {"verilator": ["--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style"],
                     "icarus": ["-g2012"]}
        if simulator not in arguments:
            sys.exit(f"logic bench: unknown simulator {simulator}")
        runner = get_runner(simulator)
        runner.build(sources=sorted(rtl.glob("*.sv")) + [HERE / "bench_top.sv"],
                     hdl_toplevel="bench_top", build_dir=work / "build", timescale=("1ns", "1fs"),
                     build_args=arguments[simulator], log_file=work / "build.log")
        runner.test(hdl_toplevel="bench_top", test_module="logic_bench", test_dir=HERE,
                    build_dir=work / "build", extra_env=environment, log_file=work / "sim.log",
                    results_xml=work / "results.xml")
        if keep := os.environ.get("LOGIC_BENCH_LOG"):
            Path(keep).write_text((work / "sim.log").read_text())
        if not result.exists():
            sys.stderr.write((work / "sim.log").read_text()[-4000:])
            sys.exit("logic bench: the simulation wrote no result")
        figures = json.loads(result.read_text())

    for miss in figures["misses"]:
        print(f"miss: {miss}")
    flag = figures["stuck_flag_us"]
    if not math.isfinite(flag):
        sys.exit("logic bench: no stuck case was flagged")
    print(f"failures = {len(figures['misses'])}")
    print(f"stuck_flag_us = {flag:.1f}")
    print(f"holdover_code_steps = {figures['holdover_code_steps']}")
    print(f"runt_pulses = {figures['runt_pulses']}")

    only = set(filter(None, os.environ.get("LOGIC_BENCH_ONLY", "").split(",")))
    spreads = figures["spread"]
    if not spreads:
        if not only or "spread" in only:
            sys.exit("logic bench: no spread case gave its figures")
        return
    worst = max((s["top_ppm"] for s in spreads), key=abs)
    print(f"spread_top_ppm = {worst:.1f}")
    print(f"spread_depth_pct_min = {min(s['depth_pct'] for s in spreads):.4f}")
    print(f"spread_depth_pct_max = {max(s['depth_pct'] for s in spreads):.4f}")


if __name__ == "__main__":
    main()
