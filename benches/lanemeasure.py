"""Measurements on the lane's transient: bit alignment, eye at the sampling instant, energy."""

import math


class MeasureError(ValueError):
    pass


# WAVEFORM FILES
def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"no waveform file {path}: {error}") from None
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no header line starting with time")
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
    if len(samples) != len(bits) or not samples:
        raise MeasureError("eye_height needs one bit for each sample")
    _check_bits(bits, "eye bits")
    ones = [value for value, bit in zip(samples, bits) if bit]
    zeros = [value for value, bit in zip(samples, bits) if not bit]
    if not ones or not zeros:
        raise MeasureError("eye_height needs both ones and zeros")
    return min(ones) - max(zeros)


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
