Design notes
============

Each entry is a design failure met while the circuit was built, with its cause and its fix. Every figure comes from the schematic netlists unless it says extracted. A figure names the bench that showed it; where it came from a one-off characterisation run outside the benches (a deck or a sweep that is not kept in the project), the entry says so. The first group covers the redesign of the CDTA and its bias for the corners and mismatch; the later groups keep the notes of the first circuit, whose sizes have since changed.

Redesign for corners and mismatch
---------------------------------

Voltage budget at 1.08 V
   The stack that sets the design is z = vref = tail Vds + pair Vgs, with one PMOS device above z (the z source XMZO, and the z loads' output XP2A), and on the input side the booster's Vgs (the input level) under the n-input mirror and its cascode. At ss, 125 C the tails carry about 1.8 times their typical current after the 27 C trim. The table gives the stack of the schematic at 1.08 V, at the code that the 27 C trim gives at each corner (105 at slow, 26 at fast), from a one-off operating point of the whole filter per point (the ``trim_pvt`` decks with their analyses replaced by a print of the nodes of integrator 1). Margins are Vds - Vdsat as PSP reports them. ``trim_pvt`` prints the smallest margin of every device at the nine supply and temperature points of each corner. The table was taken with the n-input mirror at 60u/1u; the final 42u/0.5u mirror moves only the rows of the n input, and ``trim_pvt``'s smallest margins moved by less than 1 mV with it (39.8 mV at slow, 53.8 mV at fast, extracted CDTA).

   .. list-table::
      :header-rows: 1

      * - Stack at 1.08 V
        - ss, -40 C
        - ss, 125 C
        - ff, -40 C
        - ff, 125 C
      * - vref = z
        - 0.82 V
        - 0.85 V
        - 0.60 V
        - 0.58 V
      * - tail Vds (margin)
        - 0.40 V (261 mV)
        - 0.43 V (159 mV)
        - 0.30 V (174 mV)
        - 0.31 V (69 mV)
      * - pair Vds (margin)
        - 0.23 V (118 mV)
        - 0.26 V (47 mV)
        - 0.44 V (335 mV)
        - 0.50 V (307 mV)
      * - z source XMZO Vds (margin)
        - 0.26 V (156 mV)
        - 0.23 V (53 mV)
        - 0.48 V (376 mV)
        - 0.50 V (315 mV)
      * - input level (input sink margin)
        - 0.36 V (240 mV)
        - 0.34 V (114 mV)
        - 0.30 V (180 mV)
        - 0.30 V (74 mV)
      * - n-input cascode XMQC Vds (margin)
        - 0.23 V (139 mV)
        - 0.29 V (134 mV)
        - 0.40 V (308 mV)
        - 0.45 V (296 mV)
      * - x-output sink XN2O Vds (margin)
        - 0.36 V (225 mV)
        - 0.34 V (77 mV)
        - 0.30 V (176 mV)
        - 0.30 V (65 mV)

   ss, 125 C is the tight end: z sits at 0.85 V, so the pair and the PMOS above z share 0.49 V. No cascode fits above z there, so XMZO and the z loads' XP2A are single long devices and the z node's conductance is the PMOS's own. The pair of the z loads (47 mV in the CDTA, 41 mV in the zload) is the smallest margin; see the entry on the margin row.

Crossings
   ``make crossings`` runs each block's shortest bench once at the crossings of the specification's ranges that the sign-off corners do not reach, on the schematic netlists (``benches/crossings.toml``; the runs below were its benches, two at a time, on the final schematic). The ``stability`` figures were run again after its x outputs went into next-stage inputs; the three crossings that had a figure before read the same to 0.01 degree:

   .. list-table::
      :header-rows: 1

      * - Bench, figure
        - ss, -40 C, 1.08 V
        - ff, 125 C, 1.08 V
        - ss MOS, bcs passives, 1.2 V
        - ff MOS, wcs passives, 1.2 V
      * - ``cdta_ac``, Iz/Ip bandwidth
        - 49.8 MHz
        - 58.4 MHz
        - 61.0 MHz
        - 52.1 MHz
      * - ``stability``, smallest phase margin
        - 70.0 deg
        - 66.6 deg
        - 67.9 deg
        - 69.1 deg
      * - ``startup``, settling and reference current
        - 0.32 us, 2.54 uA
        - 0.05 us, 7.66 uA
        - 0.51 us, 5.00 uA
        - 0.41 us, 3.39 uA
      * - ``trim_pvt``, code and f0 after the 27 C trim
        - 103, 0.966 to 1.006 MHz
        - 24, 0.979 to 1.003 MHz
        - 26, 0.970 to 1.012 MHz
        - 97, 0.950 to 1.007 MHz
      * - ``trim_pvt``, smallest margin
        - 41.4 mV
        - 53.8 mV
        - -7.6 mV
        - 1.1 mV
      * - ``trim_pvt``, summer figure
        - 0.992
        - 0.973
        - 0.984
        - 0.979

   Two cases miss. With ss MOS and best-case resistors the trim stops at code 26, and at 1.08 V and 125 C the DAC's cascodes XMC1 and XMC4 are 7.6 mV out of saturation. With ff MOS and worst-case resistors the trim runs to code 97, and at 125 C the x-output sinks of the damping stage and of integrator X4 (XN2O, XN1O) keep only 1 to 6 mV, while f0 falls to 0.950 MHz at 1.08 V, on the row's limit. In both the constant-gm core's resistor moves the currents against the MOS corner, which the sign-off corners do not combine. The stability bench first found no operating point for the z load's loop break at ss, -40 C, 1.08 V; see the entry on the stability bench's loads. The two other misses are not mended; they are listed in ``signoff/pending``. ``trim_pvt`` trims at 27 C and 1.2 V and then runs its own nine supply and temperature points, so its rows see the crossings' process and passives only. Its summer figure reads 0.973 to 0.992 here because these runs use the CDTA's schematic, which lacks the wiring that moves the figure by about 0.02 (see the summer gain entry).

Pair and core unit
   The pair and the bias core's gm device are one unit, a 1.2u/3u finger: the pair is 13 fingers a side and the core's M1 13 fingers at the pair's current per finger, M2 104. A 2 um unit gave 37.8 MHz of Iz/Ip bandwidth at slow where 3 um gave 28 MHz with the first z loads, but its narrower linear range left LP THD at 1.20% at ff, -40 C, 1.32 V (``thd`` at fast, one-off run); at 3 um it is 0.74%. The unit finger at the core's current stays within -0.84 to +0.49% over supply and temperature at every corner (one-off run of the core and DAC).

Source stepping found an unstable equilibrium
   At ss, -40 C, 1.08 V the operating point found by source stepping had integrator 2's p input 40 mV below its booster's threshold, the booster off and its common gate a closed switch from z to p, and the LP response was that of a latched filter (``trim_pvt`` at slow). A transient started from that point leaves it within 5 us, and a power-up transient settles normally (one-off runs), so the point is an unstable equilibrium. Every filter bench now takes its operating point from a pseudo-transient from rest (ngspice ``optran``, 40 us) and falls back to the homotopies only when that fails; ``codes`` and the trim search's decisions at 27 C and 1.2 V take source stepping first, where it has found the filter's own point at every corner.

z source
   z's DC current is supplied by XMZO on the line vzo, which must equal the p common gate's bias exactly, or the integrators settle with offsets that the x outputs carry as DC into the next stage. A vzo line built from the trimmed reference's NMOS copy and narrow devices was 16% high at ss, -40 C; a copy of the input-stage bias branch into an NMOS mirror was still 8.5% high at ss, -40 C, 1.08 V and 24% high at ff, -40 C, 1.32 V, because the mirror's output sat at vzo (0.55 to 0.87 V) and its diode at 0.3 V, and the drain-induced threshold shift of a 4 um NMOS in weak inversion is that large (one-off operating points). With 24% the LP output carried -4.6 uA of DC and THD was 8.4% at fast. The mirror output now has a cascode whose gate is a second diode stacked on the mirror's diode, so it copies at the diode's Vds (within 0.7% at ff, -40 C, 1.32 V). XMZO is 18 fingers (108u/3u) for a low Vsg, so that the cascode keeps its margin at ss, 125 C.

Transconductor z loads
   The first z loads were five-transistor OTAs (a diode-connected pair half over a PMOS mirror). Their conductance carries the pair's output conductance with the opposite sign to the CDTA's x outputs (gm + gds against gm (1 - gds/gm_P)), and was 5 to 9% above the CDTA's transconductance, more so when hot (``cdta_ac``). f0 then moved by 5.8% over temperature at tt after the trim (``trim_pvt``). The z loads are now the CDTA's own xn output path fed back to z (pair, PMOS diodes, one direct PMOS copy and one cascoded copy through an NMOS mirror), so their conductance follows the x outputs' over temperature and f0 stays within 1.3% at tt. Built with the CDTA's first 60u/1u loads and 10u/4u mirrors, this loop oscillated at 27 MHz at ff, -40 C, 1.32 V once the summer's z offset was gone (one-off power-up transient); with 0.5 um PMOS and 2 um NMOS mirror devices it is stable there. At 20u PMOS devices the z loads' pair had 9 mV of margin at ss, 125 C, and at 32u (eight fingers) 41 mV. The z loads now use the CDTA's present output devices (10 x 6u/0.5u loads, 2 x 2.5u/2u sinks), and the zload's loop keeps 62 degrees at ff, -40 C, 1.32 V (a one-off run of ``stability`` at that point).

Margin row at slow
   ``trim_pvt`` finds the smallest margin at ss, 125 C, 1.08 V in the summer's z load, whose pair drain sits at vdd less the Vsg of its PMOS diode XP1D while its source sits at z less the pair's Vgs. Three attempts are recorded, each on the pair of the z load with 0.5 um PMOS devices: 20 um PMOS devices gave 9 mV; 32 um (eight fingers) gave 41 mV on the schematic and 39.7 mV with the extracted CDTA; 48 um (twelve fingers) gave 43.7 mV and moved the summer figure at slow from 1.005 to 0.996 (one-off ``trim_pvt`` at slow with the z load's lines edited). A wider diode lowers its Vsg by only a few millivolts in moderate inversion. With the z loads' diodes now 10 x 6u/0.5u, the CDTA's own loads (attempt 3 of the band-pass entry), the z loads' pairs keep more than 50 mV there, and the smallest margin at slow is 49.6 mV in the bias tree's vref replica sources XMV1, XMV3 and XMV24 at ss, 125 C, 1.08 V (``trim_pvt`` at slow, extracted CDTA, and a one-off operating point for the device). The row stays open with that figure.

n-input mirror
   The n input reaches p through the PMOS mirror XMQD/XMQO and the cascode XMQC. Its gate capacitance puts a pole into the n path, which the summer figure below reads as excess phase: 1.125 at tt with L = 2 um and 0.983 at L = 1 um (first z loads). The cascode's bulk is tied to its own source (a separate n-well), which lowers its Vgs so that XMQO copies closer to XMQD's Vds. The mirror is now 15 fingers of 2.8u/0.5u (42 um of width), sized by the summer figure below.

Summer gain
   ``|HP/LP|`` over (1 MHz/f0)^2 at the trim point is 1 when the n path, the z load and the x outputs are all ideal. With an excess phase wt in the n path, the measured f0 moves to w0 / sqrt(1 - w0 t / Q) while ``|HP/LP|`` stays (f/w0)^2, so the figure reads about 1 + w0 t / Q, and the trim, which finds ``|HP|`` = ``|LP|``, sets f0 high by half of it. The own row holds it to 0.99 to 1.01. The attempts:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - tt
        - slow
        - fast
        - Run
      * - five-transistor z loads, n mirror 60u/1u
        - 0.969
        -
        -
        - ``trim_pvt``, schematic
      * - transconductor z loads, n mirror 60u/2u
        - 1.114 to 1.148
        -
        -
        - ``trim_pvt``, schematic
      * - faster transconductor z loads, n mirror 60u/1u
        - 1.028
        - 1.038
        - 1.019
        - ``trim_pvt``, schematic
      * - the same, extracted CDTA
        - 1.050
        - 1.059
        - 1.040
        - ``trim_pvt``, extracted
      * - n mirror 60u/0.5u, extracted
        - 1.013
        - 1.021
        -
        - one-off ``trim_pvt`` with the mirror's lines edited in the extracted netlist
      * - n mirror 30u/0.5u, extracted
        - 0.995
        - 1.004
        - 0.984
        - the same
      * - n mirror 36u/0.5u, extracted
        - 0.999
        - 1.008
        - 0.989
        - the same
      * - n mirror 38.4u/0.5u, drawn and extracted
        - 0.996
        - 1.005
        - 0.986
        - ``trim_pvt``, extracted
      * - n mirror 45u/0.5u, drawn and extracted
        - 1.005
        - 1.013
        - 0.995
        - ``trim_pvt``, extracted
      * - n mirror 42u/0.5u, drawn and extracted
        - 0.999
        - 1.007
        - 0.989
        - ``trim_pvt``, extracted
      * - the same with short output mirrors and lead capacitors (present circuit)
        - 0.992
        - 1.008
        - 0.976
        - ``trim_pvt``, extracted

   The drawn wiring of the first layout added about 0.02 at every corner, and drawing the 38.4 um mirror moved the figure 0.003 lower than the edited netlist had given. The figure spreads 0.018 from slow to fast for any mirror width, so the window of 0.02 leaves about 0.001 at each end. Drawn, the figure moved 0.0007 per um from 38.4 to 42 um and 0.002 per um from 42 to 45 um, because each width redraws the mirror's wiring, so the drawn runs scatter by a few thousandths about the trend of the edited ones. The 42 um mirror missed the row at fast by 0.001, and 45 um missed it at slow by 0.003. With the short output mirrors and the lead capacitors (band-pass entry) the spread from slow to fast is 0.032, the lead capacitors' sizes hold tt and slow inside the window, and fast reads 0.976. The row stays open with that figure; the trimmed f0 rows, which the figure moves, are met at every corner (0.974 to 1.014 MHz). Shorter than 0.5 um is out of the sizing rule for gain mirrors. With the figure at 1.05, the trimmed f0 was 2.6% high at tt and the f0 spread across mismatch reached +5.2% (``q`` at tt, 30 samples, extracted).

f0 across mismatch
   The own row holds f0 within 5% across 30 samples at tt, each after its own trim and over -40 to 125 C. The redesigned schematic with a 60u/1u n mirror gave -2.1 to +3.1%. With the extracted CDTA the summer figure of 1.05 moved every sample up by about 2.6%, to +0.9 to +5.2% (three samples out). With the 42u/0.5u n mirror the centre is back (-0.58% at tt without mismatch), but the spread widened from 1.24% to 2.04% sigma, to -5.18 to +3.27% with one sample out (``q`` at tt, 30 samples, extracted), because the summer figure follows the n mirror's ratio and the smaller, shorter mirror matches worse (21 um2 a side against 60 um2). With the short output mirrors and the lead capacitors of the band-pass entry the 30 samples read -3.97 to +2.72% (``q`` at tt, extracted CDTA), and the row is met.

Trim DAC offset
   The step row reads f0 between neighbouring codes. At slow and 27 C the pair runs near weak inversion at code 0 and f0 follows the current with an exponent of about 0.8, so the first step was 1.54% with a fixed part of 52 units (``codes`` at slow). The fixed part is now 54 units of 106, estimated to give at most 1.49% there and to move the untrimmed f0 at fast from 1.272 to about 1.285 MHz. On the present design the largest step is 1.34 and 1.29% at tt and fast, and the untrimmed f0 is 0.957, 0.772 and 1.224 MHz at tt, slow and fast (``codes``, extracted CDTA); at slow the step is not measured (next entry). The tester's threshold follows the fixed part: 1 - 0.6/(54 + 54).

Stability bench above 300 MHz
   The series injection at the booster's gate showed the n-input loop's gain rising above one again past 800 MHz, where the gate capacitance carries the injection straight back to the node (``stability``). The sweep ends at 300 MHz, five times the highest crossover (55 MHz), where every loop gain is below 0.5. The booster loops and the vcp generator loop are now broken in the whole filter with a voltage and a current injection combined by Middlebrook's formula, which holds whatever the gate's impedance, so their sweep runs to 1 GHz; the z loads' loops keep the series injection and the 300 MHz sweep.

Extracted CDTA finger by finger
   Magic writes each of the drawn CDTA's 403 fingers as its own transistor. With the four filter CDTAs and the three next-stage CDTAs of the benches extracted that way, one operating point and AC sweep took 8.4 times as long as on the schematic (two codes of the ``codes`` deck at tt, 48.7 s against 5.8 s, one-off timing), and ``codes``, ``trim_pvt`` and ``q`` ran past their time-outs. The filter configuration now names its own extraction of the CDTA, Magic's netlist with equal fingers written once with ``m`` (``layout/join_fingers.py``, 69 lines for 403 fingers). A finger's source and drain may be either way round, and its junctions go with them. Joining the fingers into multi-finger devices (``ng``) instead was tried first: it kept the DC point but gave a 15-finger PMOS 17% less drain capacitance (26.5 fF against 32.1 fF in a one-off AC run), because the models count the gate-edge junction per device, and it raised the Iz/Ip bandwidth at slow from 45.4 to 48.2 MHz. With ``m`` the same run gives 32.1 fF and ``cdta_ac`` at slow gives 45.365 and 42.817 MHz, equal to the finger-by-finger netlist to the last digit. One operating point and AC sweep now takes 1.6 times the schematic's. The locked ``cdta_bandwidth`` row is still judged on Magic's own netlist (``signoff/cdta.toml``). Across mismatch a line with ``m`` draws one length and width offset (the kit's dl and dw) for all its fingers, as the schematic's multi-finger devices do, where Magic's netlist draws one for each finger; the threshold and mobility offsets scale with the total area in both, so only the dl and dw share of the mismatch figures is pessimistic.

SAR transient at slow
   The SAR transient on the extracted CDTA at slow stopped at time zero with too many analog and event-driven alternations (``trim`` at slow). Source stepping failed on each alternation, and ngspice's own transient fallback left the integrators latched (z3 at 0.08 V, z4 at 0.05 V) with charge on the tester's rectified sums, so the comparison changed its logic value from one alternation to the next. The SAR transient now takes the 40 us pseudo-transient of the other filter benches, the tester's sums are held at zero by a switch until the first window opens, and the comparison has 1 uV of offset, 1e-5 of the sums at a decision, so that it is low while both sums are zero. The run then trims to code 106 at slow (``trim`` at slow, extracted CDTA).

Stability bench loads and operating point
   ``stability`` loaded the x outputs of its four CDTAs with 5 kOhm to the bench level. With every x output into a next-stage CDTA input instead, source stepping found no operating point for the z load's loop break at slow (ss, -40 C, 1.08 V), as it had not on the schematic at that crossing (``stability`` at slow and at the crossing slow_cold). The loop break is a 0 V series source at a gate, so the deck now takes the filter benches' 40 us pseudo-transient; that block bench gave 65.1, 65.4 and 66.5 degrees at tt, slow and fast with the short output mirrors (extracted CDTA), before the booster loops moved into the whole filter (next entries); the crossing read 70.0 degrees with the first output mirrors (schematic). An own helper gives each group of three outputs its own next-stage bias chain.

Loop breaks in the extracted CDTA
   ``stability`` found the booster that senses each CDTA input by its schematic name, which the extracted netlist does not keep, and the extraction adds shorted dummies with their gates on p and n. The loop is now broken at every device line from the input to the booster's output (gp or gn), which are the booster's fingers in either orientation, and any other gate on the input, apart from shorted dummies, fails the bench.

vcp generator loop
   The bias tree's vcp generator (XMPS into vcd, the XMPF follower onto vcg, XMPD back to vcd) read 24.7, 21.8 and 35.7 degrees at tt, slow and fast, with both of its poles near its crossover (``stability``, extracted CDTA). A 4 x 10u/10u NMOS capacitor from vcd to vss makes vcd the dominant pole: 82.0, 84.3 and 78.8 degrees (``stability`` at each corner, extracted CDTA). Placed first inside the bias tree, it left every nominal figure as it was, but one of the 30 mismatch samples at tt read Q 0.7797 and another band-pass Q 0.6359 against 0.6363 to 0.7777 (``q`` at tt, the whole sign-off run of that circuit). The kit's mismatch offsets are drawn in netlist order, and the tree comes before the four CDTAs, so each CDTA took other offsets and the samples were other chips. The tree now brings vcd out on a pin and the capacitor, ``xcvcd``, is the top level's last device, so every device of the filter keeps its draw: the 30 samples read Q 0.6464 to 0.7722 and band-pass Q 0.6385 to 0.7655, as they did without the capacitor, with the same worst samples (``q`` at tt, 30 samples, extracted CDTA, one run on each circuit). The benches' next-stage bias chains take the same capacitor after their own devices. In the bias chain of ``model_cdta.sp`` it moved the model's parameters: at slow and code 0 the model's f0 rose from 0.46759 to 0.46798 MHz with the transistor filter's at 0.45795 MHz both times (``model`` at slow, one run on each circuit), and ``model_agreement`` now reads 1.48, 2.19 and 1.51% at tt, slow and fast against 1.55, 2.11 and 1.44% (the whole sign-off run of each circuit); the row stays open at slow.

Local loops in the filter (open)
   The CDTA's input booster loops were first judged in a block bench whose inputs saw 100 kOhm and nothing else. Broken where they sit in the whole filter (``stability``, Middlebrook's two injections at code 54), the summer's n input reads 20.0, 19.7 and 21.6 degrees at tt, slow and fast, X4's p input 28.2 to 31.5 and the summer's p input 34.2 to 36.1, because ``xlead2`` and ``xlead3`` put about 4.9 pF on the summer's n input, ``xlead1`` 2.4 pF on X4's p input and the Norton source 1 pF on the summer's p input. Each of these poles sits at the common gate's gm over that capacitance, below the boosters' 15 to 40 MHz crossover (extracted CDTA, one-off runs of the bench).

   The booster loops stay open after three attempts, none kept (one-off loop runs and AC runs of the whole filter on the extracted CDTA, the compensation capacitors added to its netlist for attempt 2 and drawn for attempt 3):

   * Attempt 1. A series rppd resistor with each lead capacitor isolates it at the crossover: at 10 kOhm the summer's n input read 74.0 and X4's p input 69.1 degrees at tt. In AC runs with 5 or 10 kOhm, together with half the booster current or small booster capacitors, the low-pass stop band rose to -32.4 to -33.7 dB against -36 dB, and 1 to 4 kOhm in series with ``iin`` lifted the summer's p input only to 43.8 to 57.6 degrees.
   * Attempt 2. An NMOS capacitor of 4 x 6u/4u from each booster's output (gp, gn) to vss sets the booster's gain-bandwidth under its input pole: 71.9 degrees or more on the summer's n and p inputs and X4's p input at tt, slow and fast. At slow, 27 C and code 107 the filter then started into a 20 kHz limit cycle (a 100 us power-up transient) in which the damping stage's n input rose to 1.1 V with its booster's output at 7 mV, so that its common gate was off, and the integrators' z nodes swung between 0.6 and 1.0 V. The first circuit passes through the same state after power-up and leaves it within 10 us. The benches' 40 us pseudo-transient ended inside the cycle.
   * Attempt 3. The same capacitors at 4 x 4u/4u, drawn (DRC clean, LVS match), with the lead capacitors at 41, 40 and 44.5 um for Q: the worst booster loop read 63.1, 64.3 and 66.2 degrees (``stability``) and 59.7 at ff MOS with worst-case passives (``stability`` at that crossing, schematic), and the vcp generator 82.0, 84.3 and 78.8. The filter at tt and code 127 then settled into the same kind of cycle (``model`` at tt gave 2.69 MHz on transistors against 1.34 MHz in the model), ``trim_pvt`` at slow ran past its time-out with other runs on the machine, and the summer figure spread 0.022 from tt to slow against 0.016, because the slower booster makes each input inductive at 1 MHz and the lead capacitors see that voltage (0.988 at tt in ``trim_pvt``).

   Also tried: 1.5 times the input-stage bias (ibcg), which gave the summer's n input 7 more degrees and let the filter with the capacitors of attempt 2 settle at slow and code 107, put the bias tree's XMZC 32 mV out of saturation at ss, 125 C, 1.08 V and left a CDTA device 48.8 mV in saturation at fast, 1.08 V, 125 C; half the booster current (vlg), with the lead resistors of attempt 1, gave the summer's p input 54 degrees; 4 x 1u/4u capacitors gave the summer's p input 70.1 and X4's p input 61.3 degrees but the summer's n input only 41.2, with the stop band at -34.1 dB. A booster that settles from saturation as fast as the first one while its small-signal bandwidth stays under the input pole, or an input stage whose sink exceeds the x outputs' largest current at every code, is the way to the rows; neither is built.

