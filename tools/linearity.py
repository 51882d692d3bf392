"""DNL, INL and missing codes of a converter from its code transition levels."""

import math


class LinearityError(ValueError):
    pass


def analyse(transitions, resolution=0.0):
    """Figures from the transition levels T(1) to T(N-1), where T(k) is the lowest input giving code k or more.

    Codes 1 to N-2 have widths T(k+1) - T(k). The LSB is their mean, so gain and offset drop out,
    and INL is counted from the line through T(1) and T(N-1). A code narrower than resolution
    (in input units) is missing.
    """
    levels = [float(level) for level in transitions]
    count = len(levels) + 1
    if count < 4 or count & (count - 1):
        raise LinearityError(f"{len(levels)} transition levels do not make a whole number of bits")
    if not all(math.isfinite(level) for level in levels):
        raise LinearityError("a transition level is not a number")
    for code in range(1, len(levels)):
        if levels[code] < levels[code - 1]:
            raise LinearityError(f"transition {code + 1} lies below transition {code}")

    lsb = (levels[-1] - levels[0]) / (count - 2)
    if lsb <= 0:
        raise LinearityError("the transitions span no input range")
    widths = [levels[code] - levels[code - 1] for code in range(1, len(levels))]
    dnl = [width / lsb - 1 for width in widths]
    inl = [(level - levels[0]) / lsb - code for code, level in enumerate(levels)]
    missing = [code for code, width in enumerate(widths, 1) if width <= resolution]
    return {
        "dnl": dnl,
        "inl": inl,
        "missing": missing,
        "dnl_max_lsb": max(abs(value) for value in dnl),
        "inl_max_lsb": max(abs(value) for value in inl),
        "missing_codes": len(missing),
    }


def find_transitions(convert, count, low, high, resolution):
    """Transition levels T(1) to T(count-1) of a monotonic converter by bisection.

    convert takes a list of inputs and returns their codes. Every transition is bisected at once,
    so each round is one call of count - 1 conversions. Each level is found within resolution.
    """
    codes = convert([low, high])
    if codes[0] != 0 or codes[1] != count - 1:
        raise LinearityError(f"the search range {low} to {high} gives codes {codes[0]} and {codes[1]}")
    lower = [low] * (count - 1)
    upper = [high] * (count - 1)
    rounds = math.ceil(math.log2((high - low) / resolution))
    for _ in range(rounds):
        middles = [(a + b) / 2 for a, b in zip(lower, upper)]
        codes = convert(middles)
        if len(codes) != len(middles):
            raise LinearityError(f"{len(codes)} codes for {len(middles)} inputs")
        for index, (middle, code) in enumerate(zip(middles, codes)):
            if code >= index + 1:
                upper[index] = middle
            else:
                lower[index] = middle
    return upper
