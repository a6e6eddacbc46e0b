# ---------------------------------------------------------------------------
# test_loop_post.py: readers of the closed-loop bench
# ---------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop_post
import spicerun

CASES = ROOT / "tests" / "cases"


def test_ascii_raw_gives_the_last_point_of_each_node():
    names, data = loop_post.read_ascii_raw(CASES / "loop_raw_ascii.txt")
    assert names == ["time", "v(a)", "v(b)"]
    assert data.shape == (2, 3)
    assert data[-1, 1] == pytest.approx(1.5)
    assert data[-1, 2] == pytest.approx(-2.5)
    assert data[0, 2] == pytest.approx(2.0)


def test_ascii_raw_rejects_a_truncated_file(tmp_path):
    text = (CASES / "loop_raw_ascii.txt").read_text().splitlines()
    (tmp_path / "cut.raw").write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(spicerun.SpiceError):
        loop_post.read_ascii_raw(tmp_path / "cut.raw")
    (tmp_path / "none.raw").write_text("Title: nothing\n")
    with pytest.raises(spicerun.SpiceError):
        loop_post.read_ascii_raw(tmp_path / "none.raw")


def test_counter_log_reads_edges_and_ratios(tmp_path):
    (tmp_path / "counter.log").write_text("edge 8000.000 24\nedge 16100.500 25\n")
    edges, ratios = loop_post.counter_log(tmp_path / "counter.log")
    assert np.allclose(edges, [8.0e-9, 16.1005e-9])
    assert list(ratios) == [24, 25]
    (tmp_path / "bad.log").write_text("edge 8000.000 24\nref 9000.000 1\n")
    with pytest.raises(spicerun.SpiceError):
        loop_post.counter_log(tmp_path / "bad.log")


def test_levels_are_most_significant_first():
    assert loop_post.levels(0b1010, 4) == "lhi 0 lhi 0"
    assert loop_post.levels(1, 4) == "0 0 0 lhi"
