import concurrent.futures
import contextlib
import fcntl
import hashlib
import math
import os
import pathlib
import re
import shutil
import subprocess
import threading
import time
import typing

import lanemeasure as measure
import prbs

ROOT = pathlib.Path(__file__).resolve().parent.parent
UI_PS = 625.0
STEP_PS = 5.0
CODES = 16
TAP_RANGE = 31
THRESHOLD_RANGE = 127
# DC sweep codes, each with its negative. Every code is measured near zero, and the carries of the
# binary DACs on both sides; the rest is interpolated. Against the full sweep at tt the interpolated
# codes were at most 0.03 LSB off for the taps and 0.03 LSB for the thresholds.
TAP_CODES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 23, 24, 31)
THRESHOLD_CODES = (*range(17), 31, 32, 63, 64, 95, 96, 127)
FAILED = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix|"
                    r"no such vector|unknown command|cannot open")

# bypass=1 sent the operating point of the runs without clocks to a state with vbn near ground
# (237 mA from the supply), so it stays off here.
BLOCK_OPTIONS = ".option klu"

# Pulse records, in ps from the start of the pulse bit at the EMF. Each code's slot holds its pulse
# alone: with 10 ns slots the previous code's pulse was still recovering and moved the records by up
# to 3 mV at 9 ns (tt).
PULSE_LENGTH_PS = 64000.0
# A code change at the summer settles to 0.01 mV in 6 ns (tt). A pulse 1 ns after it, on its last
# few mV, lost up to 10% of its area to a slow residue (code 8).
SLOT_SETTLE_PS = 6000.0
EMF_REST_PS = 50.0  # before the ramp's centre, outside its 75 ps
# Against a 10 ps ceiling, a 50 ps ceiling moved the pulse at code 0 by 0.47 mV at most and ran 4 times faster.
PULSE_CEILING = "50p"
# The pad step ends the channel run. Its first 6 ns give the pad delay; the lane takes the channel's
# impulse at the pads from all of it.
PAD_STEP_PS = 30000.0
PAD_DELAY_WINDOW_PS = 6000.0
# The board coupling makes the channel's step at the pads turn down after its slow rise (at 130 ns at
# tt), and its largest value is taken as the final one, from a run of the step alone. The records must
# end within SETTLED of it.
FINAL_STEP_PS = 200000.0
FINAL_TURN_PS = 20000.0
SETTLED = 0.005
# Code 0's pulse area must match the gains within AREA_TOLERANCE. Above code 0 the full-swing pulse
# through the peaking path compresses where the front end's small step does not, and the pads load
# differently: at tt code 15 came out 2.7% short, 1.3% of it in the summer against the pad and 0.95%
# at the pad. Those codes are held to PEAKING_AREA_TOLERANCE, which still catches a record cut short.
AREA_TOLERANCE = 0.02
PEAKING_AREA_TOLERANCE = 0.05
# Runs whose records start late in a slow response. Against a 50 ps ceiling at tt, a 500 ps one was
# 30 mV off during a channel pulse but within 0.02 mV of it from 9 ns on, and the front-end steps
# within 0.04% of their peak.
TAIL_CEILING = "500p"
SPLICE_TOLERANCE = 0.5e-3  # V of a pulse record

# Front-end steps straight at the pads, in records of the pulse records' length. At codes above 0
# the bandpass path's undershoot recovers with a time constant near 3.6 ns (tt) and is 45 mV/V short
# of its end at 9 ns, so the runs with a fine ceiling have 20 ns slots and the rest of each record
# comes from runs with long slots. A 20 ps ceiling kept the records within 0.5% of a 10 ps one; 50 ps
# was 2% off.
FRONTEND_HEAD_PS = 20000.0
FRONTEND_LEAD_PS = 100.0
FRONTEND_STEP = 0.1
FRONTEND_CEILING = "20p"
PADFRONT_GUARD_GHZ = (6.0, 10.0)
# The runs with the EMF at rest hold only the code changes, which are slow after their first
# nanosecond. A 200 ps ceiling moved the records by 0.1% of their peak against 20 ps, and 500 ps
# by at most 0.003% against 200 ps (ss_cold), for a third of the CPU.
REST_CEILING = "500p"

# Clocked runs: the first clkp rising crossing, then the crossing that the searches use
CLOCK_FIRST_PS = 200.0
SEARCH_EDGE_PS = CLOCK_FIRST_PS + 2 * UI_PS
STEP_LEVEL = 0.035  # EMF differential, about 20 mV at the summer at code 0
UNBALANCED = 7.0
SEARCH_ROUNDS = 7
SEARCH_WINDOW_PS = 300.0
# A data decision is read this long after its clock edge. The slicer evaluates for half a period
# and its latch holds the result until the next edge at 1250 ps. Through the searches at every
# corner the outputs had settled within 10% of the rail by 530 ps (ss_cold).
DECISION_READ_PS = 800.0
SETTLE_CODE = 31
# Reads of the staircases and crossings in turn: each reads the staircases at the instants that the
# crossings before it gave
STAIRCASE_READS = 2
# The block runs start processes side by side only with this many cores idle: the sweeps and
# their operating point and the pulse and front-end runs make nine at most, for the first few
# seconds.
PARALLEL_CORES = 6
DESERIALISER_BITS = 24
# The last word whose first bit was sent is held 9.8 UI after the last bit at the slowest corner
# (ss_hot), so the run ends 12 UI after it.
DESERIALISER_TAIL_UI = 12

SLICER_SIDES = {"data_even": ("slice_data_even", "thde"), "data_odd": ("slice_data_odd", "thdo"),
                "error_even": ("slice_error_even", "thee"), "error_odd": ("slice_error_odd", "theo")}


class BlockError(RuntimeError):
    pass


# SUPPLY
# The board's supply reaches the lane's vdd through one pin pair of the package, its loop inductance
# and resistance in the vdd path, with vss as the reference. The lane and every block run see the
# same supply.
PACKAGE_RESISTANCE = 0.5
PACKAGE_INDUCTANCE = 1e-9
SWEPT_PACKAGE_RESISTANCE = 1e-3


def supply_lines(vdd, ripple=None, ac=False):
    """The board's source at vdd and the package into the lane's vdd. ripple, as (volts peak to peak,
    hertz), rides on the board's source as a sine from time 0; ac gives the board's source a unit AC
    magnitude."""
    if not vdd > 0:
        raise BlockError(f"supply {vdd!r} V is not positive")
    source = f"vboard board 0 dc {vdd:.6g}"
    if ripple is not None:
        volts, hertz = ripple
        if not (0 < volts < vdd and 0 < hertz < float("inf")):
            raise BlockError(f"ripple of {volts!r} Vpp at {hertz!r} Hz is not a ripple on {vdd:g} V")
        source += f" sin({vdd:.6g} {volts / 2:.6g} {hertz:.6g})"
    if ac:
        source += " ac 1"
    return [source, f"rpackage board package {PACKAGE_RESISTANCE:g}", f"lpackage package vdd {PACKAGE_INDUCTANCE:g}"]


