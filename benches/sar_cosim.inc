* trim sequence timing
* the clock is high for 2 us of settling after each code change, then low for a window of
* 0.5 us, one period of the rectified 1 MHz tone, so the averaged amplitudes carry no ripple
.param sar_period=2.5u sar_window=0.5u sar_first_edge=1u

* bench clock, reset and start
* reset falls after time 0, because a level held low from the start is no edge and leaves the logic unknown
vsar_clk sar_clk_source 0 pulse(0 {vdd} {sar_first_edge} 1n 1n {sar_period - sar_window - 1n} {sar_period})
rsar_clk sar_clk_source sar_clk 1k
csar_clk sar_clk 0 5f
vsar_rst_n sar_rst_n_source 0 pulse({vdd} 0 20n 1n 1n {sar_first_edge / 2 - 20n} 1)
rsar_rst_n sar_rst_n_source sar_rst_n 1k
csar_rst_n sar_rst_n 0 5f
vsar_start sar_start_source 0 pulse(0 {vdd} {sar_first_edge / 2} 1n 1n {(sar_first_edge + sar_period) / 2} 1)
rsar_start sar_start_source sar_start 1k
csar_start sar_start 0 5f

* input bridges
* one threshold and no unknown band, because 0 to x and x to 1 would each be a rising clock edge
asar_inputs [sar_clk sar_rst_n sar_start hp_gt_lp] [sar_clk_logic sar_rst_n_logic sar_start_logic hp_gt_lp_logic] sar_input_bridge
.model sar_input_bridge adc_bridge in_low={vdd / 2} in_high={vdd / 2}

* trim logic in icarus
asar [sar_clk_logic sar_rst_n_logic sar_start_logic hp_gt_lp_logic]
+ [sar_code_logic6 sar_code_logic5 sar_code_logic4 sar_code_logic3 sar_code_logic2 sar_code_logic1 sar_code_logic0 sar_done_logic]
+ sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/sar.vvp"]

* output bridges
asar_outputs
+ [sar_code_logic6 sar_code_logic5 sar_code_logic4 sar_code_logic3 sar_code_logic2 sar_code_logic1 sar_code_logic0 sar_done_logic]
+ [sar_code_drive6 sar_code_drive5 sar_code_drive4 sar_code_drive3 sar_code_drive2 sar_code_drive1 sar_code_drive0 sar_done]
+ sar_output_bridge
.model sar_output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1n t_fall=1n

* code pins
rsar_code6 sar_code_drive6 code6 1k
rsar_code5 sar_code_drive5 code5 1k
rsar_code4 sar_code_drive4 code4 1k
rsar_code3 sar_code_drive3 code3 1k
rsar_code2 sar_code_drive2 code2 1k
rsar_code1 sar_code_drive1 code1 1k
rsar_code0 sar_code_drive0 code0 1k
