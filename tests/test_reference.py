import dataclasses
import re
import shutil
from pathlib import Path

import pytest

from zelign import kit, reference, spice, structures
from zelign.kit import interconnect

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
CASES = ROOT / "tests" / "cases" / "reference.toml"
SHORT = "inv_2-A-rise_inv_2_slow_met2_400um_100ps_100ps"
VDD = 1.8


def _structure(name=SHORT, **changes):
    found = {one.name: one for one in structures.load(CASES)}[name]
    if not changes:
        return found
    return structures.structure({**{key: getattr(found, key) for key in structures.REQUIRED}, **changes})


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.sp"
    path.write_text(kit.header(kit.corner("tt"), VDD, 25))
    return path


@pytest.fixture
def netlists():
    paths = sorted(EXTRACTED.glob("sky130_fd_sc_hd__*.spice"))
    assert paths, f"no extracted netlists in {EXTRACTED}; run signoff extract signoff/zelign.toml"
    return paths


def _pair(structure):
    return interconnect.build_pair(structure.length_um, kit.line_data(structure.layer, "nom"))


# MADE-UP LOGS

def _log(near, far, case="slow", glitch=(0.5, 0.6), near_index=None, far_index=None, extra=""):
    """A session log as the deck prints it: the coarse pass, then 4 x DEPTH bisection points."""
    pick = {"slow": max, "fast": min}[case]
    near_index = near.index(pick(near[:reference.POINTS])) if near_index is None else near_index
    far_index = far.index(pick(far[:reference.POINTS])) if far_index is None else far_index
    lines = [f"{name} = {value:.10e}" for name, value in (
        ("quiet_near", 2e-10), ("quiet_far", 2.2e-10), ("near_start", 5e-11), ("near_end", 6e-10),
        ("far_start", 7e-11), ("far_end", 6.5e-10), ("vdd", VDD), ("held", VDD),
        ("extreme_near", VDD - glitch[0]), ("extreme_far", VDD - glitch[1]),
        ("glitch_near", glitch[0]), ("glitch_far", glitch[1]),
        ("noise_near_start", 3e-11), ("noise_near_end", 7e-10), ("noise_far_start", 3e-11),
        ("noise_far_end", 7e-10), ("noise_failure", float(max(glitch) >= VDD / 2)),
        ("near_start_share", 0.1), ("near_end_share", 0.9), ("far_start_share", 0.1), ("far_end_share", 0.9),
        ("window_low", -6e-10), ("window_high", 6e-10))]
    for index, (one, other) in enumerate(zip(near, far)):
        lines += [f"sweep_alignment = {-6e-10 + index * 1e-11:.10e}", f"sweep_near = {one:.10e}",
                  f"sweep_far = {other:.10e}"]
    edges = (float(near_index in (0, reference.POINTS - 1)), float(far_index in (0, reference.POINTS - 1)))
    lines += [f"near_index = {near_index}", f"far_index = {far_index}", f"near_edge = {edges[0]}",
              f"far_edge = {edges[1]}", "near_low = 1.0e-10", "near_high = 1.01e-10", "far_low = 2.0e-10",
              "far_high = 2.01e-10", f"transients = {2 + len(near)}"]
    return "\n".join(lines) + "\n" + extra


def _sweep(peak_index, case="slow", count=reference.POINTS + 4 * reference.DEPTH):
    """Delays with one extreme at peak_index, the greatest in the slow case and the least in the fast case."""
    sign = 1 if case == "slow" else -1
    return [3e-10 + sign * 1e-12 * (50 - abs(index - peak_index)) for index in range(count)]


def test_parse_reads_a_whole_log():
    structure = _structure()
    near, far = _sweep(10), _sweep(12)
    result = reference.parse(_log(near, far), structure)
    assert result["status"] == "ok"
    assert result["worst"] == {"near": near[10], "far": far[12]}
    assert result["alignment"]["near"] == pytest.approx(-6e-10 + 10 * 1e-11)
    assert len(result["coarse"]) == reference.POINTS
    assert result["transients"] == 2 + reference.POINTS + 4 * reference.DEPTH


