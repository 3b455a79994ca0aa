# lufsd block benches

What each block bench of signoff/lufsd.toml sets up and measures. Their figures at the corners
are in doc/blocks.md; the loop benches and the runner are in doc/benches.md.

## lufsd_bias (bench bias)

lufsd_bias block bench: lines, enable, start-up one-shot, settling and supply current.

```
Test conditions of the specification, section 3: IBIAS = ideal 1.00 uA in parallel with
10 MOhm and 1 pF to VSS; EN from a 0-to-VDD source with 1 ns edges through 10 kOhm,
0.2 pF at the pin, rising at 1 us. Load, with drains at fixed voltages on their own
supplies, so that I(VDD) is the block's:
  NBE: 6 NMOS unit gates (the loop has 4 outside lufsd_bias: fbdac sink, comparator tail,
       ftdac reference, integrator CM tail);
  PBE: 13 PMOS unit gates (V-I tail feed 6, integrator 5, osdac 2) and the ftdac's 46
       divider legs, NMOS w=1u l=4u on PBE at their operating point (sources on a
       0.47 uA sink, as the ftdac's NBE unit).
One unit of each kind is measured through a 0 V source.
```

## lufsd_cmp with lufsd_ftdac (bench cmp)

lufsd comparator and ftdac block bench.

```
lufsd_cmp + lufsd_ftdac (+ the real lufsd_fbdac in the mini loop) on one bias fixture,
each copy on its own supply ammeter (comparator and ftdac; the fbdac draws nothing from VDD).
Bias fixture: an ideal 1.00 uA into two NMOS units (as lufsd_bias's master diode) is NBE and
V(IBIAS), which is the loop's V_CMI at this corner: every input common mode is V(nbe).
 1 open loop, FT = 8: a slow triangle of the differential input (1e4 V/s, +-100 mV, 0-41 us)
   gives the thresholds (eps_mv, eps_asym_mv); then a +-120 mV triangle at the loop's slope
   2e5 V/s (41-45.9 us) gives t_d (input crossing of a threshold to OUT at VDD/2). The
   spans hold a threshold with the comparator's mismatch offset (sigma 11 mV over 30 tt
   samples, up to 27 mV) with room: +-70/+-80 mV missed sample 7's +67.6 mV threshold.
 2 mini loop: 2.5 pF from each input to VSS, the real lufsd_fbdac sinking I_fb out of INTP
   (Q high) or INTN (QB high) through ammeters VFP, VFN; an ideal common-mode loop puts equal
   currents into both nodes (0.25 uA + 20 uS x CM error), so dVd/dt = -+I_fb/C = K
   (2e5 V/s), zero input. 0-5 us FT = 8: frequency over two whole periods after 0.8 us
   (freq_ft8_mhz), supply current over the same periods (i_vdd_ua), the DAC-to-OUT skew
   (the fbdac's branch-current crossing against OUT at VDD/2, rise minus fall) and the
   ftdac output device's least Vds (V(CS) - V(IH)). With ftsweep = 1 (default): FT steps
   0..15 from 5 us, 5 us a code: frequency from the first whole period of OUT after 0.8 us
   of each code and the least Vds; then (85-87.5 us) the inputs clamped (ideal switches),
   first to -60 mV then to 0 V: the same copy held at FT 8 again, its static current
   i_static_ua. With ftsweep = 0 (the mismatch row: about 3 times shorter) no sweep: the clamp comes
   at 5 us and the copy is held at FT 8 (tstop 45.9 us, copy 1's end).
   i_dyn_ua = i_vdd_ua - i_static_ua is the crowbar figure.
 3 EN low (NBE = VSS, PBE = VDD, HLD = VDD): supply current and output levels.
The branch-current difference is read through a 1 ns RC (BID, RID, CID): the ammeters'
currents ring from one time point to the next under trapezoidal integration (gear stopped
with "timestep too small" at nbe); the filter delays both edges alike, so the skew holds
and the DAC-to-OUT delays read 1 ns short.
Maximum step {tmax} (5 ns; the frequencies read about 1 % high at 5 ns against 2 ns).
```

## lufsd_int (bench int)

Run by benches/blocks/int_probe.py: it writes the netlist signoff gives with lufsd_int's
CM feedback line cut by Middlebrook's probe (a 0 V source from Z to the sinks' gates ZG, a
0 A source into ZG) into the run folder, then runs the deck as benches/run_deck.py does.

lufsd_int block bench: V_CMI, CM loop phase margin, supply, sink current, sink noise, start-up hold.

