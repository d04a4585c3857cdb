import math
import os
import pathlib
import re
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402
import lanemeasure as measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
BEHAVIOURAL = ROOT / "tests" / "cases" / "behavioural"


# NETLIST
def test_statements_join_continuations_and_drop_comments():
    text = "* title\nxa a b\n+ c cell $ a comment\n\n* note\nr1 a 0 1k ; tail\n"
    assert blocks.statements(text) == ["xa a b c cell", "r1 a 0 1k"]
    with pytest.raises(blocks.BlockError):
        blocks.statements("+ a b\n")


def test_cut_lane_drops_cells_renames_outputs_and_lonely_wires():
    body = ["xslice in clk q qb vss slicer", "xclock clkp clk vss clock", "xload q vss load",
            "cwire_clk clk vss 5f", "cwire_clkp clkp vss 5f", "cwire_q q vss 2f"]
    ports = {"slicer": ["in", "clk", "q", "qb", "vss"], "clock": ["a", "y", "vss"], "load": ["in", "vss"]}
    lines, driven = blocks.cut_lane(body, ports, drop=("clock",), rename=(("slicer", "q"),))
    assert driven == ["q"]
    assert lines == ["xslice in clk spare_xslice_q qb 0 slicer", "xload q 0 load", "cwire_clk clk 0 5f",
                     "cwire_q q 0 2f"]
    with pytest.raises(blocks.BlockError):
        blocks.cut_lane(["xa a b nosuchcell"], ports)


def test_lane_body_has_the_lane_ports_in_order():
    ports, body = blocks.lane_body()
    assert ports[:4] == ["padp", "padn", "clkp", "clkn"]
    assert ports[-2:] == ["vdd", "vss"]
    assert blocks.instances(body, "summer")


# CODES AND SOURCES
def test_code_pins_are_sign_and_magnitude():
    pins = blocks.code_pins({"eq_code": 9, "tap1": -5, "threshold_error_odd": 100})
    assert [pins[f"eq_code{n}"] for n in range(4)] == [1, 0, 0, 1]
    assert pins["tap1_sign"] == 1 and [pins[f"tap1_b{n}"] for n in range(5)] == [1, 0, 1, 0, 0]
    assert pins["theo_sign"] == 0 and [pins[f"theo_b{n}"] for n in range(7)] == [0, 0, 1, 0, 0, 1, 1]
    assert pins["tap2_sign"] == 0 and pins["cal"] == 0


@pytest.mark.parametrize("settings", [{"tap1": 32}, {"threshold_data_even": -128}, {"eq_code": 16}, {"tap2": 1.5}])
def test_code_pins_refuse_codes_out_of_range(settings):
    with pytest.raises(blocks.BlockError):
        blocks.code_pins(settings)


