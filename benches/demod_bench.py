"""The demodulator's bench."""

from __future__ import annotations

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lufsd.model import (  # noqa: E402
    Edges,
    ModelError,
    Params,
    Tone,
    nominal_period,
    read_edges,
    simulate,
    write_edges,
)

RTL = ROOT / "rtl" / "lufsd_demod.sv"
TB = ROOT / "rtl" / "tb" / "lufsd_demod_tb.sv"
T_CLK_PS = 10000  # 100 MHz
SW = 12  # the RTL's time-out: 2^SW cycles without a rising edge
STUCK = 1 << SW
PW_MAX = (1 << 16) - 1  # the longest window
TOL = 2  # cycles: the synchroniser's +-1 clock at each of the window's two edges
JOBS = 2  # vvp runs at a time (the machine's other benches run beside this one)

# The loop's nominal parameters (lufsd architecture, "Loop"; design review of the plan,
# R2, R5, R8): G = 2 uS (250 mV full scale at I_fb = 0.5 uA), C = 2.5 pF a node, epsilon
# 40 mV a side, a comparator delay of 28 ns (the extracted cmp_td at tt), 0.1 ns of skew,
# and the noise budget of 58 uV rms in 10 kHz at the input. c_f is scaled to put the
# zero-input limit cycle where a case needs it; the demodulator's counts are checked against
# the edge list they were given, whatever its parameters.
G = 2.0e-6
NOMINAL = dict(corner="nominal", vdd=1.2, c_f=2.5e-12, i_fb=0.5e-6, vi_poly=[0.0, G],
               i_os=0.0, eps_hi=0.04, eps_lo=0.04, td_rise=28e-9, td_fall=28e-9, skew=0.1e-9,
               g_leak=0.0, noise_white=(G * 58e-6) ** 2 / 10e3, noise_fc=0.0,
               source={"run": "demod bench: the architecture's nominal loop, c_f scaled"})


def params_at(f0_hz: float, v: float = 0.0, label: str = "") -> Params:
    """Nominal parameters with c_f chosen so that the limit cycle at v runs at f0_hz (the
    period is linear in c_f: the ramps' slopes are I/c_f and the delays fixed)."""
    p1 = Params(**dict(NOMINAL, c_f=1e-12))
    p2 = Params(**dict(NOMINAL, c_f=2e-12))
    t1, t2 = nominal_period(p1, v), nominal_period(p2, v)
    c_f = 1e-12 + (1 / f0_hz - t1) / (t2 - t1) * 1e-12
    return Params(**dict(NOMINAL, c_f=c_f, corner=label or f"nominal, f {f0_hz / 1e6:.3g} MHz at v {v:g}"))


# ---------------------------------------------------------------------------------------
# Cases


@dataclass
class Case:
    name: str
    params: Params
    vd: float | Tone
    phase_ps: float  # x.5 ps
    cmds: list[str]
    t_stop: float  # s: the edge list's record
    noise: bool = True
    cw: int = 26
    cut: tuple[float, int] | None = None  # OUT stops at this time, at this level (stuck)
    notes: str = ""


def starts(windows: list[int], gap: int = 3, poke_at: dict[int, int] | None = None) -> list[str]:
    """Back-to-back windows; each waits at most (N + 1) * 4096 + 16 cycles, the RTL's bound."""
    poke_at = poke_at or {}
    return [f"start {n} {gap} {poke_at.get(i, 0)} {(n + 1) * STUCK + 16}" for i, n in enumerate(windows)]


def record(windows: list[int], f_min_hz: float, extra_s: float = 20e-6) -> float:
    """Record long enough for the windows at the slowest limit cycle, with 20 % to spare."""
    return 1.2 * sum(n + 2 for n in windows) / f_min_hz + extra_s