Loop break with the tone on
   The first runs of the whole-filter loop breaks read a loop gain of -1 from 100 kHz up, with the gate side at 130 V for a 1 V injection (``stability`` at tt). The filter bench's default Norton tone (ac 1) was still on and drove the filter alongside the injections. The loop decks now keep the tone source at dc 0, and the ngspice test of a known two-pole loop checks the two injections alone.

Noise contributors
   The redesigned filter integrates 43.1 nA rms at its low-pass output from 1 kHz to 10 MHz at tt after its own trim (code 60), which gives a dynamic range of 38.3 dB for the 5 uA peak input against the 60 dB stretch row (``noise`` at tt, extracted CDTA, with the n mirror at 60u/1u; 39.3 dB at slow and 36.7 dB at fast). With the final 42u/0.5u mirror it is 38.0, 39.1 and 36.3 dB (``noise``, extracted); the ranking was not run again. A one-off copy of that deck with ngspice's per-device noise summary ranks the blocks by their share of the output noise power (the shares add up to the same 43.1 nA):

   .. list-table::
      :header-rows: 1

      * - Block
        - Share
        - Largest devices
      * - bias tree
        - 39%
        - z-source line (XMB5T, XMB5R, XMZB, XMZN and XMZD) 15%, input-sink bias branches XMB2 to XMB4 13%, trimmed reference diode XMT0 5.8%
      * - integrator X4 (low-pass output)
        - 21%
        - PMOS output loads 9%, n mirror 3.3%, input-sink bias diode XMB 2.6%
      * - damping stage X3
        - 9.9%
        - n mirror 3.1%, input-sink bias diode 2.5%
      * - integrator X2
        - 9.6%
        - PMOS output loads
      * - z loads
        - 8.3%
        - zload_q output devices 2.2%
      * - summer X1
        - 5.0%
        -
      * - bias core
        - 4.7%
        - M3 and M6
      * - trim DAC
        - 2.2%
        -

   The noise is mostly bias noise that each CDTA copies into its signal nodes: the input sinks copy their bias diode 12 times into p, and vzo's line carries the z-source noise into every z. Filtering these lines with kit capacitors at the CDTAs, or feeding the sinks from a diode of their own size, is the way to the stretch row; neither is built.

