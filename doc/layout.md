# lufsd drawn cells: schematic against extracted

Release 0.2 draws the comparator (`lufsd_cmp`) and the feedback DAC (`lufsd_fbdac`), each with
a short klayout.db script in `layout/` (the kit's PCells placed one at a time, wires drawn by
the script; `make layout` writes build/gds/CELL.gds, never committed). Each drawn cell has its
own configuration, `signoff/CELL.toml` (kind analog: drc, lvs, pex with `parasitics = "c"`,
and rows on the extracted cell alone at every corner), and `signoff/lufsd.toml` simulates
Magic's extraction of both in every loop bench and the trim bench (a `[[cell]]` with `layout`,
`schematic` and `netlist = ""`). The pictures are made by `make layout-png` (layout/png.py).

You build a cell's GDS with `make layout`, or by hand from the project's root:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lufsd_cmp.py

Each script places the kit's PCells (library SG13_dev) one at a time and draws the wires
itself; units are um, and each cell's axis of symmetry is x = 0. Ports are labelled on metal
in the top cell, with the subcircuit's names. `make layout-png` runs layout/png.py for each
cell (`klayout -zz -rd cell=CELL -r layout/png.py`): KLayout in batch mode with the kit's layer
colours (sg13g2.lyp), all levels of the hierarchy, 4 px a um (at most 900 px on the long
side), white background, written to doc/layout_CELL.png.

## lufsd_cmp

![lufsd_cmp](layout_lufsd_cmp.png)

20.5 x 58.5 um, symmetric about its vertical axis. Floor plan, from the top:

| y, um | what |
|---|---|
| 53.5 | VDD rail (Metal1), n-well taps |
| 48-53 | logic row: the inverter chain, PMOS over NMOS, one column a stage (gates joined by poly across the gap, the input contact in the gap): I1 I2 I3 TG QINV OINV SINV QBINV. I1's input sits right over X (X is the slowest node: its wire is one straight Metal2 line). In the gap Metal1 joins neighbours, Metal2 carries N (I3 to SINV) and ND (TG to OINV); the TG's gates reach VDD and VSS on Metal3 |
| 47.6 | VSS rail (Metal1) over a substrate-tap strip |
| 46.6 | stage 2: XMH and XM9 on one diffusion (X shared) on the left, XM8 their mirror image on the right; Y joins the two gates on Metal1 below them |
| 45 | Q and QB on Metal2 down to the steering gates; IH on Metal3 from both steering devices to the right edge |
| 43 | load row in one n-well, mirror images about the axis: XM6 XD1 (VDD shared), XS1, then the cross-coupled pair on one diffusion on the axis, VDD / dummy / A / XX1 / VDD / XX2 / B / dummy / VDD (XX1 and XX2 share VDD on the axis, a dummy device at each end with gate and source on VDD), XS2, XD2 XM7 (VDD shared). XD1's drain, XX1's drain and XX2's gate reach the A track; XD2's drain, XX2's drain and XX1's gate the B track, on mirror-image Metal1 drops |
| 41.65, 42.3 | A and B tracks (Metal2), 0.45 apart (their coupling), both the same span (+-3.5) |
| 40.2 | input pair, common centroid XM1a, XM2a XM2b, XM1b (XM1 and XM2 each two parallel 1/1 um devices; XM2's halves share S2 on the axis), poly dummies to VSS at both ends; S1 and S2 reach XS1 and XS2 on mirror-image Metal3 wires (S2's 0.5 um longer, its track being lower) |
| 38-39.5 | INN, S2, S1, INP tracks (Metal2); S1 and S2 both span +-7.65 |
| 0-37 | XR1, XR2: 9 + 9 rppd segments of 0.5 x 37 um (333 um each), interleaved A BB AA BB AA BB AA BB AA B (A = XR1 from S1, B = XR2 from S2, mirror images about the axis: common centroid), a dummy segment at each end with both ends on VSS |
| -1.75 | T (Metal2) from both resistor ends to the tail |
| -4 | tail XT1 over XT2 (0.3 x 16 um each), NBE between them on the axis |
| -4.6 | VSS rail over a substrate-tap strip; VSS rails with taps up both sides |

Taps: ptap1 rows, 1 um wide ntap1s at both ends of both n-well rows.

The cross-coupled loads XX1 and XX2 (0.35/0.5 um each) set the latch's share of the load and
so the symmetry of epsilon. They are drawn as one finger each: halves of 0.175 um are off the
10 nm grid the kit's PCell needs for a finger under 0.3 um, and unequal halves would leave the
two devices' centroids apart or change their narrow-width behaviour. So the two fingers stand
side by side on one diffusion, mirror images about the axis, 0.88 um apart (they were 4.8 um
apart in separate diffusions before release 0.4), each with a dummy finger outside it. The
dummies are in the schematic (XDM1 on A, XDM2 on B, gate and source on VDD) because they
share the drains' diffusion; they are off and add the same junction to A and to B.

