import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hunt_switch.cells import CELLS, read_cell  # noqa: E402

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
HVI = (75, 20)
HVNTM = (125, 20)
HVTP = (78, 44)
LVTN = (125, 44)
LABEL = 5  # datatype of a net label on a metal
METALS = {1: MET1, 2: MET2, 3: MET3, 4: MET4}

# CUTS: size, space and the enclosure kept on every side (nm)
CUTS = {
    LICON: (170, 170, 0),
    MCON: (170, 190, 0),
    VIA1: (150, 170, 85),
    VIA2: (200, 200, 85),
    VIA3: (200, 200, 90),
}
VIAS = {1: VIA1, 2: VIA2, 3: VIA3}  # cut above each metal

# RULES USED BELOW (nm)
GRID = 5
RING = 290  # tap band of a guard ring
IMPLANT = 125  # select enclosure of diffusion and tap
WELL = 180  # nwell enclosure of diffusion and tap
HV = 185  # hvi and hvntm enclosure
VT = 180  # hvtp and lvtn enclosure
ENDCAP = 130
BAR_GAP = 250  # diffusion to gate bar
BAR = 450  # gate bar poly and li height
BAR_METAL = 500
PLATE = 200  # met3 around capm
PLATE_GAP = 1500  # bottom plate to unrelated met3 (capm.2b asks 1.2 um from capm grown by 0.14)
STRIPE = 260  # source and drain met1 and met2 width
SPINE = 1000  # half width of the VSS spine on the axis
BUS = 1000  # drain bus height
STRAP = 2000  # width of a driver output's climb to its top plate


def nm(microns):
    return int(round(microns * 1000 / GRID)) * GRID


def snap(value):
    return int(math.floor(value / GRID)) * GRID


# DRAWING

