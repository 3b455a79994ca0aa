"""lufsd production trim."""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from typing import Callable, Iterable, Sequence

from lufsd.measure import DEMOD_CLOCK_HZ, count_noise_window

OS_MID, OS_MAX = 32, 63
FT_MID, FT_MAX = 8, 15
DUTY_PER_OS_CODE = 0.001  # 1 nA / (2 x 0.5 uA)
FT_RATIO = 1.055  # frequency ratio of one FT code
TARGET_HZ = 1.05e6  # trim aim: the middle of 0.7..1.3 MHz after drift (architecture)

MIN_FT_SPAN = 2  # FT codes apart before two records give the ratio
MAX_FT_CODES = 3  # FT codes measured at most (the first and two corrections)
# A predicted OS residual of this much of a step or more is uncertain: the step spreads
# 0.35-0.7 mV against 0.5 mV over the corners (0.7-1.4 of nominal) and more at a carry,
# so the neighbour may be the better code; it is measured.
UNCERTAIN = 0.3
MAX_MEASUREMENTS = 7  # a bound on the search; a die needs 2-4
# A measured step or ratio outside these bounds means a wrong measurement, not a DAC.
STEP_BOUNDS = (0.25 * DUTY_PER_OS_CODE, 4.0 * DUTY_PER_OS_CODE)
RATIO_BOUNDS = (1.01, 1.15)
# Zero-input frequencies a die can show at 27 C, 1.2 V: f(8) is 0.89-1.17 MHz over the
# process corners and 0.92-1.20 MHz over the tt mismatch samples (trim bench, release 0.2),
# and the 16 FT codes span 0.64-1.47 of f(8), so 0.57-1.76 MHz. A reading more than about
# twice outside that is a wrong measurement (a wrong channel, a counter overflow, a stalled
# loop read as a glitch), not this macro.
FREQ_BOUNDS_HZ = (0.25e6, 4.0e6)

# Measurement noise (review of release 0.3, G4; of release 0.4, H2). The loop's own duty noise
# over a window of N whole periods at f, from the model at tt (params_trim.json of the model
# bench at commit 4844cb5, 1.071 MHz trimmed; four seeds of 50 ms): a white part,
# LOOP_DUTY_NOISE_10 over 10 periods at LOOP_NOISE_REF_HZ, falling as f / N, and the 1/f
# part's floor, which longer windows do not average (rms 2.38e-4, 1.12e-4, 6.9e-5 and 5.5e-5
# over 10, 100, 1,000 and 3,000 periods; this sum gives 2.50e-4, 1.03e-4, 7.4e-5, 7.1e-5).
LOOP_DUTY_NOISE_10 = 2.4e-4
LOOP_DUTY_FLICKER = 7.0e-5
LOOP_NOISE_REF_HZ = 1.07e6
# A duty difference is a wrong measurement only beyond this many sigmas of its noise.
NOISE_SIGMAS = 4.0
# A measured OS step is used only where its noise is at most this share of a nominal step:
# records this far apart, or the nominal step.
STEP_NOISE_MAX = 0.1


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
class Step:
    """The procedure's answer: measure at (os, ft) next, or these are the trimmed codes."""

    os: int
    ft: int
    done: bool
    duty_step: float  # duty per OS code used for the decision
    ft_ratio: float  # frequency ratio per FT code used for the decision
    clamped: bool  # a predicted code was held at its range's end
    duty_noise: float = 0.0  # rms duty noise of one measurement the decision allowed for
    step_span: int = 0  # OS codes between the records the step came from; 0: nominal step


