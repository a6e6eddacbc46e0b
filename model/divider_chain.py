# ---------------------------------------------------------------------------
# divider_chain.py: cycle model of the retimed 2/3-cell divider chain
# ---------------------------------------------------------------------------
"""Flip-flop level model of the divider chain (LOFT architecture, section 5).

Every cell is a set of positive-edge flip-flops.  A ring edge clocks cell 1,
and the rising edge of out[i] clocks cell i + 1.  Cell 1 also holds three
flip-flops clocked by its own output (r, rs, pa), which retime the modulus
returned from cell 2 and hold p0.  All flip-flops on one edge sample the
values from before that edge, which is the hold assumption of the circuit.

In the circuit r and rs are master latches only.  They are read by the ring
flip-flops on the edge that ends the high phase of out1, while they hold,
so they behave exactly as the flip-flops modelled here.

The state arrays are numpy boolean vectors, so every start state of the
chain runs at once.
"""

import numpy as np

CELLS = 4
RATIO_MIN = 2 ** CELLS
RATIO_MAX = 2 ** (CELLS + 1) - 1

# State bits: cell 1 ring flops, cell 1 output-clocked flops, cells 2 to 4
CELL1_BITS = ("out", "m", "s", "r", "rs", "pa")
CMOS_BITS = ("out", "m", "s")
STATE_BITS = len(CELL1_BITS) + (CELLS - 1) * len(CMOS_BITS)


def ratio_bits(ratio):
    """p0..p3 of one ratio, least significant first."""
    if not RATIO_MIN <= ratio <= RATIO_MAX:
        raise ValueError(f"ratio {ratio} outside {RATIO_MIN}..{RATIO_MAX}")
    code = ratio - RATIO_MIN
    return [bool((code >> bit) & 1) for bit in range(CELLS)]


class Chain:
    """The divider chain with one start state per lane."""

    def __init__(self, start_states):
        start = np.asarray(start_states, dtype=np.int64)
        lanes = start.shape[0]
        bit = iter(range(STATE_BITS))
        self.cell1 = {name: ((start >> next(bit)) & 1).astype(bool) for name in CELL1_BITS}
        self.cmos = [{name: ((start >> next(bit)) & 1).astype(bool) for name in CMOS_BITS}
                     for _ in range(CELLS - 1)]
        self.p = [np.zeros(lanes, bool) for _ in range(CELLS)]

    # -----------------------------------------------------------------------
    # Cell equations
    # -----------------------------------------------------------------------
    @staticmethod
    def _cmos_edge(cell, modin, p, mask):
        out, m, s = cell["out"], cell["m"], cell["s"]
        new_out = ~out & ~s
        new_m = modin & out
        new_s = modin & out & p
        cell["out"] = np.where(mask, new_out, out)
        cell["m"] = np.where(mask, new_m, m)
        cell["s"] = np.where(mask, new_s, s)

    def ring_edge(self):
        """One rising ring edge.  Returns the div_clk rising mask."""
        c1 = self.cell1
        out1_old = c1["out"].copy()

        # cell 1, ring clock
        new_out = ~c1["out"] & ~c1["s"]
        new_m = c1["r"] & c1["out"]
        new_s = c1["rs"] & c1["out"]
        c1["out"], c1["m"], c1["s"] = new_out, new_m, new_s
        rise1 = c1["out"] & ~out1_old

        # cell 1, own output clock, and cell 2 on the same edge
        cell2 = self.cmos[0]
        modin1 = cell2["m"].copy()
        c1["r"] = np.where(rise1, modin1, c1["r"])
        c1["rs"] = np.where(rise1, modin1 & c1["pa"], c1["rs"])
        c1["pa"] = np.where(rise1, self.p[0], c1["pa"])

        # cells 2 to 4, each sampling before the next one moves
        clock = rise1
        div_rise = None
        for index, cell in enumerate(self.cmos):
            modin = self.cmos[index + 1]["m"].copy() if index + 1 < len(self.cmos) else True
            out_old = cell["out"].copy()
            m_old = cell["m"].copy()
            self._cmos_edge(cell, modin, self.p[index + 1], clock)
            if index == 0:
                div_rise = cell["m"] & ~m_old
            clock = cell["out"] & ~out_old
        return div_rise


def count_periods(ratios, start_states, settle=3):
    """Ring edges between div_clk rising edges for a ratio sequence.

    The logic loads ratios[k] on the k-th rising edge of div_clk, as its own
    register does, and holds the last one.  Returns, for every lane, the edge
    counts of the periods after the first `settle` div_clk edges and the
    ratio each period must show, which is the one loaded on the div_clk edge
    before the period starts.
    """
    ratios = list(ratios)
    chain = Chain(start_states)
    lanes = len(start_states)
    codes = np.array([ratio_bits(ratio) for ratio in ratios], dtype=bool)
    for bit in range(CELLS):
        chain.p[bit][:] = codes[0, bit]

    wanted = len(ratios) + settle
    times = np.zeros((lanes, wanted), dtype=np.int64)
    seen = np.zeros(lanes, dtype=np.int64)
    limit = (wanted + 4) * (RATIO_MAX + 2)
    for edge in range(1, limit + 1):
        rise = chain.ring_edge() & (seen < wanted)
        lanes_now = np.flatnonzero(rise)
        times[lanes_now, seen[lanes_now]] = edge
        load = np.minimum(seen[lanes_now], len(ratios) - 1)
        for bit in range(CELLS):
            chain.p[bit][lanes_now] = codes[load, bit]
        seen[lanes_now] += 1
        if seen.min() >= wanted:
            break
    if seen.min() < wanted:
        raise RuntimeError("a start state gave no steady div_clk")

    periods = np.diff(times, axis=1)[:, settle:]
    loaded = np.array([ratios[min(k, len(ratios) - 1)] for k in range(wanted)])
    expected = np.broadcast_to(loaded[settle - 1:settle - 1 + periods.shape[1]], periods.shape)
    return periods, expected


def p_sample_offsets(ratio, cycles=4):
    """Ring periods from each div_clk rising edge to the cells' p sampling edges.

    Cell 1 samples p0 into pa on its output edge, cells 2 to 4 sample p into
    s on the edge where their modout rises.  Returns, per cell, the smallest
    offset after the previous div_clk edge and the largest before the next.
    """
    chain = Chain(np.zeros(1, int))
    bits = ratio_bits(ratio)
    for bit in range(CELLS):
        chain.p[bit][:] = bits[bit]
    div_edges, samples = [], [[] for _ in range(CELLS)]
    out1_rises = []
    edge = 0
    while len(div_edges) < cycles + 3:
        edge += 1
        modin1 = chain.cmos[0]["m"][0]
        m_before = [cell["m"][0] for cell in chain.cmos]
        out1_before = chain.cell1["out"][0]
        if chain.ring_edge()[0]:
            div_edges.append(edge)

        # rs takes modin on this edge with the pa captured on the one before
        if chain.cell1["out"][0] and not out1_before:
            if modin1 and out1_rises:
                samples[0].append(out1_rises[-1])
            out1_rises.append(edge)
        for index, cell in enumerate(chain.cmos):
            if cell["m"][0] and not m_before[index]:
                samples[index + 1].append(edge)

    offsets = []
    for cell_samples in samples:
        after, before = [], []
        for sample in cell_samples:
            earlier = [d for d in div_edges if d < sample]
            later = [d for d in div_edges if d >= sample]
            if earlier and later:
                after.append(sample - earlier[-1])
                before.append(later[0] - sample)
        offsets.append((min(after), min(before)))
    return offsets
