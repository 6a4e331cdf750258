# Lawdiv

Lawdiv is a divide-by-16 prescaler for the PLL of a 24 GHz automotive FMCW radar, on IHP SG13G2. It
takes the differential VCO signal, divides it by 16 to about 1.5 GHz, and hands a 1.2 V CMOS clock to
the synthesizer's counters. The first divider is a regenerative (Miller) divider built around an
npn13G2 Gilbert cell, followed by three static ECL divide-by-2 stages and a CML-to-CMOS converter. A
test mode routes a tester's 200 MHz clock past the input buffer and the Miller divider into the static
chain, and self-test logic counts the divided edges.

```
rf_p/n --> inbuf --> miller (fin/2) --> mux --> div2 --> div2 --> div2 --> c2mos --> div_out
                                        ^  |    12 GHz   6 GHz    3 GHz    1.5 GHz     |
tclk_p/n -------------------------------+  +--> c2mos (tester clock) --> selftest <----+
test_en, rst_n -------------------------------------------------------------^   |
                                        (test_en also selects the mux)          +--> st_done, st_pass
bias --> VBN and level references for every block
first div2's master and slave --> iqbuf (iq_en) --> i_p/n, q_p/n at fin/4
first div2's clock mean --> dcc (iq_en) --> trim current from the mux loads
```

The Miller loop has two followers with an RC section between them in its feedback path: 200 ohm
into the wiring of the second followers' bases. Without that lag the fin + fin/2 product cancels
the divided wave and the loop never starts above about 12 GHz. The input buffer and the Miller
divider are drawn as one cell, `core`, by the short gdstk script `layout/core.py`, and every bench
behind a row of the specification simulates the core as Magic extracts it, inside the transistor
chain (see `doc/design_notes.rst`).

![core layout](doc/figures/core_layout.png)

The core is 274.7 um by 88.9 um. The Miller quad is common-centroid in its row, the lower pair
sits in ABBA order beside its coupling capacitors, the two halves of the loop are mirrored about
one axis with equal wiring, the feedback capacitors sit over the middle of the quad, and the
outputs leave on Metal4 at the bottom edge, beside the mux. The picture is made from the GDS by
`doc/figures/plot_core_layout.py`.

The core is drawn for its current. vcc runs on a strap of Metal3 to TopMetal2 over the resistor
row and ground on a strap of Metal1 to TopMetal1 under the current sinks, with via arrays every
few microns and every drop sized for its current at fast_hot. Every junction of a Miller loop net
has a via array of 9 to 28 cuts, and the input nets, whose wiring lies in series with the
100 ohm termination, land on arrays of 6 to 12 cuts.

### Joining the core at the top level

| Pin | Where (from the cell's lower left corner) | Layer | How the top level joins it |
|---|---|---|---|
| vcc | both edges, 54.6 to 61.2 um up | TopMetal1 | both ends to the chip's vcc, held at one potential |
| gnd | both edges, 0.4 to 4.0 um up | TopMetal1 | both ends to the chip's ground |
| gnd (sense) | bottom edge, 135.45 um from the left | Metal2 | the bias cell's VBN reference (`gref`: the VBN diode's source and its capacitors) on its own line, which carries only the VBN diode's current, about twice the unit current |
| out_p, out_n | bottom edge, 191.4 and 196.6 um from the left | Metal4 | straight to the mux |

The wiring figures below assume both supply pins of a net at one potential, so the top level's
own drop between the two ends and in the sense line (keep the sense line under 1 ohm, about 0.3 mV) comes on top.

### The extraction's limit

