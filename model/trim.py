"""Production band trim"""

import argparse
import math
import sys

BAND_LOW_HZ = 2.400e9
BAND_HIGH_HZ = 2.4835e9
CODES = range(16)

# Frequency drift of a code's range from 27 C to the temperature ends (cold moves up, hot
# moves down). The hot figure is the tt function run at 27 C against 85 C (2.476 against
# 2.429 GHz); the cold one is taken equal until the trim bench has measured it.
DRIFT_COLD_HZ = 50e6
DRIFT_HOT_HZ = 50e6


class TrimError(Exception):
    pass


def fit_inverse_square(code_a, frequency_a, code_b, frequency_b):
    """Fit 1/f^2 = offset + slope * code through two measured codes."""
    if code_a == code_b:
        raise TrimError("the two trim codes must differ")
    for frequency in (frequency_a, frequency_b):
        if not (frequency > 0 and math.isfinite(frequency)):
            raise TrimError(f"measured frequency {frequency!r} is not a positive number")
    inverse_a = 1.0 / frequency_a**2
    inverse_b = 1.0 / frequency_b**2
    slope = (inverse_b - inverse_a) / (code_b - code_a)
    return inverse_a - slope * code_a, slope


def predict(fit, code):
    offset, slope = fit
    inverse = offset + slope * code
    if inverse <= 0:
        raise TrimError(f"the fit gives no frequency at code {code}")
    return 1.0 / math.sqrt(inverse)


def range_ends(high_fit, low_fit, code):
    """Highest and lowest frequency of a code over the tuning range, whichever end of VTUNE gives it."""
    one, other = predict(high_fit, code), predict(low_fit, code)
    return max(one, other), min(one, other)


def margin(high_hz, low_hz, drift_cold_hz=DRIFT_COLD_HZ, drift_hot_hz=DRIFT_HOT_HZ):
    """Least margin of the band inside a range that drifts up when cold and down when hot."""
    cold = min(high_hz + drift_cold_hz - BAND_HIGH_HZ, BAND_LOW_HZ - (low_hz + drift_cold_hz))
    hot = min(high_hz - drift_hot_hz - BAND_HIGH_HZ, BAND_LOW_HZ - (low_hz - drift_hot_hz))
    return min(cold, hot)


def choose_code(code_a, ends_a, code_b, ends_b, drift_cold_hz=DRIFT_COLD_HZ, drift_hot_hz=DRIFT_HOT_HZ):
    """Pick the code whose predicted range holds the band with the most margin at both temperatures.

    ends_a and ends_b are the frequencies measured at the two ends of VTUNE (in either order)
    at codes code_a and code_b, at 27 C.
    """
    first_fit = fit_inverse_square(code_a, ends_a[0], code_b, ends_b[0])
    second_fit = fit_inverse_square(code_a, ends_a[1], code_b, ends_b[1])
    best = None
    for code in CODES:
        high, low = range_ends(first_fit, second_fit, code)
        score = margin(high, low, drift_cold_hz, drift_hot_hz)
        if best is None or score > best[1]:
            best = (code, score, high, low)
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pick the Barley-Quad band code from two codes measured at 27 C.")
    parser.add_argument("--code-a", type=int, required=True)
    parser.add_argument("--code-b", type=int, required=True)
    parser.add_argument("--a-hz", type=float, nargs=2, required=True, metavar=("VTUNE_LOW", "VTUNE_HIGH"),
                        help="frequency of code A at VTUNE 0.3 V and 1.5 V")
    parser.add_argument("--b-hz", type=float, nargs=2, required=True, metavar=("VTUNE_LOW", "VTUNE_HIGH"),
                        help="frequency of code B at VTUNE 0.3 V and 1.5 V")
    arguments = parser.parse_args(argv)
    for code in (arguments.code_a, arguments.code_b):
        if code not in CODES:
            parser.error(f"code {code} is outside 0 to 15")
    try:
        code, score, high, low = choose_code(arguments.code_a, arguments.a_hz, arguments.code_b, arguments.b_hz)
    except TrimError as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    print(f"chosen code {code}: range {low / 1e9:.4f} to {high / 1e9:.4f} GHz at 27 C, "
          f"predicted margin {score / 1e6:.1f} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
