# ---------------------------------------------------------------------------
# spur.py: fractional spurs of the fitted loop
# ---------------------------------------------------------------------------
"""Worst fractional spur from the nested modulator through the event model.

The ring phase is sampled at every reference edge, less its ideal ramp, and
its largest line is read through a Blackman-Harris window. A phase line of
peak amplitude beta radians gives two sidebands of beta/2 against the
carrier.
"""

import math

import numpy as np

from model import dsm, events

SETTLE_CYCLES   = 1500
SPECTRUM_CYCLES = 8192

# Lines this close to DC are the window's main lobe around the carrier
GUARD_BINS      = 4
LOBE_BINS       = 4

# The judged ratios, the jitter point and near-integer words whose spurs
# fall inside the loop bandwidth (122 kHz, 488 kHz and 1.95 MHz)
WORDS = {
    "n19p2": 19.2,
    "n24p3": 24.3,
    "n25p6": 25.6,
    "n24p30": 24 + 314573 / 2 ** 20,
    "n24k1": 24 + 1 / 1024,
    "n24k4": 24 + 4 / 1024,
    "n24k16": 24 + 16 / 1024,
}


def phase_line(phase, n, f_ref):
    """Largest line of a sampled phase record (cycles at each reference edge).

    Returns its frequency (Hz) and its level (dBc).
    """
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < 64 or not np.all(np.isfinite(phase)):
        raise ValueError("phase record needs at least 64 finite samples")
    index = np.arange(phase.size)
    deviation = phase - n * index
    deviation = deviation - np.polyval(np.polyfit(index, deviation, 1), index)
    window = _blackman_harris(phase.size)
    lines = np.abs(np.fft.rfft(2 * np.pi * deviation * window)) ** 2
    lines[:GUARD_BINS + 1] = 0.0
    peak = int(np.argmax(lines))
    if lines[peak] <= 0:
        return 0.0, -math.inf

    # The power of the window's main lobe gives the line's amplitude
    # wherever it falls between two bins.
    lobe = lines[max(peak - LOBE_BINS, 0):peak + LOBE_BINS + 1].sum()
    amplitude = math.sqrt(4 * lobe / (phase.size * np.sum(window ** 2)))
    return peak * f_ref / phase.size, 20 * math.log10(amplitude / 2)


def _blackman_harris(size):
    k = np.arange(size) * 2 * np.pi / (size - 1)
    return 0.35875 - 0.48829 * np.cos(k) + 0.14128 * np.cos(2 * k) - 0.01168 * np.cos(3 * k)


def spur_at(blocks, n, band, code):
    integer, word = register_word(n)
    cycles = SETTLE_CYCLES + SPECTRUM_CYCLES
    ratios = integer + dsm.nested(word, cycles + 8)
    vctrl = blocks.ring.voltage_for(band, n * blocks.f_ref)
    if vctrl is None:
        raise ValueError(f"band {band} does not reach {n:.5f} x f_ref")
    model = events.run_locked(blocks, band, code, ratios, vctrl, cycles)
    phase = np.asarray(model.ref_phase[SETTLE_CYCLES:SETTLE_CYCLES + SPECTRUM_CYCLES])
    return phase_line(phase, n, blocks.f_ref)


def worst_spur(blocks, words=WORDS):
    """Worst line over the words, with band and code as the trim predicts them.

    Returns the worst level (dBc) and one row for each word.
    """
    rows, done = [], {}
    for tag, n in words.items():
        band, code = events.predicted_trim(blocks.ring, n, blocks.preset.taps, blocks.f_ref)

        # Two words that give the same FREQ value, band and code drive the
        # same loop (24.3 and the jitter point), so the first run serves both.
        key = (register_word(n), band, code)
        if key not in done:
            done[key] = spur_at(blocks, n, band, code)
        frequency, level = done[key]
        rows.append(dict(tag=tag, n=n, band=band, code=code, frequency=frequency, dbc=level))
    return max(row["dbc"] for row in rows), rows


def register_word(n):
    """Integer part and 20-bit fraction that the FREQ register holds for n."""
    integer = int(math.floor(n))
    return integer, int(round((n - integer) * 2 ** dsm.WORD_BITS))
