import ctypes
import pathlib
import re
import shutil
import subprocess

import numpy
import pytest
from pyibisami.ami.model import AMIModel, AMIModelInitializer
from pyibisami.ami.parser import parse_ami_file_contents
from synthetic_params import RECORD_SAMPLES, dac_and_timing_lines

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "ami"
LIBRARY = BUILD / "libpaceq_rx.so"
AMI_FILE = ROOT / "ibis" / "paceq_rx.ami"
SHIPPED_TT = ROOT / "ibis" / "paceq_rx_tt.params"
MODEL_TT = ROOT / "model" / "params" / "tt.txt"
IBIS_FILE = ROOT / "ibis" / "paceq_rx.ibs"
UNIT_INTERVAL = 625.0
STEP = 5.0
SAMPLES_PER_BIT = 125
CHANNEL_DELAY = 400.0
EMF_SWING = 0.4  # differential EMF of one symbol in the model's pulse records


@pytest.fixture(scope="module")
def built():
    subprocess.run(["make", "-s", "ami"], cwd=ROOT, check=True, capture_output=True)
    return LIBRARY


# SYNTHETIC DATA
def parameter_text(corner="tt", gain=0.4, padfront=True, padfront_codes=16):
    """A model parameter file whose pad front end is a single cursor: the summer holds gain times
    the pad voltage for exactly one UI."""
    lines = ["corner " + corner, f"unit_interval_ps {UNIT_INTERVAL:g}", f"step_ps {STEP:g}", "pulse_start_ps 0",
             "frontend_start_ps 0"]
    triangle = " ".join(f"{max(0.0, 0.15 * (1 - abs(STEP * n - 500) / 300)):.6g}" for n in range(RECORD_SAMPLES))
    for kind in ("pulse", "frontend"):
        for summer in ("even", "odd"):
            lines += [f"{kind} {summer} {code} {triangle}" for code in range(16)]
    if padfront:
        lines.append("padfront_start_ps 0")
        cursor = " ".join(f"{gain if n < SAMPLES_PER_BIT else 0.0:.6g}" for n in range(600))
        for summer in ("even", "odd"):
            lines += [f"padfront {summer} {code} {cursor}" for code in range(padfront_codes)]
    lines += dac_and_timing_lines()
    return "\n".join(lines) + "\n"


def channel_impulse(count=SAMPLES_PER_BIT * 40):
    """Gaussian impulse of unit area in 1/s, 50 ps wide, CHANNEL_DELAY late."""
    times = numpy.arange(count) * STEP
    impulse = numpy.exp(-0.5 * ((times - CHANNEL_DELAY) / 50.0) ** 2)
    return impulse / (impulse.sum() * STEP * 1e-12)


def install(built, folder, files):
    shutil.copy(built, folder / built.name)
    for name, text in files.items():
        (folder / name).write_text(text)
    return folder / built.name


def initialised(library, impulse, corner="tt"):
    model = AMIModel(str(library))
    initializer = AMIModelInitializer({"root_name": "paceq_rx", "corner": corner})
    initializer.sample_interval = STEP * 1e-12
    initializer.bit_time = UNIT_INTERVAL * 1e-12
    initializer.channel_response = list(impulse)
    model.initialize(initializer)
    return model


def output_values(text):
    return {name: float(value) for name, value in re.findall(r"\((\w+) ([-+0-9.eE]+)\)", text)}


# The AMI API returns 1 on success and 0 on failure. pyibis-ami drops the value, so it is read here.
def raw_init(library, impulse, parameters_in):
    handle = ctypes.CDLL(str(library))
    handle.AMI_Init.restype = ctypes.c_long
    handle.AMI_Init.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.c_long, ctypes.c_double,
                                ctypes.c_double, ctypes.c_char_p, ctypes.POINTER(ctypes.c_char_p),
                                ctypes.POINTER(ctypes.c_void_p), ctypes.POINTER(ctypes.c_char_p)]
    handle.AMI_GetWave.restype = ctypes.c_long
    handle.AMI_GetWave.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.POINTER(ctypes.c_double),
                                   ctypes.POINTER(ctypes.c_char_p), ctypes.c_void_p]
    handle.AMI_Close.argtypes = [ctypes.c_void_p]
    values = (ctypes.c_double * len(impulse))(*impulse)
    out, memory, message = ctypes.c_char_p(), ctypes.c_void_p(), ctypes.c_char_p()
    result = handle.AMI_Init(values, len(impulse), 0, STEP * 1e-12, UNIT_INTERVAL * 1e-12, parameters_in,
                             ctypes.byref(out), ctypes.byref(memory), ctypes.byref(message))
    return handle, result, memory, (message.value or b"").decode()


