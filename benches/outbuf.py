"""Figures of the output buffer's gating bench, from the waveform that benches/outbuf.spice writes.

Prints the shortest clk_out pulse as a percentage of the input period, the en windows in which clk_out
failed to stop or to start, the duty and the slower edge of the steady run, the buffer's power and delay,
how long the buffer holds live after en falls, and how close an en edge came to a rising input edge.
"""

import os
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES.parent))

from loop_deck import SimulationError, read_columns  # noqa: E402
from model.measure import MeasureError, average_power, crossings  # noqa: E402

TRACE = "outbuf.txt"
COLUMNS = ["v(ck)", "v(en)", "v(clk_out)", "i(vbuffer)", "v(xdut.live)"]

# en is taken on a falling input edge, so clk_out may give one more pulse after en falls and starts
# on the rising edge after the next falling one. An en edge that meets the sampling edge may wait a
# period more, and the buffer's own delay comes on top.
LATE_PERIODS = 2
SKIPPED_PERIODS = 8
MINIMUM_EN_EDGES = 40
NEAR_EDGE = 10e-12


def edge_times(time, value, level):
    """Rising and falling crossings, each counted once however slow or ringing the edge."""
    swing = float(np.max(value) - np.min(value))
    if swing <= 0:
        return np.array([]), np.array([])
    hysteresis = 0.1 * swing
    return (crossings(time, value, level, "rise", hysteresis), crossings(time, value, level, "fall", hysteresis))


def input_period(time, clock, vdd):
    rises, _ = edge_times(time, clock, vdd / 2)
    if rises.size < 3:
        raise MeasureError("the input clock has fewer than three rising edges")
    return float(np.median(np.diff(rises))), rises


def pulses(rises, falls):
    """Widths of every complete high and low pulse, in time order."""
    marks = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    for (_, before), (_, after) in zip(marks, marks[1:]):
        if before == after:
            raise MeasureError("two output edges of the same direction follow each other")
    return np.diff([t for t, _ in marks])


