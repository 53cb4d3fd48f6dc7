// Count logic on the real-number model of devglass, one compile for each mode

`timescale 1ps/1fs
`default_nettype none

// Icarus 13 cannot pass a string parameter on to an instance, so the model's
// parameter file comes in as a define.
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS "tests/cases/model_typical.par"
`endif

// BONDED = 0 is a die before bonding, clocked through TEST by a tone on the pad
module devglass_logic_tb #(
  parameter bit BONDED = 1'b1
);

  localparam real   FREQUENCY = BONDED ? 61.0e6 : 50.3e6;
  localparam real   CLK_PERIOD = 1.0e12 / FREQUENCY;
  string MODE = BONDED ? "bonded" : "test";

  // 10 ppm covers the pulling of the disk by the amplifier's phase
  localparam real FREQUENCY_TOLERANCE = 10.0e-6;

  localparam real TONE_AMPLITUDE = 0.4;
  localparam real TONE_FREQUENCY = 50.3e6;

  localparam int NONE = -100;

  // Start offsets from a rising clk_ref edge (ps), and falling edges after
  // the window at which a second start rises
  real edge_offsets[8] = '{-1000.0, -100.0, -10.0, -2.0, 2.0, 10.0, 100.0, 1000.0};
  int  shift_starts[3] = '{8, 12, 20};

  logic en = 1'b1;
  logic test = 1'b0;
  real  test_pad = 0.0;
  real  outp, outn, inp, inn;
  logic clk;

  logic clk_ref = 1'b0;
  logic rst_n = 1'bx;
  logic start = 1'b0;
  logic win_short = 1'b1;
  wire  scan_out;
  wire  done;

  `include "tester.svh"

  devglass_model #(
    .PARAMETERS         (`MODEL_PARAMETERS),
    .BONDED             (BONDED),
    .START_AT_AMPLITUDE (1'b1)
  ) model (
    .en            (en),
    .test          (test),
    .vlevel        (0.0),
    .test_pad      (test_pad),
    .probe_current (0.0),
    .outp          (outp),
    .outn          (outn),
    .inp           (inp),
    .inn           (inn),
    .clk           (clk)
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

  // Test tone
  // The pad is updated half a model step before each step the model takes,
  // so the model never reads it in the time step where it changes.
  initial begin
    if (!BONDED) begin
      #(model.STEP_FS * 0.5e-3);
      forever begin
        test_pad = TONE_AMPLITUDE * $sin(2.0 * 3.14159265358979323846 * TONE_FREQUENCY
                                         * $realtime * 1.0e-12);
        #(model.STEP_FS * 1.0e-3);
      end
    end
  end

  // Checks
  function automatic real expected_count(input logic short_window);
    return (short_window ? 16 : 1024) * REF_PERIOD / CLK_PERIOD;
  endfunction

  function automatic bit near_expected(input int count, input logic short_window);
    real error;
    error = count - expected_count(short_window);
    if (error < 0.0) error = -error;
    return error <= 1.0 + FREQUENCY_TOLERANCE * expected_count(short_window);
  endfunction

  function automatic bit near_reference(input int count);
    return count >= loaded_edges - 1 && count <= loaded_edges + 1;
  endfunction

  function automatic string summary(input int count, input int timing_errors);
    return $sformatf("count %0d, reference %0d, %0d clk edges in the gate, %0d timing errors",
                     count, loaded_edges, window_edges, timing_errors);
  endfunction

  // A count with the clock running all through the window
  task automatic live_count(input string name, input logic short_window);
    int  count;
    int  timing_errors;
    int  first_edge;
    real phase;

    run_count(short_window, 0.0, NONE, count, timing_errors, first_edge, phase);
    report({MODE, " ", name},
           timing_errors == 0 && near_expected(count, short_window) && near_reference(count),
           {summary(count, timing_errors), $sformatf(", expected %.3f", expected_count(short_window))});
  endtask

  // A count that must read 0
  task automatic dead_count(input string name, input logic short_window);
    int  count;
    int  timing_errors;
    int  first_edge;
    real phase;

    run_count(short_window, 0.0, NONE, count, timing_errors, first_edge, phase);
    report({MODE, " ", name}, timing_errors == 0 && count == 0 && loaded_edges == 0,
           {summary(count, timing_errors), $sformatf(", clk held %b", clk)});
  endtask

  // Start close to a rising clk_ref edge, offset before (negative) or after it
  task automatic edge_count(input real offset);
    int  count;
    int  timing_errors;
    int  first_edge;
    int  nearest;
    real phase;
    string side;

    @(negedge clk_ref);
    nearest = ref_edges + 2;
    run_count(1'b1, REF_PERIOD / 2.0 + offset, NONE, count, timing_errors, first_edge, phase);
    side = offset < 0.0 ? "before" : "after";
    report({MODE, $sformatf(" start_edge_%s_%0dps", side, offset < 0.0 ? int'(-offset) : int'(offset))},
           timing_errors == 0 && near_expected(count, 1'b1) && near_reference(count)
             && (first_edge == nearest || first_edge == nearest + 1),
           {summary(count, timing_errors), $sformatf(", E moved by %0d", first_edge - nearest)});
  endtask

  // Sequence
  initial begin
    int  count;
    int  timing_errors;
    int  first_edge;
    int  second_edge;
    int  previous;
    int  misses;
    int  waits;
    int  bin;
    real phase;
    bit  ok;
    string phases;

    // Reset with both clocks running
    // rst_n falls after time 0, because a level held from time 0 gives the
    // asynchronous resets no edge.
    #1.0e3 rst_n = 1'b0;
    ref_running = 1'b1;
    repeat (5) @(negedge clk_ref);
    wait (model.loaded);
    #13.7e3 rst_n = 1'b1;
    repeat (3) @(negedge clk_ref);

    // A die before bonding, before TEST is set
    if (!BONDED) begin
      dead_count("dead_after_reset", 1'b1);
      test = 1'b1;
    end

    // Both windows
    live_count("count_short", 1'b1);
    live_count("count_long", 1'b0);

    // Start phases against clk
    // The tester cannot choose the clk phase, so we wait for each tenth of a
    // clk period to come round at a clk_ref edge before giving start.
    misses = 0;
    phases = "";
    for (int target = 0; target < 10; target++) begin
      waits = 0;
      do begin
        @(negedge clk_ref);
        bin = int'($floor(ref_phase * 10.0));
        waits++;
      end while (bin != target && waits < 100);
      run_count(1'b1, 0.0, NONE, count, timing_errors, first_edge, phase);
      phases = {phases, $sformatf(" %.2f:%0d", phase, count)};
      if (bin != target || timing_errors != 0 || !near_expected(count, 1'b1)
          || !near_reference(count)) begin
        misses++;
        $display("  phase bin %0d: %s", target, summary(count, timing_errors));
      end
    end
    report({MODE, " phases_short"}, misses == 0,
           $sformatf("phase:count%s, expected %.3f", phases, expected_count(1'b1)));

    // start close to a clk_ref edge
    foreach (edge_offsets[k]) edge_count(edge_offsets[k]);

    // start during a window and during the shift-out
    run_count(1'b1, 0.0, 5 + 8, count, timing_errors, first_edge, phase);
    report({MODE, " start_in_window"},
           timing_errors == 0 && near_expected(count, 1'b1) && near_reference(count),
           summary(count, timing_errors));

    // Ignored starts leave done high after the readout
    foreach (shift_starts[k]) begin
      run_count(1'b1, 0.0, 16 + shift_starts[k], count, timing_errors, first_edge, phase);
      ok = 1'b1;
      repeat (30) begin
        @(negedge clk_ref);
        if (done !== 1'b1 || scan_out !== 1'b0) ok = 1'b0;
      end
      report({MODE, $sformatf(" start_in_shift_out_bit_%0d", 21 - shift_starts[k])},
             ok && timing_errors == 0 && near_expected(count, 1'b1) && near_reference(count),
             {summary(count, timing_errors), $sformatf(", done held %b", ok)});
    end

    // A start first seen at the edge that drives bit 0 reaches the sequencer
    // after done has risen, so it opens the next sequence.
    run_count(1'b1, 0.0, 16 + 21, count, timing_errors, first_edge, phase);
    ok = timing_errors == 0 && near_expected(count, 1'b1) && near_reference(count)
         && start_edge == first_edge + 16 + 22;
    previous = count;
    second_edge = start_edge;
    read_out(16, second_edge, NONE, count, timing_errors, phase);
    report({MODE, " start_at_bit_0"},
           ok && timing_errors == 0 && near_expected(count, 1'b1) && near_reference(count),
           $sformatf("first count %0d, second count %0d from E + %0d, reference %0d, %0d timing errors",
                     previous, count, second_edge - first_edge, loaded_edges, timing_errors));

    // en low and back high inside a window
    // The bias takes bias_settle to come back, so a bonded die counts again
    // later in the long window, while a short window ends with clk stopped.
    fork
      run_count(!BONDED, 0.0, NONE, count, timing_errors, first_edge, phase);
      begin
        @(posedge bench_gate);
        repeat (BONDED ? 300 : 8) @(posedge clk_ref);
        #37.3e3 en = 1'b0;
        #(BONDED ? 2.0e6 : 1.0e6) en = 1'b1;
      end
    join
    report({MODE, BONDED ? " en_toggle_long" : " en_toggle_short"},
           timing_errors == 0 && near_reference(count) && loaded_edges > 0
             && count < expected_count(!BONDED) - 2.0,
           summary(count, timing_errors));

    if (!BONDED) begin
      dead_count("dead_in_bias_settle", 1'b1);
      wait (model.active);
      live_count("count_after_en_toggle", 1'b1);
    end

    // Dead oscillator after a live window
    live_count("count_before_dead", 1'b1);
    if (BONDED) en = 1'b0;
    else test = 1'b0;
    dead_count("dead_after_live", 1'b1);

    if (BONDED) begin
      en = 1'b1;
      dead_count("dead_in_bias_settle", 1'b1);
      wait (model.active);
      live_count("count_after_en_low", 1'b1);
    end else begin
      test = 1'b1;
      live_count("count_after_dead", 1'b1);
    end

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  // Watchdog
  initial begin
    #3.0e9;
    $display("watchdog: the testbench did not finish in 3 ms");
    $fatal(1, "devglass_logic_tb timed out");
  end

endmodule

`default_nettype wire
