"""lufsd loop model."""

from __future__ import annotations

import argparse
import cmath
import dataclasses
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Union

import numpy as np
from scipy.optimize import brentq

from lufsd.measure import DEMOD_CLOCK_HZ, count_error_bound, count_noise_window

NOISE_STEP = 50e-9  # s: noise and bracket grid, short against the limit cycle (~1 us)
XTOL = 1e-15  # s: threshold crossings to a femtosecond
MAX_HALVINGS = 48  # bisections of an undecided step before it is an error
MAX_PIECES = 20000  # pieces examined in one undecided step before it is an error
SETTLE_PERIODS = 3  # limit-cycle periods dropped after t = 0 (Vd starts at 0)
MIN_DC_PERIODS = 10  # specification, section 4: duty over at least 10 periods
MIN_TONE_PERIODS = 40  # specification, section 4: a coherent record of at least 40 tone periods
HARMONICS = (2, 3, 4, 5)  # THD: harmonics 2..5, those in band
NOISELESS = "noiseless"
# The DC read-out's sweep: the period moved over one clock period in 24ths (halves, thirds,
# quarters, sixths and eighths of a clock among them) around the nearest whole number of
# clocks (by the counting clock's frequency, which gives the same samples)
DC_RATIO_STEPS = tuple(k / 24 for k in range(-12, 13))
DC_WINDOWS_EACH = 20  # windows of each length judged at each ratio


class ModelError(ValueError):
    """Parameters that cannot oscillate, a record too short, or anything undecided."""


# ---------------------------------------------------------------------------------------
# Parameters


@dataclass(frozen=True)
class Params:
    """The loop's parameters at one corner, SI units (see the module's equation (1))."""

    corner: str  # label only
    vdd: float  # OUT's high level, V
    c_f: float  # integrating capacitance of each node, F: dVd/dt = I_d / c_f
    i_fb: float  # feedback current, A
    vi_poly: list[float]  # I_in(vd) = sum_k vi_poly[k] vd^k, A (vd in V)
    i_os: float  # offset DAC's differential current into the nodes, A
    eps_hi: float  # comparator decides high at Vd = +eps_hi, V
    eps_lo: float  # comparator decides low at Vd = -eps_lo, V
    td_rise: float  # high decision to the fbdac's switching, s
    td_fall: float  # low decision to the fbdac's switching, s
    skew: float  # (OUT rise - DAC rise) - (OUT fall - DAC fall), s
    g_leak: float  # differential leak of the integrator nodes, S
    noise_white: float  # one-sided PSD of the input-referred noise current, A^2/Hz
    noise_fc: float  # its 1/f corner, Hz
    source: dict = field(default_factory=dict)  # provenance, carried through

    @classmethod
    def from_dict(cls, data: dict, where: str = "parameters") -> "Params":
        """Params from a dict with exactly the fields; anything else is a ModelError."""
        if not isinstance(data, dict):
            raise ModelError(f"{where}: not a JSON object")
        names = [f.name for f in dataclasses.fields(cls)]
        missing = [n for n in names if n not in data]
        unknown = [k for k in data if k not in names]
        if missing or unknown:
            raise ModelError(f"{where}: missing keys {missing}, unknown keys {unknown}")
        values = {}
        for name in names:
            value = data[name]
            if name == "corner":
                if not isinstance(value, str):
                    raise ModelError(f"{where}: corner must be a string")
            elif name == "source":
                if not isinstance(value, dict):
                    raise ModelError(f"{where}: source must be an object")
            elif name == "vi_poly":
                if not isinstance(value, list) or not value:
                    raise ModelError(f"{where}: vi_poly must be a non-empty list of numbers")
                value = [_number(v, f"{where}: vi_poly") for v in value]
            else:
                value = _number(value, f"{where}: {name}")
            values[name] = value
        return cls(**values)

    @classmethod
    def load(cls, path: str | Path) -> "Params":
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as exc:
            raise ModelError(f"{path}: cannot read parameters ({exc})") from exc
        return cls.from_dict(data, str(path))

    def to_dict(self) -> dict:
        return dataclasses.asdict(self)

    def save(self, path: str | Path) -> None:
        data = self.to_dict()
        for name, value in data.items():  # numpy numbers and arrays to plain JSON
            if name == "vi_poly":
                data[name] = [float(x) for x in value]
            elif name not in ("corner", "source"):
                data[name] = float(value)
        Path(path).write_text(json.dumps(data, indent=2, default=_plain) + "\n")


def _plain(value):
    """JSON for numpy values in `source`."""
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{value!r} is not JSON")


