"""Energy per cycle and switch gate waveform of the drive chain, from the driver run."""

import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from model.runs import read_numbers

R_SOURCE = 50.0
WINDOW_CYCLES = 5
SETTLED_V = 0.005  # gate mean of the last window against the window before it
PAIR_SHARE = 0.25  # VBN against VBP half a cycle later, share of the swing
COLUMNS = ("emf", "rfin", "vdd", "idd", "vbp", "vbn", "gp", "gn")


class DriverError(RuntimeError):
    pass


@dataclass(frozen=True)
class Drive:
    vdd: float
    energy: float  # J drawn from VDD in one cycle
    pin: float  # W taken from the carrier source
    gate: np.ndarray  # V, VBP and VBN over one cycle, on a uniform grid from the source's edge
    emf_phase: float  # rad, phase of the source's fundamental on the same grid
    coupling: float = math.nan  # V, largest across an active segment's coupling MIM

    def swing(self):
        return 0.5 * float(np.ptp(self.gate[0]))

    def scaled(self, factor):
        """The gate waveforms with their swing about their means scaled, for a drive sweep."""
        mean = self.gate.mean(axis=1, keepdims=True)
        return replace(self, gate=mean + factor * (self.gate - mean))


def fold(t, y, t0, cycles, f0, samples):
    """Mean of y over whole cycles from t0, as one cycle of samples."""
    grid = t0 + np.arange(cycles * samples) / (samples * f0)
    return np.interp(grid, t, y).reshape(cycles, samples).mean(axis=0)


def read_drive(folder, vdd, f0, samples):
    path = Path(folder) / "driver.dat"
    data = read_numbers(path, DriverError)
    if data.shape[1] != 2 * len(COLUMNS) or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise DriverError(f"{path}: expected {2 * len(COLUMNS)} finite columns")
    t = data[:, 0]
    wave = {name: data[:, 2 * i + 1] for i, name in enumerate(COLUMNS)}
    if abs(float(np.median(wave["vdd"])) - vdd) > 1e-6:
        raise DriverError(f"{path}: the run's supply is {np.median(wave['vdd']):.4f} V, "
                          f"not {vdd:.4f} V")

    # two windows of whole cycles at the end, aligned to the source's period
    period = 1.0 / f0
    end = np.floor(t[-1] * f0 + 1e-6) * period
    last = end - WINDOW_CYCLES * period
    before = last - WINDOW_CYCLES * period
    if before < t[0]:
        raise DriverError(f"{path}: run shorter than {2 * WINDOW_CYCLES} cycles")
    window = {name: fold(t, values, last, WINDOW_CYCLES, f0, samples)
              for name, values in wave.items()}
    earlier = fold(t, wave["vbp"], before, WINDOW_CYCLES, f0, samples)
    drift = abs(float(window["vbp"].mean() - earlier.mean()))
    if drift > SETTLED_V:
        raise DriverError(f"{path}: gate mean still moving ({1e3 * drift:.1f} mV between the "
                          "last two windows)")

    # a gross check that both gates switch in antiphase; the model takes each as it is
    shifted = np.roll(window["vbn"], -samples // 2)
    if np.max(np.abs(shifted - window["vbp"])) > PAIR_SHARE * np.ptp(window["vbp"]):
        raise DriverError(f"{path}: VBN is not VBP half a cycle later")

    current = -float(window["idd"].mean())
    pin = float(np.mean(window["rfin"] * (window["emf"] - window["rfin"]))) / R_SOURCE
    emf = np.fft.rfft(window["emf"])[1]
    gate = np.array([window["vbp"], window["vbn"]])
    coupling = max(float(np.max(np.abs(window["gp"] - window["vbp"]))),
                   float(np.max(np.abs(window["gn"] - window["vbn"]))))
    return Drive(vdd, vdd * current * period, pin, gate, float(np.angle(emf)), coupling)


def delayed(waves, radians):
    """Periodic waveforms (one cycle of samples each) delayed by a phase of the fundamental."""
    spectrum = np.fft.rfft(waves, axis=-1)
    spectrum *= np.exp(-1j * radians * np.arange(spectrum.shape[-1]))
    return np.fft.irfft(spectrum, n=waves.shape[-1], axis=-1)


def gate_phase(drive):
    return float(np.angle(np.fft.rfft(drive.gate[0])[1]))


def interpolate(drives, vdd):
    """Drive at any supply inside the runs, linear between the two nearest. The gates' delay
    is interpolated apart from their shape, so that two edges never blend into a step."""
    drives = sorted(drives, key=lambda d: d.vdd)
    supplies = [d.vdd for d in drives]
    if not supplies[0] - 1e-9 <= vdd <= supplies[-1] + 1e-9:
        raise DriverError(f"{vdd:.3f} V lies outside the driver runs "
                          f"({supplies[0]:.2f} to {supplies[-1]:.2f} V)")
    exact = [d for d in drives if abs(d.vdd - vdd) < 1e-9]
    if exact:
        return exact[0]
    upper = min(max(int(np.searchsorted(supplies, vdd)), 1), len(drives) - 1)
    low, high = drives[upper - 1], drives[upper]
    share = (vdd - low.vdd) / (high.vdd - low.vdd)

    def mix(a, b):
        return (1 - share) * a + share * b

    # phase of the gate's fundamental, the later run taken within half a cycle of the earlier
    start = gate_phase(low)
    turn = (gate_phase(high) - start + np.pi) % (2 * np.pi) - np.pi
    shape = mix(delayed(low.gate, start), delayed(high.gate, start + turn))
    gate = delayed(shape, -(start + share * turn))
    emf = np.angle(mix(np.exp(1j * low.emf_phase), np.exp(1j * high.emf_phase)))
    return Drive(vdd, mix(low.energy, high.energy), mix(low.pin, high.pin), gate, float(emf),
                 mix(low.coupling, high.coupling))
