import logging
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ibis_check as check  # noqa: E402

CASES = ROOT / "tests/cases"
SHIPPED = ROOT / "ibis/paceq_rx.ibs"


def read_case(name):
    return check.read_ibis((CASES / name).read_text())


# NUMBERS
def test_numbers_take_scale_letters_and_units():
    assert check.number("203.7fF") == pytest.approx(203.7e-15)
    assert check.number("25mV") == pytest.approx(0.025)
    assert check.number("1.71V") == pytest.approx(1.71)
    assert check.number("-4.1e+07") == pytest.approx(-4.1e7)
    assert check.number("2M") == pytest.approx(2e6)
    assert check.number("NA") is None


def test_garbled_number_fails():
    with pytest.raises(check.IbisError):
        check.number("1O.0m")


# IMPEDANCE OF STRAIGHT CLAMPS
@pytest.mark.parametrize("column, vcm, pin_ohm", [(0, 1.2, 50.0), (1, 1.14, 60.0), (2, 1.26, 40.0)])
def test_straight_clamps_give_the_leg_to_the_common_mode(column, vcm, pin_ohm):
    ibis = read_case("ibis_straight.ibs")
    resistance, voltage = check.pin_impedance(ibis["models"]["line"], column)
    assert voltage == pytest.approx(vcm, abs=1e-9)
    assert resistance == pytest.approx(pin_ohm, rel=1e-9)
    total, per_pin = check.differential_impedance(ibis, column)
    assert total == pytest.approx(2 * pin_ohm, rel=1e-9)
    assert set(per_pin) == {"rx_p", "rx_n"}


def test_each_pin_uses_its_own_model():
    ibis = read_case("ibis_two_models.ibs")
    total, per_pin = check.differential_impedance(ibis, 0)
    assert per_pin["rx_p"] == pytest.approx(50.0)
    assert per_pin["rx_n"] == pytest.approx(60.0)
    assert total == pytest.approx(110.0)


def test_na_columns_fall_back_to_typical():
    model = read_case("ibis_two_models.ibs")["models"]["wide"]
    assert model["vdd"] == pytest.approx([1.8, 1.8, 1.8])
    assert check.pin_impedance(model, 2)[0] == pytest.approx(60.0)


def test_c_comp_is_read_in_farads():
    model = read_case("ibis_straight.ibs")["models"]["line"]
    assert model["c_comp"] == pytest.approx([200e-15, 180e-15, 220e-15])


# BROKEN FILES
@pytest.mark.parametrize("name, words", [
    ("ibis_no_power_clamp.ibs", "power clamp"),
    ("ibis_garbled_table.ibs", "not a number"),
    ("ibis_short_row.ibs", "three currents"),
])
def test_broken_file_fails(name, words):
    with pytest.raises(check.IbisError, match=words):
        read_case(name)


def test_empty_text_fails():
    with pytest.raises(check.IbisError, match="missing"):
        check.read_ibis("")


def test_falling_voltages_fail():
    text = (CASES / "ibis_straight.ibs").read_text().replace("   3.6       24.0m", "   1.7       24.0m")
    with pytest.raises(check.IbisError, match="do not rise"):
        check.read_ibis(text)


# RETURN LOSS CIRCUIT
def test_return_loss_body_drops_control_and_keeps_the_pads():
    body = check.return_loss_body()
    text = "\n".join(body).lower()
    assert "xpad_p" in text and "xtermination" in text
    assert ".control" not in text and ".endc" not in text
    assert not any(line.strip().lower() == ".end" for line in body)
    for line in body:
        if line.lower().startswith(".include"):
            assert pathlib.Path(line.split()[1]).is_absolute()


# SHIPPED FILE
def test_shipped_file_names_its_generator():
    assert "ibis/generate.py" in SHIPPED.read_text().splitlines()[0]
    assert SHIPPED.read_text().startswith("|")


def test_shipped_file_is_ibis_8():
    assert SHIPPED.read_text().splitlines()[1].split() == ["[IBIS", "Ver]", "8.0"]


def test_shipped_file_parses_in_pyibisami(caplog):
    from pyibisami.ibis.parser import parse_ibis_file

    with caplog.at_level(logging.WARNING):
        message, found = parse_ibis_file(SHIPPED.read_text())
    assert message == "Success!"
    assert found["warnings"] == []
    model = found["models"]["paceq_rx"]
    assert model.mtype == "Input"
    assert model.get_ami_files(is_tx=False) == ("libpaceq_rx.so", "paceq_rx.ami")
    assert model.executables == [(("linux", "64"), ["libpaceq_rx.so", "paceq_rx.ami"]),
                                 (("windows", "64"), ["paceq_rx.dll", "paceq_rx.ami"])]
    assert model.test_configs == {
        "statistical_tt": {
            "type": "Statistical", "executable_index": "1",
            "ami_input_parameters_file": "paceq_rx_tc_statistical_tt.in",
            "input_ir_file": "paceq_rx_tc_statistical_tt_impulse.txt",
            "golden_ir_file": "paceq_rx_tc_statistical_tt_golden_impulse.txt",
            "ami_output_parameters_file": "paceq_rx_tc_statistical_tt.out"},
        "time_domain_tt": {
            "type": "Time_domain", "executable_index": "1",
            "ami_input_parameters_file": "paceq_rx_tc_time_domain_tt.in",
            "input_ir_file": "paceq_rx_tc_time_domain_tt_impulse.txt",
            "input_waveform_file": "paceq_rx_tc_time_domain_tt_wave.txt",
            "golden_waveform_file": "paceq_rx_tc_time_domain_tt_golden_wave.txt",
            "ami_output_parameters_file": "paceq_rx_tc_time_domain_tt.out"},
    }
    resistance, _ = check.pin_impedance(check.read_ibis(SHIPPED.read_text())["models"]["paceq_rx"], 0)
    assert model.zin == pytest.approx(resistance, rel=1e-3)


def test_shipped_file_loads_as_an_ibis_model():
    from pyibisami.ibis.file import IBISModel

    loaded = IBISModel(str(SHIPPED))
    assert loaded.file_name == "paceq_rx.ibs"
    assert sorted(loaded.pins) == ["rx_n(rx_n)", "rx_p(rx_p)"]


def test_shipped_file_has_a_termination_in_every_column():
    ibis = check.read_ibis(SHIPPED.read_text())
    assert ibis["pair"] == ("rx_p", "rx_n")
    for column in range(3):
        total, _ = check.differential_impedance(ibis, column)
        assert 80 < total < 140
