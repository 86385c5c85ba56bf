"""Waveform measures of the function, start-up and wrong-sense benches"""

import math
import os
import sys

import numpy as np

from benches import oxide


# Core I's switched rail is a port of qvco_core, for the bias, so it carries the top level's name.
RAILS = {"i": "xdut.vdds_i", "q": "xdut.xcore.vdds_q"}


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


# start-up figure

def startup_time(waves, enable_time, settle_span=60e-9, final_span=30e-9):
    """Time from enable until both tanks stay above 90 % of their final amplitude with I leading Q."""
    time = waves["time"]
    end = time[-1]
    if end - enable_time < settle_span + final_span:
        raise MeasureError("run too short for a settled final amplitude")
    tanks = {"I": signal(waves, "xdut.ip") - signal(waves, "xdut.in"),
             "Q": signal(waves, "xdut.qp") - signal(waves, "xdut.qn")}

    # check the final amplitude has settled
    cycles = {}
    for name, tank in tanks.items():
        crossings, amplitudes = cycle_amplitudes(time, tank, enable_time, end, strict=False)
        late = amplitudes[crossings[:-1] >= end - settle_span]
        if len(late) < 20:
            raise MeasureError(f"tank {name} is not oscillating at the end of the run")
        quarter = len(late) // 4
        drift = abs(late[-quarter:].mean() - late[:quarter].mean()) / late.mean()
        if drift > 0.01:
            raise MeasureError(f"tank {name} amplitude still moves {100 * drift:.2f} % over the last {settle_span * 1e9:.0f} ns")
        final = amplitudes[crossings[:-1] >= end - final_span].mean()
        cycles[name] = (crossings, amplitudes, final)

    # find the last cycle that is low or in the wrong sense
    settled_at = enable_time
    for name, (crossings, amplitudes, final) in cycles.items():
        for index in np.nonzero(amplitudes < 0.9 * final)[0]:
            settled_at = max(settled_at, crossings[index + 1])
    crossings_i = cycles["I"][0]
    crossings_q = cycles["Q"][0]
    for begin, finish in zip(crossings_i[:-1], crossings_i[1:]):
        later = crossings_q[crossings_q > begin]
        if len(later) == 0 or not 0.0 < (later[0] - begin) / (finish - begin) < 0.5:
            settled_at = max(settled_at, finish)
    if settled_at >= end - settle_span:
        raise MeasureError(f"amplitude or I/Q sense not settled before the last {settle_span * 1e9:.0f} ns")
    return (settled_at - enable_time) * 1e9


# bench entry

def main(argv):
    if len(argv) != 2 or argv[1] not in ("function", "startup"):
        print("usage: python3 -m benches.waveform function|startup", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        waves = read_wrdata(os.path.join(folder, "waves.txt"))
        timing = read_timing(os.path.join(folder, "timing.txt"))
        enable = timing["t_enable"]
        if argv[1] == "function":
            steady = timing["t_steady"]
            figures = steady_figures(waves, steady, waves["time"][-1])
            figures["vwell_drift_mv"] = 1e3 * level_drift(waves, "xdut.vwell", steady, waves["time"][-1])
            figures["vsw_fwd_v"] = junction_forward(waves, enable)
            figures.update(oxide.run(folder, oxide.DECK, oxide.RAW, enable))
        else:
            figures = {"t90_ns": startup_time(waves, enable)}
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
