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
```

The Miller loop has two followers with an RC section between them in its feedback path. Without the
extra lag the fin + fin/2 product cancels the divided wave and the loop never starts above about
12 GHz. The input buffer and the Miller divider are drawn as one cell, `core`, by the short gdstk
script `layout/core.py`, and every bench behind a row of the specification simulates the core as
Magic extracts it, inside the transistor chain (see `doc/design_notes.rst`).

![core layout](doc/figures/core_layout.png)

The core is 272.6 um by 84.1 um. The Miller quad is common-centroid in its row, the lower pair
sits in ABBA order beside its coupling capacitors, the two feedback paths and the cross-connection
are mirrored about one axis with equal lengths, and the outputs leave on Metal4 at the bottom edge,
beside the mux. The picture is made from the GDS by `doc/figures/plot_core_layout.py`.

A real-number SystemVerilog model of the chain (`rtl/model/`) takes its locking edges from block
runs of the extracted core with its mux and first divide-by-2 at -10, -4 and 6 dBm, made by the
model bench at the same corner, and maps the sensitivity curve (`make sensitivity`). The self-test
logic (`rtl/selftest.sv`) has a self-checking testbench around that model, a reset test in
Icarus, and goes through the kit's stock OpenROAD flow (`flow/`).

## Results

The figures come from a run of `.ci/run` on a fresh clone of commit 852c558 (`make signoff`; 25.0
minutes for the whole `.ci/run` on 8 cores). Every bench behind a row simulates the extracted core
inside the transistor chain, with each npn13G2 at a temperature set from its own dissipation in the
run without mismatch (the test-mode decks use the kit's thermal node). The other blocks are
schematics. The corners are tt (3.3 V, 27 C), slow_cold (ss, 2.97 V, -40 C) and fast_hot (ff, 3.63
V, 125 C). The datasheet, `doc/datasheet.rst`, has the pins, operating conditions and electrical
characteristics.

| Specification row | Limit | Result (extracted core) | Status |
|---|---|---|---|
| Division by 16 at 24.125 GHz, 2 dBm, tt | 15.95 to 16.05 | 16 | met |
| Division by 16 at 24.125 GHz, 2 dBm, every corner | 15.95 to 16.05 | 16 at every corner | met |
| Division range at tt, 2 dBm | 22.5 to 25.5 GHz | 16.25 to 31.22 GHz | met |
| Division range at every corner, 2 dBm | 23.6 to 24.6 GHz | 13.6 to 24.85 GHz (slow_cold), 19.29 to 37.88 GHz (fast_hot) | met |
| Stretch range at tt | 21.5 to 26.5 GHz | as above | met (stretch) |
| Sensitivity at -4 dBm, 10 seeds a corner | 15.95 to 16.05 | 16 in the 26 samples that ran; fast_hot samples 2, 6, 7 and 10 fail ngspice's operating point | open |
| Peak Vce of any HBT at 3.63 V, -40 and 125 C | at most 1.5 V | 1.440 V at worst (inbuf input pair, slow_cold devices at 3.63 V and 125 C); 1.29 to 1.30 V at -40 C | met |
| Test mode count | within 1 edge | 16 edges, error 0 at every corner | met |
| Test mode pass flag | 1 | 1 at every corner | met |
| Power at tt | at most 165 mW | 112.0 mW | met |
| Miller output with the input removed, 10 seeds a corner | at most 10 mV | at most 0.28 mV (fast_hot sample 8) | met |
| Bias current 5 us after a 1 us ramp, after a 10 ms ramp and after a static release | at least 50 uA | 94.4 uA at worst (slow_cold) | met |
| Division after leaving test mode under running clocks (the project's own row) | 15.95 to 16.05 | 16 at every corner, judged 12 to 19.9 ns | met |
| Core alone, Miller output at 24.125 GHz, 2 dBm (core configuration) | 1.95 to 2.05 | 2 at every corner; DRC and LVS clean | met |
| Model against transistors at tt, both locking edges at 2 dBm | within 250 MHz | 160 MHz (lower, model 16.09 against 16.25 GHz), 80 MHz (upper, 31.30 against 31.22 GHz); model from block runs of the extracted core, against the chain with the extracted core | met |
| Self-test logic bench around the model | no failure | 0 failures in 9 cases (RTL and model in Icarus, no netlist) | met |
| Reset test of the self-test logic | no unknown output | 0 (RTL in Icarus) | met |
| Self-test logic through the OpenROAD flow, slow and fast corners, 5 % derate | slack at least 0, no violation | setup 2.68 ns, hold 0.119 ns, 0 violations (routed logic block, flow bench) | met |

### Margins

| Quantity | Value | Run |
|---|---|---|
| Range edges at 2 dBm | tt 16.25 to 31.22 GHz, slow_cold 13.6 to 24.85 GHz, fast_hot 19.29 to 37.88 GHz; a failing point was found on both sides at every corner | range bench, sign-off run |
| Model edges at 2 dBm against the chain | 80 to 220 MHz at the three corners (tt 160 and 80 MHz in the sign-off run) | model bench, sign-off run, and `make sensitivity` on commit 1207643; model against the chain, both with the extracted core |
| Lag window, before drawing | 0 to 30 fF more on each Miller output, at least 60 fF more on each feedback follower node, at slow_cold and fast_hot | lagwindow bench, schematic, 25 fF lag capacitor |
| Lag window, drawn core | under 5 fF more on each Miller output and 10 fF more on each feedback follower node at slow_cold and 24.6 GHz; fast_hot takes 30 fF | lagwindow_core bench, extracted, 12 fF lag capacitor |
| Wiring that extraction adds | 15 to 16 fF on each Miller output, 21 fF on each feedback follower node, 25 fF on each quad base | `make extract`, Magic |
| Miller bias at slow_cold | 255 mV differential swing with the nominal VBN; 162 mV with VBN 4.4 mV low; the loop stops with VBN 10.6 mV low | div16 deck run to 12 ns with a current drawn from VBN, extracted |
| Sensitivity | every sample that ran divides by 16 at -4 dBm; the Miller swing at slow_cold is 101 to 224 mV single-ended | div16 bench, sign-off run |
| Peak Vce | 1.440 V against 1.5 V at slow_cold and 125 C, on the inbuf input pair; 1.32 V at worst in test mode | vce bench, sign-off run |
| Power at tt | 112.0 mW against 165 mW; 65.9 mW at slow_cold and 184.9 mW at fast_hot | div16 bench, sign-off run |
| Hottest HBT above ambient | 11.5 K at tt, 7.5 K at slow_cold and 17.1 K at fast_hot | div16 bench (printed as hot_rise_k) |

The slow_cold Miller loop is the design's weak point. Its loop gain at 24.125 GHz is only just
above one there, so a few femtofarads more on the Miller outputs or 10 mV less on VBN stop it.
The design notes keep this as an open item. The fix is more Miller current at cold without more
swing at 125 C, where the followers' Vce is highest. A bias current with a Vbe share beside the PTAT
share did that in a trial sign-off run (slow_cold range up to 27.1 GHz, peak Vce 1.36 V), but a
fast_hot quiet sample then failed its operating point and the run took 35 minutes, so it is not in
this design yet.

The crossed corners that the locked corners leave out (ss at 3.63 V and -40 C, ff at 2.97 V and
125 C, and the passives and HBTs at the opposite extreme to the MOS process) were run once with each
block's shortest bench (`make crossed`, with `benches/crossed.toml`) on this design. Every block
works there: the bias starts (108 to 170 uA), the drawn core divides by 2 (Miller swing 242 to
462 mV, extracted), the mux passes both inputs with at most 1.5 mV of the tester clock in normal mode, the
three divide-by-2 stages divide, and the converter swings rail to rail with 48.9 to 54.6 percent
duty at 2 GHz. The converter bench first failed its operating point at ss, 3.63 V and -40 C, and
converges with the node shunt that the other block benches have.

### CI time

The fresh-clone `.ci/run` of this work took 25.0 minutes on 8 cores: 36 s of tests and 24.4
minutes of sign-off, with the drawn core's sign-off beside the chain's. The chain's runs ended in
this order (minutes into its sign-off): model bench 8.0, range searches 9.5 to 11.5, test-mode
decks 17.4 to 18.9, mode_exit 18.3 to 19.0, div16 and its seeds 21.9, vce 23.1, then the two
planted faults to 24.2.

| Bench | CPU minutes | Runs |
|---|---|---|
| range | 14.1 (tt), 10.3 (slow_cold), 10.3 (fast_hot) | 12, 8 and 8 transients, two at a time, from the expected edges |
| div16 | 1.1 to 1.6 a run, 36.7 in the 29 runs that ended | one a run, 33 runs with the sensitivity seeds |
| model | 18.3 at tt | 15 block runs and 5 chain runs, six at a time |
| testmode | 17.4, 17.2 and 18.7 | one a corner, 912 ns with the self-test logic in d_cosim |
| vce | 2.4 to 2.8 a run, six runs | normal mode and test mode in each |
| mode_exit | 2.8 to 3.3 a corner | one a corner |
| quiet | 0.4 to 0.6 a sample, 15.1 for 30 samples | one a sample |
| flow | 1.7 | the stock OpenROAD flow, one thread |

Each command bench prints its own CPU time as cpu_minutes; the decks' figures are ngspice's
transient analysis time. A run costs about a third more CPU time with eight beside it than alone
(testmode at tt took 13.9 CPU minutes alone). The runs before three changes took 38.3 and 33.2
minutes for the same benches; this one took 25.0 (design notes, section Simulation cost). The range
and model searches start at their expected edges and walk a step at a time when an edge has moved,
two runs a side where it has not. They run at the decks' priority, and the independent runs (div16
and its seeds, vce, quiet) at nice 19, so those fill the cores that the searches leave while they
bisect. And the counter's first flip-flop on div_out is its Liberty pin capacitance, as the other
three were, which made a div16 run 15 % faster.

![div16 waveform](doc/figures/div16_tt.png)

The figure is made by `doc/figures/plot_div16.py` from the div16 run at tt of that sign-off run.

## Sign-off

The project's sign-off is the `signoff` command, a tool that the project needs and does not contain.
`signoff run signoff/lawdiv.toml` runs every bench at the specification's corners and holds each
figure to the locked limits in `signoff/lawdiv.limits.toml`. `signoff run signoff/core.toml` checks
the drawn core (DRC, LVS, extraction) and holds its own row to `signoff/core.limits.toml`. Its last line is the verdict, and only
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
| `layout/` | the core's gdstk script, its PCell helper, and the configuration that make extract uses |
| `benches/` | ngspice decks of the core, test mode, start-up and the blocks, and the Icarus testbenches of the model and the self-test logic |
| `src/lawdiv/` | edge counter, whole-chain command benches (div16, quiet, range, vce), the model bench and its Icarus runs, the logic and flow benches, self-heating device list, extracted-netlist switch, gm and fT table generator |
| `rtl/` | self-test logic in SystemVerilog, and the real-number model of the chain in `rtl/model/` |
| `flow/` | the OpenROAD flow set-up of the self-test logic (config.mk, constraint.sdc and the script) |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `tables/` | generated npn13G2 tables (do not edit) |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | datasheet, design notes, the design review, and the figures with the scripts that make them |
