# ---------------------------------------------------------------------------
# test_dsm_cosim.py: d_cosim demo against the numpy modulator
# ---------------------------------------------------------------------------
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import dsm  # noqa: E402

N_INT  = 24
WORD   = 314573
VDD    = 1.2
SETTLE = 3e-9


# ---------------------------------------------------------------------------
# Waveform reading
# ---------------------------------------------------------------------------
def rising_edges(time, signal, level=VDD / 2):
    """Interpolated times where signal rises through level."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be equal, non-trivial columns")
    index = np.flatnonzero((signal[:-1] < level) & (signal[1:] >= level))
    if index.size == 0:
        raise ValueError("no rising edge")
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def ratios_after(time, bits, edges, settle=SETTLE):
    """p[3:0] read settle after each edge; bits holds p3 first.  Mid-level raises."""
    bits = np.atleast_2d(np.asarray(bits, float))
    if bits.shape[0] != 4:
        raise ValueError("need the four p columns")
    ratios = []
    for moment in edges + settle:
        if moment > time[-1]:
            break
        levels = np.array([np.interp(moment, time, column) for column in bits])
        if np.any((levels > 0.2 * VDD) & (levels < 0.8 * VDD)):
            raise ValueError(f"p bit between levels at {moment:.4g} s")
        ratios.append(int(sum(int(high) << (3 - k) for k, high in enumerate(levels > VDD / 2))))
    if not ratios:
        raise ValueError("no sample inside the run")
    return np.array(ratios)


def align(ratios, expected):
    """Offset at which the run continues the expected sequence to its end."""
    for offset in range(min(32, len(ratios))):
        tail = ratios[offset:]
        if len(tail) <= len(expected) and np.array_equal(tail, expected[:len(tail)]):
            return offset
    raise ValueError("p never follows the expected sequence")


# ---------------------------------------------------------------------------
# Reading, on known waveforms
# ---------------------------------------------------------------------------
def synthetic(pattern, period=8e-9, step=20e-12):
    time = np.arange(0, period * (len(pattern) + 1), step)
    div = np.where((time % period) < 0.8e-9, VDD, 0.0)
    div[time < period / 2] = 0.0
    bits = np.zeros((4, time.size))
    for k, value in enumerate(pattern):
        after = time >= (k + 1) * period + 0.1e-9
        for bit in range(4):
            bits[3 - bit, after] = VDD * ((value >> bit) & 1)
    return time, div, bits


def test_reading_known_pattern():
    pattern = [1, 2, 4, 8, 13, 0, 7]
    time, div, bits = synthetic(pattern)
    edges = rising_edges(time, div)
    assert edges[0] == pytest.approx(8e-9, abs=20e-12)
    assert ratios_after(time, bits, edges).tolist() == pattern


def test_reading_mid_level_raises():
    time, div, bits = synthetic([3, 5, 9])
    bits[1, :] = VDD / 2
    with pytest.raises(ValueError):
        ratios_after(time, bits, rising_edges(time, div))


def test_reading_without_edges_or_columns_raises():
    time = np.linspace(0, 1e-7, 100)
    with pytest.raises(ValueError):
        rising_edges(time, np.zeros_like(time))
    with pytest.raises(ValueError):
        ratios_after(time, np.zeros((3, time.size)), np.array([1e-8]))


def test_alignment():
    expected = np.array([8, 9, 7, 10, 8, 7, 10, 6])
    assert align(np.array([0, 0, 8, 8, 9, 7, 10, 8]), expected) == 3
    with pytest.raises(ValueError):
        align(np.array([0, 8, 9, 9, 7]), expected)


# ---------------------------------------------------------------------------
# Demo run
# ---------------------------------------------------------------------------
def test_demo_follows_model(tmp_path):
    for tool in ("iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is missing"
    subprocess.run([str(ROOT / "tb/cosim/cosim.sh"), str(N_INT), str(WORD),
                    str(tmp_path / "loft_cosim.vvp")], check=True, capture_output=True)
    result = subprocess.run(["ngspice", "-b", str(ROOT / "tests/cosim/loft_cosim_demo.sp")],
                            cwd=tmp_path, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (tmp_path / "demo.log").write_text(log)
    assert result.returncode == 0, log[-2000:]
    assert not [line for line in log.splitlines() if line.lower().startswith(("error", "fatal"))]

    data = np.loadtxt(tmp_path / "cosim_p.txt", skiprows=1)
    time = data[:, 0]
    edges = rising_edges(time, data[:, 1])
    ratios = ratios_after(time, data[:, 2:6].T, edges)

    expected = N_INT + dsm.nested(WORD, len(ratios)) - 16
    offset = align(ratios, expected)
    assert len(ratios) - offset > 250
    assert set(ratios[:offset]) <= {0, N_INT - 16}
