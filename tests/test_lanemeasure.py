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


def _bit_wave(bits, shifts, ramp=0.2):
    """NRZ of +-1 V with one UI of 1 s, each boundary k moved by shifts[k] and ramped over ramp."""
    times, values = [0.0], [2.0 * bits[0] - 1]
    for k in range(1, len(bits)):
        level = 2.0 * bits[k] - 1
        edge = k + shifts[k]
        times += [edge - ramp / 2, edge + ramp / 2]
        values += [values[-1], level]
    times.append(float(len(bits)))
    values.append(values[-1])
    return times, values


def test_eye_width_known_answer():
    # Boundaries 0.1 late and 0.05 early at worst, so the opening is 1 - 0.1 - 0.05 UI wide
    bits = [0, 1, 0, 0, 1, 1, 0, 1, 0, 0]
    shifts = [0.0, 0.1, -0.05, 0.0, 0.02, 0.0, -0.03, 0.0, 0.06, 0.0]
    times, values = _bit_wave(bits, shifts)
    instants = [k + 0.5 for k in range(1, len(bits) - 1)]
    assert measure.eye_width(times, values, instants, 0.0, 1.0) == pytest.approx(0.85)
    # At 0.5 V the 0.2 UI ramps over 2 V cross 0.05 UI later on rises and earlier on falls
    assert measure.eye_width(times, values, instants, 0.5, 1.0) == pytest.approx(0.75)


def test_eye_width_in_either_order_of_the_worst_edges():
    bits = [0, 1, 0, 1, 0, 1, 0, 1]
    # The late boundary bounds the left side and the early one the right, in either order
    first = _bit_wave(bits, [0.0, 0.0, 0.1, 0.0, 0.0, -0.05, 0.0, 0.0])
    second = _bit_wave(bits, [0.0, 0.0, -0.05, 0.0, 0.0, 0.1, 0.0, 0.0])
    instants = [k + 0.5 for k in range(1, len(bits) - 1)]
    assert measure.eye_width(*first, instants, 0.0, 1.0) == pytest.approx(0.85)
    assert measure.eye_width(*second, instants, 0.0, 1.0) == pytest.approx(0.85)


