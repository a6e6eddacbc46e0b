# ---------------------------------------------------------------------------
# test_model_events.py: event-driven loop model
# ---------------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, dsm, events, loop
from model.blocks import MeasureError
from model.filter import LoopFilter

VOLTS = [0.8, 0.99, 1.551, 2.112, 2.4]


def linear_ring(bands=16, drift=((-40.0, 1.02), (27.0, 1.0), (125.0, 0.97))):
    """Band b runs at 4.2 GHz / (1 + 0.055 b) times (0.85 + 0.07 V)."""
    hertz = [[4.2e9 / (1 + 0.055 * band) * (0.85 + 0.07 * v) for v in VOLTS] for band in range(bands)]
    return events.RingTables(VOLTS, hertz, 27.0, drift)


def make_blocks(ring=None, offset=0.0, delay=160e-12):
    errors = np.linspace(-1.5e-9, 1.5e-9, 31)
    law = blocks.PumpLaw(38, errors, 237.5e-6 * errors + offset, 6.25e-6)
    preset = blocks.PresetSource((0.99, 1.551, 2.112), 1460.0, 50.0)
    return events.LoopBlocks(ring or linear_ring(), law, LoopFilter(), preset, delay, 3.3)


def charge(model):
    network = model.blocks.filter
    v1, v2, v3 = model.x
    return network.c1 * v1 + network.c2 * v2 + network.c3 * v3


# ---------------------------------------------------------------------------
# Integrals and tables
# ---------------------------------------------------------------------------
def test_mode_integrals_known_answers():
    assert events.phi1(0.0) == pytest.approx(1.0)
    assert events.phi2(0.0) == pytest.approx(0.5)
    assert events.phi1(-1.0) == pytest.approx(1 - math.exp(-1))
    assert events.phi2(-1.0) == pytest.approx(math.exp(-1))
    assert events.phi1(-1e-6) == pytest.approx(1 - 0.5e-6, rel=1e-12)


def test_ring_table_interpolates_and_drifts():
    ring = linear_ring()
    assert ring.frequency(0, 1.551) == pytest.approx(4.2e9 * (0.85 + 0.07 * 1.551))
    assert ring.segment(0, 1.2)[1] == pytest.approx(4.2e9 * 0.07)
    assert ring.frequency(3, 2.0, temperature=-40.0) == pytest.approx(ring.frequency(3, 2.0) * 1.02)
    assert ring.frequency(3, 2.0, temperature=76.0) == pytest.approx(ring.frequency(3, 2.0) * 0.985)


def test_ring_table_extends_its_end_segments():
    ring = linear_ring()
    assert ring.frequency(0, 3.0) == pytest.approx(4.2e9 * (0.85 + 0.07 * 3.0))
    assert ring.voltage_for(0, 4.2e9 * (0.85 + 0.07 * 0.5)) == pytest.approx(0.5)


def test_ring_stops_halfway_to_a_point_where_it_does_not_run():
    ring = events.RingTables([0.8, 1.2, 1.6, 2.0], [[2.0e9, 2.2e9, 2.4e9, 0.0]], 27.0)
    assert ring.frequency(0, 1.4) == pytest.approx(2.3e9)
    assert ring.frequency(0, 1.7) == pytest.approx(2.45e9)
    assert ring.frequency(0, 1.81) == 0.0
    assert ring.frequency(0, 0.6) == pytest.approx(1.9e9)
    assert ring.voltage_for(0, 2.5e9) is None
    assert ring.running(0) == (0, 2)


@pytest.mark.parametrize("voltages, hertz", [
    ([0.8, 0.8, 1.5], [[1e9, 2e9, 3e9]]),
    ([0.8, 1.2, 1.5], [[1e9, -2e9, 3e9]]),
    ([0.8, 1.2, 1.5], [[1e9, 2e9]]),
    ([0.8, 1.2, 1.5], [[1e9, 0.0, 3e9]]),
    ([0.8, 1.2, 1.5], [[0.0, 0.0, 3e9]]),
])
def test_garbled_ring_table_fails(voltages, hertz):
    with pytest.raises(MeasureError):
        events.RingTables(voltages, hertz, 27.0)


