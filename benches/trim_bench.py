"""lufsd trim bench: the product's trim at 27 C and 1.2 V, then the figures at the corner.

signoff runs this once for each corner and mismatch sample (a command bench). All the
simulations of one run happen in one ngspice process, driven through its pipe mode, so
the mismatch draw of the sample stays the same from the trim to the last figure.

Per run (lufsd specification, section 4; architecture, "Verification"):
  1. 27 C, 1.2 V, mid codes: zero-input duty and frequency, then the duty at +50 mV
     -> trim.offset_untrimmed_mv, the duty gain, the untrimmed frequency.
  2. lufsd.trim from that measurement -> codes; measure at them; lufsd.trim from both
     measurements -> final codes (a third measurement where they moved).
  3. At the final codes, 27 C, 1.2 V: trim.offset_mv.
  4. At the corner's VDD and temperature with the 27 C codes: trim.freq_mhz and the
     offset there, trim.drift_mv = that offset - trim.offset_mv. At tt the corner is
     the trim condition, so steps 3 and 4 are one measurement and the drift is 0.
  5. At tt mismatch samples also (second review of the plan, case 1): the same sample and
     codes at 1.08 V and 105 C and at 1.32 V and 0 C; trim.drift_mismatch_mv is the
     larger of the two drifts in magnitude.

Prints `name = number` lines; any simulation or measurement that fails exits non-zero.
"""

from __future__ import annotations

import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lufsd.measure import MeasureError, offset, read_wrdata, square  # noqa: E402
from lufsd.trim import FT_MID, OS_MID, Measurement, TrimError, trim  # noqa: E402

TRIM_VDD, TRIM_TEMP = 1.2, 27.0
VD_GAIN = 0.05  # second point for the duty gain, volts
TEN = 1e-6  # EN's step
TSTART = 6e-6  # EN to the first window
TSETTLE = 3e-6  # input step to the second window
PERIODS = 11  # whole periods a window is sized for (at least 10 are required)
F_FIRST = 0.8e6  # zero-input frequency the first window is sized for
MARGIN = 0.9  # a window is sized for 0.9 of the frequency expected
# A window with fewer than 10 periods is run once more, twice as long; then it fails.
TMAX = ("5n", "4.5n", "5.5n")  # maximum step of each attempt at one transient
HOT_SLOW = 0.8  # the 27 C frequency may fall by a fifth at another supply and temperature
# VDD and temperature for step 5 at tt samples: 0 and 105 C, 1.08 and 1.32 V, paired hot
# with the low supply and cold with the high one. A full run with all four pairs
# (docs/design-notes.md) found the supply moving a sample's drift by 0.27 mV at most and
# the temperature by up to 1.45 mV, so the other two pairs were dropped for CI time.
SAMPLE_CONDITIONS = ((1.08, 105.0), (1.32, 0.0))


class SimError(RuntimeError):
    """ngspice failed or said something other than what was asked."""


class Ngspice:
    """One ngspice process in pipe mode; one command at a time, echo-fenced."""

    def __init__(self, deck: Path, log: Path):
        self.log = log.open("w")
        self.proc = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=deck.parent, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
        )
        self.count = 0
        self.cmd("echo loaded")

    def cmd(self, line: str) -> list[str]:
        self.count += 1
        fence = f"__lufsd_done_{self.count}__"
        self.proc.stdin.write(f"{line}\necho {fence}\n")
        self.proc.stdin.flush()
        out = []
        while True:
            text = self.proc.stdout.readline()
            if not text:
                raise SimError(f"ngspice ended during '{line}'")
            self.log.write(text)
            if text.strip() == fence:
                break
            out.append(text)
        errors = [t for t in out if t.lower().lstrip().startswith(("error", "fatal"))
                  or "timestep too small" in t.lower()]
        if errors:
            raise SimError(f"'{line}': {errors[0].strip()}")
        return out

    def close(self) -> None:
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
            self.proc.wait(timeout=60)
        finally:
            self.log.close()


@dataclass
class Point:
    """One zero-input window and one +50 mV window at given codes and conditions."""

    os: int
    ft: int
    vdd: float
    temp: float
    duty0: float
    freq_hz: float
    duty_gain_pt: float
    offset_v: float
    gain: float