def window_noise(periods: int, freq_hz: float, clock_hz: float | None = DEMOD_CLOCK_HZ,
                 samples_per_clock: int = 1) -> float:
    """Rms duty noise of one measurement over a window of whole periods at the measured
    frequency freq_hz: the loop's own (white, LOOP_DUTY_NOISE_10 over 10 periods at
    LOOP_NOISE_REF_HZ, falling as f / N, and its 1/f floor LOOP_DUTY_FLICKER) and, with a
    counting clock, the count's quantisation as white (lufsd.measure.count_noise_window);
    clock_hz None: exact edge times. At a DC input the count's error can repeat instead of
    averaging (lufsd.measure.count_error_bound; doc/interfaces.md, "Resolution")."""
    if not (isinstance(periods, int) and periods >= 1):
        raise TrimError(f"a window of {periods!r} periods: a whole number, at least 1")
    if not (freq_hz > 0 and math.isfinite(freq_hz)):
        raise TrimError(f"window noise at {freq_hz!r} Hz: not a frequency")
    var = (LOOP_DUTY_NOISE_10 ** 2 * 10 / periods * freq_hz / LOOP_NOISE_REF_HZ
           + LOOP_DUTY_FLICKER ** 2)
    if clock_hz is not None:
        if not (clock_hz > 0 and math.isfinite(clock_hz)):
            raise TrimError(f"counting clock {clock_hz!r} Hz: not a frequency")
        var += count_noise_window(periods, freq_hz, clock_hz, samples_per_clock) ** 2
    return math.sqrt(var)


def step_span_min(noise: float) -> int:
    """OS codes two records must lie apart for their step's noise, sqrt(2) noise / span, to be
    at most STEP_NOISE_MAX of a nominal step (1 without noise)."""
    return max(1, math.ceil(math.sqrt(2) * noise / (STEP_NOISE_MAX * DUTY_PER_OS_CODE) - 1e-9))


def _check(m: Measurement) -> None:
    if not (isinstance(m.os, int) and isinstance(m.ft, int)):
        raise TrimError(f"codes must be whole numbers: OS={m.os!r}, FT={m.ft!r}")
    if not (0 <= m.os <= OS_MAX and 0 <= m.ft <= FT_MAX):
        raise TrimError(f"codes out of range: OS={m.os}, FT={m.ft}")
    if not (0.0 < m.duty < 1.0):
        raise TrimError(f"duty {m.duty!r} at OS={m.os}, FT={m.ft} is not a duty")
    if not (m.freq_hz > 0.0 and math.isfinite(m.freq_hz)):
        raise TrimError(f"frequency {m.freq_hz!r} at OS={m.os}, FT={m.ft} is not a frequency")
    if not (FREQ_BOUNDS_HZ[0] <= m.freq_hz <= FREQ_BOUNDS_HZ[1]):
        raise TrimError(f"frequency {m.freq_hz:g} Hz at OS={m.os}, FT={m.ft} is far outside "
                        f"what the macro can do ({FREQ_BOUNDS_HZ[0]:g}-{FREQ_BOUNDS_HZ[1]:g} Hz)")


def _clamp(code: int, top: int) -> int:
    return min(max(code, 0), top)


def duty_step(a: Measurement, b: Measurement, noise: float = 0.0) -> float:
    """Duty per OS code from two measurements at one FT and unequal OS codes (either order).
    A step outside STEP_BOUNDS, or the wrong way, by more than NOISE_SIGMAS of its noise
    (sqrt(2) noise over the codes between) is bad data; within that the step is returned held
    to STEP_BOUNDS."""
    if a.ft != b.ft:
        raise TrimError("the step is taken at one FT code only (FT moves the duty)")
    if a.os == b.os:
        raise TrimError("the step needs two unequal OS codes")
    step = (b.duty - a.duty) / (b.os - a.os)
    tol = NOISE_SIGMAS * math.sqrt(2) * noise / abs(b.os - a.os)
    if step <= 0.0 and step < STEP_BOUNDS[0] - tol:
        raise TrimError(f"the duty moved the wrong way with OS between OS {a.os} ({a.duty:g}) "
                        f"and OS {b.os} ({b.duty:g}) at FT {a.ft}: it rises with OS"
                        + (f" (beyond {NOISE_SIGMAS:g} sigma of a duty noise of {noise:.3g})"
                           if noise else ""))
    if not (STEP_BOUNDS[0] - tol <= step <= STEP_BOUNDS[1] + tol):
        raise TrimError(f"measured duty step {step:g} a code between OS {a.os} and {b.os} "
                        f"at FT {a.ft} is outside {STEP_BOUNDS}"
                        + (f" by more than {NOISE_SIGMAS:g} sigma of a duty noise of {noise:.3g}"
                           if noise else ""))
    return min(max(step, STEP_BOUNDS[0]), STEP_BOUNDS[1])


