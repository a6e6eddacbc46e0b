# ---------------------------------------------------------------------------
# closed_loop.py: the logic in Icarus around the event loop model
# ---------------------------------------------------------------------------
"""One coroutine drives ref_clk and div_clk and steps the loop model.

Events are the edges of ref_clk (8 ns), each div_clk edge that the model
produces and the end of each div_clk pulse. After every edge the packed
outputs of the logic are read in the read-only phase and handed to the
model from that instant.
"""

import dataclasses
import math

from cocotb.triggers import ReadOnly, Timer

from model.events import LoopModel

HALF_PERIOD_PS = 4000
DIV_PULSE      = 0.8e-9
PS             = 1e-12

ADDRESS_CTRL    = 0x0
ADDRESS_FREQ    = 0x1
ADDRESS_STATUS  = 0x2
ADDRESS_CAL     = 0x3
ADDRESS_MONITOR = 0x4

CTRL_ENABLE     = 1 << 0
CTRL_START      = 1 << 1
CTRL_OUTPUT     = 1 << 2
CTRL_STOP       = 1 << 3
CTRL_RELOCK     = 1 << 4

# Every bench made in this process, so that a case can check them all
BENCHES         = []

STATE_SEARCH    = 2
STATE_LOCKED    = 11
STATE_FAIL      = 12


@dataclasses.dataclass
class Pins:
    p: int
    band: int
    cp_code: int
    preset_sel: int
    preset_en: int
    bias_en: int
    cp_en: int
    pfd_en: int
    out_en: int
    locked: int
    ref_lost: int
    cal_fail: int
    status: int

    @classmethod
    def unpack(cls, word):
        return cls(p=word & 0xF, band=(word >> 4) & 0xF, cp_code=(word >> 8) & 0x3F,
                   preset_sel=(word >> 14) & 0x3, preset_en=(word >> 16) & 1, bias_en=(word >> 17) & 1,
                   cp_en=(word >> 18) & 1, pfd_en=(word >> 19) & 1, out_en=(word >> 20) & 1,
                   locked=(word >> 21) & 1, ref_lost=(word >> 22) & 1, cal_fail=(word >> 23) & 1,
                   status=(word >> 24) & 0xFFF)

    @property
    def state(self):
        return (self.status >> 8) & 0xF

    @property
    def monitor_flag(self):
        return (self.status >> 4) & 1

    @property
    def loss_flag(self):
        return (self.status >> 1) & 1

    @property
    def ref_flag(self):
        return (self.status >> 2) & 1


def word_for(n):
    """FREQ register value for a mean ratio."""
    integer = int(math.floor(n))
    fraction = int(round((n - integer) * 2 ** 20))
    if fraction == 2 ** 20:
        integer, fraction = integer + 1, 0
    return (integer << 20) | fraction


