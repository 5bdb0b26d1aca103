Design review of the plan
=========================

The plan was read against the specification by reviewers who had no part in it, working concrete cases by hand and by script (no circuit simulation). Each finding below gives its failing case, its severity, the fix taken in the design or the reason for none, and the run that now covers it. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 10 38 27 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - tt, 1.2 V, 27 C, no input. Current into an NMOS common-gate input lowers its drain current, so a CDTA that mirrors both inputs alike gives Iz = In - Ip. Both loops then carry three inversions, the filter has a real pole at +1.93 w0 and latches, while an AC run from an unstable balance can still look right.
     - The p input reaches z through a PMOS and then an NMOS mirror, the n input through a PMOS mirror alone, so Iz = Ip - In.
     - ``cdta_ac`` prints ``iz_ip_sign``; the transient ``trim`` bench latches with the wrong sign.
   * - R2
     - serious
     - ss with resistor and capacitor at wcs, trimmed at 27 C and 1.2 V (code near 103), then 1.08 V and 125 C. Constant gm raises the overdrive as mobility falls. A transconductor stack sized at tt needs 1.11 to 1.29 V, and x-output sinks with 0.35 V Vdsat cannot sit under common-gate inputs at 0.25 to 0.35 V.
     - The pair keeps about 0.2 V overdrive at tt. Tails, PMOS loads and mirrors and x-output sinks are sized near an inversion coefficient of 1. Common-gate inputs sit at 0.30 to 0.40 V.
     - ``trim_pvt`` prints ``vds_margin_min_mv`` over its nine supply and temperature points, and rows ``f0_trimmed_low``, ``f0_trimmed_high`` and ``q_corners`` at the slow corner.
   * - R3
     - serious
     - Any corner. Excess phase and finite z resistance both move the measured Q. With one pole per CDTA near 30 to 35 MHz, Q read from the band-pass bandwidth is 0.651 to 0.661 at tt.
     - Each CDTA keeps an effective pole of at least 100 MHz at tt and 60 MHz at the slow corner, Rz at least 1 MOhm, and the damping ratio gL3/g3 is set from the typical simulation.
     - Rows ``q_corners`` and ``q_mismatch``; ``cdta_ac`` prints ``pole_mhz`` and ``rz_mohm``.
   * - R4
     - serious
     - ff or ss at the resistor and capacitor extremes, trimmed at 27 C, then 125 C and 1.08 V. The search stops 0 to 1 step low, the |HP| = |LP| point lies 0.6 to 1.3% below the LP 90 degree point, rppd drifts +2.05% and gm Rb of the core falls 1 to 2.8%, all with one sign, so -5 to -6.6% against -5%.
     - The tester's comparison carries a threshold (``trim_ratio``) that centres the search, and the bias core compensates its temperature drift.
     - Rows ``f0_trimmed_low`` and ``f0_trimmed_high`` at every corner; ``trim_pvt`` prints the trimmed code.
   * - R5
     - serious
     - Any corner. A phase taken against the bench tone includes the pole of the source's 1 pF against the input's 1/gm (near 21 MHz), which reads f0 3.4% low and the CDTA bandwidth near 20 MHz.
     - Every f0 is the LP phase against the current entering the ``iin`` pin, and ``cdta_ac`` takes Iz over the current entering p.
     - Every f0 row, ``model_agreement`` and ``cdta_bandwidth``.
   * - R6
     - moderate
     - tt, 27 C, code 0 to 1. At gm/Id near 10, gm follows about I^0.65, so the first step is about 1.25%, leaving 0.2 LSB for DNL.
     - The range stays 0.49 to 1.69 times. The low bits use unit devices of several um2 and each switch scales with its bit's weight.
     - Rows ``step``, ``span_low`` and ``span_high``.
   * - R7
     - moderate
     - ss, 1.08 V, -40 C, resistor wcs, 5 uA peak at 100 kHz. The input bias falls to about 7.7 uA, and through the bench's 100 kOhm the p input adds 0.6 to 0.9% THD to the pair's 0.31%.
     - The p input of every CDTA runs at twice the bias.
     - Row ``thd`` at every corner.
   * - R8
     - moderate
     - Stretch row, tt. X4's x- branch is outside the loop and puts its white noise on ``lp`` across 10 MHz, so the estimate is 53 to 57 dB, not 60 dB.
     - The bench counts the filter's own noise only (noiseless source and load resistors), and the row stays printed with its analysis.
     - Stretch row ``dynamic_range``.
   * - R9
     - not a fault
     - A reviewer held that alterparam with reset draws a new mismatch sample at each step, so that a trim search would see a different die each time.
     - None. With the kit's mismatch models and a fixed seed, a device current read before and after two alterparam and reset cycles was identical.
     - ``q_mismatch`` searches in separate runs of one seed. Checked in this project too: for three mismatch samples, |HP|/|LP| at 1 MHz agreed to six digits between the search's run and the sweep's run at the same code.

