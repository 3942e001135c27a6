from pathlib import Path

import numpy as np
import pytest

from zelign import devices, kit, reference, regions, spice, structures
from zelign.kit import interconnect

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
VDD = 1.8
HALF = VDD / 2
SLOW = {"victim": "inv_2", "victim_pin": "A", "aggressor": "inv_2", "aggressor_pin": "A", "victim_edge": "fall",
        "case": "slow", "length_um": 400, "layer": "met2", "victim_ramp_ps": 100, "aggressor_ramp_ps": 100,
        "receiver": "inv_2"}

# Ramp of 400 samples from sample 200, triangle of 0.36 V rising over 100 samples and falling over 150
RAMP_START, RAMP_SAMPLES, HEIGHT = 200, 400, 0.36


def _ramp(rising):
    progress = np.clip((np.arange(1000) - RAMP_START) / RAMP_SAMPLES, 0.0, 1.0)
    return VDD * progress if rising else VDD * (1 - progress)


def _triangle(rising):
    shape = np.concatenate([np.zeros(50), np.linspace(0, 1, 101), np.linspace(1, 0, 151)[1:], np.zeros(100)])
    return -HEIGHT * shape if rising else HEIGHT * shape


# SUPERPOSED SWEEP

@pytest.mark.parametrize("rising", [True, False])
def test_sweep_peaks_where_the_ramp_reaches_half_plus_the_height(rising):
    victim, noise = _ramp(rising), _triangle(rising)
    final = VDD if rising else 0.0
    shifts = regions.window(victim, noise, VDD - final, final, HALF)
    best, crossing = regions.worst(victim, noise, HALF, rising, shifts)

    # VDD/2 + 0.36 V is 70 % of the ramp, reached 280 samples after its start, where the peak (sample 150) lands
    assert crossing == pytest.approx(RAMP_START + 0.7 * RAMP_SAMPLES, abs=1e-6)
    assert shifts[best] == RAMP_START + 0.7 * RAMP_SAMPLES - 150
    assert regions.last_crossings(victim, np.zeros(1), HALF, rising, [0])[0] == pytest.approx(RAMP_START + 200)


@pytest.mark.parametrize("side, edge", [("before", "last"), ("after", "first")])
def test_sweep_with_its_extreme_at_the_window_edge_fails(side, edge):
    peak = RAMP_START + 0.7 * RAMP_SAMPLES - 150
    shifts = np.arange(peak - 200, peak - 20) if side == "before" else np.arange(peak + 20, peak + 200)
    with pytest.raises(regions.RegionError, match=f"window's {edge}"):
        regions.worst(_ramp(True), _triangle(True), HALF, True, shifts)


def test_window_runs_into_the_tail_where_the_noise_nearly_reaches_half():
    # VDD/2 + 0.89 V is 99.4 % of the swing, past the 99 % end of the edge, at 200 + 500 ln(1.8/0.01) samples
    victim = VDD * (1 - np.exp(-np.clip(np.arange(6000) - 200.0, 0, None) / 500))
    noise = -0.89 * np.abs(_triangle(True)) / HEIGHT
    shifts = regions.window(victim, noise, 0.0, VDD, HALF)
    best, crossing = regions.worst(victim, noise, HALF, True, shifts)
    assert crossing == pytest.approx(200 + 500 * np.log(VDD / 0.01), abs=1.0)


def test_noise_that_reaches_half_from_the_settled_victim_has_no_result():
    victim = _ramp(True)
    with pytest.raises(regions.NoiseFailure, match="no bound"):
        regions.last_crossings(victim, -1.0 * np.abs(_triangle(True)) / HEIGHT, HALF, True, [0, 1, 2])


# REGION B

@pytest.mark.parametrize("rising", [True, False])
def test_region_b_moments_of_a_driving_point(rising):
    tau = 100e-12
    times = np.concatenate([[0.0], np.geomspace(1e-15, 8 * tau, 4000)])
    settling = 1 - np.exp(-times / tau)

    # A Miller kick the wrong way first, which no share may pick
    kick = 0.05 * np.exp(-times / (tau / 50)) * np.sin(np.pi * np.clip(times / (tau / 10), 0, 1))
    values = VDD * settling - kick if rising else VDD * (1 - settling) + kick
    start, end = (0.0, VDD) if rising else (VDD, 0.0)
    found = regions.passing(times, values, start, end, [0.2, 0.5, 0.8])
    assert found == pytest.approx([-tau * np.log(1 - share) for share in (0.2, 0.5, 0.8)], rel=1e-3)


def test_a_driving_point_short_of_its_share_fails():
    times = np.linspace(0, 1e-9, 100)
    with pytest.raises(regions.RegionError, match="80 %"):
        regions.passing(times, np.linspace(0, 0.7 * VDD, 100), 0.0, VDD, [0.2, 0.8])


