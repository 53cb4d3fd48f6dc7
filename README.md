# devglass

devglass is the sustaining amplifier of a 61 MHz wine-glass disk MEMS reference
oscillator, hard IP on SKY130 for the radio chip of an autonomous sensor node. It
shares the chip's 1.62 to 1.98 V logic supply and works from -40 to 85 C. Beside
the amplifier it contains the squarer that makes the reference clock, a test mux
that lets the production tester drive the amplifier before the disk is bonded,
the filtered bias, and the count logic the tester reads out on a scan pin.

The amplifier is a single-stage fully differential transresistance amplifier in
shunt-shunt feedback. The disk's drive electrodes sit on outp and outn and its
sense electrodes on inp and inn, so both inputs are virtual grounds and the
transresistance is about 2 Rf. Every mirror's gate line is bypassed by MIM
capacitance to the rail that the mirror references. Above the gm/C pole of each
line the gates follow their own rail, so the currents ignore supply ripple.
The squarer carries the zero crossing through pfet pairs with resistor loads
to vss and a converter held about its mirror diode by a resistor, so its timing
is set by resistors and capacitors rather than by its bias current or by vdd,
and it runs from a local supply filtered through 200 Ω and 5.4 pF. At the
operating amplitude the outputs clip, and a limiter of two nfet diodes across
outp and outn takes the excess near 0.9 V of DM swing, so the tops of the swing
stay lower on the loads and a slow step of vdd moves the zero crossings less.

```
              +-------------- disk (bench model) ---------------+
              | Rx-Lx-Cx driven by v(outp,outn) - v(inp,inn)    |
              | C3 8 fF outp-inp and outn-inn, 0.3 pF pad a port|
              +------+-------------------------------+----------+
                 inp, inn                        outp, outn
test_pad --[test_mux]--+--[feedback: Rf || shunt]--+------> [squarer] --> clk --> [count logic] --> scan_out
                       +--------[tia_core]---------+--[cmfb], [limiter]          clk_ref, start, win_short
iref, en --> [bias_filter: stacked diodes, 40 pF to own rail] --> vbn, vbp, vbn_sq
vdd --[amp_supply: 20 ohm, 48 pF]--> vdd_amp of tia_core, cmfb, bias_filter
```

## Results

