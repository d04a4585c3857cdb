#!/usr/bin/env python3
import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402
import lanemeasure as measure  # noqa: E402
import prbs  # noqa: E402

FAILED = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix")
ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "build/model/paceq_model"
SHARED_BLOCK_RUNS = "shared_block_runs"
MODEL_OPTIONS = ["--noise-mv", "1", "--jitter-ps", "2"]
STRETCH_LENGTH = 18.0 / 14.0
UI = blocks.UI_PS * 1e-12
BIT_RATE = 1 / UI

# Bench timing. Data starts once bias, clocks and the deserialiser's reset have settled. The clock
# buffer's self-bias moves the clock path for tens of ns after the clock starts, so the preamble waits
# for at least CLOCK_SETTLE of running clock.
FIRST_BIT = 32e-9
RESET_RELEASE = 2e-9
CLOCK_EARLIEST = 0.2e-9
CLOCK_SETTLE = 30e-9
PREAMBLE = 16
COMPARED = 127
PIPELINE = 37

# SIMULATOR OPTIONS
# KLU is worth about 1.25 times on the lane. trtol stays at its default, since 15 saved 3% and moved
# eye samples by up to 1.4 mV. The step ceiling follows the .tran step and saves no time; accuracy at
# the sampling instants comes from the time points forced there instead.
LANE_OPTIONS = ".option klu"
LANE_STEP = "20p"

# AMI COMPARISON
AMI_FOLDER = ROOT / "build/ami"
AMI_LIBRARY = AMI_FOLDER / "libpaceq_rx.so"
AMI_SAMPLE = 5e-12

# TRANSMITTER SWING
# The block runs and their records stay at the nominal EMF. Another EMF reaches the model through its
# pulse and front-end records scaled by the ratio, which is linear, and the transistor lane directly.
NOMINAL_EMF_VPPD = 4 * prbs.SWING
LARGEST_EMF_VPPD = 3.6  # a 1.8 V driver's full swing on both legs

# SUPPLY RIPPLE
RIPPLE_MHZ = 100.0
LARGEST_RIPPLE_MVPP = 200.0

PROBES = ["clk0", "clk180", "sum_even_p", "sum_even_n", "sum_odd_p", "sum_odd_n"]
OUTPUTS = [f"data{n}" for n in range(8)] + [f"error{n}" for n in range(8)] + ["clk200"]
CODE_KEYS = ["eq_code", "tap1", "tap2", "tap3", "threshold_data_even", "threshold_data_odd",
             "threshold_error_even", "threshold_error_odd"]
# The model leaves these out when its training fails
TRAINED_FIGURES = ["eye_even_mv", "eye_odd_mv", "eye_prbs_even_mv", "eye_prbs_odd_mv", "hmargin_ui", "ber_log10",
                   "latency_word_clocks", "instant_ps"]


def lane_pins():
    ports, _ = blocks.lane_body()
    return ports


def clock_first(delay):
    """First rising clkp crossing of the bench clock, a whole number of periods before FIRST_BIT + delay."""
    period = 2 * UI
    return CLOCK_EARLIEST + (FIRST_BIT + delay - CLOCK_EARLIEST) % period


def sampling_instants(instant, count):
    """Instant of bit k on the summer outputs: its start at the EMF plus the model's instant."""
    return [FIRST_BIT + k * UI + instant for k in range(count)]


def bounded(text, largest, what, unit):
    """A number from the command line above 0 and at most largest."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number of {unit}") from None
    if not 0 < value <= largest:
        raise argparse.ArgumentTypeError(f"{what} of {text} {unit} is outside 0 to {largest:g} {unit}")
    return value


def emf_vppd(text):
    """Differential EMF of the transmitter in Vppd, from the command line."""
    return bounded(text, LARGEST_EMF_VPPD, "an EMF", "Vppd")


def ripple_mvpp(text):
    """Ripple on the board's supply in mVpp, from the command line."""
    return bounded(text, LARGEST_RIPPLE_MVPP, "a ripple", "mVpp")


def emf_swing(vppd):
    """Level of each leg of the EMF from its common mode, for a differential EMF of vppd."""
    return vppd / 4


def emf_factor(vppd):
    """Ratio of a differential EMF of vppd to the block runs' own."""
    return vppd / NOMINAL_EMF_VPPD


def scaled_parameters(text, factor, first_line):
    """A block run's parameter file with its pulse and front-end records and their EMF scaled by factor,
    which the model reads as a transmitter EMF factor times the one of the block runs. The pad-referred
    records and every DAC, offset and timing line are left as they are."""
    if not 0 < factor < float("inf"):
        raise measure.MeasureError(f"scale factor {factor!r} is not a positive number")
    lines = [first_line]
    counts = {"pulse": 0, "frontend": 0}
    emf_records = 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].split()
        if words[:1] == ["pulse_emf_vppd"]:
            try:
                value = float(words[1]) if len(words) == 2 else math.nan
            except ValueError:
                value = math.nan
            if not 0 < value < float("inf"):
                raise measure.MeasureError(f"line {number}: not a pulse_emf_vppd record")
            lines.append(f"pulse_emf_vppd {factor * value:.6g}")
            emf_records += 1
        elif words[:1] in (["pulse"], ["frontend"]):
            try:
                values = [float(word) for word in words[3:]]
            except ValueError:
                raise measure.MeasureError(f"line {number}: not a {words[0]} record") from None
            if len(values) < 2 or not all(math.isfinite(value) for value in values):
                raise measure.MeasureError(f"line {number}: not a {words[0]} record")
            lines.append(" ".join(words[:3] + [f"{factor * value:.6g}" for value in values]))
            counts[words[0]] += 1
        else:
            lines.append(line)
    for name, count in counts.items():
        if count != 2 * blocks.CODES:
            raise measure.MeasureError(f"{count} {name} records, {2 * blocks.CODES} expected")
    if emf_records > 1:
        raise measure.MeasureError(f"{emf_records} pulse_emf_vppd records, at most one expected")
    return "\n".join(lines) + "\n"


def summer_peak(time, values, start, end):
    """Largest magnitude of a summer's differential output from start to end."""
    if len(time) != len(values):
        raise measure.MeasureError("a summer record needs one value for each time point")
    inside = [abs(value) for instant, value in zip(time, values) if start <= instant <= end]
    if not inside:
        raise measure.MeasureError(f"no summer samples between {start:g} and {end:g} s")
    return max(inside)


