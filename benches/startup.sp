scabiquad start-up from supply ramps of 1 us and 1 ms

.include $ROOT/benches/filter.inc
.include $ROOT/benches/next_stage.inc
.include $ROOT/benches/code_pins.inc
.param code=54

itone vbench nin dc 0 ac 1

.options noopiter gminsteps=0
.options method=gear reltol=1e-4

.control
set num_threads=1
optran 0 0 0 200n 40u 0
setplot const
let supply = @vsupply[dc]
compose ramps values 1u 1m
compose stops values 60u 1.06m
compose steps values 10n 100n
let settle = vector(2)
let current = vector(2)
let failed = 0

* the bias core's output into the tree, read as the channel current of its output device because the
* top level has no sense source there
save @n.xdut.xbias.xm5c.nsg13_lv_pmos[ids]

let k = 0
while k < 2
  let ramp = ramps[k]
  let stop = stops[k]
  let step = steps[k]
  * the filter's supply ramps from 0 V, the next stage's stays on
  alter @vsupply[pwl] = [ 0 0 $&ramp $&supply ]
  tran $&step $&stop 0 $&step

  * settled from the first sample after the last one more than 1% from the end value
  let iref = @n.xdut.xbias.xm5c.nsg13_lv_pmos[ids]
  let points = length(iref)
  let final = iref[points - 1]
  let outside = abs(iref - final) gt 0.01 * abs(final)
  let last = vecmax(outside * (vector(points) + 1))
  let current[k] = abs(final)
  if final = 0
    echo "Error: no reference current after the $&ramp s ramp"
    let failed = 1
  else
    if last > 0
      if time[last] > time[points - 1] - 0.1 * (time[points - 1] - time[0])
        echo "Error: reference current not settled within the record of the $&ramp s ramp"
        let failed = 1
      end
      let settle[k] = time[last] - ramp
      if settle[k] < 0
        let settle[k] = 0
      end
    end
  end

  destroy all
  let k = k + 1
end

if failed = 0
  let settle_us = 1e6 * vecmax(settle)
  let iref_ua = 1e6 * vecmin(current)
  echo "settle_us = $&settle_us"
  echo "iref_ua = $&iref_ua"
end
.endc

.end
