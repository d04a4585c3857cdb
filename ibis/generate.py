import argparse
import decimal
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ibis_check  # noqa: E402

LIMITS = ROOT / "signoff/lane.limits.toml"
OUTPUT = ROOT / "ibis/paceq_rx.ibs"
PAD_CELL = ROOT / "cells/pad_esd.spice"
EXTRACTED_EQUALISER = ROOT / "build/extracted/equaliser_merged.spice"
INPUT_CELLS = ("pad_esd", "termination", "bias", "summer", "tap_dac")

# IBIS columns and the corner behind each
COLUMNS = (("typ", "tt"), ("min", "ss_hot"), ("max", "ff_cold"))

# Table voltages cover -vdd to 2 vdd of the highest supply
TABLE_STEP = 0.06
TABLE_ROWS = 100  # the format's limit
SWEEP_STEP = 0.01
SWEEP_MARGIN = 0.15

# C_comp is read at the lane's Nyquist frequency. The equaliser's input pair and highpass branch
# are not a pure capacitor, so the band around it is held to a spread of 12%.
CCOMP_FREQUENCY = 800e6
FLAT_BAND = (400e6, 1.6e9)
FLAT_TOLERANCE = 0.12

# [Diff Pin] threshold: the specification's 50 mV eye at the summers is +-25 mV, and the
# equaliser and summer have a gain of about one from the pads at code zero
VDIFF = 0.025

RES_CAP = {None: ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}

# ESD PATH
# The clamp sweep puts in series with each diode what the kit's diode models leave out: the
# contacts, the well between the junction and its guard ring, and the wiring from the pad. Sheet
# (ohm/sq) and cut (ohm) resistances are the kit's Magic extraction values at the corner's resistor
# setting, with via to via4 summed for one cut a level. The well counts only the gap to the ring,
# because forward current crowds to the junction's edge; being the lower estimate, it errs towards
# more current. The diodes keep the cell's rs_int=0. The kit's own rs_int (600 and 981 pohm) is
# ten orders below the path, and its internal node stalled the sweep for over ten minutes.
KIT_OHMS = {
    None: {"nwell": 950, "pwell": 4400, "licon_p": 585, "licon_n": 185, "mcon": 9.3,
           "vias": 4.5 + 3.41 + 3.41 + 0.38, "met1": 0.125},
    "high": {"nwell": 1350, "pwell": 4400, "licon_p": 840, "licon_n": 280, "mcon": 23,
             "vias": 15 + 8 + 8 + 0.891, "met1": 0.145},
    "low": {"nwell": 550, "pwell": 4400, "licon_p": 345, "licon_n": 95, "mcon": 1.6,
            "vias": 2 + 0.5 + 0.5 + 0.012, "met1": 0.105},
}
CUT = 0.17  # licon and mcon size
LICON_PITCH = 0.34  # licon at its 0.17 um spacing, filling the diode
MCON_PITCH = 0.36  # mcon at its 0.19 um spacing, filling the diode
CUT_ENCLOSURE = 0.06  # diffusion beyond a licon
RING_SPACING = 0.28  # junction to guard ring, as the kit's diode generator draws it
RING_WIDTH = 0.29  # one row of cuts with its enclosure
VIA_CUTS = 16  # each level of the via stack from the pad down to met1
STRAP_SQUARES = 3  # met1 from the via stack to the diode, as wide as the diode

# Cut on the diode's own diffusion, the well under it and the cut on that well's guard ring
DIODES = {
    "sky130_fd_pr__diode_pd2nw_05v5": ("licon_p", "nwell", "licon_n"),
    "sky130_fd_pr__diode_pw2nd_05v5": ("licon_n", "pwell", "licon_p"),
}

# A junction fails thermally at about 10 to 50 mA per um of perimeter in a 100 ns pulse. The low
# end, times the smaller diode's perimeter, bounds every clamp table entry.
JUNCTION_AMPS_PER_UM = 10e-3


class GenerateError(RuntimeError):
    pass