Tree clean-up
   Reading the drawn sheets found an unused copy of the trimmed reference (3.7 uA into a diode that drove nothing), the vcp replica's cascode at 6 um fingers where the CDTA's cascodes have 4 um, and vlg's decoupling capacitor returned to vss although the lines it biases are PMOS gates referred to vdd. The copy is removed, the replica uses 4 um fingers and vlg's capacitor is a PMOS to vdd.

Shared vref carried the summer's signal
   The summer's z swings with the full input, and its tail couples through the pair's gate capacitance into vref, which reached the integrators and brought LP back to -13 dB between 10 and 40 MHz (one-off AC run). The first decoupling devices had their gates on vss, so they added no capacitance. The tree makes three vref lines (summer and its z load, damping stage and zload_q, both integrators), each from its own replica and with about 10 pF of MOS capacitance with the gate on the line.

Cascode gates that cannot come from a current sink
   The PMOS output cascodes need vcp near 0.14 V at ss, -40 C, 1.08 V, too low for an NMOS current sink (-26 to -42 mV margins, one-off runs). vcp comes from a load and a cascode replica into an rhigh resistor held by a follower.

Regulated common-gate inputs
   With plain common gates the input current split against the sinks' and x outputs' conductance lost 3 to 5% (Iz/Ip 0.943 to 0.968 over the corners, one-off block bench). A booster NMOS on each input drives its common gate, which holds the input as a virtual ground: Iz/Ip is 0.99 at slow (``cdta_ac``) and the local loops have 69 and 71 degrees at tt (``stability``). The booster's Vgs sets the input level.

