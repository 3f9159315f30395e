import math

import numpy as np
import pytest

from hunt_switch import budget
from hunt_switch.budget import BudgetError, CornerTables
from hunt_switch.tables import RON_VDS, Corner, TableError

SWCORE = """\
* swcore written by the test
.subckt swcore INP INN INPS INNS VBP VBN VBPS VBNS DP DN VDD VSS
xdpn gp INP VSS VSS sky130_fd_pr__nfet_01v8 w={driver_n} l=0.15 nf=6
xdpp gp INP VDD VDD sky130_fd_pr__pfet_01v8 w={driver_p} l=0.15 nf=12
xdnn gn INN VSS VSS sky130_fd_pr__nfet_01v8 w={driver_n} l=0.15 nf=6
xdnp gn INN VDD VDD sky130_fd_pr__pfet_01v8 w={driver_p} l=0.15 nf=12
xdpns gps INPS VSS VSS sky130_fd_pr__nfet_01v8 w={driver_n} l=0.15 nf=6
xdpps gps INPS VDD VDD sky130_fd_pr__pfet_01v8 w={driver_p} l=0.15 nf=12
xdnns gns INNS VSS VSS sky130_fd_pr__nfet_01v8 w={driver_n} l=0.15 nf=6
xdnps gns INNS VDD VDD sky130_fd_pr__pfet_01v8 w={driver_p} l=0.15 nf=12
xccp gp VBP sky130_fd_pr__cap_mim_m3_1 w={gate_mim_active} l={gate_mim_active}
xccn gn VBN sky130_fd_pr__cap_mim_m3_1 w={gate_mim_active} l={gate_mim_active}
xccps gps VBPS sky130_fd_pr__cap_mim_m3_1 w={gate_mim} l={gate_mim}
xccns gns VBNS sky130_fd_pr__cap_mim_m3_1 w={gate_mim} l={gate_mim}
xswp DP VBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={active} l=0.5 nf=11
xswn DN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={active} l=0.5 nf=11
xswps DP VBPS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={switch_p} l=0.5 nf=25
xswns DN VBNS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={switch_n} l=0.5 nf=25
xshp1 DP shp sky130_fd_pr__cap_mim_m3_1 w={shunt} l={shunt}
xshp2 shp {shunt_ground} sky130_fd_pr__cap_mim_m3_1 w={shunt_lower} l={shunt_lower}
xshn1 DN shn sky130_fd_pr__cap_mim_m3_1 w={shunt} l={shunt}
xshn2 shn VSS sky130_fd_pr__cap_mim_m3_1 w={shunt} l={shunt}
{extra}
.ends swcore
"""
EXTRACTED = """\
* swcore extracted, written by the test
.subckt swcore INP INN VBP VBN DP DN VDD VSS
X0 DP VBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
Cw0 DP VSS {wire}
Cw1 DP shp 4f
Cw2 DN VSS {wire_n}
Cw3 DN shn 4f
Cw4 gp VSS 9f
.ends swcore
"""
ACTIVE = 55.0  # um of the active segment; switch_p and switch_n are the switched segments
CELL = {"driver_n": 15, "driver_p": 34, "gate_mim_active": 20, "gate_mim": 35, "active": ACTIVE,
        "switch_p": 125, "switch_n": 125,
        "shunt": 15, "shunt_lower": 15, "shunt_ground": "VSS", "wire": "6f", "wire_n": "6f", "extra": ""}


def write_cell(folder, **changes):
    values = {**CELL, **changes}
    (folder / "swcore.spice").write_text(SWCORE.format(**values))
    (folder / "extracted").mkdir(exist_ok=True)
    (folder / "extracted" / "swcore.spice").write_text(EXTRACTED.format(**values))
    return folder


def read_sizes(folder):
    return budget.read_sizes(folder, folder / "extracted")


# SYNTHETIC TABLES

VTH = 0.8
RON_W = 3.6  # ohm mm above VG_FLAT
VG_FLAT = 1.5
CGG_TRIODE = 1.6  # fF/um
COUT = 0.4  # fF/um
MIM_DENSITY = 2.0  # fF/um^2
LOGIC_CGG, LOGIC_CDD = 1.5, 0.8  # fF/um


