"""lufsd trim bench."""

from __future__ import annotations

import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from lufsd.measure import MeasureError, crossings, offset, read_wrdata, square  # noqa: E402
from lufsd.trim import (  # noqa: E402
    FT_MID,
    FT_RATIO,
    OS_MID,
    Measurement,
    Step,
    TrimError,
    best_record,
    search,
)
from ngspice_runner import Pipe, SimError, fig, simulated, with_reruns  # noqa: E402

TRIM_VDD, TRIM_TEMP = 1.2, 27.0
VD_GAIN = 0.05  # second point for the duty gain, volts
TEN = 1e-6  # EN's step (specification, section 3)
# EN to the earliest window start: the offset DAC sized for matching at its carries (F2)
# settles slowly: at code 32 the duty starts about 4e-3 high and is within 2e-4 about
# 8 us after EN (its netlist says why); the loop itself has settled 3.5 us after EN
TSTART = 8e-6
EDGES_BEFORE = 2  # rising edges after EN before the first window (one whole loop period)
SKIP = 2  # after a change, the window starts at this rising edge after it
PERIODS = 10  # whole periods a window holds (the specification's least)
F_FIRST = 1.3e6  # frequency the first window is first run for (it is then extended)
HOT_SLOW = 0.8  # the 27 C frequency may fall by a fifth at another supply and temperature
STRETCHES = 12  # at most this many resumes to fill one window
TSTOP = 1e-3  # the transient's end; windows pause it long before
# step 5 at tt samples: hot with the low supply, cold with the high one (the other two pairs
# moved no sample's drift by more than 0.27 mV)
SAMPLE_CONDITIONS = ((1.08, 105.0), (1.32, 0.0))
OS_PINS = ("vos5", "vos4", "vos3", "vos2", "vos1", "vos0")
FT_PINS = ("vft3", "vft2", "vft1", "vft0")


@dataclass
class Window:
    duty: float
    freq_hz: float


class Transient:
    """One paused-and-resumed transient at one supply and temperature."""

    def __init__(self, sim: Pipe, folder: Path, tmax: str, vdd: float, temp: float,
                 os_code: int, ft_code: int, f_est: float):
        self.sim, self.folder, self.vdd, self.temp = sim, folder, vdd, temp
        for line in (f"alterparam os={os_code}", f"alterparam ft={ft_code}",
                     f"alterparam vdd={vdd}", "reset",
                     # after the reset: a reset restores the header's .temp
                     f"option temp={temp}"):
            sim.cmd(line)
        first_stop = TEN + TSTART + (PERIODS + 1.3) / f_est
        out = sim.tran(tmax, TSTOP, first_stop)
        analysed = [t for t in out if "Doing analysis at TEMP" in t]
        if not analysed or abs(float(analysed[-1].split("=")[1].split()[0]) - temp) > 1e-6:
            raise SimError(f"ngspice did not run at {temp} C: {analysed}")
        self.temp_seen = analysed[-1].split("=")[1].split()[0]
        self.t_change = None  # None: the start (EN); else the time of the last change
        self.t_now = first_stop
        self.reads = 0

    def wave(self) -> tuple[np.ndarray, np.ndarray]:
        self.reads += 1
        path = self.folder / "trim_out.txt"
        self.sim.cmd(f"wrdata {path.name} v(out)")
        t, (v,) = read_wrdata(path)
        path.unlink()  # waveforms are not kept
        return t, v

    def window(self, f_est: float) -> Window:
        """Run on until the window holds PERIODS whole periods; their duty and frequency."""
        level = self.vdd / 2
        for _ in range(STRETCHES + 1):
            t, v = self.wave()
            self.t_now = float(t[-1])
            rise = crossings(t, v, level, rising=True)
            if self.t_change is None:
                after_en = rise[rise > TEN]
                starts = after_en[EDGES_BEFORE:]
                starts = starts[starts >= TEN + TSTART]
            else:
                starts = rise[rise > self.t_change][SKIP - 1:]
            need = PERIODS + 1
            if len(starts) >= need:
                t0, t1 = float(starts[0]), float(starts[PERIODS])
                s = square(t, v, level, t0 - 1e-12, t1 + 1e-12)
                if s.periods != PERIODS:
                    raise MeasureError(f"window of {s.periods} periods, {PERIODS} asked for")
                return Window(s.duty, s.freq_hz)
            if self.t_change is None:
                missing = max(need - len(starts), 1)
            else:
                missing = need + SKIP - 1 - int(np.count_nonzero(rise > self.t_change))
            self.sim.run_until(self.t_now + (missing + 0.3) / f_est)
        raise MeasureError(f"fewer than {PERIODS} whole periods after {STRETCHES} stretches "
                           f"of the transient (to {self.t_now:g} s): the loop is not running")

    def change(self, os_code: int | None = None, ft_code: int | None = None,
               vd: float | None = None) -> None:
        """Set pins (the transient is paused); the next window starts after the change."""
        if os_code is not None:
            for k, pin in enumerate(OS_PINS):
                self.sim.cmd(f"alter {pin} dc={self.vdd * ((os_code >> (5 - k)) & 1)}")
        if ft_code is not None:
            for k, pin in enumerate(FT_PINS):
                self.sim.cmd(f"alter {pin} dc={self.vdd * ((ft_code >> (3 - k)) & 1)}")
        if vd is not None:
            self.sim.cmd(f"alter vvd dc={vd}")
        self.t_change = self.t_now


