.param trim_ratio=1.0

* output loads and current sense
vtester_supply tester_supply 0 0.3
vsense_hp hp tester_hp_load 0
rtester_hp tester_hp_load tester_supply 5k
vsense_lp lp tester_lp_load 0
rtester_lp tester_lp_load tester_supply 5k

* current to voltage, 1 V per 10 uA
btester_hp tester_hp_volts 0 v=1e5 * i(vsense_hp)
btester_lp tester_lp_volts 0 v=1e5 * i(vsense_lp)

* dc removal, 200 kHz on both channels
ctester_hp_block tester_hp_volts tester_hp_ac 1p
rtester_hp_block tester_hp_ac 0 800k
ctester_lp_block tester_lp_volts tester_lp_ac 1p
rtester_lp_block tester_lp_ac 0 800k

* rectify and integrate
btester_hp_rectify 0 tester_hp_sum i=1u * abs(v(tester_hp_ac))
ctester_hp_sum tester_hp_sum 0 1p
btester_lp_rectify 0 tester_lp_sum i=1u * abs(v(tester_lp_ac))
ctester_lp_sum tester_lp_sum 0 1p

* dump while the clock is high
* the dump lags the clock by about 15 ns so that the logic samples the comparison before it is cleared
btester_clock tester_clock 0 v=v(sar_clk)
rtester_delay tester_clock tester_dump 10k
ctester_delay tester_dump 0 2p
stester_hp_dump tester_hp_sum 0 tester_dump 0 tester_dump_switch
stester_lp_dump tester_lp_sum 0 tester_dump 0 tester_dump_switch
.model tester_dump_switch sw vt={vdd / 2} vh=0 ron=10 roff=1e12

* sums held at zero until the first window, so that the operating point has no charge on them
vtester_clear tester_clear 0 pulse({vdd} 0 {sar_first_edge / 2} 1n 1n 1 2)
stester_hp_clear tester_hp_sum 0 tester_clear 0 tester_dump_switch
stester_lp_clear tester_lp_sum 0 tester_clear 0 tester_dump_switch

* comparison, relative so that the decision band is the same at every amplitude
* 1 uV of offset holds the output low while both sums are zero, at the operating point and in each dump,
* instead of at the input bridge's threshold; it is 1e-5 of the sums at the decision
btester_compare hp_gt_lp 0 v={vdd} / 2 * (1 + tanh(2000 * (v(tester_hp_sum) - {trim_ratio} * v(tester_lp_sum) - 1u) / (v(tester_hp_sum) + {trim_ratio} * v(tester_lp_sum) + 1m)))
