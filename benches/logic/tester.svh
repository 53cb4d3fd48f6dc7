// Tester side of the count sequence, included in the body of each logic testbench

  localparam real REF_PERIOD = 100.0e3;

  // The model steps on a grid of 4 fs multiples. The reference is placed 1 fs
  // off that grid, so a clk edge never shares a time step with a clk_ref edge
  // and the reference count below cannot race the design.
  localparam real REF_ORIGIN = 1.0e-3;

  // Results
  int passed = 0;
  int failed = 0;

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s: %s", name, detail);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // Icarus 13 returns 1 from $isunknown on a concatenation that holds a net,
  // so we test the reduction XOR instead.
  function automatic bit unknown(input logic [1:0] value);
    return (^value) === 1'bx;
  endfunction

  // Reference clock
  logic ref_running = 1'b0;

  initial begin : reference
    longint index;
    wait (ref_running);
    index = longint'($floor(($realtime - REF_ORIGIN) / (REF_PERIOD / 2.0))) + 1;
    forever begin
      #(REF_ORIGIN + index * REF_PERIOD / 2.0 - $realtime);
      clk_ref = index[0];
      index++;
    end
  end

  // Reference count
  // The bench keeps its own copy of the gate, from the clk_ref edges that the
  // module header gives, and passes it through two clk stages as the design
  // does. sync_edges is then the count the design must read out.
  int   ref_edges = 0;
  int   starts_seen = 0;
  int   start_edge = 0;
  logic start_before = 1'b0;
  real  ref_phase = 0.0;

  int   clear_edge = -1;
  int   open_edge = -1;
  int   close_edge = -1;
  int   load_edge = -1;
  logic bench_gate = 1'b0;
  logic [1:0] bench_sync = 2'b00;

  int   clk_edges = 0;
  real  last_clk_rise = 0.0;
  int   sync_edges = 0;
  int   window_edges = 0;
  int   loaded_edges = 0;

  always @(posedge clk_ref) begin
    ref_edges++;
    ref_phase = ($realtime - last_clk_rise) / CLK_PERIOD;
    ref_phase = ref_phase - $floor(ref_phase);

    if (start === 1'b1 && start_before !== 1'b1) begin
      starts_seen++;
      start_edge = ref_edges;
    end
    start_before = start;

    if (ref_edges == clear_edge) begin
      bench_sync = 2'b00;
      sync_edges = 0;
    end
    if (ref_edges == open_edge) begin
      bench_gate = 1'b1;
      window_edges = 0;
    end
    if (ref_edges == close_edge) bench_gate = 1'b0;
    if (ref_edges == load_edge) loaded_edges = sync_edges;
  end

  always @(posedge clk) begin
    clk_edges++;
    last_clk_rise = $realtime;
    if (bench_gate) window_edges++;
    if (bench_sync[1]) sync_edges++;
    bench_sync = {bench_sync[0], bench_gate};
  end

  always @(negedge rst_n) begin
    bench_gate = 1'b0;
    bench_sync = 2'b00;
    clear_edge = -1;
    open_edge = -1;
    close_edge = -1;
    load_edge = -1;
  end

  // Start pulse, two clk_ref cycles long, delay after the current time
  task automatic pulse_start(input real delay);
    fork
      begin
        #(delay) start = 1'b1;
        #(2.0 * REF_PERIOD) start = 1'b0;
      end
    join_none
  endtask

  // Readout
  // Bits are read at the falling clk_ref edges, and the timing of the module
  // header is checked on the way. A second start pulse rises at the falling
  // edge of step extra_start. phase is the clk phase at the opening edge.
  task automatic read_out(input int window, input int first_edge, input int extra_start,
                          output int count, output int timing_errors, output real phase);
    int step;

    count = 0;
    timing_errors = 0;
    phase = 0.0;
    clear_edge = first_edge + 2;
    open_edge = first_edge + 5;
    close_edge = first_edge + window + 5;
    load_edge = first_edge + window + 7;

    forever begin
      @(negedge clk_ref);
      step = ref_edges - first_edge;

      if (step == extra_start) pulse_start(0.0);
      if (step == 5) phase = ref_phase;

      if (unknown({scan_out, done})) timing_errors++;
      if (step >= 2 && step <= window + 22 && done !== 1'b0) timing_errors++;
      if (step >= 2 && step < window + 7 && scan_out !== 1'b0) timing_errors++;
      if (step >= window + 7 && step <= window + 22) count = (count << 1) | int'(scan_out === 1'b1);

      if (step >= window + 23) begin
        if (done !== 1'b1 || scan_out !== 1'b0) timing_errors++;
        break;
      end
    end
  endtask

  // One count sequence as the tester runs it
  // start rises delay after a falling clk_ref edge. first_edge is E of the
  // module header, the rising edge at which the design first sees start high.
  task automatic run_count(input logic short_window, input real delay, input int extra_start,
                           output int count, output int timing_errors, output int first_edge,
                           output real phase);
    int seen;

    win_short = short_window;
    @(negedge clk_ref);
    seen = starts_seen;
    pulse_start(delay);
    repeat (3) begin
      @(negedge clk_ref);
      if (starts_seen != seen) break;
    end

    if (starts_seen == seen) begin
      count = -1;
      timing_errors = 1;
      first_edge = -1;
      phase = 0.0;
    end else begin
      first_edge = start_edge;
      read_out(short_window ? 16 : 1024, first_edge, extra_start, count, timing_errors, phase);
    end
  endtask