ABBA in fingers of 0.18 um (review of release 0.4, H5) was drawn and is not adopted. Each device
as two fingers of 0.18 um (W = 0.36 um), VDD / dummy / A / XX1 / VDD / XX2 / B / XX2 / VDD / XX1 /
A / dummy / VDD on one diffusion, A's and B's drops each crossing the other's track twice,
passed DRC and LVS. But a 0.18 um finger follows the process corners differently from the
0.5 um diode. The cross device's current over the diode's at 0.37 uA (the current at the
threshold; kit models, 1.2 V, 27 C at tt, 105 C hot, 0 C cold) is 0.68 at tt, 0.90 at ff_hot,
0.94 at ff_cold, 0.57 at ss_hot and 0.54 at ss_cold, against 0.72, 0.77, 0.78, 0.69 and 0.68
for today's single 0.35 um finger. Near 1 the load approaches a latch and stage 1 slows: the
extracted t_d rose from 31.0 to 48.0 ns at ff_cold (limit 50) and from 33.7 to 42.3 ns at
ff_hot; at tt it moved little (29.5 ns; epsilon 41.60 mV, its offset 3.92 against 3.61 mV; with
the ftdac and fbdac 40.85 mV, 26.7 ns, 1.0727 MHz). In the same models the ratio holds (0.68 at
every corner) if the diodes are also drawn in 0.18 um fingers, three of them (0.54 um), with
their stage-2 replicas XM6 and XM7 alike. That second attempt was drawn too (the replicas in a
second row over the diodes; diodes and replicas at l = 0.6 um for the ff_hot supply): the ratio
held at 0.72-0.76, DRC, LVS and the cell's rows passed, but the extracted t_d grew 4.5-7.8 ns
(35.4-39.9 ns) and the cmp bench's operating point failed at two of the 30 mismatch samples
(doc/design-notes.md, "Layout"). The cross pair stays as drawn above in this release
(signoff/pending, layout.cmp.abba).

### Its row bench (cmp_x)

benches/blocks/cmp_x.sp is the row bench of signoff/lufsd_cmp.toml: the drawn comparator,
extracted (with `--schematic`, the schematic), one copy, at the corner's V_CMI.

- Bias fixture as benches/blocks/cmp.sp: an ideal 1.00 uA into two NMOS units (the master
  diode of lufsd_bias) is NBE and V(IBIAS), the loop's V_CMI at this corner; every input
  common mode is V(nbe). HLD is low. I_H is an ideal 0.21 uA into IH (the ftdac's FT = 8
  current), so that epsilon is the comparator's own: eps = n I_H R.
