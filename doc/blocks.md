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

| figure | budget | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| epsilon at FT = 8, mV (eps_mv) | 40 +-15 % at tt | 42.1 | 66.3 | 46.3 | 38.1 | no figure |
| threshold asymmetry, mV (eps_asym_mv) | | -0.014 | -0.034 | -0.010 | -0.008 | no figure |
| delay at the loop's slope, ns (td_ns) | <= 50 | 47.3 | 54.1 | 49.0 | 44.9 | no figure |
| DAC-to-OUT skew delta, ns (skew_ns) | <= 1 | -0.01 | -0.01 | -0.01 | -0.01 | no figure |
| static current, uA (i_static_ua) | <= 2.0 with ftdac | 1.27 | 1.14 | 1.14 | 1.35 | no figure |

At ff_cold the bench's transient stopped with ngspice's "timestep too small" (the block
bench is a plain deck, run once; the loop benches rerun such stops, doc/design-notes.md):
no figure there this run. The frequency DAC at tt, from the bench's mini loop (ideal
integrator, K = 2e5 V/s): 0.762 MHz at code 0, 0.973 at code 8, 1.307 at code 15;
monotonic; steps 2.5 to 4.9 % (fstep_min_pct, fstep_max_pct; budget <= 6 %); span 0.78 to
1.34 of code 8 (fspan_lo, fspan_hi; budget 0.65 to 1.45: open). Supply current at 1 MHz
toggling 1.20 uA, of it -0.07 uA dynamic (i_dyn_ua: no crowbar beyond the static current).
Code 0 at the other corners: 0.528 MHz (ss_hot), 0.714 (ss_cold), 0.834 (ff_hot).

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
