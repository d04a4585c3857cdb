import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import prbs  # noqa: E402

# From b[n] = b[n-6] ^ b[n-7] with the register all ones, worked by hand
FIRST_BITS = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]


def mirrored_polynomial(count):
    """x^7 + x + 1 from the same seed, which a checker must tell apart."""
    register, bits = 0x7F, []
    for _ in range(count):
        bit = ((register >> 6) ^ register) & 1
        register = ((register << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def level_at(points, time, leg):
    times = [point[0] for point in points]
    for index in range(1, len(points)):
        if time <= times[index]:
            span = times[index] - times[index - 1]
            weight = (time - times[index - 1]) / span
            return points[index - 1][leg] + weight * (points[index][leg] - points[index - 1][leg])
    return points[-1][leg]


def differential(points, time):
    return level_at(points, time, 1) - level_at(points, time, 2)


# SEQUENCE
def test_first_bits():
    assert prbs.prbs7(16) == FIRST_BITS


def test_known_answer_rejects_mirrored_polynomial_and_reversed_order():
    assert mirrored_polynomial(16) != FIRST_BITS
    assert prbs.prbs7(16)[::-1] != FIRST_BITS


def test_period_and_balance():
    bits = prbs.prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert all(bits[:127] != bits[shift:shift + 127] for shift in range(1, 127))
    assert sum(bits[:127]) == 64


def test_recurrence():
    bits = prbs.prbs7(300)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 300))


def test_sequence_is_one_stream():
    bits = prbs.lane_bits(16, 130, 20)
    assert len(bits) == 16 + 130 + 20
    assert bits == prbs.prbs7(166)
    assert prbs.lane_bits(8, 127, 0) == bits[:135]


@pytest.mark.parametrize("arguments", [
    {"compared": -1}, {"compared": 126}, {"pipeline": -3}, {"preamble": 4}, {"compared": 127.0},
])
def test_sequence_rejects_bad_lengths(arguments):
    with pytest.raises(ValueError):
        prbs.lane_bits(**arguments)


@pytest.mark.parametrize("count, seed", [(-1, 0x7F), (5, 0), (5, 128), ("8", 0x7F)])
def test_generator_rejects_bad_arguments(count, seed):
    with pytest.raises(ValueError):
        prbs.prbs7(count, seed)


# PWL
def test_edges_are_centred_on_bit_boundaries():
    start = 2e-9
    bits = [1, 0, 0, 1, 1, 0]
    points = prbs.pwl_points(bits, start)
    for index in (1, 3, 5):
        boundary = start + index * 625e-12
        assert differential(points, boundary) == pytest.approx(0.0, abs=1e-9)
        assert differential(points, boundary - 30e-12) * differential(points, boundary + 30e-12) < 0.0
    # 10 to 90 % of a full swing in 60 ps
    boundary = start + 625e-12
    assert differential(points, boundary - 30e-12) == pytest.approx(0.8 * 0.4, rel=1e-6)
    assert differential(points, boundary + 30e-12) == pytest.approx(-0.8 * 0.4, rel=1e-6)


def test_levels_and_sign():
    start = 1e-9
    bits = [1, 1, 0, 1, 0, 0]
    points = prbs.pwl_points(bits, start, common_mode=0.9)
    for index, bit in enumerate(bits):
        middle = start + (index + 0.5) * 625e-12
        assert differential(points, middle) == pytest.approx(0.4 if bit else -0.4, abs=1e-12)
        assert level_at(points, middle, 1) + level_at(points, middle, 2) == pytest.approx(1.8, abs=1e-12)


def test_zero_differential_before_the_first_bit():
    start = 3e-9
    points = prbs.pwl_points([0, 1], start, common_mode=0.5)
    assert points[0] == (0.0, 0.5, 0.5)
    for time in (0.0, 1e-9, start - 38e-12):
        assert differential(points, time) == pytest.approx(0.0, abs=1e-12)
    assert differential(points, start) == pytest.approx(-0.2, abs=1e-12)
    assert points[-1][0] == pytest.approx(start + 2 * 625e-12)


def test_source_lines():
    lines = prbs.pwl_lines([1, 0], 1e-9)
    assert lines[0] == "vemfp emfp 0 pwl("
    assert lines[1] == "+ 0 0 9.625e-10 0 1.0375e-09 0.2 1.5875e-09 0.2"
    assert lines[2] == "+ 1.6625e-09 -0.2 2.25e-09 -0.2 )"
    assert lines[3] == "vemfn emfn 0 pwl("
    assert lines[4] == "+ 0 0 9.625e-10 0 1.0375e-09 -0.2 1.5875e-09 -0.2"
    assert len(lines) == 6


def test_transmitter_lines():
    lines = prbs.transmitter_lines([1, 0], 1e-9, 625e-12, "padp", "padn", channel="channel_18db")
    assert lines[0].startswith(".include ") and lines[0].endswith("channel/transmitter.spice")
    assert lines[1:7] == prbs.pwl_lines([1, 0], 1e-9)
    assert lines[7:] == ["xtransmitter emfp emfn linep linen transmitter",
                         "xchannel linep linen padp padn channel_18db"]


@pytest.mark.parametrize("bits, start", [
    ([], 1e-9), ([0, 2, 1], 1e-9), ([1, -1], 1e-9), ([0.5], 1e-9), ([True, False], 1e-9), ([1, 0], 0.0),
])
def test_pwl_rejects_bad_input(bits, start):
    with pytest.raises(ValueError):
        prbs.pwl_points(bits, start)


def test_pwl_rejects_bad_options():
    with pytest.raises(ValueError):
        prbs.pwl_points([1], 1e-9, swing=-0.2)
    with pytest.raises(ValueError):
        prbs.pwl_points([1], 1e-9, unit_interval=50e-12)
