#!/usr/bin/env python3
import argparse
import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl" / "sapsyn_mash.sv", ROOT / "benches" / "cosim" / "sapsyn_mash_cosim.sv"]
WIDTH = 18


def ndiv_word(n):
    scaled = Fraction(n) * (1 << WIDTH)
    if scaled.denominator != 1:
        raise ValueError(f"N = {n} is not a multiple of 2^-{WIDTH}")
    if not 12 <= Fraction(n) <= 24:
        raise ValueError(f"N = {n} is outside 12 to 24")
    return int(scaled)


def build(n="23.75", seed=1, fractional=True, output=ROOT / "build" / "cosim" / "sapsyn_mash.vvp"):
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise RuntimeError("iverilog is not on the path")
    word = ndiv_word(n)
    if not fractional and word % (1 << WIDTH):
        raise ValueError(f"integer mode needs an integer N, not {n}")
    if not 0 <= seed < 1 << WIDTH:
        raise ValueError(f"seed {seed} does not fit {WIDTH} bits")
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    command = [
        iverilog, "-g2012", "-s", "sapsyn_mash_cosim",
        f"-DSAPSYN_NDIV={WIDTH + 6}'d{word}",
        f"-DSAPSYN_SEED={WIDTH}'d{seed}",
        f"-DSAPSYN_FRAC_EN=1'b{int(fractional)}",
        "-o", str(output), *map(str, SOURCES),
    ]
    subprocess.run(command, check=True)
    return output


def main():
    parser = argparse.ArgumentParser(description="compile the modulator for ngspice d_cosim")
    parser.add_argument("--n", default="23.75", help="average ratio, exact decimal or p/q")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--integer", action="store_true", help="integer mode, y held at zero")
    parser.add_argument("--output", default=str(ROOT / "build" / "cosim" / "sapsyn_mash.vvp"))
    arguments = parser.parse_args()
    try:
        path = build(arguments.n, arguments.seed, not arguments.integer, arguments.output)
    except (ValueError, RuntimeError, subprocess.CalledProcessError) as error:
        print(f"build failed: {error}", file=sys.stderr)
        return 1
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
