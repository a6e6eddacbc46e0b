# ---------------------------------------------------------------------------
# loop_check.py: ten reference cycles on transistors, started in lock
# ---------------------------------------------------------------------------
import dataclasses
import pathlib

import numpy as np

import loopdeck
import loopmeas
import spicerun
from loopdeck import F_REF, N_INT, ROOT, WORD

CHECK_CYCLES = 10
DECK         = ROOT / "benches" / "loop_check.sp"
SOURCES      = [ROOT / "benches" / "loop" / "loop_check.sv", ROOT / "rtl" / "loft_dsm.sv",
                ROOT / "rtl" / "loft_ratio.sv"]
CPU_LIMIT      = 4000
REST_CPU_LIMIT = 600

# Filter capacitors (LOFT architecture, section 6) for the net charge. C2
# and C3 only start the fit of the cpout and vctrl node capacitances, which
# also carry the pump, preset and ring_ctrl devices.
C1 = 48e-12
C2 = 1.5e-12
C3 = 0.3e-12

# Pump idle within each reference cycle, measured from its edge
IDLE = (2.5e-9, 6.5e-9)

# First-stage offset that starts the ring
KICK = 0.02

# A logged div_clk edge pairs with the edge at the logic's input within this
LOG_WINDOW = 0.2e-9

# First reference edge. The held divider state gives its first div_clk edge
# 29 ring cycles after the start (9.81 ns at tt, 9.90 at slow, 9.64 at fast),
# and the later ones a reference period apart, so the loop starts near zero
# phase error.
FIRST_EDGE = 9.70e-9


@dataclasses.dataclass
class CheckRecord:
    periods_checked: int
    count_errors: int
    counts: np.ndarray          # ring cycles in each judged divider period
    correction_right: int
    correction_counted: int
    cpu_s: float
    simulated_s: float
    ratios: np.ndarray = None   # ratio in force from the first edge of each judged period
    errors: np.ndarray = None   # t_div - t_ref of each reference cycle after the enable
    charges: np.ndarray = None  # net charge into the filter over each of those cycles
    rest_cpu_s: float = 0.0     # CPU time of the rest runs
    transient_s: float = 0.0    # ngspice's own time for the transient, without the operating point
    cpout_c: float = 0.0        # fitted cpout and vctrl node capacitances
    vctrl_c: float = 0.0


# ---------------------------------------------------------------------------
# Divider count state
# ---------------------------------------------------------------------------
# A state of the chain at ratio 24 with the ring clock high, taken from a
# divider run. Cell 1 nodes are CML levels (1 high, 0 low, 300 mV swing),
# cells 2 to 4 hold their dynamic latch nodes (the modulus latch l_m1 too)
# at CMOS levels. The ring starts from rest, so the first divider period
# after the start is not judged.
DIVIDER_CML = {
    "an": 1, "ap": 0, "cn": 1, "cp": 0, "en": 1, "ep": 0, "sn": 1, "sp": 0, "rn": 1, "rp": 0,
    "rsn": 1, "rsp": 0, "ln": 1, "lp": 0, "pan": 1, "pap": 0,
}
DIVIDER_PORTS = {"out1p": 1, "out1n": 0, "mod1p": 0, "mod1n": 1}
DIVIDER_CMOS = {
    2: {"a_m1": 0, "a_s1": 0, "b_m1": 0, "b_s1": 1, "c_m1": 0, "c_s1": 1, "l_m1": 0},
    3: {"a_m1": 0, "a_s1": 1, "b_m1": 0, "b_s1": 1, "c_m1": 0, "c_s1": 1, "l_m1": 0},
    4: {"a_m1": 1, "a_s1": 1, "b_m1": 0, "b_s1": 1, "c_m1": 0, "c_s1": 1, "l_m1": 1},
}
CML_SWING = 0.3


def divider_state(corner):
    """Held values of the divider's state nodes, as .ic lines."""
    held = {}
    for name, high in DIVIDER_CML.items():
        held[f"xtop.xdiv.xcell1.{name}"] = corner.vdd33 - (0 if high else CML_SWING)
    for name, high in DIVIDER_PORTS.items():
        held[f"xtop.xdiv.{name}"] = corner.vdd33 - (0 if high else CML_SWING)
    for cell, nodes in DIVIDER_CMOS.items():
        for name, high in nodes.items():
            held[f"xtop.xdiv.xcell{cell}.{name}"] = corner.vdd if high else 0.0
    return held


