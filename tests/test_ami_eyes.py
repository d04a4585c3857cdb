import pathlib
import re
import shutil
import subprocess
import sys

import numpy
import pytest
from pyibisami.ami.model import AMIModel, AMIModelInitializer

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "channel"))
sys.path.insert(0, str(ROOT / "benches"))
from impulse import loss_impulse  # noqa: E402
from lanemeasure import eye_height  # noqa: E402
from prbs import prbs7  # noqa: E402

LIBRARY = ROOT / "build" / "ami" / "libpaceq_rx.so"
SHIPPED_TT = ROOT / "ibis" / "paceq_rx_tt.params"
UNIT_INTERVAL = 625e-12
STEP = 12.5e-12
SAMPLES_PER_BIT = 50
PAD_SCALE = 0.4  # half-volt symbols give the specified 800 mVppd EMF, halved at the terminated pads
PROBABILITY = 1e-12
GRID = 1e-4  # V
TOLERANCE = 0.10
SETTLE_BITS = 300  # Ignore_Bits and the front end's tail
CHANNELS = {"10dB": (10.0, 0.0), "14dB": (14.0, 0.0), "18dB": (18.0, 0.0), "14dB_echo": (14.0, 0.15)}


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    subprocess.run(["make", "-s", "ami"], cwd=ROOT, check=True, capture_output=True)
    place = tmp_path_factory.mktemp("eyes")
    shutil.copy(LIBRARY, place)
    shutil.copy(SHIPPED_TT, place)
    return place


# EYES
def statistical_eye(cursor, others, probability=PROBABILITY, grid=GRID):
    """Inner eye height at the given probability of each decision: twice the cursor less the ISI
    that the other cursors (each +c or -c with equal odds) exceed with that probability."""
    mass = numpy.array([1.0])
    for value in others:
        shift = int(round(abs(value) / grid))
        spread = numpy.zeros(len(mass) + 2 * shift)
        spread[:len(mass)] += 0.5 * mass
        spread[2 * shift:] += 0.5 * mass
        mass = spread
    reach = (len(mass) - 1) // 2
    lowest = (numpy.argmax(numpy.cumsum(mass) >= probability) - reach) * grid
    return 2 * (cursor + lowest)


def test_statistical_eye_known_answers():
    # Three cursors reach their sum with odds 1/8, beyond the probability
    assert statistical_eye(1.0, [0.1, -0.2, 0.05]) == pytest.approx(2 * (1 - 0.35), abs=2 * GRID)
    assert statistical_eye(1.0, [0.1, -0.2, 0.05], probability=0.2) == pytest.approx(2 * (1 - 0.25), abs=2 * GRID)
    assert statistical_eye(0.5, []) == pytest.approx(1.0)
    assert statistical_eye(0.1, [0.3]) == pytest.approx(-0.4, abs=2 * GRID)


# RUNS
def values(text):
    return {name: float(value) for name, value in re.findall(r"\((\w+) ([-+0-9.eE]+)\)", text)}


def initialised(folder, impulse):
    model = AMIModel(str(folder / LIBRARY.name))
    initializer = AMIModelInitializer({"root_name": "paceq_rx", "corner": "tt"})
    initializer.sample_interval = STEP
    initializer.bit_time = UNIT_INTERVAL
    initializer.channel_response = list(impulse)
    model.initialize(initializer)
    return model


