import argparse
import concurrent.futures as futures
import json
import math
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
for path in (str(BENCHES), str(ROOT)):
    if path not in sys.path:
        sys.path.insert(0, path)

import loop_deck as deck  # noqa: E402
from loop import print_figure  # noqa: E402
from model import trim_law  # noqa: E402
from model.measure import MeasureError, counts_between, crossings  # noqa: E402

DECKS = BENCHES / "blocks"
REFERENCE_HZ = 50e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
WORKERS = 2

# calibration voltages and the band rows' window
GAIN_LOW = 0.45
GAIN_HIGH = 1.25
MIDDLE_PARK = 0.85

# tuning runs
TUNING_INNER = (0.45, 0.85, 1.25)
STEPS_PER_CYCLE = 50
SKIP_CYCLES = 4
MEASURED_CYCLES = 3
RUN_CYCLES = 10
FIRST_BOUND_HZ = 2.5e9
FIRST_LOW_HZ = 0.8e9
# the slow half of the bank starts its own sweep, from bounds that hold band 8 at every corner
SLOW_HALF_BOUND_HZ = 1.6e9
SLOW_HALF_LOW_HZ = 0.2e9
# the ring speeds up by under this share of f per volt at the foot of its curve, and a band step is under 30 %
GROWTH_PER_VOLT = 0.8
SLOPE_MARGIN = 1.1
BAND_STEP_LIMIT = 1.3
HINT_LOW = 0.5
RETRY_LOW = 0.25

# pump
MISMATCH_LIMIT = 0.02
SPREAD_LIMIT = 0.05
PUMP_SWEEP_EDGE = 0.1
PUMP_SETTLE = 2e-6
PUMP_STEP = 100e-9
PUMP_GRID = 0.025
PUMP_HOLD = 1.5e-6
PUMP_CODE_HOLD = 1.5e-6
PUMP_AVERAGE = 0.3e-6
NOMINAL_TRIM = 17
LOOP_RATIO = 23.75

# detector and pump charge, one comparison a slot into a held vcp
SLOT = 50e-9
SLOT_REFERENCE = 20e-9
PULSE_WIDTH = 5e-9
SOURCE_EDGE = 50e-12
INNER_ERRORS = (0.0, 20e-12, 50e-12, 100e-12, 200e-12, 500e-12, 1e-9, 2e-9)
OUTER_ERRORS = (5e-9, 10e-9, 15e-9)
CHARGE_STEP = 200e-12
# the time step is held to CHARGE_GRID from just before each rising input edge until the pump has turned off
CHARGE_GRID = 20e-12
CHARGE_LEAD = 50e-12
CHARGE_TAIL = 1e-9

# filter
AC_POINTS_PER_DECADE = 20

# divider: every bit of the ratio in both states, the three range crossings and 32 followed by 5
DIVIDER_FIRST = 5
DIVIDER_SETTLE = 4
DIVIDER_PATTERN = (5, 6, 7, 8, 15, 16, 31, 32, 5)
DIVIDER_TAIL = 2
DIVIDER_SKIP = 3
DIVIDER_SPAN = 8
DIVIDER_STEPS = 25
DIVIDER_START = 1.1
DIVIDER_STRIDE = 0.3
DIVIDER_ATTEMPTS = 2
DIVIDER_FLOOR = 0.5

COLDSTART_RATIOS = ("12.08", "23.75")
MODEL_FIGURES = ("pm_deg", "bw_mhz", "jitter_int_ps", "spur_frac_dbc", "spread_gain_db", "jitter_frac_ps",
                 "ref_spur_dbc", "spur_frac_dither_dbc", "jitter_frac_dither_ps", "spur_frac_order3_dbc",
                 "jitter_frac_order3_ps", "cycle_order3", "spread_gain_centre_0p604_db", "spread_gain_centre_0p9_db",
                 "spread_gain_centre_1p2_db", "spur_frac_ndiv", "spur_frac_is_line", "spur_frac_offset_khz",
                 "spur_frac_nearest_khz", "spur_frac_line_dbc", "spur_frac_dither_ndiv", "spur_frac_dither_is_line",
                 "spur_frac_dither_offset_khz", "spur_frac_dither_nearest_khz", "spur_frac_dither_line_dbc",
                 "spur_frac_order3_ndiv", "spur_frac_order3_is_line", "spur_frac_order3_offset_khz",
                 "spur_frac_order3_nearest_khz", "spur_frac_order3_line_dbc")


class BenchError(RuntimeError):
    pass


# measurements

def ring_frequency(time_s, ck, vdd, skip=SKIP_CYCLES, cycles=MEASURED_CYCLES, steps=STEPS_PER_CYCLE):
    """Mean frequency over the rising edges after the first skip, checking the time step."""
    edges = crossings(time_s, ck, vdd / 2, "rise", 0.1 * vdd)
    if edges.size < skip + cycles + 1:
        raise MeasureError(f"the ring gave {edges.size} rising edges, fewer than {skip + cycles + 1}")
    edges = edges[skip:]
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    inside = (time_s >= edges[0]) & (time_s <= edges[-1])
    widest = np.max(np.diff(time_s[inside])) if np.count_nonzero(inside) > 1 else np.inf
    if widest > 1.001 / (steps * frequency):
        raise MeasureError(f"the time step reached {widest:.3e} s, coarser than {steps} steps a cycle")
    return float(frequency)


