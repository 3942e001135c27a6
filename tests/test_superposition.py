import math

import numpy as np
import pytest

from zelign import kit, spice, superposition
from zelign.kit import interconnect
from zelign.superposition import Case, SuperpositionError

VDD = 1.8


def _pulse(height, peak=500e-12, width=80e-12):
    times = np.sort(np.concatenate([np.linspace(0, 2e-9, 1500), [peak + 0.37e-12]]))
    return times, height * np.exp(-((times - peak) / width) ** 2)


def _write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows))
    return path


# NOISE HEIGHT AND RAMP SLOPE

@pytest.mark.parametrize("height", [0.3, -0.3])
def test_noise_peak_of_a_known_pulse_in_both_signs(height):
    times, values = _pulse(height)
    found, at = superposition.noise_peak(times, values)
    assert found == pytest.approx(height, rel=1e-4)
    assert at == pytest.approx(500e-12, abs=0.05e-12)


def test_noise_peak_fails_on_a_pulse_that_does_not_return_to_zero():
    times, values = _pulse(0.3)
    with pytest.raises(SuperpositionError, match="ends at"):
        superposition.noise_peak(times, values + 0.01 * (times > 1e-9))


def test_noise_peak_fails_on_a_flat_waveform():
    with pytest.raises(SuperpositionError, match="zero throughout"):
        superposition.noise_peak(np.linspace(0, 1e-9, 100), np.zeros(100))


def test_ramp_slope_and_start_of_a_known_ramp():
    times = np.linspace(0, 1e-9, 1001)
    values = np.interp(times, [200e-12, 500e-12], [0.0, VDD])
    slope, start = superposition.ramp_slope(times, values, VDD)
    assert slope == pytest.approx(VDD / 300e-12, rel=1e-6)
    assert start == pytest.approx(200e-12, abs=1e-15)


def test_ramp_slope_fails_on_a_curved_edge():
    times = np.linspace(0, 3e-9, 3001)
    values = VDD * (1 - np.exp(-np.clip(times - 100e-12, 0, None) / 300e-12))
    values[-1] = VDD
    with pytest.raises(SuperpositionError, match="not straight"):
        superposition.ramp_slope(times, values, VDD)


def test_ramp_slope_fails_on_a_falling_edge():
    times = np.linspace(0, 1e-9, 1001)
    with pytest.raises(SuperpositionError, match="not 0 to"):
        superposition.ramp_slope(times, np.interp(times, [200e-12, 500e-12], [VDD, 0.0]), VDD)


def test_read_waveforms_gives_the_columns(tmp_path):
    rows = [(index * 1e-12, index * 1e-3, -index * 1e-3) for index in range(30)]
    found = superposition.read_waveforms(_write(tmp_path / "wave.txt", ["time", "v(vn)", "v(vf)"], rows))
    assert found["v(vf)"][5] == pytest.approx(-5e-3)


@pytest.mark.parametrize("damage", ["missing", "text", "short_row", "time_back", "few", "no_header"])
def test_read_waveforms_fails_on_a_missing_or_garbled_file(tmp_path, damage):
    rows = [[index * 1e-12, index * 1e-3] for index in range(30)]
    header = ["time", "v(vn)"]
    path = tmp_path / "wave.txt"
    if damage != "missing":
        if damage == "time_back":
            rows[10][0] = rows[9][0]
        if damage == "few":
            rows = rows[:5]
        text = _write(path, header, rows).read_text().splitlines()
        if damage == "text":
            text[7] = "1e-12 nan?"
        if damage == "short_row":
            text[7] = text[7].split()[0]
        if damage == "no_header":
            text = text[1:]
        path.write_text("\n".join(text))
    with pytest.raises(SuperpositionError):
        superposition.read_waveforms(path)


# THEOREM, BOUND AND PICKS

def test_theorem_delay_counts_a_negative_height_against_the_victim():
    slope = VDD / 200e-12
    assert superposition.theorem_delay(VDD, -0.3, slope) == pytest.approx(1.2 / slope)
    assert superposition.theorem_delay(VDD, 0.3, slope) == pytest.approx(0.6 / slope)


def test_inside_the_hypothesis_just_either_side_of_the_ramp_end():
    assert superposition.inside(VDD, -0.899)
    assert not superposition.inside(VDD, -0.901)
    assert superposition.inside(VDD, 0.899)
    assert not superposition.inside(VDD, 0.901)


def test_error_ratio_just_past_one_percent_and_just_past_one_picosecond():
    assert superposition.error_ratio(303.1e-12, 300e-12) > 1
    assert superposition.error_ratio(302.9e-12, 300e-12) < 1
    assert superposition.error_ratio(51.01e-12, 50e-12) > 1
    assert superposition.error_ratio(50.99e-12, 50e-12) < 1


