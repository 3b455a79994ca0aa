"""model.py: the loop model against its own equations (specification, sections 1 and 4)."""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.signal import welch

from lufsd import model
from lufsd.measure import MeasureError, count_error_bound, count_noise_density, count_noise_window
from lufsd.model import (
    NOISE_STEP,
    Edges,
    ModelError,
    Params,
    Readout,
    Tone,
    dc_point,
    dc_readout_errors,
    duty_freq,
    noise_sequence,
    read_edges,
    readout_edges,
    simulate,
    sndr,
    write_edges,
)

ROOT = Path(__file__).resolve().parents[1]
G, I_FB, C_F, EPS = 2e-6, 0.5e-6, 2.5e-12, 0.04  # the architecture's loop: 250 mV full scale
K = I_FB / C_F


def ideal(**change) -> Params:
    """Linear V-I, no delay, no skew, no leak, no noise; fields overridden by `change`."""
    base = dict(corner="test", vdd=1.2, c_f=C_F, i_fb=I_FB, vi_poly=[0.0, G], i_os=0.0,
                eps_hi=EPS, eps_lo=EPS, td_rise=0.0, td_fall=0.0, skew=0.0, g_leak=0.0,
                noise_white=0.0, noise_fc=0.0, source={"run": "test"})
    base.update(change)
    return Params(**base)


# A noise level like the architecture's budget: 58 uV rms in 10 kHz at the input, as a current
NOISE_WHITE = (G * 58e-6) ** 2 / 10e3


@pytest.mark.parametrize("vd", [-0.2, -0.1, -0.03, 0.0, 0.05, 0.15, 0.2])
def test_ideal_limit_duty_and_period(vd):
    v = G * vd / I_FB
    duty, freq = dc_point(ideal(), vd, noise=False)
    assert duty == pytest.approx((1 + v) / 2, rel=1e-9, abs=1e-12)
    assert 1 / freq == pytest.approx(4 * EPS / (K * (1 - v * v)), rel=1e-9)


@pytest.mark.parametrize("vd,td_r,td_f", [(0.0, 25e-9, 25e-9), (0.12, 25e-9, 25e-9),
                                          (-0.18, 25e-9, 25e-9), (0.1, 20e-9, 35e-9),
                                          (-0.15, 40e-9, 10e-9)])
def test_delay_exact_period_and_duty(vd, td_r, td_f):
    """During a delay Vd ramps on with the old slope, so it overshoots by slope * t_d:
    with E = eps_hi + eps_lo, up = K (1 + v), down = K (1 - v),
        high time = (E + up td_r) / down + td_f,   low time = (E + down td_f) / up + td_r,
        T = (E + up td_r + down td_f) (1 / up + 1 / down),   duty = up / (up + down) = (1 + v) / 2.
    With equal delays T = 4 (eps + K t_d) / (K (1 - v^2)): eps_eff = eps + K t_d is exact."""
    eps_hi, eps_lo = 0.041, 0.037
    p = ideal(td_rise=td_r, td_fall=td_f, eps_hi=eps_hi, eps_lo=eps_lo)
    v = G * vd / I_FB
    up, down = K * (1 + v), K * (1 - v)
    e = eps_hi + eps_lo + up * td_r + down * td_f
    duty, freq = dc_point(p, vd, noise=False)
    assert 1 / freq == pytest.approx(e / up + e / down, rel=1e-9)
    assert duty == pytest.approx((1 + v) / 2, rel=1e-9)
    if td_r == td_f:
        eps = (eps_hi + eps_lo) / 2
        assert 1 / freq == pytest.approx(4 * (eps + K * td_r) / (K * (1 - v * v)), rel=1e-9)


