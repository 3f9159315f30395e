import json
import math
import re

import numpy as np
import pytest

from hunt_switch import measure
from model import drain, driver, scan, switch
from model.bench import Model
from model.drain import DrainError

F0 = 2.44e9
SAMPLES = 128


def cycle(samples=SAMPLES):
    return 2 * math.pi * np.arange(samples) / samples


# KNOBS

def small_switch(shunt=200e-15):
    volts = np.array([0.0, 1.0, 2.0, 4.0])
    cap_gate = np.array([0.0, 2.0])
    own = np.array([150e-15, 120e-15, 110e-15, 100e-15])
    gate = np.array([0.0, 1.0, 2.0])
    current = np.outer(gate, np.linspace(0.0, 0.1, 5))
    return switch.Switch(gate=gate, drain=np.linspace(0.0, 4.0, 5), current=current,
                         conductance=gate * 0.05, cap_gate=cap_gate, cap_drain=volts,
                         c_drain=np.vstack([own + shunt, own + shunt]),
                         c_shunt=np.full(4, shunt))


def small_drive(mean=1.0, swing=0.8):
    gate = np.array([mean + swing * np.sin(cycle()), mean - swing * np.sin(cycle())])
    return driver.Drive(1.8, 6e-12, 3e-5, gate, 0.3)


def test_shunt_step_moves_the_charge_curve_by_c_times_v():
    device = small_switch()
    model = Model(None, device, [small_drive()])
    before = model.charge(small_drive())
    after = Model(None, scan.with_shunt(device, -60e-15), [small_drive()]).charge(small_drive())
    assert np.allclose(after.farads, before.farads - 60e-15)
    volts = np.array([0.5, 1.5, 3.0])
    assert np.allclose(after.q(volts) - before.q(volts), -60e-15 * volts, rtol=1e-12)


def test_shunt_step_leaves_the_switch_own_part():
    device = small_switch()
    changed = scan.with_shunt(device, 30e-15)
    volts = np.array([0.0, 2.0, 4.0])
    assert np.allclose(changed.c_out(0.0, volts), device.c_out(0.0, volts))
    assert np.allclose(changed.capacitance(0.0, volts) - device.capacitance(0.0, volts), 30e-15)


def test_shunt_step_larger_than_the_stack_fails():
    with pytest.raises(scan.ScanError, match="without capacitance"):
        scan.with_shunt(small_switch(shunt=50e-15), -60e-15)


def test_bias_step_shifts_both_gates_alone():
    drive = small_drive()
    moved = scan.with_bias(drive, -0.1)
    assert np.allclose(moved.gate, drive.gate - 0.1)
    assert (moved.vdd, moved.energy, moved.pin, moved.emf_phase) == (
        drive.vdd, drive.energy, drive.pin, drive.emf_phase)
    assert moved.swing() == pytest.approx(drive.swing())


# TURN-ON

ABOVE = measure.VBG_ABOVE_VTH


def test_thresholds_sit_below_each_gate_mean():
    drive = small_drive(mean=1.2)
    assert scan.thresholds(drive) == pytest.approx((1.2 - ABOVE, 1.2 - ABOVE))


def test_turn_on_drain_known_answer():
    # the gate rises through its mean less the bias at sin = -ABOVE/0.8, where the drain is cos
    theta = cycle()
    gate = 1.0 + 0.8 * np.sin(theta)
    wave = np.cos(theta)
    answer = math.cos(math.asin(-ABOVE / 0.8))
    value = scan.turn_on_drain(np.array([wave]), np.array([gate]), (None,), F0)
    assert value == pytest.approx(answer, abs=2e-3)


def test_turn_on_drain_with_a_given_threshold():
    # the bias moved 0.1 V up, the threshold held at the baseline's 0.5 V
    theta = cycle()
    gate = 1.1 + 0.8 * np.sin(theta)
    wave = np.cos(theta)
    answer = math.cos(math.asin(-0.6 / 0.8))
    value = scan.turn_on_drain(np.array([wave]), np.array([gate]), (0.5,), F0)
    assert value == pytest.approx(answer, abs=2e-3)