def test_eye_width_refuses_a_missing_or_unbounded_eye():
    times, values = _bit_wave([0, 1, 0, 1], [0.0] * 4)
    with pytest.raises(measure.MeasureError):
        measure.eye_width(times, values, [], 0.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.eye_width(times, values, [3.5], 0.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.eye_width(times, [1.0] * len(times), [1.5, 2.5], 0.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.eye_width(times, values[:-1], [1.5, 2.5], 0.0, 1.0)


def test_interleaved_takes_each_bits_summer_around_its_instant():
    times = [0.5, 1.4, 1.6, 2.4, 2.6, 3.6, 4.6]
    even, odd = [1.0] * 7, [-1.0] * 7
    instants = [1.0, 2.0, 3.0, 4.0]
    assert measure.interleaved(times, even, odd, instants) == [1, 1, -1, -1, 1, -1, -1]
    assert measure.interleaved(times, odd, even, instants) == [-1, -1, 1, 1, -1, 1, 1]
    # An odd instant 0.2 early moves both of its changes 0.1 earlier
    assert measure.interleaved(times, even, odd, [1.0, 1.8, 3.0, 4.0]) == [1, -1, -1, 1, 1, -1, -1]
    with pytest.raises(measure.MeasureError):
        measure.interleaved(times, even, odd[:-1], instants)
    with pytest.raises(measure.MeasureError):
        measure.interleaved(times, even, odd, [1.0, 3.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.interleaved(times, even, odd, [])


def test_worst_error_of_two_summers_in_either_order():
    reference = {"even": 0.300, "odd": 0.200}
    assert measure.worst_error_pct({"even": 0.270, "odd": 0.230}, reference) == pytest.approx(15.0)
    assert measure.worst_error_pct({"even": 0.230, "odd": 0.270}, {"even": 0.200, "odd": 0.300}) == pytest.approx(15.0)
    assert measure.worst_error_pct({"even": 0.600, "odd": 0.200}, reference) == pytest.approx(100.0)
    with pytest.raises(measure.MeasureError):
        measure.worst_error_pct({"even": 0.3}, reference)
    with pytest.raises(measure.MeasureError):
        measure.worst_error_pct({"even": 0.3, "odd": 0.2}, {"even": 0.3, "odd": -0.1})
    with pytest.raises(measure.MeasureError):
        measure.worst_error_pct({"even": math.nan, "odd": 0.2}, reference)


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


# BLOCK RUNS
def test_code_table_orders_codes_and_refuses_gaps_and_repeats():
    assert measure.code_table([1, -1, 0], [0.3, 0.1, 0.2], 1) == [0.1, 0.2, 0.3]
    with pytest.raises(measure.MeasureError):
        measure.code_table([1, 0], [0.3, 0.2], 1)
    with pytest.raises(measure.MeasureError):
        measure.code_table([1, 0, 0, -1], [0.3, 0.2, 0.2, 0.1], 1)
    with pytest.raises(measure.MeasureError):
        measure.code_table([1, 0.5, -1], [0.3, 0.2, 0.1], 1)


def test_interpolated_table_is_linear_between_measured_codes():
    assert measure.interpolated_table([-4, 0, 4, 1], [-0.8, 0.0, 1.2, 0.1], 4) == pytest.approx(
        [-0.8, -0.6, -0.4, -0.2, 0.0, 0.1, 0.466667, 0.833333, 1.2], abs=1e-6)
    assert measure.interpolated_table([4, 1, 0, -4], [-1.2, -0.1, 0.0, 0.8], 4) == pytest.approx(
        [0.8, 0.6, 0.4, 0.2, 0.0, -0.1, -0.466667, -0.833333, -1.2], abs=1e-6)


@pytest.mark.parametrize("codes, values", [([-1, 1], [0.0, 0.2]), ([-1, 0, 1, 0], [0.0, 0.1, 0.2, 0.1]),
                                           ([-1, 0.5, 1], [0.0, 0.1, 0.2]), ([-1, 0, 1], [0.0, 0.3, 0.2]),
                                           ([-1, 0, 1], [0.0, 0.1])])
def test_interpolated_table_refuses_gaps_repeats_and_steps_back(codes, values):
    with pytest.raises((measure.MeasureError, ValueError)):
        measure.interpolated_table(codes, values, 1)


def test_quiet_record_removes_the_rest_run_and_the_level_at_rest():
    # The rest run carries a code change (a ramp from 0.5 to 0.7 V); the pulse run has it too.
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    quiet = [0.5, 0.6, 0.7, 0.7, 0.7]
    run = [0.5, 0.6, 1.1, 0.9, 0.7]
    assert measure.quiet_record((times, run), (times, quiet), 1.0, [1.0, 2.0, 3.0, 3.5]) == \
        pytest.approx([0.0, 0.4, 0.2, 0.1])
    # On its own time points the rest run is interpolated
    shifted = ([0.0, 0.5, 4.0], [0.5, 0.55, 0.9])
    assert measure.quiet_record((times, run), shifted, 0.0, [2.0]) == pytest.approx([1.1 - 0.7 - 0.0])
    with pytest.raises(measure.MeasureError):
        measure.quiet_record((times, run), (times, quiet), 0.0, [5.0])
    with pytest.raises(measure.MeasureError):
        measure.quiet_record((times, run), (times, quiet), 0.0, [])


def test_step_to_pulse_takes_the_step_less_itself_one_ui_later():
    # A step that rises over two samples to 1, two samples ahead of it, a UI of three samples
    step = [0.0, 0.0, 0.5, 1.0, 1.0, 1.0, 1.0, 1.0]
    assert measure.step_to_pulse(step, 2, 3, 0.4) == pytest.approx([0.2, 0.4, 0.4, 0.2, 0.0, 0.0])
    with pytest.raises(measure.MeasureError):
        measure.step_to_pulse(step, 8, 3, 0.4)
    with pytest.raises(measure.MeasureError):
        measure.step_to_pulse(step, 2, 0, 0.4)


def _pole_step(count, tau_samples, delay_samples=0, gain=1.0):
    return [0.0 if n < delay_samples else gain * (1 - math.exp(-(n - delay_samples) / tau_samples)) for n in range(count)]


@pytest.mark.parametrize("gain", [1.8, 0.6])
def test_pad_referred_pulse_of_a_known_gain_and_delay(gain):
    # The pad is a 20 ps pole behind the source; the summer is the pad times gain, 100 ps later.
    # The 1 V rectangle at the pads must come out as gain for one UI after 100 ps. A guard well
    # above the pole keeps the roll-off's ripple within the tolerance.
    count = 1200
    pad = _pole_step(count, 4, delay_samples=20)
    summer = _pole_step(count, 4, delay_samples=40, gain=gain)
    pulse = measure.pad_referred_pulse(summer, pad, 5.0, 625.0, (20.0, 40.0), 20)
    assert len(pulse) == count
    assert pulse[20 + 20 + 62] == pytest.approx(gain, rel=0.01)
    assert pulse[20 + 20 + 125 + 62] == pytest.approx(0.0, abs=0.01 * gain)
    assert max(abs(value) for value in pulse[:30]) < 0.01 * gain
    assert (pulse[39] + pulse[40]) / 2 == pytest.approx(gain / 2, rel=0.02)
    assert sum(pulse) * 5.0 / 625.0 == pytest.approx(gain, rel=0.01)


def test_pad_referred_pulse_undoes_the_pad_pole():
    # Summer and pad share a slow 300 ps pole of the source, so the pad-referred pulse is a clean
    # rectangle of gain 1.2 with no trace of that pole a UI on.
    count = 1600
    pad = _pole_step(count, 60)
    summer = [1.2 * value for value in pad]
    pulse = measure.pad_referred_pulse(summer, pad, 5.0, 625.0, (6.0, 10.0), 20)
    assert pulse[20 + 62] == pytest.approx(1.2, rel=0.01)
    assert abs(pulse[20 + 125 + 60]) < 0.012


def test_pad_referred_pulse_refuses_garbled_records():
    pad = _pole_step(400, 4)
    with pytest.raises(measure.MeasureError):
        measure.pad_referred_pulse(pad[:-1], pad, 5.0, 625.0, (6.0, 10.0), 20)
    with pytest.raises(measure.MeasureError):
        measure.pad_referred_pulse(pad[:-1] + [math.nan], pad, 5.0, 625.0, (6.0, 10.0), 20)
    with pytest.raises(measure.MeasureError):
        measure.pad_referred_pulse(pad, [0.0] * 400, 5.0, 625.0, (6.0, 10.0), 20)
    with pytest.raises(measure.MeasureError):
        measure.pad_referred_pulse(pad, pad, 5.0, 625.0, (10.0, 6.0), 20)
    with pytest.raises(measure.MeasureError):
        measure.pad_referred_pulse(pad, pad, 5.0, 626.0, (6.0, 10.0), 20)
    with pytest.raises(measure.MeasureError):
        measure.pad_referred_pulse(pad, pad, 5.0, 625.0, (6.0, 10.0), 400)
    # A pad that returns to zero holds no step to divide by
    with pytest.raises(measure.MeasureError):
        measure.pad_referred_pulse(pad, [value * (n < 100) for n, value in enumerate(pad)], 5.0, 625.0, (6.0, 10.0), 20)


def test_half_step_time_in_both_directions():
    times = [0.0, 1.0, 2.0, 3.0]
    assert measure.half_step_time(times, [0.0, 0.0, 0.4, 0.4]) == pytest.approx(1.5)
    assert measure.half_step_time(times, [0.4, 0.4, 0.0, 0.0]) == pytest.approx(1.5)
    with pytest.raises(measure.MeasureError):
        measure.half_step_time(times, [0.2, 0.2, 0.2, 0.2])


def test_rise_delay_of_a_pulse():
    pulse = [0.0, 0.0, 0.05, 0.1, 0.05, 0.0]
    assert measure.rise_delay_ps(pulse, 5.0) == pytest.approx(10.0)
    with pytest.raises(measure.MeasureError):
        measure.rise_delay_ps([0.0, -0.1, 0.0], 5.0)


def test_frontend_gain_of_a_rectangular_pulse():
    # A one-UI rectangle of 0.24 V from an EMF bit of 0.8 V is a step of 0.48 V, a gain of 0.6.
    pulse = [0.24] * 125 + [0.0] * 50
    assert measure.frontend_gain(pulse, 5.0, 625.0, 0.8) == pytest.approx(0.6)
    with pytest.raises(measure.MeasureError):
        measure.frontend_gain([-x for x in pulse], 5.0, 625.0, 0.8)


def test_switching_level_between_the_last_zero_and_the_first_one():
    levels = [-0.003, -0.002, -0.001, 0.0, 0.001, 0.002]
    assert measure.switching_level(levels, [0, 0, 0, 1, 1, 1]) == pytest.approx(-0.0005)
    assert measure.switching_level(levels[::-1], [1, 1, 1, 0, 0, 0]) == pytest.approx(-0.0005)
    with pytest.raises(measure.MeasureError):
        measure.switching_level(levels, [1, 1, 1, 0, 0, 0])
    with pytest.raises(measure.MeasureError):
        measure.switching_level(levels, [1] * 6)


def test_switching_level_outvotes_one_disturbed_decision():
    levels = [0.001 * k for k in range(-8, 9)]
    decisions = [int(level > 0.0025) for level in levels]
    decisions[3] = 1
    assert measure.switching_level(levels, decisions) == pytest.approx(0.0025)
    assert measure.switching_level(levels[::-1], decisions[::-1]) == pytest.approx(0.0025)


def test_aperture_of_a_boxcar_window():
    # A 40 ps window: the 7:1 step must come 15 ps earlier, or later when it ends far away.
    assert measure.aperture_ps(100.0, 85.0, 7, earlier=True) == pytest.approx(40.0)
    assert measure.aperture_ps(100.0, 115.0, 7, earlier=False) == pytest.approx(40.0)
    # Weight after the crossing, either way round: no boxcar fits, so no aperture.
    assert measure.aperture_ps(100.0, 101.0, 7, earlier=True) == pytest.approx(0.0)
    assert measure.aperture_ps(100.0, 147.5, 7, earlier=True) == pytest.approx(0.0)
    assert measure.aperture_ps(100.0, 85.0, 7, earlier=False) == pytest.approx(0.0)


def test_instants_cover_the_run_from_any_reference():
    assert measure.instants(2.6, 1.0, 3.0) == pytest.approx([0.6, 1.6, 2.6])
    assert measure.instants(-0.4, 1.0, 2.0) == pytest.approx([0.6, 1.6])


def test_settled_fraction_with_either_sign_of_step():
    assert measure.settled_fraction(0.0, 0.09, 0.1) == pytest.approx(0.9)
    assert measure.settled_fraction(0.1, 0.01, 0.0) == pytest.approx(0.9)
    with pytest.raises(measure.MeasureError):
        measure.settled_fraction(0.1, 0.1, 0.1)


def _words(stream, shift, count):
    received = [0] * shift + stream
    return [received[8 * w:8 * w + 8] for w in range(count)]


def test_deserialiser_delay_known_answer():
    bits = _prbs(60)[20:44]
    sampled = [1e-9 + k * 625e-12 for k in range(len(bits))]
    words = _words(bits, 6, 3)
    edges = [1e-9 + (8 * w - 6) * 625e-12 + 3.1e-9 for w in range(3)]
    assert measure.deserialiser_delay(bits, words, edges, sampled) == pytest.approx(3.1e-9)


def test_deserialiser_delay_refuses_an_odd_bit_in_data0_and_no_match():
    bits = _prbs(60)[20:44]
    sampled = [k * 625e-12 for k in range(len(bits))]
    edges = [w * 5e-9 for w in range(3)]
    with pytest.raises(measure.MeasureError):
        measure.deserialiser_delay(bits, _words(bits, 5, 3), edges, sampled)
    with pytest.raises(measure.MeasureError):
        measure.deserialiser_delay(bits, _words([1 - b for b in bits], 6, 3), edges, sampled)


# BENCH CLOCK AND EYE CENTRE
def test_bench_clock_delay_is_the_instant_less_the_path():
    assert measure.bench_clock_delay_ps(900.0, 450.0, 625.0) == pytest.approx(450.0)
    assert measure.bench_clock_delay_ps(300.0, 450.0, 625.0) == pytest.approx(1100.0)
    assert measure.bench_clock_delay_ps(450.0, 300.0, 625.0) == pytest.approx(150.0)


def test_eye_opening_from_either_side_of_the_switching_level():
    assert measure.eye_opening([0.10, -0.05], [1, 0], 0.02) == pytest.approx(0.07)
    assert measure.eye_opening([0.10, -0.09], [1, 0], 0.02) == pytest.approx(0.08)
    assert measure.eye_opening([-0.10, 0.05], [1, 0], 0.0) < 0


def test_eye_centre_of_an_unequal_triangle():
    shifts = [float(s) for s in range(-10, 11)]
    openings = [min(s + 6.0, 3.0 - 0.5 * s) for s in shifts]  # edges at -6 and +6
    assert measure.eye_centre(shifts, openings) == pytest.approx(0.0)
    mirrored = [min(-s + 6.0, 3.0 + 0.5 * s) for s in shifts]
    assert measure.eye_centre(shifts, mirrored) == pytest.approx(0.0)
    shifted = [min(s + 2.0, 8.0 - s) for s in shifts]  # edges at -2 and +8
    assert measure.eye_centre(shifts, shifted) == pytest.approx(3.0)


def test_eye_centre_fails_when_shut_or_open_to_the_end():
    shifts = [0.0, 1.0, 2.0]
    with pytest.raises(measure.MeasureError):
        measure.eye_centre(shifts, [-1.0, -0.5, -1.0])
    with pytest.raises(measure.MeasureError):
        measure.eye_centre(shifts, [1.0, 2.0, -1.0])


# PARAMETER FILE
def test_parameter_file_reads_scalars_and_tables(tmp_path):
    lines = ["# generated", "corner tt", "clock_path_even_ps 410.5", "clock_path_odd_ps 415", "aperture_ps 30",
             "pad_delay_ps 1200", "deserialiser_ps 5000", "tap_settle 1 0.95", "pulse even 0 0.1 0.2",
             "offset data_even 0.001", "offset data_odd -0.002",
             "threshold data_even " + " ".join(str(0.004 * c) for c in range(-127, 128)),
             "threshold data_odd " + " ".join(str(0.004 * c) for c in range(-127, 128)),
             "error_switching error_even 0 0.003", "error_switching error_even 20 0.083",
             "error_switching error_even 60 0.243", "error_switching error_odd 0 -0.001",
             "error_switching error_odd 30 0.119", "error_switching error_odd 50 0.199"]
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    found = measure.read_parameters(path)
    assert found["error_switching"]["error_even"] == {0: 0.003, 20: 0.083, 60: 0.243}
    assert found["error_switching"]["error_odd"][50] == pytest.approx(0.199)
    assert found["clock_path_even_ps"] == pytest.approx(410.5)
    assert found["threshold"]["data_odd"][127 + 10] == pytest.approx(0.04)
    assert found["offset"]["data_odd"] == pytest.approx(-0.002)
    assert found["tap_settle"][1] == pytest.approx(0.95)


def test_parameter_file_refuses_missing_and_garbled_records(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("corner tt\nclock_path_even_ps 410\n")
    with pytest.raises(measure.MeasureError):
        measure.read_parameters(path)
    path.write_text("corner tt\nclock_path_even_ps four\n")
    with pytest.raises(measure.MeasureError):
        measure.read_parameters(path)
    with pytest.raises(measure.MeasureError):
        measure.read_parameters(tmp_path / "missing.txt")


# STEP CHECK
def test_largest_difference_either_order_and_sign():
    assert measure.largest_difference([0.1, 0.2, -0.3], [0.1, 0.25, -0.29]) == pytest.approx(0.05)
    assert measure.largest_difference([0.1, 0.25, -0.29], [0.1, 0.2, -0.3]) == pytest.approx(0.05)
    with pytest.raises(measure.MeasureError):
        measure.largest_difference([0.1], [0.1, 0.2])


def test_sample_files_refuse_text_and_absence(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("0.1\n-0.2\n")
    assert measure.read_samples(path) == [0.1, -0.2]
    path.write_text("0.1\nmany\n")
    with pytest.raises(measure.MeasureError):
        measure.read_samples(path)
    with pytest.raises(measure.MeasureError):
        measure.read_samples(tmp_path / "missing.txt")


def test_parameter_file_refuses_missing_repeated_or_garbled_error_switching(tmp_path):
    base = ["corner tt", "clock_path_even_ps 410", "clock_path_odd_ps 415", "aperture_ps 30", "pad_delay_ps 1200",
            "deserialiser_ps 5000", "offset data_even 0.001", "offset data_odd -0.002",
            "threshold data_even " + " ".join(str(0.004 * c) for c in range(-127, 128)),
            "threshold data_odd " + " ".join(str(0.004 * c) for c in range(-127, 128))]
    full = [f"error_switching {slicer} {code} {0.004 * code:.6g}" for slicer in ("error_even", "error_odd")
            for code in (0, 20, 60)]
    path = tmp_path / "params.txt"
    path.write_text("\n".join(base + full) + "\n")
    measure.read_parameters(path)
    cases = [[line for line in full if "error_odd" not in line],
             [line for line in full if line != "error_switching error_even 0 0"],
             [line for line in full if line != "error_switching error_odd 60 0.24"],
             full + ["error_switching error_even 20 0.081"],
             full + ["error_switching error_even 30 many"],
             full + ["error_switching error_even 30 nan"],
             full + ["error_switching error_even 30"]]
    for lines in cases:
        path.write_text("\n".join(base + lines) + "\n")
        with pytest.raises(measure.MeasureError):
            measure.read_parameters(path)


# ERROR SLICERS
def test_error_switching_level_is_linear_between_measured_codes():
    measured = {0: 0.003, 20: 0.083, 60: 0.203}
    assert measure.error_switching_level(measured, 20) == pytest.approx(0.083)
    assert measure.error_switching_level(measured, 10) == pytest.approx(0.043)
    assert measure.error_switching_level(measured, 40) == pytest.approx(0.143)
    assert measure.error_switching_level({60: 0.203, 0: 0.003, 20: 0.083}, 40) == pytest.approx(0.143)


def test_error_switching_level_follows_the_table_beyond_the_measured_codes():
    measured = {0: 0.003, 20: 0.083, 60: 0.203}
    table = [0.005 * code for code in range(-127, 128)]
    assert measure.error_switching_level(measured, 70, table) == pytest.approx(0.203 + 0.05)
    assert measure.error_switching_level(measured, -10, table) == pytest.approx(0.003 - 0.05)
    with pytest.raises(measure.MeasureError):
        measure.error_switching_level(measured, 70)
    with pytest.raises(measure.MeasureError):
        measure.error_switching_level(measured, 70, table[:-1])
    with pytest.raises(measure.MeasureError):
        measure.error_switching_level(measured, 12.5, table)
    with pytest.raises(measure.MeasureError):
        measure.error_switching_level({0: 0.003}, 0, table)


def _error_case():
    """Summer samples of 12 bits from bit 4 on, error bits that agree with them, levels 40 and 20 mV."""
    samples = [0.100, 0.0255, -0.2, 0.060, 0.030, 0.010, 0.150, -0.05, 0.041, 0.100, 0.030, 0.200]
    levels = (0.040, 0.020)
    decisions = [int(value > levels[(4 + index) % 2]) for index, value in enumerate(samples)]
    return samples, [1, 0, 1] + decisions + [0, 1], levels


def test_error_words_agree_with_the_summer_and_levels():
    samples, received, levels = _error_case()
    assert measure.error_word_mismatches(samples, received, 3, 4, levels) == 0


def test_error_words_count_a_flipped_bit():
    samples, received, levels = _error_case()
    received[3 + 0] ^= 1
    assert measure.error_word_mismatches(samples, received, 3, 4, levels) == 1
    received[3 + 2] ^= 1
    assert measure.error_word_mismatches(samples, received, 3, 4, levels) == 2


def test_error_words_leave_out_samples_within_the_margin():
    samples, received, levels = _error_case()
    # Sample 8 is 41 mV against the even level of 40 mV; sample 1 is 25.5 mV against the odd 20 mV
    received[3 + 8] ^= 1
    assert measure.error_word_mismatches(samples, received, 3, 4, levels) == 0
    received[3 + 1] ^= 1
    assert measure.error_word_mismatches(samples, received, 3, 4, levels) == 1
    assert measure.error_word_mismatches(samples, received, 3, 4, levels, margin=6e-3) == 0


def test_error_words_catch_swapped_halves():
    samples, received, levels = _error_case()
    body = received[3:15]
    swapped = received[:3] + [body[index ^ 1] for index in range(len(body))] + received[15:]
    assert measure.error_word_mismatches(samples, swapped, 3, 4, levels) > 0
    assert measure.error_word_mismatches(samples, received, 3, 4, levels[::-1]) > 0
    # The same stream one bit off, as a slip of the error words against the data words
    assert measure.error_word_mismatches(samples, received, 2, 4, levels) > 0


def test_error_words_refuse_garbled_or_short_input():
    samples, received, levels = _error_case()
    with pytest.raises(measure.MeasureError):
        measure.error_word_mismatches(samples, received[:10], 3, 4, levels)
    with pytest.raises(measure.MeasureError):
        measure.error_word_mismatches(samples, received[:5] + [2] + received[6:], 3, 4, levels)
    with pytest.raises(measure.MeasureError):
        measure.error_word_mismatches(samples, received, 3, 4, (0.04,))
    with pytest.raises(measure.MeasureError):
        measure.error_word_mismatches(samples[:3] + [math.nan] + samples[4:], received, 3, 4, levels)
    with pytest.raises(measure.MeasureError):
        measure.error_word_mismatches([], received, 3, 4, levels)


# LATENCY
def test_pad_arrival_of_a_ramp_in_either_direction():
    times = [n * 10e-12 for n in range(400)]
    rising = [0.0 if t < 1.8e-9 else min(0.2, 0.2 * (t - 1.8e-9) / 200e-12) for t in times]
    assert measure.pad_arrival(times, rising, 0.0, 3e-9) == pytest.approx(1.9e-9)
    falling = [-value for value in rising]
    assert measure.pad_arrival(times, falling, 0.0, 3e-9) == pytest.approx(1.9e-9)
    with pytest.raises(measure.MeasureError):
        measure.pad_arrival(times, rising, 0.0, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.pad_arrival(times, rising, 5e-9, 6e-9)


def _held_words(slip=0):
    """Edges of 8-bit words whose data0 bit reaches the pads 3000 ps before its edge, for bits from 16
    on received at offset 21, and one bit later along the whole stream for a slip of 1."""
    ui = 625e-12
    pad_first = 1.8e-9
    offset = 21 + slip
    edges = []
    for word in range(30):
        bit = 8 * word - 21 + 16
        edges.append(pad_first + bit * ui + 3000e-12)
    return pad_first, ui, edges, offset


def test_lane_pad_to_word_known_answer():
    pad_first, ui, edges, offset = _held_words()
    assert measure.lane_pad_to_word(pad_first, ui, edges, offset, 16, 127) == pytest.approx(3000e-12)


@pytest.mark.parametrize("slip, bits", [(1, 1), (-1, 1), (2, 2), (0, 0)])
def test_a_slip_of_the_stream_reads_as_whole_bits(slip, bits):
    pad_first, ui, edges, offset = _held_words(slip)
    lane_ps = 1e12 * measure.lane_pad_to_word(pad_first, ui, edges, offset, 16, 127)
    model_ps = measure.model_pad_to_word_ps(2100.0, 1800.0, 2700.0)
    assert model_ps == pytest.approx(3000.0)
    assert measure.latency_difference_bits(lane_ps, model_ps, 625.0) == bits


def test_latency_difference_rounds_to_the_nearest_bit():
    assert measure.latency_difference_bits(3000.0 + 300.0, 3000.0, 625.0) == 0
    assert measure.latency_difference_bits(3000.0 - 330.0, 3000.0, 625.0) == 1
    assert measure.latency_difference_bits(3000.0 - 290.0, 3000.0, 625.0) == 0
    with pytest.raises(measure.MeasureError):
        measure.latency_difference_bits(math.nan, 3000.0, 625.0)


def test_lane_pad_to_word_refuses_uneven_or_missing_words():
    pad_first, ui, edges, offset = _held_words()
    uneven = edges[:10] + [edges[10] + 100e-12] + edges[11:]
    with pytest.raises(measure.MeasureError):
        measure.lane_pad_to_word(pad_first, ui, uneven, offset, 16, 127)
    with pytest.raises(measure.MeasureError):
        measure.lane_pad_to_word(pad_first, ui, edges[:2], offset, 16, 7)
    with pytest.raises(measure.MeasureError):
        measure.lane_pad_to_word(pad_first, ui, edges, offset, 16, 0)


# PARAMETER RECORDS
RECORDS = "step_ps 5\nfrontend even 0 0 0.5 1.5\nfrontend odd 0 0 0.25 0.75\nfrontend even 1 0 1 2\n"


def test_read_record_takes_the_named_summer_and_code(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(RECORDS)
    assert measure.read_record(path, "frontend", "even", 0) == [0.0, 0.5, 1.5]
    assert measure.read_record(path, "frontend", "odd", 0) == [0.0, 0.25, 0.75]
    assert measure.read_record(path, "frontend", "even", 1) == [0.0, 1.0, 2.0]


@pytest.mark.parametrize("text", [None, RECORDS.replace("frontend even 0", "frontend even 3"),
                                  RECORDS + "frontend even 0 0 1 2\n", RECORDS.replace("0.5 1.5", "0.5 x"),
                                  RECORDS.replace("0 0.5 1.5", "0.5"), RECORDS.replace("0.5 1.5", "nan 1.5")])
def test_read_record_refuses_a_missing_repeated_or_garbled_record(tmp_path, text):
    path = tmp_path / "params.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_record(path, "frontend", "even", 0)


# SUPPLY
def _sine(amplitude, frequency, stop, step=1e-11, offset=1.8):
    times = [n * step for n in range(int(stop / step) + 1)]
    return times, [offset + amplitude * math.sin(2 * math.pi * frequency * time) for time in times]


def test_peak_to_peak_of_a_sine_is_twice_its_amplitude():
    times, values = _sine(0.01, 100e6, 50e-9)
    assert measure.peak_to_peak(times, values, 5e-9, 45e-9) == pytest.approx(0.02, rel=1e-3)


def test_peak_to_peak_reads_only_its_window():
    times = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    values = [1.8, 1.9, 1.8, 1.78, 1.8]
    assert measure.peak_to_peak(times, values, 1.5e-9, 4e-9) == pytest.approx(1.85 - 1.78)
    assert measure.peak_to_peak(times, values, 0.0, 2e-9) == pytest.approx(0.1)


@pytest.mark.parametrize("times, values, start, stop", [
    ([0.0, 1.0, 2.0], [1.8, 1.8], 0.5, 1.5),
    ([0.0, 1.0, 2.0], [1.8, math.nan, 1.8], 0.5, 1.5),
    ([0.0, 1.0, 2.0], [1.8, 1.7, 1.8], 0.5, 2.5),
    ([0.0, 1.0, 2.0], [1.8, 1.7, 1.8], 1.5, 0.5),
    ([0.0], [1.8], 0.0, 0.0),
])
def test_peak_to_peak_refuses_a_missing_or_garbled_waveform(times, values, start, stop):
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak(times, values, start, stop)


FREQUENCIES = [1e6, 1e7, 1e8, 1e9, 2e9, 5e9]


def test_rejection_is_the_supply_over_the_output_in_db():
    supply = [1.0] * 6
    output = [0.01, 0.01, 0.05, 0.01, 0.01, 0.01]
    rejection, frequency = measure.supply_rejection_db(FREQUENCIES, supply, {"even": output}, 1e6, 2e9)
    assert rejection == pytest.approx(20 * math.log10(20))
    assert frequency == 1e8
    supply = [0.5] * 6
    rejection, _ = measure.supply_rejection_db(FREQUENCIES, supply, {"even": output}, 1e6, 2e9)
    assert rejection == pytest.approx(20 * math.log10(10))


def test_rejection_takes_the_worse_output_in_either_order():
    supply = [1.0] * 6
    low = [0.01] * 6
    high = [0.01, 0.02, 0.01, 0.01, 0.01, 0.01]
    for outputs in ({"even": low, "odd": high}, {"even": high, "odd": low}):
        rejection, frequency = measure.supply_rejection_db(FREQUENCIES, supply, outputs, 1e6, 2e9)
        assert rejection == pytest.approx(20 * math.log10(50))
        assert frequency == 1e7


def test_rejection_leaves_out_frequencies_beyond_the_band():
    supply = [1.0] * 6
    output = [0.01, 0.01, 0.01, 0.01, 0.01, 0.5]
    rejection, _ = measure.supply_rejection_db(FREQUENCIES, supply, {"odd": output}, 1e6, 2e9)
    assert rejection == pytest.approx(40.0)


@pytest.mark.parametrize("frequencies, supply, output", [
    (FREQUENCIES[:4], [1.0] * 4, [0.01] * 4),
    (FREQUENCIES[1:], [1.0] * 5, [0.01] * 5),
    (FREQUENCIES, [1.0] * 6, [0.01] * 5),
    (FREQUENCIES, [1.0] * 6, [0.01, 0.0, 0.01, 0.01, 0.01, 0.01]),
    (FREQUENCIES, [1.0] * 6, [0.01, math.nan, 0.01, 0.01, 0.01, 0.01]),
    (list(reversed(FREQUENCIES)), [1.0] * 6, [0.01] * 6),
    ([], [], []),
])
def test_rejection_refuses_a_missing_or_garbled_run(frequencies, supply, output):
    with pytest.raises(measure.MeasureError):
        measure.supply_rejection_db(frequencies, supply, {"even": output}, 1e6, 2e9)
    with pytest.raises(measure.MeasureError):
        measure.supply_rejection_db(FREQUENCIES, [1.0] * 6, {}, 1e6, 2e9)


def test_impedance_is_the_package_times_the_on_chip_transfer():
    # A 300 pF load behind 1 nH and 0.5 ohm: the network's impedance at the chip is the package
    # in parallel with the capacitor.
    resistance, inductance, capacitance = 0.5, 1e-9, 300e-12
    frequencies = [1e7, 2.9e8, 8e8]
    transfer, expected = [], []
    for frequency in frequencies:
        omega = 2 * math.pi * frequency
        package, load = complex(resistance, omega * inductance), 1 / complex(0, omega * capacitance)
        transfer.append(abs(load / (package + load)))
        expected.append(abs(package * load / (package + load)))
    found = measure.supply_impedance(frequencies, transfer, resistance, inductance)
    assert found == pytest.approx(expected, rel=1e-9)
    assert max(found) == found[1] and found[1] > 6.0


@pytest.mark.parametrize("frequencies, supply, inductance", [
    ([1e6, 1e7], [1.0], 1e-9),
    ([1e6, 1e7], [1.0, math.nan], 1e-9),
    ([0.0, 1e7], [1.0, 1.0], 1e-9),
    ([1e6, 1e7], [1.0, 1.0], 0.0),
])
def test_impedance_refuses_a_garbled_run(frequencies, supply, inductance):
    with pytest.raises(measure.MeasureError):
        measure.supply_impedance(frequencies, supply, 0.5, inductance)


def test_value_at_a_frequency_is_interpolated_in_log_frequency():
    assert measure.at_frequency([1e8, 1e9], [1.0, 3.0], math.sqrt(1e17)) == pytest.approx(2.0)
    assert measure.at_frequency([1e8, 1e9], [1.0, 3.0], 1e9) == pytest.approx(3.0)
    with pytest.raises(measure.MeasureError):
        measure.at_frequency([1e8, 1e9], [1.0, 3.0], 2e9)


# EYE LOSS
QUIET = "prbs_errors = 0\neye_even_mv = 282.5\neye_odd_mv = 303\nsupply_pp_mv = 12\n"


def test_eye_loss_is_the_quiet_eye_less_the_disturbed_one():
    disturbed = "eye_even_mv = 270\neye_odd_mv = 301\n"
    losses = measure.eye_loss(QUIET, disturbed)
    assert losses["eye_even_loss_mv"] == pytest.approx(12.5)
    assert losses["eye_odd_loss_mv"] == pytest.approx(2.0)
    assert losses["eye_loss_mv"] == pytest.approx(12.5)
    swapped = measure.eye_loss(disturbed, QUIET)
    assert swapped["eye_even_loss_mv"] == pytest.approx(-12.5)
    assert swapped["eye_loss_mv"] == pytest.approx(-2.0)


@pytest.mark.parametrize("disturbed", [
    "eye_even_mv = 270\n",
    "eye_even_mv = 270\neye_odd_mv = wide\n",
    "eye_even_mv = 270\neye_odd_mv = nan\n",
    "eye_even_mv = 270\neye_odd_mv = 280\neye_odd_mv = 281\n",
    "",
])
def test_eye_loss_refuses_a_missing_or_garbled_run(disturbed):
    with pytest.raises(measure.MeasureError):
        measure.eye_loss(QUIET, disturbed)


def test_eye_loss_command_prints_the_losses_and_fails_on_a_missing_run(tmp_path):
    import subprocess

    quiet, disturbed = tmp_path / "quiet.txt", tmp_path / "ripple.txt"
    quiet.write_text(QUIET)
    disturbed.write_text("eye_even_mv = 280\neye_odd_mv = 290\n")
    script = pathlib.Path(measure.__file__)
    done = subprocess.run([sys.executable, str(script), "eye-loss", str(quiet), str(disturbed)],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "eye_odd_loss_mv = 13" in done.stdout and "eye_loss_mv = 13" in done.stdout
    done = subprocess.run([sys.executable, str(script), "eye-loss", str(quiet), str(tmp_path / "none.txt")],
                          capture_output=True, text=True)
    assert done.returncode != 0
