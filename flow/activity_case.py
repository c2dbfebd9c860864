"""Cold start of the final netlist, N = 23.75 with spread on, dumped from lock for the power report."""

import os

import cocotb

from tb import harness
from tb.harness import Bench

NDIV = 23.75
LOCK_LIMIT_CYCLES = 2500


class NetlistBench(Bench):
    """The flat netlist keeps no sequencer state, so a failed calibration is read from cal_fail."""

    def state(self):
        return harness.FAIL if self.signal("cal_fail") else 0


@cocotb.test()
async def locked_activity(dut):
    cycles = int(os.environ["SAPSYN_ACTIVITY_CYCLES"])
    bench = NetlistBench(dut, harness.load_fit())
    await bench.reset()
    await bench.cold_start(NDIV, spread=True, limit=LOCK_LIMIT_CYCLES)
    dut._log.info(f"locked at {bench.loop.time_s * 1e6:.2f} us, band {bench.signal('band')}, "
                  f"trim {bench.signal('trim')}")
    for _ in range(cycles // 10):
        await bench.cycles(10)
        assert bench.signal("locked") == 1, f"lock dropped at cycle {bench.loop.cycle}"
    bench.stop()
