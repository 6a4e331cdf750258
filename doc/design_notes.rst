Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures come from the
schematic unless the entry says extracted, which means the core as drawn and extracted by Magic.
Where no bench is named, they come from exploration decks beside the design, which are not kept in
the repository. The named benches were run with ``signoff sim`` at the corner given.

Miller divider
--------------

Loop did not start above 12 GHz
   With one follower between the output and the quad, the loop divided 8 and 10 GHz inputs but
   never started at 16, 20 or 24 GHz, even though the broken-loop gain at fin/2 was 1.37 at 24 GHz.
   The mixer makes fin/2 and 3fin/2 in equal measure, and a wideband loop returns the 3fin/2 wave to
   the quad, where its product with fin lands on fin/2 again. With the short delay of one follower
   that product cancels most of the divided wave. Exploration decks with an ideal delay line after
   the follower (never part of the design) divided at 24 GHz for delays of 8 to 16 ps and failed
   at 2 and 4 ps. The fix is an RC section after the first follower and a second follower before
   the coupling capacitors.

Too much lag at slow_cold
   With 60 fF in the RC section the chain divided at tt and fast_hot but not at slow_cold, where
   the slower devices already add lag. 30 fF divides at all three corners (div16 bench, nominal
   runs), and 6 fF fails at tt and fast_hot. The lag is a fixed RC and does not track the devices,
   so the corners narrow the locking range, which the range bench measures.

Loop gain short of the plan
   With a 4 mA quad tail and 100 ohm loads the broken-loop gain at fin/2 was 1.37. The npn13G2 has
   about 28 ohm of emitter resistance a finger, which degenerates the quad at 1 to 2 mA a finger.
   The quad now runs from a 2 mA tail with two fingers a position and 250 ohm loads. That gives a
   0.5 V swing at 27 C instead of the plan's 0.3 V. The lower-pair degeneration was halved to 25
   ohm a side, which raised the gain at slow_cold. The quiet bench still reads below 0.5 mV with
   seeds at every corner.

Second follower at two Vbe
   From VCC the second followers saw two Vbe plus the swing, 2.14 V at 3.63 V and -40 C (vce
   bench). Their collectors now sit under two diodes and 50 ohm, which brings them to one Vbe plus
   the swing. At 125 C the 0.5 V PTAT swing grows to 0.74 V, and the first followers reached
   1.49 V. A 100 ohm collector resistor on each first follower and the 50 ohm under the diodes
   bring the worst Vce to 1.41 V (vce bench at tt and fast_hot, 3.63 V, 125 C).

Start kick broke the operating point
   The ``.ic`` kick on the quad bases made ngspice's gmin and source stepping fail under the
   mismatch models, so the transient never started. Every normal-mode deck now kicks the loop with
   a 60 ps, 60 uA current pulse into one quad base and out of the other (about 20 mV), and sets
   ``rshunt=1e8`` (10 nA at 1 V on every node) and ``itl1=400``.

Operating point with self-heating
   With HBT self-heating on, the whole-chain operating point failed in 11 of 30 sensitivity runs
   and 4 of 30 quiet runs of the first cut: ngspice reports NaN in the VBIC temperature limiter
   and every node ends as NaN. The kit's card gives each npn13G2 a thermal resistance of
   3.26e3 (4/Nx)^0.9 K/W, 11.35 K/mW for one emitter, so the effect is not small. The input
   buffer's followers ran 22 K above ambient at tt and 31 K at fast_hot, and are now two fingers a
   side. With the thermal node on, the operating point converges at tt and slow_cold in every
   sample but fails in 9 of 10 fast_hot samples (operating-point runs of the whole chain, outside
   the benches). So every whole-chain run keeps the thermal node off (``selfheat=0``) and sets
   each npn13G2's ``dtemp`` from its own dissipation instead: three passes of ``op``, then
   ``dtemp = rth * power`` on every device from the list that ``lawdiv.selfheat`` writes from
   the deck. Both methods converge on the front of the chain at fast_hot without mismatch, where
   the input buffer's follower runs 15.58 K above ambient with the thermal node and 15.57 K with
   ``dtemp``, and the supply current differs by 0.02 percent (``selfheat`` bench, schematic). The
   hottest device in the chain runs about 17 K above ambient at fast_hot. The bias start-up bench
   keeps the thermal node on, because a stall at zero current is what it must show.

Operating point of fast_hot sample 2
   One fast_hot mismatch sample (seed 2) failed its operating point in every solver we tried:
   gmin and source stepping, the transient operating point, KLU, other gmin values, a nodeset on
   the bias core, bleeds on the idle mux emitters. The bias core alone needs gmin stepping at
   125 C, and the chain adds enough near-singular nodes (the static dividers' balanced latches) that
   the stepping runs into NaN for some samples. The seed 2 draws of the bias come first, so the
   sample kept failing while the rest of the circuit changed. Every mismatch run now first solves
   the same circuit without mismatch at the same corner and starts from that solution, with a
   ``.nodeset`` on every node. Sample 2 then converges, and all 33 div16 runs at the three
   corners ran and divided by 16 (div16 bench, schematic), as did the ten fast_hot quiet samples
   (quiet bench, extracted). The nominal run takes the same path.

Operating point with dtemp under mismatch
   With the extracted core in the chain, four mismatch samples of the sensitivity row (tt sample 5
   and fast_hot samples 1, 5 and 6 at -4 dBm) converged in the nominal run and in their first
   self-heating pass, and then failed a later operating point with NaN everywhere (div16 bench,
   extracted). The dtemp passes then moved to the nominal run, and each sample took the nominal
   dtemps and a single operating point from the nominal solution. That made it worse at
   fast_hot, where 5 of 10 samples failed (div16 bench, extracted, fast_hot). In sample 2 the
   transient's first point named the idle pair b of the mux, whose emitter floated. With its
   emitter held (see the mux notes) that sample converges without dtemp. Raising gminsteps and
   srcsteps to 40, gmin to 1e-11 and itl1 to 2000 did not help. In the sign-off run after these
   changes tt and slow_cold ran all 20 samples, and fast_hot samples 2, 6, 7 and 10 still fail.
   In sample 2 the operating point converges with every dtemp at 0, 0.01 K or -0.5 K, and fails
   with the nominal dtemps (up to 17 K, so about 142 C on the hottest devices). The row stays
   open with the samples that fail.

   A fourth attempt looked for where it fails (decks of the CI run's fast_hot sample 2, -4 dBm,
   operating point only). From ngspice's own start the sample converges with every dtemp at 0
   in 4 s. Stepping the dtemps up from that solution converged at a quarter and at half of
   them and failed at 0.55, and with any quarter of the 96 devices at its full dtemp and the
   rest at half it converged, so no single device is to blame. Between dtemp 0 and half, the
   converter's input node moved from 0.98 to 0.72 V and its second stage from 0.004 to 0.16 V:
   the solution slides along the high-gain part of the static chain and the converter. A short
   current into one node at the operating point (a pulse that ends 10 ps into the transient, as
   the kick does) then gave the chain a definite state, and sample 2 converged. In whole div16
   runs (``signoff sim``, extracted core, 10 seeds a corner) it moved the failures rather than
   removing them: 200 uA into the Miller output, with the nominal run that sets the dtemps
   taking it too, ran all ten fast_hot samples, but raised the hottest device's dtemp from
   11.46 to 12.36 K at tt, and 3 of 10 slow_cold samples did not divide; 50 uA there, left out
   of the nominal run, ran slow_cold but lost fast_hot sample 7; 200 uA there lost fast_hot
   sample 10 and the same 3 slow_cold samples; 200 uA into the first divider's clock ran
   slow_cold but lost fast_hot sample 5, which had converged before. None of them went in.

   On the core redrawn for its current, with the Vbe share, fast_hot sample 6 alone fails. A bias
   built from matched units (see the bias notes) changed the draws, and fast_hot samples 1, 6 and
   8 failed, each with every node NaN from the first iteration and a bias core device named
   (div16 bench, signoff sim). The attempts on sample 1 of that bias all failed the same way:
   ngspice's transient operating point with a 20 ns supply ramp (optran 0 0 0 100p 60n 20n, and
   1 1 1 with the usual steps first), the transient started with uic from the nominal solution
   of every node, internal ones included, the operating point without the nodeset and with 100
   gmin and source steps, and every dtemp at 0, 0.5 and 0.9 of its value, so the self-heating
   passes are not the cause on this design. A DC sweep of the temperature from 27 C reaches the
   sample's solution at 125 C, yet the transient's operating point fails even with that solution
   as its nodeset. A gmin of 1 nS instead of 1 pS ran samples 1, 6 and 8, but then the quiet
   bench's fast_hot sample 10 failed, which runs with 0.1 nS and 10 nS and not with 1 pS or
   1 nS. The outcome flips with the solver's settings, so no setting was adopted. A supply ramp
   from zero converges, but the bias's start-up takes microseconds, far longer than a run.

   On the single-unit bias of this design, with the sample's own deck at fast_hot and -4 dBm
   (ngspice alone, op and transient): without the nodeset, sample 6 converges and divides by 16
   (159.2 mW, 421 mV of swing), but then sample 10 fails in the same way (div16 bench, signoff
   sim, 10 seeds). KLU runs sample 10 without the nodeset and not sample 6, with or without it.
   ngspice's transient operating point alone as the power-up (optran 0 0 0 with 10 ns steps
   over 20 us and a 2 us supply ramp, 50 ns over 20 us with 5 us, and 10 ns over 10 us with no
   ramp) fails in both samples with every node NaN, and so does the plain operating point of
   sample 6 without its dtemps. Each run's warning names the 2 kohm base resistor of the Miller
   lower pair, whose voltage has already left the model's 9.9e9 V range, so the NaN starts
   elsewhere in the first iteration. None of these went in.