def steady_figures(time, output, vdd, period, start, stop):
    """Duty in % and the slower 10-90 % edge in % of the period, over whole periods of the steady run."""
    rises, falls = edge_times(time, output, vdd / 2)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise MeasureError("the steady run holds fewer than three output periods")
    high = []
    for first, second in zip(rises, rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise MeasureError(f"the output period from {first * 1e9:.3f} ns holds {fall.size} falling edges")
        high.append((fall[0] - first) / (second - first))
    duty = 100.0 * float(np.mean(high))

    window = (time >= rises[0]) & (time <= rises[-1])
    low_rises = crossings(time[window], output[window], 0.1 * vdd, "rise", 0.05 * vdd)
    high_rises = crossings(time[window], output[window], 0.9 * vdd, "rise", 0.05 * vdd)
    high_falls = crossings(time[window], output[window], 0.9 * vdd, "fall", 0.05 * vdd)
    low_falls = crossings(time[window], output[window], 0.1 * vdd, "fall", 0.05 * vdd)
    rise = paired(low_rises, high_rises, period)
    fall = paired(high_falls, low_falls, period)
    return duty, 100.0 * max(rise, fall) / period


def paired(starts, ends, period):
    """Longest time from each start to the first end after it, within half a period."""
    longest = None
    for start in starts:
        later = ends[ends > start]
        if later.size and later[0] - start < period / 2:
            longest = max(longest or 0.0, later[0] - start)
    if longest is None:
        raise MeasureError("no output edge passes both 10 and 90 % of the supply")
    return longest


def delay(clock_rises, output_rises):
    """Median time from a rising input edge to the rising output edge that follows it."""
    delays = [later - clock_rises[clock_rises < later][-1] for later in output_rises if later > clock_rises[0]]
    if not delays:
        raise MeasureError("no rising output edge follows a rising input edge")
    return float(np.median(delays))


def gating_misses(enable_rises, enable_falls, output_rises, period, latency, stop):
    """en windows in which clk_out did not stop, or did not start or keep running, within
    LATE_PERIODS and the buffer's latency. A window too short for that is judged by its pulses alone."""
    late = LATE_PERIODS * period + latency
    misses = 0
    for start in enable_falls:
        following = enable_rises[enable_rises > start]
        end = following[0] if following.size else stop
        inside = output_rises[(output_rises > start) & (output_rises < end)]
        if inside.size and inside[-1] > start + late:
            misses += 1
    for start in enable_rises:
        following = enable_falls[enable_falls > start]
        end = following[0] if following.size else stop
        if end - start < late + period:
            continue
        inside = output_rises[(output_rises > start) & (output_rises < end)]
        wanted = int((end - start) / period)
        if not inside.size or inside[0] > start + late or inside.size < wanted - LATE_PERIODS:
            misses += 1
        elif np.max(np.diff(inside), initial=0.0) > 1.5 * period:
            misses += 1
    return misses


def longest_hold(enable_falls, live_falls):
    """Longest time from an en fall to the fall of the buffer's live node after it."""
    holds = [later - enable_falls[enable_falls < later][-1] for later in live_falls if later > enable_falls[0]]
    if not holds:
        raise MeasureError("live never fell after en did")
    return float(max(holds))


def nearest(times, marks):
    """Distance of each time to the nearest mark."""
    return np.array([np.min(np.abs(marks - t)) for t in times])


def analyse(columns, vdd):
    time = columns["time"]
    period, clock_rises = input_period(time, columns["v(ck)"], vdd)
    enable_rises, enable_falls = edge_times(time, columns["v(en)"], vdd / 2)
    if enable_falls.size + enable_rises.size < MINIMUM_EN_EDGES:
        raise MeasureError(f"en changed {enable_falls.size + enable_rises.size} times, "
                           f"fewer than {MINIMUM_EN_EDGES}")
    if enable_falls.size == 0 or enable_falls[0] < (SKIPPED_PERIODS + 3) * period:
        raise MeasureError("en falls before the steady run is over")
    output_rises, output_falls = edge_times(time, columns["v(clk_out)"], vdd / 2)
    if output_rises.size < 3:
        raise MeasureError("clk_out never ran")

    widths = pulses(output_rises, output_falls)
    steady_start = SKIPPED_PERIODS * period
    duty, edge = steady_figures(time, columns["v(clk_out)"], vdd, period, steady_start, enable_falls[0])
    steady_rises = clock_rises[(clock_rises >= steady_start) & (clock_rises < enable_falls[0])]
    latency = delay(steady_rises, output_rises[(output_rises > steady_start) & (output_rises < enable_falls[0])])
    power = average_power(time, -columns["i(vbuffer)"], vdd, steady_rises[0], steady_rises[-1])
    _, live_falls = edge_times(time, columns["v(xdut.live)"], vdd / 2)
    offsets = nearest(np.concatenate([enable_rises, enable_falls]), clock_rises)
    if np.min(offsets) > NEAR_EDGE:
        raise MeasureError(f"no en edge came within {NEAR_EDGE * 1e12:.0f} ps of a rising input edge")
    return {
        "pulse_min_pct": 100.0 * float(np.min(widths)) / period,
        "gating_misses": gating_misses(enable_rises, enable_falls, output_rises, period, latency, time[-1]),
        "duty_pct": duty,
        "edge_pct": edge,
        "power_mw": power * 1e3,
        "delay_ps": latency * 1e12,
        "hold_ns": longest_hold(enable_falls, live_falls) * 1e9,
        "en_edges": int(enable_rises.size + enable_falls.size),
        "en_edge_offset_ps": float(np.min(offsets)) * 1e12,
        "input_ghz": 1e-9 / period,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("outbuf: SIGNOFF_VDD names no supply", file=sys.stderr)
        return 2
    try:
        columns = read_columns(folder / TRACE, COLUMNS)
        figures = analyse(columns, vdd)
    except (SimulationError, MeasureError, ValueError) as error:
        print(f"outbuf: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
