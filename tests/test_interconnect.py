import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from zelign import kit, spice
from zelign.kit import interconnect

REPOSITORY = Path(__file__).resolve().parents[1]
LINE = kit.Line(layer="met2", width_um=0.14, spacing_um=0.14, r_ohm_per_um=1.2, cg_f_per_um=5e-17,
                cc_f_per_um=1e-16)

VERILOG = """module pair (in_v, in_a, out_v, out_a);
  input in_v;
  input in_a;
  output out_v;
  output out_a;
  wire victim;
  wire aggressor;
  sky130_fd_sc_hd__inv_2 uv (.A(in_v), .Y(victim));
  sky130_fd_sc_hd__inv_2 ua (.A(in_a), .Y(aggressor));
  sky130_fd_sc_hd__inv_2 rv (.A(victim), .Y(out_v));
  sky130_fd_sc_hd__inv_2 ra (.A(aggressor), .Y(out_a));
endmodule
"""


def test_build_pair_totals():
    pair = interconnect.build_pair(1200, LINE)
    assert pair.segments == 10
    assert pair.resistance_ohm == pytest.approx(1440.0)
    assert pair.ground_capacitance_f == pytest.approx(60e-15)
    assert pair.coupling_capacitance_f == pytest.approx(120e-15)
    ground, coupling = pair.node_capacitances()
    assert len(ground) == 11
    assert ground[0] == ground[10] == pytest.approx(3e-15)
    assert ground[5] == pytest.approx(6e-15)
    assert sum(coupling) == pytest.approx(120e-15)


def test_build_pair_refuses_bad_input():
    with pytest.raises(interconnect.InterconnectError):
        interconnect.build_pair(0, LINE)
    with pytest.raises(interconnect.InterconnectError):
        interconnect.build_pair(100, LINE, segments=0)


def test_spice_subckt_elements():
    pair = interconnect.build_pair(1000, LINE)
    text = interconnect.spice_subckt(pair, "met2_pair")
    assert ".subckt met2_pair vn vf an af" in text
    elements = [line.split() for line in text.splitlines() if line[:1] in "RC" and line[:1]]
    resistors = [float(words[3]) for words in elements if words[0].startswith("R")]
    grounded = [float(words[3]) for words in elements if words[0].startswith("C") and words[2] == "0"]
    coupling = [float(words[3]) for words in elements if words[0].startswith("CC")]
    assert len(resistors) == 20 and len(grounded) == 22 and len(coupling) == 11
    assert sum(resistors) == pytest.approx(2 * pair.resistance_ohm, rel=1e-6)
    assert sum(grounded) == pytest.approx(2 * pair.ground_capacitance_f, rel=1e-6)
    assert sum(coupling) == pytest.approx(pair.coupling_capacitance_f, rel=1e-6)


def test_spice_subckt_in_ngspice(tmp_path):
    pair = interconnect.build_pair(1000, LINE)
    deck = (interconnect.spice_subckt(pair, "met2_pair") +
            "X1 vn vf an af met2_pair\nV1 vn 0 1\nV2 vf 0 0\nR1 an 0 1e9\nR2 af 0 1e9\n"
            ".control\nop\nlet current = -i(V1)\nprint current\n.endc\n.end\n")
    found = spice.values(spice.run("* line\n" + deck, tmp_path, "line"))
    assert 1 / spice.value(found, "current") == pytest.approx(pair.resistance_ohm, rel=1e-5)


# OPENSTA

def read_in_sta(folder, spef_text):
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    (folder / "pair.v").write_text(VERILOG)
    (folder / "pair.spef").write_text(spef_text)
    environment = {**os.environ, "ZELIGN_LIBERTY": str(kit.liberty_path(kit.corner("tt"))),
                   "ZELIGN_VERILOG": str(folder / "pair.v"), "ZELIGN_TOP": "pair",
                   "ZELIGN_SPEF": str(folder / "pair.spef")}
    done = subprocess.run(["sta", "-no_init", "-exit", str(REPOSITORY / "tcl" / "read_spef.tcl")], cwd=folder,
                          env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout + done.stderr


def unannotated(log):
    """Driver pins that the SPEF leaves unannotated or partly annotated."""
    return set(re.findall(r"^ (\S+)$", log, re.M))


def test_opensta_reads_the_spef_without_warning(tmp_path):
    pair = interconnect.build_pair(1200, kit.line_data("met2", "nom"))
    log = read_in_sta(tmp_path, interconnect.spef_text(pair, "pair"))
    assert not re.search(r"warning|error", log, re.I), log
    assert "Found 0 partially unannotated drivers" in log
    assert not {"uv/Y", "ua/Y"} & unannotated(log)


def test_opensta_warns_on_a_wrong_pin(tmp_path):
    pair = interconnect.build_pair(1200, LINE)
    log = read_in_sta(tmp_path, interconnect.spef_text(pair, "pair", victim_load=("rv", "B")))
    assert re.search(r"Warning .*pin rv:B not found", log)