Magic's extraction here carries the wiring's capacitance and not its resistance, so no simulated
netlist holds a wire's or a via's resistance. The `wiring` bench of the core configuration stands
in for it. It simulates the extracted core dividing at the corner, takes every device terminal's
mean current, and solves the drawn wiring, which `layout/core.py` writes as a resistor graph
beside the GDS, at the kit's high-corner resistances with the metals' temperature coefficient of
the process specification at the corner's temperature. It prints each figure as a solved network
or an upper bound, and what it leaves out (the metal inside the kit's PCells, the substrate taps,
AC current densities, the vias' temperature coefficient).

## Results

The figures come from a run of `.ci/run` on a fresh clone of commit aef8bf5 (`make signoff`; 30.7
minutes for the whole `.ci/run` on 8 cores), except where a row names another run. The circuits
and layout are those of that commit; later commits changed only documents and figures. Every
bench behind a row simulates the extracted core inside the transistor chain, with each npn13G2 at
a temperature set from its own dissipation in the run without mismatch (the test-mode decks use
the kit's thermal node). The other blocks are schematics. The corners are tt (3.3 V, 27 C),
slow_cold (ss, 2.97 V, -40 C), fast_hot (ff, 3.63 V, 125 C) and slow_hot (ss, 2.97 V, 125 C), with
the passives and HBTs at their worst case in both slow corners and at their best case in fast_hot.
The datasheet, `doc/datasheet.rst`, has the pins, operating conditions and electrical
characteristics.

| Specification row | Limit | Result (extracted core) | Status |
|---|---|---|---|
| Division by 16 at 24.125 GHz, 2 dBm, tt | 15.95 to 16.05 | 16 | met |
| Division by 16 at 24.125 GHz, 2 dBm, every corner | 15.95 to 16.05 | 16 at every corner, with 224 mV of single-ended Miller swing at slow_hot | met |
| Division by 16 at slow_hot with VCC 3.63 V and VDDL 1.26 V (the project's own row) | 15.95 to 16.05 | 16 (307 mV) | met |
| Division range at tt, 2 dBm | 22.5 to 25.5 GHz | 16.99 to 36.68 GHz | met |
| Division range at every corner, 2 dBm | 23.6 to 24.6 GHz | 15.35 to 32.10 GHz (slow_cold), 18.79 to 39.66 GHz (fast_hot), 13.44 to 25.85 GHz (slow_hot) | met |
| Stretch range at tt | 21.5 to 26.5 GHz | as above | met (stretch) |
| Sensitivity at -4 dBm, 10 seeds a corner | 15.95 to 16.05 | 16 in all 40 samples, the least Miller swing 193 mV (slow_hot) | met |
| Peak Vce of any HBT at 3.63 V, -40 and 125 C | at most 1.5 V | 1.382 V at worst (a first follower of the Miller loop, fast_hot devices at 3.63 V and -40 C) | met |
| Test mode count | within 1 edge | 16 edges, error 0 at every corner | met |
| Test mode pass flag | 1 | 1 at every corner | met |
| Power at tt | at most 165 mW | 112.0 mW | met |
| Miller output with the input removed, 10 seeds a corner | at most 10 mV | at most 1.36 mV (fast_hot sample 8), mostly the common mode settling from the held start; at most 0.15 mV differential | met |
| Bias current 5 us after a 1 us ramp, after a 10 ms ramp and after a static release | at least 50 uA | 109.9 uA at worst (slow_cold) | met |
| Division after leaving test mode under running clocks (the project's own row) | 15.95 to 16.05 | 16 at every corner, judged 12 to 19.9 ns | met |
| Core alone, Miller output at 24.125 GHz, 2 dBm (core configuration) | 1.95 to 2.05 | 2 at every corner; DRC and LVS clean | met |
| Worst vcc drop in the core's wiring (the project's own row) | at most 10 mV | 6.84 mV (fast_hot), 4.64 mV (tt) | met |
| Sinks' sources against the ground sense pin (the project's own row) | at most 2 mV | 1.70 mV (fast_hot) | met |
| Current density of any wire and any via against the kit's DC limits (the project's own rows) | at most 1 | 0.88 (wire) and 0.78 (via), fast_hot | met |
| Loop nets' series resistance times extracted capacitance (the project's own row) | at most 0.5 ps | 0.49 ps (fast_hot and slow_hot), 0.43 ps (tt) | met |
| Model against transistors at tt, both locking edges at 2 dBm | within 250 MHz | 108 MHz (lower, model 16.88 against 16.99 GHz), 91 MHz (upper, model 36.59 against 36.68 GHz); model from block runs of the extracted core, against the chain with the extracted core | met |
| Self-test logic bench around the model | no failure | 0 failures (RTL and model in Icarus, no netlist) | met |
| Reset test of the self-test logic | no unknown output | 0 (RTL in Icarus) | met |
| Self-test logic through the OpenROAD flow, slow and fast corners, 5 % derate | slack at least 0, no violation | setup 2.68 ns, hold 0.119 ns, 0 violations (routed logic block, flow bench) | met |
| slow_cold, Miller tail sink at 35 of 40 fingers (12.5 % low), 24.6 GHz at 2 dBm and 24.125 GHz at -4 dBm (the project's own rows) | 15.95 to 16.05 | 16 and 16, with 241 and 243 mV of single-ended Miller swing (div16 bench) | met |
| slow_cold, 15 fF more on each Miller output, 24.6 GHz at 2 dBm and 24.125 GHz at -4 dBm (the project's own rows) | 15.95 to 16.05 | 16 and 16, with 221 and 225 mV | met |
| slow_cold upper range edge at 2 dBm and at 6 dBm (the project's own rows) | at least 26 and 25.5 GHz | 32.10 and 32.29 GHz (lower edge 15.10 GHz at 6 dBm) | met |
| Power at tt, the design's own budget (the project's own row) | at most 120 mW | 112.0 mW | met |
| Quadrature phase error, iq_en high, 24.125 GHz at 2 dBm, every corner (the project's own row) | at most 3 degrees | 0.31 (tt), 0.43 (slow_cold), 0.19 (fast_hot), 0.33 (slow_hot) | met |
| Quadrature phase error with 10 seeds a corner (the project's own row) | at most 3 degrees | 1.81 (tt), 2.15 (slow_cold) and 1.86 (fast_hot) at worst; 5.39 at slow_hot (sample 7), the other nine slow_hot seeds within 2.2 | open at slow_hot |
| I and Q amplitude imbalance with 10 seeds a corner (the project's own row) | at most 0.5 dB | 0.19 dB at worst (slow_cold) | met |
| I and Q swing into 100 ohm and 50 fF a pin (the project's own row) | at least 300 mV peak differential | 64 mV (slow_cold), 81 mV (tt), 103 mV (fast_hot), 85 mV (slow_hot) | open |
| Division with iq_en high, and with iq_en switched under the running input (the project's own rows) | 15.95 to 16.05 | 16 and 16 at every corner | met |
| Added power with iq_en high at tt, and current with it low (the project's own rows) | at most 20 mW and 10 uA | 12.4 mW and 2.7 uA, the buffers and the duty corrector | met |

Every planted fault is caught: the straight slave-to-master feedback in a divide-by-2 (div16_typ),
the self-test reset without test_en (logic bench), a feedback capacitor on the wrong quad base
(LVS), the Miller tail sink drawn with half its fingers (core_div2, at slow_hot) and a vcc riser
landing on its strap through one cut (wiring via density).

### Margins

| Quantity | Value | Run |
|---|---|---|
| Range edges at 2 dBm | tt 16.99 to 36.68 GHz, slow_cold 15.35 to 32.10 GHz, fast_hot 18.79 to 39.66 GHz, slow_hot 13.44 to 25.85 GHz; a failing point was found on both sides at every corner | range bench, sign-off run, extracted core |
| Margins of the Miller loop at slow_hot | divides by 16 with the Miller tail sink at 35 of 40 fingers at 24.6 GHz and 2 dBm (126 mV single-ended swing) and at 24.125 GHz and -4 dBm (146 mV); with 15 fF more on each Miller output it divides at neither (42 and 41 mV left); the upper edge, 25.85 GHz, is below the 26 GHz that slow_cold is held to | div16 bench at slow_hot with the margin rows' settings, signoff sim, extracted core of aef8bf5 |
| Model edges at 2 dBm against the chain | 108 and 91 MHz at tt | model bench, sign-off run, model and extracted core |
| Wiring that extraction adds to the loop | 24 to 25 fF on each Miller output, 28 fF on each first-follower node, 39 fF on each second-follower node, 31 to 34 fF on each quad-base net, 12 fF on each lag node, 40 fF on the lower pair's tail | `make extract`, Magic, commit aef8bf5 (wiring bench's net capacitances) |
| Loop wiring's series resistance | 15.2 and 14.6 ohm on the quad-base nets, 11.6 ohm on the second-follower nodes, 4.2 ohm on the lower pair's tail, at most 23.2 ohm (lower-pair bases) at fast_hot and slow_hot | wiring bench, sign-off run, drawn geometry |
| Supply wiring at fast_hot | 6.84 mV worst vcc drop (diode collector), 3.10 mV worst ground rise (Miller tail), 1.70 mV between the sinks' sources and the sense pin | wiring bench, sign-off run, drawn geometry |
| Wiring in series with the 100 ohm input termination | 26.4 ohm at tt, 23.5 ohm at slow_cold, 30.6 ohm at fast_hot and slow_hot (pins to the two 51 ohm resistors and between them on vcm_in); 111 ohm at 27 C and 120 ohm at 125 C before the input nets were widened, when single cuts joined them | wiring bench, sign-off run, drawn geometry; the earlier figures from the bench's `termination` function on the wiring graph of commit 7b9a2ad |
| Supply wiring before the redraw | about 30 mA/um in one 0.4 um Metal3 vcc track and 0.1 to 0.3 V of drop, by hand; the first redraw read 14.8 mV of vcc drop, 2.74 mV on the sinks, 3.5 times the wire limit and 1.3 ps | design review, and the wiring bench at fast_hot on the first redraw |
| Miller swing at the slow corners | 285 mV single-ended at slow_cold and 224 mV at slow_hot at 2 dBm; 270 to 289 mV and 193 to 229 mV at -4 dBm with the seeds | div16 bench, sign-off run, extracted core |
| Sensitivity | all 40 samples divide by 16 at -4 dBm, each started from the nominal solution held on every node (.ic) | div16 bench, sign-off run, extracted core |
| Sensitivity curve (model) | least dividing level of the chain at 24.1 GHz -22.5 dBm at tt, -21.9 dBm at slow_cold, -20.7 dBm at fast_hot and -11.5 dBm at slow_hot; model edges at 2 dBm within 34 to 140 MHz of the chain's at every corner; two points near the lower ends not bracketed (datasheet, Sensitivity) | `make sensitivity`, model and extracted core of aef8bf5 |
| Unit current spread at slow_cold | 2.57 % (sigma over mean, 30 seeds) of a Miller-tail copy on VBN, with the bias core, copy pair and VBN diode built from matched units; 5.1 % with single devices; the aim of 3 % is met | bias_spread bench with `--samples 30`, signoff sim, schematic of commit 120b430 |
| Unit current at the corners | 135.9 uA at tt, 109.9 uA at slow_cold, 168.3 uA at fast_hot, 122.9 uA at slow_hot | startup bench, sign-off run, schematic |
| Peak Vce at 3.63 V | tt 1.362 V (-40 C) and 1.309 V (125 C), slow devices 1.366 and 1.335 V, on the inbuf input pair; fast_hot devices 1.382 and 1.297 V, on a first follower of the Miller loop; 1.25 V at worst in test mode | vce bench, sign-off run, extracted core |
| Peak Vce with mismatch | 1.266 to 1.274 V in all 10 seeds at slow devices, 3.63 V and 125 C (1.174 to 1.212 V in test mode), each with the chain dividing (346 to 429 mV of differential Miller swing in the normal-mode run) | vce bench with `--samples 10`, signoff sim, extracted core of aef8bf5 |
| Power | 112.0 mW at tt against 165 mW and the design's own 120 mW; 78.3 mW at slow_cold, 158.0 mW at fast_hot and 95.1 mW at slow_hot, all with iq_en low; with iq_en high 124.0, 86.7, 175.4 and 106.7 mW | div16 and iq benches, sign-off run, extracted core |
| Hottest HBT above ambient | 11.3 K at tt, 9.1 K at slow_cold, 13.9 K at fast_hot and 10.1 K at slow_hot | div16 bench (printed as hot_rise_k), sign-off run, extracted core |

The Miller loop's gain is least at slow_hot, with slow HBTs at 125 C. The unit current of the
bias has a Vbe share beside its PTAT share, so it is 0.90 of typical there, while Vt is a third
larger than at 27 C. The loop meets its rows there because the lower pair has no emitter
degeneration, which lets the input buffer's drive switch it fully, the input buffer's loads are
150 ohm, and the mux takes the Miller outputs on a one-finger pair. None of these costs current,
and every other corner gained more range than slow_hot did. At slow_hot the loop has the least
margin (table above and design notes, No division with slow transistors at 125 C). The bias
core, its copy pair and the VBN diode are built from matched units, and every chain run holds its
start (the same circuit's solution without mismatch) on every node until the transient starts,
which lets all the sensitivity samples run. The quadrature mode (iq_en) brings I and Q out of the
first static stage at fin/4. Its nominal phase is within 0.5 degrees of 90 at every corner. The
first stage's clock duty moves the phase 1.8 degrees a percent and would spread 48 to 52 percent
over the seeds, so a duty corrector (`cells/dcc.spice`), on with iq_en, holds the clock's mean
near zero with a trim current on the mux loads. Every seed is within 3 degrees at tt, slow_cold
and fast_hot, while one slow_hot seed is 5.39 degrees off, which stays open. Its swing row cannot
be met beside its 20 mW power row (design notes, Quadrature output), and the buffers are sized
for the power row.

The crossed corners that the locked corners leave out (ss at 3.63 V and -40 C, ff at 2.97 V and
125 C, and the passives and HBTs at the opposite extreme to the MOS process) were run once with
each block's shortest bench (`make crossed`, with `benches/crossed.toml`) on the design before the
core was redrawn for its current and before the Vbe share. Every block worked there. They were
not run again on this design. Slow devices at 125 C are now a corner of their own (slow_hot), with
a row of the project's own at VCC 3.63 V and VDDL 1.26 V.

### CI time

The fresh-clone `.ci/run` of commit aef8bf5 took 30.7 minutes on 8 cores: 24 s of tests and
1821 s of sign-off, with the drawn core's sign-off beside the chain's. The sign-off used 230.1 CPU
minutes (printed by `.ci/run`). It runs at most 16 chain runs at once (`CHAIN_JOBS`), besides the
range searches' and the model bench's own workers; with a slot for every run, about 70 ngspice
runs had shared the cores and each took about 1.7 times its CPU time alone. The slow_hot corner
added about a quarter to the CPU time, and the quadrature benches take 56.2 of the CPU minutes.

| Bench | CPU minutes | Runs |
|---|---|---|
| range | 8.7 (tt), 5.1 (slow_cold), 5.6 (fast_hot), 5.9 (slow_hot), 5.3 (slow_cold at 6 dBm) | 12 transients at tt and 8 at each other search, two at a time, from the expected edges |
| div16 | 0.76 to 1.25 a run, 50.5 in all | one a run, 49 runs with the sensitivity seeds and the margin rows |
| iq | 1.04 to 1.30 a run, 51.5 in all | one a run, 44 runs with the seeds; iq_toggle 3.2 and iq_power 1.5 more |
| model | 17.8 at tt | block runs at six levels, chain runs, and one chain run with iq_en high |
| testmode | 7.5 (tt), 8.2 (slow_cold), 7.5 (fast_hot) and 8.7 (slow_hot) | one a corner, 912 ns with the self-test logic in d_cosim |
| vce | 1.42 to 2.05 a run, eight runs | normal mode and test mode in each |
| mode_exit | 1.5 to 1.7 a corner | one a corner |
| quiet | 0.22 to 0.40 a sample, 13.3 for 40 samples | one a sample |
| wiring | 0.39 to 0.54 a corner | one simulation of the core a corner, then the resistor networks |
| flow | 0.95 | the stock OpenROAD flow, one thread |

Each command bench prints its own CPU time as cpu_minutes; the decks' figures are ngspice's
transient analysis time. The range and model searches start at their expected edges, which
come from a probe search of this design, and walk a step at a time when an edge has moved.

![div16 waveform](doc/figures/div16_tt.png)

The figure is made by `doc/figures/plot_div16.py` from the div16 run at tt of the sign-off run of
commit aef8bf5 (extracted core).

## Sign-off

The project's sign-off is the `signoff` command, a tool that the project needs and does not contain.
`signoff run signoff/lawdiv.toml` runs every bench at the specification's corners and holds each
figure to the locked limits in `signoff/lawdiv.limits.toml`. `signoff run signoff/core.toml` checks
the drawn core (DRC, LVS, extraction), holds its own row to `signoff/core.limits.toml`, and holds
the wiring bench's figures to the project's own rows there. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open
items, `signoff/pending`, which CI prints.

## Set-up and use

The machine needs ngspice 45, Icarus Verilog, KLayout, Magic, Netgen, Yosys and OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME` (`/opt/orfs/flow` by default), the IHP SG13G2 kit under
`$PDK_ROOT` and the `signoff` command. Two commands do the rest on a fresh machine:

| Command | What it does |
|---|---|
| `make signoff` | installs the Python packages, draws and extracts the core, checks the lock and runs the sign-off of every configuration in `signoff/` |
| `make test` | installs the Python packages and runs the tests (pytest) |

`.ci/run` runs both and prints the open items. The longer runs are make targets:

| Target | What it does |
|---|---|
| `make layout`, `make extract` | draws the core into `build/layout/core.gds`, then adds Magic's extraction |
| `make figures` | redraws the core layout picture |
| `make flow`, `make logic-figure` | runs the self-test logic through the stock OpenROAD flow into `build/flow`, then draws the routed block |
| `make sensitivity` | runs the model bench at every corner with the model's sensitivity curve and three transistor points beside it, then plots them |
| `make range-full` | runs the range search at every corner from the band outwards, without the expected edges that the sign-off's search tries first |
| `make range-twice` | runs the range bench at tt with two settling times |
| `make crossed` | runs each block's shortest bench at the crossed corners |
| `make tables` | rebuilds the npn13G2 gm and fT tables |

The layout needs KLayout (for the kit's PCells) and gdstk, which `requirements.txt` brings.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, the drawn `core` (inbuf and miller), and the top level `lawdiv.spice` |
| `layout/` | the core's gdstk script (which also writes the wiring's resistor graph), its PCell helper, and the configuration that make extract uses |
| `benches/` | ngspice decks of the core, test mode, start-up and the blocks, and the Icarus testbenches of the model and the self-test logic |
| `src/lawdiv/` | edge counter, quadrature measurement, whole-chain command benches (div16, quiet, range, vce, iq), the model bench and its Icarus runs, the logic and flow benches, the core's wiring bench, self-heating device list, extracted-netlist switch, gm and fT table generator |
| `rtl/` | self-test logic in SystemVerilog, and the real-number model of the chain in `rtl/model/` |
| `flow/` | the OpenROAD flow set-up of the self-test logic (config.mk, constraint.sdc and the script) |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `tables/` | generated npn13G2 tables (do not edit) |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | datasheet, design notes, the design review, and the figures with the scripts that make them |
