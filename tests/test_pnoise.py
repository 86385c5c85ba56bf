"""Tests of the phase-noise estimator"""

import bisect
import math
import os

import numpy as np
import pytest

from model import pnoise
from benches import pnoise_bench
from model.pnoise import EstimateError

KT = 1.380649e-23 * 300.15
CASES = os.path.join(os.path.dirname(__file__), "cases")
BANDS = pnoise.HARMONICS + 1

# ideal tank: 1 GHz, Q near 12.6, a tanh negative conductance of twice the tank loss
TANK_C = 1e-12
TANK_L = 1.0 / ((2 * math.pi * 1e9) ** 2 * TANK_C)
TANK_R = 2e3
TANK_GM = 2.0 / TANK_R
TANK_LIMIT = 0.2


def closed_form(amplitude, offset=1e6):
    """kT / (R C^2 A^2 dw^2): a sinusoidal ISF (Gamma_rms^2 = 1/2), qmax = C A and 4kT/R of noise."""
    return KT / (TANK_R * TANK_C ** 2 * amplitude ** 2 * (2 * math.pi * offset) ** 2)


def simulate_tank(impulses, width, stop, step=5e-12):
    """RK4 run of the ideal tank from a small start, with triangular charge impulses."""
    centres = [item.time for item in impulses]
    half = 0.5 * width

    def injected(t):
        index = bisect.bisect_left(centres, t)
        for near in (index - 1, index):
            if 0 <= near < len(centres) and abs(t - centres[near]) < half:
                return 2 * impulses[near].charge / width * (1 - abs(t - centres[near]) / half)
        return 0.0

    def slope(t, v, current):
        drive = TANK_GM * TANK_LIMIT * math.tanh(v / TANK_LIMIT)
        return (injected(t) + drive - v / TANK_R - current) / TANK_C, v / TANK_L

    count = int(round(stop / step))
    time = np.arange(count + 1) * step
    voltage = np.zeros(count + 1)
    v, current = 0.01, 0.0
    voltage[0] = v
    for n in range(count):
        t = time[n]
        k1 = slope(t, v, current)
        k2 = slope(t + step / 2, v + step / 2 * k1[0], current + step / 2 * k1[1])
        k3 = slope(t + step / 2, v + step / 2 * k2[0], current + step / 2 * k2[1])
        k4 = slope(t + step, v + step * k3[0], current + step * k3[1])
        v += step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        current += step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        voltage[n + 1] = v
    return {"time": time, "tank": voltage}


def tank_schedule(reference, first=50e-9, spacing=4e-9, settle=10e-9):
    period, found = pnoise.check_settled(reference["time"], {"tank": reference["tank"]}, first - settle, first)
    peak = pnoise.peak_voltage(reference["time"], reference["tank"], found["tank"].edges)
    schedule = pnoise_bench.make_schedule(found["tank"].edges, period, ["tank"], {"tank": TANK_C}, {"tank": peak},
                                          first, spacing, settle)
    return schedule, peak, period


def white_spectra(ports, frequency, density, offset=1e6):
    frequencies = np.array([offset] + [h * frequency for h in range(1, BANDS)])
    return pnoise.Spectra(list(ports), frequencies, {"r.tank": np.full((BANDS, 1, 1), density)})


@pytest.fixture(scope="module")
def tank_runs():
    reference = simulate_tank([], 1e-12, 120e-9)
    schedule, peak, _ = tank_schedule(reference)
    perturbed = simulate_tank(schedule.impulses, schedule.width, 120e-9)
    return reference, perturbed, schedule, peak


# ideal tank, known answer