# ---------------------------------------------------------------------------
# Rest runs
# ---------------------------------------------------------------------------
# ngspice finds no operating point for the top, nor for the core and ring
# together, but it finds one for each alone: the core with its filter held,
# the ring, output buffer and gate with their bias and vctrl held at the
# core's values, and the divider chain in its count state with its inputs
# held at theirs. Their states seed the held operating point of the top.
# Without the 1 TOhm shunt, gmin and source stepping fail on the core for
# some lock voltages, and the transient fallback drops the held filter.
# Each bias output of the core ends in a diode of the size of the mirror
# input that it feeds in the top.
CORE_LOADS = {"ib_ring": "2u l=1u ng=1", "ib_buf": "2u l=1u ng=1", "ib_obuf": "2u l=1u ng=1",
              "ib_dum": "2u l=1u ng=1", "ib_div": "10u l=0.5u ng=2", "ib_lsd": "10u l=0.5u ng=2",
              "ib_lsu": "10u l=0.5u ng=2", "ib_lsp": "10u l=0.5u ng=2", "ib_out": "5u l=1u ng=1"}
RING_HELD      = ("vctrl", "b3", "b2", "b1", "b0", "ib_ring", "ib_buf", "ib_obuf", "ib_dum", "ib_out")
DIVIDER_INPUTS = ("ib_div", "ib_lsd", "ib_lsu", "ib_lsp")
FILTER         = ("vctrl", "xcore.cpout", "xcore.c1node")

# Control levels of the core's rest run (preset off, bias and pump on), by
# the ls_static instance that shifts each
FIXED_CONTROLS = {"xlscp": 1, "xlsps1": 0, "xlsps0": 0, "xlspe": 0, "xlsbe": 1}

# PFD flops and the pump's shifter latches with pfd_en low and UP and DN off,
# as bench cp_lock holds them
PFD_REST  = {"upq": 0, "dnq": 0, "upr": 0, "dnr": 0, "both": 1, "bothd": 1, "rstb": 0}
PUMP_REST = {"ux": 0, "uxb": 1, "upx": 0, "upy": 1, "upz": 0, "upob": 1, "upo": 0,
             "dx": 0, "dxb": 1, "dnx": 0, "dny": 1, "dno": 0, "dnob": 1}


def logic_state(band, code, corner):
    """Held nodes of the core whose state follows from its controls.

    These are x and xb of every ls_static latch, at its input's level, the
    PFD outputs, low while pfd_en is low, and the inner nodes of the PFD
    flops and the pump's shifters in that state.  With the latches free,
    gmin and source stepping of the core fail at the fast corner, with UP
    and DN free they fail at the slow corner, and with the PFD and shifter
    nodes free they fail at the fast corner again.  The transient fallback
    then drops the held filter.
    """
    levels = {**{f"xlsb{bit}": (band >> bit) & 1 for bit in range(4)},
              **{f"xlsc{bit}": (code >> bit) & 1 for bit in range(6)}, **FIXED_CONTROLS}
    held = {}
    for instance, high in levels.items():
        held[f"xcore.{instance}.x"] = corner.vdd33 if high else 0.0
        held[f"xcore.{instance}.xb"] = 0.0 if high else corner.vdd33
    held["xcore.up"] = held["xcore.dn"] = 0.0
    for node, high in PFD_REST.items():
        held[f"xcore.xpfd.{node}"] = corner.vdd if high else 0.0
    for node, high in PUMP_REST.items():
        held[f"xcore.xcp.{node}"] = corner.vdd33 if high else 0.0
    return held


def check_logic(state, held, run_name):
    """Every held logic node is in the rest state and on its rail."""
    for name, volts in held.items():
        if name not in state:
            raise spicerun.SpiceError(f"{run_name} has no node {name}")
        if abs(state[name] - volts) > 0.05:
            raise spicerun.SpiceError(f"{run_name} lost the held node {name}: {state[name]:.3f} V")


