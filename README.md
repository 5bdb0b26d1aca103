# scabiquad

scabiquad is the 1 MHz channel filter of a low-IF receiver on IHP SG13G2 `sg13_lv` devices. It is a current-mode Kerwin-Huelsman-Newcomb biquad of four current differencing transconductance amplifiers (CDTAs) with low-pass, band-pass and high-pass current outputs at a Q of 0.707. Every gain in the loop is a ratio of transconductances biased from one constant-gm core, so a 7-bit bias DAC moves f0 and leaves Q and the passband gains alone. The DAC is set once in production by a SystemVerilog successive-approximation register (SAR) that compares the high-pass and low-pass amplitudes of a 1 MHz test tone. The circuit runs from 1.08 to 1.32 V and -40 to 125 C.

```
   bias (constant gm, rppd + rhigh) --iref--> bias_tree --> ibcg1..4, ibgm1..4, ibz1, ibz3,
        \--idac--> dac (code6..code0, 0.51 to 1.71 x) --itrim--/      vref1, vref3, vref24, vlg, vcp, vzo

   iin --> p [summer X1] z--zload            xp --> p [integrator X2] z--C1 20 pF
            n <-- X3.xp + X4.xp              xn --> hp
                                             X2.xp --> p [integrator X4] z--C2 20 pF
                                             X2.xn --> n [damping X3] z--zload_q
                                             X3.xp --> X1.n        X3.xn --> bp
                                             X4.xp --> X1.n        X4.xn --> lp
```

