import pathlib

TRANSMITTER = pathlib.Path(__file__).resolve().parent.parent / "channel" / "transmitter.spice"
UNIT_INTERVAL = 625e-12
SWING = 0.2  # per side, so 800 mVppd differential EMF
RAMP = 75e-12  # 0 to 100 %, which is 60 ps from 10 to 90 %
PREAMBLE = 16
PERIOD = 127


def prbs7(count, seed=0x7F):
    """Bits of x^7 + x^6 + 1, each the new bit b[n] = b[n-6] ^ b[n-7] of a 7-bit register."""
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ValueError(f"bit count must be a non-negative integer, got {count!r}")
    if not isinstance(seed, int) or not 0 < seed < 128:
        raise ValueError(f"seed must be a non-zero 7-bit integer, got {seed!r}")
    register = seed
    bits = []
    for _ in range(count):
        bit = ((register >> 6) ^ (register >> 5)) & 1
        register = ((register << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def lane_bits(preamble=PREAMBLE, compared=PERIOD, pipeline=0, seed=0x7F):
    """One PRBS7 stream: the preamble that seeds a checker, the compared bits, then pipeline bits."""
    for name, value in (("preamble", preamble), ("compared", compared), ("pipeline", pipeline)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ValueError(f"{name} length must be a non-negative integer, got {value!r}")
    if preamble < 7:
        raise ValueError(f"a checker needs at least 7 preamble bits, got {preamble}")
    if compared < PERIOD:
        raise ValueError(f"at least one period ({PERIOD} bits) must be compared, got {compared}")
    return prbs7(preamble + compared + pipeline, seed)


def pwl_points(bits, start, unit_interval=UNIT_INTERVAL, swing=SWING, common_mode=0.0, ramp=RAMP):
    """Corner points (time, p leg, n leg) of the EMF.

    Bit k is held from start + k UI to start + (k + 1) UI, and every change is a linear ramp
    centred on the bit boundary. Both legs sit at the common mode until the first ramp.
    """
    bits = list(bits)
    if not bits:
        raise ValueError("no bits to send")
    for index, bit in enumerate(bits):
        if isinstance(bit, bool) or bit not in (0, 1):
            raise ValueError(f"bit {index} is {bit!r}, not 0 or 1")
    if not ramp > 0.0 or not unit_interval > ramp:
        raise ValueError(f"need 0 < ramp < unit interval, got ramp {ramp!r}, UI {unit_interval!r}")
    if not swing > 0.0:
        raise ValueError(f"swing must be positive, got {swing!r}")
    if not start > ramp / 2.0:
        raise ValueError(f"start {start!r} leaves no room for the first ramp")

    points = [(0.0, 0.0)]
    level = 0.0
    for index, bit in enumerate(bits):
        target = swing if bit else -swing
        if target != level:
            boundary = start + index * unit_interval
            points.append((boundary - ramp / 2.0, level))
            points.append((boundary + ramp / 2.0, target))
            level = target
    end = start + len(bits) * unit_interval
    if end > points[-1][0]:
        points.append((end, level))
    return [(time, common_mode + value, common_mode - value) for time, value in points]


def pwl_lines(bits, start, unit_interval=UNIT_INTERVAL, names=("vemfp", "vemfn"), nodes=("emfp", "emfn"),
              **options):
    """Two ngspice PWL sources, p and n leg, to ground."""
    points = pwl_points(bits, start, unit_interval, **options)
    lines = []
    for leg, (name, node) in enumerate(zip(names, nodes), start=1):
        pairs = [f"{point[0]:.12g} {point[leg]:.9g}" for point in points]
        lines.append(f"{name} {node} 0 pwl(")
        lines.extend(f"+ {' '.join(pairs[index:index + 4])}" for index in range(0, len(pairs), 4))
        lines[-1] += " )"
    return lines


def transmitter_lines(bits, start, unit_interval, positive, negative, channel="channel", **options):
    """EMF, transmitter and channel up to the receiver's pads (positive, negative).

    The deck must include the channel file, and the transmitter file is included here.
    """
    return [
        f".include {TRANSMITTER}",
        *pwl_lines(bits, start, unit_interval, **options),
        "xtransmitter emfp emfn linep linen transmitter",
        f"xchannel linep linen {positive} {negative} {channel}",
    ]
