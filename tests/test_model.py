import math
import pathlib
import subprocess
import sys

import pytest
from synthetic_params import PULSE_EMF_VPPD, RECORD_SAMPLES, dac_and_timing_lines, link_lines

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "model"
MODEL = BUILD / "paceq_model"
PARAMETERS = ROOT / "model" / "params" / "tt.txt"
UNIT_INTERVAL = 625.0
PAD_DELAY = 1000.0
DESERIALISER = 6250.0


@pytest.fixture(scope="module")
def built():
    subprocess.run(["make", "-s", "model", "model-test"], cwd=ROOT, check=True, capture_output=True)
    return MODEL


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = value
    return values


# SYNTHETIC PARAMETER FILE
def triangle(peak, peak_ps, rise_ps, fall_ps):
    def value(time):
        if time <= peak_ps - rise_ps or time >= peak_ps + fall_ps:
            return 0.0
        if time < peak_ps:
            return peak * (time - peak_ps + rise_ps) / rise_ps
        return peak * (peak_ps + fall_ps - time) / fall_ps
    return value


def parameter_file(path, even_pulse, odd_pulse, tap_sign=1, samples=RECORD_SAMPLES, scale=1.0, emf_vppd=PULSE_EMF_VPPD):
    lines = ["corner tt", f"unit_interval_ps {UNIT_INTERVAL:g}", "step_ps 5", "pulse_start_ps 0", "frontend_start_ps 0"]
    for kind in ("pulse", "frontend"):
        for summer, pulse in (("even", even_pulse), ("odd", odd_pulse)):
            values = " ".join(f"{scale * pulse(5.0 * n):.6g}" for n in range(samples))
            lines += [f"{kind} {summer} {code} {values}" for code in range(16)]
    lines += [line for line in dac_and_timing_lines(tap_sign, PAD_DELAY, DESERIALISER) if not line.startswith("pulse_emf")]
    lines.append(f"pulse_emf_vppd {emf_vppd:g}")
    path.write_text("\n".join(lines) + "\n")
    return path