def test_error_ratio_fails_on_a_value_that_is_not_finite():
    with pytest.raises(SuperpositionError):
        superposition.error_ratio(float("nan"), 300e-12)


def test_level_time_first_and_last_of_a_double_crossing():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 2.0])
    assert superposition.level_time(times, values, 0.5, "first") == pytest.approx(0.5)
    assert superposition.level_time(times, values, 0.5, "last") == pytest.approx(2.5)
    with pytest.raises(SuperpositionError, match="does not cross"):
        superposition.level_time(times, values, 3.0, "last")


def test_a_corollary_case_needs_two_aggressors():
    with pytest.raises(SuperpositionError, match="takes 2"):
        Case("corollary", 400, 100, (100,), False)


# SWEEP LOG

def _sweep_log(shifts, near, transients=None):
    lines = []
    for shift, value in zip(shifts, near):
        lines += [f"sweep_shift = {shift:.10e}", f"sweep_near = {value:.10e}"]
    lines.append(f"transients = {len(shifts) if transients is None else transients}")
    return "\n".join(lines)


def test_parse_sweep_reads_each_crossing():
    shifts = [1e-10, 2e-10, 3e-10]
    found = superposition.parse_sweep(_sweep_log(shifts, [4e-10, 5e-10, 4.5e-10]), shifts, ("near",))
    assert found["near"] == pytest.approx([4e-10, 5e-10, 4.5e-10])


@pytest.mark.parametrize("damage", ["truncated", "count", "error"])
def test_parse_sweep_fails_on_a_damaged_log(damage):
    shifts = [1e-10, 2e-10, 3e-10]
    text = _sweep_log(shifts, [4e-10, 5e-10, 4.5e-10], transients=2 if damage == "count" else None)
    if damage == "truncated":
        text = "\n".join(text.splitlines()[:4])
    if damage == "error":
        text += "\nError: measure  m_near  (WHEN) : out of interval"
    with pytest.raises(SuperpositionError):
        superposition.parse_sweep(text, shifts, ("near",))


# FIGURES

def test_figures_give_no_ratio_for_a_check_with_a_failed_case():
    ok = {"check": "theorem1", "status": "ok",
          "nodes": {"near": {"status": "ok", "ratio": 0.4}, "far": {"status": "outside"}}}
    other = {"check": "theorem1", "status": "ok", "nodes": {"near": {"status": "ok", "ratio": 0.7}}}
    failed = {"check": "corollary", "status": "failed", "nodes": {}}
    found = superposition.figures([ok, other, failed, {**ok, "check": "corollary"}])
    assert found["theorem1"] == {"cases": 2, "failed": 0, "judged": 2, "outside": 1, "ratio": 0.7}
    assert superposition.figures([other, ok])["theorem1"]["ratio"] == 0.7
    assert "ratio" not in found["corollary"]
    assert "ratio" not in found["inverse_form"]


# A CASE WORKED BY HAND

def test_theorem_on_a_lumped_network_against_the_hand_calculation(tmp_path):
    """One segment with a negligible wire resistance, the aggressor line driven straight by its source.

    The victim node then obeys C dv/dt = Cc k - v/R_V during the aggressor ramp of slope k, so the
    noise peaks at the end of the ramp with H = R_V Cc k (1 - exp(-t_A/tau)), tau = R_V (Cc + Cg).
    """
    cc, cg, hold, aggressor_ramp, victim_ramp = 50e-15, 50e-15, 2100.0, 100e-12, 300e-12
    line = kit.Line("met2", 0.14, 0.14, 1e-9, cg / 100, cc / 100)
    pair = interconnect.build_pair(100, line, segments=1)
    case = Case("theorem1", 100, victim_ramp * 1e12, (aggressor_ramp * 1e12,), False, victim_ohm=hold,
                aggressor_ohms=(1e-3,))
    tau = hold * (cc + cg)
    height = -hold * cc * VDD / aggressor_ramp * (1 - math.exp(-aggressor_ramp / tau))
    delay = (VDD / 2 - height) / (VDD / victim_ramp)
    assert height == pytest.approx(-0.7160, abs=1e-4)
    assert delay == pytest.approx(269.34e-12, abs=0.01e-12)

    result = superposition.run_case(case, pair, VDD, tmp_path / "run", spice.Cache(tmp_path / "cache"))
    assert result["status"] == "ok", result["reason"]
    for node in ("near", "far"):
        found = result["nodes"][node]
        assert found["height"] == pytest.approx(height, rel=5e-3)
        assert found["predicted"] == pytest.approx(delay, rel=5e-3)
        assert found["swept"] == pytest.approx(delay, rel=5e-3)
