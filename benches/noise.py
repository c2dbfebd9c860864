import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from loop_deck import (REFERENCE_PERIOD, SimulationError, bits, buffer_line, read_columns, run_ngspice,  # noqa: E402
                       write_spiceinit)
from model.measure import MeasureError, crossings  # noqa: E402

STAGES = 3
RING_NODES = ("r1", "r2", "r3")
KICKED_NODE = "r1"
KICKS = 20
KICK_RANGE = (20, 50)
KICK_CHARGE = 2e-15
KICK_WIDTH = 10e-12
KICK_EDGE = 2e-12
KICK_SPACING = 4
ISF_PARTS = 2
READ_CYCLES = 3
SETTLE_CYCLES = 8
STEPS_PER_CYCLE = 200
LARGEST_GAP = 0.15
BIAS_POINTS = 24
OFFSET = 1e6
PFD_STEP = 2e-12
PFD_EDGES = (6e-9, 16e-9)
PFD_STOP = 24e-9
ROOT_SUM_TOLERANCE = 0.02


# reductions

def delay_steps(reference_edges, kicked_edges, kick_times, period, read_cycles=READ_CYCLES):
    """Delay of the kicked copy behind the reference at each kick, and the step that each kick adds.

    A line is fitted to the delay over the last read_cycles before each kick
    and before the end of the run, and each step is read between two lines at
    the kick. Part of each kick lingers on slow nodes outside the ring for
    longer than the spacing, so the frequency drifts a little after it, and a
    mean over the window would count that drift as a phase step.
    """
    reference = np.asarray(reference_edges, dtype=float)
    kicked = np.asarray(kicked_edges, dtype=float)
    kicks = np.asarray(kick_times, dtype=float)
    if reference.ndim != 1 or kicked.ndim != 1 or kicks.ndim != 1 or kicks.size < 1:
        raise MeasureError("edges and kick times must be one-dimensional lists")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(kicked)) and np.all(np.isfinite(kicks))):
        raise MeasureError("edges or kick times are not finite")
    if reference.size != kicked.size:
        raise MeasureError(f"the copies have {reference.size} and {kicked.size} edges")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(kicks) <= 0):
        raise MeasureError("edges and kick times must ascend")
    if not period > 0:
        raise MeasureError("the period must be positive")
    delay = kicked - reference
    if np.any(np.abs(delay) > period / 4):
        raise MeasureError("the copies' edges do not pair up")

    ends = np.append(kicks, reference[-1] + period / 4)
    lines = []
    for end in ends:
        window = (reference >= end - read_cycles * period) & (reference < end)
        if np.count_nonzero(window) < 4:
            raise MeasureError(f"fewer than four edges before {end * 1e9:.3f} ns")
        lines.append(np.polyfit((reference[window] - end) / period, delay[window], 1))
    before = np.array([np.polyval(lines[k], 0.0) for k in range(kicks.size)])
    after = np.array([np.polyval(lines[k + 1], (kicks[k] - ends[k + 1]) / period) for k in range(kicks.size)])
    return before, after - before


def kick_phases(kick_times, rises, period, delays):
    """Phase of each kick in cycles after the kicked copy's own rising crossing."""
    kicks = np.asarray(kick_times, dtype=float)
    rises = np.asarray(rises, dtype=float)
    shifted = kicks - np.asarray(delays, dtype=float)
    index = np.searchsorted(rises, shifted, side="right") - 1
    if np.any(index < 0):
        raise MeasureError("a kick comes before the first rising crossing")
    return np.mod((shifted - rises[index]) / period, 1.0)


def phase_shifts(steps, period):
    """Phase shift in radians from each delay step, a later edge being a phase lag."""
    if not period > 0:
        raise MeasureError("the period must be positive")
    return -2 * np.pi * np.asarray(steps, dtype=float) / period


