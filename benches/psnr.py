#!/usr/bin/env python3
"""Chroma PSNR of the frames of tests/cases/frames read with truncation, against the frames as written."""

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "cells"), str(ROOT / "tests/cases")]
import frames  # noqa: E402
import top_netlist  # noqa: E402

# bits 9, 8, 2, 1 and 0 read as 0, so Cr loses its two low bits and Cb its three
TRUNCATED_BITS = sum(1 << bit for bit in top_netlist.TRUNCATED_COLUMNS)
FRAME_WORDS = 768
PEAK = 255


def samples(word):
    """(Cr, Cb) of a word, Cr in bits 15 to 8."""
    return word >> 8, word & 0xFF


def squared_errors(words, truncated_bits=TRUNCATED_BITS):
    """Sums of the squared errors of Cr and of Cb over the words, each word read as truncation leaves it."""
    red = blue = 0
    for word in words:
        original, kept = samples(word), samples(word & ~truncated_bits)
        red += (original[0] - kept[0]) ** 2
        blue += (original[1] - kept[1]) ** 2
    return red, blue


def psnr_db(squared, count):
    """PSNR of 8-bit samples from the sum of their squared errors; a lossless set gives infinity."""
    if count <= 0:
        raise ValueError("no samples")
    mean = squared / count
    return math.inf if mean == 0 else 10 * math.log10(PEAK ** 2 / mean)


def frame_words(path):
    words = frames.read_words(path)
    if len(words) != FRAME_WORDS:
        raise ValueError(f"{path} holds {len(words)} words, not {FRAME_WORDS}")
    return words


def measure(folder=frames.FOLDER):
    """{name: PSNR in dB} for each frame, its Cr and Cb together, then over every frame for Cr,
    for Cb and for both."""
    results, red, blue, count = {}, 0, 0, 0
    for path in frames.frame_paths(Path(folder)):
        words = frame_words(path)
        frame_red, frame_blue = squared_errors(words)
        results[path.stem] = psnr_db(frame_red + frame_blue, 2 * len(words))
        red, blue, count = red + frame_red, blue + frame_blue, count + len(words)
    results["cr"] = psnr_db(red, count)
    results["cb"] = psnr_db(blue, count)
    results["all"] = psnr_db(red + blue, 2 * count)
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=str(frames.FOLDER), help="folder of the frames")
    arguments = parser.parse_args()
    try:
        results = measure(arguments.folder)
    except (OSError, ValueError) as problem:
        print(f"psnr: {problem}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"psnr_{name}_db = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
