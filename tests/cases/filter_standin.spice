* stand-in cells with a known answer for the filter decks
* lp is a biquad of Q 0.707 whose f0 rises linearly with the code pins from 0.6 MHz at code 0 to 1.35 MHz
* at code 127; vdd carries 0.6 mA at 1.2 V after 5 us and three times that before; the bias core's output
* device xm5c feeds 1.2 uA once its drain is above 0.12 V, doubled after 5 us
.param standin_lp_from_b=1 standin_drift=0 standin_supply=1

.subckt scabiquad iin lp bp hp code6 code5 code4 code3 code2 code1 code0 vdd vss
xbias iref idac vdd vss bias
vin iin iin_r 0
rin iin_r vss 1k
bcode code vss v=(v(code6)>0.6?64:0)+(v(code5)>0.6?32:0)+(v(code4)>0.6?16:0)+(v(code3)>0.6?8:0)
+ +(v(code2)>0.6?4:0)+(v(code1)>0.6?2:0)+(v(code0)>0.6?1:0)
rcode code vss 1meg
fa vss a vin 1
ba a vss i=6.283185307e-9*(0.6e6+0.75e6/127*v(code))*(v(b)+v(a)/0.70710678)
bb vss b i=6.283185307e-9*(0.6e6+0.75e6/127*v(code))*v(a)
ca a vss 1n
cb b vss 1n
ra a vss 1g
rb b vss 1g
blp lp vss i=1m*(standin_lp_from_b*v(b)+(1-standin_lp_from_b)*v(a))
gbp bp vss a vss 1m
ghp hp vss a vss 1m
bsupply vdd vss i=standin_supply*v(vdd)/2k*(time<5u?3:1)
.ends scabiquad

.subckt bias iref idac vdd vss
xm5c d vss vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1
bload d vss i=min(v(d)/100k,1.2u)*(time>5u?2:1)*(1+standin_drift*time/60u)
r1 iref vss 100k
r2 idac vss 100k
.ends bias

.subckt cdta p n z xp xn vlg vcp vzo ibcg ibgm vref vdd vss
vp p pi 0
rp pi vbench_in 1k
vbench_in vbench_in vss 0.3
rn n vss 1k
rz z vss 1k
rxp xp vss 1k
rxn xn vss 1k
.ends cdta

.subckt zload z vref vcp ibias vdd vss
rl z vref 8k
.ends zload

.subckt zload_q z vref vcp ibias vdd vss
rl z vref 8k
.ends zload_q

.subckt dac iin iout code6 code5 code4 code3 code2 code1 code0 vdd vss
r1 iout vdd 100k
.ends dac

.subckt bias_tree iref itrim vlg vcp vzo vref1 vref3 vref24 ibcg1 ibcg2 ibcg3 ibcg4 ibgm1 ibgm2 ibgm3 ibgm4 ibz1 ibz3 vcd vdd vss
vvref1 vref1 vss 0.6
vvref3 vref3 vss 0.6
vvref24 vref24 vss 0.6
vvlg vlg vss 0.7
vvcp vcp vss 0.4
vvzo vzo vss 0.7
r1 ibcg1 vdd 1meg
r2 ibcg2 vdd 1meg
r3 ibcg3 vdd 1meg
r4 ibcg4 vdd 1meg
r5 ibgm1 vdd 1meg
r6 ibgm2 vdd 1meg
r7 ibgm3 vdd 1meg
r8 ibgm4 vdd 1meg
r9 ibz1 vdd 1meg
r10 ibz3 vdd 1meg
r11 vcd vss 1meg
.ends bias_tree