Input stage cut off when cold
   An 8 uA input stage from the untrimmed reference fell to 5 uA at ss, -40 C, below the 5 uA peak plus the bench's DC, and LP THD reached 4.7% (one-off transient). The stage runs at about 12 uA from a bias that is half trimmed and half untrimmed.

Damping ratio by finger width
   A zload_q scaled to 0.6 of the zload's device widths gave Q from 0.670 to 0.790 over the corners, because narrow fingers shift Vt with process. zload_q's pair and tail are seven of the zload's 13 fingers at the same finger width, and its own mirrors are internal ratios of 1.

Band-pass peak and band-pass Q
   The rows ``bp_peak`` and ``bp_q`` read the band-pass output, which the low-pass 90 degree figures do not see. With the first output mirrors (PMOS loads 10 x 6u/1u, NMOS sinks 10 x 1u/4u) and no lead capacitors, the band-pass peak lay at 1.345, 1.327 and 1.382 MHz at tt, slow and fast after the 27 C trim (``trim_pvt``, extracted CDTA) and the band-pass Q, peak frequency over the -3 dB bandwidth, was 0.610, 0.583 and 0.643 at tt, slow and fast and 0.572 to 0.634 across 30 samples at tt (``q``, extracted CDTA). The cause was excess phase: each CDTA's x outputs lagged 4.5 degrees at 1 MHz (an equivalent pole of 12.6 MHz in ``cdta_ac`` at tt), of which the PMOS load nodes d1 and d2 gave 2.8 degrees and the NMOS mirror nodes g1 and g2 2.1 degrees (one-off AC runs of the ``cdta_ac`` deck with node phases printed). The damping ratio was then 7/13, which gives Q = 0.54 in the ideal loop, and the lags lifted only the low-pass reading to 0.70. Three attempts are recorded.

   Attempt 1, not kept. Shorter output mirrors (PMOS loads 5 x 6u/0.5u, cascodes 5 x 3u/0.5u, NMOS mirrors 2 x 2.5u/2u), the pair and core unit at 0.8u/2u, the z loads with the CDTA's output devices, zload_q at 11 pair fingers on 7/13 of the current, C1 and C2 at 111 um square, and a 23 um cap_cmim from each CDTA's z to its x+. With the CDTA drawn and extracted, ``trim_pvt`` gave a band-pass peak of 1.055, 1.059 and 1.049 MHz at tt, slow and fast and ``q`` a band-pass Q of 0.699, 0.683 and 0.722, but ``vds_margin`` at fast fell from 53.8 to 41.1 mV and ``summer_gain`` at slow rose from 1.007 to 1.024, and the other benches were not run on it.

   Attempt 2, not kept. Lead capacitors alone on the first CDTA (one-off AC runs of the whole filter at code 61, extracted CDTA, figures over the frequency at which ``|HP|`` = 0.9944 ``|LP|``). A 28 um capacitor from each integrator's z node into the next p or n input lowered the low-pass Q from 0.699 to 0.625 and left the band-pass peak at 1.34 times the trim point. A capacitor from X2's z node into the summer's n input leads the damping path: at 60 um it brought the peak to 1.04 times the trim point, but the low-pass 90 degree point fell to 0.91 times. No combination closed the gap of about 11% between them, because the lag of X2's x+ and X4's x- outputs (about 8.5 degrees at 1 MHz) lies outside the loop, where it moves the low-pass phase, and a capacitor from z cannot lead an x- output, whose current has the opposite sign.

   Attempt 3, the present circuit. The output mirrors are short: PMOS loads 10 x 6u/0.5u (0.5 um for a fast d1 and d2 at the same width and Vsg as before), NMOS sinks 2 x 2.5u/2u, cascodes unchanged. ``zload`` is the new x- path device for device and ``zload_q`` the same at 9/13 of its width, and the vcp replica's load is 5 x 6u/0.5u. Three lead capacitors (``xlead1`` 40 um square from X2's z node into X4's p input, ``xlead2`` 44 um from X4's z node into the summer's n input, ``xlead3`` 36.2 um from X2's z node into the summer's n input) cancel the remaining lag, and C1 and C2 are smaller by the same area. zload_q is 9 of the 13 fingers (9/13 gives Q = 0.69 in the ideal loop). The capacitor sizes were set in one-off AC runs like those of attempt 2 on the extracted CDTA, for the band-pass peak and the low-pass 90 degree point at the trim point, Q near 0.71 and the summer figure within its row at tt and slow. With the CDTA drawn and extracted, ``trim_pvt`` gives a band-pass peak of 0.994 to 1.010, 0.974 to 1.011 and 0.997 to 1.015 MHz over its nine points and ``q`` a band-pass Q of 0.694, 0.678 and 0.718 at tt, slow and fast and 0.638 to 0.766 across 30 samples at tt, with the low-pass Q at 0.646 to 0.772 there (extracted CDTA, the whole sign-off run of the commit that made this circuit). A first cut with the loads at 5 x 6u/0.5u and the cascodes at 5 x 3u/0.5u held the same response, but the narrower loads took more Vsg, the damping stage's pairs kept 21.5 mV at ss, 125 C, 1.08 V, f0 fell to 0.949 MHz there, and the smaller cascodes left the vcp generator's XMP0 at 29 mV at ss, -40 C, 1.08 V (one-off ``trim_pvt`` at slow and operating points). With ``xlead1`` and ``xlead2`` at 41 um and ``xlead3`` at 37.5 um, 30 samples at tt gave a low-pass Q of 0.652 to 0.780, one sample above 0.7777 (``q`` at tt, extracted CDTA); a larger ``xlead2`` adds damping without moving f0, and the sizes above lower Q by about 0.006 at tt. The low-pass stop band at slow sits within 0.1 dB of its -36 dB limit, at 10 MHz at -40 C, and falls as Q is lowered: the lead into X4's p input gives the low-pass response a zero near 8 f0, and a smaller one widens the summer figure's spread from tt to slow past its window (one-off runs); the cause of a shelf near 15 MHz at slow, -40 C was not isolated.