def _periodic(phases, values):
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.shape != values.shape:
        raise MeasureError("the phase table and its values differ in shape")
    if not (KICK_RANGE[0] <= phases.size <= KICK_RANGE[1]):
        raise MeasureError(f"the table has {phases.size} kicks, not {KICK_RANGE[0]} to {KICK_RANGE[1]}")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise MeasureError("the table holds a value that is not finite")
    if np.any(phases < 0) or np.any(phases >= 1):
        raise MeasureError("phases must lie in [0, 1)")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    gap = largest_gap(phases)
    if gap <= 0:
        raise MeasureError("two kicks share a phase")
    if gap > LARGEST_GAP:
        raise MeasureError(f"the kicks leave {gap:.3f} of the cycle unsampled")
    return np.append(phases, phases[0] + 1), np.append(values, values[0])


def largest_gap(phases):
    """Largest share of the cycle between neighbouring kicks, or 0 when two kicks share a phase."""
    phases = np.sort(np.asarray(phases, dtype=float))
    gaps = np.diff(np.append(phases, phases[0] + 1))
    return 0.0 if np.any(gaps <= 0) else float(gaps.max())


def isf(phases, shifts, charge, qmax):
    """Gamma at each kick from its phase shift in radians, Gamma = shift * qmax / charge."""
    if not (charge > 0 and qmax > 0):
        raise MeasureError("charge and qmax must be positive")
    return np.asarray(shifts, dtype=float) * qmax / charge


def isf_figures(phases, gamma):
    """Gamma rms and dc over one cycle, by the trapezoid rule on the closed table."""
    x, y = _periodic(phases, gamma)
    dc = np.trapezoid(y, x)
    rms = math.sqrt(np.trapezoid(y * y, x))
    return rms, dc


def isf_at(phases, gamma, points):
    x, y = _periodic(phases, gamma)
    return np.interp(np.mod(points, 1.0) + np.where(np.mod(points, 1.0) < x[0], 1.0, 0.0), x, y)


