Runs outside CI
===============

These runs are too long or too many for CI, or use corners that the
specification's table does not hold. Each one was run once with the command
given, and its figures are recorded here, with the netlists it ran on. The
sections on the test tone, the ff_hot presets, the bias lines and mismatch ran
on the schematic of the first circuit, before the core was drawn and the
squarer rebuilt, and have not been rerun since. A rerun after a change to a
block should replace the block's lines.

Crossings
---------

``make crossings`` runs each block's shortest bench, and the whole oscillator,
at the crossings of the specification's ranges: slow and cold at high supply,
fast and hot at low supply, and transistors against passives (slow transistors
with low-resistance, low-capacitance passives, fast with high). The corners are
in ``crossings/devglass.toml``. The last run was on the extracted core with the
rebuilt squarer and the start-up boosts, and every row that these benches feed
was met.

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
     - 2.29
     - -17.0
     - 75.8
     - 86.4
     - +0.99
     - 51.46
     - 35.2
   * - ff, 85 C, 1.62 V, passives low
     - 1.73
     - -18.8
     - 76.8
     - 127.0
     - +0.55
     - 50.18
     - 32.9
   * - ss, -40 C, 1.62 V, passives low
     - 1.84
     - -16.6
     - 66.6
     - 107.1
     - +0.64
     - 52.74
     - 27.8
   * - ff, -40 C, 1.98 V, passives high
     - 2.02
     - -18.8
     - 85.5
     - 87.4
     - +0.78
     - 50.18
     - 35.5
   * - ff, 85 C, 1.62 V, passives high
     - 1.98
     - -19.2
     - 84.1
     - 114.8
     - +0.73
     - 50.28
     - 44.6

At every crossing both start-up boosts let go (gates at 1.5 to 10.3 mV at the
end of the run). The squarer's duty over its six input cases stayed within 47.2
to 52.4 %, the duty at the operating amplitude over ten mismatch seeds at each
crossing stayed within 49.8 to 53.6 %, and the test mux's worst on-resistance
was 2.43 kΩ (ss with low passives, inp at 0.9 V). The operating motional
current spans 50 µA (ff, hot, passives high) to 75 µA.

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

Supply bounce
-------------

``benches/bounce.sp`` runs the whole oscillator with the disk preset at 70 µA,
near the operating current, while a clock tree of four clkbuf_16, each driving
1 pF at 24 MHz, draws from the same vdd node. That node sits behind 1 Ω and
2 nH with 200 pF of decoupling, which gives 26 mV of bounce at ss_cold and 39
to 46 mV at tt and the fast corners. The bench prints the peak-to-peak spread
of the clk periods with the logic switching and with it idle. CI runs it at the
five corners, with 60 periods after 20 of settling. The figures below took 120
periods.

.. list-table::
   :header-rows: 1

   * - Circuit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - First squarer, schematic core
     - 14 ps
     - 18.1 ps
     -
     -
     - see below
   * - Rebuilt squarer, schematic core
     - 7 ps
     - 7 ps
     -
     -
     - 8.3 ps
   * - Rebuilt squarer, extracted core
     - 9 ps
     - 7 ps
     - 5 ps
     - 13.4 ps
     - 8.7 ps

The floor with the logic idle was 1 to 1.2 ps in every run. With the first
squarer at ss_cold, moving only the squarer and its load onto an ideal supply
gave 7 ps, and moving only the amplifier gave 18 ps, so the squarer set the
spread. The DM zero crossings of the outputs themselves spread by 6.9 ps in
that run, which is the amplifier's share. A DC change of vdd moves the loop
phase by only 0.0008° per mV at ff_cold (loopgain at 1.96, 1.98 and 2.0 V), an
edge shift under 1 ps for the bounce, so the amplifier's share is not its small
signal phase. At the operating amplitude the outputs clip near both rails. With the
preset lowered from 70 to 30 µA at ff_cold, where the outputs stay clear of
the rails, the spread fell from 13.4 to 8.9 ps although the slope at each zero
crossing fell by 2.3 times, so the clipping carries most of the supply into the
edges. The amplitude control that is still to come, on vlevel, should take it
out.