def test_tank_isf_is_the_cosine_from_the_rising_crossing(tank_runs):
    reference, perturbed, schedule, peak = tank_runs
    frequency, isfs = pnoise.measure_isf(reference, perturbed, schedule, [("tank", None)], {"tank": TANK_C}, 2.5e-9, 0.2e-9)
    isf = isfs[0]
    assert frequency == pytest.approx(1e9, rel=0.01, abs=0)
    assert isf.peak == pytest.approx(peak, rel=1e-9, abs=0)
    assert isf.qmax == pytest.approx(TANK_C * peak, rel=1e-9, abs=0)
    assert np.max(np.abs(isf.gamma - np.cos(isf.phases))) < 0.05
    assert isf.rms == pytest.approx(1 / math.sqrt(2), rel=0.02, abs=0)
    assert abs(isf.dc) < 0.02


def test_tank_phase_noise_meets_the_closed_form(tank_runs):
    reference, perturbed, schedule, peak = tank_runs
    frequency, _ = pnoise.measure_isf(reference, perturbed, schedule, [("tank", None)], {"tank": TANK_C}, 2.5e-9, 0.2e-9)
    spectra = white_spectra(["tank"], frequency, 4 * KT / TANK_R)
    result = pnoise.estimate(reference, perturbed, schedule, [("tank", None)], {"tank": TANK_C}, spectra, window=2.5e-9)
    assert result.l_dbc == pytest.approx(10 * math.log10(closed_form(peak)), abs=0.3)


def test_tank_qmax_twice_as_large_doubles_gamma(tank_runs):
    reference, perturbed, schedule, _ = tank_runs
    _, right = pnoise.measure_isf(reference, perturbed, schedule, [("tank", None)], {"tank": TANK_C}, 2.5e-9, 0.2e-9)
    _, doubled = pnoise.measure_isf(reference, perturbed, schedule, [("tank", None)], {"tank": 2 * TANK_C}, 2.5e-9, 0.2e-9)
    assert doubled[0].rms == pytest.approx(2 * right[0].rms, rel=1e-9, abs=0)
    assert abs(doubled[0].rms - 1 / math.sqrt(2)) > 0.5


def test_tank_negated_charges_swap_the_sign(tank_runs):
    reference, perturbed, schedule, _ = tank_runs
    _, isfs = pnoise.measure_isf(reference, perturbed, schedule, [("tank", None)], {"tank": TANK_C}, 2.5e-9, 0.2e-9)
    correlation = np.mean(isfs[0].gamma * np.cos(isfs[0].phases))
    assert correlation > 0.45
    negated = pnoise.Schedule([pnoise.Impulse(item.node, item.time, -item.charge) for item in schedule.impulses],
                              schedule.width, schedule.spacing, schedule.settle_start, schedule.end)
    _, flipped = pnoise.measure_isf(reference, perturbed, negated, [("tank", None)], {"tank": TANK_C}, 2.5e-9, 0.2e-9)
    assert np.mean(flipped[0].gamma * np.cos(flipped[0].phases)) == pytest.approx(-correlation, rel=1e-9, abs=0)


def test_mirrored_node_is_half_a_period_later(tank_runs):
    print("a mirrored node of the tank: same rms, odd harmonics negated, a missing source fails")
    reference, perturbed, schedule, _ = tank_runs
    opposite = {**reference, "opposite": -reference["tank"]}
    _, isfs = pnoise.measure_isf(opposite, perturbed, schedule, [("tank", None)], {"tank": TANK_C, "opposite": TANK_C},
                                 2.5e-9, 0.2e-9, {"opposite": "tank"})
    measured, mirrored = isfs
    assert mirrored.node == "opposite"
    assert mirrored.rms == pytest.approx(measured.rms, rel=1e-6)
    assert mirrored.coefficients[1] == pytest.approx(-measured.coefficients[1], rel=1e-6)
    assert mirrored.coefficients[2] == pytest.approx(measured.coefficients[2], rel=1e-6, abs=1e-9)
    _, doubled = pnoise.measure_isf(opposite, perturbed, schedule, [("tank", None)], {"tank": TANK_C, "opposite": 2 * TANK_C},
                                    2.5e-9, 0.2e-9, {"opposite": "tank"})
    assert abs(doubled[1].coefficients[1]) == pytest.approx(2 * abs(measured.coefficients[1]), rel=1e-6)
    with pytest.raises(EstimateError):
        pnoise.measure_isf(opposite, perturbed, schedule, [("tank", None)], {"tank": TANK_C, "opposite": TANK_C},
                           2.5e-9, 0.2e-9, {"opposite": "absent"})