def test_skew_moves_out_duty_not_dac():
    skew = 3e-9
    p0, p1 = ideal(td_rise=25e-9, td_fall=28e-9), ideal(td_rise=25e-9, td_fall=28e-9, skew=skew)
    e0 = simulate(p0, 0.07, 60e-6, noise=False)
    e1 = simulate(p1, 0.07, 60e-6, noise=False)
    n = 30
    dac0 = duty_freq(e0.dac_rise, e0.dac_fall, n, skip=3)
    dac1 = duty_freq(e1.dac_rise, e1.dac_fall, n, skip=3)
    out0 = duty_freq(e0.rise, e0.fall, n, skip=3)
    out1 = duty_freq(e1.rise, e1.fall, n, skip=3)
    assert dac1 == pytest.approx(dac0, rel=1e-12)  # the DAC does not see the skew
    assert out0[0] == pytest.approx(dac0[0], rel=1e-12)
    assert out1[0] == pytest.approx(dac1[0] - skew * dac1[1], rel=1e-9)  # OUT: minus skew * f
    assert out1[1] == pytest.approx(dac1[1], rel=1e-12)
    assert np.allclose(e1.rise - e1.dac_rise, skew / 2, rtol=0, atol=1e-18)
    assert np.allclose(e1.fall - e1.dac_fall, -skew / 2, rtol=0, atol=1e-18)


def test_leak_exact_exponential_segments():
    """g_leak > 0, DC: each ramp is exponential toward (I - s i_fb) / g with tau = c_f / g."""
    g, vd = 2e-6, 0.08
    p = ideal(g_leak=g, i_os=3e-9, vi_poly=[1e-9, G])
    i_in = 1e-9 + G * vd + 3e-9
    tau = C_F / g
    v_up, v_dn = (i_in + I_FB) / g, (i_in - I_FB) / g
    t_low = tau * math.log((v_up + EPS) / (v_up - EPS))  # -eps to +eps, DAC low
    t_high = tau * math.log((EPS - v_dn) / (-EPS - v_dn))  # +eps to -eps, DAC high
    duty, freq = dc_point(p, vd, noise=False)
    assert 1 / freq == pytest.approx(t_low + t_high, rel=1e-9)
    assert duty == pytest.approx(t_high / (t_low + t_high), rel=1e-9)


@pytest.mark.parametrize("step", [NOISE_STEP, 2e-6])
def test_tone_cubic_leak_against_an_ode_solver(step, monkeypatch):
    """The closed form (tone, cubic V-I, leak, offset) against scipy's DOP853 with events.
    With the bracket grid at 2 us (against 50 ns) the tone bends Vd inside a step, the
    step's bounds cannot decide and the halving search must: it is counted."""
    monkeypatch.setattr(model, "NOISE_STEP", step)
    halvings = []
    undecided = model._Loop.undecided
    monkeypatch.setattr(model._Loop, "undecided",
                        lambda self, *a: halvings.append(1) or undecided(self, *a))
    p = ideal(vi_poly=[2e-9, G, 0.0, -4e-6], g_leak=1e-6, i_os=-5e-9)
    tone = Tone(0.15, 150e3, dc=0.02)
    t_stop = 25e-6
    e = simulate(p, tone, t_stop, noise=False)
    assert (len(halvings) > 0) == (step > 1e-6)

    def rhs(t, y, s):
        vd = tone.dc + tone.amp * math.sin(2 * math.pi * tone.freq * t)
        i_in = np.polynomial.polynomial.polyval(vd, p.vi_poly)
        return [(i_in + p.i_os - s * p.i_fb - p.g_leak * y[0]) / p.c_f]

    t, y, s, switches = 0.0, 0.0, -1, []
    while True:
        level = p.eps_hi if s < 0 else -p.eps_lo
        event = lambda t, y, s: y[0] - level  # noqa: E731
        event.terminal = True
        sol = solve_ivp(rhs, (t, t_stop), [y], args=(s,), events=event, method="DOP853",
                        rtol=1e-13, atol=1e-18)
        if not sol.t_events[0].size:
            break
        t, y, s = float(sol.t_events[0][0]), level, -s
        switches.append(t)
    ours = np.sort(np.concatenate((e.dac_rise, e.dac_fall)))
    assert len(ours) == len(switches) > 40
    assert np.max(np.abs(ours - np.array(switches))) < 1e-12  # seconds


