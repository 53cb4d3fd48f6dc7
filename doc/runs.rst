Runs outside CI
===============

These runs are too long or too many for CI, or use corners that the
specification's table does not hold. Each one was run once with the command
given, and its figures are recorded here, with the netlists it ran on. The
sections on the test tone, the ff_hot presets, the bias lines and mismatch ran
on the schematic of the first circuit, before the core was drawn and the
squarer rebuilt, and have not been rerun since. Apart from the amp_supply row
of the first table on supply bounce, every run here predates amp_supply, the
amplifier's filtered supply. It sits 28 mV below vdd at DC and follows vdd's
ripple at 1 MHz within 1 %, so the sign-off run's headroom and vbp ripple rows
now read against it. A rerun after
a change to a block should replace the block's lines.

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

``benches/bounce.sp`` runs the whole oscillator with the disk preset near the
operating current (70 µA, and 40 µA since the limiter), while a clock tree of four clkbuf_16, each driving
1 pF at 24 MHz, draws from the same vdd node. That node sits behind 1 Ω and
2 nH with 200 pF of decoupling, which gives 26 mV of bounce at ss_cold and 39
to 46 mV at tt and the fast corners. The bench prints the peak-to-peak spread
of the clk periods with the logic switching, and a second run of the same deck
with logic_level at 0 gives it with the logic idle. CI runs both at the five
corners, with 60 periods after 12 of settling (20 in the runs of this section). The first two rows below
took 120 periods, the last two the 60 of CI.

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
   * - Amplifier on amp_supply, extracted core
     - 5.3 ps
     - 5.3 ps
     - 4.4 ps
     - 7.7 ps
     - 4.3 ps
   * - With the 16 µm limiter, extracted core, 60 periods, 70 µA
     - 4.0 ps
     - 3.7 ps
     - 2.3 ps
     - 8.2 ps
     - 4.1 ps
   * - With the 32 µm limiter and the rebuilt squarer, 40 µA (CI run of aee6958)
     - 1.74 ps
     - 1.47 ps
     - 1.61 ps
     - 2.49 ps
     - 2.18 ps
   * - The extracted macro, 40 µA (CI run of 08d9a96)
     - 5.82 ps
     - 5.69 ps
     - 4.28 ps
     - 7.54 ps
     - 6.13 ps

The floor with the logic idle was 1 to 1.2 ps in every run. That was the
rounding of each edge to the six digits that meas keeps, 1 ps after 1 µs (see
the design note on the period spread floor). Measured in full precision, the
CI run of 1b2d096 reads 0.14 ps at ss_hot to 1.15 ps at ss_cold idle, and 4.4
to 7.6 ps with the logic switching. With the first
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
edges.

At ff_cold, copies of the upper level with the amplifier, its CMFB and its
bias on a supply of their own (``signoff sim signoff/devglass.toml bounce
--corner ff_cold``, extracted core, 60 periods) read:

.. list-table::
   :header-rows: 1

   * - Amplifier supply
     - Bounce
     - Spread
   * - vdd, as before
     - 44.9 mV
     - 13.4 ps
   * - vdd, with 100 pF more from vdd to vss
     - 31.4 mV
     - 10.8 ps
   * - 10 Ω and 100 pF from vdd (ideal elements)
     - 34.5 mV
     - 6.0 ps
   * - 20 Ω and 50 pF from vdd (ideal elements)
     - 39.2 mV
     - 6.2 ps

Decoupling alone lowers the bounce but leaves 0.34 ps per mV; the series
resistor halves the edges' sensitivity. The amplifier now runs from
amp_supply, 20 Ω of metal1 with an nfet gate decap of about 48 pF, and the
last row of the first table is that circuit (``signoff sim
signoff/devglass.toml bounce --corner tt,ss_cold,ss_hot,ff_cold,ff_hot``), with
34, 21, 27, 38 and 40 mV of bounce. amp_supply is a schematic, not drawn yet.

With the 16 µm limiter and the disk still at 70 µA the spread fell at every
corner but ff_cold, where it rose to 8.2 ps (7.6 ps in the CI run of
1b2d096), with a floor of 0.08 to 0.69 ps. With the rebuilt squarer, the
32 µm limiter and the preset at 40 µA, near the operating current that the
limiter sets, the CI run of aee6958 reads 1.5 to 2.5 ps with the logic
switching and 0.14 to 0.24 ps idle, for 20 to 40 mV of bounce.

