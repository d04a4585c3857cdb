import argparse
import math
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

LANE = lane.ROOT / "benches/lane.py"


def parameter_text(pulse_count=16):
    """Pulse, front-end and pad-referred records with values that name their record, then the DACs."""
    lines = ["# synthetic", "corner tt", "unit_interval_ps 625", "step_ps 5", "pulse_start_ps 0"]
    for summer, base in (("even", 0.1), ("odd", 0.2)):
        for code in range(pulse_count):
            lines.append(f"pulse {summer} {code} {base} {0.001 * code} -0.004")
    lines.append("frontend_start_ps 0")
    for summer, base in (("even", 0.3), ("odd", 0.4)):
        for code in range(16):
            lines.append(f"frontend {summer} {code} {base} {0.002 * code}")
    lines.append("padfront_start_ps -100")
    for summer in ("even", "odd"):
        for code in range(16):
            lines.append(f"padfront {summer} {code} 0.5 0.25")
    return "\n".join(lines + dac_and_timing_lines()) + "\n"


def records(text, name):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [name]:
            found[(words[1], int(words[2]))] = [float(word) for word in words[3:]]
    return found


# EMF OPTION
@pytest.mark.parametrize("text, value", [("1.6", 1.6), ("0.8", 0.8), ("3.6", 3.6)])
def test_emf_option_reads_vppd(text, value):
    assert lane.emf_vppd(text) == value


@pytest.mark.parametrize("text", ["1.6V", "", "nan", "inf", "0", "-1.6", "3.7", "1,6"])
def test_emf_option_refuses_a_garbled_or_impossible_value(text):
    with pytest.raises(argparse.ArgumentTypeError):
        lane.emf_vppd(text)


def test_emf_option_on_the_command_line_stops_the_bench():
    done = subprocess.run([sys.executable, str(LANE), "--emf-vppd", "1.6x"], capture_output=True, text=True)
    assert done.returncode == 2
    assert "--emf-vppd" in done.stderr


def test_nominal_emf_is_the_bench_swing_and_larger_ones_scale_from_it():
    assert lane.NOMINAL_EMF_VPPD == pytest.approx(0.8)
    assert lane.emf_swing(lane.NOMINAL_EMF_VPPD) == lane.prbs.SWING
    assert lane.emf_swing(1.6) == pytest.approx(0.4)
    assert lane.emf_factor(1.6) == pytest.approx(2.0)
    assert lane.emf_factor(0.4) == pytest.approx(0.5)


def emf_legs(deck_text):
    """Values of the vemfp and vemfn sources of a lane deck."""
    legs, current = {}, None
    for line in deck_text.splitlines():
        words = line.split()
        if words[:1] in (["vemfp"], ["vemfn"]):
            current = words[0]
            legs[current] = []
        elif current and line.startswith("+"):
            values = [float(word) for word in line.replace(")", " ").split()[1:]]
            legs[current] += values[1::2]
        else:
            current = None
    return legs


@pytest.mark.parametrize("vppd", [1.6, 0.4])
def test_lane_deck_drives_the_emf_at_the_swing_asked(tmp_path, vppd):
    marks = lane.sampling_instants(2000e-12, 10)
    settings = {"clock_delay": 500e-12}
    lane.deck(settings, "header.spice", "cells.spice", "tt", 1.8, tmp_path, marks, swing=lane.emf_swing(vppd))
    text = (tmp_path / "lane.sp").read_text()
    legs = emf_legs(text)
    differential = [p - n for p, n in zip(legs["vemfp"], legs["vemfn"])]
    assert max(differential) - min(differential) == pytest.approx(vppd)
    assert f"EMF {vppd:g} Vppd" in text.splitlines()[0]


def test_lane_deck_at_the_nominal_swing_is_the_default_one(tmp_path):
    marks = lane.sampling_instants(2000e-12, 10)
    (tmp_path / "default").mkdir()
    (tmp_path / "nominal").mkdir()
    lane.deck({"clock_delay": 500e-12}, "header.spice", "cells.spice", "tt", 1.8, tmp_path / "default", marks)
    lane.deck({"clock_delay": 500e-12}, "header.spice", "cells.spice", "tt", 1.8, tmp_path / "nominal", marks,
              swing=lane.emf_swing(lane.NOMINAL_EMF_VPPD))
    default = (tmp_path / "default/lane.sp").read_text()
    assert default == (tmp_path / "nominal/lane.sp").read_text()
    legs = emf_legs(default)
    differential = [p - n for p, n in zip(legs["vemfp"], legs["vemfn"])]
    assert max(differential) - min(differential) == pytest.approx(0.8)


