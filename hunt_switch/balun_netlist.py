"""SPICE subcircuit of the drawn balun, from its winding geometry."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from hunt_switch.inductance import (KIT_RESISTOR, SUBSTRATE, VIA_PARAMETER, InductanceError,
                                    ac_factors, capacitances, check_geometry, kit_resistance,
                                    section_matrix, split_sections, via_owner)

COMMAND = "python3 -m hunt_switch.balun_netlist --out cells/balun.spice"
PORTS = ("DP", "DN", "CT", "OUT", "RET", "VSS")  # VSS is the substrate, not a drawn port
SECTIONS = {"primary_a": 3, "primary_b": 3, "tap": 1, "secondary": 3, "supply": 1, "ground": 1}
TITLES = {"primary_a": "PRIMARY, DP HALF", "primary_b": "PRIMARY, DN HALF", "tap": "CENTER TAP",
          "secondary": "SECONDARY", "supply": "SUPPLY FEED", "ground": "GROUND RETURN"}


def node_names(geometry):
    """Netlist name of every geometry node: the port name on a port, else the node's own name."""
    names = {}
    ports = {node: port for port, node in geometry.ports.items()}
    taken = {port.lower() for port in PORTS}
    for segment in geometry.segments:
        for node in (segment.start, segment.end):
            if node in names:
                continue
            if node in ports:
                names[node] = ports[node]
                continue
            # inner nodes of a section hold a double underscore, which no geometry node keeps
            name = re.sub(r"_+", "_", re.sub(r"\W", "_", node)).lower()
            while name in taken:
                name = "n_" + name
            taken.add(name)
            names[node] = name
    return names


def section_weights(geometry, sections):
    """Where each geometry node's capacitance goes: itself at a section end, else half to either end."""
    weights = {}
    for section in sections:
        for node in (section.start, section.end):
            weights[node] = {node: 1.0}
    for section in sections:
        for index in section.segments:
            segment = geometry.segments[index]
            for node in (segment.start, segment.end):
                weights.setdefault(node, {section.start: 0.5, section.end: 0.5})
    return weights


def number(value):
    return f"{value:.6g}"


def rdl_expression(kind, key):
    """RDL sheet or glass-cut resistance, a quadratic in the kit's met5 sheet resistance."""
    levels = ("low", "nom", "high")
    metal = [kit_resistance()["sheet"]["met5", level] for level in levels]
    value = [kit_resistance()[kind][key, level] for level in levels]
    c2, c1, c0 = np.polyfit(metal, value, 2)
    x = "sw_sky130_fd_pr__res_generic_m5_rs"
    return f"{c0:.6g}{c1:+.6g}*{x}{c2:+.6g}*{x}*{x}"


def resistor_chain(geometry, section, factors, owner, names):
    """Series resistors of a section, from its inductor's inner node to its end node."""
    runs = []
    for index in section.segments:
        segment = geometry.segments[index]
        key = (segment.layers, segment.width)
        if runs and runs[-1][0] == key:
            runs[-1][1].append(index)
        else:
            runs.append((key, [index]))
    vias = [via for via in geometry.vias if owner[via.name] in section.segments]
    steps = len(runs) + len(vias)
    lines = []
    node = f"{section.name}__l"
    for step, ((layers, width), members) in enumerate(runs, 1):
        after = names[section.end] if step == steps else f"{section.name}__{step}"
        for layer in layers:
            length = sum(geometry.segments[index].length * factors[index][layer] for index in members)
            label = f"r{section.name}_{step}{layer}"
            if layer in KIT_RESISTOR:
                # w and l in um: the kit sets option scale = 1u
                lines.append(f"{label} {node} {after} {KIT_RESISTOR[layer]} w={number(width)} l={number(length)}")
            else:
                tc1, tc2, _ = kit_resistance()["tc"][layer]
                value = f"{{rdl_sheet*{number(length / width)}}}"
                lines.append(f"{label} {node} {after} {value} tc1={tc1:g} tc2={tc2:g}")
        node = after
    for step, via in enumerate(vias, len(runs) + 1):
        after = names[section.end] if step == steps else f"{section.name}__{step}"
        tc1, tc2, _ = kit_resistance()["tc"][via.lower, via.upper]
        if (via.lower, via.upper) in VIA_PARAMETER:
            value = f"{{{VIA_PARAMETER[via.lower, via.upper]}/{via.cuts}}}"
        else:
            value = f"{{rdl_cut/{via.cuts}}}"
        cuts = f"{via.cuts} cut" + ("s" if via.cuts > 1 else "")
        lines.append(f"rv{section.name}_{step} {node} {after} {value} tc1={tc1:g} tc2={tc2:g}"
                     f"    $ via {via.name}, {cuts}")
        node = after
    return lines


