"""trim.py: codes from measured duty and frequency (design reviews R1 and F2)."""

import math

import numpy as np
import pytest

from lufsd.trim import (
    DUTY_PER_OS_CODE,
    FT_RATIO,
    LOOP_DUTY_FLICKER,
    LOOP_DUTY_NOISE_10,
    LOOP_NOISE_REF_HZ,
    TARGET_HZ,
    MAX_MEASUREMENTS,
    Measurement,
    TrimError,
    best_record,
    main,
    next_step,
    search,
    step_span_min,
    window_noise,
)


class Die:
    """A synthetic die at 27 C, 1.2 V, zero input.

    duty = 0.5 + gain (vos + dac(os)) + skew (ft - 8), dac(os) the sum of the OS steps from
    code 32 (step_v each, the 31/32 carry carry_v), f = f8 r^(ft - 8). skew is the duty an
    FT code moves (the comparator's edge skew times the frequency change).
    """

    def __init__(self, vos, step_v=0.5e-3, gain=2.0, f8=0.93e6, r=FT_RATIO, skew=0.0,
                 carry_v=None, steps_v=None):
        self.vos, self.gain, self.f8, self.r, self.skew = vos, gain, f8, r, skew
        steps = np.full(63, step_v) if steps_v is None else np.asarray(steps_v, float)
        if carry_v is not None:
            steps[31] = carry_v  # the step from code 31 to 32
        self.level = np.concatenate([[0.0], np.cumsum(steps)])
        self.level -= self.level[32]
        self.log: list[tuple[int, int]] = []

    def offset_v(self, os):
        return self.vos + self.level[os]

    def duty(self, os, ft):
        return 0.5 + self.gain * self.offset_v(os) + self.skew * (ft - 8)

    def freq(self, ft):
        return self.f8 * self.r ** (ft - 8)

    def measure(self, os, ft):
        assert 0 <= os <= 63 and 0 <= ft <= 15, "the procedure asked for a code out of range"
        self.log.append((os, ft))
        return self.duty(os, ft), self.freq(ft)

    def record(self, os, ft):
        return Measurement(os, ft, *self.measure(os, ft))


def trimmed(die):
    st, records = search(die.measure)
    return st, records


def assert_best_at_final_ft(st, records):
    """No measured code at the final FT has its duty nearer 0.5 than the one returned."""
    got = best_record(records, st)
    for m in records:
        if m.ft == st.ft:
            assert abs(got.duty - 0.5) <= abs(m.duty - 0.5), (got, m)


@pytest.mark.parametrize("vos_mv", [-16.0, -15.5, -5.0, -0.2, 0.0, 0.3, 5.0, 15.5, 16.0])
def test_16mv_sample_trims_within_half_a_step(vos_mv):
    """The range is -16 to +15.5 mV of correction: -16 mV ends at code 63, 0.5 mV short."""
    die = Die(vos_mv * 1e-3)
    st, records = trimmed(die)
    assert st.done and 0 <= st.os <= 63 and 0 <= st.ft <= 15
    assert abs(die.offset_v(st.os)) <= (0.5e-3 if vos_mv == -16.0 else 0.25e-3) + 1e-12
    assert st.clamped == (vos_mv == -16.0)
    assert_best_at_final_ft(st, records)


def test_ci_sample_2_the_worse_second_measurement_is_not_returned():
    """Release 0.1, CI sample 2: OS 32 read -0.43 mV (duty 0.500884); OS 31 at FT 9 read
    +0.58 mV (duty 0.498804), a 1 mV carry. The worse code must not come back."""
    gain = 2.06
    die = Die((0.500884 - 0.5) / gain, gain=gain, carry_v=1.01e-3, f8=0.99e6)  # 0.500884 at 32
    st, records = trimmed(die)
    assert (31, 9) in die.log  # the first move, as in release 0.1
    assert st.os == 32 and st.ft == 9  # measured better than OS 31 at FT 9
    assert_best_at_final_ft(st, records)
    assert abs(die.offset_v(st.os)) < abs(die.offset_v(31))


@pytest.mark.parametrize("second_worse", [0.8, 1.0, 1.6, 2.5])
def test_a_second_measurement_worse_than_the_first_is_not_returned(second_worse):
    """FT already right: the first move lands farther from 0.5 than mid code was."""
    vos = 0.3e-3
    die = Die(vos, carry_v=vos + second_worse * 0.5e-3, f8=1.05e6)
    st, records = trimmed(die)
    assert records[1].os == 31 and abs(records[1].duty - 0.5) > abs(records[0].duty - 0.5)
    assert st.os == 32 and st.ft == 8
    assert_best_at_final_ft(st, records)


