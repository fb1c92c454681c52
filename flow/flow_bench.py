#!/usr/bin/env python3
"""Run biequad_logic through the stock flow, time the routed design at the slow and fast corners and print
flow.violations, flow.setup_slack_ns and flow.hold_slack_ns."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent

# Same Liberty views as flow/config.mk, with the kit's RC rules for each corner
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "rules.openrcx.sky130A.max.calibre"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "rules.openrcx.sky130A.min.calibre"),
}
CLOCKS = ("REF", "FB")
CROSSINGS = [(launch, capture, side) for launch, capture in (("REF", "FB"), ("FB", "REF")) for side in ("max", "min")]

SHOWN = 5
FLOW_MINUTES = 30
CORNER_MINUTES = 10


class ReportError(Exception):
    """A report that is missing, incomplete or holds a line we do not know."""


# Corner report written by flow/corner_sta.tcl
NAME = r"(\S+)"
NUMBER = r"(-?[0-9]+(?:\.[0-9]+)?)"
COUNT = r"([0-9]+)"
PATH = rf"{NUMBER} {NAME} {NAME} {NAME} {NAME} (bound|check)"
CORNER_LINES = [
    ("corner", rf"corner {NAME}"),
    ("cells", rf"cells {COUNT}"),
    ("physical_cells", rf"physical_cells {COUNT}"),
    ("area_um2", rf"area_um2 {NUMBER}"),
    ("utilization_pct", rf"utilization_pct {NUMBER}"),
    ("clock", rf"clock {NAME} {NUMBER}"),
    ("setup", rf"setup {PATH}"),
    ("hold", rf"hold {PATH}"),
    ("setup_to", rf"setup_to {NAME} {PATH}"),
    ("hold_to", rf"hold_to {NAME} {PATH}"),
    ("crossing", rf"crossing {PATH}"),
    ("crossings_bound", rf"crossings_bound {NAME} {NAME} (max|min) {COUNT}"),
    ("unannotated_driver", rf"unannotated_driver {NAME}"),
    ("partial_driver", rf"partial_driver {NAME}"),
    ("drivers_without_loads", rf"drivers_without_loads {COUNT}"),
    ("unconstrained", r"unconstrained (.+)"),
    ("max_slew_violations", rf"max_slew_violations {COUNT}"),
    ("max_capacitance_violations", rf"max_capacitance_violations {COUNT}"),
    ("antenna_nets", rf"antenna_nets {COUNT}"),
    ("unrouted_net", rf"unrouted_net {NAME}"),
    ("unrouted_nets", rf"unrouted_nets {COUNT}"),
    ("end", r"end"),
]
SINGLE = ("corner", "cells", "physical_cells", "area_um2", "utilization_pct", "setup", "hold",
          "drivers_without_loads", "max_slew_violations", "max_capacitance_violations", "antenna_nets",
          "unrouted_nets", "end")


def path_entry(fields):
    slack, start, end, start_clock, end_clock, kind = fields
    return {"slack_ns": float(slack), "start": start, "end": end, "start_clock": start_clock,
            "end_clock": end_clock, "bound": kind == "bound"}


def parse_corner_report(text):
    """Every line of a corner report, as a dict; an unknown line, a repeated single line or a missing
    one is a ReportError."""
    entries = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if "end" in entries:
            raise ReportError(f"line {number} after the end: {line!r}")
        for key, pattern in CORNER_LINES:
            match = re.fullmatch(pattern, line)
            if match:
                entries.setdefault(key, []).append(match.groups())
                break
        else:
            raise ReportError(f"line {number} not understood: {line!r}")

    missing = [key for key in SINGLE if key not in entries]
    if missing:
        raise ReportError(f"missing {', '.join(missing)}")
    repeated = [key for key in SINGLE if len(entries[key]) > 1]
    if repeated:
        raise ReportError(f"repeated {', '.join(repeated)}")

    clocks = {name: float(period) for name, period in entries.get("clock", [])}
    if sorted(clocks) != sorted(CLOCKS):
        raise ReportError(f"clocks {sorted(clocks)}, expected {sorted(CLOCKS)}")
    by_clock = {}
    for kind in ("setup", "hold"):
        for clock, *fields in entries.get(f"{kind}_to", []):
            by_clock[(kind, clock)] = path_entry(fields)
    expected = [(kind, clock) for kind in ("setup", "hold") for clock in CLOCKS]
    if sorted(by_clock) != sorted(expected) or len(entries.get("setup_to", [])) + len(entries.get("hold_to", [])) != 4:
        raise ReportError(f"worst paths by clock for {sorted(by_clock)}, expected {sorted(expected)}")
    crossings = {(launch, capture, side): int(count) for launch, capture, side, count in entries["crossings_bound"]} \
        if "crossings_bound" in entries else {}
    if sorted(crossings) != sorted(CROSSINGS):
        raise ReportError(f"crossing counts for {sorted(crossings)}, expected {sorted(CROSSINGS)}")

    unrouted = [name for (name,) in entries.get("unrouted_net", [])]
    unrouted_count = int(entries["unrouted_nets"][0][0])
    if len(unrouted) != unrouted_count:
        raise ReportError(f"{len(unrouted)} unrouted nets listed, {unrouted_count} counted")

    return {
        "corner": entries["corner"][0][0],
        "cells": int(entries["cells"][0][0]),
        "physical_cells": int(entries["physical_cells"][0][0]),
        "area_um2": float(entries["area_um2"][0][0]),
        "utilization_pct": float(entries["utilization_pct"][0][0]),
        "clocks": clocks,
        "setup": path_entry(entries["setup"][0]),
        "hold": path_entry(entries["hold"][0]),
        "by_clock": by_clock,
        "crossings": [path_entry(fields) for fields in entries.get("crossing", [])],
        "crossings_bound": crossings,
        "unannotated": [name for (name,) in entries.get("unannotated_driver", []) + entries.get("partial_driver", [])],
        "drivers_without_loads": int(entries["drivers_without_loads"][0][0]),
        "unconstrained": [finding for (finding,) in entries.get("unconstrained", [])],
        "max_slew_violations": int(entries["max_slew_violations"][0][0]),
        "max_capacitance_violations": int(entries["max_capacitance_violations"][0][0]),
        "antenna_nets": int(entries["antenna_nets"][0][0]),
        "unrouted": unrouted,
    }


# Detailed router's DRC report: a header line and its detail lines for each violation
DRC_HEADER = re.compile(r"violation type: (.+)")
DRC_DETAILS = [
    re.compile(r"\tsrcs:( \S+)* ?"),
    re.compile(r"\tcomment: .*"),
    re.compile(r"\tbbox = \(-?[0-9.]+, -?[0-9.]+\) - \(-?[0-9.]+, -?[0-9.]+\) on Layer \S+"),
]


def parse_drc_report(text):
    """Violations of the detailed router's report, by type; an unknown line is a ReportError."""
    types = []
    for number, line in enumerate(text.splitlines(), start=1):
        header = DRC_HEADER.fullmatch(line)
        if header:
            types.append(header.group(1))
        elif types and any(pattern.fullmatch(line) for pattern in DRC_DETAILS):
            continue
        else:
            raise ReportError(f"DRC report line {number} not understood: {line!r}")
    return types


ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\] +Number of violations = ([0-9]+)\.")


