# ---------------------------------------------------------------------------
# test_drift.py: drift bench arithmetic and file handling
# ---------------------------------------------------------------------------
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import drift_post  # noqa: E402
from ring_post import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
GHZ = 1e9

# Two conditions, each (low, mid, high); step 0.2 GHz
NARROW = (2.80 * GHZ, 3.00 * GHZ, 3.30 * GHZ)
SHIFTED = (2.85 * GHZ, 3.10 * GHZ, 3.35 * GHZ)
STEP = 0.2 * GHZ


# ---------------------------------------------------------------------------
# Step, span and margin
# ---------------------------------------------------------------------------
def test_band_step_takes_larger_neighbour_both_orders():
    assert drift_post.band_step(3.0 * GHZ, [3.15 * GHZ, 2.8 * GHZ]) == pytest.approx(0.2 * GHZ)
    assert drift_post.band_step(3.0 * GHZ, [2.8 * GHZ, 3.15 * GHZ]) == pytest.approx(0.2 * GHZ)


def test_span_left_known_both_orders():
    # NARROW: min(0.3, 0.2) - 0.1 = 0.1 GHz of 3.0; SHIFTED: 0.15 of 3.1
    forward = drift_post.span_left({"a": NARROW, "b": SHIFTED}, STEP)
    backward = drift_post.span_left({"b": SHIFTED, "a": NARROW}, STEP)
    assert forward == pytest.approx(100 * 0.1 / 3.0)
    assert backward == pytest.approx(forward)


def test_margin_known_both_orders():
    # Calibrated in NARROW (mid 3.0), operated in SHIFTED (low 2.85):
    # 3.0 - 0.1 - 2.85 = 0.05 GHz, the smallest room of all pairs.
    forward = drift_post.margin({"a": NARROW, "b": SHIFTED}, STEP, 3.0 * GHZ)
    backward = drift_post.margin({"b": SHIFTED, "a": NARROW}, STEP, 3.0 * GHZ)
    assert forward == pytest.approx(100 * 0.05 / 3.0)
    assert backward == pytest.approx(forward)


def test_margin_catches_full_step_and_sign():
    # A full step in place of half would give -0.05 GHz, not +0.05.
    assert drift_post.margin({"a": NARROW, "b": SHIFTED}, 2 * STEP, 3.0 * GHZ) == pytest.approx(
        100 * -0.05 / 3.0)
    # Moving the operating range up by 0.2 GHz leaves the calibration short at the bottom.
    raised = tuple(value + 0.2 * GHZ for value in SHIFTED)
    assert drift_post.margin({"a": NARROW, "b": raised}, STEP, 3.0 * GHZ) < 0


def test_spread_known_both_orders():
    assert drift_post.spread_pct([2.9 * GHZ, 3.1 * GHZ, 3.0 * GHZ], 3.0 * GHZ) == pytest.approx(100 * 0.2 / 3.0)
    assert drift_post.spread_pct([3.1 * GHZ, 2.9 * GHZ], 3.0 * GHZ) == pytest.approx(100 * 0.2 / 3.0)


def test_bad_arithmetic_input_raises():
    with pytest.raises(MeasureError):
        drift_post.band_step(3.0 * GHZ, [])
    with pytest.raises(MeasureError):
        drift_post.span_left({"a": (3.0 * GHZ, 2.9 * GHZ, 3.3 * GHZ)}, STEP)
    with pytest.raises(MeasureError):
        drift_post.span_left({}, STEP)
    with pytest.raises(MeasureError):
        drift_post.margin({"a": NARROW}, STEP, 0)
    with pytest.raises(MeasureError):
        drift_post.spread_pct([3.0 * GHZ], 3.0 * GHZ)