# KIT MODELS
def corner_header(corner):
    """Model includes of one corner, from the combined folder, as the corners in the limits set them."""
    combined = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    process = corner["process"]
    res_parameters, res_file = RES_CAP[corner.get("res")]
    cap_parameters, cap_file = RES_CAP[corner.get("cap")]
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{res_parameters}.spice",
        f".include {combined}/continuous/parameters_cap_{cap_parameters}.spice",
    ]
    for model in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{model}.spice")
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/res_{res_file}__cap_{cap_file}.spice",
        f".include {combined}/rescap/res_{res_file}__cap_{cap_file}__lin.spice",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for path in [line.split()[1] for line in lines if line.startswith(".include")]:
        if not pathlib.Path(path).is_file():
            raise GenerateError(f"corner {corner['name']}: no model file {path}")
    return lines


def corners():
    limits = tomllib.loads(LIMITS.read_text())
    found = {corner["name"]: corner for corner in limits.get("corner", [])}
    missing = [name for _, name in COLUMNS if name not in found]
    if missing:
        raise GenerateError(f"{LIMITS}: no corner {', '.join(missing)}")
    return found


def table_voltages(supplies):
    """Rows on a grid of TABLE_STEP from -vdd to 2 vdd of the highest supply, ends rounded outwards."""
    vdd = max(supplies)
    first = math.floor(round(-vdd / TABLE_STEP, 6))
    last = math.ceil(round(2 * vdd / TABLE_STEP, 6))
    if last - first + 1 > TABLE_ROWS:
        raise GenerateError(f"-{vdd:g} to {2 * vdd:g} V takes {last - first + 1} rows, over {TABLE_ROWS}")
    return np.round(np.arange(first, last + 1) * TABLE_STEP, 6)


# ESD PATH
def pad_diodes(text):
    """Each ESD diode of the pad cell as (words, parameters, model)."""
    diodes = []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x") or not any("diode" in word for word in words):
            continue
        model = next((word for word in words[1:] if "=" not in word and word in DIODES), None)
        if model is None or words.index(model) != 3:
            raise GenerateError(f"{PAD_CELL.name}: no path resistance for {line.strip()!r}")
        parameters = dict(word.lower().split("=", 1) for word in words[4:])
        for key in ("area", "perim"):
            if key not in parameters:
                raise GenerateError(f"{PAD_CELL.name}: {words[0]} has no {key}")
        if "pad" not in words[1:3]:
            raise GenerateError(f"{PAD_CELL.name}: {words[0]} does not reach the pad")
        diodes.append((words, parameters, model))
    if not diodes:
        raise GenerateError(f"{PAD_CELL.name}: no ESD diodes")
    return diodes


def path_resistance(model, area, perimeter, ohms):
    """Series resistance of one diode from the pad to its rail, the diode drawn as a rectangle of the
    given area (um2) and perimeter (um) inside a guard ring."""
    own_cut, well, ring_cut = DIODES[model]
    half = perimeter / 4
    sides = [half + sign * math.sqrt(max(half ** 2 - area, 0.0)) for sign in (1, -1)]
    if min(sides) < CUT + 2 * CUT_ENCLOSURE:
        raise GenerateError(f"{model}: area {area:g} and perimeter {perimeter:g} leave no room for a contact")
    licons = math.prod(math.floor((side - 2 * CUT_ENCLOSURE - CUT) / LICON_PITCH) + 1 for side in sides)
    mcons = math.prod(math.floor((side - 2 * CUT_ENCLOSURE - CUT) / MCON_PITCH) + 1 for side in sides)
    ring_cuts = math.floor((perimeter + 8 * (RING_SPACING + RING_WIDTH / 2)) / LICON_PITCH)
    gap_perimeter = perimeter + 4 * RING_SPACING
    return (ohms[own_cut] / licons + ohms["mcon"] / mcons + ohms[well] * RING_SPACING / gap_perimeter
            + ohms[ring_cut] / ring_cuts + ohms["vias"] / VIA_CUTS + ohms["met1"] * STRAP_SQUARES)


def path_resistances(corner, text=None):
    """Each diode's series resistance at the corner, by instance name."""
    ohms = KIT_OHMS[corner.get("res")]
    return {words[0]: path_resistance(model, float(parameters["area"]), float(parameters["perim"]), ohms)
            for words, parameters, model in pad_diodes(PAD_CELL.read_text() if text is None else text)}