def route_log_count(text):
    """The detailed router's count after its last iteration, read from its log as a check on the DRC report."""
    counts = ROUTE_COUNT.findall(text)
    if not counts:
        raise ReportError("the route log holds no violation count")
    return int(counts[-1])


def judge(corners, drc_types, route_count):
    """Figures and findings of the two corners and the router. Findings that make the run unusable
    raise ReportError."""
    if len(drc_types) != route_count:
        raise ReportError(f"DRC report holds {len(drc_types)} violations, the route log {route_count}")

    findings = []
    for result in corners.values():
        name = result["corner"]
        kinds = [("check_setup findings", result["unconstrained"]),
                 ("crossings without a bound", [f"{path['start']} to {path['end']}" for path in result["crossings"]]),
                 ("drivers with loads and no parasitics", result["unannotated"])]
        for kind, items in kinds:
            if items:
                shown = "; ".join(items[:SHOWN])
                more = f" and {len(items) - SHOWN} more" if len(items) > SHOWN else ""
                findings.append(f"{name}: {len(items)} {kind}: {shown}{more}")
    if findings:
        raise ReportError("\n".join(findings))

    # Both sessions read the same routed design.
    for key in ("cells", "area_um2", "utilization_pct", "antenna_nets", "unrouted"):
        values = {str(result[key]) for result in corners.values()}
        if len(values) != 1:
            raise ReportError(f"corners disagree on {key}: {sorted(values)}")

    first = next(iter(corners.values()))
    return {
        "violations": len(drc_types) + first["antenna_nets"] + len(first["unrouted"]),
        "setup_slack_ns": min(result["setup"]["slack_ns"] for result in corners.values()),
        "hold_slack_ns": min(result["hold"]["slack_ns"] for result in corners.values()),
    }


