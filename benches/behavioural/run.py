import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop  # noqa: E402
import loop_deck as deck  # noqa: E402
from loop_analysis import MeasureError, plot  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="closed loop with behavioural stand-ins for the blocks not listed")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="corner header")
    parser.add_argument("--dir", default=str(deck.ROOT / "build" / "behavioural"), help="run folder")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--transistor", default="", help="blocks simulated as transistors, comma separated")
    parser.add_argument("--band", type=int, default=8)
    parser.add_argument("--trim", type=int, default=loop.NOMINAL_TRIM)
    parser.add_argument("--vctrl", type=float, default=0.9, help="preset control voltage")
    parser.add_argument("--frequency-error", type=float, default=-0.3,
                        help="behavioural oscillator's error at the preset voltage, percent")
    parser.add_argument("--before", type=int, default=loop.CYCLES_BEFORE_STEP)
    parser.add_argument("--after", type=int, default=loop.CYCLES_AFTER_STEP)
    arguments = parser.parse_args()
    if not arguments.header:
        parser.error("give --header or set SIGNOFF_HEADER")

    transistor = tuple(block for block in arguments.transistor.split(",") if block)
    folder = Path(arguments.dir)
    folder.mkdir(parents=True, exist_ok=True)
    deck.write_spiceinit(folder)
    try:
        netlist = deck.build_netlist(folder / "cells.spice", transistor)
        frequency = deck.FREQUENCY * (1 + arguments.frequency_error / 100)
        behaviour = deck.Behaviour(vco_centre=arguments.vctrl, vco_curve=(frequency, 0.25 * frequency))
        setup = deck.LoopSetup(band=arguments.band, trim=arguments.trim, vctrl=arguments.vctrl,
                               reference_edges=[], stop=0.0, transistor=transistor, behaviour=behaviour,
                               filter_node=loop.FILTER_NODE, ring_node=loop.RING_NODE)
        if "mmd" in transistor:
            logic = loop.build_modulator(folder)
        else:
            logic = loop.build_divider_model(folder, behaviour.divider_start)
        figures, _, minutes = loop.closed_loop(folder, arguments.header, netlist, arguments.vdd, setup, logic,
                                               before=arguments.before, after=arguments.after,
                                               report=loop.print_figure)
        loop.report_figures(figures, loop.print_figure)
        loop.print_figure("run_minutes", minutes)
        plot(figures, folder / "loop.png", f"sapsyn loop, transistor blocks: {', '.join(transistor) or 'none'}")
    except (MeasureError, deck.SimulationError, OSError, ValueError) as error:
        print(f"behavioural loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
