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
12 GHz (see `doc/design_notes.rst`).

## Results

All figures come from the schematic (no part is drawn yet) and from the sign-off run that `.ci/run`
makes, at the three locked corners: tt (3.3 V, 27 C), slow_cold (ss, 2.97 V, -40 C) and fast_hot
(ff, 3.63 V, 125 C). Range figures marked "or beyond" are the ends of the search bracket, where the
chain still divided.

| Specification row | Limit | Result | Status |
|---|---|---|---|
| Division by 16 at 24.125 GHz, 2 dBm, tt | 15.95 to 16.05 | 16 | met |
| Division by 16 at 24.125 GHz, 2 dBm, every corner | 15.95 to 16.05 | 16 at every corner | met |
| Division range at tt, 2 dBm | 22.5 to 25.5 GHz | 20.9 GHz or below to 27.1 GHz or beyond | met |
| Division range at every corner, 2 dBm | 23.6 to 24.6 GHz | 23.1 to 26.2 GHz (fast_hot), 22.0 or below to 25.9 GHz (slow_cold) | met |
| Stretch range at tt | 21.5 to 26.5 GHz | 20.9 GHz or below to 27.1 GHz or beyond | met (stretch) |
| Sensitivity at -4 dBm, 10 seeds a corner | 15.95 to 16.05 | 16 in all 29 samples that ran; fast_hot sample 2 stops in ngspice's operating point | open |
| Peak Vce of any HBT at 3.63 V, -40 and 125 C | at most 1.5 V | 1.453 V (slow_cold, 125 C) | met |
| Test mode count | within 1 edge | 16 edges, error 0 at every corner | met |
| Test mode pass flag | 1 | 1 at every corner | met |
| Power at tt | at most 165 mW | 112.3 mW | met |
| Miller output with the input removed, 10 seeds a corner | at most 10 mV | 0.42 mV at worst in the 29 samples that ran; fast_hot sample 2 stops in ngspice's operating point | open |
| Bias current 5 us after a 1 us ramp, after a 10 ms ramp and after a static release | at least 50 uA | 94.4 uA at worst (slow_cold) | met |
| Model against transistors, both locking edges | within 250 MHz | model not built | open |
| Self-test logic bench, reset test, flow | no failure, no negative slack | not built | open |

The whole-chain decks run with HBT self-heating off (see `doc/design_notes.rst`). The locking edges
did not move between 3 ns and 6 ns of settling: before the idle tester port was AC-terminated, the
range bench at fast_hot gave 23.0 and 26.2 GHz with both settling times (`signoff sim` runs, the
second with `LAWDIV_SETTLE=6e-9`). After that change the sign-off run gives 23.1 and 26.2 GHz, and
the 6 ns run was not repeated. A run of `.ci/run` on a fresh clone took 24 minutes on 8 cores.

![div16 waveform](doc/figures/div16_tt.png)

The figure is made by `doc/figures/plot_div16.py` from the div16 run at tt of that sign-off run.

## Sign-off

The project's sign-off is the `signoff` command, a tool that the project needs and does not contain.
`signoff run signoff/lawdiv.toml` runs every bench at the specification's corners and holds each
figure to the locked limits in `signoff/lawdiv.limits.toml`. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open
items, `signoff/pending`, which CI prints.

## Set-up and use

The machine needs ngspice 45, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff`
command. Two commands do the rest on a fresh machine:

| Command | What it does |
|---|---|
| `make signoff` | installs the Python packages, checks the lock and runs the whole sign-off |
| `make test` | installs the Python packages and runs the tests (pytest) |

`.ci/run` runs both and prints the open items. `make tables` rebuilds the npn13G2 gm and fT tables,
and `make range-twice` runs the range bench at tt with two settling times.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `lawdiv.spice` |
| `benches/` | ngspice decks behind the specification's rows, and block benches |
| `src/lawdiv/` | edge counter, command benches (range, vce), gm and fT table generator |
| `rtl/` | self-test logic in SystemVerilog |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `tables/` | generated npn13G2 tables (do not edit) |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | design notes and the design review |