def test_unsettled_run_fails(tank_runs):
    reference, perturbed, schedule, _ = tank_runs
    early = pnoise.Schedule(schedule.impulses, schedule.width, schedule.spacing, 5e-9, schedule.end)
    with pytest.raises(EstimateError, match="not settled|does not oscillate"):
        pnoise.measure_isf(reference, perturbed, early, [("tank", None)], {"tank": TANK_C}, 2.5e-9, 0.2e-9)


def test_cut_short_run_fails(tank_runs):
    reference, perturbed, schedule, _ = tank_runs
    cut = {name: value[: len(value) * 9 // 10] for name, value in perturbed.items()}
    with pytest.raises(EstimateError, match="cut short"):
        pnoise.measure_isf(reference, cut, schedule, [("tank", None)], {"tank": TANK_C}, 2.5e-9, 0.2e-9)


def test_missing_node_fails(tank_runs):
    reference, perturbed, schedule, _ = tank_runs
    with pytest.raises(EstimateError, match="node"):
        pnoise.measure_isf(reference, perturbed, schedule, [("tank", None)], {"tank": TANK_C, "other": TANK_C}, 2.5e-9, 0.2e-9)


# pieces

def test_phase_track_sign_follows_the_lead():
    time = np.linspace(0, 20e-9, 20001)
    reference = np.sin(2 * math.pi * 1e9 * time)
    for lead in (0.05, -0.05):
        perturbed = np.sin(2 * math.pi * 1e9 * time + lead)
        times, phases = pnoise.phase_track((time, reference), (time, perturbed), 0.0, 1e-9, 2e-9, 18e-9)
        assert np.allclose(phases, lead, atol=1e-5)


def test_injection_phase_counts_from_rising_crossing():
    time = np.linspace(0, 10e-9, 100001)
    value = np.sin(2 * math.pi * 1e9 * time)
    phases = pnoise.injection_phases(time, value, 0.0, [5.25e-9, 6.5e-9, 7.75e-9])
    assert np.allclose(phases, [math.pi / 2, math.pi, 3 * math.pi / 2], atol=1e-4)


def test_peak_voltage_is_half_the_peak_to_peak():
    time = np.linspace(0, 10e-9, 100001)
    value = 0.9 + 0.6 * np.sin(2 * math.pi * 1e9 * time)
    edges = pnoise.crossings(time, value, 0.9, True)
    assert pnoise.peak_voltage(time, value, edges) == pytest.approx(0.6, rel=1e-4, abs=0)


def test_driving_point_capacitance_of_a_parallel_tank():
    frequencies = np.array([4e9, 6e9, 8e9])
    omega = 2 * math.pi * frequencies
    impedance = 1 / (1 / TANK_R + 1j * omega * TANK_C + 1 / (1j * omega * TANK_L))
    assert pnoise.driving_point_capacitance(frequencies, impedance) == pytest.approx(TANK_C, rel=1e-9, abs=0)
    with pytest.raises(EstimateError):
        pnoise.driving_point_capacitance(frequencies, 1 / (1 / (1j * omega * TANK_L)))


def test_isf_coefficients_match_a_known_series():
    phases = 2 * math.pi * np.arange(16) / 16 + 0.01 * np.sin(np.arange(16))
    gamma = 0.3 + np.cos(phases) + 0.2 * np.sin(3 * phases)
    coefficients = pnoise.isf_coefficients(phases, gamma)
    assert coefficients[0] == pytest.approx(0.3, rel=1e-9, abs=0)
    assert coefficients[1] == pytest.approx(0.5, rel=1e-9, abs=0)
    assert coefficients[3] == pytest.approx(-0.1j, rel=1e-9, abs=0)
    assert pnoise.isf_rms(coefficients) == pytest.approx(math.sqrt(0.09 + 0.5 + 0.02), rel=1e-9, abs=0)
    with pytest.raises(EstimateError):
        pnoise.isf_coefficients(phases[:12], gamma[:12])


def isf(node, coefficients, qmax=1e-12):
    return pnoise.NodeISF(node, np.zeros(16), np.zeros(16), qmax, 1.0, np.asarray(coefficients, complex))


def test_phase_noise_of_white_noise_on_one_node():
    coefficients = np.zeros(BANDS, complex)
    coefficients[1] = 0.5
    spectra = white_spectra(["tank"], 1e9, 1e-23)
    result = pnoise.phase_noise([isf("tank", coefficients)], spectra, 1e6, 1e9)
    expected = 0.5 * 1e-23 / (2 * 1e-24 * (2 * math.pi * 1e6) ** 2)
    assert result["r.tank"] == pytest.approx(expected, rel=1e-9, abs=0)


def test_phase_noise_of_a_source_between_two_nodes_adds_coherently():
    plus = np.zeros(BANDS, complex)
    plus[1] = 0.5
    nodes = [isf("p", plus), isf("n", -plus)]
    frequencies = np.array([1e6] + [h * 1e9 for h in range(1, BANDS)])
    density = 1e-23
    across = np.tile(density * np.array([[1.0, -1.0], [-1.0, 1.0]]), (BANDS, 1, 1))
    alone = np.tile(density * np.array([[1.0, 0.0], [0.0, 0.0]]), (BANDS, 1, 1))
    common = np.tile(density * np.array([[1.0, 1.0], [1.0, 1.0]]), (BANDS, 1, 1))
    spectra = pnoise.Spectra(["p", "n"], frequencies, {"across": across, "alone": alone, "common": common})
    result = pnoise.phase_noise(nodes, spectra, 1e6, 1e9)
    assert result["across"] == pytest.approx(4 * result["alone"], rel=1e-9, abs=0)
    assert result["common"] == pytest.approx(0, abs=1e-12 * result["alone"])


def test_flicker_enters_through_the_dc_term():
    coefficients = np.zeros(BANDS, complex)
    coefficients[0] = 0.1
    frequencies = np.array([1e6] + [h * 1e9 for h in range(1, BANDS)])
    cross = np.zeros((BANDS, 1, 1))
    cross[0] = 1e-20
    spectra = pnoise.Spectra(["tank"], frequencies, {"flicker": cross})
    result = pnoise.phase_noise([isf("tank", coefficients)], spectra, 1e6, 1e9)
    assert result["flicker"] == pytest.approx(0.01 * 1e-20 / (2 * 1e-24 * (2 * math.pi * 1e6) ** 2), rel=1e-9, abs=0)


def test_phase_noise_rejects_spectra_off_the_harmonics():
    with pytest.raises(EstimateError, match="harmonics"):
        pnoise.phase_noise([isf("tank", np.ones(BANDS))], white_spectra(["tank"], 1.1e9, 1e-23), 1e6, 1e9)


def test_group_shares_follow_the_values_in_both_orders():
    groups = ["large", "small"]
    for contributions in ({"a": 3.0, "b": 1.0}, {"b": 1.0, "a": 3.0}):
        shares = pnoise.group_shares(contributions, {"a": "large", "b": "small"}.get, groups)
        assert shares == pytest.approx({"large": 75.0, "small": 25.0}, rel=1e-9, abs=0)
    with pytest.raises(EstimateError):
        pnoise.group_shares({"a": 1.0}, lambda device: "unlisted", groups)


def test_check_settled_names_the_worst_signal_in_both_orders():
    time = np.linspace(0, 40e-9, 40001)
    steady = np.sin(2 * math.pi * 1e9 * time)
    growing = (1 + time / 40e-9) * np.sin(2 * math.pi * 1e9 * time)
    for signals in ({"steady": steady, "growing": growing}, {"growing": growing, "steady": steady}):
        with pytest.raises(EstimateError, match="growing has not settled"):
            pnoise.check_settled(time, signals, 10e-9, 30e-9)
    period, _ = pnoise.check_settled(time, {"one": steady, "two": -steady}, 10e-9, 30e-9)
    assert period == pytest.approx(1e-9, rel=1e-6, abs=0)
    with pytest.raises(EstimateError, match="does not oscillate"):
        pnoise.check_settled(time, {"one": steady, "quiet": 0.001 * steady}, 10e-9, 30e-9)


def test_settle_time_follows_the_slowest_node_in_both_orders():
    time = np.linspace(0, 200e-9, 400001)
    wave = np.sin(2 * math.pi * 1e9 * time)
    quick = 1.0 + 0.1 * np.exp(-time / 5e-9)
    slow = 1.5 + 0.1 * np.exp(-time / 20e-9)
    for nodes in ({"quick": quick, "slow": slow}, {"slow": slow, "quick": quick}):
        settled, cause = pnoise.settle_time(time, {"wave": wave}, nodes, 200e-9)
        assert cause == "slow"
        assert settled == pytest.approx(20e-9 * math.log(0.1 / 5e-3), abs=1.5e-9)
    drifting = 1.5 + 0.1 * time / 200e-9
    with pytest.raises(EstimateError, match="still moves"):
        pnoise.settle_time(time, {"wave": wave}, {"drifting": drifting}, 200e-9)


def test_settle_time_averages_cycle_jitter_but_not_a_drift():
    rng = np.random.default_rng(7)
    time = np.linspace(0, 200e-9, 2000001)
    jitter = 1e-9 + 1.5e-13 * rng.standard_normal(200)
    edges = np.concatenate(([0.0], np.cumsum(jitter)))
    phase = np.interp(time, edges, 2 * math.pi * np.arange(edges.size))
    settled, _ = pnoise.settle_time(time, {"wave": np.sin(phase)}, {}, 195e-9)
    assert settled < 20e-9
    chirp = np.sin(2 * math.pi * 1e9 * time * (1 - 1e-2 * time / 200e-9))
    with pytest.raises(EstimateError, match="period still moves"):
        pnoise.settle_time(time, {"wave": chirp}, {}, 200e-9)


def test_quadrature_lag_in_both_orders():
    time = np.linspace(0, 20e-9, 200001)
    i = np.sin(2 * math.pi * 1e9 * time)
    q = np.sin(2 * math.pi * 1e9 * time - math.pi / 2)
    assert pnoise.quadrature_lag(time, i, q, 2e-9, 18e-9) == pytest.approx(90, abs=0.1)
    assert pnoise.quadrature_lag(time, q, i, 2e-9, 18e-9) == pytest.approx(270, abs=0.1)


# files

def write_raw(path, names, columns, binary, is_complex=False, points=None):
    columns = [np.asarray(column) for column in columns]
    count = len(columns[0]) if points is None else points
    head = ["Title: test", "Date: none", "Plotname: Test Plot", f"Flags: {'complex' if is_complex else 'real'}",
            f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(head) + "\nBinary:\n").encode())
            data = np.column_stack(columns)
            if is_complex:
                data = np.stack([data.real, data.imag], axis=-1)
            handle.write(data.astype("<f8").tobytes())
        else:
            lines = head + ["Values:"]
            for point in range(len(columns[0])):
                for index, column in enumerate(columns):
                    value = column[point]
                    text = f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}"
                    lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
                lines.append("")
            handle.write(("\n".join(lines) + "\n").encode())