Pseudo-transient step at the slow corner
   With the short output mirrors, at ss, -40 C, 1.32 V and code 103, the 40 us pseudo-transient stopped on "timestep too small" with its 200 ns step and settled with 50, 100 and 400 ns (one-off operating points); the bench then fell back to source stepping and ngspice's own transient, which left the filter latched (low-pass gain near zero at DC). Every filter bench now tries the pseudo-transient again at 100 ns and then at 400 ns before the homotopies.

``codes`` operating point at slow
   In the whole sign-off run of the present circuit, the ``codes`` deck at slow (27 C, 1.08 V) found no operating point at code 11: source stepping failed, and the 40 us pseudo-transient that the deck takes as its fallback stopped on "timestep too small" with a 200 ns step, and with 100 ns in a one-off run of codes 10 to 12. The deck then went on with the next code and wrote a meaningless f0 for code 11, so the step row at slow read 4.9e6% instead of failing as unmeasured. Started alone, code 11 converges by source stepping, so the deck now resets the circuit before each code; a one-off run of the deck's first 40 codes at slow with the reset found every point by source stepping, and the whole deck has not been run again. The deck's own check that an analysis ran before it reads f0 is still open; signoff reports such a run as giving no value.

``codes`` time-out
   In one whole ``signoff run`` the ``codes`` deck at slow stopped at its 30-minute time-out after 116 of its 128 codes, while every bench of that run took about 1.7 times as long as in the run before it (tt alone took 28 minutes). Its time-out is now 60 minutes, and the next whole run finished it. The deck's length, one operating point by source stepping for each code, is the cause; starting each code from the previous code's solution is not built.

