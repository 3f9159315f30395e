import json

import numpy as np
import pytest

from hunt_switch import datasheet
from hunt_switch.budget import WiringResistance
from hunt_switch.datasheet import DatasheetError, Result, Row

HEADER = "row,where,value,unit,netlist\n"
POUT = [(8.55265, "slow_hot"), (10.9993, "tt"), (9.11478, "slow_cold"), (11.6151, "fast_hot")]


def write_report(folder, name, values, figures):
    (folder / "spec").mkdir(parents=True)
    lines = [f"{row},{where},{value},{unit},schematic" for row, where, value, unit in values]
    (folder / "spec" / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    spec = {"status": "fail", "items": [{"name": "model_pout", "status": "fail",
                                         "text": "there is no [[bench]] named model yet"}]}
    report = {"name": name, "verdict": "FAIL", "figures": figures, "checks": {"spec": spec}}
    (folder / "report.json").write_text(json.dumps(report))
    return folder


def pout_report(folder, values=POUT):
    rows = [("pout", where, value, "dBm") for value, where in values]
    return write_report(folder, "hunt_switch", rows, {"spec.pout": min(values)[0]})


def model_record(name="tt", vdd=1.8):
    point = dict.fromkeys(datasheet.SWEEP_KEYS, 1.0) | {"vdd_v": vdd}
    trace = [0.0, 1.0, 2.0]
    return {"corner": {"name": name, "process": "tt", "vdd": vdd, "temp": 27},
            "figures": dict.fromkeys(datasheet.MODEL_FIGURES, 0.25),
            "parameters": [{"name": "alpha = C_out/C_S", "value": 0.35, "unit": "",
                            "run": "switch"}],
            "supply_sweep": [point], "drive_sweep": [point | {"drive_factor": 1.0}],
            "waveform": dict.fromkeys(datasheet.TRACE_KEYS["waveform"], trace),
            "transistors": {"pout_dbm": 10.9, "pae_pct": 33.0, "phase_deg": -73.5,
                            "time_ps": trace, "drain_v": trace, "gate_v": trace},
            "runs": {"pa": "pa"}}


def write_model(folder, record, name="tt"):
    path = folder / name / "spec" / "model" / name
    path.mkdir(parents=True)
    (path / "model.json").write_text(json.dumps(record))


# WORST FIGURE

@pytest.mark.parametrize("order", [1, -1])
def test_worst_figure_in_both_orders(order):
    low = Row("pout", "pa.pout_dbm", "dBm", min=8)
    high = Row("h2", "pa.h2_dbc", "dBc", max=-25)
    assert Result(low, [(8.5, "slow_hot"), (11.6, "fast_hot")][::order]).worst == (8.5, "slow_hot")
    assert Result(high, [(-47.0, "tt"), (-38.2, "fast_hot")][::order]).worst == (-38.2, "fast_hot")


def test_worst_of_a_band_is_nearer_its_edge():
    band = Row("cm_peak", "cm.fpeak_ghz", "GHz", min=4.39, max=5.37)
    assert Result(band, [(4.54, "slow_hot"), (5.30, "fast_hot")]).worst == (5.30, "fast_hot")
    assert Result(band, [(4.40, "slow_hot"), (5.30, "fast_hot")]).status == "met"
    assert Result(band, [(4.30, "slow_hot"), (5.30, "fast_hot")]).status == "missed"


# RESULTS TABLE

@pytest.mark.parametrize("values", [POUT, POUT[::-1]])
def test_results_line_of_a_known_report(tmp_path, values):
    config = datasheet.read_config("hunt_switch")
    report = datasheet.read_report(pout_report(tmp_path, values), config)
    lines = datasheet.results_section([report])
    assert ("| pout | Output power into 50 ohm, every corner | at least 8 dBm | 8.553 dBm "
            "| slow_hot | met | extracted swcore and outsw, other blocks schematic | signoff run "
            "signoff/hunt_switch.toml, pa at slow_hot |") in lines
    assert any(line.startswith("| pae | ") and "| not measured |" in line for line in lines)
    assert "- model_pout was not measured: there is no [[bench]] named model yet." in lines


def test_bench_sources_from_the_decks():
    config = datasheet.read_config("hunt_switch")
    assert datasheet.bench_source(config, "pa") == \
        "extracted swcore and outsw, other blocks schematic"
    assert datasheet.bench_source(config, "change") == \
        "extracted swcore and outsw, other blocks schematic"
    # the cm deck drives the drains and holds no output switch
    assert datasheet.bench_source(config, "cm") == "extracted swcore, other blocks schematic"
    assert datasheet.bench_source(config, "loop") == "schematic"
    assert datasheet.bench_source(config, "model") == "model"


def test_report_and_values_of_different_runs_fail(tmp_path):
    config = datasheet.read_config("hunt_switch")
    folder = write_report(tmp_path, "hunt_switch", [("pout", "tt", 10.9, "dBm")],
                          {"spec.pout": 8.5})
    with pytest.raises(DatasheetError, match="different runs"):
        datasheet.read_report(folder, config)


# MISSING AND GARBLED INPUTS

def test_missing_report_names_its_command(tmp_path, capsys):
    code = datasheet.main(["--signoff", str(tmp_path), "--model", str(tmp_path),
                           "--out", str(tmp_path / "datasheet.md"),
                           "--plots", str(tmp_path / "plots")])
    assert code == 1
    assert "`signoff run signoff/hunt_switch.toml` makes it" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


@pytest.mark.parametrize("text, words", [
    ("row,where,value,unit,netlist\npout,tt,none,dBm,schematic\n", "lacks a number"),
    ("row,where,value,unit,netlist\npout,tt,10.9,mW,schematic\n", "in 'mW'"),
    ("row;where;value\n", "header"),
])
def test_garbled_values_fail(tmp_path, text, words):
    config = datasheet.read_config("hunt_switch")
    pout_report(tmp_path)
    (tmp_path / "spec" / "values.csv").write_text(text)
    with pytest.raises(DatasheetError, match=words):
        datasheet.read_report(tmp_path, config)


def test_garbled_report_fails(tmp_path):
    config = datasheet.read_config("hunt_switch")
    pout_report(tmp_path)
    (tmp_path / "report.json").write_text('{"name": "hunt_switch", "verd')
    with pytest.raises(DatasheetError, match="not JSON.*signoff run signoff/hunt_switch.toml"):
        datasheet.read_report(tmp_path, config)


def test_model_of_each_corner(tmp_path):
    write_model(tmp_path, model_record())
    assert datasheet.read_model(tmp_path, {"name": "tt"})["figures"]["pout_error_db"] == 0.25
    with pytest.raises(DatasheetError, match="missing; `make model CORNER=slow_hot`"):
        datasheet.read_model(tmp_path, {"name": "slow_hot"})


@pytest.mark.parametrize("change, words", [
    (lambda record: record["corner"].update(name="slow_hot"), "not of corner tt"),
    (lambda record: record["figures"].pop("ampm_deg_per_v"), "figures are missing"),
    (lambda record: record["transistors"].update(gate_v=[0.0]), "unequal length"),
])
def test_garbled_model_fails(tmp_path, change, words):
    record = model_record()
    change(record)
    write_model(tmp_path, record)
    with pytest.raises(DatasheetError, match=words):
        datasheet.read_model(tmp_path, {"name": "tt"})


def test_cm_curve_known_and_garbled(tmp_path):
    folder = tmp_path / "spec" / "cm" / "tt"
    folder.mkdir(parents=True)
    frequency = np.linspace(3e9, 7e9, 9)
    np.savetxt(folder / "cm.dat", np.column_stack([frequency, 1000 - abs(frequency - 5e9) / 1e7]))
    read, impedance = datasheet.read_cm(tmp_path, "tt")
    assert read[np.argmax(impedance)] == 5e9
    (folder / "cm.dat").write_text("3e9 100\n3.5e9\n")
    with pytest.raises(DatasheetError, match="signoff run signoff/hunt_switch.toml"):
        datasheet.read_cm(tmp_path, "tt")


# WIRING RESISTANCE

def test_wiring_row_known_values():
    wiring = {"tt": WiringResistance(0.1, 0.3, 0.14, 0.06, 1.34),
              "slow_hot": WiringResistance(0.17, 0.42, 0.29, 0.09, 1.87)}
    label, value, run = datasheet.wiring_row(wiring)
    assert "estimate from the drawn layout's squares" in label
    assert value == "0.54 + 1.40 = 1.94 ohm at tt; 0.88 + 1.96 = 2.84 ohm at slow_hot"
    assert run.startswith("`make budget`")


def test_wiring_at_the_budget_corners():
    wiring = datasheet.read_wiring(datasheet.ROOT / "signoff" / "hunt_switch.limits.toml")
    assert list(wiring) == ["tt", "slow_hot"]
    assert wiring["slow_hot"].total > wiring["tt"].total > 0


def test_wiring_at_an_unknown_corner_fails():
    with pytest.raises(DatasheetError, match="unknown corner nocorner"):
        datasheet.read_wiring(datasheet.ROOT / "signoff" / "hunt_switch.limits.toml", ["nocorner"])


# DRAWN BALUN

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
BALUN_IL = {"tt": 0.3917876, "slow_cold": 0.41, "slow_hot": 0.55, "fast_hot": 0.38}


def balun_log(il_db, zdp_im="1.032981e+02"):
    return ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\n"
            "zdp_re_ohm          =  6.509898e+01\n"
            f"zdp_im_ohm          =  {zdp_im}\n"
            "zdn_re_ohm          =  6.730687e+01\n"
            "zdn_im_ohm          =  1.057378e+02\n"
            f"il_db               =  {il_db:e}\n")


