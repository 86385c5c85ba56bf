"""Barley-Quad behavioural model"""

import math
from dataclasses import dataclass

import numpy as np


@dataclass
class Inductor:
    """Equivalent inductance L_eq(f) = -1 / (2 pi f Im Y(f)) of the ind_q10 block run, against frequency."""

    frequencies: np.ndarray
    inductance: np.ndarray


@dataclass
class Tank:
    """Differential capacitance across one tank, from the qvco_core and lo_buffer block runs.

    vtune and varactor hold the tank capacitance at code 0 against VTUNE and bits what each
    band bit adds at the reference VTUNE, all with the tank ports driven by sines; buffer is one
    lo_buffer input. free_running is what the free-running core adds to the driven figure at the
    reference point (its tank common mode and rails move, which a driven port cannot show).
    """

    vtune: np.ndarray
    varactor: np.ndarray
    bits: tuple
    buffer: float
    free_running: float


@dataclass
class Parameters:
    inductor: Inductor
    tank: Tank
    corner: str = ""


def equivalent_inductance(frequencies, admittances):
    """L_eq from the inductor's admittance; its own loss and winding capacitance are folded in."""
    frequencies = np.asarray(frequencies, dtype=float)
    susceptance = np.asarray(admittances, dtype=complex).imag
    if frequencies.size < 2 or np.any(np.diff(frequencies) <= 0) or np.any(susceptance >= 0):
        raise ValueError("the inductor run must be inductive at increasing frequencies")
    return Inductor(frequencies, -1.0 / (2 * math.pi * frequencies * susceptance))


def tank_capacitance(tank, code, vtune):
    """C(code, VTUNE) = C_varactor(VTUNE) + set bits + free-running excess + two buffer inputs in series."""
    if not 0 <= code <= 15:
        raise ValueError(f"code {code} is outside 0 to 15")
    if not tank.vtune[0] <= vtune <= tank.vtune[-1]:
        raise ValueError(f"VTUNE {vtune} is outside the characterised {tank.vtune[0]} to {tank.vtune[-1]} V")
    capacitance = float(np.interp(vtune, tank.vtune, tank.varactor))
    capacitance += sum(bit for index, bit in enumerate(tank.bits) if (code >> index) & 1)
    return capacitance + tank.free_running + tank.buffer / 2.0


def frequency(parameters, code, vtune, iterations=20):
    """f = 1 / (2 pi sqrt(L_eq(f) C(code, VTUNE))), solved by fixed-point iteration."""
    capacitance = tank_capacitance(parameters.tank, code, vtune)
    inductor = parameters.inductor
    guess = float(np.mean(inductor.frequencies))
    for _ in range(iterations):
        if not inductor.frequencies[0] <= guess <= inductor.frequencies[-1]:
            raise ValueError(f"{guess / 1e9:.3f} GHz is outside the inductor run")
        inductance = float(np.interp(guess, inductor.frequencies, inductor.inductance))
        guess = 1.0 / (2 * math.pi * math.sqrt(inductance * capacitance))
    return guess
