scabiquad
=========

1 MHz current-mode biquad on IHP SG13G2 ``sg13_lv`` devices

scabiquad is the channel filter of a low-IF receiver. It is a Kerwin-Huelsman-Newcomb (KHN) biquad of four current differencing transconductance amplifiers (CDTAs) with simultaneous low-pass, band-pass and high-pass current outputs at f0 = 1 MHz and Q = 0.707. Every gain of the loop is a ratio of transconductances biased from one constant-gm core, so a 7-bit bias DAC moves f0 and leaves Q and the passband gains alone. The DAC code is found once in production by the successive-approximation register ``sar``, which compares the high-pass and low-pass amplitudes of a 1 MHz test tone. The filter runs from 1.08 to 1.32 V and -40 to 125 C and draws 0.581 mA at the typical corner (``supply`` at tt, extracted view).

Design
------

Filter loop
   The summer X1 takes the input current on its p terminal and the two feedback currents on its n terminal, and its z node is loaded by ``zload``, whose conductance gL1 equals the CDTA's transconductance g1. X1 drives the high-pass output and the first integrator X2, whose z node carries C1. X2 drives the second integrator X4 (C2 on z) and the damping stage X3, whose z node is loaded by ``zload_q`` (gL3). X3 and X4 return their x+ currents to the summer's n input and give the band-pass and low-pass outputs on their x- terminals. Each CDTA gives Iz = Ip - In and Ix = ±g Vz, so with k = g1/gL1 the loop has

   .. math::

      \omega_0^2 = \frac{k\,g_2 g_4}{C_1 C_2}, \qquad
      Q = \frac{g_{L3}}{g_3}\sqrt{\frac{g_4 C_1}{k\,g_2 C_2}}, \qquad
      \frac{I_{hp}}{I_{in}} = -\frac{k\,s^2}{s^2 + s\,\omega_0/Q + \omega_0^2}

   and the band-pass and low-pass outputs are the high-pass current integrated once and twice. With equal transconductances and C1 = C2 = 20 pF, f0 = g/(2 pi C) and g is 125 uS at 1 MHz. The ratio gL3/g3 is 9/13 by finger count, which gives Q = 0.69.

   Each x output lags its z node by its mirrors' poles, and each z load's conductance lags its own transconductor. Three phase-lead capacitors cancel that lag where it moves the response: ``xlead1`` (cap_cmim, 40 um square, 2.40 pF) from X2's z node into X4's p input, ``xlead2`` (44 um, 2.90 pF) from X4's z node into the summer's n input, and ``xlead3`` (36.2 um, 1.97 pF) from X2's z node into the summer's n input. Each adds C dVz/dt to the current into the input that it feeds, zeros near 7 to 8 f0 on the integrators and near 15 f0 on the damping path. The grounded capacitors C1 (102.09 um square) and C2 (106.76 um square) are smaller by the same area, so each integrator's z node holds 20 pF. After the trim the three outputs then share f0 and Q: at tt the low-pass Q is 0.703, the band-pass Q (peak frequency over the -3 dB bandwidth) 0.694, and the band-pass peak lies within 1% of 1 MHz (``q`` and ``trim_pvt`` at tt, extracted view). The model carries the lags and the phase-lead capacitors from the block benches.

   f0 is the frequency at which the low-pass output lags the current entering ``iin`` by 90 degrees more than at DC, and Q is the low-pass gain at f0 over its DC gain. Both are read against the pin current.

CDTA
   Each CDTA has regulated common-gate p and n inputs: a booster NMOS drives each common gate and holds its input at the booster's Vgs (0.30 to 0.36 V). The p common gate's drain feeds z directly, and the n input reaches z through a PMOS mirror (15 fingers of 2.8u/0.5u) with a cascode whose body is tied to its source, so Iz = Ip - In. A long PMOS source on the line vzo supplies z's DC current. The transconductor is a pair of 13 fingers a side of the bias core's gm unit (1.2u/3u) over a 1:4 tail, with cascoded PMOS and NMOS output mirrors for x+ and x-: PMOS loads of 10 x 6u/0.5u, cascodes of 10 x 4u/0.5u on vcp and NMOS sinks of 2 x 2.5u/2u, short so that the x outputs add little phase at 1 MHz. One CDTA is drawn (see Layout).

