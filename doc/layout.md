# lufsd drawn cells: schematic against extracted

Release 0.2 draws the comparator (`lufsd_cmp`) and the feedback DAC (`lufsd_fbdac`), each with
a short klayout.db script in `layout/` (the kit's PCells placed one at a time, wires drawn by
the script; `make layout` writes build/gds/CELL.gds, never committed). Each drawn cell has its
own configuration, `signoff/CELL.toml` (kind analog: drc, lvs, pex with `parasitics = "c"`,
and rows on the extracted cell alone at every corner), and `signoff/lufsd.toml` simulates
Magic's extraction of both in every loop bench and the trim bench (a `[[cell]]` with `layout`,
`schematic` and `netlist = ""`). The pictures are made by `make layout-png` (layout/png.py).

## lufsd_cmp

![lufsd_cmp](layout_lufsd_cmp.png)

20.5 x 58.5 um, symmetric about its vertical axis. From the bottom: the substrate-tap row; the
tail's two NMOS units stacked on the axis; the two 333 um degeneration resistors as 18 rppd
segments of 0.5 x 37 um, ordered A BB AA BB ... AA B (common centroid, the halves mirror
images), a dummy segment on VSS at each end; the input pair as a common-centroid quad
(XM1a | XM2a XM2b | XM1b, each device two parallel 1/1 um halves) with poly dummies on VSS;
one n-well row mirror-symmetric about the axis: XM6 XD1 | XX1 | XS1 IH XS2 | XX2 | XD2 XM7, A
and B on two Metal2 tracks of equal span, S1 and S2 on mirror-image Metal3 (S2's 0.5 um
longer); the second stage; the inverter chain, the first inverter's input straight over X.
Taps: ptap1 rows, 1 um wide ntap1s at both ends of both n-well rows.

| figure | schematic | extracted | run |
|---|---|---|---|
| area, um2 (lufsd_cmp.area_um2) | | 1196.7 | `signoff run signoff/lufsd_cmp.toml` (SIGNOFF PASS), by the layout helper, 2026-12-22 |
| wiring capacitance, fF (lufsd_cmp.wiring_fF) | | 126.9 | same run; per node A 2.61, B 2.69 (A-B 1.07), S1 6.00, S2 5.65, X 1.19 fF |
| epsilon at I_H = 0.21 uA, mV, tt / ss_hot / ss_cold / ff_hot / ff_cold | 41.23 / 47.24 / 45.49 / 37.68 / 36.52 | 41.60 / 47.54 / 45.84 / 38.04 / 36.91 | `signoff sim signoff/lufsd_cmp.toml cmp_x --corner C` with and without `--schematic` |
| t_d at the loop's slope, ns, same corners | 23.95 / 24.58 / 23.32 / 26.75 / 25.49 | 29.10 / 30.83 / 28.53 / 32.95 / 29.59 | same runs (1 ns maximum step) |
| skew delta, ns, same corners | 0.01 / -0.15 / 0.25 / 0.00 / 0.00 | 0.02 / 0.05 / 0.04 / 0.00 / 0.00 | same runs |
| with the ftdac and fbdac, tt: epsilon at FT 8, mV | 40.50 | 40.85 | `signoff sim signoff/lufsd.toml cmp --corner tt --samples 0`, with and without `--schematic`, commit 1ea9762 |
| same: t_d, ns / delta, ns | 22.0 / -0.026 | 27.2 / +0.042 | same runs (5 ns maximum step) |
| same: mini-loop frequency at FT 8, MHz | 1.105 | 1.073 | same runs |

## lufsd_fbdac

![lufsd_fbdac](layout_lufsd_fbdac.png)

4.80 x 20.20 um. The sink (0.3/16 um) stands on the cell's axis; its drain (TAIL) lies right
under the steering pair, one diffusion INTP | Q | TAIL | QB | INTN, the QB device the mirror
image of the Q device; INTP and INTN leave on mirror-equal Metal2 to the two edges (extracted:
234.8 aF to VSS and 25.3 aF to TAIL each); poly dummies on VSS beyond each end of the pair;
substrate taps under the sink and beside each end of the pair.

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

The extracted comparator's 5 ns more delay lowers the loop frequency by 2.9 % at FT 8; the
27 C trim takes it up. The full-run figures of every row are in the README's table.
