Lawdiv divide-by-16 prescaler
=============================

Lawdiv divides the differential signal of a 24 GHz FMCW radar VCO by 16 and hands a 1.2 V CMOS
clock near 1.5 GHz to the synthesizer's counters. It is built on IHP SG13G2. The first divider is
a regenerative (Miller) divider around an npn13G2 Gilbert cell, fed by an input buffer with an
on-chip 100 ohm termination. Three static ECL divide-by-2 stages and a CML-to-CMOS converter
follow. A test mode routes a production tester's 200 MHz clock past the input buffer and the
Miller divider into the static chain, and self-test logic on sg13g2_stdcell counts the divided
edges and flags pass or fail.

.. code-block:: text

   rf_p/n --> inbuf --> miller (fin/2) --> mux --> div2 --> div2 --> div2 --> c2mos --> div_out
                                           ^  |    12 GHz   6 GHz    3 GHz    1.5 GHz     |
   tclk_p/n -------------------------------+  +--> c2mos (tester clock) --> selftest <----+
   test_en, rst_n -------------------------------------------------------------^   |
                                           (test_en also selects the mux)          +--> st_done, st_pass
   bias --> VBN and level references for every block
   first div2's master and slave --> iqbuf (iq_en) --> i_p/n, q_p/n at fin/4
   first div2's clock mean --> dcc (iq_en) --> trim current from the mux loads

Every figure below names the run that made it and the netlist it used. "Extracted core" means
that the input buffer and Miller divider were simulated as Magic extracts them from the drawn
core, inside the chain, with the other blocks as schematics with estimated wire loads. Magic's
extraction here carries the wiring's capacitance but not its resistance, so no simulated netlist
has a wire's or a via's resistance in it. The figures of the section Core wiring, which the
wiring bench solves from the drawn geometry and the kit's values, stand in for it. "Model" means
the real-number SystemVerilog model. The sign-off run is the CI run of ``make signoff`` on a
fresh clone (README, section Results).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Pin
     - Type
     - Function
   * - vcc
     - supply
     - bipolar supply, 2.97 to 3.63 V
   * - vddl
     - supply
     - logic supply of the converters and the self-test logic, 1.14 to 1.26 V
   * - gnd
     - supply
     - ground. The bias cell's VBN reference must return on its own line to the core's ground
       sense pin (see Core wiring)
   * - rf_p, rf_n
     - analog in
     - VCO input, 100 ohm differential on chip (two 51 ohm resistors, with the wiring's
       resistance in series, see Core wiring), common mode set inside to VCC - 0.45 V; drive it
       through DC blocks
   * - tclk_p, tclk_n
     - analog in
     - tester clock, 100 ohm differential on chip to an internal common mode near VCC - 0.15 V
   * - test_en
     - CMOS in
     - VDDL level; high selects the tester clock and releases the self-test logic
   * - rst_n
     - CMOS in
     - VDDL level; low resets the self-test logic
   * - div_out
     - CMOS out
     - fin/16 in normal mode, tclk/8 in test mode, rail to rail on VDDL
   * - tclk_out
     - CMOS out
     - CMOS copy of the tester clock, the self-test logic's clock
   * - st_done, st_pass
     - CMOS out
     - self-test verdict; st_pass is valid when st_done is high
   * - iq_en
     - CMOS in
     - VDDL level; high turns on the quadrature outputs, low leaves them without current
   * - i_p, i_n, q_p, q_n
     - CML out
     - quadrature outputs at fin/4, Q lagging I by 90 degrees, each for a 100 ohm differential
       LO port with 50 fF a pin; both at VCC with iq_en low

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - VCC
     - 2.97
     - 3.3
     - 3.63
     - V
   * - VDDL
     - 1.14
     - 1.2
     - 1.26
     - V
   * - Ambient temperature
     - -40
     - 27
     - 125
     - C
   * - Input power, available from a 100 ohm differential source
     - -4
     - 2
     -
     - dBm
   * - Tester clock (test mode), 0.4 V peak differential, 150 ps edges
     -
     - 200
     -
     - MHz
   * - div_out load in the chain's benches: four sg13g2_dfrbp_1 clock pins at their typical
       Liberty capacitance (12 fF) and 20 fF of wire; the converter's block bench drives four
       simulated flip-flops
     -
     - 32
     -
     - fF

