# lufsd block figures

What each block bench printed, against the architecture's budget (lufsd architecture,
"Blocks and budgets"). Every figure here comes from `signoff sim signoff/lufsd.toml BENCH
--corner C` (with `--at vcm=V` where named), run one corner at a time on 2026-12-22; each
section names the netlists it ran. `make blocks CORNER=C` runs the same benches. Release 0.2
changed the V-I (R_S, F5), the comparator and frequency DAC (F1), the offset DAC (F2) and the
integrator's park output (F3); the bias and integrator figures are release 0.1's (netlists
of commit cc7e403), which release 0.2 left unchanged but for HLD (the int bench at tt gave
the same figures after it). The block benches hold no row of the specification, except the
project rows cmp_eps_mismatch and osdac_dnl_mismatch on their samples; the rows are in the
README.

## V-I converter (bench vi)

| figure | budget | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| G at vd = 0, uS (g_us) | full scale I_fb/G: 250 mV at tt, >= 220 mV | 1.906 | 1.623 | 1.794 | 1.924 | 2.146 |
| CM current into each output, uA (icm_p_ua = icm_n_ua) | stated | 0.681 | 0.665 | 0.659 | 0.702 | 0.701 |
| HD3 at -6 dBFS, dB (hd3_db) | <= -66 | -69.5 | -70.5 | -70.6 | -68.1 | -68.1 |
| input-referred noise 20 Hz-10 kHz, uV rms (noise_uv) | <= 50 | 52.5 | 61.8 | 53.5 | 55.0 | 47.4 |
| output resistance, MOhm (rout_mohm) | >= 20 | 155 | 124 | 118 | 154 | 162 |
| supply current, uA (i_vdd_ua) | <= 3.0 | 7.11 | 6.95 | 6.92 | 7.26 | 7.28 |

Release 0.2 figures (R_S 1460 squares, commit f9b5bcc). In the loop (dc bench, both drawn
cells extracted): duty gain 1.997 per volt at tt (full scale 250.4 mV), 2.235 at ff_cold
(223.7 mV), 1.718 at ss_hot (291 mV).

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
| CM loop phase margin, deg (pm_deg, double injection; locked row cm_phase_margin) | >= 60 | 77.8 | 79.1 | 78.6 | 77.8 | 76.6 |
| CM loop unity gain, kHz (f_unity_khz, double injection) | | 135 | 97 | 136 | 113 | 162 |
| the sinks' return ratio, deg (pm_gm_deg, release 0.3's figure) | | 78.6 | 79.9 | 79.3 | 78.6 | 77.4 |
| sink current, uA (isink_ua) | | 0.414 | 0.414 | 0.414 | 0.413 | 0.414 |
| sinks' noise, uV rms input-referred (noise_uv) | int + DACs <= 30 | 13.2 | 12.6 | 12.5 | 14.2 | 13.8 |
| supply current, uA (i_vdd_ua) | <= 1.0 | 0.745 | 0.746 | 0.735 | 0.817 | 0.751 |
| supply current during the start-up hold, uA (i_vdd_hold_ua) | | 9.1 | 7.1 | 8.3 | 9.8 | 10.5 |
| hold window, us (hold_us) | | 1.46 | 1.48 | 1.52 | 1.48 | 1.40 |
| EN low, nA (i_vdd_off_na) | leakage | 0.43 | 1.96 | 0.05 | 30.5 | 1.24 |

