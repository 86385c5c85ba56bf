"""Waveform measures of the function, start-up and wrong-sense benches"""

import math
import os
import sys

import numpy as np

from benches import oxide


# Both switched rails are ports of qvco_core, for the bias, so they carry the top level's names.
RAILS = {"i": "xdut.vdds_i", "q": "xdut.vdds_q"}


class MeasureError(Exception):
    pass


# reading

def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
    if len(header) < 2 or not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    waves = {name.lower(): data[:, index] for index, name in enumerate(header)}
    waves["time"] = time
    return waves


def read_timing(path):
    """Read the one-row table of bench times that a deck writes beside its waveforms."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing timing file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise MeasureError(f"{path}: expected a header and one row")
    try:
        return {name.lower(): float(value) for name, value in zip(*lines)}
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None


def signal(waves, name):
    key = name.lower()
    for candidate in (key, f"v({key})"):
        if candidate in waves:
            return waves[candidate]
    raise MeasureError(f"node {name} is not in the waveform file")


# cycles and fundamentals

def rising_crossings(time, value, level=0.0):
    """Times at which value rises through level, by linear interpolation."""
    above = value >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index] - level, value[index + 1] - level
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def whole_cycles(time, reference, start, stop, minimum=4):
    """First and last rising crossing of reference in [start, stop], and the cycle count."""
    crossings = rising_crossings(time, reference)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if len(crossings) < minimum + 1:
        raise MeasureError(f"only {max(len(crossings) - 1, 0)} whole cycles between {start:.3g} and {stop:.3g} s")
    return crossings[0], crossings[-1], len(crossings) - 1


def fundamental(time, value, first, last, cycles):
    """Complex amplitude of value at cycles / (last - first) over exactly that span."""
    grid = np.linspace(first, last, 64 * cycles + 1)
    sampled = np.interp(grid, time, value)
    omega = 2.0 * math.pi * cycles / (last - first)
    weights = np.full(grid.size, 1.0)
    weights[0] = weights[-1] = 0.5
    step = grid[1] - grid[0]
    return 2.0 * np.sum(weights * sampled * np.exp(-1j * omega * (grid - first))) * step / (last - first)


def lag_deg(leading, lagging):
    """How far lagging is behind leading, in (-180, 180] degrees."""
    angle = math.degrees(np.angle(leading) - np.angle(lagging))
    angle = (angle + 180.0) % 360.0 - 180.0
    return 180.0 if angle == -180.0 else angle


def cycle_amplitudes(time, value, start, stop, strict=True):
    """Half the peak-to-peak of value in each whole cycle between start and stop.

    A cycle of fewer than 8 points is noise crossing zero, not an oscillation: strict
    callers fail on it, and the start-up measure takes it as a cycle of no amplitude.
    """
    crossings = rising_crossings(time, value)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    amplitudes = []
    for begin, end in zip(crossings[:-1], crossings[1:]):
        inside = (time >= begin) & (time <= end)
        if np.count_nonzero(inside) < 8:
            if strict:
                raise MeasureError(f"fewer than 8 points in the cycle at {begin:.4g} s")
            amplitudes.append(0.0)
            continue
        chunk = value[inside]
        amplitudes.append(0.5 * (chunk.max() - chunk.min()))
    return crossings, np.array(amplitudes)


# function bench figures

def steady_figures(waves, start, stop):
    time = waves["time"]
    outputs = {name: signal(waves, name) for name in ("ip_o", "in_o", "qp_o", "qn_o")}
    out_i = outputs["ip_o"] - outputs["in_o"]
    out_q = outputs["qp_o"] - outputs["qn_o"]
    first, last, cycles = whole_cycles(time, out_i, start, stop)
    phasor_i = fundamental(time, out_i, first, last, cycles)
    phasor_q = fundamental(time, out_q, first, last, cycles)
    magnitudes = [abs(fundamental(time, wave, first, last, cycles)) for wave in outputs.values()]
    if min(magnitudes) <= 0.0:
        raise MeasureError("an output has no fundamental")
    iq = lag_deg(phasor_i, phasor_q)

    ripple = 0.0
    swing = 0.0
    for plus, minus in (("xdut.ip", "xdut.in"), ("xdut.qp", "xdut.qn")):
        tank = signal(waves, plus) - signal(waves, minus)
        _, amplitudes = cycle_amplitudes(time, tank, first, last)
        if len(amplitudes) < 4:
            raise MeasureError(f"too few tank cycles on {plus}")
        ripple = max(ripple, 100.0 * (amplitudes.max() - amplitudes.min()) / amplitudes.mean())
        swing = max(swing, amplitudes.mean())

    return {
        "iq_deg": iq,
        "phase_err_deg": iq - 90.0,
        "imbalance_db": 20.0 * math.log10(max(magnitudes) / min(magnitudes)),
        "ripple_pct": ripple,
        "f_ghz": cycles / (last - first) / 1e9,
        "swing_v": swing,
    }


def junction_forward(waves, start):
    """Largest source-minus-well voltage of the four core PMOS after start."""
    time = waves["time"]
    after = time >= start
    worst = -math.inf
    for rail, wells in ((RAILS["i"], ("xdut.xcore.iwp", "xdut.xcore.iwn")),
                        (RAILS["q"], ("xdut.xcore.qwp", "xdut.xcore.qwn"))):
        for well in wells:
            worst = max(worst, float(np.max((signal(waves, rail) - signal(waves, well))[after])))
    return worst


def level_drift(waves, name, start, stop, slice_span=5e-9):
    """Spread of the means of a slow node over slices of [start, stop].

    Taking slice means keeps the carrier ripple that the wells feed back out of a figure about the DC level.
    """
    time = waves["time"]
    count = int((stop - start) // slice_span)
    if count < 2:
        raise MeasureError(f"the window {start:.3g} to {stop:.3g} s holds fewer than two {slice_span:.3g} s slices")
    level = signal(waves, name)
    means = []
    for index in range(count):
        grid = np.linspace(start + index * slice_span, start + (index + 1) * slice_span, 257)
        means.append(float(np.mean(np.interp(grid, time, level))))
    return max(means) - min(means)


# start-up figures

# lag of Q behind I that counts as quadrature
LAG_BAND_DEG = (84.0, 96.0)

# share of its final amplitude from which core Q's lag is followed after the release
LAG_FLOOR = 0.1

# amplitudes, as shares of the final one, between which core I's growth rate is taken
GROWTH_SPAN = (0.01, 0.3)


def cycle_phasors(time, tank_i, tank_q, start, stop):
    """End time and the fundamentals of I and Q over each whole cycle of I between start and stop."""
    crossings = rising_crossings(time, tank_i)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    ends = crossings[1:]
    phasors_i = np.array([fundamental(time, tank_i, begin, finish, 1) for begin, finish in zip(crossings[:-1], ends)])
    phasors_q = np.array([fundamental(time, tank_q, begin, finish, 1) for begin, finish in zip(crossings[:-1], ends)])
    return ends, phasors_i, phasors_q


def release_time(waves, enable_time, name="xdut.enb_q"):
    """First fall of core Q's header gate through half its level at enable, or None if it never falls."""
    time = waves["time"]
    gate = signal(waves, name)
    level = 0.5 * float(np.interp(enable_time, time, gate))
    falls = rising_crossings(time, -gate, -level)
    falls = falls[falls > enable_time]
    return float(falls[0]) if falls.size else None


