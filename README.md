# lufsd

lufsd is an asynchronous sigma-delta converter macro for IHP SG13G2 (sg13_lv devices,
1.2 V). It reads rail droop or a sense-resistor drop on an accelerator die as the duty
cycle of one digital output, with no sampling clock: a first-order loop whose limit cycle
is set by a hysteretic comparator. With v the differential input over the 250 mV full
scale, the duty is (1 + v)/2 and the period 4 epsilon / (K (1 - v^2)). The rated range is
+-200 mV at 0.70-0.80 V common mode; the target is 56 dB SNDR in 10 kHz for under 40 uW,
with production trim of offset (OS[5:0], 0.5 mV a code) and frequency (FT[3:0]).

This is release 0.1: the whole loop in hand-written transistors, working at typical, with
a bench for every transistor row of the specification, signed off by `signoff run` in CI.
Corners and mismatch are run and recorded here; closing them, the drawn comparator and
feedback DAC, the loop model, the demodulator and the datasheet are the next releases.

## Block diagram

```
 VINP ──►┌──────────┐ I_d = G·vd ┌────────────┐ INTP ┌────────────┐ N ┌───────────┐
 VINN ──►│ lufsd_vi │───────────►│ lufsd_int  │─────►│ lufsd_cmp  │──►│ Q, QB, OUT│──► OUT
         │ G=2.0 uS │───────────►│ 2 x 2.5 pF │ INTN │ +-epsilon  │   │ equal     │
         └──────────┘            │ CM loop,   │─────►│ latch      │   │ depth     │
                                 │ start hold │      └─────▲──────┘   └─────┬─────┘
                                 └─▲───▲──────┘            │ I_H            │ Q, QB
                                   │   │  I_fb out of INTP │                │
                                   │   └─ or INTN ─ lufsd_fbdac ◄───────────┘
                                   └── (code-32) nA ─ lufsd_osdac ◄── OS[5:0]
                                          lufsd_ftdac ──► I_H ◄── FT[3:0]
 IBIAS, EN ──► lufsd_bias: master diode (V_CMI), NBE/PBE unit lines, enable, one-shot
```

One subcircuit a file in `spice/`; the internal lines, ports and signs are in
`docs/interfaces.md`, the block figures in `docs/blocks.md`.

## Results

<!-- results -->
<!-- /results -->

## Tools this project needs

- `signoff` (the machine's sign-off command) judges every row; only **SIGNOFF PASS** is
  signed off. This release ends SIGNOFF OPEN: every unmet row, undrawn cell and unbuilt
  part stands in `signoff/pending` with its reason, and CI prints that list.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (PSP through OSDI), Python 3 with
  numpy, scipy and pytest (installed by `make` from `requirements.txt`), GNU make.

## Two commands

```
make loop    # the loop at typical: duty and frequency at -200, -100, 0, +100, +200 mV
make test    # the unit tests and the whole sign-off (what .ci/run runs)
```

While working: `make sim BENCH=startup CORNER=ss_hot` runs one bench at one corner;
`make blocks CORNER=tt` runs the block benches.

## What is where

| path | what |
|---|---|
| `spice/` | one block a file, sizes with their reasons; `lufsd.spice` is the top |
| `benches/blocks/` | block benches: V-I, integrator, comparator with ftdac, bias, osdac, fbdac |
| `benches/` | loop benches: `dc.sp`, `startup.sp`, `power.sp` (run and measured by `loop_bench.py`), `trim_bench.py`, the test conditions `conditions.inc` |
| `lufsd/` | product code: `measure.py` (edges, duty, frequency, polarity, offset), `trim.py` (codes from a tester's measurement; `python3 -m lufsd.trim DUTY FREQ_HZ`) |
| `tests/` | pytest tests of the product code |
| `signoff/` | `lufsd.toml` (benches, the project's own row), the locked `lufsd.limits.toml`, `pending` |
| `docs/` | `review.md` (design review findings and their runs), `design-notes.md` (failures, causes, fixes), `blocks.md`, `interfaces.md` |
| `doc/design_review.rst` | cases of the second review of the plan |

## Trim

The tester measures the zero-input duty and frequency at mid codes (OS = 32, FT = 8),
27 C, 1.2 V, and runs `python3 -m lufsd.trim DUTY FREQ_HZ`; a second measurement at the
returned codes refines the OS step and the FT ratio
(`python3 -m lufsd.trim DUTY FREQ_HZ OS FT DUTY2 FREQ2_HZ`). The trim bench runs exactly
this procedure on every corner and mismatch sample.
