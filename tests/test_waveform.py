"""Waveform measure tests"""

import math

import numpy as np
import pytest

from benches import waveform
from benches.waveform import MeasureError

FREQUENCY = 2.44e9
STEP = 2.5e-12
TANK_NODES = ("xdut.ip", "xdut.in", "xdut.qp", "xdut.qn")
OUTPUT_NODES = ("ip_o", "in_o", "qp_o", "qn_o")


def write_waves(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def quadrature_set(time, lag_deg=90.0, gains=(1.0, 1.0, 1.0, 1.0), envelope=None):
    """Outputs and tanks with Q lagging I by lag_deg; gains scale ip, in, qp, qn."""
    omega = 2 * math.pi * FREQUENCY
    lag = np.radians(lag_deg)
    amplitude = np.ones_like(time) if envelope is None else envelope
    phases = (0.0, math.pi, -lag, math.pi - lag)
    columns = {"time": time}
    for name, gain, phase in zip(OUTPUT_NODES, gains, phases):
        columns[name] = 0.9 + 0.9 * gain * amplitude * np.cos(omega * time + phase)
    for name, phase in zip(TANK_NODES, phases):
        columns[name] = 0.85 + 0.8 * amplitude * np.cos(omega * time + phase)
    return columns


def steady(columns, tmp_path, start=10e-9):
    waves = waveform.read_wrdata(write_waves(tmp_path / "waves.txt", columns))
    return waveform.steady_figures(waves, start, waves["time"][-1])


@pytest.fixture
def time():
    return np.arange(0.0, 40e-9, STEP)


def test_quarter_period_lag(time, tmp_path):
    print("Q lagging I by 90 and by 80 degrees")
    figures = steady(quadrature_set(time, 90.0), tmp_path)
    assert figures["iq_deg"] == pytest.approx(90.0, abs=0.05)
    assert figures["phase_err_deg"] == pytest.approx(0.0, abs=0.05)
    assert figures["f_ghz"] == pytest.approx(2.44, rel=1e-4)
    figures = steady(quadrature_set(time, 80.0), tmp_path)
    assert figures["iq_deg"] == pytest.approx(80.0, abs=0.05)
    assert figures["phase_err_deg"] == pytest.approx(-10.0, abs=0.05)


def test_swapped_sense_reads_negative(time, tmp_path):
    print("Q leading I reads -90 degrees, never +90 or 270")
    figures = steady(quadrature_set(time, -90.0), tmp_path)
    assert figures["iq_deg"] == pytest.approx(-90.0, abs=0.05)
    assert figures["phase_err_deg"] == pytest.approx(-180.0, abs=0.05)


def test_imbalance_worst_in_both_orders(time, tmp_path):
    print("imbalance of a doubled and a halved output, in either place")
    doubled_first = steady(quadrature_set(time, gains=(2.0, 1.0, 1.0, 0.5)), tmp_path)
    doubled_last = steady(quadrature_set(time, gains=(0.5, 1.0, 1.0, 2.0)), tmp_path)
    assert doubled_first["imbalance_db"] == pytest.approx(20 * math.log10(4.0), abs=0.01)
    assert doubled_last["imbalance_db"] == pytest.approx(20 * math.log10(4.0), abs=0.01)
    small = steady(quadrature_set(time, gains=(1.0, 1.0, 1.0, 1.122)), tmp_path)
    assert small["imbalance_db"] == pytest.approx(1.0, abs=0.01)


def test_ripple_of_a_modulated_tank(time, tmp_path):
    print("a 1 % amplitude modulation reads as a 2 % spread")
    envelope = 1.0 + 0.01 * np.sin(2 * math.pi * 50e6 * time)
    figures = steady(quadrature_set(time, envelope=envelope), tmp_path)
    assert figures["ripple_pct"] == pytest.approx(2.0, abs=0.1)
    clean = steady(quadrature_set(time), tmp_path)
    assert clean["ripple_pct"] < 0.05


def startup(columns, tmp_path, enable, release=None):
    waves = waveform.read_wrdata(write_waves(tmp_path / "waves.txt", columns))
    return waveform.startup_figures(waves, enable, release)


def test_startup_time_of_a_known_envelope(tmp_path):
    print("envelope 1 - exp(-t/tau) from 5 ns reaches 90 % at tau ln 10")
    time = np.arange(0.0, 200e-9, STEP)
    tau = 8e-9
    envelope = np.where(time > 5e-9, 1.0 - np.exp(-(time - 5e-9) / tau), 0.0)
    figures = startup(quadrature_set(time, envelope=envelope), tmp_path, 2e-9)
    expected = (5e-9 + tau * math.log(10.0) - 2e-9) * 1e9
    assert figures["settled"]
    assert figures["t90_ns"] == pytest.approx(expected, abs=0.5)


def test_growth_rate_of_an_exponential(tmp_path):
    print("an envelope growing 0.4 per ns reads 0.4 per ns, and twice as fast reads 0.8")
    time = np.arange(0.0, 200e-9, STEP)
    for rate in (0.4e9, 0.8e9):
        envelope = np.minimum(1e-4 * np.exp(rate * time), 1.0)
        figures = startup(quadrature_set(time, envelope=envelope), tmp_path, 0.0)
        assert figures["growth_per_ns"] == pytest.approx(rate * 1e-9, rel=0.05)


def test_growth_rate_needs_its_span():
    print("a tank already above the span's bottom, or never at its top, fails")
    ends = np.arange(1.0, 11.0) * 1e-9
    with pytest.raises(MeasureError):
        waveform.growth_rate(ends, np.full(10, 0.5), 1.0)
    with pytest.raises(MeasureError):
        waveform.growth_rate(ends, np.full(10, 0.001), 1.0)


def test_startup_waits_for_the_sense(tmp_path):
    print("Q leading until 60 ns delays t90 to 60 ns")
    time = np.arange(0.0, 200e-9, STEP)
    lag = np.where(time < 60e-9, -90.0, 90.0)
    figures = startup(quadrature_set(time, lag), tmp_path, 0.0)
    assert figures["t90_ns"] == pytest.approx(60.0, abs=0.5)


def test_startup_counts_a_cycle_slip(tmp_path):
    print("a slip through antiphase from 40 to 70 ns ends t90 at 70 ns and reads a negative least lag")
    time = np.arange(0.0, 200e-9, STEP)
    slipping = (time > 40e-9) & (time < 70e-9)
    lag = 90.0 - 360.0 * np.clip((time - 40e-9) / 30e-9, 0.0, 1.0) * slipping
    figures = startup(quadrature_set(time, lag), tmp_path, 2e-9, release=20e-9)
    assert figures["settled"]
    assert figures["t90_ns"] == pytest.approx(70.0 - 2.0, abs=0.6)
    assert figures["least_lag_deg"] < -170.0
    figures = startup(quadrature_set(time, 90.0), tmp_path, 2e-9, release=20e-9)
    assert figures["least_lag_deg"] == pytest.approx(90.0, abs=0.05)


def test_startup_off_quadrature_is_not_settled(tmp_path):
    print("a pair locked at 141 deg never settles, and t90 reads the whole run")
    time = np.arange(0.0, 200e-9, STEP)
    figures = startup(quadrature_set(time, 141.0), tmp_path, 2e-9, release=20e-9)
    assert not figures["settled"]
    assert figures["t90_ns"] == pytest.approx(200.0 - 2.0, abs=0.1)
    assert figures["least_lag_deg"] == pytest.approx(141.0, abs=0.05)
    figures = startup(quadrature_set(time, 93.0), tmp_path, 2e-9, release=20e-9)
    assert figures["settled"]
    assert figures["t90_ns"] < 1.0


def test_startup_follows_the_lag_only_once_q_has_grown(tmp_path):
    print("Q at noise level after the release does not set the least lag")
    time = np.arange(0.0, 200e-9, STEP)
    columns = quadrature_set(time, 90.0)
    growth = np.clip((time - 30e-9) / 20e-9, 0.0, 1.0)
    rng = np.random.default_rng(7)
    for node, sign in (("xdut.qp", 1.0), ("xdut.qn", -1.0)):
        columns[node] = 0.85 + (columns[node] - 0.85) * growth + sign * 1e-3 * rng.standard_normal(time.size)
    figures = startup(columns, tmp_path, 2e-9, release=25e-9)
    assert figures["least_lag_deg"] > 80.0


def test_startup_fails_when_still_moving(tmp_path):
    print("an amplitude still rising over the settling span gives the run's span, not settled")
    time = np.arange(0.0, 200e-9, STEP)
    envelope = 0.5 + time / 400e-9
    figures = startup(quadrature_set(time, envelope=envelope), tmp_path, 2e-9)
    assert not figures["settled"]
    assert figures["t90_ns"] == pytest.approx(198.0, abs=0.1)


def test_release_time_of_the_header_gate(tmp_path):
    print("the header gate falling at 50 ns reads 50 ns; one that never falls reads None")
    time = np.arange(0.0, 100e-9, STEP)
    columns = {"time": time, "xdut.enb_q": np.where(time < 50e-9, 1.8, 0.0)}
    waves = waveform.read_wrdata(write_waves(tmp_path / "waves.txt", columns))
    assert waveform.release_time(waves, 2e-9) == pytest.approx(50e-9, abs=STEP)
    columns["xdut.enb_q"] = np.full_like(time, 1.8)
    waves = waveform.read_wrdata(write_waves(tmp_path / "waves.txt", columns))
    assert waveform.release_time(waves, 2e-9) is None


def test_startup_entry_prints_the_figures(tmp_path, monkeypatch, capsys):
    print("the start-up post step prints t90, the release and the least lag")
    time = np.arange(0.0, 200e-9, STEP)
    columns = quadrature_set(time, 90.0)
    columns["xdut.enb_q"] = np.where(time < 30e-9, 1.8, 0.0)
    write_waves(tmp_path / "waves.txt", columns)
    (tmp_path / "timing.txt").write_text("t_enable\n2e-9\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert waveform.main(["waveform", "startup"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["q_release_ns"]) == pytest.approx(28.0, abs=0.01)
    assert float(printed["least_lag_deg"]) == pytest.approx(90.0, abs=0.05)
    assert float(printed["t90_ns"]) < 1.0


def test_junction_forward(tmp_path):
    print("source-well forward maximum of known waveforms")
    time = np.arange(0.0, 20e-9, STEP)
    columns = quadrature_set(time)
    omega = 2 * math.pi * FREQUENCY
    for core in ("i", "q"):
        columns[waveform.RAILS[core]] = np.full_like(time, 1.78)
        columns[f"xdut.xcore.{core}wp"] = 1.70 + 0.15 * np.cos(omega * time)
        columns[f"xdut.xcore.{core}wn"] = 1.70 - 0.15 * np.cos(omega * time)
        columns[f"xdut.xcore.xv{core}.gp"] = -0.4 * np.cos(omega * time)
        columns[f"xdut.xcore.xv{core}.gn"] = 0.4 * np.cos(omega * time)
    columns["vtune"] = np.full_like(time, 1.5)
    waves = waveform.read_wrdata(write_waves(tmp_path / "waves.txt", columns))
    assert waveform.junction_forward(waves, 0.0) == pytest.approx(0.23, abs=1e-3)


def test_missing_file(tmp_path):
    print("a missing waveform file must fail")
    with pytest.raises(MeasureError):
        waveform.read_wrdata(tmp_path / "none.txt")


def test_garbled_and_truncated_rows(time, tmp_path):
    print("a garbled value and a short row must fail")
    path = write_waves(tmp_path / "waves.txt", quadrature_set(time))
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        waveform.read_wrdata(tmp_path / "garbled.txt")
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:3])
    (tmp_path / "short.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        waveform.read_wrdata(tmp_path / "short.txt")


def test_missing_node(time, tmp_path):
    print("a missing output node must fail")
    columns = quadrature_set(time)
    del columns["qn_o"]
    with pytest.raises(MeasureError):
        steady(columns, tmp_path)


def test_no_oscillation(time, tmp_path):
    print("a flat output must fail, not read zero")
    columns = quadrature_set(time, envelope=np.zeros_like(time))
    with pytest.raises(MeasureError):
        steady(columns, tmp_path)


def test_bench_entry_fails_without_files(tmp_path, monkeypatch, capsys):
    print("the post step exits non-zero when the deck wrote nothing")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert waveform.main(["waveform", "function"]) == 1
    assert "=" not in capsys.readouterr().out


def test_level_drift_of_the_well_level(time, tmp_path):
    print("a well level drifting 4 mV reads 3 mV of slice means, 8 mV reads 7 mV, carrier ripple is not drift, and a missing node fails")
    columns = quadrature_set(time)
    ripple = 0.03 * np.sin(2 * math.pi * FREQUENCY * time)
    columns["xdut.vwell"] = 1.7 + 4e-3 * time / time[-1] + ripple
    waves = waveform.read_wrdata(write_waves(tmp_path / "waves.txt", columns))
    assert waveform.level_drift(waves, "xdut.vwell", 0.0, time[-1]) == pytest.approx(3e-3, abs=4e-4)
    assert waveform.level_drift(waves, "xdut.vwell", 20e-9, 40e-9) == pytest.approx(1.5e-3, abs=4e-4)
    columns["xdut.vwell"] = 1.7 - 8e-3 * time / time[-1]
    waves = waveform.read_wrdata(write_waves(tmp_path / "waves.txt", columns))
    assert waveform.level_drift(waves, "xdut.vwell", 0.0, time[-1]) == pytest.approx(7e-3, abs=4e-4)
    with pytest.raises(MeasureError):
        waveform.level_drift(waves, "xdut.vdds", 0.0, time[-1])
    with pytest.raises(MeasureError):
        waveform.level_drift(waves, "xdut.vwell", 0.0, 8e-9)
