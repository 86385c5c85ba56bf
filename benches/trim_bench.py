"""Trim bench: two codes at 27 C, the trim, and the chosen code over VTUNE at both temperature ends"""

import os
import sys

import numpy as np

from model import trim
from benches import circuit, spice, waveform

CODE_A = 3
CODE_B = 12
VTUNE_LOW = 0.3
VTUNE_HIGH = 1.5
TEMPERATURES = (-40, 85)

# 27 C sequence: (code, VTUNE, start, stop) of each held segment, and its measured window
SEGMENTS = ((CODE_A, VTUNE_LOW, 0e-9, 30e-9), (CODE_A, VTUNE_HIGH, 30e-9, 50e-9),
            (CODE_B, VTUNE_HIGH, 50e-9, 70e-9), (CODE_B, VTUNE_LOW, 70e-9, 90e-9))
WINDOW = 8e-9

# Largest time step of the trim runs. Trapezoidal integration reads an LC tank about (w h)^2 / 12
# low, so 6 ps lowers the frequency by about 0.02 % against 5 ps.
STEP = 6e-12

# sweep: VTUNE held low, ramped, held high
SWEEP = ((0.0, VTUNE_LOW), (30e-9, VTUNE_LOW), (110e-9, VTUNE_HIGH), (120e-9, VTUNE_HIGH))


def sign_changes(vtune, frequencies, cycles=8):
    """Sign changes of the tuning slope over the ramp, on averages of a few cycles."""
    count = len(frequencies) // cycles
    if count < 10:
        raise waveform.MeasureError("too few cycles on the VTUNE ramp")
    volts = vtune[:count * cycles].reshape(count, cycles).mean(axis=1)
    hertz = frequencies[:count * cycles].reshape(count, cycles).mean(axis=1)
    slopes = np.diff(hertz) / np.diff(volts)
    # ignore steps that are within the cycle-to-cycle noise
    steady = np.abs(np.diff(hertz)) > 3.0 * np.std(np.diff(frequencies)) / np.sqrt(cycles)
    signs = np.sign(slopes[steady])
    return int(np.count_nonzero(signs[1:] != signs[:-1]))


def main():
    try:
        folder, header_path, netlist = spice.environment()

        # measure two codes at 27 C
        code_points = [(start, code) for code, _, start, _ in SEGMENTS]
        vtune_points = []
        for _, vtune, start, stop in SEGMENTS:
            vtune_points += [(start + (100e-12 if start else 0.0), vtune), (stop, vtune)]
        run_folder = os.path.join(folder, "trim_27")
        spice.run(run_folder, "trim", circuit.deck("Barley-Quad trim at 27 C", spice.header_at(header_path, 27),
                                           netlist, circuit.bit_sources(code_points), vtune_points, SEGMENTS[-1][3], STEP))
        middles, frequencies, _ = circuit.cycle_frequencies(run_folder)
        measured = [circuit.window_frequency(middles, frequencies, stop - WINDOW, stop) for _, _, _, stop in SEGMENTS]
        print(f"code {CODE_A}: {measured[0] / 1e9:.4f} and {measured[1] / 1e9:.4f} GHz; "
              f"code {CODE_B}: {measured[3] / 1e9:.4f} and {measured[2] / 1e9:.4f} GHz", flush=True)

        # pick the band
        code, predicted, high, low = trim.choose_code(CODE_A, (measured[0], measured[1]), CODE_B, (measured[3], measured[2]))
        print(f"trim chose code {code}, predicted margin {predicted / 1e6:.1f} MHz", flush=True)

        # sweep the chosen code at both temperature ends
        margins = []
        changes = 0
        ends = {}
        for temperature in TEMPERATURES:
            run_folder = os.path.join(folder, f"sweep_{temperature}")
            spice.run(run_folder, "sweep", circuit.deck(f"Barley-Quad VTUNE sweep at {temperature} C",
                                                spice.header_at(header_path, temperature), netlist,
                                                circuit.bit_sources([(0.0, code)]), SWEEP, SWEEP[-1][0], STEP))
            middles, frequencies, vtune = circuit.cycle_frequencies(run_folder)
            settled = middles >= 20e-9
            f_max = float(frequencies[settled].max())
            f_min = float(frequencies[settled].min())
            ramp = (middles >= SWEEP[1][0]) & (middles <= SWEEP[2][0])
            changes += sign_changes(vtune[ramp], frequencies[ramp])
            ends[temperature] = (f_max, f_min)
            margins.append(min(f_max - trim.BAND_HIGH_HZ, trim.BAND_LOW_HZ - f_min))
            print(f"{temperature} C: {f_min / 1e9:.4f} to {f_max / 1e9:.4f} GHz", flush=True)
    except (spice.SpiceError, waveform.MeasureError, trim.TrimError, OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1

    print(f"margin_mhz = {min(margins) / 1e6:.3f}")
    print(f"code = {code}")
    print(f"kvco_sign_changes = {changes}")
    print(f"predicted_margin_mhz = {predicted / 1e6:.3f}")
    print(f"drift_cold_mhz = {(ends[-40][0] - high) / 1e6:.3f}")
    print(f"drift_hot_mhz = {(high - ends[85][0]) / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
