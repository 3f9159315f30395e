import dataclasses
from pathlib import Path

import pytest
from conftest import load_script

from hunt_switch import balun_geometry
from hunt_switch.balun_geometry import DEFAULT, geometry
from hunt_switch.inductance import check_geometry

ROOT = Path(__file__).resolve().parents[1]
CHOICES = ["rdl", "met45"]
PLACES = ["outside", "between"]


def load_layout():
    return load_script(ROOT / "layout" / "balun.py", "balun_layout")


def parameters(winding):
    return dataclasses.replace(DEFAULT, winding=winding)


def rectangle(segment):
    half = segment.width / 2
    return (min(segment.x0, segment.x1) - half, min(segment.y0, segment.y1) - half,
            max(segment.x0, segment.x1) + half, max(segment.y0, segment.y1) + half)


def overlap(first, second):
    width = min(first[2], second[2]) - max(first[0], second[0])
    height = min(first[3], second[3]) - max(first[1], second[1])
    return max(width, 0) * max(height, 0)


# WINDINGS

@pytest.mark.parametrize("place", PLACES)
@pytest.mark.parametrize("winding", CHOICES)
def test_every_winding_is_one_path_between_its_ports(winding, place):
    shape = geometry(dataclasses.replace(parameters(winding), secondary_place=place))
    paths = check_geometry(shape)
    assert set(paths) == {"primary_a", "primary_b", "tap", "secondary", "supply", "ground"}
    assert set(shape.ports) == {"DP", "DN", "CT", "OUT", "RET"}

    def ends(name):
        order = paths[name]
        return shape.segments[order[0]].start, shape.segments[order[-1]].end

    assert ends("primary_a") == ("dp", "tap")
    assert ends("primary_b") == ("tap", "dn")
    assert ends("secondary") == ("out", "cold")
    assert ends("ground") == ("cold", "ret")
    assert ends("tap")[0] == "tap" and ends("supply")[1] == "ct"


@pytest.mark.parametrize("place", PLACES)
@pytest.mark.parametrize("winding", CHOICES)
def test_primary_halves_mirror_each_other(winding, place):
    shape = geometry(dataclasses.replace(parameters(winding), secondary_place=place))

    def length(name, layers=None):
        return sum(s.length for s in shape.segments
                   if s.winding == name and layers in (None, s.layers))

    def corners(name, sign):
        points = {(sign * x, y) for s in shape.segments if s.winding == name for x, y in ((s.x0, s.y0), (s.x1, s.y1))}
        return {point for point in points if abs(point[0]) > 50}  # away from the crossings

    assert length("primary_a") == pytest.approx(length("primary_b"))
    # Each half takes the underpass at every other crossing. Between the outer two turns, the
    # first crossing spans the secondary too, so the halves share their layers equally only
    # with the secondary outside.
    if place == "outside":
        for layers in {s.layers for s in shape.segments}:
            assert length("primary_a", layers) == pytest.approx(length("primary_b", layers))
    assert corners("primary_a", -1) == corners("primary_b", 1)


def test_tap_on_the_axis_opposite_the_drains():
    shape = geometry()
    position = {s.start: (s.x0, s.y0) for s in shape.segments}
    position.update({s.end: (s.x1, s.y1) for s in shape.segments})
    tap_x, tap_y = position["tap"]
    assert tap_x == 0 and tap_y > 0
    assert position["dp"][1] < 0 and position["dn"][1] < 0
    assert position["dp"][0] == -position["dn"][0] < 0
    assert all(via.x == 0 for via in shape.vias if via.node == "tap")


def test_crossings_sit_on_the_axis():
    shape = geometry()
    under = [s for s in shape.segments if s.winding.startswith("primary") and s.layers == ("met4", "met5")]
    assert len(under) == 3 * (DEFAULT.primary_turns - 1)
    for segment in under:
        if segment.y0 == segment.y1:
            assert segment.x0 == -segment.x1


@pytest.mark.parametrize("place", PLACES)
@pytest.mark.parametrize("winding", CHOICES)
def test_secondary_lies_beside_the_primary(winding, place):
    shape = geometry(dataclasses.replace(parameters(winding), secondary_place=place))
    primary = [rectangle(s) for s in shape.segments if s.winding.startswith("primary")]
    secondary = [rectangle(s) for s in shape.segments if s.winding == "secondary"]
    shared = sum(overlap(a, b) for a in primary for b in secondary)
    # only where the drain feeds cross its underpass, or its ends pass under the outer turn
    crossing = DEFAULT.feed_width if place == "outside" else DEFAULT.width
    assert shared == pytest.approx(2 * crossing * DEFAULT.secondary_width)


