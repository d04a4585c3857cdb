import argparse
import os
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(CASES))

import check_layouts  # noqa: E402
import current_check  # noqa: E402
import cut_graph  # noqa: E402
import extraction  # noqa: E402
from extraction import CheckError  # noqa: E402

TECHLEF = pathlib.Path(os.environ.get("PDK_ROOT", "")) / current_check.TECHLEF
# The stand-in resistor of the cut path: 100 ohm of head and 1 kohm a square over 4 squares
CUT_PATH_OHM = 100 + 1000 * 4


# LIMITS
def test_limits_at_105_c_follow_the_kit_by_blacks_equation():
    limits = current_check.cut_limits(TECHLEF, 105)
    expected = {"mcon": 0.203e-3, "via": 0.164e-3, "via2": 0.271e-3, "via3": 0.271e-3, "via4": 1.41e-3}
    for layer, value in expected.items():
        assert limits[layer] == pytest.approx(value, rel=0.005)
    assert limits["licon"] == limits["mcon"]


def test_derating_is_one_at_the_kits_temperature_and_falls_with_heat():
    assert current_check.derating(90, 105) == pytest.approx(0.565, rel=0.002)
    assert current_check.derating(90, 90) == pytest.approx(1.0)
    assert current_check.derating(90, 27) > 1


def test_missing_techlef_fails(tmp_path):
    with pytest.raises(CheckError, match="no technology LEF"):
        current_check.cut_limits(tmp_path / "none.tlef", 105)


@pytest.mark.parametrize("layer", ["mcon", "via", "via2", "via3", "via4"])
def test_techlef_without_a_cut_limit_fails(tmp_path, layer):
    text = TECHLEF.read_text()
    start = text.index(f"LAYER {layer}\n")
    end = text.index(f"END {layer}\n", start)
    block = "\n".join(line for line in text[start:end].splitlines() if "DCCURRENTDENSITY" not in line)
    (tmp_path / "cut.tlef").write_text(text[:start] + block + "\n" + text[end:])
    with pytest.raises(CheckError, match=layer):
        current_check.cut_limits(tmp_path / "cut.tlef", 105)


def test_techlef_without_a_cut_layer_fails(tmp_path):
    text = TECHLEF.read_text()
    start = text.index("LAYER via4\n")
    end = text.index("END via4\n", start) + len("END via4\n")
    (tmp_path / "cut.tlef").write_text(text[:start] + text[end:])
    with pytest.raises(CheckError, match="no layer via4"):
        current_check.cut_limits(tmp_path / "cut.tlef", 105)


# KIRCHHOFF'S LAWS ON DRAWN CASES
def drawn(path, cell):
    layout, top = extraction.flatten(path, cell, path.with_name(f"{cell}_flat.gds"))
    return cut_graph.DrawnNets(layout, top)


def via_currents(nets, injections, ports):
    currents = cut_graph.solve(nets, injections, ports, current_check.NEGLECTED_A)
    return {key: values[0] for key, values in currents.items() if key[0] == "via"}


@pytest.mark.parametrize("counts", [(1, 3), (3, 1)])
def test_parallel_clusters_share_the_current_by_cut_count(tmp_path, counts):
    nets = drawn(check_layouts.parallel_cuts(tmp_path / "parallel.gds", counts), "parallel_cuts")
    plate = nets.at("met1", extraction.probe(0, 0, 1.0, 1.0))
    assert len(plate) == 1
    currents = via_currents(nets, {plate[0]: np.array([0.4e-3])}, {"out": nets.labels["out"]})
    shares = {len(nets.clusters[key]): value for key, value in currents.items()}
    assert shares == pytest.approx({1: 0.1e-3, 3: 0.3e-3})


