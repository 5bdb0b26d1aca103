scabiquad f0 of every trim code

.include $ROOT/benches/filter.inc
.include $ROOT/benches/next_stage.inc
.include $ROOT/benches/code_pins.inc
.param code=0

itone vbench nin dc 0 ac 1

* operating points by source stepping, which finds the filter's own point at 27 C at every corner in
* half the time of the pseudo-transient; a wrong point would show as a step. Where stepping fails, the
* 40 us pseudo-transient of the other benches is tried in place of ngspice's 10 us default
.options noopiter gminsteps=0

.control
set num_threads=1
optran 0 0 1 200n 40u 0
setplot const
let supply = @vsupply[dc]
let codes = 128
let f0 = vector(codes)
let failed = 0

let code = 0
while code < codes

  * each code from a fresh circuit: at slow, source stepping from code 10's solution failed at code 11
  reset

  * code pins, each from its static level
  let bit = 0
  while bit < 7
    let level = supply * (floor(code / 2 ^ bit) - 2 * floor(code / 2 ^ (bit + 1)))
    alter vcode$&bit dc = $&level
    let bit = bit + 1
  end

  ac dec 20 30k 3meg

  * f0: lp lags the pin current by 90 degrees more than at the lowest frequency
  let phase = 180 / pi * cph(i(vsense_lp) / i(vsense_in))
  let points = length(phase)
  let dc_phase = 180 * floor(phase[0] / 180 + 0.5)
  let lag = phase - dc_phase + 90
  let beyond = (lag lt 0) ne (lag[0] lt 0)
  let first = points - vecmax(beyond * (points - vector(points)))
  if abs(phase[0] - dc_phase) > 20 or lag[points - 1] > 0 or first = points
    echo "Error: no 90 degree point of lp at code $&code"
    let failed = 1
  else
    let f = real(frequency)
    let fraction = lag[first - 1] / (lag[first - 1] - lag[first])
    let f0[code] = 10 ^ (log10(f[first - 1]) + fraction * log10(f[first] / f[first - 1]))
  end

  destroy all
  let code = code + 1
end

* largest step between neighbours, in percent of the lower code
let step = abs(f0[1, codes - 1] / f0[0, codes - 2] - 1)
let step_max_pct = 100 * vecmax(step)

if failed = 0
  let f0_code_min_mhz = f0[0] / 1e6
  let f0_code_max_mhz = f0[codes - 1] / 1e6
  let f0_untrimmed_mhz = f0[54] / 1e6
  echo "f0_code_min_mhz = $&f0_code_min_mhz"
  echo "f0_code_max_mhz = $&f0_code_max_mhz"
  echo "step_max_pct = $&step_max_pct"
  echo "f0_untrimmed_mhz = $&f0_untrimmed_mhz"

  * f0 of each code for the datasheet's plot
  set width=80
  print f0 > f0_code.txt
end
.endc

.end