@pytest.mark.parametrize("winding", CHOICES)
def test_segments_run_on_the_axes_and_the_grid(winding):
    for segment in geometry(parameters(winding)).segments:
        assert segment.x0 == segment.x1 or segment.y0 == segment.y1
        for value in (segment.x0, segment.y0, segment.x1, segment.y1):
            assert abs(value / 0.005 - round(value / 0.005)) < 1e-6


def test_feeds_end_on_swcore_drain_labels():
    labels, _, _ = balun_geometry.swcore_layout()
    _, y = balun_geometry.swcore_origin()
    shape = geometry()
    for node, port in (("dp", "DP"), ("dn", "DN")):
        start = next(s for s in shape.segments if node in (s.start, s.end))
        x0, y0 = (start.x0, start.y0) if start.start == node else (start.x1, start.y1)
        assert (x0, y0) == pytest.approx((labels[port][0], labels[port][1] + y))
        lowest = {via.lower for via in shape.vias if via.node == node}
        assert "met2" in lowest


def test_winding_layers_follow_the_choice():
    rdl = {layer for s in geometry(parameters("rdl")).segments for layer in s.layers}
    metal = {layer for s in geometry(parameters("met45")).segments for layer in s.layers}
    assert "rdl" in rdl and "rdl" not in metal
    glass = [via for via in geometry(parameters("rdl")).vias if via.upper == "rdl"]
    assert glass and all(via.lower == "met5" for via in glass)


@pytest.mark.parametrize("change, words", [
    ({"winding": "nokit"}, "unknown winding choice"),
    ({"primary_turns": 4}, "odd number of turns"),
    ({"secondary_turns": 2}, "one-turn secondary"),
    ({"secondary_place": "stacked"}, "unknown secondary place"),
    ({"width": 8.0}, "under the rdl rule"),
    ({"outer": 250.0}, "no room for the crossings"),
    ({"width": 10.0, "spacing": 10.0}, "turn pitch of at least 26.75 um"),
])
def test_parameters_out_of_range_are_refused(change, words):
    with pytest.raises(ValueError, match=words):
        geometry(dataclasses.replace(DEFAULT, **change))


def test_array_shape_is_exact():
    for cuts in (1, 2, 9, 10, 12, 144):
        columns, rows = balun_geometry.array_shape(cuts)
        assert columns * rows == cuts and columns >= rows


# LAYOUT

@pytest.mark.parametrize("winding", CHOICES)
def test_layout_labels_every_port_on_metal_and_stays_on_grid(winding):
    library = load_layout().draw(parameters(winding))
    cell = next(cell for cell in library.cells if cell.name == "balun")
    labels = {label.text: label.layer for label in cell.labels}
    assert set(labels) == {"DP", "DN", "CT", "OUT", "RET", "VSS"}
    assert all(layer in (69, 70, 71, 72) for layer in labels.values())
    assert labels["DP"] == labels["DN"] == 69
    for polygon in cell.polygons:
        for value in polygon.points.flatten():
            assert abs(value / 0.005 - round(value / 0.005)) < 1e-6


def test_landing_cuts_keep_clear_of_swcore_cuts():
    _, spans, _ = balun_geometry.swcore_layout()
    shape = geometry()
    for node, port in (("dp", "DP"), ("dn", "DN")):
        left, right = spans[port]
        for via in shape.vias:
            if via.node == node and via.lower in ("met2", "met3"):
                columns, rows = balun_geometry.via_shape(via)
                size, space, _, _ = balun_geometry.CUTS[via.lower, via.upper]
                half = (columns * size + (columns - 1) * space) / 2
                assert rows == 2
                assert left - 1e-6 <= via.x - half and via.x + half <= right + 1e-6


def test_committed_balun_netlist_is_the_generated_one():
    from hunt_switch.balun_netlist import netlist

    committed = (ROOT / "cells" / "balun.spice").read_text()
    assert committed == netlist(geometry()), "run make balun-netlist and commit cells/balun.spice"