@pytest.mark.parametrize("cuts, over", [(1, 1), (2, 0)])
def test_one_cut_over_its_limit_fails_and_enough_cuts_pass(tmp_path, cuts, over):
    nets = drawn(check_layouts.parallel_cuts(tmp_path / "single.gds", [cuts]), "parallel_cuts")
    plate = nets.at("met1", extraction.probe(0, 0, 1.0, 1.0))
    currents = cut_graph.solve(nets, {plate[0]: np.array([0.3e-3])}, {"out": nets.labels["out"]},
                               current_check.NEGLECTED_A)
    results = current_check.utilisation(nets, currents, current_check.cut_limits(TECHLEF, 105), {}, ["case"])
    assert results[0]["per_cut"] == pytest.approx(0.3e-3 / cuts)
    assert sum(result["utilisation"] > 1 for result in results) == over


def test_net_without_a_port_must_balance(tmp_path):
    nets = drawn(check_layouts.parallel_cuts(tmp_path / "parallel.gds", (1, 3)), "parallel_cuts")
    plate = nets.at("met1", extraction.probe(0, 0, 1.0, 1.0))[0]
    with pytest.raises(CheckError, match="do not balance"):
        cut_graph.solve(nets, {plate: np.array([0.4e-3])}, {}, current_check.NEGLECTED_A)

    # balanced: all of it leaves through the one-cut island, none through the dangling one
    island = next(key[2] for key in nets.clusters if len(nets.clusters[key]) == 1)
    currents = via_currents(nets, {plate: np.array([0.4e-3]), island: np.array([-0.4e-3])}, {})
    shares = {len(nets.clusters[key]): value for key, value in currents.items()}
    assert shares == pytest.approx({1: 0.4e-3, 3: 0.0}, abs=1e-12)


# THE WHOLE CHECK ON A RESISTOR BETWEEN TWO PORTS
def run_cut_path(tmp_path, cuts, mode=("drive", [("va", "1")]), diode=False):
    gds = check_layouts.cut_path(tmp_path / "cut_path.gds", cuts, diode)
    netlist = CASES / ("cut_path_diode.spice" if diode else "cut_path.spice")
    args = argparse.Namespace(cell="cut_path", gds=gds, schematic=netlist, context=CASES / "cut_path_bench.sp",
                              mode=[mode], temperature=105.0, techlef=TECHLEF)
    return current_check.check(args, CASES / "stub_models.spice", netlist, "tt", 1.8, tmp_path)


@pytest.mark.parametrize("cuts, over", [(1, 1), (2, 0)])
def test_resistor_current_through_its_cuts(tmp_path, cuts, over):
    results, _, _ = run_cut_path(tmp_path, cuts)
    expected = 1.0 / CUT_PATH_OHM
    via = [result for result in results if result["layer"] == "via" and result["net"] == "a"]
    assert len(via) == 1 and via[0]["cuts"] == cuts
    assert via[0]["current"] == pytest.approx(expected, rel=1e-6)
    assert via[0]["per_cut"] == pytest.approx(expected / cuts, rel=1e-6)
    # every cluster on the path carries the whole current, on either side of the resistor
    carrying = [result for result in results if result["current"] > current_check.NEGLECTED_A]
    assert {result["net"] for result in carrying} == {"a", "b"}
    assert all(result["current"] == pytest.approx(expected, rel=1e-6) for result in carrying)
    assert sum(result["utilisation"] > 1 for result in results) == over


def test_tie_down_diode_keeps_its_area_and_leaves_the_path_alone(tmp_path):
    results, _, _ = run_cut_path(tmp_path, 2, diode=True)
    factors = extraction.si_factors(tmp_path / "cut_path.ext")
    assert factors["sky130_fd_pr__diode_pw2nd_05v5"] == {"area": 1e12, "perim": 1e6}
    via = [result for result in results if result["layer"] == "via" and result["net"] == "a"]
    assert via[0]["current"] == pytest.approx(1.0 / CUT_PATH_OHM, rel=1e-6)