# AMI FILE
def test_ami_file_parses():
    errors, warnings, root, _, reserved, specific = parse_ami_file_contents(AMI_FILE.read_text())
    assert not errors and not warnings, (errors, warnings)
    assert root == "paceq_rx"
    assert reserved["Init_Returns_Impulse"].pvalue is True
    assert reserved["GetWave_Exists"].pvalue is True
    assert reserved["Ignore_Bits"].pvalue > 0
    assert specific["corner"].pvalue == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert specific["corner"].pdefault == "tt"


def test_make_ships_the_ami_file(built):
    assert (BUILD / "paceq_rx.ami").read_text() == AMI_FILE.read_text()


# INIT
@pytest.mark.parametrize("gain", [0.4, 0.25])
def test_init_returns_impulse_times_gain(built, tmp_path, gain):
    library = install(built, tmp_path, {"paceq_rx_tt.params": parameter_text(gain=gain)})
    impulse = channel_impulse()
    model = initialised(library, impulse)
    assert model.msg.startswith(b"corner tt"), model.msg
    returned = numpy.array(model.initOut)
    assert numpy.max(numpy.abs(returned - gain * impulse)) < 1e-6 * gain * impulse.max()

    values = output_values(model.ami_params_out)
    assert values["trained"] == 1
    assert {"eq_code", "dfe_tap1", "dfe_tap2", "dfe_tap3", "level"} <= set(values)
    # The symbols are +-0.5, so the level (4 mV steps) follows half the cursor.
    assert values["level"] * 0.004 == pytest.approx(0.5 * gain, abs=0.012)
    # A flat cursor one UI wide is open across the UI, so the instant is its middle.
    assert values["instant_ps"] == pytest.approx(CHANNEL_DELAY + UNIT_INTERVAL / 2, abs=0.05 * UNIT_INTERVAL)


def test_corner_selects_its_file(built, tmp_path):
    library = install(built, tmp_path, {"paceq_rx_tt.params": parameter_text(gain=0.4),
                                        "paceq_rx_ss_hot.params": parameter_text(corner="ss_hot", gain=0.3)})
    impulse = channel_impulse()
    for corner, gain in (("ss_hot", 0.3), ("tt", 0.4)):
        returned = numpy.array(initialised(library, impulse, corner).initOut)
        assert numpy.max(numpy.abs(returned - gain * impulse)) < 1e-6 * impulse.max(), corner


# FAILURES
def test_missing_parameter_file_fails(built, tmp_path):
    library = install(built, tmp_path, {})
    _, result, _, message = raw_init(library, channel_impulse(), b'(paceq_rx (corner "tt"))')
    assert result == 0
    assert "paceq_rx_tt.params" in message and str(tmp_path) in message
    model = initialised(library, channel_impulse())
    assert b"paceq_rx_tt.params" in model.msg


@pytest.mark.parametrize("codes", [0, 15])
def test_missing_padfront_fails(built, tmp_path, codes):
    text = parameter_text(padfront=codes > 0, padfront_codes=codes)
    library = install(built, tmp_path, {"paceq_rx_tt.params": text})
    _, result, _, message = raw_init(library, channel_impulse(), b'(paceq_rx (corner "tt"))')
    assert result == 0
    assert "padfront" in message


def test_unknown_corner_and_file_of_another_corner_fail(built, tmp_path):
    library = install(built, tmp_path, {"paceq_rx_tt.params": parameter_text(),
                                        "paceq_rx_ss_cold.params": parameter_text(corner="tt")})
    _, result, _, message = raw_init(library, channel_impulse(), b'(paceq_rx (corner "nokit"))')
    assert result == 0 and "nokit" in message
    _, result, _, message = raw_init(library, channel_impulse(), b'(paceq_rx (corner "ss_cold"))')
    assert result == 0 and "ss_cold" in message


# A pad front end of 2 mV a volt leaves the summer at 1 mV, far below the signal check's level.
def test_failed_training_is_reported(built, tmp_path):
    library = install(built, tmp_path, {"paceq_rx_tt.params": parameter_text(gain=0.002)})
    model = initialised(library, channel_impulse())
    assert b"not trained" in model.msg, model.msg
    assert output_values(model.ami_params_out)["trained"] == 0
    _, result, _, message = raw_init(library, channel_impulse(), b'(paceq_rx (corner "tt"))')
    assert "not trained" in message and "trained at" not in message