def sweep_pad_cell(corner, text=None):
    """The pad cell for the clamp sweep, with each diode's path resistance between the pad and the diode."""
    text = PAD_CELL.read_text() if text is None else text
    resistances = path_resistances(corner, text)
    lines = []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0] in resistances:
            node = f"{words[0]}_pad"
            nodes = [node if word == "pad" else word for word in words[1:3]]
            lines += [f"r{words[0][1:]}_path pad {node} {resistances[words[0]]:.6g}",
                      " ".join([words[0], *nodes, *words[3:]])]
        else:
            lines.append(line)
    return "\n".join(lines)


def current_limit(text=None):
    """The largest current a clamp table may hold: the smaller diode's perimeter at JUNCTION_AMPS_PER_UM."""
    diodes = pad_diodes(PAD_CELL.read_text() if text is None else text)
    return JUNCTION_AMPS_PER_UM * min(float(parameters["perim"]) for _, parameters, _ in diodes)


# PAD DECK
def pad_deck(corner, vcm_guess, voltages):
    """Both pads with their ESD paths, the termination and the bias. The drive follows the centre
    tap in antiphase, so the leg currents cancel there and the centre tap stays at its bias."""
    vdd = corner["vdd"]
    low = min(voltages[0], vdd - voltages[-1]) - SWEEP_MARGIN
    high = max(voltages[-1], vdd - voltages[0]) + SWEEP_MARGIN
    start = math.floor((low - vcm_guess) / SWEEP_STEP) * SWEEP_STEP
    stop = math.ceil((high - vcm_guess) / SWEEP_STEP) * SWEEP_STEP
    return "\n".join([
        f"paceq receiver pads for IBIS at {corner['name']}",
        *corner_header(corner),
        f".include {ROOT}/cells/termination.spice",
        f".include {ROOT}/cells/bias.spice",
        "",
        "* PAD CELL WITH ITS ESD PATHS",
        sweep_pad_cell(corner),
        "",
        "* SUPPLY AND BIAS",
        "vsupply vdd 0 {vdd}",
        "iref vdd iref 50u",
        "xbias iref vbn vcm vdd 0 bias",
        "",
        "* PADS",
        "* Each pad has its own supply and ground sources, which read its diodes' currents",
        "vesd_p esd_p 0 {vdd}",
        "vesd_n esd_n 0 {vdd}",
        "vground_p ground_p 0 0",
        "vground_n ground_n 0 0",
        "xpad_p padp corep esd_p ground_p pad_esd",
        "xpad_n padn coren esd_n ground_n pad_esd",
        "vleg_p corep legp 0",
        "vleg_n coren legn 0",
        "xtermination legp legn vcm 0 termination",
        "cwire_corep corep 0 4f",
        "cwire_coren coren 0 4f",
        "",
        "* ANTIPHASE DRIVE ABOUT THE CENTRE TAP",
        "voffset offset 0 dc 0 ac 1",
        "bdrive_p drivep 0 v = v(vcm) + v(offset)",
        "bdrive_n driven 0 v = v(vcm) - v(offset)",
        "vpin_p drivep padp 0",
        "vpin_n driven padn 0",
        "",
        ".option klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"dc voffset {start:.4f} {stop:.4f} {SWEEP_STEP}",
        "wrdata sweep.dat v(padp) i(vpin_p) i(vesd_p) i(vground_p) i(vleg_p) v(padn) i(vpin_n) v(vcm)",
        "op",
        "print v(vcm)",
        "ac dec 40 100e6 4e9",
        "let admittance = i(vpin_p) / v(padp)",
        "wrdata pads_ac.dat real(admittance) imag(admittance)",
        ".endc",
        ".end",
    ]) + "\n"


# RECEIVER INPUT DECK
def input_deck(corner):
    """The return_loss bench's circuit, pads to summers with the extracted equaliser, for the
    admittance of one pin."""
    if not EXTRACTED_EQUALISER.is_file():
        raise GenerateError(f"no {EXTRACTED_EQUALISER.relative_to(ROOT)}; run make extracted")
    return "\n".join([
        f"paceq receiver input for IBIS at {corner['name']}",
        *corner_header(corner),
        *[f".include {ROOT}/cells/{cell}.spice" for cell in INPUT_CELLS],
        f".include {EXTRACTED_EQUALISER}",
        *ibis_check.return_loss_body(),
        "",
        ".option klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "ac dec 40 100e6 4e9",
        "let current_p = (v(source_p) - v(board_p)) / 50",
        "let current_n = (v(source_n) - v(board_n)) / 50",
        "let impedance = (v(padp) - v(padn)) / ((current_p - current_n) / 2)",
        "* One pin is half of the differential impedance",
        "let admittance = 2 / impedance",
        "wrdata input_ac.dat real(admittance) imag(admittance)",
        ".endc",
        ".end",
    ]) + "\n"


