# ---------------------------------------------------------------------------
# test_loop_check.py: transistor run of the loop bench
# ---------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop_check
import loopdeck
import loopmeas
import spicerun

CASES = ROOT / "tests" / "cases"
TT    = loopdeck.Corner("tt", 1.2, 3.3, 27.0)
RING  = 3e9


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------
def test_ascii_raw_gives_every_point_of_each_node():
    names, data = loop_check.read_ascii_raw(CASES / "loop_check_raw_ascii.txt")
    assert names == ["time", "v(a)", "v(b)"]
    assert data.shape == (2, 3)
    assert data[0, 2] == pytest.approx(2.0)
    assert data[-1, 1] == pytest.approx(1.5)
    assert data[-1, 2] == pytest.approx(-2.5)


def test_ascii_raw_rejects_a_truncated_or_missing_file(tmp_path):
    text = (CASES / "loop_check_raw_ascii.txt").read_text().splitlines()
    (tmp_path / "cut.raw").write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(spicerun.SpiceError):
        loop_check.read_ascii_raw(tmp_path / "cut.raw")
    (tmp_path / "none.raw").write_text("Title: nothing\n")
    with pytest.raises(spicerun.SpiceError):
        loop_check.read_ascii_raw(tmp_path / "none.raw")
    with pytest.raises(spicerun.SpiceError):
        loop_check.read_ascii_raw(tmp_path / "absent.raw")


def test_logic_log_gives_edges_in_seconds_and_ratios():
    log = loop_check.read_log(CASES / "loop_check_logic.log")
    assert log.first == 24
    assert np.allclose(log.div_edges, [5.5717e-9, 13.565099e-9, 21.551899e-9, 29.541999e-9])
    assert list(log.in_force) == [24, 24, 25, 23]
    assert list(log.loaded) == [24, 25, 23, 26]
    assert np.allclose(log.ref_edges, [5.5707e-9, 13.570699e-9, 21.570699e-9])


def test_logic_log_rejects_garbled_or_missing_input(tmp_path):
    with pytest.raises(spicerun.SpiceError):
        loop_check.read_log(CASES / "loop_check_logic_garbled.log")
    with pytest.raises(spicerun.SpiceError):
        loop_check.read_log(tmp_path / "absent.log")
    (tmp_path / "nofirst.log").write_text("div 1000.0 24 25\ndiv 9000.0 25 23\n")
    with pytest.raises(spicerun.SpiceError):
        loop_check.read_log(tmp_path / "nofirst.log")


def test_rest_state_keeps_nodes_and_drops_the_rest():
    names = ["time", "v(xcore.vx)", "v(vdd33)", "i(vsup)", "v(n.xcore.xm1.nsg13_hv_nmos#di)", "vctrl"]
    state = loop_check.state_of(names, [0.0, 2.1, 3.3, -1e-3, 0.4, 1.65])
    assert state == {"xcore.vx": 2.1, "vctrl": 1.65}
    with pytest.raises(spicerun.SpiceError):
        loop_check.state_of(["v(a)"], [np.nan])


def test_a_run_that_fell_back_is_no_held_start():
    loop_check.held_kept("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", "a.sp")
    with pytest.raises(spicerun.SpiceError):
        loop_check.held_kept("Warning: source stepping failed\nNote: Transient op started\n", "a.sp")


def test_analysis_times_from_the_run_log():
    log = "Total analysis time (seconds) = 412.5\nTransient analysis time = 371.25\n"
    assert loop_check.analysis_times(log) == (412.5, 371.25)
    with pytest.raises(spicerun.SpiceError):
        loop_check.analysis_times("Total analysis time (seconds) = 412.5\n")
    with pytest.raises(spicerun.SpiceError):
        loop_check.analysis_times("Total analysis time (seconds) = lots\nTransient analysis time = 3\n")


