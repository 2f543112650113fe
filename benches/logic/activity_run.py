# Tracking run for the logic's activity

import json
import os
from pathlib import Path

import cocotb
from cocotb.utils import get_sim_time

from closed_loop import ClosedLoop, cold_start, unsigned
from model.ring import RingLaw

INPUTS = ("clk_ref", "rst_n", "early", "clk_div", "reg_en", "reg_we", "reg_addr", "reg_wdata")
OUTPUTS = ("reg_rdata", "en_bias", "en_ring", "band", "x", "y", "fine_ib", "fine_it", "fine_p", "fine_k", "n",
           "locked", "lost", "cal_fail")


class Written:
    """A port handle that logs every value written to it."""

    def __init__(self, handle, index, events):
        self._handle = handle
        self._index = index
        self._events = events

    @property
    def value(self):
        return self._handle.value

    @value.setter
    def value(self, value):
        self._events.append((round(get_sim_time("fs")), self._index, int(value)))
        self._handle.value = value


class Recorder:
    """The logic under test, with the writes to its inputs logged in order."""

    def __init__(self, dut):
        self._dut = dut
        self.events = []
        self._inputs = {name: Written(getattr(dut, name), index, self.events) for index, name in enumerate(INPUTS)}

    def __getattr__(self, name):
        if name in self._inputs:
            return self._inputs[name]
        return getattr(self._dut, name)


class RecordingLoop(ClosedLoop):
    """The logic bench's closed loop, keeping every output port at each rising edge of ref."""

    def __init__(self, dut, law, **settings):
        super().__init__(dut, law, **settings)
        self.ports = []

    def sample(self, edge_time):
        record = super().sample(edge_time)
        self.ports.append([unsigned(getattr(self.dut, name)) for name in OUTPUTS])
        return record


@cocotb.test()
async def tracking_run(dut):
    job = json.loads(Path(os.environ["LOGIC_JOB"]).read_text())
    law = RingLaw.from_dict(job["law"])
    recorder = Recorder(dut)
    loop = RecordingLoop(recorder, law, seed=job["seed"])
    await cold_start(loop, job["ratio"], cycles=job["cycles"], scale_table=job["scale_table"])

    # Write the stimulus, the outputs and the loop's state at each edge
    with open(job["stimulus"], "w") as stimulus:
        for time, index, value in recorder.events:
            stimulus.write(f"{time} {index} {value}\n")
    edges = [{"edge": record.edge, "time_fs": round(record.time * 1e15), "locked": record.locked,
              "gear": record.gear, "fine_p": record.fine_p, "fine_k": record.fine_k, "fine_i": record.fine_i,
              "time_error_ps": record.time_error * 1e12, "ports": ports}
             for record, ports in zip(loop.records, loop.ports)]
    Path(os.environ["LOGIC_RESULTS"]).write_text(json.dumps(
        {"inputs": INPUTS, "outputs": OUTPUTS, "release_edge": loop.release_edge, "edges": edges}))