Each CDTA has regulated common-gate inputs (a booster NMOS drives each common gate, so the input sits at the booster's Vgs), a PMOS mirror that carries the n input into the p node, and a PMOS source on vzo that supplies z's DC current, so Iz = Ip - In. Its transconductor is a 13-finger pair of the bias core's gm unit (1.2u/3u) over a 1:4 tail, with cascoded PMOS and NMOS output mirrors for xp and xn, short (0.5 um PMOS, 2 um NMOS) so that the x outputs add little phase at 1 MHz. The z loads are copies of the CDTA's xn output path fed back to z, so g1/gL1 = 1 and g3/gL3 = 13/9 are ratios of matched fingers. Three cap_cmim lead capacitors from the integrators' z nodes into the next common-gate inputs cancel the rest of the x outputs' lag, so the low-pass, band-pass and high-pass outputs share one f0 and Q.

## Results

The table holds every locked row of the specification and the project's own rows. The values are from the whole `signoff run` of `.ci/run` on a clean clone of the present project, where `signoff/cdta.toml` signed off and `signoff/scabiquad.toml` ended open with every missed row listed in `signoff/pending`. Every filter figure simulates the four CDTAs and the next-stage CDTAs from the extracted layout and the other cells from their schematics; `cdta_bandwidth` is judged on Magic's extraction alone by `signoff/cdta.toml`. `model_agreement` compares the real-number model with that transistor view, `sar_bench` runs the SAR around the model, and the flow rows come from the routed SAR. A blank cell is a corner at which the row is not judged; figures in brackets are printed there but not judged. Rows not met are listed, with their reasons, in `signoff/pending`. The datasheet (`doc/datasheet.rst`) describes the design and gives every row with its view and run.

| row | limit | tt | slow | fast | met |
|---|---|---|---|---|---|
| function_typical (trim, f0 error) | -5 to 5 % | 0.43 | | | yes |
| function_corners (trim, f0 error) | -5 to 5 % | 0.43 | 1.41 | -1.04 | yes |
| f0_trimmed_low (trim_pvt) | at least 0.95 MHz | 0.986 | 0.973 | 0.979 | yes |
| f0_trimmed_high (trim_pvt) | at most 1.05 MHz | 1.004 | 1.013 | 0.998 | yes |
| span_low (codes, 27 C) | at most 0.70 MHz | 0.590 | (0.469) | (0.765) | yes |
| span_high (codes, 27 C) | at least 1.30 MHz | 1.343 | (1.088) | (1.704) | yes |
| step (codes, 27 C) | at most 1.5 % | 1.34 | 1.40 | 1.29 | yes |
| untrimmed (codes, 27 C) | 0.70 to 1.30 MHz | 0.957 | 0.772 | 1.224 | yes |
| q_corners (q) | 0.6363 to 0.7777 | 0.703 | 0.681 | 0.733 | yes |
| q_mismatch (q, 30 samples) | 0.6363 to 0.7777 | 0.646 to 0.772 | | | yes |
| thd (thd, 100 kHz, 5 uA peak) | at most 1 % | 0.58 | 0.64 | 0.78 | yes |
| supply (supply, code 64) | at most 0.9 mA | 0.581 | | | yes |
| cdta_bandwidth (cdta_ac, 1.08 V, Magic's extraction) | at least 30 MHz | | 39.6 (125 C), 41.7 (-40 C) | | yes |
| model_agreement (model, worst of codes 0, 54, 127 and the SAR's code) | -2 to 2 % | 1.48 | 2.19 | 1.51 | no |
| stability (stability) | at least 60 deg | 20.0 | 19.7 | 21.6 | no |
| startup_time (startup) | at most 20 us | 0.45 | 0.32 | 0 (settled within the 1 us ramp) | yes |
| startup_current (startup) | at least 1 uA | 4.03 | 2.54 | 7.65 | yes |
| sar_bench (137 searches around the model) | 0 failures | 0 | | | yes |
| sar_reset | 0 unknown outputs | 0 | | | yes |
| route_violations (flow) | 0 | 0 | | | yes |
| setup_slack_slow, hold_slack_slow (flow, 5 % derate) | at least 0 ns | 39.02, 0.377 | | | yes |
| setup_slack_fast, hold_slack_fast (flow, 5 % derate) | at least 0 ns | 39.53, 0.098 | | | yes |
| cdta_sign (cdta_ac, own row) | Iz/Ip positive | +1 | +1 | +1 | yes |
| vds_margin (trim_pvt, own row) | at least 50 mV | 63.2 | 49.6 | 53.8 | no |
| summer_gain (trim_pvt, own row) | 0.99 to 1.01 | 0.992 | 1.008 | 0.976 | no |
| booster_loops (stability, own row) | at least 60 deg | 20.0 | 19.7 | 21.6 | no |
| vcp_loop (stability, own row) | at least 60 deg | 82.0 | 84.3 | 78.8 | yes |
| lp_stopband (q, own row) | at most -36 dB | -37.2 | -36.1 | -37.8 | yes |
| f0_mismatch (q, 30 samples, own row) | -5 to 5 % | -3.97 to +2.72 | | | yes |
| bp_peak (trim_pvt, own row) | 0.95 to 1.05 MHz | 0.994 to 1.010 | 0.974 to 1.011 | 0.997 to 1.015 | yes |
| bp_q (q, own row) | 0.6363 to 0.7777 | 0.694 | 0.678 | 0.718 | yes |
| bp_q_mismatch (q, 30 samples, own row) | 0.6363 to 0.7777 | 0.638 to 0.766 | | | yes |
| dynamic_range (noise, stretch) | at least 60 dB | 38.3 | 39.3 | 36.7 | stretch, not met |

## Benches

The benches are plain ngspice decks (`benches/*.sp`: `codes`, `supply`, `startup`, `cdta_ac`) where no search is needed. The benches that trim first (`trim`, `trim_pvt`, `q`, `thd`, `noise`) and the model (`model`) are command benches whose Python runs the search and reads the results; they write decks from the same include files as the plain decks (`filter.inc`, `next_stage.inc`, `code_pins.inc`, `test_program.inc`). `stability` is a command bench too, because each local loop closes inside a cell and is broken in a copy of the cell's netlist: the z loads' loops in a block bench of the four CDTAs, and each CDTA input's booster loop and the bias tree's vcp generator loop where they sit in the whole filter, by Middlebrook's voltage and current injection. `sar_bench` and `sar_reset` run in Icarus and `flow` reads the routed SAR. The test conditions are in the datasheet.

`make crossings` runs `cdta_ac`, `stability`, `startup` and `trim_pvt` once at ss, -40 C, 1.08 V; ff, 125 C, 1.08 V; ss MOS with best-case passives and ff MOS with worst-case passives (`benches/crossings.toml`). `make records` runs the model over all codes and the supply and temperature grid at each corner and writes `doc/records.rst`, and `make plots` runs the benches behind the datasheet's plots and draws them. None of the three is part of CI; their results are in the design notes, the records and the datasheet.

## Use

Two commands do all the set-up on a fresh machine of the project's kind (the tools listed below come with it, and the Python packages install themselves):

| command | what it does |
|---|---|
| `make trim` | builds the netlists and the SAR, then trims the whole filter at the typical corner with the SAR in the transient and prints the code found, f0 and Q |
| `make test` | builds everything from source (netlists, layout and extraction, the SAR, the model and the SAR's OpenROAD flow), runs the unit tests of the measurement code, the model and the SAR's Icarus bench, then `signoff run` on each configuration in `signoff/` |

`.ci/run` runs `make test` and prints `signoff/pending`.

## Sign-off

The project needs `signoff` (see `signoff help`), which judges the locked rows in `signoff/scabiquad.limits.toml` at the typical, slow and fast corners and across 30 mismatch samples. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

Other tools used as installed on the machine: ngspice 45 with the kit's OSDI models, xschem, KLayout with its Python module (the layout), Icarus Verilog (the model, the SAR's benches, and inside ngspice through d_cosim), Yosys with its built-in `read_slang` and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (the SAR's flow), Python 3 with NumPy and pytest (matplotlib for `make plots` only), and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` runs the kit's DRC deck, Magic and netgen for its layout checks.

## Files

| path | contents |
|---|---|
| `xschem/` | leaf schematics and symbols (`cdta`, `zload`, `zload_q`, `bias`, `dac`, `bias_tree`), drawn by hand; the Makefile builds their netlists |
| `layout/cdta.py` | the CDTA's layout, drawn with KLayout's Python module and the kit's PCells; `make layout` builds `build/layout/cdta.gds` |
| `layout/join_fingers.py` | writes the equal fingers of Magic's CDTA extraction once with `m`; `make layout-joined` builds `build/layout/cdta_joined.spice`, the netlist that the filter benches simulate |
| `layout/cdta_png.py` | draws `doc/cdta_layout.png` from the built layout (`make layout-png`); the PNG is generated and committed |
| `spice/scabiquad.spice` | the top level, hand-written |
| `rtl/sar.sv` | the trim logic |
| `model/` | the real-number model `khn_model`, the tester's comparison `khn_tester`, the model's bench and its typical parameters (generated by `make model-params`); `model.mk` holds `make model`, `make model-params` and `make records` |
| `flow/` | the SAR's OpenROAD flow: its configuration, constraints and hooks; `make flow` builds it under `build/flow` |
| `benches/` | the decks, the command benches and their measurement code, the shared include files; `crossings.toml` for `make crossings` |
| `signoff/` | the sign-off configurations (`scabiquad.toml`, and `cdta.toml` for the drawn CDTA alone), the locked limits and the pending list |
| `tests/` | unit tests of the measurement code and the model, the SAR's Icarus benches (`tests/sar/`), input cases and the planted faults (`tests/faults/`) |
| `doc/` | the datasheet, design review, design notes, the records from the model (generated by `make records`), and the plots (generated by `doc/plots.py` through `make plots`, and the layout image by `make layout-png`) |
