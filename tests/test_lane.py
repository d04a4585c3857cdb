import argparse
import os
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import lane  # noqa: E402
import lanemeasure as measure  # noqa: E402
from synthetic_params import dac_and_timing_lines  # noqa: E402

UI = lane.UI


# BENCH CLOCK
@pytest.mark.parametrize("delay", [0.0, 300e-12, 1100e-12, 1249e-12])
def test_clock_rises_at_the_data_start_plus_its_delay(delay):
    first = lane.clock_first(delay)
    assert lane.CLOCK_EARLIEST <= first < lane.CLOCK_EARLIEST + 2 * UI
    periods = (lane.FIRST_BIT + delay - first) / (2 * UI)
    assert periods == pytest.approx(round(periods), abs=1e-9)


@pytest.mark.parametrize("delay", [0.0, 300e-12, 1100e-12, 1249e-12])
def test_preamble_follows_the_settling_time_of_running_clock(delay):
    assert lane.FIRST_BIT - lane.clock_first(delay) >= lane.CLOCK_SETTLE >= 30e-9


@pytest.mark.parametrize("instant_ps, path_ps", [(1900.0, 420.0), (420.0, 1900.0)])
def test_even_slicer_samples_even_bits_at_the_model_instant(instant_ps, path_ps):
    delay = measure.bench_clock_delay_ps(instant_ps, path_ps, lane.blocks.UI_PS) * 1e-12
    sampled = lane.clock_first(delay) + path_ps * 1e-12
    wanted = lane.sampling_instants(instant_ps * 1e-12, 1)[0]
    periods = (sampled - wanted) / (2 * UI)
    assert periods == pytest.approx(round(periods), abs=1e-9)
    shifted = (sampled + 50e-12 - wanted) / (2 * UI)
    assert shifted != pytest.approx(round(shifted), abs=1e-3)


# SWITCHING LEVELS
def test_switching_level_takes_the_trained_code_and_the_offset_of_each_half():
    table_even = [0.004 * code for code in range(-127, 128)]
    table_odd = [0.005 * code for code in range(-127, 128)]
    parameters = {"threshold": {"data_even": table_even, "data_odd": table_odd},
                  "offset": {"data_even": 0.001, "data_odd": -0.002}}
    settings = {"threshold_data_even": 3, "threshold_data_odd": -2}
    levels = lane.switching_levels(parameters, settings)
    assert levels["even"] == pytest.approx(0.012 - 0.001)
    assert levels["odd"] == pytest.approx(-0.010 + 0.002)


def test_error_levels_take_each_half_at_its_own_code():
    parameters = {"error_switching": {"error_even": {0: 0.002, 20: 0.082, 60: 0.242},
                                      "error_odd": {0: -0.001, 30: 0.149, 50: 0.249}},
                  "threshold": {"error_even": [0.004 * code for code in range(-127, 128)]}}
    settings = {"threshold_error_even": 40, "threshold_error_odd": 40}
    levels = lane.error_levels(parameters, settings)
    assert levels["even"] == pytest.approx(0.162)
    assert levels["odd"] == pytest.approx(0.199)
    # Beyond the measured codes the even half follows its table and the odd half has none
    settings = {"threshold_error_even": 70, "threshold_error_odd": 40}
    assert lane.error_levels(parameters, settings)["even"] == pytest.approx(0.242 + 0.04)
    with pytest.raises(measure.MeasureError):
        lane.error_levels(parameters, {"threshold_error_even": 40, "threshold_error_odd": 70})


def test_lane_deck_saves_the_error_words(tmp_path):
    marks = lane.sampling_instants(2000e-12, 10)
    lane.deck({"clock_delay": 500e-12}, "header.spice", "cells.spice", "tt", 1.8, tmp_path, marks)
    lines = (tmp_path / "lane.sp").read_text().splitlines()
    saved = next(line for line in lines if line.startswith("save ")).split()
    written = next(line for line in lines if line.startswith("wrdata ")).split()
    for n in range(8):
        assert f"error{n}" in saved and f"v(error{n})" in written
        assert f"data{n}" in saved and f"v(data{n})" in written


