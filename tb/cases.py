"""Self-checking cases of the logic bench, sapsyn_ctrl around the plant."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from model import mash, trim_law
from tb import harness
from tb.harness import (ADDR_CTRL, ADDR_NDIV, ADDR_SEED, ADDR_SSC_STEP, ADDR_STATUS, CENTRE, DITHER, ENABLE, FAIL,
                        FRACTIONAL, ORDER3, OUTPUTS, RECALIBRATE, RELOCK, SPREAD, TRACK, Bench, ndiv_word)

LOCK_LIMIT_US = 40.0
PARK_MIDDLE_V = 0.85
SEARCH = 3
HALF = 800
COUNTING = 3

# every case ends within this much simulated time, so a stuck sequence fails
case = cocotb.test(timeout_time=400, timeout_unit="us")

# a 400-cycle average carries up to 5 oscillator periods of modulator phase at each end
WINDOW = 400
PHASE_CYCLES = 10

# band frequency scales standing for a ring slow enough that N = 24 lands on band 0,
# fast enough that N = 12 lands on band 15, and beyond every band at either end
SLOW_RING = 0.76
FAST_RING = 1.45
TOO_SLOW_RING = 0.6
TOO_FAST_RING = 2.0


def record(name, figure):
    """Adds a figure to the bench's file of figures."""
    path = os.environ.get("SAPSYN_FIGURES")
    if not path:
        return
    path = Path(path)
    figures = json.loads(path.read_text()) if path.exists() else {}
    figures[name] = figure
    path.write_text(json.dumps(figures, indent=1) + "\n")


def nearest_band(fit, n):
    """Band whose frequency at the middle park voltage is nearest the target."""
    target = n * fit.reference_hz
    return min(fit.bands, key=lambda code: abs(float(fit.band(code).frequency(PARK_MIDDLE_V)) - target))


def expected_trim(fit, band, n):
    """Trim law on the exact gain counts of the band's tuning, within a count of what the logic counts."""
    counts = [trim_law.WINDOW * float(fit.band(band).frequency(v)) / (n * fit.reference_hz) for v in (0.45, 1.25)]
    return trim_law.trim_code(*counts)[0]


def gain_count(fit, band, n):
    """Difference of the two counts at the integer ratio the logic holds during calibration."""
    held = int(n)
    return sum(sign * trim_law.WINDOW * float(fit.band(band).frequency(v)) / (held * fit.reference_hz)
               for sign, v in ((-1, 0.45), (1, 1.25)))


def check_status(status, locked, band, trim, state, gain):
    fields = {"locked": status & 1, "lol": status >> 1 & 1, "cal_fail": status >> 2 & 1,
              "cfg_err": status >> 3 & 1, "state": status >> 4 & 0xF, "band": status >> 8 & 0xF,
              "trim": status >> 12 & 0x1F, "gain": status >> 17 & 0xFFF}
    wanted = {"locked": locked, "lol": 0, "cal_fail": 0, "cfg_err": 0, "state": state, "band": band, "trim": trim}
    assert {name: fields[name] for name in wanted} == wanted, f"STATUS {status:#010x} reads {fields}"
    assert abs(fields["gain"] - gain) <= 2, f"STATUS gain count {fields['gain']}, the tuning gives {gain:.1f}"


def unknown_outputs(dut):
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