# WAVEFORM FILES

HEADER = " time              v(vin)            v(vn)             v(vf)\n"
ROWS = "".join(f" {k * 1e-12:.10e}  {0.0:.10e}  {1.8:.10e}  {1.8:.10e}\n" for k in range(20))


@pytest.mark.parametrize("text, message", [
    (None, "does not exist"),
    ("", "header"),
    (HEADER.replace("v(vf)", "v(af)") + ROWS, "header"),
    (HEADER + ROWS + " 2.0e-11  0.0  1.8  nan-ish\n", "cannot read"),
    (HEADER + ROWS + " 2.0e-11  0.0  1.8\n", "expected 4"),
    (HEADER + ROWS + " 2.0e-11  0.0  1.8  inf\n", "expected 4"),
    (HEADER + ROWS[:200], "cannot read|expected 4|rows"),
    (HEADER + ROWS + ROWS, "increase"),
])
def test_missing_or_garbled_wave_file_fails(tmp_path, text, message):
    path = tmp_path / "victim1"
    if text is not None:
        path.write_text(text)
    with pytest.raises(regions.RegionError, match=message):
        regions.read_waves(path, ["v(vin)", "v(vn)", "v(vf)"])


def test_whole_wave_file_reads(tmp_path):
    path = tmp_path / "victim1"
    path.write_text(HEADER + ROWS)
    columns = regions.read_waves(path, ["v(vin)", "v(vn)", "v(vf)"])
    assert columns["time"][-1] == pytest.approx(19e-12)
    assert set(columns["v(vf)"]) == {1.8}


# STRUCTURES

@pytest.mark.parametrize("changes", [{"case": "fast"}, {"victim": "buf_8"}])
def test_fast_or_foreign_structure_is_refused(changes):
    one = structures.structure({**SLOW, **changes})
    with pytest.raises(regions.RegionError, match="fast|buf_8"):
        regions.run(one, None, None, None, None, None, None, None)


@pytest.mark.parametrize("edge, held, final", [("fall", "0", "0"), ("rise", "vpwr", "vpwr")])
def test_decks_replace_one_driver_each(tmp_path, edge, held, final):
    netlists = sorted(EXTRACTED.glob("sky130_fd_sc_hd__*.spice"))
    assert netlists, f"no extracted netlists in {EXTRACTED}; run signoff extract signoff/zelign.toml"
    header = tmp_path / "header.sp"
    header.write_text(kit.header(kit.corner("tt"), VDD, 25))
    one = structures.structure({**SLOW, "victim_edge": edge})
    pair = interconnect.build_pair(one.length_um, kit.line_data(one.layer, "nom"))

    victim = regions.deck(one, pair, header, netlists, VDD, "victim", [700.0], 2e-9)
    assert f"Raggressor an {held} 7.000000e+02" in victim
    assert "Xvictim vin" in victim and "Xaggressor " not in victim
    assert "wrdata victim$&run v(vin) v(vn) v(vf)" in victim

    noise = regions.deck(one, pair, header, netlists, VDD, "noise", [2000.0, 15000.0], 9e-9)
    assert f"Rvictim vn {final} 2.000000e+03" in noise
    assert "Xaggressor ain" in noise and "Xvictim " not in noise
    assert "foreach resistance 2.000000e+03 1.500000e+04" in noise


# AGAINST A SECOND SIMULATION

def test_region_runs_agree_with_the_reference_session(tmp_path, built):
    """Circuit 1 against the reference's quiet delay, and the noise of region C against its glitch.

    The reference holds the victim at its final rail by the real driver, and region C is that
    driver's holding resistance there, so only the driver's nonlinearity parts them.
    """
    netlists = sorted(EXTRACTED.glob("sky130_fd_sc_hd__*.spice"))
    assert netlists, f"no extracted netlists in {EXTRACTED}; run signoff extract signoff/zelign.toml"
    header = tmp_path / "header.sp"
    header.write_text(kit.header(kit.corner("tt"), VDD, 25))
    one = structures.structure(SLOW)
    corner = kit.corner("tt")
    cache = spice.Cache(tmp_path / "cache")
    measured = reference.run(one, corner, tmp_path, header, netlists, cache)
    assert measured["status"] == "ok", measured.get("reason")
    models = {device: devices.load(corner, device, built[0]) for device in devices.USED}

    found = regions.run(one, corner, tmp_path, header, netlists, measured, models, cache)
    assert found["status"] == "ok", found["reason"]
    for node in regions.NODES:
        assert found["quiet"][node] == pytest.approx(measured["quiet"][node], rel=0.01)
        assert found["regions"]["C"]["glitch"][node] == pytest.approx(measured["glitch"][node], rel=0.2)
        assert all(region["error_pct"][node] is not None for region in found["regions"].values())
