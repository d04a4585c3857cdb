import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "ibis"))
sys.path.insert(0, str(ROOT / "benches"))
import generate  # noqa: E402
import ibis_check  # noqa: E402

SHIPPED = ROOT / "ibis/paceq_rx.ibs"
NOMINAL = generate.KIT_OHMS[None]

CELL = """.subckt pad_esd pad core vdd vss
xdiode_up pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=49 perim=28 rs_int=0 $ up
xdiode_down vss pad sky130_fd_pr__diode_pw2nd_05v5 area=64 perim=32 rs_int=0
cwire_pad pad vss 90f
.ends pad_esd
"""


# TABLE VOLTAGES
@pytest.mark.parametrize("supplies", [(1.8, 1.71, 1.89), (1.89, 1.8, 1.71)])
def test_table_spans_minus_vdd_to_twice_the_highest_vdd(supplies):
    voltages = generate.table_voltages(supplies)
    assert voltages[0] == pytest.approx(-1.92)
    assert voltages[-1] == pytest.approx(3.78)
    assert len(voltages) == 96
    assert np.allclose(np.diff(voltages), 0.06)


def test_table_over_the_row_limit_fails():
    with pytest.raises(generate.GenerateError, match="rows"):
        generate.table_voltages((3.3,))


# ESD PATH
def test_path_of_a_square_diode_in_nwell():
    # 20 x 20 licons, 19 x 19 mcons, 92 ring licons, 29.12 um of well edge
    expected = 585 / 400 + 9.3 / 361 + 950 * 0.28 / 29.12 + 185 / 92 + 11.7 / 16 + 3 * 0.125
    assert expected == pytest.approx(13.740, abs=1e-3)
    assert generate.path_resistance("sky130_fd_pr__diode_pd2nw_05v5", 49, 28, NOMINAL) == pytest.approx(expected)


def test_path_of_a_square_diode_in_pwell():
    expected = 185 / 400 + 9.3 / 361 + 4400 * 0.28 / 29.12 + 585 / 92 + 11.7 / 16 + 3 * 0.125
    assert expected == pytest.approx(50.261, abs=1e-3)
    assert generate.path_resistance("sky130_fd_pr__diode_pw2nd_05v5", 49, 28, NOMINAL) == pytest.approx(expected)


def test_path_follows_the_resistor_corner():
    up = [generate.path_resistance("sky130_fd_pr__diode_pd2nw_05v5", 50, 28.3, generate.KIT_OHMS[res])
          for res in ("low", None, "high")]
    assert up[0] < up[1] < up[2]


def test_diode_too_small_for_a_contact_fails():
    with pytest.raises(generate.GenerateError, match="no room"):
        generate.path_resistance("sky130_fd_pr__diode_pd2nw_05v5", 0.04, 0.8, NOMINAL)


def test_sweep_cell_puts_each_path_between_pad_and_diode():
    resistances = generate.path_resistances({"res": None}, CELL)
    assert set(resistances) == {"xdiode_up", "xdiode_down"}
    lines = generate.sweep_pad_cell({"res": None}, CELL).splitlines()
    assert lines[1].split() == ["rdiode_up_path", "pad", "xdiode_up_pad", f"{resistances['xdiode_up']:.6g}"]
    assert lines[2].split() == ["xdiode_up", "xdiode_up_pad", "vdd", "sky130_fd_pr__diode_pd2nw_05v5",
                                "area=49", "perim=28", "rs_int=0"]
    assert lines[3].split()[1:3] == ["pad", "xdiode_down_pad"]
    assert lines[4].split()[:3] == ["xdiode_down", "vss", "xdiode_down_pad"]
    assert lines[5] == "cwire_pad pad vss 90f"
    assert resistances["xdiode_down"] > 3 * resistances["xdiode_up"]


def test_shipped_cell_gets_a_path_on_both_diodes():
    resistances = generate.path_resistances({"res": None})
    assert resistances["xdiode_up"] == pytest.approx(13.55, abs=0.01)
    assert resistances["xdiode_down"] == pytest.approx(49.74, abs=0.01)


@pytest.mark.parametrize("text, words", [
    (CELL.replace("pw2nd_05v5", "pw2nd_11v0"), "no path resistance"),
    (CELL.replace(" perim=28 ", " "), "no perim"),
    (CELL.replace("xdiode_up pad vdd", "xdiode_up core vdd"), "does not reach the pad"),
    (".subckt pad_esd pad core vdd vss\ncwire_pad pad vss 90f\n.ends pad_esd\n", "no ESD diodes"),
])
def test_pad_cell_without_usable_diodes_fails(text, words):
    with pytest.raises(generate.GenerateError, match=words):
        generate.sweep_pad_cell({"res": None}, text)


