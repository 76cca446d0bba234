# -----------------------------------------------------------------------------
# tests/test_kit_sky130.py : sky130A adapter
# -----------------------------------------------------------------------------

import pytest

from vodrift.kits import KitError, adapter
from vodrift.kits import common, sky130

CELLS = ["sky130_fd_sc_hd__sdlclkp_2", "sky130_fd_sc_hd__dlxtn_1"]


def test_header_from_shipped_liberty():
    header = sky130.header("tt", 1.8, 25, CELLS)
    assert header["source"].endswith("sky130_fd_sc_hd__tt_025C_1v80.lib")
    assert header["thresholds"]["slew_lower_threshold_pct_rise"] == 20.0
    assert header["thresholds"]["slew_upper_threshold_pct_fall"] == 80.0
    assert header["units"]["time_unit"] == "1ns"
    assert header["units"]["capacitive_load_unit"] == [1.0, "pf"]
    assert header["slew_derate_from_library"] == 1.0
    assert header["voltage_map"] == {"VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8}
    names = [pin["name"] for pin in header["pg_pins"]["sky130_fd_sc_hd__dlxtn_1"]]
    assert names == ["VGND", "VNB", "VPB", "VPWR"]
    assert header["area"]["sky130_fd_sc_hd__dlxtn_1"] == pytest.approx(5.52 * 2.72)


def test_nearest_corner_file():
    assert sky130.liberty_file("ss", 1.6, 100).name == "sky130_fd_sc_hd__ss_100C_1v60.lib"
    assert sky130.liberty_file("ff", 1.95, -40).name == "sky130_fd_sc_hd__ff_n40C_1v95.lib"


@pytest.mark.parametrize("key", ["slew_upper_threshold_pct_rise", "slew_derate_from_library", "time_unit"])
def test_header_without_a_value_stops(tmp_path, key):
    source = sky130.liberty_file("tt", 1.8, 25)
    text = source.read_text()
    cut = text.index("\n    cell (")
    head = "\n".join(line for line in text[:cut].splitlines() if not line.strip().startswith(key + " "))
    head = "\n".join(line for line in head.splitlines() if not line.strip().startswith(key + ":"))
    path = tmp_path / "header.lib"
    path.write_text(head + text[cut:cut + 2000] + "\n}}}}\n")
    with pytest.raises(KitError, match=key):
        common.parse_header(path)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text('library ("x") {\n  time_unit : "1ns" ;;; {\n    cell ("a") {\n')
    with pytest.raises(KitError):
        common.parse_header(path)


def test_unknown_corner_fails():
    with pytest.raises(KitError, match="no corner 'nokit'"):
        sky130.model_lines("nokit")


def test_unknown_kit_has_no_adapter():
    with pytest.raises(KitError, match="nokit"):
        adapter("nokit")


def test_subcircuit_and_devices():
    text = sky130.cell_netlist("sky130_fd_sc_hd__dlxtn_1")
    assert common.subckt_ports(text) == ["D", "GATE_N", "VGND", "VNB", "VPB", "VPWR", "Q"]
    devices = {d["name"]: d for d in sky130.devices("sky130_fd_sc_hd__dlxtn_1")}
    assert devices["X2"]["model"] == "sky130_fd_pr__nfet_01v8"
    assert devices["X2"]["w_um"] == pytest.approx(0.42) and devices["X2"]["l_um"] == pytest.approx(0.15)
    assert devices["X11"]["model"] == "sky130_fd_pr__special_nfet_01v8"


def test_missing_subcircuit_fails():
    with pytest.raises(KitError, match="no subcircuit"):
        sky130.cell_netlist("sky130_fd_sc_hd__nokit_1")


# -----------------------------------------------------------------------------
# Nearest shipped Liberty
# -----------------------------------------------------------------------------

SHIPPED = ("lib__tt_025C_1v80.lib", "lib__tt_100C_1v80.lib", "lib__tt_025C_1v60.lib", "lib__ss_100C_1v60.lib")


@pytest.fixture
def shipped(tmp_path):
    for name in SHIPPED:
        (tmp_path / name).touch()
    return tmp_path


# tt files in sorted order: 025C_1v60, 025C_1v80, 100C_1v80
@pytest.mark.parametrize("vdd, temp, expected", [
    (1.6, 25, "lib__tt_025C_1v60.lib"),
    (1.62, 90, "lib__tt_025C_1v60.lib"),
    (1.8, 25, "lib__tt_025C_1v80.lib"),
    (1.78, 40, "lib__tt_025C_1v80.lib"),
    (1.8, 100, "lib__tt_100C_1v80.lib"),
    (1.82, 70, "lib__tt_100C_1v80.lib"),
])
def test_nearest_liberty_in_either_order(shipped, vdd, temp, expected):
    assert common.nearest_liberty(shipped, "lib", "tt", vdd, temp).name == expected


def test_nearest_liberty_keeps_to_its_corner(shipped):
    # ss_100C_1v60 matches exactly, but it is another corner
    assert common.nearest_liberty(shipped, "lib", "tt", 1.6, 100).name == "lib__tt_025C_1v60.lib"
    assert common.nearest_liberty(shipped, "lib", "ss", 1.8, 25).name == "lib__ss_100C_1v60.lib"


def test_nearest_liberty_of_a_corner_without_files_fails(shipped):
    with pytest.raises(KitError, match="no shipped Liberty for corner 'ff'"):
        common.nearest_liberty(shipped, "lib", "ff", 1.8, 25)


# -----------------------------------------------------------------------------
# Liberty header cut
# -----------------------------------------------------------------------------

HEADER = """library ("demo") {
  time_unit : "1ns" ;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition ;
  }
"""
CELL_GROUPS = """    cell ("demo__a_1") {
    area : 1.0 ;
  }
  cell ("demo__b_1") {
    area : 2.0 ;
  }
}
"""


def test_header_cut_ends_before_the_first_cell(tmp_path):
    path = tmp_path / "demo.lib"
    path.write_text(HEADER + CELL_GROUPS)
    assert common._header_text(path) == HEADER + "\n}\n"


def test_header_without_a_cell_fails(tmp_path):
    path = tmp_path / "demo.lib"
    path.write_text(HEADER + "}\n")
    with pytest.raises(KitError, match="no cell group"):
        common._header_text(path)


# -----------------------------------------------------------------------------
# Netlist values
# -----------------------------------------------------------------------------

def _width(value, scale=1.0):
    text = f".subckt demo A Y VGND\nX0 Y A VGND VGND demo_nfet w={value} l=0.15u\n.ends\n"
    (device,) = common.device_table(text, scale)
    return device["w_um"]


@pytest.mark.parametrize("value", ["420000000f", "420000p", "420n", "0.42u", "0.00042m", "4.2e-7", "0.42U"])
def test_every_suffix_of_a_netlist_size_has_its_own_factor(value):
    assert _width(value) == 0.42


def test_netlist_size_under_the_kit_scale():
    # The sky130 netlists give w=420000u under .option scale=1.0u
    assert _width("420000u", 1e-6) == 0.42


@pytest.mark.parametrize("value", ["abc", "0.4.2u", "u", "{w}", ""])
def test_netlist_size_that_cannot_be_read_fails(value):
    with pytest.raises(KitError, match="device X0: .* is not a SPICE number"):
        _width(value)


@pytest.mark.parametrize("value", ["infinity", "1e999u", "-0.42u", "0u", "0"])
def test_size_that_is_not_a_positive_length_fails(value):
    with pytest.raises(KitError, match="device X0"):
        _width(value)


@pytest.mark.parametrize("value, microns", [("0.42um", 0.42), ("4.2e-13meg", 0.42), ("1mil", 25.4),
                                            ("0.42e-3mm", 0.42), ("420000000000a", 0.42)])
def test_letters_after_a_scale_factor_are_ignored_as_spice_does(value, microns):
    assert _width(value) == pytest.approx(microns)


def test_device_multiplier_is_read_as_a_spice_number():
    text = ".subckt demo A Y VGND\nX0 Y A VGND VGND demo_nfet w=0.42u l=0.15u m=2\n.ends\n"
    assert common.device_table(text)[0]["m"] == 2.0
    with pytest.raises(KitError, match="device X0"):
        common.device_table(text.replace("m=2", "m=two"))
