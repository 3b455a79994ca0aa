"""Loop benches: dc, startup, power and ftskew."""

from __future__ import annotations

import os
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
sys.path.insert(0, str(ROOT / "benches"))

import loop_tran  # noqa: E402
from ngspice_runner import (  # noqa: E402
    SimError,
    analysis_temps,
    deck_steps,
    fig,
    run_batch,
    simulated,
    with_reruns,
    write_deck,
)

IBIAS_A = 1.00e-6  # the bench's bias current, counted in the power figure


def read_pairs(path: Path) -> dict[str, float]:
    """Lines 'key value' written by the deck's echo."""
    out = {}
    for line in path.read_text().splitlines():
        key, value = line.split()
        out[key] = float(value)
    return out


def dc_tag(vd: float) -> str:
    """m200, m100, 0, p100, p200: the figures' name for an input in V."""
    return ("m" if vd < 0 else "p") + f"{abs(vd) * 1e3:.0f}" if vd else "0"


DC_INPUTS = (-0.2, -0.1, 0.0, 0.1, 0.2)  # V, in this order in one transient
F_DC_FIRST = 1.3e6 * (1 - 0.8**2)  # first guess of f at -200 mV (the window is then extended)


def dc_run(folder: Path) -> tuple[list, str]:
    """The five inputs in one paused-and-resumed transient at the corner, mid codes: a list
    of (vd in V, loop_tran.Window of exactly 10 whole periods), and what ran."""
    vcm = float(os.environ.get("SIGNOFF_VCM", "0.75"))
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    bench = loop_tran.Loop(folder, Path(os.environ["SIGNOFF_HEADER"]),
                           Path(os.environ["SIGNOFF_NETLIST"]), vcm=vcm, vd=DC_INPUTS[0],
                           name="dc")

    def job(tmax, attempt):
        bench.sim.cmd(f"alter vvd dc={DC_INPUTS[0]}")  # a rerun starts at the first input
        tr = bench.start(tmax, vdd, temp, loop_tran.OS_MID, loop_tran.FT_MID, F_DC_FIRST)
        points, f_est, v_last = [], F_DC_FIRST, DC_INPUTS[0] / 0.25
        for k, vd in enumerate(DC_INPUTS):
            if k:
                tr.change(vd=vd)
                # f follows 1 - v^2 (v = vd over the nominal 250 mV full scale)
                f_est *= (1 - min((vd / 0.25) ** 2, 0.9)) / (1 - min(v_last ** 2, 0.9))
                v_last = vd / 0.25
            w = bench.window(tr, f_est)
            f_est = w.freq_hz
            points.append((vd, w))
        bench.sim_time = tr.t_now
        return points

    try:
        points, attempt, tmax = with_reruns(job)
    finally:
        bench.close()
    how = (f"attempt {attempt} of 3, maximum step {tmax}; one transient of "
           f"{bench.sim_time * 1e6:.0f} us, {bench.windows} windows of 10 whole periods")
    return points, how, bench.temps_seen


def dc(folder: Path, points: list) -> None:
    """Duty at the five inputs; INL against the line through the +-200 mV points; full scale."""
    vds, duties = [], []
    for vd, s in points:
        vds.append(vd)
        duties.append(s.duty)
        tag = dc_tag(vd)
        fig(f"duty_{tag}", s.duty)
        fig(f"freq_{tag}_mhz", s.freq_hz / 1e6)
        fig(f"periods_{tag}", loop_tran.PERIODS)
    vds, duties = np.array(vds), np.array(duties)
    lo, hi = np.argmin(vds), np.argmax(vds)
    slope = (duties[hi] - duties[lo]) / (vds[hi] - vds[lo])
    line = duties[lo] + slope * (vds - vds[lo])
    fig("inl_pct", 100.0 * float(np.max(np.abs(duties - line))))
    fig("gain_per_v", slope)
    # the loop's full scale (design review of release 0.1, F5): the input at which the duty
    # would reach 0 or 1 on the end-point line, 0.5 over the duty gain
    fig("full_scale_mv", 500.0 / slope)
    fig("polarity", polarity(vds[lo], duties[lo], vds[hi], duties[hi]))


