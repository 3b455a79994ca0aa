# lufsd review table

Each serious finding of the design review of the plan (lufsd design review, findings R1
to R9), the test or run in this project that covers it, and its state. Figures name the
run that made them: "full run" is `signoff run signoff/lufsd.toml` of this release (its
figures are in the README's table); "block bench X" is
`signoff sim signoff/lufsd.toml X --corner C`. The cases of the second review of the plan
are in `doc/design_review.rst`; its case 1 is the last row here.

| id | finding | test or run that covers it | state |
|---|---|---|---|
| R1 | offset DAC stepped 1 mV, code 32 not zero | block bench osdac (every code: step_min_na, step_max_na, zero_na, dnl_max_lsb, monotonic) at every corner; tests/test_trim.py (a +-16 mV sample trims to within 1 mV; a second measurement refines the step); trim bench, rows offset_trimmed (30 samples) | R1_STATE |
| R2 | V-I gain undefined by a factor of two, 2/gm left out | block bench vi (g_us, icm_p_ua, icm_n_ua) at every corner; dc bench prints the loop's duty gain (gain_per_v) at every corner | R2_STATE |
| R3 | start-up did not fit 5 us | startup bench at every corner and at vd = -200, 0, +200 mV: V(INTP), V(INTN), V(IBIAS) at EN, first and second OUT edge, periods 5-35 us; rows startup_edge, startup_osc_pos, startup_osc_neg | R3_STATE |
| R4 | IBIAS went to 10 V while disabled | startup bench: vibias_at_en_*_v (EN low) and ibias_pin_en_low_*_ua at every corner; block bench bias: vibias_off_v | R4_STATE |
| R5 | DAC-to-OUT edge skew moves the duty | block bench cmp: skew_ns at every corner (Q, QB and OUT from one node at equal depth); the model that carries delta is release 0.3 (pending) | R5_STATE |
| R6 | frequency DAC lever and sign | block bench cmp: eps_mv and the loop frequency at every FT code (freq_code_N_mhz, fstep_max_pct, fspan_lo, fspan_hi) at every corner | R6_STATE |
| R7 | offset budget left out the tails; load sizes broke INL headroom | block bench vi at ss_cold with `--at vcm=0.8`: vds_in_min_v; `--samples 10` at tt: sigma of offset_mv; trim bench: sigma of trim.offset_untrimmed_mv over 30 samples; dc bench: inl at vcm 0.70 and 0.80 V | R7_STATE |
| R8 | noise budget did not add up | block bench vi: noise_uv (input-referred, 20 Hz-10 kHz, .noise) at every corner; block bench int: noise_uv of the CM sinks | R8_STATE |
| R9 | CI time unbudgeted | `.ci/run` prints its wall time; the README records it | R9_STATE |
| 2nd review, case 1 | drift measured only on matched devices | trim bench: every tt mismatch sample re-measured at 1.08/1.32 V and 0/105 C with its own draw and 27 C codes; project row offset_drift_mismatch (+-3 mV, 30 samples) | C1_STATE |
