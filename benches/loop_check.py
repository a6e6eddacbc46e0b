# ---------------------------------------------------------------------------
# loop_check.py: ten reference cycles on transistors, started in lock
# ---------------------------------------------------------------------------
import dataclasses
import pathlib
import re

import numpy as np

import loopdeck
import loopmeas
import spicerun
from loopdeck import F_REF, N_INT, N_MEAN, ROOT, WORD

CHECK_CYCLES = 10
DECK         = ROOT / "benches" / "loop_check.sp"
SOURCES      = [ROOT / "benches" / "loop" / "loop_check.sv", ROOT / "rtl" / "loft_dsm.sv",
                ROOT / "rtl" / "loft_ratio.sv"]
CPU_LIMIT      = 4000
REST_CPU_LIMIT = 600

# First-stage offset that starts the ring
KICK = 0.02

# A logged div_clk edge pairs with the edge at the logic's input within this
LOG_WINDOW = 0.2e-9

# The reference starts 1 ns late on the divider, outside the modulator's
# spread, so the ten cycles sweep a range of errors for the charge law. Its
# first edge is placed from the first div_clk edge, after which the chain
# counts the first ratio.
INITIAL_ERROR = -1e-9
LEAD          = N_INT / (N_MEAN * F_REF) - 1 / F_REF - INITIAL_ERROR
LEAD_TOLERANCE = 10e-12
EDGE           = 80e-12

# The fitted tuning table drives its ring from ideal 50 uA bias inputs into
# 38 fF, and the ring of the top runs 0.7 % slower at the table's lock voltage
# (tt). A short run of the top up to pfd_en measures the ring's start
# frequency, and the transistor run then starts from the lock voltage that
# this frequency and the table's local gain give.
TRIM_CYCLES = -0.7
TRIM_LIMIT  = 0.3

# Cycles that the charge law must judge before the run can count as locked
MIN_JUDGED = 5


@dataclasses.dataclass
class CheckRecord:
    periods_checked: int
    count_errors: int
    counts: np.ndarray          # ring cycles in each judged divider period
    ratios: np.ndarray          # ratio in force from the first edge of each judged period
    errors: np.ndarray          # t_div - t_ref of each reference cycle after the enable
    charges: np.ndarray         # net charge through the cpout sense source over each of those cycles
    law: loopmeas.ChargeLaw
    start_hz: float             # ring frequency from the first div_clk edge to pfd_en
    simulated_s: float
    cycles: int = CHECK_CYCLES  # reference cycles judged after the enable
    cpu_s: float = 0.0
    rest_cpu_s: float = 0.0     # CPU time of the rest runs
    transient_s: float = 0.0    # ngspice's own time for the transient, without the operating point
    soa: list = None            # safe-operating-area warnings of the run's log
    trim_hz: float = 0.0        # start frequency of the trim run at the table's lock voltage
    trim_cpu_s: float = 0.0     # CPU time of the trim run and its rest runs
    lock_vctrl: float = 0.0     # filter voltage that the run starts from

    @property
    def failures(self):
        """Reasons why the run does not count as locked (none when it does)."""
        reasons = []
        if self.periods_checked < self.cycles - 1:
            reasons.append(f"{self.periods_checked} periods judged")
        if self.count_errors:
            reasons.append(f"{self.count_errors} count errors")
        return reasons + loopmeas.law_holds(self.law, MIN_JUDGED)


