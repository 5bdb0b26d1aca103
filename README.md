# scabiquad

scabiquad is the 1 MHz channel filter of a low-IF receiver on IHP SG13G2 `sg13_lv` devices. It is a current-mode Kerwin-Huelsman-Newcomb biquad of four current differencing transconductance amplifiers (CDTAs) with low-pass, band-pass and high-pass current outputs at a Q of 0.707. Every gain in the loop is a ratio of transconductances biased from one constant-gm core, so a 7-bit bias DAC moves f0 and leaves Q and the passband gains alone. The DAC is set once in production by a SystemVerilog successive-approximation register (SAR) that compares the high-pass and low-pass amplitudes of a 1 MHz test tone. The circuit runs from 1.08 to 1.32 V and -40 to 125 C.

```
                 bias (constant gm, rppd + rhigh) --iref--> bias_tree --> ibcg, ibgm, ibz, vbcg, vref
                      \--idac--> dac (code6..code0, 0.49 to 1.69 x) --itrim--/

   iin --> p [summer X1] z--zload            xp --> p [integrator X2] z--C1 20 pF
            n <-- X3.xp + X4.xp              xn --> hp
                                             X2.xp --> p [integrator X4] z--C2 20 pF
                                             X2.xn --> n [damping X3] z--zload_q
                                             X3.xp --> X1.n        X3.xn --> bp
                                             X4.xp --> X1.n        X4.xn --> lp
```

## Pins

| pin | direction | function |
|---|---|---|
| `iin` | in | signal current into a common-gate input near 0.33 V |
| `lp`, `bp`, `hp` | out | inverted low-pass, band-pass and high-pass currents, unity passband gain, for a common-gate input near 0.3 V |
| `code6` .. `code0` | in | trim code, CMOS levels (reset code 54) |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

## Results

The table holds every locked row of the specification and the project's own rows. Values are from one `signoff run signoff/scabiquad.toml` of the schematic netlists (xschem, with the kit's junction areas and estimated wire loads), except where a row says otherwise. No figure comes from a model or an extracted layout yet. Rows not met are listed, with their reasons, in `signoff/pending`.

| row | limit | tt | slow | fast | met |
|---|---|---|---|---|---|
| function_typical (trim, f0 error) | -5 to 5 % | 0.68 | | | yes |
| function_corners (trim, f0 error) | -5 to 5 % | 0.68 | -15.0 | 4.18 | no |
| f0_trimmed_low (trim_pvt) | at least 0.95 MHz | 0.878 | 0.661 | 0.913 | no |
| f0_trimmed_high (trim_pvt) | at most 1.05 MHz | 1.094 | 1.050 | 1.138 | no |
| span_low (codes, 27 C) | at most 0.70 MHz | 0.673 | | | yes |
| span_high (codes, 27 C) | at least 1.30 MHz | 1.271 | | | no |
| step (codes, 27 C) | at most 1.5 % | 1.09 | 1.17 | 1.01 | yes |
| untrimmed (codes, 27 C) | 0.70 to 1.30 MHz | 0.988 | 0.693 | 1.406 | no |
| q_corners (q) | 0.6363 to 0.7777 | 0.750 | 0.895 | 0.603 | no |
| q_mismatch (q, 30 samples) | 0.6363 to 0.7777 | 0.520 to 0.840 | | | no |
| thd (thd, 100 kHz, 5 uA peak) | at most 1 % | 0.30 | 2.90 | 0.32 | no |
| supply (supply, code 64) | at most 0.9 mA | 0.656 | | | yes |
| cdta_bandwidth (cdta_ac, 1.08 V) | at least 30 MHz | | 186 (125 C), 194 (-40 C) | | yes, on the schematic (no layout yet) |
| model_agreement (model) | -2 to 2 % | not built | | | no |
| stability (stability) | at least 60 deg | 90.5 | 90.0 | 92.9 | yes |
| startup_time (startup) | at most 20 us | 0.94 | 0.76 | 1.57 | yes |
| startup_current (startup) | at least 1 uA | 10.1 | 6.24 | 18.3 | yes |
| sar_bench | 0 failures | not built | | | no |
| sar_reset | 0 unknown outputs | 0 | | | yes |
| route_violations, setup and hold slack | 0, at least 0 ns | not built | | | no |
| cdta_sign (cdta_ac, own row) | Iz/Ip positive | +1 | +1 | +1 | yes |
| f0_mismatch (q, 30 samples, own row) | -5 to 5 % | -14.7 to +8.2 | | | no |
| dynamic_range (noise, stretch) | at least 60 dB | 34.5 | 35.9 | 32.5 | stretch, not met |

Q is the low-pass gain at f0 over its DC gain, and f0 is the frequency at which the low-pass output lags the current entering `iin` by 90 degrees more than at DC. Both are read against the pin current, not the bench source. The trimmed rows (`q`, `thd`, `trim_pvt`, `noise`) first trim at 27 C and 1.2 V, then measure at the corner's supply and at -40, the corner's own and 125 C. `trim` runs the SAR in a transient at the corner's own supply and temperature.

## Benches

The input is a Norton source, the tone in parallel with 100 kOhm and 1 pF to a 0.3 V bench supply. Each output drives the p input of a `cdta` as the next filter stage, with its own z load, bias chain and supply, through a 0 V sense source; the noise estimate alone loads the outputs with noiseless 5 kOhm resistors, so that it counts the filter's own noise. Code pins come through 1 kOhm, from the SAR's bridges with 1 ns edges in `trim` and from static levels elsewhere. The tester in `trim` loads the outputs with its own 5 kOhm to 0.3 V, rectifies and averages the high-pass and low-pass currents over each clock period and returns the sign of |HP| - 0.94 |LP| to the SAR. Block benches (`cdta_ac`, `stability`) load x outputs with 5 kOhm to 0.3 V.

## Use

Two commands do all the set-up on a fresh machine of the project's kind (the tools listed below come with it, and the Python packages install themselves):

| command | what it does |
|---|---|
| `make trim` | builds the netlists and the SAR, then trims the whole filter at the typical corner with the SAR in the transient and prints the code found, f0 and Q |
| `make test` | builds everything from source, runs the unit tests of the measurement code and the SAR's Icarus bench, then `signoff run` on each configuration in `signoff/` |

`.ci/run` runs `make test` and prints `signoff/pending`.

## Sign-off

The project needs `signoff` (see `signoff help`), which judges the locked rows in `signoff/scabiquad.limits.toml` at the typical, slow and fast corners and across 30 mismatch samples. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

Other tools used as installed on the machine: ngspice 45 with the kit's OSDI models, xschem, Icarus Verilog (also inside ngspice through d_cosim), Python 3 with NumPy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`.

## Files

| path | contents |
|---|---|
| `xschem/` | leaf schematics and symbols (`cdta`, `zload`, `zload_q`, `bias`, `dac`, `bias_tree`), drawn by `scripts/draw_schematics.py` and `scripts/draw_bias_dac.py` |
| `spice/scabiquad.spice` | the top level, hand-written |
| `rtl/sar.sv` | the trim logic |
| `benches/` | the benches and their measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code and the SAR's Icarus bench |
| `doc/` | design review and design notes |