Every sample from one held start
   What ran every sample was not a solver setting but holding the start. Each run now takes
   the nominal solution, the same circuit's operating point without mismatch after its dtemp
   passes, as ``.ic`` on every node instead of ``.nodeset``: ngspice then solves the operating
   point with every node held there, which leaves only the devices' inner nodes to converge,
   and releases the nodes as the transient starts. The mismatch sample settles to its own
   state from there. With the bias built from matched units, all ten samples at each corner
   divide by 16 at -4 dBm (div16 bench with ``--samples 10``, signoff sim, extracted core), and
   the ten fast_hot quiet samples run (quiet bench). A settling sample shows in the quiet row:
   one output's peak to peak over 8 to 10 ns reaches 1.32 mV in fast_hot sample 8, against
   0.16 mV before, because its common mode still drifts about 0.7 mV/ns as the bias settles,
   while its differential output moves 0.21 mV. The quiet bench prints both.

   A power-up was tried first: the supplies ramped from zero in 10 ns with the other sources
   still, 8 us of transient with uic (the 100 pF bench-side DC blocks on the input pins take
   about 0.7 us to charge through vcm_in), and the run held at the power-up's last voltages.
   It ran fast_hot sample 6, but stopped two or three other fast_hot samples in the power-up
   itself (timestep too small at about 120 to 140 ns, as the bias passed VBN = 0.70 V, with
   the bias core's xq1, the bench's DC-block node or a core HBT named), with and without a
   0.5 pF capacitor across xq1, with 200 ns and 1 us supply ramps, and with longer or shorter
   steps. Taking out blocks of the chain placed the trouble where the first divider meets the
   mux: with either alone the sample powered up. It also doubled each run's time. It did not
   go in.

Slow start of the weakest slow_cold samples
   The three slow_cold samples that stopped dividing with 60 mV on the Miller output at the
   start (samples 3, 7 and 9 at -4 dBm) are the three with the least Miller swing (130, 112 and
   101 mV in the sign-off run), and their div_out gave no whole period between 3 and 6.9 ns.
   Their loops start late enough that another start state pushes division past the start of
   the judged window, so at slow_cold and -4 dBm the start-up time, not only the swing, has
   little margin. The fix is the one noted for the slow_cold loop gain (more Miller current at
   cold).

Followers slewed into the lag capacitor
   With 60 ohm in front of 30 fF, the first followers' 1 mA sinks set the falling edge. Their Vbe
   dipped 125 mV and their current fell to 0.04 mA on each falling edge (frontend bench, tt,
   schematic), so most of the loop's lag came from slewing, which spreads between corners.
   Larger MOS sinks did not help, because a sink of 10 I_u carries about 40 fF of drain
   capacitance per mA, and twice the sink only brought the dip to 105 mV and cost Miller swing.
   Each follower is now two Nx = 1 fingers, and the RC section is 200 ohm, which keeps its lag
   linear. The first followers' dip at tt fell to 62 mV (frontend-level deck, schematic).

Lag window before drawing
   With the 200 ohm, 25 fF section the schematic chain divided with 0 to 30 fF more on each Miller
   output and with at least 60 fF more on each feedback follower node, at 23.6, 24.125 and
   24.6 GHz at slow_cold and fast_hot (lagwindow bench, schematic, judged at the first divider's
   output). The output node is the sensitive one, because slow_cold fails on the gain lost at the
   250 ohm output pole. Attempts with 150 to 300 ohm and 20 to 55 fF, larger sinks, HBT sinks
   (over 1.5 V of Vce) and a 3 mA quad did not widen it. The frontend bench stopped dividing at
   tt once the cells lost their wire estimates, because it lacks the top level's load on the
   Miller outputs, so the window was measured in the lagwindow bench.

Drawn wiring stopped the loop at slow_cold
   The first drawn core divided at tt and fast_hot but not at slow_cold (core bench, extracted).
   Extraction puts 15 to 16 fF of wiring on each Miller output, 21 fF on each feedback follower
   node and 25 fF on each quad base, two to three times the schematic's wire estimates, and that
   extra lag used up the slow_cold margin. Moving the lower pair beside its coupling capacitors,
   the followers against the quad and the output and quad-base wires onto the lowest tracks cut
   the worst nets from about 25 fF to these values, but slow_cold still failed. The lag
   capacitor of the RC section went from 25 fF to about 12 fF (2.8 um), so the drawn wiring now
   supplies part of the designed lag. The extracted core then divides at 24.125 GHz at every
   corner, at 23.6 and 22.5 GHz at fast_hot and at 24.6 GHz at slow_cold, but not at 25.5 GHz at
   slow_cold (core bench with ``--at fin``, extracted).

Lag margin of the drawn core at slow_cold
   With the 12 fF lag capacitor the extracted core divides by 2 with nothing added at 23.6,
   24.125 and 24.6 GHz at slow_cold and fast_hot, but at slow_cold and 24.6 GHz 5 fF more on each
   Miller output stops it, and 15 fF more on each feedback follower node (lagwindow_core bench,
   extracted, steps of 0, 5, 10, 15, 20 and 30 fF). The slow_cold Miller swing is only 100 to
   140 mV single-ended against 560 to 580 mV at fast_hot. fast_hot takes 30 fF on either node
   pair at 23.6 GHz, so it is the slow_cold upper edge that the wiring limits. Faster followers or
   less load on the Miller outputs are needed before the layout is frozen. Not fixed yet.
   The same margin shows as a steep dependence on the tail currents. With the nominal VBN the
   slow_cold chain settles to 255 mV of differential Miller swing at 24.125 GHz. A current
   drawn out of VBN that lowers it by 4.4 mV leaves 162 mV, 10.6 mV lower stops the loop, and
   12 mV higher gives 355 mV (div16 deck run to 12 ns, slow_cold, extracted core). The bias now
   has the Vbe share of the bias notes, and the core as redrawn for its supply current has no
   lag capacitor (see the next notes).

Supply and ground of the first drawn core
   The first drawn core fed vcc through one 0.4 um Metal3 track and its sinks' sources through a
   0.8 um Metal1 rail, from one pin each, with single-cut via stacks. That is about 30 mA/um
   against the kit's 2 mA/um and, by hand, 0.1 to 0.3 V between the pins and the loads and sinks.
   The extraction carries no resistance, so no simulation showed it. vcc now runs on a strap of
   Metal3 to TopMetal2 over the resistor row and ground on a strap of Metal1 to TopMetal1 under
   the sinks, each with a pin at both edges and via arrays every few microns. Each collector
   that feeds from vcc rises on 2.4 um of Metal2 from a pad of 12 cuts, each supply head of a
   load resistor has two columns of cuts, and the bias cell's VBN diode returns on its own line
   to a ground sense pin beside the Miller tail. The wiring bench (fast_hot, extracted currents)
   gives 6.9 mV of worst vcc drop and 1.7 mV between any sink's source and the sense pin.

