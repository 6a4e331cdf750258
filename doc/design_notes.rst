Design notes
============

Each entry is a failure met while designing, with its cause and the fix. All figures come from the
schematic. Where no bench is named, they come from exploration decks beside the design, which are
not kept in the repository. The named benches were run with ``signoff sim`` at the corner given.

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
   and 4 of 30 quiet runs: ngspice reports NaN in the VBIC temperature limiter and every node ends
   as NaN. No solver option, nodeset or transient operating point cured it, while the same decks
   converged with self-heating off in every HBT. So every cell takes a ``selfheat`` parameter that
   sets the kit's ``selft`` of each npn13G2, and the whole-chain decks set it to 0. The bias
   start-up bench keeps it on, because a stall of the thermal node at zero current is what that
   bench must show. At 2 mA a finger or less the rise is a few kelvin. With self-heating off,
   fast_hot sample 2 still stops in the operating point of both the sensitivity and the quiet runs
   (trouble reported at the bias core diode). A different gmin cures one
   sample and breaks another, so these stay open on the pending list.

Feedback polarity
   The straight connection (each follower into the quad base of its own side) divides as well as
   the crossed one, at 20, 24.125 and 28 GHz in the exploration deck. In a double-balanced quad,
   swapping the two LO inputs is the same as swapping the two RF inputs, which is only a half
   period shift of the input. So the polarity of the feedback cannot be a fault that any row
   catches. The planted Miller fault is therefore a feedback taken from one follower only, which
   drives the quad in common mode and stops the divider.

Idle tester port pulled the bias
   The normal-mode decks first held the idle tester pins at VCC - 0.15 V through 50 ohm. The
   termination then forced vcm_t, which the bias cell sets through about 1.25 kohm, and with it
   vqb and vlb, which hang below vcm_t in the same string. At slow_cold and fast_hot the Miller
   bases sat 40 to 50 mV away from their design levels. The idle port is now terminated to an AC
   ground through 100 pF, so vcm_t keeps the level that the bias cell gives it.

Bias
----

Core current low
   The core ran at 48 uA instead of 50 uA, because the PTAT voltage at 50 uA is 55 mV rather than
   58 mV. The PTAT resistor was shortened to 4.04 um.

Reference drops high
   The reference sinks sit at 2.2 to 2.9 V of drain voltage, so channel-length modulation makes
   them carry 1.2 to 1.3 times the diode current. The reference resistors were scaled to the
   measured drops.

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
   An idle pair's emitter floats with its sink off. A 100 kOhm bleed fixed it but let 11 mV of the
   tester clock into the normal-mode output, so it was removed. Decks that hold the mux use
   ``rshunt`` instead.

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

Self-test and test-mode bench
-----------------------------

Mode switch under a running clock
   Switching the mux at 10 ns, under a running tester clock, stopped the fast_hot testmode run
   with "timestep too small" in the first div2 master latch one tester edge later. test_en now
   rises at 1 ns, before the tester clock starts. This avoids the case rather than explaining it,
   so a test_en change under a running clock is still open.

Transient ran twice
   A ``.tran`` card plus ``run`` in the control block simulates twice in ngspice batch mode. The
   control block of the testmode deck only sets the thread count.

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
