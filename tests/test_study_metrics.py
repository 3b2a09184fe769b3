# PUF response metrics

import pytest

from daedal.studies.metrics import (BITS, MetricError, bit_uniformity_pct, challenge_distance_pct, parse_response,
                                    reliability_pct, uniformity_pct, uniqueness_pct)

# limits of the uniformity, uniqueness, per-bit uniformity, reliability and challenge distance rows
BALANCE = (40, 60)
RELIABILITY_MIN = 95
DISTANCE_MIN = 25


def from_counts(counts, chips):
    """Responses of the chips where bit b is 1 on the first counts[b] chips."""
    return ["".join("1" if chip < count else "0" for count in counts) for chip in range(chips)]


def flip(response, *bits):
    return "".join(str(1 - int(bit)) if index in bits else bit for index, bit in enumerate(response))


def balanced(figure):
    return BALANCE[0] <= figure <= BALANCE[1]


# Worked example

CHIPS = ["10110000", "10011001", "01110110"]


def test_worked_example():
    # Hamming weights 3, 4 and 5: uniformity 12 / 24 = 50 %
    assert uniformity_pct(CHIPS) == 50.0

    # distances 1-2: 3 (bits 2, 4, 7), 1-3: 4 (bits 0, 1, 5, 6), 2-3: 7 (all but bit 3)
    # uniqueness 14 / (3 pairs x 8 bits) = 58.33 %
    assert uniqueness_pct(CHIPS) == 1400 / 24

    # ones per bit 2, 1, 2, 3, 1, 1, 1, 1 of 3 chips
    assert bit_uniformity_pct(CHIPS) == [200 / 3, 100 / 3, 200 / 3, 100.0] + [100 / 3] * 4

    # chip 1 flips bit 7 and chip 3 bits 0 and 1: 3 flips of 24 bits, reliability 100 - 12.5 = 87.5 %
    point = [flip(CHIPS[0], 7), CHIPS[1], flip(CHIPS[2], 0, 1)]
    assert reliability_pct(point, CHIPS) == 87.5

    # challenge B answers with the next chip's challenge A response: distances 3, 7 and 4, 14 / 24 = 58.33 %
    assert challenge_distance_pct(CHIPS, CHIPS[1:] + CHIPS[:1]) == 1400 / 24


def test_bit_order_and_forms():
    assert parse_response(" 10000000\n") == (1, 0, 0, 0, 0, 0, 0, 0)
    assert bit_uniformity_pct(["10000000"]) == [100.0] + [0.0] * 7
    assert uniformity_pct([parse_response(text) for text in CHIPS]) == uniformity_pct(CHIPS)
    assert uniqueness_pct([list(parse_response(text)) for text in CHIPS]) == uniqueness_pct(CHIPS)


# Limits

def test_uniformity_limits():
    # 16 chips hold 128 bits, so 60 % lies between 76 and 77 ones and 40 % between 51 and 52
    upper_out = uniformity_pct(from_counts([10, 10, 10, 10, 10, 9, 9, 9], 16))
    upper_in = uniformity_pct(from_counts([10, 10, 10, 10, 9, 9, 9, 9], 16))
    lower_in = uniformity_pct(from_counts([7, 7, 7, 7, 6, 6, 6, 6], 16))
    lower_out = uniformity_pct(from_counts([7, 7, 7, 6, 6, 6, 6, 6], 16))
    assert (upper_out, upper_in, lower_in, lower_out) == (60.15625, 59.375, 40.625, 39.84375)
    assert [balanced(figure) for figure in (upper_out, upper_in, lower_in, lower_out)] == [False, True, True, False]


def test_uniqueness_upper_limit():
    # 16 chips reach at most 53.3 %, so 4 chips are used: a bit with c ones adds c (4 - c) to the 6 pairs
    # 60 % of 48 pair bits is 28.8, so 29 (five bits of 2 ones, three of 1) is out and 28 is in
    outside = uniqueness_pct(from_counts([2, 2, 2, 2, 2, 1, 1, 1], 4))
    inside = uniqueness_pct(from_counts([2, 2, 2, 2, 1, 1, 1, 1], 4))
    assert outside == 2900 / 48
    assert inside == 2800 / 48
    assert not balanced(outside) and balanced(inside)


def test_uniqueness_lower_limit():
    # 16 chips, 120 pairs and 960 pair bits: 40 % is 384; a bit with c ones adds c (16 - c)
    # counts 8 x5, 7, 0, 0 give 5 x 64 + 63 = 383 (out)
    # counts 8 x3, 7, 6, 5, 1, 0 give 3 x 64 + 63 + 60 + 55 + 15 = 385 (in)
    outside = uniqueness_pct(from_counts([8, 8, 8, 8, 8, 7, 0, 0], 16))
    inside = uniqueness_pct(from_counts([8, 8, 8, 7, 6, 5, 1, 0], 16))
    assert outside == 38300 / 960
    assert inside == 38500 / 960
    assert not balanced(outside) and balanced(inside)