def switch_table(vth=VTH):
    """Triode current linear above vth + RON_VDS/2 up to VG_FLAT, then flat."""
    vg = np.linspace(0.0, 2.5, 101)
    full = RON_VDS / RON_W
    slope = full / (VG_FLAT - (vth + RON_VDS / 2))
    current = np.clip(slope * (vg - vth - RON_VDS / 2), 0.0, full) + 1e-12
    flat = np.ones_like(vg)
    return {"vg_v": vg, "ron_w_ohm_mm": RON_VDS / current, "cout_w_ff_um": COUT * flat,
            "idsat_w_ua_um": 150.0 * flat, "cgg_triode_w_ff_um": CGG_TRIODE * flat}


def corner_tables():
    sides = np.array([5.0, 10.0, 20.0, 40.0])
    vgs = np.linspace(0.0, 1.8, 41)
    logic = {"vgs_v": vgs, "cgg_w_ff_um": LOGIC_CGG * np.ones_like(vgs),
             "cdd_w_ff_um": LOGIC_CDD * np.ones_like(vgs), "id_w_ua_um": 100 * vgs}
    return CornerTables(
        switch=switch_table(),
        mim={"side_um": sides, "cap_ff": MIM_DENSITY * sides**2},
        logic_n=logic,
        logic_p=logic,
        delay={"fanout": np.arange(1.0, 9.0), "tp_ps": 15.0 * np.arange(1.0, 9.0)},
    )


# EQUATIONS

def test_equation_7_known_value():
    # F_C F_I^2 R_on C_out w0 = 0.5 * 4 * 10 * 1 pF * 25 Grad/s = 0.5
    assert budget.drain_efficiency(0.5, 0.5, 2.0, 10.0, 1e-12, 2.5e10) == pytest.approx(0.5)
    assert budget.drain_efficiency(0.25, 0.5, 2.0, 10.0, 1e-12, 2.5e10) == pytest.approx(1 / 3)


def test_equation_8_known_value():
    # (0.5 * 2 V / 1)^2 * 0.5 * 2 pF * 25 Grad/s = 25 mW
    power = budget.output_power(0.5, 0.5, 2.0, 10.0, 1e-12, 2e-12, 2.0, 2.5e10)
    assert power == pytest.approx(25e-3)


@pytest.mark.parametrize("alpha, f_c, f_i, r_on", [(0.5, 0.5, 2.0, 10.0), (0.2, 1.13, 1.48, 20.0),
                                                    (0.9, 3.14, 1.54, 3.0)])
def test_equation_8_is_efficiency_times_dc_power(alpha, f_c, f_i, r_on):
    w0, c_out, vdd = 2 * math.pi * 2.44e9, 70e-15, 1.8
    c_s = c_out / alpha
    eta = budget.drain_efficiency(alpha, f_c, f_i, r_on, c_out, w0)
    term = f_c * f_i**2 * r_on * c_out * w0
    v_sat = vdd * term / (alpha + term)  # equation (4)
    i_dc = f_c * c_s * w0 * (vdd - v_sat)  # equation (2)
    power = budget.output_power(alpha, f_c, f_i, r_on, c_out, c_s, vdd, w0)
    assert power == pytest.approx(eta * vdd * i_dc, rel=1e-12)
    assert power == pytest.approx(vdd * i_dc - r_on * (f_i * i_dc) ** 2, rel=1e-9)


# LOOK-UPS

@pytest.mark.parametrize("vth", [0.6123, 0.8, 1.0371])
def test_threshold_of_a_known_table(vth):
    assert budget.threshold(switch_table(vth)) == pytest.approx(vth, abs=1e-6)


def test_threshold_needs_a_peak_inside_the_sweep():
    table = switch_table()
    vg = table["vg_v"]
    table["ron_w_ohm_mm"] = RON_VDS / (1e-3 * vg**2 + 1e-12)
    with pytest.raises(BudgetError, match="peaks at the sweep's end"):
        budget.threshold(table)


