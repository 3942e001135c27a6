import math
from pathlib import Path

import pytest

from zelign import kit
from zelign.kit import interconnect

FIXTURES = Path(__file__).parent / "fixtures"


# LIBERTY HEADER

def test_liberty_facts_of_the_kit():
    corner = kit.corner("tt")
    facts = kit.liberty_facts(corner)
    assert facts["operating_conditions"] == corner.liberty
    for edge in ("rise", "fall"):
        assert 0 < facts[f"slew_lower_threshold_pct_{edge}"] < facts[f"slew_upper_threshold_pct_{edge}"] < 100
    assert facts["capacitive_load_unit"][1].lower() in ("pf", "ff")
    assert facts["time_unit"][0] > 0


def test_liberty_facts_of_a_made_up_header():
    facts = kit.liberty_facts(None, FIXTURES / "liberty_header.lib")
    assert facts["input_threshold_pct_rise"] == 55.0
    assert facts["input_threshold_pct_fall"] == 45.0
    assert facts["slew_lower_threshold_pct_rise"] == 30.0
    assert facts["slew_upper_threshold_pct_fall"] == 90.0
    assert facts["slew_derate_from_library"] == 0.5
    assert facts["time_unit"] == (1.0, "ps")
    assert facts["pulling_resistance_unit"] == (1.0, "ohm")
    assert facts["capacitive_load_unit"] == (1.0, "ff")
    assert (facts["nom_voltage"], facts["nom_temperature"], facts["nom_process"]) == (1.5, 100.0, 1.0)
    assert facts["operating_conditions"] == "made_up_ss_100C_1v50"


def test_liberty_facts_missing_threshold_raises():
    with pytest.raises(kit.KitError, match="slew_upper_threshold_pct_fall"):
        kit.liberty_facts(None, FIXTURES / "liberty_no_threshold.lib")


def test_liberty_facts_garbled_raises(tmp_path):
    text = (FIXTURES / "liberty_header.lib").read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace('time_unit : "1ps"', 'time_unit : "ps"'))
    with pytest.raises(kit.KitError, match="time_unit"):
        kit.liberty_facts(None, garbled)
    garbled.write_text(text.replace("nom_voltage : 1.5000000000;", "nom_voltage : "))
    with pytest.raises(kit.KitError):
        kit.liberty_facts(None, garbled)
    with pytest.raises(kit.KitError):
        kit.liberty_facts(None, tmp_path / "missing.lib")


@pytest.mark.parametrize("old, new, message", [
    ("input_threshold_pct_rise : 55.000000000", "input_threshold_pct_rise : 100.0", "percentage"),
    ("output_threshold_pct_fall : 40.000000000", "output_threshold_pct_fall : 0.0", "percentage"),
    ("slew_lower_threshold_pct_rise : 30.000000000", "slew_lower_threshold_pct_rise : 70.0", "lower rise slew"),
    ("slew_upper_threshold_pct_fall : 90.000000000", "slew_upper_threshold_pct_fall : 10.0", "lower fall slew"),
])
def test_liberty_facts_thresholds_past_their_limits_raise(tmp_path, old, new, message):
    text = (FIXTURES / "liberty_header.lib").read_text()
    assert old in text
    path = tmp_path / "limits.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(kit.KitError, match=message):
        kit.liberty_facts(None, path)
    path.write_text(text.replace(old, new.replace("100.0", "99.9").replace(": 0.0", ": 0.1")
                                 .replace("70.0", "69.9").replace("10.0", "10.1")))
    kit.liberty_facts(None, path)


# TECHNOLOGY LEF

def test_met2_layer():
    met2 = kit.layer("met2")
    assert met2["direction"] == "vertical"
    assert met2["width_um"] > 0 and met2["spacing_um"] > 0
    assert met2["pitch_um"] >= met2["width_um"] + met2["spacing_um"]
    assert met2["sheet_resistance_ohm_per_square"] > 0
    assert 0 < met2["edge_capacitance_f_per_um"] < 1e-15
    assert kit.routing_layers().index("met2") == 2


LEF = """UNITS
  CAPACITANCE PICOFARADS 1 ;
END UNITS
LAYER m1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.5 ;
  WIDTH 0.2 ;
  # SPACING 0.9 ;
  SPACING 0.25 ;
  THICKNESS 0.3 ;
  EDGECAPACITANCE 40E-6 ;
  CAPACITANCE CPERSQDIST 20E-6 ;
  RESISTANCE RPERSQ 0.1 ;
END m1
"""


