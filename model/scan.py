import argparse
import json
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from hunt_switch import measure
from model import driver, network, runs, switch
from model.bench import ERRORS, F0, SAMPLES, Model, drives_of

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
NOTE = ROOT / "doc" / "switching-point.md"
COMMAND = "make zvs-scan CORNER={corner}"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
BALUN = "balun"
BALUN_AGREE = 1e-6  # the unscaled copy against the recorded balun run

# KNOBS, one at a time
SHUNT_STEPS = (-60e-15, -30e-15, 30e-15)  # F added to the drain's charge curve
BIAS_STEPS = (-0.1, 0.1)  # V added to both gates
MIM_STEPS = (-0.10, 0.10)  # share of the tuning MIM's capacitance


class ScanError(RuntimeError):
    pass


@dataclass
class Point:
    knob: str
    setting: str
    figures: dict | None = None
    error: str | None = None


# MODEL RUNS

def runs_folder(corner, build=BUILD):
    return Path(build) / "model" / corner / "spec" / "model" / corner


def read_record(folder, corner):
    """The model record of `make model` and its runs, each found in the record's own folder."""
    path = Path(folder) / "model.json"
    if not path.is_file():
        raise ScanError(f"{path}: no model record at {corner}; `make model CORNER={corner}` "
                        "makes it")
    try:
        record = json.loads(path.read_text())
        listed = dict(record["runs"])
        settings = record["corner"]
        vdd = float(settings["vdd"])
    except (ValueError, KeyError, TypeError) as error:
        raise ScanError(f"{path}: garbled model record ({error}); rerun "
                        f"`make model CORNER={corner}`") from None
    if settings.get("name") != corner:
        raise ScanError(f"{path}: the record is of corner {settings.get('name')}, not {corner}")
    found = {}
    for name in listed:
        run = Path(folder) / name
        if not run.is_dir():
            raise ScanError(f"{run}: run listed in the model record is missing; rerun "
                            f"`make model CORNER={corner}`")
        found[name] = run
    needed = {"balun", "switch", "pa"}
    if not needed <= set(found) or not any(name.startswith("driver_") for name in found):
        raise ScanError(f"{path}: the record lists no balun, switch, driver or pa run")
    return vdd, found