def describe(corners, drc_types):
    """Lines for the reader: design, clocks and worst paths. No '=' in them, which signoff reads as figures."""
    first = next(iter(corners.values()))
    lines = [
        f"cells: {first['cells']} (and {first['physical_cells']} fill, tap and decap cells)",
        f"area: {first['area_um2']:.0f} um2 at {first['utilization_pct']:.0f}% utilization",
        "clocks: " + ", ".join(f"{name} {period:.3f} ns" for name, period in first["clocks"].items()),
        f"routing: {len(drc_types)} DRC, {first['antenna_nets']} antenna nets, {len(first['unrouted'])} unrouted nets",
    ]
    for result in corners.values():
        name = result["corner"]
        for kind in ("setup", "hold"):
            paths = [("", result[kind])] + [(f" into {clock}", result["by_clock"][(kind, clock)]) for clock in CLOCKS]
            for label, path in paths:
                bound = ", bounded by an exception" if path["bound"] else ""
                lines.append(f"{name} {kind}{label}: {path['slack_ns']:.3f} ns from {path['start']} "
                             f"({path['start_clock']}) to {path['end']} ({path['end_clock']}){bound}")
        crossings = ", ".join(f"{launch} to {capture} {side} {count}"
                              for (launch, capture, side), count in result["crossings_bound"].items())
        lines.append(f"{name} crossings under exceptions: {crossings}")
        lines.append(f"{name} slew and capacitance violations: {result['max_slew_violations']}, "
                     f"{result['max_capacitance_violations']}")
        lines.append(f"{name} check_setup findings: {len(result['unconstrained'])}")
    return [line.replace("=", "is") for line in lines]


def run_logged(label, command, log, minutes, **options):
    """Run a command into its log; a failure or a time-out is a ReportError that names the log."""
    try:
        with open(log, "w") as output:
            subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT, check=True,
                           timeout=60 * minutes, **options)
    except subprocess.CalledProcessError as error:
        raise ReportError(f"{label} exited with {error.returncode} (log {log})")
    except subprocess.TimeoutExpired:
        raise ReportError(f"{label} ran out of its {minutes} minutes (log {log})")


def run_flow(run):
    run_logged("the flow", ["bash", str(HERE / "run_flow.sh"), str(run.relative_to(ROOT))],
               run / "bench_flow.log", FLOW_MINUTES)


def run_corner(run, results, corner):
    if not os.environ.get("PDK_ROOT"):
        raise ReportError("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A"
    library = kit / "libs.ref" / "sky130_fd_sc_hd" / "lib" / CORNERS[corner][0]
    rules = kit / "libs.tech" / "openlane" / CORNERS[corner][1]
    for path in (library, rules):
        if not path.is_file():
            raise ReportError(f"{path} is missing")
    folder = run / "sta"
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / f"{corner}.txt"
    report.unlink(missing_ok=True)
    environment = dict(os.environ, FLOW_ODB=str(results / "6_final.odb"), CORNER=corner,
                       CORNER_LIB=str(library), CORNER_RULES=str(rules),
                       CORNER_SPEF=str(folder / f"{corner}.spef"), CORNER_REPORT=str(report),
                       CORNER_PATHS=str(folder / f"{corner}_paths.rpt"),
                       BIEQUAD_SDC=str(HERE / "biequad_logic.sdc"))
    run_logged(f"timing at the {corner} corner",
               ["openroad", "-no_init", "-no_splash", "-exit", str(HERE / "corner_sta.tcl")],
               folder / f"{corner}.log", CORNER_MINUTES, env=environment)
    if not report.is_file():
        raise ReportError(f"{report} was not written")
    result = parse_corner_report(report.read_text())
    if result["corner"] != corner:
        raise ReportError(f"{report} is for corner {result['corner']}")
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/flow", help="run folder under build/")
    parser.add_argument("--no-flow", action="store_true", help="judge the run folder's last flow again")
    args = parser.parse_args()

    run = (ROOT / args.run).resolve()
    results = run / "results" / "sky130hd" / "biequad_logic" / "base"
    reports = run / "reports" / "sky130hd" / "biequad_logic" / "base"
    logs = run / "logs" / "sky130hd" / "biequad_logic" / "base"
    try:
        if not args.no_flow:
            if not run.is_relative_to(ROOT / "build"):
                raise ReportError(f"the flow runs only in a folder under build/, not {run}")
            run.mkdir(parents=True, exist_ok=True)
            run_flow(run)
        corners = {corner: run_corner(run, results, corner) for corner in CORNERS}
        drc_types = parse_drc_report((reports / "5_route_drc.rpt").read_text())
        route_count = route_log_count((logs / "5_2_route.log").read_text())
        figures = judge(corners, drc_types, route_count)
    except (OSError, ReportError) as error:
        print(f"flow bench: {error}".replace("=", "is"))
        return 1

    for line in describe(corners, drc_types):
        print(line)
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
