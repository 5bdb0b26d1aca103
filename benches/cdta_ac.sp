cdta small-signal response

vdd vdd 0 {vdd}
vss vss 0 0
vbench v03 0 0.3

* cells other than the device under test, for a configuration that lists the cdta alone
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/dac.spice
.include $ROOT/build/xschem/bias_tree.spice
.include $ROOT/build/xschem/zload.spice
.include $ROOT/build/xschem/zload_q.spice

* bias core and trim dac at code 54
xbias iref idac vdd vss bias
xdac idac itrim code6 code5 code4 code3 code2 code1 code0 vdd vss dac
rcode6 code6 vss 1k
rcode5 code5 vdd 1k
rcode4 code4 vdd 1k
rcode3 code3 vss 1k
rcode2 code2 vdd 1k
rcode1 code1 vdd 1k
rcode0 code0 vss 1k
xtree iref itrim vlg vcp vzo vref1 vref3 vref24 ibcg1 ibcg2 ibcg3 ibcg4 ibgm1 ibgm2 ibgm3 ibgm4 ibz1 ibz3 vcd vdd vss bias_tree
* the tree's vcd capacitor, as in the filter's top level
xcvcd vss vcd vss vss sg13_lv_nmos w=40u l=10u ng=4

* device under test, norton sources on p and n
iinp v03 srcp dc 0 ac 1
rsrcp srcp v03 100k
csrcp srcp v03 1p
vip srcp p 0
iinn v03 srcn dc 0 ac 0
rsrcn srcn v03 100k
csrcn srcn v03 1p
vin srcn n 0
vdut vdd vddut 0
xdut p n z xp xn vlg vcp vzo ibcg1 ibgm1 vref1 vddut vss cdta
viz z zl 0
xload zl vref1 vcp ibz1 vdd vss zload

* x outputs into next-stage common-gate inputs
vixp xp xpl 0
xnextp xpl nextp_n nextp_z nextp_xp nextp_xn vlg vcp vzo ibcg2 ibgm2 vref24 vdd vss cdta
xnextp_load nextp_z vref24 vcp ibgm4 vdd vss zload
vixn xn xnl 0
xnextn xnl nextn_n nextn_z nextn_xp nextn_xn vlg vcp vzo ibcg3 ibgm3 vref3 vdd vss cdta
xnextn_load nextn_z vref3 vcp ibz3 vdd vss zload_q
rnext1 nextp_xp v03 5k
rnext2 nextp_xn v03 5k
rnext3 nextn_xp v03 5k
rnext4 nextn_xn v03 5k
xidle ibcg4 ibcg4 vss vss sg13_lv_nmos w=3.5u l=4u ng=1

* test current into z for its output resistance
izt 0 z dc 0 ac 0

.control
set num_threads=1
save all

* p input, full sweep
ac dec 100 10k 10g
let h = i(viz) / i(vip)
let hdb = db(h)
let hx = i(vixp) / i(vip)
let hxph = 180 / pi * cph(hx)
let f = real(frequency)
let npoints = length(f)
let target = hdb[0] - 3.0103

* first -3 dB crossing, interpolated on log frequency
let bw = -1
let k = 1
while k < npoints
  if hdb[k] < target
    let x0 = log10(f[k - 1])
    let x1 = log10(f[k])
    let bw = 10 ^ (x0 + (x1 - x0) * (hdb[k - 1] - target) / (hdb[k - 1] - hdb[k]))
    let k = npoints
  end
  let k = k + 1
end

* phase of ixp at 1 MHz
let ph1m = 1000
let k = 1
while k < npoints
  if f[k] >= 1e6
    let x0 = log10(f[k - 1])
    let x1 = log10(f[k])
    let ph1m = hxph[k - 1] + (hxph[k] - hxph[k - 1]) * (6 - x0) / (x1 - x0)
    let k = npoints
  end
  let k = k + 1
end
let lag = hxph[0] - ph1m

let sign0 = real(h[0])
let ipgain = abs(h[0])
let gmp = abs(i(vixp)[0] / v(z)[0]) * 1e6
let gmn = abs(i(vixn)[0] / v(z)[0]) * 1e6

if bw > 0
  let bwm = bw / 1e6
  echo "iz_ip_bw_mhz = $&bwm"
end
if sign0 > 0
  echo "iz_ip_sign = 1"
else
  echo "iz_ip_sign = -1"
end
echo "iz_ip_gain = $&ipgain"
if ph1m < 1000 and lag > 0
  let pole = 1 / tan(lag * pi / 180)
  echo "pole_mhz = $&pole"
end
echo "gm_us = $&gmp"
echo "gm_xn_us = $&gmn"

* n input at 10 kHz
alter iinp acmag=0
alter iinn acmag=1
ac dec 2 10k 100k
let ingain = abs(i(viz)[0] / i(vin)[0])
echo "iz_in_gain = $&ingain"

* z output resistance, from the share of the test current that the zload does not take
alter iinn acmag=0
alter izt acmag=1
ac dec 2 10k 100k
let rz = abs(1 / real((1 - i(viz)[0]) / v(z)[0])) / 1e6
echo "rz_mohm = $&rz"
.endc

.end
