Runs outside CI
===============

These runs are too long or too many for CI, or use corners that the
specification's table does not hold. Each one was run once on the schematic
netlists with the command given, and its figures are recorded here. A rerun
after a change to a block should replace the block's lines.

Crossings
---------

``make crossings`` runs each block's shortest bench, and the whole oscillator,
at the crossings of the specification's ranges: slow and cold at high supply,
fast and hot at low supply, and transistors against passives (slow transistors
with low-resistance, low-capacitance passives, fast with high). The corners are
in ``crossings/devglass.toml``. Every row of the configuration that these
benches feed was met.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop gain
     - C3 loop (dB)
     - DM PM (°)
     - CMFB PM (°)
     - Drift (%)
     - Duty (%)
     - Startup (µs)
   * - ss, -40 C, 1.98 V, passives high
     - 2.21
     - -16.8
     - 78.9
     - 91.3
     - +0.92
     - 50.33
     - 83.7
   * - ff, 85 C, 1.62 V, passives low
     - 1.67
     - -18.5
     - 79.0
     - 124.1
     - +0.51
     - 50.30
     - 62.9
   * - ss, -40 C, 1.62 V, passives low
     - 1.76
     - -16.4
     - 69.5
     - 112.8
     - +0.57
     - 50.45
     - 66.4
   * - ff, -40 C, 1.98 V, passives high
     - 1.98
     - -18.6
     - 87.7
     - 88.8
     - +0.64
     - 50.35
     - 80.0
   * - ff, 85 C, 1.62 V, passives high
     - 1.96
     - -19.0
     - 86.3
     - 113.5
     - +0.72
     - 50.30
     - 82.2

The squarer's duty over its six input cases stayed within 49.3 to 51.0 %, the
duty at the operating amplitude over ten mismatch seeds at each crossing
stayed within 50.08 to 50.88 %, and
the test mux's worst on-resistance was 2.43 kΩ (ss with low passives, inp at
0.9 V). The CMFB's DC loop gain falls to 2.0 fast and hot at low supply, where
its margin is largest.

Test tone
---------

``make sweeps`` (first part) runs testmode at ss_cold and ff_hot with the tone
at 0 V and 0.9 V DC and at 0.1 V and 0.8 V amplitude. All eight runs read 81
counts against 80.48, an error of 0.52.

Preset at ff_hot
----------------

``make sweeps`` (second part) runs osc at ff_hot with presets of 12, 20 and
40 µA. The output common mode is 0.85 V there, and the lvt pair's threshold
puts the edge of its saturation near 0.5 V.

.. list-table::
   :header-rows: 1

   * - Preset (µA)
     - Drift over 300 cycles (%)
     - Lowest output (V)
   * - 12
     - +0.53
     - 0.66
   * - 20
     - +0.52
     - 0.54
   * - 40
     - +0.41
     - 0.30

The drift barely changes up to 20 µA, so the 20 µA preset is at the linear
edge, as planned, and the loop still has gain to spare at 40 µA with one side
pulled 0.55 V below the common mode. The oscillator settles at 70 µA at this
corner.

Bias lines
----------

``benches/bias_lines.sp`` prints, per volt on vdd, each filtered line's ripple
against the rail that its mirror references at 1 MHz, and CI holds both at
-50 dB or less. Before the feed mirrors had their own filtered gate line, the
reference's ripple reached both lines through the feeds and set their ripple
at 1 MHz (-55 dB for vbn and -49 dB for vbp at tt, with -3 dB corners at
52 kHz and 26 kHz). With the feed line filtered, tt reads -74 dB and -59.5 dB,
ss_cold -59.5 dB and -58.2 dB, and ff_hot -67.3 dB and -58.9 dB. Supply
rejection at the outputs did not move (76.5 dB worst over 20 seeds at ss_hot),
so it is set by mismatch at the outputs rather than by the lines.

Mismatch of the bias ratio
--------------------------

``signoff sim signoff/devglass.toml psrr --corner ss_cold --samples 300`` (and
the same at tt) gave the spread behind the tail-to-load ratio budget:

.. list-table::
   :header-rows: 1

   * - Corner
     - Output CM sigma (mV)
     - Least load headroom (V)
     - Least tail voltage (V)
     - Least supply rejection (dB)
   * - tt
     - 18
     - 0.83
     - 0.185
     - 81.3
   * - ss_cold
     - 19
     - 0.58
     - 0.178
     - 76.9

At ss_cold the mean headroom is about 0.62 V and the mean tail voltage about
0.22 V, so the 0.45 V and 0.12 V rows sit about 9 and 5 sigma from the mean.
The ratio error of the stacked diodes stays well inside the CMFB share's range
at 4 sigma.

Duty over mismatch
------------------

``signoff sim crossings/devglass.toml osc --corner tt --samples 10`` runs the
whole oscillator over ten mismatch seeds. At the operating amplitude the duty
cycle stayed within 50.18 to 50.62 %, and the lowest output within 0.52 to
0.56 V. The squarer alone, at 0.1 V of differential input, spreads much wider
(42.6 to 57.5 % over ten seeds, see the squarer notes), because its offset is
then a tenth of the signal. The oscillator only passes through such small
amplitudes while it starts.
