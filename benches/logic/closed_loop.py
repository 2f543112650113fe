# Model ring, divider and detector around vmc_ctrl

import dataclasses
import math

from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from model.plant import Detector, Divider, Ring
from model.ring import FINE_K_CELL, Code

REF_PERIOD = 20e-9
FIRST_EDGE = 20e-9
# Clock-to-q of the detector's retime flop after the falling edge of ref
RETIME_DELAY = 0.2e-9
RESET_CYCLES = 4

STATE_NAMES = ("START", "BAND", "CODE", "PRESET", "PULL_IN", "LOCKED", "CAL_FAIL")
START, BAND, CODE, PRESET, PULL_IN, LOCKED, CAL_FAIL = range(7)

REGISTERS = {"CTRL": 0x00, "N": 0x01, "PRESET_BAND": 0x02, "PRESET_X": 0x03, "PRESET_Y": 0x04,
             "PRESET_FINE_I": 0x05, "PRESET_GEAR": 0x06, "GEAR0": 0x08, "BACKOFF0": 0x0C, "SCALE0": 0x10,
             "STATUS": 0x20, "BAND_X": 0x21, "Y": 0x22, "FINE_I": 0x23, "FINE_P": 0x24, "COUNT": 0x25}


def ones(value):
    return bin(value).count("1")


def unsigned(handle):
    value = handle.value
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


def femtoseconds(seconds):
    return round(seconds * 1e15)


def now():
    return get_sim_time("fs") * 1e-15


async def wait_until(time):
    # Always let time move, because a write right after a ReadOnly phase is refused
    await Timer(max(1, femtoseconds(time - now())), "fs")


@dataclasses.dataclass
class Cycle:
    """The logic's outputs and the plant at one rising edge of ref."""

    edge: int
    time: float
    rst_n: int
    en_bias: int
    en_ring: int
    band: int
    x: int
    y: int
    fine_i: int
    fine_p: int
    fine_k: int
    n: int
    locked: int
    lost: int
    cal_fail: int
    state: int
    gear: int
    count: int
    fine_at_end: int
    early: int
    time_error: float
    x_code: int
    y_code: int

    @property
    def units(self):
        return self.fine_i + self.fine_p + FINE_K_CELL * self.fine_k

    def codes(self):
        return {"band": self.band, "x": self.x, "y": self.y, "fine_i": self.fine_i, "fine_p": self.fine_p,
                "fine_k": self.fine_k}

    def status(self):
        return {"locked": self.locked, "lost": self.lost, "cal_fail": self.cal_fail, "en_ring": self.en_ring}


class Stopped:
    """Divider of a stopped ring, low."""

    def level(self, time):
        return 0


class ModelRing:
    """The plant's ring and divider, started again whenever band, x, y or n change.

    The plant's ring follows only the fine codes, so a new ring is built at each change of the matrix,
    the band or the ratio, placed so that the divider keeps its phase within its cycle. When the ring first
    starts, its divider is phase (a fraction of its cycle) into a cycle.
    """

    def __init__(self, law, scale=1.0, duty=0.5, seed=1, phase=0.5):
        if not 0 <= phase < 1:
            raise ValueError(f"start phase {phase} is not a fraction of a divider cycle")
        self.law = law
        self.scale = scale
        self.duty = duty
        self.phase = phase
        self.seed = seed
        self.frequency = 1.0
        self.ring = None
        self.divider = Stopped()
        self.code = None
        self.ratio = None
        self.rings_built = 0

    def update(self, time, code, ratio, running):
        if not running:
            self.ring, self.divider, self.code = None, Stopped(), None
        elif self.ring is None or ratio != self.ratio or (code.band, code.x, code.y) != (self.code.band, self.code.x, self.code.y):
            self._build(time, code, ratio)
        elif code != self.code:
            self.ring.set_codes(time, code)
            self.code = code

    def set_frequency(self, time, factor):
        """Multiply the ring's frequency by factor (against the law) from time on."""
        self.frequency = factor
        if self.ring is not None:
            self._build(time, self.code, self.ratio)

    def _build(self, time, code, ratio):
        fraction = self.phase if self.ring is None else (self.ring.phase(time) / self.ratio) % 1.0
        period = self.law.period(code) * self.scale / self.frequency
        self.rings_built += 1
        self.ring = Ring(self.law, code, scale=self.scale, frequency_step=self.frequency - 1, step_time=-math.inf,
                         seed=self.seed + self.rings_built, start=time - fraction * ratio * period)
        self.divider = Divider(self.ring, ratio, self.duty)
        self.code = code
        self.ratio = ratio

    def transitions(self, start, stop):
        return self.divider.transitions(start, stop) if self.ring is not None else []

    def time_error(self, time):
        """Nearest divider rising edge less time."""
        if self.ring is None:
            return math.nan
        nearest = round(self.ring.phase(time) / self.ratio)
        return self.divider.rise(max(nearest, 0)) - time


