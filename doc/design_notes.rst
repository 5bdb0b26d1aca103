Design notes
============

Each entry is a design failure met while the circuit was built, with its cause and its fix. Every figure comes from the schematic netlists. A figure names the bench that showed it; where it came from a one-off characterisation run outside the benches (a deck or a sweep that is not kept in the project), the entry says so.

CDTA
----

NMOS mirrors far off
   sg13_lv NMOS devices have an Early voltage of only 1 to 4 V, almost regardless of L, so NMOS mirrors whose output sat at another Vds than their diode were 25 to 45% off (an input-stage sink gave 43 uA for 24 uA, in one-off operating-point runs of the first CDTA). The bias now comes from PMOS sources into NMOS diodes inside the cell, and each NMOS output is held near its diode's Vds by a cascode.

Bias fixture pulled vref down
   The first Rz fixture of the ``cdta_ac`` bench tied z to vref through a 0 V source, drew about 6 uA from the vref replica and pulled vref to 0.39 V, so the tail went into triode. z is now fed at DC through an inductor from a ``zload_q`` and the test source is AC-coupled.

Offset at z
   The p and n paths differed by 4 to 5 uA at z (one-off operating-point runs) because short PMOS outputs at 0.9 V did not match their diodes at 0.43 V. Both PMOS mirror outputs now have cascodes on one gate voltage.

z resistance too low
   Without cascodes Rz was 0.17 MOhm (``cdta_ac``), against the 1 MOhm that the Q budget needs. NMOS and PMOS cascodes into z give 1.08 to 1.49 MOhm.

Effective pole too low
   The first cut had its effective pole at 69 MHz at tt (``cdta_ac``), against 100 MHz. Shorter PMOS mirrors (L from 0.3 to 0.2 um), shorter input mirrors and common gates (0.5 to 0.3 um) and a smaller offset device brought it to 105 MHz. A 1 um pair would have lowered vref by 30 mV at a cost of 20 MHz of pole, so the pair stays at 0.5 um.

Bias core and trim DAC
----------------------

