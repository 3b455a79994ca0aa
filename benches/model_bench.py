"""lufsd model bench."""

from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop_bench  # noqa: E402
import loop_tran  # noqa: E402
import trim_bench  # noqa: E402
from lufsd.measure import DEMOD_CLOCK_HZ, MeasureError, count_noise_density  # noqa: E402
from lufsd.model import ModelError, Params, Readout, dc_point, sndr  # noqa: E402
from lufsd.trim import FT_MID, OS_MID, TrimError, best_record  # noqa: E402
from ngspice_runner import (  # noqa: E402
    SimError,
    analysis_temps,
    deck_steps,
    fig,
    figures,
    op_fallbacks,
    run_batch,
    simulated,
    write_deck,
)

DECKS = ROOT / "benches" / "model"
VDS = (-0.2, -0.1, 0.0, 0.1, 0.2)  # the dc deck's inputs, V (specification, dc.inl_pct)
VI_SPAN = 0.25  # V: the V-I's curve is fitted over +-250 mV (full scale; the tone reaches 125 mV)
VI_DEGREE = 5  # odd and even terms to the fifth: residual a few pA at tt (7: 1.5 pA, 3: 22 pA)
VI_RESIDUAL_MAX = 0.05e-9  # A: 0.05 nA is 5e-5 of duty; a larger residual fails the fit
LEAK_RESIDUAL_MAX = 0.05e-9  # A: the straight line through the +-30 mV sweep of Vd
NOISE_BAND = (20.0, 10e3)  # Hz (specification: the 10 kHz band; the V-I's budget from 20 Hz)
NOISE_FIT_MAX = 0.05  # largest relative residual of the white-plus-1/f fit
RPPD_NOISE = (0.8, 1.5)  # rppd's current noise at 10 kHz over 4kT/R: thermal noise present
DC_PERIODS = 40  # whole periods the model's duty is taken over
READOUT = Readout(DEMOD_CLOCK_HZ, 1)  # rtl/lufsd_demod.sv: OUT sampled once a 100 MHz clock
SEED = 1  # the model's noise record
KB = 1.380649e-23
NOISE_PARTS = ("vi", "int", "fb", "os")


class Runs:
    """The ngspice runs of this bench: their folders, logs and what the `simulated:` line says."""

    def __init__(self, folder: Path):
        self.folder = folder
        self.temps: set[str] = set()
        self.notes: list[str] = []

    def deck(self, stem: str, name: str, extra: list[str]) -> dict[str, float]:
        """Run benches/model/STEM.sp as FOLDER/blocks/NAME.sp with EXTRA parameter lines;
        its `name = number` lines. A transient-fallback operating point fails it."""
        source = DECKS / f"{stem}.sp"
        sub = self.folder / "blocks"
        sub.mkdir(exist_ok=True)
        text, how = run_batch(lambda tmax: write_deck(source, sub, name, tmax, extra),
                              sub, name, deck_steps(source))
        fallbacks = op_fallbacks(text)
        if fallbacks:
            raise SimError(f"{name}: {fallbacks} operating point(s) solved by ngspice's "
                           "transient fallback (gmin and source stepping failed)")
        self.temps.update(analysis_temps(text))
        self.notes.append(f"{name} {how.split(',')[0]}")
        return dict(figures(text))


def need(figs: dict[str, float], *names: str) -> list[float]:
    """The named figures of a deck; one that is missing (its measure failed) is an error."""
    missing = [n for n in names if n not in figs]
    if missing:
        raise SimError(f"the deck printed no {', '.join(missing)}")
    return [figs[n] for n in names]


def sweep(folder: Path, stem: str) -> np.ndarray:
    """A .dc sweep written from 0 outwards in two files (STEM_up.txt, STEM_dn.txt), as one
    array sorted by the swept value: column 0 the sweep, then wrdata's value columns."""
    up = np.loadtxt(folder / f"{stem}_up.txt", ndmin=2)
    dn = np.loadtxt(folder / f"{stem}_dn.txt", ndmin=2)
    both = np.vstack([up, dn[1:]])
    both = both[np.argsort(both[:, 0])]
    # wrdata repeats the scale before each vector: keep the first scale and the values
    return np.column_stack([both[:, 0], both[:, 1::2]])


