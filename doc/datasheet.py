"""The datasheet and its curves."""

from __future__ import annotations

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))

import results_table  # noqa: E402
from ngspice_runner import figures  # noqa: E402
from plot import Figure  # noqa: E402

from lufsd import trim  # noqa: E402
from lufsd import model as lmodel  # noqa: E402
from lufsd.model import schreier_fom  # noqa: E402
from lufsd.measure import read_wrdata  # noqa: E402

CORNERS = results_table.CORNERS
TEMP = {"tt": 27, "ss_hot": 105, "ss_cold": 0, "ff_hot": 105, "ff_cold": 0}
VDD = {"tt": 1.2, "ss_hot": 1.08, "ss_cold": 1.08, "ff_hot": 1.32, "ff_cold": 1.32}
PROCESS = {"tt": "tt", "ss_hot": "ss", "ss_cold": "ss", "ff_hot": "ff", "ff_cold": "ff"}
INPUTS_MV = (-200, -100, 0, 100, 200)
TAGS = ("m200", "m100", "0", "p100", "p200")
DOC = ROOT / "doc"


class DataError(RuntimeError):
    """A file or figure the datasheet needs is missing or unreadable."""


def where_key(folder: str) -> tuple[str, int | None, str]:
    """A run folder's name -> (corner, sample or None, the rest: its `at` parameters)."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if folder == corner or folder.startswith(corner + "_"):
            rest = folder[len(corner):].lstrip("_")
            m = re.match(r"sample_(\d+)(?:_(.*))?$", rest)
            if m:
                return corner, int(m.group(1)), m.group(2) or ""
            return corner, None, rest
    raise DataError(f"run folder {folder!r} names no corner")


class Logs:
    """The figures every bench printed, by bench and run folder."""

    def __init__(self, build: Path):
        self.spec = build / "lufsd" / "spec"
        if not self.spec.is_dir():
            raise DataError(f"{self.spec}: no sign-off run of signoff/lufsd.toml here")
        self.cache: dict[str, dict[str, dict[str, float]]] = {}

    def bench(self, name: str) -> dict[str, dict[str, float]]:
        if name not in self.cache:
            folder = self.spec / name
            if not folder.is_dir():
                raise DataError(f"{folder}: the {name} bench did not run")
            runs = {}
            for sub in sorted(folder.iterdir()):
                log = sub / "command.log"
                if sub.is_dir() and log.is_file():
                    runs[sub.name] = dict(figures(log.read_text()))
            if not runs:
                raise DataError(f"{folder}: no run of the {name} bench left a command.log")
            self.cache[name] = runs
        return self.cache[name]

    def corner(self, bench: str, corner: str, rest: str = "") -> dict[str, float]:
        for folder, figs in self.bench(bench).items():
            c, sample, r = where_key(folder)
            if c == corner and sample is None and r == rest:
                return figs
        raise DataError(f"the {bench} bench has no run at {corner} {rest}".strip())

    def at(self, bench: str, corner: str) -> dict[str, dict[str, float]]:
        """Every run of a bench at a corner, by its `at` parameters (no samples)."""
        out = {}
        for folder, figs in self.bench(bench).items():
            c, sample, r = where_key(folder)
            if c == corner and sample is None:
                out[r] = figs
        if not out:
            raise DataError(f"the {bench} bench has no run at {corner}")
        return out

    def samples(self, bench: str) -> dict[int, dict[str, float]]:
        out = {}
        for folder, figs in self.bench(bench).items():
            c, sample, _ = where_key(folder)
            if sample is not None:
                out[sample] = figs
        if not out:
            raise DataError(f"the {bench} bench has no mismatch samples")
        return dict(sorted(out.items()))

    def folder(self, bench: str, corner: str) -> Path:
        for sub in sorted((self.spec / bench).iterdir()):
            c, sample, r = where_key(sub.name)
            if c == corner and sample is None and not r:
                return sub
        raise DataError(f"no run folder of the {bench} bench at {corner}")


def need(figs: dict[str, float], name: str, where: str) -> float:
    if name not in figs:
        raise DataError(f"{where}: figure {name} is missing")
    return figs[name]


# ---- the curves ---------------------------------------------------------------------

def curve_duty_freq(logs: Logs, run: str) -> list[str]:
    """Duty and frequency against the DC input, transistors and model, every corner."""
    duty = Figure(f"duty against input, mid codes, vcm 0.75 V", "vd (mV)", "duty", note=f"figures: {run}")
    freq = Figure(f"frequency against input, mid codes", "vd (mV)", "MHz", note=f"figures: {run}")
    err = Figure(f"model minus transistor duty", "vd (mV)", "duty difference", note=f"figures: {run}")
    for corner in CORNERS:
        m = logs.corner("model", corner)
        w = f"model bench, {corner}"
        d_tr = [need(m, f"duty_tr_{t}", w) for t in TAGS]
        d_mo = [need(m, f"duty_model_{t}", w) for t in TAGS]
        f_tr = [need(m, f"freq_tr_{t}_mhz", w) for t in TAGS]
        f_mo = [need(m, f"freq_model_{t}_mhz", w) for t in TAGS]
        duty.add(INPUTS_MV, d_tr, f"{corner} transistors", marker=False)
        duty.add(INPUTS_MV, d_mo, f"{corner} model", line=False, color=duty.series[-1].color)
        freq.add(INPUTS_MV, f_tr, f"{corner} transistors", marker=False)
        freq.add(INPUTS_MV, f_mo, f"{corner} model", line=False, color=freq.series[-1].color)
        err.add(INPUTS_MV, [a - b for a, b in zip(d_mo, d_tr)], corner)
    err.hline(0.002, "model_match limit", "#aa0000")
    err.hline(-0.002, "", "#aa0000")
    for f, name in ((duty, "ds_duty.png"), (freq, "ds_freq.png"), (err, "ds_duty_err.png")):
        f.save(DOC / name)
    return ["ds_duty.png", "ds_freq.png", "ds_duty_err.png"]


def curve_trim_temp(logs: Logs, run: str) -> str:
    """Trimmed frequency against temperature at each process (each corner's own VDD)."""
    f = Figure(f"trimmed zero-input frequency", "temperature (C)", "MHz", note=f"figures: {run}")
    for proc in ("ss", "tt", "ff"):
        pts = {}
        for corner in CORNERS:
            if PROCESS[corner] != proc:
                continue
            t = logs.corner("trim", corner)
            w = f"trim bench, {corner}"
            pts[TEMP[corner]] = need(t, "freq_mhz", w)
            pts[27] = need(t, "freq_27c_mhz", w)
        xs = sorted(pts)
        f.add(xs, [pts[x] for x in xs], f"{proc} process")
    f.hline(0.7, "0.7-1.3 MHz limits", "#aa0000")
    f.hline(1.3, "", "#aa0000")
    f.save(DOC / "ds_trim_temp.png")
    return "ds_trim_temp.png"


def curve_offsets(logs: Logs, run: str) -> tuple[str, str, dict]:
    """Offset before and after the trim, and drift against the trimmed correction, over the
    tt mismatch samples."""
    s = logs.samples("trim")
    n = list(s)
    w = "trim bench sample"
    before = [need(v, "offset_untrimmed_mv", w) for v in s.values()]
    after = [need(v, "offset_mv", w) for v in s.values()]
    f = Figure(f"input-referred offset, {len(n)} tt samples", "sample", "mV", note=f"figures: {run}")
    f.add(n, before, "before trim (mid codes)", line=False)
    f.add(n, after, "after the 27 C trim", line=False)
    f.hline(1.0, "+-1 mV limit", "#aa0000")
    f.hline(-1.0, "", "#aa0000")
    f.save(DOC / "ds_offset.png")
    corr = [b - a for b, a in zip(before, after)]
    g = Figure(f"drift against the trimmed correction", "correction (mV)", "drift (mV)", note=f"figures: {run}")
    fits = {}
    for name, label in (("drift_1v08_105c_mv", "1.08 V, 105 C"), ("drift_1v32_0c_mv", "1.32 V, 0 C")):
        d = [need(v, name, w) for v in s.values()]
        g.add(corr, d, label, line=False)
        slope = float(np.polyfit(corr, d, 1)[0])
        fits[label] = (slope, min(d), max(d))
    g.hline(3.0, "+-3 mV limit", "#aa0000")
    g.hline(-3.0, "", "#aa0000")
    g.save(DOC / "ds_drift.png")
    stats = {"n": len(n), "before": before, "after": after, "corr": corr, "fits": fits,
             "sigma": float(np.std(before, ddof=1))}
    return "ds_offset.png", "ds_drift.png", stats


def curve_startup(logs: Logs, run: str) -> str:
    """The integrator's differential voltage and OUT after EN at tt, three inputs."""
    folder = logs.folder("startup", "tt")
    f = Figure(f"start-up at tt: Vd after EN", "time after EN (us)", "mV", note=f"figures: {run}")
    ten = 1e-6
    out0 = None
    for name, label in (("-0.2", "vd -200 mV"), ("0", "vd 0"), ("0.2", "vd +200 mV")):
        t, (out, _vib, vp, vn, _ivdd) = read_wrdata(folder / f"su_{name}.txt", columns=5)
        sel = (t >= ten - 0.5e-6) & (t <= ten + 10e-6)
        tt_, vd = (t[sel] - ten) * 1e6, (vp[sel] - vn[sel]) * 1e3
        step = max(1, len(tt_) // 1500)
        f.add(tt_[::step], vd[::step], label, marker=False)
        if name == "0":
            out0 = (tt_[::step], out[sel][::step])
    t0, o0 = out0
    f.add(t0, -120 + 40 * o0 / max(o0.max(), 1e-9), "OUT, vd 0 (scaled)", marker=False)
    f.save(DOC / "ds_startup.png")
    return "ds_startup.png"


def curve_full_scale(logs: Logs, run: str) -> tuple[str, list[list[str]]]:
    """Full scale and duty gain against temperature at each process (dc bench)."""
    f = Figure(f"full scale over the corners", "temperature (C)", "mV", note=f"figures: {run}")
    rows = []
    series = defaultdict(dict)
    for corner in CORNERS:
        runs = logs.at("dc", corner)
        cells = [corner]
        for rest in sorted(runs):
            figs = runs[rest]
            fs = need(figs, "full_scale_mv", f"dc bench, {corner} {rest}")
            gain = need(figs, "gain_per_v", f"dc bench, {corner} {rest}")
            cells.append(f"{rest or 'vcm 0.75'}: {fs:.1f} mV, {gain:.3f} /V")
            series[(PROCESS[corner], rest)][TEMP[corner]] = fs
        rows.append(cells)
    for (proc, rest), pts in sorted(series.items()):
        xs = sorted(pts)
        f.add(xs, [pts[x] for x in xs], f"{proc} {rest}".strip())
    f.hline(250.0, "250 mV nominal", "#777777")
    f.hline(220.0, "220 mV least (F5)", "#aa0000")
    f.save(DOC / "ds_full_scale.png")
    return "ds_full_scale.png", rows


def curve_spectrum(logs: Logs, run: str) -> tuple[str, str, dict]:
    """The model's in-band spectrum at the corner with the least SNDR."""
    from lufsd import model

    sndr = {c: need(logs.corner("model", c), "sndr_db", f"model bench, {c}") for c in CORNERS}
    worst = min(sndr, key=sndr.get)
    folder = logs.folder("model", worst)
    files = sorted(folder.glob("*trim*.json"))
    if len(files) != 1:
        raise DataError(f"{folder}: expected one parameter file of the 27 C trim codes, "
                        f"found {[p.name for p in files]}")
    p = model.Params.load(files[0])
    r = model.sndr(p)
    if abs(r.sndr_db - sndr[worst]) > 0.05:
        raise DataError(f"the model rerun from {files[0].name} gives {r.sndr_db:.2f} dB, the "
                        f"bench printed {sndr[worst]:.2f} dB")
    f = Figure(f"model spectrum at {worst}, 2 kHz tone of 125 mV", "kHz", "dBFS, each bin",
               note=f"figures: {run}")
    freqs, power = np.asarray(r.freqs), np.asarray(r.power)
    # the tone's power (its bin and the two beside it, Hann) is sig_db below full scale;
    # DC (bins 0 and 1) is left out
    k = int(np.argmin(np.abs(freqs - 2e3)))
    ref = power[k - 1:k + 2].sum() / 10 ** (r.sig_db / 10)
    keep = np.arange(len(freqs)) >= 2
    pw = 10 * np.log10(np.maximum(power[keep], 1e-30) / ref)
    f.add(freqs[keep] / 1e3, pw, "in-band bins", line=True, marker=False)
    f.save(DOC / "ds_spectrum.png")
    return "ds_spectrum.png", worst, {"sndr": sndr, "label": r.label, "sig_db": r.sig_db}


# ---- the text ---------------------------------------------------------------------

PINS = """| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08-1.32 V | one supply for every block |
| VINP, VINN | in | 0.70-0.80 V common mode; +-200 mV differential rated, 250 mV full scale | NMOS gates |
| IBIAS | in | 1.00 uA into the pin | NMOS diode; kept on while EN is low |
| EN | in | CMOS | high: run; low: no VDD current but leakage, OUT low, Vd held at 0 |
| OS[5:0] | in | CMOS, static | offset trim: I_d adds (code - 32) x 1 nA, 0.5 mV a code, 32 = none |
| FT[3:0] | in | CMOS, static | frequency trim: higher code = smaller hysteresis = higher frequency; 8 nominal |
| OUT | out | CMOS, 50 fF | duty = (1 + v)/2, v = vd / full scale; rises with VINP - VINN |
"""

CONDITIONS = """| condition | value |
|---|---|
| supply | 1.08, 1.20, 1.32 V (the corners' VDD) |
| temperature | 0 to 105 C |
| process | tt, ss (worst-case R and C), ff (best-case R and C) |
| bias | 1.00 uA into IBIAS from a source of 10 MOhm and 1 pF |
| enable | EN from 0 to VDD with 1 ns edges through 10 kOhm, 0.2 pF at the pin |
| input | VINP = vcm + vd/2, VINN = vcm - vd/2, each through 1 kOhm; vcm 0.70-0.80 V |
| output load | 50 fF |
| codes | static at VSS or VDD; mid codes OS = 32, FT = 8 |
"""


def _sci(x: float) -> str:
    """2.2e-4, not 2.2e-04."""
    mant, exp = f"{x:.1e}".split("e")
    return f"{mant}e{int(exp)}"


def trim_section(logs: Logs, run: str) -> str:
    lo, hi = trim.FREQ_BOUNDS_HZ
    counts = [need(f, "trim_measurements", f"trim bench, {k}")
              for k, f in logs.bench("trim").items()]
    if not counts:
        raise DataError("the trim bench printed no runs")
    return f"""## Production trim

The tester's procedure is `python3 -m lufsd.trim` (lufsd/trim.py). It sets OS[5:0] and
FT[3:0] from zero-input measurements of OUT at 27 C and 1.2 V, each at the codes it asks for:

1. Power the die at 1.20 V and 27 C, 1.00 uA into IBIAS, VINP = VINN = 0.75 V, codes at
   OS = 32, FT = 8. Raise EN and wait 10 us (the offset DAC settles 8-13 us after EN).
2. Measure OUT's duty (high time over whole periods, rising edge to rising edge) and
   frequency over a window of 1,000 whole periods (below), then run
   `python3 -m lufsd.trim --periods 1000 DUTY FREQ_HZ`. It prints `os = N`, `ft = N`,
   `status = measure` or `status = trimmed`, and `duty_noise`, the rms duty noise of one
   measurement that the window implies and the decision allowed for.
3. While the status is `measure`: set the printed codes on the pins, wait one whole period
   (the codes settle within it), measure again, and run the command again with every
   record so far: `python3 -m lufsd.trim --periods 1000 DUTY0 FREQ0 OS1 FT1 DUTY1 FREQ1 ...`,
   or keep the records in a file (`OS FT DUTY FREQ_HZ` a line) and run
   `python3 -m lufsd.trim --periods 1000 --records FILE`.
4. At `status = trimmed`, the printed codes are the die's: store them in its fuses or
   registers. The procedure stops at {trim.MAX_MEASUREMENTS} measurements at most; in the
   trim bench ({run}) the {len(counts)} dies (five corners and 30 tt mismatch samples) took
   {int(min(counts))} to {int(max(counts))}.

The procedure trims FT first, to {trim.TARGET_HZ / 1e6:.2f} MHz (the middle of 0.7-1.3 MHz
after drift), then OS at the final FT, and returns the codes of the measurement nearest
duty 0.5 at that FT: never a code measured worse than another (design review of release
0.1, F2).

Measurement noise: an OS code moves the duty by about 0.001 (0.5 mV at the input); an FT
code moves the frequency by about 5.5 %, so 0.5 % frequency resolution is enough. A window
of N whole periods reads the duty with two errors: the loop's own noise, a white part of
about {_sci(trim.LOOP_DUTY_NOISE_10)} rms over 10 periods that falls as 1/sqrt(N) and a 1/f part of
about {_sci(trim.LOOP_DUTY_FLICKER)} rms that longer windows do not average (the model at tt, its noise an
estimate), and, counted by the demodulator below, the count's quantisation,
f / (f_clk sqrt(6 N)) rms where the edges' phases against the clock spread (the
demodulator's "Resolution"; at a DC input they may not: "Read-out at a DC input" below).
At 1.05 MHz and 100 MHz, 1,000 periods (about 1 ms) give {_sci(trim.window_noise(1000, trim.TARGET_HZ))} rms in
all and 10 periods {_sci(trim.window_noise(10, trim.TARGET_HZ))}. Give the window with `--periods` (and
`--clock-mhz` for another clock, 0 for exact edge times): the procedure then takes the
noise at the highest frequency measured, takes an OS step only from codes far enough apart
for that noise, and calls a step bad data only beyond {trim.NOISE_SIGMAS:g} sigma of it, so
no die is lost to a noisy step. Synthetic dies (tests/test_trim.py,
test_noisy_dies_keep_their_codes, 1,000 dies each, fixed seeds) all get codes at every
window; within +-1 mV of zero offset end 100 % at 1,000 counted periods (the test's floor
is 95 %), 99.9-100 % at 10 periods with exact edges, and 86-89 % at 10 counted periods (the
pytest run of the same CI run): keep the
1,000-period windows. The simulated trim in the trim bench reads exact edge times of a
noiseless transient over 10 whole periods, with no window given.

Bad tester data get an error on stderr, exit status 1 and no codes: a field that is not a
number, codes that are not whole or out of range (OS 0-63, FT 0-15), a duty outside (0, 1),
a frequency that is not positive or lies far outside what the macro can do
({lo / 1e6:g}-{hi / 1e6:g} MHz), two measurements at the same codes, a duty that moved the wrong
way with OS (it rises with OS) or a frequency that moved the wrong way with FT. Each has a
test in tests/test_trim.py.
"""


def dc_readout_section(logs: Logs, run: str) -> str:
    """The counted duty's error at a DC input, from the model at tt on the run's parameters at
    the trim codes (review of release 0.4, H2)."""
    folder = logs.folder("model", "tt")
    files = sorted(folder.glob("*trim*.json"))
    if len(files) != 1:
        raise DataError(f"{folder}: expected one parameter file of the 27 C trim codes, "
                        f"found {[p.name for p in files]}")
    p = lmodel.Params.load(files[0])
    duty, ratio, noisy = lmodel.dc_readout_errors(p, 0.0)
    _, _, clean = lmodel.dc_readout_errors(p, 0.0, noise=False)
    rows = ["| window, periods | samples a clock | worst, with the loop's noise | rms | "
            "worst, noiseless | bound, any input | white formula |",
            "|---|---|---|---|---|---|---|"]
    for a, b in zip(noisy, clean):
        rows.append(f"| {a.periods:,} | {a.samples_per_clock} | {_sci(a.worst)} | {_sci(a.rms)} | "
                    f"{_sci(b.worst)} | {_sci(a.bound)} | {_sci(a.white)} |")
    n = len(lmodel.DC_RATIO_STEPS) * lmodel.DC_WINDOWS_EACH
    return f"""## Read-out at a DC input

The counted duty's error at a DC input, where each edge's sample error repeats from period
to period (the demodulator's "Resolution", above, gives the bound and why). The model at tt,
zero input, the 27 C trim codes ({run}; parameters {files[0].name}: duty {duty:.5f}, period
{ratio:.2f} clocks of 100 MHz), the period moved over one clock in 24ths about {round(ratio)}
clocks, {lmodel.DC_WINDOWS_EACH} windows of each length at each ({n} windows a row); counted
minus exact duty, the bound `lufsd.measure.count_error_bound` and the white formula
f / (S f_clk sqrt(6 N)) beside it:

{chr(10).join(rows)}

`python3 -m lufsd.model PARAMS.json --vd 0 --dc-readout` prints the same table for your
parameters.
"""


def write(build: Path, run: str) -> str:
    logs = Logs(build)
    table = results_table.table(build, run)
    duty_pngs = curve_duty_freq(logs, run)
    trim_png = curve_trim_temp(logs, run)
    off_png, drift_png, off = curve_offsets(logs, run)
    su_png = curve_startup(logs, run)
    fs_png, fs_rows = curve_full_scale(logs, run)
    sp_png, worst, sp = curve_spectrum(logs, run)
    power = need(logs.corner("power", "tt"), "uw", "power bench, tt")
    sndr = sp["sndr"]
    fom = schreier_fom(min(sndr.values()), power * 1e-6)
    mod = {c: logs.corner("model", c) for c in CORNERS}
    fits = "; ".join(f"{k}: slope {v[0]:.3f}, drift {v[1]:.2f} to {v[2]:.2f} mV"
                     for k, v in off["fits"].items())
    worst_corr = max(abs(c) for c in off["corr"])
    lines = [
        "# lufsd datasheet",
        "",
        f"Generated by `doc/datasheet.py` from {run}: the sign-off run's spec/values.csv and its "
        "benches' logs. Do not edit by hand; run the generator again after a sign-off run.",
        "",
        "lufsd is an asynchronous sigma-delta converter macro for IHP SG13G2 (sg13_lv devices, "
        "1.2 V). It turns a differential voltage, a rail's droop or a sense resistor's drop on "
        "an accelerator die, into the duty cycle of one digital output with no sampling clock: "
        "a first-order loop whose limit cycle is set by a hysteretic comparator. With v the "
        "input over the 250 mV full scale, the duty is (1 + v)/2 and the period "
        "4 epsilon / (K (1 - v^2)). OUT is read by counting a clock over whole periods (the "
        "demodulator below). Offset and frequency are trimmed in production (OS[5:0], FT[3:0]).",
        "",
        "## Pins",
        "",
        PINS,
        "## Operating and test conditions",
        "",
        "The specification's test conditions (lufsd specification, section 3); every figure "
        "below is taken under them, from transients, at the five corners:",
        "",
        CONDITIONS,
        "| corner | process | VDD | temperature |",
        "|---|---|---|---|",
        *[f"| {c} | {PROCESS[c]} | {VDD[c]:.2f} V | {TEMP[c]} C |" for c in CORNERS],
        "",
        "## Every row at every corner",
        "",
        table,
        "",
        f"Schreier figure of merit, SNDR + 10 log10(BW / P), with the least SNDR of the model "
        f"({min(sndr.values()):.1f} dB at {worst}) and the power bench's {power:.2f} uW at tt, "
        f"BW 10 kHz: {fom:.1f} dB (noise in the model is an estimate, below).",
        "",
        "The loop's transients run at a 10 ns maximum step with chgtol=1e-17 (release 0.4.1): "
        "their frequency and duty agree with a 5 ns step at the same chgtol within 0.022 % and "
        "1.1e-5 at tt, ss_cold and ff_cold (doc/benches.md, \"Solver options\"); release 0.4's "
        "options read the frequency 0.06-0.29 % high.",
        "",
        "## Curves",
        "",
        f"Duty and frequency against the DC input at mid codes, vcm 0.75 V: the transistor loop "
        f"(lines) and the model (points) at every corner, from the model bench's own runs of "
        f"both ({run}).",
        "",
        f"![duty](ds_duty.png) ![frequency](ds_freq.png)",
        "",
        f"![model minus transistors](ds_duty_err.png)",
        "",
        f"Trimmed zero-input frequency against temperature at each process: 27 C after the trim, "
        f"and each corner at its own VDD with the 27 C codes (trim bench, {run}).",
        "",
        "![trimmed frequency](ds_trim_temp.png)",
        "",
        f"Input-referred offset before the trim (mid codes) and after it, over the {off['n']} "
        f"tt mismatch samples (trim bench, {run}); sigma before trim {off['sigma']:.2f} mV.",
        "",
        "![offset](ds_offset.png)",
        "",
        f"Offset drift against the trimmed correction (the offset the trim removed), each tt "
        f"sample at 1.08 V / 105 C and at 1.32 V / 0 C with its 27 C codes (trim bench, {run}). "
        f"Least-squares {fits}. Drift grows with the correction (design review of release 0.1, "
        f"lesser item): the largest correction here is {worst_corr:.1f} mV; a die trimmed from "
        f"the ends of the +-16 mV range would drift by the slope times 16 mV plus the spread.",
        "",
        "![drift](ds_drift.png)",
        "",
        f"The model's in-band spectrum at {worst}, the corner of the least SNDR: a 2 kHz tone of "
        f"125 mV (-6 dBFS of the 250 mV full scale; {sp['sig_db']:.1f} dBFS of OUT at this corner's "
        f"gain), 40 tone periods, an ideal 10 kHz low-pass, codes from the 27 C trim "
        f"({sp['label']}; the parameters the model bench fitted at {worst} in {run}).",
        "",
        "![spectrum](ds_spectrum.png)",
        "",
        f"Start-up at tt: the integrator's differential voltage after EN at -200, 0 and +200 mV, "
        f"and OUT at zero input (drawn low at -120 and high at -80 on the same axis) (startup bench, {run}).",
        "",
        "![start-up](ds_startup.png)",
        "",
        f"Full scale (0.5 over the duty gain) over the corners at vcm 0.70 and 0.80 V "
        f"(dc bench, {run}):",
        "",
        "![full scale](ds_full_scale.png)",
        "",
        "| corner | full scale, duty gain |",
        "|---|---|",
        *[f"| {r[0]} | {'; '.join(r[1:])} |" for r in fs_rows],
        "",
        "The drawn cells (klayout.db scripts in layout/; doc/layout.md):",
        "",
        "![comparator](layout_lufsd_cmp.png) ![feedback DAC](layout_lufsd_fbdac.png)",
        "",
        trim_section(logs, run),
        demod_section(run),
        dc_readout_section(logs, run),
        model_section(mod, run),
    ]
    return "\n".join(lines) + "\n"


DEMOD_HEAD = "## The demodulator, `lufsd_demod`"


def demod_section(run: str) -> str:
    """The demodulator's interface and timing, as doc/interfaces.md states them (one source),
    with the runs of its bench and flow."""
    text = (DOC / "interfaces.md").read_text()
    if DEMOD_HEAD not in text:
        raise DataError(f"doc/interfaces.md has no section {DEMOD_HEAD!r}")
    body = text[text.index(DEMOD_HEAD):].split("\n", 1)[1]
    nxt = body.find("\n## ")
    body = body if nxt < 0 else body[:nxt]
    return (f"## Demodulator (`rtl/lufsd_demod.sv`)\n{body.rstrip()}\n\n"
            f"Its bench (benches/demod_bench.py) feeds it OUT edge lists from the model and "
            f"checks every count (rows demod_failures, demod_exact, demod_windows), and its "
            f"OpenROAD flow (flow/) closes it at 100 MHz on ihp-sg13g2 (rows flow_*), both in "
            f"{run}; their figures are in the table above.\n")


def model_section(mod: dict, run: str) -> str:
    rows = ["| corner | G (uS) | I_fb (uA) | C (pF) | eps_hi / eps_lo (mV) | t_d rise / fall (ns) "
            "| skew (ns) | noise (uV, estimate) | duty_err | SNDR (dB) | SNDR, 100 MHz read-out (dB) |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        m = mod[c]
        w = f"model bench, {c}"
        rows.append(
            f"| {c} | {need(m, 'g_us', w):.3f} | {need(m, 'i_fb_ua', w):.4f} | "
            f"{need(m, 'c_pf', w):.3f} | {need(m, 'eps_hi_mv', w):.2f} / {need(m, 'eps_lo_mv', w):.2f} | "
            f"{need(m, 'td_rise_ns', w):.1f} / {need(m, 'td_fall_ns', w):.1f} | "
            f"{need(m, 'skew_ns', w):.3f} | {need(m, 'noise_uv', w):.1f} | "
            f"{need(m, 'duty_err', w):.5f} | {need(m, 'sndr_db', w):.1f} | "
            f"{need(m, 'sndr_readout_db', w):.1f} |")
    return f"""## The loop model

`lufsd/model.py` is an event-driven model of the loop: the integrator's differential
voltage ramps exactly between events at (I_in(vd) + I_os - s I_fb - g_leak Vd) / C; a relay
decides at +eps_hi and -eps_lo, the fbdac switches t_d after the crossing, and OUT's edges
sit +-delta/2 about the fbdac's switching. I_in(vd) is a polynomial fitted to the V-I's DC
sweep; the noise is one input-referred current, white plus 1/f, fitted to `.noise` of the
V-I, the integrator's sinks, the feedback DAC and the offset DAC at the corner's G, and
applied as a seeded sequence. Duty, period and spectrum come from one edge list.

Use: `python3 -m lufsd.model PARAMS.json --vd 0.1` (duty and frequency at a DC input) or
`--tone 0.125 2000` (and SNDR); `--no-noise`, `--seed N`, `--edges FILE --t-stop T` (an OUT
edge list for a demodulator bench); with `--tone`, `--power UW` adds the Schreier figure of
merit. The model bench (benches/model_bench.py) writes each
corner's parameter files into its run folder.

The read-out: the model bench also runs the same tone and noise record with OUT sampled by
the demodulator's 100 MHz clock (each edge moved to the next clock edge, the counts' own
signal in band), `sndr_readout_db` in the last column (project row sndr_readout, stretch
in release 0.4). Counting quantises both edges of every high pulse: a white error of
f / (3 f_clk^2) in duty, 5.9e-4 rms in 10 kHz at 1.05 MHz, which sets the SNDR of a counted
read-out near 50 dB, below the loop's own; release 0.5 samples OUT four times a clock
(the demodulator's "Resolution").

Limits of the model: its noise is an estimate (from small-signal `.noise` at the operating
point, not the switching loop's own noise; 1/f extrapolated as fitted); the V-I's curve is
its DC sweep (its dynamics are not in the model); the comparator is a relay with fixed
thresholds and delays, measured by the model bench's comparator deck at the loop's own
slope (no dependence of t_d on the slope as the input moves it); supply and bias noise, the start-up, and mismatch are not in
it. It matches the transistors' duty within model_match's 0.002 where that row is met.

Parameters the model bench fitted, and its figures ({run}):

{chr(10).join(rows)}
"""


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    p.add_argument("run", help="the run's name for every caption")
    p.add_argument("--build", type=Path, default=ROOT / "build/signoff")
    p.add_argument("--out", type=Path, default=DOC / "datasheet.md")
    args = p.parse_args(argv)
    try:
        text = write(args.build, args.run)
    except (DataError, OSError, ValueError, RuntimeError) as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
