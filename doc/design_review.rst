Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the
plan. They worked concrete cases through it by hand, and the plan was fixed where a case failed.
This table keeps each failing case with the test or run that covers it now and what that run
showed. Runs named ``ci`` are the sign-off run of the continuous integration (``make signoff``),
whose report is ``build/signoff/lawdiv/report.json``; the figures marked so come from the
fresh-clone run of commit aef8bf5. Since the core was drawn, ``ci`` runs simulate
it as extracted by Magic inside the transistor chain, with the other blocks as schematics, and every
other result says which netlist it used.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - With the input removed, the input buffer passes its own offset to the Miller lower pair at
       full gain, so a loop gain below 0.5 from the offset leaves too little dividing gain.
     - blocking
     - The input buffer is AC-coupled into the lower pair (bases at VLB). The lower pair's
       25 ohm of degeneration a side went when slow_hot needed its gain (N9), and its offset
       alone still leaves the loop quiet.
     - quiet bench, 10 seeds at every corner, with the lower-pair current imbalance printed
       beside the Miller output. Miller output at most 1.36 mV peak to peak in all 40 samples, most of it the common mode still settling from the held start, and at most 0.15 mV differential (ci). Met.
   * - R2
     - The kit's HBT mismatch is a 10 percent area spread on every instance whatever its Nx, and
       ``m`` copies share one draw.
     - margin
     - Matched pairs are separate instances in parallel (two fingers a side in the Miller lower
       pair and the input pair, eight in the bias core).
     - quiet and sensitivity rows with seeds, on the extracted core. quiet: at most 1.36 mV in all 40 samples (ci). Sensitivity: all 40 samples divide by 16 at -4 dBm (ci). The bias core, its copy pair and the VBN diode are matched units too (see N3). Met.
   * - R3
     - A symmetric, noiseless deck starts the Miller loop only from round-off, so the locking
       edge depends on the record length.
     - blocking
     - Every normal-mode run gets the same start kick on the quad bases and is judged after a
       fixed settling time. The kick is a 60 ps current pulse of 60 uA into one quad base and out
       of the other (about 20 mV), because an ``.ic`` kick broke the operating point under the
       mismatch models.
     - ``make range-twice``: range bench at tt with 3 ns and 6 ns of settling. Both settling times give the same edges at fast_hot, 23.0 and 26.2 GHz, and the same bracket ends at tt, 20.9 and 27.1 GHz (range bench, settle 3 ns and 6 ns, run before the idle tester port was AC-terminated). Met on the first cut's schematic. Not repeated on the extracted core.
   * - R4
     - A ratio averaged over 25 periods reads 16.04 with one slipped cycle.
     - risk
     - The division figure is the worst single output period counted in input periods.
     - ``tests/test_edges.py``: one slip in 40 periods reads 17, one short period reads 15, and a
       15 and a 17 in either order read 17. Passed.
   * - R5
     - An HBT select pair driven by the VDDL-level test_en would see 2.37 V.
     - blocking
     - No HBT select pair. sg13_lv transmission gates switch each data pair's HV NMOS sink.
     - vce bench in both modes, testmode at every corner. Peak Vce 1.382 V at worst over both modes, and testmode passes at every corner with a count error of 0 (ci). Met.
   * - R6
     - The input pair's worst Vce is at the crossing and with no input, not at the peak.
     - margin
     - vcm_in = VCC - 0.45 V.
     - vce bench at 2 dBm and in test mode with no RF input. The input pair is the worst device at 2 dBm with tt and ss devices, 1.366 V with ss devices at 3.63 V and -40 C, a first follower of the Miller loop with ff devices, 1.382 V at -40 C, and the worst in test mode is 1.25 V on the mux's follower (ci, with the testmode bench's tester drive). Met.
   * - R7
     - An off latch clock device sees Vbe + dV + re I when the pair above floats up.
     - margin
     - Rows added to the plan's Vce table, and no select pair.
     - vce bench in test mode, where stages 2 and 3 clock slowly. Test-mode peak 1.25 V, on the mux's follower (ci). Met.
   * - R8
     - An AC-coupled, resistor-biased converter cannot hold a 25 MHz level.
     - blocking
     - The converter is DC-coupled through sg13_hv_pmos mirrors.
     - c2mos block bench at 25 MHz and 2 GHz at slow_cold, testmode at every corner. The c2mos block bench holds 1.14 V and about 0 V over 20 ns flat parts at slow_cold, with 49.6 to 54.9 percent duty at 2 GHz over the three corners. testmode counts 16 edges and passes at every corner (ci). Met.
   * - R9
     - PTAT tails reach 1.47 times typical at fast_hot, and devices above 2 mA a finger leave the
       model card's range and self-heat.
     - risk
     - At most 2 mA a finger at typical, gm and fT tables at all four corners.
     - ``tables/npn13g2_*.csv`` from ``make tables``; div16 and range at fast_hot. Tables committed. div16 divides at fast_hot, with a range of 18.79 to 39.66 GHz there, and the hottest HBT runs 13.9 K above ambient (ci). Met.
   * - R10
     - The CPU budget of the plan did not close.
     - blocking
     - Bracketed bisection to 100 MHz, full sweeps as make targets, each fault on its cheapest
       row.
     - CI wall time and the sign-off's CPU time, recorded in the README. The fresh-clone run of
       ``.ci/run`` of commit aef8bf5, with the slow_hot corner, took 30.7 minutes on 8 cores, and
       its sign-off used 230.1 CPU minutes, so 2 cores would need about 115 minutes, over the
       plan's 90. The run of 8b6fa6b, before slow_hot, took 24.6 minutes and 182.9 CPU minutes,
       and the run of 719945b, before the duty corrector, 23.2 minutes and 169.4. Runs of
       the redrawn core before the matched-unit bias and the quadrature mode took 10.3 to 11.7
       minutes and 74.4 to 86.3 CPU minutes, and earlier designs 43.9, 38.3, 33.2 and 25.0
       minutes. The 2-core time was not measured. Fixed.
   * - R11
     - A quiet figure between 0.001 and 0.316 mV reads to signoff as lacking its unit's prefix.
     - risk
     - The quiet bench lists its figure in ``as_printed``, uses a fixed window (8 to 10 ns) and
       prints the offset beside it.
     - quiet row at every corner with seeds. quiet figure listed as printed and read at every corner with seeds (ci). Met for the figure.
   * - R12
     - A level-A tester clock into the converter's level-B pair saturates it.
     - blocking
     - Fixed levels at every block boundary, and a level-B copy of the tester clock from the mux.
     - testmode at every corner, vce bench in test mode. testmode counts 16 edges and passes at every corner, and Vce in test mode is at most 1.25 V (ci). Met.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - S1
     - A free-running chain sampled at 200 MHz can alias to exactly 16 counts, so a part whose
       tester-clock path is broken passes.
     - blocking
     - The self-test counts div_out edges with a saturating counter clocked by div_out itself,
       enabled by the window synchronised into that domain, and compares after the window.
     - ``tests/test_selftest.py`` with a free-running 1.625 GHz div_out, which must fail.
       10 cases pass, among them the free-running 1.625 GHz div_out, which counts 63 and fails. Fixed.
   * - S2
     - No bench puts the extracted core in the chain, so the binding rows would be judged on the
       schematic.
     - blocking
     - Once the core is drawn, every bench behind a binding row replaces the schematic inbuf and
       miller with the extracted netlist inside the full chain.
     - Every bench behind a binding row simulates the extracted core in the chain (ci). Fixed.
   * - S3
     - The range bench finds two edges but never checks the band between them.
     - blocking
     - The range bench checks every required band point at most 0.5 GHz apart and reports the
       edges of the unbroken dividing range around 24.125 GHz.
     - range bench at every corner. tt 16.99 to 36.68 GHz, slow_cold 15.35 to 32.10 GHz, fast_hot 18.79 to 39.66 GHz, slow_hot 13.44 to 25.85 GHz, and every band point divides (ci, extracted core). Fixed.
   * - S4
     - The 1 us supply ramp can start the bias by capacitive injection even when the start-up
       branch is dead.
     - blocking
     - A start-up branch that works at DC, and a 10 ms ramp and a static release beside the 1 us
       ramp, with the lowest settled current reported.
     - startup bench at every corner. The lowest settled current of the three cases is 109.9 uA, at slow_cold (ci). With the start-up device removed, the core stays off in the ramps at tt and slow_cold (startup bench). Fixed.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - M1
     - The loop's lag rests on passive parts, the second followers slew on falling edges, and
       about 10 to 15 fF of drawn wiring on the output or feedback nodes would use up the
       slow_cold margin.
     - risk
     - Every follower is two Nx = 1 fingers, and the RC section is 200 ohm, which keeps the lag
       linear. On the core redrawn for its current there is no lag capacitor, because the wiring
       of the lag nodes supplies it, and the bias has a Vbe share for more loop gain at slow_cold.
     - Follower dips at tt fell from 106 to 62 mV (first) and 54 to 48 mV (second), with the
       feedback node falling at 22.5 instead of 17.9 mV/ps (frontend-level deck, schematic). Lag
       window before drawing, with 25 fF in the section: 0 to 30 fF more on the Miller outputs and
       at least 60 fF on the feedback nodes at slow_cold and fast_hot (lagwindow bench,
       schematic). Extraction adds 15 to 16 fF on each output and 21 fF on each feedback node. On
       the extracted core with the 12 fF section, 5 fF more on each output stops the core at
       slow_cold and 24.6 GHz, and 15 fF more on each feedback node (lagwindow_core bench,
       extracted, the core before it was redrawn for its current). On the redrawn core the
       12 fF capacitor stopped the slow_cold loop at 24.6 GHz and none divides at 26 GHz (core
       bench with ``--at fin``, extracted). With the lower pair undegenerated (N9) the upper
       range edge is 32.10 GHz at slow_cold and 25.85 GHz at slow_hot, where 15 fF more on each
       output stops the loop (ci, and div16 bench at slow_hot, signoff sim). The lag window of the
       redrawn core has not been measured again. Open risk at slow_hot.
   * - M2
     - Whole-chain decks ran with HBT self-heating off, while the inbuf followers run 22 K above
       ambient at tt and 31 K at fast_hot.
     - risk
     - Every whole-chain run sets each npn13G2's dtemp from its own dissipation, in three passes
       of the same circuit without mismatch. Hot followers are split into two Nx = 1 fingers at no
       power cost. The test-mode decks keep the kit's thermal node.
     - selfheat bench at fast_hot (schematic, no mismatch): the inbuf follower runs 15.58 K above
       ambient with the kit's thermal node and 15.57 K with dtemp, and the supply current differs
       by 0.02 percent. The hottest device of the chain is 11.3 K above ambient at tt and 13.9 K
       at fast_hot (ci). Every row's bench runs with self-heating (ci). Fixed.
   * - M3
     - fast_hot sample 2 of the sensitivity and quiet rows stopped in ngspice's operating point.
     - blocking
     - Every run first solves the same circuit without mismatch at the same corner, with its
       self-heating passes, and starts the sample from that solution with those dtemps, now
       held on every node (.ic) until the transient starts, where a .nodeset had only guided
       ngspice's own operating point. The idle mux emitters are held by 100 kOhm to VCC
       instead of floating.
     - quiet and sensitivity, all 40 samples of each run, and all sensitivity samples divide by
       16 (ci). With the .nodeset, samples had failed at every solver setting tried (N7 and the
       design notes). Fixed.
   * - M4
     - The range bench stopped at the ends of its search bracket at tt and slow_cold.
     - blocking
     - The expected edge and the step beyond it first, then a walk of at most four steps
       where the edge has moved, then probes at 1, 3, 6, 10 and 15 GHz beyond each end of the
       band, two at a time, and bisection to 100 MHz at tt and to 250 MHz at the other
       corners. A side with no failing
       probe prints edges_found = 0. ``make range-full`` runs the probes alone.
     - ``tests/test_range.py`` (edges far outside the band found, the probe limit reported, one
       and several workers give the same edges, the coarser step elsewhere, edges at, inside and
       beyond their expected edge found). Range bench (ci,
       extracted): tt 16.99 to 36.68 GHz, slow_cold 15.35 to 32.10 GHz, fast_hot 18.79 to
       39.66 GHz, slow_hot 13.44 to 25.85 GHz, with a failing point found on both sides at every
       corner. Fixed.
   * - M5
     - A test_en change under a running tester clock stopped the fast_hot run, and the testmode
       bench avoided the case.
     - risk
     - The stop was not reproduced with the first cut's cells. Its probable cause is the
       chain's latches waiting exactly balanced for the first tester edge, so the testmode deck
       kicks each slave output at the start and raises test_en with a tester edge. A second
       deck, mode_exit, drops test_en under a running tester clock and a running 24.125 GHz
       input, and the project's row mode_exit_ratio holds the division from 12 to 19.9 ns after
       the switch. Leaving test mode sagged VBN and stopped the slow_cold Miller loop, so the
       mux's switched sinks now take their own reference, VBM.
     - testmode (entry under a running tester clock) and mode_exit at every corner: count error
       0, pass 1, and division by 16 after exit, with a differential Miller swing of 522 mV peak to
       peak at slow_cold and 389 mV at slow_hot from 18 to 20 ns (ci). Fixed.
   * - M6
     - The binding rows were judged on the schematic core.
     - blocking
     - The core (inbuf and miller) is drawn by ``layout/core.py``, clean in the kit's KLayout
       DRC and matched by Magic and netgen, and its extracted netlist runs inside the whole
       chain in every bench behind a binding row.
     - core configuration: DRC and LVS pass, core_div2 reads 2 at every corner on the extracted
       core, and the layout fault (a feedback capacitor on the wrong quad base) is caught by LVS
       (SIGNOFF PASS, ci). On the extracted core the chain divides by 16 at every corner at
       2 dBm, with 112.0 mW at tt (ci). The core redrawn for its current keeps DRC, LVS and the
       core row clean (ci), with the wiring rows of N1 and N2. Fixed.

