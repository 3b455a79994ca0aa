# lufsd model, model bench, measurement and trim: user guide

This guide is for you if you run the loop model (`lufsd/model.py`), read the model bench's
figures (`benches/model_bench.py` and its decks in `benches/model/`), measure OUT with
`lufsd/measure.py`, or trim dies with `lufsd/trim.py`. The loop and its signs are the
architecture's (lufsd architecture, "Loop"); the definitions are the specification's
(lufsd specification, sections 1 and 4); the signs between blocks, the skew and the
demodulator's resolution are in the internal interfaces (doc/interfaces.md).

## Measuring OUT (`lufsd/measure.py`)

The specification's definitions (section 4):

    duty      = time OUT spends above VDD/2 over whole periods (rising edge to rising
                edge), averaged over at least 10 periods after the loop has settled
    frequency = whole periods between the first and last rising edge of the window,
                over the time between them

Every function refuses what it cannot measure: a waveform that stops before its window ends
(a truncated run), or a window with fewer whole periods than asked for, raises
`MeasureError`. Nothing returns a default value in place of a measurement. `polarity` tells
whether the duty rises with VINP − VINN (the specified sense); `offset` gives the
input-referred offset and the duty gain from the zero-input duty and one more point.

The count's noise: `count_noise_density(f, clock_hz, samples_per_clock)` is the one-sided
density f / (3 fs²) (duty²/Hz, fs = clock × samples a clock) of the duty error of OUT
counted by a sampling clock not locked to it: each edge of each high pulse lands up to one
sample late, independently, so each pulse's count errs by a triangular error of variance
1/6 sample². `count_noise_window(N, f, ...)` is its rms over a window of N whole periods,
f / (fs · sqrt(6 N)).

## The loop model (`lufsd/model.py`)

### Equations

With Vd = V(INTP) − V(INTN) and the feedback DAC's state s = +1 (high: I_fb out of INTP) or
−1 (low):

    c_f dVd/dt = I_in(vd(t)) + i_os + i_n(t) - s i_fb - g_leak Vd              (1)

    I_in(vd)  = sum_k vi_poly[k] vd^k        the V-I's output (vi_poly[0]: its own offset)
    vd(t)     = dc + amp sin(2 pi f t)        the input (a DC input: amp = 0)
    i_n(t)    = the input-referred noise current, piecewise constant on steps of NOISE_STEP

The comparator is a relay: it decides high when Vd rises to +eps_hi, low when Vd falls to
−eps_lo. The DAC follows a decision after td_rise (high) or td_fall (low); until then Vd
keeps ramping with the old s. OUT's rising edge comes skew/2 after the DAC switches high,
its falling edge skew/2 before the DAC switches low (design review R5, F4), so OUT's duty is
the DAC's minus skew · f (the sign every skew figure takes: doc/interfaces.md, "Skew").

The parameters (`Params`, SI units, a JSON file of exactly these fields): corner (a label),
vdd (OUT's high level), c_f (each node's integrating capacitance: dVd/dt = I_d / c_f), i_fb,
vi_poly, i_os (the offset DAC's and the other blocks' differential current into the nodes),
eps_hi, eps_lo, td_rise, td_fall, skew ((OUT rise − DAC rise) − (OUT fall − DAC fall)),
g_leak (the nodes' differential leak), noise_white (one-sided PSD of the input-referred
noise current, A²/Hz), noise_fc (its 1/f corner), source (provenance, carried through).
Parameters that cannot oscillate at the input raise `ModelError` with the reason: |v| ≥ 1
anywhere on the input's range (v = (I_in + i_os) / i_fb, its least and greatest values
found exactly at the ends and stationary points), no hysteresis, a negative delay, leak or
noise, or a leak that holds Vd short of a threshold.

### How it is solved

There is no time step: equation (1) is solved in closed form between events. Write
Vd = P + U:

    P(t) = Re sum_m Z_m exp(j m w t) / (c_f (a + j m w)),   a = g_leak / c_f         (2)

