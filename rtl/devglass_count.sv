// Production count of the squarer clock against the tester reference.
//
// A start pulse clears the clk-domain counter, then opens a gate of 16
// (win_short high) or 1024 clk_ref cycles. The gate crosses into the clk
// domain through two flops, and the counter counts every clk edge on which the
// synchronised gate is high. Two clk_ref cycles after the gate closes, the
// count is loaded into a shift register and sent out MSB first on scan_out.
//
// Scan timing: call E the first rising clk_ref edge at which start is high and
// W the window length. Bit k of the count is driven on scan_out from rising
// edge E + W + 22 - k until the next rising edge (bit 15 first, at E + W + 7),
// so a bench samples it at the falling edge in between. done falls at E + 2
// and rises at E + W + 23, after bit 0, when scan_out returns low. start is
// seen from the third rising clk_ref edge after rst_n rises.

`default_nettype none

module devglass_count (
  input  logic clk,
  input  logic clk_ref,
  input  logic rst_n,
  input  logic start,
  input  logic win_short,
  output logic scan_out,
  output logic done
);

  localparam int SHORT_WINDOW = 16;
  localparam int LONG_WINDOW = 1024;

  // The clk domain gets 200 ns to leave its clear before the gate opens and
  // to make its last count after the gate closes. A clk below about 12 MHz
  // can therefore read out wrong, while a stopped clk still reads 0.
  localparam int ARM_CYCLES = 2;
  localparam int SETTLE_CYCLES = 2;

  typedef enum logic [2:0] {
    IDLE,
    CLEAR,
    ARM,
    WINDOW,
    SETTLE,
    SHIFT
  } phase_t;

  phase_t      phase;
  logic [9:0]  ticks;
  logic        clear;
  logic        gate;
  logic [15:0] shifter;
  logic [15:0] count;

  // Reference domain reset
  logic [1:0] ref_reset_sync;
  logic       ref_rst_n;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) ref_reset_sync <= '0;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};
  end

  assign ref_rst_n = ref_reset_sync[1];

  // Start edge
  // start is synchronised although the tester times it from clk_ref. A pulse
  // edge close to a clk_ref edge then moves the whole sequence by one cycle
  // instead of splitting the sequencer.
  logic [2:0] start_sync;
  logic       launch;

  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) start_sync <= '0;
    else            start_sync <= {start_sync[1:0], start};
  end

  assign launch = start_sync[1] & ~start_sync[2];

  // Sequencer
  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      phase   <= IDLE;
      ticks   <= '0;
      clear   <= 1'b0;
      gate    <= 1'b0;
      shifter <= '0;
      done    <= 1'b0;
    end else begin
      case (phase)
        IDLE: begin
          if (launch) begin
            phase <= CLEAR;
            clear <= 1'b1;
            done  <= 1'b0;
          end
        end

        CLEAR: begin
          phase <= ARM;
          clear <= 1'b0;
          ticks <= 10'(ARM_CYCLES - 1);
        end

        ARM: begin
          if (ticks == 0) begin
            phase <= WINDOW;
            gate  <= 1'b1;
            ticks <= win_short ? 10'(SHORT_WINDOW - 1) : 10'(LONG_WINDOW - 1);
          end else begin
            ticks <= ticks - 1'b1;
          end
        end

        WINDOW: begin
          if (ticks == 0) begin
            phase <= SETTLE;
            gate  <= 1'b0;
            ticks <= 10'(SETTLE_CYCLES - 1);
          end else begin
            ticks <= ticks - 1'b1;
          end
        end

        // The count is taken straight from the clk domain. It has been still
        // since the gate closed, so this path is a false path for timing.
        SETTLE: begin
          if (ticks == 0) begin
            phase   <= SHIFT;
            shifter <= count;
            ticks   <= 10'd15;
          end else begin
            ticks <= ticks - 1'b1;
          end
        end

        SHIFT: begin
          shifter <= {shifter[14:0], 1'b0};
          if (ticks == 0) begin
            phase <= IDLE;
            done  <= 1'b1;
          end else begin
            ticks <= ticks - 1'b1;
          end
        end

        default: begin
          phase <= IDLE;
          clear <= 1'b0;
          gate  <= 1'b0;
        end
      endcase
    end
  end

  assign scan_out = shifter[15];

  // Counter clear
  // Either clear or rst_n empties this synchroniser asynchronously, and it
  // refills only on clk edges. With the oscillator stopped the counter
  // therefore stays at 0 instead of keeping the last count.
  logic       arm_reset_n;
  logic [1:0] arm_sync;
  logic       count_rst_n;

  assign arm_reset_n = rst_n & ~clear;

  always_ff @(posedge clk or negedge arm_reset_n) begin
    if (!arm_reset_n) arm_sync <= '0;
    else              arm_sync <= {arm_sync[0], 1'b1};
  end

  assign count_rst_n = arm_sync[1];

  // Gated counter
  logic [1:0] gate_sync;

  always_ff @(posedge clk or negedge count_rst_n) begin
    if (!count_rst_n) begin
      gate_sync <= '0;
      count     <= '0;
    end else begin
      gate_sync <= {gate_sync[0], gate};
      if (gate_sync[1]) count <= count + 1'b1;
    end
  end

endmodule

`default_nettype wire
