"""Figures of the pa, wake, rfgap and idle benches, from the waveforms that each deck writes."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from hunt_switch.budget import DESIGN
from hunt_switch.cells import spice_number

F0 = 2.44e9
R_LOAD = 50.0
WINDOW_CYCLES = 10
POUT_AGREE_DB = 0.05
H2_AGREE_DB = 1.0
WAKE_BAND_DB = 1.0
GAP_MIN_CYCLES = 10
# ngspice converges each node voltage only to vntol (1 uV by default, left alone by every
# bench), so a tone below that amplitude is not resolved by the record.
SOLVER_VNTOL = 1e-6
IDLE_HARMONICS = 8  # the tone search runs up to 8 f0
# The record must reach the deck's stop time to within this share of it.
STOP_AGREE = 1e-6

BENCH_DECKS = Path(__file__).resolve().parents[1] / "benches"
TRAN = re.compile(r"^\s*tran\s+\S+\s+(\S+)", re.IGNORECASE | re.MULTILINE)
PARAM = re.compile(r"^\s*\.param\s+(.+)$", re.IGNORECASE | re.MULTILINE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\S+)")

# The switch threshold is not recorded. The gate bias VBG is set this far above it, and VBG is
# the gate's mean, so the gate's mean less this stands for the threshold.
VBG_ABOVE_VTH = DESIGN["enbias"]["vbg_above_vth"]

SEGMENT_COLUMNS = ["gps", "gns", "vbps", "vbns", "out"]
PA_COLUMNS = ["rfout", "emf", "rfin", "vdd", "idd", "dp", "dn", "shp", "shn",
              "gp", "gn", "vbp", "vbn", "inp", "inn"] + SEGMENT_COLUMNS
WAKE_COLUMNS = ["rfout", "en", "vbp", "vbn", "vdd", "dp", "dn", "shp", "shn", "gp", "gn"] + SEGMENT_COLUMNS
RFGAP_COLUMNS = ["rfout", "emf", "vbp", "vbn", "dp", "dn", "shp", "shn", "gp", "gn"] + SEGMENT_COLUMNS
CHANGE_COLUMNS = ["rfout", "lp", "vdd", "vbp", "vbn", "vbps", "vbns", "dp", "dn", "shp", "shn",
                  "gp", "gn", "gps", "gns", "out", "ret"]
IDLE_COLUMNS = ["rfout", "vdd", "idd"]


class MeasureError(Exception):
    pass


def stop_time(bench, decks=BENCH_DECKS):
    """Stop time of the bench deck's transient, a number or a .param of the deck."""
    path = Path(decks) / f"{bench}.sp"
    if not path.is_file():
        raise MeasureError(f"{path}: no deck to read the stop time from")
    text = path.read_text()
    found = TRAN.findall(text)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} tran lines, expected one")
    value = found[0]
    if value.startswith("$&"):
        params = {name.lower(): given for line in PARAM.findall(text)
                  for name, given in ASSIGNMENT.findall(line)}
        value = params.get(value[2:].lower(), value)
    stop = spice_number(value)
    if stop is None or not stop > 0:
        raise MeasureError(f"{path}: stop time {found[0]} is not a number")
    return stop


