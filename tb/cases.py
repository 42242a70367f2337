import json
import os

import cocotb

from tb.bench import Harness
from tb.model import load_params


@cocotb.test()
async def train(dut):
    params = load_params(os.environ["RDPHY_PARAMS"])
    harness = Harness(dut, params)
    await harness.start()
    cocotb.start_soon(harness.byte.run())
    await harness.reset()
    status = await harness.train()
    codes = await harness.codes()
    dut._log.info("codes %s", codes)
    with open(os.environ["RDPHY_CODES"], "w") as stream:
        json.dump(codes, stream, indent=1)