def test_lane_deck_forces_time_points_about_every_sampling_instant(tmp_path):
    instants = lane.sampling_instants(2000e-12, 10)
    marks = lane.blocks.forced_points(instants)
    lane.deck({"clock_delay": 500e-12}, "header.spice", "cells.spice", "tt", 1.8, tmp_path, marks)
    line = next(line for line in (tmp_path / "lane.sp").read_text().splitlines() if line.startswith("vmark "))
    corners = [float(word) for word in line[line.index("(") + 1:line.rindex(")")].split()][0::2]
    for instant in instants:
        for offset in lane.blocks.DECISION_MARKS_PS:
            assert min(abs(corner - instant - offset * 1e-12) for corner in corners) < 0.06e-12


def test_lane_deck_feeds_vdd_through_the_package_and_reads_the_board_current(tmp_path):
    marks = lane.sampling_instants(2000e-12, 10)
    lane.deck({"clock_delay": 500e-12}, "header.spice", "cells.spice", "ss_cold", 1.71, tmp_path, marks)
    lines = (tmp_path / "lane.sp").read_text().splitlines()
    assert all(line in lines for line in lane.blocks.supply_lines(1.71))
    assert not any(line.startswith("vsupply") for line in lines)
    saved = next(line for line in lines if line.startswith("save ")).split()
    written = next(line for line in lines if line.startswith("wrdata ")).split()
    assert "vboard#branch" in saved and "vdd" in saved
    assert written[2:4] == ["supply_current", "chip_supply"]
    assert "let supply_current = -i(vboard)" in lines and "let chip_supply = v(vdd)" in lines


def test_lane_deck_puts_the_ripple_on_the_board_supply(tmp_path):
    marks = lane.sampling_instants(2000e-12, 10)
    lane.deck({"clock_delay": 500e-12}, "header.spice", "cells.spice", "tt", 1.8, tmp_path, marks,
              ripple=(0.05, 100e6))
    lines = (tmp_path / "lane.sp").read_text().splitlines()
    assert lines[0] == "* paceq lane, PRBS7 at tt, 50 mVpp of 100 MHz on the board's supply"
    assert lane.blocks.supply_lines(1.8, ripple=(0.05, 100e6))[0] in lines


@pytest.mark.parametrize("text, value", [("50", 50.0), ("12.5", 12.5)])
def test_ripple_is_read_in_mvpp(text, value):
    assert lane.ripple_mvpp(text) == value


@pytest.mark.parametrize("text", ["0", "-50", "fifty", "500", "nan"])
def test_ripple_refuses_a_garbled_or_outsized_value(text):
    with pytest.raises(argparse.ArgumentTypeError):
        lane.ripple_mvpp(text)


def test_trained_error_levels_need_the_front_end_record(tmp_path):
    source = tmp_path / "blocks"
    source.mkdir()
    (source / "params.txt").write_text("step_ps 5\npulse even 0 0 1\n")
    parameters = {"clock_path_even_ps": 500.0, "clock_path_odd_ps": 505.0}
    settings = {"threshold_error_even": 40, "threshold_error_odd": 40}
    with pytest.raises(measure.MeasureError):
        lane.trained_error_levels(tmp_path, source, 1.8, parameters, settings)
    assert not (tmp_path / "clocked_trained.sp").exists()


# FAILED TRAINING
TRAINED_LOG = """eye_even_mv = 250
eye_odd_mv = 240
eye_prbs_even_mv = 280
eye_prbs_odd_mv = 270
hmargin_ui = 0.7
ber_log10 = -40
latency_word_clocks = 1.9
instant_ps = 2055.4
trained = 1
"""
TRAINED_SETTINGS = """eq_code = 12
tap1 = 4
tap2 = -13
tap3 = -5
threshold_data_even = -1
threshold_data_odd = -1
threshold_error_even = 40
threshold_error_odd = 40
instant_ps = 2055.4
"""


def _model_run(folder, log, settings=TRAINED_SETTINGS):
    folder.mkdir(exist_ok=True)
    (folder / "model.log").write_text(log)
    if settings is not None:
        (folder / "trained.toml").write_text(settings)
    return lane.model_results(folder)


def test_a_trained_model_feeds_the_lane(tmp_path):
    figures, settings = _model_run(tmp_path, TRAINED_LOG)
    assert lane.training_failures(figures, settings) == []
    assert figures["eye_prbs_odd_mv"] == 270


