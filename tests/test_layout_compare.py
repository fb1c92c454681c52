"""Tests of the schematic-against-extracted table on run folders with known figures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import layout_compare  # noqa: E402

DIV = {"flo_ghz": 0.6, "fhi_ghz": 1.45, "fallback_flo_ghz": 0.7, "fallback_fhi_ghz": 1.2}
QUAD = {"error_deg": 0.5, "duty_lo_pct": 49.0, "duty_hi_pct": 50.5, "skew_rise_deg": 0.2,
        "skew_fall_deg": 1.5}


def write_run(folder, values, extra=""):
    folder.mkdir(parents=True)
    text = "ngspice noise line\n" + "".join(f"{name} = {value}\n" for name, value in values.items())
    (folder / "run.log").write_text(text + extra)


def project(root, scale, samples=()):
    """Runs whose every figure is the reference times scale (ss) or plus scale (ff)."""
    for corner, factor in (("tt", 1.0), ("ss", scale), ("ff", 1.0 / scale)):
        write_run(root / "spec" / "div" / corner, {k: v * factor for k, v in DIV.items()})
        write_run(root / "spec" / "quad" / corner, {k: v * factor for k, v in QUAD.items()})
    for number, error in enumerate(samples, start=1):
        write_run(root / "spec" / "quad" / f"tt_sample_{number}", dict(QUAD, error_deg=error))
    return root


def column(rows, header):
    index = rows[0].index(header)
    return {row[0]: row[index] for row in rows[1:]}


def test_known_figures_land_in_their_columns(tmp_path):
    schematic = project(tmp_path / "sch", 0.5)
    extracted = project(tmp_path / "ext", 0.8)
    rows = layout_compare.table([schematic], [extracted])
    assert column(rows, "ss, sch.")["div_high"] == "0.725"
    assert column(rows, "ss, ext.")["div_high"] == "1.16"
    assert column(rows, "ff, sch.")["div_low"] == "1.2"
    assert column(rows, "tt, ext.")["buffered I/Q skew, falling"] == "1.5"


def test_worst_sample_in_either_order(tmp_path):
    schematic = project(tmp_path / "sch", 0.5, samples=(1.0, 7.5, 2.0))
    extracted = project(tmp_path / "ext", 0.5, samples=(7.5, 1.0, 2.0))
    rows = layout_compare.table([schematic], [extracted])
    worst = [row for row in rows if row[0].startswith("quad_error, worst")][0]
    assert worst[2:4] == ["7.5 (3)", "7.5 (3)"]


def test_missing_figure_fails(tmp_path):
    schematic = project(tmp_path / "sch", 0.5)
    extracted = project(tmp_path / "ext", 0.5)
    log = extracted / "spec" / "div" / "ff" / "run.log"
    log.write_text(log.read_text().replace("fhi_ghz", "fhi_gone"))
    with pytest.raises(layout_compare.CompareError, match="fhi_ghz"):
        layout_compare.table([schematic], [extracted])


def test_missing_corner_fails(tmp_path):
    schematic = project(tmp_path / "sch", 0.5)
    extracted = project(tmp_path / "ext", 0.5)
    (extracted / "spec" / "quad" / "ss" / "run.log").unlink()
    assert layout_compare.main(["--schematic", str(schematic), "--extracted", str(extracted)]) == 1


def test_garbled_value_fails(tmp_path):
    schematic = project(tmp_path / "sch", 0.5)
    extracted = project(tmp_path / "ext", 0.5)
    log = extracted / "spec" / "div" / "tt" / "run.log"
    log.write_text(log.read_text() + "fhi_ghz = 1.2.3\n")
    with pytest.raises(layout_compare.CompareError, match="not a number"):
        layout_compare.table([schematic], [extracted])
