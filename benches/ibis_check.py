import argparse
import os
import pathlib
import re
import subprocess
import sys

import deckfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
IBIS_FILE = ROOT / "ibis/paceq_rx.ibs"
RETURN_LOSS = ROOT / "benches/return_loss.sp"

# The IBIS column of each corner
COLUMNS = {"tt": 0, "ss_hot": 1, "ff_cold": 2}
# Far below the input's pole (about 3 GHz for 1 pF on 55 ohm), where only the legs remain
LOW_FREQUENCY = 1e6
SUFFIXES = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
REQUIRED = ("ibis ver", "component", "pin", "diff pin", "model", "voltage range", "gnd clamp", "power clamp",
            "algorithmic model", "end")
FAILED = re.compile(r"(?im)^\s*(error|fatal)\b.*|timestep too small|singular matrix|no such vector|cannot open.*|"
                    r"simulation\(s\) aborted")


class IbisError(RuntimeError):
    pass


# IBIS FILE
def number(text):
    """An IBIS number, with its scale letter and any unit after it; None for NA."""
    if text.upper() == "NA":
        return None
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([TGMkmunpf]?)[A-Za-z]*", text)
    if not match:
        raise IbisError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def keywords(text):
    """Keyword blocks in file order, as (name, argument, body lines) with comments removed."""
    blocks = []
    for line in text.splitlines():
        line = line.split("|", 1)[0].rstrip()
        if not line.strip():
            continue
        match = re.match(r"^\[([^\]]+)\]\s*(.*)$", line)
        if match:
            name = re.sub(r"[\s_]+", " ", match.group(1).strip()).lower()
            blocks.append((name, match.group(2).strip(), []))
        elif blocks:
            blocks[-1][2].append(line)
        else:
            raise IbisError(f"text before the first keyword: {line.strip()!r}")
    return blocks


def typ_min_max(words, what):
    """Three columns with NA falling back to typ."""
    if len(words) != 3:
        raise IbisError(f"{what}: expected typ, min and max, found {' '.join(words)!r}")
    values = [number(word) for word in words]
    if values[0] is None:
        raise IbisError(f"{what}: typ is NA")
    return [values[0] if value is None else value for value in values]


def iv_table(lines, what):
    """Rows of voltage and typ, min and max current, voltages strictly rising."""
    voltages, currents = [], []
    for line in lines:
        words = line.split()
        if len(words) != 4:
            raise IbisError(f"[{what}]: row {line.strip()!r} needs a voltage and three currents")
        voltages.append(number(words[0]))
        currents.append(typ_min_max(words[1:], f"[{what}] at {words[0]}"))
    if len(voltages) < 2:
        raise IbisError(f"[{what}]: fewer than two rows")
    if any(b <= a for a, b in zip(voltages, voltages[1:])):
        raise IbisError(f"[{what}]: voltages do not rise")
    return voltages, currents


def read_ibis(text):
    """Pins, the differential pair and every [Model] with its C_comp, supply and clamp tables."""
    blocks = keywords(text)
    found = {name for name, _, _ in blocks}
    missing = [name for name in REQUIRED if name not in found]
    if missing:
        raise IbisError("missing " + ", ".join(f"[{name}]" for name in missing))

    pins, pair, models, model = {}, None, {}, None
    for name, argument, lines in blocks:
        if name == "pin":
            if not re.match(r"(?i)signal_name\s+model_name", argument):
                raise IbisError(f"[Pin]: header {argument!r}")
            for line in lines:
                words = line.split()
                if len(words) < 3:
                    raise IbisError(f"[Pin]: row {line.strip()!r}")
                pins[words[0]] = words[2]
        elif name == "diff pin":
            rows = [line.split() for line in lines]
            if len(rows) != 1 or len(rows[0]) != 6:
                raise IbisError("[Diff Pin]: expected one pair with vdiff and three delays")
            pair = (rows[0][0], rows[0][1])
            number(rows[0][2])
        elif name == "model":
            model = {"name": argument, "parameters": {}}
            models[argument] = model
            for line in lines:
                words = re.split(r"\s*=\s*|\s+", line.strip())
                model["parameters"][words[0].lower()] = words[1:]
        elif name in ("voltage range", "gnd clamp", "power clamp"):
            if model is None:
                raise IbisError(f"[{name}] outside a [Model]")
            if name == "voltage range":
                model["vdd"] = typ_min_max(argument.split(), "[Voltage Range]")
            else:
                model[name] = iv_table(lines, name)

    for model in models.values():
        parameters = model["parameters"]
        if [word.lower() for word in parameters.get("model_type", [])] != ["input"]:
            raise IbisError(f"[Model] {model['name']}: Model_type is not Input")
        model["c_comp"] = typ_min_max(parameters.get("c_comp", []), f"[Model] {model['name']} C_comp")
        for name in ("vdd", "gnd clamp", "power clamp"):
            if name not in model:
                raise IbisError(f"[Model] {model['name']}: no [{name}]")
    if pair is None or any(pin not in pins for pin in pair):
        raise IbisError(f"[Diff Pin] names pins not in [Pin]: {pair}")
    for pin in pair:
        if pins[pin] not in models:
            raise IbisError(f"pin {pin}: no [Model] {pins[pin]}")
    return {"pins": pins, "pair": pair, "models": models}


# IMPEDANCE OF THE CLAMPS
def interpolate(table, column, voltage):
    voltages, currents = table
    if not voltages[0] <= voltage <= voltages[-1]:
        raise IbisError(f"{voltage:g} V is outside the table ({voltages[0]:g} to {voltages[-1]:g} V)")
    for index in range(1, len(voltages)):
        if voltage <= voltages[index]:
            low, high = voltages[index - 1], voltages[index]
            fraction = (voltage - low) / (high - low)
            return currents[index - 1][column] + fraction * (currents[index][column] - currents[index - 1][column])
    return currents[-1][column]


