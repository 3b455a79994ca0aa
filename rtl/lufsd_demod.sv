// lufsd_demod: OUT's duty and period counter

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