def _number(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: {value!r} is not a finite number")
    return float(value)


@dataclass(frozen=True)
class Tone:
    """vd(t) = dc + amp sin(2 pi freq t), V."""

    amp: float
    freq: float
    dc: float = 0.0


Input = Union[float, Tone]


@dataclass(frozen=True)
class Readout:
    """OUT sampled by the demodulator's clock: samples_per_clock samples a clock period, the
    first at phase (s). Release 0.4's demodulator takes one sample a clock."""

    clock_hz: float = DEMOD_CLOCK_HZ
    samples_per_clock: int = 1
    phase: float = 0.0

    def label(self) -> str:
        return (f"OUT sampled {self.samples_per_clock} time(s) a period of a "
                f"{self.clock_hz / 1e6:g} MHz clock")


def _as_tone(vd: Input) -> Tone:
    if isinstance(vd, Tone):
        if not (math.isfinite(vd.amp) and math.isfinite(vd.freq) and math.isfinite(vd.dc)):
            raise ModelError(f"input {vd}: not finite")
        if vd.freq <= 0 and vd.amp != 0:
            raise ModelError(f"input {vd}: a tone needs a positive frequency")
        return vd
    vd = _number(vd, "input vd")
    return Tone(0.0, 0.0, vd)


def describe_input(vd: Input) -> str:
    tone = _as_tone(vd)
    if tone.amp == 0:
        return f"vd = {tone.dc:.9g} V (DC)"
    return f"vd = {tone.dc:.9g} + {tone.amp:.9g} sin(2 pi {tone.freq:.9g} t) V"


def noise_label(p: Params, noise: bool, seed: int) -> str:
    if not noise or p.noise_white == 0:
        return NOISELESS if not noise else NOISELESS + " (the parameters carry no noise)"
    return (f"noise: estimate from .noise (white {p.noise_white:.4g} A^2/Hz, 1/f corner "
            f"{p.noise_fc:.4g} Hz, seed {seed})")


# ---------------------------------------------------------------------------------------
# The input current and the checks that the loop can oscillate


def vi_range(p: Params, lo: float, hi: float) -> tuple[float, float]:
    """Exact least and greatest I_in(vd) for vd in [lo, hi]: the ends and the stationary
    points inside (every root's real part is tried, so a real root that rounding gave a
    small imaginary part is not lost; the extra points lie in [lo, hi], so they are harmless)."""
    poly = np.polynomial.Polynomial(p.vi_poly)
    points = [lo, hi]
    if len(p.vi_poly) > 2:
        points += [r.real for r in np.atleast_1d(poly.deriv().roots()) if lo < r.real < hi]
    values = poly(np.array(points))
    return float(values.min()), float(values.max())


def check(p: Params, vd: Input) -> None:
    """Raise ModelError, with the reason, for parameters that cannot oscillate at this input."""
    for f in dataclasses.fields(p):
        value = getattr(p, f.name)
        if f.name == "vi_poly":
            if len(value) == 0 or not all(math.isfinite(float(x)) for x in value):
                raise ModelError(f"vi_poly {value!r}: needs at least one finite coefficient")
        elif f.name not in ("corner", "source") and not math.isfinite(float(value)):
            raise ModelError(f"{f.name} = {value!r} is not finite")
    if p.c_f <= 0:
        raise ModelError(f"c_f = {p.c_f:g} F: the integrating capacitance must be positive")
    if p.i_fb <= 0:
        raise ModelError(f"i_fb = {p.i_fb:g} A: the feedback current must be positive")
    if p.eps_hi <= 0 or p.eps_lo <= 0:
        raise ModelError(f"thresholds +{p.eps_hi:g} / -{p.eps_lo:g} V: both must be positive "
                         "(no hysteresis, no limit cycle)")
    if p.td_rise < 0 or p.td_fall < 0:
        raise ModelError(f"delays {p.td_rise:g} / {p.td_fall:g} s: a delay cannot be negative")
    if p.g_leak < 0:
        raise ModelError(f"g_leak = {p.g_leak:g} S: a leak cannot be negative")
    if p.noise_white < 0 or p.noise_fc < 0:
        raise ModelError(f"noise {p.noise_white:g} A^2/Hz, corner {p.noise_fc:g} Hz: "
                         "cannot be negative")
    if p.vdd <= 0:
        raise ModelError(f"vdd = {p.vdd:g} V must be positive")
    tone = _as_tone(vd)
    lo, hi = tone.dc - abs(tone.amp), tone.dc + abs(tone.amp)
    i_min, i_max = vi_range(p, lo, hi)
    v_min, v_max = (i_min + p.i_os) / p.i_fb, (i_max + p.i_os) / p.i_fb
    if v_max >= 1 or v_min <= -1:
        raise ModelError(f"{describe_input(vd)}: v = (I_in + i_os) / i_fb reaches "
                         f"{v_min:.6g} .. {v_max:.6g}; |v| >= 1 does not oscillate")
    # With a leak the ramp toward a threshold must still reach it.
    if i_min + p.i_os + p.i_fb - p.g_leak * p.eps_hi <= 0 or \
            i_max + p.i_os - p.i_fb + p.g_leak * p.eps_lo >= 0:
        raise ModelError(f"{describe_input(vd)}: g_leak = {p.g_leak:g} S holds Vd short of a "
                         "threshold; the loop stops")


# ---------------------------------------------------------------------------------------
# Noise


def noise_sequence(p: Params, n: int, dt: float, seed: int) -> np.ndarray:
    """n piecewise-constant noise current steps of dt, one-sided PSD noise_white (1 + fc / f).

    White part: independent Gaussian steps of variance noise_white / (2 dt). 1/f part: shaped
    over the n steps in the frequency domain, bin k (f_k = k / (n dt)) a complex Gaussian of
    mean square noise_white fc / f_k * n / (2 dt), DC and Nyquist none.
    """
    rng = np.random.Generator(np.random.PCG64(seed))
    white = rng.standard_normal(n) * math.sqrt(p.noise_white / (2 * dt))
    if p.noise_fc == 0 or n < 4:
        return white
    k = np.arange(n // 2 + 1)
    f = k / (n * dt)
    coef = rng.standard_normal(len(k)) + 1j * rng.standard_normal(len(k))
    scale = np.zeros(len(k))
    scale[1:] = np.sqrt(p.noise_white * p.noise_fc / f[1:] * n / (2 * dt) / 2)
    scale[-1] = 0.0 if n % 2 == 0 else scale[-1]
    return white + np.fft.irfft(coef * scale, n)


# ---------------------------------------------------------------------------------------
# The loop's closed form and event search


@dataclass(frozen=True)
class Edges:
    """One run's edges (s). OUT's and the fbdac's; read_edges gives OUT's only (dac_* None)."""

    rise: np.ndarray
    fall: np.ndarray
    dac_rise: np.ndarray | None
    dac_fall: np.ndarray | None
    noise_label: str
    corner: str = ""
    input: str = ""
    t_start: float = 0.0
    t_stop: float = 0.0


def _phi(x: float) -> float:
    """(1 - exp(-x)) / x, 1 at x = 0."""
    return 1.0 if x == 0 else -math.expm1(-x) / x


class _Loop:
    """Equation (1) for one parameter set, input and noise record, solved step by step."""

    def __init__(self, p: Params, tone: Tone, noise: list | None, dt: float):
        self.p, self.dt, self.noise = p, dt, noise
        self.a = p.g_leak / p.c_f
        # I_in(dc + amp sin(theta)) is a trigonometric polynomial of the V-I's degree: its
        # coefficients are exact from a DFT of more than twice as many points.
        deg = len(p.vi_poly) - 1 if tone.amp != 0 else 0
        npts = 2 * deg + 2
        theta = 2 * np.pi * np.arange(npts) / npts
        values = np.polynomial.polynomial.polyval(tone.dc + tone.amp * np.sin(theta), p.vi_poly)
        spec = np.fft.rfft(values) / npts
        self.c0 = float(spec[0].real)  # I_in(t) = c0 + Re sum_m z_m exp(j m w t)
        z = 2 * spec[1:deg + 1]
        self.w = 2 * math.pi * tone.freq
        omega = self.w * np.arange(1, deg + 1)
        zp = z / (p.c_f * (self.a + 1j * omega))  # equation (2)
        self.zp = [complex(x) for x in zp]
        self.dzp = [complex(x) for x in 1j * omega * zp]  # P' = Re sum dzp_m exp(j m w t)
        self.has_tone = deg > 0 and any(x != 0 for x in self.zp)
        self.dp_max = float(np.sum(np.abs(zp) * omega))  # max |P'|
        self.ddp_max = float(np.sum(np.abs(zp) * omega ** 2))  # max |P''|

    def tone(self, t: float) -> tuple[float, float]:
        """P(t) and P'(t) of equation (2)."""
        if not self.has_tone:
            return 0.0, 0.0
        e1 = cmath.exp(1j * self.w * t)
        if len(self.zp) == 1:  # a linear V-I: one harmonic
            return (self.zp[0] * e1).real, (self.dzp[0] * e1).real
        e, pv, dpv = e1, 0.0, 0.0
        for zp, dzp in zip(self.zp, self.dzp):
            pv += (zp * e).real
            dpv += (dzp * e).real
            e *= e1
        return pv, dpv

    def u_at(self, t0: float, u0: float, f: float, t: float) -> float:
        """Equation (3): U at t from U(t0) = u0 under the constant current f."""
        h = t - t0
        if self.a == 0:
            return u0 + f / self.p.c_f * h
        return u0 * math.exp(-self.a * h) + f / self.p.c_f * h * _phi(self.a * h)

    def search(self, t: float, v: float, d: int, level: float, t_sw: float,
               t_end: float) -> tuple[float | None, float]:
        """Vd from (t, v), the comparator waiting for d (Vd - level) to reach 0 from below; the
        DAC at s = d (its old state, Vd moving away) until t_sw, then at s = -d. Returns the
        first crossing up to t_end (None if there is none) and Vd there (or at t_end)."""
        dt, a, cf = self.dt, self.a, self.p.c_f
        ddp, dpm, noise, tone = self.ddp_max, self.dp_max, self.noise, self.tone
        f_old = self.c0 + self.p.i_os - d * self.p.i_fb  # F without noise, the DAC at s = d
        f_new = self.c0 + self.p.i_os + d * self.p.i_fb  # and at s = -d
        decay_dt, reach_dt = math.exp(-a * dt), dt * _phi(a * dt)  # a whole step's exp(-a h), h phi
        pv, dpv = tone(t)
        u = v - pv
        g = d * (v - level)
        if g >= 0:
            raise ModelError(f"at t = {t:.12g} s Vd = {v:.6g} V is already past {level:g} V")
        k = int(t // dt)
        if (k + 1) * dt <= t:
            k += 1
        max_steps = int((t_end - t) / dt) + 4  # bounded by count: each pass ends a step
        for _ in range(max_steps):
            if t >= t_end:
                return None, u + pv
            t_b = (k + 1) * dt
            if t < t_sw:
                f = f_old
                if t_sw < t_b:
                    t_b = t_sw
            else:
                f = f_new
            if t_end < t_b:
                t_b = t_end
            if noise is not None:
                f += noise[k]
            h = t_b - t
            # equation (3) over the step, then the bounds of d Vd' on it: U' = q exp(-a (t' - t))
            # keeps its sign, P' moves by at most max|P''| h; |Vd''| <= max|P''| + a |q|
            q = f / cf - a * u
            if a:
                decay, reach = (decay_dt, reach_dt) if h == dt else (math.exp(-a * h),
                                                                     h * _phi(a * h))
                qe = q * decay
                u_b = u * decay + f / cf * reach
            else:
                qe = q
                u_b = u + f / cf * h
            pv_b, dpv_b = tone(t_b)
            g_b = d * (u_b + pv_b - level)
            dp_lo = max(dpv - ddp * h, -dpm)
            dp_hi = min(dpv + ddp * h, dpm)
            if d > 0:
                g_lo, g_hi = min(q, qe) + dp_lo, max(q, qe) + dp_hi
            else:
                g_lo, g_hi = -max(q, qe) - dp_hi, -min(q, qe) - dp_lo
            if g_lo > 0 and g_b >= 0:  # monotonic toward the level and past it: one root
                tc = self.root((t, u, f), d, level, t, t_b)
            elif g_b < 0 and (g_lo > 0 or g_hi < 0
                              or max(g, g_b) + (ddp + a * abs(q)) * h * h / 8 < 0):
                tc = None  # proven free of a crossing
            else:
                tc = self.undecided((t, u, f), d, level, t, t_b)
            if tc is not None:
                if tc < t_sw:
                    raise ModelError(f"the comparator decided again at t = {tc:.12g} s, before "
                                     f"the DAC followed its last decision (at {t_sw:.12g} s): "
                                     "undecided")
                return tc, self.v_at((t, u, f), tc)
            if t_b == (k + 1) * dt:
                k += 1
            t, u, g, pv, dpv = t_b, u_b, g_b, pv_b, dpv_b
        raise ModelError(f"crossing search from t = {t:.12g} s did not end (count bound)")

    def v_at(self, seg, t):
        return self.u_at(*seg, t) + self.tone(t)[0]

    def dv_at(self, seg, t):
        t0, u0, f = seg
        q = f / self.p.c_f - self.a * u0
        return q * math.exp(-self.a * (t - t0)) + self.tone(t)[1]

    def root(self, seg, d, level, ta, tb):
        """The one crossing in [ta, tb] where d (Vd - level) is proven monotonic and changes sign."""
        g = lambda t: d * (self.v_at(seg, t) - level)  # noqa: E731
        ga, gb = g(ta), g(tb)
        if ga >= 0:  # rounding: the step's end values agree to a few ulp
            return ta
        if gb < 0:
            return tb
        return float(brentq(g, ta, tb, xtol=XTOL, rtol=4 * np.finfo(float).eps, maxiter=200))

    def undecided(self, seg, d, level, ta, tb):
        """First crossing in a step the bounds left open: halve it, left piece first, until
        each piece is proven free or monotonic. Bounded; what stays open raises ModelError."""
        t0, u0, f = seg
        q = f / self.p.c_f - self.a * u0
        curv = self.ddp_max + self.a * abs(q)
        g = lambda t: d * (self.v_at(seg, t) - level)  # noqa: E731
        stack = [(ta, tb, g(ta), g(tb), 0)]
        for _ in range(MAX_PIECES):
            if not stack:
                return None
            x, y, gx, gy, depth = stack.pop()
            if gx >= 0:
                return x
            hh = y - x
            slope = d * self.dv_at(seg, x)
            rising, falling = slope - curv * hh > 0, slope + curv * hh < 0
            if gy < 0 and (rising or falling or max(gx, gy) + curv * hh * hh / 8 < 0):
                continue
            if gy >= 0 and rising:
                return self.root(seg, d, level, x, y)
            if depth >= MAX_HALVINGS:
                raise ModelError(f"threshold {level:g} V near t = {x:.12g} s: crossing undecided "
                                 f"after {MAX_HALVINGS} halvings")
            mid = 0.5 * (x + y)
            gm = g(mid)
            stack.append((mid, y, gm, gy, depth + 1))  # the right piece after the left one
            stack.append((x, mid, gx, gm, depth + 1))
        raise ModelError(f"threshold {level:g} V in {ta:.12g}..{tb:.12g} s: crossing undecided "
                         f"after {MAX_PIECES} pieces")


def simulate(p: Params, vd: Input, t_stop: float, seed: int = 1, noise: bool = True,
             t_start: float = 0.0) -> Edges:
    """Run the loop from t = 0 (Vd = 0, comparator and DAC low, as the start-up hold releases)
    to t_stop; return the edges in [t_start, t_stop]."""
    check(p, vd)
    if not (math.isfinite(t_stop) and math.isfinite(t_start)) or t_start < 0 or t_stop <= t_start:
        raise ModelError(f"record {t_start:g} to {t_stop:g} s: empty")
    dt = NOISE_STEP
    noisy = noise and p.noise_white > 0
    seq = noise_sequence(p, int(math.ceil(t_stop / dt)) + 2, dt, seed).tolist() if noisy else None
    loop = _Loop(p, _as_tone(vd), seq, dt)

    # the event loop is bounded by count: ten times the edges of the fastest ramps (2 K)
    max_events = int(10 * t_stop * 2 * p.i_fb / p.c_f / (p.eps_hi + p.eps_lo)) + 1000
    dac_rise, dac_fall = [], []
    t, v, d, t_sw = 0.0, 0.0, 1, 0.0  # the DAC low (s = -d) from t = 0: Vd rises to +eps_hi
    for n in range(max_events):
        level = p.eps_hi if d > 0 else -p.eps_lo
        tc, v = loop.search(t, v, d, level, t_sw, t_stop)
        if n > 0 and t_sw <= t_stop:  # the DAC followed the last decision at t_sw: s = -d
            (dac_rise if d < 0 else dac_fall).append(t_sw)
        if tc is None:
            break
        # decided: the DAC follows after the delay; until then Vd keeps its old ramp
        t_sw = tc + (p.td_rise if d > 0 else p.td_fall)
        t, d = tc, -d
    else:
        raise ModelError(f"more than {max_events} events before t_stop = {t_stop:g} s")

    dac_rise, dac_fall = np.array(dac_rise), np.array(dac_fall)
    rise, fall = dac_rise + p.skew / 2, dac_fall - p.skew / 2
    _check_alternate(rise, fall, "OUT (the skew is larger than a half period)")
    keep = lambda x: x[(x >= t_start) & (x <= t_stop)]  # noqa: E731
    return Edges(rise=keep(rise), fall=keep(fall), dac_rise=keep(dac_rise),
                 dac_fall=keep(dac_fall), noise_label=noise_label(p, noise, seed),
                 corner=p.corner, input=describe_input(vd), t_start=t_start, t_stop=t_stop)


def _check_alternate(rise: np.ndarray, fall: np.ndarray, what: str) -> None:
    """Edges from low at t = 0: rise[0] < fall[0] < rise[1] < ..."""
    n = min(len(rise), len(fall))
    ok = len(rise) - len(fall) in (0, 1) and np.all(rise[:n] < fall[:n]) and \
        np.all(fall[:len(rise) - 1] < rise[1:len(fall) + 1])
    if not ok:
        raise ModelError(f"{what}: rising and falling edges do not alternate")


# ---------------------------------------------------------------------------------------
# Duty, frequency and spectrum from the edge list


def duty_freq(rise: np.ndarray, fall: np.ndarray, periods: int, skip: int = 0) -> tuple[float, float]:
    """Duty and frequency over `periods` whole periods (rising edge to rising edge) after
    the first `skip` rising edges, as the specification measures them."""
    rise, fall = np.asarray(rise, dtype=float), np.asarray(fall, dtype=float)
    if periods < 1 or len(rise) < skip + periods + 1:
        raise ModelError(f"{max(len(rise) - skip - 1, 0)} whole periods after {skip} rising "
                         f"edges, {periods} needed")
    r = rise[skip:skip + periods + 1]
    f = fall[(fall > r[0]) & (fall < r[-1])]
    if len(f) != periods:
        raise ModelError(f"{periods} periods but {len(f)} falling edges between them")
    span = r[-1] - r[0]
    return float(np.sum(f - r[:-1]) / span), float(periods / span)


def nominal_period(p: Params, v: float) -> float:
    """Period of equation (1) at a DC input v, no leak and no noise: the exact ramps,
    overshoot during the delays included (the test derives the same)."""
    k = p.i_fb / p.c_f
    up, down = k * (1 + v), k * (1 - v)
    e = p.eps_hi + p.eps_lo + up * p.td_rise + down * p.td_fall
    return e / down + e / up


def dc_point(p: Params, vd: float, periods: int = 40, seed: int = 1,
             noise: bool = True) -> tuple[float, float]:
    """(duty, freq_hz) of OUT at a DC input, over `periods` whole periods after the first
    SETTLE_PERIODS."""
    if isinstance(vd, Tone):
        raise ModelError("dc_point takes a DC input")
    if periods < MIN_DC_PERIODS:
        raise ModelError(f"{periods} periods: the duty is measured over at least {MIN_DC_PERIODS}")
    check(p, vd)
    v = (float(np.polynomial.polynomial.polyval(vd, p.vi_poly)) + p.i_os) / p.i_fb
    t_stop = 1.5 * (periods + SETTLE_PERIODS + 2) * nominal_period(p, v)
    for attempt in range(4):  # bounded: the leak or noise may lengthen the period
        if attempt:
            t_stop *= 2
        e = simulate(p, vd, t_stop, seed=seed, noise=noise)
        if len(e.rise) >= SETTLE_PERIODS + periods + 1:
            return duty_freq(e.rise, e.fall, periods, skip=SETTLE_PERIODS)
    raise ModelError(f"{describe_input(vd)}: fewer than {periods} periods in {t_stop:g} s")


@dataclass(frozen=True)
class Sndr:
    """SNDR of one tone (specification, section 4, model.sndr_db).

    sndr_db: signal over all other in-band power (DC excluded), dB. sig_db: the signal in
    dBFS (full scale: OUT's duty swinging 0..1, a sine of amplitude vdd/2). thd_db (hd_db
    for each harmonic): harmonics 2..5 in band, dB of the signal, the noise in their bins
    included. noise_db: the noise over the band, dB of the signal. freqs, power:
    the in-band bins k / T (k = 0..bw T) and their power, V^2 (Hann-corrected; bins 0 and 1
    hold DC). duty, freq_hz: OUT's over the record's whole periods.
    """

    sndr_db: float
    sig_db: float
    thd_db: float
    noise_db: float
    freqs: np.ndarray
    power: np.ndarray
    label: str
    hd_db: dict
    duty: float
    freq_hz: float
    t_record: tuple


def readout_edges(rise: np.ndarray, fall: np.ndarray,
                  readout: Readout) -> tuple[np.ndarray, np.ndarray]:
    """OUT as the sampling read-out holds it: each edge moved to the first sample instant at or
    after it (phase + k / fs); a pulse or gap that no sample sees vanishes with both its edges.
    The held waveform's spectrum is the samples' times a zero-order hold (sinc, 1 - 2e-8 at
    10 kHz), so in band it is the counts' own."""
    if not (readout.clock_hz > 0 and math.isfinite(readout.clock_hz)
            and isinstance(readout.samples_per_clock, int) and readout.samples_per_clock >= 1
            and math.isfinite(readout.phase)):
        raise ModelError(f"read-out {readout}: needs a positive clock and a whole number of "
                         "samples a clock")
    fs = readout.clock_hz * readout.samples_per_clock
    rise, fall = np.asarray(rise, dtype=float), np.asarray(fall, dtype=float)
    _check_alternate(rise, fall, "OUT before the read-out")
    times = np.empty(len(rise) + len(fall))
    times[0::2][:len(rise)] = rise
    times[1::2][:len(fall)] = fall
    k = np.ceil((times - readout.phase) * fs)
    # a pulse (or gap) inside one sample interval: its two edges land on one sample; drop both
    # (a stack, so that what remains still alternates)
    keep: list[int] = []
    for i in range(len(k)):
        if keep and k[keep[-1]] == k[i]:
            keep.pop()
        else:
            keep.append(i)
    idx = np.array(keep, dtype=int)
    t_q = readout.phase + k[idx] / fs
    is_rise = idx % 2 == 0
    return t_q[is_rise], t_q[~is_rise]


@dataclass(frozen=True)
class DcReadout:
    """The counted duty's error at a DC input over windows of `periods` whole periods, OUT
    sampled samples_per_clock times a clock, over the ratio sweep: worst and rms of counted
    minus exact duty, the window at the worst, the guaranteed bound and the white formula."""

    periods: int
    samples_per_clock: int
    worst: float
    rms: float
    worst_ratio: float  # the period in clock periods where the worst fell
    windows: int
    bound: float  # lufsd.measure.count_error_bound
    white: float  # lufsd.measure.count_noise_window


def dc_readout_errors(p: Params, vd: float = 0.0, periods: tuple = (10, 100, 1000),
                      samples: tuple = (1, 2, 4), clock_hz: float = DEMOD_CLOCK_HZ,
                      seed: int = 1, noise: bool = True) -> tuple[float, float, list]:
    """The read-out's error at a DC input (review of release 0.4, H2). One record of OUT at
    vd; its mean period T is moved to k + d clock periods (k the nearest whole number at
    clock_hz, d over DC_RATIO_STEPS) by the clock's frequency, which gives the same samples
    as moving the period; at each ratio and samples a clock, DC_WINDOWS_EACH windows of each
    length, counted (readout_edges) against the exact edges. Returns (duty, T in clock
    periods at clock_hz, [DcReadout])."""
    if isinstance(vd, Tone):
        raise ModelError("dc_readout_errors takes a DC input")
    check(p, vd)
    v = (float(np.polynomial.polynomial.polyval(vd, p.vi_poly)) + p.i_os) / p.i_fb
    n_max = max(periods) * DC_WINDOWS_EACH
    t_stop = 1.2 * (n_max + SETTLE_PERIODS + 2) * nominal_period(p, v)
    e = simulate(p, vd, t_stop, seed=seed, noise=noise)
    rise, fall = e.rise[SETTLE_PERIODS:], e.fall[e.fall > e.rise[SETTLE_PERIODS]]
    n = min(len(rise) - 1, len(fall))
    if n < n_max:
        raise ModelError(f"{describe_input(vd)}: {n} periods in {t_stop:g} s, {n_max} needed")
    rise, fall = rise[:n + 1], fall[:n]
    t_mean = (rise[-1] - rise[0]) / n
    duty = float(np.sum(fall - rise[:-1]) / (rise[-1] - rise[0]))
    k = round(t_mean * clock_hz)
    rows = []
    for spc in samples:
        for nw in periods:
            errs, at = [], []
            for d in DC_RATIO_STEPS:
                ro = Readout(clock_hz=(k + d) / t_mean, samples_per_clock=spc)
                rq, fq = readout_edges(rise, fall, ro)
                if len(rq) != len(rise) or len(fq) != len(fall):
                    raise ModelError("the read-out lost a pulse at a DC input")
                for w in range(DC_WINDOWS_EACH):
                    a, b = w * nw, (w + 1) * nw
                    exact = np.sum(fall[a:b] - rise[a:b]) / (rise[b] - rise[a])
                    counted = np.sum(fq[a:b] - rq[a:b]) / (rq[b] - rq[a])
                    errs.append(counted - exact)
                    at.append(k + d)
            errs = np.abs(np.array(errs))
            i = int(np.argmax(errs))
            rows.append(DcReadout(
                periods=nw, samples_per_clock=spc, worst=float(errs[i]),
                rms=float(np.sqrt(np.mean(errs ** 2))), worst_ratio=float(at[i]),
                windows=len(errs),
                bound=count_error_bound(nw, 1 / t_mean, clock_hz, spc, duty),
                white=count_noise_window(nw, 1 / t_mean, clock_hz, spc)))
    return duty, t_mean * clock_hz, rows


def fourier_bins(rise: np.ndarray, fall: np.ndarray, t0: float, t_len: float, vdd: float,
                 k_max: int) -> np.ndarray:
    """Exact c_k = (1/T) int_t0^{t0+T} out(t) exp(-j 2 pi k (t - t0) / T) dt, k = 0..k_max,
    out = vdd from each rising edge to the next falling edge, 0 otherwise (OUT low at t = 0)."""
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    t1 = t0 + t_len
    high_at_start = np.count_nonzero(rise < t0) > np.count_nonzero(fall < t0)
    up = rise[(rise >= t0) & (rise < t1)]
    dn = fall[(fall >= t0) & (fall < t1)]
    if high_at_start:
        up = np.concatenate(([t0], up))
    if len(up) > len(dn):
        dn = np.concatenate((dn, [t1]))
    if len(up) != len(dn) or np.any(dn < up):
        raise ModelError("OUT's edges in the record do not pair")
    x_up, x_dn = up - t0, dn - t0
    c = np.empty(k_max + 1, dtype=complex)
    c[0] = vdd * np.sum(x_dn - x_up) / t_len
    block = 32
    for k1 in range(1, k_max + 1, block):
        k = np.arange(k1, min(k1 + block, k_max + 1))
        w = 2 * np.pi * k / t_len
        s = np.exp(-1j * np.multiply.outer(x_up, w)).sum(0) - np.exp(-1j * np.multiply.outer(x_dn, w)).sum(0)
        c[k] = vdd * s / (1j * w * t_len)
    return c


def sndr(p: Params, amp: float = 0.125, f_tone: float = 2e3, tone_periods: int = 40,
         bw: float = 10e3, seed: int = 1, noise: bool = True,
         readout: Readout | None = None) -> Sndr:
    """SNDR of a tone at OUT through an ideal low-pass at bw (specification, model.sndr_db);
    with a readout, of OUT as that sampling read-out sees it (model.sndr_readout_db)."""
    if tone_periods < MIN_TONE_PERIODS:
        raise ModelError(f"{tone_periods} tone periods: the record needs at least {MIN_TONE_PERIODS}")
    if not (f_tone > 0 and bw >= f_tone):
        raise ModelError(f"tone {f_tone:g} Hz, band {bw:g} Hz: the tone must be in band")
    tone = Tone(amp, f_tone)
    check(p, tone)
    t_len = tone_periods / f_tone
    # settle a few limit cycles (at the tone's peak, the slowest) and start at a whole period
    lo, hi = vi_range(p, -abs(amp), abs(amp))
    v_peak = max(abs(lo + p.i_os), abs(hi + p.i_os)) / p.i_fb
    settle = (SETTLE_PERIODS + 2) * nominal_period(p, v_peak)
    t0 = math.ceil(settle * f_tone) / f_tone
    edges = simulate(p, tone, t0 + t_len, seed=seed, noise=noise)
    label = edges.noise_label
    rise, fall = edges.rise, edges.fall
    if readout is not None:
        rise, fall = readout_edges(rise, fall, readout)
        label = f"{label}; {readout.label()}"
    k_bw = int(math.floor(bw * t_len + 1e-9))
    c = fourier_bins(rise, fall, t0, t_len, p.vdd, k_bw + 1)
    # Hann window in the frequency domain: a_k = c_k / 2 - (c_{k-1} + c_{k+1}) / 4
    c_ext = np.concatenate(([np.conj(c[1])], c))  # c_{-1} = conj(c_1)
    a = 0.5 * c_ext[1:-1] - 0.25 * (c_ext[:-2] + c_ext[2:])  # k = 0..k_bw
    power = 2 * np.abs(a) ** 2 / 0.375  # one-sided power per bin (sum of w^2 = 3/8)
    power[0] /= 2
    k_sig = tone_periods
    group = lambda k: [j for j in (k - 1, k, k + 1) if 2 <= j <= k_bw]  # noqa: E731
    p_sig = float(np.sum(power[group(k_sig)]))
    harm = [h for h in HARMONICS if h * k_sig <= k_bw]
    hd_db, p_harm, used = {}, 0.0, set(group(k_sig))
    for h in harm:
        ph = float(np.sum(power[group(h * k_sig)]))
        hd_db[h] = 10 * math.log10(ph / p_sig) if ph > 0 else -math.inf
        p_harm += ph
        used |= set(group(h * k_sig))
    rest = [j for j in range(2, k_bw + 1) if j not in used]
    if len(rest) < 8:
        raise ModelError(f"{len(rest)} noise bins in band: the record is too short")
    # Each Hann-corrected bin holds one bin's noise on average (their mean, `per_bin`): the
    # noise is per_bin over the k_bw - 1 bins other than DC and the signal; a harmonic's three
    # bins hold its power plus three bins' noise (thd_db and hd_db keep it: noise-limited, they
    # are upper bounds), which the SNDR does not count twice.
    per_bin = float(np.mean(power[rest]))
    p_noise = per_bin * (k_bw - 1)
    p_other = p_harm - 3 * per_bin * len(harm) + p_noise
    db = lambda x: 10 * math.log10(x) if x > 0 else -math.inf  # noqa: E731
    sig_db = db(p_sig / (p.vdd ** 2 / 8))
    in_rec = rise[(rise >= t0) & (rise <= t0 + t_len)]
    duty, freq = duty_freq(rise, fall, len(in_rec) - 1, skip=int(np.count_nonzero(rise < t0)))
    return Sndr(sndr_db=db(p_sig / p_other), sig_db=sig_db, thd_db=db(p_harm / p_sig),
                noise_db=db(p_noise / p_sig), freqs=np.arange(k_bw + 1) / t_len, power=power,
                label=label, hd_db=hd_db, duty=duty, freq_hz=freq,
                t_record=(t0, t0 + t_len))


# ---------------------------------------------------------------------------------------
# Edge files


def schreier_fom(sndr_db: float, power_w: float, bw: float = 10e3) -> float:
    """The Schreier figure of merit, SNDR + 10 log10(BW / P), dB (specification: BW 10 kHz)."""
    if not (math.isfinite(sndr_db) and power_w > 0 and bw > 0):
        raise ModelError(f"figure of merit needs a finite SNDR and a positive power and "
                         f"bandwidth (SNDR {sndr_db!r} dB, P {power_w!r} W, BW {bw!r} Hz)")
    return sndr_db + 10 * math.log10(bw / power_w)


def write_edges(path: str | Path, edges: Edges) -> None:
    """OUT's edges, one a line: `time_s level` (1 after a rising edge, 0 after a falling one)."""
    times = np.concatenate((edges.rise, edges.fall))
    levels = np.concatenate((np.ones(len(edges.rise), int), np.zeros(len(edges.fall), int)))
    order = np.argsort(times, kind="stable")
    lines = [
        "# lufsd model: OUT edges, time_s level (1 after a rising edge, 0 after a falling one)",
        f"# label: {edges.noise_label}",
        f"# corner: {edges.corner}",
        f"# input: {edges.input}",
        f"# record: {edges.t_start!r} {edges.t_stop!r}",
    ]
    lines += [f"{float(times[i])!r} {int(levels[i])}" for i in order]
    Path(path).write_text("\n".join(lines) + "\n")


def read_edges(path: str | Path) -> Edges:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise ModelError(f"{path}: cannot read ({exc})") from exc
    head, times, levels = {}, [], []
    for n, line in enumerate(text.splitlines(), 1):
        if line.startswith("#"):
            key, _, value = line[1:].partition(":")
            head[key.strip()] = value.strip()
            continue
        parts = line.split()
        if len(parts) != 2 or parts[1] not in ("0", "1"):
            raise ModelError(f"{path}:{n}: expected `time_s level`, got {line!r}")
        try:
            times.append(float(parts[0]))
        except ValueError as exc:
            raise ModelError(f"{path}:{n}: {parts[0]!r} is not a time") from exc
        levels.append(int(parts[1]))
    times, levels = np.array(times), np.array(levels)
    if np.any(np.diff(times) <= 0) or np.any(np.diff(levels) == 0):
        raise ModelError(f"{path}: edges are not in time order or do not alternate")
    record = head.get("record", "0 0").split()
    return Edges(rise=times[levels == 1], fall=times[levels == 0], dac_rise=None, dac_fall=None,
                 noise_label=head.get("label", ""), corner=head.get("corner", ""),
                 input=head.get("input", ""), t_start=float(record[0]), t_stop=float(record[1]))


# ---------------------------------------------------------------------------------------
# Command line


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m lufsd.model",
                                 description="lufsd loop model: duty, frequency, SNDR, edges")
    ap.add_argument("params", help="parameter file (JSON, the fields of Params)")
    src = ap.add_mutually_exclusive_group()
    src.add_argument("--vd", type=float, help="DC differential input, V (default 0)")
    src.add_argument("--tone", type=float, nargs=2, metavar=("AMP", "FREQ"),
                     help="tone amplitude (V) and frequency (Hz): SNDR")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--no-noise", action="store_true", help="leave the noise out")
    ap.add_argument("--edges", help="write OUT's edges to this file (with --t-stop)")
    ap.add_argument("--t-stop", type=float, help="run length for --edges, s")
    ap.add_argument("--clock", type=float, metavar="MHZ",
                    help="with --tone, also the SNDR of OUT sampled by a clock of this "
                         "frequency (the demodulator's: 100)")
    ap.add_argument("--samples-per-clock", type=int, default=1, metavar="N",
                    help="with --clock, samples a clock period (default 1)")
    ap.add_argument("--dc-readout", action="store_true",
                    help="at the DC input, the counted duty's error over windows of 10, 100 "
                         "and 1,000 periods at 1, 2 and 4 samples a clock (--clock, default "
                         "100 MHz), the period swept over one clock")
    ap.add_argument("--power", type=float, metavar="UW",
                    help="the macro's supply power, uW (the power bench's figure at tt): "
                         "with --tone, the Schreier figure of merit")
    args = ap.parse_args(argv)
    if (args.edges is None) != (args.t_stop is None):
        ap.error("--edges and --t-stop go together")
    if args.power is not None and not args.tone:
        ap.error("--power goes with --tone")
    if args.clock is not None and not (args.tone or args.dc_readout):
        ap.error("--clock goes with --tone or --dc-readout")
    if args.dc_readout and args.tone:
        ap.error("--dc-readout takes a DC input (--vd)")
    noise = not args.no_noise
    try:
        p = Params.load(args.params)
        vd: Input = Tone(args.tone[0], args.tone[1]) if args.tone else (args.vd or 0.0)
        label = noise_label(p, noise, args.seed)
        tag = f"[model estimate; {label}]"
        print(f"corner: {p.corner}")
        print(f"source: {json.dumps(p.source, sort_keys=True)}")
        print(f"input: {describe_input(vd)}")
        if args.tone:
            r = sndr(p, amp=args.tone[0], f_tone=args.tone[1], seed=args.seed, noise=noise)
            print(f"duty = {r.duty:.6f} (mean over the record) {tag}")
            print(f"frequency = {r.freq_hz:.6g} Hz (mean over the record) {tag}")
            print(f"sndr = {r.sndr_db:.2f} dB {tag}")
            print(f"signal = {r.sig_db:.2f} dBFS {tag}")
            print(f"thd = {r.thd_db:.2f} dBc {tag}")
            print(f"noise = {r.noise_db:.2f} dBc {tag}")
            if args.clock is not None:
                ro = Readout(args.clock * 1e6, args.samples_per_clock)
                rr = sndr(p, amp=args.tone[0], f_tone=args.tone[1], seed=args.seed, noise=noise,
                          readout=ro)
                print(f"sndr_readout = {rr.sndr_db:.2f} dB ({ro.label()}) {tag}")
            if args.power is not None:
                fom = schreier_fom(r.sndr_db, args.power * 1e-6)
                print(f"fom = {fom:.1f} dB (Schreier: SNDR + 10 log10(10 kHz / P), "
                      f"P = {args.power:g} uW given) {tag}")
        elif args.dc_readout:
            clock = (args.clock or DEMOD_CLOCK_HZ / 1e6) * 1e6
            duty, ratio, rows = dc_readout_errors(p, vd, clock_hz=clock, seed=args.seed,
                                                  noise=noise)
            print(f"duty = {duty:.6f}, period = {ratio:.2f} periods of {clock / 1e6:g} MHz "
                  f"(swept over {round(ratio) - 0.5:.1f}..{round(ratio) + 0.5:.1f}) {tag}")
            print("periods  samples/clock  worst  rms  worst at (clocks)  bound  white")
            for r in rows:
                print(f"{r.periods:7d}  {r.samples_per_clock:13d}  {r.worst:.3g}  {r.rms:.3g}  "
                      f"{r.worst_ratio:.3f}  {r.bound:.3g}  {r.white:.3g}")
        else:
            duty, freq = dc_point(p, vd, seed=args.seed, noise=noise)
            print(f"duty = {duty:.6f} {tag}")
            print(f"frequency = {freq:.6g} Hz {tag}")
        if args.edges:
            e = simulate(p, vd, args.t_stop, seed=args.seed, noise=noise)
            write_edges(args.edges, e)
            print(f"edges: {len(e.rise) + len(e.fall)} written to {args.edges} {tag}")
    except ModelError as exc:
        print(f"lufsd.model: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