def balun_report(folder, losses=BALUN_IL, logs=None):
    rows = [("balun_il", corner, value, "dB") for corner, value in losses.items()]
    write_report(folder, "hunt_switch", rows, {"spec.balun_il": max(losses.values())})
    for corner in CORNERS:
        path = folder / "spec" / "balun" / corner
        path.mkdir(parents=True)
        text = (logs or {}).get(corner, balun_log(losses.get(corner, 0.4)))
        if text is not None:
            (path / "run.log").write_text(text)
    return datasheet.read_report(folder, datasheet.read_config("hunt_switch"))


@pytest.fixture(scope="module")
def drawn():
    return datasheet.read_drawn_balun(CORNERS)


def test_balun_bench_sources():
    config = datasheet.read_config("hunt_switch")
    assert datasheet.bench_source(config, "balun") == "schematic: the generated netlist"
    assert datasheet.bench_source(config, "sleep") == \
        "extracted swcore and outsw, other blocks schematic"
    assert "balun" in datasheet.generated_cells()


def test_balun_bench_figures_at_every_corner(tmp_path):
    figures = datasheet.read_balun_bench(balun_report(tmp_path), CORNERS)
    assert list(figures) == CORNERS
    assert figures["tt"]["zdp_re_ohm"] == pytest.approx(65.09898)
    assert figures["slow_hot"]["il_db"] == pytest.approx(0.55)


