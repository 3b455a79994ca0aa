# lufsd block figures

What each block bench printed for the circuits of this release, against the
architecture's budget (lufsd architecture, "Blocks and budgets"). Every figure here comes
from `signoff sim signoff/lufsd.toml BENCH --corner C` (with `--at vcm=V` where named), run
once for each corner on 2026-12-22 on the netlists of commit cc7e403; `make blocks
CORNER=C` runs the same benches. Figures at corners other than tt are recorded, not yet
chased (release 0.2 closes the corners). The block benches hold no row of the
specification; the rows are the loop's, in the README.

## V-I converter (bench vi)

| figure | budget | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| G at vd = 0, uS (g_us) | 2.0 +-10 % | 1.999 | 1.699 | 1.884 | 2.011 | 2.251 |
| CM current into each output, uA (icm_p_ua = icm_n_ua) | stated | 0.681 | 0.665 | 0.659 | 0.702 | 0.701 |
| HD3 at -6 dBFS, dB (hd3_db) | <= -66 | -68.3 | -69.3 | -69.4 | -66.9 | -66.9 |
| input-referred noise 20 Hz-10 kHz, uV rms (noise_uv) | <= 50 | 50.1 | 59.1 | 51.0 | 52.6 | 45.2 |
| output resistance, MOhm (rout_mohm) | >= 20 | 155 | 124 | 118 | 154 | 162 |
| supply current, uA (i_vdd_ua) | <= 3.0 | 7.11 | 6.95 | 6.92 | 7.26 | 7.28 |