Resistor under the diodes carried 2.9 mA in 0.4 um
   The 50 ohm resistor under the second followers' diodes is 0.5 um long, so its two heads are
   1.06 um apart and their drops could be 0.4 um wide at most. It carries the second followers'
   whole current, and the wiring bench read 7.1 mA/um in its dcol drop at fast_hot (3.5 times
   the limit) and 0.71 mA a cut in its Via2 array. It now sits right of the diodes, and each
   head leaves sideways on a Metal2 tab to a 1.6 um drop.

Wider loop wiring stopped the slow_cold loop
   The first redraw gave every loop net a 1.0 to 1.2 um track and via arrays, in channels that
   grew by half. Extraction then put 27 fF on each Miller output instead of 15.3 fF and 33 fF on
   each feedback follower node instead of 20.6 fF, and the core stopped dividing at slow_cold
   and 24.125 GHz (core bench, 18 mV of Miller swing). Without the lag capacitor it still
   failed at 24.6 GHz, so the loss was gain, not lag. Inbuf, lower-pair and quad nets now share
   channel slots along the core, which took the channels back to their old height, the Miller
   outputs run on 0.6 um (they carry the load's current only to the first collector), the two
   outputs, the two quad-base nets and the two emitter nets each have an empty slot between
   them, and the Vbe share went into the bias (see the bias notes). The Miller outputs then
   carry 21 to 23 fF.

Lag capacitor on the redrawn core
   With the Vbe share and the redrawn wiring, the 12 fF lag capacitor stopped the slow_cold loop
   at 24.6 GHz (24 mV), 7.5 fF stopped it at 26 GHz and 4 fF divided there with only 42 mV and
   a duty of 0.56, while with no capacitor the core divided at 26 GHz with 154 mV, and fast_hot
   divided from 19 to 23.6 GHz with all of them (core bench with ``--at fin``, extracted, the
   capacitor edited in both netlists). The dl nodes' own wiring and the second followers' bases
   now form the section's capacitor, and the lag capacitor is gone. The redrawn core divides by 2
   at tt from 19 to 28 GHz (not at 17 GHz), at slow_cold from 18 to 26 GHz and at fast_hot from
   19 to 27 GHz (core bench).

Loop wiring resistance
   In the first redraw the quad-base nets ran 70 um from the feedback capacitors at the ends of
   the row to the farthest quad base, through single columns of cuts where the narrow drops met
   their tracks, and the wiring bench put 20 to 38 ohm between the loop nets' drivers and their
   farthest loads, 0.6 to 1.3 ps with their extracted capacitance. The feedback capacitors now
   sit over the middle of the quad with their top plates on the quad bases, so the bottom
   plates' own capacitance loads the followers instead of the 5 kohm base nodes. Drops of loop
   nets land on pads of 9 to 16 cuts, collector and base drops widen once past the emitter
   plate, the quad bases and the supply collectors have pads of 12 cuts, and the capacitors'
   plates come down through arrays of 28 cuts a level. The worst loop net is now a quad-base net
   at 0.49 ps at fast_hot, where the metals' temperature coefficient adds about a third.

Input wiring in series with the termination
   The redrawn core kept the input nets as they were: rf_p and rf_n on 0.4 um Metal3 tracks
   with 0.4 um Metal2 drops landing through one Via2 cut each, and the terminations' common
   point vcm_in the same. The differential current of the 100 ohm termination crosses four of
   those single cuts, and the wiring put 111 ohm in series with the two 51 ohm resistors at the
   kit's high corner and 27 C, 120 ohm at 125 C (the wiring bench's two-point resistance on the
   wiring graph of commit 7b9a2ad). Magic's extraction carries no resistance, so no simulation
   saw it, and it would have left the input far from 100 ohm. The input nets now take their
   slots' full width (0.6 um, 0.8 um and 1.6 um), drops of at least 0.7 um and landing pads of
   6 and 12 cuts as the loop nets do, and the wiring bench prints the figure: 26.4 ohm at tt,
   23.5 ohm at slow_cold and 30.6 ohm at fast_hot (sign-off run of cfb79e4, drawn geometry).
   That is still about a quarter of the resistors, mostly in the drops from the resistors' heads
   to the tracks and their via arrays. DRC and LVS are clean on the new layout. The input match
   (S11) is not simulated.

Tail margin row below three sigmas
   The row that weakens the Miller tail was first set at 36 of 40 fingers, 10 percent, and its
   text called that more than three sigmas of the unit current. That held for the bias built
   from matched units (2.6 percent), which was taken out again; for the single-unit bias in the
   design, 5.1 percent, three sigmas are 15.3 percent. The row then took 33 of 40 fingers,
   17.5 percent, and it was met (div16 bench, fresh-clone runs of 7399f42 and cfb79e4). With
   the matched units back in the bias (2.57 percent, see the bias notes) it takes 35 of 40
   fingers, 12.5 percent, more than three sigmas and more than 10 percent, and it is met
   (fresh-clone run of 120b430).

Margin of the redrawn core at slow_cold
   Before the redraw the slow_cold loop ran with a loop gain just above one: an upper edge of
   24.85 GHz, and 5 fF more on each Miller output or 10.6 mV less VBN stopped it. With the Miller
   tail sink at 33 of its 40 fingers, 17.5 percent of its current and more than three sigmas of
   the unit current's 5.1 percent spread (see the bias notes), the slow_cold chain divides by 16
   at 24.6 GHz and 2 dBm with 135 mV of single-ended swing and at 24.125 GHz and -4 dBm with
   153 mV, and its ten mismatch samples at -4 dBm divide too (div16 bench, signoff sim, extracted
   core). At 36 of 40 fingers, the first setting of the row, it swung 160 mV. The upper range
   edge is 26.35 GHz at 2 dBm and at 6 dBm (range bench, sign-off run). 15 fF more on each
   Miller output still divides at 24.125 GHz and -4 dBm but not at 24.6 GHz and 2 dBm. The core
   alone takes 12.5 fF there and not 15 fF, 15 fF at 23.6 GHz and not 25 fF, and 30 fF at fast_hot at both ends of the band,
   while each second-follower node takes at least 30 fF at both corners (lagwindow_core bench,
   extracted). A lag resistor of 150 instead of 200 ohm, a Miller tail 20 percent larger with
   208 ohm loads, and both together did not divide with 15 fF at slow_cold and 24.6 GHz (core
   bench, both netlists edited). The row stayed open until the fix for slow_hot below.

More attempts at 15 fF on the Miller outputs
   On the chain with the matched-unit bias and the held start (div16 bench, slow_cold,
   24.6 GHz, 2 dBm, extracted core): the tail sink at 48 instead of 40 fingers, drawn, with the
   tracks that its current needed, did not divide (18 to 22 mV); the loop decays from its 20 mV
   start kick over 14 ns, while with 12.5 fF it swings 290 mV differential, and a 200 uA kick
   instead of 60 uA starts it at 15 fF too. Near this edge the loop has two stable states, and
   the small-signal loop gain is what starts it from noise, so the kick stays as it is. Loads
   of 250, 208 and 200 ohm with tails of 60, 58 and 60 fingers (netlist edits) did not divide
   either. The lower pair at half its current density did: twin fingers or Nx = 2 in the netlist
   divide with 162 mV at 15 fF (not at 20 fF), and with the quad doubled as well at 20 fF. Drawn
   as four fingers a side, though, the 60 um pair put 10 fF more on each quad emitter node,
   13 fF more on each lower-pair base and 28 fF more on the tail, and the loop then stopped even
   at -4 dBm and 24.125 GHz. Its wiring also needed wider tracks for the loop's 0.5 ps wiring
   bound. It was taken out; an Nx = 2 lower pair in the same four places would need the kit's
   npn13G2 drawn at Nx = 2 in the layout script. The row stayed open until the fix for slow_hot
   in the next note, which meets it.