@pytest.mark.parametrize("logs, words", [
    ({"slow_hot": None}, r"slow_hot/run.log: missing; `signoff run signoff/hunt_switch.toml`"),
    ({"tt": balun_log(0.3917876, zdp_im="failed")}, "no number for zdp_im_ohm"),
    ({"fast_hot": balun_log(0.38).replace("zdn_re_ohm", "zdn_re")}, "no number for zdn_re_ohm"),
    ({"tt": balun_log(0.45)}, "different runs"),
])
def test_balun_bench_missing_or_garbled_fails(tmp_path, logs, words):
    report = balun_report(tmp_path, logs=logs)
    with pytest.raises(DatasheetError, match=words):
        datasheet.read_balun_bench(report, CORNERS)


def test_balun_bench_without_its_row_fails(tmp_path):
    report = datasheet.read_report(pout_report(tmp_path), datasheet.read_config("hunt_switch"))
    with pytest.raises(DatasheetError, match="no row of balun.il_db"):
        datasheet.read_balun_bench(report, CORNERS)


def test_balun_netlist_of_the_run_against_the_geometry(tmp_path, drawn):
    from hunt_switch.balun_netlist import netlist

    report = balun_report(tmp_path)
    with pytest.raises(DatasheetError, match="balun.schematic.spice: missing"):
        datasheet.check_balun_netlist(report, drawn.shape)
    (tmp_path / "netlists").mkdir()
    path = tmp_path / "netlists" / "balun.schematic.spice"
    # signoff's copy keeps a one-word title and drops the comments
    text = netlist(drawn.shape).split("\n", 1)[1]
    path.write_text("* balun\n" + "\n".join(line.split("$")[0].rstrip()
                                            for line in text.splitlines() if line.strip()))
    datasheet.check_balun_netlist(report, drawn.shape)
    path.write_text(path.read_text().replace("w=24", "w=20", 1))
    with pytest.raises(DatasheetError, match="not the one that the drawn geometry gives"):
        datasheet.check_balun_netlist(report, drawn.shape)