- Loads: 5 fF on Q and on QB (the fbdac's steering gates), 50 fF on OUT (specification).
- 0-9.5 us, thresholds: Vd = V(INP) - V(INN) held at -60 mV (OUT low), then ramped at 1e4 V/s
  from +20 to +60 mV (1-5 us) and from -20 to -60 mV (5.5-9.5 us), with fast steps between
  that cross no threshold: vthr (OUT rises) and vthf (OUT falls), eps = (vthr - vthf)/2,
  offset eps_asym = (vthr + vthf)/2. A delay of 50 ns moves each by 0.5 mV. A threshold
  beyond +-60 mV fails its measure.
- 9.5-12.75 us, a triangle at the loop's slope, 2e5 V/s (K = I_fb/C), +-80 mV: on its second
  rising and falling ramps, t_d is Vd crossing the threshold to OUT at VDD/2, and the
  DAC-to-OUT delays run from the Q/QB crossing (where the fbdac's pair steers I_fb) to OUT at
  VDD/2, rising and falling; skew = rise - fall (delta).
- Time steps: at most 1 ns (at 5 ns the delays read up to 2 ns off: tt, schematic, 21.9
  against 24.1 ns at 0.5 ns). The DAC-to-OUT delays are 50-130 ps, so at 1 ns both crossings
  of an edge fell into one interpolated step and the skew read 0 (design review of release
  0.3, G5). The bench therefore runs two transients: the first finds OUT's two edges on the
  second ramps; the second is the same run with 20 ps breakpoints from 3 ns before to 3 ns
  after each edge (a pulse source of 75 periods, which ngspice follows with steps of 2-20 ps),
  and every delay is measured there as one trig-targ difference, since meas prints an
  absolute time to 7 digits, 10 ps at 12 us. An edge that moved out of its window ends the
  run with an error. Against a run at 10 ps everywhere (tt, extracted, 565 s against 13 s):
  DAC-to-OUT 73.98 / 78.74 ps against 73.94 / 78.66 ps, skew -4.76 against -4.72 ps, t_d
  26.57 / 29.38 against 26.54 / 29.35 ns.
- Each measure is used once; a measure that fails voids the run.

### Figures

| figure | schematic | extracted | run |
|---|---|---|---|
| area, um2 (lufsd_cmp.area_um2) | | 1196.7 | `signoff run signoff/lufsd_cmp.toml` on commit 9c48635 (SIGNOFF PASS, fault cmp_x_along_a caught) |
| wiring capacitance, fF (lufsd_cmp.wiring_fF) | | 127.4 | same run; per node A 3.01, B 3.06 (A-B 1.33), S1 5.94, S2 5.58, X 1.19, Y 1.89 fF (release 0.3: A 2.61, B 2.69, A-B 1.07) |
| epsilon at I_H = 0.21 uA, mV, tt / ss_hot / ss_cold / ff_hot / ff_cold | 41.24 / 47.25 / 45.49 / 37.68 / 36.52 | 41.61 / 47.55 / 45.85 / 38.05 / 36.91 | `signoff sim signoff/lufsd_cmp.toml cmp_x --corner C` with and without `--schematic` |
| threshold offset eps_asym, mV, same corners | 3.61 / 3.71 / 2.13 / 5.82 / 3.61 | 3.61 / 3.69 / 2.13 / 5.82 / 3.62 | same runs |
| t_d at the loop's slope, ns, same corners | 24.35 / 25.27 / 23.52 / 27.48 / 25.58 | 29.91 / 31.41 / 29.09 / 33.66 / 30.95 | same runs |
| DAC-to-OUT delay rise / fall, ps, same corners | 98.1/103.9, 150.1/157.2, 141.7/150.5, 78.0/82.2, 69.1/73.6 | 80.1/84.9, 121.9/128.2, 115.0/122.6, 64.1/68.2, 56.5/60.7 | same runs |
| skew delta, ps, same corners | -5.80 / -7.12 / -8.77 / -4.21 / -4.47 | -4.88 / -6.30 / -7.60 / -4.18 / -4.14 | same runs |
| with the ftdac and fbdac, tt: epsilon at FT 8, mV | 40.50 | 40.86 | `signoff sim signoff/lufsd.toml cmp --corner tt --samples 0`, with and without `--schematic`, commit 4844cb5 (the cell and its schematic are the same at 9c48635) |
| same: t_d, ns / delta, ns | 22.06 / +0.007 | 27.77 / -0.086 | same runs (5 ns maximum step) |
| same: mini-loop frequency at FT 8, MHz | 1.1049 | 1.0709 | same runs |

The cross pair's new drawing moved the figures little: the same runs with release 0.3's
layout and schematic (no dummies) gave, with the ftdac and fbdac at tt, epsilon 40.50 / 40.85
mV, t_d 22.0 / 27.2 ns and 1.1054 / 1.0753 MHz (schematic / extracted); on the cell alone,
extracted, epsilon and eps_asym agree within 0.02 mV at every corner and t_d is 0.5 to 0.7 ns
longer (the dummies' junctions on A and B). The 27 C trim takes the 0.5 % lower frequency.

Before release 0.4 the skew row read 0.02 / 0.05 / 0.04 / 1.7e-12 / 0 ns at tt / ss_hot /
ss_cold / ff_hot / ff_cold (release 0.3's bench, one 1 ns transient, 10 ps absolute times).

### The planted layout fault

`signoff run signoff/lufsd_cmp.toml` also plants tests/faults/cmp_x_along_a.patch in a copy of
the project (`build = "make layout"`): X, the second stage's output, is also taken down from
XM6 into the track channel and run 8.6 um along under the A track at the minimum Metal2
spacing, a routing slip that puts the stage's output beside its own input. LVS passes it;
extracted, X to A grows from 0.02 to 1.68 fF and X to the rails from 0.99 to 1.25 fF. The
stage's gain multiplies that coupling (Miller), and the row cmp_td fails on it at every corner:

| corner | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| cmp_td, ns, product | 29.91 | 31.41 | 29.09 | 33.66 | 30.95 |
| cmp_td, ns, with the fault | 57.68 | 58.97 | 55.47 | 63.58 | 59.16 |

That is 11 to 27 % beyond the 50 ns limit (run named above); epsilon, its offset and the skew
moved by under 0.5 mV, 0.05 mV and 1 ps. The fault it replaces, a dangling 70 um Metal3 stub
on X (cmp_x_strap, release 0.4), read 51.6 to 56.2 ns.

What a capacitance costs where (t_d at tt, hand runs of a copy of cmp_x's extracted deck with
one capacitor added): X to a rail 3.9 ns a fF; X to A 15 to 17 ns a fF; X to N1 about 10, to Y
9.6, to N 7.5; B to N1 9; A to a rail 0.3; A to B 1.4. cmp_skew moved by under 0.05 ns in each
(release 0.4 found that a load on Q or QB moves both edges alike), and epsilon, which cmp_eps
reads on slow ramps, by 0.92 mV at most (X to N1, 2 fF). A MOS capacitor on X
(a decap with its gate on X) would be caught harder, but LVS finds the extra device.

## lufsd_fbdac

![lufsd_fbdac](layout_lufsd_fbdac.png)

4.80 x 20.20 um. Floor plan, from the top:

| y, um | what |
|---|---|
| 17.0 | steering pair on one diffusion, INTP / Q / TAIL / QB / INTN, the QB device the mirror image of the Q device, so both gates see the same surroundings and INTP and INTN get mirror-equal wires (Metal2 to the left and right edges, extracted: 234.8 aF to VSS and 25.3 aF to TAIL each); a dummy poly stripe beyond each end at about the inner gate spacing, tied to VSS; Q and QB leave on Metal1 straight up to the top edge |
| 0-17 | sink XSNK (0.3/16 um), gate length vertical, on the cell's axis; its drain (TAIL) lies right under the pair's shared source, so the tail wire is one straight Metal1 strip on the axis; NBE contacts the gate on both sides at mid-length and leaves on Metal2 to the left edge |
| -0.5 | substrate tap row (VSS), joined by Metal1 rails along both sides to a tap beside each end of the pair |
| -1.1 | VDD rail (Metal2): the port exists for the level above; the block draws no VDD current |

### Its row bench (fbdac_x)

benches/blocks/fbdac_x.sp is the row bench of signoff/lufsd_fbdac.toml, on the drawn cell,
extracted, alone.

- Bias as in the loop (benches/conditions.inc): 1.00 uA with 10 MOhm and 1 pF into the master
  diode of two NMOS units (lufsd_bias XMD1, XMD2); NBE = IBIAS (in the loop through a closed
  switch that carries no DC current). I_unit = (1 uA - V(IBIAS)/10 MOhm)/2 is the current the
  sink copies, about 0.47 uA.
- INTP and INTN are held at V_CMI = V(IBIAS) (the integrator's CM target) plus offsets:
  A, 0-1.2 us, both at V_CMI, Q rises at 0.4 us and falls at 0.8 us; B, 1.2-2.0 us, INTP
  +25 mV and INTN -25 mV (Vd = +50 mV, where the loop turns Q on), Q rises at 1.6 us; C,
  2.0-2.8 us, INTP -25 mV and INTN +25 mV (Vd = -50 mV, where the loop turns QB on), Q falls
  at 2.4 us.
- Q and QB have 2 ns edges crossing at mid-rail. Each settled level is the mean of the last
  180 ns of a state; a glitch is the charge out of a node from te - 20 ns to te + 180 ns
  beyond an ideal step of the settled levels at the edge's midpoint te.

### Figures

| figure | schematic | extracted | run |
|---|---|---|---|
| area, um2 (lufsd_fbdac.area_um2) | | 96.96 | `signoff run signoff/lufsd_fbdac.toml` (SIGNOFF PASS), by the layout helper, 2026-12-22 |
| wiring capacitance, fF (lufsd_fbdac.wiring_fF) | | 4.52 | same run |
| I_fb up = down at V_CMI, uA, tt / ss_hot / ss_cold / ff_hot / ff_cold | same to four digits | 0.4710 / 0.4654 / 0.4669 / 0.4720 / 0.4742 | `signoff sim signoff/lufsd_fbdac.toml fbdac_x --corner C`, with and without `--schematic` |
| glitch an edge, fC, same corners | 0.17 / 0.18 / 0.18 / 0.65 / 0.66 | 0.13 / 0.21 / 0.21 / 0.57 / 0.58 | same runs |

## The loop with both cells drawn

| figure (tt, vcm 0.70 V, mid codes) | schematic | extracted | run |
|---|---|---|---|
| zero-input frequency, MHz (dc.freq_0_mhz) | 1.0506 | 1.0204 | `signoff sim signoff/lufsd.toml dc --corner tt --at vcm=0.7 --samples 0`, with and without `--schematic`, commit 1ea9762 |
| duty gain, per volt (dc.gain_per_v); full scale 0.5/gain, mV | 1.9972; 250.4 | 1.9971; 250.4 | same runs |
| INL, % (dc.inl_pct) | 0.060 | 0.059 | same runs |
| duty at -200 / -100 / 0 / +100 / +200 mV | 0.1005 / 0.2997 / 0.5001 / 0.7003 / 0.8994 | 0.1005 / 0.2996 / 0.4998 / 0.7002 / 0.8993 | same runs |

The extracted comparator's 5 ns more delay lowers the loop frequency by 2.9 % at FT 8 (release
0.4's cross pair adds 0.5 ns and 0.5 %, above); the 27 C trim takes it up. The full-run figures of every row are in the README's table.
