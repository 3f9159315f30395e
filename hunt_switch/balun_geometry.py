import importlib.util
import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from hunt_switch.winding import Geometry, Segment, Via

ROOT = Path(__file__).resolve().parents[1]
SWCORE_LAYOUT = ROOT / "layout" / "swcore.py"
GRID = 0.005  # um

# LAYERS OF EACH WINDING CHOICE
# The tap leaves the coil under the crossings' underpasses, so it takes the next layer down.
CHOICES = {
    "rdl": {"winding": ("rdl",), "underpass": ("met4", "met5"), "tap": ("met3",)},
    "met45": {"winding": ("met4", "met5"), "underpass": ("met3",), "tap": ("met2",)},
}
ORDER = ("met2", "met3", "met4", "met5", "rdl")

# CUTS: size, space, enclosure by the lower and by the upper layer (um)
CUTS = {
    ("met2", "met3"): (0.2, 0.2, 0.085, 0.085),
    ("met3", "met4"): (0.2, 0.2, 0.09, 0.09),
    ("met4", "met5"): (0.8, 0.8, 0.19, 0.31),
    ("met5", "rdl"): (2.0, 2.0, 2.0, 10.75),  # glass cut, with rdl.3's 10.75 um of RDL around it
}
MOST_CUTS = 12  # along a side of one array
PORT_SIDE = 6.0  # um, square that a port's via arrays fill
# The drain landings carry the whole drain current, so their via2 and via3 arrays run along
# swcore's 1 um drain bus, two rows high, beside swcore's own cuts.
LANDINGS = ("dp", "dn")
LANDING_ROWS = 2
BUS_MARGIN = 0.3  # um, bus end to the first cut
WIDTH = {"rdl": 10.0, "met5": 1.6, "met4": 0.3, "met3": 0.3, "met2": 0.14}  # rdl.1, met5.1, ...
SPACE = {"rdl": 10.0, "met5": 1.6, "met4": 0.3, "met3": 0.3, "met2": 0.14}  # rdl.2, met5.2, ...


@dataclass(frozen=True)
class Parameters:
    primary_turns: int = 3  # odd, so the tap lies opposite DP and DN
    secondary_turns: int = 1
    secondary_place: str = "between"  # between the outer two primary turns, k 0.64 against 0.52 outside
    width: float = 24.0  # um, the primary turns; Q 19 at slow_hot
    secondary_width: float = 36.0  # um, the secondary carries about 2.5 times the primary current
    feed_width: float = 14.0  # um, drain feeds, which rise between swcore's close drain landings
    spacing: float = 10.0  # um, the RDL's least spacing (rdl.2)
    outer: float = 800.0  # um, across the outer edge of the coil; 11 nH between the drains
    tap_feed: float = 40.0  # um, supply line from the coil's edge to the CT landing
    winding: str = "rdl"  # or "met45", met4 strapped to met5
    mim_side: float = 18.0  # um, tuning MIM, about 0.66 pF; sets about 65 + j103 ohm at each drain
    swcore_offset: float = 50.0  # um, from the coil's outer edge down to the top of swcore
    ground_length: float = 40.0  # um, ground return from the secondary's cold end to the return switch


DEFAULT = Parameters()


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# VIA ARRAYS

def array_shape(cuts):
    """Columns and rows of a via array: the squarest exact fit, no taller than wide."""
    rows = math.isqrt(cuts)
    while cuts % rows:
        rows -= 1
    return cuts // rows, rows


def via_shape(via):
    """Columns and rows of a drawn via array."""
    if via.node in LANDINGS:
        return via.cuts // LANDING_ROWS, LANDING_ROWS
    return array_shape(via.cuts)


def array_span(lower, upper, cuts):
    size, space, _, _ = CUTS[lower, upper]
    columns, rows = array_shape(cuts)
    return columns * size + (columns - 1) * space, rows * size + (rows - 1) * space