No division with slow transistors at 125 C
   At ss, 2.97 V and 125 C with the passives and HBTs at their worst case (the slow_hot corner)
   the chain did not divide anywhere in 23.6 to 24.6 GHz, with the schematic core or the
   extracted one (div16 bench, 25 mV of Miller swing). The loop had been checked at tt,
   slow_cold and fast_hot, and the crossed corners never paired slow devices with 125 C. The
   core bench put the upper edge between 21.0 and 21.25 GHz there, against 26.5 GHz at
   slow_cold (core bench with netlist edits, extracted core, as every figure of this note's
   first two paragraphs). The bias gives 122.9 uA at slow_hot against 135.9 uA at tt (startup
   bench), so the Miller current times its load over Vt is 0.75 of its typical value, an
   npn13G2 at 0.5 mA runs at 174 GHz of fT instead of 250 GHz (npn13G2 tables), and the input
   buffer drove the lower pair with 0.21 V peak differential at 24 GHz, which only half
   switched a pair with 25 ohm of degeneration a side.

   One change at a time: 150 or 300 ohm in the lag section and 10 fF more on each Miller output
   lowered the edge, so the lag was not short. 200 ohm loads with a 25 percent larger tail, for
   the same swing, lowered it to 20.75 GHz, a 20 percent larger Miller tail raised it to
   22 GHz, and a unit current 36 percent larger in every block to about 24 GHz, which the power
   rows do not allow. Without the extracted wiring capacitance of the Miller outputs the core
   divided above 24.125 GHz, so the load on those nodes is where the loop lost. The mux's Nx = 2
   input pair was a large part of it, and at Nx = 1 the edge rose to about 23 GHz. Without the
   lower pair's degeneration it rose above 22 GHz. With both and with 150 instead of 100 ohm
   loads in the input buffer it reached 26.0 GHz.

   Those three changes went in, and none of them costs current. The lower pair's emitters now
   drop straight to the tail's track in the redrawn core. The chain divides at slow_hot from
   13.44 to 25.85 GHz, at VCC 3.63 V, and in all ten seeds at -4 dBm with at least 193 mV of
   Miller swing, and the quiet bench still reads at most 1.36 mV with the seeds (fresh-clone run
   of aef8bf5, extracted core). The other corners gained more than slow_hot did, and the slow_cold rows with
   15 fF more on each Miller output are met. slow_hot is now the corner with the least loop
   gain. It takes the Miller tail at 35 of its 40 fingers but not 15 fF more on each Miller
   output (div16 bench, signoff sim).

Tail wiring after the degeneration went
   With the resistors gone, the lower pair's emitters first rose through ch2 to the tail's old
   track in the top slot, and a riser took the tail back down to its sink. Drops as wide as that
   1.6 um track ran into the pair's own base drops (four spacing faults of the layout script),
   and at 0.6 um the tail net had 10.2 ohm from the emitters to the sink drain in
   front of 51 fF, 0.52 ps against the 0.5 ps wiring row (wiring bench at fast_hot, drawn
   geometry). The emitters now drop 1.0 um wide straight to the tail's track in ch1, beside
   the sink, and the tail net reads 4.2 ohm, 40 fF and 0.17 ps (fresh-clone run of aef8bf5).

Edge counter passed a dying wave
   At slow_cold and 24.125 GHz with 30 fF more on the feedback nodes, the core bench printed
   ratio 2 for a Miller output that was decaying from 20 to 14 mV with a duty of 0.79, which is
   the start kick ringing down, not division (lagwindow_core bench, extracted). The counter only
   checked a least swing of 20 mV in the window. It now also fails a window whose last output
   period swings less than 0.8 of its first.

rppd shorter than the kit draws
   The degeneration resistors and the resistor under the second followers' diodes were 0.49 um
   long, and the kit's rppd is at least 0.5 um (rule Rppd.e). The PCell clamps the length, so LVS
   failed by 2 percent. They are now 0.5 um (51 ohm), and so is the tester termination.

First floorplan too slow even at tt
   With every capacitor in a top row and long Metal4 risers, extraction put 25 to 31 fF on the
   Miller outputs, the feedback nodes, the quad bases and the lower-pair bases, and the core
   stopped dividing even at tt (core bench, extracted). Moving the lower pair beside its coupling
   capacitors gave the largest gain (its bases from 31 to 15 fF). The followers now sit against
   the quad, the feedback and lag capacitors directly above the second followers, and the output
   and quad-base wires on the lowest tracks with spacer tracks between them.

MIM top plate left floating
   Magic joins TopMetal1 to a cap_cmim top plate only over the MIM itself. A tab that touched only
   the plate's edge left every top plate on a net of its own, and LVS reported a port short of a
   top plate. The TopMetal1 tab now runs across the whole plate, with a TopVia1 onto a Metal5
   island outside it (DRC and LVS of the core).

Core bench window against the record end
   The core bench first judged the Miller output up to the last sample of its 6 ns record, so an
   output edge in the last input period had no input crossing after it and the counter refused
   the run (fast_hot at 23.6 GHz, slow_cold at 24.6 GHz). The window now ends at 5.9 ns, as the
   range bench's does.

Feedback polarity
   The straight connection (each follower into the quad base of its own side) divides as well as
   the crossed one, at 20, 24.125 and 28 GHz in the exploration deck. In a double-balanced quad,
   swapping the two LO inputs is the same as swapping the two RF inputs, which is only a half
   period shift of the input. So the polarity of the feedback cannot be a fault that any row
   catches. The first planted Miller fault was a feedback taken from one follower only. Once the
   core was drawn, the chain simulates its extracted netlist, where a schematic patch changes
   nothing, so the Miller's wiring slip is now the layout fault (a feedback capacitor landing on
   the wrong quad base, caught by LVS) and the chain's circuit fault is a straight slave-to-master
   connection in the divide-by-2, which stops the first stage.

Idle tester port pulled the bias
   The normal-mode decks first held the idle tester pins at VCC - 0.15 V through 50 ohm. The
   termination then forced vcm_t, which the bias cell sets through about 1.25 kohm, and with it
   vqb and vlb, which hang below vcm_t in the same string. At slow_cold and fast_hot the Miller
   bases sat 40 to 50 mV away from their design levels. The idle port is now terminated to an AC
   ground through 100 pF, so vcm_t keeps the level that the bias cell gives it.

Input pair's Vce with mismatch
   Ten mismatch seeds at slow_cold, 3.63 V and 125 C gave a peak Vce of 1.390 to 1.531 V (sigma
   48 mV) against 1.440 V without mismatch, and three samples exceed the row's 1.5 V (sample 2 at
   1.531 V, sample 8 at 1.528 V and sample 5 at 1.502 V). Every sample peaks on the inbuf input
   pair (vce bench with ``--samples 10``, extracted core). The peak follows the pair's tail node,
   one Vbe below vcm_in. At the operating point the tail ranged from 2.057 to 2.195 V across the
   seeds and the peak from 1.531 down to 1.390 V, while the collectors moved far less. vcm_in is
   one copy of the unit current dropped across 13.4 um of rppd from VCC, so the unit current's
   spread and the 10 um copy's own mismatch move it directly. The row has no samples, so it still
   reads 1.440 V. With the Vbe share in the bias, which lowers every current at 125 C, and the
   redrawn core, the same run gave 1.339 V without mismatch and 1.294 to 1.386 V in nine of the
   ten samples, again on the inbuf input pair, while sample 6 failed ngspice's operating point at
   the bias core's xq1 (vce bench with ``--samples 10``, extracted core). With the bias built
   from matched units and the held start, all ten samples run, from 1.331 to 1.346 V (vce bench
   with ``--samples 10``, extracted core of commit 120b430).

Bias
----

Core current low
   The core ran at 48 uA instead of 50 uA, because the PTAT voltage at 50 uA is 55 mV rather than
   58 mV. The PTAT resistor was shortened to 4.04 um.

Reference drops high
   The reference sinks sit at 2.2 to 2.9 V of drain voltage, so channel-length modulation makes
   them carry 1.2 to 1.3 times the diode current. The reference resistors were scaled to the
   measured drops.

