import numpy as np
import pytest

from hunt_switch import measure
from hunt_switch.measure import F0, MeasureError

W0 = 2 * np.pi * F0


def timebase(cycles=40, points=400):
    return np.arange(cycles * points + 1) / (points * F0)


def full_run(bench, points=64):
    """A timebase from 0 to the bench deck's stop time."""
    stop = measure.stop_time(bench)
    return np.linspace(0.0, stop, int(round(stop * F0 * points)) + 1)


def square(t, delay=0.0, duty=0.5, high=1.8):
    phase = ((t - delay) * F0) % 1.0
    return np.where(phase < duty, high, 0.0)


def with_segments(w, gate):
    """The switched segment's nets: its drivers follow the active ones, its gates sit at gate."""
    w.update({"gps": w["gp"], "gns": w["gn"], "vbps": gate, "vbns": gate, "out": w["rfout"]})
    return w


def pa_waves(t, swap_drains=False):
    w = {
        "rfout": 1.0 * np.cos(W0 * t) + 0.01 * np.cos(2 * W0 * t + 0.3) + 0.05 * np.sin(3 * W0 * t),
        "emf": 0.632 * np.cos(W0 * t),
        "rfin": 0.316 * np.cos(W0 * t),
        "vdd": np.full_like(t, 1.8),
        "idd": np.full_like(t, -0.02),
        "dp": 1.8 + 3.0 * np.cos(W0 * t),
        "dn": 1.8 + 2.0 * np.cos(W0 * t + np.pi),
        "shp": 0.9 + 1.5 * np.cos(W0 * t),
        "shn": 0.9 + 1.0 * np.cos(W0 * t + np.pi),
        "gp": square(t),
        "gn": square(t, delay=0.5 / F0),
        "vbp": 1.3 + 0.8 * np.cos(W0 * t),
        "vbn": 1.3 - 0.8 * np.cos(W0 * t),
        "inp": square(t),
        "inn": square(t, delay=0.5 / F0 + 5e-12),
    }
    if swap_drains:
        w["dp"], w["dn"] = w["dn"], w["dp"]
    return with_segments(w, w["vbp"])


def write(path, t, waves, names):
    columns = []
    for name in names:
        columns += [t, waves[name]]
    np.savetxt(path, np.column_stack(columns))


def test_harmonic_known_amplitudes():
    t = timebase(10)
    y = 0.7 * np.cos(W0 * t) + 0.2 * np.sin(2 * W0 * t)
    assert abs(measure.harmonic(t, y, 0, 10 / F0, 1)) == pytest.approx(0.7, rel=1e-3)
    assert abs(measure.harmonic(t, y, 0, 10 / F0, 2)) == pytest.approx(0.2, rel=1e-3)