def startup(folder: Path) -> None:
    """First (and second) OUT edge after EN's step; whole periods 5 to 35 us after it at +-200 mV."""
    cond = read_pairs(folder / "su_conditions.txt")
    vdd, ten = cond["vdd"], cond["ten"]
    worst = worst2 = 0.0
    for vd, tag in ((-0.2, "m200"), (0.0, "0"), (0.2, "p200")):
        name = {-0.2: "-0.2", 0.0: "0", 0.2: "0.2"}[vd]
        t, (out, vib, vp, vn, ivdd) = read_wrdata(folder / f"su_{name}.txt", columns=5)
        tend = cond["tend0"] if vd == 0.0 else cond["tend"]
        if t[-1] < tend * (1 - 1e-9):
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
        if vd:  # the zero-input run ends after its first edges
            fig(f"periods_{tag}", whole_periods(t, out, vdd / 2, ten + 5e-6, ten + 35e-6))
    fig("first_edge_us", worst * 1e6)
    fig("second_edge_us", worst2 * 1e6)


FTSKEW_CODES = (0, 15)  # the FT codes of the ftskew bench, one transient (and folder) each


def ftskew(folder: Path) -> None:
    """Zero-input duty and frequency at FT 0 and FT 15; the loop's equivalent skew, minus the
    duty's slope against frequency (doc/interfaces.md, "Skew")."""
    got = {}
    for ft in FTSKEW_CODES:
        cond = read_pairs(folder / f"ft{ft}" / "sk_conditions.txt")
        t, (out,) = read_wrdata(folder / f"ft{ft}" / "sk.txt")
        if t[-1] < cond["tend"] * (1 - 1e-9):
            raise MeasureError(f"ftskew at FT {ft}: truncated at {t[-1]:g} s")
        s = square(t, out, cond["vdd"] / 2, cond["ten"] + cond["tstart"], cond["tend"])
        got[ft] = s
        fig(f"duty_ft{ft}", s.duty)
        fig(f"freq_ft{ft}_mhz", s.freq_hz / 1e6)
        fig(f"periods_ft{ft}", s.periods)
    d_duty = got[15].duty - got[0].duty
    d_freq = got[15].freq_hz - got[0].freq_hz
    fig("duty_change", d_duty)
    # skew = (OUT rise - DAC rise) - (OUT fall - DAC fall), so OUT's duty = the DAC's duty
    # - skew * f (the model's sign): the equivalent skew is minus the slope
    fig("skew_eq_ns", -d_duty / d_freq * 1e9)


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
    benches = {"dc": dc, "startup": startup, "power": power, "ftskew": ftskew}
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: loop_bench.py {'|'.join(benches)}", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        deck = ROOT / "benches" / f"{argv[1]}.sp"
        if argv[1] == "dc":
            cpu0 = os.times()
            points, how, temps = dc_run(folder)
            simulated(how, temps, "five inputs at vcm "
                      f"{os.environ.get('SIGNOFF_VCM', '0.75')} V, mid codes (benches/loop_tran.py's deck)")
            dc(folder, points)
            cpu = os.times()
            fig("cpu_s", cpu.children_user + cpu.children_system
                - cpu0.children_user - cpu0.children_system)
            return 0
        if argv[1] == "ftskew":
            # one transient a code, each with its own rerun rule: a 'timestep too small'
            # stop in one does not make the other run again
            for ft in FTSKEW_CODES:
                sub = folder / f"ft{ft}"
                sub.mkdir(exist_ok=True)
                text, how = run_batch(
                    lambda tmax: write_deck(deck, sub, "run", tmax, [f".param ft={ft}"]),
                    sub, "run", deck_steps(deck))
                simulated(how, analysis_temps(text), f"deck benches/ftskew.sp at FT {ft}")
        else:
            text, how = run_batch(lambda tmax: write_deck(deck, folder, "run", tmax), folder,
                                  "run", deck_steps(deck))
            simulated(how, analysis_temps(text), f"deck benches/{argv[1]}.sp")
        benches[argv[1]](folder)
    except (SimError, MeasureError, OSError, ValueError, KeyError) as exc:
        print(f"error: {argv[1]}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