@dataclass
class Point:
    """Zero-input and +50 mV windows at given codes and conditions."""

    os: int
    ft: int
    duty0: float
    freq_hz: float
    offset_v: float
    gain: float


class Bench:
    def __init__(self, folder: Path, header: Path, netlist: Path, vcm: float = 0.75,
                 vd: float = 0.0):
        self.folder = folder
        deck = folder / "trim.sp"
        deck.write_text(
            "lufsd trim bench: deck driven by benches/trim_bench.py in one ngspice process\n"
            f".include {header}\n"
            f".include {netlist}\n"
            f".param vcm={vcm} os={OS_MID} ft={FT_MID} ten={TEN}\n"
            f".include {ROOT}/benches/conditions.inc\n"
            f".include {ROOT}/spice/lufsd.spice\n"
            f"VVD VDN 0 {vd}\n"
            "VDD VDD 0 {vdd}\n"
            "XDUT VDD 0 VINP VINN IBIAS EN OS5 OS4 OS3 OS2 OS1 OS0 FT3 FT2 FT1 FT0 OUT lufsd\n"
            ".save v(out)\n"
            ".end\n"
        )
        self.sim = Pipe(deck, folder / "trim_ngspice.log")
        self.transients = 0
        self.windows = 0
        self.reruns = 0
        self.temps_seen: set[str] = set()
        self.sim_time = 0.0  # simulated seconds

    def _start(self, tmax, vdd, temp, os_code, ft_code, f_est) -> Transient:
        self.transients += 1
        tr = Transient(self.sim, self.folder, tmax, vdd, temp, os_code, ft_code, f_est)
        self.temps_seen.add(tr.temp_seen)
        return tr

    def _window(self, tr: Transient, f_est: float) -> Window:
        self.windows += 1
        return tr.window(f_est)

    def _offset_point(self, tr: Transient, os_code, ft_code, f_est) -> Point:
        """On a running transient: a zero-input window, then a +50 mV one; the offset from
        the two duties and the gain measured between them (specification, section 4)."""
        zero = self._window(tr, f_est)
        tr.change(vd=VD_GAIN)
        step = self._window(tr, zero.freq_hz)
        vos, gain = offset(zero.duty, step.duty, VD_GAIN)
        return Point(os_code, ft_code, zero.duty, zero.freq_hz, vos, gain)

    def point(self, os_code, ft_code, vdd, temp, f_est) -> Point:
        """A new transient at (vdd, temp): zero input, then +50 mV."""
        def job(tmax, attempt):
            self.reruns += attempt > 1
            tr = self._start(tmax, vdd, temp, os_code, ft_code, f_est)
            p = self._offset_point(tr, os_code, ft_code, f_est)
            self.sim_time += tr.t_now
            return p
        return with_reruns(job)[0]

    def trim27(self) -> tuple[Point, Step, list[Measurement]]:
        """One transient at 27 C, 1.2 V: mid codes with the gain, then the product's search."""
        def job(tmax, attempt):
            self.reruns += attempt > 1
            tr = self._start(tmax, TRIM_VDD, TRIM_TEMP, OS_MID, FT_MID, F_FIRST)
            p0 = self._offset_point(tr, OS_MID, FT_MID, F_FIRST)
            codes = {"os": OS_MID, "ft": FT_MID, "first": True}

            def measure(os_code: int, ft_code: int) -> tuple[float, float]:
                if codes["first"] and (os_code, ft_code) == (OS_MID, FT_MID):
                    codes["first"] = False
                    return p0.duty0, p0.freq_hz  # the first window, already read
                tr.change(os_code=os_code if os_code != codes["os"] else None,
                          ft_code=ft_code if ft_code != codes["ft"] else None,
                          vd=0.0 if codes["first"] is not None else None)
                codes.update(os=os_code, ft=ft_code, first=None)
                w = self._window(tr, p0.freq_hz * FT_RATIO ** (ft_code - FT_MID))
                return w.duty, w.freq_hz

            final, records = search(measure)
            self.sim_time += tr.t_now
            return p0, final, records
        return with_reruns(job)[0]