def test_nearest_band_known_both_orders():
    vmid = {0: 3.40 * GHZ, 1: 3.10 * GHZ, 2: 2.85 * GHZ}
    assert drift_post.nearest_band(vmid, 3.0 * GHZ) == 1
    assert drift_post.nearest_band(dict(reversed(list(vmid.items()))), 3.0 * GHZ) == 1
    # 3.125 GHz lies 0.025 from band 1 and 0.275 from band 0
    assert drift_post.nearest_band(vmid, 3.125 * GHZ) == 1
    assert drift_post.nearest_band(vmid, 3.3 * GHZ) == 0


def test_loop_bands_keep_band_7_and_the_loop_choice():
    # N = 24 (3.0 GHz) nearest band 2, N = 25 (3.125 GHz) nearest band 1
    vmid = {band: (3.45 - 0.25 * band) * GHZ for band in range(12)}
    assert drift_post.loop_bands(vmid) == [1, 2, 7]
    # a factor of 2 in the reference would pick band 0 or band 8
    assert drift_post.nearest_band(vmid, 2 * 24 * drift_post.REFERENCE) == 0
    assert drift_post.nearest_band(vmid, 24 * drift_post.REFERENCE / 2) == 8


def test_band_choice_bad_input_raises():
    with pytest.raises(MeasureError):
        drift_post.nearest_band({}, 3.0 * GHZ)
    with pytest.raises(MeasureError):
        drift_post.nearest_band({0: 3.0 * GHZ, 1: -1.0}, 3.0 * GHZ)
    with pytest.raises(MeasureError):
        drift_post.nearest_band({0: 3.0 * GHZ}, 0)


def test_neighbours_at_the_ends():
    assert drift_post.neighbours(0) == [1]
    assert drift_post.neighbours(7) == [6, 8]
    assert drift_post.neighbours(15) == [14]


def test_corner_temperature():
    assert drift_post.corner_temperature(3.3) == 27
    assert drift_post.corner_temperature(3.135) == 125
    assert drift_post.corner_temperature(3.465) == -40
    with pytest.raises(MeasureError):
        drift_post.corner_temperature(2.5)


# ---------------------------------------------------------------------------
# Whole post script on written runs
# ---------------------------------------------------------------------------
def write_sine(path, freq, vctrl=1.5, length=16e-9, steps=50):
    time = np.arange(0, length, 1 / (freq * steps))
    signal = 0.3 * np.sin(2 * np.pi * freq * time + 0.2)
    np.savetxt(path, np.column_stack([time, signal, np.full_like(time, vctrl)]))


def band_folder(folder, band, scale=1.0, shift=0.0, hot_cold=125):
    """Grid and neighbour runs of one band, every condition alike except hot_cold at 3.465 V.

    scale multiplies every frequency, and shift moves that one condition up.
    """
    stem = drift_post.prefix(band)
    for temperature in (-40, 27, 125):
        for supply in (3.135, 3.465):
            offset = shift if temperature == hot_cold and supply == 3.465 else 0.0
            for point, freq in (("low", 2.8e9), ("mid", 3.0e9), ("high", 3.3e9)):
                write_sine(folder / f"{stem}_t{temperature}_s{supply}_{point}.data", scale * freq + offset)
    for supply in (3.135, 3.465):
        offset = shift if supply == 3.465 else 0.0
        for other in drift_post.neighbours(band):
            freq = 3.2e9 if other < band else 2.8e9
            write_sine(folder / f"{stem}_band{other}_s{supply}.data", scale * freq + offset)


def selection_folder(folder, vmid, supply=3.135):
    for band, freq in vmid.items():
        write_sine(folder / f"drift_select{band}.data", freq)


def slow_corner_folder(folder, shift=0.0):
    """Runs of the slow corner with band 7 nearest both loop targets."""
    band_folder(folder, 7, shift=shift)
    for supply in (3.135, 3.465):
        write_sine(folder / f"drift_share_t125_s{supply}.data", 3.0e9 if supply == 3.135 else 3.06e9)
    selection_folder(folder, {band: 3.05e9 + 0.25e9 * (7 - band) for band in range(16)})


