"""Coupling phase and well swing tests"""

import math

import numpy as np
import pytest

from benches import coupling, coupling_bench
from benches.waveform import MeasureError

FREQUENCY = 2.4e9
CYCLES = 8
OMEGA = 2.0 * math.pi * FREQUENCY
TIME = np.linspace(0.0, CYCLES / FREQUENCY, 64 * CYCLES + 1)
SPAN = (TIME[0], TIME[-1], CYCLES)


def wave(amplitude, phase_deg, order=1):
    return amplitude * np.cos(order * OMEGA * TIME + math.radians(phase_deg))


def pair_currents(linear, lag_deg, mixing=0.0, mixing_deg=0.0):
    """Currents of each replay case for an injection that lags the inverted drive (phase 180) by lag_deg.

    The mixing term turns the other way when the wells move, as the second harmonic of the
    back-gate transconductance makes it do.
    """
    shifts = {"recorded": 0.0, "held": None, "swapped": 180.0,
              "early": -coupling.SHIFT_DEG, "late": coupling.SHIFT_DEG}
    currents = {}
    for case, shift in shifts.items():
        if shift is None:
            currents[case] = np.zeros_like(TIME)
            continue
        currents[case] = wave(linear, 180.0 - lag_deg - shift) + wave(mixing, mixing_deg + shift)
    return currents


def measure(currents, drive=None):
    drive = wave(1.0, 0.0) if drive is None else drive
    well_p, well_n = wave(0.1, -60.0), wave(-0.1, -60.0)
    return coupling.coupling_phase(TIME, drive, well_p, well_n, currents, *SPAN)


def test_linear_injection_gives_its_own_lag():
    print("a linear injection 35 deg behind the inverted drive reads 35 deg by both definitions")
    figures = measure(pair_currents(200e-6, 35.0))
    assert figures["net_phase_deg"] == pytest.approx(35.0, abs=0.05)
    assert figures["shift_phase_deg"] == pytest.approx(35.0, abs=0.05)
    assert figures["shift_ua"] == pytest.approx(200.0, rel=1e-3)
    assert figures["selective_ua"] == pytest.approx(200.0, rel=1e-3)


def test_network_lag_and_well_share():
    print("wells 60 deg behind a 1 V drive with 0.2 V between them")
    figures = measure(pair_currents(200e-6, 35.0))
    assert figures["network_lag_deg"] == pytest.approx(60.0, abs=0.05)
    assert figures["well_share"] == pytest.approx(0.2, rel=1e-3)
    assert figures["channel_lead_deg"] == pytest.approx(60.0 - 35.0, abs=0.05)


def test_mixing_term_counts_against_the_lag():
    print("a mixing term turns the shift phase the other way from the net phase")
    linear, lag, mixing, mixing_deg = 200e-6, 60.0, 80e-6, 40.0
    figures = measure(pair_currents(linear, lag, mixing, mixing_deg))
    inverted = np.exp(1j * math.pi)
    first = linear * np.exp(1j * math.radians(180.0 - lag))
    second = mixing * np.exp(1j * math.radians(mixing_deg))
    expected_net = math.degrees(np.angle(inverted / (first + second)))
    expected_shift = math.degrees(np.angle(inverted / (first - second)))
    assert figures["net_phase_deg"] == pytest.approx(expected_net, abs=0.1)
    assert figures["shift_phase_deg"] == pytest.approx(expected_shift, abs=0.1)
    assert abs(figures["net_phase_deg"] - figures["shift_phase_deg"]) > 20.0


def test_swapped_cases_change_the_answer():
    print("recorded and swapped cases, or early and late, given the wrong way round read 180 deg away")
    currents = pair_currents(200e-6, 35.0)
    currents["recorded"], currents["swapped"] = currents["swapped"], currents["recorded"]
    assert abs(abs(measure(currents)["net_phase_deg"]) - 145.0) < 0.1
    currents = pair_currents(200e-6, 35.0)
    currents["early"], currents["late"] = currents["late"], currents["early"]
    assert abs(abs(measure(currents)["shift_phase_deg"]) - 145.0) < 0.1


