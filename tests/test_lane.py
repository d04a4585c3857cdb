import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import lane  # noqa: E402
import lanemeasure as measure  # noqa: E402

UI = lane.UI


# BENCH CLOCK
@pytest.mark.parametrize("delay", [0.0, 300e-12, 1100e-12, 1249e-12])
def test_clock_rises_at_the_data_start_plus_its_delay(delay):
    first = lane.clock_first(delay)
    assert lane.CLOCK_EARLIEST <= first < lane.CLOCK_EARLIEST + 2 * UI
    periods = (lane.FIRST_BIT + delay - first) / (2 * UI)
    assert periods == pytest.approx(round(periods), abs=1e-9)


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