V_CMI follows V(IBIAS), which leaves 0.55-0.65 V at ss_hot and ff_cold. The phase margin
(release 0.4) is measured with a standard probe: Middlebrook's double injection at a 0 V /
0 A probe the bench inserts in its copy of the netlist on the CM feedback line (Z to the
sinks' gates; benches/blocks/int_probe.py, doc/circuits.md),
voltage then current, combined as T = (Tv Ti - 1)/(Tv + Ti + 2), so that every pole of the loop
counts and no DC path is broken. It reads 0.7-0.8 deg below the sinks' return ratio of
release 0.3, which left out the diode node Z's pole; both are printed for this release. Run:
`signoff sim signoff/lufsd.toml int --corner C` at commit cc3b366, the probe then in the
block's netlist (the same figures to the printed digits as with the bench's probe at tt; the
other rows of this table are release 0.3's and unchanged to the printed digits). The noise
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
-0.026). Release 0.3 was over budget at ff_hot (2.09 uA); with the release 0.4 comparator layout and
solver options the cmp bench reads 1.960 uA there (held 1.589, crowbar 0.371; `signoff sim
signoff/lufsd.toml cmp --corner ff_hot --samples 0` at commit 30d3cdb), within the 2.0 uA, and
the pending row is removed; the other corners of this table were not run again.

Release 0.4.1 (drawn comparator extracted, `chgtol=1e-17`; `signoff sim signoff/lufsd.toml cmp
--samples 0 -j 3` at commit aa35589, 2026-12-23, every corner at its first attempt), tt /
ss_hot / ss_cold / ff_hot / ff_cold: epsilon 40.87 / 45.96 / 43.84 / 38.78 / 37.61 mV; t_d
27.7 / 29.7 / 26.9 / 30.1 / 28.2 ns; f at FT 8 1.070 / 0.958 / 1.007 / 1.108 / 1.150 MHz; steps
5.47-5.83 / 5.49-5.85 / 5.52-5.87 / 5.29-5.68 / 5.39-5.78 %; span 0.645-1.455 / 0.644-1.458 /
0.643-1.460 / 0.649-1.441 / 0.648-1.447 (the upper end under 1.45 at ff_hot and ff_cold:
signoff/pending, budget.ftdac.span); delta -0.009 / +0.010 / +0.004 / +0.033 / -0.049 ns;
supply at FT 8 oscillating 1.567 / 1.501 / 1.400 / 1.990 / 1.777 uA (crowbar at most 0.40 uA,
ff_hot): within the 2.0 uA at every corner; least ftdac Vds 0.199 V (ss_hot). The same bench
with release 0.4's options on the same netlists (commit bf8ba9a) read steps up to 6.14 % and
delta -0.086 to +0.091 ns: the default chgtol read the frequencies and edges less accurately
(doc/benches.md, "Solver options").

Schematic against drawn (`signoff sim signoff/lufsd.toml cmp --corner tt --samples 0`, with and
without `--schematic`, commit 1ea9762): epsilon 40.50 / 40.85 mV, t_d 22.0 / 27.2 ns, delta
-0.026 / +0.042 ns, mini-loop f at FT 8 1.105 / 1.073 MHz, steps 5.29-5.98 / 5.04-5.92 %, span
0.641-1.471 / 0.645-1.456, least ftdac Vds 0.395 / 0.395 V, supply 1.588 / 1.560 uA.

