import pytest

from lkmon import layout

M1 = ("vg", "vd1")
M2 = ("VDD", "vd2")
HEADER = ["tech ihp-sg13g2", "style ngspice()", "scale 1000 1 0.5",
          "parameters sg13_lv_pmos l=l w=w a1=as p1=ps a2=ad p2=pd"]
PITCH = 204


def record(x, y, gate, first, second):
    """A unit of 2 um by 0.13 um in the form that Magic writes its device records."""
    return (f'device msubckt sg13_lv_pmos {x} {y} {x + 1} {y + 1} l=26 w=400 "VNW" "{gate}" 52 0 '
            f'"{first}" 400 27200,936 "{second}" 400 27200,936')


def pair_row(y, m1_slot=6):
    """Dummy, five M2, M1, five M2, dummy, then the monitor's dummy, five units and dummy."""
    slots = [("VDD", "VDD", "VDD")] + [("VDD", "vd2", "VDD")] * 5 + [("VDD", "VDD", "vd2")] * 6 + [("VDD", "VDD", "VDD")]
    slots[m1_slot] = ("vg", "vd1", "VDD")
    lines = [record(228 + PITCH * slot, y, *nets) for slot, nets in enumerate(slots)]
    monitor = [("VDD", "VDD", "VDD")] + [("vg", "vdm", "VDD")] * 5 + [("VDD", "VDD", "VDD")]
    lines += [record(3258 + PITCH * slot, y, *nets) for slot, nets in enumerate(monitor)]
    return lines


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def rows(tmp_path):
    return write(tmp_path / "rows.ext", HEADER + pair_row(620) + pair_row(1166))


def test_read_devices(rows):
    devices = layout.read_devices(rows)
    assert len(devices) == 40
    m1 = layout.select(devices, *M1)
    assert len(m1) == 2
    assert m1[0].x == pytest.approx(7.26)
    assert m1[0].y == pytest.approx(3.1)
    assert m1[0].l == pytest.approx(0.13)
    assert m1[0].w == pytest.approx(2.0)
    assert m1[0].terminals == ["vd1", "VDD"]
    assert len(layout.select(devices, *M2)) == 20


def test_common_centroid_rows(rows):
    offset = layout.centroid_offset(layout.read_devices(rows), M1, M2)
    assert offset["dx_um"] == pytest.approx(0, abs=1e-9)
    assert offset["dy_um"] == pytest.approx(0, abs=1e-9)
    assert (offset["first_units"], offset["second_units"]) == (2, 20)


def test_m1_moved_to_row_end(tmp_path):
    # m1 of the second row changes places with the last m2, five unit pitches of 1.02 um to its right
    moved = write(tmp_path / "moved.ext", HEADER + pair_row(620) + pair_row(1166, m1_slot=11))
    offset = layout.centroid_offset(layout.read_devices(moved), M1, M2)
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


def test_no_m1_raises(tmp_path):
    lines = [line for line in pair_row(620) + pair_row(1166) if '"vd1"' not in line]
    devices = layout.read_devices(write(tmp_path / "no_m1.ext", HEADER + lines))
    with pytest.raises(ValueError, match="gate vg"):
        layout.centroid_offset(devices, M1, M2)


def test_netlist_units(tmp_path):
    unit = "VNW sg13_lv_pmos w=2u l=0.13u"
    netlist = write(tmp_path / "core.spice", [
        ".subckt lkm_core VDD VNW vg vcas d1 d2 dm",
        f"X15 VDD vg vd1 {unit}", f"X29 VDD vg vd1 {unit}",
        f"X0 vd2 VDD VDD {unit}", f"X1 VDD VDD vd2 {unit}", f"X6 vd2 VDD VDD {unit}",
        f"X2 VDD vg vdm {unit}", f"X19 VDD vg vdm {unit}", f"X4 VDD VDD VDD {unit}",
        "Cw0 VDD VNW 3.95682e-14", ".ends"])
    assert layout.netlist_units(netlist, *M1) == 2
    assert layout.netlist_units(netlist, *M2) == 3
    assert layout.netlist_units(netlist, "vg", "vdm") == 2
    with pytest.raises(ValueError):
        layout.netlist_units(tmp_path / "missing.spice", *M1)


def test_unreadable_extraction_raises(tmp_path, rows):
    with pytest.raises(ValueError):
        layout.read_devices(tmp_path / "missing.ext")
    empty = tmp_path / "empty.ext"
    empty.write_text("tech ihp-sg13g2\nscale 1000 1 0.5\n")
    with pytest.raises(ValueError):
        layout.read_devices(empty)
    lines = rows.read_text().splitlines()
    unscaled = tmp_path / "unscaled.ext"
    unscaled.write_text("\n".join(line for line in lines if not line.startswith("scale")))
    with pytest.raises(ValueError, match="scale"):
        layout.read_devices(unscaled)