def ft_ratio(records: Sequence[Measurement]) -> float | None:
    """Frequency ratio per FT code, a least-squares fit of ln f on FT over all records;
    None where their FT codes span less than MIN_FT_SPAN."""
    fts = [m.ft for m in records]
    if max(fts) - min(fts) < MIN_FT_SPAN:
        return None
    mx = sum(fts) / len(fts)
    my = sum(math.log(m.freq_hz) for m in records) / len(records)
    sxx = sum((m.ft - mx) ** 2 for m in records)
    sxy = sum((m.ft - mx) * (math.log(m.freq_hz) - my) for m in records)
    ratio = math.exp(sxy / sxx)
    if ratio <= 1.0:
        raise TrimError(f"the frequency moved the wrong way with FT (ratio {ratio:g} a code): "
                        f"it rises with FT")
    if not (RATIO_BOUNDS[0] <= ratio <= RATIO_BOUNDS[1]):
        raise TrimError(f"measured FT ratio {ratio:g} a code is outside {RATIO_BOUNDS}")
    return ratio


def _os_guess(ref: Measurement, step: float) -> tuple[int, bool]:
    raw = ref.os - round((ref.duty - 0.5) / step)
    return _clamp(raw, OS_MAX), _clamp(raw, OS_MAX) != raw


def next_step(
    records: Iterable[Measurement],
    target_hz: float = TARGET_HZ,
    step: float = DUTY_PER_OS_CODE,
    ratio: float = FT_RATIO,
    noise: float = 0.0,
) -> Step:
    """The codes to measure next, or the trimmed codes, from the records so far (any order).
    noise: the rms duty noise of one measurement (window_noise); 0 takes them as exact."""
    ms = list(records)
    for m in ms:
        _check(m)
    if not (noise >= 0 and math.isfinite(noise)):
        raise TrimError(f"duty noise {noise!r}: not a noise")
    if not ms:
        return Step(OS_MID, FT_MID, False, step, ratio, False, noise)
    seen = {(m.os, m.ft) for m in ms}
    if len(seen) != len(ms):
        raise TrimError("the same codes were measured twice; give one record a code pair")
    if not (target_hz > 0 and math.isfinite(target_hz)):
        raise TrimError(f"target frequency {target_hz!r} is not a frequency")

    # Every measured step at one FT must be a DAC's (the duty rises with OS), whatever the
    # phase of the search: a wrong-way step is bad data, never a reason to go on.
    for code in {m.ft for m in ms}:
        at_code = sorted((m for m in ms if m.ft == code), key=lambda m: m.os)
        for a, b in zip(at_code, at_code[1:]):
            duty_step(a, b, noise)

    # FT first: the measured code nearest the target, or the next one to measure.
    measured_ratio = ft_ratio(ms)
    r = ratio if measured_ratio is None else measured_ratio

    def miss(m: Measurement) -> float:
        return abs(math.log(m.freq_hz / target_hz))

    ft_best = min(ms, key=lambda m: (miss(m), m.ft))
    ft_raw = ft_best.ft + round(math.log(target_hz / ft_best.freq_hz) / math.log(r))
    ft_next = _clamp(ft_raw, FT_MAX)
    ft_codes = {m.ft for m in ms}
    clamped = ft_next != ft_raw
    if ft_next not in ft_codes and len(ft_codes) < MAX_FT_CODES and len(ms) < MAX_MEASUREMENTS:
        # OS for that measurement from the duty nearest 0.5 (any FT, nominal step)
        os_next, os_clamped = _os_guess(min(ms, key=lambda m: (abs(m.duty - 0.5), m.os)), step)
        if (os_next, ft_next) not in seen:
            return Step(os_next, ft_next, False, step, r, clamped or os_clamped, noise)
    ft = ft_best.ft

    # then OS, at the final FT only
    at = sorted((m for m in ms if m.ft == ft), key=lambda m: m.os)
    best = min(at, key=lambda m: (abs(m.duty - 0.5), m.os))
    s, span = step, 0
    far = [m for m in at if abs(m.os - best.os) >= step_span_min(noise)]
    if far:
        # the step nearest the best point: from it to its nearest measured OS code far
        # enough away for the noise (the next one without noise)
        other = min(far, key=lambda m: (abs(m.os - best.os), m.os))
        s, span = duty_step(best, other, noise), abs(other.os - best.os)
    resid = (best.duty - 0.5) / s  # in codes; duty rises with OS
    sign = 1 if resid > 0 else -1

    def done(clamp: bool = False) -> Step:
        return Step(best.os, ft, True, s, r, clamped or clamp, noise, span)

    if resid == 0.0:
        return done()
    if any(m.os == best.os - sign and (m.duty - 0.5) * sign <= 0 for m in at):
        return done()  # bracketed: the neighbour toward 0.5 is measured and lies beyond it
    os_raw = best.os - round(resid)
    if os_raw == best.os:
        # certain only where the residual with two sigmas of noise stays under UNCERTAIN
        if abs(resid) + 2 * noise / s < UNCERTAIN:
            return done()
        os_raw = best.os - sign  # near half a step: the neighbour decides
    os_next = _clamp(os_raw, OS_MAX)
    if os_next == best.os:
        return done(clamp=True)
    if (os_next, ft) in seen or len(ms) >= MAX_MEASUREMENTS:
        return done()
    return Step(os_next, ft, False, s, r, clamped or os_next != os_raw, noise, span)