def run() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd_c = float(os.environ["SIGNOFF_VDD"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ["SIGNOFF_CORNER"]
    sample = os.environ.get("SIGNOFF_SEED", "") != ""
    cpu0 = time.process_time(), os.times()
    bench = Bench(folder, header, netlist)
    try:
        # 1-3. untrimmed at mid codes, then the product's trim, at 27 C and 1.2 V
        p0, final, records = bench.trim27()
        best = best_record(records, final)
        offset27 = (0.5 - best.duty) / p0.gain
        # 4. the corner, with the 27 C codes
        if (vdd_c, temp_c) == (TRIM_VDD, TRIM_TEMP):
            freq_c, offset_c = best.freq_hz, offset27
        else:
            pc = bench.point(final.os, final.ft, vdd_c, temp_c, HOT_SLOW * best.freq_hz)
            freq_c, offset_c = pc.freq_hz, pc.offset_v
        # 5. tt samples: the other corners' VDD and temperature, same draw and codes
        drifts = []
        if sample and corner == "tt":
            for vdd_x, temp_x in SAMPLE_CONDITIONS:
                px = bench.point(final.os, final.ft, vdd_x, temp_x, HOT_SLOW * best.freq_hz)
                drifts.append((px.offset_v - offset27, vdd_x, temp_x))
    except (SimError, MeasureError, TrimError) as exc:
        print(f"error: trim bench at {corner}: {exc}", file=sys.stderr)
        return 1
    finally:
        bench.sim.close()
    children = os.times()
    cpu_s = children.children_user + children.children_system - (
        cpu0[1].children_user + cpu0[1].children_system)
    try:
        simulated(f"{bench.transients} transients ({bench.sim_time * 1e6:.0f} us simulated, "
                  f"{bench.windows} windows) in one ngspice process, {bench.reruns} rerun "
                  f"after a 'timestep too small' stop",
                  bench.temps_seen,
                  f"trim measured codes {', '.join(f'{m.os}/{m.ft}' for m in records)} (OS/FT)")
        fig("freq_mhz", freq_c / 1e6)
        fig("offset_mv", offset27 * 1e3)
        fig("offset_untrimmed_mv", p0.offset_v * 1e3)
        fig("drift_mv", (offset_c - offset27) * 1e3)
        fig("os_code", final.os)
        fig("ft_code", final.ft)
        fig("trim_measurements", len(records))
        fig("freq_untrimmed_mhz", p0.freq_hz / 1e6)
        fig("freq_27c_mhz", best.freq_hz / 1e6)
        fig("gain_per_v", p0.gain)
        fig("duty_untrimmed", p0.duty0)
        fig("duty_trimmed", best.duty)
        fig("cpu_s", cpu_s)
        if drifts:
            for d, vdd_x, temp_x in drifts:
                fig(f"drift_{vdd_x:.2f}_{temp_x:.0f}c_mv".replace(".", "v"), d * 1e3)
            fig("drift_mismatch_mv", max((d for d, _, _ in drifts), key=abs) * 1e3)
    except SimError as exc:
        print(f"error: trim bench at {corner}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run())