# ---------------------------------------------------------------------------
# Held state
# ---------------------------------------------------------------------------
def test_filter_check_takes_a_held_filter_and_refuses_a_lost_one():
    state = {"vctrl": 1.6531, "xcore.cpout": 1.6531, "xcore.c1node": 1.6531, "xcore.xlpf.xc1a.1": 1.6531,
             "xcore.xlpf.xc2.1": 1.6530, "xcore.xlpf.xr1.dt": 0.0, "xcore.xpre.tap": 3.3}
    loop_check.check_filter(state, "xcore.xlpf.", 1.6531, "rest")
    state["xcore.xlpf.xc1a.1"] = 0.8357
    with pytest.raises(spicerun.SpiceError):
        loop_check.check_filter(state, "xcore.xlpf.", 1.6531, "rest")
    with pytest.raises(spicerun.SpiceError):
        loop_check.check_filter({"vctrl": 1.6531}, "xcore.xlpf.", 1.6531, "rest")

def test_divider_state_holds_cml_and_cmos_levels():
    held = loop_check.divider_state(TT)
    assert len(held) == 41
    assert held["xtop.xdiv.xcell1.an"] == pytest.approx(3.3)
    assert held["xtop.xdiv.xcell1.ap"] == pytest.approx(3.0)
    assert held["xtop.xdiv.out1p"] == pytest.approx(3.3)
    assert held["xtop.xdiv.mod1p"] == pytest.approx(3.0)
    assert held["xtop.xdiv.xcell4.a_m1"] == pytest.approx(1.2)
    assert held["xtop.xdiv.xcell2.a_m1"] == 0.0
    assert held["xtop.xdiv.xcell4.l_m1"] == pytest.approx(1.2)


def test_logic_state_follows_band_code_and_controls():
    held = loop_check.logic_state(9, 13, TT)
    assert len(held) == 2 * 15 + 2 + 7 + 13
    assert held["xcore.xlsb3.x"] == pytest.approx(3.3) and held["xcore.xlsb3.xb"] == 0.0
    assert held["xcore.xlsb2.x"] == 0.0 and held["xcore.xlsb2.xb"] == pytest.approx(3.3)
    assert held["xcore.xlsb0.x"] == pytest.approx(3.3)
    assert [held[f"xcore.xlsc{bit}.x"] > 0 for bit in range(5, -1, -1)] == [False, False, True, True, False, True]
    assert held["xcore.xlsbe.x"] == pytest.approx(3.3) and held["xcore.xlscp.x"] == pytest.approx(3.3)
    assert held["xcore.xlspe.x"] == 0.0 and held["xcore.xlsps1.x"] == 0.0
    assert held["xcore.up"] == 0.0 and held["xcore.dn"] == 0.0
    assert held["xcore.xpfd.rstb"] == 0.0 and held["xcore.xpfd.both"] == pytest.approx(1.2)
    assert held["xcore.xcp.upob"] == pytest.approx(3.3) and held["xcore.xcp.upo"] == 0.0
    assert held["xcore.xcp.dnob"] == pytest.approx(3.3) and held["xcore.xcp.dno"] == 0.0

    # Band and code bits are not swapped in order
    swapped = loop_check.logic_state(6, 44, TT)
    assert swapped["xcore.xlsb3.x"] == 0.0 and swapped["xcore.xlsb1.x"] == pytest.approx(3.3)
    assert swapped["xcore.xlsc5.x"] == pytest.approx(3.3) and swapped["xcore.xlsc0.x"] == 0.0


def test_logic_check_takes_a_kept_state_and_refuses_a_lost_or_missing_node():
    held = loop_check.logic_state(7, 15, TT)
    loop_check.check_logic(dict(held), held, "rest")
    flipped = dict(held, **{"xcore.xlsb2.x": 0.0})
    with pytest.raises(spicerun.SpiceError):
        loop_check.check_logic(flipped, held, "rest")
    with pytest.raises(spicerun.SpiceError):
        loop_check.check_logic(dict(held, **{"xcore.dn": 0.6}), held, "rest")
    missing = dict(held)
    del missing["xcore.up"]
    with pytest.raises(spicerun.SpiceError):
        loop_check.check_logic(missing, held, "rest")


