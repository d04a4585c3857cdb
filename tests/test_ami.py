import ctypes
import pathlib
import re
import shutil
import subprocess

import numpy
import pytest
from pyibisami.ami.configurator import AMIParamConfigurator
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


SYNTHETIC_TAP_VOLTS = -0.0025  # a code's step in dac_and_timing_lines, settled within its UI


def feedback(values, count, steps=None, settled=(1.0, 1.0, 1.0)):
    """The DFE's part of Init's impulse: for each tap a delta at the start of its cursor's window,
    whose area times the half-volt symbol is the tap's step, and the unsettled rest two cursors on.
    steps maps a tap to its step at the trained code; the synthetic files' steps by default."""
    deltas = numpy.zeros(count)
    for tap in (1, 2, 3):
        step = steps[tap] if steps else SYNTHETIC_TAP_VOLTS * values[f"dfe_tap{tap}"]
        for cursor, share in ((tap, settled[tap - 1]), (tap + 2, 1 - settled[tap - 1])):
            position = (values["instant_ps"] + (cursor - 0.5) * UNIT_INTERVAL) / STEP
            low = int(numpy.floor(position))
            height = share * step / 0.5 / (STEP * 1e-12)
            deltas[low] += (1 - (position - low)) * height
            deltas[low + 1] += (position - low) * height
    return deltas


