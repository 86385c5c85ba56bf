"""Band trim tests"""

import math

import pytest

from model import trim
from model.trim import TrimError

# a tank whose capacitance grows linearly with the code
LOW_END = (1.62e-19, 4.6e-21)
HIGH_END = (1.35e-19, 4.0e-21)


def frequency(end, code):
    offset, slope = end
    return 1.0 / math.sqrt(offset + slope * code)


def ends(code, reverse=False):
    pair = (frequency(HIGH_END, code), frequency(LOW_END, code))
    return pair[::-1] if reverse else pair


def best_by_search():
    scores = []
    for code in trim.CODES:
        high, low = frequency(HIGH_END, code), frequency(LOW_END, code)
        scores.append((trim.margin(high, low), code))
    return max(scores)


def test_fit_is_exact_for_a_linear_capacitance():
    print("1/f^2 linear in code predicts every code from two")
    fit = trim.fit_inverse_square(3, frequency(LOW_END, 3), 12, frequency(LOW_END, 12))
    for code in trim.CODES:
        assert trim.predict(fit, code) == pytest.approx(frequency(LOW_END, code), rel=1e-12)


def test_choice_matches_a_full_search():
    print("the chosen code is the one of largest margin over all sixteen")
    score, expected = best_by_search()
    code, predicted, _, _ = trim.choose_code(3, ends(3), 12, ends(12))
    assert code == expected
    assert predicted == pytest.approx(score, rel=1e-9)
    assert 0 < code < 15 and predicted > 0


def test_both_tuning_slopes_and_code_orders():
    print("VTUNE ends and codes given in either order give the same code")
    reference = trim.choose_code(3, ends(3), 12, ends(12))[0]
    assert trim.choose_code(3, ends(3, reverse=True), 12, ends(12, reverse=True))[0] == reference
    assert trim.choose_code(12, ends(12), 3, ends(3))[0] == reference
    assert trim.choose_code(12, ends(12, reverse=True), 3, ends(3, reverse=True))[0] == reference


def test_margin_convention():
    print("margin is the least of both band edges at both temperature ends")
    high, low = 2.60e9, 2.30e9
    assert trim.margin(high, low, 0.0, 0.0) == pytest.approx(min(high - trim.BAND_HIGH_HZ, trim.BAND_LOW_HZ - low))
    assert trim.margin(high, low, 20e6, 0.0) == pytest.approx(trim.BAND_LOW_HZ - low - 20e6)
    assert trim.margin(high, low, 0.0, 20e6) == pytest.approx(high - 20e6 - trim.BAND_HIGH_HZ)
    assert trim.margin(2.45e9, 2.30e9, 0.0, 0.0) < 0


def test_drift_moves_the_choice_toward_the_middle():
    print("a larger drift never chooses a code of smaller margin at that drift")
    for drift in (0.0, 25e6, 60e6):
        code, score, _, _ = trim.choose_code(3, ends(3), 12, ends(12), drift, drift)
        for other in trim.CODES:
            high, low = frequency(HIGH_END, other), frequency(LOW_END, other)
            assert trim.margin(high, low, drift, drift) <= score + 1.0


@pytest.mark.parametrize("bad", [0.0, -2.4e9, float("nan"), float("inf")])
def test_bad_measurement_fails(bad):
    print(f"a measured frequency of {bad} must fail")
    with pytest.raises(TrimError):
        trim.choose_code(3, (bad, 2.3e9), 12, ends(12))


def test_same_codes_fail():
    print("two measurements of one code cannot be fitted")
    with pytest.raises(TrimError):
        trim.choose_code(5, ends(5), 5, ends(5))


def test_command_line(capsys):
    print("the tester's command prints the chosen code")
    a, b = ends(3), ends(12)
    assert trim.main(["--code-a", "3", "--code-b", "12", "--a-hz", str(a[0]), str(a[1]),
                      "--b-hz", str(b[0]), str(b[1])]) == 0
    expected = best_by_search()[1]
    assert f"chosen code {expected}:" in capsys.readouterr().out
    assert trim.main(["--code-a", "3", "--code-b", "12", "--a-hz", "-1", "2e9", "--b-hz", "2e9", "2e9"]) == 1
    with pytest.raises(SystemExit):
        trim.main(["--code-a", "3", "--code-b", "16", "--a-hz", "2e9", "2e9", "--b-hz", "2e9", "2e9"])
    with pytest.raises(SystemExit):
        trim.main(["--code-a", "3", "--code-b", "12", "--a-hz", "2e9", "garbage", "--b-hz", "2e9", "2e9"])