def netlist(geometry, sections=None, command=COMMAND):
    """Text of the SPICE subcircuit balun DP DN CT OUT RET VSS for a drawn geometry."""
    check_geometry(geometry)
    for port in PORTS[:-1]:
        if port not in geometry.ports:
            raise InductanceError(f"the geometry has no port {port}")
    sections = split_sections(geometry, sections or SECTIONS)
    matrix = section_matrix(geometry, sections)
    names = node_names(geometry)
    factors = ac_factors(geometry)
    owner = {via.name: via_owner(geometry, via) for via in geometry.vias}

    lines = [
        f"* Output balun, generated from the drawn geometry by `{command}`.",
        "* Do not edit: change hunt_switch/balun_geometry.py and rerun the command.",
        "* Each winding is split into sections, one inductor each, coupled by K elements from the",
        "* partial-inductance matrix. Winding resistance uses the kit's metal resistors, so the corner",
        "* and temperature come from the kit. Each l is the drawn length times the skin and crowding",
        "* factor at 2.44 GHz. Segment capacitances use the Magic tech file's nominal coefficients",
        "* and, for the RDL, the kit's typical ones.",
        ".subckt balun " + " ".join(PORTS),
    ]
    if any("rdl" in segment.layers for segment in geometry.segments):
        lines += ["", "* RDL",
                  "* The combined library defines no RDL value at most corners, so the sheet and glass-cut",
                  "* resistances are the quadratics in the kit's met5 sheet resistance that pass through",
                  "* the kit's RDL values at res low, nominal and high.",
                  f".param rdl_sheet={{{rdl_expression('sheet', 'rdl')}}}",
                  f".param rdl_cut={{{rdl_expression('via', ('met5', 'rdl'))}}}"]
    for branch in TITLES:
        members = [section for section in sections if section.branch == branch]
        if not members:
            continue
        lines += ["", f"* {TITLES[branch]}"]
        for section in members:
            row = sections.index(section)
            lines.append(f"l{section.name} {names[section.start]} {section.name}__l {number(matrix[row, row])}n")
            lines += resistor_chain(geometry, section, factors, owner, names)

    lines += ["", "* COUPLING"]
    for row, first in enumerate(sections):
        for column in range(row + 1, len(sections)):
            coupling = matrix[row, column] / math.sqrt(matrix[row, row] * matrix[column, column])
            if abs(coupling) >= 1e-6:
                second = sections[column]
                lines.append(f"k{first.name}_{second.name} l{first.name} l{second.name} {coupling:.6f}")

    lines += ["", "* WINDING CAPACITANCE"]
    weights = section_weights(geometry, sections)
    merged = {}
    for node_a, node_b, value in capacitances(geometry):
        for end_a, share_a in weights[node_a].items():
            targets = {SUBSTRATE: 1.0} if node_b == SUBSTRATE else weights[node_b]
            for end_b, share_b in targets.items():
                first = names[end_a]
                second = "VSS" if end_b == SUBSTRATE else names[end_b]
                if first == second:
                    continue
                key = tuple(sorted((first, second)))
                merged[key] = merged.get(key, 0.0) + value * share_a * share_b
    for count, ((first, second), value) in enumerate(sorted(merged.items()), 1):
        lines.append(f"c{count} {first} {second} {value * 1e15:.4g}f")

    if geometry.capacitors:
        lines += ["", "* MIM"]
        for name, top, bottom, width, length in geometry.capacitors:
            lines.append(f"x{name} {names[top]} {names[bottom]} sky130_fd_pr__cap_mim_m3_1 "
                         f"w={number(width)} l={number(length)}")
    lines += [".ends balun", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the drawn balun's SPICE subcircuit")
    parser.add_argument("--out", required=True, type=Path)
    arguments = parser.parse_args(argv)
    try:
        from hunt_switch.balun_geometry import geometry
    except ModuleNotFoundError as error:
        if error.name != "hunt_switch.balun_geometry":
            raise
        raise SystemExit("hunt_switch.balun_geometry does not exist, so there is no drawn balun to write")
    try:
        text = netlist(geometry())
    except InductanceError as error:
        raise SystemExit(f"balun netlist: {error}")
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    print(f"wrote {arguments.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
