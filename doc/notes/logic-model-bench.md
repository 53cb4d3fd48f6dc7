# Count logic on the model

The logic testbench runs the count logic (`rtl/devglass_count.sv`) on the clock of the real-number model (`model/devglass_model.sv`) in Icarus. The model's clk drives the counter, a 10 MHz clk_ref runs as the tester's reference, start pulses are timed from clk_ref, and the count is read from scan_out at the falling clk_ref edges, with the timing of the module header checked on the way. `bash benches/logic/run.sh` compiles and runs three benches and prints one line, `failures = N`, which is the sign-off figure `logic.failures`. It works in `$SIGNOFF_DIR`, or in `build/logic` when that is not set. The model takes the parameters characterised at tt, `model/devglass_tt.par`, and `LOGIC_PARAMETERS` can name another file.

| Bench | Model | Clock |
|---|---|---|
| `devglass_logic_tb`, BONDED = 1 | disk bonded, started at its operating amplitude, TEST off | about 61 MHz |
| `devglass_logic_tb`, BONDED = 0 | no disk, TEST on, 0.4 V tone at 50.3 MHz on test_pad | 50.3 MHz |
| `devglass_reset_tb` | disk bonded, as above | about 61 MHz, unknown for the first 112 ns |

A count passes when it lies within 1 of f·W (97.6 and 6246.4 bonded, 80.48 and 5150.72 under TEST), with 10 ppm more for the pulling of the disk, and within 1 of the reference count. The testbench builds that reference itself. It opens its own gate at rising edge E + 5 and closes it at E + W + 5, passes it through two clk stages as the design does, and takes the count at E + W + 7, where the design loads its shift register. A dead oscillator must read exactly 0.

The reset bench starts with every input unknown, clk included, drops rst_n at 10 ns and from 11 ns on fails on any X or Z on scan_out or done. It drives random start and win_short values during reset (fixed seed), then checks a full count after release, after a reset in a window, during the shift-out and after done.

The whole run takes about 50 s of CPU time on an idle machine, mostly in the model. Every long window costs 7 to 10 s, so the long window is used once in each mode and for the en case of the bonded die.

## Behaviour worth knowing

**A clock that stops inside the window.** The last two clk edges before the stop are still in the gate synchroniser, and nothing clocks them into the counter. With en dropped eight cycles into a 16-cycle TEST window, 42 edges fall inside the gate and the design reads 40. The reference count has the same two stages, so it also gives 40. On the bonded die the clock comes back inside the long window after bias_settle, and the first two edges bring the held samples in.

**A start while bit 0 is driven.** start passes through two clk_ref stages before the sequencer sees it. A start first seen at E + W + 21 or earlier reaches the sequencer while it is still shifting and is ignored. A start first seen at E + W + 22, the edge that drives bit 0, reaches it at E + W + 24, after done has risen, and opens the next sequence (done falls again at E + W + 24). The first count is read out unchanged in both cases. The module header does not state this boundary, so the testbench checks it in `start_at_bit_0`.

## Problems met

**Reset held from time 0.** With rst_n initialised to 0, the asynchronous resets saw no edge. A copy of the design whose counter clear came from rst_n alone then read an unknown count in TEST mode, where clk is stopped at reset and the clk-domain flops are never clocked. The clean design escaped only because its arm_reset_n changes from X to 0 at time 0. The testbench now drives rst_n from X to 0 at 1 ns.

**String parameters in Icarus.** Icarus 13 cannot pass a string parameter of one module on to an instance ("Unable to bind variable"), so the path of the model's parameter file comes in as the define `MODEL_PARAMETERS`.

**Races with the model's steps.** The model steps on a grid of 4 fs multiples. clk_ref is placed 1 fs off that grid, so no clk edge shares a time step with a clk_ref edge and the reference count cannot race the design. The test tone is written half a model step before each step.