def test_drawn_balun_figures(drawn):
    from hunt_switch import inductance

    assert drawn.names[:4] == ("primary_a", "primary_b", "tap", "secondary")
    assert np.allclose(drawn.matrix, drawn.matrix.T)
    assert drawn.l_cm == pytest.approx(inductance.common_mode_inductance(drawn.shape))
    assert set(drawn.resistance) == set(CORNERS)
    assert drawn.resistance["slow_hot"]["primary_a"] > drawn.resistance["tt"]["primary_a"] > 0
    assert set(drawn.choices) == {"rdl", "met45"}
    assert all(set(choice["loss"]) == set(CORNERS) for choice in drawn.choices.values())


def test_drawn_balun_at_an_unknown_corner_fails():
    with pytest.raises(DatasheetError, match="unknown corner nocorner.*hunt_switch.inductance"):
        datasheet.read_drawn_balun(["nocorner"])


def test_balun_section_tags_and_corners(tmp_path, drawn):
    report = balun_report(tmp_path)
    bench = datasheet.read_balun_bench(report, CORNERS)
    lines = datasheet.balun_section(drawn, bench, report, CORNERS)
    text = "\n".join(lines)
    assert "| tt | 65.10 + j103.3 | 67.31 + j105.7 | 0.3918 | schematic: the generated netlist |" \
        in lines
    assert "rdl (drawn)" in text and "| met45 |" in text
    assert "| primary_a | rdl | winding layer |" in text
    assert "| primary_a | met4 and met5, strapped | underpass |" in text
    assert f"L_CM = {drawn.l_cm:.4f} nH" in text
    assert text.count("computed from the drawn geometry") >= 5
    for corner in CORNERS:
        assert f"R at {corner} (ohm)" in text


def test_process_section_names_the_rdl(drawn):
    text = "\n".join(datasheet.process_section(drawn))
    assert "RDL" in text and "passivation" in text and "glass cut" in text
    assert "mohm/sq" in text
    assert "met45" in text


def test_every_row_of_the_configuration_in_the_results(tmp_path):
    config = datasheet.read_config("hunt_switch")
    report = datasheet.read_report(pout_report(tmp_path), config)
    lines = datasheet.results_section([report])
    for row in config.rows:
        assert any(line.startswith(f"| {row.name} | ") for line in lines), row.name
    for name in ("sleep_current", "mim_stress_sleep", "balun_il", "cm_centre", "h3_stretch"):
        assert name in {row.name for row in config.rows}
    h3 = next(line for line in lines if line.startswith("| h3_stretch | "))
    assert "(stretch)" in h3


