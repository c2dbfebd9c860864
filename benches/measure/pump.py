from pathlib import Path

import numpy as np

import loop_deck as deck
from model import trim_law
from model.measure import MeasureError

from .common import top_deck

NOMINAL_TRIM = trim_law.NOMINAL
MISMATCH_LIMIT = 0.02
SPREAD_LIMIT = 0.05
SWEEP_EDGE = 0.1
SETTLE = 2e-6
STEP = 100e-9
GRID = 0.025
HOLD = 1.5e-6
CODE_HOLD = 1.5e-6
AVERAGE = 0.3e-6
SOURCE_EDGE = 50e-12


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


def run_compliance(folder, header, netlist, vdd):
    """Compliance and nominal current from up and dn currents over vcp steps at the nominal trim.

    Each point is a hold in a transient, because the pump's operating point needs gmin stepping at
    every point of a dc sweep.
    """
    folder = Path(folder)
    grid = np.arange(SWEEP_EDGE, vdd - SWEEP_EDGE + 1e-9, GRID)
    ends = [SETTLE + (k + 1) * HOLD for k in range(grid.size)]
    points = [f"0 {grid[0]:.4f}"]
    for k in range(1, grid.size):
        moment = SETTLE + k * HOLD
        points += [f"{moment:.6e} {grid[k - 1]:.4f}", f"{moment + SOURCE_EDGE:.6e} {grid[k]:.4f}"]
    sources = code_sources([NOMINAL_TRIM], vdd, 0, ends[-1]) + [f"vsweep vcpheld 0 pwl({' '.join(points)})"]
    control = [f"tran {STEP:.3e} {ends[-1]:.6e} 0 {STEP:.3e}",
               "wrdata pump_steps.txt i(vvcpup) i(vvcpdown)"]
    path = top_deck(folder, "pump_steps", "sapsyn pump currents over vcp", header, netlist,
                    "pump.spice", parameters=sources, control=control)
    deck.run_ngspice(path)
    columns = deck.read_columns(folder / "pump_steps.txt", ["up", "down"])
    up = held_means(columns["time"], columns["up"], ends, AVERAGE)
    down = held_means(columns["time"], -columns["down"], ends, AVERAGE)
    return compliance(grid, up, down, vdd)


def run_pump(folder, header, netlist, vdd):
    """The compliance at the nominal trim, then every trim code's current at mid compliance."""
    bottom, top, nominal = run_compliance(folder, header, netlist, vdd)
    return run_trim(folder, header, netlist, vdd, (bottom, top), nominal)


def run_trim(folder, header, netlist, vdd, compliance_v, nominal):
    """Every trim code's current at mid compliance, and the off pump's leakage at the nominal trim."""
    folder = Path(folder)
    bottom, top = compliance_v
    middle = (bottom + top) / 2

    codes = list(range(trim_law.CODES))
    stop = SETTLE + len(codes) * CODE_HOLD
    sources = code_sources(codes, vdd, SETTLE, CODE_HOLD) + [f"vsweep vcpheld 0 {middle:.4f}"]
    control = [f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
               "wrdata pump_trim.txt i(vvcpup) i(vvcpdown) i(vvcpoff)"]
    path = top_deck(folder, "pump_trim", "sapsyn pump current at every trim code", header, netlist,
                    "pump.spice", parameters=sources, control=control)
    deck.run_ngspice(path)
    columns = deck.read_columns(folder / "pump_trim.txt", ["up", "down", "off"])
    ends = [SETTLE + (k + 1) * CODE_HOLD for k in range(len(codes))]
    up = held_means(columns["time"], columns["up"], ends, AVERAGE)
    down = held_means(columns["time"], -columns["down"], ends, AVERAGE)
    off = held_means(columns["time"], columns["off"], ends, AVERAGE)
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