def compliance(vcp, up, down, vdd, mismatch=MISMATCH_LIMIT, spread=SPREAD_LIMIT):
    """Widest vcp range about vdd/2 with up and down within mismatch of each other and spread of their middle."""
    vcp = np.asarray(vcp, dtype=float)
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if not vcp.size == up.size == down.size or vcp.size < 3 or np.any(np.diff(vcp) <= 0):
        raise MeasureError("the pump sweep is garbled")
    middle = vdd / 2
    if not vcp[0] < middle < vcp[-1]:
        raise MeasureError("the pump sweep does not cross vdd/2")
    nominal = (np.interp(middle, vcp, up) + np.interp(middle, vcp, down)) / 2
    if not nominal > 0:
        raise MeasureError("the pump gives no current at vdd/2")
    good = ((np.abs(up - down) <= mismatch * nominal) & (np.abs(up - nominal) <= spread * nominal)
            & (np.abs(down - nominal) <= spread * nominal))
    centre = int(np.argmin(np.abs(vcp - middle)))
    if not good[centre]:
        raise MeasureError("the pump's currents differ already at vdd/2")
    low = centre
    while low > 0 and good[low - 1]:
        low -= 1
    high = centre
    while high < vcp.size - 1 and good[high + 1]:
        high += 1
    return round(float(vcp[low]), 4), round(float(vcp[high]), 4), float(nominal)


def band_window(compliance_v):
    low = max(GAIN_LOW, compliance_v[0])
    high = min(GAIN_HIGH, compliance_v[1])
    if not low < high:
        raise MeasureError(f"the compliance {compliance_v} leaves nothing of {GAIN_LOW} to {GAIN_HIGH} V")
    return low, high


def curve_at(vctrl, frequency, volts):
    """Frequency of one band at volts, monotone cubic between points, straight beyond them."""
    from scipy.interpolate import PchipInterpolator
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.size < 2 or vctrl.size != frequency.size or np.any(np.diff(vctrl) <= 0):
        raise MeasureError("a tuning curve is garbled")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("a band does not tune upward with vctrl")
    curve = PchipInterpolator(vctrl, frequency, extrapolate=False)
    volts = np.asarray(volts, dtype=float)
    low_slope = (frequency[1] - frequency[0]) / (vctrl[1] - vctrl[0])
    high_slope = (frequency[-1] - frequency[-2]) / (vctrl[-1] - vctrl[-2])
    inside = curve(np.clip(volts, vctrl[0], vctrl[-1]))
    result = np.where(volts < vctrl[0], frequency[0] + low_slope * (volts - vctrl[0]), inside)
    result = np.where(volts > vctrl[-1], frequency[-1] + high_slope * (volts - vctrl[-1]), result)
    return result


def vctrl_for(vctrl, frequency, target):
    """Control voltage at which one band reaches target, straight beyond the measured points."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    grid = np.linspace(vctrl[0], vctrl[-1], 2001)
    values = curve_at(vctrl, frequency, grid)
    if target < values[0]:
        slope = (frequency[1] - frequency[0]) / (vctrl[1] - vctrl[0])
        return float(vctrl[0] + (target - frequency[0]) / slope)
    if target > values[-1]:
        slope = (frequency[-1] - frequency[-2]) / (vctrl[-1] - vctrl[-2])
        return float(vctrl[-1] + (target - frequency[-1]) / slope)
    return float(np.interp(target, values, grid))


def band_figures(vctrl, table, window):
    """Bottom of the slowest band, top of the fastest and the smallest overlap of neighbours, within window.

    table holds one row of frequencies a band, band 0 first and fastest.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(vctrl):
        raise MeasureError("the tuning table is garbled")
    if not np.all(np.isfinite(table)):
        raise MeasureError("the tuning table holds a missing frequency")
    ends = np.array([curve_at(vctrl, row, window) for row in table])
    low = float(np.min(ends[:, 0]))
    high = float(np.max(ends[:, 1]))
    overlaps = [100 * (ends[k + 1, 1] / ends[k, 0] - 1) for k in range(len(ends) - 1)]
    return low, high, float(min(overlaps))


def nearest_band(table_at_middle, target):
    """Band whose frequency at the middle park voltage is nearest the target; ties go to the lower code."""
    values = np.asarray(table_at_middle, dtype=float)
    return int(np.argmin(np.abs(values - target)))


def operating_point(vctrl, table, target):
    """Band the logic keeps for a target, its lock voltage and the trim that the law gives there."""
    table = np.asarray(table, dtype=float)
    at_middle = [float(curve_at(vctrl, row, MIDDLE_PARK)) for row in table]
    band = nearest_band(at_middle, target)
    lock = vctrl_for(vctrl, table[band], target)
    ratio = target / REFERENCE_HZ
    count_low, count_high = (trim_law.WINDOW * float(curve_at(vctrl, table[band], v)) / (ratio * REFERENCE_HZ)
                             for v in (GAIN_LOW, GAIN_HIGH))
    code, _ = trim_law.trim_code(count_low, count_high)
    return band, lock, code


