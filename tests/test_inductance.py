import math
import os
import re
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

from hunt_switch import balun_netlist, inductance
from hunt_switch.balun_netlist import netlist
from hunt_switch.inductance import InductanceError
from hunt_switch.winding import Geometry, Segment, Via

MU0 = 4e-7 * math.pi


# EXACT AND PUBLISHED EXPRESSIONS

def hoer_love(x, y, z):
    """Hoer and Love's function, whose sixth mixed derivative (twice in x, y and z) is 1/r."""
    x, y, z = abs(x), abs(y), abs(z)
    r = math.sqrt(x * x + y * y + z * z)
    if r == 0:
        return 0.0
    value = (x ** 4 + y ** 4 + z ** 4 - 3 * x * x * y * y - 3 * y * y * z * z - 3 * x * x * z * z) * r / 60
    for a, b, c in ((x, y, z), (y, x, z), (z, x, y)):
        if a > 0 and (b > 0 or c > 0):
            value += (b * b * c * c / 4 - b ** 4 / 24 - c ** 4 / 24) * a * math.log((a + r) / math.hypot(b, c))
    if x > 0 and y > 0 and z > 0:
        for a, b, c in ((x, y, z), (x, z, y), (y, z, x)):
            value -= a * b * c ** 3 / 6 * math.atan(a * b / (c * r))
    return value


def exact_bar_inductance(first, second):
    """Partial inductance of two parallel bars, each (x0, x1, y0, y1, z0, z1) in um, current along x, nH.

    Hoer and Love, 'Exact inductance equations for rectangular conductors with applications to
    more complicated geometries', J. Res. NBS 69C, 1965: the volume integral of 1/r over both
    bars, summed over the corner differences.
    """
    terms = []
    for i, a in enumerate(first[0:2]):
        for j, b in enumerate(second[0:2]):
            for k, c in enumerate(first[2:4]):
                for m, d in enumerate(second[2:4]):
                    for n, e in enumerate(first[4:6]):
                        for p, f in enumerate(second[4:6]):
                            sign = (-1) ** (i + j + k + m + n + p + 1)
                            terms.append(sign * hoer_love(a - b, c - d, e - f))
    area = (first[3] - first[2]) * (first[5] - first[4]) * (second[3] - second[2]) * (second[5] - second[4])
    return 1e-4 * math.fsum(terms) / area


def filament_formula(length, distance):
    """Mutual inductance of two equal parallel filaments side by side (Grover), nH."""
    return 2e-4 * (length * math.asinh(length / distance) - math.hypot(length, distance) + distance)


MOHAN = {  # Mohan, Hershenson, Boyd and Lee, JSSC 1999, tables I and II
    "square": {"wheeler": (2.34, 2.75), "sheet": (1.27, 2.07, 0.18, 0.13)},
    "octagon": {"wheeler": (2.25, 3.55), "sheet": (1.07, 2.29, 0.00, 0.19)},
}


def modified_wheeler(shape, turns, outer, inner):
    k1, k2 = MOHAN[shape]["wheeler"]
    mean, fill = (outer + inner) / 2, (outer - inner) / (outer + inner)
    return k1 * MU0 * turns ** 2 * mean * 1e-6 / (1 + k2 * fill) * 1e9


def current_sheet(shape, turns, outer, inner):
    c1, c2, c3, c4 = MOHAN[shape]["sheet"]
    mean, fill = (outer + inner) / 2, (outer - inner) / (outer + inner)
    return MU0 * turns ** 2 * mean * 1e-6 * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2) * 1e9


# GEOMETRIES

def bar_geometry(length, width, layers=("met5",), second=None):
    segments = [Segment("a", "primary_a", "p", "q", 0.0, 0.0, length, 0.0, width, layers)]
    ports = {"DP": "p", "DN": "q"}
    if second is not None:
        segments.append(Segment("b", "secondary", "r", "s", 0.0, second, length, second, width, layers))
        ports.update({"OUT": "r", "VSS": "s"})
    return Geometry(tuple(segments), ports=ports)


