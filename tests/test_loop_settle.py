# ---------------------------------------------------------------------------
# test_loop_settle.py: settling run of the loop bench
# ---------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loopdeck
import loop_settle
import spicerun

CASES = ROOT / "tests" / "cases"
VDD   = 1.2
TABLE = (np.array([0.8, 0.99, 1.551, 2.112, 2.4]),
         np.array([2.74528e9, 2.80681e9, 3.00040e9, 3.20417e9, 3.30940e9]))
TAPS  = (0.99, 1.551, 2.112)


# ---------------------------------------------------------------------------
# Logic log
# ---------------------------------------------------------------------------
def test_logic_log_reads_div_and_ref_lines():
    log = loop_settle.logic_log(CASES / "loop_settle_logic.log")
    assert np.allclose(log.div_edges, [5.165e-9, 10.496e-9, 18.498e-9])
    assert list(log.div_counts) == [16, 16, 24]
    assert np.allclose(log.ref_edges, [2.057e-9, 10.057e-9, 18.057e-9])
    assert list(log.ref_rings) == [6, 30, 54]


def test_ring_phase_interpolates_from_the_last_ring_edge():
    log = loop_settle.logic_log(CASES / "loop_settle_logic.log")
    phase = log.ring_phase(np.array([2.1e-9, 10.057e-9, 17.83e-9]), np.array([0, 1, 2]))
    assert phase[0] == pytest.approx(6 + (2100 - 1833) / 333)
    assert phase[1] == pytest.approx(30 + (10057 - 9830) / 333)
    assert phase[2] == pytest.approx(54.0)
    with pytest.raises(spicerun.SpiceError):
        log.ring_phase(np.array([2.1e-9]), np.array([0, 1]))
    with pytest.raises(spicerun.SpiceError):
        log.ring_phase(np.array([2.1e-9]), np.array([3]))


def test_logic_log_rejects_garbled_or_missing_files(tmp_path):
    with pytest.raises(spicerun.SpiceError):
        loop_settle.logic_log(CASES / "loop_settle_logic_garbled.log")
    with pytest.raises(spicerun.SpiceError):
        loop_settle.logic_log(tmp_path / "none.log")
    (tmp_path / "short.log").write_text("ref 2057.000 6 1833.000 1500.000\n")
    with pytest.raises(spicerun.SpiceError):
        loop_settle.logic_log(tmp_path / "short.log")


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def test_deck_takes_band_code_and_table(tmp_path):
    parameters = loop_settle.deck_parameters(7, 15, TABLE, TAPS, 2.5e-6)
    assert [parameters[f"band{bit}"] for bit in (3, 2, 1, 0)] == [0, 1, 1, 1]
    assert [parameters[f"code{bit}"] for bit in (5, 4, 3, 2, 1, 0)] == [0, 0, 1, 1, 1, 1]
    assert float(parameters["tf2"]) == pytest.approx(3.0004e9)
    deck = loopdeck.fill_deck(loop_settle.DECK, parameters, "* models", tmp_path / "deck.sp")
    text = deck.read_text()
    assert ".param band3 = 0" in text and ".param code2 = 1" in text
    assert ".param trun = 2.5000e-06" in text
    assert "set xtrtol=7" in text and "method=trap" in text and "num_threads=1" in text


def test_deck_rejects_a_table_that_does_not_rise():
    volts, hertz = TABLE
    with pytest.raises(spicerun.SpiceError):
        loop_settle.deck_parameters(7, 15, (volts, hertz[::-1]), TAPS, 2.5e-6)
    with pytest.raises(spicerun.SpiceError):
        loop_settle.deck_parameters(7, 15, (volts[:4], hertz[:4]), TAPS, 2.5e-6)


# ---------------------------------------------------------------------------
# Measurement on made-up waves
# ---------------------------------------------------------------------------
STEP   = 5e-12
STOP   = 400e-9
RING   = 3e9
ENABLE = 54.1e-9
RESET  = 0.55e-9
ERROR  = 1.0e-9


def wave(edges, widths):
    time = np.arange(0.0, STOP, STEP)
    value = np.zeros_like(time)
    for start, width in zip(edges, np.broadcast_to(widths, np.shape(edges))):
        value[(time >= start) & (time < start + width)] = VDD
    return value


