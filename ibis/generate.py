import argparse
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
EXTRACTED_EQUALISER = ROOT / "build/extracted/equaliser_merged.spice"
INPUT_CELLS = ("pad_esd", "termination", "bias", "summer", "tap_dac")

# IBIS columns and the corner behind each
COLUMNS = (("typ", "tt"), ("min", "ss_hot"), ("max", "ff_cold"))

# Table voltages, -vdd to 2 vdd at the typical supply in 60 mV steps (91 rows, under the limit of 100)
TABLE_VOLTAGES = np.round(np.linspace(-1.8, 3.6, 91), 6)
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


# PAD DECK
def pad_deck(corner, vcm_guess):
    """Both pads with their ESD, the termination and the bias. The drive follows the centre tap
    in antiphase, so the leg currents cancel there and the centre tap stays at its bias."""
    vdd = corner["vdd"]
    low = min(TABLE_VOLTAGES[0], vdd - TABLE_VOLTAGES[-1]) - SWEEP_MARGIN
    high = max(TABLE_VOLTAGES[-1], vdd - TABLE_VOLTAGES[0]) + SWEEP_MARGIN
    start = math.floor((low - vcm_guess) / SWEEP_STEP) * SWEEP_STEP
    stop = math.ceil((high - vcm_guess) / SWEEP_STEP) * SWEEP_STEP
    return "\n".join([
        f"paceq receiver pads for IBIS at {corner['name']}",
        *corner_header(corner),
        f".include {ROOT}/cells/pad_esd.spice",
        f".include {ROOT}/cells/termination.spice",
        f".include {ROOT}/cells/bias.spice",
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
def characterise(corner, folder):
    vdd = corner["vdd"]
    output = run_deck(pad_deck(corner, 2 * vdd / 3), folder, "pads")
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
    if pin[0] > TABLE_VOLTAGES[0] or pin[-1] < TABLE_VOLTAGES[-1]:
        raise GenerateError(f"{corner['name']}: sweep covers {pin[0]:.2f} to {pin[-1]:.2f} V only")

    # Small-signal leg resistance at the common mode
    step = 0.02
    slope = (np.interp(vcm + step, pin, total) - np.interp(vcm - step, pin, total)) / (2 * step)
    resistance = 1 / slope

    # Pin n as a check on pin p, where both sweeps reach and the leg still dominates
    shared = (TABLE_VOLTAGES >= max(pin[0], other_pin[0])) & (TABLE_VOLTAGES <= min(pin[-1], other_pin[-1]))
    shared &= (TABLE_VOLTAGES > -0.3) & (TABLE_VOLTAGES < vdd + 0.3)
    mismatch = float(np.max(np.abs(np.interp(TABLE_VOLTAGES[shared], other_pin, other_total) -
                                   np.interp(TABLE_VOLTAGES[shared], pin, total))))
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
        "pin_mismatch": mismatch,
    }


def capacitance_at(ac):
    """Capacitance at the chosen frequency, its spread over the band, and the conductance beside it."""
    frequency = ac[next(iter(ac))]
    capacitance = column(ac, "imag(admittance)") / (2 * math.pi * frequency)
    at = float(np.interp(CCOMP_FREQUENCY, frequency, capacitance))
    band = (frequency >= FLAT_BAND[0]) & (frequency <= FLAT_BAND[1])
    spread = float((capacitance[band].max() - capacitance[band].min()) / at)
    return at, spread, float(np.interp(CCOMP_FREQUENCY, frequency, column(ac, "real(admittance)")))


def clamp_tables(result):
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

    gnd = np.interp(TABLE_VOLTAGES, pin, result["ground_side"]) - line(TABLE_VOLTAGES)
    power_pin = vdd - TABLE_VOLTAGES
    power = np.interp(power_pin, pin, result["diode_up"]) + line(power_pin)
    return gnd, power


# IBIS FILE
def number(value):
    return f"{value:.6e}"


def table(title, gnd_or_power, columns):
    lines = [title, f"| {'voltage':>10}  {'I(typ)':>13}  {'I(min)':>13}  {'I(max)':>13}"]
    for index, voltage in enumerate(TABLE_VOLTAGES):
        currents = "  ".join(f"{number(columns[name][gnd_or_power][index]):>13}" for name, _ in COLUMNS)
        lines.append(f"  {voltage:>10.2f}  {currents}")
    return lines


def ibis_text(results):
    by_column = {name: results[corner] for name, corner in COLUMNS}
    tables = {name: dict(zip((0, 1), clamp_tables(result))) for name, result in by_column.items()}
    typ, low, high = (by_column[name] for name, _ in COLUMNS)
    ccomps = sorted(result["ccomp"] for result in results.values())
    vcm = typ["vcm"]
    lines = [
        "| Generated by ibis/generate.py from ngspice runs of the receiver's input. Do not edit.",
        "[IBIS Ver]      7.2",
        "[File Name]     paceq_rx.ibs",
        "[File Rev]      1.0",
        "[Source]        ngspice on the SKY130 models at tt (typ), ss_hot (min) and ff_cold (max):",
        "                pad_esd, termination and bias for the clamps, with the equaliser and",
        "                summers for C_comp",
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
        f"Vinl = {vcm - VDIFF / 2:.4f}V",
        f"Vinh = {vcm + VDIFF / 2:.4f}V",
        "| Vmeas is the common mode that the pins rest at, where a reader takes the input impedance",
        f"Vmeas = {vcm:.4f}V",
        "| C_comp is the capacitance beside the pin's conductance at 800 MHz, from an ac run of the",
        "| pads, termination, bias, extracted equaliser at its top code and the summers behind it.",
        "| The equaliser's input pair and highpass branch make most of it; the pad and ESD alone are",
        "| " + ", ".join(f"{result['pad_capacitance'] * 1e15:.1f}" for result in (typ, low, high)) +
        " fF. From 400 MHz to 1.6 GHz it spreads by " +
        ", ".join(f"{result['ccomp_spread'] * 100:.1f}" for result in (typ, low, high)) + "%.",
        "| The min and max columns hold the smallest and largest of the three corners, as the format",
        "| requires, not the min and max corners: " +
        ", ".join(f"{result['name']} {result['ccomp'] * 1e15:.1f} fF" for result in (typ, low, high)) + ".",
        "| variable      typ        min        max",
        f"C_comp          {typ['ccomp'] * 1e15:.1f}fF    {ccomps[0] * 1e15:.1f}fF    {ccomps[-1] * 1e15:.1f}fF",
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
        "| " + ", ".join(f"{result['name']}: vcm {result['vcm']:.4f} V, R {result['resistance']:.2f} ohm"
                           for result in (typ, low, high)),
        "| The kit's ESD diode models carry no series resistance, so beyond about 1 V of forward",
        "| bias the tables hold currents far above what the pads could carry.",
        "",
        *table("[GND Clamp]", 0, tables),
        "",
        *table("[POWER Clamp]", 1, tables),
        "",
        "| The platform field is Platform_Compiler_Bits, whose bits the format limits to 32 or 64",
        "[Algorithmic Model]",
        "Executable Linux_gcc_64 libpaceq_rx.so paceq_rx.ami",
        "[End Algorithmic Model]",
        "",
        "[End]",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="IBIS file of the receiver's pads from ngspice runs")
    parser.add_argument("--build", default=str(ROOT / "build/ibis"), help="folder for the ngspice runs")
    parser.add_argument("--out", default=str(OUTPUT))
    args = parser.parse_args()

    found = corners()
    results = {}
    for _, name in COLUMNS:
        try:
            results[name] = characterise(found[name], pathlib.Path(args.build) / name)
        except (GenerateError, ibis_check.IbisError) as error:
            sys.exit(f"ibis: {error}")
        result = results[name]
        print(f"{name}: vcm {result['vcm']:.4f} V, R {result['resistance']:.3f} ohm, "
              f"C_comp {result['ccomp'] * 1e15:.2f} fF (spread {result['ccomp_spread'] * 100:.2f}%, "
              f"pad and ESD {result['pad_capacitance'] * 1e15:.2f} fF, "
              f"{result['input_resistance']:.2f} ohm beside it), "
              f"pins differ by {result['pin_mismatch'] * 1e6:.2f} uA")
    pathlib.Path(args.out).write_text(ibis_text(results))
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