def slot_charges(time_s, current, slots, slot):
    """Charge of each slot less the mean current of a quiet first slot."""
    time_s = np.asarray(time_s, dtype=float)
    current = np.asarray(current, dtype=float)
    if time_s.size != current.size or time_s.size < 2 or np.any(np.diff(time_s) <= 0):
        raise MeasureError("the pump current waveform is garbled")

    def integral(start, stop):
        if start < time_s[0] or stop > time_s[-1]:
            raise MeasureError("a slot runs beyond the waveform")
        inside = (time_s > start) & (time_s < stop)
        t = np.concatenate(([start], time_s[inside], [stop]))
        i = np.interp(t, time_s, current)
        return float(np.sum(np.diff(t) * (i[1:] + i[:-1]) / 2))

    quiet = slots[0]
    baseline = integral(quiet, quiet + slot) / slot
    return np.array([integral(start, start + slot) - baseline * slot for start in slots[1:]]), baseline


def pulse_width(time_s, value, vdd, after):
    """Width of the first high pulse after a time."""
    rise = crossings(time_s, value, vdd / 2, "rise")
    fall = crossings(time_s, value, vdd / 2, "fall")
    rise = rise[rise > after]
    if rise.size == 0:
        raise MeasureError("no pulse after the comparison")
    fall = fall[fall > rise[0]]
    if fall.size == 0:
        raise MeasureError("a pulse never ends")
    return float(fall[0] - rise[0])


def fit_filter(frequency, held, vctrl_current, transfer):
    """R1, C1, C2, R3 and C3 from the .ac of the filter.

    held is the admittance at vcp with vctrl held, vctrl_current the current
    into the held vctrl for 1 V at vcp, transfer the loaded vctrl over vcp.
    """
    from scipy.optimize import least_squares
    frequency = np.asarray(frequency, dtype=float)
    held = np.asarray(held, dtype=complex)
    vctrl_current = np.asarray(vctrl_current, dtype=complex)
    transfer = np.asarray(transfer, dtype=complex)
    if not frequency.size == held.size == vctrl_current.size == transfer.size or frequency.size < 10:
        raise MeasureError("the filter's .ac data is garbled")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(transfer))):
        raise MeasureError("the filter's .ac data holds non-finite values")
    omega = 2 * np.pi * frequency
    low = frequency <= 1e6
    if np.count_nonzero(low) < 3:
        raise MeasureError("the .ac sweep has too few points below 1 MHz")
    r3 = float(1 / np.median(vctrl_current[low].real))
    branch = held - vctrl_current
    total = float(np.median(branch[frequency <= frequency[0] * 3].imag / omega[frequency <= frequency[0] * 3]))
    span = (frequency >= 1e3) & (frequency <= 1e9)

    def residual(parameters):
        r1, c1, c2 = np.exp(parameters)
        model = 1 / (r1 + 1 / (1j * omega[span] * c1)) + 1j * omega[span] * c2
        error = (model - branch[span]) / np.abs(branch[span])
        return np.concatenate((error.real, error.imag))

    start = np.log([1 / max(np.max(branch[span].real), 1e-12), 0.95 * total, 0.05 * total])
    result = least_squares(residual, start, method="lm")
    r1, c1, c2 = np.exp(result.x)
    if not result.success or np.max(np.abs(result.fun)) > 0.05:
        raise MeasureError("the filter's admittance does not fit R1, C1 and C2")

    pole = (frequency >= 1e6) & (frequency <= 1e8)
    c3 = float(np.median((1 / transfer[pole]).imag / (omega[pole] * r3)))
    values = {"r1_ohm": float(r1), "c1_f": float(c1), "c2_f": float(c2), "r3_ohm": r3, "c3_f": c3}
    if not all(math.isfinite(v) and v > 0 for v in values.values()):
        raise MeasureError(f"the filter fit gave a non-physical element: {values}")
    return values


def divider_misses(sequence, counted, checked, span=DIVIDER_SPAN):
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


# decks

def header_at(header, folder, temperature):
    """Copy of the corner's header with its temperature replaced."""
    lines = Path(header).read_text().splitlines()
    found = [k for k, line in enumerate(lines) if line.strip().lower().startswith(".temp")]
    if len(found) != 1:
        raise BenchError(f"the header {header} has {len(found)} .temp lines, not one")
    lines[found[0]] = f".temp {temperature:g}"
    path = Path(folder) / f"header_{temperature:g}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def top_deck(folder, name, title, header, netlist, body, parameters=(), control=(), sparse=True):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck.write_spiceinit(folder)
    lines = [f"* {title}", f".include {header}", f".include {netlist}", *parameters,
             f".include {DECKS / body}", f".option method=trap{' klu' if sparse else ''}", "", ".control", "set wr_singlescale",
             "set wr_vecnames", *control, ".endc", ".end", ""]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path


