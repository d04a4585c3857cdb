#!/usr/bin/env python3
import math
import pathlib
import sys

import numpy as np
from scipy.optimize import nnls

# LOSS FORMULA
IMPEDANCE = 50.0
REFERENCE_FREQUENCY = 800e6
NEPER_DB = 20.0 / math.log(10.0)
SKIN_COEFFICIENT = 6.0 / NEPER_DB / math.sqrt(REFERENCE_FREQUENCY)  # Np/sqrt(Hz) at l = 1
DIELECTRIC_COEFFICIENT = 8.0 / NEPER_DB / REFERENCE_FREQUENCY  # Np/Hz at l = 1
DELAY = 1.0e-9


# LADDER
# Every shunt branch is the dual of a series block (R' = Z0^2 / R, C = L / Z0^2), so each
# section stays near 50 ohm without line delay, and both loss terms are split evenly between
# the arms. Skin loss in series and dielectric loss in shunt alone would hold 50 ohm only
# while wL >> R and wC >> G, which at this loss takes several nanoseconds of delay.
# The lane's channel is the leanest ladder within 0.25 dB, because every element costs CPU in
# each transistor run. The stretch channel serves only the model, so it keeps the fine fit.
LEAN = {"sections": 4, "skin": np.logspace(6, 10, 6), "dielectric": np.logspace(math.log10(20e6), 10, 4)}
FINE = {"sections": 8, "skin": np.logspace(6, 10, 11), "dielectric": np.logspace(math.log10(20e6), 10, 8)}
CHANNELS = {"channel": (1.0, LEAN), "channel_18db": (18.0 / 14.0, FINE)}
FIT_FREQUENCIES = np.logspace(math.log10(1e6), math.log10(5e9), 400)
ITERATIONS = 6


def loss_np(frequency, length, skin=True, dielectric=True):
    frequency = np.asarray(frequency, dtype=float)
    loss = np.zeros_like(frequency)
    if skin:
        loss = loss + length * SKIN_COEFFICIENT * np.sqrt(frequency)
    if dielectric:
        loss = loss + length * DIELECTRIC_COEFFICIENT * frequency
    return loss


def loss_db(frequency, length):
    return NEPER_DB * loss_np(frequency, length)


def block_real(frequency, corners):
    ratio = (np.asarray(frequency)[:, None] / corners[None, :]) ** 2
    return ratio / (1.0 + ratio)


def block_impedance(frequency, resistances, corners):
    """Sum of R||L blocks with L = R / (2 pi f_corner)."""
    ratio = 1j * np.asarray(frequency)[:, None] / corners[None, :]
    return (resistances[None, :] * ratio / (1.0 + ratio)).sum(axis=1)


def ladder_s21(frequency, design):
    """Complex S21 of one leg between 50 ohm ends, from the lumped T ladder."""
    blocks = sum(block_impedance(frequency, design[name]["resistances"], design[name]["corners"])
                 for name in ("skin", "dielectric"))
    sections = design["sections"]
    series = (blocks + design["resistance_dc"]) / sections
    shunt = blocks / IMPEDANCE**2 / sections

    def element(row, column, value):
        matrix = np.tile(np.eye(2, dtype=complex), (len(frequency), 1, 1))
        matrix[:, row, column] = value
        return matrix

    def cascade(matrix, following):
        return np.einsum("nij,njk->nik", matrix, following)

    half = element(0, 1, series / 2.0)
    full = element(0, 1, series)
    matrix = cascade(element(0, 0, 1.0), half)
    for index in range(sections):
        matrix = cascade(matrix, element(1, 0, shunt))
        matrix = cascade(matrix, half if index == sections - 1 else full)
    a, b, c, d = matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 1, 0], matrix[:, 1, 1]
    return 2.0 / (a + b / IMPEDANCE + c * IMPEDANCE + d)


def fit(length, ladder):
    """Fit both branch families so the ladder's |S21| follows the formula."""
    frequency = FIT_FREQUENCIES
    correction = np.ones_like(frequency)
    for _ in range(ITERATIONS):
        # A dual pair of total series R gives R / Z0 nepers, a series R_dc alone R_dc / (2 Z0)
        skin_target = IMPEDANCE * loss_np(frequency, length, dielectric=False) * correction
        dielectric_target = IMPEDANCE * loss_np(frequency, length, skin=False) * correction
        skin_basis = np.hstack([block_real(frequency, ladder["skin"]), np.full((len(frequency), 1), 0.5)])
        skin_weights = 1.0 / skin_target
        skin_values, _ = nnls(skin_basis * skin_weights[:, None], skin_target * skin_weights)
        dielectric_basis = block_real(frequency, ladder["dielectric"])
        dielectric_weights = 1.0 / dielectric_target
        dielectric_values, _ = nnls(dielectric_basis * dielectric_weights[:, None],
                                    dielectric_target * dielectric_weights)
        design = {
            "skin": {"resistances": skin_values[:-1], "corners": ladder["skin"]},
            "dielectric": {"resistances": dielectric_values, "corners": ladder["dielectric"]},
            "resistance_dc": skin_values[-1],
            "sections": ladder["sections"],
        }
        realised = -np.log(np.abs(ladder_s21(frequency, design)))
        correction = correction * loss_np(frequency, length) / realised
    return design