def deck(settings, header, netlist, corner, vdd, folder, marks, step=LANE_STEP, swing=prbs.SWING, ripple=None):
    bits = prbs.lane_bits(PREAMBLE, COMPARED, PIPELINE)
    stop = FIRST_BIT + len(bits) * UI + 2e-9
    pins = blocks.code_pins(settings)
    first = clock_first(settings["clock_delay"])
    clock_p = blocks.clock_points(first, stop, vdd / 2, 0.15)
    clock_n = blocks.clock_points(first, stop, vdd / 2, -0.15)
    marker = [(0.0, 0.0)] + [(time, 0.0) for time in marks if 0 < time < stop] + [(stop, 0.0)]
    title = f"* paceq lane, PRBS7 at {corner}"
    if swing != prbs.SWING:
        title += f", EMF {swing / emf_swing(1.0):g} Vppd"
    if ripple is not None:
        title += f", {1e3 * ripple[0]:g} mVpp of {1e-6 * ripple[1]:g} MHz on the board's supply"
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/cells/lane.spice",
        f".include {ROOT}/channel/channel.spice",
        "",
        "* SUPPLY THROUGH THE PACKAGE, REFERENCE AND RESET",
        *blocks.supply_lines(vdd, ripple),
        "iref vdd iref 50u",
        f"vreset reset_source 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 60e-12:.4g} {vdd})",
        "rreset reset_source rstn 1k",
        "",
        "* CODES",
        *[f"vcode_{pin} {pin} 0 {vdd if level else 0}" for pin, level in pins.items()],
        "",
        "* CLOCK, 600 mVppd from 50 ohm per side",
        "* It starts at its mean, so the clock buffer's coupling starts charged.",
        f"vclock_p clock_source_p 0 pwl({blocks.pwl_vector(clock_p)})",
        f"vclock_n clock_source_n 0 pwl({blocks.pwl_vector(clock_n)})",
        "rclock_p clock_source_p clkp 50",
        "rclock_n clock_source_n clkn 50",
        "",
        "* TIME POINTS ABOUT THE SAMPLING INSTANTS",
        "* The corners of this idle source are breakpoints, so the slicers' decisions and the summer",
        "* outputs at the instants are solved on a fine grid instead of through 20 ps steps.",
        f"vmark mark 0 pwl({blocks.pwl_vector(marker)})",
        "rmark mark 0 1k",
        "",
        "* TRANSMITTER AND CHANNEL",
        *prbs.transmitter_lines(bits, FIRST_BIT, UI, "padp", "padn", swing=swing),
        "",
        "* LANE",
        "xlane " + " ".join("0" if pin == "vss" else pin for pin in lane_pins()) + " lane",
        *[f"cload_{name} {name} 0 5f" for name in (*OUTPUTS, "clk100")],
        "",
        LANE_OPTIONS,
        f".tran {step} {stop:.5g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "save " + " ".join(["vboard#branch", "vdd", "padp", "padn", *[f"xlane.{name}" for name in PROBES], *OUTPUTS]),
        "run",
        "let supply_current = -i(vboard)",
        "let chip_supply = v(vdd)",
        "let pad_diff = v(padp) - v(padn)",
        "wrdata lane.dat supply_current chip_supply pad_diff " + " ".join(
            [f"v(xlane.{name})" for name in PROBES] + [f"v({name})" for name in OUTPUTS]),
        ".endc",
        ".end",
    ]
    (folder / "lane.sp").write_text("\n".join(lines) + "\n")
    return bits, stop


def ngspice(folder, name):
    """An ngspice run of name.sp in folder, which must write name.dat: its CPU seconds, and what
    failed or None."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    failed = [line for line in (done.stdout + done.stderr).splitlines() if FAILED.search(line)]
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    if done.returncode != 0 or failed or not (folder / f"{name}.dat").exists():
        return seconds, f"ngspice failed in {folder} on {name}.sp: {failed[:3] or done.returncode}"
    return seconds, None


def simulate(folder):
    seconds, failed = ngspice(folder, "lane")
    if failed:
        raise SystemExit(failed)
    return seconds


# SUPPLY REJECTION
# An AC run of the lane at the trained codes with a unit source on the board's supply and the slicer
# clocks held by the bench. Each summer is judged in the phase that comes before its own sample: its
# own slicers and tap latch are reset and hold their decisions, the other half's have regenerated, and
# the deserialiser sees a stopped clock. In the other phase, with its own slicers regenerated, a
# summer's rejection came out 12 to 15 dB lower at tt, but that phase ends before its next sample. The
# clock buffer stays in the lane with its outputs on nets of their own. Each held state is a run of its
# own, every decision at 1 or every decision at 0.
# A held latch has a third, balanced solution, and gmin stepping went there from partial guesses
# (16 s at tt). The held state is therefore solved once as the operating point of a transient with
# the decisions held by initial conditions, and each AC run starts from every node of it, with the
# clocks and decisions written over it, so that its operating point converges directly.
REJECTION_BAND = (1e6, 2e9)
REJECTION_POINTS = 20  # a decade
HELD_STATES = {"ones": 1, "zeros": 0}
HELD_PHASES = {"even": {"clk0": 0, "clk180": 1}, "odd": {"clk0": 1, "clk180": 0}}
HELD_MARGIN = 0.1  # of vdd, from the rail that a held decision must reach
HELD_STOP = 2e-12
IMPEDANCE_FREQUENCIES = (800e6, 1600e6)


def held_nodes(body, cell_ports, level, clocks):
    """Levels (0 or 1) of the nodes that hold the decisions when every decision is level and the slicer
    clocks are held at clocks. A slicer whose clock is high holds its decision in its regeneration nodes
    too, and one whose clock is low has them reset high."""
    held = {}
    for words in blocks.instances(body, "slicer"):
        ports = dict(zip(cell_ports["slicer"], words[1:-1]))
        if ports["clk"] not in clocks:
            raise measure.MeasureError(f"slicer {words[0]} is clocked by {ports['clk']}, which the bench does not hold")
        held[ports["q"]], held[ports["qb"]] = level, 1 - level
        if clocks[ports["clk"]]:
            inner = {"latchp": level, "latchn": 1 - level, "sethigh": level, "setlow": 1 - level,
                     "resethigh": 1 - level, "resetlow": level}
        else:
            inner = {"latchp": 1, "latchn": 1, "sethigh": 0, "setlow": 1, "resethigh": 0, "resetlow": 1}
        held |= {f"{words[0]}.{node}": value for node, value in inner.items()}
    for words in blocks.instances(body, "tap_latch"):
        ports = dict(zip(cell_ports["tap_latch"], words[1:-1]))
        held[ports["q"]], held[ports["qb"]] = level, 1 - level
        held[f"{words[0]}.storeq"], held[f"{words[0]}.storeqb"] = level, 1 - level
    return held


def rejection_circuit(settings, header, netlist, corner, vdd, phase, state):
    """The lane's lines for an AC run with the slicer clocks held for phase and a unit AC source on the
    board's supply, and the levels of the nodes that hold the decisions in state."""
    cell_ports = blocks.subckt_ports(netlist)
    _, body = blocks.lane_body()
    clocks = HELD_PHASES[phase]
    lines, renamed = blocks.cut_lane(body, cell_ports, rename=tuple(("clock_buffer", port) for port in clocks))
    if sorted(renamed) != sorted(clocks):
        raise measure.MeasureError(f"the clock buffer drives {renamed}, not {sorted(clocks)}")
    deck = [
        f"* paceq lane, supply rejection at {corner}, clocks held for the {phase} sample, decisions at "
        f"{HELD_STATES[state]}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/channel/channel.spice",
        f".include {prbs.TRANSMITTER}",
        "",
        "* LANE",
        *lines,
        "",
        "* SUPPLY THROUGH THE PACKAGE WITH A UNIT SOURCE ON THE BOARD, REFERENCE AND RESET",
        *blocks.supply_lines(vdd, ac=True),
        "iref vdd iref 50u",
        f"vreset reset_source 0 {vdd}",
        "rreset reset_source rstn 1k",
        "",
        "* CODES",
        *[f"vcode_{pin} {pin} 0 {vdd if level else 0}" for pin, level in blocks.code_pins(settings).items()],
        "",
        "* SLICER CLOCKS HELD, BENCH CLOCK AT ITS MEAN",
        *[f"vclock_{net} {net} 0 {vdd * level:g}" for net, level in clocks.items()],
        f"vclock_p clock_source_p 0 {vdd / 2:.6g}",
        f"vclock_n clock_source_n 0 {vdd / 2:.6g}",
        "rclock_p clock_source_p clkp 50",
        "rclock_n clock_source_n clkn 50",
        "",
        "* TRANSMITTER AT REST AND CHANNEL",
        "vemfp emfp 0 0",
        "vemfn emfn 0 0",
        "xtransmitter emfp emfn linep linen transmitter",
        "xchannel linep linen padp padn channel",
        "",
    ]
    held = held_nodes(body, cell_ports, HELD_STATES[state], clocks)
    return deck, {node: vdd * level for node, level in held.items()}