def test_turn_on_drain_takes_the_side_further_from_zero():
    theta = cycle()
    gates = np.array([1.0 + 0.8 * np.sin(theta), 1.0 + 0.8 * np.sin(theta)])
    drains = np.array([0.2 * np.cos(theta), -0.7 * np.cos(theta)])
    answer = math.cos(math.asin(-ABOVE / 0.8))
    value = scan.turn_on_drain(drains, gates, (None, None), F0)
    assert value == pytest.approx(-0.7 * answer, abs=2e-3)


# BALUN TUNING MIM

BALUN_NETLIST = """\
* netlist written by the test
.subckt swcore a b
xsh a b sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends swcore
.subckt balun DP DN CT OUT VSS
.param wt=28.35
lpa DP CT 1n
xtune OUT VSS sky130_fd_pr__cap_mim_m3_1
+ w={wt} l={wt}    $ tunes the secondary
.ends balun
"""


def evaluate(expression, values):
    return eval(expression.strip("{}"), {"sqrt": math.sqrt}, values)  # noqa: S307


@pytest.mark.parametrize("factor", [0.9, 1.1])
def test_scaled_mim_scales_the_kit_area_model(factor):
    text = scan.scaled_mim(BALUN_NETLIST, factor)
    line = next(line for line in text.splitlines() if line.startswith("xtune"))
    sides = dict(re.findall(r"\b([wl])=(\{[^}]*\})", line))
    dw = 0.15e-6
    values = {"wt": 28.35, "sw_cap_mim_dw": dw}
    area = ((evaluate(sides["w"], values) + dw * 1e6) * (evaluate(sides["l"], values) + dw * 1e6))
    assert area / (28.35 + 0.15) ** 2 == pytest.approx(factor, rel=1e-9)
    assert "xsh a b sky130_fd_pr__cap_mim_m3_1 w=15 l=15" in text


def test_scaled_mim_with_plain_numbers():
    netlist = BALUN_NETLIST.replace("w={wt} l={wt}", "w=20 l=30")
    line = next(line for line in scan.scaled_mim(netlist, 1.0).splitlines()
                if line.startswith("xtune"))
    sides = dict(re.findall(r"\b([wl])=(\{[^}]*\})", line))
    values = {"sw_cap_mim_dw": 0.15e-6}
    assert evaluate(sides["w"], values) == pytest.approx(20.0)
    assert evaluate(sides["l"], values) == pytest.approx(30.0)


@pytest.mark.parametrize("change, words", [
    (("xtune OUT", "rtune OUT"), "0 sky130_fd_pr__cap_mim_m3_1 instances"),
    (("lpa DP CT 1n", "xtwo DP CT sky130_fd_pr__cap_mim_m3_1 w=5 l=5"), "2 sky130"),
    ((".subckt balun", ".subckt coil"), "no balun subcircuit"),
    (("+ w={wt} l={wt}", "+ w={wt}"), "both w and l"),
])
def test_scaled_mim_refuses_a_balun_it_cannot_read(change, words):
    with pytest.raises(scan.ScanError, match=re.escape(words)):
        scan.scaled_mim(BALUN_NETLIST.replace(*change), 1.1)


# POINTS AND NOTE

BASELINE = {"vd_on_v": 1.65, "pout_dbm": 11.67, "drain_efficiency_pct": 62.4, "pae_pct": 37.5}


def test_failed_solve_is_recorded_with_its_error():
    def work():
        raise DrainError("the drain solve did not converge in 100 steps")
    point = scan.attempt("gate bias", "+0.1 V", work)
    assert point.figures is None
    assert point.error == "the drain solve did not converge in 100 steps"


def test_solved_point_keeps_its_figures():
    point = scan.attempt("gate bias", "-0.1 V", lambda: dict(BASELINE, vd_on_v=1.5))
    assert point.error is None and point.figures["vd_on_v"] == 1.5