def test_swept_codes_step_the_pins_through_the_listed_codes(tmp_path):
    deck = ["* swept codes", *blocks.swept_code_lines(1.8), ".control", "set wr_singlescale", "set wr_vecnames",
            "alter vset_which dc = 1", "op", "print v(tap1_b0) v(thde_b0)",
            f"dc vset_threshold -{len(blocks.THRESHOLD_CODES) - 1} {len(blocks.THRESHOLD_CODES) - 1} 1",
            "wrdata codes.dat v(thde_sign) " + " ".join(f"v(thde_b{n})" for n in range(7)), ".endc", ".end"]
    (tmp_path / "codes.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "codes.sp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    assert re.search(r"v\(tap1_b0\) = 0\.0", run.stdout) and re.search(r"v\(thde_b0\) = 0\.0", run.stdout)
    names = ["v(thde_sign)"] + [f"v(thde_b{n})" for n in range(7)]
    pins = measure.read_wrdata(tmp_path / "codes.dat", names, scale="v-sweep")
    codes = []
    for row in range(len(pins["time"])):
        magnitude = sum(round(pins[f"v(thde_b{n})"][row] / 1.8) << n for n in range(7))
        codes.append(-magnitude if pins["v(thde_sign)"][row] > 0.9 else magnitude)
    assert codes == blocks.symmetric(blocks.THRESHOLD_CODES)
    assert blocks.swept_codes(pins["time"], blocks.symmetric(blocks.THRESHOLD_CODES)) == codes
    assert codes[0] == -127 and codes[-1] == 127 and codes.count(0) == 1


def test_clock_leg_crosses_its_middle_every_unit_interval():
    points = blocks.clock_points(200e-12, 3e-9, 0.9, 0.15)
    times = [t for t, _ in points]
    values = [v for _, v in points]
    rising = measure.crossings(times, values, 0.9 + 1e-9, rising=True)
    falling = measure.crossings(times, values, 0.9, rising=False)
    assert rising[:2] == pytest.approx([200e-12, 1450e-12], abs=0.1e-12)
    assert falling[:2] == pytest.approx([825e-12, 2075e-12], abs=0.1e-12)
    assert max(values) == pytest.approx(1.05) and min(values) == pytest.approx(0.75)


def test_emf_ramps_are_centred_on_their_times():
    points = blocks.emf_points([(0.0, -0.4), (1e-9, 0.4)])
    flat = [value for point in points for value in point]
    assert flat == pytest.approx([0.0, -0.4, 1e-9 - 37.5e-12, -0.4, 1e-9 + 37.5e-12, 0.4])
    legs = blocks.leg(points, -1)
    assert legs[-1][1] == pytest.approx(-0.2)


# CLOCK PATH
def _flips(folder, delay_ps):
    folder.mkdir()
    header, netlist = BEHAVIOURAL / "header.spice", BEHAVIOURAL / "cells.spice"
    deck, pins = blocks.clocked_deck(header, netlist, "behavioural", 1.8, folder, extra_clock_delay_ps=delay_ps)
    session = blocks.Session(deck, folder)
    try:
        clocked = blocks.Clocked(session, folder, 1.8, pins, step_ceiling="1p")
        return blocks.search_instants(clocked, 1.8, frontend_delay_ps=100.0, series=("balanced",))
    finally:
        session.close()


def test_an_added_clock_delay_moves_the_sampling_instants_by_that_much(tmp_path):
    plain = _flips(tmp_path / "plain", 0.0)
    delayed = _flips(tmp_path / "delayed", 40.0)
    for half in ("even", "odd"):
        moved = 1e12 * (delayed[("balanced", half)][0] - plain[("balanced", half)][0])
        assert moved == pytest.approx(40.0, abs=2.0)


def test_starting_guesses_only_for_nodes_of_the_deck():
    voltages = {"vbn": 0.84, "xsum.tail": 0.3, "xgone.tail": 0.2, "spare_q": 1.8}
    lines = ["* LANE", "xsum a vbn summer", "vsupply vdd 0 1.8", ".end"]
    assert blocks.shared_nodes(voltages, lines) == {"vbn": 0.84, "xsum.tail": 0.3}
    assert blocks.nodeset_lines({"vbn": 0.84}) == ["* STARTING GUESSES", ".nodeset v(vbn)=0.84", ""]
    assert blocks.nodeset_lines({}) == []


def test_starting_guesses_read_back_as_written():
    voltages = {"vbn": 0.84, "xsum_even.sourcep": 0.31, "data_even": -1.5e-05}
    text = "\n".join(["* deck", "r1 a 0 1k", *blocks.nodeset_lines(voltages), ".ic v(a)=1", ".end"])
    assert blocks.deck_nodesets(text) == pytest.approx(voltages)


@pytest.mark.parametrize("text", ["* deck\n.end\n", ".nodeset\n", ".nodeset v(a)=x\n", ".nodeset v(a)=nan\n",
                                  ".nodeset a=1\n"])
def test_starting_guesses_of_a_deck_without_them_or_garbled_fail(text):
    with pytest.raises(blocks.BlockError):
        blocks.deck_nodesets(text)


def test_initial_conditions_carry_their_title():
    assert blocks.initial_lines({"q": 1.8}, "HELD DECISIONS") == ["* HELD DECISIONS", ".ic v(q)=1.8", ""]
    assert blocks.initial_lines({}) == []


def test_final_state_holds_every_node_at_the_end_of_the_run(tmp_path):
    deck = tmp_path / "state.sp"
    deck.write_text("* state\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nr2 b 0 3k\n.end\n")
    session = blocks.Session(deck, tmp_path)
    try:
        session.command("tran 10p 2n")
        state = blocks.final_state(session, tmp_path, 2e-9, "state")
        with pytest.raises(blocks.BlockError):
            blocks.final_state(session, tmp_path, 3e-9, "state")
    finally:
        session.close()
    assert state == pytest.approx({"a": 1.0, "b": 0.75})


# SUPPLY
def test_supply_reaches_vdd_through_the_package():
    lines = blocks.supply_lines(1.71)
    assert lines == ["vboard board 0 dc 1.71", "rpackage board package 0.5", "lpackage package vdd 1e-09"]
    assert blocks.supply_lines(1.8, ac=True)[0] == "vboard board 0 dc 1.8 ac 1"


def test_supply_ripple_is_a_sine_of_half_its_peak_to_peak():
    source = blocks.supply_lines(1.8, ripple=(0.05, 100e6))[0]
    assert source == "vboard board 0 dc 1.8 sin(1.8 0.025 1e+08)"


@pytest.mark.parametrize("vdd, ripple", [(0.0, None), (-1.8, None), (1.8, (0.0, 100e6)), (1.8, (2.0, 100e6)),
                                         (1.8, (0.05, 0.0)), (1.8, (float("nan"), 100e6))])
def test_supply_refuses_a_garbled_supply_or_ripple(vdd, ripple):
    with pytest.raises(blocks.BlockError):
        blocks.supply_lines(vdd, ripple)


def test_block_decks_feed_the_lane_through_the_package(tmp_path):
    header, netlist = BEHAVIOURAL / "header.spice", BEHAVIOURAL / "cells.spice"
    paths = [blocks.static_deck(header, netlist, "behavioural", 1.8, tmp_path, swept) for swept in (True, False)]
    paths.append(blocks.clocked_deck(header, netlist, "behavioural", 1.8, tmp_path)[0])
    for path in paths:
        lines = path.read_text().splitlines()
        assert all(line in lines for line in blocks.supply_lines(1.8)), path.name
        assert not any(re.match(r"^v\S* vdd ", line) for line in lines), path.name


# PARALLEL RUNS
@pytest.mark.parametrize("loadavg, idle", [("0.50 0.40 0.30 1/300 12345", 8), ("7.9 7.5 7.0 9/310 4242", 0),
                                           ("2.0 2.0 2.0 3/290 77", 6), ("12.0 11.0 10.0 14/400 9", 0)])
def test_idle_cores_count_every_runnable_task_but_the_reader(loadavg, idle):
    assert blocks.idle_cores(loadavg, cpus=8, reads=1) == idle


@pytest.mark.parametrize("loadavg", ["", "0.5 0.4 0.3", "0.5 0.4 0.3 x/300 1", "0.5 0.4 0.3 0/300 1"])
def test_idle_cores_refuse_a_garbled_loadavg(loadavg):
    with pytest.raises(blocks.BlockError):
        blocks.idle_cores(loadavg, cpus=8, reads=1)


def test_idle_cores_read_the_machine():
    assert 0 <= blocks.idle_cores(reads=1) <= len(os.sched_getaffinity(0))


def test_inline_executor_runs_each_call_when_submitted():
    order = []
    with blocks.InlineExecutor() as pool:
        first = pool.submit(order.append, 1)
        order.append(2)
        second = pool.submit(lambda value: order.append(value) or value, 3)
    assert order == [1, 2, 3] and first.done() and second.result() == 3


# TAP TABLES
def _tap_rows(values):
    return [-2, -1, 0, 1, 2], values


def test_tap_table_is_half_the_difference_of_the_two_decisions():
    plus = _tap_rows([0.021, 0.011, 0.002, -0.008, -0.018])
    minus = _tap_rows([-0.019, -0.009, 0.0, 0.010, 0.020])
    assert blocks.tap_table(plus, minus, 2) == pytest.approx([0.020, 0.010, 0.001, -0.009, -0.019])


def test_tap_table_interpolates_between_measured_codes():
    plus = ([-4, 0, 4], [0.04, 0.0, -0.04])
    minus = ([4, -4, 0], [0.04, -0.04, 0.0])
    assert blocks.tap_table(plus, minus, 4)[1:4] == pytest.approx([0.03, 0.02, 0.01])


def test_tap_table_with_swapped_decisions_rises_with_the_code():
    plus = _tap_rows([0.021, 0.011, 0.002, -0.008, -0.018])
    minus = _tap_rows([-0.019, -0.009, 0.0, 0.010, 0.020])
    assert blocks.tap_table(minus, plus, 2) == pytest.approx([-0.020, -0.010, -0.001, 0.009, 0.019])


@pytest.mark.parametrize("minus", [([-2, -1, 0, 1], [0.0] * 4), ([-2, -1, 0, 1, 2], [0.0, 0.0, float("nan"), 0.0, 0.0]),
                                   ([-2, -1, 0, 1, 3], [0.0] * 5)])
def test_tap_table_refuses_garbled_sweeps(minus):
    with pytest.raises(blocks.BlockError):
        blocks.tap_table(_tap_rows([0.02, 0.01, 0.0, -0.01, -0.02]), minus, 2)


def test_each_tap_flips_alone_in_its_summer():
    decisions = blocks.tap_decisions()
    assert decisions[("even", 1)] == ("data_odd", "data_odd_b") and decisions[("odd", 3)] == ("hold_odd", "hold_odd_b")
    groups = blocks.flip_groups(decisions)
    assert sorted(net for group in groups for net in group) == sorted(set(decisions.values()))
    for group in groups:
        for summer in ("even", "odd"):
            assert sum(1 for tap in (1, 2, 3) if decisions[(summer, tap)] in group) <= 1


# PULSE RECORDS
def _pulse(area_ps_volts, length=400):
    """A record of 5 ps samples whose sum times the step is the given area."""
    return [area_ps_volts / (5.0 * 100)] * 100 + [0.0] * (length - 100)


def test_pulse_area_matches_the_gains():
    record = _pulse(0.4 * 0.8 * 0.5 * 625.0)
    assert blocks.pulse_area_error(record, 5.0, 625.0, 0.4, 0.8, 0.5) == pytest.approx(0.0, abs=1e-12)
    channel = {"even": [record] * 3, "odd": [record] * 3}
    assert blocks.check_pulse_areas(channel, {"even": [0.8], "odd": [0.8, 0.8]}, 0.5, emf=0.4) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("gains", [{"even": [1.6], "odd": [0.8]}, {"even": [0.8], "odd": [0.8, 0.4]}])
def test_pulse_area_a_factor_of_two_off_fails(gains):
    record = _pulse(0.4 * 0.8 * 0.5 * 625.0)
    with pytest.raises(blocks.BlockError):
        blocks.check_pulse_areas({"even": [record] * 2, "odd": [record] * 2}, gains, 0.5, emf=0.4)


def test_pulse_area_tolerance_is_tighter_at_code_0():
    record = _pulse(0.4 * 0.8 * 0.5 * 625.0)
    short = _pulse(0.97 * 0.4 * 0.8 * 0.5 * 625.0)
    assert blocks.check_pulse_areas({"even": [record, short]}, {"even": [0.8, 0.8]}, 0.5, emf=0.4) == \
        pytest.approx(-0.03, abs=1e-9)
    with pytest.raises(blocks.BlockError):
        blocks.check_pulse_areas({"even": [short, record]}, {"even": [0.8, 0.8]}, 0.5, emf=0.4)
    with pytest.raises(blocks.BlockError):
        blocks.check_pulse_areas({"even": [record, _pulse(0.75 * 0.4 * 0.8 * 0.5 * 625.0)]}, {"even": [0.8, 0.8]},
                                 0.5, emf=0.4)


@pytest.mark.parametrize("record, gains", [([], {"even": [0.8]}), ([0.1, float("nan")], {"even": [0.8]}),
                                           (_pulse(100.0), {"even": []}), (_pulse(100.0), {"even": [0.8] * 3}),
                                           (_pulse(100.0), {"even": [float("nan")]})])
def test_pulse_area_of_a_garbled_record_fails(record, gains):
    with pytest.raises(blocks.BlockError):
        blocks.check_pulse_areas({"even": [record, record]}, gains, 0.5, emf=0.4)


def _exponential_step(start, tau, turn, end, final=0.4, spacing=100e-12):
    times = [n * spacing for n in range(int(end / spacing) + 1)]
    values = [0.0 if t < start else final * (1 - math.exp(-(t - start) / tau)) * math.exp(-(t - start) / turn)
              for t in times]
    return times, values


def test_step_settling_finds_the_final_value_and_the_settled_fraction():
    times, values = _exponential_step(10e-9, 10e-9, 20e-6, 250e-9)
    final, settled = blocks.step_settling(times, values, 10e-9, 64e-9)
    peak = max(values)
    assert final == pytest.approx(peak, rel=1e-9)
    expected = 0.4 * (1 - math.exp(-6.4)) * math.exp(-64e-9 / 20e-6) / peak
    assert settled == pytest.approx(expected, rel=1e-4) and 0.99 < settled < 1
    _, slow = blocks.step_settling(times, values, 10e-9, 20e-9)
    assert slow == pytest.approx(0.4 * (1 - math.exp(-2)) * math.exp(-20e-9 / 20e-6) / peak, rel=1e-4)


def test_step_settling_needs_a_step_that_has_turned():
    times, values = _exponential_step(10e-9, 10e-9, 20e-6, 100e-9)
    with pytest.raises(blocks.BlockError):
        blocks.step_settling(times, values, 10e-9, 64e-9)
    with pytest.raises(blocks.BlockError):
        blocks.step_settling(times, [-value for value in values], 10e-9, 30e-9)
    with pytest.raises(blocks.BlockError):
        blocks.step_settling(times[:-1], values, 10e-9, 30e-9)


def test_steps_join_where_they_change_alike():
    head, tail = [1.0, 2.0, 3.0, 0.0], [9.0, 9.0002, 10.0002, 11.0, 12.0]
    assert blocks.joined_step(head, tail, 3, 1, 0.5e-3, "test") == pytest.approx([1.0, 2.0, 3.0, 3.9998, 4.9998])
    with pytest.raises(blocks.BlockError):
        blocks.joined_step(head, [9.0, 9.0, 10.01, 11.0, 12.0], 3, 1, 0.5e-3, "test")
    with pytest.raises(blocks.BlockError):
        blocks.joined_step(head, tail[:3], 3, 1, 0.5e-3, "test")
    with pytest.raises(blocks.BlockError):
        blocks.joined_step(head, [9.0, 9.5, float("nan"), 11.0, 12.0], 3, 1, 0.5e-3, "test")


# ERROR SLICERS
def _slicer_record(levels_mv, level_mv, hysteresis_mv):
    """Decisions of a slicer whose threshold drops by the hysteresis after a 1."""
    decisions, previous = [], False
    for value in levels_mv:
        previous = value > level_mv - hysteresis_mv * previous
        decisions.append(previous)
    return [1e-3 * value for value in levels_mv], decisions


CLIMB_AND_BACK_MV = [*range(-6, 7), *range(5, -7, -1)]


def test_two_way_level_gives_the_mean_and_the_hysteresis():
    found = blocks.two_way_level(*_slicer_record(CLIMB_AND_BACK_MV, 2.3, 4.0))
    assert found.rising == pytest.approx(2.5e-3, abs=1e-12)
    assert found.falling == pytest.approx(-1.5e-3, abs=1e-12)
    assert found.level == pytest.approx(0.5e-3, abs=1e-12)
    assert found.hysteresis == pytest.approx(4e-3, abs=1e-12)
    assert blocks.two_way_level(*_slicer_record(CLIMB_AND_BACK_MV, 2.3, 0.0)).hysteresis == pytest.approx(0.0, abs=1e-12)


def test_two_way_level_outvotes_one_disturbed_decision():
    samples, decisions = _slicer_record(CLIMB_AND_BACK_MV, 2.3, 4.0)
    decisions[15] = not decisions[15]
    assert blocks.two_way_level(samples, decisions).falling == pytest.approx(-1.5e-3, abs=1e-12)


def test_two_way_level_with_swapped_directions_fails():
    samples, decisions = _slicer_record(CLIMB_AND_BACK_MV[12:] + CLIMB_AND_BACK_MV[:12], 2.3, 4.0)
    with pytest.raises(blocks.BlockError):
        blocks.two_way_level(samples, decisions)
    samples, decisions = _slicer_record(CLIMB_AND_BACK_MV, 2.3, 4.0)
    with pytest.raises(blocks.BlockError):
        blocks.two_way_level(samples, [not decided for decided in decisions])


@pytest.mark.parametrize("level_mv, hysteresis_mv, rising, falling", [(9.0, 0.0, math.inf, math.nan),
                                                                     (-9.0, 0.0, -math.inf, math.nan),
                                                                     (2.3, 9.0, 2.5e-3, -math.inf)])
def test_two_way_level_of_a_staircase_that_never_switches_fails(level_mv, hysteresis_mv, rising, falling):
    with pytest.raises(blocks.BlockError) as failed:
        blocks.two_way_level(*_slicer_record(CLIMB_AND_BACK_MV, level_mv, hysteresis_mv))
    assert failed.value.found.rising == pytest.approx(rising, abs=1e-12)
    assert failed.value.found.falling == pytest.approx(falling, nan_ok=True)


def test_a_switch_across_the_first_sample_on_its_way_from_rest_lies_beyond_the_leg():
    samples, decisions = _slicer_record(CLIMB_AND_BACK_MV, -6.5, 0.0)
    samples[0] = -180e-3
    decisions[0] = False
    assert blocks.leg_level(samples[:13], decisions[:13], 2.5e-3) == -math.inf
    assert blocks.leg_level(samples[:13], decisions[:13]) == pytest.approx(-92.5e-3, abs=1e-12)
    with pytest.raises(blocks.BlockError):
        blocks.two_way_level(samples, decisions, 2.5e-3)
    samples, decisions = _slicer_record(CLIMB_AND_BACK_MV, 2.3, 4.0)
    assert blocks.two_way_level(samples, decisions, 2.5e-3).level == pytest.approx(0.5e-3, abs=1e-12)


def test_a_wide_gap_inside_a_leg_keeps_its_switch():
    samples = [1e-3 * value for value in (-6, -5, -4, -3, -2, -1, 0.5, 3.5, 4, 5, 6)]
    decisions = [False] * 7 + [True] * 4
    assert blocks.leg_level(samples, decisions, 2.5e-3) == pytest.approx(2e-3, abs=1e-12)


@pytest.mark.parametrize("garble", [lambda s, d: (s, d[:-1]), lambda s, d: ([], []),
                                    lambda s, d: (s[:5] + [float("nan")] + s[6:], d)])
def test_two_way_level_of_a_garbled_record_fails(garble):
    with pytest.raises(blocks.BlockError):
        blocks.two_way_level(*garble(*_slicer_record(CLIMB_AND_BACK_MV, 2.3, 4.0)))


class _StaircaseLane:
    """Summer at the EMF level, each error slicer switching at its own level for the threshold code,
    and at that level less the hysteresis while it holds a 1."""

    def __init__(self, level, hysteresis=0.0, compression=1.0):
        self.level, self.hysteresis, self.changes, self.runs = level, hysteresis, [(0.0, 0.0)], 0
        self.code = {slicer: 0 for slicer in blocks.ERROR_SLICERS}
        self.compression, self.marked = compression, []

    def emf(self, changes):
        self.changes = changes

    def codes(self, changes):
        self.code = {slicer: sum(changes.get(f"{prefix}_b{n}", [(0.0, 0)])[0][1] << n for n in range(7))
                     for slicer, prefix in (("error_even", "thee"), ("error_odd", "theo"))}

    def marks(self, times):
        self.marked.append(tuple(times))

    def run(self, stop):
        self.runs += 1
        times = [n * 5e-12 for n in range(int(stop / 5e-12) + 1)]
        first = self.changes[1][1] if len(self.changes) > 1 else 0.0
        summer = [([first + self.compression * (level - first) for time, level in self.changes[1:] if time <= t]
                   or [0.0])[-1] for t in times]
        wave = {"time": times, "sum_even_p": [v / 2 for v in summer], "sum_even_n": [-v / 2 for v in summer]}
        wave["sum_odd_p"], wave["sum_odd_n"] = wave["sum_even_p"], wave["sum_even_n"]
        for slicer in ("error_even", "error_odd"):
            held, output = False, []
            for n in range(len(times)):
                held = summer[max(0, n - 100)] > self.level(slicer, self.code[slicer]) - self.hysteresis * held
                output.append(1.8 if held else 0.0)
            wave[slicer] = output
        return wave


def _error_levels(level, hysteresis=0.0, zero=None, compression=1.0):
    lane = _StaircaseLane(level, hysteresis, compression)
    tables = {slicer: [0.0046 * code for code in range(-127, 128)] for slicer in blocks.ERROR_SLICERS}
    if zero is None:
        zero = {slicer: blocks.TwoWayLevel(level(slicer, 0), level(slicer, 0) - hysteresis)
                for slicer in blocks.ERROR_SLICERS}
    first = 1e-9
    found = blocks.error_switching(lane, 1.8, tables, zero, 1.0, first + 1.5 * 625e-12, first)
    return found, lane.runs


def _fitted(slicer, code):
    return (0.001 if slicer == "error_even" else -0.002) + 0.0046 * code * 1.25


def test_error_switching_finds_levels_away_from_the_table():
    found, runs = _error_levels(_fitted)
    for slicer in blocks.ERROR_SLICERS:
        assert sorted(found[slicer]) == [0, *blocks.ERROR_CODES]
        for code, two_way in found[slicer].items():
            assert two_way.level == pytest.approx(_fitted(slicer, code), abs=1e-3)
            assert two_way.hysteresis == pytest.approx(0.0, abs=1e-3)
    assert runs == 4  # three at code 20, then one at code 60 from the slope at code 20


def test_error_switching_takes_the_mean_of_both_ways():
    found, _ = _error_levels(_fitted, hysteresis=3e-3)
    for slicer in blocks.ERROR_SLICERS:
        for code in blocks.ERROR_CODES:
            assert found[slicer][code].rising == pytest.approx(_fitted(slicer, code), abs=0.51e-3)
            assert found[slicer][code].level == pytest.approx(_fitted(slicer, code) - 1.5e-3, abs=0.51e-3)
            assert found[slicer][code].hysteresis == pytest.approx(3e-3, abs=1.01e-3)


def test_error_switching_at_code_0_climbs_again_when_the_way_down_never_switched():
    level = lambda slicer, code: 0.0046 * code
    zero = {slicer: blocks.TwoWayLevel(0.0, -math.inf) for slicer in blocks.ERROR_SLICERS}
    found, runs = _error_levels(level, hysteresis=4e-3, zero=zero)
    for slicer in blocks.ERROR_SLICERS:
        assert found[slicer][0].rising == pytest.approx(0.0, abs=0.51e-3)
        assert found[slicer][0].falling == pytest.approx(-4e-3, abs=0.51e-3)
    assert runs == 3


def test_error_switching_halves_its_move_when_the_staircases_step_over_the_level():
    level = lambda slicer, code: 0.00475 * code
    found, runs = _error_levels(level, compression=0.5)
    for slicer in blocks.ERROR_SLICERS:
        for code in blocks.ERROR_CODES:
            assert found[slicer][code].level == pytest.approx(level(slicer, code), abs=0.26e-3)
    assert runs == 4  # code 20 below, above and then halfway back, then code 60 from the slope


@pytest.mark.parametrize("apart", [0.025, -0.015])
def test_error_switching_takes_one_slicer_at_a_time_when_their_levels_lie_apart(apart):
    level = lambda slicer, code: 0.0046 * code * 1.2 + (apart if slicer == "error_even" and code == 60 else 0.0)
    found, _ = _error_levels(level, hysteresis=1e-3, compression=0.5)
    for slicer in blocks.ERROR_SLICERS:
        assert found[slicer][60].rising == pytest.approx(level(slicer, 60), abs=1e-3)


def test_a_staircase_is_shared_only_by_slicers_whose_centres_lie_within_half_its_span():
    centre = {"error_even": 0.330, "error_odd": 0.336}
    assert blocks.sharing(["error_even", "error_odd"], centre, 0.013) == ["error_even", "error_odd"]
    centre["error_odd"] = 0.337
    assert blocks.sharing(["error_even", "error_odd"], centre, 0.013) == ["error_even"]
    assert blocks.sharing(["error_odd"], centre, 0.013) == ["error_odd"]
    assert blocks.sharing([], centre, 0.013) == []


def test_error_switching_with_a_swapped_threshold_pair_fails():
    with pytest.raises(blocks.BlockError):
        _error_levels(lambda slicer, code: -0.0046 * code if slicer == "error_odd" else 0.0046 * code)


def test_a_staircase_both_ways_leaves_the_other_slicers_on_the_climb():
    lane = _StaircaseLane(lambda slicer, code: 2.3e-3, 4e-3)
    first = 1e-9
    levels = blocks.staircase_levels(lane, 1.8, [step * 1e-3 for step in range(-6, 7)], 1.0, first + 1.5 * 625e-12,
                                     first, blocks.ERROR_SLICERS, both_ways=("error_even",))
    assert levels["error_even"].level == pytest.approx(0.5e-3, abs=1e-9)
    assert levels["error_even"].hysteresis == pytest.approx(4e-3, abs=1e-9)
    assert levels["error_odd"] == pytest.approx(2.5e-3, abs=1e-9)


def test_a_staircase_holds_its_first_level_a_period_before_it_is_read():
    lane = _StaircaseLane(lambda slicer, code: 2.3e-3, 4e-3)
    first = 1e-9
    start = first + 1.5 * 625e-12
    runs, sent = [], []
    emf = lane.emf
    lane.emf = lambda changes: sent.append(changes) or emf(changes)
    blocks.staircase_levels(lane, 1.8, [step * 1e-3 for step in range(-6, 7)], 0.5, start, first,
                            blocks.ERROR_SLICERS, both_ways=blocks.ERROR_SLICERS, runs=runs)
    assert sent[0][1] == pytest.approx((start - 1250e-12, -12e-3))
    assert sent[0][2] == pytest.approx((start, -12e-3))
    assert runs[0].start == start
    with pytest.raises(blocks.BlockError):
        blocks.staircase_levels(lane, 1.8, [0.0, 1e-3], 1.0, 1e-9, 0.5e-9, ("data_even",))


def test_a_staircase_run_reads_again_at_the_same_instants_alike():
    lane = _StaircaseLane(lambda slicer, code: 2.3e-3, 4e-3)
    first = 1e-9
    runs = []
    levels = blocks.staircase_levels(lane, 1.8, [step * 1e-3 for step in range(-6, 7)], 1.0, first + 1.5 * 625e-12,
                                     first, blocks.ERROR_SLICERS, both_ways=("error_even",), runs=runs)
    assert len(runs) == 1
    again = blocks.staircase_read(runs[0], 1.8, {"even": first, "odd": first + 625e-12})
    assert again["error_even"] == levels["error_even"] and again["error_odd"] == levels["error_odd"]
    with pytest.raises(KeyError):
        blocks.staircase_read(runs[0], 1.8, {"even": first})


def test_two_way_text_holds_both_levels_and_their_difference():
    text = blocks.two_way_text({"error_even": {0: blocks.TwoWayLevel(2.5e-3, -1.5e-3)}})
    assert text == "error_even code 0: rising 2.500 mV, falling -1.500 mV, level 0.500 mV, hysteresis 4.000 mV\n"


def test_held_state_leaves_the_dacs_the_sources_and_the_supply_free():
    state = {"xclock.gatep": 0.8, "sum_even_p": 1.27, "xth_error_even.top": 1.5, "thee_p": 1.3, "t1pos_even": 1.2,
             "xtap1_even.on": 0.3, "vdd": 1.79, "board": 1.8, "package": 1.794, "thee_b3": 0.0,
             "clock_source_p": 0.75}
    assert blocks.held_state(state, blocks.code_pins({})) == {"xclock.gatep": 0.8, "sum_even_p": 1.27}


# ERROR SLICERS AT THEIR TRAINED CODES
def test_forced_points_lie_about_each_instant_once_and_in_order():
    points = blocks.forced_points([2e-9, 1e-9, 1.004e-9], (-4, 0, 4))
    assert points == pytest.approx([0.996e-9, 1e-9, 1.004e-9, 1.008e-9, 1.996e-9, 2e-9, 2.004e-9], abs=1e-16)
    assert blocks.forced_points([2e-12], (-4, 0, 4)) == pytest.approx([2e-12, 6e-12], abs=1e-16)


def test_the_decision_grid_holds_the_instant_and_the_clock_crossing_before_it():
    assert 0 in blocks.DECISION_MARKS_PS
    assert min(blocks.DECISION_MARKS_PS) <= -24 and max(blocks.DECISION_MARKS_PS) >= 12
    steps = {b - a for a, b in zip(blocks.DECISION_MARKS_PS, blocks.DECISION_MARKS_PS[1:])}
    assert max(steps) <= 6 and min(steps) > 0


@pytest.mark.parametrize("instants, offsets", [([], (0,)), ([1e-9], ()), ([math.nan], (0,)), ([1e-9], (0, math.inf))])
def test_forced_points_refuse_a_missing_or_garbled_input(instants, offsets):
    with pytest.raises(blocks.BlockError):
        blocks.forced_points(instants, offsets)


def test_marked_deck_adds_an_idle_mark_source_before_the_options(tmp_path):
    source = tmp_path / "clocked.sp"
    source.write_text(f"* deck\nr1 a 0 1k\n{blocks.BLOCK_OPTIONS}\n.end\n")
    lines = blocks.marked_deck(source, tmp_path / "marked.sp").read_text().splitlines()
    mark = lines.index("vmark mark 0 pwl(0 0 1 0)")
    assert lines.index("r1 a 0 1k") < mark < lines.index(blocks.BLOCK_OPTIONS)
    assert "rmark mark 0 1k" in lines
    with pytest.raises(blocks.BlockError):
        blocks.marked_deck(tmp_path / "marked.sp", tmp_path / "twice.sp")


@pytest.mark.parametrize("text", [None, "* deck\nr1 a 0 1k\n.end\n"])
def test_marked_deck_of_a_missing_or_foreign_deck_fails(tmp_path, text):
    source = tmp_path / "clocked.sp"
    if text is not None:
        source.write_text(text)
    with pytest.raises(blocks.BlockError):
        blocks.marked_deck(source, tmp_path / "marked.sp")


def _trained_levels(level, codes, predicted, instants=None):
    lane = _StaircaseLane(level)
    instants = instants or {"even": 1e-9, "odd": 1e-9 + 625e-12}
    found = blocks.trained_error_levels(lane, 1.8, codes, predicted, 1.0, instants["even"] + 1.5 * 625e-12, instants)
    return found, lane


@pytest.mark.parametrize("codes", [{"error_even": 49, "error_odd": 37}, {"error_even": 37, "error_odd": 49}])
def test_trained_error_levels_are_each_slicers_own_at_its_code(codes):
    predicted = {slicer: _fitted(slicer, codes[slicer]) for slicer in blocks.ERROR_SLICERS}
    found, lane = _trained_levels(_fitted, codes, predicted)
    for slicer in blocks.ERROR_SLICERS:
        assert found[slicer].level == pytest.approx(_fitted(slicer, codes[slicer]), abs=1.01e-3)
    assert lane.code == {slicer: 0 for slicer in blocks.ERROR_SLICERS}
    assert lane.marked[-1] == ()


def test_trained_error_levels_move_to_a_level_off_the_prediction():
    codes = {"error_even": 49, "error_odd": 49}
    predicted = {slicer: _fitted(slicer, 49) + 0.020 for slicer in blocks.ERROR_SLICERS}
    found, lane = _trained_levels(_fitted, codes, predicted)
    for slicer in blocks.ERROR_SLICERS:
        assert found[slicer].level == pytest.approx(_fitted(slicer, 49), abs=1.01e-3)
    assert lane.runs == 2  # one above both levels, then one a span lower


def test_trained_error_levels_force_time_points_about_both_halves_instants():
    instants = {"even": 1e-9, "odd": 1e-9 + 619e-12}
    codes = {"error_even": 49, "error_odd": 49}
    predicted = {slicer: _fitted(slicer, 49) for slicer in blocks.ERROR_SLICERS}
    _, lane = _trained_levels(_fitted, codes, predicted, instants)
    marked = lane.marked[0]
    for half in ("even", "odd"):
        for n in (0, 5, 20):
            for offset in blocks.DECISION_MARKS_PS:
                time = instants[half] + n * 1250e-12 + offset * 1e-12
                assert min(abs(point - time) for point in marked) < 1e-16


def test_trained_error_levels_with_a_swapped_threshold_pair_fail():
    level = lambda slicer, code: -0.0046 * code if slicer == "error_odd" else 0.0046 * code
    with pytest.raises(blocks.BlockError):
        _trained_levels(level, {"error_even": 49, "error_odd": 49}, {slicer: 0.0046 * 49 for slicer in blocks.ERROR_SLICERS})


# A staircase that missed the level moves the next one towards it, halving the move on a turn back
def test_next_centre_moves_halves_and_accepts():
    centre, last, move = {"error_even": 0.2}, {"error_even": 0.0}, {"error_even": 0.04}
    assert not blocks.next_centre("error_even", (math.inf, math.inf), 0.2, centre, last, move, 0.08)
    assert centre["error_even"] == pytest.approx(0.24) and move["error_even"] == pytest.approx(0.04)
    assert not blocks.next_centre("error_even", (-math.inf, -math.inf), 0.24, centre, last, move, 0.08)
    assert centre["error_even"] == pytest.approx(0.22) and move["error_even"] == pytest.approx(0.02)
    assert not blocks.next_centre("error_even", (0.23, -math.inf), 0.22, centre, last, move, 0.08)
    assert centre["error_even"] == pytest.approx(0.21)
    assert blocks.next_centre("error_even", (0.23, 0.229), 0.22, centre, last, move, 0.08)
    assert centre["error_even"] == pytest.approx(0.21)


# SHARED BLOCK RUNS
def shared_inputs(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* models at tt\n")
    netlist.write_text(".subckt lane a b\n.ends\n")
    return header, netlist


def fake_block_runs(calls):
    def make(header, netlist, corner, vdd, folder, codes):
        calls.append(pathlib.Path(folder))
        (pathlib.Path(folder) / "clocked.sp").write_text(f".include {folder}/header.spice\n.include {folder}/cells.spice\n")
        (pathlib.Path(folder) / "channel.dat").write_text("time pad\n0 0\n")
        return f"params of {corner} with {codes} codes\n"
    return make


def test_second_bench_takes_the_first_benches_block_runs_with_its_own_paths(tmp_path):
    header, netlist = shared_inputs(tmp_path)
    store, calls = tmp_path / "store", []
    first, second = tmp_path / "model", tmp_path / "lane"
    for folder in (first, second):
        folder.mkdir()
        (folder / "header.spice").write_text("copy")
    made = blocks.shared_characterise(header, netlist, "tt", 1.8, first, store, make=fake_block_runs(calls))
    taken = blocks.shared_characterise(header, netlist, "tt", 1.8, second, store, make=fake_block_runs(calls))
    assert calls == [first.resolve()]
    assert made == ("params of tt with 16 codes\n", first.resolve()) and taken == (made[0], first.resolve())
    deck = (second / "clocked.sp").read_text()
    assert str(second.resolve()) in deck and str(first.resolve()) not in deck
    assert (second / "channel.dat").read_text() == "time pad\n0 0\n"
    assert (second / "params.txt").read_text() == made[0]
    assert (second / "header.spice").read_text() == "copy"


def test_other_cells_or_corner_make_their_own_block_runs(tmp_path):
    header, netlist = shared_inputs(tmp_path)
    store, calls = tmp_path / "store", []
    folders = [tmp_path / name for name in ("a", "b", "c")]
    for folder in folders:
        folder.mkdir()
    blocks.shared_characterise(header, netlist, "tt", 1.8, folders[0], store, make=fake_block_runs(calls))
    blocks.shared_characterise(header, netlist, "ss_cold", 1.8, folders[1], store, make=fake_block_runs(calls))
    netlist.write_text(".subckt lane a b\nr1 a b 1k\n.ends\n")
    blocks.shared_characterise(header, netlist, "tt", 1.8, folders[2], store, make=fake_block_runs(calls))
    assert calls == [folder.resolve() for folder in folders]


def test_key_follows_every_input(tmp_path):
    header, netlist = shared_inputs(tmp_path)
    key = blocks.block_run_key(header, netlist, "tt", 1.8, 16)
    assert key == blocks.block_run_key(header, netlist, "tt", 1.8, 16)
    assert key != blocks.block_run_key(header, netlist, "tt", 1.8, 1)
    assert key != blocks.block_run_key(header, netlist, "tt", 1.62, 16)
    netlist.write_text("* The cells of bench model\n.subckt lane a b\n.ends\n")
    assert key == blocks.block_run_key(header, netlist, "tt", 1.8, 16)
    header.write_text("* models at tt\n.option seed=2\n")
    assert key != blocks.block_run_key(header, netlist, "tt", 1.8, 16)


def test_key_reads_a_python_source_whole(tmp_path):
    header, netlist = shared_inputs(tmp_path)
    root = tmp_path / "root"
    for name in blocks.SHARED_SOURCES:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text("lines = [\n    *first,\n]\n")
    key = blocks.block_run_key(header, netlist, "tt", 1.8, 16, root=root)
    (root / "benches/blocks.py").write_text("lines = [\n    *second,\n]\n")
    assert key != blocks.block_run_key(header, netlist, "tt", 1.8, 16, root=root)


def test_missing_header_or_incomplete_copy_fails(tmp_path):
    header, netlist = shared_inputs(tmp_path)
    folder, store = tmp_path / "run", tmp_path / "store"
    folder.mkdir()
    with pytest.raises(blocks.BlockError, match="cannot read"):
        blocks.shared_characterise(tmp_path / "absent.spice", netlist, "tt", 1.8, folder, store, make=fake_block_runs([]))
    key = blocks.block_run_key(header, netlist, "tt", 1.8, blocks.CODES)
    (store / key).mkdir(parents=True)
    (store / key / blocks.SHARED_ORIGIN).write_text(f"{tmp_path / 'elsewhere'}\n")
    with pytest.raises(blocks.BlockError, match="incomplete"):
        blocks.shared_characterise(header, netlist, "tt", 1.8, folder, store, make=fake_block_runs([]))