class ClosedLoop:
    """The logic and the loop model, advanced together."""

    def __init__(self, dut, blocks, temperature=None):
        self.dut = dut
        self.blocks = blocks
        self.model = LoopModel(blocks, temperature)
        self.now_ps = 0
        self.ref_running = True
        self.ref_level = 0
        self.stop_level = None
        self.next_ref_ps = None
        self.div_fall = math.inf
        self.cycle = 0
        self.pins = None
        self.unknown_outputs = 0
        self.writes = []
        self.write_active = False
        self.read_address = None
        self.read_value = None
        self.on_cycle = []
        self._read_armed = False
        self._read_wait = 0
        self.status_hold = 0
        self.read_only = False
        BENCHES.append(self)

    # -----------------------------------------------------------------------
    # Start and reset
    # -----------------------------------------------------------------------
    async def reset(self, cycles=4):
        dut = self.dut
        await Timer(1, unit="ps")
        dut.ref_clk.value = 0
        dut.div_clk.value = 0
        dut.bus_addr.value = ADDRESS_STATUS
        dut.bus_wdata.value = 0
        dut.bus_write.value = 0
        dut.bus_read.value = 1
        dut.rst_n.value = 0
        await Timer(1, unit="ps")
        self.now_ps = self._sim_ps()
        self.model.t = self.now_ps * PS
        self.next_ref_ps = self.now_ps + HALF_PERIOD_PS
        await self.run(cycles)
        await self.leave_read_only()
        dut.rst_n.value = 1
        await self.run(2)

    async def leave_read_only(self):
        """Step 1 ps out of the read-only phase, so that inputs can be set."""
        if self.read_only:
            await Timer(1, unit="ps")
            self.now_ps += 1
            self.read_only = False

    def _sim_ps(self):
        from cocotb.utils import get_sim_time
        return int(get_sim_time(unit="ps"))

    # -----------------------------------------------------------------------
    # Bus
    # -----------------------------------------------------------------------
    def write(self, address, value):
        self.writes.append((address, value))

    async def read(self, address):
        self.read_address = address
        self.read_value = None
        await self.run(4)
        return self.read_value

    # -----------------------------------------------------------------------
    # Reference control
    # -----------------------------------------------------------------------
    def stop_reference(self, level=None):
        """Stop ref_clk now, or at its next edge to level (0 or 1)."""
        if level is None or level == self.ref_level:
            self.ref_running = False
        else:
            self.stop_level = level

    def start_reference(self):
        """Resume from the level held, so the first edge is a real one."""
        if not self.ref_running:
            self.ref_running = True
            self.next_ref_ps = self.now_ps + HALF_PERIOD_PS

    # -----------------------------------------------------------------------
    # Event loop
    # -----------------------------------------------------------------------
    def _read_pins(self):
        value = self.dut.pins.value
        try:
            word = value.to_unsigned()
        except ValueError:
            self.unknown_outputs += 1
            word = int(str(value).lower().replace("x", "0").replace("z", "0"), 2)
        self.pins = Pins.unpack(word)
        return self.pins

    def _apply(self):
        pins = self.pins
        self.model.set_controls(band=pins.band, code=pins.cp_code, preset_sel=pins.preset_sel,
                                preset_en=pins.preset_en, bias_en=pins.bias_en, cp_en=pins.cp_en,
                                pfd_en=pins.pfd_en)

    async def run(self, cycles=None, until=None, limit=None, elapsed_ps=None):
        """Run for a number of reference cycles, or until until(self) is true
        at a reference edge (at most limit cycles), or for elapsed_ps of
        time, which also passes while the reference is stopped. Returns True
        if until was met.
        """
        model = self.model
        stop_cycle = self.cycle + (cycles if cycles is not None else limit if limit is not None else math.inf)
        stop_ps = self.now_ps + elapsed_ps if elapsed_ps is not None else math.inf
        while True:
            if self.cycle >= stop_cycle or self.now_ps >= stop_ps:
                return False
            t_ref = self.next_ref_ps * PS if self.ref_running else math.inf
            t_next = min(t_ref, model.next_arrival(), self.div_fall, stop_ps * PS)
            if t_next == math.inf:
                raise RuntimeError("no event left: the reference has stopped and the divider is silent")
            if model.run_until(t_next) < t_next - 1e-18:
                continue
            target_ps = self.next_ref_ps if t_next == t_ref else int(round(t_next / PS))
            target_ps = max(target_ps, self.now_ps + (1 if self.read_only else 0))
            if target_ps > self.now_ps:
                await Timer(target_ps - self.now_ps, unit="ps")
                self.now_ps = target_ps
                self.read_only = False

            # every event that falls in this picosecond, in time order
            arrived = rising = falling = False
            while True:
                t_ref = self.next_ref_ps * PS if self.ref_running and self.next_ref_ps == self.now_ps else math.inf
                t_arrival = model.next_arrival()
                if not self._due(t_arrival):
                    t_arrival = math.inf
                t_fall = self.div_fall if self._due(self.div_fall) else math.inf
                first = min(t_ref, t_arrival, t_fall)
                if first == math.inf:
                    break
                if first == t_arrival:
                    model.div_edge(t_arrival)
                    self.dut.div_clk.value = 1
                    self.div_fall = t_arrival + DIV_PULSE
                    arrived = True
                elif first == t_fall:
                    model.run_until(t_fall)
                    self.dut.div_clk.value = 0
                    self.div_fall = math.inf
                else:
                    self.ref_level ^= 1
                    self.dut.ref_clk.value = self.ref_level
                    self.next_ref_ps += HALF_PERIOD_PS
                    if self.ref_level:
                        model.ref_edge(t_ref)
                        rising = True
                    else:
                        self._bus_on_falling_edge()
                        falling = True
                    if self.stop_level == self.ref_level:
                        self.ref_running = False
                        self.stop_level = None
            if not (arrived or rising or falling):
                continue

            await ReadOnly()
            self.read_only = True
            pins = self._read_pins()
            if arrived and model.ratio_due:
                model.set_ratio(16 + pins.p)
            self._apply()
            if rising:
                self.cycle += 1
                if self.status_hold:
                    self.status_hold -= 1
                if self.read_address is not None and self.read_value is None and self._read_armed:
                    self._read_wait -= 1
                    if self._read_wait == 0:
                        self.read_value = self.dut.bus_rdata.value.to_unsigned()
                for hook in self.on_cycle:
                    hook(self)
                if until is not None and until(self):
                    return True

    def _due(self, time):
        return math.isfinite(time) and int(round(time / PS)) <= self.now_ps

    def _bus_on_falling_edge(self):
        """Bus strobes change on the falling edge, half a cycle from the
        rising edge that takes them. STATUS is read back in every other cycle.
        """
        dut = self.dut
        if self.write_active:
            dut.bus_write.value = 0
            dut.bus_addr.value = ADDRESS_STATUS
            dut.bus_read.value = 1
            self.write_active = False
        if self.writes:
            address, value = self.writes.pop(0)
            dut.bus_read.value = 0
            dut.bus_addr.value = address
            dut.bus_wdata.value = value
            dut.bus_write.value = 1
            self.write_active = True
            self.status_hold = 3
            return
        if self.read_address is not None and self.read_value is None:
            if not self._read_armed:
                dut.bus_addr.value = self.read_address
                self._read_armed = True
                self._read_wait = 2
                self.status_hold = 4
        elif self._read_armed:
            dut.bus_addr.value = ADDRESS_STATUS
            self._read_armed = False
            self.read_address = None

    @property
    def status_valid(self):
        """STATUS read data describes this cycle, not another register."""
        return self.status_hold == 0

    # -----------------------------------------------------------------------
    # Records of the run
    # -----------------------------------------------------------------------
    @property
    def time(self):
        return self.now_ps * PS
