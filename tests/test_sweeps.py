import argparse
from pathlib import Path

import pytest

from hunt_switch import sweeps

SIM_OUTPUT = """\
cm fs_hot: fpeak=4.9626e+09, fpeak_ghz=4.9626
cm fs_hot mismatch: fpeak=4.9625e+09..4.9628e+09(sigma 1.29e+05), fpeak_ghz=4.9625..4.9628(sigma 0.000127)
row cm_peak, missed on the schematic: 4.3 GHz (at least 4.39, at most 5.37) at fs_hot
row h2_mismatch, met on the schematic: -27.5 dBc (at most -25) at fs_hot sample 8; 20 values from -40 to -27.5
row idle_current, measured on the schematic: 9.82569 mA (no limit) at fs_hot
Not a sign-off.
"""


def test_parse_reads_figures_and_rows():
    run = sweeps.parse(SIM_OUTPUT, sweeps.Run("cm", "fs_hot", [], returncode=0))
    assert run.figures == {"fpeak": "4.9626e+09", "fpeak_ghz": "4.9626"}
    assert run.rows == [("cm_peak", "missed", "4.3 GHz", "fs_hot"),
                        ("h2_mismatch", "met", "-27.5 dBc", "fs_hot sample 8"),
                        ("idle_current", "measured", "9.82569 mA", "fs_hot")]
    assert not run.failed


def test_parse_ignores_another_benchs_line():
    run = sweeps.parse(SIM_OUTPUT, sweeps.Run("pa", "fs_hot", [], returncode=0))
    assert run.figures == {}
    assert run.failed


def test_run_fails_only_without_figures():
    assert sweeps.parse("pa tt: \n", sweeps.Run("pa", "tt", [], returncode=0)).failed
    assert sweeps.Run("cm", "fs_hot", [], returncode=None, figures={"fpeak_ghz": "5"}).failed
    # a missed row also makes signoff sim exit 1
    assert not sweeps.parse(SIM_OUTPUT, sweeps.Run("cm", "fs_hot", [], returncode=1)).failed


def test_report_lists_a_failed_run_and_a_missed_row():
    corners = [{"name": "fs_hot", "process": "fs", "vdd": 1.62, "temp": 85}]
    good = sweeps.parse(SIM_OUTPUT, sweeps.Run("cm", "fs_hot", ["signoff", "sim"], returncode=0))
    bad = sweeps.parse("measure pa: a rail does not switch in the window\n",
                       sweeps.Run("pa", "fs_hot", ["signoff", "sim"], returncode=1))
    text = sweeps.crossings_report(corners, [bad, good], jobs=2)
    assert "| fs_hot | failed (exit 1): measure pa: a rail does not switch" in text
    assert "cm_peak 4.3 GHz" in text
    assert "cm_peak" not in sweeps.crossings_report(corners, [good], jobs=2, skipped={"cm_peak"})
    assert "passives nominal" in text


def test_sample_figures_prefers_the_post_script(tmp_path):
    (tmp_path / "run.log").write_text("tstop = 9e-08\n")
    (tmp_path / "post.log").write_text("pout_dbm = 9.1\nh2_dbc = -31\n")
    assert sweeps.sample_figures(tmp_path) == {"pout_dbm": "9.1", "h2_dbc": "-31"}
    (tmp_path / "post.log").write_text("measure pa: a rail does not switch\n")
    assert sweeps.sample_figures(tmp_path) is None


def test_seeds_report_marks_a_seed_without_figures_and_skips_bound_rows():
    run = sweeps.Run("pa", "slow_cold", ["signoff", "sim"], returncode=1,
                     rows=[("pout_tt", "missed", "9.1 dBm", "slow_cold"),
                           ("h2_mismatch", "met", "-33.9 dBc", "slow_cold sample 5")])
    folders = [(1, {"pout_dbm": "9.0", "h2_dbc": "-37.6"}), (2, None)]
    text = sweeps.seeds_report(run, folders, "slow_cold", skipped={"pout_tt"})
    assert "| 1 | 9.0 | none | -37.6 |" in text
    assert "| 2 | no figures" in text
    assert "| h2_mismatch | at most -25 dBc | -37.6 dBc | 1 | none printed | " \
        "not judged: sample 2 printed no h2_dbc |" in text
    assert "pout_tt" not in text


# WORST OVER THE SEEDS

PA_ROWS = [("pout", "met", "9.68 dBm", "slow_cold"), ("h2", "met", "-38.6 dBc", "slow_cold")]
NOMINAL = {"pout_dbm": "9.68", "h2_dbc": "-38.6"}
SEEDS = [(1, {"pout_dbm": "9.59", "h2_dbc": "-44.7"}),
         (2, {"pout_dbm": "9.71", "h2_dbc": "-36.2"}),
         (3, {"pout_dbm": "9.87", "h2_dbc": "-34.8"})]