Linear edge at ff_cold
----------------------

``signoff sim signoff/devglass.toml osc --corner ff_cold --at ipre=...`` on the
schematic of the first circuit (before the squarer was rebuilt and Rf
lengthened). The implied loop gain is 1 + drift × 2Lx/(Rx t), with
2Lx/(Rx t) = 137.9 for 300 cycles.

.. list-table::
   :header-rows: 1

   * - Preset (µA)
     - Drift (%)
     - Implied loop gain
     - Lowest output (V)
   * - 5
     - +0.497
     - 1.69
     - 0.84
   * - 10
     - +0.496
     - 1.68
     - 0.76
   * - 15
     - +0.495
     - 1.68
     - 0.69
   * - 17.5
     - +0.310
     - 1.43
     -
   * - 20
     - +0.262
     - 1.36
     - 0.61
   * - 25
     - +0.391
     - 1.54
     - 0.54
   * - 30
     - +0.268
     - 1.37
     - 0.46
   * - 40
     - +0.235
     - 1.32
     -
   * - 60
     - +0.030
     - 1.04
     -

Up to 15 µA the drift gives the AC loop gain (1.65) within 2 %, so the linear
edge at ff_cold lies between 15 and 17.5 µA, below the 20 µA preset of osc. The
implied gain above the edge is not monotonic (25 µA reads higher than 20 and
30 µA), so above the edge the 300-cycle drift is no clean measure of a large
signal gain, and the model's describing function will have to be taken from
its own sine runs. The oscillator settles at 80.6 µA here, where the large
signal gain is one.

Supply rejection seeds at the fast corners and crossings
--------------------------------------------------------

``signoff sim crossings/devglass.toml psrr --corner
ss_cold_high_supply,ff_hot_low_supply,ss_cold_passives_low,ff_cold_passives_high,ff_hot_passives_high,ff_cold,ff_hot``
with 20 seeds each, on the extracted core before Rf was lengthened. Every seed
held the rejection (79.3 dB worst, ss_cold_passives_low), the load headroom
(0.64 V) and the tail (0.17 V), but the transresistance was 29.4 to 29.9 kΩ
at ff_cold and down to 29.9 kΩ at ss_cold_passives_low, under our 30 kΩ row.
The spread over the seeds was only 0.5 kΩ, so the corner itself was short, and
each Rf segment was lengthened from 20.1 to 21.2 µm. After that change the
same command gave, over all 140 seeds: 79.2 dB of rejection and 0.64 V of load
headroom (both at ss_cold_passives_low), 0.17 V on the tail, and 30.9 kΩ of
transresistance (ff_cold). Every row was met.

Extraction of the drawn core
----------------------------

``signoff extract signoff/core.toml tia_core feedback cmfb bias_filter`` writes
the capacitance-only netlists that every bench simulates. The capacitance that
each drawn block adds between an output and the input that the disk's
feedthrough reaches, read from those netlists:

.. list-table::
   :header-rows: 1

   * - Block
     - outp to inp (fF)
     - outn to inn (fF)
     - All wiring (fF)
     - Area (µm²)
   * - tia_core
     - 0.175
     - 0.146
     - 300
     - 1,291
   * - feedback
     - 0.009
     - 0.004
     - 27
     - 387
   * - cmfb
     -
     -
     - 385
     - 3,425
   * - bias_filter
     -
     -
     - 5,203
     - 51,398

The drawn blocks add 0.18 fF and 0.15 fF to the pairs, under the 1 fF that
the upper level allows for the routes between them, and the core takes
0.0565 mm² (areas from the lvs check of ``signoff run signoff/core.toml``).
Most of the wiring in cmfb and bias_filter is metal4 over the MIM arrays, which
Magic extracts beside the MIM devices. The loop gain at ff_cold was 1.655 on the
schematic in the first circuit's CI run and 1.655 with all four blocks
extracted (``signoff sim signoff/devglass.toml loopgain --corner ff_cold``,
before Rf was lengthened, 1.711 after), inside the budget of a 10 % drop.
