// Reset of the count logic from an unknown state, on the model's clock

`timescale 1ps/1fs
`default_nettype none

`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS "tests/cases/model_typical.par"
`endif

module devglass_reset_tb;

  localparam real CLK_PERIOD = 1.0e12 / 61.0e6;
  localparam real RESET_FALL = 10.0e3;
  localparam real WATCH_FROM = RESET_FALL + 1.0e3;

  // Every input starts unknown, the counter's clk included
  logic clk_ref = 1'bx;
  logic rst_n = 1'bx;
  logic start = 1'bx;
  logic win_short = 1'bx;
  logic clk_known = 1'b0;
  logic model_clk;
  wire  clk;
  wire  scan_out;
  wire  done;
  real  outp, outn, inp, inn;

  assign clk = clk_known ? model_clk : 1'bx;

  `include "tester.svh"

  devglass_model #(
    .PARAMETERS         (`MODEL_PARAMETERS),
    .BONDED             (1'b1),
    .START_AT_AMPLITUDE (1'b1)
  ) model (
    .en            (1'b1),
    .test          (1'b0),
    .vlevel        (0.0),
    .test_pad      (0.0),
    .probe_current (0.0),
    .outp          (outp),
    .outn          (outn),
    .inp           (inp),
    .inn           (inn),
    .clk           (model_clk)
  );

  devglass_count dut (
    .clk       (clk),
    .clk_ref   (clk_ref),
    .rst_n     (rst_n),
    .start     (start),
    .win_short (win_short),
    .scan_out  (scan_out),
    .done      (done)
  );

  // Unknown outputs
  logic watch = 1'b0;
  int   x_events = 0;
  int   x_samples = 0;

  initial #(WATCH_FROM) watch = 1'b1;

  always @(scan_out, done) begin
    if (watch && unknown({scan_out, done})) begin
      x_events++;
      if (x_events <= 10) $display("  %0.3f ns: scan_out %b, done %b", $realtime * 1.0e-3, scan_out, done);
    end
  end

  always @(negedge clk_ref) if (watch && unknown({scan_out, done})) x_samples++;

  int release_edge = 0;

  always @(posedge rst_n) release_edge = ref_edges;

  // Random inputs in reset, from a fixed seed
  int seed = 20240611;

  task automatic scramble(input int cycles);
    repeat (cycles) begin
      @(negedge clk_ref);
      #($random(seed) & 16'h7fff);
      start = $random(seed);
      win_short = $random(seed);
    end
  endtask

  task automatic release_reset;
    @(negedge clk_ref);
    start = 1'b0;
    win_short = 1'b1;
    #13.7e3 rst_n = 1'b1;
    repeat (2) @(posedge clk_ref);
  endtask

  function automatic bit good_count(input int count);
    real error;
    error = count - 16 * REF_PERIOD / CLK_PERIOD;
    if (error < 0.0) error = -error;
    return error <= 1.0 && count >= loaded_edges - 1 && count <= loaded_edges + 1;
  endfunction

  task automatic count_after(input string name, input bit outputs_low, input int required_edge);
    int  count;
    int  timing_errors;
    int  first_edge;
    real phase;

    run_count(1'b1, 0.0, -100, count, timing_errors, first_edge, phase);
    report(name,
           outputs_low && timing_errors == 0 && good_count(count)
             && (required_edge < 0 || first_edge == required_edge),
           $sformatf("outputs low in reset %b, count %0d, reference %0d, E %0d after release, %0d timing errors",
                     outputs_low, count, loaded_edges, first_edge - release_edge, timing_errors));
  endtask

  // Sequence
  initial begin
    bit ok;
    int first_edge;

    // Unknown inputs, then reset with clk_ref and clk still unknown
    #(RESET_FALL) rst_n = 1'b0;
    #2.0e3;
    ok = scan_out === 1'b0 && done === 1'b0;
    #100.0e3 clk_known = 1'b1;
    #100.0e3 ref_running = 1'b1;
    scramble(8);
    ok = ok && scan_out === 1'b0 && done === 1'b0;
    report("reset_from_unknown", ok, $sformatf("scan_out %b, done %b", scan_out, done));

    // Release, then a start at the third rising clk_ref edge after it
    release_reset();
    count_after("count_after_release", 1'b1, release_edge + 3);

    // Reset in the middle of a window
    win_short = 1'b1;
    @(negedge clk_ref);
    pulse_start(0.0);
    @(negedge clk_ref);
    first_edge = start_edge;
    wait (ref_edges == first_edge + 5 + 8);
    #23.1e3 rst_n = 1'b0;
    #1.0e3;
    ok = scan_out === 1'b0 && done === 1'b0;
    scramble(3);
    ok = ok && scan_out === 1'b0 && done === 1'b0;
    release_reset();
    count_after("reset_in_window", ok, -1);

    // Reset during the shift-out, while a 1 is on scan_out (bit 6 of 97 and of 98)
    @(negedge clk_ref);
    pulse_start(0.0);
    @(negedge clk_ref);
    first_edge = start_edge;
    wait (ref_edges == first_edge + 16 + 22 - 6);
    #31.9e3;
    ok = scan_out === 1'b1;
    rst_n = 1'b0;
    #1.0e3;
    ok = ok && scan_out === 1'b0 && done === 1'b0;
    scramble(3);
    ok = ok && scan_out === 1'b0 && done === 1'b0;
    release_reset();
    count_after("reset_in_shift_out", ok, -1);

    // Reset with done high
    repeat (5) @(negedge clk_ref);
    ok = done === 1'b1;
    #7.3e3 rst_n = 1'b0;
    #1.0e3;
    ok = ok && scan_out === 1'b0 && done === 1'b0;
    scramble(2);
    release_reset();
    count_after("reset_after_done", ok, -1);

    report("no_unknown_outputs", x_events == 0 && x_samples == 0,
           $sformatf("%0d unknown output events, %0d unknown samples", x_events, x_samples));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  // Watchdog
  initial begin
    #1.0e9;
    $display("watchdog: the testbench did not finish in 1 ms");
    $fatal(1, "devglass_reset_tb timed out");
  end

endmodule

`default_nettype wire