z loads
   ``zload`` and ``zload_q`` are copies of the CDTA's x- output path fed back to z, so their conductance follows the x outputs over process and temperature. ``zload`` has the x- path's devices as drawn in the CDTA, and ``zload_q`` has nine of the pair's and tail's 13 fingers at the same finger width, with its mirrors at 9/13 of the x- path's width.

Bias core, trim DAC and bias tree
   A beta-multiplier constant-gm core sets every transconductance: M1 is 13 gm units at the pair's current per finger and M2 is 104 (K = 8), and its resistor is rppd (1u/36u) in series with rhigh (1u/22u), whose negative temperature coefficient offsets the fall of gm Rb with temperature. A cascode on M2 holds the core within 0.42% over supply (a one-off characterisation on the schematic, in the design notes), and a start-up branch drives the core out of its zero-current state and turns off once the core runs. The core sources ``iref`` for the input stages and ``idac`` for the DAC.

   The DAC is a binary-weighted NMOS mirror of 0.3u/36u units under 0.3u/12u cascodes. A fixed part of 54 units and the seven switched bits give

   .. math::

      \frac{I_{trim}}{I_{dac}} = \frac{54 + \mathrm{code}}{106}

   which is 0.51 at code 0, 1.02 at the reset code 54 and 1.71 at code 127. ``bias_tree`` fans the trimmed current out to the six tails and the untrimmed and trimmed halves to the input stages, and makes the three vref lines (summer, damping stage, integrators), vcp for the PMOS cascodes and vzo for the z sources from replicas. Its vcp generator (XMPS into vcd, the XMPF follower onto vcg, XMPD back to vcd) has its dominant pole on ``vcd``, a pin that takes the top level's 4 x 10u/10u NMOS gate capacitor ``xcvcd``.

Trim
   The trim runs once, at 27 C and 1.2 V. The tester drives a 5 uA peak tone at 1 MHz into ``iin``, rectifies and averages the high-pass and low-pass output currents over half a tone period, one period of the rectified tone, after each code change and returns hp_gt_lp = 1 when ``|HP|`` exceeds 0.9944 ``|LP|``, which means that f0 lies below 1 MHz. The threshold, 1 - 0.6/(54 + 54), centres the search's last half step on 1 MHz for an f0 that follows the DAC current as I^0.6, the exponent it was set with. ``codes`` at tt gives about 0.68 (0.590 MHz at code 0 and 1.343 MHz at code 127, trim currents in the ratio 181 to 54), so the half step is about 13% wider than the threshold assumes.

   ``sar`` starts from code 64 on ``start``. On each rising edge of ``clk`` it keeps the trial bit while hp_gt_lp is 1, clears it otherwise and sets the next, and after the seventh decision it raises ``done`` and holds the code. Reset gives the untrimmed code 54 with ``done`` low.

   .. list-table::
      :header-rows: 1

      * - Trim timing
        - Value
      * - clock period
        - 2.5 us
      * - clock high (settling after a code change)
        - 2.0 us
      * - clock low (averaging window, half a tone period, one period of the rectified tone)
        - 0.5 us
      * - decisions
        - 7
      * - from the clock edge that takes ``start`` to ``done``
        - 17.5 us (7 periods)

