"""Well coupling phase and swing"""

import math

import numpy as np

from benches import waveform
from benches.waveform import MeasureError

# cases of the replay, by how the recorded well waveforms reach the pair
CASES = ("recorded", "held", "swapped", "early", "late")

# well advance and delay of the early and late cases
SHIFT_DEG = 10.0


def replay_window(time, tank, start, stop, cycles):
    """The last whole number of cycles of tank, up to cycles of them, between start and stop."""
    crossings = waveform.rising_crossings(time, tank)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if len(crossings) < cycles + 1:
        raise MeasureError(f"only {max(len(crossings) - 1, 0)} whole cycles between {start:.3g} and {stop:.3g} s")
    return float(crossings[-cycles - 1]), float(crossings[-1])


def resample(time, value, first, last, step):
    """value on a uniform grid from first to last, with time starting at zero."""
    if first < time[0] or last > time[-1]:
        raise MeasureError("replay window outside the recorded run")
    grid = np.arange(first, last + 0.5 * step, step)
    return grid - first, np.interp(grid, time, value)


def harmonics(time, value, first, last, cycles):
    """Mean, fundamental and second harmonic (complex amplitudes) of value over whole cycles."""
    grid = np.linspace(first, last, 64 * cycles + 1)
    sampled = np.interp(grid, time, value)
    weights = np.full(grid.size, 1.0)
    weights[0] = weights[-1] = 0.5
    span = last - first
    step = grid[1] - grid[0]
    omega = 2.0 * np.pi * cycles / span
    mean = float(np.sum(weights * sampled) * step / span)
    parts = [2.0 * np.sum(weights * sampled * np.exp(-1j * order * omega * (grid - first))) * step / span
             for order in (1, 2)]
    return mean, parts[0], parts[1]


def well_swing(time, well, first, last, cycles):
    """Deepest fall of a well below its own mean, and its fundamental and second-harmonic amplitudes.

    A fall below the mean forward-biases the source-well junction, so that side is the one measured.
    """
    inside = (time >= first) & (time <= last)
    if np.count_nonzero(inside) < 16 * cycles:
        raise MeasureError("too few well samples in the window")
    mean, first_harmonic, second_harmonic = harmonics(time, well, first, last, cycles)
    return float(np.max(mean - well[inside])), abs(first_harmonic), abs(second_harmonic)