Mismatch (30 tt samples, the bench's short mode, ngspice run by hand on signoff's sample
headers by that helper; sample 1 reproduced signoff's own tt_sample_1): epsilon 38.53 to
41.73 mV (mean 40.47, sigma 0.90); f at FT 8 1.074 to 1.154 MHz (sigma 0.021); comparator
offset sigma 11 mV (-22 to +27 mV: it moves both thresholds, so the frequency, not the duty);
least ftdac Vds 0.381 V. In CI the project row cmp_eps_mismatch runs the 30 samples in the
bench's short mode, with the drawn comparator extracted; the CI run of commit 6ab63e2 gave
epsilon 39.12-42.05 mV, f at FT 8 1.027-1.103 MHz and the least ftdac Vds at FT 8 0.358 V.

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

Release 0.2 (F2): composite ladder of 0.6u x 16u units, a fresh operating point a code
(benches/blocks/osdac.py refuses a point ngspice solved by its transient fallback; none fell
back). Figures of the helper's runs on 2026-12-22 (netlist of commit d70fd02; tt and ff_hot
rerun after the code inverters' change); steps in mV at 2 uS: 0.45-0.71 mV.

| figure | budget | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| LSB, nA | 1.0 (0.5 mV) | 0.951 | 0.950 | 0.909 | 1.007 | 0.968 |
| smallest / largest step, nA | 0.7-1.4 | 0.942 / 1.025 | 0.943 / 1.012 | 0.906 / 0.944 | 0.928 / 1.424 | 0.927 / 1.195 |
| DNL, LSB (dnl_max_lsb) | <= 0.5 | 0.077 | 0.065 | 0.038 | 0.414 | 0.234 |
| code 32, nA (zero_na) | +-0.5 | 0.040 | 0.035 | 0.019 | 0.210 | 0.115 |
| monotonic | yes | 1 | 1 | 1 | 1 | 1 |
| supply current, uA (i_vdd_ua) | <= 0.3 | 0.254 | 0.251 | 0.248 | 0.290 | 0.259 |

Mismatch, 30 tt samples (a private configuration with a 30-sample row on dnl_max_lsb, the
same bench): 31/32 step 0.68-1.26 nA (sigma 0.18), 15/16 and 47/48 0.72-1.24 nA (sigma
0.12), DNL 0.07-0.34 LSB, all monotonic, code 32 -0.12 to +0.16 nA (release 0.1's ladder:
31/32 step -1.08 to +2.55 nA, sigma 0.94; 26 of 30 over 0.5 LSB). In CI the project row
osdac_dnl_mismatch runs the 30 samples; in the CI run of commit 6ab63e2: 31/32 step 0.678-1.265 nA
(sigma 0.175), 15/16 and 47/48 0.723-1.237 nA (sigma 0.120), DNL 0.071-0.344 LSB. Over
budget: ff_hot's largest step (1.424 nA).

Settling (bench osdac_settle: the real bias block with the specification's IBIAS and EN, two
copies at codes 32 and 0, INTP and INTN at 0.60 V; within 1 % of the value 20 us after EN):

| figure, us after EN | budget | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| XG | <= 2 | 4.7 | 5.9 | 4.5 | 5.9 | 4.3 |
| I_d at code 32 | <= 2 | 10.6 | 12.4 | 10.8 | 11.4 | 9.8 |
| I_d at code 0 | <= 2 | 10.1 | 11.8 | 10.3 | 10.8 | 9.4 |

Over budget at every corner (signoff/pending, budget.osdac.settle; two attempts in
doc/design-notes.md).

## Feedback DAC (bench fbdac)

| figure | budget | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| I_fb out of INTP, uA (ifb_p_ua) | 0.5 | 0.500 | 0.497 | 0.497 | 0.501 | 0.503 |
| I_fb out of INTN, uA (ifb_n_ua) | equal | 0.500 | 0.497 | 0.497 | 0.501 | 0.503 |
| glitch an edge, fC (glitch_fc) | <= 2 | 0.11 | 0.13 | 0.18 | 0.57 | 0.43 |

Release 0.1 figures (the netlist is unchanged). One sink serves both nodes, and the bench
holds both at 0.60 V, so the two currents are equal by construction there
(ifb_mismatch_pct = 0). The drawn cell's own row bench (fbdac_x, at each corner's V_CMI and
+-25 mV a node, extracted) is in doc/layout.md and the README's table.

## Crossings

The specification asks each block's shortest bench once, outside CI, at the crossings its
ranges allow beyond the five corners. You run them with the crossings configurations
(signoff/lufsd_crossings.toml for the loop's block benches; signoff/lufsd_cmp_crossings.toml
and signoff/lufsd_fbdac_crossings.toml, each the drawn cell's own configuration with the same
three corners added, for the row benches on the extracted cells):

    signoff sim signoff/lufsd_crossings.toml BENCH --corner C --samples 0 --out build/crossings/BENCH-C -j 2
    signoff sim signoff/lufsd_cmp_crossings.toml cmp_x --corner C --samples 0 --out build/crossings/cmp_x-C
    signoff sim signoff/lufsd_fbdac_crossings.toml fbdac_x --corner C --samples 0 --out build/crossings/fbdac_x-C

