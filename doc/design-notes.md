# lufsd design notes

Each design failure met on the way: what failed, the cause, the fix. Newest last within
each part.

## Bias and units

- **V(IBIAS) sat at 0.47 V at tt, out of the integrator's 0.55-0.65 V common-mode range.**
  The NMOS unit (w=0.3u l=8u) had been sized from one device at 1 uA (0.60 V); the master
  diode is two units at 0.5 uA each, 0.48 V (bias block bench, all corners 0.42-0.53 V).
  Fix: unit w=0.3u l=16u, 0.586 V at 0.5 uA in a scratch sweep (0.52-0.68 V over the
  corners); the bias bench then gave V(IBIAS) = 0.574 V at tt. The longer unit loads NBE
  more: its settling went from 0.77 to 1.68 us at tt, inside the 2 us budget.
- **The bias bench's settle times came out equal.** The transient took 140 ns steps. Fix:
  a 5 ns maximum step in that bench.
- **26 nA of VDD current with EN low at ff_hot** (the first inverter's off NMOS, about
  10 nA, and the PBE feeder units at Vgs = 0, about 3 nA each). Lengthening the inverters
  to l=0.3u brought it to 23.6 nA; it stands as leakage.

## V-I converter

- **Noise 64 uV with plain weak-inversion PMOS mirrors** (budget 50 uV). The kit's PMOS
  model gives the mirror's channel noise plus an induced-gate term, about 2.3 x 2qI, so the
  0.5 uA outputs alone made about 45 uV. Fix: rppd source degeneration of the mirrors
  (gm R about 1): 51 uV at tt. More degeneration costs input headroom. Still 1 uV over.
- **HD3 -62 to -64 dB at I0 = 1 uA, whatever the input's inversion level** (budget -66 dB).
  With /2 mirrors HD3 is about k A^2 / (4 (2 I_out / G)^3), k = 2 n U_T / 3 in weak
  inversion: about -63 dB at 0.5 uA an output. Fix: I0 = 1.3 uA (5 tail units), -67 to
  -69 dB, at 4.3 uA of supply against the 3.0 uA budget.
- **HD3 collapsed to -43/-53 dB at ss_cold, vcm 0.8 V** once degeneration was in: the input
  device's Vds fell to 0.12-0.14 V. Fix: a wide input (W/L 0.375), a low-Vsg load
  (W/L 32), only 31 mV across the mirror degeneration: Vds 0.176 V. Linearity wants about
  0.17 V there, not the 0.1 V of the headroom table.
- **Wide lv PMOS (W of about 20 um and more) showed a higher |Vt|** (0.49 against 0.44 V):
  devices are kept at W <= 16 um.
- **G moves -15 %/+12 % over the corners** (1.70 uS at ss_hot, 2.25 at ff_cold), outside
  +-10 %: rppd's corners (+-10 %) plus 2/gm. Open; it moves the duty gain and full scale,
  not the INL.

- **Full scale was 239 mV at tt and 214 mV at ff_cold** (release 0.1 CI run: duty gain 2.09 and
  2.34 per volt; design review of release 0.1, F5). Cause: G was centred at 2.0 uS in the block
  bench, but the loop's I_fb is 0.47-0.48 uA (the bench source's 10 MOhm takes a few per cent),
  so I_fb/G came out below 250 mV. Fix: R_S from 1368 to 1460 squares: G 1.906 uS at tt, 1.623
  (ss_hot) to 2.146 uS (ff_cold) in the vi block bench; the dc bench at ff_cold then gave a duty
  gain of 2.234 per volt, a full scale of 224 mV, above the 220 mV floor. The longer R_S adds
  noise: 52.5 uV at tt in the vi bench (50.1 before), against the 50 uV budget (open).

## Integrator

- **Slow start with a PMOS mirror into the CM loop's diode node:** the mirror's gate took
  about 0.5 us to come down from VDD after ENI. Fix: the reference-side current is
  subtracted from a PBE unit at the diode node itself.
- **18.5 uA from VDD with EN low** through VDD, a sense device, the tail node and the
  reference devices running backwards into the grounded diode node. Fix: an ENIB switch
  on the sense-side drains.
- **Static CM error of -20 mV:** the sense-side drains sat at VDD, the reference side at the
  diode node, a systematic pair offset. Fix: a PMOS diode on the sense side: -13 mV.
- **CM overshoot after ENI, the sink gates starting from 0 V** (cm_err 23 to 45 mV over
  corners, against an aim of 20 mV set for the block bench). An ENI kick capacitor
  reduced it, by a corner-dependent amount. Open; the loop's start-up figure is what the
  specification judges.

## Loop start-up (design review R3)

- **The integrator's common mode fell from 0.575 to 0.29 V after EN and came back only
  7.5 us later** (startup bench, tt, first cut of every block). The V-I's tail gate line
  (1100 um2 of gate) was fed by 0.27 uA and came up some 6 us after EN, while the fbdac's
  uncontrolled 0.5 uA pulled the common mode down at 0.1 V/us. The comparator toggled
  three times in that dip. Fixes, in lufsd_vi, lufsd_int and lufsd_bias:
  - the tail line is fed by 6 PBE units (2.8 uA) into a diode of 9 tail units, at the
    tails' own current density, so it goes straight to its final voltage (about 0.25 us);
    tails of 4 x 2/30 um a side (half the gate area; their share of the offset sigma
    went from 2.0 to 1.4 mV in a 30-sample run of the tails alone). Tails of 1.4/21 um
    were tried and rejected: offset sigma 2.66 mV, noise 52.1 uV;
  - a hold in lufsd_int keeps both integrator nodes at V(IBIAS), through transmission
    gates, for about 1.5-1.9 us after EN, from a small amplifier that senses the nodes
    themselves (NMOS-only switches had 50 kOhm at ss_hot, a 30 mV error); its window is
    a quarter PBE unit charging 0.3 pF of cap_cmim (an ENI-gated stack varied 1.7x from
    tt to ss_hot); it draws 6-15 uA during the window only;
  - a one-shot in lufsd_bias first drives NBE from a follower of IBIAS, then closes the
    IBIAS-NBE switch: connected straight, NBE's gates took a tenth of the reference
    node's charge, IBIAS dipped 60-70 mV and every unit current took 1.5-2.5 us to
    recover. IBIAS now moves 3 mV; NBE and PBE settle to 2 mV in 0.5-0.6 us at tt. Each
    side effect met on the way was fixed: a follower tail on IBIAS kicked it 4-16 mV;
    NBE units discharging the timer dipped IBIAS 3-5 mV for 1 us; the follower's floating
    mirror kept 3 uA flowing for 1 us after the one-shot; a held-off mirror leaked 15 nA
    at ff_hot.
  After the fixes: V-I current within 5 % 1.25-1.67 us after EN, common mode within
  20 mV by 1.75 us at worst, at every corner and at vd = -200, 0, +200 mV.
