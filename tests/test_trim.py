"""trim.py: codes from measured duty and frequency (design review R1)."""

import math

import pytest

from lufsd.trim import DUTY_PER_OS_CODE, FT_RATIO, Measurement, TrimError, trim


class Die:
    """A synthetic die: duty = 0.5 + gain (vos + (os - 32) step_v), f = f8 r^(ft - 8)."""

    def __init__(self, vos, step_v=0.5e-3, gain=2.0, f8=0.93e6, r=FT_RATIO):
        self.vos, self.step_v, self.gain, self.f8, self.r = vos, step_v, gain, f8, r

    def measure(self, os, ft):
        duty = 0.5 + self.gain * (self.vos + (os - 32) * self.step_v)
        return Measurement(os=os, ft=ft, duty=duty, freq_hz=self.f8 * self.r ** (ft - 8))

    def residual_mv(self, codes):
        return 1e3 * (self.vos + (codes.os - 32) * self.step_v)


def two_point(die):
    m0 = die.measure(32, 8)
    c1 = trim([m0])
    m1 = die.measure(c1.os, c1.ft)
    return trim([m0, m1]) if (m1.os != m0.os or m1.ft != m0.ft) else c1


@pytest.mark.parametrize("vos_mv", [-16.0, -15.5, -5.0, 0.0, 5.0, 15.5, 16.0])
def test_16mv_sample_trims_within_1mv(vos_mv):
    die = Die(vos_mv * 1e-3)
    codes = trim([die.measure(32, 8)])
    assert abs(die.residual_mv(codes)) <= 1.0


@pytest.mark.parametrize("vos_mv", [-12.0, 7.0, 12.0])
@pytest.mark.parametrize("step_mv", [0.40, 0.65])
def test_second_measurement_refines_the_step(vos_mv, step_mv):
    """A DAC step 20-30 % off nominal: one point misses by more than a step, two do not."""
    die = Die(vos_mv * 1e-3, step_v=step_mv * 1e-3)
    one = trim([die.measure(32, 8)])
    two = two_point(die)
    assert abs(die.residual_mv(two)) <= step_mv / 2 + 1e-9
    assert abs(die.residual_mv(two)) <= abs(die.residual_mv(one))
    assert two.duty_step == pytest.approx(die.gain * step_mv * 1e-3, rel=1e-6)


def test_unequal_codes_offered_in_both_orders():
    die = Die(-7e-3, step_v=0.6e-3, f8=0.8e6, r=1.06)
    a = die.measure(32, 8)
    b = die.measure(45, 13)
    ab, ba = trim([a, b]), trim([b, a])
    assert (ab.os, ab.ft) == (ba.os, ba.ft)
    assert ab.duty_step == pytest.approx(ba.duty_step)
    assert ab.ft_ratio == pytest.approx(ba.ft_ratio)
    assert ab.ft_ratio == pytest.approx(1.06, rel=1e-9)


def test_codes_come_back_in_their_places():
    """OS and FT differ, so a swap of the two would show."""
    die = Die(+6e-3, f8=0.80e6)  # OS must go down, FT up
    c = trim([die.measure(32, 8)])
    assert c.os == 32 - round(2.0 * 6e-3 / DUTY_PER_OS_CODE)
    assert c.ft == 8 + round(math.log(1.05e6 / 0.80e6) / math.log(FT_RATIO))
    assert c.os != c.ft
    die2 = Die(-6e-3, f8=1.40e6)  # OS up, FT down
    c2 = trim([die2.measure(32, 8)])
    assert c2.os > 32 and c2.ft < 8


def test_clamped_codes_are_reported():
    c = trim([Die(40e-3).measure(32, 8)])
    assert c.os == 0 and c.clamped


@pytest.mark.parametrize("bad", [
    Measurement(os=32, ft=8, duty=1.2, freq_hz=1e6),
    Measurement(os=64, ft=8, duty=0.5, freq_hz=1e6),
    Measurement(os=32, ft=8, duty=0.5, freq_hz=0.0),
])
def test_bad_measurement_refused(bad):
    with pytest.raises(TrimError):
        trim([bad])


def test_implausible_step_refused():
    a = Measurement(os=32, ft=8, duty=0.50, freq_hz=1e6)
    b = Measurement(os=40, ft=8, duty=0.40, freq_hz=1e6)  # duty fell as OS rose
    with pytest.raises(TrimError, match="step"):
        trim([a, b])


def test_tester_command(capsys):
    from lufsd.trim import main

    assert main(["0.49", "0.93e6"]) == 0
    out = capsys.readouterr().out.split("\n")
    assert out[0] == "os = 42" and out[1].startswith("ft = ")
    assert main(["0.49", "0.93e6", "42", "10", "0.5005", "1.03e6"]) == 0
    assert main(["1.5", "0.93e6"]) == 1


def test_close_codes_keep_the_nominal_step():
    """One OS code apart, FT's own small duty shift must not set the step (a bench case:
    OS 32 -> 33 with FT 8 -> 11 read a negative step)."""
    a = Measurement(os=32, ft=8, duty=0.4992, freq_hz=0.94e6)
    b = Measurement(os=33, ft=11, duty=0.4987, freq_hz=1.10e6)
    c = trim([a, b])
    assert c.duty_step == DUTY_PER_OS_CODE
    assert c.ft_ratio == pytest.approx((1.10 / 0.94) ** (1 / 3))
