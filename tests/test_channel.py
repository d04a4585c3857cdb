import importlib.util
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "channel" / "channel.spice"
sys.path.insert(0, str(ROOT / "benches"))
import prbs  # noqa: E402

NEPER_DB = 20.0 / math.log(10.0)
SKIN_DB = 6.0  # at 800 MHz for l = 1
DIELECTRIC_DB = 8.0
LENGTHS = {"channel": 1.0, "channel_18db": 18.0 / 14.0}
RESISTANCE_DC = {"channel": 0.920, "channel_18db": 1.902}  # ohm per leg, from the fit
UNIT_INTERVAL = 625e-12
RAMP = 75e-12


def formula_db(frequency, length):
    ratio = np.asarray(frequency) / 800e6
    return -length * (SKIN_DB * np.sqrt(ratio) + DIELECTRIC_DB * ratio)


def run_ngspice(tmp_path, name, body):
    deck = tmp_path / f"{name}.cir"
    deck.write_text(f"{name}\n.include {CHANNEL}\n{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "error" not in log.lower(), log
    return log


def read_columns(path, count):
    """wrdata writes the scale before every vector, so keep the scale once and each value."""
    table = np.loadtxt(path, ndmin=2)
    assert table.shape[1] == 2 * count, f"{path} has {table.shape[1]} columns"
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


def differential_bench(subcircuit, source):
    return f"""
{source}
rsourcep sourcep inp 50
rsourcen sourcen inn 50
xchannel inp inn outp outn {subcircuit}
rloadp outp 0 50
rloadn outn 0 50
"""


# S21
@pytest.mark.parametrize("subcircuit", sorted(LENGTHS))
def test_s21_follows_formula(tmp_path, subcircuit):
    source = "vsourcep sourcep 0 dc 0 ac 1\nvsourcen sourcen 0 dc 0 ac -1"
    output = tmp_path / "s21.txt"
    run_ngspice(tmp_path, "s21", differential_bench(subcircuit, source) + f"""
.control
set num_threads=1
ac dec 50 1e7 3.2e9
let s21 = v(outp) - v(outn)
let line = s21 / (v(xchannel.delayp) - v(xchannel.delayn))
wrdata {output} mag(s21) real(line) imag(line)
.endc""")
    frequency, (magnitude, real, imaginary) = read_columns(output, 3)
    assert frequency[0] == pytest.approx(1e7) and frequency[-1] == pytest.approx(3.2e9)
    error = 20.0 * np.log10(magnitude) - formula_db(frequency, LENGTHS[subcircuit])
    print(f"{subcircuit}: worst S21 error {np.max(np.abs(error)):.3f} dB")
    assert np.max(np.abs(error)) < 0.5
    at_800 = np.interp(800e6, frequency, 20.0 * np.log10(magnitude))
    assert at_800 == pytest.approx(-14.0 * LENGTHS[subcircuit], abs=0.2)

    # the matched T line behind the ladder is a pure 1 ns delay
    delay = np.exp(-2j * math.pi * frequency * 1e-9)
    assert np.max(np.abs(real + 1j * imaginary - delay)) < 1e-3


# PULSE AGAINST THE AC RESPONSE
def test_pulse_matches_ac_response(tmp_path):
    step = 5e-12
    samples = 4000  # 20 ns window, 50 MHz bins
    start = 1e-9
    emf = 1.0
    time = np.arange(samples) * step
    pulse = np.interp(time, [0, start - RAMP / 2, start + RAMP / 2,
                             start + UNIT_INTERVAL - RAMP / 2, start + UNIT_INTERVAL + RAMP / 2, time[-1]],
                      [0, 0, emf, emf, 0, 0])
    frequency = np.fft.rfftfreq(samples, step)

    transfer_file = tmp_path / "transfer.txt"
    pulse_file = tmp_path / "pulse.txt"

    def edges(level):
        return (f"0 0 {start - RAMP / 2} 0 {start + RAMP / 2} {level} {start + UNIT_INTERVAL - RAMP / 2} {level} "
                f"{start + UNIT_INTERVAL + RAMP / 2} 0")

    source = (f"vsourcep sourcep 0 dc 0 ac 0.5 pwl({edges(emf)})\n"
              f"vsourcen sourcen 0 dc 0 ac -0.5 pwl({edges(-emf)})")
    run_ngspice(tmp_path, "pulse", differential_bench("channel", source) + f"""
.control
set num_threads=1
ac lin {len(frequency)} 0 {frequency[-1]}
let transfer = v(outp) - v(outn)
wrdata {transfer_file} real(transfer) imag(transfer)
tran {step} {time[-1]} 0 {step}
wrdata {pulse_file} v(outp)-v(outn)
.endc""")
    ac_frequency, (real, imaginary) = read_columns(transfer_file, 2)
    assert np.allclose(ac_frequency, frequency, rtol=1e-6, atol=1.0)
    # transfer is the differential output for 1 V of differential EMF
    expected = np.fft.irfft(np.fft.rfft(2.0 * pulse) * (real + 1j * imaginary), samples)
    tran_time, (simulated,) = read_columns(pulse_file, 1)
    simulated = np.interp(time, tran_time, simulated)
    peak = np.max(np.abs(expected))
    error = np.max(np.abs(simulated - expected)) / peak
    print(f"pulse peak {peak * 1e3:.2f} mV at {time[np.argmax(expected)] * 1e9:.3f} ns, "
          f"worst difference {100 * error:.2f} % of peak")
    assert time[np.argmax(simulated)] == pytest.approx(time[np.argmax(expected)], abs=10e-12)
    assert error < 0.05


# DC RESISTANCE
@pytest.mark.parametrize("subcircuit", sorted(LENGTHS))
def test_dc_resistance(tmp_path, subcircuit):
    log = run_ngspice(tmp_path, "resistance", f"""
itestp 0 inp dc 1m
itestn 0 inn dc 2m
xchannel inp inn outp outn {subcircuit}
vsensep outp 0 0
vsensen outn 0 0
.control
set num_threads=1
op
echo "resistance_p = $&v(inp)"
echo "resistance_n = $&v(inn)"
.endc""")
    values = {}
    for line in log.splitlines():
        if line.startswith("resistance_"):
            name, value = line.split("=")
            values[name.strip()] = float(value)
    assert set(values) == {"resistance_p", "resistance_n"}, log
    print(f"{subcircuit}: {values['resistance_p'] * 1e3:.3f} ohm per leg")
    assert values["resistance_p"] * 1e3 == pytest.approx(RESISTANCE_DC[subcircuit], rel=0.01)
    assert values["resistance_n"] * 1e3 / 2.0 == pytest.approx(RESISTANCE_DC[subcircuit], rel=0.01)


# TRANSMITTER
def test_transmitter_holds_zero_until_the_first_bit(tmp_path):
    start = 3e-9
    bits = prbs.lane_bits()[:24]
    output = tmp_path / "transmitter.txt"
    lines = "\n".join(prbs.transmitter_lines(bits, start, UNIT_INTERVAL, "outp", "outn"))
    run_ngspice(tmp_path, "transmitter", f"""
{lines}
rterminationp outp centre 50
rterminationn outn centre 50
vcentre centre 0 1.2
.control
set num_threads=1
tran 5p {start + len(bits) * UNIT_INTERVAL + 2e-9} 0 5p
wrdata {output} v(linep)-v(linen) v(outp)-v(outn) v(linep)
.endc""")
    time, (line, received, linep) = read_columns(output, 3)
    before = time < start - RAMP
    assert np.max(np.abs(line[before])) < 1e-3
    assert np.max(np.abs(received[before])) < 1e-3
    assert np.min(linep[before]) > 1.19 and np.max(linep[before]) < 1.21  # coupling charged at the op point

    # mid-bit level at the channel input follows each bit at half the EMF
    middle = start + (np.arange(len(bits)) + 0.5) * UNIT_INTERVAL
    level = np.interp(middle, time, line)
    sign = np.where(np.array(bits) == 1, 1.0, -1.0)
    assert np.all(level * sign > 0.1)
    assert np.max(np.abs(level)) == pytest.approx(0.2, rel=0.15)


# GENERATOR
def tokens(text):
    """Words of a netlist, with numbers as floats so a last-digit change from another BLAS passes."""
    words = []
    for word in text.split():
        try:
            if "=" in word:
                key, value = word.split("=", 1)
                words.extend([key, float(value)])
            else:
                words.append(float(word))
        except ValueError:
            words.append(word)
    return words


def test_generated_file_is_current(tmp_path):
    specification = importlib.util.spec_from_file_location("fit", ROOT / "channel" / "fit.py")
    fit = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(fit)
    fresh = tmp_path / "channel.spice"
    fit.main(fresh)
    committed, generated = tokens(CHANNEL.read_text()), tokens(fresh.read_text())
    assert len(committed) == len(generated)
    for old, new in zip(committed, generated):
        if isinstance(old, float) and isinstance(new, float):
            assert new == pytest.approx(old, rel=1e-4, abs=1e-30)
        else:
            assert old == new


# IMPULSE FROM THE LOSS FORMULA
sys.path.insert(0, str(ROOT / "channel"))
from impulse import loss_impulse  # noqa: E402


@pytest.mark.parametrize("loss", [10.0, 14.0, 18.0])
def test_loss_impulse_follows_the_formula(loss):
    step = 5e-12
    impulse = loss_impulse(loss, step, 60e-9, delay=1e-9)
    frequency = np.fft.rfftfreq(1 << 16, step)
    response = np.abs(np.fft.rfft(impulse * step, 1 << 16))
    for at in (200e6, 800e6, 1.6e9):
        measured = 20 * np.log10(np.interp(at, frequency, response))
        assert measured == pytest.approx(formula_db(at, loss / 14.0), abs=0.05), at
    assert not np.any(impulse[:int(1e-9 / step)])
    assert np.argmax(impulse) * step > 1e-9


def test_loss_impulse_echo_is_a_late_copy():
    step = 10e-12
    plain = loss_impulse(14.0, step, 40e-9)
    echoed = loss_impulse(14.0, step, 40e-9, echo=0.2, echo_delay=2e-9)
    shift = int(round(2e-9 / step))
    assert np.allclose(echoed[:shift], plain[:shift])
    assert np.allclose(echoed[shift:] - plain[shift:], 0.2 * plain[:-shift])


@pytest.mark.parametrize("arguments", [(14.0, 0.0, 40e-9), (14.0, 5e-12, 0.5e-9), (-1.0, 5e-12, 40e-9),
                                       (14.0, 5e-12, 400e-9)])
def test_loss_impulse_refuses_bad_arguments(arguments):
    with pytest.raises(ValueError):
        loss_impulse(*arguments)