@pytest.mark.parametrize("binary", [False, True])
def test_raw_files_read_back(tmp_path, binary):
    path = tmp_path / "wave.raw"
    time = np.linspace(0, 1e-9, 11)
    write_raw(path, ["time", "v(a)"], [time, np.cos(time * 1e9)], binary)
    waves = pnoise.read_waveforms(str(path), ["a"])
    assert np.allclose(waves["a"], np.cos(time * 1e9))
    path = tmp_path / "z.raw"
    write_raw(path, ["frequency", "v(a)"], [np.array([1e9, 2e9]), np.array([1 + 2j, 3 - 4j])], binary, True)
    assert np.allclose(pnoise.read_plot(str(path)).vector("a"), [1 + 2j, 3 - 4j])


def test_truncated_binary_raw_fails(tmp_path):
    path = tmp_path / "wave.raw"
    write_raw(path, ["time", "v(a)"], [np.arange(10.0), np.arange(10.0)], True, points=12)
    with pytest.raises(EstimateError, match="truncated"):
        pnoise.read_plot(str(path))


def test_garbled_ascii_raw_fails(tmp_path):
    path = tmp_path / "wave.raw"
    write_raw(path, ["time", "v(a)"], [np.arange(4.0), np.arange(4.0)], False)
    text = path.read_text().replace("2.000000000000000e+00", "2.0000x0", 1)
    path.write_text(text)
    with pytest.raises(EstimateError, match="garbled"):
        pnoise.read_plot(str(path))


