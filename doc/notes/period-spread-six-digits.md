# Period spread floor set by meas's six digits

## Symptom

The bounce bench's floor row, the clk period spread with the logic idle, read 1.0 to 1.2 ps at every corner and in every run since the bench was built, whatever changed in the circuit. A run at ss_hot with the logic idle that printed each period (`signoff sim signoff/devglass.toml bounce --corner ss_hot --at logic_level=0`, extracted core) showed the periods before 1 µs on a 0.1 ps grid and those after 1 µs alternating between 16.393 and 16.394 ns.

## Cause

The period spread took each rising edge from `meas ... when`. ngspice passes a measured value through text with six digits after the point, so an edge time after 1 µs keeps only whole picoseconds. The comment in the measurement said that meas kept full precision, and the unit tests only had edges before 110 ns, where the rounding is at most 0.1 ps against a spread of 20 ps. The drift measurement already integrated its windows in full precision for the same reason.

## Fix

The measurement interpolates the rising crossing inside every step from the saved vectors, and uses meas only to count the edges: the one rising step within 1 ns of meas's edge gives the edge in full precision. A glitch that puts a second rising step within 1 ns of an edge ends the run with an error. Two unit tests came with it: periods 0.2 ps apart after 2 µs (meas alone reads about 0), and the glitch.

## Result

At ss_hot with the logic idle the floor is 0.080 ps from period 20, 0.089 ps from period 15 and 0.136 ps from period 12, against 1 ps before; with the logic switching the spread is 4.41 ps from period 20 and 4.78 ps from period 12 (the same run, `signoff sim signoff/devglass.toml bounce --corner ss_hot`, extracted core). bounce now settles for 12 periods in place of 20. The earlier floors of 1.0 to 1.2 ps in the design notes and in the runs outside CI were this rounding. The 2.01 ps with five periods of settling was not: those periods come before 1 µs, and the printed periods lengthened by 11 ps over the first 13.