def tuning_control(bands, voltages, vdd, stem, hints=None, first=(FIRST_BOUND_HZ, FIRST_LOW_HZ)):
    """One transient a band and voltage, each at 50 points a cycle of a bound carried from the last.

    A point with too few cycles runs again for longer, and one whose frequency beats its bound
    runs again with the bound it measured. hints maps a
    band to its frequency at the middle park voltage, and sets the bounds of its first point.
    """
    hints = hints or {}
    half = f"{vdd / 2:.4f}"
    # edges are counted before the measures, since a measure that fails stops the run
    run = ["let tstep = 1/(50*$fbound)", f"let tstop = {RUN_CYCLES}/$flow", "tran $&tstep $&tstop 0 $&tstep",
           f"let high = v(ck) gt {half}", "let points = length(high)",
           "let rising = high[1, points - 1] - high[0, points - 2]", "let rises = mean(rising gt 0.5)*(points - 1)",
           "let fnow = $flow", f"if rises > {SKIP_CYCLES + MEASURED_CYCLES + 1}",
           f"meas tran tfirst when v(ck)={half} rise={SKIP_CYCLES}",
           f"meas tran tlast when v(ck)={half} rise={SKIP_CYCLES + MEASURED_CYCLES}",
           f"let fnow = {MEASURED_CYCLES}/(tlast - tfirst)", "end", 'set fnow = "$&fnow"']
    lines = [f"set fbound = {first[0]:.6e}", f"set flow = {first[1]:.6e}"]
    for band in bands:
        lines += [f"alter vband{k}src dc = {bit * vdd:.4f}" for k, bit in zip(range(3, -1, -1), deck.bits(band, 4))]
        if band in hints:
            lines += [f"set fbound = {hints[band]:.6e}", f"set flow = {hints[band] * HINT_LOW:.6e}"]
        for index, volts in enumerate(voltages):
            step = volts - voltages[index - 1]
            if index == 1:
                lines += [f"let fnext = $fnow*{1 + GROWTH_PER_VOLT * step:.4f}"]
            elif index > 1:
                # the curve steepens above its foot and flattens higher up, so the bound takes the
                # larger of the last slope and the foot's growth
                earlier = voltages[index - 1] - voltages[index - 2]
                lines += [f"let slope = ($fnow/$fprevious - 1)/{earlier:.4f}",
                          f"let growth = {GROWTH_PER_VOLT}", f"if {SLOPE_MARGIN}*slope > growth",
                          f"let growth = {SLOPE_MARGIN}*slope", "end",
                          f"let fnext = $fnow*(1 + growth*{step:.4f})"]
            if index:
                lines += ['set fbound = "$&fnext"', "set fprevious = $fnow", "set flow = $fnow"]
            lines += [f"alter vctrl dc = {volts:.4f}", *run, f"if rises <= {SKIP_CYCLES + MEASURED_CYCLES + 1}",
                      f"let fnext = $flow*{RETRY_LOW}", 'set flow = "$&fnext"', "destroy all", *run, "end",
                      "let fover = $fnow/$fbound", "if fover > 1", "let fnext = $fnow*1.05", 'set fbound = "$&fnext"',
                      "destroy all", *run, "end", f"wrdata {stem}_b{band}_v{index}.txt v(ck)"]
            if index == 0:
                lines.append("set ffirst = $fnow")
            lines.append("destroy all")
        lines += ["set fbound = $ffirst", f"let fnext = $ffirst/{BAND_STEP_LIMIT}", 'set flow = "$&fnext"']
    return lines


def run_tuning(folder, header, netlist, vdd, bands, voltages, stem, title, hints=None,
               first=(FIRST_BOUND_HZ, FIRST_LOW_HZ)):
    path = top_deck(folder, stem, title, header, netlist, "tuning.spice",
                    control=tuning_control(bands, voltages, vdd, stem, hints, first))
    deck.run_ngspice(path)
    table = np.zeros((len(bands), len(voltages)))
    for row, band in enumerate(bands):
        for index in range(len(voltages)):
            columns = deck.read_columns(Path(folder) / f"{stem}_b{band}_v{index}.txt", ["ck"])
            try:
                table[row, index] = ring_frequency(columns["time"], columns["ck"], vdd)
            except MeasureError as error:
                raise MeasureError(f"{stem}, band {band} at {voltages[index]:.3f} V: {error}") from error
    return table


def code_sources(codes, vdd, start, hold):
    """Trim sources that hold each code in turn for hold seconds from start."""
    lines = []
    for k in range(4, -1, -1):
        level = [vdd * deck.bits(code, 5)[4 - k] for code in codes]
        points = [f"0 {level[0]:.4f}"]
        for index in range(1, len(codes)):
            if level[index] != level[index - 1]:
                moment = start + index * hold
                points += [f"{moment:.6e} {level[index - 1]:.4f}", f"{moment + SOURCE_EDGE:.6e} {level[index]:.4f}"]
        lines.append(f"vtrim{k}src trim{k}src 0 pwl({' '.join(points)})")
    return lines


