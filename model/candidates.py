"""Lower-setting candidates on the model's runs of one corner, against the output stage as built."""

import argparse
import json
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import skrf

from hunt_switch import budget, measure
from hunt_switch.cells import CellError, read_cell
from hunt_switch.tables import (MIM_TABLE, TableError, read_corners, read_table, switch_device,
                                switch_table)
from model import drain, driver, network, runs, scan
from model.bench import ERRORS, F0, SAMPLES, Model, models

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
TABLES = BUILD / "tables"
HARMONICS = SAMPLES // 2
W0 = 2 * math.pi * F0
LEAK = 1e-12  # S across an open series element, so that DC stays finite

# SIZES, chosen at tt
SHUNT_SWITCH_OHMS = (13.0, 25.0)  # series switch under the shunt MIM stack, on at VDD
BYPASS_OHMS = 1.5  # switch across the series capacitor at RFOUT, on at VDD
DRIVE_STEPS = 40  # bisection of the back-off factor


class CandidateError(RuntimeError):
    pass


# KIT SWITCH

@dataclass(frozen=True)
class KitSwitch:
    """A g5v0d10v5 switch of one width, gate at VDD or VSS, from the corner's switch table."""
    width: float  # um
    r_on: float  # ohm, gate at VDD
    c_off: float  # F, each terminal, gate at VSS


def switch_columns(corner, tables=TABLES):
    """The corner's switch table, at the model and length of swcore's switch."""
    device = switch_device()
    return read_table(Path(tables) / corner / switch_table(device.model, device.length),
                      ("vg_v", "ron_w_ohm_mm", "cout_w_ff_um"))


def width_for(ohms, table, vdd):
    """Width in um that gives ohms with its gate at vdd."""
    return float(np.interp(vdd, table["vg_v"], table["ron_w_ohm_mm"])) / ohms * 1000


def kit_switch(width, table, vdd):
    r_on = float(np.interp(vdd, table["vg_v"], table["ron_w_ohm_mm"])) / (width / 1000)
    c_off = float(np.interp(0.0, table["vg_v"], table["cout_w_ff_um"])) * width * 1e-15
    return KitSwitch(width, r_on, c_off)


# NETWORKS

def frequencies():
    return F0 * np.arange(HARMONICS + 1)


def series_shunt(balun, series, shunt):
    """The balun with a two-port on its output port: shunt, series, shunt admittances at each
    harmonic. The result keeps the ports as drain, drain, output."""
    a = np.zeros((HARMONICS + 1, 2, 2), dtype=complex)
    for k, (y_series, y_shunt) in enumerate(zip(series, shunt)):
        z = 1 / y_series
        first = np.array([[1, 0], [y_shunt, 1]])
        middle = np.array([[1, z], [0, 1]])
        a[k] = first @ middle @ first
    frequency = skrf.Frequency.from_f(frequencies(), unit="hz")
    twoport = skrf.Network(frequency=frequency, s=skrf.network.a2s(a, network.R_LOAD),
                           z0=network.R_LOAD)
    joined = skrf.network.connect(balun, 2, twoport, 0)
    return network.balun_network(frequencies(), joined.z)


def bypassed_capacitor(balun, c_series, bypass, on):
    """Candidate D: a series capacitor at RFOUT, bypassed by a switch in the high setting. The
    switch's gate is biased through a large resistor, so that its channel rides with its
    terminals and each terminal carries only its drain capacitance at VSS on the gate."""
    jw = 1j * 2 * math.pi * frequencies()
    series = jw * c_series + LEAK + (1 / bypass.r_on if on else 0.0)
    return series_shunt(balun, series, jw * bypass.c_off)