def tap_steps(text, values):
    """Each tap's step at its trained code, the mean of the halves' tables, and its settled fraction."""
    tables, settled = {}, {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 3 and words[0] == "tap":
            tables[(words[1], int(words[2]))] = [float(word) for word in words[3:]]
        elif len(words) == 3 and words[0] == "tap_settle":
            settled[int(words[1])] = float(words[2])
    steps = {tap: 0.5 * sum(tables[(summer, tap)][int(values[f"dfe_tap{tap}"]) + 31] for summer in ("even", "odd"))
             for tap in (1, 2, 3)}
    return steps, tuple(settled[tap] for tap in (1, 2, 3))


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
    assert reserved["DLL_Path"].pusage == "In"
    assert sorted(reserved["Supporting_Files"].pvalue) == sorted(path.name for path in ROOT.glob("ibis/paceq_rx_*.params"))
    assert specific["corner"].pcorners == {"typ": "tt", "min": "ss_hot", "max": "ff_cold"}
    assert specific["corner_name"].pvalue == ["ibis", "tt", "ss_hot", "ss_cold", "ff_cold"]
    assert specific["corner_name"].pdefault == "ibis"


# Every parameter that Init and GetWave return is declared with Usage Out, and every one declared is returned.
def test_returned_parameters_are_declared(built, tmp_path):
    _, _, _, _, _, specific = parse_ami_file_contents(AMI_FILE.read_text())
    declared = {name for name, parameter in specific.items() if parameter.pusage == "Out"}
    library = install(built, tmp_path, {"paceq_rx_tt.params": parameter_text()})
    impulse = channel_impulse()
    model = initialised(library, impulse)
    assert set(output_values(model.ami_params_out)) == declared
    bits = numpy.random.default_rng(2).integers(0, 2, 60)
    wave = numpy.convolve(numpy.repeat(bits - 0.5, SAMPLES_PER_BIT), impulse * STEP * 1e-12)[:len(bits) * SAMPLES_PER_BIT]
    _, _, parameters_out = model.getWave(wave, bits_per_call=len(bits))
    assert set(output_values(parameters_out[-1])) <= declared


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
    values = output_values(model.ami_params_out)
    assert numpy.max(numpy.abs(returned - feedback(values, len(impulse)) - gain * impulse)) < 1e-6 * gain * impulse.max()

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
        model = initialised(library, impulse, corner)
        returned = numpy.array(model.initOut) - feedback(output_values(model.ami_params_out), len(impulse))
        assert numpy.max(numpy.abs(returned - gain * impulse)) < 1e-6 * impulse.max(), corner


# A post-cursor of 0.3 of the cursor trains tap 1, and Init's pulse carries the tap's step there.
def test_init_applies_the_taps_at_their_cursors(built, tmp_path):
    gain = 0.4
    library = install(built, tmp_path, {"paceq_rx_tt.params": parameter_text(gain=gain)})
    impulse = channel_impulse()
    impulse += 0.3 * numpy.roll(impulse, SAMPLES_PER_BIT)
    model = initialised(library, impulse)
    values = output_values(model.ami_params_out)
    assert values["trained"] == 1, model.msg
    post_cursor = 0.5 * gain * 0.3
    assert values["dfe_tap1"] * SYNTHETIC_TAP_VOLTS == pytest.approx(-post_cursor, abs=2 * 0.0025)

    returned = numpy.array(model.initOut)
    pulse = 0.5 * numpy.convolve(returned, numpy.ones(SAMPLES_PER_BIT))[:len(returned)] * STEP * 1e-12
    cursor = int(round(values["instant_ps"] / STEP))
    assert pulse[cursor] == pytest.approx(0.5 * gain, rel=0.02)
    assert abs(pulse[cursor + SAMPLES_PER_BIT]) < 2 * 0.0025
    without = 0.5 * numpy.convolve(returned - feedback(values, len(returned)), numpy.ones(SAMPLES_PER_BIT))
    assert without[cursor + SAMPLES_PER_BIT] * STEP * 1e-12 == pytest.approx(post_cursor, rel=0.02)


# The simulator's corner picks the Corner value; corner_name picks ss_cold, which has no IBIS column.
def test_ibis_corner_and_corner_name_select_the_file(built, tmp_path):
    files = {f"paceq_rx_{corner}.params": parameter_text(corner=corner, gain=gain)
             for corner, gain in (("tt", 0.4), ("ss_hot", 0.3), ("ff_cold", 0.45), ("ss_cold", 0.35))}
    library = install(built, tmp_path, files)
    configurator = AMIParamConfigurator(AMI_FILE.read_text())
    impulse = channel_impulse()
    for simulator, corner in (("typ", "tt"), ("min", "ss_hot"), ("max", "ff_cold")):
        configurator.sim_corner = simulator
        model = AMIModel(str(library))
        initializer = AMIModelInitializer(configurator.input_ami_params)
        initializer.sample_interval = STEP * 1e-12
        initializer.bit_time = UNIT_INTERVAL * 1e-12
        initializer.channel_response = list(impulse)
        model.initialize(initializer)
        assert model.msg.startswith(f"corner {corner},".encode()), (simulator, model.msg)
    _, result, _, message = raw_init(library, impulse, b'(paceq_rx (corner "ss_hot")(corner_name "ss_cold"))')
    assert result == 1 and message.startswith("corner ss_cold,"), message
    _, result, _, message = raw_init(library, impulse, b'(paceq_rx (corner "ff_cold")(corner_name "ibis"))')
    assert result == 1 and message.startswith("corner ff_cold,"), message


@pytest.mark.parametrize("parameters, named", [
    (b'(paceq_rx (corners "tt"))', "corners"),
    (b'(paceq_rx (corner "tt")(corner_nam "ss_cold"))', "corner_nam"),
    (b'(paceq_rx (corner_name "ss_colt"))', "ss_colt"),
    (b'(paceq_rx (corner "typ_slow"))', "typ_slow"),
    (b'(paceq_rx (corner "tt")', "not closed"),
    (b'(paceq_rx (corner "tt" "ss_hot"))', "(name value)"),
    (b'(pacq_rx (corner "tt"))', "paceq_rx"),
])
def test_misspelt_or_garbled_parameters_are_reported(built, tmp_path, parameters, named):
    library = install(built, tmp_path, {"paceq_rx_tt.params": parameter_text()})
    _, result, _, message = raw_init(library, channel_impulse(), parameters)
    assert result == 0
    assert named in message or (named == "not closed" and "closed" in message), message


# A simulator that runs the library from another folder names the kit's folder in DLL_Path.
def test_dll_path_finds_the_corner_data(built, tmp_path):
    kit, elsewhere = tmp_path / "kit", tmp_path / "run"
    kit.mkdir()
    elsewhere.mkdir()
    (kit / "paceq_rx_tt.params").write_text(parameter_text())
    library = install(built, elsewhere, {})
    impulse = channel_impulse()
    for given in (str(kit), str(kit) + "/", str(kit / "libpaceq_rx.so")):
        _, result, _, message = raw_init(library, impulse, f'(paceq_rx (corner "tt")(DLL_Path "{given}"))'.encode())
        assert result == 1, (given, message)
    _, result, _, message = raw_init(library, impulse, b'(paceq_rx (corner "tt"))')
    assert result == 0 and str(elsewhere) in message and "paceq_rx_tt.params" in message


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


# A front end that peaks 100 ps after the pad puts the first instant within half a UI of the
# wave's start, whose clock time would be negative, so that bit has no clock time.
def test_clock_times_are_never_negative(built, tmp_path):
    peak = " ".join(f"{max(0.0, 0.4 * (1 - abs(STEP * n - 100) / 100)):.6g}" for n in range(600))
    lines = [" ".join(line.split()[:3] + [peak]) if line.startswith("padfront ") else line
             for line in parameter_text().splitlines()]
    library = install(built, tmp_path, {"paceq_rx_tt.params": "\n".join(lines) + "\n"})
    impulse = numpy.zeros(SAMPLES_PER_BIT * 40)
    impulse[0] = 1 / (STEP * 1e-12)
    model = initialised(library, impulse)
    instant = output_values(model.ami_params_out)["instant_ps"]
    assert 0 < instant < UNIT_INTERVAL / 2, model.msg
    bits = numpy.random.default_rng(7).integers(0, 2, 50)
    wave = numpy.convolve(numpy.repeat(bits - 0.5, SAMPLES_PER_BIT), impulse * STEP * 1e-12)[:len(bits) * SAMPLES_PER_BIT]
    _, clocks, _ = model.getWave(wave, bits_per_call=len(bits))
    times = numpy.array([time for time in clocks if time != -1]) * 1e12
    assert times.min() >= 0
    assert times[0] == pytest.approx(instant + UNIT_INTERVAL / 2, abs=1e-3)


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

    # The model's pulse records hold no DFE, so the taps' part is taken out of Init's impulse.
    steps, settled = tap_steps(text, values)
    returned = numpy.array(model.initOut)
    returned -= feedback(values, len(returned), steps, settled)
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
