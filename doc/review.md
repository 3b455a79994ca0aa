# lufsd review table

Each finding of the design review of the plan (lufsd design review, findings R1 to R9), of
the second review of the plan (its case 1), of the review of release 0.1 (F1 to F5 and the
lesser items), of the review of release 0.3 (G1 to G5 and its lesser items) and of the
review of release 0.4 (H1 to H5 and its lesser items), the test or run in this project that
covers it, and its state. Every figure names one run (review of release 0.4, H3):

- "CI run" is `.ci/run` on a clean clone of commit 1868062 (release 0.4.1; 2026-12-23, empty
  HOME, CI=true, a read-only copy of shared/ beside it: 2568 s, 291 CPU-minutes on 8 cores,
  SIGNOFF PASS for the loop, lufsd_cmp and lufsd_fbdac). Its figures are the README's table
  and doc/datasheet.md.
- "block runs" are `signoff sim signoff/lufsd.toml BENCH --samples 0` at the five corners on
  commit aa35589 (the netlists and options of 1868062; 2026-12-23) for vi, bias, fbdac,
  osdac, osdac_settle and cmp.
- "crossings run" is the crossings configurations' runs named in doc/blocks.md, "Crossings"
  (the dc bench at commit af31ae3, the block benches at f9cb6bc).
- Where a row cites an older run, it says which, and why it was not run again.