def load(path, names, t_stop=None):
    """Read an ngspice wrdata file: a time column before each vector. With t_stop, the record
    must run from 0 to that time."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise MeasureError(f"{path}: unreadable ({err})") from err
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)}")
    if data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: too short or not finite")
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time runs backwards")

    # one run writes the same time before every vector
    if np.any(data[:, 2::2] != t[:, None]):
        raise MeasureError(f"{path}: the time columns differ, so the vectors are not of one run")
    if t_stop is not None and (abs(t[0]) > STOP_AGREE * t_stop
                               or abs(t[-1] - t_stop) > STOP_AGREE * t_stop):
        raise MeasureError(f"{path}: the record runs from {t[0]:.4g} to {t[-1]:.4g} s, "
                           f"not from 0 to the deck's stop at {t_stop:.4g} s")
    waves = {name: data[:, 2 * i + 1] for i, name in enumerate(names)}
    return t, waves


def resample(t, y, t0, t1, points_per_cycle=512, f0=F0):
    """Uniform samples of y over [t0, t1), which holds a whole number of cycles."""
    cycles = int(round((t1 - t0) * f0))
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15 or cycles < 1:
        raise MeasureError(f"window {t0:.4g}..{t1:.4g} s lies outside the run")
    grid = t0 + np.arange(cycles * points_per_cycle) / (points_per_cycle * f0)
    return grid, np.interp(grid, t, y)


def harmonic(t, y, t0, t1, k, f0=F0):
    """Complex peak amplitude of harmonic k over whole cycles [t0, t1)."""
    grid, ys = resample(t, y, t0, t1, f0=f0)
    return 2.0 * np.mean(ys * np.exp(-2j * np.pi * k * f0 * grid))


def average(t, y, t0, t1, f0=F0):
    return float(np.mean(resample(t, y, t0, t1, f0=f0)[1]))


def dbm(watts):
    return 10.0 * np.log10(max(watts, 1e-23) / 1e-3)


def crossings(t, y, level, rising):
    """Interpolated times at which y crosses level, rising or falling."""
    above = y > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    idx = idx[above[idx + 1] == rising]
    frac = (level - y[idx]) / (y[idx + 1] - y[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def duty(t, y, level, t0, t1, f0=F0):
    """Share of time above level, in percent, over whole cycles."""
    _, ys = resample(t, y, t0, t1, f0=f0)
    return 100.0 * float(np.mean(ys > level))


def skew(t, rising_wave, falling_wave, level, t0, t1, f0=F0):
    """Mean time from each rising crossing of one rail to the nearest falling one of the other.

    Edges without a partner within a quarter period (at the ends of the record) are left out.
    """
    up = crossings(t, rising_wave, level, True)
    down = crossings(t, falling_wave, level, False)
    up = up[(up >= t0) & (up < t1)]
    if len(up) == 0 or len(down) == 0:
        raise MeasureError("a rail does not switch in the window")
    nearest = down[np.abs(down[None, :] - up[:, None]).argmin(axis=1)]
    offset = up - nearest
    paired = np.abs(offset) < 0.25 / f0
    if np.count_nonzero(paired) < len(up) - 1:
        raise MeasureError("the rails are not complementary in the window")
    return float(np.mean(offset[paired]))


def turn_on_drain(t, gate, drain, t0, t1, f0=F0, threshold=None):
    """Mean drain voltage at the gate's rising crossings of the switch threshold, one a cycle.
    The threshold is taken from the gate's mean unless it is given."""
    if threshold is None:
        threshold = average(t, gate, t0, t1, f0) - VBG_ABOVE_VTH
    edges = crossings(t, gate, threshold, True)
    edges = edges[(edges >= t0) & (edges < t1)]
    cycles = int(round((t1 - t0) * f0))
    if len(edges) != cycles:
        raise MeasureError(f"the gate rises through its threshold {len(edges)} times "
                           f"in {cycles} cycles")
    return float(np.mean(np.interp(edges, t, drain)))


def window_figures(t, w, t0, t1):
    v1 = harmonic(t, w["rfout"], t0, t1, 1)
    v2 = harmonic(t, w["rfout"], t0, t1, 2)
    v3 = harmonic(t, w["rfout"], t0, t1, 3)
    source = harmonic(t, w["emf"], t0, t1, 1)
    pout = abs(v1) ** 2 / (2 * R_LOAD)
    h2 = 20.0 * np.log10(max(abs(v2), 1e-15) / max(abs(v1), 1e-15))
    h3 = 20.0 * np.log10(max(abs(v3), 1e-15) / max(abs(v1), 1e-15))
    pin = average(t, w["rfin"] * (w["emf"] - w["rfin"]) / R_LOAD, t0, t1)
    pdc = average(t, -w["vdd"] * w["idd"], t0, t1)
    idd = average(t, -w["idd"], t0, t1)
    phase = float(np.degrees(np.angle(v1 / source)))
    return {"pout": pout, "h2": h2, "h3": h3, "pin": pin, "pdc": pdc, "idd": idd, "phase": phase}


def mim_peak(w, mask):
    """Largest voltage across any MIM of the core and balun."""
    pairs = [("dp", "shp"), ("shp", None), ("dn", "shn"), ("shn", None),
             ("gp", "vbp"), ("gn", "vbn"), ("gps", "vbps"), ("gns", "vbns"),
             ("out", "rfout"), ("rfout", None)]
    peak = 0.0
    for top, bottom in pairs:
        across = w[top] - (w[bottom] if bottom else 0.0)
        peak = max(peak, float(np.max(np.abs(across[mask]))))
    return peak