def test_truncated_ascii_raw_fails(tmp_path):
    path = tmp_path / "wave.raw"
    write_raw(path, ["time", "v(a)"], [np.arange(4.0), np.arange(4.0)], False, points=6)
    with pytest.raises(EstimateError, match="truncated"):
        pnoise.read_plot(str(path))


def test_missing_file_and_missing_node_fail(tmp_path):
    with pytest.raises(EstimateError, match="cannot read"):
        pnoise.read_plot(str(tmp_path / "absent.raw"))
    path = tmp_path / "wave.raw"
    write_raw(path, ["time", "v(a)"], [np.arange(4.0), np.arange(4.0)], True)
    with pytest.raises(EstimateError, match="no vector b"):
        pnoise.read_waveforms(str(path), ["a", "b"])


def write_noise_set(folder, ports, frequency, densities, offset=1e6, sense=1e-3, skip=None):
    """Noise raw files of port_labels for devices given as {device: [port currents]} (white, real)."""
    for label in pnoise.port_labels(len(ports)):
        parts = [int(part) for part in label.split("-")]
        for band, frequencies in (("lf", [offset]), ("hf", [h * frequency for h in range(1, BANDS)])):
            names, columns = ["frequency", "inoise_spectrum"], [np.array(frequencies), np.ones(len(frequencies))]
            whole = np.zeros(len(frequencies))
            for device, currents in densities.items():
                if (device, label) == skip:
                    continue
                current = currents[parts[0]] - (currents[parts[1]] if len(parts) > 1 else 0.0)
                density = np.full(len(frequencies), (abs(current) * sense) ** 2)
                names += [f"onoise_{device}", f"onoise_{device}_thermal"]
                columns += [np.sqrt(density), np.sqrt(density)]
                whole += density
            names.append("onoise_spectrum")
            columns.append(np.sqrt(whole))
            write_raw(pnoise.spectra_file(folder, label, band), names, columns, band == "hf")