def test_lookup_inside_and_outside():
    table = {"x": np.array([0.0, 1.0, 2.0]), "y": np.array([0.0, 10.0, 40.0])}
    assert budget.lookup(table, "y", 1.5, "x") == pytest.approx(25.0)
    for x in (-0.01, 2.01):
        with pytest.raises(BudgetError, match="outside the table"):
            budget.lookup(table, "y", x, "x")


def test_mim_capacitance_inside_and_outside():
    tables = corner_tables()
    assert budget.mim_capacitance(tables.mim, 15.0) == pytest.approx(450e-15, rel=1e-12)
    with pytest.raises(BudgetError, match="outside the table"):
        budget.mim_capacitance(tables.mim, 45.0)


def test_missing_table_folder_fails(tmp_path):
    sizes = read_sizes(write_cell(tmp_path))
    with pytest.raises(TableError, match="no tables"):
        budget.load_tables(tmp_path / "tt", sizes)


def test_missing_table_file_fails(tmp_path):
    sizes = read_sizes(write_cell(tmp_path))
    (tmp_path / "tt").mkdir()
    with pytest.raises(TableError, match="switch_nfet_g5v0d10v5_l0.5.csv: table not found"):
        budget.load_tables(tmp_path / "tt", sizes)


# SIZES FROM THE CELL

def test_sizes_come_from_the_cell(tmp_path):
    sizes = read_sizes(write_cell(tmp_path))
    assert sizes.switch == budget.Transistor("nfet_g5v0d10v5", 180.0, 0.5)
    assert sizes.active_width == ACTIVE
    assert sizes.driver_n == budget.Transistor("nfet_01v8", 30.0, 0.15)
    assert sizes.driver_p == budget.Transistor("pfet_01v8", 68.0, 0.15)
    assert (sizes.gate_mim_sides, sizes.shunt_side) == ((20.0, 35.0), 15.0)
    assert sizes.drain_wire == pytest.approx(10e-15)  # both wiring capacitors on DP


def test_project_swcore_reads():
    sizes = budget.read_sizes()
    assert sizes.switch.width > 0 and sizes.shunt_side > 0


@pytest.mark.parametrize("width", [180, 90])
def test_stage_follows_the_cell_width(tmp_path, width):
    sizes = read_sizes(write_cell(tmp_path, switch_p=width - ACTIVE, switch_n=width - ACTIVE))
    vdd = 1.8
    core = budget.stage(corner_tables(), vdd, sizes)

    c_gate_mim = MIM_DENSITY * (20.0**2 + 35.0**2) * 1e-15
    c_gate = CGG_TRIODE * width * 1e-15
    swing = vdd / 2 * c_gate_mim / (c_gate_mim + c_gate)
    assert core.vth == pytest.approx(VTH, abs=1e-6)
    assert core.c_gate == pytest.approx(c_gate, rel=1e-9)
    assert core.swing == pytest.approx(swing, rel=1e-6)
    assert core.gate_high == pytest.approx(VTH + budget.DESIGN["enbias"]["vbg_above_vth"] + swing,
                                           rel=1e-6)
    assert core.r_on == pytest.approx(RON_W / (width / 1000), rel=1e-9)
    assert core.c_out == pytest.approx(COUT * width * 1e-15, rel=1e-9)
    assert core.c_mim == pytest.approx(MIM_DENSITY * 15.0**2 / 2 * 1e-15, rel=1e-9)
    assert core.c_s == pytest.approx(core.c_out + core.c_mim + 10e-15, rel=1e-12)

    c_series = c_gate_mim * c_gate / (c_gate_mim + c_gate)
    c_drain = LOGIC_CDD * (30 + 68) * 1e-15
    assert core.last_stage_power == pytest.approx(2 * (c_series + c_drain) * vdd**2 * 2.44e9,
                                                  rel=1e-9)


def test_stage_follows_the_driver_width(tmp_path):
    narrow = budget.stage(corner_tables(), 1.8, read_sizes(write_cell(tmp_path)))
    wide = budget.stage(corner_tables(), 1.8,
                        read_sizes(write_cell(tmp_path, driver_n=30, driver_p=68)))
    assert wide.predrv_power == pytest.approx(2 * narrow.predrv_power, rel=1e-9)