```
Bias fixture as doc/interfaces.md: an ideal 1.00 uA into two NMOS units in parallel
(IBIAS = NBE), with the pin's 1 pF (specification, section 3), two NMOS units on NBE
feeding a diode of two PMOS units (PBE); PBE pulled to VDD while ENI is low, as
lufsd_bias parks it (the block's PBE-fed parts then carry nothing).
Stand-ins, each at the value its own block bench states with the ideal 1.00 uA reference:
  V-I: 0.68 uA into each node (vi bench, icm_p_ua / icm_n_ua);
  osdac at code 32: 16 nA out of each node (its ladder sinks k x 0.5 nA from INTN and
  (64 - k) x 0.5 nA from INTP);
  fbdac: 0.5 uA out of INTP or INTN, steered at 1 MHz (the loop's zero-input limit cycle),
  0.25 uA out of each node for the operating point, AC and noise.
Transient: ENI steps at ton. As in the loop, the fbdac sinks from ENI's edge on while the
V-I's current ramps in from ton + 0.3 us to ton + 1.3 us (its tail line and loads settling,
loop start-up at tt): the start-up hold has to carry the nodes through that.
The sinks must take 0.68 - 0.25 - 0.016 = 0.414 uA a node at V_CMI = V(IBIAS).
```

## lufsd_osdac settling (bench osdac_settle)

lufsd_osdac start-up settling bench: how long after EN the offset DAC's gate line XG and.

```
its output currents take to come within 1 % of their final values (architecture, "Blocks
and budgets": all lines and the osdac settled <= 2 us after EN).
The real lufsd_bias makes NBE and PBE from the specification's bias and enable conditions
(IBIAS 1.00 uA in parallel with 10 MOhm and 1 pF; EN through 10 kOhm, 0.2 pF, rising at
1 us), loaded as in the loop (the lufsd_bias block bench's load: 6 NMOS unit gates, 11 PMOS
unit gates besides the osdac's and the ftdac's divider legs). Two osdac copies on those
lines: XA at code 32 (mid scale, I_d near zero) and XB at code 0 (far from it, I_d about
-30 nA). I_d = I(into INTP) - I(into INTN), as in the osdac block bench; c32_ip and c32_in
are the currents the DAC sinks from each node. INTP and INTN of each are held at 0.60 V by 0 V-referenced sources.
Final value: the value at the end of the run, 20 us after EN; *_drift_pct is each signal's
change over the last 2 us, in % of its final value, so that a reader sees the reference
has settled. Settling time: the last time the signal lies outside +-1 % of its final
value, in us after EN's step (I_d at code 32: outside +-1 % of one side's current).
```

## lufsd_osdac (bench osdac)

```
lufsd_osdac block bench: python3 benches/blocks/osdac.py (a command bench).

Runs benches/blocks/osdac.sp (one fresh operating point a code, 0-63) through
benches/ngspice_runner.py and prints the DAC's figures:

    lsb_na          end-point step, (I(63) - I(0)) / 63
    step_min_na, step_max_na, dnl_max_lsb, monotonic (1 or 0)
    step_15_16_na, step_31_32_na, step_47_48_na and dnl_15_16_lsb ... : the carries
    zero_na         I_d at code 32 (0.5 mV is 1 nA into the 2 uS V-I)
    i_vdd_ua        largest supply current over the codes
    id_code_0_na, id_code_63_na

A point ngspice solved by its transient fallback (gmin and source stepping failed) fails
the run: its value is a transient's end, not the DAC's operating point. So do a missing
point, an unparsed line and any ngspice error.
```

## lufsd_vi (bench vi)

lufsd_vi block bench: G, CM output currents, HD3, noise, Rout, supply current, headroom.

```
Bias fixture as doc/interfaces.md: an ideal 1.00 uA into two NMOS units in parallel
(IBIAS = NBE), two NMOS units on NBE feeding a diode of two PMOS units (PBE).
Outputs held at 0.60 V (V_CMI) by VOP/VON; the currents into OUTP/OUTN are read there.
Inputs: VINP = vcm + vd/2, VINN = vcm - vd/2 from the one source VD.
```

## lufsd_fbdac (bench fbdac)

lufsd_fbdac block bench: I_fb each state, match, switching glitch.

```
Fixture keeping the bias contract: ideal 1.00 uA into two NMOS units = NBE.
INTP and INTN held at 0.60 V by voltage sources; Q and QB toggle at 1 MHz, 2 ns edges,
crossing at mid-rail. Q rises at 0.5, 1.5, 2.5 us and falls at 1.0, 2.0, 3.0 us.
```

## lufsd_osdac's deck (benches/blocks/osdac.sp)

lufsd_osdac block bench: I_d = I(into INTP) - I(into INTN) at every code 0-63.

```
Fixture keeping the bias contract: ideal 1.00 uA into two NMOS units = NBE; PBE = diode
of two PMOS units fed by two NMOS units on NBE. INTP and INTN held at 0.60 V.
Each code is a fresh operating point of the static DAC (codes are static pins); the
figures (steps, DNL, carries, supply) are computed by benches/blocks/osdac.py.
```