def test_spectra_give_the_cross_terms(tmp_path):
    ports = ["p", "n", "w"]
    write_noise_set(str(tmp_path), ports, 1e9, {"r.across": [1e-12, -1e-12, 0.0], "r.well": [0.0, 0.0, 2e-12]})
    spectra = pnoise.read_spectra(str(tmp_path), ports, 1e6, 1e9, 1e-3)
    assert np.allclose(spectra.cross["r.across"][3], 1e-24 * np.array([[1, -1, 0], [-1, 1, 0], [0, 0, 0]]), atol=1e-30)
    assert np.allclose(spectra.cross["r.well"][0], np.diag([0, 0, 4e-24]), atol=1e-30)


def test_missing_spectrum_fails(tmp_path):
    ports = ["p", "n"]
    write_noise_set(str(tmp_path), ports, 1e9, {"r.one": [1e-12, 0.0], "r.two": [0.0, 1e-12]}, skip=("r.two", "0-1"))
    with pytest.raises(EstimateError, match="no spectrum for r.two"):
        pnoise.read_spectra(str(tmp_path), ports, 1e6, 1e9, 1e-3)
    os.remove(pnoise.spectra_file(str(tmp_path), "1", "hf"))
    with pytest.raises(EstimateError, match="cannot read"):
        pnoise.read_spectra(str(tmp_path), ports, 1e6, 1e9, 1e-3)