Vbe share in the unit current
   The unit current is PTAT, 0.69 of typical at slow_cold and 1.44 at fast_hot with the corner
   resistors, so the slow_cold Miller loop runs with a loop gain just above one (see the lag
   margin note) while fast_hot has swing and power to spare. A second resistor from rtop to
   ground (rppd, 0.5 um by 90 um) adds a Vbe share of about a quarter at 27 C, and with the PTAT
   resistor at 7.5 um instead of 4.04 um the typical current stays at 137.5 uA. The unit current
   is then 110.5 uA at slow_cold (0.80) and 171.1 uA at fast_hot (1.24) (startup bench). rhigh
   for the second resistor barely flattened it (0.71 at slow_cold), because its negative TC
   cancels the fall of Vbe. In a fresh-clone sign-off run with this bias the slow_cold Miller
   swing rose from 137 to 220 mV single-ended, the slow_cold range became 14.35 to 27.1 GHz
   instead of 13.6 to 24.85 GHz, the peak Vce fell from 1.44 to 1.36 V, and the loop kept 210 mV
   of differential swing with VBN 21 mV low (div16 deck run to 12 ns), where it had stopped at
   10.6 mV. Two things kept it out. The quiet bench's fast_hot sample 6 then failed ngspice's
   operating point in the same way as the sensitivity samples (see the operating point note),
   and the run took 35 minutes and 231 CPU-minutes against 29.9 and 182. It went in with the
   core redrawn for its supply current, whose wider wiring left the slow_cold loop without gain
   on the pure PTAT current (see the Miller notes). With it all ten fast_hot quiet samples
   converge (quiet bench, ``--samples 10``, extracted core).

Unit current spread from single devices
   The unit current's spread sets how much loop margin the slow_cold Miller tail has, and a copy
   of the Miller tail on VBN spreads 5.1 percent (sigma over mean) over 30 mismatch seeds at
   slow_cold, with one HBT on the unit side of the core, one NMOS a side in the copy pair and one
   VBN diode (bias_spread bench, schematic, power-up by a supply ramp). Four VBN diodes fed by
   four PMOS copies gave 3.4 percent, four unit-side HBTs with 32 on the eightfold side 3.1
   percent, and four NMOS a side in the copy pair 2.6 percent. The MOS devices average by total
   area, the HBTs, whose kit mismatch is a fixed area spread per instance, by their count. At
   fast_hot that bias spread 3.6 percent over 10 seeds. With it, though, the quiet bench's
   fast_hot sample 10 and the sensitivity row's fast_hot samples 1, 6 and 8 stopped in ngspice's
   operating point (see the operating point note), where the single-unit bias runs every quiet
   sample and all sensitivity samples but one, so the single-unit bias stayed in at first.
   Once every run held its start (see the note on the held start), the matched units went in:
   four unit-side HBTs, 32 on the eightfold side, four NMOS a side in the copy pair and four VBN
   diodes, each fed by its own PMOS copy. The unit current now spreads 2.57 percent over 30
   seeds at slow_cold (bias_spread bench, schematic), within the 3 percent aim, its typical
   value is 135.9 uA (137.5 before), 109.9 uA at slow_cold and 168.3 uA at fast_hot (startup
   bench), and the bias starts in 90 ns at slow_cold instead of 113 ns.

Tester common mode pulled the Miller references
   One resistor string gave vcm_t, vqb and vlb. A tester that holds the test pins' common mode at
   VCC - 0.15 V through 50 ohm, as the mode_exit bench does, pulled vcm_t and moved vqb and vlb
   about 30 mV below their levels in a normal-mode run at slow_cold (mode_exit bench, extracted
   core). vcm_t now has its own resistor and sink, and the string holds vqb and vlb alone. The
   string's resistor is the old two in one piece (1680 ohm).

Start-up proven only at DC
   With the start-up device removed, the core stays at zero current at tt and slow_cold in both
   ramps. At fast_hot leakage starts it in the ramps, but the DC release case never starts. So the
   startup bench holds the core off with static supplies and releases it, beside the 1 us and 10 ms
   ramps, and reports the lowest of the three currents.

ECL latch, divide-by-2 and mux
------------------------------

Stage currents over budget
   The sinks ran 11 to 22 percent above N times the unit current, because their drains sit at 1.4
   to 2.3 V while the reference diode sits at 0.9 V. The three stages drew 7.96, 4.99 and 3.20 mA.
   The units were cut to 23/8, 14/5 and 9/3 (tail/followers) and the loads shortened.

Latches stuck at slow clocks
   A noiseless deck holds the latches balanced when the clock crosses slowly, and ``.ic`` or
   ``.nodeset`` broke the operating point. The div2 block bench injects a 100 uA, 30 ps current
   into each slave output to start them.

Mux test edge too slow
   The first test path gave 46 ps at tt and 56 ps at fast_hot against the 50 ps that the static
   chain needs. Two fingers a device and a hysteresis pair were not enough. A preamplifier in front
   of pair b, on only in test mode, gives 20 to 24 ps at every corner.