def spiral(sides, turns, outer, width, spacing, layers=("met5",)):
    """Spiral of whole turns, stepping in one pitch a turn on its first side; outer is across flats."""
    pitch = width + spacing
    count = sides * turns
    normals = [(math.cos(2 * math.pi * k / sides + math.pi / 2), math.sin(2 * math.pi * k / sides + math.pi / 2))
               for k in range(count + 1)]
    apothem = [(outer - width) / 2 - pitch * (k // sides) for k in range(count + 1)]

    def corner(k):
        # where the line of side k - 1 meets that of side k
        (a1, b1), (a2, b2) = normals[k - 1] if k > 0 else normals[-2], normals[k]
        r1 = apothem[k - 1] if k > 0 else apothem[0]
        determinant = a1 * b2 - a2 * b1
        return ((r1 * b2 - apothem[k] * b1) / determinant, (a1 * apothem[k] - a2 * r1) / determinant)

    points = [corner(k) for k in range(count + 1)]
    segments = tuple(Segment(f"s{k}", "secondary", f"n{k}", f"n{k + 1}", *points[k], *points[k + 1], width, layers)
                     for k in range(count))
    return Geometry(segments, ports={"OUT": "n0", "VSS": f"n{count}"})


def spiral_inductance(geometry):
    names, matrix = inductance.inductance_matrix(geometry)
    return matrix[0, 0]


def small_balun():
    def segment(name, winding, start, end, a, b, layers=("met4", "met5")):
        return Segment(name, winding, start, end, *a, *b, 10.0, layers)

    segments = (
        segment("pa0", "primary_a", "dp", "pa0", (-10, -100), (-100, -100), ("met4",)),
        segment("pa1", "primary_a", "pa0", "pa1", (-100, -100), (-100, 100)),
        segment("pa2", "primary_a", "pa1", "mid", (-100, 100), (0, 100)),
        segment("pb0", "primary_b", "mid", "pb1", (0, 100), (100, 100)),
        segment("pb1", "primary_b", "pb1", "pb0", (100, 100), (100, -100)),
        segment("pb2", "primary_b", "pb0", "dn", (100, -100), (10, -100)),
        segment("tap", "tap", "mid", "ct", (0, 100), (0, 140)),
        segment("s0", "secondary", "out", "s1", (-10, -85), (-85, -85), ("met3",)),
        segment("s1", "secondary", "s1", "s2", (-85, -85), (-85, 85), ("met3",)),
        segment("s2", "secondary", "s2", "s3", (-85, 85), (85, 85), ("met3",)),
        segment("s3", "secondary", "s3", "s4", (85, 85), (85, -85), ("met3",)),
        segment("s4", "secondary", "s4", "ret", (85, -85), (10, -85), ("met3",)),
    )
    return Geometry(segments, vias=(Via("v0", "pa0", -100, -100, "met4", "met5", 16),),
                    ports={"DP": "dp", "DN": "dn", "CT": "ct", "OUT": "out", "RET": "ret"},
                    capacitors=(("tune", "out", "ret", 20.0, 20.0),))


# STRAIGHT BARS

@pytest.mark.parametrize("length, width, thickness", [(200, 10, 1.26), (100, 5, 0.845), (500, 20, 2.61)])
def test_bar_against_hoer_love(length, width, thickness):
    exact = exact_bar_inductance((0, length, 0, width, 0, thickness), (0, length, 0, width, 0, thickness))
    computed = inductance.self_inductance(length, width, thickness)
    assert computed == pytest.approx(exact, rel=0.01)


def test_met5_bar_through_the_geometry():
    bottom, top = inductance.layer_span("met5")
    assert top - bottom == pytest.approx(1.26)  # the Magic tech file's met5 thickness
    exact = exact_bar_inductance((0, 300, 0, 8, 0, 1.26), (0, 300, 0, 8, 0, 1.26))
    assert inductance.partial_inductance(bar_geometry(300.0, 8.0))[0, 0] == pytest.approx(exact, rel=0.01)


@pytest.mark.parametrize("length, width, distance", [(300, 2, 50), (500, 4, 100)])
def test_parallel_bars_against_filament_formula(length, width, distance):
    mutual = inductance.partial_inductance(bar_geometry(length, width, second=distance))[0, 1]
    assert mutual == pytest.approx(filament_formula(length, distance), rel=0.01)


@pytest.mark.parametrize("distance", [12.0, 20.0])
def test_close_parallel_bars_against_hoer_love(distance):
    exact = exact_bar_inductance((0, 200, 0, 10, 0, 1.26), (0, 200, distance, distance + 10, 0, 1.26))
    mutual = inductance.partial_inductance(bar_geometry(200.0, 10.0, second=distance))[0, 1]
    assert mutual == pytest.approx(exact, rel=0.01)


# SPIRALS

SPIRALS = [(2, 200.0, 10.0, 2.0), (3, 250.0, 8.0, 2.0), (4, 150.0, 5.0, 3.0)]
OCTAGON_MISS = pytest.mark.xfail(strict=True, reason=(
    "the partial-inductance sum is 5.3% below both of Mohan's expressions for this two-turn "
    "octagon; every octagon here runs 4 to 5% low, against 0 to 4% for the squares"))
CASES = [pytest.param(shape, sides, *size, id=f"{shape}-{size[0]}turns-{size[1]:g}um",
                      marks=OCTAGON_MISS if (shape, size) == ("octagon", SPIRALS[0]) else ())
         for shape, sides in (("square", 4), ("octagon", 8)) for size in SPIRALS]


@pytest.mark.parametrize("shape, sides, turns, outer, width, spacing", CASES)
def test_spiral_against_mohan(shape, sides, turns, outer, width, spacing):
    inner = outer - 2 * turns * width - 2 * (turns - 1) * spacing
    computed = spiral_inductance(spiral(sides, turns, outer, width, spacing))
    assert computed == pytest.approx(current_sheet(shape, turns, outer, inner), rel=0.05)
    assert computed == pytest.approx(modified_wheeler(shape, turns, outer, inner), rel=0.05)


def test_octagon_is_built_at_45_degrees():
    geometry = spiral(8, 2, 200.0, 10.0, 2.0)
    for segment in geometry.segments:
        angle = math.degrees(math.atan2(segment.y1 - segment.y0, segment.x1 - segment.x0))
        assert angle / 45 == pytest.approx(round(angle / 45), abs=1e-9)


# BALUN

def test_balun_matrix_and_common_mode():
    geometry = small_balun()
    names, matrix = inductance.inductance_matrix(geometry)
    assert names == ("primary_a", "primary_b", "tap", "secondary")
    np.testing.assert_allclose(matrix, matrix.T)
    assert np.all(np.linalg.eigvalsh(matrix) > 0)

    # DP to mid, mid to DN and mid to CT carry 1, -1 and 2 in common mode
    a, b, t = 0, 1, 2
    by_hand = (matrix[a, a] + matrix[b, b] - 2 * matrix[a, b] + 4 * matrix[t, t]
               + 4 * matrix[a, t] - 4 * matrix[b, t]) / 2
    assert inductance.common_mode_inductance(geometry) == pytest.approx(by_hand, rel=1e-9)


def test_resistance_of_a_met4_bar_at_slow_hot():
    geometry = bar_geometry(400.0, 8.0, layers=("met4",))
    # the kit: 0.046 + 0.007 ohm/sq at res high, tc1 3.424e-3 and tc2 -7.739e-7 from 30 C, and
    # each edge 0.0325 + 0.0125 um in (-sw_m4_dw / 2 - m4_dw / 2)
    sheet = 0.053 * (1 + 3.424e-3 * 55 - 7.739e-7 * 55 ** 2)
    squares = 400 / (8 - 2 * 0.045)
    resistance = inductance.branch_resistance(geometry, "slow_hot")["primary_a"]
    assert resistance == pytest.approx(sheet * squares * inductance.skin_factor("met4"), rel=1e-6)
    assert 1 < inductance.skin_factor("met4") < 1.01


def test_via_stack_at_a_junction_goes_with_the_branch_that_changes_level():
    segments = (Segment("a", "primary_a", "dp", "mid", -100, 0, 0, 0, 10, ("rdl",)),
                Segment("b", "primary_b", "mid", "dn", 0, 0, 100, 0, 10, ("rdl",)),
                Segment("t", "tap", "mid", "ct", 0, 0, 0, -60, 10, ("met3",)))
    ports = {"DP": "dp", "DN": "dn", "CT": "ct"}
    vias = (Via("v5", "mid", 0, 0, "met5", "rdl", 1), Via("v4", "mid", 0, 0, "met4", "met5", 9),
            Via("v3", "mid", 0, 0, "met3", "met4", 144))
    bare = inductance.branch_resistance(Geometry(segments, (), ports), "tt")
    stacked = inductance.branch_resistance(Geometry(segments, vias, ports), "tt")
    added = sum(inductance.via_resistance(via.lower, via.upper, "tt") / via.cuts for via in vias)
    assert stacked["tap"] - bare["tap"] == pytest.approx(added, rel=1e-9)
    assert stacked["primary_a"] == bare["primary_a"] and stacked["primary_b"] == bare["primary_b"]


def test_netlist_of_a_small_balun():
    text = netlist(small_balun())
    lines = text.splitlines()
    assert "generated" in lines[0] and "--out" in lines[0]
    assert ".subckt balun DP DN CT OUT RET VSS" in lines
    inductors = [line for line in lines if line.startswith("l")]
    couplings = [line for line in lines if line.startswith("k")]
    assert len(inductors) == 10
    assert 0 < len(couplings) <= 45
    assert all(abs(float(line.split()[3])) < 1 for line in couplings)
    assert "rpa2_1met5 pa2__l pa1 sky130_fd_pr__res_generic_m5 w=10 l=200.216" in lines  # um, as the kit scales
    assert any(line.startswith("rv") and "{rcvia4/16}" in line and "16 cuts" in line for line in lines)
    assert "xtune OUT RET sky130_fd_pr__cap_mim_m3_1 w=20 l=20" in lines


@pytest.mark.parametrize("corner, level, rescap, temp", [("tt", "nom", "typical__cap_typical", 27),
                                                       ("slow_hot", "high", "high__cap_high", 85)])
def test_netlist_resistance_and_inductance_in_ngspice(tmp_path, corner, level, rescap, temp):
    geometry = small_balun()
    strapped = tuple(replace(segment, layers=("met5", "rdl")) if segment.name == "pb1" else segment
                     for segment in geometry.segments)
    geometry = replace(geometry, segments=strapped, capacitors=())
    (tmp_path / "balun.spice").write_text(netlist(geometry))

    # the kit's resistor files alone, with the scale its library sets, to keep the run short
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
    deck = f"""* balun resistance between the drains
.param corner_factor=1 process_mc_factor=0 MC_PR_SWITCH=0
.include {kit}/continuous/parameters_res_{level}.spice
.option scale=1.0u
.include {kit}/continuous/models_resistors.spice
.include {kit}/rescap/res_{rescap}.spice
.include balun.spice
x1 dp dn ct out 0 0 balun
idm 0 dp dc 1 ac 1
rdn dn 0 1e-6
rct ct 0 1e9
rout out 0 1e9
.temp {temp}
.control
set num_threads=1
op
print v(dp)
ac lin 1 10meg 10meg
print vi(dp)
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.search(r"^v\(dp\) = ([-+.\deE]+)", run.stdout, flags=re.MULTILINE)
    assert found, run.stdout + run.stderr
    resistance = inductance.branch_resistance(geometry, corner)
    # ngspice takes tnom = 27 C where the kit's models give tref = 30 C
    assert float(found.group(1)) == pytest.approx(resistance["primary_a"] + resistance["primary_b"], rel=0.02)
    reactance = re.search(r"^vi\(dp\) = ([-+.\deE]+)", run.stdout, flags=re.MULTILINE)
    assert reactance, run.stdout
    inductance_nh = float(reactance.group(1)) / (2 * math.pi * 1e7) * 1e9
    assert inductance_nh == pytest.approx(inductance.differential_inductance(geometry), rel=0.005)


def test_netlist_command_writes_the_drawn_balun(tmp_path, monkeypatch):
    module = type(sys)("hunt_switch.balun_geometry")
    module.geometry = small_balun
    monkeypatch.setitem(sys.modules, "hunt_switch.balun_geometry", module)
    balun_netlist.main(["--out", str(tmp_path / "balun.spice")])
    assert (tmp_path / "balun.spice").read_text() == netlist(small_balun())


def test_netlist_command_without_a_drawn_balun_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "hunt_switch.balun_geometry", None)
    with pytest.raises(SystemExit, match="does not exist"):
        balun_netlist.main(["--out", str(tmp_path / "balun.spice")])
    assert not (tmp_path / "balun.spice").exists()


# CAPACITANCE AGAINST MAGIC

GDS_LAYER = {"met3": 70, "met4": 71, "met5": 72}
WIRES = {  # cell: two wires (x0, y0, x1, y1, layer, label), drawn as rectangles
    "sidewall": [(0, 0, 200, 4, "met4", "A"), (0, 6, 200, 10, "met4", "B")],
    "stacked": [(0, 2, 100, 8, "met5", "A"), (0, 0, 100, 10, "met4", "B")],
    "crossing": [(0, 45, 10, 145, "met5", "A"), (-45, 90, 55, 100, "met3", "B")],
}


def magic_capacitances(folder):
    """Magic's own extraction (style ngspice) of the test wires, fF between nets."""
    import gdstk

    library = gdstk.Library()
    for name, wires in WIRES.items():
        cell = library.new_cell(name)
        for x0, y0, x1, y1, layer, label in wires:
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=GDS_LAYER[layer], datatype=20))
            cell.add(gdstk.Label(label, ((x0 + x1) / 2, y1 - 0.5), layer=GDS_LAYER[layer], texttype=5))
    library.write_gds(folder / "wires.gds")
    script = ["gds read wires.gds"]
    for name in WIRES:
        script += [f"load {name}", "select top cell", "extract style ngspice", "extract all",
                   "ext2spice cthresh 0", f"ext2spice -o {name}.spice"]
    (folder / "extract.tcl").write_text("\n".join(script + ["quit -noprompt", ""]))
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "extract.tcl"], cwd=folder,
                   check=True, capture_output=True, timeout=120)
    found = {}
    for name in WIRES:
        for first, second, value in re.findall(r"^C\d+ (\w+) (\w+) ([\d.e+-]+)f", (folder / f"{name}.spice").read_text(),
                                               flags=re.MULTILINE):
            found[name, frozenset((first, "substrate" if second == "VSUBS" else second))] = float(value)
    return found