def run_pump(folder, header, netlist, vdd):
    """Up and dn currents over vcp steps at the nominal trim, then every trim code at mid compliance.

    Each point is a hold in a transient, because the pump's operating point needs gmin stepping at
    every point of a dc sweep.
    """
    folder = Path(folder)
    grid = np.arange(PUMP_SWEEP_EDGE, vdd - PUMP_SWEEP_EDGE + 1e-9, PUMP_GRID)
    ends = [PUMP_SETTLE + (k + 1) * PUMP_HOLD for k in range(grid.size)]
    points = [f"0 {grid[0]:.4f}"]
    for k in range(1, grid.size):
        moment = PUMP_SETTLE + k * PUMP_HOLD
        points += [f"{moment:.6e} {grid[k - 1]:.4f}", f"{moment + SOURCE_EDGE:.6e} {grid[k]:.4f}"]
    sources = code_sources([NOMINAL_TRIM], vdd, 0, ends[-1]) + [f"vsweep vcpheld 0 pwl({' '.join(points)})"]
    control = [f"tran {PUMP_STEP:.3e} {ends[-1]:.6e} 0 {PUMP_STEP:.3e}",
               "wrdata pump_steps.txt i(vvcpup) i(vvcpdown)"]
    path = top_deck(folder, "pump_steps", "sapsyn blocks bench, pump currents over vcp", header, netlist,
                    "pump.spice", parameters=sources, control=control)
    deck.run_ngspice(path)
    columns = deck.read_columns(folder / "pump_steps.txt", ["up", "down"])
    up = held_means(columns["time"], columns["up"], ends, PUMP_AVERAGE)
    down = held_means(columns["time"], -columns["down"], ends, PUMP_AVERAGE)
    bottom, top, nominal = compliance(grid, up, down, vdd)
    middle = (bottom + top) / 2

    codes = list(range(trim_law.CODES))
    stop = PUMP_SETTLE + len(codes) * PUMP_CODE_HOLD
    sources = code_sources(codes, vdd, PUMP_SETTLE, PUMP_CODE_HOLD) + [f"vsweep vcpheld 0 {middle:.4f}"]
    control = [f"tran {PUMP_STEP:.3e} {stop:.6e} 0 {PUMP_STEP:.3e}",
               "wrdata pump_trim.txt i(vvcpup) i(vvcpdown) i(vvcpoff)"]
    path = top_deck(folder, "pump_trim", "sapsyn blocks bench, pump current at every trim code", header, netlist,
                    "pump.spice", parameters=sources, control=control)
    deck.run_ngspice(path)
    columns = deck.read_columns(folder / "pump_trim.txt", ["up", "down", "off"])
    ends = [PUMP_SETTLE + (k + 1) * PUMP_CODE_HOLD for k in range(len(codes))]
    up = held_means(columns["time"], columns["up"], ends, PUMP_AVERAGE)
    down = held_means(columns["time"], -columns["down"], ends, PUMP_AVERAGE)
    off = held_means(columns["time"], columns["off"], ends, PUMP_AVERAGE)
    icp = [float(value) for value in (up + down) / 2]
    if min(icp) <= 0:
        raise MeasureError("a trim code gives no pump current")
    return {"compliance_v": [bottom, top], "icp_a": icp, "leak_a": float(off[NOMINAL_TRIM]),
            "icp_nominal_a": nominal}


def held_means(time_s, value, ends, span):
    """Mean of value over the last span before each end time."""
    time_s = np.asarray(time_s, dtype=float)
    value = np.asarray(value, dtype=float)
    means = []
    for end in ends:
        inside = (time_s >= end - span) & (time_s <= end)
        if np.count_nonzero(inside) < 2 or end > time_s[-1]:
            raise MeasureError(f"no samples in the hold ending at {end:.3e} s")
        t = time_s[inside]
        means.append(float(np.sum(np.diff(t) * (value[inside][1:] + value[inside][:-1]) / 2) / (t[-1] - t[0])))
    return np.array(means)


def trim_lines(code, vdd):
    return [f"alter vtrim{k}src dc = {vdd * bit:.4f}" for k, bit in zip(range(4, -1, -1), deck.bits(code, 5))]


def edge_source(name, node, times, vdd, grid=None):
    """Pulses rising at times, with extra points every grid seconds about each rising edge.

    The extra points lie on the same waveform, and each is a breakpoint that the time step cannot cross.
    """
    corners = [0.0]
    for start in times:
        corners += [start, start + SOURCE_EDGE, start + PULSE_WIDTH, start + PULSE_WIDTH + SOURCE_EDGE]
    corners = np.array(corners)
    levels = np.zeros(corners.size)
    levels[2::4] = levels[3::4] = vdd
    moments = corners
    if grid:
        extra = np.concatenate([np.arange(start - CHARGE_LEAD, start + CHARGE_TAIL + grid / 2, grid) for start in times])
        apart = np.min(np.abs(extra[:, None] - corners[None, :]), axis=1) > grid / 10
        moments = np.union1d(corners, extra[apart & (extra > 0)])
        levels = np.interp(moments, corners, levels)
    points = [f"{moment:.9e} {level:.4f}" for moment, level in zip(moments, levels)]
    lines = [" ".join(points[k:k + 8]) for k in range(0, len(points), 8)]
    return f"{name} {node} 0 pwl(" + "\n+ ".join(lines) + ")"


def largest_step(time_s, windows):
    """Largest time step inside any of the windows (start, stop)."""
    time_s = np.asarray(time_s, dtype=float)
    largest = 0.0
    for start, stop in windows:
        inside = time_s[(time_s >= start) & (time_s <= stop)]
        if inside.size < 2 or inside[0] - start > (stop - start) / 2 or stop - inside[-1] > (stop - start) / 2:
            raise MeasureError(f"no waveform from {start:.4e} to {stop:.4e} s")
        largest = max(largest, float(np.max(np.diff(np.concatenate(([start], inside, [stop]))))))
    return largest


