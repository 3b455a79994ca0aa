# lufsd demodulator: logic, testbench and flow

The demodulator `lufsd_demod` (rtl/lufsd_demod.sv) reads lufsd's OUT against your 100 MHz
clock; its pins and its read-out resolution are in doc/interfaces.md and the datasheet. This
page says how it counts, how its bench checks it and how its flow closes timing.

## How it counts (rtl/lufsd_demod.sv)

```
Counts the cycles of a 100 MHz clock at which OUT is high, and all cycles, over a window
of n_periods whole periods of OUT. The window starts and ends on OUT's synchronised
rising edge, so no period is truncated: duty = high_count / total_count, and the mean
limit-cycle frequency = n_periods * 100 MHz / total_count.

OUT is the only asynchronous input. It passes a two-flop synchroniser (s1, s2); s3 holds
s2's previous value for the rising-edge detector. Everything else (start, n_periods,
rst) is synchronous to clk.

The window, in samples: let q[k] be OUT sampled at clock edge k (s1 after edge k). A
sampled rising edge is an index j with q[j] = 1 and q[j-1] = 0. A start sampled at edge
k_s arms the block; the window begins at the first sampled rising edge j0 >= k_s - 1 and
ends at the n_periods-th sampled rising edge j1 after it:
  total_count = j1 - j0,   high_count = q[j0] + ... + q[j1-1].
done rises at edge j1 + 2 (the synchroniser's two cycles). n_periods = 0 ends the window
at its first edge: done with both counts 0.

Sizing: counters of CW = 26 bits hold 2^26 - 1 = 67,108,863 cycles, more than the
longest window, 2^16 - 1 periods, at the slowest limit cycle supported, 0.1 MHz (1000
cycles a period: 65,535,000 cycles). Beyond it both counts saturate at 2^CW - 1 and
sat is set; the window still ends on its n_periods-th rising edge.

OUT stuck: if no sampled rising edge arrives within 2^SW = 4096 cycles (40.96 us, four
times the slowest supported period) of the start or of the last rising edge, the
window ends: done and stuck are set, stuck_high gives OUT's synchronised level then
(high: OUT stuck high, the input beyond +full scale or the loop stopped high). The
counts then hold the partial window and are no measurement.

Reset: rst is synchronous and active high. It clears the counts, flags and state, and
sets the synchroniser and s3 to 1, so that the first rising edge counted after reset is
one whose low level was seen after reset (OUT high at reset gives no false edge).
start: sampled while not busy, it clears the counts and flags, latches n_periods and
arms the block; a start while busy is ignored (rst aborts a window). done, the counts
and the flags hold until the next accepted start or rst.
```

## Its testbench (rtl/tb/lufsd_demod_tb.sv)

The testbench is driven by benches/demod_bench.py.

```
Plusargs: +edges=FILE   OUT's edges, one a line: `time_ps level` (whole picoseconds,
                        strictly increasing; OUT is low before the first)
          +cmds=FILE    the sequence of commands below
          +log=FILE     what happened, one event a line, in clock cycles
          +phase_ps=R   time of clock edge 0, ps (the bench gives x.5 ps, so that no OUT
                        edge, on whole picoseconds, falls on a clock edge)

Clock: 100 MHz, rising edges at phase_ps + 10000 k ps, k = 0, 1, ...; `cycle` is the index
of the last rising edge. Inputs change 1 ps after a rising edge, so a value set after
edge k is sampled at edge k + 1. rst is high at edges 0 to 3.

Commands (one a line):
  start N GAP POKE MAXWAIT   wait GAP cycles, pulse start with n_periods = N; if POKE > 0,
                             pulse start again POKE cycles later with another n_periods
                             (it must be ignored); wait for done at most MAXWAIT cycles
  abort N GAP AFTER LEN      start as above, then AFTER cycles later hold rst for LEN
                             cycles; log whether every output is cleared after it
  wait K                     let K cycles pass
Log lines:
  reset A B                  rst sampled high at edges A..B
  start K N                  start sampled at edge K with n_periods = N
  poke K                     the second start sampled at edge K
  done K HIGH TOTAL SAT STUCK STUCK_HIGH BUSY   done first seen after edge K
  hang K                     no done within MAXWAIT cycles
  early K                    done before the abort's reset
  cleared K C                after the reset ending at edge K: C = 1 if all outputs are 0
```

## Its bench (benches/demod_bench.py)

