# ---------------------------------------------------------------------------
# loop_settle.py: settling run with behavioural ring and divider
# ---------------------------------------------------------------------------
import dataclasses

import numpy as np

import loopdeck
import loopmeas
import spicerun
from loopdeck import F_REF, N_INT, PHASE_STEP, ROOT, WORD

DECK        = ROOT / "benches" / "loop_settle.sp"
SOURCES     = [ROOT / "benches" / "loop" / "loop_behav.sv", ROOT / "benches" / "loop" / "loop_counter.sv",
               ROOT / "rtl" / "loft_dsm.sv", ROOT / "rtl" / "loft_ratio.sv"]
SETTLE_TIME = 2.5e-6
CHAIN_DELAY = 150e-12
CPU_LIMIT   = 3000

# The div_clk path (dac_bridge edge and kit buffer) reaches the PFD about
# 50 ps after the ref_clk path (kit buffer), so the aim is that much earlier.
PATH_SKEW   = 50e-12

# Logic and PFD-input edges pair within this window
EDGE_WINDOW = (-0.25e-9, 0.5e-9)


@dataclasses.dataclass
class SettleRecord:
    ref_edges: np.ndarray      # reference edges at the PFD input, from the first compared one
    ring_phase: np.ndarray     # ring cycles at each of those edges
    errors: np.ndarray         # t_div - t_ref at the PFD inputs, one per reference edge
    ratios: np.ndarray         # divider ratio of each period from the first compared edge on
    missing_edges: int         # logic and PFD-input edges that do not pair one to one
    long_pulses: int           # UP or DN pulses longer than error + reset + 0.2 ns
    cpu_s: float
    extra_edges: int = 0       # of those, PFD-input edges that no logic edge made
    reset_s: float = 0.0       # PFD reset pulse in this run
    enable_s: float = 0.0      # pfd_en at the PFD


# ---------------------------------------------------------------------------
# Logic log
# ---------------------------------------------------------------------------
@dataclasses.dataclass
class LogicLog:
    div_edges: np.ndarray      # div_clk edges, chain delay not included
    div_counts: np.ndarray     # ring cycles of the period that each div_clk edge ends
    ref_edges: np.ndarray      # ref_clk edges as the logic saw them
    ref_rings: np.ndarray      # ring edges counted by then
    ref_last: np.ndarray       # time of the last ring edge before
    ref_prev: np.ndarray       # and of the one before that

    def ring_phase(self, at, index):
        """Ring cycles at times at, each shortly after logged reference edge index."""
        at = np.asarray(at, dtype=float)
        index = np.asarray(index, dtype=int)
        if at.shape != index.shape or np.any(index < 0) or np.any(index >= self.ref_edges.size):
            raise spicerun.SpiceError("each time needs one logged reference edge")
        period = self.ref_last[index] - self.ref_prev[index]
        if np.any(period <= 0):
            raise spicerun.SpiceError("the ring had not started at a logged reference edge")
        return self.ref_rings[index] + (at - self.ref_last[index]) / period


def logic_log(path):
    """div and ref lines of the settling run's logic (times in ps)."""
    div, ref = [], []
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise spicerun.SpiceError(f"no logic log: {error}") from error
    for line in lines:
        fields = line.split()
        try:
            if fields and fields[0] == "div" and len(fields) == 3:
                div.append((float(fields[1]) * 1e-12, int(fields[2])))
            elif fields and fields[0] == "ref" and len(fields) == 5:
                ref.append((float(fields[1]) * 1e-12, int(fields[2]),
                            float(fields[3]) * 1e-12, float(fields[4]) * 1e-12))
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            raise spicerun.SpiceError(f"garbled line in {path}: {line!r}") from error
    if len(div) < 2 or len(ref) < 2:
        raise spicerun.SpiceError(f"{path} holds {len(div)} div and {len(ref)} ref lines")
    div, ref = np.array(div), np.array(ref)
    return LogicLog(div[:, 0], div[:, 1].astype(int), ref[:, 0], ref[:, 1].astype(int), ref[:, 2], ref[:, 3])


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def bits(prefix, value, count):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(count)}