def test_missed_rows_are_named():
    row = Row("h3_stretch", "pa.h3_dbc", "dBc", max=-30, stretch=True)
    config = datasheet.Config("hunt_switch", [row], [], {}, [])
    report = datasheet.Report(config, "PASS", {}, {}, [Result(row, [(-28.0, "fast_hot")], "model")],
                              None)
    lines = datasheet.results_section([report])
    assert "Missed: h3_stretch (stretch)." in lines
    report.results[0].values = [(-31.0, "fast_hot")]
    assert "No row is missed." in datasheet.results_section([report])


def test_cm_centre_not_run_at_other_corners():
    config = datasheet.read_config("hunt_switch")
    centre = next(row for row in config.rows if row.name == "cm_centre")
    report = datasheet.Report(config, "PASS", {}, {}, [Result(centre, [(4.8, "tt")], "x")], None)
    frequency = np.linspace(4e9, 6e9, 5)
    curves = {corner: (frequency, np.ones(5)) for corner in CORNERS}
    lines = datasheet.cm_section(curves, [report], {"cm": "plots/cm.png"})
    line = next(line for line in lines if line.startswith("| cm_centre"))
    assert "| 4.800 | not run | not run | not run |" in line


def test_wake_section_holds_the_sleep_rows_of_both_settings():
    config = datasheet.read_config("hunt_switch")
    rows = [row for row in config.rows if row.bench == "sleep"]
    assert {row.setting for row in rows} == {"high", "lower"}
    assert len([row for row in rows if row.setting == "high"]) == 2
    results = [Result(row, [(0.5, f"{corner} lp=1" if row.setting == "lower" else corner)
                            for corner in row.corners or CORNERS], "x") for row in rows]
    report = datasheet.Report(config, "PASS", {}, {}, results, None)
    lines = datasheet.wake_section(report)
    assert "Supply current 100 ns after EN falls" in "\n".join(lines)
    lower = next(line for line in lines if line.startswith(
        "| Supply current 100 ns after EN falls with LP high"))
    assert "| lower, LP high | uA | at most 2 uA | 0.5000 | not run | not run | 0.5000 |" in lower
    assert lower.endswith("sleep with LP high |")


def test_layout_section_sets_both_pictures_side_by_side(tmp_path):
    config = datasheet.Config("swcore", [], [], {}, ["swcore"])
    report = datasheet.Report(config, "PASS", {"drc": {"status": "pass"}}, {}, [], tmp_path)
    wiring = {"tt": WiringResistance(0.1, 0.3, 0.14, 0.06, 1.34)}
    lines = datasheet.layout_section(report, tmp_path / "doc" / "swcore.png",
                                     tmp_path / "doc" / "datasheet.md", wiring,
                                     tmp_path / "doc" / "balun.png")
    assert "| ![swcore layout](swcore.png) | ![balun layout](balun.png) |" in lines


def test_items_of_a_failed_check_are_listed():
    row = Row("pout", "pa.pout_dbm", "dBm", min=8)
    config = datasheet.Config("hunt_switch", [row], [], {}, [])
    checks = {"spec": {"status": "pass"}, "faults": {"status": "error", "items": [
        {"name": "switch_length", "status": "error", "text": "patch exited with 1"},
        {"name": "balun_supply_landing", "status": "pass", "text": "caught"}]}}
    report = datasheet.Report(config, "FAIL", checks, {}, [Result(row, [(9.0, "tt")], "x")], None)
    lines = datasheet.results_section([report])
    assert "| faults | switch_length | error | patch exited with 1 |" in lines
    assert not any("balun_supply_landing" in line for line in lines)


# LOWER SETTING

def lower_report(folder, rows, figures, inputs=None, items=None):
    """A report of the top configuration with the given (row, where, value, unit) lines."""
    write_report(folder, "hunt_switch", rows, figures)
    report = json.loads((folder / "report.json").read_text())
    if inputs is not None:
        report["inputs"] = inputs
    if items is not None:
        report["checks"]["spec"]["items"] = items
    (folder / "report.json").write_text(json.dumps(report))
    return folder