def fit_vi(folder: Path) -> tuple[list[float], float, float]:
    """vi_poly (A, vd in V) fitted over +-VI_SPAN, its largest residual (A), G at 0 (S)."""
    a = sweep(folder, "mb_vi")
    vd, i_d = a[:, 0], a[:, 1] - a[:, 2]
    if vd.min() > -VI_SPAN or vd.max() < VI_SPAN:
        raise SimError(f"the V-I sweep covers {vd.min():g}..{vd.max():g} V, not +-{VI_SPAN} V")
    sel = np.abs(vd) <= VI_SPAN + 1e-9
    coef = np.polynomial.polynomial.polyfit(vd[sel], i_d[sel], VI_DEGREE)
    resid = float(np.max(np.abs(i_d[sel] - np.polynomial.polynomial.polyval(vd[sel], coef))))
    if resid > VI_RESIDUAL_MAX:
        raise SimError(f"V-I fit of degree {VI_DEGREE}: largest residual {resid * 1e9:.3g} nA "
                       f"over {VI_RESIDUAL_MAX * 1e9:g} nA")
    return [float(c) for c in coef], resid, float(coef[1])


def leak(folder: Path) -> tuple[float, dict[str, float], float]:
    """The nodes' differential conductance -dI_d/dVd (S) over the +-30 mV sweep of Vd, the
    mean of the fbdac's two states; each block's part; the line's largest residual (A)."""
    parts = {n: 0.0 for n in NOISE_PARTS}
    worst = 0.0
    for q in (0, 1):
        a = sweep(folder, f"mb_leak_q{q}")
        vd = a[:, 0]
        total = np.zeros_like(vd)
        for k, name in enumerate(NOISE_PARTS):  # columns: each block's P then N ammeter
            i_d = a[:, 1 + 2 * k] - a[:, 2 + 2 * k]
            total += i_d
            parts[name] += -np.polyfit(vd, i_d, 1)[0] / 2
        line = np.polyfit(vd, total, 1)
        worst = max(worst, float(np.max(np.abs(total - np.polyval(line, vd)))))
    if worst > LEAK_RESIDUAL_MAX:
        raise SimError(f"the nodes' current against Vd is not a line: residual "
                       f"{worst * 1e9:.3g} nA over {LEAK_RESIDUAL_MAX * 1e9:g} nA")
    return sum(parts.values()), parts, worst


