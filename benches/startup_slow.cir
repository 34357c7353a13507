Naglad slow start-up bench
.include circuits/naglad_top.sp
* the row names no code: mid code
.param code=8 boost=0 vdd_start=0 ramp_time=10m
.include benches/naglad_bench.inc

isig 0 src dc 0

* Each start is read against the operating point at its own final supply:
* Io at the DAC input (a copy of the reference's output cell) and I_in0.
.control
save i(vpref) i(vpin0) i(vmeas)

* settle at the corner's supply
op
let iref_ua = 1e6*i(vpref)
let in0_ua = 8e6*i(vpin0)
echo "iref_ua = $&iref_ua"
echo "in0_ua = $&in0_ua"
let ramp_iref_settled = i(vpref)
let ramp_in0_settled = i(vpin0)

* ramp vdd and vddd from 0 V over 10 ms with a 1 us step limit
tran 1u 10m 0 1u uic
meas tran ramp_iref_end find i(vpref) at=10m
meas tran ramp_in0_end find i(vpin0) at=10m
let ramp_io_ratio = ramp_iref_end/ramp_iref_settled
let ramp_in0_ratio = ramp_in0_end/ramp_in0_settled
echo "ramp_io_ratio = $&ramp_io_ratio"
echo "ramp_in0_ratio = $&ramp_in0_ratio"

* settle at a constant 3.0 V
alterparam vdd=3.0
alterparam vdd_start=3.0
reset
save i(vpref) i(vpin0) i(vmeas)
op
let iref_ua = 1e6*i(vpref)
let in0_ua = 8e6*i(vpin0)
echo "iref_ua = $&iref_ua"
echo "in0_ua = $&in0_ua"
let zero_iref_settled = i(vpref)
let zero_in0_settled = i(vpin0)

* start from every node at zero with the supply already at 3.0 V
tran 0.1u 100u 0 0.1u uic
meas tran zero_iref_end find i(vpref) at=100u
meas tran zero_in0_end find i(vpin0) at=100u
let zero_io_ratio = zero_iref_end/zero_iref_settled
let zero_in0_ratio = zero_in0_end/zero_in0_settled
echo "zero_io_ratio = $&zero_io_ratio"
echo "zero_in0_ratio = $&zero_in0_ratio"
.endc
.end
