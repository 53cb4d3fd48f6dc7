Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it
and worked from the requirements and the plan alone. A second reading of the plan
against the specification added three more cases. Each finding below has its
failing case, how bad it is, what we changed, and the test or run that covers it.
Where the covering test does not exist yet, the table says so, and the part stays
on ``signoff/pending``.

Figures quoted here come from the schematic at the named corner, run through
``signoff sim`` on the configuration ``signoff/devglass.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Disk fixture with rounded Lx and Cx resonates 1.6 kHz low. At 61 MHz the
       branch is mostly reactive and loop gain reads near zero with a good
       amplifier.
     - high
     - Lx and Cx are ``.param`` expressions of f0, Q and Rx in the fixture.
     - ``tests/test_disk.py``: 15 kΩ within 0.1 % and under 0.5° at 61 MHz, and
       the same deck with four-digit values fails. Every loopgain run prints
       ``branch_x_ratio`` (6e-11 at tt). Exists.
   * - 2
     - TEST path DC-coupled: a tone about 0 V pulls 35 µA out of inp, starves the
       tail and stops the clock. Count 0 against 80.
     - high
     - test_mux has 2 pF of MIM in series after the 20 kΩ, mirrored on inn. The
       tone is 0.4 V about 0 V.
     - testmode at every corner with a 0 V-mean tone (81 counts against 80.48).
       ``testmode_dc`` holds the DM shift and supply change from TEST off to
       TEST on with no tone. The tone at 0 V and 0.9 V DC and at 0.1 V and 0.8 V
       amplitude read 81 at ss_cold and ff_hot (outside CI, in the runs
       document).
   * - 3
     - Count logic repeats an old count after a stopped clock, and loses the
       first gated edge.
     - high
     - start clears the clk-domain counter asynchronously, released through a
       synchroniser. Every gated edge counts. The testmode tone is 50.3 MHz.
     - RTL bench in ``tests/rtl`` (stopped clock reads 0, 40 start phases a
       window). testmode with the 16-cycle window. The logic bench around the
       model is still to come.
   * - 4
     - Gate-line filter too small for a 50 kHz pole when the diode runs at the
       tail's current density.
     - medium
     - Each filtered line has its own diode at 1 µA, 40 pF of MIM a line. The
       diodes are series stacks of the mirror's unit finger, so the large ratios
       stay matched.
     - ``startup`` at every corner (82 µs at ss_cold). ``psrr`` with 20 seeds.
       ``bias_lines`` holds each line's ripple against its own rail at 1 MHz at
       -50 dB or less (-74 dB and -59.5 dB at tt).
   * - 5
     - DM loop budget did not close with the 0.3 pF input pad. The C3 gain and
       the carrier phase trade against each other.
     - medium
     - About 10 fF of MIM across each Rf. Carrier phase between 7° and 30°.
     - ``stability`` and ``spurious`` at every corner, with ``loopgain`` phase
       beside them in the table below. Exists.
   * - 6
     - Swing. The downswing is one Vth of the lvt pair, so clipping is one-sided
       and the planned symmetric limiter was wrong.
     - medium
     - The osc preset is 20 µA. The model's limiter is one-sided.
     - ``osc`` at every corner. At ff_hot, presets of 12, 20 and 40 µA drift
       +0.53, +0.52 and +0.41 %, the 40 µA run pulling one output 0.55 V below
       the common mode (outside CI, in the runs document).
   * - 7
     - Model count. A trapezoidal discrete LC warps the frequency by several
       counts in the 1024-cycle window.
     - medium
     - Exact rotation of the LC state, whole-unit step, start at the operating
       amplitude.
     - Model test on 10,000 disk cycles, still to come with the model.
   * - 8
     - Integration method. Gear loses 11 % of a lossless tank's amplitude over
       300 cycles, more than the drift signal.
     - medium
     - The osc and power decks use trap at no more than T0/200 a step. Nothing
       sets gear globally.
     - ``tests/test_disk.py``: the shorted disk reads −0.722 % over 300 cycles,
       and gear and a swapped ratio both fail. Exists.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The fixed loads and the tail mirror separate 1 µA diodes, so their ratio
       error adds. If it exceeds the CMFB's range, the outputs rise until the
       loads leave saturation, and a seed can still pass the supply rejection
       row with both outputs stuck.
     - high
     - The CMFB share is a third of the load current. The unit devices of both
       diodes are series stacks of the mirrors' own fingers. At ss_cold, 300
       samples give an output CM sigma of 19 mV, and the worst sample keeps
       0.58 V of load headroom and 0.18 V on the tail.
     - ``psrr`` prints the output CM headroom, tail voltage and transresistance
       of every seed, held by rows of our own configuration (at least 0.45 V,
       0.12 V and 30 kΩ). Exists.
   * - 10
     - A one-way disk model leaves the amplifier's input resistance out of the
       loop, so loop gain reads about 0.2 high.
     - medium
     - The disk's branch is driven by v(outp, outn) − v(inp, inn), so the sense
       voltage opposes the motion. The loop is still broken at the sense CCCS.
     - ``benches/lib/disk.sp``, used by loopgain, psrr, osc and power.
       ``tests/test_disk.py`` checks the sense voltage term. Exists.
   * - 11
     - Duty measured at 20 µA, under half the amplitude at which the oscillator
       runs, never sees the clipping state.
     - medium
     - osc keeps the 20 µA run for drift and measures duty in a second run that
       settles at the operating amplitude.
     - ``osc`` prints ``duty_pct`` from that run and the amplitude it settled at.