def hajimiri_dbc(gamma_rms, qmax, noise_a2_hz, offset_hz, sources=1):
    """Hajimiri's white-noise phase noise, L = sources Gamma_rms^2 i^2 / (2 qmax^2 (2 pi offset)^2).

    The density is one-sided, so the phase spectrum Gamma_rms^2 i^2 / (qmax w)^2
    is halved into the single-sideband L.
    """
    for name, value in (("gamma_rms", gamma_rms), ("qmax", qmax), ("noise", noise_a2_hz), ("offset", offset_hz)):
        if not (np.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be positive and finite")
    omega = 2 * math.pi * offset_hz
    return 10 * math.log10(sources * gamma_rms ** 2 * noise_a2_hz / (2 * qmax ** 2 * omega ** 2))


def cyclostationary(sensitivity, white, flicker):
    """Noise weighted by the sensitivity along the cycle, device by device.

    sensitivity is the phase shift per unit charge at each of the cycle's bias
    points, white and flicker map each device to its densities there (flicker
    at the offset of interest). White noise adds as the cycle mean of g^2 S,
    flicker as the square of the cycle mean of g sqrt(S), one device at a
    time, because a device's slow noise keeps its sign through the cycle.
    """
    g = np.asarray(sensitivity, dtype=float)
    if g.ndim != 1 or g.size < 2 or not np.all(np.isfinite(g)):
        raise MeasureError("the sensitivity must be finite at two or more bias points")
    if not white or set(white) != set(flicker):
        raise MeasureError("white and flicker densities must name the same devices")
    white_sum = flicker_sum = 0.0
    for device in white:
        s_white = np.asarray(white[device], dtype=float)
        s_flicker = np.asarray(flicker[device], dtype=float)
        if s_white.shape != g.shape or s_flicker.shape != g.shape:
            raise MeasureError(f"{device} has densities at {s_white.size} points, not {g.size}")
        if np.any(s_white < 0) or np.any(s_flicker < 0) or not np.all(np.isfinite(s_white + s_flicker)):
            raise MeasureError(f"{device} has a negative or non-finite density")
        white_sum += np.mean(g * g * s_white)
        flicker_sum += np.mean(g * np.sqrt(s_flicker)) ** 2
    if not white_sum > 0:
        raise MeasureError("the ring shows no white noise")
    return white_sum, flicker_sum


def ring_phase_noise(white_sum, flicker_sum, offset_hz=OFFSET, stages=STAGES):
    """L at the offset (white and upconverted flicker) and the 1/f^3 corner."""
    white_dbc = hajimiri_dbc(1.0, 1.0, white_sum, offset_hz, stages)
    corner = offset_hz * flicker_sum / white_sum
    return white_dbc + 10 * math.log10(1 + corner / offset_hz), corner


def pump_in_lock(white, flicker_k, on_time, period=REFERENCE_PERIOD):
    """Average pump noise in lock and its flicker corner.

    White noise, uncorrelated from one pulse to the next, scales with the on
    fraction, and flicker, constant over a pulse, with its square, so the
    corner moves down by the on fraction.
    """
    if not (white > 0 and flicker_k >= 0 and 0 < on_time < period):
        raise MeasureError("pump densities or on time out of range")
    duty = on_time / period
    return duty * white, duty * flicker_k / white


def referred_to_control(white, flicker_k, gain2):
    """Noise referred to the control voltage, pooled over bias points by the transfer's power."""
    white, flicker_k, gain2 = (np.asarray(v, dtype=float) for v in (white, flicker_k, gain2))
    if not (white.shape == flicker_k.shape == gain2.shape) or white.size < 1:
        raise MeasureError("V-to-I densities and gains differ in shape")
    stacked = np.concatenate([white, flicker_k, gain2])
    if np.any(stacked < 0) or not np.all(np.isfinite(stacked)):
        raise MeasureError("V-to-I densities or gains are negative or not finite")
    if not (white.sum() > 0 and gain2.sum() > 0):
        raise MeasureError("the V-to-I shows no noise or no gain")
    return white.sum() / gain2.sum(), flicker_k.sum() / white.sum()


# noise tables

def read_table(path):
    """Every vector of a wrdata table, by the names on its first line."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    with open(path) as stream:
        header = stream.readline().split()
    if len(header) < 2:
        raise SimulationError(f"{path.name} names no vectors")
    columns = read_columns(path, header[1:])
    columns[header[0]] = columns.pop("time")
    return columns


def device_noise(table):
    """Output noise power of every device, total and flicker, from one noise table.

    Totals are the vectors that have a 1/f part beside them. Their powers must
    add up to the output's within ROOT_SUM_TOLERANCE, so that a source missed
    by the parsing fails rather than vanishes.
    """
    if "onoise_spectrum" not in table:
        raise MeasureError("the noise table has no onoise_spectrum")
    names = set(table)
    devices = {}
    for name in names:
        for separator in (".", "_"):
            if name + separator + "1overf" in names:
                total = np.asarray(table[name], dtype=float) ** 2
                flicker = np.asarray(table[name + separator + "1overf"], dtype=float) ** 2
                devices[name] = (total, flicker)
    if not devices:
        raise MeasureError("the noise table names no device")
    summed = sum(total for total, _ in devices.values())
    output = np.asarray(table["onoise_spectrum"], dtype=float) ** 2
    if not np.all(np.isfinite(summed)) or np.any(np.abs(summed - output) > ROOT_SUM_TOLERANCE * output):
        raise MeasureError("the devices' noise does not add up to the output noise")
    return devices


def instance(name):
    """Top-level instance that holds a noise source, from its vector name."""
    for part in name.split(".")[1:]:
        if part.startswith("x"):
            return part
    raise MeasureError(f"{name} names no instance")


# decks

def _deck_head(title, header, netlist, vdd):
    return [f"* {title}", f".include {header}", f".include {netlist}", "",
            "vana vdda 0 {vdd}", "vdig vddd 0 {vdd}", "vhighsrc highsrc 0 {vdd}", "vlowsrc lowsrc 0 0",
            buffer_line("bhigh", "highsrc", "high"), buffer_line("blow", "lowsrc", "low"), ""]


def _pins(value, width):
    return " ".join("high" if bit else "low" for bit in bits(value, width))


def _ring_copy(suffix, band, control):
    """Bias, ring and the ring's loads: retime flop, output buffer and 0.2 pF."""
    s = suffix
    return [f"xbias{s} vdda 0 high {control} low high iref{s} vbp{s} vbn{s} vpark{s} sapsyn_bias",
            f"xiref{s} iref{s} iref{s} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            f"xvco{s} vdda 0 high vbp{s} vbn{s} {_pins(band, 4)} ck{s} sapsyn_vco",
            f"xretime{s} vdda 0 ck{s} low fb{s} sapsyn_retime",
            f"xoutbuf{s} vdda 0 high ck{s} out{s} sapsyn_outbuf", f"cload{s} out{s} 0 0.2p"]


def kick_source(kicks, charge=KICK_CHARGE):
    level = charge / (KICK_WIDTH + KICK_EDGE)
    points = ["0 0"]
    for start in kicks:
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {level:.6e}",
                   f"{start + KICK_EDGE + KICK_WIDTH:.6e} {level:.6e}", f"{start + 2 * KICK_EDGE + KICK_WIDTH:.6e} 0"]
    return f"ikick 0 xvcok.{KICKED_NODE} pwl(" + " ".join(points) + ")"