def held_start(folder, name, circuit, held, guesses):
    """Every node voltage of a held state, from the operating point of a short transient with the held
    nodes as initial conditions and guesses for the rest."""
    guesses = {node: value for node, value in blocks.shared_nodes(guesses, circuit).items() if node not in held}
    path = folder / f"{name}.sp"
    path.write_text("\n".join([*circuit, *blocks.nodeset_lines(guesses), *blocks.initial_lines(held, "HELD DECISIONS"),
                               LANE_OPTIONS, ".end"]) + "\n")
    session = blocks.Session(path, folder)
    try:
        session.command(f"tran 1p {HELD_STOP:g}")
        return blocks.final_state(session, folder, HELD_STOP, name), session.cpu_seconds()
    finally:
        session.close()


def other_half(node):
    """The node of the same name in the other half of the lane."""
    return re.sub(r"even|odd", lambda match: "odd" if match.group(0) == "even" else "even", node)


def swapped_latches(state, body):
    """state with the slicers' and tap latches' inner nodes taken from their twins in the other half,
    for the other phase of the held clocks."""
    twins = {words[0] for cell in ("slicer", "tap_latch") for words in blocks.instances(body, cell)}
    swapped = dict(state)
    for node, value in state.items():
        instance = node.split(".")[0]
        if "." in node and instance in twins and other_half(node) in state:
            swapped[other_half(node)] = value
    return swapped