On the extracted macro the spread with the logic switching rose to 4.3 to
7.5 ps for the same bounce (34, 20, 26, 38 and 41 mV at tt, ss_cold, ss_hot,
ff_cold and ff_hot), within our 10 ps, and the idle floor fell to 0.04 to
0.13 ps (the CI run of 08d9a96). The bench prints only the clk periods, so how
the rise divides between the amplifier and the drawn squarer, whose delays at
tt grew from 0.12 and 0.29 ns to 0.56 and 0.92 ns (the model bench's fit),
was not run down.

Slow supply step
----------------

``benches/edge_step.sp`` runs the whole oscillator with the real disk (Q
130,000) preset near its operating current, steps vdd up by 50 mV and back
with 20 ns ramps (or vss, with vdd riding on it and the pads and the disk's
package on the quiet ground, at ``--at ground=1``), and
``benches/edge_delay.py`` prints the shift of the clk edge and of the DM zero
crossing (outp less outn) against the disk current per mV of step. The DM
figure is the amplifier's share, and the squarer's is the difference. Each
window is 12 periods after 8 of settling, and the window during the step is
compared with the mean of the two around it, so that a linear drift of the
disk's amplitude cancels. A run takes 2.5 to 5 minutes. The first runs of the
bench stepped vdd and then vss without stepping back, and read −0.01 and
−0.06 ps/mV for a vss step at tt and ss_cold, which was that drift. With the
steps returning, every vss step below reads under 0.01 ps/mV, because the
amplifier, its supply and the squarer ride on vss together.

Where the shift comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~

With the amplifier, its CMFB and its bias on a quiet vdd_amp of their own,
referred to vss (a copy of the upper level with a source in place of
amp_supply), the DM share for a vdd step fell from −0.52 to −0.002 ps/mV at
tt and from −1.04 to −0.001 ps/mV at ss_cold. At the operating amplitude the
outputs clip, and the tops of the swing are where the loads enter triode, a
level that follows vdd_amp (see the design note on DM edges and output
clipping). With the preset lowered to 30 µA at tt, which keeps the tops off
the rail, the DM share was −0.11 ps/mV.

The old squarer's 0.93 ns of delay was nearly all current-limited slewing, so
it went as one over its bias current, and at ss_cold that current moves with
vdd: bias_filter's pfet feed line sits 0.147 V above vss there with its nfet
in triode, so vbn_sq rises by 1.7 mV at once and by 3.2 mV over 300 ns for a
50 mV step (see the design note on the squarer and a slow supply step).

Attempts
~~~~~~~~

Each row is ``signoff sim signoff/devglass.toml edge_step`` at the five
corners on the extracted core, clk shift for a vdd step in ps/mV, with the DM
share in brackets where it was printed.

.. list-table::
   :header-rows: 1

   * - Circuit, preset
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Before, 70 µA
     - −0.43 (−0.51)
     - −1.62 (−1.00)
     - −0.88 (−0.79)
     - −0.22 (−0.20)
     - −0.14 (−0.20)
   * - 1: limiter of 16 µm, old squarer, 70 µA
     - 0.004 (−0.044)
     - −0.684 (−0.147)
     - −0.212 (−0.143)
     - −0.019 (−0.026)
     - 0.023 (−0.034)
   * - 2: rebuilt squarer, no limiter, 70 µA
     - −0.559 (−0.504)
     - −1.227 (−0.998)
     - −0.876 (−0.791)
     - −0.250 (−0.190)
     - −0.201 (−0.196)
   * - 1 and 2, 70 µA
     - −0.053 (−0.045)
     - −0.294 (−0.147)
     - −0.190 (−0.143)
     - −0.052 (−0.026)
     - −0.022 (−0.034)
   * - 3: limiter of 32 µm with 2, 70 µA
     -
     - −0.234 (−0.098)
     - −0.133 (−0.094)
     -
     -
   * - 1 and 2, 40 µA
     -
     - −0.501 (−0.344)
     -
     -
     -
   * - 3 with 2, 40 µA, the CI run of aee6958
     - −0.061 (−0.061)
     - −0.407 (−0.263)
     - −0.229 (−0.199)
     - −0.058 (−0.033)
     - −0.023 (−0.043)
   * - The same, vss step
     - 0.00004
     - −0.0008
     - −0.0002
     - −0.00002
     - 0.00006
   * - The extracted macro, 40 µA, the CI run of 08d9a96
     - −0.079 (−0.067)
     - −0.511 (−0.248)
     - −0.242 (−0.192)
     - −0.092 (−0.040)
     - −0.011 (−0.048)
   * - The same, vss step
     - 0.0002
     - −0.00006
     - 0.0010
     - −0.00002
     - 0.0001

On the extracted macro the DM share is within 0.02 ps/mV of the estimated
routes' at every corner, but the squarer's share (the clk shift less the DM
share) at ss_cold grew from −0.14 to −0.26 ps/mV. The drawn squarer is also
slower: the model bench's fit at tt puts its delays at 0.56 ns rising and
0.92 ns falling, against 0.12 and 0.29 ns on its schematic with wire
estimates. Which of its
drawn nodes carries the added shift was not run down.

The limiter takes the amplifier's excess current near 0.9 V of DM swing, a
level set by nfet thresholds to the common mode, and at rest it carries
nothing. It also lowers the operating current from 54 to 77 µA to 34 to 44 µA
(osc's duty run and the model bench), so the bench's preset moved from 70 to
40 µA. At 70 µA the limiter was overdriven and the tops sat lower than at the
operating amplitude, which made the first three rows read better than the
circuit does. At 40 µA, near the operating current, the 32 µm limiter reads
−0.405 ps/mV at ss_cold against −0.501 for the 16 µm one. Its cost shows at
the 20 µA preset of the drift rows: osc at ss_hot read +0.938 % with no
limiter, +0.836 % with the 16 µm one and +0.787 % with the 32 µm one (an
implied loop gain of 2.09 against 2.28 in AC). The AC rows moved by under
0.01 in loop gain and about 1° of DM phase margin.

On the schematic core at ss_cold and 70 µA, bias_filter's five pfet feeds at
four times their width (the same ratios, a lower Vsg, so the feed nfet leaves
triode) read −0.273 ps/mV against −0.299 with the feeds as drawn: the
squarer's share fell from −0.142 to −0.102, but the DM share rose from −0.157
to −0.170. It was not kept, since it would redraw a drawn block for
0.03 ps/mV.

The vdd row therefore stays open at ss_cold and ss_hot. There the loads'
Vdsat of about 0.3 V leaves less clean upswing above the common mode than the
swing at the 20 µA preset, so a limiter that keeps the drift rows positive at
the fast corners, where nfet thresholds are lowest, still lets the tops into
triode at the slow ones. Only a vdd_amp that holds still against vss removes
the rest, and at 1.62 V vdd_amp must stay 0.45 V above the common mode of
every supply-rejection seed (0.56 V at the worst seed today), which leaves
about 0.1 V for a pass device and its control.

The squarer's own rows
~~~~~~~~~~~~~~~~~~~~~~

The rebuilt squarer carries the zero crossing through two pfet pairs with
resistor loads to vss and a converter held about its mirror diode by a
resistor, and its delay fell from 0.87 to 0.98 ns to 0.26 to 0.52 ns. The
squarer alone (``signoff sim signoff/devglass.toml squarer_step``, 11 s a run)
reads −0.015 ps/mV at tt and −0.054 at ss_cold with a steady bias, and its
amp_track, cm_track and bias_track parameters set how its drive and bias
follow the supply. The rows that the squarer bears on, before and after the
rebuild, each at tt, ss_cold, ss_hot, ff_cold and ff_hot, with the old
amplifier (``signoff sim`` of each bench at the five corners, testmode at tt
and ss_cold):

.. list-table::
   :header-rows: 1

   * - Figure
     - Old squarer
     - Rebuilt squarer
   * - Squarer duty, 0.1 V, 0.55 V CM, 61 MHz
     - 48.75, 51.54, 49.01, 48.73, 46.01 %
     - 49.77, 50.37, 49.79, 49.66, 51.43 %
   * - Squarer duty, 0.8 V, 0.9 V CM, 61 MHz
     - 50.30, 52.18, 50.65, 50.13, 48.59 %
     - 50.90, 51.38, 51.43, 50.51, 50.91 %
   * - Squarer duty, 0.1 V, 50.3 MHz
     - 49.03, 51.35, 49.23, 49.01, 46.46 %
     - 49.49, 50.06, 49.34, 49.51, 51.14 %
   * - Squarer duty after en rises
     - 50.26, 52.11, 50.55, 50.12, 48.58 %
     - 50.90, 51.38, 51.43, 50.51, 50.91 %
   * - Capacitance the squarer adds to an output
     - 8.12, 8.81, 8.75, 7.72, 8.71 fF
     - 10.37, 10.56, 10.92, 10.14, 10.65 fF
   * - clk swing with no input
     - 0 mV at every corner
     - 0 mV at every corner
   * - clk level with no input
     - 18.8, 19.6, 22.1, 15.2 mV from vdd, 15.6 mV
     - 181, 150, 256, 142, 386 mV
   * - Standby current
     - 0.003, 0.000, 0.010, 0.001, 0.53 µA
     - 0.028, 0.000, 0.092, 0.002, 3.97 µA
   * - Highest clk voltage with en low
     - under 0.1 µV
     - 0.006 mV, 0.000, 0.027 mV, 0.000, 0.81 mV
   * - Whole-circuit duty (osc)
     - 52.7 % worst, at ss_cold (CI run of 1b2d096)
     - 51.24, 51.78, 51.67, 50.89, 50.76 %
   * - clk period spread under bounce
     - 4.4 to 7.6 ps (CI run of 1b2d096)
     - 5.86, 4.91, 4.59, 5.17, 5.61 ps
   * - Same with the logic idle
     - 0.14 to 1.15 ps (CI run of 1b2d096)
     - 0.23, 0.25, 0.19, 0.16, 0.19 ps
   * - TEST count error, tt and ss_cold
     - 0.52 counts (CI run of 1b2d096)
     - 0.52, 0.52 counts
   * - Power at tt
     - 2.99 mW (CI run of 1b2d096)
     - 3.34 mW

With no input the rebuilt squarer rests at its low level, which sits above vss
because M7's line current stays on against the output nfet (see the design note
on the squarer's resting level). The runs took, one at a time: squarer_duty,
squarer_input, squarer_idle, squarer_enable and standby 529 s before and 595 s
after, bounce with its idle runs 2,683 s, osc 1,560 s, testmode 401 s and power
48 s after (the CI run of 1b2d096 took 2,895, 1,575, 1,075 for five corners and
347 s).

Linear edge at ff_cold
----------------------

``signoff sim signoff/devglass.toml osc --corner ff_cold --at
ipre=10u,15u,20u,25u,30u`` on the extracted core, with the rebuilt squarer and
the longer Rf. The implied loop gain is 1 + drift × 2Lx/(Rx t), with
2Lx/(Rx t) = 137.9 for 300 cycles. The model column is the model bench's own
drift run (300 cycles from the same preset, Q = 130,000) on the parameters that
``signoff sim`` of the model bench characterised at ff_cold.

.. list-table::
   :header-rows: 1

   * - Preset (µA)
     - Drift (%)
     - Implied loop gain
     - Lowest output (V)
     - Model drift (%)
     - Model implied gain
   * - 10
     - +0.540
     - 1.745
     - 0.74
     - +0.536
     - 1.740
   * - 15
     - +0.539
     - 1.744
     - 0.66
     - +0.535
     - 1.738
   * - 20
     - +0.537
     - 1.741
     - 0.58
     - +0.534
     - 1.736
   * - 25
     - +0.534
     - 1.737
     - 0.51
     - +0.530
     - 1.730
   * - 30
     - +0.529
     - 1.730
     - 0.43
     - +0.525
     - 1.724

The loop gain in AC is 1.74 at ff_cold (loopgain, extracted core), so the
20 µA preset of osc now reads the small-signal gain within 0.1 %. The gain
falls softly above 20 µA, by 0.6 % at 30 µA, and the model follows the
transistors within 0.4 % of gain at every preset. The model itself falls to
1.66 at 40 µA. Its oscillator settles at 79.1 µA with Q at 100, and the
transistors' at 77.5 µA (model bench at ff_cold).

On the first circuit (before the squarer was rebuilt and Rf lengthened) the
same sweep gave 1.68 up to 15 µA and then an abrupt and non-monotonic drop to
1.36 at 20 µA and 1.54 at 25 µA. That drop was not traced to a device, and
it does not appear on the present circuit.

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

The whole macro
---------------

devglass is drawn as one macro, 272.7 µm by 273.0 µm (0.0744 mm², against a
budget of 0.075 mm²), pictured in ``doc/macro_layout.png`` (``python3
doc/plot_layout.py`` after ``make layout``). The bias filter's MIM array fills
the top. amp_supply's decap and metal resistor sit under its lower, vss plate.
A strip along the bottom holds the test mux, tia_core with feedback, cmfb and
the limiter in a substrate tap ring on vss, and the squarer at the far end.
The disk's pins are on the bottom edge, inp and inn at x = 47 to 48 µm and outp
and outn at 117 to 118 µm, and iref, en, vlevel, test, test_pad and clk are on
the top edge. vdd and vss are metal3 straps across the macro under the MIM
array, which the LEF (``lef write``, checked by signoff's lef check) marks as
power and ground. ``layout/devglass_amp.tcl`` places the amplifier's six leaves
and ``layout/devglass.tcl`` adds the mux and the squarer, each route at explicit
coordinates.

``signoff extract signoff/core.toml`` writes the flat netlists below
(capacitance only), here from the layouts of 08d9a96, whose clean-clone CI
run printed the same areas in its core configuration. The couplings that add
to the disk's 8 fF of feedthrough, and those from clk to the inputs:

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (µm²)
     - All wiring (fF)
     - outp to inp (fF)
     - outn to inn (fF)
   * - tia_core
     - 1,291
     - 300
     - 0.175
     - 0.146
   * - feedback
     - 387
     - 27
     - 0.009
     - 0.004
   * - cmfb
     - 3,425
     - 385
     -
     -
   * - bias_filter
     - 51,398
     - 5,203
     -
     -
   * - amp_supply
     - 9,344
     - 419
     -
     -
   * - limiter
     - 154
     - 25
     -
     -
   * - squarer
     - 4,214
     - 620
     -
     -
   * - test_mux
     - 3,700
     - 309
     -
     -
   * - devglass (the macro)
     - 74,436
     - 7,911
     - 0.190
     - 0.150

outp to inp and outn to inn are each under 1 fF and 0.040 fF apart, within the
0.1 fF budget. The first drawing read 0.266 fF from outp to inp, because the
outp run passed over feedback's inp side (see the design note on the output
balance). The extraction holds no capacitance from clk to inp or inn: clk
leaves the squarer's right edge and runs up the macro's right edge, 215 µm
from the inputs, and the nearest coupling of clk to the loop is 0.003 fF to
outn inside the squarer. ``clk_quiet`` kicks the inputs with no disk and TEST
off and reads the first clk edge 1.2 to 1.5 ns after the kick and the last
66 to 82 ns after the kick's second half, then no swing, at every corner (the
CI run of 08d9a96).

Which netlist each bench simulates, read from the ``cells.spice`` of each run:
the whole-circuit benches (osc, bounce, edge_step, loopgain, spurious, psrr,
noise, power, standby, startup, testmode, testmode_dc, bias_lines, clk_quiet
and the model) take devglass, or devglass_amp for startup, testmode_dc and the
model's bias run, as one flat extraction ("extracted by the project"). The
block benches that instantiate a leaf alone, squarer_duty, squarer_enable,
squarer_idle, squarer_input, squarer_offset, squarer_step, test_mux_ac,
test_mux_tone and the core configuration's rows, take that leaf's own
extraction ("extracted by Magic"). The kit's clock buffers are extracted from
the kit's layout.

The stability deck opens the loops at vcmfb and at the pair's gates, which a
flat extraction cannot. It wires the leaves' own extractions and adds
``build/routes.spice``, the subcircuit that ``benches/route_caps.py`` writes
from the macro's extraction: for each net between leaves, its capacitance in
the macro less that of the leaf ports on it, and the couplings between the
inputs and outputs less those inside the leaves. From the macro's extraction it holds 10.4 and 11.2 fF to vss on inp and inn, 28.4 and 27.8 fF on outp and outn, 209 fF on vdd_amp, and at most 0.077 fF between an input and an output (outn to inp). The
tia_core block bench in the core configuration wires the same routes.

The benches simulate the macro's extraction with each transistor's parallel
fingers merged (``benches/merge_fingers.py``, run by ``make extraction``).
Magic lists every finger as a device of its own, 534 in the macro, and osc took
586 s at tt on them against about 310 s a corner on the leaves' extractions
before. Merged, the macro is 109 transistors and osc ran in about a minute.
The design note on the macro's fingers has the timings and the figures with
and without merging, which agree within 0.1 % at tt.

Time of the whole-circuit benches
---------------------------------

The whole-circuit benches simulate the extracted core, about 570 MOS
instances with one for each drawn finger (298 in tia_core), and their steps are
set by each bench's maximum step. In a 200 ns cut of the bounce deck at tt,
ngspice spent two thirds of its time loading the devices (3,209 equations,
2.9 Newton iterations a step). The runs below were made on 2026-12-23 at tt,
with two to six other runs on the machine at the same time, so their times
compare only within a row, except the model bench's first figure, which comes
from the CI run of c6c3a88 with eight runs at a time. The sections above ran
the decks as they were before the changes below (startup with the disk's
motional branch, bounce with 20 periods of settling, osc's duty run from 50 µA
over 5 µs, testmode at 50 ps).

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
     - Figures
   * - osc deck of c6c3a88, default solver against KLU (``signoff sim``, two
       side by side)
     - 410 s
     - 340 s
     - drift 0.78941 % both, duty 50.702 against 50.697 %
   * - bounce deck, 200 ns cut, default solver against KLU (ngspice alone,
       two side by side)
     - 64.7 s
     - 49.6 s
     - the same 10,076 points
   * - osc with KLU and the duty run from 60 µA over 3 µs in place of 50 µA
       over 5 µs
     - 410 s
     - 273 s
     - drift 0.789413 %, duty 50.701 %, op 67.59 µA, settled to 0.018 %
   * - model bench, decks and model runs one after another against four at
       a time with the describing function in three decks
     - 166 s
     - 66 s
     - the same limit lines in the parameter file; op error 4.306 against
       4.308 %

startup with KLU gave 34.823 µs and boost gates of 9.3 and 2.5 mV, as the CI
run of c6c3a88 did to the digits printed, and power 2.986 mW. testmode with KLU
and a maximum step of 100 ps (T/200 of the tone, as osc uses for the disk) in
place of 50 ps counted 81 edges at tt, as before, in 175 s.

The first clean-clone CI run with these changes (commit d4ab2c9) took 27 min
42 s: 1,459 s for the spec check and 147 s for the faults, against 1,442 s
and 344 s for c6c3a88. The model fault had gained 197 s, but the spec check
had not gained at all. Its runs took 10,552 run-seconds: bounce 3,979 (ten
runs of 406 to 455 s, which started 12 minutes in, after the benches of the
specification's rows, so two of them ran after the other eight), osc 1,845,
startup 1,771 and testmode 1,242. Two more changes followed:

- startup without the disk's motional branch, its feedthrough kept. The
  branch is open at DC and its oscillation grows with a time constant of
  0.49 to 0.91 ms (the model bench's corners), so over the 150 µs run it only
  rings at the supply ramp's kick, but that ringing held the step near 3 ns.
  Without it: 34.970 µs at tt and 44.995 µs at ss_hot, against 34.823 and
  44.900 µs with it, boost gates within 0.004 mV, and 11 s a run in place of
  170 s.
- bounce with five periods of settling in place of twenty, 1.1 µs in all:
  5.4 and 7.7 ps at tt and ff_cold with the logic switching, 1.0 and 1.1 ps
  idle, against 5.3 and 7.7 ps and 1.0 ps in the CI run of d4ab2c9, in 279 s
  a pair of runs at tt. This one was not kept: the clean-clone CI run of
  79704a7 failed the floor row at ss_hot with 2.01 ps (1.59 ps at ss_cold).
  A run of the idle bench at ss_hot printing each period from the first
  (``--at logic_level=0``, 78 periods) showed the period still lengthening
  by 11 ps over the first 13 periods, then steady within 0.1 ps, so bounce
  keeps its 20 periods of settling.

The CI run of 79704a7 took 30 min 31 s, with the spec check at 1,565 s and
the faults at 211 s. The machine ran slower than in the run of d4ab2c9: the
same 200 ns cut of bounce took 57.9 s alone, against 49.6 s with two other
runs beside it earlier that day, and osc took 469 to 529 s a corner against
365 to 372 s. The work had fallen by startup's 1,700 run-seconds and a fifth
of bounce's, but the ten bounce runs again started 12 minutes in, and the
two that found no free core ran for six minutes after the other eight.

With bounce back at 20 periods of settling, the clean-clone CI run of
3a53ac2 passed in 29 min 57 s: 1,500 s of spec check and 216 s of faults in
devglass.toml, with osc at 472 to 501 s a corner, so the machine was still
at the slower pace. Its figures equal those of the CI run of c6c3a88 within
the digits that the datasheet shows, except startup (44.995 against
44.898 µs at ss_hot) and the duty run's settling (0.077 % at ff_cold against
0.013 % at ss_cold). The end of the spec check is still two bounce runs
alone for about six minutes; the ten bounce runs start after the benches of
the specification's rows, and there are eight cores.

Two more changes came with the full-precision period spread. bounce settles
for 12 periods in place of 20, 1.22 µs in all: with the logic idle, runs at
tt and ss_cold read the same spread from period 12, 15 and 20 (0.698 and
1.149 ps), and ss_hot read 0.136, 0.089 and 0.080 ps (``signoff sim
signoff/devglass.toml bounce --corner tt``, then ss_cold and ss_hot, at
``--at logic_level=0``, on a copy that printed all three). And ``make
signoff`` runs core.toml beside devglass.toml. The clean-clone CI run of
1b2d096 passed in 21 min 44 s: 1,085 s of spec check and 184 s of faults in
devglass.toml, core.toml in about a minute beside it. The machine was much
faster than in the run of 3a53ac2 (osc 301 to 328 s a corner against 472 to
501 s), so most of the gain is its pace. In that run the spec check's
transistor runs (the model bench aside) took 6,665 run-seconds: bounce 2,895
(ten runs of 262 to 321 s, the first starting at 472 s and the last two at
793 and 799 s), osc 1,575, testmode 1,075 and power 347. The spec check
ended at 1,085 s with the last two bounce runs.

The edge step bench added ten runs of 136 to 170 s (1,598 run-seconds) and the
squarer offset bench 60 runs of about 10 s (620 run-seconds). Counted before
they were added, on ``signoff sim`` runs beside other work, they came to about
1,600 and 480 run-seconds. The clean-clone CI run of 35a3e7d took 24 min 42 s:
1,312 s of spec check and 134 s of faults in devglass.toml, with bounce at
3,188, osc 1,554 and testmode 1,075 run-seconds. The clean-clone CI run of
aee6958, with the same benches, took 23 min 47 s: 1,235 s of spec check and
156 s of faults, and ended in SIGNOFF OPEN for devglass (the edge_vdd row on
the pending list) and SIGNOFF PASS for core.

With the whole macro drawn, the whole-circuit benches simulate its merged
extraction (109 transistors) in place of about 570 finger instances. The
clean-clone CI run of 08d9a96 took 20 min 50 s: 991 s of spec check and 187 s
of faults. Its transistor runs came to about 6,600 run-seconds, read as the
time from each run's deck to the end of its log: squarer_offset 1,623 (60 runs
on the squarer's own extraction, whose fingers are not merged), bounce 1,340,
squarer_duty 1,197, osc 704, edge_step 444 and testmode 379. Its faults check
failed on vbp_filter_to_vss, whose build step remade the bias filter's layout
but not the macro's extraction, so every run of the fault stopped on a netlist
that no longer matched the layout; the fault now builds with ``make
extraction``. The clean-clone CI run of 7ba9fdb took 17 min 46 s: 842 s of
spec check and 171 s of faults, every fault caught, with the same figures as
the run of 08d9a96 in every row and seed.

Tried and not kept:

- ``.options bypass=1`` with KLU, which skips devices whose terminals have not
  moved: the 200 ns cut of bounce took 34.0 s, osc 253 s and testmode 156 s,
  but the bounce floor with the logic idle rose from 1.0 to 5.1 ps at tt, over
  the floor row's 2 ps.
- bounce at a 40 ps maximum step: the floor rose to 6.0 ps at tt.
- Wider fingers. On a copy of osc's extracted netlist with every two or three
  parallel fingers of tia_core merged into one of twice or three times the
  width (126 instances in place of 298), osc took 221 s in place of 397 s.
  The tail and the loads are unit fingers of the stacked bias diodes, so wider
  fingers would fall in another of the kit's width bins and move the mirror
  ratios (see the design note on the tail in triode from mismatched mirror
  fingers). The hand-merged netlist also moved the operating current from
  67.6 to 69.1 µA.
