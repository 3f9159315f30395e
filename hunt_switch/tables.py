"""Device and delay tables from the kit's models, one folder for each corner."""

import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from hunt_switch.cells import CELLS, CellError, read_cell

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "hunt_switch.limits.toml"
MAX_JOBS = 2
STEPS = 100  # gate-voltage steps of each sweep
AC_FREQUENCY = 100e6  # capacitances from the imaginary part at this frequency
DIFFUSION = 0.29  # um, source and drain length beyond the gate
SWITCH_VG_MAX = 2.5
RON_VDS = 0.05
KIT_PREFIX = "sky130_fd_pr__"


class TableError(RuntimeError):
    pass


# CORNERS

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


def read_corners(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise TableError(f"{path}: limits file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    corners = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(
                name=str(entry["name"]),
                process=str(entry["process"]),
                vdd=float(entry["vdd"]),
                temp=float(entry["temp"]),
                res=str(entry.get("res", "nom")),
                cap=str(entry.get("cap", "nom")),
            )
        except KeyError as missing:
            raise TableError(f"{path}: a corner lacks {missing}") from None
        corners[corner.name] = corner
    if not corners:
        raise TableError(f"{path}: no [[corner]] entries")
    return corners


def select_corners(names, corners):
    if not names:
        return list(corners.values())
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise TableError(
            f"unknown corner {', '.join(unknown)}; the locked corners are {', '.join(corners)}")
    return [corners[name] for name in names]


def pdk_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    return Path(root) / "sky130A" / "libs.tech" / "combined"


def model_header(corner, combined=None):
    """Model includes for one corner, as signoff builds them."""
    combined = Path(combined) if combined else pdk_path()
    rescap = {"nom": "typical", "high": "high", "low": "low"}
    if corner.res not in rescap or corner.cap not in rescap:
        raise TableError(f"corner {corner.name}: res and cap must be nom, high or low")
    res, cap = rescap[corner.res], rescap[corner.cap]
    files = [
        f"continuous/parameters_fet_{corner.process}.spice",
        f"continuous/parameters_res_{corner.res}.spice",
        f"continuous/parameters_cap_{corner.cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{corner.process}.spice",
        f"corners/{corner.process}/specialized_cells.spice",
        f"rescap/res_{res}__cap_{cap}.spice",
        f"rescap/res_{res}__cap_{cap}__lin.spice",
    ]
    missing = [name for name in files if not (combined / name).is_file()]
    if missing:
        raise TableError(f"corner {corner.name}: model files not found under {combined}: "
                         + ", ".join(missing))
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [f".include {combined / name}" for name in files]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


# DEVICES

@dataclass(frozen=True)
class Device:
    model: str
    length: float
    width: float
    fingers: int
    vgs_max: float | None  # None runs to the corner's VDD
    drain_at_vdd: bool  # VDS = VDD rather than VDD/2

    @property
    def polarity(self):
        return -1 if self.model.startswith("pfet") else 1

    @property
    def table(self):
        return gmid_table(self.model, self.length)


def gmid_table(model, length):
    return f"gmid_{model}_l{length:g}.csv"


def switch_table(model, length):
    return f"switch_{model}_l{length:g}.csv"


def kit_model(instance):
    """Model of a kit device instance, without the kit's library prefix."""
    if not instance.model or not instance.model.startswith(KIT_PREFIX):
        raise TableError(f"{instance.source}: {instance.name} is not a {KIT_PREFIX} device")
    return instance.model.removeprefix(KIT_PREFIX)


LOGIC_DEVICES = [
    Device("nfet_01v8", 0.15, 5.0, 1, None, False),
    Device("pfet_01v8", 0.15, 5.0, 1, None, False),
    Device("pfet_01v8_hvt", 0.15, 5.0, 1, None, False),
    Device("pfet_01v8_hvt", 0.35, 5.0, 1, None, False),
]

# The switch is characterised in its own bin (total width at least 20 um);
# at 15 to 20 um the kit's g5v0d10v5 bin has a negative pclm at L = 0.5.
SWITCH_WIDTH = 40.0
SWITCH_FINGERS = 8


SEGMENTS = ("xswp", "xswps")  # active and switched segment of one half


def switch_device(folder=CELLS):
    """The switch at the model and length of its segments in the swcore cell, which must agree;
    the table is per width, so one serves both settings."""
    try:
        cell = read_cell("swcore", folder)
        segments = [cell.instance(name) for name in SEGMENTS]
        kinds = {(kit_model(segment), segment.number("l")) for segment in segments}
    except CellError as error:
        raise TableError(str(error)) from None
    if len(kinds) != 1:
        raise TableError(f"{cell.source}: {' and '.join(SEGMENTS)} differ in model or length")
    model, length = kinds.pop()
    return Device(model, length, SWITCH_WIDTH, SWITCH_FINGERS, SWITCH_VG_MAX, True)


MIM_MODEL = "cap_mim_m3_1"
MIM_TABLE = f"mim_{MIM_MODEL}.csv"
MIM_SIDES = (5.0, 10.0, 12.5, 20.0, 30.0, 35.0, 40.0)
DELAY_TABLE = "delay_inverter.csv"
INVERTER_N = 2.0
INVERTER_P = 5.0
FANOUTS = range(1, 9)


def junctions(width, fingers):
    """ad/as/pd/ps with inner diffusions shared between fingers."""
    finger = width / fingers
    drains = fingers // 2 if fingers % 2 == 0 else (fingers + 1) // 2
    sources = fingers + 1 - drains
    area = finger * DIFFUSION
    perimeter = 2 * (finger + DIFFUSION)
    return (f"ad={drains * area:.4g} as={sources * area:.4g} "
            f"pd={drains * perimeter:.4g} ps={sources * perimeter:.4g}")


def transistor(name, drain, gate, source, bulk, model, width, length, fingers=1):
    return (f"x{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} "
            f"w={width:g} l={length:g} nf={fingers} {junctions(width, fingers)}")


def device_deck(corner, switch):
    """Sweep each device's gate, with an op and a one-point AC run at every step.

    Each device has a gate-driven copy (gm, Cgg) and a drain-driven copy (Cdd).
    A p-channel device is swept with its source at ground and negative gate and
    drain voltages, so every magnitude reads the same way as for an n-channel one.
    """
    vdd = corner.vdd
    lines = [f"* device tables at corner {corner.name}", model_header(corner)]
    probes = []
    for index, device in enumerate(LOGIC_DEVICES + [switch]):
        vds = vdd if device.drain_at_vdd else vdd / 2
        sign = device.polarity
        for copy in ("g", "d"):
            tag = f"{index}{copy}"
            lines.append(transistor(tag, f"d{tag}", f"g{tag}", "0", "0",
                                    device.model, device.width, device.length, device.fingers))
            lines.append(f"vg{tag} g{tag} 0 dc 0 ac {1 if copy == 'g' else 0}")
            lines.append(f"vd{tag} d{tag} 0 dc {sign * vds:g} ac {1 if copy == 'd' else 0}")
        probes.append((index, device, sign))

    # switch in triode for Ron
    lines.append(transistor("ron", "dron", "gron", "0", "0", switch.model,
                            switch.width, switch.length, switch.fingers))
    lines.append("vgron gron 0 dc 0 ac 1")
    lines.append(f"vdron dron 0 dc {RON_VDS:g} ac 0")

    for side in MIM_SIDES:
        tag = f"{side:g}".replace(".", "p")
        lines.append(f"xmim{tag} mim{tag} 0 {KIT_PREFIX}{MIM_MODEL} w={side:g} l={side:g}")
        lines.append(f"vmim{tag} mim{tag} 0 dc 0 ac 1")

    omega = 2 * math.pi * AC_FREQUENCY
    control = [".control", "set num_threads=1", "let step = 0", f"while step <= {STEPS}"]
    for index, device, sign in probes:
        vmax = device.vgs_max if device.vgs_max is not None else vdd
        control.append(f"  let vgate = {sign} * step * {vmax / STEPS:.6g}")
        control.append(f"  alter vg{index}g dc = $&vgate")
        control.append(f"  alter vg{index}d dc = $&vgate")
    control.append(f"  let vgate = step * {SWITCH_VG_MAX / STEPS:.6g}")
    control.append("  alter vgron dc = $&vgate")
    control.append("  op")
    values = []
    for index, _, _ in probes:
        control.append(f"  let id{index} = abs(i(vd{index}g))")
        values.append(f"$&id{index}")
    control.append("  let idron = abs(i(vdron))")
    values.append("$&idron")
    control.append(f"  echo \"OP $&step {' '.join(values)}\"")
    control.append(f"  ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
    values = []
    for index, _, _ in probes:
        control.append(f"  let gm{index} = abs(real(i(vd{index}g)))")
        control.append(f"  let cgg{index} = abs(imag(i(vg{index}g))) / {omega:.8g}")
        control.append(f"  let cdd{index} = abs(imag(i(vd{index}d))) / {omega:.8g}")
        values += [f"$&gm{index}", f"$&cgg{index}", f"$&cdd{index}"]
    control.append(f"  let cggron = abs(imag(i(vgron))) / {omega:.8g}")
    values.append("$&cggron")
    control.append(f"  echo \"AC $&step {' '.join(values)}\"")
    mims = []
    for side in MIM_SIDES:
        tag = f"{side:g}".replace(".", "p")
        control.append(f"  let cmim{tag} = abs(imag(i(vmim{tag}))) / {omega:.8g}")
        mims.append(f"$&cmim{tag}")
    control.append(f"  echo \"MIM $&step {' '.join(mims)}\"")
    control += ["  destroy all", "  let step = step + 1", "end", ".endc"]
    return "\n".join(lines + control + [".end"]) + "\n"


def delay_deck(corner):
    """Fan-out chains of identical inverters, one chain for each fan-out.

    Every stage drives the next stage and fan-out - 1 dummies, and the second
    stage is measured, so its input edge comes from a like-loaded inverter.
    """
    vdd = corner.vdd
    half = vdd / 2
    lines = [f"* inverter delay against fan-out at corner {corner.name}", model_header(corner)]
    lines += [
        ".subckt inverter in out vdd vss",
        transistor("mp", "out", "in", "vdd", "vdd", "pfet_01v8", INVERTER_P, 0.15),
        transistor("mn", "out", "in", "vss", "vss", "nfet_01v8", INVERTER_N, 0.15),
        ".ends inverter",
        f"vsupply vdd 0 dc {vdd:g}",
        f"vin in 0 pulse(0 {vdd:g} 200p 50p 50p 450p 1n)",
    ]
    stages = 4
    for fanout in FANOUTS:
        previous = "in"
        for stage in range(1, stages + 1):
            node = f"s{fanout}_{stage}"
            lines.append(f"xi{fanout}_{stage} {previous} {node} vdd 0 inverter")
            for dummy in range(1, fanout):
                lines.append(f"xd{fanout}_{stage}_{dummy} {node} n{fanout}_{stage}_{dummy} vdd 0 inverter")
            previous = node
    control = [".control", "set num_threads=1", "save " + " ".join(
        f"v(s{fanout}_{stage})" for fanout in FANOUTS for stage in (1, 2)),
        "tran 0.5p 2.2n"]
    for fanout in FANOUTS:
        first, second = f"v(s{fanout}_1)", f"v(s{fanout}_2)"
        control.append(f"meas tran fall{fanout} trig {first} val={half:g} rise=2 "
                       f"targ {second} val={half:g} fall=2")
        control.append(f"meas tran rise{fanout} trig {first} val={half:g} fall=2 "
                       f"targ {second} val={half:g} rise=2")
        control.append(f"echo \"DELAY {fanout} $&fall{fanout} $&rise{fanout}\"")
    control.append(".endc")
    return "\n".join(lines + control + [".end"]) + "\n"


# RUNS

def run_deck(path, timeout=600):
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise TableError("ngspice is not installed or not on PATH") from None
    except subprocess.TimeoutExpired:
        raise TableError(f"{path.name}: ngspice ran past {timeout} s") from None
    output = result.stdout + result.stderr
    (path.with_suffix(".log")).write_text(output)
    fatal = [line for line in output.splitlines()
             if "fatal" in line.lower() or line.lower().startswith("error")
             or "aborted" in line.lower()]
    if result.returncode != 0 or fatal:
        tail = "\n".join((fatal or output.splitlines())[-15:])
        raise TableError(f"{path.name}: ngspice failed (exit {result.returncode})\n{tail}")
    return output


def _rows(output, tag, width, source):
    rows = {}
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        try:
            numbers = [float(field) for field in fields[1:]]
        except ValueError:
            raise TableError(f"{source}: unreadable {tag} line: {line.strip()}") from None
        if len(numbers) != width + 1:
            raise TableError(f"{source}: {tag} line has {len(numbers) - 1} values, "
                             f"expected {width}: {line.strip()}")
        rows[int(round(numbers[0]))] = numbers[1:]
    return rows


def device_tables(corner, output, switch):
    devices = LOGIC_DEVICES + [switch]
    count = len(devices)
    op_rows = _rows(output, "OP", count + 1, f"device deck at {corner.name}")
    ac_rows = _rows(output, "AC", 3 * count + 1, f"device deck at {corner.name}")
    mim_rows = _rows(output, "MIM", len(MIM_SIDES), f"device deck at {corner.name}")
    steps = list(range(STEPS + 1))
    if any(step not in op_rows or step not in ac_rows for step in steps):
        raise TableError(f"device deck at {corner.name}: sweep incomplete")
    op = np.array([op_rows[step] for step in steps])
    ac = np.array([ac_rows[step] for step in steps])
    fraction = np.array(steps) / STEPS

    tables = {}
    for index, device in enumerate(devices):
        vmax = device.vgs_max if device.vgs_max is not None else corner.vdd
        current = op[:, index]
        gm, cgg, cdd = ac[:, 3 * index], ac[:, 3 * index + 1], ac[:, 3 * index + 2]
        with np.errstate(divide="ignore", invalid="ignore"):
            gm_id = np.where(current > 0, gm / current, np.nan)
        tables[device.table] = {
            "vgs_v": fraction * vmax,
            "vds_v": np.full(len(steps), corner.vdd if device.drain_at_vdd else corner.vdd / 2),
            "gm_id_per_v": gm_id,
            "id_w_ua_um": current / device.width * 1e6,
            "ft_ghz": gm / (2 * math.pi * cgg) / 1e9,
            "cgg_w_ff_um": cgg / device.width * 1e15,
            "cdd_w_ff_um": cdd / device.width * 1e15,
        }

    sweep = tables[switch.table]
    ron_current = op[:, count]
    with np.errstate(divide="ignore"):
        ron = np.where(ron_current > 0, RON_VDS / ron_current, np.inf)
    tables[switch_table(switch.model, switch.length)] = {
        "vg_v": fraction * SWITCH_VG_MAX,
        "ron_w_ohm_mm": ron * switch.width / 1000,
        "cout_w_ff_um": sweep["cdd_w_ff_um"],
        "idsat_w_ua_um": sweep["id_w_ua_um"],
        "cgg_triode_w_ff_um": ac[:, 3 * count] / switch.width * 1e15,
    }
    first = mim_rows.get(0)
    if first is None:
        raise TableError(f"device deck at {corner.name}: no MIM capacitance")
    tables[MIM_TABLE] = {
        "side_um": np.array(MIM_SIDES),
        "cap_ff": np.array(first) * 1e15,
    }
    return tables


def delay_table(corner, output):
    rows = _rows(output, "DELAY", 2, f"delay deck at {corner.name}")
    missing = [fanout for fanout in FANOUTS if fanout not in rows]
    if missing:
        raise TableError(f"delay deck at {corner.name}: no delay measured at fan-out "
                         + ", ".join(map(str, missing)))
    fall = np.array([rows[fanout][0] for fanout in FANOUTS]) * 1e12
    rise = np.array([rows[fanout][1] for fanout in FANOUTS]) * 1e12
    if np.any(fall <= 0) or np.any(rise <= 0):
        raise TableError(f"delay deck at {corner.name}: a measured delay is not positive")
    return {DELAY_TABLE: {
        "fanout": np.array(list(FANOUTS), dtype=float),
        "tphl_ps": fall,
        "tplh_ps": rise,
        "tp_ps": (fall + rise) / 2,
    }}


# FILES

def write_table(path, columns):
    names = list(columns)
    length = {len(columns[name]) for name in names}
    if len(length) != 1:
        raise TableError(f"{path}: columns of unequal length")
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for row in zip(*(columns[name] for name in names)):
            writer.writerow([f"{value:.6g}" for value in row])


def read_table(path, required=()):
    """Read a table as float columns; a missing, short or garbled file raises TableError."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: table not found (run python3 -m hunt_switch.tables)")
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(handle) if row]
    if len(rows) < 3:
        raise TableError(f"{path}: needs a header and at least two rows")
    header = [name.strip() for name in rows[0]]
    if len(set(header)) != len(header):
        raise TableError(f"{path}: repeated column name")
    missing = [name for name in required if name not in header]
    if missing:
        raise TableError(f"{path}: missing column {', '.join(missing)}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise TableError(f"{path}: line {number} has {len(row)} fields, expected {len(header)}")
        try:
            values.append([float(field) for field in row])
        except ValueError:
            raise TableError(f"{path}: line {number} is not numeric") from None
    data = np.array(values)
    table = {name: data[:, column] for column, name in enumerate(header)}
    for name in required:
        if np.isnan(table[name]).any():
            raise TableError(f"{path}: column {name} holds NaN")
    return table


def generate(corners, out, jobs=MAX_JOBS, keep=None, cells=CELLS):
    out = Path(out)
    switch = switch_device(cells)
    started = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="hunt_switch_tables_") as scratch:
        work = Path(keep) if keep else Path(scratch)
        decks = []
        for corner in corners:
            folder = work / corner.name
            folder.mkdir(parents=True, exist_ok=True)
            for name, builder, reader in (
                    ("devices", partial(device_deck, switch=switch),
                     partial(device_tables, switch=switch)),
                    ("delay", delay_deck, delay_table)):
                path = folder / f"{name}.sp"
                path.write_text(builder(corner))
                decks.append((corner, path, reader))

        def run(item):
            corner, path, reader = item
            return corner, reader(corner, run_deck(path))

        with ThreadPoolExecutor(max_workers=min(jobs, MAX_JOBS)) as pool:
            results = list(pool.map(run, decks))
    for corner, tables in results:
        for name, columns in tables.items():
            write_table(out / corner.name / name, columns)
    return time.monotonic() - started


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m hunt_switch.tables",
        description="Generate gm/ID, switch, MIM and inverter-delay tables at the locked corners.")
    parser.add_argument("--out", default="build/tables", help="output folder")
    parser.add_argument("--corner", nargs="+", default=[], metavar="NAME",
                        help="corners to run (default: every locked corner)")
    parser.add_argument("--limits", default=str(LIMITS), help="locked limits file")
    parser.add_argument("--keep", metavar="DIR", help="keep the decks and logs in DIR")
    args = parser.parse_args(argv)
    try:
        corners = select_corners(args.corner, read_corners(args.limits))
        elapsed = generate(corners, args.out, keep=args.keep)
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    print(f"tables: {', '.join(c.name for c in corners)} written to {args.out} in {elapsed:.0f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
