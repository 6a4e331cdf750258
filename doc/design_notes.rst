Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that
gave them. Runs under ``build/work`` are working runs of ``signoff sim``, which are not kept in the
repository. All figures here come from the schematic.

Miller divider
--------------

Loop did not start above 12 GHz
   With one follower between the output and the quad, the loop divided 8 and 10 GHz inputs but
   never started at 16, 20 or 24 GHz, even though the broken-loop gain at fin/2 was 1.37 at 24 GHz.
   The mixer makes fin/2 and 3fin/2 in equal measure, and a wideband loop returns the 3fin/2 wave to
   the quad, where its product with fin lands on fin/2 again. With the short delay of one follower
   that product cancels most of the divided wave. Exploration runs with an ideal delay line after
   the follower (not part of the design) divided at 24 GHz for delays of 8 to 16 ps and failed at
   2 and 4 ps. The fix is a 60 ohm and 60 fF section after the first follower and a second
   follower before the coupling capacitors. The frontend bench then divides at tt, slow_cold and
   fast_hot (run ``build/work/lead``, frontend bench), and the exploration deck with ideal bias
   sources divided from 20 to 33 GHz at tt.

Loop gain short of the plan
   With a 4 mA quad tail and 100 ohm loads the broken-loop gain at fin/2 was 1.37. The npn13G2 has
   about 28 ohm of emitter resistance a finger, which degenerates the quad at 1 to 2 mA a finger.
   The quad now runs from a 2 mA tail with two fingers a position and 250 ohm loads. That gives a
   0.5 V swing at 27 C instead of the plan's 0.3 V and a broken-loop gain of 1.68. The larger swing
   stays on the Miller output and the mux input, which are level A nodes with collectors on VCC.

Start kick broke the operating point
   The ``.ic`` kick on the quad bases made ngspice's gmin and source stepping fail, so the
   transient never started. ``.options rshunt=1e8`` (10 nA at 1 V on every node) lets the
   operating point converge at every corner. With 1e9 it still failed at fast_hot.

Feedback polarity
   The straight connection (each follower into the quad base of its own side) divides as well as
   the crossed one, at 20, 24.125 and 28 GHz in the exploration deck. In a double-balanced quad,
   swapping the two LO inputs is the same as swapping the two RF inputs, which is only a half
   period shift of the input. So the polarity of the feedback cannot be a fault that any row
   catches. The planted Miller fault is therefore a feedback taken from one follower only, which
   drives the quad in common mode and stops the divider.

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

Edge counter
------------

Window end against printed times
   ngspice prints times to nine significant digits, so the last printed time can sit just below
   the stop time and a window ending at the stop time looked outside the record. The window may
   now overshoot the record by up to one time step. An aborted run still fails.