def growth_rate(ends, amplitudes, final, span=GROWTH_SPAN):
    """Mean exponential growth rate, per ns, of a tank between span[0] and span[1] of its final amplitude.

    Each bound is taken at the last cycle below it before the amplitude first reaches span[1], so a
    noise cycle early in the run does not shorten the span.
    """
    top = np.nonzero(amplitudes >= span[1] * final)[0]
    if top.size == 0:
        raise MeasureError("the tank never reaches its growth span")
    high = int(top[0])
    below = np.nonzero(amplitudes[:high] < span[0] * final)[0]
    if below.size == 0:
        raise MeasureError("the tank starts above the bottom of its growth span")
    low = int(below[-1])
    return float(np.log(amplitudes[high] / amplitudes[low]) / ((ends[high] - ends[low]) * 1e9))


def startup_figures(waves, enable_time, release=None, settle_span=60e-9, final_span=30e-9):
    """t90 from enable, and the least I-Q lag after core Q's release.

    t90 is the end of the last cycle of I in which either tank is below 90 % of its final amplitude
    or Q does not lag I by 84 to 96 deg. A run that has not settled by the last settle_span gives
    the whole span after enable as a lower bound, with settled false. The least lag is taken from the
    first cycle after the release in which tank Q has a tenth of its final amplitude.
    """
    time = waves["time"]
    end = time[-1]
    if end - enable_time < settle_span + final_span:
        raise MeasureError("run too short for a settled final amplitude")
    tank_i = signal(waves, "xdut.ip") - signal(waves, "xdut.in")
    tank_q = signal(waves, "xdut.qp") - signal(waves, "xdut.qn")
    ends, phasors_i, phasors_q = cycle_phasors(time, tank_i, tank_q, enable_time, end)
    late = ends >= end - settle_span
    if np.count_nonzero(late) < 20:
        raise MeasureError("tank I is not oscillating at the end of the run")
    amplitude_i, amplitude_q = np.abs(phasors_i), np.abs(phasors_q)
    lags = np.array([lag_deg(phasor_i, phasor_q) for phasor_i, phasor_q in zip(phasors_i, phasors_q)])

    # final amplitudes, and whether they still move
    final_window = ends >= end - final_span
    finals = (amplitude_i[final_window].mean(), amplitude_q[final_window].mean())
    settled = True
    for name, amplitude, final in (("I", amplitude_i, finals[0]), ("Q", amplitude_q, finals[1])):
        tail = amplitude[late]
        quarter = len(tail) // 4
        drift = abs(tail[-quarter:].mean() - tail[:quarter].mean()) / final
        if drift > 0.01:
            print(f"tank {name} amplitude still moves {100 * drift:.2f} % over the last {settle_span * 1e9:.0f} ns")
            settled = False

    # last cycle that is low or out of quadrature
    bad = ((amplitude_i < 0.9 * finals[0]) | (amplitude_q < 0.9 * finals[1])
           | (lags < LAG_BAND_DEG[0]) | (lags > LAG_BAND_DEG[1]))
    settled_at = float(ends[bad][-1]) if bad.any() else enable_time
    if settled_at >= end - settle_span:
        print(f"amplitude or quadrature not settled before the last {settle_span * 1e9:.0f} ns")
        settled = False
    figures = {"t90_ns": ((settled_at if settled else end) - enable_time) * 1e9, "settled": settled}
    try:
        figures["growth_per_ns"] = growth_rate(ends, amplitude_i, finals[0])
    except MeasureError as error:
        print(f"no growth rate of tank I: {error}")

    if release is not None:
        followed = (ends > release) & (amplitude_q >= LAG_FLOOR * finals[1])
        if followed.any():
            first = int(np.argmax(followed))
            figures["least_lag_deg"] = float(lags[first:].min())
    return figures