def test_seed_repeats_bit_for_bit_and_labels():
    p = ideal(noise_white=NOISE_WHITE, noise_fc=2e3, td_rise=25e-9, td_fall=25e-9)
    a = simulate(p, 0.05, 40e-6, seed=7)
    b = simulate(p, 0.05, 40e-6, seed=7)
    c = simulate(p, 0.05, 40e-6, seed=8)
    q = simulate(p, 0.05, 40e-6, seed=7, noise=False)
    assert np.array_equal(a.rise, b.rise) and np.array_equal(a.fall, b.fall)
    assert np.array_equal(a.dac_rise, b.dac_rise) and np.array_equal(a.dac_fall, b.dac_fall)
    assert not np.array_equal(a.rise[:10], c.rise[:10])
    assert "estimate" in a.noise_label and ".noise" in a.noise_label
    assert q.noise_label == "noiseless"
    assert "noiseless" in simulate(ideal(), 0.05, 10e-6).noise_label  # no noise in the params
    r = dc_point(p, 0.05, seed=7)
    assert r == dc_point(p, 0.05, seed=7) and r != dc_point(p, 0.05, seed=8)


def test_heavy_noise_still_decides():
    """Noise steps of sigma i_fb / 2, so that the slope often changes sign from step to step:
    the loop still decides, with alternating edges."""
    p = ideal(noise_white=2 * NOISE_STEP * (0.25e-6) ** 2, td_rise=20e-9, td_fall=20e-9)
    e = simulate(p, 0.1, 30e-6, seed=3)
    assert len(e.rise) > 15 and len(e.fall) > 15


def test_noise_psd_white_level_and_corner():
    """The noise sequence's one-sided PSD (Welch, Hann, 2**20 steps of 50 ns) against
    noise_white (1 + fc / f): white level within 3 % (1-8 MHz), the fitted corner within 10 %,
    the 1/f part within 10 % at 5-20 kHz."""
    white, fc = 1e-24, 20e3
    p = ideal(noise_white=white, noise_fc=fc)
    x = noise_sequence(p, 2 ** 20, NOISE_STEP, seed=11)
    f, psd = welch(x, fs=1 / NOISE_STEP, nperseg=2 ** 14, window="hann", detrend=False)
    hi = (f > 1e6) & (f < 8e6)
    assert np.mean(psd[hi]) == pytest.approx(white, rel=0.03)
    lo = (f > 5e3) & (f < 20e3)
    assert np.mean(psd[lo] / (white * (1 + fc / f[lo]))) == pytest.approx(1.0, rel=0.10)
    band = (f > 4e3) & (f < 400e3)
    a, b = np.linalg.lstsq(np.column_stack([np.ones(band.sum()), 1 / f[band]]), psd[band],
                           rcond=None)[0]
    assert b / a == pytest.approx(fc, rel=0.10)
    assert np.std(noise_sequence(ideal(noise_white=white), 2 ** 16, NOISE_STEP, 1)) == \
        pytest.approx(math.sqrt(white / (2 * NOISE_STEP)), rel=0.02)


def test_sndr_ideal_is_high_and_noise_sets_it():
    """Noiseless linear loop: only the limit cycle's sidebands remain (over 110 dB); with the
    architecture's 58 uV rms of input noise in 10 kHz the SNR is 20 log(88.4 mV / 58 uV) =
    63.7 dB, within 1 dB (one noise record)."""
    r = sndr(ideal(td_rise=25e-9, td_fall=25e-9), noise=False)
    assert r.label == "noiseless"
    assert r.sndr_db > 110
    assert r.sig_db == pytest.approx(20 * math.log10(0.5), abs=0.01)  # -6 dBFS
    assert len(r.freqs) == len(r.power) == 201 and r.freqs[-1] == pytest.approx(10e3)
    n = sndr(ideal(td_rise=25e-9, td_fall=25e-9, noise_white=NOISE_WHITE))
    assert "estimate" in n.label
    assert n.sndr_db == pytest.approx(20 * math.log10(0.125 / math.sqrt(2) / 58e-6), abs=1.0)
    assert n.duty == pytest.approx(0.5, abs=2e-3)