def test_blocks_survive_their_file_form():
    found = make_blocks(offset=2e-15)
    again = events.LoopBlocks.from_dict(found.to_dict())
    assert again == found


def test_blocks_with_a_missing_part_fail():
    data = make_blocks().to_dict()
    del data["preset"]
    with pytest.raises(MeasureError, match="incomplete"):
        events.LoopBlocks.from_dict(data)


# ---------------------------------------------------------------------------
# Filter, preset and pump
# ---------------------------------------------------------------------------
def test_pump_current_charges_the_filter_exactly():
    model = events.LoopModel(make_blocks())
    model.set_controls(bias_en=True, cp_en=True, pfd_en=True, code=38)
    model.ring_dead = True
    model.x = [1.5, 1.5, 1.5]
    before = charge(model)
    model.ref_edge(10e-9)
    model.run_until(30e-9)
    # UP alone for 20 ns at 237.5 uA
    assert charge(model) - before == pytest.approx(237.5e-6 * 20e-9, rel=1e-9)
    assert model.vctrl > 1.5


@pytest.mark.parametrize("error", [0.3e-9, -0.3e-9, 1.2e-9, -1.2e-9])
def test_pfd_charge_follows_the_law_in_both_orders(error):
    found = make_blocks(offset=37e-15)
    model = events.LoopModel(found)
    model.set_controls(bias_en=True, cp_en=True, pfd_en=True, code=30)
    model.ring_dead = True
    model.x = [1.5, 1.5, 1.5]
    before = charge(model)
    reference, divider = 10e-9, 10e-9 + error
    for time, edge in sorted([(reference, model.ref_edge), (divider, model.div_edge)]):
        edge(time)
    model.run_until(20e-9)
    expected = found.pump.charge(30, error)
    assert charge(model) - before == pytest.approx(expected, rel=1e-6)
    assert math.copysign(1, charge(model) - before) == math.copysign(1, expected)


def test_pfd_and_pump_enables_gate_the_charge():
    for controls in (dict(cp_en=False, pfd_en=True), dict(cp_en=True, pfd_en=False),
                     dict(cp_en=True, pfd_en=True, bias_en=False)):
        model = events.LoopModel(make_blocks())
        model.set_controls(**{"bias_en": True, "code": 38, **controls})
        model.ring_dead = True
        model.x = [1.5, 1.5, 1.5]
        model.ref_edge(10e-9)
        model.run_until(30e-9)
        assert model.x == pytest.approx([1.5, 1.5, 1.5])


@pytest.mark.parametrize("select, tap", [(0, 0.99), (1, 1.551), (2, 2.112)])
def test_preset_settles_both_nodes_on_the_tap(select, tap):
    model = events.LoopModel(make_blocks())
    model.set_controls(preset_en=True, preset_sel=select)
    model.run_until(1e-6)
    assert model.x == pytest.approx([tap, tap, tap], abs=1e-4)


def test_preset_settles_in_its_rc_time():
    # ladder 1.46 kOhm plus a 50 Ohm switch on about 50 pF: tens of ns, not us
    model = events.LoopModel(make_blocks())
    model.set_controls(preset_en=True, preset_sel=2)
    model.x = [0.99, 0.99, 0.99]
    model.run_until(75e-9)
    assert 1.6 < model.vctrl < 2.0
    model.run_until(750e-9)
    assert model.vctrl == pytest.approx(2.112, abs=2e-3)


# ---------------------------------------------------------------------------
# Ring and divider
# ---------------------------------------------------------------------------
def test_divider_counts_ring_cycles_with_its_delay():
    model = events.LoopModel(make_blocks())
    model.set_controls(bias_en=True)
    model.forced_frequency = 3.2e9
    arrivals = []
    while len(arrivals) < 3:
        model.run_until(100e-9)
        if model.arrivals:
            arrival = model.arrivals[0]
            model.div_edge(arrival)
            model.set_ratio(20)
            arrivals.append(arrival)
    # first period at ratio 16, then 20 ring cycles a period
    assert arrivals[0] == pytest.approx(16 / 3.2e9 + 160e-12, rel=1e-9)
    assert np.diff(arrivals) == pytest.approx([20 / 3.2e9, 20 / 3.2e9], rel=1e-9)