| id | finding | test or run that covers it | state |
|---|---|---|---|
| R1 | offset DAC stepped 1 mV, code 32 not zero | block bench osdac (every code, a fresh operating point each: LSB, steps, zero_na, dnl_max_lsb, monotonic) at every corner; tests/test_trim.py (a +-16 mV sample trims within half a step); trim bench, row offset_trimmed (30 samples) | met. Block runs: steps 0.906-1.424 nA (0.45-0.71 mV at 2 uS), code 32 within 0.210 nA, DNL at most 0.414 LSB (ff_hot), monotonic at every corner. CI run: offset after trim -0.238 to +0.180 mV over 30 samples. Over budget: ff_hot's largest step 1.424 nA against 1.4 (signoff/pending, budget.osdac.ff_hot) |
| R2 | V-I gain undefined by a factor of two, 2/gm left out | block bench vi (g_us, icm_p_ua, icm_n_ua) at every corner; dc bench: gain_per_v and full_scale_mv at every corner | met. Block runs: G 1.906 uS at tt (1.623-2.146 over the corners), 0.659-0.702 uA of CM current a node. CI run: duty gain 1.997 / 1.996 per volt at tt (vcm 0.70 / 0.80 V), full scale 250.4 / 250.5 mV (F5) |
| R3 | start-up did not fit 5 us | startup bench at every corner and at vd = -200, 0, +200 mV: V(INTP), V(INTN), V(IBIAS) at EN, first and second OUT edge, periods 5-35 us; rows startup_edge, startup_osc_pos, startup_osc_neg | met at every corner. CI run: first edge, the loop's first decision (F3), 3.14-3.70 us; 6-13 periods at +-200 mV. Over budget: the offset DAC settles 9.4-12.4 us after EN against 2 us (block runs, osdac_settle; signoff/pending, budget.osdac.settle); the loop benches start their windows 8 us after EN, 14 us at 80 C and above |
| R4 | IBIAS went to 10 V while disabled | startup bench: vibias_at_en_*_v (EN low) and ibias_pin_en_low_*_ua at every corner; block bench bias: vibias_off_v | met. CI run: V(IBIAS) with EN low 0.512 (ff_cold) to 0.661 V (ss_hot) at zero input, the pin takes 0.934-0.949 uA of the 1 uA. Block runs: vibias_off_v 0.512-0.660 V |
| R5 | DAC-to-OUT edge skew moves the duty | lufsd_cmp's own row cmp_skew on the extracted cell (20 ps steps about each edge, G5); the model bench's cmp deck at each corner (skew_ns), which the model carries (OUT's edges +-delta/2 about the fbdac's switching; tests/test_model.py, test_skew_moves_out_duty_not_dac), row model_match; block bench cmp (skew_ns in the mini loop); loop bench ftskew, row ft_skew (the duty's slope against frequency) | met. CI run: cmp_skew -7.6 (ss_cold) to -4.2 ps on the extracted cell; the model bench's skew -0.054 to +0.027 ns; model_match 0.00007-0.00019 (limit 0.002). ft_skew -0.010 to +0.115 ns sits at that bench's own resolution (about 1e-4 of duty over 0.84 MHz, about 0.1 ns): it bounds delta below 1 ns but cannot confirm its value. Block runs, cmp: delta in the mini loop -0.049 to +0.033 ns |
| R6 | frequency DAC lever and sign | block bench cmp: eps_mv and the mini loop's frequency at every FT code (freq_code_N_mhz, fstep_max_pct, fspan_lo, fspan_hi) at every corner | met but one budget. Block runs, cmp: monotonic at every corner, steps 5.29-5.87 % (budget 6), f(0)/f(8) 0.643-0.649 (budget at most 0.65), f(15)/f(8) 1.441 (ff_hot) to 1.460 (ss_cold), under the 1.45 asked at ff_hot and ff_cold (signoff/pending, budget.ftdac.span); f(15) stays far above the trim's 1.05 MHz aim, so every die trims (F1) |
| R7 | offset budget left out the tails; load sizes broke INL headroom | block bench vi: vds_in_min_v, vds_tail_min_v; trim bench: sigma of trim.offset_untrimmed_mv over 30 samples; dc bench: inl at vcm 0.70 and 0.80 V | met. CI run: offset sigma of the macro 2.59 mV over 30 samples (stretch row at most 5.3; release 0.4's run 3.70 mV: the V-I's mirror units are m groups now, one draw a group, statistically the same for a group's sum, but the 30 draws differ); INL at most 0.085 % at every corner and both vcm. Block runs: least input Vds 0.219 V (ss_cold, vcm 0.75 V), least tail Vds 0.282 V; at vcm 0.80 V, ss_cold, 0.176 V (crossings run) |
| R8 | noise budget did not add up | block bench vi: noise_uv (input-referred, 20 Hz-10 kHz, .noise) at every corner; block bench int: noise_uv of the CM sinks; model bench (every corner): .noise of the V-I, the integrator's sinks, the fbdac and the osdac, each referred to the input with that corner's G (noise_vi_uv, noise_int_uv, noise_fb_uv, noise_os_uv), fitted as white plus 1/f into the model's noise; rows sndr and sndr_stretch | open for the budgets, sndr met. CI run: V-I 47.9 (ff_cold) to 62.4 uV (ss_hot), 53.1 at tt (budget 50); integrator sinks + fbdac + osdac 34.6 to 43.0 uV (budget 30; the fbdac's 28.3-35.4 uV is one static state, its flicker part an upper bound); in all 59.1-75.8 uV; SNDR 61.7-62.9 dB on the model (limit 56), the stretch 66 dB missed (signoff/pending: budget.vi.noise, budget.int.noise, stretch.sndr) |
| R9 | CI time unbudgeted | `.ci/run` prints its wall and CPU time; the README records them | open: CI run 2568 s and 291 CPU-minutes on 8 cores, over the specification's 30 minutes and 200 CPU-minutes and, on 2 cores, over CI's 120 minutes (about 146, estimate; signoff/pending, ci.time; H4) |
| 2nd review, case 1 | drift measured only on matched devices | trim bench: every tt mismatch sample re-measured at 1.08 V/105 C and 1.32 V/0 C with its own draw and 27 C codes; project row offset_drift_mismatch (+-3 mV, 30 samples) | met: the case held for the plan (doc/design_review.rst). CI run: -0.846 to +0.951 mV over the 30 samples |
| F1 | the frequency trim ran out at both process ends; I_H overloaded the latch | lufsd_cmp redesigned: thresholds +-n*I_H*R (a source-degenerated pair, I_H steered into one source); ftdac a PMOS current divider (doc/interfaces.md). Block bench cmp at every corner: eps_mv, the FT map, the ftdac output device's least Vds over a cycle (ft_vds_min_v). Trim bench: freq_27c_mhz and ft_code; project rows freq_trim_27c (every corner) and freq_trim_27c_mismatch (30 samples), 1.05 MHz +-5 %; row freq_trimmed | met. CI run: every process corner trims at 27 C to 1.029-1.075 MHz (FT 6, 9, 11) and every sample to 1.025-1.078 MHz (FT 8-9): codes to spare at each end; after the trim the corners read 0.987-1.076 MHz (5 % inside 0.7-1.3 is 0.735-1.235); epsilon at FT 8 39.1-42.2 mV over the samples (row cmp_eps_mismatch). Block runs, cmp: epsilon at FT 8 37.6-46.0 mV over the corners; least ftdac Vds 0.199 V (ss_hot) |
| F2 | the trim could return a worse code; the osdac's carries coarsely matched | lufsd/trim.py: FT first, OS at the final FT, the best measured code returned, the neighbour measured where the step is uncertain; tests/test_trim.py (test_a_second_measurement_worse_than_the_first_is_not_returned, test_ci_sample_2_the_worse_second_measurement_is_not_returned, test_ft_moving_the_duty_does_not_corrupt_the_os_step, test_unequal_codes_offered_in_both_orders, test_codes_come_back_in_their_places and others); osdac bench on samples with the 15/16, 31/32, 47/48 steps, project row osdac_dnl_mismatch; trim bench, row offset_trimmed | met. CI run: 147 tests pass; 31/32 step 0.694-1.312 nA, 15/16 and 47/48 0.736-1.232 nA, DNL 0.077-0.351 LSB, all 30 samples monotonic; offset after trim -0.238 to +0.180 mV |
| F3 | the start-up row could not fail | lufsd_int makes HLD (EN low or the start-up hold), which parks the comparator: OUT's first edge is the loop's first decision; the startup bench prints both edges; `[[fault]]` startup_hold_late (tests/faults/startup_hold_late.patch: the hold's timer nine times too slow) must fail startup_edge | met. CI run: first edge 3.14-3.70 us at every corner; with the fault 14.06-14.62 us at every corner, caught |
| F4 | comparator figures missing at ff_cold and taken at the wrong common mode | block bench cmp at each corner's V_CMI (from the bias fixture), the real fbdac in its mini loop; delta at the fbdac's current crossing against OUT; crowbar from one copy at FT 8, oscillating and held; the model bench's cmp deck (benches/model/cmp.sp) at each corner's V_CMI from its currents deck and at the loop's slope I_fb/C: eps_hi, eps_lo, t_d rise and fall at the fbdac's current crossing, delta, input capacitance, into the model's parameters; loop bench ftskew (row ft_skew) | met. CI run: the model takes t_d and delta from the cmp deck at every corner (delta -0.054 to +0.027 ns), model_match 0.00007-0.00019; ft_skew -0.010 to +0.115 ns, at its own resolution of about 0.1 ns, so it does not confirm delta (R5). Block runs, cmp: figures at all five corners, each at its first attempt; delta -0.049 to +0.033 ns; crowbar (i_dyn_ua) at most 0.40 uA (ff_hot) |
| F5 | full scale not +-250 mV at the corners | vi bench G at every corner; dc bench full_scale_mv (0.5 over the duty gain) at every corner | met. CI run: full scale 250.4 mV at tt, 223.7 mV at ff_cold (the smallest), 291.0-291.9 mV at ss_hot: +-200 mV at least 10 % inside it everywhere. The datasheet reports it |
| lesser: osdac fallback | the osdac's ss_cold codes were a bench artefact | benches/blocks/osdac.py: a fresh operating point a code; a point solved by ngspice's transient fallback fails the bench | met: none fell back (CI run, 30 samples; block runs, five corners); ss_cold monotonic, steps 0.906-0.944 nA (block runs) |
| lesser: ftdac m copies | the pending row on the ftdac's m copies rested on a wrong premise | the ftdac's legs are separate instances where they must match among themselves; the comparator-and-ftdac mismatch run is row cmp_eps_mismatch (30 samples) | met: epsilon 39.1-42.2 mV over the samples (CI run) |
| lesser: fbdac and osdac noise (0.3) | their noise is in no bench; the int bench refers noise with 2 uS at every corner | model bench, benches/model/noise.sp: .noise of the fbdac (Q high) and the osdac at its code, each a differential current at the nodes, referred to the input with the corner's own G (g_us), every corner | measured, budget open. CI run: fbdac 28.3-35.4 uV, osdac 3.8-5.0 uV, with the sinks 34.6-43.0 uV against 30 (signoff/pending, budget.int.noise) |
| lesser: 5 ns step (0.3) | the loop frequency read about 1 % high at a 5 ns maximum step | doc/benches.md, "Solver options"; doc/datasheet.md states the step and its accuracy beside the table of every row (doc/datasheet.py) | met: with chgtol=1e-17 the loop's transients run at 10 ns and agree with 5 ns within 0.022 % of frequency and 1.1e-5 of duty (the step study of release 0.4.1, doc/benches.md); release 0.4's options read 0.06-0.29 % high |
| lesser: drift against correction (0.3) | mismatch drift is 16-20 % of the trimmed correction | the trim bench prints each sample's OS code and drift; doc/datasheet.md plots drift against the trimmed correction with its least-squares slope, and extrapolates to the +-16 mV range (doc/datasheet.py) | met (datasheet, from the CI run) |
| lesser: timestep stops (0.3) | the stops' cause stayed a design note; the bounded rerun stays and the block benches get it too | benches/ngspice_runner.py: every command bench and block deck (through run_deck.py) reruns a stop at most twice with another maximum step, every attempt's log kept | met: the rerun stays as a guard; the cause is found and cured (H1) |
| G1 | the counted read-out cannot keep the headline (release 0.4 states it, 0.5 fixes it) | lufsd/model.py `Readout` (OUT's edges moved to the next sample of the counting clock); tests/test_model.py (edges to the next sample, held high time equal to the count of high samples at 1, 2 and 4 samples a clock, white density f/(3 fs^2) within 1 dB); model bench `sndr_readout_db` at every corner, project row sndr_readout (56 dB, stretch); doc/interfaces.md "Resolution" and the datasheet's text | stated, unmet (signoff/pending, stretch.sndr_readout). CI run: sndr_readout 47.8 (ss_hot) to 51.2 dB (ff_cold), 50.1 dB at tt, against the modulator's 61.7-62.9 dB (row sndr) |
| G2 | the specification's check was incomplete | `[[fault]]` vi_degeneration_rhigh (R_S in rhigh: a circuit slip the model's figures show) and cmp_x_along_a (H5), beside startup_hold_late and demod_window_late; the 5 % derate in flow/constraint.sdc (every repair) and flow/report.tcl, read back from the timing engine (lesser, 0.4); the eight locked rows (full_scale, cm_phase_margin, demod_failures, flow_setup_slow/fast, flow_hold_slow/fast, flow_drc) copied from the lock; cm_phase_margin by Middlebrook's double injection on the CM feedback line (benches/blocks/int_probe.py), the old return ratio printed beside it | met. CI run: the four planted faults caught (faults 3 of 3 for the loop, 1 of 1 for lufsd_cmp): vi_degeneration_rhigh by full_scale (1059.6 / 1080.8 mV at tt; its sndr entry runs with --release, 49.4-53.4 dB in release 0.4's runs, doc/model.md), demod_window_late with 146 failing windows; flow slack with the derate: setup 1.576 ns (slow) and 1.830 ns (fast), hold 0.341 and 0.130 ns, no DRC violation; full_scale 250.4 / 250.5 mV; cm_phase_margin 76.6 (ff_cold) to 79.1 deg (ss_hot), the sinks' return ratio 77.4-79.9 deg beside it; demod_failures 0 |
| G3 | the simulator stopped at a crossing the specification allows | H1 | met: the cause found and cured (H1); the dc bench at the four crossings and both vcm ran at its first attempt (crossings run at af31ae3), and no run of the CI run needed a rerun (release 0.4's CI run: 16 of 35 trim runs, 1 of 10 dc runs, 1 of 5 ftskew runs and two model-bench steps) |
| G4 | the trim lost dies to measurement noise | lufsd/trim.py: `noise=` (window_noise: the loop's white and 1/f parts and the count's quantisation at the measured frequency), a step taken only from codes far enough apart for that noise, bad data only beyond 4 sigma, the answer's `duty_noise`; `--periods`, `--clock-mhz`; tests/test_trim.py, test_noisy_dies_keep_their_codes (1,000 dies a case, fixed seeds; a floor of 95 % within +-1 mV at 1,000 counted periods) | met for losses: no die left without codes at any noise tried. The share within +-1 mV (realistic / harsh dies; the CI run's pytest): 10 periods exact 99.9 / 100 %; 10 periods counted at 100 MHz 88.5 / 86.2 %; 1,000 periods counted 100 / 100 %; 3e-4 rms 99.9 / 100 %; 1e-3 rms 96.4 / 93.2 % (release 0.3's procedure lost 20 / 36 and 222 / 235 dies of 1,000 at the last two) |
| G5 | cmp_skew could not resolve its limit | benches/blocks/cmp_x.sp: a second transient with 20 ps breakpoints from 3 ns before to 3 ns after each edge found by the first, every delay one trig-targ difference, an edge outside its window fails the run | met. CI run: cmp_skew -7.6 (ss_cold) to -4.2 ps (ff_cold), -4.9 ps at tt |
| lesser: skew sign (0.4 review of 0.3) | ftskew's sign disagreed with the model's | doc/interfaces.md, "Skew": delta = (OUT rise - DAC rise) - (OUT fall - DAC fall), OUT's duty = the DAC's - delta f; loop bench ftskew prints skew_eq_ns = -(duty change)/(frequency change) | settled. CI run: ft_skew -0.010 (ff_cold) to +0.115 ns (ff_hot), 0.034 at tt, within the bench's duty resolution (about 0.1 ns) |
| lesser: cross-coupled loads (0.4 review of 0.3) | drawn as two single devices 4.8 um apart, no dummies | layout/lufsd_cmp.py: XX1 and XX2 mirror images on one diffusion on the cell's axis, 0.88 um apart, a dummy at each end (XDM1, XDM2 in the schematic, off) | met for the dummies and the spacing: DRC and LVS clean (CI run, signoff/lufsd_cmp.toml); ABBA is H5 |
| 0.4: crossings | each block's shortest bench once at ss_cold, ff 105 C 1.08 V, ss MOS with bcs passives (0 C, 1.08 V) and ff MOS with wcs passives (105 C, 1.32 V) | signoff/lufsd_crossings.toml and the drawn cells' *_crossings.toml; doc/blocks.md, "Crossings" (every block bench, cmp_x, fbdac_x, int and the loop's dc bench) | run, outside CI. The dc bench at every crossing and both vcm at its first attempt (crossings run at af31ae3, INL 0.044-0.107 %); the block benches at f9cb6bc: no block stops working; budget misses: the FT span's upper end 1.444-1.448 against 1.45 at two crossings (signoff/pending, budget.ftdac.span); the V-I's noise reaches 60.0 uV |
| 0.4: style | source files opened with 10-40 lines of essay | every file in spice/, rtl/, benches/, lufsd/, layout/ and doc/*.py opens with a title; the user guide is doc/circuits.md, benches.md, block-benches.md, model.md, demodulator.md, layout.md, generators.md | done (the before-stop hook's check of the openings) |
| H1 | the simulator's stops have a found cause: the default chgtol (1e-14 C) above the comparator nodes' whole charge swing, PSP103 without voltage limiting, ngspice 45 retrying from the last iterate | `chgtol=1e-17` in every simulation (`[spice] options` of the three configurations), a 10 ns maximum step for the loop's transients (runner `TMAX`, the loop decks' `.param tmax`); the step study at tt, ss_cold and ff_cold (doc/benches.md, "Solver options": chgtol 1e-15/1e-16/1e-17 against 5/10/20 ns, each against 1e-17 at 5 ns); the edge-timing benches before and after; the crossings' dc runs (doc/blocks.md, "Crossings"); the bounded rerun kept as a guard | met. The study (doc/benches.md, on commit 4844cb5's netlists): with 1e-17 at 10 ns no run of 43 needed a rerun (release 0.4's options: 3 of 27; the cheaper 1e-15 sets and 1e-16 at 10 and 20 ns stopped), the figures within 0.022 % of frequency and 1.1e-5 of duty of 1e-17 at 5 ns; the crossings' dc runs each at its first attempt (crossings run at af31ae3). CI run: no `attempt 2` or `attempt 3` in any log (113 runs with three attempts allowed, 15 with one), against 16 of 35 trim runs, 1 of 10 dc runs, 1 of 5 ftskew runs and two model-bench steps in release 0.4's CI run. The pending row sim.stops is removed. The cure costs about 28 % more CPU in the dc bench (824 against 1056 CPU s for its six runs in the step study) (H4) |
| H2 | the counted duty's error at DC is not white | lufsd.measure.count_error_bound (the bound for any input: one sample a period); lufsd.model.dc_readout_errors and `python3 -m lufsd.model ... --dc-readout` (the period swept over one clock, windows of 10 to 1,000 periods, 1, 2 and 4 samples a clock); tests/test_model.py, test_dc_readout_at_a_whole_number_of_clocks (T = 97 clocks, one and four samples a clock, against the bound) and test_count_error_bound; lufsd.trim.window_noise with the loop's 1/f floor at the measured frequency (test_window_noise, test_tester_command_states_its_noise); doc/interfaces.md "Resolution" and the datasheet's "Read-out at a DC input" | met. CI run's model at tt (doc/datasheet.md, "Read-out at a DC input"; 500 windows a row, the period swept about 94 clocks): at worst 3.5e-4 of duty over 1,000 periods at one sample a clock, 1.0e-4 at four, 3.3e-3 over 10 periods at one; the bound 1.1e-2 and 2.7e-3. The trim's +-1 mV (2e-3 of duty) holds with 1,000-period windows, so no period dither is built; the DC tests pass in the CI run's pytest. The loop's own noise over 1,000 periods: 6.9e-5 rms in the model at tt (four seeds on the tt parameters of a model bench run at commit 4844cb5), 7.4e-5 from window_noise |
| H3 | the review table claimed figures its named run contradicts | this table, the README and the datasheet restated from one run, CI run 0.4.1; R5 and F4 corrected (cmp_skew resolved, ft_skew at its own resolution) | done: every figure of this table, the README and the datasheet names its run (above); R5 and F4 restated (cmp_skew resolved; ft_skew bounds delta and does not confirm it); the datasheet's read-out figures and its table come from the same run |
| H4 | CI cost 375 CPU-minutes and grows | `.ci/run` prints its wall and CPU time; 89 kit devices merged into m groups where the kit's mismatch allows (the offset DAC's leg cascodes, the V-I's mirror, diode and feed units; 365 to 276); the loop transient in its own module (benches/loop_tran.py) with windows sized from the loop's settling (0.8 us after a change, a pause just past each window's last edge); the rhigh fault caught on full_scale (two dc runs at tt) instead of sndr (the model bench at five corners), sndr kept for the release run; no rerun after the chgtol cure | unmet (signoff/pending, ci.time, two recorded attempts). CI run: 2568 s and 291 CPU-minutes on 8 cores (release 0.4: 3262 s; 375 CPU-minutes in the review's run): the trim bench 137.5 CPU-minutes for 35 runs (review's run 190), dc 28.9 (37), model 28.8 (35), the loop's faults 305 s of wall (release 0.4: 1214 s). The trim bench's own cut was 8-14 % side by side (doc/benches.md, "Cost"); the stops' cure costs about 28 % more CPU in the dc bench (824 against 1056 CPU s for its six runs in the step study) |
| H5 | the comparator's planted layout fault (a dangling stub, 3 % margin) and its cross pair (not ABBA) | the fault cmp_x_along_a (tests/faults/cmp_x_along_a.patch): X run 8.6 um along under the A track, LVS clean, caught by the extracted cmp_td of signoff/lufsd_cmp.toml; ABBA drawn twice (doc/design-notes.md, "Layout") | partly met. The fault: CI run, cmp_td with it 55.5-63.6 ns against 50 (11-27 % beyond; the stub read 51.6-56.2), LVS clean. ABBA: not adopted after two recorded attempts (doc/design-notes.md, "Layout"; signoff/pending, layout.cmp.abba): the cross pair alone in 0.18 um fingers took t_d at ff_cold to 48.0 ns; every load in 0.18 um fingers held the load ratio but added 4.5-7.8 ns of t_d and lost the cmp bench's operating point at 2 of 30 mismatch samples |
| lesser: noisy-trim floor (0.4) | test_noisy_dies_keep_their_codes had no floor | a floor of 95 % within +-1 mV at 1,000 counted periods (WITHIN_FLOOR_1000) | met: 100 / 100 % in the CI run's pytest |
| lesser: flow derate (0.4) | the flow bench checked a printed string | flow/report.tcl times the worst max and min paths with and without the derate and prints the ratios, once as the flow's SDC leaves it and once as reported; flow_bench.py fails unless both read 0.95 and 1.05 within 5e-4 at both corners | met. CI run: read back early 0.9500, late 1.0500 at both corners, from the flow's SDC and at the report |
| lesser: budget.cmp.supply (0.4) | removed from pending on one ff_hot figure | the cmp bench at the five corners | met: the comparator with its DACs at FT 8 takes 1.400 (ss_cold) to 1.990 uA (ff_hot) against 2.0 (block runs, cmp); the row stays out of pending |
| lesser: block benches outside CI (0.4) | the budgets pending cites from vi, bias, osdac_settle and fbdac were not re-measured | those benches (and osdac) run at the five corners on this release's netlists; each pending figure names its run | met: each pending figure names its run; the block runs (vi, bias, fbdac, osdac, osdac_settle, cmp) on aa35589 |
