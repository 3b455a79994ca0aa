// lufsd_demod: the demodulator of lufsd's OUT (release 0.3).
//
// Counts the cycles of a 100 MHz clock at which OUT is high, and all cycles, over a window
// of n_periods whole periods of OUT. The window starts and ends on OUT's synchronised
// rising edge, so no period is truncated: duty = high_count / total_count, and the mean
// limit-cycle frequency = n_periods * 100 MHz / total_count.
//
// OUT is the only asynchronous input. It passes a two-flop synchroniser (s1, s2); s3 holds
// s2's previous value for the rising-edge detector. Everything else (start, n_periods,
// rst) is synchronous to clk.
//
// The window, in samples: let q[k] be OUT sampled at clock edge k (s1 after edge k). A
// sampled rising edge is an index j with q[j] = 1 and q[j-1] = 0. A start sampled at edge
// k_s arms the block; the window begins at the first sampled rising edge j0 >= k_s - 1 and
// ends at the n_periods-th sampled rising edge j1 after it:
//   total_count = j1 - j0,   high_count = q[j0] + ... + q[j1-1].
// done rises at edge j1 + 2 (the synchroniser's two cycles). n_periods = 0 ends the window
// at its first edge: done with both counts 0.
//
// Sizing: counters of CW = 26 bits hold 2^26 - 1 = 67,108,863 cycles, more than the
// longest window, 2^16 - 1 periods, at the slowest limit cycle supported, 0.1 MHz (1000
// cycles a period: 65,535,000 cycles). Beyond it both counts saturate at 2^CW - 1 and
// sat is set; the window still ends on its n_periods-th rising edge.
//
// OUT stuck: if no sampled rising edge arrives within 2^SW = 4096 cycles (40.96 us, four
// times the slowest supported period) of the start or of the last rising edge, the
// window ends: done and stuck are set, stuck_high gives OUT's synchronised level then
// (high: OUT stuck high, the input beyond +full scale or the loop stopped high). The
// counts then hold the partial window and are no measurement.
//
// Reset: rst is synchronous and active high. It clears the counts, flags and state, and
// sets the synchroniser and s3 to 1, so that the first rising edge counted after reset is
// one whose low level was seen after reset (OUT high at reset gives no false edge).
// start: sampled while not busy, it clears the counts and flags, latches n_periods and
// arms the block; a start while busy is ignored (rst aborts a window). done, the counts
// and the flags hold until the next accepted start or rst.

module lufsd_demod #(
    parameter int unsigned PW = 16,  // window length: up to 2^16 - 1 OUT periods
    parameter int unsigned CW = 26,  // cycle counts: 2^26 - 1 > 65,535 periods x 1000 cycles
    parameter int unsigned SW = 12   // stuck time-out: 2^12 cycles = 40.96 us at 100 MHz
) (
    input  logic          clk,          // 100 MHz
    input  logic          rst,          // synchronous, active high
    input  logic          lufsd_out,    // lufsd's OUT, asynchronous
    input  logic          start,        // arms a window (sampled while not busy)
    input  logic [PW-1:0] n_periods,    // window length in whole OUT periods, latched at start
    output logic [CW-1:0] high_count,   // cycles with OUT high in the window
    output logic [CW-1:0] total_count,  // cycles in the window
    output logic          busy,         // armed or counting
    output logic          done,         // window ended (by its periods or by a time-out)
    output logic          sat,          // a count reached 2^CW - 1 and held
    output logic          stuck,        // the window ended by the time-out: no rising edge
    output logic          stuck_high    // OUT's synchronised level at the time-out
);

  localparam logic [CW-1:0] CMAX = {CW{1'b1}};
  localparam logic [SW-1:0] SMAX = {SW{1'b1}};

  typedef enum logic [1:0] {
    IDLE,
    ARMED,
    COUNT
  } state_t;

  state_t          state;
  logic            s1, s2, s3;  // synchroniser, and s2 one cycle earlier
  logic [PW-1:0]   n_lat;       // window length latched at start
  logic [PW-1:0]   periods;     // whole periods counted in the window
  logic [SW-1:0]   idle;        // cycles since the start or the last rising edge
  logic            rise;
  logic            last_period;

  // The synchroniser: the only flops that see OUT.
  always_ff @(posedge clk) begin
    if (rst) begin
      s1 <= 1'b1;
      s2 <= 1'b1;
      s3 <= 1'b1;
    end else begin
      s1 <= lufsd_out;
      s2 <= s1;
      s3 <= s2;
    end
  end

  assign rise        = s2 & ~s3;
  assign last_period = (periods + 1'b1 == n_lat);
  assign busy        = (state != IDLE);

  always_ff @(posedge clk) begin
    if (rst) begin
      state       <= IDLE;
      n_lat       <= '0;
      periods     <= '0;
      idle        <= '0;
      high_count  <= '0;
      total_count <= '0;
      done        <= 1'b0;
      sat         <= 1'b0;
      stuck       <= 1'b0;
      stuck_high  <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start) begin
            state       <= ARMED;
            n_lat       <= n_periods;
            periods     <= '0;
            idle        <= '0;
            high_count  <= '0;
            total_count <= '0;
            done        <= 1'b0;
            sat         <= 1'b0;
            stuck       <= 1'b0;
            stuck_high  <= 1'b0;
          end
        end

        ARMED: begin
          if (rise) begin
            // The window's first edge: the sample q[j0] (= 1) is its first cycle.
            idle <= '0;
            if (n_lat == '0) begin
              state <= IDLE;
              done  <= 1'b1;
            end else begin
              state       <= COUNT;
              high_count  <= CW'(1);
              total_count <= CW'(1);
            end
          end else if (idle == SMAX) begin
            state      <= IDLE;
            done       <= 1'b1;
            stuck      <= 1'b1;
            stuck_high <= s2;
          end else begin
            idle <= idle + 1'b1;
          end
        end

        COUNT: begin
          if (rise && last_period) begin
            // The n-th rising edge closes the window; its sample is not counted.
            state <= IDLE;
            done  <= 1'b1;
          end else if (!rise && idle == SMAX) begin
            state      <= IDLE;
            done       <= 1'b1;
            stuck      <= 1'b1;
            stuck_high <= s2;
          end else begin
            if (rise) begin
              periods <= periods + 1'b1;
              idle    <= '0;
            end else begin
              idle <= idle + 1'b1;
            end
            if (total_count == CMAX) begin
              sat <= 1'b1;
            end else begin
              total_count <= total_count + 1'b1;
            end
            if (s2) begin
              if (high_count == CMAX) sat <= 1'b1;
              else high_count <= high_count + 1'b1;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