Headroom at ss_cold (design review R7): with `--at vcm=0.8` the smallest input-device Vds
at vd = +200 mV (+100 mV a side) is 0.176 V (vds_in_min_v; the headroom table asks
0.1 V, linearity wants about 0.17 V) and HD3 -68.4 dB; with `--at vcm=0.7` the smallest
tail Vds is 0.240 V (vds_tail_min_v; asked 0.12 V). Offset sigma with `--samples 10` at tt:
2.09 mV (the start-up helper's run of these netlists; budget 3.0 mV with the tails). The
loop's own mismatch run (trim bench, 30 samples) gives 3.39 mV for the whole macro.

Over budget: supply current (7.1 uA against 3.0: I0 = 1.3 uA for HD3, and the tail line's
2.8 uA feed for start-up; doc/design-notes.md), noise at ss_hot (59 uV), G at ss_hot and
ff_cold (rppd's corners and 2/gm).

## Integrator and CM loop (bench int)

| figure | budget | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| V_CMI, V (v_cmi) | 0.55-0.65 | 0.585 | 0.689 | 0.634 | 0.573 | 0.515 |
| V(IBIAS), V (v_ibias_v) | | 0.586 | 0.678 | 0.630 | 0.565 | 0.521 |
| CM loop phase margin, deg (pm_deg) | >= 60 | 78.6 | 79.9 | 79.3 | 78.6 | 77.4 |
| CM loop unity gain, kHz (f_unity_khz) | | 138 | 99 | 138 | 116 | 166 |
| sink current, uA (isink_ua) | | 0.414 | 0.414 | 0.414 | 0.413 | 0.414 |
| sinks' noise, uV rms input-referred (noise_uv) | int + DACs <= 30 | 13.2 | 12.6 | 12.5 | 14.2 | 13.8 |
| supply current, uA (i_vdd_ua) | <= 1.0 | 0.745 | 0.746 | 0.735 | 0.817 | 0.751 |
| supply current during the start-up hold, uA (i_vdd_hold_ua) | | 9.1 | 7.1 | 8.3 | 9.8 | 10.5 |
| hold window, us (hold_us) | | 1.46 | 1.48 | 1.52 | 1.48 | 1.40 |
| EN low, nA (i_vdd_off_na) | leakage | 0.43 | 1.96 | 0.05 | 30.5 | 1.24 |

V_CMI follows V(IBIAS), which leaves 0.55-0.65 V at ss_hot and ff_cold. The phase margin is
the return ratio of the two sinks' transconductance (the bench says how). The noise
budget's fbdac and osdac parts are not yet in this bench's figure.

## Comparator with frequency DAC (bench cmp)

Release 0.2 (design review of release 0.1, F1 and F4): thresholds at +-n*I_H*R (doc/interfaces.md),
the frequency DAC a PMOS current divider from 0.72 of a PBE unit, the bench at each corner's V_CMI
(two NMOS units on the 1.00 uA, as lufsd_bias's master diode) with the real lufsd_fbdac in its
mini loop (2.5 pF a node, K as in the loop). Figures of `signoff sim signoff/lufsd.toml cmp
--corner C --samples 0`, run one corner at a time on 2026-12-22 by the helper who finished the
frequency DAC (netlists of commit 5a5e30a; schematic comparator, extracted fbdac). "-": that
measure gave no value in that run (the later runs below have it).

| figure | budget | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| V_CMI, V (vcmi_v) | | 0.586 | 0.678 | 0.630 | 0.565 | 0.521 |
| epsilon at FT = 8, mV (eps_mv) | 40 +-15 % at tt | 40.49 | 45.60 | 43.40 | 38.42 | 36.89 |
| threshold asymmetry, mV (eps_asym_mv) | | 3.63 | 3.71 | 2.13 | 5.79 | 3.73 |
| delay at the loop's slope, rise / fall, ns | <= 50 | 21.5 / 24.0 | - / 24.6 | 21.3 / 22.8 | 22.0 / 25.8 | 21.8 / 26.5 |
| f at FT 0, 8, 15, MHz (mini loop) | | 0.709, 1.108, 1.625 | 0.632, 0.988, 1.456 | 0.664, 1.039, 1.531 | 0.742, -, 1.675 | 0.768, 1.192, 1.741 |
| largest / smallest FT step, % | <= 6 | 5.96 / 5.42 | 5.89 / 5.58 | 5.94 / 5.58 | 5.83 / 5.24 | 5.89 / 5.29 |
| span f(0)/f(8), f(15)/f(8) | 0.65, 1.45 | 0.640, 1.467 | 0.640, 1.473 | 0.639, 1.474 | 0.644, 1.455 | 0.644, 1.461 |
| ftdac output device's least Vds over a cycle, V | saturated | 0.395 | 0.197 | 0.209 | 0.547 | 0.591 |
| DAC-to-OUT skew delta, ns (skew_ns) | <= 1 | -0.005 | 0.007 | -0.120 | 0.038 | -0.448 |
| supply at FT 8 oscillating / held / crowbar, uA | <= 2.0 with ftdac; crowbar <= 1 | 1.587 / 1.493 / 0.094 | 1.517 / 1.513 / 0.003 | 1.419 / 1.444 / -0.026 | 2.091 / 1.591 / 0.500 | 1.827 / 1.500 / 0.328 |
| EN low, nA (i_off_na) | leakage | 1.12 | 2.55 | 0.15 | 53.1 | 4.34 |

The map is monotonic at every corner; every corner's run went through at its first attempt
(the bench runs through benches/run_deck.py with the rerun rule). The crowbar figure is the
same copy at FT 8 oscillating and then clamped; it resolves to about +-0.03 uA (ss_cold reads
-0.026). Over budget: comparator + ftdac 2.09 uA at ff_hot (signoff/pending, budget.cmp.supply).

Schematic against drawn (`signoff sim signoff/lufsd.toml cmp --corner tt --samples 0`, with and
without `--schematic`, commit 1ea9762): epsilon 40.50 / 40.85 mV, t_d 22.0 / 27.2 ns, delta
-0.026 / +0.042 ns, mini-loop f at FT 8 1.105 / 1.073 MHz, steps 5.29-5.98 / 5.04-5.92 %, span
0.641-1.471 / 0.645-1.456, least ftdac Vds 0.395 / 0.395 V, supply 1.588 / 1.560 uA.

Mismatch (30 tt samples, the bench's short mode, ngspice run by hand on signoff's sample
headers by that helper; sample 1 reproduced signoff's own tt_sample_1): epsilon 38.53 to
41.73 mV (mean 40.47, sigma 0.90); f at FT 8 1.074 to 1.154 MHz (sigma 0.021); comparator
offset sigma 11 mV (-22 to +27 mV: it moves both thresholds, so the frequency, not the duty);
least ftdac Vds 0.381 V. In CI the project row cmp_eps_mismatch runs the 30 samples.

## Bias (bench bias)

| figure | budget | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| V(IBIAS) with EN low, V (vibias_off_v) | below VDD (R4) | 0.574 | 0.660 | 0.619 | 0.548 | 0.512 |
| VDD current with EN low, nA (ivdd_off_na) | leakage | 1.75 | 2.79 | 0.22 | 66.9 | 7.13 |
| VDD current running, uA (ivdd_on_ua) | <= 2.0 | 0.963 | 0.931 | 0.931 | 1.189 | 1.039 |
| NBE within 2 mV after EN, us (tsettle_nbe_us) | <= 2 | 0.53 | 0.78 | 0.50 | 0.98 | 0.55 |
| PBE within 2 mV after EN, us (tsettle_pbe_us) | <= 2 | 0.56 | 0.85 | 0.65 | 0.85 | 0.48 |
| one-shot length, us (bst_us) | <= 1.5 | 0.44 | 0.78 | 0.50 | 0.51 | 0.32 |
| IBIAS disturbance at EN, mV (ibias_dev_mv) | | 3.2 | 3.5 | 2.6 | 7.7 | 4.9 |
| NMOS unit current, uA (iunit_n_ua) | 0.5 (0.47 with the 10 MOhm) | 0.472 | 0.465 | 0.468 | 0.468 | 0.477 |
| PMOS unit current, uA (iunit_p_ua) | 0.5 | 0.475 | 0.461 | 0.463 | 0.477 | 0.487 |

## Offset DAC (bench osdac)

| figure | budget | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| smallest step, nA (step_min_na) | 0.7-1.4 | 0.942 | 0.938 | -19.0 | 0.944 | 0.935 |
| largest step, nA (step_max_na) | 0.7-1.4 | 1.072 | 1.120 | 20.9 | 1.507 | 1.203 |
| DNL, LSB (dnl_max_lsb) | <= 0.5 | 0.12 | 0.18 | 22.0 | 0.47 | 0.23 |
| code 32, nA (zero_na) | +-0.5 | 0.063 | 0.091 | 0.043 | 0.243 | 0.116 |
| monotonic | yes | 1 | 1 | 0 | 1 | 1 |
| supply current, uA (i_vdd_ua) | <= 0.3 | 0.254 | 0.251 | 0.254 | 0.323 | 0.259 |

At ss_cold the sweep's codes 8 and 25 came out 16-20 nA low, after ngspice needed gmin
stepping there; whether the circuit (a steering switch with little overdrive at the
highest thresholds) or the operating point is at fault is not settled: open, with the
ff_hot step (1.51 nA) and current (0.32 uA).

## Feedback DAC (bench fbdac)

| figure | budget | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| I_fb out of INTP, uA (ifb_p_ua) | 0.5 | 0.500 | 0.497 | 0.497 | 0.501 | 0.503 |
| I_fb out of INTN, uA (ifb_n_ua) | equal | 0.500 | 0.497 | 0.497 | 0.501 | 0.503 |
| glitch an edge, fC (glitch_fc) | <= 2 | 0.11 | 0.13 | 0.18 | 0.57 | 0.43 |

One sink serves both nodes, and the bench holds both at 0.60 V, so the two currents are
equal by construction there (ifb_mismatch_pct = 0).
