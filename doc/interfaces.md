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

## Skew

The DAC-to-OUT skew is

    delta = (OUT's rising edge − the fbdac's switching to Q high)
          − (OUT's falling edge − the fbdac's switching to Q low),

so OUT's high pulse is delta shorter than the fbdac's, and OUT's duty is the fbdac's duty
minus delta·f (f the limit-cycle frequency). A positive delta lowers OUT's duty. Every
figure of a skew takes this sign:

- the comparator's benches (benches/blocks/cmp.sp, the extracted cell's row cmp_skew, and
  the model bench's comparator deck benches/model/cmp.sp) measure it at the fbdac's current
  crossing: `skew_ns = dac_out_rise_ns − dac_out_fall_ns`;
- the model (lufsd/model.py, parameter `skew`) puts OUT's rising edge delta/2 after the
  fbdac's and its falling edge delta/2 before;
- the loop's ftskew bench (row ft_skew) prints the equivalent skew of the whole loop,
  `skew_eq_ns = −(duty at FT 15 − duty at FT 0) / (f at FT 15 − f at FT 0)`: the delta that
  alone would move the zero-input duty with frequency as the loop does. Release 0.3's
  bench printed the slope itself, of the other sign (0.118 ns at tt in the CI run of
  commit f0931f6 is −0.118 ns here).

The loop's equivalent skew is more than delta. The integrator nodes leak (g_leak, 52 nS at
tt) and the thresholds are unequal (+42.2 / −35.0 mV at tt), so Vd's mean sits a few mV off
zero and the leak takes a current that offsets the duty; FT scales both thresholds, so that
offset moves with frequency too. The model at tt's parameters (model bench, params_mid.json,
thresholds scaled to 0.73 and 1.57 MHz, noiseless): equivalent skew −0.138 ns, of which
delta is +0.060 ns and the leak against the thresholds' asymmetry −0.198 ns; without the
leak the model gives exactly −delta's slope. The transistors give −0.118 ns at tt (duty
0.499868 at 0.659 MHz, FT 0, and 0.499966 at 1.494 MHz, FT 15: `signoff sim
signoff/lufsd.toml ftskew --corner tt`, commit cc79553), the model's sign and size.

## The demodulator, `lufsd_demod` (rtl/lufsd_demod.sv)

Digital logic beside the macro, in the user's clock domain: it turns OUT into a duty and a
frequency by counting cycles of a 100 MHz clock over a window of whole OUT periods. It is
not part of the analog macro; `rtl/lufsd_demod.sv` is synthesisable SystemVerilog, closed
by the flow in `flow/` (OpenROAD-flow-scripts, ihp-sg13g2 cells, 100 MHz at the kit's slow
1.08 V 125 C and fast 1.32 V −40 C Liberty corners; the `flow` bench).

| port | dir | width | what it is |
|---|---|---|---|
| `clk` | in | 1 | the 100 MHz counting clock |
| `rst` | in | 1 | synchronous, active high: clears counts, flags and state; sets the synchroniser to 1 |
| `lufsd_out` | in | 1 | the macro's OUT; the only asynchronous input (two-flop synchroniser) |
| `start` | in | 1 | sampled while not busy: clears counts and flags, latches `n_periods`, arms a window; ignored while busy |
| `n_periods` | in | 16 | window length in whole OUT periods, 0 to 65,535 (0: done at once, both counts 0) |
| `high_count` | out | 26 | clock cycles with OUT high in the window |
| `total_count` | out | 26 | clock cycles in the window |
| `busy` | out | 1 | armed or counting |
| `done` | out | 1 | the window ended (by its periods or by the time-out); held until the next accepted start or `rst` |
| `sat` | out | 1 | a count reached 2^26 − 1 and held there |
| `stuck` | out | 1 | the window ended because no rising edge came within 4096 cycles |
| `stuck_high` | out | 1 | OUT's synchronised level at that time-out (high: stuck high) |

Parameters: `PW` = 16 (window length bits), `CW` = 26 (count bits), `SW` = 12 (time-out,
2^SW cycles).

**Window.** The window starts on the first synchronised rising edge of OUT at or after the
accepted start and ends on the `n_periods`-th rising edge after it, so it holds whole
periods only:

    duty = high_count / total_count,   f_OUT = n_periods · 100 MHz / total_count.

Each window edge is placed by the synchroniser to within one clock, so each count is the
exact count from OUT's edge times within ±1 cycle at each end (the `demod` bench checks
every count against this bound).