is the exact response to the tone's part of I_in (a polynomial of a sine is a finite
Fourier series, I_in(t) = c_0 + Re sum_m Z_m exp(j m w t), m = 1..degree, its coefficients
exact from a DFT of more than twice as many points), and U answers the currents that are
constant on a step, F = c_0 + i_os + i_n − s i_fb:

    U(t0 + h) = U(t0) exp(-a h) + (F / c_f) h phi(a h),   phi(x) = (1 - exp(-x)) / x  (3)

(with g_leak = 0, phi = 1: a straight ramp). A threshold crossing is searched step by step
on the noise grid (NOISE_STEP, 50 ns); in each step the closed form bounds the slope (U'
keeps its sign in a step, P' moves by at most max|P''| h) and the curvature, which proves
either that the step holds no crossing or that Vd is monotonic in it and crosses exactly
once. The crossing is then found by a bracketing root finder (brentq) to XTOL (1 fs). A step
that neither bound decides is halved, at most MAX_HALVINGS times and MAX_PIECES pieces;
what stays undecided raises `ModelError`. Noiseless runs use the same grid (with i_n = 0)
to make the brackets. The loop starts at t = 0 with Vd = 0, comparator and DAC low (as the
start-up hold releases); SETTLE_PERIODS (3) limit cycles are dropped before a DC duty.

### Noise

The parameters' noise_white and noise_fc come from `.noise`, so the noise is an estimate.
It is the one-sided PSD noise_white (1 + noise_fc / f) of one differential current at the
nodes, as a sequence of independent Gaussian steps (white: variance noise_white /
(2 NOISE_STEP)) plus a 1/f part shaped exactly over the record in the frequency domain (each
bin k / T_record gets a Gaussian coefficient of the asked PSD; DC carries none, so nothing
below 1 / T_record), from numpy's Generator with the given seed. Every output names it:
"noise: estimate from .noise ..." or "noiseless".

### Duty, frequency and spectrum

All three come from one edge list. `dc_point` gives duty and frequency over at least
MIN_DC_PERIODS (10) whole periods, as the specification measures them. `sndr` runs the
specification's tone (2 kHz, 125 mV, −6 dBFS) over a coherent record of at least
MIN_TONE_PERIODS (40) tone periods after a settling time at the tone's peak: OUT's waveform
(0..vdd), its Fourier coefficients at the bins k / T integrated exactly from the edges, then
a Hann window applied in the frequency domain (three bins, exact). The window removes the
record-boundary term of the limit cycle, which an ideal low-pass would not pass: with a
rectangular record the noiseless linear loop of the tests (1 MHz limit cycle, 2 kHz at
−6 dBFS) reads 67.9 dB SNDR, all of it the limit cycle's leakage spread over the band; with
the window 124 dB. The tone, its harmonics and DC are coherent, so each falls on its own
bin and the two beside it. SNDR is the signal over all other in-band power, DC excluded;
harmonics 2 to 5 (those in band) are the distortion (thd_db, hd_db, noise in their bins
included, so upper bounds); each Hann-corrected bin holds one bin's noise on average, and
the SNDR does not count a harmonic's three bins of noise twice.

### The read-out (review of release 0.3, G1)

`sndr(..., readout=Readout(clock_hz, samples_per_clock, phase))` gives the SNDR of OUT as a
sampling read-out sees it: each edge moved to the first sample instant at or after it
(phase + k / fs); a pulse or gap that no sample sees vanishes with both its edges. The held
waveform's spectrum is the samples' times a zero-order hold (sinc, 1 − 2e-8 at 10 kHz), so in
band it is the counts' own: the demodulator's counts are exactly sums of those samples
(tests/test_model.py checks the held waveform's high time against the count of high samples;
the demodulator's own bench proves its counts). Release 0.4's demodulator takes one sample a
clock of 100 MHz (`Readout()`); release 0.5 will take 2 and 4 with a quadrature clock.

Counting quantises both edges of every high pulse: a white error of one-sided density
f / (3 fs²) in duty. At 1.05 MHz and 100 MHz that is 5.9e-4 rms in 10 kHz, 49.5 dB below a
−6 dBFS tone; the model matches the formula within 1 dB at 1, 2 and 4 samples a clock
(tests/test_model.py, test_readout_noise_is_white_at_f_over_3_fs_squared).

### Command line

    python3 -m lufsd.model PARAMS.json [--vd V | --tone AMP FREQ] [--seed N] [--no-noise]
                                       [--edges FILE --t-stop T] [--power UW]
                                       [--clock MHZ [--samples-per-clock N]]

`--vd` prints the duty and frequency at a DC input; `--tone` the SNDR, THD and noise;
`--clock 100` adds `sndr_readout`, the same tone through the sampling read-out; `--power`
adds the Schreier figure of merit, SNDR + 10 log10(10 kHz / P); `--edges FILE --t-stop T`
writes OUT's edges, one `time_s level` a line (1 after a rising edge, 0 after a falling
one), with the label, corner, input and record in `#` lines, for a demodulator bench.

## The model bench (`benches/model_bench.py`)

signoff runs it once a corner (bench `model`), from the project's root, with
$SIGNOFF_HEADER (models, .temp, vdd), $SIGNOFF_NETLIST (the leaf cells: the drawn comparator
and fbdac extracted, the other blocks' schematics) and $SIGNOFF_DIR (its run folder:
everything it writes goes there). Every ngspice run goes through benches/ngspice_runner.py.
Per corner (specification, sections 3 to 5; architecture, "Verification", row "model"):

1. The 27 C trim: the product's trim in transistors at 27 C and 1.2 V, exactly as the trim
   bench does it (benches/trim_bench.py, Bench.trim27: one ngspice process); the log must
   show that ngspice ran at 27 C, at the hot corners too → os_code, ft_code.
2. Block runs at the corner (plain decks in benches/model/, the corner's header and cells),
   each block fed by the real lufsd_bias at the test conditions (1.00 uA with 10 MOhm and
   1 pF into IBIAS, EN high) and every block on the integrator nodes, whose common mode the
   integrator's own CM loop holds at the loop's V_CMI (decks below). Two parameter sets,
   saved as JSON in the run folder: params_mid.json (OS 32, FT 8) and params_trim.json (the
   27 C trim's codes). The model's parameters come from these block runs only: nothing is
   fitted to the loop's duty. The offsets at the nodes besides the V-I's (vi_poly[0]) and
   the offset DAC's, the sinks' differential current and the fbdac's up/down difference
   (which acts as (I_fb,N − I_fb,P)/2 in both states), go into i_os with the offset DAC's.
   The V-I's curve is fitted over ±250 mV (full scale; the tone reaches 125 mV) by a
   polynomial of degree 5 (residual a few pA at tt; degree 7 gave 1.5 pA, 3 gave 22 pA); a
   residual over 0.05 nA (5e-5 of duty) fails the fit. The leak is the straight line through
   the ±30 mV sweep of Vd, the mean of the fbdac's two states (residual at most 0.05 nA). The
   noise is each block's spectrum referred to the input with this corner's G, summed over
   20 Hz – 10 kHz and fitted as white plus 1/f (least squares on the relative error, largest
   relative residual 0.05); rppd's current noise at 10 kHz must lie within 0.8–1.5 of 4kT/R.
3. The model at mid codes, noiseless, at the five DC inputs (−200 to +200 mV), over 40 whole
   periods → duty_model_..., freq_model_..._mhz.
4. The transistor loop at the same five inputs, mid codes, vcm 0.75 V, run exactly as the dc
   bench runs it (benches/loop_bench.py, `dc_run`: one paused transient, each input's
   window 10 whole periods, doc/benches.md) in this bench's own folder → duty_tr_...,
   freq_tr_..._mhz; duty_err, the largest |model − transistor| duty (row model_match).
5. At the trim codes, the specification's tone: sndr_db with noise (seed 1; an estimate, its
   noise from .noise), sndr_noiseless_db, thd_db, noise_db, noise_uv; and the same tone and
   noise record through the 100 MHz read-out: sndr_readout_db (project row sndr_readout,
   stretch in release 0.4), readout_noise_db, and beside it the formula's readout_rms_duty
   (sqrt(f / (3 fs²) · 10 kHz) at the record's mean frequency) and readout_formula_db.

Figures of this bench at commit 261f7e7 (`signoff sim signoff/lufsd.toml model --corner C
-j 1`, one corner at a time):

| corner | sndr_db | sndr_readout_db | readout_formula_db | duty_err | dc deck | cpu_s |
|---|---|---|---|---|---|---|
| tt | 62.67 | 50.38 | −50.24 | 0.000172 | attempt 2 of 3 | 337 |
| ss_hot | 61.72 | 48.71 | −48.90 | 0.000168 | attempt 1 | 341 |
| ss_cold | 62.59 | 49.68 | −49.64 | 0.000106 | attempt 1 | 383 |
| ff_hot | 62.09 | 50.37 | −50.29 | 0.000237 | attempt 2 of 3 | 477 |
| ff_cold | 62.90 | 51.57 | −51.13 | 0.000266 | attempt 1 | 348 |

The dc deck's first attempt stops with "timestep too small" at node ibias at tt (at 31 us,
with the deck's own windows too) and at ff_hot; its rerun at a 4.5 ns step passes.

It prints `name = number` figures and one `simulated:` line; it exits non-zero on any
ngspice error, failed measure, operating point solved by ngspice's transient fallback, fit
whose residual is too large, or model error. cpu_s is the ngspice CPU time of the whole run.

### Planted fault

The [[fault]] `vi_degeneration_rhigh` (tests/faults/vi_degeneration_rhigh.patch) draws the
V-I's degeneration resistor R_S in rhigh, the kit's high-resistance poly, instead of rppd at
the same size: about five times the resistance. It is a slip the model's figures show: G
falls about four times, the -6 dBFS tone swings the duty about a quarter as far, and the
input-referred noise rises about four times, so `sndr` (56 dB) fails; the loop's full scale
grows about four times, so `full_scale` (245-255 mV at tt) fails too. CI catches it on
`full_scale`, the shortest bench that shows it: signoff reruns that row alone, the dc bench
at tt at both common modes, where `sndr` would rerun the whole model bench at five corners
(review of release 0.4, H4). The second entry, `vi_degeneration_rhigh_sndr`, holds the same
patch to `sndr` and runs with `signoff run --release`.

With the patch applied to a scratch copy of commit bf8ba9a's tree, `signoff sim
signoff/lufsd.toml dc --corner tt` gives a full scale of 1059.2 mV (vcm 0.70 V) and
1080.8 mV (vcm 0.80 V). The model bench's figures with the patch, each corner run the same
way on a scratch copy of commit 7946bb9's tree (release 0.4; the bench's figures are the
same at 261f7e7):

| corner | sndr_db with the fault | without (261f7e7) | G with the fault (uS) | noise_uv with the fault |
|---|---|---|---|---|
| tt | 50.82 | 62.67 | 0.440 | 282 |
| ss_hot | 50.10 | 61.72 | 0.403 | 302 |
| ss_cold | 49.35 | 62.59 | 0.361 | 337 |
| ff_hot | 53.42 | 62.09 | 0.612 | 205 |
| ff_cold | 52.43 | 62.90 | 0.538 | 234 |

Rejected candidates, each run the same way: the N half's mirror degeneration four or two
times long (the halves' symmetry broken, HD3 −48 dB at ss_cold in the vi block bench) made
the model bench fail rather than give a figure (the V-I fit's residual 0.45 and 0.08 nA at
ss_hot, over its 0.05 nA; "timestep too small" in currents.sp's .dc at ss_cold, node ibias);
half the tail current (two tail units of four, or three of the six PBE units feeding the tail
diode) gave HD3 −56.5 dB at tt in the vi block bench, too near 56 dB to be a clear catch, and
the 27 C trim at ss_hot then met a frequency falling with FT (ratio 0.98 a code).

### The decks (`benches/model/`)

`nodes.inc` is the fixture the static decks include: every block of the macro on the
integrator nodes INTP and INTN, at the specification's test conditions (section 3), EN high,
each block's current into the nodes read by its own ammeter `VMxy BLOCK_PORT NODE 0`
(i(VMxy) is the current from the block into the node; the fbdac's and the sinks' are
negative). The deck sets `.param vcm` (input common mode), `os` (OS code, through VOSC) and
`q` (the fbdac's state: 1 = Q high, I_fb out of INTP; 0 = QB high, out of INTN); vdd comes
from the corner. The bias source's 10 MOhm takes V(IBIAS)/10 MOhm of the 1.00 uA, so I_fb and
the unit currents are the loop's. The integrator's start-up hold is released at DC.

`currents.sp`, the static currents into the nodes: the real lufsd_bias, the integrator's own
CM loop holding the nodes' common mode at V_CMI, V(INTP) − V(INTN) held by VSET. Fresh
operating points (no figure of a latch: the comparator is not in this deck, its inputs are
gates). Its steps:
1. q = 1, vd = 0, Vd = 0: V_CMI, V(IBIAS), I_fb out of INTP, each block's differential
   current (the V-I's offset, the sinks', the offset DAC's at code os).
2. q = 0: I_fb out of INTN (the two states' mean is the model's i_fb, their difference an
   offset current).
3. q = 1: the V-I's I_d(vd), vd swept −300..+300 mV in 5 mV steps, written from 0 outwards
   in two files (mb_vi_up.txt, mb_vi_dn.txt).
4. Each state: Vd swept −30..+30 mV (the loop's triangle is ±eps_eff, about 50 mV peak):
   each block's differential current against Vd (mb_leak_q{0,1}_{up,dn}.txt); the slope is
   the nodes' differential conductance (the model's g_leak).
5. q = 1, the offset DAC at code ostrim (the 27 C trim's): its differential current.
A point ngspice solved by its transient fallback fails the bench.

`cap.sp`, the integrating capacitance of each node with the static blocks attached (AC):
every block but the comparator on the nodes (the integrator's cap_cmim, the V-I's mirror
outputs, the sinks, the fbdac's switch and the offset DAC's cascodes, with their junctions
and overlaps). An AC current of 0.5 A into INTP and 0.5 A out of INTN (I_d = 1 A) gives the
nodes' differential admittance Y = I_d / Vd = g + jωC: C is the model's c_f (each node's
capacitance to VSS with what couples across) less the comparator's input, which `cmp.sp`
measures in a transient (an operating point of the latch fell back to a transient and
failed at tt; design notes). Both states of the fbdac (its on switch ties its tail node to
one node); read at 100 kHz and 1 MHz (the limit cycle runs at 0.36 to 1.2 MHz).

`noise.sp`, each block's noise as a differential current at the nodes: every block but the
comparator, the nodes held at AC ground by 1 F each (open at DC, so the integrator's CM loop
still sets the common mode); each block's ammeter pair then reads its short-circuit noise
current, I(into INTP) − I(into INTN), made a voltage of 1 V per A by a CCVS pair. One
`.noise` a block (10 Hz – 10 kHz, 20 points a decade, so that 10 kHz is a point; the bench
integrates from 20 Hz; no KLU, which breaks .noise):
- vi: the V-I with its 1 kOhm input resistors and the bias lines' noise on its tails;
- int: the integrator's CM sinks (the CM loop's own noise is common mode and cancels);
- fb: the feedback DAC with Q high: its sink's noise all goes to INTP (steered by ±1, the
  white part is the same in both states; the flicker part is chopped by the steering at the
  limit cycle, so this is its upper bound);
- os: the offset DAC at code os;
and the check that rppd makes noise in `.noise` (kit notes): one rppd of the V-I's R_S size
(0.5 um × 730 um) with 0.1 V across it, its short-circuit noise current against 4kT/R. Each
spectrum goes to mb_noise_NAME.txt.

`cmp.sp`, the comparator's thresholds, delays to the fbdac's switching, DAC-to-OUT skew and
input capacitance: the comparator and its frequency DAC at code ftc, at the loop's V_CMI
(vcmi, from currents.sp at this corner) and the loop's slope K = I_fb / c_f (slope, V/s,
from currents.sp and cap.sp); the bench writes those parameters behind the body. Each copy
has its own lufsd_bias fed as the test conditions say, so its I_H, tail and I_fb are the
loop's. Maximum step 5 ns.
1. Open loop: the differential input vd1 (common mode vcmi, ideal sources through ammeters)
   is a slow triangle ±70 mV at 1e4 V/s (0–29 us): the thresholds eps_hi, eps_lo where OUT
   crosses VDD/2 (a 30 ns delay moves them 0.3 mV); then a ±120 mV triangle at the loop's
   slope: td_rise, td_fall from vd1's crossing of the threshold to the crossing of the real
   fbdac's two branch currents (its drains held at vcmi). On the fast ramps, away from a
   decision, the comparator's differential input charge over the input's change is its
   input capacitance (it adds to the nodes' c_f).
2. Mini loop at zero input: 2 × cnode (the other blocks' part of c_f, from cap.sp) on the
   comparator's inputs, the real fbdac sinking I_fb out of INTP (Q high) or INTN, an ideal
   CM loop at vcmi putting I_fb/2 (ifbh) + 20 uS × CM error into each node: the skew
   delta = (OUT rise − fbdac switching) − (OUT fall − fbdac switching), averaged over two
   periods after 0.8 us, and the mini loop's frequency (clamped again from 5 us), a check of
   eps, t_d and c_f.
The fbdac's branch-current difference is read through a 1 ns RC (as benches/blocks/cmp.sp:
the ammeters' currents ring from one step to the next under trapezoidal integration); the
filter delays both edges alike, so the skew holds; for t_d its delay is taken off.

## The trim procedure (`lufsd/trim.py`)

The procedure a tester runs at 27 C and 1.2 V, zero input (architecture, "Product code" and
"Error budgets"; design reviews R1 and F2). Each measurement is the duty and frequency of
OUT at codes (OS, FT), over at least 10 whole periods, taken once the macro has settled
(10 us after EN; after a change of codes, one whole period after it). The procedure asks for
one measurement at a time and decides from all the measurements made so far, in any order:

1. Mid codes first: OS = 32, FT = 8.
2. FT first. FT is geometric, f(FT) = f(8) r^(FT − 8), r = 1.055 nominally (measured, by a
   least-squares fit of ln f on FT, from the records where their FT codes are MIN_FT_SPAN (2)
   or more apart). The code predicted from the measurement nearest the target frequency is
   measured next, with the OS code predicted from the duty nearest 0.5, until the prediction
   is a measured FT code or MAX_FT_CODES (3) codes have been measured. The final FT is the
   measured one nearest the target (TARGET_HZ, 1.05 MHz: the middle of 0.7–1.3 MHz after
   drift).
3. Then OS, at the final FT only: FT moves the duty by a few 1e-4 a code (the loop's
   equivalent skew times f), as much as an OS code does, so a step is never taken across FT
   codes. Each OS code adds 1 nA to I_d and moves the duty by s = 1 nA / (2 I_fb) = 0.001
   nominally; s is taken from two measurements at the final FT where there are two far
   enough apart for the measurement noise (below). From the measurement nearest 0.5, the
   predicted code is measured next; where the predicted residual is UNCERTAIN (0.3) of a
   step or more (the step spreads 0.35–0.7 mV against 0.5 mV over the corners, more at a
   carry, so the neighbour may be the better code), counting two sigmas of the noise, the
   neighbouring code toward 0.5 is measured. The search ends when the best measurement has a
   measured neighbour on the other side of 0.5, or the prediction is its own code with a
   certain residual, or is measured already, or the end of the range or MAX_MEASUREMENTS
   (7) is reached.
4. The codes returned are those of the measurement nearest duty 0.5 at the final FT: no code
   whose measured duty is farther from 0.5 than another's at that FT is returned.

A die typically takes 2 to 4 measurements. Codes stay in their ranges (OS 0..63, FT 0..15);
a code held at its range's end is reported (`clamped`). Bad tester data raise `TrimError`
and give no codes: a field that is not a number, codes that are not whole or out of range, a
duty outside (0, 1), a frequency that is not positive or lies far outside what the macro can
do (FREQ_BOUNDS_HZ, 0.25–4 MHz: f(8) is 0.89–1.17 MHz over the process corners and
0.92–1.20 MHz over the tt mismatch samples in release 0.2's trim bench, and the 16 FT codes
span 0.64–1.47 of f(8), so 0.57–1.76 MHz; a reading about twice outside that is a wrong
channel, a counter overflow or a stalled loop), the same codes measured twice, a duty that
moved the wrong way with OS (it rises with OS), a frequency that moved the wrong way with FT
(it rises with FT), or a step (outside 0.25–4 of nominal) or ratio (outside 1.01–1.15) no
DAC gives.

### Measurement noise (review of release 0.3, G4)

Tell the procedure the rms duty noise of one measurement (`noise=` of `next_step` and
`search`; `--periods N` on the command line). `window_noise(N, f, clock_hz,
samples_per_clock)` gives it for a window of N whole periods: the loop's own noise,
LOOP_DUTY_NOISE_10 = 2.2e-4 rms over 10 periods (the model at tt on release 0.3's CI
parameters, seed 3: 2.17e-4 over 10 periods, 7.0e-5 over 100, 1.3e-5 over 1,000; an
estimate, its noise from .noise), averaging as white noise, and, with a counting clock, the
count's quantisation f / (fs · sqrt(6 N)). With the 100 MHz demodulator: 1.4e-4 rms over
1,000 periods, 1.4e-3 over 10 (more than an OS code); 2.2e-4 over 10 periods of exact edge
times. With a noise given, the procedure

- takes a measured OS step only from records at least `step_span_min(noise)` codes apart
  (so that the step's noise, sqrt(2) noise / span, is at most STEP_NOISE_MAX = 0.1 of a
  nominal step: 2 codes at 1.4e-4, 5 at 3e-4), else the nominal step, and holds a measured
  step inside the bounds;
- calls a step bad data (wrong way, or outside the bounds) only beyond NOISE_SIGMAS = 4
  sigmas of its noise;
- measures the neighbouring code unless the residual plus two sigmas is under UNCERTAIN;
- states the noise in its answer (`Step.duty_noise`, `duty_noise = ...` on the command
  line; `Step.step_span`, the codes between the records the step came from, 0 for the
  nominal step).

With no noise given (the default, and the trim bench's noiseless transients read over 10
periods of exact edge times) the procedure is release 0.3's.

`tests/test_trim.py::test_noisy_dies_keep_their_codes` feeds 1,000 synthetic dies (seeded;
realistic: OS step 0.45–0.55 mV, FT ratio 1.05–1.06; harsh: step 0.35–0.7 mV, ratio
1.05–1.065; both with 5 % unit spread, ±40 % at the carries, gain 1.8–2.3 per volt, FT skew
±4e-4 a code, f(8) 0.76–1.4 MHz) Gaussian duty noise and 1e-3 relative frequency noise. No
die loses its codes at any noise. It prints the share that ends within ±1 mV of zero offset
(FT's duty shift included), a listed figure and no bar (`python3 -m pytest -s
tests/test_trim.py -k noisy`, this branch):

| window | duty noise (rms) | realistic: within ±1 mV | harsh: within ±1 mV | lost if taken as exact (realistic / harsh) |
|---|---|---|---|---|
| exact records | 0 | 100.0 % | 100.0 % | 0 / 0 |
| 10 periods, exact edges | 2.2e-4 | 100.0 % | 100.0 % | 3 / 13 |
| 10 periods, 100 MHz count | 1.37e-3 | 90.0 % | 86.2 % | 318 / 345 |
| 1,000 periods, 100 MHz count | 1.37e-4 | 100.0 % | 100.0 % | 0 / 1 |
| review's level 3e-4 | 3e-4 | 99.9 % | 100.0 % | 20 / 36 |
| review's level 1e-3 | 1e-3 | 96.4 % | 93.2 % | 222 / 235 |

The last column is release 0.3's procedure on the same noisy records (a TrimError, no
codes). Keep the 1,000-period windows counted at 100 MHz: 10 counted periods cost one die in
ten its ±1 mV.

### Command line

    python3 -m lufsd.trim [--periods N [--clock-mhz F]] DUTY FREQ_HZ [OS FT DUTY FREQ_HZ ...]
    python3 -m lufsd.trim [--periods N [--clock-mhz F]] --records FILE   (lines: OS FT DUTY FREQ_HZ)

The first pair is measured at mid codes (OS 32, FT 8), the records after it at their codes;
with no record it names the mid codes. It prints `os = N`, `ft = N`, `status = measure`
(measure there and run again with every record) or `status = trimmed`, and `duty_noise`.
`--clock-mhz` is the counting clock (100, the demodulator's; 0: exact edge times). A value
may be negative (bad data that gets its own error); errors go to stderr with exit status 1
and no codes.
