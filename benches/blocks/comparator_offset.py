#!/usr/bin/env python3
"""Comparator offset spread over fixed-seed mismatch runs of the offset deck."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_block  # noqa: E402

DECK = Path(__file__).resolve().parent / "comparator_offset.sp"


def spread(offsets):
    """Mean, sample sigma and the worst 3-sigma bound |mean| + 3 sigma, all in the input unit."""
    values = [float(value) for value in offsets]
    if len(values) < 2:
        raise ValueError("a spread needs at least two samples")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("an offset is not finite")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, abs(mean) + 3 * sigma


def sample(seed, corner, folder):
    found = run_block.run(DECK, corner, Path(folder) / f"seed{seed}", seed=seed, mismatch=True)
    if "offset_mv" not in found:
        raise run_block.RunError(f"seed {seed}: the deck printed no offset_mv")
    return found["offset_mv"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--corner", default="tt", choices=sorted(run_block.CORNERS))
    parser.add_argument("--folder", default="build/blocks/comparator_offset")
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2))
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        parser.error("at least two samples are needed")

    seeds = range(1, arguments.samples + 1)
    try:
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            offsets = list(pool.map(lambda seed: sample(seed, arguments.corner, arguments.folder), seeds))
        mean, sigma, bound = spread(offsets)
    except (run_block.RunError, ValueError) as error:
        print(f"comparator_offset: {error}", file=sys.stderr)
        return 1

    for seed, offset in zip(seeds, offsets):
        print(f"seed {seed}: {offset:+.3f} mV")
    print(f"offset_mean_mv = {mean:.4g}")
    print(f"offset_sigma_mv = {sigma:.4g}")
    print(f"offset_3sigma_mv = {bound:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
