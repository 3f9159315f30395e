import argparse
import dataclasses
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))

from hunt_switch.cells import CELLS, read_cell  # noqa: E402
from swcore import (  # noqa: E402
    BAR_GAP, BAR_METAL, GRID, HV, HVI, IMPLANT, LI, LICON, MCON, MET1, MET2, MET3, MET4, NPC, PLATE,
    PLATE_GAP, POLY, PSDM, RING, STRIPE, TAP, VIA1, Row, Sketch, mim, nm, snap)

ROWS = 4  # finger rows, two pairs that each share a drain bus
STRIP = 2000  # height of a VSS tap strip
SIDE = 2000  # width of the VSS bands at both ends of the strips
GATE_ROOM = 2000  # diffusion to the left tap band, which the gate column uses
BUS = 3000  # drain bus height
BUS_GAP = 400  # gate bar to drain bus
VIA_LENGTH = 1000  # via1 at the top of each drain finger
RESISTOR_GAP = 3000  # switch's HVI to the bias resistor
MIM_GAP = 2000  # between MIMs, and from the resistor to the bottom plate

# POLY RESISTOR (nm)
POLYRES = (66, 13)
RPM = (86, 20)
HEAD = 2000  # licon slot along the resistor, the only length the kit allows
SLOT = 190  # licon slot across the resistor
SLOT_SPACE = 350
HEAD_END = 80  # poly beyond the slot


class Frame(Sketch):
    """Rectangles mirrored about y = 0 when flipped, then moved up by `offset`."""

    def __init__(self, cell, offset=0, flip=False):
        super().__init__(cell)
        self.offset = offset
        self.flip = flip

    def box(self, layer, x0, y0, x1, y1):
        if self.flip:
            y0, y1 = -y1, -y0
        super().box(layer, x0, y0 + self.offset, x1, y1 + self.offset)

    def label(self, level, text, x, y):
        super().label(level, text, x, (-y if self.flip else y) + self.offset)