@pytest.mark.parametrize("changes, message", [
    ({"shunt_lower": 20}, "unequal"),
    ({"shunt_ground": "VDD"}, "not two MIMs in series from dp to vss"),
    ({"extra": "xshp3 shp VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15"}, "not two MIMs in series"),
    ({"extra": "xpad DP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5"}, "drain dp carries"),
    ({"switch_n": 200}, "halves differ"),
    ({"switch_p": 200}, "halves differ"),
    ({"extra": "xswpt DP VBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5"}, "drain dp carries"),
    ({"wire_n": "12f"}, "drain wiring differs"),
    ({"wire": "{cw}"}, "no numeric value"),
])
def test_cell_that_the_budget_cannot_read_fails(tmp_path, changes, message):
    with pytest.raises(BudgetError, match=message):
        read_sizes(write_cell(tmp_path, **changes))


@pytest.mark.parametrize("old, new, message", [
    ("w=35 l=35", "w=35 l=20", "not square"),
    ("w=125 l=0.5 nf=25", "w=62.5 l=0.5 nf=12 m=2", "m other than 1"),
    ("l=0.5 nf=11", "l=0.7 nf=11", "differ in model or length"),
])
def test_size_the_budget_would_misread_fails(tmp_path, old, new, message):
    path = write_cell(tmp_path) / "swcore.spice"
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(BudgetError, match=message):
        read_sizes(tmp_path)


def test_missing_stack_mim_fails(tmp_path):
    write_cell(tmp_path)
    path = tmp_path / "swcore.spice"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("xshp2")))
    with pytest.raises(BudgetError, match="no instance xshp2"):
        read_sizes(tmp_path)


def test_missing_extraction_fails(tmp_path):
    write_cell(tmp_path)
    with pytest.raises(BudgetError, match="no extracted swcore"):
        budget.read_sizes(tmp_path, tmp_path / "elsewhere")


def test_missing_cell_fails(tmp_path):
    write_cell(tmp_path)
    (tmp_path / "swcore.spice").unlink()
    with pytest.raises(BudgetError, match="cell file not found"):
        read_sizes(tmp_path)


# WIRING RESISTANCE OF THE DRAWN CORE

TT = Corner("tt", "tt", 1.8, 27.0)
SLOW_HOT = Corner("slow_hot", "ss", 1.62, 85.0, res="high", cap="high")


def test_a_stripe_counts_its_squares():
    # 5 um of a 0.25 um stripe is 20 squares
    assert budget.strip(0.125, 5.0, 0.25) == pytest.approx(2.5)


def test_a_bus_fed_along_its_length_counts_a_third():
    # every stripe over 10 um feeding a bus tapped past its right end
    stripes = [budget.Stripe(10.0 * k / 999, 1 / 1000) for k in range(1000)]
    assert budget.bus(0.1, 1.0, stripes, (10.0, 12.0)) == pytest.approx(1.0 / 3, rel=1e-6)


def test_the_third_matches_the_power_of_many_equal_feeds():
    # n feeds at a 1 um pitch: the segment after feed k carries k/n of the current
    count = 400
    stripes = [budget.Stripe(float(k), 1 / count) for k in range(count)]
    exact = sum(0.1 * (k / count) ** 2 for k in range(1, count))
    tapped = budget.bus(0.1, 1.0, stripes, (count - 1.0, count + 1.0))
    assert tapped == pytest.approx(exact, rel=5 / count)


def test_a_bus_tapped_in_the_middle_and_at_a_distance():
    # feeds over 0 to 4 and 6 to 10 um, each half of the current: 2 x (1/2)^2 x 0.4/3,
    # and the feed over the tap lands in it directly
    stripes = [budget.Stripe(float(x), 1 / 11) for x in range(11)]
    assert budget.bus(0.1, 1.0, stripes, (4.5, 5.5)) == pytest.approx(
        2 * (5 / 11) ** 2 * (0.4 / 3 + 0.05), rel=1e-9)
    # tapped 2 um before its first feed, the full current runs those 2 um
    assert budget.bus(0.1, 1.0, stripes, (-math.inf, -2.0)) == pytest.approx(
        0.1 * (10 / 3 + 2), rel=1e-9)