@pytest.mark.parametrize("folders", [SEEDS, SEEDS[::-1]], ids=["in order", "reversed"])
def test_seeds_report_takes_each_rows_worst_over_the_seeds(folders):
    # pout's worst (lowest) seed is first and h2's (highest) last, then the other way round
    run = sweeps.Run("pa", "slow_cold", ["signoff", "sim"], returncode=0, figures=dict(NOMINAL),
                     rows=list(PA_ROWS))
    text = sweeps.seeds_report(run, folders, "slow_cold")
    assert "| pout | at least 8 dBm | 9.59 dBm | 1 | 9.68 dBm (nominal) | met |" in text
    assert "| h2 | at most -25 dBc | -34.8 dBc | 3 | -38.6 dBc (nominal) | met |" in text
    assert "Every row holds its limit" in text


def test_seeds_report_says_plainly_when_a_seed_misses_and_nominal_holds():
    run = sweeps.Run("pa", "slow_cold", ["signoff", "sim"], returncode=0, figures=dict(NOMINAL),
                     rows=list(PA_ROWS))
    folders = SEEDS + [(4, {"pout_dbm": "7.9", "h2_dbc": "-24.1"})]
    text = sweeps.seeds_report(run, folders, "slow_cold")
    assert "| pout | at least 8 dBm | 7.9 dBm | 4 | 9.68 dBm (nominal) | missed by sample 4 |" \
        in text
    assert "| h2 | at most -25 dBc | -24.1 dBc | 4 | -38.6 dBc (nominal) | missed by sample 4 |" \
        in text
    assert "Rows not met: pout (missed by sample 4); h2 (missed by sample 4)." in text


def test_seeds_fail_when_no_seed_printed_a_rows_figure(tmp_path, monkeypatch, capsys):
    fake_seeds(monkeypatch, {1: "pout_dbm = 9.1\n", 2: "pout_dbm = 9.2\n"})
    assert sweeps.seeds(seed_args(tmp_path)) == 1
    assert "not judged: no seed printed h2_dbc" in (tmp_path / "seeds.md").read_text()


# EXIT STATUS

UNREADABLE_ROW = "row cm_peak, missed on the schematic: failed to run\n"


def test_parse_keeps_an_unreadable_row_line_and_fails_the_run():
    run = sweeps.parse(SIM_OUTPUT + UNREADABLE_ROW, sweeps.Run("cm", "fs_hot", [], returncode=1))
    assert run.figures == {"fpeak": "4.9626e+09", "fpeak_ghz": "4.9626"}
    assert run.unread == [UNREADABLE_ROW.strip()]
    assert run.failed


def crossing_args(tmp_path):
    return argparse.Namespace(out=str(tmp_path / "runs"), jobs=1, doc=str(tmp_path / "crossings.md"))


def fake_crossings(monkeypatch, text):
    def run_all(runs, out, jobs):
        return [sweeps.parse(text.replace("cm fs_hot", f"{run.bench} {run.corner}"),
                             sweeps.Run(run.bench, run.corner, run.command, returncode=1))
                for run in runs]
    monkeypatch.setattr(sweeps, "run_all", run_all)


def test_crossings_pass_with_every_row_read(tmp_path, monkeypatch):
    fake_crossings(monkeypatch, SIM_OUTPUT)
    assert sweeps.crossings(crossing_args(tmp_path)) == 0


def test_crossings_exit_non_zero_on_an_unreadable_row(tmp_path, monkeypatch, capsys):
    fake_crossings(monkeypatch, SIM_OUTPUT + UNREADABLE_ROW)
    assert sweeps.crossings(crossing_args(tmp_path)) == 1
    assert "unreadable row cm_peak, missed on the schematic: failed to run" in capsys.readouterr().out
    assert "| failed (exit 1): unreadable row cm_peak" in (tmp_path / "crossings.md").read_text()


SEED_OUTPUT = """\
pa slow_cold: pout_dbm=9.68, h2_dbc=-38.6
row pout, met on the schematic: 9.68 dBm (at least 8) at slow_cold
row h2_mismatch, met on the schematic: -31 dBc (at most -25) at slow_cold sample 1; 2 values from -31 to -31
row idle_current, measured on the schematic: 9.82569 mA (no limit) at slow_cold
Not a sign-off.
"""


def fake_seeds(monkeypatch, samples, text=SEED_OUTPUT):
    def simulate(run, out):
        base = Path(out) / f"{run.bench}-{run.corner}" / "spec" / run.bench
        for sample, log in samples.items():
            folder = base / f"{run.corner}_sample_{sample}"
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(log)
        run.returncode = 1
        return sweeps.parse(text, run)
    monkeypatch.setattr(sweeps, "simulate", simulate)


def seed_args(tmp_path):
    return argparse.Namespace(bench="pa", corner="slow_cold", jobs=1, out=str(tmp_path / "runs"),
                              doc=str(tmp_path / "seeds.md"))


GOOD_SAMPLE = "pout_dbm = 9.1\nh2_dbc = -31\n"


