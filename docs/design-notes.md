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
- **ff_hot: largest step 1.54 nA (budget 1.4) and 0.33 uA (budget 0.3).** The feed (two
  series PMOS units) passes more current with its drain far below VDD; bit 5 is also
  0.25 nA heavy there, cause not found. Open: a feed less sensitive to its drain voltage.

## Benches

- **The dc bench stopped at tt, vcm 0.8 V, with "timestep too small" at node ibias**
  (126 us into the run, gear integration). The same deck ran through with the default
  trapezoidal method and gave the same duties as the vcm 0.7 V run to 0.0003. Then the trim
  bench stopped the same way with the trapezoidal method at tt, 18 us into its first
  transient: node Q rang by +-0.2 mV from step to step (trapezoidal ringing) up to the
  comparator's switching, where the step collapsed. The same deck ran with
  `rshunt=1e12`, with `gmin=1e-14`, with gear, or with `trtol=1`; gear with `rshunt`
  stopped without a message in the dc deck. Fix: `reltol=1e-4 rshunt=1e12` (trapezoidal),
  which ran both failing decks through; 1 pA at 1 V is 0.2 % of the osdac's smallest unit.
  A failed transient still fails its bench.
- **The loop's frequency depended on the transient's maximum step**: 1.008 MHz at 100 ns,
  0.970 at 20 ns, 0.948 at 5 ns, 0.942 at 2 ns (power bench, tt). The integrator ramps are
  straight lines, so the truncation-error control takes long steps up to the threshold and
  crosses it late. Fix: 5 ns maximum step in every loop transient (0.7 % from the 2 ns
  figure, for 20 % more CPU than 20 ns; 2 ns costs 90 % more).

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
