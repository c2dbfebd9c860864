"""Clocks, APB and the analog loop around sapsyn_ctrl in cocotb.

One coroutine makes clk_ref and clk_div and calls the plant at every falling
edge of clk_ref. clk_div comes from the plant's oscillator frequency and the
ratio that the logic presents: each divided period lasts `ratio` oscillator
cycles, the ratio being the one on ratio[5:0] just before the edge that
starts the period.
"""

import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, Timer

from model import fit as fit_module
from model.plant import Plant

REFERENCE_PERIOD_PS = 20_000
RATIO_MIN = 5
RATIO_MAX = 32
PS = 1e-12

ADDR_CTRL = 0x00
ADDR_NDIV = 0x04
ADDR_SEED = 0x08
ADDR_SSC_STEP = 0x0C
ADDR_STATUS = 0x10

ENABLE = 1 << 0
FRACTIONAL = 1 << 1
SPREAD = 1 << 2
RECALIBRATE = 1 << 3
RELOCK = 1 << 4
DITHER = 1 << 5
ORDER3 = 1 << 6
CENTRE = 1 << 7

TRACK = 9
FAIL = 10

OUTPUTS = ("prdata", "pready", "band", "trim", "park", "park_sel", "en_bias", "en_vco", "en_out",
           "ratio", "locked", "lol", "cal_fail", "cfg_err")
CONTROLS = ("band", "trim", "park", "park_sel", "en_bias", "en_vco")


class HarnessError(RuntimeError):
    pass


def ndiv_word(n):
    return int(math.floor(float(n) * (1 << 18) + 0.5))


def fit_path():
    path = os.environ.get("SAPSYN_FIT")
    if not path:
        raise HarnessError("SAPSYN_FIT names no fit file")
    return path


def load_fit(path=None, scale=1.0):
    """The fit, with every band's frequencies scaled when a case asks for a slower or faster ring."""
    path = path or fit_path()
    fit = fit_module.load(path)
    if scale == 1.0:
        return fit
    data = json.loads(Path(path).read_text())
    for band in data["bands"]:
        band["freq_hz"] = [frequency * scale for frequency in band["freq_hz"]]
    return fit_module.Fit(data, f"{fit.source} with bands scaled by {scale}")


def value(handle):
    resolved = handle.value
    if not resolved.is_resolvable:
        raise HarnessError(f"{handle._name} is {resolved}")
    return int(resolved)


class Loop:
    """The analog half of the loop and the two clocks."""

    def __init__(self, dut, fit, seed=1):
        self.dut = dut
        self.plant = Plant(fit, seed=seed)
        self.scale = 1.0
        self.cycle = 0
        self.time_s = 0.0
        self.on_cycle = []
        self.on_divided = []
        self.ratios = []
        self.keep_ratios = False
        self.oscillator_cycles = 0.0
        self.task = None

    def start(self):
        self.task = cocotb.start_soon(self._run())

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None

    def frequency(self):
        return self.plant.frequency_hz * self.scale

    async def _run(self):
        dut = self.dut
        start = cocotb.utils.get_sim_time("ps")
        reference = start * PS
        period = REFERENCE_PERIOD_PS * PS
        now_ps = start
        fb_times = []

        # oscillator: cycles counted since the last divided edge
        frequency = 0.0
        updated = reference
        done = 0.0
        ratio = value(dut.ratio)
        high = False

        # The monitors are driven at the falling edge and clk_ref falls 1 ps later,
        # so that the logic's falling-edge capture takes this cycle's levels.
        next_rise = reference
        next_plant = reference + period / 2
        next_fall = next_plant + PS

        while True:
            if frequency > 0:
                target = ratio / 2 if high else ratio
                div_time = updated + max(0.0, target - done) / frequency
            else:
                div_time = math.inf
            event_time = min(next_rise, next_plant, next_fall, div_time)
            event_ps = int(round(event_time / PS))
            if event_ps > now_ps:
                await Timer(event_ps - now_ps, unit="ps")
                now_ps = event_ps

            if event_time == div_time:
                done += (event_time - updated) * frequency
                self.oscillator_cycles += (event_time - updated) * frequency
                updated = event_time
                if high:
                    dut.clk_div.value = 0
                    high = False
                else:
                    dut.clk_div.value = 1
                    high = True
                    fb_times.append(event_time)
                    ratio = value(dut.ratio)
                    if not RATIO_MIN <= ratio <= RATIO_MAX:
                        raise HarnessError(f"the logic presented ratio {ratio} at {event_time * 1e6:.3f} us")
                    if self.keep_ratios:
                        self.ratios.append(ratio)
                    for hook in list(self.on_divided):
                        hook(self)
                    done = 0.0
            elif event_time == next_rise:
                dut.clk_ref.value = 1
                reference = next_rise
                next_rise += period
            elif event_time == next_plant:
                controls = {name: value(getattr(dut, name)) for name in CONTROLS}
                self.plant.set_controls(**controls)
                upm, dnm = self.plant.reference_cycle(reference, fb_times)
                fb_times = []
                cycles = (event_time - updated) * frequency
                done += cycles
                self.oscillator_cycles += cycles
                updated = event_time
                frequency = self.frequency()
                dut.upm.value = upm
                dut.dnm.value = dnm
                self.cycle += 1
                self.time_s = event_time
                for hook in list(self.on_cycle):
                    hook(self)
                next_plant += period
            else:
                dut.clk_ref.value = 0
                next_fall += period


