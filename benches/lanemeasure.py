"""Measurements on the lane's transient: bit alignment, eye at the sampling instant, energy."""

import bisect
import math
import pathlib


class MeasureError(ValueError):
    pass


# WAVEFORM FILES
def read_wrdata(path, names, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The scale column (time, or v-sweep for a DC sweep) is returned as "time"."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"no waveform file {path}: {error}") from None
    if not header or header[0] != scale:
        raise MeasureError(f"{path}: no header line starting with {scale}")
    header[0] = "time"
    lowered = [column.lower() for column in header]
    missing = [name for name in names if name.lower() not in lowered]
    if missing:
        raise MeasureError(f"{path}: no column for {', '.join(missing)}")
    if not rows:
        raise MeasureError(f"{path}: no samples")
    columns = {name: [] for name in ["time", *names]}
    where = {name: lowered.index(name.lower()) for name in columns}
    for number, row in enumerate(rows, 2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, {len(header)} expected")
        try:
            for name, index in where.items():
                columns[name].append(float(row[index]))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    times = columns["time"]
    if scale != "time":
        return columns
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time goes back")
    # ngspice writes a breakpoint twice; the later row holds.
    keep = [index for index in range(len(times)) if index + 1 == len(times) or times[index + 1] > times[index]]
    return {name: [values[index] for index in keep] for name, values in columns.items()}


# CROSSINGS AND SAMPLES
def crossings(times, values, level, rising=True):
    """Interpolated times at which the waveform passes level, in the given direction."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("crossings needs two or more samples of equal length")
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        passed = before < 0 <= after if rising else before >= 0 > after
        if passed:
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def sample(times, values, instants):
    """Linear interpolation of the waveform at each instant, which must lie inside the run."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("sample needs two or more samples of equal length")
    out, index = [], 1
    for instant in instants:
        if not times[0] <= instant <= times[-1]:
            raise MeasureError(f"instant {instant:g} s is outside the run")
        if instant < times[index - 1]:
            index = 1
        while times[index] < instant:
            index += 1
        span = times[index] - times[index - 1]
        share = (instant - times[index - 1]) / span
        out.append(values[index - 1] + share * (values[index] - values[index - 1]))
    return out


# BIT ALIGNMENT
def _check_bits(bits, what):
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise MeasureError(f"{what} must be a non-empty list of 0 and 1")


def align(sent, received, first, count):
    """The offset k at which received[k + i] best matches sent[first + i] for i < count.

    Returns (offset, errors). Ties go to the smallest offset."""
    _check_bits(sent, "sent bits")
    _check_bits(received, "received bits")
    if first < 0 or count <= 0 or first + count > len(sent):
        raise MeasureError(f"the compared window {first}..{first + count} is not inside the {len(sent)} bits sent")
    if len(received) < count:
        raise MeasureError(f"{len(received)} bits received, fewer than the {count} compared")
    window = sent[first:first + count]
    best = None
    for offset in range(len(received) - count + 1):
        errors = sum(a != b for a, b in zip(window, received[offset:offset + count]))
        if best is None or errors < best[1]:
            best = (offset, errors)
    return best


def words_to_bits(words):
    """Deserialiser words, each a list of bits with bit 0 first in time, as one stream."""
    stream = []
    for word in words:
        _check_bits(word, "a word")
        stream.extend(word)
    return stream


# EYE AT THE SAMPLING INSTANT
def eye_height(samples, bits):
    """Vertical opening: the lowest sample of a 1 less the highest sample of a 0."""
    ones, zeros = _split_eye(samples, bits, "eye_height")
    return min(ones) - max(zeros)


def _split_eye(samples, bits, name):
    """Samples of ones and of zeros, after checking that both are there."""
    if len(samples) != len(bits) or not samples:
        raise MeasureError(f"{name} needs one bit for each sample")
    _check_bits(bits, "eye bits")
    ones = [value for value, bit in zip(samples, bits) if bit]
    zeros = [value for value, bit in zip(samples, bits) if not bit]
    if not ones or not zeros:
        raise MeasureError(f"{name} needs both ones and zeros")
    return ones, zeros


def eye_width(times, values, instants, threshold, unit_interval):
    """Horizontal opening at threshold: the earliest crossing after each instant less the latest
    crossing before it, each within one UI of its instant, taken over all the instants.

    Crossings in either direction count. An instant inside a run of equal bits has none within a UI
    and bounds nothing, but both sides must be bounded by some instant."""
    if not instants or unit_interval <= 0:
        raise MeasureError("eye_width needs instants and a positive unit interval")
    found = sorted(crossings(times, values, threshold, True) + crossings(times, values, threshold, False))
    left, right = [], []
    for instant in instants:
        if not (times[0] <= instant - unit_interval and instant + unit_interval <= times[-1]):
            raise MeasureError(f"instant {instant:g} s is not a UI inside the run")
        before = [time for time in found if instant - unit_interval < time <= instant]
        after = [time for time in found if instant <= time < instant + unit_interval]
        if before:
            left.append(before[-1] - instant)
        if after:
            right.append(after[0] - instant)
    if not left or not right:
        raise MeasureError("the eye is not bounded on both sides")
    return min(right) - max(left)


# AMI COMPARISON
def interleaved(times, even, odd, instants):
    """One waveform from the two summers: at each time the summer of the bit whose instant is
    nearest, even for bit 0. The changes lie midway between neighbouring instants."""
    if not len(times) == len(even) == len(odd) or len(times) < 2:
        raise MeasureError("interleaved needs two summers sampled at the same times")
    if not instants or any(later <= earlier for earlier, later in zip(instants, instants[1:])):
        raise MeasureError("the instants must rise")
    middles = [(earlier + later) / 2 for earlier, later in zip(instants, instants[1:])]
    return [(odd if bisect.bisect_right(middles, time) % 2 else even)[index] for index, time in enumerate(times)]


def worst_error_pct(measured, reference):
    """Largest magnitude of measured against reference over the keys of reference, in percent of it."""
    if not reference or set(measured) != set(reference):
        raise MeasureError("the two sets of figures do not name the same summers")
    errors = []
    for key, value in reference.items():
        if not value > 0 or not math.isfinite(measured[key]):
            raise MeasureError(f"{key}: no open reference figure to compare with")
        errors.append(100 * abs(measured[key] - value) / value)
    return max(errors)


# ENERGY
def energy_per_bit(times, current, volts, start, stop, bit_rate):
    """Average supply power over start..stop divided by the bit rate, in joules.

    current is the current drawn from the supply (positive into the circuit)."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError("the energy window is not inside the run")
    if volts <= 0 or bit_rate <= 0:
        raise MeasureError("supply and bit rate must be positive")
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]
        at = lambda t: current[index - 1] + (t - times[index - 1]) / span * (current[index] - current[index - 1])
        total += 0.5 * (at(left) + at(right)) * (right - left)
    power = volts * total / (stop - start)
    if math.isnan(power):
        raise MeasureError("the supply current holds no number")
    return power / bit_rate


# SUPPLY
def peak_to_peak(times, values, start, stop):
    """Largest less smallest value from start to stop, with the waveform interpolated at both ends."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("peak_to_peak needs two or more samples of equal length")
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run")
    inside = sample(times, values, [start, stop])
    inside += [value for time, value in zip(times, values) if start < time < stop]
    if not all(math.isfinite(value) for value in inside):
        raise MeasureError("the waveform holds a value that is not a number")
    return max(inside) - min(inside)


def _band(frequencies, low, high, name):
    """Indices of the frequencies from low to high, which must span the band."""
    if not 0 < low < high or not frequencies:
        raise MeasureError(f"{name} needs frequencies and a band from low to high")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError(f"{name}: the frequencies must rise")
    tolerance = 1e-6
    if frequencies[0] > low * (1 + tolerance) or frequencies[-1] < high * (1 - tolerance):
        raise MeasureError(f"{name}: the run from {frequencies[0]:g} to {frequencies[-1]:g} Hz does not span "
                           f"{low:g} to {high:g} Hz")
    return [index for index, frequency in enumerate(frequencies)
            if low * (1 - tolerance) <= frequency <= high * (1 + tolerance)]


def supply_rejection_db(frequencies, supply, outputs, low, high):
    """Least ratio of the supply's magnitude to each output's, in dB, over the band and every output,
    and the frequency where it falls. outputs maps a name to its magnitudes, each beside frequencies."""
    if not outputs:
        raise MeasureError("supply_rejection_db needs at least one output")
    band = _band(frequencies, low, high, "supply_rejection_db")
    worst = None
    for name, values in outputs.items():
        if not len(values) == len(supply) == len(frequencies):
            raise MeasureError(f"{name}: one magnitude for each frequency is needed")
        for index in band:
            if not (supply[index] > 0 and values[index] > 0 and math.isfinite(supply[index] / values[index])):
                raise MeasureError(f"{name}: no ratio at {frequencies[index]:g} Hz")
            rejection = 20 * math.log10(supply[index] / values[index])
            if worst is None or rejection < worst[0]:
                worst = (rejection, frequencies[index])
    return worst


def supply_impedance(frequencies, supply, resistance, inductance):
    """Magnitude of the on-chip supply's impedance at each frequency, from the on-chip supply's
    magnitude for a unit source on the board: the package's impedance times that transfer."""
    if len(frequencies) != len(supply) or not frequencies:
        raise MeasureError("supply_impedance needs one magnitude for each frequency")
    if not (resistance >= 0 and inductance > 0):
        raise MeasureError("the package needs a resistance and a positive inductance")
    impedances = []
    for frequency, value in zip(frequencies, supply):
        if not (frequency > 0 and value >= 0 and math.isfinite(value)):
            raise MeasureError(f"no supply magnitude at {frequency:g} Hz")
        impedances.append(value * abs(complex(resistance, 2 * math.pi * frequency * inductance)))
    return impedances


def at_frequency(frequencies, values, frequency):
    """values interpolated at frequency, linearly in log frequency."""
    if len(frequencies) != len(values) or len(frequencies) < 2:
        raise MeasureError("at_frequency needs two or more values, one for each frequency")
    if not frequencies[0] <= frequency <= frequencies[-1] or frequencies[0] <= 0:
        raise MeasureError(f"{frequency:g} Hz is outside the run")
    logs = [math.log(value) for value in frequencies]
    return sample(logs, values, [math.log(frequency)])[0]


# CURSORS
def cursors(samples, bits, before=1, after=3):
    """Least-squares cursors of the samples against the symbols (2 bit - 1) around each bit.

    samples[i] belongs to bits[i]. Returns {k: h_k} for k = -before..after, and "offset"."""
    if len(samples) != len(bits):
        raise MeasureError("cursors needs one bit for each sample")
    _check_bits(bits, "cursor bits")
    rows, values = [], []
    for index in range(after, len(bits) - before):
        rows.append([1.0] + [2.0 * bits[index - k] - 1.0 for k in range(-before, after + 1)])
        values.append(samples[index])
    if len(rows) < 4 * (before + after + 2):
        raise MeasureError("too few samples for a cursor fit")
    import numpy
    solution, _, rank, _ = numpy.linalg.lstsq(numpy.array(rows), numpy.array(values), rcond=None)
    if rank < len(rows[0]):
        raise MeasureError("the bits do not excite every cursor")
    found = {k: float(solution[1 + k + before]) for k in range(-before, after + 1)}
    found["offset"] = float(solution[0])
    return found


# BLOCK RUNS
def code_table(codes, values, span):
    """Values ordered by code from -span to +span, each code exactly once."""
    if len(codes) != len(values):
        raise MeasureError("code_table needs one value for each code")
    table = {}
    for code, value in zip(codes, values):
        whole = round(code)
        if abs(code - whole) > 1e-6 or not -span <= whole <= span:
            raise MeasureError(f"code {code} is not a whole code within +-{span}")
        if whole in table:
            raise MeasureError(f"code {whole} appears twice")
        table[whole] = value
    missing = [code for code in range(-span, span + 1) if code not in table]
    if missing:
        raise MeasureError(f"no value for codes {missing[:5]}")
    return [table[code] for code in range(-span, span + 1)]


def interpolated_table(codes, values, span):
    """Values ordered by code from -span to +span, linear between the measured codes.

    Both ends and code 0 must be measured. A table that is not monotonic fails, since a DAC sweep
    point that converged to a wrong state reads as a step back."""
    table = {}
    for code, value in zip(codes, values, strict=True):
        whole = round(code)
        if abs(code - whole) > 1e-6 or not -span <= whole <= span:
            raise MeasureError(f"code {code} is not a whole code within +-{span}")
        if whole in table:
            raise MeasureError(f"code {whole} appears twice")
        table[whole] = value
    if any(code not in table for code in (-span, 0, span)):
        raise MeasureError(f"codes -{span}, 0 and {span} must be measured")
    measured = sorted(table)
    steps = [table[high] - table[low] for low, high in zip(measured, measured[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise MeasureError("the code table is not monotonic")
    out = []
    for code in range(-span, span + 1):
        high = next(known for known in measured if known >= code)
        low = measured[measured.index(high) - 1] if high != code else high
        fraction = 0.0 if high == low else (code - low) / (high - low)
        out.append(table[low] + fraction * (table[high] - table[low]))
    return out


def quiet_record(run, quiet, rest, instants):
    """run less quiet at each instant, less that difference at rest.

    run and quiet are (times, values) of two transients that differ only in the EMF, the second held
    at rest, so code changes and the rest level drop out."""
    if not instants:
        raise MeasureError("a record needs one or more instants")
    times = [rest, *instants]
    moved = [a - b for a, b in zip(sample(*run, times), sample(*quiet, times))]
    return [value - moved[0] for value in moved[1:]]


def step_to_pulse(step, head, unit_samples, swing):
    """Response to a pulse of one UI and height swing, from the response to a unit step.

    The step record starts head samples before the step and is zero there. Sample n of the pulse
    is n samples after the start of the pulse."""
    if not 0 <= head < len(step) or unit_samples <= 0:
        raise MeasureError("a step record must hold its head and one sample after it")
    before = lambda index: step[index] if index >= 0 else 0.0
    return [swing * (step[index] - before(index - unit_samples)) for index in range(head, len(step))]


def pad_referred_pulse(summer_step, pad_step, step_ps, unit_interval_ps, guard_ghz, head):
    """Summer response to a rectangular pulse of one UI and 1 V at the pads, from the responses of
    summer and pad to one step of the source in the same run.

    Both records start together at rest before the step, at zero, and must have settled by their
    end. The summer's derivative is divided by the pad's in the frequency domain. Above guard_ghz[0]
    the quotient is rolled off with a raised cosine to zero at guard_ghz[1], since there the pad's
    spectrum falls towards the nulls of its edge and the quotient holds only the runs' error. The
    roll-off has no phase, so it spreads the pulse's edges to both sides: sample n of the pulse is
    n - head samples after the pulse reaches the pads, and the record has the length of the inputs."""
    import numpy

    summer, pad = numpy.asarray(summer_step, float), numpy.asarray(pad_step, float)
    if summer.shape != pad.shape or summer.size < 4 or not numpy.all(numpy.isfinite(summer + pad)):
        raise MeasureError("summer and pad step records need the same length of numbers")
    low, high = guard_ghz
    if not 0 < low < high or step_ps <= 0:
        raise MeasureError("the guard needs 0 < start < stop and a positive step")
    unit_samples = unit_interval_ps / step_ps
    if abs(unit_samples - round(unit_samples)) > 1e-9:
        raise MeasureError("the unit interval must be a whole number of steps")
    if abs(pad[-1]) < 1e-6 or abs(pad[-1] - pad[0]) < 0.5 * numpy.max(numpy.abs(pad - pad[0])):
        raise MeasureError("the pad record holds no settled step")
    if not 0 <= head < summer.size:
        raise MeasureError("the head must lie inside the record")

    size = 1 << int(numpy.ceil(numpy.log2(2 * summer.size)))
    frequencies = numpy.fft.rfftfreq(size, step_ps * 1e-12)
    summer_spectrum = numpy.fft.rfft(numpy.diff(summer, prepend=0.0), size)
    pad_spectrum = numpy.fft.rfft(numpy.diff(pad, prepend=0.0), size)
    passed = frequencies < high * 1e9
    if numpy.any(numpy.abs(pad_spectrum[passed]) < 1e-3 * abs(pad_spectrum[0])):
        raise MeasureError("the pad's spectrum falls below the guard's floor inside the band")
    taper = numpy.clip((frequencies - low * 1e9) / ((high - low) * 1e9), 0.0, 1.0)
    window = numpy.where(passed, 0.5 * (1 + numpy.cos(numpy.pi * taper)), 0.0)
    quotient = numpy.zeros_like(summer_spectrum)
    quotient[passed] = summer_spectrum[passed] / pad_spectrum[passed] * window[passed]
    impulse = numpy.roll(numpy.fft.irfft(quotient, size), head)[:summer.size]
    unit_step = numpy.cumsum(impulse)
    return [float(value) for value in step_to_pulse(list(unit_step), 0, round(unit_samples), 1.0)]


def half_step_time(times, values):
    """First time a step passes halfway from its first to its last value."""
    first, last = values[0], values[-1]
    if abs(last - first) < 1e-9:
        raise MeasureError("the waveform holds no step")
    found = crossings(times, values, 0.5 * (first + last), rising=last > first)
    if not found:
        raise MeasureError("the step never passes halfway")
    return found[0]


def rise_delay_ps(pulse, step_ps):
    """Time of the first crossing of half the pulse peak, from the record's start."""
    peak = max(pulse)
    if peak <= 0:
        raise MeasureError("the pulse has no positive peak")
    found = crossings([n * step_ps for n in range(len(pulse))], pulse, peak / 2, rising=True)
    if not found:
        raise MeasureError("the pulse never reaches half its peak")
    return found[0]


def frontend_gain(pulse, step_ps, unit_interval_ps, emf_step):
    """Low-frequency gain from EMF differential to summer, from the pulse of an EMF bit of emf_step.

    A step is the sum of pulses every UI, each twice the record, so its settled value is twice the
    pulse's area over one UI."""
    gain = 2 * sum(pulse) * step_ps / unit_interval_ps / emf_step
    if not gain > 0:
        raise MeasureError(f"the frontend gain {gain:g} is not positive")
    return gain


def switching_level(samples, decisions):
    """Input level at which a slicer turns from 0 to 1, from samples and their decisions.

    The level is the one that the fewest samples contradict, the middle of the widest such gap
    between neighbouring samples, so a sample or two disturbed by kickback does not move it far."""
    if len(samples) != len(decisions) or not samples:
        raise MeasureError("switching_level needs one decision for each sample")
    if all(decisions) or not any(decisions):
        raise MeasureError("the slicer never changed its decision over the levels tried")
    ordered = sorted(zip(samples, decisions))
    best = None
    for index in range(1, len(ordered)):
        low, high = ordered[index - 1][0], ordered[index][0]
        wrong = sum(1 for _, decided in ordered[:index] if decided) + sum(1 for _, decided in ordered[index:] if not decided)
        if best is None or (wrong, low - high) < best[:2]:
            best = (wrong, low - high, 0.5 * (low + high))
    if best[0] > len(samples) // 4:
        raise MeasureError(f"{best[0]} of {len(samples)} decisions disagree with any one switching level")
    return best[2]


def aperture_ps(balanced_ps, unbalanced_ps, ratio, earlier):
    """Width of a boxcar sampling window from the times at which the decision flips.

    The unbalanced step starts ratio times further from the switching level than it ends, so it must
    arrive (1/2 - 1/(ratio + 1)) of the window earlier than the balanced one. earlier is False when
    the step ends far from the switching level instead, and so flips later.

    A shift the other way means the slicer weighs the input after the balanced crossing more than
    before it, as it does at ss_hot behind the extracted equaliser, where it still regenerates
    on the input after its clock edge. No boxcar about the instant fits that, so it reads as no
    aperture, and the searches file keeps the crossings that show it."""
    shift = balanced_ps - unbalanced_ps if earlier else unbalanced_ps - balanced_ps
    return max(shift, 0.0) / (0.5 - 1 / (ratio + 1))


def instants(first, period, stop):
    """first + n period for every n that lands inside 0..stop."""
    if period <= 0:
        raise MeasureError("the period must be positive")
    start = first - math.floor(first / period) * period
    count = int((stop - start) / period) + 1
    return [start + n * period for n in range(count) if start + n * period <= stop]


def settled_fraction(before, at, after):
    """Share of a step from before to after that is reached at the instant."""
    if abs(after - before) < 1e-6:
        raise MeasureError("the tap made no step to measure")
    return (at - before) / (after - before)


def deserialiser_delay(bits, words, edges, sampled):
    """Mean time from the sampling instant of each word's data0 bit to the edge that holds the word.

    bits[k] was sampled at sampled[k]; words[w], with bit 0 first, is held at edges[w]. The word
    boundary is the one shift of the received stream that matches the bits sent, which must put
    data0 on an even bit."""
    if len(words) != len(edges) or len(bits) != len(sampled):
        raise MeasureError("deserialiser_delay needs one edge a word and one instant a bit")
    received = words_to_bits(words)
    _check_bits(bits, "sent bits")
    matches = []
    for shift in range(-len(bits), len(received)):
        pairs = [(received[j], bits[j - shift]) for j in range(len(received)) if 0 <= j - shift < len(bits)]
        if len(pairs) >= 16 and all(a == b for a, b in pairs):
            matches.append(shift)
    if len(matches) != 1:
        raise MeasureError(f"{len(matches)} word alignments match the bits sent, one expected")
    shift = matches[0]
    if shift % 2:
        raise MeasureError("data0 holds a bit of the odd slicer")
    delays = [edges[w] - sampled[8 * w - shift] for w in range(len(words)) if 0 <= 8 * w - shift < len(bits)]
    if max(delays) - min(delays) > 50e-12:
        raise MeasureError("the words are not held at one delay after their bits")
    return sum(delays) / len(delays)


# STEP CHECK
def read_samples(path):
    """One number a line."""
    try:
        lines = [line for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
        values = [float(line) for line in lines]
    except OSError as error:
        raise MeasureError(f"no sample file {path}: {error}") from None
    except ValueError:
        raise MeasureError(f"{path}: not one number a line") from None
    if not values:
        raise MeasureError(f"{path}: no samples")
    return values


def largest_difference(first, second):
    """Largest magnitude of the difference between two runs' samples of the same bits."""
    if len(first) != len(second) or not first:
        raise MeasureError(f"{len(first)} and {len(second)} samples cannot be compared")
    return max(abs(a - b) for a, b in zip(first, second))


def printed_figures(text, names):
    """The figures names from a bench's "name = value" lines, each printed once as a number."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() in names:
            if name.strip() in found:
                raise MeasureError(f"{name.strip()} is printed twice")
            try:
                found[name.strip()] = float(value)
            except ValueError:
                raise MeasureError(f"{name.strip()} is not a number: {value.strip()!r}") from None
            if not math.isfinite(found[name.strip()]):
                raise MeasureError(f"{name.strip()} is not a number: {value.strip()!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} printed")
    return found


EYES = ("eye_even_mv", "eye_odd_mv")


def eye_loss(quiet, disturbed):
    """Each summer eye of a quiet lane run less that of a disturbed one, from their printed figures,
    in the same unit, with the worst of the two."""
    before, after = printed_figures(quiet, EYES), printed_figures(disturbed, EYES)
    losses = {f"{name[:-3]}_loss_mv": before[name] - after[name] for name in EYES}
    losses["eye_loss_mv"] = max(losses.values())
    return losses


# BENCH CLOCK
def bench_clock_delay_ps(instant_ps, clock_path_ps, unit_interval_ps):
    """Time of a clkp rising crossing after the start of bit 0 at the EMF, within 0..2 UI.

    The even slicer then samples even bits at their start plus the instant; nothing else is added."""
    period = 2 * unit_interval_ps
    return (instant_ps - clock_path_ps) % period


# EYE CENTRE
def eye_opening(samples, bits, switching):
    """Least distance of the samples from the switching level, on the side of their bits."""
    ones, zeros = _split_eye(samples, bits, "eye_opening")
    return min(min(ones) - switching, switching - max(zeros))


def eye_centre(shifts, openings):
    """Midpoint between the two edges where the opening falls to zero on either side of its largest value.

    The edges are interpolated between the shifts tried; an eye open at either end of them fails."""
    if len(shifts) != len(openings) or len(shifts) < 3:
        raise MeasureError("eye_centre needs one opening for each of three or more shifts")
    if any(later <= earlier for earlier, later in zip(shifts, shifts[1:])):
        raise MeasureError("the shifts must rise")
    best = max(range(len(openings)), key=lambda index: openings[index])
    if openings[best] <= 0:
        raise MeasureError("the eye is shut at every shift")

    def edge(direction):
        index = best
        while 0 <= index + direction < len(openings) and openings[index + direction] > 0:
            index += direction
        outside = index + direction
        if not 0 <= outside < len(openings):
            raise MeasureError("the eye is still open at the end of the shifts tried")
        share = openings[index] / (openings[index] - openings[outside])
        return shifts[index] + share * (shifts[outside] - shifts[index])

    return 0.5 * (edge(-1) + edge(+1))


# ERROR SLICERS
ERROR_MARGIN = 5e-3


def error_switching_level(measured, code, table=None, span=127):
    """Summer differential at which an error slicer switches at a threshold code.

    measured maps codes to the levels found by staircase. Between measured codes the level is
    linear in code. Beyond them it follows the threshold table's change from the nearest measured
    code, so a code outside needs the table, ordered from -span to +span."""
    if len(measured) < 2:
        raise MeasureError("an error slicer needs switching levels at two or more codes")
    whole = round(code)
    if abs(code - whole) > 1e-9 or not -span <= whole <= span:
        raise MeasureError(f"threshold code {code} is not a whole code within +-{span}")
    codes = sorted(measured)
    if codes[0] <= whole <= codes[-1]:
        high = next(known for known in codes if known >= whole)
        if high == whole:
            return measured[high]
        low = codes[codes.index(high) - 1]
        return measured[low] + (whole - low) / (high - low) * (measured[high] - measured[low])
    if table is None or len(table) != 2 * span + 1:
        raise MeasureError(f"code {whole} lies outside the measured codes {codes[0]}..{codes[-1]} and "
                           "there is no threshold table to extend them")
    nearest = codes[0] if whole < codes[0] else codes[-1]
    return measured[nearest] + table[whole + span] - table[nearest + span]


def error_word_mismatches(samples, received, offset, first, levels, margin=ERROR_MARGIN):
    """Error bits that disagree with sign(summer - level) where the two differ by more than margin.

    samples[i] is the summer of bit first + i at its own slicer's instant, and its error bit is
    received[offset + i], framed as the data words are. levels holds the switching level of the
    even and the odd error slicer, each taken by the parity of the bit."""
    _check_bits(received, "error bits")
    if len(levels) != 2 or not all(math.isfinite(level) for level in levels):
        raise MeasureError("an error check needs the levels of the even and the odd slicer")
    if offset < 0 or offset + len(samples) > len(received) or not samples:
        raise MeasureError(f"{len(samples)} error bits from {offset} do not lie inside the {len(received)} received")
    count = 0
    for index, value in enumerate(samples):
        if not math.isfinite(value):
            raise MeasureError(f"summer sample {index} is not a number")
        difference = value - levels[(first + index) % 2]
        if abs(difference) > margin and received[offset + index] != int(difference > 0):
            count += 1
    return count


# LATENCY
def pad_arrival(times, values, start, stop):
    """Time at which the first move of the pad differential from rest passes half of where it has
    got to by stop. The window must end before the pads can see the second change of the bits."""
    inside = [index for index, time in enumerate(times) if start <= time <= stop]
    if len(inside) < 2:
        raise MeasureError(f"no pad samples between {start:g} and {stop:g} s")
    return half_step_time([times[index] for index in inside], [values[index] for index in inside])


def lane_pad_to_word(pad_first, unit_interval, edges, offset, first, count):
    """Time from the pad arrival of each compared bit held in data0 to the clk200 edge that holds its word.

    Bit k reaches the pads at pad_first + k unit_interval. Compared bit first + i is received bit
    offset + i, and received bit j lies in word j // 8, held at edges[j // 8]."""
    if unit_interval <= 0 or count <= 0:
        raise MeasureError("the latency needs a positive unit interval and compared bits")
    delays = [edges[(offset + index) // 8] - (pad_first + (first + index) * unit_interval)
              for index in range(count) if (offset + index) % 8 == 0 and (offset + index) // 8 < len(edges)]
    if not delays:
        raise MeasureError("no compared bit is held in data0 of a word")
    if max(delays) - min(delays) > 50e-12:
        raise MeasureError("the words are not held at one delay after their bits")
    return sum(delays) / len(delays)


def model_pad_to_word_ps(instant_ps, pad_delay_ps, deserialiser_ps):
    """The model's time from a bit's pad arrival to the clk200 edge that holds it in data0: the
    instant from the bit's start at the EMF, less the pad delay, plus the deserialiser's delay."""
    return instant_ps - pad_delay_ps + deserialiser_ps


def latency_difference_bits(lane_ps, model_ps, unit_interval_ps):
    """Magnitude of the lane's pad-to-word time less the model's, in whole bits, so that a row of
    zero catches a slip either way."""
    difference = (lane_ps - model_ps) / unit_interval_ps
    if not math.isfinite(difference):
        raise MeasureError("the latencies hold no number")
    return abs(round(difference))


# PARAMETER FILE
def read_parameters(path):
    """Scalars, tables and settling fractions of a model parameter file."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"no parameter file {path}: {error}") from None
    found = {"threshold": {}, "offset": {}, "tap_settle": {}, "error_switching": {}}
    for number, line in enumerate(lines, 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        try:
            if words[0] in ("threshold", "offset") and len(words) >= 3:
                values = [float(word) for word in words[2:]]
                found[words[0]][words[1]] = values if words[0] == "threshold" else values[0]
            elif words[0] == "error_switching" and len(words) == 4:
                levels = found["error_switching"].setdefault(words[1], {})
                code, level = int(words[2]), float(words[3])
                if code in levels or not math.isfinite(level):
                    raise ValueError
                levels[code] = level
            elif words[0] == "tap_settle" and len(words) == 3:
                found["tap_settle"][int(words[1])] = float(words[2])
            elif words[0] in ("pulse", "frontend", "padfront", "tap"):
                continue
            elif len(words) == 2 and words[0] != "corner":
                found[words[0]] = float(words[1])
            elif words[0] == "corner" and len(words) == 2:
                found["corner"] = words[1]
            else:
                raise ValueError
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a parameter record") from None
    needed = ["clock_path_even_ps", "clock_path_odd_ps", "aperture_ps", "pad_delay_ps", "deserialiser_ps"]
    missing = [name for name in needed if name not in found]
    missing += [f"threshold {name}" for name in ("data_even", "data_odd") if len(found["threshold"].get(name, [])) != 255]
    missing += [f"offset {name}" for name in ("data_even", "data_odd") if name not in found["offset"]]
    for name in ("error_even", "error_odd"):
        codes = found["error_switching"].get(name, {})
        if 0 not in codes or sum(code > 0 for code in codes) < 2:
            missing.append(f"error_switching {name} at code 0 and two positive codes")
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def read_record(path, kind, summer, code):
    """The values of one pulse, frontend or padfront record of a parameter file."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"no parameter file {path}: {error}") from None
    found = [line.split() for line in lines if line.split()[:3] == [kind, summer, str(code)]]
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} {kind} records of the {summer} summer at code {code}, one expected")
    try:
        values = [float(word) for word in found[0][3:]]
    except ValueError:
        raise MeasureError(f"{path}: the {kind} record of the {summer} summer at code {code} is not numbers") from None
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: the {kind} record of the {summer} summer at code {code} is not numbers")
    return values


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 4 or sys.argv[1] not in ("compare", "eye-loss"):
        raise SystemExit("usage: lanemeasure.py compare SAMPLES SAMPLES | eye-loss QUIET_RUN DISTURBED_RUN")
    try:
        if sys.argv[1] == "compare":
            difference = largest_difference(read_samples(sys.argv[2]), read_samples(sys.argv[3]))
            print(f"largest_difference_mv = {1e3 * difference:.4g}")
        else:
            texts = [pathlib.Path(path).read_text() for path in sys.argv[2:]]
            for name, value in eye_loss(*texts).items():
                print(f"{name} = {value:.4g}")
    except (MeasureError, OSError) as error:
        raise SystemExit(str(error))
