"""Efficiency and power budget of the output stage from the corner tables."""

import argparse
import importlib.util
import math
import sys
import tomllib
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import numpy as np

from hunt_switch import classef2, inductance
from hunt_switch.cells import CELLS, CellError, read_cell
from hunt_switch.tables import (DELAY_TABLE, KIT_PREFIX, LIMITS, MIM_MODEL, MIM_TABLE, RON_VDS,
                                TableError, gmid_table, kit_model, read_corners, read_table,
                                select_corners, switch_table)

# design choices that no cell holds (every size is read from cells/swcore.spice)
DESIGN = {
    "f0": 2.44e9,
    "gate_swing": 0.8,  # first guess of the amplitude at VBP and VBN
    "balun": {"q": 30.0, "loss_db": 0.39, "load": complex(65.0, 103.0)},  # drawn balun at tt (make balun; Q of a primary half from hunt_switch.inductance)
    "enbias": {"vbg_above_vth": 0.5},  # under both settings' bias (0.7 V high, 0.55 V lower), so every gate crosses it
    "predrv": {"taper": 2.1},
    "inbuf_enbias_power": 1e-3,
    "rfin_absorbed": 1e-3,  # all of 0 dBm available, an upper bound
}

DEFAULT_CORNERS = ("tt", "slow_hot")
EXTRACTED = CELLS.parent / "build" / "extracted"  # written by signoff extract
WIRING_MATCH = 0.02  # the layout is mirrored

# instances of each half of swcore, the active segment first
HALVES = (
    {"segments": ({"switch": "xswp", "driver_n": "xdpn", "driver_p": "xdpp", "gate_mim": "xccp"},
                  {"switch": "xswps", "driver_n": "xdpns", "driver_p": "xdpps",
                   "gate_mim": "xccps"}),
     "shunt": ("xshp1", "xshp2")},
    {"segments": ({"switch": "xswn", "driver_n": "xdnn", "driver_p": "xdnp", "gate_mim": "xccn"},
                  {"switch": "xswns", "driver_n": "xdnns", "driver_p": "xdnps",
                   "gate_mim": "xccns"}),
     "shunt": ("xshn1", "xshn2")},
)


class BudgetError(RuntimeError):
    pass


# CELL SIZES

@dataclass(frozen=True)
class Transistor:
    model: str  # without the kit prefix
    width: float
    length: float


@dataclass(frozen=True)
class Sizes:
    """One half in the high setting, every segment's widths added; the lower setting runs the
    active segment alone."""
    switch: Transistor
    driver_n: Transistor  # last driver
    driver_p: Transistor
    gate_mim_sides: tuple  # one coupling MIM a segment
    shunt_side: float  # each of the two MIMs in series
    drain_wire: float  # every extracted wiring capacitor on the drain
    active_width: float  # the active segment's switch


def unmultiplied(instance):
    if instance.number("m", 1.0) != 1.0:
        raise BudgetError(f"{instance.source}: {instance.name} has m other than 1")
    return instance


def transistor(instance):
    unmultiplied(instance)
    return Transistor(kit_model(instance), instance.number("w"), instance.number("l"))


def mim_side(instance):
    unmultiplied(instance)
    if instance.model != KIT_PREFIX + MIM_MODEL:
        raise BudgetError(f"{instance.source}: {instance.name} is not a {MIM_MODEL}")
    side = instance.number("w")
    if instance.number("l") != side:
        raise BudgetError(f"{instance.source}: {instance.name} is not square, and the MIM "
                          "table is by side")
    return side


def shunt_stack(cell, names, drain, ground):
    """Side of the two equal MIMs in series from the drain to ground."""
    top, bottom = (cell.instance(name) for name in names)
    middle = next((node for node in top.nodes if node != drain), None)
    touching = {i.name for i in cell.instances.values() if middle in i.nodes}
    if (drain not in top.nodes or middle in (None, ground) or set(bottom.nodes) != {middle, ground}
            or touching != set(names)):
        raise BudgetError(f"{cell.source}: {' and '.join(names)} are not two MIMs in series "
                          f"from {drain} to {ground}")
    sides = [mim_side(top), mim_side(bottom)]
    if sides[0] != sides[1]:
        raise BudgetError(f"{cell.source}: {' and '.join(names)} are unequal ({sides[0]:g} and "
                          f"{sides[1]:g} um), so they do not halve the drain swing")
    return sides[0]


def drain_wiring(extracted, drain):
    """Sum of the extracted wiring capacitors with one end on the drain."""
    wires = [i for i in extracted.instances.values() if i.model is None and i.name[0] == "c"
             and drain in i.nodes]
    if not wires:
        raise BudgetError(f"{extracted.source}: no wiring capacitor on {drain}")
    if any(not isinstance(wire.value, float) for wire in wires):
        raise BudgetError(f"{extracted.source}: a capacitor on {drain} has no numeric value")
    return sum(wire.value for wire in wires)


