# ---------------------------------------------------------------------------
# test_divider_chain.py: behavioural proof of the retimed divider chain
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from model import divider_chain as chain

ALL_STATES = np.arange(2 ** chain.STATE_BITS)


@pytest.mark.parametrize("ratio", range(chain.RATIO_MIN, chain.RATIO_MAX + 1))
def test_every_ratio_from_every_start_state(ratio):
    periods, expected = chain.count_periods([ratio] * 4, ALL_STATES)
    assert np.all(expected == ratio)
    assert np.array_equal(periods, expected)


def test_ratio_changes_on_div_clk():
    rng = np.random.default_rng(7)
    ratios = list(rng.integers(chain.RATIO_MIN, chain.RATIO_MAX + 1, 48))
    periods, expected = chain.count_periods(ratios, ALL_STATES[::97])
    assert np.array_equal(periods, expected)
    # the period shows the ratio loaded one div_clk edge earlier, not the current one
    assert not np.array_equal(periods[0], np.array(ratios[3:3 + periods.shape[1]]))


def test_neighbour_steps_both_ways():
    ratios = list(range(16, 32)) + list(range(31, 15, -1))
    periods, expected = chain.count_periods(ratios, ALL_STATES[::511])
    assert np.array_equal(periods, expected)


def test_p_sampled_before_div_clk():
    for ratio in (16, 23, 31):
        offsets = chain.p_sample_offsets(ratio)
        after = [after for after, _ in offsets]
        before = [before for _, before in offsets]
        # cells 1 and 2 take p on the edge that launches div_clk, cells 3 and 4 earlier
        assert before == [0, 0, 2, 6]
        assert min(after) >= 10


def test_ratio_bits_order_and_range():
    assert chain.ratio_bits(16 + 0b0101) == [True, False, True, False]
    for bad in (15, 32):
        with pytest.raises(ValueError):
            chain.ratio_bits(bad)