def pa(t, w, f0=F0):
    period = 1.0 / f0
    t_end = t[-1] - 1e-15
    second = (t_end - WINDOW_CYCLES * period, t_end)
    first = (second[0] - WINDOW_CYCLES * period, second[0])
    a = window_figures(t, w, *first)
    b = window_figures(t, w, *second)
    dp_db = abs(dbm(a["pout"]) - dbm(b["pout"]))
    dh2_db = abs(a["h2"] - b["h2"])
    if dp_db > POUT_AGREE_DB or dh2_db > H2_AGREE_DB:
        raise MeasureError(f"not settled: windows differ by {dp_db:.3f} dB in output power "
                           f"and {dh2_db:.2f} dB in H2")
    if not b["pdc"] > 0:
        raise MeasureError(f"supply power {1e3 * b['pdc']:.4g} mW is not positive")
    mask = (t >= first[0]) & (t <= second[1])
    vmid = 0.5 * average(t, w["vdd"], *second)
    pae = 100.0 * (b["pout"] - b["pin"]) / b["pdc"]

    # the half further from zero-voltage switching, with its sign
    vd_on = max((turn_on_drain(t, w[gate], w[drain], *second)
                 for gate, drain in (("vbp", "dp"), ("vbn", "dn"))), key=abs)
    return {
        "pout_dbm": dbm(b["pout"]),
        "pae_pct": pae,
        "h2_dbc": b["h2"],
        "h3_dbc": b["h3"],
        "pdc_mw": 1e3 * b["pdc"],
        "idd_ma": 1e3 * b["idd"],
        "pin_dbm": dbm(b["pin"]),
        "phase_deg": b["phase"],  # output fundamental against the source's
        "vd_peak_v": float(max(np.max(w["dp"][mask]), np.max(w["dn"][mask]))),
        "vd_on_v": vd_on,
        "mim_peak_v": mim_peak(w, mask),
        "duty_pct": duty(t, w["inp"], vmid, *second),
        "duty_n_pct": duty(t, w["inn"], vmid, *second),
        "skew_ps": 1e12 * skew(t, w["inp"], w["inn"], vmid, *second),
        "settle_pout_db": dp_db,
        "settle_h2_db": dh2_db,
    }


def cycle_power(t, y, t0, t1, f0=F0):
    """Fundamental output power of each whole cycle from t0 on."""
    n = int(np.floor((t1 - t0) * f0 + 1e-6))
    starts = t0 + np.arange(n) / f0
    power = np.array([abs(harmonic(t, y, s, s + 1 / f0, 1, f0)) ** 2 / (2 * R_LOAD) for s in starts])
    return starts, power


def recovery(t, y, t_start, f0=F0, t_end=None):
    """Time from t_start to the first cycle after which every cycle's fundamental power stays
    within 1 dB of the final power, and that final power.

    The final power is that of the last 10 cycles before t_end (the end of the record unless
    given), which must agree with the 10 before them.
    """
    period = 1.0 / f0
    t_end = t[-1] - 1e-15 if t_end is None else t_end
    last = (t_end - WINDOW_CYCLES * period, t_end)
    before = (last[0] - WINDOW_CYCLES * period, last[0])
    if t_start > before[0]:
        raise MeasureError("the run ends less than 20 cycles after the start")
    p_last = abs(harmonic(t, y, *last, 1, f0)) ** 2 / (2 * R_LOAD)
    p_before = abs(harmonic(t, y, *before, 1, f0)) ** 2 / (2 * R_LOAD)
    if abs(dbm(p_last) - dbm(p_before)) > POUT_AGREE_DB * 2:
        raise MeasureError("output power still moving at the end of the run")
    starts, power = cycle_power(t, y, t_start, last[0], f0)
    outside = np.abs(np.array([dbm(p) for p in power]) - dbm(p_last)) > WAKE_BAND_DB
    if not np.any(~outside):
        raise MeasureError("output never comes within 1 dB of its final power")
    t_in = starts[np.nonzero(outside)[0][-1]] + period if np.any(outside) else t_start
    return t_in - t_start, p_last


def gate_extremes(w, mask):
    gates = ("vbp", "vbn", "vbps", "vbns")
    low = min(np.min(w[gate][mask]) for gate in gates)
    high = max(np.max(w[gate][mask]) for gate in gates)
    return float(low), float(high)


def wake(t, w, f0=F0):
    vmid = 0.5 * float(np.median(w["vdd"]))
    edges = crossings(t, w["en"], vmid, True)
    if len(edges) != 1:
        raise MeasureError(f"EN rises {len(edges)} times, expected once")
    t_en = edges[0]
    delay, p_last = recovery(t, w["rfout"], t_en, f0)
    after = t >= t_en
    vg_min, vg_max = gate_extremes(w, after)
    return {
        "wake_ns": 1e9 * delay,
        "pout_final_dbm": dbm(p_last),
        "vg_min_v": vg_min,
        "vg_max_v": vg_max,
        "mim_peak_v": mim_peak(w, after),
    }