def rebuild(found):
    return Model(network.read_network(found["balun"], F0, SAMPLES // 2),
                 switch.read_switch(found["switch"]), drives_of(found, "driver_"))


# TURN-ON

def turn_on_drain(drain, gate, thresholds=(None, None), f0=F0):
    """Drain voltage at switch turn-on over one solved cycle ([side, sample]), the side further
    from zero with its sign, as the pa bench reports it."""
    drain, gate = np.atleast_2d(drain), np.atleast_2d(gate)
    samples = drain.shape[1]

    # three periods and a closing sample, so the middle one holds every crossing
    t = np.arange(3 * samples + 1) / (samples * f0)

    def periodic(wave):
        return np.concatenate([wave, wave, wave, wave[:1]])

    values = [measure.turn_on_drain(t, periodic(gate[side]), periodic(drain[side]), 1 / f0,
                                    2 / f0, f0, threshold=thresholds[side])
              for side in range(len(drain))]
    return max(values, key=abs)


def thresholds(drive):
    """Switch threshold of each gate, from the gate's mean as the pa bench takes it."""
    return tuple(float(np.mean(gate)) - measure.VBG_ABOVE_VTH for gate in drive.gate)


def with_shunt(device, farads):
    """The switch with a fixed capacitance added to its drain and its MIM stack."""
    c_shunt = device.c_shunt + farads
    if np.any(c_shunt <= 0):
        raise ScanError(f"{1e15 * farads:+.0f} fF leaves the shunt stack without capacitance")
    return replace(device, c_drain=device.c_drain + farads, c_shunt=c_shunt)


def with_bias(drive, volts):
    return replace(drive, gate=drive.gate + volts)


def figures(model, drive, levels):
    steady = model.steady(drive)
    point = model.point(drive, steady)
    return {"vd_on_v": turn_on_drain(steady.drain, drive.gate, levels),
            "pout_dbm": point["pout_dbm"],
            "drain_efficiency_pct": point["drain_efficiency_pct"],
            "pae_pct": point["pae_pct"]}


# BALUN TUNING MIM

def logical_lines(text):
    """SPICE lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def scaled_mim(text, factor, subckt=BALUN):
    """A netlist whose subcircuit holds its one MIM with the capacitance times factor. Both
    sides grow by sqrt(factor) with the kit's sw_cap_mim_dw, so that the kit's area model
    (w + dw)(l + dw) scales exactly at every cap corner."""
    lines = logical_lines(text)
    start = next((i for i, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{subckt}\b", line, re.IGNORECASE)), None)
    if start is None:
        raise ScanError(f"the netlist holds no {subckt} subcircuit")
    end = next((i for i in range(start + 1, len(lines))
                if re.match(r"\s*\.ends\b", lines[i], re.IGNORECASE)), None)
    if end is None:
        raise ScanError(f"the {subckt} subcircuit has no .ends")
    found = [i for i in range(start + 1, end)
             if lines[i].strip()[:1].lower() == "x"
             and MIM_MODEL in lines[i].split("$")[0].lower().split()]
    if len(found) != 1:
        raise ScanError(f"the {subckt} subcircuit holds {len(found)} {MIM_MODEL} instances, "
                        "expected one tuning MIM")
    index = found[0]
    line = lines[index].split("$")[0].rstrip()

    def side(match):
        value = match.group(2).strip("{}")
        return (f"{match.group(1)}={{sqrt({factor:.12g})*(({value})+sw_cap_mim_dw*1e6)"
                f"-sw_cap_mim_dw*1e6}}")

    line, count = re.subn(r"\b([wl])\s*=\s*(\{[^}]*\}|\S+)", side, line, flags=re.IGNORECASE)
    if count != 2:
        raise ScanError(f"{MIM_MODEL} instance in {subckt} does not give both w and l: {line}")
    lines[index] = line
    return "\n".join(lines) + "\n"


def mim_balun(found, factor, folder):
    """The balun run again with the tuning MIM scaled, from a copy of the recorded netlist."""
    source = found["balun"].parent
    netlist, header = source / "cells.spice", source / "header.spice"
    for path in (netlist, header):
        if not path.is_file():
            raise ScanError(f"{path}: missing beside the model runs")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "cells.spice"
    copy.write_text(scaled_mim(netlist.read_text(), factor))
    runs.run(runs.BENCHES / "model_balun.sp", folder, header, copy,
             [f"balun_{port}.dat" for port in (1, 2, 3)], {"harmonics": SAMPLES // 2, "f0": F0})
    return network.read_network(folder, F0, SAMPLES // 2)


# SCAN

def attempt(knob, setting, work):
    try:
        return Point(knob, setting, figures=work())
    except (ScanError, np.linalg.LinAlgError, *ERRORS) as error:
        return Point(knob, setting, error=str(error))


def scan(corner, folder, out):
    vdd, found = read_record(folder, corner)
    model = rebuild(found)
    drive = driver.interpolate(model.drives, vdd)
    levels = thresholds(drive)
    baseline = figures(model, drive, levels)

    points = []
    for farads in SHUNT_STEPS:
        def work(farads=farads):
            changed = Model(model.balun, with_shunt(model.device, farads), model.drives)
            return figures(changed, drive, levels)
        points.append(attempt("shunt capacitance", f"{1e15 * farads:+.0f} fF", work))

    # the threshold stays where it was, since only the bias moves
    for volts in BIAS_STEPS:
        points.append(attempt("gate bias", f"{volts:+.1f} V",
                              lambda volts=volts: figures(model, with_bias(drive, volts), levels)))

    # The copy is first run unscaled and must give the recorded balun back.
    try:
        copied = mim_balun(found, 1.0, Path(out) / "balun_mim_+0pct")
        if not np.allclose(copied.z, model.balun.z, rtol=BALUN_AGREE, atol=0.0):
            raise ScanError("the unscaled copy of the balun netlist does not give the recorded "
                            "balun run back")
        reference = None
    except (ScanError, *ERRORS) as error:
        reference = str(error)
    for share in MIM_STEPS:
        def work(share=share):
            if reference:
                raise ScanError(reference)
            name = f"balun_mim_{100 * share:+.0f}pct"
            balun = mim_balun(found, 1 + share, Path(out) / name)
            return figures(Model(balun, model.device, model.drives), drive, levels)
        points.append(attempt("balun tuning MIM", f"{100 * share:+.0f}%", work))

    transistors = pa_turn_on(found["pa"])
    return baseline, points, transistors


def pa_turn_on(folder):
    """The pa run's own drain at turn-on (transistors, extracted swcore)."""
    t, wave = measure.load(Path(folder) / "pa.dat", measure.PA_COLUMNS, measure.stop_time("pa"))
    return measure.pa(t, wave)["vd_on_v"]


# NOTE

COLUMNS = (("vd_on_v", "Drain at turn-on, V", "{:.2f}"), ("pout_dbm", "Output power, dBm", "{:.2f}"),
           ("drain_efficiency_pct", "Drain efficiency, %", "{:.1f}"), ("pae_pct", "PAE, %", "{:.1f}"))


def best_point(points):
    done = [point for point in points if point.figures]
    return min(done, key=lambda point: abs(point.figures["vd_on_v"])) if done else None


def table(baseline, points):
    header = ["Knob", "Setting"] + [f"{title} (baseline)" for _, title, _ in COLUMNS] + ["Status"]
    rows = [["none", "as built"] + [form.format(baseline[key]) for key, _, form in COLUMNS]
            + ["baseline"]]
    for point in points:
        if point.figures is None:
            rows.append([point.knob, point.setting] + ["" for _ in COLUMNS]
                        + [f"failed: {point.error}"])
            continue
        rows.append([point.knob, point.setting]
                    + [f"{form.format(point.figures[key])} ({form.format(baseline[key])})"
                       for key, _, form in COLUMNS] + ["solved"])
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell.replace("|", "/") for cell in row) + " |" for row in rows]
    return lines