def test_layer_of_a_made_up_lef(tmp_path):
    path = tmp_path / "made_up.tlef"
    path.write_text(LEF)
    m1 = kit.layer("m1", path=path)
    assert (m1["width_um"], m1["spacing_um"], m1["pitch_um"]) == (0.2, 0.25, 0.5)
    assert math.isclose(m1["edge_capacitance_f_per_um"], 40e-18)
    assert math.isclose(m1["area_capacitance_f_per_um2"], 20e-18)
    with pytest.raises(kit.KitError, match="no LAYER m2"):
        kit.layer("m2", path=path)
    path.write_text(LEF.replace("  WIDTH 0.2 ;\n", ""))
    with pytest.raises(kit.KitError, match="WIDTH"):
        kit.layer("m1", path=path)


def test_cell_area():
    assert math.isclose(kit.cell_area_um2("sky130_fd_sc_hd__inv_2"), kit.cell_area_um2("inv_2"))
    assert kit.cell_area_um2("buf_8") > kit.cell_area_um2("inv_2") > 0
    with pytest.raises(kit.KitError):
        kit.cell_area_um2("inv_0")


# OPENRCX RULES

def test_line_data_met2():
    line = kit.line_data("met2", "nom")
    met2 = kit.layer("met2")
    assert (line.width_um, line.spacing_um) == (met2["width_um"], met2["spacing_um"])
    assert 0.1 < line.r_ohm_per_um < 10
    assert 1e-17 < line.cg_f_per_um < 1e-16
    assert 1e-17 < line.cc_f_per_um < 1e-15
    assert kit.line_data("met2", "min").cc_f_per_um < kit.line_data("met2", "max").cc_f_per_um


def test_line_data_without_a_row_or_table_raises(tmp_path):
    with pytest.raises(kit.KitError, match="spacing 0.15"):
        kit.line_data("met2", "nom", spacing_um=0.15)
    rules = kit.openrcx_rules("nom").read_text()
    cut = tmp_path / "rules"
    cut.write_text(rules.replace("Metal 3 RESOVER 0", "Metal 3 RESOVER 9"))
    with pytest.raises(kit.KitError, match="RESOVER 0"):
        kit.line_data("met2", "nom", rules_path=cut)
    cut.write_text(rules.replace("0.14 0.000104487 8.43597e-06", "0.14 0.000104487 8.4x597e-06"))
    with pytest.raises(kit.KitError, match="bad row"):
        kit.line_data("met2", "nom", rules_path=cut)


# OPENRCX CHECK

def test_compare_just_inside_and_past_the_limit():
    assert kit.compare({"r": 1.0}, {"r": 1.0199})["r"] == pytest.approx(0.0199)
    assert kit.compare({"r": 1.0}, {"r": 0.9801})["r"] == pytest.approx(-0.0199)
    with pytest.raises(kit.KitError):
        kit.compare({"r": 1.0}, {"r": 1.0201})
    with pytest.raises(kit.KitError):
        kit.compare({"r": 1.0}, {"r": 0.9799})


def test_compare_names_the_worst_in_either_order():
    with pytest.raises(kit.KitError, match="^b:"):
        kit.compare({"a": 1.0, "b": 1.0}, {"a": 1.01, "b": 1.03})
    with pytest.raises(kit.KitError, match="^a:"):
        kit.compare({"a": 1.0, "b": 1.0}, {"a": 1.03, "b": 1.01})
    with pytest.raises(kit.KitError, match="no b"):
        kit.compare({"a": 1.0, "b": 1.0}, {"a": 1.0})


def test_openrcx_agrees_with_the_line_builder(tmp_path):
    result = interconnect.openrcx_check("met2", "nom", 1000, folder=tmp_path)
    for net in ("victim", "aggressor"):
        for error in result["relative_error"][net].values():
            assert abs(error) < kit.RC_LIMIT


def test_openrcx_check_without_a_corner_raises(tmp_path):
    with pytest.raises(kit.KitError):
        interconnect.openrcx_check("met2", "typical", 1000, folder=tmp_path)
