import argparse
import importlib.util
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_deck as deck  # noqa: E402
from loop_analysis import (MeasureError, analyse_cycles, analyse_settling, average_power, crossings,  # noqa: E402
                           plot)

STEP = 2e-9
PRESET_ERROR = 3e-9
CYCLES_BEFORE_STEP = 300
CYCLES_AFTER_STEP = 150
SLICE_CYCLES = 360
CHECK_LAG = 0.2e-9
NOMINAL_TRIM = 17
COMPLIANCE_MARGIN = 0.35
TUNING_STOP = 40e-9
TUNING_SKIP = 10e-9
SETTLING_STEPS = 10
SETTLING_EDGE = 0.2
WHOLE_RUN_LIMIT = 30.0
RING_NODE = "r1"


def build_modulator(folder):
    path = deck.ROOT / "benches" / "cosim" / "build.py"
    spec = importlib.util.spec_from_file_location("sapsyn_cosim_build", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.build("23.75", 1, True, Path(folder) / "sapsyn_mash.vvp")


def build_divider_model(folder, latency=1, start=24):
    if latency not in (1, 2):
        raise MeasureError(f"the divider applies a ratio {latency} periods late, which the model cannot follow")
    return deck.compile_logic(folder, deck.DIVIDER_MODEL, "sapsyn_divider_model",
                              [f"SAPSYN_DIVIDER_START=16'd{start}", f"SAPSYN_DIVIDER_LATENCY={latency}"])


def timing_summary(log):
    """Transient seconds and time points from the rusage lines of a log."""
    seconds = points = None
    for line in Path(log).read_text(errors="replace").splitlines():
        text = line.strip().lower()
        if text.startswith("transient analysis time"):
            seconds = float(text.split("=")[-1])
        elif text.startswith("transient timepoints"):
            points = int(text.split("=")[-1])
    if seconds is None or points is None:
        raise deck.SimulationError(f"{Path(log).name} has no transient timing")
    return seconds, points


# tuning

def tuning_deck(folder, header, netlist, copies, name):
    lines = [f"* sapsyn oscillator tuning, {name}", f".include {header}", f".include {netlist}",
             ".option method=trap klu", "", "vana vdda 0 {vdd}", "vdig vddd 0 {vdd}",
             "vhighsrc highsrc 0 {vdd}", "vlowsrc lowsrc 0 0",
             deck.buffer_line("bhigh", "highsrc", "high"), deck.buffer_line("blow", "lowsrc", "low"), ""]
    level = {1: "high", 0: "low"}
    vectors = []
    initial = []
    for index, (band, vctrl, loaded) in enumerate(copies):
        band_pins = " ".join(level[bit] for bit in deck.bits(band, 4))
        lines += [f"* band {band} at {vctrl:.3f} V",
                  f"vctrl{index} vctrl{index} 0 {vctrl:.4f}",
                  f"xbias{index} vdda 0 high vctrl{index} low high iref{index} vbp{index} vbn{index} vpark{index} sapsyn_bias",
                  f"xiref{index} iref{index} iref{index} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                  f"xvco{index} vdda 0 high vbp{index} vbn{index} {band_pins} ck{index} sapsyn_vco"]
        if loaded:
            lines += [f"xretime{index} vdda 0 ck{index} low fb{index} sapsyn_retime",
                      f"xoutbuf{index} vdda 0 high ck{index} out{index} sapsyn_outbuf",
                      f"cload{index} out{index} 0 0.2p"]
        vectors.append(f"v(ck{index})")
        initial.append(f"v(xvco{index}.{RING_NODE})=0")
    step = 1.0 / deck.FREQUENCY / 50
    lines += ["", ".ic " + " ".join(initial), f".save {' '.join(vectors)}", ".control", "set wr_singlescale",
              "set wr_vecnames", f"tran {step:.4e} {TUNING_STOP:.4e} 0 {step:.4e}",
              f"wrdata {name}.txt {' '.join(vectors)}", ".endc", ".end", ""]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path


def tuning_frequencies(folder, header, netlist, copies, vdd, name):
    path = tuning_deck(folder, header, netlist, copies, name)
    deck.run_ngspice(path)
    names = [f"ck{k}" for k in range(len(copies))]
    columns = deck.read_columns(Path(folder) / f"{name}.txt", names)
    frequencies = []
    for name in names:
        edges = crossings(columns["time"], columns[name], vdd / 2, "rise", 0.1 * vdd)
        edges = edges[edges > TUNING_SKIP]
        if edges.size < 10:
            raise MeasureError(f"{name} does not oscillate")
        frequencies.append((edges.size - 1) / (edges[-1] - edges[0]))
    return np.array(frequencies)


def tune(folder, header, netlist, vdd, target=deck.FREQUENCY):
    """Band whose compliance range holds the target nearest its middle, its control voltage and curve.

    Four bands at the middle voltage place the target, since the period is
    close to linear in the band code. The band found and its neighbours are
    then measured at four voltages across the pump's compliance, with the
    retime flop and the output buffer loading ck.
    """
    middle = vdd / 2
    probes = [0, 5, 10, 15]
    first = tuning_frequencies(folder, header, netlist, [(band, middle, False) for band in probes], vdd,
                               "tuning_bands")
    fit = np.polyfit(probes, 1 / first, 2)
    codes = np.arange(16)
    nearest = int(codes[np.argmin(np.abs(np.log(np.polyval(fit, codes) * target)))])
    bands = [band for band in (nearest - 1, nearest, nearest + 1) if 0 <= band < 16]
    points = np.linspace(COMPLIANCE_MARGIN, vdd - COMPLIANCE_MARGIN, 4)
    copies = [(band, vctrl, True) for band in bands for vctrl in points]
    curves = tuning_frequencies(folder, header, netlist, copies, vdd, "tuning_curves")
    curves = curves.reshape(len(bands), points.size)

    choices = []
    for band, curve in zip(bands, curves):
        if np.any(np.diff(curve) <= 0):
            raise MeasureError(f"band {band} does not tune upward with vctrl")
        if curve[0] <= target <= curve[-1]:
            coefficients = np.polyfit(points, curve, 3)
            roots = np.roots(coefficients - np.array([0, 0, 0, target]))
            roots = roots[np.isreal(roots)].real
            roots = roots[(roots >= points[0]) & (roots <= points[-1])]
            if roots.size != 1:
                raise MeasureError(f"band {band} does not cross the target once")
            choices.append((abs(roots[0] - middle), band, float(roots[0]), coefficients))
    if not choices:
        raise MeasureError("no band holds the target within the pump's compliance")
    _, band, vctrl, coefficients = min(choices)

    # curve about vctrl, lowest order first
    curve = tuple(float(np.polyval(np.polyder(coefficients, order), vctrl) / math.factorial(order))
                  for order in range(4))
    return band, vctrl, curve


# runs

def settling_run(folder, header, netlist, vdd, band, vctrl, curve, latency):
    """Behavioural oscillator and divider fitted at the corner, transistor detector, pump, filter and bias."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck.write_spiceinit(folder)
    behaviour = deck.Behaviour(vco_centre=vctrl, vco_curve=curve, edge_width=SETTLING_EDGE)
    stop = 2 * 24 / curve[0] + PRESET_ERROR + (CYCLES_BEFORE_STEP + CYCLES_AFTER_STEP) * deck.REFERENCE_PERIOD
    setup = deck.LoopSetup(band=band, trim=NOMINAL_TRIM, vctrl=vctrl, vdd=vdd, stop=stop,
                           transistor=("pfd", "cp", "lf", "bias"), behaviour=behaviour, lag=PRESET_ERROR,
                           step_cycle=CYCLES_BEFORE_STEP, step=STEP, steps_per_cycle=SETTLING_STEPS)
    path, names = deck.loop_deck(folder, header, netlist, setup, build_divider_model(folder, latency),
                                 "sapsyn loop settling run, behavioural oscillator and divider")
    wall = deck.run_ngspice(path)
    columns = deck.read_columns(folder / setup.waveforms, names)
    reference = crossings(columns["time"], columns["ref"], vdd / 2, "rise", 0.1 * vdd)
    if reference.size < 2:
        raise MeasureError("the settling run has no reference train")
    step_time = reference[1] + (CYCLES_BEFORE_STEP - 0.25) * deck.REFERENCE_PERIOD
    figures = analyse_settling(columns, vdd, deck.FREQUENCY, deck.RATIO, deck.REFERENCE_PERIOD, step_time, STEP)
    return figures, wall / 60


def transistor_run(folder, header, netlist, vdd, band, vctrl):
    """Every block as transistors, started close to lock, timed as the slice for the whole run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck.write_spiceinit(folder)
    stop = SLICE_CYCLES / deck.FREQUENCY
    setup = deck.LoopSetup(band=band, trim=NOMINAL_TRIM, vctrl=vctrl, vdd=vdd, stop=stop, lag=CHECK_LAG)
    path, names = deck.loop_deck(folder, header, netlist, setup, build_modulator(folder),
                                 "sapsyn loop, every block as transistors")
    wall = deck.run_ngspice(path)
    seconds, _ = timing_summary(path.with_suffix(".log"))
    whole = PRESET_ERROR + 2 * 32 / deck.FREQUENCY + (CYCLES_BEFORE_STEP + CYCLES_AFTER_STEP) * deck.REFERENCE_PERIOD
    estimate = (wall - seconds + seconds * whole / stop) / 60
    columns = deck.read_columns(folder / setup.waveforms, names)
    figures = analyse_cycles(columns, vdd, deck.RATIO, deck.REFERENCE_PERIOD)
    return figures, estimate, wall / 60


def whole_run(folder, header, netlist, vdd, band, vctrl):
    """Every block as transistors through lock and the phase step, when that fits the time limit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck.write_spiceinit(folder)
    stop = PRESET_ERROR + 2 * 32 / deck.FREQUENCY + (CYCLES_BEFORE_STEP + CYCLES_AFTER_STEP) * deck.REFERENCE_PERIOD
    setup = deck.LoopSetup(band=band, trim=NOMINAL_TRIM, vctrl=vctrl, vdd=vdd, stop=stop, lag=PRESET_ERROR,
                           step_cycle=CYCLES_BEFORE_STEP, step=STEP)
    path, names = deck.loop_deck(folder, header, netlist, setup, build_modulator(folder),
                                 "sapsyn loop, every block as transistors, lock and phase step")
    deck.run_ngspice(path)
    columns = deck.read_columns(folder / setup.waveforms, names)
    reference = crossings(columns["time"], columns["ref"], vdd / 2, "rise", 0.1 * vdd)
    if reference.size < 2:
        raise MeasureError("the whole run has no reference train")
    step_time = reference[1] + (CYCLES_BEFORE_STEP - 0.25) * deck.REFERENCE_PERIOD
    figures = analyse_settling(columns, vdd, deck.FREQUENCY, deck.RATIO, deck.REFERENCE_PERIOD, step_time, STEP)
    window = reference[reference < step_time][-100:]
    power = average_power(columns["time"], -columns["supply"], vdd, window[0], window[-1])
    return figures, power


def print_figure(name, value):
    if isinstance(value, (int, np.integer)):
        print(f"{name} = {int(value)}", flush=True)
    else:
        print(f"{name} = {float(value):.6g}", flush=True)


def report_settling(figures, prefix="settling", report=print_figure):
    report(f"{prefix}_initial_error_ns", figures.initial_error * 1e9)
    report(f"{prefix}_lock_cycles", figures.lock_cycles)
    report(f"{prefix}_locked_error_rms_ps", figures.locked_error_rms * 1e12)
    report(f"{prefix}_ratio_mismatches", figures.ratio_mismatches)
    report(f"{prefix}_pipeline_offset", figures.pipeline_offset)
    report(f"{prefix}_vctrl_locked", figures.vctrl_locked)
    report("fout_offset_ppm", figures.fout_err_ppm)
    report("fout_err_ppm", abs(figures.fout_err_ppm))
    report("settle_us", figures.settle_us)
    report("overshoot_pct", figures.overshoot_pct)


def report_cycles(figures, report=print_figure):
    report("transistor_initial_error_ns", figures.initial_error * 1e9)
    report("transistor_counts_checked", figures.counts_checked)
    report("transistor_count_errors", figures.count_errors)
    report("transistor_signs_checked", figures.signs_checked)
    report("transistor_sign_errors", figures.sign_errors)
    report("transistor_pipeline_offset", figures.pipeline_offset)
    report("power_analog_mw", figures.power_analog_mw)


def replot(folder, title):
    """Lock-transient plot from the waveforms that a loop run left in folder."""
    folder = Path(folder)
    path = folder / "loop.txt"
    with open(path) as stream:
        header = stream.readline().split()[1:]
    names = []
    for vector in header:
        name = vector.split("(")[-1].rstrip(")").split(".")[-1]
        names.append("supply" if name == "vana" else name)
    columns = deck.read_columns(path, names)
    vdd = float(np.max(columns["ref"]))
    reference = crossings(columns["time"], columns["ref"], vdd / 2, "rise", 0.1 * vdd)
    # the first gap follows the divider's start-up period
    gaps = np.diff(reference)[1:]
    if gaps.size == 0 or gaps.max() < deck.REFERENCE_PERIOD + STEP / 2:
        raise MeasureError(f"{path.name} holds no reference phase step")
    jump = int(np.argmax(gaps)) + 1
    step_time = reference[jump] + 0.75 * deck.REFERENCE_PERIOD
    figures = analyse_settling(columns, vdd, deck.FREQUENCY, deck.RATIO, deck.REFERENCE_PERIOD, step_time, STEP)
    plot(figures, folder / "loop.png", title)
    return folder / "loop.png"


def main():
    if len(sys.argv) > 1:
        parser = argparse.ArgumentParser(description="lock-transient plot of a finished loop run")
        parser.add_argument("--plot", required=True, help="run folder holding loop.txt")
        parser.add_argument("--title", default="sapsyn loop")
        arguments = parser.parse_args()
        try:
            print(replot(arguments.plot, arguments.title))
        except (MeasureError, deck.SimulationError, OSError) as error:
            print(f"loop: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "corner")
    except (KeyError, ValueError) as error:
        print(f"loop: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)
    deck.write_spiceinit(folder)
    began = time.monotonic()
    try:
        band, vctrl, curve = tune(folder, header, netlist, vdd)
        print_figure("band", band)
        print_figure("vctrl0", vctrl)
        print_figure("kvco_mhz_per_v", curve[1] / 1e6)

        # timing slice, which is also the ten-cycle run on transistors when the whole run is too long
        checks, estimate, _ = transistor_run(folder / "transistor", header, netlist, vdd, band, vctrl)
        print_figure("minutes_per_corner_estimate", estimate)
        if estimate <= WHOLE_RUN_LIMIT:
            figures, power = whole_run(folder / "whole", header, netlist, vdd, band, vctrl)
            report_settling(figures, "whole")
            print_figure("power_analog_mw", power * 1e3)
            print_figure("locked", figures.locked)
            plot(figures, folder / "loop.png", f"sapsyn transistor loop at N = 23.75, {corner}")
        else:
            settling, _ = settling_run(folder / "settling", header, netlist, vdd, band, vctrl, curve,
                                       -checks.pipeline_offset)
            report_settling(settling)
            report_cycles(checks)
            plot(settling, folder / "loop.png", f"sapsyn settling run at N = 23.75, {corner}")
            locked = (settling.locked and checks.count_errors == 0 and checks.sign_errors == 0
                      and checks.signs_checked > 0)
            print_figure("locked", int(locked))
        print_figure("run_minutes", (time.monotonic() - began) / 60)
    except (MeasureError, deck.SimulationError, OSError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