def train(built, path, *extra):
    result = subprocess.run([str(built), "--params", str(path), *extra], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def refused(built, *arguments):
    result = subprocess.run([str(built), *arguments], capture_output=True, text=True)
    assert result.returncode != 0, result.stdout
    assert not figures(result.stdout), result.stdout
    return result.stderr


def gaussian_tail(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def statistical_margin(main, taps, sigma, target=1e-12):
    """Margin of a main cursor against every pattern of residual taps fed the sent bits, with noise."""
    def rate(shift):
        patterns = [[]]
        for tap in taps:
            patterns = [pattern + [sign * tap] for pattern in patterns for sign in (1, -1)]
        return sum(gaussian_tail((main + sum(pattern) - shift) / sigma) for pattern in patterns) / len(patterns)
    low, high = -1.0, 1.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if rate(middle) <= target else (low, middle)
    return low


# TESTS
def test_measurement_code(built):
    result = subprocess.run([str(BUILD / "model_test")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    assert "failures = 0" in result.stdout


# The loss formula through the front-end records against the channel run's own pulse
def test_project_channel_reproduces_main_cursor(built):
    assert PARAMETERS.exists(), f"{PARAMETERS} is missing, so the channel comparison cannot run"
    result = subprocess.run([str(BUILD / "model_test"), str(PARAMETERS)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout


@pytest.mark.parametrize("even_mv,odd_mv", [(150.0, 130.0), (130.0, 150.0)])
def test_single_cursor_training(built, tmp_path, even_mv, odd_mv):
    # The pulses lie within one UI and are open from 300 to 900 ps, so the centre is near 600 ps,
    # not at the 500 ps peak. With no ISI each eye is twice the pulse at the instant, less
    # twice the taps' own steps of 2.5 mV, since PRBS7 holds every pattern of three bits.
    pulses = {"even": triangle(even_mv / 1e3, 500, 200, 400), "odd": triangle(odd_mv / 1e3, 500, 200, 400)}
    path = parameter_file(tmp_path / "single.txt", pulses["even"], pulses["odd"])
    values = train(built, path, "--settings-out", str(tmp_path / "settings.toml"))
    assert int(values["state"]) == 7
    instant = float(values["instant_ps"])
    assert instant == pytest.approx(600, abs=15)
    tap_sum = sum(abs(int(values[f"tap{j}"])) for j in (1, 2, 3))
    taps = [0.0025 * int(values[f"tap{j}"]) for j in (1, 2, 3)]
    for summer in ("even", "odd"):
        expected = 2e3 * pulses[summer](instant) - 2 * 2.5 * tap_sum
        assert float(values[f"eye_prbs_{summer}_mv"]) == pytest.approx(expected, abs=0.5)

        # The statistical eye at 1 mV of noise: twice the lesser margin of ones and zeros to the data
        # slicer, which switches at its table (4 mV a code) less its 2 mV offset.
        level = 0.004 * int(values[f"threshold_data_{summer}"]) - 0.002
        main = pulses[summer](instant)
        margins = [statistical_margin(main - level, taps, 1e-3), statistical_margin(main + level, taps, 1e-3)]
        assert float(values[f"eye_{summer}_mv"]) == pytest.approx(2e3 * min(margins), abs=0.3)
    assert int(values["prbs_errors"]) == 0 and int(values["prbs_lock"]) == 1
    assert float(values["ber_log10"]) < -12 and 0.3 < float(values["hmargin_ui"]) < 0.9
    assert 0 < float(values["sensitivity_mvppd"]) < 1e3 * PULSE_EMF_VPPD

    # The RTL adds whole clk200 cycles of 8 UI to the analog path.
    latency_ps = float(values["latency_word_clocks"]) * 16 * UNIT_INTERVAL
    analog_ps = float(values["instant_ps"]) - PAD_DELAY + DESERIALISER
    cycles = (latency_ps - analog_ps) / (8 * UNIT_INTERVAL)
    assert cycles == pytest.approx(round(cycles), abs=1e-3) and round(cycles) >= 1

    settings = figures((tmp_path / "settings.toml").read_text())
    assert set(settings) == {"eq_code", "tap1", "tap2", "tap3", "threshold_data_even", "threshold_data_odd",
                             "threshold_error_even", "threshold_error_odd", "instant_ps"}
    assert int(settings["eq_code"]) == int(values["eq_code"])


@pytest.mark.parametrize("even_mv,odd_mv", [(60.0, 50.0), (50.0, 60.0)])
def test_reversed_tap_dac_prints_a_shut_eye(built, tmp_path, even_mv, odd_mv):
    # Tap DACs that steer the wrong way (a positive code adds to the postcursor) make the DFE
    # positive feedback. The model must still print its figures and exit 0, and its eye, taken
    # with the sent bits fed back, must read shut: with taps of up to 77.5 mV against cursors of
    # 50 and 60 mV no code can open it.
    pulses = {"even": triangle(even_mv / 1e3, 500, 200, 400), "odd": triangle(odd_mv / 1e3, 500, 200, 400)}
    path = parameter_file(tmp_path / "reversed.txt", pulses["even"], pulses["odd"], tap_sign=-1)
    result = subprocess.run([str(built), "--params", str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert int(values["trained"]) in (0, 1)
    taps = [int(values[f"tap{j}"]) for j in (1, 2, 3)]
    worst = min(even_mv, odd_mv) - 2.5 * sum(abs(tap) for tap in taps)
    if int(values["trained"]):
        assert float(values["eye_even_mv"]) < 50 and float(values["eye_odd_mv"]) < 50, (taps, worst)
    else:
        assert "eye_even_mv" not in values and "not trained" in result.stderr


def test_garbled_parameters_fail(built):
    result = subprocess.run([str(built), "--params", str(ROOT / "tests" / "cases" / "model_garbled_params.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "parameter file" in result.stderr


def test_missing_parameters_fail(built, tmp_path):
    result = subprocess.run([str(built), "--params", str(tmp_path / "none.txt")], capture_output=True, text=True)
    assert result.returncode != 0
    result = subprocess.run([str(built)], capture_output=True, text=True)
    assert result.returncode != 0


# BAD INPUTS
@pytest.mark.parametrize("option", ["--noise-mv", "--jitter-ps"])
@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "1x", ""])
def test_non_finite_noise_or_jitter_fails(built, tmp_path, option, value):
    path = parameter_file(tmp_path / "single.txt", triangle(0.15, 500, 200, 400), triangle(0.15, 500, 200, 400))
    assert "finite number" in refused(built, "--params", str(path), option, value)


def test_pulse_channel_is_refused_and_names_step(built, tmp_path):
    path = parameter_file(tmp_path / "single.txt", triangle(0.15, 500, 200, 400), triangle(0.15, 500, 200, 400))
    channel = tmp_path / "channel.txt"
    channel.write_text("0 0\n100 1\n2000 1\n")
    message = refused(built, "--params", str(path), "--channel", f"pulse:{channel}")
    assert "step:" in message


def test_step_channel(built, tmp_path):
    # A step that settles at 0.9 after 100 ps delays the pulse and scales it, and a pulse response
    # given as a step is refused.
    path = parameter_file(tmp_path / "single.txt", triangle(0.15, 500, 200, 400), triangle(0.15, 500, 200, 400))
    step = tmp_path / "step.txt"
    step.write_text("# time_ps output\n0 0\n99 0\n100 0.9\n3000 0.9\n")
    direct = train(built, path)
    delayed = train(built, path, "--channel", f"step:{step}")
    assert float(delayed["instant_ps"]) == pytest.approx(float(direct["instant_ps"]) + 100, abs=15)
    assert float(delayed["eye_prbs_even_mv"]) < float(direct["eye_prbs_even_mv"])

    pulse = tmp_path / "pulse.txt"
    pulse.write_text("0 0\n99 0\n100 0.9\n725 0.9\n726 0.01\n3000 0\n")
    assert "pulse, not a step" in refused(built, "--params", str(path), "--channel", f"step:{pulse}")


@pytest.mark.parametrize("samples", [2, 700])
def test_short_records_fail(built, tmp_path, samples):
    # 700 points end 3 ns after the 500 ps peak, short of the 5 UI the DFE reaches.
    path = parameter_file(tmp_path / "short.txt", triangle(0.15, 500, 200, 400), triangle(0.15, 500, 200, 400),
                          samples=samples)
    assert "past its peak" in refused(built, "--params", str(path))


def test_step_given_as_pulse_fails(built, tmp_path):
    def step(time):
        return 0.15 * min(max((time - 300) / 200, 0.0), 1.0)
    path = parameter_file(tmp_path / "step.txt", step, step)
    assert "a step, not a pulse" in refused(built, "--params", str(path))


@pytest.mark.parametrize("dropped", ["pulse_emf_vppd", "error_switching error_odd"])
def test_link_records_are_required(built, tmp_path, dropped):
    path = parameter_file(tmp_path / "full.txt", triangle(0.15, 500, 200, 400), triangle(0.15, 500, 200, 400))
    lines = [line for line in path.read_text().splitlines() if not line.startswith(dropped)]
    path.write_text("\n".join(lines) + "\n")
    assert "parameter file" in refused(built, "--params", str(path))


# FAILED TRAINING
def test_failed_training_prints_no_figures(built, tmp_path):
    # A 2 mV pulse lies below the signal check's level, so no code is eligible.
    path = parameter_file(tmp_path / "tiny.txt", triangle(0.002, 500, 200, 400), triangle(0.002, 500, 200, 400))
    settings = tmp_path / "settings.toml"
    bathtub = tmp_path / "bathtub.csv"
    result = subprocess.run([str(built), "--params", str(path), "--settings-out", str(settings),
                             "--bathtub-out", str(bathtub)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["trained"] == "0"
    for name in ("eye_even_mv", "eye_odd_mv", "eye_prbs_even_mv", "eye_prbs_odd_mv", "hmargin_ui", "ber_log10",
                 "latency_word_clocks", "instant_ps", "sensitivity_mvppd", "training_word_clocks"):
        assert name not in values, name
    assert "not trained" in result.stderr
    assert "instant_ps" not in figures(settings.read_text()) and not bathtub.exists()


# SENSITIVITY
def test_sensitivity(built, tmp_path):
    # The same channel, as records of half the amplitude behind half the EMF, has the same sensitivity,
    # and at the sensitivity the lane trains with a rate at or below 1e-12, so the figure is one of
    # the EMF and not of the link amplitude.
    even, odd = triangle(0.15, 500, 200, 400), triangle(0.13, 500, 200, 400)
    nominal = train(built, parameter_file(tmp_path / "nominal.txt", even, odd))
    halved = train(built, parameter_file(tmp_path / "halved.txt", even, odd, scale=0.5, emf_vppd=0.5 * PULSE_EMF_VPPD))
    sensitivity = float(nominal["sensitivity_mvppd"])
    assert 0 < sensitivity < 1e3 * PULSE_EMF_VPPD
    assert float(halved["sensitivity_mvppd"]) == pytest.approx(sensitivity, abs=2)

    scale = sensitivity / (1e3 * PULSE_EMF_VPPD)
    at_sensitivity = train(built, parameter_file(tmp_path / "at.txt", even, odd, scale=scale))
    assert at_sensitivity["trained"] == "1" and float(at_sensitivity["ber_log10"]) <= -12

    # Noise of 6 mV, where the rate and not the training sets the sensitivity, needs more swing.
    noisier = train(built, tmp_path / "nominal.txt", "--noise-mv", "6")
    assert float(noisier["sensitivity_mvppd"]) > sensitivity + 2

    # Without the search the other figures are those of the nominal run
    skipped = train(built, tmp_path / "nominal.txt", "--sensitivity", "no")
    assert "sensitivity_mvppd" not in skipped
    assert {name: value for name, value in skipped.items() if name not in ("cpu_seconds", "bits_per_cpu_second")} == \
        {name: value for name, value in nominal.items()
         if name not in ("cpu_seconds", "bits_per_cpu_second", "sensitivity_mvppd")}
    refused(built, "--params", str(tmp_path / "nominal.txt"), "--sensitivity", "maybe")


def _block_run_parameters(frontend_codes):
    """Parameter text as the block runs write it, with a triangle pulse and front end."""
    sys.path.insert(0, str(ROOT / "benches"))
    import blocks

    pulse = [triangle(0.2, 600, 300, 600)(5.0 * n) for n in range(RECORD_SAMPLES)]
    static = {"channel": {half: [pulse] * 16 for half in ("even", "odd")},
              "frontend": {half: [pulse] * frontend_codes for half in ("even", "odd")},
              "padfront": {half: [pulse] * 16 if frontend_codes == 16 else [] for half in ("even", "odd")},
              "taps": {half: {tap: [-0.0025 * code for code in range(-31, 32)] for tap in (1, 2, 3)}
                       for half in ("even", "odd")},
              "thresholds": {slicer: [0.004 * code for code in range(-127, 128)] for slicer in blocks.SLICER_SIDES},
              "pad_delay_ps": PAD_DELAY, "summer_common_mode": 1.4}
    clocked = {"offsets": {slicer: 0.002 for slicer in blocks.SLICER_SIDES}, "aperture_ps": 0.0,
               "tap_settle": {1: 1.0, 2: 1.0, 3: 1.0}, "clock_path_even_ps": 450.0, "clock_path_odd_ps": 450.0,
               "deserialiser_ps": DESERIALISER,
               "error_switching": {slicer: {code: 0.004 * code - 0.002 for code in (0, 20, 40, 60)}
                                   for slicer in ("error_even", "error_odd")}}
    return blocks.parameter_text("tt", static, clocked)


def test_front_end_at_code_zero_alone_trains_but_takes_no_other_channel(built, tmp_path):
    path = tmp_path / "code_zero.txt"
    path.write_text(_block_run_parameters(1))
    text = path.read_text()
    assert text.count("\nfrontend ") == 2 and "padfront" not in text
    assert train(built, path)["trained"] == "1"
    refused = subprocess.run([str(built), "--params", str(path), "--channel", "loss:2e-05,1e-09,1"],
                             capture_output=True, text=True)
    assert refused.returncode != 0 and "code 0 alone" in refused.stderr

    every = tmp_path / "every.txt"
    every.write_text(_block_run_parameters(16))
    assert every.read_text().count("\nfrontend ") == 32 and every.read_text().count("\npadfront ") == 32
    assert train(built, every, "--channel", "loss:2e-05,1e-09,1")["trained"] == "1"
