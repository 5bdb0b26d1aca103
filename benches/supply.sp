scabiquad supply current at the mid code

.include $ROOT/benches/filter.inc
.include $ROOT/benches/next_stage.inc
.include $ROOT/benches/code_pins.inc
.param code=64

itone vbench nin dc 0 ac 1

.options noopiter gminsteps=0
.options method=gear reltol=1e-4

.control
set num_threads=1
optran 0 0 0 200n 40u 0
tran 10n 10u 0 10n

* average over the second half, after the bias and the dac have settled
meas tran idd avg i(vsupply) from=5u to=10u
let idd_ma = -1000 * idd
if idd_ma > 0
  echo "idd_ma = $&idd_ma"
else
  echo "Error: supply current not positive"
end
.endc

.end
