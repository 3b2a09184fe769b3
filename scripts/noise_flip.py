#!/usr/bin/env python3
# Read noise and bit flips

import argparse
import math
import sys

import numpy as np


def ratio_value(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    if not math.isfinite(value) or value < 0:
        raise argparse.ArgumentTypeError(f"must be finite and at least 0: {text!r}")
    return value


def bit_count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not an integer: {text!r}")
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1: {text!r}")
    return value


def percent_value(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    if not 0 < value < 50:
        raise argparse.ArgumentTypeError(f"must lie between 0 and 50: {text!r}")
    return value


def flip_from_noiseless(ratio):
    return math.atan(ratio) / math.pi


def flip_between_reads(ratio):
    # Two reads share D, so their correlation is 1 / (1 + r^2), and the
    # sign disagreement of two correlated Gaussians is arccos(rho) / pi.
    return math.acos(1 / (1 + ratio**2)) / math.pi


def ratio_for_flip(share):
    return math.sqrt(1 / math.cos(math.pi * share) - 1)


def simulate(ratio, bits, seed):
    generator = np.random.default_rng(seed)
    difference = generator.standard_normal(bits)
    first = difference + ratio * generator.standard_normal(bits)
    second = difference + ratio * generator.standard_normal(bits)

    between_reads = np.mean((first > 0) != (second > 0))
    from_noiseless = np.mean((first > 0) != (difference > 0))
    return float(between_reads), float(from_noiseless)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Share of bits flipped by read noise of r * sigma_D.")
    parser.add_argument("ratio", nargs="?", type=ratio_value,
                        help="rms noise of one read over sigma_D")
    parser.add_argument("--target", type=percent_value, metavar="PCT",
                        help="find the ratio for this two-read disagreement instead")
    parser.add_argument("--bits", type=bit_count, default=1_000_000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    if (args.ratio is None) == (args.target is None):
        parser.error("give either a ratio or --target")

    # Solve for the ratio
    ratio = args.ratio
    if args.target is not None:
        ratio = ratio_for_flip(args.target / 100)
        print(f"two-read disagreement {args.target:g} % needs r = {ratio:.4f}")

    # Draw bits and two reads
    print(f"r = {ratio:g}, {args.bits} bits, seed {args.seed}")
    between_reads, from_noiseless = simulate(ratio, args.bits, args.seed)

    # Compare with the closed form
    error = math.sqrt(max(between_reads, 1 / args.bits) / args.bits)
    print(f"two reads differ:         {100 * between_reads:6.2f} %"
          f"  closed form {100 * flip_between_reads(ratio):6.2f} %")
    print(f"one read vs noiseless:    {100 * from_noiseless:6.2f} %"
          f"  closed form {100 * flip_from_noiseless(ratio):6.2f} %")
    print(f"Monte Carlo standard error about {100 * error:.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
