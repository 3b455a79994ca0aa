# lufsd loop benches

This guide is for you if you run or change the loop benches (dc, startup, power, ftskew,
trim), the block decks that go through `benches/run_deck.py`, or the runner they share,
`benches/ngspice_runner.py`. The rows they judge are in the lufsd specification (section 5)
and the project's own rows in `signoff/lufsd.toml`; the measurement definitions are the
specification's (section 4).

## Running a bench

signoff runs each bench once for each corner (and each mismatch sample where a row asks for
samples), from the project's root, with these variables:

| variable | what it holds |
|---|---|
| `SIGNOFF_DIR` | the run folder: everything a bench writes goes there |
| `SIGNOFF_HEADER` | the corner's header: model libraries, solver options (`[spice]`), `.temp`, `.param vdd` |
| `SIGNOFF_NETLIST` | the leaf cells: the drawn comparator and fbdac extracted, the other blocks' schematics |
| `SIGNOFF_CORNER`, `_PROCESS`, `_VDD`, `_TEMP` | the corner |
| `SIGNOFF_SEED` | the mismatch sample's seed (empty for the nominal run) |
| `SIGNOFF_<NAME>` | a row's `at` parameter, such as `SIGNOFF_VCM` for the dc bench |

While you work, run one bench at one corner:

    signoff sim signoff/lufsd.toml dc --corner ss_cold --at vcm=0.8 -j 2
    signoff sim signoff/lufsd_crossings.toml dc --corner ff_hot_lv --at vcm=0.7 --out build/crossings -j 2

`signoff sim ... trim --corner tt` also runs the 30 mismatch samples; add `--samples N` for
fewer. Benches share no results and write no cache.

Every bench prints `name = number` lines (its figures) and one `simulated:` line that says
what ran: the corner, nominal or the sample's seed, the temperatures ngspice reported, the
attempt that gave the figures and the subcircuits and kit devices of the netlist signoff
supplied. A waveform a bench cannot measure (truncated, too few periods), a figure that is
not a finite number, or a netlist with no kit device makes it exit non-zero.

## The runner (`benches/ngspice_runner.py`)

Every command bench (loop_bench.py, trim_bench.py, run_deck.py, blocks/osdac.py and the model
bench) runs ngspice through this module.

- `write_deck()` writes a plain deck into the run folder: its title, then the corner's header
  and cells, then the deck's body (its relative `.include`s of `benches/` and `spice/` made
  absolute), then `.param tmax=...`, the corner's parameters and any extra lines.
  A parameter reaches a deck as `.param NAME=VALUE` behind its body when signoff sets
  `SIGNOFF_NAME` and the deck itself declares NAME with a top-level `.param` (its default).
  signoff's own variables (corner, process, vdd, temp, seed, dir, header, netlist, tmax) are
  never deck parameters.
- `run_batch()` runs `ngspice -b` on a deck with the bounded rerun rule: a run that ngspice
  stops with "timestep too small" runs again with another maximum step, at most twice more.
  Every attempt's log stays (`NAME_attempt1.log` ...; `NAME.log` is the last). Any other
  ngspice error, or a third stop, fails the bench. ngspice runs under `stdbuf -oL` so that
  its notes on stderr stay in order with the deck's echo lines.
- The maximum steps of the attempts are the deck's own `.param tmax=X`: X, then 10 % shorter,
  then 10 % longer. A deck that names no tmax gets one attempt, since a rerun would repeat
  the same run. The loop decks and the paused loop transients (`TMAX`) use 10 ns with
  `chgtol=1e-17` ("Solver options", below); the rerun is a guard, and no run of this
  release's study or CI needed it.
- `Pipe` is one ngspice process in pipe mode (`ngspice -p`), one command at a time, fenced by
  an echo; an error or a stop raises at the command that met it. `Pipe.tran()` starts a
  transient paused at a given time and `run_until()` resumes it to the next pause, so that a
  bench can look at the waveform and decide how far to go. ngspice keeps `stop when`
  conditions after `resume`, so each pause first deletes the old one. `with_reruns()` gives
  a pipe-mode job the same rerun rule: the job starts again from its first transient with
  the next maximum step.