@pytest.mark.parametrize("skew", [-5e-4, -2e-4, 2e-4, 5e-4])
@pytest.mark.parametrize("f8", [0.70e6, 1.45e6])
@pytest.mark.parametrize("vos_mv", [-9.0, 0.2, 7.3])
def test_ft_moving_the_duty_does_not_corrupt_the_os_step(skew, f8, vos_mv):
    """FT moves 5-7 codes, and the duty by up to 3.5 OS codes: the step is taken at the
    final FT only, so the trim still lands within half a step at that FT."""
    die = Die(vos_mv * 1e-3, step_v=0.45e-3, f8=f8, skew=skew)
    st, records = trimmed(die)
    assert abs(st.ft - 8) >= 5
    resid = die.duty(st.os, st.ft) - 0.5
    assert abs(resid) <= 0.5 * die.gain * 0.45e-3 + 1e-12
    assert st.duty_step == DUTY_PER_OS_CODE or st.duty_step == pytest.approx(
        die.gain * 0.45e-3, rel=1e-9)
    assert_best_at_final_ft(st, records)


@pytest.mark.parametrize("step_mv", [0.35, 0.40, 0.65, 0.70])
@pytest.mark.parametrize("vos_mv", [-10.5, 3.1, 7.0, 10.5])
def test_step_off_nominal_still_trims_within_half_a_step(step_mv, vos_mv):
    die = Die(vos_mv * 1e-3, step_v=step_mv * 1e-3)
    st, records = trimmed(die)
    assert abs(die.offset_v(st.os)) <= step_mv / 2 * 1e-3 + 1e-12
    assert_best_at_final_ft(st, records)


def population(rng, n, harsh):
    """Synthetic dies inside the codes' reach. Realistic: step 0.45-0.55 mV, FT ratio
    1.05-1.06. Harsh: step 0.35-0.7 mV (the corners' spread), ratio 1.05-1.065. Both: a
    5 % unit spread, +-40 % (at least half a step) at the 15/16, 31/32 and 47/48 carries,
    duty gain 1.8-2.3 per volt, FT skew +-4e-4 a code, f(8) 0.76-1.4 MHz."""
    for _ in range(n):
        step = rng.uniform(0.35e-3, 0.7e-3) if harsh else rng.uniform(0.45e-3, 0.55e-3)
        steps = step * (1 + 0.05 * rng.standard_normal(63))
        for k in (15, 31, 47):
            steps[k] = step * (1 + 0.4 * rng.standard_normal())
        steps = np.maximum(steps, 0.5 * step)
        yield Die(rng.uniform(-0.9, 0.9) * 31 * step, gain=rng.uniform(1.8, 2.3),
                  f8=rng.uniform(0.76e6, 1.4e6),
                  r=rng.uniform(1.05, 1.065 if harsh else 1.06),
                  skew=rng.uniform(-4e-4, 4e-4), steps_v=steps)


@pytest.mark.parametrize("harsh", [False, True])
def test_measurements_a_die_needs(harsh):
    """Every die: the best measured code at the final FT comes back, the frequency within
    about half an FT step of 1.05 MHz, the search bound never reached. Realistic dies
    take 3-4 measurements or fewer (mean at most 3.5, nine in ten at most 4)."""
    counts = []
    for die in population(np.random.default_rng(7), 400, harsh):
        st, records = trimmed(die)
        counts.append(len(records))
        assert_best_at_final_ft(st, records)
        assert abs(math.log(die.freq(st.ft) / 1.05e6)) <= 0.5 * math.log(die.r) + 0.01
    assert max(counts) < MAX_MEASUREMENTS
    if not harsh:
        assert np.mean(counts) <= 3.5
        assert np.percentile(counts, 90) <= 4


def test_unequal_codes_offered_in_both_orders():
    """Records in either order give the same decision, each code in its own place."""
    die = Die(-7e-3, step_v=0.6e-3, f8=0.8e6, r=1.06)
    a = die.record(32, 8)
    b = die.record(45, 13)
    c = die.record(44, 13)
    for recs in ([a, b], [b, a], [a, b, c], [c, b, a], [b, c, a]):
        st = next_step(recs)
        assert (st.os, st.ft) == (next_step([a, b] if len(recs) == 2 else [a, b, c]).os,
                                  next_step([a, b] if len(recs) == 2 else [a, b, c]).ft)
    st2 = next_step([b, a])
    assert st2.ft_ratio == pytest.approx(1.06, rel=1e-9)
    assert st2.os != st2.ft  # a swap of the two codes would show
    # FT stays; OS moves at the final FT from the record there, with the nominal step
    assert st2.ft == 13 and st2.os == 45 - round((b.duty - 0.5) / DUTY_PER_OS_CODE) != 45


