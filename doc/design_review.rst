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
     - The range was first 0.49 to 1.69 times; after the redesign the fixed part is 54 units of 106 (0.51 to 1.71 times), because the pair runs nearer weak inversion at slow and its first step there reached 1.54% (design notes). The low bits use unit devices of several um2 and each switch scales with its bit's weight.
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

Review of the first circuit
---------------------------

The first whole circuit met its rows at tt only. An outside reader characterised it at the corners and across mismatch (cases C1 to C9, C10 later on the band-pass output and C11 on the local loops in the filter), and a second reader checked the redesign rules against the 1.08 V stack (cases D1 to D5). The redesign answers each case as the table says. Figures are from the redesigned schematic unless they say extracted; the README's results table gives every row at tt, slow and fast, and the design notes give the runs behind each change.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 38 18

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - C1
     - serious
     - tt, code 56 after the 27 C trim: f0 0.935, 0.998 and 1.057 MHz at 1.08, 1.2 and 1.32 V, because the uncascoded 0.2 um PMOS load copies copied 1.14 to 1.23 at the next stage's input level.
     - Every PMOS load copy of the x outputs has an output cascode on vcp, whose replica puts the copy at its diode's Vds, and the loads are 6u/0.5u fingers. XMZO and the z loads' direct PMOS copy sit above z, where no cascode fits at 1.08 V (voltage budget in the design notes); the z loads are copies of the x-output path, so their error follows the outputs'. After the trim f0 stays within 0.974 to 1.014 MHz over supply and temperature at every corner (``trim_pvt``, extracted CDTA).
     - Rows ``f0_trimmed_low``, ``f0_trimmed_high`` and ``q_corners``.
   * - C2
     - serious
     - ss, -40 C, 1.08 V: the pair fell 26% in gm against 13% for the core's gm device, which was no copy of it, and the tail mirror gave 2.85 to 3.61 for 4.
     - The core's M1 is 13 fingers of the pair's 1.2u/3u unit at the pair's current per finger. The tail mirror (1:4, 7 um long) copies at its diode's Vds, because the vref replica stacks the pair unit on a tail unit. A unit finger at the core's current stays within -0.84 to +0.49% over supply and temperature at every corner (one-off run of the core and DAC).
     - Rows ``untrimmed`` and ``function_corners``.
   * - C3
     - serious
     - ss, 125 C, 1.08 V, code 125: the PMOS cascode above z 158 to 212 mV out of saturation, Rz 0.05 MOhm, THD 2.90%, Q 0.895, f0 0.661 MHz.
     - The stack was budgeted first (design notes). One PMOS device sits above z, the tail's Vds is its diode's Vgs, the input level is a booster's Vgs, and the margin figure skips only the DAC's switched-off bits, the start-up branch and the bench's next stage. The smallest margin is 49.6 mV, in the bias tree's vref replica sources at ss, 125 C.
     - Own row ``vds_margin``; rows ``thd``, ``q_corners`` and ``f0_trimmed_low``.
   * - C4
     - serious
     - 27 C, 1.2 V: the summer's gain k was 0.880, 0.936 and 1.001 at slow, tt and fast, and the tester's threshold of 0.94 had been fitted to tt.
     - The threshold is derived, 1 - 0.6/(54 + 54), the half step at the reset code. The z loads are the CDTA's own xn output path fed back to z, so g1/gL1 holds over temperature. The figure k follows the excess phase of the n path and of the x outputs; with the present output mirrors and lead capacitors it reads 0.992, 1.008 and 0.976 at tt, slow and fast (``trim_pvt``, extracted), short at fast (design notes). The trimmed f0 rows are met.
     - Own row ``summer_gain`` (listed in ``signoff/pending``).
   * - C5
     - serious
     - tt, 30 samples: trimmed f0 sigma 3.5%, Q sigma 8.4%, from gain mirrors at gm/Id 19 to 20 with 0.6 to 2.6 um2.
     - PMOS loads 30 um2 each, x-output sinks 10 um2, the pair 47 um2 a side, L of at least 0.5 um everywhere, and the damping ratio a ratio of unit fingers (9/13). The n mirror is 21 um2 a side at 0.5 um, short for the summer figure, and the f0 spread widened with it from 1.24% to 2.04% sigma (not analysed device by device). Q stays within 0.649 to 0.762 and f0 within -5.18 to +3.27% across 30 samples (``q``, extracted), one sample out of the f0 row.
     - Rows ``q_mismatch`` and ``f0_mismatch``.
   * - C6
     - serious
     - tt: the core's M1 of 0.65 um2 moved f0 by about 1% per 5 mV of offset between -40 and 125 C.
     - M1 is 13 unit fingers (46.8 um2) and M2 104 of them.
     - Own row ``f0_mismatch``.
   * - C7
     - moderate
     - tt: LP climbed back to -24 dB at 100 MHz through the shared vref.
     - Three vref lines (summer, damping stage, integrators), each decoupled by about 10 pF of MOS capacitance with the gate on the line; the common gates are driven by local boosters, so no bias line carries input signal.
     - Own row ``lp_stopband``.
   * - C8
     - moderate (stretch)
     - tt: 66 nA rms, 34.5 dB.
     - The redesign did not target noise. It integrates 42.8 nA rms, 38.3 dB, at tt (``noise``, extracted CDTA), and the bias noise that each CDTA copies into its signal nodes leads the ranking in the design notes.
     - Stretch row ``dynamic_range``.
   * - C9
     - minor
     - The design notes gave 24 uA for input stages that ran at 19.3 uA.
     - The input sinks carry 12.9 uA (n side) and 25.8 uA (p side) at tt, the figures that the cdta sheet gives from the operating point.
     - Operating point on the ``cdta`` sheet.
   * - C10
     - serious
     - After the trim the band-pass peaked at 1.33 to 1.38 MHz with Q 0.58 to 0.64, from the x outputs' lag.
     - Short output mirrors, three lead capacitors and damping ratio 9/13.
     - Own rows ``bp_peak``, ``bp_q`` and ``bp_q_mismatch``.
   * - C11
     - serious
     - Lead capacitors and the 1 pF source left booster loops at 20 to 35 degrees, the vcp generator at 22 to 36.
     - vcd capacitor last in the top level: vcp 79 to 84 degrees (``stability``, extracted). Booster loops open, three attempts.
     - Rows ``stability``, ``booster_loops``, ``vcp_loop``.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 38 18

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - D1
     - serious
     - ss, 1.08 V, 125 C: tails at 1.9 times nominal; a cascoded mirror output above z needs 0.51 V, and z sat at 0.86 V.
     - One PMOS device above z (z at 0.85 V there); the tail is held at its diode's Vds by the vref replica. The pair's body stays at vss: an isolated well would lower z by about 80 mV but needs an isolation box round each pair, and the margin at that point is held by the budget otherwise.
     - Own row ``vds_margin``.
   * - D2
     - serious
     - A cascoded x-output sink does not fit under a common-gate input, and a plain sink diode sits at its own Vgs.
     - Each input is a regulated common gate held at its booster's Vgs, with the booster at the sinks' density, so the x-output sinks copy within 10 to 20 mV of their diode's Vds at the extremes.
     - Own rows ``summer_gain`` and ``vds_margin``; rows ``f0_trimmed_low`` and ``f0_trimmed_high``.
   * - D3
     - serious
     - ff, 1.08 V, 125 C: a low-voltage PMOS cascode mirror needs about 0.46 V of Vsg on its diode leg.
     - Plain PMOS diodes; only the outputs are cascoded, on vcp from a load and cascode replica into an rhigh resistor held by a follower.
     - Own row ``vds_margin`` at fast.
   * - D4
     - serious
     - 30 samples: 1.4% per ratio and 1% per device from L at 0.2 um; the larger mirrors bring the pole near 63 MHz.
     - L of at least 0.5 um everywhere. The pole is bounded in its spread rather than held above 100 MHz: ``cdta_ac`` gives 20.8 MHz at slow for the x-output pole with the z loads of the bench, and the CDTA's Iz/Ip bandwidth is 39.6 MHz (125 C) and 41.7 MHz (-40 C) on the extracted cell at slow, 1.08 V.
     - Rows ``q_corners``, ``q_mismatch`` and ``cdta_bandwidth``.
   * - D5
     - moderate
     - One unit for the pair and the core needs about 52 uA in M1 at L = 1 um for a 10 um2 M1.
     - The unit is 1.2u/3u at about 0.6 uA; M1 is 13 units and M2 104, and core plus DAC draw about 32 uA.
     - Row ``supply``.

Changes after these reviews
---------------------------

The redesign changed the plan in places that no reader outside the work has checked. The CDTA's inputs are regulated common gates, each driven by a booster NMOS with a PMOS load on the line vlg, so the shared vbcg is gone and the input level is the booster's Vgs. The n input reaches the p node through a PMOS mirror and a cascode with its bulk on its own source, and z's DC current comes from a PMOS source on a new line, vzo, made by a copy of the input-stage bias branch. The z loads are copies of the CDTA's xn output path fed back to z. The bias tree makes three vref lines instead of one. The trim DAC's fixed part is 54 units of 106.
