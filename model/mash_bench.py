import sys

from model import mash

TOP = (1 << mash.WIDTH) - 1

ODD_WORDS = [1, 98765, TOP]
ODD_WORD_SEEDS = [1, 65536, 0]
EVEN_WORDS = [2, 4, 196608, 131072, TOP - 1]
EVEN_ZERO_SEED_WORDS = [4, 1000, 131072, 196608, TOP - 3]
EVEN2_ZERO_SEED_WORDS = [2, 6, 196610, TOP - 1]


def common_or_smallest(label, cycles):
    if len(set(cycles)) == 1:
        return cycles[0]
    print(f"{label}: cycles differ, the smallest is reported")
    return min(cycles)


def measure(label, words, seeds):
    cycles = []
    for word in words:
        for seed in seeds:
            length = mash.cycle(word, seed=seed)
            print(f"{label}: word {word}, seed {seed}, cycle {length}")
            cycles.append(length)
    return cycles


def main():
    try:
        odd = measure("odd words", ODD_WORDS, ODD_WORD_SEEDS)
        even = measure("even words", EVEN_WORDS, [1])
        even_zero = measure("multiples of 4", EVEN_ZERO_SEED_WORDS, [0])
        even2_zero = measure("words 2 mod 4", EVEN2_ZERO_SEED_WORDS, [0])
    except (mash.CycleError, ValueError) as error:
        print(f"cycle measurement failed: {error}")
        return 1

    print(f"cycle_odd = {common_or_smallest('odd words', odd)}")
    print(f"cycle_even = {common_or_smallest('even words', even)}")
    print(f"cycle_even_zero_seed = {max(even_zero)}")
    print(f"cycle_even2_zero_seed = {common_or_smallest('words 2 mod 4', even2_zero)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