def made_up_run(tmp_path, drop_div=None, long_up=None):
    """Waves and logic log of a loop in lock with a steady 1 ns error."""
    time = np.arange(0.0, STOP, STEP)
    ref_logic = 2e-9 + np.arange(48) * 8e-9
    div_logic = ref_logic + ERROR - loop_settle.CHAIN_DELAY - 50e-12
    ref_pfd = ref_logic + 47e-12
    div_pfd = div_logic + loop_settle.CHAIN_DELAY + 50e-12 + 47e-12
    kept = np.ones(div_pfd.size, bool)
    if drop_div is not None:
        kept[drop_div] = False
    compared = ref_pfd > ENABLE
    up_widths = np.full(compared.sum(), ERROR + RESET)
    if long_up is not None:
        up_widths[long_up] = 6e-9
    table = {
        "time": time,
        "v(ref_pfd)": wave(ref_pfd, 4e-9),
        "v(div_pfd)": wave(div_pfd[kept], 0.6e-9),
        "v(en_pfd)": VDD * (time > ENABLE),
        "v(xcore.up)": wave(ref_pfd[compared] + 0.3e-9, up_widths),
        "v(xcore.dn)": wave(div_pfd[compared] + 0.3e-9, RESET),
    }
    lines = []
    for ref, div in zip(ref_logic, div_logic):
        rings = int(ref * RING)
        lines.append(f"ref {ref * 1e12:.3f} {rings} {rings / RING * 1e12:.3f} {(rings - 1) / RING * 1e12:.3f}")
        lines.append(f"div {div * 1e12:.3f} 24")
    (tmp_path / "logic.log").write_text("\n".join(lines) + "\n")
    return table, loop_settle.logic_log(tmp_path / "logic.log")


def test_measure_on_a_clean_run(tmp_path):
    record = loop_settle.measure(*made_up_run(tmp_path), VDD)
    assert record.missing_edges == 0
    assert record.long_pulses == 0
    assert record.ref_edges[0] > ENABLE and record.ref_edges[0] - ENABLE < 8e-9
    assert np.allclose(record.errors, ERROR, atol=2 * STEP)
    assert np.allclose(np.diff(record.ring_phase), 24.0, atol=0.01)
    assert record.ratios.size >= record.errors.size - 1 and np.all(record.ratios == 24)
    assert record.reset_s == pytest.approx(RESET, abs=2 * STEP)


def test_measure_catches_a_dropped_divider_edge(tmp_path):
    record = loop_settle.measure(*made_up_run(tmp_path, drop_div=20), VDD)
    assert record.missing_edges == 1


def test_measure_catches_a_long_pulse(tmp_path):
    record = loop_settle.measure(*made_up_run(tmp_path, long_up=5), VDD)
    assert record.long_pulses == 1
    assert record.missing_edges == 0


def test_measure_fails_without_enable(tmp_path):
    table, log = made_up_run(tmp_path)
    table["v(en_pfd)"] = np.zeros_like(table["time"])
    with pytest.raises(spicerun.SpiceError):
        loop_settle.measure(table, log, VDD)


def test_measure_fails_on_a_missing_wave(tmp_path):
    table, log = made_up_run(tmp_path)
    del table["v(xcore.dn)"]
    with pytest.raises(KeyError):
        loop_settle.measure(table, log, VDD)


# ---------------------------------------------------------------------------
# Logic on an ideal ring
# ---------------------------------------------------------------------------
def test_logic_counts_the_modulator_ratios_and_aligns(tmp_path):
    image = tmp_path / "tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "loop_settle_tb",
                    str(CASES / "loop_settle_tb.sv"), *map(str, loop_settle.SOURCES)], check=True)
    subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, check=True, capture_output=True)
    log = loop_settle.logic_log(tmp_path / "loop_settle_tb.log")
    ring = 1 / 3.0375e9

    # The hold ends at the ring edge nearest the aim after the first ref_clk edge past align
    first = int(np.searchsorted(log.div_edges, 46e-9))
    aim = 50e-9 + 8e-9 + 850e-12
    assert abs(log.div_edges[first] - aim) <= ring / 2 + 1e-15

    # Every later period holds the ring cycles that the log gives
    periods = np.diff(log.div_edges[first:])
    counts = log.div_counts[first + 1:]
    assert np.array_equal(np.rint(periods / ring).astype(int), counts)
    assert counts.min() >= 21 and counts.max() <= 28
    assert counts.mean() == pytest.approx(24.3, abs=0.03)

    # At N f_ref the divider edges stay near their reference edges
    late = log.div_edges[first:] - (58e-9 + np.arange(counts.size + 1) * 8e-9)
    assert np.max(np.abs(late)) < 2e-9
