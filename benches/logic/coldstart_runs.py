# Cold starts for the model bench

import dataclasses
import json
import os
from pathlib import Path

import cocotb

from closed_loop import ClosedLoop, cold_start
from model.coldstart import summarise
from model.ring import RingLaw


@cocotb.test()
async def cold_starts(dut):
    job = json.loads(Path(os.environ["LOGIC_JOB"]).read_text())
    law = RingLaw.from_dict(job["law"])

    results, traces = [], []
    for ratio, start_error in job["runs"]:
        loop = ClosedLoop(dut, law)
        await cold_start(loop, ratio, start_error, job["cycles"], job["scale_table"])
        final = loop.records[-1]
        result = summarise(law, ratio, start_error, [record.locked for record in loop.records], loop.release_edge,
                           final.codes(), final.status())
        dut._log.info("N = %d, start error %+.1f %%: lock %.2f us, band %d y %d fine_i %d, headroom %.2f %%, %s",
                      ratio, 100 * start_error, result.lock_us, final.band, final.y, final.fine_i,
                      result.headroom_pct, result.failure or "locked")
        results.append(result.to_dict())
        if job.get("trace"):
            traces.append({"ratio": ratio, "start_error": start_error, "release_edge": loop.release_edge,
                           "cycles": [dataclasses.asdict(record) for record in loop.records]})

    Path(os.environ["LOGIC_RESULTS"]).write_text(json.dumps({"runs": results}, indent=1))

    # Keep every cycle of each start when the job asks for it
    if job.get("trace"):
        Path(job["trace"]).write_text(json.dumps({"law": job["law"], "runs": traces}) + "\n")