def test_codes_come_back_in_their_places():
    """OS and FT differ, so a swap of the two would show."""
    die = Die(+6e-3, f8=0.80e6)  # OS must go down, FT up
    st, _ = trimmed(die)
    assert st.os == 32 - round(2.0 * 6e-3 / DUTY_PER_OS_CODE)
    assert st.ft == 8 + round(math.log(1.05e6 / 0.80e6) / math.log(FT_RATIO))
    die2 = Die(-6e-3, f8=1.40e6)  # OS up, FT down
    st2, _ = trimmed(die2)
    assert st2.os > 32 and st2.ft < 8


def test_codes_stay_in_range_and_clamping_is_reported():
    die = Die(40e-3, f8=0.3e6)
    st, records = trimmed(die)
    assert st.os == 0 and st.ft == 15 and st.clamped
    assert all(0 <= m.os <= 63 and 0 <= m.ft <= 15 for m in records)


@pytest.mark.parametrize("bad", [
    Measurement(os=32, ft=8, duty=1.2, freq_hz=1e6),
    Measurement(os=64, ft=8, duty=0.5, freq_hz=1e6),
    Measurement(os=32, ft=-1, duty=0.5, freq_hz=1e6),
    Measurement(os=32, ft=8, duty=0.5, freq_hz=0.0),
    Measurement(os=32, ft=8, duty=float("nan"), freq_hz=1e6),
    Measurement(os=32, ft=8, duty=0.5, freq_hz=float("inf")),
])
def test_bad_measurement_refused(bad):
    with pytest.raises(TrimError):
        next_step([bad])


def test_implausible_step_refused():
    a = Measurement(os=32, ft=8, duty=0.50, freq_hz=1.05e6)
    b = Measurement(os=40, ft=8, duty=0.40, freq_hz=1.05e6)  # duty fell as OS rose
    with pytest.raises(TrimError, match="wrong way with OS"):
        next_step([a, b])


def test_implausible_ratio_refused():
    a = Measurement(os=32, ft=8, duty=0.50, freq_hz=1.0e6)
    b = Measurement(os=32, ft=12, duty=0.50, freq_hz=0.8e6)  # f fell as FT rose
    with pytest.raises(TrimError, match="wrong way with FT"):
        next_step([a, b])


def test_the_same_codes_twice_refused():
    a = Measurement(os=32, ft=8, duty=0.50, freq_hz=1.0e6)
    with pytest.raises(TrimError, match="twice"):
        next_step([a, Measurement(32, 8, 0.501, 1.0e6)])


def test_tester_command(capsys, tmp_path):
    die = Die(-5e-3, f8=0.93e6)
    assert main([]) == 0
    assert capsys.readouterr().out.split("\n")[:3] == ["os = 32", "ft = 8", "status = measure"]
    d0, f0 = die.measure(32, 8)
    assert main([str(float(d0)), str(float(f0))]) == 0
    out = capsys.readouterr().out.split("\n")
    assert out[0] == "os = 42" and out[1] == "ft = 10" and out[2] == "status = measure"
    # the whole procedure through the command, records in a file
    path = tmp_path / "records.txt"
    lines = ["# OS FT DUTY FREQ_HZ"]
    for _ in range(MAX_MEASUREMENTS):
        path.write_text("\n".join(lines) + "\n")
        assert main(["--records", str(path)]) == 0
        out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
        if out["status"] == "trimmed":
            break
        os_code, ft_code = int(out["os"]), int(out["ft"])
        lines.append(f"{os_code} {ft_code} {float(die.duty(os_code, ft_code))!r} {die.freq(ft_code)!r}")
    assert out["status"] == "trimmed"
    st, _ = search(die.measure)
    assert (int(out["os"]), int(out["ft"])) == (st.os, st.ft)
    assert main(["1.5", "0.93e6"]) == 1
    assert main(["0.49", "0.93e6", "42", "10.5", "0.5", "1e6"]) == 1
    assert main(["0.49", "0.93e6", "42", "10"]) == 1
    assert "trim:" in capsys.readouterr().err


