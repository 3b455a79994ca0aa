"""The loop benches dc, startup and power: run the plain deck benches/BENCH.sp, then measure.

signoff runs this once for each corner (`command = "python3 benches/loop_bench.py BENCH"`),
from the project's root, with SIGNOFF_DIR the run folder. The deck gets the corner's
header ($SIGNOFF_HEADER: models, .temp, vdd) and the leaf cells ($SIGNOFF_NETLIST) in
front, and the corner's own parameters (SIGNOFF_VCM for the dc bench's `at`) behind.

ngspice stops now and then with "timestep too small" at a comparator decision, whatever
the integration method, solver or shunt options (docs/design-notes.md, "Benches"). Such a
run is run again with the maximum step 10 % shorter, then 10 % longer; a third stop, or
any other ngspice error, fails the bench. Every attempt's log stays in the run folder.

It prints `name = number` lines (the figures) and one `simulated:` line saying what ran:
the corner, the temperature ngspice reports, the attempt that gave the figures and the kit
devices of the netlist signoff supplied. Any waveform it cannot measure (truncated, too
few periods) exits non-zero.
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))  # the lufsd package

from lufsd.measure import (  # noqa: E402
    MeasureError,
    edges_after,
    polarity,
    read_wrdata,
    square,
    whole_periods,
)

ROOT = Path(__file__).resolve().parents[1]
TMAX = ("5n", "4.5n", "5.5n")  # the maximum step of each attempt
PARAMS = ("vcm",)  # corner parameters a deck may take from signoff (SIGNOFF_VCM ...)
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "rhigh", "rsil")
IBIAS_A = 1.00e-6  # the bench's bias current, counted in the power figure


def fig(name: str, value: float) -> None:
    print(f"{name} = {value:.6g}")


def read_pairs(path: Path) -> dict[str, float]:
    """Lines 'key value' written by the deck's echo."""
    out = {}
    for line in path.read_text().splitlines():
        key, value = line.split()
        out[key] = float(value)
    return out


def devices(folder: Path) -> tuple[int, int]:
    """Cells and kit device instances in the netlist signoff supplied (cells.spice)."""
    cells = Path(os.environ["SIGNOFF_NETLIST"])
    files = re.findall(r'^\.include\s+"?([^"\s]+)"?', cells.read_text(), flags=re.M)
    count = 0
    for f in files:
        for line in Path(f).read_text().splitlines():
            tokens = line.split()
            if tokens and tokens[0][0] in "xX" and any(t in KIT_DEVICES for t in tokens[1:]):
                count += 1
    return len(files), count


class SimError(RuntimeError):
    """ngspice failed in a way no retry addresses, or on every attempt."""