def test_held_state_places_rest_nodes_in_the_top_and_kicks_the_ring():
    core = {"vctrl": 1.65, "xcore.cpout": 1.65, "xcore.c1node": 1.65, "xcore.xlpf.xr1.n1": 1.65,
            "ib_ring": 1.1}
    ring = {"xring.s1p": 3.14, "xring.s1n": 3.14, "ckp": 3.15, "clk_out": 0.0}
    divider = {"xdiv.xcell1.xqk0.t": 1.5, "xdiv.xcell1.kp": 2.4, "xdiv.xcell1.an": 3.1, "div_clk": 0.0,
               "ib_div": 0.9, "ckn": 3.0}
    lines = loop_check.held_state(core, ring, divider, TT).splitlines()
    held = {line.split("(")[1].split(")")[0]: float(line.split("=")[1]) for line in lines}
    assert "xtop.vctrl" not in held and "xtop.xcore.cpout" not in held and "xtop.xcore.c1node" not in held
    assert held["xtop.xcore.xlpf.xr1.n1"] == pytest.approx(1.65)
    assert held["xtop.ib_ring"] == pytest.approx(1.1)
    assert held["clk_out"] == 0.0
    assert held["xtop.xring.s1p"] - held["xtop.xring.s1n"] == pytest.approx(loop_check.KICK)
    assert held["xtop.xring.s1p"] > 3.14 > held["xtop.xring.s1n"]

    # The divider's own nodes, thermal ones too, but not its inputs; the
    # count state wins over the rest run
    assert held["xtop.xdiv.xcell1.xqk0.t"] == pytest.approx(1.5)
    assert held["xtop.xdiv.xcell1.kp"] == pytest.approx(2.4)
    assert held["div_clk"] == 0.0
    assert held["xtop.xdiv.xcell1.an"] == pytest.approx(3.3)
    assert "xtop.ckn" not in held and "xtop.ib_div" not in held
    with pytest.raises(spicerun.SpiceError):
        loop_check.held_state(core, {"ckp": 3.15}, divider, TT)


def test_thermal_nodes_are_the_instance_t_nodes():
    state = {"xdiv.xcell1.xqk0.t": 0.0, "xdiv.xcell1.xqa1.t": 0.0, "xdiv.xcell1.xr1.dt": 0.0,
             "xdiv.xcell1.tail": 1.0, "t": 0.5, "xdiv.out": 1.0}
    assert loop_check.thermal_nodes(state) == ["xdiv.xcell1.xqa1.t", "xdiv.xcell1.xqk0.t"]
    assert loop_check.thermal_nodes({"xdiv.out": 1.0}) == []


def test_rest_deck_can_hold_the_supplies_at_zero():
    powered = loop_check.rest_deck("a", "* header", "r1 a 0 1k", "a.raw")
    cold = loop_check.rest_deck("a", "* header", "r1 a 0 1k", "a.raw", powered=False)
    assert "vsup33  vdd33 0 {vdd33}" in powered and "vsup    vdd   0 {vdd}" in powered
    assert "vsup33  vdd33 0 0\n" in cold and "vhigh   lhi   0 0\n" in cold


# ---------------------------------------------------------------------------
# Ring counts and net charge
# ---------------------------------------------------------------------------
RATIOS = np.array([24, 25, 23, 26, 24, 22, 27, 24])


def edges_of(ratios, lag, jitter=None):
    ring = np.arange(int(ratios.sum()) + 40) / RING + 1e-9
    at = np.concatenate([[3], 3 + np.cumsum(ratios)])
    div = ring[at] + lag / RING
    if jitter is not None:
        div = div + jitter / RING
    return ring, div


@pytest.mark.parametrize("lag", [0.5, 0.998, 0.002])
def test_ring_counts_give_the_ratio_sequence(lag):
    jitter = np.resize([0.004, -0.004], RATIOS.size + 1)
    ring, div = edges_of(RATIOS, lag, jitter)
    assert list(loop_check.ring_counts(ring, div, ring[-1])) == list(RATIOS)


