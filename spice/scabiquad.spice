* scabiquad top level
* leaf cells come from the xschem netlists (build/xschem) or from signoff's cell list

.subckt scabiquad iin lp bp hp code6 code5 code4 code3 code2 code1 code0 vdd vss

* bias, trim dac and distribution
xbias iref idac vdd vss bias
xdac idac itrim code6 code5 code4 code3 code2 code1 code0 vdd vss dac
xtree iref itrim vlg vcp vzo vref1 vref3 vref24 ibcg1 ibcg2 ibcg3 ibcg4 ibgm1 ibgm2 ibgm3 ibgm4 ibz1 ibz3 vcd vdd vss bias_tree

* summer: hp = -(iin - lp' - bp'), z loaded by 1/g
xsummer iin sum_n z1 int1_p hp vlg vcp vzo ibcg1 ibgm1 vref1 vdd vss cdta
xload1 z1 vref1 vcp ibz1 vdd vss zload

* integrator 1
xint1 int1_p int1_n z2 int2_p damp_n vlg vcp vzo ibcg2 ibgm2 vref24 vdd vss cdta
xc1 z2 vss cap_cmim w=102.09u l=102.09u

* damping: bp, gain g3/gL3 back into the summer
xdamp damp_p damp_n z3 sum_n bp vlg vcp vzo ibcg3 ibgm3 vref3 vdd vss cdta
xload3 z3 vref3 vcp ibz3 vdd vss zload_q

* integrator 2
xint2 int2_p int2_n z4 sum_n lp vlg vcp vzo ibcg4 ibgm4 vref24 vdd vss cdta
xc2 z4 vss cap_cmim w=106.76u l=106.76u

* phase lead against the lag of the cdta outputs, zeros near 7 to 8 f0 (integrators) and 15 f0 (damping
* path); the grounded capacitors give up the same area, so each z node holds 20 pF
xlead1 z2 int2_p cap_cmim w=40u l=40u
xlead2 z4 sum_n cap_cmim w=44u l=44u
xlead3 z2 sum_n cap_cmim w=36.2u l=36.2u

* estimated wire loads between cells
cw_sum_n sum_n vss 12f
cw_int1_p int1_p vss 8f
cw_int2_p int2_p vss 8f
cw_damp_n damp_n vss 8f
cw_z1 z1 vss 5f
cw_z3 z3 vss 5f
cw_vlg vlg vss 20f
cw_vcp vcp vss 20f
cw_vzo vzo vss 20f
cw_vref1 vref1 vss 10f
cw_vref3 vref3 vss 10f
cw_vref24 vref24 vss 15f
cw_iin iin vss 10f
cw_lp lp vss 10f
cw_bp bp vss 10f
cw_hp hp vss 10f
cw_vcd vcd vss 5f

* vcp generator's dominant pole, 4 x 10u/10u of gate on vcd, far under the vcg pole; last in the netlist,
* as mismatch offsets are drawn in netlist order and the devices above keep theirs
xcvcd vss vcd vss vss sg13_lv_nmos w=40u l=10u ng=4
.ends scabiquad