Model
   ``khn_model`` (SystemVerilog, real numbers) is the filter's behavioural view. Each CDTA is its p and n current gains with their lags, a z node with its own conductance and capacitance, and its x+ and x- transconductances with their lags. The z loads are g/(1 + s tau) + s C, C1 and C2 are the integrators' z-node capacitances (the placed grounded and lead cap_cmim), and each lead capacitor adds its capacitance times its z node's rate to the input path that it feeds. The DAC law is (N + code)/D, and every block figure is interpolated over the tail current from block benches at codes 0, 27, 54, 90 and 127. The block benches (``model_cdta.sp``, ``model_cap.sp``, the z loads, the DAC and the bias chain) run at the same corner, supply and temperature as the transistor run that the model is compared with, and no parameter is fitted to the whole filter. The model steps exactly on a fixed 10 ns grid (the matrix exponential of the loop equations, with the input linear between steps), and its test gives the analytic f0 and Q of an ideal biquad within 0.1% and 0.3%. The parameters are read at time zero from the file named by ``+khn_params``.

   The model reads f0 1.48, 2.19 and 1.51% above the transistors at tt, slow and fast (``model``), against the specification's 2%, so the row is open at slow. The four CDTAs couple signal into each other through their shared bias lines (design notes), and no block bench of one CDTA holds that coupling yet.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``iin``
     - in
     - signal current into a regulated common-gate input at 0.30 to 0.36 V
   * - ``lp``, ``bp``, ``hp``
     - out
     - inverted low-pass and high-pass currents at unity passband gain and the inverted band-pass current at 0.91 of the input at its peak (``q`` at tt, extracted view), each into a common-gate input at 0.30 to 0.36 V
   * - ``code6`` to ``code0``
     - in
     - trim code, CMOS levels, from ``sar``
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V

.. list-table::
   :header-rows: 1

   * - ``sar`` port
     - Direction
     - Function
   * - ``clk``
     - in
     - trim clock, 2.5 us period from the tester
   * - ``rst_n``
     - in
     - asynchronous reset, active low; gives code 54 and ``done`` low
   * - ``start``
     - in
     - sampled on ``clk``; starts a search from code 64
   * - ``hp_gt_lp``
     - in
     - the tester's decision, 1 when f0 lies below 1 MHz
   * - ``code[6:0]``
     - out
     - trim code to the filter's code pins
   * - ``done``
     - out
     - high after the seventh decision until the next ``start`` or reset

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typical
     - Max
   * - supply
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - temperature
     - -40 C
     - 27 C
     - 125 C
   * - input signal
     -
     -
     - 5 uA peak
   * - source impedance at ``iin``
     - 100 kOhm and 1 pF
     -
     -
   * - trim
     - once, at 27 C and 1.2 V
     -
     -

The corners are tt (27 C, 1.2 V), slow (ss MOS, worst-case resistor, capacitor and HBT, -40 C, 1.08 V) and fast (ff MOS, best-case passives, 125 C, 1.32 V).

Test conditions
---------------

