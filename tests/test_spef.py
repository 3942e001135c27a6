from pathlib import Path

import numpy as np
import pytest

from zelign import kit, spef
from zelign.kit import interconnect

FIXTURES = Path(__file__).parent / "fixtures"
LINE = kit.Line(layer="met2", width_um=0.14, spacing_um=0.14, r_ohm_per_um=1.23763, cg_f_per_um=5.212247e-17,
                cc_f_per_um=1.04487e-16)

EXTRACTED = """*SPEF "ieee 1481-1999"
*DESIGN "pair"
*DATE "0"
*VENDOR "test"
*PROGRAM "test"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 victim
*2 aggressor

*PORTS
vn I
vf O
an I
af O

*D_NET *1 0.15
*CONN
*P vf O
*P vn I
*CAP
1 vf 0.02
2 vn 0.03
3 vf af 0.1
*RES
1 vn vf 1.2
*END

*D_NET *2 0.15
*CONN
*P af O
*P an I
*CAP
1 af 0.025
2 an 0.025
3 vf af 0.1
*RES
1 an af 1.2
*END
"""


def write(folder, text, name="pair.spef"):
    path = folder / name
    path.write_text(text)
    return path


def pair_spef(folder, length_um=1200):
    pair = interconnect.build_pair(length_um, LINE)
    return pair, write(folder, interconnect.spef_text(pair, "pair"))


def test_round_trip_totals(tmp_path):
    pair, path = pair_spef(tmp_path)
    network = spef.read(path)
    for net, other in (("victim", "aggressor"), ("aggressor", "victim")):
        assert network.total_resistance(net) == pytest.approx(pair.resistance_ohm, rel=1e-12)
        assert network.ground_capacitance(net) == pytest.approx(pair.ground_capacitance_f, rel=1e-12)
        assert network.coupling_capacitance(net, other) == pytest.approx(pair.coupling_capacitance_f, rel=1e-12)


def test_round_trip_matrices(tmp_path):
    pair, path = pair_spef(tmp_path)
    network = spef.read(path)
    assert len(network.nodes) == 22
    assert np.allclose(network.capacitance, network.capacitance.T, rtol=0, atol=0)
    assert np.allclose(network.conductance.sum(axis=1), 0, atol=1e-15)
    ground, coupling = pair.node_capacitances()
    near, far = network.index("uv:Y"), network.index("rv:A")
    assert network.capacitance[near].sum() == pytest.approx(ground[0])
    assert network.capacitance[near, network.index("ua:Y")] == pytest.approx(-coupling[0])
    middle = network.index("victim:5")
    assert network.capacitance[middle, middle] == pytest.approx(ground[5] + coupling[5])
    assert network.conductance[near, network.index("victim:1")] == pytest.approx(-1 / pair.r_segment_ohm)
    assert network.drivers == {"victim": near, "aggressor": network.index("ua:Y")}
    assert network.loads == {"victim": [far], "aggressor": [network.index("ra:A")]}
    assert sorted(network.nets["victim"] + network.nets["aggressor"]) == list(range(22))


def test_name_map_ports_and_units(tmp_path):
    network = spef.read(write(tmp_path, EXTRACTED))
    assert set(network.nets) == {"victim", "aggressor"}
    assert network.drivers["victim"] == network.index("vn")
    assert network.loads["victim"] == [network.index("vf")]
    assert network.total_resistance("victim") == pytest.approx(1200.0)
    assert network.ground_capacitance("victim") == pytest.approx(50e-15)
    assert network.coupling_capacitance("aggressor", "victim") == pytest.approx(100e-15)


def test_femtofarads_and_ohms_against_picofarads_and_kilohms(tmp_path):
    kilo = spef.read(write(tmp_path, EXTRACTED, "kilo.spef"))
    units = EXTRACTED.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF").replace("*R_UNIT 1 KOHM", "*R_UNIT 1 OHM")
    plain = spef.read(write(tmp_path, units, "plain.spef"))
    assert np.allclose(kilo.capacitance, 1000 * plain.capacitance, rtol=1e-12, atol=0)
    assert np.allclose(kilo.conductance, plain.conductance / 1000, rtol=1e-12, atol=0)


def test_coupling_scale():
    assert spef.coupling_farads(2.5, spef.CAPACITANCE_UNITS["FF"]) == pytest.approx(2.5e-15)
    assert spef.coupling_farads(2.5, spef.CAPACITANCE_UNITS["PF"]) == pytest.approx(2.5e-12)


def test_coupling_in_one_section_only(tmp_path):
    text = EXTRACTED.replace("3 vf af 0.1\n*RES\n1 an af", "*RES\n1 an af")
    network = spef.read(write(tmp_path, text))
    assert network.coupling_capacitance("victim", "aggressor") == pytest.approx(100e-15)


def test_unequal_coupling_in_either_order_raises(tmp_path):
    first, second = EXTRACTED.split("*D_NET *2")
    for low, high in (("0.1", "0.2"), ("0.2", "0.1")):
        text = first.replace("3 vf af 0.1", f"3 vf af {low}") + "*D_NET *2" + second.replace(
            "3 vf af 0.1", f"3 vf af {high}")
        with pytest.raises(spef.SpefError, match="different coupling"):
            spef.read(write(tmp_path, text))


def test_truncated_fixture_raises():
    with pytest.raises(spef.SpefError, match="no \\*END"):
        spef.read(FIXTURES / "truncated.spef")


@pytest.mark.parametrize("old, new, message", [
    ("*END\n\n*D_NET *2", "\n*D_NET *2", "no \\*END"),
    ("3 vf af 0.1\n*RES\n1 vn", "3 vf af\n*RES\n1 vn", "not a number"),
    ("1 vf 0.02", "1 vf", "not a capacitor"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 XF", "C_UNIT"),
    ("*R_UNIT 1 KOHM", "*R_UNIT 1 MOHM", "R_UNIT"),
    ("*C_UNIT 1 PF\n", "", "before"),
    ("1 vn vf 1.2", "1 vn vf 1.2x", "not a number"),
    ("1 vn vf 1.2", "1 vn vf", "not a resistor"),
    ("*P vn I", "*P vn", "CONN"),
    ("*1 victim\n", "", "NAME_MAP"),
    ("3 vf af 0.1\n*RES\n1 vn", "3 vf ax 0.1\n*RES\n1 vn", "does not describe"),
    ("3 vf af 0.1\n*RES\n1 an af", "3 vf ax 0.1\n*RES\n1 an af", "does not join"),
])
def test_garbled_input_raises(tmp_path, old, new, message):
    assert old in EXTRACTED
    with pytest.raises(spef.SpefError, match=message):
        spef.read(write(tmp_path, EXTRACTED.replace(old, new, 1)))


def test_missing_or_empty_file_raises(tmp_path):
    with pytest.raises(spef.SpefError):
        spef.read(tmp_path / "missing.spef")
    with pytest.raises(spef.SpefError):
        spef.read(write(tmp_path, ""))
    with pytest.raises(spef.SpefError, match="no \\*D_NET"):
        spef.read(write(tmp_path, EXTRACTED.split("*D_NET")[0]))