Review of the changes
---------------------

The changes made while building the first circuit (stacked bias diodes, the
CMFB on lvt devices with a vbp port, the AC-coupled squarer, the reciprocal disk
and the duty run at the operating amplitude) were reviewed the same way, by a
reviewer who had no part in them, with short simulations of the schematic
netlists. No row failed. The cases it showed:

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The stacked diodes do not mirror exactly 8:1 and 10:1, because the
       output fingers sit at a much higher Vds than most of the stack. At tt the
       tail carries 1.41 mA and each fixed load 0.52 mA, against 1.2 mA and
       0.4 mA planned, the share is about a quarter, and the squarer's tail is
       in triode at ss_cold (0.08 V).
     - low
     - The schematic comments and documents now give the currents as
       simulated. The ratio itself is left, since every row holds at every
       corner and power is 2.9 mW. The squarer tail's headroom is on the
       pending list.
     - ``psrr`` per-seed rows on headroom, tail voltage and transresistance.
       ``power``. Squarer duty rows at every corner.
   * - 13
     - Startup at ss_cold and ss_hot takes 81 to 86 µs of the 100 µs allowed.
       The 10-unit vbp stack needs about 1.36 V of Vsg there, slewed at 1 µA
       into 40 pF.
     - medium
     - None yet. A start-up boost that feeds each line at several times its
       current until it nears its level is on the pending list.
     - ``startup`` at every corner, and at the crossings.
   * - 14
     - The reference node ripples with vdd through its source's 1 MΩ and 1 pF
       (about 7 µA per volt at 1 MHz), and the 1 µA feed mirrors carried that
       straight into both filtered lines. At tt the lines' ripple at 1 MHz was
       -55 dB (vbn) and -49 dB (vbp), set by the feeds and not by gm/C.
     - low
     - The feed mirrors' gate line is filtered like the others: 500 kΩ of
       res_high_po from the reference diode and 3.6 pF of MIM to vss, a pole
       near 90 kHz. At tt the ripple at 1 MHz is now -74 dB and -59.5 dB.
     - ``bias_lines`` at every corner, ``psrr`` with 20 seeds.

Third review
------------