# Bad tester data (release 0.3, issue item 2): each gives a clear error on stderr, exit 1
# and no codes on stdout. Records after the first are OS FT DUTY FREQ_HZ.
@pytest.mark.parametrize("args, says", [
    (["0.5x", "1.0e6"], "not a number"),                         # non-numeric duty
    (["0.5", "1.0e6", "33", "eight", "0.5", "1e6"], "not a number"),  # non-numeric code
    (["0.5", "nan"], "not a finite number"),                      # a field that is no value
    (["0.5", "1.0e6", "nan", "8", "0.5", "1e6"], "not a finite number"),
    (["1.0", "1.0e6"], "is not a duty"),                          # duty outside (0, 1)
    (["0.0", "1.0e6"], "is not a duty"),
    (["-0.2", "1.0e6"], "is not a duty"),
    (["0.5", "0"], "is not a frequency"),                         # frequency not positive
    (["0.5", "-1e6"], "is not a frequency"),
    (["0.5", "1.0e3"], "far outside"),                            # far below the macro
    (["0.5", "50e6"], "far outside"),                             # far above it
    (["0.5", "1.0e6", "64", "8", "0.5", "1e6"], "out of range"),  # OS code out of range
    (["0.5", "1.0e6", "32", "16", "0.5", "1e6"], "out of range"),  # FT code out of range
    (["0.5", "1.0e6", "-1", "8", "0.5", "1e6"], "out of range"),
    (["0.5", "1.0e6", "31.5", "8", "0.5", "1e6"], "whole numbers"),
    (["0.5", "1.0e6", "32", "8", "0.501", "1e6"], "twice"),       # the same codes twice
    (["0.496", "1.0e6", "36", "8", "0.492", "1e6"], "wrong way with OS"),  # duty fell with OS
    (["0.5", "1.0e6", "32", "11", "0.5", "0.85e6"], "wrong way with FT"),  # f fell with FT
])
def test_bad_tester_data_gives_an_error_and_no_codes(capsys, args, says):
    assert main(args) == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert out.err.startswith("trim:") and says in out.err, out.err


def test_bad_tester_data_in_a_records_file(capsys, tmp_path):
    path = tmp_path / "records.txt"
    path.write_text("# OS FT DUTY FREQ_HZ\n32 8 0.5 1.0e6\n40 8 0.4 1.0e6\n")
    assert main(["--records", str(path)]) == 1
    out = capsys.readouterr()
    assert out.out == "" and "wrong way with OS" in out.err
    path.write_text("32 8 0.5 1.0e6 7\n")
    assert main(["--records", str(path)]) == 1
    assert "four numbers" in capsys.readouterr().err


# ---- measurement noise (review of release 0.3, G4)

# The windows a tester may use and the duty noise each implies (window_noise at 1.05 MHz):
# 10 periods with exact edge times (the loop's own noise only), 10 and 1,000 periods counted
# by the demodulator's 100 MHz clock; and the review's two synthetic levels.
WITHIN_FLOOR_1000 = 0.95  # share of dies within +-1 mV, 1,000-period windows at 100 MHz
NOISE_CASES = [
    ("10 periods, exact edges", window_noise(10, TARGET_HZ, clock_hz=None)),
    ("10 periods, 100 MHz count", window_noise(10, TARGET_HZ)),
    ("1,000 periods, 100 MHz count", window_noise(1000, TARGET_HZ)),
    ("review level 3e-4", 3e-4),
    ("review level 1e-3", 1e-3),
]


def noisy_trim(die, noise, rng, assume):
    """The procedure against a die whose duty readings carry Gaussian noise of rms `noise` and
    whose frequency readings carry 1e-3 relative; the procedure told `assume`."""
    def measure(os, ft):
        duty, freq = die.measure(os, ft)
        return duty + noise * rng.standard_normal(), freq * (1 + 1e-3 * rng.standard_normal())
    return search(measure, noise=assume)


