integrating capacitors for the real-number model

* each capacitor as the top level places it, driven from a bench source
vc1 c1_top 0 dc 0 ac 1
vc2 c2_top 0 dc 0 ac 1

.control
ac lin 1 1meg 1meg
set wr_singlescale
wrdata model_cap.txt i(vc1) i(vc2)
.endc

.end