# ---------------------------------------------------------------------------
# Divider count state
# ---------------------------------------------------------------------------
# A state of the chain at ratio 24, taken from a divider run at a rising zero
# crossing of the ring clock, eight ring cycles before a div_clk edge. Cell 1
# nodes are CML levels (1 high, 0 low, 300 mV swing), cells 2 to 4 hold their
# dynamic latch nodes (the modulus latch l_m1 too) at CMOS levels. The ring
# starts from rest, so the first divider period after the start is not
# judged. A state further from the edge only adds ring cycles before the
# reference can start (29 of them, 9.7 ns, with the state used before).
DIVIDER_CML = {
    "an": 1, "ap": 0, "cn": 1, "cp": 0, "en": 1, "ep": 0, "sn": 1, "sp": 0, "rn": 1, "rp": 0,
    "rsn": 1, "rsp": 0, "ln": 1, "lp": 0, "pan": 1, "pap": 0,
}
DIVIDER_PORTS = {"out1p": 1, "out1n": 0, "mod1p": 0, "mod1n": 1}
DIVIDER_CMOS = {
    2: {"a_m1": 0, "a_s1": 0, "b_m1": 0, "b_s1": 1, "c_m1": 0, "c_s1": 1, "l_m1": 0},
    3: {"a_m1": 1, "a_s1": 0, "b_m1": 0, "b_s1": 1, "c_m1": 0, "c_s1": 1, "l_m1": 1},
    4: {"a_m1": 0, "a_s1": 1, "b_m1": 0, "b_s1": 1, "c_m1": 0, "c_s1": 1, "l_m1": 1},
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
# Bench copy of the top
# ---------------------------------------------------------------------------
# A zero-volt source between the pump and cpout carries exactly the charge
# that the pump puts into the filter and preset. An estimate from the filter
# nodes misses the 0.15 pF of pump and preset devices at cpout.
SENSED_TOP = "loft_top_sense.sp"
SENSE      = "vcpout"
SENSE_WAVE = f"i(v.xtop.xcore.{SENSE})"


def sensed_top(text):
    """loft_top.sp with the sense source in series with the pump's output."""
    joined = []
    for line in text.splitlines():
        if line.strip().startswith("+") and joined:
            joined[-1] += " " + line.strip()[1:]
        else:
            joined.append(line)
    pumps = [index for index, line in enumerate(joined)
             if line.strip() and line.split()[0].lower().startswith("x")
             and split_instance(line.lower().split())[1] == "cp"]
    if len(pumps) != 1:
        raise spicerun.SpiceError(f"the top holds {len(pumps)} pump instances, not one")
    tokens = joined[pumps[0]].split()
    nodes = split_instance([word.lower() for word in tokens])[0]
    if nodes.count("cpout") != 1:
        raise spicerun.SpiceError("the pump instance has no single cpout node")
    tokens[1 + nodes.index("cpout")] = "cpout_pump"
    out = []
    for index, line in enumerate(joined):
        if index == pumps[0]:
            out += [" ".join(tokens), f"{SENSE}  cpout_pump cpout 0"]
        else:
            out.append(line)
    return "\n".join(out) + "\n"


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
# Each bias output of the core ends in the diode of the cell that it feeds in
# the top, read from the cells' own netlists (stand_ins below).
BIAS_OUTPUTS   = ("ib_ring", "ib_buf", "ib_obuf", "ib_dum", "ib_div", "ib_lsd", "ib_lsu", "ib_lsp", "ib_out")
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


# ---------------------------------------------------------------------------
# Stand-ins of the held start
# ---------------------------------------------------------------------------
# The core's rest run ends each bias output in the diode that takes its
# current in the top. The diodes are read from the cell netlists of the run,
# so that a resized cell never leaves a stale load in the rest run.
HIERARCHY = (ROOT / "spice" / "loft_top.sp", ROOT / "spice" / "ring.sp", ROOT / "spice" / "divider.sp")
RAILS     = {"vss": "0", "vdd33": "vdd33", "vdd": "vdd"}
MOS       = ("nmos", "pmos")


@dataclasses.dataclass(frozen=True)
class Subcircuit:
    ports: tuple
    elements: tuple


def subcircuits(text):
    """Ports and element tokens of every .subckt in a netlist, by lower-case name."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    found, name = {}, None
    for line in lines:
        tokens = line.lower().split()
        if tokens[0] == ".subckt" and len(tokens) > 1:
            name, ports, elements = tokens[1], tuple(word for word in tokens[2:] if "=" not in word), []
        elif tokens[0] == ".ends" and name is not None:
            found[name] = Subcircuit(ports, tuple(elements))
            name = None
        elif name is not None and not tokens[0].startswith("."):
            elements.append(tokens)
    return found


def split_instance(tokens):
    """Nodes, master and parameters of an x or m element."""
    plain = [word for word in tokens[1:] if "=" not in word]
    return plain[:-1], plain[-1], [word for word in tokens[1:] if "=" in word]


def stand_ins(cells_text, hierarchy_text, nets=BIAS_OUTPUTS):
    """Deck lines of the devices that take each bias net's current in the top.

    Every element of a cell with a drain or source on the net must be a MOS
    diode (drain and gate on the net) with its source and bulk on a rail.
    Gates and capacitors draw no current at rest and are passed over.
    """
    library = {**subcircuits(hierarchy_text), **subcircuits(cells_text)}
    if "loft_top" not in library:
        raise spicerun.SpiceError("the hierarchy holds no loft_top")
    found = {net: [] for net in nets}

    def visit(master, pin, names, path):
        for tokens in library[master].elements:
            where = f"{path}.{tokens[0]}"
            if tokens[0][0] not in "xm":
                if tokens[0][0] != "c" and pin in tokens[1:3]:
                    raise spicerun.SpiceError(f"{where} hangs on {names[pin]} and has no stand-in")
                continue
            nodes, child, params = split_instance(tokens)
            if pin not in nodes or child == "loft_core":
                continue
            if child in library:
                ports = library[child].ports
                if len(ports) != len(nodes):
                    raise spicerun.SpiceError(f"{where} has {len(nodes)} nodes for {len(ports)} ports of {child}")
                inner = {port: names.get(node) for port, node in zip(ports, nodes)}
                for port, node in zip(ports, nodes):
                    if node == pin:
                        visit(child, port, inner, where)
            elif any(kind in child for kind in MOS) and len(nodes) == 4:
                drain, gate, source, bulk = nodes
                if pin not in (drain, source):
                    continue
                rails = [RAILS.get(names.get(node)) for node in (source, bulk)]
                if drain != pin or gate != pin or None in rails:
                    raise spicerun.SpiceError(f"{where} on {names[pin]} is no diode to a rail")
                found[names[pin]].append(f"{names[pin]} {names[pin]} {rails[0]} {rails[1]} {child} {' '.join(params)}")
            elif child != "cap_cmim":
                raise spicerun.SpiceError(f"{where} ({child}) hangs on {names[pin]} and has no stand-in")

    top = library["loft_top"]
    every_node = {node for tokens in top.elements for node in split_instance(tokens)[0]} | set(top.ports)
    for net in nets:
        visit("loft_top", net, {node: node for node in every_node}, "xtop")
        if not found[net]:
            raise spicerun.SpiceError(f"no cell device takes the current of {net}")
    return found


def stand_in_lines(found):
    return "".join(f"xl_{net}_{index} {line}\n" for net, lines in found.items() for index, line in enumerate(lines))


def included_text(header):
    """Netlists that the run's header includes, as one text."""
    texts = []
    for line in header.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            try:
                texts.append(pathlib.Path(words[1]).read_text())
            except OSError as error:
                raise spicerun.SpiceError(f"the run's header includes a missing file: {error}") from error
    return "\n".join(texts)


def hierarchy_text():
    return "\n".join(path.read_text() for path in HIERARCHY)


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


def rest_deck(title, header, body, raw, top, powered=True):
    """Operating point of a held state, as the first point of a 1 ps run.

    With trap integration a 1 fs run stops at its first step on the branch of
    the cpout sense source, so the run is 1 ps long. Its state is read at
    time zero either way.
    """
    supply = "{{{}}}" if powered else "0"
    return f"""* {title}
{header}
.include {ROOT / 'spice' / 'ring.sp'}
.include {ROOT / 'spice' / 'divider.sp'}
.include {top}
vsup33  vdd33 0 {supply.format('vdd33')}
vsup    vdd   0 {supply.format('vdd')}
vhigh   lhi   0 {supply.format('vdd')}
{body}
.options method=trap rshunt=1e12
.control
set num_threads=1
set filetype=ascii
tran 0.1p 1p
write {raw}
.endc
.end
"""


def core_rest(header, folder, corner, band, code, lock_vctrl, loads):
    logic = logic_state(band, code, corner)
    body = f"""xcore   0 0 vctrl {loopdeck.levels(band, 4)} {loopdeck.levels(code, 6)}
+       0 0 0 lhi lhi 0
+       b3 b2 b1 b0 {' '.join(BIAS_OUTPUTS)} vdd33 vdd 0 loft_core
{stand_in_lines(loads)}{ic_line({node: lock_vctrl for node in FILTER})}{ic_line(logic)}"""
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
xout    obp obn clk_ring clk_ring_n ib_out vdd33 vdd 0 outbuf
xgate   clk_ring clk_ring_n lhi clk_out vdd 0 gate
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
    top = folder / SENSED_TOP
    if not top.exists():
        raise spicerun.SpiceError(f"{top} was not written")
    path.write_text(rest_deck(name.replace("_", " "), header, body, f"{name}.raw", top, powered))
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


def start_frequency(ring_edges, first_div, enable):
    """Ring frequency over the whole ring cycles from the first div_clk edge to pfd_en."""
    ring = np.asarray(ring_edges, dtype=float)
    window = ring[(ring >= first_div) & (ring <= enable)]
    if window.size < 8:
        raise loopmeas.MeasureError(f"{window.size} ring edges before pfd_en, too few for its frequency")
    return (window.size - 1) / (window[-1] - window[0])


def trim_frequency(wave, vdd):
    """Start frequency of a run that ends just after pfd_en."""
    time_axis = wave["time"]
    ring = loopmeas.crossings(time_axis, wave["v(xtop.ckp)"] - wave["v(xtop.ckn)"], 0.0)
    div = loopmeas.crossings(time_axis, wave["v(div_clk)"], vdd / 2)
    enable = loopmeas.crossings(time_axis, wave["v(pfd_en)"], vdd / 2)
    if enable.size != 1 or div.size < 1:
        raise spicerun.SpiceError(f"the trim run shows {div.size} div_clk edges and {enable.size} enables")
    return start_frequency(ring, div[0], enable[0])


def judge(wave, log, vdd, cycles=CHECK_CYCLES, lead=LEAD):
    """Count of each divider period, start frequency and the pump's charge law."""
    time_axis = wave["time"]
    level = vdd / 2
    ring = loopmeas.crossings(time_axis, wave["v(xtop.ckp)"] - wave["v(xtop.ckn)"], 0.0)
    div = loopmeas.crossings(time_axis, wave["v(div_clk)"], level)
    ref = loopmeas.crossings(time_axis, wave["v(ref_clk)"], level)
    enable = loopmeas.crossings(time_axis, wave["v(pfd_en)"], level)
    if enable.size != 1:
        raise spicerun.SpiceError(f"pfd_en rose {enable.size} times")
    source = loopmeas.crossings(time_axis, wave["v(ref_in)"], level)
    if div.size < 2 or source.size < 1 or abs(source[0] - div[0] - lead - EDGE / 2) > LEAD_TOLERANCE:
        raise spicerun.SpiceError("the first reference edge does not follow the first div_clk edge by its lead")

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
    start_hz = start_frequency(ring, div[0], enable[0])

    # Net charge of each reference cycle against its phase error
    period = 1 / F_REF
    ref = ref[(ref > enable[0]) & (ref + period / 2 <= time_axis[-1])][:cycles]
    if ref.size < cycles:
        raise spicerun.SpiceError(f"only {ref.size} whole reference cycles after pfd_en")
    errors = loopmeas.phase_errors(ref, div)
    charge = loopmeas.cumulative_charge(time_axis, wave[SENSE_WAVE])
    charges = net_charges(time_axis, charge, ref, period)
    law = loopmeas.charge_law(errors, charges)
    return CheckRecord(int(counts.size), count_errors, counts, ratios, errors, charges, law, start_hz,
                       float(time_axis[-1]), cycles)


# ---------------------------------------------------------------------------
# Safe operating area
# ---------------------------------------------------------------------------
# ngspice 45 with .option warn=1 prints, for example:
# Instance: q.xq1.qnpn13g2 Model: xq1:npn13g2_nx_vbic Time: 4.112e-10 |Vce|=1.6168 has exceeded Vce_max=1.6
SOA_LINE = re.compile(r"^Instance: (\S+) Model: (\S+)(?: Time: (\S+))? \S+=\S+ has exceeded (\S+)=(\S+)\s*$")


def soa_warnings(log):
    """Safe-operating-area warning lines of a whole run's log, as (instance, limit)."""
    if "Total analysis time" not in log:
        raise spicerun.SpiceError("the log holds no finished run")
    found = []
    for line in log.splitlines():
        if "exceeded" not in line:
            continue
        match = SOA_LINE.match(line.strip())
        if not match:
            raise spicerun.SpiceError(f"garbled safe-operating-area line: {line!r}")
        found.append((match.group(1), match.group(4)))
    return found


def start_lines(vdd, lead=LEAD, period=1 / F_REF, edge=EDGE):
    """Control lines that run to the first div_clk edge and place the reference from it."""
    level = vdd / 2
    return f"""stop when v(div_clk) > {level:.4f}
run
let last = length(time) - 1
let slope = (v(div_clk)[last] - v(div_clk)[last - 1]) / (time[last] - time[last - 1])
let first_div = time[last - 1] + ({level:.4f} - v(div_clk)[last - 1]) / slope
let first_ref = first_div + {lead:.6e}
let enable = first_ref + {period / 2:.6e}
let enabled = enable + {edge:.4e}
echo first div_clk edge $&first_div
alter @vref[pulse] = [ 0 {vdd} $&first_ref {edge:.4e} {edge:.4e} {period / 2 - edge:.6e} {period:.6e} ]
alter @ven[pwl] = [ 0 0 $&enable 0 $&enabled {vdd} ]
delete all
resume
"""


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def bits(prefix, value, count):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(count)}


