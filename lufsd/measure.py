"""OUT's edges, duty and frequency."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIN_PERIODS = 10
DEMOD_CLOCK_HZ = 100e6  # rtl/lufsd_demod.sv's counting clock


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


@dataclass(frozen=True)
class Square:
    """Duty and frequency of a square wave over whole periods of a window."""

    duty: float
    freq_hz: float
    periods: int
    t_first: float  # first rising edge used
    t_last: float  # last rising edge used


def read_wrdata(path: str | Path, columns: int = 1) -> tuple[np.ndarray, list[np.ndarray]]:
    """Read an ngspice `wrdata` file of `columns` vectors against time.

    wrdata writes a (time, value) pair for each vector; the times are the same.
    Returns (t, [v1, v2, ...]). An empty or ragged file raises MeasureError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:  # ragged or non-numeric lines
        raise MeasureError(f"{path}: unreadable waveform ({exc})") from exc
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise MeasureError(
            f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {2 * columns} columns"
        )
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return t, [data[:, 2 * k + 1] for k in range(columns)]


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Times where v crosses level upward (rising) or downward, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    t0, t1 = t[idx], t[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _check_covers(t: np.ndarray, t_start: float, t_stop: float) -> None:
    if t_stop <= t_start:
        raise MeasureError(f"empty window {t_start:g} to {t_stop:g} s")
    if t[0] > t_start or t[-1] < t_stop:
        raise MeasureError(
            f"truncated waveform: it covers {t[0]:g} to {t[-1]:g} s, the window is "
            f"{t_start:g} to {t_stop:g} s"
        )


def square(
    t: np.ndarray,
    v: np.ndarray,
    level: float,
    t_start: float,
    t_stop: float,
    min_periods: int = MIN_PERIODS,
) -> Square:
    """Duty and frequency over the whole periods (rising to rising) inside [t_start, t_stop].

    level is VDD/2. Raises MeasureError for a truncated waveform or fewer than
    min_periods whole periods.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    _check_covers(t, t_start, t_stop)
    rise = crossings(t, v, level, rising=True)
    fall = crossings(t, v, level, rising=False)
    rise = rise[(rise >= t_start) & (rise <= t_stop)]
    periods = len(rise) - 1
    if periods < min_periods:
        raise MeasureError(
            f"{max(periods, 0)} whole periods between {t_start:g} and {t_stop:g} s, "
            f"at least {min_periods} needed"
        )
    t_first, t_last = rise[0], rise[-1]
    fall = fall[(fall > t_first) & (fall < t_last)]
    if len(fall) != periods:
        raise MeasureError(f"{periods} periods but {len(fall)} falling edges between them")
    high = float(np.sum(fall - rise[:-1]))
    span = float(t_last - t_first)
    return Square(duty=high / span, freq_hz=periods / span, periods=periods,
                  t_first=float(t_first), t_last=float(t_last))


def edges_after(t: np.ndarray, v: np.ndarray, level: float, t_from: float, count: int) -> list[float]:
    """Times of OUT's first `count` edges, either way, after t_from. Raises if fewer."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    edges = np.concatenate([crossings(t, v, level, True), crossings(t, v, level, False)])
    edges = np.sort(edges[edges > t_from])
    if len(edges) < count:
        raise MeasureError(
            f"{len(edges)} edges after {t_from:g} s, {count} asked for (the run ends at {t[-1]:g} s)"
        )
    return [float(e) for e in edges[:count]]


def first_edge(t: np.ndarray, v: np.ndarray, level: float, t_from: float) -> float:
    """Time of OUT's first edge, either way, after t_from. Raises if there is none."""
    return edges_after(t, v, level, t_from, 1)[0]


def whole_periods(t: np.ndarray, v: np.ndarray, level: float, t_start: float, t_stop: float) -> int:
    """Whole periods (rising to rising) inside [t_start, t_stop]; 0 or more.

    The window must be covered: a truncated waveform raises MeasureError rather than
    reading as a loop that stopped.
    """
    t = np.asarray(t, dtype=float)
    _check_covers(t, t_start, t_stop)
    rise = crossings(t, np.asarray(v, dtype=float), level, rising=True)
    n = int(np.count_nonzero((rise >= t_start) & (rise <= t_stop)))
    return max(n - 1, 0)


def polarity(vd_a: float, duty_a: float, vd_b: float, duty_b: float) -> int:
    """+1 when the duty rises with VINP - VINN (the specified sense), -1 when it falls.

    Equal inputs or equal duties cannot tell: MeasureError.
    """
    if vd_a == vd_b:
        raise MeasureError("polarity needs two different inputs")
    slope = (duty_b - duty_a) / (vd_b - vd_a)
    if slope == 0:
        raise MeasureError("the duty did not move between the two inputs")
    return 1 if slope > 0 else -1


def offset(duty_zero: float, duty_at: float, vd_at: float) -> tuple[float, float]:
    """Input-referred offset and duty gain from the zero-input duty and one more point.

    offset is the differential input at which the duty is 0.5 (specification, section 4),
    taken on the line through (0, duty_zero) and (vd_at, duty_at). Returns
    (offset_v, gain_per_v).
    """
    gain = (duty_at - duty_zero) / vd_at
    if gain <= 0:
        raise MeasureError(f"duty gain {gain:g} per volt: the duty does not rise with the input")
    return (0.5 - duty_zero) / gain, gain


def count_noise_density(freq_hz: float, clock_hz: float = DEMOD_CLOCK_HZ,
                        samples_per_clock: int = 1) -> float:
    """One-sided density (duty^2/Hz) of the duty error of OUT counted by a sampling clock:
    each edge of each high pulse lands up to one sample late, independently (a clock not
    locked to OUT), so each pulse's count errs by a triangular error of variance 1/6
    sample^2: f / (6 fs^2) of duty^2 over each second, f / (3 fs^2) one-sided, fs the samples
    per second."""
    if not (freq_hz > 0 and clock_hz > 0 and samples_per_clock >= 1):
        raise MeasureError(f"count noise needs a positive frequency and clock (f {freq_hz!r} Hz, "
                           f"clock {clock_hz!r} Hz, {samples_per_clock!r} samples a clock)")
    fs = clock_hz * samples_per_clock
    return freq_hz / (3 * fs * fs)


def count_noise_window(periods: int, freq_hz: float, clock_hz: float = DEMOD_CLOCK_HZ,
                       samples_per_clock: int = 1) -> float:
    """Rms duty error of one window of whole periods counted by a sampling clock: the mean of
    the white error over the window's time periods / f, sqrt(density f / (2 periods))."""
    if periods < 1:
        raise MeasureError(f"a window of {periods!r} periods")
    density = count_noise_density(freq_hz, clock_hz, samples_per_clock)
    return float(np.sqrt(density * freq_hz / (2 * periods)))


def count_error_bound(periods: int, freq_hz: float, clock_hz: float = DEMOD_CLOCK_HZ,
                      samples_per_clock: int = 1, duty: float = 1.0) -> float:
    """Largest duty error of one window of whole periods counted by a sampling clock, for any
    input and any ratio of period to clock. Each edge lands less than one sample late, so each
    pulse's count errs by less than one sample and the window's span by less than one:
    |error| < Ts (N + D) / (N T - Ts), Ts = 1 / (samples_per_clock clock_hz), T = 1 / freq_hz.
    At a DC input whose period is a whole number of samples the errors repeat every period
    and come near it; count_noise_window is what they average to only where the edges'
    phases against the clock spread (review of release 0.4, H2)."""
    if periods < 1 or not (0.0 <= duty <= 1.0):
        raise MeasureError(f"a window of {periods!r} periods at duty {duty!r}")
    if not (freq_hz > 0 and clock_hz > 0 and samples_per_clock >= 1):
        raise MeasureError(f"count error needs a positive frequency and clock (f {freq_hz!r} Hz, "
                           f"clock {clock_hz!r} Hz, {samples_per_clock!r} samples a clock)")
    ts = 1.0 / (clock_hz * samples_per_clock)
    span = periods / freq_hz
    if span <= ts:
        raise MeasureError(f"a window of {periods} periods at {freq_hz:g} Hz is not longer "
                           "than one sample")
    return ts * (periods + duty) / (span - ts)