def run_charge(folder, header, netlist, vdd, trim, errors, name):
    """One comparison a slot, after a quiet first slot; returns the charges and the waveform columns."""
    folder = Path(folder)
    lead = SLOT
    slots = [lead + k * SLOT for k in range(len(errors) + 1)]
    reference = [start + SLOT_REFERENCE for start in slots[1:]]
    divided = [edge + error for edge, error in zip(reference, errors)]
    stop = slots[-1] + SLOT
    sources = [edge_source("vrefsrc", "refsrc", reference, vdd, CHARGE_GRID),
               edge_source("vfbsrc", "fbsrc", divided, vdd, CHARGE_GRID)]
    control = trim_lines(trim, vdd) + [f"tran 1e-12 {stop:.6e} 0 {CHARGE_STEP:.3e}",
                                       f"wrdata {name}.txt i(vvcp) v(up) v(dn)"]
    path = top_deck(folder, name, "sapsyn blocks bench, detector and pump charge a comparison", header, netlist,
                    "charge.spice", parameters=sources, control=control)
    deck.run_ngspice(path)
    columns = deck.read_columns(folder / f"{name}.txt", ["current", "up", "dn"])
    # a coarse step across the switching makes a kink of up to 1.3 fC near zero error
    windows = [(edge, edge + CHARGE_TAIL) for edge in reference + divided]
    if largest_step(columns["time"], windows) > CHARGE_GRID * 1.01:
        raise MeasureError(f"{name}: the time step near a comparison exceeds {CHARGE_GRID * 1e12:g} ps")
    charges, baseline = slot_charges(columns["time"], columns["current"], slots, SLOT)
    return charges, columns, reference, baseline


def charge_curve(folder, header, netlist, vdd, trim):
    """Charge against e = t_fb - t_ref over the detector's whole range, and the reset delay."""
    inner = sorted({sign * error for error in INNER_ERRORS for sign in (1, -1)})
    charges, columns, reference, _ = run_charge(folder, header, netlist, vdd, trim, inner, "charge_inner")
    zero = reference[inner.index(0.0)]
    widths = [pulse_width(columns["time"], columns[name], vdd, zero) for name in ("up", "dn")]
    reset_delay = float(np.mean(widths))
    edge = REFERENCE_PERIOD - reset_delay
    outer = sorted([sign * error for error in OUTER_ERRORS + (edge,) for sign in (1, -1)])
    outer_charges, _, _, _ = run_charge(folder, header, netlist, vdd, trim, outer, "charge_outer")
    errors = np.array(inner + outer)
    order = np.argsort(errors)
    charge = np.concatenate((charges, outer_charges))[order]
    if not charge[-1] > 0 > charge[0]:
        raise MeasureError("the charge curve does not change sign with the phase error")
    return {"charge_error_s": [float(e) for e in errors[order]], "charge_c": [float(q) for q in charge],
            "reset_delay_s": reset_delay}


def run_filter(folder, header, netlist, vdd):
    folder = Path(folder)
    control = [f"ac dec {AC_POINTS_PER_DECADE} 1e2 1e10",
               "let frequency = real(frequency)",
               "let heldre = -real(i(vheld))", "let heldim = -imag(i(vheld))",
               "let vctrlre = real(i(vvctrlheld))", "let vctrlim = imag(i(vvctrlheld))",
               "let transferre = real(v(vctrlloaded)/v(vcploaded))", "let transferim = imag(v(vctrlloaded)/v(vcploaded))",
               "wrdata filter.txt frequency heldre heldim vctrlre vctrlim transferre transferim"]
    path = top_deck(folder, "filter", "sapsyn blocks bench, filter admittance", header, netlist, "filter.spice",
                    control=control, sparse=False)
    deck.run_ngspice(path)
    names = ["frequency", "heldre", "heldim", "vctrlre", "vctrlim", "transferre", "transferim"]
    columns = deck.read_columns(folder / "filter.txt", names)
    return fit_filter(columns["frequency"], columns["heldre"] + 1j * columns["heldim"],
                      columns["vctrlre"] + 1j * columns["vctrlim"],
                      columns["transferre"] + 1j * columns["transferim"])


def divider_sequence():
    return [DIVIDER_FIRST] * DIVIDER_SETTLE + list(DIVIDER_PATTERN) + [DIVIDER_PATTERN[-1]] * DIVIDER_TAIL


def divider_works(folder, header, netlist, vdd, frequency, logic):
    """Whether every ratio of the list counts right with the divider clocked at frequency."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sequence = divider_sequence()
    (folder / "ratios.hex").write_text("".join(f"{ratio:02x}\n" for ratio in sequence))
    shutil.copyfile(logic, folder / "sequence.vvp")
    period = 1 / frequency
    stop = (sum(sequence) + 4 * DIVIDER_FIRST) * period
    step = period / DIVIDER_STEPS
    parameters = [f".param fck={frequency:.6e}", f".param tck={period:.6e}"]
    control = [f"tran {step:.4e} {stop:.6e} 0 {step:.4e} uic", "wrdata divider.txt v(ck) v(mod)"]
    path = top_deck(folder, "divider", f"sapsyn blocks bench, divider at {frequency / 1e9:.3f} GHz", header, netlist,
                    "divider.spice", parameters=parameters, control=control)
    deck.run_ngspice(path)
    columns = deck.read_columns(folder / "divider.txt", ["ck", "mod"])
    counted = list(divider_periods(columns["time"], columns["ck"], columns["mod"], vdd))[DIVIDER_SKIP:]
    checked = range(DIVIDER_SETTLE, DIVIDER_SETTLE + len(DIVIDER_PATTERN))
    misses, _ = divider_misses(sequence, [0] * DIVIDER_SKIP + counted, checked)
    return misses == 0


def divider_margin(folder, header, netlist, vdd, top_hz):
    """Highest tried multiple of the oscillator's top at which the divider counts every ratio right."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    logic = deck.compile_logic(folder, [DECKS / "sapsyn_ratio_sequence.sv"], "sapsyn_ratio_sequence")
    passing, failing = None, None
    tried = {}

    def attempt(margin):
        tried[margin] = divider_works(folder / f"at_{margin:.3f}", header, netlist, vdd, margin * top_hz, logic)
        verdict = "counts every ratio right" if tried[margin] else "miscounts"
        print(f"blocks: the divider at {margin:.3f} times the oscillator's top {verdict}", file=sys.stderr)
        return tried[margin]

    margin = DIVIDER_START
    for _ in range(DIVIDER_ATTEMPTS):
        if attempt(margin):
            passing = margin
        else:
            failing = margin
        if failing is None:
            margin = passing + DIVIDER_STRIDE
        elif passing is None:
            margin = failing - DIVIDER_STRIDE
            if margin < DIVIDER_FLOOR:
                break
        else:
            margin = (passing + failing) / 2
    if passing is None:
        raise MeasureError(f"the divider miscounts at every tried input frequency down to "
                           f"{min(tried) * top_hz / 1e9:.3f} GHz")
    return passing, tried