def tap(sketch, x0, y0, x1, y1):
    """P+ tap with li and met1 over it; the caller places the cuts."""
    sketch.box(TAP, x0, y0, x1, y1)
    sketch.box(PSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    sketch.box(LI, x0 + 60, y0 + 60, x1 - 60, y1 - 60)
    sketch.box(MET1, x0, y0, x1, y1)


# SWITCH

def drains_up(sketch, row, bus):
    """Each drain on met2 from the top of its finger over the gate bar to the bus."""
    for j in range(row.gates + 1):
        if row.role(j) == "drain":
            c = row.stripe(j)
            top = row.y + row.width
            sketch.box(MET2, c - STRIPE // 2, top - VIA_LENGTH, c + STRIPE // 2, bus + BUS // 2)
            sketch.cuts(VIA1, c - STRIPE // 2, top - VIA_LENGTH, c + STRIPE // 2, top, margin=(55, 85))


def finger_row(instance):
    """One of the ROWS rows, with its share of the switch's width and fingers."""
    fingers = instance.number("nf")
    if fingers % ROWS:
        raise SystemExit(f"{instance.name}: {fingers:g} fingers do not split into {ROWS} rows")
    share = dict(instance.parameters, w=instance.number("w") / ROWS, nf=fingers / ROWS)
    return Row(dataclasses.replace(instance, parameters=share))


def switch(cell, device):
    """Two pairs of rows that mirror about their drain buses, in one ring of tap."""
    row = finger_row(device)
    row.x = SIDE + GATE_ROOM
    row.y = STRIP + row.below
    left, right = row.x - GATE_ROOM, row.x + row.span + row.to_tap
    column = (row.x - 1700, row.x - 500)
    bus = row.y + row.width + BAR_GAP + BAR_METAL + BUS_GAP
    axis = bus + BUS // 2
    pitch = 2 * axis - STRIP
    pairs = ROWS // 2
    top = pairs * pitch + STRIP
    drains = row.drain_span()

    sketch = Sketch(cell)
    bar = row.bar()
    for k in range(pairs):
        for frame in (Frame(cell, k * pitch), Frame(cell, 2 * axis + k * pitch, flip=True)):
            row.draw(frame)
            drains_up(frame, row, bus)
            frame.box(MET1, column[0], bar[1], bar[2], bar[3])
            frame.stack(1, 2, column[0], bar[1], column[1], bar[3])
        sketch.stack(2, 4, drains[0], bus + k * pitch, drains[1], bus + BUS + k * pitch)

    # VSS STRIPS AND TAP BANDS
    # Each strip carries its rows' source current out to the bands at both ends, on met1 to
    # met3, and met3 alone over the gate column.
    for k in range(pairs + 1):
        y = k * pitch
        tap(sketch, left - RING, y, right + SIDE, y + STRIP)
        sketch.cuts(LICON, left + 200, y + 200, right - 200, y + STRIP - 200)
        sketch.cuts(MCON, left + 200, y + 200, right - 200, y + STRIP - 200)
        sketch.stack(1, 3, column[1] + 300, y, right, y + STRIP)
        sketch.box(MET3, left, y, column[1] + 300, y + STRIP)
    for x0, x1 in ((left - RING, left), (right, right + SIDE)):
        tap(sketch, x0, 0, x1, top)
    for k in range(pairs):
        y0, y1 = k * pitch + STRIP + 200, (k + 1) * pitch - 200
        sketch.cuts(LICON, left - RING + 60, y0, left - 60, y1)
        sketch.cuts(LICON, right + 200, y0, right + SIDE - 200, y1)
        sketch.cuts(MCON, right + 200, y0, right + SIDE - 200, y1)
    sketch.stack(1, 3, left - SIDE, 0, left, top)
    sketch.stack(1, 3, right, 0, right + SIDE, top)
    sketch.box(HVI, left - RING - HV, -HV, right + SIDE + HV, top + HV)

    # GATE COLUMN
    sketch.box(MET2, column[0], 0, column[1], top + 1000)

    # RETURN PLANE
    # Slotted over each inner strip, whose met3 would otherwise add about 10 fF to the off
    # switch, and joined across the slot at both ends of the drain span.
    for k in range(pairs):
        low = bus if k == 0 else k * pitch + STRIP + 1000
        high = bus + k * pitch + BUS if k == pairs - 1 else (k + 1) * pitch - 1000
        sketch.box(MET4, drains[0], low, drains[1], high)
    for k in range(1, pairs):
        for x in (drains[0], drains[1] - BUS):
            sketch.box(MET4, x, k * pitch - 1000, x + BUS, k * pitch + STRIP + 1000)

    return {"bus": (bus, bus + BUS), "drains": drains, "column": column, "right": right + SIDE,
            "top": top}


# BIAS RESISTOR

def resistor(cell, device, left, y):
    """Vertical res_high_po whose rpm starts at `left`, with its body from y up.

    Returns the met1 of its lower and upper heads, and the rpm's right edge."""
    sketch = Sketch(cell)
    width, length = nm(device.number("w")), nm(device.number("l"))
    grow = max(200, snap((1270 - width) / 2) + GRID)  # rpm is at least 1.27 um wide
    x0 = left + grow
    x1, x = x0 + width, x0 + snap(width / 2)
    y0, y1 = y - HEAD - HEAD_END, y + length + HEAD + HEAD_END
    sketch.box(POLY, x0, y0, x1, y1)
    sketch.box(POLYRES, x0, y, x1, y + length)
    sketch.box(PSDM, x0 - 110, y0 - 110, x1 + 110, y1 + 110)
    sketch.box(NPC, x0 - 95, y0 - 95, x1 + 95, y1 + 95)
    sketch.box(RPM, left, y0 - 200, x1 + grow, y1 + 200)

    # CONTACT HEADS
    slots = max(1, (width - 2 * 80 + SLOT_SPACE) // (SLOT + SLOT_SPACE))
    first = x - snap((slots * SLOT + (slots - 1) * SLOT_SPACE) / 2)
    heads = []
    for bottom in (y - HEAD, y + length):
        for i in range(slots):
            left = first + i * (SLOT + SLOT_SPACE)
            sketch.box(LICON, left, bottom, left + SLOT, bottom + HEAD)
        sketch.box(LI, x0, bottom - HEAD_END, x1, bottom + HEAD + HEAD_END)
        sketch.cuts(MCON, x0, bottom, x1, bottom + HEAD)
        head = (x0, bottom - 55, x1, bottom + HEAD + 55)
        sketch.box(MET1, *head)
        heads.append(head)
    return heads[0], heads[1], x1 + grow


# DC BLOCK

def blocking(cell, capacitors, x, y):
    """MIMs in a square, top plates joined on met4 and bottom plates on one met3 plate."""
    sketch = Sketch(cell)
    across = max(1, round(len(capacitors) ** 0.5))
    plates = []
    for n, device in enumerate(capacitors):
        column, row = n % across, n // across
        step_x = nm(device.number("w")) + MIM_GAP
        step_y = nm(device.number("l")) + MIM_GAP
        plates.append(mim(sketch, device, x + column * step_x, y + row * step_y))
    x0, y0 = min(p[0] for p in plates), min(p[1] for p in plates)
    x1, y1 = max(p[2] for p in plates), max(p[3] for p in plates)
    sketch.box(MET3, x0 - PLATE, y0 - PLATE_GAP, x1 + PLATE, y1 + PLATE)
    sketch.box(MET4, x0 + 100, y0 + 100, x1 - 100, y1 - 100)
    return x0, y0, x1, y1


# TOP

def draw(folder=CELLS):
    outsw = read_cell("outsw", folder)
    ports = {net: net.upper() for net in outsw.ports}  # spelled as in the .subckt line

    def name(net):
        return ports.get(net, net)

    device = outsw.instance("xret")
    bias = outsw.instance("xrbias")
    capacitors = [item for item in outsw.instances.values()
                  if item.model == "sky130_fd_pr__cap_mim_m3_1"]
    drain, gate, source = (name(net) for net in device.nodes[:3])
    if name(bias.nodes[0]) != drain:
        raise SystemExit(f"{bias.name} does not start at the switch's drain {drain}")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("outsw")
    sketch = Sketch(cell)
    core = switch(cell, device)

    # RESISTOR BESIDE THE TAP BAND
    # Its lower head meets the return plane at the first bus, so the body runs up past the switch.
    bus = core["bus"]
    lower, upper, edge = resistor(cell, bias, core["right"] + HV + RESISTOR_GAP,
                                  (bus[0] + bus[1] + HEAD) // 2)
    sketch.stack(1, 4, *lower)
    sketch.box(MET4, core["drains"][0], bus[0], lower[2], bus[1])

    # DC BLOCK BESIDE THE RESISTOR
    block = blocking(cell, capacitors, edge + MIM_GAP + PLATE, PLATE_GAP)

    # PORTS
    top_plate, bottom_plate = (name(net) for net in capacitors[0].nodes)
    labels = [
        (4, drain, (core["drains"][0] + core["drains"][1]) // 2, (bus[0] + bus[1]) // 2),
        (2, gate, sum(core["column"]) // 2, core["top"] + 500),
        (3, source, core["right"] - SIDE // 2, core["top"] // 2),
        (1, name(bias.nodes[1]), (upper[0] + upper[2]) // 2, (upper[1] + upper[3]) // 2),
        (4, top_plate, (block[0] + block[2]) // 2, (block[1] + block[3]) // 2),
        (3, bottom_plate, (block[0] + block[2]) // 2, block[1] - PLATE_GAP // 2),
    ]
    for level, text, x, y in labels:
        sketch.label(level, text, x, y)
    return library


def main():
    parser = argparse.ArgumentParser(description="Draw outsw from its SPICE cell.")
    parser.add_argument("--cells", default=CELLS, type=Path, help="folder of the SPICE cells")
    parser.add_argument("--out", default=ROOT / "build" / "gds" / "outsw.gds", type=Path)
    args = parser.parse_args()
    library = draw(args.cells)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