The chain was simulated at 2 dBm and -4 dBm, and the block runs of the model also at -10 and
6 dBm. No whole-chain run covers levels above 2 dBm. The corners of every figure are tt (3.3 V,
1.2 V, 27 C), slow_cold (ss, 2.97 V, 1.14 V, -40 C, and the passives and HBTs at their worst
case), fast_hot (ff, 3.63 V, 1.26 V, 125 C, best case) and slow_hot (ss, 2.97 V, 1.14 V, 125 C,
worst case). At slow_hot the chain is also run with VCC at 3.63 V and VDDL at 1.26 V.

Electrical characteristics
--------------------------

Min and max are over the four corners, with the mismatch seeds where a row has them. Typ is tt.

.. list-table::
   :header-rows: 1
   :widths: 30 22 10 10 10 8 30

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Run, netlist
   * - Division ratio
     - 24.125 GHz, 2 dBm
     - 16
     - 16
     - 16
     -
     - div16 bench, sign-off run, extracted core
   * - Lower edge of the dividing range
     - 2 dBm
     - 13.44
     - 16.99
     - 18.79
     - GHz
     - range bench, sign-off run, extracted core
   * - Upper edge of the dividing range
     - 2 dBm
     - 25.85
     - 36.68
     - 39.66
     - GHz
     - range bench, sign-off run, extracted core
   * - Division at -4 dBm
     - 24.125 GHz, 10 seeds a corner
     - 16
     - 16
     - 16
     -
     - div16 bench, sign-off run, extracted core; all 40 samples
   * - Miller swing at -4 dBm, single-ended
     - 24.125 GHz, 10 seeds a corner
     - 193
     - 386 to 412
     - 523
     - mV
     - div16 bench, sign-off run, extracted core
   * - Power, both supplies
     - 24.125 GHz, 2 dBm, iq_en low
     - 78.3
     - 112.0
     - 158.0
     - mW
     - div16 bench, sign-off run, extracted core
   * - div_out frequency
     - 24.125 GHz input
     -
     - 1.5076
     -
     - GHz
     - div16 bench, sign-off run, extracted core
   * - div_out duty cycle
     - 24.125 GHz, 2 dBm
     - 49.3
     - 50.4
     - 52.8
     - %
     - div16 bench, sign-off run, extracted core
   * - Peak Vce of any HBT
     - 3.63 V, -40 and 125 C, 2 dBm and test mode
     -
     -
     - 1.382
     - V
     - vce bench, sign-off run, extracted core
   * - Miller output with the input removed
     - 10 seeds a corner, peak to peak
     - 0.009
     -
     - 1.36
     - mV
     - quiet bench, sign-off run, extracted core
   * - Bias current after start-up
     - 1 us and 10 ms ramps, static release
     - 109.9
     - 135.9
     - 168.3
     - uA
     - startup bench, sign-off run, schematic
   * - Hottest HBT above ambient
     - 24.125 GHz, 2 dBm
     - 9.1
     - 11.3
     - 13.9
     - K
     - div16 bench, sign-off run, extracted core
   * - Test-mode count error
     - 200 MHz tester clock
     - 0
     - 0
     - 0
     - edges
     - testmode deck, sign-off run, extracted core and the self-test logic
   * - Test-mode verdict
     - 200 MHz tester clock
     - pass
     - pass
     - pass
     -
     - testmode deck, sign-off run, extracted core and the self-test logic
   * - tclk_out duty cycle
     - 200 MHz tester clock
     - 50.0
     - 50.2
     - 50.5
     - %
     - testmode deck, sign-off run, extracted core
   * - Division after leaving test mode
     - running 24.125 GHz input and tester clock
     - 16
     - 16
     - 16
     -
     - mode_exit deck, sign-off run, extracted core
   * - Model lower edge against the chain
     - tt, 2 dBm
     -
     - 108
     -
     - MHz
     - model bench, sign-off run, model and extracted core
   * - Model upper edge against the chain
     - tt, 2 dBm
     -
     - 91
     -
     - MHz
     - model bench, sign-off run, model and extracted core