Idle mux pair stops the operating point
   An idle pair's emitter floats with its sink off. A 100 kOhm bleed to ground fixed it but let
   11 mV of the tester clock into the normal-mode output, because it kept the idle pair slightly
   on, so it was removed and decks used ``rshunt``. At fast_hot with mismatch the floating
   emitter of pair b later stopped the operating point (the transient's first point named it).
   Each idle emitter now has 100 kOhm (rhigh) to VCC, which holds it at or above its bases, so
   the idle devices are reverse biased and pass nothing.

Converter stand-in saturated
   In the div2 bench a stand-in for the converter with 10 um PMOS diode loads held the collectors at
   1.4 V, and its pair drew 0.5 mA of base current out of the last stage. The loads were widened.

CML-to-CMOS converter
---------------------

Collector below its base
   A narrow HV PMOS diode load had 1.35 V of Vsg at 100 uA, which pulled the conducting collector
   below its base, worst when hot. 20 um loads bring Vsg near 1 V.

Resistor-feedback first stage too weak
   An inverter with an rppd feedback resistor as the first sg13_lv stage could not sink the
   200 uA through the resistor, and its gain was about 1. The fold now ends in a high-impedance
   comparator node with the common-mode current cancelled.

Duty skew from a current imbalance
   The pull-up path through the extra sg13_lv PMOS mirror lost 10 to 15 percent of its current to
   channel-length modulation at its lower drain voltage. That moved the comparator node off the
   inverter threshold, giving 72 percent duty at tt and a stuck output at slow_cold. Unit fingers,
   a pull-up mirror 15 percent wider and a 4 I_u tail fixed it (c2mos block bench, 49.6 to 54.9
   percent at 2 GHz over the three corners).

Off HBT above 1.5 V
   With no current, the off collector floated up to VCC less a subthreshold Vsg and the HBT saw
   1.51 V at fast_hot, 3.63 V and -40 C. Bleeds of 0.1 I_u on both collectors give 1.22 V.

Converter bench at ss, 3.63 V and -40 C
   Once the bias had its VBM branch, the converter block bench failed its operating point at this
   crossed corner, with the bias core's xq1 named at the transient's first point (``make
   crossed``). The other three crossings and the locked corners converged. The bias core has a
   zero-current solution beside its operating point, and the start-up bench shows it leaves it
   there. With ``rshunt=1e8``, as the other block benches have, the converter bench converges and
   swings rail to rail with 51.1 percent duty.

Self-test and test-mode bench
-----------------------------

Mode switch under a running clock
   Switching the mux at 10 ns under a running tester clock once stopped the fast_hot testmode run
   with "timestep too small" in the first div2 master latch. The same case with the first cut's
   cells ran to the end later (count error 0, pass, testmode deck at fast_hot, schematic), so the
   stop was not reproduced. Every latch of the static chain sat exactly balanced until the first
   tester edge, and the master then regenerated from round-off, where the run's smallest steps
   (0.13 ps) fell. That symmetry is the probable cause. The testmode deck now kicks each slave
   output at the start, so the chain free-runs as it would on silicon, and raises test_en with a
   tester edge, the hardest moment for the mux.

Leaving test mode stopped the Miller divider at slow_cold
   Switching the mux charges the gate of a 130 um sink from VBN. With 1 pF on VBN it sagged 18 mV
   for about 5 ns, and the slow_cold Miller loop decayed to 0.7 mV (mode_exit bench, schematic
   cells). VBN got four 41 um cap_cmim (about 10 pF), and the chain then divided by 16 between
   5 and 11.9 ns after the switch. That window was too early. Run to 20 ns with the extracted
   core, the Miller swing fell from 353 mV before the switch to 18 mV at 10 ns and 0.6 mV at
   15 ns, and the static chain stopped. VBN still sat 9 mV low at 10 ns, because 10 pF behind a
   diode of about 1 kOhm recovers in tens of ns, and the slow_cold loop stops with VBN 10 mV low
   (see the lag margin note). Splitting vcm_t off the vqb string (see the bias notes) did not
   change it. The switched sinks of the mux now take their gate voltage from VBM, a copy of the
   unit current with its own diode and 1.4 pF, so a mode switch no longer reaches VBN. The bench
   runs to 20 ns and judges division from 12 ns. The Miller swing at 18 to 20 ns is 255 mV, as in
   a normal-mode run, and the chain divides by 16 over 11 periods (mode_exit bench, slow_cold,
   extracted core).

Self-test logic cannot run twice in one ngspice process
   After ``reset`` the Icarus simulation behind d_cosim cannot be loaded again ("This VVP
   simulation has already run and can not be reused"), and the self-test logic came back with no
   ports. Leaving test mode is therefore its own deck (mode_exit), without the logic.

Count window past the record
   Cutting the testmode record to 912 ns left the bench's 18th counted edge outside it at tt. The
   bench's own count window moved to 160 to 800 ns.

Logic counted both clocks twice
   The testmode deck's input bridges had a band between 0.45 and 0.55 of VDDL in which they
   report unknown. Each rising crossing then reached the logic as 0, x, 1, and Verilog takes
   both 0 to x and x to 1 as rising edges, so the logic counted every tclk and div_out edge
   twice. The count still came to 16 and passed, but the logic finished at 462 ns instead of
   about 906 ns (the plot of the testmode run at tt showed it). The bridges now have one
   threshold at half of VDDL.

Transient ran twice
   A ``.tran`` card plus ``run`` in the control block simulates twice in ngspice batch mode. The
   control block of the testmode deck only sets the thread count.

vce bench drove the tester port at a quarter of the tester's level
   The vce bench's test-mode run drove each tester pin with a 0.2 V step through 100 pF and
   50 ohm, which gives 0.1 V peak differential at the pins, while the testmode bench drives
   0.4 V. It now uses the testmode bench's tester clock, DC coupled from VCC - 0.15 V through
   50 ohm a side with 150 ps edges. At slow_cold, 3.63 V and 125 C the test-mode peak moved
   from 1.3181 to 1.3019 V, on the first divide-by-2's slave clock pair in both runs (vce
   bench, extracted core). The normal-mode peak of 1.4404 V on the inbuf input pair still sets
   the figure.

Simulation cost
---------------

Sign-off over 200 CPU minutes
   With the quadrature benches the fresh-clone sign-off used 212.9 CPU minutes in 28.6 minutes.
   A slot for every run put about 70 ngspice runs on the 8 cores at once, and a div16 run then
   took 1.2 CPU minutes where it takes 0.7 alone (the deck of that run's tt div16, ngspice
   alone). The chain's sign-off now runs at most 16 runs at once, and it used 169.4 CPU minutes
   in 23.2 minutes (fresh-clone run of 719945b).

Fault builds collided in the kit's PCell files
   A sign-off's layout fault build failed with "No such file or directory:
   /tmp/bondpad_code_pre.py" while another layout was built at the same time. The kit's PCell
   library writes its preprocessed modules under fixed names in the temporary folder and removes
   them after loading, so two KLayout runs at once remove each other's files. layout/core.py now
   runs KLayout with a temporary folder of its own, and three layouts built at once succeed.

Extracted fingers read the bias low
   Magic lists each 5 um finger of the core's current sources as its own MOSFET, 240 in all.
   Every PSP instance has internal nodes, and ``rshunt=1e8`` puts 10 nA on each of them, so the
   fingers drew about 2 uA (240 times about 9 nA) out of VBN. VBN sat 3 mV low and the chain's power read 109.0 mW
   instead of 111.1 mW at tt (div16 bench, extracted). The extracted netlist now merges parallel
   fingers into one device of their total width and finger count, as LVS does, and both forms
   agree within 0.01 % without ``rshunt``. The merge alone made a run about 12 % faster.

PSP loads dominate the step
   A div16 run at tt took 4.4 CPU minutes, at about 7 ms an iteration. The four counter
   flip-flops and the self-test flip-flop on the outputs were 170 of the 460 PSP instances, and
   each costs about 14 us an iteration. Only the counter's first flip-flop is simulated now, and
   the other clock pins are their Liberty capacitance. With both changes a div16 run takes about
   1.3 CPU minutes. A looser ``reltol=1e-3`` stopped testmode on a 'timestep too small' in the mux
   follower at 8 ns, so it stays at 1e-4. A 20 ps step cap in the vce bench's test-mode run,
   instead of 2 ps, stopped it on a 'timestep too small' at the mux's pair b on the first tester
   edge (slow_cold, 3.63 V, 125 C), so that cap stays at 2 ps too.

Test-mode runs finish last
   signoff starts the runs in the order of the rows, so the three testmode runs (about 10 CPU
   minutes each, one thread) start only after the div16 seeds, the range searches and the vce
   runs, about 15 minutes into the chain's sign-off, and end it alone. Running the chain with
   two jobs more than cores did not start them earlier, because the runs before them still need
   the same CPU time, and the fresh-clone run took 36.8 minutes against 29.9 with one job a
   core. The range searches themselves end at about 15 to 17 minutes.

   So the work ahead of them was cut. The range search then tried a 0.8 GHz bracket around the
   edges that the full search found (``make range-full`` keeps that search) and fell back to
   the probes when the bracket did not hold (since replaced by a walk from the expected edges,
   below). At tt that was 18 runs instead of 27, with the same
   edges (16.25 and 31.22 GHz, extracted core, ``signoff sim`` of the range bench at tt). The
   vce bench's test-mode record went from 50 to 30 ns, which still turns each third-stage clock
   device off for a whole 10 ns half period (1.3181 V in test mode at slow_cold, 3.63 V, 125 C,
   as before). The drawn core's sign-off now runs beside the chain's.

A slot for every run
   The fresh-clone CI run with the model bench, logic bench and flow in took 43.9 minutes. The
   30 sensitivity seeds went through the five slots that the range searches left free, and the
   test-mode decks started only at 17 to 19 minutes. With a slot for every run and the command
   benches' ngspice runs at nice 10, the decks started at once and ended at 22 to 24 minutes,
   but the range searches, whose runs follow one another, got too small a share among 60 runs
   and ended last, at 36 minutes (38.3 minutes for the whole CI run). The whole sign-off then
   needed about 250 CPU-minutes under full load, so no order could bring it under 31 minutes on
   8 cores; the CPU time itself had to come down (below).

Self-test logic doubles the testmode steps
   A 200 ns testmode run at tt took 17633 accepted and 6293 rejected steps with the self-test
   logic in d_cosim, against 9385 and 3483 without it, and twice the CPU time. The same counts
   came with 20 ps instead of 1 ps bridge delays, a 100 ps print step, ``trtol=20``,
   ``delmin`` of 10 or 100 fs, no output bridges, and the logic compiled by Verilator instead of
   Icarus. The cause is ngspice itself: once a circuit holds XSPICE devices it sets trtol to 1
   instead of 7, and every edge of the chain then takes steps about half as long. Its option
   ``xtrtol`` sets it back. With ``xtrtol=7`` the 200 ns run took 9390 steps, but the whole run
   at tt ended with pass 0 against count error 0, and slow_cold and fast_hot stopped on
   'timestep too small' in the bias core's npn13G2 (with the kit's thermal node) 1 to 5 ns
   after test_en rose. ``xtrtol=3`` stopped the same way at slow_cold. So the deck keeps
   ngspice's trtol of 1, and a whole testmode run at tt takes 13.9 CPU minutes.

