"""D_REF of the pump trim law that a fit asks for: python -m model.trim_calibration FIT."""
import argparse
import sys

from model import fit, loop

RATIOS = [12 + k / 32 for k in range(12 * 32 + 1)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="the D_REF that centres the trimmed bandwidth over N = 12 to 24")
    parser.add_argument("fit", help="fit written by the blocks bench")
    arguments = parser.parse_args(argv)
    try:
        value = loop.reference_difference(fit.load(arguments.fit), RATIOS)
    except (fit.FitError, loop.LoopError) as error:
        print(f"trim_calibration: {error}", file=sys.stderr)
        return 1
    print(f"D_REF = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