def joined(devices):
    """One transistor of the devices' added widths; they must share model and length."""
    first, *rest = devices
    if any((d.model, d.length) != (first.model, first.length) for d in rest):
        raise BudgetError(f"segments of {first.model} differ in model or length")
    return replace(first, width=sum(d.width for d in devices))


def half_sizes(cell, names, extracted):
    segments = names["segments"]
    switches = [unmultiplied(cell.instance(segment["switch"])) for segment in segments]
    drain, _, ground = switches[0].nodes[:3]
    if any(s.nodes[0] != drain or s.nodes[2:] != switches[0].nodes[2:] for s in switches):
        raise BudgetError(f"{cell.source}: {', '.join(s.name for s in switches)} do not share "
                          f"drain {drain}")

    # everything on the drain must be counted in C_S
    counted = {s.name for s in switches} | {names["shunt"][0]}
    on_drain = {i.name for i in cell.instances.values() if drain in i.nodes}
    if on_drain != counted:
        raise BudgetError(f"{cell.source}: drain {drain} carries {', '.join(sorted(on_drain))}, "
                          f"and the budget counts {', '.join(sorted(counted))}")

    drivers_n, drivers_p, sides = [], [], []
    for segment, switch in zip(segments, switches):
        driver_n, driver_p = (cell.instance(segment[key]) for key in ("driver_n", "driver_p"))
        gate_mim = cell.instance(segment["gate_mim"])
        if (set(gate_mim.nodes) != {driver_n.nodes[0], switch.nodes[1]}
                or driver_p.nodes[0] != driver_n.nodes[0]):
            raise BudgetError(f"{cell.source}: {gate_mim.name} does not couple the last driver "
                              f"to the gate of {switch.name}")
        drivers_n.append(transistor(driver_n))
        drivers_p.append(transistor(driver_p))
        sides.append(mim_side(gate_mim))

    return Sizes(
        switch=joined([transistor(s) for s in switches]),
        driver_n=joined(drivers_n),
        driver_p=joined(drivers_p),
        gate_mim_sides=tuple(sides),
        shunt_side=shunt_stack(cell, names["shunt"], drain, ground),
        drain_wire=drain_wiring(extracted, drain),
        active_width=transistor(switches[0]).width,
    )


def read_sizes(folder=CELLS, extracted_folder=EXTRACTED):
    """Sizes of one half of swcore, with the drain wiring of its extracted layout. The budget
    doubles one half, so both must agree."""
    if not (Path(extracted_folder) / "swcore.spice").is_file():
        raise BudgetError(f"{extracted_folder}: no extracted swcore (make budget extracts it)")
    try:
        cell = read_cell("swcore", folder)
        extracted = read_cell("swcore", extracted_folder)
        positive, negative = (half_sizes(cell, names, extracted) for names in HALVES)
    except CellError as error:
        raise BudgetError(str(error)) from None
    wiring = (positive.drain_wire, negative.drain_wire)
    if abs(wiring[0] - wiring[1]) > WIRING_MATCH * max(wiring):
        raise BudgetError(f"{extracted_folder}: drain wiring differs between the halves "
                          f"({wiring[0] * 1e15:.1f} and {wiring[1] * 1e15:.1f} fF)")
    if replace(positive, drain_wire=0.0) != replace(negative, drain_wire=0.0):
        raise BudgetError(f"{cell.source}: the two halves differ ({positive} against {negative})")
    return positive


# WIRING RESISTANCE OF THE DRAWN CORE
# The extraction holds capacitance only, so the wiring resistance of the switch is estimated
# from the drawn squares and the kit's sheet and via resistances at the corner.

SWCORE_LAYOUT = CELLS.parent / "layout" / "swcore.py"
WIRED_HALF = HALVES[1]  # drawn at +x, the other half is its mirror
MOST_DUMMIES = 4


@dataclass(frozen=True)
class Stripe:
    position: float  # um, centre
    share: float  # of the switch current
    via1: int = 0  # cuts from met1 to met2 along the finger


@dataclass(frozen=True)
class WiringGeometry:
    """Switch wiring of one half, in um."""
    finger: float  # stripe length over the diffusion
    stripe: float  # drawn width of every source and drain stripe
    drains: tuple
    sources: tuple
    drain_drop: float  # met2 from the finger's end to the drain bus
    bus: float  # drain bus height
    landing: tuple  # x span of the stack from the bus to met4
    landing_cuts: dict  # (lower, upper): cuts
    source_drop: float  # met1 from the finger's end to the band under the row
    band: float  # height of the met1 band: the ring's side and the dummies' strap
    spine: float  # x of the VSS spine's edge


