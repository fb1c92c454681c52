#!/usr/bin/env python3
"""Table of the divider's figures on the schematic against the extracted layout, from signoff runs."""
import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")

# bench, figure, label, unit
FIGURES = (
    ("div", "flo_ghz", "div_low", "GHz"),
    ("div", "fhi_ghz", "div_high", "GHz"),
    ("div", "fallback_flo_ghz", "fallback range, bottom", "GHz"),
    ("div", "fallback_fhi_ghz", "fallback range, top", "GHz"),
    ("quad", "error_deg", "quad_error, no mismatch", "deg"),
    ("quad", "duty_lo_pct", "duty, lower, no mismatch", "%"),
    ("quad", "duty_hi_pct", "duty, upper, no mismatch", "%"),
    ("quad", "skew_rise_deg", "buffered I/Q skew, rising", "deg"),
    ("quad", "skew_fall_deg", "buffered I/Q skew, falling", "deg"),
)

# worst over the mismatch samples at tt: figure, label, unit, pick
SAMPLED = (
    ("error_deg", "quad_error, worst of the samples at tt", "deg", max),
    ("duty_lo_pct", "duty, lowest of the samples at tt", "%", min),
    ("duty_hi_pct", "duty, highest of the samples at tt", "%", max),
)

LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class CompareError(Exception):
    pass


def printed(log):
    """Figures that a run printed as 'name = number'; the last print of a name counts."""
    if not log.is_file():
        raise CompareError(f"no run log: {log}")
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise CompareError(f"{log}: {match.group(1)} is not a number: {match.group(2)}") from error
    return values


def run_folder(roots, bench, corner):
    """The first of the roots that holds this bench's run at this corner."""
    for root in roots:
        for base in (root / "spec", root):
            folder = base / bench / corner
            if (folder / "run.log").is_file():
                return folder
    raise CompareError(f"no {bench} run at {corner} under {', '.join(str(root) for root in roots)}")


def figure(roots, bench, corner, name):
    folder = run_folder(roots, bench, corner)
    values = printed(folder / "run.log")
    if name not in values:
        raise CompareError(f"{folder}: {name} was not printed")
    return values[name]


def sampled(roots, name, pick):
    """Worst of a figure over the tt mismatch samples, or None where no samples were run."""
    folders = []
    for root in roots:
        for base in (root / "spec", root):
            folders += sorted((base / "quad").glob("tt_sample_*"))
    if not folders:
        return None
    values = []
    for folder in folders:
        found = printed(folder / "run.log")
        if name not in found:
            raise CompareError(f"{folder}: {name} was not printed")
        values.append(found[name])
    return pick(values), len(values)


def table(schematic, extracted):
    rows = [["Figure", "Unit"] + [f"{corner}, {view}" for corner in CORNERS for view in ("sch.", "ext.")]]
    for bench, name, label, unit in FIGURES:
        row = [label, unit]
        for corner in CORNERS:
            for roots in (schematic, extracted):
                row.append(f"{figure(roots, bench, corner, name):.4g}")
        rows.append(row)
    for name, label, unit, pick in SAMPLED:
        pair = [sampled(roots, name, pick) for roots in (schematic, extracted)]
        if None in pair:
            continue
        row = [label, unit, f"{pair[0][0]:.4g} ({pair[0][1]})", f"{pair[1][0]:.4g} ({pair[1][1]})"]
        rows.append(row + [""] * (len(rows[0]) - len(row)))
    return rows


def rst(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", nargs="+", type=Path, required=True,
                        help="signoff output folders of the schematic's div and quad runs")
    parser.add_argument("--extracted", nargs="+", type=Path, required=True,
                        help="signoff output folders of the extracted divider's runs")
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(rst(table(args.schematic, args.extracted)))
    except CompareError as error:
        print(f"layout_compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