def test_inverted_drive_is_caught():
    print("a drive of the other sign reads the lag 180 deg away")
    figures = measure(pair_currents(200e-6, 35.0), drive=wave(-1.0, 0.0))
    assert abs(figures["net_phase_deg"] - 35.0) > 170.0


def test_mode_common_part():
    print("a current that does not follow the sense is mode-common")
    currents = pair_currents(200e-6, 35.0)
    for case in ("recorded", "swapped", "early", "late"):
        currents[case] = currents[case] + wave(50e-6, 10.0)
    figures = measure(currents)
    assert figures["common_ua"] == pytest.approx(50.0, rel=1e-3)
    assert figures["net_phase_deg"] == pytest.approx(35.0, abs=0.05)


def test_missing_case_fails():
    print("a replay without its late case fails")
    currents = pair_currents(200e-6, 35.0)
    del currents["late"]
    with pytest.raises(MeasureError):
        measure(currents)


def test_garbled_current_fails():
    print("a non-finite or short current fails")
    currents = pair_currents(200e-6, 35.0)
    currents["recorded"][10] = np.nan
    with pytest.raises(MeasureError):
        measure(currents)
    currents = pair_currents(200e-6, 35.0)
    currents["swapped"] = currents["swapped"][:-3]
    with pytest.raises(MeasureError):
        measure(currents)


def test_no_coupling_fails():
    print("a pair that does not respond to its wells has no phase")
    currents = {case: np.zeros_like(TIME) for case in coupling.CASES}
    with pytest.raises(MeasureError):
        measure(currents)


def test_well_swing_harmonics():
    print("a well of 0.2 V at f and 0.05 V at 2f on 1.7 V")
    well = 1.7 + wave(0.2, 0.0) + wave(0.05, 0.0, order=2)
    fall, first, second = coupling.well_swing(TIME, well, *SPAN)
    assert first == pytest.approx(0.2, rel=1e-3)
    assert second == pytest.approx(0.05, rel=1e-3)
    # the cosine pair has its deepest point at half a period, 0.2 below and 0.05 above the mean
    assert fall == pytest.approx(0.15, abs=2e-3)


def test_replay_window_needs_cycles():
    print("a window with too few cycles fails")
    tank = wave(1.0, 0.0)
    first, last = coupling.replay_window(TIME, tank, 0.0, TIME[-1], 4)
    assert (last - first) * FREQUENCY == pytest.approx(4.0, rel=1e-3)
    with pytest.raises(MeasureError):
        coupling.replay_window(TIME, tank, 0.0, TIME[-1], CYCLES + 2)


def test_resample_outside_record_fails():
    print("a replay window beyond the record fails")
    with pytest.raises(MeasureError):
        coupling.resample(TIME, wave(1.0, 0.0), TIME[0], TIME[-1] + 1e-12, 1e-12)


def test_well_levels():
    print("the DC forward bias follows the process and the 85 C clamp")
    assert coupling_bench.forward_bias("tt", 27) == pytest.approx(0.10)
    assert coupling_bench.forward_bias("ss", -40) == pytest.approx(0.30)
    assert coupling_bench.forward_bias("ss", 85) == pytest.approx(0.08)
    assert coupling_bench.forward_bias("ff", 85) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        coupling_bench.forward_bias("nokit", 27)
    with pytest.raises(MeasureError):
        coupling_bench.forward_bias("tt", float("nan"))


def test_tank_lag_reads_the_sense():
    print("tank Q a quarter period behind tank I reads +90, ahead of it -90")
    waves = {"time": TIME, "v(ip)": wave(0.5, 0.0), "v(in)": wave(-0.5, 0.0)}
    waves["v(qp)"], waves["v(qn)"] = wave(0.5, -90.0), wave(-0.5, -90.0)
    assert coupling_bench.tank_lag(waves, TIME[0], TIME[-1])[0] == pytest.approx(90.0, abs=0.05)
    waves["v(qp)"], waves["v(qn)"] = wave(0.5, 90.0), wave(-0.5, 90.0)
    assert coupling_bench.tank_lag(waves, TIME[0], TIME[-1])[0] == pytest.approx(-90.0, abs=0.05)



