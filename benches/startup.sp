bias start-up from supply ramps

.param tramp=1u
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 1
vss vss 0 0

xbias iref idac vdd vss bias

* reference into a bias tree nmos diode
viref iref treen 0
xtreen treen treen vss vss sg13_lv_nmos w=1.3u l=0.5u ng=1

* trim current through the dac at code 54 into a bias tree pmos diode
xdac idac itrim code6 code5 code4 code3 code2 code1 code0 vdd vss dac
rcode6 code6 vss 1k
rcode5 code5 vdd 1k
rcode4 code4 vdd 1k
rcode3 code3 vss 1k
rcode2 code2 vdd 1k
rcode1 code1 vdd 1k
rcode0 code0 vss 1k
vitrim treep itrim 0
xtreep treep treep vdd vdd sg13_lv_pmos w=20u l=1u ng=4

.control
set num_threads=1
save v(vdd) i(viref) i(vitrim)

* fast ramp
tran 10n 60u
let last = length(time) - 1
let ifinal1 = i(viref)[last]
let band = abs(i(viref) - ifinal1) - 0.01 * abs(ifinal1)
let tband1 = -1
meas tran tband1 when band=0 cross=last
let settle1 = tband1 - 1u
if settle1 < 0
  let settle1 = 0
end

* carry the results past reset, which starts a new plot
set tband1 = $&tband1
set settle1 = $&settle1
set ifinal1 = $&ifinal1

* slow ramp
alterparam tramp=1m
reset
tran 100n 1.06m
let last = length(time) - 1
let ifinal2 = i(viref)[last]
let band = abs(i(viref) - ifinal2) - 0.01 * abs(ifinal2)
let tband2 = -1
meas tran tband2 when band=0 cross=last
let settle2 = tband2 - 1m
if settle2 < 0
  let settle2 = 0
end

* a failed meas leaves -1
let tband1 = $tband1
let settle1 = $settle1
let ifinal1 = $ifinal1
if tband1 > 0 and tband2 > 0
  let settle = settle1
  if settle2 > settle1
    let settle = settle2
  end
  let settle = settle * 1e6
  echo "settle_us = $&settle"
end
let iref = ifinal1
if ifinal2 < ifinal1
  let iref = ifinal2
end
let iref = iref * 1e6
echo "iref_ua = $&iref"
.endc

.end
