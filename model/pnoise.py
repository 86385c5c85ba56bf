"""Phase-noise estimate from the impulse sensitivity function"""

import json
import math
import os
import re
from dataclasses import dataclass

import numpy as np

HARMONICS = 5
SAMPLES = 16


class EstimateError(Exception):
    pass


# raw files

@dataclass
class Plot:
    path: str
    name: str
    vectors: dict

    def vector(self, name):
        key = name.lower()
        for candidate in (key, f"v({key})"):
            if candidate in self.vectors:
                return self.vectors[candidate]
        raise EstimateError(f"{self.path}: no vector {name} in plot '{self.name}'")


def read_raw(path):
    """Every plot of an ngspice raw file, ASCII or binary."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise EstimateError(f"cannot read {path}: {error.strerror}") from None
    plots, offset = [], 0
    while blob[offset:].strip():
        plot, offset = _read_plot(blob, offset, path)
        plots.append(plot)
    if not plots:
        raise EstimateError(f"{path} is empty")
    return plots


def read_plot(path):
    """The one plot of a raw file."""
    plots = read_raw(path)
    if len(plots) != 1:
        raise EstimateError(f"{path} holds {len(plots)} plots, not one")
    return plots[0]


def _next_line(blob, offset, path):
    end = blob.find(b"\n", offset)
    if end < 0:
        raise EstimateError(f"{path} ends inside its header")
    return blob[offset:end].decode("ascii", "replace").rstrip("\r"), end + 1


def _count(header, key, path):
    try:
        value = int(header[key])
    except (KeyError, ValueError):
        raise EstimateError(f"{path}: header has no valid '{key}'") from None
    if value < 1:
        raise EstimateError(f"{path}: '{key}' is {value}")
    return value


def _read_plot(blob, offset, path):
    header, names = {}, []
    while True:
        line, offset = _next_line(blob, offset, path)
        if line.startswith("Variables:"):
            for index in range(_count(header, "No. Variables", path)):
                line, offset = _next_line(blob, offset, path)
                fields = line.split()
                if len(fields) < 3 or fields[0] != str(index):
                    raise EstimateError(f"{path}: garbled variable line {line[:80]!r}")
                names.append(fields[1].lower())
            continue
        if line.strip() in ("Values:", "Binary:"):
            break
        key, colon, value = line.partition(":")
        if not colon or not key.strip():
            raise EstimateError(f"{path}: garbled header line {line[:80]!r}")
        header[key.strip()] = value.strip()
    if not names:
        raise EstimateError(f"{path}: header lists no variables")
    points = _count(header, "No. Points", path)
    is_complex = "complex" in header.get("Flags", "").lower()
    if line.strip() == "Binary:":
        width = 2 if is_complex else 1
        size = points * len(names) * width * 8
        if offset + size > len(blob):
            raise EstimateError(f"{path} is truncated: {points} points need {size} bytes, {len(blob) - offset} are there")
        data = np.frombuffer(blob, dtype="<f8", count=points * len(names) * width, offset=offset)
        offset += size
        data = data.reshape(points, len(names), width)
        data = data[:, :, 0] + 1j * data[:, :, 1] if is_complex else data[:, :, 0]
    else:
        data, offset = _read_values(blob, offset, path, points, len(names), is_complex)
    if not np.all(np.isfinite(data)):
        raise EstimateError(f"{path} holds values that are not finite")
    vectors = {name: data[:, index] for index, name in enumerate(names)}
    return Plot(path, header.get("Plotname", ""), vectors), offset


def _number(text, is_complex, path):
    try:
        if is_complex:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise EstimateError(f"{path}: garbled value {text[:40]!r}") from None


def _read_values(blob, offset, path, points, count, is_complex):
    data = np.zeros((points, count), dtype=complex if is_complex else float)
    lines = iter(blob[offset:].split(b"\n"))
    used = offset
    for point in range(points):
        for index in range(count):
            for raw in lines:
                used += len(raw) + 1
                if raw.strip():
                    break
            else:
                raise EstimateError(f"{path} is truncated at point {point} of {points}")
            fields = raw.decode("ascii", "replace").split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise EstimateError(f"{path}: garbled start of point {point}: {raw[:60]!r}")
                fields = fields[1:]
            if len(fields) != 1:
                raise EstimateError(f"{path}: garbled value line {raw[:60]!r}")
            data[point, index] = _number(fields[0], is_complex, path)
    return data, min(used, len(blob))


# waveforms

def read_waveforms(path, nodes):
    """Time and the listed node voltages of a transient raw file."""
    plot = read_plot(path)
    time = plot.vector("time").real
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise EstimateError(f"{path}: time does not increase")
    waves = {"time": time}
    for node in nodes:
        waves[node] = plot.vector(node).real
    return waves


def crossings(time, value, level, rising):
    """Times at which value passes level, by linear interpolation."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index] - level, value[index + 1] - level
    return t0 - v0 * (t1 - t0) / (v1 - v0)