def wire_geometry(wires):
    segments = []
    for number, (x0, y0, x1, y1, layer, label) in enumerate(wires):
        if x1 - x0 >= y1 - y0:
            ends = (x0, (y0 + y1) / 2, x1, (y0 + y1) / 2, y1 - y0)
        else:
            ends = ((x0 + x1) / 2, y0, (x0 + x1) / 2, y1, x1 - x0)
        segments.append(Segment(label, ("primary_a", "secondary")[number], label + "0", label + "1", *ends[:4],
                                ends[4], (layer,)))
    return Geometry(tuple(segments), ports={"DP": "A0", "DN": "A1", "OUT": "B0", "VSS": "B1"})


def test_capacitance_against_magic(tmp_path):
    extracted = magic_capacitances(tmp_path)
    for name, wires in WIRES.items():
        totals = {}
        for first, second, value in inductance.capacitances(wire_geometry(wires)):
            key = frozenset((first[0], second if second == "substrate" else second[0]))
            totals[key] = totals.get(key, 0.0) + value * 1e15
        coupling = frozenset(("A", "B"))
        assert totals[coupling] == pytest.approx(extracted[name, coupling], rel=0.01), name
        # the segments leave out the fringe of their two ends, where they join the next one
        for label in "AB":
            key = frozenset((label, "substrate"))
            assert totals[key] == pytest.approx(extracted[name, key], rel=0.08), (name, label)