def test_ring_counts_hold_where_plain_counts_slip():
    jitter = np.resize([0.004, -0.004], RATIOS.size + 1)
    ring, div = edges_of(RATIOS, 0.998, jitter)
    plain = loopmeas.counts_between(ring, div)
    assert list(plain) != list(RATIOS)
    assert list(loop_check.ring_counts(ring, div, ring[-1])) == list(RATIOS)


def test_ring_counts_reject_too_few_or_outlying_edges():
    ring, div = edges_of(RATIOS, 0.5)
    with pytest.raises(loopmeas.MeasureError):
        loop_check.ring_counts(ring[:2], div, ring[-1])
    with pytest.raises(loopmeas.MeasureError):
        loop_check.ring_counts(ring, np.concatenate([[ring[0] - 1e-9], div]), ring[-1])
    with pytest.raises(loopmeas.MeasureError):
        loop_check.ring_counts(ring, np.concatenate([div, [ring[-1] + 1e-9]]), ring[-1])


@pytest.mark.parametrize("lag", [0.12, 0.3])
def test_ring_counts_take_a_last_divider_edge_after_the_last_ring_edge(lag):
    # The waves end 0.75 of a ring cycle after the last divider's ring edge:
    # its div_clk edge follows the last ring edge, and its period is whole.
    ring, div = edges_of(RATIOS, lag)
    last = np.searchsorted(ring, div[-1]) - 1
    end = ring[last] + 0.75 / RING
    kept = ring[ring <= end]
    assert div[-1] > kept[-1]
    assert list(loop_check.ring_counts(kept, div, end)) == list(RATIOS)
    # Waves that end before the period's bound leave it uncounted
    with pytest.raises(loopmeas.MeasureError):
        loop_check.ring_counts(kept, div, ring[last] + 0.45 / RING)


def test_net_charges_of_known_steps():
    time_axis = np.linspace(0, 40e-9, 4001)
    charge = 100e-15 * (time_axis > 9e-9) - 30e-15 * (time_axis > 17.5e-9) + 2e-15 * time_axis / 40e-9
    charges = loop_check.net_charges(time_axis, charge, [8e-9, 16e-9, 24e-9], 8e-9)
    assert charges == pytest.approx([100.4e-15, -29.6e-15, 0.4e-15], abs=0.05e-15)
    with pytest.raises(loopmeas.MeasureError):
        loop_check.net_charges(time_axis, charge, [2e-9], 8e-9)
    with pytest.raises(loopmeas.MeasureError):
        loop_check.net_charges(time_axis, charge, [38e-9], 8e-9)


def test_node_capacitances_of_a_known_filter():
    time_axis = np.arange(0, 60e-9, 5e-12)
    current = np.zeros_like(time_axis)
    edges = np.arange(1, 7) * 8e-9
    for edge, sign in zip(edges, [1, -1, 1, 1, -1, 1]):
        current[(time_axis > edge + 0.2e-9) & (time_axis < edge + 0.5e-9)] = sign * 100e-6
    c1node, cpout, vctrl = filter_response(time_axis, current, c2=2.0e-12, c3=0.4e-12)
    c2, c3 = loop_check.node_capacitances(time_axis, c1node, cpout, vctrl, edges)
    assert c2 == pytest.approx(2.0e-12, rel=0.03)
    assert c3 == pytest.approx(0.4e-12, rel=0.1)
    with pytest.raises(loopmeas.MeasureError):
        loop_check.node_capacitances(time_axis, c1node, cpout, vctrl, edges[:3])
    with pytest.raises(loopmeas.MeasureError):
        loop_check.node_capacitances(time_axis, c1node, 10 * cpout, vctrl, edges)


# ---------------------------------------------------------------------------
# Judging a synthetic run
# ---------------------------------------------------------------------------
def filter_response(time_axis, current, c1=loop_check.C1, c2=1.7e-12, c3=0.25e-12, r1=10e3, r3=20e3, start=1.65):
    """c1node, cpout and vctrl of the loop filter driven by a pump current."""
    v1, v2, v3 = (np.full(time_axis.size, start) for _ in range(3))
    step = time_axis[1] - time_axis[0]
    for k in range(1, time_axis.size):
        i1 = (v2[k - 1] - v1[k - 1]) / r1
        i3 = (v2[k - 1] - v3[k - 1]) / r3
        v1[k] = v1[k - 1] + step * i1 / c1
        v2[k] = v2[k - 1] + step * (current[k - 1] - i1 - i3) / c2
        v3[k] = v3[k - 1] + step * i3 / c3
    return v1, v2, v3


