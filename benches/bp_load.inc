* bp into a noiseless 5 kOhm to the bench level, while the tester takes lp and hp

vsense_bp bp bp_load 0
rload_bp bp_load vbench 5k noisy=0
