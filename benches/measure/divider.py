import shutil
import sys
from pathlib import Path

import numpy as np

import loop_deck as deck
from model.measure import MeasureError, counts_between, crossings

from .common import DECKS, top_deck

# every bit of the ratio in both states, the three range crossings and 32 followed by 5
FIRST = 5
SETTLE = 4
PATTERN = (5, 6, 7, 8, 15, 16, 31, 32, 5)
TAIL = 2
SKIP = 3
SPAN = 8
STEPS = 25
START = 1.1
STRIDE = 0.3
ATTEMPTS = 2
FLOOR = 0.5


def divider_misses(sequence, counted, checked, span=SPAN):
    """Fewest mismatches between counted periods and sequence[checked], over latencies up to span.

    counted[j] is compared with sequence[j - latency]; every checked index must
    have a counted period at the chosen latency.
    """
    sequence = list(sequence)
    counted = list(counted)
    best = None
    for latency in range(-span, span + 1):
        indices = [k + latency for k in checked]
        if min(indices) < 0 or max(indices) >= len(counted):
            continue
        misses = sum(counted[k + latency] != sequence[k] for k in checked)
        if best is None or misses < best[0]:
            best = (misses, latency)
    if best is None:
        raise MeasureError("too few divider periods to compare with the ratio list")
    return best


def divider_periods(time_s, ck, mod, vdd):
    """Oscillator cycles in each period of the divider's output."""
    clock = crossings(time_s, ck, vdd / 2, "rise", 0.1 * vdd)
    divided = crossings(time_s, mod, vdd / 2, "rise", 0.1 * vdd)
    if clock.size < 10 or divided.size < 3:
        raise MeasureError("the divider run has too few edges")
    period = float(np.median(np.diff(clock)))
    preceding = np.searchsorted(clock, divided, side="right") - 1
    valid = preceding >= 0
    delay = float(np.median(divided[valid] - clock[preceding[valid]]))
    return counts_between(divided, clock, delay + period / 2)


def divider_sequence():
    return [FIRST] * SETTLE + list(PATTERN) + [PATTERN[-1]] * TAIL


def divider_works(folder, header, netlist, vdd, frequency, logic):
    """Whether every ratio of the list counts right with the divider clocked at frequency."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sequence = divider_sequence()
    (folder / "ratios.hex").write_text("".join(f"{ratio:02x}\n" for ratio in sequence))
    shutil.copyfile(logic, folder / "sequence.vvp")
    period = 1 / frequency
    stop = (sum(sequence) + 4 * FIRST) * period
    step = period / STEPS
    parameters = [f".param fck={frequency:.6e}", f".param tck={period:.6e}"]
    control = [f"tran {step:.4e} {stop:.6e} 0 {step:.4e} uic", "wrdata divider.txt v(ck) v(mod)"]
    path = top_deck(folder, "divider", f"sapsyn divider at {frequency / 1e9:.3f} GHz", header, netlist,
                    "divider.spice", parameters=parameters, control=control)
    deck.run_ngspice(path)
    columns = deck.read_columns(folder / "divider.txt", ["ck", "mod"])
    counted = list(divider_periods(columns["time"], columns["ck"], columns["mod"], vdd))[SKIP:]
    checked = range(SETTLE, SETTLE + len(PATTERN))
    misses, _ = divider_misses(sequence, [0] * SKIP + counted, checked)
    return misses == 0


def divider_margin(folder, header, netlist, vdd, top_hz):
    """Highest tried multiple of the oscillator's top at which the divider counts every ratio right.

    The search starts at the margin that the specification asks for and stops at the first pass,
    stepping down only while the divider miscounts.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    logic = deck.compile_logic(folder, [DECKS / "sapsyn_ratio_sequence.sv"], "sapsyn_ratio_sequence")
    tried = {}
    margin = START
    for _ in range(ATTEMPTS):
        tried[margin] = divider_works(folder / f"at_{margin:.3f}", header, netlist, vdd, margin * top_hz, logic)
        verdict = "counts every ratio right" if tried[margin] else "miscounts"
        print(f"the divider at {margin:.3f} times the oscillator's top {verdict}", file=sys.stderr)
        if tried[margin]:
            return margin, tried
        margin -= STRIDE
        if margin < FLOOR:
            break
    raise MeasureError(f"the divider miscounts at every tried input frequency down to "
                       f"{min(tried) * top_hz / 1e9:.3f} GHz")