def run_deck(text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = re.search(r"(?im)^\s*(error|fatal)\b.*|timestep too small|singular matrix|no such vector|"
                       r"cannot open.*|doAnalyses: .*", result.stdout + result.stderr)
    if result.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit {result.returncode}"
        raise GenerateError(f"ngspice failed in {folder / deck.name}: {reason}")
    return result.stdout


def read_columns(path):
    lines = pathlib.Path(path).read_text().split("\n")
    names = lines[0].split()
    rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    if not rows:
        raise GenerateError(f"{path}: no data")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def column(data, name):
    for key, values in data.items():
        if key.lower() == name.lower():
            return values
    raise GenerateError(f"no column {name}; found {', '.join(data)}")


# CHARACTERISATION
def characterise(corner, folder, voltages):
    vdd = corner["vdd"]
    output = run_deck(pad_deck(corner, 2 * vdd / 3, voltages), folder, "pads")
    match = re.search(r"(?m)^v\(vcm\)\s*=\s*(\S+)", output)
    if not match:
        raise GenerateError(f"ngspice printed no v(vcm) in {folder}")
    vcm = float(match.group(1))
    sweep = read_columns(folder / "sweep.dat")
    pin = column(sweep, "v(padp)")
    order = np.argsort(pin)
    pin = pin[order]
    # Each probe's current flows from its drive into its pin, and each ESD source's from the pad's diode
    total = column(sweep, "i(vpin_p)")[order]
    diode_up = column(sweep, "i(vesd_p)")[order]
    ground_side = column(sweep, "i(vleg_p)")[order] + column(sweep, "i(vground_p)")[order]
    centre = column(sweep, "v(vcm)")
    other_pin = column(sweep, "v(padn)")
    other_order = np.argsort(other_pin)
    other_total = column(sweep, "i(vpin_n)")[other_order]
    other_pin = other_pin[other_order]

    # The pieces must add up to the pin current, so that the two tables do too
    unaccounted = np.max(np.abs(ground_side + diode_up - total) / np.maximum(np.abs(total), 1e-3))
    if unaccounted > 1e-4:
        raise GenerateError(f"{corner['name']}: pad currents miss {unaccounted * 100:.3f}% of the pin current")

    # The centre tap must hold while the pins swing, or the tables would not describe one pin
    drift = np.max(np.abs(centre - vcm))
    if drift > 0.01:
        raise GenerateError(f"{corner['name']}: centre tap moved {drift * 1e3:.1f} mV in the sweep")
    if pin[0] > voltages[0] or pin[-1] < voltages[-1]:
        raise GenerateError(f"{corner['name']}: sweep covers {pin[0]:.2f} to {pin[-1]:.2f} V only")

    # Small-signal leg resistance at the common mode
    step = 0.02
    slope = (np.interp(vcm + step, pin, total) - np.interp(vcm - step, pin, total)) / (2 * step)
    resistance = 1 / slope

    # Pin n as a check on pin p, where both sweeps reach and the leg still dominates
    shared = (voltages >= max(pin[0], other_pin[0])) & (voltages <= min(pin[-1], other_pin[-1]))
    shared &= (voltages > -0.3) & (voltages < vdd + 0.3)
    mismatch = float(np.max(np.abs(np.interp(voltages[shared], other_pin, other_total) -
                                   np.interp(voltages[shared], pin, total))))
    if mismatch > 1e-6:
        raise GenerateError(f"{corner['name']}: the pins' currents differ by {mismatch * 1e6:.2f} uA")

    pad_capacitance = capacitance_at(read_columns(folder / "pads_ac.dat"))[0]
    run_deck(input_deck(corner), folder, "input")
    ccomp, spread, conductance = capacitance_at(read_columns(folder / "input_ac.dat"))
    if spread > FLAT_TOLERANCE:
        raise GenerateError(f"{corner['name']}: C_comp varies {spread * 100:.1f}% from "
                            f"{FLAT_BAND[0] / 1e6:.0f} to {FLAT_BAND[1] / 1e6:.0f} MHz")

    return {
        "name": corner["name"], "vdd": vdd, "temp": corner["temp"], "vcm": vcm,
        "pin": pin, "total": total, "diode_up": diode_up, "ground_side": ground_side, "resistance": resistance,
        "ccomp": ccomp, "ccomp_spread": spread, "pad_capacitance": pad_capacitance,
        "input_resistance": 1 / conductance,
        "pin_mismatch": mismatch, "paths": path_resistances(corner),
    }


def capacitance_at(ac):
    """Capacitance at the chosen frequency, its spread over the band, and the conductance beside it."""
    frequency = ac[next(iter(ac))]
    capacitance = column(ac, "imag(admittance)") / (2 * math.pi * frequency)
    at = float(np.interp(CCOMP_FREQUENCY, frequency, capacitance))
    band = (frequency >= FLAT_BAND[0]) & (frequency <= FLAT_BAND[1])
    spread = float((capacitance[band].max() - capacitance[band].min()) / at)
    return at, spread, float(np.interp(CCOMP_FREQUENCY, frequency, column(ac, "real(admittance)")))


def clamp_tables(result, voltages):
    """Split one corner's pin current into its GND and POWER clamps.

    The POWER clamp takes the diode to vdd and a straight line that crosses zero at vdd with a
    conductance of vcm / (vdd R), R being the leg's small-signal resistance at vcm. The GND clamp
    takes the leg and the diode to ground less that line, which leaves a line through zero with a
    conductance of (vdd - vcm) / (vdd R) and the leg's own curvature. Together the two lines are R
    to vcm, a Thevenin split of the termination between the rails, so both tables are straight near
    vcm and a reader that puts the two clamps in parallel there sees R. Each table is built from
    its own source currents, since a difference of the pin current and a conducting diode's would
    lose the leg in rounding."""
    vdd, vcm, resistance = result["vdd"], result["vcm"], result["resistance"]
    pin = result["pin"]

    def line(voltage):
        return (voltage - vdd) * vcm / (vdd * resistance)

    gnd = np.interp(voltages, pin, result["ground_side"]) - line(voltages)
    power_pin = vdd - voltages
    power = np.interp(power_pin, pin, result["diode_up"]) + line(power_pin)
    return gnd, power


# PRINTED FIGURES
# Every figure is rounded to nine significant digits and then half up as a decimal, so a printed
# digit does not turn on the last bits of a binary fraction. C_comp is printed in whole fF, because
# an extraction detail such as lumping sub-femtofarad coupling to ground moves it by 0.02 fF.
SIGNIFICANT = 9
CURRENT_DIGITS = 7
CURRENT_FLOOR = 1e-10  # far below the 0.3 mA of one table step on the leg; printed as zero


def exact(value):
    if not math.isfinite(value):
        raise GenerateError(f"figure {value} is not a number")
    return decimal.Decimal(f"{value:.{SIGNIFICANT}g}")


def fixed(value, decimals):
    """The value with the given decimals, never as -0."""
    rounded = exact(value).quantize(decimal.Decimal(1).scaleb(-decimals), rounding=decimal.ROUND_HALF_UP)
    return str(rounded.copy_abs() if rounded == 0 else rounded)


def current(value):
    """A table current to CURRENT_DIGITS significant digits, zero below CURRENT_FLOOR."""
    figure = exact(value)
    if abs(figure) < decimal.Decimal(str(CURRENT_FLOOR)):
        return f"{0.0:.{CURRENT_DIGITS - 1}e}"
    step = decimal.Decimal(1).scaleb(figure.adjusted() - CURRENT_DIGITS + 1)
    return f"{float(figure.quantize(step, rounding=decimal.ROUND_HALF_UP)):.{CURRENT_DIGITS - 1}e}"


def femtofarads(value):
    return fixed(value * 1e15, 0)


# IBIS FILE
def table(title, gnd_or_power, tables, voltages):
    lines = [title, f"| {'voltage':>10}  {'I(typ)':>13}  {'I(min)':>13}  {'I(max)':>13}"]
    for index, voltage in enumerate(voltages):
        currents = "  ".join(f"{current(tables[name][gnd_or_power][index]):>13}" for name, _ in COLUMNS)
        lines.append(f"  {fixed(voltage, 2):>10}  {currents}")
    return lines


def check_currents(tables, limit):
    """The largest current of any table, which must be within the limit."""
    largest = 0.0
    for name, (gnd, power) in tables.items():
        for title, values in (("GND", gnd), ("POWER", power)):
            worst = float(np.max(np.abs(values)))
            if worst > limit:
                raise GenerateError(f"[{title} Clamp] {name} reaches {worst:.3g} A, over the {limit:.3g} A "
                                    "that the ESD diodes carry")
            largest = max(largest, worst)
    return largest


def ibis_text(results, voltages):
    by_column = {name: results[corner] for name, corner in COLUMNS}
    tables = {name: clamp_tables(result, voltages) for name, result in by_column.items()}
    limit = current_limit()
    largest = check_currents(tables, limit)
    perimeter = limit / JUNCTION_AMPS_PER_UM
    typ, low, high = (by_column[name] for name, _ in COLUMNS)
    ccomps = sorted(result["ccomp"] for result in results.values())
    vcm = typ["vcm"]
    lines = [
        "| Generated by ibis/generate.py from ngspice runs of the receiver's input. Do not edit.",
        "[IBIS Ver]      8.0",
        "[File Name]     paceq_rx.ibs",
        "[File Rev]      1.1",
        "[Source]        ngspice on the SKY130 models at tt (typ), ss_hot (min) and ff_cold (max):",
        "                pad_esd with its diodes' series resistance, termination and bias for",
        "                the clamps, with the equaliser and summers for C_comp",
        "[Notes]         Receive lane input of the paceq receiver: a 50 ohm leg per pin to a decoupled",
        "                centre tap, with the pad's ESD diodes to vdd and ground.",
        "",
        "[Component]     paceq_rx",
        "[Manufacturer]  paceq",
        "| The model describes the die pads; the package is the host chip's",
        "[Package]",
        "| variable      typ        min        max",
        "R_pkg           0          0          0",
        "L_pkg           0          0          0",
        "C_pkg           0          0          0",
        "",
        "[Pin]  signal_name  model_name",
        "rx_p   rx_p         paceq_rx",
        "rx_n   rx_n         paceq_rx",
        "",
        "| The receiver switches at 25 mV of differential input, the half eye at the summers referred",
        "| to the pads. The pins are a symmetric pair, so neither is delayed.",
        "[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max",
        f"rx_p        rx_n     {VDIFF * 1e3:g}mV   0ns         0ns         0ns",
        "",
        "[Model]         paceq_rx",
        "Model_type      Input",
        "| The single-ended thresholds are the common mode plus and minus half of vdiff, which is",
        "| where each leg of a pair at the differential threshold sits. A reader of [Diff Pin] uses",
        "| vdiff instead.",
        f"Vinl = {fixed(vcm - VDIFF / 2, 4)}V",
        f"Vinh = {fixed(vcm + VDIFF / 2, 4)}V",
        "| Vmeas is the common mode that the pins rest at, where a reader takes the input impedance",
        f"Vmeas = {fixed(vcm, 4)}V",
        "| C_comp is the capacitance beside the pin's conductance at 800 MHz, from an ac run of the",
        "| pads, termination, bias, extracted equaliser at its top code and the summers behind it.",
        "| The equaliser's input pair and highpass branch make most of it; the pad and ESD alone are",
        "| " + ", ".join(femtofarads(result["pad_capacitance"]) for result in (typ, low, high)) +
        " fF. From 400 MHz to 1.6 GHz it spreads by " +
        ", ".join(fixed(result["ccomp_spread"] * 100, 1) for result in (typ, low, high)) + "%.",
        "| The min and max columns hold the smallest and largest of the three corners, as the format",
        "| requires, not the min and max corners: " +
        ", ".join(f"{result['name']} {femtofarads(result['ccomp'])} fF" for result in (typ, low, high)) + ".",
        "| variable      typ        min        max",
        f"C_comp          {femtofarads(typ['ccomp'])}fF      {femtofarads(ccomps[0])}fF      "
        f"{femtofarads(ccomps[-1])}fF",
        "",
        "| variable      typ        min        max",
        f"[Voltage Range] {typ['vdd']:g}V       {low['vdd']:g}V      {high['vdd']:g}V",
        f"[Temperature Range] {typ['temp']:g}     {low['temp']:g}        {high['temp']:g}",
        "",
        "| CLAMPS",
        "| The clamps come from a sweep of both pins in antiphase about the centre tap. Each pin's",
        "| current is split between the clamps as a Thevenin pair: the POWER clamp holds the diode to",
        "| vdd and a line of vcm / (vdd R) through vdd, the GND clamp the diode to ground and the rest",
        "| of the 50 ohm leg. Both are straight near the common mode, and in parallel they are R to",
        "| vcm, so a reader that puts the two clamps in parallel at Vmeas sees the termination.",
        "| " + ", ".join(f"{result['name']}: vcm {fixed(result['vcm'], 4)} V, R {fixed(result['resistance'], 2)} ohm"
                           for result in (typ, low, high)),
        "| Each diode is swept with the series resistance that the kit's diode models leave out: its",
        "| contacts, the well between the junction and its guard ring, and the wiring from the pad,",
        "| from the kit's sheet and contact resistances at the corner.",
        "| " + " and ".join(instance[1:] for instance in typ["paths"]) + " in ohms: " +
        ", ".join(result["name"] + " " + " and ".join(fixed(ohms, 1) for ohms in result["paths"].values())
                  for result in (typ, low, high)),
        f"| The tables span -vdd to 2 vdd of the max column. Their largest entry is {fixed(largest, 3)} A,",
        f"| and none may exceed {fixed(limit, 2)} A, which a {fixed(perimeter, 1)} um junction perimeter carries "
        "for 100 ns.",
        "",
        *table("[GND Clamp]", 0, tables, voltages),
        "",
        *table("[POWER Clamp]", 1, tables, voltages),
        "",
        "| Test configurations: impulse and time-domain runs at tt, whose golden data the project",
        "| generates from its own library",
        "[Algorithmic Model]",
        "Executable Linux_clang_64 libpaceq_rx.so paceq_rx.ami",
        "Executable Windows_clang_64 paceq_rx.dll paceq_rx.ami",
        "[AMI Test Configuration] statistical_tt",
        "Type Statistical",
        "Executable_index 1",
        "AMI_input_parameters_file paceq_rx_tc_statistical_tt.in",
        "Input_IR_file paceq_rx_tc_statistical_tt_impulse.txt",
        "Golden_IR_file paceq_rx_tc_statistical_tt_golden_impulse.txt",
        "AMI_output_parameters_file paceq_rx_tc_statistical_tt.out",
        "[AMI Test Configuration] time_domain_tt",
        "Type Time_domain",
        "Executable_index 1",
        "AMI_input_parameters_file paceq_rx_tc_time_domain_tt.in",
        "Input_IR_file paceq_rx_tc_time_domain_tt_impulse.txt",
        "Input_waveform_file paceq_rx_tc_time_domain_tt_wave.txt",
        "Golden_waveform_file paceq_rx_tc_time_domain_tt_golden_wave.txt",
        "AMI_output_parameters_file paceq_rx_tc_time_domain_tt.out",
        "[End Algorithmic Model]",
        "",
        "[End]",
    ]
    return "\n".join(lines) + "\n"


def generate(build, out):
    found = corners()
    voltages = table_voltages([found[name]["vdd"] for _, name in COLUMNS])
    results = {}
    for _, name in COLUMNS:
        results[name] = characterise(found[name], pathlib.Path(build) / name, voltages)
        result = results[name]
        print(f"{name}: vcm {result['vcm']:.4f} V, R {result['resistance']:.3f} ohm, "
              f"C_comp {result['ccomp'] * 1e15:.2f} fF (spread {result['ccomp_spread'] * 100:.2f}%, "
              f"pad and ESD {result['pad_capacitance'] * 1e15:.2f} fF, "
              f"{result['input_resistance']:.2f} ohm beside it), "
              f"pins differ by {result['pin_mismatch'] * 1e6:.2f} uA, ESD paths " +
              ", ".join(f"{instance[1:]} {ohms:.2f} ohm" for instance, ohms in result["paths"].items()))
    pathlib.Path(out).write_text(ibis_text(results, voltages))
    print(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description="IBIS file of the receiver's pads from ngspice runs")
    parser.add_argument("--build", default=str(ROOT / "build/ibis"), help="folder for the ngspice runs")
    parser.add_argument("--out", default=str(OUTPUT))
    args = parser.parse_args()
    try:
        generate(args.build, args.out)
    except (GenerateError, ibis_check.IbisError) as error:
        sys.exit(f"ibis: {error}")


if __name__ == "__main__":
    main()
