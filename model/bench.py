"""The model bench: block runs at one corner, the fitted model of both settings, and its error
against the pa runs.

signoff runs it as a command bench; it prints its figures as name = value and leaves its table
and data in the run folder.
"""

import argparse
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hunt_switch import measure
from hunt_switch.budget import BudgetError, shunt_stack
from hunt_switch.cells import CellError, read_cell
from model import drain, driver, network, runs, switch

F0 = 2.44e9
SAMPLES = 128  # per cycle; the balun run gives the harmonics up to half of it
SUPPLIES = (1.62, 1.80, 1.98)  # driver runs: the specification's supply range and its middle
PARALLEL = 2  # ngspice runs at a time, one thread each
SWEEP = tuple(round(1.62 + 0.06 * step, 2) for step in range(7))
DRIVE = (0.7, 0.8, 0.9, 1.0, 1.1, 1.2)  # gate swing about its mean, against the driver run's
BENCHES = runs.BENCHES
SHUNT = ("xshp1", "xshp2")
SEGMENTS = ("xswp", "xswps")  # active and switched segment of one half
LOWER = {"lp": 1}  # deck settings of the lower setting


class ModelError(RuntimeError):
    pass


# BLOCK RUNS

def swcore_cell(cells=None):
    try:
        return read_cell("swcore", cells) if cells else read_cell("swcore")
    except CellError as error:
        raise ModelError(str(error)) from None


def segment_widths(cells=None):
    """Widths of the active and the switched segment of one switch half, read from swcore. Both
    must be one device on one drain, so that the high setting is their sum."""
    cell = swcore_cell(cells)
    try:
        active, switched = (cell.instance(name) for name in SEGMENTS)
        widths = tuple(device.number("w") for device in (active, switched))
        lengths = {device.number("l") for device in (active, switched)}
    except CellError as error:
        raise ModelError(str(error)) from None
    if (active.model != switched.model or len(lengths) != 1
            or active.nodes[0] != switched.nodes[0] or active.nodes[2:] != switched.nodes[2:]):
        raise ModelError(f"{cell.source}: {' and '.join(SEGMENTS)} are not segments of one "
                         "switch on one drain")
    return widths


def shunt_side(cells=None):
    """Side of each MIM of the drain's shunt stack, read from swcore."""
    cell = swcore_cell(cells)
    try:
        drain_node, _, ground = cell.instance(SEGMENTS[0]).nodes[:3]
        return shunt_stack(cell, SHUNT, drain_node, ground)
    except (CellError, BudgetError) as error:
        raise ModelError(str(error)) from None