def test_stripes_in_parallel_by_their_shares():
    assert budget.parallel([1.0] * 4, [0.25] * 4) == pytest.approx(0.25)
    assert budget.parallel([1.0, 1.0, 1.0], [0.25, 0.5, 0.25]) == pytest.approx(0.375)


def test_sheet_resistance_at_the_corner_temperature():
    # the kit's met1 at res nom and high, tc1 = 3.179e-3 and tc2 = 3.094e-7 about 30 C
    assert budget.sheet("met1", TT) == pytest.approx(0.124 * (1 - 3 * 3.179e-3 + 9 * 3.094e-7))
    assert budget.sheet("met1", SLOW_HOT) == pytest.approx(
        0.143 * (1 + 55 * 3.179e-3 + 3025 * 3.094e-7))
    assert budget.cut("met1", "met2", SLOW_HOT) == pytest.approx(
        11.85 * (1 + 55 * 1.081e-3 - 3025 * 1.903e-7))


def test_a_res_level_the_kit_lacks_fails():
    with pytest.raises(BudgetError, match="no sheet value"):
        budget.sheet("met1", Corner("odd", "tt", 1.8, 27.0, res="xhigh"))


def test_an_unset_kit_fails(monkeypatch):
    budget.inductance.kit_resistance.cache_clear()
    monkeypatch.delenv("PDK_ROOT", raising=False)
    try:
        with pytest.raises(BudgetError, match="PDK_ROOT"):
            budget.sheet("met1", TT)
    finally:
        budget.inductance.kit_resistance.cache_clear()


def one_stripe_geometry():
    return budget.WiringGeometry(
        finger=5.0, stripe=0.26, drains=(budget.Stripe(2.0, 1.0, via1=10),),
        sources=(budget.Stripe(2.0, 1.0),), drain_drop=1.0, bus=1.0, landing=(1.0, 3.0),
        landing_cuts={("met2", "met3"): 4, ("met3", "met4"): 5}, source_drop=0.5, band=1.0,
        spine=1.0)


def test_one_stripe_by_hand():
    wiring = budget.wiring_resistance(one_stripe_geometry(), TT)
    m1, m2 = budget.sheet("met1", TT), budget.sheet("met2", TT)
    w1 = 0.26 - 2 * budget.kit_values("met1", "narrow", TT)
    w2 = 0.26 - 2 * budget.kit_values("met2", "narrow", TT)
    along = 1 / (w1 / (m1 * 5.0) + w2 / (m2 * 5.0))
    drain = along / 3 + budget.cut("met1", "met2", TT) / 10 + m2 * 1.0 / w2
    assert wiring.drain_stripes == pytest.approx(drain)
    assert wiring.drain_bus == 0.0  # the stripe lands over the landing
    assert wiring.drain_landing == pytest.approx(budget.cut("met2", "met3", TT) / 4
                                                 + budget.cut("met3", "met4", TT) / 5)
    assert wiring.source_stripes == pytest.approx(m1 * 5.0 / w1 / 3 + m1 * 0.5 / w1)
    band = 1.0 - 2 * budget.kit_values("met1", "narrow", TT)
    assert wiring.source_band == pytest.approx(m1 * 1.0 / band)
    assert wiring.total == pytest.approx(wiring.drain + wiring.source)


def test_project_swcore_wiring_geometry():
    layout = budget.swcore_layout()
    geometry = budget.wiring_geometry(budget.CELLS)
    assert len(geometry.drains) == 18 and len(geometry.sources) == 19  # 36 fingers
    assert sum(s.share for s in geometry.drains) == pytest.approx(1.0)
    assert sum(s.share for s in geometry.sources) == pytest.approx(1.0)
    assert geometry.finger == pytest.approx(180 / 36)
    assert geometry.stripe == layout.STRIPE / 1000 and geometry.bus == layout.BUS / 1000
    assert all(s.via1 > 0 for s in geometry.drains)
    assert geometry.landing[0] < geometry.landing[1]
    assert geometry.band > layout.RING / 1000
    assert geometry.spine == layout.SPINE / 1000
