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
| 45-45.5 | Q and QB on Metal2 down to the steering gates; IH on Metal3 from both steering devices to the right edge |
| 45.1 | replica row, in the load row's n-well: XM6 (three fingers, X / VDD / X / VDD from the outer end) right over XD1, XM7 its mirror image over XD2. Their gates are one poly bar above the row, reached from XD's inner drain on Metal2; X and Y leave the outer drain on Metal2 straight up to stage 2, beside the bar rather than across it. The sources share the load row's VDD rail (44.7) |
| 43.5 | load row in one n-well (2.6 um tall with the replica row: under the 3 um at which the deck generates an nBuLay), mirror images about the axis: XD1 (three fingers of 0.18/0.6 um, VDD / A / VDD / A from the outer end, gates on a poly bar below), XS1, then the cross-coupled pair ABBA on one diffusion on the axis, VDD / dummy / A / XX1a / VDD / XX2a / B / XX2b / VDD / XX1b / A / dummy / VDD (fingers of 0.18/0.5 um; each device one finger in each direction of current and its centroid on the axis; a dummy at each end, gate and source on VDD, drain on A), XS2, XD2. XX2's gates drop to the A track; B's drain on the axis drops to the B track and rises to XX1's gates, joined by poly above the diffusion |
| 42.3, 41.55 | A track over B track (Metal2), 0.75 apart, both the same span (+-4.65). A's crossings equal B's: the input pair's two A drains cross under B's track, and B's two drops from the load row (XD2's and the cross pair's) under A's; nothing else crosses. Above the A track, up to the load row, a 0.8 um channel with no Metal2 in it |
| 40.2 | input pair, common centroid XM1a, XM2a XM2b, XM1b (XM1 and XM2 each two parallel 1/1 um devices; XM2's halves share S2 on the axis), poly dummies to VSS at both ends; S1 and S2 reach XS1 and XS2 on mirror-image Metal3 wires (S2's 0.5 um longer, its track being lower) |
| 38-39.5 | INN, S2, S1, INP tracks (Metal2); S1 and S2 both span +-7.65 |
| 0-37 | XR1, XR2: 9 + 9 rppd segments of 0.5 x 37 um (333 um each), interleaved A BB AA BB AA BB AA BB AA B (A = XR1 from S1, B = XR2 from S2, mirror images about the axis: common centroid), a dummy segment at each end with both ends on VSS |
| -1.75 | T (Metal2) from both resistor ends to the tail |
| -4 | tail XT1 over XT2 (0.3 x 16 um each), NBE between them on the axis |
| -4.6 | VSS rail over a substrate-tap strip; VSS rails with taps up both sides |

Taps: ptap1 rows, 1 um wide ntap1s at both ends of both n-well rows.

The loads (review of release 0.4, H5) are all drawn in fingers of 0.18 um: the diodes XD1, XD2
and their stage-2 replicas XM6, XM7 three fingers each (W 0.54 um, l 0.6 um), the cross-coupled
XX1, XX2 two each (W 0.36 um, l 0.5 um). With equal finger widths the cross device's current
over the diode's follows the corners together: 0.73 at tt, 0.76 at ff_hot, 0.73 at ff_cold,
0.76 at ss_hot and 0.72 at ss_cold (kit models, diode at 0.25 uA, drain at 0.5 V, 1.2 V;
27 C, 105 C hot, 0 C cold), against 0.68 to 0.78 for release 0.4's 0.5 um diode and 0.35 um
cross finger, and 0.54 to 0.94 for the 0.18 um cross fingers beside 0.5 um diodes that were
tried first (doc/design-notes.md, Layout). The cross pair stands ABBA on one diffusion on the
axis, so XX1 and XX2 each have one finger in each direction of current and their centroids on
the axis; a dummy at each end shares an end drain, which ABBA gives to A, so the schematic
carries both dummies on A (XDM1, XDM2, off). A therefore has one more drain region than B
(junction 1.13 against 1.01 um2, extracted); the extracted threshold offset is within
0.03 mV of the schematic's at every corner, and the skew within 1 ps (below). The replicas sit right above
their diodes in a second row of the same n-well, so each diode and its replica see the same
surroundings and stay 1.6 um apart.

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

