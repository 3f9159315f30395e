import argparse
import dataclasses
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hunt_switch.balun_geometry import CUTS, DEFAULT, geometry, via_shape  # noqa: E402

# LAYERS
LAYERS = {"met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "met5": (72, 20), "rdl": (74, 20)}
CUT_LAYERS = {("met2", "met3"): (69, 44), ("met3", "met4"): (70, 44), ("met4", "met5"): (71, 44),
              ("met5", "rdl"): (76, 20)}
CAPM = (89, 44)
LABEL = 5  # datatype of a net label on a metal
ORDER = ("met2", "met3", "met4", "met5", "rdl")

GRID = 5  # nm
STRAP_PITCH = 4000  # nm, via4 lattice joining met4 to met5 under a strapped segment
PLATE = 200  # met3 around capm
MIM_CUT_INSET = 300  # capm edge to its first via3
MIM_STRAP = 4000  # width of the met4 and met3 straps from a MIM to its nodes
VSS_PAD = 10000  # nm, square
VSS_PAD_OFFSET = 30000  # nm from the RET landing


def nm(microns):
    return int(round(microns * 1000 / GRID)) * GRID


def box(cell, layer, x0, y0, x1, y1):
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty box on {layer}: {x0} {y0} {x1} {y1}")
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))


def bar(segment):
    """A segment's rectangle in nm: its centre line grown by half its width."""
    half = nm(segment.width / 2)
    x0, x1 = sorted((nm(segment.x0), nm(segment.x1)))
    y0, y1 = sorted((nm(segment.y0), nm(segment.y1)))
    return x0 - half, y0 - half, x1 + half, y1 + half


def grid(cell, layer, x0, y0, x1, y1, size, space):
    """Cuts of one size, centred in the box."""
    columns = (x1 - x0 + space) // (size + space)
    rows = (y1 - y0 + space) // (size + space)
    left = x0 + (x1 - x0 - columns * size - (columns - 1) * space) // 2 // GRID * GRID
    bottom = y0 + (y1 - y0 - rows * size - (rows - 1) * space) // 2 // GRID * GRID
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * (size + space), bottom + j * (size + space)
            box(cell, layer, x, y, x + size, y + size)


# PARTS

def straps(cell, segments):
    """One lattice of via4 cuts under every segment drawn on both met4 and met5."""
    size, _, below, above = CUTS["met4", "met5"]
    size, inset = nm(size), nm(max(below, above))
    centres = set()
    for segment in segments:
        if not {"met4", "met5"} <= set(segment.layers):
            continue
        x0, y0, x1, y1 = bar(segment)
        low, high = size // 2 + inset, size // 2 + inset
        for i in range(-(-(x0 + low) // STRAP_PITCH), (x1 - high) // STRAP_PITCH + 1):
            for j in range(-(-(y0 + low) // STRAP_PITCH), (y1 - high) // STRAP_PITCH + 1):
                centres.add((i * STRAP_PITCH, j * STRAP_PITCH))
    for x, y in sorted(centres):
        box(cell, CUT_LAYERS["met4", "met5"], x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def via(cell, via):
    size, space, below, above = (nm(value) for value in CUTS[via.lower, via.upper])
    columns, rows = via_shape(via)
    width, height = columns * size + (columns - 1) * space, rows * size + (rows - 1) * space
    x0, y0 = nm(via.x) - width // 2 // GRID * GRID, nm(via.y) - height // 2 // GRID * GRID
    x1, y1 = x0 + width, y0 + height
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            box(cell, CUT_LAYERS[via.lower, via.upper], x, y, x + size, y + size)
    box(cell, LAYERS[via.lower], x0 - below, y0 - below, x1 + below, y1 + below)
    box(cell, LAYERS[via.upper], x0 - above, y0 - above, x1 + above, y1 + above)


def mim(cell, width, length, top, bottom):
    """Capm centred between its two nodes, with straps to the top node on met4 and the bottom on met3."""
    cx, cy = (top[0] + bottom[0]) // 2 // GRID * GRID, (top[1] + bottom[1]) // 2 // GRID * GRID
    w, l = nm(width), nm(length)
    x0, y0 = cx - w // 2 // GRID * GRID, cy - l // 2 // GRID * GRID
    x1, y1 = x0 + w, y0 + l
    box(cell, CAPM, x0, y0, x1, y1)
    box(cell, LAYERS["met3"], x0 - PLATE, y0 - PLATE, x1 + PLATE, y1 + PLATE)
    box(cell, LAYERS["met4"], x0 + 100, y0 + 100, x1 - 100, y1 - 100)
    grid(cell, CUT_LAYERS["met3", "met4"], x0 + MIM_CUT_INSET, y0 + MIM_CUT_INSET, x1 - MIM_CUT_INSET,
         y1 - MIM_CUT_INSET, 200, 200)
    for layer, (x, y) in (("met4", top), ("met3", bottom)):
        half = MIM_STRAP // 2
        box(cell, LAYERS[layer], min(x, cx) - half, y - half, max(x, cx) + half, y + half)


def draw(parameters=DEFAULT):
    shape = geometry(parameters)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("balun")

    # WINDINGS
    position, layers_at = {}, {}
    for segment in shape.segments:
        for layer in segment.layers:
            box(cell, LAYERS[layer], *bar(segment))
        for node, x, y in ((segment.start, segment.x0, segment.y0), (segment.end, segment.x1, segment.y1)):
            position[node] = (nm(x), nm(y))
            layers_at.setdefault(node, set()).update(segment.layers)
    straps(cell, shape.segments)

    # VIAS
    for cut in shape.vias:
        via(cell, cut)
        layers_at.setdefault(cut.node, set()).update((cut.lower, cut.upper))

    # TUNING MIM
    for _, top, bottom, width, length in shape.capacitors:
        mim(cell, width, length, position[top], position[bottom])

    # PORT LABELS, ON THE LOWEST METAL AT EACH PORT
    for port, node in shape.ports.items():
        layer = min(layers_at[node], key=ORDER.index)
        x, y = position[node]
        cell.add(gdstk.Label(port, (x / 1000, y / 1000), layer=LAYERS[layer][0], texttype=LABEL))

    # VSS PAD
    # The windings' substrate capacitance returns to VSS, which no winding reaches now that the
    # ground return ends on RET, so a met3 pad beside the RET landing carries the VSS label for
    # extraction; outsw's source lands there.
    x, y = position[shape.ports["RET"]]
    box(cell, LAYERS["met3"], x + VSS_PAD_OFFSET, y - VSS_PAD // 2, x + VSS_PAD_OFFSET + VSS_PAD, y + VSS_PAD // 2)
    cell.add(gdstk.Label("VSS", ((x + VSS_PAD_OFFSET + VSS_PAD // 2) / 1000, y / 1000),
                         layer=LAYERS["met3"][0], texttype=LABEL))
    return library


def main():
    parser = argparse.ArgumentParser(description="Draw the output balun from its geometry.")
    parser.add_argument("--out", default=ROOT / "build" / "gds" / "balun.gds", type=Path)
    parser.add_argument("--winding", default=DEFAULT.winding, help="rdl or met45")
    args = parser.parse_args()
    library = draw(dataclasses.replace(DEFAULT, winding=args.winding))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