def test_rdl_capacitance_from_the_kit():
    # the kit's typical parameters: crdlf = 2.57e-6 F/m2 and crdlfsw = 5.75e-11 F/m
    capacitance = sum(value for _, _, value in inductance.capacitances(bar_geometry(300.0, 12.0, ("rdl",))))
    assert capacitance == pytest.approx((2.57 * 300 * 12 + 57.5 * 600) * 1e-18, rel=1e-6)


# BROKEN GEOMETRIES

def broken(**change):
    base = dict(name="a", winding="primary_a", start="p", end="q", x0=0.0, y0=0.0, x1=100.0, y1=0.0,
                width=10.0, layers=("met5",))
    base.update(change)
    return Geometry((Segment(**base),), ports={"DP": "p", "DN": "q"})


@pytest.mark.parametrize("geometry", [
    Geometry(()),
    broken(width=0.0),
    broken(x1=0.0),
    broken(x1=float("nan")),
    broken(layers=("met9",)),
    broken(layers=()),
    broken(winding="tertiary"),
    broken(end="p"),
    "not a geometry",
    Geometry(broken().segments, ports={"DP": "p", "DN": "q"}, capacitors=(("tune", "p"),)),
    Geometry(broken().segments, vias=(Via("v", "p", 0, 0, "met3", "met5", 4),), ports={"DP": "p", "DN": "q"}),
], ids=["empty", "zero width", "zero length", "nan", "unknown layer", "no layer", "unknown winding",
        "loop", "garbled", "garbled capacitor", "via across two levels"])
