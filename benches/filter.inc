* the filter with its supplies and the source impedance of its norton input
* the bench adds the tone (itone from vbench into nin), the output loads and the code pins

.include ../spice/scabiquad.spice

vsupply vdd 0 {vdd}
vbench vbench 0 0.3

* norton input
rsource nin vbench 100k noisy=0
csource nin vbench 1p
vsense_in nin iin 0

xdut iin lp bp hp code6 code5 code4 code3 code2 code1 code0 vdd 0 scabiquad
