# ---------------------------------------------------------------------------
# dsm.py: numpy model of the LOFT delta-sigma modulators
# ---------------------------------------------------------------------------
"""Nested 1-3 and conventional MASH 1-1-1 modulators, bit for bit with the RTL.

The nested structure is that of "A Nested Digital Delta-Sigma Modulator
Architecture for Fractional-N Frequency Synthesis", Section III, with the
14 + 6 bit split of its Section V.  Every accumulator starts from zero, as
after reset, and y[n] is the value that the RTL output register holds after
the (n+1)-th enabled reference edge.
"""

import numpy as np

WORD_BITS = 20
MSB_BITS  = 14
LSB_BITS  = 6


# ---------------------------------------------------------------------------
# Building blocks
# ---------------------------------------------------------------------------
def accumulate(increment, bits):
    """First-order accumulator of the given width: (carry, residue) per cycle.

    s[n] = s[n-1] + x[n], carry c[n] = 1 when s[n] leaves the register,
    residue e[n] = s[n] mod 2^bits.
    """
    increment = np.asarray(increment, dtype=np.int64)
    if increment.ndim != 1:
        raise ValueError("the accumulator takes a 1-D sequence")
    if np.any(increment < 0) or np.any(increment > (1 << bits)):
        raise ValueError(f"increment outside 0..2^{bits}")
    total = np.cumsum(increment)
    wraps = total >> bits
    carry = np.diff(wraps, prepend=0)
    residue = total & ((1 << bits) - 1)
    return carry, residue


def difference(sequence):
    """(1 - z^-1) with a zero history."""
    sequence = np.asarray(sequence, dtype=np.int64)
    return sequence - np.concatenate(([0], sequence[:-1]))


def word_sequence(word, cycles, bits=WORD_BITS):
    """A constant word, or a given sequence, as cycles input samples."""
    if np.ndim(word) == 0:
        if cycles is None or cycles < 1:
            raise ValueError("a constant word needs a cycle count")
        sequence = np.full(int(cycles), int(word), dtype=np.int64)
    else:
        sequence = np.asarray(word, dtype=np.int64)
        if cycles is not None and len(sequence) != cycles:
            raise ValueError("sequence length differs from the cycle count")
    if np.any(sequence < 0) or np.any(sequence >= (1 << bits)):
        raise ValueError(f"word outside 0..2^{bits}-1")
    return sequence


# ---------------------------------------------------------------------------
# MASH 1-1-1
# ---------------------------------------------------------------------------
def mash111(word, bits, carry_in=0, detail=False):
    """Three cascaded accumulators and the noise-cancellation network.

    y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3,
    so Y = X/2^bits + (1 - z^-1)^3 E3/2^bits, with y in -3..+4.
    """
    word = np.asarray(word, dtype=np.int64)
    carry1, residue1 = accumulate(word + carry_in, bits)
    carry2, residue2 = accumulate(residue1, bits)
    carry3, residue3 = accumulate(residue2, bits)

    output = carry1 + difference(carry2) + difference(difference(carry3))
    if detail:
        residues = np.stack([residue1, residue2, residue3])
        return output, residues
    return output


def conventional(word, cycles=None, bits=WORD_BITS, detail=False):
    """Conventional MASH 1-1-1 on the whole word."""
    return mash111(word_sequence(word, cycles, bits), bits, detail=detail)


# ---------------------------------------------------------------------------
# Nested 1-3
# ---------------------------------------------------------------------------
def nested(word, cycles=None, detail=False):
    """First-order stage on the 6 LSBs, its carry into a MASH 1-1-1 on the 14 MSBs.

    Y = X/2^20 + (1 - z^-1) e0/2^20 + (1 - z^-1)^3 E3/2^14
    """
    word = word_sequence(word, cycles)
    lsb = word & ((1 << LSB_BITS) - 1)
    msb = word >> LSB_BITS

    carry0, residue0 = accumulate(lsb, LSB_BITS)
    result = mash111(msb, MSB_BITS, carry_in=carry0, detail=detail)
    if detail:
        output, residues = result
        return output, np.vstack([residue0, residues])
    return result


MODELS = {"nested": nested, "conventional": conventional}


# ---------------------------------------------------------------------------
# Full cycle and mean
# ---------------------------------------------------------------------------
def full_cycle(word, kind="nested", limit=1 << 22):
    """Length of the state cycle from reset at a constant word.

    The state map is a bijection, so the orbit from the all-zero reset state
    is purely periodic and its first return to zero closes the cycle.  The
    delayed carries of the cancellation network are functions of the
    residues, so the residues alone are the state.

    In the nested modulator the LSB stage and the first MSB stage together
    form one 20-bit accumulator, so an odd X gives them a cycle of 2^20 in
    which every 14-bit residue appears 64 times.  The residue sum over that
    cycle, 2^19 (2^14 - 1), is a multiple of 2^14, so stage 2 closes as well.
    Stage 3 is found to close with them, so the cycle is 2^20 at both design
    words and the output sum over it is exactly X.  The conventional 20-bit MASH takes
    2^21, because its stage-2 sum over 2^20 cycles, 2^19 (2^20 - 1), is an
    odd multiple of 2^19.
    """
    _, residues = MODELS[kind](int(word), limit, detail=True)
    back = np.flatnonzero(~residues.any(axis=0))
    if back.size == 0:
        raise ValueError(f"no full cycle of {kind} at {word} within {limit} cycles")
    return int(back[0]) + 1


def mean_error(output, word, bits=WORD_BITS):
    """Output sum less the exact mean X/2^bits times the length, as a fraction."""
    output = np.asarray(output, dtype=np.int64)
    if output.size == 0:
        raise ValueError("no output samples")
    exact = int(word) * output.size
    return (int(output.sum()) * (1 << bits) - exact) / (1 << bits)


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------
def spectrum(output, f_ref):
    """One-sided power of the output fluctuation per line, over whole samples.

    The sequence should hold an integer number of cycles, so no window is
    applied and each line stands alone.
    """
    output = np.asarray(output, dtype=float)
    if output.size < 4:
        raise ValueError("too few samples for a spectrum")
    fluctuation = output - output.mean()
    lines = np.fft.rfft(fluctuation) / output.size
    power = 2.0 * np.abs(lines) ** 2
    power[0] = 0.0
    if output.size % 2 == 0:
        power[-1] /= 2.0
    freq = np.arange(power.size) * f_ref / output.size
    return freq, power


def inband_power(output, f_ref, band):
    """Output fluctuation power in the lines from DC (excluded) up to band."""
    freq, power = spectrum(output, f_ref)
    inside = (freq > 0) & (freq <= band)
    if not inside.any():
        raise ValueError("no spectral line inside the band")
    return float(power[inside].sum())
