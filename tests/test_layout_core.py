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