def test_garbled_impulse_fails(built, tmp_path):
    library = install(built, tmp_path, {"paceq_rx_tt.params": parameter_text()})
    impulse = channel_impulse()
    impulse[300] = numpy.nan
    _, result, _, message = raw_init(library, impulse, b'(paceq_rx (corner "tt"))')
    assert result == 0 and "non-number" in message


# GETWAVE
def test_getwave_one_call(built, tmp_path):
    gain = 0.4
    library = install(built, tmp_path, {"paceq_rx_tt.params": parameter_text(gain=gain)})
    impulse = channel_impulse()
    model = initialised(library, impulse)
    instant = output_values(model.ami_params_out)["instant_ps"]

    bits = numpy.random.default_rng(7).integers(0, 2, 300)
    wave = numpy.convolve(numpy.repeat(bits - 0.5, SAMPLES_PER_BIT), impulse * STEP * 1e-12)[:len(bits) * SAMPLES_PER_BIT]
    output, clocks, parameters_out = model.getWave(wave, bits_per_call=len(bits))

    assert len(clocks) <= len(bits) + 8
    end = list(clocks).index(-1)
    times = 1e12 * clocks[:end]
    assert end == len(bits) - 1  # the last instant lies beyond the wave
    assert times[0] == pytest.approx(instant - UNIT_INTERVAL / 2, abs=1e-3)
    assert times[0] == pytest.approx(CHANNEL_DELAY, abs=0.05 * UNIT_INTERVAL)
    assert numpy.allclose(numpy.diff(times), UNIT_INTERVAL, atol=1e-3)

    # The summer at each instant holds gain times the half-volt symbol, less the taps' small steps.
    sampled = output[numpy.round((times + UNIT_INTERVAL / 2) / STEP).astype(int)]
    expected = gain * (bits[:end] - 0.5)
    assert numpy.max(numpy.abs(sampled[8:] - expected[8:])) < 0.02
    values = output_values(parameters_out[-1])
    assert {"dfe_tap1", "dfe_tap2", "dfe_tap3", "eq_code"} <= set(values)


# The odd slicers sample after their own clock path, here 60 ps later than the even ones.
def test_odd_bits_sample_at_their_own_clock_path(built, tmp_path):
    text = parameter_text().replace("clock_path_odd_ps 450", "clock_path_odd_ps 510")
    library = install(built, tmp_path, {"paceq_rx_tt.params": text})
    impulse = channel_impulse()
    model = initialised(library, impulse)
    bits = numpy.random.default_rng(5).integers(0, 2, 120)
    wave = numpy.convolve(numpy.repeat(bits - 0.5, SAMPLES_PER_BIT), impulse * STEP * 1e-12)[:len(bits) * SAMPLES_PER_BIT]
    # The instant lies after the first bit starts, so the first clock is bit 0, an even one.
    instant = output_values(model.ami_params_out)["instant_ps"]
    _, clocks, _ = model.getWave(wave, bits_per_call=len(bits))
    times = 1e12 * clocks[:list(clocks).index(-1)]
    assert 0 < instant < UNIT_INTERVAL + CHANNEL_DELAY and times[0] == pytest.approx(instant - UNIT_INTERVAL / 2, abs=1e-3)
    steps = numpy.diff(times)
    assert numpy.allclose(steps[0::2], UNIT_INTERVAL + 60, atol=1e-3)
    assert numpy.allclose(steps[1::2], UNIT_INTERVAL - 60, atol=1e-3)


def test_clock_times_stay_in_the_caller_buffer(built, tmp_path):
    library = install(built, tmp_path, {"paceq_rx_tt.params": parameter_text()})
    impulse = channel_impulse()
    handle, result, memory, message = raw_init(library, impulse, b'(paceq_rx (corner "tt"))')
    assert result == 1, message
    bits_per_call, guard = 20, 16
    bits = numpy.random.default_rng(3).integers(0, 2, 107)
    wave = numpy.convolve(numpy.repeat(bits - 0.5, SAMPLES_PER_BIT), impulse * STEP * 1e-12)[:len(bits) * SAMPLES_PER_BIT]
    times = []
    out = ctypes.c_char_p()
    for start in range(0, len(wave), bits_per_call * SAMPLES_PER_BIT):
        chunk = wave[start:start + bits_per_call * SAMPLES_PER_BIT]
        samples = (ctypes.c_double * len(chunk))(*chunk)
        clocks = (ctypes.c_double * (bits_per_call + 8 + guard))(*([7.0] * (bits_per_call + 8 + guard)))
        assert handle.AMI_GetWave(samples, len(chunk), clocks, ctypes.byref(out), memory) == 1
        values = list(clocks)
        assert values[bits_per_call + 8:] == [7.0] * guard
        end = values.index(-1)
        times += values[:end]
    handle.AMI_Close(memory)
    assert len(times) == len(bits) - 1
    assert numpy.allclose(numpy.diff(times), UNIT_INTERVAL * 1e-12, rtol=0, atol=1e-15)