def run_post(folder, supply="3.135"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD33=supply)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "drift_post.py"), "--no-run"],
                          env=env, capture_output=True, text=True)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_post_known_answer(tmp_path):
    slow_corner_folder(tmp_path, shift=0.05e9)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # Step 0.2 GHz. Room at calibration is 0.1 GHz in every condition, least
    # as a share in the shifted one (of 3.05). Calibrated elsewhere (mid 3.0)
    # and operated there (low 2.85), 3.0 - 0.1 - 2.85 = 0.05 GHz is left.
    assert values["step_pct"] == pytest.approx(100 * 0.2 / 3.0, rel=2e-3)
    assert values["span_left_pct"] == pytest.approx(100 * 0.1 / 3.05, rel=2e-3)
    assert values["margin_pct"] == pytest.approx(100 * 0.05 / 3.0, rel=5e-3)
    assert values["drift_pct"] == pytest.approx(100 * (0.1 / 3.05 - 0.05 / 3.0), rel=1e-2)
    assert values["supply_share_pct"] == pytest.approx(2.0, rel=5e-3)
    assert values["temperature_share_pct"] == pytest.approx(0.0, abs=1e-3)


def test_post_judges_the_loop_band(tmp_path):
    # Band 1 (3.07 GHz at vmid) is nearest 3.0 and 3.125 GHz. Its calibration room is the same
    # 0.1 GHz, but its hot condition at 3.465 V sits 0.08 GHz higher, so it
    # keeps 0.02 GHz of 3.0 against band 7's 0.05 GHz.
    slow_corner_folder(tmp_path, shift=0.05e9)
    selection_folder(tmp_path, {band: 3.07e9 - 0.15e9 * (band - 1) for band in range(16)})
    band_folder(tmp_path, 1, shift=0.08e9)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["band_n24"] == 1
    assert values["band_n25"] == 1
    assert values["band7_margin_pct"] == pytest.approx(100 * 0.05 / 3.0, rel=5e-3)
    assert values["band1_margin_pct"] == pytest.approx(100 * 0.02 / 3.0, rel=1e-2)
    assert values["margin_pct"] == pytest.approx(values["band1_margin_pct"])
    # band 7's own figures stay as they were
    assert values["span_left_pct"] == pytest.approx(100 * 0.1 / 3.05, rel=2e-3)
    assert values["step_pct"] == pytest.approx(100 * 0.2 / 3.0, rel=2e-3)


def test_post_worst_band_in_either_order(tmp_path):
    # The loop's band keeps more room than band 7 here, so band 7 sets the margin.
    slow_corner_folder(tmp_path, shift=0.08e9)
    selection_folder(tmp_path, {band: 3.07e9 - 0.15e9 * (band - 1) for band in range(16)})
    band_folder(tmp_path, 1, shift=0.05e9)
    values = figures(run_post(tmp_path).stdout)
    assert values["margin_pct"] == pytest.approx(values["band7_margin_pct"])
    assert values["band7_margin_pct"] < values["band1_margin_pct"]


@pytest.mark.parametrize("loop_band, name", [
    (True, "drift_b1_t-40_s3.135_low.data"),
    (False, "drift_select0.data"),
    (False, "drift_t-40_s3.465_high.data"),
])
def test_post_missing_run_fails(tmp_path, loop_band, name):
    slow_corner_folder(tmp_path)
    if loop_band:
        selection_folder(tmp_path, {band: 3.07e9 - 0.15e9 * (band - 1) for band in range(16)})
        band_folder(tmp_path, 1)
    (tmp_path / name).unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_post_garbled_run_fails(tmp_path):
    slow_corner_folder(tmp_path)
    (tmp_path / "drift_band6_s3.135.data").write_text((CASES / "drift_garbled.data").read_text())
    assert run_post(tmp_path).returncode != 0