Every mismatch sample starts from the same circuit's solution without mismatch, held on every
node until the transient starts. A sample then settles to its own state, so the Miller output
with the input removed also holds the common mode's last drift, up to 1.36 mV of one output's
peak to peak, while its differential output moves at most 0.15 mV.

Sensitivity
-----------

.. image:: figures/sensitivity.png

The curves are the least input level at which the model divides by 16, on a 100 MHz and 0.1 dB
grid from -30 to 10 dBm. The model takes its locking edges from block runs of the extracted core
with its mux and first divide-by-2 at -25, -20, -15, -10, -4 and 6 dBm at the same corner, and
interpolates linearly in dBm between them. The core stops dividing at 24.125 GHz below -20 dBm at
tt, slow_cold and fast_hot and below -10 dBm at slow_hot, and those levels are measured, so every
point of the curves lies between two measured levels. At slow_hot the chain divides at 24.125 GHz
down to -11.5 dBm, 7.5 dB below the specification's -4 dBm. The dots are the least dividing level of the
transistor chain near the lower end of each curve, at 24.125 GHz and near its upper end,
bisected to 1 dB in an 8 dB bracket around the model's level. The x marks a point whose bracket
did not hold. The plot comes from ``make sensitivity`` of commit aef8bf5 (see Recorded runs).

Division range
--------------

.. image:: figures/range.png

The range bench checks every point of the required band at most 0.5 GHz apart and then finds
each edge of the unbroken dividing range, to 100 MHz at tt and 250 MHz elsewhere. The edges lie
outside the band at every corner. The closest is the slow_hot upper edge, 25.85 GHz, 1.25 GHz
above the band's top, because the Miller loop has the least gain with slow HBTs at 125 C. The
figure comes from the range bench of the sign-off run (extracted core).

Quadrature outputs
------------------

With iq_en high, two CML buffers bring the first static stage's master and slave latches out as
I (i_p, i_n) and Q (q_p, q_n) at fin/4, 6.03 GHz for a 24.125 GHz input, with Q lagging I by 90
degrees. Each buffer is a pair of two fingers a side on the latch's own outputs, with 200 ohm
loads, and drives a 100 ohm differential LO port with 50 fF on each pin. With iq_en low the
buffers carry no current and both outputs sit at VCC. The phase error is the distance of the
I-to-Q phase from 90 degrees, from the rising zero crossings of the differential outputs. The
first stage's clock duty moves it 1.8 degrees for each percent, and the Miller and mux offsets
alone would spread that duty from 48 to 52 percent over the seeds. So a duty corrector, on with
iq_en, senses the clock's differential mean where the latches take it and steers a trim current
of three bias units between the two mux loads until only its own offset is left. In the
fresh-clone run of 8b6fa6b, before the mux's Miller-side pair went to one finger, the clock's
mean stayed within 7.5 mV of zero over the seeds, and by 6 ns of the run every seed's mean was
within 0.6 mV of its last value. The phase is judged from 6 to 9.9 ns. With the corrector the
duty stays within 0.7 percent of 50 over the seeds at tt, slow_cold and fast_hot and within
1.6 percent at slow_hot, and the phase error left comes from that duty and from the latches'
and the buffers' own offsets (iq bench of the sign-off run, extracted core). One slow_hot seed
is 5.39 degrees off with its duty at 50.4 percent, and that row stays open at slow_hot.

.. image:: figures/iq_tt.png

The plot is made by ``doc/figures/plot_iq.py`` from the iq run at tt of the sign-off run
(extracted core).

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 8 14

   * - Quantity (24.125 GHz, 2 dBm, iq_en high)
     - tt
     - slow_cold
     - fast_hot
     - slow_hot
     - Unit
     - Limit
   * - Phase error, nominal
     - 0.31
     - 0.43
     - 0.19
     - 0.33
     - deg
     - 3
   * - Phase error, worst of 10 seeds
     - 1.81
     - 2.15
     - 1.86
     - 5.39
     - deg
     - 3 (open at slow_hot)
   * - First stage's clock duty, nominal and over the seeds
     - 49.96, 49.47 to 50.27
     - 49.97, 49.41 to 50.32
     - 49.96, 49.30 to 50.19
     - 49.98, 48.46 to 50.58
     - %
     -
   * - Amplitude imbalance, worst of 10 seeds
     - 0.19
     - 0.19
     - 0.16
     - 0.14
     - dB
     - 0.5
   * - Swing, the smaller of I and Q, peak differential
     - 81
     - 64
     - 103
     - 85
     - mV
     - 300 (open)
   * - Division of div_out, and across iq_en switching
     - 16, 16
     - 16, 16
     - 16, 16
     - 16, 16
     -
     - 15.95 to 16.05
   * - Power with iq_en high
     - 124.0
     - 86.7
     - 175.4
     - 106.7
     - mW
     -