def cases() -> list[Case]:
    out = []
    nominal = params_at(1.05e6, label="nominal, 1.05 MHz at zero input (the trim's aim)")
    k_v = G / NOMINAL["i_fb"]  # v per volt of vd
    phases = [0.5, 2500.5, 5000.5, 7391.5, 9999.5]

    # DC inputs of the rated range, each at two clock phases: windows of 1 to 1000 periods,
    # an empty window (n_periods = 0) and a second start while busy (must be ignored).
    windows = [1, 2, 3, 0, 10, 100, 1000, 7]
    for i, vd in enumerate([-0.2, -0.1, 0.0, 0.1, 0.2]):
        f_min = 1.05e6 * (1 - (k_v * vd) ** 2)
        for phase in (phases[i], phases[(i + 2) % 5]):
            tag = ("m" if vd < 0 else "p") + f"{abs(vd) * 1e3:.0f}" if vd else "0"
            out.append(Case(f"dc_{tag}_ph{int(phase)}", nominal, vd, phase,
                            starts(windows, poke_at={5: 40}), record(windows, f_min)))

    # A 2 kHz tone at -6 dBFS (125 mV): windows of 1 and 37 periods over two tone periods.
    tone_windows = [1, 37] * 26
    out.append(Case("tone_2k", nominal, Tone(0.125, 2e3), 7391.5, starts(tone_windows, gap=1),
                    record(tone_windows, 1.05e6 * (1 - (k_v * 0.125) ** 2))))

    # The fastest limit cycle: f0 = 1.3 MHz (the specification's upper bound) at zero input,
    # the longest window (2^16 - 1 periods) and short ones; at +-200 mV its shortest phases
    # (0.1 of 2.1 us).
    fast = params_at(1.3e6, label="fast: 1.3 MHz at zero input")
    out.append(Case("fast_longest", fast, 0.0, 3333.5, starts([PW_MAX, 5]),
                    record([PW_MAX, 5], 1.3e6), noise=True))
    for vd in (-0.2, 0.2):
        w = [1, 3, 50, 200]
        out.append(Case(f"fast_{'m' if vd < 0 else 'p'}200", fast, vd, 1234.5, starts(w),
                        record(w, 1.3e6 * (1 - (k_v * vd) ** 2))))

    # The slowest limit cycle supported, 0.1 MHz: the slowest corner's f0 (0.7 MHz) near full
    # scale, v = 0.926, duty 0.963. The longest window there is the counters' sizing case
    # (65,535,000 cycles against 2^26 - 1 = 67,108,863): no saturation. Noiseless: a record
    # of 0.66 s of noise steps would take gigabytes; the counts depend only on the edges.
    slow = params_at(0.7e6, label="slow: 0.7 MHz at zero input, 0.1 MHz at v = 0.926")
    v_slow = _v_for_period(slow, 1 / 0.1e6)
    out.append(Case("slow_longest", slow, v_slow / k_v, 8001.5, starts([3, PW_MAX]),
                    1.01 * (3 + PW_MAX + 4) / 0.1e6, noise=False,
                    notes=f"vd {v_slow / k_v * 1e3:.1f} mV"))

    # Saturation, at CW = 16 (2^16 - 1 = 65,535 cycles, 688 periods at 1.05 MHz): windows
    # below, near and beyond it.
    sat_windows = [600, 688, 689, 1000, 5]
    out.append(Case("sat_cw16", nominal, 0.0, 4999.5, starts(sat_windows),
                    record(sat_windows, 1.05e6), cw=16))

    # OUT stuck. In a window: the edge list stops at 300 us, low or high, during a window of
    # 1000 periods. Before a window: OUT low from the start (no edge at all), or high (one
    # rising edge, then none).
    stuck_windows = [10, 1000, 10]
    t_cut = 300e-6
    for level in (0, 1):
        out.append(Case(f"stuck_{'high' if level else 'low'}_window", nominal, 0.1, 2222.5,
                        starts(stuck_windows), 400e-6, cut=(t_cut, level)))
    out.append(Case("stuck_low_armed", nominal, 0.0, 6666.5, starts([5, 5]), 200e-6,
                    cut=(0.0, 0)))
    out.append(Case("stuck_high_armed", nominal, 0.0, 6666.5, starts([5, 5]), 200e-6,
                    cut=(0.0, 1)))

    # A reset inside a window (at 2000 cycles, 3 cycles long), inside a window's wait for its
    # first edge (at 1 cycle), a one-cycle reset; each followed by ordinary windows.
    cmds = ["abort 100 3 2000 3"] + starts([10, 50]) + ["abort 100 3 1 1"] + starts([10]) + \
        ["abort 1000 3 53311 1"] + starts([3, 100])
    out.append(Case("reset_mid", nominal, 0.1, 1111.5, cmds,
                    record([100, 10, 50, 100, 10, 1000, 3, 100], 1.05e6 * (1 - 0.16))))
    return out