def mim_branch(c_stack, kit, on):
    """Candidate C: the shunt MIM stack in series with a switch to VSS, as an admittance from
    each drain at each harmonic, and the share of the drain's AC voltage left at the switch."""
    jw = 1j * 2 * math.pi * frequencies()[1:]
    y_switch = jw * kit.c_off + (1 / kit.r_on if on else 0.0)
    z_branch = 1 / (jw * c_stack) + 1 / y_switch
    branch = np.concatenate([[0.0], 1 / z_branch])
    at_switch = np.concatenate([[0.0], (1 / y_switch) / z_branch])
    return branch, at_switch


def without_stack(device):
    """The switch run with the shunt MIM stack taken off the drain."""
    return replace(device, c_drain=device.c_drain - device.c_shunt[None, :],
                   c_shunt=np.zeros_like(device.c_shunt))


# FIGURES

def waveform(phasors, samples=SAMPLES):
    """One cycle from peak phasors at harmonics 0 to N/2 ([side, harmonic])."""
    spectrum = np.array(phasors, dtype=complex) * samples / 2
    spectrum[..., 0] *= 2
    spectrum[..., -1] *= 2
    return np.fft.irfft(spectrum, n=samples, axis=-1)


def threshold(device):
    """Linear-extrapolation threshold of the switch run's channel conductance."""
    slope = np.gradient(device.conductance, device.gate)
    steepest = int(np.argmax(slope))
    return float(device.gate[steepest] - device.conductance[steepest] / slope[steepest])


def figures(model, drive, mims):
    """The model's point with the drain at turn-on (where a gate rises through the switch's
    threshold, NaN if it never falls below it), the peak drain and the largest MIM voltage;
    mims(steady) gives the MIM voltages that the candidate adds."""
    steady = model.steady(drive)
    point = model.point(drive, steady)
    level = threshold(model.device)
    try:
        point["vd_on_v"] = scan.turn_on_drain(steady.drain, drive.gate, (level, level))
    except measure.MeasureError:
        point["vd_on_v"] = math.nan
    point["mim_peak_v"] = max(drive.coupling, *mims(steady))
    return point


def top_share(folder):
    """The upper shunt MIM's share of the drain's peak in a pa run. The stack's middle carries
    its wiring and the lower MIM's bottom plate, so the upper MIM takes more than half."""
    t, wave = measure.load(Path(folder) / "pa.dat", measure.PA_COLUMNS, measure.stop_time("pa"))
    last = t >= t[-1] - measure.WINDOW_CYCLES / F0
    return float(np.max(np.abs(wave["dp"] - wave["shp"])[last]) / np.max(np.abs(wave["dp"])[last]))


def stack_mims(share, at_switch=None):
    """The upper MIM of the shunt stack: its share of the drain, or of what the switch under
    the stack leaves. The switch node's DC is taken at VSS, the worst case for the MIMs."""
    def voltages(steady):
        across = steady.drain
        if at_switch is not None:
            across = across - waveform(drain.phasors(across) * at_switch[None, :])
        return [share * float(np.max(np.abs(across)))]
    return voltages


def output_mims(block, lower, vdd, c_series=None, terminal=0.0):
    """The DC block of the output switch (VDD across it in the lower setting) or the series
    capacitor of candidate D, from the output current at f0."""
    def voltages(steady):
        v_out = abs(steady.output[1])
        current = v_out * abs(1 / network.R_LOAD + 1j * W0 * terminal)
        found = []
        if block:
            found.append((vdd if lower else 0.0) + current / (W0 * block))
        if c_series:
            found.append(current / (W0 * c_series))
        return found
    return voltages


def both(*functions):
    def voltages(steady):
        return [v for function in functions for v in function(steady)]
    return voltages


def back_off(model, drive, target_dbm):
    """Candidate E: the gate swing about its mean scaled by k, as a smaller coupling MIM would
    give, with the drive energy scaled by the same k, until the output power meets the
    target."""
    def scaled(k):
        return replace(drive.scaled(k), energy=drive.energy * k)

    low, high = 0.02, 1.0
    if model.point(scaled(high))["pout_dbm"] < target_dbm:
        raise CandidateError("full drive does not reach the target power")
    for _ in range(DRIVE_STEPS):
        middle = 0.5 * (low + high)
        if model.point(scaled(middle))["pout_dbm"] < target_dbm:
            low = middle
        else:
            high = middle
    return high, scaled(high)