def rest_deck(title, header, body, raw, powered=True):
    supply = "{{{}}}" if powered else "0"
    return f"""* {title}
{header}
.include {ROOT / 'spice' / 'ring.sp'}
.include {ROOT / 'spice' / 'divider.sp'}
.include {ROOT / 'spice' / 'loft_top.sp'}
vsup33  vdd33 0 {supply.format('vdd33')}
vsup    vdd   0 {supply.format('vdd')}
vhigh   lhi   0 {supply.format('vdd')}
{body}
.options method=trap rshunt=1e12
.control
set num_threads=1
set filetype=ascii
tran 1f 1f
write {raw}
.endc
.end
"""


def core_rest(header, folder, corner, band, code, lock_vctrl):
    loads = "".join(f"xl_{net} {net} {net} 0 0 sg13_hv_nmos w={size}\n" for net, size in CORE_LOADS.items())
    logic = logic_state(band, code, corner)
    body = f"""xcore   0 0 vctrl {loopdeck.levels(band, 4)} {loopdeck.levels(code, 6)}
+       0 0 0 lhi lhi 0
+       b3 b2 b1 b0 {' '.join(CORE_LOADS)} vdd33 vdd 0 loft_core
{loads}{ic_line({node: lock_vctrl for node in FILTER})}{ic_line(logic)}"""
    state, cpu = rest(header, folder, "rest_core", body)
    check_filter(state, "xcore.xlpf.", lock_vctrl, "the core's rest run")
    check_logic(state, logic, "the core's rest run")
    return state, cpu


def check_filter(state, prefix, lock_vctrl, run_name):
    """Every filter node at the lock voltage, or the held start was not kept."""
    nodes = {name: volts for name, volts in state.items()
             if name in FILTER or (name.startswith(prefix) and not name.endswith(".dt"))}
    if len(nodes) < len(FILTER) + 2:
        raise spicerun.SpiceError(f"{run_name} has no filter nodes")
    off = {name: volts for name, volts in nodes.items() if abs(volts - lock_vctrl) > 1e-3}
    if off:
        raise spicerun.SpiceError(f"{run_name} lost the held filter: {off}")


def ring_rest(header, folder, core):
    held = " ".join(f"v({net})={core[net]:.5f}" for net in RING_HELD)
    body = f"""xring   vctrl b3 b2 b1 b0 ib_ring ib_buf ib_obuf ib_dum ckp ckn obp obn vdd33 0 ring
xout    obp obn clk_ring ib_out vdd33 vdd 0 outbuf
xgate   clk_ring lhi clk_out vdd 0 gate
cload   clk_out 0 100f
.ic {held}"""
    return rest(header, folder, "rest_ring", body)


def divider_rest(header, folder, corner, core, ring, first):
    """Rest state of the divider chain in its count state, thermal nodes included.

    With the VBIC thermal nodes of the chain free, every step of the
    operating point fails at the slow corner.  A run with the supplies at
    0 V names the nodes, the first powered run holds the thermal nodes at
    0 K, and the second holds the first one's node voltages and lets the
    thermal nodes settle.
    """
    body = f"xdiv    ckp ckn {loopdeck.levels(first, 4)} div_clk {' '.join(DIVIDER_INPUTS)} vdd33 vdd 0 divider\n"
    inputs = {"ckp": ring["ckp"], "ckn": ring["ckn"], **{net: core[net] for net in DIVIDER_INPUTS}}
    count = {name[len("xtop."):]: volts for name, volts in divider_state(corner).items()}

    names, cpu = rest(header, folder, "rest_divider_names", body, powered=False)
    thermal = thermal_nodes(names)
    if not thermal:
        raise spicerun.SpiceError("the divider has no VBIC thermal nodes to hold")
    held = {**inputs, **count, **{name: 0.0 for name in thermal}}
    first_pass, more = rest(header, folder, "rest_divider_cold", body + ic_line(held))
    cpu += more
    held = {name: volts for name, volts in first_pass.items() if name not in thermal}
    state, more = rest(header, folder, "rest_divider", body + ic_line(held))
    return state, cpu + more


def thermal_nodes(state):
    """VBIC thermal nodes (instance.t) of a rest state."""
    return sorted(name for name in state if name.endswith(".t"))


def ic_line(held):
    return f".ic {' '.join(f'v({name})={volts:.5f}' for name, volts in held.items())}\n"


