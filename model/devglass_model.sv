// Real-number model of devglass for chip simulations.
//
// The amplifier is a DM two-port at the carrier. Each of its four impedances
// is one pole or one zero fitted exactly at 61 MHz on the step actually taken.
// The transresistance and the input impedance are scaled and turned by complex
// describing functions of the input current's amplitude, so the loop settles
// where the transistors' large-signal gain falls to one. The disk is an LC state rotated exactly by w0 h each step,
// loses exp(-pi/Q) of its amplitude a cycle, and is driven by
// v(outp,outn) - v(inp,inn). clk comes from a comparator on v(outp,outn)
// with the transistor squarer's offset and edge delays. Every figure comes
// from a parameter file that the model bench writes from ngspice runs at one
// corner.

`timescale 1ps/1fs
`default_nettype none

module devglass_model #(
  parameter        PARAMETERS = "model/devglass_tt.par",
  parameter bit    BONDED = 1'b1,
  parameter bit    START_AT_AMPLITUDE = 1'b0,
  parameter real   START_AMPLITUDE = 0.0,
  parameter real   F0 = 61.0e6,
  parameter real   Q = 130.0e3,
  parameter real   RX = 15.0e3,
  parameter int    STEPS_PER_CYCLE = 64
) (
  input  logic en,
  input  logic test,
  input  real  vlevel,
  input  real  test_pad,
  input  real  probe_current,
  output real  outp,
  output real  outn,
  output real  inp,
  output real  inn,
  output logic clk
);

  localparam real PI = 3.14159265358979323846;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam int  TABLE_SIZE = 32;

  // Step and disk
  // The step is a whole number of fs and every coefficient comes from it, so
  // the free disk runs at exactly F0 whatever the rounding.
  localparam longint STEP_FS = longint'(1.0e15 / (F0 * STEPS_PER_CYCLE) + 0.5);
  localparam real    STEP = STEP_FS * 1.0e-15;
  localparam real    W0 = 2.0 * PI * F0;
  localparam real    THETA = W0 * STEP;
  localparam real    LX = Q * RX / W0;

  real rotate_cos, rotate_sin, decay;
  real motional, quadrature;
  real amplitude;

  // Parameters from the corner
  real z_re[4], z_im[4];
  real table_amplitude[TABLE_SIZE];
  real table_out_re[TABLE_SIZE], table_out_im[TABLE_SIZE];
  real table_in_re[TABLE_SIZE], table_in_im[TABLE_SIZE];
  int  table_points;
  real test_re, test_im, test_frequency;
  real out_cm, in_cm, bias_settle, temperature;
  real squarer_offset, squarer_rise_delay, squarer_fall_delay, squarer_rise_area, squarer_fall_area;

  // Derived
  real section_a[4], section_b[4], section_memory[4];
  bit  section_zero[4];
  real test_resistance, test_capacitance, test_cap_voltage;
  real test_angle, test_pad_previous;
  bit  test_is_rc;
  real op_amplitude, tau, loop_gain, loop_phase_deg, seed_amplitude;
  bit  loaded = 1'b0;

  // Read one "name value" line at a time
  localparam int NAMES = 20;
  function automatic string parameter_name(input int k);
    case (k)
      0: return "z11_re";
      1: return "z11_im";
      2: return "z12_re";
      3: return "z12_im";
      4: return "z21_re";
      5: return "z21_im";
      6: return "z22_re";
      7: return "z22_im";
      8: return "test_re";
      9: return "test_im";
      10: return "test_frequency";
      11: return "out_cm";
      12: return "in_cm";
      13: return "bias_settle";
      14: return "squarer_offset";
      15: return "squarer_rise_delay";
      16: return "squarer_fall_delay";
      17: return "squarer_rise_area";
      18: return "squarer_fall_area";
      19: return "temperature";
      default: return "";
    endcase
  endfunction

  task automatic read_parameters;
    int    file, fields, k;
    string line, name, first;
    real   value;
    real   values [NAMES];
    bit    seen [NAMES];
    bit    known;
    table_points = 0;
    for (k = 0; k < NAMES; k++) seen[k] = 1'b0;
    file = $fopen(PARAMETERS, "r");
    if (file == 0) $fatal(1, "devglass_model: cannot open %s", PARAMETERS);
    while ($fgets(line, file)) begin
      first = "";
      fields = $sscanf(line, "%s", first);
      if (fields < 1 || first.substr(0, 0) == "#") continue;
      if (first == "limit") begin
        fields = $sscanf(line, "%s %f %f %f %f %f", name, table_amplitude[table_points],
                         table_out_re[table_points], table_out_im[table_points],
                         table_in_re[table_points], table_in_im[table_points]);
        if (fields != 6 || table_points == TABLE_SIZE - 1)
          $fatal(1, "devglass_model: bad limit line in %s: %s", PARAMETERS, line);
        table_points++;
        continue;
      end
      fields = $sscanf(line, "%s %f", name, value);
      if (fields != 2) $fatal(1, "devglass_model: bad line in %s: %s", PARAMETERS, line);
      known = 1'b0;
      for (k = 0; k < NAMES; k++)
        if (name == parameter_name(k)) begin
          values[k] = value;
          seen[k] = 1'b1;
          known = 1'b1;
        end
      if (!known) $fatal(1, "devglass_model: unknown parameter %s in %s", name, PARAMETERS);
    end
    $fclose(file);
    for (k = 0; k < NAMES; k++)
      if (!seen[k]) $fatal(1, "devglass_model: %s has no %s", PARAMETERS, parameter_name(k));
    if (table_points < 2) $fatal(1, "devglass_model: %s has no describing function", PARAMETERS);
    for (k = 0; k < 4; k++) begin
      z_re[k] = values[2 * k];
      z_im[k] = values[2 * k + 1];
    end
    test_re = values[8];
    test_im = values[9];
    test_frequency = values[10];
    out_cm = values[11];
    in_cm = values[12];
    bias_settle = values[13];
    squarer_offset = values[14];
    squarer_rise_delay = values[15];
    squarer_fall_delay = values[16];
    squarer_rise_area = values[17];
    squarer_fall_area = values[18];
    temperature = values[19];
    if (squarer_rise_area <= 0.0 || squarer_fall_area <= 0.0)
      $fatal(1, "devglass_model: %s has a squarer overdrive area that is not positive", PARAMETERS);
  endtask

  // One pole for a lagging entry, one zero for a leading one, exact at THETA.
  // The output is held over each step, which delays its fundamental by half a
  // step and scales it by sinc, so the target is turned and scaled back first.
  // A lag that no stable pole reaches (about 87 degrees or more) is fitted as
  // its negative, a leading entry, with the sign in b; an amplifier with its
  // feedback on the wrong side is then modelled too.
  task automatic fit_section(input int k);
    real hold, target_re, target_im, magnitude_squared, inverse_re, inverse_im, sign;
    hold = $sin(0.5 * THETA) / (0.5 * THETA);
    target_re = (z_re[k] * $cos(0.5 * THETA) - z_im[k] * $sin(0.5 * THETA)) / hold;
    target_im = (z_re[k] * $sin(0.5 * THETA) + z_im[k] * $cos(0.5 * THETA)) / hold;
    sign = 1.0;
    section_zero[k] = 1'b1;
    if (target_im <= 0.0) begin
      magnitude_squared = target_re ** 2 + target_im ** 2;
      inverse_re = target_re / magnitude_squared;
      inverse_im = -target_im / magnitude_squared;
      section_zero[k] = 1'b0;
      section_b[k] = 1.0 / (inverse_re + inverse_im * $cos(THETA) / $sin(THETA));
      section_a[k] = section_b[k] * inverse_im / $sin(THETA);
      if (section_a[k] >= 1.0 || section_a[k] <= -1.0) begin
        sign = -1.0;
        target_re = -target_re;
        target_im = -target_im;
        section_zero[k] = 1'b1;
      end
    end
    if (section_zero[k]) begin
      section_b[k] = target_re + target_im * $cos(THETA) / $sin(THETA);
      section_a[k] = target_im / (section_b[k] * $sin(THETA));
    end
    section_b[k] = sign * section_b[k];
    section_memory[k] = 0.0;
  endtask

  function automatic real section(input int k, input real x);
    real y;
    if (section_zero[k]) begin
      y = section_b[k] * (x - section_a[k] * section_memory[k]);
      section_memory[k] = x;
    end else begin
      y = section_a[k] * section_memory[k] + section_b[k] * x;
      section_memory[k] = y;
    end
    return y;
  endfunction

  // Describing functions, normalised to the linear region. part selects the
  // transresistance's real (0) or imaginary (1) part, or the input impedance's
  // (2, 3). Past the last point the fundamental is held, as in hard clipping.
  function automatic real table_value(input int k, input int part);
    case (part)
      0: return table_out_re[k];
      1: return table_out_im[k];
      2: return table_in_re[k];
      default: return table_in_im[k];
    endcase
  endfunction

  function automatic real limit_gain(input real current, input int part);
    int  k;
    real share;
    if (current <= table_amplitude[0]) return table_value(0, part);
    for (k = 1; k < table_points; k++)
      if (current <= table_amplitude[k]) begin
        share = (current - table_amplitude[k - 1]) / (table_amplitude[k] - table_amplitude[k - 1]);
        return table_value(k - 1, part) + share * (table_value(k, part) - table_value(k - 1, part));
      end
    return table_amplitude[table_points - 1] / current * table_value(table_points - 1, part);
  endfunction

  // Voltage across the branch per unit of motional current, through the
  // input port and the transresistance, at a motional amplitude
  function automatic real forward(input real current, input bit imaginary);
    if (imaginary)
      return limit_gain(current, 0) * z_im[2] + limit_gain(current, 1) * z_re[2] -
             limit_gain(current, 2) * z_im[0] - limit_gain(current, 3) * z_re[0];
    return limit_gain(current, 0) * z_re[2] - limit_gain(current, 1) * z_im[2] -
           limit_gain(current, 2) * z_re[0] + limit_gain(current, 3) * z_im[0];
  endfunction

  // Real part of the impedance that the branch sees, at a motional amplitude
  function automatic real loop_resistance(input real current);
    return forward(current, 0) - z_re[3] + z_re[1];
  endfunction

  // The loop gain is the loop as the loopgain testbench breaks it, the current
  // returned through the branch for a unit current into the input port,
  // (z21 - z11)/(Rx + z22 - z12). Growth and the operating point follow the
  // real part of the impedance that the branch sees, against Rx.
  task automatic solve_operating_point;
    real load_re, load_im, load_squared, loop_re, loop_im, low, high, middle;
    int  k;
    load_re = RX + z_re[3] - z_re[1];
    load_im = z_im[3] - z_im[1];
    load_squared = load_re ** 2 + load_im ** 2;
    loop_re = (forward(0.0, 0) * load_re + forward(0.0, 1) * load_im) / load_squared;
    loop_im = (forward(0.0, 1) * load_re - forward(0.0, 0) * load_im) / load_squared;
    loop_gain = loop_re;
    loop_phase_deg = 180.0 / PI * $atan2(loop_im, loop_re);
    if (loop_resistance(0.0) <= RX) begin
      tau = 0.0;
      op_amplitude = 0.0;
      return;
    end
    tau = -2.0 * LX / (-loop_resistance(0.0) + RX);
    low = 0.0;
    high = table_amplitude[table_points - 1];
    while (loop_resistance(high) > RX) high = 2.0 * high;
    for (k = 0; k < 60; k++) begin
      middle = 0.5 * (low + high);
      if (loop_resistance(middle) > RX) low = middle;
      else high = middle;
    end
    op_amplitude = 0.5 * (low + high);
  endtask

  // TEST path as a series RC at the tone frequency. An amplifier whose input
  // has turned active (a broken loop) gives an admittance that no RC makes,
  // and is then modelled by that admittance at the tone frequency alone.
  task automatic fit_test_path;
    real magnitude_squared, z_test_re, z_test_im;
    magnitude_squared = test_re ** 2 + test_im ** 2;
    z_test_re = test_re / magnitude_squared;
    z_test_im = -test_im / magnitude_squared;
    test_is_rc = z_test_re > 0.0 && z_test_im < 0.0;
    test_angle = 2.0 * PI * test_frequency * STEP;
    test_pad_previous = 0.0;
    test_cap_voltage = 0.0;
    if (test_is_rc) begin
      test_resistance = z_test_re;
      test_capacitance = -1.0 / (2.0 * PI * test_frequency * z_test_im);
    end else begin
      $display("devglass_model: TEST path is not a series RC at %g Hz, modelled at that frequency alone",
               test_frequency);
    end
  endtask

  initial begin
    read_parameters();
    for (int k = 0; k < 4; k++) fit_section(k);
    fit_test_path();
    solve_operating_point();
    rotate_cos = $cos(THETA);
    rotate_sin = $sin(THETA);
    decay = $exp(-THETA / (2.0 * Q));
    seed_amplitude = $sqrt(2.0 * BOLTZMANN * (temperature + 273.15) / LX);
    motional = 0.0;
    quadrature = 0.0;
    if (BONDED && START_AT_AMPLITUDE)
      motional = (START_AMPLITUDE > 0.0) ? START_AMPLITUDE : op_amplitude;
    amplitude = $sqrt(motional ** 2 + quadrature ** 2);
    $display("devglass_model: %s step %0d fs loop gain %.4f phase %.2f deg op %.3e A tau %.4e s",
             PARAMETERS, STEP_FS, loop_gain, loop_phase_deg, op_amplitude, tau);
    loaded = 1'b1;
  end

  // Bias
  // en starts the bias, which the transistors take bias_settle to settle. The
  // option of starting at amplitude also skips that wait.
  real en_rise_time = 0.0;
  bit  active = 1'b0;

  always @(posedge en) en_rise_time = $realtime * 1.0e-12;

  bit vlevel_warned = 1'b0;

  // Input amplitude
  // A peak detector that droops by 3 % a cycle, cheap enough for every step
  localparam real PEAK_DROOP = 0.03;
  real peak_decay;
  real input_peak = 0.0;

  initial peak_decay = $exp($ln(1.0 - PEAK_DROOP) / STEPS_PER_CYCLE);

  // Squarer
  // The comparator changes state where v_out crosses squarer_offset, found
  // between two samples and placed half a step later, because the held
  // output's fundamental lags its samples by that much. clk follows after a
  // fixed delay plus the time the input takes to pass the offset by the
  // overdrive area at the slope of the crossing, sqrt(2 area/slope). A change
  // that would need more than a quarter period is dropped, because the input
  // turns back before the comparator switches. The step that sees a crossing
  // can come up to half a step after it, so an edge due earlier than that
  // step comes with it, and is flagged once.
  localparam real QUARTER_PERIOD = 0.25 / F0;
  bit  comparator = 1'b0;
  bit  late_warned = 1'b0;
  real squarer_previous = 0.0;
  real rise_due = -1.0, fall_due = -1.0;

  task compare(input real time_now, input real v);
    real share, crossing, slope, lag;
    bit  rising, falling;
    rising = !comparator && squarer_previous < squarer_offset && v >= squarer_offset;
    falling = comparator && squarer_previous > squarer_offset && v <= squarer_offset;
    if (rising || falling) begin
      share = (squarer_offset - squarer_previous) / (v - squarer_previous);
      crossing = time_now - STEP + share * STEP + 0.5 * STEP;
      slope = (rising ? v - squarer_previous : squarer_previous - v) / STEP;
      lag = $sqrt(2.0 * (rising ? squarer_rise_area : squarer_fall_area) / slope);
      if (lag <= QUARTER_PERIOD) begin
        comparator = rising;
        if (rising) rise_due = crossing + squarer_rise_delay + lag;
        else fall_due = crossing + squarer_fall_delay + lag;
        if ((rising ? rise_due : fall_due) < time_now && !late_warned) begin
          $display("devglass_model: a clk edge is due before the model step that sees its crossing, and comes late");
          late_warned = 1'b1;
        end
      end
    end
    squarer_previous = v;
  endtask

  // One model step, with the clk edges that fall due within it
  task advance_step(input real time_now);
    longint elapsed_fs, due_fs;
    real due;
    bit  value;
    elapsed_fs = 0;
    while ((rise_due >= 0.0 && rise_due < time_now + STEP) || (fall_due >= 0.0 && fall_due < time_now + STEP)) begin
      value = rise_due >= 0.0 && (fall_due < 0.0 || rise_due <= fall_due);
      due = value ? rise_due : fall_due;
      if (value) rise_due = -1.0;
      else fall_due = -1.0;
      due_fs = longint'((due - time_now) * 1.0e15);
      if (due_fs < elapsed_fs) due_fs = elapsed_fs;
      #((due_fs - elapsed_fs) * 1.0e-3);
      elapsed_fs = due_fs;
      clk = value;
    end
    #((STEP_FS - elapsed_fs) * 1.0e-3);
  endtask

  real now, test_current, input_current, output_current, input_amplitude;
  real v_in, v_out, drive, force_term;
  real transfer, transfer_previous = 0.0, transfer_lead;
  real input_transfer, input_previous = 0.0, input_lead;
  real next_motional, next_quadrature;
  bit  was_active = 1'b0;

  initial begin
    outp = 0.0;
    outn = 0.0;
    inp = 0.0;
    inn = 0.0;
    clk = 1'b0;
    wait (loaded);
    forever begin
      now = $realtime * 1.0e-12;

      if (en !== 1'b1) active = 1'b0;
      else if (START_AT_AMPLITUDE && en_rise_time == 0.0) active = 1'b1;
      else active = (now - en_rise_time >= bias_settle);

      if (vlevel > 0.1 && !vlevel_warned) begin
        $display("devglass_model: vlevel %.3f V is above 0.1 V, where no level shunt is characterised", vlevel);
        vlevel_warned = 1'b1;
      end

      // Seed at bias settling
      if (active && !was_active && BONDED && amplitude < seed_amplitude) begin
        motional = seed_amplitude;
        quadrature = 0.0;
      end
      was_active = active;

      // TEST path
      if (test === 1'b1 && test_is_rc) begin
        test_current = (test_pad - test_cap_voltage) / test_resistance;
        test_cap_voltage = test_pad - (test_pad - test_cap_voltage) *
                           $exp(-STEP / (test_resistance * test_capacitance));
      end else if (test === 1'b1) begin
        // the pad's copy leading by 90 degrees at the tone carries the susceptance
        test_current = test_re * test_pad +
                       test_im * (test_pad * $cos(test_angle) - test_pad_previous) / $sin(test_angle);
      end else begin
        test_current = 0.0;
      end
      test_pad_previous = test_pad;

      // Amplifier
      input_current = (BONDED ? motional : 0.0) + test_current + probe_current;
      output_current = BONDED ? -motional : 0.0;
      input_peak = input_peak * peak_decay;
      if (input_current > input_peak) input_peak = input_current;
      else if (-input_current > input_peak) input_peak = -input_current;
      input_amplitude = input_peak;
      if (active) begin
        v_in = section(0, input_current) + section(1, output_current);
        // A describing function's phase turns its entry with a copy of the
        // entry's output that leads by exactly 90 degrees at the carrier
        input_transfer = section(0, input_current);
        input_lead = (input_transfer * rotate_cos - input_previous) / rotate_sin;
        input_previous = input_transfer;
        transfer = section(2, input_current);
        transfer_lead = (transfer * rotate_cos - transfer_previous) / rotate_sin;
        transfer_previous = transfer;
        v_in = limit_gain(input_amplitude, 2) * input_transfer +
               limit_gain(input_amplitude, 3) * input_lead + section(1, output_current);
        v_out = limit_gain(input_amplitude, 0) * transfer +
                limit_gain(input_amplitude, 1) * transfer_lead + section(3, output_current);
        compare(now, v_out);
        outp = out_cm + 0.5 * v_out;
        outn = out_cm - 0.5 * v_out;
        inp = in_cm + 0.5 * v_in;
        inn = in_cm - 0.5 * v_in;
      end else begin
        for (int k = 0; k < 4; k++) section_memory[k] = 0.0;
        transfer_previous = 0.0;
        input_previous = 0.0;
        v_in = 0.0;
        v_out = 0.0;
        comparator = 1'b0;
        squarer_previous = 0.0;
        rise_due = -1.0;
        fall_due = -1.0;
        clk = 1'b0;
        outp = 0.0;
        outn = 0.0;
        inp = 0.0;
        inn = 0.0;
      end

      // Disk: exact rotation, loss, and the drive held over the step
      if (BONDED) begin
        drive = v_out - v_in;
        force_term = drive / LX;
        next_motional = decay * (rotate_cos * motional - rotate_sin * quadrature) +
                        force_term * rotate_sin / W0;
        next_quadrature = decay * (rotate_sin * motional + rotate_cos * quadrature) +
                          force_term * (1.0 - rotate_cos) / W0;
        motional = next_motional;
        quadrature = next_quadrature;
        amplitude = $sqrt(motional ** 2 + quadrature ** 2);
      end

      advance_step(now);
    end
  end

endmodule

`default_nettype wire
