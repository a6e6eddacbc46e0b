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
    assert held["xtop.xdiv.xcell4.a_m1"] == 0.0
    assert held["xtop.xdiv.xcell3.a_m1"] == pytest.approx(1.2)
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
    powered = loop_check.rest_deck("a", "* header", "r1 a 0 1k", "a.raw", "top.sp")
    cold = loop_check.rest_deck("a", "* header", "r1 a 0 1k", "a.raw", "top.sp", powered=False)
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


# ---------------------------------------------------------------------------
# Judging a synthetic run
# ---------------------------------------------------------------------------
BUFFER_DELAY = 60e-12


def synthetic_run(errors, gain=100e-6, lag=0.7, ratios=RATIOS, offset=0.0):
    """Waves and logic log of a run whose divider edges follow ratios exactly.

    Reference edge k comes errors[k] before the divider edge of period k + 1,
    and the pump drives gain times (error - offset) as charge through the
    cpout sense source just after it. Returns the waves, the log and the
    lead of the first reference edge on the first div_clk edge.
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
        current += gain * (error - offset) / 100e-12 * pulses([at + abs(error) + 0.2e-9], 100e-12 - 30e-12) * 100 / 70
    wave = {"time": time_axis, "v(xtop.ckp)": 3.15 + swing / 2, "v(xtop.ckn)": 3.15 - swing / 2,
            "v(div_clk)": 1.2 * pulses(div - 15e-12, 0.7e-9), "v(ref_clk)": 1.2 * pulses(ref - 15e-12, 4e-9),
            "v(ref_in)": 1.2 * pulses(ref - 15e-12 - BUFFER_DELAY, 4e-9),
            "v(pfd_en)": 1.2 * np.clip((time_axis - enable) / 50e-12, 0, 1), loop_check.SENSE_WAVE: current}
    in_force = np.concatenate([ratios, [24]])
    loaded = np.concatenate([in_force[1:], [25]])
    lead = ref[0] - BUFFER_DELAY - div[0] - loop_check.EDGE / 2
    return wave, loop_check.LogicLog(int(in_force[0]), div + 1e-12, in_force, loaded, ref), lead


ERRORS = np.array([0.3e-9, -0.5e-9, 0.1e-9, -0.04e-9, 0.8e-9, 0.01e-9])


def test_judge_a_clean_run():
    wave, log, lead = synthetic_run(ERRORS)
    record = loop_check.judge(wave, log, 1.2, cycles=ERRORS.size, lead=lead)
    assert record.periods_checked == RATIOS.size - 1
    assert list(record.counts) == list(RATIOS[1:])
    assert record.count_errors == 0
    assert np.allclose(record.errors, ERRORS, atol=2e-12)
    assert record.charges == pytest.approx(100e-6 * ERRORS, abs=0.5e-15)
    assert record.law.slope == pytest.approx(100e-6, rel=0.01)
    assert record.law.offset == pytest.approx(0, abs=2e-12)
    assert record.start_hz == pytest.approx(RING, rel=1e-4)
    assert record.failures == []


def test_judge_finds_a_known_offset():
    wave, log, lead = synthetic_run(ERRORS, offset=-60e-12)
    record = loop_check.judge(wave, log, 1.2, cycles=ERRORS.size, lead=lead)
    assert record.law.offset == pytest.approx(-60e-12, abs=2e-12)
    assert record.failures == []


def test_judge_fails_a_pump_of_the_wrong_sign():
    wave, log, lead = synthetic_run(ERRORS, gain=-100e-6)
    record = loop_check.judge(wave, log, 1.2, cycles=ERRORS.size, lead=lead)
    assert record.law.slope < 0
    assert "slope of the wrong sign" in record.failures


def test_judge_catches_a_wrong_logged_ratio():
    wave, log, lead = synthetic_run(ERRORS)
    log.in_force[3] += 1
    log.loaded[2] += 1
    record = loop_check.judge(wave, log, 1.2, cycles=ERRORS.size, lead=lead)
    assert record.count_errors == 1
    assert record.failures == ["1 count errors"]


def test_judge_fails_on_a_log_that_breaks_the_ratio_register():
    wave, log, lead = synthetic_run(ERRORS)
    log.in_force[3] += 1
    with pytest.raises(spicerun.SpiceError):
        loop_check.judge(wave, log, 1.2, cycles=ERRORS.size, lead=lead)
    wave, log, lead = synthetic_run(ERRORS)
    log.first = 16
    with pytest.raises(spicerun.SpiceError):
        loop_check.judge(wave, log, 1.2, cycles=ERRORS.size, lead=lead)


def test_judge_fails_on_a_missing_log_edge_short_run_or_misplaced_reference():
    wave, log, lead = synthetic_run(ERRORS)
    log.div_edges = np.delete(log.div_edges, 4)
    log.in_force = np.delete(log.in_force, 4)
    log.loaded = np.delete(log.loaded, 4)
    with pytest.raises(spicerun.SpiceError):
        loop_check.judge(wave, log, 1.2, cycles=ERRORS.size, lead=lead)
    wave, log, lead = synthetic_run(ERRORS)
    with pytest.raises(spicerun.SpiceError):
        loop_check.judge(wave, log, 1.2, cycles=ERRORS.size + 3, lead=lead)
    with pytest.raises(spicerun.SpiceError):
        loop_check.judge(wave, log, 1.2, cycles=ERRORS.size, lead=lead + 50e-12)


def test_judge_fails_without_the_sense_current():
    wave, log, lead = synthetic_run(ERRORS)
    del wave[loop_check.SENSE_WAVE]
    with pytest.raises(KeyError):
        loop_check.judge(wave, log, 1.2, cycles=ERRORS.size, lead=lead)


def test_start_frequency_of_a_known_ring():
    ring = np.arange(40) / 3.0375e9
    assert loop_check.start_frequency(ring, 1e-9, 9e-9) == pytest.approx(3.0375e9, rel=1e-9)
    slow = np.arange(40) / 3.0e9
    assert loop_check.start_frequency(slow, 1e-9, 9e-9) == pytest.approx(3.0e9, rel=1e-9)
    with pytest.raises(loopmeas.MeasureError):
        loop_check.start_frequency(ring, 1e-9, 2e-9)


def test_trim_frequency_reads_the_ring_up_to_pfd_en():
    wave, _, _ = synthetic_run(ERRORS)
    assert loop_check.trim_frequency(wave, 1.2) == pytest.approx(RING, rel=1e-4)
    wave["v(pfd_en)"] = np.zeros_like(wave["time"])
    with pytest.raises(spicerun.SpiceError):
        loop_check.trim_frequency(wave, 1.2)


def test_the_lead_puts_the_intended_error_on_the_first_judged_cycle():
    # first div_clk edge at 3 ns, ring at N f_ref, first ratio in force
    first_div = 3e-9
    second_div = first_div + loopdeck.N_INT / (loopdeck.N_MEAN * loopdeck.F_REF)
    first_judged_ref = first_div + loop_check.LEAD + 1 / loopdeck.F_REF
    assert second_div - first_judged_ref == pytest.approx(loop_check.INITIAL_ERROR, abs=1e-15)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def test_deck_takes_every_parameter_and_the_held_state(tmp_path):
    parameters = {**loop_check.bits("band", 7, 4), **loop_check.bits("code", 15, 6),
                  **loop_check.bits("first", 8, 4), "lock_vctrl": "1.65310", "tlead": "9.0e-10"}
    deck = loopdeck.fill_deck(loop_check.DECK, parameters, "* header", tmp_path / "deck.sp",
                              {"HOLD": ".ic v(xtop.xring.s1p)=3.15\n", "TOP": ".include top.sp",
                               "START": loop_check.start_lines(1.2)})
    text = deck.read_text()
    assert ".param band3 = 0" in text and ".param band0 = 1" in text
    assert ".param code4 = 0" in text and ".param code3 = 1" in text
    assert ".param first3 = 1" in text and ".param first0 = 0" in text
    assert ".ic v(xtop.xring.s1p)=3.15" in text and "* @HOLD" not in text
    assert ".include top.sp" in text and "loft_top.sp" not in text.replace("copy of loft_top.sp", "")
    assert "stop when v(div_clk) > 0.6000" in text and "resume" in text
    assert ".option warn=1" in text
    assert "$ROOT" not in text


def test_start_lines_place_the_reference_from_the_first_divider_edge():
    lines = loop_check.start_lines(1.2, lead=0.9e-9, period=8e-9, edge=80e-12).splitlines()
    assert lines[0] == "stop when v(div_clk) > 0.6000"
    assert "let first_ref = first_div + 9.000000e-10" in lines
    assert "let enable = first_ref + 4.000000e-09" in lines
    assert lines[-2:] == ["delete all", "resume"]


# ---------------------------------------------------------------------------
# Stand-ins and the bench copy of the top
# ---------------------------------------------------------------------------
CELLS = (CASES / "loop_standin_cells.spice").read_text()


def test_stand_ins_are_the_diodes_of_the_cells():
    found = loop_check.stand_ins(CELLS, loop_check.hierarchy_text())
    assert found["ib_ring"] == ["ib_ring ib_ring 0 0 sg13_hv_nmos w=8u l=2u ng=2 m=1"]
    assert found["ib_buf"][0].startswith("ib_buf ib_buf 0 0 sg13_hv_nmos w=2u l=1u")
    assert found["ib_div"] == ["ib_div ib_div 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=1"]
    assert found["ib_out"] == ["ib_out ib_out 0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1"]
    assert set(found) == set(loop_check.BIAS_OUTPUTS)
    lines = loop_check.stand_in_lines(found)
    assert "xl_ib_ring_0 ib_ring ib_ring 0 0 sg13_hv_nmos w=8u l=2u ng=2 m=1\n" in lines


def test_a_changed_cell_device_changes_its_stand_in():
    resized = CELLS.replace("XM1 ibias ibias vss vss sg13_hv_nmos w=8u l=2u ng=2 m=1",
                            "XM1 ibias ibias vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1")
    assert resized != CELLS
    found = loop_check.stand_ins(resized, loop_check.hierarchy_text())
    assert found["ib_ring"] == ["ib_ring ib_ring 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1"]


def test_a_missing_or_odd_cell_device_fails():
    missing = CELLS.replace("XM1 ibias ibias vss vss sg13_hv_nmos w=8u l=2u ng=2 m=1\n", "")
    with pytest.raises(spicerun.SpiceError):
        loop_check.stand_ins(missing, loop_check.hierarchy_text())
    # a device that takes the current but is no diode to a rail
    cascode = CELLS.replace("XMN6 ibias ibias vss vss", "XMN6 ibias ibias mid vss")
    with pytest.raises(spicerun.SpiceError):
        loop_check.stand_ins(cascode, loop_check.hierarchy_text())
    resistor = CELLS.replace("XM0 ibias ibias vss vss", "XR9 ibias vss vss rppd w=1u l=1u\nXM0 ibias ibias vss vss")
    with pytest.raises(spicerun.SpiceError):
        loop_check.stand_ins(resistor, loop_check.hierarchy_text())
    with pytest.raises(spicerun.SpiceError):
        loop_check.stand_ins("", loop_check.hierarchy_text())


def test_included_text_reads_every_include_and_fails_on_a_missing_one(tmp_path):
    (tmp_path / "a.spice").write_text(".subckt a x\n.ends\n")
    header = f"* run\n.lib models.lib tt\n.include {tmp_path / 'a.spice'}\n"
    assert ".subckt a x" in loop_check.included_text(header)
    with pytest.raises(spicerun.SpiceError):
        loop_check.included_text(header + f".include {tmp_path / 'absent.spice'}\n")


def test_sensed_top_puts_the_source_between_pump_and_cpout():
    text = loop_check.sensed_top((ROOT / "spice" / "loft_top.sp").read_text())
    core = loop_check.subcircuits(text)["loft_core"]
    pump = next(tokens for tokens in core.elements if tokens[-1] == "cp")
    assert "cpout" not in pump and "cpout_pump" in pump
    assert ["vcpout", "cpout_pump", "cpout", "0"] in [list(tokens) for tokens in core.elements]
    assert any(tokens[0] == "xlpf" and "cpout" in tokens for tokens in core.elements)
    with pytest.raises(spicerun.SpiceError):
        loop_check.sensed_top("* no pump\n.subckt loft_core a\nr1 a 0 1k\n.ends\n")


# ---------------------------------------------------------------------------
# Safe operating area
# ---------------------------------------------------------------------------
def test_soa_warnings_of_a_captured_log():
    found = loop_check.soa_warnings((CASES / "loop_soa_ngspice.log").read_text())
    assert len(found) == 5
    assert set(found) == {("q.xq1.qnpn13g2", "Vce_max")}


def test_soa_warnings_fail_on_a_garbled_or_missing_log():
    with pytest.raises(spicerun.SpiceError):
        loop_check.soa_warnings((CASES / "loop_soa_ngspice_garbled.log").read_text())
    cut = (CASES / "loop_soa_ngspice.log").read_text().split("Total analysis time")[0]
    with pytest.raises(spicerun.SpiceError):
        loop_check.soa_warnings(cut)
    with pytest.raises(spicerun.SpiceError):
        loop_check.soa_warnings("")
    clean = "\n".join(line for line in (CASES / "loop_soa_ngspice.log").read_text().splitlines()
                      if "exceeded" not in line)
    assert loop_check.soa_warnings(clean) == []