def test_table_known_rows():
    points = [scan.Point("shunt capacitance", "-60 fF",
                         figures={"vd_on_v": 0.854, "pout_dbm": 11.58,
                                  "drain_efficiency_pct": 55.31, "pae_pct": 34.46}),
              scan.Point("balun tuning MIM", "+10%", error="ngspice failed | see run.log")]
    lines = scan.table(BASELINE, points)
    assert lines[0] == ("| Knob | Setting | Drain at turn-on, V (baseline) | Output power, dBm "
                        "(baseline) | Drain efficiency, % (baseline) | PAE, % (baseline) | "
                        "Status |")
    assert lines[1] == "|---|---|---|---|---|---|---|"
    assert lines[2] == "| none | as built | 1.65 | 11.67 | 62.4 | 37.5 | baseline |"
    assert lines[3] == ("| shunt capacitance | -60 fF | 0.85 (1.65) | 11.58 (11.67) | "
                        "55.3 (62.4) | 34.5 (37.5) | solved |")
    assert lines[4] == ("| balun tuning MIM | +10% |  |  |  |  | "
                        "failed: ngspice failed / see run.log |")


def test_note_names_the_best_point_and_its_cost(tmp_path):
    points = [scan.Point("shunt capacitance", "-60 fF", figures=dict(BASELINE, vd_on_v=0.85,
                                                                     pae_pct=34.5)),
              scan.Point("gate bias", "-0.1 V", figures=dict(BASELINE, vd_on_v=1.5,
                                                             pae_pct=36.0)),
              scan.Point("gate bias", "+0.1 V", error="no channel")]
    text = scan.note("tt", tmp_path / "runs", tmp_path / "scan", BASELINE, points, 2.11)
    assert text.startswith("# Switching point\n")
    assert ("The lowest drain voltage at turn-on is 0.85 V, with the shunt capacitance at "
            "-60 fF, against 1.65 V as built. It costs 3.0 points of PAE") in text
    assert "1 of 3 points failed" in text
    assert "`make zvs-scan CORNER=tt`" in text


def test_note_with_no_solved_point_says_so(tmp_path):
    points = [scan.Point("gate bias", "+0.1 V", error="no channel")]
    text = scan.note("tt", tmp_path, tmp_path, BASELINE, points, 2.11)
    assert "No point was solved" in text


# MODEL RUNS

def test_missing_runs_fail_naming_make_model(tmp_path, capsys):
    out = tmp_path / "note.md"
    assert scan.main(["--corner", "tt", "--build", str(tmp_path), "--out", str(out)]) == 1
    assert "`make model CORNER=tt` makes it" in capsys.readouterr().err
    assert not out.exists()


def write_record(folder, runs, corner="tt"):
    folder.mkdir(parents=True)
    for name in runs:
        (folder / name).mkdir()
    record = {"corner": {"name": corner, "vdd": 1.8},
              "runs": {name: f"/elsewhere/{name}" for name in runs}}
    (folder / "model.json").write_text(json.dumps(record))


def test_runs_are_found_beside_the_record(tmp_path):
    folder = scan.runs_folder("tt", tmp_path)
    names = ["balun", "switch", "driver_1.8", "pa"]
    write_record(folder, names)
    vdd, found = scan.read_record(folder, "tt")
    assert vdd == 1.8
    assert found == {name: folder / name for name in names}


def test_a_listed_run_that_is_missing_fails(tmp_path):
    folder = scan.runs_folder("tt", tmp_path)
    write_record(folder, ["balun", "switch", "driver_1.8", "pa"])
    (folder / "pa").rmdir()
    with pytest.raises(scan.ScanError, match=r"pa: run listed in the model record is missing"):
        scan.read_record(folder, "tt")


def test_a_record_of_another_corner_fails(tmp_path):
    folder = scan.runs_folder("tt", tmp_path)
    write_record(folder, ["balun", "switch", "driver_1.8", "pa"], corner="slow_hot")
    with pytest.raises(scan.ScanError, match="corner slow_hot, not tt"):
        scan.read_record(folder, "tt")


def test_a_garbled_record_fails(tmp_path):
    folder = scan.runs_folder("tt", tmp_path)
    folder.mkdir(parents=True)
    (folder / "model.json").write_text("{\"corner\": ")
    with pytest.raises(scan.ScanError, match="garbled model record"):
        scan.read_record(folder, "tt")
