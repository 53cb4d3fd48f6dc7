devglass datasheet
==================

devglass is the sustaining amplifier of a 61 MHz wine-glass disk MEMS
reference oscillator, hard IP on SKY130 for the radio chip of an autonomous
sensor node. It holds the disk in a series-resonant loop, squares the carrier
into the chip's reference clock, and carries the count logic that the
production tester reads before and after the MEMS die is bonded. It runs from
the chip's 1.62 to 1.98 V logic supply, which it shares with the logic, over
-40 to 85 C.

The amplifier is a single-stage fully differential transresistance amplifier
(an nfet_01v8_lvt pair with pfet loads) in shunt-shunt feedback through
res_high_po resistors, with about 2 Rf of DM transresistance. The disk's drive
electrodes sit on outp and outn and its sense electrodes on inp and inn, so both
inputs are virtual grounds, and the output is taken from the opposite side for
zero phase. A CMFB on res_high_po dividers holds the output common mode. Every
mirror gate line is bypassed by MIM capacitance to the rail that its mirror
references, so above the gm/C pole of each line the currents ignore supply
ripple. The squarer carries the zero crossing through resistor-loaded pairs,
so its timing does not follow its bias current, and it runs from a local
supply filtered through 200 Ω and 5.4 pF. The amplifier, its CMFB and its
bias run from a local supply too, fed through 20 Ω with about 48 pF of gate
decap, so that the logic's ringing on the shared rail stays out of the clipped
outputs and the clock edges. A limiter of two nfet diodes across the outputs
takes the excess current near ±0.9 V of DM swing, so the tops of the clipped
outputs stay lower on the loads. A slow 50 mV step of vdd then moves the clock
edges by at most 0.092 ps/mV at tt and the fast corners, and by 0.51 ps/mV at
ss_cold, where the loads' headroom at 1.62 V leaves no room to do better (own
rows, below). There is no trim.

::

              +-------------- disk (bench model) ---------------+
              | Rx-Lx-Cx driven by v(outp,outn) - v(inp,inn)    |
              | C3 8 fF outp-inp and outn-inn, 0.3 pF pad a port|
              +------+-------------------------------+----------+
                 inp, inn                        outp, outn
   test_pad --[test_mux]--+--[feedback: Rf || shunt]--+------> [squarer] --> clk --> [count logic] --> scan_out
                          +--------[tia_core]---------+--[cmfb], [limiter]          clk_ref, start, win_short
   iref, en --> [bias_filter: stacked diodes, 40 pF to own rail] --> vbn, vbp, vbn_sq
   vdd --[amp_supply: 20 ohm, 48 pF]--> vdd_amp of tia_core, cmfb, bias_filter

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Pin
     - Type
     - Function
   * - vdd
     - supply
     - 1.62 to 1.98 V, shared with the chip's logic
   * - vss
     - ground
     - ground and the only substrate net
   * - iref
     - input
     - 10 µA bias reference current into the pin
   * - en
     - input
     - high enables the bias, the amplifier and the squarer; low is standby
   * - test
     - input
     - high connects test_pad to inp through 20 kΩ and 2 pF (TEST mode)
   * - test_pad
     - analog
     - tester tone in TEST mode; leave it at the tester's 50 Ω otherwise
   * - vlevel
     - analog
     - gates of the level shunts across Rf; hold at vss (the amplitude
       control that will drive it is not part of this release)
   * - inp, inn
     - analog
     - disk sense electrodes
   * - outp, outn
     - analog
     - disk drive electrodes
   * - clk
     - output
     - reference clock, CMOS, sized for one clkbuf_4 and its wire
   * - clk_ref
     - input
     - tester's 10 MHz reference for the count
   * - rst_n
     - input
     - count logic reset, asserted low asynchronously, released through a
       synchroniser in each clock domain
   * - start
     - input
     - starts a count, sampled on clk_ref
   * - win_short
     - input
     - high: 16-cycle window, low: 1024-cycle window of clk_ref
   * - scan_out
     - output
     - 16-bit count, MSB first
   * - done
     - output
     - high after bit 0 of the count, until the next start