def test_sndr_cubic_gives_expected_hd3():
    """I_in = G vd + a3 vd^3, vd = A sin: HD3 = |a3 A^3 / 4| / |G A + 3 a3 A^3 / 4| (-64.6 dB),
    with a 5 kHz tone in 25 kHz (the harmonics 2..5 in band, a record 2.5 times shorter)."""
    a3, amp = -0.3e-6, 0.125
    hd3 = 20 * math.log10(abs(a3 * amp ** 3 / 4) / abs(G * amp + 3 * a3 * amp ** 3 / 4))
    r = sndr(ideal(vi_poly=[0.0, G, 0.0, a3], td_rise=25e-9, td_fall=25e-9), amp=amp,
             f_tone=5e3, bw=25e3, noise=False)
    assert r.hd_db[3] == pytest.approx(hd3, abs=1.0)
    assert r.thd_db == pytest.approx(hd3, abs=1.0)
    assert r.sndr_db == pytest.approx(-hd3, abs=1.0)


@pytest.mark.parametrize("change,vd,words", [
    (dict(eps_hi=0.0), 0.0, "threshold"),
    (dict(eps_lo=-0.01), 0.0, "threshold"),
    (dict(c_f=0.0), 0.0, "c_f"),
    (dict(i_fb=-1e-7), 0.0, "i_fb"),
    (dict(), 0.25, "|v| >= 1"),  # v = G vd / i_fb = 1
    (dict(i_os=0.2e-6), 0.16, "|v| >= 1"),  # v = 1.04 with the offset DAC's current
    (dict(), Tone(0.2, 2e3, dc=0.06), "|v| >= 1"),  # the tone's peak reaches v = 1.04
    (dict(vi_poly=[0.0, G, 0.0, 30e-6]), Tone(0.2, 2e3), "|v| >= 1"),  # cubic: 1.24 at the peak
    (dict(g_leak=20e-6), 0.0, "g_leak"),
])
def test_cannot_oscillate(change, vd, words):
    with pytest.raises(ModelError, match=None) as err:
        simulate(ideal(**change), vd, 10e-6)
    assert words in str(err.value)


def test_records_too_short():
    with pytest.raises(ModelError, match="at least 40"):
        sndr(ideal(), tone_periods=20)
    with pytest.raises(ModelError, match="at least 10"):
        dc_point(ideal(), 0.0, periods=5)
    with pytest.raises(ModelError):
        simulate(ideal(), 0.0, 0.0)
    with pytest.raises(ModelError, match="whole periods"):
        duty_freq(np.array([1.0, 2.0]), np.array([1.5]), 3)


def test_params_file_round_trip_and_bad_files(tmp_path):
    p = ideal(source={"run": "test", "residual": [1e-9, 2e-9]})
    p.save(tmp_path / "p.json")
    assert Params.load(tmp_path / "p.json") == p
    data = json.loads((tmp_path / "p.json").read_text())
    missing = {k: v for k, v in data.items() if k != "td_fall"}
    (tmp_path / "m.json").write_text(json.dumps(missing))
    with pytest.raises(ModelError, match="td_fall"):
        Params.load(tmp_path / "m.json")
    (tmp_path / "u.json").write_text(json.dumps({**data, "gain": 2.0}))
    with pytest.raises(ModelError, match="gain"):
        Params.load(tmp_path / "u.json")
    (tmp_path / "t.json").write_text(json.dumps({**data, "c_f": "2.5p"}))
    with pytest.raises(ModelError, match="c_f"):
        Params.load(tmp_path / "t.json")
    with pytest.raises(ModelError):
        Params.load(tmp_path / "none.json")