Second review of the plan
-------------------------

A second reading of the plan against the specification, again without simulation, gave three more cases. Each was then run on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 10 38 27 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - Slow corner with CDTA poles near 60 MHz and Rz of 1 MOhm. With one pole per CDTA the damping term is 1/Q - 3 f0/fp, so excess phase raises the real Q while the band-pass bandwidth reads it lower. A bandwidth Q of 0.725 hides a low-pass peaking that equals a Q of 0.774, and 0.798 with mismatch. Held on the schematic: at tt the ``q`` bench reads 0.650 from the bandwidth where the low-pass gain at f0 gives 0.750 (worst of -40, 27 and 125 C after the 27 C trim).
     - Q is the low-pass gain at the 90 degree point over its DC gain, for the transistors and for the model. The damping ratio gL3/g3 (0.64) was set from that figure. The bench still prints the bandwidth figure as ``q_bandwidth``.
     - Rows ``q_corners`` and ``q_mismatch``.
   * - S2
     - serious
     - ss, 1.08 V, 125 C after a 27 C trim, the plan's worst headroom case. The THD and Q benches ran only at the three sign-off corners and did not say where they trimmed, so a device out of saturation there could raise THD above 1% with every row passing.
     - ``q`` and ``thd`` trim at 27 C and 1.2 V and then measure at the corner's supply at -40 C, at the corner's own temperature and at 125 C, and print the worst value.
     - Rows ``q_corners`` and ``thd`` at every corner.
   * - S3
     - serious
     - Any die. w0^2 = k g2 g4 / (C1 C2), where k is the summer's gain from its n input to x+, and the |HP| / |LP| ratio that the trim compares does not contain k. A die with k 5% high trims with f0 2.5% high, and mismatch of the ``hp`` and ``lp`` output mirrors adds half its value. Held on the schematic: after each sample's own trim, f0 over -40 to 125 C spreads from -14.7 to +8.2% across 30 samples.
     - The ``q`` bench prints each sample's trimmed f0 error (``f0_error_pct``), judged by the project's own row ``f0_mismatch``. The mirrors are not yet sized for it.
     - Own row ``f0_mismatch`` (listed in ``signoff/pending``).

Change after the review
-----------------------

The CDTA's p input no longer passes through mirrors. The drain of its common-gate device goes straight into z, so current into p lowers the current that the device draws from z and Iz = Ip - In keeps the sign that R1 requires, while the n input still reaches z through one PMOS mirror. The two mirrors of the first cut lost 17% and 6% of the input current between them. This change was checked here by simulation (``cdta_ac`` prints ``iz_ip_sign`` = 1 and an input gain of 0.98 at every corner, and the transient trim at tt locks without latching); it has not been read by reviewers who had no part in it.

Two smaller changes follow from it. The n input runs at 24 uA like the p input, so that the DC currents balance at z, and each CDTA's input stage draws 2 x 24 uA plus 2 x 3 uA of bias instead of 5 x 12 uA. The bias core has two outputs, ``iref`` for the bias tree and ``idac`` for the DAC's input, where the plan listed ``iref`` alone. The whole filter draws 0.656 mA at code 64 (``supply`` at tt, schematic), within the 0.9 mA row.