# SCALED PARAMETER FILE
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_scaled_parameters_scale_pulse_and_frontend_records_only(tmp_path, factor):
    text = parameter_text()
    scaled = lane.scaled_parameters(text, factor, "# scaled")
    assert scaled.splitlines()[0] == "# scaled"
    for name in ("pulse", "frontend"):
        before, after = records(text, name), records(scaled, name)
        assert set(after) == set(before) and len(after) == 32
        for key, values in before.items():
            assert after[key] == pytest.approx([factor * value for value in values])
    assert records(scaled, "padfront") == records(text, "padfront")
    assert records(scaled, "tap") == records(text, "tap")
    (tmp_path / "params.txt").write_text(scaled)
    original = tmp_path / "original.txt"
    original.write_text(text)
    read_scaled, read_original = measure.read_parameters(tmp_path / "params.txt"), measure.read_parameters(original)
    assert read_scaled.pop("pulse_emf_vppd") == pytest.approx(0.8 * factor)
    assert read_original.pop("pulse_emf_vppd") == pytest.approx(0.8)
    assert read_scaled == read_original


def test_scaled_parameters_refuse_missing_or_garbled_records():
    with pytest.raises(measure.MeasureError, match="31 pulse records"):
        lane.scaled_parameters(parameter_text(pulse_count=15) + "pulse odd 15 0.1 0.2\n", 2.0, "#")
    for bad in ("0.1 abc", "0.1 nan", "0.1"):
        text = parameter_text().replace("frontend even 3 0.3 0.006", f"frontend even 3 {bad}")
        with pytest.raises(measure.MeasureError, match="not a frontend record"):
            lane.scaled_parameters(text, 2.0, "#")
    for factor in (0.0, -2.0, math.nan, math.inf):
        with pytest.raises(measure.MeasureError):
            lane.scaled_parameters(parameter_text(), factor, "#")
    for bad in ("pulse_emf_vppd many", "pulse_emf_vppd -0.8", "pulse_emf_vppd", "pulse_emf_vppd 0.8\npulse_emf_vppd 0.8"):
        with pytest.raises(measure.MeasureError, match="pulse_emf_vppd"):
            lane.scaled_parameters(parameter_text().replace("pulse_emf_vppd 0.8", bad), 2.0, "#")


def test_scaled_parameters_keep_a_file_without_the_pulse_emf():
    text = parameter_text().replace("pulse_emf_vppd 0.8\n", "")
    assert "pulse_emf_vppd" not in lane.scaled_parameters(text, 2.0, "#")


def test_scaled_model_may_not_overwrite_the_run_it_reads(tmp_path):
    (tmp_path / "params.txt").write_text(parameter_text())
    environment = dict(os.environ, SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice",
                       SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(LANE), "--from-run", str(tmp_path), "--emf-vppd", "1.6"],
                          capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "run folder of its own" in done.stderr
    assert not (tmp_path / "params_emf.txt").exists()


# SUMMER PEAK
def test_summer_peak_of_a_sine_in_its_window():
    time = [n * 1e-12 for n in range(2001)]
    values = [0.45 * math.sin(2 * math.pi * t / 800e-12) for t in time]
    assert lane.summer_peak(time, values, 0.0, 2e-9) == pytest.approx(0.45, rel=1e-4)
    # A quarter period alone holds only the rise
    assert lane.summer_peak(time, values, 0.0, 100e-12) == pytest.approx(0.45 * math.sin(math.pi / 4), rel=1e-4)


@pytest.mark.parametrize("high, low", [(0.3, -0.5), (0.5, -0.3)])
def test_summer_peak_takes_the_larger_of_either_sign(high, low):
    time = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    values = [0.0, high, 0.0, low, 0.0]
    assert lane.summer_peak(time, values, 0.0, 4e-9) == pytest.approx(0.5)


def test_summer_peak_leaves_out_what_lies_outside_the_window():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    values = [0.9, 0.2, -0.25, -0.9]
    assert lane.summer_peak(time, values, 0.5e-9, 2.5e-9) == pytest.approx(0.25)


def test_summer_peak_refuses_an_empty_window_or_a_short_record():
    with pytest.raises(measure.MeasureError):
        lane.summer_peak([0.0, 1e-9], [0.1, 0.2], 2e-9, 3e-9)
    with pytest.raises(measure.MeasureError):
        lane.summer_peak([0.0, 1e-9, 2e-9], [0.1, 0.2], 0.0, 3e-9)


def test_summer_peaks_read_both_summers_of_a_lane_run(tmp_path):
    names = [f"v(xlane.sum_{half}_{side})" for half in ("even", "odd") for side in ("p", "n")]
    rows = ["time " + " ".join(names)]
    for n in range(200):
        t = lane.FIRST_BIT + (n - 20) * 50e-12
        even = 0.2 if n % 2 else -0.3
        odd = 0.4 if n % 3 else -0.1
        rows.append(f"{t:.6g} {1.2 + even / 2:.6g} {1.2 - even / 2:.6g} {1.2 + odd / 2:.6g} {1.2 - odd / 2:.6g}")
    (tmp_path / "lane.dat").write_text("\n".join(rows) + "\n")
    figures = lane.summer_peaks(tmp_path, 4)
    assert figures["summer_peak_even_mv"] == pytest.approx(300.0)
    assert figures["summer_peak_odd_mv"] == pytest.approx(400.0)
    (tmp_path / "lane.dat").write_text("time v(xlane.sum_even_p)\n0 1.2\n")
    with pytest.raises(measure.MeasureError):
        lane.summer_peaks(tmp_path, 4)