# MODEL READER
def test_model_reads_padfront_records(tmp_path):
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True, capture_output=True)
    path = tmp_path / "with_padfront.txt"
    path.write_text(parameter_text())
    result = subprocess.run([str(ROOT / "build" / "model" / "paceq_model"), "--params", str(path), "--bits", "200"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


# AGAINST THE MODEL
def pad_impulse(folder, comp_farads):
    """EMF-to-pad impulse (1/s, 5 ps apart, from the EMF edge) of the project's channel into the
    IBIS load: 50 ohm a leg to a common mode and C_comp a pin."""
    deck = f"""pad step of the project channel into the IBIS load
.include {ROOT / 'channel' / 'transmitter.spice'}
.include {ROOT / 'channel' / 'channel.spice'}
vemfp emfp 0 pwl(0 0 1p 0.5)
vemfn emfn 0 pwl(0 0 1p -0.5)
xtransmitter emfp emfn linep linen transmitter
xchannel linep linen padp padn channel
rtermp padp vcm 50
rtermn padn vcm 50
vcm vcm 0 1.2
ccompp padp 0 {comp_farads:.6g}
ccompn padn 0 {comp_farads:.6g}
.control
set num_threads=1
tran 1p 14n 0 1p
wrdata {folder / 'pad.dat'} v(padp)-v(padn)
quit
.endc
.end
"""
    (folder / "pad.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", str(folder / "pad.sp")], cwd=folder, check=True, capture_output=True)
    data = numpy.loadtxt(folder / "pad.dat")
    grid = numpy.arange(0, 14000 - STEP, STEP) * 1e-12
    step = numpy.interp(grid, data[:, 0], data[:, 1])
    return numpy.diff(step, prepend=0.0) / (STEP * 1e-12)


def records(text, key):
    found = {}
    for line in text.splitlines():
        words = line.split("#")[0].split()
        if len(words) > 3 and words[0] == key and words[1] == "even":
            found[int(words[2])] = numpy.array([float(word) for word in words[3:]])
        elif len(words) == 2 and words[0] in (key + "_start_ps", "step_ps"):
            found[words[0]] = float(words[1])
    return found


# The project's own check of Init against the model, on the shipped tt data. The margin is the
# AMI rows' 20% halved.
def test_init_reproduces_model_pulse(built, tmp_path):
    assert SHIPPED_TT.exists() and MODEL_TT.exists(), "the shipped and the model's tt parameter files are needed"
    text = SHIPPED_TT.read_text()
    comp = re.search(r"^C_comp\s+([0-9.]+)fF", IBIS_FILE.read_text(), re.MULTILINE)
    assert comp, f"no typical C_comp in {IBIS_FILE}"
    impulse = pad_impulse(tmp_path, float(comp.group(1)) * 1e-15)

    library = install(built, tmp_path, {"paceq_rx_tt.params": text})
    # Symbols of +-0.5 on this impulse give the model's EMF of +-EMF_SWING.
    model = initialised(library, 2 * EMF_SWING * impulse)
    values = output_values(model.ami_params_out)
    assert values.get("trained") == 1, model.msg
    code = int(values["eq_code"])

    returned = numpy.array(model.initOut)
    ami_pulse = 0.5 * numpy.convolve(returned, numpy.ones(SAMPLES_PER_BIT))[:len(returned)] * STEP * 1e-12
    # The shipped file keeps no pulse records, so the model's pulse comes from the model's own
    # parameter file of the same corner, whose records are every 20 ps.
    pulses = records(MODEL_TT.read_text(), "pulse")
    padfront = records(text, "padfront")
    stride = int(round(pulses["step_ps"] / STEP))
    delay = int(numpy.ceil(-min(0.0, padfront["padfront_start_ps"]) / STEP - 1e-9))
    start = int(round(pulses["pulse_start_ps"] / STEP))
    model_pulse = pulses[code]
    ami_aligned = ami_pulse[delay + start::stride][:len(model_pulse)]
    peak = numpy.argmax(model_pulse)
    assert ami_aligned[peak] == pytest.approx(model_pulse[peak], rel=0.1)
    assert numpy.max(numpy.abs(ami_aligned - model_pulse[:len(ami_aligned)])) < 0.1 * model_pulse[peak]