The buffers and the duty corrector add 12.4 mW at tt (limit 20) and draw 2.7 uA from both
supplies with iq_en low (limit 10). With iq_en low the corrector's taps and trim pair still load
the clock and the mux, and with them and their wire estimates the range bench's edges lie 0 to
250 MHz higher than before the corrector, 200 MHz at both edges at tt (design notes, Model
edges 258 MHz from the chain's). The swing row cannot be met
beside the power row: into 100 ohm differential a buffer swings less than 50 ohm times its tail
current, so 300 mV needs more than 6 mA a buffer, and the buffers are sized for the power row.
All figures are from the iq, iq_toggle and iq_power benches of the sign-off run, extracted core.

Margins
-------

The rows of the specification are judged at the corners alone. These figures show how far the
design is from each edge at its weakest corners and at its hottest.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Quantity
     - Value
     - Run, netlist
   * - Power at 24.125 GHz and 2 dBm
     - 112.0 mW at tt, 78.3 mW at slow_cold, 158.0 mW at fast_hot, 95.1 mW at slow_hot, with
       iq_en low; 128.2 mW at slow_hot with VCC at 3.63 V
     - div16 bench, sign-off run, extracted core
   * - Hottest HBT above ambient
     - 11.3 K at tt, 9.1 K at slow_cold, 13.9 K at fast_hot, 10.1 K at slow_hot
     - div16 bench, sign-off run, extracted core
   * - Peak Vce at 3.63 V, -40 and 125 C
     - tt 1.362 and 1.309 V, slow devices 1.366 and 1.335 V, on the inbuf input pair; fast
       devices 1.382 and 1.297 V, on a first follower of the Miller loop; 1.25 V at worst in
       test mode
     - vce bench, sign-off run, extracted core
   * - Peak Vce with mismatch, slow devices, 3.63 V, 125 C
     - 1.266 to 1.274 V over 10 seeds (1.174 to 1.212 V in test mode), the chain dividing in
       each (346 to 429 mV of differential Miller swing)
     - vce bench with ``--samples 10``, signoff sim, extracted core of aef8bf5
   * - Upper range edge at slow_hot
     - 25.85 GHz at 2 dBm (lower edge 13.44 GHz)
     - range bench, sign-off run, extracted core
   * - Upper range edge at slow_cold
     - 32.10 GHz at 2 dBm and 32.29 GHz at 6 dBm (lower edge 15.35 and 15.10 GHz)
     - range bench, sign-off run, extracted core
   * - Miller tail sink at 35 of 40 fingers
     - divides by 16 at 24.6 GHz and 2 dBm and at 24.125 GHz and -4 dBm, with 241 and 243 mV of
       single-ended Miller swing at slow_cold and 126 and 146 mV at slow_hot
     - div16 bench, sign-off run (slow_cold) and signoff sim (slow_hot), extracted core
   * - 15 fF more on each Miller output
     - at slow_cold divides at 24.6 GHz and 2 dBm (221 mV) and at 24.125 GHz and -4 dBm
       (225 mV); at slow_hot divides at neither (42 and 41 mV left)
     - div16 bench, sign-off run (slow_cold) and signoff sim (slow_hot), extracted core
   * - Unit current spread at slow_cold
     - 2.57 percent (sigma over mean, 30 seeds) of a Miller-tail copy on VBN, with the bias
       core, its copy pair and the VBN diode built from matched units (5.1 percent with single
       devices)
     - bias_spread bench, signoff sim, schematic

Three sigmas of the unit current's spread are 7.7 percent, so the tail at 35 of its 40 fingers
(12.5 percent low) is beyond them, at slow_hot as well. The Miller loop has the least margin at
slow_hot. Its upper edge there lies 1.25 GHz above the band, and extra capacitance on the Miller
outputs is the margin that falls short. Extraction puts 24 to 25 fF of wiring there, and at
slow_hot 15 fF more stops the loop. The slow_hot figures that the sign-off run does not make come
from the div16 bench run by hand with the margin rows' settings.

Output waveform
---------------

.. image:: figures/div16_tt.png

div_out at tt with 24.125 GHz at 2 dBm, from the div16 bench of the sign-off run (extracted core).

Test mode
---------

.. image:: figures/testmode.png

With test_en high the mux passes the tester clock and div_out is tclk/8. After reset, the logic
waits 16 tclk periods, counts div_out rising edges over the next 128, and asserts st_done with
st_pass when the count is within one edge of 16. With test_en low the logic is held in reset and
both flags stay low. The picture is the testmode deck of the sign-off run at tt (extracted core,
the self-test logic in Icarus through ngspice's d_cosim).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Self-test logic
     - Value
     - Run
   * - Cells, core area
     - 87, 5343 um2
     - OpenROAD flow, sign-off run
   * - Worst setup slack, slow and fast corners, 5 % derate
     - 2.68 ns
     - OpenROAD flow, sign-off run
   * - Worst hold slack
     - 0.119 ns
     - OpenROAD flow, sign-off run
   * - Routing DRC, antenna and unrouted nets
     - 0
     - OpenROAD flow, sign-off run
   * - Logic bench failures, reset unknowns
     - 0, 0
     - logic bench (Icarus, around the model), sign-off run

Layout
------

.. image:: figures/core_layout.png

The drawn core (input buffer and Miller divider), 274.7 um by 88.9 um, clean in the kit's KLayout
DRC and matched in LVS (core configuration of the sign-off run). The picture is drawn from the GDS
of ``make layout``.

Core wiring
-----------

vcc runs on a strap of Metal3 to TopMetal2 over the resistor row and ground on a strap of Metal1
to TopMetal1 under the current sinks, each with a pin at both side edges (TopMetal1), and every
drop is sized for its current at fast_hot. The bias cell's VBN reference must return on its own
line to the core's ground sense pin (Metal2, on the bottom edge 135.45 um from the left), so that
VBN is referred to the ground that the core's sinks see. The Miller outputs leave on Metal4 at the
bottom edge. The README gives the pins' places.

The simulated netlists carry the wiring's capacitance but not its resistance. The wiring bench
solves the drawn wiring as a resistor network at the kit's high-corner resistances, with the
metals' temperature coefficient at the corner's temperature, fed with the mean current of every
device terminal of the extracted core dividing at that corner. Its figures stand in for the
missing resistance (wiring bench, core configuration of the sign-off run, drawn geometry):

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10 8

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - slow_hot
     - Limit
     - Unit
   * - Worst drop from the vcc pins to a device terminal
     - 4.64
     - 3.21
     - 6.84
     - 4.99
     - 10
     - mV
   * - Sinks' sources against the ground sense pin
     - 0.99
     - 0.59
     - 1.70
     - 1.25
     - 2
     - mV
   * - Worst wire current against the kit's DC limit
     - 0.68
     - 0.51
     - 0.88
     - 0.64
     - 1
     -
   * - Worst via current against the kit's DC limit
     - 0.59
     - 0.45
     - 0.78
     - 0.57
     - 1
     -
   * - Largest series resistance of a Miller loop net times its extracted capacitance (an upper
       bound of the lag that the wiring adds)
     - 0.43
     - 0.39
     - 0.49
     - 0.49
     - 0.5
     - ps
   * - Wiring in series with the 100 ohm input termination (pins to the two 51 ohm resistors,
       and between them on vcm_in)
     - 26.4
     - 23.5
     - 30.6
     - 30.6
     - none
     - ohm

The series resistance runs from where the signal enters a loop net (its drivers, joined) to its
farthest load. The bias resistors of the quad and lower-pair bases, which feed those nets through
kilohms, are left out. Device capacitance is not in the time constant. The input termination
is 102 ohm of rppd with the wiring above in series, up to about 128 ohm at tt with the wiring at
the kit's high corner. The input match is not simulated.

.. image:: figures/logic_layout.png

The self-test logic after the stock OpenROAD flow, 110 um by 110 um, drawn from the routed GDS of
a flow bench run with ``signoff sim`` (the same figures as the sign-off run).

What was not simulated
----------------------

- Noise and jitter. No .noise run was made, so the datasheet gives no phase noise or jitter
  figure.
- Input match (S11) and the package, bond wires and pads.
- The layout of every block but the core. The bias, mux, static chain and converters are
  schematics with estimated wire loads, and the routed self-test logic is not extracted into
  the analog runs.
- The wiring's resistance, in any simulation. The wiring bench bounds it from the drawn geometry
  (section Core wiring).
- Mismatch beyond the sensitivity, quiet and quadrature rows (10 seeds a corner each) and one seeded peak-Vce
  run outside CI (section Margins), and the crossed corners inside CI. Each block's shortest bench
  was run once at ss with 3.63 V and -40 C, at ff with 2.97 V and 125 C, and with the passives and
  HBTs opposite to the MOS process (``make crossed``) on the design before the core was redrawn
  for its current, and every block worked there. They were not run again. Slow devices at 125 C
  are the slow_hot corner of every row, at 2.97 V and, for division at 24.125 GHz, at 3.63 V.
- The metal fill and density rules of the routed logic block, ESD, supply rejection and ageing.

Recorded runs
-------------

``make sensitivity`` runs the model bench at every corner with the model's curve and the chain's
points beside it. The run behind the plot above (extracted core of commit aef8bf5, the four
corners side by side) gave:

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 44

   * - Corner
     - Model edges at 2 dBm (GHz)
     - Chain edges at 2 dBm (GHz)
     - Chain points: frequency, model level, chain level
   * - tt
     - 16.88 to 36.59
     - 16.99 to 36.68
     - 17.3 GHz, -20.4 and -22.4 dBm; 24.1 GHz, -23.5 and -22.5 dBm; 34.5 GHz, -12.2 and
       -13.2 dBm
   * - slow_cold
     - 15.15 to 32.15
     - 15.25 to 32.20
     - 15.7 GHz, -20.5 dBm and still dividing at -24.5 dBm, the bottom of its bracket (a miss);
       24.1 GHz, -21.9 and -21.9 dBm; 31.7 GHz, -8.8 and -9.8 dBm
   * - fast_hot
     - 18.55 to 39.66
     - 18.69 to 39.76
     - 19.0 GHz, -20.2 and -20.2 dBm; 24.1 GHz, -23.7 and -20.7 dBm; 34.5 GHz, -14.5 and
       -14.5 dBm
   * - slow_hot
     - 13.31 to 25.71
     - 13.34 to 25.85
     - 15.5 GHz, -11.8 dBm and still dividing at -15.8 dBm, the bottom of its bracket (a miss);
       24.1 GHz, -10.5 and -11.5 dBm; 25.2 GHz, -6.7 and -7.7 dBm

The chain's edges here come from the model bench's own search, to 100 MHz at every corner. The
model's edges at 2 dBm lie within 34 to 140 MHz of the chain's at every corner, against the
250 MHz that the specification asks at tt. The chain's least level lies within 3 dB of the
model's at every point that was bracketed. Near the lower end at slow_cold and at slow_hot the
chain still divides 4 dB below the model. The block run at the next level down (-25 dBm at
slow_cold, -15 dBm at slow_hot) does not divide at 24.125 GHz, and the model takes such a level
as having no region at all, while the chain divides near the lower edge. The block searches
start from 24.125 GHz, so a region away from it is not measured.

On an earlier design, before the core was redrawn for its current, the planted lag-capacitor
fault (12 fF drawn as 24 fF in the Miller loop) moved the model's edges at tt from 16.09 and
31.30 GHz to 14.33 and 28.35 GHz (model bench at tt run with ``signoff sim`` on the patched copy,
extracted core from the patched layout). The redrawn core has no lag capacitor, and the circuit
fault is now the Miller tail sink drawn with half its fingers, which the core's own row catches.
The model bench was not run with it.