- **MOS-gate timer capacitors leaked 4-10 nA with EN low** (gate tunnelling at VDD). Fix:
  cap_cmim.
- **The CM loop was centred at 0.27 uA a sink; the loop needs about 0.40 uA** (the V-I's
  0.65 uA a node, the osdac's 16 nA, half of I_fb), which put V_CMI 38 mV above V(IBIAS).
  Fix: sinks 1.44 x the diode. The sense pair, 4/4 um, put its reference half into triode
  at ff_hot (30 mV on V_CMI): now 0.5/8 um. With a half-size CM tail the sinks could not
  turn off at low common mode: the tail current now equals I_P.
- **The int bench's first phase margin (85 deg) read high**: voltage injection alone at
  the diode node, where the sink gates load it. It now takes the return ratio of the two
  sinks' transconductance, checked against voltage-plus-current injection on the old
  circuit (182 kHz / 64.4 deg against 177 kHz / 63.9 deg): 78.6 deg at tt. The ideal 0 V
  source that broke the loop inside lufsd_int is gone from the product netlist.
- **EN low: 10 nA from VDD at tt**, 8 nA of it the V-I's low-threshold weak-inversion
  tails. The new tails brought the macro to 5.3 nA (ff_hot 258 nA, was 351).
- **The integrator bench showed a false 52 mV dip without IBIAS's 1 pF, and a false
  0.13 uA EN-low current with PBE not parked.** Both were the bench's; fixed there.
- **The comparator settles into its high state about 0.25 us after EN**, with Vd held at 0
  by the hold; the loop's own first threshold crossing comes 1.8-3.5 us after EN. The
  specification's first edge is the first of these. The startup bench prints both.

- **The start-up row could not fail** (design review of release 0.1, F3): OUT's first edge,
  0.22-0.28 us after EN, was the comparator settling high while the hold kept Vd at zero. Fix:
  lufsd_int makes HLD = NAND(ENI, AB) (EN low or the hold running), and the comparator holds X,
  hence Q and OUT, low while HLD is high: OUT's first edge is now the loop's first threshold
  crossing, 2.05-3.12 us after EN at tt. A planted fault (tests/faults/startup_hold_late.patch,
  the hold's timer nine times too slow) must fail startup_edge.

## Comparator and frequency DAC

- **t_d was 230 ns at first** (budget 50 ns): large devices on the latch nodes (about
  100 fF) slewed 0.3 V on about 0.1 uA. Fix: small diodes (0.15/0.75), cross pair
  0.5/0.25, input pair 0.3/1, second-stage mirror 0.3/1: 40-52 ns over the corners
  (52.6 ns at ss_hot: still over).
- **The weak-inversion pair with I_H about half the tail gave no usable DAC.** Whenever I_H
  exceeded the current in the fed node, that node and IH rose to about VDD - 20 mV, the
  I_H source went into triode, epsilon saturated near 40 mV and the delay grew. Fix:
  100 kOhm rppd source degeneration in each half: epsilon grows from 25 to about 65 mV as
  I_H goes from 0.3 to 0.5 uA.
- **Degeneration with small I_H (0.1-0.2 uA) gave no hysteresis:** the latch's loop gain
  fell below 1, the cross pair's gm being proportional to I_H. Fix: I_H kept at 0.3-0.45 uA
  against the 0.5 uA tail.
- **A binary-weighted I_H gave 3-11 % frequency steps** (epsilon(I_H) is concave and
  f = K/(4 epsilon_eff)). Fix: a current-divider DAC, I_H proportional to 1/(31 + code),
  whose steps shrink at high codes: 3.0-5.6 % at tt. Open: the low end reaches 0.76 f0,
  not 0.65, because epsilon saturates at high I_H.
- **Divider legs of unequal width were off by 2.7x** (weak inversion, narrow-width Vt
  shift). Fix: every leg is m copies of one 1/4 um unit; a further 10 % from dump legs
  with drains at VDD (DIBL) went away with a PMOS diode of matching current density as
  their drain.
- **Epsilon spreads 22 mV (ff_cold) to 62 mV (ss_hot)** against 40 mV +-15 %, so f at FT = 8
  runs 0.68 to 1.66 MHz. The 27 C trim takes out the process part; what it leaves is read
  by the trim bench at each corner. Open: a temperature-flat I_H against the tail.

### Release 0.2: thresholds at +-I_H*R (design review of release 0.1, F1)

- **Redesign.** In release 0.1 the hysteresis current fed the cross-coupled pair's common
  source; I_H exceeded half the tail, the fed latch node and IH sat near VDD and the ftdac's
  output mirror ran in triode: epsilon spread 22-66 mV over the corners. Now a
  source-degenerated NMOS pair has a rppd R from each source to the tail, and I_H is steered by
  a PMOS pair on Q/QB into one source: the drain currents are equal where
  V(INP) - V(INN) = +-n*I_H*R, whatever gm and the tail current. The ftdac's current comes from
  a PBE unit, so epsilon moves only with rppd and the bias, and f ~ I_fb/(n*I_H*R*C).
- **t_d about 50 ns with 1/1 um loads.** The diode and cross loads put about 41 fF on A and B, a
  node time constant of about 26 ns. Fix: 0.5/0.5 um loads, a 0.3/0.5 um NMOS mirror and a small
  first inverter: t_d 21-26 ns over the corners (block bench cmp).
- **epsilon 20 % above I_H*R.** The pair's bulk is at VSS: the body effect makes the threshold
  n*I_H*R, n about 1.14. Fix: R shortened to 333 um (about 171 kOhm a side).
- **OUT chattered at -200 mV in the loop** (2.4 ns runt pulses at the slowest slope, 4e4 V/s).
  Each 0.5/0.5 um steering switch dumped about 1 fC into S1 or S2 as it turned off, against the
  decision just made. Fix: 0.15/0.13 um steering switches.
- **The comparator bench's own artefacts:** an F-source common-mode loop rang under the
  trapezoidal rule in the ammeter currents (replaced by B-sources); gear integration stopped
  with "timestep too small" at nbe (back to trapezoidal, with a 1 ns filter on the fbdac's
  branch-current difference, which delays both edges alike); the mini loop started in an
  undefined state (a 0.3 us clamp at t = 0).
- **The FT map was dead at bit 0 at ff_hot** (bit 0 moved f by about 2 %, bit 3 by about 14 %)
  with the first PMOS current-divider ftdac, whose units carry about 6 nA. 0.3/2 um switches in
  place of 0.3/0.5 um changed little.
- **The FT map was not monotonic at ff_hot** (bit 0 moved I_H by 3.1 %, code 7 to 8 by 16.5 %;
  16 nA flowed out of IH with EN low). Cause, found with a DC bench of the divider at every code
  and single-device runs: an sg13_lv_nmos switch with Vgs = 0 leaks 5.8 nA drain to source at
  ff, 105 C (57 pA at tt), whatever its length (7.1 nA at l = 0.5 um, 9.0 nA at 0.15/1 um):
  about one leg unit's current. Each off dump switch drained an open leg and stole current from
  the legs on their way to IH. The legs' drain-voltage dependence was ruled out (1.2 % between
  0 and 0.45 V at ff_hot). Fix: every dump switch goes to a node DMP lifted 0.19-0.51 V above
  VSS by an NMOS diode, so an off switch sees Vgs < 0 and leaks picoamperes: I_H then follows
  the unit-count formula within 0.26 % at every corner and code, and IH leaks 0.85 nA with EN
  low. Counts I_H = I_ref (77 - 2c)/(85 + 3c), chosen by a search over integer counts for the
  smallest largest step with f(0) <= 0.65 f(8) and f(15) >= 1.45 f(8): steps 5.24-5.96 % over
  the corners (block bench cmp).
- **The comparator bench's t_d failed on a mismatch sample** whose threshold sat at +67.6 mV
  (comparator offset +26 mV), outside the +-80 mV triangle. Fix: +-100 mV and +-120 mV ramps.
- **The crowbar figure subtracted two states at different FT codes.** Fix: the same copy at FT 8,
  oscillating and then clamped.

## Offset DAC

- **DNL 1.35 LSB at tt, bit 5 4.6 % heavy, code 32 at +0.75 nA.** The ladder legs' top
  units ran saturated at 0.6 V; at 16 nA a unit still gains about 14 % from 0.2 to 0.6 V
  of drain voltage, so each leg outweighed the series half of the ladder (an M-2M ladder
  divides exactly only when every output sees the same drain voltage). Fix: a cascode in
  each leg, gate at XG, 2^b devices for bit b so that all run at one current density.
  Result at tt: DNL 0.13 LSB, code 32 at 0.07 nA.
- **The first code sweep (a control loop of alter and op) lost its loop vectors**, as each
  op opens a new plot. Fix: one `.dc` sweep of a code source, behavioural sources setting
  the OS pins in the block bench.
- **ss_cold: codes 8 and 25 came out 16-20 nA low** in the block bench's `.dc` sweep of
  2026-12-22 (not monotonic, DNL 22 LSB); ngspice needed gmin stepping at several codes
  there. Cause not settled: a steering switch with little overdrive at the highest
  thresholds, or a wrong operating point of the sweep. Open (signoff/pending,
  budget.osdac.ss_cold); the loop's trim at the ss corners used codes near 32 and trimmed
  to 0.01 mV.
- **ff_hot: largest step 1.54 nA (budget 1.4) and 0.33 uA (budget 0.3).** The feed (two
  series PMOS units) passes more current with its drain far below VDD; bit 5 is also
  0.25 nA heavy there, cause not found. Open: a feed less sensitive to its drain voltage.
- **The carries spread too much for a 0.5 mV trim** (design review of release 0.1, F2): 30 tt
  samples of the release 0.1 ladder (0.3u x 8u units) gave a 31/32 step of -1.08 to +2.55 nA
  (sigma 0.94 nA), DNL 0.38-2.21 LSB, 26 of 30 over 0.5 LSB and about half not monotonic: a
  trimmed die could end 0.64 mV off. Cause: in weak inversion a unit's current spreads by
  sigma_Vt/(n U_T), about 7 %, whatever its current; only area helps. Fix: 0.6u x 16u units
  (4x the area, same W/L), the top sections series-parallel composites of that one unit (bit 5
  3x3, bits 4 and 3 2x2): 31/32 step 0.68-1.26 nA (sigma 0.18), 15/16 and 47/48 sigma 0.12 nA,
  DNL 0.07-0.34 LSB, all monotonic (30 tt samples).
- **A longer device is not the same unit:** at equal W/L, a 0.3u x 48u device carries 1.65x a
  0.3u x 8u one in weak inversion (reverse short-channel effect). Fix: every ladder and dump
  device is the one unit; a larger element is a composite of units.
- **ss_cold's "non-monotonic" codes were the bench's** (design review of release 0.1, lesser
  item): two points of the `.dc` sweep had fallen back to a transient operating point. Fix: a
  fresh operating point a code, and benches/blocks/osdac.py fails on any point ngspice solved
  by its transient fallback; none fell back at any corner, and ss_cold is monotonic (steps
  0.906-0.944 nA).
- **0.32 uA from VDD at ff_hot:** the six code inverters' NMOS leaked 63 nA at code 0. Fix:
  0.15u x 4u NMOS there: 0.290 uA.
- **The offset DAC settles 8-13 us after EN** (XG within 1 % 4.3-5.9 us after EN, the output
  currents 8-13 us, at the five corners; osdac_settle bench) since its ladder was resized for
  the carries' matching (release 0.1: about 1 us). Cause: not XG alone. With XG driven as an
  ideal step to its final voltage the currents still took about 8 us at tt: XG's coupling
  through the channels lifts the ladder's inner nodes (T5 0.135 to 0.277 V, final 0.156), and
  nodes lifted several U_T drain only through nA currents and the large channel charge of the
  0.6u x 16u units (moderate inversion) and their 3x3 composites. Pulling the inner nodes to
  VSS and releasing them was as slow (-48 nA of I_d at 2 us). Same-area shorter units
  settled faster in scratch decks at tt (1.2u x 8u: currents 4-5 us; 2.4u x 4u with the inner
  nodes pulled down until 0.5 us: 1.4-2.6 us), not yet checked for DNL, corners or mismatch.
  A second attempt (scratch decks at single corners; no product change kept):
  - same-area shorter units roughly halve the time (1.2u x 8u: currents 4.5-6.2 us; 2.4u x 4u:
    2.9-7.5 us) but break the 8:1 dump ratio at ff_hot: with W/L 16 times larger, XG (the dump
    diode's Vgs = Vds) fell to 0.046 V, about 1.4 U_T at 105 C, the dump leg left saturation
    and the LSB went to 1.34 nA (largest step 1.82 nA);
  - an XG boost during the bias one-shot, or cutting the legs off during it, gained nothing
    over an ideal XG step (still 4.3 us at tt);
  - NMOS pre-set switches on the ladder's nodes are ruled out by their leakage at ff_hot
    (Vgs = 0: 4.4-7.0 nA, about one LSB at any size);
  - the floor is the LSB end's node time constant: capacitance set by unit area (matching)
    over a current fixed by the 1 nA step. Meeting 2 us needs less capacitance in the low
    sections (which costs the 31/32 carry) or an active pre-set that leaves every ladder node
    just below its final value once XG is within about 1 mV (several uA into several pF).
  Open (signoff/pending, budget.osdac.settle).

## Trim procedure (design review of release 0.1, F2)

- **The trim returned a code it had measured to be worse.** CI sample 2 of release 0.1: OS 32
  gave -0.43 mV, the first pass went to OS 31 and FT 9 (+0.58 mV), and the second pass
  recomputed OS 31 from the OS 32 point, across the FT change, and returned it. Cause: the
  step was taken across FT codes (FT moves the duty by a few 1e-4, the comparator's skew
  times f) and nothing measured was compared. Fix (lufsd/trim.py): FT first; then OS at the
  final FT only, the step from two points at that FT; the neighbour toward 0.5 measured where
  the residual is 0.3 of a step or more; the measurement nearest duty 0.5 at the final FT
  returned. The same draw now trims to OS 32, FT 9, +0.16 mV (tests/test_trim.py replays it).
- **The trim bench took 24 of CI's 27 minutes.** Fix: one transient at 27 C holds the
  mid-code window, a +50 mV window and the whole search, the codes changed on their pins
  while the transient is paused, each window exactly 10 whole periods: tt 152 to 95 s of CPU
  on the release 0.1 netlists, two samples 825 to 616 s.

## Layout

- **DRC M1.d at INTP and INTN of lufsd_fbdac:** the PCell's contact metal plus the via_stack's
  Metal1 came to less than the 0.09 um2 minimum area. Fix: a 0.32 x 0.30 um Metal1 pad over both.
- **A `layout` key alone left the loop on the schematic.** In a configuration of kind models the
  `[library] netlist` key is included as it is and wins over the layout. Fix: the drawn cell
  gets a `[[cell]]` with `layout`, `schematic`, `netlist = ""` and `parasitics = "c"`; signoff
  then writes Magic's extraction inline into the cells netlist that every bench includes.
- **`--schematic` was refused** ("lufsd_bias has no schematic") for cells given only `netlist`.
  Fix: a `[library] schematic` key.
- **The layout picture came out almost empty** (757 bytes): the last argument of KLayout's
  `save_image_with_options` is monochrome. Fix: False.

- **DRC pSD.b and EXTB.b between the comparator's rppd segments** at 0.9 um pitch: each
  PCell's pSD and EXTBlock left gaps of 0.04 and 0 um. Fix: one pSD box and one EXTBlock box
  over the whole resistor array.
- **DRC NBL.a at the comparator's logic ntap1s:** the deck generates an nBuLay in any NWell over
  3 um across, which with ntap1's own left slivers under 1 um. Fix: that n-well kept under
  3 um tall.
- **Metal area (M1.d, M2.d) and same-net notches (M1.b, V1.b)** at via stacks and gate contacts.
  Fix: Metal1 pads of at least 0.29 x 0.32 um, Metal2 pads of 0.29 x 0.53 um, one pSD box a
  PMOS row, and the cross pair's gate drops landed on the pair's drain via.
- **The comparator's X node set the extracted delay:** its 1.4 fF of wire took t_d at tt from
  about 23 to 30 ns, 0.08 fF of Miller coupling to N1 alone about 4 ns. Fix: the first
  inverter's input straight over X (1.43 to 1.19 fF) and the A and B tracks 0.45 um apart
  (coupling 1.40 to 1.07 fF). Extracted t_d is 28.5-33.0 ns over the corners (cmp_x).
- **The delays read up to 2.2 ns off at a 5 ns maximum step** (cmp_x, tt schematic: 21.9
  against 24.1 ns at 0.5 ns). Fix: cmp_x runs at a 1 ns maximum step (within 0.1 ns), its
  slow ramps only near the thresholds.

- **Release 0.4: the comparator's cross-coupled loads could not be split into equal fingers.**
  W = 0.35 um gives 0.175 um fingers, off the 10 nm grid the kit's PCell needs under 0.3 um.
  Fix: one finger each, mirror images on one diffusion on the cell's axis (0.88 um apart,
  4.8 um before), a dummy at each end. LVS then found 18 PMOS against 16: the dummies share
  the drains' diffusion, so the schematic carries them (XDM1, XDM2, off). epsilon and its
  offset on the extracted cell moved by less than 0.02 mV; t_d grew 0.5-0.7 ns (the dummies'
  junctions on A and B).
- **Release 0.4: choosing the planted layout fault.** cmp_skew cannot catch a one-sided load
  (it moves both edges alike); fbdac_glitch needs at least 1.1 fF of Q-to-INTP coupling
  (1.32 fC a fF at ff_hot), which no slip in the 4.8 um cell gives; a 0.2 um Metal3 strap on
  the comparator's X node reached 49.3 ns of cmp_td, not caught. The fault is a 0.5 um strap
  on X down the cell's left edge and along its bottom (X 1.19 to 6.96 fF): cmp_td 51.6-56.2 ns
  against 50 at every corner.
- **Release 0.4 close: ABBA in 0.18 um fingers, first attempt, made the load ratio follow
  the corners** (review of release 0.4, H5). The cross pair alone (XX1, XX2 two fingers of
  0.18 um each, W 0.36 um, one diffusion, equal crossings) passed DRC and LVS, but the
  extracted t_d at ff_cold went from 31.0 to 48.0 ns (limit 50). Cause: a 0.18 um finger
  follows the corners unlike the 0.5 um diode, so the cross device's current over the
  diode's spans 0.54 (ss_cold) to 0.94 (ff_cold) instead of 0.68 to 0.78; near 1 stage 1
  nears a latch and slows. Not adopted.
- **Second attempt: every load in 0.18 um fingers** (diodes XD1, XD2 and their replicas
  XM6, XM7 three fingers of 0.18/0.6 um, the cross pair two of 0.18/0.5 um ABBA, the replicas
  in a second row over the diodes because eighteen fingers do not fit the 20.5 um row). The
  ratio then held at 0.72-0.76 over the corners (l = 0.5 um everywhere gave a flat 2/3 but
  took the ff_hot supply to 2.23 uA against 2.0), DRC, LVS and the cell's rows passed, but:
  the extracted t_d grew 4.5-7.8 ns (35.4-39.9 ns: the second row's wire on A and B, X
  between the replicas' gates, the longer diodes), and two of the 30 mismatch samples of
  row cmp_eps_mismatch (5 and 30) lost their operating point: gmin and source stepping
  failed and ngspice fell back to a transient one, which the bench refuses. Any one of the
  bench's three comparator copies taken out, the same point solves; abstol=1e-13 solved
  sample 5 but not 30, and no option of gmin, source stepping, itl1, pivrel, KLU, reltol,
  vntol or a nodeset on the outputs solved 30 (lead's runs on the helper's sample headers).
  Release 0.4's cell solves both. Not adopted in this release: the cross pair stays one
  finger each (signoff/pending, layout.cmp.abba); a third attempt should start the cmp
  bench's copies from a supply ramp, or shorten the second row's wiring on A and B.
- **The planted layout fault, this release** (H5): the dangling Metal3 stub on X is replaced
  by a routing slip, X also run 8.6 um along under the A track (its own stage's input) at
  minimum Metal2 spacing: X to A 0.02 to 1.68 fF, which the stage's gain multiplies (Miller:
  15-17 ns a fF of X to A against 3.9 ns a fF of X to a rail), and cmp_td reads
  55.5-63.6 ns against 50 (11-27 % beyond). A decap with its gate on X was stronger, but LVS
  finds the extra device; a Metal3 strap of X over the A track added only 0.08 fF.

## Benches

- **ngspice stopped with "timestep too small" at the comparator's decisions (releases 0.2
  to 0.4).** Every loop bench and the comparator bench, at tt and at the corners: in release
  0.2's CI run 10 of 35 trim runs and 3 of 10 dc runs needed a second attempt, and release
  0.4's dc deck at ss MOS with bcs passives, 0 C, 1.08 V, vcm 0.80 V stopped on all three.
  The node ngspice names (often IBIAS, the deck's first) is not the culprit. gear, maxord 2,
  xmu, gmin, trtol, itl4, KLU, ideal resistors and taking out the integrator's parking
  switches each moved the stops without removing them; pivrel=1e-6 (release 0.4, kept)
  removed some. Cause (design review of release 0.4, H1): the default charge tolerance
  `chgtol` (1e-14 C) is above the whole charge swing of every comparator node (0.6 to 6.5 fC),
  so the truncation-error control does not watch them and takes a decision in one 2-5 ns
  step; PSP103 has no voltage limiting, Newton runs away (1e5 V, then NaN), and ngspice 45
  retries a rejected point from that last iterate, so every retry fails down to the least
  step. Fix (release 0.4.1): `chgtol=1e-17` in every simulation of the loop and of the drawn
  cells, and a 10 ns maximum step in the loop transients (1e-15 at every step, 1e-16 at 10
  and 20 ns and 1e-17 at 20 ns still stopped: doc/benches.md, "Solver options"). None of the
  43 runs made with it needed a rerun, the dc bench at the five corners and the crossings
  included; the bounded rerun stays in the runner as a guard, and a run that needs it is a
  defect.
- **Two mismatch samples of a scratch trim run measured 9 whole periods** where the
  window asked for 10: the first window was sized for 0.6 MHz at 12 periods with a fixed
  margin. Fix: windows sized from the frequency just measured (11 periods at 0.9 of it,
  0.8 of it at another supply and temperature), and a window that still holds fewer than
  10 periods is run once more, twice as long; then the bench fails.
- **The loop's frequency depended on the transient's maximum step**: 1.008 MHz at 100 ns,
  0.970 at 20 ns, 0.948 at 5 ns, 0.942 at 2 ns (power bench, tt). The integrator ramps are
  straight lines, so the truncation-error control takes long steps up to the threshold and
  crosses it late. Fix: 5 ns maximum step in every loop transient (0.7 % from the 2 ns
  figure, for 20 % more CPU than 20 ns; 2 ns costs 90 % more).
  Release 0.4.1: with `chgtol=1e-17` the step control follows the comparator's decisions, and
  20 ns reads the frequency within 0.02 % of 5 ns (dc bench, three corners); the loop's
  transients take 10 ns, which stopped in none of the runs (doc/benches.md, "Solver options").

- **The trim bench ran its 27 C trim at the corner's temperature.** At ss_hot the log said
  `Doing analysis at TEMP = 105` for the trim step. Cause: `reset` (needed after
  `alterparam`) restores the `.temp` of the signoff header; the `option temp=27` given
  before it was lost. Fix: `option temp` after `reset`; the bench now reads the analysis
  temperature of every transient from ngspice's output and fails when it is not the one
  asked for (a scratch check showed `option temp` without a reset does re-evaluate the
  PSP devices: a diode's Vgs matched a fresh deck at 27 C).
- **The windows of a trim measurement ended past the transient.** The stop time was
  written with six digits and came out a few ns short of the last window's end, and
  measure.py refused the waveform as truncated, as it should. Fix: run 0.2 us past the
  window.
- **`$&v(vdd)[0]` is not an echo argument in ngspice, and v(vdd) is not saved** when only
  OUT is. Fix: the supply reaches the control section as `.csparam vddp={vdd}`.

- **Echo lines split in the logs:** ngspice's stdout to a file is block-buffered while its
  notes go unbuffered to stderr, so notes landed inside echo lines. Fix: ngspice runs under
  `stdbuf -oL` (benches/ngspice_runner.py).
- **Pipe mode kept stopping at the old time:** ngspice keeps `stop when` conditions after
  `resume`. Fix: `delete all` before each new stop.
- **The `simulated:` line undercounted the netlist** (6 leaf cells, 301 devices with the
  extracted fbdac; 0 and 0 with `--schematic`): it counted only `.include`d files, while
  signoff writes an extracted cell, and with `--schematic` every cell, inline. Fix: the runner
  counts subcircuits and kit devices inline or included, and fails on zero.
- **A block deck that names no maximum step gets one attempt:** the runner reruns a stop only
  with another `tmax`. The int and bias decks now take `.param tmax`; vi runs no transient.

- **The ftskew bench failed at ff_hot in the first CI run of release 0.2** (commit 7f4b895):
  its deck ran FT 0 and FT 15 as two transients in one ngspice process, and each of the three
  attempts had at least one of them stop with "timestep too small" (FT 15 at 17.3 us with a
  5 ns maximum step; both at 4.5 ns; FT 0 at 46 us with 5.5 ns, where FT 15 went through).
  Cause: a stop anywhere voided the whole attempt, so two transients doubled the chance of
  one. Fix: one transient a code, each in its own folder with its own rerun rule; at ff_hot
  FT 0 went through at its first attempt and FT 15 at its third. ngspice is deterministic
  here (the tt figures repeated to the last digit), so a clean clone meets the same stops.
- **Release 0.4: the dc bench simulated 215 us at tt** (fixed windows sized for ss_hot's f(v)).
  Fix: the five inputs in one paused transient with the trim bench's window rules, each
  window exactly 10 whole periods, the next window first run at the frequency just measured
  scaled by 1 - v^2: 102-148 us over the corners, 155-164 s of CPU at tt instead of 320 s;
  duties moved by at most 7e-5, inl by +0.008 % FS, full scale by +0.03 mV. The model bench
  runs the same function for its transistor duties, and the plain deck benches/dc.sp is gone.
  The startup bench's zero-input run ends 20 us after EN (35.5 before): its first edge is the
  only figure taken from it, and the planted fault's late edge (about 14 us) still lies inside.
- **Release 0.4: cmp_skew read 0 and 1.7e-12 ns.** Two causes: the 1 ns maximum step put both
  crossings of an edge in one interpolated step, and `meas` prints an absolute time to 7
  digits, 10 ps at 12 us. Fix: a second, otherwise identical transient (after `alterparam`
  and `reset`) with 20 ps breakpoints from 3 ns before to 3 ns after each edge found by the
  first, every delay one trig-targ difference, and an edge outside its window fails the run.
  Against 10 ps everywhere at tt (565 s against 13 s): skew -4.76 against -4.72 ps. In the
  deck, `<` inside `let` is a redirection in ngspice's control language (use `lt`), and the
  first transient's vectors are gone after `reset` (the edge times are kept as variables).
- **Release 0.4: the CM loop's margin came from operating-point gm's.** The int bench's return
  ratio of the sinks' gm left out the diode node Z's pole. Fix: Middlebrook's double
  injection at a 0 V / 0 A probe on the CM feedback line (Z to the sinks' gates): 0.7 to
  0.8 deg less than the old figure at every corner (76.6-79.1 deg), which is printed beside it
  for this release.
- **Release 0.4: the probe in the product stopped the model bench at ss_cold.** The first cut
  put the 0 V / 0 A probe in spice/lufsd_int.spice. In the first CI run every operating point
  of the model bench's currents deck at ss_cold then failed gmin and source stepping and
  ngspice's transient fallback ("timestep too small", node ibias); sndr and model_match gave
  no figure there. The same deck with the probe taken out ran every point by Newton's
  iteration (16 s against 6 minutes): a voltage source's zero diagonal on an ill-conditioned
  matrix, solved with pivrel 1e-6. Fix: the product carries no probe; the int bench inserts
  it in its own copy of the netlist (benches/blocks/int_probe.py).

- **Release 0.4 (review H4): the dc and model benches drove the trim bench's private
  `Bench._start` and `Bench._window`.** Fix: the loop transient (its deck, the paused and
  resumed transient, its windows) is a module of its own, `benches/loop_tran.py`, with public
  names; trim_bench.py keeps the trim procedure's runs.
- **Release 0.4 (H4): two loop periods between windows, and points run up to 3.4 us past
  their first window.** After a change the window started at the second rising edge, and the
  change itself fell up to 0.3 period after the last window's end; the corner's and the
  samples' points first ran 0.8 of the 27 C frequency plus 1.3 periods. Measured (scratch
  runs at tt and ss_hot, input and FT steps also at ss_cold and ff_cold, a change made a set
  time before a rising edge): the loop settles from a 50 mV input step with about 0.15 us (a
  whole period starting 0.1, 0.3, 0.55 us after it reads 7.5e-3, 2e-3, at most 5.5e-4 off;
  0.73-0.95 us after, within one period's own scatter); an FT step alike, an OS step of one
  LSB within the first period. Fix: the window after a change starts at the first rising
  edge 0.8 us or more after it (about 7e-6 of duty over a window at 50 mV), every window
  pauses 0.03 period past its predicted last edge (the change falls there), and first
  guesses are high, so that the first pause falls short. Simulated time: trim tt nominal 43
  to 40 us, ss_hot 82 to 75 us, tt sample 1 122 to 110 us (same stop and rerun in both), dc
  tt 112 to 102 us; CPU and figures in the benches' guide ("trim", "Cost"). The cost goes
  with simulated time: about 1.1-1.3 s of CPU a microsecond at tt while the loop runs, 0.5 s
  before EN, 0.5 s for the operating point, a few ms for a pause and a `wrdata` read.
- **The lead-in after EN is now about a quarter of the trim bench** (three transients of a
  tt sample: 3 x 9-9.5 us of 110 us). Its floor is the offset DAC (pending,
  budget.osdac.settle). Not tried a third time: the second attempt (above, "Offset DAC")
  already drove XG during the bias one-shot and as an ideal step, and the ladder's inner
  nodes still took the time (they are lifted by XG's coupling and drain at the ladder's nA
  currents); a start-up aid needs an active pre-set of every ladder node, not XG.
- **At 105 C the first window after EN started before the duty had settled.** Scratch
  run at ss_hot (1.08 V, 105 C, mid codes): the single period's duty is 1.2e-3 above its
  final value at 8.4 us after EN, 3e-4 at 10.7 us, within its scatter (about 1.5e-4) from
  about 14 us; the window from the first edge after 9 us averages about 2.9e-4 high, 0.15 mV
  at the gain of 1.86/V, so the corner's offset (and the drift) reads about 0.15 mV low
  there. At tt the same window averages about 6e-5 high (0.03 mV). Fix: the first window
  starts 14 us after EN at 80 C and above (benches/loop_tran.py, `t_start`), 8 us below;
  it costs about 6 us a hot transient (one of a tt sample's three).

## Offset and drift (full run of the first cut)

- **No failure; a cost.** The first full sign-off run (all rows met but the model's,
  33 minutes for the rows on 8 cores) measured each tt mismatch sample's drift at all four
  pairs of 0/105 C and 1.08/1.32 V: -1.45 to +1.17 mV. The supply moved a sample's drift
  by 0.27 mV at most; the temperature carries it (weak-inversion gm/I_D against the
  osdac's fixed correction, as the second review's case 1 expected). The trim bench now
  measures 1.08 V with 105 C and 1.32 V with 0 C only, which gave every sample's worst
  drift to within 0.2 mV, and saves two of seven transients a sample.
- **The trim's two-point step read negative** in one sample of a scratch run (OS 32 to 33
  while FT went 8 to 11): FT itself moves the duty by a few 1e-4 (edge skew times f), as
  much as one OS code. Fix: lufsd.trim takes the step from two points only 4 or more OS
  codes apart, and the FT ratio only 2 or more FT codes apart (tests/test_trim.py).

## Loop model and its bench (release 0.3)

- **The noiseless model of an ideal linear loop read 67.9 dB SNDR** (lufsd/model.py, first
  cut: OUT's Fourier coefficients over a rectangular record of whole tone periods). Cause:
  the limit cycle is not coherent with the tone's record, so its record-boundary term leaks
  over the whole band, which an ideal low-pass would pass. Fix: a Hann window applied to the
  exact coefficients in the frequency domain (three bins): 124 dB for the same loop
  (tests/test_model.py, test_sndr_ideal_is_high_and_noise_sets_it).
- **Edge files carried `np.float64(...)` text** where a time was written with repr().
  Fix: each time converted to a Python float before repr() (lufsd.model.write_edges); the
  demodulator's bench reads them.
- **Speed:** the event loop is scalar Python, 2.5 to 4 s for one SNDR record (40 tone
  periods, 20 ms at about 1 MHz: some 40,000 limit cycles). It is left so: it reads like
  its equations, and the bench runs two records a corner.
- **The model bench's operating point at ss_hot fell back to ngspice's transient and
  settled at a common mode of 0.15 V** (first cut of benches/model/nodes.inc: every block
  on the nodes, the integrator's own CM loop holding them). Cause: the enable and start-up
  logic's latches and the analog nodes had no starting guess. Fix: `.nodeset` of the
  running state (EN high, hold over) and the analog nodes near V(IBIAS).
- **Still at ss_hot, the first op of the currents deck failed gmin and source stepping,
  then ngspice's transient fallback stopped with "timestep too small"** (the runner allows
  no rerun of a deck with no transient); the bench exited. With the offset DAC left out, or
  at code 31 instead of 32, the op converged at once (V_CMI 0.666 V); no node of the DAC is
  floating there (its drains 0.19 V, gate line 0.22 V, at both codes). Fix: `.nodeset` of
  the DAC's gate line and of its six source drains near those values; the deck then ran
  through, every point by Newton's iteration or gmin stepping.
- **At ss_cold every operating point of the currents deck failed, and every point of its
  .dc sweeps** ("trouble with node ibias", NaN in the offset DAC's ladder), even with
  nodesets of every node taken from a converged transient; the transient fallback then
  settled at a common mode of 0.11 V or 3 mV, no DC solution. Whether a point converged
  changed with unrelated options (KLU, `noopiter`, pivrel 1e-2 or 1e-1), the mark of an
  ill-conditioned matrix rather than a missing solution; 1 GOhm from the two disabled
  amplifiers' floating nodes (the bias's start-up amplifier, the integrator's hold
  amplifier) to ground changed nothing. Fix: the sparse solver's pivot threshold, pivrel
  1e-6 (default 1e-3), in benches/model/nodes.inc. Tried on the currents, cap and noise
  decks at all five corners: no point fell back to a transient, and the tt figures
  repeated those of the default to six digits (V_CMI 0.577357 V, I_fb 0.470947 uA, C
  2.6437 pF). Whether the integrator's CM loop has a second stable state near 0 V, which
  those fallbacks hint at, is not settled: at ss_cold, with pivrel 1e-6 and the nodes
  nodeset at 0, 0.05, 0.11 or 0.3 V, Newton's iteration found only the 0.617 V point (at
  ss_hot the same nodesets fell back to a transient); the startup bench's runs from EN at
  every corner reach the loop, but no bench drives the nodes low while it runs.
- **An operating point of the comparator's latch fell back to a transient at tt** in the
  first cap deck (the comparator among the AC blocks). Fix: the cap deck holds the static
  blocks only, and the comparator's input capacitance is read in the cmp deck's transient,
  from its input charge on the fast ramps away from a decision.
- **A .dc sweep of Vd started at +-30 mV found no operating point** (gmin and source
  stepping failed at tt). Fix: every sweep starts at 0 and runs outwards, in two halves.

- **Release 0.4: the first planted circuit faults made the model bench fail instead of giving
  a figure.** An asymmetric mirror degeneration in the V-I (the N half four, then two times
  the P half's) left the V-I fit's residual at 0.45 and 0.08 nA against its 0.05 nA at
  ss_hot, and the currents deck's .dc at ss_cold stopped with "timestep too small"; half the
  tail current gave HD3 of -56.5 dB at tt (too near 56 dB for a clear catch) and a 27 C trim
  at ss_hot that refused its data (frequency moving the wrong way with FT). Fix: a smooth
  slip, R_S drawn in rhigh instead of rppd (G about a quarter): sndr 49.4-53.4 dB over the
  corners against 61.7-62.9.
- **Release 0.4: the noisy-trim test first showed 2 % misses that were not there.** It measured
  the final offset without FT's duty shift. Fix: the full input-referred offset at the final
  codes.

## Demodulator and its flow (release 0.3)

- **The first testbench took minutes for one long window:** it woke every clock to compare.
  Fix: it waits on `done` and checks the counts once a window; 21 cases, 167 windows in
  about 2.5 minutes under Icarus.
- **The first flow run closed at five corners:** `signoff sim` runs a bench with
  `no_corners` at every corner unless one is named, so the flow ran five times. Fix: the
  Makefile's `demod` and `flow` targets name `--corner tt`, and the rows sit at tt only.
- **The testbench took an unreadable line of the edge list for its end** (release 0.3's first
  cut: any `$fscanf` result but 2 stopped driving OUT), so a damaged list could have ended
  OUT early with no error. Found on reading the change before the release; fix (f0931f6):
  only the end of the file ends OUT, any other short read is a fatal error.

## Datasheet (release 0.3)

- **The first PNGs had no lines and no y-axis label:** ImageMagick's own SVG renderer takes
  a line's colour from its fill and ignores its width, and drops rotated text. Fix
  (doc/plot.py): each segment is a thin filled polygon, the y label sits level above the
  axis.
- **Titles were cut at both ends** once they carried the run's name. Fix: the run is a small
  line under each plot; titles say what is plotted.
- **The spectrum was drawn relative to its largest bin, OUT's DC,** under a "full scale"
  label. Fix: DC left out and each bin in dBFS, scaled so that the tone's bins hold the
  model's own signal level (-7.3 dBFS at ss_hot, where the gain is lowest).

## Simulation cost and the read-out at DC (review of release 0.4, H2 and H4)

- **Merging the offset DAC's ladder into m groups widened its carries' spread.** The first
  cut of the device-count cut (every group of parallel units with the same nodes as one
  device with `m`, 365 to 227 kit devices) gave the osdac bench's 30 tt samples a DNL up to
  0.73 LSB (2 of 30 over 0.5), against 0.07-0.34 before; the 31/32 step's sigma rose from
  0.175 to 0.23 nA. Cause: the kit draws a device's threshold at sigma / sqrt(m W L), right
  for an m group's sum, but its W and L offsets (4 nm and 2 nm) once for the whole group,
  0.7 % of a 0.6 um ladder unit, where separate units average them. Fix (commit 4844cb5):
  the ladder, its dump leg and the V-I's 2 um tails stay separate units; only the leg
  cascodes (whose draw does not move their leg's current) and the V-I's 16 um mirror,
  diode and 1 um feed units, whose W offset is 0.03-0.4 % and common to both sides where it
  is not negligible, are m groups: 276 kit devices, DNL 0.077-0.351 LSB over the 30 samples
  (osdac bench at tt, 31/32 step sigma 0.177 nA).
- **CI still over its budget (ci.time), second attempt.** Release 0.4's CI took 3262 s on 8
  cores (375 CPU-minutes in the review's clean-clone run, 16 of 35 trim runs rerun). This
  release: 89 kit devices as m groups (above), the loop transient shared and its windows
  sized from the loop's settling (0.8 us after a change; trim 8-14 % less CPU side by side),
  the rhigh fault caught on full_scale (two dc runs at tt, not the model bench at five
  corners: the faults' wall time 1214 to 305 s), no rerun anywhere. CI run of 1868062: 2568 s
  and 291 CPU-minutes. Cause of the remaining excess: the stops' cure, chgtol=1e-17, lets
  the step control follow every comparator decision and costs about a quarter more a loop
  transient (the step study's six dc runs: 824 CPU s with release 0.4's options, 1056 with
  the chosen set, doc/benches.md); the trim bench alone took 137.5 CPU-minutes
  (30 samples of three transients, each with an 8-14 us lead-in set by the offset DAC's
  settling). Not fixed; a third attempt would pre-set the offset DAC's ladder at EN (the
  lead-in is a quarter of each trim transient).
- **The derate read back as 1.00 early** in the first cut of the flow's read-back: unsetting
  the derate to time the max path left the early derate unset while the min path was
  timed. Fix: both paths timed with the derate in force, then both without, then both
  factors set again (flow/report.tcl).
