* lp, bp and hp each into the p input of a next-stage cdta, with its own z load, bias chain and supply

vnext_supply next_vdd 0 {vdd}
xnext_bias next_iref next_idac next_vdd 0 bias
xnext_dac next_idac next_itrim next_code6 next_code5 next_code4 next_code3 next_code2 next_code1 next_code0 next_vdd 0 dac
xnext_tree next_iref next_itrim next_vlg next_vcp next_vzo next_vref1 next_vref3 next_vref24 next_ibcg1 next_ibcg2
+ next_ibcg3 next_ibcg4 next_ibgm1 next_ibgm2 next_ibgm3 next_ibgm4 next_ibz1 next_ibz3 next_vcd next_vdd 0 bias_tree

* next-stage dac at the reset code 54
rnext_code6 next_code6 0 1k
rnext_code5 next_code5 next_vdd 1k
rnext_code4 next_code4 next_vdd 1k
rnext_code3 next_code3 0 1k
rnext_code2 next_code2 next_vdd 1k
rnext_code1 next_code1 next_vdd 1k
rnext_code0 next_code0 0 1k

vsense_lp lp lp_load 0
xnext_lp lp_load next_lp_n next_lp_z next_lp_xp next_lp_xn next_vlg next_vcp next_vzo next_ibcg1 next_ibgm1 next_vref1 next_vdd 0 cdta
xnext_lp_load next_lp_z next_vref1 next_vcp next_ibz1 next_vdd 0 zload
rnext_lp_xp next_lp_xp vbench 5k
rnext_lp_xn next_lp_xn vbench 5k

vsense_bp bp bp_load 0
xnext_bp bp_load next_bp_n next_bp_z next_bp_xp next_bp_xn next_vlg next_vcp next_vzo next_ibcg2 next_ibgm2 next_vref24 next_vdd 0 cdta
xnext_bp_load next_bp_z next_vref24 next_vcp next_ibgm4 next_vdd 0 zload
rnext_bp_xp next_bp_xp vbench 5k
rnext_bp_xn next_bp_xn vbench 5k

vsense_hp hp hp_load 0
xnext_hp hp_load next_hp_n next_hp_z next_hp_xp next_hp_xn next_vlg next_vcp next_vzo next_ibcg3 next_ibgm3 next_vref3 next_vdd 0 cdta
xnext_hp_load next_hp_z next_vref3 next_vcp next_ibz3 next_vdd 0 zload_q
rnext_hp_xp next_hp_xp vbench 5k
rnext_hp_xn next_hp_xn vbench 5k

* the fourth input-stage bias has no cdta here, so a diode stands in for its input
xnext_idle next_ibcg4 next_ibcg4 0 0 sg13_lv_nmos w=3.5u l=4u ng=1

* the bias chain's vcd capacitor, as in the filter's top level
xnext_cvcd 0 next_vcd 0 0 sg13_lv_nmos w=40u l=10u ng=4