def block_runs(folder, header, netlist, vdd):
    """The switch, balun, driver and pa runs of both settings, PARALLEL at a time, the two pa
    runs (the longest) first. The lower setting's driver runs at the corner's supply alone."""
    folder = Path(folder)
    supply = round(vdd, 4)  # folders named by the exact supply
    balun = ([f"balun_{port}.dat" for port in (1, 2, 3)], {"harmonics": SAMPLES // 2, "f0": F0})
    switch_params = {"shunt_side": shunt_side(), "f0": F0}
    jobs = {"pa": (BENCHES / "pa.sp", ["pa.dat"], None, None),
            "pa_lp": (BENCHES / "pa.sp", ["pa.dat"], None, LOWER),
            "balun": (BENCHES / "model_balun.sp", *balun, None),
            "balun_lp": (BENCHES / "model_balun.sp", *balun, LOWER),
            "switch": (BENCHES / "model_switch.sp", ["switch_iv.dat"], switch_params, None),
            "switch_lp": (BENCHES / "model_switch.sp", ["switch_iv.dat"], switch_params, LOWER)}
    for level in sorted(set(SUPPLIES) | {supply}):
        jobs[f"driver_{level:g}"] = (BENCHES / "model_driver.sp", ["driver.dat"], {"vdd": level},
                                     None)
    jobs[f"driver_lp_{supply:g}"] = (BENCHES / "model_driver.sp", ["driver.dat"],
                                     {"vdd": supply}, LOWER)
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        started = {name: pool.submit(runs.run, deck, folder / name, header, netlist, outputs,
                                     params, settings=settings)
                   for name, (deck, outputs, params, settings) in jobs.items()}
        try:
            return {name: future.result() for name, future in started.items()}
        except runs.RunError:
            pool.shutdown(cancel_futures=True)
            raise


# MODEL

class Model:
    def __init__(self, balun, device, drives, f0=F0, branch=None):
        self.balun = balun
        self.device = device
        self.drives = drives
        self.f0 = f0
        self.branch = branch  # linear admittance from each drain to VSS at each harmonic

    def gate_low(self, drive):
        low = float(drive.gate.min())
        return min(max(low, self.device.cap_gate[0]), self.device.cap_gate[-1])

    def charge(self, drive):
        volts = self.device.cap_drain
        return drain.Charge(volts, self.device.capacitance(self.gate_low(drive), volts))

    def steady(self, drive):
        return drain.solve(self.device.channel, drive.gate, self.charge(drive), self.balun,
                           drive.vdd, self.f0, self.branch)

    def point(self, drive, steady=None):
        """Output power, drain efficiency, PAE, output phase and the budget at one drive."""
        steady = steady or self.steady(drive)
        r_on, top = self.device.r_on_weaker(drive.gate)
        peak = float(steady.drain.max())
        i_peak = float(steady.switch_current.max())
        i_sat = float(self.device.channel(top, drive.vdd)[0])
        gate_low = self.gate_low(drive)
        c_s = self.device.charge_equivalent(gate_low, 0.0, peak)
        c_out = self.device.charge_equivalent(gate_low, 0.0, peak, own=True)
        budget = drain.budget(steady, r_on, c_out, c_s)
        drivers = drive.energy * self.f0
        total = steady.drain_dc_power + drivers
        phase = math.degrees(np.angle(steady.output[1]) - drive.emf_phase)
        return {
            "vdd_v": drive.vdd,
            "gate_swing_v": drive.swing(),
            "pout_dbm": measure.dbm(steady.pout),
            "h2_dbc": steady.h2_dbc,
            "drain_efficiency_pct": 100 * steady.drain_efficiency,
            "pae_pct": 100 * (steady.pout - drive.pin) / total,
            "phase_deg": (phase + 180.0) % 360.0 - 180.0,
            "eta_eq7_pct": 100 * budget.eta,
            "f_c": budget.f_c,
            "f_i": budget.f_i,
            "alpha": budget.alpha,
            "r_on_ohm": r_on,
            "c_out_ff": 1e15 * c_out,
            "c_s_ff": 1e15 * c_s,
            "vd_peak_v": peak,
            "i_peak_ma": 1e3 * i_peak,
            "i_sat_ma": 1e3 * i_sat,
            "sat_margin": i_sat / i_peak,
            "pdc_mw": 1e3 * total,
            "driver_share_pct": 100 * drivers / total,
            "edrv_pj": 1e12 * drive.energy,
        }

    def supply_sweep(self, supplies=SWEEP):
        return [self.point(driver.interpolate(self.drives, vdd)) for vdd in supplies]

    def drive_sweep(self, vdd, factors=DRIVE):
        drive = driver.interpolate(self.drives, vdd)
        return [dict(self.point(drive.scaled(factor)), drive_factor=factor) for factor in factors]


def am_pm(points):
    """Slope of the output phase against supply (deg/V) and of the output power (dB/V),
    least squares over the sweep."""
    supplies = np.array([p["vdd_v"] for p in points])
    phase = np.unwrap(np.radians([p["phase_deg"] for p in points]))
    power = np.array([p["pout_dbm"] for p in points])
    if len(supplies) < 2 or np.ptp(supplies) <= 0:
        raise ModelError("AM-PM needs at least two supplies")
    return (math.degrees(np.polyfit(supplies, phase, 1)[0]),
            float(np.polyfit(supplies, power, 1)[0]))


# TRANSISTORS

def transistor_run(folder, f0=F0):
    """The pa run's figures, and its last cycle of drain and gate."""
    t, wave = measure.load(Path(folder) / "pa.dat", measure.PA_COLUMNS, measure.stop_time("pa"))
    figures = measure.pa(t, wave)
    end = np.floor(t[-1] * f0 + 1e-6) / f0
    start = end - measure.WINDOW_CYCLES / f0
    grid = start + np.arange(SAMPLES) / (SAMPLES * f0)
    folded = {name: driver.fold(t, wave[name], start, measure.WINDOW_CYCLES, f0, SAMPLES)
              for name in ("dp", "vbp")}
    return {
        "pout_dbm": figures["pout_dbm"],
        "pae_pct": figures["pae_pct"],
        "phase_deg": figures["phase_deg"],
        "pdc_mw": figures["pdc_mw"],
        "vd_peak_v": figures["vd_peak_v"],
        "vd_on_v": figures["vd_on_v"],
        "mim_peak_v": figures["mim_peak_v"],
        "time_ps": list(1e12 * (grid - start)),
        "drain_v": list(folded["dp"]),
        "gate_v": list(folded["vbp"]),
    }


# REPORT

def parameter_lines(parameters):
    lines = [f"{'parameter':58s}{'value':>10s}  run"]
    for label, value, unit, run in parameters:
        lines.append(f"{label + (', ' + unit if unit else ''):58s}{value:>10.3f}  {run}")
    return lines


def table(corner, parameters, sweep, drives, comparison, slopes, lower):
    lines = [f"MODEL {corner['name']} ({corner['process']}, {corner['vdd']:.2f} V, "
             f"{corner['temp']:g} C), from the switch, driver and balun runs of this corner",
             "", "HIGH SETTING (LP low)", "", "Fitted parameters", *parameter_lines(parameters)]

    lines += ["", "Against supply (drive from the driver runs, interpolated between them)",
              f"{'VDD, V':>8s}{'Pout, dBm':>11s}{'drain eff, %':>14s}{'PAE, %':>9s}"
              f"{'phase, deg':>12s}{'eq. (7), %':>12s}{'F_C':>7s}{'F_I':>7s}{'Vd peak, V':>12s}"]
    for p in sweep:
        lines.append(f"{p['vdd_v']:8.2f}{p['pout_dbm']:11.2f}{p['drain_efficiency_pct']:14.1f}"
                     f"{p['pae_pct']:9.1f}{p['phase_deg']:12.1f}{p['eta_eq7_pct']:12.1f}"
                     f"{p['f_c']:7.3f}{p['f_i']:7.3f}{p['vd_peak_v']:12.2f}")
    lines.append(f"AM-PM {slopes[0]:.1f} deg/V, AM-AM {slopes[1]:.2f} dB/V (least squares over "
                 "the sweep)")

    lines += ["", f"Against drive at {corner['vdd']:.2f} V (gate swing about its mean scaled)",
              f"{'factor':>8s}{'swing, V':>10s}{'Pout, dBm':>11s}{'drain eff, %':>14s}"
              f"{'PAE, %':>9s}{'R_on, ohm':>11s}"]
    for p in drives:
        lines.append(f"{p['drive_factor']:8.2f}{p['gate_swing_v']:10.3f}{p['pout_dbm']:11.2f}"
                     f"{p['drain_efficiency_pct']:14.1f}{p['pae_pct']:9.1f}{p['r_on_ohm']:11.1f}")

    lines += ["", "Against the transistors (pa run of this corner)",
              f"output power: model {comparison['model_dbm']:.2f} dBm, transistors "
              f"{comparison['pa_dbm']:.2f} dBm, error {comparison['error_db']:+.2f} dB",
              f"output phase: model {comparison['model_phase_deg']:.1f} deg, transistors "
              f"{comparison['pa_phase_deg']:.1f} deg"]

    point, pa = lower["point"], lower["pa"]
    lines += ["", "LOWER SETTING (LP high)", "", "Fitted parameters",
              *parameter_lines(lower["parameters"]), "",
              f"At {corner['vdd']:.2f} V",
              f"{'output power, dBm':44s}{point['pout_dbm']:10.2f}",
              f"{'drain efficiency, %':44s}{point['drain_efficiency_pct']:10.1f}",
              f"{'PAE, %':44s}{point['pae_pct']:10.1f}",
              f"{'total supply power, mW':44s}{point['pdc_mw']:10.2f}",
              f"{'drivers, share of the supply power, %':44s}{point['driver_share_pct']:10.1f}",
              f"{'peak drain voltage, V':44s}{point['vd_peak_v']:10.2f}",
              f"{'peak switch current, mA':44s}{point['i_peak_ma']:10.2f}",
              f"{'saturation current at the gate top, mA':44s}{point['i_sat_ma']:10.2f}",
              f"{'saturation margin':44s}{point['sat_margin']:10.2f}",
              "", "Against the transistors (pa run of this corner at LP high)",
              f"output power: model {point['pout_dbm']:.2f} dBm, transistors "
              f"{pa['pout_dbm']:.2f} dBm, error {point['pout_dbm'] - pa['pout_dbm']:+.2f} dB",
              f"PAE: model {point['pae_pct']:.1f}%, transistors {pa['pae_pct']:.1f}%"]
    return "\n".join(lines) + "\n"


def drives_of(done, prefix):
    """The driver runs named prefix_VDD, each at its supply."""
    found = [driver.read_drive(path, float(name.removeprefix(prefix)), F0, SAMPLES)
             for name, path in done.items()
             if name.startswith(prefix) and name.removeprefix(prefix)[:1].isdigit()]
    if not found:
        raise ModelError(f"no {prefix.rstrip('_')} run")
    return found


def models(done):
    """The high setting's model and the lower setting's, from the runs of both settings."""
    high = Model(network.read_network(done["balun"], F0, SAMPLES // 2),
                 switch.read_switch(done["switch"]), drives_of(done, "driver_"))
    lower = Model(network.read_network(done["balun_lp"], F0, SAMPLES // 2),
                  switch.read_switch(done["switch_lp"]), drives_of(done, "driver_lp_"))
    return high, lower


def fitted(here, drive, device, balun, driver_run, switch_run, balun_run):
    load = network.drain_impedance(balun)[1]
    return [
        (f"R_on at the weaker gate's top ({device.r_on_weaker(drive.gate)[1]:.2f} V)",
         here["r_on_ohm"], "ohm", f"{switch_run}, {driver_run}"),
        ("C_out, switch and wiring, 0 V to the drain's peak", here["c_out_ff"], "fF", switch_run),
        ("C_S, all of the drain, 0 V to the drain's peak", here["c_s_ff"], "fF", switch_run),
        ("alpha = C_out/C_S", here["alpha"], "", switch_run),
        ("driver energy per cycle", here["edrv_pj"], "pJ", driver_run),
        ("input power taken from the source", measure.dbm(drive.pin), "dBm", driver_run),
        ("balun drain impedance at f0, real part", load.real, "ohm", balun_run),
        ("balun drain impedance at f0, imaginary part", load.imag, "ohm", balun_run),
    ]


def evaluate(folder, done, corner, cells=None):
    model, lower_model = models(done)
    active, switched = segment_widths(cells)
    vdd = corner["vdd"]
    drive = driver.interpolate(model.drives, vdd)
    steady = model.steady(drive)
    here = model.point(drive, steady)
    sweep = model.supply_sweep()
    drive_points = model.drive_sweep(vdd)
    slopes = am_pm(sweep)
    pa = transistor_run(done["pa"])

    lower_drive = driver.interpolate(lower_model.drives, vdd)
    lower_steady = lower_model.steady(lower_drive)
    lower = lower_model.point(lower_drive, lower_steady)
    pa_lower = transistor_run(done["pa_lp"])

    error = here["pout_dbm"] - pa["pout_dbm"]
    lower_error = lower["pout_dbm"] - pa_lower["pout_dbm"]
    parameters = fitted(here, drive, model.device, model.balun, f"driver_{vdd:g}", "switch",
                        "balun")
    parameters.insert(0, ("switch width, both segments", active + switched, "um", "swcore"))
    lower_parameters = fitted(lower, lower_drive, lower_model.device, lower_model.balun,
                              f"driver_lp_{vdd:g}", "switch_lp", "balun_lp")
    lower_parameters.insert(0, ("switch width, active segment", active, "um", "swcore"))
    comparison = {"model_dbm": here["pout_dbm"], "pa_dbm": pa["pout_dbm"], "error_db": error,
                  "model_phase_deg": here["phase_deg"], "pa_phase_deg": pa["phase_deg"]}
    figures = {
        "pout_error_db": abs(error),
        "pout_error_signed_db": error,
        "pout_model_dbm": here["pout_dbm"],
        "pout_pa_dbm": pa["pout_dbm"],
        "phase_error_deg": (here["phase_deg"] - pa["phase_deg"] + 180.0) % 360.0 - 180.0,
        "drain_efficiency_pct": here["drain_efficiency_pct"],
        "pae_model_pct": here["pae_pct"],
        "eta_eq7_pct": here["eta_eq7_pct"],
        "ampm_deg_per_v": slopes[0],
        "amam_db_per_v": slopes[1],
        "ron_ohm": here["r_on_ohm"],
        "cout_ff": here["c_out_ff"],
        "cs_ff": here["c_s_ff"],
        "alpha": here["alpha"],
        "edrv_pj": here["edrv_pj"],
        "pout_lp_err_db": lower_error,
        "pout_lp_model_dbm": lower["pout_dbm"],
        "pout_lp_pa_dbm": pa_lower["pout_dbm"],
        "drain_efficiency_lp_pct": lower["drain_efficiency_pct"],
        "pae_lp_model_pct": lower["pae_pct"],
        "pae_lp_pa_pct": pa_lower["pae_pct"],
        "pdc_lp_mw": lower["pdc_mw"],
        "ron_lp_ohm": lower["r_on_ohm"],
        "sat_margin_lp": lower["sat_margin"],
        "vd_peak_lp_v": lower["vd_peak_v"],
    }
    record = {
        "corner": corner,
        "figures": figures,
        "parameters": [{"name": p[0], "value": p[1], "unit": p[2], "run": p[3]}
                       for p in parameters],
        "supply_sweep": sweep,
        "drive_sweep": drive_points,
        "waveform": {"time_ps": list(1e12 * np.arange(SAMPLES) / (SAMPLES * F0)),
                     "drain_v": list(steady.drain[0]),
                     "switch_ma": list(1e3 * steady.switch_current[0]),
                     "gate_v": list(drive.gate[0])},
        "transistors": pa,
        "lower": {
            "parameters": [{"name": p[0], "value": p[1], "unit": p[2], "run": p[3]}
                           for p in lower_parameters],
            "point": lower,
            "waveform": {"drain_v": list(lower_steady.drain[0]),
                         "switch_ma": list(1e3 * lower_steady.switch_current[0]),
                         "gate_v": list(lower_drive.gate[0])},
            "transistors": pa_lower,
        },
        "runs": {name: str(path) for name, path in done.items()},
    }
    folder = Path(folder)
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    (folder / "model.txt").write_text(table(
        corner, parameters, sweep, drive_points, comparison, slopes,
        {"parameters": lower_parameters, "point": lower, "pa": pa_lower}))
    return figures


ERRORS = (runs.RunError, network.NetworkError, switch.SwitchError, driver.DriverError,
          drain.DrainError, measure.MeasureError, ModelError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench", description=__doc__)
    parser.parse_args(argv)
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"model: {', '.join(missing)} not set (signoff sets them)", file=sys.stderr)
        return 2
    env = {name: os.environ[name] for name in names}
    corner = {"name": env["SIGNOFF_CORNER"], "process": env["SIGNOFF_PROCESS"],
              "vdd": float(env["SIGNOFF_VDD"]), "temp": float(env["SIGNOFF_TEMP"])}
    folder = Path(env["SIGNOFF_DIR"])
    try:
        done = block_runs(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], corner["vdd"])
        figures = evaluate(folder, done, corner)
    except ERRORS as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