def rejection_deck(folder, name, circuit, held, start):
    """The AC deck name.sp in folder, from every node of start with the held nodes written over it. It
    prints the held decisions and writes the magnitudes of the on-chip supply and of each summer's
    differential output. Returns the held decisions' levels by net."""
    guesses = blocks.shared_nodes(start, circuit) | held
    low, high = REJECTION_BAND
    nets = {node: value for node, value in held.items() if "." not in node}
    deck = [
        *circuit,
        *blocks.nodeset_lines(guesses),
        LANE_OPTIONS,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "op",
        *[f"print v({net})" for net in sorted(nets)],
        f"ac dec {REJECTION_POINTS} {low:g} {high:g}",
        "let supply = mag(v(vdd))",
        *[f"let {half} = mag(v(sum_{half}_p) - v(sum_{half}_n))" for half in ("even", "odd")],
        f"wrdata {name}.dat supply even odd",
        ".endc",
        ".end",
    ]
    (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
    return nets


def held_levels(log, held, vdd):
    """Fails unless the log of a rejection run printed every held decision (volts by net) within
    HELD_MARGIN of vdd of it."""
    printed = {}
    for line in log.splitlines():
        match = re.match(r"^v\((\S+)\)\s*=\s*(\S+)$", line.strip())
        if match:
            try:
                printed[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise measure.MeasureError(f"held decision {match.group(1)} is not a number") from None
    for net, volts in held.items():
        if net not in printed:
            raise measure.MeasureError(f"the rejection run printed no held decision {net}")
        if not abs(printed[net] - volts) <= HELD_MARGIN * vdd:
            raise measure.MeasureError(f"{net} held at {printed[net]:.3f} V, not at {volts:g} V")


def supply_figures(folder, settings, header, netlist, corner, vdd, clocked):
    """The summers' rejection of the supply, the least over the band, both summers and both held states,
    and the on-chip supply's impedance, with the CPU seconds of the runs. clocked is the block runs'
    clocked deck, whose starting guesses hold the warm state."""
    try:
        warm = blocks.deck_nodesets(pathlib.Path(clocked).read_text())
    except (OSError, blocks.BlockError) as error:
        raise measure.MeasureError(f"no warm state in the clocked deck {clocked}: {error}") from None
    states = list(HELD_STATES)
    figures, seconds, start = {}, 0.0, None
    low, high = REJECTION_BAND
    for phase in HELD_PHASES:
        # The first phase starts from the warm state, whose DAC nodes follow other codes and are left to
        # the solver, and the other from the first phase's state with its latches' twins swapped.
        guesses = (blocks.held_state(warm, blocks.code_pins(settings)) if start is None else
                   swapped_latches(start, blocks.lane_body()[1]))
        try:
            start, spent = held_start(folder, f"rejection_start_{phase}",
                                      *rejection_circuit(settings, header, netlist, corner, vdd, phase, states[0]),
                                      guesses)
        except blocks.BlockError as error:
            raise measure.MeasureError(f"the held state for the {phase} sample: {error}") from None
        seconds += spent
        for state in states:
            name = f"rejection_{phase}_{state}"
            circuit, held = rejection_circuit(settings, header, netlist, corner, vdd, phase, state)
            nets = rejection_deck(folder, name, circuit, held, start)
            spent, failed = ngspice(folder, name)
            seconds += spent
            blocks.CPU.add("supply rejection", spent)
            if failed:
                raise measure.MeasureError(failed)
            held_levels((folder / f"{name}.log").read_text(), nets, vdd)
            wave = measure.read_wrdata(folder / f"{name}.dat", ["supply", "even", "odd"], scale="frequency")
            frequencies = wave["time"]
            rejection, frequency = measure.supply_rejection_db(frequencies, wave["supply"], {phase: wave[phase]},
                                                               low, high)
            figures[f"supply_rejection_{phase}_{state}_db"] = rejection
            figures[f"supply_rejection_{phase}_{state}_mhz"] = 1e-6 * frequency
            if "supply_impedance_peak_ohm" not in figures:
                impedance = measure.supply_impedance(frequencies, wave["supply"], blocks.PACKAGE_RESISTANCE,
                                                     blocks.PACKAGE_INDUCTANCE)
                figures["supply_impedance_peak_ohm"] = max(impedance)
                figures["supply_resonance_mhz"] = 1e-6 * frequencies[impedance.index(max(impedance))]
                for at in IMPEDANCE_FREQUENCIES:
                    figures[f"supply_impedance_{at / 1e6:g}mhz_ohm"] = measure.at_frequency(frequencies, impedance, at)
    figures["supply_rejection_db"] = min(figures[f"supply_rejection_{phase}_{state}_db"]
                                         for phase in HELD_PHASES for state in states)
    figures["supply_rejection_cpu_seconds"] = seconds
    return figures


def switching_levels(parameters, settings):
    """Data slicer switching level of each summer at the trained threshold codes."""
    levels = {}
    for half in ("even", "odd"):
        slicer = f"data_{half}"
        code = int(settings[f"threshold_{slicer}"])
        levels[half] = parameters["threshold"][slicer][code + blocks.THRESHOLD_RANGE] - parameters["offset"][slicer]
    return levels


def error_levels(parameters, settings):
    """Error slicer switching level of each summer at the trained threshold codes, from the staircases."""
    levels = {}
    for half in ("even", "odd"):
        slicer = f"error_{half}"
        levels[half] = measure.error_switching_level(parameters["error_switching"][slicer],
                                                     settings[f"threshold_{slicer}"],
                                                     parameters["threshold"].get(slicer), blocks.THRESHOLD_RANGE)
    return levels


def trained_error_levels(folder, source, vdd, parameters, settings):
    """Switching level of each error slicer at its trained threshold code, from a staircase on the
    clocked deck of the block runs in source, read at the sampling instants with time points forced
    about them as in the lane. The levels interpolated between the block runs' codes centre it."""
    delay_ps, gain = blocks.frontend_timing(measure.read_record(source / "params.txt", "frontend", "even", 0))
    delay = 1e-12 * delay_ps
    edge = blocks.SEARCH_EDGE_PS * 1e-12
    instants = {"even": edge + 1e-12 * parameters["clock_path_even_ps"],
                "odd": edge + UI + 1e-12 * parameters["clock_path_odd_ps"]}
    codes = {slicer: settings[f"threshold_{slicer}"] for slicer in blocks.ERROR_SLICERS}
    predicted = {f"error_{half}": level for half, level in error_levels(parameters, settings).items()}
    path = blocks.marked_deck(source / "clocked.sp", folder / "clocked_trained.sp")
    session = blocks.Session(path, folder)
    try:
        clocked = blocks.Clocked(session, folder, vdd, blocks.code_pins({}), name="clocked_trained")
        found = blocks.trained_error_levels(clocked, vdd, codes, predicted, gain,
                                            instants["even"] + 1.5 * UI - delay, instants)
    finally:
        session.close()
        (folder / "cpu.txt").write_text(blocks.CPU.text())
    (folder / "error_trained.txt").write_text(blocks.two_way_text(
        {slicer: {codes[slicer]: level} for slicer, level in found.items()}))
    return {slicer.split("_")[1]: level.level for slicer, level in found.items()}


def received_stream(time, wave, edges, names, vdd):
    """Bits of the deserialiser outputs names (bit 0 first) held at each clk200 edge, as one stream."""
    words = []
    for edge in edges:
        words.append([int(measure.sample(time, wave[f"v({name})"], [edge])[0] > vdd / 2) for name in names])
    return measure.words_to_bits(words)


def analyse(folder, bits, vdd, settings, parameters, levels):
    """Figures of the lane run in folder. levels holds the error slicers' switching levels by half, or
    the error that kept them from being measured."""
    names = ["supply_current", "chip_supply", "pad_diff", *[f"v(xlane.{name})" for name in PROBES],
             *[f"v({name})" for name in OUTPUTS]]
    wave = measure.read_wrdata(folder / "lane.dat", names)
    time = wave["time"]
    figures = {}

    # Words launched on the falling edge of clk200, read on its rising edge.
    edges = [t for t in measure.crossings(time, wave["v(clk200)"], vdd / 2, rising=True) if t > RESET_RELEASE]
    received = received_stream(time, wave, edges, [f"data{n}" for n in range(8)], vdd)
    offset, errors = measure.align(bits, received, PREAMBLE, COMPARED)
    figures["prbs_errors"] = errors
    figures["prbs_bits"] = COMPARED
    figures["preamble_bits"] = PREAMBLE
    figures["bits_simulated"] = len(bits)

    # Summer eyes at each slicer's own sampling instant, even bits on the even summer. The even
    # slicer samples at the model's instant by construction, the odd one later by the difference
    # of the two clock paths, as the model samples them.
    instant = settings["instant_ps"] * 1e-12
    skew = (parameters["clock_path_odd_ps"] - parameters["clock_path_even_ps"]) * 1e-12
    summers = {half: [p - n for p, n in zip(wave[f"v(xlane.sum_{half}_p)"], wave[f"v(xlane.sum_{half}_n)"])]
               for half in ("even", "odd")}
    window = range(PREAMBLE, PREAMBLE + COMPARED)
    instants = sampling_instants(instant, len(bits))
    own = [instants[k] + (skew if k % 2 else 0.0) for k in range(len(bits))]
    switching = switching_levels(parameters, settings)
    samples = [measure.sample(time, summers["even" if k % 2 == 0 else "odd"], [own[k]])[0] for k in window]
    for half, parity in (("even", 0), ("odd", 1)):
        chosen = [(samples[i], bits[k]) for i, k in enumerate(window) if k % 2 == parity]
        figures[f"eye_{half}_mv"] = 1e3 * measure.eye_height([c[0] for c in chosen], [c[1] for c in chosen])

    # Error words against the summer and each error slicer's switching level at its trained code, framed
    # as the data words. A figure that cannot be measured is left out and its reason kept, so the bench
    # fails after printing.
    problems = []
    try:
        if isinstance(levels, Exception):
            raise measure.MeasureError(f"no switching levels at the trained codes: {levels}")
        errors_received = received_stream(time, wave, edges, [f"error{n}" for n in range(8)], vdd)
        figures["error_word_mismatches"] = measure.error_word_mismatches(samples, errors_received, offset, PREAMBLE,
                                                                         (levels["even"], levels["odd"]))
        for half in ("even", "odd"):
            figures[f"error_level_{half}_mv"] = 1e3 * levels[half]
    except measure.MeasureError as error:
        problems.append(f"error words: {error}")

    # Eye centre of each summer, as the model finds its own
    offsets = []
    for half, parity in (("even", 0), ("odd", 1)):
        chosen = [k for k in window if k % 2 == parity]
        shifts = [step * 5e-12 for step in range(-125, 126)]
        openings = []
        for shift in shifts:
            values = measure.sample(time, summers[half], [own[k] + shift for k in chosen])
            openings.append(measure.eye_opening(values, [bits[k] for k in chosen], switching[half]))
        centre = measure.eye_centre(shifts, openings)
        offsets.append(abs(centre) / UI)
    figures["sampling_offset_ui"] = max(offsets)

    # Residual cursors at the summer outputs, both halves together
    residual = measure.cursors(samples, [bits[k] for k in window])
    for k in (-1, 0, 1, 2, 3):
        figures[f"cursor_{'pre' if k < 0 else k}_mv"] = 1e3 * residual[k]

    start, end = FIRST_BIT, FIRST_BIT + (PREAMBLE + COMPARED) * UI
    figures["energy_pj_per_bit"] = 1e12 * measure.energy_per_bit(time, wave["supply_current"], vdd, start, end, BIT_RATE)
    figures["supply_pp_mv"] = 1e3 * measure.peak_to_peak(time, wave["chip_supply"], FIRST_BIT + PREAMBLE * UI, end)
    before = [abs(value) for t, value in zip(time, wave["pad_diff"]) if 1e-9 < t < FIRST_BIT - 50e-12]
    figures["pad_diff_before_mv"] = 1e3 * max(before)

    # Latency from the pads to the word, against the model's from its own parameters. The pads can
    # see the second change of the bits no earlier than the EMF makes it.
    figures["latency_bits"] = offset
    first_run = next((k for k in range(1, len(bits)) if bits[k] != bits[0]), len(bits))
    try:
        arrival = measure.pad_arrival(time, wave["pad_diff"], FIRST_BIT - UI / 2, FIRST_BIT + (first_run - 0.5) * UI)
        lane_ps = 1e12 * measure.lane_pad_to_word(arrival, UI, edges, offset, PREAMBLE, COMPARED)
        model_ps = measure.model_pad_to_word_ps(settings["instant_ps"], parameters["pad_delay_ps"],
                                                parameters["deserialiser_ps"])
        figures["pad_arrival_ps"] = 1e12 * (arrival - FIRST_BIT)
        figures["pad_to_word_ps"] = lane_ps
        figures["model_pad_to_word_ps"] = model_ps
        figures["latency_difference_bits"] = measure.latency_difference_bits(lane_ps, model_ps, blocks.UI_PS)
    except measure.MeasureError as error:
        problems.append(f"latency: {error}")
    return figures, samples, problems


def summer_peaks(folder, count):
    """Largest differential output of each summer while the count bits are sent."""
    names = [f"v(xlane.sum_{half}_{side})" for half in ("even", "odd") for side in ("p", "n")]
    wave = measure.read_wrdata(folder / "lane.dat", names)
    figures = {}
    for half in ("even", "odd"):
        values = [p - n for p, n in zip(wave[f"v(xlane.sum_{half}_p)"], wave[f"v(xlane.sum_{half}_n)"])]
        peak = summer_peak(wave["time"], values, FIRST_BIT, FIRST_BIT + count * UI)
        figures[f"summer_peak_{half}_mv"] = 1e3 * peak
    return figures


def run_model(folder, params="params.txt", sensitivity=True):
    """The model's training and figures; the sensitivity search only where a row reads it."""
    if not MODEL.exists():
        raise SystemExit(f"{MODEL} is not built (make model)")
    (folder / "trained.toml").unlink(missing_ok=True)
    done = subprocess.run([str(MODEL), "--params", params, "--settings-out", "trained.toml",
                           "--sensitivity", "yes" if sensitivity else "no", *MODEL_OPTIONS],
                          cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout)
    (folder / "model.err").write_text(done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"the link model failed in {folder}: {done.stderr.strip()[-400:]}")
    return model_results(folder)


def loss_coefficients(text):
    """a and b of the channel formula, from the header of the fitted channel."""
    match = re.search(r"a = (\S+) Np/sqrt\(Hz\), b = (\S+) Np/Hz", text)
    try:
        return float(match.group(1)), float(match.group(2))
    except (AttributeError, ValueError):
        raise SystemExit("the channel file names no loss coefficients a and b") from None


def stretch_channel(folder, params="params.txt"):
    """log10 of the model's bit error rate over the loss formula scaled to 18 dB at 800 MHz, or None
    with its reason on stderr when the model fails or its training there fails."""
    a, b = loss_coefficients((ROOT / "channel/channel.spice").read_text())
    channel = f"loss:{a:.7g},{b:.7g},{STRETCH_LENGTH:.7f}"
    done = subprocess.run([str(MODEL), "--params", params, "--channel", channel, "--sensitivity", "no", *MODEL_OPTIONS],
                          cwd=folder,
                          capture_output=True, text=True)
    (folder / "model_18db.log").write_text(done.stdout + done.stderr)
    figures = model_figures(done.stdout)
    if done.returncode != 0:
        reason = f"the model failed: {done.stderr.strip()[-200:]}"
    elif figures.get("trained") != 1:
        reason = f"its training failed (trained = {trained_text(figures)})"
    elif "ber_log10" not in figures:
        reason = "the model printed no ber_log10"
    else:
        return figures["ber_log10"]
    print(f"no ber_18db_log10 over the 18 dB channel: {reason}", file=sys.stderr)
    return None


def trained_text(figures):
    return "missing" if "trained" not in figures else f"{figures['trained']:g}"


def model_figures(text):
    """The model's name = value lines; a value that is not a number is left out."""
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if not equals:
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            continue
    return figures


def model_results(folder):
    """The model's figures from model.log and its settings from trained.toml, which a failed training
    may leave out."""
    try:
        figures = model_figures((folder / "model.log").read_text())
        path = folder / "trained.toml"
        settings = tomllib.loads(path.read_text()) if path.exists() else {}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"the model's results in {folder}: {error}") from None
    return figures, settings


def training_failures(figures, settings):
    """Why the model's training cannot feed the lane: a failed training, or figures and settings left out."""
    reasons = []
    if figures.get("trained") != 1:
        reasons.append(f"the model's training failed (trained = {trained_text(figures)})")
    missing = [name for name in TRAINED_FIGURES if name not in figures]
    if missing:
        reasons.append(f"the model printed no {', '.join(missing)}")
    missing = [key for key in (*CODE_KEYS, "instant_ps") if key not in settings]
    if missing:
        reasons.append(f"the model's settings hold no {', '.join(missing)}")
    return reasons


# AMI COMPARISON
def pad_impulse(folder):
    """Impulse at the pads from the step at the end of the block runs' channel run, in samples of
    AMI_SAMPLE per second, for a unit step of one whole symbol (the EMF from -2 SWING to +2 SWING),
    as the AMI library trains with symbols of +-0.5."""
    wave = measure.read_wrdata(folder / "channel.dat", ["pad"])
    start = blocks.pad_step_start_ps() * 1e-12
    end = wave["time"][-1]
    if not start < end - 1e-9:
        raise measure.MeasureError(f"{folder / 'channel.dat'}: the run stops before its pad step")
    count = int((end - start) / AMI_SAMPLE + 1e-6)
    step = measure.sample(wave["time"], wave["pad"], [min(start + n * AMI_SAMPLE, end) for n in range(count + 1)])
    return [(later - earlier) / AMI_SAMPLE for earlier, later in zip(step, step[1:])]


def resampled(wave, name, start, interval):
    times = wave["time"]
    count = int((times[-1] - start) / interval + 1e-6) + 1
    return measure.sample(times, wave[name], [min(start + n * interval, times[-1]) for n in range(count)])


def ami_instants(clock_times, count, instant, first_bit, ui):
    """Sampling instant of each of bits 0..count-1 from the AMI's clock times (instant less half a UI,
    ended by -1). Each is placed on the bit whose instant by the model lies within half a UI of it."""
    times = []
    for value in clock_times:
        if value < 0:
            break
        times.append(value + ui / 2)
    else:
        raise measure.MeasureError("the AMI's clock times have no -1 at their end")
    placed = {}
    for time in times:
        bit = round((time - first_bit - instant) / ui)
        if 0 <= bit < count:
            if bit in placed:
                raise measure.MeasureError(f"two AMI clock times fall on bit {bit}")
            placed[bit] = time
    return placed


def ami_training(params_out, message=""):
    """The codes that AMI_Init returns, when it reports a trained lane."""
    trained = dict(re.findall(r"\((eq_code|dfe_tap[123]|trained) (-?\d+)\)", params_out))
    if "eq_code" not in trained or trained.get("trained") != "1":
        raise measure.MeasureError(f"AMI_Init reports no trained lane: {message!r} {params_out!r}")
    return trained


def ami_figures(folder, params_folder, corner):
    """AMI library at the corner against the transistor lane in folder, as (name, value) pairs.

    AMI_Init gets the channel's own pad impulse, and one GetWave call the lane run's pad waveform."""
    for needed in (AMI_LIBRARY, AMI_FOLDER / "paceq_rx.ami", AMI_FOLDER / f"paceq_rx_{corner}.params"):
        if not needed.exists():
            raise measure.MeasureError(f"{needed} is missing (make ami, make ami-params)")
    from pyibisami.ami.model import AMIModel, AMIModelInitializer
    from pyibisami.ami.parser import parse_ami_file_contents

    errors, _, root, _, _, specific = parse_ami_file_contents((AMI_FOLDER / "paceq_rx.ami").read_text())
    if errors or "corner_name" not in specific:
        raise measure.MeasureError(f"paceq_rx.ami does not parse or has no corner_name: {errors}")
    parameters = measure.read_parameters(params_folder / "params.txt")
    model, settings = model_results(params_folder)
    failures = training_failures(model, settings)
    if failures:
        raise measure.MeasureError("; ".join(failures))
    names = ["pad_diff", *[f"v(xlane.{name})" for name in PROBES]]
    wave = measure.read_wrdata(folder / "lane.dat", names)

    impulse = pad_impulse(params_folder)
    # ss_cold has no IBIS corner, so every corner is given by name
    initializer = AMIModelInitializer({"root_name": root, "corner_name": corner})
    initializer.sample_interval = AMI_SAMPLE
    initializer.bit_time = UI
    initializer.num_aggressors = 0
    initializer.channel_response = impulse
    model = AMIModel(str(AMI_LIBRARY))
    model.initialize(initializer)
    trained = ami_training(model.ami_params_out, model.msg)
    # The AMI counts its bits from the start of the wave, so the wave starts on a bit boundary
    start = FIRST_BIT - math.floor(FIRST_BIT / UI + 1e-9) * UI
    pad = resampled(wave, "pad_diff", start, AMI_SAMPLE)
    bits_per_call = -(-len(pad) // round(UI / AMI_SAMPLE))
    output, clock_times, _ = model.getWave(pad, bits_per_call)
    if len(output) != len(pad) or not all(abs(value) < 10 for value in output):
        raise measure.MeasureError("AMI_GetWave returned no summer waveform")
    times = [start + n * AMI_SAMPLE for n in range(len(output))]

    bits = prbs.lane_bits(PREAMBLE, COMPARED, PIPELINE)
    window = range(PREAMBLE, PREAMBLE + COMPARED)
    instant = settings["instant_ps"] * 1e-12
    placed = ami_instants([time + start if time >= 0 else time for time in clock_times], len(bits), instant,
                          FIRST_BIT, UI)
    missing = [k for k in window if k not in placed]
    if missing:
        raise measure.MeasureError(f"the AMI sampled none of bits {missing[:5]}")
    skew = (parameters["clock_path_odd_ps"] - parameters["clock_path_even_ps"]) * 1e-12
    own = sampling_instants(instant, len(bits))
    own = [own[k] + (skew if k % 2 else 0.0) for k in range(len(bits))]
    switching = switching_levels(parameters, settings)

    # The AMI writes in each UI the summer of the bit sampled in it, so the transistor summers are
    # joined the same way around their own instants, on the same grid, before either eye is read.
    grid = [min(time, wave["time"][-1]) for time in times]
    summers = [measure.sample(wave["time"], [p - n for p, n in zip(wave[f"v(xlane.sum_{half}_p)"],
                                                                   wave[f"v(xlane.sum_{half}_n)"])], grid)
               for half in ("even", "odd")]
    joined = measure.interleaved(grid, *summers, own)
    runs = {"ami": (times, output, placed), "lane": (grid, joined, dict(enumerate(own)))}
    heights, widths = {"ami": {}, "lane": {}}, {"ami": {}, "lane": {}}
    for half, parity in (("even", 0), ("odd", 1)):
        chosen = [k for k in window if k % 2 == parity]
        for name, (run_times, values, at) in runs.items():
            instants = [at[k] for k in chosen]
            samples = measure.sample(run_times, values, instants)
            heights[name][half] = measure.eye_height(samples, [bits[k] for k in chosen])
            widths[name][half] = measure.eye_width(run_times, values, instants, switching[half], UI)
    figures = [(f"ami_{name}", float(value)) for name, value in trained.items()]
    figures += [(f"ami_eye_{half}_mv", 1e3 * heights["ami"][half]) for half in ("even", "odd")]
    figures += [(f"ami_eye_width_{half}_ps", 1e12 * widths["ami"][half]) for half in ("even", "odd")]
    figures += [(f"eye_width_{half}_ps", 1e12 * widths["lane"][half]) for half in ("even", "odd")]
    figures.append(("ami_eye_height_error_pct", measure.worst_error_pct(heights["ami"], heights["lane"])))
    figures.append(("ami_eye_width_error_pct", measure.worst_error_pct(widths["ami"], widths["lane"])))
    return figures


def compare_ami(folder, params_folder, corner):
    """The AMI comparison in a process of its own, so that a library that fails or crashes costs
    only the AMI figures. Its reason goes to stderr."""
    done = subprocess.run([sys.executable, __file__, "--ami", str(folder), str(params_folder), corner],
                          capture_output=True, text=True)
    if done.returncode != 0:
        reason = (done.stderr.strip().splitlines() or [f"exit status {done.returncode}"])[-1]
        print(f"AMI comparison at {corner} not made: {reason}", file=sys.stderr)
        return
    print(done.stdout, end="")


# SHIPPED PARAMETER FILES
SHIPPED_STEP_PS = 20.0
SHIPPED_RESOLUTION = 1e-4
SHIPPED_TAIL = 5e-4


def shipped_parameters(text, first_line):
    """A block run's parameter file cut down for the AMI library, which takes its front end from the
    padfront records alone.

    Every record is taken every SHIPPED_STEP_PS, which holds the padfront records without loss since
    their guard ends at 10 GHz. The pulse and frontend records keep two samples, which the parameter
    reader needs. Padfront values are rounded to 0.1 mV and end at their last sample of 0.5 mV or more."""
    lines = [first_line, "# pulse and frontend records are cut to two samples; the front end is padfront"]
    step = [line.split() for line in text.splitlines() if line.split()[:1] == ["step_ps"]]
    try:
        factor = SHIPPED_STEP_PS / float(step[0][1])
    except (IndexError, ValueError):
        raise measure.MeasureError("no step_ps record") from None
    if abs(factor - round(factor)) > 1e-9 or factor < 1:
        raise measure.MeasureError(f"step_ps {step[0][1]} does not divide {SHIPPED_STEP_PS:g} ps")
    factor = round(factor)
    padfront = 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "step_ps":
            lines.append(f"step_ps {SHIPPED_STEP_PS:g}")
        elif words[0] in ("pulse", "frontend"):
            lines.append(" ".join(words[:3] + words[3::factor][:2]))
        elif words[0] == "padfront":
            try:
                values = [float(word) for word in words[3::factor]]
            except ValueError:
                raise measure.MeasureError(f"line {number}: not a padfront record") from None
            if len(values) < 2 or not all(abs(value) < 1e3 for value in values):
                raise measure.MeasureError(f"line {number}: not a padfront record")
            kept = max([n for n, value in enumerate(values) if abs(value) >= SHIPPED_TAIL] + [1]) + 1
            rounded = [f"{round(value / SHIPPED_RESOLUTION) * SHIPPED_RESOLUTION:.4f}".rstrip("0").rstrip(".")
                       for value in values[:kept]]
            lines.append(" ".join(words[:3] + ["0" if value == "-0" else value for value in rounded]))
            padfront += 1
        else:
            lines.append(" ".join(words))
    if padfront != 2 * blocks.CODES:
        raise measure.MeasureError(f"{padfront} padfront records, {2 * blocks.CODES} expected")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", action="store_true", help="block runs and the link model only")
    parser.add_argument("--step", default=LANE_STEP, help="ceiling on the lane's time step, as a .tran step")
    parser.add_argument("--samples-out", help="write the summer samples at the instants to this file")
    parser.add_argument("--from-run", help="take params.txt and the model's results from this earlier run folder")
    parser.add_argument("--emf-vppd", type=emf_vppd,
                        help="transmitter EMF of the model and the transistor lane, in Vppd; the block runs keep "
                             f"{NOMINAL_EMF_VPPD:g} Vppd")
    parser.add_argument("--ripple-mvpp", type=ripple_mvpp,
                        help="sine ripple on the board's supply in the transistor lane, in mVpp")
    parser.add_argument("--ripple-mhz", type=float, default=RIPPLE_MHZ, help="frequency of that ripple in MHz")
    parser.add_argument("--ami", nargs=3, metavar=("LANE_RUN", "BLOCK_RUN", "CORNER"),
                        help="only the AMI comparison on the lane.dat of LANE_RUN and the block runs of BLOCK_RUN")
    parser.add_argument("--ship", nargs=3, metavar=("PARAMS", "OUT", "NOTE"),
                        help="write the AMI's cut-down parameter file OUT from PARAMS, NOTE on its first line")
    args = parser.parse_args()
    if args.ship:
        try:
            text = shipped_parameters(pathlib.Path(args.ship[0]).read_text(), f"# {args.ship[2]}")
            pathlib.Path(args.ship[1]).write_text(text)
        except (measure.MeasureError, OSError) as error:
            raise SystemExit(f"{args.ship[0]}: {error}")
        return
    if args.ami:
        try:
            figures = ami_figures(pathlib.Path(args.ami[0]), pathlib.Path(args.ami[1]), args.ami[2])
        except (measure.MeasureError, ImportError, OSError) as error:
            raise SystemExit(str(error))
        for name, value in figures:
            print(f"{name} = {value:.6g}")
        return

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    if not header or not netlist:
        raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and the cells")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    # BLOCK RUNS AND MODEL
    if args.from_run:
        earlier = pathlib.Path(args.from_run).resolve()
        try:
            parameters = measure.read_parameters(earlier / "params.txt")
        except measure.MeasureError as error:
            raise SystemExit(str(error))
        if args.emf_vppd is None:
            model, settings = model_results(earlier)
        elif earlier == folder:
            raise SystemExit("--emf-vppd with --from-run needs a run folder of its own, or the model's "
                             "nominal results there are overwritten")
    else:
        # The lane at the nominal EMF needs the front end at code 0 alone, for the searches' delay and
        # gain; the other codes feed the model's 18 dB estimate and the AMI's pad front end. Both
        # benches step all sixteen, so that the one that comes second at a corner takes the other's
        # block runs (SHARED_BLOCK_RUNS, under the sign-off run's own tree, which each run empties).
        nominal_lane = not args.model and args.emf_vppd is None
        try:
            text, origin = blocks.shared_characterise(header, netlist, corner, vdd, folder,
                                                      folder.parent.parent / SHARED_BLOCK_RUNS)
        except (blocks.BlockError, measure.MeasureError, OSError) as error:
            raise SystemExit(f"block runs at {corner}: {error}")
        if origin != folder:
            print(f"note: the block runs at {corner} are those made in {origin} for the same cells, models "
                  "and code, taken from the run's shared copy")
        (folder / "params.txt").write_text(text)
        try:
            parameters = measure.read_parameters(folder / "params.txt")
        except measure.MeasureError as error:
            raise SystemExit(str(error))
        if args.emf_vppd is None:
            model, settings = run_model(folder, sensitivity=args.model)
            if not nominal_lane:
                stretch = stretch_channel(folder)
                if stretch is not None:
                    model["ber_18db_log10"] = stretch
    if args.emf_vppd is not None:
        factor = emf_factor(args.emf_vppd)
        source = (earlier if args.from_run else folder) / "params.txt"
        try:
            text = scaled_parameters(source.read_text(), factor, f"# {source} with its pulse and frontend "
                                     f"records scaled by {factor:g}, for an EMF of {args.emf_vppd:g} Vppd")
        except measure.MeasureError as error:
            raise SystemExit(f"{source}: {error}")
        (folder / "params_emf.txt").write_text(text)
        model, settings = run_model(folder, "params_emf.txt", sensitivity=args.model)
        stretch = stretch_channel(folder, "params_emf.txt")
        if stretch is not None:
            model["ber_18db_log10"] = stretch
        print(f"note: EMF {args.emf_vppd:g} Vppd. The model's figures are a linear estimate from the block runs' "
              f"records at {NOMINAL_EMF_VPPD:g} Vppd scaled by {factor:g}. The lane's own are the transistor run.")
        print(f"emf_vppd = {args.emf_vppd:.6g}")
    for name in ("clock_path_even_ps", "clock_path_odd_ps", "aperture_ps", "pad_delay_ps", "deserialiser_ps"):
        print(f"{name} = {parameters[name]:.6g}")
    # The lane prints its own eyes under the same names, so there the model's carry a prefix.
    prefix = "" if args.model else "model_"
    for name, value in model.items():
        print(f"{prefix}{name} = {value:.6g}")
    sys.stdout.flush()
    # On the model bench a failed training is a result: trained = 0 is printed, the figures that depend
    # on it are not, and their rows fail. The lane bench cannot go on to the transistors.
    failures = training_failures(model, settings)
    if failures and args.model:
        print("; ".join(failures) + ", so the figures that depend on the training are left out", file=sys.stderr)
        return
    if failures:
        raise SystemExit("; ".join(failures) + ", so the transistor lane is not run")
    if args.model:
        return

    # TRANSISTOR LANE
    delay = measure.bench_clock_delay_ps(settings["instant_ps"], parameters["clock_path_even_ps"], blocks.UI_PS)
    settings["clock_delay"] = delay * 1e-12
    skew = (parameters["clock_path_odd_ps"] - parameters["clock_path_even_ps"]) * 1e-12
    instants = sampling_instants(settings["instant_ps"] * 1e-12, PREAMBLE + COMPARED + PIPELINE)
    marks = blocks.forced_points([time + (skew if k % 2 else 0.0) for k, time in enumerate(instants)])
    try:
        levels = trained_error_levels(folder, earlier if args.from_run else folder, vdd, parameters, settings)
    except (blocks.BlockError, measure.MeasureError) as error:
        levels = error
    swing = prbs.SWING if args.emf_vppd is None else emf_swing(args.emf_vppd)
    ripple = None if args.ripple_mvpp is None else (1e-3 * args.ripple_mvpp, 1e6 * args.ripple_mhz)
    bits, _ = deck(settings, header, netlist, corner, vdd, folder, marks, args.step, swing, ripple)
    seconds = simulate(folder)
    try:
        figures, samples, problems = analyse(folder, bits, vdd, settings, parameters, levels)
    except measure.MeasureError as error:
        raise SystemExit(f"the lane run in {folder}: {error}")
    figures["clock_delay_ps"] = delay
    figures["cpu_seconds_per_bit"] = seconds / len(bits)
    errors = [abs(model[f"eye_prbs_{half}_mv"] - figures[f"eye_{half}_mv"]) / max(abs(figures[f"eye_{half}_mv"]), 1.0)
              for half in ("even", "odd")]
    figures["model_eye_error_pct"] = 100 * max(errors)
    if args.emf_vppd is not None:
        figures |= summer_peaks(folder, len(bits))
    if args.samples_out:
        pathlib.Path(args.samples_out).write_text("".join(f"{value:.9g}\n" for value in samples))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()

    # SUPPLY REJECTION WITH THE TRAINED CODES
    try:
        clocked = (pathlib.Path(args.from_run).resolve() if args.from_run else folder) / "clocked.sp"
        for name, value in supply_figures(folder, settings, header, netlist, corner, vdd, clocked).items():
            print(f"{name} = {value:.6g}")
    except measure.MeasureError as error:
        problems.append(f"supply rejection: {error}")
    blocks.CPU.add("lane", seconds)
    (folder / "cpu.txt").write_text(blocks.CPU.text())
    sys.stdout.flush()

    # AMI LIBRARY AGAINST THE TRANSISTORS
    # The AMI library trains on the channel impulse of the block runs, at the nominal EMF.
    if args.emf_vppd is not None:
        print(f"AMI comparison at {corner} not made: the EMF is {args.emf_vppd:g} Vppd, not the block runs' "
              f"{NOMINAL_EMF_VPPD:g} Vppd", file=sys.stderr)
    else:
        compare_ami(folder, pathlib.Path(args.from_run).resolve() if args.from_run else folder, corner)
    if problems:
        raise SystemExit("not measured: " + "; ".join(problems))


if __name__ == "__main__":
    main()