def test_parse_raises_on_a_failed_measure():
    failed = ("Error: measure  m_sweep_near  (TRIG) : out of interval\n"
              " meas tran m_sweep_near trig v(vin) val=0.9 cross=1 targ v(vn) val=0.9 cross=LAST failed!\n")
    with pytest.raises(spice.SpiceError):
        reference.parse(_log(_sweep(10), _sweep(12), extra=failed), _structure())


def test_parse_raises_on_a_missing_or_garbled_value():
    text = _log(_sweep(10), _sweep(12))
    with pytest.raises(reference.SweepError):
        reference.parse(text.replace("quiet_far =", "quiet_fa ="), _structure())
    with pytest.raises(reference.SweepError):
        reference.parse(re.sub(r"sweep_far = \S+\n", "", text, count=1), _structure())
    with pytest.raises(reference.SweepError):
        reference.parse(text.replace("transients = ", "transients = 1"), _structure())
    with pytest.raises(reference.SweepError):
        reference.parse("", _structure())


def test_window_edge_extreme_is_a_failure():
    structure = _structure()
    last = reference.POINTS - 1
    for near_peak, far_peak in ((0, 12), (10, last)):
        near, far = _sweep(near_peak)[:reference.POINTS], _sweep(far_peak)[:reference.POINTS]
        result = reference.parse(_log(near, far), structure)
        assert result["status"] == "failed"
        assert "window edge" in result["reason"]
        assert "worst" not in result
    inside = reference.parse(_log(_sweep(1), _sweep(last - 1)), structure)
    assert inside["status"] == "ok"


def test_parse_raises_when_the_session_and_the_log_disagree_on_the_extreme():
    with pytest.raises(reference.SweepError):
        reference.parse(_log(_sweep(10), _sweep(12), near_index=11), _structure())


def test_extreme_picks_greatest_when_slow_and_least_when_fast():
    assert reference.extreme([1.0, 2.0], "slow") == 1
    assert reference.extreme([2.0, 1.0], "slow") == 0
    assert reference.extreme([1.0, 2.0], "fast") == 0
    assert reference.extreme([2.0, 1.0], "fast") == 1
    assert reference.extreme([1.0, 3.0, 3.0], "slow") == 1
    with pytest.raises(reference.SweepError):
        reference.extreme([], "slow")


@pytest.mark.parametrize("case", ["slow", "fast"])
def test_parse_picks_the_extreme_of_the_case_in_both_orders(case):
    structure = _structure(case=case)
    for near_peak, far_peak in ((5, 20), (20, 5)):
        near, far = _sweep(near_peak, case), _sweep(far_peak, case)
        result = reference.parse(_log(near, far, case=case), structure)
        assert result["worst"] == {"near": near[near_peak], "far": far[far_peak]}


def test_noise_failure_just_past_half_vdd(header, netlists):
    structure = _structure()
    below = reference.parse(_log(_sweep(10), _sweep(12), glitch=(0.5, VDD / 2 - 1e-3)), structure)
    assert below["status"] == "ok"
    failed = reference.parse(_log(_sweep(10), _sweep(12), glitch=(0.5, VDD / 2 + 1e-3)), structure)
    assert failed["status"] == "noise_failure"
    assert failed["glitch"]["far"] == pytest.approx(VDD / 2 + 1e-3)
    assert "worst" not in failed and "quiet" not in failed
    lying = _log(_sweep(10), _sweep(12), glitch=(0.5, VDD / 2 - 1e-3)).replace("noise_failure = 0", "noise_failure = 1")
    with pytest.raises(reference.SweepError):
        reference.parse(lying, structure)


# CROSSINGS ON MADE-UP WAVEFORMS

def _measure(deck_text, name):
    found = re.search(rf"^meas tran {name} .*$", deck_text, re.M)
    assert found, f"the deck has no measure {name}"
    return found.group(0).replace("$&half", f"{VDD / 2:g}")


