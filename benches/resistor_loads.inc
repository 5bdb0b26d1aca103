* lp, bp and hp each into a noiseless 5 kOhm to the bench level, so that .noise counts the filter alone

vsense_lp lp lp_load 0
rload_lp lp_load vbench 5k noisy=0
vsense_bp bp bp_load 0
rload_bp bp_load vbench 5k noisy=0
vsense_hp hp hp_load 0
rload_hp hp_load vbench 5k noisy=0
