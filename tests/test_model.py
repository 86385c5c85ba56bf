"""Model and command-bench measure tests"""

import math
import os

import numpy as np
import pytest

from model import model
from benches import circuit, spice, trim_bench, waveform
from benches.model_bench import capacitance

FREQUENCY = 2.44e9


def test_large_signal_capacitance_of_a_known_capacitor():
    print("I = C dV/dt reads back C, and a doubled current reads 2C")
    time = np.arange(0.0, 20e-9, 1e-12)
    omega = 2 * math.pi * FREQUENCY
    voltage = 0.9 * np.sin(omega * time)
    current = 600e-15 * 0.9 * omega * np.cos(omega * time) + 1e-3 * voltage
    assert capacitance(time, voltage, current, 5e-9, 20e-9) == pytest.approx(600e-15, rel=1e-3)
    assert capacitance(time, voltage, 2 * current, 5e-9, 20e-9) == pytest.approx(1200e-15, rel=1e-3)
    assert capacitance(time, voltage, -current, 5e-9, 20e-9) == pytest.approx(-600e-15, rel=1e-3)


def test_equivalent_inductance_of_a_series_inductor():
    print("a lossy inductor with winding capacitance gives L / (1 - w^2 L C) near resonance")
    frequencies = np.linspace(1.6e9, 3.6e9, 21)
    omega = 2 * math.pi * frequencies
    inductance, resistance, winding = 6.2e-9, 9.35, 25e-15
    admittance = 1 / (resistance + 1j * omega * inductance) + 1j * omega * winding
    inductor = model.equivalent_inductance(frequencies, admittance)
    expected = -1 / (omega * admittance.imag)
    assert np.allclose(inductor.inductance, expected)
    assert inductor.inductance[0] == pytest.approx(inductance, rel=0.05)
    with pytest.raises(ValueError):
        model.equivalent_inductance(frequencies, -admittance)
    with pytest.raises(ValueError):
        model.equivalent_inductance(frequencies[::-1], admittance[::-1])


def ideal_parameters(excess=0.0):
    frequencies = np.linspace(1.6e9, 3.6e9, 21)
    inductor = model.Inductor(frequencies, np.full(frequencies.size, 6.0e-9))
    tank = model.Tank(np.array([0.3, 1.5]), np.array([500e-15, 700e-15]), (10e-15, 20e-15, 40e-15, 80e-15), 4e-15, excess)
    return model.Parameters(inductor, tank)


def test_frequency_of_an_ideal_tank():
    print("f = 1 / (2 pi sqrt(L C)) with C from the code, VTUNE, buffers and excess")
    parameters = ideal_parameters()
    capacitance_value = 600e-15 + 10e-15 + 40e-15 + 2e-15
    expected = 1 / (2 * math.pi * math.sqrt(6.0e-9 * capacitance_value))
    assert model.frequency(parameters, 5, 0.9) == pytest.approx(expected, rel=1e-9)
    shifted = ideal_parameters(excess=60e-15)
    expected = 1 / (2 * math.pi * math.sqrt(6.0e-9 * (capacitance_value + 60e-15)))
    assert model.frequency(shifted, 5, 0.9) == pytest.approx(expected, rel=1e-9)


def test_model_rejects_points_outside_its_data():
    print("a code or VTUNE outside the characterised range must fail")
    parameters = ideal_parameters()
    with pytest.raises(ValueError):
        model.frequency(parameters, 16, 0.9)
    with pytest.raises(ValueError):
        model.frequency(parameters, 5, 1.6)


def test_window_frequency():
    print("mean cycle frequency over a window, and too few cycles fail")
    middles = np.arange(0.0, 40e-9, 1 / FREQUENCY)
    frequencies = np.full(middles.size, FREQUENCY)
    frequencies[middles > 30e-9] = 2 * FREQUENCY
    assert circuit.window_frequency(middles, frequencies, 10e-9, 20e-9) == pytest.approx(FREQUENCY)
    assert circuit.window_frequency(middles, frequencies, 32e-9, 40e-9) == pytest.approx(2 * FREQUENCY)
    with pytest.raises(waveform.MeasureError):
        circuit.window_frequency(middles, frequencies, 10e-9, 11e-9)


def tuning_curve(bump=0.0, noise=0.0):
    rng = np.random.default_rng(7)
    vtune = np.linspace(0.3, 1.5, 400)
    frequencies = 2.6e9 - 250e6 * (vtune - 0.3) / 1.2 + bump * np.exp(-((vtune - 0.4) / 0.05) ** 2)
    return vtune, frequencies + noise * rng.standard_normal(vtune.size)


def test_sign_changes_of_kvco():
    print("a falling curve has none; a bump at the low end has two; cycle noise adds none")
    assert trim_bench.sign_changes(*tuning_curve()) == 0
    assert trim_bench.sign_changes(*tuning_curve(noise=0.3e6)) == 0
    assert trim_bench.sign_changes(*tuning_curve(bump=20e6)) == 2


def test_header_temperature(tmp_path):
    print("the corner header's temperature is replaced, and a header without one fails")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n")
    text = spice.header_at(str(header), -40)
    assert ".temp -40" in text and ".temp 27" not in text
    header.write_text("* tt\n.param vdd=1.8\n")
    with pytest.raises(spice.SpiceError):
        spice.header_at(str(header), 85)


def test_environment_must_come_from_the_tool(monkeypatch):
    print("a command bench started by hand fails")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SpiceError):
        spice.environment()


def test_ngspice_error_fails(tmp_path):
    print("an ngspice deck with an error fails the run")
    deck = "bad deck\nR1 a 0 1k\n.control\nprint v(nonexistent)\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(str(tmp_path), "bad", deck)
    good = "good deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    assert "v(a) = 1" in spice.run(str(tmp_path), "good", good)


def test_whole_circuit_deck_takes_its_step(tmp_path, monkeypatch):
    print("the whole-circuit deck runs at 5 ps unless a bench gives its own step")
    monkeypatch.chdir(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    bits = circuit.bit_sources([(0.0, 8)])
    default = circuit.deck("title", "* header", str(netlist), bits, [(0.0, 0.9)], 40e-9)
    assert "\ntran 5e-12 4e-08\n" in default
    trim = circuit.deck("title", "* header", str(netlist), bits, [(0.0, 0.9)], 90e-9, trim_bench.STEP)
    assert "\ntran 6e-12 9e-08\n" in trim
