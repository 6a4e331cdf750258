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

## Results

RESULTS_TABLE

## Sign-off

The project's sign-off is the `signoff` command, a tool that the project needs and does not contain.
`signoff run signoff/lawdiv.toml` runs every bench at the specification's corners and holds each
figure to the locked limits in `signoff/lawdiv.limits.toml`. `signoff run signoff/core.toml` checks
the drawn core (DRC, LVS, extraction) and holds its own row to `signoff/core.limits.toml`. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open
items, `signoff/pending`, which CI prints.

## Set-up and use

The machine needs ngspice 45, Icarus Verilog, KLayout, Magic, Netgen, the IHP SG13G2 kit under
`$PDK_ROOT` and the `signoff` command. Two commands do the rest on a fresh machine:

| Command | What it does |
|---|---|
| `make signoff` | installs the Python packages, draws and extracts the core, checks the lock and runs the sign-off of every configuration in `signoff/` |
| `make test` | installs the Python packages and runs the tests (pytest) |

`.ci/run` runs both and prints the open items. `make layout` draws the core into
`build/layout/core.gds`, `make extract` adds Magic's extraction, `make figures` redraws the layout
picture, `make tables` rebuilds the npn13G2 gm and fT tables, and `make range-twice` runs the range
bench at tt with two settling times. The layout needs KLayout (for the kit's PCells) and gdstk,
which `requirements.txt` brings.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, the drawn `core` (inbuf and miller), and the top level `lawdiv.spice` |
| `layout/` | the core's gdstk script, its PCell helper, and the configuration that make extract uses |
| `benches/` | ngspice decks of the core, test mode, start-up and the blocks |
| `src/lawdiv/` | edge counter, whole-chain command benches (div16, quiet, range, vce), self-heating device list, extracted-netlist switch, gm and fT table generator |
| `rtl/` | self-test logic in SystemVerilog |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `tables/` | generated npn13G2 tables (do not edit) |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | design notes and the design review |
