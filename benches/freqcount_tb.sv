// Talrin frequency counter testbench

`timescale 1ps / 1fs

module freqcount_tb;

  localparam real REF_PERIOD = 40000.0;  // ps, 25 MHz
  localparam real WINDOW_NS = 640.0;
  localparam int TOP = 511;
  localparam int PHASES = 8;
  localparam int CLEAR_LIMIT = 4;        // reference periods from start to done low
  localparam int DONE_LIMIT = 40;        // reference periods from start to done high
  localparam int EARLIEST_DONE = 22;     // one to synchronise, clear, wait, window, hold
  localparam int RUN_LIMIT = 20000;      // reference periods in the whole run
  parameter int SEED = 1;

  logic       clk_vco = 1'b0;
  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic [8:0] count;
  logic       done;

  int failures = 0;
  int checks = 0;
  int reset_unknowns = 0;
  int seed = SEED;

  talrin_freqcount dut (
      .clk_vco(clk_vco),
      .ref_clk(ref_clk),
      .rst_n  (rst_n),
      .start  (start),
      .count  (count),
      .done   (done)
  );

  // run the reference clock
  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

  // model the ring
  real  vco_mhz = 0.0;
  real  vco_origin = 0.0;
  event vco_retune;

  // Edges are placed at exact multiples of the half period from the origin, so a long run
  // gathers no rounding drift. A stopped ring holds its level.
  task automatic run_ring;
    real    half;
    longint index;
    if (vco_mhz > 0.0) begin
      half  = 0.5e6 / vco_mhz;
      index = 0;
      forever begin
        #(vco_origin + index * half - $realtime) clk_vco = ~clk_vco;
        index++;
      end
    end else begin
      @(vco_retune);
    end
  endtask

  initial forever begin
    fork
      run_ring();
      @(vco_retune);
    join_any
    disable fork;
  end

  task automatic tune(input real mhz, input real phase);
    vco_mhz    = mhz;
    vco_origin = $realtime + phase;
    ->vco_retune;
  endtask

  task automatic stop_ring(input logic level);
    vco_mhz = 0.0;
    clk_vco = level;
    ->vco_retune;
  endtask

  // spread seeded phases over one divided-clock period
  function automatic real phase_of(input real mhz, input int slot);
    real fraction;
    fraction = ($random(seed) & 16'hffff) / 65536.0;
    return (slot + fraction) / PHASES * 2.0e6 / mhz;
  endfunction

  // count failures and unknown bits
  task automatic check(input bit ok, input string reason);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", reason);
    end
  endtask

  task automatic sample_unknowns(input string label);
    int unknown;
    unknown = 0;
    for (int bit_index = 0; bit_index < 9; bit_index++)
      if (count[bit_index] === 1'bx || count[bit_index] === 1'bz) unknown++;
    if (done === 1'bx || done === 1'bz) unknown++;
    reset_unknowns += unknown;
    if (unknown > 0) $display("UNKNOWN %s: %0d unknown bits (count %b, done %b)", label, unknown, count, done);
  endtask

  function automatic int floor_count(input real mhz);
    int value;
    value = $rtoi($floor(mhz * WINDOW_NS / 2000.0));
    return value > TOP ? TOP : value;
  endfunction

  function automatic int ceil_count(input real mhz);
    int value;
    value = $rtoi($ceil(mhz * WINDOW_NS / 2000.0));
    return value > TOP ? TOP : value;
  endfunction

  // watch done and count between the cases
  logic       last_done = 1'b0;
  logic [8:0] last_count = '0;
  logic       last_start = 1'b0;
  int         since_start = 1000;
  int         since_reset = 1000;

  // The monitor samples at falling reference edges, half a period clear of the outputs' changes.
  always @(negedge ref_clk) begin
    since_start = (start && !last_start) ? 0 : since_start + 1;
    since_reset = rst_n ? since_reset + 1 : 0;
    if (since_reset > 1) begin
      if (last_done === 1'b1 && done === 1'b1 && count !== last_count)
        check(1'b0, $sformatf("count changed from %0d to %0d while done was high", last_count, count));
      if (last_done === 1'b1 && done === 1'b0 && since_start > CLEAR_LIMIT)
        check(1'b0, $sformatf("done fell %0d reference periods after the last start edge", since_start));
    end
    last_done  = done;
    last_count = count;
    last_start = start;
  end

  // time the rise of done
  realtime done_rose_at = 0.0;

  always @(posedge done) done_rose_at = $realtime;

  // run one count
  // Call it at a falling reference edge, so that the ring can be retuned at the same instant.
  task automatic measure(input string label, input int held, output logic [8:0] reading,
                         output int periods);
    bit was_done;
    bit cleared;
    was_done = (done === 1'b1);
    cleared  = !was_done;
    periods  = 0;
    start    = 1'b1;
    fork
      begin
        repeat (held) @(negedge ref_clk);
        if (held > 0) start = 1'b0;
      end
      begin
        while (periods < DONE_LIMIT && !(cleared && done === 1'b1)) begin
          @(negedge ref_clk);
          periods++;
          if (done === 1'b0 && !cleared) begin
            cleared = 1'b1;
            check(periods <= CLEAR_LIMIT,
                  $sformatf("%s: done fell %0d reference periods after start", label, periods));
          end
        end
      end
    join
    reading = count;
    check(cleared, $sformatf("%s: done did not fall after start", label));
    check(done === 1'b1,
          $sformatf("%s: done did not rise within %0d reference periods", label, DONE_LIMIT));
    check(periods >= EARLIEST_DONE,
          $sformatf("%s: done rose %0d reference periods after start, before a full window", label,
                    periods));
  endtask

  task automatic check_reading(input string label, input real mhz, input logic [8:0] reading);
    int low;
    int high;
    low  = floor_count(mhz);
    high = ceil_count(mhz);
    check(reading === low[8:0] || reading === high[8:0],
          $sformatf("%s: count %0d, expected %0d or %0d", label, reading, low, high));
  endtask

  task automatic check_hold(input string label, input logic [8:0] reading, input int periods);
    repeat (periods) @(negedge ref_clk);
    check(done === 1'b1, $sformatf("%s: done low %0d reference periods later", label, periods));
    check(count === reading,
          $sformatf("%s: count %0d at done, %0d reference periods later %0d", label, reading, periods,
                    count));
  endtask

  // run the cases
  real        rates[4] = '{290.0, 400.0, 700.0, 1000.0};
  logic [8:0] reading;
  int         periods;
  int         restart_at[3] = '{3, 12, 19};
  real        close_offset[2] = '{15000.0, -15000.0};
  realtime    started_at;
  realtime    latency;
  int         latency_periods;

  initial begin
    // stop a hung run
    fork
      begin
        repeat (RUN_LIMIT) @(posedge ref_clk);
        $display("freqcount_tb: time-out after %0d reference periods", RUN_LIMIT);
        $fatal(1, "freqcount_tb did not reach its end");
      end
    join_none

    // reset with the ring running
    $display("freqcount_tb: reset");
    tune(400.0, 310.0);
    #1000 rst_n = 1'b0;
    #1000 sample_unknowns("1 ns into reset");
    check(count === 9'd0 && done === 1'b0, $sformatf("in reset: count %b, done %b", count, done));
    #99000 sample_unknowns("100 ns into reset");
    #300000 sample_unknowns("400 ns into reset");
    check(count === 9'd0 && done === 1'b0, $sformatf("in reset: count %b, done %b", count, done));
    #7300 rst_n = 1'b1;
    #1000 sample_unknowns("1 ns after reset");
    #199000 sample_unknowns("200 ns after reset");
    #2000000 sample_unknowns("2.2 us after reset");
    check(count === 9'd0 && done === 1'b0, $sformatf("after reset: count %b, done %b", count, done));

    // count each frequency at several phases
    foreach (rates[rate]) begin
      $display("freqcount_tb: %0.0f MHz at %0d phases", rates[rate], PHASES);
      for (int slot = 0; slot < PHASES; slot++) begin
        @(negedge ref_clk);
        tune(rates[rate], phase_of(rates[rate], slot));
        measure($sformatf("%0.0f MHz, phase %0d", rates[rate], slot), 2, reading, periods);
        check_reading($sformatf("%0.0f MHz, phase %0d", rates[rate], slot), rates[rate], reading);
      end
    end

    // saturate, one count over the top
    $display("freqcount_tb: 1600 MHz, saturated");
    for (int slot = 0; slot < 2; slot++) begin
      @(negedge ref_clk);
      tune(1600.0, phase_of(1600.0, slot));
      measure($sformatf("1600 MHz, phase %0d", slot), 2, reading, periods);
      check(reading === 9'd511, $sformatf("1600 MHz, phase %0d: count %0d, expected 511", slot, reading));
    end

    // find the window close, four reference periods before done
    // The ring is stopped 15 ns after and 15 ns before the expected close. The divided-clock
    // synchroniser lets the count run on for at most two divided edges, 10 ns at 400 MHz.
    $display("freqcount_tb: window close");
    @(negedge ref_clk);
    tune(400.0, phase_of(400.0, 2));
    started_at = $realtime;
    measure("close timing", 2, reading, periods);
    check_reading("close timing", 400.0, reading);
    latency = done_rose_at - started_at;
    latency_periods = periods;
    foreach (close_offset[side]) begin
      @(negedge ref_clk);
      tune(400.0, phase_of(400.0, 2));
      fork
        begin
          #(latency - 4 * REF_PERIOD + close_offset[side]);
          stop_ring(1'b0);
        end
        measure($sformatf("stop %0.0f ns from close", close_offset[side] / 1000.0), 2, reading,
                periods);
      join
      if (close_offset[side] > 0.0)
        check_reading("stop 15 ns after close", 400.0, reading);
      else
        check(reading < floor_count(400.0),
              $sformatf("stop 15 ns before close: count %0d, expected under %0d", reading,
                        floor_count(400.0)));
    end

    // stop the ring after a good count, held low then high
    for (int level = 0; level < 2; level++) begin
      $display("freqcount_tb: stopped ring, held %0d", level);
      @(negedge ref_clk);
      tune(400.0, phase_of(400.0, level));
      measure("400 MHz before the stop", 2, reading, periods);
      check_reading("400 MHz before the stop", 400.0, reading);
      @(negedge ref_clk);
      stop_ring(level[0]);
      measure($sformatf("stopped ring held %0d", level), 2, reading, periods);
      check(reading === 9'd0, $sformatf("stopped ring held %0d: count %0d, expected 0", level, reading));
    end

    // hold start high across the whole count
    // The ring is retuned after done, so a second count would show as a new reading.
    $display("freqcount_tb: start held high");
    @(negedge ref_clk);
    tune(400.0, phase_of(400.0, 3));
    measure("start held", 0, reading, periods);
    check_reading("start held", 400.0, reading);
    tune(700.0, 0.0);
    check_hold("start held", reading, 60);
    start = 1'b0;
    check_hold("start dropped", reading, 60);

    // poll slowly
    $display("freqcount_tb: slow polling");
    @(negedge ref_clk);
    tune(400.0, phase_of(400.0, 5));
    measure("polled", 2, reading, periods);
    check_reading("polled", 400.0, reading);
    tune(700.0, 0.0);
    check_hold("polled", reading, 50);
    check_hold("polled", reading, 100);
    check_hold("polled", reading, 250);
    @(negedge ref_clk);
    measure("after polling", 2, reading, periods);
    check_reading("after polling", 700.0, reading);

    // start again during a count
    // The ring moves from 400 to 700 MHz at the second start, so a count that was not
    // cleared, or a window that opened before it, reads between the two. A first count that
    // ran on with its window still to open would read right but end early.
    foreach (restart_at[point]) begin
      $display("freqcount_tb: second start %0d reference periods into a count", restart_at[point]);
      @(negedge ref_clk);
      tune(400.0, phase_of(400.0, point));
      start = 1'b1;
      repeat (2) @(negedge ref_clk);
      start = 1'b0;
      repeat (restart_at[point] - 2) @(negedge ref_clk);
      check(done === 1'b0,
            $sformatf("restart at %0d: done high before the second start", restart_at[point]));
      tune(700.0, phase_of(700.0, point));
      start = 1'b1;
      measure($sformatf("restart at %0d", restart_at[point]), 2, reading, periods);
      check_reading($sformatf("restart at %0d", restart_at[point]), 700.0, reading);
      check(periods == latency_periods,
            $sformatf("restart at %0d: done rose %0d reference periods after the second start, a single count takes %0d",
                      restart_at[point], periods, latency_periods));
    end

    // reset during a count
    $display("freqcount_tb: reset during a count");
    @(negedge ref_clk);
    tune(400.0, phase_of(400.0, 6));
    start = 1'b1;
    repeat (2) @(negedge ref_clk);
    start = 1'b0;
    repeat (10) @(negedge ref_clk);
    #3300 rst_n = 1'b0;
    #1000 sample_unknowns("1 ns into a reset during a count");
    check(count === 9'd0 && done === 1'b0, $sformatf("reset in a count: count %b, done %b", count, done));
    #100000 sample_unknowns("101 ns into a reset during a count");
    rst_n = 1'b1;
    #1000 sample_unknowns("1 ns after a reset during a count");
    repeat (30) @(negedge ref_clk);
    sample_unknowns("1.2 us after a reset during a count");
    check(count === 9'd0 && done === 1'b0,
          $sformatf("after a reset in a count: count %b, done %b", count, done));
    measure("after a reset in a count", 2, reading, periods);
    check_reading("after a reset in a count", 400.0, reading);

    // print the results
    $display("freqcount_tb: all cases run, %0d checks", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
