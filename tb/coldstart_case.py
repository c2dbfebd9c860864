"""One cold start from the environment, for tb.coldstart."""

import os

import cocotb

from tb import cases, harness
from tb.harness import Bench

LIMIT_CYCLES = 5000


@cocotb.test(timeout_time=LIMIT_CYCLES * 20e-3 + 50, timeout_unit="us")
async def cold_start(dut):
    n = float(os.environ["SAPSYN_NDIV"])
    spread = os.environ.get("SAPSYN_SPREAD") == "1"
    bench = Bench(dut, harness.load_fit())
    await bench.reset()
    lock_us = await bench.cold_start(n, spread=spread, limit=LIMIT_CYCLES)
    cases.record("lock_time_us", lock_us)
    dut._log.info(f"N = {n}: lock in {lock_us:.2f} us, band {bench.signal('band')}, trim {bench.signal('trim')}")
    await cases.hold_lock(bench, 200)
    bench.stop()