def rest(header, folder, name, body, powered=True):
    path = folder / f"{name}.sp"
    path.write_text(rest_deck(name.replace("_", " "), header, body, f"{name}.raw", powered))
    cpu, log = loopdeck.run_ngspice(path, folder, REST_CPU_LIMIT)
    held_kept(log, path)
    names, data = read_ascii_raw(folder / f"{name}.raw")
    return state_of(names, data[0]), cpu


def held_kept(log, deck):
    """ngspice's transient fallback for a failed operating point drops the
    held nodes, so a run that took it is no held start."""
    if "transient op started" in log.lower():
        raise spicerun.SpiceError(f"{deck} fell back on the transient operating point")


def state_of(names, values):
    """Node voltages by name, without time, currents and supplies."""
    state = {}
    for name, value in zip(names, values):
        lowered = name.lower()
        if lowered.startswith("v(") and lowered.endswith(")"):
            name = name[2:-1]
        elif lowered.startswith("i(") or lowered == "time":
            continue
        # Device-internal nodes (name#node) cannot be named in an .ic line
        if "#" in name or name in ("vdd33", "vdd", "lhi"):
            continue
        if not np.isfinite(value):
            raise spicerun.SpiceError(f"rest state of {name} is not finite")
        state[name] = float(value)
    return state


def held_state(core, ring, divider, corner):
    """.ic lines of the top from the rest states, the divider state and the kick."""
    held = {}
    for rest_state in (core, ring):
        for name, volts in rest_state.items():
            if name in FILTER:
                continue
            held[name if name == "clk_out" else f"xtop.{name}"] = volts
    for name, volts in divider.items():
        if name == "div_clk":
            held[name] = volts
        elif name.startswith("xdiv."):
            held[f"xtop.{name}"] = volts
    held.update(divider_state(corner))
    for node, sign in (("xtop.xring.s1p", 1), ("xtop.xring.s1n", -1)):
        if node not in held:
            raise spicerun.SpiceError(f"the ring's rest run has no {node}")
        held[node] += sign * KICK / 2
    return "".join(f".ic v({name})={volts:.5f}\n" for name, volts in held.items())


# ---------------------------------------------------------------------------
# Readers and the ngspice runner
# ---------------------------------------------------------------------------
@dataclasses.dataclass
class LogicLog:
    first: int                  # ratio that both registers start from
    div_edges: np.ndarray       # div_clk edges as the logic saw them
    in_force: np.ndarray        # ratio of the period that each edge starts
    loaded: np.ndarray          # ratio loaded at each edge
    ref_edges: np.ndarray


