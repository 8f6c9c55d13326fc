"""Figures of the logic's place and route, read from the flow's own reports."""

import argparse
import json
import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "illorc_logic"
VARIANT = "base"
CORNERS = ("slow", "fast")
# OpenSTA gives about 1e30 where no path is constrained
NO_PATH_NS = 1e6

CORNER_REPORT = "6_corners.rpt"
ROUTE_LOG = "5_2_route.log"
DRC_REPORT = "5_route_drc.rpt"
LVS_JSON = Path("lvs") / "lvs.json"
LVS_REPORT = Path("lvs") / "lvs.rpt"

CORNER_LINE = re.compile(r"corner (\S+)")
SLACK_LINE = re.compile(r"worst slack (max|min) (\S+)")
ROUTE_LINE = re.compile(r"\[INFO DRT-0199\] +Number of violations = (\d+)\.?")
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
VERDICT = re.compile(r"^Final result:\s*(.*?)\s*$", re.MULTILINE)
MATCH = "Circuits match uniquely."
NO_PIN = "(no matching pin)"


class ReportError(Exception):
    pass


def folders(work):
    """Log and report folders of one flow run under its work home."""
    work = Path(work)
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return work / "logs" / tail, work / "reports" / tail


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def read_corner_slacks(path):
    """Worst setup and hold slack (ns) at each corner, {corner: {"setup": s, "hold": h}}.

    The report holds a line 'corner NAME' ahead of OpenSTA's 'worst slack max S' and
    'worst slack min S' for that corner. Any other line is an error.
    """
    slacks = {}
    corner = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        heading = CORNER_LINE.fullmatch(line)
        slack = SLACK_LINE.fullmatch(line)
        if heading:
            corner = heading.group(1)
            if corner in slacks:
                raise ReportError(f"{path}:{number}: corner {corner} twice")
            slacks[corner] = {}
        elif slack and corner is not None:
            side = "setup" if slack.group(1) == "max" else "hold"
            try:
                value = float(slack.group(2))
            except ValueError:
                raise ReportError(f"{path}:{number}: unparsed slack {line!r}") from None
            if not abs(value) < NO_PATH_NS or side in slacks[corner]:
                raise ReportError(f"{path}:{number}: unusable slack {line!r}")
            slacks[corner][side] = value
        else:
            raise ReportError(f"{path}:{number}: unparsed line {line!r}")

    for name in CORNERS:
        if set(slacks.get(name, {})) != {"setup", "hold"}:
            raise ReportError(f"{path}: no setup and hold slack at corner {name}")
    return slacks


def worst_slacks(slacks):
    """Worst setup and hold slack over the flow's corners."""
    setup = min(slacks[name]["setup"] for name in CORNERS)
    hold = min(slacks[name]["hold"] for name in CORNERS)
    return setup, hold


def read_route_violations(log, report):
    """Violations left by the detailed router, from its log and its DRC report.

    The log gives the count after each iteration, and the last one stands. The DRC report
    of the last pass lists the same violations one entry each and must agree.
    """
    counts = ROUTE_LINE.findall(read_text(log))
    if not counts:
        raise ReportError(f"{log}: no detailed routing iteration")
    count = int(counts[-1])
    listed = len(DRC_ENTRY.findall(read_text(report)))
    if listed != count:
        raise ReportError(f"{report} lists {listed} violations, {log} ends with {count}")
    return count


def read_antenna_violations(path):
    """Violating nets at the last antenna check of the detailed router's log.

    The router checks again after each antenna repair, so the last count is the one that stands.
    """
    counts = ANTENNA_LINE.findall(read_text(path))
    if not counts:
        raise ReportError(f"{path}: no antenna check")
    return int(counts[-1])


def count_pairs(pairs):
    """Entries on both sides of netgen's lists of unmatched nets or devices."""
    return sum(len(side) for group in pairs for side in group)


def read_lvs_errors(json_path, report_path):
    """Differences that netgen found between the extracted layout and the netlist.

    Every cell that netgen compared adds the difference of its device and net counts, its
    unmatched nets and devices, its property errors and its pins with no partner. A count
    of zero stands only where netgen's own verdict is that the circuits match uniquely.
    """
    verdicts = VERDICT.findall(read_text(report_path))
    if not verdicts:
        raise ReportError(f"{report_path}: netgen gave no final result")
    try:
        cells = json.loads(read_text(json_path))
    except ValueError as error:
        raise ReportError(f"{json_path}: unreadable ({error})") from None
    compared = [cell for cell in cells if "name" in cell]
    if not compared or compared[-1]["name"] != [DESIGN, DESIGN]:
        raise ReportError(f"{json_path}: no comparison of {DESIGN}")

    errors = 0
    for cell in compared:
        counts = [{name: number for name, number in side} for side in cell.get("devices", [[], []])]
        errors += sum(abs(counts[0].get(name, 0) - counts[1].get(name, 0)) for name in counts[0].keys() | counts[1].keys())
        errors += abs(cell["nets"][0] - cell["nets"][1])
        errors += count_pairs(cell.get("badnets", [])) + count_pairs(cell.get("badelements", []))
        errors += len(cell.get("properties", []))
        errors += sum(side.count(NO_PIN) for side in cell.get("pins", []))
    if verdicts[-1] != MATCH:
        errors = max(errors, 1)
    return errors


def figures(work):
    logs, reports = folders(work)
    setup, hold = worst_slacks(read_corner_slacks(reports / CORNER_REPORT))
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": read_route_violations(logs / ROUTE_LOG, reports / DRC_REPORT),
        "antenna_violations": read_antenna_violations(logs / ROUTE_LOG),
        "lvs_errors": read_lvs_errors(Path(work) / LVS_JSON, Path(work) / LVS_REPORT),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's work home, build/flow")
    args = parser.parse_args(argv)
    try:
        result = figures(args.work)
    except ReportError as error:
        print(f"flow report failed: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    print(f"antenna_violations = {result['antenna_violations']}")
    print(f"lvs_errors = {result['lvs_errors']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