Review of the drawn core, the model and the datasheet
-----------------------------------------------------

One reviewer read the netlists, the layout script, the benches, the notes, the datasheet and the
sign-off configuration, and ran a clean-clone CI and the chain from an unequal source into a
counter of kit flip-flops. N1 to N5 are that review's findings, N6 to N9 come from the runs and
documents. The wiring figures come from the ``wiring`` bench of the core configuration, which
solves the drawn wiring as a resistor network at the kit's high-corner resistances (metals at
the corner's temperature) with the currents of the extracted core dividing at that corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - N1
     - The core's supply and ground ran in one 0.4 um Metal3 track and a 0.8 um Metal1 rail
       through single cuts from one pin each, about 30 mA/um against 2 mA/um and 0.1 to 0.3 V
       of drop by hand, while 10.6 mV less VBN stopped the slow_cold loop.
     - blocking
     - vcc on a Metal3 to TopMetal2 strap over the resistor row and ground on a Metal1 to
       TopMetal1 strap under the sinks, each pinned at both edges, with via arrays sized for
       each drop. The bias cell's VBN diode returns on its own line (gref) to a ground sense pin
       beside the Miller tail.
     - wiring bench at every corner (ci): worst vcc drop 6.84 mV (limit 10), sinks' sources
       within 1.70 mV of the sense pin (limit 2), worst wire 0.88 and worst via 0.78 of the kit's
       DC limits, all at fast_hot. The planted single-cut riser is caught by the via row (ci).
       Fixed.
   * - N2
     - The loop nets reached the quad bases and capacitor plates through single-cut stacks and
       thin wires, by hand 50 to 100 ohm in front of about 63 fF.
     - blocking
     - Via arrays of 9 to 28 cuts at every junction of a loop net, wider pads and drops past the
       emitter plates, the feedback capacitors over the middle of the quad with their top plates
       on the quad bases, and the lag re-centred on the redrawn core (no lag capacitor). The
       input nets, which had the same single cuts in series with the 100 ohm termination, now
       land on arrays of 6 to 12 cuts.
     - wiring bench (ci): largest series resistance times extracted capacitance 0.49 ps at
       fast_hot and slow_hot (a quad-base net, 14.6 ohm and 33.6 fF), 0.43 ps at tt and 0.39 ps
       at slow_cold (limit 0.5). The redrawn core divides by 2 from 18 to 26 GHz at slow_cold and from 19 to
       27 GHz at fast_hot (core bench with ``--at fin``, signoff sim), and every row of the chain
       stays met (ci). Wiring in series with the input termination 111 ohm before and 26.4 ohm
       after at tt (wiring bench, ci). Fixed.
   * - N3
     - The bias unit current spreads about 7 percent at slow_cold and 10 percent less stops the
       loop.
     - blocking
     - The Vbe share in the unit current (0.80 of typical at slow_cold instead of 0.69), the
       bias core, copy pair and VBN diode built from matched units, rows at slow_cold with the
       Miller tail sink at 35 of 40 fingers (12.5 percent low) and with 15 fF more on each
       Miller output, and the range at 2 and 6 dBm.
     - bias_spread bench (signoff sim, 30 seeds, schematic): 5.1 percent with single devices,
       2.57 percent with the matched units in the design. div16 bench (ci): the tail at 35 of 40
       fingers divides at 24.6 GHz, 2 dBm (241 mV) and at 24.125 GHz, -4 dBm (243 mV). Range
       edge 32.10 GHz at 2 dBm and 32.29 GHz at 6 dBm (ci). 15 fF more divides at 24.6 GHz and
       2 dBm (221 mV) and at 24.125 GHz and -4 dBm (225 mV) (ci). Fixed at slow_cold; see M1 for slow_hot.
   * - N4
     - The edge counter rounded each period and never judged the mean, so a free-running output
       within 3 percent of fin/16 read 16.
     - risk
     - The counter compares the mean period with the mean of the rounded periods, and a
       free-running output reads its mean.
     - ``tests/test_edges.py``: free-running outputs at 16.3 and 15.7 read 16.3 and 15.7 and
       fail the rows, a locked output with jittered edges reads exactly 16, one slip in 40
       periods reads 17. Every division row reads 16 (ci). Fixed.
   * - N5
     - The vce bench drove the tester port at 0.1 V peak differential against the testmode
       bench's 0.4 V, and the 60 mV margin was judged without mismatch.
     - risk
     - The vce bench uses the testmode bench's tester drive. A seeded run of the worst case is
       recorded as a margin.
     - vce bench with the testmode bench's drive: 1.382 V at worst, 1.25 V in test mode (ci).
       The same bench with slow devices, 3.63 V and 125 C and 10 seeds (signoff sim, outside
       CI), the chain dividing in each: 1.266 to 1.274 V in all ten samples, and 1.174 to
       1.212 V in test mode. Fixed, with the seeded run recorded.
   * - N6
     - The model's sensitivity curve is extrapolated below -10 dBm.
     - scope
     - Block runs of the core at -25, -20, -15, -10, -4 and 6 dBm, down to levels where the core
       no longer divides at each corner, and chain points near both ends and at 24.125 GHz.
     - ``make sensitivity`` (model and extracted core of aef8bf5): every point of the curve lies
       between two measured levels; the chain is within 3 dB of the model wherever bracketed,
       and two points near the lower ends, 15.7 GHz at slow_cold and 15.5 GHz at slow_hot, still
       divide at the bottom of their brackets. model_low and
       model_high met, 108 and 91 MHz (ci). Fixed, with the miss recorded.
   * - N7
     - Four fast_hot sensitivity samples stop in the operating point.
     - blocking
     - Every chain run holds the nominal solution on every node (.ic) through its operating
       point and releases it as the transient starts, the same start for every sample. Solver
       settings, a supply ramp, uic from the nominal solution and a transient power-up from
       zero had each stopped some other sample.
     - div16 bench (ci): all 40 samples divide by 16 at -4 dBm, and all 40 quiet samples run.
       Fixed.
   * - N8
     - The PTAT unit current runs 1.44 times typical at fast_hot.
     - margin
     - The Vbe share (as for N3) brings it to about 1.24 times typical, and a design budget of
       120 mW at tt is a row.
     - Power 112.0 mW at tt, 158.0 mW and hottest HBT 13.9 K above ambient at fast_hot, against
       184.9 mW and 17.1 K before (ci). Fixed.
   * - N9
     - No division anywhere in 23.6 to 24.6 GHz with slow devices at 125 C (slow_hot).
     - blocking
     - Lower pair undegenerated, 150 ohm input-buffer loads, one-finger mux pair; slow_hot in CI.
     - range bench (ci): 13.44 to 25.85 GHz at slow_hot. Fixed.
