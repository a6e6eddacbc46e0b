# ---------------------------------------------------------------------------
# test_loop_post.py: band choice and deck filling of the loop bench
# ---------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop_post
import loopdeck
import spicerun
from model.filter import LoopFilter


# ---------------------------------------------------------------------------
# Band search at vmid
# ---------------------------------------------------------------------------
def bands(step=0.1e9, top=4.0e9):
    """Band code 0 is the fastest, each code one step slower."""
    return lambda code: top - step * code


def test_band_search_keeps_the_nearer_neighbour():
    frequency = bands()
    # 3.04 GHz: the binary search ends at code 9 (3.10 GHz), code 10 (3.00 GHz) is nearer
    assert loop_post.choose_band(frequency, 3.04e9) == 10
    # 3.07 GHz: code 9 (3.10 GHz) is nearer than code 10 (3.00 GHz)
    assert loop_post.choose_band(frequency, 3.07e9) == 9


def test_band_search_ends_of_the_bank():
    frequency = bands()
    assert loop_post.choose_band(frequency, 5.0e9) == 0
    assert loop_post.choose_band(frequency, 1.0e9) == 15


# ---------------------------------------------------------------------------
# Deck pieces
# ---------------------------------------------------------------------------
def test_levels_are_most_significant_first():
    assert loopdeck.levels(0b1010, 4) == "lhi 0 lhi 0"
    assert loopdeck.levels(1, 4) == "0 0 0 lhi"
    assert loopdeck.levels(0b100000, 6) == "lhi 0 0 0 0 0"


def test_fill_deck_sets_parameters_and_header(tmp_path):
    source = tmp_path / "deck.sp"
    source.write_text("* title line\n.param band = 0\n.param code=1\n* @ic\n"
                      ".include $ROOT/spice/ring.sp\n.end\n")
    target = loopdeck.fill_deck(source, {"band": 7, "code": 15}, "* header", tmp_path / "out.sp",
                                text={"ic": ".ic v(a)=1"})
    lines = target.read_text().splitlines()
    assert lines[0] == "* title line"
    assert lines[1] == "* header"
    assert ".param band = 7" in lines and ".param code = 15" in lines
    assert ".ic v(a)=1" in lines
    assert f".include {ROOT}/spice/ring.sp" in lines


def test_fill_deck_rejects_an_unknown_parameter(tmp_path):
    source = tmp_path / "deck.sp"
    source.write_text("* title line\n.param band = 0\n.end\n")
    with pytest.raises(spicerun.SpiceError):
        loopdeck.fill_deck(source, {"band": 7, "vmid": 1.55}, "* header", tmp_path / "out.sp")


def test_read_table_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(spicerun.SpiceError):
        loopdeck.read_table(tmp_path / "none.txt")
    (tmp_path / "short.txt").write_text("time v(a)\n0 1\n")
    with pytest.raises(spicerun.SpiceError):
        loopdeck.read_table(tmp_path / "short.txt")
    (tmp_path / "good.txt").write_text("time v(a)\n0 1\n1e-9 2\n")
    table = loopdeck.read_table(tmp_path / "good.txt")
    assert list(table["v(a)"]) == [1.0, 2.0]


# ---------------------------------------------------------------------------
# Loop filter and pump current at the corner
# ---------------------------------------------------------------------------
FREQUENCY = np.logspace(4, 9, 26)


def response(values, frequency=FREQUENCY):
    """Current into cpout and v(c1node), v(vctrl) with 1 V on cpout."""
    s = 2j * np.pi * frequency
    c1node = 1 / (1 + s * values.r1 * values.c1)
    vctrl = 1 / (1 + s * values.r3 * values.c3)
    current = s * (values.c2 + values.c1 * c1node + values.c3 * vctrl)
    return frequency, current, c1node, vctrl


def test_filter_elements_of_a_known_network():
    values = LoopFilter(9.9e3, 47e-12, 1.6e-12, 21e3, 0.28e-12)
    found = loop_post.filter_elements(*response(values))
    for name in ("r1", "c1", "c2", "r3", "c3"):
        assert getattr(found, name) == pytest.approx(getattr(values, name), rel=1e-6), name