def test_pa_known_answer():
    t = timebase(points=2000)
    fig = measure.pa(t, pa_waves(t))
    assert fig["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert fig["h2_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert fig["h3_dbc"] == pytest.approx(20 * np.log10(0.05), abs=0.05)
    assert fig["pin_dbm"] == pytest.approx(10 * np.log10(0.316 * 0.316 / 100 / 1e-3), abs=0.01)
    assert fig["pdc_mw"] == pytest.approx(36.0, rel=1e-3)
    assert fig["idd_ma"] == pytest.approx(20.0, rel=1e-3)
    pin_w = 0.316 ** 2 / 100
    assert fig["pae_pct"] == pytest.approx(100 * (0.01 - pin_w) / 0.036, rel=1e-3)
    assert fig["duty_pct"] == pytest.approx(50.0, abs=0.3)
    assert fig["skew_ps"] == pytest.approx(-5.0, abs=0.2)


@pytest.mark.parametrize("lag", [0.6, -0.6])
def test_pa_phase_follows_the_output_against_the_source(lag):
    t = timebase(points=2000)
    w = pa_waves(t)
    w["rfout"] = np.cos(W0 * t - lag)
    assert measure.pa(t, w)["phase_deg"] == pytest.approx(-np.degrees(lag), abs=0.1)


@pytest.mark.parametrize("swap", [False, True])
def test_pa_picks_the_higher_drain_in_either_order(swap):
    t = timebase()
    fig = measure.pa(t, pa_waves(t, swap_drains=swap))
    assert fig["vd_peak_v"] == pytest.approx(4.8, abs=0.01)


def test_mim_peak_sees_the_largest_capacitor_voltage():
    t = timebase()
    w = pa_waves(t)
    mask = np.ones_like(t, dtype=bool)
    assert measure.mim_peak(w, mask) == pytest.approx(2.4, abs=0.01)
    w["vbn"] = np.full_like(t, -4.0)
    assert measure.mim_peak(w, mask) == pytest.approx(5.8, abs=0.01)


def test_skew_sign_follows_the_later_rail():
    t = timebase(points=2000)
    w = pa_waves(t)
    w["inn"] = square(t, delay=0.5 / F0 - 7e-12)
    assert measure.pa(t, w)["skew_ps"] == pytest.approx(7.0, abs=0.2)


def turn_on_waves(t):
    """Gates of 1.3 V mean and 0.8 V peak; each drain has a sine and a cosine part."""
    w = pa_waves(t)
    w["dp"] = 2.5 + 1.5 * np.sin(W0 * t) + 0.5 * np.cos(W0 * t)
    w["dn"] = 2.0 - 1.0 * np.sin(W0 * t) - 0.5 * np.cos(W0 * t)
    return w


def turn_on_expected():
    # the P gate rises through 1.3 - VBG_ABOVE_VTH where cos = -VBG_ABOVE_VTH/0.8 and sin < 0
    cosine = -measure.VBG_ABOVE_VTH / 0.8
    sine = -np.sqrt(1 - cosine**2)
    return 2.5 + 1.5 * sine + 0.5 * cosine, 2.0 + 1.0 * sine + 0.5 * cosine


def test_turn_on_drain_known_answer():
    t = timebase(points=2000)
    w = turn_on_waves(t)
    p_on, n_on = turn_on_expected()
    assert measure.VBG_ABOVE_VTH == 0.5
    assert p_on == pytest.approx(1.0166, abs=1e-3)
    assert n_on == pytest.approx(0.9069, abs=1e-3)
    window = (20 / F0, 30 / F0)
    assert measure.turn_on_drain(t, w["vbp"], w["dp"], *window) == pytest.approx(p_on, abs=0.01)
    assert measure.turn_on_drain(t, w["vbn"], w["dn"], *window) == pytest.approx(n_on, abs=0.01)


@pytest.mark.parametrize("swap", [False, True])
def test_pa_prints_the_worse_turn_on_in_either_order(swap):
    t = timebase(points=2000)
    w = turn_on_waves(t)
    if swap:
        w["dp"], w["dn"] = w["dn"], w["dp"]
        w["vbp"], w["vbn"] = w["vbn"], w["vbp"]
    assert measure.pa(t, w)["vd_on_v"] == pytest.approx(turn_on_expected()[0], abs=0.01)


def test_pa_keeps_the_sign_of_a_drain_below_ground():
    t = timebase(points=2000)
    w = turn_on_waves(t)
    w["dn"] = w["dn"] - 2.0
    assert measure.pa(t, w)["vd_on_v"] == pytest.approx(turn_on_expected()[1] - 2.0, abs=0.01)


def test_turn_on_drain_needs_one_rising_crossing_a_cycle():
    t = timebase(points=2000)
    w = turn_on_waves(t)
    window = (20 / F0, 30 / F0)
    with pytest.raises(MeasureError, match="0 times in 10 cycles"):
        measure.turn_on_drain(t, np.full_like(t, 1.3), w["dp"], *window)
    doubled = 1.3 + 0.8 * np.cos(2 * W0 * t)
    with pytest.raises(MeasureError, match="20 times in 10 cycles"):
        measure.turn_on_drain(t, doubled, w["dp"], *window)


def test_pa_refuses_an_unsettled_run():
    t = timebase()
    w = pa_waves(t)
    w["rfout"] = (1.0 + 2e6 * t) * np.cos(W0 * t)
    with pytest.raises(MeasureError, match="not settled"):
        measure.pa(t, w)


def wake_waves(t, t_en, t_on):
    vdd = np.full_like(t, 1.8)
    return with_segments({
        "rfout": np.where(t > t_on, 1.0, 0.01) * np.cos(W0 * t),
        "en": np.where(t > t_en, 1.8, 0.0),
        "vbp": np.where(t > t_en, 1.3, -0.2),
        "vbn": np.where(t > t_en, 2.2, 0.0),
        "vdd": vdd, "dp": vdd, "dn": vdd, "shp": vdd / 2, "shn": vdd / 2,
        "gp": vdd, "gn": vdd,
    }, np.where(t > t_en, 1.3, 0.0))


def test_wake_known_delay():
    t = timebase(cycles=400, points=64)
    fig = measure.wake(t, wake_waves(t, 20e-9, 70e-9))
    assert fig["wake_ns"] == pytest.approx(50.0, abs=0.5)
    assert fig["pout_final_dbm"] == pytest.approx(10.0, abs=0.01)
    assert fig["vg_max_v"] == pytest.approx(2.2)


def test_wake_lowest_gate_in_either_order():
    t = timebase(cycles=400, points=64)
    w = wake_waves(t, 20e-9, 70e-9)
    w["vbp"] = np.where(t > 30e-9, 1.3, -0.4)
    assert measure.wake(t, w)["vg_min_v"] == pytest.approx(-0.4)
    w["vbn"], w["vbp"] = w["vbp"], w["vbn"]
    assert measure.wake(t, w)["vg_min_v"] == pytest.approx(-0.4)


def test_wake_needs_one_rising_en():
    t = timebase(cycles=400, points=64)
    w = wake_waves(t, 20e-9, 70e-9)
    w["en"] = 1.8 - w["en"]
    with pytest.raises(MeasureError, match="EN rises 0 times"):
        measure.wake(t, w)


def rfgap_waves(t, t_stop, t_back, t_on):
    """Carrier off from t_stop to t_back; the output is 10 dB low until t_on."""
    carrier = (t < t_stop) | (t >= t_back)
    level = np.where(t >= t_on, 1.0, np.sqrt(0.1))
    vdd = np.full_like(t, 1.8)
    return with_segments({
        "rfout": np.where(carrier, level, 0.0) * np.cos(W0 * t),
        "emf": np.where(carrier, 0.5, 0.0) * np.sign(np.cos(W0 * t)),
        "vbp": np.where(t >= t_back, 2.6, 1.2),
        "vbn": np.where(t >= t_back, -0.3, 1.2),
        "dp": vdd, "dn": vdd, "shp": vdd / 2, "shn": vdd / 2, "gp": vdd, "gn": vdd,
    }, np.full_like(t, 1.2))


def test_rfgap_known_delay():
    t = timebase(cycles=500, points=64)
    fig = measure.rfgap(t, rfgap_waves(t, 20e-9, 120e-9, 150e-9))
    assert fig["gap_ns"] == pytest.approx(100.0, abs=0.01)
    assert fig["rfgap_ns"] == pytest.approx(30.0, abs=0.5)
    assert fig["pout_final_dbm"] == pytest.approx(10.0, abs=0.01)


def test_rfgap_output_back_at_once():
    t = timebase(cycles=500, points=64)
    fig = measure.rfgap(t, rfgap_waves(t, 20e-9, 120e-9, 0.0))
    assert fig["rfgap_ns"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("swap", [False, True])
def test_rfgap_gate_extremes_in_either_order(swap):
    t = timebase(cycles=500, points=64)
    w = rfgap_waves(t, 20e-9, 120e-9, 150e-9)
    w["vbp"] = np.where((t > 21e-9) & (t < 22e-9), 2.9, w["vbp"])
    if swap:
        w["vbp"], w["vbn"] = w["vbn"], w["vbp"]
    fig = measure.rfgap(t, w)
    assert fig["vg_max_v"] == pytest.approx(2.9)
    assert fig["vg_min_v"] == pytest.approx(-0.3)


def test_rfgap_ignores_the_gates_before_the_gap():
    t = timebase(cycles=500, points=64)
    w = rfgap_waves(t, 20e-9, 120e-9, 150e-9)
    w["vbn"] = np.where(t < 15e-9, -1.0, w["vbn"])
    w["gp"] = np.where(t < 15e-9, 9.0, w["gp"])
    fig = measure.rfgap(t, w)
    assert fig["vg_min_v"] == pytest.approx(-0.3)
    assert fig["mim_peak_v"] == pytest.approx(2.1, abs=0.01)


def test_rfgap_needs_the_carrier_back():
    t = timebase(cycles=500, points=64)
    w = rfgap_waves(t, 20e-9, 1.0, 150e-9)
    with pytest.raises(MeasureError, match="does not return"):
        measure.rfgap(t, w)
    w["emf"] = np.zeros_like(t)
    with pytest.raises(MeasureError, match="no carrier"):
        measure.rfgap(t, w)


def test_rfgap_needs_exactly_one_gap():
    t = timebase(cycles=500, points=64)
    w = rfgap_waves(t, 20e-9, 120e-9, 150e-9)
    w["emf"] = np.where((t > 140e-9) & (t < 150e-9), 0.0, w["emf"])
    with pytest.raises(MeasureError, match="stops 2 times"):
        measure.rfgap(t, w)
    w["emf"] = 0.5 * np.sign(np.cos(W0 * t))
    with pytest.raises(MeasureError, match="stops 0 times"):
        measure.rfgap(t, w)


def test_rfgap_refuses_an_output_still_moving():
    t = timebase(cycles=500, points=64)
    w = rfgap_waves(t, 20e-9, 120e-9, 150e-9)
    w["rfout"] = w["rfout"] * np.where(t > 190e-9, 1.0 + 1e8 * (t - 190e-9), 1.0)
    with pytest.raises(MeasureError, match="still moving"):
        measure.rfgap(t, w)


def test_main_prints_rfgap_figures(tmp_path, capsys):
    t = full_run("rfgap")
    write(tmp_path / "rfgap.dat", t, rfgap_waves(t, 20e-9, 120e-9, 150e-9), measure.RFGAP_COLUMNS)
    assert measure.main(["rfgap", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "gap_ns = 100" in out
    assert "vg_max_v = 2.6" in out


def test_main_fails_on_a_missing_rfgap_file(tmp_path, capsys):
    assert measure.main(["rfgap", "--dir", str(tmp_path)]) == 1
    assert "no waveform file" in capsys.readouterr().err


def test_main_fails_on_a_garbled_rfgap_file(tmp_path, capsys):
    t = timebase(cycles=500, points=64)
    write(tmp_path / "rfgap.dat", t, rfgap_waves(t, 20e-9, 120e-9, 150e-9), measure.RFGAP_COLUMNS)
    lines = (tmp_path / "rfgap.dat").read_text().splitlines()
    lines[1000] = lines[1000].replace("e", "x", 1)
    (tmp_path / "rfgap.dat").write_text("\n".join(lines) + "\n")
    assert measure.main(["rfgap", "--dir", str(tmp_path)]) == 1
    assert "unreadable" in capsys.readouterr().err


def test_main_fails_on_wake_columns_for_rfgap(tmp_path, capsys):
    t = timebase(cycles=400, points=64)
    write(tmp_path / "rfgap.dat", t, wake_waves(t, 20e-9, 70e-9), measure.WAKE_COLUMNS)
    assert measure.main(["rfgap", "--dir", str(tmp_path)]) == 1
    assert "columns" in capsys.readouterr().err


def test_idle_finds_a_tone():
    t = timebase(cycles=120, points=64)
    tone = 50 * F0 / 100
    w = {"rfout": 0.01 * np.cos(2 * np.pi * tone * t), "vdd": np.full_like(t, 1.8),
         "idd": np.full_like(t, -1e-3)}
    fig = measure.idle(t, w)
    assert fig["tone_dbm"] == pytest.approx(-30.0, abs=0.05)
    assert fig["tone_resolved"] == 1
    assert fig["idd_ma"] == pytest.approx(1.0, rel=1e-3)


def test_idle_silent_output_sits_at_the_floor():
    t = timebase(cycles=120, points=64)
    w = {"rfout": np.zeros_like(t), "vdd": np.full_like(t, 1.8), "idd": np.full_like(t, -1e-3)}
    fig = measure.idle(t, w)
    assert fig["floor_dbm"] == pytest.approx(-110.0, abs=0.01)
    assert fig["tone_dbm"] == fig["floor_dbm"]
    assert fig["tone_resolved"] == 0


def test_idle_tone_just_under_the_floor_is_not_resolved():
    t = timebase(cycles=120, points=64)
    tone = 50 * F0 / 100
    w = {"rfout": 0.5 * measure.SOLVER_VNTOL * np.cos(2 * np.pi * tone * t),
         "vdd": np.full_like(t, 1.8), "idd": np.full_like(t, -1e-3)}
    fig = measure.idle(t, w)
    assert fig["tone_dbm"] == fig["floor_dbm"]
    assert fig["tone_resolved"] == 0


def test_main_prints_figures(tmp_path, capsys):
    t = full_run("pa", points=400)
    write(tmp_path / "pa.dat", t, pa_waves(t), measure.PA_COLUMNS)
    assert measure.main(["pa", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "pout_dbm = 9.999" in out
    assert "h2_dbc = -40.00" in out
    assert "vd_on_v = " in out


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert measure.main(["pa", "--dir", str(tmp_path)]) == 1
    assert "no waveform file" in capsys.readouterr().err


def test_main_fails_on_a_garbled_file(tmp_path, capsys):
    (tmp_path / "pa.dat").write_text("0 1 2\nnot numbers here\n")
    assert measure.main(["pa", "--dir", str(tmp_path)]) == 1
    assert "unreadable" in capsys.readouterr().err


def test_main_fails_on_a_gate_that_never_switches(tmp_path, capsys):
    t = full_run("pa")
    w = pa_waves(t)
    w["vbn"] = np.full_like(t, 1.3)
    write(tmp_path / "pa.dat", t, w, measure.PA_COLUMNS)
    assert measure.main(["pa", "--dir", str(tmp_path)]) == 1
    assert "threshold 0 times" in capsys.readouterr().err


def test_main_fails_on_missing_columns(tmp_path, capsys):
    t = timebase()
    write(tmp_path / "pa.dat", t, pa_waves(t), measure.PA_COLUMNS[:-1])
    assert measure.main(["pa", "--dir", str(tmp_path)]) == 1
    assert "columns" in capsys.readouterr().err


def test_main_needs_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["pa"]) == 2


# GARBLED RECORDS

def test_stop_time_of_each_bench_deck():
    assert measure.stop_time("pa") == pytest.approx(40e-9)
    assert measure.stop_time("wake") == pytest.approx(140e-9)
    assert measure.stop_time("rfgap") == pytest.approx(220e-9)
    assert measure.stop_time("change") == pytest.approx(200e-9)
    assert measure.stop_time("idle") == pytest.approx(141e-9)


@pytest.mark.parametrize("text, words", [
    ("bench\n.control\nop\n.endc\n", "0 tran lines"),
    ("bench\n.control\ntran 1p $&tend 0 5p\n.endc\n", "not a number"),
    ("bench\n.control\ntran 1p {tstop} 0 5p\n.endc\n", "not a number"),
])
def test_stop_time_of_a_garbled_deck_fails(tmp_path, text, words):
    (tmp_path / "pa.sp").write_text(text)
    with pytest.raises(MeasureError, match=words):
        measure.stop_time("pa", tmp_path)
    with pytest.raises(MeasureError, match="no deck"):
        measure.stop_time("wake", tmp_path)


def test_pa_refuses_a_supply_current_of_zeros():
    t = timebase(points=2000)
    w = pa_waves(t)
    w["idd"] = np.zeros_like(t)
    with pytest.raises(MeasureError, match="supply power 0 mW is not positive"):
        measure.pa(t, w)


def test_main_refuses_a_zero_supply_current_column(tmp_path, capsys):
    t = full_run("pa")
    w = pa_waves(t)
    w["idd"] = np.zeros_like(t)
    write(tmp_path / "pa.dat", t, w, measure.PA_COLUMNS)
    assert measure.main(["pa", "--dir", str(tmp_path)]) == 1
    err = capsys.readouterr().err
    assert "not positive" in err
    assert "pae_pct" not in err


def test_main_refuses_a_record_cut_to_a_third(tmp_path, capsys):
    t = full_run("pa")
    write(tmp_path / "pa.dat", t, pa_waves(t), measure.PA_COLUMNS)
    lines = (tmp_path / "pa.dat").read_text().splitlines(keepends=True)
    (tmp_path / "pa.dat").write_text("".join(lines[:len(lines) // 3]))

    # what is left is a settled record of its own, so only its length gives the cut away
    short_t, short_w = measure.load(tmp_path / "pa.dat", measure.PA_COLUMNS)
    assert measure.pa(short_t, short_w)["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert measure.main(["pa", "--dir", str(tmp_path)]) == 1
    assert "not from 0 to the deck's stop at 4e-08 s" in capsys.readouterr().err


def test_main_refuses_a_record_without_its_start(tmp_path, capsys):
    t = full_run("rfgap")
    write(tmp_path / "rfgap.dat", t, rfgap_waves(t, 20e-9, 120e-9, 150e-9), measure.RFGAP_COLUMNS)
    lines = (tmp_path / "rfgap.dat").read_text().splitlines(keepends=True)
    (tmp_path / "rfgap.dat").write_text("".join(lines[len(lines) // 10:]))
    assert measure.main(["rfgap", "--dir", str(tmp_path)]) == 1
    assert "deck's stop" in capsys.readouterr().err


def idle_waves(t):
    return {"rfout": 0.01 * np.cos(2 * np.pi * 0.5 * F0 * t), "vdd": np.full_like(t, 1.8),
            "idd": np.full_like(t, -1e-3)}


def test_main_refuses_an_idle_record_of_one_point_every_two_cycles(tmp_path, capsys):
    t = np.arange(0.0, measure.stop_time("idle") + 1e-15, 2 / F0)
    t[-1] = measure.stop_time("idle")
    write(tmp_path / "idle.dat", t, idle_waves(t), measure.IDLE_COLUMNS)
    assert measure.main(["idle", "--dir", str(tmp_path)]) == 1
    assert "too coarse for the tone search" in capsys.readouterr().err


def test_idle_coarseness_limit_is_four_points_in_each_period_of_8_f0():
    fine = timebase(cycles=120, points=33)
    assert measure.idle(fine, idle_waves(fine))["tone_dbm"] == pytest.approx(-30.0, abs=0.1)
    coarse = timebase(cycles=120, points=31)
    with pytest.raises(MeasureError, match="step of 13.2 ps, at most 12.8 ps"):
        measure.idle(coarse, idle_waves(coarse))


def test_idle_refuses_a_supply_current_of_zeros():
    t = timebase(cycles=120, points=64)
    w = idle_waves(t)
    w["idd"] = np.zeros_like(t)
    with pytest.raises(MeasureError, match="supply current is zero"):
        measure.idle(t, w)


def test_main_refuses_time_columns_of_different_runs(tmp_path, capsys):
    t = full_run("pa")
    w = pa_waves(t)
    other = full_run("pa", points=65)[:len(t)]
    other[-1] = t[-1]
    columns = []
    for name in measure.PA_COLUMNS:
        columns += [other if name == "idd" else t, w[name]]
    np.savetxt(tmp_path / "pa.dat", np.column_stack(columns))
    assert measure.main(["pa", "--dir", str(tmp_path)]) == 1
    assert "time columns differ" in capsys.readouterr().err


# SETTING CHANGE

def change_waves(t, t_low, t_high, low_on, high_on):
    """LP high from t_low to t_high; the output reaches the lower level low_on after t_low and
    the higher level high_on after t_high, 6 dB apart, with an overshoot before each."""
    vdd = np.full_like(t, 1.8)
    level = np.where(t < t_low, 1.0, np.where(t < t_low + low_on, 0.3, 0.5))
    level = np.where(t < t_high, level, np.where(t < t_high + high_on, 2.0, 1.0))
    gate = np.where((t >= t_low) & (t < t_high), 0.0, 1.2)
    return {
        "rfout": level * np.cos(W0 * t), "lp": np.where((t >= t_low) & (t < t_high), 1.8, 0.0),
        "vdd": vdd, "vbp": np.full_like(t, 1.2), "vbn": np.full_like(t, 1.2),
        "vbps": gate, "vbns": gate, "dp": vdd, "dn": vdd, "shp": vdd / 2, "shn": vdd / 2,
        "gp": vdd, "gn": vdd, "gps": vdd, "gns": vdd, "out": level * np.cos(W0 * t),
        "ret": np.where((t >= t_low) & (t < t_high), 1.8, 0.0),
    }


def test_change_known_delays():
    t = timebase(cycles=660, points=64)
    fig = measure.change(t, change_waves(t, 70e-9, 170e-9, 10e-9, 25e-9))
    assert fig["to_low_ns"] == pytest.approx(10.0, abs=0.5)
    assert fig["to_high_ns"] == pytest.approx(25.0, abs=0.5)
    assert fig["change_ns"] == pytest.approx(25.0, abs=0.5)
    assert fig["pout_low_dbm"] == pytest.approx(10.0 + 20 * np.log10(0.5), abs=0.01)
    assert fig["pout_high_dbm"] == pytest.approx(10.0, abs=0.01)
    assert fig["ret_max_v"] == pytest.approx(1.8)


def test_change_gate_extremes_take_the_switched_segment():
    t = timebase(cycles=660, points=64)
    fig = measure.change(t, change_waves(t, 70e-9, 170e-9, 10e-9, 25e-9))
    assert fig["vg_min_v"] == pytest.approx(0.0)
    assert fig["vg_max_v"] == pytest.approx(1.2)


def test_change_needs_one_rise_and_one_fall():
    t = timebase(cycles=660, points=64)
    w = change_waves(t, 70e-9, 170e-9, 10e-9, 25e-9)
    w["lp"] = 1.8 - w["lp"]
    with pytest.raises(MeasureError, match="rising first"):
        measure.change(t, w)


def test_change_refuses_a_lower_setting_still_moving():
    t = timebase(cycles=660, points=64)
    w = change_waves(t, 70e-9, 170e-9, 10e-9, 25e-9)
    w["rfout"] = np.where((t > 166e-9) & (t < 170e-9), 2.0, 1.0) * w["rfout"]
    with pytest.raises(MeasureError, match="still moving"):
        measure.change(t, w)
