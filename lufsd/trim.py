"""lufsd production trim: OS and FT codes from zero-input duty and frequency.

The procedure a tester runs (lufsd architecture, "Error budgets"; design review R1):

1. At 27 C and 1.2 V, zero input, mid codes (OS = 32, FT = 8): measure duty d0 and
   frequency f0.
2. OS works in duty units. Each OS code adds 1 nA to I_d, which moves the duty by
   s = 1 nA / (2 I_fb) = 0.001 nominally, so

       OS = 32 - round((d0 - 0.5) / s)

   FT is geometric: f(FT) = f(8) r^(FT - 8), r = 1.055 nominally, so

       FT = 8 + round(ln(f_target / f0) / ln r),   f_target = 1.05 MHz.

3. Given a second measurement at other codes, the step s (where the OS codes differ by
   at least 4) and the ratio r (where the FT codes differ by at least 2) are taken from
   the two points instead of the nominal values, and the codes are computed again from
   the point nearer the target. Closer codes keep the nominal value: FT moves the duty
   by a few 1e-4 (the comparator's edge skew times f), as much as one OS code does.

Codes are clamped to their ranges (OS 0..63, FT 0..15); a clamped code is reported.
"""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from typing import Sequence

OS_MID, OS_MAX = 32, 63
FT_MID, FT_MAX = 8, 15
DUTY_PER_OS_CODE = 0.001  # 1 nA / (2 x 0.5 uA)
FT_RATIO = 1.055  # frequency ratio of one FT code
TARGET_HZ = 1.05e6  # trim aim: the middle of 0.7..1.3 MHz after drift (architecture)

MIN_OS_SPAN = 4  # OS codes apart before two points give the step
MIN_FT_SPAN = 2  # FT codes apart before two points give the ratio
# A measured step or ratio outside these bounds means a wrong measurement, not a DAC.
STEP_BOUNDS = (0.25 * DUTY_PER_OS_CODE, 4.0 * DUTY_PER_OS_CODE)
RATIO_BOUNDS = (1.01, 1.15)


class TrimError(ValueError):
    """Measurements the procedure cannot trim from."""


@dataclass(frozen=True)
class Measurement:
    """One zero-input measurement at codes (os, ft)."""

    os: int
    ft: int
    duty: float
    freq_hz: float


@dataclass(frozen=True)
class Codes:
    os: int
    ft: int
    duty_step: float  # duty per OS code used
    ft_ratio: float  # frequency ratio per FT code used
    clamped: bool  # a code hit its range's end


def _check(m: Measurement) -> None:
    if not (0 <= m.os <= OS_MAX and 0 <= m.ft <= FT_MAX):
        raise TrimError(f"codes out of range: OS={m.os}, FT={m.ft}")
    if not (0.0 < m.duty < 1.0):
        raise TrimError(f"duty {m.duty!r} is not a duty")
    if not (m.freq_hz > 0.0 and math.isfinite(m.freq_hz)):
        raise TrimError(f"frequency {m.freq_hz!r} is not a frequency")


def duty_step(a: Measurement, b: Measurement) -> float:
    """Duty per OS code from two measurements at unequal OS codes (either order)."""
    if a.os == b.os:
        raise TrimError("the step needs two unequal OS codes")
    step = (b.duty - a.duty) / (b.os - a.os)
    if not (STEP_BOUNDS[0] <= step <= STEP_BOUNDS[1]):
        raise TrimError(f"measured duty step {step:g} a code is outside {STEP_BOUNDS}")
    return step


def ft_ratio(a: Measurement, b: Measurement) -> float:
    """Frequency ratio per FT code from two measurements at unequal FT codes (either order)."""
    if a.ft == b.ft:
        raise TrimError("the ratio needs two unequal FT codes")
    ratio = (b.freq_hz / a.freq_hz) ** (1.0 / (b.ft - a.ft))
    if not (RATIO_BOUNDS[0] <= ratio <= RATIO_BOUNDS[1]):
        raise TrimError(f"measured FT ratio {ratio:g} a code is outside {RATIO_BOUNDS}")
    return ratio


def trim(
    measurements: Sequence[Measurement],
    target_hz: float = TARGET_HZ,
    step: float = DUTY_PER_OS_CODE,
    ratio: float = FT_RATIO,
) -> Codes:
    """OS and FT codes from one or two zero-input measurements.

    With one measurement the nominal step and ratio are used. With two (in any order),
    the step comes from them where their OS codes differ by MIN_OS_SPAN or more and the
    ratio where their FT codes differ by MIN_FT_SPAN or more; the codes are then computed
    from the measurement nearer its target.
    """
    if not 1 <= len(measurements) <= 2:
        raise TrimError(f"{len(measurements)} measurements; the procedure takes one or two")
    for m in measurements:
        _check(m)
    if len(measurements) == 2:
        a, b = measurements
        if abs(a.os - b.os) >= MIN_OS_SPAN:
            step = duty_step(a, b)
        if abs(a.ft - b.ft) >= MIN_FT_SPAN:
            ratio = ft_ratio(a, b)
        os_ref = min(measurements, key=lambda m: abs(m.duty - 0.5))
        ft_ref = min(measurements, key=lambda m: abs(math.log(m.freq_hz / target_hz)))
    else:
        os_ref = ft_ref = measurements[0]
    os_raw = os_ref.os - round((os_ref.duty - 0.5) / step)
    ft_raw = ft_ref.ft + round(math.log(target_hz / ft_ref.freq_hz) / math.log(ratio))
    os_code = min(max(os_raw, 0), OS_MAX)
    ft_code = min(max(ft_raw, 0), FT_MAX)
    return Codes(os=os_code, ft=ft_code, duty_step=step, ft_ratio=ratio,
                 clamped=(os_code != os_raw or ft_code != ft_raw))


def main(argv: Sequence[str] | None = None) -> int:
    """The tester's procedure: python3 -m lufsd.trim DUTY FREQ_HZ [OS FT DUTY FREQ_HZ].

    The first pair is measured at mid codes (OS 32, FT 8), zero input, 27 C, 1.2 V; an
    optional second measurement gives its codes first. Prints `os = N` and `ft = N`.
    """
    import argparse

    p = argparse.ArgumentParser(prog="python3 -m lufsd.trim", description=main.__doc__)
    p.add_argument("duty", type=float, help="zero-input duty at mid codes")
    p.add_argument("freq_hz", type=float, help="zero-input frequency at mid codes, Hz")
    p.add_argument("second", nargs="*", type=float, metavar="OS FT DUTY FREQ_HZ",
                   help="a second measurement at codes OS, FT")
    p.add_argument("--target-hz", type=float, default=TARGET_HZ)
    args = p.parse_args(argv)
    ms = [Measurement(OS_MID, FT_MID, args.duty, args.freq_hz)]
    if args.second:
        if len(args.second) != 4:
            p.error("the second measurement is OS FT DUTY FREQ_HZ")
        os_code, ft_code, duty, freq = args.second
        if os_code != int(os_code) or ft_code != int(ft_code):
            p.error("codes are whole numbers")
        ms.append(Measurement(int(os_code), int(ft_code), duty, freq))
    try:
        codes = trim(ms, target_hz=args.target_hz)
    except TrimError as exc:
        print(f"trim: {exc}", file=sys.stderr)
        return 1
    print(f"os = {codes.os}")
    print(f"ft = {codes.ft}")
    if codes.clamped:
        print("note: a code reached the end of its range", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