Corners: ss_cold (ss, 1.08 V, 0 C, wcs passives); ff_hot_lv (ff, 1.08 V, 105 C, bcs);
ss_bcs_cold_lv (ss MOS, bcs passives, 1.08 V, 0 C); ff_wcs_hot_hv (ff MOS, wcs passives,
1.32 V, 105 C). Without `--samples 0` the benches that carry a mismatch row (cmp, osdac) run
their 30 samples at the crossing as well. Run on 2026-12-22 on the netlists of
commit f9cb6bc (drawn comparator with its release 0.4 load row, both drawn cells extracted);
one corner of one bench at a time, every run at its first attempt (no "timestep too small",
no rerun). The int bench, with its new loop-gain probe, is in the table below. Figures are the benches' own
names; "miss" is against the block's row or its budget (lufsd architecture, Blocks and
budgets).

| block, bench | figure | budget or row | ss_cold | ff_hot_lv | ss_bcs_cold_lv | ff_wcs_hot_hv | verdict |
|---|---|---|---|---|---|---|---|
| V-I, vi | G, uS (g_us) | full scale I_fb/G >= 220 mV | 1.794 (277 mV) | 1.905 (263 mV) | 2.084 (239 mV) | 1.668 (300 mV) | met |
| | HD3 at -6 dBFS, dB (hd3_db), vcm 0.75 V | <= -66 | -70.6 | -67.7 | -66.9 | -71.7 | met |
| | same at vcm 0.80 V (`--at vcm=0.8`) | <= -66 | -69.5 | -67.5 | -66.5 | not run | met |
| | least input Vds, V, vcm 0.80 V (vds_in_min_v) | >= 0.1 | 0.176 | 0.281 | 0.184 | 0.552 (vcm 0.75) | met |
| | least tail Vds, V, vcm 0.70 V (vds_tail_min_v) | >= 0.12 | 0.239 | 0.329 | 0.243 | 0.370 (vcm 0.75) | met |
| | noise 20 Hz-10 kHz, uV rms (noise_uv) | <= 50 | 53.5 | 55.1 | 49.0 | 60.0 | miss but ss_bcs_cold_lv (pending budget.vi.noise) |
| | output resistance, MOhm (rout_mohm) | >= 20 | 118 | 113 | 108 | 163 | met |
| | supply, uA (i_vdd_ua) | <= 3.0 | 6.92 | 7.15 | 6.92 | 7.26 | miss (pending budget.vi.supply) |
| bias, bias | supply running, uA (ivdd_on_ua) | <= 2.0 | 0.931 | 1.062 | 0.931 | 1.189 | met |
| | NBE / PBE within 2 mV after EN, us | <= 2 | 0.50 / 0.65 | 0.91 / 0.57 | 0.44 / 0.64 | 1.05 / 0.94 | met |
| | one-shot, us (bst_us) | <= 1.5 | 0.50 | 0.61 | 0.43 | 0.58 | met |
| | V(IBIAS) with EN low, V / VDD current, nA | below VDD / leakage | 0.619 / 0.22 | 0.548 / 54.2 | 0.619 / 0.22 | 0.548 / 66.9 | met |
| | NMOS unit, uA (iunit_n_ua) | 0.47 with the 10 MOhm | 0.468 | 0.468 | 0.468 | 0.468 | met |
| comparator with ftdac and fbdac, cmp (extracted comparator) | V_CMI, V (vcmi_v) | | 0.630 | 0.565 | 0.630 | 0.565 | |
| | epsilon at FT 8, mV (eps_mv) | 40 +-15 % at tt only | 43.83 | 38.70 | 35.93 | 47.38 | (tt only) |
| | t_d rise / fall, ns (5 ns step) | <= 50 | 26.7 / 26.8 | 26.1 / 28.5 | 26.0 / 26.4 | 28.0 / 28.5 | met |
| | mini-loop f at FT 0 / 8 / 15, MHz | | 0.648 / 1.008 / 1.471 | 0.726 / 1.122 / 1.623 | 0.779 / 1.201 / 1.738 | 0.601 / 0.935 / 1.357 | 1.05 MHz inside at each |
| | largest / smallest FT step, % | <= 6 | 5.93 / 5.44 | 5.94 / 5.17 | 5.80 / 5.33 | 5.96 / 5.23 | met |
| | span f(0)/f(8), f(15)/f(8) | <= 0.65, >= 1.45 | 0.643, 1.460 | 0.648, 1.448 | 0.647, 1.444 | 0.645, 1.455 | miss at ff_hot_lv and ss_bcs_cold_lv (f(15)/f(8) 0.002 and 0.006 short) |
| | ftdac output device's least Vds, V | saturated | 0.212 | 0.326 | 0.212 | 0.545 | met (as ss_cold in release 0.3) |
| | supply oscillating / crowbar, uA | <= 2.0 / <= 1 | 1.401 / -0.03 | 1.737 / 0.17 | 1.452 / -0.01 | 1.896 / 0.33 | met |
| | EN low, nA (i_off_na) | leakage | 0.23 | 44.7 | 0.23 | 53.1 | |
| comparator alone, cmp_x (extracted) | epsilon, mV (cmp_eps) | 34-46 at tt only | 45.85 | 38.52 | 37.65 | 46.34 | (tt only; signoff sim prints "missed" at ff_wcs_hot_hv) |
| | threshold offset, mV (eps_asym_mv) | | 2.13 | 4.88 | 1.90 | 6.46 | |
| | t_d, ns (cmp_td) | <= 50 | 29.09 | 31.70 | 28.37 | 34.38 | met |
| | skew delta, ps (cmp_skew) | within +-1000 | -7.60 | -5.86 | -7.81 | -4.04 | met |
| feedback DAC, fbdac | I_fb out of INTP = INTN, uA | 0.5 | 0.497 | 0.501 | 0.497 | 0.501 | met |
| | glitch an edge, fC (glitch_fc) | <= 2 | 0.217 | 0.089 | 0.217 | 0.494 | met |
| feedback DAC alone, fbdac_x (extracted) | copy error, % (fbdac_ifb_copy) | <= 2 | 0.52 | 0.30 | 0.52 | 0.28 | met |
| | up/down match, % (fbdac_updown_match) | within +-0.1 | 0.0000 | -0.0001 | 0.0000 | 0.0000 | met |
| | glitch, fC (fbdac_glitch) | <= 2 | 0.206 | 0.174 | 0.206 | 0.573 | met |
| integrator, int (run at commit cc3b366) | CM loop phase margin, deg (pm_deg) | >= 60 (cm_phase_margin) | 78.6 | 77.9 | 76.2 | 80.0 | met |
| | CM loop unity gain, kHz | | 136 | 112 | 164 | 94 | |
| | V_CMI, V (v_cmi) | 0.55-0.65 | 0.634 | 0.585 | 0.635 | 0.575 | met |
| | sinks' noise, uV (noise_uv) | int + DACs <= 30 | 12.5 | 14.2 | 14.5 | 12.1 | |
| | supply, uA (i_vdd_ua) | <= 1.0 | 0.735 | 0.812 | 0.735 | 0.819 | met |
| offset DAC, osdac (`--samples 0`) | LSB, nA (mV at that corner's G) | 0.35-0.7 mV | 0.909 (0.51) | 1.000 (0.52) | 0.909 (0.44) | 1.007 (0.60) | met |
| | smallest / largest step, nA | 0.7-1.4 nA; 0.35-0.7 mV | 0.906 / 0.944 | 0.980 / 1.146 | 0.906 / 0.944 | 0.928 / 1.424 (0.56 / 0.85 mV) | miss at ff_wcs_hot_hv (as ff_hot, pending budget.osdac.ff_hot) |
| | DNL, LSB (dnl_max_lsb) | <= 0.5 | 0.038 | 0.146 | 0.038 | 0.414 | met |
| | code 32, nA (zero_na) | +-0.5 (+-0.25 mV) | 0.019 | 0.077 | 0.019 | 0.210 | met |
| | monotonic / supply, uA | yes / <= 0.3 | 1 / 0.248 | 1 / 0.285 | 1 / 0.248 | 1 / 0.290 | met |
| offset DAC settling, osdac_settle | XG / I_d at code 32 / code 0 within 1 %, us after EN | <= 2 | 4.5 / 10.8 / 10.3 | 5.9 / 11.4 / 10.9 | 4.5 / 10.7 / 10.2 | 5.9 / 11.4 / 10.8 | miss (pending budget.osdac.settle) |

No block stopped working at a crossing. The V-I's noise and supply, the osdac's largest step
at ff and its settling miss their budgets as at the five corners (each already in
signoff/pending); the new misses are the FT span's upper end at ff_hot_lv (1.448) and
ss_bcs_cold_lv (1.444) against 1.45, where f(15) is still 1.62 and 1.74 MHz, far above the
1.05 MHz the trim aims at, and the V-I's noise at ff_wcs_hot_hv (60.0 uV, the largest seen).
ss_cold and ss_bcs_cold_lv give the same figures wherever a bench has no rppd or cap_cmim
(bias, fbdac, osdac). The bias, fbdac and osdac benches do not depend on the passives, so
ff_hot_lv and ff_wcs_hot_hv differ there only by supply.

The mismatch runs that the first attempt made without `--samples 0` (30 samples at each
crossing): osdac DNL at most 0.363 LSB at ff_hot_lv and 0.357 LSB at ss_bcs_cold_lv and
ss_cold; at ff_wcs_hot_hv sample 5 the bench refused code 45, whose operating point ngspice
found only by its transient fallback after gmin and source stepping failed, so that corner's
sampled run has no figure. The cmp bench's sampled runs were stopped unread.

### The loop's dc bench at the crossings and the corners

The dc bench (the five inputs in one paused transient, each window 10 whole periods;
doc/benches.md) with the options and step of release 0.4.1 (`chgtol=1e-17`, 10 ns maximum
step; doc/benches.md, "Solver options"), run one corner at a time on 2026-12-23 at commits
af31ae3 and 7ea7969 (the netlists of commit 4844cb5; 295 kit devices with both drawn cells
extracted), which differ in nothing the dc bench simulates (a comment in the runner, the plain
loop decks' step, the drawn cells' own configurations):
`signoff sim signoff/lufsd_crossings.toml dc --corner C --samples 0 --out build/crossings/dc-C`,
which runs vcm 0.70 and 0.80 V. tt and ff_cold gave the same figures, to the last digit, in
the step study's scratch copy. "attempt" is the runner's attempt that gave the figures: every
run went through at its first. Release 0.4's options stopped here: on release 0.4's netlists
(commit 3072701) ss_bcs_cold_lv at vcm 0.80 on all three attempts and ss_cold at its second
and third; on these netlists ss_bcs_cold_lv at 0.70 on all three, ss_bcs_cold_lv 0.80 and
ff_wcs_hot_hv 0.80 at their second (scratch runs for doc/benches.md, "Solver options").
Duties at -200 / -100 / 0 / +100 / +200 mV; cpu_s is the bench's own figure.

| corner, vcm | attempt | inl, % FS | full scale, mV | gain, /V | f at 0 V, MHz | duties | cpu_s |
|---|---|---|---|---|---|---|---|
| ff_hot_lv 0.70 | 1 | 0.0764 | 249.39 | 2.0049 | 1.1596 | 0.09882 / 0.29855 / 0.49977 / 0.70102 / 0.90078 | 134 |
| ff_hot_lv 0.80 | 1 | 0.0786 | 249.40 | 2.0048 | 1.1603 | 0.09883 / 0.29853 / 0.49977 / 0.70103 / 0.90076 | 130 |
| ss_bcs_cold_lv 0.70 | 1 | 0.0928 | 227.68 | 2.1961 | 1.2500 | 0.06072 / 0.27941 / 0.49994 / 0.72047 / 0.93917 | 172 |
| ss_bcs_cold_lv 0.80 | 1 | 0.1069 | 228.05 | 2.1925 | 1.2507 | 0.06144 / 0.27963 / 0.49994 / 0.72025 / 0.93845 | 167 |
| ff_wcs_hot_hv 0.70 | 1 | 0.0444 | 284.19 | 1.7594 | 0.8149 | 0.14802 / 0.32352 / 0.49987 / 0.67623 / 0.85178 | 154 |
| ff_wcs_hot_hv 0.80 | 1 | 0.0438 | 284.13 | 1.7598 | 0.8155 | 0.14794 / 0.32348 / 0.49986 / 0.67626 / 0.85185 | 157 |
| ss_cold 0.70 | 1 | 0.0544 | 263.44 | 1.8980 | 0.8846 | 0.12036 / 0.30961 / 0.49993 / 0.69025 / 0.87954 | 159 |
| ss_cold 0.80 | 1 | 0.0753 | 264.31 | 1.8917 | 0.8850 | 0.12161 / 0.31003 / 0.49993 / 0.68983 / 0.87830 | 157 |
| tt 0.70 | 1 | 0.0638 | 250.37 | 1.9971 | 1.0181 | 0.10047 / 0.29954 / 0.49987 / 0.70019 / 0.89930 | 156 |
| tt 0.80 | 1 | 0.0623 | 250.52 | 1.9958 | 1.0187 | 0.10071 / 0.29967 / 0.49986 / 0.70005 / 0.89905 | 164 |
| ss_hot 0.70 | 1 | 0.0450 | 291.04 | 1.7180 | 0.8368 | 0.15631 / 0.32766 / 0.49988 / 0.67210 / 0.84350 | 170 |
| ss_hot 0.80 | 1 | 0.0760 | 291.96 | 1.7126 | 0.8370 | 0.15740 / 0.32789 / 0.49988 / 0.67187 / 0.84242 | 168 |
| ff_hot 0.70 | 1 | 0.0771 | 247.19 | 2.0227 | 1.1464 | 0.09540 / 0.29690 / 0.49989 / 0.70290 / 0.90448 | 154 |
| ff_hot 0.80 | 1 | 0.0756 | 246.92 | 2.0249 | 1.1473 | 0.09494 / 0.29668 / 0.49988 / 0.70310 / 0.90492 | 156 |
| ff_cold 0.70 | 1 | 0.0853 | 223.72 | 2.2349 | 1.1931 | 0.05301 / 0.27578 / 0.50008 / 0.72434 / 0.94698 | 181 |
| ff_cold 0.80 | 1 | 0.0823 | 223.73 | 2.2348 | 1.1941 | 0.05302 / 0.27580 / 0.50007 / 0.72429 / 0.94695 | 176 |

Every run meets inl (0.5 % FS) and, at tt, full_scale (245-255 mV); full_scale is a row at tt
only, and signoff sim prints it as missed at the corners whose full scale falls outside.
The loop does not stop working at any crossing, and the figures are as smooth as at the
corners. Against release 0.4's runs of this table (commit 3072701: the netlists before the m
groups, no chgtol, 5 ns) duties moved by at most 3.5e-4 (ff_hot 0.70 V at 0 V: 0.50024 to
0.49989; elsewhere at most 2e-4), inl by at most 0.009 % FS and full scale by at most 0.04 mV.