@pytest.mark.parametrize("log, settings, reason", [
    (TRAINED_LOG.replace("trained = 1", "trained = 0"), TRAINED_SETTINGS, "trained = 0"),
    (TRAINED_LOG.replace("trained = 1\n", ""), TRAINED_SETTINGS, "trained = missing"),
    ("trained = 0\ncode_0_level = 21\n", None, "printed no eye_even_mv"),
    (TRAINED_LOG.replace("eye_prbs_odd_mv = 270\n", ""), TRAINED_SETTINGS, "printed no eye_prbs_odd_mv"),
    (TRAINED_LOG.replace("latency_word_clocks = 1.9\n", ""), TRAINED_SETTINGS, "latency_word_clocks"),
    (TRAINED_LOG.replace("ber_log10 = -40", "ber_log10 = many"), TRAINED_SETTINGS, "ber_log10"),
    (TRAINED_LOG, TRAINED_SETTINGS.replace("tap2 = -13\n", ""), "settings hold no tap2"),
    (TRAINED_LOG, None, "settings hold no eq_code"),
])
def test_a_failed_or_partial_training_is_a_failure(tmp_path, log, settings, reason):
    figures, found = _model_run(tmp_path, log, settings)
    failures = lane.training_failures(figures, found)
    assert failures and reason in "; ".join(failures)


def test_missing_or_garbled_model_results_stop_the_bench(tmp_path):
    with pytest.raises(SystemExit):
        lane.model_results(tmp_path)
    with pytest.raises(SystemExit):
        _model_run(tmp_path, TRAINED_LOG, "eq_code = = 12\n")


def _parameter_file(folder):
    lines = ["# synthetic", "corner tt", "unit_interval_ps 625", "step_ps 5"]
    (folder / "params.txt").write_text("\n".join(lines + dac_and_timing_lines()) + "\n")


@pytest.mark.parametrize("log", [TRAINED_LOG.replace("trained = 1", "trained = 0"),
                                 TRAINED_LOG.replace("eye_prbs_even_mv = 280\n", "")])