def write_deck(bench: str, folder: Path, tmax: str) -> Path:
    """benches/BENCH.sp with the corner's header and cells in front, parameters behind."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    end = max(i for i, line in enumerate(lines) if line.strip().lower() == ".end")
    body = [re.sub(r"^\.include\s+(benches|spice)/", f".include {ROOT}/\\1/", line)
            for line in lines[1:end]]
    tail = [f".param tmax={tmax}"]
    for name in PARAMS:
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value:
            tail.append(f".param {name}={float(value)}")
    deck = folder / "run.sp"
    deck.write_text("\n".join(
        [lines[0], f".include {os.environ['SIGNOFF_HEADER']}",
         f".include {os.environ['SIGNOFF_NETLIST']}", *body, *tail, ".end", ""]))
    return deck


def simulate(bench: str, folder: Path) -> str:
    """Run the deck; rerun a 'timestep too small' stop with another maximum step."""
    for attempt, tmax in enumerate(TMAX, start=1):
        deck = write_deck(bench, folder, tmax)
        with (folder / "run.log").open("w") as log:
            proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, check=False)
        text = (folder / "run.log").read_text(errors="replace")
        (folder / f"run_attempt{attempt}.log").write_text(text)
        stopped = "timestep too small" in text.lower()
        errors = [line for line in text.splitlines()
                  if line.lower().lstrip().startswith(("error", "fatal"))
                  and "no simulations run" not in line.lower()
                  and "incomplete or empty netlist" not in line.lower()]
        if not stopped and errors:
            raise SimError(f"ngspice: {errors[0].strip()}")
        if not stopped and proc.returncode != 0:
            raise SimError(f"ngspice exited {proc.returncode}")
        if not stopped:
            return f"attempt {attempt} of {len(TMAX)}, maximum step {tmax}"
    raise SimError(f"ngspice stopped with 'timestep too small' on all {len(TMAX)} attempts")


def simulated(folder: Path, how: str) -> None:
    log = (folder / "run.log").read_text(errors="replace")
    temps = sorted(set(re.findall(r"Doing analysis at TEMP = ([-\d.]+)", log)))
    if not temps:
        raise MeasureError("run.log names no analysis temperature: the deck did not run")
    ncells, ndev = devices(folder)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(
        f"simulated: corner {corner} ({os.environ.get('SIGNOFF_PROCESS', '?')}, "
        f"{os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C; "
        f"ngspice at {', '.join(temps)} C), {how}, {ncells} leaf cells, "
        f"{ndev} kit device instances"
    )


def dc(folder: Path) -> None:
    """Duty at the five inputs; INL against the line through the +-200 mV points."""
    t, (v,) = read_wrdata(folder / "dc_out.txt")
    lines = (folder / "dc_windows.txt").read_text().splitlines()
    vdd = float(lines[0].split()[1])
    vds, duties = [], []
    for line in lines[1:]:
        vd, seg_start, settle, seg_end = (float(x) for x in line.split())
        s = square(t, v, vdd / 2, seg_start + settle, seg_end)
        vds.append(vd)
        duties.append(s.duty)
        tag = ("m" if vd < 0 else "p") + f"{abs(vd) * 1e3:.0f}" if vd else "0"
        fig(f"duty_{tag}", s.duty)
        fig(f"freq_{tag}_mhz", s.freq_hz / 1e6)
        fig(f"periods_{tag}", s.periods)
    vds, duties = np.array(vds), np.array(duties)
    lo, hi = np.argmin(vds), np.argmax(vds)
    slope = (duties[hi] - duties[lo]) / (vds[hi] - vds[lo])
    line = duties[lo] + slope * (vds - vds[lo])
    fig("inl_pct", 100.0 * float(np.max(np.abs(duties - line))))
    fig("gain_per_v", slope)
    fig("polarity", polarity(vds[lo], duties[lo], vds[hi], duties[hi]))


def startup(folder: Path) -> None:
    """First (and second) OUT edge after EN's step; whole periods 5 to 35 us after it at +-200 mV."""
    cond = read_pairs(folder / "su_conditions.txt")
    vdd, ten = cond["vdd"], cond["ten"]
    worst = worst2 = 0.0
    for vd, tag in ((-0.2, "m200"), (0.0, "0"), (0.2, "p200")):
        name = {-0.2: "-0.2", 0.0: "0", 0.2: "0.2"}[vd]
        t, (out, vib, vp, vn, ivdd) = read_wrdata(folder / f"su_{name}.txt", columns=5)
        if t[-1] < cond["tend"] * (1 - 1e-9):
            raise MeasureError(f"startup at {name} V: truncated at {t[-1]:g} s")
        # the first edge is the specification's figure; the second is the loop's own
        # (the comparator may settle into its high state at EN, before any ramp)
        edge, edge2 = (e - ten for e in edges_after(t, out, vdd / 2, ten, 2))
        worst, worst2 = max(worst, edge), max(worst2, edge2)
        fig(f"first_edge_{tag}_us", edge * 1e6)
        fig(f"second_edge_{tag}_us", edge2 * 1e6)
        at_en = t <= ten
        fig(f"vintp_at_en_{tag}_v", float(vp[at_en][-1]))
        fig(f"vintn_at_en_{tag}_v", float(vn[at_en][-1]))
        fig(f"vibias_at_en_{tag}_v", float(vib[at_en][-1]))
        # EN low: what the pin takes (the source's 1 uA less its 10 MOhm) and VDD's leakage
        fig(f"ibias_pin_en_low_{tag}_ua", (IBIAS_A - float(vib[at_en][-1]) / 10e6) * 1e6)
        fig(f"ivdd_en_low_{tag}_na", -float(np.mean(ivdd[at_en])) * 1e9)
        n = whole_periods(t, out, vdd / 2, ten + 5e-6, ten + 35e-6)
        fig(f"periods_{tag}", n)
    fig("first_edge_us", worst * 1e6)
    fig("second_edge_us", worst2 * 1e6)


def power(folder: Path) -> None:
    """VDD x (mean VDD current over whole periods after start-up + the 1.00 uA bias)."""
    cond = read_pairs(folder / "pw_conditions.txt")
    t, cols = read_wrdata(folder / "pw_out.txt", columns=9)
    out, ivdd, blocks = cols[0], cols[1], cols[2:]
    s = square(t, out, cond["vdd"] / 2, cond["ten"] + cond["tstart"], cond["tend"])
    sel = (t >= s.t_first) & (t <= s.t_last)

    def mean(i):  # time average over whole periods (trapezoid on the solver's steps)
        return float(np.trapezoid(i[sel], t[sel]) / (t[sel][-1] - t[sel][0]))

    i_total = -mean(ivdd)
    fig("uw", cond["vdd"] * (i_total + IBIAS_A) * 1e6)
    fig("ivdd_ua", i_total * 1e6)
    fig("periods", s.periods)
    fig("freq_mhz", s.freq_hz / 1e6)
    for name, i in zip(("bias", "vi", "int", "cmp", "ftdac", "fbdac", "osdac"), blocks):
        fig(f"i_{name}_ua", mean(i) * 1e6)


def main(argv: list[str]) -> int:
    benches = {"dc": dc, "startup": startup, "power": power}
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: loop_bench.py {'|'.join(benches)}", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        how = simulate(argv[1], folder)
        simulated(folder, how)
        benches[argv[1]](folder)
    except (SimError, MeasureError, OSError, ValueError, KeyError) as exc:
        print(f"error: {argv[1]}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