@pytest.mark.parametrize("ones, expected, inside", [(10, 62.5, False), (9, 56.25, True),
                                                     (7, 43.75, True), (6, 37.5, False)])
def test_bit_uniformity_limits(ones, expected, inside):
    # bit 3 is 1 on the given number of 16 chips, every other bit on 8
    figures = bit_uniformity_pct(from_counts([8, 8, 8, ones, 8, 8, 8, 8], 16))
    assert figures[3] == expected
    assert balanced(figures[3]) == inside
    assert figures[:3] + figures[4:] == [50.0] * 7


@pytest.mark.parametrize("flips, expected", [(6, 95.3125), (7, 94.53125)])
def test_reliability_limit(flips, expected):
    # 16 chips hold 128 bits, so 5 % is 6.4 flips: 6 flips are in, 7 are out
    nominal = from_counts([8, 3, 11, 5, 8, 14, 2, 9], 16)
    point = list(nominal)
    for index in range(flips):
        point[index] = flip(point[index], index % BITS)
    figure = reliability_pct(point, nominal)
    assert figure == expected
    assert (figure >= RELIABILITY_MIN) == (flips == 6)


@pytest.mark.parametrize("differ, expected", [(17, 26.5625), (15, 23.4375)])
def test_challenge_distance_limit(differ, expected):
    # 8 chips hold 64 bits, so 25 % is exactly 16 bits: 17 are in, 15 are out
    first = from_counts([4] * BITS, 8)
    second = list(first)
    for index in range(differ):
        chip = index % 8
        second[chip] = flip(second[chip], index // 8)
    figure = challenge_distance_pct(first, second)
    assert figure == expected
    assert (figure >= DISTANCE_MIN) == (differ == 17)


# Symmetry

def test_reliability_in_both_orders():
    # the point responses carry more ones than the nominal ones: 1 + 2 + 0 flips of 24 bits
    nominal = ["00000000", "00110000", "11111111"]
    point = ["00000001", "11110000", "11111111"]
    assert reliability_pct(point, nominal) == reliability_pct(nominal, point) == 87.5


def test_challenge_distance_in_both_orders():
    first = ["00000000", "10101010"]
    second = ["11100000", "10101011"]
    assert challenge_distance_pct(first, second) == challenge_distance_pct(second, first) == 25.0


# Bad input

BAD = [None, "", "0101010", "010101011", "0120x011", "0101 0101", (0, 1, 0, 1, 0, 1, 0), (0, 1, 0, 2, 0, 1, 0, 1),
       (0, 1, 0, 1.0, 0, 1, 0, 1), 7]


@pytest.mark.parametrize("text", [None, "", "0101010", "010101011", "0120x011", "0101 0101", 10101010])
def test_parse_rejects(text):
    with pytest.raises(MetricError):
        parse_response(text)


@pytest.mark.parametrize("response", BAD, ids=repr)
def test_bad_response_in_every_figure(response):
    good = "01010101"
    figures = [
        lambda: uniformity_pct([good, response]),
        lambda: uniqueness_pct([good, response]),
        lambda: bit_uniformity_pct([good, response]),
        lambda: reliability_pct([good, response], [good, good]),
        lambda: reliability_pct([good, good], [good, response]),
        lambda: challenge_distance_pct([good, response], [good, good]),
        lambda: challenge_distance_pct([good, good], [good, response]),
    ]
    for figure in figures:
        with pytest.raises(MetricError):
            figure()


def test_garbled_response_is_named():
    with pytest.raises(MetricError, match="chip 1: response '0120x011'"):
        uniformity_pct(["01010101", "0120x011"])


@pytest.mark.parametrize("responses", [None, [], "01010101"], ids=repr)
def test_missing_list(responses):
    for figure in (uniformity_pct, uniqueness_pct, bit_uniformity_pct):
        with pytest.raises(MetricError):
            figure(responses)
    for figure in (reliability_pct, challenge_distance_pct):
        with pytest.raises(MetricError):
            figure(responses, ["01010101"])
        with pytest.raises(MetricError):
            figure(["01010101"], responses)


@pytest.mark.parametrize("figure", [reliability_pct, challenge_distance_pct])
def test_unequal_lengths(figure):
    with pytest.raises(MetricError, match="paired by chip"):
        figure(["01010101", "11110000"], ["01010101"])
    with pytest.raises(MetricError, match="paired by chip"):
        figure(["01010101"], ["01010101", "11110000"])


def test_uniqueness_needs_two_chips():
    with pytest.raises(MetricError, match="at least 2 chips"):
        uniqueness_pct(["01010101"])