def test_the_lane_prints_what_it_has_and_stops_before_the_transistors(tmp_path, log):
    earlier, run = tmp_path / "earlier", tmp_path / "run"
    _model_run(earlier, log)
    run.mkdir()
    _parameter_file(earlier)
    environment = dict(os.environ, SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice", SIGNOFF_DIR=str(run))
    done = subprocess.run([sys.executable, str(lane.ROOT / "benches/lane.py"), "--from-run", str(earlier)],
                          capture_output=True, text=True, env=environment, timeout=60)
    assert done.returncode != 0
    assert "model_eye_even_mv = 250" in done.stdout and "clock_path_even_ps = 450" in done.stdout
    assert "transistor lane is not run" in done.stderr
    assert not (run / "lane.sp").exists()


def test_the_model_bench_prints_a_failed_training_as_a_result(tmp_path):
    earlier, run = tmp_path / "earlier", tmp_path / "run"
    _model_run(earlier, "trained = 0\ncode_0_level = 21\n")
    run.mkdir()
    _parameter_file(earlier)
    environment = dict(os.environ, SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice", SIGNOFF_DIR=str(run))
    done = subprocess.run([sys.executable, str(lane.ROOT / "benches/lane.py"), "--model", "--from-run", str(earlier)],
                          capture_output=True, text=True, env=environment, timeout=60)
    assert done.returncode == 0
    assert "\ntrained = 0\n" in "\n" + done.stdout and "eye_even_mv" not in done.stdout
    assert "left out" in done.stderr


def test_the_lane_refuses_a_parameter_file_without_error_switching_levels(tmp_path):
    earlier, run = tmp_path / "earlier", tmp_path / "run"
    _model_run(earlier, TRAINED_LOG)
    run.mkdir()
    _parameter_file(earlier)
    text = (earlier / "params.txt").read_text()
    (earlier / "params.txt").write_text("".join(line + "\n" for line in text.splitlines()
                                                if not line.startswith("error_switching error_odd")))
    environment = dict(os.environ, SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice", SIGNOFF_DIR=str(run))
    done = subprocess.run([sys.executable, str(lane.ROOT / "benches/lane.py"), "--from-run", str(earlier)],
                          capture_output=True, text=True, env=environment, timeout=60)
    assert done.returncode != 0 and "error_switching error_odd" in done.stderr
    assert not (run / "lane.sp").exists()


def _fake_model(folder, output, status=0):
    script = folder / "fake_model"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{output}END\nexit {status}\n")
    script.chmod(0o755)
    return script


@pytest.mark.parametrize("output, status, value", [
    ("trained = 1\nber_log10 = -14.5\n", 0, -14.5),
    ("trained = 0\nber_log10 = -14.5\n", 0, None),
    ("code_0_level = 21\nber_log10 = -14.5\n", 0, None),
    ("trained = 1\n", 0, None),
    ("trained = 1\nber_log10 = -14.5\n", 1, None),
])
def test_the_stretch_run_gives_no_rate_when_its_training_fails(tmp_path, monkeypatch, capsys, output, status, value):
    monkeypatch.setattr(lane, "MODEL", _fake_model(tmp_path, output, status))
    assert lane.stretch_channel(tmp_path) == value
    if value is None:
        assert "no ber_18db_log10" in capsys.readouterr().err


# STRETCH CHANNEL
def test_loss_coefficients_come_from_the_channel_file():
    a, b = lane.loss_coefficients((lane.ROOT / "channel/channel.spice").read_text())
    assert a == pytest.approx(2.44226e-05, rel=1e-5)
    assert b == pytest.approx(1.151293e-09, rel=1e-5)
    assert lane.STRETCH_LENGTH == pytest.approx(18 / 14)


@pytest.mark.parametrize("text", ["* no coefficients here", "* a = many Np/sqrt(Hz), b = 1e-9 Np/Hz"])
def test_loss_coefficients_refuse_a_garbled_header(text):
    with pytest.raises(SystemExit):
        lane.loss_coefficients(text)


# AMI COMPARISON
def test_ami_clock_times_land_on_their_bits():
    instant = 2069e-12
    clocks = [lane.FIRST_BIT + k * UI + instant + 20e-12 - UI / 2 for k in range(3, 9)] + [-1.0, 0.0, 0.0]
    placed = lane.ami_instants(clocks, 10, instant, lane.FIRST_BIT, UI)
    assert sorted(placed) == list(range(3, 9))
    assert placed[5] == pytest.approx(lane.FIRST_BIT + 5 * UI + instant + 20e-12)
    # Half a UI late is read as the next bit's sample, not this one's
    late = lane.ami_instants([lane.FIRST_BIT + 4 * UI + instant + 0.6 * UI - UI / 2, -1.0], 10, instant,
                             lane.FIRST_BIT, UI)
    assert list(late) == [5]


def test_ami_clock_times_refuse_no_terminator_and_repeats():
    instant = 2069e-12
    clocks = [lane.FIRST_BIT + k * UI + instant - UI / 2 for k in range(4)]
    with pytest.raises(measure.MeasureError):
        lane.ami_instants(clocks, 10, instant, lane.FIRST_BIT, UI)
    with pytest.raises(measure.MeasureError):
        lane.ami_instants([clocks[1], clocks[1] + 10e-12, -1.0], 10, instant, lane.FIRST_BIT, UI)


def test_pad_impulse_integrates_to_the_pad_step(tmp_path):
    # A pad step of 0.36 V that starts 1.8 ns after the EMF's step and rises over 100 ps
    start = lane.blocks.pad_step_start_ps() * 1e-12
    times = [0.0, start + 1.8e-9, start + 1.9e-9, start + 10e-9]
    rows = ["time even odd pad"] + [f"{t:.12g} 0 0 {0.36 if t > start + 1.85e-9 else 0.0}" for t in times]
    (tmp_path / "channel.dat").write_text("\n".join(rows) + "\n")
    impulse = lane.pad_impulse(tmp_path)
    assert len(impulse) == round(10e-9 / lane.AMI_SAMPLE)
    assert sum(impulse) * lane.AMI_SAMPLE == pytest.approx(0.36)
    peak = max(range(len(impulse)), key=lambda n: impulse[n])
    assert peak * lane.AMI_SAMPLE == pytest.approx(1.85e-9, abs=60e-12)


def test_pad_impulse_refuses_a_run_without_its_step(tmp_path):
    (tmp_path / "channel.dat").write_text("time even odd pad\n0 0 0 0\n1e-9 0 0 0\n")
    with pytest.raises(measure.MeasureError):
        lane.pad_impulse(tmp_path)
    with pytest.raises(measure.MeasureError):
        lane.pad_impulse(tmp_path / "none")


def test_ami_training_takes_the_codes_of_a_trained_lane_only():
    out = "(paceq_rx (eq_code 12)(dfe_tap1 4)(dfe_tap2 -13)(dfe_tap3 -5)(instant_ps 2055.4)(trained 1))"
    assert lane.ami_training(out) == {"eq_code": "12", "dfe_tap1": "4", "dfe_tap2": "-13", "dfe_tap3": "-5",
                                      "trained": "1"}
    for bad in (out.replace("(trained 1)", "(trained 0)"), out.replace("(trained 1)", ""),
                out.replace("(eq_code 12)", ""), ""):
        with pytest.raises(measure.MeasureError, match="no trained lane"):
            lane.ami_training(bad)


def test_ami_figures_fail_without_the_library(tmp_path, monkeypatch):
    monkeypatch.setattr(lane, "AMI_FOLDER", tmp_path)
    monkeypatch.setattr(lane, "AMI_LIBRARY", tmp_path / "libpaceq_rx.so")
    with pytest.raises(measure.MeasureError, match="missing"):
        lane.ami_figures(tmp_path, tmp_path, "tt")


# SHIPPED PARAMETER FILES
def _parameter_text(padfront_value="0.25"):
    lines = ["# generated at tt", "corner tt", "unit_interval_ps 625", "step_ps 5", "pulse_start_ps 0",
             "padfront_start_ps -100"]
    for summer in ("even", "odd"):
        for code in range(16):
            lines.append(f"pulse {summer} {code} 0.001 0.002 0.003 0.004 0.005 0.006")
            # 0 until sample 4, then 0.123456 V, a tail of 0.0004 V and zeros
            values = ["0"] * 4 + [padfront_value] * 8 + ["0.0004"] * 8 + ["0"] * 8
            lines.append(f"padfront {summer} {code} " + " ".join(values))
    lines.append("aperture_ps 8.4")
    return "\n".join(lines) + "\n"


def test_shipped_file_keeps_padfront_every_20_ps_rounded_and_cut():
    text = lane.shipped_parameters(_parameter_text("0.123456"), "# generated by make ami-params")
    lines = text.splitlines()
    assert lines[0] == "# generated by make ami-params"
    assert "step_ps 20" in lines and "step_ps 5" not in lines
    assert "padfront_start_ps -100" in lines and "aperture_ps 8.4" in lines
    assert "pulse odd 15 0.001 0.005" in lines
    # Samples 0, 4 and 8 of 5 ps; from sample 12 on the record stays under 0.5 mV and is dropped
    assert "padfront even 3 0 0.1235 0.1235" in lines
    assert not any(line.startswith("#") for line in lines[2:])


def test_shipped_file_refuses_garbled_and_missing_records():
    with pytest.raises(measure.MeasureError):
        lane.shipped_parameters(_parameter_text("many"), "# x")
    text = _parameter_text()
    with pytest.raises(measure.MeasureError):
        lane.shipped_parameters("\n".join(line for line in text.splitlines() if "padfront odd 7" not in line), "# x")
    with pytest.raises(measure.MeasureError):
        lane.shipped_parameters(text.replace("step_ps 5", "step_ps 15"), "# x")
    with pytest.raises(measure.MeasureError):
        lane.shipped_parameters(text.replace("step_ps 5\n", ""), "# x")


# SUPPLY REJECTION
BEHAVIOURAL = pathlib.Path(__file__).resolve().parent / "cases" / "behavioural"


def _lane_ports():
    return lane.blocks.subckt_ports(BEHAVIOURAL / "cells.spice"), lane.blocks.lane_body()[1]


def test_held_nodes_set_each_slicer_by_its_clock():
    ports, body = _lane_ports()
    held = lane.held_nodes(body, ports, 1, lane.HELD_PHASES["even"])
    assert held["data_even"] == 1 and held["data_even_b"] == 0 and held["error_odd"] == 1
    assert held["hold_even"] == 1 and held["hold_odd_b"] == 0
    assert held["xhold_odd.storeq"] == 1 and held["xhold_odd.storeqb"] == 0
    # The even slicers are reset before their sample and the odd ones have regenerated.
    assert held["xslice_data_even.latchp"] == held["xslice_data_even.latchn"] == 1
    assert held["xslice_error_even.sethigh"] == 0
    assert held["xslice_data_odd.latchp"] == 1 and held["xslice_data_odd.latchn"] == 0
    zeros = lane.held_nodes(body, ports, 0, lane.HELD_PHASES["odd"])
    assert zeros["data_odd"] == 0 and zeros["data_odd_b"] == 1
    assert zeros["xslice_data_odd.latchn"] == 1 and zeros["xslice_data_odd.resethigh"] == 0
    assert zeros["xslice_data_even.latchp"] == 0 and zeros["xslice_data_even.latchn"] == 1
    with pytest.raises(measure.MeasureError):
        lane.held_nodes(body, ports, 1, {"clk0": 0})


def test_other_half_swaps_even_and_odd_both_ways():
    assert lane.other_half("xslice_data_even.latchp") == "xslice_data_odd.latchp"
    assert lane.other_half("xhold_odd.storeq") == "xhold_even.storeq"
    assert lane.other_half("vbn") == "vbn"


def test_swapped_latches_take_their_twins_inner_nodes_alone():
    _, body = _lane_ports()
    state = {"xslice_data_even.latchp": 1.8, "xslice_data_odd.latchp": 0.0, "xhold_even.storeq": 0.1,
             "xhold_odd.storeq": 1.7, "sum_even_p": 1.27, "sum_odd_p": 1.25, "xsum_even.sourcep": 0.3}
    swapped = lane.swapped_latches(state, body)
    assert swapped == {"xslice_data_even.latchp": 0.0, "xslice_data_odd.latchp": 1.8, "xhold_even.storeq": 1.7,
                       "xhold_odd.storeq": 0.1, "sum_even_p": 1.27, "sum_odd_p": 1.25, "xsum_even.sourcep": 0.3}


def test_rejection_circuit_holds_the_clocks_and_drives_the_board_supply():
    netlist = BEHAVIOURAL / "cells.spice"
    settings = {"eq_code": 12, "tap1": 7, "tap2": -12, "tap3": -6}
    for phase, levels in lane.HELD_PHASES.items():
        deck, held = lane.rejection_circuit(settings, "header.spice", netlist, "tt", 1.8, phase, "zeros")
        assert "vboard board 0 dc 1.8 ac 1" in deck
        for net, level in levels.items():
            assert f"vclock_{net} {net} 0 {1.8 * level:g}" in deck
        clock = next(line for line in deck if line.startswith("xclock ")).split()
        assert clock[3:5] == ["spare_xclock_clk0", "spare_xclock_clk180"]
        assert "vcode_tap2_sign tap2_sign 0 1.8" in deck and "vcode_eq_code3 eq_code3 0 1.8" in deck
        assert held["data_even"] == 0 and held["data_even_b"] == 1.8


def test_rejection_deck_starts_from_the_held_state_and_writes_both_summers(tmp_path):
    circuit = ["* title", "xsum_even a b c summer", "vclock_clk0 clk0 0 0"]
    start = {"a": 1.2, "b": 0.3, "clk0": 1.7, "xsum_even.tail": 0.31, "gone": 0.5}
    nets = lane.rejection_deck(tmp_path, "rejection_even_ones", circuit, {"b": 1.8, "xsum_even.tail": 0.0}, start)
    assert nets == {"b": 1.8}
    text = (tmp_path / "rejection_even_ones.sp").read_text()
    assert lane.blocks.deck_nodesets(text) == {"a": 1.2, "b": 1.8, "clk0": 1.7, "xsum_even.tail": 0.0}
    lines = text.splitlines()
    assert lines.index("op") < lines.index("print v(b)") < lines.index("ac dec 20 1e+06 2e+09")
    assert "wrdata rejection_even_ones.dat supply even odd" in lines
    assert "let odd = mag(v(sum_odd_p) - v(sum_odd_n))" in lines


HELD_LOG = "Doing analysis\nv(data_even) = 1.7963e+00\nv(data_even_b) = 1.0e-06\n"


def test_held_levels_pass_a_held_state():
    lane.held_levels(HELD_LOG, {"data_even": 1.8, "data_even_b": 0.0}, 1.8)


@pytest.mark.parametrize("log", [
    HELD_LOG.replace("1.7963e+00", "8.29e-01"),
    HELD_LOG.replace("v(data_even_b) = 1.0e-06\n", ""),
    HELD_LOG.replace("1.0e-06", "nan"),
    HELD_LOG.replace("1.0e-06", "1.8e+00"),
    "",
])
def test_held_levels_refuse_a_balanced_missing_or_garbled_decision(log):
    with pytest.raises(measure.MeasureError):
        lane.held_levels(log, {"data_even": 1.8, "data_even_b": 0.0}, 1.8)


def test_supply_figures_need_the_warm_state_of_the_block_runs(tmp_path):
    settings = {"eq_code": 12}
    for clocked in (tmp_path / "none.sp", tmp_path / "bare.sp"):
        if clocked.name == "bare.sp":
            clocked.write_text("* clocked\n.end\n")
        with pytest.raises(measure.MeasureError):
            lane.supply_figures(tmp_path, settings, "header.spice", BEHAVIOURAL / "cells.spice", "tt", 1.8, clocked)
