# ---------------------------------------------------------------------------
# test_startup.py: checks of the start-up bench measurements
# ---------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import startup_post  # noqa: E402

VDD   = 1.2
VDD33 = 3.3
VMID  = 1.55


# ---------------------------------------------------------------------------
# Synthetic runs
# ---------------------------------------------------------------------------
def run(ramp_end=2e-6, enable_at=None, stop=8e-6, points=8001):
    """Supplies ramp from zero to ramp_end; the filter sits on vmid, every
    thin-oxide node at a safe level; bias_en follows vdd unless enable_at."""
    time = np.linspace(0, stop, points)
    rise = np.clip(time / ramp_end, 0, 1)
    columns = {name: np.zeros_like(time) for name in startup_post.COLUMNS}
    columns["time"] = time
    columns["v(vdd33)"] = VDD33 * rise
    columns["v(vdd)"] = VDD * rise
    columns["v(lhi)"] = VDD * rise
    columns["v(xcore.cpout)"] = VMID * rise
    columns["v(vctrl)"] = VMID * rise
    columns["v(vmid_ref)"] = VMID * rise
    columns["v(xlsd.gp)"] = 0.9 * rise
    columns["v(xlsd.gn)"] = 0.7 * rise
    columns["v(xlsd.x2)"] = 0.95 * rise
    columns["v(xlsd.ts)"] = 0.13 * rise
    columns["v(xlsd.dn)"] = 0.37 * rise
    columns["v(xlsd.dp)"] = 1.15 * rise
    columns["v(xobuf.bp)"] = 0.6 * rise
    columns["v(xobuf.bn)"] = 0.6 * rise
    columns["v(xobuf.ap)"] = 0.6 * rise
    columns["v(xobuf.an)"] = 0.6 * rise
    if enable_at is None:
        columns["v(bias_en)"] = VDD * rise
        columns["i(vmring)"] = 50e-6 * rise
    else:
        columns["v(bias_en)"] = np.where(time >= enable_at, VDD, 0.0)
        columns["i(vmring)"] = 50e-6 * np.clip((time - enable_at) / 1e-6, 0, 1)
    return columns


def bump(columns, name, height, start, stop):
    inside = (columns["time"] >= start) & (columns["time"] < stop)
    columns[name] = columns[name] + height * inside
    return columns


def write(path, columns, names=None):
    names = names or startup_post.COLUMNS
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="")


# ---------------------------------------------------------------------------
# Thin-oxide gate stress
# ---------------------------------------------------------------------------
def test_gate_to_ground_of_the_pair():
    columns = bump(run(), "v(xlsd.gp)", 0.6, 3e-6, 3.5e-6)
    volts, device, instant = startup_post.gate_stress(columns)
    assert volts == pytest.approx(1.5, abs=1e-9)
    assert device == "ls_down M3"
    assert 3e-6 <= instant < 3.5e-6


def test_gate_to_supply_of_a_pmos():
    # ap pulled to 0 while vdd is up: 1.2 V across MP1p, gate below source
    columns = bump(run(), "v(xobuf.ap)", -0.6, 5e-6, 5.2e-6)
    volts, device, _ = startup_post.gate_stress(columns)
    assert volts == pytest.approx(VDD, abs=1e-9)
    assert device == "outbuf MP1p"


def test_gate_of_the_clamp_pull_down():
    # idle above vdd would stress M22 against vss
    columns = bump(run(), "v(xlsd.idle)", 1.4, 2.5e-6, 2.6e-6)
    volts, device, instant = startup_post.gate_stress(columns)
    assert volts == pytest.approx(1.4, abs=1e-9)
    assert device == "ls_down M22"
    assert 2.5e-6 <= instant < 2.6e-6


@pytest.mark.parametrize("order", [1, -1])
def test_worst_gate_over_cases_in_both_orders(order):
    low = bump(run(enable_at=4e-6), "v(xlsd.gn)", 0.5, 3e-6, 3.1e-6)
    high = bump(run(), "v(xlsd.gp)", 0.9, 6e-6, 6.1e-6)
    names = ("first", "second")[::order]
    figures, note = startup_post.summarize(dict(zip(names, (low, high))))
    assert figures["lv_gate_max_v"] == pytest.approx(1.8, abs=1e-9)
    assert "ls_down M3" in note and f"case {names[1]}" in note


# ---------------------------------------------------------------------------
# Filter hold
# ---------------------------------------------------------------------------
def test_hold_counts_inside_the_window_only():
    # 200 mV during the ramp and 12 mV on vctrl after it
    columns = bump(run(), "v(xcore.cpout)", -0.2, 1.0e-6, 1.5e-6)
    columns = bump(columns, "v(vctrl)", 0.012, 4e-6, 4.2e-6)
    assert startup_post.filter_hold(columns) == pytest.approx(0.012, abs=1e-9)