After the first circuit landed, its netlists, benches and waveforms were read
as at a design review, with a few short runs, and a reviewer who had no part in
the work read the plan for the drawn core and the model against the built
schematics. The cases below carry on the numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - At ff_cold the drift from the 20 µA preset implies a loop gain of 1.36,
       against 1.65 in AC. The 20 µA preset is past the linear edge there,
       although the plan put it below the edge at every corner.
     - medium
     - The budget names ff_cold as the corner with the lowest linear edge.
       On the first circuit the preset sweep put the edge between 15 and
       17.5 µA. On the extracted core with the rebuilt squarer and the longer
       Rf the edge is soft: the implied gain falls from 1.745 at 10 µA to
       1.730 at 30 µA, and 20 µA reads 1.741 against 1.74 in AC.
     - The preset sweep on the transistors and on the model side by side in
       the runs document (within 0.005 % of drift at every preset). The
       model's own drift from 20 µA is printed at every corner.
   * - 16
     - At the operating amplitude both outputs swing nearly rail to rail and
       the stage clips on both sides, so a one-sided soft limiter in the model
       would put its operating current far from the transistors' 59 to 80 µA.
     - medium
     - The model's limit is a pair of complex describing functions measured
       at each corner, of the transresistance and of the input impedance,
       which grows from 3.4 to 7.4 kΩ at tt as the stage clips.
     - ``model_op_current``: the model's operating current within 15 % of
       the transistors' (2.0 % at ff_cold, 4.4 % at tt in the first runs).
   * - 17
     - The clock's edges follow the supply. With 26 to 40 mV of bounce from
       the logic on the shared rail, the clk period spread 14 ps at tt and
       18 ps at ss_cold, against 1 ps without the bounce. The squarer set
       most of it, through pfet thresholds and mirrors referenced to vdd.
     - high
     - The squarer was rebuilt: a pfet pair on an nfet mirror, pseudo-NMOS
       stages whose pull-ups are line currents and whose thresholds are nfet
       thresholds to vss, and a local supply through 200 Ω with 5.4 pF to vss.
       That left 13.4 ps at ff_cold on the extracted core, carried by the
       amplifier's outputs clipping at a rail that rang. The amplifier, CMFB
       and bias now run from amp_supply, 20 Ω with about 48 pF of gate decap,
       and the spread is 4.4 to 7.6 ps over the corners.
     - ``bounce``: the whole oscillator at its operating current with a
       clock tree on the shared rail, held at 10 ps or less, with the floor
       of the same bench with the logic idle held at 2 ps or less.
   * - 18
     - The noise bench read the feedback resistors by instance name, which
       extraction renumbers, and psrr and testmode_dc probe the tail of
       tia_core by name.
     - high
     - The feedback resistors' share is summed by pattern in
       ``benches/noise_share.py``. The tail is labelled in the drawing.
     - ``tests/test_noise_share.py`` (known vectors, missing and cut files).
       noise, psrr and testmode_dc on the extracted core.
   * - 19
     - A fault planted in a drawn leaf's schematic only breaks LVS, since the
       benches simulate the layout's extraction.
     - high
     - The circuit fault patches the bias_filter schematic and its layout
       script together, and its build remakes both.
     - The ``vbp_filter_to_vss`` fault, caught by bias_vbp_ripple.
   * - 20
     - The model has no tester input and no unbonded case, so the
       1024-cycle window in TEST mode has nothing to count.
     - medium
     - The model takes a real-valued test_pad through the TEST path
       characterised at 50.3 MHz, and a ``BONDED`` parameter.
     - ``model_test_count`` (1024-cycle window in TEST mode, 5151 against
       5150.7) at every corner, and the logic bench's TEST cases.
   * - 21
     - A model that starts at the operating amplitude gives a valid clock as
       soon as en rises, while the transistors need the bias settling and
       then milliseconds of growth.
     - medium
     - The model waits the bias settling and grows from a small seed by its
       describing function. Starting at the operating amplitude is a bench
       option.
     - ``test_growth_from_the_seed`` in ``tests/test_model.py``: the time
       to 90 % amplitude within 5 % of ln(A_op/A_seed) τ.
   * - 22
     - The drawn leaves lose their wire estimates, which sat on the nets
       between blocks, so the extracted rows would carry less wiring than
       the schematic did, and the output-to-input coupling could not be
       shown.
     - medium
     - The estimates of the routes between blocks moved into the upper
       level (``devglass_amp_wiring``), with 1 fF from outp to inp and from
       outn to inn. The drawn blocks add 0.18 fF (tia_core) and 0.01 fF
       (feedback) to those pairs.
     - spurious and loopgain at every corner on the extracted core, with
       the allowance in place.

Fourth review
-------------