def fit_error_db(design, length, frequency):
    return -NEPER_DB * np.log(np.abs(ladder_s21(frequency, design))) - loss_db(frequency, length)


def number(value):
    return f"{value:.6g}"


def leg_netlist(name, design):
    sections = design["sections"]
    lines = [f".subckt {name} in out"]
    branches = [(family, index, resistance, corner)
                for family in ("skin", "dielectric")
                for index, (resistance, corner) in enumerate(zip(design[family]["resistances"],
                                                                 design[family]["corners"]))
                if resistance > 0.0]

    def series_arm(arm, start, end, fraction):
        rows = []
        node = start
        resistance_dc = design["resistance_dc"] * fraction
        if resistance_dc > 0.0:
            rows.append(f"rdc{arm} {node} {arm_node(arm, 'dc')} {number(resistance_dc)}")
            node = arm_node(arm, "dc")
        for position, (family, index, resistance, corner) in enumerate(branches):
            following = end if position == len(branches) - 1 else arm_node(arm, f"{family}{index}")
            value = resistance * fraction
            inductance = value / (2.0 * math.pi * corner)
            rows.append(f"r{family}{arm}_{index} {node} {following} {number(value)}")
            rows.append(f"l{family}{arm}_{index} {node} {following} {number(inductance)}")
            node = following
        return rows

    def shunt_arm(arm, tap):
        rows = []
        for family, index, resistance, corner in branches:
            value = resistance / sections
            inductance = value / (2.0 * math.pi * corner)
            middle = f"shunt{arm}_{family}{index}"
            rows.append(f"rshunt{arm}_{family}{index} {tap} {middle} {number(IMPEDANCE**2 / value)}")
            rows.append(f"cshunt{arm}_{family}{index} {middle} 0 {number(inductance / IMPEDANCE**2)}")
        return rows

    def arm_node(arm, suffix):
        return f"arm{arm}_{suffix}"

    taps = [f"tap{index}" for index in range(1, sections + 1)]
    nodes = ["in"] + taps + ["out"]

    lines.append("* SERIES ARMS")
    for arm in range(sections + 1):
        fraction = 0.5 / sections if arm in (0, sections) else 1.0 / sections
        lines.extend(series_arm(arm, nodes[arm], nodes[arm + 1], fraction))
    lines.append("* SHUNT ARMS")
    for arm, tap in enumerate(taps, start=1):
        lines.extend(shunt_arm(arm, tap))
    lines.append(".ends")
    return lines


def channel_netlist(name, leg):
    return [
        f".subckt {name} inp inn outp outn",
        f"xlegp inp delayp {leg}",
        f"xlegn inn delayn {leg}",
        f"tdelayp delayp 0 outp 0 z0={number(IMPEDANCE)} td={number(DELAY)} rel=10",
        f"tdelayn delayn 0 outn 0 z0={number(IMPEDANCE)} td={number(DELAY)} rel=10",
        ".ends",
    ]


def main(path):
    lines = ["* Generated by channel/fit.py from the loss formula exp(-l(a sqrt(f) + b f)), do not edit",
             f"* a = {SKIN_COEFFICIENT:.6e} Np/sqrt(Hz), b = {DIELECTRIC_COEFFICIENT:.6e} Np/Hz"]
    check = np.logspace(7, math.log10(3.2e9), 200)
    for name, (length, ladder) in CHANNELS.items():
        design = fit(length, ladder)
        error = fit_error_db(design, length, check)
        loss = loss_db(REFERENCE_FREQUENCY, length)
        print(f"{name}: l = {length:.6f}, {loss:.2f} dB at 800 MHz, "
              f"worst fit error {np.max(np.abs(error)):.3f} dB, R_dc = {design['resistance_dc']:.3f} ohm")
        leg = f"{name}_leg"
        lines.append("")
        lines.append(f"* {name.upper().replace('_', ' ')}, l = {length:.6f}, {loss:.2f} dB at 800 MHz")
        lines.extend(leg_netlist(leg, design))
        lines.append("")
        lines.extend(channel_netlist(name, leg))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else pathlib.Path(__file__).with_name("channel.spice"))
