"""Phase noise by source at 1.2 GHz in integer mode, from a recorded fit.

`python -m model.plots FIT.json OUT.png`
"""

import argparse
import sys

import numpy as np

from model import figures, loop, noise
from model.fit import FitError, load

OFFSETS_HZ = np.geomspace(1e3, 25e6, 300)
LABELS = {"ring": "ring", "pump": "pump", "vtoi": "V-to-I", "r1": "R1", "r3": "R3",
          "reference": "reference floor", "total": "total"}


def phase_noise_figure(fit, path, label):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    band, trim = figures.choice(fit, figures.TOP_RATIO)
    sources = noise.phase_noise_by_source(fit, band, figures.TOP_RATIO, trim, OFFSETS_HZ)
    jitter = noise.jitter_rms_ps(fit, band, figures.TOP_RATIO, trim)
    bw, pm = loop.bandwidth_phase_margin(fit, band, figures.TOP_RATIO, trim)

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=80)
    for name, level in sources.items():
        axes.semilogx(OFFSETS_HZ, level, color="black" if name == "total" else None,
                      linewidth=2 if name == "total" else 1, label=LABELS[name])
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -70)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"Phase noise at 1.2 GHz by source, model estimate from {label}\n"
                   f"band {band}, trim {trim}, {bw / 1e6:.2f} MHz, {pm:.1f} deg, "
                   f"{jitter:.2f} ps rms (10 kHz to 25 MHz)", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase noise by source from a recorded fit")
    parser.add_argument("fit")
    parser.add_argument("png")
    arguments = parser.parse_args(argv)
    try:
        fit = load(arguments.fit)
        phase_noise_figure(fit, arguments.png, f"{arguments.fit} ({fit.corner})")
    except (FitError, loop.LoopError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
