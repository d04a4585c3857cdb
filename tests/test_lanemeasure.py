import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import lanemeasure as measure  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# CROSSINGS
def test_crossing_of_a_ramp_is_interpolated():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 0.0, 1.8, 1.8]
    assert measure.crossings(times, values, 0.9) == pytest.approx([1.5])
    assert measure.crossings(times, values, 0.9, rising=False) == []


def test_falling_edge_is_not_taken_for_rising():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.8, 1.8, 0.0, 0.0]
    assert measure.crossings(times, values, 0.9, rising=True) == pytest.approx([0.5])
    assert measure.crossings(times, values, 0.9, rising=False) == pytest.approx([2.5])


def test_sample_interpolates_and_refuses_outside():
    times = [0.0, 1.0, 2.0]
    values = [0.0, 2.0, 0.0]
    assert measure.sample(times, values, [0.25, 1.5]) == pytest.approx([0.5, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.sample(times, values, [2.5])


# ALIGNMENT
def test_align_finds_the_latency_and_counts_errors():
    sent = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0]
    received = [0, 0, 0] + sent
    assert measure.align(sent, received, 2, 10) == (5, 0)
    received[5 + 4] ^= 1
    assert measure.align(sent, received, 2, 10) == (5, 1)


def test_align_does_not_accept_inverted_data_as_clean():
    sent = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0]
    inverted = [1 - bit for bit in sent]
    _, errors = measure.align(sent, inverted, 0, len(sent))
    assert errors > 0


def test_align_refuses_garbled_bits():
    with pytest.raises(measure.MeasureError):
        measure.align([1, 0, 2], [1, 0, 1], 0, 3)
    with pytest.raises(measure.MeasureError):
        measure.align([1, 0, 1], [], 0, 3)
    with pytest.raises(measure.MeasureError):
        measure.align([1, 0, 1], [1, 0, 1], 2, 3)


def test_words_keep_bit_zero_first():
    assert measure.words_to_bits([[1, 0, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, 0, 1]]) == [1] + [0] * 14 + [1]


# EYE
def test_eye_height_known_answer():
    samples = [0.20, -0.15, 0.12, -0.18, 0.30]
    bits = [1, 0, 1, 0, 1]
    assert measure.eye_height(samples, bits) == pytest.approx(0.12 - (-0.15))


def test_eye_height_worst_in_either_order():
    forward = measure.eye_height([0.1, 0.3, -0.2, -0.05], [1, 1, 0, 0])
    backward = measure.eye_height([0.3, 0.1, -0.05, -0.2], [1, 1, 0, 0])
    assert forward == pytest.approx(0.15) and backward == pytest.approx(0.15)


def test_eye_height_goes_negative_for_a_swapped_sign():
    assert measure.eye_height([-0.1, 0.1], [1, 0]) == pytest.approx(-0.2)


def test_eye_height_needs_both_levels():
    with pytest.raises(measure.MeasureError):
        measure.eye_height([0.1, 0.2], [1, 1])
    with pytest.raises(measure.MeasureError):
        measure.eye_height([0.1], [1, 0])


# ENERGY
def test_energy_of_a_constant_current():
    times = [0.0, 1e-9, 2e-9]
    current = [10e-3, 10e-3, 10e-3]
    joules = measure.energy_per_bit(times, current, 1.8, 0.0, 2e-9, 1.6e9)
    assert joules == pytest.approx(10e-3 * 1.8 / 1.6e9)


def test_energy_window_is_respected():
    times = [0.0, 1e-9, 2e-9, 3e-9]
    current = [0.0, 0.0, 20e-3, 20e-3]
    assert measure.energy_per_bit(times, current, 1.0, 2e-9, 3e-9, 1e9) == pytest.approx(20e-3 / 1e9)
    assert measure.energy_per_bit(times, current, 1.0, 0.0, 1e-9, 1e9) == pytest.approx(0.0)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(times, current, 1.0, 0.0, 4e-9, 1e9)


# WAVEFORM FILES
def test_wrdata_reads_named_columns():
    wave = measure.read_wrdata(CASES / "wrdata_small.dat", ["v(a)", "supply_current"])
    assert wave["time"] == [0.0, 1e-12, 2e-12]
    assert wave["v(a)"] == [0.0, 0.9, 1.8]
    assert wave["supply_current"] == [0.01, 0.011, 0.012]


def test_wrdata_keeps_the_later_of_two_equal_times():
    wave = measure.read_wrdata(CASES / "wrdata_repeated_time.dat", ["v(a)"])
    assert wave["time"] == [0.0, 1e-12, 2e-12]
    assert wave["v(a)"] == [0.0, 1.0, 1.8]


@pytest.mark.parametrize("name", ["wrdata_backwards.dat", "wrdata_short_row.dat", "wrdata_text.dat", "wrdata_no_header.dat", "missing.dat"])
def test_wrdata_refuses_garbled_files(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / name, ["v(a)"])


def test_wrdata_refuses_a_missing_column():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "wrdata_small.dat", ["v(b)"])


# CURSORS
def _prbs(count):
    state, out = 0x7F, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return out


def test_cursors_known_answer():
    bits = _prbs(127)
    truth = {-1: 0.007, 0: 0.166, 1: 0.021, 2: -0.015, 3: -0.006}
    samples = []
    for index in range(len(bits)):
        level = 0.01
        for k, h in truth.items():
            if 0 <= index - k < len(bits):
                level += h * (2 * bits[index - k] - 1)
        samples.append(level)
    found = measure.cursors(samples, bits)
    for k, h in truth.items():
        assert found[k] == pytest.approx(h, abs=1e-9)
    assert found["offset"] == pytest.approx(0.01, abs=1e-9)


def test_cursors_refuse_a_constant_pattern():
    with pytest.raises(measure.MeasureError):
        measure.cursors([0.1] * 60, [1] * 60)