def test_mode_on_a_source_the_bench_lacks_fails(tmp_path):
    with pytest.raises(CheckError, match="ngspice failed"):
        run_cut_path(tmp_path, 2, mode=("drive", [("vmissing", "1")]))


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(CheckError, match="no operating point"):
        current_check.read_operating_point(tmp_path / "drive.op")
    (tmp_path / "drive.op").write_text("va#branch = -2.4e-04\n")
    values = current_check.read_operating_point(tmp_path / "drive.op")
    with pytest.raises(CheckError, match="0 currents of xdut.x0"):
        current_check.device_current(current_check.device_currents(values, "xdut"), "xdut", "x0", "resistor")


def test_device_off_its_body_or_gate_cannot_be_placed(tmp_path):
    gds = check_layouts.cut_path(tmp_path / "cut_path.gds", 2)
    layout, top, unit, nodes, records, _, _ = current_check.extract(gds, "cut_path", tmp_path, CASES / "cut_path.spice")
    nets = cut_graph.DrawnNets(layout, top)
    naming = cut_graph.Naming(nets, nodes, unit)
    assert len(cut_graph.place(records[0], nets, naming, unit)) == 2
    with pytest.raises(CheckError, match="no resistor body"):
        cut_graph.place(dict(records[0], x=records[0]["x"] + 2000), nets, naming, unit)

    planted = tmp_path / "planted"
    planted.mkdir()
    gds = check_layouts.planted_gate(planted / "planted.gds")
    layout, top, unit, nodes, records, _, _ = current_check.extract(gds, "planted_gate", planted,
                                                                     CASES / "planted_gate.spice")
    nets = cut_graph.DrawnNets(layout, top)
    with pytest.raises(CheckError, match="no gate"):
        cut_graph.place(dict(records[0], y=records[0]["y"] + 400), nets, cut_graph.Naming(nets, nodes, unit), unit)


# DEVICE CURRENTS
@pytest.mark.parametrize("drain, source, into_drain", [(0.5, 1.0, -2e-6), (1.0, 0.5, 2e-6)])
def test_transistor_current_enters_the_higher_end(drain, source, into_drain):
    # BSIM4 reports the same positive current when it turns a device round
    values = {"@m.xdut.x0.msky130_fd_pr__nfet_01v8[id]": 2e-6, "xdut.a": drain, "xdut.b": source}
    currents = current_check.device_currents(values, "xdut")
    device = ("x0", ["a", "g", "b", "vss"], "sky130_fd_pr__nfet_01v8", {})
    assert current_check.into_first(values, currents, "xdut", {"vss": "0"}, device, "mos") == pytest.approx(into_drain)


def test_port_voltage_is_read_on_the_bench_net():
    values = {"supply": 1.8}
    assert current_check.node_voltage(values, "xdut", {"vdd": "supply", "vss": "0"}, "vdd") == 1.8
    assert current_check.node_voltage(values, "xdut", {"vdd": "supply", "vss": "0"}, "vss") == 0.0
    with pytest.raises(CheckError, match="no voltage"):
        current_check.node_voltage(values, "xdut", {}, "tail")


# NAMES
MINE = """.subckt pair inp inn outp outn vss
X0 outp inp a_1# vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X1 outn inn a_2# vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X2 a_1# a_3# vss sky130_fd_pr__res_high_po w=1 l=4
X3 a_3# a_2# vss sky130_fd_pr__res_high_po w=1 l=4
.ends pair
"""
SIGNED = """.subckt pair inp inn outp outn vss
X0 sourcen inn outn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X1 outp inp sourcep vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X2 tail sourcen vss sky130_fd_pr__res_high_po w=1 l=4
X3 sourcep tail vss sky130_fd_pr__res_high_po w=1 l=4
.ends pair
"""


def test_mirrored_nets_take_their_signed_off_names():
    _, mine = extraction.subcircuit(MINE, "pair")
    ports, signed = extraction.subcircuit(SIGNED, "pair")
    names = current_check.schematic_names(mine, signed, ports)
    assert names["a_1#"] == "sourcep" and names["a_2#"] == "sourcen" and names["a_3#"] == "tail"