def note(corner, folder, scan_folder, baseline, points, transistors):
    command = COMMAND.format(corner=corner)
    best = best_point(points)
    failed = [point for point in points if point.figures is None]
    lines = [
        "# Switching point", "",
        "The switch pair should turn on with its drain near 0 V (zero-voltage switching), so "
        "that the shunt capacitance is not discharged through the channel. The pa bench reads "
        f"{transistors:.2f} V on the drain at turn-on at {corner}. We ask whether one of the "
        "knobs at hand, moved alone, brings that voltage near zero without costing PAE "
        "(design review, M9).", "",
        "## Run", "",
        f"Every figure below is from the model at {corner} (`{command}`, "
        f"`python3 -m model.scan --corner {corner}`), rebuilt from the switch, driver, balun "
        f"and pa runs of `make model CORNER={corner}` in `{relative(folder)}`. The balun points "
        f"rerun the model's balun bench on a copy of that run's netlist with the tuning MIM "
        f"scaled, in `{relative(scan_folder)}`. The drain at turn-on is read where a gate rises "
        "through the switch threshold (the gate's mean less the bias above threshold) in the "
        "solved steady cycle, on the side further from zero. The gate bias points keep the "
        "threshold of the baseline. The pa run of the same folder (transistors, with swcore "
        f"extracted and the other blocks schematic) reads {transistors:.2f} V, against "
        f"{baseline['vd_on_v']:.2f} V in the model.",
        "",
        "## Points", "",
        "Each figure has the model's baseline beside it in parentheses.", ""]
    lines += table(baseline, points)
    lines += ["", "## Result", ""]
    if best is None:
        lines.append("No point was solved, so the scan gives no answer.")
    else:
        cost = baseline["pae_pct"] - best.figures["pae_pct"]
        lines.append(
            f"The lowest drain voltage at turn-on is {best.figures['vd_on_v']:.2f} V, with the "
            f"{best.knob} at {best.setting}, against {baseline['vd_on_v']:.2f} V as built. It "
            f"costs {cost:.1f} points of PAE ({best.figures['pae_pct']:.1f}% against "
            f"{baseline['pae_pct']:.1f}%)." if cost >= 0 else
            f"The lowest drain voltage at turn-on is {best.figures['vd_on_v']:.2f} V, with the "
            f"{best.knob} at {best.setting}, against {baseline['vd_on_v']:.2f} V as built, and "
            f"PAE rises by {-cost:.1f} points ({best.figures['pae_pct']:.1f}% against "
            f"{baseline['pae_pct']:.1f}%).")
    if failed:
        lines += ["", f"{len(failed)} of {len(points)} points failed, and their errors are "
                  "given in the table."]
    return "\n".join(lines) + "\n"


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.scan",
        description="Scan the model's drain at switch turn-on against shunt capacitance, gate "
                    "bias and the balun's tuning MIM, on the runs of make model.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--build", default=str(BUILD), help="folder of make model's runs")
    parser.add_argument("--out", default=str(NOTE))
    args = parser.parse_args(argv)
    folder = runs_folder(args.corner, args.build)
    scan_folder = Path(args.build) / "zvs-scan" / args.corner
    try:
        baseline, points, transistors = scan(args.corner, folder, scan_folder)
    except (ScanError, *ERRORS) as error:
        print(f"scan: {error}", file=sys.stderr)
        return 1
    text = note(args.corner, folder, scan_folder, baseline, points, transistors)
    Path(args.out).write_text(text)
    print(text, end="")
    failed = [point for point in points if point.figures is None]
    if failed:
        print(f"scan: {len(failed)} points failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
