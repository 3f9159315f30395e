"""Steady state of one drain of the switch pair against the balun, and the efficiency budget."""

import math
from dataclasses import dataclass

import numpy as np

from model import network as balun

NEWTON_STEPS = 100
NEWTON_TOLERANCE = 1e-9  # V
NEWTON_LARGEST = 0.5  # V, longest step at any sample


class DrainError(RuntimeError):
    pass


def harmonic_operator(response):
    """Real N x N matrix that applies a response given at harmonics 0 to N/2 to N samples of a
    periodic signal. The Nyquist term is kept real, so the result stays real."""
    response = np.array(response, dtype=complex)
    samples = 2 * (len(response) - 1)
    response[-1] = response[-1].real
    basis = np.fft.rfft(np.eye(samples), axis=0)
    return np.fft.irfft(response[:, None] * basis, n=samples, axis=0)


def phasors(samples):
    """Peak phasors at harmonics 0 to N/2 (DC as the mean), x = Re(X exp(j k w0 t)), along the
    last axis."""
    samples = np.asarray(samples, dtype=float)
    spectrum = 2.0 * np.fft.rfft(samples, axis=-1) / samples.shape[-1]
    spectrum[..., 0] /= 2.0
    if samples.shape[-1] % 2 == 0:
        spectrum[..., -1] /= 2.0  # the Nyquist term, like DC, has no twin
    return spectrum


@dataclass(frozen=True)
class Charge:
    """Drain charge q(v) of the switch's shunt capacitance C_S(v) at its off-state gate."""
    volts: np.ndarray
    farads: np.ndarray

    def c(self, v):
        return np.interp(v, self.volts, self.farads)

    def q(self, v):
        steps = np.diff(self.volts) * 0.5 * (self.farads[1:] + self.farads[:-1])
        charge = np.concatenate([[0.0], np.cumsum(steps)])
        # straight on past the table, at its end values
        below = self.farads[0] * (v - self.volts[0])
        above = charge[-1] + self.farads[-1] * (v - self.volts[-1])
        return np.where(v < self.volts[0], below,
                        np.where(v > self.volts[-1], above, np.interp(v, self.volts, charge)))


@dataclass(frozen=True)
class Steady:
    vdd: float
    f0: float
    drain: np.ndarray  # V, [side, sample] over one cycle
    switch_current: np.ndarray  # A, through each channel
    port_current: np.ndarray  # A, into each drain port of the balun
    output: np.ndarray  # V, peak phasors of the 50 ohm load at 0, f0, 2 f0, ...
    pout: float  # W at f0
    drain_dc_power: float  # W, both sides

    @property
    def i_dc(self):
        return float(self.switch_current.mean())

    @property
    def i_rms(self):
        return float(np.sqrt(np.mean(self.switch_current**2)))

    @property
    def drain_efficiency(self):
        return self.pout / self.drain_dc_power

    @property
    def h2_dbc(self):
        return 20 * math.log10(max(abs(self.output[2]), 1e-15) / abs(self.output[1]))


def solve(channel, gate, charge, network, vdd, f0, branch=None):
    """Drain voltages over one cycle of both switches, with their gates given at N samples
    each: (Y + Y_B) (v - VDD) + i(v_G, v) + d q(v)/dt = 0, with Y the balun's two-port drain
    admittance at each harmonic, Y_B the admittance of a linear branch from each drain to VSS
    (none unless given; it must be open at DC) and channel(v_G, v) giving the channel current
    i and di/dv."""
    gate = np.asarray(gate, dtype=float)
    sides, samples = gate.shape
    harmonics = samples // 2
    if sides != 2 or samples % 2:
        raise DrainError("the gates must be two rows of an even number of samples")
    if len(network.f) != harmonics + 1:
        raise DrainError(f"the balun network has {len(network.f)} points and {samples} samples "
                         f"need the harmonics 0 to {harmonics}")
    if not np.allclose(network.f, f0 * np.arange(harmonics + 1), rtol=1e-9, atol=1.0):
        raise DrainError("the balun network is not at the harmonics of f0")
    y = balun.drain_admittance(network)
    shunt = np.zeros((2 * samples, 2 * samples))
    if branch is not None:
        branch = np.asarray(branch, dtype=complex)
        if branch.shape != (harmonics + 1,) or branch[0] != 0:
            raise DrainError("the drain branch needs an admittance at each harmonic, nil at DC")
        shunt = np.kron(np.eye(2), harmonic_operator(branch))
    admittance = np.block([[harmonic_operator(y[:, row, column]) for column in range(2)]
                           for row in range(2)]) + shunt
    d_dt = harmonic_operator(2j * math.pi * f0 * np.arange(harmonics + 1))
    derivative = np.kron(np.eye(2), d_dt)
    supply = np.full(2 * samples, vdd)
    gate = gate.reshape(-1)

    # first guess: each channel a resistance at its slope at 0 V, C_S held at its value at VDD
    _, g = channel(gate, np.zeros_like(gate))
    start = admittance + np.diag(g) + charge.c(vdd) * derivative
    v = np.linalg.solve(start, admittance @ supply)
    for _ in range(NEWTON_STEPS):
        current, slope = channel(gate, v)
        residual = admittance @ (v - supply) + current + derivative @ charge.q(v)
        jacobian = admittance + np.diag(slope) + derivative * charge.c(v)[None, :]
        step = np.linalg.solve(jacobian, -residual)
        longest = np.max(np.abs(step))
        v = v + step * min(1.0, NEWTON_LARGEST / longest) if longest > 0 else v
        if longest < NEWTON_TOLERANCE:
            break
    else:
        raise DrainError(f"the drain solve did not converge in {NEWTON_STEPS} steps")

    switch_current = channel(gate, v)[0]
    port_current = -(switch_current + derivative @ charge.q(v) + shunt @ v)
    drain, switch_current, port_current = (x.reshape(2, samples)
                                           for x in (v, switch_current, port_current))
    output = balun.output_voltage(network, phasors(drain), phasors(port_current))
    return Steady(
        vdd=vdd,
        f0=f0,
        drain=drain,
        switch_current=switch_current,
        port_current=port_current,
        output=output,
        pout=abs(output[1]) ** 2 / (2 * balun.R_LOAD),
        drain_dc_power=vdd * float(switch_current.mean(axis=1).sum()),
    )


# EFFICIENCY BUDGET

@dataclass(frozen=True)
class Budget:
    f_c: float
    f_i: float
    v_sat: float
    alpha: float
    eta: float


def budget(steady, r_on, c_out, c_s):
    """Equations (3), (2) and (7) of the class-E/F2 reference, Section II, with F_C and F_I
    taken from the solved switch current."""
    w0 = 2 * math.pi * steady.f0
    f_i = steady.i_rms / steady.i_dc
    v_sat = r_on * steady.i_dc * f_i**2
    supply = float(steady.drain.mean())  # the drains' own DC, after the balun's drop
    f_c = steady.i_dc / (c_s * w0 * (supply - v_sat))
    alpha = c_out / c_s
    eta = alpha / (alpha + f_c * f_i**2 * r_on * c_out * w0)
    return Budget(f_c, f_i, v_sat, alpha, eta)