@pytest.mark.parametrize("case, expected", [("slow", 450e-12), ("fast", 200e-12)])
def test_delay_takes_the_last_crossing_when_slow_and_the_first_when_fast(tmp_path, header, netlists, case,
                                                                         expected):
    structure = _structure(case=case)
    text = reference.deck(structure, _pair(structure), header, netlists, VDD)
    # Input at vdd/2 at 100 ps. The line crosses at 300 ps, falls back at 475 ps and crosses again at 550 ps
    made_up = "\n".join([
        "* made-up waveforms",
        "vin vin 0 pwl(0 0 50p 0 150p 1.8)",
        "vnear vn 0 pwl(0 0 200p 0 400p 1.8 450p 1.2 500p 0.6 600p 1.2 700p 1.8)",
        ".control", "tran 1p 1n", _measure(text, "m_quiet_near"), "print m_quiet_near", ".endc", ".end", ""])
    log = spice.run(made_up, tmp_path / case, "crossing")
    assert spice.value(spice.values(log), "m_quiet_near") == pytest.approx(expected, abs=0.5e-12)


# DECK

@pytest.mark.parametrize("cell, pin, side, line_edge, expected", [
    ("inv_2", "A", {}, "rise", "fall"), ("inv_2", "A", {}, "fall", "rise"),
    ("buf_8", "A", {}, "rise", "rise"), ("buf_8", "A", {}, "fall", "fall"),
    ("nand3_2", "A", {"B": 1, "C": 1}, "rise", "fall"),
    ("xor2_1", "A", {"B": 0}, "rise", "rise"), ("xor2_1", "A", {"B": 1}, "rise", "fall"),
    ("mux2i_1", "S", {"A0": 1, "A1": 0}, "fall", "fall"), ("mux2i_1", "S", {"A0": 0, "A1": 1}, "fall", "rise")])
def test_input_edge_follows_the_cell_sense(cell, pin, side, line_edge, expected):
    assert reference.input_edge(cell, pin, side, line_edge) == expected


@pytest.mark.parametrize("cell, pin, side, line_edge", [
    ("inv_2", "B", {}, "rise"), ("nand3_2", "A", {"B": 0, "C": 1}, "rise"),
    ("mux2i_1", "S", {"A0": 1, "A1": 1}, "rise"), ("nand3_2", "A", {"B": 1}, "rise"), ("nor2_1", "A", {}, "rise"),
    ("inv_2", "A", {}, "up")])
def test_input_edge_of_a_missing_pin_a_disabled_arc_or_a_bad_edge_fails(cell, pin, side, line_edge):
    with pytest.raises(reference.SweepError):
        reference.input_edge(cell, pin, side, line_edge)


def test_deck_uses_the_extracted_port_order(header, netlists):
    structure = _structure()
    text = reference.deck(structure, _pair(structure), header, netlists, VDD)
    assert "Xvictim vin 0 0 vpwr vpwr vn sky130_fd_sc_hd__inv_2" in text
    assert "Xaggressor ain 0 0 vpwr vpwr an sky130_fd_sc_hd__inv_2" in text
    assert "Xvictim_receiver vf 0 0 vpwr vpwr victim_out sky130_fd_sc_hd__inv_2" in text
    assert ".subckt coupled_pair vn vf an af" in text
    assert text.count(".include") == 2
    assert f".include {header.resolve()}" in text


def test_glitch_run_holds_the_victim_line_at_its_final_rail_when_slow(header, netlists):
    # Rising victim line against a falling aggressor: the inv_2 input sits at 0, so the line sits at vdd
    structure = _structure()
    text = reference.deck(structure, _pair(structure), header, netlists, VDD)
    glitch = text[text.index("* QUIET-VICTIM GLITCH"):text.index("* WINDOW")]
    assert "alter @vvictim[pulse] = [ 0 0 0 " in glitch
    assert "alter @vaggressor[pulse] = [ 0 1.8 " in glitch
    assert "let held = 1.8" in text
    fast = _structure(case="fast")
    fast_text = reference.deck(fast, _pair(fast), header, netlists, VDD)
    assert "alter @vvictim[pulse] = [ 1.8 1.8 0 " in fast_text
    assert "let held = 0" in fast_text


@pytest.mark.parametrize("side, line, rails", [
    ({"A0": 1, "A1": 0}, "vpwr 0 vin", "0 1.8"), ({"A0": 0, "A1": 1}, "0 vpwr vin", "1.8 0")])