def test_spectra_whose_devices_do_not_add_up_fail(tmp_path):
    ports = ["p"]
    write_noise_set(str(tmp_path), ports, 1e9, {"r.one": [1e-12]})
    path = pnoise.spectra_file(str(tmp_path), "0", "lf")
    write_raw(path, ["frequency", "onoise_r.one", "onoise_r.one_thermal", "onoise_spectrum"],
              [np.array([1e6]), np.array([1e-15]), np.array([1e-15]), np.array([2e-15])], False)
    with pytest.raises(EstimateError, match="add up"):
        pnoise.read_spectra(str(tmp_path), ports, 1e6, 1e9, 1e-3)


def test_garbled_schedule_fails(tmp_path):
    path = tmp_path / "schedule.json"
    path.write_text('{"width": 1e-11, "spacing": 5e-9, "impulses": [["a", 1e-8')
    with pytest.raises(EstimateError, match="garbled"):
        pnoise.read_schedule(str(path))


# bench pieces

def test_source_groups_follow_the_hierarchy():
    with open(os.path.join(CASES, "groups.spice")) as handle:
        cells = pnoise_bench.parse_cells(handle.read())
    group_of = pnoise_bench.grouper(cells, {"xdut": "barley_quad"})
    expected = {
        "m.xdut.xcore.xci.xmn1.msky130_fd_pr__nfet_01v8_lvt": "nmos_pairs",
        "m.xdut.xcore.xcq.xmp2.msky130_fd_pr__pfet_01v8": "pmos_pairs",
        "r.xdut.xli.r1": "tank_loss",
        "r.xdut.xcore.xrwi1.rbody": "well_network",
        "m.xdut.xcore.xhi.msky130_fd_pr__pfet_01v8": "switched_rails",
        "m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8": "vwell",
        "m.xdut.xcore.xvi.xmp.msky130_fd_pr__pfet_01v8": "varactors",
        "r.xdut.xoip.xrf.rhead": "buffers",
        "r.xtop": "other",
    }
    for device, group in expected.items():
        assert group_of(device) == group, device


def test_impulse_sources_carry_the_scheduled_charge():
    schedule = pnoise.Schedule([pnoise.Impulse("a", 10e-9, 2e-15), pnoise.Impulse("b", 15e-9, -1e-15),
                                pnoise.Impulse("a", 20e-9, -2e-15)], 20e-12, 5e-9, 5e-9, 25e-9)
    lines = pnoise_bench.impulse_sources(schedule, ["a", "b"])
    assert len(lines) == 2 and lines[0].startswith("IPULSE0 0 a PWL(0 0 ")
    values = [float(word) for word in lines[0].split("PWL(")[1].rstrip(")").split()]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    early = times < 15e-9
    charge = float(np.sum(0.5 * (currents[early][1:] + currents[early][:-1]) * np.diff(times[early])))
    assert charge == pytest.approx(2e-15, rel=1e-6, abs=0)


# ngspice, small tank

def tank_lines(node):
    """The ideal tank at node, with a tanh negative conductance (noiseless) and a small start kick."""
    return [f"L{node} {node} 0 {TANK_L}", f"C{node} {node} 0 {TANK_C}", f"R{node} {node} 0 {TANK_R}",
            f"B{node} {node} 0 I=-{TANK_GM}*{TANK_LIMIT}*tanh(v({node})/{TANK_LIMIT})",
            f"IKICK{node} 0 {node} PWL(0 0 0.1n 10u 0.2n 0)"]


