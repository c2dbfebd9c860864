import importlib.util
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_deck as deck  # noqa: E402
from loop_analysis import MeasureError, analyse, crossings, plot  # noqa: E402

STEP = 2e-9
PRESET_ERROR = 3e-9
CYCLES_BEFORE_STEP = 300
CYCLES_AFTER_STEP = 150
SLICE_CYCLES = 300
NOMINAL_TRIM = 16
COMPLIANCE_MARGIN = 0.35
TUNING_POINTS = 5
TUNING_STOP = 80e-9
TUNING_SKIP = 20e-9
FILTER_NODE = "c1"
RING_NODE = "n1"


def build_modulator(folder):
    path = deck.ROOT / "benches" / "cosim" / "build.py"
    spec = importlib.util.spec_from_file_location("sapsyn_cosim_build", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.build("23.75", 1, True, Path(folder) / "sapsyn_mash.vvp")


def build_divider_model(folder, start):
    return deck.compile_logic(folder, deck.DIVIDER_MODEL, "sapsyn_divider_model",
                              [f"SAPSYN_DIVIDER_START=6'd{start}"])


# tuning

def tuning_deck(folder, header, netlist, copies, vdd, loads, name):
    lines = ["* sapsyn oscillator tuning at the corner", f".include {header}", f".include {netlist}",
             ".option method=trap", "", "vana vdda 0 {vdd}", "vdig vddd 0 {vdd}",
             "vhighsrc highsrc 0 {vdd}", "vlowsrc lowsrc 0 0",
             deck.buffer_line("bhigh", "highsrc", "high"), deck.buffer_line("blow", "lowsrc", "low"), ""]
    level = {1: "high", 0: "low"}
    ratio = " ".join(level[bit] for bit in deck.bits(24, 6))
    vectors = []
    for index, (band, vctrl) in enumerate(copies):
        band_pins = " ".join(level[bit] for bit in deck.bits(band, 4))
        lines += [f"* band {band} at {vctrl:.3f} V",
                  f"vctrl{index} vctrl{index} 0 {vctrl:.4f}",
                  f"xbias{index} vdda 0 high vctrl{index} low high iref{index} vbp{index} vbn{index} vpark{index} sapsyn_bias",
                  f"xiref{index} iref{index} iref{index} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                  f"xvco{index} vdda 0 high vbp{index} vbn{index} {band_pins} ck{index} sapsyn_vco"]
        if "mmd" in loads:
            lines.append(f"xmmd{index} vdda 0 ck{index} {ratio} mod{index} sapsyn_mmd")
            if "retime" in loads:
                lines.append(f"xretime{index} vdda 0 ck{index} mod{index} fb{index} sapsyn_retime")
        if "outbuf" in loads:
            lines += [f"xoutbuf{index} vdda 0 high ck{index} out{index} sapsyn_outbuf",
                      f"cload{index} out{index} 0 0.2p"]
        vectors.append(f"v(ck{index})")
    step = 1.0 / deck.FREQUENCY / 50
    lines += ["", f".save {' '.join(vectors)}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.4e} {TUNING_STOP:.4e} 0 {step:.4e}", f"wrdata {name}.txt {' '.join(vectors)}",
              ".endc", ".end", ""]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path


def tuning_frequencies(folder, header, netlist, copies, vdd, loads, name):
    path = tuning_deck(folder, header, netlist, copies, vdd, loads, name)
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


def tune(folder, header, netlist, vdd, target=deck.FREQUENCY, loads=("mmd", "retime", "outbuf")):
    """Band whose compliance range holds the target nearest its middle, and the control voltage for it."""
    middle = vdd / 2
    first = tuning_frequencies(folder, header, netlist, [(band, middle) for band in range(16)], vdd, loads,
                               "tuning_bands")
    nearest = int(np.argmin(np.abs(np.log(first / target))))
    bands = [band for band in (nearest - 1, nearest, nearest + 1) if 0 <= band < 16]
    points = np.linspace(COMPLIANCE_MARGIN, vdd - COMPLIANCE_MARGIN, TUNING_POINTS)
    copies = [(band, vctrl) for band in bands for vctrl in points]
    second = tuning_frequencies(folder, header, netlist, copies, vdd, loads, "tuning_curves")
    second = second.reshape(len(bands), points.size)
    choices = []
    for band, curve in zip(bands, second):
        if np.any(np.diff(curve) <= 0):
            raise MeasureError(f"band {band} does not tune upward with vctrl")
        if curve[0] <= target <= curve[-1]:
            vctrl = float(np.interp(target, curve, points))
            choices.append((abs(vctrl - middle), band, vctrl, curve))
    if not choices:
        raise MeasureError("no band holds the target within the pump's compliance")
    _, band, vctrl, curve = min(choices)
    gain = float(np.interp(vctrl, points[1:], np.diff(curve) / np.diff(points)))
    return band, vctrl, gain


# closed loop

def reference_edges(first, before, after):
    edges = [first + k * deck.REFERENCE_PERIOD for k in range(before)]
    edges += [first + STEP + k * deck.REFERENCE_PERIOD for k in range(before, before + after)]
    return edges


def closed_loop(folder, header, netlist, vdd, setup, logic, slice_cycles=SLICE_CYCLES,
                before=CYCLES_BEFORE_STEP, after=CYCLES_AFTER_STEP, report=print):
    """Slice, then the whole run; returns the figures and the estimated and actual minutes."""
    folder = Path(folder)

    # timing slice, reference held back so that the divider runs free
    slice_folder = folder / "slice"
    slice_folder.mkdir(exist_ok=True)
    deck.write_spiceinit(slice_folder)
    setup.stop = slice_cycles / deck.FREQUENCY
    setup.reference_edges = [0.4 * setup.stop]
    setup.waveforms = "slice.txt"
    path, names = deck.loop_deck(slice_folder, header, netlist, setup, logic, "sapsyn loop timing slice")
    wall = deck.run_ngspice(path)
    transient = _transient_seconds(path.with_suffix(".log"))
    columns = deck.read_columns(slice_folder / "slice.txt", names)
    divided = crossings(columns["time"], columns["fb"], vdd / 2, "rise", 0.1 * vdd)
    divided = divided[(divided > setup.reset_release) & (divided < 0.4 * setup.stop - deck.REFERENCE_PERIOD)]
    if divided.size == 0:
        raise MeasureError("the divider gives no edge in the timing slice")
    full_stop = divided[0] + PRESET_ERROR + (before + after) * deck.REFERENCE_PERIOD
    estimate = (wall - transient + transient * full_stop / setup.stop) / 60
    report("minutes_per_corner_estimate", estimate)

    # whole run with the first reference edge a preset error behind the first divided edge
    first = divided[0] + PRESET_ERROR
    setup.reference_edges = reference_edges(first, before, after)
    setup.stop = full_stop
    setup.waveforms = "loop.txt"
    path, names = deck.loop_deck(folder, header, netlist, setup, logic)
    wall = deck.run_ngspice(path)
    columns = deck.read_columns(folder / "loop.txt", names)
    step_time = first + (before - 0.5) * deck.REFERENCE_PERIOD
    figures = analyse(columns, vdd, deck.FREQUENCY, deck.RATIO, deck.REFERENCE_PERIOD, step_time, STEP,
                      power=bool(setup.transistor))
    return figures, estimate, wall / 60


def _transient_seconds(log):
    for line in Path(log).read_text(errors="replace").splitlines():
        if line.strip().lower().startswith("transient analysis time"):
            return float(line.split("=")[-1].split()[0])
    raise deck.SimulationError(f"{Path(log).name} has no transient time")


def report_figures(figures, report=print):
    report("initial_error_ns", figures.initial_error * 1e9)
    report("lock_cycles", figures.lock_cycles)
    report("locked_error_rms_ps", figures.locked_error_rms * 1e12)
    report("ratio_mismatches", figures.ratio_mismatches)
    report("pipeline_offset", figures.pipeline_offset)
    report("locked", figures.locked)
    report("fout_offset_ppm", figures.fout_err_ppm)
    report("fout_err_ppm", abs(figures.fout_err_ppm))
    if np.isfinite(figures.power_analog_mw):
        report("power_analog_mw", figures.power_analog_mw)
    report("settle_us", figures.settle_us)
    report("overshoot_pct", figures.overshoot_pct)


def print_figure(name, value):
    if isinstance(value, (int, np.integer)):
        print(f"{name} = {int(value)}", flush=True)
    else:
        print(f"{name} = {float(value):.6g}", flush=True)


def main():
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
    try:
        band, vctrl, gain = tune(folder, header, netlist, vdd)
        print_figure("band", band)
        print_figure("vctrl0", vctrl)
        print_figure("kvco_mhz_per_v", gain / 1e6)
        setup = deck.LoopSetup(band=band, trim=NOMINAL_TRIM, vctrl=vctrl, reference_edges=[], stop=0.0,
                               filter_node=FILTER_NODE, ring_node=RING_NODE)
        logic = build_modulator(folder)
        figures, estimate, minutes = closed_loop(folder, header, netlist, vdd, setup, logic,
                                                 report=print_figure)
        report_figures(figures, print_figure)
        print_figure("run_minutes", minutes)
        plot(figures, folder / "loop.png", f"sapsyn transistor loop at N = 23.75, {corner}")
    except (MeasureError, deck.SimulationError, OSError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