def band(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """A .noise spectrum (V/sqrt(Hz), here A/sqrt(Hz)) as PSD on NOISE_BAND: the run's points
    inside it, the PSD at 20 Hz interpolated log-log between its neighbours (the run's grid,
    20 points a decade from 10 Hz, has 10 kHz as a point but not 20 Hz)."""
    f, s = np.loadtxt(path, ndmin=2).T
    lo, hi = NOISE_BAND
    if f[0] > lo or f[-1] < hi * (1 - 1e-9) or np.any(s <= 0):
        raise SimError(f"{path.name}: the spectrum covers {f[0]:g}..{f[-1]:g} Hz "
                       f"(not {lo:g}..{hi:g}) or is not positive")
    psd = s ** 2
    p_lo = math.exp(np.interp(math.log(lo), np.log(f), np.log(psd)))
    inside = (f > lo) & (f <= hi * (1 + 1e-9))
    return np.concatenate(([lo], f[inside])), np.concatenate(([p_lo], psd[inside]))


def noise(folder: Path, g: float, temp_c: float, rppd_ohm: float) -> dict:
    """Each block's differential noise current at the nodes (A^2/Hz), its in-band rms referred
    to the input with G; their sum fitted as white (1 + fc / f). The rppd check."""
    out: dict = {"parts_uv": {}}
    total = None
    lo, hi = NOISE_BAND
    for name in NOISE_PARTS:
        f, psd = band(folder / f"mb_noise_{name}.txt")
        out["parts_uv"][name] = math.sqrt(np.trapezoid(psd, f)) / g * 1e6
        total = psd if total is None else total + psd
    # white plus 1/f, least squares on the relative error: (a + b / f) / S = 1
    rows = np.column_stack([1 / total, 1 / (f * total)])
    (a, b), *_ = np.linalg.lstsq(rows, np.ones_like(f), rcond=None)
    resid = float(np.max(np.abs((a + b / f) / total - 1)))
    if not (a > 0 and b >= 0) or resid > NOISE_FIT_MAX:
        raise SimError(f"white plus 1/f fit of the nodes' noise: white {a:g}, 1/f {b:g}, "
                       f"largest relative residual {resid:.3g}")
    out.update(white=float(a), fc=float(b / a), resid=resid, f=f, total=total,
               total_uv=math.sqrt(np.trapezoid(total, f)) / g * 1e6,
               fit_uv=math.sqrt(a * (hi - lo) + b * math.log(hi / lo)) / g * 1e6)
    # rppd makes noise in .noise (kit-notes): its current noise at 10 kHz against 4kT/R
    fr, pr = band(folder / "mb_noise_rppd.txt")
    ratio = float(pr[-1] / (4 * KB * (temp_c + 273.15) / rppd_ohm))
    if not RPPD_NOISE[0] <= ratio <= RPPD_NOISE[1]:
        raise SimError(f"rppd's noise at {fr[-1]:g} Hz is {ratio:.3g} of 4kT/R: .noise does not "
                       "see its thermal noise")
    out["rppd_ratio"] = ratio
    return out


def cmp_run(runs: Runs, ft: int, vcmi: float, slope: float, cnode: float,
            i_fb: float) -> dict[str, float]:
    figs = runs.deck("cmp", f"cmp_ft{ft}", [f".param ftc={ft}", f".param vcmi={vcmi!r}",
                                             f".param slope={slope!r}",
                                             f".param cnode={cnode!r}",
                                             f".param ifbh={i_fb / 2!r}"])
    need(figs, "eps_hi_mv", "eps_lo_mv", "td_rise_ns", "td_fall_ns", "skew_ns", "cin_lo_ff",
         "cin_hi_ff", "freq_mini_mhz")
    return figs


def run() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    cpu0 = os.times()
    runs = Runs(folder)
    trim_dir = folder / "trim"
    trim_dir.mkdir(exist_ok=True)
    tb = trim_bench.Bench(trim_dir, header, netlist)
    try:
        # ---- 1. the 27 C trim, in transistors, as the trim bench does it
        try:
            p0, final, records = tb.trim27()
        finally:
            tb.close()
        trim_temps = set(analysis_temps(tb.log.read_text()))
        if not trim_temps or {float(t) for t in trim_temps} != {trim_bench.TRIM_TEMP}:
            raise SimError(f"the trim's ngspice ran at {sorted(trim_temps)} C, not at 27 C only")
        os_trim, ft_trim = final.os, final.ft
        best = best_record(records, final)

        # ---- 2. block runs at the corner
        blocks = folder / "blocks"
        cur = runs.deck("currents", "currents", [f".param ostrim={os_trim}"])
        vcmi, vibias, ifb_p, ifb_n, ivi0, iint1, iint0, ios_mid, ios_trim = need(
            cur, "vcmi_v", "vibias_v", "ifb_p_a", "ifb_n_a", "ivi_d0_a", "iint_d_q1_a",
            "iint_d_q0_a", "ios_d_a", "ios_d_trim_a")
        i_fb = (ifb_p + ifb_n) / 2
        # offsets at the nodes besides the V-I's (vi_poly[0]) and the offset DAC's: the sinks'
        # differential current and the fbdac's up/down difference, which acts as
        # (I_fb,N - I_fb,P)/2 in both states; the model takes them with the offset DAC's
        i_other = (iint1 + iint0) / 2 + (ifb_n - ifb_p) / 2
        vi_poly, vi_resid, g0 = fit_vi(blocks)
        g_leak, g_parts, leak_resid = leak(blocks)
        cap = runs.deck("cap", "cap", [])
        c_static = float(np.mean(need(cap, "cf_q1_1m", "cf_q0_1m")))
        nz_figs = runs.deck("noise", "noise", [])
        (rppd_ohm,) = need(nz_figs, "rppd_ohm")
        nz = noise(blocks, g0, temp_c, rppd_ohm)
        slope = i_fb / c_static
        cmp_mid = cmp_run(runs, FT_MID, vcmi, slope, c_static, i_fb)
        cmp_trim = cmp_mid if ft_trim == FT_MID else cmp_run(runs, ft_trim, vcmi, slope,
                                                             c_static, i_fb)
        c_cmp = (cmp_mid["cin_lo_ff"] + cmp_mid["cin_hi_ff"]) / 2 * 1e-15
        c_f = c_static + c_cmp

        def params(c: dict[str, float], i_os_dac: float, os_code: int, ft_code: int) -> Params:
            return Params(
                corner=corner, vdd=vdd, c_f=c_f, i_fb=i_fb, vi_poly=vi_poly,
                i_os=i_os_dac + i_other,
                eps_hi=c["eps_hi_mv"] * 1e-3, eps_lo=c["eps_lo_mv"] * 1e-3,
                td_rise=c["td_rise_ns"] * 1e-9, td_fall=c["td_fall_ns"] * 1e-9,
                skew=c["skew_ns"] * 1e-9, g_leak=g_leak,
                noise_white=nz["white"], noise_fc=nz["fc"],
                source={
                    "bench": "benches/model_bench.py", "corner": corner,
                    "netlist": netlist.name, "header": header.name,
                    "codes": {"os": os_code, "ft": ft_code},
                    "decks": ["benches/model/currents.sp", "benches/model/cap.sp",
                              "benches/model/noise.sp", "benches/model/cmp.sp"],
                    "v_cmi": vcmi, "v_ibias": vibias,
                    "vi_fit": {"degree": VI_DEGREE, "span_v": VI_SPAN,
                               "max_residual_a": vi_resid},
                    "i_fb_states_a": {"p": ifb_p, "n": ifb_n},
                    "i_os_parts_a": {"osdac": i_os_dac, "sinks": (iint1 + iint0) / 2,
                                     "fbdac_up_down": (ifb_n - ifb_p) / 2},
                    "c_f_parts_f": {"blocks_ac": c_static, "comparator_input": c_cmp},
                    "g_leak_parts_s": g_parts, "g_leak_max_residual_a": leak_resid,
                    "noise_fit": {"band_hz": list(NOISE_BAND),
                                  "max_relative_residual": nz["resid"],
                                  "parts_uv_input_referred": nz["parts_uv"],
                                  "fbdac": "one static state: its flicker part is an upper "
                                           "bound (chopped by the steering in the loop)"},
                    "comparator": {k: c[k] for k in sorted(c)},
                })

        p_mid = params(cmp_mid, ios_mid, OS_MID, FT_MID)
        p_trim = params(cmp_trim, ios_trim, os_trim, ft_trim)
        p_mid.save(folder / "params_mid.json")
        p_trim.save(folder / "params_trim.json")

        # ---- 3. the model at the five DC inputs, mid codes
        model = {vd: dc_point(p_mid, vd, periods=DC_PERIODS, seed=SEED, noise=False)
                 for vd in VDS}

        # ---- 4. the transistor loop at the five DC inputs, mid codes
        dc_dir = folder / "dc"
        dc_dir.mkdir(exist_ok=True)
        dc_points, how_dc, dc_temps = loop_bench.dc_run(dc_dir)
        runs.temps.update(dc_temps)
        tr = {round(vd, 6): s for vd, s in dc_points}
        if sorted(tr) != sorted(VDS):
            raise MeasureError(f"the dc run's inputs are {sorted(tr)}, not {VDS}")

        # ---- 5. the tone at the trim codes, at OUT and through the read-out
        s_noise = sndr(p_trim, seed=SEED, noise=True)
        s_clean = sndr(p_trim, seed=SEED, noise=False)
        s_read = sndr(p_trim, seed=SEED, noise=True, readout=READOUT)
    except (SimError, MeasureError, ModelError, TrimError, OSError, ValueError,
            KeyError) as exc:
        print(f"error: model bench at {corner}: {exc}", file=sys.stderr)
        return 1
    cpu1 = os.times()
    cpu_s = (cpu1.children_user + cpu1.children_system
             - cpu0.children_user - cpu0.children_system)

    try:
        simulated(
            f"trim at 27 C: {tb.transients} transient(s) in one ngspice process, "
            f"{tb.reruns} rerun(s); blocks: {', '.join(runs.notes)}; "
            f"dc run (benches/loop_bench.py dc_run) {how_dc}",
            runs.temps | trim_temps,
            f"trim measured codes {', '.join(f'{m.os}/{m.ft}' for m in records)} (OS/FT)")
        # 1. the trim
        fig("os_code", os_trim)
        fig("ft_code", ft_trim)
        fig("trim_temp_c", float(next(iter(trim_temps))))
        fig("freq_27c_mhz", best.freq_hz / 1e6)
        fig("duty_27c", best.duty)
        # 2. the parameters (mid codes; the trim codes' where they differ)
        fig("v_cmi_v", vcmi)
        fig("v_ibias_v", vibias)
        fig("g_us", g0 * 1e6)
        fig("vi_offset_na", vi_poly[0] * 1e9)
        fig("vi_fit_degree", VI_DEGREE)
        fig("vi_fit_residual_na", vi_resid * 1e9)
        fig("i_fb_ua", i_fb * 1e6)
        fig("i_fb_diff_na", (ifb_p - ifb_n) * 1e9)
        fig("i_os_na", p_mid.i_os * 1e9)
        fig("i_os_trim_na", p_trim.i_os * 1e9)
        fig("i_osdac_mid_na", ios_mid * 1e9)
        fig("i_osdac_trim_na", ios_trim * 1e9)
        fig("i_sinks_d_na", (iint1 + iint0) / 2 * 1e9)
        fig("c_pf", c_f * 1e12)
        fig("c_blocks_pf", c_static * 1e12)
        fig("c_cmp_ff", c_cmp * 1e15)
        fig("k_v_per_us", i_fb / c_f * 1e-6)
        fig("g_leak_ns", g_leak * 1e9)
        for name in NOISE_PARTS:
            fig(f"g_leak_{name}_ns", g_parts[name] * 1e9)
        for tag, c in (("", cmp_mid), ("_trim", cmp_trim)):
            fig(f"eps_hi{tag}_mv", c["eps_hi_mv"])
            fig(f"eps_lo{tag}_mv", c["eps_lo_mv"])
            fig(f"td_rise{tag}_ns", c["td_rise_ns"])
            fig(f"td_fall{tag}_ns", c["td_fall_ns"])
            fig(f"skew{tag}_ns", c["skew_ns"])
            fig(f"freq_mini{tag}_mhz", c["freq_mini_mhz"])
        for name in NOISE_PARTS:
            fig(f"noise_{name}_uv", nz["parts_uv"][name])
        fig("noise_total_uv", nz["total_uv"])
        fig("noise_white_pa2_hz", nz["white"] * 1e24)
        fig("noise_white_nv_rthz", math.sqrt(nz["white"]) / g0 * 1e9)
        fig("noise_fc_hz", nz["fc"])
        fig("noise_fit_residual", nz["resid"])
        fig("rppd_noise_ratio", nz["rppd_ratio"])
        # 3. and 4. transistors against the model, mid codes
        errs = []
        for vd in VDS:
            tag = loop_bench.dc_tag(vd)
            s = tr[round(vd, 6)]
            duty_m, freq_m = model[vd]
            fig(f"duty_tr_{tag}", s.duty)
            fig(f"freq_tr_{tag}_mhz", s.freq_hz / 1e6)
            fig(f"periods_tr_{tag}", loop_tran.PERIODS)
            fig(f"duty_model_{tag}", duty_m)
            fig(f"freq_model_{tag}_mhz", freq_m / 1e6)
            fig(f"duty_diff_{tag}", duty_m - s.duty)
            errs.append(abs(duty_m - s.duty))
        fig("duty_err", max(errs))
        # the SNDR at the trim codes: the model's noise is an estimate from .noise
        print(f"sndr: estimate: {s_noise.label}; noiseless: {s_clean.label}; 2 kHz tone of "
              "125 mV, ideal 10 kHz low-pass, params_trim.json")
        fig("sndr_db", s_noise.sndr_db)
        fig("sndr_noiseless_db", s_clean.sndr_db)
        fig("thd_db", s_noise.thd_db)
        fig("thd_noiseless_db", s_clean.thd_db)
        fig("noise_db", s_noise.noise_db)
        fig("noise_uv", nz["fit_uv"])
        # the read-out: the same tone and noise record, OUT sampled by the 100 MHz clock
        # (review of release 0.3, G1); the count's white density f / (3 fs^2) beside it
        print(f"sndr_readout: {s_read.label}; the count's noise from the formula at the "
              "record's mean frequency")
        fig("sndr_readout_db", s_read.sndr_db)
        fig("readout_noise_db", s_read.noise_db)
        ro_rms = math.sqrt(count_noise_density(s_noise.freq_hz, READOUT.clock_hz,
                                               READOUT.samples_per_clock) * 10e3)
        fig("readout_rms_duty", ro_rms)
        sig_rms = 0.5 / math.sqrt(2) * 10 ** (s_read.sig_db / 20)  # duty (full scale 0..1)
        fig("readout_formula_db", 20 * math.log10(ro_rms / sig_rms))
        fig("cpu_s", cpu_s)
    except SimError as exc:
        print(f"error: model bench at {corner}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run())