def synthetic_run(errors, gain=100e-6, lag=0.7, ratios=RATIOS, c1=loop_check.C1):
    """Waves and logic log of a run whose divider edges follow ratios exactly.

    Reference edge k comes errors[k] before the divider edge of period k + 1,
    and the pump delivers gain times that error as charge just after it.
    """
    step = 5e-12
    ring, div = edges_of(ratios, lag)
    time_axis = np.arange(0, ring[-1] + 1e-9, step)
    swing = 0.3 * np.sin(2 * np.pi * RING * (time_axis - 1e-9))

    def pulses(starts, width):
        level = np.zeros_like(time_axis)
        for start in starts:
            level += np.clip((time_axis - start) / 30e-12, 0, 1) - np.clip((time_axis - start - width) / 30e-12, 0, 1)
        return level

    ref = div[1:1 + len(errors)] - np.asarray(errors)
    enable = ref[0] - 4e-9
    current = np.zeros_like(time_axis)
    for at, error in zip(ref, errors):
        current += gain * error / 100e-12 * pulses([at + abs(error) + 0.2e-9], 100e-12 - 30e-12) * 100 / 70
    c1node, cpout, vctrl = filter_response(time_axis, current, c1)
    wave = {"time": time_axis, "v(xtop.ckp)": 3.15 + swing / 2, "v(xtop.ckn)": 3.15 - swing / 2,
            "v(div_clk)": 1.2 * pulses(div - 15e-12, 0.7e-9), "v(ref_clk)": 1.2 * pulses(ref - 15e-12, 4e-9),
            "v(pfd_en)": 1.2 * np.clip((time_axis - enable) / 50e-12, 0, 1),
            "v(xtop.vctrl)": vctrl, "v(xtop.xcore.cpout)": cpout, "v(xtop.xcore.c1node)": c1node}
    in_force = np.concatenate([ratios, [24]])
    loaded = np.concatenate([in_force[1:], [25]])
    return wave, loop_check.LogicLog(int(in_force[0]), div + 1e-12, in_force, loaded, ref)


ERRORS = np.array([0.3e-9, -0.5e-9, 0.1e-9, -0.04e-9, 0.8e-9, 0.01e-9])


def test_judge_a_clean_run():
    wave, log = synthetic_run(ERRORS)
    record = loop_check.judge(wave, log, 1.2, cycles=ERRORS.size)
    assert record.periods_checked == RATIOS.size - 1
    assert list(record.counts) == list(RATIOS[1:])
    assert record.count_errors == 0
    assert (record.correction_right, record.correction_counted) == (5, 5)
    assert np.allclose(record.errors, ERRORS, atol=2e-12)
    assert record.charges == pytest.approx(100e-6 * ERRORS, abs=0.5e-15)
    assert record.cpout_c == pytest.approx(1.7e-12, rel=0.03)
    assert record.vctrl_c == pytest.approx(0.25e-12, rel=0.1)


def test_judge_takes_given_node_capacitances():
    wave, log = synthetic_run(ERRORS)
    record = loop_check.judge(wave, log, 1.2, cycles=ERRORS.size, capacitances=(loop_check.C1, 1.7e-12, 0.25e-12))
    assert record.charges == pytest.approx(100e-6 * ERRORS, abs=0.5e-15)
    assert (record.correction_right, record.correction_counted) == (5, 5)
    doubled = loop_check.judge(wave, log, 1.2, cycles=ERRORS.size,
                               capacitances=(loop_check.C1, 3.4e-12, 0.5e-12))
    assert not np.allclose(doubled.charges, record.charges, atol=5e-15)


