# lufsd review table

Each finding of the design review of the plan (lufsd design review, findings R1 to R9), of
the second review of the plan (its case 1) and of the review of release 0.1 (F1 to F5 and
the lesser items), the test or run in this project that covers it, and its state. Figures
name the run that made them: "CI run" is `.ci/run` of this release on a clean clone (its
figures are in the README's table); "block bench X" is
`signoff sim signoff/lufsd.toml X --corner C`; doc/blocks.md and doc/layout.md give the
commits and commands of the block figures.

| id | finding | test or run that covers it | state |
|---|---|---|---|
| R1 | offset DAC stepped 1 mV, code 32 not zero | block bench osdac (every code: step_min_na, step_max_na, zero_na, dnl_max_lsb, monotonic) at every corner; tests/test_trim.py (a +-16 mV sample trims to within 1 mV; a second measurement refines the step); trim bench, rows offset_trimmed (30 samples) | met at tt, open at two corners. osdac at tt: steps 0.94-1.07 nA (0.47-0.54 mV), code 32 at 0.06 nA, DNL 0.12 LSB, monotonic (doc/blocks.md). Unit tests pass. Full run: offset after trim -0.27 to +0.58 mV over 30 samples. Open: at ss_cold two codes of the sweep came out 16-20 nA low; at ff_hot the largest step is 1.51 nA and the current 0.32 uA |
| R2 | V-I gain undefined by a factor of two, 2/gm left out | block bench vi (g_us, icm_p_ua, icm_n_ua) at every corner; dc bench prints the loop's duty gain (gain_per_v) at every corner | met at tt, open at two corners. vi: G 1.999 uS at tt and 0.68 uA of CM current a node. Full run: the loop's duty gain is 2.09 per volt at tt, within 2 +-10 %. Open: G is 1.70 uS at ss_hot and 2.25 uS at ff_cold (rppd corners and 2/gm) |
| R3 | start-up did not fit 5 us | startup bench at every corner and at vd = -200, 0, +200 mV: V(INTP), V(INTN), V(IBIAS) at EN, first and second OUT edge, periods 5-35 us; rows startup_edge, startup_osc_pos, startup_osc_neg | met at every corner (full run). First edge 0.22-0.28 us: the comparator settles into its high state at EN. Second edge 2.1-3.5 us: the loop's first threshold crossing. 5-9 periods at +-200 mV. At EN, V(INTP) = V(INTN) = V(IBIAS). Fixes: a one-shot and a hold (doc/design-notes.md) |
| R4 | IBIAS went to 10 V while disabled | startup bench: vibias_at_en_*_v (EN low) and ibias_pin_en_low_*_ua at every corner; block bench bias: vibias_off_v | met (full run and block bench bias). With EN low, V(IBIAS) is 0.51-0.66 V over the corners and the pin takes 0.94 uA, the 10 MOhm the rest. VDD current with EN low is 0.2-67 nA (bias block) |
| R5 | DAC-to-OUT edge skew moves the duty | block bench cmp: skew_ns at every corner (Q, QB and OUT from one node at equal depth); the model that carries delta is release 0.3 (pending) | comparator part met: delta -0.01 ns at tt, ss_hot, ss_cold and ff_hot. At ff_cold this run gave no figure: the block bench's transient stopped. The model that carries delta is release 0.3 and stands in signoff/pending |
| R6 | frequency DAC lever and sign | block bench cmp: eps_mv and the loop frequency at every FT code (freq_code_N_mhz, fstep_max_pct, fspan_lo, fspan_hi) at every corner | met at tt except span. Monotonic; steps 2.5-4.9 % at tt. Open: the span is 0.78-1.34 of f(8), against 0.65-1.45. Full run: freq_trimmed 0.85-1.30 MHz at every corner |
| R7 | offset budget left out the tails; load sizes broke INL headroom | block bench vi at ss_cold with `--at vcm=0.8`: vds_in_min_v; `--samples 10` at tt: sigma of offset_mv; trim bench: sigma of trim.offset_untrimmed_mv over 30 samples; dc bench: inl at vcm 0.70 and 0.80 V | met. At ss_cold, vcm 0.80 V, the input Vds is 0.176 V (asked >= 0.1 V); at vcm 0.70 V the tail Vds is 0.240 V. Offset sigma of the macro is 3.39 mV over 30 samples (budget 3.4; stretch row <= 5.3). Full run: INL <= 0.121 % at every corner and both vcm |
| R8 | noise budget did not add up | block bench vi: noise_uv (input-referred, 20 Hz-10 kHz, .noise) at every corner; block bench int: noise_uv of the CM sinks | at the limit at tt, open elsewhere. V-I noise 50.1 uV at tt (budget 50), 59.1 uV at ss_hot. The int sinks give 13.2 uV. Open: no bench yet takes the fbdac and osdac noise into the 30 uV figure |
| R9 | CI time unbudgeted | `.ci/run` prints its wall time; the README records it | met on 8 cores: `.ci/run` on a clean clone of commit a6b13e9 took 1653 s (27.6 min) for pytest and the whole sign-off, against 60 min. Open: a 2-core machine would need about four times as long, more than CI's 120 minutes |
| 2nd review, case 1 | drift measured only on matched devices | trim bench: every tt mismatch sample re-measured at 1.08/1.32 V and 0/105 C with its own draw and 27 C codes; project row offset_drift_mismatch (+-3 mV, 30 samples) | met: the case held for the plan (doc/design_review.rst). CI run of a6b13e9: the worst drift of each of the 30 samples lies between -1.45 and +1.17 mV |