def slope(table, column, voltage):
    """Conductance of the piecewise-linear table, the mean of both segments at a breakpoint."""
    voltages, currents = table
    segments = []
    for index in range(1, len(voltages)):
        if voltages[index - 1] <= voltage <= voltages[index]:
            segments.append((currents[index][column] - currents[index - 1][column]) /
                            (voltages[index] - voltages[index - 1]))
    if not segments:
        raise IbisError(f"{voltage:g} V is outside the table")
    return sum(segments) / len(segments)


def pin_current(model, column, voltage):
    """Current into the pin: the GND clamp at the pin voltage, the POWER clamp at vdd less it."""
    vdd = model["vdd"][column]
    return interpolate(model["gnd clamp"], column, voltage) + interpolate(model["power clamp"], column, vdd - voltage)


def operating_point(model, column, rounds=200):
    """Pin voltage where the clamps carry no current, between the rails, by bisection."""
    vdd = model["vdd"][column]
    low, high = 0.0, vdd
    current_low, current_high = pin_current(model, column, low), pin_current(model, column, high)
    if current_low * current_high > 0:
        raise IbisError(f"[Model] {model['name']}: the clamps carry no zero current between 0 and {vdd:g} V")
    for _ in range(rounds):
        middle = (low + high) / 2
        current = pin_current(model, column, middle)
        if (current < 0) == (current_low < 0):
            low, current_low = middle, current
        else:
            high = middle
    return (low + high) / 2


def pin_impedance(model, column):
    """The two clamps in parallel at the operating point, as a reader of the file sees them.

    The POWER clamp's voltage is vdd less the pin's, so its table's slope counts with its sign turned."""
    voltage = operating_point(model, column)
    vdd = model["vdd"][column]
    conductance = slope(model["gnd clamp"], column, voltage) - slope(model["power clamp"], column, vdd - voltage)
    if conductance <= 0:
        raise IbisError(f"[Model] {model['name']}: clamps have no positive conductance at {voltage:g} V")
    return 1 / conductance, voltage


def differential_impedance(ibis, column):
    """Both pins of the [Diff Pin] pair in series through the common mode."""
    total, per_pin = 0.0, {}
    for pin in ibis["pair"]:
        resistance, _ = pin_impedance(ibis["models"][ibis["pins"][pin]], column)
        per_pin[pin] = resistance
        total += resistance
    return total, per_pin


# RETURN LOSS CIRCUIT
def return_loss_body(path=RETURN_LOSS):
    """The bench's circuit without its title, control block and end, includes made absolute."""
    body = deckfile.circuit(path)
    if not any(line.lower().startswith("xpad_p") for line in body):
        raise IbisError(f"{path}: no pad instance xpad_p")
    return body


def impedance_deck(header, netlist, corner):
    return "\n".join([
        f"paceq differential impedance at the pads at {corner}",
        f".include {header}",
        f".include {netlist}",
        *return_loss_body(),
        "",
        "* LOW-FREQUENCY IMPEDANCE",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {LOW_FREQUENCY:g} {LOW_FREQUENCY:g}",
        "let current_p = (v(source_p) - v(board_p)) / 50",
        "let current_n = (v(source_n) - v(board_n)) / 50",
        "let impedance = (v(padp) - v(padn)) / ((current_p - current_n) / 2)",
        "let resistance = real(impedance)",
        "let reactance = imag(impedance)",
        "print resistance reactance",
        ".endc",
        ".end",
    ]) + "\n"


def run_return_loss(header, netlist, corner, folder):
    deck = folder / "impedance.sp"
    deck.write_text(impedance_deck(header, netlist, corner))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "impedance.log").write_text(output)
    failed = FAILED.search(output)
    if result.returncode != 0 or failed:
        raise IbisError(f"ngspice failed: {failed.group(0).strip() if failed else 'exit ' + str(result.returncode)}")
    values = {}
    for name in ("resistance", "reactance"):
        match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", output)
        if not match:
            raise IbisError(f"ngspice printed no {name}; see {folder / 'impedance.log'}")
        values[name] = float(match.group(1))
    return values


def main():
    parser = argparse.ArgumentParser(description="impedance of the IBIS file against the return_loss circuit")
    parser.add_argument("--ibis", default=str(IBIS_FILE))
    args = parser.parse_args()

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    if not header or not netlist:
        sys.exit("ibis_check: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and the cells")
    if corner not in COLUMNS:
        sys.exit(f"ibis_check: no IBIS column for corner {corner}")

    try:
        path = pathlib.Path(args.ibis)
        if not path.is_file():
            raise IbisError(f"no file {path}")
        ibis = read_ibis(path.read_text())
        ibis_ohm, per_pin = differential_impedance(ibis, COLUMNS[corner])
        circuit = run_return_loss(header, netlist, corner, folder)
    except IbisError as error:
        sys.exit(f"ibis_check: {error}")

    circuit_ohm = circuit["resistance"]
    for pin, resistance in per_pin.items():
        print(f"ibis_{pin}_ohm = {resistance:.4f}")
    print(f"ibis_impedance_ohm = {ibis_ohm:.4f}")
    print(f"return_loss_impedance_ohm = {circuit_ohm:.4f}")
    print(f"return_loss_reactance_ohm = {circuit['reactance']:.4f}")
    print(f"ibis_impedance_error_pct = {abs(ibis_ohm - circuit_ohm) / circuit_ohm * 100:.4f}")


if __name__ == "__main__":
    main()
