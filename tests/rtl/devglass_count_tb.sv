// Self-checking testbench for devglass_count

`timescale 1ns/1ps
`default_nettype none

module devglass_count_tb;

  localparam real REF_PERIOD = 100.0;
  localparam real PERIOD_61MHZ = 16.3934;
  localparam real PERIOD_50MHZ = 1000.0 / 50.3;
  localparam int PHASES = 40;

  logic clk;
  logic clk_ref;
  logic rst_n;
  logic start;
  logic win_short;
  wire  scan_out;
  wire  done;

  devglass_count dut (
    .clk       (clk),
    .clk_ref   (clk_ref),
    .rst_n     (rst_n),
    .start     (start),
    .win_short (win_short),
    .scan_out  (scan_out),
    .done      (done)
  );

  int passed = 0;
  int failed = 0;

  // Reference clock
  logic ref_running = 1'b0;
  int   ref_edges = 0;

  initial begin
    clk_ref = 1'b0;
    wait (ref_running);
    forever #(REF_PERIOD / 2.0) clk_ref = ~clk_ref;
  end

  always @(posedge clk_ref) ref_edges++;

  // Counted clock
  // Edges are placed from an absolute origin, so rounding to the time
  // precision never accumulates over a 102.4 us window.
  real  clk_period = 0.0;
  real  clk_origin = 0.0;
  logic clk_stop_level = 1'b0;
  event clk_retime;

  initial begin
    clk = 1'b0;
    forever begin
      fork
        begin : toggle
          longint index;
          if (clk_period > 0.0) begin
            clk = 1'b0;
            index = 0;
            forever begin
              index++;
              #(clk_origin + index * clk_period / 2.0 - $realtime);
              clk = index[0];
            end
          end else begin
            clk = clk_stop_level;
            @clk_retime;
          end
        end
        @clk_retime;
      join_any
      disable fork;
    end
  end

  task automatic set_clock(input real period, input real phase, input logic stop_level = 1'b0);
    clk_period = period;
    clk_origin = $realtime + phase;
    clk_stop_level = stop_level;
    -> clk_retime;
    #0;
  endtask

  // Unknown outputs after reset
  // Icarus 13 returns 1 from $isunknown on a concatenation that holds a net,
  // so we test the reduction XOR instead.
  function automatic bit unknown(input logic [1:0] value);
    return (^value) === 1'bx;
  endfunction

  logic watch_x = 1'b0;
  int   x_events = 0;

  always @(scan_out, done) begin
    if (watch_x && unknown({scan_out, done})) begin
      x_events++;
      $display("%t: scan_out=%b done=%b", $realtime, scan_out, done);
    end
  end

  // Results
  task automatic report(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s: %s", name, detail);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // One count sequence
  // The count is read the way a tester does it, one bit at each falling
  // clk_ref edge, and the scan timing of the module header is checked on the
  // way. A second start pulse can be given at rising edge E + extra_start.
  task automatic measure(input logic short_window, output int count, output int timing_errors,
                         input int extra_start = -10);
    int window;
    int first_edge;
    int step;

    window = short_window ? 16 : 1024;
    count = 0;
    timing_errors = 0;
    win_short = short_window;

    @(negedge clk_ref);
    start = 1'b1;
    first_edge = ref_edges + 1;

    forever begin
      @(negedge clk_ref);
      step = ref_edges - first_edge;

      if (step == 1 || step == extra_start + 2) start = 1'b0;
      if (step == extra_start) start = 1'b1;

      if (unknown({scan_out, done})) timing_errors++;
      if (step >= 2 && step <= window + 22 && done !== 1'b0) timing_errors++;
      if (step >= 2 && step < window + 7 && scan_out !== 1'b0) timing_errors++;
      if (step >= window + 7 && step <= window + 22) count = (count << 1) | int'(scan_out);

      if (step == window + 23) begin
        if (done !== 1'b1 || scan_out !== 1'b0) timing_errors++;
        break;
      end
    end
  endtask

  // Counts over evenly spread clk phases
  task automatic sweep(input string name, input real period, input logic short_window,
                       input int phases);
    real window_ns;
    real expected;
    real error;
    real worst;
    int  count;
    int  timing_errors;
    int  misses;
    int  lowest;
    int  highest;

    window_ns = (short_window ? 16 : 1024) * REF_PERIOD;
    expected = window_ns / period;
    worst = 0.0;
    misses = 0;
    lowest = 1 << 30;
    highest = 0;

    for (int phase = 0; phase < phases; phase++) begin
      @(posedge clk_ref);
      set_clock(period, phase * period / phases);
      measure(short_window, count, timing_errors);
      error = count - expected;
      if (error < 0.0) error = -error;
      if (error > worst) worst = error;
      if (count < lowest) lowest = count;
      if (count > highest) highest = count;
      if (error > 1.0 || timing_errors != 0) begin
        misses++;
        $display("  phase %0d: count %0d, expected %.3f, %0d timing errors", phase, count,
                 expected, timing_errors);
      end
    end

    report(name, misses == 0,
           $sformatf("%0d phases, counts %0d to %0d, expected %.3f, worst error %.3f",
                     phases, lowest, highest, expected, worst));
  endtask

  // Live window, then a stopped clock
  task automatic stopped_clock(input string name, input logic short_window,
                               input logic stop_level);
    real expected;
    int  live;
    int  stopped;
    int  live_errors;
    int  stopped_errors;

    expected = (short_window ? 16 : 1024) * REF_PERIOD / PERIOD_61MHZ;
    set_clock(PERIOD_61MHZ, 3.1);
    measure(short_window, live, live_errors);
    set_clock(0.0, 0.0, stop_level);
    measure(short_window, stopped, stopped_errors);

    report(name,
           live_errors == 0 && stopped_errors == 0 && stopped == 0
             && live > expected - 1.0 && live < expected + 1.0,
           $sformatf("live count %0d, then %0d with clk held %b", live, stopped, stop_level));
  endtask

  // Sequence
  initial begin
    int count;
    int timing_errors;
    bit ok;

    rst_n = 1'b0;
    start = 1'b0;
    win_short = 1'b0;

    // Reset with no clock at all
    #1;
    report("reset_without_clocks", scan_out === 1'b0 && done === 1'b0,
           $sformatf("scan_out=%b done=%b", scan_out, done));

    // Reset released with both clocks running
    ref_running = 1'b1;
    set_clock(PERIOD_61MHZ, 0.0);
    ok = 1'b1;
    repeat (5) begin
      @(negedge clk_ref);
      if (scan_out !== 1'b0 || done !== 1'b0) ok = 1'b0;
    end
    rst_n = 1'b1;
    watch_x = 1'b1;
    repeat (10) begin
      @(negedge clk_ref);
      if (scan_out !== 1'b0 || done !== 1'b0) ok = 1'b0;
    end
    report("reset_release", ok, $sformatf("scan_out=%b done=%b", scan_out, done));

    // Dead oscillator after a live window
    stopped_clock("stopped_clock_short", 1'b1, 1'b0);
    stopped_clock("stopped_clock_long", 1'b0, 1'b0);
    stopped_clock("stopped_clock_high", 1'b1, 1'b1);

    // Count accuracy
    sweep("count_61mhz_short", PERIOD_61MHZ, 1'b1, PHASES);
    sweep("count_61mhz_long", PERIOD_61MHZ, 1'b0, PHASES);
    sweep("count_50mhz_short", PERIOD_50MHZ, 1'b1, PHASES);

    // start during a window and during the shift-out
    set_clock(PERIOD_61MHZ, 5.7);
    measure(1'b1, count, timing_errors, 8);
    report("start_in_window", timing_errors == 0 && (count == 97 || count == 98),
           $sformatf("count %0d, %0d timing errors", count, timing_errors));

    measure(1'b1, count, timing_errors, 16 + 12);
    ok = 1'b1;
    repeat (40) begin
      @(negedge clk_ref);
      if (done !== 1'b1 || scan_out !== 1'b0) ok = 1'b0;
    end
    report("start_in_shift_out", ok && timing_errors == 0 && (count == 97 || count == 98),
           $sformatf("count %0d, %0d timing errors, done held %b", count, timing_errors, ok));

    // Reset in the middle of a window
    win_short = 1'b0;
    @(negedge clk_ref);
    start = 1'b1;
    repeat (2) @(negedge clk_ref);
    start = 1'b0;
    repeat (300) @(negedge clk_ref);
    #17.3;
    rst_n = 1'b0;
    #1;
    ok = scan_out === 1'b0 && done === 1'b0;
    repeat (3) @(negedge clk_ref);
    #31.9;
    rst_n = 1'b1;
    repeat (3) begin
      @(negedge clk_ref);
      if (scan_out !== 1'b0 || done !== 1'b0) ok = 1'b0;
    end
    measure(1'b1, count, timing_errors);
    report("reset_in_window",
           ok && timing_errors == 0 && (count == 97 || count == 98),
           $sformatf("outputs low in reset %b, next count %0d", ok, count));

    // Unknowns anywhere after the first reset
    report("no_x_after_reset", x_events == 0, $sformatf("%0d unknown output events", x_events));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "count logic testbench failed");
    $finish;
  end

endmodule

`default_nettype wire