Test mode with ngspice's own trtol
   Without the XSPICE devices, and with the logic run afterwards in Icarus on the recorded
   tclk_out, div_out, test_en and rst_n, testmode at tt and slow_cold took 8.7 CPU minutes
   instead of 13.9 with trtol 7, and the logic passed with a count of 16 and st_done at 906.4
   and 906.5 ns. At fast_hot the same deck stopped on 'timestep too small' 1.3 ns after test_en
   rose, at the bias core's xq1 (trtol 7, and again with ``itl4=40``), at 8.6 ns with trtol 5,
   and at 249 ns in the first divide-by-2's master latch with trtol 3. At 7.26 ns nothing moved
   in the bias: VBN, base1 and xq1's thermal node were steady, and VBM sat 62 mV below its
   level after the switch, so the stop is numerical. With trtol 1, which ngspice sets once XSPICE
   devices are present, the deck has run through at every corner in every sign-off run, and a
   ``option trtol=7`` after a ``stop`` at 40 ns did not change the steps that followed, so the
   deck keeps the logic in d_cosim and ngspice's trtol of 1.

A 2 ps step cap moves the edges
   With the normal-mode runs' step cap at 2 ps instead of 1 ps, a div16 run at -4 dBm took 1.0 to
   1.3 CPU minutes instead of 1.5 to 1.7 with the same ratio and 3 % less Miller swing (tt, 10
   seeds, extracted core), and 5 ps was slower again. The range edges moved, though: tt 15.93
   to 31.12 GHz and fast_hot 18.79 to 37.88 GHz, against 16.25 to 31.22 and 19.29 to 37.88 with
   1 ps. At fast_hot, 18.79 and 19.04 GHz fail with a 0.5 ps and a 1 ps cap (the output dies at
   5.5 ns and 7 ns) and divide with 2 ps. The caps stay at 1 ps, which gives the verdicts of
   0.5 ps at those two points. The time at which a wave dies near an edge still moves with the
   step, so the edges are known to about one search step.

The counter's first flip-flop as its pin capacitance
   A div16 run at tt took 61 s instead of 72 s with the counter's first flip-flop replaced by its
   Liberty clock-pin capacitance (3.0 fF), as its three neighbours already were. Power read
   111.97 mW instead of 112.00 mW (the flip-flop's own current on VDDL), and the Miller swing
   was the same to 0.01 mV. The chain's benches and mode_exit now load div_out with four pin
   capacitances and the wire; the converter's block bench still drives four simulated
   flip-flops.

Searches at the decks' priority
   In the fresh-clone run of the last scheduling (33.2 minutes), the test-mode decks ended at
   about 20 minutes and the range searches at 29 to 31 minutes, with the model bench at 27.5
   minutes and the two faults after them to 32.5 minutes. The range and model searches, whose
   runs follow one another, now run at the decks' priority (nice 0), and the independent runs
   (div16 and its seeds, vce, quiet) at nice 19, so they fill the cores that the searches leave
   while they bisect. Each search also starts with the expected edge and the step beyond it,
   two runs a side, and walks on a step at a time when the edge has moved, instead of a
   four-step bracket and its bisection (four runs a side at tt). Alone, the range bench at tt
   then took 12 runs and 12.1 CPU minutes, each other corner 8 runs and 7.7, and the model
   bench 15 block and 5 chain runs and 14.2, all with the same edges as before (``signoff
   sim``, extracted core). With the flip-flop change the fresh-clone CI run took 25.0 minutes
   (README, section CI time); the model bench ended at 8 minutes, the range searches at 9.5 to
   11.5 and the test-mode decks at 17.4 to 18.9, and the seeds, vce and quiet runs filled the
   cores to 23.1 minutes.

Edge counter
------------

Window end against printed times
   ngspice prints times to nine significant digits, so the last printed time can sit just below
   the stop time and a window ending at the stop time looked outside the record. The window may
   now overshoot the record by up to one time step. An aborted run still fails.

Range window against the record end
   The range bench first judged division up to the last sample of the record. An output edge in
   the last input period then had no input crossing after it, and the counter refused the point,
   which the search took as a failure (23.6 GHz at slow_cold). The judged window now ends two
   input periods before the record, and only a stalled output counts as a failing point. Any
   other counter error stops the bench.

Free-running output read as 16
   The counter rounded each output period to whole input periods, so an output running free
   within 3 % of fin/16 read 16 in every period and passed the division rows. It now also
   compares the mean period over the window with the mean of the rounded periods. A locked
   output's edges keep their phase to the input, and the two agreed to 0.0017 input periods or
   better in every window of 3 or more periods of the div16, mode_exit and core records at the
   three corners, and to 0.003 at the slow_cold range's upper edge (24.85 GHz). When they differ
   by more than 0.02, the output is taken as free-running, and the ratio is the mean wherever the
   mean lies farther from the nominal than the worst rounded period. Outputs at 16.3 and 15.7
   input periods now read 16.3 and 15.7 (unit cases), while a locked output still reads exactly
   16 (2 on the core bench) and one slip in 40 periods reads 17. On the design before the core
   was redrawn for its supply current, the slow_cold range search still found 13.6 to 24.85 GHz,
   and mode_exit still read 16 at every corner.

Model and self-test logic
-------------------------

Lower locking edge interpolated in dBm
   The model bench at tt found the block's lower edge at 16.31 GHz at -4 dBm and 15.94 GHz at
   6 dBm (extracted core, probes), so the model puts it at 16.09 GHz at 2 dBm, while the chain
   divides down to 16.29 GHz there. The edge does not move linearly with the level between the
   two measured points, so the model's lower edge is 200 MHz off against the 250 MHz that the
   specification allows. The upper edge agrees to the search's step (31.29 GHz both). Levels
   closer to 2 dBm would cut the error, but the block runs are set at -10, -4 and 6 dBm.

Edges barely move with the level
   From -10 to 6 dBm the block's edges stay within 16.0 to 16.3 GHz and 30.6 to 31.6 GHz at tt,
   because the loop's lag and gain set the region, not the input. Below -10 dBm the model carries
   the -10 to -4 dBm slope on until the region closes. At the lower edge that slope widens the
   region towards lower levels, so the model's sensitivity curve (``make sensitivity``) sits at
   the bottom of its -20 dBm grid over most of the band at every corner. The chain's own points
   near the upper edges lie at -6 to -11 dBm, where the model says -4 to -15 dBm. Block runs
   below -10 dBm would be needed for a real curve there.

Sensitivity point past its bracket
   At slow_cold the block's upper edge is 25.3 GHz at -4 dBm and 24.75 GHz at 6 dBm, so more
   input narrows the region. The chain point at 25.3 GHz failed at 0 dBm, the top of its bracket
   around the model's -4 dBm, and the level search, which assumes one crossing, reports no level
   there. It stays in the record as a miss.

Lag-capacitor fault missed at tt
   The planted slip of the Miller lag capacitors (24 fF instead of 12 fF) still divided by 16 at
   tt (div16 bench, extracted core from the patched layout), because the tt edges lie 7 GHz from
   24.125 GHz. At slow_cold, where the loop's lag window is small, neither the chain nor the
   core alone divides, so the fault is aimed at the core's own row there, which costs one short
   run instead of a chain run at every corner.

Lag fault gone with the lag capacitor
   The redrawn core has no lag capacitor, so that slip no longer exists. A lag resistor drawn
   twice as long (400 ohm) was tried in its place and the core still divided at 24.125 GHz at
   slow_cold (163 mV) and fast_hot, so it would not be caught. The circuit fault is now the
   Miller tail sink drawn and netlisted with 20 fingers instead of 40, half its current, which
   stopped the core at tt and slow_cold (27 and 22 mV of Miller swing, core bench, extracted
   core of the patched schematic and layout). Since the fix for slow_hot the core with half the
   tail still divides at tt, slow_cold and fast_hot, and the fault is caught at slow_hot alone
   (fault run of the core configuration, fresh-clone run of aef8bf5). The model bench was not run with this fault.

Block runs without the second stage
   The model's block runs judge the first divide-by-2's output with only its wire estimate on
   it, not the second stage's input. The edges at 2 dBm still come within 34 to 140 MHz of the
   chain's at every corner (``make sensitivity`` of aef8bf5), and 108 and 91 MHz at tt in the
   sign-off run.

Icarus 12 and the parameter file
   Icarus 12 could not pass a string parameter down to an instance, so the model's parameter
   file path is an untyped parameter. ``$isunknown`` on a concatenation of indexed bits reported
   unknown where every bit was known, so the reset test checks each output bit on its own.

Free-running first stage in the logic bench
   A free-running first stage near 13 GHz gives div_out near 1.625 GHz. The logic's saturating
   counter reads 63 and fails, where a counter that wrapped could land back inside 15 to 17.

Flow and the density rules
   The stock flow runs without metal fill, and the kit's KLayout deck then reports 15 density
   and fill errors over the whole die (``make drc`` of the flow, run once). The flow row counts
   routing DRC, antenna violations and unrouted nets, and the density rules were not run in CI.

Quadrature output
-----------------

Swing and power of the quadrature buffers (open)
   A CML buffer whose tail current I switches fully into its collector loads Rc, with the
   100 ohm differential LO port between its outputs, swings I Rc 100 / (2 Rc + 100) peak
   differential, which stays below 50 ohm times I even with current-source loads. 300 mV peak
   differential then needs more than 6 mA a buffer, and the two buffers take more than 39.6 mW
   from 3.3 V in their tails alone, against the 20 mW row and the 5 mA that the architecture
   plans for the block. The buffers are sized for the power row instead, with 200 ohm loads,
   and add 11.2 mW at tt (iq_power bench, signoff sim, extracted core); with the duty corrector
   the mode adds 12.4 mW (fresh-clone run of 8b6fa6b). The swing row stays open until one of the
   two rows gives way.

Q lagged I by 94.7 degrees
   The first cut took I from a follower on the master and Q from clk2, the slave's own
   follower output, so each latch carried one follower base. At tt Q lagged I by 94.7 degrees
   with the clock's duty at 49.97 percent, because clk2 also carries the second stage's clock
   pairs (iq bench, signoff sim, extracted core). 20 fF on each master follower output gave
   90.9 degrees and 40 fF gave 87.3, and 25 fF brought every corner within 0.6 degrees.

Idle quadrature pair at 1.71 V
   Behind the followers, an idle pair's emitter floated two Vbe below VCC with its collector at
   VCC, and the vce row read 1.71 V on the Q pair at slow_cold devices, 3.63 V and -40 C
   (vce bench, signoff sim). The pairs now take the latches' outputs directly, from the first
   stage's master and slave, and the peak is the inbuf's 1.359 V again. The slave also drives
   the stage's output followers, so the master carries about 6 fF in their place, which puts
   the phase within 0.5 degrees of 90 at every corner.

Vce bench and the new pins
   The vce bench mapped the top level's pins to the deck's nodes from a fixed list, so with the
   quadrature pins it looked for a node xchip.i_n that the deck does not have, and every vce run
   stopped (fresh-clone run of fc79df1). It now maps every pin to the node of its own name,
   with gnd as 0.

Phase error with the seeds
   With the mismatch seeds the phase follows the first stage's clock duty at 1.8 degrees a
   percent, and that duty spreads from 48 to 52 percent over the seeds, set by the Miller and
   mux offsets. The worst seed was 3.62 degrees at tt and 5.24 at slow_cold with single-finger
   pairs and 3 um loads (iq bench with ``--samples 10``, signoff sim, extracted core). Two
   fingers a side and 6 um wide loads took the buffers' own share down. With the pairs on the
   latches the worst seed was 3.63 degrees at tt, 4.72 at slow_cold and 2.95 at fast_hot, and
   with the longer tail sinks of the next note 3.49, 4.52 and 2.88 (iq bench, fresh-clone run
   of 719945b). The rest is the duty, which a duty corrector ahead of the first stage would
   have to take out. The duty corrector (cells/dcc.spice) does: over the same seeds the clock's
   differential mean had run from -15.5 to +13.5 mV with the duty from 47.9 to 51.8 percent,
   about 0.12 percent a millivolt (iq bench at slow_cold, signoff sim, before the corrector).

Duty corrector too slow for its run
   The first corrector had a 4 kOhm tap, a half-unit amplifier tail and 16 by 3 um loads. It
   took the worst seed at slow_cold from 4.52 to 1.79 degrees, but some seeds were still moving
   at the end of the 10 ns run, one of them 5 mV in its last 2 ns (iq bench at slow_cold,
   signoff sim). The amplifier's diode load, about 0.3 pF, put a slow pole in half of its
   signal, and the gain around the loop was half of what the sizes promised. A 2 kOhm tap, a
   one-unit tail, 8 by 2 um loads and a wider trim pair bring every seed's clock mean (over
   16 clock periods) within 0.6 mV of its last value by 6 ns and within 0.1 mV by 7 ns (iq
   bench, all 33 runs of the fresh-clone run of 8b6fa6b), so the quadrature is judged from
   6 ns.

