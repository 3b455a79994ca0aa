"""measure.py recovers known square waves and refuses what it cannot measure."""

import numpy as np
import pytest

from lufsd.measure import MeasureError, crossings, first_edge, offset, polarity, square, whole_periods

VDD = 1.2


def wave(duty, period, t_stop, delay=0.3e-6, edge=1e-9, step=2e-9):
    """A trapezoidal square wave of known duty and period, sampled like a transient."""
    t = np.arange(0.0, t_stop, step)
    phase = np.mod(t - delay, period)
    high = duty * period
    v = np.where(phase < high, VDD, 0.0)
    # finite edges: ramps of `edge` at each transition
    ramp_up = phase < edge
    v = np.where(ramp_up, VDD * phase / edge, v)
    ramp_dn = (phase >= high) & (phase < high + edge)
    v = np.where(ramp_dn, VDD * (1 - (phase - high) / edge), v)
    v = np.where(t < delay, 0.0, v)
    return t, v


@pytest.mark.parametrize("duty,period", [(0.5, 1e-6), (0.1, 2.8e-6), (0.9, 2.8e-6), (0.3, 0.7e-6)])
def test_known_square_is_recovered(duty, period):
    t, v = wave(duty, period, 40e-6)
    s = square(t, v, VDD / 2, 1e-6, 39e-6)
    assert s.duty == pytest.approx(duty, abs=2e-4)
    assert s.freq_hz == pytest.approx(1 / period, rel=1e-4)
    assert s.periods >= 10


def test_both_polarities_distinguished():
    t, v = wave(0.3, 1e-6, 20e-6)
    hi = square(t, v, VDD / 2, 1e-6, 19e-6)
    lo = square(t, VDD - v, VDD / 2, 1e-6, 19e-6)
    assert hi.duty == pytest.approx(0.3, abs=2e-4)
    assert lo.duty == pytest.approx(0.7, abs=2e-4)
    assert polarity(-0.1, lo.duty, 0.1, hi.duty) == -1
    assert polarity(-0.1, hi.duty, 0.1, lo.duty) == 1


def test_truncated_waveform_fails():
    t, v = wave(0.5, 1e-6, 12e-6)
    with pytest.raises(MeasureError, match="truncated"):
        square(t, v, VDD / 2, 1e-6, 20e-6)
    with pytest.raises(MeasureError, match="truncated"):
        whole_periods(t, v, VDD / 2, 5e-6, 35e-6)


def test_too_few_periods_fail():
    t, v = wave(0.5, 3e-6, 20e-6)
    with pytest.raises(MeasureError, match="whole periods"):
        square(t, v, VDD / 2, 1e-6, 19e-6)


def test_flat_output_has_no_edge():
    t = np.linspace(0, 10e-6, 1000)
    v = np.zeros_like(t)
    with pytest.raises(MeasureError, match="0 edges after"):
        first_edge(t, v, VDD / 2, 1e-6)
    assert whole_periods(t, v, VDD / 2, 1e-6, 9e-6) == 0


def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.2, 0.0])
    assert crossings(t, v, 0.6, True)[0] == pytest.approx(0.5)
    assert crossings(t, v, 0.6, False)[0] == pytest.approx(1.5)


def test_offset_from_two_points():
    # duty 0.49 at zero input, gain 2 per volt: the duty is 0.5 at +5 mV
    vos, gain = offset(0.49, 0.49 + 2 * 0.05, 0.05)
    assert gain == pytest.approx(2.0)
    assert vos == pytest.approx(0.005)
    with pytest.raises(MeasureError):
        offset(0.5, 0.4, 0.05)