def test_feeding_current_is_the_part_in_phase_with_the_tank():
    print("a pair feeding 2 mA in phase and 1 mA in quadrature into a 1.5 V tank reads 2 mA")
    feeding, amplitude = coupling.feeding_current(TIME, wave(1.5, 20.0), wave(2e-3, 20.0) + wave(1e-3, 110.0), *SPAN)
    assert feeding == pytest.approx(2e-3, rel=1e-3)
    assert amplitude == pytest.approx(1.5, rel=1e-3)


def test_feeding_current_fails_on_a_pair_that_takes_power():
    print("a pair current against its tank voltage, or a garbled current, fails")
    with pytest.raises(MeasureError):
        coupling.feeding_current(TIME, wave(1.5, 20.0), wave(-2e-3, 20.0), *SPAN)
    core = wave(2e-3, 20.0)
    core[5] = np.inf
    with pytest.raises(MeasureError):
        coupling.feeding_current(TIME, wave(1.5, 20.0), core, *SPAN)
    with pytest.raises(MeasureError):
        coupling.feeding_current(TIME, wave(1.5, 20.0)[:-1], wave(2e-3, 20.0), *SPAN)


def test_tank_quality_known_answer():
    print("1.5 V on 2 mA is 750 Ohm, which with 6.2 nH at 2.4 GHz is a Q of 8.02")
    quality = coupling.tank_quality(1.5, 2e-3, FREQUENCY, 6.2e-9)
    assert quality == pytest.approx(750.0 / (OMEGA * 6.2e-9), rel=1e-6)
    assert 7.9 < quality < 8.1
    with pytest.raises(MeasureError):
        coupling.tank_quality(1.5, 0.0, FREQUENCY, 6.2e-9)
    with pytest.raises(MeasureError):
        coupling.tank_quality(float("nan"), 2e-3, FREQUENCY, 6.2e-9)


def lock_case(tau, detune, lag=90.0):
    """Lags and frequencies of a pair whose phase difference has time constant tau, tank I slowed by detune."""
    turn = detune * OMEGA * tau
    return lag, lag - math.degrees(turn), FREQUENCY, FREQUENCY * (1.0 - detune / 2.0)


def test_lock_figures_known_answer():
    print("a 740 ppm detune that turns the lag by 740e-6 w0 5 ns reads tau 5 ns and a 1.33 % lock range")
    figures = coupling.lock_figures(*lock_case(5e-9, 740e-6), 90.0, 8.0)
    assert figures["tau_lock_s"] == pytest.approx(5e-9, rel=1e-3)
    assert figures["detune"] == pytest.approx(740e-6, rel=1e-3)
    assert figures["lock_range"] == pytest.approx(1.0 / (OMEGA * 5e-9), rel=1e-3)
    print("with a Q of 8 at 90 deg that is m = 16 / (w0 5 ns), 0.212")
    assert figures["ratio"] == pytest.approx(16.0 / (OMEGA * 5e-9), rel=1e-3)
    print("and at 30 deg of net phase m doubles")
    weak = coupling.lock_figures(*lock_case(5e-9, 740e-6), 30.0, 8.0)
    assert weak["ratio"] == pytest.approx(2.0 * figures["ratio"], rel=1e-3)


def test_lock_figures_fail_on_the_wrong_turn():
    print("a detune that raises the lag or the frequency, a Q-leading phase or a missing figure fails")
    lag, detuned_lag, frequency, detuned_frequency = lock_case(5e-9, 740e-6)
    with pytest.raises(MeasureError):
        coupling.lock_figures(detuned_lag, lag, frequency, detuned_frequency, 90.0, 8.0)
    with pytest.raises(MeasureError):
        coupling.lock_figures(lag, detuned_lag, detuned_frequency, frequency, 90.0, 8.0)
    with pytest.raises(MeasureError):
        coupling.lock_figures(lag, detuned_lag, frequency, detuned_frequency, -90.0, 8.0)
    with pytest.raises(MeasureError):
        coupling.lock_figures(lag, float("nan"), frequency, detuned_frequency, 90.0, 8.0)
