"""Reference sequence of the lag domain: modulator, DWA and the ratio and sel outputs."""

from dataclasses import dataclass

from bench.fcw import FRACTION_BITS, split as word

ONE = 1 << FRACTION_BITS
STA, FALLBACK = 0, 1
# the name that tests/test_logic.py and bench/loop.py still import
AVERAGING = STA
ELEMENTS = 4


@dataclass
class Cycle:
    quarters: int
    divide: int
    ratio: int
    sel: tuple
    fill: tuple


def modulator(frac):
    """Third-order error feedback with a floor quantizer, in units of the step."""
    errors = [0, 0, 0]
    while True:
        wanted = frac - 3 * errors[0] + 3 * errors[1] - errors[2]
        step = wanted // ONE
        errors = [step * ONE - wanted] + errors[:2]
        yield step


def sequence(fcw_int, fcw_frac, mode, cycles):
    """Outputs after each lag edge: the ratio for the next divider cycle and sel for its edge."""
    if mode == STA:
        base, frac = 4 * fcw_int + (fcw_frac >> 20), (fcw_frac << 2) % ONE
    else:
        base, frac = fcw_int, fcw_frac
    counts = [0] * ELEMENTS
    total = 0
    out = []
    steps = modulator(frac)
    for _ in range(cycles):
        quarters = base + next(steps)
        if mode == STA:
            fill = tuple(1 if (total % ELEMENTS) <= i < (total % ELEMENTS) + quarters % ELEMENTS
                         or i + ELEMENTS < (total % ELEMENTS) + quarters % ELEMENTS else 0
                         for i in range(ELEMENTS))
            total += quarters % ELEMENTS
            counts = [count + bit for count, bit in zip(counts, fill)]
            divide = quarters // ELEMENTS + fill[-1]
            sel = tuple(count - counts[-1] for count in counts)
        else:
            fill = (0,) * ELEMENTS
            divide = quarters
            sel = (0,) * ELEMENTS
        ratio = min(max(divide, 16), 31) - 16
        out.append(Cycle(quarters, divide, ratio, sel, fill))
    return out