def test_judge_takes_the_corners_c1():
    # A filter with 10 % less C1 than nominal, as at the fast corner
    wave, log = synthetic_run(ERRORS, c1=0.9 * loop_check.C1)
    record = loop_check.judge(wave, log, 1.2, cycles=ERRORS.size,
                              capacitances=(0.9 * loop_check.C1, 1.7e-12, 0.25e-12))
    assert record.charges == pytest.approx(100e-6 * ERRORS, abs=0.5e-15)
    nominal = loop_check.judge(wave, log, 1.2, cycles=ERRORS.size,
                               capacitances=(loop_check.C1, 1.7e-12, 0.25e-12))
    assert not np.allclose(nominal.charges, record.charges, atol=2e-15)


def test_judge_catches_a_wrong_logged_ratio():
    wave, log = synthetic_run(ERRORS)
    log.in_force[3] += 1
    log.loaded[2] += 1
    record = loop_check.judge(wave, log, 1.2, cycles=ERRORS.size)
    assert record.count_errors == 1


def test_judge_fails_on_a_log_that_breaks_the_ratio_register():
    wave, log = synthetic_run(ERRORS)
    log.in_force[3] += 1
    with pytest.raises(spicerun.SpiceError):
        loop_check.judge(wave, log, 1.2, cycles=ERRORS.size)
    wave, log = synthetic_run(ERRORS)
    log.first = 16
    with pytest.raises(spicerun.SpiceError):
        loop_check.judge(wave, log, 1.2, cycles=ERRORS.size)


def test_judge_catches_a_correction_of_the_wrong_sign():
    wave, log = synthetic_run(ERRORS, gain=-100e-6)
    record = loop_check.judge(wave, log, 1.2, cycles=ERRORS.size)
    assert (record.correction_right, record.correction_counted) == (0, 5)


def test_judge_keeps_the_counts_when_a_miscounting_run_spoils_the_charge_fit():
    wave, log = synthetic_run(ERRORS)
    wave["v(xtop.xcore.cpout)"] = wave["v(xtop.xcore.cpout)"] + 0.05 * np.sin(2e9 * wave["time"])
    with pytest.raises(loopmeas.MeasureError):
        loop_check.judge(wave, log, 1.2, cycles=ERRORS.size)
    log.in_force[3] += 1
    log.loaded[2] += 1
    record = loop_check.judge(wave, log, 1.2, cycles=ERRORS.size)
    assert (record.count_errors, record.periods_checked) == (1, RATIOS.size - 1)
    assert (record.correction_right, record.correction_counted) == (0, 0)


def test_judge_fails_on_a_missing_log_edge_or_short_run():
    wave, log = synthetic_run(ERRORS)
    log.div_edges = np.delete(log.div_edges, 4)
    log.in_force = np.delete(log.in_force, 4)
    log.loaded = np.delete(log.loaded, 4)
    with pytest.raises(spicerun.SpiceError):
        loop_check.judge(wave, log, 1.2, cycles=ERRORS.size)
    wave, log = synthetic_run(ERRORS)
    with pytest.raises(spicerun.SpiceError):
        loop_check.judge(wave, log, 1.2, cycles=ERRORS.size + 3)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def test_deck_takes_every_parameter_and_the_held_state(tmp_path):
    parameters = {**loop_check.bits("band", 7, 4), **loop_check.bits("code", 15, 6),
                  **loop_check.bits("first", 8, 4), "lock_vctrl": "1.65310", "tfirst": "5.46e-9"}
    deck = loopdeck.fill_deck(loop_check.DECK, parameters, "* header", tmp_path / "deck.sp",
                              {"HOLD": ".ic v(xtop.xring.s1p)=3.15\n"})
    text = deck.read_text()
    assert ".param band3 = 0" in text and ".param band0 = 1" in text
    assert ".param code4 = 0" in text and ".param code3 = 1" in text
    assert ".param first3 = 1" in text and ".param first0 = 0" in text
    assert ".ic v(xtop.xring.s1p)=3.15" in text and "* @HOLD" not in text
    assert "$ROOT" not in text