def test_deck_ties_each_side_pin_to_its_rail(header, netlists, side, line, rails):
    structure = _structure(victim="mux2i_1", victim_pin="S", side=side)
    text = reference.deck(structure, _pair(structure), header, netlists, VDD)
    assert f"Xvictim {line} 0 0 vpwr vpwr vn sky130_fd_sc_hd__mux2i_1" in text
    assert f"alter @vvictim[pulse] = [ {rails} $&victim_start " in text


def test_deck_raises_on_missing_inputs(tmp_path, header, netlists):
    structure = _structure()
    pair = _pair(structure)
    with pytest.raises(reference.SweepError):
        reference.deck(structure, pair, header, [path for path in netlists if "inv_2" not in path.name], VDD)
    with pytest.raises(reference.SweepError):
        reference.deck(structure, pair, header, netlists + [tmp_path / "missing.spice"], VDD)
    with pytest.raises(reference.SweepError):
        reference.deck(structure, pair, header, netlists, 1.6)
    bare = tmp_path / "bare.sp"
    bare.write_text(header.read_text().replace(".param vdd=", "* vdd="))
    with pytest.raises(reference.SweepError):
        reference.deck(structure, pair, bare, netlists, VDD)
    with pytest.raises(reference.SweepError):
        reference.deck(dataclasses.replace(structure, victim="nand3_2"), pair, header, netlists, VDD)


def test_cache_key_ignores_where_the_included_files_are(tmp_path, header, netlists):
    structure = _structure()
    pair = _pair(structure)
    elsewhere = tmp_path / "bench"
    elsewhere.mkdir()
    copies = [Path(shutil.copy(path, elsewhere)) for path in netlists]
    other_header = Path(shutil.copy(header, elsewhere / "corner.sp"))
    ours = reference.deck(structure, pair, header, netlists, VDD)
    theirs = reference.deck(structure, pair, other_header, copies, VDD)
    assert ours != theirs
    assert spice.cache_key(ours, tmp_path) == spice.cache_key(theirs, elsewhere)
    changed = [path for path in copies if "inv_2" in path.name][0]
    changed.write_text(changed.read_text().replace("w=0.65", "w=0.7"))
    assert spice.cache_key(reference.deck(structure, pair, other_header, copies, VDD), elsewhere) != \
        spice.cache_key(ours, tmp_path)


# TRANSITION LEVELS

def _shares(tmp_path, structure, glitch, failure=0):
    """Transition shares that the deck's own block gives for a glitch at each node."""
    text = Path(reference.TEMPLATE).read_text()
    block = text[text.index("* TRANSITION LEVELS"):text.index("* QUIET VICTIM")]
    line_from, line_to = reference.rails(structure.victim_edge, VDD)
    sense = 1 if structure.case == "slow" else -1
    settings = [f"let vdd = {VDD}", f"let sense = {sense}", f"let edge = {reference.EDGE_FRACTION}",
                f"let line_from = {line_from}", f"let line_to = {line_to}", f"let glitch_near = {glitch[0]}",
                f"let glitch_far = {glitch[1]}", f"let noise_failure = {failure}",
                *(f"let {name} = 0" for name in ("near_start_level", "near_end_level", "far_start_level",
                                                  "far_end_level")),
                "let near_start_share = edge", "let near_end_share = 1 - edge", "let far_start_share = edge",
                "let far_end_share = 1 - edge"]
    deck = "\n".join(["* transition levels", "r1 a 0 1k", "v1 a 0 1", ".control", *settings, block, "op", ".endc",
                      ".end", ""])
    found = spice.values(spice.run(deck, tmp_path / "levels", "levels"))
    return {node: (spice.value(found, f"{node}_start_share"), spice.value(found, f"{node}_end_share"))
            for node in ("near", "far")}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_transition_end_moves_out_past_a_large_slow_glitch(tmp_path, edge):
    # 0.4 vdd is the glitch that puts vdd/2 + H on the 90 % point
    limit = 0.4 * VDD
    found = _shares(tmp_path, _structure(case="slow", victim_edge=edge), (limit - 0.01, limit + 0.09))
    assert found["near"] == pytest.approx((0.1, 0.9))
    assert found["far"] == pytest.approx((0.1, 0.5 + (limit + 0.09) / VDD))
    found = _shares(tmp_path, _structure(case="slow", victim_edge=edge), (limit + 0.09, limit - 0.01))
    assert found["near"] == pytest.approx((0.1, 0.5 + (limit + 0.09) / VDD))
    assert found["far"] == pytest.approx((0.1, 0.9))