def _v_for_period(p: Params, period: float) -> float:
    """The v in (0, 1) at which the loop's period is `period` (bisection, bounded)."""
    lo, hi = 0.0, 0.999
    for _ in range(60):
        mid = (lo + hi) / 2
        if nominal_period(p, mid) < period:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


# ---------------------------------------------------------------------------------------
# Edge lists


def edge_list(case: Case, folder: Path) -> tuple[np.ndarray, np.ndarray, Edges]:
    """The model's edges for the case, written and read back in the model's format; the
    testbench's copy in whole picoseconds. Returns the picosecond times and levels."""
    edges = simulate(case.params, case.vd, case.t_stop, seed=1, noise=case.noise)
    if case.cut is not None:
        t_cut, level = case.cut
        rise, fall = edges.rise, edges.fall
        if t_cut <= 0.0:  # OUT stuck from the start: low (no edge) or high (one rising edge)
            rise = rise[:1] if level else rise[:0]
            fall = fall[:0]
        else:  # the last edge at or after t_cut that leaves OUT at the level, then none
            last = rise[rise >= t_cut][0] if level else fall[fall >= t_cut][0]
            rise, fall = rise[rise <= last], fall[fall <= last]
        edges = Edges(rise=rise, fall=fall, dac_rise=None, dac_fall=None,
                      noise_label=edges.noise_label, corner=edges.corner,
                      input=edges.input + f"; OUT stuck {'high' if level else 'low'} from "
                      f"{t_cut:g} s (bench)", t_start=edges.t_start, t_stop=edges.t_stop)
    path = folder / f"{case.name}.edges"
    write_edges(path, edges)
    back = read_edges(path)
    times = np.concatenate((back.rise, back.fall))
    levels = np.concatenate((np.ones(len(back.rise), int), np.zeros(len(back.fall), int)))
    order = np.argsort(times, kind="stable")
    t_ps = np.rint(times[order] * 1e12).astype(np.int64)
    levels = levels[order]
    if len(t_ps) and (np.any(np.diff(t_ps) <= 0) or t_ps[0] <= 0):
        raise ModelError(f"{case.name}: edges closer than 1 ps or not after t = 0")
    with (folder / f"{case.name}.ps").open("w") as f:
        f.writelines(f"{t} {lv}\n" for t, lv in zip(t_ps.tolist(), levels.tolist()))
    return t_ps, levels, back


# ---------------------------------------------------------------------------------------
# The exact expectation