def deck_parameters(band, code, table, taps, settle_time):
    volts, hertz = (np.asarray(column, dtype=float) for column in table)
    if volts.size != 5 or hertz.size != 5:
        raise spicerun.SpiceError(f"the tuning table needs five points, got {volts.size}")
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(hertz) <= 0):
        raise spicerun.SpiceError("the tuning table must rise in control voltage and frequency")
    parameters = {**bits("band", band, 4), **bits("code", code, 6)}
    parameters["vmid"] = f"{taps[1]:.5f}"
    parameters.update({f"tv{index}": f"{v:.5f}" for index, v in enumerate(volts)})
    parameters.update({f"tf{index}": f"{f:.6e}" for index, f in enumerate(hertz)})
    parameters["tchain"] = f"{CHAIN_DELAY:.4e}"
    parameters["tref"] = f"{1 / F_REF:.6e}"
    parameters["trun"] = f"{settle_time:.4e}"
    return parameters


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def run(header, folder, corner, band, code, table, taps, settle_time=SETTLE_TIME):
    """Settling run from the vmid preset with a 1 ns phase error."""
    folder.mkdir(parents=True, exist_ok=True)
    aim_ps = (PHASE_STEP - CHAIN_DELAY - PATH_SKEW) * 1e12
    loopdeck.compile_logic(folder, "loop_behav", SOURCES, {"N_INT": N_INT, "X": WORD, "AIM": f"{aim_ps:.1f}"})
    deck = loopdeck.fill_deck(DECK, deck_parameters(band, code, table, taps, settle_time), header,
                              folder / "loop_settle.sp")
    cpu, _ = loopdeck.run_ngspice(deck, folder, CPU_LIMIT)
    record = measure(loopdeck.read_table(folder / "loop_settle.txt"), logic_log(folder / "loop_behav.log"),
                     corner.vdd)
    record.cpu_s = cpu
    return record


def measure(wave, logic, vdd):
    """SettleRecord from the saved waves and the logic log."""
    time_axis = wave["time"]
    level = vdd / 2
    ref_pfd = loopmeas.crossings(time_axis, wave["v(ref_pfd)"], level)
    div_pfd = loopmeas.crossings(time_axis, wave["v(div_pfd)"], level)
    enable = loopmeas.crossings(time_axis, wave["v(en_pfd)"], level)
    if enable.size != 1:
        raise spicerun.SpiceError(f"pfd_en rose {enable.size} times at the PFD")
    end = float(time_axis[-1])

    # Every logic edge at the PFD input
    missing_ref, extra_ref = loopmeas.unpaired_edges(logic.ref_edges, ref_pfd, EDGE_WINDOW, end)
    missing_div, extra_div = loopmeas.unpaired_edges(logic.div_edges + CHAIN_DELAY, div_pfd, EDGE_WINDOW, end)

    # Compared edges from the first reference edge after the enable
    first = int(np.searchsorted(ref_pfd, enable[0]))
    ref_edges = ref_pfd[first:]
    if ref_edges.size < 2:
        raise spicerun.SpiceError("no reference edge after pfd_en")
    errors = loopmeas.phase_errors(ref_edges, div_pfd)

    # Ring phase at each compared reference edge, from the logic edge it pairs with
    logged = np.searchsorted(logic.ref_edges, ref_edges + EDGE_WINDOW[0])
    if logged[-1] >= logic.ref_edges.size or np.any(logic.ref_edges[logged] - ref_edges > -EDGE_WINDOW[0]):
        raise spicerun.SpiceError("a compared reference edge has no logged edge")
    ring_phase = logic.ring_phase(ref_edges, logged)

    # Ratios of the periods from the first compared divider edge on
    compared = int(np.argmin(np.abs(logic.div_edges + CHAIN_DELAY - (ref_edges[0] + errors[0]))))
    ratios = logic.div_counts[compared + 1:]

    # UP and DN pulses
    up = loopmeas.pulses(time_axis, wave["v(xcore.up)"], level)
    down = loopmeas.pulses(time_axis, wave["v(xcore.dn)"], level)
    reset = loopmeas.reset_pulse(up, down)
    long = sum(loopmeas.long_pulses(starts, widths, ref_edges, errors, reset)
               for starts, widths in (up, down))

    extra = extra_ref + extra_div
    return SettleRecord(ref_edges, ring_phase, errors, ratios, missing_ref + missing_div + extra, long, 0.0,
                        extra, reset, float(enable[0]))
