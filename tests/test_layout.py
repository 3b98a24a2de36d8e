import re
from pathlib import Path

import gdstk
import pytest

import checks

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def layout():
    return checks.script("ilfd_layout", ROOT / "layout" / "ilfd_core.py")


def boxes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def test_cut_array_fits_its_box(layout):
    layout.cell = gdstk.Cell("probe")
    layout.cuts(layout.VIA1, 0.0, 0.0, 1.0, 0.62, 0.15, 0.17)
    found = boxes(layout.cell, layout.VIA1)
    assert len(found) == 3 * 2
    for (x0, y0), (x1, y1) in found:
        assert x0 >= -1e-9 and y0 >= -1e-9 and x1 <= 1.0 + 1e-9 and y1 <= 0.62 + 1e-9
        assert x1 - x0 == pytest.approx(0.15) and y1 - y0 == pytest.approx(0.15)
    lefts = sorted({round(x0, 3) for (x0, _), _ in found})
    assert all(b - a >= 0.32 - 1e-9 for a, b in zip(lefts, lefts[1:]))


def test_shapes_on_the_grid(layout):
    layout.cell = gdstk.Cell("probe")
    layout.box(layout.MET1, 0.1234, 0.0, 1.0001, 0.3)
    (x0, _), (x1, _) = boxes(layout.cell, layout.MET1)[0]
    assert round(x0 / 0.005, 6).is_integer() and round(x1 / 0.005, 6).is_integer()


def test_lvs_schematic_drops_only_wire_loads(layout):
    written = layout.lvs_schematic().splitlines()
    source = layout.SCHEMATIC.read_text().splitlines()
    assert not [line for line in written if line.startswith("cw_")]
    kept = [line for line in source if not line.startswith("cw_") and line != "* WIRE LOADS"]
    assert written[1:] == kept


def test_capacitor_sides_come_from_the_schematic(layout):
    text = layout.SCHEMATIC.read_text()
    mims = re.findall(r"(?m)^(x\w+) .*cap_mim_m3_1 w=(\S+) l=(\S+)", text)
    assert mims and all(w == l for _, w, l in mims)
    assert {name: float(w) for name, w, _ in mims} == layout.SIDES