Model, SAR bench and flow
-------------------------

Model agreement (open)
   ``model`` compares the model's f0 with the transistor filter's at codes 0, 54 and 127 and at the code that the SAR finds on the model, and the row holds the worst within 2%. Three attempts are recorded, each with the model's parameters from the block benches ``model_cdta.sp`` and ``model_cap.sp`` and the z loads, DAC and bias chain at the corner:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - tt
        - slow
        - fast
      * - gains read at 10 kHz, lags from the phase at 1 MHz, z loads fitted from 0.3 to 10 MHz
        - +5.2%
        -
        -
      * - z-load fit narrowed to 0.3 to 3 MHz
        - +4.3%
        - +4.5%
        -
      * - gains and lags also fitted by least squares from 0.3 to 3 MHz (final)
        - +2.89%
        - +3.46%
        - +2.95%

   Each figure is the worst of the four codes from ``model`` at that corner (extracted CDTA). A slow pole and zero pair lowers the transconductance by 1.4% between 10 kHz and 1 MHz, so gains read at 10 kHz overstated it. At the SAR's code the model reads +2.26, +1.75 and +2.29% high. The measured block responses put into the same loop equations without any fit give 0.981 MHz at tt and code 54 against 0.963 MHz on transistors (a one-off calculation from the block benches' data), so about 1.9% comes from an effect that no block bench holds. The coupling through vref is estimated at +0.4% in the wrong direction, and loading the x outputs with n inputs changed nothing. A one-off AC run at tt and code 54 of a copy of the top level in which each CDTA and its z load have their own bias core, DAC and bias tree (not kept in the project) gives f0 = 0.993 MHz and Q = 0.692, against 0.963 MHz and 0.700 with the shared bias lines, and the model's 0.987 MHz lies 0.6% below it. The miss is therefore the signal that the CDTAs couple into each other through the shared bias lines (vref, vcp, vlg and vzo), which lowers f0 by 3.1%, and which no block bench of one CDTA holds. A block bench of that coupling (each line's impedance and each CDTA's injection into it) is the way to the row; it is not built. The figures above are of the first output mirrors. With the short output mirrors and the lead capacitors of the band-pass entry, which the model carries, the worst errors are 1.55, 2.11 and 1.44% at tt, slow and fast (``model``, extracted CDTA), and the row stays open at slow.

