# lufsd internal interfaces

The ports of each leaf block, the bias lines they share and the sign of every current.
The top's ports and the budgets are those of the architecture (lufsd architecture, "Ports
of `lufsd`" and "Blocks and budgets"); this page fixes what passes between the blocks.

## Bias lines (made by `lufsd_bias`, one reference: the 1.00 uA into IBIAS)

| line | what it is | EN low |
|---|---|---|
| IBIAS | gate and drain of the master NMOS diode: two NMOS units in parallel carrying the pin current. Its voltage (0.57 V at tt, about 0.52 to 0.68 V over the corners) is also the integrator's common-mode reference V_CMI and its parking voltage. | stays on: the pin current flows to VSS |
| NBE | NMOS unit gate line: IBIAS through a switch. A unit on NBE sinks 0.5 uA (0.47 uA with the bench source's 10 MOhm loss). For the first 0.3-0.8 us after EN a one-shot drives it from a follower of IBIAS; then the switch closes. | pulled to VSS |
| PBE | PMOS unit gate line: gate and drain of a PMOS diode of two PMOS units fed by 1 uA from NBE. A unit on PBE sources 0.5 uA. | pulled to VDD |
| ENI, ENIB | buffered enable, CMOS levels: ENI = VDD when running | ENI = VSS, ENIB = VDD |
| HLD | made by `lufsd_int`: high with EN low and through the start-up hold (HLD = NAND(ENI, AB) = ENIB OR PRE); it parks the comparator, so OUT's first edge is the loop's first decision (design review of release 0.1, F3) | high |

Units (use exactly these, as separate instances where two must match; `m` copies share
one mismatch draw and so act as one device):

- NMOS unit: `sg13_lv_nmos w=0.3u l=16u` (strong inversion, Vgs about 0.57 V at 0.47 uA: low gm/I_D for
  matching and noise; l=16u, not 8u, puts V(IBIAS) in the integrator's 0.55 to 0.65 V range). Several units for a larger current, series units for a smaller one.
- PMOS unit: `sg13_lv_pmos w=1u l=4u` (Vsg about 0.54 V at 0.5 uA, leaving 0.5 V at 1.08 V).

A block that needs a bias the units do not give (a low-Vdsat tail, a cascode) mirrors a unit
current into a diode of its own.

## Leaf blocks

| subcircuit | ports (in this order) | contract |
|---|---|---|
| `lufsd_bias` | VDD VSS IBIAS EN ENI ENIB NBE PBE | makes the lines above; settles within 2 us of EN; no VDD current with EN low |
| `lufsd_vi` | VDD VSS VINP VINN OUTP OUTN NBE PBE | current into OUTP minus current into OUTN = G·(VINP − VINN), G = 2.0 uS ± 10 % (2/gm included); each output also sources its common-mode current (0.65 uA in the loop, stated by its bench) |
| `lufsd_int` | VDD VSS INTP INTN IBIAS NBE PBE ENI ENIB HLD | cap_cmim of 2.5 pF from each node to VSS; common-mode loop sinks equal currents from both nodes (about 0.40 uA each in the loop) so that their mean equals V(IBIAS); EN low: INTP and INTN shorted together and to IBIAS; for about 1.5-1.9 us after EN an amplifier holds both at V(IBIAS) (the start-up hold), then releases them; HLD high while EN is low or the hold runs |
| `lufsd_cmp` | VDD VSS INP INN IH Q QB OUT NBE HLD | Q = OUT goes high when V(INP) − V(INN) rises through +ε, low when it falls through −ε; ε = n·I_H·R (R the rppd from each source of the input pair to its tail, n ≈ 1.14 the pair's body effect), I_H the current sourced into IH, steered into one source by Q/QB; Q, QB and OUT from one node at equal depth; HLD high: Q and OUT low, QB high |
| `lufsd_ftdac` | VDD VSS FT3 FT2 FT1 FT0 IH PBE | I_H into IH, I_H = I_ref·(77 − 2c)/(85 + 3c), c = FT[3:0], I_ref 0.72 of a PBE unit (0.206 uA at c = 8); higher code = less I_H = smaller ε = higher frequency; near-geometric, ≤ 6 % a step; no current with EN low (PBE at VDD) |
| `lufsd_fbdac` | VDD VSS INTP INTN Q QB NBE | sinks I_fb = 0.5 uA from INTP while Q is high, from INTN while QB is high; one source both ways |
| `lufsd_osdac` | VDD VSS OS5 OS4 OS3 OS2 OS1 OS0 INTP INTN NBE PBE | current into INTP minus current into INTN = (code − 32)·1 nA, code = OS[5:0] |
| `lufsd` (top) | VDD VSS VINP VINN IBIAS EN OS5 OS4 OS3 OS2 OS1 OS0 FT3 FT2 FT1 FT0 OUT | the architecture's ports |

Signs in the loop: with Q high, I_fb leaves INTP and V(INTP) − V(INTN) falls at K(1 − v);
with Q low it leaves INTN and the difference rises at K(1 + v); K = I_fb/C, v = G·vd/I_fb.
