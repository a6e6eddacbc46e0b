# ---------------------------------------------------------------------------
# test_model_blocks.py: block measurements of the model bench
# ---------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks
from model.blocks import MeasureError
from model.filter import LoopFilter

CASES = ROOT / "tests" / "cases"


def sine(frequency, stop=11e-9, step=2e-12, amplitude=0.3, decay=0.0):
    time = np.arange(0, stop, step)
    return time, amplitude * np.exp(-decay * time) * np.sin(2 * np.pi * frequency * time)


# ---------------------------------------------------------------------------
# Ring frequency
# ---------------------------------------------------------------------------
def test_ring_frequency_known_answer():
    time, swing = sine(3.0e9)
    assert blocks.ring_frequency(time, swing, 6.5e-9) == pytest.approx(3.0e9, rel=1e-4)


def test_ring_frequency_counts_rising_edges_only():
    # a square wave at 2.5 GHz gives 2.5 GHz, not twice that
    time = np.arange(0, 11e-9, 1e-12)
    swing = 0.3 * np.sign(np.sin(2 * np.pi * 2.5e9 * time + 0.1))
    assert blocks.ring_frequency(time, swing, 6.5e-9) == pytest.approx(2.5e9, rel=1e-3)


def test_ring_that_decays_fails():
    time, swing = sine(3.0e9, decay=2e8)
    with pytest.raises(MeasureError, match="decays|below"):
        blocks.ring_frequency(time, swing, 6.5e-9)


def test_ring_without_swing_fails():
    # 60 mV peak to peak, below the 0.1 V of a running ring
    time, swing = sine(3.0e9, amplitude=0.03)
    with pytest.raises(blocks.NoOscillation, match="below"):
        blocks.ring_frequency(time, swing, 6.5e-9)


def test_ring_with_a_small_real_swing_runs():
    time, swing = sine(3.0e9, amplitude=0.066)
    assert blocks.ring_frequency(time, swing, 6.5e-9) == pytest.approx(3.0e9, rel=1e-4)


def test_swing_known_answer_and_decay():
    time, swing = sine(3.0e9, amplitude=0.3)
    assert blocks.swing(time, swing, 6.5e-9) == pytest.approx(0.6, rel=1e-3)
    time, swing = sine(3.0e9, amplitude=0.3, decay=2e8)
    # the last third of the window, 9.5 to 11 ns, sets it
    assert blocks.swing(time, swing, 6.5e-9) == pytest.approx(0.6 * np.exp(-2e8 * 9.6e-9), rel=0.05)


def test_ring_record_garbled_fails():
    with pytest.raises(MeasureError, match="garbled"):
        blocks.read_table(CASES / "model_ring_garbled.txt", 2)


def test_ring_record_with_nan_fails():
    time, swing = sine(3.0e9)
    swing[3000] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        blocks.ring_frequency(time, swing, 6.5e-9)


def test_missing_run_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="not written"):
        blocks.read_table(tmp_path / "ring.txt", 2)


def test_run_output_with_wrong_columns_fails():
    with pytest.raises(MeasureError, match="columns"):
        blocks.read_table(CASES / "model_lpf_ac.txt", 3)


def test_ring_record_empty_window_fails():
    time, swing = sine(3.0e9, stop=5e-9)
    with pytest.raises(MeasureError, match="no samples"):
        blocks.ring_frequency(time, swing, 6.5e-9)


# ---------------------------------------------------------------------------
# Pump
# ---------------------------------------------------------------------------
def pump_record(charges, period=8e-9, first=4e-9, width=0.5e-9, step=10e-12):
    """Current pulses of the given charges, one a cycle, centred on each edge."""
    time = np.arange(0, first + len(charges) * period, step)
    current = np.zeros_like(time)
    for index, charge in enumerate(charges):
        centre = first + index * period
        inside = (time >= centre) & (time < centre + width)
        current[inside] = charge / width
    return time, current


def test_cycle_charges_known_answer_and_sign():
    expected = [-80e-15, 0.0, 25e-15, 100e-15]
    time, current = pump_record(expected)
    charges = blocks.cycle_charges(time, current, 4e-9, 8e-9, 4)
    assert charges == pytest.approx(expected, abs=1e-15)


def test_cycle_charges_outside_record_fails():
    time, current = pump_record([1e-15] * 3)
    with pytest.raises(MeasureError, match="outside"):
        blocks.cycle_charges(time, current, 4e-9, 8e-9, 5)


def test_unit_current_known_answer():
    assert blocks.unit_current(16, 100.0e-6, 48, 300.0e-6) == pytest.approx(6.25e-6)


def test_unit_current_in_either_order():
    assert blocks.unit_current(48, 300.0e-6, 16, 100.0e-6) == pytest.approx(6.25e-6)


def test_unit_current_that_falls_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        blocks.unit_current(16, 300.0e-6, 48, 100.0e-6)


def law(kink=0.0, offset=1e-15, slope=237.5e-6):
    errors = np.linspace(-1.5e-9, 1.5e-9, 61)
    charges = slope * errors + offset + kink * np.maximum(0.0, 0.1e-9 - np.abs(errors)) * np.sign(errors)
    return blocks.PumpLaw(38, errors, charges, 6.25e-6)


def test_pump_law_slope_and_code_scaling():
    pump = law()
    assert pump.slope == pytest.approx(237.5e-6, rel=1e-6)
    assert pump.current(38) == pytest.approx(237.5e-6, rel=1e-6)
    assert pump.current(19) == pytest.approx(237.5e-6 - 19 * 6.25e-6, rel=1e-6)
    assert pump.charge(38, 1e-9) == pytest.approx(238.5e-15, rel=1e-6)
    assert pump.charge(38, -1e-9) == pytest.approx(-236.5e-15, rel=1e-6)


