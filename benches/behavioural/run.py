import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop  # noqa: E402
import loop_deck as deck  # noqa: E402
from loop_analysis import LOCK_CYCLES, MeasureError, average_power, plot, step_settling  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="closed loop with behavioural stand-ins for the blocks not listed")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="corner header")
    parser.add_argument("--dir", default=str(deck.ROOT / "build" / "behavioural"), help="run folder")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--transistor", default="", help="blocks simulated as transistors, comma separated")
    parser.add_argument("--band", type=int, default=3)
    parser.add_argument("--trim", type=int, default=loop.NOMINAL_TRIM)
    parser.add_argument("--vctrl", type=float, default=0.9, help="preset control voltage")
    parser.add_argument("--gain", type=float, default=0.25, help="oscillator gain, fraction of 1.1875 GHz per volt")
    parser.add_argument("--frequency-error", type=float, default=-0.3,
                        help="behavioural oscillator's error at the preset voltage, percent")
    parser.add_argument("--latency", type=int, default=1, help="divider periods from a presented ratio to its use")
    parser.add_argument("--before", type=int, default=loop.CYCLES_BEFORE_STEP)
    parser.add_argument("--after", type=int, default=loop.CYCLES_AFTER_STEP)
    arguments = parser.parse_args()
    if not arguments.header:
        parser.error("give --header or set SIGNOFF_HEADER")

    transistor = tuple(block for block in arguments.transistor.split(",") if block)
    folder = Path(arguments.dir)
    folder.mkdir(parents=True, exist_ok=True)
    deck.write_spiceinit(folder)
    began = time.monotonic()
    try:
        netlist = deck.build_netlist(folder / "cells.spice", transistor)
        frequency = deck.FREQUENCY * (1 + arguments.frequency_error / 100)
        behavioural_detector = "pfd" not in transistor
        behaviour = deck.Behaviour(vco_centre=arguments.vctrl,
                                   vco_curve=(frequency, arguments.gain * deck.FREQUENCY),
                                   edge_width=0.02 if behavioural_detector else loop.SETTLING_EDGE)
        stop = loop.start_time(frequency) + loop.PRESET_ERROR + (arguments.before + arguments.after) * deck.REFERENCE_PERIOD
        setup = deck.LoopSetup(band=arguments.band, trim=arguments.trim, vctrl=arguments.vctrl, vdd=arguments.vdd,
                               stop=stop, transistor=transistor, behaviour=behaviour, lag=loop.PRESET_ERROR,
                               step_cycle=arguments.before, step=loop.STEP,
                               steps_per_cycle=50 if behavioural_detector else loop.SETTLING_STEPS)
        if "mmd" in transistor:
            logic = loop.build_modulator(folder)
        else:
            logic = loop.build_divider_model(folder, arguments.latency)
        path, names = deck.loop_deck(folder, arguments.header, netlist, setup, logic, "sapsyn behavioural loop")
        deck.run_ngspice(path)
        columns = deck.read_columns(folder / setup.waveforms, names)
        figures, step_time = step_settling(columns, arguments.vdd, deck.FREQUENCY, deck.RATIO, deck.REFERENCE_PERIOD,
                                           deck.ANSWERED, arguments.before, loop.STEP)
        loop.report_settling(figures, "behavioural")
        if transistor:
            window = figures.times[figures.times < step_time][-LOCK_CYCLES:]
            power = average_power(columns["time"], -columns["supply"], arguments.vdd, window[0], window[-1])
            loop.print_figure("power_transistor_blocks_mw", power * 1e3)
        loop.print_figure("run_minutes", (time.monotonic() - began) / 60)
        plot(figures, folder / "loop.png", f"sapsyn loop, transistor blocks: {', '.join(transistor) or 'none'}")
    except (MeasureError, deck.SimulationError, OSError, ValueError) as error:
        print(f"behavioural loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
