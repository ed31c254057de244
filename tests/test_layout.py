from pathlib import Path

import pytest

from lkmon import layout

CASES = Path(__file__).parent / "cases"
M1 = ("vg", "vd1")
M2 = ("VDD", "vd2")


def test_read_devices():
    devices = layout.read_devices(CASES / "core_rows.ext")
    assert len(devices) == 40
    m1 = layout.select(devices, *M1)
    assert len(m1) == 2
    assert m1[0].x == pytest.approx(7.26)
    assert m1[0].y == pytest.approx(3.1)
    assert m1[0].l == pytest.approx(0.13)
    assert m1[0].w == pytest.approx(2.0)
    assert m1[0].terminals == ["vd1", "VDD"]
    assert len(layout.select(devices, *M2)) == 20


def test_common_centroid_rows():
    offset = layout.centroid_offset(layout.read_devices(CASES / "core_rows.ext"), M1, M2)
    assert offset["dx_um"] == pytest.approx(0, abs=1e-9)
    assert offset["dy_um"] == pytest.approx(0, abs=1e-9)
    assert (offset["first_units"], offset["second_units"]) == (2, 20)


def test_m1_moved_to_row_end():
    # m1 of the second row changes places with the last m2, five unit pitches of 1.02 um to its right
    offset = layout.centroid_offset(layout.read_devices(CASES / "core_rows_moved.ext"), M1, M2)
    assert offset["dx_um"] == pytest.approx(5 * 1.02 / 2 + 5 * 1.02 / 20)
    assert offset["dy_um"] == pytest.approx(0, abs=1e-9)
    assert offset["offset_um"] == pytest.approx(2.805)


def test_offset_in_y():
    m1 = layout.Device("sg13_lv_pmos", 1.0, 0.0, 0.13, 2.0, "vg", ["vd1", "VDD"])
    m2 = [layout.Device("sg13_lv_pmos", 1.0, y, 0.13, 2.0, "VDD", ["vd2", "VDD"]) for y in (0.0, 3.0)]
    offset = layout.centroid_offset([m1, *m2], M1, M2)
    assert offset["dx_um"] == pytest.approx(0)
    assert offset["dy_um"] == pytest.approx(-1.5)
    assert offset["offset_um"] == pytest.approx(1.5)


def test_no_m1_raises():
    devices = layout.read_devices(CASES / "core_rows_no_m1.ext")
    with pytest.raises(ValueError, match="gate vg"):
        layout.centroid_offset(devices, M1, M2)


def test_netlist_units():
    assert layout.netlist_units(CASES / "core_rows.spice", *M1) == 2
    assert layout.netlist_units(CASES / "core_rows.spice", *M2) == 3
    assert layout.netlist_units(CASES / "core_rows.spice", "vg", "vdm") == 2
    with pytest.raises(ValueError):
        layout.netlist_units(CASES / "missing.spice", *M1)


def test_unreadable_extraction_raises(tmp_path):
    with pytest.raises(ValueError):
        layout.read_devices(tmp_path / "missing.ext")
    empty = tmp_path / "empty.ext"
    empty.write_text("tech ihp-sg13g2\nscale 1000 1 0.5\n")
    with pytest.raises(ValueError):
        layout.read_devices(empty)
    lines = (CASES / "core_rows.ext").read_text().splitlines()
    unscaled = tmp_path / "unscaled.ext"
    unscaled.write_text("\n".join(line for line in lines if not line.startswith("scale")))
    with pytest.raises(ValueError, match="scale"):
        layout.read_devices(unscaled)