Runs on commit ab49910 (the cell of 48cd009 is the same, its layout script only
parametrised); release 0.4's cell (commit 9c48635, the same as main's) in the last column.

| figure | schematic | extracted | release 0.4, extracted |
|---|---|---|---|
| area, um2 (lufsd_cmp.area_um2) | | 1196.7 | 1196.7 |
| wiring capacitance, fF (lufsd_cmp.wiring_fF) | | 131.2 | 127.4 |
| per node: A, B, X, Y, fF (to the rails + couplings) | | 4.81, 5.14, 1.31, 2.62 (A-B 1.42, X-A 0.09) | 3.01, 3.06, 1.19, 1.89 (A-B 1.33, X-A 0.02) |
| epsilon at I_H = 0.21 uA, mV, tt / ss_hot / ss_cold / ff_hot / ff_cold | 41.26 / 47.31 / 45.53 / 37.67 / 36.51 | 41.68 / 47.68 / 45.94 / 38.11 / 36.95 | 41.61 / 47.55 / 45.85 / 38.05 / 36.91 |
| threshold offset eps_asym, mV, same corners | 3.15 / 2.88 / 1.71 / 5.73 / 3.86 | 3.14 / 2.86 / 1.71 / 5.73 / 3.86 | 3.61 / 3.69 / 2.13 / 5.82 / 3.62 |
| t_d at the loop's slope, ns, same corners | 25.41 / 27.20 / 24.91 / 27.96 / 25.26 | 36.14 / 39.25 / 35.47 / 39.91 / 35.41 | 29.91 / 31.41 / 29.09 / 33.66 / 30.95 |
| DAC-to-OUT delay rise / fall, ps, same corners | 96.7/102.4, 146.1/153.7, 139.0/147.9, 77.6/81.7, 69.9/74.0 | 79.7/84.4, 119.9/126.5, 113.8/121.6, 64.7/68.5, 57.8/61.6 | 80.1/84.9, 121.9/128.2, 115.0/122.6, 64.1/68.2, 56.5/60.7 |
| skew delta, ps, same corners | -5.62 / -7.58 / -8.92 / -4.12 / -4.11 | -4.72 / -6.64 / -7.81 / -3.78 / -3.78 | -4.88 / -6.30 / -7.60 / -4.18 / -4.14 |

Schematic: `signoff sim signoff/lufsd_cmp.toml cmp_x --corner C --schematic`; extracted:
`signoff run signoff/lufsd_cmp.toml` (SIGNOFF PASS, fault cmp_x_along_a caught; rerun on
300a658 with the same figures). Release
0.4's column is from that release's run of commit 9c48635.