z loads with negative susceptance
   The z load's conductance lags its own transconductor, so at 1 MHz the load reads as -411 fF rather than a capacitance (``model_cdta.sp`` at tt). Lumped into the summer's z node this gave the node -11 fF, and the model's integration diverged. The loads are now modelled as g/(1 + s tau) + s C.

Input held over a step
   With the input held constant over each 10 ns step, the summer's wide-band path aliased it, and ``|HP/LP|`` of an ideal biquad in the model read 0.980 instead of 1.001 (``tests/test_model.py``). The step now takes the input as linear between steps.

Model speed in Icarus
   A fourth-order Runge-Kutta step of 50 ps took 4 minutes for 30 us of model time. The exact step of the linear equations (a matrix exponential on a 10 ns grid) takes about 4 s for a tone run, but it was recomputed at each code change, and the tone source and the tester's samples ran every 1 ns, ten times the model's grid. ``sar_bench`` took 14 minutes on one core. The model now keeps the transition matrix of each code it meets, which brought the bench to 4.8 minutes (``sar_bench`` run alone). Moving the tone source and the tester's samples onto the model's grid, half a step off its updates, and reading the tester's own sums instead of a copy in the bench left it at 4.9 minutes, because the dense step of 24 states then takes most of the time.

Tone phase in the SAR bench
   The tester's window of 0.5 us is shorter than the period of any tone below 2 MHz, so its decision depends on the tone's phase in the window, and near 0.6 to 0.7 MHz ``|HP|``/``|LP|`` rose with frequency with a slope of about 1 instead of 2 (``sar_bench``, first version). The bench's tone now restarts at each rising clock edge, so every window sees the same phase, and each new tone gets one period to settle.

