cdta, z loads and trim bias for the real-number model

vdd vdd 0 {vdd}
vbench vbench 0 0.3

* bias core, trim dac and tree, with sense sources between the blocks
.param code=54
xbias iref idac_core vdd 0 bias
vsense_idac idac_core idac 0
xdac idac itrim_dac code6 code5 code4 code3 code2 code1 code0 vdd 0 dac
vsense_itrim itrim itrim_dac 0
xtree iref itrim vlg vcp vzo vref1 vref3 vref24 ibcg1 ibcg2 ibcg3 ibcg4 ibgm1_tree ibgm2 ibgm3 ibgm4 ibz1 ibz3 vcd vdd 0 bias_tree
* the tree's vcd capacitor, as in the filter's top level
xcvcd 0 vcd 0 0 sg13_lv_nmos w=40u l=10u ng=4
vsense_ibgm ibgm1_tree ibgm1 0
vcode6 codesrc6 0 {vdd*(floor(code/64)-2*floor(code/128))}
rcode6 codesrc6 code6 1k
vcode5 codesrc5 0 {vdd*(floor(code/32)-2*floor(code/64))}
rcode5 codesrc5 code5 1k
vcode4 codesrc4 0 {vdd*(floor(code/16)-2*floor(code/32))}
rcode4 codesrc4 code4 1k
vcode3 codesrc3 0 {vdd*(floor(code/8)-2*floor(code/16))}
rcode3 codesrc3 code3 1k
vcode2 codesrc2 0 {vdd*(floor(code/4)-2*floor(code/8))}
rcode2 codesrc2 code2 1k
vcode1 codesrc1 0 {vdd*(floor(code/2)-2*floor(code/4))}
rcode1 codesrc1 code1 1k
vcode0 codesrc0 0 {vdd*(floor(code/1)-2*floor(code/2))}
rcode0 codesrc0 code0 1k

* cdta as the summer, norton sources on p and n, its zload on z
iinp vbench srcp dc 0 ac 1
rsrcp srcp vbench 100k
csrcp srcp vbench 1p
vip srcp p 0
iinn vbench srcn dc 0 ac 0
rsrcn srcn vbench 100k
csrcn srcn vbench 1p
vin srcn n 0
xdut p n z xp xn vlg vcp vzo ibcg1 ibgm1 vref1 vdd 0 cdta
viz z zl 0
xload zl vref1 vcp ibz1 vdd 0 zload
izt 0 z dc 0 ac 0

* x outputs into next-stage inputs; the xn stage carries zload_q on its z
vixp xp xpl 0
xnextp xpl nextp_n nextp_z nextp_xp nextp_xn vlg vcp vzo ibcg2 ibgm2 vref24 vdd 0 cdta
xnextp_load nextp_z vref24 vcp ibgm4 vdd 0 zload
vixn xn xnl 0
xnextn xnl nextn_n nextn_z nextn_xp nextn_xn vlg vcp vzo ibcg3 ibgm3 vref3 vdd 0 cdta
viq nextn_z nextn_zl 0
xnextn_load nextn_zl vref3 vcp ibz3 vdd 0 zload_q
rnext1 nextp_xp vbench 5k
rnext2 nextp_xn vbench 5k
rnext3 nextn_xp vbench 5k
rnext4 nextn_xn vbench 5k
xidle ibcg4 ibcg4 0 0 sg13_lv_nmos w=3.5u l=4u ng=1

.control
op
let dac_input = abs(i(vsense_idac))
let dac_output = abs(i(vsense_itrim))
let tail_feed = abs(i(vsense_ibgm))
echo "dac_input $&dac_input"
echo "dac_output $&dac_output"
echo "tail_feed $&tail_feed"
set wr_singlescale

* p input
ac dec 10 10k 10meg
wrdata model_cdta_p.txt i(vip) i(viz) v(z) i(vixp) i(vixn) i(viq) v(nextn_z)
destroy all

* n input
alter iinp acmag=0
alter iinn acmag=1
ac dec 10 10k 10meg
wrdata model_cdta_n.txt i(vin) i(viz) v(z)
destroy all

* test current into z
alter iinn acmag=0
alter izt acmag=1
ac dec 10 10k 10meg
wrdata model_cdta_z.txt i(viz) v(z)
.endc

.end
