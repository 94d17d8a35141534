import os
import sys

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import layout_core  # noqa: E402


def schematic_ports():
    with open(os.path.join(ROOT, "spice", "node_mid_core.sp")) as handle:
        for line in handle:
            if line.lower().startswith(".subckt"):
                return line.split()[2:]
    raise AssertionError("no .subckt line")


def diffusion_heights(cell):
    heights = []
    for polygon in cell.get_polygons(layer=layout_core.DIFF[0], datatype=layout_core.DIFF[1]):
        (_, y0), (_, y1) = polygon.bounding_box()
        heights.append(round(y1 - y0, 3))
    return heights


def test_every_port_labelled_once():
    cell = layout_core.draw("node_mid_core")
    labels = [label.text for label in cell.labels]
    assert sorted(labels) == sorted(schematic_ports())


def test_drawing_follows_size_table(monkeypatch):
    sizes = dict(layout_core.SIZES)
    sizes["switch"] = (0.98, 0.15)
    sizes["switch_dummy"] = (0.49, 0.15)
    monkeypatch.setattr(layout_core, "SIZES", sizes)
    heights = diffusion_heights(layout_core.draw("node_mid_core"))
    strips = [item["size"] for row in layout_core.ROWS for item in row["strips"]]
    assert heights.count(0.98) == strips.count("switch") > 0
    assert heights.count(0.49) == strips.count("switch_dummy") > 0
    assert 0.84 not in heights


def test_low_threshold_implant_covers_each_swap_gate_nmos():
    cell = layout_core.draw("node_mid_core")
    implants = [polygon.bounding_box() for polygon in
                cell.get_polygons(layer=layout_core.LVTN[0], datatype=layout_core.LVTN[1])]
    width = layout_core.SIZES["gate_n"][0]
    covered = []
    for polygon in cell.get_polygons(layer=layout_core.DIFF[0], datatype=layout_core.DIFF[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        for (ix0, iy0), (ix1, iy1) in implants:
            if ix0 < x1 and x0 < ix1 and iy0 < y1 and y0 < iy1:
                assert min(x0 - ix0, y0 - iy0, ix1 - x1, iy1 - y1) >= 0.18 - 1e-9
                covered.append(round(y1 - y0, 3))
    strips = [item["kind"] for row in layout_core.ROWS for item in row["strips"]]
    assert covered == [width] * strips.count("nlvt") == [width] * 4
