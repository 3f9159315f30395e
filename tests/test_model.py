import math
import os

import numpy as np
import pytest

from hunt_switch import budget as equations
from model import bench, candidates, drain, driver, network, runs, switch
from model.drain import DrainError
from model.driver import DriverError
from model.network import NetworkError
from model.runs import RunError
from model.switch import SwitchError

F0 = bench.F0
W0 = 2 * math.pi * F0
SIGNOFF_NAMES = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                 "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP")


def cycle(samples):
    return 2 * math.pi * np.arange(samples) / samples


# RUN DECKS

NETLIST = """\
* netlist written by the test
.subckt SWCORE a b
r1 a b 2
.ends SWCORE
.subckt balun a b
r1 a b 3
.ends balun
"""


def compose_files(tmp_path, deck_lines):
    cells = tmp_path / "cells"
    cells.mkdir(exist_ok=True)
    (cells / "swcore.spice").write_text(".subckt swcore a b\nr1 a b 1\n.ends swcore\n")
    (cells / "helper.spice").write_text(".subckt helper a b\nr1 a b 1\n.ends helper\n")
    benches = tmp_path / "benches"
    benches.mkdir(exist_ok=True)
    deck = benches / "deck.sp"
    deck.write_text("\n".join(["deck written by the test", *deck_lines, ".end"]) + "\n")
    header = tmp_path / "header.spice"
    header.write_text(".option reltol=1e-4\n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(NETLIST)
    return deck, header, netlist


def test_compose_drops_listed_cells_and_anchors_other_includes(tmp_path):
    deck, header, netlist = compose_files(
        tmp_path, [".include ../cells/swcore.spice", ".include ../cells/helper.spice",
                   "x1 a b swcore"])
    lines = runs.compose(deck, header, netlist).splitlines()
    assert lines[0] == "deck written by the test"
    assert f".include {netlist.resolve()}" in lines
    assert f".include {(tmp_path / 'cells' / 'helper.spice').resolve()}" in lines
    assert not any("swcore.spice" in line for line in lines)
    assert "x1 a b swcore" in lines


def test_compose_replaces_the_header_supply(tmp_path):
    deck, header, netlist = compose_files(tmp_path, [".param tp={1/f0}"])
    lines = runs.compose(deck, header, netlist, {"vdd": 1.62, "f0": 2.44e9}).splitlines()
    assert [line for line in lines if line.startswith(".param vdd")] == [".param vdd=1.62"]
    assert ".param f0=2.44e+09" in lines
    assert ".param tp={1/f0}" in lines


def test_compose_keeps_the_header_supply_when_not_given(tmp_path):
    deck, header, netlist = compose_files(tmp_path, [])
    assert ".param vdd=1.8" in runs.compose(deck, header, netlist).splitlines()


def test_compose_refuses_a_deck_that_sets_a_model_parameter(tmp_path):
    deck, header, netlist = compose_files(tmp_path, [".param tp=1n vdd=1.8"])
    with pytest.raises(RunError, match="sets vdd"):
        runs.compose(deck, header, netlist, {"vdd": 1.62})


def test_compose_sets_a_deck_parameter_in_place(tmp_path):
    deck, header, netlist = compose_files(tmp_path, [".param tp=1n lp=0", "vlp lp 0 {lp*vdd}"])
    lines = runs.compose(deck, header, netlist, settings={"lp": 1}).splitlines()
    assert ".param tp=1n lp=1" in lines
    assert not any(line.startswith(".param lp") for line in lines)


def test_compose_refuses_a_setting_that_the_deck_lacks(tmp_path):
    deck, header, netlist = compose_files(tmp_path, [".param tp=1n", "vlp lp 0 {lp*vdd}"])
    with pytest.raises(RunError, match="sets no lp"):
        runs.compose(deck, header, netlist, settings={"lp": 1})


def test_compose_refuses_a_missing_include(tmp_path):
    deck, header, netlist = compose_files(tmp_path, [".include ../cells/nowhere.spice"])
    with pytest.raises(RunError, match="nowhere.spice is missing"):
        runs.compose(deck, header, netlist)


def fake_ngspice(tmp_path, monkeypatch, script):
    """An ngspice on PATH that runs the given shell lines in the run folder."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script + "\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def run_once(tmp_path, minutes=runs.MINUTES):
    deck, header, netlist = compose_files(tmp_path, ["r1 a 0 1"])
    return runs.run(deck, tmp_path / "run", header, netlist, ["out.dat"], minutes=minutes)


def test_run_returns_its_folder_when_ngspice_succeeds(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "No. of Data Rows : 1"\necho 1 2 > out.dat')
    folder = run_once(tmp_path)
    assert (folder / "out.dat").is_file()
    assert "deck written by the test" in (folder / "run.sp").read_text()


@pytest.mark.parametrize("script, words", [
    ('echo 1 2 > out.dat\nexit 3', r"ngspice failed \(exit 3\)"),
    ('echo "Error: unknown subckt: xdut"\necho 1 2 > out.dat', r"ngspice failed \(Error\)"),
    ('echo "doAnalyses: TRAN:  Timestep too small"\necho 1 2 > out.dat',
     r"ngspice failed \(doAnalyses:\)"),
    ('echo "No. of Data Rows : 1"', "ngspice wrote no out.dat"),
])
def test_run_fails_on_every_ngspice_failure(tmp_path, monkeypatch, script, words):
    fake_ngspice(tmp_path, monkeypatch, script)
    with pytest.raises(RunError, match=words):
        run_once(tmp_path)


def test_run_removes_an_old_output_first(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "No. of Data Rows : 1"')
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "out.dat").write_text("1 2\n")
    with pytest.raises(RunError, match="wrote no out.dat"):
        run_once(tmp_path)


def test_run_fails_on_a_time_out(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exec sleep 30")
    with pytest.raises(RunError, match="ran past 0.02 minutes"):
        run_once(tmp_path, minutes=0.02)


def test_run_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(RunError, match="ngspice is not installed"):
        run_once(tmp_path)


def test_compose_refuses_missing_inputs(tmp_path):
    deck, header, netlist = compose_files(tmp_path, [])
    with pytest.raises(RunError, match="no deck"):
        runs.compose(tmp_path / "none.sp", header, netlist)
    with pytest.raises(RunError, match="no simulation header"):
        runs.compose(deck, tmp_path / "none.spice", netlist)
    with pytest.raises(RunError, match="no netlist"):
        runs.compose(deck, header, tmp_path / "none.spice")


# BALUN

def balun_z(harmonics, a=30.0, b=10.0, c=20.0, d=30.0):
    """Resistive three-port whose output couples to the drains differentially. With the output
    in 50 ohm, a drain sees a - b - 2 c^2/(d + 50) = 10 ohm in odd mode and a + b = 40 ohm in
    even mode, and the output is 2 c 50/(d + 50) = 25 ohm times the differential current."""
    row = np.array([[a, b, c], [b, a, -c], [c, -c, d]], dtype=complex)
    return np.repeat(row[None], harmonics + 1, axis=0)


def ideal_balun(harmonics):
    return network.balun_network(F0 * np.arange(harmonics + 1), balun_z(harmonics))


def write_balun(folder, z, f0=F0):
    frequency = f0 * np.arange(len(z))
    for column in range(3):
        parts = []
        for row in range(3):
            parts += [frequency, z[:, row, column].real, z[:, row, column].imag]
        np.savetxt(folder / f"balun_{column + 1}.dat", np.column_stack(parts))


def test_read_network_puts_each_file_in_its_column(tmp_path):
    z = balun_z(4)
    z[:, 2, 0] = 22.0
    z[:, 2, 2] += 5j * np.arange(5)
    write_balun(tmp_path, z)
    assert network.read_network(tmp_path, F0, 4).z == pytest.approx(z, abs=1e-9)


def test_drain_impedance_odd_and_even_harmonics():
    impedance = network.drain_impedance(ideal_balun(4))
    assert impedance == pytest.approx([40.0, 10.0, 40.0, 10.0, 40.0], abs=1e-9)


def test_output_voltage_differential_and_common_mode():
    current = 0.1 * np.exp(0.3j)
    voltage = np.zeros((2, 5), dtype=complex)
    port = np.zeros((2, 5), dtype=complex)
    port[:, 1] = [current, -current]
    voltage[:, 1] = [10.0 * current, -10.0 * current]
    port[:, 2] = [current, current]
    voltage[:, 2] = [40.0 * current, 40.0 * current]
    output = network.output_voltage(ideal_balun(4), voltage, port)
    assert output == pytest.approx([0.0, 25.0 * current, 0.0, 0.0, 0.0], abs=1e-12)


def test_read_network_refuses_a_missing_file(tmp_path):
    write_balun(tmp_path, balun_z(4))
    (tmp_path / "balun_2.dat").unlink()
    with pytest.raises(NetworkError, match="balun_2.dat: missing"):
        network.read_network(tmp_path, F0, 4)


def test_read_network_refuses_garbled_files(tmp_path):
    write_balun(tmp_path, balun_z(4))
    (tmp_path / "balun_3.dat").write_text("frequency real imaginary\n")
    with pytest.raises(NetworkError, match="unreadable"):
        network.read_network(tmp_path, F0, 4)
    write_balun(tmp_path, balun_z(3))
    with pytest.raises(NetworkError, match="expected 5 x 9"):
        network.read_network(tmp_path, F0, 4)
    write_balun(tmp_path, balun_z(4), f0=2.4e9)
    with pytest.raises(NetworkError, match="not the harmonics"):
        network.read_network(tmp_path, F0, 4)


def test_read_network_refuses_values_not_finite(tmp_path):
    z = balun_z(4)
    z[2, 1, 1] = np.nan
    write_balun(tmp_path, z)
    with pytest.raises(NetworkError, match="not finite"):
        network.read_network(tmp_path, F0, 4)


def test_read_network_takes_unequal_drains(tmp_path):
    z = balun_z(4)
    z[:, 1, 1] = 34.0  # the drawn balun's ports are not mirror images
    write_balun(tmp_path, z)
    assert network.read_network(tmp_path, F0, 4).z[0, 1, 1] == pytest.approx(34.0)


# DRAIN SOLVE

def test_harmonic_operator_as_a_derivative():
    theta = cycle(32)
    d_dt = drain.harmonic_operator(1j * W0 * np.arange(17))
    assert d_dt @ np.sin(theta) == pytest.approx(W0 * np.cos(theta), rel=1e-9, abs=1e-9 * W0)


def test_harmonic_operator_as_a_delay():
    theta = cycle(32)
    late = drain.harmonic_operator(np.exp(-0.5j * np.arange(17)))
    assert late @ (0.2 + np.cos(3 * theta)) == pytest.approx(0.2 + np.cos(3 * (theta - 0.5)))


def test_phasors_amplitude_phase_and_dc():
    theta = cycle(32)
    waves = np.array([0.4 + 1.5 * np.cos(theta + 0.7), -0.3 + 0.2 * np.cos(2 * theta - 1.1)])
    result = drain.phasors(waves)
    assert result[0, :3] == pytest.approx([0.4, 1.5 * np.exp(0.7j), 0.0], abs=1e-12)
    assert result[1, :3] == pytest.approx([-0.3, 0.0, 0.2 * np.exp(-1.1j)], abs=1e-12)


def test_phasors_nyquist_term():
    assert drain.phasors(0.5 * np.cos(np.pi * np.arange(16)))[-1] == pytest.approx(0.5)


def linear_charge(farads):
    return drain.Charge(np.array([0.0, 5.0]), np.array([farads, farads]))


def test_solve_linear_drain_known_answer():
    # each channel is 10 ohm in parallel with 10 mA/V of its gate, C_S is 0.1 S at f0
    conductance, gain, samples = 0.1, 0.01, 16
    theta = cycle(samples)
    gate = np.array([np.cos(theta), -np.cos(theta)])

    def channel(g, v):
        return conductance * v + gain * g, np.full_like(v, conductance)

    steady = drain.solve(channel, gate, linear_charge(0.1 / W0), ideal_balun(samples // 2),
                         1.8, F0)

    # DC against 40 ohm even mode, f0 against 10 ohm odd mode
    v1 = -gain / (0.1 + conductance + 0.1j)
    result = drain.phasors(steady.drain)
    assert result[:, 0] == pytest.approx([0.36, 0.36], abs=1e-9)
    assert result[:, 1] == pytest.approx([v1, -v1], abs=1e-9)
    assert np.abs(result[:, 2:]).max() < 1e-9
    assert steady.output[1] == pytest.approx(2.5 * v1, abs=1e-9)
    assert abs(steady.output[0]) < 1e-9
    assert steady.pout == pytest.approx(abs(2.5 * v1) ** 2 / 100, rel=1e-6)
    assert steady.drain_dc_power == pytest.approx(1.8 * 2 * conductance * 0.36, rel=1e-6)


def test_solve_newton_finds_a_channel_past_its_knee():
    conductance, knee, samples = 0.1, 0.5, 16

    def channel(g, v):
        on = v > knee
        return np.where(on, conductance * (v - knee), 0.0), np.where(on, conductance, 0.0)

    steady = drain.solve(channel, np.zeros((2, samples)), linear_charge(0.1 / W0),
                         ideal_balun(samples // 2), 1.8, F0)

    # 1.8 V through 40 ohm into 10 ohm from 0.5 V
    v = (1.8 / 40 + conductance * knee) / (1 / 40 + conductance)
    assert v == pytest.approx(0.76)
    assert steady.drain == pytest.approx(np.full((2, samples), v), abs=1e-9)
    assert steady.i_dc == pytest.approx(conductance * (v - knee), rel=1e-9)
    assert steady.drain_dc_power == pytest.approx(2 * 1.8 * conductance * (v - knee), rel=1e-9)


def test_solve_branch_acts_as_shunt_capacitance():
    # a linear branch of j w C at each harmonic is the same drain as C added to the charge
    conductance, gain, samples = 0.1, 0.01, 16
    theta = cycle(samples)
    gate = np.array([np.cos(theta), -np.cos(theta)])

    def channel(g, v):
        return conductance * v + gain * g, np.full_like(v, conductance)

    harmonics = samples // 2
    branch = 1j * W0 * np.arange(harmonics + 1) * 0.05 / W0
    with_branch = drain.solve(channel, gate, linear_charge(0.05 / W0), ideal_balun(harmonics),
                              1.8, F0, branch)
    in_charge = drain.solve(channel, gate, linear_charge(0.1 / W0), ideal_balun(harmonics),
                            1.8, F0)
    assert with_branch.drain == pytest.approx(in_charge.drain, abs=1e-9)
    assert with_branch.port_current == pytest.approx(in_charge.port_current, abs=1e-9)
    assert with_branch.pout == pytest.approx(in_charge.pout, rel=1e-9)


def test_solve_refuses_a_branch_closed_at_dc():
    def channel(g, v):
        return 0.1 * v, np.full_like(v, 0.1)

    with pytest.raises(DrainError, match="nil at DC"):
        drain.solve(channel, np.zeros((2, 16)), linear_charge(1e-13), ideal_balun(8), 1.8, F0,
                    np.full(9, 0.01))


def test_solve_refuses_mismatched_inputs():
    def channel(g, v):
        return 0.1 * v, np.full_like(v, 0.1)

    charge = linear_charge(1e-13)
    with pytest.raises(DrainError, match="two rows"):
        drain.solve(channel, np.zeros((3, 16)), charge, ideal_balun(8), 1.8, F0)
    with pytest.raises(DrainError, match="harmonics 0 to 8"):
        drain.solve(channel, np.zeros((2, 16)), charge, ideal_balun(4), 1.8, F0)
    with pytest.raises(DrainError, match="not at the harmonics"):
        drain.solve(channel, np.zeros((2, 16)), charge, ideal_balun(8), 1.8, 2.4e9)


def test_budget_reproduces_equation_7():
    # half the cycle at 100 mA: I_DC 50 mA, F_I^2 2, so V_sat = 4 ohm * 50 mA * 2 = 0.4 V
    samples = 32
    on = np.where(np.arange(samples) < samples // 2, 0.1, 0.0)
    steady = drain.Steady(vdd=2.0, f0=F0, drain=np.full((2, samples), 1.8),
                          switch_current=np.array([on, np.roll(on, samples // 2)]),
                          port_current=np.zeros((2, samples)), output=np.zeros(3),
                          pout=0.0, drain_dc_power=0.0)
    result = drain.budget(steady, r_on=4.0, c_out=0.25e-12, c_s=1e-12)
    assert result.f_i == pytest.approx(math.sqrt(2))
    assert result.v_sat == pytest.approx(0.4)
    assert result.f_c == pytest.approx(0.05 / (1e-12 * W0 * (1.8 - 0.4)))
    assert result.alpha == pytest.approx(0.25)
    assert result.eta == pytest.approx(equations.drain_efficiency(
        0.25, result.f_c, result.f_i, 4.0, 0.25e-12, W0))
    assert result.eta == pytest.approx(1.4 / 1.8)


# SWITCH

GATES = (0.0, 1.0, 2.0, 2.6)
DRAINS = (0.0, 0.05, 0.5, 1.5, 3.0)
CAP_GATES = (0.0, 0.5)
CAP_DRAINS = (0.0, 1.0, 2.0)


def iv(gate, drain_v):
    return 0.01 * gate**2 * drain_v / (0.2 + drain_v)


def c_drain(gate, drain_v):
    return 1e-15 * (400 - 50 * drain_v + 20 * gate)


def c_shunt(drain_v):
    return 1e-15 * (300 - 20 * drain_v)


def capacitance_lines():
    return [f"capacitance {g:g} {d:g} {c_drain(g, d):.6e} {c_shunt(d):.6e}"
            for g in CAP_GATES for d in CAP_DRAINS]


def write_switch(folder, current=iv, lines=None, columns=4):
    with open(folder / "switch_iv.dat", "w") as handle:
        for gate in GATES:
            for drain_v in DRAINS:
                row = [drain_v, current(gate, drain_v), drain_v, gate][:columns]
                handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
            handle.write("\n")
    log = ["Circuit: model switch bench", "Doing analysis at TEMP = 27.000000",
           *(capacitance_lines() if lines is None else lines), "ngspice-42 done"]
    (folder / "run.log").write_text("\n".join(log) + "\n")
    return folder


def test_channel_exact_at_grid_points(tmp_path):
    device = switch.read_switch(write_switch(tmp_path))
    gate, drain_v = np.meshgrid(GATES, DRAINS, indexing="ij")
    current, _ = device.channel(gate, drain_v)
    assert current == pytest.approx(iv(gate, drain_v), rel=1e-11, abs=1e-15)


def test_channel_bilinear_between_grid_points(tmp_path):
    device = switch.read_switch(write_switch(tmp_path))
    middle = (iv(1, 0.5) + iv(1, 1.5) + iv(2, 0.5) + iv(2, 1.5)) / 4
    slope = (iv(1, 1.5) - iv(1, 0.5) + iv(2, 1.5) - iv(2, 0.5)) / 2
    assert device.channel(1.5, 1.0)[0] == pytest.approx(middle, rel=1e-12)
    assert device.channel(1.5, 1.0)[1] == pytest.approx(slope, rel=1e-12)

    # a quarter of the way up in gate, a third of the way along in drain
    low = (2 * iv(1, 1.5) + iv(1, 3.0)) / 3
    high = (2 * iv(2, 1.5) + iv(2, 3.0)) / 3
    slope = (0.75 * (iv(1, 3.0) - iv(1, 1.5)) + 0.25 * (iv(2, 3.0) - iv(2, 1.5))) / 1.5
    current, found = device.channel(1.25, 2.0)
    assert current == pytest.approx(0.75 * low + 0.25 * high, rel=1e-12)
    assert found == pytest.approx(slope, rel=1e-12)


def test_channel_is_r_on_below_zero(tmp_path):
    device = switch.read_switch(write_switch(tmp_path))
    conductance = (iv(1, 0.05) + iv(2, 0.05)) / 2 / 0.05
    assert device.r_on(1.5) == pytest.approx(1 / conductance, rel=1e-12)
    current, slope = device.channel(1.5, -0.2)
    assert current == pytest.approx(-0.2 * conductance, rel=1e-12)
    assert slope == pytest.approx(conductance, rel=1e-12)


def test_channel_goes_on_straight_past_the_top(tmp_path):
    device = switch.read_switch(write_switch(tmp_path))
    slope = (iv(2, 3.0) - iv(2, 1.5)) / 1.5
    current, found = device.channel(2.0, 4.0)
    assert current == pytest.approx(iv(2, 3.0) + slope * 1.0, rel=1e-12)
    assert found == pytest.approx(slope, rel=1e-12)


def test_channel_refuses_a_gate_outside_the_run(tmp_path):
    device = switch.read_switch(write_switch(tmp_path))
    with pytest.raises(SwitchError, match="outside"):
        device.channel(np.array([1.0, 2.7]), 1.0)


def test_capacitance_and_its_own_part(tmp_path):
    device = switch.read_switch(write_switch(tmp_path))
    assert device.capacitance(0.25, 0.5) == pytest.approx(c_drain(0.25, 0.5), rel=1e-6)
    assert device.c_out(0.25, 0.5) == pytest.approx(c_drain(0.25, 0.5) - c_shunt(0.5), rel=1e-6)
    assert device.charge_equivalent(0.25, 0.0, 2.0) == pytest.approx(c_drain(0.25, 1.0), rel=1e-6)
    assert device.charge_equivalent(0.25, 0.0, 2.0, own=True) == pytest.approx(
        c_drain(0.25, 1.0) - c_shunt(1.0), rel=1e-6)


def test_read_switch_refuses_a_bad_table(tmp_path):
    write_switch(tmp_path, columns=3)
    with pytest.raises(SwitchError, match="four finite columns"):
        switch.read_switch(tmp_path)
    (tmp_path / "switch_iv.dat").write_text("0 0 0 0\n0.05 1e-3 0.05 0\n")
    with pytest.raises(SwitchError, match="single drain sweep"):
        switch.read_switch(tmp_path)


def test_read_switch_refuses_a_falling_conductance(tmp_path):
    write_switch(tmp_path, current=lambda g, d: iv(min(g, 2.0) - 0.1 * (g > 2.0), d))
    with pytest.raises(SwitchError, match="conductance falls"):
        switch.read_switch(tmp_path)


def test_read_switch_refuses_missing_capacitance_lines(tmp_path):
    write_switch(tmp_path, lines=[])
    with pytest.raises(SwitchError, match="no capacitance lines"):
        switch.read_switch(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(SwitchError, match="run.log: missing"):
        switch.read_switch(tmp_path)


def test_read_switch_refuses_an_incomplete_grid(tmp_path):
    lines = capacitance_lines()
    write_switch(tmp_path, lines=lines[:-1])
    with pytest.raises(SwitchError, match="do not fill"):
        switch.read_switch(tmp_path)
    write_switch(tmp_path, lines=[*lines[:-1], lines[0]])
    with pytest.raises(SwitchError, match="missing or not positive"):
        switch.read_switch(tmp_path)


# DRIVER

def driver_waves(t, vdd=1.8, drift=0.0, idd=-0.01):
    theta = W0 * t
    return {
        "emf": 0.5 * np.cos(theta + 0.3),
        "rfin": 0.3 * np.cos(theta - 0.1),
        "vdd": np.full_like(t, vdd),
        "idd": idd + 0.02 * np.cos(theta),
        "vbp": 1.3 + drift * t + 0.8 * np.cos(theta),
        "vbn": 1.3 + drift * t - 0.8 * np.cos(theta),
        "gp": 0.9 + drift * t + 0.9 * np.cos(theta),
        "gn": 0.9 + drift * t - 0.9 * np.cos(theta),
    }


def write_driver(folder, waves=None, cycles=20, points=64, columns=16):
    t = np.arange(cycles * points + 1) / (points * F0)
    waves = driver_waves(t) if waves is None else waves(t)
    data = []
    for name in driver.COLUMNS:
        data += [t, waves[name]]
    np.savetxt(folder / "driver.dat", np.column_stack(data)[:, :columns])
    return folder


def test_read_drive_known_answer(tmp_path):
    drive = driver.read_drive(write_driver(tmp_path), 1.8, F0, 32)
    assert drive.energy == pytest.approx(1.8 * 0.01 / F0, rel=1e-9)
    assert drive.pin == pytest.approx((0.5 * 0.3 * math.cos(0.4) - 0.09) / 2 / 50, rel=1e-9)
    assert drive.emf_phase == pytest.approx(0.3, abs=1e-9)
    theta = cycle(32)
    assert drive.gate == pytest.approx(np.array([1.3 + 0.8 * np.cos(theta),
                                                 1.3 - 0.8 * np.cos(theta)]), abs=1e-9)
    assert drive.swing() == pytest.approx(0.8, rel=1e-9)
    assert drive.coupling == pytest.approx(0.5, rel=1e-6)  # 0.4 V of bias and 0.1 V of swing


def test_read_drive_accepts_a_small_drift(tmp_path):
    write_driver(tmp_path, lambda t: driver_waves(t, drift=1e6))
    assert driver.read_drive(tmp_path, 1.8, F0, 32).vdd == 1.8


def test_read_drive_refuses_an_unsettled_gate(tmp_path):
    # 10 mV/ns moves the gate mean by 20 mV over five cycles
    write_driver(tmp_path, lambda t: driver_waves(t, drift=1e7))
    with pytest.raises(DriverError, match="still moving"):
        driver.read_drive(tmp_path, 1.8, F0, 32)


def test_read_drive_refuses_the_wrong_supply(tmp_path):
    write_driver(tmp_path, lambda t: driver_waves(t, vdd=1.62))
    with pytest.raises(DriverError, match="supply is 1.6200 V"):
        driver.read_drive(tmp_path, 1.8, F0, 32)


def test_read_drive_refuses_garbled_runs(tmp_path):
    write_driver(tmp_path, columns=14)
    with pytest.raises(DriverError, match="16 finite columns"):
        driver.read_drive(tmp_path, 1.8, F0, 32)
    write_driver(tmp_path, cycles=8)
    with pytest.raises(DriverError, match="shorter than 10 cycles"):
        driver.read_drive(tmp_path, 1.8, F0, 32)
    (tmp_path / "driver.dat").unlink()
    with pytest.raises(DriverError, match="missing"):
        driver.read_drive(tmp_path, 1.8, F0, 32)


def test_read_drive_refuses_gates_in_phase(tmp_path):
    def waves(t):
        result = driver_waves(t)
        result["vbn"] = result["vbp"]
        return result

    write_driver(tmp_path, waves)
    with pytest.raises(DriverError, match="half a cycle later"):
        driver.read_drive(tmp_path, 1.8, F0, 32)


def square_gate(theta):
    """Gate with steep edges, odd harmonics up to the seventh."""
    return 1.3 + sum(3.2 / (math.pi * k) * (-1) ** (k // 2) * np.cos(k * theta)
                     for k in (1, 3, 5, 7))


def delayed_drive(vdd, delay, energy=1e-12, samples=32):
    theta = cycle(samples) - delay
    gate = np.array([square_gate(theta), square_gate(theta - math.pi)])
    return driver.Drive(vdd, energy, 2 * energy * 1e9, gate, -1.5)


def test_interpolate_at_a_run_returns_that_run():
    drives = [delayed_drive(1.62, 0.1, 1e-12), delayed_drive(1.80, 0.3, 2e-12),
             delayed_drive(1.98, 0.6, 4e-12)]
    for run in drives:
        found = driver.interpolate(drives, run.vdd)
        assert found.gate == pytest.approx(run.gate, abs=1e-12)
        assert (found.energy, found.pin, found.emf_phase) == pytest.approx(
            (run.energy, run.pin, run.emf_phase))


@pytest.mark.parametrize("reverse", [False, True])
def test_interpolate_takes_the_two_nearest_in_either_order(reverse):
    drives = [delayed_drive(1.62, 0.1, 1e-12), delayed_drive(1.80, 0.3, 2e-12),
             delayed_drive(1.98, 0.6, 4e-12)]
    drives = drives[::-1] if reverse else drives
    assert driver.interpolate(drives, 1.89).energy == pytest.approx(3e-12)
    assert driver.interpolate(drives, 1.71).energy == pytest.approx(1.5e-12)


@pytest.mark.parametrize("delay", [0.2, 3.0])
def test_interpolate_moves_the_edge_instead_of_blending(delay):
    low, high = delayed_drive(1.62, delay), delayed_drive(1.98, delay + 0.4)
    expected = delayed_drive(1.80, delay + 0.2).gate
    blend = (low.gate + high.gate) / 2
    assert np.abs(blend - expected).max() > 0.1
    for order in ([low, high], [high, low]):
        assert driver.interpolate(order, 1.80).gate == pytest.approx(expected, abs=1e-9)


def test_interpolate_refuses_a_supply_outside_the_runs():
    drives = [delayed_drive(1.62, 0.1), delayed_drive(1.98, 0.5)]
    with pytest.raises(DriverError, match="outside the driver runs"):
        driver.interpolate(drives, 2.0)


def test_interpolate_a_single_run():
    run = delayed_drive(1.80, 0.3)
    assert driver.interpolate([run], 1.80).gate == pytest.approx(run.gate)


# MODEL BENCH

def sweep_points(slope_deg, slope_db, start_deg):
    supplies = np.array(bench.SWEEP)
    phase = start_deg + slope_deg * (supplies - supplies[0])
    return [{"vdd_v": v, "phase_deg": (p + 180.0) % 360.0 - 180.0, "pout_dbm": 12.0 + slope_db * v}
            for v, p in zip(supplies, phase)]


@pytest.mark.parametrize("slope_deg, slope_db, start_deg", [(50.0, 3.0, 170.0),
                                                            (-50.0, -2.0, -170.0)])
def test_am_pm_slopes_across_the_phase_wrap(slope_deg, slope_db, start_deg):
    ampm, amam = bench.am_pm(sweep_points(slope_deg, slope_db, start_deg))
    assert ampm == pytest.approx(slope_deg, rel=1e-9)
    assert amam == pytest.approx(slope_db, rel=1e-9)


def test_am_pm_needs_two_supplies():
    with pytest.raises(bench.ModelError, match="two supplies"):
        bench.am_pm(sweep_points(10.0, 1.0, 0.0)[:1])


def test_main_without_signoff_environment_fails(monkeypatch, capsys):
    for name in SIGNOFF_NAMES:
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err

    for name in SIGNOFF_NAMES[1:]:
        monkeypatch.setenv(name, "1.8")
    assert bench.main([]) != 0


def fake_block_runs(tmp_path, monkeypatch, vdd):
    calls = {}

    def run(deck, folder, header, netlist, outputs, params=None, settings=None):
        calls[folder.name] = (deck.name, params, settings)
        return folder

    monkeypatch.setattr(bench.runs, "run", run)
    monkeypatch.setattr(bench, "shunt_side", lambda: 15.0)
    return bench.block_runs(tmp_path, "header.spice", "netlist.spice", vdd), calls


def test_block_runs_keep_every_supply_apart(tmp_path, monkeypatch):
    done, calls = fake_block_runs(tmp_path, monkeypatch, 1.71)
    assert sorted(name for name in done if name.startswith("driver_")) == [
        "driver_1.62", "driver_1.71", "driver_1.8", "driver_1.98", "driver_lp_1.71"]
    assert len(calls) == len(done) == 11


def test_block_runs_keep_a_supply_off_the_10_mv_grid_apart(tmp_path, monkeypatch):
    done, calls = fake_block_runs(tmp_path, monkeypatch, 1.805)
    assert len(calls) == len(done) == 11
    assert "driver_lp_1.805" in done


def test_block_runs_set_lp_high_in_the_lower_setting_alone(tmp_path, monkeypatch):
    _, calls = fake_block_runs(tmp_path, monkeypatch, 1.8)
    assert calls["pa_lp"] == ("pa.sp", None, {"lp": 1})
    assert calls["pa"] == ("pa.sp", None, None)
    for name in ("balun", "switch", "driver"):
        lower = "driver_lp_1.8" if name == "driver" else f"{name}_lp"
        high = "driver_1.8" if name == "driver" else name
        assert calls[lower][0] == calls[high][0] and calls[lower][1] == calls[high][1]
        assert (calls[lower][2], calls[high][2]) == ({"lp": 1}, None)


def model_runs(tmp_path, waves=driver_waves):
    done = {}
    for name in ("balun", "switch", "balun_lp", "switch_lp"):
        done[name] = tmp_path / name
        done[name].mkdir()
    write_balun(done["balun"], balun_z(bench.SAMPLES // 2))
    write_balun(done["balun_lp"], balun_z(bench.SAMPLES // 2, c=14.0))
    write_switch(done["switch"])
    write_switch(done["switch_lp"], current=lambda g, d: 0.3 * iv(g, d))
    for vdd in bench.SUPPLIES:
        folder = tmp_path / f"driver_{vdd:.2f}"
        folder.mkdir()
        done[folder.name] = write_driver(folder, lambda t: waves(t, vdd=vdd), points=128)
    folder = tmp_path / "driver_lp_1.80"
    folder.mkdir()
    done[folder.name] = write_driver(folder, lambda t: waves(t, vdd=1.8, idd=-0.004), points=128)
    done["pa"] = tmp_path / "pa"
    done["pa_lp"] = tmp_path / "pa_lp"
    return done


@pytest.mark.parametrize("offset_db", [-20.0, 20.0])
def test_evaluate_reports_the_error_magnitude_either_way(tmp_path, monkeypatch, offset_db):
    done = model_runs(tmp_path)
    corner = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27.0}
    transistors = {"pout_dbm": 0.0, "pae_pct": 40.0, "phase_deg": 0.0, "time_ps": [],
                   "drain_v": [], "gate_v": []}
    monkeypatch.setattr(bench, "transistor_run", lambda folder: transistors)
    model_dbm = bench.evaluate(tmp_path, done, corner)["pout_model_dbm"]

    transistors["pout_dbm"] = model_dbm + offset_db
    figures = bench.evaluate(tmp_path, done, corner)
    assert figures["pout_error_signed_db"] == pytest.approx(-offset_db)
    assert figures["pout_error_db"] == pytest.approx(20.0)
    assert (tmp_path / "model.txt").is_file()


def test_evaluate_reports_the_lower_setting_apart(tmp_path, monkeypatch):
    done = model_runs(tmp_path)
    corner = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27.0}
    pa = {"pout_dbm": 10.0, "pae_pct": 40.0, "phase_deg": 0.0, "time_ps": [], "drain_v": [],
          "gate_v": []}
    pa_lower = dict(pa, pout_dbm=4.0, pae_pct=20.0)
    monkeypatch.setattr(bench, "transistor_run",
                        lambda folder: pa_lower if folder.name == "pa_lp" else pa)
    figures = bench.evaluate(tmp_path, done, corner)
    assert figures["pout_lp_err_db"] == pytest.approx(figures["pout_lp_model_dbm"] - 4.0)
    assert figures["pout_error_signed_db"] == pytest.approx(figures["pout_model_dbm"] - 10.0)
    assert figures["pout_lp_model_dbm"] != pytest.approx(figures["pout_model_dbm"], abs=0.1)

    # the lower setting's channel is 0.3 of the high setting's, with the drive of its own run
    assert figures["ron_lp_ohm"] == pytest.approx(figures["ron_ohm"] / 0.3, rel=1e-6)
    assert figures["pdc_lp_mw"] > 0 and figures["sat_margin_lp"] > 0
    text = (tmp_path / "model.txt").read_text()
    assert "HIGH SETTING (LP low)" in text and "LOWER SETTING (LP high)" in text
    assert "switch width, both segments, um" in text and "switch width, active segment" in text


def test_segment_widths_are_read_from_the_cell(tmp_path):
    (tmp_path / "swcore.spice").write_text(
        ".subckt swcore DP VBP VBPS VSS\n"
        "xswp DP VBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5\n"
        "xswps DP VBPS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5\n"
        ".ends swcore\n")
    assert bench.segment_widths(tmp_path) == (40.0, 100.0)
    text = (tmp_path / "swcore.spice").read_text()
    (tmp_path / "swcore.spice").write_text(text.replace("xswps DP", "xswps DQ"))
    with pytest.raises(bench.ModelError, match="not segments of one switch"):
        bench.segment_widths(tmp_path)


def test_segment_widths_of_the_project_cell():
    active, switched = bench.segment_widths()
    assert active > 0 and switched > 0


# R_ON OF THE WEAKER GATE

def test_r_on_is_read_at_the_weaker_gate_in_either_order(tmp_path):
    device = switch.read_switch(write_switch(tmp_path))
    theta = cycle(64)
    strong, weak = 1.3 + 0.8 * np.cos(theta), 1.1 - 0.8 * np.cos(theta)

    # 1.9 V lies nine tenths of the way from the 1 V to the 2 V row
    expected = 0.05 / (0.1 * iv(1.0, 0.05) + 0.9 * iv(2.0, 0.05))
    for gates in ([strong, weak], [weak, strong]):
        r_on, top = device.r_on_weaker(np.array(gates))
        assert top == pytest.approx(1.9)
        assert r_on == pytest.approx(expected, rel=1e-9)
        assert r_on > 1.1 * device.r_on(2.1)


@pytest.mark.parametrize("weaker", ["vbp", "vbn"])
def test_evaluate_reads_r_on_at_the_weaker_gate(tmp_path, monkeypatch, weaker):
    def waves(t, vdd, **changes):
        found = driver_waves(t, vdd=vdd, **changes)
        found[weaker] = found[weaker] - 0.2
        return found

    done = model_runs(tmp_path, waves)
    corner = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27.0}
    transistors = {"pout_dbm": 0.0, "pae_pct": 40.0, "phase_deg": 0.0, "time_ps": [],
                   "drain_v": [], "gate_v": []}
    monkeypatch.setattr(bench, "transistor_run", lambda folder: transistors)
    figures = bench.evaluate(tmp_path, done, corner)
    device = switch.read_switch(done["switch"])
    assert figures["ron_ohm"] == pytest.approx(device.r_on(1.9), rel=1e-6)
    assert figures["ron_ohm"] > 1.1 * device.r_on(2.1)
    assert "R_on at the weaker gate's top (1.90 V)" in (tmp_path / "model.txt").read_text()


# LOWER-SETTING CANDIDATES

def candidate_balun():
    return network.balun_network(candidates.frequencies(), balun_z(candidates.HARMONICS))


def test_a_through_two_port_leaves_the_balun():
    harmonics = candidates.HARMONICS + 1
    through = candidates.series_shunt(candidate_balun(), np.full(harmonics, 1e9),
                                      np.zeros(harmonics))
    assert through.z == pytest.approx(candidate_balun().z, rel=1e-6, abs=1e-6)


def test_series_resistor_adds_to_the_output_port():
    harmonics = candidates.HARMONICS + 1
    loaded = candidates.series_shunt(candidate_balun(), np.full(harmonics, 1 / 7.0),
                                     np.zeros(harmonics))
    expected = balun_z(candidates.HARMONICS)
    expected[:, 2, 2] += 7.0
    assert loaded.z == pytest.approx(expected, rel=1e-6, abs=1e-6)


def test_mim_branch_is_the_stack_while_the_switch_is_shorted():
    kit = candidates.KitSwitch(width=100.0, r_on=1e-9, c_off=50e-15)
    branch, at_switch = candidates.mim_branch(100e-15, kit, True)
    k = np.arange(candidates.HARMONICS + 1)
    assert branch == pytest.approx(1j * W0 * k * 100e-15, rel=1e-6)
    assert np.abs(at_switch).max() < 1e-6


def test_mim_branch_off_is_the_stack_in_series_with_the_switch():
    kit = candidates.KitSwitch(width=100.0, r_on=10.0, c_off=50e-15)
    branch, at_switch = candidates.mim_branch(100e-15, kit, False)
    assert branch[0] == 0
    assert branch[1] == pytest.approx(1j * W0 * 100e-15 * 50e-15 / 150e-15, rel=1e-9)
    assert at_switch[1] == pytest.approx(100 / 150, rel=1e-9)


def test_waveform_inverts_the_phasors():
    theta = cycle(bench.SAMPLES)
    wave = np.array([1.0 + 0.5 * np.cos(theta) + 0.2 * np.sin(3 * theta)])
    assert candidates.waveform(drain.phasors(wave)) == pytest.approx(wave, abs=1e-12)


def test_kit_switch_width_for_a_resistance():
    table = {"vg_v": np.array([0.0, 1.8, 2.5]), "ron_w_ohm_mm": np.array([1e9, 4.0, 3.0]),
             "cout_w_ff_um": np.array([0.4, 0.5, 0.6])}
    width = candidates.width_for(2.0, table, 1.8)
    assert width == pytest.approx(2000.0)
    kit = candidates.kit_switch(width, table, 1.8)
    assert (kit.r_on, kit.c_off) == pytest.approx((2.0, 0.8e-12))