- `errors()`, `stopped()`, `analysis_temps()` and `op_fallbacks()` read a log: ngspice's
  error lines (less the harmless "no simulations run" of a deck whose analyses are all in
  its control section), a stop, the temperatures of the analyses, and the operating points
  ngspice solved by its transient fallback (gmin and source stepping failed; the point is a
  transient's end, possibly a latch left metastable).
- `simulated()` prints the `simulated:` line, counting the subcircuits and kit devices inline
  or included (signoff writes a drawn cell's extraction to a file it includes, and with
  `--schematic` every cell inline). `fig()` prints a figure and refuses a value that is not
  a finite number; `figures()` reads a deck's figures from its log and refuses a line of
  that form it cannot parse (a failed measure, an unset vector).

## Solver options

The `[spice]` options of `signoff/lufsd.toml` reach every deck through the header:
`reltol=1e-4 rshunt=1e12 pivrel=1e-6 chgtol=1e-17`, trapezoidal integration. The drawn cells'
own configurations (`signoff/lufsd_cmp.toml`, `signoff/lufsd_fbdac.toml`, and through them the
crossings ones) carry `chgtol=1e-17` alone. The loop's transients take a 10 ns maximum step:
`TMAX` in the runner for the paused transients (dc, trim, the model bench's trim) and
`.param tmax=10n` in startup.sp, ftskew.sp and power.sp. The block decks keep their own
(cmp and the model's cmp deck 5 ns, cmp_x 1 ns, int 2 ns, bias and osdac_settle 5 ns).

- `chgtol=1e-17` (release 0.4.1): the charge tolerance of the truncation-error control (default
  1e-14 C). It cures the "timestep too small" stops (design review of release 0.4, H1;
  doc/design-notes.md, "Benches"): the default is above the whole charge swing of every
  comparator node (0.6 to 6.5 fC), so the step control does not watch them and steps across
  a decision in one 2-5 ns step; PSP103 has no voltage limiting, Newton runs away to NaN, and
  ngspice 45 retries a rejected point from that last iterate, down to the least step. With
  the tolerance below the swing the step shortens at each decision. It also makes the figures
  more accurate: release 0.4's options read the loop's frequency 0.06-0.29 % high and the
  comparator's skew up to 0.16 ns off (tables below).
- `pivrel=1e-6` (release 0.4): the sparse solver's relative pivot threshold (default 1e-3).
  Before the cause was found it removed some of the stops (all of the dc bench's at
  ff_hot_lv); kept, and not tried without it since.
- `rshunt=1e12` puts 1 TOhm from every node to ground: 1 pA at 1 V, 0.2 % of the offset
  DAC's 0.5 nA unit.

The bounded rerun stays in the runner as a guard; the `simulated:` line says which attempt
gave the figures. No run with these options and steps has needed it (counts below); one that
does is a defect to read, not a figure to take.

### Charge tolerance against maximum step (release 0.4.1)

The dc bench (`signoff sim signoff/lufsd.toml dc --corner C`, vcm 0.70 and 0.80 V) at three
corners for chgtol 1e-15, 1e-16 and 1e-17 against a maximum step of 5, 10 and 20 ns (`TMAX`;
the rerun's steps are 10 % shorter and longer), and release 0.4's options (no chgtol,
5 ns). Run on 2026-12-23 on the netlists of commit 4844cb5 (the offset DAC's leg cascodes
and the V-I's mirror units as m groups: 276 kit devices in the schematic, 295 in the
`simulated:` line with both drawn cells extracted), each set in a scratch copy that differed
only in `[spice] options` and `TMAX`, two benches (four ngspice runs) at a time on a shared
8-core machine. CPU seconds move with the load by about 10 %: side by side at tt, 1e-17 at
10 ns and 1e-16 at 5 ns took 149 + 149 and 153 + 148 s. "attempt" is the one that gave the
figures, "stop x3" a run stopped on all three; "agrees" is against 1e-17 at 5 ns, within
0.05 % of frequency and 1e-4 of duty at both common modes.

| chgtol, maximum step | corner | cpu_s 0.70 / 0.80 V | attempt | freq_0, MHz | duty_0 | inl, % FS | agrees |
|---|---|---|---|---|---|---|---|
| release 0.4 (none), 5 ns | tt | 129 / 130 | 1 / 1 | 1.02099 / 1.02166 | 0.49995 / 0.49998 | 0.0616 / 0.0654 | no: f 0.29 %, duty 1.1e-04 |
| release 0.4 (none), 5 ns | ss_cold | 124 / 126 | 1 / 1 | 0.88515 / 0.88548 | 0.49998 / 0.49995 | 0.0570 / 0.0732 | no: f 0.06 %, duty 5.0e-05 |
| release 0.4 (none), 5 ns | ff_cold | 157 / 158 | 1 / 1 | 1.19601 / 1.19753 | 0.49997 / 0.50011 | 0.0809 / 0.0790 | no: f 0.28 %, duty 1.1e-04 |
| 1e-15, 5 ns | tt | 284 / 127 | 3 / 1 | 1.01812 / 1.01872 | 0.49986 / 0.49986 | 0.0638 / 0.0624 | yes |
| 1e-15, 5 ns | ss_cold | 176 / - | 1 / stop x3 | 0.88465 / - | 0.49993 / - | 0.0544 / - | yes (one vcm) |
| 1e-15, 5 ns | ff_cold | 177 / 175 | 1 / 1 | 1.19326 / 1.19417 | 0.50007 / 0.50006 | 0.0845 / 0.0815 | yes |
| 1e-15, 10 ns | tt | 119 / 116 | 1 / 1 | 1.01809 / 1.01866 | 0.49987 / 0.49986 | 0.0639 / 0.0626 | yes |
| 1e-15, 10 ns | ss_cold | 149 / 150 | 1 / 1 | 0.88461 / 0.88502 | 0.49993 / 0.49993 | 0.0543 / 0.0754 | yes |
| 1e-15, 10 ns | ff_cold | 209 / 149 | 2 / 1 | 1.19321 / 1.19411 | 0.50007 / 0.50006 | 0.0843 / 0.0818 | yes |
| 1e-15, 20 ns | tt | 146 / 128 | 2 / 1 | 1.01796 / 1.01847 | 0.49987 / 0.49986 | 0.0641 / 0.0630 | yes |
| 1e-15, 20 ns | ss_cold | 148 / 200 | 1 / 2 | 0.88450 / 0.88501 | 0.49993 / 0.49993 | 0.0544 / 0.0753 | yes |
| 1e-15, 20 ns | ff_cold | 269 / - | 2 / stop x3 | 1.19307 / - | 0.50007 / - | 0.0847 / - | yes (one vcm) |
| 1e-16, 5 ns | tt | 147 / 149 | 1 / 1 | 1.01811 / 1.01868 | 0.49987 / 0.49986 | 0.0638 / 0.0624 | yes |
| 1e-16, 5 ns | ss_cold | 198 / 206 | 1 / 1 | 0.88460 / 0.88502 | 0.49993 / 0.49993 | 0.0545 / 0.0754 | yes |
| 1e-16, 5 ns | ff_cold | 194 / 200 | 1 / 1 | 1.19315 / 1.19414 | 0.50008 / 0.50007 | 0.0854 / 0.0825 | yes |
| 1e-16, 10 ns | tt | 126 / 122 | 1 / 1 | 1.01806 / 1.01863 | 0.49987 / 0.49986 | 0.0637 / 0.0623 | yes |
| 1e-16, 10 ns | ss_cold | 319 / 310 | 2 / 2 | 0.88458 / 0.88500 | 0.49993 / 0.49993 | 0.0545 / 0.0754 | yes |
| 1e-16, 10 ns | ff_cold | 171 / 174 | 1 / 1 | 1.19312 / 1.19410 | 0.50008 / 0.50007 | 0.0854 / 0.0824 | yes |
| 1e-16, 20 ns | tt | 129 / 134 | 1 / 1 | 1.01791 / 1.01848 | 0.49987 / 0.49986 | 0.0637 / 0.0623 | yes |
| 1e-16, 20 ns | ss_cold | 167 / 388 | 1 / 3 | 0.88443 / 0.88483 | 0.49993 / 0.49993 | 0.0545 / 0.0754 | yes |
| 1e-16, 20 ns | ff_cold | 175 / 164 | 1 / 1 | 1.19312 / 1.19412 | 0.50008 / 0.50007 | 0.0855 / 0.0825 | yes |
| 1e-17, 5 ns | tt | 204 / 203 | 1 / 1 | 1.01812 / 1.01869 | 0.49987 / 0.49986 | 0.0638 / 0.0624 | reference |
| 1e-17, 5 ns | ss_cold | 180 / 186 | 1 / 1 | 0.88460 / 0.88502 | 0.49993 / 0.49993 | 0.0545 / 0.0754 | reference |
| 1e-17, 5 ns | ff_cold | 239 / 232 | 1 / 1 | 1.19316 / 1.19415 | 0.50008 / 0.50007 | 0.0853 / 0.0824 | reference |
| 1e-17, 10 ns | tt | 142 / 145 | 1 / 1 | 1.01808 / 1.01865 | 0.49987 / 0.49986 | 0.0638 / 0.0623 | yes |
| 1e-17, 10 ns | ss_cold | 171 / 179 | 1 / 1 | 0.88456 / 0.88498 | 0.49993 / 0.49993 | 0.0544 / 0.0753 | yes |
| 1e-17, 10 ns | ff_cold | 216 / 203 | 1 / 1 | 1.19313 / 1.19411 | 0.50008 / 0.50007 | 0.0853 / 0.0823 | yes |
| 1e-17, 20 ns | tt | 149 / 150 | 1 / 1 | 1.01795 / 1.01852 | 0.49987 / 0.49986 | 0.0637 / 0.0623 | yes |
| 1e-17, 20 ns | ss_cold | - / 184 | stop x3 / 1 | - / 0.88488 | - / 0.49993 | - / 0.0754 | yes (one vcm) |
| 1e-17, 20 ns | ff_cold | 186 / 188 | 1 / 1 | 1.19321 / 1.19411 | 0.50008 / 0.50007 | 0.0854 / 0.0824 | yes |

Six runs a set (both common modes at the three corners), CPU s summed and runs rerun:
release 0.4's options 824 s, none; 1e-15: 938 (5 ns; one at attempt 3, one stopped on all
three), 890 (10 ns; one), 891 (20 ns; three, and one stopped on all three); 1e-16: 1094
(5 ns; none), 1222 (10 ns; two), 1158 (20 ns; one at attempt 3); 1e-17: 1244 (5 ns; none),
1056 (10 ns; none), 856 (20 ns; ss_cold 0.70 V stopped on all three).

- Every set with chgtol gives the same figures: frequency within 0.022 %, duty_0 within
  1.1e-5 (2e-6 for 1e-16 and 1e-17) and inl within 0.001 % FS of the reference, 20 ns included (without chgtol 20 ns read the
  frequency 3 % high: doc/design-notes.md, "Benches"). With the decisions watched, the step
  no longer buys accuracy; it decides whether a run stops. Release 0.4's options read the
  frequency 0.06-0.29 % high and duty_0 up to 1.1e-4 off.
- Without a rerun: 1e-16 at 5 ns, and 1e-17 at 5 and 10 ns. 1e-15 stopped at every step,
  1e-16 at 10 and 20 ns, 1e-17 at 20 ns: at ss_cold, and for 1e-15 at tt and ff_cold too.
- Chosen: 1e-17 at 10 ns. It and 1e-16 at 5 ns cost the same (1056 and 1094 s; side by side
  at tt 298 and 301 s); 1e-17 leaves the tolerance 60 times below the smallest node's swing,
  1e-16 only 6 times. 1e-17 at 5 ns costs 18 % more. Against release 0.4's options, where
  those go through at their first attempt, the cure costs the dc bench about 28 % CPU (1056
  against 824 s at these three corners).
- With the chosen set the dc bench then ran at ss_hot, ff_hot and the four crossings of
  signoff/lufsd_crossings.toml, each at its first attempt (doc/blocks.md, "Crossings").
  Release 0.4's options on the same netlists stopped there: ss_bcs_cold_lv vcm 0.70 on all
  three attempts, ss_bcs_cold_lv 0.80 and ff_wcs_hot_hv 0.80 at their second; ff_hot_lv,
  ss_hot and ff_hot went through.

### Benches that time edges, before and after

Before: release 0.4's options (no chgtol), 5 ns in the loop decks. After: `chgtol=1e-17`;
startup and ftskew at 10 ns, the others at their own step (cmp and the model's cmp deck 5 ns,
cmp_x 1 ns, fbdac_x the deck's own). cmp_x and fbdac_x run through their own configurations
(`signoff/lufsd_cmp.toml`, `signoff/lufsd_fbdac.toml`), which had no `[spice]` table before;
the model's cmp deck is the model bench's comparator deck (benches/model/cmp.sp) run alone
through run_deck.py at its default parameters (vcmi 0.58 V, slope 1.8e5 V/s, FT 8), not the
values the model bench passes it. Same netlists (commit 4844cb5), `--samples 0`, 2026-12-23.

| bench | figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|---|
| startup | first edge, us (startup_edge) | 3.262 | 3.262 | 3.329 | 3.330 |
|  | second edge, us | 4.681 | 4.681 | 4.707 | 4.713 |
| ftskew | f at FT 0 / FT 15, MHz | 0.6580 / 1.4895 | 0.6572 / 1.4851 | 0.5676 / 1.3002 | 0.5673 / 1.2977 |
|  | duty at FT 0 / FT 15 | 0.49995 / 0.49977 | 0.49989 / 0.49986 | 0.49997 / 0.49992 | 0.49994 / 0.49993 |
|  | skew_eq, ns (ft_skew) | 0.229 | 0.034 | 0.072 | 0.016 |
| cmp | eps at FT 8, mV | 40.86 | 40.87 | 43.84 | 43.84 |
|  | t_d rise / fall, ns | 26.91 / 27.77 | 26.96 / 27.67 | 26.60 / 26.84 | 26.64 / 26.91 |
|  | skew, ns | -0.086 | -0.009 | -0.025 | 0.004 |
|  | mini-loop f at FT 8, MHz | 1.0709 | 1.0698 | 1.0079 | 1.0071 |
| cmp_x | eps, mV (cmp_eps) | 41.606 | 41.606 | 45.846 | 45.846 |
|  | t_d rise / fall, ns (cmp_td) | 27.133 / 29.912 | 27.133 / 29.912 | 27.065 / 29.089 | 27.068 / 29.089 |
|  | skew, ps (cmp_skew) | -4.88 | -4.86 | -7.60 | -7.60 |
| fbdac_x | copy error, % (fbdac_ifb_copy) | 0.241 | 0.241 | 0.518 | 0.518 |
|  | up/down match, % (fbdac_updown_match) | 0.0000 | -0.0001 | -0.0000 | -0.0005 |
|  | glitch, fC (fbdac_glitch) | 0.126 | 0.114 | 0.206 | 0.202 |
| model's cmp deck | eps_hi / eps_lo, mV | 42.15 / 35.03 | 42.18 / 35.06 | 43.18 / 39.02 | 43.18 / 39.02 |
|  | t_d rise / fall, ns | 27.45 / 30.75 | 27.82 / 30.71 | 28.79 / 31.10 | 28.86 / 31.16 |
|  | skew, ns | 0.104 | -0.009 | -0.159 | -0.001 |
|  | mini-loop f, MHz | 1.0169 | 1.0136 | 0.9489 | 0.9483 |

- Every figure that is a row holds: startup's first edge within 0.4 ns and its period counts
  equal; ft_skew 0.034 ns against its +-1 ns; cmp_x's t_d, eps and skew within 0.004 ns,
  0.001 mV and 0.03 ps; fbdac_x's copy error within 0.0001 % and its match within 0.0005 %.
- What moves is what the default tolerance read poorly, the small charges and the skews. The
  comparator's skew in the cmp bench went from -0.086 to -0.009 ns at tt and the model
  deck's from +0.104 and -0.159 ns to -0.009 and -0.001 ns, now beside cmp_x's -0.005 and
  -0.008 ns on the extracted cell; ftskew's equivalent skew from 0.229 to 0.034 ns (tt) and
  0.072 to 0.016 ns (ss_cold), at the bench's own resolution of about 0.1 ns; the fbdac's
  glitch from 0.126 to 0.114 fC (0.111 with 1e-18) at tt. Loop frequencies read 0.05-0.3 %
  lower, as in the dc study.
- ftskew and startup at 10 ns agree with 5 ns under chgtol=1e-17 (ftskew: frequencies within
  0.01 %, duties within 1e-6, skew_eq 0.0335 against 0.0337 ns at tt and 0.0162 against
  0.0172 ns at ss_cold; startup's edges within 0.1 ns). The power bench at tt: 13.3469 uW
  before, 13.3460 uW after at 10 ns.
- cmp_x's figures do not move with chgtol (its 1 ns step and 20 ps breakpoints already follow
  the decision), fbdac_x's glitch does; both configurations now carry `chgtol=1e-17`, so every
  simulation of the drawn cells uses one tolerance. Neither costs time (cmp_x 17-20 s,
  fbdac_x 1-2 s a run).
- Cost, wall seconds of one run each (single-threaded, on the shared machine), before /
  after: startup 89 / 115 at tt and 93 / 108 at ss_cold; ftskew 126 / 201 and 181 / 172
  (before, FT 15 at ss_cold needed its third attempt); cmp 100 / 177 and 97 / 153; power 35 /
  56 at tt; model cmp deck 22 / 31 and 24 / 26.
- The cmp bench costs 55-80 % more with chgtol, and a 10 ns step does not win it back (tt 174
  against 177 s, ss_cold 153 against 153 s, figures within 0.01 ns and 0.001 mV): its time
  goes into the comparator's decisions. It keeps 5 ns.

### Reruns counted (release 0.4.1)

"attempt 2" and "attempt 3" lines of every run made for this section and for doc/blocks.md,
"Crossings" (a run is one transient or deck with the rerun rule; cmp_x and fbdac_x are decks
that signoff runs once, with no rerun, and none failed):

| options | runs | attempt 2 | attempt 3 | stopped on all three |
|---|---|---|---|---|
| release 0.4's (no chgtol, 5 ns): dc at tt, ss_cold, ff_cold, ss_hot, ff_hot and the three other crossings; startup, ftskew, cmp, the model's cmp deck at tt and ss_cold; power at tt | 27 | 2 | 1 | 1 |
| release 0.4.1's (chgtol=1e-17, 10 ns): dc, the step study's six, tt once more side by side, and the eight corners of doc/blocks.md; startup, ftskew (5 and 10 ns), cmp (5 and 10 ns), the model's cmp deck at tt and ss_cold; power at tt | 43 | 0 | 0 | 0 |
| 1e-15 at 5, 10 and 20 ns (dc study) | 18 | 4 | 1 | 2 |
| 1e-16 at 10 and 20 ns (dc study) | 12 | 2 | 1 | 0 |
| 1e-17 at 20 ns (dc study) | 6 | 0 | 0 | 1 |
| 1e-16 at 5 ns (dc study, tt twice) and 1e-17 at 5 ns (dc study) | 14 | 0 | 0 | 0 |

Release 0.4's stops on these netlists: dc at ss_bcs_cold_lv vcm 0.70 (all three attempts),
dc at ss_bcs_cold_lv 0.80 and ff_wcs_hot_hv 0.80 (attempt 2), ftskew at ss_cold, FT 15
(attempt 3).

## Block decks (`benches/run_deck.py`)

`python3 benches/run_deck.py benches/blocks/vi.sp` runs a plain block deck as a command
bench: the deck goes into the run folder with the corner's header and cells in front and
`.param tmax=...` behind, runs with the rerun rule, and its `name = number` lines pass
through after a `simulated:` line.

A deck with transients takes its maximum step from the parameter: `.param tmax=5n` in the
deck (its value, and its default when you run the deck alone), `.csparam tmaxv={tmax}` and
`tran 2n 10u 0 $&tmaxv` in its control section, or `.tran 2n 10u 0 {tmax}` in the netlist
part; the `.param tmax` written behind the body overrides the deck's own. A deck that never
names tmax runs once.

run_deck.py fails on any ngspice error, a third stop, an operating point ngspice solved by
its transient fallback, a figure line it cannot parse, or a deck that printed no figure.

## Test conditions (`benches/conditions.inc`)

Every loop deck includes the specification's test conditions (section 3): the 1.00 uA bias
with 10 MOhm and 1 pF, EN's 0-to-VDD step through 10 kOhm with 0.2 pF at the pin, the inputs
VINP = vcm + vd/2 and VINN = vcm - vd/2 each through 1 kOhm, 50 fF on OUT and the static
codes on OS[5:0] and FT[3:0]. The deck that includes it sets `.param vcm`, `ten` (EN's
rising step), `os` and `ft`, and defines node VDN, the differential input vd as a function
of time; vdd comes from the corner. The deck instantiates the macro between these nets.

## dc, startup, power and ftskew (`benches/loop_bench.py BENCH`)

loop_bench.py runs startup, power and ftskew as the plain deck `benches/BENCH.sp` through the
runner, then measures OUT. The deck gets the corner's header and the leaf cells in front, and
`.param tmax=...` and the corner's own parameters behind. The dc bench runs its five inputs in
one paused-and-resumed transient of `benches/loop_tran.py`, the loop transient it shares with
the trim bench (its deck and windows: "trim", below).

| bench | deck | what it runs | rows | also prints |
|---|---|---|---|---|
| dc | `loop_tran.py`'s deck | the five DC inputs -200, -100, 0, +100, +200 mV in one transient, mid codes, vcm from `SIGNOFF_VCM` | inl (`dc.inl_pct`) at vcm 0.70 and 0.80 V; full_scale at tt | each duty, frequency and period count, the duty gain, the full scale (0.5 over the gain), the polarity |
| startup | `startup.sp` | EN's step at vd = -200, 0, +200 mV | startup_edge (`startup.first_edge_us`), startup_osc_pos and _neg (`startup.periods_p200`, `_m200`) | the second edge, V(INTP), V(INTN), V(IBIAS) at EN's step, the pin current and VDD's current with EN low (design review R3, R4) |
| power | `power.sp` | zero input, mid codes, each block on its own supply source (`lufsd_core`) | power (`power.uw`) at tt | the current of each block |
| ftskew | `ftskew.sp` | zero input at FT 0 and at FT 15, OS 32, each a transient of its own | project row ft_skew | duty and frequency at each code |

- dc: each window holds exactly 10 whole periods, read as the transient runs, with the loop
  transient's rules ("trim", below): the first window (-200 mV) starts at the first rising
  edge 8 us (14 us at 80 C and above) or more after EN and after two earlier rising edges; each input step (the input
  source is altered while the transient is paused, just past the last window's final edge)
  is followed by the first rising edge at least 0.8 us after it, where the next window
  starts. That window is first guessed at the frequency just measured, scaled by 1 - v^2, and
  then read to its predicted last edge. At tt this simulates 102 us (release 0.4: 112 us,
  the window after a step at the second rising edge; release 0.3's plain deck, benches/dc.sp,
  215 us with fixed windows sized at ss_hot; it is gone). CPU at tt, vcm 0.80 V, nominal,
  the old and new code run side by side on the shared machine: see "trim", "Cost". A stop
  runs the whole transient again with another maximum step (at most twice more). The model
  bench runs the same function (`loop_bench.dc_run`) in its own folder for its transistor
  duties.
- startup: the first edge is the specification's figure; the second is the loop's own (OUT
  stays low until the integrator's start-up hold releases, design review of release 0.1, F3).
  The runs at +-200 mV last 35.5 us after EN's step, to cover the 5 to 35 us window of the
  period count; the run at zero input, whose period count is no row, stops 20 us after it
  (its first two edges, with room for a start-up hold that ends late: the planted fault
  startup_hold_late puts the first edge near 14 us).
- power: zero input, mid codes; the mean of each current over whole periods (a trapezoid over
  the solver's steps), after start-up and at least 10 whole periods at the slowest corner's
  zero-input frequency (6 us, then 16 us).
- ftskew: a rise/fall difference delta between the feedback DAC's switching and OUT's edges
  moves OUT's duty to the DAC's duty minus delta * f (design review of release 0.1, F4; R5;
  the sign is settled in doc/interfaces.md, "Skew"), so minus the duty's slope against the
  loop frequency, as FT moves it, is an equivalent skew of the whole loop (skew_eq_ns), to
  hold against the comparator bench's delta. The figure is small beside the bench's own
  resolution: a duty read to about 1e-4 over 0.84 MHz of FT span is about 0.1 ns, and the
  solver's step sequence alone moved it at tt from -0.118 ns to +0.007 ns when pivrel changed
  (release 0.4). Each code runs in its own folder with its
  own rerun rule, so that a stop in one does not make the other run again. The windows start
  12 us after EN (the offset DAC settles 8 to 13 us after EN, signoff/pending) and hold
  about 20 periods at FT 0 at the slowest corner (ss_hot: about 0.55 MHz).

Each plain deck echoes its conditions (VDD, EN's step, the window edges) into a small text
file beside its waveform; loop_bench.py reads them from there.

## trim (`benches/trim_bench.py`)

The trim bench runs the product's trim at 27 C and 1.2 V, then measures the figures at the
corner. It runs once for each corner and mismatch sample, and all the simulations of one run
happen in one ngspice process, driven through pipe mode, so that the sample's mismatch draw
stays the same from the trim to the last figure.

Each run (lufsd specification, section 4; lufsd architecture, "Verification"):

1. 27 C, 1.2 V, mid codes, one transient: the zero-input window, then +50 mV:
   `trim.offset_untrimmed_mv`, the duty gain, the untrimmed frequency.
2. In the same transient, the product's procedure (`lufsd.trim.search`): at each code pair it
   asks for, the codes change on their pins (the sources are altered while the transient is
   paused, as a tester sets pins on a running die) and the zero-input duty and frequency are
   read. It returns the trimmed codes, FT first, then OS at the final FT.
3. `trim.offset_mv`: the zero-input duty at the trimmed codes (measured in step 2) over the
   duty gain of step 1 (the same run and conditions; the codes move the duty, not the gain);
   and `trim.freq_27c_mhz`.
4. At the corner's VDD and temperature with the 27 C codes, a new transient: `trim.freq_mhz`
   and the offset there with its own gain; `trim.drift_mv` is that offset minus
   `trim.offset_mv`. At tt the corner is the trim condition, so step 3 gives the figures and
   the drift is 0.
5. At tt mismatch samples also (second review of the plan, case 1): the same sample and codes
   at 1.08 V and 105 C and at 1.32 V and 0 C; `trim.drift_mismatch_mv` is the larger of the
   two drifts in magnitude. A full run with all four pairs of 0/105 C and 1.08/1.32 V found
   the supply moving a sample's drift by 0.27 mV at most and the temperature by up to 1.45 mV,
   so the hot corner is paired with the low supply and the cold one with the high supply.

The loop transient (`benches/loop_tran.py`, shared with the dc and model benches): one ngspice
process in pipe mode on the macro under the test conditions (`Loop`), and each transient on it
from EN (`Transient`). Windows are read as the transient runs: the transient is paused, OUT
read, and resumed until the window holds exactly 10 whole periods (the specification's
least). A window begins after the loop has settled:

- at EN: at the first rising edge 8 us (at 80 C and above 14 us: `t_start`) or more after
  EN's step and after at least two earlier rising edges (one whole loop period). The offset
  DAC, sized for matching at its carries, settles slowly: at code 32 the duty starts about
  4e-3 high and is within 2e-4 about 8 us after EN at tt; the loop itself has settled 3.5 us
  after EN. At 105 C it settles later: at ss_hot a period's duty is within its scatter only
  from about 14 us after EN, and a window from 9 us read about 3e-4 high (design notes,
  "Benches");
- after a change of codes or input: at the first rising edge at least 0.8 us (`TSETTLE`)
  after it. The loop settles from a 50 mV input step with about 0.15 us (the V-I; an FT step
  alike, an OS step of one LSB within the period): a whole period that starts 0.1 us after
  the step reads 7.5e-3 off, 0.3 us after 2e-3, 0.45-0.55 us after at most 5.5e-4, and 0.73
  to 0.95 us after within one period's own scatter (standard deviation 0.5e-4 to 3.6e-4;
  scratch runs at tt and ss_hot, the input and FT steps also at ss_cold and ff_cold). At
  0.8 us the first period is about 7e-5 off, 7e-6 over a window (1.4e-5 for the dc bench's
  100 mV steps).

Each window ends 0.03 of a period past its last rising edge: a pause falls short of the
window's predicted end (from the frequency guess, or a period short from the edges read)
until at most two edges are missing, then just past the last edge, predicted from the
periods read. A change (codes, input) is made
there, so that at about 1 MHz the next window starts at the next rising edge: one whole
period between two windows (release 0.4: two, the window starting at the second rising edge
after a change made up to 0.3 period after the last edge). The first window's guess is
high (1.3 MHz for the 27 C trim, the 27 C frequency at the corner and at the samples' other
conditions, 0.47 MHz at -200 mV in the dc bench), so that the first pause falls short of it;
release 0.4 ran the corner's first window for 0.8 of the 27 C frequency and 1.3 periods more,
up to 3.4 us past its end. A window paused 12 times without 10 periods fails the bench (the
loop is not running). A stop runs that transient's whole job again with another maximum
step, at most twice more.

The temperature: `reset` (needed after `alterparam`) restores the header's `.temp`, so the
bench gives `option temp` after it, and reads the analysis temperature of every transient
from ngspice's output; it fails when it is not the one asked for. `cpu_s` is the ngspice CPU
time of the run.

Cost (review of release 0.4, H4): the code of commit 4844cb5 (old) against this one (new),
each pair run side by side by hand with the bench's own environment, so that both met the
same load on the shared machine (CPU time moved by up to 15 % between runs of one deck, at
load averages of 5 to 7 on 8 cores). The cost goes with simulated time: about 1.1-1.3 s of CPU a microsecond at tt
while the loop runs, 0.5 s before EN and for the operating point, a few ms for a pause and a
read. `cpu_s` and simulated time:

| run | simulated, us | `cpu_s`, s | figures, old / new |
|---|---|---|---|
| trim, tt nominal | 43 / 40 | 63.1 / 54.1 | freq 1.0765 / 1.0770 MHz, offset 0.044 / 0.043 mV, untrimmed -0.039 / -0.042 mV, gain 1.9981 / 1.9987, codes 32/9 both |
| trim, ss_hot | 82 / 75 | 120.3 / 110.3 | freq 0.98898 / 0.98884 MHz, offset 0.053 / 0.075 mV, drift -0.076 / -0.100 mV, codes 32/11 both |
| trim, tt sample seed 1 | 122 / 110 | 221.2 / 202.7 | freq 1.0676 / 1.0687 MHz, offset 0.154 / 0.144 mV, drift at 1.08 V 105 C -0.197 / -0.198 mV, at 1.32 V 0 C -0.020 / -0.013 mV, codes 34/8 both |
| trim, tt sample seed 2 | 113 / 101 | 194.4 / 129.7 | freq 1.0442 / 1.0442 MHz, offset -0.064 / -0.069 mV, drift at 1.08 V 105 C 0.308 / 0.313 mV, at 1.32 V 0 C -0.140 / -0.161 mV, codes 33/8 both |
| dc, tt, vcm 0.80 V | 112 / 102 | 139.9 / 124.1 | duty at 0 V 0.49998 / 0.49989, inl 0.065 / 0.063 % FS, gain 1.9957 / 1.9957, full scale 250.54 mV both |

Both runs of sample 1 met the same "timestep too small" stop (the 0 C transient, in its first
stretch) and ran that transient again, which the table's CPU includes; of sample 2 the old
code stopped once (the transient ran again) and the new one did not, so most of its CPU
saving there is the stop's. A window's duty moves
by a few 1e-5 with the step sequence alone (0.01-0.03 mV of offset): the figures agree within
that. With `signoff sim` and this code: trim at tt 52.7 s (40 us), at ss_cold 99.7 s (74 us,
drift -0.131 mV); the model bench at tt 243 s, duty_err 5.9e-5, its dc run 102 us; the dc
bench at ss_hot 106-107 us (114 and 105 s), at ff_cold 137 us (119 and 129 s), every run at its
first attempt, inl and duties within 0.007 % FS and 2e-4 of doc/blocks.md's table
("Crossings", the older netlists of commit 3072701).

The model bench runs step 1 to 3 with the same code (`trim_bench.Bench.trim27`), and the dc
bench runs the same loop transient (`loop_tran.Loop`, with its vcm and first input) and
windows. No bench uses another's private names.