class Samples:
    """q[k] = OUT at clock edge k, as transitions: q = L[i] from sample K[i] on (0 before)."""

    def __init__(self, t_ps: np.ndarray, levels: np.ndarray, phase_ps: float):
        phase2 = int(round(2 * phase_ps))
        if phase2 % 2 != 1:
            raise ValueError("the clock phase must be x.5 ps")
        # the first sample after each edge: k = ceil((t - phase) / T), at least 0
        k = -((phase2 - 2 * t_ps) // (2 * T_CLK_PS))
        k = np.maximum(k, 0)
        # several edges before one sample: the last one sets it; then keep the changes
        # only (in a run of equal levels the first differs from the one before it)
        last = np.ones(len(k), bool)
        last[:-1] = k[1:] != k[:-1]
        k, lv = k[last], levels[last]
        keep = lv != np.concatenate(([0], lv[:-1]))
        k, lv = k[keep], lv[keep]
        self.K, self.L = k, lv
        # cum[i]: samples with q = 1 in [K[0], K[i])
        self.cum = np.concatenate(([0], np.cumsum(np.diff(k) * lv[:-1]))) if len(k) else k
        self.rises = k[lv == 1]

    def q(self, k: int) -> int:
        i = np.searchsorted(self.K, k, side="right") - 1
        return int(self.L[i]) if i >= 0 else 0

    def high(self, x: int) -> int:
        """Samples k < x with q[k] = 1."""
        i = np.searchsorted(self.K, x, side="right") - 1
        if i < 0:
            return 0
        return int(self.cum[i] + self.L[i] * (x - self.K[i]))


def expect(s: Samples, k_s: int, n: int, r: int, cw: int) -> dict:
    """The window started at edge k_s with n_periods = n, the last reset released at r."""
    cmax = (1 << cw) - 1
    q = lambda k: 1 if k < r else s.q(k)  # noqa: E731  (the synchroniser reads 1 in reset)
    rises = s.rises[s.rises >= max(k_s - 1, r + 1)][: n + 1]
    acted = rises + 2
    res = dict(high=0, total=0, sat=0, stuck=0, stuck_high=0, j0=None, j1=None)
    if len(acted) == 0 or acted[0] > k_s + STUCK:
        m = k_s + STUCK
        res.update(done=m, stuck=1, stuck_high=q(m - 2))
        return res
    j0 = int(rises[0])
    res["j0"] = j0
    if n == 0:
        res["done"] = int(acted[0])
        return res
    gaps = np.diff(acted)
    late = np.nonzero(gaps > STUCK)[0]
    if len(late) or len(acted) < n + 1:
        i = int(late[0]) if len(late) else len(acted) - 1
        m = int(acted[i]) + STUCK
        total, high = m - 2 - j0, s.high(m - 2) - s.high(j0)
        res.update(done=m, stuck=1, stuck_high=q(m - 2))
    else:
        j1 = int(rises[n])
        total, high = j1 - j0, s.high(j1) - s.high(j0)
        res.update(done=j1 + 2, j1=j1)
    res["sat"] = int(total > cmax)
    res["total"], res["high"] = min(total, cmax), min(high, cmax)
    return res


# ---------------------------------------------------------------------------------------
# Running and checking


class BenchError(RuntimeError):
    pass


def compile_tb(folder: Path, cw: int) -> Path:
    exe = folder / f"tb_cw{cw}.vvp"
    cmd = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", f"-Plufsd_demod_tb.CW={cw}",
           "-s", "lufsd_demod_tb", "-o", str(exe), str(RTL), str(TB)]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    (folder / f"compile_cw{cw}.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or (proc.stdout + proc.stderr).strip():
        raise BenchError(f"iverilog (CW = {cw}) failed or warned:\n{proc.stdout}{proc.stderr}")
    return exe


def run_case(case: Case, exe: Path, folder: Path) -> Path:
    cmds = folder / f"{case.name}.cmds"
    cmds.write_text("\n".join(case.cmds) + "\n")
    log = folder / f"{case.name}.log"
    out = folder / f"{case.name}.vvp.log"
    with out.open("w") as f:
        proc = subprocess.run(["vvp", "-n", str(exe), f"+edges={folder / (case.name + '.ps')}",
                               f"+cmds={cmds}", f"+log={log}", f"+phase_ps={case.phase_ps}"],
                              stdout=f, stderr=subprocess.STDOUT)
    text = out.read_text()
    if proc.returncode != 0 or "error" in text.lower():
        raise BenchError(f"{case.name}: vvp exited {proc.returncode}:\n{text[-2000:]}")
    return log


@dataclass
class Result:
    windows: int = 0
    failures: list[str] = field(default_factory=list)
    inexact: int = 0
    duty_err: list[float] = field(default_factory=list)


def check_case(case: Case, s: Samples, t_ps: np.ndarray, levels: np.ndarray, log: Path) -> Result:
    res = Result()
    lines = log.read_text().splitlines()
    if not lines or not lines[-1].startswith("end "):
        raise BenchError(f"{case.name}: the testbench log does not end")
    r = None
    pending = None  # (k_s, n) of the window waiting for its done
    for line in lines:
        w = line.split()
        try:
            nums = [int(x) for x in w[1:]]
        except ValueError as exc:
            raise BenchError(f"{case.name}: unparsed log line {line!r}") from exc
        kind = w[0]
        if kind == "reset" and len(nums) == 2:
            r = nums[1] + 1
            pending = None
        elif kind == "start" and len(nums) == 2:
            if r is None:
                raise BenchError(f"{case.name}: a start before the first reset")
            pending = (nums[0], nums[1])
        elif kind == "poke" and len(nums) == 1:
            if pending is None:
                raise BenchError(f"{case.name}: a second start outside a window")
        elif kind == "done" and len(nums) == 7 and pending is not None:
            k_d, high, total, sat, stuck, stuck_high, busy = nums
            e = expect(s, pending[0], pending[1], r, case.cw)
            res.windows += 1
            tag = f"{case.name}: window {res.windows} (n {pending[1]}, start at edge {pending[0]})"
            got = dict(done=k_d, high=high, total=total, sat=sat, stuck=stuck, stuck_high=stuck_high)
            bad = [f"{key} {got[key]} against {e[key]}" for key in ("sat", "stuck", "stuck_high")
                   if got[key] != e[key]]
            bad += [f"{key} {got[key]} against {e[key]} (+-{TOL})" for key in ("done", "high", "total")
                    if abs(got[key] - e[key]) > TOL]
            if busy:
                bad.append("busy with done")
            if bad:
                res.failures.append(f"{tag}: " + "; ".join(bad))
            if any(got[key] != e[key] for key in got):
                res.inexact += 1
            if e["j1"] is not None and not e["sat"] and total > 0:
                res.duty_err.append(high / total - edge_duty(t_ps, levels, e["j0"], e["j1"], case.phase_ps))
            pending = None
        elif kind == "hang" and len(nums) == 1 and pending is not None:
            res.windows += 1
            res.failures.append(f"{case.name}: no done within the bound after the start at edge {pending[0]}")
            pending = None
        elif kind == "early" and len(nums) == 1:
            res.failures.append(f"{case.name}: done at edge {nums[0]} before the abort's reset")
        elif kind == "cleared" and len(nums) == 2:
            res.windows += 1
            if nums[1] != 1:
                res.failures.append(f"{case.name}: outputs not cleared by the reset ending at edge {nums[0]}")
        elif kind == "end" and len(nums) == 1:
            if pending is not None:
                res.failures.append(f"{case.name}: the last window has no done")
        else:
            raise BenchError(f"{case.name}: unparsed log line {line!r}")
    expected = sum(1 for c in case.cmds if c.split()[0] in ("start", "abort"))
    if res.windows != expected:
        res.failures.append(f"{case.name}: {res.windows} windows logged against {expected}")
    return res


def edge_duty(t_ps: np.ndarray, levels: np.ndarray, j0: int, j1: int, phase_ps: float) -> float:
    """OUT's own duty between the OUT rising edges that the samples j0 and j1 follow."""
    t0 = phase_ps + (j0 - 1) * T_CLK_PS  # the rising edge lies in (t_{j0-1}, t_{j0})
    t1 = phase_ps + (j1 - 1) * T_CLK_PS
    rise = t_ps[levels == 1]
    fall = t_ps[levels == 0]
    a = rise[(rise > t0) & (rise < t0 + T_CLK_PS)][0]
    b = rise[(rise > t1) & (rise < t1 + T_CLK_PS)][0]
    r = rise[(rise >= a) & (rise < b)].astype(float)
    f = fall[(fall > a) & (fall < b)].astype(float)
    return float(np.sum(f - r) / (b - a))


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work" / "demod_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"demod_bench: {tool} is not installed", file=sys.stderr)
            return 1
    try:
        all_cases = cases()
        exes = {cw: compile_tb(folder, cw) for cw in sorted({c.cw for c in all_cases})}
        data = {}
        for case in all_cases:
            data[case.name] = edge_list(case, folder)
        with ThreadPoolExecutor(JOBS) as pool:  # the longest first
            order = sorted(all_cases, key=lambda c: -c.t_stop)
            logs = dict(zip([c.name for c in order],
                            pool.map(lambda c: run_case(c, exes[c.cw], folder), order)))
        total = Result()
        for case in all_cases:
            t_ps, levels, edges = data[case.name]
            s = Samples(t_ps, levels, case.phase_ps)
            res = check_case(case, s, t_ps, levels, logs[case.name])
            total.windows += res.windows
            total.failures += res.failures
            total.inexact += res.inexact
            total.duty_err += res.duty_err
            worst = max((abs(d) for d in res.duty_err), default=float("nan"))
            print(f"case {case.name}: {res.windows} windows, {len(res.failures)} failed, "
                  f"{res.inexact} inexact; clock phase {case.phase_ps} ps, CW {case.cw}; "
                  f"{len(t_ps)} edges, {edges.input}, {edges.noise_label}; params {case.params.corner}; "
                  f"largest |count duty - edge duty| {worst:.3g}" + (f"; {case.notes}" if case.notes else ""))
    except (BenchError, ModelError, OSError, ValueError, IndexError) as exc:
        print(f"demod_bench: {exc}", file=sys.stderr)
        return 1
    for f in total.failures:
        print(f"failure: {f}")
    print(f"simulated: {subprocess.run(['iverilog', '-V'], capture_output=True, text=True).stdout.split(chr(10))[0]}; "
          f"rtl/lufsd_demod.sv with rtl/tb/lufsd_demod_tb.sv; OUT from lufsd.model.simulate")
    print(f"cases = {len(all_cases)}")
    print(f"windows = {total.windows}")
    print(f"failures = {len(total.failures)}")
    print(f"inexact = {total.inexact}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