devglass is drawn as one macro in Magic: the eight leaves (tia_core,
feedback, cmfb, bias_filter, amp_supply, the limiter, the squarer and the test
mux) and the two upper levels, devglass_amp and devglass, with every route
between the leaves at explicit coordinates. Every leaf and both upper levels
are DRC-clean and LVS-clean, and the macro has a LEF abstract. Every
whole-circuit bench simulates one flat extraction of the macro (capacitance
only, each transistor's parallel fingers merged), which is what "extracted
macro" means below; the stability deck, which opens loops inside the
amplifier, wires the leaves' own extractions with the routes' capacitance
taken from the macro's. The figures come from `.ci/run` on a clean clone of
commit 08d9a96 on 2026-12-24, over the five corners of the specification;
each is the worst over the corners (and over the 20 mismatch seeds where the
row has them). That run's sign-off failed on one planted fault, whose build
step did not yet remake the macro's extraction; the clean-clone run of
7ba9fdb, with the fix, gave the same figures in every row and seed.

| Row | Limit | Figure | Worst at | Source |
|---|---|---|---|---|
| Loop gain at resonance, magnitude times cosine of phase | at least 1.3 | 1.70 | ff_cold | extracted macro |
| Loop gain with the motional branch removed, at zero phase | at most -6 dB | -17.6 dB | ss_cold | extracted macro |
| CMFB phase margin | at least 55° | 95.1° | ff_cold | extracted leaves and routes |
| DM loop phase margin | at least 45° | 71.7° | ss_hot | extracted leaves and routes |
| Supply rejection at 1 MHz, worst of 20 seeds at tt, ss_cold, ss_hot | at least 40 dB (stretch 52 dB) | 78.1 dB | ss_hot | extracted macro |
| Input-referred noise current at 61 MHz (.noise estimate, tt) | at most 2.5 pA/√Hz | 0.67 pA/√Hz | tt | extracted macro |
| Envelope drift over 300 cycles from 20 µA, typical | at least 0 % | +0.73 % | tt | extracted macro |
| Envelope drift over 300 cycles from 20 µA, every corner | at least 0 % | +0.51 % | ff_hot | extracted macro |
| Clock duty cycle at the operating amplitude | 45 to 55 % | 53.0 % | ss_cold | extracted macro |
| Count in TEST mode, 16-cycle window, with its logic | at most 1 count | 0.52 | every corner | extracted macro |
| Power at 1.8 V and 27 C, TEST off | at most 6 mW | 3.39 mW | ff_cold | extracted macro |
| Bias and output CM settled to 1 % after the supply ramp | at most 100 µs | 44.9 µs | ss_hot | extracted amplifier |
| Model transresistance against the transistors | at most 10 % | 0.04 % | every corner | model, parameters from the extracted macro |
| Count on the model, 1024-cycle window | at most 1 count | 0.4 | every corner | model |
| Leeson phase-noise floor (stretch, an estimate) | at most -130 dBc/Hz | -153.6 dBc/Hz | ff_hot | model |
| Logic bench and reset test | 0 failures | 0 | no corner | RTL around the model |
| Flow setup and hold slack, routing violations | at least 0 ns, 0 | 8.626 ns, 0.106 ns, 0 | slow and fast | routed count logic |

The configuration also holds rows of our own. All but one are met at every
corner:

- a slow 50 mV step of vss, with vdd riding on it, moves the clk edges against the disk current by at most 0.001 ps/mV, against our 0.2 ps/mV;
- the same step of vdd moves them by -0.092 ps/mV at worst at tt and the fast corners, but by -0.511 ps/mV at ss_cold and -0.242 at ss_hot, which is the one row not met (see below);
- the clk period spread under the logic's supply bounce is 4.3 to 7.5 ps against our 10 ps, with a floor of 0.04 to 0.13 ps when the logic is idle;
- each psrr seed keeps at least 0.57 V between vdd_amp, the loads' rail, and the output common mode, 0.20 V on the tail and 37 kΩ of transresistance;
- the duty run has settled to within 0.078 %;
- each filtered gate line keeps its 1 MHz ripple against its own rail at -52.2 dB per volt of supply or less (vbp against vdd_amp);
- both start-up boosts have let go (gates under 11 mV) when the lines have settled;
- the model's small-signal loop gain is within 0.002 % of the transistors' broken loop, its operating current within 9.0 % of the transistors', and its 1024-cycle TEST count within 0.28 of 5150.7;
- TEST on with no tone moves the DM output by under 0.02 mV and the amplifier's supply current by under 0.01 %;
- with en low the IP draws at most 3.93 µA (ff_hot) and clk stays below 1 mV;
- kicked with no disk and TEST off, clk toggles within 1.6 ns and falls still within 83 ns, so the coupling from clk to the inputs cannot sustain an oscillation;
- the squarer keeps its duty within 50.3 to 52.7 % over 0.1 to 0.8 V of input, adds 14.9 fF to each output, and its offset stays within -84 to +62 mV over 20 seeds at tt, ss_cold and ss_hot against our 90 mV;
- the test mux keeps inp and inn balanced within 0.001 fF with at most 2.4 kΩ of on-resistance.

The edge step bench runs the whole oscillator with the real disk (Q 130,000)
preset at 40 µA, near its operating current, steps vdd (or vss with vdd riding
on it) by 50 mV and back with 20 ns ramps, as logic activity switching on and
off moves the rails, and reads each clk edge and each DM zero crossing against
the disk current. Before this work the clk edges moved by -0.43 ps/mV at tt,
-1.62 at ss_cold and -0.88 at ss_hot for a vdd step. Two changes took them to
-0.061, -0.407 and -0.229 ps/mV with the core's routes estimated: the
limiter, which keeps the tops of the clipped outputs lower on the loads, and
the rebuilt squarer, whose delay no longer follows its bias current. On the
extracted macro the amplifier's share is unchanged, but the drawn squarer's
share at ss_cold grew from -0.14 to -0.26 ps/mV. At the slow corners the
loads' Vdsat leaves about 0.3 V of clean upswing above the common mode, less
than the drift rows' 20 µA preset needs, so the tops still enter triode there,
and only a vdd_amp held against vss would remove the rest. At 1.62 V there is
no headroom for one, so the vdd row stays on `signoff/pending` with its best
figure after three recorded attempts (the runs document, section "Slow supply
step").

The limiter also sets the operating amplitude: the motional current settles
at 33 µA (ss_hot) to 41 µA (ff_cold), against 54 to 77 µA without it (the
model bench's run of the transistors, with Q lowered to 100). The frequency
printed by osc reads 60.995 MHz at every corner, 85 ppm low: that is the
trapezoidal rule's own frequency warping at 200 steps a cycle, not the circuit.

The macro takes 272.7 µm by 273.0 µm, 0.0744 mm² (bias_filter 51,398 µm², of
which 41,400 µm² is MIM with amp_supply under it, the squarer 4,214 µm², the
test mux 3,700 µm², cmfb 3,425 µm², tia_core 1,291 µm², feedback 387 µm², the
limiter 154 µm², and the routes). Its extraction adds 0.190 fF from outp to
inp and 0.150 fF from outn to inn, and nothing from clk to either input. A
picture of the macro with its blocks named is in `doc/macro_layout.png`.

The datasheet, `doc/datasheet.rst`, has every row with its corner and source,
the model's figures at each corner, the area, the frequency pulling and the
tester's procedure.

Parts not built yet, and figures not met yet, are listed in `signoff/pending`,
which CI prints with every run. At present it holds the clk edge row for a vdd
step, so the whole IP's verdict is `SIGNOFF OPEN`. Only `SIGNOFF PASS` is signed
off.

## Getting started

The project needs the tools of the machine image: ngspice 45, xschem and Magic
with the SKY130 PDK under `$PDK_ROOT` (sky130A), netgen and KLayout (which
signoff uses for LVS and DRC), Icarus Verilog 13, Yosys with read_slang,
Python 3 with pytest and pytest-xdist, and `signoff`, the project's sign-off command. `signoff`
prints one verdict as its last line, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.

On a fresh machine, the first command runs the oscillator on transistors at the
typical corner, and the second runs what CI runs:

```
make osc
make check
```

`make check` netlists the xschem leaves into `build/`, draws the eight
leaves and the two upper levels with Magic into `build/layout/` and writes the
macro's LEF, extracts them (`make extraction`: `signoff extract`, then each
transistor's fingers merged), compiles the count logic for Icarus and
synthesises it in Yosys, runs the unit tests in `tests/` with pytest, and then
`signoff run` on every configuration in `signoff/`, side by side: `devglass.toml` for the
rows of the whole IP, whose output streams, and `core.toml` for DRC, LVS,
extraction and the LEF of the drawn cells with one row on each leaf alone, whose log
(`build/logs/core.log`) is printed once both have ended. CI calls
it from `.ci/run`, which installs what is missing first. On 2026-12-24
`.ci/run` on a clean clone of commit 7ba9fdb, with an empty HOME, took
17 min 46 s on this machine's 8 cores (842 s of benches and 171 s of
faults in devglass.toml). It ended in SIGNOFF OPEN for devglass.toml, whose
one failing row is on `signoff/pending`, and SIGNOFF PASS for core.toml. The
whole-circuit benches simulate the merged extraction of the macro, 109
transistors, faster than the leaves' extractions before (the runs document,
section "The whole macro"). The machine's pace varies: the run of 3a53ac2
took 29 min 57 s at its slowest pace, with osc at 472 to 501 s a corner
against 301 to 311 s in a faster run of the same decks.
Most of the time is the squarer's offset and duty runs, on its own extraction
with every finger, and the whole-circuit bounce, osc and edge step runs at five
corners; the runs document, section "Time of the whole-circuit benches", has
the changes that brought it down from 31 min 6 s and those tried and not kept.

## Make targets

| Target | What it prints |
|---|---|
| `make osc [CORNER=ss_cold] [VDD=1.7] [TEMP=0]` | envelope drift over 300 cycles from a 20 µA preset, clock duty cycle at the operating amplitude, frequency |
| `make loopgain` | loop gain (magnitude times cosine of phase), magnitude, phase and transresistance at 61 MHz, and the disk branch's own X/Rx |
| `make psrr` | supply-to-differential-output attenuation at 1 MHz for 20 mismatch seeds, with each seed's output CM, tail voltage and transresistance |
| `make testmode` | the 16-cycle count in TEST mode on transistors, read from scan_out, then the model bench with the 1024-cycle counts on the model, bonded and in TEST mode |
| `make logic` | the logic bench and reset test on the model, as `failures = N` |
| `make flow` | the count logic through the OpenROAD flow: setup and hold slack after routing, routing and antenna violations |
| `make model/devglass_tt.par` | the model's parameters characterised at tt, which the logic bench reads (committed) |
| `make bounce` | clk period spread with the logic bouncing the shared supply, and in a run of its own the same bench's spread with the logic idle |
| `make crossings` | the blocks' short benches and osc at the crossings of the ranges, outside CI |
| `make sweeps` | testmode over tone level and offset, osc over three presets at ff_hot and over the presets at ff_cold, outside CI |
| `make netlist`, `make rtl`, `make layout` | the leaf netlists, the compiled count logic, and the drawn leaves, devglass_amp and devglass with the macro's LEF in `build/` |
| `make extraction` | the extracted leaves and upper levels in `build/extracted/`, the macro with each transistor's fingers merged in `build/merged/`, and the routes' capacitance between leaves in `build/routes.spice` |
| `make plots SIGNOFF_NAME="..." [SIGNOFF_RUN=build/signoff/devglass]` | the layout picture and the datasheet's plots in `doc/`: loop gain, duty and the edge step at the corners from the sign-off run that SIGNOFF_RUN holds and SIGNOFF_NAME names, and from runs of their own in `build/plots/` rt_sweep at the five corners, osc over 8 seeds at tt and the model's growth at tt |

All bench targets take CORNER (tt, ss_cold, ss_hot, ff_cold, ff_hot), and VDD
and TEMP.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: tia_core, feedback, cmfb, bias_filter, amp_supply, limiter, squarer, test_mux |
| `spice/` | upper levels devglass_amp and devglass, against which LVS compares the drawn macro |
| `layout/` | Magic Tcl scripts that draw the eight leaves and the two upper levels, devglass_amp and devglass, which share the drawing procedures in `layout/procs/` |
| `rtl/` | count logic and its d_cosim wrapper |
| `model/` | the real-number SystemVerilog model and its parameters at tt |
| `flow/` | the OpenROAD flow script, design configuration and constraints of the count logic |
| `benches/` | ngspice decks run by `signoff`; block benches of the core in `benches/core/`; the model bench in `benches/model/`; the logic bench in `benches/logic/`; fixtures and shared measurements in `benches/lib/` |
| `signoff/` | configuration, the locked limits copy and the pending list |
| `tests/` | unit tests; decks we wrote are in `tests/cases/`, planted faults in `tests/faults/` |
| `crossings/` | the configuration for the runs outside CI |
| `doc/` | datasheet, design review table, runs outside CI, design notes, and the plots with their scripts |
