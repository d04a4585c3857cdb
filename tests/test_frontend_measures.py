import math
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
EQUALISER_AC = ROOT / "benches" / "equaliser_ac.sp"
CAL_LEAK = ROOT / "benches" / "cal_leak.sp"


def measurement(deck, heading):
    """The deck's text from a section heading to its end, so the test runs the bench's own lines."""
    text = deck.read_text()
    start = text.index(heading)
    return text[start:]


def run(tmp_path, name, circuit, tail):
    deck = tmp_path / f"{name}.sp"
    deck.write_text(f"{name}\n.param vdd=1.8\n{circuit}\n{tail}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def figure(log, name):
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)", log, re.M)
    assert len(found) == 1, log
    return float(found[0])


# EQUALISER STEPS
# Each side is a series R1 with C across it into R2, so the gain rises from R2 / (R1 + R2) at
# DC towards one. R1 follows the code, which sets the peaking of every code in closed form.
def divider_circuit(r1, load="0"):
    return f""".param code=0 calibrate=0 r1={{{r1}}}
vin_p corep 0 dc 0 ac 0.5
vin_n coren 0 dc 0 ac -0.5
rseries_p corep outp {{r1}}
rseries_n coren outn {{r1}}
cseries_p corep outp 1p
cseries_n coren outn 1p
rshunt_p outp 0 1k
rshunt_n outn 0 1k
cload_p outp 0 {load}
cload_n outn 0 {load}
"""


def divider_peak_db(r1, load=0.0):
    def gain(frequency):
        omega = 2 * math.pi * frequency
        series = r1 / (1 + 1j * omega * r1 * 1e-12)
        shunt = 1e3 / (1 + 1j * omega * 1e3 * load)
        return abs(shunt / (shunt + series))
    return 20 * math.log10(gain(8e8) / gain(1e6))


def step_figures(tmp_path, name, r1_expression, r1_of_code, load=0.0):
    tail = measurement(EQUALISER_AC, "* RESPONSE AT EVERY CODE")
    log = run(tmp_path, name, divider_circuit(r1_expression, f"{load:g}"), tail)
    peaks = [divider_peak_db(r1_of_code(code), load) for code in range(16)]
    steps = [b - a for a, b in zip(peaks, peaks[1:])]
    return log, peaks, steps


@pytest.mark.parametrize("name, expression, function", [
    ("rising", "200 + 60 * code * code", lambda code: 200 + 60 * code * code),
    ("falling", "14000 - 60 * (15 - code) * (15 - code)", lambda code: 14000 - 60 * (15 - code) ** 2),
])
def test_equaliser_steps_have_known_largest_and_smallest(tmp_path, name, expression, function):
    log, peaks, steps = step_figures(tmp_path, name, expression, function)
    assert figure(log, "peak_step_largest_db") == pytest.approx(max(steps), abs=0.005)
    assert figure(log, "peak_step_smallest_db") == pytest.approx(min(steps), abs=0.005)
    assert figure(log, "peak_top_db") == pytest.approx(peaks[15], abs=0.005)
    assert max(steps) > 2 * min(steps) > 0


def test_equaliser_steps_pick_their_ends_in_both_orders(tmp_path):
    _, _, rising = step_figures(tmp_path, "rising", "200 + 60 * code * code", lambda code: 200 + 60 * code * code)
    _, _, falling = step_figures(tmp_path, "falling", "14000 - 60 * (15 - code) * (15 - code)",
                                 lambda code: 14000 - 60 * (15 - code) ** 2)
    assert rising.index(max(rising)) != falling.index(max(falling))
    assert rising.index(min(rising)) != falling.index(min(falling))


def test_equaliser_step_of_a_falling_code_is_negative(tmp_path):
    log, _, steps = step_figures(tmp_path, "backwards", "12000 - 700 * code", lambda code: 12000 - 700 * code)
    assert min(steps) < 0
    assert figure(log, "peak_step_smallest_db") == pytest.approx(min(steps), abs=0.005)


def test_equaliser_code_zero_magnitude_of_a_droop(tmp_path):
    # A large load capacitor makes code zero droop, so its peaking is negative.
    log, peaks, _ = step_figures(tmp_path, "droop", "200 + 60 * code", lambda code: 200 + 60 * code, load=1e-12)
    assert peaks[0] < -1
    assert figure(log, "peak_zero_db") == pytest.approx(peaks[0], abs=0.005)
    assert figure(log, "peak_zero_magnitude_db") == pytest.approx(-peaks[0], abs=0.005)


def test_equaliser_steps_without_an_output_print_no_figure(tmp_path):
    circuit = divider_circuit("200 + 60 * code").replace("rshunt_n outn 0 1k\n", "").replace("cload_n outn 0 0\n", "")
    circuit = circuit.replace("rseries_n coren outn {r1}\n", "").replace("cseries_n coren outn 1p\n", "")
    log = run(tmp_path, "missing", circuit, measurement(EQUALISER_AC, "* RESPONSE AT EVERY CODE"))
    assert not re.search(r"^(peak_step_(largest|smallest)|peak_zero(_magnitude)?|peak_top)_db = [-+0-9]", log, re.M), log


# CAL LEAK
# The outputs carry a known leak through ideal sources: a pulse of one sign on outp and one of
# the other sign on outn, each in proportion to leg.
def leak_circuit(positive, negative):
    return f""".param leg=0.2
vswing_p corep 0 pwl(0 1.2 3n 1.2 3.1n {{1.2 + leg}})
vswing_n coren 0 pwl(0 1.2 3n 1.2 3.1n {{1.2 - leg}})
vpulse_p pulse_p 0 pwl(0 0 5n 0 5.2n 1 5.4n 0)
vpulse_n pulse_n 0 pwl(0 0 12n 0 12.2n 1 12.4n 0)
eoutp outp 0 vol='1.8 + {positive} * leg * v(pulse_p)'
eoutn outn 0 vol='1.8 + {negative} * leg * v(pulse_n)'
"""


@pytest.mark.parametrize("positive, negative, expected", [(0.002, 0.005, 1.0), (0.006, 0.001, 1.2)])
def test_cal_leak_is_the_largest_magnitude_and_doubles_with_the_swing(tmp_path, positive, negative, expected):
    log = run(tmp_path, "leak", leak_circuit(positive, negative), measurement(CAL_LEAK, "* LEAK AT BOTH SWINGS"))
    assert figure(log, "cal_leak_mv") == pytest.approx(expected, rel=0.01)
    assert figure(log, "cal_leak_large_mv") == pytest.approx(2 * expected, rel=0.01)
    assert figure(log, "cal_output_cm_v") == pytest.approx(1.8, abs=0.01)
    assert figure(log, "cal_swing_mv") == pytest.approx(400, rel=0.01)
    assert figure(log, "cal_swing_large_mv") == pytest.approx(800, rel=0.01)


def test_cal_leak_without_an_output_prints_no_figure(tmp_path):
    circuit = leak_circuit(0.002, 0.005).replace("eoutn outn 0 vol='1.8 + 0.005 * leg * v(pulse_n)'\n", "")
    log = run(tmp_path, "missing", circuit, measurement(CAL_LEAK, "* LEAK AT BOTH SWINGS"))
    assert not re.search(r"^cal_leak(_large)?_mv = [-+0-9]", log, re.M), log
