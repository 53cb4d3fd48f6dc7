// Model runs of the model bench: transresistance, operating current and duty, drift and count

`timescale 1ps/1fs
`default_nettype none

module model_tb #(
  parameter        MODE = "count",
  parameter        PARAMETERS = "devglass.par",
  parameter bit    BONDED = 1'b1,
  parameter bit    START_AT_AMPLITUDE = 1'b1,
  parameter real   START_AMPLITUDE = 0.0,
  parameter real   Q = 130.0e3,
  parameter bit    TEST = 1'b0,
  parameter bit    WIN_SHORT = 1'b0,
  parameter int    CYCLES = 300,
  parameter real   EN_RISE_NS = 0.0,
  parameter int    ENVELOPE_EVERY = 0
);

  localparam real PI = 3.14159265358979323846;
  localparam real F0 = 61.0e6;
  localparam real TONE_FREQUENCY = 50.3e6;
  localparam real TONE_AMPLITUDE = 0.4;
  localparam real PROBE_AMPLITUDE = 1.0e-6;
  localparam real REF_PERIOD_PS = 100.0e3;

  logic en = (EN_RISE_NS == 0.0);
  logic test = TEST;
  real  vlevel = 0.0;
  real  test_pad = 0.0;
  real  probe_current = 0.0;
  real  outp, outn, inp, inn;
  logic clk;

  devglass_model #(
    .PARAMETERS         (PARAMETERS),
    .BONDED             (BONDED),
    .START_AT_AMPLITUDE (START_AT_AMPLITUDE),
    .START_AMPLITUDE    (START_AMPLITUDE),
    .Q                  (Q)
  ) dut (
    .en            (en),
    .test          (test),
    .vlevel        (vlevel),
    .test_pad      (test_pad),
    .probe_current (probe_current),
    .outp          (outp),
    .outn          (outn),
    .inp           (inp),
    .inn           (inn),
    .clk           (clk)
  );

  logic clk_ref = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic win_short = WIN_SHORT;
  wire  scan_out;
  wire  done;

  devglass_count counter (
    .clk       (clk),
    .clk_ref   (clk_ref),
    .rst_n     (rst_n),
    .start     (start),
    .win_short (win_short),
    .scan_out  (scan_out),
    .done      (done)
  );

  // Stimuli
  // They change half a model step after the model samples, to avoid a race.
  real step_ps;
  real now;

  initial begin
    wait (dut.loaded);
    step_ps = dut.STEP_FS * 1.0e-3;
    #(0.5 * step_ps);
    forever begin
      now = $realtime * 1.0e-12;
      test_pad = TEST ? TONE_AMPLITUDE * $sin(2.0 * PI * TONE_FREQUENCY * now) : 0.0;
      probe_current = (MODE == "rt") ? PROBE_AMPLITUDE * $sin(2.0 * PI * F0 * now) : 0.0;
      #(step_ps);
    end
  end

  always #(0.5 * REF_PERIOD_PS) clk_ref = ~clk_ref;

  // Fundamental of v(outp,outn) against the probe
  real sum_cos = 0.0, sum_sin = 0.0;
  int  samples = 0;

  task automatic run_transresistance;
    real v_out, a, b;
    #(20 * 1.0e12 / F0);
    repeat (40 * dut.STEPS_PER_CYCLE) begin
      #(step_ps);
      now = $realtime * 1.0e-12;
      v_out = outp - outn;
      sum_cos += v_out * $cos(2.0 * PI * F0 * now);
      sum_sin += v_out * $sin(2.0 * PI * F0 * now);
      samples++;
    end
    a = 2.0 * sum_cos / samples;
    b = 2.0 * sum_sin / samples;
    $display("rt_re = %.6e", b / PROBE_AMPLITUDE);
    $display("rt_im = %.6e", a / PROBE_AMPLITUDE);
  endtask

  // Duty of clk over the whole periods between the first and last rising
  // edges of a window
  bit  duty_window = 1'b0;
  real duty_first_rise = -1.0, duty_last_rise = 0.0, duty_high = 0.0, duty_pending = 0.0;

  always @(posedge clk)
    if (duty_window) begin
      if (duty_first_rise < 0.0) duty_first_rise = $realtime;
      duty_high += duty_pending;
      duty_pending = 0.0;
      duty_last_rise = $realtime;
    end

  always @(negedge clk)
    if (duty_window && duty_first_rise >= 0.0) duty_pending = $realtime - duty_last_rise;

  // Envelope and duty at the end, over the last 20 cycles
  task automatic run_envelope;
    real first, total, output_peak;
    #(1000.0);
    first = dut.amplitude;
    #((CYCLES - 20) * 1.0e12 / F0);
    total = 0.0;
    output_peak = 0.0;
    duty_window = 1'b1;
    repeat (20 * dut.STEPS_PER_CYCLE) begin
      #(step_ps);
      total += dut.amplitude;
      if (outp - outn > output_peak) output_peak = outp - outn;
    end
    duty_window = 1'b0;
    $display("start_amplitude = %.6e", first);
    $display("end_amplitude = %.6e", total / (20 * dut.STEPS_PER_CYCLE));
    $display("end_amplitude_exact = %.6e", dut.amplitude);
    $display("output_amplitude = %.6e", output_peak);
    if (duty_last_rise > duty_first_rise && duty_first_rise >= 0.0)
      $display("duty_pct = %.4f", 100.0 * duty_high / (duty_last_rise - duty_first_rise));
  endtask

  // Free disk, amplifier off: period from upward zero crossings and the
  // amplitude's ratio over the run
  task automatic run_disk;
    real previous, value, first_crossing, last_crossing, first;
    int  crossings;
    crossings = 0;
    first = dut.amplitude;
    previous = dut.motional;
    repeat (CYCLES * dut.STEPS_PER_CYCLE) begin
      #(step_ps);
      value = dut.motional;
      if (previous < 0.0 && value >= 0.0) begin
        last_crossing = $realtime - step_ps * value / (value - previous);
        if (crossings == 0) first_crossing = last_crossing;
        crossings++;
      end
      previous = value;
    end
    if (crossings < 2) $fatal(1, "model_tb: the disk did not ring");
    $display("period_ns = %.9f", 1.0e-3 * (last_crossing - first_crossing) / (crossings - 1));
    $display("amplitude_ratio = %.6f", dut.amplitude / first);
  endtask

  // Growth from the seed after en rises, to 90 % of the operating amplitude
  task automatic run_growth;
    real en_time;
    longint steps;
    en_time = EN_RISE_NS * 1.0e3;
    #(en_time - $realtime);
    en = 1'b1;
    steps = 0;
    while (dut.amplitude < 0.9 * dut.op_amplitude) begin
      #(step_ps);
      steps++;
      if (ENVELOPE_EVERY > 0 && steps % (ENVELOPE_EVERY * dut.STEPS_PER_CYCLE) == 0)
        $display("envelope %.6e %.6e", ($realtime - en_time) * 1.0e-12, dut.amplitude);
      if ($realtime - en_time > CYCLES * 1.0e12 / F0) $fatal(1, "model_tb: no growth within the run");
    end
    $display("growth_s = %.6e", ($realtime - en_time) * 1.0e-12 - dut.bias_settle);
    $display("seed_amplitude = %.6e", dut.seed_amplitude);
    $display("op_amplitude = %.6e", dut.op_amplitude);
    $display("tau_s = %.6e", dut.tau);
  endtask

  // Count sequence with the scan readout that the count logic's timing gives
  task automatic run_count;
    int window, edge_start, k;
    logic [15:0] count;
    window = WIN_SHORT ? 16 : 1024;
    repeat (4) @(posedge clk_ref);
    rst_n = 1'b1;
    repeat (5) @(posedge clk_ref);
    @(negedge clk_ref);
    start = 1'b1;
    @(posedge clk_ref);
    @(negedge clk_ref);
    start = 1'b0;
    repeat (window + 6) @(posedge clk_ref);
    for (k = 15; k >= 0; k--) begin
      @(posedge clk_ref);
      @(negedge clk_ref);
      count[k] = scan_out;
    end
    @(posedge clk_ref);
    @(negedge clk_ref);
    if (done !== 1'b1) $fatal(1, "model_tb: done is not high after the readout");
    if ($isunknown(count)) $fatal(1, "model_tb: unknown bit in the count");
    $display("count = %0d", count);
  endtask

  initial begin
    wait (dut.loaded);
    #1;
    if (MODE == "rt") run_transresistance();
    else if (MODE == "envelope") run_envelope();
    else if (MODE == "count") run_count();
    else if (MODE == "disk") run_disk();
    else if (MODE == "growth") run_growth();
    else $fatal(1, "model_tb: unknown mode %s", MODE);
    $display("model_tb done");
    $finish;
  end

endmodule

`default_nettype wire