Clock mean against zero crossings
   Holding the clock's mean at zero does not hold its duty at 50 percent where its two halves
   differ: one seed kept 49.1 percent with its mean at -2 mV whatever the loop's sizes (iq
   bench at slow_cold, signoff sim, three sets of sizes). Nor does the corrector hold the mean
   at zero: its own offset leaves it within 7.5 mV over the seeds, 2.4 mV rms at tt and
   3.9 mV at fast_hot, two to three times what its input pair's area was set for. Over the 33 runs
   the duty follows that mean at 0.11 percent a millivolt and scatters 0.24 percent rms about
   the line, which is the halves' difference (fresh-clone run of 8b6fa6b). With the corrector
   the duty stays within 0.93 percent of 50 over the seeds, and part of the phase error left
   is from the latches and the buffers: seed 10 at slow_cold has 50.02 percent and 1.77
   degrees. A detector on I and Q themselves would take all of these out; it is not built.

Model edges 258 MHz from the chain's
   With the duty corrector in the chain and off, the chain's locking edges at tt and 2 dBm moved
   up to 16.69 and 30.19 GHz, while the model's block runs, which left the corrector out, kept
   16.43 and 29.99 GHz: 258 MHz at the lower edge against the 250 MHz row (fresh-clone run of
   00e44ec). The corrector's 2 kOhm taps load the clock and its trim pair the mux loads even
   with no current in it. The block runs now hold the corrector, off, as the chain does, and the
   model's edges came to 16.53 and 30.09 GHz, 158 and 104 MHz from the chain's (model bench at
   tt, signoff sim, and the fresh-clone run of 641fff7, extracted core). At the other corners
   the range bench found the fast_hot lower edge and the slow_cold upper edge one 250 MHz step
   higher than before the corrector. With the corrector's wire estimates (4 fF on each trim
   drain, 2 fF on each tap) the chain's tt edges are 16.79 and 30.19 GHz and the model's 16.63
   and 30.19 GHz, 158 and 4 MHz apart (fresh-clone run of 8b6fa6b).

Imbalance from the tail sinks
   With sinks of 15 units at the unit's length the worst seed's I and Q swings differed by
   0.50 dB at slow_cold, mostly from the two tails' own mismatch. Sinks 1 um long and 300 um
   wide, four times the area, brought it to 0.33 dB for about a tenth less current (iq bench
   with ``--samples 10``, signoff sim, extracted core).

Quadrature phase at slow_hot (open)
   Once the seeded quadrature rows ran at slow_hot too, one of its ten seeds (sample 7) put Q
   5.39 degrees from 90 with the first stage's clock duty at 50.4 percent, while the other nine
   stayed within 2.2 degrees and tt, slow_cold and fast_hot within 2.15 (fresh-clone run of
   aef8bf5, extracted core, with the mux's one-finger Miller-side pair). The duty over the
   slow_hot seeds spreads from 48.5 to 50.6 percent, wider than at the other corners, and the
   I and Q swing there is 85 mV. Which offset sets that seed's phase was not traced.
