import re
from pathlib import Path

import pytest
from conftest import load_script

from hunt_switch.cells import CELLS, read_cell

ROOT = Path(__file__).resolve().parents[1]
POLY, CAPM = (66, 20), (89, 44)
METALS = {68, 69, 70, 71}


@pytest.fixture(scope="module")
def outsw_layout():
    return load_script(ROOT / "layout" / "outsw.py", "outsw_layout")


def shapes(library, layer):
    cell = library.top_level()[0]
    return [polygon.bounding_box() for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == layer]


def gates(library, length):
    """Poly stripes exactly one gate length wide, taller than they are wide."""
    return [box for box in shapes(library, POLY)
            if abs(box[1][0] - box[0][0] - length) < 1e-6 and box[1][1] - box[0][1] > length]


def test_labels_are_the_ports_on_metal(outsw_layout):
    cell = outsw_layout.draw().top_level()[0]
    assert sorted(label.text for label in cell.labels) == sorted(
        port.upper() for port in read_cell("outsw").ports)
    assert {label.layer for label in cell.labels} <= METALS


def test_switch_and_mims_follow_the_cell(outsw_layout):
    outsw = read_cell("outsw")
    switch = outsw.instance("xret")
    library = outsw_layout.draw()
    assert len(gates(library, switch.number("l"))) == switch.number("nf")
    mims = [item for item in outsw.instances.values() if item.model.endswith("cap_mim_m3_1")]
    sizes = sorted((round(box[1][0] - box[0][0], 3), round(box[1][1] - box[0][1], 3))
                   for box in shapes(library, CAPM))
    assert sizes == sorted((item.number("w"), item.number("l")) for item in mims)


def test_a_narrower_switch_is_drawn_from_the_cell(outsw_layout, tmp_path):
    switch = read_cell("outsw").instance("xret")
    fingers = int(switch.number("nf")) - 2 * outsw_layout.ROWS
    width = fingers * switch.number("w") / switch.number("nf")
    lines = []
    for line in (CELLS / "outsw.spice").read_text().splitlines():
        if line.startswith("xret "):
            line = re.sub(r"\bnf=\S+", f"nf={fingers}", re.sub(r"\bw=\S+", f"w={width:g}", line))
        lines.append(line)
    (tmp_path / "outsw.spice").write_text("\n".join(lines) + "\n")
    assert read_cell("outsw", tmp_path).instance("xret").number("nf") == fingers
    assert len(gates(outsw_layout.draw(tmp_path), switch.number("l"))) == fingers
