from pathlib import Path

import numpy as np

import loop_deck as deck
from model.measure import MeasureError, crossings

from .common import top_deck
from .pump import SOURCE_EDGE

# one comparison a slot into a held vcp
SLOT = 50e-9
SLOT_REFERENCE = 20e-9
PULSE_WIDTH = 5e-9
INNER_ERRORS = (0.0, 20e-12, 50e-12, 100e-12, 200e-12, 500e-12, 1e-9, 2e-9)
OUTER_ERRORS = (5e-9, 10e-9, 15e-9)
STEP = 200e-12
# the time step is held to GRID from just before each rising input edge until the pump has turned off
GRID = 20e-12
LEAD = 50e-12
TAIL = 1e-9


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
        extra = np.concatenate([np.arange(start - LEAD, start + TAIL + grid / 2, grid) for start in times])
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
    sources = [edge_source("vrefsrc", "refsrc", reference, vdd, GRID),
               edge_source("vfbsrc", "fbsrc", divided, vdd, GRID)]
    control = trim_lines(trim, vdd) + [f"tran 1e-12 {stop:.6e} 0 {STEP:.3e}",
                                       f"wrdata {name}.txt i(vvcp) v(up) v(dn)"]
    path = top_deck(folder, name, "sapsyn detector and pump charge a comparison", header, netlist,
                    "charge.spice", parameters=sources, control=control)
    deck.run_ngspice(path)
    columns = deck.read_columns(folder / f"{name}.txt", ["current", "up", "dn"])
    # a coarse step across the switching makes a kink of up to 1.3 fC near zero error
    windows = [(edge, edge + TAIL) for edge in reference + divided]
    if largest_step(columns["time"], windows) > GRID * 1.01:
        raise MeasureError(f"{name}: the time step near a comparison exceeds {GRID * 1e12:g} ps")
    charges, baseline = slot_charges(columns["time"], columns["current"], slots, SLOT)
    return charges, columns, reference, baseline


def charge_curve(folder, header, netlist, vdd, trim):
    """Charge against e = t_fb - t_ref over the detector's whole range, and the reset delay."""
    inner = sorted({sign * error for error in INNER_ERRORS for sign in (1, -1)})
    charges, columns, reference, _ = run_charge(folder, header, netlist, vdd, trim, inner, "charge_inner")
    zero = reference[inner.index(0.0)]
    widths = [pulse_width(columns["time"], columns[name], vdd, zero) for name in ("up", "dn")]
    reset_delay = float(np.mean(widths))
    edge = deck.REFERENCE_PERIOD - reset_delay
    outer = sorted([sign * error for error in OUTER_ERRORS + (edge,) for sign in (1, -1)])
    outer_charges, _, _, _ = run_charge(folder, header, netlist, vdd, trim, outer, "charge_outer")
    errors = np.array(inner + outer)
    order = np.argsort(errors)
    charge = np.concatenate((charges, outer_charges))[order]
    if not charge[-1] > 0 > charge[0]:
        raise MeasureError("the charge curve does not change sign with the phase error")
    return {"charge_error_s": [float(e) for e in errors[order]], "charge_c": [float(q) for q in charge],
            "reset_delay_s": reset_delay}