@pytest.mark.parametrize("resistance, capacitance", [(2.0, 1.0), (1.0, 0.5)])
def test_filter_elements_follow_a_factor_of_two(resistance, capacitance):
    values = LoopFilter().scaled(resistance, capacitance)
    found = loop_post.filter_elements(*response(values))
    assert found.r1 == pytest.approx(10e3 * resistance, rel=1e-6)
    assert found.r3 == pytest.approx(20e3 * resistance, rel=1e-6)
    assert found.c1 == pytest.approx(48e-12 * capacitance, rel=1e-6)
    assert found.c3 == pytest.approx(0.3e-12 * capacitance, rel=1e-6)


def test_filter_elements_keep_c1_and_c3_apart():
    # v(c1node) and v(vctrl) swapped give a network whose C1 sits behind R3
    frequency, current, c1node, vctrl = response(LoopFilter())
    found = loop_post.filter_elements(frequency, current, vctrl, c1node)
    assert found.c1 != pytest.approx(48e-12, rel=0.1)


def test_filter_elements_reject_a_reversed_current_or_short_input():
    frequency, current, c1node, vctrl = response(LoopFilter())
    with pytest.raises(spicerun.SpiceError):
        loop_post.filter_elements(frequency, -current, c1node, vctrl)
    with pytest.raises(spicerun.SpiceError):
        loop_post.filter_elements(frequency[:3], current[:3], c1node[:3], vctrl[:3])
    with pytest.raises(spicerun.SpiceError):
        loop_post.filter_elements(frequency, current[:-1], c1node, vctrl)


def test_read_ac_pairs_real_and_imaginary_columns(tmp_path):
    frequency, current, c1node, vctrl = response(LoopFilter(), FREQUENCY[:5])
    rows = [" frequency current current v(c1node) v(c1node) v(vctrl) v(vctrl)"]
    for k in range(5):
        values = [frequency[k]] + [part for vector in (current, c1node, vctrl)
                                   for part in (vector[k].real, vector[k].imag)]
        rows.append(" ".join(f"{value:.12e}" for value in values))
    (tmp_path / "ac.txt").write_text("\n".join(rows) + "\n")
    read_frequency, (read_current, read_c1node, read_vctrl) = loop_post.read_ac(tmp_path / "ac.txt", 3)
    assert np.allclose(read_frequency, frequency)
    assert np.allclose(read_current, current, rtol=1e-9)
    assert np.allclose(read_vctrl, vctrl, rtol=1e-9)

    with pytest.raises(spicerun.SpiceError):
        loop_post.read_ac(tmp_path / "ac.txt", 2)
    (tmp_path / "cut.txt").write_text("\n".join(rows[:3] + ["1e4 nan 0 1 0 1 0"]) + "\n")
    with pytest.raises(spicerun.SpiceError):
        loop_post.read_ac(tmp_path / "cut.txt", 3)
    with pytest.raises(spicerun.SpiceError):
        loop_post.read_ac(tmp_path / "absent.txt", 3)


def test_unit_current_follows_supply_and_resistor():
    assert loop_post.unit_current(10e3, 3.3) == pytest.approx(6.25e-6)
    assert loop_post.unit_current(20e3, 3.3) == pytest.approx(3.125e-6)
    assert loop_post.unit_current(10e3, 3.465) == pytest.approx(6.5625e-6)


def test_table_gain_is_the_slope_of_the_segment_holding_the_voltage():
    volts = [0.8, 0.99, 1.551, 2.112, 2.4]
    hertz = [2.77e9, 2.82e9, 2.95e9, 3.10e9, 3.18e9]
    assert loop_post.table_gain(volts, hertz, 1.8756) == pytest.approx(0.15e9 / 0.561)
    assert loop_post.table_gain(volts, hertz, 0.9) == pytest.approx(0.05e9 / 0.19)
    assert loop_post.table_gain(volts, hertz, 2.4) == pytest.approx(0.08e9 / 0.288)
    with pytest.raises(spicerun.SpiceError):
        loop_post.table_gain(volts, hertz, 2.5)