Icarus and Verilator
   Icarus 13 stopped with a segmentation fault where an array element was passed as a task's output argument, so the SAR bench passes plain variables (one-off runs of the bench). A Verilator 5.046 build of the model ended with signal 9 after a duplicate-symbol error from the assembler, so the model runs in Icarus only.

First circuit: CDTA
-------------------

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

First circuit: bias core and trim DAC
-------------------------------------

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
   The first CDTA passed the p input through a PMOS and then an NMOS mirror and had ``|Iz/Ip|`` of only 0.61 to 0.74 over the corners (``cdta_ac``). Its PMOS output ran near the edge of saturation under its cascode, the NMOS output's conductance worked against its cascode, and the p sink took a share of the input current. The p common gate now drives z directly, the n mirror has a cascoded diode so that both sides sit at equal Vds, the sinks are 2 um long and the common gates run in weak inversion. The gains are 0.976 to 0.983 and stay within 0.6% of their tt values except at 125 C and 1.08 V (``cdta_ac`` at each corner and one-off runs of the same deck at the other supply and temperature points).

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
   With equal HP and LP gains the search would stop where ``|HP|`` = ``|LP|``, but the filter's HP path reads about 6% low against its LP path at tt (a one-off AC run at codes 54 to 58), and the first transient trim ended at f0 = 0.966 MHz (``trim``). The tester's threshold ``trim_ratio`` is 0.94, set from the typical simulation so that the search stops within half a step of 1 MHz. The damping ratio gL3/g3 was 3:4 in the plan and gave Q = 0.888 (``q`` at tt); it is 0.64 (three fingers of 0.85 times the CDTA's width against four), which gives 0.708 (``trim`` at tt).

Operating points
   Newton iteration and gmin stepping fail on the whole filter at every corner and cost about 4 s before source stepping converges (a one-off timed deck at tt), so the filter benches go straight to source stepping (0.65 s). Where that fails (slow, -40 C), the deck is run again with spice3 source stepping in 100 steps and then with the full default sequence. On ``cdta_ac`` at the slow corner and at -40 C the operating point still comes from the transient fallback, which signoff notes. The bias core has a start-up branch, so the fallback settles in the running state (the figures match the neighbouring corners), but that deck does not yet give ngspice a starting point of its own.

Noise (stretch, open)
   The first circuit's integrated low-pass noise was 66 nA rms at tt (``noise``), 34.5 dB against the 60 dB stretch row.

