integrating and lead capacitors for the real-number model

* each capacitor as the top level places it, driven from a bench source
vc1 c1_top 0 dc 0 ac 1
vc2 c2_top 0 dc 0 ac 1
vlead1 lead1_top 0 dc 0 ac 1
vlead2 lead2_top 0 dc 0 ac 1
vlead3 lead3_top 0 dc 0 ac 1

.control
ac lin 1 1meg 1meg
set wr_singlescale
wrdata model_cap.txt i(vc1) i(vc2) i(vlead1) i(vlead2) i(vlead3)
.endc

.end