class Bench:
    """One case: the DUT in reset, then the loop and the register port."""

    def __init__(self, dut, fit=None, seed=1):
        self.dut = dut
        self.fit = fit if fit is not None else load_fit()
        self.loop = Loop(dut, self.fit, seed)

    async def reset(self):
        dut = self.dut
        dut.clk_ref.value = 0
        dut.clk_div.value = 0
        dut.rst_n.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.upm.value = 0
        dut.dnm.value = 0
        await Timer(5, unit="ns")
        self.loop.start()
        for _ in range(3):
            await FallingEdge(dut.clk_ref)
        dut.rst_n.value = 1
        for _ in range(3):
            await FallingEdge(dut.clk_ref)

    def stop(self):
        self.loop.stop()

    # register port, driven from the falling edge of clk_ref

    async def access(self, address, write, data=0):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.paddr.value = address
        dut.pwdata.value = data
        dut.pwrite.value = int(write)
        dut.psel.value = 1
        dut.penable.value = 0
        await FallingEdge(dut.clk_ref)
        dut.penable.value = 1
        await FallingEdge(dut.clk_ref)
        read = value(dut.prdata)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return read

    async def write(self, address, data):
        await self.access(address, True, data)

    async def read(self, address):
        return await self.access(address, False)

    async def cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.clk_ref)

    async def until(self, condition, limit, what):
        """Run until condition() holds at a falling edge of clk_ref, at most limit cycles."""
        for _ in range(limit):
            await FallingEdge(self.dut.clk_ref)
            if condition():
                return
        raise AssertionError(f"{what} did not happen within {limit} reference cycles")

    def signal(self, name):
        return value(getattr(self.dut, name))

    def state(self):
        return value(self.dut.u_sequencer.step)

    async def configure(self, n, fractional=True, spread=False, relock=False, seed=None, modes=0):
        """Word and modes written as software would, before or after enable; modes adds CTRL bits."""
        if fractional:
            await self.write(ADDR_CTRL, FRACTIONAL)
        await self.write(ADDR_NDIV, ndiv_word(n))
        if seed is not None:
            await self.write(ADDR_SEED, seed)
        ctrl = ENABLE | (FRACTIONAL if fractional else 0) | (SPREAD if spread else 0) | (RELOCK if relock else 0)
        return ctrl | modes

    async def cold_start(self, n, fractional=True, spread=False, relock=False, seed=None, limit=2500, modes=0):
        """Enable and run to lock; returns the lock time in microseconds from the enabling write."""
        ctrl = await self.configure(n, fractional, spread, relock, seed, modes)
        await self.write(ADDR_CTRL, ctrl)
        started = self.loop.time_s
        await self.until(lambda: self.signal("locked") == 1 or self.state() == FAIL, limit, f"lock at N = {n}")
        if self.signal("locked") != 1:
            raise AssertionError(f"calibration failed at N = {n} (band {self.signal('band')})")
        return (self.loop.time_s - started) * 1e6
