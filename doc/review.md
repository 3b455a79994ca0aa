# lufsd review table

Each finding of the design review of the plan (lufsd design review, findings R1 to R9), of
the second review of the plan (its case 1), of the review of release 0.1 (F1 to F5 and the
lesser items) and of the review of release 0.3 (G1 to G5 and its lesser items), the test or
run in this project that covers it, and its state. Figures
name the run that made them: "CI run" is `.ci/run` on a clean clone of commit 6ab63e2
(release 0.2); "CI run 0.3" is `.ci/run` on a clean clone of commit f0931f6 (release 0.3);
"CI run 0.4" is `.ci/run` on a clean clone of commit 4ded0df (release 0.4; its figures are in
the README's table and doc/datasheet.md); "block bench X" is
`signoff sim signoff/lufsd.toml X --corner C`; doc/blocks.md and doc/layout.md give the
commits and commands of the block figures.

| id | finding | test or run that covers it | state |
|---|---|---|---|
| R1 | offset DAC stepped 1 mV, code 32 not zero | block bench osdac (every code, a fresh operating point each: LSB, steps, zero_na, dnl_max_lsb, monotonic) at every corner; tests/test_trim.py (a +-16 mV sample trims within half a step); trim bench, row offset_trimmed (30 samples) | met. osdac: steps 0.906-1.424 nA (0.45-0.71 mV at 2 uS), code 32 within 0.21 nA, DNL at most 0.414 LSB, monotonic at every corner (doc/blocks.md). CI run: offset after trim -0.254 to +0.279 mV over 30 samples. Over budget: ff_hot's largest step 1.424 nA against 1.4 (signoff/pending) |
| R2 | V-I gain undefined by a factor of two, 2/gm left out | block bench vi (g_us, icm_p_ua, icm_n_ua) at every corner; dc bench: gain_per_v and full_scale_mv at every corner | met. vi: G 1.906 uS at tt (1.623-2.146 over the corners), 0.68 uA of CM current a node. CI run: the duty gain is 1.997 per volt at tt, full scale 250.4 mV (F5) |
| R3 | start-up did not fit 5 us | startup bench at every corner and at vd = -200, 0, +200 mV: V(INTP), V(INTN), V(IBIAS) at EN, first and second OUT edge, periods 5-35 us; rows startup_edge, startup_osc_pos, startup_osc_neg | met at every corner (CI run): first edge, now the loop's first decision (F3), 3.13-3.70 us; 6-13 periods at +-200 mV. Over budget: the offset DAC settles 8-13 us after EN against 2 us (bench osdac_settle; signoff/pending, budget.osdac.settle; no row moves) |
| R4 | IBIAS went to 10 V while disabled | startup bench: vibias_at_en_*_v (EN low) and ibias_pin_en_low_*_ua at every corner; block bench bias: vibias_off_v | met (CI run and block bench bias, release 0.1 figures; lufsd_bias is unchanged) |
| R5 | DAC-to-OUT edge skew moves the duty | block bench cmp: skew_ns at the fbdac's current crossing against OUT, every corner; lufsd_cmp's own row cmp_skew on the extracted cell; loop bench ftskew, row ft_skew (the duty's slope against frequency); the loop model carries delta (lufsd/model.py: OUT's edges +-delta/2 about the fbdac's switching; tests/test_model.py, test_skew_moves_out_duty_not_dac), taken at each corner by the model bench's cmp deck (skew_ns), row model_match | met. cmp bench: -0.45 to +0.04 ns over the corners; cmp_skew (extracted) 0.00-0.05 ns; ft_skew -0.160 to +0.118 ns over the corners (CI run). CI run 0.3: the model bench's skew -0.15 to +0.12 ns over the corners (cmp deck, mid and trim codes), and the model's duty within 0.00011-0.00024 of the transistors' at every corner (model_match, limit 0.002) |
| R6 | frequency DAC lever and sign | block bench cmp: eps_mv and the mini loop's frequency at every FT code (freq_code_N_mhz, fstep_max_pct, fspan_lo, fspan_hi) at every corner | met. Monotonic at every corner; steps 5.04-5.98 %; span 0.640-0.645 to 1.455-1.474 of f(8) (doc/blocks.md) |
| R7 | offset budget left out the tails; load sizes broke INL headroom | block bench vi at ss_cold with `--at vcm=0.8`: vds_in_min_v; trim bench: sigma of trim.offset_untrimmed_mv over 30 samples; dc bench: inl at vcm 0.70 and 0.80 V | met. Offset sigma of the macro 3.72 mV over 30 samples (CI run; stretch row <= 5.3; budget 3.4: the comparator's own offset sigma of 11 mV moves the frequency, not the duty). INL at most 0.094 % at every corner and both vcm (CI run) |
| R8 | noise budget did not add up | block bench vi: noise_uv (input-referred, 20 Hz-10 kHz, .noise) at every corner; block bench int: noise_uv of the CM sinks; model bench (every corner): .noise of the V-I, the integrator's sinks, the fbdac and the osdac, each referred to the input with that corner's G (noise_vi_uv, noise_int_uv, noise_fb_uv, noise_os_uv), fitted as white plus 1/f into the model's noise; rows sndr and sndr_stretch | open for the budgets, sndr met. CI run 0.3: V-I 47.9 (ff_cold) to 62.4 uV (ss_hot), 53.1 at tt (budget 50); integrator sinks + fbdac + osdac 34.6 to 43.0 uV (budget 30; the fbdac's 28-35 uV is one static state, its flicker part an upper bound); in all 59-76 uV, SNDR 61.7-62.9 dB on the model (limit 56), the stretch 66 dB missed (signoff/pending: budget.vi.noise, budget.int.noise, stretch.sndr) |
| R9 | CI time unbudgeted (release 0.4: see the row 0.4: CI time) | `.ci/run` prints its wall time; the README records it | met on 8 cores: `.ci/run` on a clean clone of commit 6ab63e2 took 2633 s (44 min) for pytest, the layout scripts and the three sign-offs, against 60 min. Open: a 2-core machine would need some 170 minutes, more than CI's 120; the trim bench's 30 samples took 10,118 s of ngspice CPU in that run (cpu_s) |
| 2nd review, case 1 | drift measured only on matched devices | trim bench: every tt mismatch sample re-measured at 1.08 V/105 C and 1.32 V/0 C with its own draw and 27 C codes; project row offset_drift_mismatch (+-3 mV, 30 samples) | met: the case held for the plan (doc/design_review.rst). CI run: -1.305 to +1.281 mV over the 30 samples |
| F1 | the frequency trim ran out at both process ends; I_H overloaded the latch | lufsd_cmp redesigned: thresholds +-n*I_H*R (a source-degenerated pair, I_H steered into one source); ftdac a PMOS current divider (doc/interfaces.md). Block bench cmp at every corner: eps_mv, the FT map, the ftdac output device's least Vds over a cycle (ft_vds_min_v). Trim bench: freq_27c_mhz and ft_code; project rows freq_trim_27c (every corner) and freq_trim_27c_mismatch (30 samples), 1.05 MHz +-5 %; row freq_trimmed | met. CI run: every process corner trims at 27 C to 1.023-1.076 MHz (FT 6, 8, 11) and every sample to 1.025-1.077 MHz (FT 8-10): a code to spare at each end; after the trim the corners read 0.991-1.083 MHz (5 % inside 0.7-1.3 is 0.735-1.235). epsilon at FT 8 36.9-45.6 mV over the corners, 39.1-42.1 mV over the samples (row cmp_eps_mismatch); least ftdac Vds 0.197 V (ss_hot) |
| F2 | the trim could return a worse code; the osdac's carries coarsely matched | lufsd/trim.py: FT first, OS at the final FT, the best measured code returned, the neighbour measured where the step is uncertain; tests/test_trim.py (test_a_second_measurement_worse_than_the_first_is_not_returned, test_ci_sample_2_the_worse_second_measurement_is_not_returned, test_ft_moving_the_duty_does_not_corrupt_the_os_step, test_unequal_codes_offered_in_both_orders, test_codes_come_back_in_their_places and others); osdac bench on samples with the 15/16, 31/32, 47/48 steps, project row osdac_dnl_mismatch; trim bench, row offset_trimmed | met. 79 tests pass. Osdac ladder of composite 0.6u x 16u units: 31/32 step sigma 0.18 nA, DNL at most 0.344 LSB over 30 samples (CI run). Offset after trim -0.254 to +0.279 mV, 1-3 measurements a die (CI run) |
| F3 | the start-up row could not fail | lufsd_int makes HLD (EN low or the start-up hold), which parks the comparator: OUT's first edge is the loop's first decision; the startup bench prints both edges; `[[fault]]` startup_hold_late (tests/faults/startup_hold_late.patch: the hold's timer nine times too slow) must fail startup_edge | met. CI run: first edge 3.13-3.70 us at every corner; the fault is caught (CI run: faults passed; a scratch run of the patched copy at tt gave a first edge of 14.1 us) |
| F4 | comparator figures missing at ff_cold and taken at the wrong common mode | block bench cmp at each corner's V_CMI (from the bias fixture), through the runner's rerun rule, the real fbdac in its mini loop; delta at the fbdac's current crossing against OUT; crowbar from one copy at FT 8, oscillating and held; loop bench ftskew against it (row ft_skew); the model bench's cmp deck (benches/model/cmp.sp) at each corner's V_CMI from its currents deck and at the loop's slope I_fb/C: eps_hi, eps_lo, t_d rise and fall at the fbdac's current crossing, delta, input capacitance, into the model's parameters | met. Figures at all five corners, each at its first attempt (doc/blocks.md); delta -0.45 to +0.04 ns; the loop's equivalent skew (ft_skew) -0.160 to +0.118 ns over the corners, 0.118 ns at tt against 0.042 ns from the bench (extracted), same sign and size; crowbar at most 0.50 uA (ff_hot). CI run 0.3: the model takes t_d and delta from the cmp deck at every corner; model_match 0.00011-0.00024 |
| F5 | full scale not +-250 mV at the corners | vi bench G at every corner; dc bench full_scale_mv (0.5 over the duty gain) at every corner | met. CI run: full scale 250.4 mV at tt, 223.7 mV at ff_cold (the smallest), 291 mV at ss_hot: +-200 mV at least 10 % inside it everywhere. The datasheet (release 0.3) reports it |
| lesser: osdac fallback | the osdac's ss_cold codes were a bench artefact | benches/blocks/osdac.py: a fresh operating point a code; a point solved by ngspice's transient fallback fails the bench | met: none fell back at any corner; ss_cold monotonic (steps 0.906-0.944 nA) |
| lesser: ftdac m copies | the pending row on the ftdac's m copies rested on a wrong premise | the new ftdac's legs are separate instances where they must match among themselves; the comparator-and-ftdac mismatch run is row cmp_eps_mismatch (30 samples) | met: the pending row is removed; epsilon 39.1-42.1 mV over the samples (CI run) |
| lesser: fbdac and osdac noise (0.3) | their noise is in no bench; the int bench refers noise with 2 uS at every corner | model bench, benches/model/noise.sp: .noise of the fbdac (Q high) and the osdac at its code, each a differential current at the nodes, referred to the input with the corner's own G (g_us), every corner | measured, budget open. CI run 0.3: fbdac 28.3-35.4 uV, osdac 3.8-5.0 uV, with the sinks 34.6-43.0 uV against 30 (signoff/pending, budget.int.noise) |
| lesser: 5 ns step (0.3) | the loop frequency reads about 1 % high at a 5 ns maximum step | doc/datasheet.md states it beside the table of every row (doc/datasheet.py writes it) | met (datasheet) |
| lesser: drift against correction (0.3) | mismatch drift is 16-20 % of the trimmed correction | the trim bench prints each sample's OS code and drift; doc/datasheet.md plots drift against the trimmed correction with its least-squares slope, and extrapolates to the +-16 mV range (doc/datasheet.py) | met (datasheet, from CI run 0.3) |
| lesser: timestep stops | the cause of ngspice's "timestep too small" stops stays a design note; the bounded rerun stays and the block benches get it too | benches/ngspice_runner.py: every command bench and block deck (through run_deck.py) reruns a stop at most twice with another maximum step, every attempt's log kept | met for the rerun; cause open (doc/design-notes.md, "Benches", with the counts of the CI runs) |
| G1 | the counted read-out cannot keep the headline (release 0.4 states it, 0.5 fixes it) | lufsd/model.py `Readout` (OUT's edges moved to the next sample of the counting clock); tests/test_model.py (edges to the next sample, held high time equal to the count of high samples at 1, 2 and 4 samples a clock, white density f/(3 fs^2) within 1 dB); model bench `sndr_readout_db` at every corner, project row sndr_readout (56 dB, stretch); doc/interfaces.md "Resolution" (formula, figures, window for a given resolution) and the datasheet's text | stated, unmet (signoff/pending, stretch.sndr_readout). CI run 0.4: sndr_readout 47.9 (ss_hot) to 51.1 dB (ff_cold), 49.6 dB at tt, against the modulator's 61.7-63.0 dB (row sndr) |
| G2 | the specification's check was incomplete | `[[fault]]` vi_degeneration_rhigh (R_S in rhigh: a circuit slip that moves the model's sndr) and cmp_x_strap (a Metal3 strap on the comparator's X node, caught by the extracted cmp_td of signoff/lufsd_cmp.toml), beside startup_hold_late and demod_window_late; the 5 % derate in flow/constraint.sdc (every repair) and flow/report.tcl (the flow bench fails if the report does not show it); the eight locked rows (full_scale, cm_phase_margin, demod_failures, flow_setup_slow/fast, flow_hold_slow/fast, flow_drc) copied from the lock; cm_phase_margin by Middlebrook's double injection on the CM feedback line (benches/blocks/int_probe.py), the old return ratio printed beside it | met. CI run 0.4: the four planted faults caught (signoff run: faults 3 of 3 for the loop, 1 of 1 for lufsd_cmp); flow slack with the derate: setup 1.576 ns (slow) and 1.830 ns (fast), hold 0.341 and 0.130 ns (0.052 ns at fast without it in CI run 0.3), no DRC violation; full_scale 250.4 / 250.5 mV at tt (vcm 0.70 / 0.80 V); cm_phase_margin 76.6 (ff_cold) to 79.1 deg (ss_hot), the sinks' return ratio 77.4-79.9 deg beside it; demod_failures 0 |
| G3 | the simulator stops at a crossing the specification allows | the review's lead (lufsd_int's parking switches) tested: at the reproduced stops neither switch had Vds near zero, and without them the ff 105 C 1.08 V deck still stopped in 4 of 6 runs; pivrel=1e-6 in [spice]; the dc bench at the four crossings and five corners, both vcm (doc/blocks.md, "Crossings") | open (signoff/pending, sim.stops): the cause is not found. With pivrel the ff 105 C 1.08 V case runs through at its first attempt; ss MOS with bcs passives at vcm 0.80 V stops on all three attempts, ss_cold needs its second or third. Rerun counts, CI run 0.3: 10 of 35 trim runs, 3 of 10 dc runs, the model bench's ss_cold dc at its third attempt; CI run 0.4: 16 of 35 trim runs (10 once, 6 twice), 1 of 10 dc runs (ss_cold, vcm 0.80 V), 1 of 5 ftskew runs (ss_cold), and in the model bench one 27 C trim (tt) and one dc run (ss_hot) at their second attempt; startup none. pivrel did not lower the trim bench's count |
| G4 | the trim lost dies to measurement noise | lufsd/trim.py: `noise=` (window_noise: the loop's 2.2e-4 over 10 periods and the count's quantisation), a step taken only from codes far enough apart for that noise, bad data only beyond 4 sigma, the answer's `duty_noise`; `--periods`, `--clock-mhz`; tests/test_trim.py, test_noisy_dies_keep_their_codes (1,000 dies a case, fixed seeds) | met for losses: no die left without codes at any noise tried. Listed figure, the share within +-1 mV (realistic / harsh dies): 10 periods exact 100 / 100 %; 10 periods counted at 100 MHz 90.0 / 86.2 %; 1,000 periods counted 100 / 100 %; 3e-4 rms 99.9 / 100 %; 1e-3 rms 96.4 / 93.2 % (release 0.3's procedure lost 20 / 36 and 222 / 235 dies of 1,000 at the last two) |
| G5 | cmp_skew could not resolve its limit | benches/blocks/cmp_x.sp: a second transient with 20 ps breakpoints from 3 ns before to 3 ns after each edge found by the first, every delay one trig-targ difference, an edge outside its window fails the run; checked at tt against 10 ps everywhere (-4.76 against -4.72 ps) | met. CI run 0.4: cmp_skew -7.6 (ss_cold) to -4.1 ps (ff_cold), -4.9 ps at tt (was 0 to 0.05 ns, unresolved) |
| lesser: skew sign (0.4) | ftskew's sign disagreed with the model's | doc/interfaces.md, "Skew": delta = (OUT rise - DAC rise) - (OUT fall - DAC fall), OUT's duty = the DAC's - delta f; loop bench ftskew prints skew_eq_ns = -(duty change)/(frequency change) | settled. CI run 0.4: ft_skew -0.072 (ss_cold) to +0.151 ns (ff_cold), 0.115 at tt; the figure sits within the bench's duty resolution (about 1e-4 of duty over 0.84 MHz, about 0.1 ns: the step sequence alone moved it at tt from -0.118 to +0.007 ns, doc/benches.md) |
| lesser: cross-coupled loads (0.4) | drawn as two single devices 4.8 um apart, no dummies | layout/lufsd_cmp.py: XX1 and XX2 mirror images on one diffusion on the cell's axis, 0.88 um apart, a dummy at each end (XDM1, XDM2 in the schematic, off); equal fingers are not drawable (0.175 um, off the PCell's grid) | met: DRC and LVS clean (CI run 0.4, signoff/lufsd_cmp.toml); epsilon and its offset on the extracted cell within 0.02 mV of release 0.3's at every corner, t_d 0.5-0.7 ns longer |
| 0.4: crossings | each block's shortest bench once at ss_cold, ff 105 C 1.08 V, ss MOS with bcs passives (0 C, 1.08 V) and ff MOS with wcs passives (105 C, 1.32 V) | signoff/lufsd_crossings.toml and the drawn cells' *_crossings.toml; doc/blocks.md, "Crossings" (every block bench, cmp_x, fbdac_x, int and the loop's dc bench) | run, outside CI. No block stops working; new budget miss: the FT span's upper end 1.444-1.448 against 1.45 at two crossings (signoff/pending, budget.ftdac.span); the V-I's noise reaches 60.0 uV; the dc bench gives no figure at ss MOS with bcs passives, vcm 0.80 V (sim.stops) |
| 0.4: CI time | CI took 2356 s; the specification aims at 30 minutes | dc bench in one paused transient with 10-period windows (the model bench runs the same), startup's zero-input run 20 us, pivrel; `.ci/run` prints its wall time | unmet: CI run 0.4 took 3262 s (54 min) on 8 cores: the loop's rows 1940 s, its three faults 1214 s (the new circuit fault reruns the model bench at five corners), the drawn cells the rest. The trim bench's 30 samples (about 16 min) and the model bench are the cost; the 30-minute aim is written down as missed, under CI's 120 minutes on this machine, over them on 2 cores (estimate) |
| 0.4: style | source files opened with 10-40 lines of essay | every file in spice/, rtl/, benches/, lufsd/, layout/ and doc/*.py opens with a title; the user guide is doc/circuits.md, benches.md, block-benches.md, model.md, demodulator.md, layout.md, generators.md | done (the before-stop hook's check of the openings finds none longer than a title) |