def transistor_run(header, folder, corner, band, code, lock_vctrl, loads, cycles):
    """Rest runs, held operating point and transient of the whole top."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top = folder / SENSED_TOP
    top.write_text(sensed_top((ROOT / "spice" / "loft_top.sp").read_text()))
    core, core_cpu = core_rest(header, folder, corner, band, code, lock_vctrl, loads)
    ring, ring_cpu = ring_rest(header, folder, core)
    divider, divider_cpu = divider_rest(header, folder, corner, core, ring, N_INT - 16)

    loopdeck.compile_logic(folder, "loop_check", SOURCES, {"N_INT": N_INT, "X": WORD})
    parameters = {**bits("band", band, 4), **bits("code", code, 6), **bits("first", N_INT - 16, 4)}
    parameters["lock_vctrl"] = f"{lock_vctrl:.5f}"
    parameters["tref"] = f"{1 / F_REF:.6e}"
    parameters["tlead"] = f"{LEAD:.6e}"
    parameters["cycles"] = str(cycles)
    deck = loopdeck.fill_deck(DECK, parameters, header, folder / "loop_check.sp",
                              {"HOLD": held_state(core, ring, divider, corner), "TOP": f".include {top}",
                               "START": start_lines(corner.vdd)})
    cpu, log = loopdeck.run_ngspice(deck, folder, CPU_LIMIT, stops=1)
    held_kept(log, deck)
    return cpu, log, core_cpu + ring_cpu + divider_cpu


def run(header, folder, corner, band, code, lock_vctrl, gain, cycles=CHECK_CYCLES):
    """Whole top on transistors from a held operating point in lock.

    gain is the fitted tuning table's slope (Hz/V) at lock_vctrl.
    """
    folder = pathlib.Path(folder)
    loads = stand_ins(included_text(header), hierarchy_text())
    trim_cpu, _, trim_rest_cpu = transistor_run(header, folder / "trim", corner, band, code, lock_vctrl, loads,
                                                TRIM_CYCLES)
    trim_hz = trim_frequency(loopdeck.read_table(folder / "trim" / "loop_check.txt"), corner.vdd)
    vctrl = lock_vctrl + (N_MEAN * F_REF - trim_hz) / gain
    if not gain > 0 or abs(vctrl - lock_vctrl) > TRIM_LIMIT:
        raise spicerun.SpiceError(f"the trim run's ring at {trim_hz / 1e9:.5f} GHz asks for vctrl {vctrl:.4f} V")

    cpu, log, rest_cpu = transistor_run(header, folder, corner, band, code, vctrl, loads, cycles)
    record = judge(loopdeck.read_table(folder / "loop_check.txt"), read_log(folder / "loop_check_logic.log"),
                   corner.vdd, cycles)
    record.cpu_s = cpu
    record.rest_cpu_s = rest_cpu
    record.transient_s = analysis_times(log)[1]
    record.soa = soa_warnings(log)
    record.trim_hz = trim_hz
    record.trim_cpu_s = trim_cpu + trim_rest_cpu
    record.lock_vctrl = vctrl
    return record