# the bench

class Scheduler:
    """Runs tasks on at most WORKERS threads once the tasks they need have finished."""

    def __init__(self, workers=WORKERS):
        self.tasks = {}
        self.results = {}
        self.workers = workers

    def add(self, name, function, needs=()):
        self.tasks[name] = (function, tuple(needs))

    def run(self):
        pending = dict(self.tasks)
        running = {}
        with futures.ThreadPoolExecutor(self.workers) as pool:
            while pending or running:
                ready = [name for name, (_, needs) in pending.items() if all(n in self.results for n in needs)]
                for name in ready[:self.workers - len(running)]:
                    function, _ = pending.pop(name)
                    running[pool.submit(function, self.results)] = name
                if not running:
                    raise BenchError(f"tasks {sorted(pending)} wait on a task that never ran")
                done, _ = futures.wait(running, return_when=futures.FIRST_COMPLETED)
                for future in done:
                    name = running.pop(future)
                    self.results[name] = future.result()
        return self.results


def measure_blocks(folder, header, netlist, vdd, temperature):
    folder = Path(folder)
    bands = list(range(16))
    scheduler = Scheduler()

    def span(results, inner):
        low, high = results["pump"]["compliance_v"]
        return sorted(set([round(low, 3), round(high, 3)] + [v for v in inner if low < v < high]))

    def pump(results):
        return run_pump(folder / "pump", header, netlist, vdd)

    # the fast and slow halves of the bank in two runs side by side
    def tuning(results):
        points = sorted(set(span(results, TUNING_INNER) + [GAIN_LOW, GAIN_HIGH, MIDDLE_PARK]))
        halves = ((bands[:8], "tuning", (FIRST_BOUND_HZ, FIRST_LOW_HZ)),
                  (bands[8:], "tuning_slow", (SLOW_HALF_BOUND_HZ, SLOW_HALF_LOW_HZ)))
        with futures.ThreadPoolExecutor(len(halves)) as pool:
            jobs = [pool.submit(run_tuning, folder / name, header, netlist, vdd, half, points, "tune",
                                f"sapsyn blocks bench, tuning of bands {half[0]} to {half[-1]} at {temperature:g} C",
                                None, first) for half, name, first in halves]
            table = np.vstack([job.result() for job in jobs])
        return points, table

    def charge(results):
        points, table = results["tuning"]
        _, _, trim = operating_point(points, table, LOOP_RATIO * REFERENCE_HZ)
        curve = charge_curve(folder / "charge", header, netlist, vdd, trim)
        curve["charge_trim"] = trim
        return curve

    def filter_values(results):
        return run_filter(folder / "filter", header, netlist, vdd)

    def divider(results):
        points, table = results["tuning"]
        top = float(curve_at(points, table[0], results["pump"]["compliance_v"][1]))
        margin, tried = divider_margin(folder / "divider", header, netlist, vdd, top)
        return {"margin": margin, "top_hz": top, "max_hz": margin * top, "tried": tried}

    def noise(results):
        points, table = results["tuning"]
        try:
            return noise_part(folder, header, netlist, vdd, points, table, results["charge"]["reset_delay_s"])
        except Exception as error:  # the noise bench is another part's code, so any failure there is reported
            return error

    scheduler.add("pump", pump)
    scheduler.add("filter", filter_values)
    scheduler.add("tuning", tuning, ["pump"])
    scheduler.add("charge", charge, ["tuning"])
    scheduler.add("noise", noise, ["tuning", "charge"])
    scheduler.add("divider", divider, ["tuning"])
    return scheduler.run()


def build_fit(results, corner, vdd, temperature, noise=None, source=""):
    points, table = results["tuning"]
    pump = results["pump"]
    charge = results["charge"]
    fit = {
        "generated": f"written by the blocks bench (benches/blocks.py){source}; ring extracted from its layout, other blocks schematic",
        "corner": corner, "vdd": vdd, "temp_c": temperature, "reference_hz": REFERENCE_HZ,
        "compliance_v": pump["compliance_v"],
        "bands": [{"band": band, "vctrl_v": list(points), "freq_hz": [float(f) for f in table[band]]}
                  for band in range(table.shape[0])],
        "pump": {"icp_a": pump["icp_a"], "leak_a": pump["leak_a"], "charge_trim": charge["charge_trim"],
                 "charge_error_s": charge["charge_error_s"], "charge_c": charge["charge_c"]},
        "detector": {"reset_delay_s": charge["reset_delay_s"]},
        "filter": results["filter"],
    }
    if "divider" in results:
        fit["divider"] = {"max_hz": results["divider"]["max_hz"]}
    if noise is not None:
        fit["noise"] = noise
    return fit