# CURRENT BOUND
def test_bound_is_the_smaller_perimeter_at_ten_milliamps_a_micron():
    assert generate.current_limit(CELL) == pytest.approx(0.28)
    swapped = CELL.replace("perim=28", "perim=TEMP").replace("perim=32", "perim=28").replace("perim=TEMP", "perim=32")
    assert generate.current_limit(swapped) == pytest.approx(0.28)
    assert generate.current_limit() == pytest.approx(0.283)


@pytest.mark.parametrize("column, table, value", [("max", 1, 0.3), ("typ", 0, -0.3)])
def test_table_over_the_bound_fails(column, table, value):
    tables = {name: (np.full(3, 0.01), np.full(3, -0.01)) for name, _ in generate.COLUMNS}
    tables["min"][0][2] = -0.02
    assert generate.check_currents(tables, 0.28) == pytest.approx(0.02)
    tables[column][table][1] = value
    with pytest.raises(generate.GenerateError, match="over the 0.28 A"):
        generate.check_currents(tables, 0.28)


# CLAMP SPLIT
def test_straight_leg_splits_into_clamps_that_give_it_back():
    vdd, vcm, resistance = 1.8, 1.2, 50.0
    pin = np.linspace(-2, 4, 601)
    result = {"vdd": vdd, "vcm": vcm, "resistance": resistance, "pin": pin,
              "ground_side": (pin - vcm) / resistance, "diode_up": np.zeros_like(pin)}
    voltages = generate.table_voltages((vdd,))
    gnd, power = generate.clamp_tables(result, voltages)
    assert np.interp(0.0, voltages, gnd) == pytest.approx(0.0, abs=1e-12)
    assert np.interp(0.0, voltages, power) == pytest.approx(0.0, abs=1e-12)
    conductance = np.gradient(gnd, voltages) - np.gradient(power, voltages)
    assert conductance == pytest.approx(np.full_like(voltages, 1 / resistance))
    assert np.gradient(gnd, voltages)[0] == pytest.approx((vdd - vcm) / (vdd * resistance))


# PRINTED FIGURES
def test_decimal_ties_round_half_up():
    assert f"{975.55:.1f}" == "975.5"
    assert generate.fixed(975.55, 1) == "975.6"
    assert generate.fixed(975.55 * (1 + 4e-16), 1) == "975.6"
    assert generate.fixed(975.5508, 0) == "976"
    assert generate.fixed(975.4999, 0) == "975"


def test_figures_never_print_minus_zero():
    assert generate.fixed(-0.00004, 2) == "0.00"
    assert generate.current(-4e-12) == "0.000000e+00"
    assert generate.current(-0.0) == "0.000000e+00"


def test_currents_keep_seven_digits_and_their_sign():
    assert generate.current(-3.63987349e-4) == "-3.639873e-04"
    assert generate.current(3.63987351e-4) == "3.639874e-04"
    assert generate.current(9.9999996e-3) == "1.000000e-02"


def test_garbled_figure_fails():
    with pytest.raises(generate.GenerateError):
        generate.current(float("nan"))


# SHIPPED FILE
def shipped_model():
    return ibis_check.read_ibis(SHIPPED.read_text())["models"]["paceq_rx"]


def test_shipped_clamps_stay_within_what_the_diodes_carry():
    model = shipped_model()
    limit = generate.current_limit()
    for name in ("gnd clamp", "power clamp"):
        _, currents = model[name]
        for column in range(3):
            assert max(abs(row[column]) for row in currents) <= limit


def test_shipped_tables_span_minus_vdd_to_twice_vdd_of_each_column():
    model = shipped_model()
    for name in ("gnd clamp", "power clamp"):
        voltages, _ = model[name]
        assert len(voltages) <= 100
        for vdd in model["vdd"]:
            assert voltages[0] <= -vdd and voltages[-1] >= 2 * vdd


def test_make_ibis_reproduces_the_shipped_file(tmp_path):
    generate.generate(tmp_path / "runs", tmp_path / "paceq_rx.ibs")
    assert (tmp_path / "paceq_rx.ibs").read_bytes() == SHIPPED.read_bytes()