Operation
---------

With en high the bias lines charge, boosted until they near their level, and
the bias and the output common mode settle within 45 µs of the supply ramp at
every corner. The oscillator then grows from the disk's thermal motion with
the time constant τ = −2Lx/(Re Zamp + Rx), about 0.6 ms at tt, so the clock
reaches 90 % of its amplitude after 6.8 to 12.9 ms (model, below). At the operating
amplitude the limiter holds the DM swing near ±0.9 V, the motional current
settles at 33 to 41 µA, and the squarer's clock has a duty cycle within 51.4
to 53.0 % at every corner.

With en low the IP draws at most 3.93 µA beside the reference's own current
(ff_hot, mostly the squarer's lvt devices), and clk stays at vss. With en high
and no input the squarer rests with clk at its low level, 0.13 to 0.40 V above
vss, because its output stage keeps a line current on against the output nfet.

In TEST mode (test high, before bonding) the tester drives a tone into inp
through the test mux, and the amplifier and squarer turn it into clk. With
TEST off the mux leaves inp and inn balanced within 0.001 fF.

The count logic counts clk edges over a window of 16 or 1024 clk_ref cycles
and shifts the count out on scan_out. A dead oscillator reads 0.

Specification
-------------

Each figure is the worst over the five corners of the specification (and over
the 20 mismatch seeds where the row has them), from ``.ci/run`` on a clean
clone of commit 08d9a96 on 2026-12-24, the first with the whole macro drawn.
Its sign-off failed on one planted fault, whose build step did not yet remake
the macro's extraction; that changes no figure below. "Extracted macro" means
that the bench simulates one flat extraction of the drawn macro (capacitance
only), with each transistor's parallel fingers merged; "extracted amplifier"
the same for devglass_amp, the macro without the squarer and the test mux.
"Extracted leaves and routes" is the stability deck, which opens loops inside
the amplifier and so wires the leaves' own extractions with the routes'
capacitance taken from the macro's extraction (runs document, section "The
whole macro").

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 18

   * - Row
     - Limit
     - Figure
     - Worst at
     - Source
   * - Loop gain at resonance, magnitude times cosine of phase
     - at least 1.3
     - 1.698
     - ff_cold
     - extracted macro
   * - Loop gain with the motional branch removed, at every zero-phase crossing
     - at most −6 dB
     - −17.6 dB
     - ss_cold
     - extracted macro
   * - CMFB loop phase margin
     - at least 55°
     - 95.1°
     - ff_cold
     - extracted leaves and routes
   * - Phase margin of the amplifier's own shunt-shunt loop
     - at least 45°
     - 71.7°
     - ss_hot
     - extracted leaves and routes
   * - Supply-to-differential-output attenuation at 1 MHz, worst of 20 seeds at tt, ss_cold and ss_hot
     - at least 40 dB
     - 78.1 dB
     - ss_hot, seed 10
     - extracted macro
   * - The same, stretch
     - at least 52 dB
     - 78.1 dB, met
     - ss_hot, seed 10
     - extracted macro
   * - Input-referred noise current at 61 MHz (.noise estimate)
     - at most 2.5 pA/√Hz
     - 0.670 pA/√Hz
     - tt (specified there)
     - extracted macro
   * - Envelope drift over 300 cycles from the 20 µA preset, typical
     - at least 0 %
     - +0.728 %
     - tt
     - extracted macro
   * - The same, every corner
     - at least 0 %
     - +0.509 %
     - ff_hot
     - extracted macro
   * - Clock duty cycle, whole circuit
     - 45 to 55 %
     - 51.35 to 52.97 %
     - ss_cold (52.97)
     - extracted macro
   * - Count in TEST mode, 16-cycle window, whole circuit with its logic
     - at most 1 count
     - 0.52
     - every corner
     - extracted macro
   * - Power with TEST off, oscillating, 1.8 V and 27 °C
     - at most 6 mW
     - 3.39 mW
     - ff
     - extracted macro
   * - Bias and output CM settled to 1 % after the supply ramp
     - at most 100 µs
     - 44.9 µs
     - ss_hot
     - extracted amplifier (devglass_amp)
   * - Model transresistance at 61 MHz against the transistors
     - at most 10 %
     - 0.04 %
     - every corner
     - model, parameters from the extracted macro
   * - Count on the model, 1024-cycle window, disk bonded
     - at most 1 count
     - 0.4
     - every corner
     - model
   * - Leeson phase-noise floor, stretch (an estimate)
     - at most −130 dBc/Hz
     - −153.6 dBc/Hz, met
     - ff_hot
     - model, noise from the extracted macro
   * - Self-checking logic bench and reset test in Icarus
     - 0 failures
     - 0
     - no corner
     - RTL around the model
   * - Worst setup slack after routing, slow and fast corners, 5 % derate
     - at least 0 ns
     - 8.626 ns
     - slow and fast
     - routed count logic
   * - Worst hold slack after routing, the same
     - at least 0 ns
     - 0.106 ns
     - slow and fast
     - routed count logic
   * - Routing DRC and antenna violations
     - 0
     - 0
     - the routed layout
     - routed count logic

Rows of our own
---------------

Rows that the specification does not name but the design needs, from the
same run: the whole-circuit rows on the extracted macro, the squarer's and
the test mux's on their own extractions. All are met but the clk edge shift for a
slow vdd step, which is met at tt and the fast corners and open at ss_cold
and ss_hot (``signoff/pending``). The vbp ripple row reads
against vdd_amp, the rail that the vbp mirror sits on since amp_supply was
added. The leaves' own rows (``signoff/core.toml``: each block alone)
are met as well, in the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Row
     - Limit
     - Figure
     - Worst at
   * - clk edge shift against the disk current, slow 50 mV step of vdd
     - ±0.2 ps/mV
     - −0.511 ps/mV, not met (−0.079 at tt, −0.092 at ff_cold, −0.011 at ff_hot)
     - ss_cold (and ss_hot, −0.242)
   * - The same for a step of vss, vdd riding on it
     - ±0.2 ps/mV
     - +0.0010 ps/mV
     - ss_hot
   * - clk period spread, peak-to-peak, with the logic bouncing the shared supply
     - at most 10 ps
     - 7.54 ps (4.28 to 7.54)
     - ff_cold
   * - The same bench's spread with the logic idle, the measurement's floor
     - at most 2 ps
     - 0.13 ps (0.04 to 0.13)
     - ss_hot
   * - vbn boost follower gate after start-up
     - at most 0.1 V
     - 10.5 mV
     - ss_hot
   * - vbp boost pull-down gate after start-up
     - at most 0.1 V
     - 3.8 mV
     - ss_hot
   * - Model's operating motional current against the transistors', Q 100 in both
     - at most 15 %
     - 9.0 %
     - ss_hot
   * - Model's small-signal loop gain against the transistors' broken loop
     - at most 2 %
     - 0.002 %
     - ss_hot
   * - Count on the model in TEST mode, 1024-cycle window, before bonding
     - at most 1 count
     - 0.28
     - every corner
   * - vdd_amp, the loads' rail, less the output CM, each psrr seed
     - at least 0.45 V
     - 0.574 V
     - ss_cold, seed 13
   * - Tail drain voltage, each psrr seed
     - at least 0.12 V
     - 0.196 V
     - ss_hot, seed 2
   * - DM transresistance at 61 MHz, each psrr seed
     - at least 30 kΩ
     - 37.3 kΩ
     - tt, seed 7
   * - Amplitude change between two windows at the end of the duty run
     - ±1 %
     - −0.078 %
     - ff_hot
   * - DM output shift from TEST off to TEST on, no tone
     - ±20 mV
     - 0.019 mV
     - ff_hot
   * - Supply current change of the amplifier and mux, TEST off to on
     - ±5 %
     - 0.004 %
     - ff_hot
   * - Supply current with en low, the reference's own aside
     - at most 5 µA
     - 3.93 µA
     - ff_hot
   * - Highest clk voltage with en low
     - at most 0.1 V
     - 0.68 mV
     - ff_hot
   * - First clk edge after a DM kick into the inputs, no disk, TEST off
     - at most 20 ns
     - 1.52 ns
     - ss_hot
   * - Last clk edge after the kick, from the end of its second half
     - at most 300 ns
     - 82.5 ns
     - ss_cold
   * - clk swing from 0.8 to 1.1 µs after the kick
     - at most 0.1 V
     - 0.0001 mV
     - ss_hot
   * - Squarer duty, 0.1 V peak, 0.55 V CM, 61 MHz
     - 45 to 55 %
     - 52.62 %
     - ff_hot
   * - Squarer duty, 0.8 V peak, 0.9 V CM, 61 MHz
     - 45 to 55 %
     - 52.69 %
     - ss_cold
   * - Squarer duty, 0.1 V peak, 50.3 MHz
     - 45 to 55 %
     - 52.17 %
     - ff_hot
   * - Squarer duty after en rises
     - 45 to 55 %
     - 52.69 %
     - ss_cold
   * - Squarer input-referred offset, each of 20 seeds at tt, ss_cold and ss_hot
     - ±90 mV
     - −83.9 mV (−83.9 to +62.5)
     - tt, seed 20
   * - Capacitance the squarer adds to an output
     - at most 15 fF
     - 14.86 fF
     - ff_hot
   * - clk swing with no squarer input
     - at most 10 mV
     - 0 mV
     - every corner
   * - inp less inn capacitance, TEST off
     - ±1 fF
     - +0.0003 fF
     - ff_cold
   * - Transmission gate on-resistance, inp at 0.9 V
     - at most 3 kΩ
     - 2.36 kΩ
     - ss_cold
   * - Tone current into inp under TEST, 0.4 V at 50.3 MHz
     - at least 14 µA
     - 15.6 µA
     - ss_hot
   * - Tone current into inp with TEST off
     - at most 0.1 µA
     - 0.037 µA
     - ss_hot
   * - DC current into inp under TEST, no tone
     - ±100 pA
     - −4.3 pA
     - ff_hot
   * - vbn ripple against vss at 1 MHz, per volt on vdd
     - at most −50 dB
     - −53.8 dB
     - ff_hot
   * - vbp ripple against vdd_amp at 1 MHz, per volt on vdd
     - at most −50 dB
     - −52.2 dB
     - ff_cold

Area and power
--------------

The macro is 272.7 µm by 273.0 µm, 0.0744 mm² (``signoff run
signoff/core.toml``, lvs check): bias_filter 51,398 µm², of which about
41,400 µm² is MIM, with amp_supply's 9,344 µm² under its vss plate, the squarer
4,214 µm², the test mux 3,700 µm², cmfb 3,425 µm², tia_core 1,291 µm²,
feedback 387 µm² and the limiter 154 µm², and the routes between them. The LEF
abstract is ``build/layout/devglass.lef``. The disk's four pins are on the
bottom edge (inp and inn at x = 47 to 48 µm, outp and outn at 117 to
118 µm, from the macro's lower-left corner at (−8.56, −80.15) µm), the control,
test and clock pins on the top edge, and vdd and vss are metal3 straps across
the macro that the LEF marks as power and ground. The count logic through the OpenROAD flow (sky130hd) has 3,166 µm² of
standard cells on a die of 7,272 µm².

Oscillating with TEST off at 1.8 V and 27 °C the IP draws 3.33 to 3.39 mW
over the five process corners (power bench, extracted macro, with the disk at
20 µA of motional current), counting the bench's 10 µA reference source and
the clkbuf_4 load on clk, which share vdd in that bench. The rebuilt squarer
takes about 0.35 mW more than the old one, mostly the line current of its
output stage. With en low the IP draws at most 3.93 µA beside the
reference's own current.

Frequency pulling
-----------------

The amplifier's phase at the carrier moves the oscillation off the disk's
series resonance by tan φ/(2Q). With the loop phase of the model at each
corner (the model bench in the CI run of 08d9a96, parameters from the
extracted macro, the phase of the broken loop as the loopgain bench takes it)
and Q = 130,000:

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop phase
     - Pulling
   * - tt
     - −27.7°
     - −2.02 ppm
   * - ss_cold
     - −28.4°
     - −2.08 ppm
   * - ss_hot
     - −32.2°
     - −2.42 ppm
   * - ff_cold
     - −24.4°
     - −1.75 ppm
   * - ff_hot
     - −27.6°
     - −2.01 ppm

The spread over the corners, 0.67 ppm, is what the amplifier adds to the
disk's own tolerance and drift.

Model
-----

``model/devglass_model.sv`` is a real-number SystemVerilog model of the IP for
chip simulations, with the pins of the analog part (en, test, vlevel,
test_pad, inp, inn, outp, outn, clk) and, for its own bench, a DM probe
current. Its parameter file comes from ngspice runs of the transistors, with
the macro extracted, at one corner (``benches/model/characterise.py``,
the model bench). ``model/devglass_tt.par`` is the typical set.

The amplifier is a DM two-port at the carrier: the input impedance Z11, the
transresistance Z21 and the output terms Z12 and Z22, taken by AC at 61 MHz
with the pads and the disk's 8 fF of feedthrough in place. Each is one pole or
one zero, fitted so that the output, held over the model's step, has exactly
that phasor at 61 MHz. At large signal, Z21 and Z11 are scaled and turned by
complex describing functions, which the bench measures as the fundamentals of
v(outp,outn) and v(inp,inn) for a 61 MHz DM input current of 2 to 170 µA with
Rx across the outputs. At tt, with the limiter, the transresistance falls to
0.58 of its linear value at 45 µA and to 0.29 at 80 µA, while the input
impedance roughly doubles. The disk is an LC state rotated exactly by ω0 h on each step of
256.148 ps (64 a cycle, a whole number of fs), loses exp(−π/Q) of its
amplitude a cycle, and is driven by v(outp,outn) − v(inp,inn). The TEST path
is fitted at 50.3 MHz (below). The squarer is a comparator on
v(outp,outn). Each clk edge comes a fixed delay plus √(2A/S) after the output
crosses the squarer's offset, where S is the output's slope there and A the
overdrive area of that edge, and an edge that would need more than a quarter
period is dropped. The model bench fits the offset, the two delays and the two
areas to the transistor squarer driven at 0.1, 0.4 and 1.6 V peak DM (the
squarer_offset bench's deck). At tt the offset is −0.4 mV, the delays 0.56 ns
rising and 0.92 ns falling, and the areas 0.030 and 0.021 V·ns. The TEST path
is a series RC wherever the measured admittance is one, which it is at every
corner; an amplifier whose input has turned active, as under a swapped
feedback, gives one that no RC makes, and the model then takes the path by
its admittance at the tone frequency alone.

After en rises the model waits the bias settling that the transistors show
after an en step (22 to 39 µs), then grows from the disk's thermal amplitude,
√(2kT/Lx). ``BONDED = 0`` removes the disk, and ``START_AT_AMPLITUDE`` starts
the disk at the model's operating amplitude with the clock valid at once, for
counts. vlevel above 0.1 V is flagged, because the level shunts are not
characterised.

The model bench at each corner, from the CI run of 08d9a96 (Q 130,000 unless
said; the transistor rows are the model bench's own runs of the extracted
macro):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Transresistance, model (kΩ)
     - 38.55
     - 42.44
     - 45.07
     - 31.82
     - 33.69
   * - Transresistance, transistors with the bench's pads (kΩ)
     - 38.54
     - 42.42
     - 45.05
     - 31.81
     - 33.68
   * - Loop gain, model (small signal)
     - 2.017
     - 2.240
     - 2.250
     - 1.698
     - 1.725
   * - Loop gain, transistors, the loopgain bench's break
     - 2.017
     - 2.240
     - 2.250
     - 1.698
     - 1.725
   * - Loop phase, model
     - −27.7°
     - −28.4°
     - −32.2°
     - −24.4°
     - −27.6°
   * - Operating current, model, Q 100 (µA)
     - 39.7
     - 41.1
     - 36.4
     - 41.9
     - 37.3
   * - Operating current, transistors, Q 100 (µA)
     - 37.5
     - 38.6
     - 33.4
     - 41.0
     - 35.7
   * - Duty at the operating amplitude, model (%)
     - 51.81
     - 52.80
     - 52.63
     - 51.21
     - 51.44
   * - Duty at the operating amplitude, transistors, Q 100 (%)
     - 51.99
     - 53.00
     - 52.80
     - 51.41
     - 51.37
   * - τ (ms)
     - 0.625
     - 0.514
     - 0.497
     - 0.925
     - 0.874
   * - Start-up to 90 % amplitude (ms)
     - 8.6
     - 7.1
     - 6.8
     - 12.9
     - 11.9
   * - Bias settling after en (µs)
     - 29.6
     - 31.0
     - 39.1
     - 21.8
     - 27.7
   * - Input noise current at the operating point (pA/√Hz)
     - 0.670
     - 0.563
     - 0.696
     - 0.631
     - 0.776
   * - Phase-noise floor, estimate (dBc/Hz)
     - −155.5
     - −157.3
     - −154.4
     - −156.4
     - −153.6
   * - Count, 1024-cycle window, bonded
     - 6246
     - 6246
     - 6246
     - 6246
     - 6246
   * - Count, 1024-cycle window, TEST at 50.3 MHz
     - 5151
     - 5151
     - 5151
     - 5151
     - 5151

The model's loop gain and loop phase are those of the loop that the loopgain
bench breaks, T = (Z21 − Z11)/(Rx + Z22 − Z12), and the model bench runs that
bench's deck on the transistors and holds the two within 2 %. Re(Zamp)/Rx,
with Zamp = Z21 − Z11 − Z22 + Z12, reads 2 to 5 % higher, because it leaves
out the output port's load on the branch. The two are tied by
T − 1 = (Zamp − Rx)/(Rx + Z22 − Z12), and τ and the operating point come from
Re Zamp against Rx. The counts are within one count of f0 times the window
(6246.4 and 5150.7).

The transresistance agrees with the AC value within 0.05 % at every corner,
which checks the fit, the step and the bench's own fundamental, not the
transistors' large-signal behaviour. That is held by the operating current:
with Q lowered to 100 in both, the model's oscillator settles within 2.1 to 9.0 % of
the transistors'. The start-up time is the bias settling plus
τ ln(0.9 A_op/A_seed), from τ = −2Lx/(Re Zamp + Rx) at small signal. It is
an estimate, because the describing function's compression slows the last
part of the growth. With the hand-written limit of
``tests/cases/model_typical.par``, which compresses from a quarter of the
operating amplitude, the growth took 8 % longer than the estimate
(161 µs against 149 µs with Q lowered to 2000, a run of the model's
testbench on 2026-12-23; ``test_growth_slowed_by_compression`` in
``tests/test_model.py`` holds the ratio between 1.02 and 1.2). The phase-noise floor is 10 log(i_n²/A_op²): half
of the amplifier's input noise current (the .noise figure at the operating
point, extracted macro) is phase noise against the carrier's power. It is an
estimate as well, because ngspice has no periodic noise analysis.

On the transistors, the 300-cycle drift from a 20 µA preset and the model's
agree at ff_cold within 0.003 % (+0.527 against +0.524 % in the CI run of
08d9a96), and
both show the same soft compression up to 30 µA (runs document, section
"Linear edge at ff_cold").

Production test
---------------

The tester reads the count logic on scan_out against its own 10 MHz clk_ref.
The same sequence serves before and after bonding; only the source of clk
changes.

1. Power up with vlevel at vss and iref applied, raise en, and hold rst_n low
   for a few clk_ref cycles. Release it; start is seen from the third rising
   clk_ref edge after rst_n rises.
2. Before bonding, raise test and drive test_pad with 0.4 V peak about 0 V at
   50.3 MHz from 50 Ω. After bonding, keep test low and test_pad at the
   tester's 50 Ω.
3. Wait for the clock: 100 µs before bonding (the bias settles within 45 µs at
   every corner), 20 ms after bonding (the model puts 90 % of the amplitude at
   6.8 to 12.9 ms).
4. Set win_short, then raise start after a falling clk_ref edge and lower it
   one cycle later. Call E the first rising edge at which start is high and W
   the window.
5. Bit k of the count is on scan_out from rising edge E + W + 22 − k to the
   next rising edge, so bit 15 is sampled at the falling edge after E + W + 7
   and bit 0 after E + W + 22. done rises at E + W + 23.
6. Raise the next start after done rises. A start raised during the
   shift-out is ignored, except in its last two bits, where the start
   synchroniser delivers it after done and it opens the next count.

.. list-table::
   :header-rows: 1

   * - Case
     - Window
     - Expected count
     - Pass
   * - TEST, 50.3 MHz tone
     - 16
     - 80.48
     - 80 or 81
   * - TEST, 50.3 MHz tone
     - 1024
     - 5150.72
     - 5150 or 5151
   * - Bonded, disk at 61 MHz
     - 16
     - 97.6
     - 97 or 98
   * - Bonded, disk at 61 MHz
     - 1024
     - 6246.4
     - 6246 or 6247, widened by the disk's own frequency tolerance
   * - en low, or TEST low before bonding
     - either
     - 0
     - 0

One count in the 1024-cycle window is 160 ppm of frequency, so after bonding
the tester's limit must add the disk's own tolerance. The amplifier's phase
pulls the frequency by only −1.7 to −2.4 ppm (above). The 16-cycle TEST count
is run on the transistors with the count logic at every corner, and the
1024-cycle counts on the model.

Plots
-----

Made by ``make plots SIGNOFF_RUN=… SIGNOFF_NAME=…`` (``doc/plot_datasheet.py``
and ``doc/plot_layout.py``) on 2026-12-24, and each plot names its run in its
lower right corner. Its own runs started at commit 08d9a96 and its last step
ran at ebfb09d, whose name the plots carry; the two differ only in documents
and a fault's build step. The loop gain, the duty at the
corners and the edge step come from the sign-off run of the clean-clone CI of
08d9a96, the run that the tables above quote. The transresistance sweep
(rt_sweep at the five corners), the duty over 8 mismatch seeds at tt (osc,
``crossings/devglass.toml``) and the model's growth at tt
(``model/devglass_tt.par``) are runs of ``make plots`` itself in
``build/plots/``.

.. figure:: loop_gain.png

   Loop gain |T| cos φ and loop phase at 61 MHz over the corners (loopgain,
   extracted macro).

.. figure:: transresistance.png

   DM transresistance with the pads and the disk's feedthrough against
   frequency (rt_sweep, extracted macro).

.. figure:: startup_envelope.png

   The model's motional current after en rises at tt: bias settling, growth
   from the thermal seed, and compression to the operating amplitude (model).

.. figure:: duty.png

   Clock duty at the operating amplitude over the corners and over 8 seeds
   at tt (osc, extracted macro).

.. figure:: edge_step.png

   The clk edge against the disk current, period by period, while vdd steps
   up by 50 mV and back, at the five corners (edge_step, extracted macro).

.. figure:: macro_layout.png

   The macro with its blocks named, from the GDS that ``make layout`` draws
   (``doc/plot_layout.py``).