def carrier_gap(t, emf, f0=F0):
    """Last sample before, and first sample after, the one stretch of at least 10 cycles in
    which the source EMF stays below half its peak."""
    level = 0.5 * float(np.max(np.abs(emf)))
    on = np.nonzero(np.abs(emf) > level)[0]
    if level <= 0 or len(on) < 2:
        raise MeasureError("no carrier in the record")
    shortest = GAP_MIN_CYCLES / f0
    if t[-1] - t[on[-1]] > shortest:
        raise MeasureError("the carrier does not return")
    quiet = np.nonzero(np.diff(t[on]) > shortest)[0]
    if len(quiet) != 1:
        raise MeasureError(f"the carrier stops {len(quiet)} times, expected once")
    return t[on[quiet[0]]], t[on[quiet[0] + 1]]


def rfgap(t, w, f0=F0):
    t_stop, t_back = carrier_gap(t, w["emf"], f0)
    delay, p_last = recovery(t, w["rfout"], t_back, f0)
    span = t >= t_stop
    vg_min, vg_max = gate_extremes(w, span)
    return {
        "rfgap_ns": 1e9 * delay,
        "gap_ns": 1e9 * (t_back - t_stop),
        "pout_final_dbm": dbm(p_last),
        "vg_min_v": vg_min,
        "vg_max_v": vg_max,
        "mim_peak_v": mim_peak(w, span),
    }


def idle(t, w, span_cycles=100, f0=F0):
    """Largest output tone over the last span, on a grid of f0/span_cycles, up to 8 f0."""
    t_end = t[-1] - 1e-15
    t0 = t_end - span_cycles / f0

    # Judge the record's own steps, since the resampled grid always looks fine enough. Four
    # points in each period of 8 f0 are asked for, twice the Nyquist rate.
    inside = t >= t0 - 1 / f0
    largest = float(np.max(np.diff(t[inside]))) if np.count_nonzero(inside) > 1 else np.inf
    finest = 1.0 / (4 * IDLE_HARMONICS * f0)
    if largest > finest:
        raise MeasureError(f"idle record too coarse for the tone search: a step of "
                           f"{1e12 * largest:.3g} ps, at most {1e12 * finest:.3g} ps")
    if not np.any(w["idd"] != 0):
        raise MeasureError("the supply current is zero throughout")
    grid, ys = resample(t, w["rfout"], t0, t_end, f0=f0)
    spectrum = 2.0 * np.fft.rfft(ys) / len(ys)
    bins = np.arange(1, IDLE_HARMONICS * span_cycles + 1)
    tone = dbm(np.max(np.abs(spectrum[bins])) ** 2 / (2 * R_LOAD))
    floor = dbm(SOLVER_VNTOL ** 2 / (2 * R_LOAD))

    # a tone under the floor is reported at the floor, as an upper bound
    return {"tone_dbm": max(tone, floor), "floor_dbm": floor, "tone_resolved": int(tone > floor),
            "idd_ma": 1e3 * average(t, -w["idd"], t0, t_end, f0)}


def change(t, w, f0=F0):
    """LP rises once and falls once with EN high and the carrier on."""
    vmid = 0.5 * float(np.median(w["vdd"]))
    rises = crossings(t, w["lp"], vmid, True)
    falls = crossings(t, w["lp"], vmid, False)
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise MeasureError(f"LP rises {len(rises)} and falls {len(falls)} times, "
                           f"expected once each, rising first")
    t_low, t_high = rises[0], falls[0]
    to_low, p_low = recovery(t, w["rfout"], t_low, f0, t_end=t_high)
    to_high, p_high = recovery(t, w["rfout"], t_high, f0)
    after = t >= t_low
    vg_min, vg_max = gate_extremes(w, after)
    return {
        "to_low_ns": 1e9 * to_low,
        "to_high_ns": 1e9 * to_high,
        "change_ns": 1e9 * max(to_low, to_high),
        "pout_low_dbm": dbm(p_low),
        "pout_high_dbm": dbm(p_high),
        "vg_min_v": vg_min,
        "vg_max_v": vg_max,
        "vd_max_v": float(max(np.max(w["dp"][after]), np.max(w["dn"][after]))),
        "ret_min_v": float(np.min(w["ret"][after])),
        "ret_max_v": float(np.max(w["ret"][after])),
        "mim_peak_v": mim_peak(w, after),
    }


BENCHES = {"pa": (PA_COLUMNS, pa), "wake": (WAKE_COLUMNS, wake), "rfgap": (RFGAP_COLUMNS, rfgap),
           "idle": (IDLE_COLUMNS, idle), "change": (CHANGE_COLUMNS, change)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        print("measure: no run folder (set SIGNOFF_DIR or give --dir)", file=sys.stderr)
        return 2
    columns, figures = BENCHES[args.bench]
    try:
        t, waves = load(os.path.join(args.dir, f"{args.bench}.dat"), columns,
                        stop_time(args.bench))
        result = figures(t, waves)
    except MeasureError as err:
        print(f"measure {args.bench}: {err}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