def run_tank(folder, name, lines):
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write("\n".join([f"Phase-noise estimator test tank, {name}"] + lines + [".end", ""]))
    pnoise_bench.run_ngspice(os.path.join(folder, f"{name}.sp"), os.path.join(folder, f"{name}.log"), [f"{name}.raw"])


def test_ngspice_tank_end_to_end(tmp_path):
    folder = str(tmp_path)
    pnoise_bench.write_spiceinit(folder)

    # pilot run to the first impulse
    run_tank(folder, "pilot", tank_lines("tank") + [".control", "set filetype=binary", "tran 2p 50n 30n 2p", "write pilot.raw v(tank)", ".endc"])
    pilot = pnoise.read_waveforms(os.path.join(folder, "pilot.raw"), ["tank"])
    schedule, peak, period = tank_schedule(pilot)
    frequency = 1 / period

    # impedance and noise with the tank port shorted
    lines = tank_lines("tank") + pnoise_bench.port_shorts(["tank"]) + [".control"]
    lines += pnoise_bench.small_signal_control(["tank"], frequency) + [".endc"]
    with open(os.path.join(folder, "small.sp"), "w") as handle:
        handle.write("\n".join(["Phase-noise estimator test tank, small signal"] + lines + [".end", ""]))
    pnoise_bench.run_ngspice(os.path.join(folder, "small.sp"), os.path.join(folder, "small.log"), pnoise_bench.small_signal_files(["tank"]))
    capacitance = pnoise_bench.read_capacitances(folder, ["tank"], frequency)
    assert capacitance["tank"] == pytest.approx(TANK_C, rel=1e-3, abs=0)
    spectra = pnoise.read_spectra(folder, ["tank"], 1e6, frequency, pnoise_bench.SENSE_OHM)
    assert set(spectra.cross) == {"rtank"}
    assert spectra.cross["rtank"][:, 0, 0] == pytest.approx(4 * KT / TANK_R, rel=1e-3, abs=0)

    # pair run, impulses into one tank of two
    schedule.write(os.path.join(folder, "schedule.json"))
    lines = tank_lines("tank") + tank_lines("copy") + pnoise_bench.impulse_sources(schedule, ["tank"])
    lines += [".control", "set filetype=binary", f"tran 2p {schedule.end + 1e-9:.6e} 30n 2p", "write pair.raw v(tank) v(copy)", ".endc"]
    run_tank(folder, "pair", lines)
    waves = pnoise.read_waveforms(os.path.join(folder, "pair.raw"), ["tank", "copy"])
    reference = {"time": waves["time"], "tank": waves["copy"]}
    schedule = pnoise.read_schedule(os.path.join(folder, "schedule.json"))
    result = pnoise.estimate(reference, waves, schedule, [("tank", None)], capacitance, spectra, window=2.5e-9)
    assert result.isfs[0].rms == pytest.approx(1 / math.sqrt(2), rel=0.03, abs=0)
    assert np.max(np.abs(result.isfs[0].gamma - np.cos(result.isfs[0].phases))) < 0.05
    assert result.l_dbc == pytest.approx(10 * math.log10(closed_form(peak)), abs=0.3)


def test_ngspice_failure_raises(tmp_path):
    folder = str(tmp_path)
    pnoise_bench.write_spiceinit(folder)
    with open(os.path.join(folder, "broken.sp"), "w") as handle:
        handle.write("broken deck\nX1 a b nokit_cell\n.control\ntran 1p 1n\n.endc\n.end\n")
    with pytest.raises(pnoise_bench.BenchError):
        pnoise_bench.run_ngspice(os.path.join(folder, "broken.sp"), os.path.join(folder, "broken.log"), ["none.raw"])
