* stand-in cells with a known answer for the cdta_ac measurement: Iz = Ip/(1 + s/wp) - 0.9 In,
* pole 50 MHz, g = 125 uS, Rz = 2 MOhm, zload 1/g = 8 kOhm
.param standin_sign=1 standin_pole=50meg

.subckt cdta p n z xp xn vlg vcp vzo ibcg ibgm vref vdd vss
vp p pi 0
rp pi vbench_in 1k
vn n ni 0
rn ni vbench_in 1k
vbench_in vbench_in vss 0.3
fp vss pole vp 1
rpole pole vss 1k
cpole pole vss {1/(2*3.14159265358979*1k*standin_pole)}
gz vss z pole vss {standin_sign*1m}
fn z vss vn 0.9
rz z vref 2meg
gxp vss xp z vref 125u
gxn xn vss z vref 125u
.ends cdta

.subckt zload z vref vcp ibias vdd vss
rl z vref 8k
.ends zload

.subckt zload_q z vref vcp ibias vdd vss
rl z vref 8k
.ends zload_q

.subckt bias iref idac vdd vss
r1 iref vss 100k
r2 idac vss 100k
.ends bias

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
r1 ibcg2 vdd 1meg
r2 ibcg3 vdd 1meg
r3 ibcg4 vdd 1meg
r4 ibgm2 vdd 1meg
r5 ibgm3 vdd 1meg
r6 ibgm4 vdd 1meg
r11 vcd vss 1meg
.ends bias_tree