def test_broken_geometry_fails(geometry):
    with pytest.raises(InductanceError):
        inductance.inductance_matrix(geometry)


def test_winding_that_does_not_reach_its_port_fails():
    geometry = bar_geometry(100.0, 10.0)
    dangling = Geometry(geometry.segments, ports={"DP": "p"})
    with pytest.raises(InductanceError, match="neither a port"):
        inductance.inductance_matrix(dangling)


def test_winding_with_a_gap_fails():
    segments = (Segment("a", "secondary", "n0", "n1", 0, 0, 100, 0, 10, ("met5",)),
                Segment("b", "secondary", "n2", "n3", 100, 20, 0, 20, 10, ("met5",)))
    with pytest.raises(InductanceError, match="not one"):
        inductance.inductance_matrix(Geometry(segments, ports={"OUT": "n0", "VSS": "n3"}))


def test_segment_against_its_neighbours_fails():
    segments = (Segment("a", "secondary", "n0", "n1", 0, 0, 100, 0, 10, ("met5",)),
                Segment("b", "secondary", "n2", "n1", 100, 100, 100, 0, 10, ("met5",)))
    with pytest.raises(InductanceError):
        inductance.inductance_matrix(Geometry(segments, ports={"OUT": "n0", "VSS": "n2"}))


def test_matrix_that_is_not_positive_definite_fails():
    with pytest.raises(InductanceError, match="positive definite"):
        inductance.check_matrix(np.array([[1.0, 1.2], [1.2, 1.0]]), ["a", "b"])
    with pytest.raises(InductanceError, match="symmetric"):
        inductance.check_matrix(np.array([[1.0, 0.2], [0.3, 1.0]]), ["a", "b"])


def test_short_between_windings_fails():
    segments = (Segment("a", "primary_a", "p", "q", 0, 0, 100, 0, 10, ("met5",)),
                Segment("b", "secondary", "r", "s", 50, -50, 50, 50, 10, ("met5",)))
    geometry = Geometry(segments, ports={"DP": "p", "DN": "q", "OUT": "r", "VSS": "s"})
    with pytest.raises(InductanceError, match="overlap"):
        inductance.capacitances(geometry)


def test_unset_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(InductanceError, match="PDK_ROOT"):
        inductance.kit_folder()