# CANDIDATES

def read_block(cells=None):
    """The DC block's capacitance (F) is from the MIM table; the return switch's width, um."""
    try:
        cell = read_cell("outsw", cells) if cells else read_cell("outsw")
        blocks = [i for i in cell.instances.values()
                  if i.model == budget.KIT_PREFIX + budget.MIM_MODEL]
        return [budget.mim_side(i) for i in blocks], cell.instance("xret").number("w")
    except (CellError, budget.BudgetError) as error:
        raise CandidateError(str(error)) from None


def evaluate(corner, record_folder, out, tables=TABLES):
    vdd, found = scan.read_record(record_folder, corner)
    high, lower = models(found)
    source = found["balun"].parent
    bare_folder = runs.run(runs.BENCHES / "model_balun_bare.sp", Path(out) / "balun_bare",
                           source / "header.spice", source / "cells.spice",
                           [f"balun_{port}.dat" for port in (1, 2, 3)],
                           {"harmonics": HARMONICS, "f0": F0})
    bare = network.read_network(bare_folder, F0, HARMONICS)

    # kit switches are sized at tt and simulated at the corner's supply
    here, typical = switch_columns(corner, tables), switch_columns("tt", tables)
    typical_vdd = read_corners()["tt"].vdd
    mim = read_table(Path(tables) / corner / MIM_TABLE, ("side_um", "cap_ff"))
    sides, return_width = read_block()
    c_block = sum(budget.mim_capacitance(mim, side) for side in sides)
    c_return = kit_switch(return_width, here, vdd).c_off
    bypass = kit_switch(width_for(BYPASS_OHMS, typical, typical_vdd), here, vdd)

    high_drive = driver.interpolate(high.drives, vdd)
    lower_drive = driver.interpolate(lower.drives, vdd)
    full, active = high.device, lower.device
    stack = float(np.mean(full.c_shunt))
    shares = {"high": top_share(found["pa"]), "lower": top_share(found["pa_lp"])}
    shunt_only = stack_mims(shares["high"])
    shunt_lower = stack_mims(shares["lower"])
    results = {"shares": shares}

    def add(name, high_model, lower_model, high_mims, lower_mims, switches, drive=None):
        results[name] = {
            "high": figures(high_model, high_drive, high_mims),
            "lower": figures(lower_model, drive or lower_drive, lower_mims),
            "switches": switches,
        }

    reference = Model(bare, full, high.drives)
    results["reference"] = {"high": figures(reference, high_drive, shunt_only)}

    add("A", high, lower, both(shunt_only, output_mims(c_block, False, vdd)),
        both(shunt_lower, output_mims(c_block, True, vdd)),
        {"return switch": f"{return_width:.0f} um, off {1e15 * c_return:.0f} fF"})
    add("B", reference, Model(bare, active, lower.drives), shunt_only, shunt_lower, {})

    for ohms in SHUNT_SWITCH_OHMS:
        kit = kit_switch(width_for(ohms, typical, typical_vdd), here, vdd)
        on, on_share = mim_branch(stack, kit, True)
        off, at_switch = mim_branch(stack, kit, False)
        switch = {"MIM switch": f"{kit.width:.0f} um, {kit.r_on:.1f} ohm, "
                                f"off {1e15 * kit.c_off:.0f} fF"}
        for changed, (high_balun, lower_balun) in ((False, (bare, bare)),
                                                   (True, (high.balun, lower.balun))):
            extra = output_mims(c_block, False, vdd) if changed else lambda s: []
            extra_lower = output_mims(c_block, True, vdd) if changed else lambda s: []
            name = f"C{ohms:g}" + ("L" if changed else "")
            add(name, Model(high_balun, without_stack(full), high.drives, branch=on),
                Model(lower_balun, without_stack(active), lower.drives, branch=off),
                both(stack_mims(shares["high"], on_share), extra),
                both(stack_mims(shares["lower"], at_switch), extra_lower),
                dict(switch, **({"return switch": f"{return_width:.0f} um"} if changed else {})))

    add("D", Model(bypassed_capacitor(bare, c_return, bypass, True), full, high.drives),
        Model(bypassed_capacitor(bare, c_return, bypass, False), active, lower.drives),
        shunt_only, both(shunt_lower, output_mims(None, True, vdd, c_return, bypass.c_off)),
        {"bypass switch": f"{bypass.width:.0f} um, {bypass.r_on:.2f} ohm, "
                          f"{1e15 * bypass.c_off:.0f} fF at each terminal",
         "series capacitor": f"{1e15 * c_return:.0f} fF"})

    factor, backed = back_off(reference, high_drive, results["A"]["lower"]["pout_dbm"])
    coupling = high_drive.coupling + (1 - factor) * high_drive.swing()
    add("E", reference, reference, shunt_only,
        lambda steady: [coupling, *shunt_lower(steady)],
        {"drive factor": f"{factor:.3f}"}, drive=backed)
    return results