The input is a Norton source, the tone in parallel with 100 kOhm and 1 pF to a 0.3 V bench supply. Each output drives the p input of a ``cdta`` as the next filter stage, with its own z load, bias chain and supply, through a 0 V sense source. The noise estimate alone loads the outputs with noiseless 5 kOhm resistors, so that it counts the filter's own noise. Code pins come through 1 kOhm, from the SAR's bridges with 1 ns edges in ``trim`` and from static levels elsewhere. In ``trim`` the tester loads the outputs with its own 5 kOhm to 0.3 V and returns its decision to the SAR, which runs in Icarus through d_cosim. The block benches (``cdta_ac`` and the z loads' loops of ``stability``) feed the CDTA's inputs from the same Norton source and load every x output with a next-stage CDTA input. ``stability`` breaks each CDTA input's booster loop at the booster's gate and the vcp generator's loop at XMPF's gate in the whole filter at code 54, with the Norton source, the phase-lead capacitors and the driving x outputs in place, and combines a series voltage injection and a shunt current injection at the break (Middlebrook's method).

The filter benches, the loop-break decks of ``stability`` and the SAR transient take their operating point from a 40 us pseudo-transient from rest (ngspice ``optran``), because source stepping can stop on an unstable equilibrium at ss, -40 C, 1.08 V. The 128 operating points of ``codes`` (27 C) use source stepping. The trimmed rows (``q``, ``thd``, ``trim_pvt``, ``noise``) first trim at 27 C and 1.2 V, then measure at the corner's supply and at -40 C, the corner's own temperature and 125 C, or over the nine supply and temperature points of ``trim_pvt``. ``trim`` runs the SAR in a transient at the corner's own supply and temperature.

Characteristics
---------------

Each figure names the bench that made it, and every bench runs at the corner's own supply and temperature unless the row says otherwise. The filter benches simulate the four CDTAs and the benches' next-stage CDTAs from the extracted layout (Magic's extraction of ``layout/cdta.py``) and the other cells from their schematics; this view is called extracted below. Model figures come from ``khn_model`` with its parameters from block benches at the corner. The schematic view of the whole filter is no longer run at the sign-off corners, because the sign-off simulates the drawn CDTA; schematic figures at the crossings of the ranges are in the design notes. A range gives the smallest and largest value of the bench's points or samples. Rows marked open are listed in the project's pending list with their reasons. The figures come from the whole sign-off run of ``.ci/run`` on a clean clone of the present project.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - View
     - tt
     - slow
     - fast
   * - f0 after the SAR trim (``trim``)
     - -5 to 5 %
     - extracted
     - +0.43 (code 62)
     - +1.41 (code 107)
     - -1.04 (code 24)
   * - f0 over supply and temperature after the 27 C trim, min to max (``trim_pvt``)
     - 0.95 to 1.05 MHz
     - extracted
     - 0.986 to 1.004
     - 0.973 to 1.013
     - 0.979 to 0.998
   * - f0 at code 0 (``codes``, 27 C)
     - at most 0.70 MHz, tt
     - extracted
     - 0.590
     - (0.469)
     - (0.765)
   * - f0 at code 127 (``codes``, 27 C)
     - at least 1.30 MHz, tt
     - extracted
     - 1.343
     - (1.088)
     - (1.704)
   * - largest step (``codes``, 27 C)
     - at most 1.5 %
     - extracted
     - 1.34
     - 1.40
     - 1.29
   * - untrimmed f0, code 54 (``codes``, 27 C)
     - 0.70 to 1.30 MHz
     - extracted
     - 0.957
     - 0.772
     - 1.224
   * - Q after the trim, worst of -40 C, 27 C and 125 C (``q``)
     - 0.6363 to 0.7777
     - extracted
     - 0.703
     - 0.681
     - 0.733
   * - Q across 30 mismatch samples (``q``)
     - 0.6363 to 0.7777
     - extracted
     - 0.646 to 0.772
     -
     -
   * - low-pass THD, 100 kHz, 5 uA peak (``thd``)
     - at most 1 %
     - extracted
     - 0.59
     - 0.64
     - 0.78
   * - supply current at code 64 (``supply``)
     - at most 0.9 mA, tt
     - extracted
     - 0.581
     -
     -
   * - CDTA Iz/Ip bandwidth at 1.08 V (``cdta_ac``, ``signoff/cdta.toml``)
     - at least 30 MHz, slow
     - extracted CDTA alone
     -
     - 39.6 (125 C), 41.7 (-40 C)
     -
   * - model f0 against transistor f0, worst of codes 0, 54, 127 and the SAR's code (``model``)
     - -2 to 2 %
     - model and extracted
     - +1.48
     - +2.19 (open)
     - +1.51
   * - smallest phase margin of the local loops (``stability``)
     - at least 60 deg
     - extracted
     - 20.0 (open)
     - 19.7 (open)
     - 21.6 (open)
   * - phase margin of the worst input booster loop, in the filter (``stability``)
     - at least 60 deg
     - extracted
     - 20.0 (open)
     - 19.7 (open)
     - 21.6 (open)
   * - phase margin of the vcp generator loop, in the filter (``stability``)
     - at least 60 deg
     - extracted
     - 82.0
     - 84.3
     - 78.8
   * - start-up settling (``startup``, ramps of 1 us and 1 ms)
     - at most 20 us
     - extracted
     - 0.45
     - 0.32
     - 0 (within the 1 us ramp)
   * - start-up reference current (``startup``)
     - at least 1 uA
     - extracted
     - 4.03
     - 2.54
     - 7.65
   * - SAR bench around the model, failed checks (``sar_bench``)
     - 0
     - RTL and model
     - 0
     -
     -
   * - SAR outputs unknown after reset (``sar_reset``)
     - 0
     - RTL
     - 0
     -
     -
   * - detailed-route violations of ``sar`` (``flow``)
     - 0
     - routed
     - 0
     -
     -
   * - setup and hold slack of ``sar``, 5 % derate, 50 ns clock (``flow``)
     - at least 0 ns
     - routed, extracted parasitics
     -
     - setup 39.02, hold 0.377
     - setup 39.53, hold 0.098
   * - Iz/Ip sign (``cdta_ac``, own row)
     - positive
     - extracted
     - +1
     - +1
     - +1
   * - smallest Vds - Vdsat after the trim (``trim_pvt``, own row)
     - at least 50 mV
     - extracted
     - 63.2
     - 49.6 (open)
     - 53.8
   * - summer gain after the trim (``trim_pvt``, own row)
     - 0.99 to 1.01
     - extracted
     - 0.992
     - 1.008
     - 0.976 (open)
   * - low-pass stop band from 10 to 100 MHz (``q``, own row)
     - at most -36 dB
     - extracted
     - -37.2
     - -36.1
     - -37.8
   * - band-pass peak frequency over supply and temperature after the 27 C trim (``trim_pvt``, own row)
     - 0.95 to 1.05 MHz
     - extracted
     - 0.994 to 1.010
     - 0.974 to 1.011
     - 0.997 to 1.015
   * - band-pass Q, peak frequency over the -3 dB bandwidth, worst of -40 C, the corner's temperature and 125 C (``q``, own row)
     - 0.6363 to 0.7777
     - extracted
     - 0.694
     - 0.678
     - 0.718
   * - band-pass Q across 30 mismatch samples (``q``, own row)
     - 0.6363 to 0.7777
     - extracted
     - 0.638 to 0.766
     -
     -
   * - f0 across 30 mismatch samples after their own trim (``q``, own row)
     - -5 to 5 %
     - extracted
     - -3.97 to +2.72
     -
     -
   * - dynamic range at 5 uA peak, from ``.noise`` (``noise``, stretch)
     - at least 60 dB
     - extracted
     - 38.3
     - 39.3
     - 36.7

Figures in brackets are printed at a corner at which the row is not judged. The slack corners of ``flow`` are the kit's slow and fast Liberty of the standard cells, each timed alone on the routed ``sar``. The noise figure is an estimate from ``.noise`` of the filter alone, whose source and load resistors are noiseless; ngspice has no periodic noise analysis.

The model's records over all 128 codes and over the supply and temperature grid at each corner, too long for the sign-off, are in the records from the model (``make records``). They were made for the first output mirrors (6u/1u loads, 1u/4u sinks), without the phase-lead capacitors and with the damping ratio at 7/13, and have not been made again for the present circuit, so none of their figures describes it.

Curves
------

.. figure:: response.png

   Low-pass, band-pass and high-pass outputs at the code that the SAR finds at tt (``signoff sim signoff/scabiquad.toml trim --corner tt``, its AC run at the found code, extracted view).

.. figure:: f0_code.png

   f0 against code at 27 C and each corner's supply (``codes`` at tt, slow and fast, extracted view). The band marks 0.95 to 1.05 MHz.

.. figure:: temperature.png

   f0 and Q after the trim at 27 C and 1.2 V, at the three supplies and temperatures of ``trim_pvt`` at each corner (extracted view). The bands mark the limits.

.. figure:: trim_sequence.png

   The trim in the transient at tt (``trim``): the code on the filter's pins and ``done``, with the SAR in Icarus through d_cosim and the tester's comparison in ngspice (extracted view).

``make plots`` runs these benches and draws the four plots with ``doc/plots.py``. The plots shown were drawn for the first output mirrors (6u/1u loads, 1u/4u sinks), before the phase-lead capacitors and the 9/13 damping ratio, and have not been drawn again for the present circuit; the table above holds its figures.

Layout
------

.. figure:: cdta_layout.png

   The drawn CDTA (``layout/cdta.py``, ``make layout-png``). The pair is common-centroid, the mirrors are interdigitated with dummies, and each block has its guard ring.

``signoff/cdta.toml`` checks the drawn CDTA: zero DRC errors with the kit's deck, an LVS match against the schematic with netgen, and the bandwidth row above on Magic's extraction. The other cells are simulated from their schematics with estimated wire loads.

Trim logic flow
---------------

``sar`` goes through the kit's stock OpenROAD flow (``make flow``, platform ihp-sg13g2, read with Yosys's ``read_slang``) with the slow and fast Liberty, a 50 ns clock (fifty times faster than the trim's clock) and a 5 % derate, and ``flow`` times the routed design with its extracted parasitics at each corner alone.
