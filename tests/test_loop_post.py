# ---------------------------------------------------------------------------
# test_loop_post.py: band choice and deck filling of the loop bench
# ---------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop_post
import loopdeck
import spicerun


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