class Sketch:
    """Rectangles in nm, drawn at x or mirrored to -x."""

    def __init__(self, cell, side=1):
        self.cell = cell
        self.side = side

    def box(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty box on {layer}: {x0} {y0} {x1} {y1}")
        if self.side < 0:
            x0, x1 = -x1, -x0
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, x0, y0, x1, y1, margin=None):
        """As many cuts as fit in the box, less the enclosure, centred."""
        size, space, default = CUTS[layer]
        across, along = margin or (default, default)
        x0, y0, x1, y1 = x0 + across, y0 + along, x1 - across, y1 - along
        columns = (x1 - x0 + space) // (size + space)
        rows = (y1 - y0 + space) // (size + space)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for a cut on {layer}: {x0} {y0} {x1} {y1}")
        left = x0 + snap((x1 - x0 - columns * size - (columns - 1) * space) / 2)
        bottom = y0 + snap((y1 - y0 - rows * size - (rows - 1) * space) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def stack(self, low, high, x0, y0, x1, y1):
        """Metals low to high over one box, joined by every via between them."""
        for level in range(low, high + 1):
            self.box(METALS[level], x0, y0, x1, y1)
            if level < high:
                self.cuts(VIAS[level], x0, y0, x1, y1)

    def label(self, level, text, x, y):
        self.cell.add(gdstk.Label(text, (self.side * x / 1000, y / 1000),
                                  layer=METALS[level][0], texttype=LABEL))


def ring(sketch, x0, y0, x1, y1, well_tap):
    """Guard ring of tap, li and met1 just outside the box."""
    sides = [(x0 - RING, y0 - RING, x1 + RING, y0), (x0 - RING, y1, x1 + RING, y1 + RING),
             (x0 - RING, y0, x0, y1), (x1, y0, x1 + RING, y1)]
    implant = NSDM if well_tap else PSDM
    for n, (a, b, c, d) in enumerate(sides):
        sketch.box(TAP, a, b, c, d)
        sketch.box(MET1, a, b, c, d)
        sketch.box(implant, a - IMPLANT, b - IMPLANT, c + IMPLANT, d + IMPLANT)
        # the corners' cuts belong to the bottom and top sides
        if n < 2:
            sketch.box(LI, a + 60, b + 60, c - 60, d - 60)
            sketch.cuts(LICON, a + 200, b + 60, c - 200, d - 60)
            sketch.cuts(MCON, a + 200, b + 60, c - 200, d - 60)
        else:
            sketch.box(LI, a + 60, b - RING + 60, c - 60, d + RING - 60)
            sketch.cuts(LICON, a + 60, b + 200, c - 60, d - 200)
            sketch.cuts(MCON, a + 60, b + 200, c - 60, d - 200)


# DEVICES

@dataclass
class Flavour:
    channel: str  # "n" or "p"
    thick: bool
    threshold: tuple | None  # hvtp or lvtn


def flavour(model):
    name = model.removeprefix("sky130_fd_pr__")
    known = {"nfet_01v8": ("n", False, None), "nfet_01v8_lvt": ("n", False, LVTN),
             "pfet_01v8": ("p", False, None), "pfet_01v8_hvt": ("p", False, HVTP),
             "pfet_01v8_lvt": ("p", False, LVTN), "nfet_g5v0d10v5": ("n", True, None)}
    if name not in known:
        raise SystemExit(f"swcore.py draws no {model}")
    return Flavour(*known[name])


@dataclass
class Row:
    """A finger row: diffusion from (x, y), gates bused on top, dummies at both ends. Instances
    in `joined` continue the row after the first, each with its own gate bar."""

    instance: object
    dummies: int = 0
    x: int = 0
    y: int = 0
    joined: tuple = ()

    def __post_init__(self):
        device = self.instance
        self.segments = (device, *self.joined)
        self.counts = [int(segment.number("nf", 1)) for segment in self.segments]
        self.kind = flavour(device.model)
        self.fingers = sum(self.counts)
        self.width = nm(device.number("w") / self.counts[0])
        self.length = nm(device.number("l"))
        for segment, count in zip(self.segments[1:], self.counts[1:]):
            if (flavour(segment.model) != self.kind or nm(segment.number("w") / count) != self.width
                    or nm(segment.number("l")) != self.length):
                raise SystemExit(f"{segment.name} has other fingers than {device.name}, so it "
                                 "cannot share its row")
        self.contact = 290 if self.kind.thick else 330  # source or drain between gates
        self.to_tap = 500 if self.kind.thick else 400
        self.below = 1100 if self.dummies else 500  # diffusion to the ring under it
        self.above = BAR_GAP + BAR_METAL + 350

    @property
    def pitch(self):
        return self.length + self.contact

    @property
    def gates(self):
        return self.fingers + 2 * self.dummies

    @property
    def span(self):
        return self.gates * self.pitch + self.contact

    def stripe(self, j):
        return self.x + j * self.pitch + self.contact // 2

    def role(self, j):
        inner = j - self.dummies
        if inner < 0 or inner > self.fingers:
            return "outer"
        return "source" if inner % 2 == 0 else "drain"

    def inner_box(self):
        """The box that the guard ring encloses."""
        return (self.x - self.to_tap, self.y - self.below,
                self.x + self.span + self.to_tap, self.y + self.width + self.above)

    def ring_box(self):
        x0, y0, x1, y1 = self.inner_box()
        return x0 - RING, y0 - RING, x1 + RING, y1 + RING

    def centres(self, segment=0):
        """Middles of the first and last gate that a segment's bar joins."""
        before = self.dummies + sum(self.counts[:segment])
        first = self.x + self.contact + before * self.pitch + self.length // 2
        return first, first + (self.counts[segment] - 1) * self.pitch

    def bar(self, segment=0):
        """A segment's gate bar, its met1."""
        first, last = self.centres(segment)
        top = self.y + self.width + BAR_GAP
        return first - 165, top, last + 165, top + BAR_METAL

    def draw(self, sketch):
        x, y, w = self.x, self.y, self.width
        sketch.box(DIFF, x, y, x + self.span, y + w)
        grow = HV if self.kind.thick else IMPLANT
        sketch.box(NSDM if self.kind.channel == "n" else PSDM,
                   x - IMPLANT, y - IMPLANT, x + self.span + IMPLANT, y + w + IMPLANT)
        if self.kind.thick:
            sketch.box(HVNTM, x - grow, y - grow, x + self.span + grow, y + w + grow)
        if self.kind.threshold:
            sketch.box(self.kind.threshold, x - VT, y - VT, x + self.span + VT, y + w + VT)

        # sources and drains
        for j in range(self.gates + 1):
            c = self.stripe(j)
            sketch.box(LI, c - 85, y + 40, c + 85, y + w - 40)
            sketch.cuts(LICON, c - 85, y + 120, c + 85, y + w - 120)
            sketch.cuts(MCON, c - 85, y + 120, c + 85, y + w - 120)
            bottom = y if self.role(j) == "drain" else y - self.below - RING // 2
            sketch.box(MET1, c - STRIPE // 2, bottom, c + STRIPE // 2, y + w)

        # gates, the dummies tied down to the ring under the row
        bar = self.bar()
        for k in range(self.gates):
            left = x + self.contact + k * self.pitch
            if self.dummies <= k < self.gates - self.dummies:
                sketch.box(POLY, left, y - ENDCAP, left + self.length, bar[1] + BAR)
                middle = left + self.length // 2
                sketch.box(LICON, middle - 85, bar[1] + 140, middle + 85, bar[1] + 310)
                sketch.box(MCON, middle - 85, bar[1] + 140, middle + 85, bar[1] + 310)
            else:
                middle = left + self.length // 2
                sketch.box(POLY, left, y - 700, left + self.length, y + w + ENDCAP)
                sketch.box(LICON, middle - 85, y - 600, middle + 85, y - 430)
                sketch.box(NPC, middle - 185, y - 700, middle + 185, y - 330)
                sketch.box(LI, middle - 85, y - 700, middle + 85, y - 330)
                sketch.box(MCON, middle - 85, y - 600, middle + 85, y - 430)
        if self.dummies:
            x0, y0, x1, _ = self.inner_box()
            sketch.box(MET1, x0, y0, x1, y - 330)
        half_gate = self.length // 2
        for segment in range(len(self.segments)):
            first, last = self.centres(segment)
            sketch.box(POLY, first - max(half_gate, 145), bar[1], last + max(half_gate, 145),
                       bar[1] + BAR)
            sketch.box(NPC, first - 185, bar[1] + 40, last + 185, bar[1] + 410)
            sketch.box(LI, first - 165, bar[1], last + 165, bar[1] + BAR)
            sketch.box(MET1, *self.bar(segment))

    def drains_down(self, sketch, bottom):
        """Each drain on met2 from its finger down to a bus that starts at `bottom`."""
        for j in range(self.gates + 1):
            if self.role(j) == "drain":
                c = self.stripe(j)
                sketch.box(MET2, c - STRIPE // 2, bottom, c + STRIPE // 2, self.y + self.width)
                sketch.cuts(VIA1, c - STRIPE // 2, self.y, c + STRIPE // 2, self.y + self.width,
                            margin=(55, 85))

    def drain_span(self):
        drains = [self.stripe(j) for j in range(self.gates + 1) if self.role(j) == "drain"]
        return drains[0] - STRIPE // 2, drains[-1] + STRIPE // 2


def mim(sketch, instance, x, y):
    """Capm with its lower left corner at (x, y) and the top plate on met4; returns the capm box."""
    w, l = nm(instance.number("w")), nm(instance.number("l"))
    sketch.box(CAPM, x, y, x + w, y + l)
    sketch.box(MET4, x + 100, y + 100, x + w - 100, y + l - 100)
    sketch.cuts(VIA3, x + 300, y + 300, x + w - 300, y + l - 300)
    return x, y, x + w, y + l


# ONE HALF

def half(cell, core, side, names, nets):
    """One switch with its drivers, coupling MIMs and shunt stack, drawn outward from the axis."""
    sketch = Sketch(cell, side)
    segments = names["segments"]
    first, *rest = (core.instance(segment["switch"]) for segment in segments)
    switch = Row(first, dummies=1, joined=tuple(rest))
    top_shunt, bottom_shunt = (core.instance(name) for name in names["shunt"])

    # SHUNT STACK
    # The lower MIM's bottom plate is VSS and meets its twin's on the axis.
    inner = mim(sketch, bottom_shunt, 1500, 0)
    gap = 1000 + PLATE_GAP + PLATE
    outer = mim(sketch, top_shunt, inner[2] + gap, 0)
    sketch.box(MET3, 0, -PLATE, inner[2] + PLATE, inner[3] + PLATE)
    sketch.box(MET3, outer[0] - 1000, -PLATE, outer[2] + PLATE, outer[3] + PLATE)
    sketch.cuts(VIA3, outer[0] - 1000, 300, outer[0] - 400 + 90, outer[3] - 300)
    sketch.box(MET4, inner[0] + 100, inner[1] + 100, outer[0] - 335, inner[3] - 100)
    sketch.label(4, nets["middle"], (inner[0] + inner[2]) // 2, (inner[1] + inner[3]) // 2)

    # DRAIN BUS
    bus = max(inner[3], outer[3]) + 140 + PLATE_GAP
    switch.x = SPINE - 100 + RING + switch.to_tap
    switch.y = bus + BUS + 300 + RING + switch.below
    x0, x1 = switch.drain_span()
    sketch.box(MET2, x0, bus, x1, bus + BUS)
    landing = (outer[0] + 1000, bus, min(outer[2] - 1000, x1), bus + BUS)
    sketch.stack(2, 4, *landing)
    sketch.box(MET4, landing[0], outer[3] - 300, landing[2], landing[3])
    sketch.label(2, nets["drain"], (x0 + x1) // 2, bus + BUS // 2)

    # SWITCH
    switch.draw(sketch)
    switch.drains_down(sketch, bus)
    ring(sketch, *switch.inner_box(), well_tap=False)
    rx0, ry0, rx1, ry1 = switch.ring_box()
    sketch.box(HVI, rx0 - HV, ry0 - HV, rx1 + HV, ry1 + HV)
    bars = [switch.bar(k) for k in range(len(segments))]

    # GATE COUPLING
    # The MIMs stand side by side, each rising from its own bar, and start the unrelated-met3 gap
    # above the bars and that far apart. A bar is met1 along its length and takes met2 and met3
    # only under its riser, because a full stack adds gate capacitance to the substrate and
    # carries no current.
    base = max(ry1 + 600, bars[0][3] + 140 + PLATE_GAP)
    left = 1500
    plates = []
    for bar, segment, net in zip(bars, segments, nets["segments"]):
        plate = mim(sketch, core.instance(segment["gate_mim"]), left, base)
        riser = (max(bar[0], plate[0] - PLATE), bar[1], min(bar[2], plate[2] + PLATE), base)
        if riser[2] - riser[0] < 1000:
            raise SystemExit(f"{segment['gate_mim']} stands too far out to reach its gate bar")
        sketch.box(MET3, *riser)
        sketch.stack(1, 3, riser[0], bar[1], riser[2], bar[3])
        sketch.box(MET3, plate[0] - PLATE, plate[1] - PLATE, plate[2] + PLATE, plate[3] + PLATE)
        sketch.label(3, net["gate"], (riser[0] + riser[2]) // 2, (bar[1] + ry1) // 2)
        plates.append(plate)
        left = plate[2] + 140 + PLATE_GAP + PLATE

    # LAST DRIVERS
    # Each stands over its own MIM. The first one's substrate ring meets the spine, and the
    # others reach it through a met1 strap under the output buses.
    output = max(plate[3] for plate in plates) + 140 + PLATE_GAP
    drivers = []
    for segment, plate in zip(segments, plates):
        lower = Row(core.instance(segment["driver_n"]))
        upper = Row(core.instance(segment["driver_p"]))
        start = plate[0] if drivers else SPINE - 100
        lower.x = start + RING + lower.to_tap
        upper.x = lower.ring_box()[2] + 1500 + RING + upper.to_tap
        if drivers and drivers[-1][1].ring_box()[2] + WELL + 1500 > lower.ring_box()[0]:
            raise SystemExit(f"the driver of {segment['gate_mim']} runs into the one before it")
        drivers.append((lower, upper))
    # every gate bar at one height
    top = output + BUS + 300 + RING + max(row.below + row.width for pair in drivers for row in pair)

    wells = []
    for (lower, upper), plate, segment, net in zip(drivers, plates, segments, nets["segments"]):
        for row in (lower, upper):
            row.y = top - row.width
            row.draw(sketch)
            row.drains_down(sketch, output)
        ring(sketch, *lower.inner_box(), well_tap=False)
        ring(sketch, *upper.inner_box(), well_tap=True)
        wx0, wy0, wx1, wy1 = upper.ring_box()
        sketch.box(NWELL, wx0 - WELL, wy0 - WELL, wx1 + WELL, wy1 + WELL)
        wells.append(upper.ring_box())
        x0, x1 = lower.drain_span()[0], upper.drain_span()[1]
        if x0 < plate[0] + 100 or x1 > plate[2] - 100:
            raise SystemExit(f"the driver of {segment['gate_mim']} overhangs its top plate")

        # driver output
        # The bus is met2 alone and climbs to the top plate through one narrow strap, which keeps
        # the output's capacitance to the substrate small.
        sketch.box(MET2, x0, output, x1, output + BUS)
        middle = (x0 + x1) // 2
        strap = (middle - STRAP // 2, output, middle + STRAP // 2, output + BUS)
        sketch.stack(2, 4, *strap)
        sketch.box(MET4, strap[0], plate[3] - 300, strap[2], output + BUS)
        sketch.label(2, net["driver"], middle, output + BUS // 2)

        # driver input
        for row in (lower, upper):
            sketch.stack(1, 2, *row.bar())
        low_bar, high_bar = lower.bar(), upper.bar()
        sketch.box(MET2, low_bar[2] - 500, low_bar[1], high_bar[0] + 500, low_bar[3])
        sketch.label(2, net["input"], (low_bar[2] + high_bar[0]) // 2, (low_bar[1] + low_bar[3]) // 2)

        # substrate ring to the spine
        sx0, sy0 = lower.ring_box()[:2]
        if sx0 > SPINE:
            sketch.box(MET1, SPINE - 100, output - 1300, sx0 + 1000, output - 300)
            sketch.box(MET1, sx0, output - 1300, sx0 + 1000, sy0 + RING)

    return {"top": max(row.ring_box()[3] for pair in drivers for row in pair), "wells": wells,
            "shunt": inner}


# TOP

# the active segment first, next to the axis
HALVES = (
    (-1, {"segments": ({"switch": "xswp", "driver_n": "xdpn", "driver_p": "xdpp", "gate_mim": "xccp"},
                       {"switch": "xswps", "driver_n": "xdpns", "driver_p": "xdpps",
                        "gate_mim": "xccps"}),
          "shunt": ("xshp1", "xshp2")}),
    (1, {"segments": ({"switch": "xswn", "driver_n": "xdnn", "driver_p": "xdnp", "gate_mim": "xccn"},
                      {"switch": "xswns", "driver_n": "xdnns", "driver_p": "xdnps",
                       "gate_mim": "xccns"}),
         "shunt": ("xshn1", "xshn2")}),
)


def nets_of(core, names):
    """Label texts, with ports spelled as in the .subckt line."""

    def spelled(net):
        return net.upper() if net in core.ports else net

    first = names["segments"][0]
    switch = core.instance(first["switch"])
    nets = {"drain": switch.nodes[0], "ground": switch.nodes[2],
            "middle": core.instance(names["shunt"][0]).nodes[1],
            "supply": core.instance(first["driver_p"]).nodes[2]}
    nets = {key: spelled(net) for key, net in nets.items()}
    nets["segments"] = []
    for segment in names["segments"]:
        driver = core.instance(segment["driver_n"])
        nets["segments"].append({"gate": spelled(core.instance(segment["switch"]).nodes[1]),
                                 "driver": spelled(driver.nodes[0]),
                                 "input": spelled(driver.nodes[1])})
    return nets


def draw(folder=CELLS):
    core = read_cell("swcore", folder)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("swcore")
    nets = [nets_of(core, names) for _, names in HALVES]
    halves = [half(cell, core, side, names, net) for (side, names), net in zip(HALVES, nets)]
    axis = Sketch(cell)
    top = max(h["top"] for h in halves)

    # VSS SPINE
    # It joins every substrate ring and the shunt stacks' bottom plates.
    axis.box(MET1, -SPINE, 0, SPINE, top)
    shunt = halves[0]["shunt"]
    axis.stack(1, 3, -SPINE + 100, shunt[1] + 500, SPINE - 100, shunt[3] - 500)
    axis.label(1, nets[0]["ground"], 0, top // 2)

    # VDD STRAP
    strap = top + 600
    for side, h in zip((-1, 1), halves):
        for x0, _, x1, y1 in h["wells"]:
            Sketch(cell, side).box(MET1, x0, y1 - RING, x1, strap + 1000)
    left = -max(well[2] for well in halves[0]["wells"])
    right = max(well[2] for well in halves[1]["wells"])
    axis.box(MET1, left, strap, right, strap + 1000)
    axis.label(1, nets[0]["supply"], 0, strap + 500)
    return library


def main():
    parser = argparse.ArgumentParser(description="Draw swcore from its SPICE cell.")
    parser.add_argument("--cells", default=CELLS, type=Path, help="folder of the SPICE cells")
    parser.add_argument("--out", default=ROOT / "build" / "gds" / "swcore.gds", type=Path)
    args = parser.parse_args()
    library = draw(args.cells)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