def isf_deck(folder, header, netlist, vdd, band, vctrl, period, kicks, stop, charge=KICK_CHARGE):
    """Reference and kicked copies, each with its own bias, so that they cannot pull each other."""
    lines = _deck_head(f"sapsyn ring impulse sensitivity, {len(kicks)} kicks on {KICKED_NODE}", header, netlist, vdd)
    lines += [".option method=trap klu", f"vctrl vctrl 0 {vctrl:.4f}", "", "* reference copy"]
    lines += _ring_copy("r", band, "vctrl")
    lines += ["", "* kicked copy"] + _ring_copy("k", band, "vctrl") + [kick_source(kicks, charge)]
    vectors = ["v(ckr)", "v(ckk)"] + [f"v(xvcor.{node})" for node in RING_NODES] + [f"v(xvcok.{KICKED_NODE})"]
    step = period / STEPS_PER_CYCLE
    lines += ["", f".ic v(xvcor.{KICKED_NODE})=0 v(xvcok.{KICKED_NODE})=0", f".save {' '.join(vectors)}",
              ".control", "set wr_singlescale", "set wr_vecnames", f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
              f"wrdata isf.txt {' '.join(vectors)}", ".endc", ".end", ""]
    path = Path(folder) / "isf.sp"
    path.write_text("\n".join(lines))
    return path, ["ckr", "ckk"] + [f"ref_{node}" for node in RING_NODES] + [f"kicked_{KICKED_NODE}"]