# bench entry

def main(argv):
    if len(argv) != 2 or argv[1] not in ("function", "startup", "stress"):
        print("usage: python3 -m benches.waveform function|startup|stress", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        timing = read_timing(os.path.join(folder, "timing.txt"))
        enable = timing["t_enable"]
        if argv[1] == "stress":
            figures = oxide.run(folder, oxide.DECK, oxide.RAW, enable)
        elif argv[1] == "function":
            waves = read_wrdata(os.path.join(folder, "waves.txt"))
            steady = timing["t_steady"]
            figures = steady_figures(waves, steady, waves["time"][-1])
            figures["vwell_drift_mv"] = 1e3 * level_drift(waves, "xdut.vwell", steady, waves["time"][-1])
            figures["vsw_fwd_v"] = junction_forward(waves, enable)
        else:
            waves = read_wrdata(os.path.join(folder, "waves.txt"))
            release = release_time(waves, enable)
            figures = startup_figures(waves, enable, release)
            settled = figures.pop("settled")
            if not settled:
                print("t90 not reached within the run: t90_ns is the run's span after enable, a lower bound")
            if release is None:
                print("core Q was never released, so there is no lag after the release")
                figures["q_release_ns"] = (waves["time"][-1] - enable) * 1e9
            else:
                figures["q_release_ns"] = (release - enable) * 1e9
                if "least_lag_deg" not in figures:
                    print("tank Q never reached a tenth of its final amplitude after the release")
    except (MeasureError, oxide.OxideError, KeyError) as error:
        print(f"waveform measure failed: {error}", file=sys.stderr)
        return 1
    finally:
        oxide.discard(folder, oxide.RAW)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