def test_window_noise():
    """The loop's white part, 2.4e-4 over 10 periods at 1.07 MHz, falls as f / N; its 1/f part
    stays at 7e-5 (review of release 0.4, H2: 6-7.5e-5 over 1,000 periods, not 2.2e-5); the
    count adds f / (fs sqrt(6 N)) at the measured frequency."""
    f = LOOP_NOISE_REF_HZ
    assert window_noise(10, f, clock_hz=None) == pytest.approx(
        math.hypot(LOOP_DUTY_NOISE_10, LOOP_DUTY_FLICKER))
    assert window_noise(1000, f, clock_hz=None) == pytest.approx(math.hypot(2.4e-5, 7e-5))
    assert window_noise(1000, 2 * f, clock_hz=None) == pytest.approx(
        math.hypot(2.4e-5 * math.sqrt(2), 7e-5))
    assert window_noise(1000, 1.05e6) == pytest.approx(
        math.sqrt(2.4e-5 ** 2 * 1.05 / 1.07 + 7e-5 ** 2 + 1.36e-4 ** 2), rel=0.01)
    assert window_noise(10, 1.05e6) == pytest.approx(math.hypot(2.4e-4, 1.36e-3), rel=0.02)
    assert step_span_min(0.0) == 1 and step_span_min(1.36e-4) == 2 and step_span_min(3e-4) == 5
    with pytest.raises(TrimError):
        window_noise(0, f)
    with pytest.raises(TrimError):
        window_noise(10, 0.0)
    with pytest.raises(TrimError):
        next_step([], noise=-1.0)


def test_a_noisy_step_is_no_bad_data():
    """A step that noise took below 0.25 of nominal, or the wrong way, is no error when the
    procedure knows the noise; beyond four sigmas it still is."""
    a = Measurement(32, 8, 0.5040, 1.05e6)
    b = Measurement(31, 8, 0.5041, 1.05e6)  # the wrong way by 1e-4
    with pytest.raises(TrimError, match="wrong way"):
        next_step([a, b])
    st = next_step([a, b], noise=3e-4)
    assert st.duty_noise == 3e-4 and st.step_span == 0  # one code apart: the nominal step
    assert not st.done and st.os < 31
    c = Measurement(31, 8, 0.5040 + 4 * math.sqrt(2) * 3e-4 + 1e-5, 1.05e6)
    with pytest.raises(TrimError, match="wrong way"):
        next_step([a, c], noise=3e-4)


@pytest.mark.parametrize("harsh", [False, True])
def test_noisy_dies_keep_their_codes(harsh, capsys):
    """Dies measured with noise at each window: the procedure told the noise returns codes
    for every die (a production trim loses no die to a noisy step). Printed, a listed figure
    and no bar: the share that ends within +-1 mV of zero offset, and how many dies the
    procedure loses when it takes the same noisy records as exact (release 0.3's). One floor
    (review of release 0.4, lesser): with 1,000-period windows counted at 100 MHz at least
    WITHIN_FLOOR_1000 of the dies end within +-1 mV; the other shares are printed figures."""
    n = 1000
    lines = []
    shares = {}
    for name, noise in [("exact records", 0.0)] + NOISE_CASES:
        rng = np.random.default_rng(11)
        within, lost_exact, counts = 0, 0, []
        for die in population(np.random.default_rng(7), n, harsh):
            st, records = noisy_trim(die, noise, rng, noise)  # never a TrimError
            counts.append(len(records))
            # the input-referred offset at the final codes, FT's duty shift included
            within += abs(die.duty(st.os, st.ft) - 0.5) / die.gain <= 1e-3
            try:
                noisy_trim(die, noise, rng, 0.0)
            except TrimError:
                lost_exact += 1
        shares[name] = within / n
        lines.append(f"trim with noise ({'harsh' if harsh else 'realistic'} dies, {n}): {name}, "
                     f"duty noise {noise:.3g} rms: {within / n:.1%} within +-1 mV, "
                     f"{np.mean(counts):.2f} measurements a die (at most {max(counts)}); "
                     f"taken as exact, {lost_exact} lost")
    with capsys.disabled():
        print("\n" + "\n".join(lines))
    assert shares["1,000 periods, 100 MHz count"] >= WITHIN_FLOOR_1000


def test_tester_command_states_its_noise(capsys):
    """--periods gives the window; the answer states the duty noise it implies."""
    assert main(["--periods", "1000", "0.503", "0.95e6"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    # the window's noise at the measured frequency, not the trim's aim
    assert float(out["duty_noise"]) == pytest.approx(window_noise(1000, 0.95e6), rel=5e-3)
    assert main(["--periods", "10", "--clock-mhz", "0", "0.503", "0.95e6"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(out["duty_noise"]) == pytest.approx(window_noise(10, 0.95e6, None), rel=5e-3)
    assert main(["--periods", "0", "0.503", "0.95e6"]) == 1
    assert "trim:" in capsys.readouterr().err