@dataclass
class Cycles:
    level: float
    edges: np.ndarray
    periods: np.ndarray
    swings: np.ndarray


def cycles(time, value, start, stop, name="signal"):
    """Whole cycles of value in [start, stop], cut at its rising mid-level crossings."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], value[inside]
    if t.size < 3:
        raise EstimateError(f"{name}: no samples between {start:.4g} and {stop:.4g} s")
    level = 0.5 * (v.max() + v.min())
    edges = crossings(t, v, level, True)
    if edges.size < 5:
        raise EstimateError(f"{name}: fewer than 4 whole cycles between {start:.4g} and {stop:.4g} s, so it does not oscillate")
    swings = np.array([np.ptp(v[(t >= a) & (t < b)]) for a, b in zip(edges[:-1], edges[1:])])
    return Cycles(level, edges, np.diff(edges), swings)


def check_settled(time, signals, start, stop, amplitude_spread=0.02, period_spread=0.005, least_swing=0.05):
    """Period of a steady oscillation that every signal shows in [start, stop].

    signals maps a name to its samples. Raises EstimateError naming the worst signal when any swing is
    below least_swing (V), when any cycle-to-cycle spread of swing or period is above its bound, or when
    the signals do not share one period.
    """
    found = {name: cycles(time, value, start, stop, name) for name, value in signals.items()}
    small = min(found, key=lambda name: found[name].swings.mean())
    if found[small].swings.mean() < least_swing:
        raise EstimateError(f"{small} swings {found[small].swings.mean():.3g} V peak to peak between {start:.4g} and {stop:.4g} s, so it does not oscillate")
    spread = {name: np.ptp(item.swings) / item.swings.mean() for name, item in found.items()}
    worst = max(spread, key=spread.get)
    if spread[worst] > amplitude_spread:
        raise EstimateError(f"{worst} has not settled: its swing spreads {100 * spread[worst]:.2f} % between {start:.4g} and {stop:.4g} s")
    jitter = {name: np.ptp(item.periods) / item.periods.mean() for name, item in found.items()}
    worst = max(jitter, key=jitter.get)
    if jitter[worst] > period_spread:
        raise EstimateError(f"{worst} has not settled: its period spreads {100 * jitter[worst]:.2f} % between {start:.4g} and {stop:.4g} s")
    periods = {name: item.periods.mean() for name, item in found.items()}
    period = float(np.mean(list(periods.values())))
    apart = max(periods, key=lambda name: abs(periods[name] - period))
    if abs(periods[apart] - period) > period_spread * period:
        raise EstimateError(f"{apart} runs at another period ({periods[apart]:.5g} s against {period:.5g} s), so the signals are not locked")
    return period, found


def settle_time(time, oscillating, slow, stop, window=20e-9, swing_tolerance=0.005, period_tolerance=2e-4, level_tolerance=5e-3, period_cycles=8):
    """Earliest time from which the oscillation and the slow nodes hold their final state until stop.

    The cycles are cut at the rising crossings of the first signal of oscillating. Each signal of oscillating is
    followed by its per-cycle swing and period (relative tolerances), each node of slow by its per-cycle mean
    (volts). The period is a trailing mean over period_cycles cycles. The final state is the mean over the last
    window before stop; if that window is not steady itself, EstimateError names the worst signal.
    """
    first = next(iter(oscillating.values()))
    inside = (time >= time[0]) & (time <= stop)
    level = 0.5 * (first[inside][time[inside] >= stop - window].max() + first[inside][time[inside] >= stop - window].min())
    edges = crossings(time[inside], first[inside], level, True)
    if edges.size < 3 or edges[-1] < stop - window:
        raise EstimateError("the pilot run does not oscillate before its end")
    pairs = list(zip(edges[:-1], edges[1:]))
    quantities = {}
    for name, value in oscillating.items():
        quantities[f"{name} swing"] = (np.array([np.ptp(value[(time >= a) & (time < b)]) for a, b in pairs]), swing_tolerance, True)
    # average the period over a few cycles, because one cycle's period carries the start noise and the
    # time-step error (about 0.08 ps, the whole tolerance) while a drift of the mean does not average out
    periods = np.diff(edges)
    sums = np.concatenate(([0.0], np.cumsum(periods)))
    counts = np.minimum(np.arange(1, periods.size + 1), period_cycles)
    index = np.arange(1, periods.size + 1)
    quantities["period"] = ((sums[index] - sums[index - counts]) / counts, period_tolerance, True)
    for name, value in slow.items():
        quantities[name] = (np.array([value[(time >= a) & (time < b)].mean() for a, b in pairs]), level_tolerance, False)
    ends = np.array([b for _, b in pairs])
    last = ends >= stop - window
    settled, worst = edges[0], None
    for name, (values, tolerance, relative) in quantities.items():
        final = values[last].mean()
        bound = tolerance * abs(final) if relative else tolerance
        if np.ptp(values[last]) > bound:
            raise EstimateError(f"{name} still moves over the last {window * 1e9:.0f} ns of the pilot run, so the circuit has not settled")
        away = np.nonzero(np.abs(values - final) > bound)[0]
        if away.size and ends[away[-1]] > settled:
            settled, worst = ends[away[-1]], name
    return float(settled), worst


def quadrature_lag(time, leading, lagging, start, stop):
    """Mean lag (degrees, 0 to 360) of lagging behind leading over the whole cycles in [start, stop]."""
    level = 0.5 * (leading.max() + leading.min())
    first = crossings(time, leading, level, True)
    second = crossings(time, lagging, 0.5 * (lagging.max() + lagging.min()), True)
    first = first[(first >= start) & (first <= stop)]
    if first.size < 3 or second.size < 2:
        raise EstimateError(f"too few cycles between {start:.4g} and {stop:.4g} s to compare the phases")
    period = np.diff(first).mean()
    index = np.searchsorted(second, first)
    first, index = first[index < second.size], index[index < second.size]
    return float(np.mean(360.0 * (second[index] - first) / period))


def peak_voltage(time, value, edges):
    """Half the mean peak-to-peak of value over the whole cycles between edges."""
    swings = [np.ptp(value[(time >= a) & (time < b)]) for a, b in zip(edges[:-1], edges[1:])]
    return 0.5 * float(np.mean(swings))


# phase against the reference run

def phase_track(reference, perturbed, level, period, start, stop):
    """Times of the reference crossings in [start, stop] and the phase of the perturbed run at each.

    reference and perturbed are (time, value) pairs. The phase is in radians and positive where the
    perturbed run crosses earlier, that is where it has advanced.
    """
    times, phases = [], []
    for rising in (True, False):
        mine = crossings(*reference, level, rising)
        mine = mine[(mine >= start) & (mine <= stop)]
        theirs = crossings(*perturbed, level, rising)
        if mine.size == 0 or theirs.size < 2:
            raise EstimateError(f"no crossings to compare between {start:.4g} and {stop:.4g} s")
        index = np.clip(np.searchsorted(theirs, mine), 1, theirs.size - 1)
        left, right = theirs[index - 1], theirs[index]
        nearest = np.where(np.abs(mine - left) <= np.abs(mine - right), left, right)
        gap = mine - nearest
        lost = np.nonzero(np.abs(gap) > 0.25 * period)[0]
        if lost.size:
            raise EstimateError(f"the perturbed run is more than a quarter period off the reference at {mine[lost[0]]:.5g} s")
        times.append(mine)
        phases.append(2.0 * math.pi * gap / period)
    times, phases = np.concatenate(times), np.concatenate(phases)
    order = np.argsort(times)
    return times[order], phases[order]


def window_mean(track, start, stop, least=4):
    times, phases = track
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < least:
        raise EstimateError(f"fewer than {least} crossings between {start:.5g} and {stop:.5g} s to measure the phase")
    return float(phases[inside].mean())


def injection_phases(time, value, level, moments):
    """Phase (0 to 2 pi) of each moment within its cycle, counted from the last rising crossing before it."""
    edges = crossings(time, value, level, True)
    index = np.searchsorted(edges, moments) - 1
    if np.any(index < 1):
        raise EstimateError("an impulse comes before two whole cycles of the observed signal")
    return 2.0 * math.pi * (np.asarray(moments) - edges[index]) / (edges[index] - edges[index - 1])


# impulse sensitivity function

def isf_coefficients(phases, gamma):
    """Complex Fourier coefficients G_0 .. G_5 of gamma, with gamma(x) = G_0 + sum_h 2 Re(G_h exp(j h x)).

    Least squares on at least 16 samples. Harmonics above the fifth are left out: the ISF of a tank node
    has little there, and spare samples keep the fit sound when the phases are not evenly spaced.
    """
    phases, gamma = np.asarray(phases, float), np.asarray(gamma, float)
    if phases.size < SAMPLES or phases.size != gamma.size:
        raise EstimateError(f"{phases.size} ISF samples, at least {SAMPLES} needed")
    columns = [np.ones_like(phases)]
    for h in range(1, HARMONICS + 1):
        columns += [np.cos(h * phases), np.sin(h * phases)]
    basis = np.column_stack(columns)
    if np.linalg.cond(basis) > 30:
        raise EstimateError("the impulse phases bunch up, so the ISF cannot be fitted; the oscillation frequency "
                            "moved away from the pilot run's, so the circuit had not settled")
    solution = np.linalg.lstsq(basis, gamma, rcond=None)[0]
    coefficients = np.zeros(HARMONICS + 1, dtype=complex)
    coefficients[0] = solution[0]
    for h in range(1, HARMONICS + 1):
        coefficients[h] = 0.5 * (solution[2 * h - 1] - 1j * solution[2 * h])
    return coefficients


def isf_rms(coefficients):
    return math.sqrt(abs(coefficients[0]) ** 2 + 2.0 * float(np.sum(np.abs(coefficients[1:]) ** 2)))


@dataclass
class Impulse:
    node: str
    time: float
    charge: float


@dataclass
class Schedule:
    impulses: list
    width: float
    spacing: float
    settle_start: float
    end: float

    def write(self, path):
        with open(path, "w") as handle:
            json.dump({"width": self.width, "spacing": self.spacing, "settle_start": self.settle_start, "end": self.end,
                       "impulses": [[item.node, item.time, item.charge] for item in self.impulses]}, handle, indent=1)


def read_schedule(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
        impulses = [Impulse(str(node), float(time), float(charge)) for node, time, charge in data["impulses"]]
        schedule = Schedule(impulses, float(data["width"]), float(data["spacing"]), float(data["settle_start"]), float(data["end"]))
    except OSError as error:
        raise EstimateError(f"cannot read {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise EstimateError(f"{path} is garbled: {error}") from None
    times = [item.time for item in impulses]
    if not impulses or np.any(np.diff(times) <= 0) or times[0] <= schedule.settle_start or times[-1] >= schedule.end:
        raise EstimateError(f"{path}: impulse times do not increase inside the run")
    if any(item.charge == 0 for item in impulses):
        raise EstimateError(f"{path}: an impulse has no charge")
    return schedule


@dataclass
class NodeISF:
    node: str
    phases: np.ndarray
    gamma: np.ndarray
    capacitance: float
    peak: float
    coefficients: np.ndarray

    @property
    def qmax(self):
        return self.capacitance * self.peak

    @property
    def rms(self):
        return isf_rms(self.coefficients)

    @property
    def dc(self):
        return self.coefficients[0].real


def driving_point_capacitance(frequencies, impedance):
    """Capacitance from a node to ground that a charge impulse sees, with every other node left free.

    Takes the node's own impedance at frequencies above the oscillation, where it is capacitive, and fits
    B / omega = C - 1 / (omega^2 L) to the susceptance, so that the inductive term drops out.
    """
    omega = 2.0 * math.pi * np.asarray(frequencies, float)
    impedance = np.asarray(impedance, complex)
    if omega.size < 2 or impedance.size != omega.size or np.any(impedance == 0):
        raise EstimateError("the driving-point impedance needs two or more nonzero points")
    susceptance = (1.0 / impedance).imag / omega
    if np.any(susceptance <= 0):
        raise EstimateError("the node is not capacitive above the oscillation frequency")
    basis = np.column_stack([np.ones_like(omega), -(omega[0] / omega) ** 2])
    capacitance = float(np.linalg.lstsq(basis, susceptance, rcond=None)[0][0])
    if not capacitance > 0:
        raise EstimateError("the driving-point capacitance comes out negative")
    return capacitance


# noise spectra of the port short-circuit currents

@dataclass
class Spectra:
    ports: list
    frequencies: np.ndarray
    cross: dict


def spectra_file(folder, label, band):
    return os.path.join(folder, f"noise_{label}_{band}.raw")


def port_labels(count):
    """Output labels of the noise runs: each port alone, then each pair as a difference."""
    singles = [str(a) for a in range(count)]
    pairs = [f"{a}-{b}" for a in range(count) for b in range(a + 1, count)]
    return singles + pairs


def device_noise(plot, sense_ohm):
    """Per-device current spectral density (A^2/Hz) from an ngspice noise plot of a sense resistor's voltage.

    ngspice lists each device's total and each of its generators as 'onoise...' densities in V/sqrt(Hz).
    A total is a vector with generators under it, and the totals must add up to onoise_spectrum.
    """
    names = [name for name in plot.vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    present = set(names)
    totals = sorted({match[1] for match in (re.fullmatch(r"(.+)[._][a-z0-9]+", name) for name in names)
                     if match and match[1] in present})
    if not totals:
        raise EstimateError(f"{plot.path}: no device noise in the plot (was the noise run given a summary point?)")
    devices = {re.sub(r"^onoise[._]", "", name): (plot.vector(name).real / sense_ohm) ** 2 for name in totals}
    whole = (plot.vector("onoise_spectrum").real / sense_ohm) ** 2
    added = np.sum(list(devices.values()), axis=0)
    if np.any(np.abs(added - whole) > 1e-3 * np.maximum(whole, 1e-300)):
        raise EstimateError(f"{plot.path}: the device totals do not add up to the output noise")
    return devices


def read_spectra(folder, ports, offset, frequency, sense_ohm):
    """Cross-spectral matrices of the short-circuit currents at the ports, one for each device.

    Reads noise_<label>_lf.raw (the offset alone) and noise_<label>_hf.raw (harmonics 1 to 5 of frequency)
    for every label of port_labels. The cross terms come from the difference outputs:
    Re S_ab = (S_a + S_b - S_(a-b)) / 2. The imaginary part is taken as zero, which holds where a device
    reaches two ports through a resistive path (every device that lies between two ports does).
    """
    wanted = np.array([offset] + [h * frequency for h in range(1, HARMONICS + 1)])
    tables = {}
    for label in port_labels(len(ports)):
        parts = []
        for band, expected in (("lf", wanted[:1]), ("hf", wanted[1:])):
            plot = read_plot(spectra_file(folder, label, band))
            found = plot.vector("frequency").real
            if found.size != expected.size or np.any(np.abs(found - expected) > 1e-6 * expected):
                raise EstimateError(f"{plot.path}: spectra at {found} Hz, not at {expected} Hz")
            parts.append(device_noise(plot, sense_ohm))
        if set(parts[0]) != set(parts[1]):
            raise EstimateError(f"noise output {label}: the two bands list different devices")
        tables[label] = {device: np.concatenate([parts[0][device], parts[1][device]]) for device in parts[0]}
    devices = set(tables["0"])
    for label, table in tables.items():
        if set(table) != devices:
            missing = sorted(devices ^ set(table))
            raise EstimateError(f"noise output {label} has no spectrum for {missing[0]} (and {len(missing) - 1} more)")
    cross = {}
    for device in devices:
        matrix = np.zeros((wanted.size, len(ports), len(ports)))
        for a in range(len(ports)):
            matrix[:, a, a] = tables[str(a)][device]
        for a in range(len(ports)):
            for b in range(a + 1, len(ports)):
                term = 0.5 * (matrix[:, a, a] + matrix[:, b, b] - tables[f"{a}-{b}"][device])
                matrix[:, a, b] = matrix[:, b, a] = term
        cross[device] = matrix
    return Spectra(list(ports), wanted, cross)


# phase noise

def phase_noise(isfs, spectra, offset, frequency):
    """Single-sideband phase noise (1/Hz, linear) at offset that each device of spectra makes.

    For each device with port-current cross spectra S, and g_h the vector over ports of G_h / qmax,
    L = (g_0^H S(offset) g_0 + sum_h 2 g_h^H S(h f0) g_h) / (2 (2 pi offset)^2), h from 1 to 5.
    For one port and white noise this is Gamma_rms^2 (in^2/df) / (2 qmax^2 dw^2). The DC term carries
    the flicker noise at the offset; the harmonic terms use the densities at the harmonics.
    """
    if [isf.node for isf in isfs] != list(spectra.ports):
        raise EstimateError("the ISF nodes and the spectra ports differ")
    wanted = np.array([offset] + [h * frequency for h in range(1, HARMONICS + 1)])
    if spectra.frequencies.size != wanted.size or np.any(np.abs(spectra.frequencies - wanted) > 1e-3 * wanted):
        raise EstimateError("the spectra are not at the offset and the harmonics of the oscillation")
    weights = np.array([[isf.coefficients[h] / isf.qmax for isf in isfs] for h in range(HARMONICS + 1)])
    factors = np.array([1.0] + [2.0] * HARMONICS)
    scale = 1.0 / (2.0 * (2.0 * math.pi * offset) ** 2)
    result = {}
    for device, cross in spectra.cross.items():
        total = 0.0
        for h in range(HARMONICS + 1):
            total += factors[h] * float(np.real(np.conj(weights[h]) @ cross[h] @ weights[h]))
        result[device] = total * scale
    return result


def to_dbc(value):
    if not value > 0:
        raise EstimateError(f"phase noise {value} is not positive")
    return 10.0 * math.log10(value)


def group_shares(contributions, group_of, groups):
    """Percent of the total phase noise that each group makes, in the order of groups."""
    sums = dict.fromkeys(groups, 0.0)
    for device, value in contributions.items():
        group = group_of(device)
        if group not in sums:
            raise EstimateError(f"device {device} falls in group {group}, which is not listed")
        sums[group] += value
    total = sum(sums.values())
    if not total > 0:
        raise EstimateError("the devices make no phase noise")
    return {group: 100.0 * value / total for group, value in sums.items()}


# whole estimate

@dataclass
class Estimate:
    frequency: float
    isfs: list
    contributions: dict
    linear: float

    @property
    def l_dbc(self):
        return to_dbc(self.linear)


def measure_isf(reference, perturbed, schedule, observe, capacitance, window, guard, mirrors=None):
    """ISF of every node in capacitance from one perturbed run against its unperturbed reference.

    mirrors maps a node that takes no impulses to the node of the same differential pair that does. Its
    ISF is that node's half a period later, scaled by the ratio of their qmax, which holds in a circuit
    that is symmetric about the pair.

    observe lists the signals whose mean phase is the oscillator's phase, each a (plus, minus) pair of
    nodes (minus may be None). The phase of an impulse is counted from the rising crossing of the first
    of them in the perturbed run itself. Gamma = qmax * dphi / dq, so a charge that advances the phase
    gives a positive Gamma. qmax is the node's driving-point capacitance times its peak voltage, the
    peak being half the mean peak-to-peak over the settled cycles before the first impulse.

    Each step is the mean phase over the window that ends guard before the next impulse, less the same
    before this one. A response slower than the spacing is therefore counted at the impulses that follow,
    which is where it belongs while the charges have one sign and Gamma changes little from one phase to
    the next; what arrives after a node's last impulse goes to the next node, and what arrives after the
    run is lost.
    """
    first = schedule.impulses[0].time

    def signal(waves, pair):
        plus, minus = pair
        return waves[plus] - waves[minus] if minus else waves[plus]

    for waves, name in ((reference, "reference"), (perturbed, "perturbed")):
        if waves["time"][0] > schedule.settle_start or waves["time"][-1] < schedule.end:
            raise EstimateError(f"the {name} run does not span {schedule.settle_start:.4g} to {schedule.end:.4g} s, so it was cut short")

    # check the steady state before and during the impulses
    observed = {" - ".join(filter(None, pair)): signal(reference, pair) for pair in observe}
    period, found = check_settled(reference["time"], observed, schedule.settle_start, first - guard)
    check_settled(reference["time"], observed, first, schedule.end)

    # track the perturbed phase against the reference
    tracks = []
    for pair, (name, item) in zip(observe, found.items()):
        track = phase_track((reference["time"], observed[name]), (perturbed["time"], signal(perturbed, pair)),
                            item.level, period, schedule.settle_start, schedule.end)
        tracks.append(track)
    before = np.mean([window_mean(track, schedule.settle_start, first - guard) for track in tracks])
    if abs(before) > 1e-4:
        raise EstimateError(f"the runs differ by {before:.3g} rad before the first impulse, so they are not the same circuit")

    # step the phase across each impulse
    moments = np.array([item.time for item in schedule.impulses])
    ends = np.append(moments[1:], schedule.end)
    steps = np.array([np.mean([window_mean(track, end - guard - window, end - guard) - window_mean(track, start - guard - window, start - guard)
                               for track in tracks]) for start, end in zip(moments, ends)])
    first_pair = observe[0]
    phases = injection_phases(perturbed["time"], signal(perturbed, first_pair), found[next(iter(found))].level, moments)

    # scale each node's steps to Gamma
    mirrors = mirrors or {}
    edges = found[next(iter(found))].edges
    isfs = {}
    for node, node_capacitance in capacitance.items():
        if node in mirrors:
            continue
        mine = np.array([item.node == node for item in schedule.impulses])
        if not mine.any():
            raise EstimateError(f"no impulse was given to node {node}")
        if node not in reference:
            raise EstimateError(f"node {node} is not in the reference run")
        peak = peak_voltage(reference["time"], reference[node], edges)
        charges = np.array([item.charge for item in schedule.impulses])[mine]
        gamma = node_capacitance * peak * steps[mine] / charges
        coefficients = isf_coefficients(phases[mine], gamma)
        isfs[node] = NodeISF(node, phases[mine], gamma, node_capacitance, peak, coefficients)
    unknown = {item.node for item in schedule.impulses} - set(capacitance)
    if unknown:
        raise EstimateError(f"impulses at {sorted(unknown)[0]}, which has no capacitance")

    # mirror the other side of each pair
    for node, source in mirrors.items():
        if node not in capacitance or source not in isfs:
            raise EstimateError(f"mirror {node} of {source} needs both a capacitance and a measured ISF")
        if node not in reference:
            raise EstimateError(f"node {node} is not in the reference run")
        if any(item.node == node for item in schedule.impulses):
            raise EstimateError(f"node {node} takes impulses and is mirrored too")
        isfs[node] = mirror_isf(isfs[source], node, capacitance[node], peak_voltage(reference["time"], reference[node], edges))
    return 1.0 / period, [isfs[node] for node in capacitance]


def mirror_isf(source, node, capacitance, peak):
    """ISF of the node opposite source in a symmetric differential pair: source's, half a period later."""
    phases = np.mod(source.phases + math.pi, 2.0 * math.pi)
    gamma = source.gamma * (capacitance * peak) / source.qmax
    return NodeISF(node, phases, gamma, capacitance, peak, isf_coefficients(phases, gamma))


def estimate(reference, perturbed, schedule, observe, capacitance, spectra, offset=1e6, window=1.5e-9, guard=0.2e-9, mirrors=None):
    """Phase noise at offset from the ISF and the port current spectra.

    This is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient,
    so Gamma comes from charge impulses in a noiseless transient and the spectra from .noise at a DC
    operating point (the bench's small-signal run), not from the periodic steady state. Flicker noise
    enters through the DC term of the ISF at the offset. Noise that acts only by modulating a node outside
    the ISF nodes (a varactor gate, for one) counts only through the current it drives into them.
    """
    frequency, isfs = measure_isf(reference, perturbed, schedule, observe, capacitance, window, guard, mirrors)
    contributions = phase_noise(isfs, spectra, offset, frequency)
    return Estimate(frequency, isfs, contributions, sum(contributions.values()))