def test_ring_follows_a_temperature_or_scale_change_in_a_run():
    model = events.LoopModel(make_blocks())
    model.set_controls(bias_en=True, band=3)
    at_corner, _ = model.ring_frequency(2.0)
    model.temperature = -40.0
    cold, _ = model.ring_frequency(2.0)
    model.ring_scale = 0.5
    scaled, _ = model.ring_frequency(2.0)
    model.temperature = 27.0
    assert cold == pytest.approx(at_corner * 1.02)
    assert scaled == pytest.approx(at_corner * 0.51)
    assert model.ring_frequency(2.0)[0] == pytest.approx(at_corner * 0.5)


def test_ratio_after_its_period_fails():
    model = events.LoopModel(make_blocks())
    model.set_controls(bias_en=True)
    model.forced_frequency = 3.2e9
    model.run_until(100e-9)
    model.run_until(model.t + 20 / 3.2e9)
    with pytest.raises(RuntimeError, match="after its period"):
        model.set_ratio(16)


def test_integer_loop_locks_on_the_table():
    found = make_blocks()
    n = 24
    band, code = events.predicted_trim(found.ring, n, found.preset.taps)
    lock_v = found.ring.voltage_for(band, n * found.f_ref)
    model = events.run_locked(found, band, code, [n], lock_v + 0.05, 1500)
    phase, times = np.array(model.ref_phase), np.array(model.ref_times)
    frequency = (phase[-1] - phase[-501]) / (times[-1] - times[-501])
    assert frequency == pytest.approx(n * found.f_ref, rel=1e-6)
    assert model.vctrl == pytest.approx(lock_v, abs=5e-3)


def test_fractional_loop_holds_the_mean_ratio():
    found = make_blocks()
    n = 24 + 314573 / 2 ** 20
    band, code = events.predicted_trim(found.ring, n, found.preset.taps)
    ratios = 24 + dsm.nested(314573, 3000)
    lock_v = found.ring.voltage_for(band, n * found.f_ref)
    model = events.run_locked(found, band, code, ratios, lock_v, 2500)
    phase, times = np.array(model.ref_phase), np.array(model.ref_times)
    frequency = (phase[-1] - phase[-1001]) / (times[-1] - times[-1001])
    assert frequency / (n * found.f_ref) - 1 == pytest.approx(0, abs=20e-6)


def test_temperature_moves_the_lock_voltage_the_right_way():
    found = make_blocks()
    band, code = events.predicted_trim(found.ring, 24, found.preset.taps)
    lock_v = found.ring.voltage_for(band, 24 * found.f_ref)
    hot = events.run_locked(found, band, code, [24], lock_v, 1500, temperature=125.0)
    cold = events.run_locked(found, band, code, [24], lock_v, 1500, temperature=-40.0)
    # the ring slows when hot, so the loop raises vctrl
    assert hot.vctrl > lock_v + 0.05 > lock_v - 0.05 > cold.vctrl


# ---------------------------------------------------------------------------
# Calibration on the tables
# ---------------------------------------------------------------------------
def test_band_choice_keeps_the_nearer_neighbour():
    def bands(code):
        return 4.0e9 - 0.1e9 * code
    assert events.choose_band(bands, 3.04e9) == 10
    assert events.choose_band(bands, 3.07e9) == 9


def test_trim_prediction_known_answer():
    found = make_blocks()
    band, code = events.predicted_trim(found.ring, 24.3, found.preset.taps)
    vlo, vmid, vhi = found.preset.taps
    spread = loop.gain_count(found.ring.frequency(band, vhi)) - loop.gain_count(found.ring.frequency(band, vlo))
    assert code == round(46 * 24.3 / spread)
    assert 20 <= code <= 30