def test_post_unknown_corner_fails(tmp_path):
    slow_corner_folder(tmp_path)
    assert run_post(tmp_path, supply="2.5").returncode != 0
    assert run_post(tmp_path, supply="").returncode != 0


# ---------------------------------------------------------------------------
# Run plan
# ---------------------------------------------------------------------------
def test_band_plan_and_selection():
    runs = drift_post.band_plan(3.135, 1)
    # grid 18, neighbours 0 and 2 at both supplies
    assert len(runs) == 22
    stems = {run[0]: run for run in runs}
    assert stems["drift_b1_t-40_s3.465_high"][1:] == (-40, 3.465, pytest.approx(3.465 - 0.9), 1)
    assert stems["drift_b1_band0_s3.135"][1:] == (125, 3.135, pytest.approx(0.47 * 3.135), 0)
    assert len(drift_post.band_plan(3.465, 0)) == 20
    selection = drift_post.selection_plan(3.3)
    assert [run[4] for run in selection] == list(range(16))
    assert all(run[1:4] == (27, 3.3, pytest.approx(0.47 * 3.3)) for run in selection)


def test_plan_typical_and_slow():
    typical = drift_post.plan(3.3)
    slow = drift_post.plan(3.135)
    # grid 18, neighbours 4, shares 3 + 2 at tt and 2 elsewhere
    assert len(typical) == 27
    assert len(slow) == 24
    stems = {run[0]: run for run in slow}
    assert stems["drift_t125_s3.465_mid"][3] == pytest.approx(0.47 * 3.465)
    assert stems["drift_t-40_s3.135_high"][3] == pytest.approx(3.135 - 0.9)
    assert stems["drift_band8_s3.465"][1:] == (125, 3.465, pytest.approx(0.47 * 3.465), 8)
    # the supply share holds vctrl at the corner's own vmid
    assert stems["drift_share_t125_s3.465"][3] == pytest.approx(0.47 * 3.135)
    assert len({run[0] for run in typical}) == len(typical)


def test_batch_writes_every_run():
    runs = drift_post.plan(3.465)[:2]
    text = drift_post.batch(runs)
    assert text.count("tran ") == 2
    assert "option temp = -40" in text
    assert f"wrdata {runs[1][0]}.data" in text
    assert text.rstrip().endswith(".end")
    assert f"{drift_post.STOP} 0" in text


def test_slow_corner_keeps_long_runs(tmp_path, monkeypatch):
    (tmp_path / "run.sp").write_text("* title\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    decks = []
    monkeypatch.setattr(drift_post.spicerun, "run", lambda deck, name, folder: decks.append(deck))
    monkeypatch.setattr(drift_post, "select", lambda folder, nominal: {7: 3.0e9, 1: 3.1e9})
    drift_post.run_all(tmp_path, 3.135)
    assert decks and all(f"{drift_post.SLOW_STOP} 0" in deck for deck in decks)
    decks.clear()
    drift_post.run_all(tmp_path, 3.465)
    assert decks and all(f"{drift_post.STOP} 0" in deck and "16n" not in deck for deck in decks)


def test_run_all_adds_the_loop_bands(tmp_path, monkeypatch):
    (tmp_path / "run.sp").write_text("* title\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    decks = []
    monkeypatch.setattr(drift_post.spicerun, "run", lambda deck, name, folder: decks.append((name, deck)))
    monkeypatch.setattr(drift_post, "select", lambda folder, nominal: {7: 3.0e9, 1: 3.1e9})
    drift_post.run_all(tmp_path, 3.135)
    text = "".join(deck for _, deck in decks)
    assert text.count("tran ") == 24 + 16 + 22
    assert "wrdata drift_select15.data" in text
    assert "wrdata drift_b1_t125_s3.465_mid.data" in text
    assert any(name.startswith("drift_bands") for name, _ in decks)
