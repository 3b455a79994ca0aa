"""lufsd loop transient, paused and resumed."""

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from lufsd.measure import MeasureError, crossings, read_wrdata, square  # noqa: E402
from lufsd.trim import FT_MID, OS_MID  # noqa: E402
from ngspice_runner import Pipe, SimError  # noqa: E402

TEN = 1e-6  # EN's step (specification, section 3)
# EN to the earliest window start: the offset DAC sized for matching at its carries (F2)
# settles slowly: at code 32 the duty starts about 4e-3 high and is within 2e-4 about
# 8 us after EN at tt (its netlist says why); at 105 C (ss_hot) a period's duty is within
# its scatter only from about 14 us after EN (doc/design-notes.md); the loop itself has
# settled 3.5 us after EN
TSTART = 8e-6
TSTART_HOT = 14e-6  # at and above HOT_C
HOT_C = 80.0


def t_start(temp: float) -> float:
    """EN to the earliest window start at a temperature (C)."""
    return TSTART_HOT if temp >= HOT_C else TSTART
EDGES_BEFORE = 2  # rising edges after EN before the first window (one whole loop period)
# a change of input or codes to the window after it: the duty settles with about 0.15 us
# from a 50 mV step (an FT step alike, an OS step within the period); a period that starts
# 0.55 us after the step reads at most 5.5e-4 off, one 0.8 us after about 7e-5, a window of
# 10 periods 7e-6 (1.4e-5 at 100 mV)
TSETTLE = 0.8e-6
PERIODS = 10  # whole periods a window holds (the specification's least)
# a window ends this fraction of a period past its last edge (the period's own jitter is a
# few ns): the change that follows falls early in the next period
PAST_EDGE = 0.03
STRETCHES = 12  # at most this many resumes to fill one window
TSTOP = 1e-3  # the transient's end; windows pause it long before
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
        # short of the first window's end even where f_est is low by a fifth: the window
        # then runs on to its last edge, predicted from the periods read
        self.t_start = t_start(temp)
        first_stop = TEN + self.t_start + 0.8 * PERIODS / f_est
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
        path = self.folder / "loop_out.txt"
        self.sim.cmd(f"wrdata {path.name} v(out)")
        t, (v,) = read_wrdata(path)
        path.unlink()  # waveforms are not kept
        return t, v

    def window(self, f_est: float) -> Window:
        """Run on until the window holds PERIODS whole periods; their duty and frequency.
        The transient pauses just past the window's last rising edge."""
        level = self.vdd / 2
        for _ in range(STRETCHES + 1):
            t, v = self.wave()
            self.t_now = float(t[-1])
            rise = crossings(t, v, level, rising=True)
            if self.t_change is None:
                after = rise[rise > TEN]
                starts = after[EDGES_BEFORE:]
                starts = starts[starts >= TEN + self.t_start]
                t_first = TEN + self.t_start
            else:
                after = rise[rise > self.t_change]
                t_first = self.t_change + TSETTLE
                starts = after[after >= t_first]
            need = PERIODS + 1
            if len(starts) >= need:
                t0, t1 = float(starts[0]), float(starts[PERIODS])
                s = square(t, v, level, t0 - 1e-12, t1 + 1e-12)
                if s.periods != PERIODS:
                    raise MeasureError(f"window of {s.periods} periods, {PERIODS} asked for")
                return Window(s.duty, s.freq_hz)
            # the period: from the last edges read since EN or the change, else f_est
            last = after[-5:]
            period = float(last[-1] - last[0]) / (len(last) - 1) if len(last) > 2 \
                else 1 / f_est
            if len(starts):
                missing = need - len(starts)
                t_end = float(starts[-1]) + missing * period
            else:
                missing = need
                t_end = max(t_first, self.t_now) + (PERIODS + 0.5) * period
            # just past the last edge where the period is read and at most two are missing;
            # else a period short of it, to read the period there
            if missing <= 2 and len(after) > 2:
                until = t_end + PAST_EDGE * period
            else:
                until = t_end - period
            if until <= self.t_now:  # the edge is later than predicted
                until = self.t_now + 0.25 * period
            self.sim.run_until(until)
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


class Loop:
    """The macro under the test conditions in one ngspice process (pipe mode): its deck
    NAME.sp and log NAME_ngspice.log in FOLDER, and the transients run on it."""

    def __init__(self, folder: Path, header: Path, netlist: Path, vcm: float = 0.75,
                 vd: float = 0.0, name: str = "loop"):
        self.folder = folder
        deck = folder / f"{name}.sp"
        deck.write_text(
            f"lufsd loop transient: deck driven by benches/loop_tran.py in one ngspice process\n"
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
        self.log = folder / f"{name}_ngspice.log"
        self.sim = Pipe(deck, self.log)
        self.transients = 0
        self.windows = 0
        self.reruns = 0
        self.temps_seen: set[str] = set()
        self.sim_time = 0.0  # simulated seconds

    def start(self, tmax: str, vdd: float, temp: float, os_code: int, ft_code: int,
              f_est: float) -> Transient:
        """A new transient from EN, paused short of a first window at f_est."""
        self.transients += 1
        tr = Transient(self.sim, self.folder, tmax, vdd, temp, os_code, ft_code, f_est)
        self.temps_seen.add(tr.temp_seen)
        return tr

    def window(self, tr: Transient, f_est: float) -> Window:
        self.windows += 1
        return tr.window(f_est)

    def close(self) -> None:
        self.sim.close()