Supply shift in the plain core
   A plain beta multiplier moved gm by 3 to 5% over 1.08 to 1.32 V (one-off characterisation of a pair device on the core's current), because M2's drain followed the supply and the drain-induced threshold shift is large even at L = 2 um. An NMOS cascode on M2, biased by a stack returned into M2's source, holds it within 0.42%.

Wide single fingers
   Single fingers wider than about 20 um gave wrong currents in the kit's model (an 80 um PMOS carried less than a 20 um one, in one-off operating-point runs), which let the cascode-bias branch of an early core take more than the core, which settled at 2.5 uA. Every finger is now 10 um wide or less.

Slow start-up at the slow corner
   Start-up took 57 us at ss, -40 C, 1.08 V (``startup``, first cut), because the start device injected from pgate into ngate and the start node reached only 0.64 V. Returning the start device's source to vss brought the settling time under 1 us.

Start-up leakage
   A 2u/0.5u start device leaked 100 nA at ff and 125 C, which moved iref by 0.8% (one-off operating-point run). At 1u/2u it leaks 26 nA.

DAC gain error
   The first self-cascoded DAC mirror had a +4.4% gain error (one-off sweep of the 128 codes), because its mirror devices sat at 70 mV Vds and the input and output cascode gates differed with their drain voltages. A 0.5u/8u mirror unit under an 8u/2u cascode unit cut it to 0.6% at tt (2.3% at ff, 125 C).

Trim logic and its run in ngspice
---------------------------------

Reset at time zero
   A reset that is low from time zero makes no edge, so the logic stayed unknown and d_cosim showed code 0 instead of 54. The bench's reset now falls 20 ns after the start of the run.

Double clock edges
   With an undecided band in the input bridge (0.3 to 0.7 of the supply), each clock edge became two rising edges in the logic (0 to x and x to 1), and the search made two decisions a clock. The bridge now has one threshold at half the supply.

Lowercase path
   ngspice lowercases the d_cosim path, so a folder with capitals silently loaded no logic while ngspice exited 0. The trim bench links the compiled logic into its run folder under a lowercase name.

Unknown test on a concatenation
   Icarus 13 returned 1 for ``$isunknown({code, done})`` with every bit known, so the SAR's testbench counted false unknowns. Each output is now tested on its own.

Exit code of the SAR's testbench
   ``$fatal`` printed after the summary line, and ``vvp`` piped through ``tee`` in make hid the exit code. The testbench ends with ``$stop`` under ``vvp -N``, which exits 1, and make returns vvp's status.

Vector writes inside a parameter loop
   Writing operating-point results into a vector element (``let v[k] = ...``) inside an alterparam and reset loop crashed ngspice 45 after four steps, while the loop alone ran 20 steps. The benches print or write each value instead.

Second analysis after the transient
   Any analysis after the transient in the same ngspice run meets a finished Icarus run, drops the code pins to 0 and once hung. The transient deck ends with ``quit`` and the AC run at the found code is a separate ngspice run.

Input current gain of the first CDTA
   The first CDTA passed the p input through a PMOS and then an NMOS mirror and had |Iz/Ip| of only 0.61 to 0.74 over the corners (``cdta_ac``). Its PMOS output ran near the edge of saturation under its cascode, the NMOS output's conductance worked against its cascode, and the p sink took a share of the input current. The p common gate now drives z directly, the n mirror has a cascoded diode so that both sides sit at equal Vds, the sinks are 2 um long and the common gates run in weak inversion. The gains are 0.976 to 0.983 and stay within 0.6% of their tt values except at 125 C and 1.08 V (``cdta_ac`` at each corner and one-off runs of the same deck at the other supply and temperature points).

Self-cascode bias for the PMOS cascodes
   A self-cascode made vcp for the PMOS cascodes, and its triode drop grew from 0.16 to 0.36 V between -40 and 125 C (one-off operating-point runs), which starved the mirror when cold and the cascode when hot. One dense diode at the cascode's length now makes vcp (0.19 to 0.34 V of mirror Vds, one-off operating-point runs).

Hot, low-supply headroom above z (open)
   At 125 C and 1.08 V at every process corner, the PMOS cascode into z (MQC) leaves saturation (``cdta_ac``, ``trim_pvt`` prints -109 mV at tt), Rz falls to about 0.2 MOhm and the input gains to 0.94 to 0.96. z sits at vref, which reaches 0.70 to 0.74 V there at code 54 and 0.87 to 0.90 V at code 127, and leaves about 0.35 V for two PMOS devices that need 0.45 V. The transconductor's input level must come down by 110 to 200 mV. This is not fixed yet.

Common-gate bias held itself off
   In the first bias tree the cascode of the input-stage reference (MRK) took its gate from vbcg, which the same reference makes through MRS and the common-gate replica. That loop has a state with no current, and at ss, -40 C, 1.08 V the filter's operating point landed in it (vbcg at 0.22 V in a one-off operating point, every common-gate input off, the low-pass output near zero in ``q`` and ``trim_pvt``, the transient ``trim`` aborted). MRK now takes its gate from vref, which comes from the DAC's current and does not depend on vbcg, so the only zero-current state left is the bias core's, which its start-up branch leaves.

Slow corner out of range (open)
   At the slow process the untrimmed f0 is 0.695 MHz (``codes``), so the trim at 27 C runs to the top codes. The gm of the CDTA pair falls 28% from tt at ss, -40 C, 1.08 V (``cdta_ac``), against about 12% for the bias core's own device (one-off characterisation), because the pair (four 0.4 um fingers) is not the core's device (one 1.3 um finger) and does not track it across process. Making the pair and the core's gm device one unit is the first step. This is not fixed yet.

Local loop measured inside the filter
   Breaking the z load's loop at its pair gate inside the whole filter gave a loop gain above 100 at 1 GHz, because the filter's own loops share the z node and add their gain. The ``stability`` bench breaks each z load's loop in a block bench of the four CDTAs on the real bias chain, apart from the filter's loops.

Loop break with a huge inductor and capacitor
   The first loop break (1 kH to the gate, 1 F to the injection) needed ngspice's transient fallback for the operating point at the slow corner, where the inductor and capacitor never settle, so the z node sat at 1.04 V against 0.01 V at the gate and the loop gain read 1e-5 (``stability`` at slow). The bench now injects a series voltage at the pair gate, whose impedance (a few fF) lies far above the z node's, so the operating point is the closed loop's. The margin is 90.5 degrees at tt (87.3 with the inductor break, where that converged).

Start-up with stand-in loads
   The first start-up bench loaded the bias core with single diodes. Loaded by the bias tree and four CDTAs with 10 MOhm bench paths on the integrator nodes, the reference took 50 us to settle within 1% (``startup`` at tt), as the integrator nodes charged through those paths. The bench now powers the whole filter, whose own loops set the integrator nodes, with a sense source between the core and the bias tree, and settles in 0.94 us at tt.

Trim threshold and damping ratio
   With equal HP and LP gains the search would stop where |HP| = |LP|, but the filter's HP path reads about 6% low against its LP path at tt (a one-off AC run at codes 54 to 58), and the first transient trim ended at f0 = 0.966 MHz (``trim``). The tester's threshold ``trim_ratio`` is 0.94, set from the typical simulation so that the search stops within half a step of 1 MHz. The damping ratio gL3/g3 was 3:4 in the plan and gave Q = 0.888 (``q`` at tt); it is 0.64 (three fingers of 0.85 times the CDTA's width against four), which gives 0.708 (``trim`` at tt).

Operating points
   Newton iteration and gmin stepping fail on the whole filter at every corner and cost about 4 s before source stepping converges (a one-off timed deck at tt), so the filter benches go straight to source stepping (0.65 s). Where that fails (slow, -40 C), the deck is run again with spice3 source stepping in 100 steps and then with the full default sequence. On ``cdta_ac`` at the slow corner and at -40 C the operating point still comes from the transient fallback, which signoff notes. The bias core has a start-up branch, so the fallback settles in the running state (the figures match the neighbouring corners), but that deck does not yet give ngspice a starting point of its own.

Noise (stretch, open)
   The integrated low-pass noise is 66 nA rms at tt (``noise``), which gives 34.5 dB against the 60 dB stretch row. The noise of the input stages' bias sinks reaches z directly. This is not analysed further yet.