def test_seeds_pass_when_every_sample_has_figures(tmp_path, monkeypatch):
    fake_seeds(monkeypatch, {1: GOOD_SAMPLE, 2: GOOD_SAMPLE})
    assert sweeps.seeds(seed_args(tmp_path)) == 0


def test_seeds_exit_non_zero_when_a_sample_has_no_figures(tmp_path, monkeypatch, capsys):
    fake_seeds(monkeypatch, {1: GOOD_SAMPLE, 2: "measure pa: a rail does not switch\n"})
    assert sweeps.seeds(seed_args(tmp_path)) == 1
    assert "sample 2: no figures" in capsys.readouterr().out
    assert "| 2 | no figures" in (tmp_path / "seeds.md").read_text()


def test_seeds_exit_non_zero_on_an_unreadable_row(tmp_path, monkeypatch, capsys):
    fake_seeds(monkeypatch, {1: GOOD_SAMPLE}, SEED_OUTPUT + UNREADABLE_ROW)
    assert sweeps.seeds(seed_args(tmp_path)) == 1
    assert "unreadable: row cm_peak" in capsys.readouterr().out
    assert "failed to run" in (tmp_path / "seeds.md").read_text()


# SUPPLY

AT_OUTPUT = """\
pa tt lp=1.0 vdd=1.62: pout_dbm=5.4849, pae_pct=26.385, pdc_mw=13.284, idd_ma=8.1997, h2_dbc=-38.153, mim_peak_v=2.4118
row lp_pout, met on the schematic: 5.4849 dBm (at least 2.5, at most 8.5) at tt lp=1.0 vdd=1.62
Not a sign-off.
"""


def test_parse_reads_a_run_with_parameters():
    run = sweeps.parse(AT_OUTPUT, sweeps.Run("pa", "tt", [], returncode=0,
                                             at={"lp": 1.0, "vdd": 1.62}))
    assert run.figures["pout_dbm"] == "5.4849"
    assert run.rows == [("lp_pout", "met", "5.4849 dBm", "tt lp=1.0 vdd=1.62")]
    assert not run.failed

    # figures of another supply are not this run's
    other = sweeps.parse(AT_OUTPUT, sweeps.Run("pa", "tt", [], returncode=0,
                                               at={"lp": 1.0, "vdd": 1.98}))
    assert other.failed


def test_supply_runs_cover_both_settings():
    runs = sweeps.supply_runs()
    assert len(runs) == 2 * len(sweeps.SUPPLIES) >= 10
    assert sweeps.SUPPLIES[0] == 1.62 and sweeps.SUPPLIES[-1] == 1.98
    assert len({run.folder for run in runs}) == len(runs)
    assert runs[-1].command[-6:] == ["--at", "vdd=1.98", "--at", "lp=1", "-j", "1"]


def fake_supply(monkeypatch, failing=()):
    def run_all(runs, out, jobs):
        done = []
        for run in runs:
            lp, vdd = int(run.at["lp"]), run.at["vdd"]
            if (lp, vdd) in failing:
                text = "measure pa: a rail does not switch in the window\n"
            else:
                pout = 12.5 - 6 * lp + 6 * (vdd - 1.8)
                text = (f"pa tt lp={lp}.0 vdd={vdd:g}: pout_dbm={pout:.3f}, pae_pct={35 - 7 * lp}, "
                        "pdc_mw=20, idd_ma=10, h2_dbc=-30, mim_peak_v=3\n")
            run.returncode = 0
            done.append(sweeps.parse(text, run))
        return done
    monkeypatch.setattr(sweeps, "run_all", run_all)


def supply_args(tmp_path):
    return argparse.Namespace(jobs=3, out=str(tmp_path / "runs"), doc=str(tmp_path / "supply.md"),
                              plot=str(tmp_path / "plots" / "supply.png"))


def test_supply_writes_its_record_and_plot(tmp_path, monkeypatch):
    from PIL import Image

    fake_supply(monkeypatch)
    assert sweeps.supply(supply_args(tmp_path)) == 0
    text = (tmp_path / "supply.md").read_text()
    assert "## High setting (LP low)" in text and "## Lower setting (LP high)" in text
    assert "| 1.80 | 6.50 | 28.0 | 20.0 | 10.00 | -30.0 | 3.00 |" in text
    assert "comes from outsw and swcore extracted from their layouts" in " ".join(text.split())
    assert "![Output power and PAE against supply](plots/supply.png)" in text
    with Image.open(tmp_path / "plots" / "supply.png") as image:
        assert image.text["Software"] == "python3 -m hunt_switch.sweeps supply"


def test_supply_exits_non_zero_on_a_failed_run(tmp_path, monkeypatch, capsys):
    fake_supply(monkeypatch, failing={(1, 1.62)})
    assert sweeps.supply(supply_args(tmp_path)) == 1
    assert "lp=1 vdd=1.62: failed" in capsys.readouterr().out
    text = (tmp_path / "supply.md").read_text()
    assert "| 1.62 | run failed |" in text
    assert "a rail does not switch" in text