def write_json(path, data):
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def coldstart(fit_path, folder, ratio):
    local = Path(folder) / f"coldstart_{ratio}"
    local.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "-m", "tb.coldstart", "--fit", str(fit_path), "--ndiv", ratio, "--folder", str(local)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (local / "coldstart.log").write_text(result.stdout + result.stderr)
    times = [float(line.split("=")[1]) for line in result.stdout.splitlines()
             if line.strip().startswith("lock_time_us") and "=" in line]
    if result.returncode != 0 or not times:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-8:])
        raise BenchError(f"the cold start at N = {ratio} failed (exit {result.returncode}):\n{tail}")
    return max(times)


def noise_part(folder, header, netlist, vdd, points, table, reset_delay):
    try:
        import noise as noise_bench
        measure = noise_bench.measure
    except (ImportError, AttributeError) as error:
        raise BenchError(f"benches/noise.py has no measure() yet ({error}), so the noise part is not measured")
    band, lock, trim = operating_point(points, table, 1.2e9)
    return measure(folder, header, netlist, vdd, band, lock, icp_trim=trim, reset_delay=reset_delay)


def main():
    parser = argparse.ArgumentParser(description="the blocks bench, or the recording of one of its fit files")
    parser.add_argument("--record", nargs=2, metavar=("FIT", "RECORD"),
                        help="check a fit that the bench wrote and copy it to RECORD with the run that made it")
    arguments = parser.parse_args()
    if arguments.record:
        return record(*arguments.record)

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        print(f"blocks: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    failures = []

    try:
        results = measure_blocks(folder, header, netlist, vdd, temperature)
        points, table = results["tuning"]
        window = band_window(results["pump"]["compliance_v"])
        low, high, overlap = band_figures(points, table, window)
    except (MeasureError, BenchError, deck.SimulationError, OSError, ValueError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1

    print_figure("compliance_low_v", results["pump"]["compliance_v"][0])
    print_figure("compliance_high_v", results["pump"]["compliance_v"][1])
    print_figure("window_low_v", window[0])
    print_figure("window_high_v", window[1])
    print_figure("band_low_ghz", low / 1e9)
    print_figure("band_high_ghz", high / 1e9)
    print_figure("band_overlap_pct", overlap)
    print_figure("oscillator_top_ghz", results["divider"]["top_hz"] / 1e9)
    print_figure("divider_max_ghz", results["divider"]["max_hz"] / 1e9)
    print_figure("div_margin", results["divider"]["margin"])
    print_figure("icp_nominal_ua", results["pump"]["icp_a"][NOMINAL_TRIM] * 1e6)
    print_figure("charge_trim", results["charge"]["charge_trim"])
    print_figure("reset_delay_ps", results["charge"]["reset_delay_s"] * 1e12)
    print_figure("leak_na", results["pump"]["leak_a"] * 1e9)
    for key, value in results["filter"].items():
        print_figure(f"filter_{key}", value)

    noise = results["noise"]
    if isinstance(noise, Exception):
        failures.append(f"noise: {noise}")
        noise = None
    fit = build_fit(results, corner, vdd, temperature, noise, f", corner {corner}, in {folder}")
    fit_path = folder / "fit.json"
    write_json(fit_path, fit)

    if noise is not None:
        # the cold starts run in Icarus while the model's figures are worked out here
        with futures.ThreadPoolExecutor(len(COLDSTART_RATIOS)) as pool:
            starts = [pool.submit(coldstart, fit_path, folder, ratio) for ratio in COLDSTART_RATIOS]
            try:
                from model import figures as model_figures
                figures = model_figures.corner_figures(fit)
                for name in MODEL_FIGURES:
                    if figures[name] is None:
                        print(f"note: {name} is not given, because {model_figures.NOT_LEGAL}")
                    else:
                        print_figure(name, figures[name])
            except Exception as error:  # the model is another part's code
                failures.append(f"model: {error}")
            try:
                print_figure("lock_time_us", max(start.result() for start in starts))
            except BenchError as error:
                failures.append(str(error))
    else:
        failures.append("the model figures and the cold start need the noise part of the fit")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print_figure("bench_minutes", (usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime) / 60)
    print_figure("bench_wall_minutes", (time.monotonic() - began) / 60)
    for failure in failures:
        print(f"blocks: {failure}", file=sys.stderr)
    return 1 if failures else 0


def record(source, target):
    """Copy a fit that the bench wrote, naming the run and the commit, after checking it loads."""
    from model import fit as fit_file
    try:
        fit_file.load(source, required=fit_file.DYNAMICS)
        data = json.loads(Path(source).read_text())
    except (fit_file.FitError, OSError, ValueError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    revision = commit.stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches/blocks.py", "benches/blocks"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    if changed:
        revision += " with uncommitted changes to the blocks or their bench"
    data.pop("generated", None)
    missing = [key for key in fit_file.EVERY_PART if key not in data]
    note = (f"generated by the blocks bench (benches/blocks.py), signoff sim signoff/sapsyn.toml blocks "
            f"--corner {data.get('corner')}, ring extracted from its layout, other blocks schematic, at commit {revision}; recorded with benches/blocks.py --record"
            + (f"; without {', '.join(missing)}" if missing else ""))
    Path(target).write_text(json.dumps({"generated": note, **data}, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
