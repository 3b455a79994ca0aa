// lufsd_demod testbench

`timescale 1ps / 100fs

module lufsd_demod_tb #(
    parameter int unsigned CW = 26
);
  localparam int unsigned PW = 16;

  logic          clk = 1'b0;
  logic          rst = 1'b1;
  logic          out = 1'b0;
  logic          start = 1'b0;
  logic [PW-1:0] n_periods = '0;
  logic [CW-1:0] high_count, total_count;
  logic          busy, done, sat, stuck, stuck_high;

  lufsd_demod #(
      .PW(PW),
      .CW(CW)
  ) dut (
      .clk(clk),
      .rst(rst),
      .lufsd_out(out),
      .start(start),
      .n_periods(n_periods),
      .high_count(high_count),
      .total_count(total_count),
      .busy(busy),
      .done(done),
      .sat(sat),
      .stuck(stuck),
      .stuck_high(stuck_high)
  );

  string edges_file, cmds_file, log_file;
  real phase_ps;
  integer log_fd;

  initial begin
    if (!$value$plusargs("edges=%s", edges_file) || !$value$plusargs("cmds=%s", cmds_file) ||
        !$value$plusargs("log=%s", log_file) || !$value$plusargs("phase_ps=%f", phase_ps)) begin
      $display("tb: error: +edges, +cmds, +log and +phase_ps are needed");
      $fatal(1);
    end
    log_fd = $fopen(log_file, "w");
    if (log_fd == 0) begin
      $display("tb: error: cannot write %s", log_file);
      $fatal(1);
    end
  end

  // The clock.
  initial begin
    #0;
    #(phase_ps);
    forever begin
      clk = 1'b1;
      #5000;
      clk = 1'b0;
      #5000;
    end
  end

  // Index of the last rising edge (the edges themselves are the clock's only events).
  function automatic longint cycle();
    return longint'($floor(($realtime - phase_ps) / 10000.0));
  endfunction

  // OUT from the edge list.
  initial begin : drive_out
    integer fd, n;
    longint t_ps;
    integer level;
    #0;
    fd = $fopen(edges_file, "r");
    if (fd == 0) begin
      $display("tb: error: cannot read %s", edges_file);
      $fatal(1);
    end
    forever begin
      n = $fscanf(fd, "%d %d\n", t_ps, level);
      if (n == -1) disable drive_out;  // the end of the edge list
      if (n != 2) begin
        $display("tb: error: unreadable line in %s after %0t", edges_file, $time);
        $fatal(1);
      end
      if (t_ps < $time) begin
        $display("tb: error: edge at %0d ps is not after %0t", t_ps, $time);
        $fatal(1);
      end
      #(t_ps - $time);
      out = level[0];
    end
  end

  // One clock cycle: to 1 ps after the next rising edge.
  task automatic step();
    @(posedge clk);
    #1;
  endtask

  task automatic pulse_start(input int unsigned n);
    start = 1'b1;
    n_periods = PW'(n);
    step();
    start = 1'b0;
  endtask

  task automatic log_done();
    $fdisplay(log_fd, "done %0d %0d %0d %0d %0d %0d %0d", cycle(), high_count, total_count, sat,
              stuck, stuck_high, busy);
  endtask

  // The command sequence.
  initial begin : commands
    integer fd, n, gap, poke, after, len, k;
    longint maxwait, w;
    string word;
    bit ended;
    #0;
    fd = $fopen(cmds_file, "r");
    if (fd == 0) begin
      $display("tb: error: cannot read %s", cmds_file);
      $fatal(1);
    end
    repeat (4) step();
    rst = 1'b0;  // sampled low from edge 4
    $fdisplay(log_fd, "reset 0 3");
    forever begin
      if ($fscanf(fd, "%s", word) != 1) begin
        $fdisplay(log_fd, "end %0d", cycle());
        $fclose(log_fd);
        $finish;
      end
      if (word == "start") begin
        if ($fscanf(fd, "%d %d %d %d\n", n, gap, poke, maxwait) != 4) $fatal(1, "tb: bad start");
        repeat (gap) step();
        pulse_start(n);
        $fdisplay(log_fd, "start %0d %0d", cycle(), n);
        ended = 1'b0;
        // The second start, POKE cycles after the first (done must not come before it).
        for (w = 1; w <= poke && !ended; w++) begin
          if (w == poke) begin
            pulse_start(~n);
            $fdisplay(log_fd, "poke %0d", cycle());
          end else begin
            step();
          end
          if (done) begin
            log_done();
            ended = 1'b1;
          end
        end
        // Then wait for done, at most MAXWAIT cycles from the start, without waking every
        // cycle (the long windows run tens of millions of cycles).
        if (!ended) begin
          fork
            @(posedge done);
            #(10000.0 * (maxwait - (poke > 0 ? poke : 0)));
          join_any
          disable fork;
          #1;
          if (done) begin
            log_done();
            ended = 1'b1;
          end
        end
        if (!ended) $fdisplay(log_fd, "hang %0d", cycle());
      end else if (word == "abort") begin
        if ($fscanf(fd, "%d %d %d %d\n", n, gap, after, len) != 4) $fatal(1, "tb: bad abort");
        repeat (gap) step();
        pulse_start(n);
        $fdisplay(log_fd, "start %0d %0d", cycle(), n);
        ended = 1'b0;
        for (k = 1; k < after; k++) begin
          step();
          if (done && !ended) begin
            $fdisplay(log_fd, "early %0d", cycle());
            ended = 1'b1;
          end
        end
        rst = 1'b1;
        repeat (len) step();
        rst = 1'b0;
        $fdisplay(log_fd, "reset %0d %0d", cycle() - len + 1, cycle());
        $fdisplay(log_fd, "cleared %0d %0d", cycle(),
                  (high_count == 0 && total_count == 0 && !busy && !done && !sat && !stuck &&
                   !stuck_high));
      end else if (word == "wait") begin
        if ($fscanf(fd, "%d\n", k) != 1) $fatal(1, "tb: bad wait");
        repeat (k) step();
      end else begin
        $display("tb: error: unknown command %s", word);
        $fatal(1);
      end
    end
  end

endmodule