def test_transition_start_moves_out_past_a_large_fast_glitch(tmp_path):
    limit = 0.4 * VDD
    found = _shares(tmp_path, _structure(case="fast"), (limit + 0.01, limit - 0.01))
    assert found["near"] == pytest.approx((0.5 - (limit + 0.01) / VDD, 0.9))
    assert found["far"] == pytest.approx((0.1, 0.9))


def test_transition_levels_stay_at_a_noise_failure(tmp_path):
    found = _shares(tmp_path, _structure(case="slow"), (0.5, VDD / 2 + 0.1), failure=1)
    assert found == {"near": pytest.approx((0.1, 0.9)), "far": pytest.approx((0.1, 0.9))}


def test_large_glitch_structure_keeps_its_extreme_inside_the_window(tmp_path, header, netlists):
    """An a21oi_2 victim held high through a PMOS stack: its glitch of about 0.74 V at the far end put the
    extreme at the window's edge while the transition ended at its 90 % point."""
    structure = structures.structure({
        "victim": "a21oi_2", "victim_pin": "A1", "side": {"A2": 1, "B1": 0}, "aggressor": "inv_2",
        "aggressor_pin": "A", "victim_edge": "rise", "case": "slow", "length_um": 400, "layer": "met1",
        "victim_ramp_ps": 100, "aggressor_ramp_ps": 200, "receiver": "inv_2"})
    result = reference.run(structure, kit.corner("tt"), tmp_path, header, netlists, spice.Cache(tmp_path / "cache"))
    assert result["status"] == "ok", result.get("reason")
    assert result["transition_shares"]["far"][1] > 0.9
    for node in ("near", "far"):
        assert result["window"][0] < result["alignment"][node] < result["window"][1]


# ONE WHOLE SESSION

def test_short_structure_end_to_end(tmp_path, header, netlists):
    structure = _structure()
    cache = spice.Cache(tmp_path / "cache")
    result = reference.run(structure, kit.corner("tt"), tmp_path, header, netlists, cache)
    assert result["status"] == "ok", result.get("reason")
    assert result["transients"] == 2 + reference.POINTS + 4 * reference.DEPTH
    low, high = result["window"]
    for node in ("near", "far"):
        assert result["worst"][node] > result["quiet"][node]
        assert low < result["alignment"][node] < high
        bracket = result["bracket"][node]
        assert bracket[1] - bracket[0] < 1.5 * reference.RESOLUTION
        assert bracket[0] - reference.RESOLUTION <= result["alignment"][node] <= bracket[1] + reference.RESOLUTION

    # Design review case: the victim line sits at vdd and the aggressor pulls it down, no undershoot below 0
    assert result["held_level"] == pytest.approx(VDD)
    for node in ("near", "far"):
        assert VDD / 2 < result["glitch_extreme"][node] < VDD
        assert result["glitch"][node] == pytest.approx(VDD - result["glitch_extreme"][node])

    assert (tmp_path / "tt" / "reference" / f"{structure.name}.json").exists()
    assert reference.run(structure, kit.corner("tt"), tmp_path, header, netlists, cache) == result


def test_mux_held_by_two_pmos_against_buf_8_is_a_noise_failure(tmp_path, header, netlists):
    """Design review R4: the session stops after its glitch run, with both heights and no delay."""
    structure = _structure("mux2i_1-A0-A11-S0-rise_buf_8_slow_met2_2000um_100ps_100ps")
    result = reference.run(structure, kit.corner("tt"), tmp_path, header, netlists, spice.Cache(tmp_path / "cache"))
    assert result["status"] == "noise_failure"
    assert result["transients"] == 2
    assert max(result["glitch"].values()) >= VDD / 2 and "worst" not in result
    assert all(f"{node} {height:.3f} V" in result["reason"] for node, height in result["glitch"].items())
