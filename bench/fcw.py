"""Frequency control words: legal ranges and the register fields."""

import argparse
import sys

FRACTION_BITS = 22
REFERENCE_HZ = 100e6
RANGES = {"sta": (18.0, 30.0), "fallback": (19.0, 27.99)}


class WordError(ValueError):
    pass


def split(word):
    """fcw_int and the 22-bit fcw_frac of a word, unchecked."""
    integer = int(word // 1)
    fraction = round((word - integer) * (1 << FRACTION_BITS))
    if fraction == 1 << FRACTION_BITS:
        integer, fraction = integer + 1, 0
    return integer, fraction


def fields(word, mode="sta"):
    """(fcw_int, fcw_frac, exact word) for a legal word in a mode."""
    if mode not in RANGES:
        raise WordError(f"mode {mode!r} is not a mode; use one of: {', '.join(RANGES)}")
    try:
        word = float(word)
    except (TypeError, ValueError):
        raise WordError(f"FCW={word!r} is not a number") from None
    low, high = RANGES[mode]
    if not low <= word <= high:
        raise WordError(f"FCW={word:g} is outside the {mode} mode's range; use {low:g} to {high:g}")
    integer, fraction = split(word)
    return integer, fraction, integer + fraction / (1 << FRACTION_BITS)


def main(argv=None):
    parser = argparse.ArgumentParser(description="check a frequency control word")
    parser.add_argument("word")
    parser.add_argument("--mode", default="sta")
    args = parser.parse_args(argv)
    try:
        integer, fraction, exact = fields(args.word, args.mode)
    except WordError as error:
        print(error, file=sys.stderr)
        return 2
    print(f"fcw_int = {integer}\nfcw_frac = {fraction}\nfout_hz = {exact * REFERENCE_HZ:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