# REPORT

ROWS = (("pout_dbm", "Output power, dBm", "{:.2f}"),
        ("drain_efficiency_pct", "Drain efficiency, %", "{:.1f}"),
        ("pae_pct", "PAE, %", "{:.1f}"),
        ("pdc_mw", "Total supply power, mW", "{:.2f}"),
        ("driver_share_pct", "Drivers' share, %", "{:.1f}"),
        ("sat_margin", "Saturation margin", "{:.2f}"),
        ("vd_on_v", "Drain at turn-on, V", "{:.2f}"),
        ("vd_peak_v", "Peak drain, V", "{:.2f}"),
        ("mim_peak_v", "Largest MIM voltage, V", "{:.2f}"))


def table(results):
    names = [name for name in results if name not in ("reference", "shares")]
    reference = results["reference"]["high"]
    lines = ["| Lower setting | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for key, title, form in ROWS:
        lines.append(f"| {title} | "
                     + " | ".join(form.format(results[n]["lower"][key]) for n in names) + " |")
    lines.append("| High setting: output power against no switch, dB | " + " | ".join(
        f"{results[n]['high']['pout_dbm'] - reference['pout_dbm']:+.2f}" for n in names) + " |")
    lines.append("| High setting: PAE against no switch, points | " + " | ".join(
        f"{results[n]['high']['pae_pct'] - reference['pae_pct']:+.1f}" for n in names) + " |")
    notes = [f"- {n}: " + ", ".join(f"{k} {v}" for k, v in results[n]["switches"].items())
             for n in names if results[n]["switches"]]
    shares = results["shares"]
    lines += ["", f"High setting with no added switch: {reference['pout_dbm']:.2f} dBm, "
              f"PAE {reference['pae_pct']:.1f}%. Upper shunt MIM's share of the drain: "
              f"{shares['high']:.2f} high, {shares['lower']:.2f} lower (pa runs).", *notes]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.candidates",
        description="Model every lower-setting candidate on the runs of make model at a corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--runs", help="folder of the model record (default: make model's)")
    parser.add_argument("--tables", default=str(TABLES), help="folder of the corner tables")
    args = parser.parse_args(argv)
    folder = Path(args.runs) if args.runs else scan.runs_folder(args.corner)
    out = BUILD / "candidates" / args.corner
    try:
        results = evaluate(args.corner, folder, out, args.tables)
    except (CandidateError, TableError, budget.BudgetError, scan.ScanError, *ERRORS) as error:
        print(f"candidates: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    (out / "candidates.json").write_text(json.dumps(results, indent=1) + "\n")
    print(table(results), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