class ClosedLoop:
    """Drive vmc_ctrl cycle by cycle and close its loop through the model.

    Every rising edge of ref is followed by a read of the logic's settled outputs, which reach the ring
    at that edge. The detector samples div's level at the edge and its decision is driven on `early`
    RETIME_DELAY after the falling edge, and the divider's edges in the cycle are driven at their model
    times. Bus cycles are driven on falling edges.
    """

    def __init__(self, dut, law, scale=1.0, stuck=None, seed=1, log=None, phase=0.5):
        self.dut = dut
        self.origin = math.ceil(now() / REF_PERIOD) * REF_PERIOD + FIRST_EDGE
        self.ring = ModelRing(law, scale=scale, seed=seed, phase=phase)
        self.detector = Detector(seed=seed + 100, stuck=stuck)
        self.log = log or dut._log.info
        self.edge = 0
        self.records = []
        self.release_edge = None
        self.rst_n = 0
        self.div_level = 0
        self.early = 0
        self.frequency_change = None
        self.reset_request = None
        self.bus_queue = []
        self.bus_active = None
        self.last_read = None
        self.last_cycle = None
        self.outputs = {name: getattr(dut, name) for name in (
            "en_bias", "en_ring", "band", "x", "y", "fine_ib", "fine_it", "fine_p", "fine_k", "n", "locked", "lost",
            "cal_fail", "state", "gear", "count", "fine_at_end")}

    # Start and reset the logic

    async def power_up(self):
        """Hold reset from time zero with every input low, and release it after RESET_CYCLES edges."""
        for name in ("clk_ref", "rst_n", "early", "clk_div", "reg_en", "reg_we", "reg_addr", "reg_wdata"):
            getattr(self.dut, name).value = 0
        self.rst_n = 0
        await self.run(RESET_CYCLES, release=True)

    async def reset(self, cycles=RESET_CYCLES, delay=5e-9):
        """Assert reset delay after the next rising edge, hold it for cycles edges, then release it."""
        self.reset_request = delay
        await self.run(cycles + 1, release=True)

    # Run reference cycles

    def edge_time(self, edge):
        return self.origin + edge * REF_PERIOD

    async def run(self, cycles, until=None, release=False):
        """Run cycles reference cycles, or fewer if until(cycle) comes true."""
        for index in range(cycles):
            record = await self.step(release=release and index == cycles - 1)
            if until is not None and until(record):
                return record
        return self.last_cycle

    async def step(self, release=False):
        edge_time = self.edge_time(self.edge)
        fall_time = edge_time + REF_PERIOD / 2
        await wait_until(edge_time)
        self.dut.clk_ref.value = 1
        await ReadOnly()
        record = self.sample(edge_time)
        if self.frequency_change is not None:
            self.ring.set_frequency(edge_time, self.frequency_change)
            self.frequency_change = None

        # Schedule the cycle's events
        events = [(time, "div", level) for time, level in self.ring.transitions(edge_time, edge_time + REF_PERIOD)]
        events.append((fall_time, "fall", None))
        events.append((fall_time + RETIME_DELAY, "early", record.early))
        if self.reset_request is not None:
            events.append((edge_time + self.reset_request, "reset", None))
            self.reset_request = None
        events.sort(key=lambda event: (event[0], event[1] != "fall"))
        while events:
            time, kind, value = events.pop(0)
            await wait_until(time)
            if kind == "div":
                self.dut.clk_div.value = value
                self.div_level = value
            elif kind == "early":
                self.dut.early.value = value
                self.early = value
            elif kind == "fall":
                self.dut.clk_ref.value = 0
                if release and not self.rst_n:
                    self.dut.rst_n.value = 1
                    self.rst_n = 1
                    self.release_edge = self.edge + 1
                self.drive_bus()
            elif kind == "reset":
                self.dut.rst_n.value = 0
                self.rst_n = 0
                await ReadOnly()
                self.follow_outputs(time, self.read_outputs())
                events = [event for event in events if event[1] != "div"]
                if self.div_level:
                    events.append((time + 1e-12, "div", 0))
                    events.sort(key=lambda event: event[0])
        self.edge += 1
        return record

    def read_outputs(self):
        values = {name: unsigned(handle) for name, handle in self.outputs.items()}
        values["fine_i"] = values.pop("fine_ib") + 128 * ones(values.pop("fine_it"))
        return values

    def follow_outputs(self, time, values):
        running = bool(values["en_bias"] and values["en_ring"])
        code = Code(band=values["band"], x=ones(values["x"]), y=ones(values["y"]), fine_i=values["fine_i"],
                    fine_p=values["fine_p"], fine_k=values["fine_k"])
        self.ring.update(time, code, values["n"], running)

    def sample(self, edge_time):
        values = self.read_outputs()
        self.follow_outputs(edge_time, values)
        early = self.detector.decide(self.ring.divider, edge_time)
        record = Cycle(edge=self.edge, time=edge_time, rst_n=self.rst_n, en_bias=values["en_bias"],
                       en_ring=values["en_ring"], band=values["band"], x=ones(values["x"]), y=ones(values["y"]),
                       fine_i=values["fine_i"], fine_p=values["fine_p"], fine_k=values["fine_k"], n=values["n"],
                       locked=values["locked"], lost=values["lost"], cal_fail=values["cal_fail"],
                       state=values["state"], gear=values["gear"], count=values["count"],
                       fine_at_end=values["fine_at_end"], early=early, time_error=self.ring.time_error(edge_time),
                       x_code=values["x"], y_code=values["y"])
        self.records.append(record)
        self.last_cycle = record
        return record

    # Drive the register bus

    def drive_bus(self):
        dut = self.dut
        if self.bus_active is not None:
            operation = self.bus_active
            if not operation["write"]:
                operation["data"] = unsigned(dut.reg_rdata)
            operation["done"] = True
            self.bus_active = None
            dut.reg_en.value = 0
            dut.reg_we.value = 0
        if self.bus_queue:
            operation = self.bus_queue.pop(0)
            dut.reg_en.value = 1
            dut.reg_we.value = int(operation["write"])
            dut.reg_addr.value = operation["address"]
            dut.reg_wdata.value = operation.get("data", 0) if operation["write"] else 0
            self.bus_active = operation

    async def access(self, operation):
        self.bus_queue.append(operation)
        while not operation.get("done"):
            await self.step()
        return operation.get("data")

    async def write(self, address, data):
        await self.access({"write": True, "address": address, "data": data})

    async def read(self, address):
        return await self.access({"write": False, "address": address})

    # Disturb the ring

    def step_frequency(self, factor):
        """Multiply the ring's frequency by factor from the next rising edge on."""
        self.frequency_change = factor

    def since_release(self):
        return self.records[self.release_edge:] if self.release_edge is not None else []


async def cold_start(loop, ratio, start_error=0.0, cycles=1000, scale_table=None, watch=None):
    """Reset, write the scale table and the ratio during the start-up wait, and run cycles from the release.

    The ring's frequency moves by start_error at the edge where the fine preset reaches it.
    """
    await loop.power_up()
    if scale_table is not None:
        for word in range(8):
            await loop.write(REGISTERS["SCALE0"] + word, scale_table[2 * word] | scale_table[2 * word + 1] << 8)
    await loop.write(REGISTERS["N"], ratio)

    # The search enters pull-in, the filter loads the preset at the next edge, and the output flops bring it
    # to the ring at the edge after that
    edges_in_pull_in = 0
    while len(loop.since_release()) < cycles:
        record = await loop.step()
        if watch is not None:
            watch(record)
        if edges_in_pull_in < 2 and (edges_in_pull_in or record.state == PULL_IN):
            edges_in_pull_in += 1
            if edges_in_pull_in == 2 and start_error:
                loop.step_frequency(1 + start_error)
    return loop.since_release()
