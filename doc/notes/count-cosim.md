# Count logic in ngspice

The count logic (`rtl/devglass_count.sv`) runs inside ngspice through d_cosim and Icarus. `benches/lib/count_logic.sp` holds the subcircuit `count_logic`, which turns the analog pins into logic levels with adc_bridge, runs the compiled design (`build/devglass_count.vvp`, made by `make rtl`) and drives scan_out and done back through dac_bridge. Inputs switch at half the corner supply ({vdd}/2), outputs swing from 0 to {vdd}, and every bridge and the d_cosim output have their own delays, so nothing falls back on the XSPICE 1 ns default.

| Port | Direction | Notes |
|---|---|---|
| clk | in | squarer clock, loaded with an estimated 60 fF of clock tree |
| clk_ref | in | 10 MHz tester reference |
| rst_n | in | asynchronous reset, active low |
| start | in | tester start pulse |
| win_short | in | high for the 16-cycle window, low for 1024 |
| scan_out | out | count, MSB first |
| done | out | high after bit 0 until the next start |
| vss | supply | reference for every pin |

## Reading the count

Let E be the first rising clk_ref edge at which start is high, and W the window in clk_ref cycles. Bit k is driven from rising edge E + W + 22 − k, so we sample it half a reference period later. done is low at bit 0 and high from E + W + 23. start is only seen from the third rising clk_ref edge after rst_n rises.

`tests/cases/count_cosim.sp` shows the readout. Its `.control` block is meant to be copied into the whole-circuit bench with `edge_start`, `window` and `expected` set for that bench. It prints `count` and `count_error` only when every measure succeeded and done sits where the timing above puts it. Otherwise it prints a line starting with "count readout failed" and no figure, so the bench fails rather than reporting a stale number. With a 50.3 MHz clock in the 16-cycle window the deck prints count 81 and count_error 0.52 at tt, ss_cold and ff_hot.

## Problems met

**Unknowns reported on clean outputs.** The Icarus testbench counted an unknown output at every edge of scan_out and done. Icarus 13 returns 1 from `$isunknown` on a concatenation that contains a net. The testbench tests the reduction XOR against `1'bx` instead.

**Count read shifted by one bit after a reset.** A start given one clk_ref cycle after rst_n rose read 49 instead of 98. The start synchroniser is held in reset until the reference-domain reset synchroniser releases, two rising clk_ref edges after rst_n. The testbench now waits three cycles, and the rule is in the module header.

**Readout expression rejected.** `let count = 2 * count + (bit > high)` failed to parse, because ngspice takes `>` in a control line as output redirection. The readout uses `gt`, `lt` and `ge`.

**Stale readout values.** A meas that fails keeps its previous value, so a readout loop could repeat the last bit. Every measured value is set to −1 first and checked afterwards.

**Missing or mis-cased design file.** ngspice lowers the case of the sim_args path. With a path that Icarus cannot open, d_cosim reports 0 inputs and 0 outputs, and the run either hangs or finishes with scan_out and done stuck low. signoff links the file into the run folder under a lower-case name, and the pytest tests do the same. `make rtl` must run before any bench that uses the harness.