def read_ascii_raw(path):
    """Names and samples (one row a time point) of an ASCII ngspice raw file."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
        names = [lines[lines.index("Variables:") + 1 + k].split()[1] for k in range(count)]
        values = [float(word) for line in lines[lines.index("Values:") + 1:] for word in line.split()]
    except (OSError, StopIteration, ValueError, IndexError) as error:
        raise spicerun.SpiceError(f"{path} is not an ASCII raw file: {error}") from error
    if not values or len(values) % (count + 1):
        raise spicerun.SpiceError(f"{path} holds {len(values)} values for {count} variables")
    return names, np.array(values).reshape(-1, count + 1)[:, 1:]


def read_log(path):
    """Logic log: first ratio, div_clk edges with the ratio in force and the
    ratio loaded at each, and ref_clk edges."""
    div, ref, first = [], [], None
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise spicerun.SpiceError(f"no logic log: {error}") from error
    for line in lines:
        fields = line.split()
        try:
            if fields[:1] == ["div"] and len(fields) == 4:
                div.append((float(fields[1]) * 1e-12, int(fields[2]), int(fields[3])))
            elif fields[:1] == ["ref"] and len(fields) == 2:
                ref.append(float(fields[1]) * 1e-12)
            elif fields[:1] == ["first"] and len(fields) == 2 and first is None:
                first = int(fields[1])
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            raise spicerun.SpiceError(f"garbled line in {path}: {line!r}") from error
    if first is None or len(div) < 2:
        raise spicerun.SpiceError(f"{path} holds no first ratio or fewer than two div lines")
    div = np.array(div)
    return LogicLog(first, div[:, 0], div[:, 1].astype(int), div[:, 2].astype(int), np.array(ref))


def analysis_times(log):
    """Whole analysis and transient times that rusage printed, in seconds."""
    found = {}
    for line in log.splitlines():
        for key, label in (("total", "Total analysis time (seconds) ="), ("transient", "Transient analysis time =")):
            if line.strip().startswith(label):
                try:
                    found[key] = float(line.split("=")[1])
                except ValueError as error:
                    raise spicerun.SpiceError(f"garbled analysis time: {line!r}") from error
    if set(found) != {"total", "transient"}:
        raise spicerun.SpiceError("the run printed no analysis times")
    return found["total"], found["transient"]


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------
def ring_counts(ring_edges, div_edges, end):
    """Ring cycles in each divider period.

    A div_clk edge follows its ring edge by a fixed chain delay, which can put
    it within a few picoseconds of another ring edge. The period bounds are
    therefore moved back to midway between ring edges before counting.
    ring_edges holds every ring edge up to end, the end of the saved waves,
    so a period is countable when its bounds lie between the first ring edge
    and end; a div_clk edge may follow the last ring edge by its chain delay.
    """
    ring = np.asarray(ring_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    if ring.size < 3 or div.size < 2:
        raise loopmeas.MeasureError("too few ring or divider edges to count")
    if div[0] <= ring[0] or div[-1] > end:
        raise loopmeas.MeasureError("divider edges outside the ring's edges")
    index = np.searchsorted(ring, div, side="right") - 1
    cycle = np.median(np.diff(ring))
    lag = np.median(div - ring[index])
    bounds = div - lag + cycle / 2
    if bounds[-1] > end:
        raise loopmeas.MeasureError("the last divider period ends past the saved waves")
    return loopmeas.counts_between(ring, bounds)


def net_charges(time_axis, charge, ref_edges, period):
    """Charge into the filter over one reference period around each edge."""
    time_axis = np.asarray(time_axis, dtype=float)
    edges = np.asarray(ref_edges, dtype=float)
    if np.any(edges - period / 2 < time_axis[0]) or np.any(edges + period / 2 > time_axis[-1]):
        raise loopmeas.MeasureError("a reference cycle runs past the saved waves")
    after = np.interp(edges + period / 2, time_axis, charge)
    before = np.interp(edges - period / 2, time_axis, charge)
    return after - before


def node_capacitances(time_axis, c1node, cpout, vctrl, ref_edges, idle=IDLE):
    """cpout and vctrl node capacitances against C1, from cycles where the pump is idle.

    No charge enters the filter while the pump is idle, so C1 dv(c1node) +
    C2 dv(cpout) + C3 dv(vctrl) = 0 over each idle window, while the charge of
    the last pulse moves from cpout into C1.
    """
    rows, right = [], []
    for edge in ref_edges:
        start, end = edge + idle[0], edge + idle[1]
        if end > time_axis[-1]:
            continue
        step = [np.interp(end, time_axis, v) - np.interp(start, time_axis, v) for v in (c1node, cpout, vctrl)]
        rows.append(step[1:])
        right.append(-C1 * step[0])
    if len(rows) < 4:
        raise loopmeas.MeasureError(f"{len(rows)} idle windows, too few to fit the node capacitances")
    (c2, c3), *_ = np.linalg.lstsq(np.array(rows), np.array(right), rcond=None)
    if not (0.5 * C2 < c2 < 3 * C2 and 0.3 * C3 < c3 < 3 * C3):
        raise loopmeas.MeasureError(f"node capacitances {c2 * 1e12:.3f} and {c3 * 1e12:.3f} pF are not plausible")
    return c2, c3


def judge(wave, log, vdd, cycles=CHECK_CYCLES, capacitances=None):
    """Count of each divider period and sign of each cycle's correction.

    capacitances, when given, are C1 and the cpout and vctrl node
    capacitances of the filter measured at the corner; otherwise the node
    capacitances are fitted from the pump's idle windows against the
    nominal C1.
    """
    time_axis = wave["time"]
    level = vdd / 2
    ring = loopmeas.crossings(time_axis, wave["v(xtop.ckp)"] - wave["v(xtop.ckn)"], 0.0)
    div = loopmeas.crossings(time_axis, wave["v(div_clk)"], level)
    ref = loopmeas.crossings(time_axis, wave["v(ref_clk)"], level)
    enable = loopmeas.crossings(time_axis, wave["v(pfd_en)"], level)
    if enable.size != 1:
        raise spicerun.SpiceError(f"pfd_en rose {enable.size} times")

    # Every div_clk edge was logged, and no other
    pair = np.minimum(np.searchsorted(log.div_edges, div - LOG_WINDOW), log.div_edges.size - 1)
    if log.div_edges.size != div.size or np.any(np.abs(log.div_edges[pair] - div) > LOG_WINDOW):
        raise spicerun.SpiceError(f"{div.size} div_clk edges against {log.div_edges.size} logged")
    if log.in_force[0] != log.first or np.any(log.in_force[1:] != log.loaded[:-1]):
        raise spicerun.SpiceError("the logged ratios do not follow the ratio register")

    # The first period follows the ring's start and is not judged
    counts = ring_counts(ring, div, time_axis[-1])[1:]
    ratios = log.in_force[pair][1:-1]
    count_errors = int(np.sum(counts != ratios))

    # Net charge of each reference cycle against its phase error
    period = 1 / F_REF
    ref = ref[(ref > enable[0]) & (ref + period / 2 <= time_axis[-1])][:cycles]
    if ref.size < cycles:
        raise spicerun.SpiceError(f"only {ref.size} whole reference cycles after pfd_en")
    errors = loopmeas.phase_errors(ref, div)
    c1node, cpout, vctrl = wave["v(xtop.xcore.c1node)"], wave["v(xtop.xcore.cpout)"], wave["v(xtop.vctrl)"]
    # A chain that miscounts moves the filter in the pump's idle windows too,
    # so the node capacitances may not fit.  The run is then judged on its
    # counts alone, with no correction counted.
    try:
        if capacitances is None:
            c1 = C1
            c2, c3 = node_capacitances(time_axis, c1node, cpout, vctrl, ref)
        else:
            c1, c2, c3 = capacitances
    except loopmeas.MeasureError:
        if count_errors == 0:
            raise
        return CheckRecord(int(counts.size), count_errors, counts, 0, 0, 0.0, float(time_axis[-1]),
                           ratios, errors)
    charges = net_charges(time_axis, c1 * c1node + c2 * cpout + c3 * vctrl, ref, period)
    right, counted = loopmeas.correction_signs(errors, charges)
    return CheckRecord(int(counts.size), count_errors, counts, right, counted, 0.0, float(time_axis[-1]),
                       ratios, errors, charges, cpout_c=c2, vctrl_c=c3)


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def bits(prefix, value, count):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(count)}


def run(header, folder, corner, band, code, lock_vctrl, capacitances=None, cycles=CHECK_CYCLES):
    """Whole top on transistors from a held operating point in lock."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    core, core_cpu = core_rest(header, folder, corner, band, code, lock_vctrl)
    ring, ring_cpu = ring_rest(header, folder, core)
    divider, divider_cpu = divider_rest(header, folder, corner, core, ring, N_INT - 16)

    loopdeck.compile_logic(folder, "loop_check", SOURCES, {"N_INT": N_INT, "X": WORD})
    parameters = {**bits("band", band, 4), **bits("code", code, 6), **bits("first", N_INT - 16, 4)}
    parameters["lock_vctrl"] = f"{lock_vctrl:.5f}"
    parameters["tref"] = f"{1 / F_REF:.6e}"
    parameters["tfirst"] = f"{FIRST_EDGE:.4e}"
    parameters["cycles"] = str(cycles)
    deck = loopdeck.fill_deck(DECK, parameters, header, folder / "loop_check.sp",
                              {"HOLD": held_state(core, ring, divider, corner)})
    cpu, log = loopdeck.run_ngspice(deck, folder, CPU_LIMIT)
    held_kept(log, deck)
    record = judge(loopdeck.read_table(folder / "loop_check.txt"), read_log(folder / "loop_check_logic.log"),
                   corner.vdd, cycles, capacitances)
    record.cpu_s = cpu
    record.rest_cpu_s = core_cpu + ring_cpu + divider_cpu
    record.transient_s = analysis_times(log)[1]
    return record