def cursors_of(model):
    """Init's pulse for a half-volt symbol at the trained instant and every UI from it."""
    returned = numpy.array(model.initOut)
    pulse = 0.5 * numpy.convolve(returned, numpy.ones(SAMPLES_PER_BIT))[:len(returned)] * STEP
    instant = values(model.ami_params_out)["instant_ps"] * 1e-12
    offsets = numpy.arange(-int(instant // UNIT_INTERVAL), int((len(pulse) * STEP - instant) // UNIT_INTERVAL))
    levels = numpy.interp((instant + offsets * UNIT_INTERVAL) / STEP, numpy.arange(len(pulse)), pulse)
    return dict(zip(offsets.tolist(), levels.tolist())), instant


def worst_patterns(cursors, filler):
    """Bits that put every other cursor against a victim one and a victim zero, twice, so that
    both halves hold a victim of each kind."""
    latest, earliest = max(cursors), -min(cursors)
    bits = []
    for victim in (1, 0, 1, 0):
        against = {offset: int((value < 0) == bool(victim)) for offset, value in cursors.items() if offset}
        bits += list(filler[:17 + len(bits) % 2])
        bits += [against[offset] for offset in range(latest, 0, -1)] + [victim]
        bits += [against[-offset] for offset in range(1, earliest + 1)]
    return bits


def getwave_eye(model, impulse, bits, instant):
    wave = numpy.convolve(numpy.repeat(numpy.array(bits) - 0.5, SAMPLES_PER_BIT), impulse * STEP)
    output, clocks, _ = model.getWave(wave[:len(bits) * SAMPLES_PER_BIT], bits_per_call=len(bits))
    times = numpy.array(clocks[:list(clocks).index(-1)]) + UNIT_INTERVAL / 2
    sampled = numpy.interp(times / STEP, numpy.arange(len(output)), output)
    index = numpy.round((times - instant) / UNIT_INTERVAL).astype(int)
    keep = index >= SETTLE_BITS
    return eye_height(list(sampled[keep]), list(numpy.array(bits)[index[keep]]))


# The statistical eye reaches every pattern, so GetWave's eye is taken over the patterns that put
# each cursor against the victim, after a PRBS7 run.
# A listed miss, printed in signoff/pending (ami-eyes-18dB): on the tt data of the redrawn equaliser
# and the new summer and tap DACs, Init's eye over the 18 dB channel is 138 mV against GetWave's
# 124 mV (11.8%). strict, so that the case fails once it agrees again and its entry must go.
MISSES = {"18dB": "Init's statistical eye 11.8% above GetWave's at 18 dB on the shipped tt data (signoff/pending)"}


@pytest.mark.parametrize("channel", [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=MISSES[name]))
                                     if name in MISSES else name for name in CHANNELS])
def test_init_statistical_eye_matches_getwave(folder, channel):
    loss, echo = CHANNELS[channel]
    impulse = PAD_SCALE * loss_impulse(loss, STEP, 40e-9, echo=echo)
    model = initialised(folder, impulse)
    assert values(model.ami_params_out)["trained"] == 1, model.msg
    cursors, instant = cursors_of(model)
    statistical = statistical_eye(cursors[0], [value for offset, value in cursors.items() if offset])

    filler = prbs7(127)
    bits = list(filler) * 8 + worst_patterns(cursors, filler) * 3 + list(filler)
    measured = getwave_eye(model, impulse, bits, instant)
    assert measured > 0
    assert statistical == pytest.approx(measured, rel=TOLERANCE), (statistical, measured)


# On one PRBS7 stream both flows see the same bits, so Init's pulse summed over them gives GetWave's eye.
@pytest.mark.parametrize("channel", CHANNELS)
def test_init_pulse_over_prbs_matches_getwave(folder, channel):
    loss, echo = CHANNELS[channel]
    impulse = PAD_SCALE * loss_impulse(loss, STEP, 40e-9, echo=echo)
    model = initialised(folder, impulse)
    cursors, instant = cursors_of(model)
    bits = numpy.array(list(prbs7(127)) * 24)
    symbols = 2 * bits - 1
    count = len(bits) - max(-min(cursors), 0)
    superposed = numpy.array([sum(value * symbols[index - offset] for offset, value in cursors.items()
                                  if 0 <= index - offset < len(bits)) for index in range(SETTLE_BITS, count)])
    expected = eye_height(list(superposed), list(bits[SETTLE_BITS:count]))
    measured = getwave_eye(model, impulse, list(bits), instant)
    assert expected == pytest.approx(measured, rel=TOLERANCE), (expected, measured)