With the ftdac and fbdac (`signoff sim signoff/lufsd.toml cmp --corner C --samples 0`, both
cells extracted; the runs on ab49910 and 48cd009; release 0.4's cell, run on commit a8cd390,
the same as main's, in brackets):

| figure | tt | ff_hot |
|---|---|---|
| epsilon at FT 8, mV | 40.94 (40.86) | 38.85 (38.75) |
| t_d, ns / delta, ns (5 ns maximum step) | 33.95 / -0.028 (27.77 / -0.086) | 36.28 / -0.097 (30.25 / +0.091) |
| mini-loop frequency at FT 8, MHz | 1.0443 (1.0709) | 1.0821 (1.1100) |
| supply current i_vdd, uA (budget 2.0) | 1.553 (1.566) | 1.997 (1.996) |

Over 30 mismatch samples at tt (the row cmp_eps_mismatch: `signoff sim signoff/lufsd.toml cmp
--corner tt --samples 30 --at ftsweep=0 -j 1`, commit 48cd009) epsilon reads 39.12 to 42.24 mV
on 28 samples (release 0.4's CI run: 39.02 to 42.19 on 30). Samples 5 and 30 gave no value:
their operating point needed ngspice's transient fallback (gmin and source stepping failed),
which the bench refuses, so the row is not met (doc/design-notes.md, Layout). By hand, the
same sample headers with release 0.4's extracted cell solve by gmin stepping; with this one
gmin stepping fails on both.

The extracted t_d is 4.5 to 7.8 ns longer than release 0.4's, while the schematic's moved by
-0.3 to +1.9 ns: the wiring now costs 10 to 12 ns against 5.4 to 6.2. Measured on hand runs of
cmp_x's extracted deck at tt with one group of wiring capacitors removed (on the l = 0.5 um
variant below): A and B carry 1.8 and 2.1 fF more wire (the second row: A's Metal2 up to the
replicas' gate bar and the two poly bars; the tracks out to +-4.65 um for the diodes' drops;
the drops 0.5 um longer for the channel), and all of A's wiring costs 4.2 ns against 2.7 ns
on release 0.4's cell; X to A is 0.09 fF against 0.02 (X's contacts sit between the
replica's A gates), 1.6 ns. l = 0.6 um for the diodes and replicas adds 2.9 ns at tt over
l = 0.5 um (more gate on A and B, and the higher ratio). Tried: X and Y up
beside the replicas' gate bar rather than across it (X-A 0.11 to 0.08 fF, 0.35 ns), the B
track 0.75 um from A's instead of 0.45 um (A-B 1.60 to 1.42 fF, 0.2 ns). Diodes and replicas
at l = 0.5 um (ratio 0.68 flat) gave 33.0 to 35.8 ns, and the cross pair at l = 0.4 um with
0.5 um diodes 34.6 ns at tt, but both took the supply at ff_hot over budget, 2.230 and
2.080 uA: the lower gain leaves X longer near the first inverter's threshold, and its crowbar
current grows (i_dyn 0.63 and 0.50 uA against 0.42). The loop's frequency at FT 8 falls 2.5 %
with the longer t_d; the 27 C trim takes it.

### The planted layout fault

`signoff run signoff/lufsd_cmp.toml` also plants tests/faults/cmp_x_along_a.patch in a copy of
the project (`build = "make layout"`): X, the second stage's output, is also taken down from
the replica XM6 into the channel above the A track and run 11.9 um across the cell in it, 8.9 um
of that beside the track, 0.26 um from it and 0.215 um from its vias. The channel is the one free horizontal Metal2 lane across
the middle of the cell, and a designer who takes X the long way (down and across, to reach
the right half) rather than straight up makes exactly this slip; DRC and LVS pass it.
Extracted, X to A grows from 0.09 to 1.87 fF and X to the rails from 1.04 to 1.50 fF. The
stage's gain multiplies that coupling (Miller), and the row cmp_td fails on it at every corner:

| corner | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| cmp_td, ns, product | 36.14 | 39.25 | 35.47 | 39.91 | 35.41 |
| cmp_td, ns, with the fault | 64.57 | 67.67 | 62.82 | 70.05 | 64.06 |

That is 26 to 40 % beyond the 50 ns limit (run named above); epsilon, its offset and the skew
moved by under 0.6 mV, 0.05 mV and 1.2 ps. Release 0.4's version of this slip (X along under
the A track, 8.6 um, 1.68 fF) read 55.5 to 63.6 ns, and the dangling Metal3 stub on X before it
51.6 to 56.2 ns.

What a capacitance costs where (t_d at tt, hand runs of a copy of cmp_x's extracted deck with
one capacitor added, release 0.4's cell): X to a rail 3.9 ns a fF; X to A 15 to 17 ns a fF; X
to N1 about 10, to Y 9.6, to N 7.5; B to N1 9; A to a rail 0.3; A to B 1.4. cmp_skew moved by
under 0.05 ns in each (release 0.4 found that a load on Q or QB moves both edges alike), and
epsilon, which cmp_eps reads on slow ramps, by 0.92 mV at most (X to N1, 2 fF). A MOS
capacitor on X (a decap with its gate on X) would be caught harder, but LVS finds the extra
device. On this cell (l = 0.5 um loads, removing wiring capacitors): X to A 19 ns a fF, A and
B to VDD 0.3 ns a fF, A to B 1.2 ns a fF.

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
0.4's cross pair added 0.5 ns and 0.5 %; the loads in 0.18 um fingers a further 6.2 ns and
2.5 %, above); the 27 C trim takes it up. This table was not rerun with them. The full-run figures of every row are in the README's table.