def search(
    measure: Callable[[int, int], tuple[float, float]],
    target_hz: float = TARGET_HZ,
    noise: float = 0.0,
) -> tuple[Step, list[Measurement]]:
    """Run the procedure against a die: measure(os, ft) -> (duty, freq_hz), each with an rms
    duty noise `noise` (window_noise; 0: exact).

    Returns the trimmed codes and every measurement made, in order.
    """
    records: list[Measurement] = []
    for _ in range(MAX_MEASUREMENTS + 1):
        st = next_step(records, target_hz=target_hz, noise=noise)
        if st.done:
            return st, records
        duty, freq = measure(st.os, st.ft)
        records.append(Measurement(st.os, st.ft, float(duty), float(freq)))
    raise TrimError(f"no trimmed codes after {MAX_MEASUREMENTS} measurements")  # not reached


def best_record(records: Sequence[Measurement], step: Step) -> Measurement:
    """The measurement at the trimmed codes."""
    for m in records:
        if (m.os, m.ft) == (step.os, step.ft):
            return m
    raise TrimError(f"codes OS={step.os}, FT={step.ft} were not measured")


def _parse_records(numbers: Sequence[str], where: str) -> list[Measurement]:
    out = []
    if len(numbers) % 4:
        raise TrimError(f"{where}: a record is OS FT DUTY FREQ_HZ, four numbers")
    for i in range(0, len(numbers), 4):
        os_s, ft_s, duty_s, freq_s = numbers[i:i + 4]
        try:
            os_f, ft_f, duty, freq = float(os_s), float(ft_s), float(duty_s), float(freq_s)
        except ValueError as exc:
            raise TrimError(f"{where}: not a number in {' '.join(numbers[i:i + 4])}") from exc
        if not all(map(math.isfinite, (os_f, ft_f, duty, freq))):
            raise TrimError(f"{where}: not a finite number in {' '.join(numbers[i:i + 4])}")
        if os_f != int(os_f) or ft_f != int(ft_f):
            raise TrimError(f"{where}: codes are whole numbers, got OS={os_s} FT={ft_s}")
        out.append(Measurement(int(os_f), int(ft_f), duty, freq))
    return out


