Design notes
============

Each entry is a design failure met while the circuit was built, with its cause and its fix. Figures name the run that showed them and come from the schematic netlists unless said otherwise.

CDTA
----

NMOS mirrors far off
   sg13_lv NMOS devices have an Early voltage of only 1 to 4 V, almost regardless of L, so NMOS mirrors whose output sat at another Vds than their diode were 25 to 45% off (an input-stage sink gave 43 uA for 24 uA). The bias now comes from PMOS sources into NMOS diodes inside the cell, and each NMOS output is held near its diode's Vds by a cascode.

Bias fixture pulled vref down
   The first Rz fixture of the ``cdta_ac`` bench tied z to vref through a 0 V source, drew about 6 uA from the vref replica and pulled vref to 0.39 V, so the tail went into triode. z is now fed at DC through an inductor from a ``zload_q`` and the test source is AC-coupled.

Offset at z
   The p and n paths differed by 4 to 5 uA at z because short PMOS outputs at 0.9 V did not match their diodes at 0.43 V. Both PMOS mirror outputs now have cascodes on one gate voltage.

z resistance too low
   Without cascodes Rz was 0.17 MOhm, against the 1 MOhm that the Q budget needs. NMOS and PMOS cascodes into z give 1.08 to 1.49 MOhm.

Effective pole too low
   The first cut had its effective pole at 69 MHz at tt, against 100 MHz. Shorter PMOS mirrors (L from 0.3 to 0.2 um), shorter input mirrors and common gates (0.5 to 0.3 um) and a smaller offset device brought it to 105 MHz. A 1 um pair would have lowered vref by 30 mV at a cost of 20 MHz of pole, so the pair stays at 0.5 um.

Bias core and trim DAC
----------------------

Supply shift in the plain core
   A plain beta multiplier moved gm by 3 to 5% over 1.08 to 1.32 V, because M2's drain followed the supply and the drain-induced threshold shift is large even at L = 2 um. An NMOS cascode on M2, biased by a stack returned into M2's source, holds it within 0.42%.

Wide single fingers
   Single fingers wider than about 20 um gave wrong currents in the kit's model (an 80 um PMOS carried less than a 20 um one), which let the cascode-bias branch of an early core take more than the core, which settled at 2.5 uA. Every finger is now 10 um wide or less.

Slow start-up at the slow corner
   Start-up took 57 us at ss, -40 C, 1.08 V, because the start device injected from pgate into ngate and the start node reached only 0.64 V. Returning the start device's source to vss brought the settling time under 1 us.

Start-up leakage
   A 2u/0.5u start device leaked 100 nA at ff and 125 C, which moved iref by 0.8%. At 1u/2u it leaks 26 nA.

DAC gain error
   The first self-cascoded DAC mirror had a +4.4% gain error, because its mirror devices sat at 70 mV Vds and the input and output cascode gates differed with their drain voltages. A 0.5u/8u mirror unit under an 8u/2u cascode unit cut it to 0.6% at tt (2.3% at ff, 125 C).

Trim logic and its run in ngspice
---------------------------------

Reset at time zero
   A reset that is low from time zero makes no edge, so the logic stayed unknown and d_cosim showed code 0 instead of 54. The bench's reset now falls 20 ns after the start of the run.

Double clock edges
   With an undecided band in the input bridge (0.3 to 0.7 of the supply), each clock edge became two rising edges in the logic (0 to x and x to 1), and the search made two decisions a clock. The bridge now has one threshold at half the supply.

Lowercase path
   ngspice lowercases the d_cosim path, so a folder with capitals silently loaded no logic while ngspice exited 0. The trim bench links the compiled logic into its run folder under a lowercase name.

Second analysis after the transient
   Any analysis after the transient in the same ngspice run meets a finished Icarus run, drops the code pins to 0 and once hung. The transient deck ends with ``quit`` and the AC run at the found code is a separate ngspice run.