def test_pump_law_residual_held_beyond_the_table():
    pump = law()
    assert pump.residual(5e-9) == pytest.approx(pump.residual(1.5e-9))
    assert pump.charge(38, 3e-9) == pytest.approx(237.5e-6 * 3e-9 + 1e-15, rel=1e-6)


def test_pump_law_kink_shows_in_local_gain():
    assert law().local_gain() < 1e-6
    assert law(kink=100e-6).local_gain() > 0.3


def test_pump_law_with_wrong_sign_fails():
    errors = np.linspace(-1.5e-9, 1.5e-9, 11)
    with pytest.raises(MeasureError, match="falls"):
        blocks.PumpLaw(38, errors, -237.5e-6 * errors, 6.25e-6)


def test_pump_law_garbled_fails():
    with pytest.raises(MeasureError):
        blocks.PumpLaw(38, [0.0, 1e-9, np.nan], [0.0, 1e-13, 2e-13], 6.25e-6)
    with pytest.raises(MeasureError):
        blocks.PumpLaw(38, [0.0, 1e-9], [0.0, 1e-13], 6.25e-6)


# ---------------------------------------------------------------------------
# Filter
# ---------------------------------------------------------------------------
def filter_response(network, frequency):
    s = 2j * np.pi * frequency
    z_in = 1 / network.admittance(s)
    return z_in, z_in / (1 + s * network.r1 * network.c1), z_in / (1 + s * network.r3 * network.c3)


def test_filter_fit_known_answer():
    network = LoopFilter(9.1e3, 52e-12, 1.7e-12, 18e3, 0.36e-12)
    frequency = np.logspace(4, 9, 101)
    fitted, misfit = blocks.fit_filter(frequency, *filter_response(network, frequency))
    for name in ("r1", "c1", "c2", "r3", "c3"):
        assert getattr(fitted, name) == pytest.approx(getattr(network, name), rel=1e-4)
    assert misfit < 1e-6


def test_filter_fit_from_an_ac_run():
    data = blocks.read_table(CASES / "model_lpf_ac.txt", 7)
    fitted, misfit = blocks.fit_filter(data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4],
                                       data[:, 5] + 1j * data[:, 6])
    # schematic values at tt: R1 10 kOhm, C1 48 pF, C2 1.5 pF, R3 20 kOhm, C3 0.3 pF with loads
    assert fitted.r1 == pytest.approx(10e3, rel=0.1)
    assert fitted.c1 == pytest.approx(48e-12, rel=0.1)
    assert fitted.c2 == pytest.approx(1.5e-12, rel=0.2)
    assert fitted.r3 == pytest.approx(20e3, rel=0.1)
    assert 0.25e-12 < fitted.c3 < 0.5e-12
    assert misfit < 0.05


def test_filter_fit_rejects_a_response_it_cannot_match():
    frequency = np.logspace(4, 9, 101)
    z_in, z_c1, z_vc = filter_response(LoopFilter(), frequency)
    with pytest.raises(MeasureError, match="misses"):
        blocks.fit_filter(frequency, z_in, -z_c1, z_vc)


def test_filter_fit_garbled_fails():
    frequency = np.logspace(4, 9, 5)
    with pytest.raises(MeasureError, match="ten points"):
        blocks.fit_filter(frequency, *filter_response(LoopFilter(), frequency))


# ---------------------------------------------------------------------------
# Preset
# ---------------------------------------------------------------------------
def test_preset_resistance_known_answer():
    # 20 uA through 1.46 kOhm of ladder and 50 Ohm of switch
    r_ladder, r_switch = blocks.preset_resistance(0.99, 0.99, 0.99 + 0.0292, 0.99 + 0.0302, 20e-6)
    assert r_ladder == pytest.approx(1460.0)
    assert r_switch == pytest.approx(50.0)


def test_preset_resistance_with_swapped_nodes_fails():
    with pytest.raises(MeasureError, match="not positive"):
        blocks.preset_resistance(0.99, 0.99, 0.99 + 0.0302, 0.99 + 0.0292, 20e-6)


def test_preset_taps_must_rise():
    with pytest.raises(MeasureError, match="rise"):
        blocks.PresetSource((1.55, 0.99, 2.11), 1460.0, 50.0)


# ---------------------------------------------------------------------------
# Divider
# ---------------------------------------------------------------------------
def divider_record(frequency=3.0e9, delay=160e-12, ratio=16, stop=13e-9, step=1e-12):
    time = np.arange(0, stop, step)
    swing = 0.3 * np.sin(2 * np.pi * frequency * time)
    ring_edges = np.arange(1, 60) / frequency
    divided = np.zeros_like(time)
    for edge in ring_edges[ratio - 1::ratio] + delay:
        divided[(time >= edge) & (time < edge + 0.8e-9)] = 1.2
    return time, swing, divided


def test_divider_delay_known_answer():
    time, swing, divided = divider_record()
    assert blocks.divider_delay(time, swing, divided, 1e-9, 0.6) == pytest.approx(160e-12, abs=3e-12)


def test_divider_delay_wrong_count_fails():
    time, swing, divided = divider_record(ratio=17)
    with pytest.raises(MeasureError, match="not 16"):
        blocks.divider_delay(time, swing, divided, 1e-9, 0.6)


def test_divider_delay_without_edges_fails():
    time, swing, _ = divider_record()
    with pytest.raises(MeasureError, match="fewer than two"):
        blocks.divider_delay(time, swing, np.zeros_like(time), 1e-9, 0.6)