```
The demodulator's bench: rtl/lufsd_demod.sv under Icarus, fed OUT edge lists from the model.

signoff runs this once (`no_corners`: the counts do not depend on the analog corner). In
$SIGNOFF_DIR it
  1. makes each case's OUT edge list with lufsd.model.simulate and writes it with
     lufsd.model.write_edges (CASE.edges, seconds), reads it back (read_edges) and writes
     the testbench's copy (CASE.ps: whole picoseconds);
  2. compiles rtl/tb/lufsd_demod_tb.sv with the RTL (iverilog -g2012), at the product's
     counter width CW = 26 and at CW = 16 (the saturation case: the same RTL, so that a
     window of a few hundred periods saturates);
  3. runs each case (vvp, two at a time) with its clock phase and command list (start,
     second start while busy, reset in a window, waits), and reads the testbench's log;
  4. computes each window's exact expectation from the edge list and the clock phase, in
     Python (below, `expect`), and compares.

The expectation. The clock's rising edges are at t_k = phase + k * 10 ns. The bench gives
phases of x.5 ps and the edges lie on whole picoseconds, so no edge falls on a clock edge
and the sample q[k] = OUT(t_k) is defined. A sampled rising edge is a k with q[k] = 1,
q[k-1] = 0 (after a reset the synchroniser reads 1, so q before the reset's release counts
as 1). For a start sampled at edge k_s, after the last reset released at edge r:
  j0 = the first sampled rising edge >= max(k_s - 1, r + 1); j1 = the N-th one after j0
  total = j1 - j0,  high = q[j0] + ... + q[j1 - 1],  done at edge j1 + 2
and the time-out: if the block waits more than 4096 cycles (at edges k_s + 1 ... and after
each rising edge acted on at edge j + 2) for the next one, done and stuck come at that edge
m, stuck_high = q[m - 2], the counts holding q[j0 .. m - 3]. Counts above 2^CW - 1 hold
there and set sat. n_periods = 0: done at edge j0 + 2 with both counts 0.

A window passes when done comes, busy is low, sat, stuck and stuck_high are as expected,
and high, total and the done edge are each within 2 cycles of the expectation: the real
synchroniser's +-1 clock at each window edge (a sample within a flop's metastability
window of an edge may go either way). The simulator has no metastability, so the exact
expectation should hold too: `inexact` counts windows that differ at all. A window with no
done within its bound (hang), a done before a reset that was to abort the window (early),
or outputs not cleared by that reset are failures as well. Prints `cases`, `windows`,
`failures`, `inexact` and per case its windows and the duty the counts give against the
edge list's own duty over the same window; exits non-zero if a compile or a run fails or
its log has a line it cannot place.
```

## Its flow (benches/flow_bench.py, flow/)

```
The demodulator's flow: rtl/lufsd_demod.sv through OpenROAD-flow-scripts on ihp-sg13g2.

signoff runs this once (`no_corners`: the flow closes at its own slow and fast Liberty
corners, flow/config.mk). It runs the whole flow, synthesis to the final GDS, with
flow/config.mk in $SIGNOFF_DIR/orfs (never inside the repository's tracked tree), then
times the routed design at each Liberty corner alone (flow/report.tcl: the final database,
SDC and the flow's extracted parasitics) and prints `name = number` lines:

  setup_slack_slow_ns, setup_slack_fast_ns   worst setup slack after routing, ns
  hold_slack_slow_ns, hold_slack_fast_ns     worst hold slack after routing, ns
  drc_violations                             the detailed router's DRC count after its last pass
  check_setup_warnings                       lines check_setup prints (unconstrained endpoints,
                                             clocks missing, loops), both corners
  core_area_um2, cell_count                  the routed core's area and its cells (fill cells
                                             not counted; fill_cells is printed beside)
  flow_wall_s                                the flow's wall time

Anything the flow does not finish, a report it cannot read or a figure missing exits
non-zero.
```

The flow applies the specification's 5 % derate (section 5: `set_timing_derate -early 0.95`
and `-late 1.05`) in flow/constraint.sdc, which every step of the flow reads, so that the
repair sees it, and again in flow/report.tcl, which times the routed design at each Liberty
corner alone. The report reads the derate back from the timing engine, not from its own
words: it times the worst max and min paths with the derate in force, unsets it, times the
same paths again, prints the two ratios (`derate read back ... early = 0.9500 late =
1.0500`) and sets them again. It does so once as the flow's SDC leaves it (the derate the
repair steps saw) and once after setting the 5 % itself; the bench fails unless both read
0.95 and 1.05 within 5e-4 at both corners.