**Resolution.** The counts are sums of OUT sampled once a clock, so both edges of every high
pulse are quantised to a clock period, not only the window's two ends. With a clock not
locked to OUT each pulse's count errs by a triangular error of 1/6 cycle² variance,
independently, and the duty read from the counts carries a white error of one-sided density

    S = f / (3 f_clk²)   (duty²/Hz; f the limit-cycle frequency, f_clk = 100 MHz)

- In a 10 kHz band at f = 1.05 MHz: sqrt(S · 10 kHz) = 5.9e-4 rms of duty, 49.5 dB below a
  −6 dBFS tone (0.177 rms of duty). The read-out, not the loop, then sets the SNDR. The
  model with OUT sampled by the 100 MHz clock (model bench, `sndr_readout_db`, project row
  sndr_readout) gives 47.8 (ss_hot) to 51.2 dB (ff_cold), 50.1 dB at tt, against 61.7 to 62.9 dB at OUT itself (the CI run of commit 1868062). Release 0.5
  samples OUT four times a clock (both edges of `clk` and of a quadrature clock), which
  divides S by 16 (12 dB).
- Over a window of N whole periods the white error is f / (f_clk · sqrt(6 N)) rms: at
  1.05 MHz, 1.4e-4 over 1,000 periods (about 1 ms) and 1.4e-3 over 10, more than an OS
  code (0.001). It averages so only where the edges' phases against the clock spread.

**At a DC input** OUT is periodic, so the error each edge's sample makes repeats from period
to period instead of averaging (review of release 0.4, H2). Whatever the input, each
pulse's count errs by less than one sample and the window's span by less than one, so a
window of N whole periods counted at S samples a clock errs by less than

    Ts (N + D) / (N T - Ts),   Ts = 1 / (S f_clk), T the period, D the duty

(`lufsd.measure.count_error_bound`): about f / (S f_clk), one sample a period, 1.05e-2 of
duty at 1.05 MHz and 100 MHz, 2.6e-3 at four samples a clock, whatever the window's length.
A period that is a whole number of samples, with no noise to move the edges, comes near it
(tests/test_model.py, test_dc_readout_at_a_whole_number_of_clocks: T = 97 clocks, duty 0.6,
at one and four samples a clock). The loop's own noise spreads the phases: the model at tt,
zero input, trim codes (the CI run of commit 1868062, `python3 -m lufsd.model params_trim.json --vd 0
--dc-readout`, the period swept over one clock in 24ths) errs at most by 3.5e-4 over
1,000 periods at one sample a clock and 1.0e-4 at four, and by 3.3e-3 over 10 periods
at one; the datasheet's "Read-out at a DC input" has the whole table. The trim's +-1 mV is
2e-3 of duty: 1,000-period windows hold it at one sample a clock, four samples a clock leave
a wide margin, and 10-period windows counted at 100 MHz do not; no period dither is built.

The loop's own noise adds a white part of about 2.4e-4 rms of duty over 10 periods at
1.07 MHz, falling as f / N, and a 1/f part of about 7e-5 that longer windows do not average
(the model at tt, its noise an estimate from .noise); the trim procedure takes both and the
count's white error at the highest frequency measured (lufsd.trim.window_noise).

**Sizing.** 26-bit counts hold 67,108,863 cycles, more than the longest window: 65,535
periods of the slowest limit cycle the block supports, 0.1 MHz (1000 cycles a period),
is 65,535,000 cycles. Beyond that both counts saturate and `sat` is set; the window still
ends on its last rising edge. The macro's limit cycle runs at 0.36 to 1.2 MHz, so the
longest window at the lowest frequency is about 18 M cycles.

**OUT stuck.** If no synchronised rising edge comes within 4096 cycles (40.96 us, four
times the slowest supported period) of the start or of the last rising edge, the window
ends with `done` and `stuck`; `stuck_high` tells whether OUT sat high (input beyond +full
scale, or the loop stopped high) or low. The counts then hold a partial window and are no
measurement.

**Timing.** `done` rises two clocks after the last rising edge's sampling clock (the
synchroniser). OUT must stay high or low at least one clock (10 ns) for each level to be
seen; the macro's shorter level at ±200 mV in is about a tenth of a period of at least 2 us
(f = f0·(1 − v²)), above 0.2 us. Port budgets of the flow's
constraints (flow/constraint.sdc): 2 ns of the 10 ns period for the user's logic on each
synchronous input and each output; OUT's path to the first synchroniser flop within 2 ns,
with no hold check.