async def hold_lock(bench, cycles):
    """Checks that lock holds, with no loss of lock, for the given cycles."""
    for _ in range(cycles // 10):
        await bench.cycles(10)
        assert bench.signal("locked") == 1, f"lock dropped at cycle {bench.loop.cycle}"
        assert bench.signal("lol") == 0, "loss of lock flagged in steady lock"


class FrequencyWatch:
    """Oscillator frequency averaged over a sliding window of reference cycles."""

    def __init__(self, loop, window):
        self.window = window
        self.samples = []
        self.averages = []
        loop.on_cycle.append(self)

    def __call__(self, loop):
        self.samples.append((loop.time_s, loop.oscillator_cycles))
        if len(self.samples) > self.window:
            start_time, start_cycles = self.samples[-1 - self.window]
            self.averages.append((loop.oscillator_cycles - start_cycles) / (loop.time_s - start_time))


def check_profile(words, top, step):
    """The word on the modulator follows the triangle exactly, from its top."""
    if step == 0:
        assert set(words) == {top}, "the word moved with spread off"
        return
    assert top in words, "the triangle never reached its top"
    start = words.index(top)
    period = words[start:start + 2 * HALF]
    assert len(period) == 2 * HALF, "the profile was cut short"
    wanted = [top - step * min(k, 2 * HALF - k) for k in range(2 * HALF)]
    bad = [k for k in range(len(wanted)) if period[k] != wanted[k]]
    assert not bad, f"{len(bad)} words off the triangle, first {period[bad[0]]} for {wanted[bad[0]]} at {bad[0]}"


MODE_NAMES = {DITHER: "dither", ORDER3: "order3", CENTRE: "centre"}


def mode_label(spread, modes):
    names = [name for bit, name in MODE_NAMES.items() if modes & bit]
    return "_".join((["spread"] if spread else []) + names) or "plain"


async def cold_start_case(dut, n, spread, scale=1.0, modes=0):
    fit = harness.load_fit(scale=scale)
    bench = Bench(dut, fit)
    await bench.reset()
    lock_us = await bench.cold_start(n, spread=spread, modes=modes)
    band = bench.signal("band")
    label = mode_label(spread, modes)
    dut._log.info(f"N = {n}, {label}: lock in {lock_us:.2f} us, band {band}, trim {bench.signal('trim')}")
    record(f"lock_time_us_{n}_{label}{'' if scale == 1.0 else f'_ring_{scale}'}", lock_us)
    assert lock_us <= LOCK_LIMIT_US, f"lock took {lock_us:.2f} us"
    assert band == nearest_band(fit, n), f"band {band}, the nearest is {nearest_band(fit, n)}"
    assert bench.signal("cal_fail") == 0, f"cal_fail set in lock (trim {bench.signal('trim')})"
    assert bench.signal("cfg_err") == 0 and bench.signal("park") == 0
    trim, wanted = bench.signal("trim"), expected_trim(fit, band, n)
    assert abs(trim - wanted) <= 1, f"trim {trim}, the law gives {wanted} from the tuning"

    status = await bench.read(ADDR_STATUS)
    check_status(status, locked=1, band=band, trim=trim, state=TRACK,
                 gain=gain_count(fit, band, n))

    watch = FrequencyWatch(bench.loop, WINDOW)
    words = []
    bench.loop.on_divided.append(lambda loop: words.append(harness.value(dut.u_ratio.word)))
    await hold_lock(bench, 4 * HALF + 100 if spread else HALF)
    assert bench.signal("en_out") == 1
    assert [harness.value(dut.u_ratio.dither), harness.value(dut.u_ratio.order3)] == \
        [int(bool(modes & DITHER)), int(bool(modes & ORDER3))], "the modes did not reach the modulator"
    step = harness.value(dut.u_ratio.step) if spread else 0
    centre = spread and bool(modes & CENTRE)
    check_profile(words, mash.profile_top(ndiv_word(n), step, centre), step)
    low = min(watch.averages) / (n * fit.reference_hz) - 1
    high = max(watch.averages) / (n * fit.reference_hz) - 1
    tolerance = PHASE_CYCLES / (WINDOW * n)
    depth = 0.005 if spread else 0.0
    lift = depth / 2 if centre else 0.0
    dut._log.info(f"average frequency {low * 100:+.3f} to {high * 100:+.3f} % of N f_ref")
    assert lift - depth - tolerance <= low and high <= lift + tolerance, \
        f"average frequency {low * 100:+.3f} to {high * 100:+.3f} % of N f_ref"
    if centre:
        assert low < -depth / 4 and high > depth / 4, "the centre profile did not reach both sides of N"
    bench.stop()
    return bench


# reset first, while nothing has driven the outputs

@case
async def reset_outputs_known(dut):
    dut.rst_n.value = 0
    for name in ("clk_ref", "clk_div", "psel", "penable", "pwrite", "paddr", "pwdata", "upm", "dnm"):
        getattr(dut, name).value = 0
    await Timer(1, unit="ns")
    unknown = set(unknown_outputs(dut))

    bench = Bench(dut)
    await bench.reset()
    for _ in range(50):
        await bench.cycles(1)
        unknown |= set(unknown_outputs(dut))
    await bench.write(ADDR_CTRL, FRACTIONAL)
    await bench.write(ADDR_CTRL, FRACTIONAL | ENABLE)
    for _ in range(300):
        await bench.cycles(1)
        unknown |= set(unknown_outputs(dut))
    bench.stop()
    record("reset_unknown_outputs", len(unknown))
    assert not unknown, f"unknown outputs: {sorted(unknown)}"


# cold starts

@case
@cocotb.parametrize(n=[12.08, 18.5, 23.75], spread=[False, True])
async def cold_start(dut, n, spread):
    await cold_start_case(dut, n, spread)


# band search at the ends and between bands

@case
async def band_0_at_the_top(dut):
    bench = await cold_start_case(dut, 24, spread=False, scale=SLOW_RING)
    assert bench.signal("band") == 0


@case
async def band_15_at_the_bottom(dut):
    bench = await cold_start_case(dut, 12, spread=False, scale=FAST_RING)
    assert bench.signal("band") == 15


@case
async def target_between_two_bands(dut):
    # a target between bands 2 and 3 at the middle voltage, nearer band 3, which the
    # search reaches only through its neighbour count; N follows the fit, because a
    # re-centred ring moves the bands
    fit = harness.load_fit()
    frequencies = [float(fit.band(code).frequency(PARK_MIDDLE_V)) for code in (2, 3)]
    n = round((frequencies[1] + 0.4 * (frequencies[0] - frequencies[1])) / fit.reference_hz, 2)
    target = n * fit.reference_hz
    assert frequencies[0] > target > frequencies[1] and target - frequencies[1] < frequencies[0] - target, \
        f"N = {n} is not between bands 2 and 3, nearer 3"
    bench = await cold_start_case(dut, n, spread=False)
    assert bench.signal("band") == 3


async def beyond_every_band(dut, n, scale):
    bench = Bench(dut, harness.load_fit(scale=scale))
    await bench.reset()
    ctrl = await bench.configure(n, fractional=True)
    await bench.write(ADDR_CTRL, ctrl)
    await bench.until(lambda: bench.state() == FAIL, 2500, "the calibration failure")
    assert bench.signal("cal_fail") == 1
    for _ in range(30):
        await bench.cycles(10)
        assert bench.signal("park") == 1 and bench.signal("locked") == 0 and bench.signal("cal_fail") == 1
    status = await bench.read(ADDR_STATUS)
    assert status & 0b100, f"STATUS {status:#x} does not show cal_fail"
    bench.stop()


@case
async def target_beyond_every_band(dut):
    record("cal_fail_flagged", 0)
    await beyond_every_band(dut, 24, TOO_SLOW_RING)
    record("cal_fail_flagged", 1)


@case
async def target_below_every_band(dut):
    await beyond_every_band(dut, 12, TOO_FAST_RING)


@case
async def dead_oscillator_fails_calibration(dut):
    bench = Bench(dut)
    await bench.reset()
    bench.loop.scale = 0.0
    ctrl = await bench.configure(18.5)
    await bench.write(ADDR_CTRL, ctrl)
    await bench.until(lambda: bench.state() == FAIL, 600, "the calibration failure without a divided clock")
    assert bench.signal("cal_fail") == 1 and bench.signal("park") == 1 and bench.signal("locked") == 0
    bench.stop()


# words and modes

async def rejected(bench, address, data):
    """The write sets cfg_err and changes no register."""
    before = [await bench.read(a) for a in (ADDR_CTRL, ADDR_NDIV, ADDR_SSC_STEP)]
    await bench.write(address, data)
    await bench.cycles(2)
    assert bench.signal("cfg_err") == 1, f"{data:#x} at {address:#x} was not flagged"
    after = [await bench.read(a) for a in (ADDR_CTRL, ADDR_NDIV, ADDR_SSC_STEP)]
    assert after == before, f"{data:#x} at {address:#x} was applied"


async def accepted(bench, address, data):
    await bench.write(address, data)
    await bench.cycles(2)
    assert bench.signal("cfg_err") == 0, f"{data:#x} at {address:#x} was flagged"
    if address == ADDR_CTRL:
        assert await bench.read(ADDR_CTRL) == data & ~RECALIBRATE


@case
async def illegal_words(dut):
    bench = Bench(dut)
    await bench.reset()

    # integer mode: a fraction or spread is refused
    await accepted(bench, ADDR_NDIV, ndiv_word(20))
    await rejected(bench, ADDR_NDIV, ndiv_word(20.5))
    await rejected(bench, ADDR_CTRL, SPREAD)
    await rejected(bench, ADDR_CTRL, SPREAD | ENABLE)

    # ratio range, and spread below 12.08
    await rejected(bench, ADDR_NDIV, ndiv_word(11.5))
    await rejected(bench, ADDR_NDIV, ndiv_word(24) + 1)
    await accepted(bench, ADDR_CTRL, FRACTIONAL | SPREAD)
    await rejected(bench, ADDR_NDIV, ndiv_word(12.05))
    await accepted(bench, ADDR_NDIV, ndiv_word(12.08))
    assert await bench.read(ADDR_SSC_STEP) == 20
    await rejected(bench, ADDR_SSC_STEP, 200)
    await accepted(bench, ADDR_NDIV, ndiv_word(24))
    assert await bench.read(ADDR_SSC_STEP) == 39
    await accepted(bench, ADDR_NDIV, ndiv_word(23.75))
    await rejected(bench, ADDR_CTRL, 0)
    await accepted(bench, ADDR_CTRL, FRACTIONAL)
    await accepted(bench, ADDR_NDIV, ndiv_word(12.02))
    await rejected(bench, ADDR_CTRL, FRACTIONAL | SPREAD)

    # SEED bit 0 reads 1
    await bench.write(ADDR_SEED, 12344)
    assert await bench.read(ADDR_SEED) == 12345
    bench.stop()


@case
async def illegal_mode_words(dut):
    bench = Bench(dut)
    await bench.reset()
    low, high = mash.centre_spread_bounds()

    # dither and the third order need the fractional mode
    await rejected(bench, ADDR_CTRL, DITHER)
    await rejected(bench, ADDR_CTRL, ORDER3 | ENABLE)
    await accepted(bench, ADDR_CTRL, FRACTIONAL | DITHER | ORDER3)
    await rejected(bench, ADDR_CTRL, DITHER)
    await accepted(bench, ADDR_CTRL, 0)

    # centre spread: both ends within 12 to 24, with the step that NDIV sets
    await accepted(bench, ADDR_CTRL, FRACTIONAL)
    await accepted(bench, ADDR_NDIV, low - 1)
    assert await bench.read(ADDR_SSC_STEP) == 20
    await rejected(bench, ADDR_CTRL, FRACTIONAL | SPREAD | CENTRE)
    await accepted(bench, ADDR_SSC_STEP, 19)
    await accepted(bench, ADDR_CTRL, FRACTIONAL | SPREAD | CENTRE)
    await rejected(bench, ADDR_SSC_STEP, 20)
    await rejected(bench, ADDR_NDIV, low - 1)
    await accepted(bench, ADDR_NDIV, low)
    await accepted(bench, ADDR_NDIV, high)
    assert await bench.read(ADDR_SSC_STEP) == 39
    await rejected(bench, ADDR_NDIV, high + 1)
    await rejected(bench, ADDR_NDIV, ndiv_word(24))
    await rejected(bench, ADDR_SSC_STEP, 40)
    await accepted(bench, ADDR_SSC_STEP, 38)

    # down-spread keeps its own bounds
    await accepted(bench, ADDR_NDIV, ndiv_word(12.05))
    await rejected(bench, ADDR_CTRL, FRACTIONAL | SPREAD)
    await accepted(bench, ADDR_NDIV, ndiv_word(20))
    await accepted(bench, ADDR_CTRL, FRACTIONAL | SPREAD)
    await accepted(bench, ADDR_NDIV, ndiv_word(24))
    await rejected(bench, ADDR_CTRL, FRACTIONAL | SPREAD | CENTRE | DITHER)
    await rejected(bench, ADDR_CTRL, ENABLE | SPREAD | CENTRE)
    bench.stop()


# later modes

async def locked_at_the_bottom(dut, n):
    """Locked with spread and relock, at the bottom of the triangle."""
    bench = Bench(dut)
    await bench.reset()
    await bench.cold_start(n, spread=True, relock=True)
    await bench.until(lambda: harness.value(dut.u_ratio.u_spread.phase) == HALF, 2 * 1600,
                      "the bottom of the triangle")
    return bench


class ChangeWatch:
    """Triangle phase before the divided edge where the fields first change, and the words from there.

    Sampled on every divided edge, before the edge.
    """

    def __init__(self, dut, fields):
        self.dut = dut
        self.fields = fields
        self.before = fields()
        self.phase = None
        self.changes = []
        self.words = []

    def __call__(self, loop):
        if not self.changes and self.fields() != self.before:
            self.changes.append(self.phase)
        self.phase = harness.value(self.dut.u_ratio.u_spread.phase)
        if self.changes:
            self.words.append(harness.value(self.dut.u_ratio.word))


# centre spread near both ends of its range, at 0.6005 and 1.1980 GHz at its extremes
MODE_STARTS = {
    "dither": (18.5, False, DITHER),
    "order3": (23.75, False, ORDER3),
    "centre_low": (12.04, True, CENTRE),
    "centre_top": (23.9, True, CENTRE),
    "every_mode": (20.3, True, CENTRE | DITHER | ORDER3),
}


@case
@cocotb.parametrize(mode=list(MODE_STARTS))
async def cold_start_with_a_mode(dut, mode):
    n, spread, modes = MODE_STARTS[mode]
    await cold_start_case(dut, n, spread, modes=modes)


@case
async def modes_take_effect_at_the_top(dut):
    bench = await locked_at_the_bottom(dut, 20)

    def fields():
        return [harness.value(getattr(dut.u_ratio, name)) for name in ("ndiv", "dither", "order3")]
    watch = ChangeWatch(dut, fields)
    bench.loop.on_divided.append(watch)

    await bench.write(ADDR_CTRL, ENABLE | FRACTIONAL | SPREAD | RELOCK | CENTRE | DITHER | ORDER3)
    assert bench.signal("cfg_err") == 0
    await bench.until(lambda: bool(watch.changes), 1700, "the modes taking effect")
    assert watch.changes[0] == 0, f"the modes took effect at phase {watch.changes[0]} of the triangle, not at its top"
    step = harness.value(dut.u_ratio.step)
    assert fields() == [mash.profile_top(ndiv_word(20), step, centre=True), 1, 1]
    await hold_lock(bench, 2 * 1600)
    bench.loop.on_divided.remove(watch)
    check_profile(watch.words, fields()[0], step)
    bench.stop()


@case
async def fields_written_apart_take_effect_together(dut):
    # NDIV and then the dither bit, written apart at the bottom of the triangle
    bench = await locked_at_the_bottom(dut, 20)

    def fields():
        return [harness.value(dut.u_ratio.ndiv), harness.value(dut.u_ratio.dither)]
    watch = ChangeWatch(dut, fields)
    bench.loop.on_divided.append(watch)

    new = ndiv_word(20.01)
    await bench.write(ADDR_NDIV, new)
    await bench.cycles(20)
    await bench.write(ADDR_CTRL, ENABLE | FRACTIONAL | SPREAD | RELOCK | DITHER)
    assert bench.signal("cfg_err") == 0
    await bench.until(lambda: bool(watch.changes), 1700, "the new fields taking effect")
    assert watch.changes[0] == 0, f"the fields took effect at phase {watch.changes[0]} of the triangle, not at its top"
    assert fields() == [new, 1], f"NDIV and the dither bit took effect apart: {fields()}"
    await hold_lock(bench, 1600)
    bench.stop()


async def applied_ratios(bench, count):
    bench.loop.ratios = []
    bench.loop.keep_ratios = True
    await bench.until(lambda: len(bench.loop.ratios) >= count, 4 * count, f"{count} divided periods")
    bench.loop.keep_ratios = False
    return list(bench.loop.ratios)


def find(sequence, prefix):
    for start in range(len(sequence) - len(prefix) + 1):
        if sequence[start:start + len(prefix)] == prefix:
            return start
    return None


@case
async def written_seed_reaches_the_modulator(dut):
    bench = Bench(dut)
    await bench.reset()
    word = ndiv_word(17.3)
    seed = 12345
    bench.loop.keep_ratios = True
    await bench.cold_start(17.3, seed=seed)
    await bench.cycles(700)
    ratios = list(bench.loop.ratios)
    expected = mash.ratios(word, 600, seed=seed)
    start = find(ratios, expected[:64])
    assert start is not None, "the modulator's sequence with SEED 12345 never appeared"
    assert ratios[start:start + 600] == expected, "the sequence left the reference after its start"
    assert find(ratios, mash.ratios(word, 64, seed=1)) is None, "the sequence of seed 1 appeared"

    # a new seed in lock is loaded at the next top of the idle triangle
    await bench.write(ADDR_SEED, 777)
    ratios = await applied_ratios(bench, 700)
    expected = mash.ratios(word, 600, seed=777)
    start = find(ratios, expected[:64])
    assert start is not None, "the modulator's sequence with SEED 777 never appeared"
    assert ratios[start:start + 600] == expected, "the sequence left the reference after SEED 777"
    bench.stop()


@case
async def word_rewritten_at_the_bottom(dut):
    # N = 24 with spread, rewritten to 12.08 at the bottom of the triangle
    bench = await locked_at_the_bottom(dut, 24)
    watch = ChangeWatch(dut, lambda: harness.value(dut.u_ratio.ndiv))
    bench.loop.on_divided.append(watch)

    new = ndiv_word(12.08)
    await bench.write(ADDR_NDIV, new)
    assert await bench.read(ADDR_SSC_STEP) == 20
    await bench.until(lambda: bool(watch.changes), 1700, "the new word taking effect")
    assert watch.changes[0] == 0, f"the word took effect at phase {watch.changes[0]} of the triangle, not at its top"
    await bench.until(lambda: bench.signal("lol") == 1, 500, "loss of lock after the jump in N")
    await bench.until(lambda: bench.signal("locked") == 1, 2500, "lock again at N = 12.08")
    await hold_lock_after_relock(bench)
    bench.loop.on_divided.remove(watch)
    assert min(watch.words) >= new - HALF * 20, f"the word reached {min(watch.words) / 2 ** 18:.5f}"
    bench.stop()


async def hold_lock_after_relock(bench):
    for _ in range(20):
        await bench.cycles(10)
        assert bench.signal("locked") == 1


@case
async def recalibration_after_a_new_word(dut):
    bench = Bench(dut)
    await bench.reset()
    await bench.cold_start(18.5, spread=True)
    new = ndiv_word(21.3)
    await bench.write(ADDR_NDIV, new)
    await bench.write(ADDR_CTRL, ENABLE | FRACTIONAL | SPREAD | RECALIBRATE)
    started = bench.loop.time_s

    window = dut.u_sequencer.u_window
    await bench.until(lambda: bench.signal("park") == 1, 10, "the loop parking")
    await bench.until(lambda: harness.value(window.phase) == COUNTING, 400, "the first count")
    assert harness.value(dut.u_ratio.ndiv) == new, "the first count began before the new word was loaded"
    assert harness.value(dut.u_ratio.u_spread.phase) == 0, "the triangle was not at its top"
    assert harness.value(dut.u_ratio.word) == new
    await bench.until(lambda: bench.signal("locked") == 1, 2500, "lock after recalibration")
    lock_us = (bench.loop.time_s - started) * 1e6
    record("lock_time_us_recalibration_21.3_spread", lock_us)
    assert lock_us <= LOCK_LIMIT_US
    assert bench.signal("band") == nearest_band(bench.fit, 21.3)
    bench.stop()


@case
async def spread_and_fraction_cleared_together(dut):
    bench = Bench(dut)
    await bench.reset()
    await bench.cold_start(20, spread=True)
    watch = FrequencyWatch(bench.loop, WINDOW)
    spread = dut.u_ratio.u_spread
    await bench.until(lambda: harness.value(spread.phase) == HALF, 2 * 1600, "the bottom of the triangle")
    await bench.write(ADDR_CTRL, ENABLE)
    assert bench.signal("cfg_err") == 0
    await bench.cycles(2400)
    assert harness.value(dut.u_ratio.frac) == 0 and harness.value(dut.u_ratio.spread) == 0
    assert bench.signal("locked") == 1 and bench.signal("lol") == 0
    low, high = min(watch.averages), max(watch.averages)
    dut._log.info(f"average frequency {low / 1e9:.5f} to {high / 1e9:.5f} GHz")
    tolerance = PHASE_CYCLES / (WINDOW * 20)
    assert low >= 0.995e9 * (1 - tolerance) and high <= 1.0e9 * (1 + tolerance), \
        f"the clock left 0.995 to 1 GHz: {low / 1e9:.5f} to {high / 1e9:.5f} GHz"
    bench.stop()


async def loss_of_lock(dut, relock):
    bench = Bench(dut)
    await bench.reset()
    await bench.cold_start(18.5, relock=relock)
    bench.loop.scale = 1.1
    await bench.until(lambda: bench.signal("lol") == 1, 200, "loss of lock after a 10 % jump")
    if relock:
        await bench.until(lambda: bench.state() == SEARCH, 100, "the search restarting")
        await bench.until(lambda: bench.signal("locked") == 1, 2500, "lock again")
        assert bench.signal("lol") == 1, "lol is not sticky"
        await bench.write(ADDR_STATUS, 0b10)
        await bench.cycles(2)
        assert bench.signal("lol") == 0
    else:
        for _ in range(50):
            await bench.cycles(10)
            assert bench.state() == TRACK and bench.signal("park") == 0 and bench.signal("lol") == 1
    bench.stop()


@case
async def loss_of_lock_with_relock(dut):
    await loss_of_lock(dut, relock=True)


@case
async def loss_of_lock_without_relock(dut):
    await loss_of_lock(dut, relock=False)


# output gating

class OutputWatch:
    """en_out beside the sequencer's state and the ring's controls, at every reference cycle."""

    def __init__(self, bench):
        self.bench = bench
        self.samples = []
        bench.loop.on_cycle.append(self)

    def __call__(self, loop):
        sample = {name: self.bench.signal(name)
                  for name in ("en_out", "en_vco", "en_bias", "locked", "lol", "band", "trim", "park")}
        sample["state"] = self.bench.state()
        sample["cycle"] = loop.cycle
        self.samples.append(sample)

    def edges(self):
        """(cycle, level) of every change of en_out."""
        return [(now["cycle"], now["en_out"]) for before, now in zip(self.samples, self.samples[1:])
                if now["en_out"] != before["en_out"]]

    def check(self):
        """The output runs only in Track, from lock on, and never while the ring's controls move."""
        for before, now in zip(self.samples, self.samples[1:]):
            if not now["en_out"]:
                continue
            assert now["state"] == TRACK, f"en_out high in state {now['state']} at cycle {now['cycle']}"
            if not before["en_out"]:
                assert now["locked"] == 1, f"en_out rose before lock at cycle {now['cycle']}"
                continue
            moved = [name for name in ("band", "trim", "park") if now[name] != before[name]]
            assert not moved, f"{', '.join(moved)} moved with the output running at cycle {now['cycle']}"


async def output_through_loss_of_lock(dut, relock):
    bench = Bench(dut)
    await bench.reset()
    await bench.cold_start(18.5, relock=relock)
    await bench.until(lambda: bench.signal("en_out") == 1, 10, "the output starting at lock")
    watch = OutputWatch(bench)
    bench.loop.scale = 1.1
    await bench.until(lambda: bench.signal("lol") == 1, 200, "loss of lock after a 10 % jump")
    if relock:
        await bench.until(lambda: bench.state() == SEARCH, 100, "the search restarting")
        assert bench.signal("en_out") == 0, "the output runs through the band search"
        await bench.until(lambda: bench.signal("locked") == 1, 2500, "lock again")
        await bench.cycles(10)
    else:
        await bench.cycles(500)
    bench.stop()
    watch.check()
    return bench, watch


@case
async def output_stopped_through_relock(dut):
    bench, watch = await output_through_loss_of_lock(dut, relock=True)
    assert [level for _, level in watch.edges()] == [0, 1], f"en_out changed at {watch.edges()}"
    assert bench.signal("en_out") == 1 and bench.signal("lol") == 1


@case
async def output_running_without_relock(dut):
    bench, watch = await output_through_loss_of_lock(dut, relock=False)
    assert not watch.edges(), f"en_out changed at {watch.edges()}"
    assert all(sample["state"] == TRACK and sample["en_out"] == 1 for sample in watch.samples)
    assert bench.signal("lol") == 1 and bench.signal("park") == 0


async def watched_from_lock(dut):
    bench = Bench(dut)
    await bench.reset()
    await bench.cold_start(18.5)
    await bench.until(lambda: bench.signal("en_out") == 1, 10, "the output starting at lock")
    return bench, OutputWatch(bench)


@case
async def output_stopped_through_recalibration(dut):
    bench, watch = await watched_from_lock(dut)
    await bench.write(ADDR_NDIV, ndiv_word(21.3))
    await bench.write(ADDR_CTRL, ENABLE | FRACTIONAL | RECALIBRATE)
    await bench.until(lambda: bench.signal("park") == 1, 10, "the loop parking")
    assert bench.signal("en_out") == 0, "the output runs as the recalibration parks the loop"
    await bench.until(lambda: bench.signal("locked") == 1, 2500, "lock after recalibration")
    await bench.cycles(10)
    bench.stop()
    watch.check()
    assert [level for _, level in watch.edges()] == [0, 1], f"en_out changed at {watch.edges()}"
    assert bench.signal("en_out") == 1 and bench.signal("band") == nearest_band(bench.fit, 21.3)


@case
async def ring_outlasts_the_output_at_disable(dut):
    bench, watch = await watched_from_lock(dut)
    await bench.write(ADDR_CTRL, FRACTIONAL)
    await bench.until(lambda: bench.signal("en_vco") == 0, 10, "the ring stopping")
    bench.stop()
    stops = {name: next(sample["cycle"] for sample in watch.samples if not sample[name])
             for name in ("en_out", "en_vco", "en_bias")}
    assert stops["en_vco"] == stops["en_out"] + 1, f"en_out and en_vco fell at cycles {stops}"
    assert stops["en_bias"] == stops["en_vco"], f"en_vco and en_bias fell at cycles {stops}"