class Bench:
    def __init__(self, folder: Path, header: Path, netlist: Path):
        self.folder = folder
        deck = folder / "trim.sp"
        deck.write_text(
            "lufsd trim bench: deck driven by benches/trim_bench.py in one ngspice process\n"
            f".include {header}\n"
            f".include {netlist}\n"
            f".param vcm=0.75 os={OS_MID} ft={FT_MID} ten={TEN} tsw=20u vdstep={VD_GAIN}\n"
            f".include {ROOT}/benches/conditions.inc\n"
            f".include {ROOT}/spice/lufsd.spice\n"
            "VVD VDN 0 PWL(0 0 {tsw} 0 {tsw+1n} {vdstep})\n"
            "VDD VDD 0 {vdd}\n"
            "XDUT VDD 0 VINP VINN IBIAS EN OS5 OS4 OS3 OS2 OS1 OS0 FT3 FT2 FT1 FT0 OUT lufsd\n"
            ".save v(out)\n"
            ".end\n"
        )
        self.sim = Ngspice(deck, folder / "trim_ngspice.log")
        self.runs = 0
        self.retries = 0
        self.temps_seen: set[str] = set()

    def measure(self, os_code: int, ft_code: int, vdd: float, temp: float, f_est: float) -> Point:
        """Chained transient: zero input, then +50 mV; windows sized from f_est."""
        try:
            return self._measure(os_code, ft_code, vdd, temp, PERIODS / (MARGIN * f_est))
        except MeasureError as exc:
            if "whole periods" not in str(exc):
                raise
            return self._measure(os_code, ft_code, vdd, temp, 2 * PERIODS / (MARGIN * f_est))

    def _measure(self, os_code: int, ft_code: int, vdd: float, temp: float, tw: float) -> Point:
        tsw = TEN + TSTART + tw
        tend = tsw + TSETTLE + tw
        self.runs += 1
        wave = self.folder / f"trim_{self.runs}.txt"
        for line in (f"alterparam os={os_code}", f"alterparam ft={ft_code}",
                     f"alterparam vdd={vdd}", f"alterparam tsw={tsw:.6g}", "reset",
                     # after the reset: a reset restores the header's .temp
                     f"option temp={temp}"):
            self.sim.cmd(line)
        # 5 ns maximum step: 20 ns read the frequency 3 % high (docs/design-notes.md).
        # ngspice stops now and then with "timestep too small" at a comparator decision
        # (docs/design-notes.md): such a run is run again with the step 10 % shorter,
        # then 10 % longer; a third stop fails the bench.
        for attempt, tmax in enumerate(TMAX, start=1):
            try:
                out = self.sim.cmd(f"tran {tmax} {tend + 0.2e-6:.6g}")  # a little past the window
                break
            except SimError as exc:
                if "timestep too small" not in str(exc).lower() or attempt == len(TMAX):
                    raise
                self.retries += 1
        analysed = [t for t in out if "Doing analysis at TEMP" in t]
        if not analysed or abs(float(analysed[-1].split("=")[1].split()[0]) - temp) > 1e-6:
            raise SimError(f"ngspice did not run at {temp} C: {analysed}")
        self.temps_seen.add(analysed[-1].split("=")[1].split()[0])
        self.sim.cmd(f"wrdata {wave.name} v(out)")
        t, (v,) = read_wrdata(wave)
        wave.unlink()  # waveforms are not kept
        zero = square(t, v, vdd / 2, TEN + TSTART, tsw)
        step = square(t, v, vdd / 2, tsw + TSETTLE, tend)
        vos, gain = offset(zero.duty, step.duty, VD_GAIN)
        return Point(os_code, ft_code, vdd, temp, zero.duty, zero.freq_hz, step.duty, vos, gain)


def fig(name: str, value: float) -> None:
    print(f"{name} = {value:.6g}")


def run() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd_c = float(os.environ["SIGNOFF_VDD"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ["SIGNOFF_CORNER"]
    sample = os.environ.get("SIGNOFF_SEED", "") != ""
    bench = Bench(folder, header, netlist)
    try:
        # 1. untrimmed, mid codes, 27 C and 1.2 V
        p0 = bench.measure(OS_MID, FT_MID, TRIM_VDD, TRIM_TEMP, F_FIRST)
        # 2. the product's trim, refined by a second measurement
        c1 = trim([Measurement(p0.os, p0.ft, p0.duty0, p0.freq_hz)])
        p1 = bench.measure(c1.os, c1.ft, TRIM_VDD, TRIM_TEMP, p0.freq_hz)
        final = p1
        if (c1.os, c1.ft) != (p0.os, p0.ft):
            c2 = trim([Measurement(p0.os, p0.ft, p0.duty0, p0.freq_hz),
                       Measurement(p1.os, p1.ft, p1.duty0, p1.freq_hz)])
            if (c2.os, c2.ft) != (c1.os, c1.ft):
                final = bench.measure(c2.os, c2.ft, TRIM_VDD, TRIM_TEMP, p1.freq_hz)
        # 4. the corner, with the 27 C codes
        if (vdd_c, temp_c) == (TRIM_VDD, TRIM_TEMP):
            at_corner = final
        else:
            at_corner = bench.measure(final.os, final.ft, vdd_c, temp_c, HOT_SLOW * final.freq_hz)
        # 5. tt samples: the other corners' VDD and temperature, same draw and codes
        drifts = []
        if sample and corner == "tt":
            for vdd_x, temp_x in SAMPLE_CONDITIONS:
                px = bench.measure(final.os, final.ft, vdd_x, temp_x, HOT_SLOW * final.freq_hz)
                drifts.append((px.offset_v - final.offset_v, vdd_x, temp_x))
    except (SimError, MeasureError, TrimError) as exc:
        print(f"error: trim bench at {corner}: {exc}", file=sys.stderr)
        return 1
    finally:
        bench.sim.close()

    print(f"simulated: corner {corner}, sample {'seed ' + os.environ['SIGNOFF_SEED'] if sample else 'nominal'}, "
          f"netlist {netlist.name}, {bench.runs} transients in one ngspice process "
          f"({bench.retries} rerun after a 'timestep too small' stop), "
          f"ngspice at {', '.join(sorted(bench.temps_seen))} C")
    fig("freq_mhz", at_corner.freq_hz / 1e6)
    fig("offset_mv", final.offset_v * 1e3)
    fig("offset_untrimmed_mv", p0.offset_v * 1e3)
    fig("drift_mv", (at_corner.offset_v - final.offset_v) * 1e3)
    fig("os_code", final.os)
    fig("ft_code", final.ft)
    fig("freq_untrimmed_mhz", p0.freq_hz / 1e6)
    fig("freq_27c_mhz", final.freq_hz / 1e6)
    fig("gain_per_v", p0.gain)
    fig("duty_untrimmed", p0.duty0)
    fig("duty_trimmed", final.duty0)
    if drifts:
        for d, vdd_x, temp_x in drifts:
            fig(f"drift_{vdd_x:.2f}_{temp_x:.0f}c_mv".replace(".", "v"), d * 1e3)
        fig("drift_mismatch_mv", max((d for d, _, _ in drifts), key=abs) * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(run())