@dataclass(frozen=True)
class WiringResistance:
    drain_stripes: float
    drain_bus: float
    drain_landing: float
    source_stripes: float
    source_band: float

    @property
    def drain(self):
        return self.drain_stripes + self.drain_bus + self.drain_landing

    @property
    def source(self):
        return self.source_stripes + self.source_band

    @property
    def total(self):
        return self.drain + self.source


@lru_cache(maxsize=1)
def swcore_layout():
    spec = importlib.util.spec_from_file_location("swcore_layout", SWCORE_LAYOUT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def drawn_boxes(cell, layer):
    """Bounding boxes in nm of every polygon on a layer."""
    return [tuple(int(round(1000 * value)) for corner in polygon.bounding_box() for value in corner)
            for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]


def only(boxes, what):
    if len(boxes) != 1:
        raise BudgetError(f"swcore layout: {len(boxes)} shapes for {what}, expected one")
    return boxes[0]


def inside(box, outer):
    return outer[0] <= box[0] and box[2] <= outer[2] and outer[1] <= box[1] and box[3] <= outer[3]


@lru_cache(maxsize=None)
def wiring_geometry(cells=CELLS):
    """Stripes, bus, landing and source band of one switch, from swcore drawn in memory by its
    own script."""
    layout = swcore_layout()
    try:
        core = read_cell("swcore", cells)
        instance, *rest = (core.instance(segment["switch"])
                           for segment in WIRED_HALF["segments"])
    except CellError as error:
        raise BudgetError(str(error)) from None
    try:
        cell = next(c for c in layout.draw(cells).cells if c.name == "swcore")
    except (ValueError, SystemExit, StopIteration) as error:
        raise BudgetError(f"swcore layout: cannot draw it from {cells} ({error})") from None

    # the row, with its dummies found from its drawn diffusion
    diffusion = drawn_boxes(cell, layout.DIFF)
    for dummies in range(MOST_DUMMIES + 1):
        row = layout.Row(instance, dummies=dummies, joined=tuple(rest))
        matches = [box for box in diffusion if box[0] > 0 and box[2] - box[0] == row.span
                   and box[3] - box[1] == row.width]
        if matches:
            break
    row.x, row.y = only(matches, f"the diffusion of {instance.name}")[:2]
    top = row.y + row.width
    half = layout.STRIPE // 2
    columns = [j for j in range(row.gates + 1) if row.role(j) != "outer"]

    def share(j):
        inner = j - row.dummies
        return ((inner > 0) + (inner < row.fingers)) / row.fingers

    # DRAIN
    met2 = drawn_boxes(cell, layout.MET2)
    x0, x1 = row.drain_span()
    bus = only([box for box in met2 if box[0] == x0 and box[2] == x1
                and box[3] - box[1] == layout.BUS], "the drain bus")
    via1 = drawn_boxes(cell, layout.VIA1)
    drains = []
    for j in (j for j in columns if row.role(j) == "drain"):
        centre = row.stripe(j)
        stripe = only([box for box in met2 if box[0] == centre - half and box[2] == centre + half
                       and box[3] == top], f"the met2 of drain stripe {j}")
        if stripe[1] != bus[1]:
            raise BudgetError(f"swcore layout: drain stripe {j} does not reach the drain bus")
        cuts = sum(inside(box, (centre - half, row.y, centre + half, top)) for box in via1)
        drains.append(Stripe(centre / 1000, share(j), cuts))
    landing = only([box for box in drawn_boxes(cell, layout.MET3)
                    if box[1] == bus[1] and box[3] == bus[3] and x0 <= box[0] < box[2] <= x1],
                   "the drain bus's landing")
    cuts = {("met2", "met3"): sum(inside(box, landing) for box in drawn_boxes(cell, layout.VIA2)),
            ("met3", "met4"): sum(inside(box, landing) for box in drawn_boxes(cell, layout.VIA3))}
    if not all(cuts.values()):
        raise BudgetError("swcore layout: the drain landing has no via2 or via3 cut")

    # SOURCE
    met1 = drawn_boxes(cell, layout.MET1)
    sources, bottoms = [], set()
    for j in (j for j in columns if row.role(j) == "source"):
        centre = row.stripe(j)
        stripe = only([box for box in met1 if box[0] == centre - half and box[2] == centre + half
                       and box[3] == top], f"the met1 of source stripe {j}")
        bottoms.add(stripe[1])
        sources.append(Stripe(centre / 1000, share(j)))
    left = sources[0].position * 1000 - half
    right = sources[-1].position * 1000 + half
    under = sorted((box for box in met1 if box[0] <= left and box[2] >= right and box[3] <= row.y),
                   key=lambda box: box[1])
    groups = []
    for box in under:
        if groups and box[1] <= groups[-1][-1][3]:
            groups[-1].append(box)
        else:
            groups.append([box])
    band = [group for group in groups
            if all(group[0][1] <= bottom <= max(box[3] for box in group) for bottom in bottoms)]
    if len(band) != 1:
        raise BudgetError("swcore layout: the source stripes do not end in one met1 band")
    band_bottom, band_top = band[0][0][1], max(box[3] for box in band[0])
    spine = only([box for box in met1 if box[0] == -layout.SPINE and box[2] == layout.SPINE],
                 "the VSS spine")
    if min(box[0] for box in band[0]) > spine[2]:
        raise BudgetError("swcore layout: the source band does not reach the VSS spine")

    return WiringGeometry(
        finger=row.width / 1000,
        stripe=layout.STRIPE / 1000,
        drains=tuple(drains),
        sources=tuple(sources),
        drain_drop=(row.y - bus[3]) / 1000,
        bus=layout.BUS / 1000,
        landing=(landing[0] / 1000, landing[2] / 1000),
        landing_cuts=cuts,
        source_drop=(row.y - band_top) / 1000,
        band=(band_top - band_bottom) / 1000,
        spine=spine[2] / 1000,
    )


def kit_values(key, kind, corner):
    """Sheet ohm per square, via ohm per cut or edge loss in um at the corner's res level, with
    the kit's temperature coefficients where they apply."""
    try:
        data = inductance.kit_resistance()
        value = data[kind][key, corner.res]
        if kind == "narrow":
            return value
        return value * inductance.temperature_factor(key, corner.temp)
    except inductance.InductanceError as error:
        raise BudgetError(str(error)) from None
    except KeyError:
        raise BudgetError(f"the kit gives no {kind} value for {key} at res {corner.res}") from None


def sheet(layer, corner):
    return kit_values(layer, "sheet", corner)


def cut(lower, upper, corner):
    return kit_values((lower, upper), "via", corner)


def electrical(layer, drawn, corner):
    """Drawn width less the kit's dw on either edge, um."""
    return drawn - 2 * kit_values(layer, "narrow", corner)


def strip(sheet_resistance, length, width):
    return sheet_resistance * length / width


def distributed(resistance):
    """A conductor fed evenly along its length and tapped at one end loses I^2 R / 3, so it
    counts a third of its end-to-end resistance."""
    return resistance / 3


def parallel(resistances, shares):
    """Stripes in parallel, each carrying its share of the current, by the power they lose."""
    return float(sum(r * s * s for r, s in zip(resistances, shares)))


def bus(sheet_resistance, width, stripes, tap):
    """A bus fed by the stripes and tapped over the span tap = (left, right). Each side of the
    tap is fed evenly from its farthest stripe to its nearest, then runs to the tap with all of
    its current; stripes over the tap land in it directly."""
    total = 0.0
    for side in ([s for s in stripes if s.position < tap[0]],
                 [s for s in stripes if s.position > tap[1]]):
        if not side:
            continue
        positions = [s.position for s in side]
        share = sum(s.share for s in side)
        near = max(positions) if positions[0] < tap[0] else min(positions)
        edge = tap[0] if positions[0] < tap[0] else tap[1]
        fed = strip(sheet_resistance, max(positions) - min(positions), width)
        run = strip(sheet_resistance, abs(edge - near), width)
        total += share * share * (distributed(fed) + run)
    return total


def wiring_resistance(geometry, corner):
    m1, m2 = sheet("met1", corner), sheet("met2", corner)
    w1 = electrical("met1", geometry.stripe, corner)
    w2 = electrical("met2", geometry.stripe, corner)

    # met1 and met2 side by side along each drain finger, then met2 alone to the bus
    along = 1 / (1 / strip(m1, geometry.finger, w1) + 1 / strip(m2, geometry.finger, w2))
    drain_each = [distributed(along) + cut("met1", "met2", corner) / s.via1
                  + strip(m2, geometry.drain_drop, w2) for s in geometry.drains]
    drain_bus = bus(m2, electrical("met2", geometry.bus, corner), geometry.drains,
                    geometry.landing)
    landing = sum(cut(*layers, corner) / count for layers, count in geometry.landing_cuts.items())

    # met1 alone along each source finger, down to the band and along it to the spine
    source_each = distributed(strip(m1, geometry.finger, w1)) + strip(m1, geometry.source_drop, w1)
    source_band = bus(m1, electrical("met1", geometry.band, corner), geometry.sources,
                      (-math.inf, geometry.spine))

    return WiringResistance(
        drain_stripes=parallel(drain_each, [s.share for s in geometry.drains]),
        drain_bus=drain_bus,
        drain_landing=landing,
        source_stripes=parallel([source_each] * len(geometry.sources),
                                [s.share for s in geometry.sources]),
        source_band=source_band,
    )


# TABLE LOOK-UPS

def threshold(switch):
    """Linear-extrapolation threshold from the Ron sweep."""
    vg = switch["vg_v"]
    current = RON_VDS / switch["ron_w_ohm_mm"]
    gm = np.gradient(current, vg)
    peak = int(np.argmax(gm))
    if peak == 0 or peak == len(vg) - 1:
        raise BudgetError("switch table: transconductance peaks at the sweep's end")
    return vg[peak] - current[peak] / gm[peak] - RON_VDS / 2


def lookup(table, column, x, axis):
    xs = table[axis]
    if not xs[0] <= x <= xs[-1]:
        raise BudgetError(f"{column} needed at {axis} = {x:.3f}, outside the table "
                          f"({xs[0]:g} to {xs[-1]:g})")
    return float(np.interp(x, xs, table[column]))


def average(table, column, low, high, axis):
    """Mean of a column over [low, high] (charge over swing, for a capacitance)."""
    xs = np.linspace(low, high, 201)
    ys = np.array([lookup(table, column, x, axis) for x in xs])
    return float(np.trapezoid(ys, xs) / (high - low))


def mim_capacitance(mim, side):
    # sqrt(C) is linear in the side for the kit's area model
    if not mim["side_um"][0] <= side <= mim["side_um"][-1]:
        raise BudgetError(f"MIM side {side} um outside the table")
    return float(np.interp(side, mim["side_um"], np.sqrt(mim["cap_ff"])) ** 2) * 1e-15


@dataclass
class CornerTables:
    switch: dict
    mim: dict
    logic_n: dict
    logic_p: dict
    delay: dict


def load_tables(folder, sizes):
    folder = Path(folder)
    if not folder.is_dir():
        raise TableError(f"{folder}: no tables for this corner (run python3 -m hunt_switch.tables)")
    device = ("vgs_v", "cgg_w_ff_um", "cdd_w_ff_um", "id_w_ua_um")
    switch, driver_n, driver_p = sizes.switch, sizes.driver_n, sizes.driver_p
    return CornerTables(
        switch=read_table(folder / switch_table(switch.model, switch.length),
                          ("vg_v", "ron_w_ohm_mm", "cout_w_ff_um", "idsat_w_ua_um",
                           "cgg_triode_w_ff_um")),
        mim=read_table(folder / MIM_TABLE, ("side_um", "cap_ff")),
        logic_n=read_table(folder / gmid_table(driver_n.model, driver_n.length), device),
        logic_p=read_table(folder / gmid_table(driver_p.model, driver_p.length), device),
        delay=read_table(folder / DELAY_TABLE, ("fanout", "tp_ps")),
    )


# EQUATIONS

def drain_efficiency(alpha, f_c, f_i, r_on, c_out, w0):
    """Equation (7) of the class-E/F2 reference, Section II."""
    return alpha / (alpha + f_c * f_i**2 * r_on * c_out * w0)


def output_power(alpha, f_c, f_i, r_on, c_out, c_s, voltage, w0):
    """Equation (8) of the class-E/F2 reference, Section II, for one side."""
    return (alpha * voltage / (alpha + f_c * f_i**2 * r_on * c_out * w0)) ** 2 * f_c * c_s * w0


def dbm(power):
    return 10 * math.log10(power / 1e-3)


# BUDGET

@dataclass
class Stage:
    vth: float
    vbg: float
    swing: float
    gate_low: float
    gate_high: float
    c_gate: float
    c_gate_mim: float
    r_on: float
    c_out: float
    c_mim: float
    c_s: float
    alpha: float
    i_sat: float
    driver_power: float
    last_stage_power: float
    predrv_power: float
    fo4_ps: float


@dataclass
class Waveform:
    factors: classef2.Factors
    load_zvs: complex
    c_s_needed: float
    eta: float
    voltage: float
    i_dc: float
    drain_power: float
    supply_power: float
    pout: float
    total_power: float
    pae: float
    peak_current: float


def stage(tables, vdd, sizes, design=DESIGN):
    width = sizes.switch.width
    vth = threshold(tables.switch)
    vbg = vth + design["enbias"]["vbg_above_vth"]
    c_gate_mim = sum(mim_capacitance(tables.mim, side) for side in sizes.gate_mim_sides)

    # Gate swing from the coupling divider, with the gate charge taken in
    # triode because both edges fall while the drain sits near zero.
    swing = design["gate_swing"]
    for _ in range(20):
        low, high = max(vbg - swing, 0.0), vbg + swing
        c_gate = average(tables.switch, "cgg_triode_w_ff_um", low, high, "vg_v") * width * 1e-15
        swing = vdd / 2 * c_gate_mim / (c_gate_mim + c_gate)
    low, high = max(vbg - swing, 0.0), vbg + swing

    r_on = lookup(tables.switch, "ron_w_ohm_mm", high, "vg_v") / (width / 1000)
    c_out = lookup(tables.switch, "cout_w_ff_um", low, "vg_v") * width * 1e-15
    c_mim = mim_capacitance(tables.mim, sizes.shunt_side) / 2  # two equal MIMs in series
    c_s = c_out + c_mim + sizes.drain_wire
    i_sat = lookup(tables.switch, "idsat_w_ua_um", high, "vg_v") * width * 1e-6

    # Drivers: last stage into the series gate MIM and switch gate, the
    # predrv rail into the last stage with its own self-load
    wn, wp = sizes.driver_n.width, sizes.driver_p.width
    cin = (average(tables.logic_n, "cgg_w_ff_um", 0.0, vdd, "vgs_v") * wn
           + average(tables.logic_p, "cgg_w_ff_um", 0.0, vdd, "vgs_v") * wp) * 1e-15
    cdrain = (lookup(tables.logic_n, "cdd_w_ff_um", 0.0, "vgs_v") * wn
              + lookup(tables.logic_p, "cdd_w_ff_um", 0.0, "vgs_v") * wp) * 1e-15
    c_series = c_gate_mim * c_gate / (c_gate_mim + c_gate)
    taper = design["predrv"]["taper"]
    f0 = design["f0"]
    last = 2 * (c_series + cdrain) * vdd**2 * f0
    predrv = 2 * cin * (1 + cdrain / cin) * taper / (taper - 1) * vdd**2 * f0
    fo4 = float(np.interp(4.0, tables.delay["fanout"], tables.delay["tp_ps"]))

    return Stage(vth, vbg, swing, low, high, c_gate, c_gate_mim, r_on, c_out, c_mim, c_s,
                 c_out / c_s, i_sat, last + predrv, last, predrv, fo4)


def waveform(factors, core, vdd, l_cm, design=DESIGN):
    w0 = 2 * math.pi * design["f0"]
    load = design["balun"]["load"]
    eta = drain_efficiency(core.alpha, factors.f_c, factors.f_i, core.r_on, core.c_out, w0)

    # DC feed through the tap and half primary, series loss at the balun's Q;
    # I_DC = F_C C_S w0 eta V closes V = VDD - R_dc I_DC.
    r_dc = w0 * l_cm / design["balun"]["q"]
    voltage = vdd / (1 + r_dc * factors.f_c * core.c_s * w0 * eta)
    i_dc = factors.f_c * core.c_s * w0 * eta * voltage
    drain = output_power(core.alpha, factors.f_c, factors.f_i, core.r_on, core.c_out,
                         core.c_s, voltage, w0)
    if not math.isclose(drain, eta * voltage * i_dc, rel_tol=1e-9):
        raise BudgetError("equations (7) and (8) disagree")

    supply = 2 * vdd * i_dc
    pout = 2 * drain * 10 ** (-design["balun"]["loss_db"] / 10)
    total = supply + core.driver_power + design["inbuf_enbias_power"]
    r_zvs = factors.load_resistance(core.c_s, w0)
    return Waveform(
        factors=factors,
        load_zvs=complex(r_zvs, factors.x_over_r * r_zvs),
        c_s_needed=factors.shunt_capacitance(load.real, w0),
        eta=eta,
        voltage=voltage,
        i_dc=i_dc,
        drain_power=2 * drain,
        supply_power=supply,
        pout=pout,
        total_power=total,
        pae=(pout - design["rfin_absorbed"]) / total,
        peak_current=factors.f_pi * i_dc,
    )


def common_mode_inductance(c_s, f0):
    """L_CM that opens the drain at 2f0 with this shunt capacitance."""
    return 1 / ((2 * 2 * math.pi * f0) ** 2 * c_s)


def best_width(factors, tables, vdd, l_cm, sizes, design=DESIGN):
    """Switch width for the best PAE at the design load, with ZVS kept by the MIM
    and the gate MIM and last driver scaled with the switch."""
    w0 = 2 * math.pi * design["f0"]
    results = []
    for width in np.arange(60.0, 400.1, 10.0):
        ratio = width / sizes.switch.width
        scaled = replace(
            sizes,
            switch=replace(sizes.switch, width=width),
            gate_mim_sides=tuple(side * math.sqrt(ratio) for side in sizes.gate_mim_sides),
            driver_n=replace(sizes.driver_n, width=sizes.driver_n.width * ratio),
            driver_p=replace(sizes.driver_p, width=sizes.driver_p.width * ratio),
        )
        try:
            core = stage(tables, vdd, scaled, design)
        except BudgetError:
            continue
        c_s = factors.shunt_capacitance(design["balun"]["load"].real, w0)
        if core.c_out + sizes.drain_wire >= c_s:
            break
        core.c_s, core.alpha = c_s, core.c_out / c_s
        result = waveform(factors, core, vdd, l_cm, design)
        results.append((width, result.pae, result.pout, core.i_sat >= result.peak_current))
    if not results:
        raise BudgetError("no switch width fits the design load")
    return max(results, key=lambda item: item[1]), results[-1][0]


# REPORT

def limit_rows(path=LIMITS):
    with open(path, "rb") as handle:
        return {row["name"]: row for row in tomllib.load(handle).get("spec", [])}


def limit_text(rows, names, corner):
    parts = []
    for name in names:
        row = rows.get(name)
        if row is None or row.get("stretch") or corner not in row.get("corners", [corner]):
            continue
        if "min" in row and "max" in row:
            bound = f"{row['min']:g} to {row['max']:g}"
        else:
            bound = f"min {row['min']:g}" if "min" in row else f"max {row['max']:g}"
        parts.append(f"{bound} {row.get('unit', '')}".strip())
    return ", ".join(parts)


def report(corner, core, results, l_cm, limits, best, widest, sizes, wiring, design=DESIGN):
    f0 = design["f0"]
    w0 = 2 * math.pi * f0
    load = design["balun"]["load"]
    width = sizes.switch.width
    e, ef2 = results
    lines = [f"BUDGET {corner.name} ({corner.process}, {corner.vdd:.2f} V, {corner.temp:g} C)",
             f"{'item':44s}{'class E':>16s}{'class E/F2':>16s}   design / limit"]

    def row(label, first, second, note=""):
        lines.append(f"{label:44s}{first:>16s}{second:>16s}   {note}".rstrip())

    def both(label, getter, fmt, note=""):
        row(label, fmt.format(getter(e)), fmt.format(getter(ef2)), note)

    def single(label, text, note=""):
        row(label, "", text, note)

    # Waveform
    both("F_C = I_DC/(C_S w0 V_DD)", lambda r: r.factors.f_c, "{:.3f}")
    both("F_I^2 = (I_rms/I_DC)^2", lambda r: r.factors.f_i**2, "{:.3f}")
    both("F_PI = I_peak/I_DC", lambda r: r.factors.f_pi, "{:.3f}")
    both("ZVS load at each drain for this C_S, ohm",
         lambda r: f"{r.load_zvs.real:.0f}{r.load_zvs.imag:+.0f}j", "{}",
         f"{load.real:.0f}{load.imag:+.0f}j")
    both("C_S for ZVS at the design load, fF", lambda r: r.c_s_needed * 1e15, "{:.0f}",
         f"{core.c_s * 1e15:.0f} from the tables")
    both("shunt MIM for ZVS at the design load, fF",
         lambda r: (r.c_s_needed - core.c_out - sizes.drain_wire) * 1e15, "{:.0f}",
         f"{core.c_mim * 1e15:.0f} in swcore")

    # Switch and shunt capacitance
    single("switch threshold (linear extrapolation), V", f"{core.vth:.3f}")
    single("gate bias VBG, V", f"{core.vbg:.3f}",
           f"threshold + {design['enbias']['vbg_above_vth']:.2f}")
    single("gate swing from the gate MIM divider, V", f"+-{core.swing:.3f}",
           f"+-{design['gate_swing']:.2f}")
    single("switch gate, triode average, fF", f"{core.c_gate * 1e15:.0f}")
    single("gate MIMs, fF", f"{core.c_gate_mim * 1e15:.0f}",
           " and ".join(f"{side:g}" for side in sizes.gate_mim_sides) + " um squares")
    single("switch width, um", f"{width:.0f}",
           f"best PAE at {best[0]:.0f} um ({100 * best[1]:.1f}%), alpha = 1 at {widest:.0f} um")
    single(f"Ron at VG = {core.gate_high:.2f} V, ohm", f"{core.r_on:.1f}")
    single(f"Cout at VG = {core.gate_low:.2f} V, VDS = VDD, fF", f"{core.c_out * 1e15:.1f}")
    single("Ron Cout, ps", f"{core.r_on * core.c_out * 1e12:.2f}")
    single("drain wiring to the shunt landing, ohm", f"{wiring.drain:.2f}",
           f"estimate from the drawn squares: stripes {wiring.drain_stripes:.2f}, "
           f"bus {wiring.drain_bus:.2f}, landing vias {wiring.drain_landing:.2f}")
    single("source wiring to the VSS spine, ohm", f"{wiring.source:.2f}",
           f"estimate from the drawn squares: stripes {wiring.source_stripes:.2f}, "
           f"ring band {wiring.source_band:.2f}")
    single("wiring resistance, drain and source, ohm", f"{wiring.total:.2f}",
           f"{100 * wiring.total / core.r_on:.1f}% of Ron, outside the C-only extraction")
    single("shunt MIM, fF", f"{core.c_mim * 1e15:.1f}",
           f"two {sizes.shunt_side:g} um squares in series")
    single("shunt capacitance each side (switch + MIM + extracted wiring), fF", f"{core.c_s * 1e15:.1f}")
    single("alpha = Cout/C_S", f"{core.alpha:.3f}")
    single("L_CM each side (2f0 with C_S at tt), nH", f"{l_cm * 1e9:.2f}")
    single("common-mode peak, GHz", f"{1 / (2 * math.pi * math.sqrt(l_cm * core.c_s)) / 1e9:.2f}",
           limit_text(limits, ["cm_peak"], corner.name))

    # Efficiency and power
    both("drain efficiency, equation (7), %", lambda r: 100 * r.eta, "{:.1f}")
    both("balun DC drop, V", lambda r: corner.vdd - r.voltage, "{:.3f}")
    both("drain power, equation (8), both sides, mW", lambda r: r.drain_power * 1e3, "{:.2f}")
    both("balun loss, dB", lambda r: design["balun"]["loss_db"], "{:.2f}")
    both("output power at 50 ohm, dBm", lambda r: dbm(r.pout), "{:.2f}",
         limit_text(limits, ["pout_tt", "pout"], corner.name))
    both("drain supply power, mW", lambda r: r.supply_power * 1e3, "{:.2f}")
    single("last driver into gate MIM and gate, mW", f"{core.last_stage_power * 1e3:.2f}")
    single("predrv rails, mW", f"{core.predrv_power * 1e3:.2f}",
           f"taper {design['predrv']['taper']:g}, FO4 {core.fo4_ps:.0f} ps")
    single("inbuf and enbias, mW", f"{design['inbuf_enbias_power'] * 1e3:.2f}")
    both("total supply power, mW", lambda r: r.total_power * 1e3, "{:.2f}",
         limit_text(limits, ["pdc"], corner.name))
    both("PAE, %", lambda r: 100 * r.pae, "{:.1f}", limit_text(limits, ["pae"], corner.name))

    # Peak current
    single(f"switch saturation current at VG = {core.gate_high:.2f} V, mA", f"{core.i_sat * 1e3:.1f}")
    both("peak switch current F_PI I_DC, mA", lambda r: r.peak_current * 1e3, "{:.1f}")
    both("saturation margin I_sat/(F_PI I_DC)", lambda r: core.i_sat / r.peak_current, "{:.2f}")
    for result in results:
        if core.i_sat < result.peak_current:
            lines.append(f"  {result.factors.name}: the switch saturates below the peak current "
                         "that this output power needs")

    # Lower setting: the active segment alone, at the same gate
    share = sizes.active_width / width
    single("active segment (lower setting), um", f"{sizes.active_width:.0f}",
           f"{100 * share:.0f}% of the switch")
    single(f"active Ron at VG = {core.gate_high:.2f} V, ohm", f"{core.r_on / share:.1f}")
    single(f"active I_sat at VG = {core.gate_high:.2f} V, mA", f"{core.i_sat * share * 1e3:.1f}",
           "against the lower setting's peak current (make model)")
    return "\n".join(lines)


def run(tables_dir, names, limits_path=LIMITS, design=DESIGN, cells=CELLS, extracted=EXTRACTED):
    corners = read_corners(limits_path)
    chosen = select_corners(list(names), corners)
    if "tt" not in corners:
        raise BudgetError("the budget tunes L_CM at tt, and no tt corner is locked")
    sizes = read_sizes(cells, extracted)
    geometry = wiring_geometry(Path(cells))
    factors = (classef2.class_e(), classef2.class_ef2())
    tables_dir = Path(tables_dir)
    typical = stage(load_tables(tables_dir / "tt", sizes), corners["tt"].vdd, sizes, design)
    l_cm = common_mode_inductance(typical.c_s, design["f0"])
    limits = limit_rows(limits_path)
    blocks = []
    for corner in chosen:
        tables = load_tables(tables_dir / corner.name, sizes)
        core = stage(tables, corner.vdd, sizes, design)
        results = [waveform(f, core, corner.vdd, l_cm, design) for f in factors]
        best, widest = best_width(factors[1], tables, corner.vdd, l_cm, sizes, design)
        wiring = wiring_resistance(geometry, corner)
        blocks.append(report(corner, core, results, l_cm, limits, best, widest, sizes, wiring,
                             design))
    return "\n\n".join(blocks)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m hunt_switch.budget",
        description="Print the efficiency and power budget at the chosen corners.")
    parser.add_argument("--tables", default="build/tables", help="folder written by hunt_switch.tables")
    parser.add_argument("--corner", nargs="+", default=list(DEFAULT_CORNERS), metavar="NAME")
    parser.add_argument("--limits", default=str(LIMITS), help="locked limits file")
    parser.add_argument("--cells", default=str(CELLS), help="folder of the SPICE cells")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder of the extracted swcore")
    args = parser.parse_args(argv)
    try:
        print(run(args.tables, args.corner, args.limits, cells=args.cells,
                  extracted=args.extracted))
    except (TableError, BudgetError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
