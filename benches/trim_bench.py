"""lufsd trim bench."""

from __future__ import annotations

import os
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from lufsd.measure import MeasureError, offset  # noqa: E402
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
from loop_tran import Loop, Transient  # noqa: E402
from ngspice_runner import SimError, fig, simulated, with_reruns  # noqa: E402

TRIM_VDD, TRIM_TEMP = 1.2, 27.0
VD_GAIN = 0.05  # second point for the duty gain, volts
F_FIRST = 1.3e6  # the first window's frequency guess: high, so the first pause falls short
# step 5 at tt samples: hot with the low supply, cold with the high one (the other two pairs
# moved no sample's drift by more than 0.27 mV)
SAMPLE_CONDITIONS = ((1.08, 105.0), (1.32, 0.0))


@dataclass
class Point:
    """Zero-input and +50 mV windows at given codes and conditions."""

    os: int
    ft: int
    duty0: float
    freq_hz: float
    offset_v: float
    gain: float


class Bench(Loop):
    """The trim procedure's runs on the loop transient (benches/loop_tran.py)."""

    def __init__(self, folder: Path, header: Path, netlist: Path):
        super().__init__(folder, header, netlist, name="trim")

    def offset_point(self, tr: Transient, os_code, ft_code, f_est) -> Point:
        """On a running transient: a zero-input window, then a +50 mV one; the offset from
        the two duties and the gain measured between them (specification, section 4)."""
        zero = self.window(tr, f_est)
        tr.change(vd=VD_GAIN)
        step = self.window(tr, zero.freq_hz)
        vos, gain = offset(zero.duty, step.duty, VD_GAIN)
        return Point(os_code, ft_code, zero.duty, zero.freq_hz, vos, gain)

    def point(self, os_code, ft_code, vdd, temp, f_est) -> Point:
        """A new transient at (vdd, temp): zero input, then +50 mV."""
        def job(tmax, attempt):
            self.reruns += attempt > 1
            tr = self.start(tmax, vdd, temp, os_code, ft_code, f_est)
            p = self.offset_point(tr, os_code, ft_code, f_est)
            self.sim_time += tr.t_now
            return p
        return with_reruns(job)[0]

    def trim27(self) -> tuple[Point, Step, list[Measurement]]:
        """One transient at 27 C, 1.2 V: mid codes with the gain, then the product's search."""
        def job(tmax, attempt):
            self.reruns += attempt > 1
            tr = self.start(tmax, TRIM_VDD, TRIM_TEMP, OS_MID, FT_MID, F_FIRST)
            p0 = self.offset_point(tr, OS_MID, FT_MID, F_FIRST)
            codes = {"os": OS_MID, "ft": FT_MID, "first": True}

            def measure(os_code: int, ft_code: int) -> tuple[float, float]:
                if codes["first"] and (os_code, ft_code) == (OS_MID, FT_MID):
                    codes["first"] = False
                    return p0.duty0, p0.freq_hz  # the first window, already read
                tr.change(os_code=os_code if os_code != codes["os"] else None,
                          ft_code=ft_code if ft_code != codes["ft"] else None,
                          vd=0.0 if codes["first"] is not None else None)
                codes.update(os=os_code, ft=ft_code, first=None)
                w = self.window(tr, p0.freq_hz * FT_RATIO ** (ft_code - FT_MID))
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
    cpu0 = os.times()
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
            pc = bench.point(final.os, final.ft, vdd_c, temp_c, best.freq_hz)
            freq_c, offset_c = pc.freq_hz, pc.offset_v
        # 5. tt samples: the other corners' VDD and temperature, same draw and codes
        drifts = []
        if sample and corner == "tt":
            for vdd_x, temp_x in SAMPLE_CONDITIONS:
                px = bench.point(final.os, final.ft, vdd_x, temp_x, best.freq_hz)
                drifts.append((px.offset_v - offset27, vdd_x, temp_x))
    except (SimError, MeasureError, TrimError) as exc:
        print(f"error: trim bench at {corner}: {exc}", file=sys.stderr)
        return 1
    finally:
        bench.close()
    children = os.times()
    cpu_s = children.children_user + children.children_system - (
        cpu0.children_user + cpu0.children_system)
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
