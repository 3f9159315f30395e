import pytest

from hunt_switch import tables
from hunt_switch.tables import TableError


def parse(text):
    return {key: float(value) for key, value in (item.split("=") for item in text.split())}


# JUNCTIONS

def test_junctions_of_one_finger():
    # 5 um wide, 0.29 um of diffusion on each side
    assert parse(tables.junctions(5.0, 1)) == pytest.approx(
        {"ad": 1.45, "as": 1.45, "pd": 10.58, "ps": 10.58})


def test_junctions_of_an_even_finger_count():
    # four 5 um fingers: two shared drains, three sources
    assert parse(tables.junctions(20.0, 4)) == pytest.approx(
        {"ad": 2.9, "as": 4.35, "pd": 21.16, "ps": 31.74})


def test_junctions_of_an_odd_finger_count():
    # three 5 um fingers: two drains, two sources
    assert parse(tables.junctions(15.0, 3)) == pytest.approx(
        {"ad": 2.9, "as": 2.9, "pd": 21.16, "ps": 21.16})


# TABLE FILES

def test_read_table_round_trip(tmp_path):
    path = tmp_path / "t.csv"
    tables.write_table(path, {"x": [0.0, 1.0, 2.0], "y": [1.5, -2.0, 3e-15]})
    table = tables.read_table(path, ("x", "y"))
    assert list(table["y"]) == [1.5, -2.0, 3e-15]


@pytest.mark.parametrize("text, message", [
    ("x,y\n0,1\n1,two\n", "line 3 is not numeric"),
    ("x,y\n0,1\n1\n", "line 3 has 1 fields"),
    ("x,y\n0,1\n", "at least two rows"),
    ("x,x\n0,1\n1,2\n", "repeated column"),
    ("x,z\n0,1\n1,2\n", "missing column y"),
    ("x,y\n0,1\n1,nan\n", "column y holds NaN"),
])
def test_read_table_refuses_a_garbled_file(tmp_path, text, message):
    path = tmp_path / "t.csv"
    path.write_text(text)
    with pytest.raises(TableError, match=message):
        tables.read_table(path, ("x", "y"))


def test_read_table_missing_file(tmp_path):
    with pytest.raises(TableError, match="table not found"):
        tables.read_table(tmp_path / "none.csv")


# CORNERS

def test_unknown_corner_names_the_locked_corners():
    corners = tables.read_corners()
    with pytest.raises(TableError, match="unknown corner nokit") as error:
        tables.select_corners(["nokit"], corners)
    for name in corners:
        assert name in str(error.value)
    assert "tt" in corners


def test_select_corners_keeps_the_order_asked():
    corners = tables.read_corners()
    names = list(corners)[::-1]
    assert [c.name for c in tables.select_corners(names, corners)] == names


# SWITCH FROM THE CELL

def test_switch_is_characterised_at_the_cell_length(tmp_path):
    (tmp_path / "swcore.spice").write_text(
        ".subckt swcore DP VBP VBPS VSS\n"
        "xswp DP VBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=55 l=0.7 nf=11\n"
        "xswps DP VBPS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=125 l=0.7 nf=25\n"
        ".ends swcore\n")
    switch = tables.switch_device(tmp_path)
    assert (switch.model, switch.length) == ("nfet_g5v0d10v5", 0.7)
    assert (switch.width, switch.fingers) == (tables.SWITCH_WIDTH, tables.SWITCH_FINGERS)
    assert tables.switch_table(switch.model, switch.length) == "switch_nfet_g5v0d10v5_l0.7.csv"


def test_switch_of_the_project_cell():
    switch = tables.switch_device()
    assert (switch.model, switch.length) == ("nfet_g5v0d10v5", 0.5)


SWITCHED = "xswps DP G2 S S sky130_fd_pr__nfet_g5v0d10v5 w=125 l=0.5\n"


@pytest.mark.parametrize("text, message", [
    (".subckt swcore DP\n.ends swcore\n", "no instance xswp"),
    (".subckt swcore DP\nxswp DP G S S sky130_fd_pr__nfet_g5v0d10v5 w=55 l=0.5\n.ends swcore\n",
     "no instance xswps"),
    (".subckt swcore DP\nxswp DP G S S sky130_fd_pr__nfet_g5v0d10v5 w=55 l=0.7\n" + SWITCHED
     + ".ends swcore\n", "differ in model or length"),
    (".subckt swcore DP\nxswp DP G S S nokit_nfet w=1 l=1\n" + SWITCHED + ".ends swcore\n",
     "not a sky130_fd_pr__"),
    (".subckt swcore DP\nxswp DP G S S sky130_fd_pr__nfet_g5v0d10v5 w=1\n" + SWITCHED
     + ".ends swcore\n", "no parameter l"),
])
def test_switch_cell_that_cannot_be_read_fails(tmp_path, text, message):
    (tmp_path / "swcore.spice").write_text(text)
    with pytest.raises(TableError, match=message):
        tables.switch_device(tmp_path)


def test_switch_cell_missing_fails(tmp_path):
    with pytest.raises(TableError, match="cell file not found"):
        tables.switch_device(tmp_path)


# KIT

def test_kit_path_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TableError, match="PDK_ROOT is not set"):
        tables.pdk_path()


def test_kit_path_follows_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert tables.pdk_path() == tmp_path / "sky130A" / "libs.tech" / "combined"


def test_tables_stop_plainly_without_pdk_root(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert tables.main(["--corner", "tt", "--out", str(tmp_path / "tables")]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    assert not (tmp_path / "tables").exists()