def fill(lower, upper, side):
    """Cuts of a square array that fits a square of the given side."""
    size, space, below, above = CUTS[lower, upper]
    count = int((side - 2 * max(below, above) + space) // (size + space))
    count = max(1, min(count, MOST_CUTS))
    return count * count


def pad_half(lower, upper, cuts):
    """Half the side of the larger pad around a via array."""
    width, height = array_span(lower, upper, cuts)
    _, _, below, above = CUTS[lower, upper]
    return max(width, height) / 2 + max(below, above)


# SWCORE DRAIN LANDINGS

@lru_cache(maxsize=1)
def swcore_layout():
    """Labels, free drain-bus stretches and bounding box of swcore, drawn in memory by its own script."""
    spec = importlib.util.spec_from_file_location("swcore_layout", SWCORE_LAYOUT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    cell = next(cell for cell in module.draw().cells if cell.name == "swcore")
    labels = {label.text: tuple(label.origin) for label in cell.labels}
    for port in ("DP", "DN"):
        if port not in labels:
            raise ValueError(f"swcore's layout has no {port} label")
    spans = {port: landing_span(cell, labels[port]) for port in ("DP", "DN")}
    (x0, y0), (x1, y1) = cell.bounding_box()
    return labels, spans, (x0, y0, x1, y1)


def landing_span(cell, label):
    """The stretch of the met2 bus under a label that swcore's own via2 and via3 cuts leave free."""
    x, y = label
    buses = [box for box in (polygon.bounding_box() for polygon in cell.get_polygons(layer=69, datatype=20))
             if box[0][0] <= x <= box[1][0] and box[0][1] <= y <= box[1][1]]
    if not buses:
        raise ValueError(f"swcore has no met2 under its label at {label}")
    (x0, y0), (x1, y1) = max(buses, key=lambda box: box[1][0] - box[0][0])
    size, space, _, _ = CUTS["met2", "met3"]
    left, right = x0 + BUS_MARGIN, x1 - BUS_MARGIN
    for layer in (69, 70):
        for (cx0, cy0), (cx1, cy1) in (polygon.bounding_box() for polygon in cell.get_polygons(layer=layer, datatype=44)):
            if cy1 <= y0 or cy0 >= y1 or cx1 <= x0 or cx0 >= x1:
                continue
            if cx1 <= x:
                left = max(left, cx1 + space)
            else:
                right = min(right, cx0 - space)
    if right - left < size:
        raise ValueError(f"swcore's drain bus at {label} has no room for a via")
    return left, right


def swcore_origin(parameters=DEFAULT):
    """swcore's origin in the balun's coordinates, where the coil is centred on (0, 0)."""
    _, _, (_, _, _, top) = swcore_layout()
    return 0.0, snap(-parameters.outer / 2 - parameters.swcore_offset - top)


def drain_landings(parameters=DEFAULT):
    labels, _, _ = swcore_layout()
    _, y = swcore_origin(parameters)
    return {port: (snap(labels[port][0]), snap(labels[port][1] + y)) for port in ("DP", "DN")}


# CHAINS OF CENTRE-LINE POINTS

class Chain:
    def __init__(self, winding, prefix, start, x, y, layers):
        self.winding = winding
        self.prefix = prefix
        self.nodes = [start]
        self.points = [(snap(x), snap(y))]
        self.layers = []  # of the stretch ending at each later point
        self.widths = []
        self.current = layers
        self.width = None

    def to(self, x, y, layers=None, node=None, width=None):
        self.current = layers or self.current
        self.width = width or self.width
        self.layers.append(self.current)
        self.widths.append(self.width)
        self.points.append((snap(x), snap(y)))
        self.nodes.append(node or f"{self.prefix}{len(self.nodes)}")
        return self

    def mirrored(self, winding, prefix, start, end):
        """The chain mirrored about x = 0 and walked backwards."""
        x, y = self.points[-1]
        chain = Chain(winding, prefix, start, -x, y, self.layers[-1])
        for index in range(len(self.points) - 2, -1, -1):
            x, y = self.points[index]
            chain.to(-x, y, self.layers[index], end if index == 0 else None, self.widths[index])
        return chain

    def segments(self, width):
        """The chain's segments, at the width given in to() or else at this one."""
        segments = []
        for index, layers in enumerate(self.layers):
            (x0, y0), (x1, y1) = self.points[index], self.points[index + 1]
            if x0 != x1 and y0 != y1:
                raise ValueError(f"{self.winding} runs off the axes after node {self.nodes[index]}")
            segments.append(Segment(f"{self.winding}_{index}", self.winding, self.nodes[index],
                                    self.nodes[index + 1], x0, y0, x1, y1,
                                    self.widths[index] or width, layers))
        return segments

    def vias(self, side):
        """A via stack wherever the chain changes layers."""
        vias = []
        for index in range(1, len(self.layers)):
            before, after = self.layers[index - 1], self.layers[index]
            if before != after:
                x, y = self.points[index]
                node = self.nodes[index]
                vias += stack(node, x, y, before, after, side) + stack(node, x, y, after, before, side)
        return vias


def stack(node, x, y, upper, lower, side):
    """Vias from the lowest layer of one group down to the highest of another, if it lies below."""
    top = ORDER.index(min(upper, key=ORDER.index))
    bottom = ORDER.index(max(lower, key=ORDER.index))
    vias = []
    for level in range(top, bottom, -1):
        below, above = ORDER[level - 1], ORDER[level]
        cuts = 1 if above == "rdl" else fill(below, above, side)
        vias.append(Via(f"{node}_{below}_{above}", node, snap(x), snap(y), below, above, cuts))
    return vias


def check(parameters):
    p = parameters
    if p.winding not in CHOICES:
        raise ValueError(f"unknown winding choice {p.winding}; the choices are {', '.join(CHOICES)}")
    if p.primary_turns < 3 or p.primary_turns % 2 == 0:
        raise ValueError("the primary needs an odd number of turns, at least 3, to bring its tap "
                         "out opposite DP and DN")
    if p.secondary_turns != 1:
        raise ValueError("only a one-turn secondary is drawn")
    if p.secondary_place not in ("outside", "between"):
        raise ValueError(f"unknown secondary place {p.secondary_place}; it is outside or between")
    for layer in CHOICES[p.winding]["winding"]:
        if min(p.width, p.secondary_width, p.feed_width) < WIDTH[layer] or p.spacing < SPACE[layer]:
            raise ValueError(f"a width of {min(p.width, p.secondary_width, p.feed_width)} um or spacing "
                             f"{p.spacing} um is under the {layer} rule")


# PRIMARY

def primary_half(rings, landing, over, layers, reach, turn_y, feed, turn_width):
    """Half a from its drain landing to the tap; over[k] puts crossing k on the winding layer.

    The feed rises at feed = (x, width) and widens to the turns' width where it meets the coil.
    """
    wind, under = layers["winding"], layers["underpass"]
    x, y = landing
    feed_x, feed_width = feed
    chain = Chain("primary_a", "a", "dp", x, y, ("met5",))
    chain.to(x, turn_y, width=feed_width)
    if feed_x != x:
        chain.to(feed_x, turn_y)
    chain.to(feed_x, -rings[0], wind)
    for turn, radius in enumerate(rings):
        side = -1 if turn % 2 == 0 else 1
        edge = 1 if turn % 2 == 0 else -1  # where this half turn ends
        chain.to(side * radius, -edge * radius, width=turn_width)
        chain.to(side * radius, edge * radius)
        if turn == len(rings) - 1:
            chain.to(0.0, edge * radius, node="tap")
        elif over[turn]:
            chain.to(0.0, edge * radius).to(0.0, edge * rings[turn + 1])
        else:
            middle = edge * (radius + rings[turn + 1]) / 2
            chain.to(side * reach, edge * radius)
            chain.to(side * reach, middle, under).to(-side * reach, middle)
            chain.to(-side * reach, edge * rings[turn + 1])
            chain.current = wind
    return chain


# GEOMETRY

def geometry(parameters=DEFAULT):
    p = parameters
    check(p)
    layers = CHOICES[p.winding]
    wind, under, tap_layers = layers["winding"], layers["underpass"], layers["tap"]
    w, ws, pitch = p.width, p.secondary_width, p.width + p.spacing
    beside = (w + ws) / 2 + p.spacing  # primary track to secondary track

    # A winding's via pad: a glass cut's RDL surround, or the track itself on met5.
    # A track's end reaches half its width past its last point, so the wider of the two counts.
    half = pad_half("met5", "rdl", 1) if wind == ("rdl",) else w / 2
    end = max(half, w / 2)
    reach = end + w / 2 + p.spacing  # crossing vias from the axis
    if pitch < end + w / 2 + SPACE[wind[-1]]:
        raise ValueError(f"the crossings' via pads need a turn pitch of at least "
                         f"{end + w / 2 + SPACE[wind[-1]]:.2f} um, not {pitch:.2f}")
    outside = p.secondary_place == "outside"
    if outside:
        secondary = snap(p.outer / 2 - ws / 2)
        first = secondary - beside
        rings = [snap(first - pitch * turn) for turn in range(p.primary_turns)]
    else:
        first = p.outer / 2 - w / 2
        secondary = snap(first - beside)
        rings = [snap(first)] + [snap(secondary - beside - pitch * turn) for turn in range(p.primary_turns - 1)]
    if rings[-1] < reach + half + p.spacing:
        raise ValueError(f"the inner turn, {2 * rings[-1]:.1f} um across, leaves no room for the crossings")
    landings = drain_landings(p)
    _, core_y = swcore_origin(p)
    _, spans, (_, _, _, core_y1) = swcore_layout()

    # PRIMARY
    # Each feed drops to met5 alone above swcore: RDL over its n-well would mark the well high
    # voltage, and met4 would short its gate-coupling MIMs. Half a takes the winding layer
    # through even crossings and half b through odd ones, so each half has its share of
    # underpasses.
    turn_y = snap(core_y + core_y1 + half + 3.0)
    over = [turn % 2 == 0 for turn in range(len(rings) - 1)]
    # The feeds step apart on met5 where the turns are too wide to start at the landings.
    feed_x = max(abs(landings["DP"][0]), abs(landings["DN"][0]), snap((w + p.spacing) / 2 + GRID))
    half_a = primary_half(rings, landings["DP"], over, layers, reach, turn_y,
                          (-feed_x if landings["DP"][0] < 0 else feed_x, p.feed_width), w)
    dn_x, dn_y = landings["DN"]
    half_b = primary_half(rings, (-dn_x, dn_y), [not flag for flag in over], layers, reach, turn_y,
                          (-feed_x if dn_x > 0 else feed_x, p.feed_width), w)
    half_b = half_b.mirrored("primary_b", "b", "tap", "dn")
    tap_y = rings[-1]

    # TAP AND SUPPLY
    tap = Chain("tap", "t", "tap", 0.0, tap_y, tap_layers).to(0.0, p.outer / 2, node="tap_edge")
    supply = Chain("supply", "v", "tap_edge", 0.0, p.outer / 2, tap_layers)
    supply.to(0.0, p.outer / 2 + p.tap_feed, node="ct")

    # SECONDARY
    # OUT and the cold end rise beside the supply line, with the tuning MIM between them. Outside
    # the primary, the secondary dips under the feeds at the bottom; between the outer two
    # primary turns, its ends pass under the outer turn at the top, clear of the crossing there.
    gap = w / 2 + 3.0  # from a lead to the MIM
    out_x = snap(w / 2 + 13.0)
    cold_x = snap(out_x + p.mim_side + 2 * gap)
    if outside:
        lead_y = snap(secondary + 2 * pitch)
        dip = snap(feed_x + p.feed_width / 2 + p.spacing + half)
        second = Chain("secondary", "s", "out", out_x, lead_y, wind)
        second.to(out_x, secondary, width=ws).to(-secondary, secondary).to(-secondary, -secondary)
        second.to(-dip, -secondary).to(dip, -secondary, under).to(secondary, -secondary, wind)
        second.to(secondary, secondary).to(cold_x, secondary).to(cold_x, lead_y, node="cold")
    else:
        cold_x = max(cold_x, snap(reach + 2 * half + p.spacing))
        out_x = snap(cold_x - p.mim_side - 2 * gap)
        beyond = snap(rings[0] + beside)
        lead_y = snap(beyond + 2 * pitch)
        second = Chain("secondary", "s", "out", out_x, lead_y, wind)
        second.to(out_x, beyond, width=ws).to(-cold_x, beyond).to(-cold_x, secondary, under)
        second.to(-secondary, secondary, wind).to(-secondary, -secondary).to(secondary, -secondary)
        second.to(secondary, secondary).to(cold_x, secondary).to(cold_x, beyond, under)
        second.to(cold_x, lead_y, wind, node="cold")

    # GROUND RETURN
    # Straight on from the cold end to the return switch's landing (RET) there. The secondary's
    # current returns through the ground pad beside RFOUT, so a route round the coil to swcore's
    # spine only adds loss and couples to one primary half.
    ret_y = snap(lead_y + p.ground_length)
    ground = Chain("ground", "g", "cold", cold_x, lead_y, wind)
    ground.to(cold_x, ret_y, width=ws, node="ret")

    chains = (half_a, half_b, second, ground, tap, supply)
    segments = [segment for chain in chains for segment in chain.segments(w)]
    vias = [via for chain in chains for via in chain.vias(w)]

    # PORT STACKS
    size, space, _, above = CUTS["met4", "met5"]
    across = int((w - 2 * above + space) // (size + space))
    for node, port in (("dp", "DP"), ("dn", "DN")):
        x, y = landings[port]
        size, space, _, _ = CUTS["met2", "met3"]
        left, right = spans[port]
        along = int((right - left + space) // (size + space))
        middle = snap((left + right) / 2)
        vias += [Via(f"{node}_met4_met5", node, x, y, "met4", "met5", LANDING_ROWS * across),
                 Via(f"{node}_met3_met4", node, middle, y, "met3", "met4", LANDING_ROWS * along),
                 Via(f"{node}_met2_met3", node, middle, y, "met2", "met3", LANDING_ROWS * along)]
    vias += stack("tap", 0.0, tap_y, wind, tap_layers, PORT_SIDE)
    vias += stack("out", out_x, lead_y, wind, ("met4",), PORT_SIDE)
    vias += stack("cold", cold_x, lead_y, wind, ("met3",), PORT_SIDE)
    vias += stack("ret", cold_x, ret_y, wind, ("met3",), PORT_SIDE)

    ports = {"DP": "dp", "DN": "dn", "CT": "ct", "OUT": "out", "RET": "ret"}
    capacitors = (("tune", "out", "cold", p.mim_side, p.mim_side),)
    return Geometry(tuple(segments), tuple(vias), ports, capacitors)