def coupling_phase(time, drive, well_p, well_n, currents, first, last, cycles, shift_deg=SHIFT_DEG):
    """Net effective coupling phase of one pair, with the network lag and the channel lead that make it.

    drive is the differential voltage at the coupling MIMs (P-side well's MIM minus N-side), and
    currents maps each replay case to the differential current that the pair delivers into its
    tank (into P minus into N). A rise of a PMOS well cuts the drain current, so an ideal back-gate
    injection is in phase with the inverted drive.

    The mode-selective current is half the recorded case less the swapped one, which is how the
    injection changes sign with the sense. The net phase is how far it lags the inverted drive, in
    degrees, and I leading Q is favoured when it lies between 0 and 180.

    The shift phase is the same lag for the change of the current when the wells move from
    shift_deg early to shift_deg late, turned by a quarter period and divided by 2 sin(shift). It
    differs from the net phase by the pair's mixing of the well signal with its own second
    harmonic, which turns the other way when the wells move. The mode-common part (the mean of the
    recorded and swapped cases less the case with the wells held at their mean) is reported too.
    """
    needed = ("recorded", "swapped", "early", "late")
    missing = [case for case in needed if case not in currents]
    if missing:
        raise MeasureError(f"no pair current for the {', '.join(missing)} case")
    arrays = [drive, well_p, well_n] + [currents[case] for case in needed]
    if any(len(array) != len(time) for array in arrays):
        raise MeasureError("replay waveforms differ in length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("replay waveforms hold non-finite values")
    if not 0.0 < shift_deg < 45.0:
        raise MeasureError(f"well shift {shift_deg} deg outside 0 to 45 deg")

    def phasor(value):
        return waveform.fundamental(time, value, first, last, cycles)

    drive_phasor = phasor(drive)
    well_phasor = phasor(well_p - well_n)
    selective = phasor(0.5 * (currents["recorded"] - currents["swapped"]))
    shifted = 1j * phasor(currents["late"] - currents["early"]) / (2.0 * np.sin(np.radians(shift_deg)))
    if min(abs(drive_phasor), abs(well_phasor), abs(selective), abs(shifted)) <= 0.0:
        raise MeasureError("a replay waveform has no fundamental")

    common = 0.0
    if "held" in currents:
        common = 1e6 * abs(phasor(0.5 * (currents["recorded"] + currents["swapped"]) - currents["held"]))

    return {
        "net_phase_deg": waveform.lag_deg(-drive_phasor, selective),
        "shift_phase_deg": waveform.lag_deg(-drive_phasor, shifted),
        "network_lag_deg": waveform.lag_deg(drive_phasor, well_phasor),
        "channel_lead_deg": waveform.lag_deg(selective, -well_phasor),
        "shift_ua": 1e6 * abs(shifted),
        "selective_ua": 1e6 * abs(selective),
        "common_ua": common,
        "well_share": abs(well_phasor) / abs(drive_phasor),
    }



def feeding_current(time, tank, core, first, last, cycles):
    """The pair's current into its tank in phase with the tank voltage, and the tank voltage's amplitude."""
    if any(len(array) != len(time) for array in (tank, core)):
        raise MeasureError("tank waveforms differ in length")
    if not all(np.all(np.isfinite(array)) for array in (tank, core)):
        raise MeasureError("tank waveforms hold non-finite values")
    tank_phasor = waveform.fundamental(time, tank, first, last, cycles)
    if abs(tank_phasor) <= 0.0:
        raise MeasureError("the tank has no fundamental")
    core_phasor = waveform.fundamental(time, core, first, last, cycles)
    feeding = float(np.real(core_phasor * np.conj(tank_phasor))) / abs(tank_phasor)
    if feeding <= 0.0:
        raise MeasureError("the pair's current does not feed its tank")
    return feeding, abs(tank_phasor)


def tank_quality(amplitude, feeding, frequency, inductance):
    """Loaded tank Q: in steady state the feeding current carries exactly the tank's loss, so Rp = V / I."""
    if not all(np.isfinite(value) and value > 0.0 for value in (amplitude, feeding, frequency, inductance)):
        raise MeasureError("no tank amplitude, feeding current, frequency or inductance")
    return amplitude / feeding / (2.0 * math.pi * frequency * inductance)


def lock_figures(lag_deg, detuned_lag_deg, frequency, detuned_frequency, net_phase_deg, quality):
    """Lock time constant, lock range and coupling ratio, from a run with tank I detuned low.

    Slowing tank I by a relative step eps moves the pair's frequency down by eps / 2 and turns Q's
    lag behind I down by x = eps w0 tau, where tau is the time constant of the I-Q phase difference.
    The lock range, as a fraction of the frequency, is then eps / x, and the coupling ratio is
    m = 2 Q / (w0 tau sin phi) with the loaded tank Q and the net coupling phase phi.
    """
    values = (lag_deg, detuned_lag_deg, frequency, detuned_frequency, net_phase_deg, quality)
    if not all(np.isfinite(value) for value in values):
        raise MeasureError("a lock input is not finite")
    if frequency <= 0.0 or quality <= 0.0:
        raise MeasureError("no frequency or no tank Q")
    turn = math.radians(lag_deg - detuned_lag_deg)
    step = 2.0 * (frequency - detuned_frequency) / frequency
    if turn <= 0.0 or step <= 0.0:
        raise MeasureError(f"the detuned tank moved the lag {-math.degrees(turn):+.4f} deg and the frequency "
                           f"{-step / 2.0:+.3g}: it must slow the pair and pull Q's lag down")
    sine = math.sin(math.radians(net_phase_deg))
    if sine <= 0.0:
        raise MeasureError(f"net phase {net_phase_deg:.2f} deg favours Q leading")
    omega = 2.0 * math.pi * frequency
    tau = turn / (step * omega)
    return {"tau_lock_s": tau, "lock_range": step / turn, "detune": step,
            "ratio": 2.0 * quality / (omega * tau * sine)}