def main(argv: Sequence[str] | None = None) -> int:
    """The tester's procedure at 27 C, 1.2 V, zero input.

    python3 -m lufsd.trim DUTY FREQ_HZ [OS FT DUTY FREQ_HZ ...]: the first pair is measured
    at mid codes (OS 32, FT 8), the records after it at their codes; or --records FILE,
    one record 'OS FT DUTY FREQ_HZ' a line ('#' starts a comment). With no record it names
    the mid codes. --periods N: each measurement's window in whole periods, counted by a
    clock of --clock-mhz (100, the demodulator's; 0: exact edge times); without it the
    records are taken as exact. Prints `os = N`, `ft = N`, `status = measure` (measure there
    and run again with every record) or `status = trimmed`, and `duty_noise = X`, the rms
    duty noise of one measurement the decision allowed for.
    """
    import argparse

    p = argparse.ArgumentParser(prog="python3 -m lufsd.trim", description=main.__doc__)
    p.add_argument("values", nargs="*", help="DUTY FREQ_HZ [OS FT DUTY FREQ_HZ ...]")
    p.add_argument("--records", help="file of records, one 'OS FT DUTY FREQ_HZ' a line")
    p.add_argument("--target-hz", type=float, default=TARGET_HZ)
    p.add_argument("--periods", type=int, help="whole periods in each measurement's window")
    p.add_argument("--clock-mhz", type=float, default=DEMOD_CLOCK_HZ / 1e6,
                   help="the counting clock, MHz (0: exact edge times)")
    # A value may be negative ('-1e6', bad data that must get its own error): everything
    # that is not an option or an option's argument goes behind '--'.
    words = list(sys.argv[1:] if argv is None else argv)
    opts, values = [], []
    while words:
        w = words.pop(0)
        if w in ("--records", "--target-hz", "--periods", "--clock-mhz") and words:
            opts += [w, words.pop(0)]
        elif w.startswith("--") or w in ("-h",):
            opts.append(w)
        else:
            values.append(w)
    args = p.parse_args(opts + ["--"] + values)
    try:
        records: list[Measurement] = []
        if args.records:
            if args.values:
                raise TrimError("give the records either in a file or on the line, not both")
            with open(args.records) as fh:
                for n, line in enumerate(fh, start=1):
                    words = line.split("#", 1)[0].split()
                    if words:
                        records += _parse_records(words, f"{args.records}:{n}")
        elif args.values:
            if len(args.values) < 2:
                raise TrimError("the first record is DUTY FREQ_HZ at mid codes")
            records = _parse_records([str(OS_MID), str(FT_MID), *args.values[:2]], "mid codes")
            records += _parse_records(args.values[2:], "records")
        noise = 0.0
        if args.periods is not None:
            if args.clock_mhz < 0:
                raise TrimError(f"counting clock {args.clock_mhz!r} MHz: not a frequency")
            # the highest measured frequency: the shortest window, the most noise
            noise = window_noise(args.periods, max(m.freq_hz for m in records),
                                 args.clock_mhz * 1e6 if args.clock_mhz else None)
        st = next_step(records, target_hz=args.target_hz, noise=noise)
    except (TrimError, OSError) as exc:
        print(f"trim: {exc}", file=sys.stderr)
        return 1
    print(f"os = {st.os}")
    print(f"ft = {st.ft}")
    print(f"status = {'trimmed' if st.done else 'measure'}")
    print(f"duty_noise = {st.duty_noise:.3g}" + ("" if args.periods is not None else
                                                 " (no --periods: the records taken as exact)"))
    if st.clamped:
        print("note: a code reached the end of its range", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