With every row of the specification met on the extracted core, the landed
project was run on a clean clone, its netlists, layout scripts, model and
datasheet were read as at a design review, and a few cases that our own
benches did not hold were run: heavier pads, a slow step of the shared supply
and the same step on the shared ground. A reviewer who had no part in the
work then read the plan for the whole macro and the level control against the
built circuit. The cases below carry on the numbering. Those that belong to
the level control are not built yet, and say so.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - A step of tens of mV on the shared supply at a few MHz passes the
       squarer's and amp_supply's RC filters, which only remove the bounce
       that rings near 250 MHz. With the real disk the clk edges moved
       against the disk current by −0.43 ps/mV at tt, −1.62 at ss_cold and
       −0.88 at ss_hot. The clipped outputs' tops, where the loads enter
       triode, follow vdd_amp, and the old squarer's current-limited delay
       followed its bias current, which moves with vdd at ss_cold. A vss step
       with vdd riding on it moved them by under 0.01 ps/mV.
     - high
     - A limiter of two nfet diodes across the outputs keeps the tops off
       the loads' triode region, and the squarer was rebuilt so that its
       timing is set by resistor-loaded pairs. The vss row is met. The vdd
       row is met at tt and the fast corners and stays open at ss_cold and
       ss_hot after three recorded attempts: at 1.62 V there is no headroom
       for a supply that holds still against vss (see the design note on DM
       edges and output clipping).
     - ``edge_step`` and its rows ``edge_vdd`` and ``edge_vss`` at five
       corners, ``tests/test_edge_delay.py``. ``edge_vdd`` is on
       ``signoff/pending`` with its best figure.
   * - 24
     - The model's small-signal loop gain read 2 to 5 % above the loopgain
       bench's while its transresistance agreed within 0.05 %. The model
       printed Re(Zamp)/Rx, a ratio of resistances, while the bench breaks
       the loop at the sense current, where the branch current also loads
       the output port: T = (z21 − z11)/(Rx + z22 − z12).
     - medium
     - The model reports T, as the bench defines it. τ and the operating
       point still come from Re(Zamp) against Rx.
     - ``model_loop_gain`` (within 2 %, 0.002 % at worst) at every corner,
       from the bench's own run of the loopgain deck.
   * - 25
     - The model's squarer switched at ±10 mV with no delay, while the
       transistor squarer's offset sets the duty at a small amplitude and its
       delay goes roughly as one over the square root of the input slope.
     - low
     - The model bench fits the squarer's offset and, for each edge, a
       fixed delay and an overdrive area at three input amplitudes, and the
       model's comparator uses them.
     - ``squarer_offset`` over 20 seeds at tt, ss_cold and ss_hot (at most
       90 mV, from the duty row), ``tests/test_squarer_fit.py``, and the
       model bench printing the model's duty beside the transistors'.
   * - 26
     - amp_supply, the squarer, the test mux and the new limiter are
       schematics with wire estimates, and the routes between the drawn
       blocks are estimates, so there is no macro for a chip team to place
       and signoff's own table labels the rows as met on the schematic.
     - medium
     - The whole macro: the eight leaves drawn (the limiter among them),
       devglass_amp and devglass assembled with their routes at explicit
       coordinates, a LEF with the supply straps marked. Every whole-circuit bench simulates one
       extraction of the macro, with each transistor's parallel fingers
       merged, and the kit's clock buffers are extracted too.
     - ``signoff/core.toml`` (DRC, LVS and extraction of every leaf and both
       upper levels, the lef check of devglass, a row on each leaf alone, the
       planted ``mux_inputs_crossed`` fault), ``tests/test_merge_fingers.py``.
   * - 27
     - The level shunts' gates cannot reach threshold at 1.62 V: their
       channel sits near 1.0 V of common mode at ss_cold and the gate would
       need about 1.75 V.
     - high
     - A row on the feedback leaf for the gate voltage at the set point,
       with an isolated p-well or a control rail within the device's rating.
     - Not built yet (level control).
   * - 28
     - Near threshold with the real swing across it, each shunt rectifies
       several µA of common-mode current, which lowers the input common mode
       and the tail's headroom. An AC bench with a DC gate cannot see it.
     - high
     - Characterise the feedback leaf with the real swing and take the tail
       and headroom rows from a regulated transient.
     - Not built yet (level control).
   * - 29
     - A loop-gain row at the regulated amplitude cannot hold, because in
       steady oscillation the large-signal loop gain is one.
     - high
     - The specification's row stays the start-up condition, taken with
       the control at rest. The regulated state gets rows of its own.
     - Not built yet (level control).
   * - 30
     - CPU time: copies of the long benches with the level control on, the
       macro's extraction and regulated transients at the real Q would take
       ``make check`` far past 30 minutes.
     - high
     - Find the regulated state statically and start every transient
       there. Count each bench's run-seconds before adding a row.
     - ``make check`` time in the runs document. The macro's extraction is
       simulated with its fingers merged, which made the whole-circuit
       transients faster than on the leaves' extractions before. The level
       control's part is not built yet.
   * - 31
     - A set point from iref through res_high_po moves by −17 to +15 % over
       the corners before any other error, against a ±15 % budget.
     - high
     - A set point that depends only on ratios.
     - Not built yet (level control).
   * - 32
     - The stability deck opens loops at vcmfb and at the pair's gates,
       which a flat extraction of the macro cannot open.
     - medium
     - Keep the leaves' extractions there, with the routes' capacitance
       from the macro's extraction.
     - ``stability`` at every corner, on the leaves' extractions and
       ``build/routes.spice``, which ``benches/route_caps.py`` writes from
       the macro's extraction (``tests/test_route_caps.py``).
   * - 33
     - A run with no disk and TEST off started from the operating point
       stays quiet whatever the clk-to-input coupling, so it could not fail.
     - medium
     - Kick the run (an en step or a current pulse into inp) and require
       clk activity to die out.
     - ``clk_quiet`` on the extracted macro at every corner: a DM kick one
       way and back toggles clk within 20 ns, its last edge comes within
       300 ns and it then stays still.
   * - 34
     - vlevel would carry two roles: the chip holds it at vss, so a readout
       of the control on it is shorted, and with the control off an undriven
       vlevel leaves the gates floating.
     - medium
     - With the control off the gates follow vlevel. The control reaches the
       tester on a readout of its own.
     - Not built yet (level control).