# LANE NETLIST
def subckt_ports(path):
    """Port lists of every subcircuit in a netlist file."""
    ports = {}
    for statement in statements(pathlib.Path(path).read_text()):
        words = statement.split()
        if words[0].lower() == ".subckt":
            ports[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return ports


def statements(text):
    """Netlist statements with continuation lines joined and comments removed."""
    out = []
    for line in text.splitlines():
        line = line.split(" $ ")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise BlockError("a netlist starts with a continuation line")
            out[-1] += " " + line.lstrip()[1:].strip()
        else:
            out.append(line.strip())
    return out


def lane_body(path=ROOT / "cells/lane.spice"):
    """Ports and body statements of the lane subcircuit."""
    body, ports, inside = [], None, False
    for statement in statements(pathlib.Path(path).read_text()):
        words = statement.split()
        if words[0].lower() == ".subckt" and words[1].lower() == "lane":
            ports, inside = [word.lower() for word in words[2:]], True
        elif inside and words[0].lower() == ".ends":
            return ports, body
        elif inside:
            body.append(statement.lower())
    raise BlockError(f"{path}: no complete subcircuit lane")


def instances(body, cell):
    """Instance statements of one subcircuit in the body, as word lists."""
    return [statement.split() for statement in body if statement[0] == "x" and statement.split()[-1] == cell]


def cut_lane(body, cell_ports, drop=(), rename=()):
    """Body at the top level with the given cells dropped and the given cell outputs renamed.

    rename holds (cell, port) pairs; each such output is given a spare net named after its instance,
    and the old net is returned so that the bench can drive it. vss becomes ground. Capacitors left
    on a net that nothing else touches are dropped too."""
    kept, driven = [], []
    for statement in body:
        words = statement.split()
        cell = words[-1] if words[0][0] == "x" else None
        if cell in drop:
            continue
        if cell is not None:
            ports = cell_ports.get(cell)
            if ports is None:
                raise BlockError(f"no subcircuit {cell} in the netlist")
            for renamed_cell, port in rename:
                if renamed_cell == cell:
                    index = 1 + ports.index(port)
                    driven.append(words[index])
                    words[index] = f"spare_{words[0]}_{port}"
        kept.append(["0" if word == "vss" else word for word in words])

    while True:
        touched = {}
        for words in kept:
            for node in words[1:3] if words[0][0] == "c" else words[1:-1]:
                touched[node] = touched.get(node, 0) + 1
        lonely = [words for words in kept if words[0][0] == "c" and
                  any(node != "0" and touched[node] == 1 for node in words[1:3])]
        if not lonely:
            break
        kept = [words for words in kept if words not in lonely]
    return [" ".join(words) for words in kept], driven


def cell_output_nets(body, cell, cell_ports, port):
    return [words[1 + cell_ports[cell].index(port)] for words in instances(body, cell)]


# CODES AND SOURCES
def code_pins(settings):
    """Static pin levels (0 or 1) of the lane's codes for a settings mapping."""

    def signed(prefix, value, width):
        if value != int(value):
            raise BlockError(f"{prefix}: {value} is not a whole code")
        magnitude = abs(int(value))
        if magnitude >= 1 << width:
            raise BlockError(f"{prefix}: {value} does not fit {width} bits")
        pins = {f"{prefix}_sign": int(value < 0)}
        pins |= {f"{prefix}_b{n}": (magnitude >> n) & 1 for n in range(width)}
        return pins

    code = int(settings.get("eq_code", 0))
    if not 0 <= code < CODES:
        raise BlockError(f"eq_code {code} is outside 0..{CODES - 1}")
    pins = {f"eq_code{n}": (code >> n) & 1 for n in range(4)}
    for tap in ("tap1", "tap2", "tap3"):
        pins |= signed(tap, settings.get(tap, 0), 5)
    for prefix, key in (("thde", "threshold_data_even"), ("thdo", "threshold_data_odd"),
                        ("thee", "threshold_error_even"), ("theo", "threshold_error_odd")):
        pins |= signed(prefix, settings.get(key, 0), 7)
    pins["cal"] = int(settings.get("cal", 0))
    return pins


def bit_expression(level, n):
    magnitude = f"(abs({level}) + 0.5)"
    return f"floor({magnitude} / {2 ** n}) - 2 * floor({magnitude} / {2 ** (n + 1)})"


def symmetric(codes):
    return sorted({sign * code for code in codes for sign in (1, -1)})


def code_lookup(source, codes):
    """Code as an expression of the index source v(source), which a DC sweep steps by 1 through codes.

    Index 0 is code 0 in the middle of codes. The expression goes into every pin's own source, since
    a node of its own for the code, or code 0 at a nonzero index, stopped the operating point at a
    singular matrix inside a slicer."""
    pairs = ", ".join(f"{index - len(codes) // 2}, {code}" for index, code in enumerate(codes))
    return f"pwl(v({source}), {pairs})"


def swept_code_lines(vdd):
    """Code pins made from four control sources, so that a DC sweep steps the DACs."""
    lines = ["vset_eq eq_value 0 0", "vset_tap tap_index 0 0", "vset_which tap_which 0 0",
             "vset_threshold threshold_index 0 0", "vset_cal cal 0 0"]
    tap = code_lookup("tap_index", symmetric(TAP_CODES))
    threshold = code_lookup("threshold_index", symmetric(THRESHOLD_CODES))
    for n in range(4):
        lines.append(f"beq_code{n} eq_code{n} 0 v = {vdd} * ({bit_expression('v(eq_value)', n)})")
    for which in (1, 2, 3):
        chosen = f"u(v(tap_which) - {which - 0.5}) * u({which + 0.5} - v(tap_which))"
        lines.append(f"btap{which}_sign tap{which}_sign 0 v = {vdd} * {chosen} * u(-{tap} - 0.5)")
        for n in range(5):
            lines.append(f"btap{which}_b{n} tap{which}_b{n} 0 v = {vdd} * {chosen} * ({bit_expression(tap, n)})")
    for prefix in ("thde", "thdo", "thee", "theo"):
        lines.append(f"b{prefix}_sign {prefix}_sign 0 v = {vdd} * u(-{threshold} - 0.5)")
        for n in range(7):
            lines.append(f"b{prefix}_b{n} {prefix}_b{n} 0 v = {vdd} * ({bit_expression(threshold, n)})")
    return lines


def pwl_vector(points):
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def level_points(changes, vdd, ramp=100e-12):
    """PWL corners of a CMOS level that starts at changes[0][1] and takes each later (time, level)."""
    points = [(0.0, vdd * changes[0][1])]
    for time, level in changes[1:]:
        points += [(time, points[-1][1]), (time + ramp, vdd * level)]
    return points


def clock_points(first, stop, middle, swing, ui=UI_PS * 1e-12, ramp=75e-12, running=False):
    """One leg of the bench clock: it leaves middle at first, then crosses middle every UI. A running
    clock starts at its low level and makes a whole edge at first."""
    if running:
        points = [(0.0, middle - swing), (first - ramp / 2, middle - swing), (first + ramp / 2, middle + swing)]
    else:
        points = [(0.0, middle), (first, middle), (first + ramp / 2, middle + swing)]
    edge, level = first + ui, swing
    while edge < stop:
        points += [(edge - ramp / 2, middle + level), (edge + ramp / 2, middle - level)]
        edge, level = edge + ui, -level
    return points


def emf_points(changes, ramp=75e-12):
    """Differential EMF levels, each (time of the ramp centre, level), first one from t = 0."""
    points = [(0.0, changes[0][1])]
    for time, level in changes[1:]:
        points += [(time - ramp / 2, points[-1][1]), (time + ramp / 2, level)]
    return points


def leg(points, sign):
    return [(time, sign * level / 2) for time, level in points]


# NGSPICE SESSION
class Session:
    """One ngspice process in pipe mode: the kit is set up once and every run reuses it."""

    def __init__(self, deck, folder):
        self.folder = pathlib.Path(folder)
        self.name = pathlib.Path(deck).stem
        self.log = open(self.folder / f"{self.name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("set num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7")

    def command(self, text, tolerated=None):
        self.process.stdin.write(text + "\necho @@done\n")
        self.process.stdin.flush()
        out = []
        for line in self.process.stdout:
            self.log.write(line)
            self.log.flush()
            if line.strip() == "@@done":
                break
            out.append(line)
        else:
            raise BlockError(f"ngspice stopped in {self.folder}; see its log")
        failed = [line.strip() for line in out if FAILED.search(line.split("->")[-1]) and
                  not (tolerated and tolerated.search(line))]
        if failed:
            raise BlockError(f"ngspice failed in {self.folder}: {failed[:3]}")
        return out

    def values(self, text):
        """Numbers printed as "name = value" by the commands."""
        found = {}
        for line in self.command(text):
            match = re.match(r"^\s*([\w.()#]+)\s*=\s*(\S+)\s*$", line.split("->")[-1])
            if match:
                try:
                    found[match.group(1).lower()] = float(match.group(2))
                except ValueError:
                    pass
        return found

    def cpu_seconds(self):
        """User and system time of the ngspice process so far."""
        try:
            fields = pathlib.Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            raise BlockError(f"cannot read the CPU time of ngspice in {self.folder}") from None
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process.poll() is None:
            CPU.add(self.name, self.cpu_seconds())
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()


class CpuLog:
    """CPU seconds of the block runs by part, written beside the parameter file."""

    def __init__(self):
        self.parts = {}
        self.lock = threading.Lock()

    def add(self, part, seconds):
        with self.lock:
            self.parts[part] = self.parts.get(part, 0.0) + seconds

    def clear(self):
        with self.lock:
            self.parts = {}

    def text(self):
        with self.lock:
            lines = [f"{part} {seconds:.1f}" for part, seconds in sorted(self.parts.items())]
            total = sum(self.parts.values())
        return "\n".join(lines + [f"total {total:.1f}"]) + "\n"


CPU = CpuLog()


@contextlib.contextmanager
def cpu_part(session, part):
    """Charges the session's CPU time inside the block to part instead of the session."""
    start = session.cpu_seconds()
    yield
    spent = session.cpu_seconds() - start
    CPU.add(part, spent)
    CPU.add(session.name, -spent)


def read(folder, name, columns, scale="time"):
    return measure.read_wrdata(pathlib.Path(folder) / name, columns, scale)


# RUNS WITHOUT CLOCKS
def static_deck(header, netlist, corner, vdd, folder, swept):
    """Lane without clock buffer, tap latches and deserialiser, slicer clocks low, every decision at 1.

    swept makes the code pins from control sources for DC sweeps; otherwise each pin has its own
    source. Both the channel and an EMF behind 50 ohm reach the pads, each through a resistor that
    the runs alter to connect one path at a time. The open path is 1 Mohm, since 1 Gohm behind the
    channel's line stopped the runs at the pad diodes with timestep too small."""
    cell_ports = subckt_ports(netlist)
    _, body = lane_body()
    lines, decisions = cut_lane(body, cell_ports, drop=("clock_buffer", "deserialiser", "tap_latch"),
                                rename=(("slicer", "q"), ("slicer", "qb")))
    decisions += cell_output_nets(body, "tap_latch", cell_ports, "q")
    decisions += cell_output_nets(body, "tap_latch", cell_ports, "qb")
    clocks = cell_output_nets(body, "clock_buffer", cell_ports, "clk0")
    clocks += cell_output_nets(body, "clock_buffer", cell_ports, "clk180")
    complements = set(cell_output_nets(body, "slicer", cell_ports, "qb") +
                      cell_output_nets(body, "tap_latch", cell_ports, "qb"))
    if swept:
        # In the kit's HSPICE compatibility mode, which the runs use, a DC sweep solves every point
        # as a new operating point and nearly every point fell into gmin stepping (855 CPU s of
        # sweeps at tt). A lone XSPICE gate puts the sweep on the event-driven path, which starts
        # each point from the last, as in the tap DAC benches.
        codes = swept_code_lines(vdd) + ["aeventpath eventin eventout eventinverter", ".model eventinverter d_inverter"]
    else:
        codes = [f"vcode_{pin} {pin} 0 pwl(0 0 1 0)" for pin in code_pins({})]

    deck = [
        f"* paceq block runs without clocks at {corner}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/channel/channel.spice",
        f".include {ROOT}/channel/transmitter.spice",
        "",
        "* LANE WITHOUT CLOCK BUFFER, TAP LATCHES AND DESERIALISER",
        *lines,
        "",
        "* SUPPLY THROUGH THE PACKAGE AND REFERENCE",
        *supply_lines(vdd),
        "iref vdd iref 50u",
        "",
        "* SLICER CLOCKS HELD LOW",
        *[f"vclock_{net} {net} 0 0" for net in sorted(set(clocks))],
        "",
        "* DECISIONS HELD AT ONE",
        *[f"vdecision_{net} {net} 0 {0 if net in complements else vdd}" for net in sorted(set(decisions))],
        "",
        "* CODES",
        *codes,
        "",
        "* TRANSMITTER AND CHANNEL",
        "vemfp emfp 0 pwl(0 0 1 0)",
        "vemfn emfn 0 pwl(0 0 1 0)",
        "xtransmitter emfp emfn linep linen transmitter",
        "xchannel linep linen far_p far_n channel",
        "rchannel_p far_p padp 1m",
        "rchannel_n far_n padn 1m",
        "",
        "* EMF BEHIND 50 OHM AT THE PADS",
        "* 10 nF couples it, where 100 nF stopped the transient at the pad diodes with timestep too",
        "* small. The pulse at code 0 moved by 1.8 mV of its 374 mV peak.",
        "vdirectp directp 0 pwl(0 0 1 0)",
        "vdirectn directn 0 pwl(0 0 1 0)",
        "rdirect_p directp direct_rp 1e6",
        "rdirect_n directn direct_rn 1e6",
        "cdirect_p direct_rp padp 10n",
        "cdirect_n direct_rn padn 10n",
        "",
        BLOCK_OPTIONS,
        ".end",
    ]
    path = pathlib.Path(folder) / ("dc.sp" if swept else "pulse.sp")
    path.write_text("\n".join(deck) + "\n")
    return path


def swept_codes(indices, codes):
    """Codes at the index source's values in a sweep made with code_lookup."""
    middle = len(codes) // 2
    out = []
    for index in indices:
        whole = round(index)
        if abs(index - whole) > 1e-6 or not 0 <= whole + middle < len(codes):
            raise BlockError(f"index {index} is not one of the {len(codes)} swept codes")
        out.append(codes[whole + middle])
    return out


def node_voltages(point):
    return {node: value for node, value in point.items() if "#" not in node and "(" not in node}


SWEEP_NOTE = re.compile(r"^Warning: singular matrix:")
DIFFERENTIAL = "let even = v(sum_even_p) - v(sum_even_n)\nlet odd = v(sum_odd_p) - v(sum_odd_n)"


def operating_point(session):
    """Every node voltage of the deck's operating point, as the session's first command."""
    point = session.values("op\nprint all")
    if "sum_even_p" not in point or "sum_odd_n" not in point:
        raise BlockError("no summer outputs in the operating point")
    return point


def dc_runs(session, folder, vdd):
    figures = {}

    # OPERATING POINT
    point = operating_point(session)
    figures["summer_common_mode"] = (point["sum_even_p"] + point["sum_even_n"] + point["sum_odd_p"] + point["sum_odd_n"]) / 4
    figures["operating_point"] = node_voltages(point)
    point["even"] = point["sum_even_p"] - point["sum_even_n"]

    # SUPPLY DURING THE SWEEPS
    # At DC the package is its resistance, and the codes move the lane's current by too little to move
    # its drop. The sweeps therefore hold vdd at the operating point's value from the board's source
    # with the package shorted. Through the package, gmin stepping at each sweep point pulled vdd down
    # with every node's gmin: the sweeps took twice the CPU at ss_cold, and one overflowed in a
    # resistor's model.
    if "vdd" not in point:
        raise BlockError("no on-chip vdd in the operating point")
    session.command(f"alter rpackage = {SWEPT_PACKAGE_RESISTANCE:g}\nalter vboard dc = {point['vdd']:.9g}")

    # TAP AND THRESHOLD DACS
    # bypass stays off. With bypass=1 single points of the full sweeps settled at the code 0 output
    # (tap code -24 at ss_cold, threshold code 19 at tt). A singular matrix at a sweep point is
    # passed to gmin stepping by ngspice and tolerated here, since every table must be monotonic
    # and agree with the operating point at code 0.
    # A sweep point that Newton does not reach from its neighbour is solved again from scratch and
    # then by gmin stepping. Skipping the solve from scratch (noopiter) left every table unchanged
    # to the last digit at tt and ss_cold and took about a quarter off the sweeps.
    tap_codes, threshold_codes = symmetric(TAP_CODES), symmetric(THRESHOLD_CODES)
    session.command("option noopiter")
    decisions = tap_decisions()
    plus = tap_sweep(session, folder, "taps", (1, 2, 3), vdd)
    at_zero = [even for even, code in zip(plus["even"], plus["v(tap_value)"]) if abs(code) < 0.5]
    if any(abs(value - point["even"]) > 0.5e-3 for value in at_zero):
        raise BlockError("the tap sweep at code 0 left the operating point")

    # Each tap's own decision goes to -1 alone, since a tap at code 0 moves the summer too
    figures["taps"] = {"even": {}, "odd": {}}
    for group, nets in enumerate(flip_groups(decisions)):
        fed = {(summer, tap) for (summer, tap), net in decisions.items() if net in nets}
        minus = tap_sweep(session, folder, f"taps_minus{group}", sorted({tap for _, tap in fed}), vdd, nets)
        for summer, tap in fed:
            figures["taps"][summer][tap] = tap_table(
                *(sweep_rows(sweep, summer, tap) for sweep in (plus, minus)), TAP_RANGE)
    columns = [f"v({prefix}_{side})" for prefix in ("thde", "thdo", "thee", "theo") for side in ("p", "n")]
    session.command(f"dc vset_threshold -{len(THRESHOLD_CODES) - 1} {len(THRESHOLD_CODES) - 1} 1\n"
                    "wrdata thresholds.dat v(threshold_index) " + " ".join(columns), tolerated=SWEEP_NOTE)
    levels = read(folder, "thresholds.dat", ["v(threshold_index)", *columns], scale="v-sweep")
    levels["v(threshold_value)"] = swept_codes(levels["v(threshold_index)"], threshold_codes)
    for prefix in ("thde", "thdo", "thee", "theo"):
        at_zero = [high - low for high, low, code in zip(levels[f"v({prefix}_p)"], levels[f"v({prefix}_n)"],
                                                           levels["v(threshold_value)"]) if code == 0]
        if len(at_zero) != 1 or abs(at_zero[0] - (point[f"{prefix}_p"] - point[f"{prefix}_n"])) > 0.5e-3:
            raise BlockError("the threshold sweep at code 0 left the operating point")
    figures["thresholds"] = {}
    for slicer, (_, prefix) in SLICER_SIDES.items():
        figures["thresholds"][slicer] = measure.interpolated_table(
            levels["v(threshold_value)"], [p - n for p, n in zip(levels[f"v({prefix}_p)"], levels[f"v({prefix}_n)"])],
            THRESHOLD_RANGE)
    return figures


def tap_decisions(path=ROOT / "cells/lane.spice"):
    """Decision nets of each summer's taps, (summer, tap) -> (true, complement), from the lane's summer
    instances."""
    _, body = lane_body(path)
    found = {}
    for words in instances(body, "summer"):
        summer = "even" if "sum_even_p" in words else "odd" if "sum_odd_p" in words else None
        if summer is None:
            raise BlockError(f"summer {words[0]} drives neither summer output")
        for tap in (1, 2, 3):
            found[(summer, tap)] = (words[3 + 2 * tap], words[4 + 2 * tap])
    if len(found) != 6:
        raise BlockError("the lane needs one even and one odd summer")
    return found


def flip_groups(decisions):
    """Decisions in groups that flip together, with at most one input of each summer in a group."""
    groups = []
    for (summer, _), net in sorted(decisions.items(), key=lambda item: (item[0][1], item[0][0])):
        if any(net in group for group in groups):
            continue
        summers = {other for (other, _), fed in decisions.items() if fed == net}
        for group in groups:
            if not summers & {other for (other, _), fed in decisions.items() if fed in group}:
                group.append(net)
                break
        else:
            groups.append([net])
    return groups


def tap_sweep(session, folder, name, taps, vdd, flipped=()):
    """DC sweep of the tap codes for the listed taps, with the flipped decisions (pairs of nets) at -1."""

    def decide(level):
        return "\n".join(f"alter vdecision_{high} dc = {vdd * level}\nalter vdecision_{low} dc = {vdd * (1 - level)}"
                         for high, low in flipped)

    if flipped:
        session.command(decide(0))
    session.command(f"dc vset_tap -{len(TAP_CODES) - 1} {len(TAP_CODES) - 1} 1 vset_which {min(taps)} {max(taps)} 1\n"
                    f"{DIFFERENTIAL}\nwrdata {name}.dat even odd v(tap_which) v(tap_index)", tolerated=SWEEP_NOTE)
    if flipped:
        session.command(decide(1))
    sweep = read(folder, f"{name}.dat", ["even", "odd", "v(tap_which)", "v(tap_index)"], scale="v-sweep")
    sweep["v(tap_value)"] = swept_codes(sweep["v(tap_index)"], symmetric(TAP_CODES))
    return sweep


def sweep_rows(sweep, summer, tap):
    """(codes, summer outputs) of one tap in a tap sweep."""
    rows = [index for index, chosen in enumerate(sweep["v(tap_which)"]) if round(chosen) == tap]
    if not rows:
        raise BlockError(f"the tap sweep holds no rows of tap {tap}")
    return [sweep["v(tap_value)"][index] for index in rows], [sweep[summer][index] for index in rows]


def tap_table(plus, minus, span):
    """Half the summer output's difference between decision +1 and -1 at each code, from (codes, outputs)
    of each decision; codes between the measured ones are interpolated.

    A positive code pulls the summer down for decision +1, so the table falls with the code. One that
    rises is kept as measured: a DAC steered the wrong way is the circuit's, and the model's eye shows
    it."""
    (codes, high), (other, low) = plus, minus
    if sorted(codes) != sorted(other) or len(high) != len(codes) or len(low) != len(other):
        raise BlockError("the two decisions' tap sweeps hold different codes")
    lower = dict(zip(other, low, strict=True))
    values = [(value - lower[code]) / 2 for code, value in zip(codes, high, strict=True)]
    if not all(math.isfinite(value) for value in values):
        raise BlockError("a tap sweep holds a value that is not a number")
    try:
        table = measure.interpolated_table(codes, values, span)
    except measure.MeasureError as error:
        raise BlockError(f"tap table: {error}") from None
    return table


def channel_runs(open_session, folder, vdd, pool):
    """Pulses through the channel, the codes in slots: code c is set at the start of slot c and its
    bit follows after settling. The path runs once more with the EMF held at rest, and that run is
    subtracted, so the records hold neither the code changes nor the rest level. A step at the end
    gives the pad delay, and a long step in a run of its own the channel's final value at the pads."""
    ui = UI_PS * 1e-12
    swing = 2 * prbs.SWING
    slot = (SLOT_SETTLE_PS + PULSE_LENGTH_PS) * 1e-12
    bits = [c * slot + SLOT_SETTLE_PS * 1e-12 for c in range(CODES)]
    emf = [(0.0, -swing)]
    for start in bits:
        emf += [(start, swing), (start + ui, -swing)]
    step_start = pad_step_start_ps() * 1e-12
    emf.append((step_start, swing))
    stop = step_start + PAD_STEP_PS * 1e-12
    final_start = 1e-9
    final_stop = final_start + FINAL_STEP_PS * 1e-12
    # The step alone holds code 0, its slot longer than its run.
    runs = [pool.submit(path_transient, open_session, folder, vdd, name, levels, length, end, ceiling)
            for name, levels, length, end, ceiling in (
                ("channel", emf, slot, stop, PULSE_CEILING),
                ("channel_rest", [emf[0], (stop, -swing)], slot, stop, REST_CEILING),
                ("channel_final", [emf[0], (final_start, swing)], 2 * final_stop, final_stop, TAIL_CEILING))]
    run, quiet, final_run = (future.result() for future in runs)

    count = int(PULSE_LENGTH_PS / STEP_PS)
    records = {}
    for summer in ("even", "odd"):
        records[summer] = []
        for start in bits:
            instants = [start + n * STEP_PS * 1e-12 for n in range(count)]
            values = measure.quiet_record((run["time"], run[summer]), (quiet["time"], quiet[summer]),
                                          start - EMF_REST_PS * 1e-12, instants)
            records[summer].append([value / 2 for value in values])
    after = [index for index, time in enumerate(run["time"])
             if step_start <= time <= step_start + PAD_DELAY_WINDOW_PS * 1e-12]
    pad_delay = measure.half_step_time([run["time"][i] for i in after], [run["pad"][i] for i in after])
    final, settled = step_settling(final_run["time"], final_run["pad"], final_start, PULSE_LENGTH_PS * 1e-12)
    if settled < 1 - SETTLED:
        raise BlockError(f"the channel's step at the pads is {100 * settled:.2f}% of its final value after "
                         f"{PULSE_LENGTH_PS / 1000:g} ns, short of {100 * (1 - SETTLED):g}%")
    return {"channel": records, "pad_delay_ps": 1e12 * (pad_delay - step_start),
            "channel_gain": final / (2 * swing), "channel_settled": settled}


def joined_step(head, tail, count, unit, tolerance, name):
    """The first count values of head, then tail moved to continue it. Over the last unit values
    before the joint both must change alike within tolerance, so that a pulse made from the joined
    step has no break there.

    The runs with short slots carry their history. Their steps came out up to 1.5% from those of the
    long slots (code 8, tt), a difference set within the first nanoseconds and flat after, and their
    pulses were within 0.04 mV of them at the joint."""
    if not 0 < unit < count or len(head) < count or len(tail) <= count:
        raise BlockError(f"{name}: the records are too short to join at value {count}")
    change = (head[count - 1] - head[count - 1 - unit]) - (tail[count - 1] - tail[count - 1 - unit])
    if not abs(change) <= tolerance:
        raise BlockError(f"{name}: the two runs change by {abs(change):.3g} apart over the UI before the joint, "
                         f"more than {tolerance:g}")
    shift = head[count - 1] - tail[count - 1]
    return list(head[:count]) + [value + shift for value in tail[count:]]


def step_settling(times, values, start, length):
    """Final value of the step whose EMF ramp is centred at start, as its largest change from the level
    just before it, and the least fraction of it from start + length to where it is reached.

    The largest change must come at least FINAL_TURN_PS before the run ends, so that the step has
    turned."""
    if len(times) != len(values) or len(times) < 2 or not all(math.isfinite(value) for value in values):
        raise BlockError("the pad step holds no record of numbers")
    if not times[0] <= start - EMF_REST_PS * 1e-12 < start + length < times[-1]:
        raise BlockError("the pad step's run does not hold the step and the record length after it")
    before = measure.sample(times, values, [start - EMF_REST_PS * 1e-12])[0]
    after = [(time, value - before) for time, value in zip(times, values) if time >= start]
    reached, final = max(after, key=lambda point: point[1])
    if not final > 0:
        raise BlockError("the pad step never rose")
    if reached > times[-1] - FINAL_TURN_PS * 1e-12:
        raise BlockError(f"the pad step still rises {1e9 * (times[-1] - reached):.1f} ns before its run ends")
    end = start + length
    at_end = measure.sample(times, values, [end])[0] - before
    later = [value for time, value in after if end <= time <= reached]
    return final, min([at_end, *later]) / final


def pulse_area_error(record, step_ps, unit_interval_ps, emf, frontend_gain, channel_gain):
    """Relative difference between a pulse record's area over one UI and the product of its EMF and
    the front end's and the channel's gains."""
    if not record or not all(math.isfinite(value) for value in record):
        raise BlockError("a pulse record holds no numbers")
    expected = emf * frontend_gain * channel_gain
    if not (math.isfinite(expected) and expected > 0):
        raise BlockError(f"the gains give no positive area ({expected:g})")
    return sum(record) * step_ps / unit_interval_ps / expected - 1


def check_pulse_areas(channel, frontend_gains, channel_gain, emf=2 * prbs.SWING):
    """Fails unless every pulse record with a front-end record of its code has the area of the gains,
    within AREA_TOLERANCE at code 0 and PEAKING_AREA_TOLERANCE above it; returns the largest error."""
    worst = 0.0
    for summer, gains in frontend_gains.items():
        if not gains or len(gains) > len(channel[summer]):
            raise BlockError(f"{len(gains)} front-end gains of the {summer} summer for {len(channel[summer])} pulses")
        for code, gain in enumerate(gains):
            error = pulse_area_error(channel[summer][code], STEP_PS, UI_PS, emf, gain, channel_gain)
            tolerance = AREA_TOLERANCE if code == 0 else PEAKING_AREA_TOLERANCE
            if abs(error) > tolerance:
                raise BlockError(f"pulse {summer} {code}: area {100 * error:+.2f}% from the front end's gain "
                                 f"times the channel's, beyond {100 * tolerance:g}%")
            if abs(error) > abs(worst):
                worst = error
    return worst


def frontend_runs(open_session, folder, vdd, pool, codes=CODES, name="frontend"):
    """Small steps straight at the pads at the first codes codes, in slots as the channel's pulses,
    less a run at rest. The pad-referred records are made only when every code is stepped.

    Steps of alternating sign, each FRONTEND_STEP of EMF. A pulse of the full swing straight at the
    pads drove the summers to 0.54 V (code 0) and 0.75 V (code 15), beyond their linear range, and
    its peaks came out 8% and 27% below the small-signal ones at tt. The small step keeps every code
    linear. The pad is recorded in the same run, so the pad-referred front end is the summer's step
    response divided by the pad's, and the front end's gain is the ratio of their settled values."""
    if not 1 <= codes <= CODES:
        raise BlockError(f"{codes} front-end codes, not 1 to {CODES}")
    swing = 2 * prbs.SWING
    level = FRONTEND_STEP / 2
    slots, futures = {}, {}
    for run, length, ceiling in ((name, FRONTEND_HEAD_PS, FRONTEND_CEILING), (f"{name}_tail", PULSE_LENGTH_PS, TAIL_CEILING)):
        slot = (SLOT_SETTLE_PS + length) * 1e-12
        steps = [c * slot + SLOT_SETTLE_PS * 1e-12 for c in range(codes)]
        emf = [(0.0, -level)] + [(start, level if c % 2 == 0 else -level) for c, start in enumerate(steps)]
        stop = codes * slot
        slots[run] = steps
        futures[run] = pool.submit(path_transient, open_session, folder, vdd, run, emf, slot, stop, ceiling)
        futures[f"{run}_rest"] = pool.submit(path_transient, open_session, folder, vdd, f"{run}_rest",
                                             [emf[0], (stop, -level)], slot, stop, REST_CEILING)
    waves = {run: future.result() for run, future in futures.items()}

    head = int(FRONTEND_LEAD_PS / STEP_PS)
    count = head + int(PULSE_LENGTH_PS / STEP_PS)
    joint = head + int(FRONTEND_HEAD_PS / STEP_PS)
    unit_samples = int(round(UI_PS / STEP_PS))
    figures = {"frontend": {summer: [] for summer in ("even", "odd")},
               "padfront": {summer: [] for summer in ("even", "odd")},
               "frontend_gain": {summer: [] for summer in ("even", "odd")}}
    for c in range(codes):
        sign = 1 if c % 2 == 0 else -1

        def unit_step(wave):
            parts = []
            for run, length in ((name, joint), (f"{name}_tail", count)):
                start = slots[run][c]
                instants = [start + (n - head) * STEP_PS * 1e-12 for n in range(length)]
                values = measure.quiet_record((waves[run]["time"], waves[run][wave]),
                                              (waves[f"{run}_rest"]["time"], waves[f"{run}_rest"][wave]),
                                              start - FRONTEND_LEAD_PS * 1e-12, instants)
                parts.append([sign * value / FRONTEND_STEP for value in values])
            return joined_step(*parts, joint, unit_samples, SPLICE_TOLERANCE / swing, f"front-end step {wave} {c}")

        pad = unit_step("pad")
        for summer in ("even", "odd"):
            summer_step = unit_step(summer)
            figures["frontend"][summer].append(measure.step_to_pulse(summer_step, head, unit_samples, swing))
            figures["frontend_gain"][summer].append(sum(summer_step[-unit_samples:]) / sum(pad[-unit_samples:]))
            if codes == CODES:
                figures["padfront"][summer].append(measure.pad_referred_pulse(summer_step, pad, STEP_PS, UI_PS,
                                                                              PADFRONT_GUARD_GHZ, head))
    return figures


def pad_step_start_ps():
    """Centre of the EMF's ramp of the pad step that ends the channel run."""
    return CODES * (SLOT_SETTLE_PS + PULSE_LENGTH_PS)


def path_transient(open_session, folder, vdd, name, emf, slot, stop, ceiling):
    """One transient in its own process: the EMF through the channel (name starting channel) or
    behind 50 ohm at the pads, the equaliser code stepping at the start of every slot up to code 15,
    also where the run stops earlier."""
    session = open_session(name)
    try:
        points = emf_points(emf)
        source, connected, direct = ("vemf", "1m", "1e6") if name.startswith("channel") else ("vdirect", "1e6", "50")
        commands = [f"alter rchannel_p = {connected}", f"alter rchannel_n = {connected}",
                    f"alter rdirect_p = {direct}", f"alter rdirect_n = {direct}",
                    f"alter @{source}p[pwl] = [ {pwl_vector(leg(points, 1))} ]",
                    f"alter @{source}n[pwl] = [ {pwl_vector(leg(points, -1))} ]"]
        for n in range(4):
            changes = [(0.0, 0)] + [(c * slot, (c >> n) & 1) for c in range(1, CODES)]
            commands.append(f"alter @vcode_eq_code{n}[pwl] = [ {pwl_vector(level_points(changes, vdd))} ]")
        session.command("\n".join(commands))
        session.command(f"tran 20p {stop:.6g} 0 {ceiling}\n{DIFFERENTIAL}\nlet pad = v(padp) - v(padn)\n"
                        f"wrdata {name}.dat even odd pad")
    finally:
        session.close()
    return read(folder, f"{name}.dat", ["even", "odd", "pad"])


# RUNS WITH CLOCKS
def clocked_deck(header, netlist, corner, vdd, folder, extra_clock_delay_ps=0.0, nodeset=None, running=None,
                 name="clocked"):
    """The whole lane with the bench clock. running holds node voltages from a warm run at a whole
    number of clock periods; the clock then starts as that run's clock continues."""
    cell_ports = subckt_ports(netlist)
    ports, body = lane_body()
    lines, _ = cut_lane(body, cell_ports)
    stop = 1e-6
    clock_p = clock_points(CLOCK_FIRST_PS * 1e-12, stop, vdd / 2, 0.15, running=bool(running))
    clock_n = clock_points(CLOCK_FIRST_PS * 1e-12, stop, vdd / 2, -0.15, running=bool(running))
    pins = code_pins({})
    deck = [
        f"* paceq block runs with clocks at {corner}",
        f".include {header}",
        f".include {netlist}",
        "",
        "* LANE",
        *lines,
        "",
        "* SUPPLY THROUGH THE PACKAGE, REFERENCE AND RESET",
        *supply_lines(vdd),
        "iref vdd iref 50u",
        "vreset reset_source 0 pwl(0 0 1 0)",
        "rreset reset_source rstn 1k",
        "",
        "* CODES",
        *[f"vcode_{pin} {pin} 0 pwl(0 {vdd * level} 1 {vdd * level})" for pin, level in pins.items()],
        "",
        "* CLOCK, 600 mVppd from 50 ohm per side",
        f"vclock_p clock_source_p 0 pwl({pwl_vector(clock_p)})",
        f"vclock_n clock_source_n 0 pwl({pwl_vector(clock_n)})",
    ]
    if extra_clock_delay_ps:
        # A matched line between the source resistor and the clock buffer, for the known-answer test
        deck += ["rclock_p clock_source_p clock_line_p 50", "rclock_n clock_source_n clock_line_n 50",
                 f"tclock_p clock_line_p 0 clkp 0 z0=50 td={extra_clock_delay_ps}p",
                 f"tclock_n clock_line_n 0 clkn 0 z0=50 td={extra_clock_delay_ps}p"]
    else:
        deck += ["rclock_p clock_source_p clkp 50", "rclock_n clock_source_n clkn 50"]
    deck += [
        "",
        "* EMF BEHIND 50 OHM AT THE PADS",
        "* 10 nF couples it, where 100 nF stopped the transient at the pad diodes with timestep too",
        "* small.",
        "vdirectp directp 0 pwl(0 0 1 0)",
        "vdirectn directn 0 pwl(0 0 1 0)",
        "rdirect_p directp direct_rp 50",
        "rdirect_n directn direct_rn 50",
        "cdirect_p direct_rp padp 10n",
        "cdirect_n direct_rn padn 10n",
        "",
        "* OUTPUT LOADS",
        *[f"cload_{pin} {pin} 0 5f" for pin in ports if re.fullmatch(r"(data|error)\d|clk200|clk100", pin)],
        "",
        *nodeset_lines(shared_nodes(nodeset or {}, deck)),
        *initial_lines(running or {}),
        BLOCK_OPTIONS,
        ".end",
    ]
    path = pathlib.Path(folder) / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path, pins


def shared_nodes(voltages, lines):
    """The voltages of nodes that the deck's lines also hold, at the top level or inside an instance."""
    nodes, instances = set(), set()
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] == "x":
            instances.add(words[0])
            nodes.update(words[1:-1])
        else:
            nodes.update(words[1:3])
    return {node: value for node, value in voltages.items()
            if node in nodes or node.split(".")[0] in instances and "." in node}


def nodeset_lines(voltages, title="STARTING GUESSES"):
    """Starting guesses for the operating point from another run of the same cells.

    With bypass=1 the lane's operating point once settled with vbn near ground. Guesses from the
    runs without clocks, which share every node of the bias, equaliser, summers and DACs, keep it
    from that state."""
    if not voltages:
        return []
    pairs = [f"v({node})={value:.6g}" for node, value in sorted(voltages.items())]
    return [f"* {title}"] + [".nodeset " + " ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)] + [""]


NODESET = re.compile(r"^v\(([^()\s]+)\)=(\S+)$")


def deck_nodesets(text):
    """The starting guesses that nodeset_lines wrote into a deck, by node."""
    voltages = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].lower() != ".nodeset":
            continue
        if len(words) < 2:
            raise BlockError(f"line {number}: a .nodeset without a node")
        for word in words[1:]:
            match = NODESET.match(word.lower())
            try:
                value = float(match.group(2)) if match else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise BlockError(f"line {number}: {word!r} is not a starting guess")
            voltages[match.group(1)] = value
    if not voltages:
        raise BlockError("the deck holds no starting guesses")
    return voltages


def initial_lines(voltages, title="WARM STATE"):
    """Node voltages held while the transient's operating point is solved and then let go."""
    if not voltages:
        return []
    pairs = [f"v({node})={value:.9g}" for node, value in sorted(voltages.items())]
    return [f"* {title}"] + [".ic " + " ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)] + [""]


# The clock buffer's self-bias moves for tens of ns after its clock starts: at ss_cold the odd-even
# spacing was -20.6 ps 1.25 ns after the start and -5.1 ps at 20 ns. Every clocked run starts from
# its state after WARM_PS or more of running clock, at a whole number of clock periods.
WARM_PS = 30000.0


def warm_clock(session, folder):
    """Every node voltage at the first whole clock period that ends WARM_PS or more after the clock
    starts, from a run of the clocked deck in the session. The clocked runs hold most of it and take
    it all as starting guesses: from the static guesses, each of their operating points went through
    gmin stepping (86 CPU s in all at tt)."""
    period = 2 * UI_PS
    stop = period * math.ceil((WARM_PS + CLOCK_FIRST_PS) / period) * 1e-12
    session.command(f"tran 20p {stop:.9g} 0 20p")
    _, body = lane_body()
    clocks = instances(body, "clock_buffer")
    if len(clocks) != 1:
        raise BlockError(f"{len(clocks)} clock buffers in the lane, not one")
    listing = session.command("display")
    nodes = clock_buffer_nodes(listing, clocks[0][0], clocks[0][3:5])
    state = final_state(session, folder, stop, "clock_warm", listing)
    if any(node not in state for node in nodes):
        raise BlockError("the warm clock run lost a node of the clock buffer")
    return state


def final_state(session, folder, stop, name, listing=None):
    """Every node voltage at the end of the transient that the session has just run to stop, written
    through name.dat."""
    listing = session.command("display") if listing is None else listing
    every = sorted({match.group(1).lower() for match in
                    (re.match(r"^\s*([\w.]+)\s*:\s*voltage", line.split("->")[-1]) for line in listing) if match})
    if not every:
        raise BlockError(f"the {name} run holds no node voltages")
    state = {}
    for first in range(0, len(every), WARM_COLUMNS):
        vectors = [f"v({node})" for node in every[first:first + WARM_COLUMNS]]
        session.command(f"wrdata {name}.dat " + " ".join(vectors))
        wave = read(folder, f"{name}.dat", vectors)
        if abs(wave["time"][-1] - stop) > 1e-15:
            raise BlockError(f"the {name} run ended at {wave['time'][-1]:.6g} s, not {stop:.6g} s")
        state |= {vector[2:-1]: wave[vector][-1] for vector in vectors}
    return state


WARM_COLUMNS = 200


def held_state(state, pins):
    """The warm state without the nodes that the runs set apart: those of the tap and threshold DACs
    and their outputs, which follow the codes, the nodes of sources, and the supply behind the package,
    which starts at its operating point so that the package's current agrees with it. Holding the clock buffer
    alone left the summer outputs' common mode 9 mV and vbn 0.1 mV from the warm state, and the
    sampling instants 3.6 ps (even) and 5.0 ps (odd) late at tt."""
    _, body = lane_body()
    dacs, outputs = set(), set()
    for cell in ("tap_dac", "threshold_dac"):
        for words in instances(body, cell):
            dacs.add(words[0])
            outputs.update(words[-6:-4])
    driven = set(pins) | {"vdd", "board", "package", "iref", "clock_source_p", "clock_source_n", "reset_source",
                          "directp", "directn"}
    return {node: value for node, value in state.items()
            if node.split(".")[0] not in dacs and node not in outputs and node not in driven}


def clock_buffer_nodes(listing, instance="xclock", outputs=("clk0", "clk180")):
    """Node voltages of the clock buffer instance and its outputs among the vectors that ngspice's
    display lists."""
    nodes = []
    for line in listing:
        match = re.match(r"^\s*([\w.]+)\s*:\s*voltage", line.split("->")[-1])
        if match and (match.group(1).lower().startswith(f"{instance}.") or match.group(1).lower() in outputs):
            nodes.append(match.group(1).lower())
    if not any(node.startswith(f"{instance}.") for node in nodes) or not all(output in nodes for output in outputs):
        raise BlockError(f"no node voltages of {instance} and its outputs in the clocked run")
    return sorted(nodes)


class Clocked:
    """Runs on the whole lane with the bench clock, from one session.

    Every transient must start from the vbn of an operating point solved on its own. bypass=1 once
    sent the transient's operating point to vbn near ground, so it stays off. A step ceiling of
    10 ps stopped the lane at the pad diodes with timestep too small, and 20 ps runs."""

    PROBES = ("vbn", "clk0", "clk180", "sum_even_p", "sum_even_n", "sum_odd_p", "sum_odd_n", "data_even", "data_odd",
              "error_even", "error_odd")

    def __init__(self, session, folder, vdd, pins, step_ceiling="20p", name="clocked"):
        self.session, self.folder, self.vdd, self.pins = session, pathlib.Path(folder), vdd, pins
        self.step_ceiling = step_ceiling
        self.name = name
        self.count = 0
        point = session.values("op\nprint v(vbn)")
        if "v(vbn)" not in point:
            raise BlockError("no operating point of the lane")
        self.vbn = point["v(vbn)"]

    def emf(self, changes):
        points = emf_points(changes)
        self.session.command(f"alter @vdirectp[pwl] = [ {pwl_vector(leg(points, 1))} ]\n"
                             f"alter @vdirectn[pwl] = [ {pwl_vector(leg(points, -1))} ]")

    def codes(self, changes):
        """changes: pin -> list of (time, level); pins not named go back to their static level."""
        text = []
        for pin, level in self.pins.items():
            points = level_points(changes.get(pin, [(0.0, level)]), self.vdd)
            if len(points) == 1:
                points.append((1.0, points[0][1]))
            text.append(f"alter @vcode_{pin}[pwl] = [ {pwl_vector(points)} ]")
        self.session.command("\n".join(text))

    def marks(self, times):
        """Time points forced at times in the runs that follow, on a deck made by marked_deck."""
        points = [(0.0, 0.0)] + [(time, 0.0) for time in sorted(set(times)) if time > 0]
        if len(points) == 1:
            points.append((1.0, 0.0))
        self.session.command(f"alter @vmark[pwl] = [ {pwl_vector(points)} ]")

    def run(self, stop, extra=()):
        self.count += 1
        name = f"{self.name}_{self.count}.dat"
        vectors = [f"v({net})" for net in (*self.PROBES, *extra)]
        self.session.command(f"tran {self.step_ceiling} {stop:.6g} 0 {self.step_ceiling}\nwrdata {name} " +
                             " ".join(vectors))
        wave = read(self.folder, name, vectors)
        wave = {key if key == "time" else key[2:-1]: value for key, value in wave.items()}
        if abs(wave["vbn"][0] - self.vbn) > 5e-3:
            raise BlockError(f"run {self.count} started from vbn {wave['vbn'][0]:.3f} V, not {self.vbn:.3f} V")
        return wave


def search_instants(clocked, vdd, frontend_delay_ps, series=("balanced", "unbalanced")):
    """EMF step times at which the data decisions of both halves flip, for a balanced and an unbalanced step.

    Each round runs both halves at once: the even half sees the rising step, the odd half the falling
    one a UI later, and each step time moves by bisection on its own half's decision."""
    edge_even = SEARCH_EDGE_PS * 1e-12
    edge_odd = edge_even + UI_PS * 1e-12
    stop = edge_odd + 1.6e-9
    read_after = DECISION_READ_PS * 1e-12

    clocked.emf([(0.0, 0.0)])
    first = clocked.run(stop)
    guess = {}
    for half, clock, edge in (("even", "clk0", edge_even), ("odd", "clk180", edge_odd)):
        later = [t for t in measure.crossings(first["time"], first[clock], vdd / 2) if t > edge]
        if not later:
            raise BlockError(f"the clock buffer gave no {clock} edge after the search edge")
        guess[half] = later[0]
    stop = guess["odd"] + read_after + 0.1e-9

    a = STEP_LEVEL
    results = {}
    # The unbalanced steps start far from the switching level and end near it, so the even
    # decision flips early and the odd one late by three eighths of the aperture.
    steps = {"balanced": (-a, a, -a), "unbalanced": (-UNBALANCED * a, a, -UNBALANCED * a)}
    for name in series:
        levels = steps[name]
        if name == "balanced":
            centres, width, rounds = {half: guess[half] - frontend_delay_ps * 1e-12 for half in guess}, 1, SEARCH_ROUNDS
        else:
            # The unbalanced steps cross the switching level later in their edge, so they flip up to
            # a few hundred ps from the balanced ones at the slow corners; twice the window, one round more.
            centres, width, rounds = {half: results[("balanced", half)][0] for half in guess}, 2, SEARCH_ROUNDS + 1
        windows = {half: [centre - width * SEARCH_WINDOW_PS / 2 * 1e-12, centre + width * SEARCH_WINDOW_PS / 2 * 1e-12]
                   for half, centre in centres.items()}
        kept = {}
        for _ in range(rounds):
            middle = {half: sum(window) / 2 for half, window in windows.items()}
            # The pads are AC-coupled, so the first level is reached by a change of its own.
            clocked.emf([(0.0, 0.0), (middle["even"] - 0.5e-9, levels[0]), (middle["even"], levels[1]),
                         (middle["odd"], levels[2])])
            wave = clocked.run(stop)
            for half in ("even", "odd"):
                decided = measure.sample(wave["time"], wave[f"data_{half}"], [guess[half] + read_after])[0] > vdd / 2
                new = decided if half == "even" else not decided
                early, late = windows[half]
                windows[half] = [middle[half], late] if new else [early, middle[half]]
                kept[(half, "early" if new else "late")] = wave
        for half in ("even", "odd"):
            results[(name, half)] = (sum(windows[half]) / 2, kept.get((half, "early")), kept.get((half, "late")))
    clocked.emf([(0.0, 0.0)])
    return results


def crossing_after(times, values, level, after, rising):
    found = [t for t in measure.crossings(times, values, level, rising) if t > after]
    if not found:
        raise BlockError("the summer output never crossed the slicer's switching level")
    return found[0]


def differential(wave, half):
    return [p - n for p, n in zip(wave[f"sum_{half}_p"], wave[f"sum_{half}_n"])]


def frontend_timing(front_zero):
    """Delay (ps) and gain of the even summer's front-end record at code 0, which place and scale the
    clocked runs' steps and staircases."""
    return (measure.rise_delay_ps(front_zero, STEP_PS),
            measure.frontend_gain(front_zero, STEP_PS, UI_PS, 4 * prbs.SWING))


def clocked_runs(session, folder, vdd, pins, front_zero, thresholds, settling_waves):
    """The searches, offsets and deserialiser in the session, from the even summer's front-end
    record at code 0. thresholds() gives the threshold tables and settling_waves() the tap settling
    runs, which the searches do not need."""
    clocked = Clocked(session, folder, vdd, pins)
    figures = {}
    frontend_delay, gain = frontend_timing(front_zero)
    edge_even = SEARCH_EDGE_PS * 1e-12
    period = 2 * UI_PS * 1e-12

    # STEP SEARCHES
    with cpu_part(session, "clocked searches"):
        flips = search_instants(clocked, vdd, frontend_delay)
    rough_path = flips[("balanced", "even")][0] + frontend_delay * 1e-12 - edge_even

    # OFFSETS
    first_even = edge_even + rough_path
    staircase_start = first_even + 1.5 * UI_PS * 1e-12 - frontend_delay * 1e-12
    offset_runs = []
    with cpu_part(session, "clocked offsets"):
        levels = staircase_levels(clocked, vdd, [level * 1e-3 for level in range(-8, 9)], gain, staircase_start,
                                  first_even, SLICER_SIDES, both_ways=ERROR_SLICERS, runs=offset_runs)
    tables = thresholds()

    # ERROR SLICERS' SWITCHING LEVELS
    # The slicer's threshold moves with its own previous decision, which is 0 all the way up a
    # climbing staircase. Each level is the mean of the climb and the way back down.
    sources = {}
    with cpu_part(session, "clocked error slicers"):
        error_switching(clocked, vdd, tables, levels, gain, staircase_start, first_even, offset_runs[0], sources)

    # SAMPLING INSTANTS AND APERTURE ON THE SUMMER OUTPUTS
    # Each search ends with a step just early enough and one just too late; the summer crosses the
    # slicer's switching level at the mean of their two crossings. The balanced steps cross there at
    # the sampling instant, the unbalanced ones three eighths of the aperture earlier (even half) or
    # later (odd half), since they must outweigh their own start.
    # The staircases are read first a step's delay after the searches' step, then again at the
    # instants that the crossings give, and the crossings follow the offsets read there. Read 19 ps
    # from the instants (ss_cold), the error slicers' levels missed the summer's kickback dip at
    # the instant, by up to 4.7 mV at code 60.
    def offsets_at(firsts):
        levels = staircase_read(offset_runs[0], vdd, firsts)
        climb = {slicer: levels[slicer].rising if slicer in ERROR_SLICERS else levels[slicer] for slicer in SLICER_SIDES}
        if not all(math.isfinite(level) for level in climb.values()):
            raise BlockError("a slicer never changed its decision over the offsets' staircase")
        return {slicer: tables[slicer][THRESHOLD_RANGE] - climb[slicer] for slicer in SLICER_SIDES}

    def crossings_for(offsets):
        crossings = {}
        for (series, half), (_, early, late) in flips.items():
            if early is None or late is None:
                raise BlockError(f"the {series} {half} search never bracketed the decision")
            level = tables[f"data_{half}"][THRESHOLD_RANGE] - offsets[f"data_{half}"]
            # Kickback and the first level's own change also cross the switching level, so the crossing
            # is taken after half the frontend delay from the final step time.
            after = flips[(series, half)][0] + 0.5 * frontend_delay * 1e-12
            times = [crossing_after(wave["time"], differential(wave, half), level, after, half == "even")
                     for wave in (early, late)]
            crossings[(series, half)] = sum(times) / 2
        return crossings

    instants = {"even": first_even, "odd": first_even + UI_PS * 1e-12}
    for _ in range(STAIRCASE_READS):
        crossings = crossings_for(offsets_at(instants))
        instants = {half: crossings[("balanced", half)] for half in ("even", "odd")}
    figures["offsets"] = offsets_at(instants)
    two_way = {slicer: {code: staircase_read(run, vdd, instants)[slicer] for code, run in codes.items()}
               for slicer, codes in sources.items()}
    for slicer, codes in two_way.items():
        for code, found in codes.items():
            if not isinstance(found, TwoWayLevel) or not all(math.isfinite(level) for level in found):
                raise BlockError(f"{slicer} at code {code} switched on both legs of its staircase at the searches' "
                                 "step delay, but not at the sampling instant")
    figures["error_switching"] = {slicer: {code: found.level for code, found in codes.items()}
                                  for slicer, codes in two_way.items()}
    (pathlib.Path(folder) / "error_switching.txt").write_text(two_way_text(two_way))
    for half, edge in (("even", edge_even), ("odd", edge_even + UI_PS * 1e-12)):
        figures[f"clock_path_{half}_ps"] = 1e12 * (instants[half] - edge)
    (pathlib.Path(folder) / "searches.txt").write_text("".join(
        f"{series} {half} step {1e12 * flips[(series, half)][0]:.2f} ps, summer {1e12 * crossings[(series, half)]:.2f} ps\n"
        for series, half in flips))
    apertures = [measure.aperture_ps(1e12 * crossings[("balanced", half)], 1e12 * crossings[("unbalanced", half)],
                                     UNBALANCED, half == "even") for half in ("even", "odd")]
    figures["aperture_ps"] = sum(apertures) / 2

    with cpu_part(session, "clocked deserialiser"):
        figures["deserialiser_ps"] = deserialiser_delay(clocked, vdd, instants, gain, frontend_delay)
    figures["tap_settle"] = tap_settling(settling_waves(), vdd, instants)
    return figures


class Staircase(typing.NamedTuple):
    wave: dict
    start: float
    stop: float
    steps: tuple
    slicers: tuple
    both_ways: tuple


def staircase_levels(clocked, vdd, steps, gain, start, first_even, slicers, both_ways=(), runs=None, first_odd=None):
    """Switching level of each slicer at the summer, from a staircase of summer levels.

    The pads are AC-coupled, so the staircase is made of changes: from rest to the first level at the
    summer, then to the next each clock period, each change midway between an odd sample and the
    next even one. Each slicer's decision is read against the summer at its own sampling instant.
    A slicer that never changes its decision over the staircase gets +inf when it always decided 0,
    -inf when it always decided 1.

    With slicers in both_ways the staircase climbs back down through the same levels, and those
    slicers get a TwoWayLevel, each leg with its own infinite marker. The other slicers take the
    climb alone. Each run is appended to runs, to be read again at other instants. The odd summer
    is read a UI after the even one unless first_odd says otherwise."""
    period = 2 * UI_PS * 1e-12
    sequence = list(steps) + (list(steps[-2::-1]) if both_ways else [])
    # The first level arrives from rest a period early and is read only from start on. Read right after
    # the change from rest, the first sample of a staircase near 320 mV at ss_cold came out 8 mV above
    # the next one and above the top of the climb.
    if not start > period:
        raise BlockError(f"a staircase at {start:g} s leaves no clock period for its first level")
    clocked.emf([(0.0, 0.0), (start - period, sequence[0] / gain)] +
                [(start + i * period, level / gain) for i, level in enumerate(sequence)])
    stop = start + (len(sequence) + 1) * period
    wave = clocked.run(stop)
    clocked.emf([(0.0, 0.0)])
    run = Staircase(wave, start, stop, tuple(steps), tuple(slicers), tuple(both_ways))
    if runs is not None:
        runs.append(run)
    odd = first_even + UI_PS * 1e-12 if first_odd is None else first_odd
    return staircase_read(run, vdd, {"even": first_even, "odd": odd})


def staircase_read(run, vdd, firsts):
    """The levels of a staircase run with the summer of each half read at firsts[half] and every
    clock period after it."""
    period = 2 * UI_PS * 1e-12
    wave, steps, both_ways = run.wave, run.steps, run.both_ways
    levels = {}
    for slicer in run.slicers:
        half = slicer.split("_")[1]
        sampled = [t for t in measure.instants(firsts[half], period, run.stop - 0.5e-9) if t > run.start]
        samples = measure.sample(wave["time"], differential(wave, half), sampled)
        decisions = [value > vdd / 2 for value in measure.sample(wave["time"], wave[slicer], [t + 0.5e-9 for t in sampled])]
        climb, _ = staircase_legs(samples, decisions) if both_ways else ((samples, decisions), None)
        if slicer in both_ways:
            try:
                levels[slicer] = two_way_level(samples, decisions, WIDEST_GAP * abs(steps[1] - steps[0]))
            except BeyondStaircase as beyond:
                levels[slicer] = beyond.found
        else:
            bound = leg_bound(climb[1])
            levels[slicer] = measure.switching_level(*climb) if bound is None else bound
    return levels


def leg_bound(decisions):
    """+inf for a leg that always decided 0, -inf for one that always decided 1, else None."""
    if all(decisions):
        return -math.inf
    if not any(decisions):
        return math.inf
    return None


# A switch at the lowest or highest sample of a leg is taken only across a gap of at most this many
# steps. The first sample of a staircase can still be on its way from rest: at ss_hot the odd sample
# of a first level near 345 mV read 166 mV, and a switch at the first step would have read 90 mV low.
# Inside a leg wider gaps stand, since the data slicers' own switch moves the summer by a few mV on
# the offsets' staircase (3.2 mV at ss_cold).
WIDEST_GAP = 2.5


def leg_level(samples, decisions, widest=math.inf):
    """Switching level on one leg of a staircase, +inf when it lies above the leg's samples and -inf
    below them. A switch at the lowest or highest sample across a gap wider than widest counts as
    beyond the leg."""
    bound = leg_bound(decisions)
    if bound is not None:
        return bound
    try:
        level = measure.switching_level(samples, decisions)
    except measure.MeasureError as error:
        raise BlockError(f"staircase: {error}") from None
    below = max(value for value in samples if value < level)
    above = min(value for value in samples if value > level)
    if above - below > widest and below == min(samples):
        return -math.inf
    if above - below > widest and above == max(samples):
        return math.inf
    return level


class TwoWayLevel(typing.NamedTuple):
    rising: float
    falling: float

    @property
    def level(self):
        return 0.5 * (self.rising + self.falling)

    @property
    def hysteresis(self):
        return self.rising - self.falling


def staircase_legs(samples, decisions):
    """A staircase record in time order split after its highest sample into the climb and the way
    back down, each as (samples, decisions)."""
    if len(samples) != len(decisions) or not samples:
        raise BlockError("a staircase record needs one decision for each sample")
    if not all(math.isfinite(value) for value in samples):
        raise BlockError("a staircase sample is not a number")
    top = max(range(len(samples)), key=samples.__getitem__)
    if top < 2 or len(samples) - top < 3:
        raise BlockError(f"the staircase does not climb and then fall: its highest sample is {top + 1} of {len(samples)}")
    return (samples[:top + 1], decisions[:top + 1]), (samples[top + 1:], decisions[top + 1:])


class BeyondStaircase(BlockError):
    """A leg that never switched between its samples. found holds the infinite marker of each leg, and
    NaN for the way back down after a climb that never switched, which leaves it without meaning."""

    def __init__(self, found):
        super().__init__(f"the staircase never switched between its samples: {found}")
        self.found = found


def two_way_level(samples, decisions, widest=math.inf):
    """Switching levels of a slicer on the climb, where every decision before the switch follows a 0,
    and on the way back down, where it follows a 1, from a staircase record in time order."""
    climb, back = staircase_legs(samples, decisions)
    rising = leg_level(*climb, widest)
    found = TwoWayLevel(rising, leg_level(*back, widest) if math.isfinite(rising) else math.nan)
    if not all(math.isfinite(level) for level in found):
        raise BeyondStaircase(found)
    return found


def two_way_text(found):
    """Each error slicer's levels by code, for the run folder."""
    lines = []
    for slicer, levels in found.items():
        for code, two_way in sorted(levels.items()):
            lines.append(f"{slicer} code {code}: rising {1e3 * two_way.rising:.3f} mV, falling "
                         f"{1e3 * two_way.falling:.3f} mV, level {1e3 * two_way.level:.3f} mV, "
                         f"hysteresis {1e3 * two_way.hysteresis:.3f} mV\n")
    return "".join(lines)


# Threshold codes of the error slicers' staircases beside code 0, about the trained levels' range,
# and each staircase's levels about the level that the threshold table predicts. At ss_cold the level
# at code 20 came out 15 to 28 mV above the table's and at code 60 over 60 mV above it, so each code
# after the first is predicted from the slope that the slicer showed at the code before.
ERROR_SLICERS = ("error_even", "error_odd")
ERROR_CODES = (20, 60)
ERROR_STEPS = tuple(level * 1e-3 for level in range(-6, 7))
# At code 60 at ss_cold through the package the even slicer's level came out about 20 mV above the odd
# one's, and a staircase there covered about 0.6 of its span at the summer, so six did not find both.
ERROR_TRIES = 10


def sharing(missing, centre, span):
    """The slicers of missing that share the next staircase: all of them, or the first alone when
    their centres lie more than half a span apart, since a staircase about the mean of centres on either
    side of it moves neither search far."""
    if missing and max(centre[slicer] for slicer in missing) - min(centre[slicer] for slicer in missing) > span / 2:
        return missing[:1]
    return missing


def next_centre(slicer, levels, middle, centre, last, move, span):
    """True when a staircase about middle found the slicer's level both ways. Otherwise the
    slicer's next centre is set: a level beyond the staircase moves it by move[slicer], and a
    level found rising alone puts it a quarter span beyond the rising level.

    The summer's small-signal gain falls at the higher codes' levels, so a staircase there covers
    less than its span and the next one can step over the level. Each turn back halves the move."""
    rising, falling = levels
    if not math.isfinite(rising):
        direction = math.copysign(1.0, rising)
        if direction == -last[slicer]:
            move[slicer] /= 2
        last[slicer] = direction
        centre[slicer] = middle + direction * move[slicer]
        return False
    if not math.isfinite(falling):
        centre[slicer] = rising + math.copysign(span / 4, falling)
        return False
    return True


def error_switching(clocked, vdd, tables, zero_levels, gain, start, first_even, zero_run=None, sources=None):
    """Summer level at which each error slicer switches, by slicer and threshold code, as a
    TwoWayLevel. Code 0 comes from the offsets' staircase where both of its legs switched there. At
    each code both error slicers share a staircase that climbs and falls back, or take one each while
    their centres lie more than half its span apart. It moves by its own span
    towards a slicer whose climb did not switch, by half as much after each turn back, and below the
    climb's level when only the way back down did not switch. sources, when given, gets the staircase
    run of each level found, by slicer and code."""
    found = {slicer: {} for slicer in ERROR_SLICERS}
    sources = {slicer: {} for slicer in ERROR_SLICERS} if sources is None else sources
    for slicer in ERROR_SLICERS:
        sources.setdefault(slicer, {})
        if math.isfinite(zero_levels[slicer].rising) and math.isfinite(zero_levels[slicer].falling):
            found[slicer][0] = zero_levels[slicer]
            sources[slicer][0] = zero_run
    slope = {slicer: 1.0 for slicer in ERROR_SLICERS}
    span = ERROR_STEPS[-1] - ERROR_STEPS[0] + (ERROR_STEPS[1] - ERROR_STEPS[0])
    for code in (0, *ERROR_CODES):
        rise = {slicer: tables[slicer][THRESHOLD_RANGE + code] - tables[slicer][THRESHOLD_RANGE] for slicer in ERROR_SLICERS}
        if code == 0:
            centre = {slicer: zero_levels[slicer].rising for slicer in ERROR_SLICERS}
        else:
            centre = {slicer: found[slicer][0].level + slope[slicer] * rise[slicer] for slicer in ERROR_SLICERS}
        if any(code not in found[slicer] for slicer in ERROR_SLICERS):
            bits = {f"{prefix}_b{n}": [(0.0, (code >> n) & 1)] for prefix in ("thee", "theo") for n in range(7)}
            clocked.codes(bits | {"thee_sign": [(0.0, 0)], "theo_sign": [(0.0, 0)]})
        move = {slicer: span for slicer in ERROR_SLICERS}
        last = {slicer: 0.0 for slicer in ERROR_SLICERS}
        for _ in range(ERROR_TRIES):
            missing = sharing([slicer for slicer in ERROR_SLICERS if code not in found[slicer]], centre, span)
            if not missing:
                break
            middle = sum(centre[slicer] for slicer in missing) / len(missing)
            runs = []
            levels = staircase_levels(clocked, vdd, [middle + step for step in ERROR_STEPS], gain, start, first_even,
                                      missing, both_ways=missing, runs=runs)
            for slicer in missing:
                if next_centre(slicer, levels[slicer], middle, centre, last, move, span):
                    found[slicer][code] = levels[slicer]
                    sources[slicer][code] = runs[0]
        clocked.codes({})
        if any(code not in found[slicer] for slicer in ERROR_SLICERS):
            raise BlockError(f"an error slicer never switched both ways at threshold code {code} "
                             f"within {ERROR_TRIES} staircases")
        if code:
            slope = {slicer: (found[slicer][code].level - found[slicer][0].level) / rise[slicer]
                     for slicer in ERROR_SLICERS}
    return found


# ERROR SLICERS AT THEIR TRAINED CODES
# The error slicers' levels interpolated between codes 20 and 60 missed the lane's by up to 10 mV at
# ss_cold (code 49), so the lane measures them at their trained codes. With 20 ps steps alone a
# slicer's decision a few mV from its level depends on where the steps fall about its clock crossing,
# 18 to 25 ps before the instant: two staircases of the even slicer at code 60 read 312 and 327 mV.
# On this grid of forced time points the two identical error slicers read 322.7 and 323.8 mV there,
# and the staircases and the lane on grids of 6 and 12 ps agreed within 0.2 mV. The lane and the
# staircases that measure the levels it is checked against both use it.
DECISION_MARKS_PS = tuple(range(-24, 13, 6))
TRAINED_STEPS = tuple(level * 2e-3 for level in range(-6, 7))


def forced_points(instants, offsets_ps=DECISION_MARKS_PS):
    """Times about each instant on the grid offsets_ps, in order, each once, none before time 0."""
    if not instants or not offsets_ps:
        raise BlockError("forced time points need instants and offsets")
    if not all(math.isfinite(value) for value in (*instants, *offsets_ps)):
        raise BlockError("a forced time point is not a number")
    points = {round((instant + offset * 1e-12) * 1e16) / 1e16 for instant in instants for offset in offsets_ps}
    return sorted(point for point in points if point > 0)


def marked_deck(source, target):
    """A copy of a clocked deck with an idle source whose corners Clocked.marks sets."""
    try:
        lines = pathlib.Path(source).read_text().splitlines()
    except OSError as error:
        raise BlockError(f"no clocked deck {source}: {error}") from None
    if BLOCK_OPTIONS not in lines or any(line.startswith("vmark ") for line in lines):
        raise BlockError(f"{source} is not a clocked deck without time marks")
    at = lines.index(BLOCK_OPTIONS)
    lines[at:at] = ["* FORCED TIME POINTS", "vmark mark 0 pwl(0 0 1 0)", "rmark mark 0 1k", ""]
    pathlib.Path(target).write_text("\n".join(lines) + "\n")
    return pathlib.Path(target)


def trained_error_levels(clocked, vdd, codes, predicted, gain, start, instants):
    """TwoWayLevel of each error slicer at its trained threshold code in codes, read at the sampling
    instants with time points forced about them. Both slicers share a staircase about the mean of
    their predicted levels, or take one each when those lie more than half its span apart. It moves
    as in error_switching towards a slicer that did not switch."""
    period = 2 * UI_PS * 1e-12
    pins = code_pins({f"threshold_{slicer}": codes[slicer] for slicer in ERROR_SLICERS})
    prefixes = tuple(SLICER_SIDES[slicer][1] for slicer in ERROR_SLICERS)
    clocked.codes({pin: [(0.0, level)] for pin, level in pins.items() if pin.startswith(prefixes)})
    span = TRAINED_STEPS[-1] - TRAINED_STEPS[0] + (TRAINED_STEPS[1] - TRAINED_STEPS[0])
    centre = {slicer: predicted[slicer] for slicer in ERROR_SLICERS}
    move = {slicer: span for slicer in ERROR_SLICERS}
    last = {slicer: 0.0 for slicer in ERROR_SLICERS}
    found = {}
    for _ in range(ERROR_TRIES):
        missing = sharing([slicer for slicer in ERROR_SLICERS if slicer not in found], centre, span)
        if not missing:
            break
        middle = sum(centre[slicer] for slicer in missing) / len(missing)
        stop = start + 2 * len(TRAINED_STEPS) * period
        clocked.marks(forced_points([instants[half] + n * period for half in ("even", "odd")
                                     for n in range(math.ceil((stop - instants[half]) / period))]))
        levels = staircase_levels(clocked, vdd, [middle + step for step in TRAINED_STEPS], gain, start,
                                  instants["even"], missing, both_ways=missing, first_odd=instants["odd"])
        for slicer in missing:
            if next_centre(slicer, levels[slicer], middle, centre, last, move, span):
                found[slicer] = levels[slicer]
    clocked.codes({})
    clocked.marks(())
    if len(found) < len(ERROR_SLICERS):
        raise BlockError(f"an error slicer never switched both ways at its trained code within {ERROR_TRIES} staircases")
    return found


# Taps 1 and 3 follow the odd data slicer, tap 2 the even one. Tap 3 passes the latch at the even
# edge after the odd decision and is used one period later, so its run is a period longer. The
# decisions came at the first or second instant after the change at every corner, and the last read
# fell at least 0.7 ns before the end of each run (ss_cold).
SETTLING_RUNS = ((1, "thdo", "odd", 5), (2, "thde", "even", 5), (3, "thdo", "odd", 6))


def tap_settling_runs(clocked):
    """Each tap at full scale in turn, its decision flipped by the threshold code of its slicer with the
    input at rest; the waves by tap."""
    period = 2 * UI_PS * 1e-12
    change = SEARCH_EDGE_PS * 1e-12
    waves = {}
    for tap, prefix, _, periods in SETTLING_RUNS:
        changes = {f"{prefix}_b{n}": [(0.0, 1)] for n in range(7)}
        changes[f"{prefix}_sign"] = [(0.0, 0), (change, 1)]
        changes |= {f"tap{tap}_b{n}": [(0.0, 1)] for n in range(5)}
        clocked.codes(changes)
        waves[tap] = clocked.run(change + periods * period)
    clocked.codes({})
    return waves


def tap_settling(waves, vdd, instants):
    """Settled fraction of each tap. The even summer is read at the even instant that first uses the
    new decision, and at even instants before and after it, so that the kickback, alike at each
    instant, drops out."""
    period = 2 * UI_PS * 1e-12
    change = SEARCH_EDGE_PS * 1e-12
    fractions = {}
    for tap, _, half, _ in SETTLING_RUNS:
        wave = waves[tap]
        rises = [t for t in measure.crossings(wave["time"], wave[f"data_{half}"], vdd / 2) if t > change]
        if not rises:
            raise BlockError(f"the {half} data slicer never turned to 1 for tap {tap}")
        deciding = [t for t in measure.instants(instants[half], period, rises[0]) if t < rises[0]][-1]
        following = [t for t in measure.instants(instants["even"], period, wave["time"][-1]) if t > deciding]
        if tap == 1:
            before, used = following[0] - period, following[0]
        elif tap == 2:
            before, used = deciding, deciding + period
        else:
            before, used = following[0], following[0] + period
        after = used + 2 * period
        if after > wave["time"][-1]:
            raise BlockError(f"tap {tap}: the decision changed too late to read the settled tap")
        values = measure.sample(wave["time"], differential(wave, "even"), [before, used, after])
        fractions[tap] = measure.settled_fraction(*values)
    return fractions


def deserialiser_delay(clocked, vdd, instants, gain, frontend_delay_ps):
    """PRBS bits at the pads, each centred on its sampling instant. The clk200 rising edge at which a word
    is held, less the even sampling instant of its data0 bit."""
    ui = UI_PS * 1e-12
    bits = prbs.prbs7(DESERIALISER_BITS + 24)[24:]
    release = 0.8e-9
    first = instants["even"] + 2 * 2 * ui
    level = 0.1 / gain
    edge = lambda k: first + k * ui - ui / 2 - frontend_delay_ps * 1e-12
    clocked.emf([(0.0, 0.0), (max(edge(0) - 1e-9, 0.3e-9), -level)] +
                [(edge(k), level if bit else -level) for k, bit in enumerate(bits)])
    clocked.session.command(f"alter @vreset[pwl] = [ 0 0 {release:.6g} 0 {release + 60e-12:.6g} {vdd} ]")
    extra = [f"data{n}" for n in range(8)] + ["clk200"]
    wave = clocked.run(first + (DESERIALISER_BITS + DESERIALISER_TAIL_UI) * ui, extra)
    clocked.session.command("alter @vreset[pwl] = [ 0 0 1 0 ]")
    clocked.emf([(0.0, 0.0)])

    edges = [t for t in measure.crossings(wave["time"], wave["clk200"], vdd / 2) if t > release + 1e-9]
    words = [[int(measure.sample(wave["time"], wave[f"data{n}"], [edge])[0] > vdd / 2) for n in range(8)]
             for edge in edges]
    sampled = [first + k * ui for k in range(len(bits))]
    return 1e12 * measure.deserialiser_delay(bits, words, edges, sampled)


# PARAMETER FILE
def parameter_text(corner, static, clocked):
    lines = [f"# generated by benches/lane.py at corner {corner}; do not edit", f"corner {corner}",
             f"unit_interval_ps {UI_PS:g}", f"step_ps {STEP_PS:g}",
             f"pulse_start_ps {0.0:g}", f"pulse_emf_vppd {4 * prbs.SWING:g}"]
    for summer in ("even", "odd"):
        for code in range(CODES):
            lines.append(f"pulse {summer} {code} " + " ".join(f"{v:.6g}" for v in static["channel"][summer][code]))
    lines.append(f"frontend_start_ps {0.0:g}")
    for summer in ("even", "odd"):
        for code, record in enumerate(static["frontend"][summer]):
            lines.append(f"frontend {summer} {code} " + " ".join(f"{v:.6g}" for v in record))
    # Pad-referred: the summer's response to a rectangular pulse of one UI and 1 V differential at the
    # pads, from the front-end steps divided by the pad's own step in the same run
    if static["padfront"]["even"]:
        lines.append(f"padfront_start_ps {-FRONTEND_LEAD_PS:g}")
        for summer in ("even", "odd"):
            for code, record in enumerate(static["padfront"][summer]):
                lines.append(f"padfront {summer} {code} " + " ".join(f"{v:.6g}" for v in record))
    for summer in ("even", "odd"):
        for tap in (1, 2, 3):
            lines.append(f"tap {summer} {tap} " + " ".join(f"{v:.6g}" for v in static["taps"][summer][tap]))
    for slicer in SLICER_SIDES:
        lines.append(f"threshold {slicer} " + " ".join(f"{v:.6g}" for v in static["thresholds"][slicer]))
    for slicer in SLICER_SIDES:
        lines.append(f"offset {slicer} {clocked['offsets'][slicer]:.6g}")
    for slicer, levels in clocked.get("error_switching", {}).items():
        for code, volts in sorted(levels.items()):
            lines.append(f"error_switching {slicer} {code} {volts:.6g}")
    lines.append(f"aperture_ps {clocked['aperture_ps']:.4g}")
    for tap in (1, 2, 3):
        lines.append(f"tap_settle {tap} {clocked['tap_settle'][tap]:.4f}")
    lines.append(f"clock_path_even_ps {clocked['clock_path_even_ps']:.2f}")
    lines.append(f"clock_path_odd_ps {clocked['clock_path_odd_ps']:.2f}")
    lines.append(f"pad_delay_ps {static['pad_delay_ps']:.2f}")
    lines.append(f"deserialiser_ps {clocked['deserialiser_ps']:.2f}")
    lines.append(f"summer_common_mode {static['summer_common_mode']:.4f}")
    return "\n".join(lines) + "\n"


# PARALLEL RUNS
class InlineExecutor:
    """Runs each call as it is submitted, in the order of submission."""

    def submit(self, function, *args):
        future = concurrent.futures.Future()
        future.set_result(function(*args))
        return future

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False


def idle_cores(loadavg=None, cpus=None, reads=5):
    """Cores that no runnable task holds, the least over a few reads of /proc/loadavg a fifth of a
    second apart. The reading process is runnable itself and is not counted."""
    cpus = len(os.sched_getaffinity(0)) if cpus is None else cpus
    idle = cpus
    for read in range(reads):
        text = pathlib.Path("/proc/loadavg").read_text() if loadavg is None else loadavg
        fields = text.split()
        try:
            running = int(fields[3].split("/")[0])
        except (IndexError, ValueError):
            raise BlockError(f"cannot read the runnable count from /proc/loadavg: {text.strip()!r}") from None
        if running < 1:
            raise BlockError(f"no runnable task in /proc/loadavg: {text.strip()!r}")
        idle = min(idle, cpus - (running - 1))
        if loadavg is None and read < reads - 1:
            time.sleep(0.2)
    return max(0, idle)


def characterise(header, netlist, corner, vdd, folder, frontend_codes=CODES, parallel=None):
    """Block runs at one corner; returns the parameter file's text. The front end is stepped at the
    first frontend_codes codes.

    Every run is an ngspice process of its own, and a run came out the same to the last digit alone
    as after other runs in one process. With PARALLEL_CORES idle cores (parallel None), or parallel
    True, the sweeps, the channel pulses and the front-end steps run at once, and the clocked runs
    start as soon as they have the sweeps' operating point and the front end at code 0, each from a
    run of its own. Otherwise two runs go at a time, the pulses in one thread and the rest in the
    other, since processes beyond the cores slowed every run on the machine: sixteen slicer samples
    at once took twice the CPU time of two groups of eight."""
    folder = pathlib.Path(folder)
    CPU.clear()
    if parallel is None:
        parallel = idle_cores() >= PARALLEL_CORES
    dc_deck = static_deck(header, netlist, corner, vdd, folder, True)

    def in_session(deck, work):
        session = Session(deck, folder)
        try:
            return work(session)
        finally:
            session.close()

    # One ngspice process a pulse path. ngspice 45 once crashed (segfault) in the second path's
    # transient after the sources had been altered for the first.
    deck = static_deck(header, netlist, corner, vdd, folder, False)

    def open_session(path):
        copy = folder / f"pulse_{path}.sp"
        copy.write_text(deck.read_text())
        return Session(copy, folder)

    # Enough threads that no run waits for one; at most nine ngspice processes run at once.
    # Otherwise the front-end pulses, the sweeps and the channel pulses still run one after another
    # in a second thread, beside the clocked runs, which start from an operating point of their own
    # and need the front end at code 0 first and the threshold tables later: two ngspice processes
    # at a time, and the block runs' wall time less the pulses' and the sweeps' own.
    with concurrent.futures.ThreadPoolExecutor(max_workers=12) if parallel else InlineExecutor() as pool, \
            contextlib.nullcontext(pool) if parallel else concurrent.futures.ThreadPoolExecutor(max_workers=1) as side:
        front = side.submit(frontend_runs, open_session, folder, vdd, pool, frontend_codes)
        swept = side.submit(in_session, dc_deck, lambda session: dc_runs(session, folder, vdd))
        channel = side.submit(channel_runs, open_session, folder, vdd, pool)
        point_deck = folder / "dc_point.sp"
        point_deck.write_text(dc_deck.read_text())
        first_point = pool.submit(in_session, point_deck, lambda session: node_voltages(operating_point(session)))
        front_zero = pool.submit(frontend_runs, open_session, folder, vdd, pool, 1, "frontend_zero") \
            if parallel and frontend_codes > 1 else front

        # Every transient solves its own operating point. Guesses for every node, from one operating
        # point of the clocked deck itself, let it converge without gmin stepping each time.
        # This operating point has guesses for only part of the nodes. Skipping the direct attempt from
        # them (noopiter) halved its time at tt and left every node voltage unchanged.
        static_point = first_point.result()
        clocked_deck_path, pins = clocked_deck(header, netlist, corner, vdd, folder, nodeset=static_point)
        point = in_session(clocked_deck_path, lambda session: session.values("option noopiter\nop\nprint all"))
        guesses = static_point | node_voltages(point)
        warm_deck, _ = clocked_deck(header, netlist, corner, vdd, folder, nodeset=guesses, name="clock_warm")
        warm_state = in_session(warm_deck, lambda session: warm_clock(session, folder))
        clocked_deck_path, pins = clocked_deck(header, netlist, corner, vdd, folder, nodeset=guesses | warm_state,
                                               running=held_state(warm_state, code_pins({})))
        settling_deck = folder / "clocked_settling.sp"
        settling_deck.write_text(clocked_deck_path.read_text())
        settled = pool.submit(in_session, settling_deck, lambda session: tap_settling_runs(
            Clocked(session, folder, vdd, pins, name="clocked_settling")))
        clocked = in_session(clocked_deck_path, lambda session: clocked_runs(
            session, folder, vdd, pins, front_zero.result()["frontend"]["even"][0],
            lambda: swept.result()["thresholds"], settled.result))
        static = swept.result() | channel.result() | front.result()
    (folder / "cpu.txt").write_text(CPU.text())
    (folder / "pulse_checks.txt").write_text(pulse_check_text(static))
    check_pulse_areas(static["channel"], static["frontend_gain"], static["channel_gain"])
    return parameter_text(corner, static, clocked)


# BLOCK RUNS SHARED BETWEEN BENCHES
# The model and lane benches of one sign-off run need the same block runs at each corner. The first
# to start them keeps a copy of their folder, keyed by the content of all that they read, and the
# other waits for it and takes the copy, so that each corner's block runs are made once a run.
SHARED_SOURCES = ("benches/blocks.py", "benches/lanemeasure.py", "benches/prbs.py", "cells/lane.spice",
                  "channel/channel.spice", "channel/transmitter.spice")
SHARED_ORIGIN = "origin.txt"
SHARED_LEFT_OUT = {"header.spice", "cells.spice"}


def block_run_key(header, netlist, corner, vdd, frontend_codes, root=ROOT):
    """Digest of what the block runs read: the models, the cells, the code that makes and reads the
    runs, the lane's wiring, the channel, ngspice's start-up file, the corner and the codes."""
    digest = hashlib.sha256()
    paths = [pathlib.Path(header), pathlib.Path(netlist), *(pathlib.Path(root) / name for name in SHARED_SOURCES)]
    init = os.environ.get("SPICE_USERINIT_DIR")
    if init:
        paths.append(pathlib.Path(init) / ".spiceinit")
    for path in paths:
        try:
            content = path.read_bytes()
        except OSError as error:
            raise BlockError(f"cannot read {path} for the block runs' key: {error}") from None
        # A SPICE file's comment lines are left out, since signoff heads each bench's netlist with the
        # bench's name. Python sources are taken whole: their lines may start with '*' too.
        if path.suffix != ".py":
            content = b"\n".join(line for line in content.split(b"\n") if not line.lstrip().startswith(b"*"))
        digest.update(f"{path.name} {len(content)}\n".encode())
        digest.update(content)
    digest.update(f"{corner} {float(vdd)!r} {int(frontend_codes)}".encode())
    return digest.hexdigest()[:32]


def shared_characterise(header, netlist, corner, vdd, folder, store, frontend_codes=CODES, make=None):
    """characterise's parameter text, made here or copied from another bench's block runs of the same
    key in store. Returns (text, the folder that made the runs). The copy's decks are rewritten to
    include this folder's own header and cells, whose content the key holds."""
    folder, store = pathlib.Path(folder).resolve(), pathlib.Path(store)
    make = make or characterise
    key = block_run_key(header, netlist, corner, vdd, frontend_codes)
    store.mkdir(parents=True, exist_ok=True)
    kept = store / key
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if kept.is_dir():
            origin = (kept / SHARED_ORIGIN).read_text().strip()
            if not (kept / "params.txt").is_file() or not origin:
                raise BlockError(f"the shared block runs in {kept} are incomplete")
            for path in sorted(kept.iterdir()):
                if path.name == SHARED_ORIGIN:
                    continue
                content = path.read_bytes()
                if path.suffix == ".sp":
                    content = content.replace(origin.encode(), str(folder).encode())
                (folder / path.name).write_bytes(content)
            return (folder / "params.txt").read_text(), pathlib.Path(origin)
        before = {path.name for path in folder.iterdir()}
        text = make(header, netlist, corner, vdd, folder, frontend_codes)
        partial = store / f"{key}.partial"
        shutil.rmtree(partial, ignore_errors=True)
        partial.mkdir()
        for path in folder.iterdir():
            if path.is_file() and path.name not in before and path.name not in SHARED_LEFT_OUT:
                shutil.copy2(path, partial / path.name)
        (partial / "params.txt").write_text(text)
        (partial / SHARED_ORIGIN).write_text(f"{folder}\n")
        os.replace(partial, kept)
        return text, folder


def pulse_check_text(static, emf=2 * prbs.SWING):
    """The channel's settled fraction and each pulse record's area error, for the run folder."""
    lines = [f"channel step at the pads after {PULSE_LENGTH_PS / 1000:g} ns: {100 * static['channel_settled']:.3f}% of final",
             f"channel gain at the pads: {static['channel_gain']:.5f}"]
    for summer, gains in static["frontend_gain"].items():
        for code, gain in enumerate(gains):
            error = pulse_area_error(static["channel"][summer][code], STEP_PS, UI_PS, emf, gain, static["channel_gain"])
            lines.append(f"pulse {summer} {code}: front-end gain {gain:.5f}, area error {100 * error:+.3f}%")
    return "\n".join(lines) + "\n"