def bias_point_deck(folder, header, netlist, vdd, band, vctrl, frequency, points):
    """The ring held at each bias point, with the noise current into r1 as the output.

    r1, r2 and r3 are held by sources, and the current into r1 passes
    through a 1 ohm transresistance, so the output noise is the node's
    short-circuit noise current. vctrl is the input, so the input-referred
    noise gives the V-to-I transfer too. The noise decks keep the default
    sparse solver, because KLU breaks .noise.
    """
    lines = _deck_head("sapsyn ring and V-to-I noise at the cycle's bias points", header, netlist, vdd)
    lines += [f"vctrl vctrl 0 dc {vctrl:.4f} ac 1"] + _ring_copy("", band, "vctrl")
    lines += ["vhold1 hold1 0 dc 0", "vsense hold1 xvco.r1 0", "vhold2 xvco.r2 0 dc 0", "vhold3 xvco.r3 0 dc 0",
              "hsense sense 0 vsense 1", "", ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, voltages in enumerate(points):
        lines += [f"alter vhold{k + 1} dc = {v:.6f}" for k, v in enumerate(voltages)]
        lines += [f"noise v(sense) vctrl lin 2 {OFFSET:.6e} {frequency:.6e} 1", "setplot noise1",
                  f"wrdata point{index}.txt all", "destroy all"]
    lines += [".endc", ".end", ""]
    path = Path(folder) / "points.sp"
    path.write_text("\n".join(lines))
    return path


def pump_deck(folder, header, netlist, vdd, vctrl, trim):
    """Both halves on into vcp held at mid compliance, with its own bias for iref."""
    lines = _deck_head("sapsyn pump noise, both halves on", header, netlist, vdd)
    lines += [f"vctrl vctrl 0 dc {vctrl:.4f} ac 1",
              "xbias vdda 0 high vctrl low high iref vbp vbn vpark sapsyn_bias",
              f"xcp vdda 0 high low high low iref {_pins(trim, 5)} low vpark vcp sapsyn_cp",
              "vhold hold 0 dc {vdd/2}", "vsense hold vcp 0", "hsense sense 0 vsense 1", "",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"noise v(sense) vctrl lin 2 {OFFSET:.6e} {10 * OFFSET:.6e} 1", "setplot noise1", "wrdata pump.txt all",
              ".endc", ".end", ""]
    path = Path(folder) / "pump.sp"
    path.write_text("\n".join(lines))
    return path


def detector_deck(folder, header, netlist, vdd, trim):
    """Reference and feedback edges together, detector loaded by the pump, from a supply ramp."""
    lines = [f"* sapsyn detector reset pulse, ref and fb together", f".include {header}", f".include {netlist}",
             ".option method=trap klu", "",
             "vana vdda 0 pwl(0 0 1n {vdd})", "vdig vddd 0 pwl(0 0 1n {vdd})",
             "vhighsrc highsrc 0 pwl(0 0 1n {vdd})", "vlowsrc lowsrc 0 0",
             buffer_line("bhigh", "highsrc", "high"), buffer_line("blow", "lowsrc", "low")]
    edges = " ".join(f"{t:.4e} 0 {t + 50e-12:.4e} {{vdd}} {t + 5e-9:.4e} {{vdd}} {t + 5.05e-9:.4e} 0"
                     for t in PFD_EDGES)
    lines += [f"vrefsrc refsrc 0 pwl(0 0 {edges})", f"vfbsrc fbsrc 0 pwl(0 0 {edges})",
              buffer_line("bref", "refsrc", "ref"), buffer_line("bfb", "fbsrc", "fb"),
              "xpfd vdda 0 ref fb up upb dn dnb upm dnm sapsyn_pfd",
              "xbias vdda 0 high vctrl low high iref vbp vbn vpark sapsyn_bias", "vctrl vctrl 0 {vdd/2}",
              f"xcp vdda 0 up upb dn dnb iref {_pins(trim, 5)} low vpark vcp sapsyn_cp", "vhold vcp 0 {vdd/2}",
              "", ".save v(upb) v(dn)", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {PFD_STEP:.4e} {PFD_STOP:.4e} 0 {PFD_STEP:.4e} uic", "wrdata detector.txt v(upb) v(dn)",
              ".endc", ".end", ""]
    path = Path(folder) / "detector.sp"
    path.write_text("\n".join(lines))
    return path


# measurements

def _edges(columns, name, vdd):
    both = [crossings(columns["time"], columns[name], vdd / 2, edge, 0.1 * vdd) for edge in ("rise", "fall")]
    return np.sort(np.concatenate(both))


def isf_part(folder, header, netlist, vdd, band, vctrl, period, kick_times, read_cycles, charge):
    """Phase shift and node step of each kick in one run, and the reference copy's last cycle."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    start = SETTLE_CYCLES * period
    stop = kick_times[-1] + KICK_SPACING * period
    path, names = isf_deck(folder, header, netlist, vdd, band, vctrl, period, kick_times, stop, charge)
    run_ngspice(path)
    columns = read_columns(folder / "isf.txt", names)
    t = columns["time"]

    reference = _edges(columns, "ckr", vdd)
    kicked = _edges(columns, "ckk", vdd)
    if reference.size < 2:
        raise MeasureError("the reference copy has no edges")

    # the kicked copy runs a little ahead, so cut both between the reference's last two edges
    end = (reference[-2] + reference[-1]) / 2
    reference, kicked = reference[reference < end], kicked[kicked < end]
    rises = crossings(t, columns[f"ref_{KICKED_NODE}"], vdd / 2, "rise", 0.1 * vdd)
    if rises.size < SETTLE_CYCLES:
        raise MeasureError("the reference ring does not oscillate")
    period = float(np.mean(np.diff(rises[rises > start])))
    delays, steps = delay_steps(reference, kicked, kick_times, period, read_cycles)
    if abs(delays[0]) > 0.1 * np.sqrt(np.mean(steps ** 2)):
        raise MeasureError(f"the copies differ by {delays[0] * 1e12:.3f} ps before the first kick")
    middle = kick_times + KICK_EDGE + KICK_WIDTH / 2
    phases = kick_phases(middle, rises, period, delays)
    shifts = phase_shifts(steps, period)

    # node step that each kick leaves, the copies' delay taken out
    node = columns[f"ref_{KICKED_NODE}"]
    before = kick_times - KICK_EDGE
    after = kick_times + 3 * KICK_EDGE + KICK_WIDTH
    jump = (np.interp(after, t, columns[f"kicked_{KICKED_NODE}"]) - np.interp(after - delays, t, node)
            - np.interp(before, t, columns[f"kicked_{KICKED_NODE}"]) + np.interp(before - delays, t, node))
    if np.any(jump <= 0):
        raise MeasureError("a kick did not raise the node")
    last = (t >= rises[-2]) & (t <= rises[-1])
    swing = float(node[last].max() - node[last].min())

    # the ring's own waveform over its last whole cycle, for the bias points
    cycle = np.arange(BIAS_POINTS) / BIAS_POINTS
    at = rises[-2] + cycle * (rises[-1] - rises[-2])
    waveform = np.array([np.interp(at, t, columns[f"ref_{node_name}"]) for node_name in RING_NODES]).T
    return dict(period=period, phases=phases, shifts=shifts, jumps=jump, swing=swing, cycle=cycle, waveform=waveform)


def ring_isf(folder, header, netlist, vdd, band, vctrl, frequency, kicks=KICKS, parts=ISF_PARTS,
             read_cycles=READ_CYCLES, charge=KICK_CHARGE):
    """Impulse sensitivity from kicks spread evenly over the cycle, shared out over parts runs side by side.

    The kick at k / kicks of the cycle goes to run k % parts, so that each run samples the whole cycle.
    """
    runs = isf_runs(folder, header, netlist, vdd, band, vctrl, 1 / frequency, kicks, parts, read_cycles, charge)
    phases = np.concatenate([run["phases"] for run in runs])
    if largest_gap(phases) > LARGEST_GAP:
        # the kicks are placed from the tuning sweep's frequency, which an interpolated curve and the
        # bank's settling can leave a few tenths of a percent off, so the kicks walk off their phases;
        # they are placed again once from the period that the runs measured
        measured = float(np.mean([run["period"] for run in runs]))
        runs = isf_runs(folder, header, netlist, vdd, band, vctrl, measured, kicks, parts, read_cycles, charge)
        phases = np.concatenate([run["phases"] for run in runs])
    first = runs[0]
    jumps = np.concatenate([run["jumps"] for run in runs])
    capacitance = float(np.median(charge / jumps))
    return dict(period=first["period"], phases=phases,
                shifts=np.concatenate([run["shifts"] for run in runs]), charge=charge, capacitance=capacitance,
                swing=first["swing"], qmax=capacitance * first["swing"], cycle=first["cycle"],
                waveform=first["waveform"])


def isf_runs(folder, header, netlist, vdd, band, vctrl, period, kicks, parts, read_cycles, charge):
    start = SETTLE_CYCLES * period

    def part(index):
        chosen = np.arange(index, kicks, parts)
        kick_times = start + period * (np.arange(chosen.size) * KICK_SPACING + chosen / kicks)
        local = Path(folder) if parts == 1 else Path(folder) / f"isf{index}"
        return isf_part(local, header, netlist, vdd, band, vctrl, period, kick_times, read_cycles, charge)

    with ThreadPoolExecutor(max_workers=parts) as pool:
        return list(pool.map(part, range(parts)))


def bias_points(folder, header, netlist, vdd, band, vctrl, frequency, waveform):
    """Ring densities by device (white at the ring frequency, flicker at the offset) and the V-to-I's."""
    run_ngspice(bias_point_deck(folder, header, netlist, vdd, band, vctrl, frequency, waveform))
    ring_white, ring_flicker = {}, {}
    bias_white, bias_flicker, gain2 = [], [], []
    for index in range(len(waveform)):
        table = read_table(Path(folder) / f"point{index}.txt")
        frequencies = table.get("frequency")
        if frequencies is None or frequencies.size != 2 or abs(frequencies[0] - OFFSET) > 1:
            raise MeasureError(f"point {index} has not the offset and ring frequencies")
        devices = device_noise(table)
        white = flicker = 0.0
        for name, (total, slow) in devices.items():
            owner = instance(name)
            if owner == "xvco":
                ring_white.setdefault(name, []).append(max(total[1] - slow[1], 0.0))
                ring_flicker.setdefault(name, []).append(slow[0])
            elif owner == "xbias":
                white += max(total[0] - slow[0], 0.0)
                flicker += slow[0] * OFFSET
        output = table["onoise_spectrum"][0] ** 2
        referred = table["inoise_spectrum"][0] ** 2
        if not (output > 0 and referred > 0):
            raise MeasureError(f"point {index} has no noise transfer")
        bias_white.append(white)
        bias_flicker.append(flicker)
        gain2.append(output / referred)
    if not ring_white:
        raise MeasureError("no noise source inside the ring")
    if any(len(values) != len(waveform) for values in ring_white.values()):
        raise MeasureError("a ring device is missing at some bias point")
    return ring_white, ring_flicker, (bias_white, bias_flicker, gain2)


def pump_noise(folder, header, netlist, vdd, vctrl, trim):
    """White density and flicker constant (S = white + k / f) of the pump with both halves on."""
    run_ngspice(pump_deck(folder, header, netlist, vdd, vctrl, trim))
    devices = device_noise(read_table(Path(folder) / "pump.txt"))
    white = sum(max(total[0] - slow[0], 0.0) for total, slow in devices.values())
    flicker_k = sum(slow[0] for _, slow in devices.values()) * OFFSET
    return white, flicker_k


def pump_on_time(folder, header, netlist, vdd, trim):
    """Both-on time of the pump after simultaneous edges, from the dn pulse and the upb pulse."""
    run_ngspice(detector_deck(folder, header, netlist, vdd, trim))
    columns = read_columns(Path(folder) / "detector.txt", ["upb", "dn"])
    t = columns["time"]
    last = PFD_EDGES[-1]
    dn_rise = crossings(t, columns["dn"], vdd / 2, "rise", 0.1 * vdd)
    dn_fall = crossings(t, columns["dn"], vdd / 2, "fall", 0.1 * vdd)
    up_fall = crossings(t, columns["upb"], vdd / 2, "fall", 0.1 * vdd)
    up_rise = crossings(t, columns["upb"], vdd / 2, "rise", 0.1 * vdd)
    widths = []
    for start, end in ((dn_rise, dn_fall), (up_fall, up_rise)):
        start, end = start[start > last], end[end > last]
        if start.size != 1 or end.size != 1 or not end[0] > start[0]:
            raise MeasureError("the detector gives no single reset pulse on the second comparison")
        widths.append(end[0] - start[0])
    return float(np.mean(widths))


def measure(folder, header, netlist, vdd, band, vctrl, frequency, icp_trim=17, reset_delay=None):
    """The fit's noise entry at one corner (model estimates from the schematic's devices).

    frequency is the tuning sweep's frequency of the band at vctrl, which places the kicks.
    reset_delay, when given, is the pump's both-on time in lock, otherwise it is measured
    on the detector loaded by the pump.
    """
    part = ring_noise(folder, header, netlist, vdd, band, vctrl, frequency, icp_trim)
    on_time = reset_delay if reset_delay is not None else pump_on_time(part["folder"], header, netlist, vdd, icp_trim)
    return noise_entry(part, on_time)


def ring_noise(folder, header, netlist, vdd, band, vctrl, frequency, icp_trim=17):
    """Everything of the noise entry but the pump's both-on time: the ring, the V-to-I and the pump on."""
    if not (0 <= band < 16 and 0 <= icp_trim < 32 and 0 < vctrl < vdd and frequency > 0):
        raise MeasureError(f"band {band}, trim {icp_trim}, vctrl {vctrl} V or frequency {frequency} Hz out of range")
    folder = Path(folder) / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    began = time.monotonic()

    ring = ring_isf(folder, header, netlist, vdd, band, vctrl, frequency)
    isf_minutes = (time.monotonic() - began) / 60
    frequency = 1 / ring["period"]
    gamma = isf(ring["phases"], ring["shifts"], ring["charge"], ring["qmax"])
    gamma_rms, gamma_dc = isf_figures(ring["phases"], gamma)

    ring_white, ring_flicker, bias = bias_points(folder, header, netlist, vdd, band, vctrl, frequency,
                                                 ring["waveform"])
    sensitivity = isf_at(ring["phases"], ring["shifts"] / ring["charge"], ring["cycle"])
    white_sum, flicker_sum = cyclostationary(sensitivity, ring_white, ring_flicker)
    l_1mhz, corner = ring_phase_noise(white_sum, flicker_sum)
    vn2, vtoi_corner = referred_to_control(*bias)
    white, flicker_k = pump_noise(folder, header, netlist, vdd, vctrl, icp_trim)

    details = {"vctrl_v": vctrl, "gamma_rms": gamma_rms, "gamma_dc": gamma_dc, "qmax_c": ring["qmax"],
               "node_capacitance_f": ring["capacitance"], "swing_v": ring["swing"], "kick_charge_c": ring["charge"],
               "kick_phases": ring["phases"].tolist(), "kick_gamma": gamma.tolist(),
               "white_l_1mhz_dbc_hz": hajimiri_dbc(1.0, 1.0, white_sum, OFFSET, STAGES),
               "ring_in2_effective_a2_hz": white_sum * ring["qmax"] ** 2 / gamma_rms ** 2,
               "pump_on_a2_hz": white, "pump_on_flicker_corner_hz": flicker_k / white,
               "isf_minutes": isf_minutes, "minutes": (time.monotonic() - began) / 60}
    return {"folder": folder, "band": int(band), "freq_hz": float(frequency), "l_1mhz_dbc_hz": float(l_1mhz),
            "flicker_corner_hz": float(corner), "vn2_v2_hz": float(vn2), "vtoi_corner_hz": float(vtoi_corner),
            "pump_white": white, "pump_flicker_k": flicker_k, "details": details}


def noise_entry(part, on_time):
    """The fit's noise entry from the ring part and the pump's both-on time in lock, written beside the runs.

    The ring's L at 1 MHz counts white and upconverted flicker noise, so
    L(f) = L(1 MHz) (1 MHz / f)^2 (1 + fc / f) / (1 + fc / 1 MHz) with fc its
    flicker corner.
    """
    in2, pump_corner = pump_in_lock(part["pump_white"], part["pump_flicker_k"], on_time)
    result = {
        "vco": {"band": part["band"], "freq_hz": part["freq_hz"], "l_1mhz_dbc_hz": part["l_1mhz_dbc_hz"],
                "flicker_corner_hz": part["flicker_corner_hz"]},
        "pump": {"in2_a2_hz": float(in2), "flicker_corner_hz": float(pump_corner)},
        "vtoi": {"vn2_v2_hz": part["vn2_v2_hz"], "flicker_corner_hz": part["vtoi_corner_hz"]},
    }
    for entry in result.values():
        for key, value in entry.items():
            if not np.isfinite(value):
                raise MeasureError(f"{key} is not finite")
    details = dict(part["details"], pump_on_time_s=on_time)
    (part["folder"] / "noise.json").write_text(json.dumps({"noise": result, "details": details}, indent=1) + "\n")
    return result