def test_edge_file_round_trip(tmp_path):
    p = ideal(noise_white=NOISE_WHITE, skew=1e-9, td_rise=25e-9, td_fall=25e-9)
    e = simulate(p, Tone(0.1, 20e3), 30e-6, seed=2, t_start=5e-6)
    assert e.rise[0] >= 5e-6 and e.fall[0] >= 5e-6
    write_edges(tmp_path / "e.txt", e)
    r = read_edges(tmp_path / "e.txt")
    assert np.array_equal(r.rise, e.rise) and np.array_equal(r.fall, e.fall)
    assert (r.noise_label, r.corner, r.input) == (e.noise_label, e.corner, e.input)
    lines = (tmp_path / "e.txt").read_text().splitlines()
    assert any(ln.startswith("# label: noise: estimate") for ln in lines)
    body = [ln.split() for ln in lines if not ln.startswith("#")]
    assert len(body) == len(e.rise) + len(e.fall)
    assert [int(b[1]) for b in body[:4]] in ([1, 0, 1, 0], [0, 1, 0, 1])
    (tmp_path / "bad.txt").write_text("1e-6 1\n2e-6 1\n")
    with pytest.raises(ModelError):
        read_edges(tmp_path / "bad.txt")
    assert isinstance(r, Edges) and r.dac_rise is None