def test_rows_of_each_setting():
    config = datasheet.read_config("hunt_switch")
    setting = {row.name: row.setting for row in config.rows}
    assert setting["pout"] == "high" and setting["lp_pout"] == "lower"
    assert setting["lp_change"] == "change" and setting["model_pout_lp"] == "lower"
    assert all(setting[row.name] == "lower" for row in config.rows if row.at.get("lp") == 1)


def test_lower_setting_rows_in_their_own_table(tmp_path):
    config = datasheet.read_config("hunt_switch")
    folder = lower_report(tmp_path, [("pout", "tt", 12.1, "dBm"), ("lp_pout", "tt lp=1", 6.1, "dBm"),
                                     ("lp_pout", "slow_hot lp=1", 3.2, "dBm")],
                          {"spec.pout": 12.1, "spec.lp_pout": 3.2})
    lines = datasheet.results_section([datasheet.read_report(folder, config, pending={})])
    high = lines.index("### High setting (LP low)")
    lower = lines.index("### Lower setting (LP high)")
    change = lines.index("### Setting changes (LP toggled both ways with EN high and RF on)")
    assert high < lower < change
    line = next(line for line in lines if line.startswith("| lp_pout | "))
    assert lower < lines.index(line) < change
    assert ("| 2.5 to 8.5 dBm | 3.200 dBm | slow_hot | met | extracted swcore and outsw, other "
            "blocks schematic | signoff run signoff/hunt_switch.toml, pa at slow_hot with LP high |"
            ) in line
    assert "Every figure of this table was made with LP high" in "\n".join(lines)


def test_pending_row_is_unmet_with_its_reason(tmp_path):
    config = datasheet.read_config("hunt_switch")
    folder = lower_report(tmp_path, [("lp_pdc", "tt lp=1", 17.6, "mW")], {"spec.lp_pdc": 17.6})
    reason = "out of reach after three attempts: 17.6 mW at tt"
    pending = {"hunt_switch:spec:lp_pdc": reason, "switching-point": "own item"}
    report = datasheet.read_report(folder, config, pending=pending)
    result = next(result for result in report.results if result.row.name == "lp_pdc")
    assert result.status == "unmet, pending (missed)"
    lines = datasheet.results_section([report])
    assert f"- lp_pdc is unmet, pending (missed): {reason}" in lines
    assert not any(line.startswith("Missed:") and "lp_pdc" in line for line in lines)
    assert datasheet.pending_reason({"hunt_switch:spec:lp_*": reason}, "hunt_switch", "lp_pae") \
        == reason
    assert datasheet.pending_reason({"balun:spec": reason}, "hunt_switch", "lp_pae") == ""


def test_pending_list_is_read_from_its_file(tmp_path):
    path = tmp_path / "pending"
    path.write_text("hunt_switch:spec:lp_pae    out of reach: 17.2% at slow_hot\n\n"
                    "measured-spiral   not built\n")
    assert datasheet.read_pending(path) == {
        "hunt_switch:spec:lp_pae": "out of reach: 17.2% at slow_hot",
        "measured-spiral": "not built"}
    text = "\n".join(datasheet.open_items_section(datasheet.read_pending(path)))
    assert "| measured-spiral | not built |" in text


def test_report_of_changed_inputs_says_so(tmp_path):
    config = datasheet.read_config("hunt_switch")
    inputs = {"cells/enbias.spice": "0" * 64, "build/gds/swcore.gds": "0" * 64}
    folder = lower_report(tmp_path, [("pout", "tt", 12.1, "dBm")], {"spec.pout": 12.1}, inputs,
                          items=[{"name": "pout", "status": "pass", "text": "12.1 dBm"}])
    report = datasheet.read_report(folder, config, pending={})
    assert report.changed == ["build/gds/swcore.gds", "cells/enbias.spice"]

    # the run's inputs hold swcore's layout alone, so its benches simulated outsw's schematic
    assert report.config.drawn == ["swcore"]
    pout = next(result for result in report.results if result.row.name == "pout")
    assert pout.source == "extracted swcore, other blocks schematic"
    lp_pout = next(result for result in report.results if result.row.name == "lp_pout")
    assert "made before the row was written" in lp_pout.fault
    text = "\n".join(datasheet.results_section([report]))
    assert "inputs that have changed since: `build/gds/swcore.gds` and `cells/enbias.spice`" in text


