"""PUF response metrics"""

from fractions import Fraction
from itertools import combinations
from numbers import Integral

BITS = 8


class MetricError(ValueError):
    pass


def parse_response(text):
    if not isinstance(text, str):
        raise MetricError(f"response {text!r} is not a string of {BITS} bits")
    bits = text.strip()
    if len(bits) != BITS or set(bits) - {"0", "1"}:
        raise MetricError(f"response {text!r} is not {BITS} characters of 0 and 1")
    return tuple(int(bit) for bit in bits)


def _response(value):
    if isinstance(value, str):
        return parse_response(value)
    try:
        bits = tuple(value)
    except TypeError:
        raise MetricError(f"response {value!r} is not a sequence of {BITS} bits") from None
    if len(bits) != BITS:
        raise MetricError(f"response {value!r} has {len(bits)} bits, not {BITS}")
    if any(not isinstance(bit, Integral) or bit not in (0, 1) for bit in bits):
        raise MetricError(f"response {value!r} holds a value other than 0 and 1")
    return tuple(int(bit) for bit in bits)


def _responses(responses, what="responses"):
    if responses is None or isinstance(responses, str):
        raise MetricError(f"{what} must be a list, not {responses!r}")
    try:
        items = list(responses)
    except TypeError:
        raise MetricError(f"{what} must be a list, not {responses!r}") from None
    if not items:
        raise MetricError(f"the list of {what} is empty")
    parsed = []
    for index, item in enumerate(items):
        try:
            parsed.append(_response(item))
        except MetricError as error:
            raise MetricError(f"{what}, chip {index}: {error}") from None
    return parsed


def _paired(first, second, names):
    first = _responses(first, names[0])
    second = _responses(second, names[1])
    if len(first) != len(second):
        raise MetricError(f"{names[0]} and {names[1]} are paired by chip, "
                          f"but hold {len(first)} and {len(second)} responses")
    return list(zip(first, second))


def hamming(first, second):
    return sum(a != b for a, b in zip(_response(first), _response(second)))


def _percent(count, bits):
    return float(Fraction(100 * count, bits))


def uniformity_pct(responses):
    responses = _responses(responses)
    return _percent(sum(sum(bits) for bits in responses), BITS * len(responses))


def uniqueness_pct(responses):
    responses = _responses(responses)
    if len(responses) < 2:
        raise MetricError(f"uniqueness needs at least 2 chips, not {len(responses)}")
    pairs = list(combinations(responses, 2))
    return _percent(sum(hamming(a, b) for a, b in pairs), BITS * len(pairs))


def reliability_pct(point, nominal):
    pairs = _paired(point, nominal, ("point responses", "nominal responses"))
    flips = sum(hamming(a, b) for a, b in pairs)
    return float(100 - Fraction(100 * flips, BITS * len(pairs)))


def bit_uniformity_pct(responses):
    responses = _responses(responses)
    return [_percent(sum(bits[index] for bits in responses), len(responses)) for index in range(BITS)]


def challenge_distance_pct(first, second):
    pairs = _paired(first, second, ("challenge A responses", "challenge B responses"))
    return _percent(sum(hamming(a, b) for a, b in pairs), BITS * len(pairs))