def _cli(*args):
    return subprocess.run([sys.executable, "-m", "lufsd.model", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_cli(tmp_path):
    ideal(noise_white=NOISE_WHITE, td_rise=25e-9, td_fall=25e-9).save(tmp_path / "p.json")
    r = _cli(tmp_path / "p.json", "--vd", "0.05", "--edges", tmp_path / "e.txt", "--t-stop", "20e-6")
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    duty = [ln for ln in lines if ln.startswith("duty =")]
    freq = [ln for ln in lines if ln.startswith("frequency =")]
    assert duty and freq
    assert float(duty[0].split()[2]) == pytest.approx(0.6, abs=2e-3)
    assert all("estimate" in ln and "noise" in ln for ln in duty + freq)
    assert len(read_edges(tmp_path / "e.txt").rise) > 10
    q = _cli(tmp_path / "p.json", "--tone", "0.1", "5e3", "--no-noise", "--power", "30")
    assert q.returncode == 0, q.stderr
    out = q.stdout.splitlines()
    assert any(ln.startswith("sndr =") and "noiseless" in ln for ln in out)
    sndr_db = float(next(ln for ln in out if ln.startswith("sndr =")).split()[2])
    fom = [ln for ln in out if ln.startswith("fom =")]
    assert fom and float(fom[0].split()[2]) == pytest.approx(
        sndr_db + 10 * math.log10(10e3 / 30e-6), abs=0.06)
    ro = _cli(tmp_path / "p.json", "--tone", "0.125", "2e3", "--no-noise", "--clock", "100")
    assert ro.returncode == 0, ro.stderr
    line = next(ln for ln in ro.stdout.splitlines() if ln.startswith("sndr_readout ="))
    assert 48 < float(line.split()[2]) < 52 and "100 MHz" in line
    ideal(eps_hi=0.0).save(tmp_path / "bad.json")
    b = _cli(tmp_path / "bad.json", "--vd", "0")
    assert b.returncode != 0 and "threshold" in b.stderr
    c = _cli(tmp_path / "p.json", "--vd", "0.3")
    assert c.returncode != 0 and "|v| >= 1" in c.stderr


# ---- the read-out: OUT sampled by the demodulator's clock (review of release 0.3, G1)


def test_readout_edges_land_on_the_next_sample():
    """Each edge moves to the first sample at or after it, at most one sample late; a pulse
    and a gap that no sample sees vanish with both their edges; the rest still alternate."""
    ro = Readout(100e6, 1, phase=3e-9)
    rise = np.array([1.000e-6, 2.0004e-6, 3.0e-6, 4.0e-6])
    fall = np.array([1.5e-6, 2.0009e-6, 3.50001e-6, 4.5e-6])  # pulse 2: no sample in it
    fall[2], rise[3] = 3.500001e-6, 3.500005e-6  # a gap of 4 ns between samples
    r, f = readout_edges(rise, fall, ro)
    assert np.allclose(r, [1.003e-6, 3.003e-6]) and np.allclose(f, [1.503e-6, 4.503e-6])
    # every remaining edge lies on a sample instant
    for t in np.concatenate([r, f]):
        assert ((t - ro.phase) * 1e8) == pytest.approx(round((t - ro.phase) * 1e8), abs=1e-6)
    with pytest.raises(ModelError):
        readout_edges(rise, fall, Readout(0.0))
    with pytest.raises(ModelError):
        readout_edges(rise, fall, Readout(100e6, 0))


def test_readout_high_time_is_the_count_of_high_samples():
    """The held waveform's high time over a span of whole samples is exactly the number of
    samples that see OUT high over the sample rate: the demodulator's count."""
    p = ideal(td_rise=25e-9, td_fall=25e-9)
    e = simulate(p, Tone(0.125, 2e3), 60e-6, noise=False)
    for n in (1, 2, 4):
        ro = Readout(100e6, n, phase=1.7e-9)
        fs = 100e6 * n
        r, f = readout_edges(e.rise, e.fall, ro)
        k = np.arange(1000, int(55e-6 * fs))
        ts = ro.phase + k / fs
        high = np.zeros(len(ts), bool)
        for a, b in zip(e.rise, e.fall):  # OUT at each sample: high from a rising edge
            high |= (ts >= a) & (ts < b)
        t0, t1 = ts[0], ts[-1] + 1 / fs  # each sample holds until the next
        held = np.sum(np.clip(f, t0, t1) - np.clip(r, t0, t1))
        assert held * fs == pytest.approx(np.count_nonzero(high), abs=1e-6)


@pytest.mark.parametrize("n", [1, 2, 4])
def test_readout_noise_is_white_at_f_over_3_fs_squared(n):
    """Counting quantises both edges of every high pulse: a white error of one-sided density
    f / (3 fs^2) in duty, fs = n x 100 MHz (review of release 0.3, G1). The noiseless ideal
    loop at the -6 dBFS tone: the read-out's noise over 10 kHz is the density at the record's
    mean frequency within 1 dB, and it halves in power with each doubling of n."""
    p = ideal(td_rise=25e-9, td_fall=25e-9)
    plain = sndr(p, noise=False)
    r = sndr(p, noise=False, readout=Readout(100e6, n))
    assert "sampled" in r.label
    density = count_noise_density(plain.freq_hz, 100e6, n)
    p_sig = 10 ** (r.sig_db / 10) * p.vdd ** 2 / 8
    expect_db = 10 * math.log10(density * 10e3 * p.vdd ** 2 / p_sig)
    assert r.noise_db == pytest.approx(expect_db, abs=1.0)
    # white: the lower and upper halves of the band hold the same noise within 2 dB
    keep = [k for k in range(2, len(r.power)) if abs(k - 40) > 1 and k % 40 not in (0, 1, 39)]
    lo = np.mean([r.power[k] for k in keep if k < 100])
    hi = np.mean([r.power[k] for k in keep if k >= 100])
    assert abs(10 * math.log10(lo / hi)) < 2.0
    assert r.sndr_db == pytest.approx(-expect_db, abs=1.0)


@pytest.mark.parametrize("spc", [1, 4])
def test_dc_readout_at_a_whole_number_of_clocks(spc):
    """At a DC input OUT is periodic, so each edge's count error repeats (review of release
    0.4, H2). With the period exactly 97 clock periods (the review's case) and duty 0.6, the
    noiseless count errs by the same amount every pulse: the first pulse's error over the
    period, the same over 10 and 1,000 periods, over 1,000 far above the white formula, within
    count_error_bound. With the loop's noise the phases spread and the error falls, still
    within the bound."""
    p = ideal(td_rise=25e-9, td_fall=25e-9)
    vd = 0.05  # v = 0.2: duty 0.6, each pulse 58.2 clocks (232.8 samples at four a clock)
    e = simulate(p, vd, 1.2e-3, noise=False)
    rise, fall = e.rise[5:], e.fall[e.fall > e.rise[5]]
    t = float(np.mean(np.diff(rise)))
    assert np.ptp(np.diff(rise)) < 1e-15 * 1e3  # periodic to the femtosecond
    ro = Readout(97 / t, spc, phase=0.37 / (97 / t) / spc)
    ts = 1 / (ro.clock_hz * spc)
    rq, fq = readout_edges(rise, fall, ro)
    first = ((fq[0] - rq[0]) - (fall[0] - rise[0])) / t  # one pulse's count error, duty
    assert abs(first) > 0.1 * ts / t
    for n in (10, 1000):
        exact = np.sum(fall[:n] - rise[:n]) / (rise[n] - rise[0])
        counted = np.sum(fq[:n] - rq[:n]) / (rq[n] - rq[0])
        err = counted - exact
        assert err == pytest.approx(first, rel=1e-6, abs=1e-9)
        bound = count_error_bound(n, 1 / t, ro.clock_hz, spc, exact)
        assert abs(err) < bound
    # over 1,000 periods the white formula would have it average away
    assert abs(err) > 10 * count_noise_window(1000, 1 / t, ro.clock_hz, spc)
    # with noise (the architecture's budget, a 1/f corner at 2 kHz): within the bound
    noisy = ideal(td_rise=25e-9, td_fall=25e-9, noise_white=NOISE_WHITE, noise_fc=2e3)
    _, ratio, rows = dc_readout_errors(noisy, vd, periods=(10, 1000), samples=(spc,),
                                       clock_hz=97 / t)
    assert ratio == pytest.approx(97, abs=0.5)
    for r in rows:
        assert r.worst < r.bound and r.windows == len(model.DC_RATIO_STEPS) * model.DC_WINDOWS_EACH


def test_count_error_bound():
    """One sample a period, T / Ts (1 + D / N) / (1 - Ts / (N T)): 1.05e-2 at 1.05 MHz and
    100 MHz over 1,000 periods, a quarter of it at four samples a clock."""
    assert count_error_bound(1000, 1.05e6, 100e6, 1, 0.5) == pytest.approx(1.05e-2, rel=0.01)
    assert count_error_bound(1000, 1.05e6, 100e6, 4, 0.5) == pytest.approx(2.63e-3, rel=0.01)
    with pytest.raises(MeasureError):
        count_error_bound(0, 1.05e6)
    with pytest.raises(MeasureError):
        count_error_bound(1, 1e9)


def test_count_noise_formula():
    """5.9e-4 rms of duty in 10 kHz at 1.05 MHz and 100 MHz; 1.4e-4 over a 1,000-period
    window, 1.4e-3 over 10 periods (the review's figures)."""
    assert math.sqrt(count_noise_density(1.05e6) * 10e3) == pytest.approx(5.92e-4, rel=0.01)
    assert count_noise_window(1000, 1.05e6) == pytest.approx(1.36e-4, rel=0.01)
    assert count_noise_window(10, 1.05e6) == pytest.approx(1.36e-3, rel=0.01)
    assert count_noise_window(10, 1.05e6, samples_per_clock=4) == pytest.approx(3.39e-4, rel=0.01)


def test_schreier_fom():
    # 56 dB in 10 kHz for 40 uW, the headline: 56 + 10 log10(2.5e8) = 140.0 dB
    assert model.schreier_fom(56.0, 40e-6) == pytest.approx(139.98, abs=0.01)
    with pytest.raises(ModelError):
        model.schreier_fom(56.0, 0.0)
    with pytest.raises(ModelError):
        model.schreier_fom(float("nan"), 40e-6)