CHANGE_LOG = "".join(f"{name} = {value}\n" for name, value in zip(
    datasheet.CHANGE_FIGURES, (41.2, 12.0, 41.2, 6.1, 12.2, 3.4, -1.2, 3.9, 0.0, 3.6)))


def test_change_bench_figures_and_section(tmp_path):
    config = datasheet.read_config("hunt_switch")
    folder = lower_report(tmp_path, [("lp_change", "tt", 41.2, "ns")], {"spec.lp_change": 41.2})
    path = folder / "spec" / "change" / "tt"
    path.mkdir(parents=True)
    (path / "post.log").write_text(CHANGE_LOG)
    report = datasheet.read_report(folder, config, pending={})
    change = datasheet.read_change_bench(report)
    assert change["tt"]["to_high_ns"] == 41.2
    lines = datasheet.lower_section(report, change, "supply.md", "plots/supply.png")
    assert "| slower of the two | ns | 41.20 |" in lines
    text = "\n".join(lines)
    assert "LP high with EN high selects the lower setting" in text
    assert "25 of its 36 fingers" in text and "1600 um return switch" in text
    assert "![Output power and PAE against supply, both settings](plots/supply.png)" in text
    (path / "post.log").write_text(CHANGE_LOG.replace("change_ns = 41.2", "change_ns = 50"))
    with pytest.raises(DatasheetError, match="different runs"):
        datasheet.read_change_bench(report)


def test_model_of_the_lower_setting(tmp_path):
    record = model_record()
    assert "no lower setting" in "\n".join(datasheet.lower_model_lines({"tt": record}, "x"))
    record["lower"] = {"parameters": record["parameters"],
                       "point": {"pout_dbm": 6.4, "pae_pct": 27.0, "drain_efficiency_pct": 50.0,
                                 "pdc_mw": 16.1},
                       "transistors": {"pout_dbm": 6.1, "pae_pct": 26.0}}
    write_model(tmp_path, record)
    read = datasheet.read_model(tmp_path, {"name": "tt"})
    lines = datasheet.lower_model_lines({"tt": read}, "extracted swcore, other blocks schematic")
    assert "| output power error, model less transistors | dB | 0.3000 | model |" in lines
    record["lower"]["point"].pop("pdc_mw")
    (tmp_path / "tt" / "spec" / "model" / "tt" / "model.json").write_text(json.dumps(record))
    with pytest.raises(DatasheetError, match="lower lacks"):
        datasheet.read_model(tmp_path, {"name": "tt"})


# README

def test_readme_results_between_the_markers(tmp_path):
    config = datasheet.read_config("hunt_switch")
    folder = lower_report(tmp_path / "run", [("lp_pout", "tt lp=1", 6.1, "dBm")],
                          {"spec.lp_pout": 6.1})
    report = datasheet.read_report(folder, config, pending={})
    readme = tmp_path / "README.md"
    readme.write_text(f"# x\n\n{datasheet.README_START}\nold table\n{datasheet.README_END}\n\nrest\n")
    datasheet.write_readme(readme, datasheet.readme_lines([report], ["outsw"]))
    text = readme.read_text()
    assert "old table" not in text and text.endswith(f"{datasheet.README_END}\n\nrest\n")
    assert "| lp_pout | Output power into 50 ohm in the lower setting, every corner | lower, LP high " \
        "| 2.5 to 8.5 dBm | 6.100 dBm | tt |" in text
    assert "From `signoff run signoff/hunt_switch.toml`, which ended SIGNOFF FAIL." in text
    assert "`signoff run signoff/outsw.toml` has no report yet." in text
    readme.write_text("# x\n")
    with pytest.raises(DatasheetError, match="no lines"):
        datasheet.write_readme(readme, ["table"])