def test_hold_against_the_unloaded_tap():
    # The filter sags 15 mV below a tap that stays put
    columns = bump(run(), "v(xcore.cpout)", -0.015, 5e-6, 6e-6)
    assert startup_post.filter_hold(columns) == pytest.approx(0.015, abs=1e-9)
    columns = bump(run(), "v(vmid_ref)", 0.015, 5e-6, 6e-6)
    assert startup_post.filter_hold(columns) == pytest.approx(0.015, abs=1e-9)


def test_hold_window_starts_one_microsecond_after_the_supplies():
    columns = bump(run(ramp_end=2e-6), "v(vctrl)", 0.05, 2.5e-6, 2.9e-6)
    assert startup_post.filter_hold(columns) == pytest.approx(0.0, abs=1e-9)
    columns = bump(run(ramp_end=2e-6), "v(vctrl)", 0.05, 3.1e-6, 3.3e-6)
    assert startup_post.filter_hold(columns) == pytest.approx(0.05, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_hold_over_cases_in_both_orders(order):
    small = bump(run(enable_at=4e-6), "v(xcore.cpout)", 0.004, 5e-6, 5.1e-6)
    large = bump(run(), "v(vctrl)", -0.009, 5e-6, 5.1e-6)
    cases = dict(zip(("a", "b")[::order], (small, large)))
    assert startup_post.summarize(cases)[0]["filter_hold_mv"] == pytest.approx(9.0, abs=1e-6)


# ---------------------------------------------------------------------------
# Bias start
# ---------------------------------------------------------------------------
def test_bias_start_from_the_enable_edge():
    # linear from the edge to 50 uA in 1 us: 90 % after 0.9 us
    columns = run(enable_at=4e-6)
    assert startup_post.bias_start(columns) == pytest.approx(0.9e-6, abs=2e-9)


def test_enable_with_the_supply_gives_no_start_time():
    assert startup_post.bias_start(run()) is None


def test_bias_start_needs_an_enable_after_the_supplies():
    with pytest.raises(startup_post.MeasureError, match="bias_en"):
        startup_post.summarize({"together": run()})


def test_bias_that_never_runs_fails():
    columns = run(enable_at=4e-6)
    columns["i(vmring)"] = np.zeros_like(columns["time"])
    with pytest.raises(startup_post.MeasureError, match="not running"):
        startup_post.bias_start(columns)


def test_slowest_bias_start_over_cases():
    slow = run(enable_at=4e-6)
    slow["i(vmring)"] = 50e-6 * np.clip((slow["time"] - 4e-6) / 2e-6, 0, 1)
    fast = run(enable_at=4e-6)
    for cases in ({"a": slow, "b": fast}, {"a": fast, "b": slow}):
        assert startup_post.summarize(cases)[0]["bias_start_us"] == pytest.approx(1.8, abs=2e-3)


# ---------------------------------------------------------------------------
# Reading the run
# ---------------------------------------------------------------------------
def test_reads_a_written_case(tmp_path):
    path = tmp_path / "startup_together.txt"
    write(path, run(enable_at=4e-6))
    columns = startup_post.read_case(path)
    assert startup_post.bias_start(columns) == pytest.approx(0.9e-6, abs=2e-9)


def test_reads_a_stored_run():
    columns = startup_post.read_case(CASES / "startup_vdd33_first.txt")
    assert startup_post.bias_start(columns) is not None
    assert 0 < startup_post.gate_stress(columns)[0] < 1.32


def test_missing_file_fails(tmp_path):
    with pytest.raises(startup_post.MeasureError):
        startup_post.read_case(tmp_path / "startup_together.txt")


def test_garbled_file_fails():
    with pytest.raises(startup_post.MeasureError):
        startup_post.read_case(CASES / "startup_garbled.txt")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "startup_together.txt"
    write(path, run(), [name for name in startup_post.COLUMNS if name != "v(xlsd.gp)"])
    with pytest.raises(startup_post.MeasureError, match="xlsd.gp"):
        startup_post.read_case(path)


def test_value_that_is_not_finite_fails(tmp_path):
    columns = run()
    columns["v(vctrl)"][100] = np.nan
    path = tmp_path / "startup_together.txt"
    write(path, columns)
    with pytest.raises(startup_post.MeasureError, match="finite"):
        startup_post.read_case(path)


# ---------------------------------------------------------------------------
# Temperature of the run
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("text, value", [("-40", -40.0), ("125", 125.0), ("27.5", 27.5)])
def test_temperature_of_the_run(text, value):
    assert startup_post.temperature({"SIGNOFF_TEMP": text}) == value


@pytest.mark.parametrize("environ", [{}, {"SIGNOFF_TEMP": "cold"}, {"SIGNOFF_TEMP": ""},
                                     {"SIGNOFF_TEMP": "nan"}])
def test_missing_or_garbled_temperature_fails(environ):
    with pytest.raises(startup_post.MeasureError, match="SIGNOFF_TEMP"):
        startup_post.temperature(environ)


def test_run_that_ends_before_the_supplies_are_up_fails():
    columns = run(ramp_end=10e-6, stop=8e-6)
    with pytest.raises(startup_post.MeasureError, match="supplies"):
        startup_post.filter_hold(columns)
