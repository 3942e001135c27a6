import pytest

from zelign import structures

ENTRY = {"victim": "inv_2", "victim_pin": "A", "aggressor": "inv_2", "aggressor_pin": "A", "victim_edge": "fall",
         "case": "slow", "length_um": 1200, "layer": "met2", "victim_ramp_ps": 200, "aggressor_ramp_ps": 200,
         "receiver": "inv_2"}


def test_name_is_built_from_the_fields():
    one = structures.structure(ENTRY)
    assert one.name == "inv_2-A-fall_inv_2_slow_met2_1200um_200ps_200ps"
    assert one.cell("victim") == "sky130_fd_sc_hd__inv_2"


@pytest.mark.parametrize("case, victim, aggressor", [("slow", "fall", "rise"), ("slow", "rise", "fall"),
                                                     ("fast", "fall", "fall"), ("fast", "rise", "rise")])
def test_aggressor_edge_follows_the_case(case, victim, aggressor):
    assert structures.structure(ENTRY | {"case": case, "victim_edge": victim}).aggressor_edge == aggressor


def test_a_200_ps_ramp_is_a_120_ps_liberty_slew():
    assert structures.liberty_slew(200e-12, 20, 80, 1.0) == pytest.approx(120e-12)
    assert structures.full_ramp(120e-12, 20, 80, 1.0) == pytest.approx(200e-12)


@pytest.mark.parametrize("change", [{"length_um": 0}, {"victim": "nokit_inv"}, {"case": "typical"},
                                    {"side": {"B": 2}}, {"colour": "red"}])
def test_garbled_structure_fails(change):
    with pytest.raises(structures.StructureError):
        structures.structure(ENTRY | change)


def test_structure_missing_a_field_fails():
    entry = dict(ENTRY)
    del entry["receiver"]
    with pytest.raises(structures.StructureError):
        structures.structure(entry)


def test_config_with_no_structure_fails(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text("title = 'none'\n")
    with pytest.raises(structures.StructureError):
        structures.load(path)
    with pytest.raises(structures.StructureError):
        structures.load(tmp_path / "missing.toml")


def test_ci_sample_covers_its_corners():
    found = [one for one in structures.load("configs/ci.toml") if one.victim == "inv_2"]
    for case, least in (("slow", 8), ("fast", 3)):
        chosen = [one for one in found if one.case == case]
        others = [one for one in chosen if not one.tuning]
        assert len(chosen) >= least and others
        assert {"rise", "fall"} == {one.victim_edge for one in chosen}
        assert {"met1", "met2", "met3"} == {one.layer for one in chosen}
    assert {400, 2000} <= {one.length_um for one in found}
    assert {100, 300} <= {one.victim_ramp_ps for one in found}


def test_misses_of_the_first_landing_are_tuning_structures():
    tuning = {one.name for one in structures.load("configs/ci.toml") if one.tuning}
    assert {"inv_2-A-rise_inv_2_slow_met1_500um_120ps_260ps", "inv_2-A-rise_inv_2_slow_met1_650um_150ps_300ps",
            "inv_2-A-fall_inv_2_fast_met1_400um_300ps_100ps", "inv_2-A-rise_inv_2_fast_met3_1500um_200ps_150ps",
            "inv_2-A-fall_inv_2_slow_met2_400um_100ps_100ps"} <= tuning


@pytest.mark.parametrize("value", ["yes", 1])
def test_tuning_that_is_not_a_boolean_fails(value):
    with pytest.raises(structures.StructureError):
        structures.structure(ENTRY | {"tuning": value})


@pytest.mark.parametrize("victim", ["buf_8", "nand3_2", "a21oi_2", "mux2i_1", "xor2_1"])
def test_ci_sample_covers_each_driver_class(victim):
    from zelign.kit import cells

    found = [one for one in structures.load("configs/ci.toml") if one.victim == victim]
    for case, least in (("slow", 8), ("fast", 3)):
        assert len([one for one in found if one.case == case]) >= least
    assert {"met1", "met2", "met3"} == {one.layer for one in found}
    assert {400, 2000} <= {one.length_um for one in found}
    assert {100, 300} <= {one.victim_ramp_ps for one in found} and {100, 300} <= {one.aggressor_ramp_ps for one in found}
    assert {"rise", "fall"} == {one.victim_edge for one in found}
    assert {"inv_2", "buf_8"} == {one.aggressor for one in found}

    # Every pin, and both senses of a pin that is not unate
    driver = cells.driver(victim)
    used = {(one.victim_pin, cells.arc_of(driver, one.victim_pin, one.side).sense) for one in found}
    assert used == {(arc.pin, arc.sense) for arc in cells.arcs(driver)}


def _geometry(one):
    return (one.victim_pin, one.side, one.aggressor, one.layer, one.length_um, one.spacing_um, one.victim_ramp_ps,
            one.aggressor_ramp_ps)


@pytest.mark.parametrize("victim", structures.DRIVERS)
def test_each_class_has_a_complete_geometry(victim):
    groups = {}
    for one in structures.load("configs/ci.toml"):
        if one.victim == victim and not one.tuning:
            groups.setdefault(_geometry(one), set()).add((one.case, one.victim_edge))
    complete = [key for key, found in groups.items() if len(found) == 4]
    assert complete, f"no geometry of {victim} holds slow and fast at both victim edges"


@pytest.mark.parametrize("victim", structures.DRIVERS)
def test_each_class_keeps_three_fast_structures_outside_tuning(victim):
    fast = [one for one in structures.load("configs/ci.toml") if one.victim == victim and one.case == "fast"]
    assert len([one for one in fast if not one.tuning]) >= 3


def test_ci_sample_holds_the_noise_failure_of_design_review_r4():
    chosen = [one for one in structures.load("configs/ci.toml")
              if (one.victim, one.victim_pin, one.victim_edge, one.aggressor, one.length_um, one.case)
              == ("mux2i_1", "A0", "rise", "buf_8", 2000, "slow")]
    assert len(chosen) == 1 and chosen[0].victim_ramp_ps == 100


@pytest.mark.parametrize("change", [
    {"victim": "nand3_2"},
    {"victim": "nand3_2", "side": {"B": 1}},
    {"victim": "nand3_2", "side": {"B": 0, "C": 1}},
    {"victim": "nand3_2", "side": {"B": 1, "C": 1, "D": 1}},
    {"victim": "nand3_2", "victim_pin": "D", "side": {"B": 1, "C": 1}},
    {"aggressor_pin": "B"},
    {"side": {"B": 1}},
], ids=["no side state", "side state short of a pin", "side state that holds the output", "extra pin",
        "pin the cell lacks", "aggressor pin the cell lacks", "side state of a one-input victim"])
def test_structure_without_its_arc_fails(change):
    with pytest.raises(structures.StructureError, match="arc"):
        structures.structure(ENTRY | change)


def test_structure_names_its_side_state():
    one = structures.structure(ENTRY | {"victim": "nand3_2", "side": {"C": 1, "B": 1}})
    assert one.name == "nand3_2-A-B1-C1-fall_inv_2_slow_met2_1200um_200ps_200ps"
