import json
import os
from dataclasses import replace
from pathlib import Path

import cocotb

from model import loop

from .logic import MODEL_PARAMS
from .logic_bench import Bench, Plant, span

SETUP_ENV = "MDLL_OFFSET_SETUP"
RESULT = "search.json"
SEARCH_LIMIT = 300  # logic cycles from enable, about 200 in a cold lock


class SamplerPlant(Plant):
    """The loop model with EARLY flipping at the sample's own errors, one for each SWAP.

    With SWAP = 0 EARLY is high below flips_s[0], and with SWAP = 1 above flips_s[1], as the PDC puts it
    out before the logic inverts it. A missed injection keeps the model's own reading.
    """

    def __init__(self, sets, flips_s):
        super().__init__(sets)
        self.flips_s = flips_s

    def step(self, outputs, n8):
        missed_before = self.loop.missed
        sample = super().step(outputs, n8)
        if sample.early is None or sample.missed or missed_before:
            return sample
        if outputs["swap"]:
            return replace(sample, early=sample.error_s > self.flips_s[1])
        return replace(sample, early=sample.error_s < self.flips_s[0])


@cocotb.test()
async def trim_search(dut):
    setup_path = Path(os.environ[SETUP_ENV])
    setup = json.loads(setup_path.read_text())
    sets = {8: loop.Params.from_json(setup["params"]), 6: loop.Params.from_json(MODEL_PARAMS[6])}
    if sets[8].sampler_offset_s != 0:
        raise AssertionError("the parameters carry a sampler offset besides the flip points")
    bench = Bench(dut, sets, n8=True)
    bench.plant = SamplerPlant(sets, [float(flip) for flip in setup["flips_s"]])
    await bench.start()
    bench.set(enable=1)

    # The search is over once the sequencer leaves it, or fail rises on a rail.
    ended = await bench.run_until(lambda cycle: cycle["fail"] or cycle.state in ("acquire", "locked"), SEARCH_LIMIT)
    if ended is None:
        raise AssertionError(f"the trim search did not end within {SEARCH_LIMIT} logic cycles")
    trace = bench.trace
    search = span(trace, "trim_search")
    if search is None:
        raise AssertionError("no trim search ran")
    result = {"trim": trace[ended]["trim"], "rail": bool(trace[ended]["fail"])}
    (setup_path.parent / RESULT).write_text(json.dumps(result) + "\n")
    dut._log.info(f"trim search from cycle {search[0]} to {search[1]}, TRIM {result['trim']} applied")
