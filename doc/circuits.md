# lufsd circuits

How each block in `spice/` works, what its ports carry and how it starts. The reason for each
device's size stands beside the device in its file; the figures of each block at the corners
are in doc/blocks.md, the lines between blocks in doc/interfaces.md, and the design's failures
and fixes in doc/design-notes.md.

## lufsd and lufsd_core: the top

`lufsd` is the top of the macro (IHP SG13G2, sg13_lv devices). Its ports are those of the lufsd
architecture, "Ports of lufsd"; the internal lines are in doc/interfaces.md. `lufsd_core` wires the seven leaf blocks and gives each block its own supply pin, so
that the power bench can read the current by block; lufsd ties them to one VDD.
Only wiring here: every device is in a leaf block of its own file.

## lufsd_bias: bias lines, enable, start-up one-shot

The bias lines of lufsd from the 1.00 uA into IBIAS, the enable, and the start-up one-shot
that charges the NBE line. Ports: VDD VSS IBIAS EN ENI ENIB NBE PBE (doc/interfaces.md, "Bias
lines").

- IBIAS: gate and drain of the master NMOS diode (two NMOS units), always on: with EN low the
  pin current flows to VSS and the pin stays at its operating voltage (design review R4).
- NBE: IBIAS through a transmission gate; pulled to VSS with EN low.
- PBE: gate and drain of a diode of two PMOS units fed by two NMOS units on NBE (1 uA); pulled
  to VDD with EN low.
- ENI: buffered EN (VDD when running); ENIB its complement.

Start-up (design review R3): connected straight to IBIAS at EN's edge, the NBE line (its
unit gates in every block, at VSS) took about 0.1 of the reference node's charge: IBIAS
dipped 60 to 70 mV and came back with the master diode's time constant (about 0.4 us),
so every unit current, hence I_fb, I0 and the tail feeds, settled only 1.5 to 2.5 us after
EN. Now a one-shot (BST, 0.3 to 0.8 us after EN over the corners) drives NBE from a
follower of IBIAS, and only then the IBIAS-NBE switch closes (NSW), when NBE already sits at
V(IBIAS). Block bench: NBE and PBE within 2 mV 0.5 to 1.0 us after EN (1.1 to 1.5 us
before), IBIAS moves by 3 to 8 mV (90 to 108 mV before).
VDD current: 1 uA (the PBE branch) with EN high, plus 2 to 5 uA during the one-shot (the
follower's tail and the timer); leakage only with EN low: 1.7 nA at tt (0.7 nA before:
the one-shot's gates and switches add their off currents).

## lufsd_vi: source-degenerated V-I converter

A source-degenerated NMOS V-I converter with PMOS-mirror current differencing.

I(into OUTP) - I(into OUTN) = G*(VINP - VINN), G = 1/(R_S + 2/gm) = 1.91 uS at tt (2/gm included):
full scale I_fb/G = 250 mV at tt with the loop's I_fb of 0.476 uA (design review F5).
Each side: an NMOS input device on a tail I0, R_S (rppd) between the two sources, a
weak-inversion PMOS diode load carrying I0 +- i, mirrored by 1/2 into its output; each output
so sources I0/2 (0.68 uA at tt with the 1.00 uA reference, 0.65 uA in the loop) of common-mode
current, sunk by lufsd_int's CM loop.
I0 is 1.36 uA, not 1.0 uA: with /2 mirrors HD3 = k*A^2/(4*(R_S + 2/gm)^3*I0^3), k = 2nUT/3 in
weak inversion, gives about -63 dB at I0 = 1.0 uA; 1.36 uA gives -68 dB at tt.
Start-up: the tail gate line TG is fed by 6 PBE units (2.8 uA) into a diode of 9 tail units,
the tails' own current density, so TG goes straight to its final voltage with a time
constant C(TG)/gm(diode) of about 0.25 us: in the loop the block's supply current is within
5 % of its final value 1.3 to 1.7 us after EN over the corners. (Fed by half a unit into one
unit, TG took 6 us: 1100 um2 of tail gate on 0.27 uA.)
Supply current: 2 x 1.36 uA tails + 2 x 0.68 uA outputs + 3.0 uA tail diode = 7.1 uA at tt
(6.7 uA in the loop, where the bench source's 10 MOhm takes 6 % of the reference).
EN low (PBE at VDD): the tail diode, hence tails, loads and mirrors, carry nothing; the
moderate-inversion tails (Vgs 0.34 V) leak less at Vgs = 0: 1.5 nA from VDD at tt for the
block (the weak-inversion 5/20 um tails they replace, Vgs 0.23 V, let 8 nA through).
Mismatch: a mismatch delta of the tail or mirror current costs delta x 325 mV input-referred
(delta x I0/2 over G); matched devices are separate instances (no m copies) sized by area.

## lufsd_int: integrating pair, common-mode loop, start-up hold

A cap_cmim integrating pair with a plain common-mode loop, and its start-up hold.

2.5 pF from each of INTP and INTN to VSS. The CM loop compares (V(INTP)+V(INTN))/2 with
V(IBIAS) (gates only: no DC current from IBIAS) in an NMOS pair whose sense half is split
between the two nodes. The reference half's drain current I_R is taken from a PBE unit
current I_P at node Z; the rest, I_P - I_R, flows in the NMOS diode XNZ, which drives two
equal sinks, one on each node, at 1.44 times its own current:
CM up -> I_R down -> more current in XNZ -> more sink current -> CM down.

The nodes (2 x 2.5 pF) set the one dominant pole; Z is a diode node (low impedance), so the
loop is one-pole: 135 kHz, 77.8 deg at tt (76.6 to 79.1 deg, 97 to 162 kHz over the corners).
The int bench measures it with a standard probe on the CM feedback line: its own copy of the
netlist it is given gets a 0 V source VPRB from Z to the sinks' gates (ZG) and a 0 A source
IPRB into ZG (benches/blocks/int_probe.py), whose AC values the deck sets for Middlebrook's
double injection (voltage, then current); the two loop gains combine into the loop's, so every
pole of the loop counts and no DC path is broken. The product netlist carries no probe: a
0 V source there made the model bench's operating points fail at ss_cold. Beside it the bench prints, for release 0.4, the
previous figure, the return ratio of the sinks' operating-point gm (pm_gm_deg: 77.4 to
79.9 deg), which leaves out the diode node's pole.
Centring: in the loop each node receives the V-I's 0.65 uA and loses I_fb/2 (0.235 uA) and
the osdac's 16 nA, so the sinks must take 0.40 uA at V_CMI = V(IBIAS) (0.414 uA with the
ideal reference of the block bench). At balance the reference half takes ~0.21 uA, a little
under half the tail (the sense half's drains sit at ~0.7 V, the reference half's at Z,
~0.5 V), XNZ carries I_P - I_R = 0.29 uA and each sink 1.44 times that. (With 1:1 sinks the
loop was centred at 0.27 uA, and V_CMI sat 36 mV above V(IBIAS).)
The CM error is (I_sink - 0.40 uA) / (the loop's gm per node, ~2.2 uS) plus the pair's
offset; over the corners V_CMI - V(IBIAS) stays within -4 to +22 mV (ff_hot, where the
V-I's common-mode current is largest).
Supply: I_P 0.47 uA + sense half 0.24 uA = 0.71 uA at tt.
ENI low (ENIB high): tail and I_P switched off, Z pulled to VSS (sinks off), INTP and INTN
shorted together and to IBIAS; no VDD current.

Start-up hold (design review R3): the fbdac sinks I_fb as soon as NBE is up, while the V-I's
current arrives ~1.2 us later; the sink-only CM loop cannot hold the nodes, and the CM
fell 0.16 V and took 3 to 4 us to return. From EN's edge until about 1.7 us after it (PRE
high), a unity-gain amplifier drives both nodes to V(IBIAS) through transmission gates: it
senses the nodes themselves (the switches' drop is inside its loop), sources what the V-I
does not yet give and sinks what it gives in excess, and draws 6 to 15 uA only while PRE
is high. The CM loop runs meanwhile, so at the release its sinks are at their balance and the
V-I is up: the CM stays within a few mV. V(INTP) - V(INTN) is held near zero during the
hold; the loop's first ramp starts at the release.
The window: TM is held at VSS while EN is low and charged after EN by a quarter of a PBE
unit on 0.3 pF of cap_cmim; PRE = ENI AND (TM below the inverter's threshold).

## lufsd_cmp: hysteretic comparator

A hysteretic comparator with resistor-set thresholds (review of release 0.1, F1). Ports: VDD
VSS INP INN IH Q QB OUT NBE HLD.

- IH: the hysteresis current I_H from lufsd_ftdac, sourced into this node.
- HLD: high parks the comparator (OUT and Q low, QB high): lufsd_int's start-up hold, or EN
  low (F3).

Stage 1: NMOS pair with a rppd resistor R from each source to the common tail node. I_H
is steered by a PMOS pair on Q/QB into the source of one side: with I_H into s1 (Q low)
the two drain currents are equal where V(INP) - V(INN) = +I_H*R; with I_H into s2 (Q high)
at -I_H*R. The thresholds are +-eps, eps = I_H*R, independent of gm and of the tail
current; I_H is a share of a PBE unit current, so eps moves only with rppd (+-10 %,
+170 ppm/K) and the bias. The steering after each decision is the regenerative switch.
Loads: PMOS diode plus a smaller cross-coupled PMOS (W ratio 0.7 < 1, no latch, no
hysteresis of its own): the differential load conductance is gm_d*(1 - 0.7), which
boosts the drains' difference about three times at no extra current. The two
cross-coupled devices are drawn on one diffusion on the cell's axis with a dummy at each
end (XDM1, XDM2, off: gate at VDD), which the schematic carries for LVS (doc/layout.md).
Stage 2: current comparator; X high when I(M1) > I(M2).
Chain: X -> three inverters -> N; N -> inverter -> NB and N -> transmission gate -> ND
(same delay); Q, OUT from ND and QB from NB: Q, QB and OUT at equal depth from N.
HLD high pulls X low; with EN low the bias lines are off (NBE at VSS, PBE at VDD), so the
tail, the loads and I_H carry no current.

## lufsd_ftdac: frequency trim DAC

The 4-bit hysteresis current I_H for lufsd_cmp (design review R6, F1). Ports: VDD VSS FT3 FT2
FT1 FT0 IH PBE. IH: I_H sourced into lufsd_cmp's steering pair (node about 0.45-0.7 V).

A PMOS current divider: a reference of 0.72 PBE unit (0.36 uA) from VDD into CS, then legs
of one unit size (1/2 um), all with gate PBE, sources on CS. All gates equal: the network
divides the reference current by unit counts (MOS ladder), in any inversion level, as long
as every leg's drain is well below CS (IH and DMP both are). The legs' total W/L is 180
to 250 times the reference's, so the reference sets the current.
Code c = FT[3:0]; units to IH: 47 + 2(15 - c); units in all: 85 + 3c:
I_H = I_ref (77 - 2c) / (85 + 3c) = 0.33 (c = 0), 0.205 (8), 0.13 uA (15).

Near-geometric: d ln(I_H)/dc = -(2/(77 - 2c) + 3/(85 + 3c)): the first term grows with c,
the second falls, so the step of I_H grows only from 6.2 % to 6.7 % a code, and f =
K / (4 (n*I_H*R + K*t_d)) keeps near-equal steps (5.5-5.9 %) while the delay term K*t_d
takes a larger share at high codes. The counts are the integer set with the smallest
largest f step that keeps f(0) <= 0.65 f(8) and f(15) >= 1.45 f(8) for K*t_d / eps(8) =
0.09 to 0.14 (the five corners' fits), and the largest share of I_ref in I_H (the least
supply current for eps = 40 mV at FT 8).

- fixed to IH: 47 units;
- moving legs of 2, 4, 8, 16 units: to IH when FTi is low, to DMP when FTi is high;
- adding legs of 3, 6, 12, 24 units: to DMP when FTi is high, open when low;
- fixed dump: 8 units to DMP.

DMP: every dump goes to VSS through an NMOS diode, so DMP sits 0.15-0.45 V above VSS and
each off NMOS switch (gate at VSS, source at DMP) has Vgs < 0. At ff_hot, 105 C, an
sg13_lv_nmos 0.3/2 um with Vgs = 0 leaks 5.8 nA drain to source (7 nA at l=0.5u, 9 nA at
0.15/1 um: not fixed by length), as much as a unit's current: with the switches' sources
at VSS, each off dump switch drained an open adding leg and robbed a moving leg on its way
to IH by that much, and the code map went non-monotonic there (design notes).
Higher code: less I_H, smaller epsilon, higher frequency. EN low: PBE at VDD, no current.

## lufsd_fbdac: feedback DAC

The feedback DAC: one I_fb sink (one NMOS unit on NBE, 0.5 uA; 0.47 uA with
the bench source's 10 MOhm loss) steered by an NMOS pair: out of INTP while Q is high,
out of INTN while QB is high. One source both ways, so the up and down currents match by
construction. Ports: VDD VSS INTP INTN Q QB NBE. VDD is unused (no static current).

## lufsd_osdac: 6-bit offset DAC

The 6-bit offset DAC: I(into INTP) - I(into INTN) = (code - 32) x 1 nA,
code = OS[5:0] (design review R1): 64 units of 0.5 nA sunk from the two nodes, split
k : 64 - k (k units from INTN, 64 - k from INTP), from an NMOS M-2M current divider.
Ports: VDD VSS OS5 OS4 OS3 OS2 OS1 OS0 INTP INTN NBE PBE (NBE unused).

Feed: two PMOS units in series on PBE source about 0.25 uA into node XG. XG is the gate of
every ladder device and the drain of the dump leg (8 units in parallel from VSS), so
the dump leg is diode-connected and takes the whole feed; the ladder beside it, whose
input is VSS, carries feed/8 (about 31 nA). All ladder outputs (XG and the two
integrator nodes, near 0.5-0.6 V) lie well above the pinch-off voltage of the ladder
devices (about 0.1 V). Each leg ends in a cascode (gate XG, W/L 4x the unit's, binary-scaled
so that every leg's cascode runs at the same current density): every leg top then sits at
the same voltage, just below pinch-off, so the ladder is an exact M-2M network (MOS ladder
divider) whatever the inversion level, and the saturated cascodes take the drain voltage:
without them the legs' top units, saturated at 0.6 V, carry 14 % more than a pinched-off
unit (channel-length modulation at 16 nA) and bit 5 came out 4.6 % heavy (DNL 1.35 LSB).
Currents: about 0.25 uA from VDD plus 32 nA from INTP and INTN (16 nA common mode each).

Matching at the carries (design review F2): in weak inversion a unit's current spreads by
sigma_Vt/(n U_T), about 7 % for a 0.3u x 8u unit, whatever its current, so only area helps.
With 0.3u x 8u units the 30 tt samples spread the 31/32 step by sigma 0.94 nA (-1.08 to
+2.55 nA; 26 of 30 over 0.5 LSB DNL). The units are now 0.6u x 16u (4x the area, same W/L)
and the top sections are series-parallel composites of them: S units in series, S in
parallel (separate instances) have the unit's W/L and S^2 its area. A bigger single
device of the same W/L is no composite: at equal W/L a 0.3u x 48u device carries 1.65x
a 0.3u x 8u one in weak inversion (reverse short-channel effect), so every ladder and
dump device is this one unit. Sections: bit 5 3x3 (36x the old unit's area), bits 4 and 3
2x2 (16x), bits 2 to 0 and the termination one unit (4x); with 6x6/4x4/3x3/2x2 old
units the 31/32 sigma stopped at 0.22 nA (the lower sections weigh in), with bit 5 at
2x2 it was 0.34 nA. Result (30 tt samples): 31/32 sigma 0.18 nA, 15/16 and 47/48 0.12 nA,
DNL at most 0.34 LSB, all monotonic. Cost: about 810 um2 of gate and a ladder that
settles slower (the gate XG and the ladder's inner nodes charge with nA currents): XG
is within 1 % of its current about 7 us after EN (release 0.1: 1 us), and at code 32 the
loop's duty starts about 4e-3 high and is within 2e-4 about 8 us after EN (release 0.1 loop).

